"""Schmitt inverter and buffers.  schmitt_inv (A -> Y): two series pairs on A, feedback devices on Y from
the middle nodes to the opposite rail.  buf=True adds an output inverter (schmitt_buf, A -> X) sharing
the stack's rail contact.  Sized by the bench (`make sizing`, reports/sizing.md); thresholds after
extraction are in reports/status.md and reports/swing.md.

The variants restore reduced-swing outputs; stacks are 0.42 um (a small input gate) and the thresholds
are set by channel length.  A gate longer than 0.18 um cannot sit beside a diffusion contact
(licon.11), so a long device is drawn between two uncontacted diffusions, with a short device of the
same gate on each side (three in series).
- variant "hl" (weak-low inputs, e.g. gdi_f1's 0.14 V low): the p feedback device is three in series
  (0.15 / 0.32 / 0.15 um), so it holds the middle node less and VIL rises to about 0.29 V (VIH 0.34 V).
- variant "lh" (weak-high inputs: gdi_f2's 0.29 V high, a pass-transistor carry's 0.33 V): no n feedback
  device (it is what keeps VIH above 0.25 V in the 6T); the p stack is three in series above the
  feedback node and one below it, against two parallel nfets, all 0.42 um: VIH about 0.24 V, VIL about
  0.19 V (schematic, tt).  A long device in the p stack would lower both (VIL 0.13 V at L 0.32 um), below
  the 0.17 V low of the restored 8T adder's carry (reports/sizing.md)."""
from ..rows import make, row

LONG = "@420:320"


def build(cell, slice_name, buf=False, variant=None):
    out, order = "Y", ["n1", "p1", "VPWR", "VGND", "Y", "X"]
    if variant == "hl":
        n = "c:X g:Y@420 c:VGND g:A c:n1 g:A c:Y . . . c:n1 g:Y c:VPWR . . . ."
        p = f"c:X g:Y@420 c:VPWR g:A c:p1 g:A c:Y . . . c:p1 g:Y@420 u g:Y{LONG} u g:Y c:VGND"
        out = "X"
    elif variant == "lh":
        n = "c:X g:Y c:VGND g:A c:Y . . . c:Y g:A c:VGND . . . . . ."
        p = "c:X g:Y@420 c:VPWR g:A u g:A u g:A c:p1 g:A c:Y . . . c:p1 g:Y@420 c:VGND"
        out = "X"
    else:
        # the feedback device is an island of one gate: an empty column keeps it off the stack's diffusion
        n = "c:VGND g:A c:n1 g:A c:Y . . . c:n1 g:Y c:VPWR"
        p = "c:VPWR g:A c:p1 g:A c:Y . . . c:p1 g:Y c:VGND"
        if buf:                 # the output inverter shares the stack's rail contact
            n, p, out = "c:X g:Y " + n, "c:X g:Y " + p, "X"
    return make(cell, slice_name, row(n), row(p), pins={out: None}, inputs=["A"], order=order)
