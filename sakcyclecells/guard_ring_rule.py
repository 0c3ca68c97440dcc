"""Guard-ring rule"""

import argparse
import os
import sys

import klayout.db as db

from .tech import LAYERS

# First record of every GDS file: HEADER, 6 bytes long
GDS_HEADER = b"\x00\x06\x00\x02"

# Conductors above the taps, with the layer of their label texts
METALS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label", "met3": "met3_label",
          "met4": "met4_label"}
# Cuts as (cut, lower, upper); a via 3 on a capm reaches the top plate, not the metal 3 under it
CUTS = (("mcon", "li", "met1"), ("via1", "met1", "met2"), ("via2", "met2", "met3"),
        ("via3_off_capm", "met3", "met4"), ("via3_on_capm", "capm", "met4"))
# Sides of a ring, in the order they are reported
SIDES = ("left", "bottom", "right", "top")


def shapes(cell, name):
    """Return the merged shapes of a named layer, flattened, without adding the layer."""
    number, datatype = LAYERS[name]
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(cell, name):
    """Return the texts of a named layer, flattened."""
    number, datatype = LAYERS[name]
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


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


# Finding: "guard ring missing: CELL: PMOS gates at (X, Y) um lie outside any n-well, so no n-tap ring holds them"
def well_failures(name, nwell, pgates, dbu):
    """Report PMOS gates that lie outside every n-well, so that no n-tap ring can hold them."""
    outside = pgates - nwell
    if outside.is_empty():
        return []
    return [f"guard ring missing: {name}: PMOS gates at {where(outside, dbu)} lie outside any n-well, "
            f"so no n-tap ring holds them"]


def labelled_met1(cell):
    """Return the metal-1 polygons of every labelled net, flooding from the labels along the cut stack."""
    conductors = {metal: shapes(cell, metal) for metal in METALS}
    conductors["capm"] = shapes(cell, "capm")
    tied = {metal: conductors[metal].interacting(texts(cell, label)) for metal, label in METALS.items()}
    tied["capm"] = db.Region()
    via3 = shapes(cell, "via3")
    cuts = {"mcon": shapes(cell, "mcon"), "via1": shapes(cell, "via1"), "via2": shapes(cell, "via2"),
            "via3_off_capm": via3 - conductors["capm"], "via3_on_capm": via3 & conductors["capm"]}

    # Grow each labelled net up and down through the cuts until it stops growing
    grown = True
    while grown:
        grown = False
        for cut, lower, upper in CUTS:
            for start, end in ((lower, upper), (upper, lower)):
                joined = cuts[cut].overlapping(tied[start])
                wider = conductors[end].overlapping(tied[end] + joined)
                if wider.count() > tied[end].count():
                    tied[end] = wider
                    grown = True
    return tied["met1"]


def side_fault(side, ring, layers, tied):
    """Name the first missing step from the tap to a labelled metal 1 along one side of a ring, or None."""
    licons = layers["licon"].inside(ring & side)
    if licons.is_empty():
        return "no tap contact (licon)"
    li = (layers["li"] & side).overlapping(licons)
    if li.is_empty():
        return "no li over the tap contacts"
    mcons = layers["mcon"].inside(li)
    if mcons.is_empty():
        return "no mcon on the li over the tap contacts"
    if mcons.overlapping(layers["met1"]).is_empty():
        return "no metal 1 over the mcons"
    if mcons.overlapping(tied).is_empty():
        return "metal 1 tied to no labelled net"
    return None


def sides(polygon):
    """Split a closed ring into its four sides, the bands between its outer box and its widest hole's box.

    The corners belong to the bottom and top sides.
    """
    outer = polygon.bbox()
    hole = max(db.Region(polygon).holes().each(), key=lambda item: item.area()).bbox()
    return [db.Region(db.Box(outer.left, hole.bottom, hole.left, hole.top)),
            db.Region(db.Box(outer.left, outer.bottom, outer.right, hole.bottom)),
            db.Region(db.Box(hole.right, hole.bottom, outer.right, hole.top)),
            db.Region(db.Box(outer.left, hole.top, outer.right, outer.top))]


def in_words(names):
    """Join names as "a", "a and b" or "a, b and c"."""
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# Finding: "guard ring open: CELL: KIND ring at (X, Y) um is floating: REASON on its SIDES side(s)",
# the reasons of side_fault joined by "; ", each naming its sides as "left", "left and top" and so on
def tie_failures(name, kind, taps, layers, tied, dbu):
    """Report closed rings with a side that no contact chain ties to a labelled metal 1."""
    found = []
    for polygon in taps.with_holes(1, None, False).each():
        ring = db.Region(polygon)
        near = {key: region.interacting(ring) for key, region in layers.items()}
        faults = {}
        for side, band in zip(SIDES, sides(polygon)):
            reason = side_fault(band, ring, near, tied)
            if reason:
                faults.setdefault(reason, []).append(side)
        if faults:
            reasons = "; ".join(f"{reason} on its {in_words(names)} side{'s' if len(names) > 1 else ''}"
                                for reason, names in faults.items())
            found.append(f"guard ring open: {name}: {kind} ring at {where(ring, dbu)} is floating: {reasons}")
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
    # A gate under both implants, such as an NMOS at a p-tap ring's implant margin, counts as no PMOS
    # outside the wells; the implant overlap is for DRC to find
    pgates = (gates & psdm) - nsdm
    found = (ptap_failures(name, devices, ptap, dbu) + ntap_failures(name, nwell, pmos, ntap, dbu)
             + well_failures(name, nwell, pgates, dbu))

    # Every closed ring must be contacted along each side and tied to a labelled net
    layers = {key: shapes(cell, key) for key in ("licon", "li", "mcon", "met1")}
    tied = labelled_met1(cell)
    return (found + tie_failures(name, "p-tap", ptap, layers, tied, dbu)
            + tie_failures(name, "n-tap", ntap, layers, tied, dbu))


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
