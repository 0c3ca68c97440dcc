"""Matched pair, cascode mirror and transmission-gate tests"""

import klayout.db as db
import pytest

from sakcyclecells.cascode_mirror import cascode_mirror, mirror_devices
from sakcyclecells.draw import LayoutError, new_layout, terminals
from sakcyclecells.matched_pair import matched_pair, pair_devices, unit_sequence
from sakcyclecells.route import free_x, link, link_all
from sakcyclecells.transmission_gate import gate_devices, transmission_gate
from conftest import off_grid_points


def finger_centres(cell, w):
    """Split the poly fingers of a pair into those strapped above and below the row."""
    upper, lower = [], []
    for shape in cell.shapes(cell.layout().layer(66, 20)).each():
        box = shape.dbbox()
        if box.height() < w:
            continue
        if box.top > w + 1:
            upper.append(box.center().x)
        elif box.bottom < -1:
            lower.append(box.center().x)
    return upper, lower


@pytest.mark.parametrize("fingers", [4, 8])
def test_common_centroid_pair_shares_centre(layout, fingers):
    cell = matched_pair(layout, "pair", "pfet_g5v0d10v5", 2.0, 1.0, fingers, fingers, 1, "common_centroid")
    upper, lower = finger_centres(cell, 2.0)
    assert len(upper) == len(lower) == fingers
    assert sum(upper) / len(upper) == pytest.approx(sum(lower) / len(lower), abs=1e-6)


def test_interdigitated_pair_alternates():
    assert unit_sequence(3, 3, "interdigitated") == ["a", "b"] * 3


def test_ratio_sequence_is_symmetric():
    sequence = unit_sequence(2, 4, "common_centroid")
    assert sequence == sequence[::-1]
    assert sequence.count("a") == 2 and sequence.count("b") == 4


@pytest.mark.parametrize("units_a, units_b, pattern, message", [
    (1, 1, "common_centroid", "even count of units"),
    (2, 3, "interdigitated", "equal units"),
    (2, 2, "nokit_pattern", "is not one of"),
])
def test_bad_sequence_fails(units_a, units_b, pattern, message):
    with pytest.raises(LayoutError, match=message):
        unit_sequence(units_a, units_b, pattern)


@pytest.mark.parametrize("fingers", [0, 3])
def test_pair_odd_or_zero_fingers_fail(layout, fingers):
    with pytest.raises(LayoutError, match=f"fingers_a = {fingers} must be an even count of at least 2"):
        matched_pair(layout, "pair", fingers_a=fingers, fingers_b=2, pattern="interdigitated")


def test_pair_at_least_fingers_passes(layout):
    cell = matched_pair(layout, "pair", "nfet_g5v0d10v5", 0.42, 0.5, 2, 2, 0, "interdigitated")
    assert off_grid_points(cell) == []
    assert {"s", "da", "db", "ga", "gb"} <= set(terminals(cell))


def test_pair_devices_widths():
    listed = pair_devices("M", "pfet_g5v0d10v5", 2.0, 1.0, 4, 8, 1, "common_centroid")
    widths = {(device.drain, device.gate): device.width for device in listed}
    assert widths[("da", "ga")] == pytest.approx(8.0)
    assert widths[("db", "gb")] == pytest.approx(16.0)


def test_mirror_ratio_scales_output():
    listed = mirror_devices("M", ratio=2, fingers=4, pattern="common_centroid")
    by_name = {device.name: device for device in listed}
    reference = [device for device in listed if device.drain == "xr" and "dummy" not in device.name]
    output = [device for device in listed if device.drain == "xo" and "dummy" not in device.name]
    assert output[0].width == pytest.approx(2 * reference[0].width)
    cascodes = [device for device in listed if device.gate == "vcas" and "dummy" not in device.name]
    assert sorted(device.width for device in cascodes) == [4.0, 8.0]
    assert len(by_name) == len(listed)


