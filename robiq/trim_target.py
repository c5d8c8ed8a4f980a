"""Test mode at every corner and temperature"""

import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from . import post, recorded, response, trim
from .errors import MeasurementError

ROOT = recorded.ROOT
BUILD = ROOT / "build" / "trim"
CONFIG = BUILD / "robiq.toml"
REPORT = ROOT / "doc" / "trim.md"

CORNERS = ("tt", "slow", "fast")
TEMPERATURES = (-40, 27, 85)
TRIM_TEMPERATURE = 27
PRESET_CODE = 16

# Design review cases 3 and 6
OFFSET_MV = 3.0
# None runs at the corner's own temperature
OFFSET_RUNS = (("tt", None), ("slow", None), ("fast", None), ("slow", 85))

# Runs at once, each one ngspice thread
WORKERS = 2

# Replica amplifier line that the offset source cuts
AMPLIFIER = re.compile(r"^(XOA\s+)sp(\s+sn\s+outp\s+outn\s+outp\s+outn\s+vcm\s+ibias\s+vdd\s+vss\s+opamp\s*)$", re.MULTILINE)
REPLICA = re.compile(r"^\.subckt\s+replica\s.*?^\.ends\s+replica\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def offset_netlist(text, offset_mv):
    """Return the cell netlist with a source in series with the replica amplifier's positive input."""
    blocks = REPLICA.findall(text)
    if len(blocks) != 1:
        raise MeasurementError("the netlist holds %d replica subcircuits, not 1" % len(blocks))
    block = blocks[0]
    lines = AMPLIFIER.findall(block)
    if len(lines) != 1:
        raise MeasurementError("the replica holds %d amplifier lines of the expected form, not 1" % len(lines))
    changed = AMPLIFIER.sub(lambda match: "%ssp_offset%s\n* offset source of the trim record\nVOFFSET sp_offset sp dc %gm"
                            % (match.group(1), match.group(2).rstrip(), offset_mv), block)
    return text.replace(block, changed)


def parameter(name):
    """Return a number that signoff passes as SIGNOFF_NAME."""
    value = os.environ.get("SIGNOFF_%s" % name.upper())
    if value is None:
        raise MeasurementError("SIGNOFF_%s is not set (run with --at %s=VALUE)" % (name.upper(), name))
    try:
        return float(value)
    except ValueError:
        raise MeasurementError("SIGNOFF_%s is %r, not a number" % (name.upper(), value)) from None


def response_at(folder, code, name, narrow=False):
    """Run both quadrature AC runs at a code in a mode and return their figures."""
    return response.trim_ac_figures(*trim.quadrature_runs(folder, code, name, narrow=narrow))


def test_mode(folder):
    code = trim.search(folder)
    before = response_at(folder, PRESET_CODE, "preset")
    after = response_at(folder, code, "trimmed")
    narrow = response_at(folder, code, "trimmed_narrow", narrow=True)
    return {
        "code": code,
        "fc_before_mhz": before["fc_mhz"],
        "bw_before_mhz": before["bw_mhz"],
        "fc_mhz": after["fc_mhz"],
        "bw_mhz": after["bw_mhz"],
        "irr_db": after["irr_db"],
        "fc_narrow_mhz": narrow["fc_mhz"],
        "bw_narrow_mhz": narrow["bw_mhz"],
        "irr_narrow_db": narrow["irr_db"],
    }


def held_code(folder):
    code = parameter("held_code")
    if code != int(code) or not 0 <= code <= 31:
        raise MeasurementError("held_code %g is not a code" % code)
    figures = response_at(folder, int(code), "held")
    figures["code"] = int(code)
    return figures


def replica_offset(folder):
    offset_mv = parameter("replica_offset_mv")
    source = trim.environment_file("SIGNOFF_NETLIST")
    with open(source) as stream:
        text = offset_netlist(stream.read(), offset_mv)
    copy = os.path.join(folder, "cells_offset.spice")
    with open(copy, "w") as stream:
        stream.write(text)
    print("wrote %s with %g mV in series with the replica amplifier" % (copy, offset_mv), flush=True)

    # Point every deck of this process at the copy
    os.environ["SIGNOFF_NETLIST"] = copy
    code = trim.search(folder)
    figures = response_at(folder, code, "trimmed")
    return {"code": code, "fc_mhz": figures["fc_mhz"], "bw_mhz": figures["bw_mhz"], "offset_mv": offset_mv}


BENCHES = {"test_mode": test_mode, "held_code": held_code, "replica_offset": replica_offset}


def trim_cells():
    """Return the cell list of the sign-off trim_ac bench."""
    with open(ROOT / "signoff" / "robiq.toml", "rb") as stream:
        configuration = tomllib.load(stream)
    for bench in configuration.get("bench", []):
        if bench.get("name") == "trim_ac":
            return bench["cell"]
    raise MeasurementError("signoff/robiq.toml has no trim_ac bench")


def centre_limits():
    """Return the specification's centre frequency range."""
    with open(ROOT / "signoff" / "robiq.limits.toml", "rb") as stream:
        limits = tomllib.load(stream)
    for row in limits.get("spec", []):
        if row.get("name") == "centre_frequency":
            return row["min"], row["max"]
    raise MeasurementError("the limits have no centre_frequency row")


def write_config():
    cells = ", ".join('"%s"' % cell for cell in trim_cells())
    blocks = []
    for name in BENCHES:
        blocks.append([
            "[[bench]]",
            'name = "%s"' % name,
            'command = "python3 -m robiq.trim_target %s"' % name,
            "cell = [%s]" % cells,
        ])
    recorded.write_config(CONFIG, "robiq/trim_target.py: the sign-off configuration with the trim record's benches added.",
                          blocks)


def corner_temperature(corner):
    with open(ROOT / "signoff" / "robiq.limits.toml", "rb") as stream:
        limits = tomllib.load(stream)
    for row in limits.get("corner", []):
        if row.get("name") == corner:
            return row["temp"]
    raise MeasurementError("the limits have no corner %s" % corner)


class Job:
    """One bench at one corner with its --at settings, and its outcome."""

    def __init__(self, bench, corner, temperature, **settings):
        self.bench = bench
        self.corner = corner
        self.temperature = temperature
        self.settings = settings
        self.figures = {}
        self.netlist = ""
        self.failure = None

    def name(self):
        parts = [self.bench, self.corner, "%d" % self.temperature]
        parts += ["%s_%g" % item for item in sorted(self.settings.items())]
        return "_".join(parts).replace("-", "m")

    def run(self):
        folder = BUILD / "runs" / self.name()
        at = [("temp", self.temperature)] + sorted(self.settings.items())
        print("running %s" % self.name(), flush=True)
        result = recorded.simulate(CONFIG, self.bench, self.corner, folder, BUILD / "runs" / ("%s.log" % self.name()), at)
        self.netlist = result.netlist()
        self.figures = result.figures()
        if result.returncode != 0 or "code" not in self.figures or "fc_mhz" not in self.figures:
            self.failure = "run failed, exit %d: %s" % (result.returncode, result.last_line())
            self.figures = {}
        print("finished %s: %s" % (self.name(), self.failure or "code %d" % self.figures["code"]), flush=True)
        return self


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(Job.run, jobs))


