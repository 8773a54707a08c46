# schmitt_buf

6T Schmitt inverter (A -> Y): two series pairs on A, feedback devices on Y from the middle nodes to
the opposite rail.  buf=True adds an output inverter (schmitt_buf, A -> X) sharing the stack's rail
contact.

## Truth table (Verilog model)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 2.92 |
| X | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 8.76 | PASS | tt | 278.1 | 79.8 | 1.728 | 5.68 / 8.25 |
| avens_s8 | 8.76 | PASS | ss | 1358.3 | 389.5 | 1.740 | 0.82 / 1.18 |
| avens_s10 | 10.95 | PASS | tt | 282.7 | 80.7 | 1.754 | 5.68 / 8.25 |
| avens_s10 | 10.95 | PASS | ss | 1379.4 | 393.1 | 1.767 | 0.82 / 1.18 |
| avens_s12 | 13.14 | PASS | tt | 287.9 | 81.6 | 1.790 | 5.68 / 8.25 |
| avens_s12 | 13.14 | PASS | ss | 1404.7 | 397.9 | 1.802 | 0.82 / 1.18 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/schmitt_buf_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/schmitt_buf_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/schmitt_buf_wave_tt.png)

Schematic: `schematics/schmitt_buf.sch`; model: `models/schmitt_buf.v`; views: `libs/<slice>/`.
