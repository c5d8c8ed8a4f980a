"""Fit of section A2's R_B and R_IF to its extracted pole in both bandwidth modes"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import recorded
from .errors import MeasurementError

ROOT = recorded.ROOT
SCHEMATIC = ROOT / "cells" / "section_a2.spice"
BUILD = ROOT / "build" / "section_fit"
CORNER = "tt"

# The wide pole at code 10000, tt and 27 C, where the extraction sat before
# the narrow pin, with the prototype widened by 4 % as in cells/filter.spice
# robiq/mode_fit.py derives the narrow pole from it.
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


def targets():
    """Return section A2's target pole in each mode."""
    from . import mode_fit
    return mode_fit.targets()[1]["a2"]


def within(poles, tolerance=TOLERANCE):
    """Return whether the pole of each mode is within tolerance of its target in shift and damping."""
    goal = targets()
    return all(abs(poles[mode][name] / goal[mode][name] - 1) <= tolerance
               for mode in goal for name in ("shift", "sigma"))


def refit(lengths, poles, resistor):
    """Return new segment lengths of the fixed and switched R_B and R_IF that move both poles towards their targets."""
    from . import mode_fit
    return mode_fit.refit("a2", lengths, poles, targets(), resistor)


def build_layout():
    """Redraw and extract the section with make."""
    print("make layout", flush=True)
    result = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError("make layout failed:\n%s" % (result.stdout + result.stderr).strip())


def run_section(folder):
    """Run the extracted section alone at tt and 27 C in both modes and return each mode's pole."""
    from . import mode_fit
    extracted = mode_fit.EXTRACTED_A2
    if not extracted.is_file():
        raise MeasurementError("%s is missing" % extracted.relative_to(ROOT))
    ports = mode_fit.subckt_ports(extracted.read_text(), "section_a2")
    if "narrow" not in ports:
        raise MeasurementError("the extracted section_a2 has no narrow pin, so the drawn section does not hold "
                               "the switched branches yet")
    folder.mkdir(parents=True, exist_ok=True)
    lengths = mode_fit.read_lengths()
    job = mode_fit.Job("a2", "a2", mode_fit.write_dut(folder, mode_fit.SECTION), "section_a2", ports, None, lengths["a1"])
    poles = mode_fit.simulate([job], folder, CORNER, schematic=False)["a2"]

    # refuse a run of the schematic
    cells = sorted((folder / "run" / "spec" / mode_fit.BENCH).glob("*/cells.spice"))
    if len(cells) != 1 or not EXTRACTED.search(cells[0].read_text()):
        raise MeasurementError("the run in %s does not hold the extracted section" % folder.relative_to(ROOT))
    return poles


def describe(poles):
    goal = targets()
    return "; ".join("%s shift %.4f MHz (%+.2f %%), damping %.4f MHz (%+.2f %%)" % (
        mode, poles[mode]["shift"] / 1e6, 100 * (poles[mode]["shift"] / goal[mode]["shift"] - 1),
        poles[mode]["sigma"] / 1e6, 100 * (poles[mode]["sigma"] / goal[mode]["sigma"] - 1)) for mode in goal)


def measure(folder):
    """Build, run and estimate the extracted section's pole in both modes."""
    build_layout()
    poles = run_section(folder)
    print("poles: %s" % describe(poles), flush=True)
    return poles


def fit(build, rounds=ROUNDS):
    """Refit the fixed and switched R_B and R_IF until both modes' poles are within tolerance of their targets."""
    from . import mode_fit
    resistor = read_resistor()
    for number in range(1, rounds + 1):
        text = SCHEMATIC.read_text()
        lengths = mode_fit.read_a2(text)
        values = mode_fit.mode_values("a2", lengths, resistor)
        print("round %d: segments %s um; %s" % (
            number, " ".join("%s=%s" % (name, mode_fit.format_length(value)) for name, value in lengths.items()),
            ", ".join("R_%s %.0f / %.0f ohm" % (value.upper(), modes["wide"], modes["narrow"])
                      for value, modes in values.items())), flush=True)
        poles = measure(build / ("round_%d" % number))
        if within(poles):
            print("both poles within %.1f %% of their targets" % (100 * TOLERANCE), flush=True)
            return poles
        new = refit(lengths, poles, resistor)
        if new == lengths:
            raise MeasurementError("the poles are off their targets but the lengths do not move on their %.2f um grid" % GRID_UM)
        SCHEMATIC.write_text(mode_fit.write_a2(text, new))
        for name in lengths:
            if new[name] != lengths[name]:
                print("changed %s segments in %s: %s -> %s um" % (
                    name, SCHEMATIC.relative_to(ROOT), mode_fit.format_length(lengths[name]), mode_fit.format_length(new[name])), flush=True)
    raise MeasurementError("the poles are not within tolerance after %d rounds" % rounds)


def main(arguments):
    goal = targets()
    parser = argparse.ArgumentParser(prog="python3 -m robiq.section_fit",
                                     description="Fit section A2's fixed and switched R_B and R_IF so that its extracted "
                                                 "pole sits at %s at code 10000, tt and 27 C." % " and ".join(
                                                     "%.3f + j%.3f MHz %s" % (goal[mode]["shift"] / 1e6, goal[mode]["sigma"] / 1e6, mode)
                                                     for mode in goal))
    parser.add_argument("--measure", action="store_true", help="only build, run and print the poles")
    parser.add_argument("--check", action="store_true",
                        help="build, run and fail when either mode's pole lies more than %.1f %% off its target" % (100 * TOLERANCE))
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
            poles = measure(build / "check")
            if not within(poles):
                raise MeasurementError("a pole lies more than %.1f %% off its target: %s" % (100 * TOLERANCE, describe(poles)))
            print("both poles within %.1f %% of their targets" % (100 * TOLERANCE), flush=True)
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
