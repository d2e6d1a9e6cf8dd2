# ----------------------------------------------------------------------------
# kicks.py    Clock-synchronous kicks at the transmit frequency
# ----------------------------------------------------------------------------

import sys

from becanto import deck, measure, spice, trim

CLOCK = 20e-9
SETTLE = 100e-9
CLOCKS = 4
EDGE = 100e-12


def phases():
    """az and strobe as the search drives them, one step of two clocks.

    strobe is high in the first half of clock A and az in its second half;
    clock B carries neither.
    """
    high = CLOCK / 2 - EDGE
    return "\n".join([
        f"vaz    az     0 pulse(0 {{vdd}} {CLOCK / 2:g} {EDGE:g} {EDGE:g} {high:g} {2 * CLOCK:g})",
        f"vstb   strobe 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {high:g} {2 * CLOCK:g})", ""])


def kick_fixture(code):
    """Both ports terminated and silent, codes forced, comparator clocked."""
    lines = []
    for line in deck.fixture(0.0, deck.code_levels(*code)).splitlines():
        if line.startswith("vant "):
            lines.append("vant  ant   0     dc 0")
        elif line.startswith("vtx "):
            lines.append("vtx   tx    0     dc 0")
        elif not line.startswith(("vaz ", "vstb ")):
            lines.append(line)
    return "\n".join(lines) + "\n" + phases()


def main():
    folder, vdd, _, header, netlist = spice.setting()

    # Leakage at the load with the canceller off, and the trimmed code
    trim_text = trim.phase_netlist(header, netlist, folder, deck.CANCEL_PHASE_DEG)
    code, residual = trim.trim(trim.evaluator(trim_text, folder, "kicks_trim", vdd))
    off = trim.residuals([(0, 0)], trim_text, folder, "kicks_off", vdd)[0]
    power_off = abs(off) ** 2 / (2 * deck.LOAD_OHM)
    power_null = abs(residual[code]) ** 2 / (2 * deck.LOAD_OHM)

    # No tone at either port, the comparator clocked
    stop = SETTLE + CLOCKS * CLOCK
    text = (deck.preamble("kicks transient", header, netlist, folder) + kick_fixture(code) + "\n".join([
        ".control", "set num_threads=1", "option method=trap",
        f"tran 1p {stop + 1e-9:g} 0 5p", "let vo = v(outp) - v(outn)", "wrdata kicks.txt vo",
        ".endc", ".end", ""]))
    spice.run(text, folder, "kicks", timeout=spice.TRANSIENT_TIMEOUT)
    time, vo = spice.columns(folder / "kicks.txt", 1)
    kicks = [measure.tone_power(time, vo, deck.F_TX, SETTLE + index * CLOCK, SETTLE + (index + 1) * CLOCK,
                                deck.LOAD_OHM) for index in range(CLOCKS)]
    worst = measure.worst(kicks, lowest=False)

    print(f"code_i = {code[0]}")
    print(f"code_q = {code[1]}")
    print(f"kick_power_w = {worst:.4e}")
    print(f"kick_below_leakage_db = {measure.db_ratio(power_off, worst):.3f}")
    print(f"kick_below_null_db = {measure.db_ratio(power_null, worst):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
