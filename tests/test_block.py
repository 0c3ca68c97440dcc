"""Block assembly tests"""

import klayout.db as db
import pytest

from sakcyclecells.block import (LINK_PITCH, TRACK_LENGTH, TRACK_PITCH, TRACK_WIDTH, Mirror, Pair, Pin, Resistor, Transistor,
                                 block, check_nets, draw_item, free_x, free_y, item_links, median)
from sakcyclecells.draw import LayoutError, pin_list
from sakcyclecells.guard_ring_rule import check_cell
from sakcyclecells.tech import LAYERS, RULES
from conftest import off_grid_points, region

N, P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
PORTS = ["vdda", "vss", "a", "b", "c"]


def demo_rows():
    """Return a small block: a resistor, an NMOS mirror and two PMOS rows."""
    return [[Resistor("R1", 0.69, 6.0, 2, "vdda", "a")],
            [Transistor("MN1", N, 2.0, 1.0, 2, "a", "a", "vss", 1), Transistor("MN2", N, 2.0, 1.0, 2, "b", "a", "vss", 1)],
            [Transistor("MP1", P, 2.0, 1.0, 2, "b", "b", "vdda", 1), Transistor("MP2", P, 1.0, 0.5, 1, "c", "b", "vdda")],
            [Transistor("MP3", P, 1.0, 1.0, 1, "c", "a", "b")]]


def connectivity(cell):
    """Extract the wiring of a cell from local interconnect up to metal 4, returning the extractor and layers."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in names}
    for lower, cut, upper in (("poly", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via1", "met2"),
                              ("met2", "via2", "met3"), ("met3", "via3", "met4")):
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    for name in names:
        extractor.connect(layers[name])
    labels = extractor.make_text_layer(layout.layer(*LAYERS["met4_label"]), "met4_label")
    extractor.connect(layers["met4"], labels)
    extractor.extract_netlist()
    return extractor, layers


def net_at(extractor, layers, metal, box):
    """Return the extracted net under the centre of a box on a metal."""
    net = extractor.probe_net(layers[metal], box.center())
    assert net is not None, f"no {metal} at {box}"
    return net.cluster_id


def strap_boxes(cell, text, metal):
    """Return the boxes of every pin of a net on a metal, in the top cell's frame."""
    found = []
    layout = cell.layout()
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[f"{metal}_label"]))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text() and shape.text.string == text:
            point = iterator.trans() * db.Point(shape.text.x, shape.text.y)
            found.append(db.Box(point, point).to_dtype(layout.dbu))
        iterator.next()
    return found


def test_demo_block_joins_each_net_and_keeps_nets_apart(layout):
    cell, ports = block(layout, "demo", demo_rows(), PORTS)
    assert ports == PORTS
    extractor, layers = connectivity(cell)
    clusters = {}
    for net in ("a", "b", "c"):
        boxes = strap_boxes(cell, net, "met2") + strap_boxes(cell, net, "met1")
        found = {net_at(extractor, layers, "met2" if box in strap_boxes(cell, net, "met2") else "met1", box)
                 for box in boxes}
        print(f"{net}: {len(boxes)} pins on {len(found)} nets")
        assert len(found) == 1
        clusters[net] = found.pop()
    assert len(set(clusters.values())) == 3


def test_demo_block_is_on_grid_and_guarded(layout):
    cell, _ = block(layout, "demo", demo_rows(), PORTS)
    assert off_grid_points(cell) == []
    assert check_cell(layout, cell) == []
    ports = {shape.text.string for shape in cell.shapes(layout.layer(*LAYERS["met4_label"])).each()}
    assert ports == set(PORTS)


def test_tap_strips_lie_between_rows_of_one_kind(layout):
    cell, _ = block(layout, "demo", demo_rows(), PORTS)
    strips = [inst.cell.name for inst in cell.each_inst() if "strip" in inst.cell.name]
    print(f"strips: {strips}")
    assert strips == ["demo_strip1", "demo_strip3"]


def test_rail_tracks_drop_onto_both_ring_sides(layout):
    cell, _ = block(layout, "demo", demo_rows(), PORTS)
    extractor, layers = connectivity(cell)
    ring_side = region(cell, "tap").bbox()
    vias = (region(cell, "via1") & region(cell, "met1")).each()
    outside = [via for via in vias if not db.DBox(ring_side.to_dtype(layout.dbu)).enlarged(-1.0, -1.0).contains(
        via.bbox().center().to_dtype(layout.dbu))]
    print(f"vias on the rings: {len(outside)}")
    assert len(outside) >= 4
    ground = {net_at(extractor, layers, "met4", box) for box in strap_boxes(cell, "vss", "met4")}
    assert len(ground) == 1


