# Pin access (OpenROAD)

Written by `python -m avens pinaccess`. Each cell alone, placed N and FS, read by OpenROAD with the kit's
tech LEF and the slice LEF (`lef/<slice>.lef`); `pin_access` on met1 and up. A pin fails with no access
point (`DRT-0073`) or fewer than 2 (SPEC 4.1: at least two legal met1 access points).

| slice | cells | signal pins | pins without access | pins with fewer than two access points |
|---|---|---|---|---|
| avens_s8 | 43 | 127 | 0 | 0 |
| avens_s10 | 43 | 127 | 0 | 0 |
| avens_s12 | 43 | 127 | 0 | 0 |
| avens_s12n | 43 | 127 | 0 | 0 |
| avens_s12s | 43 | 127 | 0 | 0 |
| avens_s10s | 43 | 127 | 0 | 0 |

## avens_s8

Without access: none.

Fewer than 2 access points: none.

| cell | pin: access points (N / FS) |
|---|---|
| avens_s8__inv_1 | A: 4 / 4, Y: 6 / 6 |
| avens_s8__inv_2 | A: 4 / 4, Y: 6 / 6 |
| avens_s8__inv_4 | A: 4 / 4, Y: 13 / 13 |
| avens_s8__buf_1 | A: 3 / 3, X: 5 / 5 |
| avens_s8__tieh | HI: 6 / 6 |
| avens_s8__tiel | LO: 4 / 4 |
| avens_s8__xor2 | A: 3 / 3, B: 12 / 12, X: 6 / 6 |
| avens_s8__xnor2 | A: 2 / 2, B: 10 / 10, Y: 5 / 5 |
| avens_s8__ha | A: 11 / 11, B: 12 / 12, COUT: 7 / 7, SUM: 5 / 5 |
| avens_s8__maj3 | A: 5 / 5, B: 3 / 3, C: 2 / 2, X: 3 / 3 |
| avens_s8__tinv | A: 3 / 3, EN: 11 / 11, Z: 6 / 6 |
| avens_s8__fa_mirror28 | A: 13 / 13, B: 7 / 7, CIN: 3 / 3, COUT: 5 / 5, SUM: 4 / 4 |
| avens_s8__schmitt_inv | A: 5 / 5, Y: 5 / 5 |
| avens_s8__schmitt_buf | A: 4 / 4, X: 5 / 5 |
| avens_s8__schmitt_buf_lh | A: 3 / 3, X: 5 / 5 |
| avens_s8__schmitt_buf_hl | A: 4 / 4, X: 4 / 4 |
| avens_s8__xor_3t | A: 8 / 8, B: 11 / 11, X: 22 / 22 |
| avens_s8__gdi_f1 | G: 5 / 5, P: 6 / 6, Y: 6 / 6 |
| avens_s8__gdi_f2 | G: 5 / 5, N: 4 / 4, Y: 6 / 6 |
| avens_s8__fa_ptl8 | A: 35 / 35, B: 18 / 18, CIN: 17 / 17, COUT: 18 / 18, SUM: 5 / 5 |
| avens_s8__fa_ptl8r | A: 23 / 23, B: 12 / 12, CIN: 30 / 30, COUT: 4 / 4, SUM: 4 / 4 |
| avens_s8__fa_ptl6 | A: 5 / 5, B: 6 / 6, B_N: 4 / 4, CIN: 7 / 7, CIN_N: 3 / 3, COUT: 3 / 3, SUM: 6 / 6 |
| avens_s8__fa_ptl10 | A: 8 / 8, B: 14 / 14, CIN: 11 / 11, COUT: 6 / 6, SUM: 6 / 6 |
| avens_s8__fa_gdi12 | A: 8 / 8, B: 16 / 16, CIN: 9 / 9, COUT: 8 / 8, SUM: 6 / 6 |
| avens_s8__fa_serf | A: 5 / 5, B: 7 / 7, CIN: 9 / 9, COUT: 6 / 6, SUM: 3 / 3 |
| avens_s8__fa_tgh21 | A: 4 / 4, B: 3 / 3, CIN: 7 / 7, COUT: 3 / 3, SUM: 7 / 7 |
| avens_s8__fa_tgh25 | A: 3 / 3, B: 4 / 4, CIN: 7 / 7, COUT: 17 / 17, SUM: 4 / 4 |
| avens_s8__fa_tg20 | A: 25 / 25, B: 7 / 7, CIN: 9 / 9, COUT: 10 / 10, SUM: 2 / 2 |
| avens_s8__nand2_1 | A: 5 / 5, B: 5 / 5, Y: 7 / 7 |
| avens_s8__nand2_2 | A: 4 / 4, B: 7 / 7, Y: 10 / 10 |
| avens_s8__nor2_1 | A: 5 / 5, B: 5 / 5, Y: 7 / 7 |
| avens_s8__aoi21_1 | A1: 3 / 3, A2: 5 / 5, B1: 4 / 4, Y: 8 / 8 |
| avens_s8__oai21_1 | A1: 3 / 3, A2: 5 / 5, B1: 4 / 4, Y: 6 / 6 |
| avens_s8__mux2_1 | A0: 3 / 3, A1: 3 / 3, S: 4 / 4, X: 4 / 4 |
| avens_s8__inv_8 | A: 4 / 4, Y: 27 / 27 |
| avens_s8__clkbuf_1 | A: 3 / 3, X: 5 / 5 |
| avens_s8__dlxtp_1 | D: 2 / 2, GATE: 5 / 5, Q: 6 / 6 |
| avens_s8__dfxtp_1 | CLK: 5 / 5, D: 3 / 3, Q: 4 / 4 |

