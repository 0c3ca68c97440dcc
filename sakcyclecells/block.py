"""Block assembly and routing over the rows"""

from dataclasses import dataclass

import klayout.db as db

from .cascode_mirror import cascode_mirror
from .draw import LayoutError, cover, cut_row, pin, pin_list, rect, snap_floor, unique_cell
from .guard_ring import RING_WIDTH, nwell_ring, ptap_ring, tap_box
from .matched_pair import matched_pair
from .mosfet import COLUMN, DEVICES, finger_row
from .resistor_string import resistor_string
from .route import LINK_PITCH, MET3_WIDTH, via_stack
from .tech import RULES, layer, snap, snap_up

# Gaps between the items of a row and between rows, the latter holding a tap strip
ITEM_GAP = 1.0
ROW_GAP = 1.2
STRIP_WIDTH = 0.29
# Inset of a strip's ends from the rows, so that its implant keeps its distance from the ring's
STRIP_INSET = 0.2
# Contact pitch of the block's rings and strips. Taps carry no current, and every contact
# and every length of local interconnect between contacts adds nodes to the RC netlist,
# which slows every bench, so the contacts are far sparser than the least pitch.
TAP_PITCH = 8.0
# Half length of a strip's contact pad
STRIP_PAD = 0.25
# Clearance from the rows to the rings, wide enough for a resistor's p implant
RING_CLEARANCE = 0.5
# Metal-4 tracks
TRACK_WIDTH = 0.40
TRACK_PITCH = 0.80
# Room below the PMOS rows for the n-well ring and its clearances
WELL_GAP = 3.0
# Gap between the PMOS rows of two supplies, holding both n-well rings and the spacing of their wells
SUPPLY_GAP = snap_up(2 * (RING_CLEARANCE + RING_WIDTH + RULES["nwell_ntap_enclosure_hv"]) + RULES["nwell_space_hv"])
# Step of the search for a free vertical or track
SEARCH_STEP = 0.05
# Least length of a vertical, for the metal-3 area rule
VERTICAL_LENGTH = 0.80

VIA2 = RULES["via2_size"]
VIA3 = RULES["via3_size"]
# Reach of metal 3 past a via-2 or via-3 centre along a vertical
VIA2_REACH = VIA2 / 2 + RULES["met3_via2_enclosure_one_way"]
VIA3_REACH = VIA3 / 2 + RULES["met3_via3_enclosure_one_way"]
# Reach of a track past its last via, and the least length of a track, for the metal-4 area rule
TRACK_REACH = VIA3 / 2 + RULES["met4_via3_enclosure"]
TRACK_LENGTH = snap_up(RULES["met4_area"] / TRACK_WIDTH)


@dataclass(frozen=True)
class Transistor:
    """One transistor of a block: fingers of one width and length, with its nets.

    room counts the metal-3 verticals of other items that its straps leave
    space for besides its own, where wiring crosses a short row.
    """
    name: str
    device: str
    w: float
    l: float
    fingers: int
    drain: str
    gate: str
    source: str
    dummies: int = 0
    room: int = 0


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


@dataclass(frozen=True)
class Pair:
    """A matched pair of a block from the matched-pair primitive, sharing its source."""
    name: str
    device: str
    w: float
    l: float
    fingers_a: int
    fingers_b: int
    source: str
    drain_a: str
    drain_b: str
    gate_a: str
    gate_b: str
    pattern: str = "common_centroid"
    dummies: int = 1


@dataclass(frozen=True)
class Mirror:
    """A wide-swing cascode mirror of a block from the cascode-mirror primitive, its source on the rail."""
    name: str
    device: str
    w: float
    l: float
    fingers: int
    cascode_w: float
    cascode_l: float
    cascode_fingers: int
    input_net: str
    output_net: str
    bias: str
    ratio: int = 1
    pattern: str = "interdigitated"
    dummies: int = 1


@dataclass
class Pin:
    """A terminal in the block's frame."""
    net: str
    metal: str
    box: db.DBox


def polarity(item):
    """Return n or p for a transistor and n for a resistor, which sits on the substrate."""
    if isinstance(item, Resistor):
        return "n"
    if item.device not in DEVICES:
        raise LayoutError(f"{item.name}: device {item.device} is not drawn by this library")
    return DEVICES[item.device]["polarity"]


