# clkbuf_1

Buffer: two inverters sharing their rail contact, A -> a_n -> X (three columns, as the kit's).
clkbuf_1 is the same network: at 0.5 V tt the nfet carries 2.39x the pfet's current per width
(reports/devices.md), so n 0.42 / p 1.0 (2.38x) already gives equal rise and fall at tt, which is what a
clock buffer needs; it is a cell of its own so that clock-tree synthesis can name it.

## Truth table (Verilog model)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 1.73 |
| X | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 3.75 | PASS | tt | 137.6 | 68.6 | 0.771 | 4.32 / 4.32 |
| avens_s8 | 3.75 | PASS | ss | 682.7 | 372.0 | 0.758 | 0.58 / 0.58 |
| avens_s10 | 4.69 | PASS | tt | 139.1 | 69.3 | 0.794 | 4.32 / 4.32 |
| avens_s10 | 4.69 | PASS | ss | 690.6 | 375.8 | 0.780 | 0.58 / 0.58 |
| avens_s12 | 5.63 | PASS | tt | 140.6 | 70.0 | 0.815 | 4.32 / 4.32 |
| avens_s12 | 5.63 | PASS | ss | 698.3 | 379.9 | 0.801 | 0.58 / 0.58 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/clkbuf_1_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/clkbuf_1_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/clkbuf_1_wave_tt.png)

Schematic: `schematics/clkbuf_1.sch`; model: `models/clkbuf_1.v`; views: `libs/<slice>/`.
