"""Datasheet tables"""

import csv
import json
import os

import pytest

from robiq import datasheet
from robiq.datasheet import Row
from robiq.errors import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

ROWS = (
    Row("Code found by the search", printed=("trim_ac", "code"), form="%d"),
    Row("Centre frequency after trim (MHz)", spec="centre_frequency", form="%.3f"),
    Row("Image rejection, worst of {samples} mismatch samples (dB)", spec="image_rejection", form="%.1f"),
    Row("Output offset of I, worst of {samples} samples (mV)", spec="offset_i", stretch="offset_i_stretch", form="%.2f"),
    Row("Failures of the logic bench", spec="logic_bench", form="%d"),
)

HELD_TABLE = """# Trim record

## Code found at 27 C, held at other temperatures

| Corner | Temperature (C) | Code held | fc with the code held (MHz) | fc with the code found there (MHz) | Netlist | Status |
|---|---|---|---|---|---|---|
| tt | -40 | 15 | 2.061 | 2.011 | schematic | fc inside 1.9 to 2.1 MHz |
| tt | 85 | 15 | 1.950 | 2.007 | schematic | fc inside 1.9 to 2.1 MHz |
| slow | -40 | 12 | 2.001 | 1.989 | schematic | fc inside 1.9 to 2.1 MHz |
| slow | 85 | 12 | 1.890 | 2.054 | schematic | fc outside 1.9 to 2.1 MHz |
| fast | -40 | 20 | 2.080 | 2.003 | schematic | fc inside 1.9 to 2.1 MHz |
| fast | 85 | 20 | 1.960 | 2.007 | schematic | fc inside 1.9 to 2.1 MHz |

## Replica with an offset source

| Corner | Temperature (C) | Offset (mV) | Code found | Code without the source | fc after trim (MHz) | Netlist | Status |
|---|---|---|---|---|---|---|---|
| tt | 27 | +3 | 15 | 15 | 2.011 | schematic | fc inside 1.9 to 2.1 MHz |
| tt | 27 | -3 | 14 | 15 | 2.070 | schematic | fc inside 1.9 to 2.1 MHz |
| slow | -40 | +3 | 9 | 9 | 1.989 | schematic | fc inside 1.9 to 2.1 MHz |
| slow | -40 | -3 | 9 | 9 | 1.989 | schematic | fc inside 1.9 to 2.1 MHz |
| fast | 85 | +3 | 24 | 24 | 2.007 | schematic | fc inside 1.9 to 2.1 MHz |
| fast | 85 | -3 | | not run | | schematic | run failed, exit 1: no code |
| slow | 85 | +3 | 7 | 7 | 2.054 | schematic | fc inside 1.9 to 2.1 MHz |
| slow | 85 | -3 | 6 | 7 | 2.098 | schematic | fc inside 1.9 to 2.1 MHz |

## Runs
"""


def make_run(folder):
    """Write the small sign-off run of tests/cases into a folder."""
    with open(os.path.join(CASES, "datasheet_run.json")) as stream:
        case = json.load(stream)
    (folder / "spec").mkdir(parents=True)
    (folder / "config.toml").write_text(case["config"])
    (folder / "report.json").write_text(json.dumps(case["report"]))
    (folder / "spec" / "values.csv").write_text("\n".join(case["values"]) + "\n")
    for name, text in case["files"].items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    print("wrote the sign-off case in %s" % folder)
    return folder


def table(folder):
    text = datasheet.results_table(folder, None, ROWS, folder / "config.toml")
    return text.split("\n\n", 1)[1]


def test_case_gives_expected_table(tmp_path):
    run = make_run(tmp_path / "robiq")
    with open(os.path.join(CASES, "datasheet_table.md")) as stream:
        expected = stream.read().strip()
    assert table(run) == expected


def test_header_names_report_and_verdict(tmp_path):
    run = make_run(tmp_path / "robiq")
    text = datasheet.results_table(run, None, ROWS, run / "config.toml")
    assert "report.json` (signoff 1.6c, verdict OPEN)" in text.splitlines()[0]


def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path / "robiq")
    os.remove(run / "report.json")
    with pytest.raises(MeasurementError, match="report.json is missing"):
        table(run)


def test_partial_run_fails(tmp_path):
    run = make_run(tmp_path / "robiq")
    report = json.loads((run / "report.json").read_text())
    report["verdict"] = "PARTIAL"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(MeasurementError, match="partial"):
        table(run)


def test_missing_corner_value_fails(tmp_path):
    run = make_run(tmp_path / "robiq")
    values = run / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines() if not line.startswith("centre_frequency,fast")]
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="no centre_frequency at fast"):
        table(run)


def test_missing_printed_figure_fails(tmp_path):
    run = make_run(tmp_path / "robiq")
    (run / "spec" / "trim_ac" / "slow" / "command.log").write_text("running search.sp\n")
    with pytest.raises(MeasurementError, match="prints code"):
        table(run)


