"""Pins record"""

import tomllib

import numpy as np
import pytest

from conftest import run_case
from robiq import pins, post, recorded, response, trim
from robiq.errors import MeasurementError

SUPPLY = 1.8

# A routed netlist in the flow's form, with one port entering two cells
ROUTED = """module trim_sar (clk, rst_n, test, q);
 input clk;
 input rst_n;
 input test;
 output q;
 wire net1;
 wire net2;
 wire net3;
 wire clknet;
 sky130_fd_sc_hd__clkbuf_16 clkroot (.A(clk), .X(clknet));
 sky130_fd_sc_hd__buf_2 input1 (.A(rst_n), .X(net1));
 sky130_fd_sc_hd__buf_1 input2 (.A(test), .X(net2));
 sky130_fd_sc_hd__buf_4 place1 (.A(net1), .X(net3));
 sky130_fd_sc_hd__dfrtp_1 flop (.D(net3), .RESET_B(net1), .CLK(clknet), .Q(q));
 sky130_fd_sc_hd__and2_1 gate (.A(net2), .B(net3), .X(open));
endmodule
"""
OUTPUTS = {
    "sky130_fd_sc_hd__clkbuf_16": {"X"},
    "sky130_fd_sc_hd__buf_2": {"X"},
    "sky130_fd_sc_hd__buf_1": {"X"},
    "sky130_fd_sc_hd__buf_4": {"X"},
    "sky130_fd_sc_hd__dfrtp_1": {"Q"},
    "sky130_fd_sc_hd__and2_1": {"X"},
}


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    return run_case("pins_divider.cir", tmp_path_factory.mktemp("divider"))


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    return run_case("pins_buffer.cir", tmp_path_factory.mktemp("buffer"))


# vcm drive

def test_divider_tap_gives_its_resistance(divider):
    plot = post.read_plot(divider, "pins_divider.raw", "v(vcm)")
    drive = pins.pin_drive(plot.real(plot.names[0]), plot.real("v(vcm)"))
    print("tap %.5f V behind %.1f ohm, %.4g A for 1 %%" % (drive["voltage"], drive["resistance"], drive["current"]))

    # the tap sits at 0.4 of the supply behind the two resistors in parallel
    resistance = 11.16e3 * 7.44e3 / (11.16e3 + 7.44e3)
    assert drive["voltage"] == pytest.approx(0.72, abs=1e-6)
    assert drive["resistance"] == pytest.approx(resistance, rel=1e-6)
    assert drive["current"] == pytest.approx(0.01 * 0.72 / resistance, rel=1e-6)


def test_pin_drive_refuses_a_wrong_sign_or_no_unloaded_point():
    print("checking the sign and the unloaded point")
    with pytest.raises(MeasurementError, match="sign is wrong"):
        pins.pin_drive([-1e-6, 0, 1e-6], [0.73, 0.72, 0.71])
    with pytest.raises(MeasurementError, match="no point without load"):
        pins.pin_drive([-1e-6, 1e-6], [0.71, 0.73])


def test_line_fit_needs_two_distinct_points():
    print("fitting known and degenerate lines")
    assert pins.line_fit([0, 1, 2], [1, 3, 5]) == pytest.approx((2.0, 1.0))
    with pytest.raises(MeasurementError, match="two points"):
        pins.line_fit([1], [1])
    with pytest.raises(MeasurementError, match="share one x"):
        pins.line_fit([1, 1], [1, 2])
    with pytest.raises(MeasurementError, match="NaN"):
        pins.line_fit([0, 1], [1, np.nan])


# iref mirror

def test_mirror_errors_against_the_reference():
    errors = pins.mirror_errors([-10.1e-6, -9.8e-6], 10e-6)
    print("errors %s %%" % errors)
    assert errors == pytest.approx([1.0, -2.0])
    with pytest.raises(MeasurementError, match="carries no current"):
        pins.mirror_errors([0.0, 1e-5], 10e-6)
    with pytest.raises(MeasurementError, match="not positive"):
        pins.mirror_errors([1e-5], 0.0)


# logic thresholds

