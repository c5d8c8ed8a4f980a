"""Filter model and its fit"""

import shutil
import subprocess

import numpy as np
import pytest

from robiq import model, post, response
from robiq.errors import MeasurementError
from robiq.rawfile import write_raw
from test_response import quadrature_run, runs

TWO_PI = 2 * np.pi
F_IF, POLES = model.nominal_poles(model.MODEL_SOURCE.read_text())

# fitted values of a made-up filter, every one unequal
KNOWN = {
    "a2": {"sigma_error": -0.10, "shift_error": -0.01, "gain": 0.95},
    "a1": {"sigma_error": 0.04, "shift_error": 0.02, "gain": 1.10},
    "b2": {"sigma_error": -0.03, "shift_error": 0.015, "gain": 0.90},
    "b1": {"sigma_error": 0.06, "shift_error": -0.025, "gain": 1.05},
}
IDEAL = {section: {"sigma_error": 0.0, "shift_error": 0.0, "gain": 1.0} for section in model.CASCADE}


def section_pole(section, values):
    """Return the section's sigma, shift and input gain in units of f_if."""
    sigma = POLES[section][0] * (1 + values["sigma_error"])
    shift = POLES[section][1] * (1 + values["shift_error"])
    return sigma, shift, values["gain"] * abs(sigma + 1j * (1 - shift))


def section_response(section, values, delay=0.0):
    """Return H(s) of one section, with an optional pure delay for op-amp lag."""
    pole = section_pole(section, values)
    return lambda s: model.pole_response(s / (1j * TWO_PI * F_IF), *pole) * np.exp(-s * delay)


def cascade_response(fits, frequency):
    """Return the model's analytic H at signed frequencies."""
    normalised = np.asarray(frequency) / F_IF
    return np.prod([model.pole_response(normalised, *section_pole(section, fits[section])) for section in model.CASCADE], axis=0)


