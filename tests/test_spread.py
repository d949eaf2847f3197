"""Tests of measure.spread on the cases in tests/cases."""

import math
from pathlib import Path

import pytest

from measure.spread import SpreadError, read_values, summary

CASES = Path(__file__).resolve().parent / "cases"
ROW = "offset_after_autozero"


def values(name):
    return read_values((CASES / name).read_text(), ROW)


def test_reads_only_the_row_by_corner_and_sample():
    found = values("spread_values.csv")
    assert found == {"fast_hot": {1: 0.2, 2: -1.1, 3: 0.5, 4: 0.4}, "typical": {1: -0.3, 2: 0.9}}


def test_known_spread_with_a_missing_sample():
    result = summary(values("spread_values.csv")["fast_hot"], [1, 2, 3, 4, 5], (0.5, 1.5))
    assert result["count"] == 4
    assert result["missing"] == [5]
    assert result["worst"] == -1.1
    assert result["mean"] == pytest.approx(0.0)
    # sample sigma of 0.2, -1.1, 0.5, 0.4 about 0: sqrt(1.66 / 3)
    assert result["sigma"] == pytest.approx(math.sqrt(1.66 / 3))
    # 0.5 itself is not beyond 0.5, and the missing sample counts against both limits
    assert result["beyond"] == {0.5: 2, 1.5: 1}


@pytest.mark.parametrize("first, second, worst", [(0.9, -1.1, -1.1), (-1.1, 0.9, -1.1), (-0.9, 1.1, 1.1), (1.1, -0.9, 1.1)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second, worst):
    assert summary({1: first, 2: second}, [1, 2], (1.0,))["worst"] == worst


@pytest.mark.parametrize("name", ["spread_garbled.csv", "spread_truncated.csv", "spread_no_header.csv", "empty.txt"])
def test_bad_files_fail(name):
    with pytest.raises(SpreadError):
        values(name)


def test_too_few_values_fail():
    with pytest.raises(SpreadError):
        summary({3: 0.1}, [1, 2, 3], (1.5,))


def test_sample_outside_the_run_fails():
    with pytest.raises(SpreadError):
        summary({1: 0.1, 2: 0.2, 7: 0.3}, [1, 2, 3], (1.5,))
