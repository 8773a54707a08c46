"""2:1 multiplexer, static CMOS (12T): X = S ? A1 : A0, every input on gates only, output full swing.
S_B = !S; X_b = AOI22 = !(A0.S_B + A1.S); X = !X_b.
Left: the output inverter and the S inverter sharing their rail contact.  An empty column (the router's
way across the gate-pad band for S_B and X_b).  Right: the AOI22 (n: the A0-S_B and S-A1 stacks on a
shared VGND contact; p: the pairs A0 || S_B and S || A1 in series through node m)."""
from ..rows import make, row


def build(cell, slice_name):
    n = "c:X g:X_b c:VGND g:S c:S_B . . . c:X_b g:A0 u g:S_B c:VGND g:S u g:A1 c:X_b"
    p = "c:X g:X_b c:VPWR g:S c:S_B . . . c:m g:A0 c:VPWR g:S_B c:m g:S c:X_b g:A1 c:m"
    return make(cell, slice_name, row(n), row(p), pins={"X": None}, inputs=["A0", "A1", "S"], wn=420, wp=800)
