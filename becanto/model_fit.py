# ----------------------------------------------------------------------------
# model_fit.py    Fit of the real-number front-end model
# ----------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np
import scipy.optimize

F_TX = 1.95e9
OMEGA = 2.0 * math.pi * F_TX
R_COUPLER = 50.0
E_TX = 0.447214
R_LOAD = 100.0
BITS = 6
FULL_SCALE = 63
QUADRANTS = ((1, 1), (1, -1), (-1, 1), (-1, -1))


SPAN = 6.0
FIT_STEPS = 300


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# Element values of the canceller, fitted on a log scale. The names and the
# order of the whole set follow frontend_model.sv.

ELEMENTS = ("r_split_i", "c_split_q", "r_split_q", "c_txin",
            "c_unit_0", "c_unit_1", "c_unit_2", "c_unit_3", "c_unit_4", "c_unit_5",
            "r_unit_0", "r_unit_1", "r_unit_2", "r_unit_3", "r_unit_4", "r_unit_5",
            "c_dummy_0", "c_dummy_1", "c_dummy_2", "c_dummy_3", "c_dummy_4", "c_dummy_5",
            "c_bottom_0", "c_bottom_1", "c_bottom_2", "c_bottom_3", "c_bottom_4", "c_bottom_5",
            "c_chain_0", "c_chain_1", "c_chain_2", "c_chain_3", "c_chain_4",
            "c_in", "c_top", "c_ref", "c_top_ref", "c_in_top", "c_off", "r_rev", "c_rev_off", "c_loop")
LOOP = ("z_loop", "e_loop", "h_open", "g_port")
DETECTOR = ("det_idle", "det_slope", "det_span", "det_knee", "det_tail")

# schematic values, the start of every fit
NOMINAL = {
    "r_split_i": 65.0, "c_split_q": 1.8e-12, "r_split_q": 70.0, "c_txin": 30e-15,
    "c_unit_0": 21.1e-15, "c_unit_1": 21.1e-15, "c_unit_2": 21.1e-15,
    "c_unit_3": 21.1e-15, "c_unit_4": 21.1e-15, "c_unit_5": 21.1e-15,
    **{f"r_unit_{k}": 500.0 for k in range(6)}, **{f"c_dummy_{k}": 10.5e-15 for k in range(6)},
    "c_bottom_0": 15e-15, "c_bottom_1": 20e-15, "c_bottom_2": 30e-15,
    "c_bottom_3": 50e-15, "c_bottom_4": 80e-15, "c_bottom_5": 130e-15,
    "c_chain_0": 14e-15, "c_chain_1": 17e-15, "c_chain_2": 16e-15, "c_chain_3": 15e-15, "c_chain_4": 3.4e-15,
    "c_in": 150e-15, "c_top": 230e-15, "c_ref": 1.45e-12, "c_top_ref": 31e-15,
    "c_in_top": 5e-15, "c_off": 1e-15, "r_rev": 6.0, "c_rev_off": 20e-15, "c_loop": 150e-15,
}


def parameter_names():
    """Every name of a parameter file, in the model's order."""
    names = list(ELEMENTS)
    for name in LOOP:
        names += [f"{name}_re", f"{name}_im"]
    names.append("drain_per_load")
    for name in DETECTOR:
        names += [f"{name}_0", f"{name}_1"]
    names += ["cmp_offset", "cmp_sigma_0", "cmp_sigma_1"]
    return names


def write_parameters(path, values):
    """A parameter file of the model, one 'name value' line each."""
    names = parameter_names()
    missing = [name for name in names if name not in values]
    extra = [name for name in values if name not in names]
    if missing or extra:
        raise ModelError(f"parameters missing {missing} or unknown {extra}")
    for name in names:
        if not math.isfinite(values[name]):
            raise ModelError(f"parameter {name} is not finite")
    text = "".join(f"{name:<16} {values[name]:.12e}\n" for name in names)
    pathlib.Path(path).write_text(text)


