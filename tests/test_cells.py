# ----------------------------------------------------------------------------
# test_cells.py    Generated cell netlists are current
# ----------------------------------------------------------------------------

from becanto import cap_dac_netlist


def test_cap_dac_netlist_is_current():
    assert cap_dac_netlist.TARGET.read_text() == cap_dac_netlist.netlist()
