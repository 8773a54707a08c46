# nand2_1

NAND2, drive 1 or 2: Y = !(A.B).  nfets in series (B next to Y, A next to VGND), pfets in parallel.
Drive 2 mirrors the drive-1 stack about a shared VGND contact (n) and a shared Y contact (p).

## Truth table (Verilog model)

| A | B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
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
| avens_s8 | 3.75 | PASS | tt | 166.0 | 130.0 | 0.569 | 2.10 / 8.15 |
| avens_s8 | 3.75 | PASS | ss | 1066.9 | 868.9 | 0.562 | 0.30 / 1.16 |
| avens_s10 | 4.69 | PASS | tt | 167.8 | 131.9 | 0.599 | 2.10 / 8.15 |
| avens_s10 | 4.69 | PASS | ss | 1078.2 | 881.3 | 0.591 | 0.30 / 1.16 |
| avens_s12 | 5.63 | PASS | tt | 169.4 | 133.7 | 0.625 | 2.10 / 8.15 |
| avens_s12 | 5.63 | PASS | ss | 1089.0 | 893.5 | 0.617 | 0.30 / 1.16 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/nand2_1_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/nand2_1_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/nand2_1_wave_tt.png)

Schematic: `schematics/nand2_1.sch`; model: `models/nand2_1.v`; views: `libs/<slice>/`.