## avens_s10

Without access: none.

Fewer than 2 access points: none.

| cell | pin: access points (N / FS) |
|---|---|
| avens_s10__inv_1 | A: 5 / 5, Y: 8 / 8 |
| avens_s10__inv_2 | A: 5 / 5, Y: 8 / 8 |
| avens_s10__inv_4 | A: 5 / 5, Y: 17 / 17 |
| avens_s10__buf_1 | A: 3 / 3, X: 7 / 7 |
| avens_s10__tieh | HI: 7 / 7 |
| avens_s10__tiel | LO: 5 / 5 |
| avens_s10__xor2 | A: 3 / 3, B: 14 / 14, X: 8 / 8 |
| avens_s10__xnor2 | A: 2 / 2, B: 12 / 12, Y: 7 / 7 |
| avens_s10__ha | A: 13 / 13, B: 17 / 17, COUT: 11 / 11, SUM: 7 / 7 |
| avens_s10__maj3 | A: 6 / 6, B: 4 / 4, C: 3 / 3, X: 5 / 5 |
| avens_s10__tinv | A: 3 / 3, EN: 13 / 13, Z: 8 / 8 |
| avens_s10__fa_mirror28 | A: 14 / 14, B: 11 / 11, CIN: 5 / 5, COUT: 7 / 7, SUM: 6 / 6 |
| avens_s10__schmitt_inv | A: 5 / 5, Y: 7 / 7 |
| avens_s10__schmitt_buf | A: 4 / 4, X: 6 / 6 |
| avens_s10__schmitt_buf_lh | A: 3 / 3, X: 7 / 7 |
| avens_s10__schmitt_buf_hl | A: 4 / 4, X: 6 / 6 |
| avens_s10__xor_3t | A: 14 / 14, B: 17 / 17, X: 26 / 26 |
| avens_s10__gdi_f1 | G: 5 / 5, P: 6 / 6, Y: 8 / 8 |
| avens_s10__gdi_f2 | G: 5 / 5, N: 3 / 3, Y: 8 / 8 |
| avens_s10__fa_ptl8 | A: 53 / 53, B: 22 / 22, CIN: 28 / 28, COUT: 20 / 20, SUM: 7 / 7 |
| avens_s10__fa_ptl8r | A: 39 / 39, B: 18 / 18, CIN: 42 / 42, COUT: 5 / 5, SUM: 6 / 6 |
| avens_s10__fa_ptl6 | A: 6 / 6, B: 6 / 6, B_N: 3 / 3, CIN: 9 / 9, CIN_N: 3 / 3, COUT: 5 / 5, SUM: 8 / 8 |
| avens_s10__fa_ptl10 | A: 9 / 9, B: 19 / 19, CIN: 12 / 12, COUT: 8 / 8, SUM: 7 / 7 |
| avens_s10__fa_gdi12 | A: 9 / 9, B: 19 / 19, CIN: 11 / 11, COUT: 3 / 3, SUM: 8 / 8 |
| avens_s10__fa_serf | A: 7 / 7, B: 10 / 10, CIN: 11 / 11, COUT: 8 / 8, SUM: 6 / 6 |
| avens_s10__fa_tgh21 | A: 4 / 4, B: 4 / 4, CIN: 12 / 12, COUT: 4 / 4, SUM: 9 / 9 |
| avens_s10__fa_tgh25 | A: 3 / 3, B: 4 / 4, CIN: 10 / 10, COUT: 21 / 21, SUM: 6 / 6 |
| avens_s10__fa_tg20 | A: 30 / 30, B: 8 / 8, CIN: 15 / 15, COUT: 12 / 12, SUM: 5 / 5 |
| avens_s10__nand2_1 | A: 5 / 5, B: 5 / 5, Y: 9 / 9 |
| avens_s10__nand2_2 | A: 4 / 4, B: 7 / 7, Y: 14 / 14 |
| avens_s10__nor2_1 | A: 5 / 5, B: 5 / 5, Y: 9 / 9 |
| avens_s10__aoi21_1 | A1: 3 / 3, A2: 5 / 5, B1: 4 / 4, Y: 10 / 10 |
| avens_s10__oai21_1 | A1: 3 / 3, A2: 5 / 5, B1: 3 / 3, Y: 8 / 8 |
| avens_s10__mux2_1 | A0: 3 / 3, A1: 3 / 3, S: 4 / 4, X: 6 / 6 |
| avens_s10__inv_8 | A: 5 / 5, Y: 35 / 35 |
| avens_s10__clkbuf_1 | A: 3 / 3, X: 7 / 7 |
| avens_s10__dlxtp_1 | D: 3 / 3, GATE: 9 / 9, Q: 7 / 7 |
| avens_s10__dfxtp_1 | CLK: 8 / 8, D: 3 / 3, Q: 6 / 6 |

