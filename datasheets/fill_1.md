# fill_1

Filler: rails, n-well, nothing else.

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 1.25 | PASS | tt | no timing (no logic) | | | |
| avens_s8 | 1.25 | PASS | ss | no timing (no logic) | | | |
| avens_s10 | 1.56 | PASS | tt | no timing (no logic) | | | |
| avens_s10 | 1.56 | PASS | ss | no timing (no logic) | | | |
| avens_s12 | 1.88 | PASS | tt | no timing (no logic) | | | |
| avens_s12 | 1.88 | PASS | ss | no timing (no logic) | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/fill_1_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/fill_1_layout.png)

Schematic: `schematics/fill_1.sch`; model: `models/fill_1.v`; views: `libs/<slice>/`.
