"""Guard-ring rule"""

import argparse
import os
import sys

import klayout.db as db

from .tech import LAYERS

# First record of every GDS file: HEADER, 6 bytes long
GDS_HEADER = b"\x00\x06\x00\x02"


def shapes(cell, name):
    """Return the merged shapes of a named layer, flattened, without adding the layer."""
    number, datatype = LAYERS[name]
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def where(region, dbu):
    """Name the centre of a region's bounding box in um."""
    centre = region.bbox().center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def reached(piece, targets):
    """Return the targets that overlap the bounding box of a tap piece."""
    return targets.overlapping(db.Region(piece.bbox()))


def ptap_failures(name, devices, ptap, dbu):
    """Report devices that lie inside the hole of no closed p-tap ring."""
    loose = devices.not_inside(ptap.with_holes(1, None, False).holes())
    found = []

    # Blame each open piece for the loose devices it reaches around
    for piece in ptap.with_holes(0, False).each():
        near = reached(piece, loose)
        if not near.is_empty():
            found.append(f"guard ring open: {name}: p-tap ring around the devices at "
                         f"{where(near, dbu)} is not one closed loop")
            loose -= near

    # Report the rest as having no ring at all
    if not loose.is_empty():
        found.append(f"guard ring missing: {name}: no closed p-tap ring around the devices at "
                     f"{where(loose, dbu)}")
    return found


def ntap_failures(name, nwell, pmos, ntap, dbu):
    """Report n-wells whose PMOS gates no single closed n-tap ring holds."""
    found = []
    for well in nwell.each():
        inside = db.Region(well)
        gates = pmos.interacting(inside)
        if gates.is_empty():
            continue

        # Accept the well when one ring's hole holds every gate
        taps = ntap.interacting(inside)
        rings = taps.with_holes(1, None, False)
        if any((gates - db.Region(ring).holes()).is_empty() for ring in rings.each()):
            continue

        # Tell an open ring from a missing one
        if any(not reached(piece, gates).is_empty() for piece in taps.with_holes(0, False).each()):
            found.append(f"guard ring open: {name}: n-tap ring in the n-well at "
                         f"{where(inside, dbu)} is not one closed loop")
        else:
            found.append(f"guard ring missing: {name}: no closed n-tap ring around the PMOS gates "
                         f"at {where(gates, dbu)} in the n-well at {where(inside, dbu)}")
    return found


def check_cell(layout, cell):
    """Return the guard-ring failures of a cell, flattened, as lines of text."""
    name = cell.name
    dbu = layout.dbu

    # Gather the layers
    poly, diff, tap = shapes(cell, "poly"), shapes(cell, "diff"), shapes(cell, "tap")
    nwell, psdm, nsdm = shapes(cell, "nwell"), shapes(cell, "psdm"), shapes(cell, "nsdm")
    markers = shapes(cell, "rpm") + shapes(cell, "urpm") + shapes(cell, "poly_res")

    # Derive the devices and the taps
    gates = poly & diff
    devices = (gates + shapes(cell, "capm") + (poly & markers)).merged()
    if devices.is_empty():
        return [f"guard ring check failed: {name}: no devices (MOS gate, MiM capacitor or "
                f"poly resistor) to check"]
    ptap = ((tap & psdm) - nwell).merged()
    ntap = (tap & nsdm & nwell).merged()
    pmos = gates & psdm & nwell

    return ptap_failures(name, devices, ptap, dbu) + ntap_failures(name, nwell, pmos, ntap, dbu)


def check_file(path):
    """Read a GDS file and return the failures of its one top cell."""
    if not os.path.isfile(path):
        return [f"guard ring check failed: {path}: no such file"]

    # Refuse anything but GDS, since KLayout would also parse other formats
    with open(path, "rb") as stream:
        start = stream.read(len(GDS_HEADER))
    if start != GDS_HEADER:
        return [f"guard ring check failed: {path}: not a GDS file (no HEADER record)"]

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return [f"guard ring check failed: {path}: unreadable GDS: {error}"]

    # Pick the one top cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        return [f"guard ring check failed: {path}: {len(tops)} top cells ({names}), expected one"]
    return check_cell(layout, tops[0])


def main(argv=None):
    """Check the top cell of each GDS file, exiting non-zero on any failure."""
    parser = argparse.ArgumentParser(prog="python3 -m sakcyclecells.guard_ring_rule",
                                     description="Check the p-tap and n-tap guard rings of GDS files.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args(argv)

    # Check each file, a crash counting as a failure
    failed = 0
    for path in arguments.files:
        try:
            found = check_file(path)
        except Exception as error:
            found = [f"guard ring check failed: {path}: {type(error).__name__}: {error}"]
        for line in found:
            print(line)
        if found:
            failed += 1
        else:
            print(f"pass: {path}")

    # Summarise
    total = len(arguments.files)
    if failed:
        print(f"guard ring rule: {failed} of {total} files failed")
        return 1
    print(f"guard ring rule: all {total} files passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
