#!/usr/bin/env python3
"""The datasheet's curves, drawn from the run folders that `signoff run` or `signoff sim` leaves (spec/BENCH/RUN)."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from datasheet import CORNERS, folder_values, run_folders  # noqa: E402

COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (5.6, 3.4)
OFFSET_LIMIT_PCT = 1.0


def run_folder(spec, bench, corner):
    """The one run of a bench at a corner, with its deck's log."""
    folder = spec / bench / corner
    if run_folders(spec, bench, corner) != [folder] or not (folder / "run.log").is_file():
        raise measure.MeasureError(f"no single run of {bench} with its run.log at {corner} in {spec}")
    return folder


def sample_folders(spec, bench, corner):
    folders = run_folders(spec, bench, corner)
    if folders == [spec / bench / corner]:
        raise measure.MeasureError(f"no mismatch samples of {bench} at {corner} in {spec}")
    return folders


def run_temperature(folder):
    """The temperature of a run, from the .temp line of the header that signoff writes into a deck bench's run.sp, or
    beside a command bench's decks as header.spice."""
    for name in ("run.sp", "header.spice"):
        path = folder / name
        if path.is_file():
            match = re.search(rf"^\.temp\s+({measure.NUMBER})\s*$", path.read_text(), re.MULTILINE | re.IGNORECASE)
            if not match:
                raise measure.MeasureError(f"{path}: no .temp line")
            return float(match[1])
    raise measure.MeasureError(f"{folder} holds neither run.sp nor header.spice")


def read_spectrum(path):
    """(frequency, density) of an ngspice ASCII raw file of two real vectors."""
    try:
        head, separator, body = path.read_text().partition("Values:\n")
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    numbers = np.array([float(word) for index, word in enumerate(body.split()) if index % 3])
    if not separator or "No. Variables: 2" not in head or len(numbers) < 4 or len(numbers) % 2:
        raise measure.MeasureError(f"{path}: not a spectrum of one vector")
    return numbers[0::2], numbers[1::2]


def stamp(figure, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")


def annotate(axes, xlabel, ylabel, title, legend_size=8):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=legend_size)


def save(figure, path, run):
    stamp(figure, run)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def linearity_runs(spec):
    runs = {}
    for corner in CORNERS:
        folder = run_folder(spec, "linearity", corner)
        text = (folder / "run.log").read_text()
        values = measure.read_values(text)
        sweeps = measure.read_sweeps(text)
        if set(sweeps) != {"x_at_1", "x_at_-1", "y_at_1", "y_at_-1"}:
            raise measure.MeasureError(f"{folder}: the linearity sweeps are incomplete")
        runs[corner] = (measure.full_scale_frozen(values), sweeps)
    return runs


