# ----------------------------------------------------------------------------
# rank.py    Detector and comparator ranking of residual steps
# ----------------------------------------------------------------------------

import sys

import numpy as np

from becanto import deck, ranking, spice, trim

EDGE = 100e-12
NOISE_START = 1e5
NOISE_STOP = 2e10
NOISE_POINTS = 20
PROBE_HERTZ = 1e6
LOAD_CMP = "5f"

# det falls as the residual grows
DET_SIGN = -1


# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def fixture(code, vdd, sigma_amps=None):
    """The front end with a stepped antenna tone, coupler port terminated.

    With sigma_amps unset every control is static (az closed, low range)
    for the operating point, .noise and AC; otherwise az, strobe and the
    range follow the search's timing and the decision noise enters det.
    """
    static = sigma_amps is None
    lines = [
        "vdd   vdd   0     {vdd}",
        "vss   vss   0     0",
        f"iref  vdd   iref  {deck.IREF:g}",
        "rref  vdd   iref  1meg",
        "",
        "* antenna tone, level steps at zero crossings",
        "vlevel level 0    " + ("dc 0" if static else pwl(ranking.level_pwl())),
        "rlevel level 0    1meg",
        f"btone tone  0     v = v(level) * sin(2 * pi * {deck.F_TX:g} * time)",
        "vant  ant   tone  dc 0 ac 1",
        f"rant  ant   rfin  {deck.PORT_OHM:g}",
        "",
        "* coupler port terminated, mixer load",
        f"rtx   txin  0     {deck.PORT_OHM:g}",
        f"rload outp  outn  {deck.LOAD_OHM:g}",
        f"ccmp  cmp   0     {LOAD_CMP}",
        "",
        "* trimmed code",
    ]
    for name, level in zip(deck.CONTROLS, deck.code_levels(*code)):
        lines.append(f"v{name:<5} {name:<6} 0 {'{vdd}' if level else '0'}")

    lines.append("")
    lines.append("* comparator phases and range")
    if static:
        lines += ["vaz    az     0 {vdd}",
                  "vstb   strobe 0 0",
                  "vrng   rng    0 0"]
    else:
        step, hold = ranking.STEP, ranking.HOLD
        lines += [f"vaz    az     0 pulse({{vdd}} 0 {hold:g} {EDGE:g} {EDGE:g} "
                  f"{step - hold - EDGE:g} {step:g})",
                  f"vstb   strobe 0 pulse(0 {{vdd}} {step:g} {EDGE:g} {EDGE:g} "
                  f"{step - ranking.CHANGE - EDGE:g} {step:g})",
                  "vrng   rng    0 " + pwl([(time, level * vdd) for time, level in ranking.range_pwl()])]
    lines += ["vden   den    0 {vdd}", ""]

    lines.append("xfe rfin txin outp outn iref " + " ".join(deck.CONTROLS) +
                 " az strobe rng den cmp vdd vss frontend")
    lines.append("")
    lines.append("* decision noise, one draw a step, 1 ns after each level change")
    if static:
        lines.append("inoise xfe.det 0 dc 0 ac 0")
    else:
        delay = ranking.CHANGE + 1e-9
        lines.append(f"inoise xfe.det 0 dc 0 trrandom(2 {ranking.STEP:g} {delay:g} {sigma_amps:.6g} 0)")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Noise, det resistance and preamplifier gain
# ----------------------------------------------------------------------------

def noise_script(vdd):
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}"
    lines = [".control", "set num_threads=1",
             "op",
             "let offset = v(xfe.xcmp.sample) - v(xfe.xcmp.ref)",
             "echo row offset $&offset"]
    plot = 1
    for tag, level in (("low", 0), ("high", vdd)):
        lines.append(f"alter vrng dc = {level:g}")
        for node, name in (("v(xfe.det)", "det"), ("v(xfe.xcmp.sample, xfe.xcmp.ref)", "stored")):
            lines += [f"noise {node} vant {sweep}",
                      f"setplot noise{plot}",
                      f"wrdata noise_{name}_{tag}.txt onoise_spectrum"]
            plot += 2
    lines += ["alter vant acmag = 0", "alter inoise acmag = 1"]
    for tag, level in (("low", 0), ("high", vdd)):
        lines += [f"alter vrng dc = {level:g}",
                  f"ac lin 1 {PROBE_HERTZ:g} {PROBE_HERTZ:g}",
                  "let ohm = mag(v(xfe.det))",
                  f"echo row ohm_{tag} $&ohm"]
    lines += ["alter vrng dc = 0",
              "alter vaz dc = 0",
              f"ac lin 1 {PROBE_HERTZ:g} {PROBE_HERTZ:g}",
              "let gain = mag((v(xfe.xcmp.outp) - v(xfe.xcmp.outn)) / v(xfe.det))",
              "echo row gain $&gain"]
    return "\n".join(lines + [".endc", ".end", ""])


