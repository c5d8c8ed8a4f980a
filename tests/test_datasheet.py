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


# electrical characteristics, the README's summary and the quoted figures

CROSSINGS = os.path.join(CASES, "datasheet_crossings.md")
LINEARITY = os.path.join(CASES, "datasheet_linearity.md")
PINS = os.path.join(CASES, "datasheet_pins.md")
SECTION_REPORT = {"version": "1.6c", "verdict": "PASS", "figures": {"section_a2.area_um2": 286420.7},
                  "checks": {"spec": {"items": [{"name": "section_noise", "status": "pass"}]}}}

TRIM_RECORD_CASE = """# Trim record

| Corner | Temperature (C) | Code found | fc at code 16 (MHz) | fc after trim (MHz) | Bandwidth after trim (MHz) | Image rejection after trim (dB) | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 15 | 1.945 | 2.000 | 1.970 | 48.5 | schematic | fc inside 1.9 to 2.1 MHz |
| slow | 27 | 8 | 1.513 | 2.020 | 1.913 | 48.8 | schematic | fc inside 1.9 to 2.1 MHz |

| Corner | Temperature (C) | Code held | fc with the code held (MHz) | fc with the code found there (MHz) | Netlist | Status |
|---|---|---|---|---|---|---|
| tt | -40 | 15 | 2.060 | 1.998 | schematic | fc inside 1.9 to 2.1 MHz |
| tt | 85 | 15 | 1.940 | 2.014 | schematic | fc inside 1.9 to 2.1 MHz |
| slow | -40 | 8 | 2.080 | 1.989 | schematic | fc inside 1.9 to 2.1 MHz |
| slow | 85 | 8 | 1.959 | 2.054 | schematic | fc inside 1.9 to 2.1 MHz |
"""


