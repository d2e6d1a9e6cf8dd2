# ----------------------------------------------------------------------------
# trim.py    AC suppression at the trimmed code, opposite signs
# ----------------------------------------------------------------------------

import pathlib
import sys

from becanto import deck, measure, spice, trim

OPPOSITE = ((1, -1), (-1, 1))


def main():
    env = spice.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    # Leakage phases that put the null on the two opposite-sign bisectors
    base = deck.preamble("trim probes", header, netlist, folder) + deck.fixture(0.0, deck.code_levels(0, 0))
    probes = [(0, 0)] + list(trim.PROBES)
    transmit, leakage = trim.parts(probes, base, folder, "trim_probes", vdd)
    phases = trim.null_phases(probes, trim.superposed(transmit, leakage, 0.0), 0.0, OPPOSITE)

    # Trim and suppression at each
    results = []
    for signs, (phase, _) in phases.items():
        tag = f"{'p' if signs[0] > 0 else 'n'}{'p' if signs[1] > 0 else 'n'}"
        known = dict(zip(probes, trim.superposed(transmit, leakage, phase)))
        text = deck.preamble("trim", header, netlist, folder) + deck.fixture(phase, deck.code_levels(0, 0))
        code, residual = trim.trim(trim.evaluator(text, folder, f"trim_{tag}", vdd), known)
        results.append((phase, code, measure.db_ratio(abs(known[(0, 0)]) ** 2, abs(residual[code]) ** 2)))

    rows = [f"phase {phase:7.2f} code {code[0]:4d} {code[1]:4d} suppression {value:7.2f} dB"
            for phase, code, value in results]
    (folder / "trim_phases.txt").write_text("\n".join(rows) + "\n")
    phase, code, suppression = measure.worst_case(results, key=lambda result: result[2], lowest=True)
    print(f"suppression_db = {suppression:.3f}")
    print(f"phase_deg = {phase:.2f}")
    print(f"code_i = {code[0]}")
    print(f"code_q = {code[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
