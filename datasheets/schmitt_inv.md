# schmitt_inv

6T Schmitt inverter (A -> Y): two series pairs on A, feedback devices on Y from the middle nodes to
the opposite rail.  buf=True adds an output inverter (schmitt_buf, A -> X) sharing the stack's rail
contact.

## Truth table (Verilog model)

| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 2.90 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 7.51 | PASS | tt | 246.5 | 184.5 | 1.633 | 3.58 / 4.18 |
| avens_s8 | 7.51 | PASS | ss | 1377.1 | 1059.0 | 1.635 | 0.52 / 0.59 |
| avens_s10 | 9.38 | PASS | tt | 253.5 | 191.1 | 1.731 | 3.58 / 4.18 |
| avens_s10 | 9.38 | PASS | ss | 1419.0 | 1097.1 | 1.733 | 0.52 / 0.59 |
| avens_s12 | 11.26 | PASS | tt | 260.0 | 197.2 | 1.823 | 3.58 / 4.18 |
| avens_s12 | 11.26 | PASS | ss | 1457.6 | 1132.5 | 1.825 | 0.52 / 0.59 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/schmitt_inv_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/schmitt_inv_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/schmitt_inv_wave_tt.png)

Schematic: `schematics/schmitt_inv.sch`; model: `models/schmitt_inv.v`; views: `libs/<slice>/`.
