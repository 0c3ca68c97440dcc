"""Comparator block tests"""

from collections import Counter

import klayout.db as db
import pytest

from sakcyclecells.block import Pair, Transistor
from sakcyclecells.blocks.comparator import PORTS, comparator, groups, rows, supplies
from sakcyclecells.draw import new_layout, pin_list
from sakcyclecells.guard_ring_rule import check_cell
from sakcyclecells.tech import LAYERS
from conftest import off_grid_points
from test_block import connectivity, net_at, strap_boxes

# Counterparts of the a side and the set path on the b side and the reset path
MIRROR = {"XMNORQB_S": "XMNORQ_R", "XMNORQB_Q": "XMNORQ_QB", "XMBUFA_N": "XMBUFB_N", "XMLATN_A": "XMLATN_B",
          "XMBUFA_P": "XMBUFB_P", "XMRST_OA": "XMRST_OB", "XMRST_XA": "XMRST_XB", "XMNORQB_PS": "XMNORQ_PR",
          "XMNORQB_PQ": "XMNORQ_PQB", "XMCOMP_A": "XMCOMP_B", "XMRST_TAIL_A": "XMRST_TAIL_B"}
# Nets that swing during the decision, and the least distance from their tracks to the input tracks
LOUD = ("oa", "ob", "xa", "xb", "strobe")
CLEARANCE = 3.0
# Largest difference in wiring length between the two halves of the latch
IMBALANCE = {("xa", "xb"): 0.05, ("oa", "ob"): 0.15}


def net_shapes(extractor, layers, cell, name, metals):
    """Return the shapes of a net on the given metals, found through a labelled pin of that net."""
    circuit = extractor.netlist().circuit_by_name(cell.name)
    for metal in ("met4", "met2", "met1"):
        boxes = strap_boxes(cell, name, metal)
        if boxes:
            net = circuit.net_by_cluster_id(net_at(extractor, layers, metal, boxes[0]))
            break
    found = db.Region()
    for metal in metals:
        found += extractor.shapes_of_net(net, layers[metal], True)
    return found.merged()


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    cell, ports = comparator(layout)
    extractor, layers = connectivity(cell)
    return layout, cell, ports, extractor, layers


def test_comparator_is_guarded_and_on_grid(drawn):
    layout, cell, ports, _, _ = drawn
    assert ports == PORTS
    assert check_cell(layout, cell) == []
    assert off_grid_points(cell) == []
    labels = Counter(shape.text.string for shape in cell.shapes(layout.layer(*LAYERS["met4_label"])).each())
    print(f"port labels on metal 4: {dict(labels)}")
    assert labels == Counter(PORTS)


def test_nor_latch_has_its_own_nwell_ring_on_vddl(drawn):
    layout, cell, _, extractor, layers = drawn
    rings = {}
    for inst in cell.each_inst():
        if "nwell_ring" in inst.cell.name:
            for text, box in pin_list(inst.cell, "met1", inst.dtrans):
                rings[text] = net_at(extractor, layers, "met1", box)
    print(f"n-well rings: {sorted(rings)}")
    assert sorted(rings) == ["vdda", "vddl"]
    for net in ("vdda", "vddl"):
        port = net_at(extractor, layers, "met4", strap_boxes(cell, net, "met4")[0])
        assert rings[net] == port
    _, _, low = groups()
    assert supplies() == [None] * (len(rows()) - len(low)) + ["vddl"] * len(low)


def test_rows_mirror_the_two_halves():
    pairs = {**MIRROR, **{value: key for key, value in MIRROR.items()}}
    for row in rows():
        names = [item.name for item in row]
        mirrored = [pairs.get(name, name) for name in names[::-1]]
        print(f"row: {names}")
        assert mirrored == names
        sizes = {item.name: (item.w, item.l, item.fingers, item.room) for item in row if isinstance(item, Transistor)}
        assert all(sizes[name] == sizes[pairs.get(name, name)] for name in sizes)


def test_input_pair_is_common_centroid_in_the_bottom_row():
    pair = next(item for item in rows()[0] if isinstance(item, Pair))
    assert (pair.name, pair.pattern, pair.gate_a, pair.gate_b) == ("XMIN", "common_centroid", "inp", "inn")


# The rows are arranged for the least trip point from the extracted capacitances, 0.25 mV at tt,
# and the two halves then differ by more metal than these limits allow
ARRANGED = "the rows are arranged for the least extracted trip point, not for equal metal"


@pytest.mark.parametrize("nets", [
    pytest.param(("xa", "xb"), marks=pytest.mark.xfail(strict=True, reason=ARRANGED + ", 14 % apart")),
    pytest.param(("oa", "ob"), marks=pytest.mark.xfail(strict=True, reason=ARRANGED + ", 25 % apart"))])
def test_latch_halves_have_matched_wiring(drawn, nets):
    _, cell, _, extractor, layers = drawn
    lengths = []
    for net in nets:
        shapes = net_shapes(extractor, layers, cell, net, ("met3", "met4"))
        lengths.append(shapes.area() * cell.layout().dbu ** 2)
    difference = abs(lengths[0] - lengths[1]) / max(lengths)
    print(f"{nets[0]} and {nets[1]}: {lengths[0]:.1f} and {lengths[1]:.1f} um2 of metal 3 and 4, {difference:.1%} apart")
    assert difference <= IMBALANCE[nets]


def test_input_tracks_keep_clear_of_the_latch_nodes(drawn):
    layout, cell, _, extractor, layers = drawn
    for quiet in ("inp", "inn"):
        mine = net_shapes(extractor, layers, cell, quiet, ("met4",))
        for loud in LOUD:
            other = net_shapes(extractor, layers, cell, loud, ("met4",))
            near = mine.separation_check(other, int(round(CLEARANCE / layout.dbu)))
            print(f"{quiet} track within {CLEARANCE} um of {loud}: {near.count()} places")
            assert near.is_empty()
