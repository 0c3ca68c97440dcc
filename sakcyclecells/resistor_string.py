"""Poly resistor string primitive"""

from .draw import LayoutError, check_at_least, check_on_grid, cut_row, fit, pin, rect, snap_floor, unique_cell
from .tech import RULES, snap_up
from .xschem import xhigh_resistor

CONNECTIONS = ("series", "taps")
# Gap between neighbouring bars
GAP = 0.48
# Poly head beyond the resistor marker: the contact slot and its end enclosure
HEAD = RULES["poly_res_slot_length"] + RULES["poly_res_slot_enclosure"]
# Local interconnect and metal 1 over a head, reaching into the body as the kit's contact does
HEAD_METAL = HEAD + RULES["poly_res_slot_enclosure"]


def check(unit_w, unit_l, count, connection, dummies, gap):
    """Refuse a string size that the kit forbids."""
    for name, value in (("unit_w", unit_w), ("unit_l", unit_l), ("gap", gap)):
        check_on_grid(name, value)
    check_at_least("unit_w", unit_w, RULES["xhigh_po_width"])
    check_at_least("unit_l", unit_l, RULES["xhigh_po_length"])
    check_at_least("gap", gap, RULES["poly_res_space"])
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise LayoutError(f"count = {count} is below the minimum of 1")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise LayoutError(f"dummies = {dummies} is below the minimum of 0")
    if connection not in CONNECTIONS:
        raise LayoutError(f"connection = {connection!r} is not one of {', '.join(CONNECTIONS)}")


def tap_names(count):
    """Name the junctions of a string of count units, from the p end."""
    return [f"t{index}" for index in range(1, count)]


def terminal_names(count, connection="series"):
    """List the terminals that a string brings out, dummy net aside."""
    return ["p", "m"] + (tap_names(count) if connection == "taps" else [])


def junction_at_bottom(index):
    """Tell whether junction index joins its two units at the bottom heads."""
    return index % 2 == 1


def head(cell, left, width, bottom):
    """Draw the contact slots, local interconnect, mcons and metal 1 of one head."""
    slot = RULES["poly_res_slot_width"]
    enclosure = RULES["poly_res_slot_enclosure"]
    count = fit(width, slot, RULES["poly_res_slot_space"], enclosure)
    span = count * slot + (count - 1) * RULES["poly_res_slot_space"]
    start = snap_floor(left + (width - span) / 2)
    for index in range(count):
        x = start + index * (slot + RULES["poly_res_slot_space"])
        rect(cell, "licon", x, bottom + enclosure, x + slot, bottom + enclosure + RULES["poly_res_slot_length"])
    rect(cell, "li", left, bottom, left + width, bottom + HEAD_METAL)
    cut_row(cell, "mcon", left, bottom, left + width, bottom + HEAD_METAL, RULES["mcon_size"],
            RULES["mcon_space"], RULES["met1_mcon_enclosure_one_way"], RULES["met1_mcon_enclosure_one_way"])
    return rect(cell, "met1", left, bottom, left + width, bottom + HEAD_METAL)


def resistor_string(layout, name, unit_w, unit_l, count, connection="series", dummies=1, gap=GAP,
                    dummy_net="vss"):
    """Draw count res_xhigh_po bars side by side, joined in series on metal 1.

    Junctions alternate between the bottom and top heads. The ends are the
    terminals p and m, and with connection "taps" each junction is a terminal
    t1, t2, ... from the p end. The dummies at each end have both heads on a
    metal-1 bar labelled dummy_net, which the level above ties to the ring.
    """
    check(unit_w, unit_l, count, connection, dummies, gap)
    cell = unique_cell(layout, name)
    pitch = unit_w + gap
    height = unit_l + 2 * HEAD
    top_head = height - HEAD_METAL
    units = 2 * dummies + count
    lefts = [index * pitch for index in range(units)]
    right = lefts[-1] + unit_w

    # Bars, body markers and heads
    heads = []
    for left in lefts:
        rect(cell, "poly", left, 0, left + unit_w, height)
        rect(cell, "poly_res", left, HEAD, left + unit_w, HEAD + unit_l)
        heads.append((head(cell, left, unit_w, 0), head(cell, left, unit_w, top_head)))

    # Implants over the whole array
    grow = RULES["npc_poly_res_enclosure"]
    rect(cell, "npc", -grow, -grow, right + grow, height + grow)
    grow = RULES["psdm_poly_res_enclosure"]
    rect(cell, "psdm", -grow, -grow, right + grow, height + grow)
    grow_x = max(RULES["urpm_poly_res_enclosure"], (RULES["urpm_width"] - right) / 2)
    grow_y = RULES["urpm_poly_res_enclosure"]
    rect(cell, "urpm", -snap_up(grow_x), -grow_y, right + snap_up(grow_x), height + grow_y)

    # Junctions on metal 1, alternating bottom and top
    active = heads[dummies:dummies + count]
    active_lefts = lefts[dummies:dummies + count]
    for index, tap in enumerate(tap_names(count), start=1):
        bottom = 0 if junction_at_bottom(index) else top_head
        box = rect(cell, "met1", active_lefts[index - 1], bottom, active_lefts[index] + unit_w,
                   bottom + HEAD_METAL)
        if connection == "taps":
            pin(cell, "met1", tap, box)

    # Ends: p on the first unit's top head, m on the last unit's free head
    pin(cell, "met1", "p", active[0][1])
    last_free_top = count > 1 and junction_at_bottom(count - 1)
    pin(cell, "met1", "m", active[-1][1] if last_free_top else active[-1][0])

    # Dummies: both heads on one metal-1 bar for each end
    for group in (lefts[:dummies], lefts[units - dummies:]) if dummies else ():
        box = rect(cell, "met1", group[0], 0, group[-1] + unit_w, height)
        pin(cell, "met1", dummy_net, box)
    return cell


def string_elements(prefix, unit_w, unit_l, count, connection="series", dummies=1, gap=GAP, body="vss",
                    dummy_net="vss"):
    """List the res_xhigh_po elements of a drawn string, one for each unit, dummies last."""
    check(unit_w, unit_l, count, connection, dummies, gap)
    nodes = ["p"] + tap_names(count) + ["m"]
    elements = [xhigh_resistor(f"{prefix}{index + 1}", unit_w, unit_l, nodes[index], nodes[index + 1], body)
                for index in range(count)]
    elements += [xhigh_resistor(f"{prefix}_dummy{index}", unit_w, unit_l, dummy_net, dummy_net, body)
                 for index in range(2 * dummies)]
    return elements
