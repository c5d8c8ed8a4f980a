"""Fit of section A2's R_B and R_IF to its extracted pole"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import post, recorded, response
from .errors import MeasurementError

ROOT = recorded.ROOT
SCHEMATIC = ROOT / "cells" / "section_a2.spice"
CONFIG = ROOT / "signoff" / "section_a2.toml"
BUILD = ROOT / "build" / "section_fit"
BENCH = "section_noise"
CORNER = "tt"
TEMPERATURE = 27

# The schematic section's pole at code 10000, tt and 27 C, with the
# prototype widened by 4 % as in cells/filter.spice
TARGET_SHIFT = 2.835e6
TARGET_SIGMA = 0.354e6
TOLERANCE = 0.005
ROUNDS = 8

# Segments are drawn on this grid of length
GRID_UM = 0.01

# A first-order pole that misses the section's log gain by more than this
# rms is no fit.
FIT_LIMIT = 0.01

KIT_RESISTOR = Path("sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po_1p41.model.spice")
SEGMENT = re.compile(r"^(XR(B|F)(?:IN|IP|QN|QP)_[01])(\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po_1p41\s+l=)([0-9.]+)\s*$",
                     re.IGNORECASE | re.MULTILINE)
VALUES = {"B": "r_b", "F": "r_if"}
EXTRACTED = re.compile(r"^\* section_a2, extracted by ", re.MULTILINE)


def estimate_pole(frequency, gain):
    """Return the shift, damping and gain of the first-order complex pole that fits |H(+f)|.

    Only the gain is fitted, as the model bench does, because the op-amps'
    phase lag would pass for a lower shift in a fit of the complex response.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or frequency.size < 10:
        raise MeasurementError("the pole fit needs at least 10 points of gain")
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise MeasurementError("the gain is zero or not finite at some frequency")
    megahertz = frequency / 1e6
    level = np.log(gain)

    # solve 1 / |H|^2 = (sigma^2 + (f - shift)^2) / a^2 as a linear start
    c2, c1, c0 = np.polyfit(megahertz, np.exp(-2 * level), 2)
    if c2 <= 0:
        raise MeasurementError("the gain does not fall on both sides of its peak")
    shift = -c1 / (2 * c2)
    start = (shift, np.sqrt(max(c0 / c2 - shift ** 2, 1e-6)), 1 / np.sqrt(c2))

    # refine on the log of the gain
    def misfit(values):
        shift, sigma, scale = values
        return np.log(abs(scale) / np.abs(sigma + 1j * (megahertz - shift))) - level

    result = least_squares(misfit, start, method="lm")
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasurementError("the pole fit did not converge")
    rms = float(np.sqrt(np.mean(misfit(result.x) ** 2)))
    if rms > FIT_LIMIT:
        raise MeasurementError("a first-order pole misses the gain by %.3g rms in log" % rms)
    shift, sigma, scale = result.x
    if not frequency[0] <= shift * 1e6 <= frequency[-1]:
        raise MeasurementError("the fitted shift %.3f MHz lies outside the sweep" % shift)
    return {"shift": shift * 1e6, "sigma": abs(sigma) * 1e6, "gain": abs(scale), "misfit": rms}


class Resistor:
    """res_high_po at w = 1.41 um: contact and body resistance of one segment."""

    def __init__(self, contact_ohm, sheet_ohm_per_um):
        self.contact = contact_ohm
        self.sheet = sheet_ohm_per_um

    def value(self, segment_um, segments=2):
        return segments * (self.contact + self.sheet * segment_um)

    def segment(self, value_ohm, segments=2):
        """Return the segment length on the grid that gives a value."""
        length = (value_ohm / segments - self.contact) / self.sheet
        if length <= 0:
            raise MeasurementError("%.0f ohm is below the contacts of %d segments" % (value_ohm, segments))
        return round(length / GRID_UM) * GRID_UM


