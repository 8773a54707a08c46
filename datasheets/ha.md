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
| A | input | 6.47 |
| B | input | 6.92 |
| SUM | output | - |
| COUT | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 13.76 | PASS | tt | 211.5 | 159.4 | 1.036 | 9.70 / 14.61 |
| avens_s8 | 13.76 | PASS | ss | 1273.1 | 1026.6 | 1.036 | 1.41 / 2.18 |
| avens_s10 | 17.20 | PASS | tt | 214.6 | 162.0 | 1.088 | 9.70 / 14.61 |
| avens_s10 | 17.20 | PASS | ss | 1296.0 | 1045.8 | 1.089 | 1.41 / 2.18 |
| avens_s12 | 20.64 | PASS | tt | 218.1 | 165.3 | 1.148 | 9.70 / 14.61 |
| avens_s12 | 20.64 | PASS | ss | 1322.4 | 1068.5 | 1.149 | 1.41 / 2.18 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/ha_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/ha_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/ha_wave_tt.png)

Schematic: `schematics/ha.sch`; model: `models/ha.v`; views: `libs/<slice>/`.
