"""Tie-high / tie-low: a cross-coupled nfet/pfet pair (no gate on a rail).

pfet: S=VPWR G=lo D=hi;  nfet: S=VGND G=hi D=lo.  hi settles at VPWR, lo at VGND.  The nfet island sits
one column left of the pfet island, so the two gates take different gate lines.
out='HI' pins hi (tieh), out='LO' pins lo (tiel).
"""
from ..rows import make, row


def build(cell, slice_name, out="HI"):
    return make(cell, slice_name, row("c:VGND g:HI c:LO . ."), row(". . c:VPWR g:LO c:HI"),
                pins={out: None}, wn=420, wp=1000, order=["LO", "HI"])
