"""Buffer: two inverters sharing their rail contact, A -> a_n -> X (three columns, as the kit's).
clkbuf_1 is the same network: at 0.5 V tt the nfet carries 2.39x the pfet's current per width
(reports/devices.md), so n 0.42 / p 1.0 (2.38x) already gives equal rise and fall at tt, which is what a
clock buffer needs; it is a cell of its own so that clock-tree synthesis can name it."""
from ..rows import make, row


def build(cell, slice_name, clk=False):
    return make(cell, slice_name, row("c:a_n g:A c:VGND g:a_n c:X"), row("c:a_n g:A c:VPWR g:a_n c:X"),
                pins={"X": None}, inputs=["A"], wn=420, wp=1000)
