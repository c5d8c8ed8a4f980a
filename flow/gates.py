"""Gate-level trim logic on transistors for the system bench"""

import hashlib
import json
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = KIT / "verilog/sky130_fd_sc_hd.v"
NETLIST = ROOT / "build/flow/results/sky130hd/trim_sar/base/6_final.v"
PARASITICS = NETLIST.with_suffix(".spef")
STAND_IN = ROOT / "cells/trim_logic.spice"
GATES = ROOT / "build/gates"
CONFIG = ROOT / "signoff/robiq.toml"
CORNERS = ("tt", "slow", "fast")

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bB][01]|\d+|[()\[\],;.=:{}]")
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)
DIRECTION = re.compile(r"^\s*(input|output|inout)\s+(\w+)\s*[;,]", re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)

# Bench run time, in minutes of one ngspice run
SYSTEM_MINUTES = 240


class GateError(Exception):
    """A netlist or cell library that can't be converted."""


class Netlist:
    """A flat structural Verilog module of kit cells."""

    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.instances = []
        self.aliases = {}


def tokens(text):
    text = COMMENT.sub(" ", text)
    found = TOKEN.findall(text)
    stray = TOKEN.sub(" ", text).split()
    if stray:
        raise GateError("unreadable text in the netlist: %r" % stray[0])
    return found


def statements(text):
    """Split the netlist into statements of tokens, keeping module and endmodule."""
    current = []
    for token in tokens(text):
        if token == "endmodule":
            if current:
                raise GateError("statement without ';' before endmodule")
            yield ["endmodule"]
        elif token == ";":
            yield current
            current = []
        else:
            current.append(token)
    if current:
        raise GateError("the netlist ends inside a statement")


def net_name(parts):
    """Return a net's name from its tokens: an identifier with an optional bit."""
    if len(parts) == 1:
        name = parts[0]
        if name in CONSTANTS:
            return name
        if name.startswith("\\"):
            return name
        if re.fullmatch(r"[A-Za-z_][\w$]*", name):
            return name
    if len(parts) == 4 and parts[1] == "[" and parts[2].isdigit() and parts[3] == "]":
        return "%s[%s]" % (parts[0], parts[2])
    raise GateError("net %r is not a bit or a plain net" % " ".join(parts))


def declared_bits(parts):
    """Return the bit names of one declaration: [msb:lsb] name, name."""
    bits = []
    width = None
    index = 0
    if parts[:1] == ["["]:
        if len(parts) < 5 or parts[2] != ":" or parts[4] != "]":
            raise GateError("range %r is garbled" % " ".join(parts[:5]))
        width = (int(parts[1]), int(parts[3]))
        index = 5
    for name in parts[index:]:
        if name == ",":
            continue
        if width is None:
            bits.append(name)
        else:
            high, low = width
            step = -1 if high >= low else 1
            bits.extend("%s[%d]" % (name, bit) for bit in range(high, low + step, step))
    return bits


def connections(parts, where):
    """Return {pin: net or None} from .PIN(NET), ... tokens."""
    pins = {}
    index = 0
    while index < len(parts):
        if parts[index] == ",":
            index += 1
            continue
        if parts[index] != "." or index + 2 >= len(parts) or parts[index + 2] != "(":
            raise GateError("%s: connections must be by name" % where)
        pin = parts[index + 1]
        close = parts.index(")", index + 3)
        inside = parts[index + 3:close]
        if pin in pins:
            raise GateError("%s: pin %s is connected twice" % (where, pin))
        pins[pin] = net_name(inside) if inside else None
        index = close + 1
    return pins


