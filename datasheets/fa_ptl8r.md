# fa_ptl8r

Reduced-swing full adders: SUM from two 3T XORs (x1 = A^B, SUM = x1^CIN), carry by pass devices
selected by x1 = A^B:
  ptl8:  COUT = x1 ? CIN : A          pfets (pass A) and nfets (pass CIN)
  ptl10: COUT = x1 ? CIN : ab         the mux of pass devices, ab = A.B by a GDI AND (G=A, P=0, N=B)
  gdi12: COUT = g1 + g2 by a GDI OR   g1 = A.B, g2 = x1.CIN by GDI ANDs (the reference's 12T)

ptl8 is re-sized for 0.5 V (sizing bench, reports/sizing.md): the first XOR's A-passing pfet is thirteen
0.8 um fingers (x1's weak low, about 0.1 V, gates the carry); the second XOR takes CIN, a driven input, on
its supply port (CIN supplies the current, x1 only gates it) with three fingers; the carry is eight
nfet fingers (0.42 um) under eight pfet fingers (0.8 um) on one gate line each.  Its raw levels still
miss the band (a pfet passes a 0 only to about 0.17 V with x1's weak low on its gate); `fa_ptl8r`
restores SUM through schmitt_buf_hl and COUT through schmitt_buf_lh inside the cell.
ptl10 and gdi12 keep the first-release sizes (no sizing brought them within the band or restorable).

## Truth table (Verilog model)

| A | B | CIN | SUM | COUT |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 35.89 |
| B | input | 68.09 |
| CIN | input | 17.43 |
| SUM | output | - |
| COUT | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 68.82 | PASS | tt | its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF) | | | |
| avens_s8 | 68.82 | PASS | ss | its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | | | |
| avens_s10 | 86.02 | PASS | tt | its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF) | | | |
| avens_s10 | 86.02 | PASS | ss | its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | | | |
| avens_s12 | 103.22 | PASS | tt | its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | | | |
| avens_s12 | 103.22 | PASS | ss | its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/fa_ptl8r_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/fa_ptl8r_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/fa_ptl8r_wave_tt.png)

Schematic: `schematics/fa_ptl8r.sch`; model: `models/fa_ptl8r.v`; views: `libs/<slice>/`.