def read_resistor(pdk_root=None):
    """Return the kit's typical contact and body resistance of res_high_po_1p41."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasurementError("PDK_ROOT is not set, so the kit's resistor model can't be read")
    path = Path(pdk_root) / KIT_RESISTOR
    if not path.is_file():
        raise MeasurementError("%s is missing" % path)
    text = path.read_text()
    values = []
    for name in ("rcon", "rsheet"):
        match = re.search(r"\b%s\s*=\s*([-+0-9.eE]+)" % name, text)
        if not match:
            raise MeasurementError("%s holds no %s" % (path, name))
        values.append(float(match.group(1)))
    return Resistor(*values)


def read_segments(text):
    """Return the segment length of R_B and of R_IF, each the same on all eight segments."""
    found = {"r_b": [], "r_if": []}
    for match in SEGMENT.finditer(text):
        found[VALUES[match.group(2).upper()]].append(float(match.group(4)))
    lengths = {}
    for name, values in found.items():
        if len(values) != 8:
            raise MeasurementError("the schematic holds %d segments of %s, not 8" % (len(values), name))
        if len(set(values)) != 1:
            raise MeasurementError("the segments of %s differ: %s" % (name, values))
        lengths[name] = values[0]
    return lengths


def write_segments(text, lengths):
    """Return the schematic with the segments of R_B and R_IF at new lengths."""
    def replace(match):
        return "%s%s%s" % (match.group(1), match.group(3), format_length(lengths[VALUES[match.group(2).upper()]]))
    return SEGMENT.sub(replace, text)


def format_length(length):
    return ("%.2f" % length).rstrip("0").rstrip(".")


def refit(lengths, pole, resistor):
    """Return new segment lengths that move the pole towards its target.

    The shift goes as 1 / R_IF and the damping as 1 / R_B, each scaled by
    the ratio of the measured value to its target.
    """
    r_b = resistor.value(lengths["r_b"]) * pole["sigma"] / TARGET_SIGMA
    r_if = resistor.value(lengths["r_if"]) * pole["shift"] / TARGET_SHIFT
    return {"r_b": resistor.segment(r_b), "r_if": resistor.segment(r_if)}


def within(pole, tolerance=TOLERANCE):
    return abs(pole["shift"] / TARGET_SHIFT - 1) <= tolerance and abs(pole["sigma"] / TARGET_SIGMA - 1) <= tolerance


def build_layout():
    """Redraw and extract the section with make."""
    print("make layout", flush=True)
    result = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError("make layout failed:\n%s" % (result.stdout + result.stderr).strip())


def run_section(folder):
    """Run the section's noise deck at tt and 27 C on its extraction and return H(+f)."""
    print("signoff sim %s %s at %s and %d C, in %s" % (CONFIG.relative_to(ROOT), BENCH, CORNER, TEMPERATURE,
                                                     folder.relative_to(ROOT)), flush=True)
    run = recorded.simulate(CONFIG, BENCH, CORNER, folder, folder.with_suffix(".log"), at=(("temp", TEMPERATURE),))
    if run.returncode != 0:
        raise MeasurementError("signoff sim exited with %d: %s" % (run.returncode, run.last_line()))
    corners = sorted((folder / "spec" / BENCH).glob("%s_temp_%d*" % (CORNER, TEMPERATURE)))
    if len(corners) != 1:
        raise MeasurementError("%s holds %d run folders at %s and %d C" % (folder, len(corners), CORNER, TEMPERATURE))

    # refuse a run of the schematic
    cells = corners[0] / "cells.spice"
    if not cells.is_file() or not EXTRACTED.search(cells.read_text()):
        raise MeasurementError("%s does not hold the extracted section" % cells)
    minus90 = post.read_run(str(corners[0]), "ac_minus90.raw")
    minus90.check_input(+1)
    return minus90.frequency, np.abs(response.positive_response(minus90))


def describe(pole):
    return "shift %.4f MHz (%+.2f %%), damping %.4f MHz (%+.2f %%)" % (
        pole["shift"] / 1e6, 100 * (pole["shift"] / TARGET_SHIFT - 1),
        pole["sigma"] / 1e6, 100 * (pole["sigma"] / TARGET_SIGMA - 1))


def measure(folder):
    """Build, run and estimate the pole of the section as the schematic now gives it."""
    build_layout()
    pole = estimate_pole(*run_section(folder))
    print("pole: %s, misfit %.4f" % (describe(pole), pole["misfit"]), flush=True)
    return pole


def fit(build, rounds=ROUNDS):
    """Refit R_B and R_IF until the pole is within tolerance of its target."""
    resistor = read_resistor()
    for number in range(1, rounds + 1):
        text = SCHEMATIC.read_text()
        lengths = read_segments(text)
        print("round %d: R_B segments %s um (%.0f ohm), R_IF segments %s um (%.0f ohm)" % (
            number, format_length(lengths["r_b"]), resistor.value(lengths["r_b"]),
            format_length(lengths["r_if"]), resistor.value(lengths["r_if"])), flush=True)
        pole = measure(build / ("round_%d" % number))
        if within(pole):
            print("pole within %.1f %% of %.2f + j%.2f MHz" % (100 * TOLERANCE, TARGET_SHIFT / 1e6, TARGET_SIGMA / 1e6))
            return pole
        new = refit(lengths, pole, resistor)
        if new == lengths:
            raise MeasurementError("the pole is off its target but the lengths do not move on their %.2f um grid" % GRID_UM)
        SCHEMATIC.write_text(write_segments(text, new))
        for name, label in (("r_b", "R_B"), ("r_if", "R_IF")):
            if new[name] == lengths[name]:
                continue
            print("changed %s segments in %s: %s -> %s um (%.0f -> %.0f ohm)" % (
                label, SCHEMATIC.relative_to(ROOT), format_length(lengths[name]), format_length(new[name]),
                resistor.value(lengths[name]), resistor.value(new[name])), flush=True)
    raise MeasurementError("the pole is not within tolerance after %d rounds" % rounds)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m robiq.section_fit",
                                     description="Fit section A2's R_B and R_IF so that its extracted pole sits at "
                                                 "%.2f + j%.2f MHz at code 10000, tt and 27 C." % (TARGET_SHIFT / 1e6, TARGET_SIGMA / 1e6))
    parser.add_argument("--measure", action="store_true", help="only build, run and print the pole")
    parser.add_argument("--check", action="store_true",
                        help="build, run and fail when the pole lies more than %.1f %% off its target" % (100 * TOLERANCE))
    parser.add_argument("--out", default=str(BUILD), help="folder of the runs, inside the project (default: %(default)s)")
    options = parser.parse_args(arguments)
    build = Path(options.out).resolve()
    try:
        build.relative_to(ROOT)
    except ValueError:
        print("section_fit: %s is outside the project" % build, file=sys.stderr)
        return 2
    try:
        if options.check:
            pole = measure(build / "check")
            if not within(pole):
                raise MeasurementError("the pole lies more than %.1f %% off %.3f + j%.3f MHz" % (
                    100 * TOLERANCE, TARGET_SHIFT / 1e6, TARGET_SIGMA / 1e6))
            print("pole within %.1f %% of its target" % (100 * TOLERANCE), flush=True)
        elif options.measure:
            measure(build / "measure")
        else:
            fit(build)
    except MeasurementError as error:
        print("section_fit: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
