# ----------------------------------------------------------------------------
# test_ranking.py    Tests of the rank bench's decisions and noise sizing
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from becanto import ranking

VDD = 1.8


def waves(judged, decisions, spreads, steps, points=20000):
    """cmp, spread and det with given decisions, spreads and det steps."""
    stop = max(item.strobe for item in judged) + 2 * ranking.DECIDE
    time = np.linspace(0.0, stop, points)
    cmp = np.zeros_like(time)
    spread = np.zeros_like(time)
    det = np.full_like(time, 0.5)
    for item, decision, value, step in zip(judged, decisions, spreads, steps):
        after = time >= item.strobe + 1e-9
        cmp[after] = VDD if decision > 0 else 0.0
        window = (time > item.hold) & (time < item.strobe + 1e-9)
        spread[window] = value
        det[window] = 0.5 + step
    return time, cmp, spread, det


def two(kinds=(ranking.LOW, ranking.LOW), directions=(-1, 1)):
    return [ranking.Comparison(index, kind, direction, index * ranking.STEP + ranking.HOLD,
                               (index + 1) * ranking.STEP)
            for index, (kind, direction) in enumerate(zip(kinds, directions))]


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def test_schedule_judges_both_orders_in_both_ranges():
    judged = ranking.comparisons()
    for kind in (ranking.LOW, ranking.HIGH):
        assert {item.direction for item in judged if item.kind == kind} == {-1, 1}


def test_first_fine_comparison_follows_a_20_db_drop():
    first = [item for item in ranking.comparisons() if item.kind == ranking.LOW][0]
    drop = ranking.SCHEDULE[first.index][0] - ranking.SCHEDULE[first.index - 1][0]
    assert drop == pytest.approx(-20.0)
    assert ranking.SCHEDULE[first.index + 1][0] - ranking.SCHEDULE[first.index][0] == pytest.approx(1.0)


def test_comparison_timing():
    item = ranking.comparisons()[0]
    assert item.strobe - item.hold == pytest.approx(ranking.SPACING)
    assert item.hold == pytest.approx(item.index * 40e-9 + 20e-9)


def test_level_change_at_zero_crossing_of_the_tone():
    for time, _ in ranking.level_pwl()[1::2]:
        periods = time * 1.95e9
        assert abs(periods * 2 - round(periods * 2)) < 1e-6


def test_level_of_minus_45_dbm():
    assert ranking.peak_volts(-45.0) == pytest.approx(3.557e-3, rel=1e-3)


def test_judging_an_unchanged_level_fails():
    with pytest.raises(ranking.RankError):
        ranking.comparisons(((-45.0, False, None), (-45.0, False, ranking.LOW)))


# ----------------------------------------------------------------------------
# Decision noise
# ----------------------------------------------------------------------------

def test_white_noise_difference_doubles_its_power():
    freq = np.linspace(0.0, 1e9, 200001)
    density = np.full_like(freq, 1e-8)
    sigma = ranking.decision_sigma(freq, density, 0 * density)
    assert sigma == pytest.approx(math.sqrt(2 * 1e-16 * 1e9), rel=2e-3)


def test_stored_noise_counts_twice():
    freq = np.linspace(0.0, 1e8, 1001)
    stored = np.full_like(freq, 1e-8)
    assert ranking.decision_sigma(freq, 0 * stored, stored) == pytest.approx(math.sqrt(2e-8), rel=1e-6)


def test_slow_noise_cancels_in_the_difference():
    freq = np.linspace(0.0, 1e5, 1001)
    density = np.full_like(freq, 1e-6)
    assert ranking.decision_sigma(freq, density, 0 * density) < 1e-2 * math.sqrt(1e-12 * 1e5)


def test_source_gives_the_decision_noise_as_a_difference():
    amps = ranking.source_sigma(400e-6, 2000.0)
    assert amps * 2000.0 * math.sqrt(2.0) == pytest.approx(400e-6)


@pytest.mark.parametrize("freq, density", [([1.0], [1.0]), ([2.0, 1.0], [1.0, 1.0]),
                                           ([1.0, 2.0], [1.0, float("nan")]), ([1.0, 2.0], [1.0])])
def test_garbled_spectrum_fails(freq, density):
    with pytest.raises(ranking.RankError):
        ranking.decision_sigma(freq, density, density)


def test_source_of_zero_resistance_fails():
    with pytest.raises(ranking.RankError):
        ranking.source_sigma(400e-6, 0.0)


# ----------------------------------------------------------------------------
# Decisions and margins
# ----------------------------------------------------------------------------

