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

## fa_ptl8

| candidate | tt | ss |
|---|---|---|
| x1 A-passing 1 x 0.8 um, carry 1 nfets x 0.42 um / 1 pfets x 0.8 um | SUM 0.418 / 0.130, COUT 0.255 / 0.229; beyond the band; 146 fJ/vector; restored FAILS | SUM 0.471 / 0.114, COUT 0.277 / 0.210; beyond the band; 300 fJ/vector; restored rail to rail |
| x1 A-passing 3 x 0.8 um, carry 3 nfets x 0.42 um / 3 pfets x 0.8 um | SUM 0.418 / 0.127, COUT 0.286 / 0.198; beyond the band; 162 fJ/vector; restored rail to rail | SUM 0.473 / 0.111, COUT 0.306 / 0.178; beyond the band; 321 fJ/vector; restored rail to rail |
| x1 A-passing 7 x 0.8 um, carry 4 nfets x 0.42 um / 4 pfets x 0.8 um | SUM 0.418 / 0.123, COUT 0.293 / 0.183; beyond the band; 172 fJ/vector; restored rail to rail | SUM 0.473 / 0.106, COUT 0.313 / 0.163; beyond the band; 330 fJ/vector; restored rail to rail |
| x1 A-passing 7 x 0.8 um, carry 8 nfets x 0.42 um / 8 pfets x 0.8 um | SUM 0.418 / 0.125, COUT 0.308 / 0.171; beyond the band; 172 fJ/vector; restored rail to rail | SUM 0.473 / 0.109, COUT 0.327 / 0.151; beyond the band; 331 fJ/vector; restored rail to rail |
| x1 A-passing 13 x 0.8 um, carry 4 nfets x 0.42 um / 4 pfets x 0.8 um | SUM 0.418 / 0.119, COUT 0.293 / 0.175; beyond the band; 176 fJ/vector; restored rail to rail | SUM 0.473 / 0.102, COUT 0.313 / 0.155; beyond the band; 335 fJ/vector; restored rail to rail |
| x1 A-passing 13 x 0.8 um, carry 8 nfets x 0.42 um / 8 pfets x 0.8 um | SUM 0.418 / 0.121, COUT 0.308 / 0.163; beyond the band; 177 fJ/vector; restored rail to rail | SUM 0.473 / 0.104, COUT 0.327 / 0.143; beyond the band; 335 fJ/vector; restored rail to rail |

Chosen: x1 A-passing 13 x 0.8 um, carry 8 + 8, the widest window: the extraction raises the carry's low by about 20 mV (0.187 V at tt in avens_s8), so a smaller carry's low would sit at schmitt_buf_lh's VIL (0.219 V) and switch it too late in the vector; CIN on the second XOR's supply port, three fingers each. The carry's low needs x1's low near 0.1 V: x1 gates the carry pfet.

## fa_ptl6

| candidate | tt | ss |
|---|---|---|
| nfets 1 x 0.42 um, pfets 1 x 0.8 um | SUM 0.116 / 0.325, COUT 0.286 / 0.321; beyond the band; 1 fJ/vector | SUM 0.116 / 0.442, COUT 0.285 / 0.438; beyond the band; 2 fJ/vector |
| nfets 4 x 0.42 um, pfets 1 x 0.8 um | SUM 0.171 / 0.247, COUT 0.328 / 0.255; beyond the band; 2 fJ/vector | SUM 0.217 / 0.219, COUT 0.351 / 0.221; beyond the band; 3 fJ/vector |
| nfets 1 x 0.42 um, pfets 4 x 0.8 um | SUM 0.092 / 0.494, COUT 0.282 / 0.493; beyond the band; 2 fJ/vector | SUM 0.093 / 0.498, COUT 0.281 / 0.498; beyond the band; 2 fJ/vector |
| nfets 4 x 0.42 um, pfets 4 x 0.8 um | SUM 0.154 / 0.251, COUT 0.324 / 0.237; beyond the band; 4 fJ/vector | SUM 0.194 / 0.155, COUT 0.347 / 0.156; beyond the band; 8 fJ/vector |
| nfets 8 x 0.42 um, pfets 8 x 0.8 um | SUM 0.171 / 0.238, COUT 0.339 / 0.221; beyond the band; 7 fJ/vector | SUM 0.217 / 0.138, COUT 0.365 / 0.139; beyond the band; 17 fJ/vector |

Chosen: the first-release devices (nfet 0.42 um, pfet 0.8 um): no sizing brings a level within the band or leaves a window to restore.

## schmitt_buf_lh

| candidate | tt | ss |
|---|---|---|
| nfet 0.42 um, p feedback middle device L 0.15 um | VIH 0.262, VIL 0.223, width 39 mV | VIH 0.271, VIL 0.224, width 47 mV |
| nfet 0.42 um, p feedback middle device L 0.32 um | VIH 0.264, VIL 0.262, width 2 mV | VIH 0.273, VIL 0.261, width 11 mV |
| nfet 0.55 um, p feedback middle device L 0.15 um | VIH 0.255, VIL 0.219, width 36 mV | VIH 0.259, VIL 0.217, width 42 mV |
| nfet 0.55 um, p feedback middle device L 0.32 um | VIH 0.257, VIL 0.255, width 2 mV | VIH 0.261, VIL 0.253, width 8 mV |

Chosen: nfet 0.55 um, p feedback three 0.15 um devices: VIL must stay above the 8T carry's weak low (about 0.19 V at tt after extraction) and VIH below its weak high (0.29 V) and gdi_f2's (0.29 V); a long feedback device closes the hysteresis below 25 mV, a 0.42 um nfet moves VIH up to 0.262 V at tt, closer to the carry's high.

## schmitt_buf_hl

| candidate | tt | ss |
|---|---|---|
| p feedback long device L 0.15 um | VIH 0.342, VIL 0.245, width 98 mV | VIH 0.346, VIL 0.244, width 102 mV |
| p feedback long device L 0.25 um | VIH 0.343, VIL 0.276, width 67 mV | VIH 0.346, VIL 0.265, width 81 mV |
| p feedback long device L 0.32 um | VIH 0.343, VIL 0.288, width 55 mV | VIH 0.346, VIL 0.281, width 65 mV |

Chosen: L 0.32 um: the highest VIL, above gdi_f1's 0.14 V low with about 0.15 V to spare.

