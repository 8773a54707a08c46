"""NAND2, drive 1 or 2: Y = !(A.B).  nfets in series (B next to Y, A next to VGND), pfets in parallel.
Drive 2 mirrors the drive-1 stack about a shared VGND contact (n) and a shared Y contact (p)."""
from ..rows import make, row


def build(cell, slice_name, nf=1):
    if nf == 1:
        n, p = "c:VGND g:A u g:B c:Y", "c:VPWR g:A c:Y g:B c:VPWR"
    else:
        n, p = "c:Y g:B u g:A c:VGND g:A u g:B c:Y", "c:VPWR g:B c:Y g:A c:VPWR g:A c:Y g:B c:VPWR"
    return make(cell, slice_name, row(n), row(p), pins={"Y": None}, inputs=["A", "B"], wn=420, wp=800)
