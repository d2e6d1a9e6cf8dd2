# ----------------------------------------------------------------------------
# model.py    Block fit of the model and the search from reset
# ----------------------------------------------------------------------------

import concurrent.futures
import pathlib
import subprocess
import sys

import numpy as np

from becanto import deck, measure, model_fit, ranking, spice, trim
from benches import rank

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "search.sv", ROOT / "model" / "frontend_model.sv", ROOT / "benches" / "model_search.sv"]

# Search grid, as the bench in Icarus runs it
AMPLITUDES = [float(value) for value in range(-6, 7)]
PHASES = [float(value) for value in range(360)]
NOMINAL_DB = 0.0

# Icarus guards, well beyond a normal run
COMPILE_TIMEOUT = 300
SEARCH_TIMEOUT = 3600

# Model against its own fit in Python, relative to the leakage
AGREEMENT = 1e-6


# ----------------------------------------------------------------------------
# Code pairs
# ----------------------------------------------------------------------------
# The canceller is fitted on sixteen code pairs drawn in each sign quadrant,
# which mix the bits more than a regular grid does, code (0, 0) and every
# bit alone on each axis in both signs; then again with a window of codes
# around the nominal trim of each quadrant added.

DRAWN = 16
CODE_SEED = 1
CHECK_CODES = ((0, 0), (63, 63), (-63, 13), (25, -40), (7, 0), (-1, -1), (1, 63), (40, -63))


def grid_codes():
    draw = np.random.default_rng(CODE_SEED)
    pairs = [(0, 0)]
    for s_i, s_q in model_fit.QUADRANTS:
        magnitudes = draw.integers(1, deck.FULL_SCALE + 1, size=(DRAWN, 2))
        pairs += [(s_i * int(i), s_q * int(q)) for i, q in magnitudes]
    for sign in (1, -1):
        for k in range(deck.BITS):
            pairs += [(sign * 2 ** k, 0), (0, sign * 2 ** k)]
    return pairs


def loop_codes():
    """Code pairs with L3 closed on the grid: the corners of each quadrant."""
    pairs = [(0, 0)]
    for s_i, s_q in model_fit.QUADRANTS:
        pairs += [(s_i * i, s_q * q) for i in (1, 63) for q in (1, 63)]
    return pairs


# ----------------------------------------------------------------------------
# Canceller alone, primary open
# ----------------------------------------------------------------------------
# A test current between cn and cp, inside the top level, gives the
# canceller's impedance at the L3 terminals; with the coupler alone the
# same terminals give its open-circuit voltage.

def probe_preamble(header, netlist, folder):
    top = pathlib.Path(folder) / "frontend_probe.spice"
    top.write_text(deck.frontend(primary_open=True).replace(
        ".ends frontend", "iprobe cn cp dc 0 ac 0\n.ends frontend"))
    extra = [f".include {path}" for path in deck.schematics_missing(netlist)]
    return "\n".join(["model canceller, primary open", f".include {header}", f".include {netlist}",
                      *extra, f".include {top}", ""]) + deck.fixture(0.0, deck.code_levels(0, 0))


