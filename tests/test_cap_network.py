"""Capacitor network tests"""

import copy

import pytest

from sakcyclecells.build import registry
from sakcyclecells.blocks.cap_network import (COUNTS, CS_TOP, GAP, PATTERN, PORTS, TOP, UNIT, cap_network, centroids,
                                              check_centroids)
from sakcyclecells.draw import LayoutError, pin_list
from sakcyclecells.tech import GRID
from conftest import off_grid_points
from test_mim_array import unit_nets

PITCH = UNIT + GAP


def swapped(pattern, first, second):
    """Return a copy of a pattern with two places exchanged."""
    changed = copy.deepcopy(pattern)
    (r1, c1), (r2, c2) = first, second
    changed[r1][c1], changed[r2][c2] = changed[r2][c2], changed[r1][c1]
    return changed


def test_real_pattern_centroids_coincide():
    found = centroids(PATTERN, PITCH, PITCH)
    print(f"centroids: {found}")
    assert check_centroids(found, list(COUNTS)) <= GRID
    assert {name: sum(row.count(name) for row in PATTERN) for name in COUNTS} == COUNTS


def test_real_pattern_second_moments_match():
    moments = {}
    for name in COUNTS:
        places = [(r - 1.5, c - 1.5) for r, row in enumerate(PATTERN) for c, item in enumerate(row) if item == name]
        moments[name] = tuple(sum(term(r, c) for r, c in places) / len(places)
                              for term in (lambda r, c: r * r, lambda r, c: c * c, lambda r, c: r * c))
    print(f"second moments: {moments}")
    assert moments["cs1"] == moments["cs2"] == moments["cf"]


@pytest.mark.parametrize("names", [["cs1", "cf", "cs2"], ["cs2", "cf", "cs1"], ["cf", "cs2", "cs1"]])
def test_one_unit_swapped_fails_in_any_order(names):
    # Swap a corner Cf with its Cs1 neighbour, moving Cs1 a quarter pitch left and Cf an eighth right
    pattern = swapped(PATTERN, (0, 0), (0, 1))
    with pytest.raises(LayoutError, match=r"centroids of (cs1 and cf|cf and cs1) are 2.25 um apart"):
        check_centroids(centroids(pattern, PITCH, PITCH), names)


def test_capacitor_missing_fails():
    pattern = [["cf" if name == "cs2" else name for name in row] for row in PATTERN]
    with pytest.raises(LayoutError, match="cs2 has no units in the pattern"):
        check_centroids(centroids(pattern, PITCH, PITCH), list(COUNTS))


@pytest.mark.parametrize("offset, passes", [(GRID, True), (GRID + 0.001, False)])
def test_centroid_tolerance_is_one_grid_step(offset, passes):
    found = {"cs1": (10.0, 10.0), "cs2": (10.0, 10.0 + offset), "cf": (10.0, 10.0)}
    for names in (["cs1", "cs2", "cf"], ["cf", "cs2", "cs1"]):
        if passes:
            assert check_centroids(found, names) == pytest.approx(offset)
        else:
            with pytest.raises(LayoutError, match=r"centroids of \w+ and cs2 are 0.006 um apart"):
                check_centroids(found, names)


@pytest.mark.parametrize("order", [1, -1])
def test_centroid_check_names_the_worst_pair(order):
    found = {"cs1": (10.0, 10.0), "cs2": (10.0, 10.1), "cf": (10.0, 10.3)}
    names = ["cs1", "cs2", "cf"][::order]
    with pytest.raises(LayoutError, match=r"centroids of (cs1 and cf|cf and cs1) are 0.3 um apart"):
        check_centroids(found, names)


def test_block_refuses_off_centre_pattern_before_drawing(layout):
    with pytest.raises(LayoutError, match="centroids of"):
        cap_network(layout, pattern=swapped(PATTERN, (0, 0), (0, 1)))
    assert layout.cells() == 0


def test_block_counts_and_ports(layout):
    cell, ports = cap_network(layout)
    assert ports == PORTS == ["sum", "cs_top", "cs1", "cs2", "cf", "vss"]
    assert off_grid_points(cell) == []
    found = unit_nets(cell)
    print(f"units by top and bottom net: {dict(found)}")
    assert found == {("cs_top", "cs1"): 4, ("cs_top", "cs2"): 4, ("sum", "cf"): 8, ("vss", "vss"): 20}


def test_block_top_pins_on_metal_4_at_the_top(layout):
    cell, _ = cap_network(layout)
    core = layout.cell("cap_network_array")
    pins = {text: box for text, box in pin_list(cell, "met4")}
    print(f"metal-4 pins: {pins}")
    assert set(pins) == {TOP, CS_TOP}
    assert all(abs(box.top - core.dbbox().top) < 1e-6 for box in pins.values())


def test_block_with_one_top_net(layout):
    cell, ports = cap_network(layout, tops={})
    assert ports == ["sum", "cs1", "cs2", "cf", "vss"]
    assert unit_nets(cell) == {("sum", "cs1"): 4, ("sum", "cs2"): 4, ("sum", "cf"): 8, ("vss", "vss"): 20}


def test_block_unit_below_capm_width_fails(layout):
    with pytest.raises(LayoutError, match="unit_w = 0.995 um is below the minimum of 1.0 um"):
        cap_network(layout, unit_w=0.995)


def test_network_schematic_is_drawn_not_written():
    _, make_schematic = registry()["cap_network"]
    assert make_schematic is None
    assert registry()["mim_array_2x2"][1] is not None
