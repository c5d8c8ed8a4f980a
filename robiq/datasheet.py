"""Datasheet tables from the last sign-off run"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from . import trim_target
from .errors import MeasurementError
from .recorded import EXTRACTED

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "datasheet.md"
TRIM_RECORD = ROOT / "doc" / "trim.md"
MACRO_RUN = ROOT / "build" / "signoff" / "robiq"
SECTION_RUN = ROOT / "build" / "signoff" / "section_a2"
MACRO_CONFIG = ROOT / "signoff" / "robiq.toml"
SECTION_CONFIG = ROOT / "signoff" / "section_a2.toml"

CORNERS = ("tt", "slow", "fast")
FIGURE_LINE = r"^\s*%s\s*=\s*(\S+)\s*$"
LOGS = ("command.log", "post.log", "run.log")
IMAGE = re.compile(r"!\[[^\]]*\]\(([^)]+)\)")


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
    Row("Centre frequency after trim (MHz)", spec="centre_frequency", form="%.3f"),
    Row("-3 dB bandwidth after trim (MHz)", spec="bandwidth", form="%.3f"),
    Row("Image rejection without mismatch (dB)", spec="image_rejection_typical", form="%.1f"),
    Row("Image rejection, worst of {samples} mismatch samples (dB)", spec="image_rejection", form="%.1f"),
    Row("Centre frequency, range of {samples} mismatch samples (MHz)", spec="centre_frequency_mismatch", form="%.3f"),
    Row("Output offset of I, worst of {samples} samples (mV)", spec="offset_i", stretch="offset_i_stretch", form="%.2f"),
    Row("Output offset of Q, worst of {samples} samples (mV)", spec="offset_q", stretch="offset_q_stretch", form="%.2f"),
    Row("Input-referred noise, 1 to 3 MHz at 85 C (uVrms)", spec="noise", form="%.0f"),
    Row("Differential phase margin, worse of codes 0 and 31 (degrees)", spec="differential_phase_margin", form="%.1f"),
    Row("Common-mode phase margin, worse of codes 0 and 31 (degrees)", spec="common_mode_phase_margin", form="%.1f"),
    Row("Common-mode loop DC gain, worse of codes 0 and 31 (dB)", spec="common_mode_loop_gain", form="%.1f"),
    Row("Replica op-amp phase margin, worst of reset and ramp (degrees)", spec="replica_phase_margin", form="%.1f"),
    Row("Output error 9 us after release from vdd (mV)", spec="startup_recovery", form="%.2f"),
    Row("Wrong comparator decisions on 1 mV and 10 mV steps", spec="comparator_decisions", form="%d"),
    Row("Model against transistors, image rejection (dB)", spec="model_agreement", form="%.3f",
        netlist="model fitted to the sections, against the transistors"),
    Row("Image rejection of the model (dB)", spec="model_image_rejection", form="%.1f",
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
        text = document.read_text() if document.is_file() else None
        if text is None:
            raise MeasurementError("%s is missing" % document)
        print("reading %s and %s" % (MACRO_RUN.relative_to(ROOT), SECTION_RUN.relative_to(ROOT)), flush=True)
        text = replace_between(text, "results", results_table())
        print("reading %s" % TRIM_RECORD.relative_to(ROOT), flush=True)
        for name in QUOTES:
            text = replace_between(text, name, quoted_table(name))
    except MeasurementError as error:
        print("robiq.datasheet failed: %s" % error, file=sys.stderr)
        return 1
    document.write_text(text)
    print("wrote %s" % document, flush=True)

    # Fail on a picture that is not made yet
    missing = missing_images(text, document.parent)
    for path in missing:
        print("robiq.datasheet: %s names %s, which is missing" % (document, path), file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
