"""MiM unit array primitive"""

import math

import klayout.db as db

from .draw import LayoutError, check_at_least, check_on_grid, cut_row, pin, pin_list, rect, unique_cell
from .guard_ring import RING_WIDTH, guarded
from .route import via_stack
from .tech import GRID, RULES, snap, snap_up
from .xschem import mim_capacitor

PATTERNS = ("common_centroid",)

VIA2 = RULES["via2_size"]
VIA3 = RULES["via3_size"]

# Bottom plate past the capm on the sides and top
PLATE_ENCLOSURE = 0.20
# Via row in the plate's lower tab, clear of the capm
TAB_SPACE = 0.20
TAB = snap_up(TAB_SPACE + max(VIA2, VIA3) + max(RULES["met3_via2_enclosure_one_way"],
                                                RULES["met3_via3_enclosure_one_way"]))
# Top-plate vias kept this far inside the capm
CAPM_VIA_MARGIN = 0.20
# Metal-4 contact on one capm edge, kept small since Magic extracts metal 4 over the capm as
# coupling to the bottom plate even though the capm shields it
CONTACT_WIDTH = 1.0
CONTACT_REACH = CAPM_VIA_MARGIN + VIA3 + RULES["met4_via3_enclosure"]
# Metal-4 grid between the units that joins the top plates
GRID_LINE = 0.40
# Metal-2 trunks under each column, in proportion to the counts
TRUNK_WIDTH = 0.30
TRUNK_PITCH = 1.20
# Metal-3 buses below the array, one per capacitor
BUS_WIDTH = 0.60
BUS_PITCH = 1.00
BUS_CLEARANCE = snap_up(RULES["capm_met3_space"] + 0.05)
# Metal-3 stubs that tie the dummy ring to the guard ring
STUB_WIDTH = 0.60
STUB_LENGTH = 0.30
# Clearance from the array to its p-tap ring
RING_CLEARANCE = 0.50


