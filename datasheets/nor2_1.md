# nor2_1

NOR2: Y = !(A + B).  nfets in parallel, pfets in series (B next to Y, A next to VPWR).

## Truth table (Verilog model)

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 1.77 |
| B | input | 1.88 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 3.75 | PASS | tt | 171.9 | 143.0 | 0.532 | 2.02 / 4.07 |
| avens_s8 | 3.75 | PASS | ss | 632.7 | 393.5 | 0.523 | 0.30 / 0.58 |
| avens_s10 | 4.69 | PASS | tt | 173.8 | 145.2 | 0.564 | 2.02 / 4.07 |
| avens_s10 | 4.69 | PASS | ss | 637.4 | 399.4 | 0.555 | 0.30 / 0.58 |
| avens_s12 | 5.63 | PASS | tt | 175.6 | 147.4 | 0.590 | 2.02 / 4.07 |
| avens_s12 | 5.63 | PASS | ss | 641.6 | 404.8 | 0.581 | 0.30 / 0.58 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/nor2_1_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/nor2_1_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/nor2_1_wave_tt.png)

Schematic: `schematics/nor2_1.sch`; model: `models/nor2_1.v`; views: `libs/<slice>/`.
