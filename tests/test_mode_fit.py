"""Targets, lengths, refit and switch record of the bandwidth modes"""

import re

import pytest

from robiq import mode_fit, section_fit
from robiq.errors import MeasurementError

# typical res_high_po_1p41: contact ohm, body ohm/um
RESISTOR = section_fit.Resistor(254.77, 230.05)


def test_targets_halve_each_pole_about_f0():
    centre, goal = mode_fit.targets()
    shifts = [mode_fit.WIDE[section]["shift"] for section in mode_fit.CASCADE]
    assert centre == pytest.approx(sum(shifts) / 4)
    for section in mode_fit.CASCADE:
        wide, narrow = goal[section]["wide"], goal[section]["narrow"]
        assert narrow["shift"] - centre == pytest.approx((wide["shift"] - centre) / 2)
        assert narrow["sigma"] == pytest.approx(wide["sigma"] / 2)
    assert "gain" not in goal["a2"]["narrow"]
    assert goal["a1"]["narrow"]["gain"] == goal["a1"]["wide"]["gain"]
    assert goal["b2"]["narrow"]["gain"] == goal["b2"]["wide"]["gain"]
    assert goal["b1"]["narrow"]["gain"] == pytest.approx(goal["b1"]["wide"]["gain"] / 2)


def test_switched_modes_follow_the_netlist():
    """section_low's R_IF switches take narrow, section_high's and A2's take wide."""
    text = mode_fit.SECTION.read_text()
    for subckt, shift in (("section_high", "wide"), ("section_low", "narrow")):
        body = text.split(".subckt %s " % subckt)[1].split(".ends")[0]
        core = [line for line in body.splitlines() if line.startswith("XCORE")][0].split()
        assert core[14:16] == ["wide", shift]
    for section, values in mode_fit.SWITCHED_IN.items():
        assert values.get("a", "wide") == "wide" and values["b"] == "wide"
    assert mode_fit.SWITCHED_IN["a1"]["if"] == mode_fit.SWITCHED_IN["b1"]["if"] == "narrow"
    gates = {match.group(3) for match in mode_fit.MODE_SWITCH.finditer(mode_fit.SECTION_A2.read_text())}
    assert gates == {"wide"}


def test_branches_give_each_mode_back():
    for section in mode_fit.CASCADE:
        for value in mode_fit.VALUES[section]:
            on = mode_fit.SWITCHED_IN[section][value]
            off = "narrow" if on == "wide" else "wide"
            wanted = {on: 20e3, off: 40e3}
            lengths = mode_fit.branch_lengths(section, value, wanted, RESISTOR)
            values = mode_fit.mode_values(section, dict(lengths, **{"l_" + other: 100.0 for other in ("a", "b", "if")
                                                                    if other != value},
                                                        **{"l_%ss" % other: 100.0 for other in ("a", "b", "if")
                                                           if other != value}), RESISTOR)
            for mode in mode_fit.MODES:
                assert values[value][mode] == pytest.approx(wanted[mode], rel=3e-4)


def test_branches_refuse_a_negative_conductance():
    with pytest.raises(MeasurementError, match="negative"):
        mode_fit.branch_lengths("b1", "b", {"wide": 40e3, "narrow": 20e3}, RESISTOR)


def test_refit_moves_only_the_mode_that_is_off():
    centre, goal = mode_fit.targets()
    lengths = mode_fit.read_lengths()["b2"]
    poles = {mode: dict(goal["b2"][mode]) for mode in mode_fit.MODES}
    poles["narrow"]["sigma"] *= 1.02
    new = mode_fit.refit("b2", lengths, poles, goal["b2"], RESISTOR)
    before = mode_fit.mode_values("b2", lengths, RESISTOR)
    after = mode_fit.mode_values("b2", new, RESISTOR)
    assert after["b"]["narrow"] > before["b"]["narrow"]
    assert after["b"]["wide"] == pytest.approx(before["b"]["wide"], rel=3e-4)
    for value in ("a", "if"):
        for mode in mode_fit.MODES:
            assert after[value][mode] == pytest.approx(before[value][mode], rel=3e-4)


def test_a2_segments_round_trip():
    text = mode_fit.SECTION_A2.read_text()
    lengths = mode_fit.read_a2(text)
    assert set(lengths) == {"l_b", "l_if", "l_bs", "l_ifs"}
    changed = mode_fit.write_a2(text, {"l_b": 90.12, "l_if": 14.5, "l_bs": 101.1, "l_ifs": 77.7})
    assert mode_fit.read_a2(changed) == {"l_b": 90.12, "l_if": 14.5, "l_bs": 101.1, "l_ifs": 77.7}
    before, after = text.splitlines(), changed.splitlines()
    moved = [line for line, old in zip(after, before) if line != old]
    assert len(before) == len(after) and len(moved) == 32
    assert all(line.startswith(("XRB", "XRF")) for line in moved)
    assert mode_fit.write_a2(changed, lengths) == text


def test_unequal_a2_segments_fail():
    text = mode_fit.SECTION_A2.read_text()
    broken = re.sub(r"^(XRFSQP_1 .* l=)", r"\g<1>1", text, count=1, flags=re.MULTILINE)
    with pytest.raises(MeasurementError, match="differ"):
        mode_fit.read_a2(broken)


def test_filter_lengths_round_trip():
    text = mode_fit.FILTER.read_text()
    lengths = mode_fit.read_filter(text)
    assert set(lengths) == {"a1", "b2", "b1"}
    changed = dict(lengths, b1=dict(lengths["b1"], l_bs=123.45))
    written = mode_fit.write_filter(text, changed)
    assert mode_fit.read_filter(written)["b1"]["l_bs"] == 123.45
    assert mode_fit.read_filter(written)["a1"] == lengths["a1"]
    assert mode_fit.write_filter(written, lengths) == text


