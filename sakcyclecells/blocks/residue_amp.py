"""Residue amplifier block"""

from ..block import Mirror, Pair, Transistor, block

N = "nfet_g5v0d10v5"
P = "pfet_g5v0d10v5"
PORTS = ["vdda", "vss", "pd", "inp", "inn", "out", "vbp", "vbn", "vcasn", "vcasp"]

# Every device in the signal path is built from 2 um by 1 um fingers, the unit of the bias lines
W = 2.0
L = 1.0
PAIR_FINGERS = 16
SINK_FINGERS = 24
TAIL_FINGERS = 24
TAIL_CASCODE_FINGERS = 48
NMOS_CASCODE_FINGERS = 48
MIRROR_FINGERS = 24
PMOS_CASCODE_FINGERS = 40


def rows():
    """List the block's rows from the bottom up, every device with its finger size and nets."""
    sinks = [Pair("XMSINK", N, W, L, SINK_FINGERS, SINK_FINGERS, "vss", "fold_ref", "fold_out", "vbn", "vbn",
                  "interdigitated")]
    cascode_ref = [Transistor("XMCASN_REF", N, W, L, NMOS_CASCODE_FINGERS, "mirror_gate", "vcasn", "fold_ref", 1)]
    cascode_out = [Transistor("XMCASN_OUT", N, W, L, NMOS_CASCODE_FINGERS, "out", "vcasn", "fold_out", 1)]
    power_down_n = [Transistor("XMINV_N", N, 0.42, 0.5, 1, "pdb", "pd", "vss"),
                    Transistor("XMPD_OUT", N, 0.42, 0.5, 1, "out", "pd", "vss")]
    power_down_p = [Transistor("XMINV_P", P, 0.42, 0.5, 1, "pdb", "pd", "vdda"),
                    Transistor("XMPD_GATE", P, 0.42, 0.5, 1, "mirror_gate", "pdb", "vdda"),
                    Transistor("XMTAIL", P, W, L, TAIL_FINGERS, "tail_source", "vbp", "vdda", 1)]
    tail_cascode = [Transistor("XMTAILCAS", P, W, L, TAIL_CASCODE_FINGERS, "tail", "vcasp", "tail_source", 1)]

    mirror = [Mirror("XMLOAD", P, W, L, MIRROR_FINGERS, W, L, PMOS_CASCODE_FINGERS, "mirror_gate", "out",
                     "vcasp")]

    # Put the pair on top with the inverting input on its upper gate bar, so that no vertical of the
    # output crosses the summing node's track. The amplifier's gain multiplies any coupling from the
    # output to the summing node, and a tenth of a femtofarad there costs decibels of loop gain.
    pair = [Pair("XMIN", P, W, L, PAIR_FINGERS, PAIR_FINGERS, "tail", "fold_out", "fold_ref", "inn", "inp")]
    return [sinks, cascode_ref, cascode_out, power_down_n, power_down_p, mirror, tail_cascode, pair]


def residue_amp(layout, name="residue_amp"):
    """Draw the residue amplifier, returning the cell and its ports."""
    return block(layout, name, rows(), PORTS)
