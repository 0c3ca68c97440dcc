"""Measurement helpers"""

import math
import os
import re
import subprocess
from pathlib import Path


class MeasurementError(Exception):
    """A measurement that could not be made or does not agree."""


def compare(measured, expected, tolerance, quantity, unit, scale=1.0):
    """Return the relative difference of a measured figure, refusing one past the tolerance."""
    for name, value in (("measured", measured), ("expected", expected)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} {quantity} {value!r} is not a number")
        if value <= 0:
            raise MeasurementError(f"{name} {quantity} {value} is not positive")
    difference = measured / expected - 1
    if abs(difference) > tolerance:
        raise MeasurementError(f"measured {measured * scale:.6g} {unit} differs from {expected * scale:.6g} {unit} "
                               f"by {difference * 100:+.2f} %, past {tolerance * 100:g} %")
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


def net_of(node):
    """Return the net of an extracted node, taking a piece NET__PIECE of RC extraction back to NET."""
    net, separator, piece = node.partition("__")
    return net if separator and net and piece else node


def read_printed(text, name, count, quantity):
    """Read the values that ngspice printed as name0 = value, name1 = value, and so on."""
    found = {}
    pattern = rf"^{re.escape(name)}(\d+)\)?\s*=\s*(\S+)\s*$"
    for match in re.finditer(pattern, text, re.MULTILINE):
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"unreadable {quantity} {match[0]!r} in the ngspice output") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{quantity} {match[0]!r} in the ngspice output is not finite")
        found[int(match[1])] = value
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no {quantity} for {name}{f', {name}'.join(map(str, missing))}")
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


def run_ngspice(deck, folder, stem):
    """Write a deck into its own folder and run ngspice on it, returning the command and its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{stem}.sp"
    deck_path.write_text(deck)
    command = ["ngspice", "-b", str(deck_path)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise MeasurementError(f"ngspice did not run: {error}") from None
    log = folder / f"{stem}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice failed with exit {run.returncode}; see {log}")
    return " ".join(command), run.stdout


def check_all(results, describe, compare, key):
    """Print each result against its hand figure, returning the failures."""
    failures = []
    for result in results:
        print(describe(result))
        try:
            difference = compare(result["measured"], result["expected"])
            print(f"  pass: {difference * 100:+.3f} %")
        except MeasurementError as error:
            print(f"  fail: {error}")
            failures.append(f"{result[key]}: {error}")
    return failures


def report(measure, describe, compare, key, title, tolerance):
    """Measure, compare each result with its hand figure and print a summary, returning an exit code."""
    try:
        results = measure()
    except MeasurementError as error:
        print(f"fail: {error}")
        return 1
    failed = len(check_all(results, describe, compare, key))
    print(f"{title}: {len(results) - failed} of {len(results)} within {tolerance * 100:g} %")
    return 1 if failed else 0


def read_subcircuit(path, needed):
    """Read an extracted netlist's one subcircuit, refusing a missing file or port."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no extracted netlist {path}; run signoff extract first")
    lines = spice_lines(path.read_text(errors="replace"))
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1 or len(headers[0]) < 2:
        raise MeasurementError(f"{path}: expected one .subckt line, found {len(headers)}")
    name, ports = headers[0][1], headers[0][2:]
    for port in needed:
        if port not in ports:
            raise MeasurementError(f"{path}: subcircuit {name} has no port {port}")
    return name, ports, lines
