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
| A | input | 4.06 |
| B | input | 4.32 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 8.76 | PASS | tt | 216.3 | 165.7 | 0.703 | 5.95 / 8.26 |
| avens_s8 | 8.76 | PASS | ss | 1257.1 | 1005.5 | 0.706 | 0.85 / 1.18 |
| avens_s10 | 10.95 | PASS | tt | 218.5 | 166.9 | 0.716 | 5.95 / 8.26 |
| avens_s10 | 10.95 | PASS | ss | 1261.9 | 1011.4 | 0.721 | 0.85 / 1.18 |
| avens_s12 | 13.14 | PASS | tt | 221.3 | 168.8 | 0.740 | 5.95 / 8.26 |
| avens_s12 | 13.14 | PASS | ss | 1272.0 | 1021.7 | 0.745 | 0.85 / 1.18 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/xnor2_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/xnor2_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/xnor2_wave_tt.png)

Schematic: `schematics/xnor2.sch`; model: `models/xnor2.v`; views: `libs/<slice>/`.
