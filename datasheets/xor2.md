# xor2

Static CMOS XOR2 / XNOR2 (10T each, the kit's style).
XOR2:  n1 = NOR(A, B), X = AOI21 = !(A.B + n1).
XNOR2: n2 = NAND(A, B), Y = OAI21 = !((A + B).n2)  (the dual: n and p rows swap roles).

## Truth table (Verilog model)

| A | B | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 3.49 |
| B | input | 4.55 |
| X | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 8.76 | PASS | tt | 208.5 | 155.4 | 0.688 | 4.51 / 6.34 |
| avens_s8 | 8.76 | PASS | ss | 1237.4 | 997.9 | 0.690 | 0.67 / 1.00 |
| avens_s10 | 10.95 | PASS | tt | 211.2 | 157.5 | 0.722 | 4.51 / 6.34 |
| avens_s10 | 10.95 | PASS | ss | 1254.1 | 1012.3 | 0.724 | 0.67 / 1.00 |
| avens_s12 | 13.14 | PASS | tt | 214.2 | 160.0 | 0.759 | 4.51 / 6.34 |
| avens_s12 | 13.14 | PASS | ss | 1272.7 | 1028.8 | 0.762 | 0.67 / 1.00 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/xor2_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/xor2_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/xor2_wave_tt.png)

Schematic: `schematics/xor2.sch`; model: `models/xor2.v`; views: `libs/<slice>/`.
