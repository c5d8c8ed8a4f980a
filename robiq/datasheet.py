"""Datasheet tables from the last sign-off run"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from . import trim_target
from . import crossings as crossings_module
from .crossings import without_mismatch
from .errors import MeasurementError
from .recorded import EXTRACTED

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "datasheet.md"
TRIM_RECORD = ROOT / "doc" / "trim.md"
MACRO_RUN = ROOT / "build" / "signoff" / "robiq"
SECTION_RUN = ROOT / "build" / "signoff" / "section_a2"
MACRO_CONFIG = ROOT / "signoff" / "robiq.toml"
SECTION_CONFIG = ROOT / "signoff" / "section_a2.toml"
CROSSINGS_RECORD = ROOT / "doc" / "crossings.md"
LINEARITY_RECORD = ROOT / "doc" / "linearity.md"
PINS_RECORD = ROOT / "doc" / "pins.md"
MODEL_SWEEP_RECORD = ROOT / "doc" / "model_sweep.md"
GATES_RECORD = ROOT / "doc" / "system_gates.md"
DUT = ROOT / "benches" / "dut.sp"
README = ROOT / "README.md"
REVIEW = ROOT / "doc" / "design_review.rst"
FAILURES = ROOT / "doc" / "failures.md"

CORNERS = ("tt", "slow", "fast")
FIGURE_LINE = r"^\s*%s\s*=\s*(\S+)\s*$"
LOGS = ("command.log", "post.log", "run.log")
IMAGE = re.compile(r"!\[[^\]]*\]\(([^)]+)\)")
# Signoff marks an extraction as Magic's or, with its own extracted key, the project's.


class Row:
    """One line of the results table: a spec row's values, or a printed figure."""

    def __init__(self, label, spec=None, printed=None, form="%.3g", stretch=None, section=False, netlist=None):
        self.label = label
        self.netlist = netlist
        self.spec = spec
        self.printed = printed
        self.form = form
        self.stretch = stretch
        self.section = section


ROWS = (
    Row("Code found by the search", printed=("trim_ac", "code"), form="%d"),
    Row("Image rejection from power-up (dB)", spec="function_corners", form="%.1f"),
    Row("Supply current, normal operation (mA)", spec="supply_current", printed=("system", "idd_ma"), form="%.2f"),
    Row("Supply current, test mode (mA)", printed=("system", "idd_test_ma"), form="%.2f"),
    Row("Centre frequency after trim (MHz)", spec="centre_frequency", form="%.3f"),
    Row("-3 dB bandwidth after trim (MHz)", spec="bandwidth", form="%.3f"),
    Row("Image rejection without mismatch (dB)", spec="image_rejection_typical", form="%.1f"),
    Row("Image rejection, worst of {samples} mismatch samples (dB)", spec="image_rejection", form="%.1f"),
    Row("Centre frequency, range of {samples} mismatch samples (MHz)", spec="centre_frequency_mismatch", form="%.3f"),
    Row("Output offset of I, worst of {samples} samples (mV)", spec="offset_i", stretch="offset_i_stretch", form="%.2f"),
    Row("Output offset of Q, worst of {samples} samples (mV)", spec="offset_q", stretch="offset_q_stretch", form="%.2f"),
    Row("Input-referred noise, 1 to 3 MHz at 85 C (uVrms)", spec="noise", form="%.0f"),
    Row("Narrow mode: centre frequency after trim (MHz)", spec="narrow_centre_frequency", form="%.3f"),
    Row("Narrow mode: -3 dB bandwidth after trim (MHz)", spec="narrow_bandwidth", form="%.3f"),
    Row("Narrow mode: image rejection, worst of {samples} mismatch samples (dB)", spec="narrow_image_rejection", form="%.1f"),
    Row("Narrow mode: output offset of I, worst of {samples} samples (mV)", spec="narrow_offset_i", form="%.2f"),
    Row("Narrow mode: output offset of Q, worst of {samples} samples (mV)", spec="narrow_offset_q", form="%.2f"),
    Row("Narrow mode: input-referred noise, 1.5 to 2.5 MHz at 85 C (uVrms)", spec="narrow_noise",
        stretch="narrow_noise_density", form="%.0f"),
    Row("Image rejection after narrow rises, from power-up (dB)", spec="mode_change", form="%.1f"),
    Row("Differential phase margin, worse of codes 0 and 31 (degrees)", spec="differential_phase_margin", form="%.1f"),
    Row("Common-mode phase margin, worse of codes 0 and 31 (degrees)", spec="common_mode_phase_margin", form="%.1f"),
    Row("Common-mode loop DC gain, worse of codes 0 and 31 (dB)", spec="common_mode_loop_gain", form="%.1f"),
    Row("Replica op-amp phase margin, worst of reset and ramp (degrees)", spec="replica_phase_margin", form="%.1f"),
    Row("Loop gain margin, least of both loops at codes 0 and 31 (dB)", spec="loop_gain_margin", form="%.1f"),
    Row("Replica op-amp gain margin, least of reset and ramp (dB)", spec="replica_gain_margin", form="%.1f"),
    Row("Op-amp loaded gain, least of rest and 0.45 V swing (dB)", spec="opamp_loaded_gain", form="%.1f"),
    Row("Output error 9 us after release from vdd (mV)", spec="startup_recovery", form="%.2f"),
    Row("Code read on sdo after the test-mode sequence from power-up", printed=("power_up_search", "code"), form="%d"),
    Row("Centre frequency at the code read on sdo (MHz)", spec="power_up_centre_frequency", form="%.3f"),
    Row("-3 dB bandwidth at the code read on sdo (MHz)", spec="power_up_bandwidth", form="%.3f"),
    Row("Start-up time after the supply ramp (us)", printed=("power_up", "start_us"), form="%.1f"),
    Row("Ripple of vcm, 20 to 40 us after power-up (mV)", spec="power_up_vcm", form="%.4f"),
    Row("Largest ripple of a filter common mode, 20 to 40 us after power-up (mV)", spec="power_up_common_mode", form="%.3f"),
    Row("Ripple of the replica's common mode, 20 to 40 us after power-up (mV)", spec="power_up_replica_common_mode",
        form="%.4f"),
    Row("Image rejection, 20 to 40 us after power-up (dB)", spec="power_up_image_rejection", form="%.1f"),
    Row("Wrong comparator decisions on 1 mV and 10 mV steps", spec="comparator_decisions", form="%d"),
    Row("Model against transistors, image rejection (dB)", spec="model_agreement", form="%.3f",
        netlist="model fitted to the sections, against the transistors"),
    Row("Image rejection of the model (dB)", spec="model_image_rejection", form="%.1f",
        netlist="model fitted to the sections"),
    Row("Centre frequency of the model (MHz)", spec="model_centre_frequency", form="%.3f",
        netlist="model fitted to the sections"),
    Row("-3 dB bandwidth of the model (MHz)", spec="model_bandwidth", form="%.3f",
        netlist="model fitted to the sections"),
    Row("Failures of the logic bench", spec="logic_bench", form="%d", netlist="RTL and routed netlist in Icarus"),
    Row("Setup slack, worse of slow and fast (ns)", spec="flow_setup_slack", form="%.2f", netlist="routed netlist"),
    Row("Hold slack, worse of slow and fast (ns)", spec="flow_hold_slack", form="%.3f", netlist="routed netlist"),
    Row("Routing and DRC violations", spec="flow_violations", form="%d", netlist="routed layout"),
    Row("Section A2 alone, input-referred noise at 85 C (uVrms)", spec="section_noise", form="%.0f", section=True),
)


