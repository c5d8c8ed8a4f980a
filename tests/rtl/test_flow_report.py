"""Figures from the stock flow's reports"""

import json
import os
import subprocess
import sys

import pytest

from flow import report
from flow.report import FlowReportError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def slack_table(groups):
    lines = ["Group                                    Slack",
             "----------------------------------------------"]
    lines.extend("%-40s %9.4f" % (name, value) for name, value in groups)
    return "\n".join(lines) + "\n\n"


def corner_report(values):
    """Return a corner report from {(corner, check): [(group, slack), ...]}."""
    text = ""
    for (corner, check), groups in values.items():
        text += "corner %s %s\n" % (corner, check) + slack_table(groups)
    return text


SLACK = {
    ("slow", "setup"): [("asynchronous", 29.7240), ("clk", 3.9189)],
    ("slow", "hold"): [("asynchronous", 30.8317), ("clk", 0.8203)],
    ("fast", "setup"): [("asynchronous", 30.2119), ("clk", 5.5808)],
    ("fast", "hold"): [("asynchronous", 0.0500), ("clk", 0.1853)],
}


def write_reports(folder, slack=SLACK, route_entries=0, router_count=0, antenna=(0, 0), drc="0\n",
                  metrics=None):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corner_slack.rpt").write_text(corner_report(slack))
    (reports / "5_route_drc.rpt").write_text(
        "".join("violation type: Short\n    srcs: net%d\n    bbox = ( 0, 0 ) - ( 1, 1 ) on Layer met1\n" % k
                for k in range(route_entries)))
    (logs / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 12.\n"
        "[INFO DRT-0199]   Number of violations = %d.\n"
        "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
        "[INFO ANT-0002] Found %d net violations.\n[INFO ANT-0001] Found %d pin violations.\n"
        % (router_count, antenna[0], antenna[1]))
    (reports / "6_drc_count.rpt").write_text(drc)
    if metrics is None:
        worst_setup = min(min(value for _, value in slack[(corner, "setup")]) for corner in ("slow", "fast"))
        worst_hold = min(min(value for _, value in slack[(corner, "hold")]) for corner in ("slow", "fast"))
        metrics = {"finish__timing__setup__ws": worst_setup, "finish__timing__hold__ws": worst_hold}
    (logs / "6_report.json").write_text(json.dumps(metrics))
    return reports, logs


def test_corner_slack_takes_worst_group():
    slack = report.corner_slack(corner_report(SLACK))
    print("corner slack %s" % slack)
    assert slack[("slow", "setup")] == pytest.approx(3.9189)
    assert slack[("fast", "hold")] == pytest.approx(0.0500)


def test_negative_slack_keeps_its_sign():
    values = dict(SLACK)
    values[("slow", "setup")] = [("clk", -1.2500)]
    slack = report.corner_slack(corner_report(values))
    assert slack[("slow", "setup")] == pytest.approx(-1.25)
    assert report.worst(slack, "setup") == pytest.approx(-1.25)


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_over_corners_in_both_orders(worse):
    values = dict(SLACK)
    better = "fast" if worse == "slow" else "slow"
    values[(worse, "hold")] = [("clk", 0.1000)]
    values[(better, "hold")] = [("clk", 0.9000)]
    slack = report.corner_slack(corner_report(values))
    assert report.worst(slack, "hold") == pytest.approx(0.1)


def test_missing_corner_fails():
    values = {key: groups for key, groups in SLACK.items() if key[0] == "slow"}
    with pytest.raises(FlowReportError, match="fast"):
        report.corner_slack(corner_report(values))


def test_empty_section_fails():
    values = dict(SLACK)
    values[("fast", "hold")] = []
    with pytest.raises(FlowReportError, match="no hold slack at the fast corner"):
        report.corner_slack(corner_report(values))


def test_garbled_line_fails():
    text = corner_report(SLACK).replace("3.9189", "3.9x89")
    with pytest.raises(FlowReportError, match="not a slack"):
        report.corner_slack(text)


def test_figures_from_reports(tmp_path):
    reports, logs = write_reports(tmp_path, route_entries=2, router_count=2, antenna=(1, 2), drc="5\n")
    found = report.figures(reports, logs)
    print("figures %s" % found)
    assert found["setup_slack_ns"] == pytest.approx(3.9189)
    assert found["hold_slack_ns"] == pytest.approx(0.05)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.8203)
    assert found["route_violations"] == 2
    assert found["antenna_violations"] == 3
    assert found["drc_violations"] == 5
    assert found["violations"] == 10


def test_metrics_that_disagree_fail(tmp_path):
    reports, logs = write_reports(tmp_path, metrics={"finish__timing__setup__ws": 3.9189,
                                                     "finish__timing__hold__ws": 0.1})
    with pytest.raises(FlowReportError, match="hold"):
        report.figures(reports, logs)


def test_missing_metric_fails(tmp_path):
    reports, logs = write_reports(tmp_path, metrics={"finish__timing__setup__ws": 3.9189})
    with pytest.raises(FlowReportError, match="missing"):
        report.figures(reports, logs)


def test_router_count_that_disagrees_fails(tmp_path):
    reports, logs = write_reports(tmp_path, route_entries=1, router_count=0)
    with pytest.raises(FlowReportError, match="counts"):
        report.figures(reports, logs)


def test_missing_antenna_counts_fail():
    with pytest.raises(FlowReportError, match="antenna"):
        report.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


@pytest.mark.parametrize("text", ["", "none\n", "1 2\n"])
def test_garbled_drc_count_fails(text):
    with pytest.raises(FlowReportError):
        report.drc_count(text)


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_drc_count.rpt"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = write_reports(tmp_path)
    os.remove(reports / name)
    with pytest.raises(FlowReportError, match="missing"):
        report.figures(reports, logs)


def test_command_prints_no_figure_on_failure(tmp_path):
    result = subprocess.run([sys.executable, "-m", "flow.report"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=ROOT))
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert " = " not in result.stdout
