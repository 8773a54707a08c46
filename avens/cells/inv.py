"""Inverter, nf fingers per device: A -> Y.  Sources on the rails at the even contacts, drains (Y) at the
odd ones, all fingers on one gate net."""
from ..rows import make, row


def fingers(nf, a, y, rail):
    """D G D ... of nf fingers: rail, a, y, a, rail, ..."""
    toks = [f"c:{rail}"]
    for i in range(nf):
        toks += [f"g:{a}", f"c:{y}" if i % 2 == 0 else f"c:{rail}"]
    return toks


def build(cell, slice_name, nf=1):
    n, p = fingers(nf, "A", "Y", "VGND"), fingers(nf, "A", "Y", "VPWR")
    if nf % 2:                      # an odd finger count ends on a drain: one spare column for the pin
        n += [".", "."]
        p += [".", "."]
    return make(cell, slice_name, row(" ".join(n)), row(" ".join(p)), pins={"Y": None}, inputs=["A"],
                wn=420, wp=1000)
