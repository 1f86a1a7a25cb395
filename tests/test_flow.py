import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

# route_drc_4.rpt and route_4.json come from the flow stopped after the router's first pass
# (DETAILED_ROUTE_ARGS="-droute_end_iter 0"), the other reports, slack_fast.txt, power_down.json and power_fast.txt
# from full runs of benches/flow.py
CASES = Path(__file__).resolve().parent / "cases/flow"


def test_violations_are_counted_from_the_report():
    assert flow.route_violations(CASES / "route_drc_4.rpt", CASES / "route_4.json") == 4


def test_a_clean_route_gives_no_violations():
    assert flow.route_violations(CASES / "route_drc_0.rpt", CASES / "route_0.json") == 0


@pytest.mark.parametrize("report, metrics", [
    ("missing.rpt", "route_0.json"),
    ("route_drc_0.rpt", "missing.json"),
    ("route_drc_0.rpt", "route_cut.json"),
    ("route_drc_0.rpt", "route_4.json"),
    ("route_drc_4.rpt", "route_0.json"),
    ("route_drc_0.rpt", "slack_fast.txt"),
])
def test_a_missing_or_disagreeing_route_report_fails(report, metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / report, CASES / metrics)


def test_slacks_are_read_from_the_timing_log():
    assert flow.slacks((CASES / "slack_fast.txt").read_text()) == {"setup": 9.9849, "hold": 0.1372}


@pytest.mark.parametrize("name", ["slack_cut.txt", "slack_garbled.txt", "slack_unconstrained.txt", "route_drc_0.rpt"])
def test_a_cut_garbled_or_unconstrained_timing_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.slacks((CASES / name).read_text())


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.5), (0.5, -0.2)])
def test_the_worst_corner_is_taken_in_either_order(slow, fast):
    per_corner = {"slow": {"setup": slow, "hold": 3.0}, "fast": {"setup": fast, "hold": 2.0}}
    assert flow.worst(per_corner, "setup") == -0.2
    assert flow.worst(per_corner, "hold") == 2.0


def test_the_power_is_read_from_the_report():
    assert flow.total_power(CASES / "power_down.json") == 2.0239e-07


@pytest.mark.parametrize("name", ["missing.json", "power_down_cut.json", "power_down_garbled.json", "route_0.json",
                                  "slack_fast.txt"])
def test_a_missing_cut_or_garbled_power_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.total_power(CASES / name)


def test_a_power_of_zero_fails(tmp_path):
    report = tmp_path / "power.json"
    report.write_text((CASES / "power_down.json").read_text().replace('"total": 2.0239e-07', '"total": 0'))
    with pytest.raises(flow.FlowError):
        flow.total_power(report)


def test_every_pin_of_the_power_run_is_annotated():
    assert flow.annotated_pins((CASES / "power_fast.txt").read_text()) == 140


@pytest.mark.parametrize("name", ["power_unannotated.txt", "power_period.txt", "slack_fast.txt"])
def test_a_power_run_with_default_activities_or_another_clock_fails(name):
    with pytest.raises(flow.FlowError):
        flow.annotated_pins((CASES / name).read_text())


def test_a_power_run_that_reports_twice_fails():
    text = (CASES / "power_fast.txt").read_text()
    with pytest.raises(flow.FlowError):
        flow.annotated_pins(text + text)


def test_the_supply_is_the_nominal_voltage_of_the_liberty():
    assert flow.nominal_voltage(CASES / "liberty_header.lib") == 1.95


@pytest.mark.parametrize("old, new", [
    ("nom_voltage : 1.9500000000;", ""),
    ("nom_voltage : 1.9500000000;", "nom_voltage : high;"),
    ("nom_voltage : 1.9500000000;", "nom_voltage : 1.95;\n    nom_voltage : 1.60;"),
    ("nom_voltage : 1.9500000000;", "nom_voltage : 1950;"),
])
def test_a_liberty_without_one_supply_fails(tmp_path, old, new):
    liberty = tmp_path / "corner.lib"
    text = (CASES / "liberty_header.lib").read_text()
    assert old in text
    liberty.write_text(text.replace(old, new))
    with pytest.raises(flow.FlowError):
        flow.nominal_voltage(liberty)


def test_a_missing_liberty_fails():
    with pytest.raises(flow.FlowError):
        flow.nominal_voltage(CASES / "missing.lib")


def test_a_failed_flow_exits_with_an_error_and_prints_no_figure(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([sys.executable, str(Path(flow.__file__)), str(tmp_path / "run")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