def make_full_run(folder):
    """Write the sign-off case with every row that the characteristics read, and the section's report."""
    with open(os.path.join(CASES, "datasheet_characteristics.json")) as stream:
        case = json.load(stream)
    macro = folder / "robiq"
    (macro / "spec").mkdir(parents=True)
    (macro / "config.toml").write_text(case["config"])
    (macro / "report.json").write_text(json.dumps(case["report"]))
    (macro / "spec" / "values.csv").write_text("\n".join(case["values"]) + "\n")
    for name, text in case["files"].items():
        path = macro / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    section = folder / "section_a2"
    (section / "spec").mkdir(parents=True)
    (section / "report.json").write_text(json.dumps(SECTION_REPORT))
    (section / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nsection_noise,tt temp=85,70,uVrms,extracted\n")
    print("wrote the full sign-off case in %s" % folder)
    return (datasheet.SignoffRun(macro, macro / "config.toml"), datasheet.SignoffRun(section, datasheet.SECTION_CONFIG))


def characteristics(tmp_path, crossings=CROSSINGS, linearity=LINEARITY, pins=PINS):
    macro, section = make_full_run(tmp_path / "runs")
    text = datasheet.characteristics_table(macro, section, datasheet.Crossings(crossings), datasheet.Linearity(linearity),
                                           datasheet.Pins(pins), datasheet.DUT.read_text())
    return {line.split(" | ")[0][2:] + " / " + line.split(" | ")[1]: line for line in text.splitlines() if line.startswith("| ")}


def test_characteristics_cover_corners_and_crossings(tmp_path):
    lines = characteristics(tmp_path)
    for line in lines.values():
        print(line)
    centre = lines["Centre frequency after trim / code found at each corner"]
    assert "| 1.989 | 2.011 | 2.044 | MHz |" in centre
    assert "least at slow, greatest at ff_hot_high_rc" in centre
    bandwidth = lines["-3 dB bandwidth after trim / code found at each corner"]
    assert "| 1.865 | 1.970 | 1.979 | MHz |" in bandwidth
    assert "| 46.2 |  |  | dB |" in lines["Image rejection, +2 MHz over -2 MHz / worst of 2 mismatch samples at each corner"]
    assert "| 1.943 |  | 2.017 | MHz |" in lines["Centre frequency after trim / 2 mismatch samples at each corner"]
    assert "| 115 | 121 | 128 | uVrms |" in lines["Input-referred noise, 1 to 3 MHz / 85 C, estimated from .noise"]
    assert "greatest at slow at 85 C" in lines["Input-referred noise, 1 to 3 MHz / 85 C, estimated from .noise"]
    assert "|  |  | 3.36 | mV |" in lines["Differential output offset, I and Q / untrimmed, worst of 2 mismatch samples at each corner"]
    assert "| 0.59 | 1.95 | 3.02 | mV |" in lines["Output error 9 us after release from vdd / inputs held at vdd through the supply ramp"]
    assert "| 6.62 | 7.61 | 8.34 | mA |" in lines["Supply current / test mode, while the search runs"]
    assert "| 35.0 | 39.5 | 43.3 | kohm |" in lines["Input impedance, differential, each channel / at 2 MHz"]
    assert "|  |  | 1 | pF |" in lines["Output load, each output pin to ground / every filter bench runs with it"]
    assert "| 0.371 | 0.393 | 0.413 | pF |" in lines["Load of trim4 / rising from 0 to vdd through 1 kohm, the other pins held"]
    assert "| -3.3 | -3.3 | +0.0 | % |" in lines["Move of the centre frequency after trim / bench clock -2 % off 16 MHz"]
    assert "|  | 17.6 |  | V peak differential |" in lines["In-band IIP3, input-referred, per tone / tones at +1.9 and +2.1 MHz, tt"]
    assert "|  | 9.4 |  | V peak differential |" in lines[
        "Out-of-band IIP3, input-referred, per tone / tones at +4 and +6 MHz, product at +2 MHz, tt"]
    assert "| 1214 |  |  | mV peak differential |" in lines["Largest input within 0.1 dB of the small-signal gain / tone at +2 MHz, tt"]
    assert "|  | +0.884 |  | dB |" in lines["Largest change of gain / tone at +2 MHz up to the largest level run, tt, the gain expands"]
    change = [line for key, line in lines.items() if key.startswith("Input level for a 1 dB change of gain")][0]
    assert "| 1365 |  |  | mV peak differential |" in change and "less than 1 dB" in change
    assert "|  | 0.286 |  | mm^2 |" in [line for key, line in lines.items() if key.startswith("Area of section A2")][0]
    narrow = lines["Narrow mode: -3 dB bandwidth after trim / narrow high, code found at each corner"]
    assert "| 0.970 | 1.026 | 1.026 | MHz |" in narrow and "least at ss_cold_low_rc, greatest at tt" in narrow
    assert "| 1.950 | 1.996 | 1.996 | MHz |" in lines["Narrow mode: centre frequency after trim / narrow high, code found at each corner, no mismatch"]
    assert "| 51.5 |  |  | dB |" in lines["Narrow mode: image rejection / worst of 2 mismatch samples at each corner"]
    assert "| 86 | 89 | 91 | uVrms |" in lines["Narrow mode: input-referred noise, 1.5 to 2.5 MHz / 85 C, estimated from .noise"]
    assert "| 3.18 | 3.22 | 3.31 | us |" in lines["Settling after narrow rises / gain at +2 MHz within 1 % of its final value"]
    rout = lines["vcm output resistance / DC, +-2 uA into the pin"]
    assert "| 3.69 | 4.46 | 5.26 | kohm |" in rout and "least at ss_cold_low_rc, greatest at ff_hot_high_rc" in rout
    assert "static_pins at the three corners and 9 crossings" in rout
    load = [line for key, line in lines.items() if key.startswith("Least resistor across each output pair")][0]
    assert "| 2 | 2 | 5 | kohm |" in load
    sequence = "datasheet's test-mode sequence from a 1 us supply ramp, code read on sdo"
    centre = lines["Centre frequency after trim / " + sequence]
    assert "| 1.990 | 2.010 | 2.044 | MHz |" in centre and "at the 3 crossings" in centre
    assert "| 1.880 | 2.041 | 2.092 | MHz |" in lines["-3 dB bandwidth after trim / " + sequence]
    start = [line for key, line in lines.items() if key.startswith("Start-up time")][0]
    assert "| 2.2 | 3.0 | 3.9 | us |" in start and "greatest at ss_cold_low_rc" in start
    ripple = [line for key, line in lines.items() if key.startswith("Ripple of vcm")][0]
    assert "|  |  | 0.131 | mV |" in ripple and "worst at ff_hot_high_rc" in ripple


def test_crossings_in_either_order_give_the_same_line(tmp_path):
    text = open(CROSSINGS).read()
    rows = [line for line in text.splitlines() if line.startswith("| trim_ac ")]
    reordered = tmp_path / "crossings.md"
    reordered.write_text(text.replace("\n".join(rows), "\n".join(rows[::-1])))
    first = characteristics(tmp_path / "first")
    second = characteristics(tmp_path / "second", crossings=reordered)
    key = "-3 dB bandwidth after trim / code found at each corner"
    assert first[key].split(" | ")[2:6] == second[key].split(" | ")[2:6]


def test_failed_crossing_run_fails(tmp_path):
    text = open(CROSSINGS).read()
    failed = tmp_path / "crossings.md"
    failed.write_text(text + "| trim_ac | ss_hot_low_rc | not stated | run failed |  |  | exit 1: no output |\n")
    with pytest.raises(MeasurementError, match="trim_ac failed at ss_hot_low_rc"):
        characteristics(tmp_path, crossings=failed)


def test_missing_crossing_value_fails(tmp_path):
    text = open(CROSSINGS).read()
    short = tmp_path / "crossings.md"
    short.write_text("\n".join(line for line in text.splitlines()
                               if not (line.startswith("| trim_ac | ff_hot_high_rc") and "bandwidth" in line)) + "\n")
    with pytest.raises(MeasurementError, match="at ff_hot_high_rc"):
        characteristics(tmp_path, crossings=short)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MeasurementError, match="make crossings"):
        datasheet.Crossings(tmp_path / "crossings.md")
    with pytest.raises(MeasurementError, match="make linearity"):
        datasheet.Linearity(tmp_path / "linearity.md")
    with pytest.raises(MeasurementError, match="make pins"):
        datasheet.Pins(tmp_path / "pins.md")


