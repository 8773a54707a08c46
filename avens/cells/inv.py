"""Inverter, nf fingers per device: A -> Y.  Gate pad left of the source, output right of the drain."""
from ..layout import Cell


def build(cell, slice_name, nf=1):
    c = Cell(cell, slice_name, ncols=2 + nf)
    n = c.mos("n", col2=2, nf=nf)
    p = c.mos("p", col2=2, nf=nf)
    for j in range(0, nf + 1, 2):                 # sources: even contacts
        c.to_rail(n, j)
        c.to_rail(p, j)
    drains = list(range(1, nf + 1, 2))
    for j in drains:
        c.drain(n, j, p, j)
    gates = c.common_gates(n, p, range(nf))
    c.pad(gates[-1], 315) if nf == 1 else c.pad(gates[-1], 315)
    c.pad_pin("A", 0, 315)
    ycol = nf + 1                                  # output pin column, right of the last drain
    c.li_bar(n.sd(drains[0]), ycol * 460 + 230)
    c.pin("Y", ycol)
    return c.finish()