def test_defaults_take_b2_high_and_a1_low():
    lengths = mode_fit.read_filter(mode_fit.FILTER.read_text())
    text = mode_fit.write_defaults(mode_fit.SECTION.read_text(), lengths)
    for subckt, section in (("section_high", "b2"), ("section_low", "a1"), ("section_core", "b2")):
        line = text.split(".subckt %s " % subckt)[1].splitlines()[1]
        assert line == "+ " + mode_fit.length_line(lengths[section])


def test_shorted_switches_keep_every_device():
    text = mode_fit.SECTION.read_text()
    shorted = mode_fit.short_switches(text)
    switches = mode_fit.MODE_SWITCH.findall(text)
    assert len(switches) == 12
    added = [line for line in shorted.splitlines() if line.startswith("B") and line.endswith("- 0.8)")]
    assert len(added) == 12
    assert all(line in shorted.splitlines() for line in text.splitlines())
    assert "BSFIN_IDEAL sni rfsin I = v(sni, rfsin) * 100 * u(v(shift) - 0.8)" in added
    with pytest.raises(MeasurementError):
        mode_fit.short_switches("* no switch\n")


def test_control_runs_both_modes():
    text = mode_fit.control("a1", (0.5e6, 3.5e6, 301))
    assert text.count("ac lin 301 500000 3.5e+06") == 2
    wide, narrow = text.split("write a1_wide.raw")
    assert "alter @vmode[dc] = 0" in wide and "alter @vloadwide[dc] = {VDD}" in wide
    assert "alter @vmode[dc] = {VDD}" in narrow and "write a1_narrow.raw" in narrow


def record_result(move):
    corners = ["tt", "slow"]
    result = {}
    for corner in corners:
        for section in mode_fit.CASCADE:
            for mode in mode_fit.MODES:
                result[(corner, section, mode)] = {"shift": -0.001, "sigma": -0.001}
    result[("slow", "b2", "wide")] = {"shift": -0.001, "sigma": -0.001 + move}
    return corners, result


def test_record_gives_the_worst_move(monkeypatch, tmp_path):
    monkeypatch.setattr(mode_fit, "RECORD", tmp_path / "switches.md")
    monkeypatch.setattr(mode_fit, "ROOT", tmp_path)
    worst, key = mode_fit.write_record(*record_result(-0.0015), 1.0)
    assert worst == pytest.approx(0.0015)
    assert key == ("slow", "b2", "wide")
    text = (tmp_path / "switches.md").read_text()
    assert "The largest move from tt is 0.150 %, in section B2 in the wide mode at slow" in text
    assert "The budget is met." in text
    assert "| B2 | wide | slow | -0.100 | -0.250 | +0.000 | -0.150 |" in text


def test_switches_fail_over_budget(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(mode_fit, "RECORD", tmp_path / "switches.md")
    monkeypatch.setattr(mode_fit, "ROOT", tmp_path)
    monkeypatch.setattr(mode_fit, "switch_errors", lambda build: record_result(0.0025))
    assert mode_fit.main(["switches", "--out", str(tmp_path / "build")]) == 1
    assert "more than 0.2 %" in capsys.readouterr().err
    assert "The budget is missed." in (tmp_path / "switches.md").read_text()


def test_a_run_that_fails_fails_the_record(monkeypatch, tmp_path):
    def broken(*arguments, **settings):
        raise MeasurementError("signoff sim exited with 1")
    monkeypatch.setattr(mode_fit, "RECORD", tmp_path / "switches.md")
    monkeypatch.setattr(mode_fit, "ROOT", tmp_path)
    monkeypatch.setattr(mode_fit, "simulate", broken)
    assert mode_fit.main(["switches", "--out", str(tmp_path / "build")]) == 1
    assert not (tmp_path / "switches.md").exists()


def test_a2_is_left_to_its_extraction_once_drawn(monkeypatch, tmp_path):
    extracted = tmp_path / "section_a2.merged.spice"
    monkeypatch.setattr(mode_fit, "EXTRACTED_A2", extracted)
    assert not mode_fit.a2_drawn()
    extracted.write_text(".subckt section_a2 ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias_i ibias_q vdd vss\n.ends\n")
    assert not mode_fit.a2_drawn()
    extracted.write_text(".subckt section_a2 ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ibias_i ibias_q vdd vss\n.ends\n")
    assert mode_fit.a2_drawn()


def test_filter_with_another_section_kind_fails():
    text = mode_fit.FILTER.read_text().replace("vdd vss section_high\n", "vdd vss section_low\n", 1)
    with pytest.raises(MeasurementError, match="XB2 is a section_low"):
        mode_fit.read_filter(text)


def test_section_deck_names_each_device_once(tmp_path):
    """The section's own sources must not clash with the tester's, which drive snarrow and the trim pins."""
    lengths = mode_fit.read_lengths()
    job = mode_fit.Job("a1", "a1", tmp_path / "dut.sp", "section_low", mode_fit.subckt_ports(
        mode_fit.SECTION.read_text(), "section_low"), lengths["a1"], lengths["b2"])
    names = [line.split()[0].upper() for line in job.deck["body"].splitlines()
             if line.strip() and not line.startswith(("*", "+", "."))]
    print("%d devices in the deck's body" % len(names))
    assert len(names) == len(set(names))
