"""Primitive generation times"""

import time

import klayout.db as db

from sakcyclecells.cascode_mirror import cascode_mirror
from sakcyclecells.draw import new_layout
from sakcyclecells.guard_ring import nwell_ring, ptap_ring
from sakcyclecells.matched_pair import matched_pair
from sakcyclecells.mim_array import mim_array
from sakcyclecells.mosfet import mosfet
from sakcyclecells.resistor_string import resistor_string
from sakcyclecells.transmission_gate import transmission_gate

REPEATS = 20

CASES = {
    "mosfet 4 x 2/1 with dummies": lambda layout, name: mosfet(layout, name, "nfet_g5v0d10v5", 2.0, 1.0, 4, 1),
    "mosfet 32 x 5/0.5": lambda layout, name: mosfet(layout, name, "pfet_g5v0d10v5", 5.0, 0.5, 32, 2),
    "p-tap ring 20 x 20 um": lambda layout, name: ptap_ring(layout, name, db.DBox(0, 0, 20, 20)),
    "n-well ring 20 x 20 um": lambda layout, name: nwell_ring(layout, name, db.DBox(0, 0, 20, 20)),
    "matched pair 8 + 8 fingers": lambda layout, name: matched_pair(layout, name, fingers_a=8, fingers_b=8),
    "cascode mirror": lambda layout, name: cascode_mirror(layout, name),
    "transmission gate": lambda layout, name: transmission_gate(layout, name),
    "MiM array 4 + 4 + 8 units": lambda layout, name: mim_array(layout, name, counts={"a": 4, "b": 4, "c": 8}),
    "resistor string 8 units": lambda layout, name: resistor_string(layout, name, 0.69, 12.0, 8),
}


def main():
    """Print the mean time to generate each primitive."""
    for title, make in CASES.items():
        layout = new_layout()
        start = time.perf_counter()
        for index in range(REPEATS):
            make(layout, f"cell{index}")
        elapsed = (time.perf_counter() - start) / REPEATS
        print(f"{title:32s} {elapsed * 1e3:8.2f} ms")


if __name__ == "__main__":
    main()
