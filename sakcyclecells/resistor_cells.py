"""Signed-off resistor cells"""

import klayout.db as db

from .draw import export, place, rect, unique_cell
from .guard_ring import ptap_ring
from .resistor_string import resistor_string, string_elements, terminal_names
from .tech import layer

# Clearance from a string's implant edge to the ring around it, wider than the MOS cells' 0.30 um
# so that the ring's p implant stays 0.38 um from the string's
RING_CLEARANCE = 0.50
# Width of the ring, the guard-ring primitive's default
RING_WIDTH = 0.29

# Sizes of the signed-off strings
STRINGS = {
    "rstring_8x0p69_l12": {"unit_w": 0.69, "unit_l": 12.0, "count": 8, "connection": "series", "dummies": 1},
    "rtaps_4x0p35_l6": {"unit_w": 0.35, "unit_l": 6.0, "count": 4, "connection": "taps", "dummies": 2},
}


def pin_boxes(cell, metal, text):
    """Return every pin box of a cell whose label reads text."""
    layout = cell.layout()
    labels = [shape.dtext for shape in cell.shapes(layer(layout, f"{metal}_label")).each()
              if shape.dtext.string == text]
    boxes = [shape.dbbox() for shape in cell.shapes(layer(layout, f"{metal}_pin")).each()]
    return [box for box in boxes if any(box.contains(db.DPoint(item.x, item.y)) for item in labels)]


def string_cell(layout, name, **sizes):
    """Draw a resistor string inside a p-tap ring, with its dummies tied to the ring."""
    core = resistor_string(layout, f"{name}_string", dummy_net="vss", **sizes)
    nets = terminal_names(sizes["count"], sizes.get("connection", "series"))
    top = unique_cell(layout, name)
    place(top, core)
    export(top, core, None, {net: net for net in nets})

    # Ring
    bounds = core.dbbox()
    inner = bounds.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = ptap_ring(layout, f"{name}_ptap_ring", inner, width=RING_WIDTH, net="vss")
    export(top, ring, place(top, ring), {"vss": "vss"})

    # Tie each dummy bar to the ring on metal 1
    for bar in pin_boxes(core, "met1", "vss"):
        if bar.center().x < bounds.center().x:
            rect(top, "met1", inner.left - RING_WIDTH, bar.bottom, bar.right, bar.top)
        else:
            rect(top, "met1", bar.left, bar.bottom, inner.right + RING_WIDTH, bar.top)
    return top, nets + ["vss"]


def string_schematic(name, **sizes):
    """List the schematic elements of a string cell, body and dummies on vss."""
    return string_elements("R", body="vss", dummy_net="vss", **sizes)


def catalogue():
    """Return every resistor cell as name: (layout maker, schematic maker, sizes)."""
    return {name: (string_cell, string_schematic, sizes) for name, sizes in STRINGS.items()}