def parse_netlist(text):
    """Read one flat module of cell instances."""
    netlist = None
    for statement in statements(text):
        head = statement[0] if statement else ""
        if head == "module":
            if netlist is not None:
                raise GateError("more than one module in the netlist")
            netlist = Netlist(statement[1])
            netlist.ports = [token for token in statement[3:-1] if token != ","]
        elif netlist is None:
            raise GateError("text before the module")
        elif head == "endmodule":
            return netlist
        elif head in ("input", "output"):
            for bit in declared_bits(statement[1:]):
                netlist.directions[bit] = head
        elif head == "wire":
            declared_bits(statement[1:])
        elif head == "assign":
            if len(statement) < 4 or "=" not in statement:
                raise GateError("assign %r is garbled" % " ".join(statement))
            split = statement.index("=")
            netlist.aliases[net_name(statement[1:split])] = net_name(statement[split + 1:])
        elif head.startswith("sky130_fd_sc_hd__"):
            if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
                raise GateError("instance %r is garbled" % " ".join(statement[:3]))
            name = statement[1]
            netlist.instances.append((head, name, connections(statement[3:-1], name)))
        else:
            raise GateError("statement %r is not a kit cell instance" % " ".join(statement[:3]))
    raise GateError("the netlist has no endmodule")


def cell_pins(text, cells):
    """Return each cell's SPICE pin order from the kit's netlists."""
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] in cells:
            pins.setdefault(fields[1], fields[2:])
    missing = sorted(set(cells) - set(pins))
    if missing:
        raise GateError("the kit has no SPICE netlist for %s" % ", ".join(missing))
    return pins


def cell_outputs(text, cells):
    """Return each cell's output pins from the kit's Verilog models."""
    outputs = {}
    for cell in cells:
        start = text.find("module %s (" % cell)
        if start < 0:
            raise GateError("the kit has no Verilog model of %s" % cell)
        end = text.find("endmodule", start)
        found = [name for kind, name in DIRECTION.findall(text[start:end]) if kind == "output"]
        if not found:
            raise GateError("the Verilog model of %s has no output" % cell)
        outputs[cell] = set(found)
    return outputs


def plain_node(net):
    """Return the SPICE node of an inner Verilog net."""
    name = net.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^\w]", "_", name)
    return "n_" + name


def port_nodes(netlist):
    """Map the module's ports to trim_logic's nodes, outputs ahead of their buffers."""
    ports = {}
    for bit, direction in netlist.directions.items():
        plain = re.sub(r"\[(\d+)\]", r"\1", bit)
        ports[bit] = plain if direction == "input" else plain + "_drive"
    return ports


