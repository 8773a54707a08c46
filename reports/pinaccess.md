# Pin access (OpenROAD)

Written by `python -m avens pinaccess`. Each cell alone, placed N and FS, read by OpenROAD with the kit's
tech LEF and the slice LEF (`lef/<slice>.lef`); `pin_access` on met1 and up. A pin fails with no access
point (`DRT-0073`) or fewer than 2 (SPEC 4.1: at least two legal met1 access points).

| slice | cells | signal pins | pins without access | pins with fewer than two access points |
|---|---|---|---|---|
| avens_s8 | 26 | 65 | 1 | 1 |
| avens_s10 | 26 | 65 | 1 | 1 |
| avens_s12 | 26 | 65 | 1 | 1 |

## avens_s8

Without access: avens_s8__maj3/C (FS), avens_s8__maj3/C (N).

Fewer than 2 access points: avens_s8__tiel/LO (FS), avens_s8__tiel/LO (N).

| cell | pin: access points (N / FS) |
|---|---|
| avens_s8__inv_1 | A: 10 / 10, Y: 7 / 7 |
| avens_s8__inv_2 | A: 10 / 10, Y: 9 / 9 |
| avens_s8__inv_4 | A: 10 / 10, Y: 4 / 4 |
| avens_s8__buf_1 | A: 10 / 10, X: 7 / 7 |
| avens_s8__tieh | HI: 5 / 5 |
| avens_s8__tiel | LO: 1 / 1 |
| avens_s8__xor2 | A: 6 / 6, B: 8 / 8, X: 9 / 9 |
| avens_s8__xnor2 | A: 5 / 5, B: 8 / 8, Y: 9 / 9 |
| avens_s8__ha | A: 6 / 6, B: 8 / 8, COUT: 6 / 6, SUM: 9 / 9 |
| avens_s8__maj3 | A: 6 / 6, B: 5 / 5, C: 0 / 0, X: 7 / 7 |
| avens_s8__tinv | A: 3 / 3, EN: 7 / 7, Z: 6 / 6 |
| avens_s8__fa_mirror28 | A: 24 / 24, B: 16 / 16, CIN: 15 / 15, COUT: 3 / 3, SUM: 6 / 6 |
| avens_s8__schmitt_inv | A: 2 / 2, Y: 5 / 5 |
| avens_s8__schmitt_buf | A: 3 / 3, X: 5 / 5 |
| avens_s8__xor_3t | A: 10 / 10, B: 6 / 6, X: 11 / 11 |
| avens_s8__gdi_f1 | G: 2 / 2, P: 4 / 4, Y: 5 / 5 |
| avens_s8__gdi_f2 | G: 2 / 2, N: 4 / 4, Y: 5 / 5 |
| avens_s8__fa_ptl8 | A: 21 / 21, B: 6 / 6, CIN: 8 / 8, COUT: 5 / 5, SUM: 10 / 10 |
| avens_s8__fa_ptl10 | A: 21 / 21, B: 15 / 15, CIN: 11 / 11, COUT: 5 / 5, SUM: 8 / 8 |
| avens_s8__fa_gdi12 | A: 21 / 21, B: 15 / 15, CIN: 11 / 11, COUT: 5 / 5, SUM: 8 / 8 |
| avens_s8__fa_serf | A: 7 / 7, B: 4 / 4, CIN: 6 / 6, COUT: 5 / 5, SUM: 7 / 7 |

## avens_s10

Without access: avens_s10__maj3/C (FS), avens_s10__maj3/C (N).

Fewer than 2 access points: avens_s10__tiel/LO (FS), avens_s10__tiel/LO (N).

