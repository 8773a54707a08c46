# Reduced-swing cells

Made by `make` from the extracted (R+C) simulations, VDD 0.5 V, 25 C, 5 fF per output, every single-input
transition from every state. Levels are the worst high / worst low at the end of the vectors (V); the
bound is 0.40 / 0.10 V (20% of each rail). Restored: each output through the extracted Schmitt buffer
matched to its weak level (schmitt_buf_lh for a weak high, schmitt_buf_hl for a weak low; thresholds
below), bound 0.475 / 0.025 V. `fa_ptl8r` is `fa_ptl8` with those two buffers inside (a full-swing
cell in reports/status.md).

| slice | cell | corner | period | raw levels per output | raw | restored (buffers) | restored |
|---|---|---|---|---|---|---|---|
| avens_s8 | xor_3t | tt | 20 us | X 0.462 / 0.091 | ok | X 0.500 / 0.000 (X: hl) | ok |
| avens_s8 | xor_3t | ss | 200 us | X 0.490 / 0.077 | ok | X 0.500 / 0.000 (X: hl) | ok |
| avens_s8 | gdi_f1 | tt | 20 us | Y 0.500 / 0.142 | **FAIL** | Y 0.500 / 0.000 (Y: hl) | ok |
| avens_s8 | gdi_f1 | ss | 200 us | Y 0.500 / 0.123 | **FAIL** | Y 0.500 / 0.000 (Y: hl) | ok |
| avens_s8 | gdi_f2 | tt | 20 us | Y 0.287 / 0.000 | **FAIL** | Y 0.500 / 0.000 (Y: lh) | ok |
| avens_s8 | gdi_f2 | ss | 200 us | Y 0.290 / 0.000 | **FAIL** | Y 0.500 / 0.000 (Y: lh) | ok |
| avens_s8 | fa_ptl8 | tt | 20 us | SUM 0.418 / 0.134, COUT 0.292 / 0.187 | **FAIL** | SUM 0.500 / 0.000, COUT 0.500 / 0.000 (SUM: hl, COUT: lh) | ok |
| avens_s8 | fa_ptl8 | ss | 200 us | SUM 0.473 / 0.116, COUT 0.312 / 0.164 | **FAIL** | SUM 0.500 / 0.000, COUT 0.500 / 0.000 (SUM: hl, COUT: lh) | ok |
| avens_s8 | fa_ptl6 | tt | 20 us | SUM 0.104 / 0.407, COUT 0.281 / 0.405 | **FAIL** | SUM 0.000 / 0.500, COUT 0.500 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s8 | fa_ptl6 | ss | 200 us | SUM 0.103 / 0.474, COUT 0.280 / 0.473 | **FAIL** | SUM 0.000 / 0.500, COUT 0.500 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s8 | fa_ptl10 | tt | 20 us | SUM 0.077 / 0.168, COUT 0.209 / 0.230 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s8 | fa_ptl10 | ss | 200 us | SUM 0.410 / 0.144, COUT 0.246 / 0.211 | **FAIL** | SUM 0.500 / 0.000, COUT 0.005 / 0.497 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s8 | fa_gdi12 | tt | 20 us | SUM 0.075 / 0.167, COUT 0.111 / 0.224 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s8 | fa_gdi12 | ss | 200 us | SUM 0.406 / 0.143, COUT 0.110 / 0.214 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s8 | fa_serf | tt | 20 us | SUM 0.259 / 0.298, COUT 0.112 / 0.142 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s8 | fa_serf | ss | 200 us | SUM 0.262 / 0.427, COUT 0.114 / 0.123 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s10 | xor_3t | tt | 20 us | X 0.462 / 0.090 | ok | X 0.500 / 0.000 (X: hl) | ok |
| avens_s10 | xor_3t | ss | 200 us | X 0.490 / 0.076 | ok | X 0.500 / 0.000 (X: hl) | ok |
| avens_s10 | gdi_f1 | tt | 20 us | Y 0.500 / 0.143 | **FAIL** | Y 0.500 / 0.000 (Y: hl) | ok |
| avens_s10 | gdi_f1 | ss | 200 us | Y 0.500 / 0.123 | **FAIL** | Y 0.500 / 0.000 (Y: hl) | ok |
| avens_s10 | gdi_f2 | tt | 20 us | Y 0.286 / 0.000 | **FAIL** | Y 0.500 / 0.000 (Y: lh) | ok |
| avens_s10 | gdi_f2 | ss | 200 us | Y 0.289 / 0.000 | **FAIL** | Y 0.500 / 0.000 (Y: lh) | ok |
| avens_s10 | fa_ptl8 | tt | 20 us | SUM 0.418 / 0.135, COUT 0.292 / 0.187 | **FAIL** | SUM 0.500 / 0.000, COUT 0.500 / 0.027 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s10 | fa_ptl8 | ss | 200 us | SUM 0.473 / 0.116, COUT 0.312 / 0.165 | **FAIL** | SUM 0.500 / 0.000, COUT 0.500 / 0.000 (SUM: hl, COUT: lh) | ok |
| avens_s10 | fa_ptl6 | tt | 20 us | SUM 0.103 / 0.411, COUT 0.280 / 0.409 | **FAIL** | SUM 0.000 / 0.500, COUT 0.500 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s10 | fa_ptl6 | ss | 200 us | SUM 0.102 / 0.475, COUT 0.279 / 0.474 | **FAIL** | SUM 0.000 / 0.500, COUT 0.500 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s10 | fa_ptl10 | tt | 20 us | SUM 0.077 / 0.168, COUT 0.207 / 0.230 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s10 | fa_ptl10 | ss | 200 us | SUM 0.410 / 0.144, COUT 0.244 / 0.211 | **FAIL** | SUM 0.500 / 0.000, COUT 0.001 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s10 | fa_gdi12 | tt | 20 us | SUM 0.075 / 0.167, COUT 0.109 / 0.224 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s10 | fa_gdi12 | ss | 200 us | SUM 0.406 / 0.144, COUT 0.109 / 0.214 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s10 | fa_serf | tt | 20 us | SUM 0.258 / 0.307, COUT 0.111 / 0.143 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s10 | fa_serf | ss | 200 us | SUM 0.261 / 0.432, COUT 0.113 / 0.124 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s12 | xor_3t | tt | 20 us | X 0.462 / 0.090 | ok | X 0.500 / 0.000 (X: hl) | ok |
| avens_s12 | xor_3t | ss | 200 us | X 0.490 / 0.076 | ok | X 0.500 / 0.000 (X: hl) | ok |
| avens_s12 | gdi_f1 | tt | 20 us | Y 0.500 / 0.143 | **FAIL** | Y 0.500 / 0.000 (Y: hl) | ok |
| avens_s12 | gdi_f1 | ss | 200 us | Y 0.500 / 0.124 | **FAIL** | Y 0.500 / 0.000 (Y: hl) | ok |
| avens_s12 | gdi_f2 | tt | 20 us | Y 0.286 / 0.000 | **FAIL** | Y 0.500 / 0.000 (Y: lh) | ok |
| avens_s12 | gdi_f2 | ss | 200 us | Y 0.289 / 0.000 | **FAIL** | Y 0.500 / 0.000 (Y: lh) | ok |
| avens_s12 | fa_ptl8 | tt | 20 us | SUM 0.418 / 0.135, COUT 0.292 / 0.188 | **FAIL** | SUM 0.500 / 0.000, COUT 0.500 / 0.233 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s12 | fa_ptl8 | ss | 200 us | SUM 0.473 / 0.116, COUT 0.312 / 0.165 | **FAIL** | SUM 0.500 / 0.000, COUT 0.500 / 0.000 (SUM: hl, COUT: lh) | ok |
| avens_s12 | fa_ptl6 | tt | 20 us | SUM 0.102 / 0.414, COUT 0.279 / 0.413 | **FAIL** | SUM 0.000 / 0.500, COUT 0.500 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s12 | fa_ptl6 | ss | 200 us | SUM 0.101 / 0.476, COUT 0.278 / 0.475 | **FAIL** | SUM 0.000 / 0.500, COUT 0.500 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s12 | fa_ptl10 | tt | 20 us | SUM 0.077 / 0.169, COUT 0.204 / 0.230 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s12 | fa_ptl10 | ss | 200 us | SUM 0.409 / 0.145, COUT 0.243 / 0.212 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.500 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s12 | fa_gdi12 | tt | 20 us | SUM 0.074 / 0.168, COUT 0.108 / 0.224 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s12 | fa_gdi12 | ss | 200 us | SUM 0.405 / 0.144, COUT 0.107 / 0.215 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s12 | fa_serf | tt | 20 us | SUM 0.258 / 0.316, COUT 0.109 / 0.143 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |
| avens_s12 | fa_serf | ss | 200 us | SUM 0.260 / 0.437, COUT 0.112 / 0.124 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 (SUM: hl, COUT: lh) | **FAIL** |

