"""Verilog-A model of the filter, fitted to its sections"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import plots, post, response, trim
from .errors import MeasurementError

ROOT = trim.ROOT
MODEL_SOURCE = ROOT / "model" / "robiq_filter.va"
MODEL_OSDI = ROOT / "build" / "model" / "robiq_filter.osdi"
FILTER = ROOT / "cells" / "filter.spice"
SECTION = ROOT / "cells" / "section.spice"
DUT = ROOT / "benches" / "dut.sp"

# Cascade that the model's equations hold, in order
CASCADE = ("a2", "a1", "b2", "b1")
PORTS_IN = ["ip", "in", "qp", "qn"]
PORTS_OUT = ["oip", "oin", "oqp", "oqn"]

# The fit weighs every point of both runs in this band of |f| alike.
FIT_BAND = (0.5e6, 4e6)

# A first-order pole that misses the section's log gain by more than this
# rms is no fit. The transistor sections fit to under 0.001.
FIT_LIMIT = 0.05

MODEL_SWEEP = "lin 1200 5k 6meg"
PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
LOAD_LINE = re.compile(r"^\s*(C\w+)\s+out(\w+)\s+0\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class Stage:
    """One section instance of the filter netlist."""

    def __init__(self, name, nodes, subckt, parameters):
        self.name = name
        self.nodes = nodes
        self.subckt = subckt
        self.parameters = parameters

    @property
    def section(self):
        return self.name[1:].lower()

    def inputs(self):
        return self.nodes[:4]

    def outputs(self):
        return self.nodes[4:8]


def logical_lines(text):
    """Return the netlist's lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError("the netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def assignments(tokens, where):
    parameters = {}
    for token in tokens:
        name, separator, value = token.partition("=")
        if not separator or not name or not value:
            raise MeasurementError("%s: can't read parameter '%s'" % (where, token))
        parameters[name.lower()] = value
    return parameters


# Section subcircuits with lengths, and the drawn one without
SECTION_SUBCKTS = ("section_low", "section_high")
MODES = ("wide", "narrow")


def section_defaults(section_text):
    """Return the default lengths of each section subcircuit."""
    defaults = {}
    for line in logical_lines(section_text):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0] == ".subckt" and tokens[1] in SECTION_SUBCKTS:
            defaults[tokens[1]] = assignments([token for token in tokens if "=" in token], "section.spice")
    missing = [name for name in SECTION_SUBCKTS if name not in defaults]
    if missing:
        raise MeasurementError("section.spice holds no .subckt %s" % ", ".join(missing))
    return defaults


