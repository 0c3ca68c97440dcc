"""Guard-ring primitive tests"""

import klayout.db as db
import pytest

from sakcyclecells.draw import LayoutError
from sakcyclecells.guard_ring import guarded, nwell_ring, ptap_ring
from sakcyclecells.mosfet import mosfet
from conftest import off_grid_points, region

INNER = db.DBox(0, 0, 4.0, 3.0)


@pytest.mark.parametrize("maker, implant", [(ptap_ring, "psdm"), (nwell_ring, "nsdm")])
def test_ring_is_one_closed_loop(layout, maker, implant):
    cell = maker(layout, "ring", INNER, width=0.34)
    tap = region(cell, "tap")
    assert tap.count() == 1
    polygon = next(tap.each())
    assert polygon.holes() == 1
    outer = polygon.bbox()
    assert outer.width() * layout.dbu == pytest.approx(4.0 + 2 * 0.34)
    assert not region(cell, implant).is_empty()


def test_nwell_ring_covers_inside(layout):
    cell = nwell_ring(layout, "ring", INNER)
    well = region(cell, "nwell")
    assert well.count() == 1
    assert next(well.each()).holes() == 0
    assert region(cell, "tap").bbox().enlarged(330, 330) == well.bbox()


def test_ring_on_grid(layout):
    cell = ptap_ring(layout, "ring", db.DBox(0.1, 0.2, 3.335, 2.715), width=0.31, contact_pitch=0.41)
    assert off_grid_points(cell) == []


def test_ring_label_on_metal(layout):
    cell = ptap_ring(layout, "ring", INNER, net="vss")
    texts = [shape.text.string for shape in cell.shapes(layout.layer(68, 5)).each()]
    assert texts == ["vss"]


@pytest.mark.parametrize("argument, value, limit", [("width", 0.285, "0.29"), ("contact_pitch", 0.355, "0.36")])
def test_ring_size_just_below_limit_fails(layout, argument, value, limit):
    sizes = {"width": 0.29, "contact_pitch": 0.36}
    sizes[argument] = value
    with pytest.raises(LayoutError, match=rf"{argument} = {value} um is below the minimum of {limit}"):
        ptap_ring(layout, "ring", INNER, **sizes)


def test_ring_at_limit_passes(layout):
    cell = nwell_ring(layout, "ring", INNER, width=0.29, contact_pitch=0.36)
    polygon = next(region(cell, "tap").each())
    assert polygon.holes() == 1
    assert polygon.bbox().width() * layout.dbu == pytest.approx(4.0 + 2 * 0.29)
    bottom = sorted(polygon.bbox().left for polygon in region(cell, "licon").each()
                    if polygon.bbox().top * layout.dbu < INNER.bottom)
    steps = {round((second - first) * layout.dbu, 3) for first, second in zip(bottom, bottom[1:])}
    print(f"contact steps along the bottom side: {steps}")
    assert steps == {0.36}


def test_tie_needs_a_strap_and_a_ring(layout):
    core = mosfet(layout, "core", "nfet_g5v0d10v5", 2.0, 1.0, 2, 1, dummy_net="s")
    with pytest.raises(LayoutError, match="no metal-2 strap of vss"):
        guarded(layout, "top", core, {"d": "d"}, ties=["vss"])


def test_tie_lands_on_the_ring(layout):
    core = mosfet(layout, "core", "nfet_g5v0d10v5", 2.0, 1.0, 2, 1)
    top = guarded(layout, "top", core, {"d": "d"}, ties=["vss"])
    vias = region(top, "via1") & region(top, "met1") & region(top, "tap")
    print(f"vias on the ring: {vias.count()}")
    assert vias.count() == 2


def test_ring_too_small_inside_fails(layout):
    with pytest.raises(LayoutError, match="inner width"):
        ptap_ring(layout, "ring", db.DBox(0, 0, 0.5, 3.0))
