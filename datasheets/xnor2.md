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
| A | input | 4.08 |
| B | input | 4.36 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 8.76 | PASS | tt | 212.0 | 165.7 | 0.695 | 5.95 / 8.26 |
| avens_s8 | 8.76 | PASS | ss | 1248.8 | 1005.3 | 0.698 | 0.85 / 1.18 |
| avens_s10 | 10.95 | PASS | tt | 214.2 | 166.9 | 0.701 | 5.95 / 8.26 |
| avens_s10 | 10.95 | PASS | ss | 1253.4 | 1011.3 | 0.705 | 0.85 / 1.18 |
| avens_s12 | 13.14 | PASS | tt | 217.1 | 168.8 | 0.715 | 5.95 / 8.26 |
| avens_s12 | 13.14 | PASS | ss | 1263.2 | 1021.7 | 0.719 | 0.85 / 1.18 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/xnor2_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/xnor2_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/xnor2_wave_tt.png)

Schematic: `schematics/xnor2.sch`; model: `models/xnor2.v`; views: `libs/<slice>/`.
