"""MiM unit array tests"""

from collections import Counter

import klayout.db as db
import pytest

from sakcyclecells.draw import LayoutError, new_layout, pin_list
from sakcyclecells.mim_array import (array_elements, column_trunks, common_centroid, least_gap, mim_array,
                                     plate_overhang, resolve_pattern, ringed_array, top_nets, trunk_names)
from sakcyclecells.tech import layer
from conftest import off_grid_points, region

COUNTS = {"a": 2, "b": 2}
PATTERN = [["a", "b"], ["b", "a"]]
CONNECTIONS = (("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "bottom_via"),
               ("bottom_via", "met4"), ("capm", "top_via"), ("top_via", "met4"))


def unit_nets(cell):
    """Count the MiM units of a cell by the label names of their top and bottom nets."""
    layout = cell.layout()
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(layer(layout, name), name)
               for name in ("met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm")}

    # Split via 3 into top-plate contacts and metal-3 vias, as Magic does
    regions["top_via"] = regions["via3"] & regions["capm"]
    regions["bottom_via"] = regions["via3"] - regions["capm"]
    for name in ("top_via", "bottom_via"):
        l2n.register(regions[name], name)
    for name in ("met1", "via1", "met2", "via2", "met3", "top_via", "bottom_via", "met4", "capm"):
        l2n.connect(regions[name])
    for first, second in CONNECTIONS:
        l2n.connect(regions[first], regions[second])
    for metal in ("met1", "met3", "met4"):
        l2n.connect(regions[metal], l2n.make_text_layer(layer(layout, f"{metal}_label"), f"{metal}_label"))
    l2n.extract_netlist()

    # Probe both plates at the centre of every capm
    found = Counter()
    for polygon in regions["capm"].each():
        centre = polygon.bbox().center()
        point = db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu)
        top = l2n.probe_net(regions["capm"], point).expanded_name()
        bottom = l2n.probe_net(regions["met3"], point).expanded_name()
        found[(top, bottom)] += 1
    return found


# Sizes at and past their limits
@pytest.mark.parametrize("argument", ["unit_w", "unit_l"])
def test_unit_just_below_capm_width_fails(layout, argument):
    sizes = {"unit_w": 2.0, "unit_l": 2.0, argument: 0.995}
    with pytest.raises(LayoutError, match=rf"{argument} = 0.995 um is below the minimum of 1.0 um"):
        mim_array(layout, "array", counts=COUNTS, pattern=PATTERN, **sizes)


def test_unit_at_capm_width_passes(layout):
    cell = mim_array(layout, "array", 1.0, 1.0, COUNTS, PATTERN, gap=least_gap(1.0, 2), top="top")
    assert off_grid_points(cell) == []
    assert unit_nets(cell) == {("top", "a"): 2, ("top", "b"): 2, ("vss", "vss"): 12}


@pytest.mark.parametrize("argument, value", [("unit_w", 4.002), ("unit_l", 3.0025), ("gap", 2.001)])
def test_off_grid_size_fails(layout, argument, value):
    sizes = {"unit_w": 4.0, "unit_l": 4.0, "gap": 2.0, argument: value}
    with pytest.raises(LayoutError, match=rf"{argument} = {value} um is off the 0.005 um grid"):
        mim_array(layout, "array", counts=COUNTS, pattern=PATTERN, **sizes)


def test_gap_just_below_least_fails(layout):
    least = least_gap(4.0, 2)
    with pytest.raises(LayoutError, match=rf"gap = {least - 0.005:.3f} um is below the minimum of {least} um"):
        mim_array(layout, "array", 4.0, 4.0, COUNTS, PATTERN, gap=round(least - 0.005, 3))


def test_gap_at_least_passes(layout):
    cell = mim_array(layout, "array", 4.0, 4.0, COUNTS, PATTERN, gap=least_gap(4.0, 2))
    assert off_grid_points(cell) == []


@pytest.mark.parametrize("counts, message", [
    ({"a": 0, "b": 2}, "count of a = 0 must be a whole number of at least 1"),
    ({"a": 2, "b": 0}, "count of b = 0 must be a whole number of at least 1"),
    ({"a": 2.0, "b": 2}, "count of a = 2.0 must be a whole number"),
    ({}, "counts names no capacitor"),
])
def test_zero_or_bad_counts_fail(layout, counts, message):
    with pytest.raises(LayoutError, match=message):
        mim_array(layout, "array", counts=counts, pattern="common_centroid")


@pytest.mark.parametrize("pattern, message", [
    ([["a", "b"], ["b", "b"]], "pattern places 1 units of a, counts asks for 2"),
    ([["a", "a", "b"], ["b", "a", "b"]], "pattern places 3 units of a, counts asks for 2"),
    ([["a", "b"], ["b", "c"]], "pattern places c, which counts does not name"),
    ([["a", "b"], ["b"]], "pattern rows differ in length"),
    ([], "pattern holds no units"),
    ("nokit_pattern", "pattern nokit_pattern is not one of common_centroid"),
])
def test_pattern_that_disagrees_fails(layout, pattern, message):
    with pytest.raises(LayoutError, match=message):
        mim_array(layout, "array", counts=COUNTS, pattern=pattern)


