# gdi_f2

GDI cells: one pfet and one nfet with a common gate G, their outer diffusions on inputs.
F1: Y = !G & P (nfet to VGND); F2: Y = !G | N (pfet to VPWR).  The pfet body is VPWR (the slice's one
n-well); reports/swing.md measures the P-input n-well island option against it.

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| G | input | - |
| N | input | - |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 3.75 | FAIL | tt | fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | | | |
| avens_s8 | 3.75 | FAIL | ss | fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | | | |
| avens_s10 | 4.69 | FAIL | tt | fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | | | |
| avens_s10 | 4.69 | FAIL | ss | fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | | | |
| avens_s12 | 5.63 | FAIL | tt | fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | | | |
| avens_s12 | 5.63 | FAIL | ss | fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/gdi_f2_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/gdi_f2_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/gdi_f2_wave_tt.png)

Schematic: `schematics/gdi_f2.sch`; model: `models/gdi_f2.v`; views: `libs/<slice>/`.
