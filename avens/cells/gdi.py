"""GDI cells: one pfet and one nfet with a common gate G, their outer diffusions on inputs.
F1: Y = !G & P (nfet to VGND); F2: Y = !G | N (pfet to VPWR).  The pfet body is VPWR (the slice's one
n-well); reports/swing.md measures the P-input n-well island option against it."""
from ..rows import SlotCell


def build(cell, slice_name, f=1):
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    if f == 1:
        nrow = [None, c("VGND"), g("G"), c("Y"), None]
        prow = [None, c("P"), g("G"), c("Y"), None]
        src, node = "P", (1, 1870)
    else:
        nrow = [None, c("N"), g("G"), c("Y"), None]
        prow = [None, c("VPWR"), g("G"), c("Y"), None]
        src, node = "N", (1, 510)
    sc = SlotCell(cell, slice_name, nrow, prow)
    sc.route(order=["Y"], pins={"Y": (4, 1190), src: node})
    sc.input_pins("G")
    return sc.finish()
