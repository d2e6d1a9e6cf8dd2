# ----------------------------------------------------------------------------
# ranking.py    Decisions, margins and decision noise of the rank bench
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

STEP = 40e-9
HOLD = 20e-9
CHANGE = 30e-9
DECIDE = 9e-9
BEFORE = 50e-12
SPACING = STEP - HOLD

LOW, HIGH, LARGE = "low", "high", "large"


class RankError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Level schedule
# ----------------------------------------------------------------------------
# Entry k holds from k * STEP + CHANGE until the next change, and entry -1
# from time zero. Comparison k holds the level of entry k - 1 when az opens
# at k * STEP + HOLD and is strobed at (k + 1) * STEP against entry k.
# The first one-decibel comparison follows a 20 dB drop, as a warm start
# sees it when its codes load, in the order that the detector's recovery
# from the drop works against.

SCHEDULE = (
    (-25.0, False, None),
    (-25.0, False, None),
    (-45.0, False, LARGE),
    (-44.0, False, LOW),
    (-45.0, False, LOW),
    (-17.0, True, None),
    (-17.15, True, HIGH),
    (-17.0, True, HIGH),
)


@dataclasses.dataclass(frozen=True)
class Comparison:
    index: int
    kind: str
    direction: int
    hold: float
    strobe: float


def comparisons(schedule=SCHEDULE):
    """The judged comparisons of a schedule whose first entry is index -1."""
    found = []
    for position in range(1, len(schedule)):
        before, after = schedule[position - 1][0], schedule[position][0]
        kind = schedule[position][2]
        if kind is None:
            continue
        if after == before:
            raise RankError(f"entry {position - 1} is judged but leaves the level at {after} dBm")
        index = position - 1
        found.append(Comparison(index, kind, 1 if after > before else -1,
                                index * STEP + HOLD, (index + 1) * STEP))
    return found


def stop_time(schedule=SCHEDULE):
    """End of the transient, just after the last decision is read."""
    return (len(schedule) - 1) * STEP + DECIDE + 1e-9


def peak_volts(dbm, ohm=50.0):
    """Open-circuit peak EMF of a source whose available power is dbm."""
    return 2.0 * math.sqrt(2.0 * ohm * 1e-3 * 10.0 ** (dbm / 10.0))


def level_pwl(schedule=SCHEDULE, edge=100e-12):
    """PWL pairs (time, EMF peak) of the antenna tone's envelope."""
    points = [(0.0, peak_volts(schedule[0][0]))]
    for position in range(1, len(schedule)):
        change = (position - 1) * STEP + CHANGE
        points += [(change, peak_volts(schedule[position - 1][0])),
                   (change + edge, peak_volts(schedule[position][0]))]
    return points


def range_pwl(schedule=SCHEDULE, edge=100e-12):
    """PWL pairs (time, 0 or 1) of the range control."""
    points = [(0.0, float(schedule[0][1]))]
    for position in range(1, len(schedule)):
        if schedule[position][1] != schedule[position - 1][1]:
            change = (position - 1) * STEP + CHANGE
            points += [(change, float(schedule[position - 1][1])), (change + edge, float(schedule[position][1]))]
    return points


# ----------------------------------------------------------------------------
# Decision noise
# ----------------------------------------------------------------------------

