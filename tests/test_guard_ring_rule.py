"""Guard-ring rule tests"""

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sakcyclecells.build import registry
from sakcyclecells.device_cells import SIZES, catalogue, transistor_cell
from sakcyclecells.draw import label, rect, to_box, unique_cell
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


@pytest.mark.parametrize("kind", ["capm", "rpm", "nmos_gate"])
@pytest.mark.parametrize("past, fails", [(0.0, False), (GRID, True)])
def test_device_one_step_over_ring_edge_fails(layout, kind, past, fails):
    top, _ = transistor_cell(layout, "top", **SIZES["nmos_1x1_lmin"])
    _, hole = ring_and_hole(top, "psdm")
    left = hole.left - past
    box = (left, hole.bottom + 0.1, left + 0.5, hole.bottom + 0.6)
    if kind == "nmos_gate":
        # Poly over diffusion with nsdm, the gate's left edge on the hole's left edge or past it
        for name in ("diff", "poly", "nsdm"):
            rect(top, name, *box)
    else:
        rect(top, kind, *box)
    if kind == "rpm":
        rect(top, "poly", *box)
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


# Signed-off cells

SIGNED_OFF = registry()
PMOS_CELLS = ["pmos_4x2_l1", "tgate_2n6p", "pair_p_cc", "mirror_p_ws"]
# The net of each ring kind in the signed-off cells
RING_NETS = {"p-tap": "vss", "n-tap": "nw"}
ALL_SIDES = "on its left, bottom, right and top sides"


def signed_off(layout, name):
    """Draw a signed-off cell, flattened so that faults can be cut into its shapes."""
    cell, _ = SIGNED_OFF[name][0](layout)
    cell.flatten(True)
    return cell


def tap_rings(cell, kind):
    """Return the closed rings of one kind in a flattened cell, left to right."""
    tap, nwell = region(cell, "tap"), region(cell, "nwell")
    if kind == "p-tap":
        taps = (tap & region(cell, "psdm")) - nwell
    else:
        taps = tap & region(cell, "nsdm") & nwell
    rings = [polygon for polygon in taps.merged().each() if polygon.holes()]
    return sorted(rings, key=lambda polygon: polygon.bbox().left)


def strip(cell, name, area):
    """Delete every shape of a layer inside an area, in a flattened cell."""
    shapes = cell.shapes(layer(cell.layout(), name))
    kept = db.Region(shapes).not_inside(area)
    shapes.clear()
    shapes.insert(kept)


def unlabel(cell, text):
    """Delete every label of one text on li and metals 1 to 4, in a flattened cell."""
    for name in ("li_label", "met1_label", "met2_label", "met3_label", "met4_label"):
        shapes = cell.shapes(layer(cell.layout(), name))
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == text]:
            shapes.erase(shape)


def side_box(polygon, side):
    """Return the box of one side of a ring, its corners included."""
    outer = polygon.bbox()
    hole = db.Region(polygon).holes().bbox()
    return {"left": db.Box(outer.left, outer.bottom, hole.left, outer.top),
            "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
            "right": db.Box(hole.right, outer.bottom, outer.right, outer.top),
            "top": db.Box(outer.left, hole.top, outer.right, outer.top)}[side]


def centre(polygon, dbu):
    """Name the centre of a ring's bounding box as the rule does."""
    point = polygon.bbox().center()
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def floating(name, kind, ring, layout, reason):
    """Return the finding of a floating ring as the rule words it."""
    return f"guard ring open: {name}: {kind} ring at {centre(ring, layout.dbu)} is floating: {reason}"


@pytest.mark.parametrize("name", sorted(SIGNED_OFF))
def test_signed_off_cell_passes(layout, name):
    cell, _ = SIGNED_OFF[name][0](layout)
    assert check_cell(layout, cell) == []


# PMOS gates outside any n-well

@pytest.mark.parametrize("name", PMOS_CELLS)
def test_pmos_cell_without_nwell_fails(layout, name):
    make, _, sizes = catalogue()[name]
    cell, _ = make(layout, name, **sizes)
    cell.flatten(True)
    cell.shapes(layer(layout, "nwell")).clear()
    assert region(cell, "nwell").is_empty()
    found = check_cell(layout, cell)
    assert len(found) == 1, found
    assert found[0].startswith(f"guard ring missing: {name}: PMOS gates at ")
    assert found[0].endswith("lie outside any n-well, so no n-tap ring holds them")


