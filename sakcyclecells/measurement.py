"""Measurement helpers"""

import argparse
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

# Magic writes plain decimal numbers, so a value is read only in that form
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# A figure as ngspice prints it, which may be named for an error it measures
FIGURE = re.compile(rf"\w+\s*=\s*{NUMBER.pattern}")

# Words of an ngspice line that reports a fault, in any case
TROUBLE = re.compile(r"warning|error|ignored|unknown|fatal|abort|singular|interrupted|can't|cannot|not found|failed|"
                     r"too small", re.IGNORECASE)


class MeasurementError(Exception):
    """A measurement that could not be made or does not agree."""


@dataclass
class Subcircuit:
    """An extracted subcircuit with its devices, resistors and capacitors."""
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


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
    """Join continuation lines and drop comments and blank lines, keeping each line's first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_number(text):
    """Return a plain decimal number, or None for anything else, a SPICE scale suffix included."""
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def read_passive(words, kind):
    """Read a resistor or capacitor of two nodes and a positive value."""
    if len(words) != 4 or any("=" in node for node in words[1:3]):
        raise MeasurementError(f"{kind} {words[0]} is not two nodes and a value")
    value = read_number(words[3])
    if value is None or value <= 0:
        raise MeasurementError(f"{kind} {words[0]} has no readable positive value")
    return {"name": words[0], "nodes": words[1:3], "value": value}


def device_parts(words):
    """Split a device line into its plain words and its parameters, refusing a repeated or misplaced one."""
    plain, params = [], {}
    for word in words:
        if "=" not in word:
            if params:
                raise MeasurementError(f"device {words[0]} has {word} after its parameters")
            plain.append(word)
            continue
        key, value = word.lower().split("=", 1)
        if not key or key in params:
            raise MeasurementError(f"device {words[0]} has an empty or repeated parameter {word}")
        params[key] = value
    return plain, params


def read_sizes(words, params, names):
    """Return a device's named sizes in um, refusing a missing, unreadable or extra parameter."""
    extra = sorted(set(params) - set(names))
    if extra:
        raise MeasurementError(f"device {words[0]} has parameter {', '.join(extra)} besides {' and '.join(names)}")
    sizes = [read_number(params.get(name, "")) for name in names]
    if any(size is None or size <= 0 for size in sizes):
        raise MeasurementError(f"device {words[0]} has no readable {' and '.join(names)}")
    return sizes


def net_of(node):
    """Return the net of an extracted node, taking a piece NET__PIECE of RC extraction back to NET."""
    net, separator, piece = node.partition("__")
    return net if separator and net and piece else node


def read_single(text, label, quantity):
    """Read the one value that ngspice printed as 'label = value', refusing a missing, repeated or garbled one."""
    found = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"ngspice printed {label} {len(found)} times, not once")
    return printed_number(found[0], f"{quantity} {found[0]!r}")


def printed_number(text, what):
    """Return a number that ngspice printed, refusing one it cannot read or that is not finite."""
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"unreadable {what}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite")
    return value


