# ----------------------------------------------------------------------------
# measure.py    Tone, gain, noise and match measurements
# ----------------------------------------------------------------------------

import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SAMPLES_PER_PERIOD = 32


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Tone power from a transient
# ----------------------------------------------------------------------------

def waveform(time, value):
    """Time and value of a record as arrays, refused unless equal, finite and monotonic."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D vectors")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasureError("waveform is not finite or time is not monotonic")
    return time, value


def tone_phasor(time, value, freq, start, stop):
    """Complex peak amplitude of the tone at freq over [start, stop), one-period DFT."""
    time, value = waveform(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")

    periods = (stop - start) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * periods:
        raise MeasureError(f"window holds {periods:.6f} periods, not a whole number")

    count = whole * SAMPLES_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, value)
    kernel = np.exp(-2j * math.pi * freq * (grid - start))
    return 2.0 * np.sum(samples * kernel) / count


def tone_power(time, value, freq, start, stop, load_ohm):
    """Mean power of the tone in a resistive load, from its differential voltage."""
    amplitude = abs(tone_phasor(time, value, freq, start, stop))
    return amplitude ** 2 / (2.0 * load_ohm)


def suppression_db(power_off, clock_powers, last):
    """Canceller-off power over the mean of the last clocks, in dB."""
    powers = np.asarray(clock_powers, dtype=float)
    if last < 1 or powers.size < last:
        raise MeasureError(f"{powers.size} clock powers, need at least {last}")
    if power_off <= 0 or np.any(powers <= 0):
        raise MeasureError("tone powers must be positive")
    return 10.0 * math.log10(power_off / float(np.mean(powers[-last:])))


def db_ratio(power, reference):
    """Power over a reference power, in dB."""
    if not (power > 0 and reference > 0) or not math.isfinite(power) or not math.isfinite(reference):
        raise MeasureError("powers must be positive and finite")
    return 10.0 * math.log10(power / reference)


# ----------------------------------------------------------------------------
# Small-signal figures
# ----------------------------------------------------------------------------

def power_gain_db(v_load, load_ohm, v_source, source_ohm):
    """Transducer gain: power in the load over the source's available power."""
    if v_source == 0 or load_ohm <= 0 or source_ohm <= 0:
        raise MeasureError("source voltage and resistances must be nonzero")
    delivered = abs(v_load) ** 2 / (2.0 * load_ohm)
    available = abs(v_source) ** 2 / (8.0 * source_ohm)
    return 10.0 * math.log10(delivered / available)


def reflection_db(v_port, v_source):
    """S11 of a port fed from a source whose resistance is the reference."""
    if v_source == 0:
        raise MeasureError("source voltage must be nonzero")
    gamma = 2.0 * v_port / v_source - 1.0
    if abs(gamma) == 0:
        return -300.0
    return 20.0 * math.log10(abs(gamma))


def noise_figure_db(input_noise_v2, source_ohm, temp_c):
    """NF from the noise referred to the source EMF, source at the bench temperature.

    The source resistor's own noise at the bench temperature is removed and
    replaced by its noise at 290 K, so the figure keeps the standard
    definition at the hot and cold corners.
    """
    if not (input_noise_v2 > 0) or source_ohm <= 0:
        raise MeasureError("input noise must be positive")
    kelvin = temp_c + 273.15
    source_bench = 4.0 * BOLTZMANN * kelvin * source_ohm
    source_t0 = 4.0 * BOLTZMANN * T0 * source_ohm
    added = input_noise_v2 - source_bench
    if added < 0:
        raise MeasureError("input noise below that of the source alone")
    return 10.0 * math.log10(1.0 + added / source_t0)


