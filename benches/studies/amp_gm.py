#!/usr/bin/env python3
"""Amplifier input pair transconductance at the corners"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sakcyclecells.measurement import MeasurementError, compare, models_path, read_single, run_ngspice  # noqa: E402

# Corners of the specification as (process, temperature, supply)
CORNERS = {"tt": ("tt", 27, 3.3), "ss_hot": ("ss", 125, 2.97), "ss_cold": ("ss", -40, 2.97),
           "ff_hot": ("ff", 125, 3.63), "ff_cold": ("ff", -40, 3.63)}
DEVICE = "@m.xamp.xminn.msky130_fd_pr__pfet_g5v0d10v5[gm]"
# The folded cascode passes the pair's current to the output, so the small-signal output current
# for a volt on inn must give the same transconductance
TOLERANCE = 0.25


def deck(models, process, temperature, supply):
    """Write the deck that reads the gm of the pair's inn side with the output held at 1.65 V."""
    netlists = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("bias_generator", "residue_amp")]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise MeasurementError(f"no netlist {', '.join(missing)}; run make netlists")
    return "\n".join([
        "* Amplifier input pair transconductance", f'.lib "{models}" {process}',
        *(f'.include "{path}"' for path in netlists), f".temp {temperature}",
        f"vdd_amp vdda_amp 0 {supply}", f"vdd_bias vdda_bias 0 {supply}", "vcm vcm 0 1.15", "vpd pd 0 0",
        "xbias vdda_bias 0 pd vbp vbn vcasn vcasp bias_generator",
        "xamp vdda_amp 0 pd vcm inn out vbp vbn vcasn vcasp residue_amp",
        "vout out 0 1.65", "vinn inn vcm 0",

        # Raise gmin to 1e-10 S, with which ss_cold solves without the source stepping that ngspice
        # warns of, and which moves gm by 0.02 %
        ".option klu gmin=1e-10",
        ".control", "set num_threads=1", "op", f"let gm_us = {DEVICE} * 1e6", "print gm_us",
        "tf i(vout) vinn", "let step_gm_us = abs(transfer_function) * 1e6", "print step_gm_us",
        ".endc", ".end", ""])


def main():
    """Print the input pair's gm at every corner on the schematic netlists."""
    folder = ROOT / "build" / "amp_gm"
    for corner, (process, temperature, supply) in CORNERS.items():
        print(f"running {corner}")
        try:
            _, output = run_ngspice(deck(models_path(), process, temperature, supply), folder / corner, "amp_gm")
            device, step = read_single(output, "gm_us", "gm"), read_single(output, "step_gm_us", "gm")
            difference = compare(step, device, TOLERANCE, "transconductance", "uS")
            print(f"{corner}: gm of one side {device:.1f} uS, from the output current {step:.1f} uS ({difference * 100:+.1f} %)")
        except MeasurementError as error:
            print(f"fail: {error}")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
