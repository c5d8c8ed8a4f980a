"""Linearity, clock tolerance and pin load measurements"""

import shutil
import subprocess

import numpy as np
import pytest

from robiq import linearity
from robiq.errors import MeasurementError
from robiq.rawfile import write_raw
from test_tones import uneven_time

LOW, HIGH = linearity.TWO_TONES
START, STOP = 6e-6, 16e-6


def two_tone_input(time, level, swapped=False):
    """Return two quadrature tones of equal level, at -f when swapped."""
    sign = -1 if swapped else 1
    return level * (np.exp(sign * 2j * np.pi * LOW * time) + np.exp(sign * 2j * np.pi * HIGH * time + 0.7j))


def cubic(x, gain, coefficient):
    """Return a complex filter with a third-order term, y = g x + c x |x|^2."""
    return gain * x + coefficient * x * np.abs(x) ** 2


def test_known_iip3_from_two_tones():
    time = uneven_time(stop=17e-6)
    gain, coefficient = 0.9, -0.02
    for level in (0.05, 0.2):
        x = two_tone_input(time, level)
        figures = linearity.two_tone_figures(time, x, cubic(x, gain, coefficient), lambda frequency: gain, START, STOP)
        print("level %g V: %s" % (level, figures))

        # each product is |c| a^3, so IIP3 is sqrt(g / |c|)
        assert figures["input_mv"] == pytest.approx(level * 1e3, rel=1e-6)
        assert figures["im3_in_mv"] == pytest.approx(abs(coefficient) * level ** 3 / gain * 1e3, rel=1e-4)
        assert figures["iip3_mv"] == pytest.approx(np.sqrt(gain / abs(coefficient)) * 1e3, rel=1e-4)
        assert figures["im3_low_dbc"] == pytest.approx(figures["im3_high_dbc"], abs=0.01)


def test_products_are_referred_through_their_own_gain():
    time = uneven_time(stop=17e-6)
    x = two_tone_input(time, 0.1)
    y = cubic(x, 1.0, -0.01)

    # a gain of 0.5 at the upper product doubles its input-referred level
    def gain_at(frequency):
        return 0.5 if frequency > 2e6 else 1.0
    flat = linearity.two_tone_figures(time, x, y, lambda frequency: 1.0, START, STOP)
    tilted = linearity.two_tone_figures(time, x, y, gain_at, START, STOP)
    print("flat %s, tilted %s" % (flat, tilted))
    assert tilted["im3_in_mv"] == pytest.approx(2 * flat["im3_in_mv"], rel=1e-4)
    assert tilted["iip3_mv"] == pytest.approx(flat["iip3_mv"] / np.sqrt(2), rel=1e-4)


def test_swapped_i_and_q_fail():
    time = uneven_time(stop=17e-6)
    x = two_tone_input(time, 0.1, swapped=True)
    with pytest.raises(MeasurementError, match="no quadrature tone"):
        linearity.two_tone_figures(time, x, x, lambda frequency: 1.0, START, STOP)


def test_window_of_broken_periods_fails():
    time = uneven_time(stop=17e-6)
    x = two_tone_input(time, 0.1)
    with pytest.raises(MeasurementError, match="whole number of periods"):
        linearity.two_tone_figures(time, x, x, lambda frequency: 1.0, START, STOP - 1e-6 / 3)


def test_known_compression_point_in_both_orders():
    time = uneven_time(stop=11e-6)
    gain, coefficient = 1.0, -0.1
    expected = np.sqrt(gain * (1 - 10 ** (-1 / 20)) / abs(coefficient))
    levels, gains = [], []
    for level in np.geomspace(0.05, 2 * expected, 25):
        x = level * np.exp(2j * np.pi * linearity.COMPRESSION_TONE * time)
        figures = linearity.single_tone_figures(time, x, cubic(x, gain, coefficient), 6e-6, 10e-6)
        levels.append(figures["input_mv"])
        gains.append(figures["gain_db"])
    point = linearity.compression_point(levels, gains)
    print("1 dB compression at %.2f mV, expected %.2f mV" % (point, expected * 1e3))
    assert point == pytest.approx(expected * 1e3, rel=0.01)
    assert linearity.compression_point(levels[::-1], gains[::-1]) == pytest.approx(point, rel=1e-12)

    # a sweep that stops short gives no point
    assert linearity.compression_point(levels[:5], gains[:5]) is None


