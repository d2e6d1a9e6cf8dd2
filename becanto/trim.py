# ----------------------------------------------------------------------------
# trim.py    AC trim of the I and Q canceller codes
# ----------------------------------------------------------------------------

import itertools

import numpy as np

from becanto import deck, spice

PROBE = 24
WINDOW = 2
ROUNDS = 8
QUADRANTS = ((1, 1), (1, -1), (-1, 1), (-1, -1))
PROBES = ((0, 0), (PROBE, 0), (-PROBE, 0), (0, PROBE), (0, -PROBE))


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


def evaluator(netlist_text, folder, prefix, vdd):
    """evaluate(pairs) for trim(), one numbered ngspice run a call."""
    runs = itertools.count()
    return lambda pairs: residuals(pairs, netlist_text, folder, f"{prefix}_{next(runs)}", vdd)


# ----------------------------------------------------------------------------
# Search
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


def bisector_phases(pairs, values, phase_deg):
    """Leakage phases whose null lies on each sign quadrant's bisector.

    The residual was fitted at leakage phase phase_deg. Turning the leakage
    turns v0 alone, so the null at codes (s_i c, s_q c) needs the leakage
    opposite a*s_i + b*s_q. Returns {(s_i, s_q): (phase_deg, c)}.
    """
    v0, a, b = linear_fit(pairs, values)
    found = {}
    for signs in QUADRANTS:
        vector = a * signs[0] + b * signs[1]
        turn = np.angle(-vector) - np.angle(v0)
        found[signs] = ((phase_deg + np.degrees(turn)) % 360.0, abs(v0) / abs(vector))
    return found


def clamp(code):
    return int(max(-deck.FULL_SCALE, min(deck.FULL_SCALE, round(code))))


def trim(evaluate):
    """Best code pair, given evaluate(list of pairs) -> list of complex residuals.

    A linear fit from five probes places the null. Each round then evaluates a
    window of codes around the estimate, refits the line on that window alone
    and moves to its null, until the best code lies inside the window.
    """
    pairs = list(PROBES)
    residual = dict(zip(pairs, evaluate(pairs)))
    estimate = linear_estimate(pairs, [residual[pair] for pair in pairs])
    centre = (clamp(estimate[0]), clamp(estimate[1]))

    for _ in range(ROUNDS):
        window = sorted({(clamp(centre[0] + step_i), clamp(centre[1] + step_q))
                         for step_i in range(-WINDOW, WINDOW + 1)
                         for step_q in range(-WINDOW, WINDOW + 1)})
        fresh = [pair for pair in window if pair not in residual]
        if fresh:
            residual.update(zip(fresh, evaluate(fresh)))
        best = min(window, key=lambda pair: abs(residual[pair]))
        inside = all(abs(best[axis] - centre[axis]) < WINDOW or abs(best[axis]) == deck.FULL_SCALE
                     for axis in (0, 1))
        if inside:
            return min(residual, key=lambda pair: abs(residual[pair])), residual
        local = linear_estimate(window, [residual[pair] for pair in window])
        centre = (clamp(local[0]), clamp(local[1]))
        if centre in window and centre != best:
            centre = best
    raise TrimError(f"trim did not settle in {ROUNDS} rounds; last centre {centre}")