# Placement and wiring
@pytest.mark.parametrize("counts", [{"a": 4, "b": 4, "c": 8}, {"c": 8, "b": 4, "a": 4}, {"a": 2, "b": 6, "c": 1}])
def test_common_centroid_centres_every_capacitor(counts):
    pattern = resolve_pattern("common_centroid", counts)
    rows, columns = len(pattern), len(pattern[0])
    print(f"common-centroid core of {rows} by {columns} for {counts}")
    for name, count in counts.items():
        places = [(r, c) for r in range(rows) for c in range(columns) if pattern[r][c] == name]
        assert len(places) == count
        assert sum(r for r, _ in places) / count == pytest.approx((rows - 1) / 2)
        assert sum(c for _, c in places) / count == pytest.approx((columns - 1) / 2)


def test_common_centroid_refuses_two_odd_counts():
    with pytest.raises(LayoutError, match="cannot centre a, b with an odd count"):
        common_centroid({"a": 3, "b": 5, "c": 2})


def test_trunks_follow_counts_and_turn_by_column():
    names = trunk_names({"cs1": 4, "cf": 8, "cs2": 4})
    assert names == ["cs1", "cf", "cf", "cs2"]

    # Check that over four columns each capacitor takes inner and outer places in proportion
    outer = Counter()
    for column in range(4):
        trunks = column_trunks(names, column)
        outer.update(name for name, _ in (trunks[0], trunks[-1]))
    assert outer == {"cs1": 2, "cs2": 2, "cf": 4}


@pytest.mark.parametrize("unit_w, least", [(1.0, 3.37), (8.0, 1.83)])
def test_least_gap_takes_the_greater_need(unit_w, least):
    # A narrow unit is held apart by its wide plate, a wide one by the via tab under its capm
    overhang = plate_overhang(unit_w, 4)
    print(f"unit {unit_w} um with 4 trunks: plate overhang {overhang} um, least gap {least_gap(unit_w, 4)} um")
    assert least_gap(unit_w, 4) == pytest.approx(least)


def test_array_counts_units_per_capacitor(layout):
    counts = {"a": 4, "b": 4, "c": 8}
    cell = mim_array(layout, "array", 4.0, 4.0, counts, "common_centroid", top="top", dummy_net="vss")
    found = unit_nets(cell)
    print(f"units by top and bottom net: {dict(found)}")
    assert found == {("top", "a"): 4, ("top", "b"): 4, ("top", "c"): 8, ("vss", "vss"): 20}


def test_array_without_dummy_ring(layout):
    cell = mim_array(layout, "array", 2.0, 2.0, COUNTS, PATTERN, dummy_ring=False, top="top")
    found = unit_nets(cell)
    assert found == {("top", "a"): 2, ("top", "b"): 2}


def test_ringed_array_on_grid_with_ports(layout):
    core = mim_array(layout, "array", 2.0, 2.0, COUNTS, PATTERN, top="top")
    cell = ringed_array(layout, "ringed", core, list(COUNTS), "top")
    assert off_grid_points(cell) == []
    texts = {shape.text.string for shape in cell.shapes(layout.layer(70, 5)).each()}
    texts |= {shape.text.string for shape in cell.shapes(layout.layer(71, 5)).each()}
    texts |= {shape.text.string for shape in cell.shapes(layout.layer(68, 5)).each()}
    assert texts == {"top", "a", "b", "vss"}
    assert unit_nets(cell) == {("top", "a"): 2, ("top", "b"): 2, ("vss", "vss"): 12}


def test_elements_use_unit_size_and_count():
    elements = array_elements(4.0, 3.0, {"a": 4, "b": 8}, "top")
    assert [(params["W"], params["L"], params["MF"], nets) for _, params, nets in elements] == [
        ("4", "3", 4, {"c0": "top", "c1": "a"}), ("4", "3", 8, {"c0": "top", "c1": "b"})]


# Two top nets
def shapes_of(cell):
    """Return every layer's merged shapes of a cell, flattened, keyed by layer number and datatype."""
    layout = cell.layout()
    return {(info.layer, info.datatype): db.Region(cell.begin_shapes_rec(index)).merged()
            for index, info in zip(layout.layer_indexes(), layout.layer_infos())}


def test_one_top_net_by_mapping_draws_the_shared_array(layout):
    shared = mim_array(layout, "shared", 2.0, 2.0, COUNTS, PATTERN, top="top")
    mapped = mim_array(layout, "mapped", 2.0, 2.0, COUNTS, PATTERN, top="top", tops={"a": "top", "b": "top"})
    first, second = shapes_of(shared), shapes_of(mapped)
    print(f"layers drawn: {sorted(first)}")
    assert first.keys() == second.keys()
    assert all((first[key] ^ second[key]).is_empty() for key in first)


