"""Reduced-swing full adders: SUM from two 3T XORs (x1 = A^B, SUM = x1^CIN), carry by pass devices
selected by x1 = A^B:
  ptl8:  COUT = x1 ? CIN : A          pfets (pass A) and nfets (pass CIN)
  ptl10: COUT = x1 ? CIN : ab         the mux of pass devices, ab = A.B by a GDI AND (G=A, P=0, N=B)
  gdi12: COUT = g1 + g2 by a GDI OR   g1 = A.B, g2 = x1.CIN by GDI ANDs (the reference's 12T)

ptl8 is re-sized for 0.5 V (sizing bench, reports/sizing.md): the first XOR's A-passing pfet is thirteen
0.8 um fingers (x1's weak low, about 0.1 V, gates the carry); the second XOR takes CIN, a driven input, on
its supply port (CIN supplies the current, x1 only gates it) with three fingers; the carry is eight
nfet fingers (0.42 um) under eight pfet fingers (0.8 um) on one gate line each.  Its raw levels still
miss the band (a pfet passes a 0 only to about 0.17 V with x1's weak low on its gate); `fa_ptl8r`
restores SUM through schmitt_buf_hl and COUT through schmitt_buf_lh inside the cell.
ptl10 and gdi12 keep the first-release sizes (no sizing brought them within the band or restorable)."""
from ..rows import make, row
from .schmitt import buffer_rows
from .xor3t import folded, xor3t_rows

CARRY = {
    "ptl10": ("c:B g:A c:ab . . . c:CIN g:x1 c:COUT", "c:VGND g:A c:ab . . . c:ab g:x1 c:COUT"),
    "gdi12": ("c:B g:A c:g1 . . . c:CIN g:x1 c:g2 . . . c:VPWR g:g1 c:COUT",
              "c:VGND g:A c:g1 . . . c:VGND g:x1 c:g2 . . . c:g2 g:g1 c:COUT"),
}
CARRY_FINGERS = 8


def narrow(room_n, room_p, kind="ptl8", restored=False, **_):
    """ptl10 and gdi12: both one-finger XORs folded (xor3t), two columns fewer.  ptl8 has no fold (its
    fingers stay 0.8 um: xor3t)."""
    return None if kind == "ptl8" else folded(room_p, ("A", "B", "x1"), ("x1", "CIN", "SUM"))


def _fingers(a, b, gate, k, w=""):
    """k parallel fingers on gate between nets a and b, sharing contacts: c:a g c:b g c:a ..."""
    ends = [a, b]
    return f"c:{a}" + "".join(f" g:{gate}{w} c:{ends[(i + 1) % 2]}" for i in range(k))


def ptl8_parts(sum_net="SUM", cout_net="COUT"):
    """(n, p) rows of the three parts of ptl8: the second XOR (SUM), the first (x1), the carry."""
    return (xor3t_rows("CIN", "x1", sum_net, fingers=3), xor3t_rows("A", "B", "x1", fingers=13),
            (_fingers("CIN", cout_net, "x1", CARRY_FINGERS), _fingers("A", cout_net, "x1", CARRY_FINGERS)))


def _join(parts, sep):
    return tuple(sep.join(p[k] for p in parts) for k in (0, 1))


def build(cell, slice_name, kind="ptl8", restored=False, fold=None):
    order = ["A", "B", "x1", "CIN", "ab", "g1", "g2", "SUM", "COUT"]
    if kind == "ptl8" and not restored:
        xs, x1, carry = ptl8_parts()
        n, p = _join([_join([x1, xs], " . "), carry], " . . . ")
    elif kind == "ptl8":        # each buffer beside the part that drives it: SUM's | XORs | carry | COUT's
        xs, x1, carry = ptl8_parts("s_raw", "c_raw")
        n, p = _join([buffer_rows("hl", "s_raw", "SUM", "s"), _join([xs, x1], " . "), carry,
                      buffer_rows("lh", "c_raw", "COUT", "c")], " . . . ")
        order = ["A", "B", "x1", "CIN", "s_raw", "c_raw"] + order[-2:]
    else:
        n1, p1 = xor3t_rows("A", "B", "x1", fold=fold)
        n2, p2 = xor3t_rows("x1", "CIN", "SUM", fold=fold)
        nc, pc = CARRY[kind]
        n, p = f"{n1} . {n2} . . . {nc}", f"{p1} . {p2} . . . {pc}"
    return make(cell, slice_name, row(n), row(p), pins={"SUM": None, "COUT": None}, inputs=["A", "B", "CIN"],
                order=order)
