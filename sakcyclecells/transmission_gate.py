"""Transmission-gate primitive"""

from .draw import cover, pin, place, terminals, unique_cell
from .guard_ring import nwell_ring, tap_box, tie
from .mosfet import check, finger_row, row_devices
from .route import link_all, widen

# Clearance between the NMOS row and the n-well ring, and inside the ring
WELL_GAP = 0.30
RING_CLEARANCE = 0.30


def switch_nets(fingers, a, b, gate):
    """Return the columns and gates of one side of the switch."""
    columns = [a if index % 2 == 0 else b for index in range(fingers + 1)]
    return columns, [gate] * fingers


def transmission_gate(layout, name, nmos_w=2.0, nmos_l=0.5, nmos_fingers=2, pmos_w=2.0, pmos_l=0.5,
                      pmos_fingers=4, dummies=1, a="a", b="b", gate_n="gn", gate_p="gp", well="nw",
                      substrate="vss"):
    """Draw an NMOS and a PMOS switch joined at both ends, the PMOS in its n-well ring.

    The two gates come out separately. The NMOS dummies go to the substrate net,
    which the level above ties to its p-tap ring, and the PMOS dummies to the
    well, tied here to the n-well ring.
    """
    check("nfet_g5v0d10v5", nmos_w, nmos_l, nmos_fingers, dummies, 0.30)
    check("pfet_g5v0d10v5", pmos_w, pmos_l, pmos_fingers, dummies, 0.30)
    top = unique_cell(layout, name)

    # NMOS row
    columns, gates = switch_nets(nmos_fingers, a, b, gate_n)
    nmos = finger_row(layout, f"{name}_nmos", "nfet_g5v0d10v5", nmos_w, nmos_l, columns, gates, dummies,
                      substrate)
    place(top, nmos)

    # PMOS row in its n-well ring, above the NMOS
    columns, gates = switch_nets(pmos_fingers, a, b, gate_p)
    pmos = finger_row(layout, f"{name}_pmos", "pfet_g5v0d10v5", pmos_w, pmos_l, columns, gates, dummies, well)
    ring = nwell_ring(layout, f"{name}_nwell_ring", pmos.dbbox().enlarged(RING_CLEARANCE, RING_CLEARANCE),
                      net=well)
    lift = nmos.dbbox().top + WELL_GAP - ring.dbbox().bottom
    shift = nmos.dbbox().left - ring.dbbox().left
    pmos_trans = place(top, pmos, shift, lift)
    ring_trans = place(top, ring, shift, lift)

    # Links joining the two sides, the NMOS straps widened to span the PMOS ones
    pins_n = terminals(nmos)
    pins_p = terminals(pmos, pmos_trans)
    for net in (a, b):
        pins_n[net] = widen(top, pins_n[net], pins_p[net][1].left, pins_p[net][1].right)
    link_all(top, [(pins_n[a], pins_p[a]), (pins_n[b], pins_p[b])])

    # Tie the PMOS dummies to the n-well ring
    if dummies:
        tie(top, pins_p[well][1], tap_box(ring, ring_trans))

    # Terminals
    cover(top, "hvi", 0)
    pin(top, pins_n[a][0], a, pins_n[a][1])
    pin(top, pins_n[b][0], b, pins_n[b][1])
    pin(top, pins_n[gate_n][0], gate_n, pins_n[gate_n][1])
    pin(top, pins_p[gate_p][0], gate_p, pins_p[gate_p][1])
    if dummies:
        pin(top, pins_n[substrate][0], substrate, pins_n[substrate][1])
    well_pin = terminals(ring, ring_trans)[well]
    pin(top, well_pin[0], well, well_pin[1])
    return top


def gate_devices(prefix, nmos_w=2.0, nmos_l=0.5, nmos_fingers=2, pmos_w=2.0, pmos_l=0.5, pmos_fingers=4,
                 dummies=1, a="a", b="b", gate_n="gn", gate_p="gp", well="nw", substrate="vss"):
    """List the schematic devices of a transmission gate."""
    columns, gates = switch_nets(nmos_fingers, a, b, gate_n)
    found = row_devices(f"{prefix}_n", "nfet_g5v0d10v5", nmos_w, nmos_l, columns, gates, dummies, substrate,
                        substrate, sources=(a,))
    columns, gates = switch_nets(pmos_fingers, a, b, gate_p)
    found += row_devices(f"{prefix}_p", "pfet_g5v0d10v5", pmos_w, pmos_l, columns, gates, dummies, well, well,
                         sources=(a,))
    return found