## avens_s12

Without access: none.

Fewer than 2 access points: none.

| cell | pin: access points (N / FS) |
|---|---|
| avens_s12__inv_1 | A: 5 / 5, Y: 10 / 10 |
| avens_s12__inv_2 | A: 5 / 5, Y: 10 / 10 |
| avens_s12__inv_4 | A: 5 / 5, Y: 21 / 21 |
| avens_s12__buf_1 | A: 3 / 3, X: 9 / 9 |
| avens_s12__tieh | HI: 8 / 8 |
| avens_s12__tiel | LO: 6 / 6 |
| avens_s12__xor2 | A: 3 / 3, B: 16 / 16, X: 10 / 10 |
| avens_s12__xnor2 | A: 2 / 2, B: 14 / 14, Y: 8 / 8 |
| avens_s12__ha | A: 15 / 15, B: 20 / 20, COUT: 13 / 13, SUM: 9 / 9 |
| avens_s12__maj3 | A: 6 / 6, B: 5 / 5, C: 3 / 3, X: 7 / 7 |
| avens_s12__tinv | A: 3 / 3, EN: 15 / 15, Z: 10 / 10 |
| avens_s12__fa_mirror28 | A: 14 / 14, B: 14 / 14, CIN: 5 / 5, COUT: 9 / 9, SUM: 8 / 8 |
| avens_s12__schmitt_inv | A: 5 / 5, Y: 9 / 9 |
| avens_s12__schmitt_buf | A: 4 / 4, X: 7 / 7 |
| avens_s12__schmitt_buf_lh | A: 3 / 3, X: 9 / 9 |
| avens_s12__schmitt_buf_hl | A: 4 / 4, X: 8 / 8 |
| avens_s12__xor_3t | A: 19 / 19, B: 19 / 19, X: 28 / 28 |
| avens_s12__gdi_f1 | G: 5 / 5, P: 6 / 6, Y: 10 / 10 |
| avens_s12__gdi_f2 | G: 5 / 5, N: 4 / 4, Y: 10 / 10 |
| avens_s12__fa_ptl8 | A: 65 / 65, B: 25 / 25, CIN: 36 / 36, COUT: 22 / 22, SUM: 9 / 9 |
| avens_s12__fa_ptl8r | A: 51 / 51, B: 19 / 19, CIN: 49 / 49, COUT: 7 / 7, SUM: 8 / 8 |
| avens_s12__fa_ptl6 | A: 7 / 7, B: 6 / 6, B_N: 4 / 4, CIN: 11 / 11, CIN_N: 4 / 4, COUT: 7 / 7, SUM: 10 / 10 |
| avens_s12__fa_ptl10 | A: 10 / 10, B: 22 / 22, CIN: 16 / 16, COUT: 10 / 10, SUM: 9 / 9 |
| avens_s12__fa_gdi12 | A: 10 / 10, B: 22 / 22, CIN: 15 / 15, COUT: 4 / 4, SUM: 10 / 10 |
| avens_s12__fa_serf | A: 8 / 8, B: 13 / 13, CIN: 13 / 13, COUT: 10 / 10, SUM: 8 / 8 |
| avens_s12__fa_tgh21 | A: 4 / 4, B: 4 / 4, CIN: 14 / 14, COUT: 6 / 6, SUM: 11 / 11 |
| avens_s12__fa_tgh25 | A: 3 / 3, B: 4 / 4, CIN: 13 / 13, COUT: 23 / 23, SUM: 8 / 8 |
| avens_s12__fa_tg20 | A: 35 / 35, B: 11 / 11, CIN: 18 / 18, COUT: 14 / 14, SUM: 7 / 7 |
| avens_s12__nand2_1 | A: 5 / 5, B: 5 / 5, Y: 11 / 11 |
| avens_s12__nand2_2 | A: 4 / 4, B: 7 / 7, Y: 18 / 18 |
| avens_s12__nor2_1 | A: 5 / 5, B: 5 / 5, Y: 11 / 11 |
| avens_s12__aoi21_1 | A1: 3 / 3, A2: 5 / 5, B1: 4 / 4, Y: 12 / 12 |
| avens_s12__oai21_1 | A1: 3 / 3, A2: 5 / 5, B1: 3 / 3, Y: 10 / 10 |
| avens_s12__mux2_1 | A0: 3 / 3, A1: 3 / 3, S: 4 / 4, X: 8 / 8 |
| avens_s12__inv_8 | A: 5 / 5, Y: 43 / 43 |
| avens_s12__clkbuf_1 | A: 3 / 3, X: 9 / 9 |
| avens_s12__dlxtp_1 | D: 3 / 3, GATE: 11 / 11, Q: 8 / 8 |
| avens_s12__dfxtp_1 | CLK: 10 / 10, D: 3 / 3, Q: 7 / 7 |

