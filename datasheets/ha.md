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
| A | input | 6.44 |
| B | input | 6.89 |
| SUM | output | - |
| COUT | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 13.76 | PASS | tt | 210.9 | 159.5 | 1.862 | 9.70 / 14.61 |
| avens_s8 | 13.76 | PASS | ss | 1276.8 | 1026.6 | 1.840 | 1.41 / 2.18 |
| avens_s10 | 17.20 | PASS | tt | 214.0 | 162.2 | 1.893 | 9.70 / 14.61 |
| avens_s10 | 17.20 | PASS | ss | 1299.7 | 1045.8 | 1.872 | 1.41 / 2.18 |
| avens_s12 | 20.64 | PASS | tt | 217.5 | 165.5 | 1.934 | 9.70 / 14.61 |
| avens_s12 | 20.64 | PASS | ss | 1326.1 | 1068.5 | 1.914 | 1.41 / 2.18 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/ha_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/ha_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/ha_wave_tt.png)

Schematic: `schematics/ha.sch`; model: `models/ha.v`; views: `libs/<slice>/`.
