"""Merge parallel MOS fingers of an extracted netlist"""

import re
import sys
from pathlib import Path

# Magic extracts each finger as a device of its own. Fingers of one device
# share their gate, body, model, length and finger width, and their drain
# and source nets up to a swap, so they merge into one device with nf
# fingers whose junction areas and perimeters are the sums on each net.
# Every capacitor, resistor and MIM line passes through unchanged.
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
GEOMETRY = ("ad", "pd", "as", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", re.IGNORECASE)


def number(text):
    """Read a SPICE number with its scale suffix."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError("%r is not a number" % text)
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """Return the fields of a MOS instance line, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "Xx" or len(tokens) < 6 or not MOS.fullmatch(tokens[5]):
        return None
    drain, gate, source, body = tokens[1:5]
    values = {}
    for token in tokens[6:]:
        key, separator, value = token.partition("=")
        if not separator:
            raise ValueError("unexpected token %r in %s" % (token, line))
        values[key.lower()] = number(value)
    for key in ("w", "l") + GEOMETRY:
        if key not in values:
            raise ValueError("no %s on %s" % (key, line))
    if values.get("nf", 1) != 1 or "m" in values or "mult" in values:
        raise ValueError("a finger with nf or m: %s" % line)
    return {"name": tokens[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": tokens[5], "values": values}


def merge(text):
    """Return the netlist with parallel fingers merged, and the counts before and after."""
    groups = {}
    order = []
    out = []
    before = 0
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            if line.strip().lower().startswith(".ends"):
                out.extend(("@group", key) for key in order)
                order = []
            out.append(line)
            continue
        before += 1

        # key on the unordered pair of channel nets
        ends = tuple(sorted((device["drain"], device["source"])))
        values = device["values"]
        key = (device["model"], device["gate"], device["body"], ends, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"first": device, "count": 0, "area": {ends[0]: 0.0, ends[1]: 0.0},
                           "perimeter": {ends[0]: 0.0, ends[1]: 0.0}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        group["area"][device["drain"]] += values["ad"] / (2 if ends[0] == ends[1] else 1)
        group["area"][device["source"]] += values["as"] / (2 if ends[0] == ends[1] else 1)
        group["perimeter"][device["drain"]] += values["pd"] / (2 if ends[0] == ends[1] else 1)
        group["perimeter"][device["source"]] += values["ps"] / (2 if ends[0] == ends[1] else 1)

    # write one device per group
    lines = []
    after = 0
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item[1]]
        first = group["first"]
        drain, source = first["drain"], first["source"]
        values = first["values"]
        count = group["count"]
        lines.append("%s %s %s %s %s %s W=%.6g L=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" % (
            first["name"], drain, first["gate"], source, first["body"], first["model"],
            values["w"] * count, values["l"], count, group["area"][drain], group["area"][source],
            group["perimeter"][drain], group["perimeter"][source]))
        after += 1
    return "\n".join(lines) + "\n", before, after


def schematic_devices(text):
    """Return the MOS devices of a schematic with their nets, model and total size."""
    devices = []
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Xx" or len(tokens) < 6 or not MOS.fullmatch(tokens[5]):
            continue
        values = {}
        for token in tokens[6:]:
            key, separator, value = token.partition("=")
            if separator:
                values[key.lower()] = number(value)
        devices.append({"name": tokens[0], "drain": tokens[1], "gate": tokens[2], "source": tokens[3],
                        "body": tokens[4], "model": tokens[5], "w": values["w"], "l": values["l"]})
    return devices


def same_device(line, device):
    """Tell whether a merged line is the schematic's device: nets, model, L and W within 1 %."""
    tokens = line.split()
    values = {key.lower(): number(value) for key, _, value in (token.partition("=") for token in tokens[6:])}
    ends = sorted((tokens[1].lower(), tokens[3].lower()))
    return (tokens[5] == device["model"] and tokens[2].lower() == device["gate"].lower()
            and tokens[4].lower() == device["body"].lower()
            and ends == sorted((device["drain"].lower(), device["source"].lower()))
            and abs(values["l"] - device["l"]) <= 1e-6
            and abs(values["w"] - device["w"]) <= 0.01 * device["w"])


def name_devices(text, schematic_text):
    """Give each merged device the name of its schematic device, so that benches can probe it."""
    lines = text.splitlines()
    devices = schematic_devices(schematic_text)
    for device in devices:
        found = [index for index, line in enumerate(lines) if parse_merged(line) and same_device(line, device)]
        if len(found) != 1:
            raise ValueError("%d merged devices match %s of the schematic" % (len(found), device["name"]))
        tokens = lines[found[0]].split()
        # Orient drain and source as the schematic does, with their junctions
        if tokens[1].lower() != device["drain"].lower():
            tokens[1], tokens[3] = tokens[3], tokens[1]
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            tokens[6:] = [swap.get(key.lower(), key) + separator + value
                          for key, separator, value in (token.partition("=") for token in tokens[6:])]
        lines[found[0]] = " ".join([device["name"]] + tokens[1:])
    return "\n".join(lines) + "\n", len(devices)


def parse_merged(line):
    """Tell whether a merged line is a MOS device."""
    tokens = line.split()
    return len(tokens) > 6 and tokens[0][0] in "Xx" and MOS.fullmatch(tokens[5]) is not None


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice [SCHEMATIC.spice]",
              file=sys.stderr)
        return 2
    source, target = arguments[:2]
    print("merge_fingers: reading %s" % source, flush=True)
    try:
        text, before, after = merge(Path(source).read_text())
        if len(arguments) == 3:
            # Name devices as the schematic does, for probes such as @m.xamp.xm1...[vdsat]
            print("merge_fingers: naming devices after %s" % arguments[2], flush=True)
            text, named = name_devices(text, Path(arguments[2]).read_text())
            print("merge_fingers: named %d devices" % named, flush=True)
    except (OSError, ValueError, KeyError) as error:
        print("merge_fingers: %s" % error, file=sys.stderr)
        return 1
    if before == 0:
        print("merge_fingers: %s holds no MOS device" % source, file=sys.stderr)
        return 1
    header = "* Generated by layout/merge_fingers.py from %s. Do not edit.\n" % Path(source).name
    Path(target).write_text(header + text)
    print("merge_fingers: %d fingers into %d devices, wrote %s" % (before, after, target), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