def test_missing_cell_netlist_fails(tmp_path):
    run = make_run(tmp_path / "robiq")
    os.remove(run / "spec" / "offset" / "slow_sample_1" / "cells.spice")
    with pytest.raises(MeasurementError, match="cells.spice is missing"):
        table(run)


def test_garbled_value_fails(tmp_path):
    run = make_run(tmp_path / "robiq")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.0113", "2.01x3"))
    with pytest.raises(MeasurementError, match="not a number"):
        table(run)


def test_row_without_status_fails(tmp_path):
    run = make_run(tmp_path / "robiq")
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(MeasurementError, match="no status for row centre_frequency"):
        table(run)


def test_worst_follows_the_limit_in_both_orders():
    low = {"name": "low", "min": 38}
    high = {"name": "high", "max": 12}
    both = {"name": "both", "min": 1.9, "max": 2.1}
    assert datasheet.reduce_values(low, [46.5, 37.2], "%.1f") == "37.2"
    assert datasheet.reduce_values(low, [37.2, 46.5], "%.1f") == "37.2"
    assert datasheet.reduce_values(high, [7.5, 1.1], "%.1f") == "7.5"
    assert datasheet.reduce_values(high, [1.1, 7.5], "%.1f") == "7.5"
    assert datasheet.reduce_values(both, [2.017, 1.943], "%.3f") == "1.943 to 2.017"
    assert datasheet.reduce_values(both, [2.011], "%.3f") == "2.011"


def test_limit_words():
    assert datasheet.limit_text({"name": "a", "min": 38}) == "at least 38"
    assert datasheet.limit_text({"name": "a", "max": 8.5, "corners": ["tt"]}) == "at most 8.5 at tt"
    assert datasheet.limit_text({"name": "a", "min": 45, "corners": ["tt"], "stretch": True}) == "at least 45 at tt (stretch)"
    with pytest.raises(MeasurementError):
        datasheet.limit_text({"name": "a"})


def test_markers_replace_only_their_part():
    text = "# Sheet\n\nbefore\n<!-- results begin -->\nold\n<!-- results end -->\nafter\n"
    assert datasheet.replace_between(text, "results", "new") == \
        "# Sheet\n\nbefore\n<!-- results begin -->\nnew\n<!-- results end -->\nafter\n"
    with pytest.raises(MeasurementError):
        datasheet.replace_between("no markers\n", "results", "new")
    with pytest.raises(MeasurementError):
        datasheet.replace_between("<!-- results end -->\n<!-- results begin -->\n", "results", "new")


def test_drift_table_quotes_the_record(tmp_path):
    record = tmp_path / "trim.md"
    record.write_text(HELD_TABLE)
    text = datasheet.quoted_table("drift", record)
    assert "| slow | 85 | 12 | 1.890 | 2.054 | schematic |" in text
    assert text.count("\n| ") == 7


def test_drift_table_refuses_a_failed_run(tmp_path):
    record = tmp_path / "trim.md"
    record.write_text(HELD_TABLE.replace("| 1.890 |", "| |"))
    with pytest.raises(MeasurementError, match="not a figure"):
        datasheet.quoted_table("drift", record)


def test_offset_table_refuses_a_failed_run(tmp_path):
    record = tmp_path / "trim.md"
    record.write_text(HELD_TABLE)
    with pytest.raises(MeasurementError, match="replica_offset row at fast 85 C"):
        datasheet.quoted_table("offset", record)
    record.write_text(HELD_TABLE.replace("| fast | 85 | -3 | | not run | |", "| fast | 85 | -3 | 23 | 24 | 2.012 |"))
    text = datasheet.quoted_table("offset", record)
    assert "| fast | 85 | -3 | 23 | 24 | 2.012 | schematic |" in text


def test_drift_table_needs_the_record(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.quoted_table("drift", tmp_path / "trim.md")
    (tmp_path / "trim.md").write_text(HELD_TABLE.split("| tt | 85")[0])
    with pytest.raises(MeasurementError, match="rows, not 6"):
        datasheet.quoted_table("drift", tmp_path / "trim.md")


def test_missing_picture_is_listed(tmp_path):
    (tmp_path / "there.png").write_bytes(b"png")
    text = "![a](there.png)\n![b](gone.png)\n"
    assert datasheet.missing_images(text, tmp_path) == ["gone.png"]


def test_case_values_are_unequal():
    """Guard the case itself, so a worst pick can't pass by accident."""
    with open(os.path.join(CASES, "datasheet_run.json")) as stream:
        case = json.load(stream)
    rows = list(csv.DictReader(case["values"]))
    for name in ("image_rejection", "offset_i"):
        for corner in ("tt", "slow", "fast"):
            values = [row["value"] for row in rows if row["row"] == name and row["where"].startswith(corner + " ")]
            assert len(set(values)) == len(values) == 2
