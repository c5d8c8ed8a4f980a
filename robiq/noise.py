"""Input-referred noise and section shares"""

import numpy as np

from .errors import MeasurementError

SECTIONS = ("xa2", "xa1", "xb2", "xb1")
BAND = (1e6, 3e6)
NARROW_BAND = (1.5e6, 2.5e6)
GRID_POINTS = 2001

# The device totals must add up to the output noise within this fraction.
SUM_TOLERANCE = 1e-3


def device_totals(names):
    """Return the per-device total vectors, leaving out their components.

    ngspice names a device total onoise_r.PATH or onoise.m.PATH and each of its
    components the total plus _thermal or .id, so a name that extends another
    by one such field is a component.
    """
    candidates = [name for name in names if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"]
    known = set(candidates)
    totals = []
    for name in candidates:
        component = False
        for cut in range(len(name) - 1, 0, -1):
            if name[cut] in "._" and name[:cut] in known and "." not in name[cut + 1:]:
                component = True
                break
        if not component:
            totals.append(name)
    return totals


def device_path(name):
    """Return the instance path of a device total, as its dotted fields."""
    body = name[len("onoise"):].lstrip("._")
    return body.lower().split(".")


def section_of(name):
    """Return the section that holds a device, or 'other'."""
    for field in device_path(name)[1:]:
        if field in SECTIONS:
            return field
    return "other"


def _band_grid(frequency, band):
    if not frequency[0] <= band[0] or not band[1] <= frequency[-1]:
        raise MeasurementError("the sweep (%g to %g Hz) does not cover %g to %g Hz"
                               % (frequency[0], frequency[-1], band[0], band[1]))
    return np.linspace(band[0], band[1], GRID_POINTS)


def gain_interp(grid, frequency, gain):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(gain)))


def _power_interp(grid, frequency, density):
    return np.interp(np.log(grid), np.log(frequency), density)


def band_power(frequency, density, band=BAND):
    """Return the integral of a power density over the band."""
    frequency = np.asarray(frequency, dtype=float)
    grid = _band_grid(frequency, band)
    return float(np.trapezoid(_power_interp(grid, frequency, np.asarray(density, dtype=float)), grid))


def input_referred_uvrms(noise_frequency, output_density, gain_frequency, gain, band=BAND):
    """Return sqrt of the band integral of S_out / G^2, in uVrms."""
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    gain_frequency = np.asarray(gain_frequency, dtype=float)
    grid = _band_grid(noise_frequency, band)
    _band_grid(gain_frequency, band)
    if np.any(np.asarray(gain) <= 0):
        raise MeasurementError("the gain is zero at some frequency")
    power = _power_interp(grid, noise_frequency, np.asarray(output_density, dtype=float) ** 2)
    gain_grid = gain_interp(grid, gain_frequency, np.asarray(gain, dtype=float))
    return float(np.sqrt(np.trapezoid(power / gain_grid ** 2, grid)) * 1e6)


def section_shares(plot, band=BAND):
    """Return each section's share of the band's output noise in percent."""
    frequency = plot.real(plot.names[0])
    output = plot.real("onoise_spectrum")
    totals = device_totals(plot.names)
    if not totals:
        raise MeasurementError("%s: the noise plot has no per-device vectors (set pts_per_summary in the noise command)"
                               % plot.source)

    # check that the device totals add up to the output noise
    summed = sum(plot.real(name) ** 2 for name in totals)
    error = np.max(np.abs(summed - output ** 2) / np.maximum(output ** 2, np.finfo(float).tiny))
    if error > SUM_TOLERANCE:
        raise MeasurementError("%s: the device totals differ from onoise_spectrum by %.3g of its power" % (plot.source, error))

    # group and integrate the powers
    groups = {section: np.zeros_like(frequency) for section in SECTIONS + ("other",)}
    counts = {section: 0 for section in groups}
    for name in totals:
        section = section_of(name)
        groups[section] = groups[section] + plot.real(name) ** 2
        counts[section] += 1
    missing = [section for section in SECTIONS if counts[section] == 0]
    if missing:
        raise MeasurementError("%s: no noise source lies in section %s" % (plot.source, ", ".join(missing)))
    whole = band_power(frequency, output ** 2, band)
    if whole <= 0:
        raise MeasurementError("%s: the output noise is zero in the band" % plot.source)
    return {section: 100 * band_power(frequency, groups[section], band) / whole for section in groups}
