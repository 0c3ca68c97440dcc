#!/usr/bin/env python3
"""Comparator input capacitance against its hand figure"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sakcyclecells.blocks.comparator import rows  # noqa: E402
from sakcyclecells.measurement import MeasurementError, compare, models_path, read_printed, run_ngspice  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "comparator.spice"
LEVELS = (1.02, 1.65, 2.28)
# Oxide capacitance of the thick-oxide NMOS from its model (toxe 11.6 nm) in fF/um2, and its
# gate overlap of each side in fF/um (cgso and cgdo at tt)
OXIDE = 3.9 * 8.854e-3 / 0.0116
OVERLAP = 0.2755
TOLERANCE = 0.25


def device(name):
    """Return the item of the comparator's rows with a name."""
    found = [item for row in rows() for item in row if item.name == name]
    if len(found) != 1:
        raise MeasurementError(f"the comparator has {len(found)} items named {name}, not one")
    return found[0]


def wiring(text, net):
    """Return the extracted wiring capacitance on a net in fF, refusing a netlist with none."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("C") and net in words[1:3]:
            try:
                total += float(words[3]) * 1e15
            except ValueError:
                raise MeasurementError(f"unreadable capacitance in {line!r}") from None
    if total <= 0:
        raise MeasurementError(f"the extracted netlist holds no wiring capacitance on {net}")
    return total


def hand_capacitance(wiring_ff):
    """Return the input capacitance in reset in fF.

    The charge-returning device is on, its channel at the strobe's 0 V, and gives its whole gate
    and both overlaps. The pair's side is off, with its source and drain at vdda, and gives its
    overlaps. The depletion under its gate is left out.
    """
    comp = device("XMCOMP_A")
    pair = device("XMIN")
    return (OXIDE * comp.w * comp.l * comp.fingers + 2 * OVERLAP * comp.w * comp.fingers
            + 2 * OVERLAP * pair.w * pair.fingers_a + wiring_ff)


def deck(models):
    """Write the deck that reads the input capacitance at 1 MHz with the strobe low at each level."""
    return "\n".join([
        "* Comparator input capacitance", f'.lib "{models}" tt', f'.include "{NETLIST}"', ".param level=1.65",
        "vdd vdda 0 3.3", "vddl vddl 0 1.8", "vth th 0 1.525", "vin in 0 dc {level} ac 1", "vstrobe strobe 0 0",
        "x1 vdda vddl 0 strobe in th q qb comparator",
        ".control", "set num_threads=1", "let index = 0",
        *[line for number, level in enumerate(LEVELS) for line in (
            f"alterparam level = {level}", "reset", "ac lin 1 1meg 1meg",
            f"let cin{number} = -imag(i(vin)) / (2 * pi * 1e6) * 1e15", f"print cin{number}")],
        ".endc", ".end", ""])


def main():
    """Print the measured input capacitance at each level beside the hand figure."""
    if not NETLIST.is_file():
        print(f"fail: no {NETLIST}; run make extracted")
        return 1
    try:
        expected = hand_capacitance(wiring(NETLIST.read_text(), "inp"))
        print(f"hand: {expected:.2f} fF")
        _, output = run_ngspice(deck(models_path()), ROOT / "build" / "comparator_input", "comparator_input")
        for level, value in zip(LEVELS, read_printed(output, "cin", len(LEVELS), "input capacitance")):
            difference = compare(value, expected, TOLERANCE, "input capacitance", "fF")
            print(f"{level} V: {value:.2f} fF, {difference * 100:+.1f} % from the hand figure")
    except MeasurementError as error:
        print(f"fail: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
