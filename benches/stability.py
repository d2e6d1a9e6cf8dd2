# ----------------------------------------------------------------------------
# stability.py    Two-port mu of the receive path
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

from becanto import deck, measure, spice

START = 0.1e9
STOP = 10e9
POINTS_PER_DECADE = 100

# The two sides of the preamplifier close through their own autozero
# switches and share a tail, so the loop is broken at both and driven in
# differential and in common mode.
AUTOZERO_BREAKS = (("xsap", "sample"), ("xsrp", "ref"))
MODES = (("differential", (1, -1)), ("common", (1, 1)))
LOOP_START = 1e3
LOOP_STOP = 20e9


def two_port_script(points):
    """AC from the antenna port, then from the load port, echoed as rows."""
    lines = [".control", "set num_threads=1"]
    for drive, (on, off) in (("in", ("vant", "vout")), ("out", ("vout", "vant"))):
        lines += [f"alter {on} acmag = 1",
                  f"alter {off} acmag = 0",
                  f"ac dec {points} {START:g} {STOP:g}",
                  "let v1 = v(rfin)",
                  "let v2 = v(outp) - v(outn)",
                  f"let {drive}_v1_re = real(v1)",
                  f"let {drive}_v1_im = imag(v1)",
                  f"let {drive}_v2_re = real(v2)",
                  f"let {drive}_v2_im = imag(v2)",
                  "let hertz = real(frequency)",
                  f"echo row {drive}_hertz $&hertz",
                  *[f"echo row {drive}_{name} $&{drive}_{name}"
                    for name in ("v1_re", "v1_im", "v2_re", "v2_im")],
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def fixture():
    """The front end between a 50 ohm antenna port and a 100 ohm load port.

    The load port is a floating source in series with the 100 ohm load, so
    the second run drives the output differentially through its reference.
    """
    text = deck.fixture(0.0, deck.code_levels(0, 0), rx_ac=1.0)
    return text.replace(f"rload outp  outn  {deck.LOAD_OHM:g}",
                        f"rload outp  outs  {deck.LOAD_OHM:g}\nvout  outs  outn  dc 0 ac 0")


def mu_of(text, name):
    """Least mu over the sweep of one netlist."""
    rows = spice.values(text, "row")
    hertz = rows.get("in_hertz")
    if not hertz or rows.get("out_hertz") != hertz:
        raise spice.SpiceError(f"{name}: frequency rows missing or unequal")
    phasor = {}
    for key in ("in_v1", "in_v2", "out_v1", "out_v2"):
        real, imag = rows.get(f"{key}_re"), rows.get(f"{key}_im")
        if real is None or imag is None or len(real) != len(hertz) or len(imag) != len(hertz):
            raise spice.SpiceError(f"{name}: row {key} missing or short")
        phasor[key] = np.array(real) + 1j * np.array(imag)
    s = measure.s_parameters(phasor["in_v1"], phasor["in_v2"], phasor["out_v1"], phasor["out_v2"],
                             deck.PORT_OHM, deck.LOAD_OHM)
    values = measure.edwards_sinsky_mu(*s)
    index = int(np.argmin(values))
    return float(values[index]), hertz[index]


def loop_script():
    """AC of the broken autozero loop, half sums or differences echoed as rows."""
    (_, first), (_, second) = AUTOZERO_BREAKS
    return "\n".join([
        ".control", "set num_threads=1",
        f"ac dec {POINTS_PER_DECADE} {LOOP_START:g} {LOOP_STOP:g}",
        "let hertz = real(frequency)",
        "let sign = {sign}",
        f"let x = (v(xfe.xcmp.{first}) + sign * v(xfe.xcmp.{second})) / 2",
        f"let y = (v(xfe.xcmp.{first}_return) + sign * v(xfe.xcmp.{second}_return)) / 2",
        f"let current = (v.xfe.xcmp.vloop_{first}#branch + sign * v.xfe.xcmp.vloop_{second}#branch) / 2",
        *[f"let {part}_{kind} = {kind}({part})" for part in ("x", "y", "current") for kind in ("real", "imag")],
        "echo row hertz $&hertz",
        *[f"echo row {part}_{kind} $&{part}_{kind}" for part in ("x", "y", "current") for kind in ("real", "imag")],
        ".endc", ".end", ""])


def autozero_loop_gain(header, netlist, folder, mode, signs):
    """Loop gain of the autozero loop in one mode, by Middlebrook's injections."""
    cells = pathlib.Path(netlist).read_text(errors="replace")
    top = folder / "frontend_loop.spice"
    top.write_text(deck.frontend_using("comparator", "comparator_loop"))
    breaks = [(instance, node, sign) for (instance, node), sign in zip(AUTOZERO_BREAKS, signs)]
    rows = {}
    for run, (forward, injected) in (("voltage", (1.0, 0.0)), ("current", (0.0, 1.0))):
        loop = folder / f"comparator_loop_{mode}_{run}.spice"
        loop.write_text(deck.loop_break(cells, "comparator", breaks, forward, injected))
        text = "\n".join([f"autozero loop {mode} {run}", f".include {header}", f".include {netlist}",
                          f".include {loop}", f".include {top}", ""])
        text += deck.fixture(0.0, deck.code_levels(0, 0), rx_ac=1.0).replace("ac 1 0 ", "ac 0 0 ")
        script = loop_script().replace("{sign}", f"{signs[1] * signs[0]:g}")
        found = spice.values(spice.run(text + script, folder, f"autozero_{mode}_{run}"), "row")
        if not found.get("hertz") or any(len(found.get(key, [])) != len(found["hertz"])
                                         for key in ("x_real", "x_imag", "y_real", "y_imag", "current_real", "current_imag")):
            raise spice.SpiceError(f"autozero {mode} {run}: rows missing or short")
        rows[run] = found
    hertz = rows["voltage"]["hertz"]
    if rows["current"]["hertz"] != hertz:
        raise spice.SpiceError(f"autozero {mode}: the two runs swept different frequencies")

    def phasor(run, part):
        return np.array(rows[run][f"{part}_real"]) + 1j * np.array(rows[run][f"{part}_imag"])
    return hertz, measure.middlebrook_loop_gain(phasor("voltage", "x"), phasor("voltage", "y"),
                                                phasor("current", "current"))


def main():
    folder, _, _, header, netlist = spice.setting()

    # Primary closed at code 0, and open
    found = []
    for primary_open, name in ((False, "stability_code0"), (True, "stability_open")):
        text = (deck.preamble(f"stability {name}", header, netlist, folder, primary_open) +
                fixture() + two_port_script(POINTS_PER_DECADE))
        found.append(mu_of(spice.run(text, folder, name), name) + (name,))

    # Autozero loop: differential mode must cross unity; common mode may stay under it
    margins, loops = [], []
    for mode, signs in MODES:
        hertz_loop, gain = autozero_loop_gain(header, netlist, folder, mode, signs)
        peak = float(np.max(np.abs(gain)))
        if mode == "differential" or peak > 1.0:
            margins.append(measure.phase_margin_deg(hertz_loop, gain))
            loops.append(f"autozero loop, {mode} mode: DC gain {abs(gain[0]):.3f}, phase margin {margins[-1]:.2f} deg")
        else:
            loops.append(f"autozero loop, {mode} mode: gain at most {peak:.3f}, never reaches 1")

    mu, hertz, name = measure.worst_case(found, key=lambda case: case[0], lowest=True)
    rows = [f"{case} least mu {value:.4f} at {where / 1e9:.3f} GHz" for value, where, case in found]
    rows += loops
    (folder / "stability_mu.txt").write_text("\n".join(rows) + "\n")
    print(f"lna_mu_min = {mu:.4f}")
    print(f"az_phase_margin_deg = {measure.worst(margins, lowest=True):.2f}")
    print(f"lna_mu_hertz = {hertz:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