## Schmitt buffers: thresholds

Quasi-static ramp up and down on the extracted buffer, 5 fF on its output: VIH on the way up, VIL on
the way down, width VIH - VIL (at least 5% of VDD).

| slice | buffer | corner | VIL V | VIH V | width mV | for |
|---|---|---|---|---|---|---|
| avens_s8 | schmitt_buf | tt | 0.230 | 0.345 | 115 | - |
| avens_s8 | schmitt_buf | ss | 0.238 | 0.356 | 118 | - |
| avens_s8 | schmitt_buf_lh | tt | 0.219 | 0.255 | 37 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f2 |
| avens_s8 | schmitt_buf_lh | ss | 0.216 | 0.260 | 43 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f2 |
| avens_s8 | schmitt_buf_hl | tt | 0.287 | 0.343 | 56 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f1, xor_3t |
| avens_s8 | schmitt_buf_hl | ss | 0.280 | 0.346 | 66 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f1, xor_3t |
| avens_s10 | schmitt_buf | tt | 0.230 | 0.345 | 115 | - |
| avens_s10 | schmitt_buf | ss | 0.238 | 0.356 | 118 | - |
| avens_s10 | schmitt_buf_lh | tt | 0.219 | 0.256 | 37 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f2 |
| avens_s10 | schmitt_buf_lh | ss | 0.216 | 0.260 | 43 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f2 |
| avens_s10 | schmitt_buf_hl | tt | 0.287 | 0.343 | 56 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f1, xor_3t |
| avens_s10 | schmitt_buf_hl | ss | 0.280 | 0.346 | 66 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f1, xor_3t |
| avens_s12 | schmitt_buf | tt | 0.230 | 0.345 | 115 | - |
| avens_s12 | schmitt_buf | ss | 0.238 | 0.356 | 118 | - |
| avens_s12 | schmitt_buf_lh | tt | 0.219 | 0.256 | 37 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f2 |
| avens_s12 | schmitt_buf_lh | ss | 0.216 | 0.260 | 43 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f2 |
| avens_s12 | schmitt_buf_hl | tt | 0.287 | 0.343 | 56 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f1, xor_3t |
| avens_s12 | schmitt_buf_hl | ss | 0.280 | 0.346 | 66 | fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f1, xor_3t |