def read_printed(text, name, count, quantity):
    """Read the values that ngspice printed as name0 = value, name1 = value, and so on."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MeasurementError(f"asked for {count!r} printed {quantity} values, not a count of one or more")
    found = {}
    pattern = rf"^{re.escape(name)}(\d+)\)?\s*=\s*(\S+)\s*$"
    for match in re.finditer(pattern, text, re.MULTILINE):
        value = printed_number(match[2], f"{quantity} {match[0]!r} in the ngspice output")
        index = int(match[1])
        if index in found:
            raise MeasurementError(f"ngspice printed the {quantity} {name}{index} twice")
        if index >= count:
            raise MeasurementError(f"ngspice printed the {quantity} {name}{index}, past the {count} asked for")
        found[index] = value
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
    """Write a deck into its own folder and run ngspice on it, returning the command and its output.

    The folder is made absolute, since ngspice runs inside it and a relative deck path would miss.
    """
    folder = Path(folder).resolve()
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

    # Refuse a warning as well as a failed run, since ngspice runs on after it ignores a line it cannot read
    trouble = ngspice_trouble(run.stdout + run.stderr)
    if run.returncode != 0 or trouble:
        first = f", the first of {len(trouble)} warning or error lines {trouble[0]!r}" if trouble else ""
        raise MeasurementError(f"ngspice exited with {run.returncode}{first}; see {log}")
    return " ".join(command), run.stdout


def ngspice_trouble(text):
    """List the lines of ngspice's output that report a warning or an error.

    A printed figure, a name and a number alone on its line, is no report, whatever its name.
    """
    return [line.strip() for line in text.splitlines()
            if TROUBLE.search(line) and not FIGURE.fullmatch(line.strip())]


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
    if not results:
        print(f"fail: {title}: no results to compare")
        return 1
    failed = len(check_all(results, describe, compare, key))
    print(f"{title}: {len(results) - failed} of {len(results)} within {tolerance * 100:g} %")
    return 1 if failed else 0


def read_text(path):
    """Return a netlist's text, refusing a NUL byte or a byte that is no UTF-8."""
    data = path.read_bytes()
    nul = data.find(b"\0")
    if nul >= 0:
        raise MeasurementError(f"{path}: NUL byte at offset {nul}, so the netlist is no text")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: byte at offset {error.start} is no UTF-8 text") from None


def read_subcircuit(path, needed, read_device):
    """Read an extracted netlist's one subcircuit, refusing a missing file or port and any line it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no extracted netlist {path}; run signoff extract first")
    lines = [(number, line.split()) for number, line in spice_lines(read_text(path))]
    headers = [words for _, words in lines if words[0].lower() == ".subckt"]
    if len(headers) != 1 or len(headers[0]) < 2:
        raise MeasurementError(f"{path}: expected one .subckt line, found {len(headers)}")
    if any("=" in word for word in headers[0]):
        raise MeasurementError(f"{path}: subcircuit {headers[0][1]} has parameters, which no extracted cell has")
    subcircuit = Subcircuit(headers[0][1], headers[0][2:])
    for port in needed:
        if port not in subcircuit.ports:
            raise MeasurementError(f"{path}: subcircuit {subcircuit.name} has no port {port}")

    # Read every line as a known element of the subcircuit, refusing anything else
    inside, ended, names = False, False, set()
    for number, words in lines:
        keyword = words[0].lower()
        try:
            if keyword == ".subckt":
                inside = True
            elif not inside or ended:
                raise MeasurementError(f"line outside the subcircuit {subcircuit.name}")
            elif keyword == ".ends":
                if words[1:] not in ([], [subcircuit.name]):
                    raise MeasurementError(f"{' '.join(words)} does not close {subcircuit.name}")
                ended = True
            elif keyword in names:
                raise MeasurementError(f"element {words[0]} is named twice")
            elif keyword[0] == "x":
                subcircuit.devices.append(read_device(words))
            elif keyword[0] == "r":
                subcircuit.resistors.append(read_passive(words, "resistor"))
            elif keyword[0] == "c":
                subcircuit.capacitors.append(read_passive(words, "capacitor"))
            else:
                raise MeasurementError(f"{words[0]} is no device, resistor or capacitor")
            names.add(keyword)
        except MeasurementError as error:
            raise MeasurementError(f"{path} line {number}: {error}: {' '.join(words)!r}") from None
    if not ended:
        raise MeasurementError(f"{path}: subcircuit {subcircuit.name} has no .ends line")
    return subcircuit


def netlist_main(argv, description, netlist, run, banner, measure, describe, compare, key, title, tolerance):
    """Run a hand-figure check on one extracted netlist from the command line, returning an exit code."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", type=Path, default=netlist)
    parser.add_argument("--run", type=Path, default=run)
    arguments = parser.parse_args(argv)

    # Measure and compare, a measurement that cannot be made counting as a failure
    print(banner.format(netlist=arguments.netlist))
    return report(lambda: measure(arguments.netlist, arguments.run), describe, compare, key, title, tolerance)
