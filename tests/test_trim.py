# ----------------------------------------------------------------------------
# test_trim.py    Tests of the code trim and the bench deck pieces
# ----------------------------------------------------------------------------

import cmath
import math

import pytest

from becanto import deck, spice, trim


def canceller(null_i, null_q, a=0.011, b=0.0095j, bend=0.0):
    """A residual that is zero at (null_i, null_q), slightly compressive with bend."""
    v0 = -(a * null_i + b * null_q)

    def evaluate(pairs):
        return [v0 + a * i * (1 - bend * abs(i)) + b * q * (1 - bend * abs(q)) for i, q in pairs]
    return evaluate


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("null", [(17, -13), (-13, 17), (-20, -22), (63, 5)])
def test_trim_finds_the_null(null):
    code, residual = trim.trim(canceller(*null))
    assert code == null
    assert abs(residual[code]) < 1e-9


def test_trim_follows_a_bent_transfer():
    evaluate = canceller(21, -18, bend=0.004)
    code, residual = trim.trim(evaluate)
    grid = {(i, q): abs(evaluate([(i, q)])[0]) for i in range(10, 32) for q in range(-30, -8)}
    assert code == min(grid, key=grid.get)


def crossed_canceller(v0, a, a_crossed, offset, b, bend=0.0):
    """A residual whose crossed I state has its own transfer and offset."""
    def evaluate(pairs):
        values = []
        for i, q in pairs:
            drive_i, drive_q = i * (1 - bend * abs(i)), q * (1 - bend * abs(q))
            axis_i = a_crossed * drive_i + offset if i < 0 else a * drive_i
            values.append(v0 + axis_i + b * drive_q)
        return values
    return evaluate


def test_trim_finds_the_deeper_basin_across_code_zero():
    # A descent that starts near code 0 on the straight side settles at
    # (1, 46), 38.9 dB. The deeper basin lies across code 0 at (-4, 48),
    # 50.7 dB.
    evaluate = crossed_canceller(v0=-0.0347 - 0.3778j, a=0.010685 - 0.002613j,
                                 a_crossed=0.0078 - 0.000983j, offset=0.04274 - 0.017637j,
                                 b=0.00053 + 0.009485j, bend=0.00294)
    grid = [(i, q) for i in range(-63, 64) for q in range(-63, 64)]
    values = evaluate(grid)
    deepest = grid[min(range(len(grid)), key=lambda index: abs(values[index]))]
    code, residual = trim.trim(evaluate)
    assert deepest == (-4, 48)
    assert code == deepest
    assert abs(residual[code]) == pytest.approx(abs(evaluate([deepest])[0]))


@pytest.mark.parametrize("deep_first", [True, False])
def test_trim_keeps_the_deeper_of_two_unequal_basins(deep_first):
    # Each I state nulls in its own quadrant; one null is on the code grid,
    # the other half a code off it and so about 50 dB shallower.
    a, b = 0.011, 0.0095j
    exact, offgrid = ((20, 30), (-20.5, 30.5)) if deep_first else ((-20, 30), (20.5, 30.5))
    straight, crossed = (exact, offgrid) if exact[0] > 0 else (offgrid, exact)
    v0 = -(a * straight[0] + b * straight[1])
    offset = -(a * crossed[0] + b * crossed[1]) - v0
    code, _ = trim.trim(crossed_canceller(v0, a, a, offset, b))
    assert code == exact


def test_trim_of_parallel_vectors_fails():
    with pytest.raises(trim.TrimError):
        trim.trim(canceller(10, 10, a=0.01, b=0.01))


def test_bisector_phases_put_the_null_on_each_bisector():
    a, b = 0.011 * cmath.exp(0.1j), 0.0095j
    v0 = 0.25
    pairs = list(trim.PROBES)
    values = [v0 + a * i + b * q for i, q in pairs]
    phases = trim.bisector_phases(pairs, values, 0.0)
    for (sign_i, sign_q), (phase, magnitude) in phases.items():
        turned = v0 * cmath.exp(1j * math.radians(phase))
        null = trim.linear_estimate(pairs, [turned + a * i + b * q for i, q in pairs])
        assert null[0] == pytest.approx(sign_i * magnitude, abs=1e-6)
        assert null[1] == pytest.approx(sign_q * magnitude, abs=1e-6)


def test_unprinted_residual_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *args: "residual 0 1.0 2.0\n")
    with pytest.raises(trim.TrimError):
        trim.residuals([(0, 0), (1, 0)], "", tmp_path, "short", 1.8)


