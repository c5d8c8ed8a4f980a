"""Post commands of the filter benches"""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import run_case
from robiq.rawfile import write_raw
from test_response import SWEEP, complex_pole, quadrature_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOOKS_LIKE_FIGURE = re.compile(r"^\s*[A-Za-z_][\w.()\[\]]*\s*=")


def post(bench, folder):
    """Run the post command as signoff does and return its exit code and figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "robiq.post", bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert not LOOKS_LIKE_FIGURE.match(line), "progress line looks like a figure: %s" % line
    if result.returncode != 0:
        assert not figures, "a failed post printed figures"
    return result.returncode, figures


def write_run(path, run, names=("xi", "xq", "yi", "yq")):
    write_raw(path, "AC Analysis", dict(zip(("frequency",) + tuple(names), (run.frequency, run.xi, run.xq, run.yi, run.yq))))


def write_trim_runs(folder, pole=None, names=("xi", "xq", "yi", "yq"), narrow_pole=None):
    """Write the wide runs and the narrow ones, the narrow pole half as wide by default."""
    pole = pole or complex_pole(2e6, 1e6)
    narrow_pole = narrow_pole or complex_pole(2e6, 0.5e6)
    write_run(folder / "ac_minus90.raw", quadrature_run(pole, SWEEP, -90), names)
    write_run(folder / "ac_plus90.raw", quadrature_run(pole, SWEEP, 90), names)
    write_run(folder / "ac_narrow_minus90.raw", quadrature_run(narrow_pole, SWEEP, -90), names)
    write_run(folder / "ac_narrow_plus90.raw", quadrature_run(narrow_pole, SWEEP, 90), names)


def test_trim_ac_figures(tmp_path):
    write_trim_runs(tmp_path, names=("v(xi)", "v(xq)", "v(yi)", "v(yq)"))
    code, figures = post("trim_ac", tmp_path)
    assert code == 0
    assert set(figures) == {"fc_mhz", "bw_mhz", "irr_db", "gain_db",
                            "fc_narrow_mhz", "bw_narrow_mhz", "irr_narrow_db", "gain_narrow_db"}
    assert figures["irr_db"] == pytest.approx(12.3, abs=0.05)
    assert figures["fc_mhz"] == pytest.approx(2.0, abs=0.002)
    assert figures["gain_db"] == pytest.approx(0, abs=1e-3)
    assert figures["fc_narrow_mhz"] == pytest.approx(2.0, abs=0.002)
    assert figures["bw_narrow_mhz"] == pytest.approx(figures["bw_mhz"] / 2, rel=0.01)
    assert figures["irr_narrow_db"] > figures["irr_db"] + 5


def test_trim_ac_without_its_narrow_runs_fails(tmp_path):
    write_trim_runs(tmp_path)
    os.remove(tmp_path / "ac_narrow_plus90.raw")
    code, _ = post("trim_ac", tmp_path)
    assert code != 0


def test_narrow_names_put_narrow_ahead_of_the_unit():
    from robiq.errors import MeasurementError
    from robiq.post import narrow_names

    assert narrow_names({"fc_mhz": 2.0, "irr_db": 50.0}) == {"fc_narrow_mhz": 2.0, "irr_narrow_db": 50.0}
    with pytest.raises(MeasurementError, match="no unit"):
        narrow_names({"code": 16})


def test_trim_ac_missing_file_fails(tmp_path):
    write_trim_runs(tmp_path)
    os.remove(tmp_path / "ac_plus90.raw")
    code, _ = post("trim_ac", tmp_path)
    assert code != 0


def test_trim_ac_garbled_file_fails(tmp_path):
    write_trim_runs(tmp_path)
    blob = (tmp_path / "ac_minus90.raw").read_bytes()
    (tmp_path / "ac_minus90.raw").write_bytes(blob.replace(b"No. Points", b"No Points", 1))
    code, _ = post("trim_ac", tmp_path)
    assert code != 0


def test_trim_ac_truncated_file_fails(tmp_path):
    write_trim_runs(tmp_path)
    blob = (tmp_path / "ac_plus90.raw").read_bytes()
    (tmp_path / "ac_plus90.raw").write_bytes(blob[: len(blob) // 2])
    code, _ = post("trim_ac", tmp_path)
    assert code != 0


def test_trim_ac_missing_vector_fails(tmp_path):
    write_trim_runs(tmp_path, names=("xi", "xq", "yi", "y_q"))
    code, _ = post("trim_ac", tmp_path)
    assert code != 0


def test_trim_ac_nan_vector_fails(tmp_path):
    run = quadrature_run(complex_pole(2e6, 1e6), SWEEP, -90)
    write_trim_runs(tmp_path)
    run.yq[5] = np.nan
    write_run(tmp_path / "ac_minus90.raw", run)
    code, _ = post("trim_ac", tmp_path)
    assert code != 0


def test_unknown_bench_and_missing_folder_fail(tmp_path):
    assert post("trim", tmp_path)[0] != 0
    assert post("trim_ac", tmp_path / "absent")[0] != 0


def test_noise_without_device_vectors_fails(tmp_path):
    write_trim_runs(tmp_path)
    frequency = np.logspace(5, 7, 41)
    write_raw(tmp_path / "noise.raw", "Noise Spectral Density Curves",
              {"frequency": frequency, "inoise_spectrum": np.ones_like(frequency), "onoise_spectrum": np.full_like(frequency, 1e-8)})
    code, _ = post("noise", tmp_path)
    assert code != 0


def test_system_without_its_log_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "system.raw", "Transient Analysis", {"time": time, "xi": time, "xq": time, "yi": time, "yq": time})
    code, _ = post("system", tmp_path)
    assert code != 0


@pytest.fixture(scope="module")
def ideal_filter_runs(tmp_path_factory):
    """Run the ideal cascade deck once, as a bench would, and return its folder."""
    return run_case("complex_sections.cir", tmp_path_factory.mktemp("sections"))


def test_ideal_filter_through_ngspice(ideal_filter_runs):
    code, trim = post("trim_ac", ideal_filter_runs)
    assert code == 0
    assert trim["irr_db"] == pytest.approx(48.2, abs=0.05)
    assert trim["fc_mhz"] == pytest.approx(2.0, abs=0.005)
    assert trim["bw_mhz"] == pytest.approx(2.0, abs=0.01)
    assert trim["gain_db"] == pytest.approx(0, abs=0.01)

    assert trim["irr_narrow_db"] == pytest.approx(72.25, abs=0.05)
    assert trim["fc_narrow_mhz"] == pytest.approx(2.0, abs=0.005)
    assert trim["bw_narrow_mhz"] == pytest.approx(1.0, abs=0.01)
    assert trim["gain_narrow_db"] == pytest.approx(0, abs=0.01)

    # the transient's tones agree with the AC runs in both modes
    code, system = post("system", ideal_filter_runs)
    assert code == 0
    assert system["irr_db"] == pytest.approx(trim["irr_db"], abs=0.1)
    assert system["gain_db"] == pytest.approx(trim["gain_db"], abs=0.01)
    assert system["irr_narrow_db"] == pytest.approx(trim["irr_narrow_db"], abs=0.1)
    assert system["gain_narrow_db"] == pytest.approx(trim["gain_narrow_db"], abs=0.01)

    # the ideal sections have the same gain and phase at 2 MHz in both modes, so nothing settles
    assert system["settle_narrow_us"] == 0


def test_ideal_filter_noise_through_ngspice(ideal_filter_runs):
    from robiq.rawfile import find_plot, read_raw

    code, figures = post("noise", ideal_filter_runs)
    assert code == 0
    for mode in ("", "_narrow"):
        shares = [figures[name] for name in figures if name.startswith("share_") and name.endswith("%s_pct" % mode)
                  and (mode or "_narrow_" not in name)]
        assert sum(shares) == pytest.approx(100, abs=1e-3)
        for section in ("a2", "a1", "b2", "b1"):
            assert figures["share_%s%s_pct" % (section, mode)] > 5

    # the narrow mode's band is half as wide, and its resistors' noise stays at the wide damping
    assert figures["vn_narrow_uvrms"] > figures["vn_uvrms"]

    # ngspice's inoise from the I source alone sees half the complex gain
    plot = find_plot(read_raw(ideal_filter_runs / "noise.raw"), "inoise_spectrum")
    frequency = plot.real("frequency")
    grid = np.linspace(1e6, 3e6, 2001)
    inoise = np.sqrt(np.trapezoid(np.interp(np.log(grid), np.log(frequency), plot.real("inoise_spectrum") ** 2), grid)) * 1e6
    print("vn %.4f uVrms, ngspice's inoise %.4f uVrms" % (figures["vn_uvrms"], inoise))
    assert figures["vn_uvrms"] == pytest.approx(inoise / 2, rel=0.01)


def test_section_noise_matches_the_noise_bench(ideal_filter_runs):
    code, section = post("section_noise", ideal_filter_runs)
    assert code == 0
    _, whole = post("noise", ideal_filter_runs)
    assert list(section) == ["vn_uvrms"]
    assert section["vn_uvrms"] == pytest.approx(whole["vn_uvrms"], rel=1e-9)


def test_section_noise_without_its_ac_run_fails(tmp_path):
    frequency = np.linspace(1e6, 3e6, 41)
    write_raw(tmp_path / "noise.raw", "Noise Spectral Density Curves",
              {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-8)})
    code, _ = post("section_noise", tmp_path)
    assert code != 0
