"""6T Schmitt inverter (A -> Y): two series pairs on A, feedback devices on Y from the middle nodes to
the opposite rail.  buf=True adds an output inverter (schmitt_buf, A -> X)."""
from ..rows import SlotCell


def build(cell, slice_name, buf=False):
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    nrow = [None, c("VGND"), g("A"), c("n1"), g("A"), c("Y"), None, c("n1"), g("Y"), c("VPWR"), None]
    prow = [None, c("VPWR"), g("A"), c("p1"), g("A"), c("Y"), None, c("p1"), g("Y"), c("VGND"), None]
    pins = {"Y": (10, 1190)}
    if buf:
        nrow += [c("X"), g("Y"), c("VGND"), None]
        prow += [c("X"), g("Y"), c("VPWR"), None]
        pins = {"X": (14, 1190)}
    sc = SlotCell(cell, slice_name, nrow, prow)
    sc.route(order=["n1", "p1", "VPWR", "VGND", "Y", "X"], pins=pins)
    sc.input_pins("A")
    return sc.finish()
