"""Signed-off primitive cells"""

from .cascode_mirror import cascode_mirror, mirror_devices
from .guard_ring import guarded
from .matched_pair import matched_pair, pair_devices
from .mosfet import devices, mosfet
from .transmission_gate import gate_devices, transmission_gate
from .xschem import transistor

# Sizes of the signed-off transistor cells
SIZES = {
    "nmos_4x2_l1": {"device": "nfet_g5v0d10v5", "w": 2.0, "l": 1.0, "fingers": 4, "dummies": 1},
    "pmos_4x2_l1": {"device": "pfet_g5v0d10v5", "w": 2.0, "l": 1.0, "fingers": 4, "dummies": 1},
    "nmos_1x1_lmin": {"device": "nfet_g5v0d10v5", "w": 1.0, "l": 0.5, "fingers": 1, "dummies": 0},
}

# Sizes of the pairs, mirrors and switches
PAIRS = {
    "pair_p_cc": {"device": "pfet_g5v0d10v5", "w": 2.0, "l": 1.0, "fingers_a": 4, "fingers_b": 4,
                  "dummies": 1, "pattern": "common_centroid"},
    "pair_n_id": {"device": "nfet_g5v0d10v5", "w": 1.0, "l": 0.5, "fingers_a": 2, "fingers_b": 2,
                  "dummies": 2, "pattern": "interdigitated"},
}
MIRRORS = {
    "mirror_n_ws": {"device": "nfet_g5v0d10v5", "w": 2.0, "l": 1.0, "fingers": 2, "ratio": 1,
                    "cascode_w": 2.0, "cascode_l": 0.5, "cascode_fingers": 2, "dummies": 1,
                    "pattern": "interdigitated"},
    "mirror_p_ws": {"device": "pfet_g5v0d10v5", "w": 2.0, "l": 1.0, "fingers": 4, "ratio": 2,
                    "cascode_w": 2.0, "cascode_l": 0.5, "cascode_fingers": 2, "dummies": 1,
                    "pattern": "common_centroid"},
}
SWITCHES = {
    "tgate_2n6p": {"nmos_w": 2.0, "nmos_l": 0.5, "nmos_fingers": 2, "pmos_w": 2.0, "pmos_l": 0.5,
                   "pmos_fingers": 6, "dummies": 1},
}


def transistor_cell(layout, name, device, w, l, fingers, dummies):
    """Draw one transistor inside its guard rings, returning the cell and its ports."""
    core = mosfet(layout, f"{name}_device", device, w, l, fingers, dummies, dummy_net=body_net(device))
    return core_cell(layout, name, core, ["d", "g", "s"], device, tied=bool(dummies))


def transistor_schematic(name, device, w, l, fingers, dummies):
    """List the schematic elements of a transistor cell."""
    body = body_net(device)
    return [transistor(item) for item in devices("M1", device, w, l, fingers, dummies, body=body, dummy_net=body)]


def core_cell(layout, name, core, nets, device, tied=False):
    """Wrap a core in the guard rings its device needs, returning the cell and its ports.

    Where tied is set, the core's dummy strap on the body net is joined to the ring of that net.
    """
    well = "nw" if device.startswith("p") else None
    ties = [body_net(device)] if tied else []
    top = guarded(layout, name, core, {net: net for net in nets}, well, ties=ties)
    return top, nets + ([well] if well else []) + ["vss"]


def body_net(device):
    """Name the body net of a device in a signed-off cell."""
    return "nw" if device.startswith("p") else "vss"


def pair_cell(layout, name, **sizes):
    """Draw a matched pair inside its guard rings."""
    core = matched_pair(layout, f"{name}_pair", dummy_net=body_net(sizes["device"]), **sizes)
    return core_cell(layout, name, core, ["s", "da", "db", "ga", "gb"], sizes["device"], tied=bool(sizes["dummies"]))


def pair_schematic(name, **sizes):
    """List the schematic elements of a matched-pair cell."""
    body = body_net(sizes["device"])
    return [transistor(item) for item in pair_devices("M", body=body, dummy_net=body, **sizes)]


def mirror_cell(layout, name, **sizes):
    """Draw a wide-swing cascode mirror inside its guard rings."""
    core = cascode_mirror(layout, f"{name}_mirror", **sizes)
    return core_cell(layout, name, core, ["iin", "iout", "vcas", "s"], sizes["device"])


def mirror_schematic(name, **sizes):
    """List the schematic elements of a mirror cell."""
    return [transistor(item) for item in mirror_devices("M", body=body_net(sizes["device"]), **sizes)]


def switch_cell(layout, name, **sizes):
    """Draw a transmission gate inside a p-tap ring."""
    core = transmission_gate(layout, f"{name}_switch", **sizes)
    nets = ["a", "b", "gn", "gp", "nw"]
    top = guarded(layout, name, core, {net: net for net in nets}, ties=["vss"] if sizes["dummies"] else [])
    return top, nets + ["vss"]


def switch_schematic(name, **sizes):
    """List the schematic elements of a transmission-gate cell."""
    return [transistor(item) for item in gate_devices("M", **sizes)]


def catalogue():
    """Return every primitive cell as name: (layout maker, schematic maker, sizes)."""
    cells = {}
    for table, make_layout, make_schematic in ((SIZES, transistor_cell, transistor_schematic),
                                               (PAIRS, pair_cell, pair_schematic),
                                               (MIRRORS, mirror_cell, mirror_schematic),
                                               (SWITCHES, switch_cell, switch_schematic)):
        for name, sizes in table.items():
            cells[name] = (make_layout, make_schematic, sizes)
    return cells
