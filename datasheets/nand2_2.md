# nand2_2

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
| A | input | 3.44 |
| B | input | 4.28 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 6.26 | PASS | tt | 130.7 | 84.4 | 1.165 | 4.20 / 16.30 |
| avens_s8 | 6.26 | PASS | ss | 833.3 | 566.2 | 1.147 | 0.60 / 2.33 |
| avens_s10 | 7.82 | PASS | tt | 132.4 | 86.0 | 1.221 | 4.20 / 16.30 |
| avens_s10 | 7.82 | PASS | ss | 843.9 | 577.0 | 1.203 | 0.59 / 2.33 |
| avens_s12 | 9.38 | PASS | tt | 133.9 | 87.6 | 1.272 | 4.20 / 16.30 |
| avens_s12 | 9.38 | PASS | ss | 854.1 | 587.8 | 1.255 | 0.59 / 2.33 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/nand2_2_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/nand2_2_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/nand2_2_wave_tt.png)

Schematic: `schematics/nand2_2.sch`; model: `models/nand2_2.v`; views: `libs/<slice>/`.
