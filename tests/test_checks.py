import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from luabias.checks import check_cell
from luabias.checks.cdac import (BRANCH_CELLS, CENTROID_TOLERANCE_UM, DUMMY_CELL, Unit, check_centroid,
                                 check_dummy_ring, check_guard_rings, unit_positions)
from luabias.checks.common import read_layout, top_cell
from luabias.errors import LuabiasError
from synthetic_cdac import COLUMNS, ROWS, cell_at, write_cdac

FAULTS = Path(__file__).resolve().parent / "faults"


def failure(path):
    with pytest.raises(LuabiasError) as raised:
        check_cell("cdac", path)
    return str(raised.value)


def grid_units(moves):
    units = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            dx, dy = moves.get((row, column), (0, 0))
            cell = cell_at(row, column)
            units.append(Unit(cell, 4 * column + Fraction(dx), 4 * row + Fraction(dy), branch=BRANCH_CELLS.get(cell)))
    return units


def geometry_failure(path):
    layout = read_layout(path)
    top = top_cell(layout, "cdac", path)
    units = unit_positions(layout, top, path)

    # the synthetic layout has no wiring, so the cell names stand in for it
    for unit in units:
        unit.branch = BRANCH_CELLS.get(unit.cell)
        unit.dummy = unit.cell == DUMMY_CELL
    results = [check_centroid(units), check_dummy_ring(units), check_guard_rings(layout, top)]
    return "; ".join(failure for _, failure in results if failure)


# clean layout

def test_clean_geometry_passes(tmp_path):
    assert geometry_failure(write_cdac(tmp_path / "cdac.gds")) == ""


def test_layout_without_wiring_fails(tmp_path, capsys):
    assert "no label for port DR0" in failure(write_cdac(tmp_path / "cdac.gds"))
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["cdac wiring", "cdac guard rings"]
    assert lines[0].startswith("cdac wiring: FAIL")


# centroid

@pytest.mark.parametrize("shift, passes", [(CENTROID_TOLERANCE_UM, True), (Fraction("0.006"), False)])
def test_centroid_limit(shift, passes):
    # branch 0 moves one way and a dummy the other, so the array centre stays put
    line, problem = check_centroid(grid_units({(2, 3): (shift, 0), (0, 0): (-shift, 0)}))
    assert (problem is None) == passes
    if not passes:
        assert "branch 0 centroid is 0.0060 um" in problem


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("one, two, worst", [("0.04", "0.04", 1), ("0.004", "0.16", 2)])
def test_centroid_names_the_worse_branch(one, two, worst, reverse):
    moves = {
        (2, 2): (Fraction(one), 0), (0, 0): (-Fraction(one), 0),
        (1, 3): (0, Fraction(two)), (0, 6): (0, -Fraction(two)),
    }
    units = grid_units(moves)
    if reverse:
        units.reverse()
    line, problem = check_centroid(units)
    assert line.endswith(f"worst branch {worst}")
    assert problem.startswith(f"branch {worst} centroid")


def test_moved_unit_fails(tmp_path):
    message = geometry_failure(write_cdac(tmp_path / "cdac.gds", moves={(1, 1): (0.5, 0.0)}))
    assert "branch 3 centroid is 0.0482 um" in message
    assert "cu_b3 at (6.300, 5.800) um is off the 5 x 7 grid" in message


# dummy ring

@pytest.mark.parametrize("change, says", [
    ({"missing": {(0, 0)}}, "no unit at row 0 column 0"),
    ({"cells": {(2, 3): "cu_dummy"}}, "cu_dummy at row 2 column 3 (13.800, 9.800) um inside the ring is a dummy"),
    ({"cells": {(4, 3): "cu_b3"}},
     "cu_b3 at row 4 column 3 (13.800, 17.800) um of the outer ring is on branch 3, expected a dummy"),
])
def test_dummy_ring_faults(tmp_path, change, says):
    assert says in geometry_failure(write_cdac(tmp_path / "cdac.gds", **change))


# guard rings

@pytest.mark.parametrize("change, says", [
    ({"gaps": {"top"}}, "sw_top (NMOS) is not enclosed by a closed p-tap ring"),
    ({"rings": {"top": "p"}}, "sw_driven (PMOS) is not enclosed by a closed n-tap ring"),
    ({"rings": {"top": "n", "driven": "n"}}, "sw_top (NMOS) is not enclosed by a closed p-tap ring, only by an n-tap"),
    ({"rings": {"top": "p", "driven": "p"}}, "sw_driven (PMOS) is not enclosed by a closed n-tap ring, only by a p-tap"),
    ({"bare": {"driven"}}, "the n-tap ring around sw_driven has no Cont"),
])
def test_guard_ring_faults(tmp_path, change, says):
    assert says in geometry_failure(write_cdac(tmp_path / "cdac.gds", **change))


# unreadable input

def test_missing_file(tmp_path):
    assert "no such file" in failure(tmp_path / "cdac.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "cdac.gds"
    path.write_text("cdac layout\n")
    assert "not a GDS file" in failure(path)


def test_truncated_file(tmp_path):
    path = write_cdac(tmp_path / "cdac.gds")
    path.write_bytes(path.read_bytes()[:600])
    assert "cannot read the GDS" in failure(path)


def test_missing_top_cell(tmp_path):
    assert "no cell 'cdac'" in failure(write_cdac(tmp_path / "cdac.gds", top="cdac_old"))


def test_no_units(tmp_path):
    missing = {(row, column) for row in range(ROWS) for column in range(COLUMNS)}
    assert "holds no unit capacitors" in failure(write_cdac(tmp_path / "cdac.gds", missing=missing))


# planted fault scripts

@pytest.mark.parametrize("script", ["move_unit.py", "delete_ring.py"])
def test_planted_fault_needs_its_target(tmp_path, script):
    run = subprocess.run([sys.executable, str(FAULTS / script)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not found" in run.stderr

    # a layout with no ring and no branch-3 unit leaves neither script a target
    no_branch_3 = {
        (row, column): "cu_b2"
        for row in range(ROWS) for column in range(COLUMNS) if cell_at(row, column) == "cu_b3"
    }
    write_cdac(tmp_path / "build" / "gds" / "cdac.gds", rings={}, cells=no_branch_3)
    run = subprocess.run([sys.executable, str(FAULTS / script)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "cdac has no instance of" in run.stderr


# package imports

CHECK_MODULES = ["luabias.checks", "luabias.checks.common", "luabias.checks.cdac", "luabias.checks.ota",
                 "luabias.checks.demux8", "luabias.checks.integrator"]


@pytest.mark.parametrize("first", CHECK_MODULES)
def test_check_modules_import_in_any_order(first):
    order = [first] + [name for name in CHECK_MODULES if name != first]
    script = "; ".join(f"import {name}" for name in order)
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(LuabiasError, match="no layout checks for cell 'nocell'"):
        check_cell("nocell", tmp_path / "nocell.gds")
