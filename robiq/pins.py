"""Pin figures of the macro on transistors"""

import re
import sys
import time
import tomllib

import numpy as np

from flow import gates

from . import crossings, linearity, post, recorded, response, trim, trim_target
from .errors import MeasurementError
from .recorded import cell, outcome

ROOT = recorded.ROOT
BUILD = ROOT / "build" / "pins"
CONFIG = BUILD / "robiq.toml"
REPORT = ROOT / "doc" / "pins.md"
ROUTED = gates.NETLIST

SIGN_OFF_CORNERS = ("tt", "slow", "fast")
CORNERS = SIGN_OFF_CORNERS + tuple(crossing[0] for crossing in crossings.CROSSINGS)

# Trim pins at the code that the search finds at tt, wherever a code is forced
FORCED_CODE = 15

# vcm pin
VCM_SHARE = 0.4
VCM_CURRENTS = (-2e-6, -1e-6, 0.0, 1e-6, 2e-6)
VCM_MOVE = 0.01

# iref pin
IREF = 10e-6
MIRROR_OUTPUTS = 8

# Trim pin thresholds, bisected by count
# The off side bisects from 0 V to vdd. The on side bisects from the highest
# level that reads as off to vdd, since no such level reads as on.
THRESHOLD_BITS = (4, 0)
OFF_STEPS = 4
ON_STEPS = 4
FC_TOLERANCE_PCT = 0.1
BW_TOLERANCE_PCT = 0.1
GAIN_TOLERANCE_DB = 0.05
IRR_TOLERANCE_DB = 0.1

# Logic ports and their input sweep
LOGIC_PORTS = ("clk", "rst_n", "test")
LOGIC_STEP = 1e-3
LOGIC_MARGIN = 0.1

# Resistors across each output pair, largest first
LOADS_OHM = (10e3, 5e3, 2e3, 1e3)
LOAD_GAIN_DB = 0.1
LOAD_FC_PCT = 0.5
LOAD_BW_PCT = 1.0
LOAD_IRR_DB = 0.5

# Tone at the least load
# The slowest pole decays with a time constant of about 0.42 us, so 3 us
# leaves the start-up of the tone about 60 dB down.
TONE_MV = 1000
TONE_HZ = 2e6
TONE_SETTLE = 3e-6
TONE_WINDOW = 2e-6
TONE_STEP = 2e-9
TONE_GAIN_DB = 0.1

# Runs at once, each one ngspice thread
WORKERS = 2

PINS_OUT = ("outip", "outin", "outqp", "outqn")


# measurement

def line_fit(x, y):
    """Return the slope and intercept of a least-squares line, refusing too few or repeated points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise MeasurementError("a line needs at least two points of x and y")
    if np.ptp(x) <= 0:
        raise MeasurementError("the points share one x")
    if not np.all(np.isfinite(y)):
        raise MeasurementError("a point holds NaN or an infinite value")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def pin_drive(currents, voltages, share=VCM_MOVE):
    """Return a pin's voltage with no load, its DC output resistance and the current that moves it by share.

    currents flow into the pin. A pin that rises with current into it has a positive resistance.
    """
    currents = np.asarray(currents, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if not np.any(currents == 0):
        raise MeasurementError("the sweep holds no point without load")
    resistance, _ = line_fit(currents, voltages)
    if resistance <= 0:
        raise MeasurementError("the pin falls with current into it (%.3g ohm), so the current's sign is wrong" % resistance)
    unloaded = float(voltages[np.nonzero(currents == 0)[0][0]])
    return {
        "voltage": unloaded,
        "resistance": resistance,
        "current": share * unloaded / resistance,
    }


def mirror_errors(outputs, reference):
    """Return each output's error in percent against the reference current."""
    if reference <= 0:
        raise MeasurementError("the reference current is %g A, not positive" % reference)
    outputs = np.abs(np.asarray(outputs, dtype=float))
    if outputs.size == 0 or np.any(outputs <= 0):
        raise MeasurementError("a mirror output carries no current")
    return 100 * (outputs / reference - 1)


