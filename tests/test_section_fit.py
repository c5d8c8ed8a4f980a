"""Pole estimate, refit and check of section A2 in both modes"""

import numpy as np
import pytest

from robiq import section_fit
from robiq.errors import MeasurementError

TWO_PI = 2 * np.pi

# the section noise deck's sweep
SWEEP = np.linspace(1e6, 3e6, 201)

# typical res_high_po_1p41: contact ohm, body ohm/um
RESISTOR = section_fit.Resistor(254.77, 230.05)


def first_order(shift_hz, sigma_hz, gain=0.9, lag_s=0.0):
    """Return H(+f) of an inverting first-order complex pole, with a pure delay for op-amp lag."""
    s = 1j * TWO_PI * SWEEP
    pole = -gain * TWO_PI * sigma_hz / (s - 1j * TWO_PI * shift_hz + TWO_PI * sigma_hz)
    return pole * np.exp(-s * lag_s)


def test_estimate_reads_a_synthetic_pole():
    pole = section_fit.estimate_pole(SWEEP, np.abs(first_order(2.80e6, 0.34e6)))
    assert pole["shift"] == pytest.approx(2.80e6, rel=1e-6)
    assert pole["sigma"] == pytest.approx(0.34e6, rel=1e-6)
    assert pole["misfit"] < 1e-6


def test_estimate_ignores_phase_lag():
    # 20 ns of delay turns the phase by 20 degrees at 2.8 MHz
    pole = section_fit.estimate_pole(SWEEP, np.abs(first_order(2.95e6, 0.36e6, lag_s=20e-9)))
    assert pole["shift"] == pytest.approx(2.95e6, rel=1e-6)
    assert pole["sigma"] == pytest.approx(0.36e6, rel=1e-6)


def test_estimate_refuses_a_gain_without_a_peak():
    lowpass = 1 / np.abs(1 + 1j * SWEEP / 0.5e6)
    with pytest.raises(MeasurementError):
        section_fit.estimate_pole(SWEEP, lowpass)


def test_estimate_refuses_a_second_order_response():
    gain = np.abs(first_order(2.2e6, 0.3e6) * first_order(2.8e6, 0.3e6))
    with pytest.raises(MeasurementError, match="misses"):
        section_fit.estimate_pole(SWEEP, gain)


def test_segments_give_the_value_back():
    assert RESISTOR.value(42.05) == pytest.approx(19857, abs=1)
    assert RESISTOR.segment(RESISTOR.value(88.65)) == pytest.approx(88.65)


def shifted(goal, shift=1.0, sigma=1.0):
    return {mode: {"shift": goal[mode]["shift"] * shift, "sigma": goal[mode]["sigma"] * sigma, "misfit": 0.0}
            for mode in goal}


def test_targets_keep_the_wide_pole_and_halve_the_narrow_one():
    goal = section_fit.targets()
    assert goal["wide"]["shift"] == section_fit.TARGET_SHIFT
    assert goal["wide"]["sigma"] == section_fit.TARGET_SIGMA
    assert goal["narrow"]["sigma"] == pytest.approx(section_fit.TARGET_SIGMA / 2)
    assert goal["narrow"]["shift"] < goal["wide"]["shift"]


def test_refit_moves_each_mode_towards_its_target():
    """A pole 2 % high in one mode's damping and shift lowers that mode's conductances only."""
    from robiq import mode_fit
    lengths = {"l_b": 156.0, "l_if": 16.0, "l_bs": 185.0, "l_ifs": 87.0}
    goal = section_fit.targets()
    poles = shifted(goal)
    poles["narrow"] = dict(poles["narrow"], shift=goal["narrow"]["shift"] * 1.02, sigma=goal["narrow"]["sigma"] * 1.02)
    new = section_fit.refit(lengths, poles, RESISTOR)
    before = mode_fit.mode_values("a2", lengths, RESISTOR)
    after = mode_fit.mode_values("a2", new, RESISTOR)
    for value in ("b", "if"):
        assert after[value]["wide"] == pytest.approx(before[value]["wide"], rel=2e-3)
        assert after[value]["narrow"] > before[value]["narrow"]


def test_check_fails_a_pole_off_its_fit(monkeypatch, capsys):
    """The check passes poles inside the tolerance and fails one outside it, in either mode and on either value."""
    goal = section_fit.targets()
    inside = shifted(goal, 1.004, 0.996)
    cases = {"inside": inside}
    for mode in goal:
        for name, factor in (("shift", 1.006), ("sigma", 0.994)):
            poles = shifted(goal)
            poles[mode] = dict(poles[mode], **{name: goal[mode][name] * factor})
            cases["%s %s" % (mode, name)] = poles
    for name, poles in cases.items():
        monkeypatch.setattr(section_fit, "measure", lambda folder, poles=poles: poles)
        status = section_fit.main(["--check"])
        print("%s: exit %d" % (name, status))
        assert status == (0 if name == "inside" else 1)
    assert "more than 0.5 % off" in capsys.readouterr().err


def test_check_fails_without_the_narrow_pin(monkeypatch, tmp_path, capsys):
    """An extraction without the mode pin can't be checked, so the check fails."""
    from robiq import mode_fit
    extracted = tmp_path / "section_a2.merged.spice"
    extracted.write_text(".subckt section_a2 ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias_i ibias_q vdd vss\n.ends\n")
    monkeypatch.setattr(mode_fit, "EXTRACTED_A2", extracted)
    monkeypatch.setattr(section_fit, "build_layout", lambda: None)
    monkeypatch.setattr(mode_fit, "simulate", lambda *arguments, **settings: pytest.fail("simulated without the pin"))
    with pytest.raises(MeasurementError, match="no narrow pin"):
        section_fit.run_section(tmp_path / "run")
    assert section_fit.main(["--check", "--out", str(section_fit.ROOT / "build" / "section_fit")]) == 1
    assert "no narrow pin" in capsys.readouterr().err


def test_kit_resistor_read_from_the_kit():
    resistor = section_fit.read_resistor()
    assert resistor.contact == pytest.approx(254.77)
    assert resistor.sheet == pytest.approx(230.05)


