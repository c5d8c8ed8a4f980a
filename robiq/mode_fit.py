"""Fit of each section's resistors to its poles in both bandwidth modes"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import crossings, model, post, recorded, response, section_fit, trim
from .errors import MeasurementError

ROOT = recorded.ROOT
FILTER = ROOT / "cells" / "filter.spice"
SECTION = ROOT / "cells" / "section.spice"
SECTION_A2 = ROOT / "cells" / "section_a2.spice"
EXTRACTED_A2 = ROOT / "build" / "extracted" / "section_a2.merged.spice"
ALONE = ROOT / "model" / "section_alone.sp"
DUT = ROOT / "benches" / "dut.sp"
BUILD = ROOT / "build" / "mode_fit"
RECORD = ROOT / "doc" / "switches.md"
BENCH = "section_modes"

# The commit that holds the sections before the narrow branches
OLD_COMMIT = "0332d45"

CASCADE = ("a2", "a1", "b2", "b1")
INSTANCES = {"a2": "XA2", "a1": "XA1", "b2": "XB2", "b1": "XB1"}
SUBCKTS = {"a2": "section_a2", "a1": "section_low", "b2": "section_high", "b1": "section_low"}
MODES = ("wide", "narrow")
CODE = 16

# C_P at code 10000 sets each pole's move for a change of conductance.
CAPACITANCE = 8e-12
TWO_PI = 2 * np.pi
TOLERANCE = 0.005
ROUNDS = 8
GRID_UM = 0.01

# Sweeps, start, stop and points
# A2 keeps the sweep of its noise deck, on which its wide pole was fitted.
SWEEPS = {"a2": (1e6, 3e6, 201), "a1": (0.5e6, 3.5e6, 301), "b2": (0.5e6, 3.5e6, 301), "b1": (0.5e6, 3.5e6, 301)}

# Wide poles and gains before the narrow branches
# Measured by `python3 -m robiq.mode_fit targets` on the sections of the old
# commit at code 10000, tt and 27 C, each loaded by the next section's R_A.
# A2's is the pole that robiq/section_fit.py holds its extraction to.
WIDE = {
    "a2": {"shift": section_fit.TARGET_SHIFT, "sigma": section_fit.TARGET_SIGMA},
    "a1": {"shift": 0.9979e6, "sigma": 0.3811e6, "gain": 1.0150},
    "b2": {"shift": 2.3112e6, "sigma": 0.9012e6, "gain": 1.0137},
    "b1": {"shift": 1.5428e6, "sigma": 0.9245e6, "gain": 1.0098},
}

# Narrow gain at f0 against the wide one
# A2's R_A does not change, so its gain is not fitted.
GAIN_RATIO = {"a1": 1.0, "b2": 1.0, "b1": 0.5}

# Values of each section, and the mode in which its switched branch is in
# R_A and R_B are lower in the wide mode. R_IF is lower in the wide mode
# above the centre and in the narrow mode below it.
VALUES = {"a2": ("b", "if"), "a1": ("a", "b", "if"), "b2": ("a", "b", "if"), "b1": ("a", "b", "if")}
SWITCHED_IN = {
    "a2": {"b": "wide", "if": "wide"},
    "a1": {"a": "wide", "b": "wide", "if": "narrow"},
    "b2": {"a": "wide", "b": "wide", "if": "wide"},
    "b1": {"a": "wide", "b": "wide", "if": "narrow"},
}

# Drawn segments of each A2 value, named as in cells/section_a2.spice
A2_PREFIX = {"b": "RB", "if": "RF", "bs": "RBS", "ifs": "RFS"}
A2_SEGMENT = re.compile(r"^(XR(BS|FS|B|F)(?:IN|IP|QN|QP)_[01])(\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po_1p41\s+l=)([0-9.]+)\s*$",
                        re.IGNORECASE | re.MULTILINE)
A2_NAMES = {"B": "l_b", "F": "l_if", "BS": "l_bs", "FS": "l_ifs"}
LENGTH_NAMES = ("l_a", "l_b", "l_if", "l_as", "l_bs", "l_ifs")
MODE_SWITCH = re.compile(r"^X(S\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8_lvt\s.*$", re.MULTILINE)


def format_length(length):
    return ("%.2f" % length).rstrip("0").rstrip(".")


def segments(section):
    return 2 if section == "a2" else 1


# lengths in the netlists

def read_a2(text):
    """Return the segment length of each A2 value, the same on all eight segments."""
    found = {name: [] for name in A2_NAMES.values()}
    for match in A2_SEGMENT.finditer(text):
        found[A2_NAMES[match.group(2).upper()]].append(float(match.group(4)))
    lengths = {}
    for name, values in found.items():
        if len(values) != 8:
            raise MeasurementError("section_a2.spice holds %d segments of %s, not 8" % (len(values), name))
        if len(set(values)) != 1:
            raise MeasurementError("the segments of %s differ: %s" % (name, values))
        lengths[name] = values[0]
    return lengths


def write_a2(text, lengths):
    """Return section_a2.spice with its segments at new lengths."""
    def replace(match):
        return "%s%s%s" % (match.group(1), match.group(3), format_length(lengths[A2_NAMES[match.group(2).upper()]]))
    return A2_SEGMENT.sub(replace, text)


def instance_pattern(name):
    return re.compile(r"^(%s\s[^\n]*?(\S+)\n\+\s*)([^\n]*)$" % name, re.MULTILINE)


def read_filter(text):
    """Return the lengths of A1, B2 and B1 as cells/filter.spice passes them."""
    lengths = {}
    for section in CASCADE[1:]:
        match = instance_pattern(INSTANCES[section]).search(text)
        if not match:
            raise MeasurementError("filter.spice has no lengths for %s" % INSTANCES[section])
        if match.group(2) != SUBCKTS[section]:
            raise MeasurementError("%s is a %s, not a %s" % (INSTANCES[section], match.group(2), SUBCKTS[section]))
        given = model.assignments(match.group(3).split(), INSTANCES[section])
        if tuple(given) != LENGTH_NAMES:
            raise MeasurementError("%s passes %s, not %s" % (INSTANCES[section], ", ".join(given), ", ".join(LENGTH_NAMES)))
        lengths[section] = {name: float(value) for name, value in given.items()}
    return lengths


def length_line(lengths):
    return " ".join("%s=%s" % (name, format_length(lengths[name])) for name in LENGTH_NAMES)


def write_filter(text, lengths):
    """Return filter.spice with new lengths for A1, B2 and B1."""
    for section in CASCADE[1:]:
        text = instance_pattern(INSTANCES[section]).sub(lambda match: match.group(1) + length_line(lengths[section]), text)
    return text


def write_defaults(text, lengths):
    """Return section.spice with B2's lengths as section_high's and section_core's defaults and A1's as section_low's."""
    for subckt, section in (("section_high", "b2"), ("section_low", "a1"), ("section_core", "b2")):
        pattern = re.compile(r"^(\.subckt %s\s[^\n]*\n\+\s*)([^\n]*)$" % subckt, re.MULTILINE)
        if not pattern.search(text):
            raise MeasurementError("section.spice has no defaults for %s" % subckt)
        text = pattern.sub(lambda match: match.group(1) + length_line(lengths[section]), text)
    return text


