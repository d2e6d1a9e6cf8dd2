# ----------------------------------------------------------------------------
# test_measure.py    Tests of the tone, gain, noise and match measures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from becanto import measure

F = 1.95e9
CLOCK = 20e-9


def tone(amplitude, phase_deg, freq=F, stop=2 * CLOCK, points=40000, seed=1):
    generator = np.random.default_rng(seed)
    time = np.sort(generator.uniform(0.0, stop, points))
    time[0], time[-1] = 0.0, stop
    return time, amplitude * np.cos(2 * math.pi * freq * time + math.radians(phase_deg))


# ----------------------------------------------------------------------------
# One-period DFT
# ----------------------------------------------------------------------------

def test_phasor_amplitude_and_phase():
    time, value = tone(0.3, 30.0)
    phasor = measure.tone_phasor(time, value, F, CLOCK, 2 * CLOCK)
    assert abs(phasor) == pytest.approx(0.3, rel=2e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30.0, abs=0.5)


def test_phasor_sign_of_phase():
    time, lead = tone(0.1, 45.0)
    _, lag = tone(0.1, -45.0)
    ahead = np.angle(measure.tone_phasor(time, lead, F, 0.0, CLOCK))
    behind = np.angle(measure.tone_phasor(time, lag, F, 0.0, CLOCK))
    assert math.degrees(ahead - behind) == pytest.approx(90.0, abs=0.5)


def test_power_in_load():
    time, value = tone(1.0, 0.0)
    assert measure.tone_power(time, value, F, 0.0, CLOCK, 100.0) == pytest.approx(5e-3, rel=5e-3)


def test_other_tone_rejected():
    time, value = tone(1.0, 0.0, freq=F + 1.0 / CLOCK)
    assert abs(measure.tone_phasor(time, value, F, 0.0, CLOCK)) < 2e-3


def test_window_must_hold_whole_periods():
    time, value = tone(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time, value, F, 0.0, 0.9 * CLOCK)


def test_window_outside_record_fails():
    time, value = tone(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time, value, F, CLOCK, 3 * CLOCK)


def test_garbled_waveform_fails():
    time, value = tone(1.0, 0.0)
    value[100] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time, value, F, 0.0, CLOCK)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time[:10], value, F, 0.0, CLOCK)


# ----------------------------------------------------------------------------
# Suppression
# ----------------------------------------------------------------------------

def test_suppression_uses_the_last_clocks():
    clocks = [1e-3] * 24 + [1e-5] * 8
    assert measure.suppression_db(1e-3, clocks, 8) == pytest.approx(20.0)
    assert measure.suppression_db(1e-3, clocks[::-1], 8) == pytest.approx(0.0)


def test_suppression_is_a_mean_of_power():
    clocks = [1e-5] * 7 + [9e-5]
    assert measure.suppression_db(2e-3, clocks, 8) == pytest.approx(20.0)


def test_suppression_short_or_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.suppression_db(1e-3, [1e-5] * 7, 8)
    with pytest.raises(measure.MeasureError):
        measure.suppression_db(0.0, [1e-5] * 8, 8)


# ----------------------------------------------------------------------------
# Gain, match and noise
# ----------------------------------------------------------------------------

def test_gain_of_matched_divider_is_zero():
    assert measure.power_gain_db(0.5, 50.0, 1.0, 50.0) == pytest.approx(0.0, abs=1e-9)
    assert measure.power_gain_db(1.0, 50.0, 1.0, 50.0) == pytest.approx(6.0206, abs=1e-3)


def test_gain_counts_the_load():
    assert measure.power_gain_db(1.0, 100.0, 1.0, 50.0) == pytest.approx(3.0103, abs=1e-3)


def test_reflection_known_loads():
    assert measure.reflection_db(0.5, 1.0) < -200
    assert measure.reflection_db(1.0, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert measure.reflection_db(1.0 / 3.0, 1.0) == pytest.approx(-9.542, abs=1e-3)
    assert measure.reflection_db(2.0 / 3.0, 1.0) == pytest.approx(-9.542, abs=1e-3)


def test_noise_figure_of_source_alone_is_zero():
    for temp in (-40.0, 27.0, 85.0):
        noise = 4 * measure.BOLTZMANN * (temp + 273.15) * 50.0
        assert measure.noise_figure_db(noise, 50.0, temp) == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_of_doubled_noise():
    noise = 2 * 4 * measure.BOLTZMANN * measure.T0 * 50.0
    assert measure.noise_figure_db(noise, 50.0, measure.T0 - 273.15) == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(0.0, 50.0, 27.0)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(float("nan"), 50.0, 27.0)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(1e-20, 50.0, 27.0)


def test_worst_in_both_orders():
    assert measure.worst([12.5, 13.0], lowest=True) == 12.5
    assert measure.worst([13.0, 12.5], lowest=True) == 12.5
    assert measure.worst([4.9, 5.2], lowest=False) == 5.2
    assert measure.worst([5.2, 4.9], lowest=False) == 5.2


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([], lowest=True)
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], lowest=False)


