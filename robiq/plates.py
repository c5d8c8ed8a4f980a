"""Plate coupling of section A2's banks and the op-amp's capacitors"""

import argparse
import os
import re
import sys
from pathlib import Path

from .errors import MeasurementError
from .model import logical_lines

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "section_a2.merged.spice"
SCHEMATIC = ROOT / "cells" / "section_a2.spice"
OPAMP_EXTRACTED = ROOT / "build" / "extracted" / "opamp.merged.spice"
OPAMP_SCHEMATIC = ROOT / "cells" / "opamp.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"
GROUPS = ("fixed", 0, 1, 2, 3, 4)
CODES = (0, 16, 31)

# Kit files that hold the typical MIM values
KIT_CAPACITANCE = Path("sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice")
KIT_DIMENSIONS = Path("sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", re.IGNORECASE)


def number(text):
    """Read a SPICE number with its scale suffix."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise MeasurementError("%r is not a number" % text)
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


class Kit:
    """Typical MIM values: area and edge capacitance, and the plate's width bias."""

    def __init__(self, area_f_per_um2, edge_f_per_um, width_bias_um):
        self.area = area_f_per_um2
        self.edge = edge_f_per_um
        self.bias = width_bias_um

    def capacitance(self, w, l):
        """Return one MIM device's capacitance in farads, as the kit's model gives it."""
        wc, lc = w + self.bias, l + self.bias
        return self.area * wc * lc + self.edge * 2 * (wc + lc)


def kit_value(text, name, where):
    match = re.search(r"\b%s\s*=\s*([-+0-9.eE]+[a-zA-Z]*)" % name, text)
    if not match:
        raise MeasurementError("%s holds no %s" % (where, name))
    return number(match.group(1))


def read_kit(pdk_root=None):
    """Return the kit's typical MIM values, read from its ngspice files."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasurementError("PDK_ROOT is not set, so the kit's MIM model can't be read")
    values = []
    for relative, names in ((KIT_CAPACITANCE, ("camimc", "cpmimc")), (KIT_DIMENSIONS, ("m3_dw",))):
        path = Path(pdk_root) / relative
        if not path.is_file():
            raise MeasurementError("%s is missing" % path)
        text = path.read_text()
        values.extend(kit_value(text, name, path) for name in names)
    camimc, cpmimc, m3_dw = values
    # camimc is per um^2 and cpmimc per um, while m3_dw is in metres
    return Kit(camimc, cpmimc, m3_dw * 1e6)


def read_banks(schematic_text):
    """Return each cap_bank instance of the section with its top and bottom nets."""
    banks = []
    for line in logical_lines(schematic_text):
        tokens = line.split()
        if tokens[-1:] == ["cap_bank"] and tokens[0][0] in "Xx":
            if len(tokens) != 10:
                raise MeasurementError("%s has %d nodes, not the bank's 8" % (tokens[0], len(tokens) - 2))
            banks.append({"name": tokens[0].lower(), "top": tokens[1].lower(), "bottom": tokens[2].lower()})
    if len(banks) != 4:
        raise MeasurementError("the section's schematic holds %d cap_bank instances, not 4" % len(banks))
    return banks


def read_netlist(text):
    """Return the coupling capacitors and MIM devices of an extracted netlist."""
    couplings = {}
    mims = []
    for line in logical_lines(text):
        tokens = line.split()
        first = tokens[0][0].upper()
        if first == "C":
            if len(tokens) < 4:
                raise MeasurementError("unreadable capacitor line: %s" % line)
            pair = frozenset((tokens[1].lower(), tokens[2].lower()))
            couplings[pair] = couplings.get(pair, 0.0) + number(tokens[3])
        elif first == "X" and MIM in tokens:
            position = tokens.index(MIM)
            if position != 3:
                raise MeasurementError("a MIM device without two plates: %s" % line)
            values = dict(token.lower().split("=", 1) for token in tokens[4:] if "=" in token)
            if "w" not in values or "l" not in values:
                raise MeasurementError("a MIM device without w and l: %s" % line)
            if any(key in values for key in ("m", "mf", "mult")):
                raise MeasurementError("a MIM device with a multiplier: %s" % line)
            mims.append((tokens[1].lower(), tokens[2].lower(), number(values["w"]), number(values["l"])))
    if not mims:
        raise MeasurementError("the netlist holds no %s device" % MIM)
    return couplings, mims


def group_net(bank, group):
    """Return the net of a group's top plates: the summing node, or a bit's switched plates."""
    return bank["top"] if group == "fixed" else "%s_u%d" % (bank["name"], group)


def measure_bank(bank, couplings, mims, kit):
    """Return the units, MIM and parasitic capacitance of each of the bank's groups."""
    nets = {net for pair in couplings for net in pair} | {net for mim in mims for net in mim[:2]}
    groups = {}
    for group in GROUPS:
        top = group_net(bank, group)
        for net in (top, bank["bottom"]):
            if net not in nets:
                raise MeasurementError("bank %s: net %s is absent from the netlist" % (bank["name"], net))
        devices = [mim for mim in mims if mim[0] == top and mim[1] == bank["bottom"]]
        if not devices:
            raise MeasurementError("bank %s: no MIM unit from %s to %s" % (bank["name"], top, bank["bottom"]))
        groups[group] = {
            "units": len(devices),
            "mim": sum(kit.capacitance(w, l) for _, _, w, l in devices),
            "parasitic": couplings.get(frozenset((top, bank["bottom"])), 0.0),
        }
    return groups


