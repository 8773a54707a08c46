"""Majority (12T): X_b = !(A.B + C.(A + B)) as a mirror network, then an inverter sharing its rail
contact.  The empty first column gives the router a free column across the gate-pad band."""
from ..rows import make, row


def build(cell, slice_name):
    net = lambda r, m: f". . c:X g:X_b c:{r} g:A u g:B c:X_b g:C c:{m} g:A c:{r} g:B c:{m}"
    return make(cell, slice_name, row(net("VGND", "n1")), row(net("VPWR", "p1")),
                pins={"X": None}, inputs=["A", "B", "C"], order=["X_b", "n1", "p1", "A", "B", "C", "X"])
