#!/usr/bin/env python3
"""Records of the channel's model over temperature, from the runs of 'make records', for the terminal and for
doc/model_records.md with its CSV files."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model.channel import ModelError, channel_from_figures  # noqa: E402

CORNERS = {"tt": "tt, 1.8 V, passives typical", "slow_cold": "ss, 1.71 V, passives high",
           "fast_hot": "ff, 1.89 V, passives low"}
OWN_TEMPERATURE = {"tt": 27, "slow_cold": -40, "fast_hot": 85}
AMPLITUDE_V = 0.01
SURFACE_STEPS = 21
COLUMNS = ["corner", "celsius", "rf_factor", "full_scale_simulated_v", "full_scale_silicon_v", "clip_onset_v",
           "clip_margin", "offset_3sigma_pct", "noise_pct", "model_error_pct", "cpu_minutes"]


def run_name_parts(name):
    """(corner, temperature) of a run name such as slow_cold_m40."""
    corner, _, temperature = name.rpartition("_")
    if corner not in CORNERS or not re.fullmatch(r"m?\d+", temperature):
        raise ModelError(f"{name} is not a record run's name (CORNER_TEMPERATURE, m for minus)")
    return corner, -int(temperature[1:]) if temperature.startswith("m") else int(temperature)


def read_run(folder, name):
    """The figures that one run printed, its processor time, and what went wrong."""
    text_file = folder / f"{name}.txt"
    if not text_file.is_file():
        return {"error": "no run"}
    logs = sorted((folder / name / "spec/records").glob("*/command.log"))
    if len(logs) != 1:
        return {"error": f"{len(logs)} command logs where one was expected"}
    log = logs[0].read_text(errors="replace")
    figures = measure.read_values(log)
    run = {"figures": figures, "cpu_s": measure.processor_seconds(folder / f"{name}.time"), "error": None}
    if "exit = 0" not in text_file.read_text(errors="replace") or "model_error_pct" not in figures:
        failure = [line for line in log.splitlines() if line.startswith("model:") or "Error" in line]
        run["error"] = (failure or ["the run did not finish"])[-1].strip()
    return run


def record(corner, celsius, run):
    """One line of the temperature table, with R_f at its silicon value."""
    figures = run["figures"]
    channel = channel_from_figures(figures, celsius)
    factor = measure.silicon_resistance_factor(figures["rf_sheet_kohm"], celsius)
    silicon = channel.with_resistance_factor(factor)
    full_scale = silicon.full_scale(AMPLITUDE_V)
    onset = figures.get("clip_onset_v")
    return {"corner": corner, "celsius": celsius, "rf_factor": factor,
            "full_scale_simulated_v": channel.full_scale(AMPLITUDE_V), "full_scale_silicon_v": full_scale,
            "clip_onset_v": onset, "clip_margin": None if onset is None else onset / full_scale,
            "offset_3sigma_pct": 3 * silicon.offset_sigma() / full_scale * 100,
            "noise_pct": silicon.noise_rms() / full_scale * 100,
            "model_error_pct": figures["model_error_pct"],
            "cpu_minutes": None if run["cpu_s"] is None else run["cpu_s"] / 60}, silicon


def surface(channel):
    """Equalized output over a grid of v_x and v_y, against the ideal product through full scale."""
    levels = np.linspace(-AMPLITUDE_V, AMPLITUDE_V, SURFACE_STEPS)
    vx, vy = np.meshgrid(levels, levels, indexing="ij")
    zero = channel.equalized_output(0.0, 0.0)
    full_scale = channel.full_scale(AMPLITUDE_V)
    output = channel.equalized_output(vx, vy) - zero
    ideal = full_scale * vx * vy / AMPLITUDE_V**2
    return vx, vy, output, ideal, (output - ideal) / full_scale * 100


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def commit(folder):
    """The commit of the runs, as 'make records' noted it before they started."""
    try:
        found = (folder / "commit").read_text().strip()
        changes = (folder / "changes").read_text().strip()
    except OSError:
        return "an unrecorded commit"
    return found + (" with uncommitted changes" if changes else "")


def summary(lines):
    """The extremes of the temperature table in one paragraph."""
    def extreme(column, pick, unit=""):
        line = pick((line for line in lines if line[column] is not None), key=lambda line: line[column])
        return f"{number(line[column])}{unit} ({line['corner']}, {line['celsius']} C)"

    clipped = [f"{line['corner']} at {line['celsius']} C" for line in lines
               if line["clip_margin"] is not None and line["clip_margin"] <= 1]
    clipping = ("the output stage clips within +/-10 mV at " + ", ".join(clipped) if clipped
                else "the output stage does not clip within +/-10 mV at any corner and temperature run")
    return (f"The silicon full scale ranges from {extreme('full_scale_silicon_v', min, ' V')} to "
            f"{extreme('full_scale_silicon_v', max, ' V')}, and the smallest margin to the onset of clipping is "
            f"{extreme('clip_margin', min)}, so {clipping}. The largest offset is "
            f"{extreme('offset_3sigma_pct', max, '%')} and the largest noise {extreme('noise_pct', max, '%')} of "
            f"full scale. The model follows the transistors to within {extreme('model_error_pct', max, '%')} of "
            "full scale.")


def markdown(lines, surfaces, failures, names, total_cpu, source):
    out = [
        "# Model records",
        "",
        "This document is generated by `make records` (scripts/model_records.py) from the runs of commit "
        f"{source}. Its figures come from the channel's Python model (model/channel.py), whose parameters were "
        "taken from block simulations at each process corner and temperature, with the core extracted from its "
        "layout. Each run is one `signoff sim benches/records.toml records --corner CORNER --at temp=T "
        "--samples 0 -j 1`, which runs the model bench (benches/model_bench.py) with the output stage's swing "
        f"added. The {len(names)} runs took {total_cpu / 60:.0f} processor-minutes in all.",
        "",
        "ngspice drops the temperature coefficients of res_xhigh_po, so every figure below is given with R_f at its "
        "silicon value, the simulated R_f times 1 + tc1 (T - 25) + tc2 (T - 25)^2 with the kit's tc1 = -1.47e-3 - "
        "5e-7 rs and tc2 = 2.7e-6, where rs is the corner's sheet resistance in ohm. The simulated full scale is "
        "given beside it. The onset of clipping is the differential output at which the averager, driven alone by "
        "a rising test current in phase 0, falls 1% short of its small-signal transimpedance. Its margin is the "
        "onset over the silicon full scale. Offset is three times the model's sigma (the OTA's own offset over 30 "
        "mismatch draws, times 1 + R_f/R_out of the switched core), and noise is the frozen-phase estimate from "
        ".noise integrated from 1 to 100 Hz, both in percent of the silicon full scale. The model error is the "
        "largest difference between the model and the transistors on the linearity sweep at that temperature, in "
        "percent of the transistors' frozen full scale.",
        "",
        "## Over temperature",
        "",
        "| corner | T (C) | R_f factor | full scale, simulated (V) | full scale, silicon (V) | clipping onset (V) "
        "| margin | offset 3 sigma (%) | noise (%) | model error (%) | CPU (min) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for line in lines:
        out.append("| " + " | ".join([line["corner"], str(line["celsius"])] + [
            number(line[column]) for column in COLUMNS[2:]]) + " |")
    if lines:
        out += ["", summary(lines)]
    if failures:
        out += ["", "These runs gave no record:", ""]
        out += [f"- {name}: {error}" for name, error in failures]
    out += ["", "The table is also in doc/model_records/temperature.csv.", "", "## Transfer surface", "",
            "The model's equalized output over a grid of v_x and v_y from -10 to +10 mV in 1 mV steps is compared "
            "with the ideal product through full scale, full scale times v_x v_y / (10 mV)^2, at each corner's own "
            "temperature. The deviation is the tanh compression of the two pairs, relative to full scale.", "",
            "| corner | T (C) | largest deviation (% of full scale) | at v_x, v_y (mV) | file |", "|---|---|---|---|---|"]
    for corner, celsius, (vx, vy, _, _, deviation), path in surfaces:
        worst = np.unravel_index(np.argmax(np.abs(deviation)), deviation.shape)
        out.append(f"| {corner} | {celsius} | {deviation[worst]:+.3f} | {vx[worst] * 1000:+.0f}, {vy[worst] * 1000:+.0f} "
                   f"| {path.relative_to(ROOT)} |")
    return "\n".join(out) + "\n"


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("names", nargs="+")
    parser.add_argument("--doc", type=Path)
    options = parser.parse_args(arguments)

    lines, failures, surfaces, total_cpu = [], [], [], 0.0
    for name in options.names:
        corner, celsius = run_name_parts(name)
        run = read_run(options.folder, name)
        total_cpu += run.get("cpu_s") or 0.0
        if run["error"]:
            failures.append((name, run["error"]))
            continue
        try:
            line, silicon = record(corner, celsius, run)
        except (ModelError, measure.MeasureError, KeyError) as error:
            failures.append((name, f"its figures could not be read: {error}"))
            continue
        lines.append(line)
        if celsius == OWN_TEMPERATURE[corner]:
            surfaces.append((corner, celsius, surface(silicon), ROOT / f"doc/model_records/surface_{corner}.csv"))

    labels = ["corner", "T C", "R_f x", "FS sim V", "FS si V", "clip V", "margin", "offset %", "noise %",
              "model %", "CPU min"]
    table = [labels] + [[line["corner"], str(line["celsius"])] + [number(line[column]) for column in COLUMNS[2:]]
                        for line in lines]
    widths = [max(len(row[column]) for row in table) for column in range(len(labels))]
    for row in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    for name, error in failures:
        print(f"{name}: {error}")

    if options.doc:
        write_csv(ROOT / "doc/model_records/temperature.csv", COLUMNS,
                  [[line[column] if line[column] is not None else "" for column in COLUMNS] for line in lines])
        for corner, celsius, (vx, vy, output, ideal, deviation), path in surfaces:
            write_csv(path, ["vx_mv", "vy_mv", "output_v", "ideal_v", "deviation_pct"],
                      [[f"{a * 1000:.1f}", f"{b * 1000:.1f}", f"{c:.6g}", f"{d:.6g}", f"{e:.4f}"]
                       for a, b, c, d, e in zip(vx.ravel(), vy.ravel(), output.ravel(), ideal.ravel(),
                                                deviation.ravel())])
        options.doc.write_text(markdown(lines, surfaces, failures, options.names, total_cpu, commit(options.folder)))
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ModelError as error:
        sys.exit(f"model_records: {error}")
