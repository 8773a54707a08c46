"""28T mirror full adder: COUT_b = !(A.B + CIN.(A + B)), SUM_b = !(A.B.CIN + COUT_b.(A + B + CIN)),
both as mirror networks (n and p alike), each followed by its output inverter so that COUT_b and
SUM_b run on one routing row end to end."""
from ..rows_v1 import SlotCell


def build(cell, slice_name):
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    carry = lambda r, m: [c(r), g("A"), "u", g("B"), c("COUT_b"), g("CIN"), c(m), g("A"), c(r), g("B"), c(m)]
    summ = lambda r, m: [c(r), g("A"), c(m), g("B"), c(r), g("CIN"), c(m), g("COUT_b"), c("SUM_b"),
                         g("CIN"), "u", g("B"), "u", g("A"), c(r)]
    inv = lambda r, o, i: [c(o), g(i), c(r)]
    row = lambda r, m1, m2: ([None] + carry(r, m1) + [None] + inv(r, "COUT", "COUT_b") + [None] + summ(r, m2)
                             + [None] + inv(r, "SUM", "SUM_b") + [None])
    sc = SlotCell(cell, slice_name, row("VGND", "n1", "n2"), row("VPWR", "p1", "p2"))
    sc.route(order=["n1", "p1", "n2", "p2", "A", "B", "CIN", "COUT_b", "SUM_b", "COUT", "SUM"],
             pins={"COUT": (12, 1190), "SUM": (36, 1190)})
    sc.input_pins("A", "B", "CIN")
    return sc.finish()