def transfer(spec, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (_, sweeps) in linearity_runs(spec).items():
        for name, style in (("x_at_1", "-"), ("x_at_-1", "--")):
            rows = sweeps[name]
            label = corner if name == "x_at_1" else None
            axes.plot(rows[:, 0] * 1e3, rows[:, 1], style, color=COLOURS[corner], marker=".", label=label)
    annotate(axes, "v_x (mV), v_y at +10 mV (solid) and -10 mV (dashed)", "differential output (V)",
          "Transfer, frozen phase 0")
    save(figure, out / "transfer.png", run)


def nonlinearity(spec, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (full_scale, sweeps) in linearity_runs(spec).items():
        for name, style in (("x_at_1", "-"), ("x_at_-1", "--"), ("y_at_1", "-."), ("y_at_-1", ":")):
            rows = sweeps[name]
            line = np.polyval(np.polyfit(rows[:, 0], rows[:, 1], 1), rows[:, 0])
            label = corner if name == "x_at_1" else None
            axes.plot(rows[:, 0] * 1e3, (rows[:, 1] - line) / full_scale * 100, style, color=COLOURS[corner],
                      label=label)
    annotate(axes, "swept input (mV), the other input at +/-10 mV", "deviation from best line (% of FS)",
          "Nonlinearity, each input swept (four sweeps a corner)")
    save(figure, out / "nonlinearity.png", run)


def offset_histogram(spec, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.linspace(-OFFSET_LIMIT_PCT, OFFSET_LIMIT_PCT, 41)
    for corner in CORNERS:
        offsets = np.array([measure.require(folder_values(folder), "offset_pct")[0]
                            for folder in sample_folders(spec, "offset", corner)])
        spread = 3 * offsets.std(ddof=1)
        bound = measure.worst([offsets.mean() - spread, offsets.mean() + spread])
        axes.hist(offsets, bins=bins, histtype="step", color=COLOURS[corner], linewidth=1.5,
                  label=f"{corner}: mean {offsets.mean():+.2f}%, 3 sigma about it to {bound:+.2f}% ({len(offsets)} samples)")
    for limit in (-OFFSET_LIMIT_PCT, OFFSET_LIMIT_PCT):
        axes.axvline(limit, color="0.3", linestyle=":")
    annotate(axes, "offset plus feedthrough (% of full scale)", "samples", "Offset of the mismatch samples, equalized", 7)
    save(figure, out / "offset_histogram.png", run)


def noise_density(spec, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(spec, "noise", corner)
        values = folder_values(folder)
        frequency, density = read_spectrum(folder / "noise_spectrum.raw")
        band_rms = measure.resistor_noise(measure.feedback_resistance(values), run_temperature(folder))
        resistors = band_rms / math.sqrt(measure.NOISE_BAND_HZ)
        total = np.sqrt(density**2 + resistors**2)
        axes.loglog(frequency, total * 1e6, color=COLOURS[corner],
                    label=f"{corner}: {measure.require(values, 'noise_pct')[0]:.3f}% of FS rms, 1 to 100 Hz")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    annotate(axes, "frequency (Hz)", "output noise (uV/sqrt(Hz))", "Output noise density, frozen phase 0, zero input", 7)
    save(figure, out / "noise_density.png", run)


def full_scale_temperature(records, out):
    """Full scale over temperature from the model's records, with R_f at its silicon value, and the onset of
    clipping. The records name the commit of their runs in their document."""
    document = (records.parent / f"{records.name}.md").read_text()
    commit = re.search(r"from the runs of commit (\w+)", document)
    if not commit:
        raise measure.MeasureError(f"{records.parent / records.name}.md names no commit of its runs")
    table = np.genfromtxt(records / "temperature.csv", delimiter=",", names=True, dtype=None, encoding="utf-8")
    if table.size == 0 or not {"corner", "celsius", "full_scale_silicon_v", "clip_onset_v"} <= set(table.dtype.names):
        raise measure.MeasureError(f"{records / 'temperature.csv'} is not a table of the model's records")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = table[table["corner"] == corner]
        if len(rows) < 2:
            raise measure.MeasureError(f"the records hold fewer than two temperatures at {corner}")
        rows = np.sort(rows, order="celsius")
        axes.plot(rows["celsius"], rows["full_scale_silicon_v"], "-o", color=COLOURS[corner], markersize=3,
                  label=f"{corner}: full scale, R_f on silicon")
        axes.plot(rows["celsius"], rows["full_scale_simulated_v"], ":", color=COLOURS[corner])
        axes.plot(rows["celsius"], rows["clip_onset_v"], "--", color=COLOURS[corner])
    axes.set_ylim(bottom=0)
    annotate(axes, "temperature (C)", "differential output (V)",
             "Full scale (dotted: as simulated) and clipping onset (dashed)", 7)
    save(figure, out / "full_scale_temperature.png", f"model records, make records on commit {commit[1]}")


PLOTS = {"transfer": transfer, "nonlinearity": nonlinearity, "offset_histogram": offset_histogram,
         "noise_density": noise_density}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run, such as build/signoff/detector/spec")
    parser.add_argument("--run", required=True, help="what made the runs, printed on every plot")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--records", type=Path, help="the folder of the model's records, such as doc/model_records")
    parser.add_argument("--only", nargs="+", default=list(PLOTS), metavar="PLOT", help=", ".join(PLOTS))
    options = parser.parse_args(arguments)
    unknown = set(options.only) - set(PLOTS)
    if unknown:
        raise measure.MeasureError(f"no plot named {', '.join(sorted(unknown))}")
    options.out.mkdir(parents=True, exist_ok=True)
    for name in options.only:
        PLOTS[name](options.spec, options.out, options.run)
        print(f"plots: {options.out / name}.png")
    if options.records:
        full_scale_temperature(options.records, options.out)
        print(f"plots: {options.out / 'full_scale_temperature'}.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"plots: {error}")
