# ----------------------------------------------------------------------------
# plot_curves.py    Datasheet curves from bench run folders
# ----------------------------------------------------------------------------
# Run as: python3 doc/plot_curves.py (make plots). Every input must exist, so
# a curve is never drawn from a partial run.

import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CLOCK_NS = 20.0
SIZE = (6.0, 3.6)


class PlotError(RuntimeError):
    pass


def read_table(path):
    """Numeric rows of a whitespace table, comment lines skipped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        try:
            rows.append([float(value) for value in line.split()])
        except ValueError as error:
            raise PlotError(f"{path}: unparsed row: {line}") from error
    if not rows or len({len(row) for row in rows}) != 1:
        raise PlotError(f"{path}: no rows, or rows of unequal length")
    return rows


def read_clocks(path):
    """Power off the canceller and the power of each search clock, in watts."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    off, powers = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["off"]:
            off = float(words[1])
        elif words[:1] == ["clock"]:
            powers.append(float(words[words.index("power") + 1]))
    if off is None or not powers:
        raise PlotError(f"{path}: no off power or no clock rows")
    if min([off] + powers) <= 0:
        raise PlotError(f"{path}: a power is not positive")
    return off, powers


# ----------------------------------------------------------------------------
# Gain, noise figure and S11
# ----------------------------------------------------------------------------

def plot_small_signal(source, target):
    rows = read_table(source)
    ghz = [row[0] / 1e9 for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    upper.plot(ghz, [row[1] for row in rows], label="gain, trimmed code")
    upper.plot(ghz, [row[4] for row in rows], "--", label="gain, primary open")
    upper.plot(ghz, [row[3] for row in rows], label="NF, trimmed code")
    upper.plot(ghz, [row[6] for row in rows], "--", label="NF, primary open")
    upper.set_ylabel("dB")
    upper.legend(fontsize=7)
    lower.plot(ghz, [row[2] for row in rows], label="S11, trimmed code")
    lower.plot(ghz, [row[5] for row in rows], "--", label="S11, primary open")
    lower.set_ylabel("dB")
    lower.set_xlabel("frequency (GHz)")
    lower.legend(fontsize=7)
    for axes in (upper, lower):
        axes.axvspan(2.11, 2.17, color="0.9")
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Suppression through the whole-circuit search
# ----------------------------------------------------------------------------

def plot_search(folder, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        off, powers = read_clocks(pathlib.Path(folder) / corner / "cancel_clocks.txt")
        suppression = [10 * math.log10(off / power) for power in powers]
        axes.plot([index * CLOCK_NS for index in range(len(powers))], suppression, marker=".", label=corner)
    axes.axhline(18.0, color="k", linewidth=0.6, linestyle=":")
    axes.set_xlabel("time from the search start (ns)")
    axes.set_ylabel("suppression (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Model search over phase and amplitude
# ----------------------------------------------------------------------------

def read_searches(path):
    """{(amplitude_db, phase_deg): suppression_db} from the search lines of a model run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] != ["search"]:
            continue
        try:
            found[(float(words[1]), int(words[2]))] = float(words[3])
        except (IndexError, ValueError) as error:
            raise PlotError(f"{path}: unparsed search line: {line}") from error
    if not found:
        raise PlotError(f"{path}: no search lines")
    return found


def plot_model(path, target):
    found = read_searches(path)
    amplitudes = sorted({amplitude for amplitude, _ in found})
    phases = sorted({phase for _, phase in found})
    grid = [[found.get((amplitude, phase), math.nan) for phase in phases] for amplitude in amplitudes]
    figure, axes = plt.subplots(figsize=SIZE)
    image = axes.imshow(grid, aspect="auto", origin="lower", cmap="viridis", vmin=0, vmax=40,
                        extent=(phases[0] - 0.5, phases[-1] + 0.5, amplitudes[0] - 0.5, amplitudes[-1] + 0.5))
    axes.contour(phases, amplitudes, grid, levels=[19.0], colors="w", linewidths=0.8)
    figure.colorbar(image, ax=axes, label="suppression (dB)")
    axes.set_xlabel("leakage phase (deg)")
    axes.set_ylabel("leakage over -23 dBm (dB)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 4:
        sys.exit("usage: plot_curves.py CURVES_TXT CANCEL_FOLDER MODEL_LOG OUT_FOLDER")
    curves, cancel, model, out = arguments
    out = pathlib.Path(out)
    try:
        plot_small_signal(curves, out / "small_signal.png")
        plot_search(cancel, out / "search.png")
        plot_model(model, out / "model_search.png")
    except PlotError as error:
        sys.exit(f"plot_curves: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
