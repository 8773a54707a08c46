"""Inverter, nf fingers per device: A -> Y.  Sources on the rails at the even contacts, drains (Y) at the
odd ones, all fingers on one gate net."""
from ..rows import SlotCell


def fingers(nf, a, y, rail):
    """D G D ... of nf fingers: rail, a, y, a, rail, ..."""
    toks = [f"c:{rail}"]
    for i in range(nf):
        toks += [f"g:{a}", f"c:{y}" if i % 2 == 0 else f"c:{rail}"]
    return toks


def build(cell, slice_name, nf=1):
    from ..rows import row
    n, p = fingers(nf, "A", "Y", "VGND"), fingers(nf, "A", "Y", "VPWR")
    if nf % 2:                      # an odd finger count ends on a drain: one spare column for the pin
        n += [".", "."]
        p += [".", "."]
    sc = SlotCell(cell, slice_name, row(" ".join(n)), row(" ".join(p)), wn=420, wp=1000)
    sc.route(pins={"Y": None})
    sc.input_pins("A")
    return sc.finish()
