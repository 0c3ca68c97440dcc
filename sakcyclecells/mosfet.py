"""Thick-oxide MOSFET primitive"""

from dataclasses import dataclass

from .draw import (LayoutError, check_at_least, check_on_grid, cover, cut_row, pin, rect,
                   unique_cell)
from .tech import DEVICES, RULES, snap

# Source and drain column length, one contact between two gates
COLUMN = 0.29
# Gap from the diffusion to the first strap, and between straps
STRAP_GAP = 0.30
STRAP_SPACE = 0.30
# Gap from the last strap to the upper gate bar
GATE_BAR_GAP = 0.20
GATE_BAR_HEIGHT = 0.37
# Top of the lower gate bar, below the dummy gate contacts
LOWER_BAR_TOP = -0.80
# Metal-1 column width, wide enough to hold a via
COLUMN_METAL = RULES["via1_size"] + 2 * RULES["met1_via1_enclosure"]
# Rail that holds a dummy off unless another net is given
RAILS = {"n": "vss", "p": "vdd"}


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
    check_at_least("strap_width", strap_width, COLUMN_METAL)
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"fingers = {fingers} is below the minimum of 1")
    if not isinstance(dummies, int) or dummies < 0:
        raise LayoutError(f"dummies = {dummies} is below the minimum of 0")


def rail(device):
    """Name the rail that keeps a device's dummies off."""
    return RAILS[DEVICES[device]["polarity"]]


def row_devices(prefix, device, w, l, columns, gates, dummies, dummy_net, body, sources=()):
    """Group the fingers of a row into schematic devices, one per terminal set."""
    model = DEVICES[device]["model"]
    all_columns = [dummy_net] * dummies + list(columns) + [dummy_net] * dummies
    all_gates = [dummy_net] * dummies + list(gates) + [dummy_net] * dummies
    groups = {}
    for index, gate in enumerate(all_gates):
        left, right = all_columns[index], all_columns[index + 1]
        dummy = index < dummies or index >= dummies + len(gates)
        if right in sources and left not in sources:
            left, right = right, left
        if left in sources and right in sources and right < left:
            left, right = right, left
        key = (right, gate, left, dummy)
        groups[key] = groups.get(key, 0) + 1
    found = []
    ordered = sorted(groups.items(), key=lambda item: item[0][3])
    for index, ((drain, gate, source, dummy), count) in enumerate(ordered):
        name = f"{prefix}_dummy{index}" if dummy else (prefix if len(groups) == 1 else f"{prefix}_{index}")
        found.append(Device(name, model, drain, gate, source, body, snap(w * count), l, count))
    return found


def devices(name, device, w, l, fingers=1, dummies=0, drain="d", gate="g", source="s", body="b",
            dummy_net=None):
    """List the transistors that a drawn MOSFET holds, dummies included."""
    check(device, w, l, fingers, dummies, COLUMN_METAL)
    columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return row_devices(name, device, w, l, columns, [gate] * fingers, dummies, dummy_net or rail(device), body,
                       sources=(source,))


