"""Buffer: two inverters sharing their rail contact, A -> a_n -> X (three columns, as the kit's)."""
from ..rows import make, row


def build(cell, slice_name):
    return make(cell, slice_name, row("c:a_n g:A c:VGND g:a_n c:X"), row("c:a_n g:A c:VPWR g:a_n c:X"),
                pins={"X": None}, inputs=["A"], wn=420, wp=1000)
