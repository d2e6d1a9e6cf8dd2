# ----------------------------------------------------------------------------
# rx.py    Gain, noise figure and match at the trimmed code
# ----------------------------------------------------------------------------

import sys

from becanto import deck, measure, spice, trim

SWEEP_POINTS = 7
RX_INDEX = 3


def small_signal(netlist_text, folder, name, temp_c):
    """Gain at 2.14 GHz, worst S11 over the band and NF at 2.14 GHz."""
    script = deck.small_signal_script(2.11e9, 2.17e9, SWEEP_POINTS, deck.F_RX, deck.F_RX, 1)
    rows = spice.values(spice.run(netlist_text + script, folder, name), "row")
    load, port, noise = deck.small_signal_rows(rows, name, SWEEP_POINTS, 1)
    gain = measure.power_gain_db(load[RX_INDEX], deck.LOAD_OHM, 1.0, deck.PORT_OHM)
    s11 = measure.worst([measure.reflection_db(value, 1.0) for value in port], lowest=False)
    nf = measure.noise_figure_db(noise[0] ** 2, deck.PORT_OHM, temp_c)
    return gain, s11, nf


def main():
    folder, vdd, temp, header, netlist = spice.setting()

    def rx_netlist(code, primary_open=False):
        return (deck.preamble("rx small signal", header, netlist, folder, primary_open) +
                deck.fixture(0.0, deck.code_levels(*code), rx_ac=1.0))

    # Leakage phases on the four bisectors
    probes = list(trim.PROBES)
    values = trim.residuals(probes, trim.phase_netlist(header, netlist, folder, 0.0), folder, "rx_probe", vdd)
    phases = trim.bisector_phases(probes, values, 0.0)

    # Primary open
    gain_open, s11_open, nf_open = small_signal(rx_netlist((0, 0), True), folder, "rx_open", temp)

    # Trimmed code in each quadrant
    gains, s11s, nfs, penalties = [], [], [], []
    log = []
    for signs, (phase, _) in phases.items():
        tag = f"{'p' if signs[0] > 0 else 'n'}{'p' if signs[1] > 0 else 'n'}"
        code, _ = trim.trim(trim.evaluator(trim.phase_netlist(header, netlist, folder, phase), folder, f"rx_trim_{tag}", vdd))
        gain, s11, nf = small_signal(rx_netlist(code), folder, f"rx_{tag}", temp)
        gains.append(gain)
        s11s.append(s11)
        nfs.append(nf)
        penalties.append(nf - nf_open)
        log.append(f"quadrant {tag} phase {phase:.2f} code {code[0]} {code[1]} "
                   f"gain {gain:.3f} s11 {s11:.3f} nf {nf:.3f}")
    (folder / "rx_quadrants.txt").write_text("\n".join(log) + "\n")

    print(f"gain_db = {measure.worst(gains, lowest=True):.3f}")
    print(f"nf_db = {measure.worst(nfs, lowest=False):.3f}")
    print(f"nf_penalty_db = {measure.worst(penalties, lowest=False):.3f}")
    print(f"s11_max_db = {measure.worst(s11s, lowest=False):.3f}")
    print(f"gain_open_db = {gain_open:.3f}")
    print(f"s11_open_max_db = {s11_open:.3f}")
    print(f"nf_open_db = {nf_open:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
