# inv_8

Inverter, nf fingers per device: A -> Y.  Sources on the rails at the even contacts, drains (Y) at the
odd ones, all fingers on one gate net.

## Truth table (Verilog model)

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 13.04 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 11.26 | PASS | tt | 67.2 | 26.4 | 2.967 | 17.29 / 33.66 |
| avens_s8 | 11.26 | PASS | ss | 410.4 | 143.2 | 2.899 | 2.31 / 4.54 |
| avens_s10 | 14.08 | PASS | tt | 67.9 | 26.2 | 3.179 | 17.29 / 33.66 |
| avens_s10 | 14.08 | PASS | ss | 414.4 | 141.3 | 3.111 | 2.31 / 4.54 |
| avens_s12 | 16.89 | PASS | tt | 68.4 | 26.1 | 3.338 | 17.29 / 33.66 |
| avens_s12 | 16.89 | PASS | ss | 417.6 | 140.1 | 3.270 | 2.31 / 4.54 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/inv_8_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/inv_8_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/inv_8_wave_tt.png)

Schematic: `schematics/inv_8.sch`; model: `models/inv_8.v`; views: `libs/<slice>/`.
