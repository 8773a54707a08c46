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
- variant "lh" (weak-high inputs: gdi_f2's 0.29 V high, a pass-transistor carry's 0.3 V): no n feedback
  device (it is what keeps VIH above 0.25 V in the 6T); the p stack (0.42 um) is two in series above the
  feedback node and one below it, against one 0.55 um nfet, and the p feedback device three 0.42 um in
  series (it holds p1 little, so VIL rises close to VIH): VIH about 0.25 V, VIL about 0.22 V (schematic,
  tt).  A window this narrow is what the 8T carry leaves: its low decays to about 0.18 V only at the end
  of a 20 us vector, its high rises to about 0.30 V (reports/sizing.md)."""
from ..rows import make, row

LONG = "@420:320"
# the buffers' rows in text, nets named as in the schematics; buffer_rows() renames them
ROWS = {
    "hl": ("c:X g:Y@420 c:VGND g:A c:n1 g:A c:Y . . . c:n1 g:Y c:VPWR . . . .",
           f"c:X g:Y@420 c:VPWR g:A c:p1 g:A c:Y . . . c:p1 g:Y@420 u g:Y{LONG} u g:Y c:VGND"),
    "lh": ("c:X g:Y@550 c:VGND g:A c:Y" + " ." * 14,
           "c:X g:Y@420 c:VPWR g:A u g:A c:p1 g:A c:Y . . . c:p1 g:Y@420 u g:Y u g:Y c:VGND"),
}


def buffer_rows(variant, a, x, tag):
    """(n, p) rows of a Schmitt buffer variant with input a, output x and internal nets suffixed _tag."""
    names = {"A": a, "X": x, "Y": f"y_{tag}", "n1": f"n1_{tag}", "p1": f"p1_{tag}"}

    def ren(text):
        out = []
        for t in text.split():
            if ":" in t:
                kind, rest = t.split(":", 1)
                net, at, size = rest.partition("@")
                t = f"{kind}:{names.get(net, net)}{at}{size}"
            out.append(t)
        return " ".join(out)
    n, p = ROWS[variant]
    return ren(n), ren(p)


def build(cell, slice_name, buf=False, variant=None):
    out, order = "Y", ["n1", "p1", "VPWR", "VGND", "Y", "X"]
    if variant:
        n, p = ROWS[variant]
        out = "X"
    else:
        # the feedback device is an island of one gate: an empty column keeps it off the stack's diffusion
        n = "c:VGND g:A c:n1 g:A c:Y . . . c:n1 g:Y c:VPWR"
        p = "c:VPWR g:A c:p1 g:A c:Y . . . c:p1 g:Y c:VGND"
        if buf:                 # the output inverter shares the stack's rail contact
            n, p, out = "c:X g:Y " + n, "c:X g:Y " + p, "X"
    return make(cell, slice_name, row(n), row(p), pins={out: None}, inputs=["A"], order=order)
