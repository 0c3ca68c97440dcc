"""Signed-off resistor cells"""

from .draw import pin_list, rect
from .guard_ring import RING_WIDTH, guarded
from .resistor_string import resistor_string, string_elements, terminal_names

# Clearance from a string's implant edge to the ring around it, wider than the MOS cells' 0.30 um
# so that the ring's p implant stays 0.38 um from the string's
RING_CLEARANCE = 0.50

# Sizes of the signed-off strings
STRINGS = {
    "rstring_8x0p69_l12": {"unit_w": 0.69, "unit_l": 12.0, "count": 8, "connection": "series", "dummies": 1},
    "rtaps_4x0p35_l6": {"unit_w": 0.35, "unit_l": 6.0, "count": 4, "connection": "taps", "dummies": 2},
}


def string_cell(layout, name, **sizes):
    """Draw a resistor string inside a p-tap ring, with its dummies tied to the ring."""
    core = resistor_string(layout, f"{name}_string", dummy_net="vss", **sizes)
    nets = terminal_names(sizes["count"], sizes.get("connection", "series"))
    top = guarded(layout, name, core, {net: net for net in nets}, clearance=RING_CLEARANCE)
    bounds = core.dbbox()
    inner = bounds.enlarged(RING_CLEARANCE, RING_CLEARANCE)

    # Tie each dummy bar to the ring on metal 1
    for bar in [box for text, box in pin_list(core, "met1") if text == "vss"]:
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
