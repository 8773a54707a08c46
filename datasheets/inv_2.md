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
| A | input | 3.38 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 3.75 | PASS | tt | 78.7 | 38.6 | 0.739 | 4.32 / 8.42 |
| avens_s8 | 3.75 | PASS | ss | 482.3 | 195.0 | 0.718 | 0.58 / 1.13 |
| avens_s10 | 4.69 | PASS | tt | 79.2 | 39.0 | 0.783 | 4.32 / 8.42 |
| avens_s10 | 4.69 | PASS | ss | 485.7 | 198.3 | 0.763 | 0.58 / 1.13 |
| avens_s12 | 5.63 | PASS | tt | 79.7 | 39.4 | 0.820 | 4.32 / 8.42 |
| avens_s12 | 5.63 | PASS | ss | 488.8 | 201.4 | 0.800 | 0.58 / 1.13 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/inv_2_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/inv_2_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/inv_2_wave_tt.png)

Schematic: `schematics/inv_2.sch`; model: `models/inv_2.v`; views: `libs/<slice>/`.