def test_two_top_nets_in_a_small_array(layout):
    tops = {"a": "ta", "b": "tb"}
    core = mim_array(layout, "array", 2.0, 2.0, COUNTS, PATTERN, top="top", tops=tops)
    cell = ringed_array(layout, "ringed", core, list(COUNTS), "top", "vss", tops)
    assert off_grid_points(cell) == []
    texts = {shape.text.string for shape in cell.shapes(layout.layer(71, 5)).each()}
    assert texts == {"ta", "tb"}
    found = unit_nets(cell)
    print(f"units by top and bottom net: {dict(found)}")
    assert found == {("ta", "a"): 2, ("tb", "b"): 2, ("vss", "vss"): 12}


@pytest.mark.parametrize("pattern", [[["a"], ["b"]], [["a", "b", "a"], ["b", "a", "b"]],
                                     [["a", "b", "a", "b", "a"], ["b", "a", "b", "a", "b"]]])
@pytest.mark.parametrize("dummy_ring", [True, False])
def test_two_top_nets_for_any_column_count(layout, pattern, dummy_ring):
    counts = {"a": sum(row.count("a") for row in pattern), "b": sum(row.count("b") for row in pattern)}
    print(f"{len(pattern[0])} columns, dummy ring {dummy_ring}")
    cell = mim_array(layout, "array", 2.0, 2.0, counts, pattern, dummy_ring, top="ta", tops={"b": "tb"})
    assert off_grid_points(cell) == []
    found = unit_nets(cell)
    assert found.pop(("ta", "a")) == counts["a"]
    assert found.pop(("tb", "b")) == counts["b"]
    assert set(found) <= {("vss", "vss")}


def test_two_top_nets_leave_at_the_top(layout):
    cell = mim_array(layout, "array", 4.0, 4.0, {"a": 4, "b": 4, "c": 8}, "common_centroid", top="tc",
                     tops={"a": "tab", "b": "tab"})
    top = cell.dbbox().top
    pins = {text: box for text, box in pin_list(cell, "met4")}
    print(f"metal-4 pins: {pins}, array top {top}")
    assert set(pins) == {"tab", "tc"}
    assert all(abs(box.top - top) < 1e-6 for box in pins.values())


def test_two_top_nets_keep_metal_4_off_the_plates(layout):
    cell = mim_array(layout, "array", 4.0, 4.0, {"a": 4, "b": 4, "c": 8}, "common_centroid", top="tc",
                     tops={"a": "tab", "b": "tab"})
    shared = mim_array(layout, "shared", 4.0, 4.0, {"a": 4, "b": 4, "c": 8}, "common_centroid", top="tc")
    split_area = (region(cell, "met4") & region(cell, "capm")).area()
    shared_area = (region(shared, "met4") & region(shared, "capm")).area()
    print(f"metal 4 over capm: {split_area} nm2 with two top nets, {shared_area} nm2 with one")
    assert split_area == shared_area


@pytest.mark.parametrize("mirror_odd, balanced", [(True, True), (False, False)])
def test_mirrored_trunks_lie_beside_both_nets_alike(mirror_odd, balanced):
    names = trunk_names({"cs1": 4, "cf": 8, "cs2": 4})

    # Count each outer trunk beside the even or the odd gap, the gaps of the first and second net
    beside = Counter()
    for column in range(4):
        trunks = column_trunks(names, column, mirror_odd)
        beside[(trunks[0][0], column % 2)] += 1
        beside[(trunks[-1][0], (column + 1) % 2)] += 1
    print(f"outer trunks by gap parity: {dict(beside)}")
    assert (all(beside[(name, 0)] == beside[(name, 1)] for name in set(names))) == balanced


def test_top_nets_fill_in_the_shared_net():
    assert top_nets(["a", "b", "c"], "top", {"b": "tb"}) == ({"a": "top", "b": "tb", "c": "top"}, ["top", "tb"])
    assert top_nets(["a", "b"], "top", None) == ({"a": "top", "b": "top"}, ["top"])


@pytest.mark.parametrize("tops, message", [
    ({"a": "ta", "b": "tb", "c": "tc"}, r"tops gives 3 top nets \(ta, tb, tc\), more than the two"),
    ({"d": "td"}, "tops names d, which counts does not name"),
    ({"a": "b"}, "top net b is also a bottom terminal"),
])
def test_bad_top_nets_fail(layout, tops, message):
    with pytest.raises(LayoutError, match=message):
        mim_array(layout, "array", 4.0, 4.0, {"a": 4, "b": 4, "c": 8}, "common_centroid", top="top", tops=tops)


def test_elements_take_each_top_net():
    elements = array_elements(4.0, 4.0, {"a": 4, "b": 8}, "top", {"a": "ta"})
    assert [nets for _, _, nets in elements] == [{"c0": "ta", "c1": "a"}, {"c0": "top", "c1": "b"}]