class NodeMap:
    """SPICE nodes of the netlist's nets, with assigned nets joined."""

    def __init__(self, netlist):
        self.parent = {}
        for target, source in netlist.aliases.items():
            self.parent[self.find(target)] = self.find(source)
        self.ports = port_nodes(netlist)
        self.group_node = {}
        for bit, spice in self.ports.items():
            root = self.find(bit)
            if self.group_node.setdefault(root, spice) != spice:
                raise GateError("ports %s and %s share one net" % (self.group_node[root], spice))

    def find(self, net):
        while net in self.parent:
            net = self.parent[net]
        return net

    def __call__(self, net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        root = self.find(net)
        return self.group_node.get(root, plain_node(root))


def stand_in_elements(text):
    """Return the buffers and wire loads of the stand-in, one logical line each."""
    lines, header = [], None
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    elements = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            header = fields
        elif fields[0][0] in "XxCc" and header is not None:
            elements.append(line.strip())
    if header is None:
        raise GateError("the stand-in has no .subckt line")
    return header, elements


def subcircuit(netlist, pins, outputs, stand_in):
    """Return trim_logic with the netlist's cells in place of d_cosim."""
    header, elements = stand_in_elements(stand_in)
    nodes = NodeMap(netlist)
    ports = nodes.ports

    # Check that nodes stay apart
    owners = {}
    for _, _, connected in netlist.instances:
        for net in connected.values():
            if net is not None:
                root = nodes.find(net)
                if owners.setdefault(nodes(net), root) != root:
                    raise GateError("nets %s and %s both become node %s" % (owners[nodes(net)], root, nodes(net)))

    # Place one kit cell for each instance
    lines = []
    for cell, name, connected in netlist.instances:
        instance = plain_node(name)[2:]
        fields = ["X" + instance]
        for pin in pins[cell]:
            if pin in SUPPLY_PINS:
                fields.append(SUPPLY_PINS[pin])
            elif connected.get(pin) is not None:
                fields.append(nodes(connected[pin]))
            elif pin in outputs[cell]:
                fields.append("open_%s_%s" % (instance, pin.lower()))
            else:
                raise GateError("input %s of %s (%s) is not connected" % (pin, name, cell))
        unknown = set(connected) - set(pins[cell])
        if unknown:
            raise GateError("%s (%s) has no pin %s" % (name, cell, ", ".join(sorted(unknown))))
        fields.append(cell)
        lines.append(" ".join(fields))

    # Check the ports against the stand-in
    used = {field for element in elements for field in element.split()[1:]}
    for bit, spice in ports.items():
        if netlist.directions[bit] == "output" and spice not in used:
            raise GateError("output %s drives %s, which no buffer of the stand-in reads" % (bit, spice))
        if netlist.directions[bit] == "input" and spice not in header:
            raise GateError("input %s is no port of trim_logic" % bit)
    for element in elements:
        for field in element.split()[1:]:
            if field.endswith("_drive") and field not in ports.values():
                raise GateError("buffer input %s has no driver in the netlist" % field)
    return lines, header, elements


def spef_loads(text):
    """Return each net's total capacitance in pF from the routed design's SPEF."""
    names, loads = {}, {}
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(PF|FF)\s*$", text, re.MULTILINE)
    if not unit:
        raise GateError("the SPEF has no capacitance unit")
    scale = float(unit.group(1)) * (1.0 if unit.group(2) == "PF" else 1e-3)
    for key, name in re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.MULTILINE):
        names[key] = name
    for key, cap in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)\s*$", text, re.MULTILINE):
        name = names.get(key, key).replace("\\[", "[").replace("\\]", "]")
        loads[name] = float(cap) * scale
    if not loads:
        raise GateError("the SPEF holds no net")
    return loads


def wire_loads(netlist, loads, used):
    """Return one capacitor to vss for each routed net of the netlist."""
    nodes = NodeMap(netlist)
    lines = []
    for name, cap in sorted(loads.items()):
        net = name if name in nodes.ports else ("\\" + name if "[" in name else name)
        spice = nodes(net)
        if spice not in used:
            raise GateError("SPEF net %s is no node of the cells" % name)
        lines.append("CW_%s %s vss %.3ff" % (spice, spice, cap * 1e3))
    return lines


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print("wrote %s" % path.relative_to(ROOT), flush=True)


def redirect(text, replacements):
    """Return project text with its includes pointed at generated copies."""
    for old, new in replacements.items():
        if old not in text:
            raise GateError("%s is not included where expected" % old)
        text = text.replace(old, new)
    return text


def toml_value(value):
    if isinstance(value, str):
        return '"%s"' % value.replace("\\", "\\\\").replace('"', '\\"')
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[%s]" % ", ".join(toml_value(item) for item in value)
    raise GateError("can't write %r to TOML" % (value,))


def toml_table(name, table, array=False):
    lines = ["[[%s]]" % name if array else "[%s]" % name]
    lines.extend("%s = %s" % (key, toml_value(value)) for key, value in table.items())
    return "\n".join(lines)


