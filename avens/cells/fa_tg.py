"""Transmission-gate full adders (issue 17): no threshold loss and no contention at 0.5 V.

A transmission gate (TG) is an nfet and a pfet in parallel with complementary gates.  Here each TG is a
split gate: its nfet and pfet share the two contact columns, the nfet gate and the pfet gate meet at one
column boundary (generator v2 puts their pads poly.2 apart on that line, or in an empty column beside
it, `rows._pad_candidates`).  A split's pads leave no room for another pad at the boundaries beside it,
so every TG is an island of its own between a break and an empty column that holds its pads; the TG's
contact columns keep their li1 free across the gate-pad band for the n-to-p strap of their nets.

fa_tgh21 (hybrid, 21T): A and B on gates only.  n1 = NOR(A, B) and x = AOI21(A.B, n1) = A ^ B are the
static 10T XOR2 (as `xor2`), xn = !x.  SUM = x ^ CIN: a TG passing CIN when x = 0, and an inverter of CIN
powered by x / xn when x = 1, the 6T TG XOR of N. Weste and D. Harris, CMOS VLSI Design, 4th ed.,
sec. 11.2.1, and of Zhuang and Wu (below).  COUT = x ? CIN (TG) : A, where A = B: an nfet on
n1 pulls it down (A = B = 0), pfets on n1 and x in series pull it up (A = B = 1).  Every internal node
is driven full swing.

fa_tg20 (20T transmission-gate adder, TGA): N. Zhuang and H. Wu, "A new design of the CMOS full adder",
IEEE JSSC 27(5), 1992; Weste and Harris, sec. 11.2.1.  A_b, B_b, C_b, P_b by inverters; P = A ^ B by two
TGs (A ? B_b : B); SUM = P ? C_b : CIN; COUT = P ? CIN : A (TG multiplexers).  A, B and CIN drive TG
sources.

fa_tgh25 (21T + carry restore, 25T): fa_tgh21 with its TG mux node co driving COUT through two inverters
(co -> cb -> COUT), the restoring output stage of issue 17.  A chain of n transmission gates is an RC
ladder whose Elmore delay grows as n^2, and is broken by buffers (J. Rabaey, A. Chandrakasan, B. Nikolic,
Digital Integrated Circuits, 2nd ed., sec. 6.3, delay in transmission-gate networks); here every bit
buffers.  In a ripple each bit's CIN is then driven by an inverter, as the characterizer drives a
pass-transistor input (an inv_2), and the carry delay of 4 bits is close to the sum of the four one-bit
arcs (rca4: 1.10-1.20x; fa_tgh21's RC ladder: 1.43x at tt; reports/tg_adders.md).  SUM is fa_tgh21's.
The two inverters are minimum devices too (not re-sized by the sizing bench).

Every device is at the minimum width, W = 0.42 um (sizing bench tb/size_adder.py at 0.5 V tt and ss:
wider pfets cut the delay by less than 2% and cost 13-16% more energy)."""
from ..rows import make, row

# the static XOR2 of `xor2`: NOR (n1) . AOI21 (x)
XOR_N = "c:VGND g:B c:n1 g:A c:VGND . c:VGND g:B u g:A c:x g:n1 c:VGND"
XOR_P = "c:n1 g:B u g:A c:VPWR . c:ma g:B c:VPWR g:A c:ma g:n1 c:x"


def tg(a, b, gn, gp):
    """One TG island from a to b (n gate gn, p gate gp): text (n, p)."""
    return f"c:{a} g:{gn} c:{b}", f"c:{a} g:{gp} c:{b}"


def rows_tgh21():
    """Text rows (n, p): XOR2 | xn inverter and the COUT pull-down / pull-up | COUT TG | empty (pads) |
    SUM: the SUM TG and the CIN inverter powered by x / xn, at the right edge."""
    cn, cp = tg("COUT", "CIN", "x", "xn")
    n = f"{XOR_N} . . . c:xn g:x c:VGND g:n1 c:COUT . {cn} . . . c:CIN g:xn c:SUM g:CIN c:xn"
    p = f"{XOR_P} . c:xn g:x c:VPWR g:x u g:n1 c:COUT . {cp} . . . c:CIN g:x c:SUM g:CIN c:x"
    return n, p


def rows_tgh25():
    """Text rows (n, p): XOR2 | the two restoring inverters COUT <- cb <- co sharing one rail contact | xn
    inverter and the co pull-down / pull-up | co TG | empty (pads) | SUM as in fa_tgh21.  (The inverters
    after the SUM part, at the right edge, leave co to cross it: the router shares 8 grid resources.)"""
    cn, cp = tg("co", "CIN", "x", "xn")
    n = (f"{XOR_N} . c:COUT g:cb c:VGND g:co c:cb . . . c:xn g:x c:VGND g:n1 c:co . {cn} . . ."
         " c:CIN g:xn c:SUM g:CIN c:xn")
    p = (f"{XOR_P} . c:COUT g:cb c:VPWR g:co c:cb . c:xn g:x c:VPWR g:x u g:n1 c:co . {cp} . . ."
         " c:CIN g:x c:SUM g:CIN c:x")
    return n, p


def rows_tg20():
    """Text rows (n, p): the A / B inverters | empty | the two TGs of P | empty | the P / CIN inverters |
    empty | the SUM TGs | empty | empty | the COUT TGs | empty.  Each TG pair shares no contact (two splits
    side by side leave no room for their pads); the empty column beside each TG holds its pads."""
    parts = [("c:A_b g:A c:VGND g:B c:B_b", "c:A_b g:A c:VPWR g:B c:B_b"), None,
             tg("B_b", "P", "A", "A_b"), tg("P", "B", "A_b", "A"), None,
             ("c:P_b g:P c:VGND g:CIN c:C_b", "c:P_b g:P c:VPWR g:CIN c:C_b"), None,
             tg("C_b", "SUM", "P", "P_b"), tg("SUM", "CIN", "P_b", "P"), None, None,
             tg("CIN", "COUT", "P", "P_b"), tg("COUT", "A", "P_b", "P"), None]
    n, p = [], []
    for part in parts:             # a break between neighbours; None is an empty column
        for out, text in zip((n, p), part or (".", ".")):
            out.append(text)
    return " . ".join(n), " . ".join(p)


def build(cell, slice_name, kind):
    n, p = {"tgh21": rows_tgh21, "tgh25": rows_tgh25, "tg20": rows_tg20}[kind]()
    return make(cell, slice_name, row(n), row(p), pins={"SUM": None, "COUT": None}, inputs=["A", "B", "CIN"], wp=420)
