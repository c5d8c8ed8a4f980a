"""Input-referred noise density"""

import numpy as np
import pytest

from robiq.errors import MeasurementError
from robiq.noise_plot import input_density


def test_density_divides_by_the_gain():
    frequency = np.linspace(1e6, 3e6, 21)
    density = input_density(frequency, np.full(21, 10e-9), frequency, np.full(21, 2.0))
    assert density == pytest.approx(np.full(21, 5e-9))


def test_gain_is_interpolated_on_the_noise_sweep():
    noise_frequency = np.array([1e6, 2e6, 3e6])
    gain_frequency = np.array([0.5e6, 1e6, 3e6, 4e6])
    gain = np.array([1.0, 1.0, 4.0, 4.0])
    density = input_density(noise_frequency, np.full(3, 8e-9), gain_frequency, gain)
    assert density[0] == pytest.approx(8e-9)
    assert density[2] == pytest.approx(2e-9)
    assert 2e-9 < density[1] < 8e-9


def test_short_gain_sweep_fails():
    frequency = np.linspace(1e6, 3e6, 5)
    with pytest.raises(MeasurementError, match="does not cover"):
        input_density(frequency, np.ones(5), frequency[1:], np.ones(4))


def test_zero_gain_fails():
    frequency = np.linspace(1e6, 3e6, 5)
    with pytest.raises(MeasurementError, match="zero"):
        input_density(frequency, np.ones(5), frequency, np.array([1, 1, 0, 1, 1.0]))