def configuration(config, limits):
    """Return a configuration that runs the system bench on the generated macro."""
    system = [bench for bench in config.get("bench", []) if bench.get("name") == "system"]
    if len(system) != 1:
        raise GateError("the configuration has no single system bench")
    bench = dict(system[0], deck="build/gates/system.sp", minutes=SYSTEM_MINUTES)
    parts = [
        "\n".join((
            "# Generated by flow/gates.py from signoff/robiq.toml: the system bench with",
            "# the flow's netlist of trim_sar as kit cells on transistors. Do not edit.",
            'kind = %s' % toml_value(limits["kind"]),
            'kit = %s' % toml_value(limits["kit"]),
        )),
        toml_table("models", config["models"]),
        toml_table("library", config["library"]),
    ]
    parts.extend(toml_table("cell", cell, True) for cell in config.get("cell", []))
    parts.extend(toml_table("corner", corner, True) for corner in limits["corner"])
    parts.append(toml_table("spice", config["spice"]))
    parts.append(toml_table("bench", bench, True))
    return "\n\n".join(parts) + "\n"


def generate():
    """Write the gate-level trim_logic, the macro's copy and its configuration."""
    print("reading %s" % NETLIST.relative_to(ROOT), flush=True)
    if not NETLIST.is_file():
        raise GateError("%s is missing, run make flow first" % NETLIST)
    netlist = parse_netlist(NETLIST.read_text())
    cells = sorted({cell for cell, _, _ in netlist.instances})
    pins = cell_pins(KIT_SPICE.read_text(), cells)
    outputs = cell_outputs(KIT_VERILOG.read_text(), cells)
    lines, header, elements = subcircuit(netlist, pins, outputs, STAND_IN.read_text())
    print("%d cells of %d kinds" % (len(lines), len(cells)), flush=True)
    write(GATES / "netlist.json", json.dumps(netlist_summary()) + "\n")

    text = [
        "* robiq trim logic as kit cells",
        "* Generated by flow/gates.py from build/flow/results/sky130hd/trim_sar/base/6_final.v",
        "* and the buffers of cells/trim_logic.spice. Do not edit.",
        ".subckt " + " ".join(header[1:]),
        "",
        "* flow netlist of trim_sar",
    ]
    text.extend(lines)
    text.extend(["", "* routed wire loads from the flow's SPEF"])
    if not PARASITICS.is_file():
        raise GateError("%s is missing" % PARASITICS)
    used = {field for line in lines for field in line.split()[1:-1]}
    text.extend(wire_loads(netlist, spef_loads(PARASITICS.read_text()), used))
    text.extend(["", "* output buffers and wire loads of the stand-in"])
    text.extend(elements)
    text.extend([".ends trim_logic", ""])
    write(GATES / "trim_logic.spice", "\n".join(text))

    # Point the macro's copy at the gates
    generated = "* Generated by flow/gates.py from %s with the trim logic as kit cells. Do not edit."
    robiq = redirect((ROOT / "cells/robiq.spice").read_text(),
                     {'"$ROOT/cells/trim_logic.spice"': '"$ROOT/build/gates/trim_logic.spice"'})
    write(GATES / "robiq.spice", robiq + generated % "cells/robiq.spice" + "\n")
    dut = redirect((ROOT / "benches/dut.sp").read_text(),
                   {'"$ROOT/cells/robiq.spice"': '"$ROOT/build/gates/robiq.spice"'})
    write(GATES / "dut.sp", dut + generated % "benches/dut.sp" + "\n")
    system = redirect((ROOT / "benches/system.sp").read_text(),
                      {'"$ROOT/benches/dut.sp"': '"$ROOT/build/gates/dut.sp"'})
    write(GATES / "system.sp", system.replace(".end\n", generated % "benches/system.sp" + "\n.end\n"))

    # Write the configuration of the gate-level run
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(ROOT / config["include"], "rb") as handle:
        limits = tomllib.load(handle)
    write(GATES / "system_gates.toml", configuration(config, limits))


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def corner_result(folder):
    """Return the code, image rejection and failure of one corner's run."""
    run = Path(folder) / "spec/system" / Path(folder).name
    found = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if path.is_file():
            found.update(figures(path.read_text()))

    # Time the run from its deck to its log's last line
    deck, log = run / "run.sp", run / "run.log"
    minutes = (log.stat().st_mtime - deck.stat().st_mtime) / 60 if deck.is_file() and log.is_file() else None
    if "code" in found and "irr_db" in found:
        return {"code": int(found["code"]), "irr_db": found["irr_db"], "idd_ma": found.get("idd_ma"),
                "minutes": minutes, "failure": ""}
    status = Path(str(folder) + ".log")
    tail = status.read_text().strip().splitlines()[-1:] if status.is_file() else []
    reason = tail[0] if tail else "no log"
    return {"code": found.get("code"), "irr_db": None, "idd_ma": found.get("idd_ma"), "minutes": minutes,
            "failure": reason}


