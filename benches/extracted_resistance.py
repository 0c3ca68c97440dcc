#!/usr/bin/env python3
"""Extracted string resistance"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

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


class MeasurementError(Exception):
    """A measurement that could not be made or does not agree."""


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
    """Return the relative difference of a measured figure, refusing one past the tolerance."""
    for name, value in (("measured", measured), ("expected", expected)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} resistance {value!r} is not a number")
        if value <= 0:
            raise MeasurementError(f"{name} resistance {value} ohm is not positive")
    difference = measured / expected - 1
    if abs(difference) > tolerance:
        raise MeasurementError(f"measured {measured:.6g} ohm differs from {expected:.6g} ohm by "
                               f"{difference * 100:+.2f} %, past {tolerance * 100:g} %")
    return difference


def spice_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(path):
    """Read an extracted netlist: its subcircuit name, ports and res_xhigh_po devices."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no extracted netlist {path}; run signoff extract first")
    lines = spice_lines(path.read_text(errors="replace"))
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1 or len(headers[0]) < 2:
        raise MeasurementError(f"{path}: expected one .subckt line, found {len(headers)}")
    name, ports = headers[0][1], headers[0][2:]
    for port in ("p", "m", "vss"):
        if port not in ports:
            raise MeasurementError(f"{path}: subcircuit {name} has no port {port}")

    # Gather the resistor devices with their sizes
    devices = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model = plain[-1].lower()
        match = re.fullmatch(r"sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?", model)
        if not match:
            raise MeasurementError(f"{path}: device {words[0]} is a {plain[-1]}, not a res_xhigh_po")
        try:
            length = float(params["l"])
            width = float(f"{match[1]}.{match[2]}") if match[1] else float(params["w"])
        except (KeyError, ValueError):
            raise MeasurementError(f"{path}: device {words[0]} has no readable w and l") from None
        devices.append({"name": words[0], "nodes": plain[1:-1], "w": width, "l": length})
    if not devices:
        raise MeasurementError(f"{path}: no res_xhigh_po device in subcircuit {name}")
    return name, ports, devices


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
    found = {}
    for match in re.finditer(r"^v\(p(\d+)\)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            found[int(match[1])] = float(match[2])
        except ValueError:
            raise MeasurementError(f"unreadable voltage {match[0]!r} in the ngspice output") from None
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no voltage for p{', p'.join(map(str, missing))}")
    return [found[index] for index in range(count)]


def models_path():
    """Return the kit's model library, refusing a missing one."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise MeasurementError(f"no model library {path}")
    return path


def simulate(netlists, folder):
    """Run one ngspice DC operating point over every string, returning the run's deck and voltages."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "strings.sp"
    deck_path.write_text(deck(netlists, models_path()))
    try:
        run = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise MeasurementError(f"ngspice did not run: {error}") from None
    (folder / "strings.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice failed with exit {run.returncode}; see {folder / 'strings.log'}")
    return deck_path, read_voltages(run.stdout, len(netlists))


def measure(cells, extracted, folder):
    """Measure each string's extracted resistance and its hand figure, in ohm."""
    netlists, results = [], []
    for cell in cells:
        if cell not in STRINGS:
            raise MeasurementError(f"{cell} is not a signed-off string")
        name, ports, devices = read_netlist(Path(extracted) / f"{cell}.spice")

        # Count the units that carry current, leaving out dummies with every terminal on one net
        units = [device for device in devices if len(set(device["nodes"][:2])) > 1]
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

    # Measure, a measurement that cannot be made counting as a failure
    print(f"measuring {len(cells)} strings: {' '.join(cells)}")
    try:
        results = measure(cells, arguments.extracted, arguments.run)
    except MeasurementError as error:
        print(f"fail: {error}")
        return 1

    # Compare each with its hand figure
    failed = 0
    for result in results:
        print(describe(result))
        try:
            difference = compare(result["measured"], result["expected"])
            print(f"  pass: {difference * 100:+.3f} %")
        except MeasurementError as error:
            print(f"  fail: {error}")
            failed += 1
    print(f"extracted resistance: {len(results) - failed} of {len(results)} strings within {TOLERANCE * 100:g} %")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
