# ----------------------------------------------------------------------------
# startup.py    LNA bias loop start-up from a supply ramp
# ----------------------------------------------------------------------------

import sys

from becanto import deck, measure, spice

RAMP = 1e-6
STOP = 8e-6
STEP = 5e-9
WINDOW = 1e-6
BAND = 0.02

# The loop's branch current flows through xr3 to vss, so the voltage on its
# source node follows that current without a probe in the loop. The supply
# current is printed beside it but still drifts after 8 us, while the
# detector's 4.6 Mohm gate bias settles.
LOOP_NODE = "xfe.xbias.ns"


def fixture(ramped):
    """Front end with both tones off at code 0, its supply and reference steady or ramped."""
    replaced = {"vant": "vant  ant   0     dc 0",
                "vtx":  "vtx   tx    0     dc 0"}
    if ramped:
        replaced.update({
            "vdd":  f"vdd   vdd   0     pwl(0 0 {RAMP:g} {{vdd}})",
            "iref": f"iref  vdd   iref  pwl(0 0 {RAMP:g} {deck.IREF:g})",
            "vaz":  f"vaz    az     0 pwl(0 0 {RAMP:g} {{vdd}})",
            "vden": f"vden   den    0 pwl(0 0 {RAMP:g} {{vdd}})"})

    lines = deck.fixture(0.0, deck.code_levels(0, 0), rx_ac=1.0).splitlines()
    found = set()
    for index, line in enumerate(lines):
        name = line.split()[0] if line.split() else ""
        if name in replaced:
            lines[index] = replaced[name]
            found.add(name)
    if found != set(replaced):
        raise ValueError(f"fixture has no source {', '.join(sorted(set(replaced) - found))}")
    return "\n".join(lines) + "\n"


def operating_point_script():
    return "\n".join([
        ".control", "set num_threads=1",
        "op",
        "let supply = -i(vdd)",
        f"let loop = v({LOOP_NODE})",
        "echo row supply $&supply",
        "echo row loop $&loop",
        ".endc", ".end", ""])


def ramp_script():
    return "\n".join([
        ".control", "set num_threads=1",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        "let supply = -i(vdd)",
        f"let loop = v({LOOP_NODE})",
        "wrdata ramp.txt supply loop",
        ".endc", ".end", ""])


def main():
    folder, _, _, header, netlist = spice.setting()

    text = deck.preamble("startup operating point", header, netlist, folder)
    rows = spice.values(spice.run(text + fixture(False) + operating_point_script(), folder, "startup_op"), "row")
    if "supply" not in rows or "loop" not in rows:
        raise spice.SpiceError("startup_op: supply or loop row missing")
    supply_op, loop_op = rows["supply"][0], rows["loop"][0]

    text = deck.preamble("startup ramp", header, netlist, folder)
    spice.run(text + fixture(True) + ramp_script(), folder, "startup_ramp", timeout=spice.TRANSIENT_TIMEOUT)
    time, supply, loop = spice.columns(folder / "ramp.txt", 2)

    print(f"loop_ratio = {measure.settled_ratio(time, loop, loop_op, STOP - WINDOW, STOP):.4f}")
    print(f"supply_ratio = {measure.settled_ratio(time, supply, supply_op, STOP - WINDOW, STOP):.4f}")
    print(f"settle_us = {1e6 * measure.settling_time(time, loop, loop_op, BAND):.3f}")
    print(f"supply_ma = {1e3 * supply_op:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
