#!/usr/bin/env python3
"""Takes the sequencer through the stock OpenROAD flow and prints its routing and slack figures."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
FLOW_OUTPUTS = ("logs", "objects", "reports", "results")
SLACK = re.compile(r"^(setup|hold) slack = (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def run(command, folder, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode} (log {log}):\n{tail}")


def flow_command(folder, *targets):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME names no OpenROAD flow")
    return ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", *targets]


def flow_variables(folder, environment, names):
    text = subprocess.run(flow_command(folder, *(f"print-{name}" for name in names)), cwd=folder, env=environment,
                          capture_output=True, text=True, check=True).stdout
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow gives no value for {', '.join(missing)}")
    return {name: values[name].split() for name in names}


def route_violations(report, metrics):
    """Violations left by detailed routing, from its report, which must agree with the flow's own count."""
    try:
        listed = sum(line.startswith("violation type:") for line in Path(report).read_text().splitlines())
        counted = json.loads(Path(metrics).read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no violation count from {report} and {metrics}: {error}") from error
    if not isinstance(counted, int) or counted != listed:
        raise FlowError(f"{report} lists {listed} violations where {metrics} counts {counted}")
    return listed


def slacks(text):
    """Worst setup and hold slack in ns from one corner's timing run."""
    found = SLACK.findall(text)
    kinds = [kind for kind, _ in found]
    if sorted(kinds) != ["hold", "setup"]:
        raise FlowError(f"expected one setup and one hold slack, found {kinds or 'none'}")
    values = {}
    for kind, number in found:
        try:
            values[kind] = float(number)
        except ValueError as error:
            raise FlowError(f"{kind} slack {number!r} is no number") from error
        if not math.isfinite(values[kind]) or abs(values[kind]) > 1e6:
            raise FlowError(f"{kind} slack {number} means that no path is constrained")
    return values


def worst(per_corner, kind):
    return min(values[kind] for values in per_corner.values())


def main(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_OUTPUTS:
        subprocess.run(["rm", "-rf", str(folder / name)], check=True)

    # yosys's abc hangs on a long TMPDIR. One thread, because sign-off runs the flow beside its simulations and
    # OpenROAD's idle threads spin: global placement took four times its time in processor time on eight.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1")
    run(flow_command(folder, "finish"), folder, folder / "flow.log", environment)

    names = ["CORNERS", "LOG_DIR", "REPORTS_DIR", "RESULTS_DIR", "SDC_FILE"]
    variables = flow_variables(folder, environment, names)
    corners = variables["CORNERS"]
    libraries = flow_variables(folder, environment, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    log_dir, reports, results = (Path(variables[name][0]) for name in ("LOG_DIR", "REPORTS_DIR", "RESULTS_DIR"))

    violations = route_violations(reports / "5_route_drc.rpt", log_dir / "5_2_route.json")

    # one corner a session, since several corners in one session mix their clock latencies
    per_corner = {}
    for corner in corners:
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {results / name}")
        liberty = libraries[f"{corner.upper()}_LIB_FILES"]
        if len(liberty) != 1:
            raise FlowError(f"corner {corner} has {len(liberty)} Liberty files, where the timing script reads one")
        log = folder / f"slack_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", SLACK_SCRIPT], folder, log,
            dict(environment, FLOW_LIBERTY=liberty[0], FLOW_ODB=str(results / "6_final.odb"),
                 FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=variables["SDC_FILE"][0]))
        per_corner[corner] = slacks(log.read_text())

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(per_corner, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(per_corner, 'hold'):.4f}")
    for corner, values in per_corner.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("flow: give a run folder or set SIGNOFF_DIR")
    except (FlowError, subprocess.CalledProcessError) as error:
        sys.exit(f"flow: {error}")
