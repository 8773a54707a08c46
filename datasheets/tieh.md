# tieh

Tie-high / tie-low: a cross-coupled nfet/pfet pair (no gate on a rail).

pfet: S=VPWR G=lo D=hi;  nfet: S=VGND G=hi D=lo.  hi settles at VPWR, lo at VGND.  The nfet island sits
one column left of the pfet island, so the two gates take different gate lines.
out='HI' pins hi (tieh), out='LO' pins lo (tiel).

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| HI | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 3.75 | PASS | tt | no timing (no logic) | | | |
| avens_s8 | 3.75 | PASS | ss | no timing (no logic) | | | |
| avens_s10 | 4.69 | PASS | tt | no timing (no logic) | | | |
| avens_s10 | 4.69 | PASS | ss | no timing (no logic) | | | |
| avens_s12 | 5.63 | PASS | tt | no timing (no logic) | | | |
| avens_s12 | 5.63 | PASS | ss | no timing (no logic) | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/tieh_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/tieh_layout.png)

Schematic: `schematics/tieh.sch`; model: `models/tieh.v`; views: `libs/<slice>/`.