## avens_s12n

Without access: none.

Fewer than 2 access points: none.

| cell | pin: access points (N / FS) |
|---|---|
| avens_s12n__inv_1 | A: 5 / 5, Y: 10 / 10 |
| avens_s12n__inv_2 | A: 4 / 4, Y: 10 / 10 |
| avens_s12n__inv_4 | A: 4 / 4, Y: 10 / 10 |
| avens_s12n__buf_1 | A: 3 / 3, X: 9 / 9 |
| avens_s12n__tieh | HI: 9 / 9 |
| avens_s12n__tiel | LO: 5 / 5 |
| avens_s12n__xor2 | A: 3 / 3, B: 18 / 18, X: 10 / 10 |
| avens_s12n__xnor2 | A: 2 / 2, B: 16 / 16, Y: 7 / 7 |
| avens_s12n__ha | A: 17 / 17, B: 21 / 21, COUT: 13 / 13, SUM: 9 / 9 |
| avens_s12n__maj3 | A: 6 / 6, B: 4 / 4, C: 3 / 3, X: 7 / 7 |
| avens_s12n__tinv | A: 3 / 3, EN: 17 / 17, Z: 10 / 10 |
| avens_s12n__fa_mirror28 | A: 14 / 14, B: 16 / 16, CIN: 5 / 5, COUT: 9 / 9, SUM: 8 / 8 |
| avens_s12n__schmitt_inv | A: 5 / 5, Y: 9 / 9 |
| avens_s12n__schmitt_buf | A: 4 / 4, X: 6 / 6 |
| avens_s12n__schmitt_buf_lh | A: 3 / 3, X: 9 / 9 |
| avens_s12n__schmitt_buf_hl | A: 4 / 4, X: 8 / 8 |
| avens_s12n__xor_3t | A: 24 / 24, B: 21 / 21, X: 28 / 28 |
| avens_s12n__gdi_f1 | G: 5 / 5, P: 6 / 6, Y: 10 / 10 |
| avens_s12n__gdi_f2 | G: 5 / 5, N: 3 / 3, Y: 10 / 10 |
| avens_s12n__fa_ptl8 | A: 77 / 77, B: 24 / 24, CIN: 32 / 32, COUT: 22 / 22, SUM: 9 / 9 |
| avens_s12n__fa_ptl8r | A: 63 / 63, B: 20 / 20, CIN: 46 / 46, COUT: 7 / 7, SUM: 8 / 8 |
| avens_s12n__fa_ptl6 | A: 8 / 8, B: 6 / 6, B_N: 3 / 3, CIN: 11 / 11, CIN_N: 3 / 3, COUT: 7 / 7, SUM: 10 / 10 |
| avens_s12n__fa_ptl10 | A: 15 / 15, B: 19 / 19, CIN: 14 / 14, COUT: 5 / 5, SUM: 9 / 9 |
| avens_s12n__fa_gdi12 | A: 13 / 13, B: 19 / 19, CIN: 17 / 17, COUT: 9 / 9, SUM: 10 / 10 |
| avens_s12n__fa_serf | A: 7 / 7, B: 14 / 14, CIN: 13 / 13, COUT: 10 / 10, SUM: 8 / 8 |
| avens_s12n__fa_tgh21 | A: 4 / 4, B: 4 / 4, CIN: 14 / 14, COUT: 6 / 6, SUM: 11 / 11 |
| avens_s12n__fa_tgh25 | A: 3 / 3, B: 4 / 4, CIN: 14 / 14, COUT: 23 / 23, SUM: 8 / 8 |
| avens_s12n__fa_tg20 | A: 36 / 36, B: 10 / 10, CIN: 17 / 17, COUT: 14 / 14, SUM: 7 / 7 |
| avens_s12n__nand2_1 | A: 5 / 5, B: 5 / 5, Y: 11 / 11 |
| avens_s12n__nand2_2 | A: 4 / 4, B: 4 / 4, Y: 12 / 12 |
| avens_s12n__nor2_1 | A: 5 / 5, B: 5 / 5, Y: 11 / 11 |
| avens_s12n__aoi21_1 | A1: 3 / 3, A2: 5 / 5, B1: 4 / 4, Y: 12 / 12 |
| avens_s12n__oai21_1 | A1: 3 / 3, A2: 5 / 5, B1: 3 / 3, Y: 10 / 10 |
| avens_s12n__mux2_1 | A0: 3 / 3, A1: 3 / 3, S: 4 / 4, X: 8 / 8 |
| avens_s12n__inv_8 | A: 4 / 4, Y: 21 / 21 |
| avens_s12n__clkbuf_1 | A: 3 / 3, X: 9 / 9 |
| avens_s12n__dlxtp_1 | D: 3 / 3, GATE: 9 / 9, Q: 9 / 9 |
| avens_s12n__dfxtp_1 | CLK: 12 / 12, D: 3 / 3, Q: 6 / 6 |

