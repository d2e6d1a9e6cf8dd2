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
