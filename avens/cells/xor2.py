"""Static CMOS XOR2 / XNOR2 (10T each, the kit's style).
XOR2:  n1 = NOR(A, B), X = AOI21 = !(A.B + n1).
XNOR2: n2 = NAND(A, B), Y = OAI21 = !((A + B).n2)  (the dual: n and p rows swap roles)."""
from ..rows import make, row

# NOR/NAND part (left) . AOI/OAI part (right); the rail contacts at the break are both strapped
PARALLEL = "c:{r} g:B c:{x} g:A c:{r}"        # two devices in parallel from the rail to x
SERIES = "c:{x} g:B u g:A c:{r}"              # two in series from x to the rail
OUT_PAR = "c:{o} g:{x} c:m g:A c:{r} g:B c:m"             # the x device in series with A || B
OUT_SER = "c:{r} g:{x} c:{o} g:A u g:B c:{r}"             # the x device beside the A-B stack


def rows(out, xnor=False):
    """Text rows (n, p) of the 10T network, output net `out` (the half adder reuses them)."""
    if not xnor:
        n = PARALLEL.format(r="VGND", x="n1") + " . " + OUT_SER.format(r="VGND", x="n1", o=out)
        p = SERIES.format(r="VPWR", x="n1") + " . " + OUT_PAR.format(r="VPWR", x="n1", o=out)
    else:
        n = SERIES.format(r="VGND", x="n2") + " . " + OUT_PAR.format(r="VGND", x="n2", o=out)
        p = PARALLEL.format(r="VPWR", x="n2") + " . " + OUT_SER.format(r="VPWR", x="n2", o=out)
    return n, p


def build(cell, slice_name, xnor=False):
    out = "Y" if xnor else "X"
    n, p = rows(out, xnor)
    return make(cell, slice_name, row(n), row(p), pins={out: None}, inputs=["A", "B"],
                order=["n1", "n2", "m", "A", "B", out])
