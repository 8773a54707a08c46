# Pin access (OpenROAD)

Written by `python -m avens pinaccess`. Each cell alone, placed N and FS, read by OpenROAD with the kit's
tech LEF and the slice LEF (`lef/<slice>.lef`); `pin_access` on met1 and up. A pin fails with no access
point (`DRT-0073`) or fewer than 2 (SPEC 4.1: at least two legal met1 access points).

| slice | cells | signal pins | pins without access | pins with fewer than two access points |
|---|---|---|---|---|
| avens_s8 | 36 | 100 | 0 | 0 |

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
| avens_s8__xor_3t | A: 6 / 6, B: 7 / 7, X: 7 / 7 |
| avens_s8__gdi_f1 | G: 5 / 5, P: 6 / 6, Y: 6 / 6 |
| avens_s8__gdi_f2 | G: 5 / 5, N: 4 / 4, Y: 6 / 6 |
| avens_s8__fa_ptl8 | A: 12 / 12, B: 5 / 5, CIN: 8 / 8, COUT: 4 / 4, SUM: 3 / 3 |
| avens_s8__fa_ptl10 | A: 8 / 8, B: 14 / 14, CIN: 11 / 11, COUT: 6 / 6, SUM: 6 / 6 |
| avens_s8__fa_gdi12 | A: 8 / 8, B: 16 / 16, CIN: 9 / 9, COUT: 8 / 8, SUM: 6 / 6 |
| avens_s8__fa_serf | A: 5 / 5, B: 7 / 7, CIN: 9 / 9, COUT: 6 / 6, SUM: 3 / 3 |
| avens_s8__fa_tgh21 | A: 4 / 4, B: 3 / 3, CIN: 7 / 7, COUT: 10 / 10, SUM: 3 / 3 |
| avens_s8__fa_tg20 | A: 25 / 25, B: 7 / 7, CIN: 9 / 9, COUT: 10 / 10, SUM: 2 / 2 |
| avens_s8__nand2_1 | A: 5 / 5, B: 5 / 5, Y: 7 / 7 |
| avens_s8__nand2_2 | A: 4 / 4, B: 7 / 7, Y: 10 / 10 |
| avens_s8__nor2_1 | A: 5 / 5, B: 5 / 5, Y: 7 / 7 |
| avens_s8__aoi21_1 | A1: 3 / 3, A2: 5 / 5, B1: 4 / 4, Y: 8 / 8 |
| avens_s8__oai21_1 | A1: 3 / 3, A2: 5 / 5, B1: 4 / 4, Y: 6 / 6 |
| avens_s8__mux2_1 | A0: 3 / 3, A1: 3 / 3, S: 4 / 4, X: 4 / 4 |
| avens_s8__inv_8 | A: 4 / 4, Y: 27 / 27 |
| avens_s8__clkbuf_1 | A: 3 / 3, X: 5 / 5 |
