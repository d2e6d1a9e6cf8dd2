# ----------------------------------------------------------------------------
# trim.py    AC suppression at the trimmed code, opposite signs
# ----------------------------------------------------------------------------

import sys

from becanto import measure, spice, trim

OPPOSITE = ((1, -1), (-1, 1))


def main():
    folder, vdd, _, header, netlist = spice.setting()

    # Trim with the null on each opposite-sign bisector
    results = trim.trims_at_phases(header, netlist, folder, vdd, OPPOSITE, "trim")
    phase, code, suppression = measure.worst_case(results, key=lambda result: result[2], lowest=True)
    print(f"suppression_db = {suppression:.3f}")
    print(f"phase_deg = {phase:.2f}")
    print(f"code_i = {code[0]}")
    print(f"code_q = {code[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
