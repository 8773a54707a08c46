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
| A | input | 3.48 |
| B | input | 4.53 |
| X | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 8.76 | PASS | tt | 207.9 | 155.4 | 0.672 | 4.51 / 6.34 |
| avens_s8 | 8.76 | PASS | ss | 1241.1 | 997.9 | 0.665 | 0.67 / 1.00 |
| avens_s10 | 10.95 | PASS | tt | 210.6 | 157.5 | 0.699 | 4.51 / 6.34 |
| avens_s10 | 10.95 | PASS | ss | 1257.8 | 1012.3 | 0.695 | 0.67 / 1.00 |
| avens_s12 | 13.14 | PASS | tt | 213.6 | 159.9 | 0.731 | 4.51 / 6.34 |
| avens_s12 | 13.14 | PASS | ss | 1276.5 | 1028.8 | 0.731 | 0.67 / 1.00 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/xor2_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/xor2_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/xor2_wave_tt.png)

Schematic: `schematics/xor2.sch`; model: `models/xor2.v`; views: `libs/<slice>/`.
