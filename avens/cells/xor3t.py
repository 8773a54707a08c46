"""Reduced-swing XORs on the tri-state-inverter idea (the reference's 3T XOR).

xor_3t: X = A ^ B.  An inverter on B whose pfet is supplied by A (so it only pulls up when A is high)
plus a pfet pass device, gate A, that passes B when A is low.  For A=0, B=1 the pass pfet overdrives the
inverter's nfet: it is drawn as three 0.8 um fingers against one 0.42 um nfet (at 0.5 V the lvt nfet
carries 2.4x the pfet current per um).  A=B=0 gives a weak low (both pfets pass 0).
`xor3t_rows` gives the rows of one such XOR (text), for the adders."""
from ..rows import make, row


def xor3t_rows(a, b, out):
    return (f"c:VGND g:{b} c:{out} . . . . . .",
            f"c:{a} g:{b} c:{out} g:{a} c:{b} g:{a} c:{out} g:{a} c:{b}")


def build(cell, slice_name):
    n, p = xor3t_rows("A", "B", "X")
    return make(cell, slice_name, row(n), row(p), pins={"X": None}, inputs=["A", "B"], order=["A", "B", "X"])