def test_missing_or_garbled_linearity_figure_fails(tmp_path):
    text = open(LINEARITY).read()
    missing = tmp_path / "missing.md"
    missing.write_text("\n".join(line for line in text.splitlines() if not line.startswith("| trim4_pf_slow ")) + "\n")
    with pytest.raises(MeasurementError, match="trim4_pf_slow"):
        characteristics(tmp_path / "first", linearity=missing)
    garbled = tmp_path / "garbled.md"
    garbled.write_text(text.replace("| 39.5 |", "| 39.x5 |"))
    with pytest.raises(MeasurementError, match="not a figure"):
        characteristics(tmp_path / "second", linearity=garbled)


def test_missing_test_mode_current_fails(tmp_path):
    macro, section = make_full_run(tmp_path / "runs")
    log = macro.run_folder("system", "slow") / "run.log"
    log.write_text(log.read_text().replace("idd_test_ma", "idd_other"))
    with pytest.raises(MeasurementError, match="prints idd_test_ma"):
        datasheet.characteristics_table(macro, section, datasheet.Crossings(CROSSINGS), datasheet.Linearity(LINEARITY),
                                        datasheet.Pins(PINS), datasheet.DUT.read_text())


def test_missing_area_fails(tmp_path):
    macro, section = make_full_run(tmp_path / "runs")
    section.report["figures"] = {}
    with pytest.raises(MeasurementError, match="no figure section_a2.area_um2"):
        datasheet.summary_table(macro, section, datasheet.Crossings(CROSSINGS))


def test_summary_table(tmp_path):
    macro, section = make_full_run(tmp_path / "runs")
    text = datasheet.summary_table(macro, section, datasheet.Crossings(CROSSINGS))
    print(text)
    assert "| Centre frequency after trim | 1.989 to 2.044 MHz | 1.9 to 2.1 MHz |" in text
    assert "| Image rejection, +2 MHz over -2 MHz | 46.2 dB or more over 2 mismatch samples at each corner | at least 38 dB |" in text
    assert "| Supply current at tt | 7.53 mA | at most 8.5 mA at tt |" in text
    assert "| 0.286 mm^2 |" in text
    assert "verdict PASS" in text.splitlines()[0]


