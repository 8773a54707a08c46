# dlxtp_1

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
| D | input | 1.70 |
| GATE | input | 4.04 |
| Q | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 11.26 | PASS | tt | 283.9 | 98.2 | 1.109 | 6.43 / 8.37 |
| avens_s8 | 11.26 | PASS | ss | 1363.0 | 496.3 | 1.100 | 0.92 / 1.19 |
| avens_s10 | 14.08 | PASS | tt | 286.5 | 99.9 | 1.155 | 6.43 / 8.37 |
| avens_s10 | 14.08 | PASS | ss | 1370.4 | 505.3 | 1.146 | 0.92 / 1.19 |
| avens_s12 | 16.89 | PASS | tt | 291.2 | 102.5 | 1.216 | 6.43 / 8.37 |
| avens_s12 | 16.89 | PASS | ss | 1385.2 | 518.0 | 1.207 | 0.92 / 1.19 |

## Sequential timing

Latch: Q follows D while GATE is high and holds it while low. Limit: minimum GATE high pulse that passes both data values, bisected on the extracted cell with 5 fF on Q. Clock to Q at the middle table point; setup and hold of D to the falling edge of GATE over the constraint table (D and GATE transitions) and both D edges, min..max (a negative value: D may change that long after / before the edge).

| library | corner | min pulse ns | GATE->Q ns (rise / fall) | setup ns (min..max) | hold ns (min..max) |
|---|---|---|---|---|---|
| avens_s8 | tt | 150 | 249.9 / 283.9 | 128.9 .. 1696.9 | -1415.8 .. -4.5 |
| avens_s8 | ss | 954 | 1363.0 / 1270.9 | 347.8 .. 10319.8 | -8871.4 .. -142.9 |
| avens_s10 | tt | 150 | 251.7 / 286.5 | 129.1 .. 1699.0 | -1417.5 .. -0.5 |
| avens_s10 | ss | 974 | 1370.4 / 1285.0 | 344.0 .. 10331.4 | -8881.3 .. -119.2 |
| avens_s12 | tt | 154 | 254.9 / 291.2 | 131.1 .. 1703.1 | -1420.9 .. 6.3 |
| avens_s12 | ss | 974 | 1385.2 / 1308.0 | 349.7 .. 10353.1 | -8900.0 .. -81.9 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/dlxtp_1_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/dlxtp_1_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/dlxtp_1_wave_tt.png)

Schematic: `schematics/dlxtp_1.sch`; model: `models/dlxtp_1.v`; views: `libs/<slice>/`.
