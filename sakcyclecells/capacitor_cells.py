"""Signed-off capacitor cells"""

from .blocks.cap_network import cap_network
from .mim_array import array_elements, mim_array, ringed_array

# Sizes of the signed-off unit arrays
ARRAYS = {
    "mim_array_2x2": {"unit_w": 2.0, "unit_l": 2.0, "counts": {"a": 2, "b": 2}, "pattern": "common_centroid",
                      "gap": 2.0},
}

# Sizes of the capacitor network
NETWORKS = {
    "cap_network": {"unit_w": 4.0, "unit_l": 4.0, "gap": 2.0},
}


def array_cell(layout, name, unit_w, unit_l, counts, pattern, gap):
    """Draw a unit array in its dummy ring and p-tap ring, returning the cell and its ports."""
    core = mim_array(layout, f"{name}_array", unit_w, unit_l, counts, pattern, True, gap, "top", "vss")
    cell = ringed_array(layout, name, core, list(counts), "top", "vss")
    return cell, ["top", *counts, "vss"]


def array_schematic(name, unit_w, unit_l, counts, pattern, gap):
    """List the schematic elements of a unit-array cell."""
    return array_elements(unit_w, unit_l, counts, "top")


def catalogue():
    """Return every capacitor cell as name: (layout maker, schematic maker, sizes).

    The network is a block with a drawn schematic, so it has no schematic maker.
    """
    cells = {}
    for table, make_layout, make_schematic in ((ARRAYS, array_cell, array_schematic),
                                               (NETWORKS, cap_network, None)):
        for name, sizes in table.items():
            cells[name] = (make_layout, make_schematic, sizes)
    return cells
