"""Tests of how benches/top_plate.py finds the first pair's tail and the plate-side switch."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import top_plate  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = (CASES / "top_plate_extracted.spice").read_text()
SCHEMATIC = (CASES / "top_plate_schematic.spice").read_text()


def nets(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return top_plate.comparator_nets(path)


def test_extracted_tail_and_switch(tmp_path):
    tail, switch = nets(tmp_path, EXTRACTED)
    assert tail == "xpre1_tail"
    assert switch == "ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u"


# The case's plate-side device is 0.7u by 1.2u, unlike the fb-side one, so a wrong pick shows
def test_schematic_keeps_its_hierarchy(tmp_path):
    assert nets(tmp_path, SCHEMATIC) == ("xpre1.tail", "w=0.7u l=1.2u")


def test_schematic_without_tswitch_fails(tmp_path):
    with pytest.raises(SystemExit, match="tswitch"):
        nets(tmp_path, SCHEMATIC.split(".subckt comparator")[0].replace("tswitch", "other") + ".subckt comparator"
             + SCHEMATIC.split(".subckt comparator")[1])


def test_missing_switch_raises(tmp_path):
    text = EXTRACTED.replace("az_b ins vdd", "az_b other vdd")
    with pytest.raises(SystemExit, match="no PMOS"):
        nets(tmp_path, text)


# The plate's peak, taken only from an auto-zero window: the 1.60 V between the two windows must not count
@pytest.mark.parametrize("auto_zero, plate, vgs, vsg", [(1, 1.45, 0.75, 1.45), (2, 1.50, 0.78, 1.50)])
def test_peak_in_the_chosen_window(auto_zero, plate, vgs, vsg):
    level, figures = top_plate.peak(CASES / "top_plate_wave.txt", 1.2, auto_zero)
    assert level == pytest.approx(plate)
    assert figures["plate_above_vdd_mv"] == pytest.approx((plate - 1.2) * 1e3)
    assert figures["pair_vgs_v"] == pytest.approx(vgs)
    assert figures["switch_vsg_v"] == pytest.approx(vsg)


def test_peak_without_its_window_fails():
    with pytest.raises(SystemExit, match="rises"):
        top_plate.peak(CASES / "top_plate_wave.txt", 1.2, 3)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "count_mid.txt"])
def test_peak_of_a_bad_wave_fails(name):
    with pytest.raises(ValueError):
        top_plate.peak(CASES / name, 1.2, 1)
