"""Capacitor network block"""

import itertools
import math

from ..draw import LayoutError
from ..mim_array import mim_array, ringed_array, top_nets
from ..tech import GRID

# Unit square and gap, from the FB settling and kT/C noise budgets
UNIT = 4.0
GAP = 2.0
# Cf comes second, so its bus lies between those of Cs1 and Cs2 and couples to both alike
COUNTS = {"cs1": 4, "cf": 8, "cs2": 4}
# Cf's top plate is the summing node, and the Cs top plates switch between it and vcm
TOP = "sum"
CS_TOP = "cs_top"
TOPS = {"cs1": CS_TOP, "cf": TOP, "cs2": CS_TOP}
PORTS = [TOP, CS_TOP, "cs1", "cs2", "cf", "vss"]

# Core placement, top row first, with one Cs1, one Cs2 and two Cf units in every row and column.
# All three share their centroid and their second moments, so linear and quadratic gradients cancel.
PATTERN = [
    ["cf", "cs1", "cs2", "cf"],
    ["cs2", "cf", "cf", "cs1"],
    ["cs1", "cf", "cf", "cs2"],
    ["cf", "cs2", "cs1", "cf"],
]


def centroids(pattern, pitch_x, pitch_y):
    """Return each capacitor's centroid in um, from the lower-left corner of the core's pitch grid."""
    rows = len(pattern)
    sums = {}
    for r, row in enumerate(pattern):
        for c, name in enumerate(row):
            x, y, count = sums.get(name, (0.0, 0.0, 0))
            sums[name] = (x + (c + 0.5) * pitch_x, y + (rows - r - 0.5) * pitch_y, count + 1)
    return {name: (x / count, y / count) for name, (x, y, count) in sums.items()}


def check_centroids(found, names):
    """Refuse capacitors whose centroids lie more than one grid step apart."""
    missing = [name for name in names if name not in found]
    if missing:
        raise LayoutError(f"{', '.join(missing)} has no units in the pattern, so no centroid")
    worst, pair = 0.0, None
    for first, second in itertools.combinations(names, 2):
        distance = math.dist(found[first], found[second])
        if distance > worst:
            worst, pair = distance, (first, second)
    if worst > GRID + 1e-9:
        raise LayoutError(f"centroids of {pair[0]} and {pair[1]} are {worst:.4g} um apart, "
                          f"more than the {GRID} um grid step")
    return worst


def cap_network(layout, name="cap_network", unit_w=UNIT, unit_l=UNIT, gap=GAP, counts=None, pattern=None,
                tops=None):
    """Draw Cs1, Cs2 and Cf common-centroid in a dummy ring inside a p-tap ring, returning the cell and ports."""
    counts = dict(counts or COUNTS)
    pattern = pattern or PATTERN
    tops = dict(TOPS if tops is None else tops)
    check_centroids(centroids(pattern, unit_w + gap, unit_l + gap), list(counts))
    core = mim_array(layout, f"{name}_array", unit_w, unit_l, counts, pattern, True, gap, TOP, "vss", tops)
    cell = ringed_array(layout, name, core, list(counts), TOP, "vss", tops)
    nets = top_nets(counts, TOP, tops)[1]
    return cell, [*sorted(nets, key=port_order), *sorted(counts, key=port_order), "vss"]


def port_order(name):
    """Sort the terminals in the block's port order, others after them."""
    return PORTS.index(name) if name in PORTS else len(PORTS)

