# ----------------------------------------------------------------------------
# trim.py    AC trim of the I and Q canceller codes
# ----------------------------------------------------------------------------

import itertools
import pathlib

import numpy as np

from becanto import deck, measure, spice

WINDOW = 2
ROUNDS = 64
QUADRANTS = ((1, 1), (1, -1), (-1, 1), (-1, -1))
AXES = ((1, 0), (-1, 0), (0, 1), (0, -1))

# Three probes inside each sign quadrant place that quadrant's linear null.
PROBE_NEAR = 16
PROBE_FAR = 48

# A quadrant whose predicted residual is within this factor of the best
# predicted one is refined too, because the transfer bends with code.
REFINE_FACTOR = 4.0


class TrimError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Residual at the load for a list of codes
# ----------------------------------------------------------------------------

def control_script(pairs, vdd, freq=deck.F_TX):
    """A .control block that prints the load phasor at freq for each code pair."""
    lines = [".control", "set num_threads=1"]
    for index, (code_i, code_q) in enumerate(pairs):
        for name, level in zip(deck.CONTROLS, deck.code_levels(code_i, code_q)):
            lines.append(f"alter v{name} dc = {level * vdd:g}")
        lines += [f"ac lin 1 {freq:g} {freq:g}",
                  "let vo = v(outp) - v(outn)",
                  "let re = real(vo)",
                  "let im = imag(vo)",
                  f"echo residual {index} $&re $&im",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def residuals(pairs, netlist_text, folder, name, vdd):
    """Complex load voltage at each code pair, one ngspice run for the list."""
    text = spice.run(netlist_text + control_script(pairs, vdd), folder, name)
    rows = spice.values(text, "residual")
    found = []
    for index in range(len(pairs)):
        row = rows.get(str(index))
        if row is None or len(row) != 2:
            raise TrimError(f"{name}: no residual printed for code pair {pairs[index]}")
        found.append(complex(row[0], row[1]))
    return found


def parts_script(pairs, vdd, freq=deck.F_TX):
    """A .control block that prints the transmit-only and leakage-only load phasors."""
    lines = [".control", "set num_threads=1"]
    for index, (code_i, code_q) in enumerate(pairs):
        for name, level in zip(deck.CONTROLS, deck.code_levels(code_i, code_q)):
            lines.append(f"alter v{name} dc = {level * vdd:g}")
        for source, other, tag in (("vant", "vtx", "transmit"), ("vtx", "vant", "leakage")):
            lines += [f"alter {source} acmag = 0",
                      f"ac lin 1 {freq:g} {freq:g}",
                      "let vo = v(outp) - v(outn)",
                      "let re = real(vo)",
                      "let im = imag(vo)",
                      f"echo {tag} {index} $&re $&im",
                      "destroy all",
                      f"alter {source} acmag = {deck.LEAK_EMF if source == 'vant' else deck.TX_EMF:.6g}"]
    return "\n".join(lines + [".endc", ".end", ""])


def parts(pairs, netlist_text, folder, name, vdd):
    """Transmit-only and leakage-only load phasors at each code pair.

    The residual at any leakage phase is their sum with the leakage part
    turned, so one run serves every phase.
    """
    text = spice.run(netlist_text + parts_script(pairs, vdd), folder, name)
    found = {}
    for tag in ("transmit", "leakage"):
        rows = spice.values(text, tag)
        values = []
        for index in range(len(pairs)):
            row = rows.get(str(index))
            if row is None or len(row) != 2:
                raise TrimError(f"{name}: no {tag} phasor printed for code pair {pairs[index]}")
            values.append(complex(row[0], row[1]))
        found[tag] = values
    return found["transmit"], found["leakage"]


def parts_job(arguments):
    """parts() from one tuple (text, folder, name, vdd, pairs), for a process pool."""
    text, folder, name, vdd, pairs = arguments
    return parts(pairs, text, folder, name, vdd)


def superposed(transmit, leakage, turn_deg):
    """Residuals with the leakage turned by turn_deg."""
    rotation = np.exp(1j * np.radians(turn_deg))
    return [tx + leak * rotation for tx, leak in zip(transmit, leakage)]


def evaluator(netlist_text, folder, prefix, vdd):
    """evaluate(pairs) for trim(), one numbered ngspice run a call."""
    runs = itertools.count()
    return lambda pairs: residuals(pairs, netlist_text, folder, f"{prefix}_{next(runs)}", vdd)


# ----------------------------------------------------------------------------
# Sign quadrants
# ----------------------------------------------------------------------------
# Code 0 drives the straight reverser state, so it belongs to the positive
# half of its axis.

def bounds(sign):
    return (0, deck.FULL_SCALE) if sign > 0 else (-deck.FULL_SCALE, -1)


def clamp(code, sign=None):
    low, high = bounds(sign) if sign else (-deck.FULL_SCALE, deck.FULL_SCALE)
    return int(max(low, min(high, round(code))))


def quadrant_probes(signs):
    s_i, s_q = signs
    return [(s_i * PROBE_NEAR, s_q * PROBE_NEAR), (s_i * PROBE_FAR, s_q * PROBE_NEAR),
            (s_i * PROBE_NEAR, s_q * PROBE_FAR)]


PROBES = tuple(pair for signs in QUADRANTS for pair in quadrant_probes(signs))


# ----------------------------------------------------------------------------
# Linear model of the residual
# ----------------------------------------------------------------------------

def linear_fit(pairs, values):
    """Residual fitted as v0 + a*i + b*q over the given code pairs."""
    matrix = np.array([[1.0, code_i, code_q] for code_i, code_q in pairs], dtype=complex)
    return np.linalg.lstsq(matrix, np.array(values, dtype=complex), rcond=None)[0]


def linear_estimate(pairs, values):
    """Real codes that null the fitted residual."""
    v0, a, b = linear_fit(pairs, values)
    system = np.array([[a.real, b.real], [a.imag, b.imag]])
    if abs(np.linalg.det(system)) < 1e-30:
        raise TrimError("the I and Q vectors are parallel; no null can be fitted")
    return np.linalg.solve(system, [-v0.real, -v0.imag])


def null_phases(pairs, values, phase_deg, directions=QUADRANTS):
    """Leakage phases whose null lies along each code direction.

    The residual was fitted at leakage phase phase_deg from the probes of
    the quadrant each direction lies in (a zero sign counts as positive).
    Turning the leakage turns v0 alone, so the null at codes (d_i c, d_q c)
    needs the leakage opposite a*d_i + b*d_q. Returns
    {(d_i, d_q): (phase_deg, c)}.
    """
    residual = dict(zip(pairs, values))
    found = {}
    for direction in directions:
        signs = tuple(1 if sign >= 0 else -1 for sign in direction)
        probes = quadrant_probes(signs)
        if any(pair not in residual for pair in probes):
            raise TrimError(f"no probes of quadrant {signs}")
        v0, a, b = linear_fit(probes, [residual[pair] for pair in probes])
        vector = a * direction[0] + b * direction[1]
        turn = np.angle(-vector) - np.angle(v0)
        found[direction] = ((phase_deg + np.degrees(turn)) % 360.0, abs(v0) / abs(vector))
    return found


def axis_codes(transmit, leakage, directions=AXES):
    """Code along each axis whose transmit part matches the leakage at code (0, 0).

    transmit and leakage map code pairs to load phasors and must hold
    (0, 0) and the full-scale pair of each direction. The transmit part is
    taken as linear in code, and a leakage beyond full scale gets full
    scale. Returns {direction: code pair}.
    """
    found = {}
    for direction in directions:
        end = (direction[0] * deck.FULL_SCALE, direction[1] * deck.FULL_SCALE)
        if (0, 0) not in transmit or (0, 0) not in leakage or end not in transmit:
            raise TrimError(f"no transmit or leakage phasor at (0, 0) or {end}")
        step = abs(transmit[end] - transmit[(0, 0)]) / deck.FULL_SCALE
        need = abs(leakage[(0, 0)])
        if not (np.isfinite(step) and np.isfinite(need)) or step == 0 or need == 0:
            raise TrimError(f"no usable transmit step or leakage towards {direction}")
        code = min(deck.FULL_SCALE, int(round(need / step)))
        found[direction] = (direction[0] * code, direction[1] * code)
    return found


def null_phase(transmit, leakage):
    """Leakage phase in degrees at which the two parts of one code cancel."""
    if not (np.isfinite(transmit) and np.isfinite(leakage)) or transmit == 0 or leakage == 0:
        raise TrimError("a null phase needs finite, non-zero transmit and leakage parts")
    return float(np.degrees(np.angle(-transmit / leakage)) % 360.0)


def axis_window(code, side=20, depth=4):
    """Code pairs about one on-axis code, the other code within +/-side.

    The codes along the axis run depth either side of the given code and
    stop at full scale and short of code 0.
    """
    axis = 0 if code[0] else 1
    own = code[axis]
    if own == 0 or abs(own) > deck.FULL_SCALE:
        raise TrimError(f"no axis window about code {code}")
    sign = 1 if own > 0 else -1
    low = max(1, abs(own) - depth)
    high = min(deck.FULL_SCALE, abs(own) + depth)
    found = []
    for magnitude in range(low, high + 1):
        for other in range(-side, side + 1):
            pair = [0, 0]
            pair[axis], pair[1 - axis] = sign * magnitude, other
            found.append(tuple(pair))
    return found


def checked_parts(pairs, transmit, leakage, zero):
    """transmit and leakage as arrays, one finite part of each for every pair."""
    transmit = np.asarray(transmit, dtype=complex)
    leakage = np.asarray(leakage, dtype=complex)
    if len(pairs) != transmit.size or len(pairs) != leakage.size or not len(pairs):
        raise TrimError("one transmit and one leakage part are needed for each code pair")
    if not (np.all(np.isfinite(transmit)) and np.all(np.isfinite(leakage)) and np.all(np.isfinite(zero))):
        raise TrimError("the transmit and leakage parts must be finite")
    return transmit, leakage


def best_at(transmit, leakage, zero, phase):
    """Index of the code that suppresses most at a leakage phase, and its suppression in dB."""
    rotation = np.exp(1j * np.radians(phase))
    power = np.abs(transmit + rotation * leakage) ** 2
    index = int(np.argmin(power))
    reference = abs(zero[0] + rotation * zero[1]) ** 2
    return index, measure.db_ratio(reference, float(power[index]))


def worst_on_axis(pairs, transmit, leakage, zero, direction, phases, spread=1):
    """The leakage phase whose best code lies at the axis and suppresses least.

    Of each phase, the best of pairs is taken, and the phase counts where
    that code has the other axis within spread of 0, where its reverser
    changes state, and this axis on its own side of 0, inside the codes
    given along the axis unless at full scale.
    transmit and leakage are the parts at pairs, and zero the two parts at
    code (0, 0). Returns (phase, code, suppression_db).
    """
    transmit, leakage = checked_parts(pairs, transmit, leakage, zero)
    axis = 0 if direction[0] else 1
    sign = direction[axis]
    along = [pair[axis] * sign for pair in pairs]
    inner, outer = min(along), max(along)
    found = []
    for phase in phases:
        index, suppression = best_at(transmit, leakage, zero, phase)
        code = pairs[index]
        own = code[axis] * sign
        if abs(code[1 - axis]) > spread or own <= 0 or own == inner or (own == outer and own < deck.FULL_SCALE):
            continue
        found.append((float(phase) % 360.0, code, suppression))
    if not found:
        raise TrimError(f"no phase puts the best code at axis {direction}")
    return measure.worst_case(found, key=lambda item: item[2], lowest=True)


def band_codes(rim=4, crossing=4):
    """Code pairs near the edge of the code plane or near a reverser crossing.

    A pair is kept where either code lies within rim of full scale, or
    within crossing of the step between -1 and 0, where its reverser
    changes state. The phases whose best code lies elsewhere have their
    null inside one sign quadrant, within a fraction of a step.
    """
    if rim < 1 or crossing < 1:
        raise TrimError("a band needs a rim and a crossing of one code or more")

    def from_crossing(code):
        return code if code >= 0 else -1 - code

    return [(code_i, code_q)
            for code_i in range(-deck.FULL_SCALE, deck.FULL_SCALE + 1)
            for code_q in range(-deck.FULL_SCALE, deck.FULL_SCALE + 1)
            if max(abs(code_i), abs(code_q)) > deck.FULL_SCALE - rim
            or min(from_crossing(code_i), from_crossing(code_q)) < crossing]


def worst_in_band(pairs, transmit, leakage, zero, phases):
    """Of each leakage phase, the best code of a band and its suppression.

    transmit and leakage are the parts at pairs, and zero the two parts at
    code (0, 0). A phase whose best code has a neighbour outside the band
    (inside the plane) may have a better code inside, so it is left out.
    Returns [(phase, code, suppression_db)], least suppression first.
    """
    transmit, leakage = checked_parts(pairs, transmit, leakage, zero)
    band = set(pairs)
    edge = set()
    for code_i, code_q in pairs:
        for pair in ((code_i + 1, code_q), (code_i - 1, code_q), (code_i, code_q + 1), (code_i, code_q - 1)):
            if max(abs(pair[0]), abs(pair[1])) <= deck.FULL_SCALE and pair not in band:
                edge.add((code_i, code_q))
    found = []
    for phase in phases:
        index, suppression = best_at(transmit, leakage, zero, phase)
        if pairs[index] in edge:
            continue
        found.append((float(phase) % 360.0, pairs[index], suppression))
    if not found:
        raise TrimError("no phase has its best code inside the band")
    return sorted(found, key=lambda item: item[2])


def apart(found, count, spacing_deg):
    """The first count items of found whose phases lie spacing_deg or more from every earlier pick."""
    picked = []
    for item in found:
        if all(abs((item[0] - other[0] + 180.0) % 360.0 - 180.0) >= spacing_deg for other in picked):
            picked.append(item)
        if len(picked) == count:
            return picked
    raise TrimError(f"fewer than {count} phases lie {spacing_deg:g} degrees apart")


def bisector_phases(pairs, values, phase_deg):
    """Leakage phases whose null lies on each sign quadrant's bisector."""
    return null_phases(pairs, values, phase_deg, QUADRANTS)


def circle_phases(special):
    """The given phases and the midpoints between neighbours, sorted, in degrees."""
    ordered = sorted(value % 360.0 for value in special)
    if not ordered:
        raise TrimError("no phases to place")
    found = []
    for index, value in enumerate(ordered):
        following = ordered[(index + 1) % len(ordered)]
        gap = (following - value) % 360.0 or 360.0
        found += [value, (value + gap / 2.0) % 360.0]
    return sorted(found)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def refine(evaluate, residual, centre, signs):
    """Descent inside one sign quadrant; returns its best code pair.

    Each round evaluates a window of codes around the centre and moves to
    its best code, or jumps to the null of a line fitted on the window
    where that lies outside it and is better still. The centre's residual
    falls every round, so the search ends where the centre is the best of
    its own window.
    """
    for _ in range(ROUNDS):
        window = sorted({(clamp(centre[0] + step_i, signs[0]), clamp(centre[1] + step_q, signs[1]))
                         for step_i in range(-WINDOW, WINDOW + 1)
                         for step_q in range(-WINDOW, WINDOW + 1)})
        fresh = [pair for pair in window if pair not in residual]
        if fresh:
            residual.update(zip(fresh, evaluate(fresh)))
        best = min(window, key=lambda pair: (abs(residual[pair]), pair != centre))
        if best == centre:
            return best
        try:
            estimate = linear_estimate(window, [residual[pair] for pair in window])
            jump = (clamp(estimate[0], signs[0]), clamp(estimate[1], signs[1]))
        except TrimError:
            jump = best
        if jump not in window:
            if jump not in residual:
                residual[jump] = evaluate([jump])[0]
            if abs(residual[jump]) < abs(residual[best]):
                best = jump
        centre = best
    raise TrimError(f"trim did not settle in {ROUNDS} rounds in quadrant {signs}; last centre {centre}")


def trim(evaluate, known=None):
    """Best code pair, given evaluate(list of pairs) -> list of complex residuals.

    Each sign state of the reversers has its own transfer, so the residual
    is a different near-linear surface in each quadrant and can have a
    basin in each. Three probes a quadrant place each quadrant's null, and
    every quadrant whose prediction is near the best is refined on its own.
    Residuals already known (for example the probes, from parts()) are
    taken from known.
    """
    residual = dict(known or {})
    missing = [pair for pair in PROBES if pair not in residual]
    if missing:
        residual.update(zip(missing, evaluate(missing)))

    predicted = {}
    for signs in QUADRANTS:
        probes = quadrant_probes(signs)
        model = linear_fit(probes, [residual[pair] for pair in probes])
        try:
            estimate = linear_estimate(probes, [residual[pair] for pair in probes])
        except TrimError:
            continue
        centre = (clamp(estimate[0], signs[0]), clamp(estimate[1], signs[1]))
        predicted[signs] = (abs(model[0] + model[1] * centre[0] + model[2] * centre[1]), centre)
    if not predicted:
        raise TrimError("the I and Q vectors are parallel in every quadrant; no null can be fitted")

    floor = min(value for value, _ in predicted.values())
    chosen = [signs for signs, (value, _) in predicted.items() if value <= REFINE_FACTOR * floor]
    for signs in chosen:
        refine(evaluate, residual, predicted[signs][1], signs)
    return min(residual, key=lambda pair: abs(residual[pair])), residual


def trimmed(evaluate, known=None):
    """Best code pair and its suppression in dB against the canceller at code (0, 0)."""
    known = dict(known or {})
    if (0, 0) not in known:
        known[(0, 0)] = evaluate([(0, 0)])[0]
    code, residual = trim(evaluate, known)
    return code, measure.db_ratio(abs(residual[(0, 0)]) ** 2, abs(residual[code]) ** 2)


def phase_netlist(header, netlist, folder, phase):
    """The front end with the leakage at phase, codes from sources at (0, 0)."""
    return (deck.preamble(f"trim at {phase:.2f} deg", header, netlist, folder) +
            deck.fixture(phase, deck.code_levels(0, 0)))


def trims_at_phases(header, netlist, folder, vdd, directions, prefix, midpoints=False):
    """Trim at the leakage phases that put the null along each direction.

    With midpoints, the phases halfway between those are trimmed too. The
    probes are run once, as transmit and leakage parts, and turned for each
    phase. Returns [(phase, code, suppression_db)] and writes them beside
    the runs.
    """
    probes = [(0, 0)] + list(PROBES)
    transmit, leakage = parts(probes, phase_netlist(header, netlist, folder, 0.0), folder, f"{prefix}_probes", vdd)
    special = null_phases(probes, superposed(transmit, leakage, 0.0), 0.0, directions)
    phases = [value for value, _ in special.values()]
    if midpoints:
        phases = circle_phases(phases)

    results = []
    for index, phase in enumerate(phases):
        known = dict(zip(probes, superposed(transmit, leakage, phase)))
        evaluate = evaluator(phase_netlist(header, netlist, folder, phase), folder, f"{prefix}{index:02d}", vdd)
        results.append((phase, *trimmed(evaluate, known)))

    rows = [f"phase {phase:7.2f} code {code[0]:4d} {code[1]:4d} suppression {value:7.2f} dB"
            for phase, code, value in results]
    (pathlib.Path(folder) / f"{prefix}_phases.txt").write_text("\n".join(rows) + "\n")
    return results
