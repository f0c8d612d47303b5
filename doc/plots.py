#!/usr/bin/env python3
# ============================================================================
# plots.py    datasheet plots of the model and the corners
# ============================================================================
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "doc"))

import make_results  # noqa: E402
from calib import CalibrationError, engine  # noqa: E402
from make_results import ResultsError  # noqa: E402
from meas import MeasurementError, sndr  # noqa: E402
from model import model_sndr, run_model  # noqa: E402
from model.run_model import ModelError  # noqa: E402

NOMINAL_GAIN = 1.85
NOMINAL_REFERENCE = 0.515 / 0.5
RATIO = 0.5
TONE_NAME = "edge"
SAMPLES = model_sndr.SAMPLES

# the edge-tone record of the model_sndr bench at a corner seed of 0
EDGE_TONE_SEED = model_sndr.record_seed(0, model_sndr.record_name(RATIO, TONE_NAME))

CORNER_ROWS = ("gain", "settling")
FIGURE_SIZE = (6.4, 3.4)
SPECTRUM_SIZE = (6.4, 4.6)
DPI = 100


class PlotError(Exception):
    """An input that cannot give a plot."""


# ----------------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------------
def ideal_decisions(inputs, gain=NOMINAL_GAIN, reference=NOMINAL_REFERENCE, decisions=engine.DECISIONS):
    """Decisions and last residue of the ideal loop x' = G x - (G-1) r y."""
    residue = np.asarray(inputs, dtype=float).copy()
    taken = np.empty((len(residue), decisions))
    for index in range(decisions):
        taken[:, index] = np.where(residue >= 0, 1.0, -1.0)
        if index < decisions - 1:
            residue = gain * residue - (gain - 1) * reference * taken[:, index]
    return taken, residue


def last_ratio(inputs, gain=NOMINAL_GAIN, reference=NOMINAL_REFERENCE, decisions=engine.DECISIONS):
    """a12/a11 = E[x11 y12] / ((G-1) r), the least-squares weight of the last decision."""
    taken, residue = ideal_decisions(inputs, gain, reference, decisions)
    return float(np.mean(residue * taken[:, -1]) / ((gain - 1) * reference))


def nominal_weights(inputs, gain=NOMINAL_GAIN, decisions=engine.DECISIONS):
    """Radix weights (1/G)^(i-1), with the last decision's own ratio."""
    weights = gain ** -np.arange(decisions - 1, dtype=float)
    return np.append(weights, weights[-1] * last_ratio(inputs, gain, decisions=decisions))


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def spectrum_db(record):
    """Windowed power of each bin relative to the largest bin."""
    power = sndr.power_spectrum(np.asarray(record, dtype=float) - np.mean(record))
    return 10 * np.log10(np.maximum(power / power.max(), 1e-30))


def model_spectra(parameters, work):
    frequency, phase = model_sndr.TONES[RATIO][TONE_NAME]
    inputs = model_sndr.tone(frequency, phase, SAMPLES)
    decisions, _ = run_model.run(parameters, inputs, EDGE_TONE_SEED, work)
    weights = {"before": nominal_weights(inputs), "after": engine.calibrate(decisions, RATIO)}
    words = {name: engine.reconstruct(decisions, value) for name, value in weights.items()}
    figures = {name: sndr.sndr_db(record, RATIO) for name, record in words.items()}
    return frequency, weights, words, figures


