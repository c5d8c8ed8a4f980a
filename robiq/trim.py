"""Trim procedure around the transistor macro"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import post, response
from .errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
INSTANCE_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)\b")
CODE_LINE = re.compile(r"^code\s*=\s*(\S+)\s*$", re.MULTILINE)
LOGIC_IMAGE = ROOT / "build" / "flow" / "trim_sar_gates.vvp"

# Lines that void a run, as in any ngspice deck
FATAL = re.compile(r"error|fatal|abort|not available|no such vector|can not be reused|mismatched xspice", re.IGNORECASE)

SEARCH_STOP = 7.6e-6
SEARCH_READ = 7.5e-6
CLOCK_HZ = 16e6
SWEEP = "dec 200 100k 10meg"
NOISE_SWEEP = "lin 201 1meg 3meg"
SUPPLY = "\n".join((
    "* supply and reference",
    "VDD vdd 0 {vdd}",
    "IREF 0 iref 10u",
))


def project_text(path, seen=None):
    """Return a project file with its project includes inlined and $ROOT set."""
    seen = set() if seen is None else seen
    path = Path(str(path).replace("$ROOT", str(ROOT)))
    if path in seen:
        raise MeasurementError("%s includes itself" % path)
    seen.add(path)
    if not path.is_file():
        raise MeasurementError("%s is missing" % path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and match.group(1).startswith("$ROOT"):
            lines.append("* from %s" % match.group(1))
            lines.append(project_text(match.group(1), seen))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def standard_cells(text):
    """Return the kit's standard-cell netlists that the text instantiates."""
    wanted = set(INSTANCE_CELL.findall(text))
    if not wanted:
        return ""
    if not STANDARD_CELLS.is_file():
        raise MeasurementError("%s is missing" % STANDARD_CELLS)
    blocks, current, name = [], [], None
    for line in STANDARD_CELLS.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"] and len(fields) > 1:
            name, current = fields[1], []
        if name is not None:
            current.append(line)
        if fields[:1] == [".ends"] and name is not None:
            if name in wanted:
                blocks.append("\n".join(current))
                wanted.discard(name)
            name = None
    if wanted:
        raise MeasurementError("the kit has no netlist for %s" % ", ".join(sorted(wanted)))
    return "\n".join(blocks)


def environment_file(variable):
    value = os.environ.get(variable)
    if not value or not os.path.isfile(value):
        raise MeasurementError("%s does not name a file (run this under signoff)" % variable)
    return value


def deck(title, body, control, dut="dut.sp"):
    """Return a whole deck: corner header, signed-off cells, device and bench."""
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    macro = project_text(ROOT / "benches" / dut)
    bench = "\n".join((macro, body))
    return "\n".join((
        title,
        ".include %s" % header,
        ".include %s" % netlist,
        standard_cells(bench),
        bench,
        ".control",
        control.strip(),
        ".endc",
        ".end",
        "",
    ))


