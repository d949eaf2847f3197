"""Targets that simulate the extracted comparator build its layout first, so they run from a fresh clone."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = "klayout -zz -r layout/comparator.py"
SIMULATION = "signoff "


def planned(target):
    """Every command that make would run for the target with nothing built yet."""
    done = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
    if done.returncode:
        raise AssertionError(f"make -n {target} failed: {done.stderr.strip()}")
    return done.stdout.splitlines()


def first_index(lines, text):
    return next((index for index, line in enumerate(lines) if text in line), None)


@pytest.mark.parametrize("target", ["conversion", "model-check", "offset-spread", "plots", "signoff"])
def test_layout_built_before_simulation(target):
    lines = planned(target)
    layout, simulation = first_index(lines, LAYOUT), first_index(lines, SIMULATION)
    assert simulation is not None, f"make {target} runs no signoff"
    assert layout is not None, f"make {target} never builds the comparator layout"
    assert layout < simulation


def test_unknown_target_fails():
    with pytest.raises(AssertionError):
        planned("no-such-target")