@pytest.mark.parametrize("bare", [0, 1])
def test_pmos_gate_outside_nwell_beside_a_good_one_fails(layout, bare):
    top = unique_cell(layout, "top")
    good, _ = transistor_cell(layout, "good", **SIZES["pmos_4x2_l1"])
    ring = ptap_ring(layout, "ring", db.DBox(0, 0, 3.0, 3.0))
    step = good.dbbox().width() + 2.0
    place(top, good, (1 - bare) * step)
    place(top, ring, bare * step)
    gate = db.DBox(1.0, 1.0, 2.0, 2.0).moved(db.DVector(bare * step, 0))
    for name in ("diff", "poly", "psdm"):
        rect(top, name, gate.left, gate.bottom, gate.right, gate.top)
    found = check_cell(layout, top)
    assert found == [f"guard ring missing: top: PMOS gates at ({gate.center().x:.3f}, {gate.center().y:.3f}) um "
                     f"lie outside any n-well, so no n-tap ring holds them"]


# Rings that are closed but not tied to their net

KIND_CELLS = [("p-tap", name) for name in sorted(SIGNED_OFF)] + [("n-tap", name) for name in PMOS_CELLS]


@pytest.mark.parametrize("kind, name", KIND_CELLS)
def test_ring_without_licons_fails(layout, kind, name):
    cell = signed_off(layout, name)
    ring, = tap_rings(cell, kind)
    strip(cell, "licon", db.Region(ring))
    found = check_cell(layout, cell)
    assert found == [floating(name, kind, ring, layout, f"no tap contact (licon) {ALL_SIDES}")]


@pytest.mark.parametrize("kind, name", [("p-tap", "nmos_4x2_l1"), ("p-tap", "pmos_4x2_l1"),
                                        ("n-tap", "pmos_4x2_l1"), ("n-tap", "tgate_2n6p")])
@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_ring_side_without_contacts_fails(layout, kind, name, side):
    cell = signed_off(layout, name)
    ring, = tap_rings(cell, kind)
    area = db.Region(side_box(ring, side)) & db.Region(ring)
    for cut in ("licon", "mcon"):
        strip(cell, cut, area)
    found = check_cell(layout, cell)
    assert found == [floating(name, kind, ring, layout, f"no tap contact (licon) on its {side} side")]


@pytest.mark.parametrize("kind, name", [("p-tap", "nmos_4x2_l1"), ("p-tap", "mim_array_2x2"),
                                        ("n-tap", "pmos_4x2_l1"), ("n-tap", "mirror_p_ws")])
def test_ring_without_mcons_fails(layout, kind, name):
    cell = signed_off(layout, name)
    ring, = tap_rings(cell, kind)
    strip(cell, "mcon", db.Region(ring))
    found = check_cell(layout, cell)
    assert found == [floating(name, kind, ring, layout, f"no mcon on the li over the tap contacts {ALL_SIDES}")]


@pytest.mark.parametrize("kind, name", [("p-tap", "nmos_4x2_l1"), ("n-tap", "pair_p_cc")])
@pytest.mark.parametrize("metal, reason", [("li", "no li over the tap contacts"),
                                           ("met1", "no metal 1 over the mcons")])
def test_ring_without_li_or_metal_fails(layout, kind, name, metal, reason):
    cell = signed_off(layout, name)
    ring, = tap_rings(cell, kind)
    strip(cell, metal, db.Region(ring))
    found = check_cell(layout, cell)
    assert found == [floating(name, kind, ring, layout, f"{reason} {ALL_SIDES}")]


@pytest.mark.parametrize("kind, name", [("p-tap", "nmos_4x2_l1"), ("p-tap", "pair_n_id"),
                                        ("n-tap", "pmos_4x2_l1"), ("n-tap", "tgate_2n6p")])
def test_ring_without_label_fails(layout, kind, name):
    cell = signed_off(layout, name)
    ring, = tap_rings(cell, kind)
    unlabel(cell, RING_NETS[kind])
    found = check_cell(layout, cell)
    assert found == [floating(name, kind, ring, layout, f"metal 1 tied to no labelled net {ALL_SIDES}")]