def primitive_rows():
    """Return a block of an NMOS pair on the ground, a PMOS cascode mirror and a PMOS pair above it."""
    return [[Pair("MS", N, 2.0, 1.0, 4, 4, "vss", "a", "b", "g", "g", "interdigitated")],
            [Mirror("ML", P, 2.0, 1.0, 4, 2.0, 1.0, 4, "a", "b", "c")],
            [Pair("MI", P, 2.0, 1.0, 4, 4, "t", "b", "a", "x", "y")],
            [Transistor("MT", P, 2.0, 1.0, 4, "t", "c", "vdda", 1)]]


def test_primitive_block_joins_each_net_and_keeps_clear_of_inner_links(layout):
    ports = ["vdda", "vss", "g", "c", "x", "y"]
    cell, _ = block(layout, "primitives", primitive_rows(), ports)
    assert check_cell(layout, cell) == []
    assert off_grid_points(cell) == []
    metal3 = region(cell, "met3").merged()
    narrow = metal3.space_check(int(round(0.3 / layout.dbu)))
    print(f"metal-3 spacing errors: {narrow.count()}")
    assert narrow.is_empty()
    extractor, layers = connectivity(cell)
    for net in ("a", "b", "t"):
        boxes = [("met2", box) for box in strap_boxes(cell, net, "met2")]
        found = {net_at(extractor, layers, metal, box) for metal, box in boxes}
        print(f"{net}: {len(boxes)} pins on {len(found)} nets")
        assert len(boxes) >= 2 and len(found) == 1


def test_inner_links_of_a_mirror_are_listed(layout):
    cell, _ = block(layout, "primitives", primitive_rows(), ["vdda", "vss", "g", "c", "x", "y"])
    mirror = next(inst for inst in cell.each_inst() if inst.cell.name.endswith("_ML"))
    links = item_links(mirror.cell, mirror.dtrans)
    print(f"inner links of the mirror: {len(links)}")
    assert len(links) >= 4
    assert all(net is None and bottom < top for _, bottom, top, net in links)


def test_tracks_meet_the_metal4_area_rule(layout):
    cell, _ = block(layout, "primitives", primitive_rows(), ["vdda", "vss", "g", "c", "x", "y"])
    least = min(polygon.area() for polygon in region(cell, "met4").merged().each()) * layout.dbu ** 2
    print(f"least metal-4 area: {least:.4f} um2")
    assert least >= TRACK_LENGTH * TRACK_WIDTH - 1e-9


def test_single_row_block(layout):
    rows = [[Transistor("MN1", N, 2.0, 1.0, 2, "a", "a", "vss", 1), Transistor("MN2", N, 2.0, 1.0, 2, "b", "a", "vss")]]
    cell, _ = block(layout, "single", rows, ["vss", "a", "b"])
    assert check_cell(layout, cell) == []
    assert not region(cell, "met4").is_empty()


def supply_rows():
    """Return a block of an NMOS row, two PMOS rows on vdda and one on vddl, with each row's supply."""
    rows = [[Transistor("MN1", N, 2.0, 1.0, 2, "a", "a", "vss", 1), Transistor("MN2", N, 1.0, 0.5, 1, "b", "a", "vss")],
            [Transistor("MP1", P, 2.0, 1.0, 2, "b", "b", "vdda", 1)],
            [Transistor("MP2", P, 1.0, 0.5, 1, "c", "b", "vdda", 1)],
            [Transistor("MP3", P, 1.0, 0.5, 2, "c", "c", "vddl", 1)]]
    return rows, [None, None, "vdda", "vddl"]


SUPPLY_PORTS = ["vdda", "vddl", "vss", "c"]


def test_two_supplies_draw_two_closed_nwell_rings(layout):
    rows, supplies = supply_rows()
    cell, _ = block(layout, "supplies", rows, SUPPLY_PORTS, supplies=supplies)
    assert check_cell(layout, cell) == []
    assert off_grid_points(cell) == []
    rings = sorted(inst.cell.name for inst in cell.each_inst() if "nwell_ring" in inst.cell.name)
    wells = region(cell, "nwell")
    close = wells.space_check(int(round(RULES["nwell_space_hv"] / layout.dbu)))
    print(f"n-well rings: {rings}, n-wells: {wells.count()}, too close: {close.count()}")
    assert rings == ["supplies_nwell_ring", "supplies_nwell_ring2"]
    assert wells.count() == 2 and close.is_empty()


