"""Cell build"""

import argparse
import sys
from pathlib import Path

from . import blocks, capacitor_cells, device_cells, resistor_cells
from .draw import new_layout
from .xschem import write_schematic, write_symbol

# Modules whose catalogue() lists signed-off cells
CATALOGUES = [device_cells, resistor_cells, capacitor_cells, blocks]

GENERATOR = "python3 -m sakcyclecells.build"


def registry():
    """Return every signed-off cell with its layout maker and, for a primitive cell, its schematic maker.

    A block's schematic is drawn in xschem apart from its layout code, so it has no maker here.
    """
    cells = {}
    for module in CATALOGUES:
        for name, (make_layout, make_schematic, sizes) in module.catalogue().items():
            if name in cells:
                raise ValueError(f"cell {name} is listed twice")
            cells[name] = (
                lambda layout, name=name, sizes=sizes, make=make_layout: make(layout, name, **sizes),
                make_schematic and (lambda name=name, sizes=sizes, make=make_schematic: make(name, **sizes)),
            )
    return cells


def build_gds(names, folder):
    """Draw each cell in its own layout and write its GDS."""
    folder.mkdir(parents=True, exist_ok=True)
    ports = {}
    for name in names:
        make_layout, _ = registry()[name]
        layout = new_layout()
        cell, ports[name] = make_layout(layout)
        layout.write(str(folder / f"{name}.gds"))
        print(f"gds: {name}")
    return ports


def build_schematics(names, folder, ports):
    """Write the xschem schematic and symbol of each primitive cell."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        _, make_elements = registry()[name]
        if make_elements is None:
            print(f"schematic: {name} is drawn in xschem, none written")
            continue
        write_schematic(folder / f"{name}.sch", ports[name], make_elements(), GENERATOR)
        write_symbol(folder / f"{name}.sym", ports[name])
        print(f"schematic: {name}")


def main(argv=None):
    """Build GDS and schematics for the named cells, or for all of them."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--xschem", type=Path, default=Path("build/schematics"))
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or list(registry())
    unknown = [name for name in names if name not in registry()]
    if unknown:
        print(f"unknown cell: {' '.join(unknown)}", file=sys.stderr)
        return 2
    if args.list:
        print("\n".join(names))
        return 0
    ports = build_gds(names, args.gds)
    build_schematics(names, args.xschem, ports)
    return 0


if __name__ == "__main__":
    sys.exit(main())
