# gdi_f1

GDI cells: one pfet and one nfet with a common gate G, their outer diffusions on inputs.
F1: Y = !G & P (nfet to VGND); F2: Y = !G | N (pfet to VPWR).  The pfet body is VPWR (the slice's one
n-well); reports/swing.md measures the P-input n-well island option against it.

## Truth table (Verilog model)

| G | P | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 0 |
| 1 | 1 | 0 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| G | input | 1.58 |
| P | input | 5.55 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 3.75 | PASS | tt | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.118 V | | | |
| avens_s8 | 3.75 | PASS | ss | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.102 V | | | |
| avens_s10 | 4.69 | PASS | tt | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.118 V | | | |
| avens_s10 | 4.69 | PASS | ss | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.103 V | | | |
| avens_s12 | 5.63 | PASS | tt | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.119 V | | | |
| avens_s12 | 5.63 | PASS | ss | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.103 V | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/gdi_f1_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/gdi_f1_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/gdi_f1_wave_tt.png)

Schematic: `schematics/gdi_f1.sch`; model: `models/gdi_f1.v`; views: `libs/<slice>/`.
