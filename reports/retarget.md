# Retargeting that uses the height (issue 16)

`python -m avens retarget` (after the cells are verified in every library below). Per cell: columns
(0.46 um), area, worst 50%-50% delay and energy per vector of the extracted vector simulation at
0.5 V tt, 5 fF per output (`build/<library>/<cell>/result.json`); in brackets the change against the
stretch at the same height. FAIL marks a cell that fails its proof in that library
(`reports/status.md` style reasons in its result.json).

Libraries: `avens_s10`, `avens_s12` stretch (every device as drawn); `avens_s12n` narrow (the
recipe's fold: fewer, wider fingers at the same total width, re-placed by the generator);
`avens_s10s`, `avens_s12s` strong (same columns, every device widened by one factor, pfets as
two stacked strips where the cell allows). There is no `avens_s10n`: at 3.40 um no recipe's
fold fits the rows at the same total widths.

## Summary

- avens_s10: strong against stretch (same columns), over the 28 cells that pass their proof in both libraries: worst tt delay 5.6% shorter on average (median 1.0%), 2 cells at least 25% faster; least gain: tinv +9%, schmitt_buf +8%, maj3 +5%.
- avens_s10: strong against stretch (same columns), over the 36 cells with a delay: worst tt delay 0.9% shorter on average (median 2.5%), 3 cells at least 25% faster; least gain: fa_ptl8 +130%, fa_ptl10 +45%, fa_ptl6 +12%.
- avens_s10: retargeting time per cell (the compactor's decision and layout, source cached): at most 0.14 s (fa_ptl8r, strong).
- avens_s12: narrow takes 16.4% fewer columns than stretch on average over the 9 cells with a device of two or more fingers (inv_2, inv_4, xor_3t, fa_ptl8, fa_ptl8r, fa_ptl10, fa_gdi12, nand2_2, inv_8); goal 20%: missed.
- avens_s12: the 5 narrower cells change their worst tt delay by -22% to +28% (mean +10%).
- avens_s12: strong against stretch (same columns), over the 28 cells that pass their proof in both libraries: worst tt delay 24.0% shorter on average (median 24.6%), 14 cells at least 25% faster; least gain: tinv +19%, fa_mirror28 +4%, schmitt_buf_lh -2%.
- avens_s12: strong against stretch (same columns), over the 36 cells with a delay: worst tt delay 17.4% shorter on average (median 24.6%), 18 cells at least 25% faster; least gain: fa_ptl8 +169%, fa_ptl10 +75%, tinv +19%.
- avens_s12: retargeting time per cell (the compactor's decision and layout, source cached): at most 0.14 s (fa_tg20, strong).
- avens_s12: the narrow folds are placed by generator v2, whose pad choice is cached in `build/cache/rows`; without the cache fa_ptl10 takes 1.3 s, fa_gdi12 takes 2.4 s (its pad search and routing, as in a source build); the other folds under 1 s (at most 0.01 s).

## Why the numbers look as they do

On-current per device at |Vgs| = |Vds| = 0.5 V, tt, 25 C (`tb/iw.spice`, the kit's models):

| W um | pfet_01v8 nA | nA/um | x W=1.0 | nfet_01v8_lvt nA | nA/um |
|---|---|---|---|---|---|
| 0.42 | 19.8 | 47.1 | 0.42 | 47.3 | 112.6 |
| 0.8 | 42.0 | 52.4 | 0.90 | 107.7 | 134.7 |
| 1 | 46.8 | 46.8 | 1.00 | 139.1 | 139.1 |
| 1.2 | 50.1 | 41.7 | 1.07 | 188.3 | 156.9 |
| 1.6 | 56.9 | 35.6 | 1.21 | 287.8 | 179.9 |
| 2 | 64.4 | 32.2 | 1.37 | 387.4 | 193.7 |

- The pfet gives less current per um the wider it is, the lvt nfet more. So a folded pfet (narrow:
  one 2.0 um finger for two of 1.0 um) keeps the width but not the current, and the narrow cells'
  rising edges are slower; a single pfet strip twice as wide (strong) gains little. The strong
  goal therefore splits each pfet into two stacked strips where the cell's routing allows it.
- No cell of `avens_s10s` has two pfet strips (`compact.stacked` finds no legal split in its rows):
  each pfet is one wider strip, x1.05 to x1.85.
- 9 of the 38 cells of `avens_s12s` with devices keep one pfet strip (`compact.stacked`
  finds no legal split); their worst tt delay against the stretch: fa_mirror28 +4%, schmitt_buf_lh -2%, schmitt_buf_hl -10%, fa_ptl8r +0%, fa_serf -32%, fa_tgh21 -18%, fa_tgh25 -20%, fa_tg20 -18%, dfxtp_1 -7%.
- `tinv`'s worst arc is the release to high impedance (EN falling), where the bench's stated hold
  resistor, not the cell, moves Z: a larger cell is a larger capacitance on it. Its enabled
  arcs are faster, like every other strong cell's.
- The reduced-swing cells (`xor_3t`, `gdi_f*`, `fa_ptl*`, `fa_gdi12`, `fa_serf`) fail SPEC 4.3 in the
  stretch libraries too (`reports/swing.md`; the proof column says where); their delays are those
  of their weak edges, which settle on leakage.

## 3.40 um (avens_s10, avens_s10s)

| cell | columns (stretch / strong) | area um2 | delay ns | energy fJ | sizing (strong) | proof |
|---|---|---|---|---|---|---|
| inv_1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 47.9 / 45.5 (-5%) | 0.90 / 0.95 (+5%) | devices x1.31 | stretch pass; strong pass |
| inv_2 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 27.6 / 26.6 (-3%) | 1.05 / 1.13 (+8%) | devices x1.31 | stretch pass; strong pass |
| inv_4 | 5 / 5 (+0%) | 7.82 / 7.82 (+0%) | 19.3 / 19.1 (-1%) | 1.50 / 1.66 (+10%) | devices x1.31 | stretch pass; strong pass |
| buf_1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 91.1 / 84.9 (-7%) | 1.28 / 1.41 (+11%) | devices x1.31 | stretch pass; strong pass |
| xor2 | 7 / 7 (+0%) | 10.95 / 10.95 (+0%) | 165.9 / 169.6 (+2%) | 1.29 / 1.46 (+13%) | devices x1.43 | stretch pass; strong pass |
| xnor2 | 7 / 7 (+0%) | 10.95 / 10.95 (+0%) | 177.7 / 158.2 (-11%) | 1.31 / 1.48 (+13%) | devices x1.43 | stretch pass; strong pass |
| ha | 11 / 11 (+0%) | 17.20 / 17.20 (+0%) | 169.5 / 170.8 (+1%) | 2.05 / 2.32 (+13%) | devices x1.43 | stretch pass; strong pass |
| maj3 | 8 / 8 (+0%) | 12.51 / 12.51 (+0%) | 212.9 / 223.4 (+5%) | 0.78 / 0.91 (+16%) | devices x1.43 | stretch pass; strong pass |
| tinv | 6 / 6 (+0%) | 9.38 / 9.38 (+0%) | 546.7 / 596.9 (+9%) | 24.98 / 25.30 (+1%) | devices x1.43 | stretch pass; strong pass |
| fa_mirror28 | 18 / 18 (+0%) | 28.15 / 28.15 (+0%) | 402.3 / 410.1 (+2%) | 2.43 / 2.81 (+16%) | devices x1.43 | stretch pass; strong pass |
| schmitt_inv | 6 / 6 (+0%) | 9.38 / 9.38 (+0%) | 210.0 / 209.3 (-0%) | 1.78 / 2.10 (+18%) | devices x1.64 | stretch pass; strong pass |
| schmitt_buf | 7 / 7 (+0%) | 10.95 / 10.95 (+0%) | 239.4 / 257.4 (+8%) | 1.94 / 2.45 (+27%) | devices x1.64 | stretch pass; strong pass |
| schmitt_buf_lh | 10 / 10 (+0%) | 15.64 / 15.64 (+0%) | 366.7 / 346.6 (-6%) | 1.48 / 1.94 (+31%) | devices x1.85 | stretch pass; strong pass |
| schmitt_buf_hl | 9 / 9 (+0%) | 14.08 / 14.08 (+0%) | 282.1 / 248.5 (-12%) | 1.58 / 2.07 (+31%) | devices x1.83 | stretch pass; strong pass |
| xor_3t | 13 / 13 (+0%) | 20.33 / 20.33 (+0%) | 240.9 / 231.6 (-4%) | 114.28 / 190.51 (+67%) | devices x1.64 | stretch pass; strong **FAIL** (sim tt: X 0.374/0.100 (vector 2 00: X=0.100 V, model 0)) |
| gdi_f1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 1164.4 / 1134.3 (-3%) | 0.41 / 0.44 (+8%) | devices x1.64 | stretch **FAIL** (sim tt: Y 0.500/0.143 (vector 8 00: Y=0.143 V, model 0)); strong **FAIL** (sim tt: Y 0.500/0.147 (vector 8 00: Y=0.147 V, model 0)) |
| gdi_f2 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 7084.3 / 4493.6 (-37%) | 0.42 / 0.45 (+8%) | devices x1.64 | stretch **FAIL** (sim tt: Y 0.286/0.000 (vector 6 11: Y=0.286 V, model 1)); strong **FAIL** (sim tt: Y 0.300/0.000 (vector 6 11: Y=0.300 V, model 1)) |
| fa_ptl8 | 34 / 34 (+0%) | 53.18 / 53.18 (+0%) | 5246.8 / 12065.0 (+130%) | 177.49 / 275.41 (+55%) | devices x1.64 | stretch **FAIL** (sim tt: SUM 0.418/0.135, COUT 0.292/0.187 (vector 2 000: SUM=0.134 V, model 0)); strong **FAIL** (sim tt: SUM 0.343/0.143, COUT 0.230/0.204 (vector 1 100: SUM=0.379 V, model 1)) |
| fa_ptl8r | 55 / 55 (+0%) | 86.02 / 86.02 (+0%) | 18241.6 / 18819.4 (+3%) | 179.94 / 188.88 (+5%) | devices x1.05 | stretch pass; strong pass |
| fa_ptl6 | 8 / 8 (+0%) | 12.51 / 12.51 (+0%) | 17552.5 / 19717.4 (+12%) | 1.38 / 1.70 (+23%) | devices x1.43 | stretch **FAIL** (sim tt: SUM 0.103/0.411, COUT 0.280/0.409 (vector 1 10101: SUM=0.103 V, model 1)); strong **FAIL** (sim tt: SUM 0.117/0.306, COUT 0.291/0.304 (vector 1 10101: SUM=0.117 V, model 1)) |
| fa_ptl10 | 16 / 16 (+0%) | 25.02 / 25.02 (+0%) | 10253.8 / 14904.9 (+45%) | 195.50 / 312.82 (+60%) | devices x1.64 | stretch **FAIL** (sim tt: SUM 0.077/0.168, COUT 0.207/0.230 (vector 2 000: SUM=0.168 V, model 0)); strong **FAIL** (sim tt: SUM 0.029/0.177, COUT 0.192/0.241 (vector 2 000: SUM=0.177 V, model 0)) |
| fa_gdi12 | 19 / 19 (+0%) | 29.72 / 29.72 (+0%) | 16474.1 / 14621.1 (-11%) | 195.13 / 312.48 (+60%) | devices x1.64 | stretch **FAIL** (sim tt: SUM 0.075/0.167, COUT 0.109/0.224 (vector 2 000: SUM=0.167 V, model 0)); strong **FAIL** (sim tt: SUM 0.028/0.176, COUT 0.130/0.239 (vector 2 000: SUM=0.176 V, model 0)) |
| fa_serf | 10 / 10 (+0%) | 15.64 / 15.64 (+0%) | 15760.5 / 14317.0 (-9%) | 1.55 / 1.92 (+24%) | devices x1.64 | stretch **FAIL** (sim tt: SUM 0.258/0.307, COUT 0.111/0.143 (vector 4 110: SUM=0.263 V, model 0)); strong **FAIL** (sim tt: SUM 0.271/0.092, COUT 0.129/0.148 (vector 1 100: COUT=0.105 V, model 0)) |
| fa_tgh21 | 17 / 17 (+0%) | 26.59 / 26.59 (+0%) | 647.7 / 523.7 (-19%) | 2.49 / 3.13 (+26%) | devices x1.83 | stretch pass; strong pass |
| fa_tgh25 | 20 / 20 (+0%) | 31.28 / 31.28 (+0%) | 744.1 / 582.2 (-22%) | 3.12 / 3.92 (+26%) | devices x1.83 | stretch pass; strong pass |
| fa_tg20 | 24 / 24 (+0%) | 37.54 / 37.54 (+0%) | 595.7 / 478.1 (-20%) | 2.91 / 3.63 (+25%) | devices x1.83 | stretch pass; strong pass |
| nand2_1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 120.2 / 78.2 (-35%) | 0.50 / 0.56 (+13%) | devices x1.64 | stretch pass; strong pass |
| nand2_2 | 5 / 5 (+0%) | 7.82 / 7.82 (+0%) | 78.4 / 51.5 (-34%) | 0.69 / 0.82 (+18%) | devices x1.64 | stretch pass; strong pass |
| nor2_1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 133.2 / 129.9 (-2%) | 0.51 / 0.57 (+13%) | devices x1.64 | stretch pass; strong pass |
| aoi21_1 | 5 / 5 (+0%) | 7.82 / 7.82 (+0%) | 153.2 / 153.5 (+0%) | 0.46 / 0.52 (+14%) | devices x1.64 | stretch pass; strong pass |
| oai21_1 | 4 / 4 (+0%) | 6.26 / 6.26 (+0%) | 146.0 / 146.3 (+0%) | 0.44 / 0.50 (+14%) | devices x1.64 | stretch pass; strong pass |
| mux2_1 | 9 / 9 (+0%) | 14.08 / 14.08 (+0%) | 276.2 / 278.5 (+1%) | 0.96 / 1.12 (+17%) | devices x1.43 | stretch pass; strong pass |
| inv_8 | 9 / 9 (+0%) | 14.08 / 14.08 (+0%) | 15.2 / 15.4 (+1%) | 2.42 / 2.73 (+13%) | devices x1.31 | stretch pass; strong pass |
| clkbuf_1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 91.1 / 84.9 (-7%) | 1.28 / 1.41 (+11%) | devices x1.31 | stretch pass; strong pass |
| dlxtp_1 | 9 / 9 (+0%) | 14.08 / 14.08 (+0%) | 208.3 / 210.9 (+1%) | 0.71 / 0.84 (+19%) | devices x1.43 | stretch pass; strong pass |
| dfxtp_1 | 18 / 18 (+0%) | 28.15 / 28.15 (+0%) | 271.7 / 256.0 (-6%) | 1.44 / 1.75 (+22%) | devices x1.43 | stretch pass; strong pass |

## 4.08 um (avens_s12, avens_s12n, avens_s12s)

| cell | columns (stretch / narrow / strong) | area um2 | delay ns | energy fJ | sizing (narrow / strong) | proof |
|---|---|---|---|---|---|---|
| inv_1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 48.7 / 48.9 (+0%) / 30.0 (-38%) | 0.92 / 0.92 (+0%) / 1.07 (+16%) | as drawn / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| inv_2 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 28.1 / 41.9 (+49%) / 18.3 (-35%) | 1.07 / 1.09 (+2%) / 1.32 (+23%) | folded: nf 1, wn 840, wp 2000 / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| inv_4 | 5 / 3 (-40%) / 5 (+0%) | 9.38 / 5.63 (-40%) / 9.38 (+0%) | 20.0 / 25.6 (+28%) / 13.9 (-31%) | 1.56 / 1.36 (-13%) / 2.04 (+31%) | folded: nf 2, wn 840, wp 2000 / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| buf_1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 92.8 / 94.3 (+2%) / 63.5 (-32%) | 1.29 / 1.31 (+1%) / 1.71 (+32%) | as drawn / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| xor2 | 7 / 7 (+0%) / 7 (+0%) | 13.14 / 13.14 (+0%) / 13.14 (+0%) | 169.0 / 174.5 (+3%) / 130.0 (-23%) | 1.32 / 1.34 (+2%) / 1.65 (+25%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| xnor2 | 7 / 7 (+0%) / 7 (+0%) | 13.14 / 13.14 (+0%) / 13.14 (+0%) | 180.5 / 183.7 (+2%) / 122.4 (-32%) | 1.33 / 1.35 (+1%) / 1.63 (+22%) | as drawn / devices x1.83, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| ha | 11 / 11 (+0%) / 11 (+0%) | 20.64 / 20.64 (+0%) / 20.64 (+0%) | 173.0 / 176.5 (+2%) / 131.0 (-24%) | 2.10 / 2.14 (+2%) / 2.62 (+25%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| maj3 | 8 / 8 (+0%) / 8 (+0%) | 15.01 / 15.01 (+0%) / 15.01 (+0%) | 214.3 / 219.1 (+2%) / 168.7 (-21%) | 0.79 / 0.80 (+2%) / 1.02 (+29%) | as drawn / devices x1.83, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| tinv | 6 / 6 (+0%) / 6 (+0%) | 11.26 / 11.26 (+0%) / 11.26 (+0%) | 553.0 / 558.1 (+1%) / 660.7 (+19%) | 24.99 / 25.01 (+0%) / 25.76 (+3%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| fa_mirror28 | 18 / 18 (+0%) / 18 (+0%) | 33.78 / 33.78 (+0%) / 33.78 (+0%) | 406.6 / 420.5 (+3%) / 423.8 (+4%) | 2.46 / 2.50 (+2%) / 3.23 (+31%) | as drawn / devices x1.84 | stretch pass; narrow pass; strong pass |
| schmitt_inv | 6 / 6 (+0%) / 6 (+0%) | 11.26 / 11.26 (+0%) / 11.26 (+0%) | 216.5 / 219.6 (+1%) / 144.2 (-33%) | 1.84 / 1.87 (+1%) / 2.53 (+37%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| schmitt_buf | 7 / 7 (+0%) / 7 (+0%) | 13.14 / 13.14 (+0%) / 13.14 (+0%) | 244.6 / 254.9 (+4%) / 196.8 (-20%) | 1.97 / 2.01 (+2%) / 3.09 (+57%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| schmitt_buf_lh | 10 / 10 (+0%) / 10 (+0%) | 18.77 / 18.77 (+0%) / 18.77 (+0%) | 371.0 / 400.7 (+8%) / 362.1 (-2%) | 1.49 / 1.55 (+4%) / 1.99 (+34%) | as drawn / devices x1.85 | stretch pass; narrow pass; strong pass |
| schmitt_buf_hl | 9 / 9 (+0%) / 9 (+0%) | 16.89 / 16.89 (+0%) / 16.89 (+0%) | 287.4 / 307.1 (+7%) / 259.8 (-10%) | 1.60 / 1.66 (+3%) / 2.13 (+33%) | as drawn / devices x1.83 | stretch pass; narrow pass; strong pass |
| xor_3t | 13 / 13 (+0%) / 13 (+0%) | 24.40 / 24.40 (+0%) / 24.40 (+0%) | 240.3 / 241.7 (+1%) / 171.8 (-29%) | 114.27 / 114.28 (+0%) / 312.16 (+173%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| gdi_f1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 1180.4 / 1185.2 (+0%) / 666.8 (-44%) | 0.41 / 0.41 (+1%) / 0.50 (+21%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: Y 0.500/0.143 (vector 8 00: Y=0.143 V, model 0)); narrow **FAIL** (sim tt: Y 0.500/0.143 (vector 8 00: Y=0.143 V, model 0)); strong **FAIL** (sim tt: Y 0.500/0.126 (vector 8 00: Y=0.126 V, model 0)) |
| gdi_f2 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 7204.1 / 7205.8 (+0%) / 3129.6 (-57%) | 0.43 / 0.43 (+0%) / 0.52 (+22%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: Y 0.286/0.000 (vector 6 11: Y=0.286 V, model 1)); narrow **FAIL** (sim tt: Y 0.286/0.000 (vector 6 11: Y=0.286 V, model 1)); strong **FAIL** (sim tt: Y 0.315/0.000 (vector 6 11: Y=0.315 V, model 1)) |
| fa_ptl8 | 34 / 34 (+0%) / 34 (+0%) | 63.81 / 63.81 (+0%) / 63.81 (+0%) | 5274.7 / 5296.5 (+0%) / 14202.3 (+169%) | 177.52 / 177.58 (+0%) / 454.42 (+156%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: SUM 0.418/0.135, COUT 0.292/0.188 (vector 2 000: SUM=0.135 V, model 0)); narrow **FAIL** (sim tt: SUM 0.418/0.135, COUT 0.292/0.189 (vector 2 000: SUM=0.135 V, model 0)); strong **FAIL** (sim tt: SUM 0.366/0.124, COUT 0.260/0.178 (vector 2 000: SUM=0.124 V, model 0)) |
| fa_ptl8r | 55 / 55 (+0%) / 55 (+0%) | 103.22 / 103.22 (+0%) / 103.22 (+0%) | 18568.5 / 19724.4 (+6%) / 18596.5 (+0%) | 180.01 / 180.21 (+0%) / 189.09 (+5%) | as drawn / devices x1.05 | stretch pass; narrow **FAIL** (sim tt: SUM 0.500/0.000, COUT 0.500/0.261 (vector 9 001: COUT=0.261 V, model 0)); strong **FAIL** (sim tt: SUM 0.500/0.000, COUT 0.500/0.347 (vector 9 001: COUT=0.347 V, model 0)) |
| fa_ptl6 | 8 / 8 (+0%) / 8 (+0%) | 15.01 / 15.01 (+0%) / 15.01 (+0%) | 17946.7 / 18499.6 (+3%) / 13850.1 (-23%) | 1.39 / 1.39 (-0%) / 2.51 (+80%) | as drawn / devices x2.28, each pfet as two stacked strips | stretch **FAIL** (sim tt: SUM 0.102/0.414, COUT 0.279/0.413 (vector 1 10101: SUM=0.102 V, model 1)); narrow **FAIL** (sim tt: SUM 0.101/0.425, COUT 0.279/0.424 (vector 1 10101: SUM=0.101 V, model 1)); strong **FAIL** (sim tt: SUM 0.130/0.276, COUT 0.303/0.271 (vector 1 10101: SUM=0.130 V, model 1)) |
| fa_ptl10 | 16 / 14 (-12%) / 16 (+0%) | 30.03 / 26.28 (-12%) / 30.03 (+0%) | 10318.7 / 12489.4 (+21%) / 18027.0 (+75%) | 195.44 / 179.93 (-8%) / 523.23 (+168%) | folded: fold 1200 / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: SUM 0.077/0.169, COUT 0.204/0.230 (vector 2 000: SUM=0.169 V, model 0)); narrow **FAIL** (sim tt: SUM 0.033/0.178, COUT 0.189/0.238 (vector 2 000: SUM=0.178 V, model 0)); strong **FAIL** (sim tt: SUM 0.047/0.153, COUT 0.227/0.217 (vector 2 000: SUM=0.153 V, model 0)) |
| fa_gdi12 | 19 / 17 (-11%) / 19 (+0%) | 35.66 / 31.91 (-11%) / 35.66 (+0%) | 16734.5 / 17004.6 (+2%) / 9457.9 (-43%) | 195.05 / 179.93 (-8%) / 522.66 (+168%) | folded: fold 1200 / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: SUM 0.074/0.168, COUT 0.108/0.224 (vector 2 000: SUM=0.168 V, model 0)); narrow **FAIL** (sim tt: SUM 0.034/0.178, COUT 0.104/0.227 (vector 2 000: SUM=0.178 V, model 0)); strong **FAIL** (sim tt: SUM 0.046/0.153, COUT 0.144/0.224 (vector 2 000: SUM=0.153 V, model 0)) |
| fa_serf | 10 / 10 (+0%) / 10 (+0%) | 18.77 / 18.77 (+0%) / 18.77 (+0%) | 16089.3 / 16231.3 (+1%) / 11001.0 (-32%) | 1.57 / 1.58 (+1%) / 2.33 (+49%) | as drawn / devices x2.42 | stretch **FAIL** (sim tt: SUM 0.258/0.316, COUT 0.109/0.143 (vector 4 110: SUM=0.274 V, model 0)); narrow **FAIL** (sim tt: SUM 0.257/0.330, COUT 0.108/0.144 (vector 4 110: SUM=0.292 V, model 0)); strong **FAIL** (sim tt: SUM 0.279/0.018, COUT 0.141/0.147 (vector 1 100: COUT=0.108 V, model 0)) |
| fa_tgh21 | 17 / 17 (+0%) / 17 (+0%) | 31.91 / 31.91 (+0%) / 31.91 (+0%) | 662.9 / 688.1 (+4%) / 543.5 (-18%) | 2.54 / 2.61 (+3%) / 3.22 (+27%) | as drawn / devices x1.83 | stretch pass; narrow pass; strong pass |
| fa_tgh25 | 20 / 20 (+0%) / 20 (+0%) | 37.54 / 37.54 (+0%) / 37.54 (+0%) | 762.6 / 801.7 (+5%) / 610.0 (-20%) | 3.19 / 3.29 (+3%) / 4.06 (+28%) | as drawn / devices x1.83 | stretch pass; narrow pass; strong pass |
| fa_tg20 | 24 / 24 (+0%) / 24 (+0%) | 45.04 / 45.04 (+0%) / 45.04 (+0%) | 609.5 / 639.6 (+5%) / 498.3 (-18%) | 2.97 / 3.06 (+3%) / 3.74 (+26%) | as drawn / devices x1.83 | stretch pass; narrow pass; strong pass |
| nand2_1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 121.9 / 122.6 (+1%) / 59.8 (-51%) | 0.50 / 0.51 (+1%) / 0.65 (+28%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| nand2_2 | 5 / 3 (-40%) / 5 (+0%) | 9.38 / 5.63 (-40%) / 9.38 (+0%) | 80.0 / 62.1 (-22%) / 40.0 (-50%) | 0.71 / 0.61 (-14%) / 0.99 (+39%) | folded: nf 1, wn 840, wp 1600 / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| nor2_1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 135.0 / 135.2 (+0%) / 88.7 (-34%) | 0.52 / 0.52 (+0%) / 0.67 (+29%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| aoi21_1 | 5 / 5 (+0%) / 5 (+0%) | 9.38 / 9.38 (+0%) / 9.38 (+0%) | 154.9 / 156.4 (+1%) / 106.3 (-31%) | 0.46 / 0.47 (+1%) / 0.61 (+31%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| oai21_1 | 4 / 4 (+0%) / 4 (+0%) | 7.51 / 7.51 (+0%) / 7.51 (+0%) | 147.8 / 148.3 (+0%) / 103.7 (-30%) | 0.45 / 0.45 (+1%) / 0.53 (+18%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| mux2_1 | 9 / 9 (+0%) / 9 (+0%) | 16.89 / 16.89 (+0%) / 16.89 (+0%) | 278.3 / 285.5 (+3%) / 211.3 (-24%) | 0.97 / 0.99 (+2%) / 1.27 (+31%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| inv_8 | 9 / 5 (-44%) / 9 (+0%) | 16.89 / 9.38 (-44%) / 16.89 (+0%) | 15.8 / 19.5 (+23%) / 11.6 (-26%) | 2.55 / 2.12 (-17%) / 3.50 (+38%) | folded: nf 4, wn 840, wp 2000 / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| clkbuf_1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 92.8 / 94.3 (+2%) / 63.5 (-32%) | 1.29 / 1.31 (+1%) / 1.71 (+32%) | as drawn / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| dlxtp_1 | 9 / 9 (+0%) / 9 (+0%) | 16.89 / 16.89 (+0%) / 16.89 (+0%) | 211.5 / 218.5 (+3%) / 159.6 (-25%) | 0.73 / 0.75 (+3%) / 0.97 (+33%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| dfxtp_1 | 18 / 18 (+0%) / 18 (+0%) | 33.78 / 33.78 (+0%) / 33.78 (+0%) | 278.1 / 290.2 (+4%) / 258.3 (-7%) | 1.48 / 1.54 (+4%) / 2.10 (+42%) | as drawn / devices x1.83 | stretch pass; narrow pass; strong pass |

