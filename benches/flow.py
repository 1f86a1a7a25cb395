#!/usr/bin/env python3
"""Takes the sequencer through the stock OpenROAD flow and prints its routing, slack and power-down figures."""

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
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
POWER_BENCH = ROOT / "flow" / "power_down_tb.sv"
POWER_SCOPE = "power_down_tb/dut"
POWER_CORNER = "fast"
FLOW_OUTPUTS = ("logs", "objects", "reports", "results")
SLACK = re.compile(r"^(setup|hold) slack = (\S+)$", re.MULTILINE)
WINDOW = re.compile(r"^power-down window = (\d+) clocks$", re.MULTILINE)
ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)\s*$", re.MULTILINE)
NOMINAL_VOLTAGE = re.compile(r"^\s*nom_voltage\s*:\s*(\S+?)\s*;", re.MULTILINE)

# The clk net is charged by its driver outside the block, so report_power leaves its switching out.
POWER_ASSUMPTION = ("pd_current_na is the routed netlist's own supply current at the fast corner's Liberty and "
                    "nominal supply, with pd and rst_n high, test_en and test_phase low and the clock running at "
                    "1.6 MHz, every pin's activity taken from a gate-level run of whole clock periods in power-down. "
                    "The charging of the clk net by its driver outside the block is not in it.")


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


def nominal_voltage(liberty):
    """Supply in V of a Liberty file, from its nom_voltage."""
    try:
        found = NOMINAL_VOLTAGE.findall(Path(liberty).read_text())
    except OSError as error:
        raise FlowError(f"no Liberty file {liberty}: {error}") from error
    if len(set(found)) != 1:
        raise FlowError(f"{liberty} gives {len(found)} nominal voltages, not one")
    try:
        voltage = float(found[0])
    except ValueError as error:
        raise FlowError(f"nominal voltage {found[0]!r} is no number") from error
    if not 0.5 < voltage < 5:
        raise FlowError(f"nominal voltage {voltage} V is no supply of this kit")
    return voltage


def annotated_pins(text):
    """Pins whose activity the power run took from the simulation. A pin left to the default activity, or a clock
    whose simulated period is not the constrained one, would make the figure no power-down figure."""
    counts = {}
    for name, number in ANNOTATION.findall(text):
        if name in counts:
            raise FlowError(f"the power run reports its {name} pins twice")
        counts[name] = int(number)
    if sorted(counts) != ["unannotated", "vcd"]:
        raise FlowError("the power run reports no activity annotation")
    if counts["unannotated"] or not counts["vcd"]:
        raise FlowError(f"the power run annotated {counts['vcd']} pins from the simulation and left "
                        f"{counts['unannotated']} to the default activity")
    if "differs from SDC clock period" in text:
        raise FlowError("the simulated clock period is not the constrained one")
    return counts["vcd"]


def total_power(report):
    """Total power in W from report_power's JSON."""
    try:
        total = json.loads(Path(report).read_text())["Total"]["total"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no total power in {report}: {error}") from error
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
        raise FlowError(f"total power {total!r} in {report} is no power")
    return float(total)


def power_down_current(folder, results, liberty, sdc, environment):
    """Supply current in nA of the routed netlist in power-down with the clock running."""
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT names no kit for the cell models")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise FlowError(f"the flow left no {netlist}")

    # gate-level run with pd high
    compiled = folder / "power_down.vvp"
    vcd = folder / "power_down.vcd"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", compiled, models / "primitives.v",
         models / "sky130_fd_sc_hd.v", netlist, POWER_BENCH], folder, folder / "power_down_build.log", environment)
    log = folder / "power_down_sim.log"
    run(["vvp", "-n", compiled, f"+vcd={vcd}"], folder, log, environment)
    if not WINDOW.search(log.read_text()):
        raise FlowError(f"the gate-level run in power-down did not finish (log {log})")

    # power from that activity
    report = folder / "power_down.json"
    log = folder / f"power_{POWER_CORNER}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", POWER_SCRIPT], folder, log,
        dict(environment, FLOW_LIBERTY=liberty, FLOW_ODB=str(results / "6_final.odb"),
             FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=sdc, FLOW_VCD=str(vcd), FLOW_VCD_SCOPE=POWER_SCOPE,
             FLOW_POWER=str(report)))
    annotated_pins(log.read_text())
    return total_power(report) / nominal_voltage(liberty) * 1e9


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

    if POWER_CORNER not in corners:
        raise FlowError(f"the flow has no {POWER_CORNER} corner for the power-down figure")
    pd_current = power_down_current(folder, results, libraries[f"{POWER_CORNER.upper()}_LIB_FILES"][0],
                                    variables["SDC_FILE"][0], environment)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(per_corner, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(per_corner, 'hold'):.4f}")
    for corner, values in per_corner.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(POWER_ASSUMPTION)
    print(f"pd_current_na = {pd_current:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("flow: give a run folder or set SIGNOFF_DIR")
    except (FlowError, subprocess.CalledProcessError) as error:
        sys.exit(f"flow: {error}")
