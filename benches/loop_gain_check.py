#!/usr/bin/env python3
"""Loop-gain probe against the open-loop gain"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from sakcyclecells.measurement import MeasurementError, models_path, read_single, run_ngspice  # noqa: E402
from seeded_run import nodesets, seed  # noqa: E402

CONFIG = "signoff/cyclic_stage.toml"
BENCH = "loop_gain"
ROW = "amp_gain"
CORNER = "tt"
OUT_LEVEL = 0.5
WHERE = f"{CORNER} out_level={OUT_LEVEL}"
CELLS = ("bias_generator", "residue_amp", "cap_network", "tgate_2n6p")
TOLERANCE_DB = 1.0

# Read the kit's models in the mode that signoff sets, without which the PMOS of a transmission
# gate fails BSIM4's parameter check
SPICE_INIT = "set ngbehavior=hsa\n"


def netlists(schematic):
    """Return the netlist of each cell, the schematic's or the extracted one, refusing a missing file."""
    folder = ROOT / "build" / ("xschem" if schematic else "extracted")
    paths = [folder / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasurementError(f"no netlist {', '.join(missing)}; run make netlists" + ("" if schematic else " extracted"))
    return paths


def open_loop_deck(paths, models, seeds):
    """Write the deck that reads -v(out) / v(inn) at 100 Hz with the bench's bias, network and loads."""
    return "\n".join([
        "* Residue amplifier open-loop gain", f'.lib "{models}" {CORNER}',
        *(f'.include "{path}"' for path in paths),
        "vdd vdda 0 3.3", "vcm vcm 0 1.15", "vrl vrl 0 1.15", "vpd pd 0 0",
        "xbias vdda 0 pd vbp vbn vcasn vcasp bias_generator",
        "xamp vdda 0 pd vcm inn out vbp vbn vcasn vcasp residue_amp",
        "xcap inn cs_top vrl vrl cf 0 cap_network",
        "xfeedback cf out vdda 0 vdda 0 tgate_2n6p",
        "xtop cs_top inn vdda 0 vdda 0 tgate_2n6p",
        "cload1 out 0 10f", "cload2 out 0 10f",

        # Hold the output at the level and inn at vcm through 1 TH, as the loop-gain bench does, and
        # drive inn through 1 F, which holds it to the source at 100 Hz and opens the loop there
        f"vlevel level 0 {1.15 + OUT_LEVEL * 1.0}", "lhold level out 1T", "lsum vcm inn 1T",
        "vdrive drive 0 dc 0 ac 1", "cdrive drive inn 1",
        seeds.rstrip("\n"), ".option klu",
        ".control", "set num_threads=1", "ac lin 1 100 100",
        "let open_gain_db = db(-v(out) / v(inn))", "print open_gain_db",
        ".endc", ".end", ""])


def seeds(paths, models, folder):
    """Solve the bias generator and the amplifier apart at the check's corner, returning .nodeset lines."""
    header = Path(folder) / "header.spice"
    header.write_text(f'.lib "{models}" {CORNER}\n.param vdd=3.3\n.temp 27\n')
    lines, bias, nets = seed(header, paths[1], [paths[0]], folder, 1.15 + OUT_LEVEL * 1.0)
    return nodesets([""], lines, bias, nets)


def read_open_gain(output):
    """Return the open-loop gain in dB that ngspice printed once."""
    return read_single(output, "open_gain_db", "open-loop gain")


def read_loop_gain(path, schematic):
    """Return the row's gain at the check's level from signoff's values.csv, refusing anything else."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no {path}, so signoff measured nothing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        fields, rows = reader.fieldnames, list(reader)
    if set(fields or []) != {"row", "where", "value", "unit", "netlist"}:
        raise MeasurementError(f"{path} is not a table of row, where, value, unit and netlist")
    found = [row for row in rows if row["row"] == ROW and row["where"] == WHERE]
    if len(found) != 1:
        raise MeasurementError(f"{path} holds {len(found)} values of {ROW} at {WHERE}, not one")
    netlist = "schematic" if schematic else "layout"
    if found[0]["netlist"] != netlist:
        raise MeasurementError(f"{path} gives {ROW} on the {found[0]['netlist']} netlist, not the {netlist}")
    try:
        value = float(found[0]["value"])
    except (TypeError, ValueError):
        raise MeasurementError(f"unreadable {ROW} value {found[0]['value']!r} in {path}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{ROW} value {found[0]['value']!r} in {path} is not finite")
    return value


def compare(loop_db, open_db, tolerance=TOLERANCE_DB):
    """Return the probe's gain less the open-loop gain in dB, refusing a difference past the tolerance."""
    for name, value in (("loop-gain", loop_db), ("open-loop", open_db)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} gain {value!r} is not a number")
    difference = loop_db - open_db
    if abs(difference) > tolerance:
        raise MeasurementError(f"probe gain {loop_db:.3f} dB differs from the open-loop {open_db:.3f} dB "
                               f"by {difference:+.3f} dB, past {tolerance:g} dB")
    return difference


def run_signoff(schematic, folder):
    """Run the loop-gain bench through signoff at the check's corner and level, returning values.csv."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--at", f"out_level={OUT_LEVEL}",
               "--out", str(folder), *(["--schematic"] if schematic else [])]
    print(" ".join(command))
    try:
        run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise MeasurementError(f"signoff did not run: {error}") from None
    print(run.stdout + run.stderr, end="")
    return Path(folder) / "spec" / "values.csv"


def measure(schematic, folder):
    """Measure the gain with the probe through signoff and in the open-loop deck, returning both in dB."""
    folder = Path(folder)
    paths = netlists(schematic)
    loop_db = read_loop_gain(run_signoff(schematic, folder / "signoff"), schematic)

    # Run the open-loop deck in a folder of its own, since signoff empties its output folder
    run = folder / "open_loop"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICE_INIT)
    print(f"running the open-loop deck in {run}")
    paths = [path.resolve() for path in paths]
    _, output = run_ngspice(open_loop_deck(paths, models_path(), seeds(paths, models_path(), run)), run, "open_loop")
    return loop_db, read_open_gain(output)


def main(argv=None):
    """Compare the probe's gain with the open-loop gain, exiting non-zero past the tolerance."""
    parser = argparse.ArgumentParser(description="Compare the loop-gain probe with the open-loop gain.")
    parser.add_argument("--schematic", action="store_true", help="use the schematic netlists")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "loop_gain_check")
    arguments = parser.parse_args(argv)
    kind = "schematic" if arguments.schematic else "extracted"
    print(f"comparing the loop-gain probe with the open-loop gain at {WHERE}, {kind} netlists")
    try:
        loop_db, open_db = measure(arguments.schematic, arguments.run)
        print(f"probe {loop_db:.3f} dB, open loop {open_db:.3f} dB")
        difference = compare(loop_db, open_db)
    except MeasurementError as error:
        print(f"fail: {error}")
        return 1
    print(f"pass: {difference:+.3f} dB, within {TOLERANCE_DB:g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
