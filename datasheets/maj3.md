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
| A | input | 3.97 |
| B | input | 3.90 |
| C | input | 1.85 |
| X | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 10.01 | PASS | tt | 243.3 | 79.9 | 1.331 | 5.17 / 8.26 |
| avens_s8 | 10.01 | PASS | ss | 1305.7 | 380.0 | 1.309 | 0.75 / 1.18 |
| avens_s10 | 12.51 | PASS | tt | 244.0 | 80.7 | 1.325 | 5.17 / 8.26 |
| avens_s10 | 12.51 | PASS | ss | 1308.7 | 384.4 | 1.303 | 0.75 / 1.18 |
| avens_s12 | 15.01 | PASS | tt | 245.4 | 81.5 | 1.328 | 5.17 / 8.26 |
| avens_s12 | 15.01 | PASS | ss | 1315.2 | 388.6 | 1.305 | 0.75 / 1.18 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/maj3_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/maj3_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/maj3_wave_tt.png)

Schematic: `schematics/maj3.sch`; model: `models/maj3.v`; views: `libs/<slice>/`.
