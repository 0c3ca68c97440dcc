#!/usr/bin/env python3
"""Amplifier bench from a seeded operating point"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sakcyclecells.measurement import MeasurementError, read_single, run_ngspice  # noqa: E402

LINES = ("vbp", "vbn", "vcasn", "vcasp")
# Seeds on each .nodeset line
PER_LINE = 8
VRL = 1.15
SPAN = 1.0

# Read the kit's models in the mode that signoff sets, without which the PMOS of a transmission
# gate fails BSIM4's parameter check
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Variables that signoff sets for every run, the rest being the row's parameters
STANDARD = {"CAP", "CORNER", "DIR", "HBT", "HEADER", "NETLIST", "PROCESS", "RES", "SEED", "TEMP", "VDD"}


def environment():
    """Return the header, the cells and the run folder that signoff gives, refusing any that is missing."""
    found = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise MeasurementError(f"{name} is not set; run this through signoff")
        found[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not found[name].is_file():
            raise MeasurementError(f"{name} names no file: {found[name]}")
    return found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], found["SIGNOFF_DIR"]


def parameters():
    """Return the row's parameters that signoff sets in the environment, by lower-case name."""
    return {name[len("SIGNOFF_"):].lower(): value for name, value in os.environ.items()
            if name.startswith("SIGNOFF_") and name[len("SIGNOFF_"):] not in STANDARD}


def read_voltages(text, names):
    """Read 'v(name) = value' lines for each name, refusing a missing, repeated or garbled one."""
    return {name: read_single(text, f"v({name})", f"voltage v({name})") for name in names}


def read_nodes(text, instance):
    """Read every node voltage of one instance from a 'print all', refusing an output with none.

    The pieces of a net that the RC extraction splits are nodes of their own, and each gets a seed.
    """
    found = {}
    for name, value in re.findall(rf"(?m)^{re.escape(instance)}\.([\w.]+)\s*=\s*(\S+)\s*$", text):
        found[name] = read_single(f"{name} = {value}", name, f"voltage of {instance}.{name}")
    if not found:
        raise MeasurementError(f"the seeding run printed no node of {instance}")
    return found


