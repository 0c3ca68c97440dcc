"""Thick-oxide MOSFET primitive"""

from dataclasses import dataclass

from .draw import (LayoutError, check_at_least, check_on_grid, cover, cut_row, pin, rect,
                   unique_cell)
from .tech import DEVICES, RULES, snap

# Source and drain column length, one contact between two gates
COLUMN = 0.29
# Gap from the diffusion to the source and drain straps
STRAP_GAP = 0.30
# Gap from the source strap to the gate bar
GATE_BAR_GAP = 0.20
GATE_BAR_HEIGHT = 0.37


@dataclass(frozen=True)
class Device:
    """One transistor of a schematic, with its terminals' nets."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int


def check(device, w, l, fingers, dummies, strap_width):
    """Refuse a device name or size that the kit forbids."""
    if device not in DEVICES:
        raise LayoutError(f"device {device} is not drawn by this library; known: {', '.join(DEVICES)}")
    for name, value in (("w", w), ("l", l), ("strap_width", strap_width)):
        check_on_grid(name, value)
    check_at_least("w", w, RULES["gate_width_hv"])
    check_at_least("l", l, RULES["gate_length_hv"])
    check_at_least("strap_width", strap_width, RULES["met1_width"])
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"fingers = {fingers} is below the minimum of 1")
    if not isinstance(dummies, int) or dummies < 0:
        raise LayoutError(f"dummies = {dummies} is below the minimum of 0")


def column_roles(fingers, dummies):
    """Name each diffusion column: source, drain or dummy."""
    roles = ["dummy"] * dummies
    roles += ["source" if index % 2 == 0 else "drain" for index in range(fingers + 1)]
    roles += ["dummy"] * dummies
    return roles


def devices(name, device, w, l, fingers=1, dummies=0, drain="d", gate="g", source="s", body="b"):
    """List the transistors that a drawn MOSFET holds, dummies included."""
    check(device, w, l, fingers, dummies, RULES["met1_width"])
    model = DEVICES[device]["model"]
    found = [Device(name, model, drain, gate, source, body, snap(w * fingers), l, fingers)]
    roles = column_roles(fingers, dummies)
    for side in ("left", "right"):
        for index in range(dummies):
            # Name the diffusion that the dummy shares with the device
            if side == "left":
                inner = roles[index + 1]
            else:
                inner = roles[len(roles) - 2 - index]
            inner_net = {"source": source, "drain": drain, "dummy": source}[inner]
            found.append(Device(f"{name}_dummy_{side}{index}", model, inner_net, source, source, body,
                                w, l, 1))
    return found


def mosfet(layout, name, device="nfet_g5v0d10v5", w=2.0, l=1.0, fingers=1, dummies=0,
           strap_width=0.30):
    """Draw a thick-oxide MOSFET with fingers, end dummies and metal-1 straps.

    The diffusion runs along x from the origin. Sources strap above it, drains
    below it and gates through a poly bar above the source strap. Each dummy's
    gate and outer diffusion are tied to the source, so it stays off.
    """
    check(device, w, l, fingers, dummies, strap_width)
    polarity = DEVICES[device]["polarity"]
    cell = unique_cell(layout, name)
    roles = column_roles(fingers, dummies)
    pitch = COLUMN + l
    length = len(roles) * COLUMN + (len(roles) - 1) * l

    # Diffusion and implants
    rect(cell, "diff", 0, 0, length, w)
    implant = "nsdm" if polarity == "n" else "psdm"
    grow = RULES["implant_diff_enclosure"]
    rect(cell, implant, -grow, -grow, length + grow, w + grow)

    # Strap positions
    source_bottom = w + STRAP_GAP
    source_top = source_bottom + strap_width
    drain_top = -STRAP_GAP
    drain_bottom = drain_top - strap_width
    bar_bottom = source_top + GATE_BAR_GAP
    bar_top = bar_bottom + GATE_BAR_HEIGHT

    # Columns with contacts and metal-1
    size = RULES["licon_size"]
    for index, role in enumerate(roles):
        left = index * pitch
        right = left + COLUMN
        centre = (left + right) / 2
        count = cut_row(cell, "licon", left, 0, right, w, size, RULES["licon_space"],
                        RULES["licon_diff_enclosure_one_way"], RULES["licon_diff_enclosure_one_way"])
        if count == 0:
            raise LayoutError(f"w = {w} um leaves no room for a source or drain contact")
        li_bottom = RULES["licon_diff_enclosure_one_way"] - RULES["li_licon_enclosure_one_way"]
        li_top = w - li_bottom
        rect(cell, "li", centre - size / 2, li_bottom, centre + size / 2, li_top)
        cut_row(cell, "mcon", centre - size / 2, li_bottom, centre + size / 2, li_top,
                RULES["mcon_size"], RULES["mcon_space"], 0, RULES["li_licon_enclosure_one_way"])
        metal_half = size / 2 + RULES["met1_mcon_enclosure"]
        metal_bottom = li_bottom + RULES["li_licon_enclosure_one_way"] - RULES["met1_mcon_enclosure_one_way"]
        metal_top = w - metal_bottom
        if role == "drain":
            rect(cell, "met1", centre - metal_half, drain_bottom, centre + metal_half, metal_top)
        else:
            rect(cell, "met1", centre - metal_half, metal_bottom, centre + metal_half, source_top)

    # Gate fingers and the gate bar
    endcap = RULES["poly_endcap"]
    active = range(dummies, dummies + fingers)
    for index in active:
        left = index * pitch + COLUMN
        rect(cell, "poly", left, -endcap, left + l, bar_top)
    bar_left = dummies * pitch + COLUMN
    bar_right = (dummies + fingers - 1) * pitch + COLUMN + l
    rect(cell, "poly", bar_left, bar_bottom, bar_right, bar_top)
    cut_row(cell, "licon", bar_left, bar_bottom, bar_right, bar_top, size, RULES["licon_space"],
            RULES["li_licon_enclosure_one_way"], RULES["licon_poly_enclosure_one_way"])
    npc = RULES["npc_licon_enclosure"]
    rect(cell, "npc", bar_left - npc, bar_bottom - npc, bar_right + npc, bar_top + npc)
    li_inset = RULES["licon_poly_enclosure_one_way"]
    rect(cell, "li", bar_left, bar_bottom + li_inset, bar_right, bar_top - li_inset)
    cut_row(cell, "mcon", bar_left, bar_bottom + li_inset, bar_right, bar_top - li_inset,
            RULES["mcon_size"], RULES["mcon_space"], RULES["met1_mcon_enclosure_one_way"], 0)
    gate_metal = rect(cell, "met1", bar_left, bar_bottom + li_inset - RULES["met1_mcon_enclosure"],
                      bar_right, bar_top - li_inset + RULES["met1_mcon_enclosure"])

    # Dummy gates, contacted below the diffusion and tied to the outer column
    contact_top = -RULES["poly_contact_diff_space"]
    contact_bottom = contact_top - size
    one_way = RULES["licon_poly_enclosure_one_way"]
    for side_indices, outer in ((range(dummies), 0), (range(len(roles) - 1 - dummies, len(roles) - 1), len(roles) - 1)):
        for index in side_indices:
            left = index * pitch + COLUMN
            centre = left + l / 2
            rect(cell, "poly", left, contact_bottom - one_way, left + l, w + endcap)
            rect(cell, "licon", centre - size / 2, contact_bottom, centre + size / 2, contact_top)
            rect(cell, "npc", centre - size / 2 - npc, contact_bottom - npc, centre + size / 2 + npc,
                 contact_top + npc)
        if len(side_indices):
            outer_centre = outer * pitch + COLUMN / 2
            gates = [index * pitch + COLUMN + l / 2 for index in side_indices]
            low = min(gates + [outer_centre]) - size / 2
            high = max(gates + [outer_centre]) + size / 2
            rect(cell, "li", low, contact_bottom - one_way, high, contact_top + one_way)
            for index in range(len(roles)):
                column_centre = index * pitch + COLUMN / 2
                if roles[index] == "dummy" and low <= column_centre <= high:
                    rect(cell, "li", column_centre - size / 2, contact_bottom - one_way,
                         column_centre + size / 2, RULES["licon_diff_enclosure_one_way"])

    # Straps
    source_columns = [index for index, role in enumerate(roles) if role != "drain"]
    drain_columns = [index for index, role in enumerate(roles) if role == "drain"]
    half = size / 2 + RULES["met1_mcon_enclosure"]
    source_metal = rect(cell, "met1", source_columns[0] * pitch + COLUMN / 2 - half, source_bottom,
                        source_columns[-1] * pitch + COLUMN / 2 + half, source_top)
    drain_metal = rect(cell, "met1", drain_columns[0] * pitch + COLUMN / 2 - half, drain_bottom,
                       drain_columns[-1] * pitch + COLUMN / 2 + half, drain_top)

    # Thick oxide, tip implant and well
    if polarity == "n":
        grow = RULES["hvntm_diff_enclosure"]
        rect(cell, "hvntm", -grow, -grow, length + grow, w + grow)
    else:
        grow = RULES["nwell_pdiff_enclosure_hv"]
        rect(cell, "nwell", -grow, -grow, length + grow, w + grow)
    cover(cell, "hvi", RULES["hvi_diff_enclosure"])

    # Terminals
    pin(cell, "met1", "d", drain_metal)
    pin(cell, "met1", "g", gate_metal)
    pin(cell, "met1", "s", source_metal)
    return cell
