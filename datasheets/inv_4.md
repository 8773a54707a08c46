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
| A | input | 6.11 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 6.26 | PASS | tt | 71.0 | 29.9 | 1.487 | 8.64 / 16.83 |
| avens_s8 | 6.26 | PASS | ss | 434.4 | 152.5 | 1.445 | 1.16 / 2.27 |
| avens_s10 | 7.82 | PASS | tt | 71.7 | 29.9 | 1.587 | 8.64 / 16.83 |
| avens_s10 | 7.82 | PASS | ss | 438.3 | 150.7 | 1.545 | 1.16 / 2.27 |
| avens_s12 | 9.38 | PASS | tt | 72.2 | 30.1 | 1.665 | 8.64 / 16.83 |
| avens_s12 | 9.38 | PASS | ss | 441.5 | 149.7 | 1.624 | 1.16 / 2.27 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/inv_4_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/inv_4_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/inv_4_wave_tt.png)

Schematic: `schematics/inv_4.sch`; model: `models/inv_4.v`; views: `libs/<slice>/`.