def test_db_ratio_known_and_bad():
    assert measure.db_ratio(1e-3, 1e-5) == pytest.approx(20.0)
    assert measure.db_ratio(1e-5, 1e-3) == pytest.approx(-20.0)
    for bad in ((0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0), (-1.0, 1.0)):
        with pytest.raises(measure.MeasureError):
            measure.db_ratio(*bad)


def test_worst_case_in_both_orders():
    cases = [("a", 21.0), ("b", 18.5)]
    assert measure.worst_case(cases, lambda case: case[1], lowest=True) == ("b", 18.5)
    assert measure.worst_case(cases[::-1], lambda case: case[1], lowest=True) == ("b", 18.5)
    assert measure.worst_case(cases, lambda case: case[1], lowest=False) == ("a", 21.0)
    assert measure.worst_case(cases[::-1], lambda case: case[1], lowest=False) == ("a", 21.0)


def test_worst_case_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_case([], lambda case: case, lowest=True)
    with pytest.raises(measure.MeasureError):
        measure.worst_case([1.0, float("nan")], lambda case: case, lowest=True)


# ----------------------------------------------------------------------------
# Two-port stability
# ----------------------------------------------------------------------------

def thru(z1, z2):
    """Port voltages of a direct connection between two references, unit EMFs."""
    return z2 / (z1 + z2), z2 / (z1 + z2), z1 / (z1 + z2), z1 / (z1 + z2)


def test_s_parameters_of_a_thru_between_unequal_references():
    s11, s12, s21, s22 = measure.s_parameters(*thru(50.0, 100.0), 50.0, 100.0)
    assert s11 == pytest.approx(1 / 3)
    assert s22 == pytest.approx(-1 / 3)
    assert s21 == pytest.approx(2 * math.sqrt(5000) / 150)
    assert s12 == pytest.approx(s21)
    assert abs(s11) ** 2 + abs(s21) ** 2 == pytest.approx(1.0)


def test_s_parameters_of_a_matched_attenuator():
    # 6 dB pad between 50 ohm ports: each driven port sees 50 ohm
    s11, s12, s21, s22 = measure.s_parameters(0.5, 0.25, 0.25, 0.5, 50.0, 50.0)
    assert (s11, s22) == pytest.approx((0.0, 0.0))
    assert (s21, s12) == pytest.approx((0.5, 0.5))


def test_s_parameters_garbled_fail():
    with pytest.raises(measure.MeasureError):
        measure.s_parameters(0.5, 0.25, 0.25, 0.5, 0.0, 50.0)
    with pytest.raises(measure.MeasureError):
        measure.s_parameters([0.5, 0.5], [0.25], 0.25, 0.5, 50.0, 50.0)
    with pytest.raises(measure.MeasureError):
        measure.s_parameters(float("nan"), 0.25, 0.25, 0.5, 50.0, 50.0)


def test_mu_known_answers():
    assert measure.edwards_sinsky_mu(0, 0.5, 0.5, 0) == pytest.approx(4.0)
    assert measure.edwards_sinsky_mu(0, 1, 1, 0) == pytest.approx(1.0)
    assert measure.edwards_sinsky_mu(0.3, 0, 3.0, 0.5) == pytest.approx(2.0)
    assert measure.edwards_sinsky_mu(0.3, 0, 3.0, 1.25) == pytest.approx(0.8)


def test_mu_is_not_symmetric_in_the_ports():
    # mu judges the input side; swapping S11 and S22 gives mu prime
    assert measure.edwards_sinsky_mu(0.3, 0, 3.0, 0.5) != pytest.approx(
        measure.edwards_sinsky_mu(0.5, 0, 3.0, 0.3))


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

def test_intercept_known_answer():
    # products 40 dB under the tones at -30 dBm: intercept 20 dB above
    assert measure.input_intercept_dbm(-30.0, 1e-5, 1e-9) == pytest.approx(-10.0)
    assert measure.input_intercept_dbm(-30.0, 1e-5, 1e-11) == pytest.approx(0.0)


def test_intercept_of_a_cubic_two_tone():
    # y = x + c x^3 with two tones of amplitude a: products 3/4 c a^3,
    # fundamentals a + 9/4 c a^3
    rate, count = 64e9, 6401
    time = np.arange(count) / rate
    low, high, amplitude, cubic = 2.13e9, 2.14e9, 0.01, -200.0
    x = amplitude * (np.cos(2 * math.pi * low * time) + np.cos(2 * math.pi * high * time))
    y = x + cubic * x ** 3
    fundamental = measure.tone_power(time, y, low, 0.0, 100e-9, 50.0)
    product = measure.tone_power(time, y, 2 * low - high, 0.0, 100e-9, 50.0)
    expected_ratio = (0.75 * cubic * amplitude ** 3 / (amplitude + 2.25 * cubic * amplitude ** 3)) ** 2
    assert product / fundamental == pytest.approx(expected_ratio, rel=0.02)


