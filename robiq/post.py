"""Figures from a bench's raw files"""

import math
import os
import sys

from . import noise, response, tones
from .errors import MeasurementError
from .rawfile import find_plot, read_raw

DECK_LOG = "run.log"


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasurementError("run folder %s is missing" % folder)
    return folder


def read_plot(folder, file_name, *names):
    path = os.path.join(folder, file_name)
    print("reading %s" % path)
    return find_plot(read_raw(path), *names)


def read_run(folder, file_name):
    plot = read_plot(folder, file_name, "xi", "xq", "yi", "yq")
    return response.QuadratureRun.from_plot(plot, file_name)


def read_runs(folder, prefix):
    """Return the quadrature runs PREFIX_minus90.raw and PREFIX_plus90.raw."""
    return read_run(folder, "%s_minus90.raw" % prefix), read_run(folder, "%s_plus90.raw" % prefix)


def narrow_names(figures):
    """Return the figures of the narrow mode, each name with narrow ahead of its unit."""
    renamed = {}
    for name, value in figures.items():
        stem, _, unit = name.rpartition("_")
        if not stem:
            raise MeasurementError("figure %s has no unit to put narrow ahead of" % name)
        renamed["%s_narrow_%s" % (stem, unit)] = value
    return renamed


def trim_ac(folder):
    figures = response.trim_ac_figures(*read_runs(folder, "ac"))
    figures.update(narrow_names(response.trim_ac_figures(*read_runs(folder, "ac_narrow"))))
    return figures


def noise_and_gain(folder, noise_name="noise.raw", ac_name="ac_minus90.raw"):
    """Return the noise spectrum, and the frequencies and gain of the run with Q at -90 degrees."""
    spectrum = read_plot(folder, noise_name, "onoise_spectrum")
    minus90 = read_run(folder, ac_name)
    minus90.check_input(+1)
    return spectrum, minus90.frequency, abs(response.positive_response(minus90))


def input_noise(folder, noise_name="noise.raw", ac_name="ac_minus90.raw", band=noise.BAND):
    """Return the noise spectrum and the input-referred noise over the band."""
    spectrum, frequency, gain = noise_and_gain(folder, noise_name, ac_name)
    vn_uvrms = noise.input_referred_uvrms(spectrum.real(spectrum.names[0]), spectrum.real("onoise_spectrum"),
                                          frequency, gain, band)
    return spectrum, vn_uvrms


def section_noise(folder):
    return {"vn_uvrms": input_noise(folder)[1]}


def noise_bench(folder):
    spectrum, vn_uvrms = input_noise(folder)
    figures = {"vn_uvrms": vn_uvrms}
    for section, share in noise.section_shares(spectrum).items():
        figures["share_%s_pct" % section.lstrip("x")] = share

    # add the narrow mode over its own band
    spectrum, vn_uvrms = input_noise(folder, "noise_narrow.raw", "ac_narrow_minus90.raw", noise.NARROW_BAND)
    figures["vn_narrow_uvrms"] = vn_uvrms
    for section, share in noise.section_shares(spectrum, noise.NARROW_BAND).items():
        figures["share_%s_narrow_pct" % section.lstrip("x")] = share
    return figures


def system(folder):
    log_path = os.path.join(folder, DECK_LOG)
    print("reading the window times from %s" % log_path)
    if not os.path.isfile(log_path):
        raise MeasurementError("%s is missing" % log_path)
    with open(log_path, errors="replace") as stream:
        windows = tones.read_windows(stream.read(), log_path)
    plot = read_plot(folder, "system.raw", "xi", "xq", "yi", "yq")
    time = plot.real(plot.names[0])
    return tones.system_figures(time, plot.real("xi"), plot.real("xq"), plot.real("yi"), plot.real("yq"), windows)


BENCHES = {"trim_ac": trim_ac, "noise": noise_bench, "section_noise": section_noise, "system": system}


def run_bench(command, benches, arguments):
    """Run one bench's measurement in the run folder and print its figures."""
    if len(arguments) != 1 or arguments[0] not in benches:
        print("usage: python3 -m %s {%s}" % (command, ",".join(benches)), file=sys.stderr)
        return 2
    try:
        figures = benches[arguments[0]](run_folder())
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError("figure %s is not finite" % name)
    except MeasurementError as error:
        print("%s %s failed: %s" % (command, arguments[0], error), file=sys.stderr)
        return 1

    # print the figures last, once all are known
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


def main(arguments):
    return run_bench("robiq.post", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
