"""Inverter, nf fingers per device: A -> Y.  Sources on the rails at the even contacts, drains (Y) at the
odd ones, all fingers on one gate net."""
from ..rows import make, row


def fingers(nf, a, y, rail):
    """D G D ... of nf fingers: rail, a, y, a, rail, ..."""
    toks = [f"c:{rail}"]
    for i in range(nf):
        toks += [f"g:{a}", f"c:{y}" if i % 2 == 0 else f"c:{rail}"]
    return toks


WN, WP = 420, 1000          # per finger (the schematics' sizes)


def narrow(room_n, room_p, nf=1, **_):
    """The narrow goal's fold: the fewest fingers that hold the same total widths exactly (5 nm grid)
    in rows room_n / room_p wide; None if no fold saves a finger."""
    for f in range(1, nf):
        wn, wp = nf * WN / f, nf * WP / f
        if wn % 5 == 0 and wp % 5 == 0 and wn <= room_n and wp <= room_p:
            return {"params": {"nf": f, "wn": int(wn), "wp": int(wp)}}
    return None


def build(cell, slice_name, nf=1, wn=WN, wp=WP):
    n, p = fingers(nf, "A", "Y", "VGND"), fingers(nf, "A", "Y", "VPWR")
    if nf % 2:                      # an odd finger count ends on a drain: one spare column for the pin
        n += [".", "."]
        p += [".", "."]
    return make(cell, slice_name, row(" ".join(n)), row(" ".join(p)), pins={"Y": None}, inputs=["A"],
                wn=wn, wp=wp)
