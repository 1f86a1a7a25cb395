#!/usr/bin/env python3
"""Writes the datasheet's tables of characteristics from the run folders of one sign-off run (spec/BENCH/RUN)."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
START = "<!-- characteristics: written by scripts/datasheet.py -->"
END = "<!-- end of characteristics -->"

# label, unit, figures (bench.figure), statistic, source, digits
CHARACTERISTICS = [
    ("full scale, +10/+10 mV, equalized", "V", "function.full_scale_v", "value", "extracted core", 3),
    ("quadrant error at +/-10 mV", "% of FS", "function.quadrant_error_pct", "value", "extracted core", 2),
    ("nonlinearity, each input over +/-10 mV", "% of FS", "linearity.nonlinearity_pct", "value", "extracted core", 2),
    ("offset plus feedthrough, 3 sigma", "% of FS", "offset.offset_pct", "3sigma", "extracted core", 2),
    ("chopped OTA remainder, 3 sigma", "% of FS", "offset.ota_remainder_pct", "3sigma", "extracted core", 2),
    ("gate chopper current times R_f, 3 sigma", "% of FS", "offset.chopper_current_pct", "3sigma", "extracted core",
     2),
    ("offset with R_f at its silicon value, 3 sigma", "% of FS", "offset.offset_silicon_pct", "3sigma",
     "extracted core", 2),
    ("offset predicted by the model, 3 sigma", "% of FS", "model.offset_3sigma_pct", "value", "model", 2),
    ("output common mode from vcm, 3 sigma", "mV", "offset.cm_out_mv", "3sigma", "extracted core", 1),
    ("raw offset, frozen phase 0 at zero input, sigma", "% of FS", "testmode.raw_offset_pct", "sigma",
     "extracted core", 2),
    ("equalization ratio, raw sigma over equalized sigma", "ratio", ("testmode.raw_offset_pct", "offset.offset_pct"),
     "sigma ratio", "extracted core", 1),
    ("test mode, four frozen phases less equalized, worst sample", "% of FS", "testmode.testmode_error_pct",
     "worst", "extracted core", 2),
    ("output noise 1 to 100 Hz, frozen phase 0", "% of FS rms", "noise.noise_pct", "value", "extracted core", 3),
    ("output noise 1 to 100 Hz, equalized estimate", "% of FS rms", "noise.noise_equalized_pct", "value",
     "extracted core", 3),
    ("output ripple at +10/+10 mV, peak to peak", "mV", "function.ripple_full_mv", "value", "extracted core", 2),
    ("output ripple at +10/+10 mV, peak to peak", "% of FS", "function.ripple_full_pct", "value", "extracted core",
     2),
    ("output ripple at zero input, peak to peak, largest sample", "mV", "offset.ripple_zero_mv", "worst",
     "extracted core", 2),
    ("output ripple at zero input, peak to peak, largest sample", "% of FS", "offset.ripple_zero_pct", "worst",
     "extracted core", 2),
    ("output ripple at zero input, peak to peak, median sample", "mV", "offset.ripple_zero_mv", "median",
     "extracted core", 2),
    ("output ripple at zero input, peak to peak, median sample", "% of FS", "offset.ripple_zero_pct", "median",
     "extracted core", 2),
    ("OTA phase margin", "degrees", "stability.phase_margin_deg", "value", "extracted core", 1),
    ("input common-mode loop phase margin", "degrees", "stability.cm_margin_deg", "value", "extracted core", 1),
    ("OTA gain, equalized over frozen", "ratio", "function.ota_gain_ratio", "value", "extracted core", 3),
    ("output step at a p2 edge", "% of FS", "function.p2_kick_out_pct", "value", "extracted core", 3),
    ("CMFB overshoot after a common-mode step", "% of step", "startup.cmfb_overshoot_pct", "value",
     "extracted core", 1),
    ("common-mode error after start-up and a stopped clock", "mV", "startup.cm_error_mv", "value",
     "extracted core", 1),
    ("supply current, equalization running", "uA", "function.supply_current_ua", "value", "extracted core", 1),
    ("sine mean against half the DC full scale", "%", "sine.sine_mean_error_pct", "value", "extracted core", 2),
    ("R_f as simulated (no temperature coefficient)", "Mohm", "function.rf_mohm", "value", "extracted core", 2),
    ("X input common mode, vxcm", "V", "stability.vxcm_v", "value", "extracted core", 3),
    ("Y input common mode, vycm", "V", "stability.vycm_v", "value", "extracted core", 3),
    ("on-resistance, X matrix", "kohm", "switches.ron_x_kohm", "value", "schematic", 2),
    ("on-resistance, Y matrix", "kohm", "switches.ron_y_kohm", "value", "schematic", 2),
    ("on-resistance, output matrix", "kohm", "switches.ron_out_kohm", "value", "schematic", 1),
    ("resistance, CMFB refresh path", "kohm", "switches.ron_cmfb_kohm", "value", "schematic", 1),
    ("model against transistors, largest difference", "% of FS", "model.model_error_pct", "value", "model", 3),
    ("full scale predicted by the model", "V", "model.full_scale_v", "value", "model", 3),
    # CI runs these at one corner each, as their rows say; the others come from runs outside CI
    ("supply current in power-down, clock running", "nA", "powerdown.supply_current_na", "value", "extracted core",
     1, ("fast_hot",)),
    ("bias level farthest from its power-down rail", "mV", "powerdown.level_error_mv", "value", "extracted core", 2,
     ("fast_hot",)),
    ("wake-up to 1% of FS at +10/+10 mV, silicon's R_f", "us", "wakeup.wakeup_silicon_us", "value",
     "extracted core", 0, ("slow_cold",)),
    ("wake-up to 1% of FS at +10/+10 mV, as simulated", "us", "wakeup.wakeup_us", "value", "extracted core", 0,
     ("slow_cold",)),
]
NOT_RUN = "not in CI"

LOGIC = [
    ("sequencer testbench mismatches", "sequencer", "failures"),
    ("outputs unknown after reset", "sequencer", "unknown_outputs"),
    ("detailed-route violations", "flow", "route_violations"),
    ("worst setup slack, slow and fast corners, 5% derate (ns)", "flow", "setup_slack_ns"),
    ("worst hold slack, slow and fast corners, 5% derate (ns)", "flow", "hold_slack_ns"),
    ("logic supply current in power-down, clock running, fast corner (nA)", "flow", "pd_current_na"),
]


def folder_values(folder):
    text = ""
    for name in ("run.log", "post.log", "command.log"):
        if (folder / name).is_file():
            text += (folder / name).read_text() + "\n"
    if not text:
        raise measure.MeasureError(f"{folder} holds no log")
    return measure.read_values(text)


def run_folders(spec, bench, corner):
    """The nominal run of a bench at a corner, or else its mismatch samples."""
    nominal = spec / bench / corner
    if nominal.is_dir():
        return [nominal]
    samples = sorted((spec / bench).glob(f"{corner}_sample_*"))
    if not samples:
        raise measure.MeasureError(f"no run of {bench} at {corner} in {spec}")
    return samples


def figures_of(characteristic):
    figures = characteristic[2]
    return (figures,) if isinstance(figures, str) else figures


def corners_of(characteristic):
    """The corners at which the sign-off run gives a characteristic: every corner unless the entry names some."""
    return characteristic[6] if len(characteristic) > 6 else CORNERS


def read_figure(spec, figure, corner):
    bench, name = figure.split(".")
    return np.array([measure.require(folder_values(folder), name)[0] for folder in run_folders(spec, bench, corner)])


def sampled(values, figure, corner):
    if len(values) < 3:
        raise measure.MeasureError(f"{figure} at {corner} has {len(values)} runs where mismatch samples were expected")
    return values


def single(values, figure, corner):
    if len(values) != 1:
        raise measure.MeasureError(f"{figure} at {corner} has {len(values)} runs where one was expected")
    return values[0]


def sigma(values, figure, corner):
    return sampled(values, figure, corner).std(ddof=1)


def three_sigma(values, figure, corner):
    """3 sigma about the mean, on the side farther from zero."""
    spread = 3 * sigma(values, figure, corner)
    return measure.worst([values.mean() - spread, values.mean() + spread])


STATISTICS = {
    "value": single,
    "worst": lambda values, figure, corner: measure.worst(sampled(values, figure, corner)),
    "median": lambda values, figure, corner: np.median(sampled(values, figure, corner)),
    "sigma": sigma,
    "3sigma": three_sigma,
}


def statistic(kind, columns, figures, corner):
    if kind == "sigma ratio":
        if len(columns) != 2:
            raise measure.MeasureError(f"a sigma ratio takes two figures, not {', '.join(figures)}")
        numerator, denominator = (sigma(column, figure, corner) for column, figure in zip(columns, figures))
        if np.ptp(columns[1]) == 0:
            raise measure.MeasureError(f"{figures[1]} at {corner} has no spread to divide by")
        return numerator / denominator
    if kind not in STATISTICS or len(columns) != 1:
        raise measure.MeasureError(f"no statistic {kind} of {', '.join(figures)}")
    return STATISTICS[kind](columns[0], figures[0], corner)


def bench_note(figures, kind, counts):
    """The benches read, with their sample counts where the statistic is over samples."""
    benches = " over ".join(figure.split(".")[0] for figure in figures)
    if kind == "value":
        return benches
    numbers = [" or ".join(str(count) for count in sorted(set(column))) for column in zip(*counts)]
    return f"{benches}, {' and '.join(numbers)} samples"


def characteristics(spec):
    lines = ["| characteristic | unit | tt | slow_cold | fast_hot | source | bench |", "|---|---|---|---|---|---|---|"]
    for characteristic in CHARACTERISTICS:
        label, unit, _, kind, source, digits = characteristic[:6]
        figures = figures_of(characteristic)
        cells, counts = [], []
        for corner in CORNERS:
            if corner not in corners_of(characteristic):
                cells.append(NOT_RUN)
                continue
            columns = [read_figure(spec, figure, corner) for figure in figures]
            cells.append(f"{statistic(kind, columns, figures, corner):.{digits}f}")
            counts.append([len(column) for column in columns])
        lines.append(f"| {label} | {unit} | {' | '.join(cells)} | {source} | {bench_note(figures, kind, counts)} |")
    lines += ["", "| logic and flow | value |", "|---|---|"]
    for label, bench, name in LOGIC:
        run = spec / bench
        folders = [path for path in run.iterdir() if path.is_dir()] if run.is_dir() else []
        if len(folders) != 1:
            raise measure.MeasureError(f"{run} should hold exactly one run")
        value = measure.require(folder_values(folders[0]), name)[0]
        lines.append(f"| {label} | {value:g} |")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run, such as build/signoff/detector/spec")
    parser.add_argument("--run", required=True, help="what made the runs, written above the tables")
    parser.add_argument("--doc", type=Path, default=Path("doc/datasheet.md"))
    options = parser.parse_args(arguments)
    text = options.doc.read_text()
    pattern = re.compile(re.escape(START) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise measure.MeasureError(f"{options.doc} has no characteristics section")
    block = [START, f"From {options.run}.", "", *characteristics(options.spec), END]
    options.doc.write_text(pattern.sub(lambda _: "\n".join(block), text))
    print(f"datasheet: {options.doc} written")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"datasheet: {error}")
