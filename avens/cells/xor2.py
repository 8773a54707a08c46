"""Static CMOS XOR2 / XNOR2 (12T): input inverters, then the complementary network
X = !(A.B + A_b.B_b).  For XNOR2 the inverted inputs drive the other pair: Y = !(A.B_b + A_b.B)."""
from ..rows_v1 import SlotCell


def rows(out, xnor=False):
    """Slot rows of the 12T network with output net `out` (shared with the half adder)."""
    g1, g3, g5, g7 = ("A", "B_b", "B", "A_b") if xnor else ("A", "B", "B_b", "A_b")
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    # slots 1-9: the network (two n stacks, pull-up pairs), 11-15: the input inverters
    nrow = [None, c("VGND"), g(g1), "u", g(g3), c(out), g(g5), "u", g(g7), c("VGND"), None,
            c("A_b"), g("A"), c("VGND"), g("B"), c("B_b"), None]
    prow = [None, c("m"), g(g1), c("VPWR"), g(g3), c("m"), g(g5), c(out), g(g7), c("m"), None,
            c("A_b"), g("A"), c("VPWR"), g("B"), c("B_b"), None]
    return nrow, prow


def build(cell, slice_name, xnor=False):
    out = "Y" if xnor else "X"
    sc = SlotCell(cell, slice_name, *rows(out, xnor))
    sc.route(order=["A", "B", "A_b", "B_b", "m", out], pins={out: (10, 1190)})
    sc.input_pins("A", "B")
    return sc.finish()
