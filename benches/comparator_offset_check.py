#!/usr/bin/env python3
"""Comparator offset sigma against its hand estimate"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sakcyclecells.blocks.comparator import rows  # noqa: E402
from sakcyclecells.measurement import MeasurementError, models_path  # noqa: E402

ROWS = ("comparator_offset_sigma", "comparator_offset_sigma_hi")
WHERE = "tt, sigma of 30 samples"
PAIR = "XMIN"
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
VALUES = ROOT / "build" / "signoff" / "cyclic_stage" / "spec" / "values.csv"

# The hand figure holds the input pair alone, and the latch adds its own share, so the sampled
# sigma may lie above it. A factor of 2 either way must fail.
LOWEST_RATIO = 0.625
HIGHEST_RATIO = 1.6


def mismatch_coefficient(text):
    """Return the kit's threshold mismatch coefficient of the thick-oxide NMOS in V um."""
    found = re.findall(rf"^\+?\s*sw_mm_vth0_{MODEL}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"the kit's models give {len(found)} mismatch coefficients of {MODEL}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"unreadable mismatch coefficient {found[0]!r} of {MODEL}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"mismatch coefficient {found[0]!r} of {MODEL} is not a positive number")
    return value


def pair_area():
    """Return the gate area of one side of the input pair in um2 from the block's sizes."""
    found = [item for row in rows() for item in row if item.name == PAIR]
    if len(found) != 1 or found[0].fingers_a != found[0].fingers_b:
        raise MeasurementError(f"the comparator has no single balanced pair named {PAIR}")
    return found[0].w * found[0].l * found[0].fingers_a


def hand_sigma(coefficient, area):
    """Return the input pair's offset sigma in mV, two independent thresholds over one side's area."""
    return math.sqrt(2) * coefficient / math.sqrt(area) * 1e3


def read_sigma(path, row):
    """Return a sigma row's value over 30 samples on the extracted netlists from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no {path}, so signoff measured nothing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        fields, found = reader.fieldnames, [line for line in reader if line["row"] == row]
    if set(fields or []) != {"row", "where", "value", "unit", "netlist"}:
        raise MeasurementError(f"{path} is not a table of row, where, value, unit and netlist")
    if len(found) != 1:
        raise MeasurementError(f"{path} holds {len(found)} values of {row}, not one")
    line = found[0]
    if line["where"] != WHERE:
        raise MeasurementError(f"{path} gives {row} at {line['where']!r}, not at {WHERE!r}")
    if line["netlist"] != "layout":
        raise MeasurementError(f"{path} gives {row} on the {line['netlist']} netlist, not the layout")
    try:
        value = float(line["value"])
    except (TypeError, ValueError):
        raise MeasurementError(f"unreadable {row} value {line['value']!r} in {path}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{row} value {line['value']!r} in {path} is not finite")
    return value


def compare(measured, expected):
    """Return measured over expected, refusing a ratio outside the band."""
    for name, value in (("sampled", measured), ("hand", expected)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} sigma {value!r} is not a positive number")
    ratio = measured / expected
    if not LOWEST_RATIO <= ratio <= HIGHEST_RATIO:
        raise MeasurementError(f"sampled sigma {measured:.3f} mV is {ratio:.3f} times the hand {expected:.3f} mV, "
                               f"outside {LOWEST_RATIO:g} to {HIGHEST_RATIO:g}")
    return ratio


def main(argv=None):
    """Compare the sampled offset sigma of each threshold with the hand estimate."""
    parser = argparse.ArgumentParser(description="Compare the comparator offset sigma with a hand estimate.")
    parser.add_argument("values", type=Path, nargs="?", default=VALUES, help="signoff's values.csv")
    arguments = parser.parse_args(argv)
    try:
        coefficient = mismatch_coefficient(models_path().parent.joinpath("continuous", "models_global.spice")
                                           .read_text())
        area = pair_area()
        expected = hand_sigma(coefficient, area)
        print(f"hand: sqrt(2) x {coefficient * 1e3:g} mV um / sqrt({area:g} um2) = {expected:.3f} mV")
        for row in ROWS:
            measured = read_sigma(arguments.values, row)
            ratio = compare(measured, expected)
            print(f"{row}: sampled sigma {measured:.3f} mV, {ratio:.3f} times the hand figure")
    except (MeasurementError, OSError) as error:
        print(f"fail: {error}")
        return 1
    print(f"pass: within {LOWEST_RATIO:g} to {HIGHEST_RATIO:g} of the hand figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