def read_lengths():
    lengths = read_filter(FILTER.read_text())
    lengths["a2"] = read_a2(SECTION_A2.read_text())
    return lengths


def write_lengths(lengths):
    FILTER.write_text(write_filter(FILTER.read_text(), lengths))
    SECTION.write_text(write_defaults(SECTION.read_text(), lengths))
    SECTION_A2.write_text(write_a2(SECTION_A2.read_text(), lengths["a2"]))
    print("wrote the lengths into cells/filter.spice, cells/section.spice and cells/section_a2.spice", flush=True)


# values of each mode

def mode_values(section, lengths, resistor):
    """Return each value's resistance in each mode, switches taken as ideal."""
    count = segments(section)
    values = {}
    for value in VALUES[section]:
        fixed = resistor.value(lengths["l_" + value], count)
        switched = resistor.value(lengths["l_%ss" % value], count)
        both = 1 / (1 / fixed + 1 / switched)
        values[value] = {mode: both if SWITCHED_IN[section][value] == mode else fixed for mode in MODES}
    return values


def branch_lengths(section, value, modes, resistor):
    """Return the fixed and switched lengths that give each mode's resistance."""
    count = segments(section)
    on = SWITCHED_IN[section][value]
    off = "narrow" if on == "wide" else "wide"
    if modes[on] >= modes[off]:
        raise MeasurementError("%s's R_%s would need a switched branch of negative conductance"
                               % (section.upper(), value.upper()))
    switched = 1 / (1 / modes[on] - 1 / modes[off])
    grid = lambda ohm: round(max((ohm / count - resistor.contact) / resistor.sheet, GRID_UM) / GRID_UM) * GRID_UM
    return {"l_" + value: grid(modes[off]), "l_%ss" % value: grid(switched)}


