"""Block assembly and channel routing"""

from dataclasses import dataclass

import klayout.db as db

from .draw import LayoutError, cover, pin, pin_list, rect, snap_floor, unique_cell
from .guard_ring import RING_WIDTH, nwell_ring, ptap_ring
from .mosfet import COLUMN, DEVICES, finger_row
from .resistor_string import resistor_string
from .route import LINK_PITCH, MET3_WIDTH, via_stack
from .tech import RULES, snap, snap_up

# Gaps between the items of a row
ITEM_GAP = 1.0
# Clearance from the rows to the rings, wide enough for a resistor's p implant
RING_CLEARANCE = 0.5
# Metal-4 tracks of a channel
TRACK_WIDTH = 0.40
TRACK_PITCH = 0.80
# Room between a channel's outer tracks and the rows on either side
CHANNEL_MARGIN = 1.0
# Room below the PMOS rows for the n-well ring and its clearances
WELL_GAP = 3.0
# Step of the search for a free vertical
SEARCH_STEP = 0.05

VIA2 = RULES["via2_size"]
VIA3 = RULES["via3_size"]
# Reach of metal 3 past a via-2 or via-3 centre along a vertical
VIA2_REACH = VIA2 / 2 + RULES["met3_via2_enclosure_one_way"]
VIA3_REACH = VIA3 / 2 + RULES["met3_via3_enclosure_one_way"]
PAD_HALF = max(VIA2_REACH, VIA3_REACH)
# Reach of a track past its last via
TRACK_REACH = VIA3 / 2 + RULES["met4_via3_enclosure"]


@dataclass(frozen=True)
class Transistor:
    """One transistor of a block: fingers of one width and length, with its nets."""
    name: str
    device: str
    w: float
    l: float
    fingers: int
    drain: str
    gate: str
    source: str
    dummies: int = 0


@dataclass(frozen=True)
class Resistor:
    """One res_xhigh_po string of a block, its units in series from plus to minus."""
    name: str
    unit_w: float
    unit_l: float
    count: int
    plus: str
    minus: str
    dummies: int = 1


@dataclass
class Pin:
    """A terminal in the block's frame, with the channel it drops to."""
    net: str
    metal: str
    box: db.DBox
    channel: int = 0


def polarity(item):
    """Return n or p for a transistor and n for a resistor, which sits on the substrate."""
    if isinstance(item, Resistor):
        return "n"
    if item.device not in DEVICES:
        raise LayoutError(f"{item.name}: device {item.device} is not drawn by this library")
    return DEVICES[item.device]["polarity"]


def draw_item(layout, prefix, item, rails):
    """Draw one transistor or resistor string, its terminals labelled with the block's nets.

    A transistor's straps run the whole row and past its ends, so that every
    terminal has room for its vertical.
    """
    name = f"{prefix}_{item.name}"
    if isinstance(item, Resistor):
        cell = resistor_string(layout, name, item.unit_w, item.unit_l, item.count, "series", item.dummies,
                               dummy_net=rails["n"])
        return cell, {"p": item.plus, "m": item.minus}
    columns = [item.source if index % 2 == 0 else item.drain for index in range(item.fingers + 1)]
    rail = rails[polarity(item)]
    terminals = len({item.source, item.drain, item.gate} | ({rail} if item.dummies else set()))
    length = (item.fingers + 2 * item.dummies + 1) * COLUMN + (item.fingers + 2 * item.dummies) * item.l
    overhang = snap_up(max(0.0, (terminals * LINK_PITCH - length) / 2))
    cell = finger_row(layout, name, item.device, item.w, item.l, columns, [item.gate] * item.fingers,
                      item.dummies, rail if item.dummies else None, overhang=overhang)
    return cell, {}


def item_pins(cell, trans, names):
    """List the pins of a placed item, renamed where names maps them."""
    return [Pin(names.get(text, text), metal, box)
            for metal in ("met1", "met2") for text, box in pin_list(cell, metal, trans)]


def arrange(row, cells, bottom):
    """Return each item's cell and placement along a row from x = 0, and the row's bounds."""
    placed = []
    bounds = db.DBox()
    x = 0.0
    for item in row:
        cell, names = cells[item.name]
        box = cell.dbbox()
        trans = db.DTrans(db.DVector(snap(x - box.left), snap(bottom - box.bottom)))
        placed.append((cell, trans, names))
        bounds += box.transformed(trans)
        x += box.width() + ITEM_GAP
    return placed, bounds


def left_edge(spans):
    """Give each net a track, letting nets whose spans lie apart share one, returning net: index."""
    ends = []
    found = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + TRACK_PITCH <= left:
                ends[index] = right
                found[net] = index
                break
        else:
            ends.append(right)
            found[net] = len(ends) - 1
    return found


def check_nets(pins, ports):
    """Refuse a net with a single pin that is no port, and a port with no pin."""
    counts = {}
    for item in pins:
        counts[item.net] = counts.get(item.net, 0) + 1
    lonely = sorted(net for net, count in counts.items() if count < 2 and net not in ports)
    if lonely:
        raise LayoutError(f"nets with one pin and no port: {', '.join(lonely)}")
    missing = sorted(set(ports) - set(counts))
    if missing:
        raise LayoutError(f"ports with no pin: {', '.join(missing)}")