def input_levels(inputs, outputs, supply, margin=LOGIC_MARGIN):
    """Return VIL and VIH of a gate from a DC sweep of its input.

    VIL is the highest input for which the output is still within margin times
    the supply of its level at the lowest input, and VIH the lowest input for
    which it is within that of its level at the highest input. Each is
    interpolated between sweep points.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 3:
        raise MeasurementError("the sweep needs at least 3 points of input and output")
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("the input sweep must rise")
    low, high = outputs[0], outputs[-1]
    if abs(high - low) < 0.5 * supply:
        raise MeasurementError("the output moves by only %.3g V over the sweep" % (high - low))
    band = margin * supply

    def edge(order, level):
        # walk from one end to the first point outside the band
        away = np.nonzero(np.abs(outputs[order] - level) > band)[0]
        if away.size == 0 or away[0] == 0:
            raise MeasurementError("the output never leaves its end level by %.3g V" % band)
        inside, outside = order[away[0] - 1], order[away[0]]
        target = level + np.sign(outputs[outside] - level) * band
        fraction = (target - outputs[inside]) / (outputs[outside] - outputs[inside])
        return float(inputs[inside] + fraction * (inputs[outside] - inputs[inside]))

    vil = edge(np.arange(inputs.size), low)
    vih = edge(np.arange(inputs.size)[::-1], high)
    if vil > vih:
        raise MeasurementError("VIL %.3f V lies above VIH %.3f V" % (vil, vih))
    return vil, vih


def positive_figures(run, centre=TONE_HZ):
    """Return fc, the bandwidth and the gain at +centre of the run with Q at -90 degrees."""
    run.check_input(+1)
    low, high = response.band_edges(run.frequency, run.gain())
    return {
        "fc_mhz": (low + high) / 2 / 1e6,
        "bw_mhz": (high - low) / 1e6,
        "gain_db": response.interpolate_db(run.frequency, run.gain(), centre),
    }


def reads_as(figures, reference):
    """Return whether a run's fc, bandwidth and gain at +2 MHz match a reference run's within the tolerances."""
    return (100 * abs(figures["fc_mhz"] / reference["fc_mhz"] - 1) <= FC_TOLERANCE_PCT
            and 100 * abs(figures["bw_mhz"] / reference["bw_mhz"] - 1) <= BW_TOLERANCE_PCT
            and abs(figures["gain_db"] - reference["gain_db"]) <= GAIN_TOLERANCE_DB)


def bisect_level(reads, low, high, steps):
    """Return the bracket (below, above) that a bisection by count leaves around a threshold.

    reads(level) is True on the side of low and False on the side of high. Each
    end must read as its side, and each of steps steps halves the bracket.
    """
    if steps < 1:
        raise MeasurementError("a bisection needs at least one step")
    if not reads(low):
        raise MeasurementError("level %.4g V does not read as its own end" % low)
    if reads(high):
        raise MeasurementError("level %.4g V reads as the other end" % high)
    for _ in range(steps):
        middle = (low + high) / 2
        if reads(middle):
            low = middle
        else:
            high = middle
    return low, high


def load_holds(figures, reference):
    """Return whether a loaded run keeps the unloaded run's gain, fc, bandwidth and image rejection."""
    return (abs(figures["gain_db"] - reference["gain_db"]) <= LOAD_GAIN_DB
            and 100 * abs(figures["fc_mhz"] / reference["fc_mhz"] - 1) <= LOAD_FC_PCT
            and 100 * abs(figures["bw_mhz"] / reference["bw_mhz"] - 1) <= LOAD_BW_PCT
            and abs(figures["irr_db"] - reference["irr_db"]) <= LOAD_IRR_DB)


def least_load(loads, held):
    """Return the least resistance that holds, with every larger one holding too.

    loads and held pair each resistance with whether it holds. Returns None
    when the largest does not hold.
    """
    if len(loads) != len(held) or not loads:
        raise MeasurementError("each load needs one outcome")
    least = None
    for load, holds in sorted(zip(loads, held), reverse=True):
        if not holds:
            break
        least = load
    return least


# routed netlist

def input_buffers(netlist_text=None, outputs=None):
    """Return, for each logic port, its input cell, the cell's input pin, the net it drives and that net's loads.

    Each entry is (cell, instance, pin, net, loads), where loads lists (cell, instance, pin).
    """
    if netlist_text is None:
        if not ROUTED.is_file():
            raise MeasurementError("%s is missing (run make all)" % ROUTED)
        netlist_text = ROUTED.read_text()
    try:
        netlist = gates.parse_netlist(netlist_text)
        cells = sorted({cell for cell, _, _ in netlist.instances})
        if outputs is None:
            outputs = gates.cell_outputs(gates.KIT_VERILOG.read_text(), cells)
    except (gates.GateError, OSError) as error:
        raise MeasurementError("the routed netlist can't be read: %s" % error) from None
    nodes = gates.NodeMap(netlist)
    found = {}
    for port in LOGIC_PORTS:
        if netlist.directions.get(port) != "input":
            raise MeasurementError("the routed netlist has no input port %s" % port)
        drivers = [(cell, name, pin, connected) for cell, name, connected in netlist.instances
                   for pin, net in connected.items()
                   if net is not None and pin not in outputs[cell] and nodes.find(net) == nodes.find(port)]
        if len(drivers) != 1:
            raise MeasurementError("port %s enters %d cells, not 1" % (port, len(drivers)))
        cell, name, pin, connected = drivers[0]
        driven = [net for out, net in connected.items() if out in outputs[cell] and net is not None]
        if len(driven) != 1:
            raise MeasurementError("%s (%s) drives %d nets, not 1" % (name, cell, len(driven)))
        loads = [(load_cell, load_instance, load_pin) for load_cell, load_instance, load_connected in netlist.instances
                 for load_pin, net in load_connected.items()
                 if net is not None and load_pin not in outputs[load_cell] and nodes.find(net) == nodes.find(driven[0])]
        if not loads:
            raise MeasurementError("%s (%s) drives no cell" % (name, cell))
        found[port] = (cell, name, pin, driven[0], loads)
    return found


def cell_line(instance, cell, pins, outputs, connect):
    """Return one kit cell instance, supply pins on the rails, the named pins connected and other inputs at vss."""
    fields = ["X" + instance]
    for pin in pins:
        if pin in gates.SUPPLY_PINS:
            fields.append(gates.SUPPLY_PINS[pin])
        elif pin in connect:
            fields.append(connect[pin])
        elif pin in outputs:
            fields.append("open_%s_%s" % (instance, pin.lower()))
        else:
            fields.append("vss")
    fields.append(cell)
    return " ".join(fields)


