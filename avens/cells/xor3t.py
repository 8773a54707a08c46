"""Reduced-swing XORs on the tri-state-inverter idea (the reference's 3T XOR).

xor_3t: X = A ^ B.  An inverter on B whose pfet is supplied by A (so it only pulls up when A is high)
plus a pfet pass device, gate A, that passes B when A is low.  For A=0, B=1 the pass pfet overdrives the
inverter's nfet: three 0.8 um fingers against one 0.42 um nfet.  A=B=0 gives a weak low: both pfets pass
a 0 and stall near their threshold, so the A-passing pfet is nine 0.8 um fingers (sizing bench,
`make sizing`, reports/sizing.md).  The fingers must be separate 0.8 um devices: the kit's pfet model
is binned by finger width, and one wide finger passes a 0 worse than one of 0.8 um.
`xor3t_rows` gives the rows of one such XOR (text), for the adders: `fingers` A-passing fingers."""
from ..rows import make, row


def xor3t_rows(a, b, out, fingers=1):
    if fingers % 2 == 0:
        raise ValueError("xor3t_rows: an odd number of A-passing fingers (the pass device starts on out)")
    ends = [a, out]
    p = f"c:{a}" + "".join(f" g:{b} c:{ends[(k + 1) % 2]}" for k in range(fingers))
    p += f" g:{a} c:{b} g:{a} c:{out} g:{a} c:{b}"
    n = f"c:VGND g:{b} c:{out}" + " . ." * (fingers + 2)
    return n, p


def build(cell, slice_name):
    n, p = xor3t_rows("A", "B", "X", fingers=9)
    return make(cell, slice_name, row(n), row(p), pins={"X": None}, inputs=["A", "B"], order=["A", "B", "X"])