def choose_channels(pins, row, rows, heights):
    """Send each pin of a row to the channel above it or below it, whichever is nearer."""
    for item in pins:
        below, above = row - 1, row
        if below < 0 or (above < rows - 1 and item.box.center().y - heights[0] > heights[1] / 2):
            item.channel = above
        else:
            item.channel = below


def free_x(item, low_y, high_y, taken):
    """Pick the free x nearest the pin's centre for a vertical from low_y to high_y."""
    low, high = snap_up(item.box.left + VIA2 / 2), round(item.box.right - VIA2 / 2, 6)
    if low > high:
        raise LayoutError(f"pin of {item.net} at {item.box} is too narrow for a via")
    centre = snap(item.box.center().x)
    steps = int((high - low) / SEARCH_STEP) + 1
    beside = {value for other, _, _ in taken for value in (snap_up(other + LINK_PITCH), snap_floor(other - LINK_PITCH))}
    candidates = sorted({min(snap(low + index * SEARCH_STEP), high) for index in range(steps)} | {high, centre}
                        | {x for x in beside if low <= x <= high}, key=lambda x: (abs(x - centre), x))
    for x in candidates:
        if all(abs(x - other) >= LINK_PITCH - 1e-9
               or high_y + 2 * PAD_HALF + RULES["met3_space"] <= bottom
               or top + 2 * PAD_HALF + RULES["met3_space"] <= low_y
               for other, bottom, top in taken):
            return x
    raise LayoutError(f"no room for a vertical from the pin of {item.net} at {item.box}")


def vertical(top, x, low_y, high_y, low_reach, high_reach):
    """Draw a metal-3 vertical between two heights, reaching past each via it ends on."""
    rect(top, "met3", x - MET3_WIDTH / 2, low_y - low_reach, x + MET3_WIDTH / 2, high_y + high_reach)


