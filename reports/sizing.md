# Sizing bench

Made by `make sizing` (`python -m avens sizing`; not run by CI). Schematic level: the cell's own
xschem schematic with the devices resized, 0.5 fF on every internal node, the project's checks
(every single-input transition from every state, 5 fF per output, the cell's stated period; the
Schmitt ramp for thresholds), VDD 0.5 V, 25 C. The chosen sizes are drawn into the recipes and
the schematics; their extracted results are in reports/status.md and reports/swing.md.

## xor_3t

| candidate | tt | ss |
|---|---|---|
| A-passing 1 x 0.8 um, pass 3 x 0.8 um | X 0.462 / 0.098; within the band; 113 fJ/vector | X 0.490 / 0.084; within the band; 187 fJ/vector |
| A-passing 3 x 0.8 um, pass 3 x 0.8 um | X 0.462 / 0.088; within the band; 113 fJ/vector | X 0.490 / 0.075; within the band; 187 fJ/vector |
| A-passing 5 x 0.8 um, pass 3 x 0.8 um | X 0.462 / 0.082; within the band; 114 fJ/vector | X 0.490 / 0.069; within the band; 187 fJ/vector |
| A-passing 7 x 0.8 um, pass 3 x 0.8 um | X 0.462 / 0.077; within the band; 114 fJ/vector | X 0.490 / 0.065; within the band; 187 fJ/vector |
| A-passing 9 x 0.8 um, pass 3 x 0.8 um | X 0.462 / 0.074; within the band; 114 fJ/vector | X 0.490 / 0.062; within the band; 187 fJ/vector |
| A-passing 11 x 0.8 um, pass 3 x 0.8 um | X 0.462 / 0.071; within the band; 114 fJ/vector | X 0.490 / 0.058; within the band; 188 fJ/vector |
| A-passing 9 x 0.8 um, pass 5 x 0.8 um | X 0.482 / 0.071; within the band; 116 fJ/vector | X 0.495 / 0.058; within the band; 189 fJ/vector |
| A-passing one finger of 7.2 um, pass 3 x 0.8 um | X 0.462 / 0.102; beyond the band; 114 fJ/vector | X 0.490 / 0.092; within the band; 187 fJ/vector |

Chosen: A-passing 9 x 0.8 um, pass 3 x 0.8 um (the extraction adds about 17 mV to the low: 0.091 V at tt).

## schmitt_buf_lh

| candidate | tt | ss |
|---|---|---|
| p stack long device L 0.15 um, n 0.42 um x 2 | VIH 0.236, VIL 0.188, width 48 mV | VIH 0.248, VIL 0.192, width 56 mV |
| p stack long device L 0.15 um, n 0.55 um x 2 | VIH 0.229, VIL 0.184, width 45 mV | VIH 0.236, VIL 0.184, width 52 mV |
| p stack long device L 0.25 um, n 0.42 um x 2 | VIH 0.200, VIL 0.155, width 45 mV | VIH 0.224, VIL 0.171, width 53 mV |
| p stack long device L 0.25 um, n 0.55 um x 2 | VIH 0.193, VIL 0.152, width 41 mV | VIH 0.213, VIL 0.164, width 50 mV |
| p stack long device L 0.32 um, n 0.42 um x 2 | VIH 0.169, VIL 0.133, width 36 mV | VIH 0.198, VIL 0.152, width 46 mV |
| p stack long device L 0.32 um, n 0.55 um x 2 | VIH 0.164, VIL 0.130, width 33 mV | VIH 0.187, VIL 0.145, width 42 mV |

Chosen: L 0.32 um (the longest that keeps poly.2 to the short gates either side on the column grid), n 0.42 um x 2; the lowest VIH with a width of at least 25 mV at both corners.

## schmitt_buf_hl

| candidate | tt | ss |
|---|---|---|
| p feedback long device L 0.15 um | VIH 0.342, VIL 0.245, width 98 mV | VIH 0.346, VIL 0.244, width 102 mV |
| p feedback long device L 0.25 um | VIH 0.343, VIL 0.276, width 67 mV | VIH 0.346, VIL 0.265, width 81 mV |
| p feedback long device L 0.32 um | VIH 0.343, VIL 0.288, width 55 mV | VIH 0.346, VIL 0.281, width 65 mV |

Chosen: L 0.32 um: the highest VIL, above gdi_f1's 0.14 V low with about 0.15 V to spare.