def test_right_decisions_and_least_margin():
    judged = two()
    errors, margin, rows = ranking.read(*waves(judged, (-1, 1), (-8e-3, 3e-3), (-2e-3, 1e-3)), VDD, judged)
    assert errors[ranking.LOW] == 0
    assert margin == pytest.approx(3e-3)
    assert ranking.least_step(rows, ranking.LOW) == pytest.approx(1e-3)


def test_least_margin_in_either_order():
    judged = two()
    _, first, _ = ranking.read(*waves(judged, (-1, 1), (-2e-3, 9e-3), (-1e-3, 1e-3)), VDD, judged)
    _, second, _ = ranking.read(*waves(judged, (-1, 1), (-9e-3, 2e-3), (-1e-3, 1e-3)), VDD, judged)
    assert first == pytest.approx(2e-3)
    assert second == pytest.approx(2e-3)


def test_wrong_decision_counted_by_range():
    judged = two((ranking.LOW, ranking.HIGH), (1, -1))
    errors, margin, _ = ranking.read(*waves(judged, (1, 1), (4e-3, 5e-3), (1e-3, 1e-3)), VDD, judged)
    assert errors[ranking.LOW] == 0
    assert errors[ranking.HIGH] == 1
    assert margin == pytest.approx(-5e-3)


def test_undecided_output_is_wrong():
    judged = two()
    time, cmp, spread, det = waves(judged, (-1, 1), (-4e-3, 4e-3), (-1e-3, 1e-3))
    cmp[time > judged[1].strobe] = 0.5 * VDD
    errors, _, _ = ranking.read(time, cmp, spread, det, VDD, judged)
    assert errors[ranking.LOW] == 1


def test_large_steps_are_kept_out_of_the_margin():
    judged = two((ranking.LARGE, ranking.LOW), (-1, 1))
    errors, margin, _ = ranking.read(*waves(judged, (-1, 1), (-900e-3, 3e-3), (-0.4, 1e-3)), VDD, judged)
    assert errors[ranking.LARGE] == 0
    assert margin == pytest.approx(3e-3)


def test_record_too_short_fails():
    judged = two()
    time, cmp, spread, det = waves(judged, (-1, 1), (-4e-3, 4e-3), (-1e-3, 1e-3))
    short = time < judged[1].strobe
    with pytest.raises(ranking.RankError):
        ranking.read(time[short], cmp[short], spread[short], det[short], VDD, judged)


def test_garbled_waveform_fails():
    judged = two()
    time, cmp, spread, det = waves(judged, (-1, 1), (-4e-3, 4e-3), (-1e-3, 1e-3))
    spread[50] = float("nan")
    with pytest.raises(ranking.RankError):
        ranking.read(time, cmp, spread, det, VDD, judged)
    with pytest.raises(ranking.RankError):
        ranking.read(time, cmp[:-1], spread[:-1], det, VDD, judged)


def test_det_that_falls_with_the_residual():
    judged = two()
    _, _, rising = ranking.read(*waves(judged, (-1, 1), (-4e-3, 4e-3), (-1e-3, 2e-3)), VDD, judged)
    _, _, falling = ranking.read(*waves(judged, (-1, 1), (-4e-3, 4e-3), (1e-3, -2e-3)), VDD, judged, -1)
    assert ranking.least_step(rising, ranking.LOW) == pytest.approx(1e-3)
    assert ranking.least_step(falling, ranking.LOW) == pytest.approx(1e-3)
    with pytest.raises(ranking.RankError):
        ranking.read(*waves(judged, (-1, 1), (-4e-3, 4e-3), (1e-3, -2e-3)), VDD, judged, 0)


def margin_rows(low, high):
    judged = two((ranking.LOW, ranking.HIGH), (-1, 1))
    _, _, rows = ranking.read(*waves(judged, (-1, 1), (-low, high), (-1e-3, 1e-3)), VDD, judged)
    return rows


def test_margin_in_sigma_of_each_range():
    sigma = {ranking.LOW: 400e-6, ranking.HIGH: 200e-6}
    assert ranking.margin_sigma(margin_rows(10e-3, 10e-3), 5.0, sigma) == pytest.approx(5.0)
    assert ranking.margin_sigma(margin_rows(20e-3, 2e-3), 5.0, sigma) == pytest.approx(2.0)
    assert ranking.margin_sigma(margin_rows(2e-3, 20e-3), 5.0, sigma) == pytest.approx(1.0)


def test_margin_in_sigma_without_noise_fails():
    with pytest.raises(ranking.RankError):
        ranking.margin_sigma(margin_rows(10e-3, 10e-3), 5.0, {ranking.LOW: 400e-6})
    with pytest.raises(ranking.RankError):
        ranking.margin_sigma(margin_rows(10e-3, 10e-3), 0.0, {ranking.LOW: 4e-4, ranking.HIGH: 4e-4})
