"""Tie-high / tie-low: a cross-coupled nfet/pfet pair (no gate on a rail).

pfet: S=VPWR G=lo D=hi;  nfet: S=VGND G=hi D=lo.  hi settles at VPWR, lo at VGND.  The nfet sits in the
left half, the pfet in the right; lo reaches the pfet gate in li1, hi reaches the nfet gate in met1.
out='HI' pins hi (tieh), out='LO' pins lo (tiel).
"""
from ..layout import Cell


def build(cell, slice_name, out="HI"):
    c = Cell(cell, slice_name, ncols=5)
    n = c.mos("n", 2)                 # S 460, G 690, D 920 (lo)
    p = c.mos("p", 6)                 # S 1380, G 1610, D 1840 (hi)
    c.to_rail(n, 0)
    c.to_rail(p, 0)
    gn = c.gate_to_band(n, 0)
    c.pad(gn, 315)                    # hi pad, left
    gp = c.gate_to_band(p, 0)
    pad_lo = 1150
    c.pad(gp, pad_lo)                 # lo pad
    lo_top = c.slice.pin_tracks[0]
    c.li(n.sd(1) - 85, n.li_span(1)[0], n.sd(1) + 85, lo_top)     # lo: nfet drain up to the pin track
    c.li_bar(n.sd(1), pad_lo)
    c.li(n.sd(1) - 85, c.slice.pad_y - 165, pad_lo + 85, lo_top)  # fill the notch between strip and pad (li.3)
    hi_y = p.li_span(1)[0] + 85
    c.met1_route([(315, c.slice.pad_y), (p.sd(1), c.slice.pad_y), (p.sd(1), hi_y)])
    if out == "HI":
        c.pad_pin("HI", 0, 315)
    else:
        c.pin("LO", 2)
    return c.finish()
