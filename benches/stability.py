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


def main():
    env = spice.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    # Primary closed at code 0, and open
    found = []
    for primary_open, name in ((False, "stability_code0"), (True, "stability_open")):
        text = (deck.preamble(f"stability {name}", header, netlist, folder, primary_open) +
                fixture() + two_port_script(POINTS_PER_DECADE))
        found.append(mu_of(spice.run(text, folder, name), name) + (name,))

    mu, hertz, name = measure.worst_case(found, key=lambda case: case[0], lowest=True)
    rows = [f"{case} least mu {value:.4f} at {where / 1e9:.3f} GHz" for value, where, case in found]
    (folder / "stability_mu.txt").write_text("\n".join(rows) + "\n")
    print(f"lna_mu_min = {mu:.4f}")
    print(f"lna_mu_hertz = {hertz:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
