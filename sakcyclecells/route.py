"""Wiring between primitives"""

from .draw import LayoutError, rect, snap_floor
from .tech import RULES, snap, snap_up

VIA1 = RULES["via1_size"]
VIA2 = RULES["via2_size"]
# Landing pads that hold each via with its one-way enclosure along y
MET1_PAD = (VIA1 + 2 * RULES["met1_via1_enclosure"], VIA1 + 2 * RULES["met1_via1_enclosure_one_way"])
MET2_PAD = (max(VIA1 + 2 * RULES["met2_via1_enclosure"], VIA2 + 2 * RULES["met2_via2_enclosure"]),
            max(VIA1 + 2 * RULES["met2_via1_enclosure_one_way"], VIA2 + 2 * RULES["met2_via2_enclosure_one_way"]))
MET3_WIDTH = max(RULES["met3_width"], VIA2 + 2 * RULES["met3_via2_enclosure"])
# Least spacing of two vertical links
LINK_PITCH = MET3_WIDTH + RULES["met3_space"]


def pad(cell, name, x, y, size):
    """Draw a landing pad centred on a point."""
    rect(cell, name, x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)


def via_stack(cell, x, y, bottom):
    """Stack vias from metal 1 or metal 2 up to metal 3 at a point."""
    if bottom not in ("met1", "met2"):
        raise LayoutError(f"a via stack starts on met1 or met2, not {bottom}")
    if bottom == "met1":
        pad(cell, "met1", x, y, MET1_PAD)
        pad(cell, "via1", x, y, (VIA1, VIA1))
    pad(cell, "met2", x, y, MET2_PAD)
    pad(cell, "via2", x, y, (VIA2, VIA2))


def link(cell, x, ends):
    """Join pins with a vertical metal-3 wire at x, each end given as (metal, box)."""
    if len(ends) < 2:
        raise LayoutError("a link needs at least two ends")
    ys = []
    for metal, box in ends:
        if not box.left + MET2_PAD[0] / 2 - 1e-9 <= x <= box.right - MET2_PAD[0] / 2 + 1e-9:
            raise LayoutError(f"link at x = {x} misses the {metal} pin {box}")
        y = box.center().y
        via_stack(cell, x, y, metal)
        ys.append(y)
    reach = VIA2 / 2 + RULES["met3_via2_enclosure_one_way"]
    rect(cell, "met3", x - MET3_WIDTH / 2, min(ys) - reach, x + MET3_WIDTH / 2, max(ys) + reach)


def overlap(first, second, start=None):
    """Return the x range where a vertical link lands on both pins, at or right of start."""
    low = max(first.left, second.left) + MET2_PAD[0] / 2
    high = min(first.right, second.right) - MET2_PAD[0] / 2
    if start is not None:
        low = max(low, start)
    if low > high:
        raise LayoutError(f"pins {first} and {second} share no room for a link")
    return snap_up(low), snap_floor(high)


def free_x(first, second, taken=()):
    """Pick an x where a link lands on both pins, a link pitch from every x already taken."""
    low, high = overlap(first, second)
    candidates = [low, high] + [snap(x + step) for x in taken for step in (LINK_PITCH, -LINK_PITCH)]
    for x in sorted(candidates):
        if low <= x <= high and all(abs(x - other) >= LINK_PITCH - 1e-9 for other in taken):
            return x
    raise LayoutError(f"pins {first} and {second} leave no room for another link")


def link_all(cell, pairs):
    """Join pairs of pins by vertical links, placing the most crowded pair first."""
    order = sorted(pairs, key=lambda pair: overlap(pair[0][1], pair[1][1])[1] - overlap(pair[0][1], pair[1][1])[0])
    taken = []
    for first, second in order:
        x = free_x(first[1], second[1], taken)
        link(cell, x, [first, second])
        taken.append(x)


def widen(cell, terminal, left, right):
    """Extend a pin along x on its own metal to span left to right, returning the wider pin."""
    metal, box = terminal
    wider = rect(cell, metal, min(box.left, left), box.bottom, max(box.right, right), box.top)
    return metal, wider
