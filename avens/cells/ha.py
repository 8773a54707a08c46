"""Half adder (16T): SUM by the 10T XOR2 (NOR + AOI21); COUT = A.B by a NAND and an inverter that
shares the NAND's rail contact."""
from ..rows import make, row
from .xor2 import rows as xor_rows


def build(cell, slice_name):
    n, p = xor_rows("SUM")
    n += " . c:COUT g:nd c:VGND g:B u g:A c:nd"
    p += " . c:COUT g:nd c:VPWR g:B c:nd g:A c:VPWR"
    return make(cell, slice_name, row(n), row(p), pins={"SUM": None, "COUT": None}, inputs=["A", "B"],
                order=["n1", "m", "nd", "A", "B", "SUM", "COUT"])