def other_cells(netlist, names):
    """Return the netlists of the bench's other cells, of the same kind as the one that signoff gives.

    signoff gives a command bench the netlist of its own cell alone, so the others come from the
    project's build, extracted by signoff or written by xschem as signoff's is.
    """
    head = netlist.read_text()[:200]
    folder = ROOT / "build" / ("extracted" if "extracted by Magic" in head else "xschem")
    paths = [folder / f"{name}.spice" for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasurementError(f"no netlist {', '.join(missing)}; run make netlists extracted")
    return paths


def include(header, netlist, others=()):
    """Return the lines that bring in signoff's header and cells and the bench's other cells."""
    return "".join(f'.include "{path}"\n' for path in (header, netlist, *others))


def bias_deck(header, netlist, others):
    """Write the deck that solves the bias generator alone."""
    return (f"* Bias lines alone\n{include(header, netlist, others)}"
            "vdd vdda 0 {vdd}\nvpd pd 0 0\nxbias vdda 0 pd vbp vbn vcasn vcasp bias_generator\n"
            ".option klu\n.control\nset num_threads=1\nop\n"
            f"print {' '.join(f'v({line})' for line in LINES)}\nprint all\n.endc\n.end\n")


def amplifier_deck(header, netlist, lines, level):
    """Write the deck that solves the amplifier on ideal bias lines, its output held at a level.

    The output is held by a source and both inputs sit on vcm, since a servo loop around the amplifier
    can take minutes of gmin stepping even here.
    """
    sources = "".join(f"v{line} {line} 0 {value!r}\n" for line, value in lines.items())
    return (f"* Amplifier on ideal bias lines\n{include(header, netlist)}"
            f"vdd vdda 0 {{vdd}}\nvpd pd 0 0\nvcm vcm 0 {VRL}\n{sources}"
            "xamp vdda 0 pd vcm vcm out vbp vbn vcasn vcasp residue_amp\n"
            f"vlevel out 0 {level!r}\n"
            ".option klu\n.control\nset num_threads=1\nop\nprint all\n.endc\n.end\n")


def nodesets(prefixes, lines, bias, nets, pieces=True):
    """Write .nodeset lines for the bias lines and every node of the generator and the amplifier of each copy.

    Without pieces, the nodes that RC extraction splits off a net (NET__PIECE) get no seed.
    """
    if not pieces:
        bias = {net: value for net, value in bias.items() if "__" not in net}
        nets = {net: value for net, value in nets.items() if "__" not in net}
    text = ""
    for prefix in prefixes:
        values = [f"v({prefix}{line})={value!r}" for line, value in lines.items()]
        values += [f"v({prefix}xbias.{net})={value!r}" for net, value in bias.items()]
        values += [f"v({prefix}xamp.{net})={value!r}" for net, value in nets.items()]
        for start in range(0, len(values), PER_LINE):
            text += f".nodeset {' '.join(values[start:start + PER_LINE])}\n"
    return text


def bench_deck(text, header, netlist, others, seeds, given):
    """Return the bench with signoff's header and cells, the seeds, and the row's parameters set.

    The bench's own default of a parameter that the row sets is dropped, so that only the header's
    value stands.
    """
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasurementError("the bench has no title line")
    body = []
    for line in lines[1:]:
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*\S+\s*", line)
        if match and match[1].lower() in given:
            continue
        body.append(line)
    controls = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise MeasurementError(f"the bench has {len(controls)} .control lines, expected one")
    body.insert(controls[0], seeds.rstrip("\n"))
    return f"{lines[0]}\n{include(header, netlist, others)}" + "\n".join(body) + "\n"


def seed(header, netlist, others, folder, level):
    """Solve the bias generator alone and then the amplifier on its lines, returning .nodeset lines for one copy.

    Each solves in seconds, where the two together take minutes of gmin stepping on the extracted cells.
    """
    (Path(folder) / ".spiceinit").write_text(SPICE_INIT)
    _, text = run_ngspice(bias_deck(header, netlist, others), folder, "seed_bias")
    lines = read_voltages(text, LINES)
    bias = read_nodes(text, "xbias")
    _, text = run_ngspice(amplifier_deck(header, netlist, lines, level), folder, "seed_amplifier")
    return lines, bias, read_nodes(text, "xamp")


def output_level(level, given):
    """Return the servo level of the seeding run, from the row's out_level where asked."""
    if level != "out_level":
        return float(level)
    if "out_level" not in given:
        raise MeasurementError("the level follows out_level, which the row does not set")
    try:
        return VRL + float(given["out_level"]) * SPAN
    except ValueError:
        raise MeasurementError(f"out_level = {given['out_level']!r} is no number") from None


def main(argv=None):
    """Seed the bench's operating point from the bias generator and the amplifier solved apart, and run it."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--prefix", action="append", default=None,
                        help="path of a copy of the bias lines and the amplifier, such as 'xup.'")
    parser.add_argument("--cells", default="bias_generator",
                        help="the bench's cells besides signoff's, with commas between them")
    parser.add_argument("--nets-only", action="store_true",
                        help="seed whole nets alone, not the pieces that RC extraction splits off them")
    parser.add_argument("--level", default="out_level",
                        help="output level of the seeding run in V, or out_level to follow the row")
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder = environment()
        others = other_cells(netlist, arguments.cells.split(","))
        given = parameters()
        level = output_level(arguments.level, given)

        # Solve the bias lines alone, then the amplifier on them, each in seconds
        print(f"seeding {arguments.deck} at output level {level:.4g} V", flush=True)
        lines, bias, nets = seed(header, netlist, others, folder, level)

        # Run the bench from the seeded operating point and pass its figures on
        deck = bench_deck(arguments.deck.read_text(), header, netlist, others,
                          nodesets(arguments.prefix or [""], lines, bias, nets, not arguments.nets_only), given)
        _, text = run_ngspice(deck, folder, "run")
    except (MeasurementError, OSError) as error:
        print(f"fail: {error}")
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
