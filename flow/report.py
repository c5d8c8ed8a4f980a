"""Figures from the stock flow's final reports"""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW = Path("build/flow")
REPORTS = FLOW / "reports/sky130hd/trim_sar/base"
LOGS = FLOW / "logs/sky130hd/trim_sar/base"

SECTION = re.compile(r"^corner\s+(\S+)\s+(\S+)\s*$")
GROUP = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s*$")
TABLE_RULE = re.compile(r"^(Group\s+Slack|-+)\s*$")
ANTENNA = re.compile(r"Found\s+(\d+)\s+(net|pin)\s+violations")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTER_COUNT = re.compile(r"Number of violations\s*=\s*(\d+)")

# Agreement of the corner report with the flow's own metrics, in ns
METRIC_TOLERANCE = 0.0011


class FlowReportError(Exception):
    """A flow report that is missing, empty or unreadable."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError("%s is missing" % path)
    return path.read_text()


def corner_slack(text):
    """Return the worst slack of each corner and check from the corner report."""
    slack, section = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or TABLE_RULE.match(line):
            continue
        match = SECTION.match(line)
        if match:
            section = (match.group(1), match.group(2))
            if section[1] not in CHECKS:
                raise FlowReportError("line %d: unknown check %s" % (number, section[1]))
            if section in slack:
                raise FlowReportError("line %d: %s %s is reported twice" % (number, *section))
            slack[section] = None
            continue
        match = GROUP.match(line)
        if not match or section is None:
            raise FlowReportError("line %d is not a slack: %r" % (number, line))
        value = float(match.group(2))
        worst = slack[section]
        slack[section] = value if worst is None else min(worst, value)
    for corner in CORNERS:
        for check in CHECKS:
            if slack.get((corner, check)) is None:
                raise FlowReportError("no %s slack at the %s corner" % (check, corner))
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def metric(metrics, name):
    value = metrics.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowReportError("metric %s is missing or not a number" % name)
    return value


def check_against_metrics(slack, metrics):
    """Fail unless the corner report's worst slacks are the flow's own."""
    for check in CHECKS:
        flow_worst = metric(metrics, "finish__timing__%s__ws" % check)
        if abs(flow_worst - worst(slack, check)) > METRIC_TOLERANCE:
            raise FlowReportError("worst %s slack %.4f ns in the corner report, %.4f ns in the flow's metrics"
                                  % (check, worst(slack, check), flow_worst))


def route_violations(report, log):
    """Return the router's final violations, which its log must confirm."""
    entries = len(DRC_ENTRY.findall(report))
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowReportError("the routing log has no violation count")
    if int(counts[-1]) != entries:
        raise FlowReportError("the routing log counts %s violations, its report lists %d" % (counts[-1], entries))
    return entries


def antenna_violations(log):
    """Return the last antenna check's net and pin violations."""
    found = {}
    for count, kind in ANTENNA.findall(log):
        found[kind] = int(count)
    if set(found) != {"net", "pin"}:
        raise FlowReportError("the routing log has no antenna net and pin counts")
    return found["net"] + found["pin"]


def drc_count(text):
    fields = text.split()
    if len(fields) != 1 or not fields[0].isdigit():
        raise FlowReportError("the DRC count is not one number: %r" % text)
    return int(fields[0])


def figures(reports=REPORTS, logs=LOGS):
    """Return the flow bench's figures from the final reports."""
    slack = corner_slack(read_text(Path(reports) / "6_corner_slack.rpt"))
    try:
        metrics = json.loads(read_text(Path(logs) / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowReportError("6_report.json is not JSON: %s" % error)
    check_against_metrics(slack, metrics)
    route_log = read_text(Path(logs) / "5_2_route.log")
    route = route_violations(read_text(Path(reports) / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log)
    drc = drc_count(read_text(Path(reports) / "6_drc_count.rpt"))
    result = {}
    for corner in CORNERS:
        for check in CHECKS:
            result["%s_slack_%s_ns" % (check, corner)] = slack[(corner, check)]
    result["setup_slack_ns"] = worst(slack, "setup")
    result["hold_slack_ns"] = worst(slack, "hold")
    result["route_violations"] = route
    result["antenna_violations"] = antenna
    result["drc_violations"] = drc
    result["violations"] = route + antenna + drc
    return result


def main():
    print("reading the final reports in %s" % REPORTS, flush=True)
    try:
        found = figures()
    except FlowReportError as error:
        print("flow report: %s" % error, file=sys.stderr)
        return 1
    for name, value in found.items():
        print("%s = %s" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
