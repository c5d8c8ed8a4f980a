"""Linearity, clock tolerance and pin loads on transistors"""

import sys
import time

import numpy as np

from . import post, recorded, response, tones, trim, trim_target
from .errors import MeasurementError
from .recorded import cell, outcome

ROOT = recorded.ROOT
BUILD = ROOT / "build" / "linearity"
CONFIG = BUILD / "robiq.toml"
REPORT = ROOT / "doc" / "linearity.md"

# In-band two tones and their third-order products
TWO_TONES = (1.9e6, 2.1e6)
PRODUCTS = (1.7e6, 2.3e6)
TWO_TONE_MV = (50, 100, 200, 400)
TWO_TONE_WINDOW = 10e-6

# Two tones beyond the band whose lower product lands at +2 MHz
OUT_OF_BAND_TONES = (4e6, 6e6)
OUT_OF_BAND_PRODUCT = 2e6
OUT_OF_BAND_MV = (100, 200, 400, 600)
OUT_OF_BAND_WINDOW = 4e-6

# Single tone for the input range
COMPRESSION_TONE = 2e6
COMPRESSION_MV = (50, 200, 400, 600, 800, 1000, 1200, 1250, 1300, 1400)
COMPRESSION_WINDOW = 4e-6
RANGE_DB = 0.1
CHANGE_DB = 1.0

# Transient settings
# The slowest pole decays with a time constant of about 0.42 us, so 6 us
# leaves the start-up of the tones more than 100 dB down.
SETTLE = 6e-6
STEP = 2e-9
SAMPLE_RATE = 100e6

# A level's IM3 rises 3 dB for each dB of input within this much
SLOPE_TOLERANCE = 0.5

# Clock off by these amounts at each corner
CLOCK_ERRORS_PCT = (-2.0, 0.0, 2.0)
CORNERS = ("tt", "slow", "fast")
LINEARITY_CORNER = "tt"

# Input impedance band
BAND = (1e6, 3e6)

# Trim pin steps, one pin at a time
TRIM_STEP_AT = 100e-9
TRIM_STEP_SPACING = 300e-9
TRIM_SETTLE = 250e-9
TRIM_RESISTANCE = 1e3

# Runs at once, each one ngspice thread
WORKERS = 2

PINS_IN = ("inip", "inin", "inqp", "inqn")
PINS_OUT = ("outip", "outin", "outqp", "outqn")


# measurement

def spectral_lines(time_points, signal, frequencies, start, stop, sample_rate=SAMPLE_RATE):
    """Return the complex amplitude of each signed frequency over a window of whole periods."""
    span = stop - start
    if span <= 0:
        raise MeasurementError("window %g to %g s is empty" % (start, stop))
    for frequency in frequencies:
        periods = abs(frequency) * span
        if frequency == 0 or abs(periods - round(periods)) > 1e-6 * max(periods, 1):
            raise MeasurementError("window %g to %g s holds no whole number of periods of %g Hz" % (start, stop, frequency))

    # resample onto a uniform grid and correlate
    points = int(round(span * sample_rate))
    grid, real = tones.resample(time_points, np.real(signal), start, stop, points)
    _, imaginary = tones.resample(time_points, np.imag(signal), start, stop, points)
    samples = real + 1j * imaginary
    return np.array([np.mean(samples * np.exp(-2j * np.pi * frequency * grid)) for frequency in frequencies])


def input_tones(time_points, x, frequencies, start, stop):
    """Return the input's tone amplitudes, checking that each turns at +f."""
    plus = spectral_lines(time_points, x, frequencies, start, stop)
    minus = spectral_lines(time_points, x, [-frequency for frequency in frequencies], start, stop)
    for frequency, wanted, other in zip(frequencies, plus, minus):
        if abs(wanted) <= 0 or abs(wanted) < 10 * abs(other):
            raise MeasurementError("the input holds no quadrature tone at +%g Hz (I and Q swapped or a tone missing)" % frequency)
    return plus


def third_order_products(tones_hz):
    """Return the two third-order products of two tones, 2 f1 - f2 and 2 f2 - f1."""
    low, high = tones_hz
    return (2 * low - high, 2 * high - low)


