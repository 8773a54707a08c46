"""SERF full adder (10T): xn = XNOR(A, B) by two nfet pass devices and a pfet pair in series;
SUM = XNOR(xn, CIN) the same way; COUT = xn ? A : CIN by one nfet and one pfet pass device."""
from ..rows import make, row


def build(cell, slice_name):
    xnor_n = lambda a, b, o: f"c:{b} g:{a} c:{o} g:{b} c:{a}"
    xnor_p = lambda a, b, o: f"c:VPWR g:{a} u g:{b} c:{o}"
    # an empty column between the parts gives the router room across the gate-pad band
    n = f"{xnor_n('A', 'B', 'xn')} . . . {xnor_n('xn', 'CIN', 'SUM')} . . . c:A g:xn c:COUT"
    p = f"{xnor_p('A', 'B', 'xn')} . . . {xnor_p('xn', 'CIN', 'SUM')} . . . c:CIN g:xn c:COUT"
    return make(cell, slice_name, row(n), row(p), pins={"SUM": None, "COUT": None}, inputs=["A", "B", "CIN"],
                order=["A", "B", "CIN", "xn", "SUM", "COUT"])
