"""Puts the repository root and this folder on the import path, and runs the case decks."""

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [ROOT, HERE]

# Raw files are not committed. The decks in tests/cases write them here at the
# start of every session.
CASE_OUTPUT = os.path.join(ROOT, "build", "test_cases")
CASE_DECKS = ["quad_sine.sp", "quad_pulse.sp"]


@pytest.fixture(scope="session", autouse=True)
def ngspice_cases():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the case decks cannot run")
    shutil.rmtree(CASE_OUTPUT, ignore_errors=True)
    os.makedirs(CASE_OUTPUT)
    for deck in CASE_DECKS:
        shutil.copy(os.path.join(HERE, "cases", deck), CASE_OUTPUT)
        subprocess.run(["ngspice", "-b", deck], cwd=CASE_OUTPUT, check=True, capture_output=True, timeout=120)
    return CASE_OUTPUT
