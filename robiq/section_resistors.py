"""Section resistors for the op-amp benches"""

import os
import sys
from pathlib import Path

from .errors import MeasurementError
from .model import FILTER, SECTION, logical_lines, read_cascade

ROOT = Path(__file__).resolve().parents[1]
SECTION_A2 = ROOT / "cells" / "section_a2.spice"
OUTPUT = ROOT / "build" / "benches" / "section_resistors.spice"

# Resistors of the I integrator and the loads on its outputs
# The Q channel's R_IF (RFQN, RFQP) and the next section's R_A load the I
# outputs. The benches instantiate each by the name written here.
SECTION_A2_RESISTORS = ("RAIN", "RAIP", "RBIN", "RBIP", "RFIN", "RFIP", "RFQN", "RFQP")
NEXT_SECTION_RESISTORS = ("RAIN", "RAIP")


def subcircuit_lines(text, name):
    """Return the header and the logical lines of one subcircuit."""
    header, body, state = None, [], "before"
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            if header is not None:
                raise MeasurementError("the netlist holds .subckt %s twice" % name)
            header, state = tokens, "inside"
        elif state == "inside" and tokens[0].lower() == ".ends":
            state = "after"
        elif state == "inside":
            body.append(line)
    if header is None:
        raise MeasurementError("the netlist holds no .subckt %s" % name)
    if state != "after":
        raise MeasurementError(".subckt %s has no .ends" % name)
    return header, body


class Resistor:
    """One resistor of a cell, written as one device or as a chain of segments."""

    def __init__(self, name, lines):
        self.name = name
        self.lines = lines
        self.ends = (lines[0].split()[1], lines[-1].split()[2])
        self.body = lines[0].split()[3]

    def subcircuit(self, cell, defaults=()):
        """Return a subcircuit that holds the cell's own lines, with its end and body nets as ports."""
        header = ".subckt %s_%s %s %s %s" % (cell, self.name.lower(), self.ends[0], self.ends[1], self.body)
        if defaults:
            header += " " + " ".join("%s=%s" % item for item in defaults)
        return "\n".join([header] + self.lines + [".ends %s_%s" % (cell, self.name.lower())])


def read_resistor(header, body, name, cell):
    """Return a resistor of a subcircuit, checked to be one device or a chain of segments."""
    lone, segments = None, {}
    for line in body:
        tokens = line.split()
        instance = tokens[0].upper()
        if instance == "X" + name:
            lone = line
        elif instance.startswith("X%s_" % name):
            index = instance[len(name) + 2:]
            if not index.isdigit():
                raise MeasurementError("%s: %s is not a segment of %s" % (cell, tokens[0], name))
            segments[int(index)] = line
    if lone is not None and segments:
        raise MeasurementError("%s holds %s both as one device and as segments" % (cell, name))
    if lone is None and not segments:
        raise MeasurementError("%s holds no resistor %s" % (cell, name))
    if lone is not None:
        lines = [lone]
    else:
        if sorted(segments) != list(range(len(segments))):
            raise MeasurementError("%s: the segments of %s are numbered %s, not from 0 on" % (cell, name, sorted(segments)))
        lines = [segments[index] for index in range(len(segments))]

    # check the device and the chain
    for line in lines:
        tokens = line.split()
        if len(tokens) < 6 or "=" in "".join(tokens[1:5]) or "res" not in tokens[4].lower():
            raise MeasurementError("%s: '%s' is not a resistor with two ends, a body and a model" % (cell, line))
        if tokens[3] != lines[0].split()[3]:
            raise MeasurementError("%s: the segments of %s sit on different bodies" % (cell, name))
    for first, second in zip(lines, lines[1:]):
        middle = first.split()[2]
        if second.split()[1] != middle:
            raise MeasurementError("%s: %s does not continue %s" % (cell, second.split()[0], first.split()[0]))
        users = [line.split()[0] for line in body if middle in line.split()[1:]]
        if len(users) != 2:
            raise MeasurementError("%s: the middle net %s of %s reaches %s" % (cell, middle, name, ", ".join(users)))
    resistor = Resistor(name, lines)
    if resistor.ends[0] == resistor.ends[1]:
        raise MeasurementError("%s: both ends of %s are %s" % (cell, name, resistor.ends[0]))

    # refuse an end that nothing else reaches, such as a lost segment's net
    others = [line for line in body if line not in lines]
    for end in resistor.ends:
        if end not in header[2:] and not any(end in line.split()[1:] for line in others):
            raise MeasurementError("%s: the end net %s of %s reaches nothing else" % (cell, end, name))
    return resistor


def section_a2_resistors(text):
    """Return the resistors of section A2 that the benches use."""
    header, body = subcircuit_lines(text, "section_a2")
    return [read_resistor(header, body, name, "section_a2") for name in SECTION_A2_RESISTORS]


def next_section_resistors(filter_text, section_text):
    """Return the input resistors of the section after A2, with that instance's lengths."""
    stages = read_cascade(filter_text, section_text)
    if stages[0].subckt != "section_a2":
        raise MeasurementError("the filter's first section is %s, not section_a2" % stages[0].subckt)
    following = stages[1]
    header, body = subcircuit_lines(section_text, following.subckt)
    resistors = [read_resistor(header, body, name, following.subckt) for name in NEXT_SECTION_RESISTORS]
    return following, resistors


def include_text(section_a2_text, filter_text, section_text):
    """Return the include of the benches: each resistor as a subcircuit of its cell's own lines."""
    following, next_resistors = next_section_resistors(filter_text, section_text)
    parts = [
        "* section resistors of the op-amp benches",
        "* Generated by robiq/section_resistors.py (make all) from cells/section_a2.spice,",
        "* cells/filter.spice and cells/section.spice. Do not edit it by hand.",
        "",
        "* section A2, the I integrator and the Q channel's R_IF",
    ]
    parts += [resistor.subcircuit("section_a2") for resistor in section_a2_resistors(section_a2_text)]
    parts += ["", "* input resistors of %s, the next section, with its lengths" % following.name]
    for resistor in next_resistors:
        parts.append(resistor.subcircuit("next_section", sorted(following.parameters.items())))
    return "\n".join(parts) + "\n"


def read(path):
    if not Path(path).is_file():
        raise MeasurementError("%s is missing" % path)
    return Path(path).read_text()


def write(output=OUTPUT):
    """Write the include, replacing the old one in one move."""
    text = include_text(read(SECTION_A2), read(FILTER), read(SECTION))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    print("wrote %s" % (output.relative_to(ROOT) if output.is_relative_to(ROOT) else output), flush=True)


def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 -m robiq.section_resistors [OUTPUT]", file=sys.stderr)
        return 2
    output = Path(arguments[0]).resolve() if arguments else OUTPUT
    try:
        write(output)
    except MeasurementError as error:
        # remove the old include, so that no bench runs on stale resistors
        output.unlink(missing_ok=True)
        print("section_resistors: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