## avens_s12s

Without access: none.

Fewer than 2 access points: none.

| cell | pin: access points (N / FS) |
|---|---|
| avens_s12s__inv_1 | A: 3 / 3, Y: 10 / 10 |
| avens_s12s__inv_2 | A: 3 / 3, Y: 10 / 10 |
| avens_s12s__inv_4 | A: 3 / 3, Y: 21 / 21 |
| avens_s12s__buf_1 | A: 3 / 3, X: 9 / 9 |
| avens_s12s__tieh | HI: 9 / 9 |
| avens_s12s__tiel | LO: 5 / 5 |
| avens_s12s__xor2 | A: 3 / 3, B: 18 / 18, X: 10 / 10 |
| avens_s12s__xnor2 | A: 2 / 2, B: 16 / 16, Y: 7 / 7 |
| avens_s12s__ha | A: 17 / 17, B: 21 / 21, COUT: 13 / 13, SUM: 9 / 9 |
| avens_s12s__maj3 | A: 6 / 6, B: 4 / 4, C: 3 / 3, X: 7 / 7 |
| avens_s12s__tinv | A: 3 / 3, EN: 17 / 17, Z: 10 / 10 |
| avens_s12s__fa_mirror28 | A: 14 / 14, B: 16 / 16, CIN: 5 / 5, COUT: 9 / 9, SUM: 8 / 8 |
| avens_s12s__schmitt_inv | A: 5 / 5, Y: 9 / 9 |
| avens_s12s__schmitt_buf | A: 4 / 4, X: 6 / 6 |
| avens_s12s__schmitt_buf_lh | A: 3 / 3, X: 9 / 9 |
| avens_s12s__schmitt_buf_hl | A: 4 / 4, X: 8 / 8 |
| avens_s12s__xor_3t | A: 24 / 24, B: 21 / 21, X: 33 / 33 |
| avens_s12s__gdi_f1 | G: 5 / 5, P: 4 / 4, Y: 10 / 10 |
| avens_s12s__gdi_f2 | G: 5 / 5, N: 3 / 3, Y: 10 / 10 |
| avens_s12s__fa_ptl8 | A: 77 / 77, B: 24 / 24, CIN: 34 / 34, COUT: 24 / 24, SUM: 13 / 13 |
| avens_s12s__fa_ptl8r | A: 63 / 63, B: 20 / 20, CIN: 46 / 46, COUT: 7 / 7, SUM: 8 / 8 |
| avens_s12s__fa_ptl6 | A: 10 / 10, B: 4 / 4, B_N: 3 / 3, CIN: 11 / 11, CIN_N: 3 / 3, COUT: 7 / 7, SUM: 10 / 10 |
| avens_s12s__fa_ptl10 | A: 11 / 11, B: 24 / 24, CIN: 17 / 17, COUT: 10 / 10, SUM: 11 / 11 |
| avens_s12s__fa_gdi12 | A: 11 / 11, B: 24 / 24, CIN: 16 / 16, COUT: 3 / 3, SUM: 12 / 12 |
| avens_s12s__fa_serf | A: 7 / 7, B: 14 / 14, CIN: 13 / 13, COUT: 10 / 10, SUM: 8 / 8 |
| avens_s12s__fa_tgh21 | A: 4 / 4, B: 4 / 4, CIN: 14 / 14, COUT: 6 / 6, SUM: 11 / 11 |
| avens_s12s__fa_tgh25 | A: 3 / 3, B: 4 / 4, CIN: 14 / 14, COUT: 23 / 23, SUM: 8 / 8 |
| avens_s12s__fa_tg20 | A: 36 / 36, B: 10 / 10, CIN: 17 / 17, COUT: 14 / 14, SUM: 7 / 7 |
| avens_s12s__nand2_1 | A: 5 / 5, B: 5 / 5, Y: 11 / 11 |
| avens_s12s__nand2_2 | A: 4 / 4, B: 7 / 7, Y: 18 / 18 |
| avens_s12s__nor2_1 | A: 5 / 5, B: 5 / 5, Y: 11 / 11 |
| avens_s12s__aoi21_1 | A1: 3 / 3, A2: 5 / 5, B1: 4 / 4, Y: 12 / 12 |
| avens_s12s__oai21_1 | A1: 3 / 3, A2: 5 / 5, B1: 4 / 4, Y: 10 / 10 |
| avens_s12s__mux2_1 | A0: 3 / 3, A1: 3 / 3, S: 4 / 4, X: 8 / 8 |
| avens_s12s__inv_8 | A: 3 / 3, Y: 43 / 43 |
| avens_s12s__clkbuf_1 | A: 3 / 3, X: 9 / 9 |
| avens_s12s__dlxtp_1 | D: 3 / 3, GATE: 9 / 9, Q: 9 / 9 |
| avens_s12s__dfxtp_1 | CLK: 12 / 12, D: 3 / 3, Q: 6 / 6 |

