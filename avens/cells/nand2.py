"""NAND2, drive 1 or 2: Y = !(A.B).  nfets in series (B next to Y, A next to VGND), pfets in parallel.
Drive 2 mirrors the drive-1 stack about a shared VGND contact (n) and a shared Y contact (p)."""
from ..rows import make, row


WN, WP = 420, 800


def narrow(room_n, room_p, nf=1, **_):
    """The narrow goal's fold: drive 2 as one nand2_1 network at twice the widths, if the rows hold it.
    Its LVS reference is then the nand2_1 schematic at twice its widths (two stacks become one)."""
    if nf == 2 and 2 * WN <= room_n and 2 * WP <= room_p:
        return {"params": {"nf": 1, "wn": 2 * WN, "wp": 2 * WP}, "schematic": "nand2_1", "scale": 2}
    return None


def build(cell, slice_name, nf=1, wn=WN, wp=WP):
    if nf == 1:
        n, p = "c:VGND g:A u g:B c:Y", "c:VPWR g:A c:Y g:B c:VPWR"
    else:
        n, p = "c:Y g:B u g:A c:VGND g:A u g:B c:Y", "c:VPWR g:B c:Y g:A c:VPWR g:A c:Y g:B c:VPWR"
    return make(cell, slice_name, row(n), row(p), pins={"Y": None}, inputs=["A", "B"], wn=wn, wp=wp)
