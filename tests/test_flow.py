# ============================================================================
# test_flow.py   Slack, violations and power of the routed logic
# ============================================================================
# tests/cases/flow holds a run folder cut down from one run of the flow bench:
# the three worst endpoints of each clock, corner and check, the power report,
# the detailed-route metrics and the two clean route reports.
import json
import shutil
from pathlib import Path

import pytest

from snipt import flow

CASES = Path(__file__).parent / "cases" / "flow"
ACTIVITY = ["activity vcd 6878", "activity unannotated 0"]


def report(*lines, activity=ACTIVITY):
    """A slack report with every clock, corner and check present, plus the given lines."""
    base = [f"slack {corner} {check} {clock} {role} 5.0000 u_{clock}_{corner}_{check}/D"
            for clock in ("divided", "reference") for corner in ("slow", "fast")
            for check, role in (("max", "setup"), ("min", "hold"))]
    return "\n".join(base + list(lines) + activity) + "\n"


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def test_run_folder_gives_its_figures():
    result = flow.figures(CASES)
    assert result["counter_slack_ns"] == pytest.approx(0.2742)
    assert result["sequencer_slack_ns"] == pytest.approx(0.2016)
    assert result["violations"] == 0
    assert result["logic_power_mw"] == pytest.approx(0.490481)


@pytest.mark.parametrize("order", [1, -1])
def test_least_slack_wins_in_either_order(order):
    lines = ["slack fast min divided hold 0.4000 u_counter/a/D",
             "slack slow max divided setup 0.1500 u_counter/b/D"][::order]
    worst = flow.slacks(report(*lines))
    assert worst["counter_slack_ns"] == (0.15, "slow", "max", "u_counter/b/D")
    assert worst["sequencer_slack_ns"][0] == 5.0


def test_negative_slack_keeps_its_sign():
    worst = flow.slacks(report("slack slow max reference recovery -0.4431 u_datapath/c/RESET_B",
                               "slack fast min reference hold 0.2000 u_datapath/d/D"))
    assert worst["sequencer_slack_ns"][0] == -0.4431
    assert worst["counter_slack_ns"][0] == 5.0


def test_hold_at_the_fast_corner_counts():
    worst = flow.slacks(report("slack fast min divided hold 0.0100 u_counter/e/D"))
    assert worst["counter_slack_ns"][1:3] == ("fast", "min")


def test_missing_section_fails():
    text = "\n".join(line for line in report().splitlines()
                     if not line.startswith("slack fast min divided"))
    with pytest.raises(flow.ReportError, match="no min path of clock divided at the fast corner"):
        flow.slacks(text)


@pytest.mark.parametrize("line", [
    "slack slow max divided setup 1.2x u/D",
    "slack slow max divided setup nan u/D",
    "slack slow max divided setup 1.0",
    "slack typical max divided setup 1.0 u/D",
    "slack slow max datapath_clock setup 1.0 u/D",
    "slack slow max none setup 1.0 u/D",
    "Error: report.tcl, 12 STA-0820",
    "setup Warning: There are 4 unconstrained endpoints.",
])
def test_garbled_or_unconstrained_report_fails(line):
    with pytest.raises(flow.ReportError):
        flow.slacks(report(line))


@pytest.mark.parametrize("activity", [
    [],
    ["activity vcd 6878"],
    ["activity vcd 6800", "activity unannotated 78"],
    ["activity vcd 0", "activity unannotated 0"],
])
def test_activity_not_from_the_dump_fails(activity):
    with pytest.raises(flow.ReportError):
        flow.slacks(report(activity=activity))


# ----------------------------------------------------------------------------
# Violations and power
# ----------------------------------------------------------------------------
def metrics(**counts):
    values = {flow.DRC_ERRORS: 0, flow.ANTENNA_NETS: 0, "detailedroute__antenna__violating__pins": 7}
    values.update(counts)
    return json.dumps(values)


def test_violations_add_drc_and_antenna_nets():
    assert flow.violations(metrics(**{flow.DRC_ERRORS: 2, flow.ANTENNA_NETS: 5})) == 7
    assert flow.violations(metrics()) == 0


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    json.dumps({flow.DRC_ERRORS: 0}),
    metrics(**{flow.ANTENNA_NETS: -1}),
    metrics(**{flow.DRC_ERRORS: 1.5}),
    metrics(**{flow.DRC_ERRORS: True}),
    metrics(**{flow.DRC_ERRORS: "0"}),
])
def test_garbled_metrics_fail(text):
    with pytest.raises(flow.ReportError):
        flow.violations(text)


def test_power_in_milliwatts():
    text = json.dumps({"Clock": {"total": 0.0}, "Total": {"internal": 4.0e-4, "total": 4.9466e-4}})
    assert flow.power_mw(text) == pytest.approx(0.49466)


@pytest.mark.parametrize("text", [
    "",
    "{}",
    json.dumps({"Total": {"internal": 1e-4}}),
    json.dumps({"Total": {"total": 0.0}}),
    json.dumps({"Total": {"total": "-nan"}}),
    json.dumps({"Total": [1e-4]}),
])
def test_garbled_power_fails(text):
    with pytest.raises(flow.ReportError):
        flow.power_mw(text)


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("missing", [
    "slack.txt",
    "power.json",
    flow.ROUTE_METRICS,
    flow.ROUTE_REPORTS[0],
    flow.ROUTE_REPORTS[1],
])
def test_missing_report_fails(tmp_path, missing):
    shutil.copytree(CASES, tmp_path / "run")
    (tmp_path / "run" / missing).unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path / "run")


def test_command_prints_nothing_on_failure(tmp_path, capsys):
    assert flow.post.main("flow", ["flow", str(tmp_path / "absent")], ".", flow.figures) == 1
    assert capsys.readouterr().out == ""