def test_residual_rows_in_order(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *args: "residual 1 3.0 -4.0\nresidual 0 1.0 2.0\n")
    assert trim.residuals([(0, 0), (1, 0)], "", tmp_path, "two", 1.8) == [1 + 2j, 3 - 4j]


# ----------------------------------------------------------------------------
# Codes and decks
# ----------------------------------------------------------------------------

def test_code_levels_sign_and_magnitude():
    levels = deck.code_levels(5, -63)
    assert levels[:7] == [1, 0, 1, 0, 0, 0, 0]
    assert levels[7:] == [1, 1, 1, 1, 1, 1, 1]
    assert deck.code_levels(-1, 0)[:7] == [1, 0, 0, 0, 0, 0, 1]


def test_code_beyond_full_scale_fails():
    with pytest.raises(ValueError):
        deck.code_levels(64, 0)
    with pytest.raises(ValueError):
        deck.code_levels(0, -64)


def test_source_levels():
    assert deck.LEAK_EMF == pytest.approx(2 * 0.02239, rel=1e-3)
    assert deck.TX_EMF == pytest.approx(0.4477, rel=1e-3)


def test_primary_open_moves_only_the_transformer():
    text = deck.frontend(primary_open=True)
    assert "xtr   rfin cpo cno " in text
    assert text.count(" cp cn ") == 2


def test_primary_open_without_transformer_fails(monkeypatch):
    monkeypatch.setattr(deck, "FRONTEND", deck.ROOT / "tests" / "cases" / "frontend_without_primary.spice")
    with pytest.raises(ValueError):
        deck.frontend(primary_open=True)


def test_garbled_row_fails():
    with pytest.raises(spice.SpiceError):
        spice.values("residual 3 1.0 x2\n", "residual")


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.columns(tmp_path / "none.txt", 2)


def test_error_in_log_fails(tmp_path):
    deck_text = "broken\nr1 a 0 1k\nx1 a b nosuchcell\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck_text, tmp_path, "broken")


def test_fixture_ports_for_trim_and_receive():
    trim_text = deck.fixture(32.0, deck.code_levels(3, -2))
    assert f"vant  ant   0     dc 0 ac {deck.LEAK_EMF:.6g} 32 " in trim_text
    assert f"dc 0 ac {deck.TX_EMF:.6g} 0 sin(" in trim_text
    assert "vmi0   mi0    0 {vdd}" in trim_text and "vmi1   mi1    0 {vdd}" in trim_text
    assert "vmq1   mq1    0 {vdd}" in trim_text and "vnq    nq     0 {vdd}" in trim_text
    assert "vni    ni     0 0" in trim_text and "vmq0   mq0    0 0" in trim_text
    receive = deck.fixture(0.0, deck.code_levels(0, 0), rx_ac=1.0)
    assert "vant  ant   0     dc 0 ac 1 0 " in receive
    assert "vtx   tx    0     dc 0 ac 0 0 sin(" in receive


def test_cancel_start_keeps_four_codes_from_the_optimum():
    from benches import cancel as bench_cancel
    assert bench_cancel.start_code(47) == 51
    assert bench_cancel.start_code(-46) == -42
    assert bench_cancel.start_code(61) == 57
    assert bench_cancel.start_code(63) == 59
    assert bench_cancel.start_code(-63) == -59
    assert bench_cancel.start_code(47, -1) == 43
    assert bench_cancel.start_code(-61, -1) == -57
    assert bench_cancel.start_code(-59, -1) == -63


# ----------------------------------------------------------------------------
# Phases and superposition
# ----------------------------------------------------------------------------

def test_null_phases_put_the_null_on_each_axis():
    a, b = 0.011 * cmath.exp(0.2j), 0.0095j
    v0 = 0.3 * cmath.exp(1.0j)
    pairs = list(trim.PROBES)
    values = [v0 + a * i + b * q for i, q in pairs]
    phases = trim.null_phases(pairs, values, 10.0, trim.AXES)
    for (dir_i, dir_q), (phase, magnitude) in phases.items():
        turned = v0 * cmath.exp(1j * math.radians(phase - 10.0))
        null = trim.linear_estimate(pairs, [turned + a * i + b * q for i, q in pairs])
        assert null[0] == pytest.approx(dir_i * magnitude, abs=1e-6)
        assert null[1] == pytest.approx(dir_q * magnitude, abs=1e-6)


def axis_parts(a, b, offset, leakage):
    """Transmit parts of a linear canceller at (0, 0) and each full-scale pair, and its leakage."""
    ends = [(0, 0), (63, 0), (-63, 0), (0, 63), (0, -63)]
    return {pair: offset + a * pair[0] + b * pair[1] for pair in ends}, {pair: leakage for pair in ends}


