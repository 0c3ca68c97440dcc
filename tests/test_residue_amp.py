"""Residue amplifier block tests"""

import klayout.db as db

from sakcyclecells.blocks.residue_amp import PORTS, residue_amp, rows
from sakcyclecells.guard_ring_rule import check_cell
from sakcyclecells.tech import LAYERS
from conftest import off_grid_points
from test_block import connectivity

# Least distance from the output's wiring to the summing node's, since the amplifier's gain
# multiplies any coupling between them
CLEARANCE = 5.0


def net_region(extractor, layers, cell, name):
    """Return every shape of a labelled net from local interconnect up to metal 4."""
    circuit = extractor.netlist().circuit_by_name(cell.name)
    net = circuit.net_by_name(name)
    assert net is not None, f"no net {name}"
    found = db.Region()
    for layer in layers.values():
        found += extractor.shapes_of_net(net, layer, True)
    return found


def test_amplifier_is_guarded_and_on_grid(layout):
    cell, ports = residue_amp(layout)
    assert ports == PORTS
    assert check_cell(layout, cell) == []
    assert off_grid_points(cell) == []
    labels = {shape.text.string for shape in cell.shapes(layout.layer(*LAYERS["met4_label"])).each()}
    assert labels == set(PORTS)


def test_output_keeps_clear_of_the_summing_node(layout):
    cell, _ = residue_amp(layout)
    extractor, layers = connectivity(cell)
    summing = net_region(extractor, layers, cell, "inn")
    output = net_region(extractor, layers, cell, "out")
    distance = summing.bbox().to_dtype(layout.dbu).bottom - output.bbox().to_dtype(layout.dbu).top
    print(f"output wiring ends {distance:.2f} um below the summing node")
    assert distance >= CLEARANCE


def test_input_pair_is_the_top_row():
    found = rows()
    assert [item.name for item in found[-1]] == ["XMIN"]
    assert found[-1][0].gate_a == "inn"
