"""Buffer: two inverters sharing their rail contact, A -> a_n -> X (kit-style, three columns)."""
from ..rows import SlotCell, row


def build(cell, slice_name):
    sc = SlotCell(cell, slice_name, row("c:a_n g:A c:VGND g:a_n c:X"), row("c:a_n g:A c:VPWR g:a_n c:X"),
                  wn=420, wp=1000)
    sc.route(pins={"X": None})
    sc.input_pins("A")
    return sc.finish()
