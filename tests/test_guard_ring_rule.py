"""Guard-ring rule tests"""

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sakcyclecells.device_cells import SIZES, transistor_cell
from sakcyclecells.draw import rect, to_box, unique_cell
from sakcyclecells.guard_ring import nwell_ring, ptap_ring
from sakcyclecells.guard_ring_rule import check_cell
from sakcyclecells.mosfet import mosfet
from sakcyclecells.tech import GRID, layer, snap
from conftest import region

ROOT = Path(__file__).resolve().parents[1]


def place(top, child, x=0.0, y=0.0):
    """Place a child cell in a top cell at an offset in um."""
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def ring_around(layout, name, maker, box):
    """Draw a guard ring 0.3 um clear of a box in um."""
    return maker(layout, name, box.enlarged(0.3, 0.3))


def ring_and_hole(cell, implant):
    """Return the bounding boxes in um of the widest tap ring on an implant and of its hole."""
    taps = region(cell, "tap") & region(cell, implant)
    ring = max(taps.each(), key=lambda polygon: polygon.bbox().width())
    dbu = cell.layout().dbu
    return ring.bbox().to_dtype(dbu), db.Region(ring).holes().bbox().to_dtype(dbu)


def cut_slot(cell, implant):
    """Cut a slot one grid step high through the left side of a tap ring."""
    cell.flatten(True)
    outer, hole = ring_and_hole(cell, implant)
    middle = snap(hole.center().y)
    slot = db.Region(to_box(db.DBox(outer.left, middle, hole.left, middle + GRID)))
    index = layer(cell.layout(), "tap")
    cut = db.Region(cell.shapes(index)) - slot
    cell.shapes(index).clear()
    cell.shapes(index).insert(cut)


