# ha

Half adder (16T): SUM by the 10T XOR2 (NOR + AOI21); COUT = A.B by a NAND and an inverter that
shares the NAND's rail contact.

## Truth table (Verilog model)

| A | B | SUM | COUT |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 5.61 |
| B | input | 6.33 |
| SUM | output | - |
| COUT | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 13.76 | PASS | tt | 211.4 | 159.4 | 3.319 | 9.70 / 14.61 |
| avens_s8 | 13.76 | PASS | ss | 1179.5 | 1026.2 | 3.306 | 1.41 / 2.18 |
| avens_s10 | 17.20 | PASS | tt | 214.5 | 162.0 | 3.424 | 9.70 / 14.61 |
| avens_s10 | 17.20 | PASS | ss | 1195.5 | 1045.8 | 3.410 | 1.41 / 2.18 |
| avens_s12 | 20.64 | PASS | tt | 218.1 | 165.3 | 3.544 | 9.70 / 14.61 |
| avens_s12 | 20.64 | PASS | ss | 1214.7 | 1068.4 | 3.530 | 1.41 / 2.18 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/ha_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/ha_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/ha_wave_tt.png)

Schematic: `schematics/ha.sch`; model: `models/ha.v`; views: `libs/<slice>/`.
