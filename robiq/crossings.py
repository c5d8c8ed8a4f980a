"""Block benches at the crossings of process, supply, temperature and passives"""

import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from . import recorded

ROOT = recorded.ROOT
BUILD = ROOT / "build" / "crossings"
CONFIG = BUILD / "robiq.toml"
REPORT = ROOT / "doc" / "crossings.md"

# Crossings that the three locked corners leave out
# Each is its name, process, supply, temperature, resistor and capacitor
# corners. The first four hold resistors and capacitors at one corner. The
# kit's mixed corners follow, where the op-amp's phase lag or its
# compensation is at its worst, and ss at 1.62 V and 85 C with both high,
# where the switches' on-resistance is highest.
CROSSINGS = (
    ("ss_cold_low_rc", "ss", 1.62, -40, "low", "low"),
    ("ff_hot_high_rc", "ff", 1.62, 85, "high", "high"),
    ("ff_cold_high_rc", "ff", 1.62, -40, "high", "high"),
    ("ss_hot_low_rc", "ss", 1.98, 85, "low", "low"),
    ("ff_hot_low_res_high_cap", "ff", 1.62, 85, "low", "high"),
    ("ss_hot_low_res_high_cap", "ss", 1.62, 85, "low", "high"),
    ("ff_cold_high_res_low_cap", "ff", 1.98, -40, "high", "low"),
    ("ff_cold_low_res_high_cap", "ff", 1.62, -40, "low", "high"),
    ("ss_hot_high_rc", "ss", 1.62, 85, "high", "high"),
)

# Crossings of the supply and temperature ranges with each process corner
# The passives stay typical. The power-up benches run here as well as at the
# crossings above, since the start-up of the op-amps' common-mode loops moves
# with supply and temperature.
SUPPLY_TEMPERATURE = tuple(
    ("%s_%s_%s" % (process, "low" if vdd < 1.8 else "high", "cold" if temp < 0 else "hot"), process, vdd, temp, "typ", "typ")
    for process in ("tt", "ss", "ff") for vdd in (1.62, 1.98) for temp in (-40, 85))

# The shortest bench of each block, and the op-amp's gain bench
BENCHES = ("loop", "replica_loop", "opamp_ac", "replica", "comparator", "startup", "trim_ac")

# The power-up benches, run at both sets of crossings
POWER_UP_BENCHES = ("power_up", "power_up_search")

# Runs at once, each one ngspice thread
WORKERS = 6

# Figures of rows that judge only a mismatch run, shown against their rows' limits
# A crossing runs without mismatch, so signoff's table leaves these rows out.
MISMATCH_ROWS = {
    "trim_ac": ("narrow_centre_frequency", "narrow_image_rejection"),
}
SIGNOFF_CONFIG = ROOT / "signoff" / "robiq.toml"

# Printed figures that no row judges, kept beside a bench's rows: name, words and unit
PRINTED_FIGURES = {
    "power_up": (("start_us", "start-up time after the supply ramp", "us"),),
}


def corner_blocks(corners=CROSSINGS):
    """Return the [[corner]] block of each crossing."""
    return [[
        "[[corner]]",
        'name = "%s"' % name,
        'process = "%s"' % process,
        "vdd = %g" % vdd,
        "temp = %d" % temp,
        'res = "%s"' % res,
        'cap = "%s"' % cap,
    ] for name, process, vdd, temp, res, cap in corners]


def corners_table(corners, first="Crossing"):
    """Return the Markdown table of corners given as name, process, supply, temperature, resistors and capacitors."""
    lines = [
        "| %s | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |" % first,
        "|---|---|---|---|---|---|",
    ]
    for name, process, vdd, temp, res, cap in corners:
        lines.append("| %s | %s | %g | %d | %s | %s |" % (name, process, vdd, temp, res, cap))
    return lines


def write_config():
    """Write the configuration that adds the crossings to the sign-off corners."""
    recorded.write_config(CONFIG, "robiq/crossings.py: the sign-off configuration with the crossing corners added.",
                          corner_blocks(CROSSINGS + SUPPLY_TEMPERATURE))


