"""Power-up measurements"""

import numpy as np
import pytest

from robiq import power_up, trim
from robiq.errors import MeasurementError
from robiq.rawfile import read_raw, write_raw

TONE = 2e6


def time_grid(stop=power_up.RUN_STOP, step=2e-9):
    return np.arange(0, stop, step)


def ideal_run(path, time, vcm=0.648, ripple=0.0, ripple_hz=0.42e6, plus=1.0, minus=0.01, settle=3e-6):
    """Write a power-up run of an ideal filter: tones through gains plus and minus, common modes settling."""
    phase = 2 * np.pi * TONE * time
    # both tones at once: a cosine on I, Q at rest
    xi = 0.1 * np.cos(phase)
    xq = np.zeros_like(time)
    # output = plus times the +tone, minus times the -tone
    z = 0.05 * plus * np.exp(1j * phase) + 0.05 * minus * np.exp(-1j * phase)
    start = np.where(time < settle, -0.5 * np.exp(-time / 1e-6), 0.0)
    common = vcm + start + ripple * np.sin(2 * np.pi * ripple_hz * time)
    vectors = {"time": time, "v(vcm)": common, "v(inip)": vcm + xi / 2, "v(inin)": vcm - xi / 2,
               "v(inqp)": vcm + xq / 2, "v(inqn)": vcm - xq / 2}
    for name, plus_node, minus_node in power_up.PAIRS:
        if name == "outi":
            signal = z.real
        elif name == "outq":
            signal = z.imag
        else:
            signal = np.zeros_like(time)
        vectors["v(%s)" % plus_node] = common + signal / 2
        vectors["v(%s)" % minus_node] = common - signal / 2
    write_raw(path, "Transient Analysis", vectors)
    return read_raw(path)[-1]


def test_settled_macro(tmp_path):
    print("measuring a settled ideal macro")
    figures = power_up.normal_figures(ideal_run(tmp_path / "power_up.raw", time_grid()))
    assert figures["vcm_pp_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["cm_pp_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["replica_cm_pp_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["irr_db"] == pytest.approx(40, abs=0.01)
    assert 0 < figures["start_us"] < 3


def test_common_mode_cycle_shows(tmp_path):
    print("measuring a macro whose common modes cycle at 0.42 MHz")
    figures = power_up.normal_figures(ideal_run(tmp_path / "power_up.raw", time_grid(), ripple=0.09, settle=0))
    assert figures["vcm_pp_mv"] == pytest.approx(180, rel=0.01)
    assert figures["cm_pp_mv"] == pytest.approx(180, rel=0.01)
    assert figures["replica_cm_pp_mv"] == pytest.approx(180, rel=0.01)
    assert figures["start_us"] > 38


def test_late_start(tmp_path):
    print("timing a macro that starts 14 us after the ramp")
    plot = ideal_run(tmp_path / "power_up.raw", time_grid())
    time = plot.real("time")
    late = plot.real("v(vcm)") + np.where(time < 15e-6, 0.1, 0)
    assert power_up.settle_time(time, [late]) * 1e6 == pytest.approx(14, abs=0.01)


def test_rejection_needs_both_tones():
    print("checking that a lone +2 MHz tone is refused")
    time = time_grid()
    x = np.exp(2j * np.pi * TONE * time)
    with pytest.raises(MeasurementError):
        power_up.tone_pair_rejection(time, x, x, TONE, power_up.WINDOW_FROM, power_up.WINDOW_TO)


def test_run_shorter_than_window_fails(tmp_path):
    print("measuring a run that ends inside the window")
    plot = ideal_run(tmp_path / "power_up.raw", time_grid(stop=30e-6))
    with pytest.raises(MeasurementError):
        power_up.normal_figures(plot)


def test_reversal_limit():
    print("reading time reversals")
    short = "Error: time reversal (2.282006e-06->2.281965747e-06) in Icarus Shim VPI!"
    long = "Error: time reversal (3.1e-06->3.0e-06) in Icarus Shim VPI!"
    assert power_up.reversal(short) == pytest.approx(40.253e-12, rel=1e-3)
    assert power_up.tolerated_reversal(short)
    assert not power_up.tolerated_reversal(long)
    assert not power_up.tolerated_reversal("Error: measure c0 find(AT) : out of interval")
    assert power_up.reversal("code = 16") is None


def test_read_code():
    print("reading the code that a sequence printed")
    assert trim.read_code("x\ncode = 16\ny", "the sequence") == 16
    for text in ("no code here", "code = 16\ncode = 15", "code = 32", "code = 3.5"):
        with pytest.raises(MeasurementError):
            trim.read_code(text, "the sequence")


def test_code_lines_read_each_bit():
    print("writing the control lines that read a code")
    lines = trim.code_lines(["trim%d" % bit for bit in range(5)], "9.28u").splitlines()
    assert lines[0] == "meas tran vsup find v(vdd) at=9.28u"
    assert lines[1:6] == ["meas tran c%d find v(trim%d) at=9.28u" % (bit, bit) for bit in range(5)]
    assert lines[-1] == 'echo "code = $&code"'
