# ----------------------------------------------------------------------------
# test_spice.py    Command-bench setting from signoff's environment
# ----------------------------------------------------------------------------

import pathlib

import pytest

from becanto import deck, spice


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "85"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_setting_reads_every_field(signoff_env):
    bench = spice.setting()
    assert bench.folder == pathlib.Path(signoff_env["SIGNOFF_DIR"])
    assert bench.vdd == pytest.approx(1.62)
    assert bench.temp == pytest.approx(85.0)
    assert bench.header == signoff_env["SIGNOFF_HEADER"]
    assert bench.netlist == signoff_env["SIGNOFF_NETLIST"]


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_missing_variable_fails(signoff_env, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(spice.SpiceError):
        spice.setting()


def test_garbled_supply_fails(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(spice.SpiceError):
        spice.setting()


def test_netlist_that_is_no_file_fails(signoff_env, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(spice.SpiceError):
        spice.setting()


# ----------------------------------------------------------------------------
# Small-signal rows
# ----------------------------------------------------------------------------

def test_small_signal_rows_pair_real_and_imaginary_parts():
    rows = {"vo_re": [1.0, 2.0], "vo_im": [-0.5, 0.25], "vp_re": [0.3, 0.4], "vp_im": [0.0, -0.1],
            "input_noise": [2e-9]}
    load, port, noise = deck.small_signal_rows(rows, "case", 2, 1)
    assert load == [complex(1.0, -0.5), complex(2.0, 0.25)]
    assert port == [complex(0.3, 0.0), complex(0.4, -0.1)]
    assert noise == [2e-9]


@pytest.mark.parametrize("key", ["vo_re", "vo_im", "vp_re", "vp_im", "input_noise"])
def test_small_signal_rows_missing_row_fails(key):
    rows = {"vo_re": [1.0], "vo_im": [0.0], "vp_re": [0.3], "vp_im": [0.0], "input_noise": [2e-9]}
    del rows[key]
    with pytest.raises(ValueError):
        deck.small_signal_rows(rows, "case", 1, 1)


def test_small_signal_rows_short_row_fails():
    rows = {"vo_re": [1.0, 2.0], "vo_im": [0.0], "vp_re": [0.3, 0.4], "vp_im": [0.0, 0.0], "input_noise": [2e-9]}
    with pytest.raises(ValueError):
        deck.small_signal_rows(rows, "case", 2, 1)
