# ============================================================================
# flow.py   Slack, violations and Run power of the routed logic
# ============================================================================
import json
import math
import sys
from pathlib import Path

from . import post

ROUTE_METRICS = "orfs/logs/sky130hd/snipt_logic/base/5_2_route.json"
ROUTE_REPORTS = ("orfs/reports/sky130hd/snipt_logic/base/5_route_drc.rpt",
                 "orfs/reports/sky130hd/snipt_logic/base/drt_antennas.log")
DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"

# Clock of the capturing register, and the figure that its slack goes to
DOMAINS = {"divided": "counter_slack_ns", "reference": "sequencer_slack_ns"}
CORNERS = ("slow", "fast")
CHECKS = ("max", "min")


class ReportError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def slacks(text):
    """Least slack of each domain over both corners, setup and hold, from report.tcl's lines.

    A warning of check_setup, a missing clock, corner or check, or a pin whose
    activity is not from the dump fails the report."""
    worst = {}
    seen = set()
    warnings = []
    annotation = {}

    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]

        if kind == "slack" and len(fields) == 7:
            _, corner, check, clock, _, value, endpoint = fields
            if corner not in CORNERS or check not in CHECKS:
                raise ReportError(f"line {line_number}: unknown corner or check: {line!r}")
            if clock not in DOMAINS:
                raise ReportError(f"line {line_number}: {endpoint} is captured by clock {clock},"
                                  f" which is in no domain")
            value = number(value, f"slack on line {line_number}")
            seen.add((clock, corner, check))
            if clock not in worst or value < worst[clock][0]:
                worst[clock] = (value, corner, check, endpoint)
        elif kind == "setup" and len(fields) > 1:
            warnings.append(" ".join(fields[1:]))
        elif kind == "activity" and len(fields) == 3:
            annotation[fields[1]] = number(fields[2], f"pin count on line {line_number}")
        else:
            raise ReportError(f"line {line_number} does not parse: {line!r}")

    if warnings:
        raise ReportError(f"check_setup warns: {' / '.join(warnings[:3])}")
    for clock in DOMAINS:
        for corner in CORNERS:
            for check in CHECKS:
                if (clock, corner, check) not in seen:
                    raise ReportError(f"no {check} path of clock {clock} at the {corner} corner")
    if annotation.get("vcd", 0) <= 0 or annotation.get("unannotated", 0) != 0 or len(annotation) != 2:
        raise ReportError(f"activity is not taken from the dump for every pin: {annotation}")

    return {DOMAINS[clock]: found for clock, found in worst.items()}


# ----------------------------------------------------------------------------
# Violations and power
# ----------------------------------------------------------------------------
def violations(metrics_text):
    """Detailed-route DRC errors plus nets that break the antenna rule."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics do not parse: {error.msg}") from None
    total = 0
    for key in (DRC_ERRORS, ANTENNA_NETS):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics hold no count {key}: {value!r}")
        total += value
    return total


def power_mw(power_text):
    """Total power from OpenSTA's JSON power report, in mW."""
    try:
        report = json.loads(power_text)
        total = report["Total"]["total"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ReportError("power report holds no total") from None
    value = number(str(total), "total power")
    if value <= 0:
        raise ReportError(f"total power is {value} W")
    return value * 1e3


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
def figures(folder):
    folder = Path(folder)
    for report in ROUTE_REPORTS:
        if not (folder / report).is_file():
            raise ReportError(f"the flow wrote no {report}")

    worst = slacks(read_text(folder / "slack.txt"))
    for name, (value, corner, check, endpoint) in sorted(worst.items()):
        print(f"flow: {name} {value:.4f} at {endpoint}, {corner} corner, {check}", file=sys.stderr)

    return {
        "counter_slack_ns": worst["counter_slack_ns"][0],
        "sequencer_slack_ns": worst["sequencer_slack_ns"][0],
        "violations": violations(read_text(folder / ROUTE_METRICS)),
        "logic_power_mw": power_mw(read_text(folder / "power.json")),
    }


if __name__ == "__main__":
    sys.exit(post.main("flow", sys.argv, ".", figures))