def document(results, netlist):
    """Return doc/system_gates.md from each corner's result and the netlist's summary."""
    lines = [
        "<!-- Generated by flow/gates.py (make system-gates). Do not edit. -->",
        "",
        "# System bench with the gate-level trim logic",
        "",
        "This run takes the flow's netlist of trim_sar as sky130_fd_sc_hd cells on transistors, "
        "from the kit's SPICE netlists, with each routed net's capacitance from the flow's SPEF. "
        "It replaces the d_cosim stand-in in a generated copy of the macro and keeps the stand-in's output buffers. "
        "The system bench runs the macro from power-up through the search and the tones once at each corner, "
        "and its tester stops the bench clock once the code is read. "
        "Section A2 is extracted from its layout (capacitance only), and the other blocks are schematics.",
        "",
        "| Netlist | Cells | MD5 |",
        "|---|---|---|",
        "| %s | %d | %s |" % (netlist["path"], netlist["cells"], netlist["md5"]),
        "",
        "The image rejection limit is the specification's, at least 38 dB.",
        "",
        "| Corner | Code | Image rejection (dB) | Supply current (mA) | ngspice wall time (min) | Result |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        result = results[corner]
        code = "" if result["code"] is None else "%d" % result["code"]
        irr = "" if result["irr_db"] is None else "%.1f" % result["irr_db"]
        idd = "" if result["idd_ma"] is None else "%.2f" % result["idd_ma"]
        if result["failure"]:
            verdict = "failed: %s" % result["failure"].replace("|", "/")
        elif result["irr_db"] < 38:
            verdict = "below the limit"
        else:
            verdict = "met"
        minutes = "" if result["minutes"] is None else "%.0f" % result["minutes"]
        lines.append("| %s | %s | %s | %s | %s | %s |" % (corner, code, irr, idd, minutes, verdict))
    lines.extend([
        "",
        "You rerun it with `make system-gates`. It runs `signoff sim` on build/gates/system_gates.toml, "
        "a configuration generated from signoff/robiq.toml whose system bench may take %d minutes, "
        "at the three corners in parallel, each in one ngspice run. "
        "Each run's deck and logs are in build/gates/CORNER." % SYSTEM_MINUTES,
        "",
    ])
    return "\n".join(lines)


def netlist_summary():
    if not NETLIST.is_file():
        raise GateError("%s is missing" % NETLIST)
    data = NETLIST.read_bytes()
    netlist = parse_netlist(data.decode())
    return {"path": str(NETLIST.relative_to(ROOT)), "cells": len(netlist.instances),
            "md5": hashlib.md5(data).hexdigest()}


def main(arguments):
    try:
        if arguments == ["generate"]:
            generate()
        elif arguments == ["document"]:
            results = {corner: corner_result(GATES / corner) for corner in CORNERS}
            for corner in CORNERS:
                print("%s: %s" % (corner, results[corner]), flush=True)
            summary = GATES / "netlist.json"
            if not summary.is_file():
                raise GateError("%s is missing, run the generate step first" % summary)
            write(ROOT / "doc/system_gates.md", document(results, json.loads(summary.read_text())))
            if any(result["failure"] for result in results.values()):
                return 1
        else:
            print("usage: python3 -m flow.gates generate|document", file=sys.stderr)
            return 2
    except GateError as error:
        print("gates: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