def run_deck(folder, name, text, tolerated=None):
    """Run one deck in ngspice and return its log.

    A line that matches FATAL voids the run, unless tolerated, a function of
    the line, accepts it.
    """
    path = Path(folder) / ("%s.sp" % name)
    log = Path(folder) / ("%s.log" % name)
    path.write_text(text)

    # copy the logic image beside the deck, since ngspice lowercases its path
    if LOGIC_IMAGE.name in text:
        if not LOGIC_IMAGE.is_file():
            raise MeasurementError("%s is missing (run make all)" % LOGIC_IMAGE)
        shutil.copy(LOGIC_IMAGE, Path(folder) / LOGIC_IMAGE.name)
    print("running %s" % path.name, flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise MeasurementError("ngspice exited with %d on %s, see %s" % (result.returncode, path.name, log))
    for line in output.splitlines():
        if FATAL.search(line) and not (tolerated and tolerated(line)):
            raise MeasurementError("%s: %s (see %s)" % (path.name, line.strip(), log))
    return output


def supply_and_inputs(q_phase):
    """Return the supply, reference and quadrature sources, Q at q_phase degrees."""
    return "\n".join((
        SUPPLY,
        "VCMB cmb 0 {0.4*vdd}",
        "",
        "* quadrature input, 25 mV peak a side",
        "VIP srcip cmb dc 0 ac 0.025 0",
        "VIN srcin cmb dc 0 ac 0.025 180",
        "VQP srcqp cmb dc 0 ac 0.025 %g" % q_phase,
        "VQN srcqn cmb dc 0 ac 0.025 %g" % (q_phase + 180),
    ))


def clock_source(clock_hz=CLOCK_HZ):
    """Return the bench clock, first rising edge half a period in, with 1 ns edges."""
    period = 1e9 / clock_hz
    return "VCLK sclk 0 pulse(0 {vdd} %.6gn 1n 1n %.6gn %.6gn)" % (period / 2, period / 2 - 1, period)


def search_sources(clock_hz=CLOCK_HZ):
    """Return the supply, reference and tester sources for a search from reset."""
    return "\n".join((
        SUPPLY,
        "",
        "* tester runs the search",
        clock_source(clock_hz),
        "VRST srst 0 pwl(0 0 200n 0 201n {vdd})",
        "VTEST stest 0 pwl(0 0 300n 0 301n {vdd})",
    ))


def tester(code, narrow=False):
    """Return the tester's sources, idle with a code on the trim pins and the mode on narrow."""
    lines = [
        "* tester idle, code forced",
        "VCLK sclk 0 0",
        "VRST srst 0 0",
        "VTEST stest 0 0",
    ]
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append("VT%d st%d 0 %s" % (bit, bit, level))
    lines.append("VNARROW snarrow 0 %s" % ("{vdd}" if narrow else "0"))
    return "\n".join(lines)


def code_lines(nodes, read):
    """Return the control lines that read five bit nodes at a time and print the code they hold."""
    lines = ["meas tran vsup find v(vdd) at=%s" % read]
    lines += ["meas tran c%d find v(%s) at=%s" % (bit, node, read) for bit, node in enumerate(nodes)]
    lines += [
        "let half = vsup / 2",
        "let code = 16 * (c4 gt half) + 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)",
        'echo "code = $&code"',
    ]
    return "\n".join(lines)


def read_code(output, what):
    """Return the one code that a run printed, what naming the run in an error."""
    found = CODE_LINE.findall(output)
    if len(found) != 1:
        raise MeasurementError("%s printed %d codes" % (what, len(found)))
    code = float(found[0])
    if code != int(code) or not 0 <= code <= 31:
        raise MeasurementError("%s gave %s, not a code" % (what, found[0]))
    return int(code)


def search(folder, clock_hz=CLOCK_HZ):
    """Run the search in a transient and return the code it lands on."""
    # stretch the run with a slower clock, since the search counts periods
    scale = max(1.0, CLOCK_HZ / clock_hz)
    control = """
save v(vdd) v(done) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4)
tran 1n {stop}
meas tran done_at when v(done)=0.9 rise=1
{code}
""".format(stop="%.6gu" % (SEARCH_STOP * scale * 1e6),
           code=code_lines(["xdut.code%d" % bit for bit in range(5)], "%.6gu" % (SEARCH_READ * scale * 1e6)))
    output = run_deck(folder, "search", deck("robiq trim search", search_sources(clock_hz), control, "trim_loop.sp"))
    code = read_code(output, "the search")
    print("search landed on code %d" % code, flush=True)
    return code


def quadrature_control(sweep, raw_name):
    """Return the control lines of an AC run that writes each channel's differential input and output."""
    return """
save v(inip) v(inin) v(inqp) v(inqn) v(outip) v(outin) v(outqp) v(outqn)
ac {sweep}
let xi = v(inip) - v(inin)
let xq = v(inqp) - v(inqn)
let yi = v(outip) - v(outin)
let yq = v(outqp) - v(outqn)
write {raw} xi xq yi yq
""".format(sweep=sweep, raw=raw_name)


def quadrature_ac(folder, code, q_phase, raw_name, sweep=SWEEP, narrow=False):
    """Run one AC analysis at a code and mode with Q at q_phase and write its phasors."""
    body = "\n\n".join((supply_and_inputs(q_phase), tester(code, narrow)))
    run_deck(folder, raw_name.split(".")[0], deck("robiq quadrature AC", body, quadrature_control(sweep, raw_name)))


def output_noise(folder, code, narrow=False, name="noise"):
    """Run .noise of channel I at a code and mode with each device's share, into NAME.raw."""
    control = """
noise v(outip,outin) vip {sweep} 1
setplot previous
write {name}.raw
""".format(sweep=NOISE_SWEEP, name=name)
    body = "\n\n".join((supply_and_inputs(-90), tester(code, narrow)))
    run_deck(folder, name, deck("robiq output noise", body, control))


def quadrature_runs(folder, code, prefix="ac", narrow=False):
    """Run AC at a code and mode with Q at -90 and at +90 degrees and return both runs."""
    quadrature_ac(folder, code, -90, "%s_minus90.raw" % prefix, narrow=narrow)
    quadrature_ac(folder, code, 90, "%s_plus90.raw" % prefix, narrow=narrow)
    return post.read_runs(folder, prefix)


def trim_ac(folder):
    code = search(folder)

    # measure both modes at the code found
    figures = response.trim_ac_figures(*quadrature_runs(folder, code))
    narrow = response.trim_ac_figures(*quadrature_runs(folder, code, "ac_narrow", narrow=True))
    figures.update(post.narrow_names(narrow))
    figures["code"] = code
    return figures


def noise_bench(folder):
    code = search(folder)

    # run the wide mode over 1 to 3 MHz
    output_noise(folder, code)
    quadrature_ac(folder, code, -90, "ac_minus90.raw", NOISE_SWEEP)

    # run the narrow mode over 1.5 to 2.5 MHz
    output_noise(folder, code, narrow=True, name="noise_narrow")
    quadrature_ac(folder, code, -90, "ac_narrow_minus90.raw", NOISE_SWEEP, narrow=True)
    figures = post.noise_bench(folder)
    figures["code"] = code
    return figures


BENCHES = {"trim_ac": trim_ac, "noise": noise_bench}


def main(arguments):
    return post.run_bench("robiq.trim", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
