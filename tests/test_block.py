"""Block assembly tests"""

import klayout.db as db
import pytest

from sakcyclecells.block import (LINK_PITCH, Pin, Resistor, Transistor, block, check_nets, free_x, left_edge)
from sakcyclecells.draw import LayoutError
from sakcyclecells.guard_ring_rule import check_cell
from sakcyclecells.tech import LAYERS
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


def test_one_row_block_routes_above_the_row(layout):
    rows = [[Transistor("MN1", N, 2.0, 1.0, 2, "a", "a", "vss", 1), Transistor("MN2", N, 2.0, 1.0, 2, "b", "a", "vss")]]
    cell, _ = block(layout, "single", rows, ["vss", "a", "b"])
    tracks = region(cell, "met4")
    assert tracks.bbox().bottom > region(cell, "diff").bbox().top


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


@pytest.mark.parametrize("order", [1, -1])
def test_left_edge_shares_tracks_in_any_order(order):
    spans = {"a": (0.0, 2.0), "b": (2.8, 5.0), "c": (1.0, 3.0)}
    found = left_edge(dict(list(spans.items())[::order]))
    print(f"tracks: {found}")
    assert found["a"] == found["b"]
    assert found["c"] != found["a"]


@pytest.mark.parametrize("gap, shared", [(0.8, True), (0.795, False)])
def test_left_edge_spacing_limit(gap, shared):
    found = left_edge({"a": (0.0, 1.0), "b": (1.0 + gap, 2.0)})
    assert (found["a"] == found["b"]) == shared


def test_free_x_prefers_the_centre_and_steps_aside():
    item = Pin("a", "met2", db.DBox(0.0, 0.0, 4.0, 0.3))
    assert free_x(item, 0.0, 5.0, []) == pytest.approx(2.0)
    x = free_x(item, 0.0, 5.0, [(2.0, 1.0, 6.0)])
    assert abs(x - 2.0) == pytest.approx(LINK_PITCH)


def test_free_x_reuses_an_x_clear_in_height():
    item = Pin("a", "met2", db.DBox(0.0, 0.0, 4.0, 0.3))
    assert free_x(item, 0.0, 2.0, [(2.0, 4.0, 6.0)]) == pytest.approx(2.0)
    assert free_x(item, 0.0, 3.5, [(2.0, 4.0, 6.0)]) != pytest.approx(2.0)


def test_free_x_without_room_fails():
    item = Pin("a", "met2", db.DBox(0.0, 0.0, 0.5, 0.3))
    with pytest.raises(LayoutError, match="no room for a vertical"):
        free_x(item, 0.0, 5.0, [(0.25, 0.0, 5.0)])
    with pytest.raises(LayoutError, match="too narrow for a via"):
        free_x(Pin("a", "met2", db.DBox(0.0, 0.0, 0.15, 0.3)), 0.0, 5.0, [])
