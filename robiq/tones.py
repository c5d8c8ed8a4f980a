"""Quadrature tones in a transient"""

import re

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError

WINDOW_NAMES = ("plus_from", "plus_to", "minus_from", "minus_to", "tone_hz")
POINTS_PER_PERIOD = 256
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_windows(log_text, source="log"):
    """Return the window times that a deck printed as 'name = number' lines."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in WINDOW_NAMES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError("%s: the value of %s does not parse" % (source, match.group(1))) from None
        name = match.group(1)
        if name in found and found[name] != value:
            raise MeasurementError("%s: %s is printed twice with different values" % (source, name))
        found[name] = value
    missing = [name for name in WINDOW_NAMES if name not in found]
    if missing:
        raise MeasurementError("%s: no line gives %s" % (source, ", ".join(missing)))
    if not all(np.isfinite(value) for value in found.values()):
        raise MeasurementError("%s: a window time is not finite" % source)
    return found


def resample(time, values, start, stop, points):
    """Return values on a uniform grid from start up to but not including stop."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("window %g to %g s lies outside the transient (%g to %g s)" % (start, stop, time[0], time[-1]))

    # drop repeated time points, which ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the transient's time runs backwards")
    time = time[keep]
    values = np.asarray(values)[keep]

    # fit only the span of the window and a few points either side
    first = max(int(np.searchsorted(time, start)) - 4, 0)
    last = min(int(np.searchsorted(time, stop)) + 4, time.size)
    if last - first < 4:
        raise MeasurementError("window %g to %g s holds too few transient points" % (start, stop))
    grid = start + (stop - start) * np.arange(points) / points
    spline = CubicSpline(time[first:last], values[first:last])
    return grid, spline(grid)


def demodulate(time, signal, tone_hz, start, stop):
    """Return the complex amplitudes at +tone_hz and -tone_hz over whole periods in a window."""
    if tone_hz <= 0:
        raise MeasurementError("the tone frequency must be positive")
    if stop <= start:
        raise MeasurementError("window %g to %g s is empty" % (start, stop))
    periods = int(np.floor((stop - start) * tone_hz * (1 + 1e-9)))
    if periods < 1:
        raise MeasurementError("window %g to %g s holds no whole period of %g Hz" % (start, stop, tone_hz))
    end = start + periods / tone_hz
    grid, real = resample(time, np.real(signal), start, end, periods * POINTS_PER_PERIOD)
    _, imaginary = resample(time, np.imag(signal), start, end, periods * POINTS_PER_PERIOD)
    samples = real + 1j * imaginary
    phase = 2 * np.pi * tone_hz * grid
    return np.mean(samples * np.exp(-1j * phase)), np.mean(samples * np.exp(1j * phase))


def window_gain(time, x, z, tone_hz, start, stop, direction):
    """Return the rms gain of z over x at both tones, checking the input's direction."""
    x_plus, x_minus = demodulate(time, x, tone_hz, start, stop)
    z_plus, z_minus = demodulate(time, z, tone_hz, start, stop)

    # check that the input is the tone, turning the right way
    inside = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    power = np.mean(np.abs(np.asarray(x)[inside]) ** 2)
    if abs(x_plus) ** 2 + abs(x_minus) ** 2 < 0.5 * power:
        raise MeasurementError("window %g to %g s: the input holds no tone at %g Hz" % (start, stop, tone_hz))
    wanted, other = (x_plus, x_minus) if direction > 0 else (x_minus, x_plus)
    if abs(wanted) < 10 * abs(other):
        raise MeasurementError("window %g to %g s: the input is not a quadrature tone at %s frequency"
                               % (start, stop, "positive" if direction > 0 else "negative"))
    return np.sqrt(abs(z_plus) ** 2 + abs(z_minus) ** 2) / np.sqrt(abs(x_plus) ** 2 + abs(x_minus) ** 2)


def system_figures(time, xi, xq, yi, yq, windows):
    """Return image rejection and passband gain from the two tone windows."""
    x = np.asarray(xi) + 1j * np.asarray(xq)
    z = np.asarray(yi) + 1j * np.asarray(yq)
    tone = windows["tone_hz"]
    gain_plus = window_gain(time, x, z, tone, windows["plus_from"], windows["plus_to"], +1)
    gain_minus = window_gain(time, x, z, tone, windows["minus_from"], windows["minus_to"], -1)
    if gain_plus <= 0 or gain_minus <= 0:
        raise MeasurementError("a window's gain is zero")
    return {
        "irr_db": float(20 * np.log10(gain_plus / gain_minus)),
        "gain_db": float(20 * np.log10(gain_plus)),
    }
