#!/usr/bin/env python3
"""Extracted network capacitance"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sakcyclecells import measurement  # noqa: E402
from sakcyclecells.blocks.cap_network import COUNTS, TOPS, UNIT  # noqa: E402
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


def read_netlist(path, names, tops=None):
    """Read an extracted network: its ports, the MiM units of each capacitor and the wiring to its own top net."""
    tops = dict(tops or TOPS)
    missing = [name for name in names if name not in tops]
    if missing:
        raise MeasurementError(f"no top net is given for {', '.join(missing)}")
    nets = list(dict.fromkeys(tops[name] for name in names))
    subcircuit = read_subcircuit(path, [*nets, *names], read_unit)

    # Count the units between each capacitor's top net and its bottom, leaving out dummies shorted on vss
    # RC extraction splits each net into pieces NET__PIECE, so classify each unit by the nets of its plates.
    units = {name: [] for name in names}
    for unit in subcircuit.devices:
        top, bottom = (net_of(plate) for plate in unit["plates"])
        if top == bottom == DUMMY:
            continue
        if bottom not in units or top != tops[bottom]:
            raise MeasurementError(f"{path}: device {unit['name']} joins {top} to {bottom}, "
                                   f"not a capacitor's top net to its bottom")
        units[bottom].append(unit["size"])

    # Add up the wiring capacitance between each capacitor's top net and its bottom
    wiring = {name: 0.0 for name in names}
    for capacitor in subcircuit.capacitors:
        nodes = {net_of(node) for node in capacitor["nodes"]}
        for name in names:
            if nodes == {tops[name], name}:
                wiring[name] += capacitor["value"]
    return subcircuit.name, subcircuit.ports, units, wiring


def readings(names, tops):
    """List the port pairs to read: each capacitor, each bottom to every other top net, and the top nets together."""
    nets = list(dict.fromkeys(tops[name] for name in names))
    pairs = [(name, tops[name]) for name in names]
    pairs += [(name, net) for name in names for net in nets if net != tops[name]]
    pairs += [(first, second) for index, first in enumerate(nets) for second in nets[index + 1:]]
    return pairs


def deck(netlist, name, ports, pairs, models):
    """Write the AC deck with one instance per driven port, its sensed ports on 0 V sources and the rest grounded."""
    lines = ["* Extracted network capacitance",
             f'.lib "{models}" {CORNER}',
             f'.include "{netlist}"']
    driven = list(dict.fromkeys(drive for drive, _ in pairs))
    sources = {}
    for index, drive in enumerate(driven):
        sensed = [sense for first, sense in pairs if first == drive]
        nodes = []
        for port in ports:
            if port == drive:
                nodes.append(f"drive{index}")
            elif port in sensed:
                nodes.append(f"sense{index}_{sensed.index(port)}")
            else:
                nodes.append("0")
        lines.append(f"x{index} {' '.join(nodes)} {name}")
        lines.append(f"vdrive{index} drive{index} 0 dc 0 ac 1")
        for number, sense in enumerate(sensed):
            lines.append(f"vsense{index}_{number} sense{index}_{number} 0 dc 0")
            sources[(drive, sense)] = f"vsense{index}_{number}"
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index, pair in enumerate(pairs):
        lines.append(f"let c{index} = mag(i({sources[pair]})) / (2 * pi * {FREQUENCY:g})")
        lines.append(f"print c{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_capacitances(text, count):
    """Read the printed capacitances c0, c1, ... from ngspice's output."""
    return read_printed(text, "c", count, "capacitance")


def simulate(netlist, name, ports, pairs, folder):
    """Run one ngspice AC analysis over every port pair, returning the command and the capacitance of each pair."""
    command, output = run_ngspice(deck(netlist.resolve(), name, ports, pairs, models_path()), folder, "capacitance")
    return command, dict(zip(pairs, read_capacitances(output, len(pairs))))


def measure(netlist, folder, counts=None, unit=UNIT, tops=None):
    """Measure each capacitor of the extracted network, its hand figure and its couplings to the other top nets, in F.

    The coupling between the top nets is printed as it is read, since it belongs to no one capacitor.
    """
    counts = dict(counts or COUNTS)
    tops = dict(tops or TOPS)
    names = list(counts)
    name, ports, units, wiring = read_netlist(netlist, names, tops)
    for capacitor, count in counts.items():
        sizes = set(units[capacitor])
        if len(units[capacitor]) != count or sizes != {(unit, unit)}:
            raise MeasurementError(f"{netlist}: {capacitor} holds {len(units[capacitor])} units of "
                                   f"{sorted(sizes)} um, the cell draws {count} of {unit} x {unit} um")
    pairs = readings(names, tops)
    command, measured = simulate(Path(netlist), name, ports, pairs, Path(folder))
    run = f"{command} (ngspice AC at {FREQUENCY:g} Hz, {CORNER}, on {netlist})"
    for (first, second), value in measured.items():
        if first not in counts:
            print(f"coupling of {first} to {second}: {value * 1e15:.3f} fF")
    return [{"capacitor": capacitor, "units": counts[capacitor], "top": tops[capacitor], "wiring": wiring[capacitor],
             "measured": measured[(capacitor, tops[capacitor])],
             "couplings": {net: value for (first, net), value in measured.items()
                           if first == capacitor and net != tops[capacitor]},
             "expected": hand_capacitance(counts[capacitor], unit, unit), "run": run}
            for capacitor in names]


def describe(result):
    """Describe one measured capacitor in a few lines."""
    lines = [f"{result['capacitor']}: {result['units']} units, {result['wiring'] * 1e15:.3f} fF of wiring to "
             f"{result['top']}",
             f"  run: {result['run']}",
             f"  extracted {result['measured'] * 1e15:.3f} fF, hand {result['expected'] * 1e15:.3f} fF"]
    lines += [f"  coupling to {net}: {value * 1e15:.3f} fF" for net, value in result["couplings"].items()]
    return "\n".join(lines)


def main(argv=None):
    """Measure every capacitor of the network and exit non-zero on any disagreement."""
    return measurement.netlist_main(argv, "Compare the extracted network's capacitors with the hand figure.",
                                    ROOT / "build" / "extracted" / f"{CELL}.spice",
                                    ROOT / "build" / "extracted_capacitance",
                                    f"measuring {', '.join(COUNTS)} in {{netlist}}", measure, describe, compare,
                                    "capacitor", "extracted capacitance, capacitors", TOLERANCE)


if __name__ == "__main__":
    sys.exit(main())
