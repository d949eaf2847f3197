"""layout/rules.py on small layouts with a known answer, drawn here in a temporary folder."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(folder, shapes, top="top"):
    """A GDS with one cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / "case.gds"
    layout.write(str(path))
    return path


def run(path, top="top", extra=()):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), top, *extra], capture_output=True, text=True)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}


def tie(x=0.0, y=0.0, contacted=True):
    """A 1 um square substrate tie with its lower left corner at (x, y)."""
    shapes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contacted:
        shapes.append((CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return shapes


def nplus(x, y, size=0.5):
    """An N+ active square whose upper right corner is at (x, y)."""
    return [(ACTIV, x - size, y - size, x, y)]


# Each case gives its shapes and the expected lu_b_violations and wide_metal_spacing_violations.
CASES = {
    # N+ area whose far edge is 19 or 21 um to the right of the tie's edge at x = 1
    "nplus_19um": (tie() + nplus(20.0, 1.0), 0, 0),
    "nplus_21um": (tie() + nplus(22.0, 1.0), 1, 0),
    # the far corner 13.9 um or 14.5 um away along both axes (19.7 and 20.5 um)
    "nplus_diagonal_19_7um": (tie() + nplus(14.9, 14.9), 0, 0),
    "nplus_diagonal_20_5um": (tie() + nplus(15.5, 15.5), 1, 0),
    "tie_without_contact": (tie(contacted=False) + nplus(5.0, 1.0), 1, 0),
    "nplus_in_nwell": (tie() + nplus(40.0, 1.0) + [(NWELL, 38.0, -1.0, 41.0, 2.0)], 0, 0),
    # Metal2 line 0.2 um wide beside a 0.5 um line over a 2 um run
    "metal2_0_23um": ([(METAL2, 0, 0, 0.5, 2), (METAL2, 0.73, 0, 0.93, 2)], 0, 1),
    "metal2_0_25um": ([(METAL2, 0, 0, 0.5, 2), (METAL2, 0.75, 0, 0.95, 2)], 0, 0),
    "metal2_run_0_9um": ([(METAL2, 0, 0, 0.5, 2), (METAL2, 0.73, 0, 0.93, 0.9)], 0, 0),
    "metal2_beside_0_39um": ([(METAL2, 0, 0, 0.39, 2), (METAL2, 0.62, 0, 0.82, 2)], 0, 0),
    "metal2_both_wide": ([(METAL2, 0, 0, 0.5, 2), (METAL2, 0.73, 0, 1.23, 2)], 0, 1),
    # Metal1 line beside a 0.4 um line over a 2 um run
    "metal1_0_21um": ([(METAL1, 0, 0, 0.4, 2), (METAL1, 0.61, 0, 0.81, 2)], 0, 1),
    "metal1_0_23um": ([(METAL1, 0, 0, 0.4, 2), (METAL1, 0.63, 0, 0.83, 2)], 0, 0),
    # Metal3 lines 11 um wide over an 11 um run
    "metal3_0_5um": ([(METAL3, 0, 0, 11, 11), (METAL3, 11.5, 0, 22.5, 11)], 0, 1),
    "metal3_0_7um": ([(METAL3, 0, 0, 11, 11), (METAL3, 11.7, 0, 22.7, 11)], 0, 0),
    "metal3_run_9um": ([(METAL3, 0, 0, 11, 11), (METAL3, 11.5, 0, 22.5, 9)], 0, 0),
    # TopMetal2 line 3 um wide beside a 6 um line over a 60 um run
    "topmetal2_4_5um": ([(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10.5, 0, 13.5, 60)], 0, 1),
    "topmetal2_5_5um": ([(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 11.5, 0, 14.5, 60)], 0, 0),
    "topmetal2_run_40um": ([(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10.5, 0, 13.5, 40)], 0, 0),
}


@pytest.mark.parametrize("name", CASES)
def test_known_answer(tmp_path, name):
    shapes, lu_b, wide = CASES[name]
    found = figures(write(tmp_path, shapes))
    assert found == {"lu_b_violations": lu_b, "wide_metal_spacing_violations": wide}


def test_missing_gds_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file" * 20)
    assert run(path).returncode != 0


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path, tie())
    assert run(path, top="comparator").returncode != 0


def test_netlist_with_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n.subckt top vdd vss\n.ends top\n")
    assert run(write(tmp_path, tie()), extra=["--netlist", str(netlist)]).returncode == 0


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt topper vdd vss\n.ends topper\n")
    assert run(write(tmp_path, tie()), extra=["--netlist", str(netlist)]).returncode != 0


def test_missing_netlist_fails(tmp_path):
    assert run(write(tmp_path, tie()), extra=["--netlist", str(tmp_path / "absent.spice")]).returncode != 0