def integrate(freq, density):
    """Integral of a one-sided power density over its frequency grid."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise RankError("frequency and density must be equal 1-D vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise RankError("noise spectrum is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] < 0 or np.any(density < 0):
        raise RankError("frequencies must rise and densities must not be negative")
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(freq)))


def difference_weight(freq, spacing=SPACING):
    """Power transfer of v(t) - v(t - spacing)."""
    return 4.0 * np.sin(math.pi * np.asarray(freq, dtype=float) * spacing) ** 2


def decision_sigma(freq, detector_density, stored_density, spacing=SPACING):
    """Decision noise referred to det, in volts rms.

    detector_density is the noise at det and stored_density that across the
    preamplifier inputs with the autozero loop closed, both in V/sqrt(Hz).
    The detector counts as the difference of two samples spacing apart. The
    stored noise counts twice: once as sampled when az opens, and once for
    the open preamplifier at the strobe, whose input noise in its own
    bandwidth is no more than what the closed loop stores.
    """
    detector = integrate(freq, np.asarray(detector_density, dtype=float) ** 2 * difference_weight(freq, spacing))
    stored = integrate(freq, np.asarray(stored_density, dtype=float) ** 2)
    return math.sqrt(detector + 2.0 * stored)


def source_sigma(decision, resistance):
    """Standard deviation of the current into det that gives decision as a difference of two draws."""
    if not (decision > 0 and resistance > 0) or not math.isfinite(decision / resistance):
        raise RankError("decision noise and det resistance must be positive")
    return decision / math.sqrt(2.0) / resistance


# ----------------------------------------------------------------------------
# Decisions and margins
# ----------------------------------------------------------------------------

def _sample(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise RankError(f"no waveform at {instant:.4g} s")
    return float(np.interp(instant, time, value))


def read(time, cmp, spread, det, vdd, judged, det_sign=1):
    """Errors by kind, margins and det steps of the judged comparisons.

    cmp is the comparator output (high when the later sample is larger),
    spread the preamplifier output difference outp - outn, and det_sign
    +1 where det rises with the residual and -1 where it falls. A decision
    is read DECIDE after its strobe, and one that lies between 20% and 80%
    of vdd counts as wrong. The margin is the spread just before the strobe
    in the right direction, and the step is det's move from hold to strobe,
    also in the right direction.
    """
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (cmp, spread, det)]
    if time.ndim != 1 or time.size < 2 or any(wave.shape != time.shape for wave in waves):
        raise RankError("time and waveforms must be equal 1-D vectors")
    if not all(np.all(np.isfinite(wave)) for wave in [time] + waves) or np.any(np.diff(time) < 0):
        raise RankError("waveform is not finite or time is not monotonic")
    if not judged:
        raise RankError("no comparisons to judge")
    if det_sign not in (1, -1):
        raise RankError("det_sign must be +1 or -1")
    cmp, spread, det = waves

    rows = []
    for item in judged:
        level = _sample(time, cmp, item.strobe + DECIDE)
        if level > 0.8 * vdd:
            decision = 1
        elif level < 0.2 * vdd:
            decision = -1
        else:
            decision = 0
        margin = item.direction * _sample(time, spread, item.strobe - BEFORE)
        step = det_sign * item.direction * (_sample(time, det, item.strobe - BEFORE) -
                                            _sample(time, det, item.hold - BEFORE))
        rows.append({"comparison": item, "wrong": decision != item.direction,
                     "margin": margin, "step": step})

    errors = {kind: sum(row["wrong"] for row in rows if row["comparison"].kind == kind)
              for kind in (LOW, HIGH, LARGE)}
    ranked = [row for row in rows if row["comparison"].kind in (LOW, HIGH)]
    if not ranked:
        raise RankError("no low or high range comparisons to judge")
    return errors, min(row["margin"] for row in ranked), rows


def least_step(rows, kind):
    """Least det step in the right direction over the comparisons of one kind."""
    steps = [row["step"] for row in rows if row["comparison"].kind == kind]
    if not steps:
        raise RankError(f"no {kind} comparisons")
    return min(steps)


def margin_sigma(rows, gain, sigma):
    """Least margin referred to det, in units of each range's decision noise.

    sigma maps LOW and HIGH to the decision noise of that range.
    """
    ranked = [row for row in rows if row["comparison"].kind in (LOW, HIGH)]
    if not ranked:
        raise RankError("no low or high range comparisons")
    if not (gain > 0 and math.isfinite(gain)):
        raise RankError("gain must be positive and finite")
    found = []
    for row in ranked:
        noise = sigma.get(row["comparison"].kind)
        if noise is None or not (noise > 0 and math.isfinite(noise)) or not math.isfinite(row["margin"]):
            raise RankError(f"no positive decision noise for the {row['comparison'].kind} range")
        found.append(row["margin"] / gain / noise)
    return min(found)
