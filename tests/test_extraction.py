# ----------------------------------------------------------------------------
# test_extraction.py    Merge of parallel extracted devices
# ----------------------------------------------------------------------------

import pytest

from becanto import deck, extraction

PAIR = deck.ROOT / "tests" / "cases" / "extracted_pair.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[" ".join(words[1:])] = line
    return found


def test_parallel_fingers_merge_with_drain_and_source_exchanged():
    merged = devices(extraction.merge(PAIR.read_text()))
    inner = "dp gp sp vss sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 l=0.15 pd=5.33 ps=5.33 w=5"
    edge = "dp gp sp vss sky130_fd_pr__nfet_01v8 ad=0.825 as=1.55 l=0.15 pd=5.33 ps=10.62 w=5"
    assert inner + " m=2" in merged
    assert edge + " m=2" in merged


def test_existing_multiplier_is_kept():
    merged = devices(extraction.merge(PAIR.read_text()))
    assert "dn gn sn vss sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 l=0.15 pd=5.33 ps=5.33 w=5 m=2" in merged


def test_capacitor_plates_keep_their_order_and_shorted_devices_go():
    text = extraction.merge(PAIR.read_text())
    merged = devices(text)
    assert "gp sp sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1 m=2" in merged
    assert "sp gp sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1" in merged
    assert not any(key.startswith("vss vss") for key in merged)
    assert "Cw0 gp vss 3.5e-15" in text
    assert len(merged) == 5


def test_garbled_netlists_fail():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(".subckt a x y\nX0 x y sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(".subckt a x y\nX0 x y sky130_fd_pr__cap_mim_m3_1 w=1 l\n.ends\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(".subckt a x y\nX0 x y sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.merge("+ w=1\n")


def test_file_without_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(extraction.ExtractionError):
        extraction.main([str(empty), str(tmp_path / "out.spice")])