def via3(top, x, y):
    """Draw a via 3 centred on a point."""
    rect(top, "via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)


def route(top, pins, ports, track_y, trunk_x):
    """Join each pin through a metal-3 vertical to its net's metal-4 track, and tracks through trunks.

    track_y gives the height of each (channel, net) track, and trunk_x the x of
    the trunk that joins the tracks of a net found in several channels.
    """
    taken = []
    ends = {}

    # Drop a vertical from each pin, the narrowest pins first
    for item in sorted(pins, key=lambda item: (item.box.width(), item.box.left, item.box.bottom)):
        y = track_y[item.channel, item.net]
        pin_y = item.box.center().y
        low_y, high_y = min(pin_y, y), max(pin_y, y)
        x = free_x(item, low_y, high_y, taken)
        taken.append((x, low_y, high_y))
        via_stack(top, x, pin_y, item.metal)
        if pin_y < y:
            vertical(top, x, low_y, high_y, VIA2_REACH, VIA3_REACH)
        else:
            vertical(top, x, low_y, high_y, VIA3_REACH, VIA2_REACH)
        via3(top, x, y)
        key = (item.channel, item.net)
        left, right = ends.get(key, (x, x))
        ends[key] = (min(left, x), max(right, x))

    # Join the tracks of a net in several channels through its trunk
    for net, x in trunk_x.items():
        heights = sorted(y for (channel, name), y in track_y.items() if name == net)
        vertical(top, x, heights[0], heights[-1], VIA3_REACH, VIA3_REACH)
        for y in heights:
            via3(top, x, y)
        for (channel, name) in track_y:
            if name == net:
                left, right = ends.get((channel, name), (x, x))
                ends[channel, name] = (min(left, x), max(right, x))

    # Draw the tracks, labelling each port once
    labelled = set()
    for (channel, net), (left, right) in sorted(ends.items()):
        y = track_y[channel, net]
        box = rect(top, "met4", left - TRACK_REACH, y - TRACK_WIDTH / 2, right + TRACK_REACH, y + TRACK_WIDTH / 2)
        if net in ports and net not in labelled:
            pin(top, "met4", net, box)
            labelled.add(net)


def block(layout, name, rows, ports, supply="vdda", ground="vss"):
    """Draw a block of transistors and resistor strings in rows, with a routing channel between rows.

    Give rows from the bottom up. NMOS transistors and resistors sit on the
    substrate in the lower rows, and PMOS transistors in the upper rows, which
    share one n-well ring on the supply. Each pin drops a metal-3 vertical to a
    metal-4 track in the channel next to its row, nets that lie apart share a
    track, and a net found in several channels joins its tracks through a
    metal-3 trunk left of the rows. The whole block sits in a p-tap ring on
    ground, and the ports are labelled on their tracks. Returns the cell and its
    ports.
    """
    rails = {"n": ground, "p": supply}
    items = [item for row in rows for item in row]
    names = [item.name for item in items]
    repeated = sorted({item for item in names if names.count(item) > 1})
    if repeated:
        raise LayoutError(f"items named twice: {', '.join(repeated)}")
    kinds = []
    for row in rows:
        found = {polarity(item) for item in row}
        if len(found) != 1:
            raise LayoutError(f"row of {', '.join(item.name for item in row)} mixes NMOS and PMOS")
        kinds.append(found.pop())
    if "".join(kinds) != "n" * kinds.count("n") + "p" * kinds.count("p"):
        raise LayoutError("PMOS rows must lie above every NMOS row")
    top = unique_cell(layout, name)
    cells = {item.name: draw_item(layout, name, item, rails) for item in items}

    # Send every pin to a channel, a single row to the channel above it
    arranged = [arrange(row, cells, 0.0) for row in rows]
    count = max(1, len(rows) - 1)
    pins = []
    for index, (placed, bounds) in enumerate(arranged):
        found = [item for cell, trans, names in placed for item in item_pins(cell, trans, names)]
        choose_channels(found, index, len(rows) if len(rows) > 1 else 2, (bounds.bottom, bounds.height()))
        pins.append(found)
    width = max(bounds.right for _, bounds in arranged)

    # Give the rings' pins the channels next to them and the whole width
    well_channel = kinds.index("p") - 1 if "p" in kinds and "n" in kinds else 0
    ring_pins = [Pin(ground, "met1", db.DBox(0, 0, width, 1), 0)]
    if "p" in kinds:
        ring_pins.append(Pin(supply, "met1", db.DBox(0, 0, width, 1), max(well_channel, 0)))
    check_nets([item for found in pins for item in found] + ring_pins, ports)

    # Trunks left of the rows for nets in several channels, and the tracks of each channel
    channels = {}
    for item in [item for found in pins for item in found] + ring_pins:
        channels.setdefault(item.net, set()).add(item.channel)
    trunk_nets = sorted(net for net, found in channels.items() if len(found) > 1)
    trunk_x = {net: snap(-RING_CLEARANCE - 1.0 - index * LINK_PITCH) for index, net in enumerate(trunk_nets)}
    tracks = {}
    for channel in range(count):
        spans = {}
        for item in [item for found in pins for item in found] + ring_pins:
            if item.channel == channel:
                left, right = spans.get(item.net, (item.box.left, item.box.right))
                spans[item.net] = (min(left, item.box.left), max(right, item.box.right))
        for net in spans:
            if net in trunk_x:
                spans[net] = (trunk_x[net], spans[net][1])
        tracks[channel] = left_edge(spans)

    # Stack the rows and channels from the bottom up
    top_left = min(trunk_x.values(), default=0.0) - LINK_PITCH
    y = 0.0
    placed_rows = []
    track_y = {}
    for index, (row, kind) in enumerate(zip(rows, kinds)):
        if index and kind == "p" and kinds[index - 1] == "n":
            y += WELL_GAP
        placed, bounds = arrange(row, cells, y)
        placed_rows.append((placed, bounds))
        y = bounds.top
        if index < count:
            used = tracks[index]
            for net, track in used.items():
                track_y[index, net] = snap(y + CHANNEL_MARGIN + TRACK_WIDTH / 2 + track * TRACK_PITCH)
            y += 2 * CHANNEL_MARGIN + (max(used.values(), default=-1) + 1) * TRACK_PITCH

    # Place the items and read their pins again where they now lie
    pins = []
    for index, (placed, bounds) in enumerate(placed_rows):
        for cell, trans, _ in placed:
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
        found = [item for cell, trans, names in placed for item in item_pins(cell, trans, names)]
        choose_channels(found, index, len(rows) if len(rows) > 1 else 2, (bounds.bottom, bounds.height()))
        pins += found

    # Rings: the n-well ring around the PMOS rows, the p-tap ring around everything
    everything = db.DBox(top_left, 0.0, width, y)
    for placed, bounds in placed_rows:
        everything += bounds
    if "p" in kinds:
        well_rows = db.DBox()
        for (placed, bounds), kind in zip(placed_rows, kinds):
            if kind == "p":
                well_rows += bounds
        inner = db.DBox(top_left, well_rows.bottom, width, well_rows.top).enlarged(RING_CLEARANCE, RING_CLEARANCE)
        well = nwell_ring(layout, f"{name}_nwell_ring", inner, net=supply)
        top.insert(db.DCellInstArray(well.cell_index(), db.DTrans()))
        pins += [Pin(net, metal, box, max(well_channel, 0)) for net, metal, box in
                 ((item.net, item.metal, item.box) for item in item_pins(well, db.DTrans(), {}))]
        everything += well.dbbox()
    ring = ptap_ring(layout, f"{name}_ptap_ring", everything.enlarged(RING_CLEARANCE, RING_CLEARANCE), net=ground)
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    pins += [Pin(item.net, item.metal, item.box, 0) for item in item_pins(ring, db.DTrans(), {})]

    # Route every net
    route(top, pins, set(ports), track_y, trunk_x)
    cover(top, "hvi", 0)
    return top, list(ports)
