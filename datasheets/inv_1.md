# inv_1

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
| A | input | 1.83 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 3.75 | PASS | tt | 97.1 | 66.3 | 0.436 | 2.16 / 4.21 |
| avens_s8 | 3.75 | PASS | ss | 599.6 | 360.6 | 0.428 | 0.29 / 0.57 |
| avens_s10 | 4.69 | PASS | tt | 97.9 | 67.3 | 0.465 | 2.16 / 4.21 |
| avens_s10 | 4.69 | PASS | ss | 604.2 | 365.8 | 0.458 | 0.29 / 0.57 |
| avens_s12 | 5.63 | PASS | tt | 98.6 | 68.2 | 0.492 | 2.16 / 4.21 |
| avens_s12 | 5.63 | PASS | ss | 608.5 | 370.8 | 0.485 | 0.29 / 0.57 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/inv_1_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/inv_1_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/inv_1_wave_tt.png)

Schematic: `schematics/inv_1.sch`; model: `models/inv_1.v`; views: `libs/<slice>/`.
