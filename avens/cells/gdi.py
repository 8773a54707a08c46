"""GDI cells: one pfet and one nfet with a common gate G, their outer diffusions on inputs.
F1: Y = !G & P (nfet to VGND); F2: Y = !G | N (pfet to VPWR).  The pfet body is VPWR (the slice's one
n-well); reports/swing.md measures the P-input n-well island option against it."""
from ..rows import make, row


def build(cell, slice_name, f=1):
    if f == 1:
        n, p, src = "c:VGND g:G c:Y . .", "c:P g:G c:Y . .", "P"
    else:
        n, p, src = "c:N g:G c:Y . .", "c:VPWR g:G c:Y . .", "N"
    return make(cell, slice_name, row(n), row(p), pins={"Y": None, src: None}, inputs=["G"], order=["Y"])
