"""Guard rings"""

import klayout.db as db

from .draw import (LayoutError, check_at_least, check_on_grid, cover, export, fit, frame, pin, pin_list, place,
                   rect, snap_floor, to_box, unique_cell)
from .tech import RULES, layer, snap

# Least ring width: one contact with the diffusion enclosure on both sides
MIN_WIDTH = RULES["licon_size"] + 2 * RULES["licon_diff_enclosure_one_way"]
# Least contact pitch: the wider of the licon and mcon spacings
MIN_PITCH = RULES["mcon_size"] + RULES["mcon_space"]
# Default ring width
RING_WIDTH = 0.29
# Clearance from a core's outer edge to the ring placed around it
RING_CLEARANCE = 0.30
# Keep-out at the inner corners, so side contacts stay clear of the end bands
CORNER_MARGIN = 0.20


def check(inner, width, pitch):
    """Refuse a ring size that the kit forbids."""
    check_on_grid("width", width)
    check_on_grid("contact_pitch", pitch)
    check_at_least("width", width, MIN_WIDTH)
    check_at_least("contact_pitch", pitch, MIN_PITCH)
    for name, value in (("inner width", inner.width()), ("inner height", inner.height())):
        check_at_least(name, value, 2 * CORNER_MARGIN + RULES["licon_size"])


def contact_line(cell, start, stop, fixed, size, pitch, vertical):
    """Place contacts and mcons at one pitch along a line between two points."""
    count = fit(stop - start, size, pitch - size, 0)
    span = (count - 1) * pitch + size
    first = snap_floor((start + stop - span) / 2)
    for index in range(count):
        low = first + index * pitch
        for name in ("licon", "mcon"):
            if vertical:
                rect(cell, name, fixed - size / 2, low, fixed + size / 2, low + size)
            else:
                rect(cell, name, low, fixed - size / 2, low + size, fixed + size / 2)


def ring_body(cell, inner, width, pitch, implant):
    """Draw the tap, implant, local interconnect, metal-1 and contacts of a ring."""
    outer = frame(cell, "tap", inner, width)
    grow = RULES["implant_diff_enclosure"]
    implant_region = (db.Region(to_box(outer.enlarged(grow, grow)))
                      - db.Region(to_box(inner.enlarged(-grow, -grow))))
    cell.shapes(layer(cell.layout(), implant)).insert(implant_region)
    frame(cell, "li", inner, width)
    frame(cell, "met1", inner, width)
    size = RULES["licon_size"]
    half = width / 2
    end = RULES["licon_tap_enclosure_one_way"]
    for y in (inner.bottom - half, inner.top + half):
        contact_line(cell, outer.left + end, outer.right - end, y, size, pitch, False)
    for x in (inner.left - half, inner.right + half):
        contact_line(cell, inner.bottom + CORNER_MARGIN, inner.top - CORNER_MARGIN, x, size, pitch, True)
    return outer


def ring(layout, name, inner, width, contact_pitch, net, implant, well):
    """Draw a closed tap ring with its implant, in an n-well that covers it where well is set."""
    inner = db.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
    check(inner, width, contact_pitch)
    cell = unique_cell(layout, name)
    outer = ring_body(cell, inner, width, contact_pitch, implant)
    if well:
        grow = RULES["nwell_ntap_enclosure_hv"]
        rect(cell, "nwell", outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)
    cover(cell, "hvi", RULES["hvi_diff_enclosure"])
    pin(cell, "met1", net, db.DBox(outer.left, outer.bottom, outer.right, inner.bottom))
    return cell


def ptap_ring(layout, name, inner, width=RING_WIDTH, contact_pitch=0.36, net="vss"):
    """Draw a closed p-tap ring on the substrate around an inner box in um."""
    return ring(layout, name, inner, width, contact_pitch, net, "psdm", well=False)


def nwell_ring(layout, name, inner, width=RING_WIDTH, contact_pitch=0.36, net="vdd"):
    """Draw a closed n-tap ring in an n-well that covers the ring and its inside."""
    return ring(layout, name, inner, width, contact_pitch, net, "nsdm", well=True)


def tap_box(ring, trans=None):
    """Return the outer box of a ring's tap in um, in a parent's frame where trans is given."""
    box = db.Region(ring.begin_shapes_rec(layer(ring.layout(), "tap"))).bbox().to_dtype(ring.layout().dbu)
    return box.transformed(trans) if trans else box


def tie(cell, strap, ring, width=RING_WIDTH):
    """Carry a metal-2 strap out to both sides of a ring's tap box and drop onto its metal 1 with a via."""
    via = RULES["via1_size"]
    reach = via / 2 + RULES["met2_via1_enclosure_one_way"]
    for x in (ring.left + width / 2, ring.right - width / 2):
        y = strap.center().y
        rect(cell, "met2", min(x - reach, strap.left), strap.bottom, max(x + reach, strap.right), strap.top)
        rect(cell, "via1", x - via / 2, y - via / 2, x + via / 2, y + via / 2)


def guarded(layout, name, core, names, well_net=None, clearance=RING_CLEARANCE, substrate="vss", ties=()):
    """Place a core in a p-tap ring, first in an n-well ring where well_net is given.

    The named pins of the core become ports of the new cell, as do the rings' nets.
    Each metal-2 pin of the core named in ties is carried out to the ring of its
    net and joined to it.
    """
    top = unique_cell(layout, name)
    place(top, core)
    bounds = core.dbbox()
    export(top, core, None, names)
    rings = {}
    if well_net:
        well = nwell_ring(layout, f"{name}_nwell_ring", bounds.enlarged(clearance, clearance), net=well_net)
        export(top, well, place(top, well), {well_net: well_net})
        bounds = well.dbbox()
        rings[well_net] = tap_box(well)
    ring = ptap_ring(layout, f"{name}_ptap_ring", bounds.enlarged(clearance, clearance), net=substrate)
    export(top, ring, place(top, ring), {substrate: substrate})
    rings[substrate] = tap_box(ring)

    # Join the tied straps to their rings
    for net in ties:
        straps = [box for text, box in pin_list(core, "met2") if text == net]
        if net not in rings or not straps:
            raise LayoutError(f"{name}: no metal-2 strap of {net} and ring of that net to tie it to")
        for strap in straps:
            tie(top, strap, rings[net])
    cover(top, "hvi", 0)
    return top