@pytest.mark.parametrize("strong, weak", [(0.011, 0.004), (0.004, 0.011)])
def test_axis_codes_match_the_leakage_or_take_full_scale(strong, weak):
    # 0.3 needs code 27 of a 0.011 step; a 0.004 step reaches only 0.252 at 63
    transmit, leakage = axis_parts(strong * cmath.exp(0.3j), 1j * weak, 0.0, 0.3 * cmath.exp(2.0j))
    codes = trim.axis_codes(transmit, leakage)
    full_i, full_q = (27, 63) if strong > weak else (63, 27)
    assert codes[(1, 0)] == (full_i, 0) and codes[(-1, 0)] == (-full_i, 0)
    assert codes[(0, 1)] == (0, full_q) and codes[(0, -1)] == (0, -full_q)


def test_null_phase_cancels_the_two_parts():
    transmit, leakage = 0.2 * cmath.exp(0.7j), 0.25 * cmath.exp(-1.1j)
    phase = trim.null_phase(transmit, leakage)
    turned = leakage * cmath.exp(1j * math.radians(phase))
    assert abs(transmit / abs(transmit) + turned / abs(turned)) < 1e-9
    assert phase == pytest.approx(math.degrees(0.7 + 1.1 + math.pi) % 360.0)
    # the opposite sign of the transmit part turns the phase by half a turn
    assert trim.null_phase(-transmit, leakage) == pytest.approx((phase + 180.0) % 360.0)


def test_axis_codes_and_null_phase_refuse_missing_or_garbled_parts():
    transmit, leakage = axis_parts(0.011, 0.0095j, 0.0, 0.3)
    del transmit[(0, -63)]
    with pytest.raises(trim.TrimError):
        trim.axis_codes(transmit, leakage)
    transmit, leakage = axis_parts(0.011, 0.0095j, 0.0, float("nan"))
    with pytest.raises(trim.TrimError):
        trim.axis_codes(transmit, leakage)
    with pytest.raises(trim.TrimError):
        trim.null_phase(float("nan"), 0.3)
    with pytest.raises(trim.TrimError):
        trim.null_phase(0.2, 0.0)


def test_axis_window_about_a_code():
    window = trim.axis_window((0, 61))
    assert {q for _, q in window} == {57, 58, 59, 60, 61, 62, 63}
    assert {i for i, _ in window} == set(range(-20, 21))
    window = trim.axis_window((-45, 0), side=2, depth=1)
    assert sorted(window) == [(i, q) for i in (-46, -45, -44) for q in (-2, -1, 0, 1, 2)]
    with pytest.raises(trim.TrimError):
        trim.axis_window((0, 0))


# Leakage part 1 at every code and at code 0, so every phase has a reference of 1 W.
AXIS_PAIRS = [(63, 0), (62, 0), (61, 0), (60, 0), (62, 2)]
AXIS_TRANSMIT = [-0.9, 0.8, 5.0, 5.0, -0.99j]


@pytest.mark.parametrize("phases", [[0.0, 180.0, 90.0], [90.0, 180.0, 0.0]])
def test_worst_on_axis_takes_the_least_suppression(phases):
    # 0 deg leaves 0.1 at (63, 0), 20 dB; 180 deg leaves 0.2 at (62, 0),
    # 14 dB; 90 deg is best at (62, 2), off the axis, so it does not count
    phase, code, suppression = trim.worst_on_axis(AXIS_PAIRS, AXIS_TRANSMIT, [1.0] * 5, (0.0, 1.0),
                                                  (1, 0), phases)
    assert (phase, code) == (180.0, (62, 0))
    assert suppression == pytest.approx(10 * math.log10(1 / 0.04))


def test_worst_on_axis_refuses_other_side_and_garbled_parts():
    with pytest.raises(trim.TrimError):
        trim.worst_on_axis(AXIS_PAIRS, AXIS_TRANSMIT, [1.0] * 5, (0.0, 1.0), (-1, 0), [0.0, 180.0])
    with pytest.raises(trim.TrimError):
        trim.worst_on_axis(AXIS_PAIRS, AXIS_TRANSMIT[:4], [1.0] * 5, (0.0, 1.0), (1, 0), [0.0])
    with pytest.raises(trim.TrimError):
        trim.worst_on_axis(AXIS_PAIRS, [float("nan")] * 5, [1.0] * 5, (0.0, 1.0), (1, 0), [0.0])


