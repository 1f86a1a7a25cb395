#!/usr/bin/env python3
"""Runs the sequencer's testbenches in Icarus: the self-checking bench, given the exchange levels of the frozen-phase
decks, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl/sequencer.sv"
FROZEN_DECK = ROOT / "benches/testmode_frozen.sp"
LEVEL_NETS = ("sx", "sy", "so")
TIMEOUT_S = 300

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE | re.MULTILINE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
SOURCE = re.compile(r"^\s*(v\w*)\s+(\w+)\s+0\s+dc\s+(\{[^}]*\}|\S+)\s*$", re.IGNORECASE)
LET = re.compile(r"^\s*let\s+(\w+)\s*=\s*(.+?)\s*$", re.IGNORECASE)
SET = re.compile(r"^\s*set\s+(\w+)\s*=\s*\"?\$&(\w+)\"?\s*$", re.IGNORECASE)
ALTER = re.compile(r"^\s*alter\s+(\w+)\s+dc\s*=\s*(\S+)\s*$", re.IGNORECASE)
FROZEN_VECTOR = re.compile(r"frozen(\d+)_vout", re.IGNORECASE)
RUNTIME_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)


class SequencerError(Exception):
    pass


def static_level(expression, params):
    """0 or 1 for a source value of 0, {vdd} or {NAME*vdd} with NAME a parameter of 0 or 1."""
    expression = expression.strip("{}").replace(" ", "").lower()
    if expression in ("0", "0*vdd"):
        return 0
    if expression == "vdd":
        return 1
    match = re.fullmatch(r"(\w+)\*vdd", expression)
    if match and params.get(match[1]) in ("0", "1"):
        return int(params[match[1]])
    raise SequencerError(f"cannot read a logic level from {expression}")


def static_sources(text):
    """{source: [net, level]} for the sources that hold sx, sy and so in a deck or include."""
    params = {}
    for line in text.splitlines():
        match = PARAM.match(line)
        if match:
            params.update((name.lower(), value) for name, value in ASSIGNMENT.findall(match[1]))
    sources = {}
    for line in text.splitlines():
        match = SOURCE.match(line)
        if match and match[2].lower() in LEVEL_NETS:
            sources[match[1].lower()] = [match[2].lower(), static_level(match[3], params)]
    nets = sorted(net for net, _ in sources.values())
    if nets != sorted(LEVEL_NETS):
        raise SequencerError(f"the frozen levels need one source on each of {', '.join(LEVEL_NETS)}, found {nets}")
    return sources


def frozen_levels(include_text, deck_text):
    """{phase: (sx, sy, so)} of the frozen-phase deck. The include holds the phase-0 sources, and the deck's control
    section alters them before the operating point that each frozenK_vout vector is taken from."""
    sources = static_sources(include_text)
    supply_vectors, supply_variables = set(), set()
    at_operating_point = None
    phases = {}
    in_control = False
    for line in deck_text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
            continue
        if word.startswith(".endc"):
            in_control = False
        if not in_control:
            continue

        if word == "op":
            at_operating_point = {net: level for net, level in sources.values()}
            continue

        match = LET.match(line)
        if match:
            name, value = match[1].lower(), match[2].replace(" ", "").lower()
            if value == "v(vdd)":
                supply_vectors.add(name)
            frozen = FROZEN_VECTOR.fullmatch(name)
            if frozen:
                phase = int(frozen[1])
                if at_operating_point is None or phase in phases:
                    raise SequencerError(f"frozen phase {phase} comes before any operating point or twice")
                phases[phase] = tuple(at_operating_point[net] for net in LEVEL_NETS)
            continue

        match = SET.match(line)
        if match and match[2].lower() in supply_vectors:
            supply_variables.add(match[1].lower())
            continue

        match = ALTER.match(line)
        if match and match[1].lower() in sources:
            value = match[2].lower()
            if value.startswith("$") and value[1:] in supply_variables:
                level = 1
            elif re.fullmatch(r"0(\.0*)?", value):
                level = 0
            else:
                raise SequencerError(f"cannot read a logic level from {line.strip()}")
            sources[match[1].lower()][1] = level

    if sorted(phases) != [0, 1, 2, 3]:
        raise SequencerError(f"the frozen deck gives phases {sorted(phases)}, not 0 to 3")
    return phases


def deck_levels(deck):
    """Frozen levels of a deck, with the sources taken from the files that it includes."""
    text = deck.read_text()
    included = [deck.parent / name for name in INCLUDE.findall(text)]
    missing = [str(path) for path in included if not path.is_file()]
    if missing:
        raise SequencerError(f"{deck} includes missing files: {', '.join(missing)}")
    return frozen_levels("\n".join(path.read_text() for path in included), text)


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SequencerError(f"{command[0]} ran past {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    if done.returncode != 0 or RUNTIME_ERROR.search(log):
        raise SequencerError(f"{' '.join(command)} failed:\n{log.strip()}")
    return log


def count(log, name):
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(values) != 1:
        raise SequencerError(f"the testbench printed {len(values)} counts of {name}, not one")
    return int(values[0])


def simulate(folder, bench, plusargs=()):
    """Log of one testbench, compiled with the RTL into the folder."""
    compiled = folder / f"{bench.stem}.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), str(RTL), str(bench)], folder)
    log = run(["vvp", "-n", str(compiled), *plusargs], folder)
    (folder / f"{bench.stem}.log").write_text(log)
    return log


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ROOT / "build/sequencer")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    levels = deck_levels(FROZEN_DECK)
    for phase, (sx, sy, so) in sorted(levels.items()):
        print(f"frozen phase {phase}: sx {sx}, sy {sy}, so {so}")
    plusargs = [f"+frozen{phase}={''.join(map(str, bits))}" for phase, bits in sorted(levels.items())]

    bench_log = simulate(folder, ROOT / "rtl/tb/sequencer_tb.sv", plusargs)
    reset_log = simulate(folder, ROOT / "rtl/tb/sequencer_reset_tb.sv")
    failures = count(bench_log, "failures")
    power_down_clock_edges = count(bench_log, "power_down_clock_edges")
    unknown_outputs = count(reset_log, "unknown_outputs")

    for line in (bench_log + reset_log).splitlines():
        if line.startswith(("fail at", "unknown ")):
            print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"power_down_clock_edges = {power_down_clock_edges}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SequencerError, OSError) as error:
        sys.exit(f"sequencer: {error}")
