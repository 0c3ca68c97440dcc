"""Bias generator block"""

from ..block import Resistor, Transistor, block

N = "nfet_g5v0d10v5"
P = "pfet_g5v0d10v5"
PORTS = ["vdda", "vss", "pd", "vbp", "vbn", "vcasn", "vcasp"]

# Release device of the tail line, the one whose drive sets the wake-up
RELEASE_W = 2.0
RELEASE_FINGERS = 2


def split(name, device, w, l, fingers, pieces, drain, gate, source):
    """Cut a large transistor into equal pieces with a dummy at each end, one piece a row."""
    return [[Transistor(f"{name}_{index + 1}", device, w, l, fingers // pieces, drain, gate, source, 1)]
            for index in range(pieces)]


def rows():
    """List the block's rows from the bottom up, every transistor with its finger size and nets."""
    timing = [Resistor("XR", 0.35, 20.0, 7, "core_gate", "vss"),
              Resistor("XRT", 0.35, 20.0, 8, "pdb", "timer"),
              Transistor("XMT1", N, 5.5, 5.0, 8, "vss", "timer", "vss", 1)]
    core_and_lines = [
        Transistor("XMN1", N, 2.0, 1.0, 1, "core_drive", "core_gate", "vss"),
        Transistor("XMN2", N, 2.0, 1.0, 1, "core_pgate", "core_drive", "core_gate"),
        Transistor("XMB1", N, 2.0, 1.0, 2, "vdda", "core_drive", "nbias"),
        Transistor("XMB2", N, 2.0, 1.0, 2, "nbias", "nbias", "vss", 1),
        Transistor("XMN3", N, 2.0, 1.0, 1, "vbp", "nbias", "vss"),
        Transistor("XMN4", N, 2.0, 1.0, 1, "vbn", "vbn", "vss"),
        Transistor("XMN6", N, 2.0, 1.0, 1, "vcasp", "nbias", "vss"),
        Transistor("XMN5", N, 2.0, 5.0, 1, "vcasn", "vcasn", "vss"),
        Transistor("XMS4", N, 2.0, 5.0, 1, "vss", "sense", "vss"),
        Transistor("XMRE3", N, 2.0, 1.0, 2, "replica_vbp", "pdb", "replica_vbp_sink"),
        Transistor("XMRE6", N, 2.0, 1.0, 2, "replica_vcasp", "pdb", "replica_vcasp_sink"),
        Transistor("XMREL_VBN", N, 2.0, 0.5, 2, "vbn", "release", "replica_vbn"),
        Transistor("XMREL_VCASN", N, 2.0, 0.5, 2, "vcasn", "release", "replica_vcasn"),
    ]
    logic = [
        Transistor("XMI1", N, 1.0, 1.0, 1, "pdb", "pd", "vss"),
        Transistor("XMD1", N, 1.0, 1.0, 1, "core_drive", "pd", "vss"),
        Transistor("XMD3", N, 1.0, 1.0, 1, "vbn", "pd", "vss"),
        Transistor("XMD4", N, 1.0, 1.0, 1, "vcasn", "pd", "vss"),
        Transistor("XMS2", N, 1.0, 1.0, 1, "sense", "pd", "vss"),
        Transistor("XMT2", N, 1.0, 1.0, 1, "timer", "pd", "vss"),
        Transistor("XMT3", N, 1.0, 1.0, 1, "release", "timer", "vss"),
        Transistor("XMT5", N, 1.0, 1.0, 1, "releaseb", "release", "vss"),
        Transistor("XMG1", N, 1.0, 1.0, 1, "replica_ngate", "release", "nbias"),
        Transistor("XMG2", N, 0.5, 5.0, 1, "replica_ngate", "releaseb", "vss"),
    ]
    pmos = [
        Transistor("XMP1", P, 2.0, 5.0, 1, "core_drive", "core_pgate", "vdda"),
        Transistor("XMP2", P, 2.0, 5.0, 1, "core_pgate", "core_pgate", "vdda"),
        Transistor("XMP6", P, 2.0, 5.0, 1, "vcasp", "vcasp", "vdda"),
        Transistor("XMP3", P, 2.0, 1.0, 1, "vbp", "vbp", "vdda"),
        Transistor("XMP4", P, 2.0, 1.0, 1, "vbn", "vbp", "vdda"),
        Transistor("XMP5", P, 2.0, 1.0, 1, "vcasn", "vbp", "vdda"),
        Transistor("XMS1", P, 2.0, 1.0, 1, "sense", "core_pgate", "vdda"),
        Transistor("XMS3", P, 0.5, 5.0, 1, "core_drive", "sense", "pdb"),
        Transistor("XMI2", P, 1.0, 1.0, 1, "pdb", "pd", "vdda"),
        Transistor("XMD2", P, 1.0, 1.0, 1, "vbp", "pdb", "vdda"),
        Transistor("XMD5", P, 1.0, 1.0, 1, "vcasp", "pdb", "vdda"),
        Transistor("XMT4", P, 1.0, 1.0, 1, "release", "timer", "vdda"),
        Transistor("XMT6", P, 1.0, 1.0, 1, "releaseb", "release", "vdda"),
        Transistor("XMREL_VBP", P, RELEASE_W, 0.5, RELEASE_FINGERS, "vbp", "releaseb", "replica_vbp"),
        Transistor("XMREL_VCASP", P, 2.0, 0.5, 2, "vcasp", "releaseb", "replica_vcasp"),
    ]

    # Replicas from the lines' own fingers, at 48 times the line current and 96 times for vbn
    lower = ([timing]
             + split("XMRN5", N, 2.0, 5.0, 48, 4, "replica_vcasn", "replica_vcasn", "vss")
             + split("XMRN4", N, 2.0, 1.0, 96, 2, "replica_vbn", "replica_vbn", "vss")
             + split("XMRN3", N, 2.0, 1.0, 50, 1, "replica_vbp_sink", "replica_ngate", "vss")
             + split("XMRN6", N, 2.0, 1.0, 50, 1, "replica_vcasp_sink", "replica_ngate", "vss")
             + [core_and_lines, logic])
    upper = ([pmos]
             + split("XMRP4", P, 2.0, 1.0, 96, 2, "replica_vbn", "replica_vbp", "vdda")
             + split("XMRP3", P, 2.0, 1.0, 48, 1, "replica_vbp", "replica_vbp", "vdda")
             + split("XMRP5", P, 2.0, 1.0, 48, 1, "replica_vcasn", "replica_vbp", "vdda")
             + split("XMRP6", P, 2.0, 5.0, 48, 4, "replica_vcasp", "replica_vcasp", "vdda"))
    return lower + upper


def bias_generator(layout, name="bias_generator"):
    """Draw the bias generator, returning the cell and its ports."""
    return block(layout, name, rows(), PORTS)
