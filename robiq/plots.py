"""Plots of the trimmed response"""

import sys

from . import post


def pyplot():
    """Return pyplot on a backend that needs no display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    return plot


def save(figure, axes, title, output):
    """Title, grid and write one plot."""
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print("wrote %s" % output)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m robiq.plots RUN_FOLDER OUTPUT.png TITLE", file=sys.stderr)
        return 2
    folder, output, title = arguments

    # Read the two quadrature runs
    import numpy as np
    plot = pyplot()
    minus90 = post.read_run(folder, "ac_minus90.raw")
    plus90 = post.read_run(folder, "ac_plus90.raw")

    # Plot both gains against signed frequency
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=100)
    megahertz = minus90.frequency / 1e6
    axes.plot(megahertz, 20 * np.log10(minus90.gain()), label="input at +f")
    axes.plot(-megahertz, 20 * np.log10(plus90.gain()), label="input at -f")
    axes.set_xlim(-6, 6)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(loc="lower left", fontsize=8)
    save(figure, axes, title, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
