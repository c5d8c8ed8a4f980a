"""Complex response of the quadrature AC runs"""

import numpy as np

from .errors import MeasurementError

# The input of a run must be this much purer in its own direction than the other.
INPUT_PURITY_DB = 20.0


class QuadratureRun:
    """One AC run with the differential phasors at the filter's pins."""

    def __init__(self, frequency, xi, xq, yi, yq, name):
        self.frequency = np.asarray(frequency, dtype=float)
        self.xi, self.xq, self.yi, self.yq = (np.asarray(vector, dtype=complex) for vector in (xi, xq, yi, yq))
        self.name = name
        if self.frequency.ndim != 1 or self.frequency.size < 3:
            raise MeasurementError("%s: the sweep needs at least 3 points" % name)
        if np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0:
            raise MeasurementError("%s: the frequency sweep must be positive and rising" % name)
        for vector in (self.xi, self.xq, self.yi, self.yq):
            if vector.shape != self.frequency.shape:
                raise MeasurementError("%s: a vector differs in length from the frequency" % name)
            if not np.all(np.isfinite(vector)):
                raise MeasurementError("%s: a vector holds NaN or infinite values" % name)

    @classmethod
    def from_plot(cls, plot, name):
        return cls(plot.real(plot.names[0]), plot.vector("xi"), plot.vector("xq"),
                   plot.vector("yi"), plot.vector("yq"), name)

    def input_plus(self):
        return self.xi + 1j * self.xq

    def input_minus(self):
        return self.xi - 1j * self.xq

    def gain(self):
        """Return the rms gain of the complex output over the complex input."""
        output = np.abs(self.yi) ** 2 + np.abs(self.yq) ** 2
        drive = np.abs(self.xi) ** 2 + np.abs(self.xq) ** 2
        if np.any(drive <= 0):
            raise MeasurementError("%s: the input is zero at some frequency" % self.name)
        return np.sqrt(output / drive)

    def check_input(self, direction):
        """Refuse a run whose input does not turn in the given direction."""
        wanted, other = (self.input_plus(), self.input_minus()) if direction > 0 else (self.input_minus(), self.input_plus())
        purity = 10 ** (INPUT_PURITY_DB / 20)
        if np.any(np.abs(wanted) < purity * np.abs(other)):
            raise MeasurementError("%s: the input is not a quadrature tone at %s frequency (I and Q swapped or Q at the wrong phase)"
                                   % (self.name, "positive" if direction > 0 else "negative"))


def positive_response(run):
    """Return H(+f) from the run with Q at -90 degrees."""
    return (run.yi + 1j * run.yq) / run.input_plus()


def negative_response(run):
    """Return H(-f) from the run with Q at +90 degrees."""
    return np.conj((run.yi - 1j * run.yq) / run.input_minus())


def mirror_response(run):
    """Return the mirror that I/Q mismatch makes in the run with Q at +90 degrees."""
    return (run.yi + 1j * run.yq) / run.input_minus()


def interpolate_db(frequency, gain, at):
    """Return the gain in dB at one frequency, interpolated against log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError("%g Hz lies outside the sweep (%g to %g Hz)" % (at, frequency[0], frequency[-1]))
    if np.any(gain <= 0):
        raise MeasurementError("the gain is zero at some frequency")
    return float(np.interp(np.log(at), np.log(frequency), 20 * np.log10(gain)))


def band_edges(frequency, gain, drop_db=3.0):
    """Return the lower and upper edges where the gain falls drop_db below its peak."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.asarray(gain, dtype=float))
    peak = int(np.argmax(level))
    threshold = level[peak] - drop_db

    # walk down from the peak to the first point below the threshold
    below = np.nonzero(level[:peak] < threshold)[0]
    if below.size == 0:
        raise MeasurementError("the gain never falls %g dB below its peak under %g Hz" % (drop_db, frequency[peak]))
    low = below[-1]
    above = np.nonzero(level[peak + 1:] < threshold)[0]
    if above.size == 0:
        raise MeasurementError("the gain never falls %g dB below its peak above %g Hz" % (drop_db, frequency[peak]))
    high = peak + 1 + above[0]

    # interpolate each crossing against log frequency
    edges = []
    for first, second in ((low, low + 1), (high - 1, high)):
        fraction = (threshold - level[first]) / (level[second] - level[first])
        logf = np.log(frequency[first]) + fraction * (np.log(frequency[second]) - np.log(frequency[first]))
        edges.append(float(np.exp(logf)))
    return edges[0], edges[1]


def image_rejection_db(minus90, plus90, centre=2e6):
    """Return the gain at +centre over the gain at -centre in dB."""
    minus90.check_input(+1)
    plus90.check_input(-1)
    return interpolate_db(minus90.frequency, minus90.gain(), centre) - interpolate_db(plus90.frequency, plus90.gain(), centre)


def trim_ac_figures(minus90, plus90, centre=2e6):
    """Return centre frequency, bandwidth, image rejection and passband gain."""
    irr_db = image_rejection_db(minus90, plus90, centre)
    low, high = band_edges(minus90.frequency, minus90.gain())
    return {
        "fc_mhz": (low + high) / 2 / 1e6,
        "bw_mhz": (high - low) / 1e6,
        "irr_db": irr_db,
        "gain_db": interpolate_db(minus90.frequency, minus90.gain(), centre),
    }
