"""Quadrature tones in a transient"""

import re

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError

WINDOW_NAMES = ("plus_from", "plus_to", "minus_from", "minus_to", "tone_hz",
                "narrow_at", "narrow_plus_from", "narrow_plus_to", "narrow_minus_from", "narrow_minus_to")
POINTS_PER_PERIOD = 256

# The filter has settled once the +tone's gain stays within this fraction of its final value.
SETTLE_FRACTION = 0.01
# Steps of the one-period window that follows the gain, in periods
SETTLE_STEP = 1 / 16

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


def tone_response(time, x, z, tone_hz, start, stop):
    """Return the complex gain of z over x at +tone_hz over whole periods in a window."""
    x_plus, _ = demodulate(time, x, tone_hz, start, stop)
    z_plus, _ = demodulate(time, z, tone_hz, start, stop)
    if x_plus == 0:
        raise MeasurementError("window %g to %g s: the input holds no +%g Hz tone" % (start, stop, tone_hz))
    return z_plus / x_plus


def settling_time(time, x, z, tone_hz, change, final_from, final_to):
    """Return the time from a change until the +tone's gain stays within SETTLE_FRACTION of its final value.

    A window of one period slides from the change to the end of the final
    window, and the time is that of the end of the first window after which
    every window holds. The final value is the gain over the final window,
    and the filter must have settled before that window starts.
    """
    final = tone_response(time, x, z, tone_hz, final_from, final_to)
    period = 1 / tone_hz
    starts = change + period * SETTLE_STEP * np.arange(int(np.floor((final_to - period - change) / (period * SETTLE_STEP))) + 1)
    if starts.size < 2:
        raise MeasurementError("no whole period lies between the change at %g s and %g s" % (change, final_to))
    errors = np.array([abs(tone_response(time, x, z, tone_hz, start, start + period) - final) for start in starts])
    outside = np.nonzero(errors > SETTLE_FRACTION * abs(final))[0]
    if outside.size == 0:
        return 0.0

    # time the last window outside by its end, when its measurement is complete
    settled = starts[outside[-1]] + period * SETTLE_STEP + period - change
    if change + settled > final_from:
        raise MeasurementError("the filter settles %.3g us after the change at %g s, inside the window from %g s"
                               % (settled * 1e6, change, final_from))
    return float(settled)


def system_figures(time, xi, xq, yi, yq, windows):
    """Return image rejection and passband gain of both modes and the settling after the change."""
    x = np.asarray(xi) + 1j * np.asarray(xq)
    z = np.asarray(yi) + 1j * np.asarray(yq)
    tone = windows["tone_hz"]
    figures = {}
    for mode, prefix in (("", ""), ("_narrow", "narrow_")):
        gain_plus = window_gain(time, x, z, tone, windows[prefix + "plus_from"], windows[prefix + "plus_to"], +1)
        gain_minus = window_gain(time, x, z, tone, windows[prefix + "minus_from"], windows[prefix + "minus_to"], -1)
        if gain_plus <= 0 or gain_minus <= 0:
            raise MeasurementError("a window's gain is zero")
        figures["irr%s_db" % mode] = float(20 * np.log10(gain_plus / gain_minus))
        figures["gain%s_db" % mode] = float(20 * np.log10(gain_plus))

    # time the change of mode on the +tone
    settled = settling_time(time, x, z, tone, windows["narrow_at"], windows["narrow_plus_from"], windows["narrow_plus_to"])
    figures["settle_narrow_us"] = settled * 1e6
    return figures
