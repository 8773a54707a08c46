"""Reduced-swing full adders: SUM from two 3T XORs (x1 = A^B, SUM = x1^CIN), carry by pass devices
selected by x1 = A^B:
  ptl8:  COUT = x1 ? CIN : A          one pfet (passes A) and one nfet (passes CIN)
  ptl10: COUT = x1 ? CIN : ab         the mux of pass devices, ab = A.B by a GDI AND (G=A, P=0, N=B)
  gdi12: COUT = g1 + g2 by a GDI OR   g1 = A.B, g2 = x1.CIN by GDI ANDs (the reference's 12T)"""
from ..rows_v1 import SlotCell
from .xor3t import xor3t_rows


def build(cell, slice_name, kind="ptl8"):
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    n1, p1 = xor3t_rows("A", "B", "x1")
    n2, p2 = xor3t_rows("x1", "CIN", "SUM")
    if kind == "ptl8":
        nc, pc = [c("CIN"), g("x1"), c("COUT")], [c("A"), g("x1"), c("COUT")]
    elif kind == "ptl10":
        nc = [c("B"), g("A"), c("ab"), None, c("CIN"), g("x1"), c("COUT")]
        pc = [c("VGND"), g("A"), c("ab"), None, c("ab"), g("x1"), c("COUT")]
    else:
        nc = [c("B"), g("A"), c("g1"), None, c("CIN"), g("x1"), c("g2"), None, c("VPWR"), g("g1"), c("COUT")]
        pc = [c("VGND"), g("A"), c("g1"), None, c("VGND"), g("x1"), c("g2"), None, c("g2"), g("g1"), c("COUT")]
    nrow = [None] + n1 + [None] + n2 + [None] + nc + [None]
    prow = [None] + p1 + [None] + p2 + [None] + pc + [None]
    sc = SlotCell(cell, slice_name, nrow, prow)
    last = len(nrow) - 1
    sc.route(order=["A", "B", "x1", "CIN", "ab", "g1", "g2", "SUM", "COUT"],
             pins={"SUM": (10, 1190), "COUT": (last, 1190)})
    sc.input_pins("A", "B", "CIN")
    return sc.finish()
