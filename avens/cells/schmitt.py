"""6T Schmitt inverter (A -> Y): two series pairs on A, feedback devices on Y from the middle nodes to
the opposite rail.  buf=True adds an output inverter (schmitt_buf, A -> X) sharing the stack's rail
contact."""
from ..rows import make, row


def build(cell, slice_name, buf=False):
    # the feedback device is an island of one gate: an empty column keeps it off the stack's diffusion
    n = "c:VGND g:A c:n1 g:A c:Y . . . c:n1 g:Y c:VPWR"
    p = "c:VPWR g:A c:p1 g:A c:Y . . . c:p1 g:Y c:VGND"
    out = "Y"
    if buf:                 # the output inverter shares the stack's rail contact
        n, p, out = "c:X g:Y " + n, "c:X g:Y " + p, "X"
    return make(cell, slice_name, row(n), row(p), pins={out: None}, inputs=["A"],
                order=["n1", "p1", "VPWR", "VGND", "Y", "X"])
