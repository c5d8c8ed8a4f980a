"""Section resistors for the op-amp benches"""

import os
import sys
from pathlib import Path

from .errors import MeasurementError
from .model import FILTER, SECTION, assignments, logical_lines

ROOT = Path(__file__).resolve().parents[1]
SECTION_A2 = ROOT / "cells" / "section_a2.spice"
OUTPUT = ROOT / "build" / "benches" / "section_resistors.spice"

# Resistors of the I integrator and the loads on its outputs
# The Q channel's R_IF (RFQN, RFQP) and the next section's R_A load the I
# outputs. Each switched branch (RBS, RFS, RAS) comes with its switch. The
# benches instantiate each by the name written here.
SECTION_A2_RESISTORS = ("RAIN", "RAIP", "RBIN", "RBIP", "RFIN", "RFIP", "RFQN", "RFQP",
                        "RBSIN", "RBSIP", "RFSIN", "RFSIP", "RFSQN", "RFSQP")
SECTION_A2_SWITCHES = ("SBIN", "SBIP", "SFIN", "SFIP", "SFQN", "SFQP")
NEXT_SECTION_RESISTORS = ("RAIN", "RAIP", "RASIN", "RASIP")
NEXT_SECTION_SWITCHES = ("SAIN", "SAIP")

# Phases of the mode that a switch's gate may take
PHASES = ("wide", "narrow")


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


class Switch:
    """One mode switch of a cell, with its gate named by the phase of the mode that drives it."""

    def __init__(self, name, line, phase):
        tokens = line.split()
        self.name = name
        self.drain, self.source, self.body = tokens[1], tokens[3], tokens[4]
        self.phase = phase
        self.line = " ".join([tokens[0], self.drain, phase, self.source, self.body] + tokens[5:])

    def subcircuit(self, cell):
        """Return a subcircuit of the switch, with both phases of the mode as ports."""
        header = ".subckt %s_%s %s %s %s wide narrow" % (cell, self.name.lower(), self.drain, self.source, self.body)
        return "\n".join([header, self.line, ".ends %s_%s" % (cell, self.name.lower())])


def instance_line(body, name, cell):
    """Return the one line of a subcircuit that instantiates X+name."""
    found = [line for line in body if line.split()[0].upper() == "X" + name]
    if len(found) != 1:
        raise MeasurementError("%s holds %d instances X%s, not one" % (cell, len(found), name))
    return found[0]


def inverter_input(body, net):
    """Return the input of the inverter whose output is net, or None where no inverter drives it."""
    kinds = {}
    for line in body:
        tokens = line.split()
        if len(tokens) > 5 and tokens[1] == net and "fet" in tokens[5].lower():
            kinds.setdefault("pfet" if "pfet" in tokens[5].lower() else "nfet", set()).add(tokens[2])
    if set(kinds) != {"pfet", "nfet"} or len(kinds["pfet"] | kinds["nfet"]) != 1:
        return None
    return next(iter(kinds["pfet"]))


def phase_of(body, net, cell):
    """Return the phase of the mode on a net: narrow itself, or wide from an inverter of narrow."""
    if net == "narrow":
        return "narrow"
    if inverter_input(body, net) == "narrow":
        return "wide"
    raise MeasurementError("%s: the switch gate %s is neither narrow nor its inverse" % (cell, net))


def read_switch(body, name, cell):
    """Return a switch's line and its gate net, checked to be a transistor."""
    line = instance_line(body, name, cell)
    tokens = line.split()
    if len(tokens) < 6 or "=" in "".join(tokens[1:6]) or "fet" not in tokens[5].lower():
        raise MeasurementError("%s: '%s' is not a transistor with four terminals and a model" % (cell, line))
    return line, tokens[2]


def section_a2_resistors(text):
    """Return the resistors of section A2 that the benches use."""
    header, body = subcircuit_lines(text, "section_a2")
    return [read_resistor(header, body, name, "section_a2") for name in SECTION_A2_RESISTORS]


def section_a2_switches(text):
    """Return the switches of section A2's switched branches."""
    _, body = subcircuit_lines(text, "section_a2")
    switches = []
    for name in SECTION_A2_SWITCHES:
        line, gate = read_switch(body, name, "section_a2")
        switches.append(Switch(name, line, phase_of(body, gate, "section_a2")))
    return switches


class Instance:
    """One subcircuit instance: its name, nodes, subcircuit and parameters."""

    def __init__(self, line, where):
        tokens = line.split()
        plain = [token for token in tokens[1:] if "=" not in token]
        self.name = tokens[0]
        self.nodes = plain[:-1]
        self.subckt = plain[-1]
        self.parameters = assignments([token for token in tokens[1:] if "=" in token], where)


