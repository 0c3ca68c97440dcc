#!/usr/bin/env python3
"""Extracted network capacitance"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sakcyclecells import measurement  # noqa: E402
from sakcyclecells.blocks.cap_network import COUNTS, TOP, UNIT  # noqa: E402
from sakcyclecells.measurement import (MeasurementError, device_parts, models_path, net_of,  # noqa: E402
                                       read_printed, read_sizes, read_subcircuit, run_ngspice)

# Kit values of cap_mim_m3_1 at the nominal corner, from the kit's nominal capacitor parameters
# (parameters_cap_nom.spice): sw_cap_mim_ca = 2e-15 F per um2 and sw_cap_mim_dw = 1.5e-7 m.
# The subcircuit sky130_fd_pr__cap_mim_m3_1 gives each unit ca (w + dw) (l + dw), which is an
# area term of 2 fF/um2, a perimeter term of ca dw / 2 = 0.15 fF/um and a corner term of ca dw2.
AREA_CAPACITANCE = 2.0e-15
WIDTH_GAIN = 0.15

FREQUENCY = 1e6
TOLERANCE = 0.05
CORNER = "tt"
CELL = "cap_network"
DUMMY = "vss"
MODEL = "sky130_fd_pr__cap_mim_m3_1"


def unit_capacitance(w, l):
    """Return the kit model's capacitance of one cap_mim_m3_1 unit in F."""
    if w <= 0 or l <= 0:
        raise MeasurementError(f"unit of {w} x {l} um has no area")
    area = w * l
    perimeter = 2 * (w + l)
    return AREA_CAPACITANCE * (area + WIDTH_GAIN * perimeter / 2 + WIDTH_GAIN ** 2)


def hand_capacitance(count, w=UNIT, l=UNIT):
    """Return the hand figure of a capacitor of a count of units in F."""
    return count * unit_capacitance(w, l)


def compare(measured, expected, tolerance=TOLERANCE):
    """Return the relative difference of a measured capacitance, refusing one past the tolerance."""
    return measurement.compare(measured, expected, tolerance, "capacitance", "fF", 1e15)


def read_unit(words):
    """Read one MiM unit into its plates and size, refusing another device or an unreadable size."""
    plain, params = device_parts(words)
    if len(plain) != 4 or plain[-1].lower() != MODEL:
        raise MeasurementError(f"device {words[0]} is no two-terminal {MODEL}")
    return {"name": words[0], "plates": plain[1:3], "size": tuple(read_sizes(words, params, ("w", "l")))}


def read_netlist(path, names):
    """Read an extracted network: its ports, the MiM units of each capacitor and the wiring to the top net."""
    subcircuit = read_subcircuit(path, [TOP, *names], read_unit)

    # Count the units between the top net and each bottom, leaving out dummies shorted on vss
    # RC extraction splits each net into pieces NET__PIECE, so classify each unit by the nets of its plates.
    units = {name: [] for name in names}
    for unit in subcircuit.devices:
        top, bottom = (net_of(plate) for plate in unit["plates"])
        if top == bottom == DUMMY:
            continue
        if top != TOP or bottom not in units:
            raise MeasurementError(f"{path}: device {unit['name']} joins {top} to {bottom}, not {TOP} to a bottom")
        units[bottom].append(unit["size"])

    # Add up the wiring capacitance between the top net and each bottom
    wiring = {name: 0.0 for name in names}
    for capacitor in subcircuit.capacitors:
        nodes = {net_of(node) for node in capacitor["nodes"]}
        for name in names:
            if nodes == {TOP, name}:
                wiring[name] += capacitor["value"]
    return subcircuit.name, subcircuit.ports, units, wiring


def deck(netlist, name, ports, names, models):
    """Write the AC deck with one instance per capacitor, its bottom driven and every other port grounded."""
    lines = ["* Extracted network capacitance",
             f'.lib "{models}" {CORNER}',
             f'.include "{netlist}"']
    for index, capacitor in enumerate(names):
        nodes = [f"top{index}" if port == TOP else f"drive{index}" if port == capacitor else "0" for port in ports]
        lines.append(f"x{index} {' '.join(nodes)} {name}")
        lines.append(f"vtop{index} top{index} 0 dc 0")
        lines.append(f"vdrive{index} drive{index} 0 dc 0 ac 1")
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(len(names)):
        lines.append(f"let c{index} = mag(i(vtop{index})) / (2 * pi * {FREQUENCY:g})")
        lines.append(f"print c{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_capacitances(text, count):
    """Read the printed capacitances c0, c1, ... from ngspice's output."""
    return read_printed(text, "c", count, "capacitance")


def simulate(netlist, name, ports, names, folder):
    """Run one ngspice AC analysis over every capacitor, returning the command and the capacitances."""
    command, output = run_ngspice(deck(netlist.resolve(), name, ports, names, models_path()), folder, "capacitance")
    return command, read_capacitances(output, len(names))


def measure(netlist, folder, counts=None, unit=UNIT):
    """Measure each capacitor of the extracted network and its hand figure, in F."""
    counts = dict(counts or COUNTS)
    names = list(counts)
    name, ports, units, wiring = read_netlist(netlist, names)
    for capacitor, count in counts.items():
        sizes = set(units[capacitor])
        if len(units[capacitor]) != count or sizes != {(unit, unit)}:
            raise MeasurementError(f"{netlist}: {capacitor} holds {len(units[capacitor])} units of "
                                   f"{sorted(sizes)} um, the cell draws {count} of {unit} x {unit} um")
    command, measured = simulate(Path(netlist), name, ports, names, Path(folder))
    return [{"capacitor": capacitor, "units": counts[capacitor], "wiring": wiring[capacitor],
             "measured": value, "expected": hand_capacitance(counts[capacitor], unit, unit),
             "run": f"{command} (ngspice AC at {FREQUENCY:g} Hz, {CORNER}, on {netlist})"}
            for capacitor, value in zip(names, measured)]


def describe(result):
    """Describe one measured capacitor in a line or two."""
    return (f"{result['capacitor']}: {result['units']} units, {result['wiring'] * 1e15:.3f} fF of wiring to {TOP}\n"
            f"  run: {result['run']}\n"
            f"  extracted {result['measured'] * 1e15:.3f} fF, hand {result['expected'] * 1e15:.3f} fF")


def main(argv=None):
    """Measure every capacitor of the network and exit non-zero on any disagreement."""
    return measurement.netlist_main(argv, "Compare the extracted network's capacitors with the hand figure.",
                                    ROOT / "build" / "extracted" / f"{CELL}.spice",
                                    ROOT / "build" / "extracted_capacitance",
                                    f"measuring {', '.join(COUNTS)} in {{netlist}}", measure, describe, compare,
                                    "capacitor", "extracted capacitance, capacitors", TOLERANCE)


if __name__ == "__main__":
    sys.exit(main())