def trunk_names(counts):
    """Name the trunks under a column, each capacitor in proportion to its count of units.

    The trunks couple to the top net where they cross the gaps, so equal shares per unit keep
    the capacitor ratios.
    """
    common = math.gcd(*counts.values())
    return [name for name, count in counts.items() for _ in range(count // common)]


def column_trunks(names, column, mirror_odd=False):
    """Return (name, x offset) of the trunks under a core column, the order turned by one each column.

    Turning the order moves every capacitor through the inner and outer places, which couple
    differently to the metal-4 grid. Where the gaps alternate between two top nets, mirroring the
    order in odd columns puts each capacitor's outer trunks beside lines of both nets alike.
    """
    turn = column % len(names)
    order = names[turn:] + names[:turn]
    if mirror_odd and column % 2:
        order.reverse()
    return list(zip(order, trunk_offsets(len(names))))


def trunk_offsets(count):
    """Return the x offsets of the trunks under a column, centred on it."""
    return [snap((index - (count - 1) / 2) * TRUNK_PITCH) for index in range(count)]


def plate_overhang(unit_w, count):
    """Return how far the bottom plate reaches past the capm on each side, with a count of trunks."""
    reach = max(abs(offset) for offset in trunk_offsets(count)) + VIA2 / 2 + RULES["met3_via2_enclosure_one_way"]
    return snap_up(max(PLATE_ENCLOSURE, reach - unit_w / 2))


def least_gap(unit_w, count):
    """Return the least capm-to-capm gap that the kit's rules allow, with a count of trunks."""
    overhang = plate_overhang(unit_w, count)
    tab_metal4 = TAB_SPACE + VIA3 + RULES["met4_via3_enclosure"]
    needs = [
        RULES["capm_space"],
        RULES["capm_plate_space"] + 2 * RULES["met3_capm_enclosure"],
        RULES["capm_met3_space"] + overhang,
        RULES["capm_met3_space"] + TAB,
        2 * overhang + RULES["met3_wide_space"],
        TAB + PLATE_ENCLOSURE + RULES["met3_wide_space"],
        2 * (tab_metal4 + RULES["met4_space"] + GRID_LINE / 2) + PLATE_ENCLOSURE - TAB,
    ]
    return snap_up(max(needs))


def top_nets(names, top, tops):
    """Return each capacitor's top net and the distinct top nets in order of first use.

    A capacitor that tops does not name takes the shared top net.
    """
    names = list(names)
    tops = dict(tops or {})
    unknown = [name for name in tops if name not in names]
    if unknown:
        raise LayoutError(f"tops names {', '.join(unknown)}, which counts does not name")
    chosen = {name: tops.get(name, top) for name in names}
    nets = list(dict.fromkeys(chosen.values()))
    if len(nets) > 2:
        raise LayoutError(f"tops gives {len(nets)} top nets ({', '.join(nets)}), more than the two the gaps can carry")
    clashes = [net for net in nets if net in names]
    if clashes:
        raise LayoutError(f"top net {', '.join(clashes)} is also a bottom terminal")
    return chosen, nets


def check_sizes(unit_w, unit_l, counts, gap):
    """Refuse unit sizes, counts and gaps that the kit forbids."""
    check_on_grid("unit_w", unit_w)
    check_on_grid("unit_l", unit_l)
    check_at_least("unit_w", unit_w, RULES["capm_width"])
    check_at_least("unit_l", unit_l, RULES["capm_width"])
    if not counts:
        raise LayoutError("counts names no capacitor")
    for name, count in counts.items():
        if not isinstance(count, int) or count < 1:
            raise LayoutError(f"count of {name} = {count} must be a whole number of at least 1")
    check_on_grid("gap", gap)
    check_at_least("gap", gap, least_gap(unit_w, len(trunk_names(counts))))


def core_shape(total):
    """Return the rows and columns of the squarest core that holds a count of units."""
    rows = max(divisor for divisor in range(1, math.isqrt(total) + 1) if total % divisor == 0)
    return rows, total // rows


def common_centroid(counts):
    """Place the units point-symmetrically, so every capacitor has its centroid at the centre."""
    rows, columns = core_shape(sum(counts.values()))
    cells = rows * columns
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > cells % 2:
        raise LayoutError(f"a common-centroid core of {rows} by {columns} cannot centre "
                          f"{', '.join(odd)} with an odd count of units")
    pattern = [[None] * columns for _ in range(rows)]
    if odd:
        pattern[rows // 2][columns // 2] = odd[0]

    # Deal the pairs of mirrored places to the capacitor furthest behind its share
    pairs = {name: count // 2 for name, count in counts.items()}
    dealt = {name: 0 for name in counts}
    for index in range(cells // 2):
        row, column = divmod(index, columns)
        name = min((name for name in counts if pairs[name] and dealt[name] < pairs[name]),
                   key=lambda item: ((dealt[item] + 0.5) / pairs[item], list(counts).index(item)))
        dealt[name] += 1
        pattern[row][column] = name
        pattern[rows - 1 - row][columns - 1 - column] = name
    return pattern


def resolve_pattern(pattern, counts):
    """Return the core placement as rows of capacitor names, top row first, checked against counts."""
    if isinstance(pattern, str):
        if pattern not in PATTERNS:
            raise LayoutError(f"pattern {pattern} is not one of {', '.join(PATTERNS)}")
        pattern = common_centroid(counts)
    rows = [list(row) for row in pattern]
    if not rows or not rows[0]:
        raise LayoutError("pattern holds no units")
    if any(len(row) != len(rows[0]) for row in rows):
        raise LayoutError(f"pattern rows differ in length: {[len(row) for row in rows]}")
    placed = {}
    for row in rows:
        for name in row:
            if name not in counts:
                raise LayoutError(f"pattern places {name}, which counts does not name")
            placed[name] = placed.get(name, 0) + 1
    for name, count in counts.items():
        if placed.get(name, 0) != count:
            raise LayoutError(f"pattern places {placed.get(name, 0)} units of {name}, counts asks for {count}")
    return rows


def unit(cell, x, y, unit_w, unit_l, overhang):
    """Draw the capm and bottom plate of one unit with its lower-left capm corner at a point."""
    rect(cell, "capm", x, y, x + unit_w, y + unit_l)
    rect(cell, "met3", x - overhang, y - TAB, x + unit_w + overhang, y + unit_l + PLATE_ENCLOSURE)


def contact_top(cell, x, y, unit_w, unit_l, reach):
    """Contact a core unit's top plate at its upper edge and carry it up to the grid line."""
    centre_x = snap(x + unit_w / 2)
    half = CONTACT_WIDTH / 2
    top = y + unit_l - CAPM_VIA_MARGIN
    cut_row(cell, "via3", centre_x - half, top - VIA3, centre_x + half, top, VIA3, RULES["via3_space"],
            CAPM_VIA_MARGIN, 0)
    rect(cell, "met4", centre_x - half, y + unit_l - CONTACT_REACH, centre_x + half, reach)


def contact_side(cell, x, y, unit_w, unit_l, line_x):
    """Contact a core unit's top plate at the side edge nearer a line and carry it over to that line."""
    centre_y = snap(y + unit_l / 2)
    half = CONTACT_WIDTH / 2
    if line_x > x + unit_w:
        edge = x + unit_w - CAPM_VIA_MARGIN - VIA3
        inner = x + unit_w - CONTACT_REACH
    else:
        edge = x + CAPM_VIA_MARGIN
        inner = x + CONTACT_REACH
    cut_row(cell, "via3", edge, centre_y - half, edge + VIA3, centre_y + half, VIA3, RULES["via3_space"],
            0, CAPM_VIA_MARGIN)
    rect(cell, "met4", inner, centre_y - half, line_x, centre_y + half)


def split_lines(cell, line_xs, line_ys, exit_top):
    """Draw the lines of two top nets in alternate gaps between columns.

    The first net takes the even gaps and joins below the core, the second the odd gaps and joins
    above it. The first net's outer lines and a lane from the middle of the upper spine run up
    through the top of the array. Returns the x of each net's gaps and the gaps that reach the top.
    """
    half = GRID_LINE / 2
    space = RULES["met4_space"]
    first, second = line_xs[0::2], line_xs[1::2]
    bottom, top = line_ys[0], line_ys[-1]
    outer = [index for index in (0, len(line_xs) - 1) if index % 2 == 0]
    middle = len(second)

    # Spines below and above the core, each over every column so both nets cross the same trunks
    right = max(second[-1] + half, line_xs[-1] - half - space)
    rect(cell, "met4", line_xs[0] - half, bottom - half, line_xs[-1] + half, bottom + half)
    rect(cell, "met4", first[0] + half + space, top - half, right, top + half)

    # Lines of each net, kept clear of the other net's spine
    for index, x in enumerate(line_xs):
        if index % 2:
            rect(cell, "met4", x - half, bottom + half + space, x + half, top + half)
        else:
            end = exit_top if index in outer else top - half - space
            rect(cell, "met4", x - half, bottom - half, x + half, end)

    # Lane up from the middle of the upper spine
    rect(cell, "met4", line_xs[middle] - half, top - half, line_xs[middle] + half, exit_top)
    return first, second, sorted({*outer, middle})


def tie_dummy(cell, x, y, unit_w):
    """Join a dummy's top plate to its own bottom plate through the lower tab."""
    centre_x = snap(x + unit_w / 2)
    half = CONTACT_WIDTH / 2
    for bottom in (y + CAPM_VIA_MARGIN, y - TAB_SPACE - VIA3):
        cut_row(cell, "via3", centre_x - half, bottom, centre_x + half, bottom + VIA3, VIA3, RULES["via3_space"],
                CAPM_VIA_MARGIN, 0)
    reach = TAB_SPACE + VIA3 + RULES["met4_via3_enclosure"]
    rect(cell, "met4", centre_x - half, y - reach, centre_x + half, y + CONTACT_REACH)


def mim_array(layout, name, unit_w=4.0, unit_l=4.0, counts=None, pattern="common_centroid", dummy_ring=True,
              gap=2.0, top="sum", dummy_net="vss", tops=None):
    """Draw an array of cap_mim_m3_1 units, one bottom terminal per capacitor and one or two top nets.

    Each capacitor's bottom plates drop to metal-2 trunks under the columns and meet on a
    metal-3 bus below the array. The top plates join on metal 4 and leave on a lane at the top.
    tops maps a capacitor to a top net of its own, and every other capacitor shares top. Two top
    nets take alternate gaps between the columns, and each unit reaches its own net's line from
    the side. Dummy units have both plates tied to dummy_net on metal 3.
    """
    counts = dict(counts or {})
    chosen, nets = top_nets(counts, top, tops)
    split = len(nets) == 2
    check_sizes(unit_w, unit_l, counts, gap)
    rows = resolve_pattern(pattern, counts)
    names = list(counts)
    cell = unique_cell(layout, name)

    # Grid of units, with the core inside the dummy ring
    ring = 1 if dummy_ring else 0
    core_rows, core_columns = len(rows), len(rows[0])
    all_rows, all_columns = core_rows + 2 * ring, core_columns + 2 * ring
    pitch_x, pitch_y = snap(unit_w + gap), snap(unit_l + gap)
    trunk_list = trunk_names(counts)
    overhang = plate_overhang(unit_w, len(trunk_list))

    # Grid lines in the middle of the plate-free gaps around every core unit
    line_xs = [snap(i * pitch_x - gap / 2) for i in range(ring, core_columns + ring + 1)]
    line_ys = [snap(j * pitch_y - (gap - PLATE_ENCLOSURE + TAB) / 2) for j in range(ring, core_rows + ring + 1)]
    line_half = GRID_LINE / 2
    top_edge = (all_rows - 1) * pitch_y + unit_l + PLATE_ENCLOSURE + STUB_LENGTH
    if split:
        exit_top = max(top_edge, line_ys[-1] + line_half)
        first, second, lanes = split_lines(cell, line_xs, line_ys, exit_top)
    else:
        for line_x in line_xs:
            rect(cell, "met4", line_x - line_half, line_ys[0] - line_half, line_x + line_half, line_ys[-1] + line_half)
        for line_y in line_ys:
            rect(cell, "met4", line_xs[0] - line_half, line_y - line_half, line_xs[-1] + line_half, line_y + line_half)

    # Units, top contacts and bottom-plate vias
    dummies = []
    for j in range(all_rows):
        for i in range(all_columns):
            x, y = i * pitch_x, j * pitch_y
            unit(cell, x, y, unit_w, unit_l, overhang)
            core = ring <= i < core_columns + ring and ring <= j < core_rows + ring
            if not core:
                tie_dummy(cell, x, y, unit_w)
                dummies.append((i, j))
                continue
            capacitor = rows[core_rows - 1 - (j - ring)][i - ring]

            # Contact the top plate, from the side where the unit's own net has its line
            if split:
                gaps = line_xs[i - ring:i - ring + 2]
                own = first if chosen[capacitor] == nets[0] else second
                contact_side(cell, x, y, unit_w, unit_l, next(gap_x for gap_x in gaps if gap_x in own))
            else:
                contact_top(cell, x, y, unit_w, unit_l, line_ys[j - ring + 1] + line_half)
            for trunk, offset in column_trunks(trunk_list, i - ring, split):
                if trunk == capacitor:
                    via_x = snap(x + unit_w / 2) + offset
                    rect(cell, "via2", via_x - VIA2 / 2, y - TAB_SPACE - VIA2, via_x + VIA2 / 2, y - TAB_SPACE)

    # Fill between neighbouring dummies, leaving the top lanes open
    if split:
        lane_gaps = {lane + ring - 1 for lane in lanes}
    else:
        lane_gaps = {(core_columns + 1) // 2 + ring - 1}
    taken = set(dummies)
    for i, j in dummies:
        x, y = i * pitch_x, j * pitch_y
        if (i + 1, j) in taken and not (j == all_rows - 1 and i in lane_gaps):
            rect(cell, "met3", x + unit_w + overhang, y - TAB, x + pitch_x - overhang, y + unit_l + PLATE_ENCLOSURE)
        if (i, j + 1) in taken:
            rect(cell, "met3", x - overhang, y + unit_l + PLATE_ENCLOSURE, x + unit_w + overhang, y + pitch_y - TAB)

    # Stubs that tie the dummy ring outwards, each a pin of the dummy net
    half = STUB_WIDTH / 2
    for i, j in dummies:
        x, y = i * pitch_x, j * pitch_y
        centre_x, centre_y = snap(x + unit_w / 2), snap(y + unit_l / 2)
        stubs = []
        if i == 0:
            stubs.append(db.DBox(x - overhang - STUB_LENGTH, centre_y - half, x - overhang, centre_y + half))
        if i == all_columns - 1:
            right = x + unit_w + overhang
            stubs.append(db.DBox(right, centre_y - half, right + STUB_LENGTH, centre_y + half))
        if j == all_rows - 1:
            above = y + unit_l + PLATE_ENCLOSURE
            stubs.append(db.DBox(centre_x - half, above, centre_x + half, above + STUB_LENGTH))
        for box in stubs:
            rect(cell, "met3", box.left, box.bottom, box.right, box.top)
            pin(cell, "met3", dummy_net, box)

    # Lane from the top grid line through the top of the array, or the pins of two nets on their lanes
    if split:
        for net, x in ((nets[0], first[0]), (nets[1], line_xs[len(second)])):
            pin(cell, "met4", net, db.DBox(x - line_half, exit_top - GRID_LINE, x + line_half, exit_top))
    else:
        lane_x = line_xs[len(line_xs) // 2]
        lane = db.DBox(lane_x - line_half, line_ys[-1], lane_x + line_half, top_edge)
        rect(cell, "met4", lane.left, lane.bottom, lane.right, lane.top)
        pin(cell, "met4", nets[0], db.DBox(lane.left, top_edge - GRID_LINE, lane.right, top_edge))

    # Trunks under every core column, each dropping to its own capacitor's bus
    trunk_top = (all_rows - 1) * pitch_y + unit_l + PLATE_ENCLOSURE
    for index, capacitor in enumerate(names):
        bus_top = -BUS_CLEARANCE - index * BUS_PITCH
        bus_bottom = bus_top - BUS_WIDTH
        middle = bus_top - BUS_WIDTH / 2
        xs = []
        for i in range(ring, core_columns + ring):
            for trunk, offset in column_trunks(trunk_list, i - ring, split):
                if trunk != capacitor:
                    continue
                trunk_x = snap(i * pitch_x + unit_w / 2) + offset
                rect(cell, "met2", trunk_x - TRUNK_WIDTH / 2, bus_bottom, trunk_x + TRUNK_WIDTH / 2, trunk_top)
                rect(cell, "via2", trunk_x - VIA2 / 2, middle - VIA2 / 2, trunk_x + VIA2 / 2, middle + VIA2 / 2)
                xs.append(trunk_x)
        bus = rect(cell, "met3", min(xs) - BUS_WIDTH / 2, bus_bottom, max(xs) + BUS_WIDTH / 2, bus_top)
        pin(cell, "met3", capacitor, bus)
    return cell


def ringed_array(layout, name, core, bottoms, top="sum", dummy_net="vss", tops=None):
    """Place an array in a p-tap ring, label its terminals and tie its dummy stubs to the ring."""
    names = {net: net for net in bottoms}
    for net in top_nets(bottoms, top, tops)[1]:
        names[net] = net
    cell = guarded(layout, name, core, names, clearance=RING_CLEARANCE, substrate=dummy_net)
    bounds = core.dbbox()
    inner = bounds.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    width = RING_WIDTH

    # Carry each dummy stub over the ring and drop to its metal 1
    for text, box in pin_list(core, "met3"):
        if text != dummy_net:
            continue
        reach = VIA2 / 2 + RULES["met3_via2_enclosure_one_way"]
        if abs(box.left - bounds.left) < GRID / 2:
            x, y = snap(inner.left - width / 2), snap(box.center().y)
            rect(cell, "met3", x - reach, box.bottom, box.right, box.top)
        elif abs(box.right - bounds.right) < GRID / 2:
            x, y = snap(inner.right + width / 2), snap(box.center().y)
            rect(cell, "met3", box.left, box.bottom, x + reach, box.top)
        elif abs(box.top - bounds.top) < GRID / 2:
            x, y = snap(box.center().x), snap(inner.top + width / 2)
            rect(cell, "met3", box.left, box.bottom, box.right, y + reach)
        else:
            raise LayoutError(f"dummy stub at {box} is on no outer side of {core.name}")
        via_stack(cell, x, y, "met1")
    return cell


def array_elements(unit_w=4.0, unit_l=4.0, counts=None, top="sum", tops=None):
    """List the schematic elements of an array, one per capacitor with its unit count as multiplier."""
    counts = dict(counts or {})
    chosen = top_nets(counts, top, tops)[0]
    return [mim_capacitor(f"C{index + 1}", unit_w, unit_l, chosen[name], name, count)
            for index, (name, count) in enumerate(counts.items())]