def number(job, name, form="%.3f"):
    if job.failure:
        return ""
    return form % job.figures[name]


def status(job, low, high):
    if job.failure:
        return job.failure
    if low <= job.figures["fc_mhz"] <= high:
        return "fc inside %g to %g MHz" % (low, high)
    return "fc outside %g to %g MHz" % (low, high)


def write_report(searches, held, offsets, minutes):
    low, high = centre_limits()
    lines = [
        "# Trim record",
        "",
        "Generated by `make trim` (robiq/trim_target.py) from `signoff sim` runs without mismatch.",
        "Do not edit it by hand.",
        "",
        "Each run simulates the trim loop on transistors with the corner's models, supply and resistor and capacitor",
        "corners, at the temperature given. The netlist column is the one that signoff printed for the run.",
        "The search logic is the flow's routed netlist on the kit's functional cell models, in d_cosim.",
        "The centre frequency (fc) and the -3 dB bandwidth come from the two quadrature AC runs at the code named.",
        "",
        "## Search at each corner and temperature",
        "",
        "The search runs from reset in test mode (bench test_mode). fc before trim is read at code %d in the wide" % PRESET_CODE,
        "mode. After trim the filter runs at the code found with narrow low and then with narrow high. The status",
        "judges the wide mode's fc.",
        "",
        "| Corner | Temperature (C) | Code found | fc at code %d (MHz) | fc after trim (MHz) | Bandwidth after trim (MHz) | Image rejection after trim (dB) | fc after trim, narrow (MHz) | Bandwidth after trim, narrow (MHz) | Image rejection after trim, narrow (dB) | Netlist | Status |" % PRESET_CODE,
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for job in searches:
        lines.append("| %s | %d | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            job.corner, job.temperature, number(job, "code", "%d"), number(job, "fc_before_mhz"), number(job, "fc_mhz"),
            number(job, "bw_mhz"), number(job, "irr_db", "%.1f"), number(job, "fc_narrow_mhz"), number(job, "bw_narrow_mhz"),
            number(job, "irr_narrow_db", "%.1f"), job.netlist, status(job, low, high)))
    lines += [
        "",
        "## Code found at %d C, held at other temperatures" % TRIM_TEMPERATURE,
        "",
        "The code that the search found at %d C is forced on the trim pins at each other temperature (bench held_code)." % TRIM_TEMPERATURE,
        "",
        "| Corner | Temperature (C) | Code held | fc with the code held (MHz) | fc with the code found there (MHz) | Netlist | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    own = {(job.corner, job.temperature): job for job in searches}
    for job in held:
        there = own[(job.corner, job.temperature)]
        code = "%d" % job.settings["held_code"] if "held_code" in job.settings else ""
        lines.append("| %s | %d | %s | %s | %s | %s | %s |" % (
            job.corner, job.temperature, code, number(job, "fc_mhz"), number(there, "fc_mhz"), job.netlist,
            status(job, low, high)))
    lines += [
        "",
        "## Replica with an offset source",
        "",
        "A source of %g mV in series with the replica amplifier's positive input is added to a generated copy of the" % OFFSET_MV,
        "cell netlist, and the search runs on that copy (bench replica_offset). The code without the source is the one",
        "found in test mode at the same corner and temperature.",
        "",
        "| Corner | Temperature (C) | Offset (mV) | Code found | Code without the source | fc after trim (MHz) | Netlist | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for job in offsets:
        there = own.get((job.corner, job.temperature))
        lines.append("| %s | %d | %+g | %s | %s | %s | %s | %s |" % (
            job.corner, job.temperature, job.settings["replica_offset_mv"], number(job, "code", "%d"),
            number(there, "code", "%d") if there else "not run", number(job, "fc_mhz"), job.netlist,
            status(job, low, high)))
    failed = sum(1 for job in searches + held + offsets if job.failure)
    lines += [
        "",
        "## Runs",
        "",
        "%d runs of which %d failed, %d at once, in %.1f minutes of wall time." % (
            len(searches + held + offsets), failed, WORKERS, minutes),
    ]
    REPORT.write_text("\n".join(lines) + "\n")
    print("wrote %s" % REPORT, flush=True)
    return failed


class NotRun:
    """A held-code run that could not start, because its search failed."""

    def __init__(self, corner, temperature, reason):
        self.bench = "held_code"
        self.corner = corner
        self.temperature = temperature
        self.settings = {}
        self.figures = {}
        self.netlist = ""
        self.failure = reason


def record():
    started = time.monotonic()
    write_config()

    # Search at every corner and temperature, and with the offset source
    searches = [Job("test_mode", corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    offsets = []
    for corner, temperature in OFFSET_RUNS:
        for sign in (1, -1):
            offsets.append(Job("replica_offset", corner, corner_temperature(corner) if temperature is None else temperature,
                               replica_offset_mv=sign * OFFSET_MV))
    run_all(searches + offsets)

    # Hold each corner's 27 C code at the other temperatures
    held, pending = [], []
    for corner in CORNERS:
        found = next(job for job in searches if job.corner == corner and job.temperature == TRIM_TEMPERATURE)
        for temperature in TEMPERATURES:
            if temperature == TRIM_TEMPERATURE:
                continue
            if found.failure:
                held.append(NotRun(corner, temperature, "not run, as the search at %d C failed" % TRIM_TEMPERATURE))
            else:
                job = Job("held_code", corner, temperature, held_code=int(found.figures["code"]))
                held.append(job)
                pending.append(job)
    run_all(pending)

    minutes = (time.monotonic() - started) / 60
    failed = write_report(searches, held, offsets, minutes)
    print("%d runs failed, %.1f minutes of wall time" % (failed, minutes), flush=True)
    return 1 if failed else 0


def main(arguments):
    if arguments in ([], ["record"]):
        return record()
    return post.run_bench("robiq.trim_target", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