def referred_products(time_points, x, y, gain_at, start, stop, tones_hz, products_hz):
    """Return the input level, the output tones, the products and each product referred to the input.

    gain_at returns the small-signal gain magnitude at a frequency, which refers
    each product to the input.
    """
    wanted = third_order_products(tones_hz)
    if not all(np.isclose(wanted, product).any() for product in products_hz):
        raise MeasurementError("the products %s are not third-order products of %s" % (products_hz, tones_hz))
    inputs = input_tones(time_points, x, tones_hz, start, stop)
    outputs = spectral_lines(time_points, y, tones_hz, start, stop)
    products = spectral_lines(time_points, y, products_hz, start, stop)

    # refer each product to the input through the gain at its own frequency
    level = float(np.mean(np.abs(inputs)))
    referred = [abs(product) / gain_at(frequency) for product, frequency in zip(products, products_hz)]
    if max(referred) <= 0:
        raise MeasurementError("the output holds no third-order product")
    return level, outputs, products, referred


def two_tone_figures(time_points, x, y, gain_at, start, stop, tones_hz=TWO_TONES, products_hz=PRODUCTS):
    """Return the input tones, the IM3 products and the input-referred IIP3 of an in-band two-tone run."""
    level, outputs, products, referred = referred_products(time_points, x, y, gain_at, start, stop, tones_hz, products_hz)
    if len(products) != 2:
        raise MeasurementError("an in-band run measures both products")
    worst = max(referred)
    return {
        "input_mv": level * 1e3,
        "gain_db": float(20 * np.log10(np.mean(np.abs(outputs)) / level)),
        "im3_low_dbc": float(20 * np.log10(abs(products[0]) / np.mean(np.abs(outputs)))),
        "im3_high_dbc": float(20 * np.log10(abs(products[1]) / np.mean(np.abs(outputs)))),
        "im3_in_mv": worst * 1e3,
        "iip3_mv": float(level * np.sqrt(level / worst)) * 1e3,
    }


def out_of_band_figures(time_points, x, y, gain_at, start, stop, tones_hz=OUT_OF_BAND_TONES, product_hz=OUT_OF_BAND_PRODUCT):
    """Return the input tones, the in-band product and the input-referred IIP3 of two tones beyond the band."""
    level, outputs, products, referred = referred_products(time_points, x, y, gain_at, start, stop, tones_hz, [product_hz])
    return {
        "input_mv": level * 1e3,
        "tone_gain_db": float(20 * np.log10(np.mean(np.abs(outputs)) / level)),
        "im3_out_uv": abs(products[0]) * 1e6,
        "im3_in_mv": referred[0] * 1e3,
        "iip3_mv": float(level * np.sqrt(level / referred[0])) * 1e3,
    }


def single_tone_figures(time_points, x, y, start, stop, tone_hz=COMPRESSION_TONE):
    """Return the input level and the gain of one quadrature tone."""
    level = abs(input_tones(time_points, x, [tone_hz], start, stop)[0])
    output = abs(spectral_lines(time_points, y, [tone_hz], start, stop)[0])
    if output <= 0:
        raise MeasurementError("the output holds no tone at +%g Hz" % tone_hz)
    return {"input_mv": level * 1e3, "gain_db": float(20 * np.log10(output / level))}


