#!/usr/bin/env python3
"""Extracted string resistance"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sakcyclecells import measurement  # noqa: E402
from sakcyclecells.measurement import (MeasurementError, device_parts, models_path, net_of,  # noqa: E402
                                       read_printed, read_sizes, read_subcircuit, report, run_ngspice)
from sakcyclecells.resistor_cells import STRINGS  # noqa: E402

# Kit values of res_xhigh_po at tt and 25 C, from the SKY130 model library: the subcircuit
# sky130_fd_pr__res_xhigh_po takes leff = l - 0.0592 um and weff = w - 0.056 um, less
# 0.0672 (0.69 - w) below 0.69 um for current crowding, and adds a head of
# 188.2 / (weff + 1.41) ohm at each end; the nominal resistor parameters give the body
# 2000 ohm per square (sw_sky130_fd_pr__res_xhigh_po_rs).
SHEET_RESISTANCE = 2000.0
HEAD_RESISTANCE = 188.2
HEAD_WIDTH = 1.41
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
CROWDING_WIDTH = 0.69
CROWDING_LOSS = 0.0672

# Run the models at their own nominal temperature, so the hand figure needs no temperature term
TEMPERATURE = 25.0
DRIVE = 1e-6
TOLERANCE = 0.05
CORNER = "tt"


def unit_resistance(w, l):
    """Return the kit model's resistance of one res_xhigh_po unit in ohm."""
    width = w - WIDTH_LOSS - CROWDING_LOSS * max(CROWDING_WIDTH - w, 0.0)
    if width <= 0 or l <= LENGTH_LOSS:
        raise MeasurementError(f"unit of {w} x {l} um has no effective body")
    return SHEET_RESISTANCE * (l - LENGTH_LOSS) / width + 2 * HEAD_RESISTANCE / (width + HEAD_WIDTH)


def hand_resistance(unit_w, unit_l, count, **_):
    """Return the hand figure of a string from p to m in ohm."""
    return count * unit_resistance(unit_w, unit_l)


def compare(measured, expected, tolerance=TOLERANCE):
    """Return the relative difference of a measured resistance, refusing one past the tolerance."""
    return measurement.compare(measured, expected, tolerance, "resistance", "ohm")


def read_unit(words):
    """Read one res_xhigh_po unit into its terminals and size, refusing another device or an unreadable size."""
    plain, params = device_parts(words)
    match = re.fullmatch(r"sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?", plain[-1].lower())
    if not match:
        raise MeasurementError(f"device {words[0]} is a {plain[-1]}, not a res_xhigh_po")
    if len(plain) != 5:
        raise MeasurementError(f"device {words[0]} has {len(plain) - 2} terminals, not the 3 of a res_xhigh_po")

    # Take the width of a fixed-width model from its name, as its subcircuit takes no w
    if match[1]:
        width, (length,) = float(f"{match[1]}.{match[2]}"), read_sizes(words, params, ("l",))
    else:
        width, length = read_sizes(words, params, ("w", "l"))
    return {"name": words[0], "nodes": plain[1:-1], "w": width, "l": length}


def read_netlist(path):
    """Read an extracted netlist: its subcircuit name, ports and res_xhigh_po devices."""
    subcircuit = read_subcircuit(path, ("p", "m", "vss"), read_unit)
    if not subcircuit.devices:
        raise MeasurementError(f"{path}: no res_xhigh_po device in subcircuit {subcircuit.name}")
    return subcircuit.name, subcircuit.ports, subcircuit.devices


def deck(netlists, models):
    """Write the DC deck that drives each string from p to m with the same current."""
    lines = ["* Extracted string resistance",
             f'.lib "{models}" {CORNER}']
    lines += [f'.include "{path}"' for path, _, _ in netlists]
    lines.append(f".temp {TEMPERATURE:g}")
    for index, (_, name, ports) in enumerate(netlists):
        nodes = [f"p{index}" if port == "p" else "0" if port in ("m", "vss") else f"n{index}_{port}"
                 for port in ports]
        lines.append(f"x{index} {' '.join(nodes)} {name}")
        lines.append(f"i{index} 0 p{index} dc {DRIVE:g}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print v(p{index})" for index in range(len(netlists))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_voltages(text, count):
    """Read the printed node voltages v(p0), v(p1), ... from ngspice's output."""
    return read_printed(text, "v(p", count, "voltage")


def simulate(netlists, folder):
    """Run one ngspice DC operating point over every string, returning the run's deck and voltages."""
    _, output = run_ngspice(deck(netlists, models_path()), folder, "strings")
    return Path(folder) / "strings.sp", read_voltages(output, len(netlists))


def measure(cells, extracted, folder):
    """Measure each string's extracted resistance and its hand figure, in ohm."""
    netlists, results = [], []
    for cell in cells:
        if cell not in STRINGS:
            raise MeasurementError(f"{cell} is not a signed-off string")
        name, ports, devices = read_netlist(Path(extracted) / f"{cell}.spice")

        # Count the units that carry current, leaving out dummies with both ends on vss
        # RC extraction splits each net into pieces NET__PIECE, so classify each unit by the nets of its ends.
        units = []
        for device in devices:
            ends = {net_of(node) for node in device["nodes"][:2]}
            if ends == {"vss"}:
                continue
            if len(ends) == 1:
                raise MeasurementError(f"{cell}: unit {device['name']} has both ends on {ends.pop()}")
            units.append(device)
        sizes = STRINGS[cell]
        if len(units) != sizes["count"]:
            raise MeasurementError(f"{cell}: extraction holds {len(units)} units, the cell draws {sizes['count']}")
        netlists.append((Path(extracted) / f"{cell}.spice", name, ports))
        results.append({"cell": cell, "units": units, "dummies": len(devices) - len(units),
                        "expected": hand_resistance(**sizes)})
    deck_path, voltages = simulate(netlists, Path(folder))
    for result, voltage, (path, _, _) in zip(results, voltages, netlists):
        result["measured"] = voltage / DRIVE
        result["run"] = (f"ngspice DC operating point {deck_path} on {path}, "
                         f"{CORNER} at {TEMPERATURE:g} C, {DRIVE * 1e6:g} uA from p to m")
    return results


def describe(result):
    """Describe one measured string in a line or two."""
    sizes = sorted({(unit["w"], unit["l"]) for unit in result["units"]})
    text = ", ".join(f"{w:g} x {l:g} um" for w, l in sizes)
    return (f"{result['cell']}: extraction holds {len(result['units'])} units of {text} and "
            f"{result['dummies']} dummies\n  run: {result['run']}\n"
            f"  extracted {result['measured'] / 1e3:.3f} kohm, hand {result['expected'] / 1e3:.3f} kohm")


def main(argv=None):
    """Measure the named strings, or all of them, and exit non-zero on any disagreement."""
    parser = argparse.ArgumentParser(description="Compare extracted string resistance with the hand figure.")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "extracted_resistance")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args(argv)
    cells = arguments.cells or sorted(STRINGS)

    # Measure and compare, a measurement that cannot be made counting as a failure
    print(f"measuring {len(cells)} strings: {' '.join(cells)}")
    return report(lambda: measure(cells, arguments.extracted, arguments.run), describe, compare, "cell",
                  "extracted resistance, strings", TOLERANCE)

if __name__ == "__main__":
    sys.exit(main())