def test_smooth_buffer_gives_its_levels(buffer):
    plot = post.read_plot(buffer, "pins_buffer.raw", "v(in)", "v(out)")
    vil, vih = pins.input_levels(plot.real("v(in)"), plot.real("v(out)"), SUPPLY)
    print("VIL %.5f V, VIH %.5f V" % (vil, vih))

    # the output leaves each end by 10 % of vdd where tanh reaches -0.8 or +0.8
    assert vil == pytest.approx(0.8 + 0.02 * np.arctanh(-0.8), abs=2e-4)
    assert vih == pytest.approx(0.8 + 0.02 * np.arctanh(0.8), abs=2e-4)


def test_inverting_gate_gives_the_same_levels():
    inputs = np.linspace(0, SUPPLY, 1801)
    rising = np.clip((inputs - 0.7) / 0.2, 0, 1) * SUPPLY
    falling = SUPPLY - rising
    print("ramp from 0.7 to 0.9 V, both senses")
    for outputs in (rising, falling):
        vil, vih = pins.input_levels(inputs, outputs, SUPPLY)
        assert vil == pytest.approx(0.72, abs=1e-9)
        assert vih == pytest.approx(0.88, abs=1e-9)


def test_flat_output_fails():
    inputs = np.linspace(0, SUPPLY, 100)
    print("flat output")
    with pytest.raises(MeasurementError, match="moves by only"):
        pins.input_levels(inputs, np.full(100, 0.9), SUPPLY)
    with pytest.raises(MeasurementError, match="must rise"):
        pins.input_levels(inputs[::-1], inputs, SUPPLY)


def test_input_cells_from_the_routed_netlist():
    buffers = pins.input_buffers(ROUTED, OUTPUTS)
    print(buffers)
    assert buffers["clk"][:4] == ("sky130_fd_sc_hd__clkbuf_16", "clkroot", "A", "clknet")
    assert buffers["clk"][4] == [("sky130_fd_sc_hd__dfrtp_1", "flop", "CLK")]
    assert buffers["rst_n"][:4] == ("sky130_fd_sc_hd__buf_2", "input1", "A", "net1")
    assert sorted(buffers["rst_n"][4]) == [("sky130_fd_sc_hd__buf_4", "place1", "A"),
                                           ("sky130_fd_sc_hd__dfrtp_1", "flop", "RESET_B")]
    assert buffers["test"][4] == [("sky130_fd_sc_hd__and2_1", "gate", "A")]


def test_port_into_two_cells_fails():
    text = ROUTED.replace(".B(net3)", ".B(test)")
    print("test enters two cells")
    with pytest.raises(MeasurementError, match="enters 2 cells"):
        pins.input_buffers(text, OUTPUTS)


def test_cell_line_ties_other_inputs_low():
    line = pins.cell_line("load_0", "sky130_fd_sc_hd__and2_1", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"], {"X"},
                          {"A": "out_test"})
    print(line)
    assert line == "Xload_0 out_test vss vss vss vdd vdd open_load_0_x sky130_fd_sc_hd__and2_1"


# trim thresholds

def positive_run(fc_hz, bw_hz, gain=1.0):
    """Return a run with Q at -90 degrees through one complex pole at fc with a -3 dB bandwidth bw."""
    frequency = np.geomspace(1e5, 1e7, 401)
    h = gain / (1 + 2j * (frequency - fc_hz) / bw_hz)
    ones = np.ones_like(frequency, dtype=complex)
    return response.QuadratureRun(frequency, ones, -1j * ones, h, -1j * h, "pole")


def test_positive_figures_of_a_known_pole():
    figures = pins.positive_figures(positive_run(2e6, 1e6, 2.0))
    print(figures)
    assert figures["fc_mhz"] == pytest.approx(2.0, rel=2e-3)
    assert figures["bw_mhz"] == pytest.approx(1.0, rel=5e-3)

    # the peak falls between two sweep points, so the gain at 2 MHz is interpolated
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2.0), abs=3e-3)


def test_reads_as_holds_each_tolerance():
    reference = {"fc_mhz": 2.0, "bw_mhz": 2.0, "gain_db": 0.3}
    print("each figure at and beyond its tolerance")
    assert pins.reads_as({"fc_mhz": 2.0019, "bw_mhz": 1.9981, "gain_db": 0.349}, reference)
    assert not pins.reads_as({"fc_mhz": 2.0021, "bw_mhz": 2.0, "gain_db": 0.3}, reference)
    assert not pins.reads_as({"fc_mhz": 2.0, "bw_mhz": 2.0021, "gain_db": 0.3}, reference)
    assert not pins.reads_as({"fc_mhz": 2.0, "bw_mhz": 2.0, "gain_db": 0.36}, reference)


