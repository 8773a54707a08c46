"""28T mirror full adder: COUT_b = !(A.B + CIN.(A + B)), SUM_b = !(A.B.CIN + COUT_b.(A + B + CIN)),
both as mirror networks (n and p rows alike), each followed by its output inverter.

Generator v2, 18 columns.  The order is chosen for the router:
- carry: the COUT inverter at the left edge (COUT reaches the p row outside every input trunk), then the
  carry mirror; the two A devices at the rail contact share one gate pad (a poly bridge);
- sum: the parallel A/B/CIN part, then an empty column, then the COUT_b device: its pad sits in the
  m2 contact at the island end, and the empty column beside it is where COUT_b comes down from the
  row above the p devices without crossing the input trunks; then the series CIN-B-A stack and the
  SUM inverter at the right edge.
Series orders are the schematic's (rail-A-B-COUT_b, rail-A-B-CIN-SUM_b)."""
from ..rows import make, row

CARRY = "c:COUT g:COUT_b c:{r} g:B c:{m} g:A c:{r} g:A u g:B c:COUT_b g:CIN c:{m}"
SUM_PAR = "c:{r} g:B c:{m2} g:A c:{r} g:CIN c:{m2}"
SUM_SER = "c:{m2} g:COUT_b c:SUM_b g:CIN u g:B u g:A c:{r} g:SUM_b c:SUM"


def rows():
    """Text rows (n, p) of the adder."""
    text = f"{CARRY} . {SUM_PAR} . . . {SUM_SER}"
    return (text.format(r="VGND", m="n1", m2="n2"), text.format(r="VPWR", m="p1", m2="p2"))


def build(cell, slice_name):
    n, p = rows()
    return make(cell, slice_name, row(n), row(p), pins={"SUM": None, "COUT": None}, inputs=["A", "B", "CIN"],
                order=["n1", "p1", "n2", "p2", "A", "B", "CIN", "COUT_b", "SUM_b", "COUT", "SUM"])
