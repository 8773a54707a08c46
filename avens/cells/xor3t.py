"""Reduced-swing XORs on the tri-state-inverter idea (the reference's 3T XOR).

xor_3t: X = A ^ B.  An inverter on B whose pfet is supplied by A (so it only pulls up when A is high)
plus a pfet pass device, gate A, that passes B when A is low.  For A=0, B=1 the pass pfet overdrives the
inverter's nfet: it is drawn as three 0.8 um fingers against one 0.42 um nfet (at 0.5 V the lvt nfet
carries 2.4x the pfet current per um).  A=B=0 gives a weak low (both pfets pass 0).
`xor3t_rows` gives the slot rows of one such XOR, for the adders."""
from ..rows_v1 import SlotCell


def xor3t_rows(a, b, out):
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    nrow = [c("VGND"), g(b), c(out), None, None, None, None, None, None]
    prow = [c(a), g(b), c(out), g(a), c(b), g(a), c(out), g(a), c(b)]
    return nrow, prow


def build(cell, slice_name):
    n, p = xor3t_rows("A", "B", "X")
    sc = SlotCell(cell, slice_name, [None] + n + [None], [None] + p + [None])
    sc.route(order=["A", "B", "X"], pins={"X": (10, 1190)})
    sc.input_pins("A", "B")
    return sc.finish()
