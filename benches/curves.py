# ----------------------------------------------------------------------------
# curves.py    Gain, noise figure and S11 against frequency
# ----------------------------------------------------------------------------

import sys

from becanto import deck, measure, spice, trim

START_HZ = 1.6e9
STOP_HZ = 2.7e9
POINTS = 45


def sweep(netlist_text, folder, name, temp_c):
    """Gain, S11 and noise figure at each point of the sweep."""
    script = deck.small_signal_script(START_HZ, STOP_HZ, POINTS, START_HZ, STOP_HZ, POINTS)
    rows = spice.values(spice.run(netlist_text + script, folder, name), "row")
    load, port, noise = deck.small_signal_rows(rows, name, POINTS, POINTS)
    gain = [measure.power_gain_db(value, deck.LOAD_OHM, 1.0, deck.PORT_OHM) for value in load]
    s11 = [measure.reflection_db(value, 1.0) for value in port]
    nf = [measure.noise_figure_db(value ** 2, deck.PORT_OHM, temp_c) for value in noise]
    return gain, s11, nf


def main():
    folder, vdd, temp, header, netlist = spice.setting()

    # Trimmed code at the bench's leakage phase
    evaluate = trim.evaluator(trim.phase_netlist(header, netlist, folder, deck.CANCEL_PHASE_DEG), folder,
                              "curves_trim", vdd)
    code, _ = trim.trim(evaluate)

    # Sweeps at that code and with the primary open
    columns = {}
    for tag, primary_open, levels in (("trimmed", False, code), ("open", True, (0, 0))):
        text = (deck.preamble(f"curves {tag}", header, netlist, folder, primary_open) +
                deck.fixture(0.0, deck.code_levels(*levels), rx_ac=1.0))
        columns[tag] = sweep(text, folder, f"curves_{tag}", temp)

    step = (STOP_HZ - START_HZ) / (POINTS - 1)
    lines = [f"# code {code[0]} {code[1]}",
             "# hz gain_db s11_db nf_db gain_open_db s11_open_db nf_open_db"]
    for index in range(POINTS):
        values = [column[index] for tag in ("trimmed", "open") for column in columns[tag]]
        lines.append(f"{START_HZ + index * step:.6e} " + " ".join(f"{value:.4f}" for value in values))
    (folder / "curves.txt").write_text("\n".join(lines) + "\n")

    print(f"code_i = {code[0]}")
    print(f"code_q = {code[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
