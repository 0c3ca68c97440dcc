"""Matched pair primitive"""

from .draw import LayoutError
from .mosfet import check, finger_row, rail, row_devices

PATTERNS = ("interdigitated", "common_centroid")


def unit_sequence(units_a, units_b, pattern):
    """Order the two-finger units of devices A and B along the row."""
    if pattern == "interdigitated":
        if units_a != units_b:
            raise LayoutError(f"an interdigitated pair needs equal units, not {units_a} and {units_b}")
        return ["a", "b"] * units_a
    if pattern == "common_centroid":
        if units_a % 2 or units_b % 2:
            raise LayoutError(f"a common-centroid pair needs an even count of units on each side, "
                              f"not {units_a} and {units_b}")
        half = spread(units_a // 2, units_b // 2)
        return half + half[::-1]
    raise LayoutError(f"pattern {pattern} is not one of {', '.join(PATTERNS)}")


def spread(count_a, count_b):
    """Spread the A units evenly among the B units."""
    sequence = []
    placed_a = 0
    total = count_a + count_b
    for index in range(total):
        if placed_a < count_a and (placed_a + 0.5) * total / count_a <= index + 1:
            sequence.append("a")
            placed_a += 1
        else:
            sequence.append("b")
    return sequence


def pair_nets(fingers_a, fingers_b, pattern, source, drains, gates):
    """Return the column and gate nets of a pair that shares its source."""
    for name, fingers in (("fingers_a", fingers_a), ("fingers_b", fingers_b)):
        if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
            raise LayoutError(f"{name} = {fingers} must be an even count of at least 2")
    columns = [source]
    gate_nets = []
    for unit in unit_sequence(fingers_a // 2, fingers_b // 2, pattern):
        columns += [drains[unit], source]
        gate_nets += [gates[unit], gates[unit]]
    return columns, gate_nets


def matched_pair(layout, name, device="pfet_g5v0d10v5", w=2.0, l=1.0, fingers_a=2, fingers_b=2,
                 dummies=1, pattern="common_centroid", source="s", drain_a="da", drain_b="db",
                 gate_a="ga", gate_b="gb", strap_width=0.30, dummy_net=None):
    """Draw two devices on one diffusion with a shared source, in two-finger units.

    Each unit is two fingers around one drain column. Give both gates one net
    name for a mirror. Dummies at the ends go to dummy_net, by default the
    rail, since the shared source of an input pair carries a signal. Pass the
    source's name for a mirror whose source is the rail.
    """
    check(device, w, l, 1, dummies, strap_width)
    columns, gates = pair_nets(fingers_a, fingers_b, pattern, source, {"a": drain_a, "b": drain_b},
                               {"a": gate_a, "b": gate_b})
    return finger_row(layout, name, device, w, l, columns, gates, dummies, dummy_net or rail(device), strap_width)


def pair_devices(prefix, device="pfet_g5v0d10v5", w=2.0, l=1.0, fingers_a=2, fingers_b=2, dummies=1,
                 pattern="common_centroid", source="s", drain_a="da", drain_b="db", gate_a="ga",
                 gate_b="gb", body="b", strap_width=0.30, dummy_net=None):
    """List the schematic devices of a matched pair."""
    columns, gates = pair_nets(fingers_a, fingers_b, pattern, source, {"a": drain_a, "b": drain_b},
                               {"a": gate_a, "b": gate_b})
    return row_devices(prefix, device, w, l, columns, gates, dummies, dummy_net or rail(device), body,
                       sources=(source,))
