# ----------------------------------------------------------------------------
# deck.py    Whole-front-end bench decks
# ----------------------------------------------------------------------------

import math
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
FRONTEND = CELLS / "frontend.spice"
CELL_NAMES = ("lna_core", "lna_load", "lna_coils", "bias", "transformer",
              "quad_split", "cap_dac", "reverser", "detector", "comparator")
LOGIC = ROOT / "build" / "rtl" / "search_cosim.vvp"

# ----------------------------------------------------------------------------
# Bench levels
# ----------------------------------------------------------------------------

F_TX = 1.95e9
F_RX = 2.14e9
PORT_OHM = 50.0
LOAD_OHM = 100.0
IREF = 100e-6

# Leakage phase of the cancel bench, which puts the typical optimum at a
# positive I code and a negative Q code of about equal size.
CANCEL_PHASE_DEG = 32.0


def peak_volts(dbm, ohm=PORT_OHM):
    """Open-circuit peak EMF of a source whose available power is dbm."""
    return 2.0 * math.sqrt(2.0 * ohm * 1e-3 * 10.0 ** (dbm / 10.0))


LEAK_DBM = -23.0
TX_DBM = -3.0
LEAK_EMF = peak_volts(LEAK_DBM)
TX_EMF = peak_volts(TX_DBM)

BITS = 6
FULL_SCALE = 2 ** BITS - 1
CONTROLS = ([f"mi{bit}" for bit in range(BITS)] + ["ni"] +
            [f"mq{bit}" for bit in range(BITS)] + ["nq"])


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def code_levels(code_i, code_q):
    """Control levels (0 or 1) of a signed I and Q code, in CONTROLS order."""
    levels = []
    for code in (code_i, code_q):
        code = int(code)
        if abs(code) > FULL_SCALE:
            raise ValueError(f"code {code} beyond +/-{FULL_SCALE}")
        levels += [(abs(code) >> bit) & 1 for bit in range(BITS)] + [int(code < 0)]
    return levels


# ----------------------------------------------------------------------------
# Netlist pieces
# ----------------------------------------------------------------------------

def frontend(primary_open=False):
    """The top-level subcircuit, with L3 opened when asked."""
    text = FRONTEND.read_text()
    if not primary_open:
        return text
    old = "xtr   rfin cp cn "
    if text.count(old) != 1:
        raise ValueError(f"{FRONTEND}: transformer instance '{old.strip()}' not found once")
    text = text.replace(old, "xtr   rfin cpo cno ")
    return text.replace(".ends frontend",
                        "rcpo  cpo vss 1g\nrcno  cno vss 1g\n.ends frontend")


def subcircuit(text, name):
    """The lines of one .subckt block of a netlist, .subckt and .ends included."""
    match = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def loop_break(text, cell, breaks, forward_ac=0.0, injected_ac=0.0):
    """A copy of cell, named CELL_loop, with its loop broken at given terminals.

    breaks lists (instance, node, sign). The terminal of each instance on
    its node moves to node NODE_return, and a zero-volt source (vloop_NODE,
    positive on node) rejoins them, beside a current source (iloop_NODE)
    into node: Middlebrook's two injections, each given its AC magnitude
    times sign.
    """
    block = subcircuit(text, cell)
    lines = block.splitlines()
    added = []
    for instance, node, sign in breaks:
        found = [index for index, line in enumerate(lines)
                 if line.split() and line.split()[0].lower() == instance.lower()]
        if len(found) != 1:
            raise ValueError(f"instance {instance} found {len(found)} times in {cell}")
        words = lines[found[0]].split()
        terminals = [index for index in range(1, 5) if words[index].lower() == node.lower()]
        if len(terminals) != 1:
            raise ValueError(f"instance {instance} has {len(terminals)} terminals on {node}")
        words[terminals[0]] = f"{node}_return"
        lines[found[0]] = " ".join(words)
        added += [f"vloop_{node} {node} {node}_return dc 0 ac {sign * forward_ac + 0.0:g}",
                  f"iloop_{node} 0 {node} dc 0 ac {sign * injected_ac + 0.0:g}"]
    lines[0] = re.sub(rf"(?i)^(\s*\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{cell}_loop", lines[0])
    lines[-1:-1] = added
    return "\n".join(lines) + "\n"


def frontend_using(cell, replacement, primary_open=False):
    """The top level with the instance of cell taking another subcircuit."""
    text = frontend(primary_open)
    pattern = rf"(?m)^(x\S+\s[^\n]*\s){re.escape(cell)}\s*$"
    if len(re.findall(pattern, text)) != 1:
        raise ValueError(f"{FRONTEND}: no single instance of {cell}")
    return re.sub(pattern, rf"\g<1>{replacement}", text)