def load_config(path, seen=None):
    """Return a configuration's spec rows by name, with its includes."""
    seen = set() if seen is None else seen
    if path in seen:
        raise MeasurementError("%s includes itself" % path)
    seen.add(path)
    if not path.is_file():
        raise MeasurementError("%s is missing" % path)
    with open(path, "rb") as stream:
        configuration = tomllib.load(stream)
    rows = {}
    if "include" in configuration:
        rows.update(load_config(ROOT / configuration["include"], seen))
    for row in configuration.get("spec", []):
        rows[row["name"]] = row
    return rows


class SignoffRun:
    """The report, values and run folders of one sign-off run."""

    def __init__(self, folder, config):
        self.folder = Path(folder)
        report = self.folder / "report.json"
        values = self.folder / "spec" / "values.csv"
        for path in (report, values):
            if not path.is_file():
                raise MeasurementError("%s is missing (run signoff run on the configuration first)" % path)
        try:
            self.report = json.loads(report.read_text())
            self.verdict = self.report["verdict"]
            self.version = self.report["version"]
            checks = self.report["checks"]["spec"]
        except (ValueError, KeyError, TypeError) as error:
            raise MeasurementError("%s is not a sign-off report (%s)" % (report, error)) from None
        if self.verdict == "PARTIAL":
            raise MeasurementError("%s comes from a partial run" % report)
        self.status = {item["name"]: item["status"] for item in checks.get("items", [])}
        self.notes = checks.get("notes", [])
        self.values = {}
        with open(values, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise MeasurementError("%s has no row, where and value columns" % values)
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise MeasurementError("%s: %r is not a number" % (values, line["value"])) from None
                self.values.setdefault(line["row"], []).append((line["where"], value))
        self.rows = load_config(config)

    def name(self):
        return str(self.folder.relative_to(ROOT)) if self.folder.is_relative_to(ROOT) else str(self.folder)

    def row_status(self, name):
        """Return met or not met for a binding row, and for a stretch row from its note."""
        if name in self.status:
            return {"pass": "met", "fail": "not met"}.get(self.status[name], self.status[name])
        for note in self.notes:
            if note.startswith("stretch row %s, " % name):
                return "met (stretch)" if note.split(", ", 1)[1].startswith("met") else "not met (stretch)"
        raise MeasurementError("%s/report.json gives no status for row %s" % (self.name(), name))

    def run_folder(self, bench, where):
        return self.folder / "spec" / bench / re.sub(r"[ =]", "_", where)

    def netlist(self, bench, where):
        """Name the netlist that a run simulated, from its own cell netlist."""
        cells = self.run_folder(bench, where) / "cells.spice"
        if not cells.is_file():
            raise MeasurementError("%s is missing" % cells)
        text = cells.read_text()
        if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
            return "RTL in Icarus"
        extracted = sorted(set(EXTRACTED.findall(text)))
        if extracted:
            return "%s extracted, the rest schematic" % ", ".join(extracted)
        return "schematic"

    def figure(self, name):
        """Return a figure that the run's report gives, such as a drawn cell's area."""
        figures = self.report.get("figures", {})
        if not isinstance(figures, dict) or name not in figures:
            raise MeasurementError("%s/report.json gives no figure %s" % (self.name(), name))
        try:
            return float(figures[name])
        except (TypeError, ValueError):
            raise MeasurementError("%s/report.json: %s = %r is not a number" % (self.name(), name, figures[name])) from None

    def printed(self, bench, corner, figure):
        """Return a figure that a run printed in its logs."""
        folder = self.run_folder(bench, corner)
        for log in LOGS:
            path = folder / log
            if path.is_file():
                found = re.findall(FIGURE_LINE % re.escape(figure), path.read_text(errors="replace"), re.MULTILINE)
                if found:
                    try:
                        return float(found[-1])
                    except ValueError:
                        raise MeasurementError("%s: %s = %s is not a number" % (path, figure, found[-1])) from None
        raise MeasurementError("no log of %s prints %s" % (folder, figure))


def limit_text(row, stretch=None):
    """Return the limit of a spec row in words."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = "%g to %g" % (low, high)
    elif low is not None:
        text = "at least %g" % low
    elif high is not None:
        text = "at most %g" % high
    else:
        raise MeasurementError("row %s has no limit" % row["name"])
    corners = row.get("corners")
    if corners and set(corners) != set(CORNERS):
        text += " at %s" % ", ".join(corners)
    if row.get("stretch"):
        text += " (stretch)"
    if stretch is not None:
        text += " (%g stretch)" % stretch.get("max", stretch.get("min"))
    return text


def limit_with_unit(row):
    """Return the limit of a spec row in words, with its unit after each number."""
    unit = " %s" % row["unit"] if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = "%g to %g%s" % (low, high, unit)
    elif low is not None:
        text = "at least %g%s" % (low, unit)
    elif high is not None:
        text = "at most %g%s" % (high, unit)
    else:
        raise MeasurementError("row %s has no limit" % row["name"])
    corners = row.get("corners")
    if corners and set(corners) != set(CORNERS):
        text += " at %s" % ", ".join(corners)
    return text


def corner_of(where):
    return where.split()[0]


def reduce_values(row, values, form):
    """Return the worst value, or the range where the row has both limits."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None and len(values) > 1:
        return "%s to %s" % (form % min(values), form % max(values))
    if high is not None and low is None:
        return form % max(values)
    return form % min(values)


def table_row(line, run):
    """Return the cells of one line of the results table."""
    cells = {}
    netlists, wheres, samples, bench = [], {}, set(), None
    limit, status = "", ""
    if line.spec:
        if line.spec not in run.rows:
            raise MeasurementError("the configuration of %s has no row %s" % (run.name(), line.spec))
        row = run.rows[line.spec]
        bench = row["figure"].split(".")[0]
        stretch = run.rows.get(line.stretch) if line.stretch else None
        limit = limit_text(row, stretch)
        status = run.row_status(line.spec)
        if line.stretch:
            status += ", %s" % run.row_status(line.stretch)
        for where, value in run.values.get(line.spec, []):
            wheres.setdefault(corner_of(where), []).append((where, value))
        corners = row.get("corners", CORNERS)
    else:
        corners = CORNERS
    if line.printed:
        bench, figure = line.printed
        corners = CORNERS
        for corner in CORNERS:
            wheres[corner] = [(corner, run.printed(bench, corner, figure))]

    for corner in corners:
        if corner not in wheres:
            raise MeasurementError("%s holds no %s at %s" % (run.name(), line.spec or line.printed[1], corner))
    for corner in CORNERS:
        if corner not in wheres:
            cells[corner] = ""
            continue
        entries = wheres[corner]
        samples.add(sum(1 for where, _ in entries if " sample " in " %s " % where))
        cells[corner] = reduce_values(run.rows[line.spec] if line.spec and not line.printed else {}, [value for _, value in entries],
                                      line.form)
        for where, _ in entries[:1]:
            netlists.append(run.netlist(bench, where))
    if len(samples) > 1:
        raise MeasurementError("%s: the corners of row %s hold %s samples" % (run.name(), line.spec, sorted(samples)))
    label = line.label.format(samples=samples.pop() if samples else 0)
    netlist = ", ".join(dict.fromkeys(netlists))
    if line.netlist:
        netlist = line.netlist if netlist in ("", "RTL in Icarus") else "%s (%s)" % (line.netlist, netlist)
    return [label, limit, cells["tt"], cells["slow"], cells["fast"], bench, netlist, status]


def results_table(macro_folder=MACRO_RUN, section_folder=SECTION_RUN, rows=ROWS,
                  macro_config=MACRO_CONFIG, section_config=SECTION_CONFIG):
    """Return the generated results section."""
    macro = SignoffRun(macro_folder, macro_config)
    section = SignoffRun(section_folder, section_config) if section_folder and Path(section_folder).is_dir() else None
    sources = ["`%s/report.json` (signoff %s, verdict %s)" % (macro.name(), macro.version, macro.verdict)]
    if section:
        sources.append("`%s/report.json` (verdict %s)" % (section.name(), section.verdict))
    lines = [
        "Generated by `make datasheet` (robiq/datasheet.py) from %s. Do not edit it by hand." % " and ".join(sources),
        "",
        "| Figure | Limit | tt | slow | fast | Bench | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for line in rows:
        if line.section and section is None:
            lines.append("| %s | | | | | section_noise | | not run, as the section has no sign-off report |" % line.label)
            continue
        lines.append("| %s |" % " | ".join(table_row(line, section if line.section else macro)))
    return "\n".join(lines)


class Quote:
    """A table of the trim record that the datasheet quotes."""

    def __init__(self, heading, bench, count, width, numbers, header):
        self.heading = heading
        self.bench = bench
        self.count = count
        self.width = width
        self.numbers = numbers
        self.header = header


QUOTES = {
    "drift": Quote("## Code found at 27 C, held at other temperatures", "held_code", 2 * len(trim_target.CORNERS), 7, (3, 4),
                   "| Corner | Temperature (C) | Code found at 27 C | fc with that code (MHz) | fc with the code found there (MHz) | Netlist |"),
    "offset": Quote("## Replica with an offset source", "replica_offset", 2 * len(trim_target.OFFSET_RUNS), 8, (3, 5),
                    "| Corner | Temperature (C) | Offset (mV) | Code found | Code without the source | fc after trim (MHz) | Netlist |"),
}


def quoted_table(name, record=TRIM_RECORD):
    """Return a table quoted from the trim record, refusing a failed run."""
    quote = QUOTES[name]
    if not Path(record).is_file():
        raise MeasurementError("%s is missing (run make trim)" % record)
    text = Path(record).read_text()
    if quote.heading not in text:
        raise MeasurementError("%s has no section %r" % (record, quote.heading))
    rows = []
    for line in text.split(quote.heading, 1)[1].splitlines():
        if line.startswith("## "):
            break
        if line.startswith("| ") and not line.startswith("| Corner"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if len(rows) != quote.count:
        raise MeasurementError("%s: the %s table has %d rows, not %d" % (record, quote.bench, len(rows), quote.count))
    source = Path(record).relative_to(ROOT) if Path(record).is_relative_to(ROOT) else Path(record)
    columns = quote.header.count("|") - 1
    lines = [
        "Quoted by `make datasheet` from `%s`, which `make trim` generates (bench %s, no mismatch)." % (source, quote.bench),
        "Do not edit it by hand.",
        "",
        quote.header,
        "|%s" % ("---|" * columns),
    ]
    for cells in rows:
        if len(cells) != quote.width:
            raise MeasurementError("%s: a %s row has %d cells, not %d" % (record, quote.bench, len(cells), quote.width))
        for column in quote.numbers:
            try:
                float(cells[column])
            except ValueError:
                raise MeasurementError("%s: the %s row at %s %s C holds %r, not a figure"
                                       % (record, quote.bench, cells[0], cells[1], cells[column])) from None
        lines.append("| %s |" % " | ".join(cells[:columns]))
    return "\n".join(lines)


# electrical characteristics over corners, crossings and records

TABLE_LINE = re.compile(r"^\|(.*)\|\s*$")
SPICE_NUMBER = re.compile(r"^([-+0-9.eE]+)(f|p|n|u|m|k|meg|g)?$", re.IGNORECASE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NOMINAL = "the three corners"


def markdown_tables(text):
    """Return every table of a Markdown text as its header and its rows, each a dict by column."""
    tables, lines = [], []
    for line in text.splitlines() + [""]:
        match = TABLE_LINE.match(line.strip())
        if match:
            lines.append([cell.strip() for cell in match.group(1).split("|")])
            continue
        if len(lines) >= 2:
            header = lines[0]
            rows = []
            for cells in lines[2:]:
                if len(cells) != len(header):
                    raise MeasurementError("a table row has %d cells under %d headings: %s" % (len(cells), len(header), " | ".join(cells)))
                rows.append(dict(zip(header, cells)))
            tables.append((header, rows))
        lines = []
    return tables


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise MeasurementError("%r is not a SPICE number" % text)
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


class Record:
    """A generated Markdown record, read by its tables."""

    def __init__(self, path, target):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeasurementError("%s is missing (run make %s)" % (self.path, target))
        self.tables = markdown_tables(self.path.read_text())

    def name(self):
        return str(self.path.relative_to(ROOT)) if self.path.is_relative_to(ROOT) else str(self.path)

    def table(self, first):
        """Return the rows of the table whose first heading is given."""
        for header, rows in self.tables:
            if header[0] == first:
                return rows
        raise MeasurementError("%s has no table headed %s" % (self.name(), first))


class Crossings(Record):
    """The runs of make crossings at the crossings of the specification's ranges."""

    def __init__(self, path=CROSSINGS_RECORD):
        super().__init__(path, "crossings")
        self.names = [row["Crossing"] for row in self.table("Crossing")]
        # The power-up benches run at the crossings of every table
        self.every_name = [row["Crossing"] for header, rows in self.tables if header[0] == "Crossing" for row in rows]
        self.runs = self.table("Bench")
        if not self.names:
            raise MeasurementError("%s lists no crossing" % self.name())

    def values(self, bench, about, every=False):
        """Return each crossing's value of a row, and the netlist, refusing a failed or missing run.

        With every, the row is read at the crossings of every table.
        """
        names = self.every_name if every else self.names
        found, netlists = {}, []
        for run in self.runs:
            if run["Bench"] != bench:
                continue
            if run["Row"] == "run failed":
                raise MeasurementError("%s: %s failed at %s (%s)" % (self.name(), bench, run["Crossing"], run["Status"]))
            if run["Row"] != about:
                continue
            try:
                found[run["Crossing"]] = float(run["Figure"].split()[0])
            except (ValueError, IndexError):
                raise MeasurementError("%s: %s at %s holds %r, not a figure" % (self.name(), bench, run["Crossing"], run["Figure"])) from None
            netlists.append(run["Netlist"])
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasurementError("%s holds no %s row '%s' at %s" % (self.name(), bench, about, ", ".join(missing)))
        return [(name, found[name]) for name in names], ", ".join(dict.fromkeys(netlists))


class Linearity(Record):
    """The runs of make linearity: tones at tt, clock tolerance and pin loads."""

    def __init__(self, path=LINEARITY_RECORD):
        super().__init__(path, "linearity")
        self.summary = {row["Key"]: row for row in self.table("Key")}

    def entry(self, key):
        if key not in self.summary:
            raise MeasurementError("%s has no summary row %s (run make linearity)" % (self.name(), key))
        return self.summary[key]

    def number(self, key):
        entry = self.entry(key)
        try:
            return float(entry["Value"])
        except ValueError:
            raise MeasurementError("%s: %s is %r, not a figure" % (self.name(), key, entry["Value"])) from None

    def run(self, key):
        return "%s in `%s`" % (self.entry(key)["Run"], self.name())


class Pins(Record):
    """The runs of make pins: vcm, iref, the logic pins and a resistive output load at the corners and crossings."""

    def __init__(self, path=PINS_RECORD):
        super().__init__(path, "pins")
        self.summary = {row["Key"]: row for row in self.table("Key")}
        self.corners = [key[len("vcm_v_"):] for key in self.summary if key.startswith("vcm_v_")]
        missing = [corner for corner in CORNERS if corner not in self.corners]
        if missing:
            raise MeasurementError("%s holds no run at %s (run make pins)" % (self.name(), ", ".join(missing)))

    def values(self, family):
        """Return each corner's and crossing's value of a key family, such as vcm_rout_kohm."""
        entries = []
        for corner in self.corners:
            key = "%s_%s" % (family, corner)
            if key not in self.summary:
                raise MeasurementError("%s has no summary row %s (run make pins)" % (self.name(), key))
            try:
                entries.append((corner, float(self.summary[key]["Value"])))
            except ValueError:
                raise MeasurementError("%s: %s is %r, not a figure" % (self.name(), key, self.summary[key]["Value"])) from None
        return entries

    def run(self, family):
        """Name the bench and netlist of a key family, with the corners and crossings it covers."""
        self.values(family)
        runs = {self.summary["%s_%s" % (family, corner)]["Run"].split(" at ")[0] for corner in self.corners}
        netlists = {self.summary["%s_%s" % (family, corner)]["Run"].split(", ", 1)[-1] for corner in self.corners}
        if len(runs) != 1 or len(netlists) != 1:
            raise MeasurementError("%s: %s comes from more than one bench or netlist" % (self.name(), family))
        return "%s at %s and %d crossings, %s in `%s`" % (runs.pop(), NOMINAL, len(self.corners) - len(CORNERS), netlists.pop(),
                                                         self.name())


def nominal_values(run, name):
    """Return each corner's value of a row without mismatch samples."""
    entries = [(where, value) for where, value in run.values.get(name, []) if " sample " not in " %s " % where]
    corners = run.rows[name].get("corners", CORNERS)
    missing = [corner for corner in corners if corner not in {corner_of(where) for where, _ in entries}]
    if missing:
        raise MeasurementError("%s holds no %s at %s" % (run.name(), name, ", ".join(missing)))
    return entries


def sample_values(run, name):
    """Return every mismatch sample of a row, and the count at each corner."""
    entries = [(where, value) for where, value in run.values.get(name, []) if " sample " in " %s " % where]
    if not entries:
        raise MeasurementError("%s holds no mismatch sample of %s" % (run.name(), name))
    counts = {corner_of(where) for where, _ in entries}
    per_corner = {corner: sum(1 for where, _ in entries if corner_of(where) == corner) for corner in counts}
    if len(set(per_corner.values())) != 1:
        raise MeasurementError("%s: the corners of %s hold %s samples" % (run.name(), name, sorted(per_corner.values())))
    return entries, per_corner.popitem()[1]


def printed_values(run, bench, figure):
    return [(corner, run.printed(bench, corner, figure)) for corner in CORNERS]


def typical_of(entries):
    """Return the value at tt without mismatch, or None."""
    for where, value in entries:
        if corner_of(where) == "tt" and " sample " not in " %s " % where:
            return value
    return None


def place(where):
    """Return a run's place in words, such as 'slow at 85 C' for 'slow temp=85'."""
    return re.sub(r"\s*temp=(-?[0-9.]+)", r" at \1 C", where)


class Line:
    """One line of the electrical characteristics."""

    def __init__(self, label, conditions, unit, form, run, entries=None, low=None, typical=None, high=None, where=True):
        self.cells = [label, conditions, "", "", "", unit, run]
        if entries:
            smallest = min(entries, key=lambda entry: entry[1])
            greatest = max(entries, key=lambda entry: entry[1])
            self.cells[2], self.cells[4] = form % smallest[1], form % greatest[1]
            value = typical_of(entries)
            self.cells[3] = form % value if value is not None else ""
            if where and len(entries) > 1:
                self.cells[6] += ", least at %s, greatest at %s" % (place(smallest[0]), place(greatest[0]))
        for column, value in ((2, low), (3, typical), (4, high)):
            if value is not None:
                self.cells[column] = value if isinstance(value, str) else form % value

    def text(self):
        return "| %s |" % " | ".join(self.cells)


def corners_and_crossings(run, name, crossings, bench=None, every=False):
    """Return a row's values at the corners and at the crossings, with the run's words."""
    row = run.rows[name]
    bench = bench or row["figure"].split(".")[0]
    entries = nominal_values(run, name)
    at_crossings, netlist = crossings.values(bench, row["about"], every)
    where = "%s at %s (%s) and at the %d crossings of `%s` (%s)" % (
        bench, NOMINAL, run.netlist(bench, entries[0][0]), len(at_crossings), crossings.name(), netlist)
    return entries + at_crossings, where


def characteristic_lines(macro, section, crossings, linearity, pins, dut_text):
    """Return the lines of the electrical characteristics."""
    lines = []

    def macro_run(bench, where="tt"):
        return "%s at %s (%s)" % (bench, NOMINAL, macro.netlist(bench, where))

    # trimmed response
    entries, run = corners_and_crossings(macro, "centre_frequency", crossings)
    lines.append(Line("Centre frequency after trim", "code found at each corner", "MHz", "%.3f", run, entries))
    entries, run = corners_and_crossings(macro, "bandwidth", crossings)
    lines.append(Line("-3 dB bandwidth after trim", "code found at each corner", "MHz", "%.3f", run, entries))
    entries = printed_values(macro, "trim_ac", "irr_db")
    at_crossings, netlist = crossings.values("trim_ac", macro.rows["image_rejection_typical"]["about"])
    lines.append(Line("Image rejection, +2 MHz over -2 MHz", "no mismatch", "dB", "%.1f",
                      "%s and at the %d crossings of `%s` (%s)" % (macro_run("trim_ac"), len(at_crossings), crossings.name(), netlist),
                      entries + at_crossings))
    samples, count = sample_values(macro, "image_rejection")
    worst = min(samples, key=lambda entry: entry[1])
    lines.append(Line("Image rejection, +2 MHz over -2 MHz", "worst of %d mismatch samples at each corner" % count, "dB", "%.1f",
                      "%s, worst at %s" % (macro_run("trim_ac", samples[0][0]), place(worst[0])), low=worst[1]))
    samples, count = sample_values(macro, "centre_frequency_mismatch")
    lines.append(Line("Centre frequency after trim", "%d mismatch samples at each corner" % count, "MHz", "%.3f",
                      macro_run("trim_ac", samples[0][0]), samples))
    lines.append(Line("Passband gain at +2 MHz", "no mismatch", "dB", "%.2f", macro_run("trim_ac"),
                      printed_values(macro, "trim_ac", "gain_db")))

    # narrow mode
    lines += narrow_lines(macro, crossings, macro_run)

    # noise, offset and start-up
    entries = nominal_values(macro, "noise")
    lines.append(Line("Input-referred noise, 1 to 3 MHz", "85 C, estimated from .noise", "uVrms", "%.0f",
                      "noise at %s (%s)" % (NOMINAL, macro.netlist("noise", entries[0][0])), entries))
    samples_i, count = sample_values(macro, "offset_i")
    samples_q, _ = sample_values(macro, "offset_q")
    worst = max(samples_i + samples_q, key=lambda entry: entry[1])
    lines.append(Line("Differential output offset, I and Q", "untrimmed, worst of %d mismatch samples at each corner" % count, "mV",
                      "%.2f", "%s, worst at %s" % (macro_run("offset", samples_i[0][0]), place(worst[0])), high=worst[1]))
    entries, run = corners_and_crossings(macro, "startup_recovery", crossings)
    lines.append(Line("Output error 9 us after release from vdd", "inputs held at vdd through the supply ramp", "mV", "%.2f", run,
                      entries))
    lines += power_up_lines(macro, crossings)

    # supply
    lines.append(Line("Supply current", "normal operation, tones at +2 and -2 MHz", "mA", "%.2f", macro_run("system"),
                      printed_values(macro, "system", "idd_ma")))
    lines.append(Line("Supply current", "test mode, while the search runs", "mA", "%.2f", macro_run("system"),
                      printed_values(macro, "system", "idd_test_ma")))

    # pins
    entries = [(corner, linearity.number("zin_kohm_%s" % corner)) for corner in CORNERS]
    lines.append(Line("Input impedance, differential, each channel", "at 2 MHz", "kohm", "%.1f",
                      linearity.run("zin_kohm_tt").replace(" at tt,", " at %s," % NOMINAL), entries))
    entries = [(corner, linearity.number("zin_band_kohm_%s" % corner)) for corner in CORNERS]
    lines.append(Line("Input impedance, differential, each channel", "least from 1 to 3 MHz", "kohm", "%.1f",
                      linearity.run("zin_band_kohm_tt").replace(" at tt,", " at %s," % NOMINAL), entries, where=False))
    loads = [(node, spice_number(value)) for _, node, value in model_load_lines(dut_text)]
    lines.append(Line("Output load, each output pin to ground", "every filter bench runs with it", "pF", "%g",
                      "`benches/dut.sp`, the bench of every filter run", high=max(value for _, value in loads) * 1e12))
    lines += pin_lines(pins)
    for bit in range(5):
        entries = [(corner, linearity.number("trim%d_pf_%s" % (bit, corner))) for corner in CORNERS]
        lines.append(Line("Load of trim%d" % bit, "rising from 0 to vdd through 1 kohm, the other pins held", "pF", "%.3f",
                          linearity.run("trim%d_pf_tt" % bit).replace(" at tt,", " at %s," % NOMINAL), entries))

    # clock tolerance
    for error in (-2, 2):
        entries = [(corner, linearity.number("fc_clock_%s_%+g" % (corner, error))) for corner in CORNERS]
        lines.append(Line("Move of the centre frequency after trim", "bench clock %+g %% off 16 MHz" % error, "%", "%+.1f",
                          linearity.run("fc_clock_tt_%+g" % error).replace(" at tt,", " at %s," % NOMINAL), entries))

    # linearity at tt
    iip3 = linearity.entry("iip3_v")
    lines.append(Line("In-band IIP3, input-referred, per tone", "tones at +1.9 and +2.1 MHz, tt", "V peak differential", "%s",
                      linearity.run("iip3_v"), typical=iip3["Value"]))
    iip3 = linearity.entry("iip3_out_of_band_v")
    lines.append(Line("Out-of-band IIP3, input-referred, per tone", "tones at +4 and +6 MHz, product at +2 MHz, tt",
                      "V peak differential", "%s", linearity.run("iip3_out_of_band_v"), typical=iip3["Value"]))
    lines += range_lines(linearity)
    # area
    if section is None:
        lines.append(Line("Area of section A2", "drawn", "um^2", "%s", "not given, as the section has no sign-off report"))
    else:
        area = section.figure("section_a2.area_um2")
        lines.append(Line("Area of section A2", "drawn, the only drawn part of the filter", "mm^2", "%.3f",
                          "lvs of `%s`, `%s/report.json`" % (SECTION_CONFIG.relative_to(ROOT), section.name()),
                          typical=area / 1e6))
    return lines


# Words of the start-up time in the crossings record
START_ABOUT = crossings_module.PRINTED_FIGURES["power_up"][0][1]


def power_up_lines(macro, crossings):
    """Return the lines of the start from a supply ramp, at the corners and every crossing."""
    lines = []
    sequence = "datasheet's test-mode sequence from a 1 us supply ramp, code read on sdo"
    entries, run = corners_and_crossings(macro, "power_up_centre_frequency", crossings, every=True)
    lines.append(Line("Centre frequency after trim", sequence, "MHz", "%.3f", run, entries))
    entries, run = corners_and_crossings(macro, "power_up_bandwidth", crossings, every=True)
    lines.append(Line("-3 dB bandwidth after trim", sequence, "MHz", "%.3f", run, entries))
    entries = printed_values(macro, "power_up", "start_us")
    at_crossings, netlist = crossings.values("power_up", START_ABOUT, every=True)
    lines.append(Line("Start-up time", "from the end of a 1 us supply ramp until vcm and every common mode stay within "
                      "5 mV", "us", "%.1f", "power_up at %s (%s) and at the %d crossings of `%s` (%s)" % (
                          NOMINAL, macro.netlist("power_up", entries[0][0]), len(at_crossings), crossings.name(), netlist),
                      entries + at_crossings))
    ripple = []
    for name in ("power_up_vcm", "power_up_common_mode", "power_up_replica_common_mode"):
        entries, run = corners_and_crossings(macro, name, crossings, every=True)
        ripple += entries
    worst = max(ripple, key=lambda entry: entry[1])
    lines.append(Line("Ripple of vcm and of every common mode", "peak to peak from 20 to 40 us after a 1 us supply ramp",
                      "mV", "%.3f", "%s, worst at %s" % (run, place(worst[0])),
                      high=worst[1]))
    return lines


def range_lines(linearity):
    """Return the lines of the input range, saying where the gain expands."""
    lines = []
    value = linearity.entry("range_mv")["Value"]
    bound = value.split()[1] if value.startswith("above ") else value
    lines.append(Line("Largest input within 0.1 dB of the small-signal gain", "tone at +2 MHz, tt%s" % (
        ", no level run moves the gain by 0.1 dB" if value.startswith("above ") else ""), "mV peak differential", "%s",
        linearity.run("range_mv"), low=bound))
    change = linearity.number("change_largest_db")
    run = linearity.run("change_largest_db")
    lines.append(Line("Largest change of gain", "tone at +2 MHz up to the largest level run, tt, %s" % (
        "the gain expands" if change > 0 else "the gain compresses"), "dB", "%+.3f", run, typical=change))
    value = linearity.entry("change_1db_mv")["Value"]
    if value.startswith("above "):
        lines.append(Line("Input level for a 1 dB change of gain", "tone at +2 MHz, tt, the gain moves by less than 1 dB up to "
                          "the largest level run", "mV peak differential", "%s", linearity.run("change_1db_mv"),
                          low=value.split()[1]))
    else:
        lines.append(Line("Input level for a 1 dB change of gain", "tone at +2 MHz, tt", "mV peak differential", "%s",
                          linearity.run("change_1db_mv"), typical=value))
    return lines


PIN_LINES = (
    ("vcm_error_mv", "vcm output, less 0.4 vdd", "no load", "mV", "%+.2f"),
    ("vcm_rout_kohm", "vcm output resistance", "DC, +-2 uA into the pin", "kohm", "%.2f"),
    ("vcm_move_ua", "Current into or out of vcm that moves it by 1 %", "DC", "uA", "%.2f"),
    ("out_cm_move_mv", "Output common-mode move at that current", "DC", "mV", "%.1f"),
    ("iref_v", "iref pin voltage", "10 uA into the pin", "V", "%.3f"),
    ("mirror_error_pct", "Op-amp bias current less iref", "worst of the filter's eight outputs", "%", "%+.2f"),
    ("trim4_off_v", "Highest trim4 level that reads as 0", "fc, bandwidth and gain as with the pin at 0 V", "V", "%.3f"),
    ("trim4_on_v", "Lowest trim4 level that reads as 1", "fc, bandwidth and gain as with the pin at vdd", "V", "%.3f"),
    ("trim0_off_v", "Highest trim0 level that reads as 0", "fc, bandwidth and gain as with the pin at 0 V", "V", "%.3f"),
    ("trim0_on_v", "Lowest trim0 level that reads as 1", "fc, bandwidth and gain as with the pin at vdd", "V", "%.3f"),
    ("clk_vil_v", "clk, VIL", "the routed logic's input cell, kit cells on transistors", "V", "%.3f"),
    ("clk_vih_v", "clk, VIH", "the routed logic's input cell, kit cells on transistors", "V", "%.3f"),
    ("rst_n_vil_v", "rst_n, VIL", "the routed logic's input cell, kit cells on transistors", "V", "%.3f"),
    ("rst_n_vih_v", "rst_n, VIH", "the routed logic's input cell, kit cells on transistors", "V", "%.3f"),
    ("test_vil_v", "test, VIL", "the routed logic's input cell, kit cells on transistors", "V", "%.3f"),
    ("test_vih_v", "test, VIH", "the routed logic's input cell, kit cells on transistors", "V", "%.3f"),
    ("load_least_kohm", "Least resistor across each output pair",
     "gain within 0.1 dB, image rejection within 0.5 dB, fc within 0.5 % and bandwidth within 1 % of the unloaded AC run, "
     "and a 1 V tone's gain within 0.1 dB of the loaded AC gain", "kohm", "%g"),
)


def pin_lines(pins):
    """Return the lines of the pins record, over the corners and the crossings."""
    return [Line(label, conditions, unit, form, pins.run(family), pins.values(family))
            for family, label, conditions, unit, form in PIN_LINES]


def narrow_lines(macro, crossings, macro_run):
    """Return the lines of the narrow mode, at the corners and, where trim_ac gives them, at the crossings."""
    lines = []
    where = "%s and at the %d crossings of `%s` (%s)"
    for name, figure, label, form in (("narrow_centre_frequency", "fc_narrow_mhz", "centre frequency after trim", "%.3f"),
                                      ("narrow_image_rejection", "irr_narrow_db", "image rejection, +2 MHz over -2 MHz", "%.1f")):
        at_crossings, netlist = crossings.values("trim_ac", without_mismatch(macro.rows[name]["about"]))
        lines.append(Line("Narrow mode: %s" % label, "narrow high, code found at each corner, no mismatch", macro.rows[name]["unit"],
                          form, where % (macro_run("trim_ac"), len(at_crossings), crossings.name(), netlist),
                          printed_values(macro, "trim_ac", figure) + at_crossings))
    entries, run = corners_and_crossings(macro, "narrow_bandwidth", crossings)
    lines.append(Line("Narrow mode: -3 dB bandwidth after trim", "narrow high, code found at each corner", "MHz", "%.3f", run,
                      entries))
    samples, count = sample_values(macro, "narrow_image_rejection")
    worst = min(samples, key=lambda entry: entry[1])
    lines.append(Line("Narrow mode: image rejection", "worst of %d mismatch samples at each corner" % count, "dB", "%.1f",
                      "%s, worst at %s" % (macro_run("trim_ac", samples[0][0]), place(worst[0])), low=worst[1]))
    entries = nominal_values(macro, "narrow_noise")
    lines.append(Line("Narrow mode: input-referred noise, 1.5 to 2.5 MHz", "85 C, estimated from .noise", "uVrms", "%.0f",
                      "noise at %s (%s)" % (NOMINAL, macro.netlist("noise", entries[0][0])), entries))
    lines.append(Line("Settling after narrow rises", "gain at +2 MHz within 1 % of its final value", "us", "%.2f",
                      macro_run("system"), printed_values(macro, "system", "settle_narrow_us")))
    return lines


def model_load_lines(dut_text):
    from .model import LOAD_LINE

    loads = LOAD_LINE.findall(dut_text)
    if len(loads) != 4:
        raise MeasurementError("benches/dut.sp has %d output load capacitors, not 4" % len(loads))
    return loads


def characteristics_table(macro, section, crossings, linearity, pins, dut_text):
    lines = [
        "Generated by `make datasheet` (robiq/datasheet.py) from `%s/report.json` (signoff %s, verdict %s), `%s`, `%s` and `%s`."
        % (macro.name(), macro.version, macro.verdict, crossings.name(), linearity.name(), pins.name()),
        "Do not edit it by hand.",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit | Run |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [line.text() for line in characteristic_lines(macro, section, crossings, linearity, pins, dut_text)]
    return "\n".join(lines)


# summary of the README

def summary_table(macro, section, crossings):
    """Return the README's table of main results."""
    rows = []

    def limit(name):
        return limit_with_unit(macro.rows[name])

    for name, label in (("centre_frequency", "Centre frequency after trim"), ("bandwidth", "-3 dB bandwidth after trim")):
        entries, run = corners_and_crossings(macro, name, crossings)
        values = [value for _, value in entries]
        rows.append((label, "%.3f to %.3f MHz" % (min(values), max(values)), limit(name), run))
    samples, count = sample_values(macro, "image_rejection")
    rows.append(("Image rejection, +2 MHz over -2 MHz", "%.1f dB or more over %d mismatch samples at each corner"
                 % (min(value for _, value in samples), count), limit("image_rejection"),
                 "trim_ac at %s (%s)" % (NOMINAL, macro.netlist("trim_ac", samples[0][0]))))
    entries = nominal_values(macro, "noise")
    rows.append(("Input-referred noise, 1 to 3 MHz at 85 C", "%.0f uVrms or less" % max(value for _, value in entries), limit("noise"),
                 "noise at %s (%s), estimated from .noise" % (NOMINAL, macro.netlist("noise", entries[0][0]))))
    samples_i, count = sample_values(macro, "offset_i")
    samples_q, _ = sample_values(macro, "offset_q")
    rows.append(("Differential output offset, untrimmed", "%.2f mV or less over %d mismatch samples at each corner"
                 % (max(value for _, value in samples_i + samples_q), count), limit("offset_i"),
                 "offset at %s (%s)" % (NOMINAL, macro.netlist("offset", samples_i[0][0]))))
    entries = nominal_values(macro, "supply_current")
    rows.append(("Supply current at tt", "%.2f mA" % typical_of(entries), limit("supply_current"),
                 "system at tt (%s)" % macro.netlist("system", "tt")))
    if section is None:
        rows.append(("Area of section A2", "not given", "", "the section has no sign-off report"))
    else:
        rows.append(("Area of section A2, the only drawn section", "%.3f mm^2" % (section.figure("section_a2.area_um2") / 1e6), "",
                     "lvs of `%s`" % SECTION_CONFIG.relative_to(ROOT)))
    lines = [
        "Generated by `make datasheet` (robiq/datasheet.py) from `%s/report.json` (signoff %s, verdict %s)%s and `%s`."
        % (macro.name(), macro.version, macro.verdict,
           ", `%s/report.json` (verdict %s)" % (section.name(), section.verdict) if section else "", crossings.name()),
        "Do not edit it by hand. The datasheet, `doc/datasheet.md`, gives every figure with its run.",
        "",
        "| Figure | Result | Specification | Run |",
        "|---|---|---|---|",
    ]
    lines += ["| %s |" % " | ".join(row) for row in rows]
    return "\n".join(lines)


# make targets of the README, each with the wall time of its last run

TARGETS = (
    ("crossings", "Each block's shortest bench and the power-up benches at the crossings of the specification's ranges that the three corners leave out",
     ("doc/crossings.md",), "CROSSINGS_RECORD"),
    ("trim", "Test mode at each corner and at -40, 27 and 85 C, the held code and the replica offset runs", ("doc/trim.md",),
     "TRIM_RECORD"),
    ("model-sweep", "The model bench at each corner, then the model from -6 to +6 MHz",
     ("doc/model_sweep.md", "doc/model_sweep.png"), "MODEL_SWEEP_RECORD"),
    ("linearity", "Tones in and beyond the band and the input range at tt, the search with the bench clock 2 % off at each "
     "corner, the input impedance and a step on each trim pin", ("doc/linearity.md",), "LINEARITY_RECORD"),
    ("pins", "The vcm and iref pins, the logic pins' thresholds and a resistive output load at the corners and crossings",
     ("doc/pins.md",), "PINS_RECORD"),
    ("system-gates", "The system bench at each corner with the logic as kit cells on transistors", ("doc/system_gates.md",),
     "GATES_RECORD"),
    ("plots", "trim_ac at tt, and the noise bench at tt and 85 C", ("doc/response_tt.png", "doc/noise_tt.png"), None),
    ("datasheet", "The tables of the last sign-off run, with the records",
     ("doc/datasheet.md", "the tables of this README"), None),
)
WALL_LINE = re.compile(r"^([^|\n]*in [0-9.]+ minutes of wall time)\.\s*$", re.MULTILINE)
NGSPICE_MINUTES = "ngspice wall time (min)"


def wall_time(path):
    """Return the wall time that a record gives for its last run, or say that it gives none."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("%s is missing" % path)
    name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    text = path.read_text()
    lines = WALL_LINE.findall(text)
    if len(lines) > 1:
        raise MeasurementError("%s gives %d wall times" % (name, len(lines)))
    if lines:
        return "%s (`%s`)" % (lines[0].strip(), name)
    for header, rows in markdown_tables(text):
        if NGSPICE_MINUTES in header:
            try:
                longest = max(float(row[NGSPICE_MINUTES]) for row in rows)
            except ValueError:
                raise MeasurementError("%s: a corner has no wall time" % name) from None
            return "%d runs at once, the longest %.0f minutes of ngspice (`%s`)" % (len(rows), longest, name)
    return "not recorded in `%s`" % name


def targets_table():
    """Return the README's table of make targets, each with its record's wall time."""
    lines = [
        "Generated by `make datasheet` (robiq/datasheet.py) from each record's own account of its last run.",
        "Do not edit it by hand.",
        "",
        "| Target | What it runs | Writes | Last run |",
        "|---|---|---|---|",
    ]
    for target, what, writes, record in TARGETS:
        last = wall_time(globals()[record]) if record else "not timed"
        lines.append("| `make %s` | %s | %s | %s |" % (target, what, ", ".join(
            "`%s`" % name if "/" in name else name for name in writes), last))
    return "\n".join(lines)


# figures that other documents quote

FIGURE_SPAN = re.compile(r"<!-- figure (\w+) -->(.*?)<!-- end -->")
SUBSTITUTION = re.compile(r"\|(\w+)\|")


def drift_text(record=TRIM_RECORD):
    """Return the move of fc with the code found at 27 C held at -40 and 85 C, from the trim record."""
    path = Path(record)
    if not path.is_file():
        raise MeasurementError("%s is missing (run make trim)" % path)
    found, held = None, None
    for header, rows in markdown_tables(path.read_text()):
        if "Code held" in header:
            held = rows
        elif "Code found" in header and "Bandwidth after trim (MHz)" in header:
            found = rows
    if found is None or held is None:
        raise MeasurementError("%s lacks the test mode or the held code table" % path)
    try:
        trimmed = {row["Corner"]: float(row["fc after trim (MHz)"]) for row in found if row["Temperature (C)"] == "27"}
        moves = [float(row["fc with the code held (MHz)"]) / trimmed[row["Corner"]] - 1 for row in held]
    except (ValueError, KeyError) as error:
        raise MeasurementError("%s: a held code run has no figure (%s)" % (path, error)) from None
    name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return "%+.1f to %+.1f %% (held_code against test_mode at 27 C, `%s`)" % (100 * min(moves), 100 * max(moves), name)


def quoted_figures(macro, crossings, record=TRIM_RECORD):
    """Return the figures that the review and the failure list quote, each with its run."""
    figures = {}
    source = "sign-off run `%s`" % macro.name()

    samples, count = sample_values(macro, "centre_frequency_mismatch")
    values = [value for _, value in samples]
    figures["fc_mismatch"] = "%.3f to %.3f MHz over %d samples at each corner (trim_ac, %s, %s)" % (
        min(values), max(values), count, macro.netlist("trim_ac", samples[0][0]), source)
    entries, run = corners_and_crossings(macro, "startup_recovery", crossings)
    figures["startup_worst"] = "%.2f mV, the worst of %s, %s" % (max(value for _, value in entries), run, source)
    figures["drift"] = drift_text(record)

    # trimmed codes and figures
    noise = dict(nominal_values(macro, "noise"))
    slow = next(where for where in noise if corner_of(where) == "slow")
    tt = next(where for where in noise if corner_of(where) == "tt")
    figures["noise_code_slow"] = "%d (noise at slow and 85 C, %s)" % (macro.printed("noise", slow, "code"), source)
    figures["noise_tt"] = "%.0f uVrms (noise at tt and 85 C, %s, %s)" % (noise[tt], macro.netlist("noise", tt), source)
    fc = dict(nominal_values(macro, "centre_frequency"))
    figures["trim_tt"] = "code %d and fc %.3f MHz (trim_ac at tt, %s, %s)" % (
        macro.printed("trim_ac", "tt", "code"), fc["tt"], macro.netlist("trim_ac", "tt"), source)
    model = dict(nominal_values(macro, "model_centre_frequency"))
    figures["model_fc_tt"] = "%.3f MHz (model at tt, %s)" % (model["tt"], source)

    # least loop figures over the corners and crossings
    entries, run = corners_and_crossings(macro, "common_mode_loop_gain", crossings)
    figures["cm_loop_gain_least"] = "%.1f dB, the least of %s, %s" % (min(value for _, value in entries), run, source)
    entries, run = corners_and_crossings(macro, "replica_phase_margin", crossings)
    figures["replica_margin_least"] = "%.1f degrees, the least of %s, %s" % (min(value for _, value in entries), run, source)
    return figures


def fill_spans(text, figures, document):
    """Fill each marked figure of a Markdown document."""
    names = [name for name, _ in FIGURE_SPAN.findall(text)]
    unknown = sorted(set(names) - set(figures))
    if unknown:
        raise MeasurementError("%s quotes %s, which the generator does not give" % (document, ", ".join(unknown)))
    return FIGURE_SPAN.sub(lambda match: "<!-- figure %s -->%s<!-- end -->" % (match.group(1), figures[match.group(1)]), text)


def fill_substitutions(text, figures, document):
    """Write the substitution definitions of every figure that an RST document quotes."""
    begin, end = ".. figures begin", ".. figures end"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasurementError("%s needs one '%s' and one '%s' after it" % (document, begin, end))
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    used = sorted(set(SUBSTITUTION.findall(head + tail)))
    unknown = [name for name in used if name not in figures]
    if unknown:
        raise MeasurementError("%s quotes %s, which the generator does not give" % (document, ", ".join(unknown)))
    definitions = ["", ".. Generated by make datasheet (robiq/datasheet.py). Do not edit them by hand.", ""]
    definitions += [".. |%s| replace:: %s" % (name, figures[name].replace("`", "``")) for name in used]
    return "%s%s\n%s\n\n%s%s" % (head, begin, "\n".join(definitions), end, tail)


def replace_between(text, name, body):
    """Replace the text between a pair of marker comments."""
    begin, end = "<!-- %s begin -->" % name, "<!-- %s end -->" % name
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasurementError("the datasheet needs one %s and one %s after it" % (begin, end))
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return "%s%s\n%s\n%s%s" % (head, begin, body, end, tail)


def missing_images(text, folder):
    return [path for path in IMAGE.findall(text) if not (Path(folder) / path).is_file()]


def main(arguments):
    document = Path(arguments[0]) if arguments else DOCUMENT
    try:
        for path in (document, README, REVIEW, FAILURES, DUT):
            if not path.is_file():
                raise MeasurementError("%s is missing" % path)
        print("reading %s and %s" % (MACRO_RUN, SECTION_RUN), flush=True)
        macro = SignoffRun(MACRO_RUN, MACRO_CONFIG)
        section = SignoffRun(SECTION_RUN, SECTION_CONFIG) if SECTION_RUN.is_dir() else None
        print("reading %s, %s and %s" % (CROSSINGS_RECORD, LINEARITY_RECORD, PINS_RECORD), flush=True)
        crossings = Crossings(CROSSINGS_RECORD)
        linearity = Linearity(LINEARITY_RECORD)
        pins = Pins(PINS_RECORD)

        # fill the datasheet
        text = replace_between(document.read_text(), "results",
                               results_table(MACRO_RUN, SECTION_RUN, ROWS, MACRO_CONFIG, SECTION_CONFIG))
        text = replace_between(text, "characteristics",
                               characteristics_table(macro, section, crossings, linearity, pins, DUT.read_text()))
        print("reading %s" % TRIM_RECORD, flush=True)
        for name in QUOTES:
            text = replace_between(text, name, quoted_table(name, TRIM_RECORD))

        # fill the README and the figures that other documents quote
        readme = replace_between(README.read_text(), "summary", summary_table(macro, section, crossings))
        readme = replace_between(readme, "targets", targets_table())
        figures = quoted_figures(macro, crossings, TRIM_RECORD)
        review = fill_substitutions(REVIEW.read_text(), figures, REVIEW.name)
        failures = fill_spans(FAILURES.read_text(), figures, FAILURES.name)
    except MeasurementError as error:
        print("robiq.datasheet failed: %s" % error, file=sys.stderr)
        return 1
    for path, content in ((document, text), (README, readme), (REVIEW, review), (FAILURES, failures)):
        path.write_text(content)
        print("wrote %s" % path, flush=True)

    # Fail on a picture that is not made yet
    missing = missing_images(text, document.parent) + missing_images(readme, README.parent)
    for path in missing:
        print("robiq.datasheet: %s is named but missing" % path, file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
