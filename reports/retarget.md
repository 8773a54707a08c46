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

- avens_s10: strong against stretch (same columns), over the 20 cells that pass their proof in both libraries: worst tt delay 3.9% shorter on average (median -0.2%), 2 cells at least 25% faster; least gain: tinv +9%, schmitt_buf +7%, maj3 +5%.
- avens_s10: strong against stretch (same columns), over the 27 cells with a delay: worst tt delay 1.4% shorter on average (median 0.3%), 3 cells at least 25% faster; least gain: fa_ptl8 +53%, fa_ptl10 +45%, tinv +9%.
- avens_s10: retargeting time per cell (the compactor's decision and layout, source cached): at most 0.24 s (fa_gdi12, strong).
- avens_s12: narrow takes 22.9% fewer columns than stretch on average over the 8 cells with a device of two or more fingers (inv_2, inv_4, xor_3t, fa_ptl8, fa_ptl10, fa_gdi12, nand2_2, inv_8); goal 20%: met.
- avens_s12: the 7 narrower cells change their worst tt delay by -22% to +50% (mean +18%).
- avens_s12: strong against stretch (same columns), over the 20 cells that pass their proof in both libraries: worst tt delay 27.2% shorter on average (median 30.5%), 13 cells at least 25% faster; least gain: tinv +19%, fa_mirror28 +4%, schmitt_buf -20%.
- avens_s12: strong against stretch (same columns), over the 27 cells with a delay: worst tt delay 25.2% shorter on average (median 31.6%), 18 cells at least 25% faster; least gain: fa_ptl10 +76%, tinv +19%, fa_mirror28 +4%.
- avens_s12: retargeting time per cell (the compactor's decision and layout, source cached): at most 0.35 s (fa_ptl10, narrow).
- avens_s12: the narrow folds are placed by generator v2, whose pad choice is cached in `build/cache/rows`; without the cache fa_ptl10 takes 3.8 s, fa_gdi12 takes 6.9 s (its pad search and routing, as in a source build); the other folds under 1 s (at most 0.17 s).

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
- At 3.40 um the pfet row (1.315 um) holds no second strip of difftap.2 width beside the source
  contacts, so `avens_s10s` widens each pfet as one strip (x1.31 to x1.64) and gains a few percent.
- Strong cells whose pfets stay one strip (a route crosses a series-stack node: `fa_mirror28`,
  `fa_serf`) gain little or lose at tt, where the wider gates load their own internal nodes.
- `tinv`'s worst arc is the release to high impedance (EN falling), where the bench's stated hold
  resistor, not the cell, moves Z: a larger cell is a larger capacitance on it. Its enabled
  arcs are faster, like every other strong cell's.
- The reduced-swing cells (`xor_3t`, `gdi_f*`, `fa_ptl*`, `fa_gdi12`, `fa_serf`) fail SPEC 4.3 in the
  stretch libraries too (`reports/swing.md`; the proof column says where); their delays are those
  of their weak edges, which settle on leakage.

## 3.40 um (avens_s10, avens_s10s)

| cell | columns (stretch / strong) | area um2 | delay ns | energy fJ | sizing (strong) | proof |
|---|---|---|---|---|---|---|
| inv_1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 48.0 / 45.6 (-5%) | 0.89 / 0.94 (+5%) | devices x1.31 | stretch pass; strong pass |
| inv_2 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 27.6 / 26.7 (-3%) | 1.04 / 1.11 (+8%) | devices x1.31 | stretch pass; strong pass |
| inv_4 | 5 / 5 (+0%) | 7.82 / 7.82 (+0%) | 19.4 / 19.2 (-1%) | 1.48 / 1.64 (+10%) | devices x1.31 | stretch pass; strong pass |
| buf_1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 91.2 / 84.9 (-7%) | 1.27 / 1.41 (+11%) | devices x1.31 | stretch pass; strong pass |
| xor2 | 7 / 7 (+0%) | 10.95 / 10.95 (+0%) | 166.8 / 169.8 (+2%) | 1.28 / 1.44 (+13%) | devices x1.43 | stretch pass; strong pass |
| xnor2 | 7 / 7 (+0%) | 10.95 / 10.95 (+0%) | 178.3 / 158.6 (-11%) | 1.30 / 1.46 (+12%) | devices x1.43 | stretch pass; strong pass |
| ha | 11 / 11 (+0%) | 17.20 / 17.20 (+0%) | 170.3 / 171.0 (+0%) | 2.03 / 2.30 (+13%) | devices x1.43 | stretch pass; strong pass |
| maj3 | 8 / 8 (+0%) | 12.51 / 12.51 (+0%) | 213.3 / 223.9 (+5%) | 0.77 / 0.89 (+16%) | devices x1.43 | stretch pass; strong pass |
| tinv | 6 / 6 (+0%) | 9.38 / 9.38 (+0%) | 552.3 / 600.5 (+9%) | 24.96 / 25.28 (+1%) | devices x1.43 | stretch pass; strong pass |
| fa_mirror28 | 18 / 18 (+0%) | 28.15 / 28.15 (+0%) | 402.6 / 410.4 (+2%) | 2.40 / 2.79 (+16%) | devices x1.43 | stretch pass; strong pass |
| schmitt_inv | 6 / 6 (+0%) | 9.38 / 9.38 (+0%) | 210.3 / 209.7 (-0%) | 1.78 / 2.09 (+17%) | devices x1.64 | stretch pass; strong pass |
| schmitt_buf | 7 / 7 (+0%) | 10.95 / 10.95 (+0%) | 239.8 / 257.8 (+7%) | 1.93 / 2.44 (+27%) | devices x1.64 | stretch pass; strong pass |
| xor_3t | 5 / 5 (+0%) | 7.82 / 7.82 (+0%) | 430.2 / 437.4 (+2%) | 113.46 / 189.66 (+67%) | devices x1.64 | stretch **FAIL** (sim tt: vector 2 00: X=0.107 V, model 0); strong **FAIL** (sim tt: vector 2 00: X=0.115 V, model 0) |
| gdi_f1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 1171.5 / 1142.1 (-3%) | 0.40 / 0.43 (+8%) | devices x1.64 | stretch **FAIL** (sim tt: vector 8 00: Y=0.143 V, model 0); strong **FAIL** (sim tt: vector 8 00: Y=0.147 V, model 0) |
| gdi_f2 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 7090.3 / 4501.0 (-37%) | 0.41 / 0.44 (+7%) | devices x1.64 | stretch **FAIL** (sim tt: vector 6 11: Y=0.286 V, model 1); strong **FAIL** (sim tt: vector 6 11: Y=0.300 V, model 1) |
| fa_ptl8 | 13 / 13 (+0%) | 20.33 / 20.33 (+0%) | 9270.2 / 14148.0 (+53%) | 195.82 / 313.05 (+60%) | devices x1.64 | stretch **FAIL** (sim tt: vector 2 000: SUM=0.167 V, model 0); strong **FAIL** (sim tt: vector 2 000: SUM=0.175 V, model 0) |
| fa_ptl10 | 16 / 16 (+0%) | 25.02 / 25.02 (+0%) | 10239.5 / 14876.7 (+45%) | 195.44 / 312.76 (+60%) | devices x1.64 | stretch **FAIL** (sim tt: vector 2 000: SUM=0.168 V, model 0); strong **FAIL** (sim tt: vector 2 000: SUM=0.177 V, model 0) |
| fa_gdi12 | 19 / 19 (+0%) | 29.72 / 29.72 (+0%) | 16484.0 / 14646.4 (-11%) | 195.08 / 312.42 (+60%) | devices x1.64 | stretch **FAIL** (sim tt: vector 2 000: SUM=0.167 V, model 0); strong **FAIL** (sim tt: vector 2 000: SUM=0.176 V, model 0) |
| fa_serf | 10 / 10 (+0%) | 15.64 / 15.64 (+0%) | 15766.0 / 14323.0 (-9%) | 1.53 / 1.90 (+24%) | devices x1.64 | stretch **FAIL** (sim tt: vector 4 110: SUM=0.263 V, model 0); strong **FAIL** (sim tt: vector 1 100: COUT=0.105 V, model 0) |
| nand2_1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 120.7 / 78.6 (-35%) | 0.49 / 0.55 (+13%) | devices x1.64 | stretch pass; strong pass |
| nand2_2 | 5 / 5 (+0%) | 7.82 / 7.82 (+0%) | 78.4 / 51.5 (-34%) | 0.68 / 0.80 (+18%) | devices x1.64 | stretch pass; strong pass |
| nor2_1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 133.5 / 130.3 (-2%) | 0.50 / 0.57 (+13%) | devices x1.64 | stretch pass; strong pass |
| aoi21_1 | 5 / 5 (+0%) | 7.82 / 7.82 (+0%) | 153.6 / 153.9 (+0%) | 0.45 / 0.51 (+14%) | devices x1.64 | stretch pass; strong pass |
| oai21_1 | 4 / 4 (+0%) | 6.26 / 6.26 (+0%) | 146.3 / 146.6 (+0%) | 0.43 / 0.50 (+14%) | devices x1.64 | stretch pass; strong pass |
| mux2_1 | 9 / 9 (+0%) | 14.08 / 14.08 (+0%) | 276.8 / 279.1 (+1%) | 0.95 / 1.11 (+17%) | devices x1.43 | stretch pass; strong pass |
| inv_8 | 9 / 9 (+0%) | 14.08 / 14.08 (+0%) | 15.2 / 15.4 (+1%) | 2.38 / 2.69 (+13%) | devices x1.31 | stretch pass; strong pass |
| clkbuf_1 | 3 / 3 (+0%) | 4.69 / 4.69 (+0%) | 91.2 / 84.9 (-7%) | 1.27 / 1.41 (+11%) | devices x1.31 | stretch pass; strong pass |

## 4.08 um (avens_s12, avens_s12n, avens_s12s)

| cell | columns (stretch / narrow / strong) | area um2 | delay ns | energy fJ | sizing (narrow / strong) | proof |
|---|---|---|---|---|---|---|
| inv_1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 48.8 / 48.9 (+0%) / 30.1 (-38%) | 0.91 / 0.91 (+0%) / 1.06 (+16%) | as drawn / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| inv_2 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 28.2 / 41.9 (+49%) / 18.3 (-35%) | 1.06 / 1.08 (+2%) / 1.30 (+23%) | folded: nf 1, wn 840, wp 2000 / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| inv_4 | 5 / 3 (-40%) / 5 (+0%) | 9.38 / 5.63 (-40%) / 9.38 (+0%) | 20.0 / 25.6 (+28%) / 13.9 (-30%) | 1.54 / 1.34 (-13%) / 2.01 (+31%) | folded: nf 2, wn 840, wp 2000 / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| buf_1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 92.9 / 94.4 (+2%) / 63.6 (-32%) | 1.29 / 1.30 (+1%) / 1.70 (+32%) | as drawn / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| xor2 | 7 / 7 (+0%) / 7 (+0%) | 13.14 / 13.14 (+0%) / 13.14 (+0%) | 169.8 / 174.7 (+3%) / 130.1 (-23%) | 1.30 / 1.32 (+2%) / 1.63 (+25%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| xnor2 | 7 / 7 (+0%) / 7 (+0%) | 13.14 / 13.14 (+0%) / 13.14 (+0%) | 181.1 / 184.3 (+2%) / 123.0 (-32%) | 1.32 / 1.33 (+1%) / 1.61 (+22%) | as drawn / devices x1.83, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| ha | 11 / 11 (+0%) / 11 (+0%) | 20.64 / 20.64 (+0%) / 20.64 (+0%) | 173.8 / 176.8 (+2%) / 131.1 (-25%) | 2.08 / 2.12 (+2%) / 2.60 (+25%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| maj3 | 8 / 8 (+0%) / 8 (+0%) | 15.01 / 15.01 (+0%) / 15.01 (+0%) | 214.7 / 219.5 (+2%) / 169.1 (-21%) | 0.78 / 0.79 (+1%) / 1.01 (+29%) | as drawn / devices x1.83, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| tinv | 6 / 6 (+0%) / 6 (+0%) | 11.26 / 11.26 (+0%) / 11.26 (+0%) | 558.4 / 562.9 (+1%) / 664.3 (+19%) | 24.98 / 24.99 (+0%) / 25.73 (+3%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| fa_mirror28 | 18 / 18 (+0%) / 18 (+0%) | 33.78 / 33.78 (+0%) / 33.78 (+0%) | 406.9 / 420.8 (+3%) / 424.2 (+4%) | 2.43 / 2.47 (+2%) / 3.19 (+31%) | as drawn / devices x1.84 | stretch pass; narrow pass; strong pass |
| schmitt_inv | 6 / 6 (+0%) / 6 (+0%) | 11.26 / 11.26 (+0%) / 11.26 (+0%) | 216.8 / 220.0 (+1%) / 144.6 (-33%) | 1.83 / 1.86 (+1%) / 2.51 (+37%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| schmitt_buf | 7 / 7 (+0%) / 7 (+0%) | 13.14 / 13.14 (+0%) / 13.14 (+0%) | 245.0 / 255.4 (+4%) / 197.1 (-20%) | 1.96 / 2.00 (+2%) / 3.08 (+57%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| xor_3t | 5 / 4 (-20%) / 5 (+0%) | 9.38 / 7.51 (-20%) / 9.38 (+0%) | 432.6 / 540.2 (+25%) / 290.6 (-33%) | 113.47 / 108.37 (-4%) / 310.94 (+174%) | folded: fold 1200 / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: vector 2 00: X=0.107 V, model 0); narrow **FAIL** (sim tt: vector 2 00: X=0.121 V, model 0); strong pass |
| gdi_f1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 1187.2 / 1192.5 (+0%) / 673.6 (-43%) | 0.41 / 0.41 (+0%) / 0.49 (+20%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: vector 8 00: Y=0.143 V, model 0); narrow **FAIL** (sim tt: vector 8 00: Y=0.143 V, model 0); strong **FAIL** (sim tt: vector 8 00: Y=0.126 V, model 0) |
| gdi_f2 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 7210.1 / 7211.8 (+0%) / 3137.6 (-56%) | 0.42 / 0.42 (+0%) / 0.50 (+20%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: vector 6 11: Y=0.286 V, model 1); narrow **FAIL** (sim tt: vector 6 11: Y=0.286 V, model 1); strong **FAIL** (sim tt: vector 6 11: Y=0.315 V, model 1) |
| fa_ptl8 | 13 / 11 (-15%) / 13 (+0%) | 24.40 / 20.64 (-15%) / 24.40 (+0%) | 8917.0 / 13350.6 (+50%) / 8593.8 (-4%) | 195.81 / 180.39 (-8%) / 523.57 (+167%) | folded: fold 1200 / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: vector 2 000: SUM=0.167 V, model 0); narrow **FAIL** (sim tt: vector 2 000: SUM=0.177 V, model 0); strong **FAIL** (sim tt: vector 2 000: SUM=0.152 V, model 0) |
| fa_ptl10 | 16 / 14 (-12%) / 16 (+0%) | 30.03 / 26.28 (-12%) / 30.03 (+0%) | 10304.9 / 12469.1 (+21%) / 18095.1 (+76%) | 195.38 / 179.89 (-8%) / 523.13 (+168%) | folded: fold 1200 / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: vector 2 000: SUM=0.169 V, model 0); narrow **FAIL** (sim tt: vector 2 000: SUM=0.178 V, model 0); strong **FAIL** (sim tt: vector 2 000: SUM=0.153 V, model 0) |
| fa_gdi12 | 19 / 17 (-11%) / 19 (+0%) | 35.66 / 31.91 (-11%) / 35.66 (+0%) | 16744.2 / 17013.6 (+2%) / 9459.6 (-44%) | 194.99 / 179.88 (-8%) / 522.56 (+168%) | folded: fold 1200 / devices x2.42, each pfet as two stacked strips | stretch **FAIL** (sim tt: vector 2 000: SUM=0.168 V, model 0); narrow **FAIL** (sim tt: vector 2 000: SUM=0.178 V, model 0); strong **FAIL** (sim tt: vector 2 000: SUM=0.153 V, model 0) |
| fa_serf | 10 / 10 (+0%) / 10 (+0%) | 18.77 / 18.77 (+0%) / 18.77 (+0%) | 16094.6 / 16237.4 (+1%) / 11007.8 (-32%) | 1.55 / 1.56 (+1%) / 2.30 (+49%) | as drawn / devices x2.42 | stretch **FAIL** (sim tt: vector 4 110: SUM=0.274 V, model 0); narrow **FAIL** (sim tt: vector 4 110: SUM=0.292 V, model 0); strong **FAIL** (sim tt: vector 1 100: COUT=0.108 V, model 0) |
| nand2_1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 122.3 / 123.1 (+1%) / 60.2 (-51%) | 0.50 / 0.50 (+1%) / 0.64 (+28%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| nand2_2 | 5 / 3 (-40%) / 5 (+0%) | 9.38 / 5.63 (-40%) / 9.38 (+0%) | 80.1 / 62.1 (-22%) / 40.1 (-50%) | 0.69 / 0.60 (-14%) / 0.97 (+39%) | folded: nf 1, wn 840, wp 1600 / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| nor2_1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 135.3 / 135.5 (+0%) / 88.9 (-34%) | 0.51 / 0.51 (+0%) / 0.66 (+29%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| aoi21_1 | 5 / 5 (+0%) / 5 (+0%) | 9.38 / 9.38 (+0%) / 9.38 (+0%) | 155.3 / 156.8 (+1%) / 106.7 (-31%) | 0.46 / 0.46 (+1%) / 0.60 (+31%) | as drawn / devices x2.42, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| oai21_1 | 4 / 4 (+0%) / 4 (+0%) | 7.51 / 7.51 (+0%) / 7.51 (+0%) | 148.1 / 148.6 (+0%) / 103.9 (-30%) | 0.44 / 0.44 (+1%) / 0.52 (+18%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| mux2_1 | 9 / 9 (+0%) / 9 (+0%) | 16.89 / 16.89 (+0%) / 16.89 (+0%) | 278.8 / 286.1 (+3%) / 211.8 (-24%) | 0.96 / 0.98 (+2%) / 1.26 (+31%) | as drawn / devices x1.84, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| inv_8 | 9 / 5 (-44%) / 9 (+0%) | 16.89 / 9.38 (-44%) / 16.89 (+0%) | 15.9 / 19.6 (+23%) / 11.7 (-26%) | 2.50 / 2.09 (-16%) / 3.44 (+37%) | folded: nf 4, wn 840, wp 2000 / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |
| clkbuf_1 | 3 / 3 (+0%) / 3 (+0%) | 5.63 / 5.63 (+0%) / 5.63 (+0%) | 92.9 / 94.4 (+2%) / 63.6 (-32%) | 1.29 / 1.30 (+1%) / 1.70 (+32%) | as drawn / devices x1.99, each pfet as two stacked strips | stretch pass; narrow pass; strong pass |

