#!/usr/bin/env python3
"""Runs several decks of one bench with the sign-off command's models and cells, then prints the bench's figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"is not a valid .* line|unable to open|too (few|many) parameters|could not find a valid modelname",
                     re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def subcircuits(path):
    text = read_text(path)
    if "\0" in text:
        raise measure.MeasureError(f"{path}: not a text file")
    return {name.lower() for name in SUBCIRCUIT.findall(text)}


def supplied_cells(netlist):
    """The subcircuits of the run's netlist. A netlist without any would leave every schematic cell in the deck, so it
    fails instead."""
    defined = subcircuits(netlist)
    if not defined:
        raise measure.MeasureError(f"{netlist}: the run's netlist defines no subcircuit")
    return frozenset(defined)


def expand(path, seen=(), supplied=frozenset()):
    """A deck's lines with every project include read in and $ROOT written out. An include whose subcircuits are all
    in supplied is left out, as signoff leaves out a deck's own copy of a listed cell, such as the drawn core."""
    if path in seen:
        raise measure.MeasureError(f"{path} includes itself")
    lines = []
    for line in read_text(path).replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match[1])
            target = target if target.is_absolute() else (path.parent / target).resolve()
            if not target.is_file():
                raise measure.MeasureError(f"{path}: no file {target}")
            defined = subcircuits(target)
            if defined and defined <= supplied:
                continue
            lines += expand(target, (*seen, path), supplied)
        else:
            lines.append(line)
    return lines


def compose(deck, folder, header, netlist, before=(), after=()):
    """The deck with the run's models and cells in front, its includes read in, and its co-simulation file linked.
    Lines in before go ahead of the models, where an .option seed takes precedence over the header's, and lines in
    after follow the cells, where a .param overrides the header's."""
    title, *body = expand(deck, supplied=supplied_cells(netlist))

    def linked(match):
        target = Path(match[2])
        if not target.is_file():
            raise measure.MeasureError(f"{deck}: the co-simulation file {target} is not built")
        place = Path(folder) / target.name
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{target.name}{match[3]}"

    body = COSIM.sub(linked, "\n".join(body))
    return "\n".join([title, *before, f".include {header}", f".include {netlist}", *after, body]) + "\n"


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def simulate(deck, folder, header, netlist, name=None, before=(), after=()):
    path = Path(folder) / (name or deck.with_suffix(".sp").name)
    path.write_text(compose(deck, folder, header, netlist, before, after))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    found = failures(log)
    if done.returncode != 0 or found:
        raise measure.MeasureError(f"ngspice failed on {deck.name}: {found[:2] or ['exit code ' + str(done.returncode)]}")
    return log


def main(arguments):
    if len(arguments) < 2:
        raise measure.MeasureError("usage: run_decks.py BENCH DECK..., with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set")
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        raise measure.MeasureError(f"{missing} is not set, so this is not a sign-off run") from None
    logs = [simulate(ROOT / deck, folder, header, netlist) for deck in arguments[1:]]
    (Path(folder) / "run.log").write_text("\n".join(logs))
    measure.main([arguments[0], folder])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"run_decks: {error}")
