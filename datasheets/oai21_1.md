# oai21_1

AOI21 and OAI21 (6T each), one module for the pair of duals.
AOI21: Y = !(A1.A2 + B1): n = A1-A2 stack beside B1; p = (A1 || A2) in series with B1 through node m.
OAI21: Y = !((A1 + A2).B1): n = (A1 || A2) in series with B1 through node m; p = A1-A2 stack beside B1.
AOI21 has an empty last column: in four columns the three gate pads fill the pad band, node m takes the
row above it and the grid router finds no way for Y from the n row to the p row (every ordering and pad
placement tried), so the cell is five columns, 1.25x the kit's a21oi_1 (over the 1.20 goal, reported).

## Truth table (Verilog model)

| A1 | A2 | B1 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A1 | input | 1.89 |
| A2 | input | 1.72 |
| B1 | input | 1.86 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 5.00 | PASS | tt | 185.2 | 154.8 | 0.720 | 2.58 / 8.15 |
| avens_s8 | 5.00 | PASS | ss | 1183.8 | 937.7 | 0.710 | 0.37 / 1.16 |
| avens_s10 | 6.26 | PASS | tt | 186.9 | 156.8 | 0.746 | 2.58 / 8.15 |
| avens_s10 | 6.26 | PASS | ss | 1194.3 | 948.8 | 0.736 | 0.37 / 1.16 |
| avens_s12 | 7.51 | PASS | tt | 188.7 | 158.9 | 0.774 | 2.58 / 8.15 |
| avens_s12 | 7.51 | PASS | ss | 1205.2 | 960.4 | 0.763 | 0.37 / 1.16 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/oai21_1_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/oai21_1_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/oai21_1_wave_tt.png)

Schematic: `schematics/oai21_1.sch`; model: `models/oai21_1.v`; views: `libs/<slice>/`.