def draw_item(layout, prefix, item, rails):
    """Draw one transistor, pair, mirror or resistor string, its terminals labelled with the block's nets.

    A transistor's straps run the whole row and past its ends, so that every
    terminal has room for its vertical. The dummies of a pair and of a mirror go
    to the rail of their kind.
    """
    name = f"{prefix}_{item.name}"
    if isinstance(item, Resistor):
        cell = resistor_string(layout, name, item.unit_w, item.unit_l, item.count, "series", item.dummies,
                               dummy_net=rails["n"])
        return cell, {"p": item.plus, "m": item.minus}
    rail = rails[polarity(item)]
    if isinstance(item, Pair):
        cell = matched_pair(layout, name, item.device, item.w, item.l, item.fingers_a, item.fingers_b,
                            item.dummies, item.pattern, item.source, item.drain_a, item.drain_b, item.gate_a,
                            item.gate_b, dummy_net=rail)
        return cell, {}
    if isinstance(item, Mirror):
        cell = cascode_mirror(layout, name, item.device, item.w, item.l, item.fingers, item.ratio, item.cascode_w,
                              item.cascode_l, item.cascode_fingers, item.dummies, item.pattern, rail,
                              item.input_net, item.output_net, item.bias)
        return cell, {}
    columns = [item.source if index % 2 == 0 else item.drain for index in range(item.fingers + 1)]
    terminals = len({item.source, item.drain, item.gate} | ({rail} if item.dummies else set())) + item.room
    length = (item.fingers + 2 * item.dummies + 1) * COLUMN + (item.fingers + 2 * item.dummies) * item.l
    overhang = snap_up(max(0.0, (terminals * LINK_PITCH - length) / 2))
    cell = finger_row(layout, name, item.device, item.w, item.l, columns, [item.gate] * item.fingers,
                      item.dummies, rail if item.dummies else None, overhang=overhang)
    return cell, {}


def item_pins(cell, trans, names):
    """List the pins of a placed item, renamed where names maps them."""
    return [Pin(names.get(text, text), metal, box)
            for metal in ("met1", "met2") for text, box in pin_list(cell, metal, trans)]


