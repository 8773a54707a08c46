"""AOI21 and OAI21 (6T each), one module for the pair of duals.
AOI21: Y = !(A1.A2 + B1): n = A1-A2 stack beside B1; p = (A1 || A2) in series with B1 through node m.
OAI21: Y = !((A1 + A2).B1): n = (A1 || A2) in series with B1 through node m; p = A1-A2 stack beside B1.
AOI21 has an empty last column: in four columns the three gate pads fill the pad band, node m takes the
row above it and the grid router finds no way for Y from the n row to the p row (every ordering and pad
placement tried), so the cell is five columns, 1.25x the kit's a21oi_1 (over the 1.20 goal, reported)."""
from ..rows import make, row

STACK = "c:{r} g:A2 u g:A1 c:Y g:B1 c:{r}"       # two in series from Y to the rail, B1 from Y to the rail
PAR = "c:m g:A2 c:{r} g:A1 c:m g:B1 c:Y"         # A1 || A2 from the rail to m, B1 from m to Y


def build(cell, slice_name, oai=False):
    if not oai:
        n, p = STACK.format(r="VGND") + " . .", PAR.format(r="VPWR") + " . ."
    else:
        n, p = PAR.format(r="VGND"), STACK.format(r="VPWR")
    return make(cell, slice_name, row(n), row(p), pins={"Y": None}, inputs=["A1", "A2", "B1"],
                order=["m", "A1", "A2", "B1", "Y"], wn=420, wp=800)
