"""Complex response from quadrature AC runs"""

import numpy as np
import pytest

from robiq.errors import MeasurementError
from robiq.response import (QuadratureRun, band_edges, image_rejection_db, interpolate_db,
                            mirror_response, negative_response, positive_response, trim_ac_figures)

TWO_PI = 2 * np.pi
F_IF = 2e6
SWEEP = np.linspace(0.05e6, 6e6, 3000)


def complex_pole(shift_hz, sigma_hz, gain=1.0):
    """Return H(s) = gain sigma / (s - j w0 + sigma) as a function of s."""
    return lambda s: gain * TWO_PI * sigma_hz / (s - 1j * TWO_PI * shift_hz + TWO_PI * sigma_hz)


def cascade(*sections):
    return lambda s: np.prod([section(s) for section in sections], axis=0)


def ideal_cascade():
    """Return the four sections, each of unity gain at f_IF."""
    sections = []
    for shift, sigma in ((1.462, 0.383e6), (0.538, 0.383e6), (1.191, 0.924e6), (0.809, 0.924e6)):
        section = complex_pole(shift * F_IF, sigma)
        sections.append(complex_pole(shift * F_IF, sigma, 1 / abs(section(1j * TWO_PI * F_IF))))
    return cascade(*sections)


def quadrature_run(response, frequency, q_phase_deg, swapped=False, q_error=0.0, name=None):
    """Return the pin phasors of a real I/Q filter built from a complex response.

    The I and Q paths are Re h and Im h of the complex impulse response. With
    swapped set, the filter's I and Q ports are exchanged at input and output.
    q_error scales the Q input that the filter sees, as a mismatched input
    resistor would, while the pins keep the ideal phasors.
    """
    s = 1j * TWO_PI * np.asarray(frequency, dtype=float)
    conjugate = np.conj(response(np.conj(s)))
    real_part = (response(s) + conjugate) / 2
    imaginary_part = (response(s) - conjugate) / 2j
    xi = np.ones_like(s)
    xq = np.exp(1j * np.deg2rad(q_phase_deg)) * xi
    seen_q = xq * (1 + q_error)
    first, second = (seen_q, xi) if swapped else (xi, seen_q)
    out_first = real_part * first - imaginary_part * second
    out_second = imaginary_part * first + real_part * second
    yi, yq = (out_second, out_first) if swapped else (out_first, out_second)
    return QuadratureRun(frequency, xi, xq, yi, yq, name or "q at %+d deg" % q_phase_deg)


def runs(response, **options):
    return (quadrature_run(response, SWEEP, -90, **options), quadrature_run(response, SWEEP, 90, **options))


def test_responses_match_the_analytic_pole():
    pole = complex_pole(2e6, 1e6)
    minus90, plus90 = runs(pole)
    s = 1j * TWO_PI * SWEEP
    print("checking H(+f), H(-f) and the mirror against the pole")
    assert np.allclose(positive_response(minus90), pole(s), rtol=1e-12)
    assert np.allclose(negative_response(plus90), pole(-s), rtol=1e-12)
    assert np.max(np.abs(mirror_response(plus90))) < 1e-12

    # the response without the conjugation is a different filter
    assert not np.allclose((plus90.yi - 1j * plus90.yq) / plus90.input_minus(), pole(-s), rtol=1e-3)


def test_pole_at_two_megahertz():
    figures = trim_ac_figures(*runs(complex_pole(2e6, 1e6)))
    print("pole at +2 MHz, sigma 1 MHz: %s" % figures)
    assert figures["irr_db"] == pytest.approx(20 * np.log10(np.sqrt(17)), abs=0.01)
    assert figures["irr_db"] == pytest.approx(12.3, abs=0.05)
    assert figures["gain_db"] == pytest.approx(0, abs=1e-4)
    assert figures["fc_mhz"] == pytest.approx(2.0, abs=0.002)
    # the -3 dB edges of one pole lie at sigma sqrt(10^0.3 - 1) from its centre
    assert figures["bw_mhz"] == pytest.approx(2 * np.sqrt(10 ** 0.3 - 1), abs=0.002)


def test_unity_section_has_unity_passband_gain():
    minus90, plus90 = runs(complex_pole(2e6, 1e6))
    gain = interpolate_db(minus90.frequency, minus90.gain(), 2e6)
    print("passband gain %.6f dB" % gain)
    assert gain == pytest.approx(0, abs=1e-4)
    assert abs(gain - 20 * np.log10(2)) > 5


def test_section_b1_and_its_reversed_sign():
    forward = image_rejection_db(*runs(complex_pole(1.617e6, 0.924e6)))
    reversed_sign = image_rejection_db(*runs(complex_pole(-1.617e6, 0.924e6)))
    print("B1 %.3f dB, reversed %.3f dB" % (forward, reversed_sign))
    assert forward == pytest.approx(11.4, abs=0.05)
    assert reversed_sign == pytest.approx(-11.4, abs=0.05)


