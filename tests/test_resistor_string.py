"""Resistor string primitive tests"""

import klayout.db as db
import pytest

from sakcyclecells.draw import LayoutError
from sakcyclecells.resistor_cells import catalogue
from sakcyclecells.resistor_string import resistor_string, string_elements
from conftest import off_grid_points, region


def bodies(cell):
    """Return the resistor bodies, the poly-resistor marker boxes, from left to right."""
    return sorted((polygon.bbox() for polygon in region(cell, "poly_res").each()), key=lambda box: box.left)


def labels(cell):
    """Return the metal-1 label texts of a cell with their points."""
    return {shape.text.string: db.Point(shape.text.x, shape.text.y)
            for shape in cell.shapes(cell.layout().layer(68, 5)).each()}


def heads_joined(cell):
    """List, for each metal-1 net, the heads it covers as (bar index, "bottom" or "top")."""
    bars = bodies(cell)
    nets = []
    for metal in region(cell, "met1").each():
        joined = set()
        for head in region(cell, "li").each():
            if not db.Region(metal).overlapping(db.Region(head)).is_empty():
                index = next(number for number, bar in enumerate(bars)
                             if bar.left <= head.bbox().center().x <= bar.right)
                end = "bottom" if head.bbox().top <= bars[index].bottom + 100 else "top"
                joined.add((index, end))
        nets.append((metal, joined))
    return nets


def net_of(cell, point):
    """Return the heads of the metal-1 net under a point."""
    for metal, joined in heads_joined(cell):
        if metal.inside(point):
            return joined
    raise AssertionError(f"no metal 1 under {point}")


@pytest.mark.parametrize("w, l, count, dummies", [(0.69, 12.0, 8, 1), (0.35, 0.5, 1, 0), (1.41, 3.335, 3, 2)])
def test_body_equals_parameters(layout, w, l, count, dummies):
    found = bodies(resistor_string(layout, "dut", w, l, count, dummies=dummies))
    assert len(found) == count + 2 * dummies
    for box in found:
        assert box.width() * layout.dbu == pytest.approx(w, abs=1e-6)
        assert box.height() * layout.dbu == pytest.approx(l, abs=1e-6)


def test_every_shape_on_grid(layout):
    cell = resistor_string(layout, "dut", 0.695, 3.335, 3, "taps", dummies=1, gap=0.505)
    assert off_grid_points(cell) == []


@pytest.mark.parametrize("argument, value, limit", [
    ("unit_w", 0.345, "0.35"),
    ("unit_l", 0.495, "0.5"),
    ("gap", 0.205, "0.21"),
])
def test_size_just_below_limit_fails(layout, argument, value, limit):
    sizes = {"unit_w": 0.69, "unit_l": 10.0, "gap": 0.48}
    sizes[argument] = value
    with pytest.raises(LayoutError, match=rf"{argument} = {value} um is below the minimum of {limit} um"):
        resistor_string(layout, "dut", sizes["unit_w"], sizes["unit_l"], 2, gap=sizes["gap"])


def test_size_at_limit_passes(layout):
    cell = resistor_string(layout, "dut", 0.35, 0.5, 1, dummies=0, gap=0.21)
    assert len(bodies(cell)) == 1


@pytest.mark.parametrize("argument, value", [("unit_w", 0.692), ("unit_l", 10.001), ("gap", 0.483)])
def test_off_grid_size_fails(layout, argument, value):
    sizes = {"unit_w": 0.69, "unit_l": 10.0, "gap": 0.48}
    sizes[argument] = value
    with pytest.raises(LayoutError, match=rf"{argument} = {value} um is off the 0.005 um grid"):
        resistor_string(layout, "dut", sizes["unit_w"], sizes["unit_l"], 2, gap=sizes["gap"])


@pytest.mark.parametrize("count, dummies, argument", [(0, 1, "count"), (-1, 1, "count"), (1.5, 1, "count"),
                                                      (2, -1, "dummies")])
def test_count_out_of_range_fails(layout, count, dummies, argument):
    with pytest.raises(LayoutError, match=rf"{argument} = {count if argument == 'count' else dummies} "
                                          rf"is below the minimum of"):
        resistor_string(layout, "dut", 0.69, 10.0, count, dummies=dummies)


def test_count_zero_fails_in_schematic_too():
    with pytest.raises(LayoutError, match=r"count = 0 is below the minimum of 1"):
        string_elements("R", 0.69, 10.0, 0)


def test_unknown_connection_fails(layout):
    with pytest.raises(LayoutError, match=r"connection = 'parallel' is not one of series, taps"):
        resistor_string(layout, "dut", 0.69, 10.0, 2, connection="parallel")


@pytest.mark.parametrize("connection, expected", [
    ("series", {"p", "m", "vss"}),
    ("taps", {"p", "m", "t1", "t2", "t3", "vss"}),
])
def test_terminals_of_series_and_taps(layout, connection, expected):
    cell = resistor_string(layout, "dut", 0.69, 10.0, 4, connection)
    assert set(labels(cell)) == expected


def test_no_dummy_terminal_without_dummies(layout):
    cell = resistor_string(layout, "dut", 0.69, 10.0, 3, "taps", dummies=0)
    assert set(labels(cell)) == {"p", "m", "t1", "t2"}


@pytest.mark.parametrize("count", [1, 2, 3, 4, 5])
def test_units_joined_in_series_alternating(layout, count):
    cell = resistor_string(layout, "dut", 0.69, 5.0, count, "taps", dummies=1)
    found = labels(cell)
    first, last = 1, count

    # Walk from p through each junction to m
    assert net_of(cell, found["p"]) == {(first, "top")}
    for index in range(1, count):
        end = "bottom" if index % 2 == 1 else "top"
        assert net_of(cell, found[f"t{index}"]) == {(index, end), (index + 1, end)}
    free = "bottom" if count % 2 == 1 else "top"
    assert net_of(cell, found["m"]) == {(last, free)}


def test_dummies_have_both_heads_on_one_bar(layout):
    cell = resistor_string(layout, "dut", 0.69, 5.0, 3, dummies=2)
    dummy_nets = [joined for _, joined in heads_joined(cell) if joined & {(0, "top"), (6, "top")}]
    assert sorted(map(sorted, dummy_nets)) == [
        [(0, "bottom"), (0, "top"), (1, "bottom"), (1, "top")],
        [(5, "bottom"), (5, "top"), (6, "bottom"), (6, "top")],
    ]


def test_schematic_lists_one_element_per_unit():
    elements = string_elements("R", 0.69, 12.0, 3, "taps", dummies=1)
    nets = [(params["name"], pins["P"], pins["M"], pins["B"]) for _, params, pins in elements]
    assert nets == [("R1", "p", "t1", "vss"), ("R2", "t1", "t2", "vss"), ("R3", "t2", "m", "vss"),
                    ("R_dummy0", "vss", "vss", "vss"), ("R_dummy1", "vss", "vss", "vss")]
    assert {(params["W"], params["L"], params["model"]) for _, params, _ in elements} == {
        ("0.69", "12", "res_xhigh_po")}


@pytest.mark.parametrize("name", sorted(catalogue()))
def test_catalogue_cell_ports_match_schematic(layout, name):
    make_layout, make_schematic, sizes = catalogue()[name]
    cell, ports = make_layout(layout, name, **sizes)
    nets = {net for _, _, pins in make_schematic(name, **sizes) for net in pins.values()}
    assert set(ports) <= nets | {"vss"}
    assert ports[:2] == ["p", "m"] and ports[-1] == "vss"
    assert set(labels(cell)) == set(ports)
