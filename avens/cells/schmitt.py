"""6T Schmitt inverter (A -> Y): two series pairs on A, feedback devices on Y from the middle nodes to
the opposite rail.  buf=True adds an output inverter (schmitt_buf, A -> X) sharing the stack's rail
contact (generator v2).  schmitt_inv alone does not route on the v2 grid yet (its feedback devices put
VPWR in the n row and VGND in the p row, and the six rows run out of tracks): it stays on generator v1."""
from ..rows import make, row
from .. import rows_v1


def build(cell, slice_name, buf=False):
    if not buf:
        return _v1(cell, slice_name)
    # the feedback device is an island of one gate: an empty column keeps it off the stack's diffusion
    n = "c:X g:Y c:VGND g:A c:n1 g:A c:Y . . . c:n1 g:Y c:VPWR"
    p = "c:X g:Y c:VPWR g:A c:p1 g:A c:Y . . . c:p1 g:Y c:VGND"
    return make(cell, slice_name, row(n), row(p), pins={"X": None}, inputs=["A"],
                order=["n1", "p1", "VPWR", "VGND", "Y", "X"])


def _v1(cell, slice_name):
    c, g = (lambda n: ("c", n)), (lambda n: ("g", n))
    nrow = [None, c("VGND"), g("A"), c("n1"), g("A"), c("Y"), None, c("n1"), g("Y"), c("VPWR"), None]
    prow = [None, c("VPWR"), g("A"), c("p1"), g("A"), c("Y"), None, c("p1"), g("Y"), c("VGND"), None]
    sc = rows_v1.SlotCell(cell, slice_name, nrow, prow)
    sc.route(order=["n1", "p1", "VPWR", "VGND", "Y"], pins={"Y": (10, 1190)})
    sc.input_pins("A")
    return sc.finish()
