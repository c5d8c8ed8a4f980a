"""Linearity, clock tolerance and pin load measurements"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from robiq import linearity
from robiq.errors import MeasurementError
from robiq.rawfile import write_raw
from conftest import CASES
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


def single_tone_sweep(gain, coefficient, top):
    """Return the input levels and gains of one tone through a cubic filter, up to top volts."""
    time = uneven_time(stop=11e-6)
    levels, gains = [], []
    for level in np.geomspace(0.05, top, 25):
        x = level * np.exp(2j * np.pi * linearity.COMPRESSION_TONE * time)
        figures = linearity.single_tone_figures(time, x, cubic(x, gain, coefficient), 6e-6, 10e-6)
        levels.append(figures["input_mv"])
        gains.append(figures["gain_db"])
    return levels, gains


def test_known_compression_point_in_both_orders():
    gain, coefficient = 1.0, -0.1
    expected = np.sqrt(gain * (1 - 10 ** (-1 / 20)) / abs(coefficient))
    levels, gains = single_tone_sweep(gain, coefficient, 2 * expected)
    point, sign = linearity.change_point(levels, gains, 1.0)
    print("1 dB compression at %.2f mV, expected %.2f mV" % (point, expected * 1e3))
    assert sign == -1
    assert point == pytest.approx(expected * 1e3, rel=0.01)
    assert linearity.change_point(levels[::-1], gains[::-1], 1.0) == (pytest.approx(point, rel=1e-12), -1)

    # a sweep that stops short gives no point
    assert linearity.change_point(levels[:5], gains[:5], 1.0) == (None, 0)


def test_expanding_gain_is_flagged():
    """A gain that rises counts as a change, and its sign says that it expands."""
    gain, coefficient = 1.0, 0.1
    expected = {limit: np.sqrt(gain * (10 ** (limit / 20) - 1) / coefficient) for limit in (0.1, 1.0)}
    levels, gains = single_tone_sweep(gain, coefficient, 2 * expected[1.0])
    for limit in (0.1, 1.0):
        point, sign = linearity.change_point(levels, gains, limit)
        print("%g dB expansion at %.2f mV, expected %.2f mV" % (limit, point, expected[limit] * 1e3))
        assert sign == +1
        assert point == pytest.approx(expected[limit] * 1e3, rel=0.01)
    change, level = linearity.largest_change(levels, gains)
    print("largest change %+.3f dB at %.1f mV" % (change, level))
    assert change > 1.0 and level == pytest.approx(max(levels))


def test_input_range_takes_the_side_that_crosses_first():
    # the gain dips by 0.05 dB, then rises past 0.1 dB between 400 and 800 mV
    levels = [50, 200, 400, 800, 1600]
    gains = [0.30, 0.25, 0.35, 0.60, 1.50]
    point, sign = linearity.change_point(levels, gains, 0.1)
    expected = 10 ** ((20 * np.log10(400) + (0.1 - 0.05) / (0.30 - 0.05) * 20 * np.log10(2)) / 20)
    print("0.1 dB point %.1f mV, expected %.1f mV" % (point, expected))
    assert sign == +1
    assert point == pytest.approx(expected, rel=1e-9)
    assert linearity.largest_change(levels, gains) == (pytest.approx(1.2), 1600.0)

    # a fall that crosses first is a compression
    assert linearity.change_point(levels, [0.3, 0.3, 0.15, 0.6, 1.5], 0.1)[1] == -1


def test_input_range_needs_distinct_levels():
    with pytest.raises(MeasurementError):
        linearity.change_point([100], [0.0], 0.1)
    with pytest.raises(MeasurementError, match="share"):
        linearity.change_point([100, 100, 200], [0.0, 0.0, -2.0], 0.1)


def out_of_band_input(time, level):
    low, high = linearity.OUT_OF_BAND_TONES
    return level * (np.exp(2j * np.pi * low * time) + np.exp(2j * np.pi * high * time + 0.4j))


def test_known_out_of_band_iip3():
    """Tones beyond the band are rejected, and their product is referred through the gain in the band."""
    time = uneven_time(stop=11e-6)
    rejection, coefficient, band_gain = 0.05, -0.02, 0.8
    for level in (0.1, 0.4):
        x = out_of_band_input(time, level)

        # compress before a filter that passes +2 MHz and rejects the tones
        distorted = cubic(x, 1.0, coefficient)
        product = linearity.spectral_lines(time, distorted, [linearity.OUT_OF_BAND_PRODUCT], 6e-6, 10e-6)[0]
        y = rejection * distorted + (band_gain - rejection) * product * np.exp(2j * np.pi * linearity.OUT_OF_BAND_PRODUCT * time)
        figures = linearity.out_of_band_figures(time, x, y, lambda frequency: band_gain, 6e-6, 10e-6)
        print("level %g V: %s" % (level, figures))
        assert figures["input_mv"] == pytest.approx(level * 1e3, rel=1e-6)
        # each tone compresses itself and the other, by 3 c a^2 in all
        assert figures["tone_gain_db"] == pytest.approx(20 * np.log10(rejection * (1 + 3 * coefficient * level ** 2)), abs=1e-3)
        assert figures["im3_in_mv"] == pytest.approx(abs(coefficient) * level ** 3 * 1e3, rel=1e-3)
        assert figures["iip3_mv"] == pytest.approx(1e3 / np.sqrt(abs(coefficient)), rel=1e-3)


def test_out_of_band_product_must_be_third_order():
    time = uneven_time(stop=11e-6)
    x = out_of_band_input(time, 0.1)
    with pytest.raises(MeasurementError, match="third-order"):
        linearity.out_of_band_figures(time, x, x, lambda frequency: 1.0, 6e-6, 10e-6, product_hz=3e6)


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


# input impedance against a deck of known resistive pins

def known_impedance(module, folder):
    """Run the resistive case deck with a module's AC control and return its input impedance."""
    from robiq import trim

    circuit = (Path(CASES) / "zin_resistive.cir").read_text()
    deck = "\n".join((circuit, ".control", module.currents_control(trim.SWEEP, "zin").strip(), ".endc", ".end", ""))
    (folder / "zin.sp").write_text(deck)
    print("running ngspice on the resistive pins in %s" % folder)
    result = subprocess.run(["ngspice", "-b", "zin.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return module.input_impedance(module.read_currents(str(folder), "zin"))


def test_input_impedance_of_resistive_pins(tmp_path):
    """Channel I has 20 kohm on each pin and Q 15 kohm, so the lower differential impedance is 30 kohm."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the case deck can't be simulated")
    figures = known_impedance(linearity, tmp_path)
    print("input impedance %s" % figures)
    assert figures["zin_kohm"] == pytest.approx(30.0, rel=1e-4)
    assert figures["zin_band_kohm"] == pytest.approx(30.0, rel=1e-4)


def test_missing_factor_of_two_fails_the_known_answer(tmp_path):
    """Apply a deliberate bug to a copy of the package and check that the known answer no longer holds."""
    if shutil.which("patch") is None or shutil.which("ngspice") is None:
        pytest.fail("patch or ngspice is not on PATH, so the planted case can't run")
    copy = tmp_path / "copy"
    shutil.copytree(Path(linearity.__file__).parent, copy / "robiq")
    print("applying zin_missing_half.patch to a copy in %s" % copy)
    result = subprocess.run(["patch", "-p1", "-i", str(Path(CASES) / "zin_missing_half.patch")], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    script = "\n".join((
        "import sys",
        "sys.path.insert(0, %r)" % str(copy),
        "sys.path.insert(1, %r)" % str(Path(__file__).parent),
        "from pathlib import Path",
        "from robiq import linearity",
        "from test_linearity import known_impedance",
        "print(known_impedance(linearity, Path(%r))['zin_kohm'])" % str(tmp_path),
    ))
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    value = float(result.stdout.strip().splitlines()[-1])
    print("the copy without the factor of 2 reads %.2f kohm" % value)
    assert value == pytest.approx(15.0, rel=1e-4)
    assert value != pytest.approx(30.0, rel=0.01)
