# ----------------------------------------------------------------------------
# axes.py    Whole-circuit calibration with the leakage on each axis
# ----------------------------------------------------------------------------

import concurrent.futures
import sys

from becanto import deck, measure, spice, trim
from benches import cancel

NAMES = {(1, 0): "i_pos", (-1, 0): "i_neg", (0, 1): "q_pos", (0, -1): "q_neg"}


# Phases about each axis null, wide enough to hold the band in which the
# best code stays on the axis, and fine enough to find its worst edge.
SPAN_DEG = 15.0
STEP_DEG = 0.1


def axis_phases(header, netlist, folder, vdd):
    """Code and leakage phase that put the null on each axis, at most at full scale.

    The code on each axis is the one whose transmit part matches the
    leakage, so an axis whose full scale falls short gets its full-scale
    code, where the leakage lies at the end of its reach.
    """
    text = trim.phase_netlist(header, netlist, folder, 0.0)
    ends = [(0, 0)] + [(d_i * deck.FULL_SCALE, d_q * deck.FULL_SCALE) for d_i, d_q in trim.AXES]
    transmit, leakage = trim.parts(ends, text, folder, "axes_ends", vdd)
    codes = trim.axis_codes(dict(zip(ends, transmit)), dict(zip(ends, leakage)))
    pairs = [codes[direction] for direction in trim.AXES]
    transmit, leakage = trim.parts(pairs, text, folder, "axes_nulls", vdd)
    return {direction: (code, trim.null_phase(t, l))
            for direction, code, t, l in zip(trim.AXES, pairs, transmit, leakage)}


def worst_phases(header, netlist, folder, vdd, nulls):
    """About each axis null, the phase whose best code stays at the axis and suppresses least.

    The best code is taken from the codes about the axis null, whose parts
    are run once and turned for each phase.
    """
    text = trim.phase_netlist(header, netlist, folder, 0.0)
    zero = trim.parts([(0, 0)], text, folder, "axes_zero", vdd)
    jobs = [(text, folder, f"axes_window_{NAMES[direction]}", vdd, trim.axis_window(nulls[direction][0]))
            for direction in trim.AXES]
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(jobs)) as pool:
        parts = list(pool.map(trim.parts_job, jobs))
    found = {}
    for direction, job, (transmit, leakage) in zip(trim.AXES, jobs, parts):
        count = int(round(2 * SPAN_DEG / STEP_DEG)) + 1
        phases = [nulls[direction][1] - SPAN_DEG + index * STEP_DEG for index in range(count)]
        found[direction] = trim.worst_on_axis(job[4], transmit, leakage, (zero[0][0], zero[1][0]),
                                              direction, phases)
    return found


def trimmed_at(header, netlist, folder, vdd, phase, name):
    """AC optimum and its suppression at one leakage phase."""
    evaluate = trim.evaluator(trim.phase_netlist(header, netlist, folder, phase), folder, name, vdd)
    return trim.trimmed(evaluate)


def main():
    folder, vdd, _, header, netlist = spice.setting()

    # Worst on-axis phases and their AC optima
    nulls = axis_phases(header, netlist, folder, vdd)
    phases = {direction: phase for direction, (phase, _, _) in
              worst_phases(header, netlist, folder, vdd, nulls).items()}
    optima = {}
    for direction, phase in phases.items():
        optima[direction] = trimmed_at(header, netlist, folder, vdd, phase, f"axes_trim_{NAMES[direction]}")

    # Whole circuit at each axis phase, one run folder each
    jobs = [(header, netlist, folder / NAMES[direction], vdd, phases[direction], optima[direction][0],
             NAMES[direction], 1) for direction in trim.AXES]
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(jobs)) as pool:
        found = dict(zip(trim.AXES, pool.map(cancel.search_job, jobs)))

    for direction in trim.AXES:
        name = NAMES[direction]
        print(f"suppression_{name}_db = {found[direction].suppression:.3f}")
        print(f"ac_suppression_{name}_db = {optima[direction][1]:.3f}")
        print(f"phase_{name}_deg = {phases[direction]:.2f}")
        print(f"code_{name}_i = {found[direction].final[0]}")
        print(f"code_{name}_q = {found[direction].final[1]}")
        print(f"held_suppression_{name}_db = {found[direction].held_suppression:.3f}")
    worst = measure.worst_case(trim.AXES, key=lambda direction: found[direction].suppression, lowest=True)
    print(f"suppression_db = {found[worst].suppression:.3f}")
    print(f"phase_deg = {phases[worst]:.2f}")
    worst = measure.worst_case(trim.AXES, key=lambda direction: found[direction].held_suppression, lowest=True)
    print(f"held_suppression_db = {found[worst].held_suppression:.3f}")
    print(f"held_phase_deg = {phases[worst]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