# targets

def targets(wide=WIDE):
    """Return each section's pole and gain target in both modes, and f0."""
    centre = float(np.mean([wide[section]["shift"] for section in CASCADE]))
    result = {}
    for section in CASCADE:
        pole = wide[section]
        result[section] = {
            "wide": dict(pole),
            "narrow": {"shift": centre + (pole["shift"] - centre) / 2, "sigma": pole["sigma"] / 2},
        }
        if section in GAIN_RATIO:
            result[section]["narrow"]["gain"] = pole["gain"] * GAIN_RATIO[section]
    return centre, result


def errors(pole, target):
    """Return the relative error of each fitted quantity of one mode."""
    return {name: pole[name] / target[name] - 1 for name in ("shift", "sigma", "gain") if name in target}


def within(pole, target, tolerance=TOLERANCE):
    return all(abs(error) <= tolerance for error in errors(pole, target).values())


def refit(section, lengths, poles, goal, resistor, capacitance=CAPACITANCE):
    """Return new lengths that move both modes' poles towards their targets.

    R_B moves the damping and R_IF the shift by 1 / (2 pi C_P) a siemens,
    and R_A scales the gain.
    """
    values = mode_values(section, lengths, resistor)
    wanted = {}
    for value in VALUES[section]:
        modes = {}
        for mode in MODES:
            pole, target = poles[mode], goal[mode]
            conductance = 1 / values[value][mode]
            if value == "b":
                conductance += TWO_PI * capacitance * (target["sigma"] - pole["sigma"])
            elif value == "if":
                conductance += TWO_PI * capacitance * (target["shift"] - pole["shift"])
            else:
                conductance *= target["gain"] / pole["gain"]
            modes[mode] = 1 / conductance
        wanted[value] = modes
    new = dict(lengths)
    for value, modes in wanted.items():
        new.update(branch_lengths(section, value, modes, resistor))
    return new


# decks

