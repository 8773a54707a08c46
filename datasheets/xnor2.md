# xnor2

Static CMOS XOR2 / XNOR2 (10T each, the kit's style).
XOR2:  n1 = NOR(A, B), X = AOI21 = !(A.B + n1).
XNOR2: n2 = NAND(A, B), Y = OAI21 = !((A + B).n2)  (the dual: n and p rows swap roles).

## Truth table (Verilog model)

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 3.23 |
| B | input | 3.83 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 8.76 | PASS | tt | 211.8 | 150.6 | 1.245 | 5.95 / 8.26 |
| avens_s8 | 8.76 | PASS | ss | 1248.8 | 1005.4 | 1.264 | 0.85 / 1.18 |
| avens_s10 | 10.95 | PASS | tt | 214.1 | 151.5 | 1.290 | 5.95 / 8.26 |
| avens_s10 | 10.95 | PASS | ss | 1253.4 | 1011.4 | 1.308 | 0.85 / 1.18 |
| avens_s12 | 13.14 | PASS | tt | 217.1 | 153.0 | 1.339 | 5.95 / 8.26 |
| avens_s12 | 13.14 | PASS | ss | 1263.3 | 1021.7 | 1.357 | 0.85 / 1.18 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/xnor2_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/xnor2_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/xnor2_wave_tt.png)

Schematic: `schematics/xnor2.sch`; model: `models/xnor2.v`; views: `libs/<slice>/`.
