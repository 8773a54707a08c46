"""Buffer: two inverters, A -> a_n -> X.  Stage 2's gate pad sits on the a_n li1 bar."""
from ..layout import Cell


def build(cell, slice_name):
    c = Cell(cell, slice_name, ncols=6)
    stages = []
    for k in range(2):
        col2 = 2 + 6 * k                          # stage k starts 3 columns (1380 nm) after stage k-1
        n, p = c.mos("n", col2), c.mos("p", col2)
        c.to_rail(n, 0)
        c.to_rail(p, 0)
        c.drain(n, 1, p, 1)
        (g,) = c.common_gates(n, p, [0])
        pad_x = n.sd(0) - 145                     # left of the source contact, as in the inverter
        c.pad(g, pad_x)
        stages.append((n, pad_x))
    (n1, pad1), (n2, pad2) = stages
    c.pad_pin("A", 0, pad1)
    c.li_bar(n1.sd(1), pad2)                      # a_n: stage-1 drain to stage-2 gate pad
    c.li_bar(n2.sd(1), 5 * 460 + 230)
    c.pin("X", 5)
    return c.finish()