def s_parameters(v1_in, v2_in, v1_out, v2_out, z1, z2):
    """S11, S12, S21, S22 from two runs, each driving one port with a unit EMF.

    v1_in and v2_in are the port voltages with port 1 driven through z1 and
    port 2 terminated in z2; v1_out and v2_out the same with port 2 driven.
    """
    if z1 <= 0 or z2 <= 0:
        raise MeasureError("reference impedances must be positive")
    arrays = [np.asarray(value, dtype=complex) for value in (v1_in, v2_in, v1_out, v2_out)]
    if len({array.shape for array in arrays}) != 1 or not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("port voltages must be finite and of one shape")
    v1_in, v2_in, v1_out, v2_out = arrays
    ratio = math.sqrt(z1 / z2)
    return 2 * v1_in - 1, 2 * v1_out / ratio, 2 * v2_in * ratio, 2 * v2_out - 1


def edwards_sinsky_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def input_intercept_dbm(tone_dbm, fundamental_w, product_w):
    """Input third-order intercept from one tone's output and its neighbouring product."""
    return tone_dbm + db_ratio(fundamental_w, product_w) / 2.0


def middlebrook_loop_gain(v_x, v_y, current):
    """Loop gain from Middlebrook's voltage and current injection at one break.

    A zero-volt source sits in the loop with its positive end on the forward
    side x and its negative end on the return side y. v_x and v_y come from
    the run that drives that source with 1 V; current is its branch current
    (x to y) in the run that injects 1 A into x instead.
    """
    v_x, v_y, current = (np.asarray(value, dtype=complex) for value in (v_x, v_y, current))
    if v_x.shape != v_y.shape or v_x.shape != current.shape or np.any(v_x == 0):
        raise MeasureError("injection runs must be of one shape with a nonzero forward voltage")
    returned = -current
    forward = 1.0 + returned
    if np.any(forward == 0):
        raise MeasureError("no current reaches the forward side")
    by_voltage = -v_y / v_x
    by_current = -returned / forward
    return (by_voltage * by_current - 1.0) / (by_voltage + by_current + 2.0)


def phase_margin_deg(hertz, loop_gain):
    """Phase margin at the first fall of |T| through 1, with T positive at DC."""
    hertz = np.asarray(hertz, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if hertz.shape != loop_gain.shape or hertz.size < 2 or np.any(np.diff(hertz) <= 0):
        raise MeasureError("a rising frequency sweep of the loop gain is needed")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain is not finite")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("the loop gain is under 1 at the first frequency")
    falls = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through 1 in the sweep")
    index = falls[0]
    phase = np.unwrap(np.angle(loop_gain))
    share = (np.log(magnitude[index])) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + math.degrees(crossing)


def worst(values, lowest):
    """Worst figure of a set: the lowest where a minimum binds, else the highest."""
    numbers = [float(value) for value in values]
    if not numbers or not all(math.isfinite(value) for value in numbers):
        raise MeasureError("no finite values to choose from")
    return min(numbers) if lowest else max(numbers)


def worst_case(items, key, lowest):
    """The item whose key is worst: the lowest where a minimum binds, else the highest."""
    items = list(items)
    values = [float(key(item)) for item in items]
    if not items or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to choose from")
    pick = min if lowest else max
    return items[values.index(pick(values))]


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def settled_ratio(time, value, reference, start, stop):
    """Mean of value over [start, stop] over a reference level."""
    time, value = waveform(time, value)
    if not math.isfinite(reference) or reference == 0.0:
        raise MeasureError("reference must be finite and non-zero")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("window lies outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("window holds fewer than two points")
    mean = np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return float(mean / reference)


def settling_time(time, value, reference, band):
    """Last time that value lies outside reference * (1 +/- band); start of record if never."""
    time, value = waveform(time, value)
    if not math.isfinite(reference) or reference == 0.0 or not 0.0 < band < 1.0:
        raise MeasureError("reference must be non-zero and band between 0 and 1")
    outside = np.abs(value / reference - 1.0) > band
    if outside[-1]:
        raise MeasureError("value has not settled within the band by the end of the record")
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])