def test_band_codes_hold_the_edge_and_the_crossings():
    band = set(trim.band_codes(rim=2, crossing=1))
    assert {(63, 5), (62, -40), (-62, 7), (5, -63), (0, 30), (-1, -30), (17, 0), (40, -1)} <= band
    assert not {(61, 5), (-61, 7), (1, 30), (-2, 30), (30, 1), (30, -2)} & band
    assert len(band) == 127 ** 2 - 121 ** 2
    with pytest.raises(trim.TrimError):
        trim.band_codes(rim=0)


def band_canceller(pairs):
    """Parts of a canceller 0.01 a code on I and 0.0105 on Q, leakage 0.7."""
    return [0.01 * i + 0.0105j * q for i, q in pairs], [0.7] * len(pairs), (0.0, 0.7)


@pytest.mark.parametrize("phases", [[180.0, 270.0, 225.0], [225.0, 270.0, 180.0]])
def test_worst_in_band_orders_by_suppression(phases):
    # 180 deg needs I 70 and leaves 0.07 at (63, 0), 20 dB; 270 deg needs Q
    # 66.7 and leaves 0.0385 at (0, 63), 25.2 dB; 225 deg has its null at
    # (49.5, 47.1), inside the band's inner edge, so it is left out
    pairs = trim.band_codes(rim=2, crossing=2)
    transmit, leakage, zero = band_canceller(pairs)
    found = trim.worst_in_band(pairs, transmit, leakage, zero, phases)
    assert [(phase, code) for phase, code, _ in found] == [(180.0, (63, 0)), (270.0, (0, 63))]
    assert found[0][2] == pytest.approx(20.0)
    assert found[1][2] == pytest.approx(20 * math.log10(0.7 / 0.0385))


def test_worst_in_band_refuses_garbled_parts():
    pairs = trim.band_codes(rim=2, crossing=2)
    transmit, leakage, zero = band_canceller(pairs)
    with pytest.raises(trim.TrimError):
        trim.worst_in_band(pairs, transmit[:-1], leakage, zero, [180.0])
    with pytest.raises(trim.TrimError):
        trim.worst_in_band(pairs, [float("nan")] * len(pairs), leakage, zero, [180.0])
    with pytest.raises(trim.TrimError):
        trim.worst_in_band(pairs, transmit, leakage, zero, [225.0])


@pytest.mark.parametrize("found", [[(10.0, None, 1.0), (100.0, None, 2.0), (200.0, None, 3.0)],
                                   [(10.0, None, 1.0), (200.0, None, 2.0), (100.0, None, 3.0)]])
def test_apart_takes_the_worst_phases_a_spacing_apart(found):
    assert trim.apart(found, 2, 90.0) == found[:2]
    # 350 deg lies 20 deg from 10 deg across 0
    near = [(10.0, None, 1.0), (350.0, None, 1.5), (150.0, None, 2.0)]
    assert trim.apart(near, 2, 90.0) == [near[0], near[2]]
    with pytest.raises(trim.TrimError):
        trim.apart(near[:2], 2, 90.0)


def test_null_phases_need_the_quadrant_probes():
    with pytest.raises(trim.TrimError):
        trim.null_phases([(0, 0), (16, 16)], [1.0, 0.5], 0.0, trim.AXES)


def test_circle_phases_add_midpoints():
    assert trim.circle_phases([0, 90, 180, 270]) == [0, 45, 90, 135, 180, 225, 270, 315]
    assert trim.circle_phases([10, 350]) == [0, 10, 180, 350]
    assert trim.circle_phases([370, 100]) == [10, 55, 100, 235]
    with pytest.raises(trim.TrimError):
        trim.circle_phases([])


def test_superposition_turns_the_leakage_alone():
    found = trim.superposed([1.0, 2.0j], [0.5, -0.5], 90.0)
    assert found[0] == pytest.approx(1.0 + 0.5j)
    assert found[1] == pytest.approx(1.5j)


def test_parts_rows_and_missing_part(monkeypatch, tmp_path):
    text = "transmit 0 1.0 2.0\nleakage 0 -1.0 0.5\ntransmit 1 3.0 0\nleakage 1 0 -4.0\n"
    monkeypatch.setattr(spice, "run", lambda *args: text)
    transmit, leakage = trim.parts([(0, 0), (5, -5)], "", tmp_path, "parts", 1.8)
    assert transmit == [1 + 2j, 3]
    assert leakage == [-1 + 0.5j, -4j]
    monkeypatch.setattr(spice, "run", lambda *args: text.replace("leakage 1 0 -4.0\n", ""))
    with pytest.raises(trim.TrimError):
        trim.parts([(0, 0), (5, -5)], "", tmp_path, "parts", 1.8)


