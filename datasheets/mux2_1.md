# mux2_1

2:1 multiplexer, static CMOS (12T): X = S ? A1 : A0, every input on gates only, output full swing.
S_B = !S; X_b = AOI22 = !(A0.S_B + A1.S); X = !X_b.
Left: the output inverter and the S inverter sharing their rail contact.  An empty column (the router's
way across the gate-pad band for S_B and X_b).  Right: the AOI22 (n: the A0-S_B and S-A1 stacks on a
shared VGND contact; p: the pairs A0 || S_B and S || A1 in series through node m).

## Truth table (Verilog model)

| A0 | A1 | S | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A0 | input | 1.69 |
| A1 | input | 1.65 |
| S | input | 3.70 |
| X | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 11.26 | PASS | tt | 327.6 | 86.0 | 1.550 | 7.72 / 12.33 |
| avens_s8 | 11.26 | PASS | ss | 1635.3 | 374.1 | 1.543 | 1.11 / 1.76 |
| avens_s10 | 14.08 | PASS | tt | 326.2 | 86.4 | 1.538 | 7.72 / 12.33 |
| avens_s10 | 14.08 | PASS | ss | 1627.2 | 377.8 | 1.530 | 1.11 / 1.76 |
| avens_s12 | 16.89 | PASS | tt | 328.3 | 87.1 | 1.551 | 7.72 / 12.33 |
| avens_s12 | 16.89 | PASS | ss | 1635.0 | 381.9 | 1.543 | 1.11 / 1.76 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/mux2_1_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/mux2_1_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/mux2_1_wave_tt.png)

Schematic: `schematics/mux2_1.sch`; model: `models/mux2_1.v`; views: `libs/<slice>/`.
