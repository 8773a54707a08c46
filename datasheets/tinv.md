# tinv

Tri-state inverter (6T): Z = !A when EN, else high impedance; EN_B made inside by an inverter.
The enable devices sit on the rail side of each stack and A on the output side.  The nfet stack shares
its VGND contact with the EN inverter; the pfet stack starts one column later, so that EN (n) and
EN_B (p) take different gate lines (there is no room for a split gate), and shares its VPWR contact
with the inverter's pfet.

## Truth table (Verilog model)

| A | EN | Z |
|---|---|---|
| 0 | 0 | z |
| 0 | 1 | 1 |
| 1 | 0 | z |
| 1 | 1 | 0 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 1.75 |
| EN | input | 3.83 |
| Z | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 7.51 | PASS | tt | 199.4 | 144.0 | 0.494 | 3.18 / 8.15 |
| avens_s8 | 7.51 | PASS | ss | 1081.1 | 865.0 | 0.489 | 0.45 / 1.17 |
| avens_s10 | 9.38 | PASS | tt | 200.3 | 146.2 | 0.519 | 3.18 / 8.15 |
| avens_s10 | 9.38 | PASS | ss | 1097.0 | 878.1 | 0.514 | 0.45 / 1.17 |
| avens_s12 | 11.26 | PASS | tt | 201.6 | 148.6 | 0.549 | 3.18 / 8.15 |
| avens_s12 | 11.26 | PASS | ss | 1114.3 | 892.3 | 0.543 | 0.45 / 1.17 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/tinv_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/tinv_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/tinv_wave_tt.png)

Schematic: `schematics/tinv.sch`; model: `models/tinv.v`; views: `libs/<slice>/`.
