# fa_ptl10

Reduced-swing full adders: SUM from two 3T XORs (x1 = A^B, SUM = x1^CIN), carry by pass devices
selected by x1 = A^B:
  ptl8:  COUT = x1 ? CIN : A          one pfet (passes A) and one nfet (passes CIN)
  ptl10: COUT = x1 ? CIN : ab         the mux of pass devices, ab = A.B by a GDI AND (G=A, P=0, N=B)
  gdi12: COUT = g1 + g2 by a GDI OR   g1 = A.B, g2 = x1.CIN by GDI ANDs (the reference's 12T)

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | - |
| B | input | - |
| CIN | input | - |
| SUM | output | - |
| COUT | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 20.02 | FAIL | tt | fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | | | |
| avens_s8 | 20.02 | FAIL | ss | fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | | | |
| avens_s10 | 25.02 | FAIL | tt | fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | | | |
| avens_s10 | 25.02 | FAIL | ss | fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | | | |
| avens_s12 | 30.03 | FAIL | tt | fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | | | |
| avens_s12 | 30.03 | FAIL | ss | fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/fa_ptl10_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/fa_ptl10_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/fa_ptl10_wave_tt.png)

Schematic: `schematics/fa_ptl10.sch`; model: `models/fa_ptl10.v`; views: `libs/<slice>/`.
