"""Crossings record"""

import tomllib

from robiq import crossings, datasheet, recorded


def test_config_sets_resistors_and_capacitors_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(recorded, "ROOT", tmp_path)
    config = tmp_path / "build" / "robiq.toml"
    monkeypatch.setattr(crossings, "CONFIG", config)
    crossings.write_config()
    with open(config, "rb") as stream:
        written = tomllib.load(stream)
    print(config.read_text())
    assert written["include"] == "signoff/robiq.toml"
    corners = {corner["name"]: corner for corner in written["corner"]}
    assert list(corners) == [crossing[0] for crossing in crossings.CROSSINGS + crossings.SUPPLY_TEMPERATURE]
    assert corners["tt_low_cold"] == {"name": "tt_low_cold", "process": "tt", "vdd": 1.62, "temp": -40, "res": "typ", "cap": "typ"}
    assert corners["ff_hot_low_res_high_cap"] == {"name": "ff_hot_low_res_high_cap", "process": "ff", "vdd": 1.62,
                                                  "temp": 85, "res": "low", "cap": "high"}
    assert (corners["ff_cold_high_res_low_cap"]["res"], corners["ff_cold_high_res_low_cap"]["cap"]) == ("high", "low")
    assert corners["ss_hot_high_rc"]["vdd"] == 1.62


def test_crossing_names_are_unique_and_describe_the_passives():
    names = [crossing[0] for crossing in crossings.CROSSINGS]
    assert len(set(names)) == len(names)
    for name, _, _, _, res, cap in crossings.CROSSINGS:
        if res == cap:
            assert name.endswith("_%s_rc" % res)
        else:
            assert name.endswith("_%s_res_%s_cap" % (res, cap))


def test_report_lists_each_crossing_and_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "REPORT", tmp_path / "crossings.md")
    rows = [("least differential gain", "at least 60", "65.2 dB", "met on the schematic")]
    results = [("opamp_ac", crossing[0], "Schematic of bias, opamp, cap_bank", rows) for crossing in crossings.CROSSINGS]
    crossings.write_report(results, 12.34)
    text = (tmp_path / "crossings.md").read_text()
    print(text)
    assert "| ss_hot_low_res_high_cap | ss | 1.62 | 85 | low | high |" in text
    assert "%d runs, %d at once, in 12.3 minutes of wall time." % (len(crossings.CROSSINGS), crossings.WORKERS) in text

    # the datasheet reads the same names back
    record = datasheet.Crossings(tmp_path / "crossings.md")
    assert record.names == [crossing[0] for crossing in crossings.CROSSINGS]
    assert record.every_name == [crossing[0] for crossing in crossings.CROSSINGS + crossings.SUPPLY_TEMPERATURE]
    values, netlist = record.values("opamp_ac", "least differential gain")
    assert [value for _, value in values] == [65.2] * len(crossings.CROSSINGS)


def fake_simulate(table, returncode, stdout):
    """Return a stand-in for recorded.simulate that leaves a table, or none."""
    def simulate(config, bench, corner, folder, log, at=(), samples=0):
        if table is not None:
            (folder / "spec").mkdir(parents=True)
            (folder / "spec" / "table.md").write_text(table)
        return recorded.Run(bench, corner, folder, returncode, stdout, "")
    return simulate


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least gain margin | at least 10 | 7.7315 | dB | ss_hot_high_rc | 7.7315 | 7.7315 | missed on the schematic |
"""


def test_missed_row_keeps_its_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    monkeypatch.setattr(recorded, "simulate", fake_simulate(TABLE, 1, "Not a sign-off.\n"))
    _, _, _, rows = crossings.run("loop", "ss_hot_high_rc")
    assert rows == [("least gain margin", "at least 10", "7.7315 dB", "missed on the schematic")]


def test_run_without_a_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    monkeypatch.setattr(recorded, "simulate", fake_simulate(None, 2, "SIGNOFF ERROR: .include in benches/loop.sp\n"))
    _, _, _, rows = crossings.run("loop", "ss_hot_high_rc")
    assert rows == [("run failed", "", "", "exit 2: SIGNOFF ERROR: .include in benches/loop.sp")]


TRIM_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth after trim with narrow high | at least 0.9, at most 1.1 | 1.02 | MHz | ss_hot_high_rc | 1.02 | 1.02 | met on the schematic |
"""
TRIM_PRINTED = ("trim_ac ss_hot_high_rc: fc_mhz=1.98, bw_mhz=1.9, irr_db=47, gain_db=0.1, fc_narrow_mhz=2.13, "
                "bw_narrow_mhz=1.02, irr_narrow_db=70.5, gain_narrow_db=0.2, code=16\nNot a sign-off.\n")


def test_narrow_mismatch_rows_show_their_figures_at_each_crossing(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    monkeypatch.setattr(recorded, "simulate", fake_simulate(TRIM_TABLE, 1, TRIM_PRINTED))
    _, _, _, rows = crossings.run("trim_ac", "ss_hot_high_rc")
    for row in rows:
        print(row)
    assert rows[0][3] == "met on the schematic"
    about = {row[0]: row for row in rows[1:]}
    centre = about["centre frequency after trim with narrow high, in every sample of the mismatch run (no mismatch)"]
    assert centre[1:] == ("at least 1.9, at most 2.1", "2.13 MHz", "outside the row's limits")
    rejection = about["gain at +2 MHz over -2 MHz after trim with narrow high, worst of the mismatch run (no mismatch)"]
    assert rejection[1:] == ("at least 45", "70.5 dB", "within the row's limits")


def test_narrow_figure_missing_from_the_printed_line_is_shown():
    rows = {"trim_ac": [("narrow centre", "fc_narrow_mhz", 1.9, 2.1, "MHz")]}
    assert crossings.printed_rows("trim_ac", {"fc_mhz": 2.0}, rows) == [("narrow centre (no mismatch)", "at least 1.9, at most 2.1",
                                                                         "", "not printed")]
    assert crossings.printed_rows("loop", {}, rows) == []


def test_supply_temperature_crossings_cover_both_ranges():
    names = [crossing[0] for crossing in crossings.SUPPLY_TEMPERATURE]
    assert len(set(names)) == len(names) == 12
    print("crossings of supply and temperature: %s" % ", ".join(names))
    for process in ("tt", "ss", "ff"):
        points = {(vdd, temp) for name, corner, vdd, temp, _, _ in crossings.SUPPLY_TEMPERATURE if corner == process}
        assert points == {(1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85)}


def test_start_up_time_is_kept_beside_its_rows():
    print("keeping the printed start-up time of a power-up run")
    assert crossings.printed_figures("power_up", {"start_us": 3.25, "code": 9}) == [
        ("start-up time after the supply ramp", "", "3.25 us", "printed")]
    assert crossings.printed_figures("power_up", {}) == [("start-up time after the supply ramp", "", "", "not printed")]
    assert crossings.printed_figures("loop", {"start_us": 1}) == []
