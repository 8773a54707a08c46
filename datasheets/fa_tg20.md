# fa_tg20

Transmission-gate full adders (issue 17): no threshold loss and no contention at 0.5 V.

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
wider pfets cut the delay by less than 2% and cost 13-16% more energy).

## Truth table (Verilog model)

| A | B | CIN | SUM | COUT |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 16.03 |
| B | input | 10.12 |
| CIN | input | 12.77 |
| SUM | output | - |
| COUT | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 30.03 | PASS | tt | 624.5 | 530.5 | 2.829 | 6.98 / 9.08 |
| avens_s8 | 30.03 | PASS | ss | 2446.5 | 2064.0 | 2.845 | 0.62 / 0.80 |
| avens_s10 | 37.54 | PASS | tt | 636.8 | 540.3 | 2.872 | 6.98 / 9.08 |
| avens_s10 | 37.54 | PASS | ss | 2483.1 | 2090.7 | 2.888 | 0.62 / 0.80 |
| avens_s12 | 45.04 | PASS | tt | 650.2 | 551.1 | 2.921 | 6.98 / 9.08 |
| avens_s12 | 45.04 | PASS | ss | 2529.8 | 2129.3 | 2.937 | 0.62 / 0.80 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/fa_tg20_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/fa_tg20_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/fa_tg20_wave_tt.png)

Schematic: `schematics/fa_tg20.sch`; model: `models/fa_tg20.v`; views: `libs/<slice>/`.
