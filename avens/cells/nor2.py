"""NOR2: Y = !(A + B).  nfets in parallel, pfets in series (B next to Y, A next to VPWR)."""
from ..rows import make, row


def build(cell, slice_name):
    return make(cell, slice_name, row("c:VGND g:A c:Y g:B c:VGND"), row("c:VPWR g:A u g:B c:Y"),
                pins={"Y": None}, inputs=["A", "B"], wn=420, wp=800)
