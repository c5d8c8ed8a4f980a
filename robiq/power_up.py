"""Power-up benches of the whole macro"""

import re
import sys

import numpy as np

from . import post, response, tones, trim
from .errors import MeasurementError

SUPPLY_RAMP = "\n".join((
    "* supply ramp and reference",
    "* The run starts from zero with no operating point, so every loop has to start.",
    "VDD vdd 0 pwl(0 0 1u {vdd})",
    "IREF 0 iref pwl(0 0 1u 10u)",
    "VCMB cmb 0 pwl(0 0 1u {0.4*vdd})",
))

# Test-mode sequence of the datasheet's timing table
SEARCH_STOP = 9.3e-6
SEARCH_READ = 9.28e-6
DONE_EARLIEST = 8.90e-6
DONE_LATEST = 8.93e-6

# Normal operation, and the window that judges it
RUN_STOP = 40.5e-6
WINDOW_FROM = 20e-6
WINDOW_TO = 40e-6
TONE_HZ = 2e6

# The macro has started once vcm and every common mode stay this close to their mean in the window
SETTLE_MV = 5.0
RAMP_END = 1e-6

# Output pairs of the filter's sections and of the replica
PAIRS = (
    ("a2i", "xdut.xfilter.a2ip", "xdut.xfilter.a2in"),
    ("a2q", "xdut.xfilter.a2qp", "xdut.xfilter.a2qn"),
    ("a1i", "xdut.xfilter.a1ip", "xdut.xfilter.a1in"),
    ("a1q", "xdut.xfilter.a1qp", "xdut.xfilter.a1qn"),
    ("b2i", "xdut.xfilter.b2ip", "xdut.xfilter.b2in"),
    ("b2q", "xdut.xfilter.b2qp", "xdut.xfilter.b2qn"),
    ("outi", "outip", "outin"),
    ("outq", "outqp", "outqn"),
    ("replica", "xdut.xloop.rampp", "xdut.xloop.rampn"),
)

# Time reversals that the sequence may report
# d_cosim cannot take Icarus back when ngspice rejects a step after a logic
# edge, so the logic's edge lands early by the step's length. Up to 1 ns, a
# sixtieth of a clock period, it cannot move a decision of the search.
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT = 1e-9


def resting_inputs():
    """Return the four input sources, each at the common-mode source."""
    return "\n".join((
        "* inputs at rest",
        "VIP srcip cmb 0",
        "VIN srcin cmb 0",
        "VQP srcqp cmb 0",
        "VQN srcqn cmb 0",
    ))


def datasheet_sequence():
    """Return the tester's sources of the datasheet's test-mode sequence."""
    return "\n".join((
        "* bench clock, reset and test mode",
        "* The clock runs 150 periods, past the strobes.",
        "VCLK sclk 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n 150)",
        "VRST srst 0 pwl(0 0 1.5u 0 1.501u {vdd})",
        "VTEST stest 0 pwl(0 0 2u 0 2.001u {vdd} 9.25u {vdd} 9.251u 0)",
        "VNARROW snarrow 0 0",
        "",
        trim.project_text(trim.ROOT / "benches" / "tester.sp"),
    ))


def search_control():
    """Return the control lines that run the sequence and print the code read on sdo."""
    return """
save v(vdd) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
* The 1 ns step limit of the system bench, for the same time reversal.
tran 1n {stop} 0 1n uic
meas tran done_at when v(done)=0.9 rise=1
if done_at < {earliest} or done_at > {latest}
  echo "done rose outside {earliest} to {latest} s, so the code read is void"
  quit 1
end
{code}
""".format(stop="%gu" % (SEARCH_STOP * 1e6), earliest=DONE_EARLIEST, latest=DONE_LATEST,
           code=trim.code_lines(["trim%d" % bit for bit in range(5)], "%gu" % (SEARCH_READ * 1e6)))


def reversal(line):
    """Return the length of a time reversal that a line reports, or None."""
    match = REVERSAL.search(line)
    if not match:
        return None
    return float(match.group(1)) - float(match.group(2))


def tolerated_reversal(line):
    """Accept a reported time reversal no longer than REVERSAL_LIMIT."""
    length = reversal(line)
    return length is not None and 0 <= length <= REVERSAL_LIMIT


def power_up_search(folder):
    """Run the datasheet's sequence from a supply ramp, then the filter's AC at the code read on sdo."""
    body = "\n\n".join((SUPPLY_RAMP, resting_inputs(), datasheet_sequence()))
    output = trim.run_deck(folder, "sequence", trim.deck("robiq power-up search", body, search_control()),
                           tolerated_reversal)
    lengths = [length for length in map(reversal, output.splitlines()) if length is not None]
    if lengths:
        print("the sequence reported %d time reversals, the longest %.3g ps" % (len(lengths), max(lengths) * 1e12))
    code = trim.read_code(output, "the power-up sequence")
    print("the sequence read code %d on sdo" % code, flush=True)

    # compare with a search on a settled macro
    settled = trim.search(folder)
    figures = response.trim_ac_figures(*trim.quadrature_runs(folder, code))
    return {
        "code": code,
        "code_settled": settled,
        "reversal_ps": max(lengths, default=0.0) * 1e12,
        "fc_mhz": figures["fc_mhz"],
        "bw_mhz": figures["bw_mhz"],
    }