def test_bisection_brackets_a_known_threshold():
    tested = []

    def reads(level):
        tested.append(level)
        return level < 1.234

    low, high = pins.bisect_level(reads, 0.0, SUPPLY, 5)
    print("bracket %.4f to %.4f V after %d tests" % (low, high, len(tested)))
    assert low < 1.234 <= high
    assert high - low == pytest.approx(SUPPLY / 32)
    assert len(tested) == 7


def test_bisection_refuses_ends_on_the_wrong_side():
    print("ends that read wrongly")
    with pytest.raises(MeasurementError, match="own end"):
        pins.bisect_level(lambda level: False, 0.0, 1.0, 3)
    with pytest.raises(MeasurementError, match="other end"):
        pins.bisect_level(lambda level: True, 0.0, 1.0, 3)
    with pytest.raises(MeasurementError, match="at least one step"):
        pins.bisect_level(lambda level: level < 0.5, 0.0, 1.0, 0)


def test_forced_sources_hold_one_pin_at_a_level():
    text = pins.forced_sources(15, {4: 1.1, 0: 0.9})
    print(text)
    assert "VT4 st4 0 1.1" in text
    assert "VT0 st0 0 0.9" in text
    for bit in (1, 2, 3):
        assert "VT%d st%d 0 {vdd}" % (bit, bit) in text
    assert pins.forced_sources(15) == trim.tester(15)
    with pytest.raises(MeasurementError, match="no single source"):
        pins.forced_sources(15, {5: 1.0})


def test_mirror_deck_puts_an_ammeter_on_each_load():
    text = trim.project_text(pins.ROOT / "benches" / "trim_loop.sp")
    changed = pins.mirror_deck(text)
    print("\n".join(line for line in changed.splitlines() if line.startswith(("VM", "XLB"))))
    for index in range(1, 9):
        assert "VM%d ib%d lb%d 0" % (index, index, index) in changed
        assert "XLB%d lb%d lb%d vdd vdd" % (index, index, index) in changed
    with pytest.raises(MeasurementError, match="load on ib3"):
        pins.mirror_deck(text.replace("XLB3 ib3 ib3", "XLB3 ib3 ib9"))


# output loads

def test_load_criterion_and_least_load():
    reference = {"gain_db": 0.3, "fc_mhz": 2.0, "bw_mhz": 2.0, "irr_db": 47.0}
    print("loads against the unloaded run")
    assert pins.load_holds({"gain_db": 0.21, "fc_mhz": 2.009, "bw_mhz": 2.019, "irr_db": 47.4}, reference)
    assert not pins.load_holds({"gain_db": 0.19, "fc_mhz": 2.0, "bw_mhz": 2.0, "irr_db": 47.0}, reference)
    assert not pins.load_holds({"gain_db": 0.3, "fc_mhz": 2.011, "bw_mhz": 2.0, "irr_db": 47.0}, reference)
    assert not pins.load_holds({"gain_db": 0.3, "fc_mhz": 2.0, "bw_mhz": 2.021, "irr_db": 47.0}, reference)
    assert not pins.load_holds({"gain_db": 0.3, "fc_mhz": 2.0, "bw_mhz": 2.0, "irr_db": 46.4}, reference)

    # the least load is the last of an unbroken run from the largest
    loads = (10e3, 5e3, 2e3, 1e3)
    assert pins.least_load(loads, (True, True, True, False)) == 2e3
    assert pins.least_load(loads, (True, False, True, True)) == 10e3
    assert pins.least_load(loads, (False, True, True, True)) is None
    with pytest.raises(MeasurementError, match="one outcome"):
        pins.least_load(loads, (True,))


def test_output_load_lines():
    print(pins.output_load(2e3))
    assert "RLI outip outin 2000" in pins.output_load(2e3)
    assert "RLQ outqp outqn 2000" in pins.output_load(2e3)
    assert "R" not in pins.output_load(None).replace("* no output load", "")


# record

