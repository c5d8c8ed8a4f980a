"""Raw file reader"""

import os

import numpy as np
import pytest

from conftest import run_case
from robiq.errors import RawFileError
from robiq.noise import device_totals
from robiq.rawfile import find_plot, read_raw, write_raw

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.fixture(scope="module")
def examples(tmp_path_factory):
    """Run the example deck once and return its folder."""
    return run_case("raw_examples.cir", tmp_path_factory.mktemp("raw"))


def only_plot(path):
    plots = read_raw(path)
    assert len(plots) == 1
    return plots[0]


def test_ac_binary_matches_ascii_and_the_rc_pole(examples):
    binary = only_plot(examples / "ac_binary.raw")
    ascii_plot = only_plot(examples / "ac_ascii.raw")
    print("read %d AC points, vectors %s" % (binary.scale.size, binary.names))
    assert binary.is_complex and ascii_plot.is_complex
    for name in ("frequency", "xi", "xq", "yi", "yq"):
        assert np.allclose(binary.vector(name), ascii_plot.vector(name), rtol=1e-12, atol=1e-15)

    # compare with the RC lowpass
    frequency = binary.real("frequency")
    pole = 1 / (1 + 2j * np.pi * frequency * 1e3 * 80e-12)
    assert np.allclose(binary.vector("yi"), pole * binary.vector("xi"), rtol=1e-6)
    assert np.allclose(binary.vector("yq"), pole * binary.vector("xq"), rtol=1e-6)
    assert np.allclose(binary.vector("xq"), -1j * binary.vector("xi"), atol=1e-12)


def test_transient_binary_matches_ascii(examples):
    binary = only_plot(examples / "tran_binary.raw")
    ascii_plot = only_plot(examples / "tran_ascii.raw")
    print("read %d transient points" % binary.scale.size)
    assert not binary.is_complex
    time = binary.real("time")
    assert time[0] == 0 and time[-1] == pytest.approx(2e-6) and np.all(np.diff(time) >= 0)
    for name in ("time", "v(ip)", "ip", "oqp"):
        assert np.allclose(binary.real(name), ascii_plot.real(name), rtol=1e-12, atol=1e-15)
    assert np.max(binary.real("ip")) == pytest.approx(1, abs=1e-3)


def test_several_plots_in_one_file(examples):
    plots = read_raw(examples / "two_plots.raw")
    print("plots: %s" % ", ".join(plot.name for plot in plots))
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert plots[0].is_complex and not plots[1].is_complex
    assert find_plot(plots, "tran1.v(oip)") is plots[1]
    assert np.allclose(plots[0].vector("ac1.yi"), only_plot(examples / "ac_binary.raw").vector("yi"))


def test_noise_plot_of_nested_devices(examples):
    binary = only_plot(examples / "noise_binary.raw")
    ascii_plot = only_plot(examples / "noise_ascii.raw")
    totals = device_totals(binary.names)
    print("device totals: %s" % ", ".join(totals))
    assert totals == ["onoise_r.xdut.xa2.xi.r1", "onoise_r.xdut.xa2.xq.r1"]
    assert np.allclose(binary.real("onoise_spectrum"), ascii_plot.real("onoise_spectrum"), rtol=1e-12)

    # check the resistor's thermal noise through the RC filter
    frequency = binary.real("frequency")
    thermal = 4 * 1.380649e-23 * 300.15 * 1e3
    expected = np.sqrt(thermal) / np.abs(1 + 2j * np.pi * frequency * 1e3 * 80e-12)
    assert np.allclose(binary.real("onoise_r.xdut.xa2.xi.r1"), expected, rtol=1e-3)


def test_write_and_read_back(tmp_path):
    frequency = np.logspace(5, 7, 11)
    values = (1 + 2j) / (1 + 1j * frequency / 2e6)
    for binary in (True, False):
        path = tmp_path / ("round_%s.raw" % binary)
        write_raw(path, "AC Analysis", {"frequency": frequency, "yi": values}, binary=binary)
        plot = only_plot(path)
        print("wrote and read %s" % path.name)
        assert np.allclose(plot.real("frequency"), frequency, rtol=1e-14)
        assert np.allclose(plot.vector("yi"), values, rtol=1e-14)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="missing"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw", "tran_binary.raw", "tran_ascii.raw"])
def test_truncated_file_fails(examples, tmp_path, name):
    blob = (examples / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(blob[: len(blob) - 40])
    print("reading %s cut by 40 bytes" % name)
    with pytest.raises(RawFileError, match="truncated|parse"):
        read_raw(path)


def test_ascii_file_cut_inside_its_last_value_fails(examples, tmp_path):
    blob = (examples / "tran_ascii.raw").read_bytes().rstrip()
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:-2])
    print("reading an ascii file whose last value lost its exponent digits")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"Nr. Points:"),
    (b"No. Variables: 5", b"No. Variables: five"),
    (b"Flags: complex", b"Flags: tangled"),
    (b"\t3\tv(yi)\tvoltage", b"\t7\tv(yi)\tvoltage"),
    (b"Binary:", b"Bin4ry:"),
])
def test_garbled_header_fails(examples, tmp_path, old, new):
    blob = (examples / "ac_binary.raw").read_bytes()
    assert old in blob
    path = tmp_path / "garbled.raw"
    path.write_bytes(blob.replace(old, new, 1))
    print("reading a header with %r in place of %r" % (new, old))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_ascii_value_fails(examples, tmp_path):
    text = (examples / "ac_ascii.raw").read_text()
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace("e+00,", "x+00,", 1))
    with pytest.raises(RawFileError, match="parse"):
        read_raw(path)


def test_binary_garbage_fails(tmp_path):
    path = tmp_path / "garbage.raw"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_vector_fails(examples):
    plot = only_plot(examples / "ac_binary.raw")
    with pytest.raises(RawFileError, match="no vector yz"):
        plot.vector("yz")
    with pytest.raises(RawFileError, match="no plot holds"):
        find_plot([plot], "xi", "yz")


def test_nan_vector_fails(tmp_path):
    path = tmp_path / "nan.raw"
    write_raw(path, "Transient Analysis", {"time": np.arange(4.0), "yi": [0.0, np.nan, 1.0, 2.0]})
    plot = only_plot(path)
    assert plot.real("time")[3] == 3
    with pytest.raises(RawFileError, match="NaN"):
        plot.vector("yi")


def test_kit_noise_names_from_nested_sections():
    path = os.path.join(CASES, "noise_sections.raw")
    plot = only_plot(path)
    totals = device_totals(plot.names)
    print("read %d vectors, %d device totals" % (len(plot.names), len(totals)))
    transistors = [name for name in totals if name.startswith("onoise.m.")]
    resistors = [name for name in totals if name.startswith("onoise_r.")]
    assert "onoise.m.xdut.xfilter.xa2.xi.xm1.msky130_fd_pr__nfet_01v8" in transistors
    assert "onoise_r.xdut.xfilter.xb1.xi.xr1.rbody" in resistors
    assert len(transistors) == 4 and len(resistors) == 2 * 9
    summed = sum(plot.real(name) ** 2 for name in totals)
    assert np.allclose(summed, plot.real("onoise_spectrum") ** 2, rtol=1e-6)
