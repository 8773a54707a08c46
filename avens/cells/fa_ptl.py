"""Reduced-swing full adders: SUM from two 3T XORs (x1 = A^B, SUM = x1^CIN), carry by pass devices
selected by x1 = A^B:
  ptl8:  COUT = x1 ? CIN : A          one pfet (passes A) and one nfet (passes CIN)
  ptl10: COUT = x1 ? CIN : ab         the mux of pass devices, ab = A.B by a GDI AND (G=A, P=0, N=B)
  gdi12: COUT = g1 + g2 by a GDI OR   g1 = A.B, g2 = x1.CIN by GDI ANDs (the reference's 12T)"""
from ..rows import make, row
from .xor3t import folded, xor3t_rows

CARRY = {
    "ptl8": ("c:CIN g:x1 c:COUT", "c:A g:x1 c:COUT"),
    "ptl10": ("c:B g:A c:ab . . . c:CIN g:x1 c:COUT", "c:VGND g:A c:ab . . . c:ab g:x1 c:COUT"),
    "gdi12": ("c:B g:A c:g1 . . . c:CIN g:x1 c:g2 . . . c:VPWR g:g1 c:COUT",
              "c:VGND g:A c:g1 . . . c:VGND g:x1 c:g2 . . . c:g2 g:g1 c:COUT"),
}


def narrow(room_n, room_p, **_):
    """Both XORs folded (xor3t): two columns fewer."""
    return folded(room_p, ("A", "B", "x1"), ("x1", "CIN", "SUM"))


def build(cell, slice_name, kind="ptl8", fold=None):
    n1, p1 = xor3t_rows("A", "B", "x1", fold)
    n2, p2 = xor3t_rows("x1", "CIN", "SUM", fold)
    nc, pc = CARRY[kind]
    return make(cell, slice_name, row(f"{n1} . {n2} . . . {nc}"), row(f"{p1} . {p2} . . . {pc}"),
                pins={"SUM": None, "COUT": None}, inputs=["A", "B", "CIN"],
                order=["A", "B", "x1", "CIN", "ab", "g1", "g2", "SUM", "COUT"])
