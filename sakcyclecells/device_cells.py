"""Signed-off transistor cells"""

import klayout.db as db

from .draw import cover, pin, unique_cell
from .guard_ring import nwell_ring, ptap_ring
from .mosfet import devices, mosfet
from .tech import layer

# Clearance from a device's thick-oxide edge to the ring inside it
RING_CLEARANCE = 0.30

# Sizes of the signed-off transistor cells
SIZES = {
    "nmos_4x2_l1": {"device": "nfet_g5v0d10v5", "w": 2.0, "l": 1.0, "fingers": 4, "dummies": 1},
    "pmos_4x2_l1": {"device": "pfet_g5v0d10v5", "w": 2.0, "l": 1.0, "fingers": 4, "dummies": 1},
    "nmos_1x1_lmin": {"device": "nfet_g5v0d10v5", "w": 1.0, "l": 0.5, "fingers": 1, "dummies": 0},
}


def terminals(cell):
    """Return the pin boxes of a cell by their label text, with their metal."""
    layout = cell.layout()
    found = {}
    for metal in ("met1", "met2", "met3"):
        pins = [shape.dbbox() for shape in cell.shapes(layer(layout, f"{metal}_pin")).each()]
        for shape in cell.shapes(layer(layout, f"{metal}_label")).each():
            text = shape.dtext
            for box in pins:
                if box.contains(db.DPoint(text.x, text.y)):
                    found[text.string] = (metal, box)
    return found


def export(top, child, trans, names):
    """Label a child's terminals as ports of the top cell."""
    for terminal, (metal, box) in terminals(child).items():
        if terminal in names:
            pin(top, metal, names[terminal], box.transformed(trans))


def ring_around(layout, name, kind, box, net):
    """Place a guard ring around a box in the top cell's coordinates."""
    inner = box.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    maker = ptap_ring if kind == "ptap" else nwell_ring
    return maker(layout, name, inner, net=net)


def transistor_cell(layout, name, device, w, l, fingers, dummies):
    """Draw one transistor inside its guard rings, returning the cell and its ports."""
    top = unique_cell(layout, name)
    core = mosfet(layout, f"{name}_device", device, w, l, fingers, dummies)
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    bounds = core.dbbox()
    if device.startswith("p"):
        well = ring_around(layout, f"{name}_nwell_ring", "nwell", bounds, "nw")
        top.insert(db.DCellInstArray(well.cell_index(), db.DTrans()))
        export(top, well, db.DTrans(), {"nw": "nw"})
        bounds = well.dbbox()
        ports = ["d", "g", "s", "nw", "vss"]
    else:
        ports = ["d", "g", "s", "vss"]
    ring = ring_around(layout, f"{name}_ptap_ring", "ptap", bounds, "vss")
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    export(top, core, db.DTrans(), {"d": "d", "g": "g", "s": "s"})
    export(top, ring, db.DTrans(), {"vss": "vss"})
    cover(top, "hvi", 0)
    return top, ports


def transistor_schematic(name, device, w, l, fingers, dummies):
    """List the schematic devices of a transistor cell."""
    body = "nw" if device.startswith("p") else "vss"
    return devices("M1", device, w, l, fingers, dummies, body=body)