def test_intercept_of_a_missing_product_fails():
    with pytest.raises(measure.MeasureError):
        measure.input_intercept_dbm(-30.0, 1e-5, 0.0)


# ----------------------------------------------------------------------------
# Loop gain and phase margin
# ----------------------------------------------------------------------------

def injection_runs(gain, z_in, z_out):
    """Break-point quantities of an inverting stage of gain into z_in, from z_out."""
    v_x = 1.0 / (1.0 + gain + z_out / z_in)
    node = 1.0 / (1.0 / z_in + (gain + 1.0) / z_out)
    returned = -(gain + 1.0) * node / z_out
    return v_x, v_x - 1.0, -returned


def test_middlebrook_recovers_the_loaded_loop_gain():
    hertz = np.array([1e5, 1e7, 1e9])
    z_in = 1.0 / (2j * math.pi * hertz * 1e-12) + 50.0
    z_out = 6e3 + 0 * hertz
    gain = 8.0 / (1 + 1j * hertz / 3e8)
    found = measure.middlebrook_loop_gain(*injection_runs(gain, z_in, z_out))
    assert found == pytest.approx(gain * z_in / (z_in + z_out))


def test_middlebrook_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.middlebrook_loop_gain([0.1, 0.2], [0.1], [0.3, 0.3])
    with pytest.raises(measure.MeasureError):
        measure.middlebrook_loop_gain([0.0], [0.1], [0.3])


def test_phase_margin_of_one_and_two_poles():
    hertz = np.logspace(3, 11, 4001)
    one = 10.0 / (1 + 1j * hertz / 1e6)
    assert measure.phase_margin_deg(hertz, one) == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.05)
    two = 100.0 / ((1 + 1j * hertz / 1e6) * (1 + 1j * hertz / 1e8))
    crossing = np.argmin(abs(np.abs(two) - 1))
    assert measure.phase_margin_deg(hertz, two) == pytest.approx(180 + math.degrees(np.angle(two[crossing])), abs=0.3)
    assert measure.phase_margin_deg(hertz, two) < measure.phase_margin_deg(hertz, 100.0 / (1 + 1j * hertz / 1e6))


def test_phase_margin_without_crossing_fails():
    hertz = np.logspace(3, 6, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(hertz, 10.0 / (1 + 1j * hertz / 1e9))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(hertz, 0.5 + 0 * hertz)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(hertz[::-1], 10.0 / (1 + 1j * hertz / 1e4))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def start_up(tau=1e-6, final=5e-3):
    time = np.linspace(0.0, 10e-6, 2001)
    return time, final * (1.0 - np.exp(-time / tau))


def test_settled_ratio_of_a_settled_exponential():
    time, value = start_up()
    assert measure.settled_ratio(time, value, 5e-3, 9e-6, 10e-6) == pytest.approx(1.0, abs=1e-3)
    assert measure.settled_ratio(time, value, 10e-3, 9e-6, 10e-6) == pytest.approx(0.5, abs=1e-3)


def test_settled_ratio_sees_a_loop_left_off():
    time = np.linspace(0.0, 10e-6, 2001)
    assert measure.settled_ratio(time, np.full_like(time, 1e-6), 5e-3, 9e-6, 10e-6) < 0.01


def test_settled_ratio_garbled_fails():
    time, value = start_up()
    with pytest.raises(measure.MeasureError):
        measure.settled_ratio(time, value, 0.0, 9e-6, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.settled_ratio(time, value, 5e-3, 9e-6, 11e-6)
    with pytest.raises(measure.MeasureError):
        measure.settled_ratio(time[::-1], value, 5e-3, 9e-6, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.settled_ratio(time, value[:-1], 5e-3, 9e-6, 10e-6)


def test_settling_time_of_known_exponentials():
    # 2% band: -ln(0.02) = 3.91 time constants
    time, value = start_up(tau=1e-6)
    assert measure.settling_time(time, value, 5e-3, 0.02) == pytest.approx(3.91e-6, abs=0.01e-6)
    time, value = start_up(tau=2e-6)
    assert measure.settling_time(time, value, 5e-3, 0.02) == pytest.approx(7.82e-6, abs=0.01e-6)


def test_settling_time_counts_an_overshoot():
    time = np.linspace(0.0, 10e-6, 2001)
    value = np.where(time < 6e-6, 1.5, 1.0)
    assert measure.settling_time(time, value, 1.0, 0.02) == pytest.approx(6e-6, abs=0.01e-6)


def test_settling_time_unsettled_or_garbled_fails():
    time, value = start_up(tau=5e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 5e-3, 0.02)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 5e-3, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, np.full_like(time, np.nan), 5e-3, 0.02)