def test_ideal_cascade():
    figures = trim_ac_figures(*runs(ideal_cascade()))
    print("ideal cascade: %s" % figures)
    assert figures["irr_db"] == pytest.approx(48.2, abs=0.05)
    assert figures["gain_db"] == pytest.approx(0, abs=1e-3)
    assert figures["fc_mhz"] == pytest.approx(2.0, abs=0.005)
    assert figures["bw_mhz"] == pytest.approx(2.0, abs=0.01)


def test_swapped_i_and_q_moves_the_figure():
    pole = complex_pole(2e6, 1e6)
    right = image_rejection_db(*runs(pole))
    swapped = image_rejection_db(*runs(pole, swapped=True))
    print("image rejection %.2f dB, %.2f dB with I and Q swapped in the filter" % (right, swapped))
    assert swapped == pytest.approx(-right, abs=1e-6)
    assert abs(swapped - right) > 20


def test_source_with_q_at_the_wrong_phase_fails():
    pole = complex_pole(2e6, 1e6)
    minus90, plus90 = runs(pole)
    print("feeding the +90 deg run as the -90 deg run")
    with pytest.raises(MeasurementError, match="not a quadrature tone"):
        image_rejection_db(plus90, minus90)


def test_mismatch_mirror_counts_in_the_image_gain():
    pole = ideal_cascade()
    matched = image_rejection_db(*runs(pole))
    mismatched = image_rejection_db(*runs(pole, q_error=0.01))
    print("image rejection %.2f dB matched, %.2f dB with 1%% Q gain error" % (matched, mismatched))
    # a 1% error leaves a mirror of 0.005 of the passband beside the direct response
    assert mismatched < matched - 3
    assert mismatched == pytest.approx(-20 * np.log10(np.hypot(10 ** (-matched / 20), 0.005)), abs=0.1)


@pytest.mark.parametrize("centre", [1e6, 2e6, 4e6])
def test_centre_frequency_follows_the_pole(centre):
    frequency = np.linspace(0.02e6, 8e6, 6000)
    minus90 = quadrature_run(complex_pole(centre, 0.5e6), frequency, -90)
    plus90 = quadrature_run(complex_pole(centre, 0.5e6), frequency, 90)
    figures = trim_ac_figures(minus90, plus90, centre=centre)
    print("pole at %.1f MHz reads %.4f MHz" % (centre / 1e6, figures["fc_mhz"]))
    assert figures["fc_mhz"] == pytest.approx(centre / 1e6, rel=0.002)


def test_peak_and_edges_in_both_orders():
    frequency = np.linspace(1e6, 3e6, 2001)
    offset = (frequency - 2e6) / 1e6

    # two bumps of unequal height, the higher one first and then second
    bumps = 1 + 0.3 * np.exp(-((offset + 0.3) / 0.1) ** 2) + 0.1 * np.exp(-((offset - 0.3) / 0.1) ** 2)
    skirt = 1 / np.sqrt(1 + (offset / 0.5) ** 2)
    first = bumps * skirt
    second = first[::-1]
    low_first, high_first = band_edges(frequency, first)
    low_second, high_second = band_edges(frequency, second)
    print("edges %.4f, %.4f MHz and mirrored %.4f, %.4f MHz"
          % (low_first / 1e6, high_first / 1e6, low_second / 1e6, high_second / 1e6))

    # the edges sit 3 dB under the higher bump, so they move when it swaps sides
    for gain, low, high in ((first, low_first, high_first), (second, low_second, high_second)):
        level = 20 * np.log10(gain)
        assert np.interp(low, frequency, level) == pytest.approx(level.max() - 3, abs=0.01)
        assert np.interp(high, frequency, level) == pytest.approx(level.max() - 3, abs=0.01)
    assert low_second - 2e6 == pytest.approx(2e6 - high_first, abs=2e3)
    assert high_second - 2e6 == pytest.approx(2e6 - low_first, abs=2e3)
    assert low_second - low_first > 0.015e6


def test_sweep_that_never_falls_fails():
    frequency = np.linspace(1e6, 3e6, 201)
    rising = 1 / np.sqrt(1 + ((frequency - 3.2e6) / 1e6) ** 2)
    print("a response that peaks past the sweep's end")
    with pytest.raises(MeasurementError, match="above"):
        band_edges(frequency, rising)
    with pytest.raises(MeasurementError, match="under"):
        band_edges(frequency, rising[::-1])


def test_centre_outside_the_sweep_fails():
    frequency = np.linspace(0.1e6, 1.5e6, 101)
    with pytest.raises(MeasurementError, match="outside"):
        interpolate_db(frequency, np.ones_like(frequency), 2e6)


def test_nan_phasor_fails():
    run = quadrature_run(complex_pole(2e6, 1e6), SWEEP, -90)
    yq = run.yq.copy()
    yq[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        QuadratureRun(run.frequency, run.xi, run.xq, run.yi, yq, "nan")
