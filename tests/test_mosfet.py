"""MOSFET primitive tests"""

import klayout.db as db
import pytest

from sakcyclecells.draw import LayoutError
from sakcyclecells.mosfet import devices, mosfet
from sakcyclecells.tech import LAYERS
from conftest import off_grid_points, region


def gates(cell):
    """Return the gate rectangles: poly over diffusion."""
    return sorted((region(cell, "poly") & region(cell, "diff")).each(), key=lambda p: p.bbox().left)


@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
@pytest.mark.parametrize("w, l, fingers, dummies", [(2.0, 1.0, 4, 1), (0.42, 0.5, 1, 0), (1.5, 0.8, 3, 2)])
def test_drawn_gates_equal_parameters(layout, device, w, l, fingers, dummies):
    cell = mosfet(layout, "dut", device, w, l, fingers, dummies)
    found = gates(cell)
    assert len(found) == fingers + 2 * dummies
    dbu = layout.dbu
    for gate in found:
        assert gate.is_box()
        assert gate.bbox().width() * dbu == pytest.approx(l, abs=1e-6)
        assert gate.bbox().height() * dbu == pytest.approx(w, abs=1e-6)
    active = found[dummies:dummies + fingers]
    total = sum(gate.bbox().height() * dbu for gate in active)
    assert total == pytest.approx(w * fingers, abs=1e-6)


def test_schematic_width_matches_layout():
    listed = devices("M1", "nfet_g5v0d10v5", 2.0, 1.0, 4, 1)
    assert listed[0].width == pytest.approx(8.0)
    assert listed[0].fingers == 4
    assert [(device.width, device.fingers) for device in listed[1:]] == [(4.0, 2)]


def test_odd_fingers_dummy_joins_drain():
    listed = devices("M1", "nfet_g5v0d10v5", 1.0, 0.5, 3, 1)
    terminals = sorted((device.gate, *sorted((device.drain, device.source))) for device in listed[1:])
    assert terminals == [("vss", "d", "vss"), ("vss", "s", "vss")]


@pytest.mark.parametrize("device, rail", [("nfet_g5v0d10v5", "vss"), ("pfet_g5v0d10v5", "vdd")])
def test_dummies_default_to_the_rail(device, rail):
    listed = devices("M1", device, 2.0, 1.0, 4, 2)
    dummies = [item for item in listed if "dummy" in item.name]
    print(f"dummies: {[(item.drain, item.gate, item.source) for item in dummies]}")
    assert dummies and all(item.gate == rail and rail in (item.drain, item.source) for item in dummies)
    assert sorted(tuple(sorted((item.drain, item.source))) for item in dummies) == sorted([(rail, rail), ("s", rail)])


def test_dummies_follow_a_given_net(layout):
    listed = devices("M1", "nfet_g5v0d10v5", 2.0, 1.0, 2, 1, dummy_net="s")
    assert all(item.gate == "s" for item in listed if "dummy" in item.name)
    cell = mosfet(layout, "dut", "nfet_g5v0d10v5", 2.0, 1.0, 2, 1, dummy_net="s")
    straps = {shape.text.string for shape in cell.shapes(layout.layer(69, 5)).each()}
    assert straps == {"d", "s"}


def test_dummy_gates_join_the_rail_strap(layout):
    cell = mosfet(layout, "dut", "nfet_g5v0d10v5", 2.0, 1.0, 2, 1)
    found = dummy_gate_nets(cell)
    print(f"nets of the dummy gates: {found}")
    assert found == ["vss", "vss"]


def dummy_gate_nets(cell):
    """Return the strap labels that each dummy gate reaches through its contact, left to right."""
    layout = cell.layout()
    rules = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("poly", "licon", "li", "mcon", "met1", "via1", "met2")
    layers = {name: rules.make_layer(layout.layer(*LAYERS[name]), name) for name in names}
    labels = rules.make_text_layer(layout.layer(*LAYERS["met2_label"]), "met2_label")
    for lower, cut, upper in (("poly", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via1", "met2")):
        rules.connect(layers[lower], layers[cut])
        rules.connect(layers[cut], layers[upper])
    for name in names:
        rules.connect(layers[name])
    rules.connect(layers["met2"], labels)
    rules.extract_netlist()
    gates = sorted((region(cell, "poly") & region(cell, "diff")).each(), key=lambda p: p.bbox().left)
    found = []
    for gate in (gates[0], gates[-1]):
        net = rules.probe_net(layers["poly"], gate.bbox().center())
        found.append(net.name if net else None)
    return found


@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
def test_every_shape_on_grid(layout, device):
    cell = mosfet(layout, "dut", device, 1.235, 0.655, 3, 2)
    assert off_grid_points(cell) == []


def test_terminals_labelled_on_metal(layout):
    cell = mosfet(layout, "dut", "nfet_g5v0d10v5", 2.0, 1.0, 2, 1)
    gate = {shape.text.string for shape in cell.shapes(layout.layer(68, 5)).each()}
    straps = {shape.text.string for shape in cell.shapes(layout.layer(69, 5)).each()}
    assert (gate, straps) == ({"g"}, {"d", "s", "vss"})


@pytest.mark.parametrize("argument, value, limit", [
    ("w", 0.415, "0.42"),
    ("l", 0.495, "0.5"),
    ("strap_width", 0.255, "0.26"),
])
def test_size_just_below_limit_fails(layout, argument, value, limit):
    sizes = {"w": 2.0, "l": 1.0, "strap_width": 0.3}
    sizes[argument] = value
    with pytest.raises(LayoutError, match=rf"{argument} = {value} um is below the minimum of {limit}"):
        mosfet(layout, "dut", "nfet_g5v0d10v5", sizes["w"], sizes["l"], 1, 0, sizes["strap_width"])


def test_size_at_limit_passes(layout):
    cell = mosfet(layout, "dut", "pfet_g5v0d10v5", 0.42, 0.5, 1, 0, 0.26)
    found = gates(cell)
    dbu = layout.dbu
    assert len(found) == 1
    assert (found[0].bbox().width() * dbu, found[0].bbox().height() * dbu) == pytest.approx((0.5, 0.42))
    straps = [shape.dbbox() for shape in cell.shapes(layout.layer(69, 20)).each()]
    assert [round(strap.height(), 3) for strap in straps] == [0.26, 0.26]


@pytest.mark.parametrize("fingers, dummies, argument", [(0, 1, "fingers"), (1, -1, "dummies"), (1.5, 0, "fingers")])
def test_count_out_of_range_fails(layout, fingers, dummies, argument):
    with pytest.raises(LayoutError, match=rf"{argument} = .* is below the minimum"):
        mosfet(layout, "dut", "nfet_g5v0d10v5", 1.0, 0.5, fingers, dummies)


def test_off_grid_size_fails(layout):
    with pytest.raises(LayoutError, match=r"w = 1.003 um is off the 0.005 um grid"):
        mosfet(layout, "dut", "nfet_g5v0d10v5", 1.003, 0.5)


def test_unknown_device_fails(layout):
    with pytest.raises(LayoutError, match=r"device nokit_nfet is not drawn by this library"):
        mosfet(layout, "dut", "nokit_nfet", 1.0, 0.5)


def test_duplicate_cell_name_fails(layout):
    mosfet(layout, "dut", "nfet_g5v0d10v5", 1.0, 0.5)
    with pytest.raises(LayoutError, match="already exists"):
        mosfet(layout, "dut", "nfet_g5v0d10v5", 1.0, 0.5)
