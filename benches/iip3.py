# ----------------------------------------------------------------------------
# iip3.py    Two-tone third-order intercept of the receive path
# ----------------------------------------------------------------------------

import sys

from becanto import deck, measure, spice

TONE_DBM = -30.0
LOW = 2.13e9
HIGH = 2.14e9
SETTLE = 20e-9
WINDOW = 100e-9
STEP = 4e-12


def two_tone_fixture():
    """Both tones in series at the antenna port, coupler port terminated."""
    emf = deck.peak_volts(TONE_DBM)
    text = deck.fixture(0.0, deck.code_levels(0, 0), rx_ac=1.0)
    lines = []
    for line in text.splitlines():
        if line.startswith("vant "):
            lines += [f"vant  ant   mid   dc 0 sin(0 {emf:.6g} {LOW:g})",
                      f"vant2 mid   0     dc 0 sin(0 {emf:.6g} {HIGH:g})"]
        elif line.startswith("vtx "):
            lines.append("vtx   tx    0     dc 0")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def transient_script():
    return "\n".join([
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {STEP:g} {SETTLE + WINDOW + 1e-9:g} 0 {STEP:g}",
        "let vo = v(outp) - v(outn)",
        "wrdata twotone.txt vo",
        ".endc", ".end", ""])


def main():
    folder, _, _, header, netlist = spice.setting()

    text = deck.preamble("iip3 two tones", header, netlist, folder) + two_tone_fixture() + transient_script()
    spice.run(text, folder, "iip3", timeout=spice.TRANSIENT_TIMEOUT)
    time, vo = spice.columns(folder / "twotone.txt", 1)

    tones = {}
    for name, freq in (("low", LOW), ("high", HIGH), ("im3_low", 2 * LOW - HIGH), ("im3_high", 2 * HIGH - LOW)):
        tones[name] = measure.tone_power(time, vo, freq, SETTLE, SETTLE + WINDOW, deck.LOAD_OHM)
    iip3 = min(measure.input_intercept_dbm(TONE_DBM, tones["low"], tones["im3_low"]),
               measure.input_intercept_dbm(TONE_DBM, tones["high"], tones["im3_high"]))
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"gain_two_tone_db = {measure.db_ratio(min(tones['low'], tones['high']), 1e-3 * 10 ** (TONE_DBM / 10)):.3f}")
    print(f"im3_dbc = {measure.db_ratio(max(tones['im3_low'], tones['im3_high']), min(tones['low'], tones['high'])):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
