# ----------------------------------------------------------------------------
# deck.py    Whole-front-end bench decks
# ----------------------------------------------------------------------------

import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
FRONTEND = ROOT / "cells" / "frontend.spice"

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


def preamble(title, header, netlist, folder, primary_open=False):
    """Title, kit header, cells and the top level written beside the deck."""
    top = pathlib.Path(folder) / ("frontend_open.spice" if primary_open else "frontend.spice")
    top.write_text(frontend(primary_open))
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {top}", ""])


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