def thevenin_script(pairs, vdd):
    lines = [".control", "set num_threads=1", "alter vant acmag = 0"]
    for index, (code_i, code_q) in enumerate(pairs):
        for name, level in zip(deck.CONTROLS, deck.code_levels(code_i, code_q)):
            lines.append(f"alter v{name} dc = {level * vdd:g}")
        for tag, tx, probe in (("open", deck.TX_EMF, 0), ("impedance", 0, 1)):
            lines += [f"alter vtx acmag = {tx:.6g}",
                      f"alter i.xfe.iprobe acmag = {probe}",
                      f"ac lin 1 {deck.F_TX:g} {deck.F_TX:g}",
                      "let vp = v(xfe.cp) - v(xfe.cn)",
                      "let re = real(vp)",
                      "let im = imag(vp)",
                      f"echo {tag} {index} $&re $&im",
                      "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def thevenin(pairs, text, folder, name, vdd):
    """Open-circuit voltage and impedance of the canceller at (cp, cn) per code pair."""
    out = spice.run(text + thevenin_script(pairs, vdd), folder, name)
    found = {}
    for tag in ("open", "impedance"):
        rows = spice.values(out, tag)
        values = []
        for index in range(len(pairs)):
            row = rows.get(str(index))
            if row is None or len(row) != 2:
                raise spice.SpiceError(f"{name}: no {tag} phasor printed for code pair {pairs[index]}")
            values.append(complex(*row))
        found[tag] = np.array(values)
    return found["open"], found["impedance"]


# ----------------------------------------------------------------------------
# Whole front end, L3 closed
# ----------------------------------------------------------------------------

def closed_preamble(header, netlist, folder):
    return deck.preamble("model front end", header, netlist, folder) + deck.fixture(0.0, deck.code_levels(0, 0))


def drain_script():
    """Leakage-only load and drain phasors at code (0, 0)."""
    return "\n".join([
        ".control", "set num_threads=1",
        "alter vtx acmag = 0",
        f"ac lin 1 {deck.F_TX:g} {deck.F_TX:g}",
        "let vo = v(outp) - v(outn)",
        "let vd = v(xfe.dp) - v(xfe.dn)",
        "let lr = real(vo)", "let li = imag(vo)",
        "let dr = real(vd)", "let di = imag(vd)",
        "echo drain load $&lr $&li",
        "echo drain drains $&dr $&di",
        ".endc", ".end", ""])


def drain_phasors(text, folder):
    rows = spice.values(spice.run(text + drain_script(), folder, "model_drain"), "drain")
    for key in ("load", "drains"):
        if len(rows.get(key, [])) != 2:
            raise spice.SpiceError(f"model_drain: no {key} phasor printed")
    return complex(*rows["load"]), complex(*rows["drains"])


def closed_parts(pairs, text, folder, name, vdd):
    transmit, leakage = trim.parts(pairs, text, folder, name, vdd)
    return np.array(transmit), np.array(leakage)


# ----------------------------------------------------------------------------
# Detector transfer and comparator offset
# ----------------------------------------------------------------------------
# One transient a range, codes at (0, 0) and the coupler terminated. First
# eight comparisons at a steady tone, each with a known det step made by a
# current into det between hold and strobe, after one comparison to settle;
# then the tone climbs from -50 to -15 dBm in 2.5 dB steps of 20 ns.

STEP, HOLD, CHANGE, EDGE = ranking.STEP, ranking.HOLD, ranking.CHANGE, 100e-12
OFFSET_TONE_DBM = {0: -45.0, 1: -27.0}
OFFSET_STEPS_MV = (8.0, -8.0, 2.0, -2.0, 0.5, -0.5, 0.15, -0.15)
DET_OHM = 2.7e3
STAIR_DBM = tuple(-50.0 + 2.5 * index for index in range(15))
STAIR_START = (len(OFFSET_STEPS_MV) + 1) * STEP
STAIR_STEP = 20e-9
STOP = STAIR_START + len(STAIR_DBM) * STAIR_STEP
# det is read over eight periods of 1.95 GHz ending this long before each change
READ_PERIODS = 8
READ_MARGIN = 0.3e-9


def detector_fixture(level, vdd):
    emf = [ranking.peak_volts(OFFSET_TONE_DBM[level])]
    points = [(0.0, emf[0])]
    for index, dbm in enumerate(STAIR_DBM):
        change = STAIR_START + index * STAIR_STEP
        points += [(change, points[-1][1]), (change + EDGE, ranking.peak_volts(dbm))]

    amps = [(0.0, 0.0)]
    total = 0.0
    for index, step in enumerate(OFFSET_STEPS_MV, 1):
        change = index * STEP + CHANGE
        amps.append((change, total))
        total += step * 1e-3 / DET_OHM
        amps.append((change + EDGE, total))
        if index % 2 == 0 and abs(total) > 1e-15:
            raise ValueError("the det steps must return to zero in pairs")

    lines = [
        "vdd   vdd   0     {vdd}",
        "vss   vss   0     0",
        f"iref  vdd   iref  {deck.IREF:g}",
        "rref  vdd   iref  1meg",
        "",
        "* antenna tone, level steps at zero crossings",
        "vlevel level 0    " + rank.pwl(points),
        "rlevel level 0    1meg",
        f"btone tone  0     v = v(level) * sin(2 * pi * {deck.F_TX:g} * time)",
        "vant  ant   tone  dc 0",
        f"rant  ant   rfin  {deck.PORT_OHM:g}",
        f"rtx   txin  0     {deck.PORT_OHM:g}",
        f"rload outp  outn  {deck.LOAD_OHM:g}",
        f"ccmp  cmp   0     {rank.LOAD_CMP}",
        "",
    ]
    for name, value in zip(deck.CONTROLS, deck.code_levels(0, 0)):
        lines.append(f"v{name:<5} {name:<6} 0 {'{vdd}' if value else '0'}")
    lines += [f"vaz    az     0 pulse({{vdd}} 0 {HOLD:g} {EDGE:g} {EDGE:g} {STEP - HOLD - EDGE:g} {STEP:g})",
              f"vstb   strobe 0 pulse(0 {{vdd}} {STEP:g} {EDGE:g} {EDGE:g} {STEP - CHANGE - EDGE:g} {STEP:g})",
              f"vrng   rng    0 {'{vdd}' if level else '0'}",
              "vden   den    0 {vdd}",
              "",
              "xfe rfin txin outp outn iref " + " ".join(deck.CONTROLS) + " az strobe rng den cmp vdd vss frontend",
              "",
              "* known det steps",
              "istep 0 xfe.det " + rank.pwl(amps)]
    return "\n".join(lines) + "\n"


def detector_script(level):
    return "\n".join([
        ".control", "set num_threads=1",
        "option method=gear",
        f"tran 20p {STOP:g} 0 20p",
        "let vd = v(xfe.dp) - v(xfe.dn)",
        f"wrdata detector_{level}.txt v(cmp) v(xfe.det) vd",
        ".endc", ".end", ""])


def detector_run(level, header, netlist, folder, vdd):
    text = (deck.preamble(f"model detector, range {level}", header, netlist, folder) +
            detector_fixture(level, vdd) + detector_script(level))
    spice.run(text, folder, f"model_detector_{level}", timeout=spice.TRANSIENT_TIMEOUT)
    return spice.columns(pathlib.Path(folder) / f"detector_{level}.txt", 3)


def read_detector(waves, vdd):
    """det at each stair level, drain amplitude of each, and the offset decisions."""
    time, cmp, det, drains = waves
    period = 1.0 / deck.F_TX
    levels, amplitudes = [], []
    for index in range(len(STAIR_DBM)):
        stop = STAIR_START + (index + 1) * STAIR_STEP - READ_MARGIN
        start = stop - READ_PERIODS * period
        grid = np.linspace(start, stop, 16 * READ_PERIODS + 1)
        levels.append(float(np.mean(np.interp(grid[:-1], time, det))))
        amplitudes.append(abs(measure.tone_phasor(time, drains, deck.F_TX, start, stop)))

    steps, decisions = [], []
    for index in range(1, len(OFFSET_STEPS_MV) + 1):
        hold, strobe = index * STEP + HOLD, (index + 1) * STEP
        before = ranking.BEFORE
        steps.append(float(np.interp(strobe - before, time, det) - np.interp(hold - before, time, det)))
        value = float(np.interp(strobe + ranking.DECIDE, time, cmp))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise model_fit.ModelError(f"comparison {index} left cmp at {value:.3f} V")
        decisions.append(int(value > 0.5 * vdd))
    return np.array(levels), np.array(amplitudes), steps, decisions


# ----------------------------------------------------------------------------
# Search in Icarus
# ----------------------------------------------------------------------------

def run_searches(folder, parameters):
    image = pathlib.Path(folder) / "model_search.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_search", "-o", str(image),
                        *map(str, SOURCES)], check=True, capture_output=True, text=True,
                       timeout=COMPILE_TIMEOUT)
        done = subprocess.run(["vvp", "-n", image.name, f"+parameters={parameters.name}", "+check"],
                              cwd=folder, capture_output=True, text=True, timeout=SEARCH_TIMEOUT,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise model_fit.ModelError(f"Icarus ran past its time-out: {error.cmd[0]}") from error
    except subprocess.CalledProcessError as error:
        raise model_fit.ModelError(f"iverilog failed: {error.stderr.strip()}") from error
    (pathlib.Path(folder) / "model_search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "FATAL" in done.stderr:
        raise model_fit.ModelError(f"vvp failed (exit code {done.returncode}); see model_search.log")
    return done.stdout


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder, vdd, _, header, netlist = spice.setting()
    probe_text = probe_preamble(header, netlist, folder)
    closed_text = closed_preamble(header, netlist, folder)
    log = []

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        # Canceller on the grid, and the loop at its corners
        grid = grid_codes()
        corners = loop_codes()
        opened = pool.submit(thevenin, grid, probe_text, folder, "model_grid_open", vdd)
        closed = pool.submit(closed_parts, corners, closed_text, folder, "model_grid_closed", vdd)
        open_circuit, impedance = opened.result()
        transmit, leakage = closed.result()
        load, drains = drain_phasors(closed_text, folder)

        element, _, rms = model_fit.fit_canceller(grid, open_circuit, impedance)
        loop = model_fit.fit_loop(*model_fit.canceller_thevenin(element, corners), transmit, leakage)
        reference = abs(leakage[corners.index((0, 0))])
        log.append(f"grid fit: {len(grid)} code pairs, rms {100 * rms:.3f}% of the largest value")

        # Windows about the nominal trim of each quadrant: the inner 3 x 3
        # codes join the fit, and the 5 x 5 judge it
        inner, outer, centres = {}, {}, {}
        for signs in model_fit.QUADRANTS:
            phase = model_fit.bisector_phase(element, loop, signs)
            centre = centres[signs] = model_fit.model_optimum(element, loop, phase, signs)
            inner[signs] = (phase, model_fit.window(centre, signs, half=1))
            outer[signs] = (phase, model_fit.window(centre, signs, half=2))
        near, judged = model_fit.window_pairs(inner), model_fit.window_pairs(outer)
        opened = pool.submit(thevenin, near, probe_text, folder, "model_near_open", vdd)
        closed = pool.submit(closed_parts, judged, closed_text, folder, "model_near_closed", vdd)
        near_open, near_impedance = opened.result()
        judged_transmit, judged_leakage = closed.result()
        chosen = [judged.index(pair) for pair in near]

        element, loop, rms = model_fit.fit_canceller(
            grid + near, np.concatenate([open_circuit, near_open]), np.concatenate([impedance, near_impedance]),
            closed=(near, judged_transmit[chosen], judged_leakage[chosen]), start=element)
        error_pct = model_fit.window_error_pct(element, loop, outer, judged, judged_transmit, judged_leakage,
                                               reference)
        np.savez(folder / "model_phasors.npz", grid=grid, open_circuit=open_circuit, impedance=impedance,
                 corners=corners, transmit=transmit, leakage=leakage, near=near, near_open=near_open,
                 near_impedance=near_impedance, judged=judged, judged_transmit=judged_transmit,
                 judged_leakage=judged_leakage, reference=reference,
                 phases=[outer[signs][0] for signs in model_fit.QUADRANTS],
                 centres=[centres[signs] for signs in model_fit.QUADRANTS])
        log.append(f"final fit: rms {100 * rms:.3f}%")
        for signs, (phase, pairs) in outer.items():
            single = model_fit.window_error_pct(element, loop, {signs: (phase, pairs)}, judged,
                                                judged_transmit, judged_leakage, reference)
            log.append(f"window {signs} phase {phase:.2f} centre {centres[signs]} error {single:.3f}%")

        # Detector and comparator
        runs = {level: pool.submit(detector_run, level, header, netlist, folder, vdd) for level in (0, 1)}
        waves = {level: runs[level].result() for level in (0, 1)}

    noise_text = deck.preamble("model noise", header, netlist, folder) + rank.fixture((0, 0), vdd) + rank.noise_script(vdd)
    noise = rank.noise_figures(spice.run(noise_text, folder, "model_noise"), folder)

    drain_per_load = abs(drains) / abs(load)
    drain_per_emf = abs(drains) / deck.LEAK_EMF
    values = dict(element)
    for name in model_fit.LOOP:
        values[f"{name}_re"], values[f"{name}_im"] = loop[name].real, loop[name].imag
    values["drain_per_load"] = drain_per_load
    offsets = []
    for level in (0, 1):
        det, drain_wave, steps, decisions = read_detector(waves[level], vdd)
        drain = drain_per_emf * np.array([ranking.peak_volts(dbm) for dbm in STAIR_DBM])
        law = model_fit.fit_detector(drain, det)
        for name, value in zip(model_fit.DETECTOR, law):
            values[f"{name}_{level}"] = value
        miss = np.max(np.abs(model_fit.detector_law(law, drain) - det))
        offsets.append(model_fit.offset_from_decisions(steps, decisions))
        log.append(f"range {level}: law {law}, worst miss {miss * 1e3:.3f} mV, "
                   f"offset {offsets[-1] * 1e3:.3f} mV from steps {[round(s * 1e3, 3) for s in steps]} "
                   f"decisions {decisions}")
        log += [f"  {dbm:6.1f} dBm drain {a:.4e} V (transient {t:.4e} V) det {d:.5f} V"
                for dbm, a, t, d in zip(STAIR_DBM, drain, drain_wave, det)]
    values["cmp_offset"] = float(np.mean(offsets))
    values["cmp_sigma_0"], values["cmp_sigma_1"] = noise["sigma_low"], noise["sigma_high"]

    parameters = folder / "model_parameters.txt"
    model_fit.write_parameters(parameters, values)

    # Search from reset over the grid
    text = run_searches(folder, parameters)
    model_fit.check_agreement(text, element, loop, CHECK_CODES, reference * AGREEMENT)
    rows = model_fit.parse_searches(text, AMPLITUDES, PHASES)
    worst = model_fit.worst_search(rows)
    nominal = model_fit.worst_search(rows, NOMINAL_DB)
    (folder / "model_fit.txt").write_text("\n".join(log) + "\n")

    print(f"suppression_db = {worst[2]:.3f}")
    print(f"nominal_db = {nominal[2]:.3f}")
    print(f"fit_error_pct = {error_pct:.3f}")
    print(f"worst_amplitude_db = {worst[0]:.0f}")
    print(f"worst_phase_deg = {worst[1]:.0f}")
    print(f"worst_code_i = {worst[3]}")
    print(f"worst_code_q = {worst[4]}")
    print(f"nominal_phase_deg = {nominal[1]:.0f}")
    print(f"offset_mv = {values['cmp_offset'] * 1e3:.4f}")
    print(f"sigma_uv = {noise['sigma_low'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