def test_each_pmos_row_rail_reaches_its_own_ring(layout):
    rows, supplies = supply_rows()
    cell, _ = block(layout, "supplies", rows, SUPPLY_PORTS, supplies=supplies)
    extractor, layers = connectivity(cell)
    rings = {}
    for inst in cell.each_inst():
        for text, box in pin_list(inst.cell, "met1", inst.dtrans):
            if "ring" in inst.cell.name:
                rings[text] = net_at(extractor, layers, "met1", box)
    print(f"rings: {sorted(rings)}")
    assert sorted(rings) == ["vdda", "vddl", "vss"] and len(set(rings.values())) == 3
    for net in ("vdda", "vddl"):
        found = {net_at(extractor, layers, "met2", box) for box in strap_boxes(cell, net, "met2")}
        print(f"{net}: rail straps on {len(found)} nets")
        assert found == {rings[net]}


@pytest.mark.parametrize("supplies, message", [
    ([None, "vdda", "vddl", "vdda"], r"PMOS rows on vdda \(MP1; MP3\) are split by rows on vddl \(MP2\)"),
    ([None, None, None, "vddx"], "supply vddx of the row of MP3 is not a port"),
    (["vdda", None, None, None], "row of MN1 is NMOS and takes no supply"),
    ([None, None], "2 supplies given for 4 rows"),
])
def test_bad_supplies_fail(layout, supplies, message):
    rows = [[Transistor("MN1", N, 1.0, 1.0, 1, "a", "a", "vss")],
            [Transistor("MP1", P, 1.0, 1.0, 1, "a", "a", "vdda")],
            [Transistor("MP2", P, 1.0, 1.0, 1, "a", "a", "vddl")],
            [Transistor("MP3", P, 1.0, 1.0, 1, "a", "a", "vdda")]]
    with pytest.raises(LayoutError, match=message):
        block(layout, "bad", rows, SUPPLY_PORTS, supplies=supplies)


def test_room_widens_a_short_row(layout):
    plain = Transistor("M1", N, 1.0, 0.5, 1, "a", "g", "vss")
    wider = Transistor("M2", N, 1.0, 0.5, 1, "a", "g", "vss", room=2)
    widths = [draw_item(layout, "room", item, {"n": "vss", "p": "vdda"})[0].dbbox().width() for item in (plain, wider)]
    print(f"widths without and with room for two verticals: {widths}")
    assert widths[1] - widths[0] == pytest.approx(2 * LINK_PITCH, abs=0.011)


def test_cross_coupled_pair_joins_each_gate_to_its_drain(layout):
    rows = [[Transistor("MN1", N, 2.0, 0.5, 2, "a", "b", "vss", 1), Transistor("MN2", N, 2.0, 0.5, 2, "b", "a", "vss", 1)],
            [Pair("MP", P, 2.0, 0.5, 4, 4, "vdda", "a", "b", "b", "a", "interdigitated")]]
    cell, _ = block(layout, "latch", rows, ["vdda", "vss", "a", "b"])
    assert check_cell(layout, cell) == []
    extractor, layers = connectivity(cell)
    clusters = {}
    for net in ("a", "b"):
        boxes = [("met2", box) for box in strap_boxes(cell, net, "met2")] + \
                [("met1", box) for box in strap_boxes(cell, net, "met1")]
        found = {net_at(extractor, layers, metal, box) for metal, box in boxes}
        print(f"{net}: {len(boxes)} pins on {len(found)} nets")
        assert len(boxes) >= 3 and len(found) == 1
        clusters[net] = found.pop()
    assert clusters["a"] != clusters["b"]


@pytest.mark.parametrize("rows, message", [
    ([[Transistor("M1", N, 1.0, 1.0, 1, "a", "a", "vss"), Transistor("M1", N, 1.0, 1.0, 1, "a", "a", "vss")]],
     "items named twice: M1"),
    ([[Transistor("M1", N, 1.0, 1.0, 1, "a", "a", "vss"), Transistor("M2", P, 1.0, 1.0, 1, "a", "a", "vdda")]],
     "mixes NMOS and PMOS"),
    ([[Transistor("M2", P, 1.0, 1.0, 1, "a", "a", "vdda")], [Transistor("M1", N, 1.0, 1.0, 1, "a", "a", "vss")]],
     "PMOS rows must lie above every NMOS row"),
    ([[Transistor("M1", "nokit_nfet", 1.0, 1.0, 1, "a", "a", "vss")]], "device nokit_nfet is not drawn"),
    ([[Transistor("M1", N, 1.0, 1.0, 1, "a", "g", "vss")]], "nets with one pin and no port: g"),
])
def test_bad_rows_fail(layout, rows, message):
    with pytest.raises(LayoutError, match=message):
        block(layout, "bad", rows, ["vss", "a"])