def at_code(groups, code):
    """Return the MIM and parasitic capacitance at a code, with each set bit's plates on the summing node."""
    included = ["fixed"] + [bit for bit in range(5) if code >> bit & 1]
    return (sum(groups[group]["mim"] for group in included),
            sum(groups[group]["parasitic"] for group in included))


def measure(netlist_text, schematic_text, kit):
    """Return every bank's groups, keyed by the bank's instance name."""
    couplings, mims = read_netlist(netlist_text)
    return {bank["name"]: dict(bank, groups=measure_bank(bank, couplings, mims, kit))
            for bank in read_banks(schematic_text)}


def read_opamp_capacitors(schematic_text):
    """Return the MIM capacitors of the op-amp's schematic with their plates and sides."""
    capacitors = []
    inside = False
    for line in logical_lines(schematic_text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == "opamp"
            continue
        if tokens[0].lower() == ".ends":
            inside = False
            continue
        if inside and tokens[0][0] in "Xx" and MIM in tokens:
            if tokens.index(MIM) != 3:
                raise MeasurementError("a MIM capacitor without two plates: %s" % line)
            values = dict(token.lower().split("=", 1) for token in tokens[4:] if "=" in token)
            if "w" not in values or "l" not in values:
                raise MeasurementError("a MIM capacitor without w and l: %s" % line)
            capacitors.append({"name": tokens[0].upper(), "top": tokens[1].lower(), "bottom": tokens[2].lower(),
                               "w": number(values["w"]), "l": number(values["l"])})
    if not capacitors:
        raise MeasurementError("the op-amp's schematic holds no %s in a subcircuit opamp" % MIM)
    return capacitors


def measure_opamp(netlist_text, schematic_text, kit):
    """Return each op-amp capacitor with its MIM and parasitic plate-to-plate capacitance."""
    couplings, mims = read_netlist(netlist_text)
    capacitors = read_opamp_capacitors(schematic_text)
    for capacitor in capacitors:
        plates = (capacitor["top"], capacitor["bottom"])
        devices = [mim for mim in mims if mim[:2] == plates]
        if len(devices) != 1:
            raise MeasurementError("%s: %d MIM devices from %s to %s in the extraction, not 1"
                                   % (capacitor["name"], len(devices), *plates))
        _, _, w, l = devices[0]
        if abs(w - capacitor["w"]) > 0.01 or abs(l - capacitor["l"]) > 0.01:
            raise MeasurementError("%s is drawn %g by %g um, while the schematic gives %g by %g"
                                   % (capacitor["name"], w, l, capacitor["w"], capacitor["l"]))
        capacitor["mim"] = kit.capacitance(w, l)
        capacitor["parasitic"] = couplings.get(frozenset(plates), 0.0)
    return capacitors


def report_opamp(capacitors):
    """Print each op-amp capacitor's parasitic against its MIM capacitance, and return the worst ratio in percent."""
    worst = 0.0
    print("op-amp capacitors")
    print("  %-9s %-9s %-9s %10s %14s %8s" % ("capacitor", "top", "bottom", "mim_fF", "parasitic_fF", "ratio_%"))
    for capacitor in capacitors:
        ratio = 100 * capacitor["parasitic"] / capacitor["mim"]
        worst = max(worst, ratio)
        print("  %-9s %-9s %-9s %10.1f %14.3f %8.3f" % (capacitor["name"], capacitor["top"], capacitor["bottom"],
                                                      capacitor["mim"] * 1e15, capacitor["parasitic"] * 1e15, ratio))
    print("worst op-amp parasitic over MIM: %.3f %%" % worst)
    return worst


def report(banks):
    """Print each bank's groups and codes, and return the worst ratio in percent."""
    worst = 0.0
    for bank in banks.values():
        groups = bank["groups"]
        print("bank %s, %s to %s" % (bank["name"], bank["top"], bank["bottom"]))
        print("  %-8s %5s %10s %14s %8s" % ("group", "units", "mim_fF", "parasitic_fF", "ratio_%"))
        for group in GROUPS:
            values = groups[group]
            label = group if group == "fixed" else "bit %d" % group
            print("  %-8s %5d %10.1f %14.3f %8.3f" % (label, values["units"], values["mim"] * 1e15,
                                                     values["parasitic"] * 1e15, 100 * values["parasitic"] / values["mim"]))
        for code in CODES:
            mim, parasitic = at_code(groups, code)
            ratio = 100 * parasitic / mim
            worst = max(worst, ratio)
            print("  %-8s %5s %10.1f %14.3f %8.3f" % ("code %d" % code, "", mim * 1e15, parasitic * 1e15, ratio))

    # compare the banks at each code
    for code in CODES:
        parasitics = [at_code(bank["groups"], code)[1] for bank in banks.values()]
        print("code %d: parasitic %.3f to %.3f fF across the banks" % (code, min(parasitics) * 1e15, max(parasitics) * 1e15))
    print("worst parasitic over MIM: %.3f %%" % worst)
    return worst


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m robiq.plates",
                                     description="Print the plate-to-plate parasitic of section A2's banks and of the "
                                                 "op-amp's capacitors against their MIM capacitance.")
    parser.add_argument("netlist", nargs="?", default=str(EXTRACTED), help="extracted section (default: %(default)s)")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="section schematic that names the banks")
    parser.add_argument("--opamp", default=str(OPAMP_EXTRACTED), help="extracted op-amp (default: %(default)s)")
    parser.add_argument("--opamp-schematic", default=str(OPAMP_SCHEMATIC), help="op-amp schematic that names its capacitors")
    parser.add_argument("--max-percent", type=float,
                        help="fail when a bank's or an op-amp capacitor's parasitic exceeds this share of its MIM capacitance")
    options = parser.parse_args(arguments)
    try:
        for path in (options.netlist, options.schematic, options.opamp, options.opamp_schematic):
            if not os.path.isfile(path):
                raise MeasurementError("%s is missing (make layout writes the extraction)" % path)
        kit = read_kit()
        print("plates: reading %s" % options.netlist, flush=True)
        banks = measure(Path(options.netlist).read_text(), Path(options.schematic).read_text(), kit)
        worst = report(banks)
        print("plates: reading %s" % options.opamp, flush=True)
        capacitors = measure_opamp(Path(options.opamp).read_text(), Path(options.opamp_schematic).read_text(), kit)
        worst = max(worst, report_opamp(capacitors))
    except MeasurementError as error:
        print("plates: %s" % error, file=sys.stderr)
        return 1
    if options.max_percent is not None and worst > options.max_percent:
        print("plates: %.3f %% exceeds %.3g %%" % (worst, options.max_percent), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