def plot_spectrum(out, frequency, words, figures):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    bins = np.arange(SAMPLES // 2 + 1) / SAMPLES
    figure, panels = pyplot.subplots(2, 1, sharex=True, figsize=SPECTRUM_SIZE, dpi=DPI)
    for axes, name, label, color in ((panels[0], "before", "nominal weights", "0.35"),
                                        (panels[1], "after", "blind weights", "tab:blue")):
        axes.plot(bins, spectrum_db(words[name]), color=color, linewidth=0.5)
        axes.axvline(RATIO / 2, color="k", linestyle="--", linewidth=0.8)
        axes.text(0.01, -150, f"{label}, in-band SNDR {figures[name]:.1f} dB", fontsize=8)
        axes.set_ylim(-160, 5)
        axes.set_ylabel("dB to tone")
        axes.grid(linewidth=0.3)
    panels[0].text(RATIO / 2 + 0.004, -15, "band edge", fontsize=8)
    panels[1].set_xlim(0, 0.5)
    panels[1].set_xlabel("frequency / f_s")
    panels[0].set_title(f"Loop model at typ, tone at {frequency:g} f_s, {SAMPLES} samples", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    pyplot.close(figure)


def spectrum(args):
    parameters = run_model.read_parameter_file(args.parameters)
    if "seed" in parameters:
        raise PlotError(f"{args.parameters}: the seed is fixed by the plot, not by the file")
    frequency, weights, words, figures = model_spectra(parameters, args.work)
    plot_spectrum(args.out, frequency, words, figures)
    print(f"seed                   = {EDGE_TONE_SEED}")
    print(f"last_ratio_nominal     = {weights['before'][-1] / weights['before'][-2]:.6g}")
    for name in ("before", "after"):
        print(f"sndr_{name}_db{'':<{10 - len(name)}}= {figures[name]:.4f}")
    for index, (nominal, blind) in enumerate(zip(weights["before"], weights["after"]), 1):
        print(f"weight_{index:<3d} nominal {nominal:.9g}  blind {blind:.9g}")
    print(f"wrote {args.out}")


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def corner_values(configuration, values_path):
    """Values of the gain and settling rows at each judged corner, in corner order."""
    corners, rows = make_results.read_configuration(make_results.PRIMARY, configuration)
    found = make_results.read_values(values_path, rows, corners)
    chosen = {}
    for row in rows:
        if row.name not in CORNER_ROWS:
            continue
        entries = [value for _, value in found.get(row.name, [])]
        by_corner = {corner: [value.value for value in entries if value.corner == corner] for corner in row.corners}
        empty = [corner for corner, numbers in by_corner.items() if not numbers]
        if empty:
            raise PlotError(f"{values_path}: row {row.name} has no value at {', '.join(empty)}")
        chosen[row.name] = (row, by_corner)
    missing = [name for name in CORNER_ROWS if name not in chosen]
    if missing:
        raise PlotError(f"{configuration}: no row {', '.join(missing)}")
    return chosen


def plot_corners(out, chosen, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, panels = pyplot.subplots(1, len(CORNER_ROWS), figsize=FIGURE_SIZE, dpi=DPI)
    for axes, name in zip(panels, CORNER_ROWS):
        row, by_corner = chosen[name]
        for place, (corner, numbers) in enumerate(by_corner.items()):
            axes.plot([place] * len(numbers), numbers, "o", color="tab:blue", markersize=4)
        for bar in (row.minimum, row.maximum):
            if bar is not None:
                axes.axhline(bar, color="tab:red", linestyle="--", linewidth=0.8)
        axes.set_xticks(range(len(by_corner)), list(by_corner))
        axes.set_xlim(-0.5, len(by_corner) - 0.5)
        axes.set_title(f"{row.name} ({row.figure})", fontsize=9)
        axes.set_ylabel(row.unit or "V/V")
        axes.grid(linewidth=0.3)
    figure.suptitle(run, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    pyplot.close(figure)


def corners(args):
    if not args.run.strip():
        raise PlotError("--run is empty, name the run that made the values")
    chosen = corner_values(args.configuration, args.values)
    plot_corners(args.out, chosen, args.run.strip())
    for name, (_, by_corner) in chosen.items():
        for corner, numbers in by_corner.items():
            print(f"{name:<9s} {corner:<5s} " + " ".join(f"{number:.6g}" for number in numbers))
    print(f"wrote {args.out}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py", description="Plots of the datasheet.")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("spectrum", help="model spectrum before and after blind calibration")
    one.add_argument("--parameters", required=True, help="loop model parameters, TOML")
    one.add_argument("--work", required=True, help="folder for the model's image and records")
    one.add_argument("--out", required=True, help="PNG to write")

    two = commands.add_parser("corners", help="gain and settling error over the corners")
    two.add_argument("--values", required=True, help="values.csv of signoff run signoff/legato.toml")
    two.add_argument("--configuration", default=os.path.join("signoff", "legato.toml"))
    two.add_argument("--run", required=True, help="the run that made the values")
    two.add_argument("--out", required=True, help="PNG to write")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    inputs = [getattr(args, name) for name in ("parameters", "values", "configuration") if hasattr(args, name)]
    try:
        if any(make_results.same_file(path, args.out) for path in inputs):
            raise PlotError(f"{args.out} is an input of this plot, it is not overwritten")
        if not args.out.endswith(".png"):
            raise PlotError(f"{args.out}: the plot is written as PNG, give a .png name")
        (spectrum if args.command == "spectrum" else corners)(args)
    except (PlotError, ResultsError, ModelError, CalibrationError, MeasurementError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
