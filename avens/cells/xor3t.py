"""Reduced-swing XORs on the tri-state-inverter idea (the reference's 3T XOR).

xor_3t: X = A ^ B.  An inverter on B whose pfet is supplied by A (so it only pulls up when A is high)
plus a pfet pass device, gate A, that passes B when A is low.  For A=0, B=1 the pass pfet overdrives the
inverter's nfet: it is drawn as three 0.8 um fingers against one 0.42 um nfet (at 0.5 V the lvt nfet
carries 2.4x the pfet current per um).  A=B=0 gives a weak low (both pfets pass 0).
`xor3t_rows` gives the rows of one such XOR (text), for the adders.

The narrow goal folds the three pass fingers into two of 1.2 um (the same 2.4 um): one column fewer.
The inverter pfet shares their diffusion, which holds one width, so it becomes 1.2 um too (stronger;
stated for LVS as a device of its own)."""
from ..rows import make, row

WP, FOLD = 800, 1200


def xor3t_rows(a, b, out, fold=None):
    if fold:
        return (f"c:VGND g:{b} c:{out} . . . .", f"c:{a} g:{b}@{fold} c:{out} g:{a} c:{b} g:{a} c:{out}")
    return (f"c:VGND g:{b} c:{out} . . . . . .",
            f"c:{a} g:{b} c:{out} g:{a} c:{b} g:{a} c:{out} g:{a} c:{b}")


def folded(room_p, *xors):
    """The fold of the XORs (a, b, out) if the p row holds it: build parameters and the devices it
    changes (kind, gate, source/drain nets, W nm)."""
    if 3 * WP != 2 * FOLD or FOLD > room_p:
        return None
    return {"params": {"fold": FOLD}, "devices": [("p", b, (a, out), FOLD) for a, b, out in xors]}


def narrow(room_n, room_p, **_):
    return folded(room_p, ("A", "B", "X"))


def build(cell, slice_name, fold=None):
    n, p = xor3t_rows("A", "B", "X", fold)
    return make(cell, slice_name, row(n), row(p), pins={"X": None}, inputs=["A", "B"], order=["A", "B", "X"])
