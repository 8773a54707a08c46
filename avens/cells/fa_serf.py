"""SERF full adder (10T): xn = XNOR(A, B) by two nfet pass devices and a pfet pair in series;
SUM = XNOR(xn, CIN) the same way; COUT = xn ? A : CIN by one nfet and one pfet pass device."""
from ..rows_v1 import SlotCell


def build(cell, slice_name):
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    # XNOR(a, b) -> o: nfet a passes b, nfet b passes a; pfets a then b in series from VPWR (same columns)
    xnor_n = lambda a, b, o: [c(b), g(a), c(o), g(b), c(a)]
    xnor_p = lambda a, b, o: [c("VPWR"), g(a), "u", g(b), c(o)]
    nrow = [None] + xnor_n("A", "B", "xn") + [None] + xnor_n("xn", "CIN", "SUM") + [None] + [c("A"), g("xn"), c("COUT")] + [None]
    prow = [None] + xnor_p("A", "B", "xn") + [None] + xnor_p("xn", "CIN", "SUM") + [None] + [c("CIN"), g("xn"), c("COUT")] + [None]
    sc = SlotCell(cell, slice_name, nrow, prow)
    last = len(nrow) - 1
    sc.route(order=["A", "B", "CIN", "xn", "SUM", "COUT"], pins={"SUM": (12, 1190), "COUT": (last, 1190)})
    sc.input_pins("A", "B", "CIN")
    return sc.finish()
