"""Tests of measure.codes on the generated cases in tests/cases."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.codes import (
    WINDOW_EDGES,
    WaveformError,
    convert,
    data_code,
    figures,
    read_wave,
    worst,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2
DELAY = 1


def conversion(name, vdd=VDD, delay=DELAY):
    return convert(read_wave(CASES / name), vdd, delay)


# Counts of known conversions

@pytest.mark.parametrize("name, count", [
    # cmp rises in the low phase before edge 37, so falling-edge counting gives 38
    ("count_mid.txt", 37),
    # cmp crosses 30 ps before the clk crossing and is at 0.8 vdd there
    ("count_cmp_before_edge.txt", 20),
    # cmp crosses 30 ps after the clk crossing, so it is taken one edge later
    ("count_cmp_after_edge.txt", 21),
    # cmp is high until cycle 26 and again across the cycle 28 edge, just before rrst falls
    ("count_stale_cmp.txt", 12),
])
def test_count(name, count):
    result = conversion(name)
    assert result.count == count
    assert result.code == count - DELAY
    assert not result.overrange


def test_delay_is_subtracted():
    assert conversion("count_mid.txt", delay=0).code == 37
    assert conversion("count_mid.txt", delay=5).code == 32


def test_code_clamps_at_zero():
    assert conversion("count_cmp_before_edge.txt", delay=25).code == 0


def test_last_edge_of_window_is_counted():
    result = conversion("count_last_edge.txt")
    assert (result.count, result.code, result.overrange) == (WINDOW_EDGES, 255, False)


def test_threshold_follows_vdd():
    # Everything scaled to 1.08 V, with cmp a slow ramp that reaches vdd/2 30 cycles after the
    # release. A fixed 0.6 V threshold would count 34.
    vdd = 1.08
    wave = {name: values * vdd / VDD for name, values in read_wave(CASES / "count_mid.txt").items()}
    wave["time"] = read_wave(CASES / "count_mid.txt")["time"]
    release = 2e-9 + 28 * 31.25e-9 + 0.2e-9
    wave["cmp"] = vdd * np.clip((wave["time"] - release) / (60 * 31.25e-9), 0, 1)
    assert convert(wave, vdd, DELAY).count == 31


def test_overrange_gives_full_scale():
    result = conversion("overrange.txt", delay=10)
    assert (result.code, result.overrange) == (255, True)


def test_short_window_fails():
    # 257 rising edges after the release, one short of the window
    with pytest.raises(WaveformError, match="incomplete"):
        conversion("incomplete.txt")


@pytest.mark.parametrize("delay", [-1, 1.5, True])
def test_bad_delay_fails(delay):
    with pytest.raises(WaveformError, match="delay"):
        conversion("count_mid.txt", delay=delay)


# Output bus

def test_data_code_mid_ready_pulse():
    # The bus holds 0x5A before the pulse, 149 (150 counts less 1) during it and 0x33 after
    wave = read_wave(CASES / "ready_pulse.txt")
    assert data_code(wave, VDD) == 149
    assert convert(wave, VDD, DELAY).code == 149


def test_data_code_without_bus():
    assert data_code(read_wave(CASES / "count_mid.txt"), VDD) is None


def test_partial_bus_fails():
    wave = read_wave(CASES / "ready_pulse.txt")
    del wave["data3"]
    with pytest.raises(WaveformError, match="data3"):
        data_code(wave, VDD)


# Reader

def test_header_spacing_and_vector_names(tmp_path):
    lines = (CASES / "count_mid.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "spaced.txt"
    path.write_text("\ttime    v(clk)  rrst \t  cmp   \n" + "".join(lines[1:]))
    assert convert(read_wave(path), VDD, DELAY).count == 37


@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "no end of line"),
    ("truncated_in_number.txt", "no end of line"),
    ("short_row.txt", "truncated, line"),
    ("time_backwards.txt", "time goes back"),
    ("garbled.txt", "non-numeric"),
    ("no_cmp.txt", r"missing column\(s\) cmp"),
    ("no_header.txt", "column names"),
    ("no_singlescale.txt", "repeated column names"),
    ("header_only.txt", "header only"),
    ("empty.txt", "is empty"),
    ("does_not_exist.txt", "no such"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(WaveformError, match=message):
        conversion(name)


def test_error_is_value_error():
    assert issubclass(WaveformError, ValueError)


# Figures

def test_figures_negative_mid_error():
    result = figures(24, 125, 190)
    assert result["code_step_min"] == 65
    assert result["clip_margin"] == 24
    assert result["mid_error_lsb"] == pytest.approx(-15 / 13)


def test_figures_positive_mid_error():
    result = figures(25, 128, 190)
    assert result["code_step_min"] == 62
    assert result["clip_margin"] == 25
    assert result["mid_error_lsb"] == pytest.approx(19 / 13)


def test_figures_top_clip_and_disorder():
    result = figures(50, 40, 250)
    assert result["code_step_min"] == -10
    assert result["clip_margin"] == 5


@pytest.mark.parametrize("codes", [(24, 125, 256), (-1, 125, 190), (24.5, 125, 190)])
def test_figures_reject_bad_codes(codes):
    with pytest.raises(WaveformError):
        figures(*codes)


# Worst of several runs

@pytest.mark.parametrize("values, low, high, expected", [
    ([3, -0.5, 1.2], None, None, 3),
    ([-3.5, 1, 2], None, None, -3.5),
    ([3, -0.5, 1.2], 0, None, -0.5),
    ([3, -0.5, 1.2], None, 2, 3),
    ([3, -0.5, 1.2], -1, 1, 3),
    ([0.9, -0.95, 0.2], -1, 1, -0.95),
    ([1, 8.5, 4], 0, 10, 1),
    ([-0.5, 0.5], -1, 1, 0.5),
    ([-3, 3], None, None, 3),
])
def test_worst_in_both_orders(values, low, high, expected):
    assert worst(values, low, high) == expected
    assert worst(list(reversed(values)), low, high) == expected


@pytest.mark.parametrize("values, low, high", [
    ([], None, None),
    ([1.0, float("nan")], None, None),
    ([1.0], 2, 1),
])
def test_worst_rejects_bad_input(values, low, high):
    with pytest.raises(WaveformError):
        worst(values, low, high)


# Command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.codes", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_codes():
    result = run(str(CASES / "ready_pulse.txt"), "--vdd", "1.2", "--delay", "1")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["count = 150", "code = 149", "data_code = 149"]


def test_cli_figures():
    result = run("--figures", "24", "125", "190")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "code_step_min = 65", "clip_margin = 24", "mid_error_lsb = -1.1538"]


@pytest.mark.parametrize("arguments", [
    (str(CASES / "truncated.txt"), "--vdd", "1.2", "--delay", "1"),
    (str(CASES / "does_not_exist.txt"), "--vdd", "1.2", "--delay", "1"),
    (str(CASES / "count_mid.txt"), "--vdd", "1.2"),
    ("--figures", "24", "125"),
])
def test_cli_failures_exit_1(arguments):
    result = run(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error" in result.stderr
