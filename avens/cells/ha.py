"""Half adder (16T): the xor2 network for SUM; COUT = NOR(A_b, B_b) from the xor's input inverters."""
from ..rows_v1 import SlotCell
from .xor2 import rows as xor_rows


def build(cell, slice_name):
    nrow, prow = xor_rows("SUM")
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    nrow += [c("VGND"), g("A_b"), c("COUT"), g("B_b"), c("VGND"), None]
    prow += [c("VPWR"), g("A_b"), "u", g("B_b"), c("COUT"), None]
    sc = SlotCell(cell, slice_name, nrow, prow)
    sc.route(order=["A", "B", "A_b", "B_b", "m", "SUM", "COUT"], pins={"SUM": (10, 1190), "COUT": (22, 1190)})
    sc.input_pins("A", "B")
    return sc.finish()
