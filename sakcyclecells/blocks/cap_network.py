"""Capacitor network block"""

import itertools
import math

from ..draw import LayoutError
from ..mim_array import mim_array, ringed_array
from ..tech import GRID

# Unit square and gap, from the FB settling and kT/C noise budgets
UNIT = 4.0
GAP = 2.0
# Cf comes second, so its bus lies between those of Cs1 and Cs2 and couples to both alike
COUNTS = {"cs1": 4, "cf": 8, "cs2": 4}
TOP = "sum"
PORTS = [TOP, "cs1", "cs2", "cf", "vss"]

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


def cap_network(layout, name="cap_network", unit_w=UNIT, unit_l=UNIT, gap=GAP, counts=None, pattern=None):
    """Draw Cs1, Cs2 and Cf common-centroid in a dummy ring inside a p-tap ring, returning the cell and ports."""
    counts = dict(counts or COUNTS)
    pattern = pattern or PATTERN
    check_centroids(centroids(pattern, unit_w + gap, unit_l + gap), list(counts))
    core = mim_array(layout, f"{name}_array", unit_w, unit_l, counts, pattern, True, gap, TOP, "vss")
    cell = ringed_array(layout, name, core, list(counts), TOP, "vss")
    return cell, [TOP, *sorted(counts, key=port_order), "vss"]


def port_order(name):
    """Sort the bottom terminals in the block's port order, others after them."""
    return PORTS.index(name) if name in PORTS else len(PORTS)