## Why, and the VDD at which it would pass (avens_s8)

Mechanism from the measured levels at 0.5 V. VDD: the lowest supply on a 10 mV grid (0.50 to 1.80 V)
at which the same check passes on the same extraction and period: raw levels within 20% of each
rail, and restored through the same extracted buffers rail to rail (`make vdd`, reports/vdd.json;
'-' where it was not searched).

| cell | corner | raw / restored at 0.5 V | mechanism | VDD raw | VDD restored |
|---|---|---|---|---|---|
| xor_3t | tt | ok / ok | at A=B=0 both pfets pass a 0 and stall near their threshold; nine A-passing fingers bring X to 0.091 V within the vector | 0.50 V | 0.50 V |
| xor_3t | ss | ok / ok | at A=B=0 both pfets pass a 0 and stall near their threshold; nine A-passing fingers bring X to 0.077 V within the vector | 0.50 V | 0.50 V |
| gdi_f1 | tt | FAIL / ok | with G low the nfet to VGND is off and the pfet alone passes P's 0, which stalls near its threshold (Y 0.142 V) | 1.09 V | 0.50 V |
| gdi_f1 | ss | FAIL / ok | with G low the nfet to VGND is off and the pfet alone passes P's 0, which stalls near its threshold (Y 0.123 V) | 0.90 V | 0.50 V |
| gdi_f2 | tt | FAIL / ok | with G high the pfet to VPWR is off and the nfet alone passes N's 1, on subthreshold current that falls as Y rises (Y 0.287 V at the end of the vector) | 1.44 V | 0.50 V |
| gdi_f2 | ss | FAIL / ok | with G high the pfet to VPWR is off and the nfet alone passes N's 1, on subthreshold current that falls as Y rises (Y 0.290 V at the end of the vector) | 1.46 V | 0.50 V |
| fa_ptl8 | tt | FAIL / ok | COUT's 1 is passed by nfets (up to 0.292 V) and its 0 by pfets whose gate x1 is itself a weak low (down to 0.187 V); SUM's 0 is passed by pfets (0.134 V) | none <= 1.80 V | 0.50 V |
| fa_ptl8 | ss | FAIL / ok | COUT's 1 is passed by nfets (up to 0.312 V) and its 0 by pfets whose gate x1 is itself a weak low (down to 0.164 V); SUM's 0 is passed by pfets (0.116 V) | none <= 1.80 V | 0.50 V |
| fa_ptl6 | tt | FAIL / FAIL | x is passed by one device and, being weak, half-opens both devices of the SUM and COUT muxes: SUM 0.104 / 0.407 V, COUT 0.281 / 0.405 V; SUM, COUT: highest low above lowest high, no threshold can restore it | none <= 1.80 V | 1.57 V |
| fa_ptl6 | ss | FAIL / FAIL | x is passed by one device and, being weak, half-opens both devices of the SUM and COUT muxes: SUM 0.103 / 0.474 V, COUT 0.280 / 0.473 V; SUM, COUT: highest low above lowest high, no threshold can restore it | none <= 1.80 V | 1.64 V |
| fa_ptl10 | tt | FAIL / FAIL | first-release sizes: the XORs' weak levels (SUM 0.077 / 0.168 V) gate a carry mux that passes CIN or the GDI AND's weak ab through single devices (COUT 0.209 / 0.230 V); SUM, COUT: highest low above lowest high, no threshold can restore it | none <= 1.80 V | 1.75 V |
| fa_ptl10 | ss | FAIL / FAIL | first-release sizes: the XORs' weak levels (SUM 0.410 / 0.144 V) gate a carry mux that passes CIN or the GDI AND's weak ab through single devices (COUT 0.246 / 0.211 V) | none <= 1.80 V | 1.68 V |
| fa_gdi12 | tt | FAIL / FAIL | first-release sizes: a GDI OR of two GDI ANDs, each stage passing the previous stage's weak level through one device (COUT 0.111 / 0.224 V); SUM, COUT: highest low above lowest high, no threshold can restore it | none <= 1.80 V | 1.77 V |
| fa_gdi12 | ss | FAIL / FAIL | first-release sizes: a GDI OR of two GDI ANDs, each stage passing the previous stage's weak level through one device (COUT 0.110 / 0.214 V); COUT: highest low above lowest high, no threshold can restore it | none <= 1.80 V | 1.69 V |
| fa_serf | tt | FAIL / FAIL | XNORs of nfet pass devices and a series pfet pair: xn's weak levels feed the second XNOR and the carry mux (SUM 0.259 / 0.298 V, COUT 0.112 / 0.142 V); SUM, COUT: highest low above lowest high, no threshold can restore it | none <= 1.80 V | 0.85 V |
| fa_serf | ss | FAIL / FAIL | XNORs of nfet pass devices and a series pfet pair: xn's weak levels feed the second XNOR and the carry mux (SUM 0.262 / 0.427 V, COUT 0.114 / 0.123 V); SUM, COUT: highest low above lowest high, no threshold can restore it | none <= 1.80 V | 0.89 V |