def test_compression_needs_distinct_levels():
    with pytest.raises(MeasurementError):
        linearity.compression_point([100], [0.0])
    with pytest.raises(MeasurementError, match="share"):
        linearity.compression_point([100, 100, 200], [0.0, 0.0, -2.0])


def test_iip3_taken_where_the_slope_is_three():
    # the lowest level sits on a floor, so its slope to the next is not 3
    runs = [(50, 1e-4, 40000.0), (100, 2.0e-4, 30000.0), (200, 1.6e-3, 21000.0), (400, 1.28e-2, 21000.0)]
    assert linearity.chosen_iip3(runs) == (30000.0, 100)
    assert linearity.chosen_iip3(runs[::-1]) == (30000.0, 100)
    assert linearity.chosen_iip3(runs[:2]) == (None, None)
    assert linearity.chosen_iip3(runs[:1]) == (None, None)


def test_known_pin_capacitance():
    time = np.linspace(0, 400e-9, 40001)
    resistance, capacitance, swing = 1e3, 0.35e-12, 1.8
    drive = np.where(time >= 100e-9, swing, 0.0)
    pin = np.where(time >= 100e-9, swing * (1 - np.exp(-(time - 100e-9) / (resistance * capacitance))), 0.0)
    measured = linearity.edge_capacitance(time, drive, pin, resistance, 50e-9, 350e-9)
    print("capacitance %.4f pF, expected %.4f pF" % (measured * 1e12, capacitance * 1e12))
    assert measured == pytest.approx(capacitance, rel=0.01)
    with pytest.raises(MeasurementError, match="moved"):
        linearity.edge_capacitance(time, drive, np.zeros_like(time), resistance, 50e-9, 350e-9)


def test_impedance_refuses_a_reversed_current():
    voltage = np.array([1.0, 1.0j])
    current = voltage / 40e3
    assert np.allclose(linearity.impedance(voltage, current), 40e3)
    with pytest.raises(MeasurementError, match="negative resistance"):
        linearity.impedance(voltage, -current)


def test_missing_or_garbled_tone_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        linearity.read_tones(str(tmp_path))
    time = uneven_time(stop=1e-6)
    write_raw(tmp_path / "tones.raw", "Transient Analysis", {"time": time, "xi": time, "xq": time, "yi": time, "yq": time})
    blob = (tmp_path / "tones.raw").read_bytes()
    (tmp_path / "tones.raw").write_bytes(blob[:len(blob) // 2])
    with pytest.raises(MeasurementError):
        linearity.read_tones(str(tmp_path))

    # a run without the output fails too
    write_raw(tmp_path / "tones.raw", "Transient Analysis", {"time": time, "xi": time, "xq": time})
    with pytest.raises(MeasurementError, match="yi"):
        linearity.read_tones(str(tmp_path))


def test_tone_sources_turn_at_plus_f(tmp_path):
    """Run the bench's sources in ngspice and read their tones back."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the sources can't be simulated")
    deck = "\n".join((
        "tone sources alone",
        ".param vdd=1.8",
        linearity.tone_sources(linearity.TWO_TONES, 100),
        ".control",
        "tran 2n 16.1u 0 2n",
        "let xi = v(srcip) - v(srcin)",
        "let xq = v(srcqp) - v(srcqn)",
        "let yi = xi",
        "let yq = xq",
        "write tones.raw xi xq yi yq",
        ".endc",
        ".end",
        "",
    ))
    (tmp_path / "sources.sp").write_text(deck)
    print("running ngspice on the tone sources")
    result = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    time, x, _ = linearity.read_tones(str(tmp_path))
    amplitudes = linearity.input_tones(time, x, linearity.TWO_TONES, START, STOP)
    print("tone amplitudes %s V" % np.abs(amplitudes))
    assert np.abs(amplitudes) == pytest.approx([0.1, 0.1], rel=1e-3)


def test_clock_source_keeps_the_bench_clock():
    from robiq import trim

    assert trim.clock_source() == "VCLK sclk 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)"
    fast = trim.clock_source(trim.CLOCK_HZ * 1.02)
    print(fast)
    assert "61.2745n)" in fast and " 30.6373n " in fast