@pytest.fixture(scope="module")
def compiled_model():
    """Build the model with its make rule, or fail."""
    for tool in ("make", "openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail("%s is not on PATH, so the model can't be built and run" % tool)
    print("building %s" % model.MODEL_OSDI)
    result = subprocess.run(["make", "-s", str(model.MODEL_OSDI.relative_to(model.ROOT))], cwd=model.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert model.MODEL_OSDI.is_file()
    return model.MODEL_OSDI


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* corner header for the model alone\n.param vdd=1.8\n")
    return str(path)


def run_model(folder, fits, header):
    minus90, plus90 = model.run_model(folder, fits, header)
    return minus90, plus90, model.quadrature_figures(minus90, plus90)


# fit of one section

def test_fit_recovers_a_known_section():
    values = KNOWN["b2"]
    pole = section_response("b2", values)
    fitted = model.fit_section(*runs(pole), F_IF, POLES["b2"])
    print("known %s, fitted %s" % (values, fitted))
    for key in ("sigma_error", "shift_error", "gain"):
        assert fitted[key] == pytest.approx(values[key], abs=1e-6)
    assert fitted["misfit"] < 1e-6


def test_phase_lag_does_not_move_the_fit():
    values = KNOWN["a2"]
    lagging = section_response("a2", values, delay=10e-9)
    fitted = model.fit_section(*runs(lagging), F_IF, POLES["a2"])
    print("10 ns of lag, fitted %s" % fitted)
    for key in ("sigma_error", "shift_error", "gain"):
        assert fitted[key] == pytest.approx(values[key], abs=1e-6)


def test_fit_of_an_inverting_section_keeps_a_positive_gain():
    inverting = section_response("a1", KNOWN["a1"])
    fitted = model.fit_section(*runs(lambda s: -inverting(s)), F_IF, POLES["a1"])
    print("inverted section, fitted gain %.6f" % fitted["gain"])
    assert fitted["gain"] == pytest.approx(KNOWN["a1"]["gain"], abs=1e-6)


def test_wrong_shift_sign_in_the_section_is_fitted():
    values = dict(KNOWN["b1"], shift_error=-2 - KNOWN["b1"]["shift_error"])
    fitted = model.fit_section(*runs(section_response("b1", values)), F_IF, POLES["b1"])
    print("reversed shift, fitted shift error %.6f" % fitted["shift_error"])
    assert fitted["shift_error"] == pytest.approx(values["shift_error"], abs=1e-6)
    assert fitted["shift_error"] < -1.9


def test_swapped_i_and_q_reverses_the_fitted_shift():
    pole = section_response("a2", IDEAL["a2"])
    right = model.fit_section(*runs(pole), F_IF, POLES["a2"])
    swapped = model.fit_section(*runs(pole, swapped=True), F_IF, POLES["a2"])
    print("shift error %.6f, %.6f with I and Q swapped" % (right["shift_error"], swapped["shift_error"]))
    assert right["shift_error"] == pytest.approx(0, abs=1e-6)
    assert swapped["shift_error"] == pytest.approx(-2, abs=1e-6)


def test_section_that_is_no_pole_fails():
    first, second = section_response("a2", IDEAL["a2"]), section_response("a1", IDEAL["a1"])
    print("two poles in one section")
    with pytest.raises(MeasurementError, match="misses"):
        model.fit_section(*runs(lambda s: first(s) * second(s)), F_IF, POLES["a2"])


def test_runs_in_the_wrong_order_fail():
    minus90, plus90 = runs(section_response("a2", IDEAL["a2"]))
    with pytest.raises(MeasurementError, match="not a quadrature tone"):
        model.fit_section(plus90, minus90, F_IF, POLES["a2"])


def test_runs_outside_the_band_fail():
    frequency = np.linspace(5e6, 9e6, 101)
    pole = section_response("a2", IDEAL["a2"])
    minus90, plus90 = quadrature_run(pole, frequency, -90), quadrature_run(pole, frequency, 90)
    with pytest.raises(MeasurementError, match="too few points"):
        model.fit_section(minus90, plus90, F_IF, POLES["a2"])


# missing and garbled runs

def test_missing_run_fails(tmp_path):
    print("reading runs from an empty folder")
    with pytest.raises(MeasurementError):
        post.read_runs(str(tmp_path), "a2")


def test_garbled_run_fails(tmp_path):
    minus90, _ = runs(section_response("a2", IDEAL["a2"]))
    write_raw(tmp_path / "a2_minus90.raw", "AC Analysis",
              {"frequency": minus90.frequency.astype(complex), "xi": minus90.xi, "xq": minus90.xq,
               "yi": minus90.yi, "yq": minus90.yq})
    (tmp_path / "a2_plus90.raw").write_bytes(b"Title: robiq\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 5\n")
    print("reading a truncated +90 degree run")
    with pytest.raises(MeasurementError):
        post.read_runs(str(tmp_path), "a2")


def test_missing_model_fails(monkeypatch, tmp_path, header):
    monkeypatch.setattr(model, "MODEL_OSDI", tmp_path / "absent.osdi")
    with pytest.raises(MeasurementError, match="missing"):
        model.run_model(str(tmp_path), IDEAL, header)


# cascade read from the netlist

def test_cascade_follows_the_filter_netlist():
    stages = model.read_cascade(model.FILTER.read_text(), model.SECTION.read_text())
    names = [stage.name for stage in stages]
    print("cascade %s" % names)
    assert names == ["XA2", "XA1", "XB2", "XB1"]
    assert stages[0].subckt == "section_a2" and not stages[0].parameters
    assert [stage.subckt for stage in stages[1:]] == ["section_low", "section_high", "section_low"]


def test_slip_in_the_filter_moves_the_section_bench():
    text = model.FILTER.read_text()
    stages = model.read_cascade(text, model.SECTION.read_text())
    length = stages[2].parameters["l_if"]
    slipped = text.replace("l_b=%s l_if=%s" % (stages[2].parameters["l_b"], length), "l_b=%s l_if=99.9" % stages[2].parameters["l_b"])
    assert slipped != text
    moved = model.read_cascade(slipped, model.SECTION.read_text())
    body = model.section_body(moved[2], 15, model.next_stage_load(moved[3]))
    print(body.splitlines()[-6:])
    assert "l_if=99.9" in body and "l_if=%s" % length not in body


def test_default_length_comes_from_the_section():
    ports = "ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ibias_i ibias_q vdd vss"
    section_text = "".join(".subckt %s %s\n+ l_a=%d l_b=22 l_if=33 l_as=44 l_bs=55 l_ifs=66\n.ends\n" % (name, ports, number)
                           for name, number in (("section_low", 11), ("section_high", 12)))

    # drop every length of B1 but l_b
    lines = model.FILTER.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("XB1 "))
    given = dict(token.split("=") for token in lines[index + 1].lstrip("+").split())
    lines[index + 1] = "+ l_b=%s" % given["l_b"]
    stages = model.read_cascade("\n".join(lines), section_text)
    print(stages[3].parameters)
    assert stages[3].parameters == {"l_a": "11", "l_b": given["l_b"], "l_if": "33", "l_as": "44", "l_bs": "55", "l_ifs": "66"}


def test_broken_cascade_fails():
    text = model.FILTER.read_text()
    print("B1 fed from A1 instead of B2")
    with pytest.raises(MeasurementError, match="does not drive"):
        model.read_cascade(text.replace("XB1 b2ip b2in", "XB1 a1ip a1in"), model.SECTION.read_text())
    with pytest.raises(MeasurementError, match="cascades"):
        model.read_cascade(text.replace("XB2 ", "XC2 "), model.SECTION.read_text())


def test_filter_without_sections_fails():
    with pytest.raises(MeasurementError, match="no filter"):
        model.read_cascade("* robiq filter\n.subckt other a b\n.ends\n", model.SECTION.read_text())


def test_output_load_needs_four_capacitors():
    assert len(model.output_load(model.DUT.read_text())) == 4
    with pytest.raises(MeasurementError, match="not 4"):
        model.output_load("CLIP outip 0 1p\n")


def test_agreement_in_both_orders():
    assert model.irr_error_db(48.0, 46.5) == pytest.approx(1.5)
    assert model.irr_error_db(46.5, 48.0) == pytest.approx(1.5)


# the compiled model in ngspice

def test_model_gives_the_analytic_response(compiled_model, tmp_path, header):
    minus90, plus90, figures = run_model(str(tmp_path), KNOWN, header)
    expected_plus = cascade_response(KNOWN, minus90.frequency)
    expected_minus = cascade_response(KNOWN, -plus90.frequency)
    error = max(np.max(np.abs(response.positive_response(minus90) / expected_plus - 1)),
                np.max(np.abs(response.negative_response(plus90) / expected_minus - 1)))
    print("largest relative error against the analytic cascade %.3g, %s" % (error, figures))
    assert error < 1e-6


def test_ideal_model_meets_the_ideal_figures(compiled_model, tmp_path, header):
    minus90, plus90 = model.run_model(str(tmp_path), IDEAL, header)
    figures = response.trim_ac_figures(minus90, plus90)
    print("ideal model: %s" % figures)
    assert figures["irr_db"] == pytest.approx(48.2, abs=0.05)
    assert figures["gain_db"] == pytest.approx(0, abs=1e-3)
    assert figures["fc_mhz"] == pytest.approx(2.0, abs=0.005)
    assert figures["bw_mhz"] == pytest.approx(2.0, abs=0.01)


def test_model_figures_give_band_edges_of_a_known_cascade(compiled_model, tmp_path, header):
    minus90, plus90 = model.run_model(str(tmp_path), KNOWN, header)
    figures = model.model_figures(minus90, plus90)

    # find the analytic band edges on a fine grid
    frequency = np.linspace(0.2e6, 5e6, 200001)
    level = 20 * np.log10(np.abs(cascade_response(KNOWN, frequency)))
    inside = frequency[level >= level.max() - 3]
    low, high = inside[0], inside[-1]
    print("model %s, analytic edges %.4f and %.4f MHz" % (figures, low / 1e6, high / 1e6))
    assert figures["fc_mhz"] == pytest.approx((low + high) / 2e6, abs=0.003)
    assert figures["bw_mhz"] == pytest.approx((high - low) / 1e6, abs=0.005)


def test_slipped_r_if_moves_the_model_band(compiled_model, tmp_path, header):
    # R_IF ten times too large leaves B2 with a tenth of its shift
    slipped = dict(IDEAL, b2=dict(IDEAL["b2"], shift_error=-0.9))
    minus90, plus90 = model.run_model(str(tmp_path), slipped, header)
    figures = model.model_figures(minus90, plus90)
    print("model with B2's shift at a tenth: %s" % figures)
    assert figures["fc_mhz"] < 1.5
    assert figures["bw_mhz"] < 1.0

    # the bandwidth row misses by more, so the planted fault aims at it
    assert (1.8 - figures["bw_mhz"]) / 1.8 > (1.9 - figures["fc_mhz"]) / 1.9


def test_wrong_shift_sign_moves_the_model_figure(compiled_model, tmp_path, header):
    reversed_b1 = dict(IDEAL, b1=dict(IDEAL["b1"], shift_error=-2.0))
    for name in ("right", "wrong"):
        (tmp_path / name).mkdir()
    _, _, right = run_model(str(tmp_path / "right"), IDEAL, header)
    _, _, wrong = run_model(str(tmp_path / "wrong"), reversed_b1, header)
    print("image rejection %.2f dB, %.2f dB with B1's shift reversed" % (right["irr_db"], wrong["irr_db"]))
    # B1 turns its 11.4 dB of rejection into 11.4 dB of gain for the image
    assert wrong["irr_db"] == pytest.approx(right["irr_db"] - 2 * 11.4, abs=0.2)


def test_swapped_i_and_q_moves_the_model_figure(compiled_model, tmp_path, header):
    fits = {}
    for section in model.CASCADE:
        pole = section_response(section, KNOWN[section])
        fits[section] = model.fit_section(*runs(pole, swapped=True), F_IF, POLES[section])
    _, _, figures = run_model(str(tmp_path), fits, header)
    expected = cascade_response(KNOWN, [2e6, -2e6])
    print("fitted with I and Q swapped: %s" % figures)
    assert figures["irr_db"] == pytest.approx(-20 * np.log10(abs(expected[0] / expected[1])), abs=0.05)
    assert figures["irr_db"] < -40


# sweep of the fitted model

def test_group_delay_of_a_known_pole():
    sigma, shift, _ = section_pole("a2", IDEAL["a2"])
    frequency, _, delay = model.signed_response(*runs(section_response("a2", IDEAL["a2"], delay=10e-9)))
    peak = shift * F_IF
    expected = 1 / (2 * np.pi * sigma * F_IF) + 10e-9
    measured = np.interp(peak, frequency, delay)
    print("group delay %.4f us at %.3f MHz, expected %.4f us" % (measured * 1e6, peak / 1e6, expected * 1e6))
    assert measured == pytest.approx(expected, rel=2e-3)

    # the image side of the pole has far less delay
    assert np.interp(-peak, frequency, delay) < expected / 10


def test_sweep_without_a_corner_fails(tmp_path):
    print("sweeping an empty run folder")
    assert model.main(["sweep", str(tmp_path), str(tmp_path / "sweep.png"), str(tmp_path / "sweep.md"), "--seconds", "60"]) == 1
    assert not (tmp_path / "sweep.png").exists()
    assert model.main(["sweep", str(tmp_path), str(tmp_path / "sweep.png"), str(tmp_path / "sweep.md")]) == 2


def test_narrow_mode_halves_each_pole_about_the_centre():
    f_if, wide = model.nominal_poles(model.MODEL_SOURCE.read_text())
    _, narrow = model.nominal_poles(model.MODEL_SOURCE.read_text(), "narrow")
    for section in model.CASCADE:
        print("%s: wide %s, narrow %s" % (section, wide[section], narrow[section]))
        assert narrow[section][0] == pytest.approx(wide[section][0] / 2, rel=1e-4)
        assert narrow[section][1] - 1 == pytest.approx((wide[section][1] - 1) / 2, rel=1e-4)


def test_next_stage_load_follows_the_mode():
    stages = model.read_cascade(model.FILTER.read_text(), model.SECTION.read_text())
    wide = model.next_stage_load(stages[1], "wide")
    narrow = model.next_stage_load(stages[1], "narrow")
    print(wide)
    assert len(wide) == 8 and len(narrow) == 4
    assert all("l=%s" % stages[1].parameters["l_as"] in line for line in wide[4:])
    assert "narrow=1" in model.model_card({section: {"sigma_error": 0, "shift_error": 0, "gain": 1} for section in model.CASCADE},
                                          "narrow")
    body = model.section_body(stages[1], 15, narrow, "narrow")
    assert "VMODE smode 0 {vdd}" in body and " mode vcm " in body