def read_parameters(path):
    """The values of a parameter file; every name once, nothing else."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in parameter_names() or words[0] in values:
            raise ModelError(f"{path}:{number}: unreadable line '{line}'")
        try:
            values[words[0]] = float(words[1])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: unreadable value '{words[1]}'") from error
    if len(values) != len(parameter_names()):
        raise ModelError(f"{path}: {len(values)} of {len(parameter_names())} parameters")
    return values


# ----------------------------------------------------------------------------
# Canceller network
# ----------------------------------------------------------------------------
# The same network as frontend_model.sv, solved here as one dense nodal
# matrix per code pair rather than by reduction, so that the two can be
# compared. Nodes: txin, iq_i, iq_q, top_i, ref_i, top_q, ref_q, cp, cn,
# then the bottom plates of the I bits and of the Q bits.

TXIN, IQ_I, IQ_Q, TOP_I, REF_I, TOP_Q, REF_Q, CP, CN = range(9)
BOTTOM_I = tuple(range(9, 9 + BITS))
BOTTOM_Q = tuple(range(9 + BITS, 9 + 2 * BITS))
NODES = 9 + 2 * BITS


def _stamp(matrix, a, b, admittance):
    matrix[..., a, a] += admittance
    if b is not None:
        matrix[..., b, b] += admittance
        matrix[..., a, b] -= admittance
        matrix[..., b, a] -= admittance


def _divider(matrix, element, in_node, top, ref, bottoms, codes):
    """Stamps of one divider and its reverser for an array of signed codes."""
    magnitude = np.abs(codes)
    capacitance = lambda farad: 1j * OMEGA * farad
    _stamp(matrix, in_node, None, capacitance(element["c_in"]))
    _stamp(matrix, top, None, capacitance(element["c_top"]))
    _stamp(matrix, ref, None, capacitance(element["c_ref"]))
    _stamp(matrix, top, ref, capacitance(element["c_top_ref"]))
    _stamp(matrix, in_node, top, capacitance(element["c_in_top"]))
    for k, bottom in enumerate(bottoms):
        switch = 2 ** k / element[f"r_unit_{k}"]
        on = ((magnitude >> k) & 1).astype(bool)
        _stamp(matrix, top, bottom, capacitance(2 ** k * element[f"c_unit_{k}"]))
        _stamp(matrix, bottom, None, capacitance(element[f"c_bottom_{k}"]))
        # on: switched to in; off: grounded, with the open input switch to in
        _stamp(matrix, in_node, bottom, np.where(on, switch, capacitance(2 ** k * element["c_off"])))
        _stamp(matrix, bottom, None, np.where(on, 0, switch))
        # off: dummy of two units in series behind its switch
        dummy = capacitance(2 ** k * element[f"c_dummy_{k}"])
        _stamp(matrix, in_node, None, np.where(on, 0, switch * dummy / (switch + dummy)))
    for k in range(BITS - 1):
        _stamp(matrix, bottoms[k], bottoms[k + 1], capacitance(element[f"c_chain_{k}"]))
    crossed = codes < 0
    closed = 1.0 / element["r_rev"]
    opened = capacitance(element["c_rev_off"])
    for a, b in ((top, CP), (ref, CN)):
        _stamp(matrix, a, b, np.where(crossed, opened, closed))
    for a, b in ((top, CN), (ref, CP)):
        _stamp(matrix, a, b, np.where(crossed, closed, opened))


def canceller_thevenin(element, codes):
    """Open-circuit V(cp, cn) from the coupler and the impedance at (cp, cn), per code pair."""
    codes = np.asarray(codes, dtype=int).reshape(-1, 2)
    if np.any(np.abs(codes) > FULL_SCALE):
        raise ModelError("codes beyond +/-63")
    count = len(codes)
    matrix = np.zeros((count, NODES, NODES), dtype=complex)
    _stamp(matrix, TXIN, None, 1.0 / R_COUPLER + 1j * OMEGA * element["c_txin"])
    _stamp(matrix, TXIN, IQ_I, 1.0 / element["r_split_i"])
    _stamp(matrix, TXIN, IQ_Q, 1j * OMEGA * element["c_split_q"])
    _stamp(matrix, IQ_Q, None, 1.0 / element["r_split_q"])
    _divider(matrix, element, IQ_I, TOP_I, REF_I, BOTTOM_I, codes[:, 0])
    _divider(matrix, element, IQ_Q, TOP_Q, REF_Q, BOTTOM_Q, codes[:, 1])
    _stamp(matrix, CP, None, 1j * OMEGA * element["c_loop"])
    _stamp(matrix, CN, None, 1j * OMEGA * element["c_loop"])

    sources = np.zeros((count, NODES, 2), dtype=complex)
    sources[:, TXIN, 0] = E_TX / R_COUPLER
    sources[:, CP, 1] = 1.0
    sources[:, CN, 1] = -1.0
    volts = np.linalg.solve(matrix, sources)
    open_circuit = volts[:, CP, 0] - volts[:, CN, 0]
    impedance = volts[:, CP, 1] - volts[:, CN, 1]
    return open_circuit, impedance


def load_parts(element, loop, codes):
    """Transmit and nominal-leakage parts of the load voltage per code pair.

    I3 = (V_oc - e_loop L) / (Z_c + z_loop) leaves cp through the L2 side,
    and V(load) = h_open L + g_port I3.
    """
    open_circuit, impedance = canceller_thevenin(element, codes)
    total = impedance + loop["z_loop"]
    transmit = loop["g_port"] * open_circuit / total
    leakage = loop["h_open"] - loop["g_port"] * loop["e_loop"] / total
    return transmit, leakage


def fit_loop(open_circuit, impedance, transmit, leakage):
    """L2-side values that best join a canceller to measured load parts.

    transmit (Z_c + z) = g V_oc is linear in z and g, and then
    leakage (Z_c + z) = h (Z_c + z) - g e is linear in h and g e.
    """
    rows = np.column_stack([transmit, -open_circuit])
    z, g = np.linalg.lstsq(rows, -transmit * impedance, rcond=None)[0]
    rows = np.column_stack([impedance + z, np.ones_like(impedance)])
    h, minus_ge = np.linalg.lstsq(rows, leakage * (impedance + z), rcond=None)[0]
    if g == 0:
        raise ModelError("no coupling from L3 to the load")
    return {"z_loop": z, "g_port": g, "h_open": h, "e_loop": -minus_ge / g}


# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

def least_squares(residual, start, low=-np.inf, high=np.inf):
    """Minimum of sum(residual(x)^2) from start, within low and high."""
    start = np.asarray(start, dtype=float)
    bounds = (low, high)
    found = scipy.optimize.least_squares(residual, start, bounds=bounds, x_scale="jac",
                                         xtol=1e-10, ftol=1e-10, gtol=1e-10, max_nfev=FIT_STEPS)
    if not np.all(np.isfinite(found.x)):
        raise ModelError("the fit did not converge")
    return found.x, 2.0 * float(found.cost)


# ----------------------------------------------------------------------------
# Canceller fit
# ----------------------------------------------------------------------------

def _elements(x):
    return {name: float(math.exp(value)) for name, value in zip(ELEMENTS, x)}


def _stacked(transmit, leakage, scale):
    both = np.concatenate([transmit, leakage]) / scale
    return np.concatenate([both.real, both.imag])


def fit_canceller(codes, open_circuit, impedance, closed=None, start=None):
    """Element values of the canceller, and the L2-side values when closed is given.

    The canceller measured alone at (cp, cn) gives open_circuit and
    impedance at codes; voltages count relative to the largest measured
    one and impedances to the largest measured one. closed, as (codes,
    transmit, leakage) measured at the load with L3 closed, adds their
    errors relative to the leakage at the load, with the L2 side fitted to
    them at every step. Returns (element, loop or None, rms error).
    """
    codes = np.asarray(codes, dtype=int).reshape(-1, 2)
    open_circuit = np.asarray(open_circuit, dtype=complex)
    impedance = np.asarray(impedance, dtype=complex)
    if not (len(codes) == open_circuit.size == impedance.size) or len(codes) < len(ELEMENTS):
        raise ModelError("codes, voltages and impedances must match, with more pairs than elements")
    if not (np.all(np.isfinite(open_circuit)) and np.all(np.isfinite(impedance))):
        raise ModelError("canceller values are not finite")
    volts, ohms = float(np.max(np.abs(open_circuit))), float(np.max(np.abs(impedance)))
    if volts == 0 or ohms == 0:
        raise ModelError("the canceller gives no voltage or no impedance")
    if closed is not None:
        closed_codes = np.asarray(closed[0], dtype=int).reshape(-1, 2)
        transmit, leakage = np.asarray(closed[1], dtype=complex), np.asarray(closed[2], dtype=complex)
        if not (len(closed_codes) == transmit.size == leakage.size) or len(closed_codes) < 4:
            raise ModelError("at least four closed-loop code pairs are needed")
        scale = float(np.max(np.abs(leakage)))

    def parts(element):
        model_v, model_z = canceller_thevenin(element, codes)
        both = [(model_v - open_circuit) / volts, (model_z - impedance) / ohms]
        loop = None
        if closed is not None:
            loop = fit_loop(*canceller_thevenin(element, closed_codes), transmit, leakage)
            model_t, model_l = load_parts(element, loop, closed_codes)
            both += [(model_t - transmit) / scale, (model_l - leakage) / scale]
        return np.concatenate(both), loop

    def residual(x):
        both = parts(_elements(x))[0]
        return np.concatenate([both.real, both.imag])

    # Elements stay within a factor of e^SPAN of the schematic's values.
    start = dict(NOMINAL, **(start or {}))
    nominal = np.log([NOMINAL[name] for name in ELEMENTS])
    x, cost = least_squares(residual, np.log([start[name] for name in ELEMENTS]), nominal - SPAN, nominal + SPAN)
    element = _elements(x)
    both, loop = parts(element)
    return element, loop, math.sqrt(cost / both.size)


def vector_error_pct(element, loop, codes, transmit, leakage, phase_deg, reference):
    """Largest |model - measured| load voltage at a leakage phase, percent of the reference."""
    if not reference > 0:
        raise ModelError("reference leakage must be positive")
    turn = np.exp(1j * math.radians(phase_deg))
    model_t, model_l = load_parts(element, loop, codes)
    error = (model_t - np.asarray(transmit)) + turn * (model_l - np.asarray(leakage))
    if not np.all(np.isfinite(error)):
        raise ModelError("vector error is not finite")
    return float(100.0 * np.max(np.abs(error)) / reference)


def bisector_phase(element, loop, signs):
    """Leakage phase that puts the null on the bisector of a sign quadrant."""
    magnitude = np.arange(1, FULL_SCALE + 1)
    codes = np.column_stack([signs[0] * magnitude, signs[1] * magnitude])
    transmit, leakage = load_parts(element, loop, codes)
    # null where |transmit| = |leakage| and their phases oppose; the
    # nominal leakage meets its size at the code closest to it, else full scale
    index = int(np.argmin(np.abs(np.abs(transmit) - np.abs(leakage))))
    return math.degrees(np.angle(-transmit[index] / leakage[index])) % 360.0


def model_optimum(element, loop, phase_deg, signs):
    """Code pair of one sign quadrant where the model leaves least at the load."""
    low = lambda sign: range(0, FULL_SCALE + 1) if sign > 0 else range(-FULL_SCALE, 0)
    codes = np.array([(i, q) for i in low(signs[0]) for q in low(signs[1])])
    transmit, leakage = load_parts(element, loop, codes)
    residual = np.abs(transmit + np.exp(1j * math.radians(phase_deg)) * leakage)
    best = codes[int(np.argmin(residual))]
    return int(best[0]), int(best[1])


def window(centre, signs, half=2):
    """Code pairs within half LSB of centre on each axis, kept inside the quadrant."""
    def axis(code, sign):
        low, high = (0, FULL_SCALE) if sign > 0 else (-FULL_SCALE, -1)
        return sorted({min(high, max(low, code + step)) for step in range(-half, half + 1)})
    return [(i, q) for i in axis(centre[0], signs[0]) for q in axis(centre[1], signs[1])]


def window_pairs(windows):
    """Code pairs of every window, each once, in order."""
    pairs = []
    for _, members in windows.values():
        pairs += [pair for pair in members if pair not in pairs]
    return pairs


def window_error_pct(element, loop, windows, pairs, transmit, leakage, reference):
    """Worst vector error over the windows, each at its own leakage phase.

    windows maps a quadrant to (phase_deg, code pairs); transmit and leakage
    are measured at pairs, in that order.
    """
    transmit, leakage = np.asarray(transmit), np.asarray(leakage)
    if len(pairs) != transmit.size or len(pairs) != leakage.size or not windows:
        raise ModelError("one measured phasor pair is needed for each code pair")
    errors = []
    for phase, members in windows.values():
        chosen = [pairs.index(pair) for pair in members]
        errors.append(vector_error_pct(element, loop, np.array(members), transmit[chosen],
                                       leakage[chosen], phase, reference))
    return max(errors)


# ----------------------------------------------------------------------------
# Detector law
# ----------------------------------------------------------------------------

def detector_law(values, drain):
    """det for a drain amplitude A: a square law that compresses to a largest
    fall, and a linear tail that the pair keeps once compressed.

    u = slope A^2, det = idle - u / (1 + (u / span)^knee)^(1 / knee) - tail A.
    """
    idle, slope, span, knee, tail = values
    drain = np.asarray(drain, dtype=float)
    u = slope * drain ** 2
    return idle - u / (1.0 + (u / span) ** knee) ** (1.0 / knee) - tail * drain


def fit_detector(drain, det):
    """(idle, slope, span, knee, tail) of one range from det against drain amplitude."""
    drain = np.asarray(drain, dtype=float)
    det = np.asarray(det, dtype=float)
    if drain.ndim != 1 or drain.shape != det.shape or drain.size < 6:
        raise ModelError("at least six levels of drain amplitude and det are needed")
    if not (np.all(np.isfinite(drain)) and np.all(np.isfinite(det))) or np.any(drain <= 0):
        raise ModelError("drain amplitudes must be positive and finite")
    order = np.argsort(drain)
    drain, det = drain[order], det[order]
    fall = det[0] - det
    if fall[-1] <= 0:
        raise ModelError("det does not fall as the drain amplitude grows")

    # square law from the smallest levels, span from the largest fall
    small = max(2, drain.size // 4)
    slope = max(-float(np.polyfit(drain[:small] ** 2, det[:small], 1)[0]), 1e-6)
    start = [0.0, math.log(slope), math.log(1.2 * fall[-1]), math.log(2.0), math.log(0.05 * fall[-1] / drain[-1])]

    def values(x):
        return (det[0] + x[0], *(math.exp(value) for value in x[1:]))

    x, _ = least_squares(lambda x: (detector_law(values(x), drain) - det) / fall[-1], np.array(start))
    return tuple(float(value) for value in values(x))


# ----------------------------------------------------------------------------
# Comparator offset
# ----------------------------------------------------------------------------

def offset_from_decisions(steps, decisions):
    """Offset of the comparator referred to det from decisions on known det steps.

    A step is the strobed det less the held one; cmp = 1 says that the
    residual grew, which the comparator reports for every step below its
    offset. Returns the middle of the bracket that the decisions leave.
    """
    steps = [float(step) for step in steps]
    decisions = [int(decision) for decision in decisions]
    if not steps or len(steps) != len(decisions) or any(d not in (0, 1) for d in decisions):
        raise ModelError("one decision of 0 or 1 is needed for each step")
    above = [step for step, decision in zip(steps, decisions) if decision == 1]
    below = [step for step, decision in zip(steps, decisions) if decision == 0]
    if not above or not below:
        raise ModelError("the offset lies outside the steps applied")
    if max(above) >= min(below):
        raise ModelError("the decisions do not follow the steps in order")
    return (max(above) + min(below)) / 2.0


# ----------------------------------------------------------------------------
# Searches in Icarus
# ----------------------------------------------------------------------------

SEARCH_LINE = re.compile(r"^search (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")


def parse_searches(text, amplitudes, phases):
    """Rows (amplitude_db, phase_deg, suppression_db, code_i, code_q) of the search grid.

    Every amplitude and phase of the grid must appear exactly once, the run
    must have finished, and every search must have ended with done.
    """
    rows = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == "searches done":
            finished = True
            continue
        if not line.startswith("search"):
            continue
        match = SEARCH_LINE.match(line)
        if not match:
            raise ModelError(f"unparsed search line: {line}")
        try:
            amplitude, phase, suppression = float(match[1]), float(match[2]), float(match[3])
            code_i, code_q, done = int(match[4]), int(match[5]), int(match[6])
        except ValueError as error:
            raise ModelError(f"unparsed search line: {line}") from error
        if not math.isfinite(suppression):
            raise ModelError(f"suppression is not finite: {line}")
        if done != 1:
            raise ModelError(f"search did not finish: {line}")
        key = (round(amplitude, 6), round(phase, 6))
        if key in rows:
            raise ModelError(f"search repeated: {line}")
        rows[key] = (amplitude, phase, suppression, code_i, code_q)
    if not finished:
        raise ModelError("the search run did not finish")
    expected = {(round(float(a), 6), round(float(p), 6)) for a in amplitudes for p in phases}
    if set(rows) != expected:
        raise ModelError(f"{len(expected - set(rows))} searches of the grid missing, "
                         f"{len(set(rows) - expected)} not in it")
    return [rows[key] for key in sorted(rows)]


PARTS_LINE = re.compile(r"^parts (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")


def check_agreement(text, element, loop, codes, tolerance):
    """The simulator's load parts at codes against this module's network, within tolerance volts."""
    found = {}
    for line in text.splitlines():
        if line.startswith("parts"):
            match = PARTS_LINE.match(line.strip())
            if not match:
                raise ModelError(f"unparsed parts line: {line}")
            try:
                code = (int(match[1]), int(match[2]))
                found[code] = (complex(float(match[3]), float(match[4])), complex(float(match[5]), float(match[6])))
            except ValueError as error:
                raise ModelError(f"unparsed parts line: {line}") from error
    missing = [code for code in codes if tuple(code) not in found]
    if missing:
        raise ModelError(f"no parts printed for {missing}")
    transmit, leakage = load_parts(element, loop, np.array(codes))
    worst = max(max(abs(found[tuple(code)][0] - t), abs(found[tuple(code)][1] - l))
                for code, t, l in zip(codes, transmit, leakage))
    if not worst <= tolerance:
        raise ModelError(f"the model and its fit disagree by {worst:.3e} V")
    return worst


def worst_search(rows, amplitude=None):
    """The row with the least suppression, over all rows or one amplitude."""
    chosen = [row for row in rows if amplitude is None or abs(row[0] - amplitude) < 1e-9]
    if not chosen:
        raise ModelError("no searches to choose from")
    return min(chosen, key=lambda row: row[2])
