"""Pole estimate and refit of section A2"""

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


def test_refit_scales_each_value_by_its_error():
    lengths = {"r_b": 88.0, "r_if": 13.0}
    pole = {"shift": section_fit.TARGET_SHIFT * 1.02, "sigma": section_fit.TARGET_SIGMA * 0.99}
    new = section_fit.refit(lengths, pole, RESISTOR)
    assert RESISTOR.value(new["r_if"]) == pytest.approx(1.02 * RESISTOR.value(13.0), abs=RESISTOR.sheet * 0.01)
    assert RESISTOR.value(new["r_b"]) == pytest.approx(0.99 * RESISTOR.value(88.0), abs=RESISTOR.sheet * 0.01)


def test_schematic_segments_round_trip():
    text = section_fit.SCHEMATIC.read_text()
    lengths = section_fit.read_segments(text)
    changed = section_fit.write_segments(text, {"r_b": 90.12, "r_if": 14.5})
    assert section_fit.read_segments(changed) == {"r_b": 90.12, "r_if": 14.5}
    # only the R_B and R_IF lines move
    before, after = text.splitlines(), changed.splitlines()
    moved = [line for line, old in zip(after, before) if line != old]
    assert len(before) == len(after) and len(moved) == 16
    assert all(line.startswith(("XRB", "XRF")) for line in moved)
    assert section_fit.write_segments(changed, lengths) == text


def test_unequal_segments_fail():
    text = section_fit.SCHEMATIC.read_text()
    broken = text.replace("XRFQP_1 rfqp_middle spq vss sky130_fd_pr__res_high_po_1p41 l=",
                          "XRFQP_1 rfqp_middle spq vss sky130_fd_pr__res_high_po_1p41 l=1", 1)
    with pytest.raises(MeasurementError, match="differ"):
        section_fit.read_segments(broken)


def test_kit_resistor_read_from_the_kit():
    resistor = section_fit.read_resistor()
    assert resistor.contact == pytest.approx(254.77)
    assert resistor.sheet == pytest.approx(230.05)


def test_check_fails_a_pole_off_its_fit(monkeypatch, capsys):
    """The check passes a pole inside the tolerance and fails one outside it, on either value."""
    poles = {
        "inside": {"shift": section_fit.TARGET_SHIFT * 1.004, "sigma": section_fit.TARGET_SIGMA * 0.996, "misfit": 0.0},
        "shift": {"shift": section_fit.TARGET_SHIFT * 1.006, "sigma": section_fit.TARGET_SIGMA, "misfit": 0.0},
        "sigma": {"shift": section_fit.TARGET_SHIFT, "sigma": section_fit.TARGET_SIGMA * 0.994, "misfit": 0.0},
    }
    for name, pole in poles.items():
        monkeypatch.setattr(section_fit, "measure", lambda folder, pole=pole: pole)
        status = section_fit.main(["--check"])
        print("%s: exit %d" % (name, status))
        assert status == (0 if name == "inside" else 1)
    assert "more than 0.5 % off" in capsys.readouterr().err