def finger_row(layout, name, device, w, l, columns, gates, dummies=0, dummy_net=None,
               strap_width=0.30, overhang=None):
    """Draw a row of gate fingers on one diffusion, each column and gate given its net.

    Each diffusion net is strapped on a metal-2 bar above the row, and each gate
    net on a poly bar with a metal-1 strap, the first gate net above the row and
    a second one below it. The upper gate net, where it is also a diffusion net,
    is joined to its strap. A lower gate net that is also a diffusion net, as in
    a cross-coupled pair, keeps a pin of its own on its bar for the parent to
    join. Each dummy's gate and outer diffusion go to the dummy net. Where
    overhang is given, every strap and gate strap runs the whole row and that far
    past each end, so the level above can land a via anywhere along it.
    """
    check(device, w, l, len(gates) or 1, dummies, strap_width)
    if len(columns) != len(gates) + 1 or not gates:
        raise LayoutError(f"a row of {len(gates)} gates needs {len(gates) + 1} columns, not {len(columns)}")
    if dummies and dummy_net is None:
        raise LayoutError("dummies need a dummy_net")
    gate_nets = list(dict.fromkeys(gates))
    if len(gate_nets) > 2:
        raise LayoutError(f"a row holds at most 2 gate nets, not {len(gate_nets)}")
    polarity = DEVICES[device]["polarity"]
    cell = unique_cell(layout, name)
    roles = [dummy_net] * dummies + list(columns) + [dummy_net] * dummies
    pitch = COLUMN + l
    length = len(roles) * COLUMN + (len(roles) - 1) * l
    size = RULES["licon_size"]
    one_way = RULES["licon_poly_enclosure_one_way"]
    npc = RULES["npc_licon_enclosure"]

    # Diffusion and implants
    rect(cell, "diff", 0, 0, length, w)
    implant = "nsdm" if polarity == "n" else "psdm"
    grow = RULES["implant_diff_enclosure"]
    rect(cell, implant, -grow, -grow, length + grow, w + grow)

    # Strap rows, the net that joins the upper gate last
    strap_nets = list(dict.fromkeys(roles))
    if gate_nets[0] in strap_nets:
        strap_nets.remove(gate_nets[0])
        strap_nets.append(gate_nets[0])
    strap_bottom = {net: w + STRAP_GAP + index * (strap_width + STRAP_SPACE)
                    for index, net in enumerate(strap_nets)}

    # Columns with contacts, metal-1 and a via to their strap
    via = RULES["via1_size"]
    via_reach = via / 2 + RULES["met1_via1_enclosure_one_way"]
    column_x = [index * pitch + COLUMN / 2 for index in range(len(roles))]
    for centre, net in zip(column_x, roles):
        left = centre - COLUMN / 2
        count = cut_row(cell, "licon", left, 0, left + COLUMN, w, size, RULES["licon_space"],
                        RULES["licon_diff_enclosure_one_way"], RULES["licon_diff_enclosure_one_way"])
        if count == 0:
            raise LayoutError(f"w = {w} um leaves no room for a source or drain contact")
        li_bottom = RULES["licon_diff_enclosure_one_way"] - RULES["li_licon_enclosure_one_way"]
        rect(cell, "li", centre - size / 2, li_bottom, centre + size / 2, w - li_bottom)
        cut_row(cell, "mcon", centre - size / 2, li_bottom, centre + size / 2, w - li_bottom,
                RULES["mcon_size"], RULES["mcon_space"], 0, RULES["li_licon_enclosure_one_way"])
        via_centre = strap_bottom[net] + strap_width / 2
        rect(cell, "met1", centre - COLUMN_METAL / 2, 0, centre + COLUMN_METAL / 2, via_centre + via_reach)
        rect(cell, "via1", centre - via / 2, via_centre - via / 2, centre + via / 2, via_centre + via / 2)

    # Metal-2 straps
    straps = {}
    half = COLUMN_METAL / 2
    for net in strap_nets:
        xs = [x for x, role in zip(column_x, roles) if role == net]
        left, right = xs[0] - via_reach, xs[-1] + via_reach
        if overhang is not None:
            left, right = min(left, -overhang), max(right, length + overhang)
        straps[net] = rect(cell, "met2", left, strap_bottom[net], right, strap_bottom[net] + strap_width)

    # Gate fingers and bars
    gate_x = [index * pitch + COLUMN for index in range(len(roles) - 1)]
    endcap = RULES["poly_endcap"]
    upper_bottom = w + STRAP_GAP + len(strap_nets) * (strap_width + STRAP_SPACE) - STRAP_SPACE + GATE_BAR_GAP
    bars = {gate_nets[0]: (upper_bottom, upper_bottom + GATE_BAR_HEIGHT)}
    if len(gate_nets) > 1:
        bars[gate_nets[1]] = (LOWER_BAR_TOP - GATE_BAR_HEIGHT, LOWER_BAR_TOP)
    gate_metal = {}
    for net, (bottom, top) in bars.items():
        xs = [gate_x[dummies + index] for index, gate in enumerate(gates) if gate == net]
        for x in xs:
            if bottom > 0:
                rect(cell, "poly", x, -endcap, x + l, top)
            else:
                rect(cell, "poly", x, bottom, x + l, w + endcap)
        bar_left, bar_right = xs[0], xs[-1] + l
        rect(cell, "poly", bar_left, bottom, bar_right, top)
        cut_row(cell, "licon", bar_left, bottom, bar_right, top, size, RULES["licon_space"],
                RULES["li_licon_enclosure_one_way"], one_way)
        rect(cell, "npc", bar_left - npc, bottom - npc, bar_right + npc, top + npc)
        rect(cell, "li", bar_left, bottom + one_way, bar_right, top - one_way)
        cut_row(cell, "mcon", bar_left, bottom + one_way, bar_right, top - one_way,
                RULES["mcon_size"], RULES["mcon_space"], RULES["met1_mcon_enclosure_one_way"], 0)
        metal_left, metal_right = bar_left, bar_right
        if overhang is not None:
            metal_left, metal_right = min(bar_left, -overhang), max(bar_right, length + overhang)
        gate_metal[net] = rect(cell, "met1", metal_left, bottom + one_way - RULES["met1_mcon_enclosure"],
                               metal_right, top - one_way + RULES["met1_mcon_enclosure"])

    # Join a gate that is also a diffusion net to its strap
    if gate_nets[0] in straps:
        net = gate_nets[0]
        x = gate_x[dummies + gates.index(net)] + l / 2
        strap = straps[net]
        metal = gate_metal[net]
        via_y = metal.center().y
        rect(cell, "met2", x - half, strap.bottom, x + half, via_y + via_reach)
        rect(cell, "via1", x - via / 2, via_y - via / 2, x + via / 2, via_y + via / 2)
        if x - half < strap.left or x + half > strap.right:
            rect(cell, "met2", min(x - half, strap.left), strap.bottom, max(x + half, strap.right), strap.top)

    # Dummy gates, contacted below the diffusion and tied to the dummy columns
    contact_top = -RULES["poly_contact_diff_space"]
    contact_bottom = contact_top - size
    last = len(roles) - 1
    for side in (range(dummies), range(last - dummies, last)):
        if not len(side):
            continue
        for index in side:
            centre = gate_x[index] + l / 2
            rect(cell, "poly", gate_x[index], contact_bottom - one_way, gate_x[index] + l, w + endcap)
            rect(cell, "licon", centre - size / 2, contact_bottom, centre + size / 2, contact_top)
            rect(cell, "npc", centre - size / 2 - npc, contact_bottom - npc, centre + size / 2 + npc,
                 contact_top + npc)
        outer = [0] if side[0] == 0 else [last]
        dummy_columns = [index for index in range(len(roles))
                         if (index < dummies if side[0] == 0 else index > last - dummies)]
        xs = [gate_x[index] + l / 2 for index in side] + [column_x[index] for index in dummy_columns + outer]
        rect(cell, "li", min(xs) - size / 2, contact_bottom - one_way, max(xs) + size / 2,
             contact_top + one_way)
        for index in set(dummy_columns + outer):
            rect(cell, "li", column_x[index] - size / 2, contact_bottom - one_way, column_x[index] + size / 2,
                 RULES["licon_diff_enclosure_one_way"])

    # Thick oxide, tip implant and well
    if polarity == "n":
        grow = RULES["hvntm_diff_enclosure"]
        rect(cell, "hvntm", -grow, -grow, length + grow, w + grow)
    else:
        grow = RULES["nwell_pdiff_enclosure_hv"]
        rect(cell, "nwell", -grow, -grow, length + grow, w + grow)
    cover(cell, "hvi", RULES["hvi_diff_enclosure"])

    # Terminals
    for net, box in straps.items():
        pin(cell, "met2", net, box)
    for net, box in gate_metal.items():
        if net not in straps or net != gate_nets[0]:
            pin(cell, "met1", net, box)
    return cell


def mosfet(layout, name, device="nfet_g5v0d10v5", w=2.0, l=1.0, fingers=1, dummies=0,
           strap_width=0.30, dummy_net=None):
    """Draw a thick-oxide MOSFET with fingers and end dummies, terminals d, g and s.

    Sources and drains are strapped on metal 2 above the diffusion and the gates
    on metal 1 above the straps. Each dummy's gate and outer diffusion go to
    dummy_net, by default the rail (vss for an NMOS, vdd for a PMOS), so the
    dummy stays off and adds no capacitance to a source that carries a signal.
    Pass the source's name where the source is itself the rail.
    """
    check(device, w, l, fingers, dummies, strap_width)
    columns = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    return finger_row(layout, name, device, w, l, columns, ["g"] * fingers, dummies, dummy_net or rail(device),
                      strap_width)