@pytest.mark.parametrize("kind, name", [("p-tap", "nmos_4x2_l1"), ("n-tap", "pmos_4x2_l1")])
@pytest.mark.parametrize("side", ["left", "right", "top"])
def test_ring_side_cut_off_on_li_and_metal1_fails(layout, kind, name, side):
    cell = signed_off(layout, name)
    ring, = tap_rings(cell, kind)
    outer, hole = ring.bbox(), db.Region(ring).holes().bbox()
    step = round(GRID / layout.dbu)

    # Slots across li and metal 1 in the left or right band, or both, above the bottom side where the label sits
    slots = db.Region()
    for band in {"left": ["left"], "right": ["right"], "top": ["left", "right"]}[side]:
        x1, x2 = (outer.left, hole.left) if band == "left" else (hole.right, outer.right)
        heights = [hole.top - step] if side == "top" else [hole.bottom, hole.top - step]
        for y in heights:
            slots.insert(db.Box(x1, y, x2, y + step))
    # Lift off any via 1 on the ring too, so that no wiring above ties the cut-off side back
    strip(cell, "via1", db.Region(ring))
    for metal in ("li", "met1"):
        shapes = cell.shapes(layer(layout, metal))
        cut = db.Region(shapes) - slots
        shapes.clear()
        shapes.insert(cut)
    found = check_cell(layout, cell)
    assert found == [floating(name, kind, ring, layout, f"metal 1 tied to no labelled net on its {side} side")]


@pytest.mark.parametrize("via", [True, False])
def test_ring_labelled_up_the_stack(layout, via):
    top = unique_cell(layout, "top")
    core = mosfet(layout, "core")
    ring = ring_around(layout, "ring", ptap_ring, core.dbbox())
    place(top, core)
    place(top, ring)
    top.flatten(True)
    unlabel(top, "vss")

    # A metal-2 pad over the ring's bottom side, labelled, joined to it by a via 1 or not
    outer, hole = ring_and_hole(top, "psdm")
    middle = (outer.bottom + hole.bottom) / 2
    rect(top, "met2", outer.left, outer.bottom, outer.left + 0.5, hole.bottom)
    label(top, "met2_label", "vss", outer.left + 0.25, middle)
    if via:
        rect(top, "via1", outer.left + 0.07, middle - 0.075, outer.left + 0.22, middle + 0.075)
    found = check_cell(layout, top)
    assert bool(found) != via
    assert all(line.endswith(f"metal 1 tied to no labelled net {ALL_SIDES}") for line in found)


@pytest.mark.parametrize("stripped", [0, 1])
def test_ptap_one_of_two_rings_floating_fails(layout, stripped):
    top = unique_cell(layout, "top")
    core = mosfet(layout, "core")
    first = ring_around(layout, "first", ptap_ring, core.dbbox())
    second = ring_around(layout, "second", ptap_ring, core.dbbox())
    step = first.dbbox().width() + 2.0
    for index, ring in enumerate((first, second)):
        place(top, ring, index * step)
        place(top, core, index * step)
    top.flatten(True)
    rings = tap_rings(top, "p-tap")
    strip(top, "licon", db.Region(rings[stripped]))
    found = check_cell(layout, top)
    assert found == [f"guard ring open: top: p-tap ring at {centre(rings[stripped], layout.dbu)} is floating: "
                     f"no tap contact (licon) {ALL_SIDES}"]


@pytest.mark.parametrize("inside", [0, 1])
@pytest.mark.parametrize("stripped", [0, 1])
def test_ntap_one_of_two_rings_floating_fails(layout, inside, stripped):
    top = two_ntap_rings(layout, [inside])
    top.flatten(True)
    rings = tap_rings(top, "n-tap")
    strip(top, "licon", db.Region(rings[stripped]))
    found = check_cell(layout, top)
    assert found == [f"guard ring open: top: n-tap ring at {centre(rings[stripped], layout.dbu)} is floating: "
                     f"no tap contact (licon) {ALL_SIDES}"]


# Command line

def test_cli_passes_a_closed_ring(tmp_path):
    layout = db.Layout()
    transistor_cell(layout, "nmos_4x2_l1", **SIZES["nmos_4x2_l1"])
    path = tmp_path / "nmos.gds"
    layout.write(str(path))
    code, output = cli(path)
    assert code == 0, output
    assert "all 1 files passed" in output


def test_cli_fails_a_floating_ring(tmp_path):
    layout = db.Layout()
    cell = signed_off(layout, "nmos_4x2_l1")
    ring, = tap_rings(cell, "p-tap")
    strip(cell, "licon", db.Region(ring))
    path = tmp_path / "floating.gds"
    layout.write(str(path))
    code, output = cli(path)
    assert code != 0
    assert "guard ring open: nmos_4x2_l1: p-tap ring at" in output
    assert "1 of 1 files failed" in output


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
