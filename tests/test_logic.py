"""Tests of the figure parsing and tool handling in benches/logic.py."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def text(name):
    return (CASES / name).read_text()


# Figures of complete runs

@pytest.mark.parametrize("name, figure, value", [
    ("logic_passed.txt", "failures", 0),
    ("logic_failed.txt", "failures", 3),
    ("logic_reset.txt", "reset_unknowns", 3),
])
def test_figure(name, figure, value):
    assert logic.figure(text(name), figure) == value


def test_similar_names_are_not_taken():
    assert logic.figure("failures_icarus = 4\nfailures = 1\n", "failures") == 1


# Runs that give no figure

@pytest.mark.parametrize("name, figure", [
    ("logic_crashed.txt", "failures"),
    ("logic_garbled.txt", "failures"),
    ("logic_twice.txt", "failures"),
    ("logic_passed.txt", "reset_unknowns"),
    ("empty.txt", "failures"),
])
def test_missing_figure_raises(name, figure):
    with pytest.raises(logic.BenchError):
        logic.figure(text(name), figure)


# Tools that fail

def test_missing_tool_raises(tmp_path):
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.run(["no_such_simulator_here"], tmp_path / "log", 5)


def test_nonzero_exit_raises(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with 3"):
        logic.run([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"],
                  tmp_path / "log", 5)


def test_time_out_raises(tmp_path):
    with pytest.raises(logic.BenchError, match="ran past"):
        logic.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path / "log", 0.2)
