#!/usr/bin/env python3
"""Summary of the crossings runs in build/crossings, for the terminal and for doc/crossings.md."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/detector.toml"
BENCHES = ["function", "linearity", "switches", "stability", "noise", "startup", "powerdown", "wakeup"]
CROSSINGS = {
    "ss_cold_1v71": "ss, 1.71 V, -40 C, passives high (the slow_cold corner)",
    "ss_cold_1v89": "ss, 1.89 V, -40 C, passives high",
    "ff_hot_1v71": "ff, 1.71 V, 85 C, passives low",
    "ss_cold_passives_low": "ss, 1.71 V, -40 C, passives low",
    "ff_hot_passives_high": "ff, 1.89 V, 85 C, passives high",
    "tt_cold": "tt, 1.8 V, -40 C, passives typical",
    "tt_hot": "tt, 1.8 V, 85 C, passives typical",
}
# rows held at one corner that a crossing judges all the same: R_f's missing coefficient matters wherever it is cold,
# and power-down and wake-up must hold over the whole range
ALSO_JUDGED = {"headroom_cold": [name for name in CROSSINGS if "cold" in name],
               "powerdown_current": list(CROSSINGS), "wakeup": list(CROSSINGS)}
BEGIN = "<!-- results: written by scripts/crossings.py -->"
END = "<!-- end of results -->"

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
DETAIL = re.compile(r"^(\S+)\s*(.*?) \(([^)]*)\) at ")

# figures that no row judges, printed beside the rows
EXTRA = {"function": [("rf_mohm", "R_f, the bench's copy", "Mohm")],
         "stability": [("vxcm_v", "x input level vxcm", "V"), ("vycm_v", "y input level vycm", "V")],
         "noise": [("noise_equalized_pct", "output noise, equalized estimate", "% of full scale rms")],
         "startup": [("cm_step_peak_mv", "common-mode excursion of the step", "mV"),
                     ("cm_ripple_mv", "common-mode refresh ripple, peak to peak", "mV")],
         "wakeup": [("wakeup_us", "wake-up time, simulated R_f", "us")]}

# names in the tables: short for the terminal, long for the document
LABELS = {
    "function_tt": ("full scale V", "full scale"),
    "function": ("quadrant %", "quadrant error"),
    "supply_current": ("supply uA", "supply current"),
    "nonlinearity": ("nonlinearity %", "nonlinearity at 10 mV"),
    "headroom_cold": ("headroom nl. %", "nonlinearity at 10.87 mV (headroom_cold)"),
    "switch_x": ("ron x kohm", "on-resistance, x matrix"),
    "switch_y": ("ron y kohm", "on-resistance, y matrix"),
    "switch_out": ("ron out kohm", "on-resistance, output matrix"),
    "switch_cmfb": ("ron cmfb kohm", "resistance, CMFB refresh path"),
    "phase_margin": ("OTA margin deg", "OTA phase margin"),
    "cm_stability": ("icm margin deg", "input common-mode loop margin"),
    "noise": ("noise %", "output noise, frozen phase 0"),
    "cmfb_stability": ("CMFB overshoot %", "CMFB overshoot after a common-mode step"),
    "startup": ("cm error mV", "common-mode error after start-up and a stopped clock"),
    "powerdown_current": ("pd current nA", "supply current in power-down"),
    "wakeup": ("wake-up us", "wake-up time, silicon R_f"),
}


def load_rows(path, seen=()):
    """Every [[spec]] row of a configuration and the files that it includes."""
    config = tomllib.loads(path.read_text())
    included = config.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        other = ROOT / name
        if other not in seen:
            rows += load_rows(other, (*seen, path))
    return rows + config.get("spec", [])


def bench_rows(rows):
    """The rows of each bench that a run without samples judges, in the configuration's order."""
    found = {bench: [] for bench in BENCHES}
    for row in rows:
        bench = row.get("figure", "").split(".")[0]
        if bench in found and not row.get("samples"):
            found[bench].append(row)
    return found


def read_run(folder, crossing, bench):
    """What one run printed: its command, exit status, cpu seconds, row lines and logged figures."""
    run = {"command": "", "exit": None, "cpu_s": 0.0, "rows": {}, "values": {}}
    text_file = folder / f"{crossing}-{bench}.txt"
    if not text_file.is_file():
        return None
    for line in text_file.read_text(errors="replace").splitlines():
        if line.startswith("$ "):
            run["command"] = line[2:].strip()
        elif line.startswith("exit = "):
            run["exit"] = int(line.split("=")[1])
        elif match := ROW_LINE.match(line):
            run["rows"][match[1]] = (match[2], match[3])
    run["cpu_s"] = measure.processor_seconds(folder / f"{crossing}-{bench}.time") or 0.0
    # the plain point only, not the headroom point at another amplitude
    for log in sorted((folder / f"{crossing}-{bench}/spec/{bench}").glob("*/*.log")):
        if "_amp_" not in log.parent.name:
            for line in log.read_text(errors="replace").splitlines():
                if match := measure.VALUE_LINE.match(line):
                    run["values"][match[1].lower()] = float(match[2])
    return run


