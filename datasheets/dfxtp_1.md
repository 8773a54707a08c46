# dfxtp_1

Sequential cells in the clocked-inverter (C2MOS) style: no split gate, every clock line shared by an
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
no room for a router's via1 pad (OpenROAD DRT-0073 in avens_s8; reports/sequential.md).

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| CLK | input | 4.32 |
| D | input | 1.60 |
| Q | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 22.52 | PASS | tt | 314.8 | 95.5 | 1.110 | 13.70 / 16.68 |
| avens_s8 | 22.52 | PASS | ss | 1486.3 | 469.4 | 1.093 | 1.98 / 2.38 |
| avens_s10 | 28.15 | PASS | tt | 319.7 | 98.0 | 1.173 | 13.70 / 16.68 |
| avens_s10 | 28.15 | PASS | ss | 1514.5 | 482.1 | 1.160 | 1.98 / 2.38 |
| avens_s12 | 33.78 | PASS | tt | 326.0 | 100.8 | 1.244 | 13.70 / 16.68 |
| avens_s12 | 33.78 | PASS | ss | 1550.0 | 496.1 | 1.233 | 1.98 / 2.38 |

## Sequential timing

Flip-flop: Q takes D at the rising edge of CLK. Limit: minimum clock period of a toggle flip-flop (D = !Q through an ideal inverter), bisected on the extracted cell with 5 fF on Q. Clock to Q at the middle table point; setup and hold of D to the rising edge of CLK over the constraint table (D and CLK transitions) and both D edges, min..max (a negative value: D may change that long after / before the edge).

| library | corner | min period ns | CLK->Q ns (rise / fall) | setup ns (min..max) | hold ns (min..max) |
|---|---|---|---|---|---|
| avens_s8 | tt | 502 | 244.4 / 314.8 | -709.0 .. 942.5 | -836.3 .. 734.4 |
| avens_s8 | ss | 2374 | 1331.0 / 1486.3 | -4884.9 .. 5703.2 | -5207.2 .. 4934.5 |
| avens_s10 | tt | 510 | 246.8 / 319.7 | -712.6 .. 947.3 | -840.6 .. 738.2 |
| avens_s10 | ss | 2408 | 1340.4 / 1514.5 | -4911.4 .. 5634.4 | -5235.5 .. 4961.2 |
| avens_s12 | tt | 524 | 250.1 / 326.0 | -717.1 .. 953.2 | -845.9 .. 742.8 |
| avens_s12 | ss | 2479 | 1354.8 / 1550.0 | -4943.2 .. 5670.8 | -5169.0 .. 4993.3 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/dfxtp_1_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/dfxtp_1_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/dfxtp_1_wave_tt.png)

Schematic: `schematics/dfxtp_1.sch`; model: `models/dfxtp_1.v`; views: `libs/<slice>/`.