## GDI pfet body: VPWR (built) or the P input (own n-well island)

Swing: the extracted gdi_f1 simulated as built (body on VPWR) and with the pfet body moved to P in
the same netlist. Area: an island needs nwell.2a (1.27 um) to the slice's n-well on each side and an
n-tap column tied to P, so a GDI cell grows by at least 3.00 um, in columns of 0.46 um,
and no longer abuts like the other cells. That cost is computed from the rules, not drawn.

| slice | cell | corner | levels, body VPWR | levels, body P | worst delay VPWR / P |
|---|---|---|---|---|---|
| avens_s8 | gdi_f1 | tt | 0.500 / 0.142 | 0.500 / 0.048 | 1148 / 132 ns |
| avens_s8 | gdi_f1 | ss | 0.500 / 0.123 | 0.500 / 0.029 | 3746 / 1014 ns |
| avens_s10 | gdi_f1 | tt | 0.500 / 0.143 | 0.500 / 0.048 | 1164 / 134 ns |
| avens_s10 | gdi_f1 | ss | 0.500 / 0.123 | 0.500 / 0.029 | 3804 / 1018 ns |
| avens_s12 | gdi_f1 | tt | 0.500 / 0.143 | 0.500 / 0.048 | 1180 / 136 ns |
| avens_s12 | gdi_f1 | ss | 0.500 / 0.124 | 0.500 / 0.029 | 3859 / 1022 ns |

gdi_f2 ties P high, so its two choices are the same circuit. In fa_gdi12 the GDI pfets take P
from VGND (the two ANDs) or from an internal node (the OR). An n-well island on VGND would
forward-bias the pfet's p+ drain, and one on an internal node would load that node with the well
junction, so the island is not a valid choice there.

Kept: body on VPWR. At these periods the island changes the levels by a few mV at most, while
it at least doubles a 2.3 um GDI cell and breaks abutment.