def test_quoted_figures_name_their_runs(tmp_path):
    macro, _ = make_full_run(tmp_path / "runs")
    record = tmp_path / "trim.md"
    record.write_text(TRIM_RECORD_CASE)
    figures = datasheet.quoted_figures(macro, datasheet.Crossings(CROSSINGS), record)
    for name, text in figures.items():
        print("%s: %s" % (name, text))
    assert figures["fc_mismatch"].startswith("1.943 to 2.017 MHz over 2 samples at each corner (trim_ac")
    assert figures["startup_worst"].startswith("3.02 mV, the worst of startup")
    assert figures["drift"].startswith("-3.0 to +3.0 % (held_code")
    assert figures["noise_code_slow"].startswith("7 (noise at slow and 85 C")
    assert figures["trim_tt"].startswith("code 15 and fc 2.011 MHz (trim_ac at tt")
    assert figures["cm_loop_gain_least"].startswith("35.9 dB")
    assert figures["replica_margin_least"].startswith("48.7 degrees")
    for text in figures.values():
        assert "sign-off run" in text or "trim.md" in text


def test_drift_refuses_a_failed_held_run(tmp_path):
    record = tmp_path / "trim.md"
    record.write_text(TRIM_RECORD_CASE.replace("| 1.959 |", "| |"))
    with pytest.raises(MeasurementError, match="no figure"):
        datasheet.drift_text(record)
    record.write_text(TRIM_RECORD_CASE.split("| Corner | Temperature (C) | Code held")[0])
    with pytest.raises(MeasurementError, match="held code"):
        datasheet.drift_text(record)


def test_spans_are_filled_and_unknown_names_fail():
    text = "Lands on code <!-- figure code -->8<!-- end --> now, fc <!-- figure fc -->old<!-- end -->.\n"
    filled = datasheet.fill_spans(text, {"code": "7 (noise)", "fc": "2.011 MHz", "spare": "x"}, "failures.md")
    assert filled == "Lands on code <!-- figure code -->7 (noise)<!-- end --> now, fc <!-- figure fc -->2.011 MHz<!-- end -->.\n"
    with pytest.raises(MeasurementError, match="quotes fc"):
        datasheet.fill_spans(text, {"code": "7"}, "failures.md")


def test_substitutions_are_written_and_unknown_names_fail():
    text = "Case\n\n   within |startup| of vcm.\n\n.. figures begin\n.. |old| replace:: x\n.. figures end\n"
    filled = datasheet.fill_substitutions(text, {"startup": "3.02 mV (`doc/crossings.md`)", "other": "y"}, "review.rst")
    print(filled)
    assert ".. |startup| replace:: 3.02 mV (``doc/crossings.md``)" in filled
    assert "|old|" not in filled and "|other|" not in filled
    with pytest.raises(MeasurementError, match="quotes startup"):
        datasheet.fill_substitutions(text, {}, "review.rst")
    with pytest.raises(MeasurementError, match="figures begin"):
        datasheet.fill_substitutions("no markers |startup|\n", {"startup": "1"}, "review.rst")


def test_tables_with_a_short_row_fail():
    with pytest.raises(MeasurementError, match="cells"):
        datasheet.markdown_tables("| A | B |\n|---|---|\n| 1 |\n")


def test_places_read_as_words():
    assert datasheet.place("slow temp=85") == "slow at 85 C"
    assert datasheet.place("tt temp=-40") == "tt at -40 C"
    assert datasheet.place("fast sample 3") == "fast sample 3"