def gain_changes(levels_mv, gains_db):
    """Return the levels in rising order and each level's change of gain from the smallest level's, in dB."""
    if len(levels_mv) != len(gains_db) or len(levels_mv) < 2:
        raise MeasurementError("the input range needs at least two levels with a gain each")
    order = np.argsort(levels_mv)
    levels = np.asarray(levels_mv, dtype=float)[order]
    gains = np.asarray(gains_db, dtype=float)[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("two runs share the input level %s" % levels)
    return levels, gains - gains[0]


def change_point(levels_mv, gains_db, limit_db):
    """Return the input level where the gain first moves by limit_db either way, and the move's sign.

    The sign is +1 where the gain expands and -1 where it compresses. Returns
    (None, 0) when no level reaches the limit.
    """
    levels, change = gain_changes(levels_mv, gains_db)
    beyond = np.nonzero(np.abs(change) >= limit_db)[0]
    if beyond.size == 0:
        return None, 0

    # interpolate the signed change against the level in dB
    above = beyond[0]
    below = above - 1
    sign = 1 if change[above] > 0 else -1
    fraction = (sign * limit_db - change[below]) / (change[above] - change[below])
    decibels = 20 * np.log10(levels[below]) + fraction * 20 * np.log10(levels[above] / levels[below])
    return float(10 ** (decibels / 20)), sign


def largest_change(levels_mv, gains_db):
    """Return the largest change of gain either way over the levels, and its level."""
    levels, change = gain_changes(levels_mv, gains_db)
    index = int(np.argmax(np.abs(change)))
    return float(change[index]), float(levels[index])


def chosen_iip3(runs):
    """Return the IIP3 of the lowest level whose IM3 rises at 3 dB per dB to the next level, and that level.

    runs is a list of (level_mv, im3_in_mv, iip3_mv). Returns (None, None) when no pair of levels has that slope.
    """
    if len(runs) < 2:
        return None, None
    runs = sorted(runs)
    for first, second in zip(runs, runs[1:]):
        slope = np.log10(second[1] / first[1]) / np.log10(second[0] / first[0])
        if abs(slope - 3) <= SLOPE_TOLERANCE:
            return first[2], first[0]
    return None, None


def impedance(voltage, current):
    """Return the impedance of a differential pin pair, refusing a negative resistance."""
    if np.any(np.abs(current) <= 0):
        raise MeasurementError("the input current is zero at some frequency")
    value = np.asarray(voltage) / np.asarray(current)
    if np.any(value.real <= 0):
        raise MeasurementError("the input shows a negative resistance, so the current's sign is wrong")
    return value


def edge_capacitance(time_points, drive, pin, resistance, start, stop):
    """Return the charge that a pin drew through its series resistor over a window, over its swing."""
    time_points = np.asarray(time_points, dtype=float)
    if start < time_points[0] or stop > time_points[-1]:
        raise MeasurementError("window %g to %g s lies outside the transient" % (start, stop))
    inside = (time_points >= start) & (time_points <= stop)
    current = (np.asarray(drive) - np.asarray(pin)) / resistance
    charge = np.trapezoid(current[inside], time_points[inside])
    swing = np.interp(stop, time_points, pin) - np.interp(start, time_points, pin)
    if abs(swing) < 0.1:
        raise MeasurementError("the pin moved by only %.3g V" % swing)
    return float(charge / swing)


# decks

def parameter(name):
    return trim_target.parameter(name)


def code_parameter():
    code = parameter("forced_code")
    if code != int(code) or not 0 <= code <= 31:
        raise MeasurementError("code %g is not a code" % code)
    return int(code)


def tone_sources(tones_hz, level_mv):
    """Return quadrature tones at +f, each of level_mv peak differential, I a cosine and Q a sine."""
    lines = [
        "* quadrature tones at +f, %g mV peak differential each" % level_mv,
        "VCMB cmb 0 {0.4*vdd}",
    ]
    for channel, phase in (("i", 90), ("q", 0)):
        positive = ["cmb"] + ["src%sp%d" % (channel, index) for index in range(1, len(tones_hz))] + ["src%sp" % channel]
        negative = ["cmb"] + ["src%sn%d" % (channel, index) for index in range(1, len(tones_hz))] + ["src%sn" % channel]
        for index, frequency in enumerate(tones_hz):
            wave = "sin(0 %gm %g 0 0 %g)" % (level_mv / 2, frequency, phase)
            lines.append("V%sP%d %s %s %s" % (channel.upper(), index, positive[index + 1], positive[index], wave))
            lines.append("V%sN%d %s %s %s" % (channel.upper(), index, negative[index], negative[index + 1], wave))
    return "\n".join(lines)


def run_tones(folder, code, tones_hz, level_mv, stop):
    """Run a transient with tones at a forced code and return the time, input and output."""
    control = """
save {saved}
tran {step} {stop} 0 {step}
let xi = v(inip) - v(inin)
let xq = v(inqp) - v(inqn)
let yi = v(outip) - v(outin)
let yq = v(outqp) - v(outqn)
write tones.raw xi xq yi yq
""".format(saved=" ".join("v(%s)" % node for node in PINS_IN + PINS_OUT), step="%gn" % (STEP * 1e9), stop="%gu" % (stop * 1e6))
    body = "\n\n".join((trim.SUPPLY, tone_sources(tones_hz, level_mv), trim.tester(code)))
    trim.run_deck(folder, "tones", trim.deck("robiq tones at a forced code", body, control))
    return read_tones(folder)


def read_tones(folder):
    """Return the time, the complex input and the complex output of a tone run."""
    plot = post.read_plot(folder, "tones.raw", "xi", "xq", "yi", "yq")
    x = plot.real("xi") + 1j * plot.real("xq")
    y = plot.real("yi") + 1j * plot.real("yq")
    return plot.real(plot.names[0]), x, y


def currents_control(sweep, name):
    """Return the control lines of an AC run that writes each channel's differential voltage and current.

    The current into a channel is half the difference of its two pins' source
    currents, since the same current leaves by the other pin.
    """
    return """
save {saved} i(vip) i(vin) i(vqp) i(vqn)
ac {sweep}
let xi = v(inip) - v(inin)
let xq = v(inqp) - v(inqn)
let yi = v(outip) - v(outin)
let yq = v(outqp) - v(outqn)
let ii = (i(vin) - i(vip)) / 2
let iq = (i(vqn) - i(vqp)) / 2
write {name}.raw xi xq yi yq ii iq
""".format(saved=" ".join("v(%s)" % node for node in PINS_IN + PINS_OUT), sweep=sweep, name=name)


def read_currents(folder, name):
    return post.read_plot(folder, "%s.raw" % name, "xi", "xq", "yi", "yq", "ii", "iq")


def ac_with_currents(folder, code, q_phase, name):
    """Run one quadrature AC run at a code with the differential input currents."""
    body = "\n\n".join((trim.supply_and_inputs(q_phase), trim.tester(code)))
    trim.run_deck(folder, name, trim.deck("robiq quadrature AC with input currents", body, currents_control(trim.SWEEP, name)))
    plot = read_currents(folder, name)
    return response.QuadratureRun.from_plot(plot, name), plot


def input_impedance(plot, band=BAND, at=2e6):
    """Return the lower of the I and Q input impedances at a frequency and their least over a band, in kohm."""
    frequency = plot.real(plot.names[0])
    values = [np.abs(impedance(plot.vector(voltage), plot.vector(current))) for voltage, current in (("xi", "ii"), ("xq", "iq"))]
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise MeasurementError("the AC run holds too few points from %g to %g Hz" % band)
    return {
        "zin_kohm": min(float(np.interp(at, frequency, value)) for value in values) / 1e3,
        "zin_band_kohm": min(float(value[inside].min()) for value in values) / 1e3,
    }


def small_signal_gain(folder, code):
    """Return a function of frequency that gives the gain at +f of a quadrature AC run at the code."""
    trim.quadrature_ac(folder, code, -90, "ac_minus90.raw")
    run = post.read_run(folder, "ac_minus90.raw")
    run.check_input(+1)
    magnitude = np.abs(response.positive_response(run))

    def gain_at(frequency):
        return 10 ** (response.interpolate_db(run.frequency, magnitude, frequency) / 20)
    return gain_at


# benches

def two_tone_bench(folder, tones_hz, window, measure):
    """Run two tones at the forced code and level, and measure their products against the small-signal gain."""
    code = code_parameter()
    level_mv = parameter("tone_mv")
    gain_at = small_signal_gain(folder, code)
    time_points, x, y = run_tones(folder, code, tones_hz, level_mv, SETTLE + window + 0.1e-6)
    figures = measure(time_points, x, y, gain_at, SETTLE, SETTLE + window)
    figures["code"] = code
    return figures


def two_tones(folder):
    return two_tone_bench(folder, TWO_TONES, TWO_TONE_WINDOW, two_tone_figures)


def out_of_band(folder):
    return two_tone_bench(folder, OUT_OF_BAND_TONES, OUT_OF_BAND_WINDOW, out_of_band_figures)


def compression(folder):
    code = code_parameter()
    level_mv = parameter("tone_mv")
    time_points, x, y = run_tones(folder, code, [COMPRESSION_TONE], level_mv, SETTLE + COMPRESSION_WINDOW + 0.1e-6)
    figures = single_tone_figures(time_points, x, y, SETTLE, SETTLE + COMPRESSION_WINDOW)
    figures["code"] = code
    return figures


def clock_tolerance(folder):
    error_pct = parameter("clock_error_pct")
    code = trim.search(folder, trim.CLOCK_HZ * (1 + error_pct / 100))
    minus90, plot = ac_with_currents(folder, code, -90, "ac_minus90")
    plus90, _ = ac_with_currents(folder, code, 90, "ac_plus90")
    figures = response.trim_ac_figures(minus90, plus90)
    figures.update(input_impedance(plot))
    figures["code"] = code
    return figures


def trim_pins(folder):
    """Step each trim pin in turn from 0 to vdd through the tester's resistor and return each pin's load."""
    lines = [
        trim.SUPPLY,
        "VCMB cmb 0 {0.4*vdd}",
        "VIP srcip cmb 0",
        "VIN srcin cmb 0",
        "VQP srcqp cmb 0",
        "VQN srcqn cmb 0",
        "",
        "* tester idle, trim pins stepped in turn",
        "VCLK sclk 0 0",
        "VRST srst 0 0",
        "VTEST stest 0 0",
    ]
    for bit in range(5):
        step = (TRIM_STEP_AT + bit * TRIM_STEP_SPACING) * 1e9
        lines.append("VT%d st%d 0 pwl(0 0 %gn 0 %gn {vdd})" % (bit, bit, step, step + 1))
    saved = " ".join("v(st%d) v(trim%d)" % (bit, bit) for bit in range(5))
    control = """
save {saved}
tran 0.05n {stop}n 0 0.1n
write pins.raw {saved}
""".format(saved=saved, stop="%g" % ((TRIM_STEP_AT + 4 * TRIM_STEP_SPACING + TRIM_SETTLE) * 1e9 + 20))
    trim.run_deck(folder, "pins", trim.deck("robiq trim pin step", "\n".join(lines), control))
    plot = post.read_plot(folder, "pins.raw", *["v(trim%d)" % bit for bit in range(5)])
    time_points = plot.real(plot.names[0])
    figures = {}
    for bit in range(5):
        step = TRIM_STEP_AT + bit * TRIM_STEP_SPACING
        capacitance = edge_capacitance(time_points, plot.real("v(st%d)" % bit), plot.real("v(trim%d)" % bit), TRIM_RESISTANCE,
                                       step - TRIM_STEP_AT / 2, step + TRIM_SETTLE)
        figures["trim%d_pf" % bit] = capacitance * 1e12
    return figures


BENCHES = {"two_tones": two_tones, "out_of_band": out_of_band, "compression": compression, "clock_tolerance": clock_tolerance, "trim_pins": trim_pins}


# record

class NotRun:
    """A run that could not start, because the search it needs failed."""

    def __init__(self, bench, corner, reason, **settings):
        self.bench = bench
        self.corner = corner
        self.settings = settings
        self.figures = {}
        self.netlist = ""
        self.failure = reason


def write_config():
    cells = ", ".join('"%s"' % cell for cell in trim_target.trim_cells())
    blocks = []
    for name in BENCHES:
        blocks.append([
            "[[bench]]",
            'name = "%s"' % name,
            'command = "python3 -m robiq.linearity %s"' % name,
            "cell = [%s]" % cells,
        ])
    recorded.write_config(CONFIG, "robiq/linearity.py: the sign-off configuration with the linearity record's benches added.",
                          blocks)


def iip3_row(key, label, bench, jobs):
    """Return the summary row of the IIP3 taken where the products rise at 3 dB per dB."""
    measured = [(job.settings["tone_mv"], job.figures["im3_in_mv"], job.figures["iip3_mv"]) for job in jobs if not job.failure]
    iip3, level = chosen_iip3(measured)
    netlist = next((job.netlist for job in jobs if job.netlist), "not stated")
    if iip3:
        return (key, label, "%.1f" % (iip3 / 1e3), "V peak differential",
                "%s at %s, %s, from the %g mV level" % (bench, LINEARITY_CORNER, netlist, level))
    return (key, label, "not found", "V peak differential",
            "%s at %s, no two levels with an IM3 slope of 3 +/- %g" % (bench, LINEARITY_CORNER, SLOPE_TOLERANCE))


def range_rows(jobs):
    """Return the summary rows of the input range from the single-tone runs."""
    levels = [job.figures["input_mv"] for job in jobs if not job.failure]
    gains = [job.figures["gain_db"] for job in jobs if not job.failure]
    if len(levels) < 2:
        reason = "compression at %s, fewer than two runs measured" % LINEARITY_CORNER
        return [(key, label, "not measured", "", reason) for key, label in (
            ("range_mv", "Largest input within %g dB of the small-signal gain at +2 MHz" % RANGE_DB),
            ("change_largest_db", "Largest change of gain at +2 MHz over the levels run"),
            ("change_1db_mv", "Input level for a %g dB change of gain at +2 MHz" % CHANGE_DB))]
    netlist = next(job.netlist for job in jobs if job.netlist)
    run = "compression at %s, %s" % (LINEARITY_CORNER, netlist)
    rows = []
    point, sign = change_point(levels, gains, RANGE_DB)
    rows.append(("range_mv", "Largest input within %g dB of the small-signal gain at +2 MHz" % RANGE_DB,
                 "%.0f" % point if point else "above %.0f" % max(levels), "mV peak differential",
                 "%s, where the gain %s" % (run, "expands" if sign > 0 else "compresses") if point else run))
    change, level = largest_change(levels, gains)
    rows.append(("change_largest_db", "Largest change of gain at +2 MHz over the levels run", "%+.3f" % change, "dB",
                 "%s, at %.0f mV, where the gain %s" % (run, level, "expands" if change > 0 else "compresses")))
    point, sign = change_point(levels, gains, CHANGE_DB)
    rows.append(("change_1db_mv", "Input level for a %g dB change of gain at +2 MHz" % CHANGE_DB,
                 "%.0f" % point if point else "above %.0f" % max(levels), "mV peak differential",
                 "%s, where the gain %s" % (run, "expands" if sign > 0 else "compresses") if point else run))
    return rows


def summary(jobs):
    """Return the summary rows as (key, figure, value, unit, run)."""
    rows = []
    clock_jobs, pin_jobs = jobs["clock_tolerance"], jobs["trim_pins"]

    # linearity at tt
    rows.append(iip3_row("iip3_v", "In-band IIP3, input-referred, per tone", "two_tones", jobs["two_tones"]))
    rows.append(iip3_row("iip3_out_of_band_v", "Out-of-band IIP3, input-referred, per tone", "out_of_band", jobs["out_of_band"]))
    rows += range_rows(jobs["compression"])

    # clock, input impedance and trim pins at each corner
    for corner in CORNERS:
        nominal = next((job for job in clock_jobs if job.corner == corner and job.settings["clock_error_pct"] == 0), None)
        for job in clock_jobs:
            if job.corner != corner or job.failure or nominal is None or nominal.failure:
                continue
            error = job.settings["clock_error_pct"]
            if error == 0:
                continue
            moved = 100 * (job.figures["fc_mhz"] / nominal.figures["fc_mhz"] - 1)
            rows.append(("fc_clock_%s_%+g" % (corner, error), "fc move with the clock %+g %%, %s" % (error, corner),
                         "%+.2f" % moved, "%", "clock_tolerance at %s, %s" % (corner, job.netlist)))
        if nominal and not nominal.failure:
            for key, label in (("zin_kohm", "Input impedance at 2 MHz"), ("zin_band_kohm", "Least input impedance, 1 to 3 MHz")):
                rows.append(("%s_%s" % (key, corner), "%s, %s" % (label, corner), "%.1f" % nominal.figures[key],
                             "kohm differential", "clock_tolerance at %s, clock 0 %%, %s" % (corner, nominal.netlist)))
    for job in pin_jobs:
        if job.failure:
            continue
        for bit in range(5):
            rows.append(("trim%d_pf_%s" % (bit, job.corner), "Load of trim%d, %s" % (bit, job.corner),
                         "%.3f" % job.figures["trim%d_pf" % bit], "pF", "trim_pins at %s, %s" % (job.corner, job.netlist)))
    return rows


def write_report(jobs, minutes):
    two_tone_jobs, out_of_band_jobs, compression_jobs = jobs["two_tones"], jobs["out_of_band"], jobs["compression"]
    clock_jobs, pin_jobs = jobs["clock_tolerance"], jobs["trim_pins"]
    lines = [
        "# Linearity, clock tolerance and pin loads",
        "",
        "Generated by `make linearity` (robiq/linearity.py) from `signoff sim` runs without mismatch.",
        "Do not edit it by hand.",
        "",
        "Each run simulates the macro on transistors with section A2 extracted, as trim_ac does. The netlist column is",
        "the one that signoff printed for the run. The linearity runs force the code that the search found at %s" % LINEARITY_CORNER,
        "with the bench clock at 16 MHz (the clock_tolerance run at 0 %). Each tone run is a transient with steps of at",
        "most %g ns. The first %g us are left to settle, and the complex output V_I + jV_Q is then resampled at %g MHz and"
        % (STEP * 1e9, SETTLE * 1e6, SAMPLE_RATE / 1e6),
        "correlated with each tone over a whole number of its periods. Levels are peak differential per channel. The",
        "level set is the source's, and the input level is the one measured at the pins behind the 500 ohm source.",
        "",
        "## Summary",
        "",
        "| Key | Figure | Value | Unit | Run |",
        "|---|---|---|---|---|",
    ]
    for row in summary(jobs):
        lines.append("| %s |" % " | ".join(row))
    lines += [
        "",
        "## Two tones in the band",
        "",
        "Two quadrature tones at +%g and +%g MHz of equal level. The third-order products at +%g and +%g MHz are"
        % (TWO_TONES[0] / 1e6, TWO_TONES[1] / 1e6, PRODUCTS[0] / 1e6, PRODUCTS[1] / 1e6),
        "referred to the input through the small-signal gain of a quadrature AC run at the same code. IIP3 is the level",
        "of each tone at which the worse input-referred product would equal it, taken from the lowest level whose",
        "product rises %g +/- %g dB for each dB of input to the next level (bench two_tones)." % (3, SLOPE_TOLERANCE),
        "",
        "| Level set (mV) | Input level (mV) | Gain (dB) | IM3 at +%g MHz (dBc) | IM3 at +%g MHz (dBc) | IM3 at the input (mV) | IIP3 (V) | Corner | Netlist | Status |"
        % (PRODUCTS[0] / 1e6, PRODUCTS[1] / 1e6),
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for job in two_tone_jobs:
        lines.append("| %g | %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            job.settings["tone_mv"], cell(job, "input_mv", "%.2f"), cell(job, "gain_db", "%.3f"),
            cell(job, "im3_low_dbc", "%.1f"), cell(job, "im3_high_dbc", "%.1f"), cell(job, "im3_in_mv", "%.3g"),
            "%.1f" % (job.figures["iip3_mv"] / 1e3) if not job.failure else "", job.corner, job.netlist, outcome(job)))
    lines += [
        "",
        "## Two tones beyond the band",
        "",
        "Two quadrature tones at +%g and +%g MHz of equal level, beyond the band, whose third-order product 2 f1 - f2 lands"
        % (OUT_OF_BAND_TONES[0] / 1e6, OUT_OF_BAND_TONES[1] / 1e6),
        "at +%g MHz in it. The product is referred to the input through the small-signal gain at +%g MHz of a quadrature"
        % (OUT_OF_BAND_PRODUCT / 1e6, OUT_OF_BAND_PRODUCT / 1e6),
        "AC run at the same code, and IIP3 is taken as for the tones in the band (bench out_of_band). The gain at the",
        "tones is the filter's rejection of them.",
        "",
        "| Level set (mV) | Input level (mV) | Gain at the tones (dB) | Product at the output (uV) | Product at the input (mV) | IIP3 (V) | Corner | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for job in out_of_band_jobs:
        lines.append("| %g | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            job.settings["tone_mv"], cell(job, "input_mv", "%.2f"), cell(job, "tone_gain_db", "%.1f"),
            cell(job, "im3_out_uv", "%.3g"), cell(job, "im3_in_mv", "%.3g"),
            "%.1f" % (job.figures["iip3_mv"] / 1e3) if not job.failure else "", job.corner, job.netlist, outcome(job)))
    lines += [
        "",
        "## Input range at +2 MHz",
        "",
        "One quadrature tone at +%g MHz. The change of gain is taken from the smallest level's, either way, so a gain"
        % (COMPRESSION_TONE / 1e6),
        "that rises counts as a gain that falls. The %g dB and %g dB points are interpolated against the input level in"
        % (RANGE_DB, CHANGE_DB),
        "dB on the side where the gain first moves that far (bench compression). A positive change is an expansion. The",
        "largest level takes each input pin to within about 40 mV of vss at 1.8 V, so no larger level is run.",
        "",
        "| Level set (mV) | Input level (mV) | Gain (dB) | Change of gain (dB) | Corner | Netlist | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    reference = next((job.figures["gain_db"] for job in sorted(compression_jobs, key=lambda job: job.settings["tone_mv"])
                      if not job.failure), None)
    for job in compression_jobs:
        change = "%+.3f" % (job.figures["gain_db"] - reference) if not job.failure and reference is not None else ""
        lines.append("| %g | %s | %s | %s | %s | %s | %s |" % (
            job.settings["tone_mv"], cell(job, "input_mv", "%.1f"), cell(job, "gain_db", "%.3f"), change, job.corner,
            job.netlist, outcome(job)))
    lines += [
        "",
        "## Clock tolerance and input impedance",
        "",
        "The search runs with the bench clock off by the amount given, and the quadrature AC runs at the code found give",
        "fc, the bandwidth and the input impedance. The impedance is the differential voltage at a channel's pins over",
        "its differential current, the lower of I and Q (bench clock_tolerance).",
        "",
        "| Corner | Clock error (%) | Clock (MHz) | Code found | fc after trim (MHz) | Bandwidth (MHz) | Image rejection (dB) | Input impedance at 2 MHz (kohm) | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for job in clock_jobs:
        error = job.settings["clock_error_pct"]
        lines.append("| %s | %+g | %.2f | %s | %s | %s | %s | %s | %s | %s |" % (
            job.corner, error, trim.CLOCK_HZ * (1 + error / 100) / 1e6, cell(job, "code", "%d"), cell(job, "fc_mhz", "%.3f"),
            cell(job, "bw_mhz", "%.3f"), cell(job, "irr_db", "%.1f"), cell(job, "zin_kohm", "%.1f"), job.netlist,
            outcome(job)))
    lines += [
        "",
        "## Trim pin loads",
        "",
        "With the tester idle, each trim pin in turn steps from 0 to vdd through the tester's %g kohm, %g ns after the"
        % (TRIM_RESISTANCE / 1e3, TRIM_STEP_SPACING * 1e9),
        "one before it, while the others hold. Each load is the charge drawn through that resistor in the %g ns after"
        % (TRIM_SETTLE * 1e9),
        "its step over the pin's swing (bench trim_pins).",
        "",
        "| Corner | trim0 (pF) | trim1 (pF) | trim2 (pF) | trim3 (pF) | trim4 (pF) | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for job in pin_jobs:
        lines.append("| %s | %s | %s | %s |" % (job.corner, " | ".join(cell(job, "trim%d_pf" % bit, "%.3f") for bit in range(5)),
                                              job.netlist, outcome(job)))
    every = [job for group in jobs.values() for job in group]
    failed = sum(1 for job in every if job.failure)
    lines += [
        "",
        "## Runs",
        "",
        "%d runs of which %d failed, %d at once, in %.1f minutes of wall time." % (len(every), failed, WORKERS, minutes),
    ]
    REPORT.write_text("\n".join(lines) + "\n")
    print("wrote %s" % REPORT.relative_to(ROOT), flush=True)
    return failed


def record():
    started = time.monotonic()
    write_config()

    # search with the clock off, and step the trim pins, at every corner
    jobs = {
        "clock_tolerance": [recorded.Job(CONFIG, BUILD, "clock_tolerance", corner, clock_error_pct=error) for corner in CORNERS for error in CLOCK_ERRORS_PCT],
        "trim_pins": [recorded.Job(CONFIG, BUILD, "trim_pins", corner) for corner in CORNERS],
    }
    recorded.run_all(jobs["clock_tolerance"] + jobs["trim_pins"], WORKERS)

    # run the tones at the code found with the bench clock
    tones = (("two_tones", TWO_TONE_MV), ("out_of_band", OUT_OF_BAND_MV), ("compression", COMPRESSION_MV))
    found = next(job for job in jobs["clock_tolerance"] if job.corner == LINEARITY_CORNER and job.settings["clock_error_pct"] == 0)
    if found.failure:
        reason = "not run, as the search at %s failed" % LINEARITY_CORNER
        for bench, levels in tones:
            jobs[bench] = [NotRun(bench, LINEARITY_CORNER, reason, tone_mv=level) for level in levels]
    else:
        code = int(found.figures["code"])
        for bench, levels in tones:
            jobs[bench] = [recorded.Job(CONFIG, BUILD, bench, LINEARITY_CORNER, forced_code=code, tone_mv=level) for level in levels]
        recorded.run_all([job for bench, _ in tones for job in jobs[bench]], WORKERS)

    minutes = (time.monotonic() - started) / 60
    failed = write_report(jobs, minutes)
    print("%d runs failed, %.1f minutes of wall time" % (failed, minutes), flush=True)
    return 1 if failed else 0


def main(arguments):
    if arguments in ([], ["record"]):
        return record()
    return post.run_bench("robiq.linearity", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