def mismatch_rows(config=None):
    """Return each bench's mismatch rows from the sign-off configuration: name, about, figure, limits and unit."""
    config = config or SIGNOFF_CONFIG
    with open(config, "rb") as stream:
        specs = {spec["name"]: spec for spec in tomllib.load(stream).get("spec", [])}
    rows = {}
    for bench, names in MISMATCH_ROWS.items():
        for name in names:
            if name not in specs:
                raise KeyError("%s has no row %s" % (config, name))
            spec = specs[name]
            figure = spec["figure"].split(".", 1)
            if figure[0] != bench:
                raise KeyError("row %s judges %s, not bench %s" % (name, spec["figure"], bench))
            rows.setdefault(bench, []).append((spec["about"], figure[1], spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return rows


def limit_text(low, high):
    parts = []
    if low is not None:
        parts.append("at least %g" % low)
    if high is not None:
        parts.append("at most %g" % high)
    return ", ".join(parts)


def without_mismatch(about):
    """Return the words of a mismatch row's figure shown without mismatch."""
    return "%s (no mismatch)" % about


def printed_rows(bench, figures, rows):
    """Return a table row for each mismatch row's figure as printed without mismatch."""
    table = []
    for about, name, low, high, unit in rows.get(bench, ()):
        about = without_mismatch(about)
        if name not in figures:
            table.append((about, limit_text(low, high), "", "not printed"))
            continue
        value = figures[name]
        inside = (low is None or value >= low) and (high is None or value <= high)
        table.append((about, limit_text(low, high), "%.5g %s" % (value, unit),
                      "within the row's limits" if inside else "outside the row's limits"))
    return table


def printed_figures(bench, figures):
    """Return a table row for each printed figure of PRINTED_FIGURES that the run printed."""
    table = []
    for name, about, unit in PRINTED_FIGURES.get(bench, ()):
        if name in figures:
            table.append((about, "", "%.5g %s" % (figures[name], unit), "printed"))
        else:
            table.append((about, "", "", "not printed"))
    return table


def run(bench, crossing):
    """Run one bench at one crossing and return its rows or its failure."""
    folder = BUILD / "runs" / ("%s_%s" % (bench, crossing))
    print("running %s at %s" % (bench, crossing), flush=True)
    result = recorded.simulate(CONFIG, bench, crossing, folder, BUILD / "runs" / ("%s_%s.log" % (bench, crossing)))
    rows = [(cells[0], cells[1], "%s %s" % (cells[2], cells[3]), cells[7]) for cells in result.rows() if len(cells) == 8]

    # Keep the printed figures of a bench that no row judges
    printed = result.printed()
    if result.returncode == 0 and not rows and printed and "=" in printed[0]:
        rows = [("no row", "", printed[0].replace("|", "/"), "printed")]

    # Keep the rows' own status, since a missed row also ends the run with exit 1
    if not rows:
        rows = [("run failed", "", "", "exit %d: %s" % (result.returncode, result.last_line()))]
    else:
        figures = result.figures()
        rows += printed_rows(bench, figures, mismatch_rows()) + printed_figures(bench, figures)
    print("finished %s at %s" % (bench, crossing), flush=True)
    return bench, crossing, result.netlist(), rows


def write_report(results, minutes):
    lines = [
        "# Crossings",
        "",
        "Generated by `make crossings` (robiq/crossings.py) from `signoff sim` runs without mismatch.",
        "Do not edit it by hand.",
        "",
        "Each block's shortest bench runs once at each crossing below. The status is the one that signoff printed,",
        "and it names the netlist. A bench that no row judges shows the figures that it printed. A row that judges",
        "only a mismatch run shows the figure printed without mismatch against its limits, marked (no mismatch).",
        "",
    ]
    lines += corners_table(CROSSINGS)
    lines += [
        "",
        "The power-up benches also run at the crossings of the supply and temperature ranges with each process corner.",
        "",
    ]
    lines += corners_table(SUPPLY_TEMPERATURE)
    lines += [
        "",
        "| Bench | Crossing | Netlist | Row | Limit | Figure | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for bench, crossing, netlist, rows in results:
        for about, limit, figure, status in rows:
            lines.append("| %s | %s | %s | %s | %s | %s | %s |" % (bench, crossing, netlist, about, limit, figure, status))
    lines += [
        "",
        "## Runs",
        "",
        "%d runs, %d at once, in %.1f minutes of wall time." % (len(results), WORKERS, minutes),
    ]
    REPORT.write_text("\n".join(lines) + "\n")
    print("wrote %s" % REPORT.relative_to(ROOT), flush=True)


def main():
    started = time.monotonic()
    write_config()
    # Start the long power-up runs first
    jobs = [(bench, crossing[0]) for bench in POWER_UP_BENCHES for crossing in CROSSINGS + SUPPLY_TEMPERATURE]
    jobs += [(bench, crossing[0]) for bench in BENCHES for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    write_report(results, (time.monotonic() - started) / 60)
    failed = [row for _, _, _, rows in results for row in rows
              if row[3] not in ("printed", "within the row's limits") and not row[3].startswith("met")]
    print("%d rows or runs not met at the crossings" % len(failed), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