def read_cascade(filter_text, section_text):
    """Return the filter's section instances in cascade order, checked end to end."""
    defaults = section_defaults(section_text)
    stages, ports = [], None
    inside = False
    for line in logical_lines(filter_text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == "filter":
            inside = True
            ports = tokens[2:]
            continue
        if tokens[0].lower() == ".ends":
            inside = False
        if not inside or not tokens[0].upper().startswith("X"):
            continue

        # split nodes, subcircuit and parameters
        plain = [token for token in tokens[1:] if "=" not in token]
        given = assignments([token for token in tokens[1:] if "=" in token], tokens[0])
        if len(plain) != 20:
            raise MeasurementError("%s has %d nodes, not the section's 19" % (tokens[0], len(plain) - 1))
        subckt = plain[-1]
        parameters = {}
        if subckt in defaults:
            parameters = dict(defaults[subckt])
            unknown = set(given) - set(defaults[subckt])
            if unknown:
                raise MeasurementError("%s sets %s, which the section does not have" % (tokens[0], ", ".join(sorted(unknown))))
            parameters.update(given)
        elif given:
            raise MeasurementError("%s passes lengths to %s, which has none" % (tokens[0], subckt))
        stages.append(Stage(tokens[0], plain[:-1], subckt, parameters))

    # check the order and the chain from the filter's inputs to its outputs
    if ports is None or not stages:
        raise MeasurementError("filter.spice holds no filter with section instances")
    names = tuple(stage.section for stage in stages)
    if names != CASCADE:
        raise MeasurementError("the filter cascades %s, the model %s" % (", ".join(names), ", ".join(CASCADE)))
    if stages[0].inputs() != ports[:4] or stages[-1].outputs() != ports[4:8]:
        raise MeasurementError("the cascade does not run from the filter's inputs to its outputs")
    for first, second in zip(stages, stages[1:]):
        if first.outputs() != second.inputs():
            raise MeasurementError("%s does not drive %s" % (first.name, second.name))
    for stage in stages[1:]:
        if stage.subckt not in SECTION_SUBCKTS or "l_a" not in stage.parameters:
            raise MeasurementError("%s is not a section with an input length" % stage.name)
    return stages


def nominal_poles(model_text, mode="wide"):
    """Return the nominal damping and shift of each section in a mode, read from the model."""
    defaults = {name: float(value) for name, value in PARAMETER.findall(model_text)}
    suffix = "_narrow" if mode == "narrow" else ""
    poles = {}
    for section in CASCADE:
        sigma_name, shift_name = "sigma_%s%s" % (section[0], suffix), "shift_%s%s" % (section, suffix)
        if sigma_name not in defaults or shift_name not in defaults or "f_if" not in defaults:
            raise MeasurementError("the model has no nominal pole for section %s" % section)
        poles[section] = (defaults[sigma_name], defaults[shift_name])
    return defaults["f_if"], poles


def output_load(dut_text):
    """Return the next-stage load of benches/dut.sp, moved onto a section's outputs."""
    lines = ["%s o%s 0 %s" % (name, node, value) for name, node, value in LOAD_LINE.findall(dut_text)]
    if len(lines) != 4:
        raise MeasurementError("benches/dut.sp has %d output load capacitors, not 4" % len(lines))
    return lines


def section_body(stage, code, load, mode="wide"):
    """Return the sources, the section and its load for one section alone in a mode."""
    # drive the section from the first op-amp bias pair
    nodes = PORTS_IN + PORTS_OUT + ["t0", "t1", "t2", "t3", "t4", "mode", "vcm", "ib1", "ib2", "vdd", "vss"]
    instance = " ".join(["XSECTION"] + nodes + [stage.subckt])
    if stage.parameters:
        instance += "\n+ " + " ".join("%s=%s" % item for item in stage.parameters.items())
    return "\n\n".join((
        trim.supply_and_inputs(-90),
        trim.tester(code),
        "* mode pin through the tester's 1 kohm\nVMODE smode 0 %s\nRMODE smode mode 1k" % ("{vdd}" if mode == "narrow" else "0"),
        "* section under test, as %s of the filter\n%s" % (stage.name, instance),
        "* load of the next stage\n" + "\n".join(load),
    ))


def next_stage_load(next_stage, mode="wide"):
    """Return the next section's input resistors in a mode, each to its virtual ground.

    The switched R_A branch joins in the wide mode. Its switch, about 100 ohm
    against tens of kohm, is left out of this load.
    """
    lines = ["XL%s %s ground vss sky130_fd_pr__res_high_po_1p41 l=%s" % (node.upper(), node, next_stage.parameters["l_a"])
             for node in PORTS_OUT]
    if mode == "wide":
        lines += ["XLS%s %s ground vss sky130_fd_pr__res_high_po_1p41 l=%s" % (node.upper(), node, next_stage.parameters["l_as"])
                  for node in PORTS_OUT]
    return lines


def quadrature_control(sweep, prefix, nodes_in, nodes_out):
    """Return a control block with the two quadrature AC runs in one process."""
    vectors = """
let xi = v({0}) - v({1})
let xq = v({2}) - v({3})
let yi = v({4}) - v({5})
let yq = v({6}) - v({7})""".format(*(nodes_in + nodes_out))
    return """
save {saved}
ac {sweep}{vectors}
write {prefix}_minus90.raw xi xq yi yq
alter @vqp[acphase] = 90
alter @vqn[acphase] = 270
ac {sweep}{vectors}
write {prefix}_plus90.raw xi xq yi yq
""".format(saved=" ".join("v(%s)" % node for node in nodes_in + nodes_out), sweep=sweep, vectors=vectors, prefix=prefix)


def run_section(folder, code, stage, load, mode="wide"):
    """Run one section alone at a code in a mode with Q at -90 and at +90 degrees."""
    body = section_body(stage, code, load, mode)
    prefix = "%s_%s" % (stage.section, mode)
    control = quadrature_control(trim.SWEEP, prefix, PORTS_IN, PORTS_OUT)
    text = trim.deck("robiq section %s alone, %s mode" % (stage.section.upper(), mode), body, control, "../model/section_alone.sp")
    trim.run_deck(folder, "section_%s" % prefix, text)
    return post.read_runs(folder, prefix)


def pole_response(normalised, sigma, shift, input_gain):
    """Return H = -a / (j nu + sigma - j shift) at signed frequencies nu in units of f_if."""
    return -input_gain / (1j * normalised + sigma - 1j * shift)


def fit_section(minus90, plus90, f_if, nominal, band=FIT_BAND):
    """Fit one section's damping, shift and gain to its two quadrature runs."""
    minus90.check_input(+1)
    plus90.check_input(-1)

    # gather H at +f and at -f within the band
    low, high = band
    keep_plus = (minus90.frequency >= low) & (minus90.frequency <= high)
    keep_minus = (plus90.frequency >= low) & (plus90.frequency <= high)
    if keep_plus.sum() < 10 or keep_minus.sum() < 10:
        raise MeasurementError("the runs hold too few points from %g to %g Hz" % band)
    normalised = np.concatenate((minus90.frequency[keep_plus], -plus90.frequency[keep_minus])) / f_if
    measured = np.concatenate((response.positive_response(minus90)[keep_plus],
                               response.negative_response(plus90)[keep_minus]))
    if np.any(measured == 0):
        raise MeasurementError("the section's response is zero in the fit band")

    # solve 1 / |H|^2 = (sigma^2 + (nu - shift)^2) / a^2 as a linear start
    # Only the magnitude is fitted, because the op-amps add phase lag that a
    # first-order pole would take up as a lower shift.
    level = np.log(np.abs(measured))
    c2, c1, c0 = np.polyfit(normalised, np.exp(-2 * level), 2)
    if c2 <= 0:
        raise MeasurementError("the section's gain does not fall on both sides of its peak")
    shift = -c1 / (2 * c2)
    start = (np.sqrt(max(c0 / c2 - shift ** 2, 1e-6)), shift, 1 / np.sqrt(c2))

    # refine on the log of the gain
    def misfit(values):
        return np.log(np.abs(pole_response(normalised, *values))) - level

    result = least_squares(misfit, start, method="lm")
    sigma, shift, input_gain = result.x
    sigma, input_gain = abs(sigma), abs(input_gain)
    rms = float(np.sqrt(np.mean(misfit(result.x) ** 2)))
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasurementError("the pole fit did not converge")
    if rms > FIT_LIMIT:
        raise MeasurementError("a first-order pole misses the section's gain by %.3g rms in log" % rms)
    sigma_nominal, shift_nominal = nominal
    return {
        "sigma_error": float(sigma / sigma_nominal - 1),
        "shift_error": float(shift / shift_nominal - 1),
        "gain": float(input_gain / abs(sigma + 1j * (1 - shift))),
        "misfit": rms,
    }


def model_card(fits, mode="wide"):
    """Return the .model line of the filter in a mode with each section's fitted values."""
    values = ["narrow=%d" % (mode == "narrow")]
    for section in CASCADE:
        for key in ("sigma_error", "shift_error", "gain"):
            values.append("%s_%s=%.9g" % (section, key, fits[section][key]))
    return ".model filter_model robiq_filter\n+ " + "\n+ ".join(values)


def check_osdi():
    if not MODEL_OSDI.is_file():
        raise MeasurementError("%s is missing (make all builds it)" % MODEL_OSDI)
    if MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise MeasurementError("%s is older than %s (make all rebuilds it)" % (MODEL_OSDI, MODEL_SOURCE))
    return MODEL_OSDI


def run_model(folder, fits, header=None, mode="wide"):
    """Run the model in a mode in its bench with Q at -90 and +90 degrees and return both runs."""
    osdi = check_osdi()
    header = header or trim.environment_file("SIGNOFF_HEADER")
    prefix = "model" if mode == "wide" else "model_%s" % mode
    control = "pre_osdi %s\n%s" % (osdi, quadrature_control(MODEL_SWEEP, prefix, ["inip", "inin", "inqp", "inqn"],
                                                             ["outip", "outin", "outqp", "outqn"]))
    text = "\n".join((
        "robiq filter model",
        ".include %s" % header,
        trim.project_text(ROOT / "model" / "filter_model.sp"),
        "",
        "* fitted sections",
        model_card(fits, mode),
        ".control",
        control.strip(),
        ".endc",
        ".end",
        "",
    ))
    trim.run_deck(folder, prefix, text)
    return post.read_runs(folder, prefix)


def fit_cascade(folder, code, mode="wide"):
    """Run every section alone at a code in a mode and fit its pole."""
    stages = read_cascade(FILTER.read_text(), SECTION.read_text())
    f_if, poles = nominal_poles(MODEL_SOURCE.read_text(), mode)
    final_load = output_load(DUT.read_text())
    fits = {}
    for index, stage in enumerate(stages):
        load = next_stage_load(stages[index + 1], mode) if index + 1 < len(stages) else final_load
        minus90, plus90 = run_section(folder, code, stage, load, mode)
        fits[stage.section] = fit_section(minus90, plus90, f_if, poles[stage.section])
        print("%s mode, section %s: sigma error %+.4f, shift error %+.4f, gain %.4f, misfit %.4f"
              % ((mode, stage.section.upper()) + tuple(fits[stage.section][key] for key in ("sigma_error", "shift_error", "gain", "misfit"))),
              flush=True)
    return fits


def irr_error_db(model_irr_db, transistor_irr_db):
    return abs(model_irr_db - transistor_irr_db)


def quadrature_figures(minus90, plus90, centre=2e6):
    """Return the image rejection and the gain at +centre, which need no band edges."""
    return {
        "irr_db": response.image_rejection_db(minus90, plus90, centre),
        "gain_db": response.interpolate_db(minus90.frequency, minus90.gain(), centre),
    }


def model_figures(minus90, plus90):
    """Return the model's image rejection, gain, centre frequency and bandwidth, measured as trim_ac measures."""
    return response.trim_ac_figures(minus90, plus90)


def model_bench(folder):
    code = trim.search(folder)
    fits = fit_cascade(folder, code)
    model = model_figures(*run_model(folder, fits))
    print("model: irr %.2f dB, gain %.2f dB at 2 MHz, fc %.4f MHz, bandwidth %.4f MHz"
          % (model["irr_db"], model["gain_db"], model["fc_mhz"], model["bw_mhz"]), flush=True)

    # fit and run the narrow mode at the same code
    narrow_fits = fit_cascade(folder, code, "narrow")
    narrow = model_figures(*run_model(folder, narrow_fits, mode="narrow"))
    print("model, narrow mode: irr %.2f dB, gain %.2f dB at 2 MHz, fc %.4f MHz, bandwidth %.4f MHz"
          % (narrow["irr_db"], narrow["gain_db"], narrow["fc_mhz"], narrow["bw_mhz"]), flush=True)

    # run the transistor filter as trim_ac does
    transistors = quadrature_figures(*trim.quadrature_runs(folder, code))
    print("transistors: irr %.2f dB, gain %.2f dB at 2 MHz" % (transistors["irr_db"], transistors["gain_db"]), flush=True)

    # record the fit for the sweep
    record = {"code": code, "corner": os.environ.get("SIGNOFF_CORNER", ""), "sections": fits,
              "model": model, "transistors": transistors, "narrow_sections": narrow_fits, "model_narrow": narrow}
    Path(folder, "fit.json").write_text(json.dumps(record, indent=2) + "\n")

    figures = {
        "irr_db": model["irr_db"],
        "irr_error_db": irr_error_db(model["irr_db"], transistors["irr_db"]),
        "transistor_irr_db": transistors["irr_db"],
        "fc_mhz": model["fc_mhz"],
        "bw_mhz": model["bw_mhz"],
        "irr_narrow_db": narrow["irr_db"],
        "fc_narrow_mhz": narrow["fc_mhz"],
        "bw_narrow_mhz": narrow["bw_mhz"],
        "code": code,
    }
    for section in CASCADE:
        for key in ("sigma_error", "shift_error", "gain"):
            figures["%s_%s" % (section, key)] = fits[section][key]
            figures["%s_narrow_%s" % (section, key)] = narrow_fits[section][key]
    return figures


BENCHES = {"model": model_bench}

# sweep of the model at each corner
SWEEP_CORNERS = ("tt", "slow", "fast")
SECTION_ROWS = (("sigma_error", "%s damping error (%%)", 100), ("shift_error", "%s shift error (%%)", 100),
                ("gain", "%s gain at 2 MHz", 1))


def signed_response(minus90, plus90):
    """Return the model's response from -f to +f, with its group delay."""
    minus90.check_input(+1)
    plus90.check_input(-1)
    frequency = np.concatenate((-plus90.frequency[::-1], minus90.frequency))
    values = np.concatenate((response.negative_response(plus90)[::-1], response.positive_response(minus90)))

    # differentiate the phase on each side alone
    delays = []
    for side in (slice(0, plus90.frequency.size), slice(plus90.frequency.size, None)):
        phase = np.unwrap(np.angle(values[side]))
        delays.append(-np.gradient(phase, 2 * np.pi * frequency[side]))
    return frequency, values, np.concatenate(delays)


def read_corner(root, corner):
    folder = Path(root, corner, "spec", "model", corner)
    path = folder / "fit.json"
    print("reading %s" % path, flush=True)
    if not path.is_file():
        raise MeasurementError("%s is missing (run the model bench at %s)" % (path, corner))
    try:
        record = json.loads(path.read_text())
        for name in ("sections", "narrow_sections"):
            for section in CASCADE:
                for key, _, _ in SECTION_ROWS:
                    float(record[name][section][key])
        float(record["model"]["irr_db"]), float(record["model_narrow"]["irr_db"]), float(record["transistors"]["irr_db"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError("%s can't be read: %s" % (path, error))
    return record, {mode: post.read_runs(str(folder), "model" if mode == "wide" else "model_%s" % mode) for mode in MODES}


def sweep_table(records):
    """Return the Markdown table of the fitted values and figures per corner."""
    rows = ["| Value | %s |" % " | ".join(SWEEP_CORNERS), "|---|" + "---|" * len(SWEEP_CORNERS)]

    def row(label, values):
        rows.append("| %s | %s |" % (label, " | ".join(values)))

    row("Code found by the search", ["%d" % records[corner]["code"] for corner in SWEEP_CORNERS])
    for mode, name, model in (("wide", "sections", "model"), ("narrow", "narrow_sections", "model_narrow")):
        for section in CASCADE:
            for key, label, scale in SECTION_ROWS:
                row("%s, %s mode" % (label % section.upper(), mode),
                    ["%.2f" % (records[corner][name][section][key] * scale) for corner in SWEEP_CORNERS])
        row("Centre frequency of the model, %s mode (MHz)" % mode, ["%.3f" % records[corner][model]["fc_mhz"] for corner in SWEEP_CORNERS])
        row("Bandwidth of the model, %s mode (MHz)" % mode, ["%.3f" % records[corner][model]["bw_mhz"] for corner in SWEEP_CORNERS])
        row("Image rejection of the model, %s mode (dB)" % mode, ["%.2f" % records[corner][model]["irr_db"] for corner in SWEEP_CORNERS])
    row("Image rejection of the transistors (dB)", ["%.2f" % records[corner]["transistors"]["irr_db"] for corner in SWEEP_CORNERS])
    row("Model error (dB)", ["%.3f" % irr_error_db(records[corner]["model"]["irr_db"], records[corner]["transistors"]["irr_db"])
                             for corner in SWEEP_CORNERS])
    row("Group delay of the model at 2 MHz (us)", ["%.3f" % records[corner]["delay_us"] for corner in SWEEP_CORNERS])
    return "\n".join(rows)


def sweep(arguments):
    if len(arguments) != 5 or arguments[3] != "--seconds" or not arguments[4].isdigit():
        print("usage: python3 -m robiq.model sweep RUNS OUTPUT.png OUTPUT.md --seconds WALL", file=sys.stderr)
        return 2
    root, picture, document = arguments[:3]
    minutes = int(arguments[4]) / 60

    # read each corner's fit and model runs
    records, curves = {}, {}
    try:
        for corner in SWEEP_CORNERS:
            records[corner], model_runs = read_corner(root, corner)
            records[corner]["model"].update(response.trim_ac_figures(*model_runs["wide"]))
            records[corner]["model_narrow"].update(response.trim_ac_figures(*model_runs["narrow"]))
            for mode in MODES:
                curves[corner, mode] = signed_response(*model_runs[mode])
            frequency, _, delay = curves[corner, "wide"]
            records[corner]["delay_us"] = float(np.interp(2e6, frequency, delay) * 1e6)
    except MeasurementError as error:
        print("robiq.model sweep failed: %s" % error, file=sys.stderr)
        return 1

    # plot gain, image rejection and group delay
    plot = plots.pyplot()
    figure, axes = plot.subplots(3, 1, figsize=(6, 6.6), dpi=100, sharex=False)
    for (corner, mode), (frequency, values, delay) in curves.items():
        megahertz = frequency / 1e6
        gain = 20 * np.log10(np.abs(values))
        positive = frequency > 0
        image = np.interp(-frequency[positive], frequency, gain)
        style = "-" if mode == "wide" else "--"
        label = "%s, %s" % (corner, mode)
        axes[0].plot(megahertz, gain, style, label=label)
        axes[1].plot(megahertz[positive], gain[positive] - image, style, label=label)
        axes[2].plot(megahertz, delay * 1e6, style, label=label)
    axes[0].set_ylim(-80, 5)
    axes[0].set_ylabel("gain (dB)")
    axes[1].set_ylim(0, 80)
    axes[1].set_ylabel("image rejection (dB)")
    axes[2].set_ylim(0, 3)
    axes[2].set_ylabel("group delay (us)")
    for axis, low in zip(axes, (-6, 0, -6)):
        axis.set_xlim(low, 6)
        axis.grid(True, alpha=0.3)
        axis.set_xlabel("frequency (MHz)")
        axis.legend(loc="upper left", fontsize=7)
    axes[0].set_title("Model fitted at tt, slow and fast by the model bench (generated by make model-sweep)", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    print("wrote %s" % picture)

    # write the table of fitted values
    text = "\n".join((
        "<!-- Generated by make model-sweep (robiq/model.py) from the model bench at each corner. Do not edit. -->",
        "",
        "# Model sweep",
        "",
        "The Verilog-A model of the filter (`model/robiq_filter.va`) holds each section as a first-order complex "
        "pole. At each corner the model bench runs the search, simulates each section alone on transistors at the "
        "code found (section A2 extracted, the other sections on their schematic), and fits each pole's damping, "
        "shift and gain to the two quadrature AC runs of that section. It then runs the model in ngspice through "
        "OSDI and the transistor filter at the same code, as trim_ac does. It fits and runs the narrow mode the same "
        "way at the same code, against the poles of the narrow mode (each damping and each shift from 2 MHz halved).",
        "",
        "The errors are relative to the Butterworth poles shifted to 2 MHz in each mode. The gain is the section's gain at "
        "+2 MHz. The plot shows the model from -6 to +6 MHz at each corner, the wide mode in full lines and the narrow "
        "mode dashed, where image rejection at f is the "
        "gain at +f over the gain at -f. The group delay is the model's own. It leaves out the op-amps' phase lag, "
        "because the fit matches each section's gain alone. The group delay in the table is the wide mode's.",
        "",
        sweep_table(records),
        "",
        "![Model sweep](model_sweep.png)",
        "",
        "## Runs",
        "",
        "%d model bench runs, one at a time, in %.1f minutes of wall time." % (len(SWEEP_CORNERS), minutes),
        "",
    ))
    Path(document).write_text(text)
    print("wrote %s" % document)
    return 0


def main(arguments):
    if arguments[:1] == ["sweep"]:
        return sweep(arguments[1:])
    return post.run_bench("robiq.model", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