def logic_deck_body(buffers, kit_text):
    """Return each port's input cell with its loads, all driven from one swept source."""
    cells = sorted({entry[0] for entry in buffers.values()} | {load[0] for entry in buffers.values() for load in entry[4]})
    try:
        pins = gates.cell_pins(kit_text, cells)
        outputs = gates.cell_outputs(gates.KIT_VERILOG.read_text(), cells)
    except (gates.GateError, OSError) as error:
        raise MeasurementError("the kit's cells can't be read: %s" % error) from None
    lines = [
        "* supply and swept input",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VIN in 0 0",
    ]
    for port, (cell, name, pin, _, loads) in buffers.items():
        lines += ["", "* %s enters %s of %s, which drives %d input pin%s" % (port, pin, name, len(loads),
                                                                               "" if len(loads) == 1 else "s")]
        output = [out for out in pins[cell] if out in outputs[cell]]
        lines.append(cell_line("in_%s" % port, cell, pins[cell], outputs[cell], {pin: "in", output[0]: "out_%s" % port}))
        for index, (load_cell, _, load_pin) in enumerate(loads):
            lines.append(cell_line("load_%s_%d" % (port, index), load_cell, pins[load_cell], outputs[load_cell],
                                   {load_pin: "out_%s" % port}))
    return "\n".join(lines)


# decks

def parameter(name):
    return trim_target.parameter(name)


def forced_sources(code, levels=None):
    """Return the tester's idle sources with a code on the trim pins, some pins at given levels."""
    text = trim.tester(code)
    for bit, level in (levels or {}).items():
        line = re.compile(r"^VT%d st%d 0 \S+$" % (bit, bit), re.MULTILINE)
        if len(line.findall(text)) != 1:
            raise MeasurementError("the tester has no single source on trim%d" % bit)
        text = line.sub("VT%d st%d 0 %.6g" % (bit, bit, level), text)
    return text


def output_load(resistance):
    """Return a resistor across each output pair, or nothing for no load."""
    if resistance is None:
        return "* no output load"
    return "\n".join((
        "* resistor across each output pair",
        "RLI outip outin %g" % resistance,
        "RLQ outqp outqn %g" % resistance,
    ))


def quadrature_ac(folder, sources, q_phase, name):
    """Run one quadrature AC run with the given tester and load lines."""
    body = "\n\n".join((trim.supply_and_inputs(q_phase), sources))
    trim.run_deck(folder, name, trim.deck("robiq quadrature AC", body, trim.quadrature_control(trim.SWEEP, "%s.raw" % name)))


def response_with(folder, sources, prefix):
    """Run both quadrature AC runs and return their figures."""
    quadrature_ac(folder, sources, -90, "%s_minus90" % prefix)
    quadrature_ac(folder, sources, 90, "%s_plus90" % prefix)
    return response.trim_ac_figures(*post.read_runs(folder, prefix))


def mirror_deck(text):
    """Return the search deck with an ammeter between each filter bias pin and its load."""
    changed = text
    for index in range(1, MIRROR_OUTPUTS + 1):
        pattern = re.compile(r"^(XLB%d) ib%d ib%d (vdd vdd .*)$" % (index, index, index), re.MULTILINE)
        if len(pattern.findall(changed)) != 1:
            raise MeasurementError("the search deck has no single load on ib%d" % index)
        changed = pattern.sub(lambda match, index=index: "VM%d ib%d lb%d 0\n%s lb%d lb%d %s" % (
            index, index, index, match.group(1), index, index, match.group(2)), changed)
    return changed


# benches

