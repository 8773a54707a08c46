# inv_4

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
| A | input | 6.60 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 6.26 | PASS | tt | 71.0 | 29.6 | 1.483 | 8.64 / 16.83 |
| avens_s8 | 6.26 | PASS | ss | 434.5 | 149.3 | 1.447 | 1.16 / 2.27 |
| avens_s10 | 7.82 | PASS | tt | 71.7 | 29.6 | 1.584 | 8.64 / 16.83 |
| avens_s10 | 7.82 | PASS | ss | 438.3 | 147.7 | 1.548 | 1.16 / 2.27 |
| avens_s12 | 9.38 | PASS | tt | 72.2 | 29.8 | 1.662 | 8.64 / 16.83 |
| avens_s12 | 9.38 | PASS | ss | 441.4 | 146.7 | 1.627 | 1.16 / 2.27 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/inv_4_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/inv_4_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/inv_4_wave_tt.png)

Schematic: `schematics/inv_4.sch`; model: `models/inv_4.v`; views: `libs/<slice>/`.