## avens_s10s

Without access: none.

Fewer than 2 access points: none.

| cell | pin: access points (N / FS) |
|---|---|
| avens_s10s__inv_1 | A: 5 / 5, Y: 8 / 8 |
| avens_s10s__inv_2 | A: 5 / 5, Y: 8 / 8 |
| avens_s10s__inv_4 | A: 5 / 5, Y: 17 / 17 |
| avens_s10s__buf_1 | A: 3 / 3, X: 7 / 7 |
| avens_s10s__tieh | HI: 7 / 7 |
| avens_s10s__tiel | LO: 5 / 5 |
| avens_s10s__xor2 | A: 3 / 3, B: 14 / 14, X: 8 / 8 |
| avens_s10s__xnor2 | A: 2 / 2, B: 12 / 12, Y: 7 / 7 |
| avens_s10s__ha | A: 13 / 13, B: 17 / 17, COUT: 11 / 11, SUM: 7 / 7 |
| avens_s10s__maj3 | A: 6 / 6, B: 4 / 4, C: 2 / 2, X: 5 / 5 |
| avens_s10s__tinv | A: 3 / 3, EN: 13 / 13, Z: 8 / 8 |
| avens_s10s__fa_mirror28 | A: 14 / 14, B: 11 / 11, CIN: 5 / 5, COUT: 7 / 7, SUM: 6 / 6 |
| avens_s10s__schmitt_inv | A: 5 / 5, Y: 7 / 7 |
| avens_s10s__schmitt_buf | A: 4 / 4, X: 6 / 6 |
| avens_s10s__schmitt_buf_lh | A: 3 / 3, X: 7 / 7 |
| avens_s10s__schmitt_buf_hl | A: 4 / 4, X: 6 / 6 |
| avens_s10s__xor_3t | A: 14 / 14, B: 17 / 17, X: 26 / 26 |
| avens_s10s__gdi_f1 | G: 5 / 5, P: 6 / 6, Y: 8 / 8 |
| avens_s10s__gdi_f2 | G: 5 / 5, N: 3 / 3, Y: 8 / 8 |
| avens_s10s__fa_ptl8 | A: 53 / 53, B: 22 / 22, CIN: 28 / 28, COUT: 20 / 20, SUM: 7 / 7 |
| avens_s10s__fa_ptl8r | A: 39 / 39, B: 18 / 18, CIN: 42 / 42, COUT: 5 / 5, SUM: 6 / 6 |
| avens_s10s__fa_ptl6 | A: 6 / 6, B: 6 / 6, B_N: 3 / 3, CIN: 9 / 9, CIN_N: 3 / 3, COUT: 5 / 5, SUM: 8 / 8 |
| avens_s10s__fa_ptl10 | A: 9 / 9, B: 19 / 19, CIN: 12 / 12, COUT: 8 / 8, SUM: 7 / 7 |
| avens_s10s__fa_gdi12 | A: 9 / 9, B: 19 / 19, CIN: 11 / 11, COUT: 3 / 3, SUM: 8 / 8 |
| avens_s10s__fa_serf | A: 7 / 7, B: 10 / 10, CIN: 11 / 11, COUT: 8 / 8, SUM: 6 / 6 |
| avens_s10s__fa_tgh21 | A: 4 / 4, B: 4 / 4, CIN: 12 / 12, COUT: 4 / 4, SUM: 9 / 9 |
| avens_s10s__fa_tgh25 | A: 3 / 3, B: 4 / 4, CIN: 10 / 10, COUT: 21 / 21, SUM: 6 / 6 |
| avens_s10s__fa_tg20 | A: 30 / 30, B: 8 / 8, CIN: 15 / 15, COUT: 12 / 12, SUM: 5 / 5 |
| avens_s10s__nand2_1 | A: 5 / 5, B: 5 / 5, Y: 9 / 9 |
| avens_s10s__nand2_2 | A: 4 / 4, B: 7 / 7, Y: 14 / 14 |
| avens_s10s__nor2_1 | A: 5 / 5, B: 5 / 5, Y: 9 / 9 |
| avens_s10s__aoi21_1 | A1: 3 / 3, A2: 5 / 5, B1: 4 / 4, Y: 10 / 10 |
| avens_s10s__oai21_1 | A1: 3 / 3, A2: 5 / 5, B1: 3 / 3, Y: 8 / 8 |
| avens_s10s__mux2_1 | A0: 3 / 3, A1: 3 / 3, S: 4 / 4, X: 6 / 6 |
| avens_s10s__inv_8 | A: 5 / 5, Y: 35 / 35 |
| avens_s10s__clkbuf_1 | A: 3 / 3, X: 7 / 7 |
| avens_s10s__dlxtp_1 | D: 2 / 2, GATE: 9 / 9, Q: 7 / 7 |
| avens_s10s__dfxtp_1 | CLK: 8 / 8, D: 3 / 3, Q: 6 / 6 |