| cell | pin: access points (N / FS) |
|---|---|
| avens_s10__inv_1 | A: 8 / 8, Y: 9 / 9 |
| avens_s10__inv_2 | A: 8 / 8, Y: 11 / 11 |
| avens_s10__inv_4 | A: 8 / 8, Y: 4 / 4 |
| avens_s10__buf_1 | A: 8 / 8, X: 9 / 9 |
| avens_s10__tieh | HI: 12 / 12 |
| avens_s10__tiel | LO: 1 / 1 |
| avens_s10__xor2 | A: 7 / 7, B: 10 / 10, X: 13 / 13 |
| avens_s10__xnor2 | A: 5 / 5, B: 8 / 8, Y: 12 / 12 |
| avens_s10__ha | A: 7 / 7, B: 10 / 10, COUT: 9 / 9, SUM: 13 / 13 |
| avens_s10__maj3 | A: 6 / 6, B: 6 / 6, C: 0 / 0, X: 9 / 9 |
| avens_s10__tinv | A: 3 / 3, EN: 7 / 7, Z: 9 / 9 |
| avens_s10__fa_mirror28 | A: 24 / 24, B: 24 / 24, CIN: 20 / 20, COUT: 4 / 4, SUM: 8 / 8 |
| avens_s10__schmitt_inv | A: 3 / 3, Y: 8 / 8 |
| avens_s10__schmitt_buf | A: 3 / 3, X: 6 / 6 |
| avens_s10__xor_3t | A: 11 / 11, B: 9 / 9, X: 14 / 14 |
| avens_s10__gdi_f1 | G: 2 / 2, P: 4 / 4, Y: 7 / 7 |
| avens_s10__gdi_f2 | G: 2 / 2, N: 3 / 3, Y: 7 / 7 |
| avens_s10__fa_ptl8 | A: 24 / 24, B: 9 / 9, CIN: 12 / 12, COUT: 7 / 7, SUM: 13 / 13 |
| avens_s10__fa_ptl10 | A: 23 / 23, B: 23 / 23, CIN: 13 / 13, COUT: 7 / 7, SUM: 10 / 10 |
| avens_s10__fa_gdi12 | A: 23 / 23, B: 23 / 23, CIN: 13 / 13, COUT: 7 / 7, SUM: 10 / 10 |
| avens_s10__fa_serf | A: 13 / 13, B: 5 / 5, CIN: 7 / 7, COUT: 7 / 7, SUM: 8 / 8 |

## avens_s12

Without access: avens_s12__maj3/C (FS), avens_s12__maj3/C (N).

Fewer than 2 access points: avens_s12__tiel/LO (FS), avens_s12__tiel/LO (N).

| cell | pin: access points (N / FS) |
|---|---|
| avens_s12__inv_1 | A: 3 / 3, Y: 11 / 11 |
| avens_s12__inv_2 | A: 3 / 3, Y: 13 / 13 |
| avens_s12__inv_4 | A: 3 / 3, Y: 4 / 4 |
| avens_s12__buf_1 | A: 3 / 3, X: 11 / 11 |
| avens_s12__tieh | HI: 16 / 16 |
| avens_s12__tiel | LO: 1 / 1 |
| avens_s12__xor2 | A: 7 / 7, B: 11 / 11, X: 17 / 17 |
| avens_s12__xnor2 | A: 5 / 5, B: 9 / 9, Y: 15 / 15 |
| avens_s12__ha | A: 7 / 7, B: 11 / 11, COUT: 11 / 11, SUM: 17 / 17 |
| avens_s12__maj3 | A: 6 / 6, B: 7 / 7, C: 0 / 0, X: 11 / 11 |
| avens_s12__tinv | A: 3 / 3, EN: 7 / 7, Z: 13 / 13 |
| avens_s12__fa_mirror28 | A: 24 / 24, B: 25 / 25, CIN: 21 / 21, COUT: 7 / 7, SUM: 10 / 10 |
| avens_s12__schmitt_inv | A: 3 / 3, Y: 10 / 10 |
| avens_s12__schmitt_buf | A: 3 / 3, X: 9 / 9 |
| avens_s12__xor_3t | A: 12 / 12, B: 10 / 10, X: 17 / 17 |
| avens_s12__gdi_f1 | G: 2 / 2, P: 4 / 4, Y: 9 / 9 |
| avens_s12__gdi_f2 | G: 2 / 2, N: 4 / 4, Y: 9 / 9 |
| avens_s12__fa_ptl8 | A: 26 / 26, B: 10 / 10, CIN: 17 / 17, COUT: 9 / 9, SUM: 16 / 16 |
| avens_s12__fa_ptl10 | A: 24 / 24, B: 26 / 26, CIN: 20 / 20, COUT: 9 / 9, SUM: 15 / 15 |
| avens_s12__fa_gdi12 | A: 24 / 24, B: 26 / 26, CIN: 20 / 20, COUT: 9 / 9, SUM: 15 / 15 |
| avens_s12__fa_serf | A: 16 / 16, B: 6 / 6, CIN: 11 / 11, COUT: 9 / 9, SUM: 11 / 11 |
