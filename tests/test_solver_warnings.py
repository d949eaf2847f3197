"""Tests of how benches/conversion.py tells the operating point's resistor warnings from the transient's."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import conversion  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_search_warnings_counted():
    assert conversion.solver_warnings((CASES / "log_vmax_search.txt").read_text(), "deck") == 3


def test_transient_warning_fails():
    with pytest.raises(SystemExit, match="during the transient"):
        conversion.solver_warnings((CASES / "log_vmax_transient.txt").read_text(), "deck")


def test_clean_log_has_none():
    text = (CASES / "log_vmax_search.txt").read_text()
    clean = "\n".join(line for line in text.splitlines() if "vmax" not in line)
    assert conversion.solver_warnings(clean, "deck") == 0
