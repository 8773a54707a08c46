# gdi_f2

GDI cells: one pfet and one nfet with a common gate G, their outer diffusions on inputs.
F1: Y = !G & P (nfet to VGND); F2: Y = !G | N (pfet to VPWR).  The pfet body is VPWR (the slice's one
n-well); reports/swing.md measures the P-input n-well island option against it.

## Truth table (Verilog model)

| G | N | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 1 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| G | input | 1.60 |
| N | input | 4.04 |
| Y | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 3.75 | PASS | tt | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.318 V | | | |
| avens_s8 | 3.75 | PASS | ss | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.323 V | | | |
| avens_s10 | 4.69 | PASS | tt | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.317 V | | | |
| avens_s10 | 4.69 | PASS | ss | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.322 V | | | |
| avens_s12 | 5.63 | PASS | tt | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.316 V | | | |
| avens_s12 | 5.63 | PASS | ss | reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.321 V | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/gdi_f2_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/gdi_f2_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/gdi_f2_wave_tt.png)

Schematic: `schematics/gdi_f2.sch`; model: `models/gdi_f2.v`; views: `libs/<slice>/`.
