# maj3

Majority (12T): X_b = !(A.B + C.(A + B)) as a mirror network, then an inverter sharing its rail
contact.  The empty first column gives the router a free column across the gate-pad band.

## Truth table (Verilog model)

| A | B | C | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 3.99 |
| B | input | 3.92 |
| C | input | 1.86 |
| X | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 10.01 | PASS | tt | 241.9 | 79.3 | 1.340 | 5.17 / 8.26 |
| avens_s8 | 10.01 | PASS | ss | 1302.0 | 380.0 | 1.331 | 0.75 / 1.18 |
| avens_s10 | 12.51 | PASS | tt | 242.7 | 80.1 | 1.349 | 5.17 / 8.26 |
| avens_s10 | 12.51 | PASS | ss | 1305.0 | 384.4 | 1.340 | 0.75 / 1.18 |
| avens_s12 | 15.01 | PASS | tt | 244.1 | 81.0 | 1.368 | 5.17 / 8.26 |
| avens_s12 | 15.01 | PASS | ss | 1311.6 | 388.6 | 1.360 | 0.75 / 1.18 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/maj3_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/maj3_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/maj3_wave_tt.png)

Schematic: `schematics/maj3.sch`; model: `models/maj3.v`; views: `libs/<slice>/`.