def subckt_ports(text, name):
    match = re.search(r"^\.subckt\s+%s\s+([^\n]*)$" % name, text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError("no .subckt %s" % name)
    return [token for token in match.group(1).split() if "=" not in token]


def instance(name, ports, subckt, lengths=None):
    nodes = {"ibias_i": "ib1", "ibias_q": "ib2"}
    line = " ".join([name] + [nodes.get(port, port) for port in ports] + [subckt])
    if lengths:
        line += "\n+ " + " ".join("%s=%s" % (key, format_length(value)) for key, value in lengths.items())
    return line


def load_lines(next_lengths):
    """Return the next section's input branches, each to its virtual ground.

    The switched branch has its switch, gated by loadwide, which the deck
    drives with the mode.
    """
    if next_lengths is None:
        return model.output_load(DUT.read_text())
    lines = []
    for node in model.PORTS_OUT:
        lines.append("XL%s %s ground vss sky130_fd_pr__res_high_po_1p41 l=%s" % (node.upper(), node, format_length(next_lengths["l_a"])))
        if "l_as" in next_lengths:
            lines.append("XLS%s %s load_%s vss sky130_fd_pr__res_high_po_1p41 l=%s" % (node.upper(), node, node, format_length(next_lengths["l_as"])))
            lines.append("XSL%s ground loadwide load_%s vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 "
                         "ad=2.9 as=4.35 pd=21.16 ps=31.74" % (node.upper(), node))
    return lines


def control(name, sweep, modes=MODES):
    """Return the AC runs of each mode, with Q lagging I by 90 degrees.

    {VDD} is the corner's supply, which the bench writes in.
    """
    start, stop, points = sweep
    lines = ["save " + " ".join("v(%s)" % node for node in model.PORTS_IN + model.PORTS_OUT)]
    for mode in modes:
        narrow, loadwide = ("0", "{VDD}") if mode == "wide" else ("{VDD}", "0")
        lines += [
            "alter @vmode[dc] = %s" % narrow,
            "alter @vloadwide[dc] = %s" % loadwide,
            "ac lin %d %g %g" % (points, start, stop),
            "let xi = v(ip) - v(in)",
            "let xq = v(qp) - v(qn)",
            "let yi = v(oip) - v(oin)",
            "let yq = v(oqp) - v(oqn)",
            "write %s_%s.raw xi xq yi yq" % (name, mode),
        ]
    return "\n".join(lines)


def write_dut(folder, section_file):
    """Write the bench of a section alone, with the given section netlist in place of cells/section.spice."""
    text = ALONE.read_text()
    line = '.include "$ROOT/cells/section.spice"'
    if line not in text:
        raise MeasurementError("%s does not include cells/section.spice" % ALONE)
    path = folder / ("dut_%s.sp" % Path(section_file).stem)
    path.write_text(text.replace(line, '.include "%s"' % section_file))
    return path


class Job:
    """One section alone, its deck's body and its runs."""

    def __init__(self, name, section, dut, subckt, ports, lengths, next_lengths, modes=MODES, sweep=None):
        self.name = name
        self.section = section
        self.modes = modes
        self.sweep = sweep or SWEEPS[section]
        body = [
            trim.supply_and_inputs(-90),
            trim.tester(CODE),
            "* mode pin and the next section's switches",
            "VMODE narrow 0 0",
            "VLOADWIDE loadwide 0 0",
            "* section under test\n" + instance("XSECTION", ports, subckt, lengths),
            "* load of the next stage\n" + "\n".join(load_lines(next_lengths)),
        ]
        self.deck = {"name": name, "dut": str(dut), "body": "\n\n".join(body), "control": control(name, self.sweep, modes)}


def run_jobs(arguments):
    """Run every job of the job file as a command bench under signoff."""
    if len(arguments) != 1:
        raise MeasurementError("the bench needs its job file")
    jobs = json.loads((ROOT / arguments[0]).read_text())
    folder = post.run_folder()
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise MeasurementError("SIGNOFF_VDD is not set")
    # run each deck in the run folder
    for job in jobs:
        text = trim.deck("robiq section alone, %s" % job["name"], job["body"], job["control"].replace("{VDD}", vdd), job["dut"])
        trim.run_deck(folder, job["name"], text)
    print("decks = %d" % len(jobs), flush=True)


def simulate(jobs, folder, corner="tt", schematic=True, extra=()):
    """Run jobs in one signoff sim and return each job's pole in each mode."""
    # write the jobs and a configuration that holds the bench
    folder.mkdir(parents=True, exist_ok=True)
    job_file = folder / "jobs.json"
    job_file.write_text(json.dumps([job.deck for job in jobs], indent=1))
    config = folder / "robiq.toml"
    bench = [
        "[[bench]]",
        'name = "%s"' % BENCH,
        'command = "python3 -m robiq.mode_fit bench %s"' % job_file.relative_to(ROOT),
        'cell = ["bias", "section_a2"]',
    ]
    recorded.write_config(config, "robiq/mode_fit.py: the sign-off configuration with the section bench.", [bench] + list(extra))

    # run the bench at one corner
    print("signoff sim %s at %s%s: %s" % (BENCH, corner, ", schematic" if schematic else "", ", ".join(job.name for job in jobs)), flush=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", corner, "--samples", "0",
               "--out", str((folder / "run").relative_to(ROOT))]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    runs = sorted((folder / "run" / "spec" / BENCH).glob("*/"))
    if result.returncode != 0 or len(runs) != 1:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise MeasurementError("signoff sim exited with %d in %s: %s" % (result.returncode, folder.relative_to(ROOT),
                                                                           (lines[-1:] or ["no output"])[0]))

    # fit each mode's pole to |H(+f)|
    poles = {}
    for job in jobs:
        poles[job.name] = {}
        for mode in job.modes:
            run = post.read_run(str(runs[0]), "%s_%s.raw" % (job.name, mode))
            run.check_input(+1)
            gain = np.abs(response.positive_response(run))
            pole = section_fit.estimate_pole(run.frequency, gain)
            pole["response"] = (run.frequency, gain)
            poles[job.name][mode] = pole
    return poles


def simulate_split(jobs, folder, corner="tt", schematic=True, extra=(), workers=2):
    """Run jobs in two signoff sims at once, each one ngspice thread."""
    groups = [jobs[number::workers] for number in range(workers) if jobs[number::workers]]
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        parts = pool.map(lambda pair: simulate(pair[1], folder / ("part_%d" % pair[0]), corner, schematic, extra),
                         enumerate(groups))
        poles = {}
        for part in parts:
            poles.update(part)
    return poles


def gain_at(pole, frequency):
    axis, gain = pole["response"]
    if not axis[0] <= frequency <= axis[-1]:
        raise MeasurementError("%.3f MHz lies outside the sweep" % (frequency / 1e6))
    return float(np.interp(frequency, axis, gain))


# netlists of a round

def scratch_a2(folder, text, name="section_a2_trial"):
    """Write a copy of section A2's netlist under another name, beside the signed-off one."""
    renamed = re.sub(r"^(\.subckt|\.ends)\s+section_a2\b", r"\1 %s" % name, text, flags=re.MULTILINE)
    path = folder / ("%s.spice" % name)
    path.write_text(renamed)
    return path, subckt_ports(renamed, name)


def short_switches(text):
    """Return a netlist with an ideal switch across each mode switch, closed with it.

    The mode switch keeps its capacitance, so only its on-resistance goes.
    The ideal switch is a 10 mohm conductance gated by the switch's gate, as
    a behavioural source, since ngspice's switch element stays open in an AC
    run.
    """
    def add(match):
        name, drain, gate, source = match.groups()
        return "%s\nB%s_IDEAL %s %s I = v(%s, %s) * 100 * u(v(%s) - 0.8)" % (
            match.group(0), name, drain, source, drain, source, gate)
    shorted, count = MODE_SWITCH.subn(add, text)
    if count == 0:
        raise MeasurementError("the netlist holds no mode switch")
    return shorted


def current_jobs(folder, lengths, ideal_switches=False):
    """Return the jobs of the four sections at the given lengths, A2 on its schematic.

    ideal_switches shorts every mode switch of the sections in a scratch copy.
    """
    folder.mkdir(parents=True, exist_ok=True)
    section_text = SECTION.read_text()
    a2_text = write_a2(SECTION_A2.read_text(), lengths["a2"])
    if ideal_switches:
        section_text, a2_text = short_switches(section_text), short_switches(a2_text)
    section_file = folder / "section.spice"
    section_file.write_text(section_text.replace("$ROOT", str(ROOT)))
    dut = write_dut(folder, section_file)
    a2_file, a2_ports = scratch_a2(folder, a2_text)
    a2_dut = write_dut(folder, a2_file)
    jobs = [Job("a2", "a2", a2_dut, "section_a2_trial", a2_ports, None, lengths["a1"])]
    for section, following in zip(CASCADE[1:], CASCADE[2:] + (None,)):
        ports = subckt_ports(section_text, SUBCKTS[section])
        jobs.append(Job(section, section, dut, SUBCKTS[section], ports, lengths[section],
                        lengths[following] if following else None))
    return jobs


def old_jobs(folder):
    """Return the jobs of the sections of the old commit, wide mode only, and A2's old extraction."""
    folder.mkdir(parents=True, exist_ok=True)
    show = lambda path: subprocess.run(["git", "show", "%s:%s" % (OLD_COMMIT, path)], cwd=ROOT, capture_output=True,
                                       text=True, check=True).stdout
    section_file = folder / "section_old.spice"
    section_file.write_text(show("cells/section.spice").replace("$ROOT", str(ROOT)))
    dut = write_dut(folder, section_file)
    lengths = {}
    for line in model.logical_lines(show("cells/filter.spice")):
        tokens = line.split()
        if tokens[0] in ("XA1", "XB2", "XB1"):
            lengths[tokens[0][1:].lower()] = {key: float(value) for key, value in
                                              model.assignments([token for token in tokens if "=" in token], tokens[0]).items()}
    a2_file, a2_ports = scratch_a2(folder, show("cells/section_a2.spice"), "section_a2_old")
    jobs = [Job("a2_schematic", "a2", write_dut(folder, a2_file), "section_a2_old", a2_ports, None,
                {"l_a": lengths["a1"]["l_a"]}, modes=("wide",))]
    if EXTRACTED_A2.is_file():
        extracted = EXTRACTED_A2.read_text()
        if "narrow" not in subckt_ports(extracted, "section_a2"):
            path, ports = scratch_a2(folder, extracted, "section_a2_extracted")
            jobs.append(Job("a2_extracted", "a2", write_dut(folder, path), "section_a2_extracted", ports, None,
                            {"l_a": lengths["a1"]["l_a"]}, modes=("wide",)))
    ports = subckt_ports(section_file.read_text(), "section")
    for section, following in zip(CASCADE[1:], CASCADE[2:] + (None,)):
        jobs.append(Job(section, section, dut, "section", ports, lengths[section],
                        {"l_a": lengths[following]["l_a"]} if following else None, modes=("wide",)))
    return jobs


# reports

def describe(pole, target=None):
    text = "shift %.4f MHz, damping %.4f MHz" % (pole["shift"] / 1e6, pole["sigma"] / 1e6)
    if "gain" in pole:
        text += ", gain at f0 %.4f" % pole["gain"]
    if target:
        text += " (%s)" % ", ".join("%s %+.2f %%" % (name, 100 * error) for name, error in errors(pole, target).items())
    return text


def measure_round(folder, lengths, centre, goal):
    """Run the four sections in both modes and return their poles with the gain at f0."""
    poles = simulate_split(current_jobs(folder, lengths), folder)
    for section in CASCADE:
        for mode in MODES:
            pole = poles[section][mode]
            pole["gain"] = gain_at(pole, centre)
            print("%s %s: %s" % (section.upper(), mode, describe(pole, goal[section][mode])), flush=True)
    return poles


def show_lengths(lengths, resistor):
    for section in CASCADE:
        values = mode_values(section, lengths[section], resistor)
        print("%s lengths %s; %s" % (section.upper(), " ".join("%s=%s" % (name, format_length(value))
                                                               for name, value in lengths[section].items()),
                                     ", ".join("R_%s %.0f / %.0f ohm" % (value.upper(), modes["wide"], modes["narrow"])
                                               for value, modes in values.items())), flush=True)


def a2_drawn():
    """Return whether A2's extraction holds the mode pin, so that robiq/section_fit.py fits A2 on it."""
    return EXTRACTED_A2.is_file() and "narrow" in subckt_ports(EXTRACTED_A2.read_text(), "section_a2")


def fit(build, rounds=ROUNDS):
    """Refit every section's branches at tt until both modes are within tolerance."""
    resistor = section_fit.read_resistor()
    centre, goal = targets()
    print("f0 %.4f MHz" % (centre / 1e6), flush=True)
    fitted = CASCADE
    if a2_drawn():
        fitted = CASCADE[1:]
        print("A2's extraction holds the mode pin, so A2 keeps its lengths here (make section-fit fits it)", flush=True)
    lengths = read_lengths()
    for number in range(1, rounds + 1):
        # measure both modes at the present lengths
        print("round %d" % number, flush=True)
        show_lengths(lengths, resistor)
        poles = measure_round(build / ("round_%d" % number), lengths, centre, goal)
        missed = [section for section in fitted
                  if not all(within(poles[section][mode], goal[section][mode]) for mode in MODES)]
        if not missed:
            print("every section within %.1f %% of its targets in both modes" % (100 * TOLERANCE), flush=True)
            write_lengths(lengths)
            return poles
        # refit each section that missed, its gain held where it has no target
        new = dict(lengths)
        for section in missed:
            goal_gain = {mode: dict(goal[section][mode]) for mode in MODES}
            for mode in MODES:
                goal_gain[mode].setdefault("gain", poles[section][mode]["gain"])
            new[section] = refit(section, lengths[section], poles[section], goal_gain, resistor)
        if new == lengths:
            raise MeasurementError("the poles are off their targets but the lengths do not move on their grid")
        lengths = new
    write_lengths(lengths)
    raise MeasurementError("the poles are not within tolerance after %d rounds" % rounds)


def measure_old(build):
    """Print the wide pole of each section of the old commit, and the targets."""
    poles = simulate_split(old_jobs(build / "old"), build / "old")
    wide = {name: poles[name]["wide"] for name in poles}
    shifts = [wide["a2_extracted" if "a2_extracted" in wide else "a2_schematic"]["shift"]] + \
             [wide[section]["shift"] for section in CASCADE[1:]]
    centre = float(np.mean(shifts))
    for name, pole in wide.items():
        pole["gain"] = gain_at(pole, centre)
        print("%s wide: %s, misfit %.4f" % (name, describe(pole), pole["misfit"]), flush=True)
    print("f0 from these shifts %.4f MHz" % (centre / 1e6), flush=True)
    return wide


# switch record

# Corners of the record, the sign-off's three and the crossings
SIGNOFF_CORNERS = (
    ("tt", "tt", 1.8, 27, "typical", "typical"),
    ("slow", "ss", 1.62, -40, "high", "high"),
    ("fast", "ff", 1.98, 85, "low", "low"),
)
SWITCH_BUDGET = 0.002

# One sweep for every section, wide enough for its pole at any corner
RECORD_SWEEP = (0.3e6, 4.5e6, 421)


def switch_errors(build):
    """Return each section's pole error from its switches at every corner, both modes.

    The error is the pole as drawn against the pole with an ideal switch
    across each mode switch, which takes away its on-resistance and keeps its
    capacitance.
    """
    lengths = read_lengths()
    corners = [corner[0] for corner in SIGNOFF_CORNERS + crossings.CROSSINGS]
    tasks = [(corner, ideal) for corner in corners for ideal in (False, True)]

    def run(task):
        corner, ideal = task
        folder = build / "switches" / ("%s_%s" % (corner, "shorted" if ideal else "drawn"))
        jobs = current_jobs(folder, lengths, ideal)
        for job in jobs:
            job.sweep = RECORD_SWEEP
            job.deck["control"] = control(job.name, RECORD_SWEEP)
        return task, simulate(jobs, folder, corner, extra=crossings.corner_blocks())

    # run the drawn and the shorted switches at each corner, 2 at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        poles = dict(pool.map(run, tasks))
    result = {}
    for corner in corners:
        for section in CASCADE:
            for mode in MODES:
                drawn, shorted = poles[(corner, False)][section][mode], poles[(corner, True)][section][mode]
                result[(corner, section, mode)] = {name: drawn[name] / shorted[name] - 1 for name in ("shift", "sigma")}
    return corners, result


def write_record(corners, result, minutes):
    """Write doc/switches.md and return the worst move from tt."""
    # take each error's move from tt
    moves = {key: {name: error[name] - result[("tt",) + key[1:]][name] for name in error} for key, error in result.items()}
    worst = max(abs(value) for move in moves.values() for value in move.values())
    worst_key = max(moves, key=lambda key: max(abs(value) for value in moves[key].values()))
    table = dict((corner[0], corner) for corner in SIGNOFF_CORNERS + crossings.CROSSINGS)
    lines = [
        "# Mode switches",
        "",
        "Generated by `make switches` (robiq/mode_fit.py) from `signoff sim` runs without mismatch.",
        "Do not edit it by hand.",
        "",
        "## Method",
        "",
        "Each section runs alone on its schematic at code 10000 in both modes, loaded by the next section's input branches,",
        "once with its mode switches as drawn (nfet_01v8_lvt, W = 20, L = 0.15, nf = 4) and once in a scratch copy with an",
        "ideal switch (10 mohm) across each mode switch, closed in the same mode. The copy keeps every device and its",
        "capacitance, so the two runs differ only by the switches' on-resistance. The pole of each run is fitted to |H(+f)|",
        "from %.1f to %.1f MHz, and the error is the relative difference of the two poles." % (
            RECORD_SWEEP[0] / 1e6, RECORD_SWEEP[1] / 1e6),
        "The fit at tt holds the error at tt, so the budget is the move of the error from tt, %.1f %% or less in each" % (
            100 * SWITCH_BUDGET),
        "section's shift and damping.",
        "",
        "## Corners",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        name, process, vdd, temp, res, cap = table[corner]
        lines.append("| %s | %s | %g | %d | %s | %s |" % (name, process, vdd, temp, res, cap))
    lines += [
        "",
        "## Results",
        "",
        "| Section | Mode | Corner | Shift error (%) | Damping error (%) | Shift move from tt (%) | Damping move from tt (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for section in CASCADE:
        for mode in MODES:
            for corner in corners:
                error, move = result[(corner, section, mode)], moves[(corner, section, mode)]
                lines.append("| %s | %s | %s | %+.3f | %+.3f | %+.3f | %+.3f |" % (
                    section.upper(), mode, corner, 100 * error["shift"], 100 * error["sigma"],
                    100 * move["shift"], 100 * move["sigma"]))
    worst_error = max(abs(value) for error in result.values() for value in error.values())
    lines += [
        "",
        "## Summary",
        "",
        "The largest move from tt is %.3f %%, in section %s in the %s mode at %s, against the budget of %.1f %%." % (
            100 * worst, worst_key[1].upper(), worst_key[2], worst_key[0], 100 * SWITCH_BUDGET),
        "The largest error at any corner is %.3f %%." % (100 * worst_error),
        "The budget is %s." % ("met" if worst <= SWITCH_BUDGET else "missed"),
        "",
        "## Runs",
        "",
        "%d signoff sim runs, 2 at once, in %.1f minutes of wall time." % (2 * len(corners), minutes),
    ]
    RECORD.write_text("\n".join(lines) + "\n")
    print("wrote %s" % RECORD.relative_to(ROOT), flush=True)
    return worst, worst_key


def main(arguments):
    if arguments[:1] == ["bench"]:
        try:
            run_jobs(arguments[1:])
        except MeasurementError as error:
            print("mode_fit: %s" % error, file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser(prog="python3 -m robiq.mode_fit",
                                     description="Fit every section's fixed and switched branches so that its pole "
                                                 "sits on its target in both bandwidth modes at code 10000 and tt.")
    parser.add_argument("action", choices=("fit", "measure", "targets", "switches"),
                        help="fit the lengths, measure the present ones, measure the old sections' wide poles, "
                             "or write the switch record")
    parser.add_argument("--out", default=str(BUILD), help="folder of the runs, inside the project (default: %(default)s)")
    options = parser.parse_args(arguments)
    build = Path(options.out).resolve()
    try:
        build.relative_to(ROOT)
    except ValueError:
        print("mode_fit: %s is outside the project" % build, file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        if options.action == "targets":
            measure_old(build)
        elif options.action == "switches":
            corners, result = switch_errors(build)
            worst, key = write_record(corners, result, (time.monotonic() - started) / 60)
            print("largest move from tt %.3f %% (%s, %s, %s)" % (100 * worst, key[1].upper(), key[2], key[0]), flush=True)
            if worst > SWITCH_BUDGET:
                raise MeasurementError("the switches move a pole by more than %.1f %%" % (100 * SWITCH_BUDGET))
        elif options.action == "measure":
            resistor = section_fit.read_resistor()
            centre, goal = targets()
            lengths = read_lengths()
            show_lengths(lengths, resistor)
            measure_round(build / "measure", lengths, centre, goal)
        else:
            fit(build)
    except MeasurementError as error:
        print("mode_fit: %s" % error, file=sys.stderr)
        return 1
    finally:
        print("%.1f minutes of wall time" % ((time.monotonic() - started) / 60), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
