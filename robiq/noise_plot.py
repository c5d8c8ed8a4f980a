"""Plot of the input-referred noise density"""

import sys

import numpy as np

from . import noise, plots, post
from .errors import MeasurementError


def input_density(noise_frequency, output_density, gain_frequency, gain):
    """Return the output noise density over the gain, on the noise run's frequencies."""
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    gain_frequency = np.asarray(gain_frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if noise_frequency[0] < gain_frequency[0] or noise_frequency[-1] > gain_frequency[-1]:
        raise MeasurementError("the gain sweep (%g to %g Hz) does not cover the noise sweep (%g to %g Hz)"
                               % (gain_frequency[0], gain_frequency[-1], noise_frequency[0], noise_frequency[-1]))
    if np.any(gain <= 0):
        raise MeasurementError("the gain is zero at some frequency")
    gain_grid = noise.gain_interp(noise_frequency, gain_frequency, gain)
    return np.asarray(output_density, dtype=float) / gain_grid


def read_density(folder):
    """Return frequency and input-referred density of a noise bench's run folder."""
    spectrum, gain_frequency, gain = post.noise_and_gain(folder)
    frequency = spectrum.real(spectrum.names[0])
    return frequency, input_density(frequency, spectrum.real("onoise_spectrum"), gain_frequency, gain)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m robiq.noise_plot RUN_FOLDER OUTPUT.png TITLE", file=sys.stderr)
        return 2
    folder, output, title = arguments
    try:
        frequency, density = read_density(folder)
    except MeasurementError as error:
        print("robiq.noise_plot failed: %s" % error, file=sys.stderr)
        return 1

    # Plot the density in nV/rtHz
    figure, axes = plots.pyplot().subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency / 1e6, density * 1e9)
    axes.set_xlim(frequency[0] / 1e6, frequency[-1] / 1e6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    plots.save(figure, axes, title, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
