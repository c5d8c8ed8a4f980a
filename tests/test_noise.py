"""Input-referred noise and section shares"""

import os

import numpy as np
import pytest

from robiq.errors import MeasurementError
from robiq.noise import device_totals, input_referred_uvrms, section_of, section_shares
from robiq.rawfile import read_raw, write_raw

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FREQUENCY = np.logspace(5, 7, 81)


def noise_plot(tmp_path, powers, extra=None):
    """Write a noise plot whose devices have flat power densities and read it back."""
    vectors = {"frequency": FREQUENCY, "inoise_spectrum": np.ones_like(FREQUENCY)}
    total = np.zeros_like(FREQUENCY)
    for name, power in powers.items():
        density = np.full_like(FREQUENCY, np.sqrt(power))
        vectors[name] = density
        # add components, which must not count twice
        separator = "." if name.startswith("onoise.m.") else "_"
        vectors[name + separator + "thermal"] = density
        vectors[name + separator + "1overf"] = np.zeros_like(FREQUENCY)
        total += power
    vectors["onoise_spectrum"] = np.sqrt(total)
    vectors.update(extra or {})
    path = tmp_path / "noise.raw"
    write_raw(path, "Noise Spectral Density Curves", vectors)
    return read_raw(path)[0]


def device(section, kind="r", leaf="r1"):
    if kind == "m":
        return "onoise.m.xdut.xfilter.%s.xi.xm1.msky130_fd_pr__nfet_01v8" % section
    return "onoise_r.xdut.xfilter.%s.xq.%s.rbody" % (section, leaf)


def test_names_and_sections():
    names = [device("xa2"), device("xa2") + "_thermal", device("xb1", "m"), device("xb1", "m") + ".id",
             "onoise_r.xdut.xbias.r1", "onoise_spectrum", "inoise_spectrum"]
    totals = device_totals(names)
    print("totals: %s" % totals)
    assert totals == [device("xa2"), device("xb1", "m"), "onoise_r.xdut.xbias.r1"]
    assert [section_of(name) for name in totals] == ["xa2", "xb1", "other"]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_shares_follow_the_sections_in_both_orders(tmp_path, order):
    weights = [8.0, 4.0, 2.0, 1.0] if order == "falling" else [1.0, 2.0, 4.0, 8.0]
    sections = ["xa2", "xa1", "xb2", "xb1"]
    powers = {device(section, "m" if index % 2 else "r"): weight * 1e-16
              for index, (section, weight) in enumerate(zip(sections, weights))}
    powers[device("xa2", leaf="r2")] = weights[0] * 1e-16
    powers["onoise_r.xdut.xbias.r1"] = 1e-16
    shares = section_shares(noise_plot(tmp_path, powers))
    print("%s shares: %s" % (order, shares))
    whole = sum(weights) + weights[0] + 1
    expected = [2 * weights[0] / whole] + [weight / whole for weight in weights[1:]]
    for section, value in zip(sections, expected):
        assert shares[section] == pytest.approx(100 * value, rel=1e-6)
    assert shares["other"] == pytest.approx(100 / whole, rel=1e-6)
    assert sum(shares.values()) == pytest.approx(100, rel=1e-9)


def test_absent_device_vectors_fail(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, "Noise Spectral Density Curves",
              {"frequency": FREQUENCY, "inoise_spectrum": np.ones_like(FREQUENCY), "onoise_spectrum": np.ones_like(FREQUENCY)})
    with pytest.raises(MeasurementError, match="no per-device vectors"):
        section_shares(read_raw(path)[0])


def test_absent_section_fails(tmp_path):
    powers = {device(section): 1e-16 for section in ("xa2", "xa1", "xb2")}
    with pytest.raises(MeasurementError, match="xb1"):
        section_shares(noise_plot(tmp_path, powers))


def test_totals_that_miss_the_output_fail(tmp_path):
    powers = {device(section): 1e-16 for section in ("xa2", "xa1", "xb2", "xb1")}
    plot = noise_plot(tmp_path, powers, {"onoise_spectrum": np.full_like(FREQUENCY, 3e-8)})
    with pytest.raises(MeasurementError, match="differ"):
        section_shares(plot)


def test_input_referred_noise_of_a_flat_spectrum():
    density = np.full_like(FREQUENCY, 10e-9)
    flat = input_referred_uvrms(FREQUENCY, density, FREQUENCY, np.ones_like(FREQUENCY))
    halved = input_referred_uvrms(FREQUENCY, density, FREQUENCY, np.full_like(FREQUENCY, 2.0))
    print("flat %.4f uVrms, with a gain of 2 %.4f uVrms" % (flat, halved))
    assert flat == pytest.approx(10e-9 * np.sqrt(2e6) * 1e6, rel=1e-9)
    assert halved == pytest.approx(flat / 2, rel=1e-9)


def test_input_referred_noise_divides_by_the_gain_at_each_frequency():
    # output noise shaped by the gain refers back to a flat 5 nV/sqrt(Hz)
    gain = 1 / np.sqrt(1 + ((FREQUENCY - 2e6) / 1e6) ** 4)
    sweep = np.linspace(0.5e6, 4e6, 701)
    gain_sweep = 1 / np.sqrt(1 + ((sweep - 2e6) / 1e6) ** 4)
    value = input_referred_uvrms(FREQUENCY, 5e-9 * gain, sweep, gain_sweep)
    print("shaped noise reads %.4f uVrms" % value)
    assert value == pytest.approx(5e-9 * np.sqrt(2e6) * 1e6, rel=2e-3)


def test_band_outside_the_sweep_fails():
    narrow = np.linspace(1.5e6, 5e6, 50)
    with pytest.raises(MeasurementError, match="cover"):
        input_referred_uvrms(narrow, np.ones_like(narrow), FREQUENCY, np.ones_like(FREQUENCY))
    with pytest.raises(MeasurementError, match="cover"):
        input_referred_uvrms(FREQUENCY, np.ones_like(FREQUENCY), narrow, np.ones_like(narrow))


def test_kit_devices_in_nested_sections():
    plot = read_raw(os.path.join(CASES, "noise_sections.raw"))[0]
    shares = section_shares(plot)
    print("shares from the kit's devices: %s" % shares)
    assert sum(shares.values()) == pytest.approx(100, rel=1e-6)
    for section in ("xa2", "xa1", "xb2", "xb1", "other"):
        assert shares[section] > 0.5
