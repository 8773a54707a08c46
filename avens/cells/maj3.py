"""Majority (12T): X_b = !(A.B + C.(A + B)) as a mirror network, then an inverter."""
from ..rows_v1 import SlotCell


def build(cell, slice_name):
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    net = lambda rail, mid: [c(rail), g("A"), "u", g("B"), c("X_b"), g("C"), c(mid), g("A"), c(rail), g("B"), c(mid)]
    nrow = [None] + net("VGND", "n1") + [None, c("X"), g("X_b"), c("VGND"), None]
    prow = [None] + net("VPWR", "p1") + [None, c("X"), g("X_b"), c("VPWR"), None]
    sc = SlotCell(cell, slice_name, nrow, prow)
    sc.route(order=["A", "B", "C", "n1", "p1", "X_b", "X"], pins={"X": (16, 1190)})
    sc.input_pins("A", "B", "C")
    return sc.finish()
