"""Drawing helpers"""

import math

import klayout.db as db

from .tech import DBU, GRID, layer, snap


# Metals that carry labelled pins
METALS = ("met1", "met2", "met3", "met4")


class LayoutError(ValueError):
    """A size or shape that the kit forbids."""


def new_layout():
    """Return an empty layout on the kit's database unit."""
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def unique_cell(layout, name):
    """Create a cell, refusing a name that is already taken."""
    if layout.has_cell(name):
        raise LayoutError(f"cell {name} already exists in this layout")
    return layout.create_cell(name)


def rect(cell, name, x1, y1, x2, y2):
    """Draw a rectangle in um on a named layer."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    if box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"empty rectangle on {name}: {x1} {y1} {x2} {y2}")
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def frame(cell, name, inner, width):
    """Draw a closed square ring of one polygon around an inner DBox."""
    outer = inner.enlarged(width, width)
    region = db.Region(to_box(outer)) - db.Region(to_box(inner))
    cell.shapes(layer(cell.layout(), name)).insert(region)
    return outer


def to_box(dbox):
    """Convert a DBox in um to an integer Box."""
    return db.Box(round(dbox.left / DBU), round(dbox.bottom / DBU),
                  round(dbox.right / DBU), round(dbox.top / DBU))


def label(cell, name, text, x, y):
    """Place a text label in um on a named label layer."""
    trans = db.DTrans(db.DVector(snap(x), snap(y)))
    cell.shapes(layer(cell.layout(), name)).insert(db.DText(text, trans))


def pin(cell, metal, text, box):
    """Label a terminal on metal with a pin shape and a text at its centre."""
    rect(cell, f"{metal}_pin", box.left, box.bottom, box.right, box.top)
    label(cell, f"{metal}_label", text, box.center().x, box.center().y)


def fit(length, size, space, margin):
    """Count the cuts of one size that fit in a length with a margin at both ends."""
    usable = length - 2 * margin
    if usable < size - 1e-9:
        return 0
    return int(math.floor((usable - size) / (size + space) + 1e-9)) + 1


def cut_row(cell, name, x1, y1, x2, y2, size, space, margin_x, margin_y):
    """Fill a rectangle with a centred grid of square cuts, returning their count."""
    columns = fit(x2 - x1, size, space, margin_x)
    rows = fit(y2 - y1, size, space, margin_y)
    if columns == 0 or rows == 0:
        return 0
    pitch = size + space
    span_x = (columns - 1) * pitch + size
    span_y = (rows - 1) * pitch + size
    start_x = snap_floor((x1 + x2 - span_x) / 2)
    start_y = snap_floor((y1 + y2 - span_y) / 2)
    for column in range(columns):
        for row in range(rows):
            left = start_x + column * pitch
            bottom = start_y + row * pitch
            rect(cell, name, left, bottom, left + size, bottom + size)
    return columns * rows


def snap_floor(value):
    """Round a length in um down to the drawing grid."""
    return round(math.floor(value / GRID + 1e-9) * GRID, 6)


def cover(cell, name, margin):
    """Cover the bounding box of everything drawn in a cell with one layer."""
    box = cell.dbbox()
    rect(cell, name, box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


def check_on_grid(name, value):
    """Refuse a size that is off the drawing grid."""
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise LayoutError(f"{name} = {value} um is off the {GRID} um grid")


def check_at_least(name, value, limit, unit="um"):
    """Refuse a size below its limit, naming the parameter and the limit."""
    if value < limit - 1e-9:
        raise LayoutError(f"{name} = {value} {unit} is below the minimum of {limit} {unit}")



def pin_list(cell, metal, trans=None):
    """Return every pin of a cell on one metal as (label text, box), in a parent's frame."""
    layout = cell.layout()
    trans = trans or db.DTrans()
    boxes = [shape.dbbox() for shape in cell.shapes(layer(layout, f"{metal}_pin")).each()]
    found = []
    for shape in cell.shapes(layer(layout, f"{metal}_label")).each():
        text = shape.dtext
        for box in boxes:
            if box.contains(db.DPoint(text.x, text.y)):
                found.append((text.string, box.transformed(trans)))
    return found


def terminals(cell, trans=None):
    """Return one pin box of a cell for each label text, with its metal, in a parent's frame."""
    found = {}
    for metal in METALS:
        for text, box in pin_list(cell, metal, trans):
            found[text] = (metal, box)
    return found


def place(parent, child, x=0.0, y=0.0):
    """Place a child cell in a parent, returning the placement."""
    trans = db.DTrans(db.DVector(snap(x), snap(y)))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def export(parent, child, trans, names):
    """Label every pin of a child whose text is named as a port of the parent."""
    for metal in METALS:
        for terminal, box in pin_list(child, metal, trans):
            if terminal in names:
                pin(parent, metal, names[terminal], box)