def test_main_fills_every_document(tmp_path, monkeypatch):
    macro, section = make_full_run(tmp_path / "runs")
    documents = tmp_path / "documents"
    documents.mkdir()
    for name in ("doc/datasheet.md", "README.md", "doc/design_review.rst", "doc/failures.md"):
        (documents / os.path.basename(name)).write_text((datasheet.ROOT / name).read_text())
    record = datasheet.Path(CASES) / "datasheet_trim.md"
    for picture in ("section_a2_layout.png", "response_tt.png", "model_sweep.png", "noise_tt.png"):
        (documents / picture).write_bytes(b"png")
    (documents / "doc").mkdir()
    (documents / "doc" / "section_a2_layout.png").write_bytes(b"png")
    settings = {"MACRO_RUN": macro.folder, "SECTION_RUN": section.folder, "MACRO_CONFIG": macro.folder / "config.toml",
                "README": documents / "README.md", "REVIEW": documents / "design_review.rst",
                "FAILURES": documents / "failures.md", "TRIM_RECORD": record, "CROSSINGS_RECORD": datasheet.Path(CROSSINGS),
                "LINEARITY_RECORD": datasheet.Path(LINEARITY), "MODEL_SWEEP_RECORD": datasheet.Path(CASES) / "datasheet_model_sweep.md",
                "GATES_RECORD": datasheet.Path(CASES) / "datasheet_system_gates.md", "PINS_RECORD": datasheet.Path(PINS),
                "ROWS": ROWS[1:3]}
    for name, value in settings.items():
        monkeypatch.setattr(datasheet, name, value)
    assert datasheet.main([str(documents / "datasheet.md")]) == 0

    sheet = (documents / "datasheet.md").read_text()
    assert "| Centre frequency after trim | code found at each corner | 1.989 | 2.011 | 2.044 | MHz |" in sheet
    assert "| Image rejection, worst of 2 mismatch samples (dB) | at least 38 | 46.5 | 46.2 | 46.3 |" in sheet
    readme = (documents / "README.md").read_text()
    assert readme.index("<!-- summary begin -->") < readme.index("## Design")
    assert "| -3 dB bandwidth after trim | 1.865 to 1.979 MHz | 1.8 to 2.2 MHz |" in readme
    review = (documents / "design_review.rst").read_text()
    assert ".. |fc_mismatch| replace:: 1.943 to 2.017 MHz over 2 samples" in review
    assert ".. |drift| replace:: -3.1 to +2.7 %" in review
    assert "| `make model-sweep` |" in readme and "in 6.2 minutes of wall time (`" in readme
    assert "3 runs at once, the longest 106 minutes of ngspice" in readme
    failures = (documents / "failures.md").read_text()
    assert "<!-- figure noise_code_slow -->7 (noise at slow and 85 C" in failures
    assert "<!-- figure cm_loop_gain_least -->35.9 dB" in failures


def test_main_fails_without_a_sign_off_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "MACRO_RUN", tmp_path / "robiq")
    assert datasheet.main([str(datasheet.DOCUMENT)]) == 1


def test_wall_time_read_from_each_kind_of_record(tmp_path):
    record = tmp_path / "record.md"
    record.write_text("# Record\n\n## Runs\n\n12 runs, 2 at once, in 20.4 minutes of wall time.\n")
    print(datasheet.wall_time(record))
    assert datasheet.wall_time(record).startswith("12 runs, 2 at once, in 20.4 minutes of wall time (`")
    assert datasheet.wall_time(datasheet.Path(CASES) / "datasheet_system_gates.md").startswith(
        "3 runs at once, the longest 106 minutes of ngspice")
    record.write_text("# Record\n\nNo account of the runs.\n")
    assert datasheet.wall_time(record).startswith("not recorded in `")

    # two accounts, a garbled table or no record fail
    record.write_text("a in 1.0 minutes of wall time.\nb in 2.0 minutes of wall time.\n")
    with pytest.raises(MeasurementError, match="2 wall times"):
        datasheet.wall_time(record)
    record.write_text("| Corner | ngspice wall time (min) |\n|---|---|\n| tt | |\n")
    with pytest.raises(MeasurementError, match="no wall time"):
        datasheet.wall_time(record)
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.wall_time(tmp_path / "gone.md")


def test_pins_record_needs_every_corner_and_figure(tmp_path):
    text = open(PINS).read()
    no_slow = tmp_path / "no_slow.md"
    no_slow.write_text("\n".join(line for line in text.splitlines() if not line.startswith("| vcm_v_slow ")) + "\n")
    with pytest.raises(MeasurementError, match="no run at slow"):
        datasheet.Pins(no_slow)
    short = tmp_path / "short.md"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("| iref_v_ss_hot_high_rc ")) + "\n")
    with pytest.raises(MeasurementError, match="iref_v_ss_hot_high_rc"):
        characteristics(tmp_path / "short", pins=short)
    garbled = tmp_path / "garbled.md"
    garbled.write_text(text.replace("| 4.459 |", "| 4.4x59 |"))
    with pytest.raises(MeasurementError, match="not a figure"):
        characteristics(tmp_path / "garbled", pins=garbled)
