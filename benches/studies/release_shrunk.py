#!/usr/bin/env python3
"""Release device at its least size"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/cyclic_stage.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
DEVICE = "XMREL_VBP"
# Least size the MOSFET primitive draws: one finger of 0.42 um at 0.5 um
LEAST = {"W": "0.42", "L": "0.5", "nf": "1", "m": "1"}
FIGURE = "release_vbp_ns"
# Run past the 1 us wake-up so that a late line shows its own time
STOP = "3.1e-6"


def shrink(text):
    """Return the schematic netlist with the release device cut to the least size, refusing one without it."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [DEVICE]]
    if len(found) != 1:
        raise SystemExit(f"fail: {len(found)} lines of {DEVICE} in the schematic netlist, expected one")
    words = lines[found[0]].split()
    for key, value in LEAST.items():
        keys = [index for index, word in enumerate(words) if word.lower().startswith(key.lower() + "=")]
        if len(keys) != 1:
            raise SystemExit(f"fail: {DEVICE} has no single {key}= in '{lines[found[0]]}'")
        words[keys[0]] = f"{key}={value}"
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def release(netlists, corner, folder):
    """Run the bias bench on the schematics in a folder at one corner, returning the tail line's release."""
    command = ["signoff", "sim", CONFIG, "bias", "--schematic", "--corner", corner, "--at", f"tstop={STOP}",
               "-D", f"netlists={netlists}", "--out", str(folder)]

    # Read the figure whether or not the rows hold, since the least device is meant to miss one
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    match = re.search(rf"\b{FIGURE}=([-+0-9.eE]+)", run.stdout)
    if not match:
        raise SystemExit(f"fail: {' '.join(command)} printed no {FIGURE}\n{run.stdout}{run.stderr}")
    return float(match[1])


def main():
    """Compare the tail line's release with the drawn and the least release device at every corner."""
    study = ROOT / "build" / "studies" / "release_shrunk"
    shutil.rmtree(study, ignore_errors=True)
    netlists = study / "netlists"
    shutil.copytree(ROOT / "build" / "xschem", netlists)
    path = netlists / "bias_generator.spice"
    path.write_text(shrink(path.read_text()))
    print(f"{DEVICE} cut to W {LEAST['W']} um, L {LEAST['L']} um, one finger, in {path.relative_to(ROOT)}")
    print(f"{'corner':8} {'drawn':>10} {'least':>10}")
    for corner in CORNERS:
        drawn = release("build/xschem", corner, study / "drawn" / corner)
        least = release(str(netlists.relative_to(ROOT)), corner, study / "least" / corner)
        print(f"{corner:8} {drawn:8.0f} ns {least:8.0f} ns", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
