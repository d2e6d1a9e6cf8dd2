# ----------------------------------------------------------------------------
# cancel.py    Whole-circuit calibration with the search logic
# ----------------------------------------------------------------------------

import collections
import sys

import numpy as np

from becanto import deck, measure, model_fit, spice, trim
from benches import model as model_bench

CLOCK = 20e-9
EN_RISE = 100e-9
LOAD = 110e-9
CLOCKS = 32
HELD = 2
AVERAGED = 8
STEPS = 16
START_OFFSET = 4
# A step that divides the bridge and logic delays (50 and 100 ps) lands the
# logic's events within rounding of a time point, and the solver then
# stops on a step of 1e-23 s. 4.9 ps divides none of them.
MAX_STEP = 4.9e-12

# Windows: the canceller-off clock before en rises, the 32 clocks from the
# falling edge that loads the start codes, and two clocks after done.
OFF_WINDOW = (EN_RISE - CLOCK, EN_RISE)
SEARCH_START = LOAD
HELD_START = LOAD + (CLOCKS + 2) * CLOCK
STOP = HELD_START + HELD * CLOCK


# ----------------------------------------------------------------------------
# Logic around the frontend
# ----------------------------------------------------------------------------

def bits(value, width):
    """Two's complement bits of value, most significant first, as node names."""
    return ["one" if (value >> bit) & 1 else "zero" for bit in reversed(range(width))]


def logic(init_i, init_q, steps, image):
    """Bench clock buffer, bridges and the search logic under d_cosim."""
    inputs = (["clk", "rst_n", "en_d", "one"] + bits(init_i, 7) + bits(init_q, 7) +
              bits(steps, 8) + ["cmp_d"])
    outputs = ([f"mi{bit}" for bit in reversed(range(6))] + ["ni"] +
               [f"mq{bit}" for bit in reversed(range(6))] + ["nq", "az", "strobe", "rng", "done", "den"])
    return "\n".join([
        "* bench clock, buffered by two inverters on their own supply",
        "vddd  vddd  0 {vdd}",
        f"vclk  clks  0 pulse(0 {{vdd}} 0 100p 100p {CLOCK / 2 - 100e-12:g} {CLOCK:g})",
        "rclk  clks  clkr 50",
        "xbuf1 clkr  clkb vddd 0 bench_inverter",
        "xbuf2 clkb  clka vddd 0 bench_inverter",
        "",
        "* reset, transmitter on, tie levels",
        "vrst  rstn  0 pulse(0 {vdd} 5n 100p 100p 1 2)",
        f"ven   ena   0 pulse(0 {{vdd}} {EN_RISE:g} 100p 100p 1 2)",
        "vhi   hi    0 {vdd}",
        "vlo   lo    0 0",
        "",
        ".model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p",
        ".model to_analog  dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        f'.model search_logic d_cosim simulation="ivlng" lib_args=["libvvp"] delay=100p sim_args=["{image}"]',
        "abridge_in [clka rstn ena cmp hi lo] [clk rst_n en_d cmp_d one zero] to_digital",
        f"asearch [{' '.join(inputs)}]",
        f"+ [{' '.join('d_' + name for name in outputs)}] search_logic",
        f"abridge_out [{' '.join('d_' + name for name in outputs)}] [{' '.join(outputs)}] to_analog",
        "",
        ".subckt bench_inverter a y vdd vss",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cw y vss 5f",
        ".ends bench_inverter",
        ""])