def filter_instances(filter_text):
    """Return the instances of the filter subcircuit."""
    _, body = subcircuit_lines(filter_text, "filter")
    return [Instance(line, "filter.spice") for line in body if line.split()[0].upper().startswith("X")]


def subcircuit_defaults(header, where):
    return assignments([token for token in header[2:] if "=" in token], where)


def resolve(parameters, known, where):
    """Return parameters with each {name} replaced by its value from known."""
    resolved = {}
    for name, value in parameters.items():
        if value.startswith("{") and value.endswith("}"):
            inner = value[1:-1].strip().lower()
            if inner not in known:
                raise MeasurementError("%s: %s={%s} names no parameter above it" % (where, name, inner))
            value = known[inner]
        resolved[name] = value
    return resolved


def next_section(filter_text, section_text):
    """Return the section that follows A2, its core's header, body and parameters, and its own body and core."""
    instances = filter_instances(filter_text)
    first = [instance for instance in instances if instance.subckt == "section_a2"]
    if len(first) != 1:
        raise MeasurementError("the filter holds %d instances of section_a2, not one" % len(first))
    outputs = first[0].nodes[4:8]
    following = [instance for instance in instances if instance.nodes[:4] == outputs]
    if len(following) != 1:
        raise MeasurementError("%d sections follow %s, not one" % (len(following), first[0].name))
    following = following[0]

    # take the section's lengths, its defaults updated by the instance's
    header, body = subcircuit_lines(section_text, following.subckt)
    parameters = subcircuit_defaults(header, following.subckt)
    unknown = set(following.parameters) - set(parameters)
    if unknown:
        raise MeasurementError("%s sets %s, which %s does not have" % (following.name, ", ".join(sorted(unknown)), following.subckt))
    parameters.update(following.parameters)

    # find its core, the one instance of a subcircuit of section.spice
    defined = {line.split()[1] for line in logical_lines(section_text) if line.split()[0].lower() == ".subckt"}
    instances = [Instance(line, following.subckt) for line in body if line.split()[0].upper().startswith("X")]
    cores = [instance for instance in instances if instance.subckt in defined]
    if len(cores) != 1:
        raise MeasurementError("%s holds %d section cores, not one" % (following.subckt, len(cores)))
    core = cores[0]
    core_header, core_body = subcircuit_lines(section_text, core.subckt)
    core_parameters = subcircuit_defaults(core_header, core.subckt)
    core_parameters.update(resolve(core.parameters, parameters, "%s %s" % (following.subckt, core.name)))
    return following, core, core_header, core_body, core_parameters, body


def next_section_parts(filter_text, section_text):
    """Return the input resistors and switches of the section after A2, with that instance's lengths."""
    following, core, core_header, core_body, parameters, section_body = next_section(filter_text, section_text)
    resistors = [read_resistor(core_header, core_body, name, core.subckt) for name in NEXT_SECTION_RESISTORS]

    # trace each switch's gate from the core's port to the section's mode
    ports = core_header[2:len(core.nodes) + 2]
    switches = []
    for name in NEXT_SECTION_SWITCHES:
        line, gate = read_switch(core_body, name, core.subckt)
        if gate not in ports:
            raise MeasurementError("%s: the gate %s of X%s is no port" % (core.subckt, gate, name))
        net = core.nodes[ports.index(gate)]
        switches.append(Switch(name, line, phase_of(section_body, net, following.subckt)))
    return following, resistors, switches, parameters


def include_text(section_a2_text, filter_text, section_text):
    """Return the include of the benches: each resistor and switch as a subcircuit of its cell's own lines."""
    following, next_resistors, next_switches, parameters = next_section_parts(filter_text, section_text)
    parts = [
        "* section resistors of the op-amp benches",
        "* Generated by robiq/section_resistors.py (make all) from cells/section_a2.spice,",
        "* cells/filter.spice and cells/section.spice. Do not edit it by hand.",
        "* Each switch takes both phases of the mode, wide and narrow, as ports and",
        "* its gate on the one that its cell gives it.",
        "",
        "* section A2, the I integrator and the Q channel's R_IF",
    ]
    parts += [resistor.subcircuit("section_a2") for resistor in section_a2_resistors(section_a2_text)]
    parts += [switch.subcircuit("section_a2") for switch in section_a2_switches(section_a2_text)]
    parts += ["", "* input resistors of %s, the next section, with its lengths" % following.name]
    for resistor in next_resistors:
        parts.append(resistor.subcircuit("next_section", sorted(parameters.items())))
    parts += [switch.subcircuit("next_section") for switch in next_switches]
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