def noise_figures(text, folder):
    rows = spice.values(text, "row")
    found = {}
    for key in ("offset", "ohm_low", "ohm_high", "gain"):
        if len(rows.get(key, [])) != 1:
            raise spice.SpiceError(f"rank noise: row {key} missing")
        found[key] = rows[key][0]
    for tag in ("low", "high"):
        freq, det = spice.columns(folder / f"noise_det_{tag}.txt", 1)
        freq_stored, stored = spice.columns(folder / f"noise_stored_{tag}.txt", 1)
        if not np.array_equal(freq, freq_stored):
            raise spice.SpiceError("rank noise: spectra on different grids")
        found[f"sigma_{tag}"] = ranking.decision_sigma(freq, det, stored)
        found[f"detector_{tag}"] = ranking.decision_sigma(freq, det, 0 * stored)
        found[f"stored_{tag}"] = ranking.decision_sigma(freq, 0 * det, stored) / np.sqrt(2.0)
    return found


# ----------------------------------------------------------------------------
# Ranking transient
# ----------------------------------------------------------------------------

def transient_script(stop, largest):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "option method=gear",
        f"tran {largest:g} {stop:g} 0 {largest:g}",
        "let spread = v(xfe.xcmp.outp) - v(xfe.xcmp.outn)",
        "wrdata ranking.txt v(cmp) spread v(xfe.det)",
        ".endc", ".end", ""])


def main(largest=20e-12):
    folder, vdd, _, header, netlist = spice.setting()

    # AC trim of the nominal leakage
    text = trim.phase_netlist(header, netlist, folder, deck.CANCEL_PHASE_DEG)
    code, _ = trim.trim(trim.evaluator(text, folder, "rank_trim", vdd))

    # Decision noise at that code
    text = deck.preamble("rank noise", header, netlist, folder) + fixture(code, vdd) + noise_script(vdd)
    figures = noise_figures(spice.run(text, folder, "rank_noise"), folder)
    amps = max(ranking.source_sigma(figures[f"sigma_{tag}"], figures[f"ohm_{tag}"])
               for tag in ("low", "high"))

    # Ranking transient
    text = (deck.preamble("rank transient", header, netlist, folder) + fixture(code, vdd, amps) +
            transient_script(ranking.stop_time(), largest))
    spice.run(text, folder, "rank_transient", timeout=spice.TRANSIENT_TIMEOUT)
    time, cmp, spread, det = spice.columns(folder / "ranking.txt", 3)
    judged = ranking.comparisons()
    errors, margin, rows = ranking.read(time, cmp, spread, det, vdd, judged, DET_SIGN)

    log = [f"code {code[0]} {code[1]}",
           f"noise uV: low {figures['sigma_low'] * 1e6:.1f} (detector {figures['detector_low'] * 1e6:.1f}, "
           f"stored {figures['stored_low'] * 1e6:.1f}), high {figures['sigma_high'] * 1e6:.1f} "
           f"(detector {figures['detector_high'] * 1e6:.1f}, stored {figures['stored_high'] * 1e6:.1f})",
           f"det ohm: low {figures['ohm_low']:.1f}, high {figures['ohm_high']:.1f}; "
           f"source {amps * 1e9:.2f} nA rms; preamplifier gain {figures['gain']:.2f}"]
    log += [f"comparison {row['comparison'].index:3d} {row['comparison'].kind:5s} "
            f"direction {row['comparison'].direction:+d} wrong {int(row['wrong'])} "
            f"margin {row['margin'] * 1e3:8.3f} mV step {row['step'] * 1e3:8.3f} mV" for row in rows]
    (folder / "rank_decisions.txt").write_text("\n".join(log) + "\n")

    print(f"errors = {errors[ranking.LOW]}")
    print(f"errors_high = {errors[ranking.HIGH]}")
    print(f"errors_drop = {errors[ranking.LARGE]}")
    print(f"margin_mv = {margin * 1e3:.4f}")
    ranges = {ranking.LOW: figures["sigma_low"], ranking.HIGH: figures["sigma_high"]}
    print(f"margin_sigma = {ranking.margin_sigma(rows, figures['gain'], ranges):.3f}")
    print(f"sigma_uv = {figures['sigma_low'] * 1e6:.2f}")
    print(f"sigma_high_uv = {figures['sigma_high'] * 1e6:.2f}")
    print(f"step_low_mv = {ranking.least_step(rows, ranking.LOW) * 1e3:.4f}")
    print(f"step_high_mv = {ranking.least_step(rows, ranking.HIGH) * 1e3:.4f}")
    print(f"preamp_gain = {figures['gain']:.3f}")
    print(f"offset_mv = {figures['offset'] * 1e3:.4f}")
    print(f"code_i = {code[0]}")
    print(f"code_q = {code[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
