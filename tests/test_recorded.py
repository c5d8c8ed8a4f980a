"""Recorded signoff sim runs"""

from robiq.recorded import Run

CLOSING = "Not a sign-off. Schematic of bias, replica, comparator; runs in build/trim/runs/x/spec"


def test_printed_figures_with_settings(tmp_path):
    stdout = "held_code tt held_code=15.0 temp=85.0: fc_mhz=1.9498, bw_mhz=1.8974, code=15\n" + CLOSING + "\n"
    run = Run("held_code", "tt", tmp_path, 0, stdout, "")
    assert run.figures() == {"fc_mhz": 1.9498, "bw_mhz": 1.8974, "code": 15.0}


def test_printed_figures_of_another_bench_are_left_out(tmp_path):
    stdout = "trim_ac tt: fc_mhz=2.01\ntrim_ac_long tt: fc_mhz=3\ntrim_ac ttx: fc_mhz=4\n"
    run = Run("trim_ac", "tt", tmp_path, 0, stdout, "")
    assert run.printed() == ["fc_mhz=2.01"]


def test_garbled_printed_line_gives_no_figures(tmp_path):
    for line in ("test_mode tt: code=15, fc_mhz=two", "test_mode tt: the command failed", "test_mode tt: code=1\ntest_mode tt: code=2"):
        run = Run("test_mode", "tt", tmp_path, 0, line + "\n", "")
        assert run.figures() == {}


def test_netlist_names_extracted_cells(tmp_path):
    cells = tmp_path / "spec" / "trim_ac" / "tt" / "cells.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("* The cells of bench trim_ac\n* section_a2, extracted by Magic\n.subckt section_a2 a\n")
    run = Run("trim_ac", "tt", tmp_path, 0, CLOSING + "\n", "")
    assert run.netlist() == "Schematic of bias, replica, comparator, extracted section_a2"
    assert Run("trim_ac", "tt", tmp_path / "none", 0, "", "").netlist() == "not stated"


def test_rows_and_last_line(tmp_path):
    table = tmp_path / "spec" / "table.md"
    table.parent.mkdir(parents=True)
    table.write_text("| Row | Limit |\n|---|---|\n| fc | 1.9 to 2.1 |\n")
    run = Run("trim_ac", "tt", tmp_path, 1, "", "error: a | b\n")
    assert run.rows() == [["fc", "1.9 to 2.1"]]
    assert run.last_line() == "error: a / b"
    assert Run("trim_ac", "tt", tmp_path, 1, "", "").last_line() == "no output"


def test_shortened_line_takes_the_figures_from_the_log(tmp_path):
    print("reading a shortened printed line")
    stdout = "output_loads ff_cold: code=16, least_kohm=5 and 3 more\n" + CLOSING + "\n"
    run = Run("output_loads", "ff_cold", tmp_path, 0, stdout, "")
    assert run.figures() == {}
    log = tmp_path / "spec" / "output_loads" / "ff_cold" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("running load_1k.sp\ncode = 16\nleast_kohm = 5\ntone_error_db = -0.0361\nac_least_kohm = 1\n")
    assert run.figures() == {"code": 16.0, "least_kohm": 5.0, "tone_error_db": -0.0361, "ac_least_kohm": 1.0}
    log.write_text("code = 16\nleast_kohm = five\n")
    assert run.figures() == {}