def judged(row, crossing):
    """Rows that the specification holds at every corner are judged at a crossing; the others are reported."""
    return "corners" not in row or crossing in ALSO_JUDGED.get(row["name"], [])


def collect(folder, rows):
    """One entry a crossing: its runs, its table lines and what was missing."""
    results = {}
    for crossing in CROSSINGS:
        lines, missing, cpu = [], [], 0.0
        commands = []
        for bench, bench_row_list in rows.items():
            run = read_run(folder, crossing, bench)
            if run is None:
                missing.append(f"{bench}: no run")
                continue
            cpu += run["cpu_s"]
            commands.append(run["command"])
            for row in bench_row_list:
                status, detail = run["rows"].get(row["name"], ("not run", ""))
                match = DETAIL.match(detail)
                if not status.startswith(("met", "missed")) or not match:
                    missing.append(f"{row['name']}: {detail or status}")
                    lines.append((row, None, "", "no figure"))
                    continue
                value = float(match[1])
                verdict = status.split(" on ")[0] if judged(row, crossing) else "reported"
                lines.append((row, value, match[3], verdict))
            for name, about, unit in EXTRA.get(bench, []):
                value = run["values"].get(name)
                lines.append(({"name": name, "about": about, "unit": unit, "corners": []}, value, "", "reported"))
        results[crossing] = {"lines": lines, "missing": missing, "cpu_s": cpu, "commands": commands}
    return results


def number(value):
    return "" if value is None else f"{value:.4g}"


def matrix(results, rows):
    """Figures against crossings, with X where a row held at every corner is missed and -- where none was measured."""
    table = []
    for row in [row for bench in BENCHES for row in rows[bench] if row["name"] in LABELS]:
        cells = [row["name"]]
        for crossing in CROSSINGS:
            found = {line[0]["name"]: line for line in results[crossing]["lines"]}
            _, value, _, verdict = found.get(row["name"], (row, None, "", "no figure"))
            cells.append(number(value) + {"missed": " X", "no figure": "--"}.get(verdict, ""))
        table.append(cells)
    table.append(["core-minutes"] + [f"{results[crossing]['cpu_s'] / 60:.1f}" for crossing in CROSSINGS])
    return table


def terminal_table(results, rows):
    lines = [["figure", *CROSSINGS]] + [[LABELS.get(line[0], (line[0],))[0], *line[1:]] for line in matrix(results, rows)]
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    for line in lines:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    print("X: a row held at every corner is missed there. --: no figure.")


def limit_words(row, limit, crossing):
    if judged(row, crossing):
        return limit
    if not row.get("corners"):
        return ""
    return f"{limit} at {', '.join(row['corners'])} only"


def markdown(results, rows):
    total = sum(result["cpu_s"] for result in results.values())
    out = [f"The whole set took {total / 60:.0f} core-minutes. In the overview, X marks a row held at every corner "
           "that is missed at the crossing, and -- a row that was not measured.", "",
           "| figure | " + " | ".join(CROSSINGS) + " |", "|---" * (len(CROSSINGS) + 1) + "|"]
    units = {row["name"]: row.get("unit", "") for bench in BENCHES for row in rows[bench]}
    for line in matrix(results, rows):
        label = f"{LABELS[line[0]][1]}, {units[line[0]]}" if line[0] in LABELS else line[0]
        out.append(f"| {label} | " + " | ".join(line[1:]) + " |")
    for crossing, description in CROSSINGS.items():
        result = results[crossing]
        out += ["", f"### {crossing}", "", f"{description}, {result['cpu_s'] / 60:.1f} core-minutes.", "",
                "| row | limit | value | unit | verdict |", "|---|---|---|---|---|"]
        for row, value, limit, verdict in result["lines"]:
            about = LABELS[row["name"]][1] if row["name"] in LABELS else row["about"]
            out.append(f"| {about} | {limit_words(row, limit, crossing)} | {number(value)} | {row.get('unit', '')} | {verdict} |")
        if result["missing"]:
            out += ["", "Not measured: " + "; ".join(result["missing"]) + "."]
        out += ["", "```"] + result["commands"] + ["```"]
    return "\n".join(out)


def write_doc(path, text):
    document = path.read_text()
    if BEGIN not in document or END not in document:
        sys.exit(f"crossings: {path} has no results markers")
    head, rest = document.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    path.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--doc", type=Path, help="write the results part of this document")
    args = parser.parse_args()

    rows = bench_rows(load_rows(CONFIG))
    results = collect(args.folder, rows)
    terminal_table(results, rows)
    if args.doc:
        write_doc(args.doc, markdown(results, rows))
    # a missed row is the runs' verdict, and only an unmeasured one fails the target
    missing = [f"{crossing} {item}" for crossing, result in results.items() for item in result["missing"]]
    for item in missing:
        print(f"not measured: {item}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
