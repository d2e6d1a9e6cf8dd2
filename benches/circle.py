# ----------------------------------------------------------------------------
# circle.py    Search at the circle's phases of least AC optimum
# ----------------------------------------------------------------------------

import concurrent.futures
import sys

import numpy as np

from becanto import measure, spice, trim
from benches import cancel

# The whole circle in half-degree steps; the best code of each phase is taken
# from the band of codes where a null can fall short (edge and crossings).
STEP_DEG = 0.5
RIM = 4
CROSSING = 4
WORKERS = 8

# The two phases of least AC optimum at least a quarter turn apart: the bands
# where one axis runs out lie half a turn apart, one for each sense of that axis.
PHASES = 2
SPACING_DEG = 90.0
SENSES = (1, -1)


def band_parts(header, netlist, folder, vdd, pairs):
    """Transmit and leakage parts at pairs, one run folder a worker."""
    text = trim.phase_netlist(header, netlist, folder, 0.0)
    size = -(-len(pairs) // WORKERS)
    jobs = [(text, folder / f"band_{index}", f"band_{index}", vdd, pairs[start:start + size])
            for index, start in enumerate(range(0, len(pairs), size))]
    transmit, leakage = [], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        for t, l in pool.map(trim.parts_job, jobs):
            transmit += t
            leakage += l
    return transmit, leakage


def main():
    folder, vdd, _, header, netlist = spice.setting()

    # Best code of the band at every phase; the worst phases
    pairs = trim.band_codes(RIM, CROSSING)
    transmit, leakage = band_parts(header, netlist, folder, vdd, pairs)
    zero = pairs.index((0, 0))
    phases = np.arange(0.0, 360.0, STEP_DEG)
    found = trim.worst_in_band(pairs, transmit, leakage, (transmit[zero], leakage[zero]), phases)
    rows = [f"phase {phase:6.1f} code {code[0]:4d} {code[1]:4d} suppression {value:7.2f} dB"
            for phase, code, value in found]
    (folder / "circle_phases.txt").write_text("\n".join(rows) + "\n")
    picked = trim.apart(found, PHASES, SPACING_DEG)

    # AC optimum at each picked phase
    optima = []
    for index, (phase, _, _) in enumerate(picked):
        evaluate = trim.evaluator(trim.phase_netlist(header, netlist, folder, phase), folder,
                                  f"circle_trim_{index}", vdd)
        optima.append(trim.trimmed(evaluate))

    # Whole circuit from either side of each optimum, one run folder each
    names = {(index, sense): f"phase{index}_{'up' if sense > 0 else 'down'}"
             for index in range(len(picked)) for sense in SENSES}
    jobs = [(header, netlist, folder / name, vdd, picked[index][0], optima[index][0], name, sense)
            for (index, sense), name in names.items()]
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(jobs)) as pool:
        searches = list(pool.map(cancel.search_job, jobs))

    for index, (phase, code, value) in enumerate(picked):
        print(f"band_suppression_{index}_db = {value:.3f}")
        print(f"phase_{index}_deg = {phase:.2f}")
        print(f"ac_suppression_{index}_db = {optima[index][1]:.3f}")
        print(f"ac_code_{index}_i = {optima[index][0][0]}")
        print(f"ac_code_{index}_q = {optima[index][0][1]}")
    results = []
    for ((index, _), name), found_search in zip(names.items(), searches):
        print(f"suppression_{name}_db = {found_search.suppression:.3f}")
        print(f"code_{name}_i = {found_search.final[0]}")
        print(f"code_{name}_q = {found_search.final[1]}")
        print(f"held_suppression_{name}_db = {found_search.held_suppression:.3f}")
        results.append((picked[index][0], found_search.suppression, found_search.held_suppression))
    worst = measure.worst_case(results, key=lambda item: item[1], lowest=True)
    print(f"suppression_db = {worst[1]:.3f}")
    print(f"phase_deg = {worst[0]:.2f}")
    worst = measure.worst_case(results, key=lambda item: item[2], lowest=True)
    print(f"held_suppression_db = {worst[2]:.3f}")
    print(f"held_phase_deg = {worst[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