def tap_strip(layout, name, length, kind, net):
    """Draw a tap strip with its contacts and metal 1, a p-tap under NMOS rows and an n-tap under PMOS rows."""
    cell = unique_cell(layout, name)
    size = RULES["licon_size"]
    rect(cell, "tap", 0, 0, length, STRIP_WIDTH)
    grow = RULES["implant_diff_enclosure"]
    rect(cell, "psdm" if kind == "n" else "nsdm", -grow, -grow, length + grow, STRIP_WIDTH + grow)
    margin = (STRIP_WIDTH - size) / 2

    # Contact the strip through short local-interconnect pads under a metal-1 bar
    count = max(2, int(length // TAP_PITCH) + 1)
    step = (length - 2 * STRIP_PAD) / (count - 1)
    for index in range(count):
        left = snap(index * step)
        cut_row(cell, "licon", left, 0, left + 2 * STRIP_PAD, STRIP_WIDTH, size, RULES["licon_space"],
                RULES["licon_tap_enclosure_one_way"], margin)
        rect(cell, "li", left, 0, left + 2 * STRIP_PAD, STRIP_WIDTH)
        cut_row(cell, "mcon", left, 0, left + 2 * STRIP_PAD, STRIP_WIDTH, RULES["mcon_size"], RULES["mcon_space"],
                RULES["licon_tap_enclosure_one_way"], margin)
    pin(cell, "met1", net, rect(cell, "met1", 0, 0, length, STRIP_WIDTH))
    return cell


def item_links(cell, trans):
    """List the metal-3 wires inside a placed item as verticals that the block's routing must avoid.

    Each is given as (x, bottom, top, None) like a routed vertical.
    """
    found = []
    for shape in cell.begin_shapes_rec(layer(cell.layout(), "met3")).each():
        box = shape.shape().dbbox().transformed(shape.dtrans()).transformed(trans)
        if box.width() > MET3_WIDTH + 1e-9:
            raise LayoutError(f"{cell.name}: metal 3 at {box} is wider than a vertical link")
        found.append((snap(box.center().x), box.bottom, box.top, None))
    return found


def place_row(top, row, cells, bottom, links):
    """Place a row's items from x = 0 at a height, returning their pins and the row's bounds.

    The metal-3 wires inside the items are added to links.
    """
    pins = []
    bounds = db.DBox()
    x = 0.0
    for item in row:
        cell, names = cells[item.name]
        box = cell.dbbox()
        trans = db.DTrans(db.DVector(snap(x - box.left), snap(bottom - box.bottom)))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        pins += item_pins(cell, trans, names)
        links += item_links(cell, trans)
        bounds += box.transformed(trans)
        x += box.width() + ITEM_GAP
    return pins, bounds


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


def free_y(target, left, right, placed, low, high):
    """Pick the height nearest a target for a track from left to right, apart from the tracks it crosses."""
    steps = int((high - low) / SEARCH_STEP) + 1
    candidates = sorted((snap(low + index * SEARCH_STEP) for index in range(steps)),
                        key=lambda y: (abs(y - target), y))
    for y in candidates:
        if all(abs(y - other) >= TRACK_PITCH - 1e-9 or right + TRACK_PITCH <= other_left
               or other_right + TRACK_PITCH <= left for other, other_left, other_right in placed):
            placed.append((y, left, right))
            return y
    raise LayoutError(f"no room for a track from x = {left} to {right}")


def median(values):
    """Return the middle value of a list, the upper one of an even count."""
    ordered = sorted(values)
    return ordered[len(ordered) // 2]


def free_x(item, bottom, top, taken):
    """Pick the free x nearest the pin's centre for a vertical whose metal 3 runs from bottom to top.

    taken lists the metal-3 verticals already drawn as (x, bottom, top, net). One of the pin's own net
    may share its x where the two metals overlap, so that they merge. Any other vertical must lie a link
    pitch away, or the metal-3 space must lie between their ends.
    """
    low, high = snap_up(item.box.left + VIA2 / 2), round(item.box.right - VIA2 / 2, 6)
    if low > high:
        raise LayoutError(f"pin of {item.net} at {item.box} is too narrow for a via")
    centre = snap(item.box.center().x)
    steps = int((high - low) / SEARCH_STEP) + 1
    beside = {value for other, _, _, _ in taken for value in (snap_up(other + LINK_PITCH), snap_floor(other - LINK_PITCH))}
    own = {other for other, _, _, net in taken if net == item.net}
    candidates = sorted({min(snap(low + index * SEARCH_STEP), high) for index in range(steps)} | {high, centre}
                        | {x for x in beside | own if low <= x <= high}, key=lambda x: (abs(x - centre), x))
    space = RULES["met3_space"]
    for x in candidates:
        if all(abs(x - other) >= LINK_PITCH - 1e-9
               or (net == item.net and abs(x - other) < 1e-9 and bottom <= other_top and other_bottom <= top)
               or top + space <= other_bottom or other_top + space <= bottom
               for other, other_bottom, other_top, net in taken):
            return x
    raise LayoutError(f"no room for a vertical from the pin of {item.net} at {item.box}")


def route(top, groups, ports, links=()):
    """Join each group of pins through metal-3 verticals to its metal-4 track, labelling each port once.

    groups holds (net, track height, pins, track ends), track ends being the x
    of each via stack that drops the track onto a ring, or empty. links lists the
    metal-3 wires already inside the items, which every vertical keeps clear of.
    """
    taken = list(links)
    ends = {}
    order = [(index, item) for index, (_, _, found, _) in enumerate(groups) for item in found]

    # Drop a vertical from each pin, the narrowest pins first
    for index, item in sorted(order, key=lambda pair: (pair[1].box.width(), pair[1].box.left, pair[1].box.bottom)):
        y = groups[index][1]
        pin_y = item.box.center().y
        bottom = min(pin_y - VIA2_REACH, y - VIA3_REACH)
        upper = max(pin_y + VIA2_REACH, y + VIA3_REACH, bottom + VERTICAL_LENGTH)
        x = free_x(item, bottom, upper, taken)
        taken.append((x, bottom, upper, item.net))
        via_stack(top, x, pin_y, item.metal)
        rect(top, "met3", x - MET3_WIDTH / 2, bottom, x + MET3_WIDTH / 2, upper)
        via3(top, x, y)
        left, right = ends.get(index, (x, x))
        ends[index] = (min(left, x), max(right, x))

    # Drop rail tracks onto their rings, then draw every track
    labelled = set()
    for index, (net, y, _, taps) in enumerate(groups):
        for x in taps:
            via_stack(top, x, y, "met1")
            rect(top, "met3", x - MET3_WIDTH / 2, y - VERTICAL_LENGTH / 2, x + MET3_WIDTH / 2, y + VERTICAL_LENGTH / 2)
            via3(top, x, y)
        xs = [x for x in taps] + list(ends.get(index, ()))
        reach = max(TRACK_REACH, snap_up((TRACK_LENGTH - (max(xs) - min(xs))) / 2))
        box = rect(top, "met4", min(xs) - reach, y - TRACK_WIDTH / 2, max(xs) + reach, y + TRACK_WIDTH / 2)
        if net in ports and net not in labelled:
            pin(top, "met4", net, box)
            labelled.add(net)


def centre_lines(box):
    """Return the x of the centre lines of a ring's left and right sides from its tap box."""
    return snap(box.left + RING_WIDTH / 2), snap(box.right - RING_WIDTH / 2)


def via3(top, x, y):
    """Draw a via 3 centred on a point."""
    rect(top, "via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)


def row_label(row):
    """Name a row by its items."""
    return ", ".join(item.name for item in row)


def row_rails(rows, kinds, supplies, supply, ground, ports):
    """Return each row's rail, refusing a supply that is no port and a supply whose PMOS rows are split."""
    if supplies is None:
        supplies = [None] * len(rows)
    if len(supplies) != len(rows):
        raise LayoutError(f"{len(supplies)} supplies given for {len(rows)} rows")
    rails = []
    for row, kind, net in zip(rows, kinds, supplies):
        if kind == "n" and net is not None:
            raise LayoutError(f"row of {row_label(row)} is NMOS and takes no supply")
        rails.append(ground if kind == "n" else net or supply)
        if kind == "p" and rails[-1] not in ports:
            raise LayoutError(f"supply {rails[-1]} of the row of {row_label(row)} is not a port")

    # Refuse a supply whose PMOS rows another supply's rows come between
    order = [rail for rail, kind in zip(rails, kinds) if kind == "p"]
    for net in dict.fromkeys(order):
        first = order.index(net)
        last = len(order) - 1 - order[::-1].index(net)
        between = set(order[first:last + 1]) - {net}
        if between:
            own = "; ".join(row_label(row) for row, rail in zip(rows, rails) if rail == net)
            other = "; ".join(row_label(row) for row, rail in zip(rows, rails) if rail in between)
            raise LayoutError(f"PMOS rows on {net} ({own}) are split by rows on {', '.join(sorted(between))} "
                              f"({other})")
    return rails


def block(layout, name, rows, ports, supply="vdda", ground="vss", supplies=None):
    """Draw a block of transistors and resistor strings in rows, routed over the rows, in its guard rings.

    Give rows from the bottom up. NMOS transistors and resistors sit on the
    substrate in the lower rows, and PMOS transistors in the upper rows, which
    share one n-well ring on the supply. Where supplies names a supply for each
    row (None for supply and for an NMOS row), the PMOS rows of one supply lie
    next to each other and share an n-well ring of their own, and their dummies
    go to that supply. Every net gets one metal-4 track over the rows, near the
    middle of its pins, and each pin rises or drops to it on a metal-3 vertical.
    The whole block sits in a p-tap ring on ground, and the ports are labelled on
    their tracks. Returns the cell and its ports.
    """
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
    rails = row_rails(rows, kinds, supplies, supply, ground, ports)
    top = unique_cell(layout, name)
    cells = {item.name: draw_item(layout, name, item, {"n": ground, "p": rail})
             for row, rail in zip(rows, rails) for item in row}

    # Stack the rows, leaving room for an n-well ring below the first PMOS row and between two supplies
    placed = []
    links = []
    everything = db.DBox()
    wells = []
    y = 0.0
    for index, (row, kind, rail) in enumerate(zip(rows, kinds, rails)):
        if index and kind == "p" and kinds[index - 1] == "n":
            y += WELL_GAP
        elif index and kind == "p" and rail != rails[index - 1]:
            y += SUPPLY_GAP - ROW_GAP
        found, bounds = place_row(top, row, cells, y, links)
        placed.append((kind, rail, found, bounds))
        everything += bounds
        if kind == "p":
            if not wells or wells[-1][0] != rail:
                wells.append((rail, db.DBox()))
            wells[-1] = (rail, wells[-1][1] + bounds)
        y = bounds.top + ROW_GAP

    # Lay a tap strip between rows of one kind, so that every diffusion lies near a tap
    for index in range(1, len(placed)):
        (kind, rail, found, bounds), (below, rail_below, _, under) = placed[index], placed[index - 1]
        if kind == below and rail == rail_below:
            strip = tap_strip(layout, f"{name}_strip{index}", everything.width() - 2 * STRIP_INSET, kind, rail)
            trans = db.DTrans(db.DVector(everything.left + STRIP_INSET,
                                         snap(under.top + (ROW_GAP - STRIP_WIDTH) / 2)))
            top.insert(db.DCellInstArray(strip.cell_index(), trans))
            found += item_pins(strip, trans, {})

    # Rings: an n-well ring around the PMOS rows of each supply, the p-tap ring around everything
    sides = {}
    spans = {}
    rows_box = everything
    for index, (net, well_rows) in enumerate(wells):
        inner = db.DBox(rows_box.left, well_rows.bottom, rows_box.right, well_rows.top)
        inner = inner.enlarged(RING_CLEARANCE, RING_CLEARANCE)
        well = nwell_ring(layout, f"{name}_nwell_ring{index + 1 if index else ''}", inner, contact_pitch=TAP_PITCH,
                          net=net)
        top.insert(db.DCellInstArray(well.cell_index(), db.DTrans()))
        sides[net] = centre_lines(tap_box(well))
        spans[net] = tap_box(well)
        everything += well.dbbox()
    inner = everything.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = ptap_ring(layout, f"{name}_ptap_ring", inner, contact_pitch=TAP_PITCH, net=ground)
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    sides[ground] = centre_lines(tap_box(ring))
    spans[ground] = tap_box(ring)
    rings = [Pin(net, "met1", db.DBox()) for net in [ground] + [net for net, _ in wells]]
    check_nets([item for _, _, found, _ in placed for item in found] + rings, ports)

    # Give each row a rail track of its own ring, dropped onto the ring at both sides
    tracks = []
    groups = []
    for _, rail, found, _ in placed:
        local = [item for item in found if item.net == rail]
        if local:
            left, right = sides[rail]
            y = free_y(median(item.box.center().y for item in local), left, right, tracks, rows_box.bottom,
                       rows_box.top)
            if not spans[rail].bottom + VIA3_REACH <= y <= spans[rail].top - VIA3_REACH:
                raise LayoutError(f"rail track of {rail} at y = {y} misses its ring")
            groups.append((rail, y, local, sides[rail]))

    # Send a rail pin outside its ring's rows to the nearest rail track, and every other net to one track
    rail_nets = {supply, ground} | set(rails)
    rest = [item for _, rail, found, _ in placed for item in found if item.net != rail]
    for item in [item for item in rest if item.net in rail_nets]:
        options = [index for index, group in enumerate(groups) if group[0] == item.net]
        if not options:
            raise LayoutError(f"{item.net} pin at {item.box} has no rail track to join")
        nearest = min(options, key=lambda index: abs(groups[index][1] - item.box.center().y))
        groups[nearest][2].append(item)
    nets = {}
    for item in rest:
        if item.net not in rail_nets:
            nets.setdefault(item.net, []).append(item)
    for net, found in sorted(nets.items(), key=lambda pair: (min(i.box.left for i in pair[1]) -
                                                               max(i.box.right for i in pair[1]), pair[0])):
        left = min(item.box.left for item in found)
        right = max(item.box.right for item in found)
        y = free_y(median(item.box.center().y for item in found), left, right, tracks, rows_box.bottom,
                   rows_box.top)
        groups.append((net, y, found, ()))

    # Route every group over the rows
    route(top, groups, set(ports), links)
    cover(top, "hvi", 0)
    return top, list(ports)