def transient_script(vdd):
    """Transient to one nanosecond past the last window.

    The trapezoidal rule at a 5 ps largest step is within 0.2 dB of a
    1 ps run at a fixed code near the null (make convergence); Gear at
    20 ps read 3 dB low there.
    """
    codes = []
    for axis in ("i", "q"):
        magnitude = " + ".join(f"{2 ** bit}*v(m{axis}{bit})" for bit in range(6))
        codes.append(f"let code_{axis} = ({magnitude}) / {vdd:g} * (1 - 2 * v(n{axis}) / {vdd:g})")
    return "\n".join([
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {MAX_STEP:g} {STOP + 1e-9:g} 0 {MAX_STEP:g}",
        "let vo = v(outp) - v(outn)",
        "let supply = -i(vdd)",
        *codes,
        "wrdata transient.txt vo supply code_i code_q",
        "wrdata detector.txt v(xfe.det) v(den)",
        ".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def start_code(optimum, sense=1):
    """Start code 4 LSB from the optimum in sense (+1 above, -1 below).

    The start goes the other way where sense would pass full scale.
    """
    if abs(optimum + sense * START_OFFSET) <= deck.FULL_SCALE:
        return optimum + sense * START_OFFSET
    return optimum - sense * START_OFFSET


def clock_code(time, code, start):
    """Code held in the middle of a clock window."""
    return int(round(float(np.interp(start + CLOCK / 2, time, code))))


def worst_phase(header, netlist, folder, vdd):
    """AC trim at 16 leakage phases; the phase whose optimum suppresses least.

    The phases are those that put the null on each axis and each bisector,
    and the midpoints between them. Returns (phase, optimum, suppression_db).
    """
    results = trim.trims_at_phases(header, netlist, folder, vdd, trim.AXES + trim.QUADRANTS,
                                   "cancel_trim", midpoints=True)
    return measure.worst_case(results, key=lambda result: result[2], lowest=True)


def model_at(header, netlist, folder, vdd, phase, code, held_power):
    """The model's residual at the held code, from a fit of this bench's own.

    The canceller is fitted alone on the model bench's code grid, and with
    L3 closed on the held code and its neighbours. Returns the
    model's power at the load, and its vector error against AC of the
    transistors at the held code over the transistors' held residual.
    """
    grid = model_bench.grid_codes()
    probe_text = model_bench.probe_preamble(header, netlist, folder)
    open_circuit, impedance = model_bench.thevenin(grid, probe_text, folder, "cancel_model_open", vdd)
    signs = tuple(1 if value >= 0 else -1 for value in code)
    near = [(0, 0)] + [pair for pair in model_fit.window(code, signs, half=1) if pair != (0, 0)]
    closed_text = model_bench.closed_preamble(header, netlist, folder)
    transmit, leakage = model_bench.closed_parts(near, closed_text, folder, "cancel_model_closed", vdd)
    element, loop, _ = model_fit.fit_canceller(grid, open_circuit, impedance, closed=(near, transmit, leakage))

    turn = np.exp(1j * np.radians(phase))
    model_t, model_l = model_fit.load_parts(element, loop, [code])
    model_v = model_t[0] + turn * model_l[0]
    index = near.index(tuple(code))
    ac_v = transmit[index] + turn * leakage[index]
    held_v = np.sqrt(2.0 * deck.LOAD_OHM * held_power)
    return abs(model_v) ** 2 / (2.0 * deck.LOAD_OHM), abs(model_v - ac_v) / held_v


class Search(collections.namedtuple("Search", "suppression final held power_off mean_power")):
    """One whole-circuit search; held_suppression is that of the codes held in the last clock."""

    @property
    def held_suppression(self):
        return measure.db_ratio(self.power_off, self.held[-1])


def search(header, netlist, folder, vdd, phase, optimum, name="cancel", sense=1):
    """Whole circuit with the search logic, started 4 LSB from the optimum on each axis.

    sense is the side of the start on both axes (start_code). Runs in
    folder, which holds no other search, and writes the clock by clock
    record beside the run.
    """
    image = deck.logic_image(folder)
    start = [start_code(code, sense) for code in optimum]
    text = (deck.preamble(f"{name} transient", header, netlist, folder) +
            deck.fixture(phase, None, control_source=False) +
            logic(start[0], start[1], STEPS, image) + transient_script(vdd))
    spice.run(text, folder, f"{name}_transient", timeout=spice.TRANSIENT_TIMEOUT)
    time, vo, supply, code_i, code_q = spice.columns(folder / "transient.txt", 4)

    # Tone at the load, clock by clock
    def power(start_time):
        return measure.tone_power(time, vo, deck.F_TX, start_time, start_time + CLOCK, deck.LOAD_OHM)

    power_off = measure.tone_power(time, vo, deck.F_TX, *OFF_WINDOW, deck.LOAD_OHM)
    starts = [SEARCH_START + index * CLOCK for index in range(CLOCKS)]
    powers = [power(start_time) for start_time in starts]
    held = [power(HELD_START + index * CLOCK) for index in range(HELD)]
    suppression = measure.suppression_db(power_off, powers, AVERAGED)
    final = (clock_code(time, code_i, HELD_START + CLOCK), clock_code(time, code_q, HELD_START + CLOCK))
    mean_power = float(np.trapezoid(supply, time) / (time[-1] - time[0])) * vdd

    rows = [f"optimum {optimum[0]} {optimum[1]} start {start[0]} {start[1]} phase {phase:g}",
            f"off {power_off:.4e} W"]
    rows += [f"clock {index} code {clock_code(time, code_i, begin)} {clock_code(time, code_q, begin)} "
             f"power {value:.4e} W" for index, (begin, value) in enumerate(zip(starts, powers))]
    rows += [f"held {index} power {value:.4e} W" for index, value in enumerate(held)]
    (folder / f"{name}_clocks.txt").write_text("\n".join(rows) + "\n")
    return Search(suppression, final, held, power_off, mean_power)


def search_job(arguments):
    """search() from one tuple (header, netlist, folder, vdd, phase, optimum, name, sense), in its own folder."""
    header, netlist, folder, vdd, phase, optimum, name, sense = arguments
    folder.mkdir(parents=True, exist_ok=True)
    return search(header, netlist, folder, vdd, phase, optimum, name, sense)


def main():
    folder, vdd, _, header, netlist = spice.setting()

    # AC trim at every phase, whole circuit at the worst
    phase, optimum, ac_suppression = worst_phase(header, netlist, folder, vdd)
    found = search(header, netlist, folder, vdd, phase, optimum)

    print(f"suppression_db = {found.suppression:.3f}")
    print(f"phase_deg = {phase:.2f}")
    print(f"ac_suppression_db = {ac_suppression:.3f}")
    print(f"power_mw = {found.mean_power * 1e3:.3f}")
    print(f"code_i = {found.final[0]}")
    print(f"code_q = {found.final[1]}")
    print(f"held_suppression_db = {found.held_suppression:.3f}")

    # Model at the held code
    model_power, fit_ratio = model_at(header, netlist, folder, vdd, phase, found.final, found.held[-1])
    print(f"model_error_db = {abs(measure.db_ratio(model_power, found.held[-1])):.3f}")
    print(f"held_fit_ratio = {fit_ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