def fake_jobs(failed=()):
    """Return a job of each bench at each corner with every figure that the record reads."""
    figures = {
        "static_pins": {"vcm_v": 0.72, "vcm_error_mv": 0.005, "vcm_rout_kohm": 4.46, "vcm_move_ua": 1.61,
                        "out_cm_move_mv": 7.2, "out_cm_v": 0.719, "iref_v": 0.755, "mirror_error_pct": -0.002,
                        "mirror_mean_pct": -0.002},
        "logic_pins": {"%s_%s_v" % (port, level): 0.81 for port in pins.LOGIC_PORTS for level in ("vil", "vih")},
        "output_loads": {"code": 15, "ac_least_kohm": 2, "least_kohm": 5, "tone_error_db": -0.01,
                         "load_2k_tone_input_mv": 974, "load_2k_tone_gain_db": 0.1, "load_2k_tone_error_db": -0.19,
                         "load_5k_tone_input_mv": 974, "load_5k_tone_gain_db": 0.28, "load_5k_tone_error_db": -0.01},
    }
    for bit in pins.THRESHOLD_BITS:
        for name in ("off_v", "off_above_v", "on_v", "on_below_v", "fc_off_mhz", "fc_on_mhz", "irr_off_db", "irr_on_db",
                     "off_irr_error_db", "on_irr_error_db"):
            figures["static_pins"]["trim%d_%s" % (bit, name)] = 0.01
    for resistance in (None,) + pins.LOADS_OHM[:-1]:
        for name, value in (("gain_db", 0.29), ("fc_mhz", 2.0), ("bw_mhz", 2.03), ("irr_db", 47.3)):
            figures["output_loads"]["%s_%s" % (pins.load_name(resistance), name)] = value
    jobs = {}
    for bench, values in figures.items():
        for corner in pins.CORNERS:
            job = recorded.Job(pins.CONFIG, pins.BUILD, bench, corner)
            job.netlist = "Schematic of bias"
            if (bench, corner) in failed:
                job.failure = "run failed, exit 1: stopped"
            else:
                job.figures = dict(values)
            jobs[(bench, corner)] = job
    return jobs


def test_summary_has_one_float_key_per_corner():
    rows = pins.summary(fake_jobs())
    print("%d rows, first %s" % (len(rows), rows[0]))
    assert len(rows) == len(pins.FAMILIES) * len(pins.CORNERS) == len({row[0] for row in rows})
    for key, _, value, _, run in rows:
        float(value)
        corner = next(corner for corner in pins.CORNERS if key.endswith("_" + corner))
        assert " at %s, Schematic of bias" % corner in run
    assert "vcm_rout_kohm_ss_hot_high_rc" in {row[0] for row in rows}


def test_failed_run_shows_in_the_summary_and_the_count(tmp_path):
    jobs = fake_jobs(failed={("output_loads", "slow")})
    rows = {row[0]: row for row in pins.summary(jobs)}
    print(rows["load_least_kohm_slow"])
    assert rows["load_least_kohm_slow"][2] == "failed"
    assert "stopped" in rows["load_least_kohm_slow"][4]
    path = tmp_path / "pins.md"
    assert pins.write_report(jobs, 1.0, path) == 1
    text = path.read_text()
    print("\n".join(text.splitlines()[-40:]))
    assert "| tt | 15 | 1k |  |  |  |  |  | not run, as a larger load does not hold | Schematic of bias |" in text
    assert text.splitlines()[10:14] == ["## Summary", "", "| Key | Figure | Value | Unit | Run |", "|---|---|---|---|---|"]
    assert "| tt | 2k | 974.0 | 0.100 | 0.290 | -0.190 | does not hold | Schematic of bias |" in text
    assert "| tt | 5k | 974.0 | 0.280 | 0.290 | -0.010 | holds | Schematic of bias |" in text
    assert "%d runs of which 1 failed, 2 at once" % len(jobs) in text


def test_configuration_adds_the_crossings_and_benches(monkeypatch):
    path = pins.BUILD / "test" / "robiq.toml"
    monkeypatch.setattr(pins, "CONFIG", path)
    pins.write_config()
    with open(path, "rb") as stream:
        configuration = tomllib.load(stream)
    print(configuration)
    assert configuration["include"] == "signoff/robiq.toml"
    assert [corner["name"] for corner in configuration["corner"]] == list(pins.CORNERS[3:])
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    assert set(benches) == set(pins.BENCHES)
    assert "cell" not in benches["logic_pins"]
    assert "section_a2" in benches["output_loads"]["cell"]
