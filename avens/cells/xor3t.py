"""Reduced-swing XORs on the tri-state-inverter idea (the reference's 3T XOR).

xor_3t: X = A ^ B.  An inverter on B whose pfet is supplied by A (so it only pulls up when A is high)
plus a pfet pass device, gate A, that passes B when A is low.  For A=0, B=1 the pass pfet overdrives the
inverter's nfet: three 0.8 um fingers against one 0.42 um nfet.  A=B=0 gives a weak low: both pfets pass
a 0 and stall near their threshold, so the A-passing pfet is nine 0.8 um fingers (sizing bench,
`make sizing`, reports/sizing.md).  The fingers must be separate 0.8 um devices: the kit's pfet model
is binned by finger width, and one wide finger passes a 0 worse than one of 0.8 um.
`xor3t_rows` gives the rows of one such XOR (text), for the adders: `fingers` A-passing fingers.

The narrow goal folds the three pass fingers of a one-finger XOR (the adders ptl10 and gdi12) into two
of 1.2 um (the same 2.4 um): one column fewer.  The inverter pfet shares their diffusion, which holds
one width, so it becomes 1.2 um too (stronger; stated for LVS as a device of its own).  xor_3t itself and
ptl8 have no fold: their A-passing fingers must stay 0.8 um wide (the model bins above)."""
from ..rows import make, row

WP, FOLD = 800, 1200


def xor3t_rows(a, b, out, fingers=1, fold=None):
    if fingers % 2 == 0:
        raise ValueError("xor3t_rows: an odd number of A-passing fingers (the pass device starts on out)")
    if fold:
        if fingers != 1:
            raise ValueError("xor3t_rows: only a one-finger XOR folds")
        return (f"c:VGND g:{b} c:{out} . . . .", f"c:{a} g:{b}@{fold} c:{out} g:{a} c:{b} g:{a} c:{out}")
    ends = [a, out]
    p = f"c:{a}" + "".join(f" g:{b} c:{ends[(k + 1) % 2]}" for k in range(fingers))
    p += f" g:{a} c:{b} g:{a} c:{out} g:{a} c:{b}"
    n = f"c:VGND g:{b} c:{out}" + " . ." * (fingers + 2)
    return n, p


def folded(room_p, *xors):
    """The fold of one-finger XORs (a, b, out) if the p row holds it: build parameters and the devices it
    changes (kind, gate, source/drain nets, W nm)."""
    if 3 * WP != 2 * FOLD or FOLD > room_p:
        return None
    return {"params": {"fold": FOLD}, "devices": [("p", b, (a, out), FOLD) for a, b, out in xors]}


def build(cell, slice_name):
    n, p = xor3t_rows("A", "B", "X", fingers=9)
    return make(cell, slice_name, row(n), row(p), pins={"X": None}, inputs=["A", "B"], order=["A", "B", "X"])