def schematics_missing(netlist):
    """Schematic files of the front end's cells that the netlist does not define.

    A drawn cell's own configuration hands a bench that cell alone, so the
    rest of the front end comes from the project's schematics.
    """
    text = pathlib.Path(netlist).read_text(errors="replace")
    defined = {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    return [CELLS / f"{cell}.spice" for cell in CELL_NAMES if cell not in defined]


def preamble(title, header, netlist, folder, primary_open=False):
    """Title, kit header, cells and the top level written beside the deck."""
    top = pathlib.Path(folder) / ("frontend_open.spice" if primary_open else "frontend.spice")
    top.write_text(frontend(primary_open))
    extra = [f".include {path}" for path in schematics_missing(netlist)]
    return "\n".join([title, f".include {header}", f".include {netlist}", *extra, f".include {top}", ""])


def fixture(leak_phase_deg, levels, rx_ac=0.0, control_source=True):
    """Ports, supplies and static controls around one frontend instance.

    With rx_ac set, the antenna port carries that AC magnitude and the coupler
    port none, for gain, match and noise; otherwise both carry their 1.95 GHz
    phasors, for the trim.
    """
    leak_ac = f"ac {LEAK_EMF:.6g} {leak_phase_deg:.6g}" if not rx_ac else f"ac {rx_ac:.6g} 0"
    lines = [
        "vdd   vdd   0     {vdd}",
        "vss   vss   0     0",
        f"iref  vdd   iref  {IREF:g}",
        "rref  vdd   iref  1meg",
        f"vant  ant   0     dc 0 {leak_ac} "
        f"sin(0 {LEAK_EMF:.6g} {F_TX:g} 0 0 {leak_phase_deg:.6g})",
        f"rant  ant   rfin  {PORT_OHM:g}",
        f"vtx   tx    0     dc 0 ac {0 if rx_ac else TX_EMF:.6g} 0 sin(0 {TX_EMF:.6g} {F_TX:g} 0 0 0)",
        f"rtx   tx    txin  {PORT_OHM:g}",
        f"rload outp  outn  {LOAD_OHM:g}",
    ]
    if control_source:
        for name, level in zip(CONTROLS, levels):
            lines.append(f"v{name:<5} {name:<6} 0 {'{vdd}' if level else '0'}")
        lines += ["vaz    az     0 {vdd}",
                  "vstb   strobe 0 0",
                  "vrng   rng    0 0",
                  "vden   den    0 {vdd}"]
    lines.append("xfe rfin txin outp outn iref " + " ".join(CONTROLS) +
                 " az strobe rng den cmp vdd vss frontend")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Search logic for d_cosim
# ----------------------------------------------------------------------------

def logic_image(folder, image=LOGIC, link="search_cosim.vvp"):
    """Lower-case link to the compiled search logic in the run folder.

    ngspice lowercases the strings of a .model line, so an absolute path
    with a capital letter fails to open, and the run then hangs instead of
    failing. The link is named relative to the run folder, in which ngspice
    runs. Returns that name once the image is seen to open as vvp's.
    """
    if link != link.lower() or "/" in link:
        raise ValueError(f"link name {link} must be lower case and bare")
    image = pathlib.Path(image)
    if not image.is_file():
        raise FileNotFoundError(f"{image} is missing; run make rtl")
    with open(image, "rb") as handle:
        if b"vvp" not in handle.readline():
            raise ValueError(f"{image} does not start as an Icarus vvp image")
    target = pathlib.Path(folder) / link
    if target.is_symlink() or target.exists():
        target.unlink()
    target.symlink_to(image.resolve())
    with open(target, "rb"):
        pass
    return link


# ----------------------------------------------------------------------------
# Small-signal sweep
# ----------------------------------------------------------------------------

def small_signal_script(start, stop, points, noise_start, noise_stop, noise_points):
    """AC of the load and port voltages, and .noise referred to the antenna source, echoed as rows."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"ac lin {points} {start:g} {stop:g}",
        "let vo_re = real(v(outp) - v(outn))",
        "let vo_im = imag(v(outp) - v(outn))",
        "let vp_re = real(v(rfin))",
        "let vp_im = imag(v(rfin))",
        "echo row vo_re $&vo_re",
        "echo row vo_im $&vo_im",
        "echo row vp_re $&vp_re",
        "echo row vp_im $&vp_im",
        f"noise v(outp,outn) vant lin {noise_points} {noise_start:g} {noise_stop:g}",
        "let input_noise = noise1.inoise_spectrum",
        "echo row input_noise $&input_noise",
        ".endc", ".end", ""])


def small_signal_rows(rows, name, points, noise_points):
    """Load and port phasors and input noise densities from the echoed rows."""
    for key, size in (("vo_re", points), ("vo_im", points), ("vp_re", points), ("vp_im", points),
                      ("input_noise", noise_points)):
        if len(rows.get(key, [])) != size:
            raise ValueError(f"{name}: row {key} missing or of the wrong length")
    load = [complex(re, im) for re, im in zip(rows["vo_re"], rows["vo_im"])]
    port = [complex(re, im) for re, im in zip(rows["vp_re"], rows["vp_im"])]
    return load, port, rows["input_noise"]
