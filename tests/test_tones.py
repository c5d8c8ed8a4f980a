"""Quadrature tones in a transient"""

import numpy as np
import pytest

from robiq.errors import MeasurementError
from robiq.tones import SETTLE_FRACTION, demodulate, read_windows, system_figures

TONE = 2e6
OMEGA = 2 * np.pi * TONE
LOG = """
Initial Transient Solution
No. of Data Rows : 11508
plus_from = 6e-6
plus_to = 11.3e-6
minus_from = 18.1e-06
minus_to = 2.3e-05
tone_hz = 2e6
narrow_at = 23.5e-6
narrow_plus_from = 29e-6
narrow_plus_to = 32e-6
narrow_minus_from = 38e-6
narrow_minus_to = 44e-6
"""
NARROW = {"narrow_at": 23.5e-6, "narrow_plus_from": 29e-6, "narrow_plus_to": 32e-6,
          "narrow_minus_from": 38e-6, "narrow_minus_to": 44e-6}


def uneven_time(stop=45e-6, seed=7):
    """Return a variable-step grid like a transient's, with a repeated breakpoint."""
    steps = np.random.default_rng(seed).uniform(0.3e-9, 4e-9, int(stop / 1e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    return np.sort(np.concatenate((time, [time[len(time) // 2]])))


def waveforms(time, windows, plus, minus, offset=0.01, narrow=None, tau=0.0):
    """Return x and z with the wide plus and minus tones, then the narrow plus and minus tones.

    plus and minus are (direct, mirror) complex amplitudes of each window's output,
    and narrow the same pair for the narrow windows (the wide pair where None).
    After narrow_at the plus tone's direct amplitude moves from the wide value
    to the narrow one with the time constant tau.
    """
    narrow_plus, narrow_minus = narrow or (plus, minus)
    switch = (windows["plus_to"] + windows["minus_from"]) / 2
    first = time < switch
    if windows["minus_from"] < windows["plus_from"]:
        first = ~first
    rotation = np.exp(1j * OMEGA * time)
    x = np.where(first, rotation, np.conj(rotation))
    z = np.where(first, plus[0] * rotation + plus[1] * np.conj(rotation),
                 minus[0] * np.conj(rotation) + minus[1] * rotation)

    # narrow mode: plus tone until the turn, minus tone after it
    after = time >= windows["narrow_at"]
    turn = (windows["narrow_plus_to"] + windows["narrow_minus_from"]) / 2
    settling = np.exp(-np.maximum(time - windows["narrow_at"], 0) / tau) if tau > 0 else 0.0
    direct = narrow_plus[0] + (plus[0] - narrow_plus[0]) * settling
    narrow_first = after & (time < turn)
    narrow_second = time >= turn
    x = np.where(narrow_first, rotation, np.where(narrow_second, np.conj(rotation), x))
    z = np.where(narrow_first, direct * rotation + narrow_plus[1] * np.conj(rotation), z)
    z = np.where(narrow_second, narrow_minus[0] * np.conj(rotation) + narrow_minus[1] * rotation, z)
    return x, z + offset * (1 + 1j)


def figures(time, x, z, windows):
    return system_figures(time, x.real, x.imag, z.real, z.imag, windows)


def test_log_lines_are_read():
    windows = read_windows(LOG)
    print("windows: %s" % windows)
    assert windows == dict({"plus_from": 6e-6, "plus_to": 11.3e-6, "minus_from": 18.1e-6, "minus_to": 23e-6, "tone_hz": 2e6},
                           **NARROW)


def test_missing_or_conflicting_log_lines_fail():
    with pytest.raises(MeasurementError, match="minus_to"):
        read_windows(LOG.replace("minus_to = 2.3e-05", ""))
    with pytest.raises(MeasurementError, match="narrow_at"):
        read_windows(LOG.replace("narrow_at = 23.5e-6", ""))
    with pytest.raises(MeasurementError, match="twice"):
        read_windows(LOG + "tone_hz = 1e6\n")


def test_demodulation_on_an_uneven_grid():
    time = uneven_time()
    signal = 0.7 * np.exp(1j * (OMEGA * time + 0.4)) + 0.002 * np.exp(-1j * OMEGA * time) + 0.3 + 0.1 * np.exp(3j * OMEGA * time)
    plus, minus = demodulate(time, signal, TONE, 3.1e-6, 9.9e-6)
    print("components %.6f and %.6f" % (abs(plus), abs(minus)))
    assert plus == pytest.approx(0.7 * np.exp(0.4j), abs=1e-7)
    assert minus == pytest.approx(0.002, abs=1e-7)


@pytest.mark.parametrize("order", ["plus first", "minus first"])
def test_known_image_rejection_with_a_mirror(order):
    windows = read_windows(LOG)
    if order == "minus first":
        windows.update(plus_from=18.1e-6, plus_to=23e-6, minus_from=6e-6, minus_to=11.3e-6)
    time = uneven_time()

    # direct 0.9 with mirror 0.003 in the plus window, direct 0.004 with mirror 0.002 in the minus window
    x, z = waveforms(time, windows, (0.9 * np.exp(0.3j), 0.003), (0.004 * np.exp(-1j), 0.002j))
    result = figures(time, x, z, windows)
    expected_plus = np.hypot(0.9, 0.003)
    expected_minus = np.hypot(0.004, 0.002)
    print("%s: %s" % (order, result))
    assert result["irr_db"] == pytest.approx(20 * np.log10(expected_plus / expected_minus), abs=0.01)
    assert result["gain_db"] == pytest.approx(20 * np.log10(expected_plus), abs=1e-4)

    # the minus window's mirror counts in its gain
    without_mirror = figures(time, *waveforms(time, windows, (0.9 * np.exp(0.3j), 0.003), (0.004 * np.exp(-1j), 0)), windows)
    assert without_mirror["irr_db"] - result["irr_db"] == pytest.approx(20 * np.log10(np.hypot(0.004, 0.002) / 0.004), abs=0.01)


def test_swapped_windows_fail():
    windows = read_windows(LOG)
    time = uneven_time()
    x, z = waveforms(time, windows, (1, 0), (0.01, 0))
    swapped = dict(windows, plus_from=windows["minus_from"], plus_to=windows["minus_to"],
                   minus_from=windows["plus_from"], minus_to=windows["plus_to"])
    with pytest.raises(MeasurementError, match="not a quadrature tone"):
        figures(time, x, z, swapped)


def test_wrong_tone_frequency_fails():
    windows = read_windows(LOG)
    time = uneven_time()
    x, z = waveforms(time, windows, (1, 0), (0.01, 0))
    for wrong in (TONE / 2, TONE * 2):
        print("demodulating at %.1f MHz" % (wrong / 1e6))
        with pytest.raises(MeasurementError, match="no tone"):
            figures(time, x, z, dict(windows, tone_hz=wrong))


def test_window_outside_the_transient_fails():
    windows = read_windows(LOG)
    time = uneven_time(stop=40e-6)
    x, z = waveforms(time, windows, (1, 0), (0.01, 0))
    with pytest.raises(MeasurementError, match="outside"):
        figures(time, x, z, windows)


def test_narrow_windows_give_their_own_figures():
    windows = read_windows(LOG)
    time = uneven_time()
    narrow = ((0.8 * np.exp(-0.2j), 0.001), (0.0005, 0.0002j))
    x, z = waveforms(time, windows, (0.9 * np.exp(0.3j), 0.003), (0.004 * np.exp(-1j), 0.002j), narrow=narrow)
    result = figures(time, x, z, windows)
    print(result)
    expected_plus = np.hypot(0.8, 0.001)
    expected_minus = np.hypot(0.0005, 0.0002)
    assert result["irr_narrow_db"] == pytest.approx(20 * np.log10(expected_plus / expected_minus), abs=0.01)
    assert result["gain_narrow_db"] == pytest.approx(20 * np.log10(expected_plus), abs=1e-4)
    assert result["irr_db"] == pytest.approx(20 * np.log10(np.hypot(0.9, 0.003) / np.hypot(0.004, 0.002)), abs=0.01)


@pytest.mark.parametrize("tau", [0.3e-6, 0.8e-6])
def test_settling_time_of_a_known_decay(tau):
    windows = read_windows(LOG)
    time = uneven_time()
    wide, final = 0.9 * np.exp(0.3j), 0.8 * np.exp(-0.2j)
    x, z = waveforms(time, windows, (wide, 0), (0.004, 0), narrow=((final, 0), (0.0005, 0)), tau=tau)
    result = figures(time, x, z, windows)

    # each one-period window is timed by its end, up to a period after the decay
    expected = tau * np.log(abs(wide - final) / (SETTLE_FRACTION * abs(final)))
    print("tau %.2f us: settled in %.3f us, the decay alone %.3f us" % (tau * 1e6, result["settle_narrow_us"], expected * 1e6))
    assert expected * 1e6 <= result["settle_narrow_us"] <= expected * 1e6 + 0.5 + 0.05


def test_settling_into_the_narrow_window_fails():
    windows = read_windows(LOG)
    time = uneven_time()
    x, z = waveforms(time, windows, (0.9, 0), (0.004, 0), narrow=((0.8j, 0), (0.0005, 0)), tau=2e-6)
    with pytest.raises(MeasurementError, match="inside the window"):
        figures(time, x, z, windows)
