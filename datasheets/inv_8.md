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
| A | input | 12.08 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 11.26 | PASS | tt | 67.2 | 26.8 | 2.975 | 17.29 / 33.66 |
| avens_s8 | 11.26 | PASS | ss | 410.4 | 147.1 | 2.895 | 2.31 / 4.54 |
| avens_s10 | 14.08 | PASS | tt | 67.9 | 26.6 | 3.187 | 17.29 / 33.66 |
| avens_s10 | 14.08 | PASS | ss | 414.5 | 145.0 | 3.108 | 2.31 / 4.54 |
| avens_s12 | 16.89 | PASS | tt | 68.4 | 26.5 | 3.345 | 17.29 / 33.66 |
| avens_s12 | 16.89 | PASS | ss | 417.7 | 143.7 | 3.266 | 2.31 / 4.54 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/inv_8_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/inv_8_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/inv_8_wave_tt.png)

Schematic: `schematics/inv_8.sch`; model: `models/inv_8.v`; views: `libs/<slice>/`.