def bias_figures(folder):
    """Load vcm with small currents in the whole macro, and read iref and the bias mirror."""
    supply = parameter("vdd")

    # sweep a current into vcm with the trim pins at a code
    lines = [
        trim.SUPPLY,
        "VCMB cmb 0 {0.4*vdd}",
        "VIP srcip cmb 0",
        "VIN srcin cmb 0",
        "VQP srcqp cmb 0",
        "VQN srcqn cmb 0",
        "",
        "* current into the vcm pin",
        "IVCM 0 vcm dc 0",
        "",
        trim.tester(FORCED_CODE),
    ]
    step = VCM_CURRENTS[1] - VCM_CURRENTS[0]
    saved = "v(vcm) v(iref) " + " ".join("v(%s)" % pin for pin in PINS_OUT)
    control = """
save {saved}
dc IVCM {start} {stop} {step}
write vcm.raw {saved}
""".format(saved=saved, start="%gu" % (VCM_CURRENTS[0] * 1e6), stop="%gu" % (VCM_CURRENTS[-1] * 1e6),
           step="%gu" % (step * 1e6))
    trim.run_deck(folder, "vcm", trim.deck("robiq vcm pin drive", "\n".join(lines), control))
    plot = post.read_plot(folder, "vcm.raw", "v(vcm)", "v(iref)")
    currents = plot.real(plot.names[0])
    if not np.allclose(currents, VCM_CURRENTS, atol=1e-12):
        raise MeasurementError("the vcm sweep ran at %s A, not %s A" % (currents, VCM_CURRENTS))
    drive = pin_drive(currents, plot.real("v(vcm)"))
    common = np.mean([plot.real("v(%s)" % pin) for pin in PINS_OUT], axis=0)
    follow, _ = line_fit(currents, common)
    unloaded = int(np.nonzero(currents == 0)[0][0])

    # read the mirror outputs in the search deck
    sources = "\n".join((
        trim.SUPPLY,
        "",
        "* tester idle",
        "VCLK sclk 0 0",
        "VRST srst 0 0",
        "VTEST stest 0 0",
    ))
    ammeters = " ".join("i(vm%d)" % index for index in range(1, MIRROR_OUTPUTS + 1))
    control = """
op
print v(iref) {ammeters}
""".format(ammeters=ammeters)
    text = mirror_deck(trim.deck("robiq bias mirror", sources, control, "trim_loop.sp"))
    output = trim.run_deck(folder, "mirror", text)
    currents = []
    for index in range(1, MIRROR_OUTPUTS + 1):
        found = re.findall(r"^i\(vm%d\)\s*=\s*(\S+)\s*$" % index, output, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError("the mirror run printed %d currents of vm%d" % (len(found), index))
        currents.append(float(found[0]))
    errors = mirror_errors(currents, IREF)
    return {
        "vcm_v": drive["voltage"],
        "vcm_error_mv": 1e3 * (drive["voltage"] - VCM_SHARE * supply),
        "vcm_rout_kohm": drive["resistance"] / 1e3,
        "vcm_move_ua": drive["current"] * 1e6,
        "out_cm_move_mv": 1e3 * follow * drive["current"],
        "out_cm_v": float(common[unloaded]),
        "iref_v": float(plot.real("v(iref)")[unloaded]),
        "mirror_error_pct": float(errors[np.argmax(np.abs(errors))]),
        "mirror_mean_pct": float(np.mean(errors)),
    }


def logic_pins(folder):
    """Sweep each logic port's input cell on transistors with its routed loads."""
    supply = parameter("vdd")
    buffers = input_buffers()
    if not trim.STANDARD_CELLS.is_file():
        raise MeasurementError("%s is missing" % trim.STANDARD_CELLS)
    body = logic_deck_body(buffers, trim.STANDARD_CELLS.read_text())
    saved = "v(in) " + " ".join("v(out_%s)" % port for port in LOGIC_PORTS)
    control = """
save {saved}
dc VIN 0 {stop} {step}
write logic.raw {saved}
""".format(saved=saved, stop="%.6g" % supply, step="%g" % LOGIC_STEP)
    header = trim.environment_file("SIGNOFF_HEADER")
    text = "\n".join((
        "robiq logic port input cells",
        ".include %s" % header,
        trim.standard_cells(body),
        body,
        ".control",
        control.strip(),
        ".endc",
        ".end",
        "",
    ))
    trim.run_deck(folder, "logic", text)
    plot = post.read_plot(folder, "logic.raw", "v(in)")
    figures = {}
    for port in LOGIC_PORTS:
        vil, vih = input_levels(plot.real("v(in)"), plot.real("v(out_%s)" % port), supply)
        figures["%s_vil_v" % port] = vil
        figures["%s_vih_v" % port] = vih
    return figures


class LevelRuns:
    """Quadrature AC runs at the forced code with trim pins at given levels, each run once."""

    def __init__(self, folder, supply):
        self.folder = folder
        self.supply = supply
        self.plus = {}
        self.minus = {}

    def levels(self, bit, level):
        code_levels = {index: self.supply if FORCED_CODE >> index & 1 else 0.0 for index in range(5)}
        code_levels[bit] = level
        return tuple(round(code_levels[index], 9) for index in range(5))

    def name(self, levels):
        return "trim_" + "_".join("%04d" % round(1000 * level) for level in levels)

    def positive(self, bit, level):
        """Return fc, bandwidth and gain from the run with Q at -90 degrees."""
        levels = self.levels(bit, level)
        if levels not in self.plus:
            name = self.name(levels)
            quadrature_ac(self.folder, forced_sources(FORCED_CODE, {bit: level}), -90, "%s_minus90" % name)
            self.plus[levels] = positive_figures(post.read_run(self.folder, "%s_minus90.raw" % name))
            figures = self.plus[levels]
            print("trim%d at %.4f V: fc %.4f MHz, bandwidth %.4f MHz, gain %.4f dB" % (
                bit, level, figures["fc_mhz"], figures["bw_mhz"], figures["gain_db"]), flush=True)
        return self.plus[levels]

    def both(self, bit, level):
        """Return the trim_ac figures from both runs."""
        levels = self.levels(bit, level)
        self.positive(bit, level)
        if levels not in self.minus:
            name = self.name(levels)
            quadrature_ac(self.folder, forced_sources(FORCED_CODE, {bit: level}), 90, "%s_plus90" % name)
            self.minus[levels] = response.trim_ac_figures(*post.read_runs(self.folder, name))
            print("trim%d at %.4f V: image rejection %.3f dB" % (bit, level, self.minus[levels]["irr_db"]), flush=True)
        return self.minus[levels]

    def count(self):
        return len(self.plus) + len(self.minus)


def threshold_figures(folder, supply):
    """Bisect the highest level that reads as off and the lowest that reads as on, for each tested trim pin."""
    runs = LevelRuns(folder, supply)
    figures = {}
    for bit in THRESHOLD_BITS:
        off, on = runs.both(bit, 0.0), runs.both(bit, supply)
        if reads_as(off, on) or reads_as(on, off):
            raise MeasurementError("trim%d reads the same at 0 V and at vdd" % bit)

        # bisect the off side, then the on side above it
        off_low, off_high = bisect_level(lambda level: reads_as(runs.positive(bit, level), off), 0.0, supply, OFF_STEPS)
        on_low, on_high = bisect_level(lambda level: not reads_as(runs.positive(bit, level), on), off_low, supply, ON_STEPS)

        # read the image rejection at each level found
        at_off, at_on = runs.both(bit, off_low), runs.both(bit, on_high)
        figures.update({
            "trim%d_off_v" % bit: off_low,
            "trim%d_off_above_v" % bit: off_high,
            "trim%d_on_v" % bit: on_high,
            "trim%d_on_below_v" % bit: on_low,
            "trim%d_fc_off_mhz" % bit: off["fc_mhz"],
            "trim%d_fc_on_mhz" % bit: on["fc_mhz"],
            "trim%d_irr_off_db" % bit: off["irr_db"],
            "trim%d_irr_on_db" % bit: on["irr_db"],
            "trim%d_off_irr_error_db" % bit: at_off["irr_db"] - off["irr_db"],
            "trim%d_on_irr_error_db" % bit: at_on["irr_db"] - on["irr_db"],
        })
    figures["threshold_runs"] = runs.count()
    return figures


def static_pins(folder):
    """Read vcm, iref and the bias mirror, then the trim pins' thresholds, all at the forced code."""
    supply = parameter("vdd")
    figures = bias_figures(folder)
    figures.update(threshold_figures(folder, supply))
    return figures


def load_name(resistance):
    return "load_none" if resistance is None else "load_%gk" % (resistance / 1e3)


def run_tone(folder, code, resistance):
    """Run one large quadrature tone at a code with an output load and return its input level and gain."""
    control = """
save {saved}
tran {step} {stop} 0 {step}
let xi = v(inip) - v(inin)
let xq = v(inqp) - v(inqn)
let yi = v(outip) - v(outin)
let yq = v(outqp) - v(outqn)
write tones.raw xi xq yi yq
""".format(saved=" ".join("v(%s)" % node for node in linearity.PINS_IN + PINS_OUT), step="%gn" % (TONE_STEP * 1e9),
           stop="%gu" % ((TONE_SETTLE + TONE_WINDOW + 0.1e-6) * 1e6))
    body = "\n\n".join((trim.SUPPLY, linearity.tone_sources([TONE_HZ], TONE_MV), trim.tester(code), output_load(resistance)))
    trim.run_deck(folder, "tone_%s" % load_name(resistance), trim.deck("robiq tone with an output load", body, control))
    time_points, x, y = linearity.read_tones(folder)
    return linearity.single_tone_figures(time_points, x, y, TONE_SETTLE, TONE_SETTLE + TONE_WINDOW, TONE_HZ)


def output_loads(folder):
    """Search, then find the least output load that holds the AC figures and a large tone."""
    code = trim.search(folder)
    reference = response_with(folder, forced_sources(code), load_name(None))
    figures = {"code": code}
    for key, value in reference.items():
        figures["%s_%s" % (load_name(None), key)] = value

    # walk down the loads to the first that does not hold
    held = []
    for resistance in LOADS_OHM:
        loaded = response_with(folder, forced_sources(code) + "\n\n" + output_load(resistance), load_name(resistance))
        for key, value in loaded.items():
            figures["%s_%s" % (load_name(resistance), key)] = value
        held.append(load_holds(loaded, reference))
        print("%s: gain %.3f dB, fc %.4f MHz, bandwidth %.4f MHz, image rejection %.2f dB, %s" % (
            load_name(resistance), loaded["gain_db"], loaded["fc_mhz"], loaded["bw_mhz"], loaded["irr_db"],
            "holds" if held[-1] else "does not hold"), flush=True)
        if not held[-1]:
            break
    ac_least = least_load(LOADS_OHM[:len(held)], held)
    if ac_least is None:
        raise MeasurementError("the largest load, %g ohm, does not hold the AC figures" % LOADS_OHM[0])
    figures["ac_least_kohm"] = ac_least / 1e3

    # run the tone from that load up until its gain holds
    least = None
    for resistance in sorted(load for load in LOADS_OHM if load >= ac_least):
        tone = run_tone(folder, code, resistance)
        error = tone["gain_db"] - figures["%s_gain_db" % load_name(resistance)]
        figures["%s_tone_input_mv" % load_name(resistance)] = tone["input_mv"]
        figures["%s_tone_gain_db" % load_name(resistance)] = tone["gain_db"]
        figures["%s_tone_error_db" % load_name(resistance)] = error
        print("%s: tone gain %.3f dB, %+.3f dB from the AC gain" % (load_name(resistance), tone["gain_db"], error), flush=True)
        if abs(error) <= TONE_GAIN_DB:
            least = resistance
            break
    if least is None:
        raise MeasurementError("no load up to %g ohm holds the %g mV tone within %g dB" % (LOADS_OHM[0], TONE_MV, TONE_GAIN_DB))
    figures["least_kohm"] = least / 1e3
    figures["tone_error_db"] = figures["%s_tone_error_db" % load_name(least)]
    return figures


BENCHES = {"static_pins": static_pins, "logic_pins": logic_pins, "output_loads": output_loads}


# record

def write_config():
    """Write the sign-off configuration with the crossings and the record's benches added."""
    cells = ", ".join('"%s"' % cell for cell in trim_target.trim_cells())
    blocks = crossings.corner_blocks()
    for name in BENCHES:
        block = [
            "[[bench]]",
            'name = "%s"' % name,
            'command = "python3 -m robiq.pins %s"' % name,
        ]
        # the logic bench runs kit cells alone, so it lists no project cell
        if name != "logic_pins":
            block.append("cell = [%s]" % cells)
        blocks.append(block)
    recorded.write_config(CONFIG, "robiq/pins.py: the sign-off configuration with the crossings and the pins record's benches added.",
                          blocks)


def corner_table():
    """Return each corner as (name, process, supply, temperature, resistors, capacitors)."""
    with open(ROOT / "signoff" / "robiq.limits.toml", "rb") as stream:
        limits = tomllib.load(stream)
    rows = []
    for name in SIGN_OFF_CORNERS:
        found = [row for row in limits.get("corner", []) if row.get("name") == name]
        if len(found) != 1:
            raise MeasurementError("the limits have no single corner %s" % name)
        row = found[0]
        rows.append((name, row["process"], row["vdd"], row["temp"], row.get("res", "typical"), row.get("cap", "typical")))
    return rows + list(crossings.CROSSINGS)


def run_cell(job):
    return "%s at %s, %s" % (job.bench, job.corner, job.netlist or "not stated")


# Summary families: key, figure, bench, figure name, format, unit
FAMILIES = (
    ("vcm_v", "vcm with no load", "static_pins", "vcm_v", "%.4f", "V"),
    ("vcm_error_mv", "vcm less 0.4 vdd", "static_pins", "vcm_error_mv", "%+.3f", "mV"),
    ("vcm_rout_kohm", "vcm DC output resistance", "static_pins", "vcm_rout_kohm", "%.3f", "kohm"),
    ("vcm_move_ua", "Current into or out of vcm that moves it by 1 %", "static_pins", "vcm_move_ua", "%.3f", "uA"),
    ("out_cm_move_mv", "Output common-mode move at that current", "static_pins", "out_cm_move_mv", "%.3f", "mV"),
    ("iref_v", "iref pin voltage at 10 uA", "static_pins", "iref_v", "%.4f", "V"),
    ("mirror_error_pct", "Bias current error, worst of eight filter mirror outputs", "static_pins", "mirror_error_pct",
     "%+.3f", "%"),
    ("trim4_off_v", "trim4, highest level that reads as off", "static_pins", "trim4_off_v", "%.3f", "V"),
    ("trim4_on_v", "trim4, lowest level that reads as on", "static_pins", "trim4_on_v", "%.3f", "V"),
    ("trim0_off_v", "trim0, highest level that reads as off", "static_pins", "trim0_off_v", "%.3f", "V"),
    ("trim0_on_v", "trim0, lowest level that reads as on", "static_pins", "trim0_on_v", "%.3f", "V"),
) + tuple(
    ("%s_%s_v" % (port, level), "%s, %s" % (port, level.upper()), "logic_pins", "%s_%s_v" % (port, level), "%.3f", "V")
    for port in LOGIC_PORTS for level in ("vil", "vih")
) + (
    ("load_ac_least_kohm", "Least resistor across each output pair that holds the AC figures", "output_loads",
     "ac_least_kohm", "%g", "kohm"),
    ("load_least_kohm", "Least resistor across each output pair that holds the AC figures and the 1 V tone",
     "output_loads", "least_kohm", "%g", "kohm"),
    ("load_tone_error_db", "1 V tone's gain less the AC gain at that load", "output_loads", "tone_error_db", "%+.3f", "dB"),
)


def summary(jobs):
    """Return the summary rows as (key, figure, value, unit, run)."""
    rows = []
    for key, label, bench, name, form, unit in FAMILIES:
        for corner in CORNERS:
            job = jobs[(bench, corner)]
            if job.failure or name not in job.figures:
                value, run = "failed", "%s: %s" % (run_cell(job), job.failure or "no figure %s" % name)
            else:
                value, run = form % job.figures[name], run_cell(job)
            rows.append(("%s_%s" % (key, corner), "%s, %s" % (label, corner), value, unit, run))
    return rows


def threshold_status(job, bit):
    if job.failure:
        return job.failure
    moved = [abs(job.figures["trim%d_%s_irr_error_db" % (bit, side)]) for side in ("off", "on")]
    if max(moved) > IRR_TOLERANCE_DB:
        return "image rejection moved by more than %g dB at a level found" % IRR_TOLERANCE_DB
    return "measured, image rejection within %g dB at both levels" % IRR_TOLERANCE_DB


def load_rows(job):
    """Return the detail rows of one output_loads run, the unloaded one first."""
    rows = []
    for resistance in (None,) + LOADS_OHM:
        prefix = load_name(resistance)
        if job.failure:
            rows.append((prefix[len("load_"):], "", "", "", "", "", job.failure))
            continue
        if "%s_gain_db" % prefix not in job.figures:
            rows.append((prefix[len("load_"):], "", "", "", "", "", "not run, as a larger load does not hold"))
            continue
        figures = {key: job.figures["%s_%s" % (prefix, key)] for key in ("gain_db", "fc_mhz", "bw_mhz", "irr_db")}
        reference = {key: job.figures["%s_%s" % (load_name(None), key)] for key in figures}
        if resistance is None:
            verdict = "reference"
        else:
            verdict = "holds" if load_holds(figures, reference) else "does not hold"
        rows.append((prefix[len("load_"):], "%.3f" % figures["gain_db"], "%.4f" % figures["fc_mhz"], "%.4f" % figures["bw_mhz"],
                     "%.2f" % figures["irr_db"], "%+.3f" % (100 * (figures["fc_mhz"] / reference["fc_mhz"] - 1)), verdict))
    return rows


def write_report(jobs, minutes, path=REPORT):
    corners = corner_table()
    lines = [
        "# Pins record",
        "",
        "Generated by `make pins` (robiq/pins.py) from `signoff sim` runs without mismatch.",
        "Do not edit it by hand.",
        "",
        "Each run simulates the macro on transistors at one of the three sign-off corners or one of the crossings of",
        "`doc/crossings.md`, with section A2 extracted as in trim_ac, except logic_pins, which runs kit cells alone.",
        "The netlist column is the one that signoff printed for the run. Where a code is forced, the trim pins hold",
        "code %d (01111), the code that the search finds at tt, with the tester idle and the inputs at 0.4 vdd." % FORCED_CODE,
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
        "## Corners",
        "",
    ]
    lines += crossings.corners_table(corners, "Corner")
    supply = {row[0]: row[2] for row in corners}
    lines += [
        "",
        "## vcm pin drive",
        "",
        "A DC sweep drives %+g to %+g uA in %g uA steps into the vcm pin of the whole macro (bench static_pins)." %
        (VCM_CURRENTS[0] * 1e6, VCM_CURRENTS[-1] * 1e6, (VCM_CURRENTS[1] - VCM_CURRENTS[0]) * 1e6),
        "vcm is the value with no current, and the output resistance is the slope of a least-squares line through",
        "the sweep. The current for 1 % is 1 % of vcm over that resistance, in or out of the pin. The output common",
        "mode is the mean of the four output pins, and its move is the slope of its own line times that current.",
        "",
        "| Corner | Supply (V) | vcm (V) | vcm less 0.4 vdd (mV) | Output resistance (kohm) | Current for 1 % (uA) | Output common mode (V) | Its move at that current (mV) | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        job = jobs[("static_pins", corner)]
        lines.append("| %s | %g | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            corner, supply[corner], cell(job, "vcm_v", "%.4f"), cell(job, "vcm_error_mv", "%+.3f"),
            cell(job, "vcm_rout_kohm", "%.3f"), cell(job, "vcm_move_ua", "%.3f"), cell(job, "out_cm_v", "%.4f"),
            cell(job, "out_cm_move_mv", "%.3f"), job.netlist, outcome(job)))
    lines += [
        "",
        "## iref pin",
        "",
        "The iref pin's voltage is read in the same sweep with no current into vcm. The bias mirror is read in the search",
        "deck, where each of the filter's eight bias outputs runs through a 0 V source into the same kit PMOS diode that",
        "an op-amp has. The error is each output's current against the %g uA into iref. Without mismatch the eight" % (IREF * 1e6),
        "outputs agree. The replica's output runs inside the trim loop and is not read.",
        "",
        "| Corner | iref (V) | Worst output error (%) | Netlist | Status |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        job = jobs[("static_pins", corner)]
        lines.append("| %s | %s | %s | %s | %s |" % (
            corner, cell(job, "iref_v", "%.4f"), cell(job, "mirror_error_pct", "%+.3f"), job.netlist, outcome(job)))
    lines += [
        "",
        "## Trim pin thresholds",
        "",
        "One trim pin is held at a DC level while the others hold their bits of code %d. A level reads as off when" % FORCED_CODE,
        "the run with Q at -90 degrees gives fc within %g %%, the -3 dB bandwidth within %g %% and the gain at +2 MHz" %
        (FC_TOLERANCE_PCT, BW_TOLERANCE_PCT),
        "within %g dB, of those with the pin at 0 V. It reads as on when the same holds against the pin at vdd." % GAIN_TOLERANCE_DB,
        "The highest level that reads as off is bisected in %d steps from 0 V to vdd. The lowest level that reads as on" % OFF_STEPS,
        "is bisected in %d steps from that level to vdd, since a level that reads as off does not read as on." % ON_STEPS,
        "Each column of levels gives the one found and the next level tested beyond it, which does not read so. The run",
        "with Q at +90 degrees then gives the image rejection at both levels found, as its change from the pin's",
        "reference (bench static_pins).",
        "",
        "| Corner | Pin | fc at 0 V (MHz) | fc at vdd (MHz) | Highest off (V) | Next tested (V) | Lowest on (V) | Next tested (V) | Image rejection change at highest off (dB) | Image rejection change at lowest on (dB) | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        job = jobs[("static_pins", corner)]
        for bit in THRESHOLD_BITS:
            lines.append("| %s | trim%d | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
                corner, bit, cell(job, "trim%d_fc_off_mhz" % bit, "%.4f"), cell(job, "trim%d_fc_on_mhz" % bit, "%.4f"),
                cell(job, "trim%d_off_v" % bit, "%.3f"), cell(job, "trim%d_off_above_v" % bit, "%.3f"),
                cell(job, "trim%d_on_v" % bit, "%.3f"), cell(job, "trim%d_on_below_v" % bit, "%.3f"),
                cell(job, "trim%d_off_irr_error_db" % bit, "%+.3f"), cell(job, "trim%d_on_irr_error_db" % bit, "%+.3f"),
                job.netlist, threshold_status(job, bit)))
    lines += [
        "",
        "## Logic port thresholds",
        "",
        "In the routed netlist (`%s`) each logic port enters one kit cell, and that" % ROUTED.relative_to(ROOT),
        "cell drives the cells below. Each input cell runs on the kit's sky130_fd_sc_hd transistor netlist, loaded by",
        "the input pins of the cells it drives, instanced as those cells with their other inputs at vss. A DC sweep",
        "takes its input from 0 V to vdd in %g mV steps (bench logic_pins). VIL is the highest input for which the" % (LOGIC_STEP * 1e3),
        "output is still within %g %% of vdd of its level at 0 V, and VIH the lowest input for which it is within" % (100 * LOGIC_MARGIN),
        "%g %% of vdd of its level at vdd, each interpolated between steps. The simulated macro reads these ports" % (100 * LOGIC_MARGIN),
        "through bridges at 0.5 vdd (`cells/trim_logic.spice`), which model the logic and not its input cells.",
        "",
    ]
    try:
        buffers = input_buffers()
        lines += [
            "| Port | Input cell | Instance | Pin | Net driven | Loads |",
            "|---|---|---|---|---|---|",
        ]
        for port in LOGIC_PORTS:
            cell_name, instance, pin, net, loads = buffers[port]
            lines.append("| %s | %s | %s | %s | %s | %s |" % (
                port, cell_name, instance, pin, net, ", ".join("%s of %s (%s)" % (load_pin, load_instance, load_cell)
                                                               for load_cell, load_instance, load_pin in loads)))
    except MeasurementError as error:
        lines.append("The routed netlist could not be read here: %s" % error)
    lines += [
        "",
        "| Corner | %s | Netlist | Status |" % " | ".join("%s %s (V)" % (port, level) for port in LOGIC_PORTS
                                                     for level in ("VIL", "VIH")),
        "|---|%s---|---|" % ("---|" * 2 * len(LOGIC_PORTS)),
    ]
    for corner in CORNERS:
        job = jobs[("logic_pins", corner)]
        lines.append("| %s | %s | %s | %s |" % (
            corner, " | ".join(cell(job, "%s_%s_v" % (port, level), "%.3f") for port in LOGIC_PORTS
                               for level in ("vil", "vih")),
            "%s, kit cells on transistors" % job.netlist, outcome(job)))
    lines += [
        "",
        "## Resistive output load",
        "",
        "The search runs at each corner, and the quadrature AC pair runs at the code found, first with only the 1 pF",
        "to ground of every filter bench on each output pin, then with a resistor across each output pair as well",
        "(bench output_loads). A load holds the AC figures when the gain at +2 MHz and the image rejection stay within",
        "%g dB and %g dB, and fc and the bandwidth within %g %% and %g %%, of the unloaded run. The loads run from the" %
        (LOAD_GAIN_DB, LOAD_IRR_DB, LOAD_FC_PCT, LOAD_BW_PCT),
        "largest down and stop at the first that does not hold, so the AC least load is the smallest that holds with",
        "every larger one holding too.",
        "",
        "| Corner | Code | Load | Gain at +2 MHz (dB) | fc (MHz) | Bandwidth (MHz) | Image rejection (dB) | fc change (%) | Verdict | Netlist |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        job = jobs[("output_loads", corner)]
        for load, gain, fc, bw, irr, moved, verdict in load_rows(job):
            lines.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
                corner, cell(job, "code", "%d"), load, gain, fc, bw, irr, moved, verdict, job.netlist))
    lines += [
        "",
        "One quadrature tone of %g mV peak differential at +%g MHz then runs at the same code with the AC least load," %
        (TONE_MV, TONE_HZ / 1e6),
        "as the linearity record's compression bench does, in steps of at most %g ns. The first %g us are left to" %
        (TONE_STEP * 1e9, TONE_SETTLE * 1e6),
        "settle, and the next %g us give the gain. The tone holds when its gain is within %g dB of the AC gain at" %
        (TONE_WINDOW * 1e6, TONE_GAIN_DB),
        "+2 MHz with the same load. Where it does not, it runs again with each larger load in turn, and the least load",
        "is the first that holds both.",
        "",
        "| Corner | Load | Input level (mV) | Tone gain (dB) | AC gain at that load (dB) | Difference (dB) | Verdict | Netlist |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        job = jobs[("output_loads", corner)]
        if job.failure:
            lines.append("| %s |  |  |  |  |  | %s | %s |" % (corner, job.failure, job.netlist))
            continue
        for resistance in sorted(LOADS_OHM):
            prefix = load_name(resistance)
            if "%s_tone_gain_db" % prefix not in job.figures:
                continue
            error = job.figures["%s_tone_error_db" % prefix]
            lines.append("| %s | %s | %.1f | %.3f | %.3f | %+.3f | %s | %s |" % (
                corner, prefix[len("load_"):], job.figures["%s_tone_input_mv" % prefix],
                job.figures["%s_tone_gain_db" % prefix], job.figures["%s_gain_db" % prefix], error,
                "holds" if abs(error) <= TONE_GAIN_DB else "does not hold", job.netlist))
    failed = sum(1 for job in jobs.values() if job.failure)
    lines += [
        "",
        "## Runs",
        "",
        "%d runs of which %d failed, %d at once, in %.1f minutes of wall time." % (len(jobs), failed, WORKERS, minutes),
    ]
    path.write_text("\n".join(lines) + "\n")
    print("wrote %s" % path, flush=True)
    return failed


def record():
    started = time.monotonic()
    write_config()

    # run the longest benches first
    order = [recorded.Job(CONFIG, BUILD, bench, corner) for bench in ("static_pins", "output_loads", "logic_pins")
             for corner in CORNERS]
    recorded.run_all(order, WORKERS)
    jobs = {(job.bench, job.corner): job for job in order}

    minutes = (time.monotonic() - started) / 60
    failed = write_report(jobs, minutes)
    print("%d runs failed, %.1f minutes of wall time" % (failed, minutes), flush=True)
    return 1 if failed else 0


def main(arguments):
    if arguments in ([], ["record"]):
        return record()
    return post.run_bench("robiq.pins", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
