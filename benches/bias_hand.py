#!/usr/bin/env python3
"""Bias reference against its hand formula"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from sakcyclecells import measurement  # noqa: E402
from sakcyclecells.measurement import models_path, read_printed, read_subcircuit, run_ngspice  # noqa: E402
from extracted_resistance import unit_resistance  # noqa: E402

# The core holds the gate-source voltage of XMN1, one finger of 2 um by 1 um, across a string
# of 7 res_xhigh_po units of 0.35 um by 20 um, so its current is near V_th / R.
UNITS = 7
UNIT_W = 0.35
UNIT_L = 20.0
# Operating point of XMN1 at tt, where its threshold is read
GATE = 0.85
DRAIN = 2.0
# A factor of 2 either way must fail
TOLERANCE = 0.25
CELL = "bias_generator"
PORTS = ("vdda", "vss", "pd", "vbp", "vbn", "vcasn", "vcasp")


def threshold_deck(models):
    """Write the deck that reads the threshold of one core finger from the kit's model."""
    return "\n".join(["* Core finger threshold", f'.lib "{models}" tt',
                      "xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=1",
                      f"vd d 0 {DRAIN}", f"vg g 0 {GATE}",
                      ".control", "set num_threads=1", "op",
                      "let vth0 = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]", "print vth0",
                      ".endc", ".end", ""])


def reference_deck(netlist, models):
    """Write the deck that reads one tail finger's current on the extracted block's tail line at tt."""
    return "\n".join(["* Bias reference", f'.lib "{models}" tt', f'.include "{netlist}"',
                      "vdd vdda 0 3.3", "vpd pd 0 0",
                      f"x1 vdda 0 pd vbp vbn vcasn vcasp {CELL}",
                      "vtail vdda tailsource 0",
                      "xtail taildrain vbp tailsource vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 m=1",
                      "vtaildrain taildrain 0 2.5",
                      ".control", "set num_threads=1", "op",
                      "let iref0 = i(vtail)", "print iref0",
                      ".endc", ".end", ""])


def hand_current(threshold):
    """Return the hand figure V_th / R of the core current in A."""
    return threshold / (UNITS * unit_resistance(UNIT_W, UNIT_L))


def compare(measured, expected, tolerance=TOLERANCE):
    """Return the relative difference of the simulated current, refusing one past the tolerance."""
    return measurement.compare(measured, expected, tolerance, "reference current", "uA", 1e6)


def measure(netlist, folder):
    """Simulate the extracted reference and the core finger's threshold, returning both figures."""
    read_subcircuit(Path(netlist), PORTS, lambda words: words[0])
    models = models_path()
    _, output = run_ngspice(threshold_deck(models), folder, "threshold")
    threshold = read_printed(output, "vth", 1, "threshold")[0]
    _, output = run_ngspice(reference_deck(Path(netlist).resolve(), models), folder, "reference")
    current = read_printed(output, "iref", 1, "reference current")[0]
    return [{"name": "reference", "threshold": threshold, "measured": current,
             "expected": hand_current(threshold)}]


def describe(result):
    """Describe the comparison in two lines."""
    return (f"{result['name']}: V_th {result['threshold']:.4f} V over {UNITS} units of {UNIT_W} um by {UNIT_L} um\n"
            f"  extracted tail finger {result['measured'] * 1e6:.4f} uA, hand V_th / R {result['expected'] * 1e6:.4f} uA")


def main(argv=None):
    """Compare the extracted reference with the hand formula, exiting non-zero past the tolerance."""
    return measurement.netlist_main(argv, "Compare the bias reference with V_th / R.",
                                    ROOT / "build" / "extracted" / f"{CELL}.spice", ROOT / "build" / "bias_hand",
                                    "comparing the reference of {netlist} with V_th / R at tt", measure, describe,
                                    compare, "name", "bias reference", TOLERANCE)


if __name__ == "__main__":
    sys.exit(main())
