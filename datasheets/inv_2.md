# inv_2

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
| A | input | 3.12 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 3.75 | PASS | tt | 78.6 | 38.8 | 0.740 | 4.32 / 8.42 |
| avens_s8 | 3.75 | PASS | ss | 482.3 | 194.9 | 0.718 | 0.58 / 1.13 |
| avens_s10 | 4.69 | PASS | tt | 79.2 | 39.2 | 0.784 | 4.32 / 8.42 |
| avens_s10 | 4.69 | PASS | ss | 485.7 | 198.3 | 0.762 | 0.58 / 1.13 |
| avens_s12 | 5.63 | PASS | tt | 79.7 | 39.6 | 0.822 | 4.32 / 8.42 |
| avens_s12 | 5.63 | PASS | ss | 488.8 | 201.5 | 0.800 | 0.58 / 1.13 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/inv_2_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/inv_2_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/inv_2_wave_tt.png)

Schematic: `schematics/inv_2.sch`; model: `models/inv_2.v`; views: `libs/<slice>/`.
