"""Comparator block"""

from ..block import Pair, Transistor, block

N = "nfet_g5v0d10v5"
P = "pfet_g5v0d10v5"
PORTS = ["vdda", "vddl", "vss", "strobe", "inp", "inn", "q", "qb"]

# Finger widths of the latch, of the buffers and resets, and of the logic, all at the least length
W = 2.0
SMALL_W = 1.0
LOGIC_W = 0.42
L = 0.5
# Tail length, long enough to keep the pair near weak inversion while it integrates
TAIL_L = 1.0


def groups():
    """List the NMOS rows, the PMOS rows on vdda and those on vddl, each group from the bottom up.

    Every row is mirrored about its middle, with the a side of the latch and the
    set path on the left and the b side and the reset path on the right.
    """
    # Keep the input pair in the bottom row beside the strobe-driven devices and the NOR latch's
    # pull-downs alone, so that the tracks of the latch nodes lie in the rows above the input
    # tracks. The single fingers leave room for the verticals that cross them between the NMOS
    # rows and the PMOS rows.
    #
    # The order within each half and the room of each item were chosen for the least trip point
    # of the extracted comparator, which a femtofarad of wiring on one half moves by millivolts.
    # Check the trip point again after any change here.
    #
    # The tail resets to vdda, so the charge that the pair's gates draw as the strobe turns it on
    # mirrors the charge that XMCOMP_A and XMCOMP_B give back as the strobe turns their channels
    # off, and the residue, which reaches inp through the amplifier's output resistance, keeps its
    # value while the latch decides.
    inputs = [Transistor("XMCOMP_A", N, W, L, 2, "strobe", "inp", "strobe", room=1),
              Transistor("XMNORQB_S", N, LOGIC_W, L, 1, "qb", "s", "vss", room=2),
              Transistor("XMNORQB_Q", N, LOGIC_W, L, 1, "qb", "q", "vss", room=3),
              Pair("XMIN", N, W, L, 4, 4, "tail", "xa", "xb", "inp", "inn", "common_centroid"),
              Transistor("XMNORQ_QB", N, LOGIC_W, L, 1, "q", "qb", "vss", room=3),
              Transistor("XMNORQ_R", N, LOGIC_W, L, 1, "q", "r", "vss", room=2),
              Transistor("XMCOMP_B", N, W, L, 2, "strobe", "inn", "strobe", room=1)]
    latch_n = [Transistor("XMBUFA_N", N, SMALL_W, L, 1, "s", "oa", "vss", room=3),
               Transistor("XMLATN_A", N, W, L, 2, "oa", "ob", "xa", 1, room=2),
               Transistor("XMTAIL", N, SMALL_W, TAIL_L, 1, "tail", "strobe", "vss", 1),
               Transistor("XMLATN_B", N, W, L, 2, "ob", "oa", "xb", 1, room=2),
               Transistor("XMBUFB_N", N, SMALL_W, L, 1, "r", "ob", "vss", room=3)]
    latch_p = [Transistor("XMBUFA_P", P, LOGIC_W, L, 1, "s", "oa", "vdda", room=2),
               Transistor("XMRST_TAIL_A", P, SMALL_W, L, 1, "tail", "strobe", "vdda", room=3),
               Transistor("XMRST_XA", P, SMALL_W, L, 1, "xa", "strobe", "vdda", room=2),
               Transistor("XMRST_OA", P, SMALL_W, L, 1, "oa", "strobe", "vdda", room=2),
               Pair("XMLATP", P, W, L, 2, 2, "vdda", "oa", "ob", "ob", "oa", "interdigitated"),
               Transistor("XMRST_OB", P, SMALL_W, L, 1, "ob", "strobe", "vdda", room=2),
               Transistor("XMRST_XB", P, SMALL_W, L, 1, "xb", "strobe", "vdda", room=2),
               Transistor("XMRST_TAIL_B", P, SMALL_W, L, 1, "tail", "strobe", "vdda", room=3),
               Transistor("XMBUFB_P", P, LOGIC_W, L, 1, "r", "ob", "vdda", room=2)]
    nor_p = [Transistor("XMNORQB_PS", P, W, L, 2, "qbm", "s", "vddl"),
             Transistor("XMNORQB_PQ", P, W, L, 2, "qb", "q", "qbm"),
             Transistor("XMNORQ_PQB", P, W, L, 2, "q", "qb", "qm"),
             Transistor("XMNORQ_PR", P, W, L, 2, "qm", "r", "vddl")]
    return [inputs, latch_n], [latch_p], [nor_p]


def rows():
    """List the block's rows from the bottom up, every device with its finger size and nets."""
    nmos, high, low = groups()
    return nmos + high + low


def supplies():
    """Name the supply of each row, vddl for the NOR latch's PMOS rows and the default vdda for the rest."""
    nmos, high, low = groups()
    return [None] * (len(nmos) + len(high)) + ["vddl"] * len(low)


def comparator(layout, name="comparator"):
    """Draw the comparator, returning the cell and its ports."""
    return block(layout, name, rows(), PORTS, supplies=supplies())
