"""Tri-state inverter (6T): Z = !A when EN, else high impedance; EN_B made inside by an inverter.
EN (nfet) and EN_B (pfet) sit in different columns, so no gate is split."""
from ..rows_v1 import SlotCell


def build(cell, slice_name):
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    nrow = [None, c("VGND"), g("A"), "u", g("EN"), c("Z"), None, None, None, c("EN_B"), g("EN"), c("VGND"), None]
    prow = [None, c("VPWR"), g("A"), c("p1"), None, c("p1"), g("EN_B"), c("Z"), None, c("EN_B"), g("EN"), c("VPWR"), None]
    sc = SlotCell(cell, slice_name, nrow, prow)
    sc.route(order=["p1", "EN", "EN_B", "Z"], pins={"Z": (8, 1190)})
    sc.input_pins("A", "EN")
    return sc.finish()