def ramped_tester(code):
    """Return the tester's sources in normal operation, the code on the trim pins rising with the supply."""
    lines = [
        "* tester in normal operation",
        "* The clock is stopped, rst_n is released and test stays low.",
        "VCLK sclk 0 0",
        "VRST srst 0 pwl(0 0 1.5u 0 1.501u {vdd})",
        "VTEST stest 0 0",
        "VNARROW snarrow 0 0",
    ]
    for bit in range(5):
        level = "pwl(0 0 1u {vdd})" if code >> bit & 1 else "0"
        lines.append("VT%d st%d 0 %s" % (bit, bit, level))
    return "\n".join(lines)


def tone_inputs():
    """Return the input sources of a +2 MHz and a -2 MHz tone together."""
    return "\n".join((
        "* tones at +2 and -2 MHz, 25 mV peak a side each",
        "* Their sum is a cosine on I alone, while Q rests.",
        "VIP srcip cmb sin(0 0.05 2meg 0 0 90)",
        "VIN cmb srcin sin(0 0.05 2meg 0 0 90)",
        "VQP srcqp cmb 0",
        "VQN srcqn cmb 0",
    ))


def normal_control():
    """Return the control lines of the run in normal operation."""
    nodes = " ".join("v(%s) v(%s)" % (plus, minus) for _, plus, minus in PAIRS)
    return """
save v(vdd) v(vcm) v(inip) v(inin) v(inqp) v(inqn) {nodes}
tran 2n {stop} 0 2n uic
write power_up.raw
""".format(nodes=nodes, stop="%gu" % (RUN_STOP * 1e6))


def window(time, values):
    """Return the values of the judging window."""
    inside = (time >= WINDOW_FROM) & (time <= WINDOW_TO)
    if np.count_nonzero(inside) < 100:
        raise MeasurementError("the window %g to %g s holds too few points" % (WINDOW_FROM, WINDOW_TO))
    return values[inside]


def peak_to_peak_mv(time, values):
    inside = window(time, values)
    return 1000 * float(np.max(inside) - np.min(inside))


def tone_pair_rejection(time, x, z, tone_hz, start, stop):
    """Return the gain at +tone_hz over that at -tone_hz, in dB, from both tones at once."""
    x_plus, x_minus = tones.demodulate(time, x, tone_hz, start, stop)
    z_plus, z_minus = tones.demodulate(time, z, tone_hz, start, stop)
    if min(abs(x_plus), abs(x_minus)) < 0.5 * max(abs(x_plus), abs(x_minus)):
        raise MeasurementError("the input does not hold both tones")
    if abs(z_minus) == 0:
        raise MeasurementError("the output holds no -%g Hz tone" % tone_hz)
    return float(20 * np.log10(abs(z_plus / x_plus) / abs(z_minus / x_minus)))


def settle_time(time, traces):
    """Return the time after the ramp from which every trace stays within SETTLE_MV of its mean in the window.

    A macro that has not started leaves the band inside the window, and the
    time then runs into the window, where the ripple rows judge it.
    """
    last = RAMP_END
    for values in traces:
        outside = np.nonzero(np.abs(values - np.mean(window(time, values))) > SETTLE_MV / 1000)[0]
        if outside.size:
            last = max(last, float(time[outside[-1]]))
    return last - RAMP_END


def normal_figures(plot):
    """Return the ripple of vcm and of the common modes in the window, image rejection there and the start-up time."""
    time = plot.real(plot.names[0])
    figures = {"vcm_pp_mv": peak_to_peak_mv(time, plot.real("v(vcm)"))}
    pairs = {}
    traces = [plot.real("v(vcm)")]
    for name, plus, minus in PAIRS:
        common = 0.5 * (plot.real("v(%s)" % plus) + plot.real("v(%s)" % minus))
        pairs[name] = peak_to_peak_mv(time, common)
        traces.append(common)
    figures["cm_pp_mv"] = max(value for name, value in pairs.items() if name != "replica")
    figures["replica_cm_pp_mv"] = pairs["replica"]
    x = (plot.real("v(inip)") - plot.real("v(inin)")) + 1j * (plot.real("v(inqp)") - plot.real("v(inqn)"))
    z = (plot.real("v(outip)") - plot.real("v(outin)")) + 1j * (plot.real("v(outqp)") - plot.real("v(outqn)"))
    figures["irr_db"] = tone_pair_rejection(time, x, z, TONE_HZ, WINDOW_FROM, WINDOW_TO)
    figures["start_us"] = settle_time(time, traces) * 1e6
    return figures


def power_up(folder):
    """Run the macro in normal operation from a supply ramp at the code that the search finds."""
    code = trim.search(folder)
    body = "\n\n".join((SUPPLY_RAMP, tone_inputs(), ramped_tester(code)))
    trim.run_deck(folder, "normal", trim.deck("robiq power-up in normal operation", body, normal_control()))
    figures = normal_figures(post.read_plot(folder, "power_up.raw", "v(vcm)"))
    figures["code"] = code
    return figures


BENCHES = {"power_up": power_up, "power_up_search": power_up_search}


def main(arguments):
    return post.run_bench("robiq.power_up", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
