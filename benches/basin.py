# ----------------------------------------------------------------------------
# basin.py    Trim at the leakage phase of a recorded wrong basin
# ----------------------------------------------------------------------------

import sys

from becanto import spice, trim

# At ss_hot the first-cut canceller had a shallow basin at I -1, Q +63 here
# and a deep one at I +15, Q +62.
PHASE_DEG = 150.0


def main():
    folder, vdd, _, header, netlist = spice.setting()

    evaluate = trim.evaluator(trim.phase_netlist(header, netlist, folder, PHASE_DEG), folder, "basin", vdd)
    code, suppression = trim.trimmed(evaluate)
    print(f"suppression_db = {suppression:.3f}")
    print(f"code_i = {code[0]}")
    print(f"code_q = {code[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
