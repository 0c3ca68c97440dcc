"""Extracted dummy tests"""

from pathlib import Path

import pytest

from sakcyclecells.measurement import net_of, spice_lines

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"

# Rails of each cell with dummies, the only nets on which a gate may join its own source or drain
RAILS = {
    "nmos_4x2_l1": {"vss"},
    "pmos_4x2_l1": {"nw"},
    "pair_p_cc": {"nw"},
    "pair_n_id": {"vss"},
    "mirror_n_ws": {"s"},
    "mirror_p_ws": {"s"},
    "tgate_2n6p": {"vss", "nw"},
}


def shorted_gates(text):
    """List the nets on which a transistor's gate joins its own source or drain."""
    found = []
    for _, line in spice_lines(text):
        words = line.split()
        if not words[0].lower().startswith("x") or "fet" not in line:
            continue
        drain, gate, source = (net_of(node) for node in words[1:4])
        if gate in (drain, source):
            found.append(gate)
    return found


@pytest.mark.parametrize("cell", sorted(RAILS))
def test_dummies_sit_on_the_rail(cell):
    path = EXTRACTED / f"{cell}.spice"
    print(f"reading the dummies of {path}")
    found = shorted_gates(path.read_text())
    print(f"gates joined to their own diffusion: {found}")
    assert found, f"{cell} shows no dummy"
    assert set(found) <= RAILS[cell]


@pytest.mark.parametrize("lines, found", [
    ("X0 s__1 s__2 d vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\nX1 vss__a vss__b s vss sky130_fd_pr__nfet_g5v0d10v5",
     ["s", "vss"]),
    ("X1 vss__a vss__b s vss sky130_fd_pr__nfet_g5v0d10v5\nX0 d g s vss sky130_fd_pr__nfet_g5v0d10v5", ["vss"]),
])
def test_shorted_gates_in_any_order(lines, found):
    assert shorted_gates(lines) == found


def test_signal_dummy_is_found():
    text = "X2 s g__1 s__4 vss sky130_fd_pr__nfet_g5v0d10v5\nX3 d s s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n"
    assert not set(shorted_gates(text)) <= RAILS["nmos_4x2_l1"]