def test_mirror_gates_follow_input():
    listed = mirror_devices("M")
    mirror = [device for device in listed if device.source == "s" and "dummy" not in device.name]
    assert {device.gate for device in mirror} == {"iin"}


@pytest.mark.parametrize("argument, value", [("ratio", 0), ("fingers", 3), ("cascode_fingers", 0)])
def test_mirror_bad_counts_fail(layout, argument, value):
    sizes = {"fingers": 2, "ratio": 1, "cascode_fingers": 2}
    sizes[argument] = value
    with pytest.raises(LayoutError, match=argument):
        cascode_mirror(layout, "mirror", **sizes)


def test_mirror_terminals(layout):
    cell = cascode_mirror(layout, "mirror")
    assert {"iin", "iout", "vcas", "s"} <= set(terminals(cell))
    assert off_grid_points(cell) == []


def test_switch_terminals_and_devices(layout):
    cell = transmission_gate(layout, "switch")
    assert {"a", "b", "gn", "gp", "nw"} <= set(terminals(cell))
    listed = gate_devices("M")
    bodies = {device.model.split("__")[1]: device.body for device in listed if "dummy" not in device.name}
    assert bodies == {"nfet_g5v0d10v5": "vss", "pfet_g5v0d10v5": "nw"}


def test_link_off_pin_fails(layout):
    cell = layout.create_cell("top")
    pin = ("met2", db.DBox(0, 0, 1, 0.3))
    with pytest.raises(LayoutError, match="misses the met2 pin"):
        link(cell, 2.0, [pin, ("met2", db.DBox(0, 2, 3, 2.3))])


def test_free_x_no_room_fails():
    narrow = db.DBox(0, 0, 0.32, 0.3)
    with pytest.raises(LayoutError, match="no room"):
        free_x(narrow, db.DBox(0, 2, 0.32, 2.3), [0.16])


@pytest.mark.parametrize("reverse", [False, True])
def test_link_all_places_narrow_pair_first(reverse):
    layout = new_layout()
    cell = layout.create_cell("top")
    narrow = (("met2", db.DBox(0, 0, 0.32, 0.3)), ("met2", db.DBox(0, 3, 0.32, 3.3)))
    wide = (("met2", db.DBox(0, 1, 3, 1.3)), ("met2", db.DBox(0, 4, 3, 4.3)))
    pairs = [wide, narrow] if not reverse else [narrow, wide]
    link_all(cell, pairs)
    wires = sorted(shape.dbbox().center().x for shape in cell.shapes(layout.layer(70, 20)).each())
    assert wires == pytest.approx([0.14, 0.77])


# Dummies on the rail

def test_pair_dummies_default_to_the_rail():
    listed = pair_devices("M", "pfet_g5v0d10v5", 2.0, 1.0, 4, 4, 1, "common_centroid")
    dummies = [device for device in listed if "dummy" in device.name]
    print(f"pair dummies: {[(d.drain, d.gate, d.source) for d in dummies]}")
    assert dummies and {device.gate for device in dummies} == {"vdd"}


def test_mirror_dummies_on_the_rail():
    listed = mirror_devices("M", dummies=1)
    dummies = [device for device in listed if "dummy" in device.name]
    assert {device.gate for device in dummies} == {"s"}
    assert not [device for device in listed if device.gate in ("xr", "xo")]


def test_mirror_cascode_dummies_linked_to_the_rail(layout):
    cell = cascode_mirror(layout, "mirror", dummies=1)
    links = len(list(cell.shapes(layout.layer(70, 20)).each()))
    other = new_layout()
    bare = cascode_mirror(other, "mirror", dummies=0)
    plain = len(list(bare.shapes(other.layer(70, 20)).each()))
    print(f"metal-3 links: {links} with dummies, {plain} without")
    assert links == plain + 2


def test_switch_dummies_on_the_rails():
    listed = gate_devices("M")
    gates = {device.model.split("__")[1]: device.gate for device in listed if "dummy" in device.name}
    assert gates == {"nfet_g5v0d10v5": "vss", "pfet_g5v0d10v5": "nw"}