def cli(*paths):
    """Run the command line on some paths, returning its exit code and output."""
    done = subprocess.run([sys.executable, "-m", "sakcyclecells.guard_ring_rule", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# Closed and open rings

@pytest.mark.parametrize("name", ["nmos_4x2_l1", "pmos_4x2_l1"])
def test_closed_rings_pass(layout, name):
    cell, _ = transistor_cell(layout, name, **SIZES[name])
    assert check_cell(layout, cell) == []


@pytest.mark.parametrize("name, implant, ring", [("nmos_4x2_l1", "psdm", "p-tap"),
                                                 ("pmos_4x2_l1", "psdm", "p-tap"),
                                                 ("pmos_4x2_l1", "nsdm", "n-tap")])
def test_gap_of_one_grid_step_fails(layout, name, implant, ring):
    cell, _ = transistor_cell(layout, name, **SIZES[name])
    cut_slot(cell, implant)
    found = check_cell(layout, cell)
    assert len(found) == 1
    assert found[0].startswith(f"guard ring open: {name}: {ring} ring")


def test_no_ring_fails(layout):
    cell = mosfet(layout, "bare")
    found = check_cell(layout, cell)
    assert found == ["guard ring missing: bare: no closed p-tap ring around the devices at (0.790, 1.000) um"]


def test_pmos_without_ntap_ring_fails(layout):
    top = unique_cell(layout, "top")
    core = mosfet(layout, "core", "pfet_g5v0d10v5")
    place(top, core)
    place(top, ring_around(layout, "ring", ptap_ring, core.dbbox()))
    found = check_cell(layout, top)
    assert len(found) == 1
    assert found[0].startswith("guard ring missing: top: no closed n-tap ring around the PMOS gates")


def test_device_outside_ring_fails(layout):
    top, _ = transistor_cell(layout, "top", **SIZES["nmos_4x2_l1"])
    outside = mosfet(layout, "outside")
    place(top, outside, top.dbbox().right + 2.0, 0)
    found = check_cell(layout, top)
    assert len(found) == 1
    assert found[0].startswith("guard ring missing: top: no closed p-tap ring")


@pytest.mark.parametrize("kind", ["capm", "rpm"])
@pytest.mark.parametrize("past, fails", [(0.0, False), (GRID, True)])
def test_device_one_step_over_ring_edge_fails(layout, kind, past, fails):
    top, _ = transistor_cell(layout, "top", **SIZES["nmos_1x1_lmin"])
    _, hole = ring_and_hole(top, "psdm")
    left = hole.left - past
    rect(top, kind, left, hole.bottom + 0.1, left + 0.5, hole.bottom + 0.6)
    if kind == "rpm":
        rect(top, "poly", left, hole.bottom + 0.1, left + 0.5, hole.bottom + 0.6)
    found = check_cell(layout, top)
    assert bool(found) == fails
    assert all(line.startswith("guard ring missing: top: no closed p-tap ring") for line in found)


def test_no_devices_fails(layout):
    cell = ptap_ring(layout, "empty", db.DBox(0, 0, 3.0, 3.0))
    assert check_cell(layout, cell)[0].startswith("guard ring check failed: empty: no devices")


# Several rings, the device inside either one

@pytest.mark.parametrize("inside", [0, 1])
def test_ptap_device_in_either_ring_passes(layout, inside):
    top = unique_cell(layout, "top")
    core = mosfet(layout, "core")
    first = ring_around(layout, "first", ptap_ring, core.dbbox())
    second = ring_around(layout, "second", ptap_ring, core.dbbox())
    step = first.dbbox().width() + 2.0
    place(top, first)
    place(top, second, step)
    place(top, core, inside * step)
    assert check_cell(layout, top) == []


def two_ntap_rings(layout, holders):
    """Draw one n-well with two n-tap rings, a PMOS in each ring listed, all in a p-tap ring."""
    top = unique_cell(layout, "top")
    core = mosfet(layout, "core", "pfet_g5v0d10v5")
    first = ring_around(layout, "first", nwell_ring, core.dbbox())
    second = ring_around(layout, "second", nwell_ring, core.dbbox())
    step = first.dbbox().width() + 2.0
    place(top, first)
    place(top, second, step)
    for index in holders:
        place(top, core, index * step)
    well = top.dbbox()
    rect(top, "nwell", well.left, well.bottom, well.right, well.top)
    place(top, ring_around(layout, "ptap", ptap_ring, top.dbbox()))
    return top


@pytest.mark.parametrize("inside", [0, 1])
def test_ntap_pmos_in_either_ring_passes(layout, inside):
    top = two_ntap_rings(layout, [inside])
    assert region(top, "nwell").count() == 1
    assert check_cell(layout, top) == []


def test_ntap_pmos_split_between_rings_fails(layout):
    top = two_ntap_rings(layout, [0, 1])
    found = check_cell(layout, top)
    assert len(found) == 1
    assert found[0].startswith("guard ring missing: top: no closed n-tap ring around the PMOS gates")


# Command line

def test_cli_passes_a_closed_ring(tmp_path):
    layout = db.Layout()
    transistor_cell(layout, "nmos_4x2_l1", **SIZES["nmos_4x2_l1"])
    path = tmp_path / "nmos.gds"
    layout.write(str(path))
    code, output = cli(path)
    assert code == 0, output
    assert "all 1 files passed" in output


def test_cli_fails_a_missing_file(tmp_path):
    code, output = cli(tmp_path / "absent.gds")
    assert code != 0
    assert "guard ring check failed" in output and "no such file" in output


def write_garbled(path, kind, tmp_path):
    """Write random bytes, or a real GDS cut in half."""
    if kind == "random":
        path.write_bytes(random.Random(130).randbytes(4096))
        return
    layout = db.Layout()
    transistor_cell(layout, "nmos_4x2_l1", **SIZES["nmos_4x2_l1"])
    whole = tmp_path / "whole.gds"
    layout.write(str(whole))
    data = whole.read_bytes()
    path.write_bytes(data[:len(data) // 2])


@pytest.mark.parametrize("kind", ["random", "truncated"])
def test_cli_fails_a_garbled_file(tmp_path, kind):
    path = tmp_path / "garbled.gds"
    write_garbled(path, kind, tmp_path)
    code, output = cli(path)
    assert code != 0
    assert "guard ring check failed" in output


@pytest.mark.parametrize("tops", [0, 2])
def test_cli_fails_without_one_top_cell(tmp_path, tops):
    layout = db.Layout()
    for index in range(tops):
        transistor_cell(layout, f"cell{index}", **SIZES["nmos_1x1_lmin"])
    path = tmp_path / "tops.gds"
    layout.write(str(path))
    code, output = cli(path)
    assert code != 0
    assert f"{tops} top cells" in output


def test_cli_fails_when_any_file_fails(tmp_path):
    layout = db.Layout()
    mosfet(layout, "bare")
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    code, output = cli(path, tmp_path / "absent.gds")
    assert code != 0
    assert "guard ring missing: bare" in output
    assert "2 of 2 files failed" in output
