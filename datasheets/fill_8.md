# fill_8

Filler: rails, n-well, nothing else.

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 10.01 | PASS | tt | no timing (no logic) | | | |
| avens_s8 | 10.01 | PASS | ss | no timing (no logic) | | | |
| avens_s10 | 12.51 | PASS | tt | no timing (no logic) | | | |
| avens_s10 | 12.51 | PASS | ss | no timing (no logic) | | | |
| avens_s12 | 15.01 | PASS | tt | no timing (no logic) | | | |
| avens_s12 | 15.01 | PASS | ss | no timing (no logic) | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/fill_8_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/fill_8_layout.png)

Schematic: `schematics/fill_8.sch`; model: `models/fill_8.v`; views: `libs/<slice>/`.
