"""Sequential cells in the clocked-inverter (C2MOS) style: no split gate, every clock line shared by an
n device of one stage and a p device of another.

dlxtp_1 (12T), positive transparent latch D, GATE -> Q.  gate_n = !GATE.  Input C2MOS (n: GATE, D;
p: D, gate_n) drives q_n = !D while GATE = 1; the feedback C2MOS (n: gate_n, Q; p: Q, GATE) holds q_n
while GATE = 0; Q = !q_n.  The five gate lines of the core are shared by both rows: the input stage's
n clock (GATE) with the gate_n inverter's pfet, D, the input p clock / feedback n clock (gate_n), Q,
and the feedback p clock (GATE) with the inverter's nfet.  The output inverter is an island of its own
beyond an empty column (an island of one gate cannot sit next to another island).

dfxtp_1 (24T), positive-edge flip-flop CLK, D -> Q: two such latch cores side by side (18 columns),
both mirrored: the slave (left) on CLK, its inverter making clk_n; the master (right) on clk_n,
transparent while CLK = 0, its inverter making clk_p; the master's node mq = D feeds the slave.
Mirroring the master puts its output inverter (mq) beside the slave's input gate and D's gate one
column from the right edge: with the master unmirrored, mq ran back over D's column on met1 and left D
no room for a router's via1 pad (OpenROAD DRT-0073 in avens_s8; reports/sequential.md)."""
from ..rows import make, row

# gate-pad placements tried before giving up: the mirrored flip-flop first routes at placement HINT of
# the depth-first order in avens_s8 (about 10 min of search on a clean build; build/cache keeps the index).
# A clean build tries HINT first (rows.make) and searches from the start only if it no longer routes.
TRIES = 400
HINT = 270


def latch_rows(g, gn, d, s, q):
    """(n, p) token text of the 9-column latch: transparent while g = 1, gn = !g made inside from g,
    storage node s = !d, output q = !s."""
    n = f"c:VGND g:{g} u g:{d} c:{s} g:{gn} u g:{q} c:VGND g:{g} c:{gn} . . . c:{q} g:{s} c:VGND"
    p = f"c:{gn} g:{g} c:VPWR g:{d} u g:{gn} c:{s} g:{q} u g:{g} c:VPWR g:{s} c:{q} . . . ."
    return n, p


def build(cell, slice_name):
    if cell == "dfxtp_1":
        return build_dff(cell, slice_name)
    n, p = latch_rows("GATE", "gate_n", "D", "q_n", "Q")
    return make(cell, slice_name, row(n), row(p), pins={"Q": None}, inputs=["D", "GATE"], wn=420, wp=800)


def _rev(text):
    return " ".join(reversed(text.split()))


def build_dff(cell, slice_name):
    """dfxtp_1 (24T), positive-edge flip-flop CLK, D -> Q: two latch cores side by side, both mirrored.
    The slave (left) is the latch on CLK, its inverter making clk_n; the master (right) is the latch on
    clk_n, transparent while CLK = 0, its inverter making clk_p (CLK delayed by two inverters).  The
    master's node mq = D feeds the slave; Q = the slave's output."""
    sn, sp = latch_rows("CLK", "clk_n", "mq", "q_n", "Q")
    mn, mp = latch_rows("clk_n", "clk_p", "D", "mq_n", "mq")
    return make(cell, slice_name, row(f"{_rev(sn)} . {_rev(mn)}"), row(f"{_rev(sp)} . {_rev(mp)}"),
                pins={"Q": None}, inputs=["CLK", "D"], tries=TRIES, hint=HINT, wn=420, wp=800)