def test_parts_script_restores_both_sources():
    script = trim.parts_script([(3, -2)], 1.8)
    assert script.index("alter vant acmag = 0") < script.index("echo transmit 0")
    assert script.index("alter vtx acmag = 0") < script.index("echo leakage 0")
    assert f"alter vant acmag = {deck.LEAK_EMF:.6g}" in script
    assert f"alter vtx acmag = {deck.TX_EMF:.6g}" in script


def test_trim_uses_known_probes():
    evaluate = canceller(17, -13)
    known = dict(zip(trim.PROBES, evaluate(list(trim.PROBES))))
    asked = []

    def counting(pairs):
        asked.extend(pairs)
        return evaluate(pairs)
    code, _ = trim.trim(counting, known)
    assert code == (17, -13)
    assert not set(asked) & set(trim.PROBES)


# ----------------------------------------------------------------------------
# Search logic image
# ----------------------------------------------------------------------------

def test_logic_image_link_is_lower_case(tmp_path):
    image = tmp_path / "Build" / "Search.vvp"
    image.parent.mkdir()
    image.write_text("#! /opt/sim/bin/vvp\n:ivl_version\n")
    folder = tmp_path / "Run Folder"
    folder.mkdir()
    name = deck.logic_image(folder, image)
    assert name == name.lower() and "/" not in name
    assert (folder / name).read_text() == image.read_text()
    assert deck.logic_image(folder, image) == name


def test_logic_image_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck.logic_image(tmp_path, tmp_path / "none.vvp")
    garbled = tmp_path / "garbled.vvp"
    garbled.write_text("not an image\n")
    with pytest.raises(ValueError):
        deck.logic_image(tmp_path, garbled)
    with pytest.raises(ValueError):
        deck.logic_image(tmp_path, garbled, link="Search.vvp")


def test_run_past_its_time_out_fails(tmp_path):
    deck_text = "long\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 10u\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="time-out"):
        spice.run(deck_text, tmp_path, "long", timeout=1)


def test_schematics_fill_in_the_cells_a_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* drawn\n.SUBCKT CAP_DAC in top ref b0 b1 b2 b3 b4 b5 vdd vss\n.ends\n"
                       ".subckt lna_core gp gn sp sn dp dn vg vcas ibias vdd vss\n.ends\n")
    missing = [path.name for path in deck.schematics_missing(netlist)]
    assert "cap_dac.spice" not in missing and "lna_core.spice" not in missing
    assert len(missing) == len(deck.CELL_NAMES) - 2
    assert all((deck.CELLS / name).is_file() for name in missing)
    text = deck.preamble("t", tmp_path / "header.spice", netlist, tmp_path)
    assert f".include {deck.CELLS / 'reverser.spice'}" in text
    assert f".include {deck.CELLS / 'cap_dac.spice'}" not in text


# ----------------------------------------------------------------------------
# Loop breaks
# ----------------------------------------------------------------------------

LOOP_CELL = deck.ROOT / "tests" / "cases" / "loop_cell.spice"


def test_loop_break_moves_one_terminal_a_side():
    text = deck.loop_break(LOOP_CELL.read_text(), "pair", [("xsa", "inp", 1), ("xsb", "inn", -1)], 1.0, 0.0)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt pair_loop ")
    assert "xsa inp_return az outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15" in lines
    assert "xsb inn_return az outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15" in lines
    assert "vloop_inp inp inp_return dc 0 ac 1" in lines
    assert "vloop_inn inn inn_return dc 0 ac -1" in lines
    assert "iloop_inn 0 inn dc 0 ac 0" in lines
    assert lines[-1].startswith(".ends")
    assert any(line.startswith("xa   outp  inp") for line in lines)


def test_loop_break_of_a_missing_instance_or_node_fails():
    with pytest.raises(ValueError):
        deck.loop_break(LOOP_CELL.read_text(), "pair", [("xsc", "inp", 1)])
    with pytest.raises(ValueError):
        deck.loop_break(LOOP_CELL.read_text(), "pair", [("xsa", "inn", 1)])
    with pytest.raises(ValueError):
        deck.loop_break(LOOP_CELL.read_text(), "nocell", [("xsa", "inp", 1)])


def test_frontend_using_swaps_one_instance():
    text = deck.frontend_using("comparator", "comparator_loop")
    assert text.count("comparator_loop") == 1
    assert "ib_cmp vdd vss           comparator_loop" in text
    with pytest.raises(ValueError):
        deck.frontend_using("nocell", "other")