def test_port_without_pin_fails():
    pins = [Pin("a", "met2", db.DBox(0, 0, 1, 0.3)), Pin("a", "met2", db.DBox(0, 1, 1, 1.3))]
    with pytest.raises(LayoutError, match="ports with no pin: z"):
        check_nets(pins, ["a", "z"])


@pytest.mark.parametrize("spans, shared", [([(0.0, 2.0), (2.8, 5.0)], True), ([(2.8, 5.0), (0.0, 2.0)], True),
                                            ([(0.0, 3.0), (2.8, 5.0)], False), ([(2.8, 5.0), (0.0, 3.0)], False)])
def test_free_y_shares_a_height_only_apart_in_either_order(spans, shared):
    placed = []
    found = [free_y(10.0, left, right, placed, 0.0, 20.0) for left, right in spans]
    print(f"heights: {found}")
    assert found[0] == pytest.approx(10.0)
    assert (found[1] == pytest.approx(10.0)) == shared
    assert shared or abs(found[1] - 10.0) == pytest.approx(TRACK_PITCH)


@pytest.mark.parametrize("gap, shared", [(0.8, True), (0.795, False)])
def test_free_y_spacing_limit(gap, shared):
    placed = []
    first = free_y(5.0, 0.0, 1.0, placed, 0.0, 10.0)
    second = free_y(5.0, 1.0 + gap, 2.0, placed, 0.0, 10.0)
    assert (first == second) == shared


def test_free_y_without_room_fails():
    placed = [(5.0, 0.0, 10.0)]
    with pytest.raises(LayoutError, match="no room for a track"):
        free_y(5.0, 1.0, 2.0, placed, 4.5, 5.5)


@pytest.mark.parametrize("values, middle", [([3.0, 1.0, 2.0], 2.0), ([1.0, 4.0, 2.0, 3.0], 3.0), ([5.0], 5.0)])
def test_median_picks_the_middle(values, middle):
    assert median(values) == middle
    assert median(values[::-1]) == middle


def test_free_x_prefers_the_centre_and_steps_aside():
    item = Pin("a", "met2", db.DBox(0.0, 0.0, 4.0, 0.3))
    assert free_x(item, 0.0, 5.0, []) == pytest.approx(2.0)
    x = free_x(item, 0.0, 5.0, [(2.0, 1.0, 6.0, "b")])
    assert abs(x - 2.0) == pytest.approx(LINK_PITCH)


def test_free_x_reuses_an_x_clear_in_height():
    item = Pin("a", "met2", db.DBox(0.0, 0.0, 4.0, 0.3))
    assert free_x(item, 0.0, 3.7, [(2.0, 4.0, 6.0, "b")]) == pytest.approx(2.0)
    assert free_x(item, 0.0, 3.71, [(2.0, 4.0, 6.0, "b")]) != pytest.approx(2.0)
    assert free_x(item, 6.3, 8.0, [(2.0, 4.0, 6.0, "b")]) == pytest.approx(2.0)
    assert free_x(item, 6.29, 8.0, [(2.0, 4.0, 6.0, "b")]) != pytest.approx(2.0)


@pytest.mark.parametrize("bottom, top, merges", [(0.0, 4.0, True), (6.0, 8.0, True), (0.0, 3.9, False),
                                                 (6.1, 8.0, False)])
def test_free_x_merges_its_own_net_only_where_the_metals_meet(bottom, top, merges):
    item = Pin("a", "met2", db.DBox(1.3, 0.0, 3.3, 0.3))
    x = free_x(item, bottom, top, [(2.0, 4.0, 6.0, "a")])
    print(f"x = {x} for a vertical from {bottom} to {top} beside its own net from 4.0 to 6.0")
    assert (x == pytest.approx(2.0)) == merges


@pytest.mark.parametrize("net, expected", [("a", 2.0), ("b", 2.0 + LINK_PITCH)])
def test_free_x_lets_its_own_net_merge_only_at_one_x(net, expected):
    item = Pin("a", "met2", db.DBox(1.3, 0.0, 3.3, 0.3))
    x = free_x(item, 0.0, 5.0, [(2.0, 1.0, 6.0, net)])
    print(f"x = {x} beside a vertical of {net}")
    assert x == pytest.approx(expected)


def test_free_x_without_room_fails():
    item = Pin("a", "met2", db.DBox(0.0, 0.0, 0.5, 0.3))
    with pytest.raises(LayoutError, match="no room for a vertical"):
        free_x(item, 0.0, 5.0, [(0.25, 0.0, 5.0, "b")])
    with pytest.raises(LayoutError, match="too narrow for a via"):
        free_x(Pin("a", "met2", db.DBox(0.0, 0.0, 0.15, 0.3)), 0.0, 5.0, [])
