"""Shared helpers of the measurement tests"""

import os
import shutil
import subprocess

import pytest

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def run_case(deck_name, folder):
    """Run a deck of tests/cases in ngspice in a folder, failing on any error."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so %s can't be simulated" % deck_name)
    deck = os.path.join(CASES, deck_name)
    print("running ngspice on %s in %s" % (deck, folder))
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder
