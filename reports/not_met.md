# What is not met

Written by `python -m avens not-met` (run by `make` and `make test`; `.ci/run` prints it) from the build
and the committed views and reports; the goals are `avens/requirements.py`. One row per figure the spec
or an issue asks for that the library does not meet yet; a row goes only when its figure is met.
`make release` refuses while this list holds a row.

Rows: 717.

| kind | rows |
|---|---|
| Cells failing their proof (SPEC 4) | 21 |
| Pins short of access points (SPEC 4.1) | 0 |
| Cells without timing in a committed Liberty (dont_use, SPEC 6) | 207 |
| Liberty entries the independent bench does not reproduce (SPEC 10, issue 23) | 338 |
| Area over the goal (SPEC 4.4) | 3 |
| Failing stacks (SPEC 7, issue 14) | 15 |
| Cells, corners and views the spec asks for that are not there | 88 |
| Damage classes not implemented (SPEC 5) | 0 |
| Issue goals not reached | 4 |
| Checks CI does not run (SPEC 9, SPEC 10) | 41 |

## Cells failing their proof (SPEC 4)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 1 | avens_s8__gdi_f1 | sim tt: Y 0.500/0.142 (vector 8 00: Y=0.142 V, model 0); sim ss: Y 0.500/0.123 (vector 8 00: Y=0.123 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f1 avens_s8` |
| 2 | avens_s8__gdi_f2 | sim tt: Y 0.287/0.000 (vector 6 11: Y=0.287 V, model 1); sim ss: Y 0.290/0.000 (vector 6 11: Y=0.290 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f2 avens_s8` |
| 3 | avens_s8__fa_ptl8 | sim tt: SUM 0.418/0.134, COUT 0.292/0.187 (vector 2 000: SUM=0.134 V, model 0); sim ss: SUM 0.473/0.116, COUT 0.312/0.164 (vector 2 000: SUM=0.116 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl8 avens_s8` |
| 4 | avens_s8__fa_ptl6 | sim tt: SUM 0.104/0.407, COUT 0.281/0.405 (vector 1 10101: SUM=0.104 V, model 1); sim restored_tt: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1); sim ss: SUM 0.103/0.474, COUT 0.280/0.473 (vector 1 10101: SUM=0.103 V, model 1); sim restored_ss: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl6 avens_s8` |
| 5 | avens_s8__fa_ptl10 | sim tt: SUM 0.077/0.168, COUT 0.209/0.230 (vector 2 000: SUM=0.168 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.410/0.144, COUT 0.246/0.211 (vector 2 000: SUM=0.144 V, model 0); sim restored_ss: SUM 0.500/0.000, COUT 0.005/0.497 (vector 4 110: COUT=0.005 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl10 avens_s8` |
| 6 | avens_s8__fa_gdi12 | sim tt: SUM 0.075/0.167, COUT 0.111/0.224 (vector 2 000: SUM=0.167 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.406/0.143, COUT 0.110/0.214 (vector 2 000: SUM=0.143 V, model 0); sim restored_ss: SUM 0.500/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_gdi12 avens_s8` |
| 7 | avens_s8__fa_serf | sim tt: SUM 0.259/0.298, COUT 0.112/0.142 (vector 4 110: SUM=0.252 V, model 0); sim restored_tt: SUM 0.000/0.500, COUT 0.000/0.000 (vector 4 110: SUM=0.500 V, model 0); sim ss: SUM 0.262/0.427, COUT 0.114/0.123 (vector 4 110: SUM=0.378 V, model 0); sim restored_ss: SUM 0.000/0.500, COUT 0.000/0.000 (vector 4 110: SUM=0.500 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_serf avens_s8` |
| 8 | avens_s10__gdi_f1 | sim tt: Y 0.500/0.143 (vector 8 00: Y=0.143 V, model 0); sim ss: Y 0.500/0.123 (vector 8 00: Y=0.123 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f1 avens_s10` |
| 9 | avens_s10__gdi_f2 | sim tt: Y 0.286/0.000 (vector 6 11: Y=0.286 V, model 1); sim ss: Y 0.289/0.000 (vector 6 11: Y=0.289 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f2 avens_s10` |
| 10 | avens_s10__fa_ptl8 | sim tt: SUM 0.418/0.135, COUT 0.292/0.187 (vector 2 000: SUM=0.134 V, model 0); sim restored_tt: SUM 0.500/0.000, COUT 0.500/0.027 (vector 9 001: COUT=0.027 V, model 0); sim ss: SUM 0.473/0.116, COUT 0.312/0.165 (vector 2 000: SUM=0.116 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl8 avens_s10` |
| 11 | avens_s10__fa_ptl6 | sim tt: SUM 0.103/0.411, COUT 0.280/0.409 (vector 1 10101: SUM=0.103 V, model 1); sim restored_tt: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1); sim ss: SUM 0.102/0.475, COUT 0.279/0.474 (vector 1 10101: SUM=0.102 V, model 1); sim restored_ss: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl6 avens_s10` |
| 12 | avens_s10__fa_ptl10 | sim tt: SUM 0.077/0.168, COUT 0.207/0.230 (vector 2 000: SUM=0.168 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.410/0.144, COUT 0.244/0.211 (vector 2 000: SUM=0.144 V, model 0); sim restored_ss: SUM 0.500/0.000, COUT 0.001/0.500 (vector 4 110: COUT=0.001 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl10 avens_s10` |
| 13 | avens_s10__fa_gdi12 | sim tt: SUM 0.075/0.167, COUT 0.109/0.224 (vector 2 000: SUM=0.167 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.406/0.144, COUT 0.109/0.214 (vector 2 000: SUM=0.144 V, model 0); sim restored_ss: SUM 0.500/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_gdi12 avens_s10` |
| 14 | avens_s10__fa_serf | sim tt: SUM 0.258/0.307, COUT 0.111/0.143 (vector 4 110: SUM=0.263 V, model 0); sim restored_tt: SUM 0.000/0.500, COUT 0.000/0.000 (vector 4 110: SUM=0.500 V, model 0); sim ss: SUM 0.261/0.432, COUT 0.113/0.124 (vector 4 110: SUM=0.387 V, model 0); sim restored_ss: SUM 0.000/0.500, COUT 0.000/0.000 (vector 4 110: SUM=0.500 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_serf avens_s10` |
| 15 | avens_s12__gdi_f1 | sim tt: Y 0.500/0.143 (vector 8 00: Y=0.143 V, model 0); sim ss: Y 0.500/0.124 (vector 8 00: Y=0.124 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f1 avens_s12` |
| 16 | avens_s12__gdi_f2 | sim tt: Y 0.286/0.000 (vector 6 11: Y=0.286 V, model 1); sim ss: Y 0.289/0.000 (vector 6 11: Y=0.289 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f2 avens_s12` |
| 17 | avens_s12__fa_ptl8 | sim tt: SUM 0.418/0.135, COUT 0.292/0.188 (vector 2 000: SUM=0.135 V, model 0); sim restored_tt: SUM 0.500/0.000, COUT 0.500/0.233 (vector 9 001: COUT=0.233 V, model 0); sim ss: SUM 0.473/0.116, COUT 0.312/0.165 (vector 2 000: SUM=0.116 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl8 avens_s12` |
| 18 | avens_s12__fa_ptl6 | sim tt: SUM 0.102/0.414, COUT 0.279/0.413 (vector 1 10101: SUM=0.102 V, model 1); sim restored_tt: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1); sim ss: SUM 0.101/0.476, COUT 0.278/0.475 (vector 1 10101: SUM=0.101 V, model 1); sim restored_ss: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl6 avens_s12` |
| 19 | avens_s12__fa_ptl10 | sim tt: SUM 0.077/0.169, COUT 0.204/0.230 (vector 2 000: SUM=0.169 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.409/0.145, COUT 0.243/0.212 (vector 2 000: SUM=0.145 V, model 0); sim restored_ss: SUM 0.500/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl10 avens_s12` |
| 20 | avens_s12__fa_gdi12 | sim tt: SUM 0.074/0.168, COUT 0.108/0.224 (vector 2 000: SUM=0.168 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.405/0.144, COUT 0.107/0.215 (vector 2 000: SUM=0.144 V, model 0); sim restored_ss: SUM 0.500/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_gdi12 avens_s12` |
| 21 | avens_s12__fa_serf | sim tt: SUM 0.258/0.316, COUT 0.109/0.143 (vector 4 110: SUM=0.274 V, model 0); sim restored_tt: SUM 0.000/0.500, COUT 0.000/0.000 (vector 4 110: SUM=0.500 V, model 0); sim ss: SUM 0.260/0.437, COUT 0.112/0.124 (vector 4 110: SUM=0.395 V, model 0); sim restored_ss: SUM 0.000/0.500, COUT 0.000/0.000 (vector 4 110: SUM=0.500 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_serf avens_s12` |

## Cells without timing in a committed Liberty (dont_use, SPEC 6)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 22 | avens_s8__ff_025C_0v50.lib: tinv | not characterized: not characterized at ff: avens_s8__tinv ff: instance 10 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s8 ff` |
| 23 | avens_s8__ff_025C_0v50.lib: schmitt_buf_lh | not characterized: fails its extracted simulation at ff (hyst_ff: hysteresis 24.8 mV < 5% of VDD; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char schmitt_buf_lh avens_s8 ff` |
| 24 | avens_s8__ff_025C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at ff (ff: vector 3 01: X=0.334 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 ff` |
| 25 | avens_s8__ff_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 ff` |
| 26 | avens_s8__ff_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 ff` |
| 27 | avens_s8__ff_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 ff` |
| 28 | avens_s8__ff_025C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at ff (ff: vector 3 010: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 ff` |
| 29 | avens_s8__ff_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 ff` |
| 30 | avens_s8__ff_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 ff` |
| 31 | avens_s8__ff_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 ff` |
| 32 | avens_s8__ff_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 ff` |
| 33 | avens_s8__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 ss` |
| 34 | avens_s8__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 ss` |
| 35 | avens_s8__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 ss` |
| 36 | avens_s8__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 ss` |
| 37 | avens_s8__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 ss` |
| 38 | avens_s8__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 ss` |
| 39 | avens_s8__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 ss` |
| 40 | avens_s8__tt_025C_0v50.lib: xor_3t | not characterized: its tables miss the cell between grid points: A->X cell_rise simulated 121.5 ns, interpolated 109.2 ns (10.1% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 tt` |
| 41 | avens_s8__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt` |
| 42 | avens_s8__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt` |
| 43 | avens_s8__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt` |
| 44 | avens_s8__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 438.6 ns, interpolated 492 ns (12.2% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 tt` |
| 45 | avens_s8__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt` |
| 46 | avens_s8__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt` |
| 47 | avens_s8__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt` |
| 48 | avens_s8__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt` |
| 49 | avens_s8__tt_100C_0v50.lib: inv_1 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 22.13 ns, interpolated 18.99 ns (14.2% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_1 avens_s8 tt_100C` |
| 50 | avens_s8__tt_100C_0v50.lib: inv_2 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 15.52 ns, interpolated 12.79 ns (17.6% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_2 avens_s8 tt_100C` |
| 51 | avens_s8__tt_100C_0v50.lib: inv_4 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 10.59 ns, interpolated 8.112 ns (23.4% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_4 avens_s8 tt_100C` |
| 52 | avens_s8__tt_100C_0v50.lib: tinv | not characterized: not characterized at tt_100C: avens_s8__tinv tt_100C: instance 5 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s8 tt_100C` |
| 53 | avens_s8__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt_100C` |
| 54 | avens_s8__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt_100C` |
| 55 | avens_s8__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt_100C` |
| 56 | avens_s8__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt_100C` |
| 57 | avens_s8__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt_100C` |
| 58 | avens_s8__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt_100C` |
| 59 | avens_s8__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt_100C` |
| 60 | avens_s8__tt_100C_0v50.lib: nand2_1 | not characterized: its tables miss the cell between grid points: B->Y cell_rise simulated 23.97 ns, interpolated 20.79 ns (13.3% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char nand2_1 avens_s8 tt_100C` |
| 61 | avens_s8__tt_100C_0v50.lib: nand2_2 | not characterized: its tables miss the cell between grid points: B->Y cell_rise simulated 18.74 ns, interpolated 15.89 ns (15.2% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char nand2_2 avens_s8 tt_100C` |
| 62 | avens_s8__tt_100C_0v50.lib: oai21_1 | not characterized: its tables miss the cell between grid points: B1->Y cell_rise simulated 24.26 ns, interpolated 21.18 ns (12.7% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char oai21_1 avens_s8 tt_100C` |
| 63 | avens_s8__tt_100C_0v50.lib: inv_8 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 6.991 ns, interpolated 4.684 ns (33.0% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_8 avens_s8 tt_100C` |
| 64 | avens_s8__tt_100C_0v50.lib: dlxtp_1 | not characterized: not characterized at tt_100C: avens_s8__dlxtp_1 tt_100C: setup of D falling does not pass even 2147 ns away from the clock edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char dlxtp_1 avens_s8 tt_100C` |
| 65 | avens_s8__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s8 tt_n40C` |
| 66 | avens_s8__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.152 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 tt_n40C` |
| 67 | avens_s8__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt_n40C` |
| 68 | avens_s8__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt_n40C` |
| 69 | avens_s8__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt_n40C` |
| 70 | avens_s8__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 tt_n40C` |
| 71 | avens_s8__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt_n40C` |
| 72 | avens_s8__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt_n40C` |
| 73 | avens_s8__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt_n40C` |
| 74 | avens_s8__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt_n40C` |
| 75 | avens_s10__ff_025C_0v50.lib: tinv | not characterized: not characterized at ff: avens_s10__tinv ff: instance 10 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s10 ff` |
| 76 | avens_s10__ff_025C_0v50.lib: schmitt_buf_lh | not characterized: fails its extracted simulation at ff (hyst_ff: hysteresis 24.6 mV < 5% of VDD; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char schmitt_buf_lh avens_s10 ff` |
| 77 | avens_s10__ff_025C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at ff (ff: vector 3 01: X=0.334 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 ff` |
| 78 | avens_s10__ff_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 ff` |
| 79 | avens_s10__ff_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 ff` |
| 80 | avens_s10__ff_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 ff` |
| 81 | avens_s10__ff_025C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at ff (ff: vector 3 010: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 ff` |
| 82 | avens_s10__ff_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 ff` |
| 83 | avens_s10__ff_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 ff` |
| 84 | avens_s10__ff_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 ff` |
| 85 | avens_s10__ff_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 ff` |
| 86 | avens_s10__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 ss` |
| 87 | avens_s10__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 ss` |
| 88 | avens_s10__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 ss` |
| 89 | avens_s10__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 ss` |
| 90 | avens_s10__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 ss` |
| 91 | avens_s10__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 ss` |
| 92 | avens_s10__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 ss` |
| 93 | avens_s10__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt` |
| 94 | avens_s10__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt` |
| 95 | avens_s10__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt` |
| 96 | avens_s10__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 443.5 ns, interpolated 496.9 ns (12.0% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 tt` |
| 97 | avens_s10__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt` |
| 98 | avens_s10__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt` |
| 99 | avens_s10__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt` |
| 100 | avens_s10__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt` |
| 101 | avens_s10__tt_100C_0v50.lib: inv_1 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 22.27 ns, interpolated 19.13 ns (14.1% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_1 avens_s10 tt_100C` |
| 102 | avens_s10__tt_100C_0v50.lib: inv_2 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 15.69 ns, interpolated 12.96 ns (17.4% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_2 avens_s10 tt_100C` |
| 103 | avens_s10__tt_100C_0v50.lib: inv_4 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 10.88 ns, interpolated 8.422 ns (22.6% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_4 avens_s10 tt_100C` |
| 104 | avens_s10__tt_100C_0v50.lib: tinv | not characterized: not characterized at tt_100C: avens_s10__tinv tt_100C: instance 5 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s10 tt_100C` |
| 105 | avens_s10__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt_100C` |
| 106 | avens_s10__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt_100C` |
| 107 | avens_s10__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt_100C` |
| 108 | avens_s10__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt_100C` |
| 109 | avens_s10__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt_100C` |
| 110 | avens_s10__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt_100C` |
| 111 | avens_s10__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt_100C` |
| 112 | avens_s10__tt_100C_0v50.lib: nand2_1 | not characterized: its tables miss the cell between grid points: B->Y cell_rise simulated 24.1 ns, interpolated 20.93 ns (13.1% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char nand2_1 avens_s10 tt_100C` |
| 113 | avens_s10__tt_100C_0v50.lib: nand2_2 | not characterized: its tables miss the cell between grid points: B->Y cell_rise simulated 18.93 ns, interpolated 16.08 ns (15.0% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char nand2_2 avens_s10 tt_100C` |
| 114 | avens_s10__tt_100C_0v50.lib: oai21_1 | not characterized: its tables miss the cell between grid points: B1->Y cell_rise simulated 24.37 ns, interpolated 21.29 ns (12.6% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char oai21_1 avens_s10 tt_100C` |
| 115 | avens_s10__tt_100C_0v50.lib: inv_8 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 7.387 ns, interpolated 5.092 ns (31.1% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_8 avens_s10 tt_100C` |
| 116 | avens_s10__tt_100C_0v50.lib: dlxtp_1 | not characterized: not characterized at tt_100C: avens_s10__dlxtp_1 tt_100C: setup of D falling does not pass even 2147 ns away from the clock edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char dlxtp_1 avens_s10 tt_100C` |
| 117 | avens_s10__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s10 tt_n40C` |
| 118 | avens_s10__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.151 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 tt_n40C` |
| 119 | avens_s10__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt_n40C` |
| 120 | avens_s10__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt_n40C` |
| 121 | avens_s10__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt_n40C` |
| 122 | avens_s10__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 tt_n40C` |
| 123 | avens_s10__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt_n40C` |
| 124 | avens_s10__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt_n40C` |
| 125 | avens_s10__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt_n40C` |
| 126 | avens_s10__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt_n40C` |
| 127 | avens_s12__ff_025C_0v50.lib: tinv | not characterized: not characterized at ff: avens_s12__tinv ff: instance 10 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s12 ff` |
| 128 | avens_s12__ff_025C_0v50.lib: schmitt_buf_lh | not characterized: fails its extracted simulation at ff (hyst_ff: hysteresis 24.6 mV < 5% of VDD; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char schmitt_buf_lh avens_s12 ff` |
| 129 | avens_s12__ff_025C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at ff (ff: vector 3 01: X=0.334 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 ff` |
| 130 | avens_s12__ff_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 ff` |
| 131 | avens_s12__ff_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 ff` |
| 132 | avens_s12__ff_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 ff` |
| 133 | avens_s12__ff_025C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at ff (ff: vector 3 010: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 ff` |
| 134 | avens_s12__ff_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 ff` |
| 135 | avens_s12__ff_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 ff` |
| 136 | avens_s12__ff_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 ff` |
| 137 | avens_s12__ff_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 ff` |
| 138 | avens_s12__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 ss` |
| 139 | avens_s12__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 ss` |
| 140 | avens_s12__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 ss` |
| 141 | avens_s12__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 ss` |
| 142 | avens_s12__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 ss` |
| 143 | avens_s12__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 ss` |
| 144 | avens_s12__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 ss` |
| 145 | avens_s12__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt` |
| 146 | avens_s12__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt` |
| 147 | avens_s12__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt` |
| 148 | avens_s12__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 450.4 ns, interpolated 504.1 ns (11.9% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 tt` |
| 149 | avens_s12__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt` |
| 150 | avens_s12__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt` |
| 151 | avens_s12__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt` |
| 152 | avens_s12__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt` |
| 153 | avens_s12__tt_100C_0v50.lib: inv_1 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 22.39 ns, interpolated 19.27 ns (13.9% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_1 avens_s12 tt_100C` |
| 154 | avens_s12__tt_100C_0v50.lib: inv_2 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 15.85 ns, interpolated 13.12 ns (17.2% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_2 avens_s12 tt_100C` |
| 155 | avens_s12__tt_100C_0v50.lib: inv_4 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 11.12 ns, interpolated 8.679 ns (22.0% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_4 avens_s12 tt_100C` |
| 156 | avens_s12__tt_100C_0v50.lib: tinv | not characterized: not characterized at tt_100C: avens_s12__tinv tt_100C: instance 5 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s12 tt_100C` |
| 157 | avens_s12__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt_100C` |
| 158 | avens_s12__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt_100C` |
| 159 | avens_s12__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt_100C` |
| 160 | avens_s12__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt_100C` |
| 161 | avens_s12__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt_100C` |
| 162 | avens_s12__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt_100C` |
| 163 | avens_s12__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt_100C` |
| 164 | avens_s12__tt_100C_0v50.lib: nand2_1 | not characterized: its tables miss the cell between grid points: B->Y cell_rise simulated 24.23 ns, interpolated 21.07 ns (13.0% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char nand2_1 avens_s12 tt_100C` |
| 165 | avens_s12__tt_100C_0v50.lib: nand2_2 | not characterized: its tables miss the cell between grid points: B->Y cell_rise simulated 19.11 ns, interpolated 16.26 ns (14.9% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char nand2_2 avens_s12 tt_100C` |
| 166 | avens_s12__tt_100C_0v50.lib: oai21_1 | not characterized: its tables miss the cell between grid points: B1->Y cell_rise simulated 24.48 ns, interpolated 21.41 ns (12.5% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char oai21_1 avens_s12 tt_100C` |
| 167 | avens_s12__tt_100C_0v50.lib: inv_8 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 7.701 ns, interpolated 5.418 ns (29.6% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_8 avens_s12 tt_100C` |
| 168 | avens_s12__tt_100C_0v50.lib: dlxtp_1 | not characterized: not characterized at tt_100C: avens_s12__dlxtp_1 tt_100C: setup of D falling does not pass even 2147 ns away from the clock edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char dlxtp_1 avens_s12 tt_100C` |
| 169 | avens_s12__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s12 tt_n40C` |
| 170 | avens_s12__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.151 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 tt_n40C` |
| 171 | avens_s12__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt_n40C` |
| 172 | avens_s12__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt_n40C` |
| 173 | avens_s12__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt_n40C` |
| 174 | avens_s12__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 tt_n40C` |
| 175 | avens_s12__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt_n40C` |
| 176 | avens_s12__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt_n40C` |
| 177 | avens_s12__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt_n40C` |
| 178 | avens_s12__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt_n40C` |
| 179 | avens_s10s__ss_025C_0v50.lib: xor_3t | not characterized: fails its verification (build/avens_s10s/xor_3t/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10s ss` |
| 180 | avens_s10s__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10s ss` |
| 181 | avens_s10s__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10s ss` |
| 182 | avens_s10s__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10s ss` |
| 183 | avens_s10s__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10s ss` |
| 184 | avens_s10s__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10s ss` |
| 185 | avens_s10s__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10s ss` |
| 186 | avens_s10s__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10s ss` |
| 187 | avens_s10s__ss_025C_0v50.lib: fa_tg20 | not characterized: its tables miss the cell between grid points: A->COUT cell_rise simulated 1216 ns, interpolated 1089 ns (10.5% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_tg20 avens_s10s ss` |
| 188 | avens_s10s__tt_025C_0v50.lib: xor_3t | not characterized: fails its verification (build/avens_s10s/xor_3t/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10s tt` |
| 189 | avens_s10s__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10s tt` |
| 190 | avens_s10s__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10s tt` |
| 191 | avens_s10s__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10s tt` |
| 192 | avens_s10s__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 428.7 ns, interpolated 489.3 ns (14.1% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10s tt` |
| 193 | avens_s10s__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10s tt` |
| 194 | avens_s10s__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10s tt` |
| 195 | avens_s10s__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10s tt` |
| 196 | avens_s10s__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10s tt` |
| 197 | avens_s12n__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12n/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12n ss` |
| 198 | avens_s12n__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12n/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12n ss` |
| 199 | avens_s12n__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12n/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12n ss` |
| 200 | avens_s12n__ss_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12n/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12n ss` |
| 201 | avens_s12n__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12n/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12n ss` |
| 202 | avens_s12n__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12n/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12n ss` |
| 203 | avens_s12n__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12n/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12n ss` |
| 204 | avens_s12n__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12n/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12n ss` |
| 205 | avens_s12n__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12n/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12n tt` |
| 206 | avens_s12n__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12n/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12n tt` |
| 207 | avens_s12n__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12n/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12n tt` |
| 208 | avens_s12n__tt_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12n/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12n tt` |
| 209 | avens_s12n__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12n/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12n tt` |
| 210 | avens_s12n__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12n/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12n tt` |
| 211 | avens_s12n__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12n/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12n tt` |
| 212 | avens_s12n__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12n/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12n tt` |
| 213 | avens_s12s__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12s ss` |
| 214 | avens_s12s__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12s ss` |
| 215 | avens_s12s__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12s ss` |
| 216 | avens_s12s__ss_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12s/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12s ss` |
| 217 | avens_s12s__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12s ss` |
| 218 | avens_s12s__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12s ss` |
| 219 | avens_s12s__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12s ss` |
| 220 | avens_s12s__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12s ss` |
| 221 | avens_s12s__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12s tt` |
| 222 | avens_s12s__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12s tt` |
| 223 | avens_s12s__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12s tt` |
| 224 | avens_s12s__tt_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12s/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12s tt` |
| 225 | avens_s12s__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12s tt` |
| 226 | avens_s12s__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12s tt` |
| 227 | avens_s12s__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12s tt` |
| 228 | avens_s12s__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12s tt` |

## Liberty entries the independent bench does not reproduce (SPEC 10, issue 23)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 229 | avens_s10__ss_025C_0v50.lib: aoi21_1 rise/fall_transition | 3 of 18 values outside: A2->Y rise_transition at (3840.0, 18.9737): Liberty 1538 / bench 1379 = 1.11 (worst at A1=1 B1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss aoi21_1` |
| 230 | avens_s10__ss_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (240.0,): Liberty 0.2706 / bench 0.1658 = 1.63 (mean of 1 input edges (A1=1 B1=0: 0.166); Liberty: the sum of the switching outputs' rise/fall_power; error 0.105 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss aoi21_1` |
| 231 | avens_s10__ss_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (240.0,): Liberty 4.719 / bench 1.565 = 3.02 (error 3.15 against 1.56 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss dfxtp_1` |
| 232 | avens_s10__ss_025C_0v50.lib: dfxtp_1 leakage_power | 1 of 5 values outside: leakage_power when CLK&!D: Liberty 2.379 / bench 1.784 = 1.33 (mean over 1 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss dfxtp_1` |
| 233 | avens_s10__ss_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (240.0,): Liberty 2.347 / bench 1.071 = 2.19 (error 1.28 against 1.07 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss dlxtp_1` |
| 234 | avens_s10__ss_025C_0v50.lib: dlxtp_1 setup/hold | 1 of 16 values outside: D hold fall_constraint at (30.0, 30.0): Liberty -141.7 / bench n/a (passes at every offset down to -247.9 (step 106)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss dlxtp_1` |
| 235 | avens_s10__ss_025C_0v50.lib: dlxtp_1 leakage_power | 1 of 5 values outside: leakage_power when !D&!GATE: Liberty 1.186 / bench 0.8969 = 1.32 (mean over 2 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss dlxtp_1` |
| 236 | avens_s10__ss_025C_0v50.lib: fa_mirror28 cell_rise/cell_fall | 8 of 36 values outside: CIN->SUM cell_rise at (7680.0, 30.0): Liberty 4616 / bench 6633 = 0.696 (worst at A=1 B=1; best 4472 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_mirror28` |
| 237 | avens_s10__ss_025C_0v50.lib: fa_mirror28 rise/fall_transition | 4 of 36 values outside: A->SUM rise_transition at (240.0, 3.1623): Liberty 227.4 / bench 325 = 0.7 (worst at B=1 CIN=1; best 230.1 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_mirror28` |
| 238 | avens_s10__ss_025C_0v50.lib: fa_mirror28 internal_power | 34 of 36 values outside: B -> SUM rise: internal energy at (240.0,): Liberty 3.082 / bench 0.1473 = 20.9 (mean of 2 input edges (A=0 CIN=0: 0.1, A=1 CIN=1: 0.195); Liberty: the sum of the switching outputs' rise/fall_power; error 2.94 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_mirror28` |
| 239 | avens_s10__ss_025C_0v50.lib: fa_ptl8r cell_rise/cell_fall | 15 of 36 values outside: CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3247 / bench 7197 = 0.451 (worst at A=1 B=0; best 7185 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_ptl8r` |
| 240 | avens_s10__ss_025C_0v50.lib: fa_ptl8r rise/fall_transition | 9 of 36 values outside: B->COUT fall_transition at (3840.0, 18.9737): Liberty 3925 / bench 3094 = 1.27 (worst at A=0 CIN=1; best 712 at A=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_ptl8r` |
| 241 | avens_s10__ss_025C_0v50.lib: fa_ptl8r internal_power | 35 of 36 values outside: B -> SUM rise: internal energy at (240.0,): Liberty 1668 / bench -1.314 = -1.27e+03 (mean of 2 input edges (A=0 CIN=0: -3.71, A=1 CIN=1: 1.09); Liberty: the sum of the switching outputs' rise/fall_power; error 1.67e+03 against 1.31 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_ptl8r` |
| 242 | avens_s10__ss_025C_0v50.lib: fa_ptl8r pin capacitance | 7 of 9 values outside: B rise_capacitance: Liberty 3343 / bench 30.1 = 111 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_ptl8r` |
| 243 | avens_s10__ss_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 29 of 36 values outside: A->SUM cell_fall at (7680.0, 30.0): Liberty 3012 / bench 8910 = 0.338 (worst at B=0 CIN=1; best 5746 at B=0 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tg20` |
| 244 | avens_s10__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 22 of 36 values outside: CIN->COUT fall_transition at (240.0, 3.1623): Liberty 600.8 / bench 354.5 = 1.69 (worst at A=1 B=0; best 351.8 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tg20` |
| 245 | avens_s10__ss_025C_0v50.lib: fa_tg20 internal_power | 36 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 9.042 / bench -0.1102 = -82.1 (mean of 2 input edges (A=0 CIN=1: -1.01, A=1 CIN=0: 0.786); Liberty: the sum of the switching outputs' rise/fall_power; error 9.15 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tg20` |
| 246 | avens_s10__ss_025C_0v50.lib: fa_tg20 pin capacitance | 9 of 9 values outside: A fall_capacitance: Liberty 8.656 / bench 30.75 = 0.282 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tg20` |
| 247 | avens_s10__ss_025C_0v50.lib: fa_tgh21 cell_rise/cell_fall | 19 of 36 values outside: CIN->COUT cell_fall at (7680.0, 30.0): Liberty 2846 / bench 6733 = 0.423 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh21` |
| 248 | avens_s10__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 22 of 36 values outside: CIN->COUT fall_transition at (7680.0, 30.0): Liberty 3871 / bench 1.226e+04 = 0.316 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh21` |
| 249 | avens_s10__ss_025C_0v50.lib: fa_tgh21 internal_power | 36 of 36 values outside: CIN -> SUM fall: internal energy at (240.0,): Liberty 3.496 / bench 0.4154 = 8.42 (mean of 2 input edges (A=0 B=0: 0.401, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 3.08 against 0.415 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh21` |
| 250 | avens_s10__ss_025C_0v50.lib: fa_tgh21 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 12.53 / bench 26.5 = 0.473 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh21` |
| 251 | avens_s10__ss_025C_0v50.lib: fa_tgh25 cell_rise/cell_fall | 15 of 36 values outside: CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3050 / bench 6938 = 0.44 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh25` |
| 252 | avens_s10__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 11 of 36 values outside: B->SUM fall_transition at (240.0, 3.1623): Liberty 649.4 / bench 1653 = 0.393 (worst at A=1 CIN=0; best 648.9 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh25` |
| 253 | avens_s10__ss_025C_0v50.lib: fa_tgh25 internal_power | 36 of 36 values outside: CIN -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 7.975 / bench 0.3466 = 23 (mean of 2 input edges (A=0 B=1: 0.347, A=1 B=0: 0.347); Liberty: the sum of the switching outputs' rise/fall_power; error 7.63 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh25` |
| 254 | avens_s10__ss_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 8.898 / bench 24.52 = 0.363 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh25` |
| 255 | avens_s10__ss_025C_0v50.lib: ha cell_rise/cell_fall | 5 of 24 values outside: A->SUM cell_rise at (240.0, 3.1623): Liberty 437.4 / bench 643 = 0.68 (worst at B=0; best 434.2 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss ha` |
| 256 | avens_s10__ss_025C_0v50.lib: ha rise/fall_transition | 2 of 24 values outside: B->SUM rise_transition at (3840.0, 18.9737): Liberty 1529 / bench 1364 = 1.12 (worst at A=1; best 1111 at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss ha` |
| 257 | avens_s10__ss_025C_0v50.lib: ha internal_power | 22 of 24 values outside: B -> SUM rise: internal energy at (240.0,): Liberty 2.179 / bench 0.2259 = 9.65 (mean of 1 input edges (A=0: 0.226); Liberty: the sum of the switching outputs' rise/fall_power; error 1.95 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss ha` |
| 258 | avens_s10__ss_025C_0v50.lib: inv_1 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 2204 / bench 2450 = 0.899 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss inv_1` |
| 259 | avens_s10__ss_025C_0v50.lib: inv_1 rise/fall_transition | 2 of 6 values outside: A->Y fall_transition at (3840.0, 18.9737): Liberty 1353 / bench 1211 = 1.12 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss inv_1` |
| 260 | avens_s10__ss_025C_0v50.lib: inv_2 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 1677 / bench 1916 = 0.875 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss inv_2` |
| 261 | avens_s10__ss_025C_0v50.lib: inv_2 rise/fall_transition | 2 of 6 values outside: A->Y rise_transition at (240.0, 3.1623): Liberty 96.47 / bench 84.08 = 1.15 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss inv_2` |
| 262 | avens_s10__ss_025C_0v50.lib: inv_4 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 1249 / bench 1465 = 0.853 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss inv_4` |
| 263 | avens_s10__ss_025C_0v50.lib: inv_4 rise/fall_transition | 1 of 6 values outside: A->Y rise_transition at (240.0, 3.1623): Liberty 82.3 / bench 73.14 = 1.13 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss inv_4` |
| 264 | avens_s10__ss_025C_0v50.lib: inv_8 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 905.1 / bench 1091 = 0.83 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss inv_8` |
| 265 | avens_s10__ss_025C_0v50.lib: inv_8 internal_power | 1 of 6 values outside: A -> Y fall: internal energy at (240.0,): Liberty -0.5119 / bench -0.6547 = 0.782 (mean of 1 input edges (-: -0.655); Liberty: the sum of the switching outputs' rise/fall_power; error 0.143 against 0.655 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss inv_8` |
| 266 | avens_s10__ss_025C_0v50.lib: maj3 rise/fall_transition | 1 of 18 values outside: C->X rise_transition at (240.0, 3.1623): Liberty 221.1 / bench 266.2 = 0.831 (worst at A=0 B=1; best 226.1 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss maj3` |
| 267 | avens_s10__ss_025C_0v50.lib: maj3 internal_power | 2 of 18 values outside: B -> X rise: internal energy at (240.0,): Liberty 0.4651 / bench 0.3726 = 1.25 (mean of 2 input edges (A=0 C=1: 0.279, A=1 C=0: 0.466); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0926 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss maj3` |
| 268 | avens_s10__ss_025C_0v50.lib: mux2_1 cell_rise/cell_fall | 2 of 18 values outside: S->X cell_rise at (7680.0, 30.0): Liberty 3831 / bench 6464 = 0.593 (worst at A0=0 A1=1; best 3889 at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss mux2_1` |
| 269 | avens_s10__ss_025C_0v50.lib: mux2_1 rise/fall_transition | 1 of 18 values outside: A0->X rise_transition at (240.0, 3.1623): Liberty 263.6 / bench 312.6 = 0.843 (worst at A1=1 S=0; best 265.8 at A1=0 S=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss mux2_1` |
| 270 | avens_s10__ss_025C_0v50.lib: mux2_1 internal_power | 3 of 18 values outside: S -> X rise: internal energy at (240.0,): Liberty 1.794 / bench 1.07 = 1.68 (mean of 2 input edges (A0=0 A1=1: 0.521, A0=1 A1=0: 1.62); Liberty: the sum of the switching outputs' rise/fall_power; error 0.724 against 1.07 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss mux2_1` |
| 271 | avens_s10__ss_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (240.0,): Liberty 0.1551 / bench 0.02809 = 5.52 (mean of 1 input edges (B=1: 0.0281); Liberty: the sum of the switching outputs' rise/fall_power; error 0.127 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss nand2_1` |
| 272 | avens_s10__ss_025C_0v50.lib: nand2_2 cell_rise/cell_fall | 2 of 12 values outside: B->Y cell_rise at (3840.0, 18.9737): Liberty 1819 / bench 2055 = 0.885 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss nand2_2` |
| 273 | avens_s10__ss_025C_0v50.lib: nand2_2 rise/fall_transition | 2 of 12 values outside: B->Y rise_transition at (240.0, 3.1623): Liberty 120 / bench 106.7 = 1.12 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss nand2_2` |
| 274 | avens_s10__ss_025C_0v50.lib: nand2_2 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (240.0,): Liberty 0.2519 / bench 0.07335 = 3.43 (mean of 1 input edges (B=1: 0.0733); Liberty: the sum of the switching outputs' rise/fall_power; error 0.179 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss nand2_2` |
| 275 | avens_s10__ss_025C_0v50.lib: nor2_1 rise/fall_transition | 3 of 12 values outside: A->Y rise_transition at (3840.0, 18.9737): Liberty 1561 / bench 1402 = 1.11 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss nor2_1` |
| 276 | avens_s10__ss_025C_0v50.lib: oai21_1 rise/fall_transition | 1 of 18 values outside: A2->Y rise_transition at (3840.0, 18.9737): Liberty 1563 / bench 1406 = 1.11 (worst at A1=0 B1=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss oai21_1` |
| 277 | avens_s10__ss_025C_0v50.lib: oai21_1 internal_power | 3 of 18 values outside: B1 -> Y fall: internal energy at (240.0,): Liberty 0.2206 / bench 0.06407 = 3.44 (mean of 3 input edges (A1=0 A2=1: 0.133, A1=1 A2=0: 0.0293, A1=1 A2=1: 0.0301); Liberty: the sum of the switching outputs' rise/fall_power; error 0.157 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss oai21_1` |
| 278 | avens_s10__ss_025C_0v50.lib: tinv internal_power | 6 of 12 values outside: A -> Z fall: internal energy at (240.0,): Liberty 0.5074 / bench -0.004381 = -116 (mean of 1 input edges (EN=1: -0.00438); Liberty: the sum of the switching outputs' rise/fall_power; error 0.512 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss tinv` |
| 279 | avens_s10__ss_025C_0v50.lib: xnor2 cell_rise/cell_fall | 4 of 12 values outside: B->Y cell_rise at (240.0, 3.1623): Liberty 433.3 / bench 816.7 = 0.531 (worst at A=1; best 433.2 at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xnor2` |
| 280 | avens_s10__ss_025C_0v50.lib: xnor2 rise/fall_transition | 4 of 12 values outside: A->Y rise_transition at (7680.0, 30.0): Liberty 946.8 / bench 2984 = 0.317 (worst at B=0; best 940.5 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xnor2` |
| 281 | avens_s10__ss_025C_0v50.lib: xnor2 internal_power | 7 of 12 values outside: A -> Y fall: internal energy at (240.0,): Liberty 1.309 / bench 0.5418 = 2.42 (mean of 2 input edges (B=0: -0.0513, B=1: 1.13); Liberty: the sum of the switching outputs' rise/fall_power; error 0.767 against 0.542 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xnor2` |
| 282 | avens_s10__ss_025C_0v50.lib: xor2 cell_rise/cell_fall | 5 of 12 values outside: A->X cell_rise at (240.0, 3.1623): Liberty 427 / bench 633.5 = 0.674 (worst at B=0; best 423.8 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xor2` |
| 283 | avens_s10__ss_025C_0v50.lib: xor2 rise/fall_transition | 2 of 12 values outside: B->X rise_transition at (3840.0, 18.9737): Liberty 1528 / bench 1366 = 1.12 (worst at A=1; best 1100 at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xor2` |
| 284 | avens_s10__ss_025C_0v50.lib: xor2 internal_power | 4 of 12 values outside: B -> X fall: internal energy at (240.0,): Liberty 0.04786 / bench 0.5085 = 0.0941 (mean of 2 input edges (A=0: 1.06, A=1: -0.0391); Liberty: the sum of the switching outputs' rise/fall_power; error 0.461 against 0.509 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xor2` |
| 285 | avens_s10__ss_025C_0v50.lib: xor_3t cell_rise/cell_fall | 16 of 16 values outside: A->X cell_fall at (240.0, 3.1623): Liberty 464.9 / bench n/a (the output does not cross its thresholds at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xor_3t` |
| 286 | avens_s10__ss_025C_0v50.lib: xor_3t rise/fall_transition | 11 of 12 values outside: A->X fall_transition at (240.0, 3.1623): Liberty 691.5 / bench n/a (the output does not cross its thresholds at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xor_3t` |
| 287 | avens_s10__ss_025C_0v50.lib: xor_3t max_transition/max_capacitance | 2 of 4 values outside: A->X fall level: Liberty n/a / bench 0.1537 (ends at 0.1537 V, not within 5% of its rail, at point 2 B=0) | as the bench measures it | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xor_3t` |
| 288 | avens_s10__ss_025C_0v50.lib: xor_3t internal_power | 12 of 12 values outside: A -> X rise: internal energy at (240.0,): Liberty 1545 / bench -1.804 = -857 (mean of 2 input edges (B=0: -2.93, B=1: -0.681); Liberty: the sum of the switching outputs' rise/fall_power; error 1.55e+03 against 1.8 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xor_3t` |
| 289 | avens_s10__ss_025C_0v50.lib: xor_3t pin capacitance | 5 of 6 values outside: B fall_capacitance: Liberty 15.11 / bench 63.58 = 0.238 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xor_3t` |
| 290 | avens_s10__tt_025C_0v50.lib: aoi21_1 rise/fall_transition | 1 of 18 values outside: B1->Y fall_transition at (640.0, 18.9737): Liberty 225.7 / bench 201.2 = 1.12 (worst at A1=1 A2=0; best 198.7 at A1=0 A2=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt aoi21_1` |
| 291 | avens_s10__tt_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (40.0,): Liberty 0.2458 / bench 0.1417 = 1.73 (mean of 1 input edges (A1=1 B1=0: 0.142); Liberty: the sum of the switching outputs' rise/fall_power; error 0.104 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt aoi21_1` |
| 292 | avens_s10__tt_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (40.0,): Liberty 4.8 / bench 1.575 = 3.05 (error 3.23 against 1.58 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt dfxtp_1` |
| 293 | avens_s10__tt_025C_0v50.lib: dfxtp_1 leakage_power | 1 of 5 values outside: leakage_power when CLK&!D: Liberty 16.34 / bench 12.63 = 1.29 (mean over 0 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt dfxtp_1` |
| 294 | avens_s10__tt_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (40.0,): Liberty 2.363 / bench 1.063 = 2.22 (error 1.3 against 1.06 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt dlxtp_1` |
| 295 | avens_s10__tt_025C_0v50.lib: dlxtp_1 leakage_power | 1 of 5 values outside: leakage_power when !D&!GATE: Liberty 4.408 / bench 6.353 = 0.694 (mean over 2 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt dlxtp_1` |
| 296 | avens_s10__tt_025C_0v50.lib: fa_mirror28 rise/fall_transition | 4 of 36 values outside: A->SUM rise_transition at (40.0, 3.1623): Liberty 60.86 / bench 71.56 = 0.851 (worst at B=1 CIN=1; best 60.25 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_mirror28` |
| 297 | avens_s10__tt_025C_0v50.lib: fa_mirror28 internal_power | 34 of 36 values outside: B -> SUM rise: internal energy at (40.0,): Liberty 3.09 / bench 0.1216 = 25.4 (mean of 2 input edges (A=0 CIN=0: 0.0773, A=1 CIN=1: 0.166); Liberty: the sum of the switching outputs' rise/fall_power; error 2.97 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_mirror28` |
| 298 | avens_s10__tt_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 31 of 36 values outside: CIN->COUT cell_fall at (1280.0, 30.0): Liberty 364.9 / bench 988.4 = 0.369 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tg20` |
| 299 | avens_s10__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 23 of 36 values outside: A->COUT fall_transition at (1280.0, 30.0): Liberty 457.2 / bench 1349 = 0.339 (worst at B=1 CIN=0; best 288.6 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tg20` |
| 300 | avens_s10__tt_025C_0v50.lib: fa_tg20 internal_power | 36 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (40.0,): Liberty 9.027 / bench -0.1323 = -68.2 (mean of 2 input edges (A=0 CIN=1: -1.02, A=1 CIN=0: 0.757); Liberty: the sum of the switching outputs' rise/fall_power; error 9.16 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tg20` |
| 301 | avens_s10__tt_025C_0v50.lib: fa_tg20 pin capacitance | 9 of 9 values outside: A fall_capacitance: Liberty 8.709 / bench 30.69 = 0.284 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tg20` |
| 302 | avens_s10__tt_025C_0v50.lib: fa_tgh21 cell_rise/cell_fall | 23 of 36 values outside: CIN->COUT cell_fall at (1280.0, 30.0): Liberty 586.9 / bench 1152 = 0.51 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh21` |
| 303 | avens_s10__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 24 of 36 values outside: A->COUT fall_transition at (1280.0, 30.0): Liberty 290.3 / bench 958.2 = 0.303 (worst at B=1 CIN=0; best 291.3 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh21` |
| 304 | avens_s10__tt_025C_0v50.lib: fa_tgh21 internal_power | 31 of 36 values outside: CIN -> SUM fall: internal energy at (40.0,): Liberty 3.505 / bench 0.4148 = 8.45 (mean of 2 input edges (A=0 B=0: 0.401, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 3.09 against 0.415 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh21` |
| 305 | avens_s10__tt_025C_0v50.lib: fa_tgh21 pin capacitance | 3 of 9 values outside: CIN fall_capacitance: Liberty 12.48 / bench 26.44 = 0.472 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh21` |
| 306 | avens_s10__tt_025C_0v50.lib: fa_tgh25 cell_rise/cell_fall | 19 of 36 values outside: CIN->COUT cell_fall at (1280.0, 30.0): Liberty 533.3 / bench 1168 = 0.457 (worst at A=1 B=0; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh25` |
| 307 | avens_s10__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 9 of 36 values outside: CIN->SUM fall_transition at (1280.0, 30.0): Liberty 618.3 / bench 1355 = 0.456 (worst at A=1 B=1; best 626.2 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh25` |
| 308 | avens_s10__tt_025C_0v50.lib: fa_tgh25 internal_power | 30 of 36 values outside: CIN -> SUM fall, COUT rise: internal energy at (40.0,): Liberty 7.966 / bench 0.3432 = 23.2 (mean of 2 input edges (A=0 B=1: 0.343, A=1 B=0: 0.343); Liberty: the sum of the switching outputs' rise/fall_power; error 7.62 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh25` |
| 309 | avens_s10__tt_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 8.917 / bench 24.41 = 0.365 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh25` |
| 310 | avens_s10__tt_025C_0v50.lib: ha cell_rise/cell_fall | 2 of 24 values outside: A->SUM cell_fall at (1280.0, 30.0): Liberty 851.4 / bench 1296 = 0.657 (worst at B=1; best 861.8 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt ha` |
| 311 | avens_s10__tt_025C_0v50.lib: ha rise/fall_transition | 3 of 24 values outside: A->SUM fall_transition at (1280.0, 30.0): Liberty 290.2 / bench 650.3 = 0.446 (worst at B=1; best 289.4 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt ha` |
| 312 | avens_s10__tt_025C_0v50.lib: ha internal_power | 16 of 24 values outside: B -> SUM rise: internal energy at (40.0,): Liberty 2.18 / bench 0.2119 = 10.3 (mean of 1 input edges (A=0: 0.212); Liberty: the sum of the switching outputs' rise/fall_power; error 1.97 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt ha` |
| 313 | avens_s10__tt_025C_0v50.lib: inv_1 rise/fall_transition | 2 of 6 values outside: A->Y rise_transition at (640.0, 18.9737): Liberty 313.2 / bench 276.5 = 1.13 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt inv_1` |
| 314 | avens_s10__tt_025C_0v50.lib: inv_2 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (640.0, 18.9737): Liberty 384.2 / bench 427.6 = 0.899 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt inv_2` |
| 315 | avens_s10__tt_025C_0v50.lib: inv_2 rise/fall_transition | 1 of 6 values outside: A->Y fall_transition at (640.0, 18.9737): Liberty 158.5 / bench 142.3 = 1.11 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt inv_2` |
| 316 | avens_s10__tt_025C_0v50.lib: inv_4 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (640.0, 18.9737): Liberty 302.5 / bench 343.3 = 0.881 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt inv_4` |
| 317 | avens_s10__tt_025C_0v50.lib: inv_4 rise/fall_transition | 1 of 6 values outside: A->Y rise_transition at (40.0, 3.1623): Liberty 21.82 / bench 19.47 = 1.12 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt inv_4` |
| 318 | avens_s10__tt_025C_0v50.lib: inv_8 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (640.0, 18.9737): Liberty 236.9 / bench 272.9 = 0.868 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt inv_8` |
| 319 | avens_s10__tt_025C_0v50.lib: inv_8 rise/fall_transition | 1 of 6 values outside: A->Y rise_transition at (40.0, 3.1623): Liberty 18.58 / bench 16.14 = 1.15 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt inv_8` |
| 320 | avens_s10__tt_025C_0v50.lib: inv_8 internal_power | 1 of 6 values outside: A -> Y fall: internal energy at (40.0,): Liberty -0.5448 / bench -0.7034 = 0.775 (mean of 1 input edges (-: -0.703); Liberty: the sum of the switching outputs' rise/fall_power; error 0.159 against 0.703 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt inv_8` |
| 321 | avens_s10__tt_025C_0v50.lib: maj3 internal_power | 1 of 18 values outside: A -> X rise: internal energy at (40.0,): Liberty 0.4751 / bench 0.3882 = 1.22 (mean of 2 input edges (B=0 C=1: 0.359, B=1 C=0: 0.417); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0869 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt maj3` |
| 322 | avens_s10__tt_025C_0v50.lib: mux2_1 cell_rise/cell_fall | 1 of 18 values outside: S->X cell_rise at (1280.0, 30.0): Liberty 936.1 / bench 1167 = 0.802 (worst at A0=0 A1=1; best 945.5 at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt mux2_1` |
| 323 | avens_s10__tt_025C_0v50.lib: mux2_1 internal_power | 5 of 18 values outside: S -> X rise: internal energy at (40.0,): Liberty 1.789 / bench 1.069 = 1.67 (mean of 2 input edges (A0=0 A1=1: 0.517, A0=1 A1=0: 1.62); Liberty: the sum of the switching outputs' rise/fall_power; error 0.72 against 1.07 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt mux2_1` |
| 324 | avens_s10__tt_025C_0v50.lib: nand2_1 rise/fall_transition | 2 of 12 values outside: B->Y rise_transition at (640.0, 18.9737): Liberty 325.7 / bench 283.5 = 1.15 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt nand2_1` |
| 325 | avens_s10__tt_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (40.0,): Liberty 0.1442 / bench 0.01973 = 7.31 (mean of 1 input edges (B=1: 0.0197); Liberty: the sum of the switching outputs' rise/fall_power; error 0.124 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt nand2_1` |
| 326 | avens_s10__tt_025C_0v50.lib: nand2_2 rise/fall_transition | 1 of 12 values outside: B->Y fall_transition at (640.0, 18.9737): Liberty 262.5 / bench 238.1 = 1.1 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt nand2_2` |
| 327 | avens_s10__tt_025C_0v50.lib: nand2_2 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (40.0,): Liberty 0.2532 / bench 0.05774 = 4.39 (mean of 1 input edges (B=1: 0.0577); Liberty: the sum of the switching outputs' rise/fall_power; error 0.195 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt nand2_2` |
| 328 | avens_s10__tt_025C_0v50.lib: nor2_1 rise/fall_transition | 2 of 12 values outside: B->Y fall_transition at (640.0, 18.9737): Liberty 221.5 / bench 196.5 = 1.13 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt nor2_1` |
| 329 | avens_s10__tt_025C_0v50.lib: oai21_1 rise/fall_transition | 1 of 18 values outside: B1->Y rise_transition at (640.0, 18.9737): Liberty 335.1 / bench 293 = 1.14 (worst at A1=0 A2=1; best 285.4 at A1=1 A2=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt oai21_1` |
| 330 | avens_s10__tt_025C_0v50.lib: oai21_1 internal_power | 3 of 18 values outside: A2 -> Y fall: internal energy at (40.0,): Liberty 0.2681 / bench 0.1191 = 2.25 (mean of 1 input edges (A1=0 B1=1: 0.119); Liberty: the sum of the switching outputs' rise/fall_power; error 0.149 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt oai21_1` |
| 331 | avens_s10__tt_025C_0v50.lib: tinv internal_power | 4 of 12 values outside: A -> Z fall: internal energy at (40.0,): Liberty 0.3646 / bench -0.008548 = -42.7 (mean of 1 input edges (EN=1: -0.00855); Liberty: the sum of the switching outputs' rise/fall_power; error 0.373 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt tinv` |
| 332 | avens_s10__tt_025C_0v50.lib: xnor2 cell_rise/cell_fall | 6 of 12 values outside: B->Y cell_fall at (1280.0, 30.0): Liberty 988.8 / bench 1359 = 0.727 (worst at A=0; best 998.2 at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xnor2` |
| 333 | avens_s10__tt_025C_0v50.lib: xnor2 rise/fall_transition | 6 of 12 values outside: A->Y rise_transition at (1280.0, 30.0): Liberty 360.4 / bench 770.4 = 0.468 (worst at B=0; best 360 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xnor2` |
| 334 | avens_s10__tt_025C_0v50.lib: xnor2 internal_power | 6 of 12 values outside: B -> Y fall: internal energy at (40.0,): Liberty 1.269 / bench 0.5277 = 2.4 (mean of 2 input edges (A=0: -0.00912, A=1: 1.06); Liberty: the sum of the switching outputs' rise/fall_power; error 0.741 against 0.528 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xnor2` |
| 335 | avens_s10__tt_025C_0v50.lib: xnor2 pin capacitance | 1 of 6 values outside: A rise_capacitance: Liberty 3.53 / bench 4.434 = 0.796 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xnor2` |
| 336 | avens_s10__tt_025C_0v50.lib: xor2 cell_rise/cell_fall | 3 of 12 values outside: A->X cell_fall at (1280.0, 30.0): Liberty 849.1 / bench 1292 = 0.657 (worst at B=1; best 859.4 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xor2` |
| 337 | avens_s10__tt_025C_0v50.lib: xor2 rise/fall_transition | 3 of 12 values outside: A->X fall_transition at (1280.0, 30.0): Liberty 288.4 / bench 646.4 = 0.446 (worst at B=1; best 287.7 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xor2` |
| 338 | avens_s10__tt_025C_0v50.lib: xor2 internal_power | 6 of 12 values outside: A -> X fall: internal energy at (40.0,): Liberty 1.061 / bench 0.5101 = 2.08 (mean of 2 input edges (B=0: 1.03, B=1: -0.0128); Liberty: the sum of the switching outputs' rise/fall_power; error 0.551 against 0.51 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xor2` |
| 339 | avens_s10__tt_025C_0v50.lib: xor_3t cell_rise/cell_fall | 19 of 20 values outside: A->X cell_fall at (1280.0, 30.0): Liberty 177.6 / bench n/a (the output does not cross its thresholds at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xor_3t` |
| 340 | avens_s10__tt_025C_0v50.lib: xor_3t rise/fall_transition | 10 of 12 values outside: A->X fall_transition at (1280.0, 30.0): Liberty 3583 / bench n/a (the output does not cross its thresholds at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xor_3t` |
| 341 | avens_s10__tt_025C_0v50.lib: xor_3t max_transition/max_capacitance | 4 of 6 values outside: A->X fall level: Liberty n/a / bench 0.1042 (ends at 0.1042 V, not within 5% of its rail, at point 2 B=0) | as the bench measures it | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xor_3t` |
| 342 | avens_s10__tt_025C_0v50.lib: xor_3t internal_power | 12 of 12 values outside: B -> X rise: internal energy at (40.0,): Liberty 519.5 / bench -1.718 = -302 (mean of 2 input edges (A=0: -2.89, A=1: -0.543); Liberty: the sum of the switching outputs' rise/fall_power; error 521 against 1.72 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xor_3t` |
| 343 | avens_s10__tt_025C_0v50.lib: xor_3t pin capacitance | 6 of 6 values outside: B rise_capacitance: Liberty 1043 / bench 13.88 = 75.1 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xor_3t` |
| 344 | avens_s12__ss_025C_0v50.lib: aoi21_1 rise/fall_transition | 3 of 18 values outside: A2->Y rise_transition at (3840.0, 18.9737): Liberty 1540 / bench 1380 = 1.12 (worst at A1=1 B1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss aoi21_1` |
| 345 | avens_s12__ss_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (240.0,): Liberty 0.2578 / bench 0.1634 = 1.58 (mean of 1 input edges (A1=1 B1=0: 0.163); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0944 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss aoi21_1` |
| 346 | avens_s12__ss_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (240.0,): Liberty 4.864 / bench 1.588 = 3.06 (error 3.28 against 1.59 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dfxtp_1` |
| 347 | avens_s12__ss_025C_0v50.lib: dfxtp_1 setup/hold | 1 of 16 values outside: D hold fall_constraint at (30.0, 30.0): Liberty 288.8 / bench n/a (passes at every offset down to 184.4 (step 104)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dfxtp_1` |
| 348 | avens_s12__ss_025C_0v50.lib: dfxtp_1 leakage_power | 1 of 5 values outside: leakage_power when CLK&!D: Liberty 2.379 / bench 1.784 = 1.33 (mean over 1 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dfxtp_1` |
| 349 | avens_s12__ss_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (240.0,): Liberty 2.444 / bench 1.134 = 2.16 (error 1.31 against 1.13 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dlxtp_1` |
| 350 | avens_s12__ss_025C_0v50.lib: dlxtp_1 setup/hold | 1 of 16 values outside: D hold fall_constraint at (30.0, 30.0): Liberty -142.1 / bench n/a (passes at every offset down to -249.8 (step 108)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dlxtp_1` |
| 351 | avens_s12__ss_025C_0v50.lib: dlxtp_1 leakage_power | 1 of 5 values outside: leakage_power when !D&!GATE: Liberty 1.186 / bench 0.8969 = 1.32 (mean over 2 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dlxtp_1` |
| 352 | avens_s12__ss_025C_0v50.lib: fa_mirror28 cell_rise/cell_fall | 8 of 36 values outside: CIN->SUM cell_rise at (7680.0, 30.0): Liberty 4648 / bench 6658 = 0.698 (worst at A=1 B=1; best 4504 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_mirror28` |
| 353 | avens_s12__ss_025C_0v50.lib: fa_mirror28 rise/fall_transition | 4 of 36 values outside: A->SUM rise_transition at (240.0, 3.1623): Liberty 231.8 / bench 330.6 = 0.701 (worst at B=1 CIN=1; best 231 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_mirror28` |
| 354 | avens_s12__ss_025C_0v50.lib: fa_mirror28 internal_power | 34 of 36 values outside: B -> SUM rise: internal energy at (240.0,): Liberty 3.15 / bench 0.1711 = 18.4 (mean of 2 input edges (A=0 CIN=0: 0.124, A=1 CIN=1: 0.218); Liberty: the sum of the switching outputs' rise/fall_power; error 2.98 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_mirror28` |
| 355 | avens_s12__ss_025C_0v50.lib: fa_ptl8r cell_rise/cell_fall | 15 of 36 values outside: CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3269 / bench 7229 = 0.452 (worst at A=1 B=0; best 7218 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_ptl8r` |
| 356 | avens_s12__ss_025C_0v50.lib: fa_ptl8r rise/fall_transition | 9 of 36 values outside: A->COUT fall_transition at (240.0, 3.1623): Liberty 4648 / bench 3064 = 1.52 (worst at B=0 CIN=1; best 250 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_ptl8r` |
| 357 | avens_s12__ss_025C_0v50.lib: fa_ptl8r internal_power | 35 of 36 values outside: B -> SUM rise: internal energy at (240.0,): Liberty 1669 / bench -1.291 = -1.29e+03 (mean of 2 input edges (A=0 CIN=0: -3.69, A=1 CIN=1: 1.11); Liberty: the sum of the switching outputs' rise/fall_power; error 1.67e+03 against 1.29 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_ptl8r` |
| 358 | avens_s12__ss_025C_0v50.lib: fa_ptl8r pin capacitance | 7 of 9 values outside: B rise_capacitance: Liberty 3344 / bench 29.08 = 115 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_ptl8r` |
| 359 | avens_s12__ss_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 29 of 36 values outside: A->SUM cell_fall at (7680.0, 30.0): Liberty 3056 / bench 8969 = 0.341 (worst at B=0 CIN=1; best 5796 at B=0 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tg20` |
| 360 | avens_s12__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 23 of 36 values outside: CIN->COUT fall_transition at (240.0, 3.1623): Liberty 612.3 / bench 356.6 = 1.72 (worst at A=1 B=0; best 353.8 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tg20` |
| 361 | avens_s12__ss_025C_0v50.lib: fa_tg20 internal_power | 36 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 9.325 / bench -0.08853 = -105 (mean of 2 input edges (A=0 CIN=1: -1, A=1 CIN=0: 0.827); Liberty: the sum of the switching outputs' rise/fall_power; error 9.41 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tg20` |
| 362 | avens_s12__ss_025C_0v50.lib: fa_tg20 pin capacitance | 9 of 9 values outside: A fall_capacitance: Liberty 9.078 / bench 31.23 = 0.291 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tg20` |
| 363 | avens_s12__ss_025C_0v50.lib: fa_tgh21 cell_rise/cell_fall | 19 of 36 values outside: CIN->COUT cell_fall at (7680.0, 30.0): Liberty 2864 / bench 6736 = 0.425 (worst at A=1 B=0; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh21` |
| 364 | avens_s12__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 22 of 36 values outside: CIN->COUT fall_transition at (7680.0, 30.0): Liberty 3897 / bench 1.228e+04 = 0.317 (worst at A=1 B=0; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh21` |
| 365 | avens_s12__ss_025C_0v50.lib: fa_tgh21 internal_power | 36 of 36 values outside: CIN -> SUM fall: internal energy at (240.0,): Liberty 3.615 / bench 0.4146 = 8.72 (mean of 2 input edges (A=0 B=0: 0.399, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 3.2 against 0.415 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh21` |
| 366 | avens_s12__ss_025C_0v50.lib: fa_tgh21 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 12.85 / bench 26.81 = 0.479 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh21` |
| 367 | avens_s12__ss_025C_0v50.lib: fa_tgh25 cell_rise/cell_fall | 15 of 36 values outside: CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3100 / bench 7020 = 0.442 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh25` |
| 368 | avens_s12__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 11 of 36 values outside: B->SUM fall_transition at (240.0, 3.1623): Liberty 668 / bench 1682 = 0.397 (worst at A=1 CIN=0; best 666.6 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh25` |
| 369 | avens_s12__ss_025C_0v50.lib: fa_tgh25 internal_power | 36 of 36 values outside: CIN -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 8.324 / bench 0.3614 = 23 (mean of 2 input edges (A=0 B=1: 0.361, A=1 B=0: 0.361); Liberty: the sum of the switching outputs' rise/fall_power; error 7.96 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh25` |
| 370 | avens_s12__ss_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 9.388 / bench 24.88 = 0.377 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh25` |
| 371 | avens_s12__ss_025C_0v50.lib: ha cell_rise/cell_fall | 5 of 24 values outside: A->SUM cell_rise at (240.0, 3.1623): Liberty 445.2 / bench 655.9 = 0.679 (worst at B=0; best 441.7 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss ha` |
| 372 | avens_s12__ss_025C_0v50.lib: ha rise/fall_transition | 2 of 24 values outside: B->SUM rise_transition at (3840.0, 18.9737): Liberty 1531 / bench 1366 = 1.12 (worst at A=1; best 1118 at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss ha` |
| 373 | avens_s12__ss_025C_0v50.lib: ha internal_power | 22 of 24 values outside: B -> SUM rise: internal energy at (240.0,): Liberty 2.3 / bench 0.2639 = 8.72 (mean of 1 input edges (A=0: 0.264); Liberty: the sum of the switching outputs' rise/fall_power; error 2.04 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss ha` |
| 374 | avens_s12__ss_025C_0v50.lib: inv_1 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 2209 / bench 2455 = 0.9 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss inv_1` |
| 375 | avens_s12__ss_025C_0v50.lib: inv_1 rise/fall_transition | 2 of 6 values outside: A->Y fall_transition at (3840.0, 18.9737): Liberty 1356 / bench 1217 = 1.11 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss inv_1` |
| 376 | avens_s12__ss_025C_0v50.lib: inv_2 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 1683 / bench 1922 = 0.876 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss inv_2` |
| 377 | avens_s12__ss_025C_0v50.lib: inv_2 rise/fall_transition | 2 of 6 values outside: A->Y rise_transition at (240.0, 3.1623): Liberty 97.15 / bench 84.11 = 1.16 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss inv_2` |
| 378 | avens_s12__ss_025C_0v50.lib: inv_4 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 1259 / bench 1475 = 0.854 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss inv_4` |
| 379 | avens_s12__ss_025C_0v50.lib: inv_4 rise/fall_transition | 1 of 6 values outside: A->Y rise_transition at (240.0, 3.1623): Liberty 82.56 / bench 72.8 = 1.13 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss inv_4` |
| 380 | avens_s12__ss_025C_0v50.lib: inv_8 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 920.1 / bench 1105 = 0.832 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss inv_8` |
| 381 | avens_s12__ss_025C_0v50.lib: inv_8 rise/fall_transition | 1 of 6 values outside: A->Y rise_transition at (240.0, 3.1623): Liberty 75.35 / bench 68.44 = 1.1 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss inv_8` |
| 382 | avens_s12__ss_025C_0v50.lib: inv_8 internal_power | 1 of 6 values outside: A -> Y fall: internal energy at (240.0,): Liberty -0.5325 / bench -0.6779 = 0.785 (mean of 1 input edges (-: -0.678); Liberty: the sum of the switching outputs' rise/fall_power; error 0.145 against 0.678 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss inv_8` |
| 383 | avens_s12__ss_025C_0v50.lib: maj3 rise/fall_transition | 1 of 18 values outside: C->X rise_transition at (240.0, 3.1623): Liberty 223.6 / bench 269.6 = 0.829 (worst at A=0 B=1; best 229 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss maj3` |
| 384 | avens_s12__ss_025C_0v50.lib: mux2_1 cell_rise/cell_fall | 2 of 18 values outside: S->X cell_rise at (7680.0, 30.0): Liberty 3875 / bench 6469 = 0.599 (worst at A0=0 A1=1; best 3931 at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss mux2_1` |
| 385 | avens_s12__ss_025C_0v50.lib: mux2_1 rise/fall_transition | 1 of 18 values outside: A0->X rise_transition at (240.0, 3.1623): Liberty 265.4 / bench 314.2 = 0.845 (worst at A1=1 S=0; best 267.1 at A1=0 S=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss mux2_1` |
| 386 | avens_s12__ss_025C_0v50.lib: mux2_1 internal_power | 4 of 18 values outside: S -> X rise: internal energy at (240.0,): Liberty 1.836 / bench 1.101 = 1.67 (mean of 2 input edges (A0=0 A1=1: 0.543, A0=1 A1=0: 1.66); Liberty: the sum of the switching outputs' rise/fall_power; error 0.735 against 1.1 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss mux2_1` |
| 387 | avens_s12__ss_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (240.0,): Liberty 0.1487 / bench 0.02762 = 5.38 (mean of 1 input edges (B=1: 0.0276); Liberty: the sum of the switching outputs' rise/fall_power; error 0.121 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss nand2_1` |
| 388 | avens_s12__ss_025C_0v50.lib: nand2_2 cell_rise/cell_fall | 2 of 12 values outside: B->Y cell_rise at (3840.0, 18.9737): Liberty 1826 / bench 2062 = 0.886 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss nand2_2` |
| 389 | avens_s12__ss_025C_0v50.lib: nand2_2 rise/fall_transition | 2 of 12 values outside: B->Y rise_transition at (240.0, 3.1623): Liberty 121.6 / bench 108.6 = 1.12 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss nand2_2` |
| 390 | avens_s12__ss_025C_0v50.lib: nand2_2 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (240.0,): Liberty 0.2367 / bench 0.06926 = 3.42 (mean of 1 input edges (B=1: 0.0693); Liberty: the sum of the switching outputs' rise/fall_power; error 0.167 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss nand2_2` |
| 391 | avens_s12__ss_025C_0v50.lib: nor2_1 rise/fall_transition | 3 of 12 values outside: A->Y rise_transition at (3840.0, 18.9737): Liberty 1564 / bench 1404 = 1.11 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss nor2_1` |
| 392 | avens_s12__ss_025C_0v50.lib: oai21_1 rise/fall_transition | 1 of 18 values outside: A2->Y rise_transition at (3840.0, 18.9737): Liberty 1566 / bench 1408 = 1.11 (worst at A1=0 B1=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss oai21_1` |
| 393 | avens_s12__ss_025C_0v50.lib: oai21_1 internal_power | 3 of 18 values outside: B1 -> Y fall: internal energy at (240.0,): Liberty 0.2219 / bench 0.06427 = 3.45 (mean of 3 input edges (A1=0 A2=1: 0.133, A1=1 A2=0: 0.0295, A1=1 A2=1: 0.0303); Liberty: the sum of the switching outputs' rise/fall_power; error 0.158 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss oai21_1` |
| 394 | avens_s12__ss_025C_0v50.lib: tinv internal_power | 6 of 12 values outside: A -> Z fall: internal energy at (240.0,): Liberty 0.5105 / bench -0.004388 = -116 (mean of 1 input edges (EN=1: -0.00439); Liberty: the sum of the switching outputs' rise/fall_power; error 0.515 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss tinv` |
| 395 | avens_s12__ss_025C_0v50.lib: xnor2 cell_rise/cell_fall | 4 of 12 values outside: B->Y cell_rise at (240.0, 3.1623): Liberty 437.1 / bench 838.4 = 0.521 (worst at A=1; best 437 at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xnor2` |
| 396 | avens_s12__ss_025C_0v50.lib: xnor2 rise/fall_transition | 4 of 12 values outside: A->Y rise_transition at (7680.0, 30.0): Liberty 945.1 / bench 2979 = 0.317 (worst at B=0; best 942.1 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xnor2` |
| 397 | avens_s12__ss_025C_0v50.lib: xnor2 internal_power | 7 of 12 values outside: A -> Y fall: internal energy at (240.0,): Liberty 1.358 / bench 0.5564 = 2.44 (mean of 2 input edges (B=0: -0.0517, B=1: 1.16); Liberty: the sum of the switching outputs' rise/fall_power; error 0.802 against 0.556 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xnor2` |
| 398 | avens_s12__ss_025C_0v50.lib: xor2 cell_rise/cell_fall | 5 of 12 values outside: A->X cell_rise at (240.0, 3.1623): Liberty 432.8 / bench 645.5 = 0.671 (worst at B=0; best 429.5 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xor2` |
| 399 | avens_s12__ss_025C_0v50.lib: xor2 rise/fall_transition | 2 of 12 values outside: B->X rise_transition at (3840.0, 18.9737): Liberty 1530 / bench 1366 = 1.12 (worst at A=1; best 1108 at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xor2` |
| 400 | avens_s12__ss_025C_0v50.lib: xor2 internal_power | 5 of 12 values outside: B -> X fall: internal energy at (240.0,): Liberty 0.03019 / bench 0.5242 = 0.0576 (mean of 2 input edges (A=0: 1.09, A=1: -0.0375); Liberty: the sum of the switching outputs' rise/fall_power; error 0.494 against 0.524 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xor2` |
| 401 | avens_s12__ss_025C_0v50.lib: xor_3t cell_rise/cell_fall | 16 of 16 values outside: A->X cell_fall at (240.0, 3.1623): Liberty 459.8 / bench n/a (the output does not cross its thresholds at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xor_3t` |
| 402 | avens_s12__ss_025C_0v50.lib: xor_3t rise/fall_transition | 11 of 12 values outside: A->X fall_transition at (240.0, 3.1623): Liberty 687.3 / bench n/a (the output does not cross its thresholds at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xor_3t` |
| 403 | avens_s12__ss_025C_0v50.lib: xor_3t max_transition/max_capacitance | 2 of 4 values outside: A->X fall level: Liberty n/a / bench 0.1537 (ends at 0.1537 V, not within 5% of its rail, at point 2 B=0) | as the bench measures it | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xor_3t` |
| 404 | avens_s12__ss_025C_0v50.lib: xor_3t internal_power | 12 of 12 values outside: A -> X rise: internal energy at (240.0,): Liberty 1545 / bench -1.804 = -857 (mean of 2 input edges (B=0: -2.92, B=1: -0.683); Liberty: the sum of the switching outputs' rise/fall_power; error 1.55e+03 against 1.8 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xor_3t` |
| 405 | avens_s12__ss_025C_0v50.lib: xor_3t pin capacitance | 5 of 6 values outside: B fall_capacitance: Liberty 15.62 / bench 64.14 = 0.244 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xor_3t` |
| 406 | avens_s12__tt_025C_0v50.lib: aoi21_1 rise/fall_transition | 1 of 18 values outside: B1->Y fall_transition at (640.0, 18.9737): Liberty 226.1 / bench 201.3 = 1.12 (worst at A1=1 A2=0; best 198.8 at A1=0 A2=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt aoi21_1` |
| 407 | avens_s12__tt_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (40.0,): Liberty 0.233 / bench 0.1393 = 1.67 (mean of 1 input edges (A1=1 B1=0: 0.139); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0937 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt aoi21_1` |
| 408 | avens_s12__tt_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (40.0,): Liberty 4.938 / bench 1.599 = 3.09 (error 3.34 against 1.6 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt dfxtp_1` |
| 409 | avens_s12__tt_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (40.0,): Liberty 2.467 / bench 1.125 = 2.19 (error 1.34 against 1.13 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt dlxtp_1` |
| 410 | avens_s12__tt_025C_0v50.lib: dlxtp_1 leakage_power | 1 of 5 values outside: leakage_power when !D&!GATE: Liberty 8.374 / bench 6.353 = 1.32 (mean over 2 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt dlxtp_1` |
| 411 | avens_s12__tt_025C_0v50.lib: fa_mirror28 rise/fall_transition | 4 of 36 values outside: A->SUM rise_transition at (40.0, 3.1623): Liberty 61.85 / bench 72.77 = 0.85 (worst at B=1 CIN=1; best 61.49 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_mirror28` |
| 412 | avens_s12__tt_025C_0v50.lib: fa_mirror28 internal_power | 33 of 36 values outside: B -> SUM rise: internal energy at (40.0,): Liberty 3.158 / bench 0.1454 = 21.7 (mean of 2 input edges (A=0 CIN=0: 0.102, A=1 CIN=1: 0.189); Liberty: the sum of the switching outputs' rise/fall_power; error 3.01 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_mirror28` |
| 413 | avens_s12__tt_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 31 of 36 values outside: CIN->COUT cell_fall at (1280.0, 30.0): Liberty 364.3 / bench 988.8 = 0.368 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 414 | avens_s12__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 23 of 36 values outside: A->COUT fall_transition at (1280.0, 30.0): Liberty 457.8 / bench 1354 = 0.338 (worst at B=1 CIN=0; best 287.4 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 415 | avens_s12__tt_025C_0v50.lib: fa_tg20 internal_power | 36 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (40.0,): Liberty 9.309 / bench -0.1114 = -83.6 (mean of 2 input edges (A=0 CIN=1: -1.02, A=1 CIN=0: 0.797); Liberty: the sum of the switching outputs' rise/fall_power; error 9.42 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 416 | avens_s12__tt_025C_0v50.lib: fa_tg20 pin capacitance | 9 of 9 values outside: A fall_capacitance: Liberty 9.13 / bench 31.17 = 0.293 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 417 | avens_s12__tt_025C_0v50.lib: fa_tgh21 cell_rise/cell_fall | 23 of 36 values outside: CIN->COUT cell_fall at (1280.0, 30.0): Liberty 588.7 / bench 1152 = 0.511 (worst at A=1 B=0; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh21` |
| 418 | avens_s12__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 24 of 36 values outside: A->COUT fall_transition at (1280.0, 30.0): Liberty 291.4 / bench 960.8 = 0.303 (worst at B=1 CIN=0; best 292.4 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh21` |
| 419 | avens_s12__tt_025C_0v50.lib: fa_tgh21 internal_power | 30 of 36 values outside: CIN -> SUM fall: internal energy at (40.0,): Liberty 3.624 / bench 0.414 = 8.75 (mean of 2 input edges (A=0 B=0: 0.399, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 3.21 against 0.414 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh21` |
| 420 | avens_s12__tt_025C_0v50.lib: fa_tgh21 pin capacitance | 3 of 9 values outside: CIN fall_capacitance: Liberty 12.8 / bench 26.76 = 0.478 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh21` |
| 421 | avens_s12__tt_025C_0v50.lib: fa_tgh25 cell_rise/cell_fall | 20 of 36 values outside: CIN->COUT cell_fall at (1280.0, 30.0): Liberty 543.1 / bench 1182 = 0.46 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh25` |
| 422 | avens_s12__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 9 of 36 values outside: CIN->SUM fall_transition at (1280.0, 30.0): Liberty 621.6 / bench 1355 = 0.459 (worst at A=1 B=1; best 628.5 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh25` |
| 423 | avens_s12__tt_025C_0v50.lib: fa_tgh25 internal_power | 30 of 36 values outside: CIN -> SUM fall, COUT rise: internal energy at (40.0,): Liberty 8.315 / bench 0.3582 = 23.2 (mean of 2 input edges (A=0 B=1: 0.358, A=1 B=0: 0.358); Liberty: the sum of the switching outputs' rise/fall_power; error 7.96 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh25` |
| 424 | avens_s12__tt_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 9.409 / bench 24.76 = 0.38 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh25` |
| 425 | avens_s12__tt_025C_0v50.lib: ha cell_rise/cell_fall | 2 of 24 values outside: A->SUM cell_fall at (1280.0, 30.0): Liberty 861.8 / bench 1299 = 0.663 (worst at B=1; best 871.9 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt ha` |
| 426 | avens_s12__tt_025C_0v50.lib: ha rise/fall_transition | 3 of 24 values outside: A->SUM fall_transition at (1280.0, 30.0): Liberty 291.2 / bench 653 = 0.446 (worst at B=1; best 290.5 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt ha` |
| 427 | avens_s12__tt_025C_0v50.lib: ha internal_power | 16 of 24 values outside: B -> SUM rise: internal energy at (40.0,): Liberty 2.301 / bench 0.2501 = 9.2 (mean of 1 input edges (A=0: 0.25); Liberty: the sum of the switching outputs' rise/fall_power; error 2.05 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt ha` |
| 428 | avens_s12__tt_025C_0v50.lib: inv_1 rise/fall_transition | 2 of 6 values outside: A->Y rise_transition at (640.0, 18.9737): Liberty 313.6 / bench 277 = 1.13 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt inv_1` |
| 429 | avens_s12__tt_025C_0v50.lib: inv_2 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (640.0, 18.9737): Liberty 385.5 / bench 428.7 = 0.899 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt inv_2` |
| 430 | avens_s12__tt_025C_0v50.lib: inv_2 rise/fall_transition | 1 of 6 values outside: A->Y fall_transition at (640.0, 18.9737): Liberty 158.6 / bench 142.4 = 1.11 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt inv_2` |
| 431 | avens_s12__tt_025C_0v50.lib: inv_4 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (640.0, 18.9737): Liberty 304.5 / bench 345.3 = 0.882 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt inv_4` |
| 432 | avens_s12__tt_025C_0v50.lib: inv_4 rise/fall_transition | 1 of 6 values outside: A->Y rise_transition at (40.0, 3.1623): Liberty 22.19 / bench 19.99 = 1.11 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt inv_4` |
| 433 | avens_s12__tt_025C_0v50.lib: inv_8 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (640.0, 18.9737): Liberty 239.9 / bench 275.5 = 0.871 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt inv_8` |
| 434 | avens_s12__tt_025C_0v50.lib: inv_8 rise/fall_transition | 1 of 6 values outside: A->Y rise_transition at (40.0, 3.1623): Liberty 18.89 / bench 16.47 = 1.15 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt inv_8` |
| 435 | avens_s12__tt_025C_0v50.lib: inv_8 internal_power | 1 of 6 values outside: A -> Y fall: internal energy at (40.0,): Liberty -0.56 / bench -0.721 = 0.777 (mean of 1 input edges (-: -0.721); Liberty: the sum of the switching outputs' rise/fall_power; error 0.161 against 0.721 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt inv_8` |
| 436 | avens_s12__tt_025C_0v50.lib: mux2_1 cell_rise/cell_fall | 1 of 18 values outside: S->X cell_rise at (1280.0, 30.0): Liberty 944.7 / bench 1168 = 0.809 (worst at A0=0 A1=1; best 954.5 at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt mux2_1` |
| 437 | avens_s12__tt_025C_0v50.lib: mux2_1 internal_power | 5 of 18 values outside: S -> X rise: internal energy at (40.0,): Liberty 1.831 / bench 1.099 = 1.67 (mean of 2 input edges (A0=0 A1=1: 0.538, A0=1 A1=0: 1.66); Liberty: the sum of the switching outputs' rise/fall_power; error 0.731 against 1.1 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt mux2_1` |
| 438 | avens_s12__tt_025C_0v50.lib: nand2_1 rise/fall_transition | 2 of 12 values outside: B->Y rise_transition at (640.0, 18.9737): Liberty 326.2 / bench 284.1 = 1.15 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt nand2_1` |
| 439 | avens_s12__tt_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (40.0,): Liberty 0.138 / bench 0.01948 = 7.09 (mean of 1 input edges (B=1: 0.0195); Liberty: the sum of the switching outputs' rise/fall_power; error 0.119 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt nand2_1` |
| 440 | avens_s12__tt_025C_0v50.lib: nand2_2 rise/fall_transition | 1 of 12 values outside: B->Y fall_transition at (640.0, 18.9737): Liberty 263.7 / bench 239.4 = 1.1 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt nand2_2` |
| 441 | avens_s12__tt_025C_0v50.lib: nand2_2 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (40.0,): Liberty 0.2386 / bench 0.05439 = 4.39 (mean of 1 input edges (B=1: 0.0544); Liberty: the sum of the switching outputs' rise/fall_power; error 0.184 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt nand2_2` |
| 442 | avens_s12__tt_025C_0v50.lib: nor2_1 rise/fall_transition | 2 of 12 values outside: B->Y fall_transition at (640.0, 18.9737): Liberty 222 / bench 196.9 = 1.13 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt nor2_1` |
| 443 | avens_s12__tt_025C_0v50.lib: oai21_1 rise/fall_transition | 1 of 18 values outside: B1->Y rise_transition at (640.0, 18.9737): Liberty 335.7 / bench 293.5 = 1.14 (worst at A1=0 A2=1; best 285.8 at A1=1 A2=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt oai21_1` |
| 444 | avens_s12__tt_025C_0v50.lib: oai21_1 internal_power | 3 of 18 values outside: A2 -> Y fall: internal energy at (40.0,): Liberty 0.2691 / bench 0.1185 = 2.27 (mean of 1 input edges (A1=0 B1=1: 0.119); Liberty: the sum of the switching outputs' rise/fall_power; error 0.151 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt oai21_1` |
| 445 | avens_s12__tt_025C_0v50.lib: tinv internal_power | 4 of 12 values outside: A -> Z fall: internal energy at (40.0,): Liberty 0.3678 / bench -0.008451 = -43.5 (mean of 1 input edges (EN=1: -0.00845); Liberty: the sum of the switching outputs' rise/fall_power; error 0.376 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt tinv` |
| 446 | avens_s12__tt_025C_0v50.lib: xnor2 cell_rise/cell_fall | 6 of 12 values outside: B->Y cell_fall at (1280.0, 30.0): Liberty 1000 / bench 1361 = 0.735 (worst at A=0; best 1010 at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xnor2` |
| 447 | avens_s12__tt_025C_0v50.lib: xnor2 rise/fall_transition | 6 of 12 values outside: A->Y rise_transition at (1280.0, 30.0): Liberty 361.3 / bench 771.6 = 0.468 (worst at B=0; best 360.9 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xnor2` |
| 448 | avens_s12__tt_025C_0v50.lib: xnor2 internal_power | 8 of 12 values outside: B -> Y fall: internal energy at (40.0,): Liberty 1.312 / bench 0.541 = 2.42 (mean of 2 input edges (A=0: -0.00248, A=1: 1.08); Liberty: the sum of the switching outputs' rise/fall_power; error 0.771 against 0.541 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xnor2` |
| 449 | avens_s12__tt_025C_0v50.lib: xnor2 pin capacitance | 1 of 6 values outside: A rise_capacitance: Liberty 3.834 / bench 4.794 = 0.8 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xnor2` |
| 450 | avens_s12__tt_025C_0v50.lib: xor2 cell_rise/cell_fall | 3 of 12 values outside: A->X cell_fall at (1280.0, 30.0): Liberty 859.1 / bench 1294 = 0.664 (worst at B=1; best 869.2 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xor2` |
| 451 | avens_s12__tt_025C_0v50.lib: xor2 rise/fall_transition | 3 of 12 values outside: A->X fall_transition at (1280.0, 30.0): Liberty 289.2 / bench 649.1 = 0.446 (worst at B=1; best 288.6 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xor2` |
| 452 | avens_s12__tt_025C_0v50.lib: xor2 internal_power | 6 of 12 values outside: A -> X fall: internal energy at (40.0,): Liberty 1.085 / bench 0.5228 = 2.08 (mean of 2 input edges (B=0: 1.06, B=1: -0.0119); Liberty: the sum of the switching outputs' rise/fall_power; error 0.563 against 0.523 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xor2` |
| 453 | avens_s12__tt_025C_0v50.lib: xor_3t cell_rise/cell_fall | 19 of 20 values outside: A->X cell_fall at (1280.0, 30.0): Liberty 177.1 / bench n/a (the output does not cross its thresholds at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xor_3t` |
| 454 | avens_s12__tt_025C_0v50.lib: xor_3t rise/fall_transition | 10 of 12 values outside: A->X fall_transition at (1280.0, 30.0): Liberty 3582 / bench n/a (the output does not cross its thresholds at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xor_3t` |
| 455 | avens_s12__tt_025C_0v50.lib: xor_3t max_transition/max_capacitance | 4 of 6 values outside: A->X fall level: Liberty n/a / bench 0.1041 (ends at 0.1041 V, not within 5% of its rail, at point 2 B=0) | as the bench measures it | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xor_3t` |
| 456 | avens_s12__tt_025C_0v50.lib: xor_3t internal_power | 12 of 12 values outside: B -> X rise: internal energy at (40.0,): Liberty 519.6 / bench -1.718 = -302 (mean of 2 input edges (A=0: -2.89, A=1: -0.542); Liberty: the sum of the switching outputs' rise/fall_power; error 521 against 1.72 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xor_3t` |
| 457 | avens_s12__tt_025C_0v50.lib: xor_3t pin capacitance | 6 of 6 values outside: B rise_capacitance: Liberty 1044 / bench 14.39 = 72.5 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xor_3t` |
| 458 | avens_s8__ss_025C_0v50.lib: aoi21_1 rise/fall_transition | 3 of 18 values outside: A2->Y rise_transition at (3840.0, 18.9737): Liberty 1537 / bench 1379 = 1.11 (worst at A1=1 B1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss aoi21_1` |
| 459 | avens_s8__ss_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (240.0,): Liberty 0.2868 / bench 0.1704 = 1.68 (mean of 1 input edges (A1=1 B1=0: 0.17); Liberty: the sum of the switching outputs' rise/fall_power; error 0.116 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss aoi21_1` |
| 460 | avens_s8__ss_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (240.0,): Liberty 4.626 / bench 1.562 = 2.96 (error 3.06 against 1.56 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss dfxtp_1` |
| 461 | avens_s8__ss_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (240.0,): Liberty 2.279 / bench 1.024 = 2.23 (error 1.26 against 1.02 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss dlxtp_1` |
| 462 | avens_s8__ss_025C_0v50.lib: dlxtp_1 setup/hold | 1 of 16 values outside: D hold fall_constraint at (30.0, 30.0): Liberty -141.5 / bench n/a (passes at every offset down to -247 (step 106)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss dlxtp_1` |
| 463 | avens_s8__ss_025C_0v50.lib: dlxtp_1 leakage_power | 1 of 5 values outside: leakage_power when !D&!GATE: Liberty 1.186 / bench 0.8969 = 1.32 (mean over 2 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss dlxtp_1` |
| 464 | avens_s8__ss_025C_0v50.lib: fa_mirror28 cell_rise/cell_fall | 8 of 36 values outside: CIN->SUM cell_rise at (7680.0, 30.0): Liberty 4630 / bench 6632 = 0.698 (worst at A=1 B=1; best 4485 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_mirror28` |
| 465 | avens_s8__ss_025C_0v50.lib: fa_mirror28 rise/fall_transition | 4 of 36 values outside: A->SUM rise_transition at (240.0, 3.1623): Liberty 227.5 / bench 324.8 = 0.7 (worst at B=1 CIN=1; best 229.3 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_mirror28` |
| 466 | avens_s8__ss_025C_0v50.lib: fa_mirror28 internal_power | 34 of 36 values outside: B -> SUM rise: internal energy at (240.0,): Liberty 3.047 / bench 0.1222 = 24.9 (mean of 2 input edges (A=0 CIN=0: 0.0741, A=1 CIN=1: 0.17); Liberty: the sum of the switching outputs' rise/fall_power; error 2.92 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_mirror28` |
| 467 | avens_s8__ss_025C_0v50.lib: fa_ptl8r cell_rise/cell_fall | 15 of 36 values outside: CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3221 / bench 7166 = 0.449 (worst at A=1 B=0; best 7154 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_ptl8r` |
| 468 | avens_s8__ss_025C_0v50.lib: fa_ptl8r rise/fall_transition | 8 of 36 values outside: B->COUT fall_transition at (3840.0, 18.9737): Liberty 3997 / bench 3067 = 1.3 (worst at A=0 CIN=1; best 709 at A=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_ptl8r` |
| 469 | avens_s8__ss_025C_0v50.lib: fa_ptl8r internal_power | 35 of 36 values outside: B -> SUM rise: internal energy at (240.0,): Liberty 1668 / bench -1.35 = -1.24e+03 (mean of 2 input edges (A=0 CIN=0: -3.75, A=1 CIN=1: 1.05); Liberty: the sum of the switching outputs' rise/fall_power; error 1.67e+03 against 1.35 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_ptl8r` |
| 470 | avens_s8__ss_025C_0v50.lib: fa_ptl8r pin capacitance | 7 of 9 values outside: B rise_capacitance: Liberty 3343 / bench 30.96 = 108 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_ptl8r` |
| 471 | avens_s8__ss_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 28 of 36 values outside: A->SUM cell_fall at (7680.0, 30.0): Liberty 2986 / bench 8884 = 0.336 (worst at B=0 CIN=1; best 5738 at B=0 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tg20` |
| 472 | avens_s8__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 22 of 36 values outside: CIN->COUT fall_transition at (240.0, 3.1623): Liberty 592.7 / bench 354.1 = 1.67 (worst at A=1 B=0; best 351.4 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tg20` |
| 473 | avens_s8__ss_025C_0v50.lib: fa_tg20 internal_power | 36 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 8.799 / bench -0.1267 = -69.4 (mean of 2 input edges (A=0 CIN=1: -1.01, A=1 CIN=0: 0.758); Liberty: the sum of the switching outputs' rise/fall_power; error 8.93 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tg20` |
| 474 | avens_s8__ss_025C_0v50.lib: fa_tg20 pin capacitance | 9 of 9 values outside: A fall_capacitance: Liberty 8.26 / bench 30.33 = 0.272 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tg20` |
| 475 | avens_s8__ss_025C_0v50.lib: fa_tgh21 cell_rise/cell_fall | 19 of 36 values outside: CIN->COUT cell_fall at (7680.0, 30.0): Liberty 2837 / bench 6732 = 0.421 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh21` |
| 476 | avens_s8__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 22 of 36 values outside: CIN->COUT fall_transition at (7680.0, 30.0): Liberty 3857 / bench 1.226e+04 = 0.315 (worst at A=1 B=0; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh21` |
| 477 | avens_s8__ss_025C_0v50.lib: fa_tgh21 internal_power | 36 of 36 values outside: CIN -> SUM fall: internal energy at (240.0,): Liberty 3.394 / bench 0.4171 = 8.14 (mean of 2 input edges (A=0 B=0: 0.404, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 2.98 against 0.417 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh21` |
| 478 | avens_s8__ss_025C_0v50.lib: fa_tgh21 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 12.32 / bench 26.28 = 0.469 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh21` |
| 479 | avens_s8__ss_025C_0v50.lib: fa_tgh25 cell_rise/cell_fall | 15 of 36 values outside: CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3006 / bench 6857 = 0.438 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 480 | avens_s8__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 11 of 36 values outside: B->SUM fall_transition at (240.0, 3.1623): Liberty 633.3 / bench 1675 = 0.378 (worst at A=1 CIN=0; best 632.6 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 481 | avens_s8__ss_025C_0v50.lib: fa_tgh25 internal_power | 36 of 36 values outside: CIN -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 7.643 / bench 0.3436 = 22.2 (mean of 2 input edges (A=0 B=1: 0.344, A=1 B=0: 0.344); Liberty: the sum of the switching outputs' rise/fall_power; error 7.3 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 482 | avens_s8__ss_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 8.418 / bench 24.17 = 0.348 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 483 | avens_s8__ss_025C_0v50.lib: ha cell_rise/cell_fall | 5 of 24 values outside: A->SUM cell_rise at (240.0, 3.1623): Liberty 431 / bench 631 = 0.683 (worst at B=0; best 427.8 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss ha` |
| 484 | avens_s8__ss_025C_0v50.lib: ha rise/fall_transition | 2 of 24 values outside: B->SUM rise_transition at (3840.0, 18.9737): Liberty 1528 / bench 1364 = 1.12 (worst at A=1; best 1105 at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss ha` |
| 485 | avens_s8__ss_025C_0v50.lib: ha internal_power | 23 of 24 values outside: B -> SUM rise: internal energy at (240.0,): Liberty 2.074 / bench 0.1944 = 10.7 (mean of 1 input edges (A=0: 0.194); Liberty: the sum of the switching outputs' rise/fall_power; error 1.88 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss ha` |
| 486 | avens_s8__ss_025C_0v50.lib: inv_1 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 2198 / bench 2446 = 0.899 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss inv_1` |
| 487 | avens_s8__ss_025C_0v50.lib: inv_1 rise/fall_transition | 2 of 6 values outside: A->Y fall_transition at (3840.0, 18.9737): Liberty 1349 / bench 1209 = 1.12 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss inv_1` |
| 488 | avens_s8__ss_025C_0v50.lib: inv_2 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 1670 / bench 1909 = 0.875 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss inv_2` |
| 489 | avens_s8__ss_025C_0v50.lib: inv_2 rise/fall_transition | 2 of 6 values outside: A->Y rise_transition at (240.0, 3.1623): Liberty 95.84 / bench 84.23 = 1.14 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss inv_2` |
| 490 | avens_s8__ss_025C_0v50.lib: inv_4 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 1237 / bench 1454 = 0.851 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss inv_4` |
| 491 | avens_s8__ss_025C_0v50.lib: inv_4 rise/fall_transition | 1 of 6 values outside: A->Y rise_transition at (240.0, 3.1623): Liberty 82.24 / bench 73.58 = 1.12 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss inv_4` |
| 492 | avens_s8__ss_025C_0v50.lib: inv_8 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (3840.0, 18.9737): Liberty 886.3 / bench 1072 = 0.827 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss inv_8` |
| 493 | avens_s8__ss_025C_0v50.lib: inv_8 internal_power | 1 of 6 values outside: A -> Y fall: internal energy at (240.0,): Liberty -0.4683 / bench -0.6071 = 0.771 (mean of 1 input edges (-: -0.607); Liberty: the sum of the switching outputs' rise/fall_power; error 0.139 against 0.607 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss inv_8` |
| 494 | avens_s8__ss_025C_0v50.lib: maj3 rise/fall_transition | 1 of 18 values outside: C->X rise_transition at (240.0, 3.1623): Liberty 219.1 / bench 264.1 = 0.83 (worst at A=0 B=1; best 224.4 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss maj3` |
| 495 | avens_s8__ss_025C_0v50.lib: maj3 internal_power | 3 of 18 values outside: A -> X rise: internal energy at (240.0,): Liberty 0.4984 / bench 0.3824 = 1.3 (mean of 2 input edges (B=0 C=1: 0.351, B=1 C=0: 0.414); Liberty: the sum of the switching outputs' rise/fall_power; error 0.116 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss maj3` |
| 496 | avens_s8__ss_025C_0v50.lib: mux2_1 cell_rise/cell_fall | 2 of 18 values outside: S->X cell_rise at (7680.0, 30.0): Liberty 3827 / bench 6479 = 0.591 (worst at A0=0 A1=1; best 3887 at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss mux2_1` |
| 497 | avens_s8__ss_025C_0v50.lib: mux2_1 rise/fall_transition | 1 of 18 values outside: A0->X rise_transition at (240.0, 3.1623): Liberty 264.9 / bench 313.5 = 0.845 (worst at A1=1 S=0; best 267.1 at A1=0 S=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss mux2_1` |
| 498 | avens_s8__ss_025C_0v50.lib: mux2_1 internal_power | 3 of 18 values outside: S -> X rise: internal energy at (240.0,): Liberty 1.768 / bench 1.048 = 1.69 (mean of 2 input edges (A0=0 A1=1: 0.5, A0=1 A1=0: 1.6); Liberty: the sum of the switching outputs' rise/fall_power; error 0.72 against 1.05 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss mux2_1` |
| 499 | avens_s8__ss_025C_0v50.lib: nand2_1 cell_rise/cell_fall | 1 of 12 values outside: B->Y cell_rise at (3840.0, 18.9737): Liberty 2286 / bench 2540 = 0.9 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss nand2_1` |
| 500 | avens_s8__ss_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (240.0,): Liberty 0.1631 / bench 0.03062 = 5.33 (mean of 1 input edges (B=1: 0.0306); Liberty: the sum of the switching outputs' rise/fall_power; error 0.132 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss nand2_1` |
| 501 | avens_s8__ss_025C_0v50.lib: nand2_2 cell_rise/cell_fall | 2 of 12 values outside: B->Y cell_rise at (3840.0, 18.9737): Liberty 1811 / bench 2047 = 0.884 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss nand2_2` |
| 502 | avens_s8__ss_025C_0v50.lib: nand2_2 rise/fall_transition | 2 of 12 values outside: B->Y rise_transition at (240.0, 3.1623): Liberty 118.5 / bench 105.4 = 1.12 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss nand2_2` |
| 503 | avens_s8__ss_025C_0v50.lib: nand2_2 internal_power | 2 of 12 values outside: A -> Y fall: internal energy at (240.0,): Liberty 0.2688 / bench 0.08067 = 3.33 (mean of 1 input edges (B=1: 0.0807); Liberty: the sum of the switching outputs' rise/fall_power; error 0.188 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss nand2_2` |
| 504 | avens_s8__ss_025C_0v50.lib: nor2_1 rise/fall_transition | 3 of 12 values outside: B->Y fall_transition at (3840.0, 18.9737): Liberty 1359 / bench 1217 = 1.12 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss nor2_1` |
| 505 | avens_s8__ss_025C_0v50.lib: oai21_1 rise/fall_transition | 1 of 18 values outside: A2->Y rise_transition at (3840.0, 18.9737): Liberty 1560 / bench 1403 = 1.11 (worst at A1=0 B1=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss oai21_1` |
| 506 | avens_s8__ss_025C_0v50.lib: oai21_1 internal_power | 3 of 18 values outside: B1 -> Y fall: internal energy at (240.0,): Liberty 0.2171 / bench 0.06169 = 3.52 (mean of 3 input edges (A1=0 A2=1: 0.13, A1=1 A2=0: 0.027, A1=1 A2=1: 0.0278); Liberty: the sum of the switching outputs' rise/fall_power; error 0.155 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss oai21_1` |
| 507 | avens_s8__ss_025C_0v50.lib: tinv internal_power | 6 of 12 values outside: A -> Z fall: internal energy at (240.0,): Liberty 0.5072 / bench -0.006003 = -84.5 (mean of 1 input edges (EN=1: -0.006); Liberty: the sum of the switching outputs' rise/fall_power; error 0.513 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss tinv` |
| 508 | avens_s8__ss_025C_0v50.lib: xnor2 cell_rise/cell_fall | 4 of 12 values outside: B->Y cell_rise at (240.0, 3.1623): Liberty 431.8 / bench 797.4 = 0.542 (worst at A=1; best 431.7 at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xnor2` |
| 509 | avens_s8__ss_025C_0v50.lib: xnor2 rise/fall_transition | 4 of 12 values outside: A->Y rise_transition at (7680.0, 30.0): Liberty 947.4 / bench 2983 = 0.318 (worst at B=0; best 938.3 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xnor2` |
| 510 | avens_s8__ss_025C_0v50.lib: xnor2 internal_power | 6 of 12 values outside: A -> Y fall: internal energy at (240.0,): Liberty 1.264 / bench 0.5276 = 2.4 (mean of 2 input edges (B=0: -0.0525, B=1: 1.11); Liberty: the sum of the switching outputs' rise/fall_power; error 0.737 against 0.528 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xnor2` |
| 511 | avens_s8__ss_025C_0v50.lib: xor2 cell_rise/cell_fall | 5 of 12 values outside: A->X cell_rise at (240.0, 3.1623): Liberty 422 / bench 622.3 = 0.678 (worst at B=0; best 419 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xor2` |
| 512 | avens_s8__ss_025C_0v50.lib: xor2 rise/fall_transition | 2 of 12 values outside: B->X rise_transition at (3840.0, 18.9737): Liberty 1527 / bench 1365 = 1.12 (worst at A=1; best 1097 at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xor2` |
| 513 | avens_s8__ss_025C_0v50.lib: xor2 internal_power | 4 of 12 values outside: B -> X fall: internal energy at (240.0,): Liberty 0.06806 / bench 0.4932 = 0.138 (mean of 2 input edges (A=0: 1.03, A=1: -0.04); Liberty: the sum of the switching outputs' rise/fall_power; error 0.425 against 0.493 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xor2` |
| 514 | avens_s8__ss_025C_0v50.lib: xor_3t cell_rise/cell_fall | 16 of 16 values outside: A->X cell_fall at (240.0, 3.1623): Liberty 482.9 / bench n/a (the output does not cross its thresholds at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xor_3t` |
| 515 | avens_s8__ss_025C_0v50.lib: xor_3t rise/fall_transition | 11 of 12 values outside: A->X fall_transition at (240.0, 3.1623): Liberty 713 / bench n/a (the output does not cross its thresholds at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xor_3t` |
| 516 | avens_s8__ss_025C_0v50.lib: xor_3t max_transition/max_capacitance | 2 of 4 values outside: A->X fall level: Liberty n/a / bench 0.1538 (ends at 0.1538 V, not within 5% of its rail, at point 2 B=0) | as the bench measures it | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xor_3t` |
| 517 | avens_s8__ss_025C_0v50.lib: xor_3t internal_power | 12 of 12 values outside: A -> X rise: internal energy at (240.0,): Liberty 1546 / bench -1.803 = -857 (mean of 2 input edges (B=0: -2.94, B=1: -0.671); Liberty: the sum of the switching outputs' rise/fall_power; error 1.55e+03 against 1.8 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xor_3t` |
| 518 | avens_s8__ss_025C_0v50.lib: xor_3t pin capacitance | 5 of 6 values outside: B fall_capacitance: Liberty 14.85 / bench 63.17 = 0.235 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xor_3t` |
| 519 | avens_s8__tt_025C_0v50.lib: aoi21_1 rise/fall_transition | 1 of 18 values outside: B1->Y fall_transition at (640.0, 18.9737): Liberty 225.4 / bench 200.4 = 1.12 (worst at A1=1 A2=0; best 198.2 at A1=0 A2=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt aoi21_1` |
| 520 | avens_s8__tt_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (40.0,): Liberty 0.262 / bench 0.1464 = 1.79 (mean of 1 input edges (A1=1 B1=0: 0.146); Liberty: the sum of the switching outputs' rise/fall_power; error 0.116 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt aoi21_1` |
| 521 | avens_s8__tt_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (40.0,): Liberty 4.708 / bench 1.572 = 2.99 (error 3.14 against 1.57 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt dfxtp_1` |
| 522 | avens_s8__tt_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (40.0,): Liberty 2.291 / bench 1.015 = 2.26 (error 1.28 against 1.02 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt dlxtp_1` |
| 523 | avens_s8__tt_025C_0v50.lib: dlxtp_1 leakage_power | 1 of 5 values outside: leakage_power when !D&!GATE: Liberty 4.407 / bench 6.353 = 0.694 (mean over 2 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt dlxtp_1` |
| 524 | avens_s8__tt_025C_0v50.lib: fa_mirror28 rise/fall_transition | 4 of 36 values outside: A->SUM rise_transition at (40.0, 3.1623): Liberty 60.27 / bench 70.98 = 0.849 (worst at B=1 CIN=1; best 59.79 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_mirror28` |
| 525 | avens_s8__tt_025C_0v50.lib: fa_mirror28 internal_power | 34 of 36 values outside: B -> SUM rise: internal energy at (40.0,): Liberty 3.054 / bench 0.09649 = 31.6 (mean of 2 input edges (A=0 CIN=0: 0.0514, A=1 CIN=1: 0.142); Liberty: the sum of the switching outputs' rise/fall_power; error 2.96 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_mirror28` |
| 526 | avens_s8__tt_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 31 of 36 values outside: CIN->COUT cell_fall at (1280.0, 30.0): Liberty 365.6 / bench 988.4 = 0.37 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tg20` |
| 527 | avens_s8__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 23 of 36 values outside: A->COUT fall_transition at (1280.0, 30.0): Liberty 457 / bench 1344 = 0.34 (worst at B=1 CIN=0; best 288.5 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tg20` |
| 528 | avens_s8__tt_025C_0v50.lib: fa_tg20 internal_power | 36 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (40.0,): Liberty 8.786 / bench -0.1488 = -59.1 (mean of 2 input edges (A=0 CIN=1: -1.03, A=1 CIN=0: 0.729); Liberty: the sum of the switching outputs' rise/fall_power; error 8.93 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tg20` |
| 529 | avens_s8__tt_025C_0v50.lib: fa_tg20 pin capacitance | 9 of 9 values outside: A fall_capacitance: Liberty 8.313 / bench 30.27 = 0.275 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tg20` |
| 530 | avens_s8__tt_025C_0v50.lib: fa_tgh21 cell_rise/cell_fall | 21 of 36 values outside: CIN->COUT cell_fall at (1280.0, 30.0): Liberty 586.5 / bench 1152 = 0.509 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh21` |
| 531 | avens_s8__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 24 of 36 values outside: A->COUT fall_transition at (1280.0, 30.0): Liberty 289.4 / bench 956.3 = 0.303 (worst at B=1 CIN=0; best 290.7 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh21` |
| 532 | avens_s8__tt_025C_0v50.lib: fa_tgh21 internal_power | 31 of 36 values outside: CIN -> SUM fall: internal energy at (40.0,): Liberty 3.403 / bench 0.4165 = 8.17 (mean of 2 input edges (A=0 B=0: 0.404, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 2.99 against 0.417 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh21` |
| 533 | avens_s8__tt_025C_0v50.lib: fa_tgh21 pin capacitance | 3 of 9 values outside: CIN fall_capacitance: Liberty 12.27 / bench 26.23 = 0.468 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh21` |
| 534 | avens_s8__tt_025C_0v50.lib: fa_tgh25 cell_rise/cell_fall | 19 of 36 values outside: CIN->COUT cell_fall at (1280.0, 30.0): Liberty 521.7 / bench 1154 = 0.452 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |
| 535 | avens_s8__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 9 of 36 values outside: CIN->SUM fall_transition at (1280.0, 30.0): Liberty 615.6 / bench 1355 = 0.454 (worst at A=1 B=1; best 624 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |
| 536 | avens_s8__tt_025C_0v50.lib: fa_tgh25 internal_power | 30 of 36 values outside: CIN -> SUM fall: internal energy at (40.0,): Liberty 4.462 / bench 0.4353 = 10.3 (mean of 2 input edges (A=0 B=0: 0.436, A=1 B=1: 0.435); Liberty: the sum of the switching outputs' rise/fall_power; error 4.03 against 0.435 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |
| 537 | avens_s8__tt_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 8.435 / bench 24.06 = 0.351 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |
| 538 | avens_s8__tt_025C_0v50.lib: ha cell_rise/cell_fall | 2 of 24 values outside: A->SUM cell_fall at (1280.0, 30.0): Liberty 841.3 / bench 1294 = 0.65 (worst at B=1; best 851.7 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt ha` |
| 539 | avens_s8__tt_025C_0v50.lib: ha rise/fall_transition | 3 of 24 values outside: A->SUM fall_transition at (1280.0, 30.0): Liberty 289.1 / bench 647.7 = 0.446 (worst at B=1; best 288.6 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt ha` |
| 540 | avens_s8__tt_025C_0v50.lib: ha internal_power | 16 of 24 values outside: B -> SUM rise: internal energy at (40.0,): Liberty 2.075 / bench 0.1801 = 11.5 (mean of 1 input edges (A=0: 0.18); Liberty: the sum of the switching outputs' rise/fall_power; error 1.9 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt ha` |
| 541 | avens_s8__tt_025C_0v50.lib: inv_1 rise/fall_transition | 2 of 6 values outside: A->Y rise_transition at (640.0, 18.9737): Liberty 312.8 / bench 276.3 = 1.13 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt inv_1` |
| 542 | avens_s8__tt_025C_0v50.lib: inv_2 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (640.0, 18.9737): Liberty 382.8 / bench 426.4 = 0.898 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt inv_2` |
| 543 | avens_s8__tt_025C_0v50.lib: inv_2 rise/fall_transition | 1 of 6 values outside: A->Y fall_transition at (640.0, 18.9737): Liberty 158.4 / bench 143.7 = 1.1 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt inv_2` |
| 544 | avens_s8__tt_025C_0v50.lib: inv_4 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (640.0, 18.9737): Liberty 300.1 / bench 341 = 0.88 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt inv_4` |
| 545 | avens_s8__tt_025C_0v50.lib: inv_4 rise/fall_transition | 1 of 6 values outside: A->Y rise_transition at (40.0, 3.1623): Liberty 21.43 / bench 18.97 = 1.13 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt inv_4` |
| 546 | avens_s8__tt_025C_0v50.lib: inv_8 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (640.0, 18.9737): Liberty 233.2 / bench 269 = 0.867 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt inv_8` |
| 547 | avens_s8__tt_025C_0v50.lib: inv_8 rise/fall_transition | 1 of 6 values outside: A->Y rise_transition at (40.0, 3.1623): Liberty 18.27 / bench 15.77 = 1.16 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt inv_8` |
| 548 | avens_s8__tt_025C_0v50.lib: inv_8 internal_power | 1 of 6 values outside: A -> Y fall: internal energy at (40.0,): Liberty -0.5085 / bench -0.6632 = 0.767 (mean of 1 input edges (-: -0.663); Liberty: the sum of the switching outputs' rise/fall_power; error 0.155 against 0.663 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt inv_8` |
| 549 | avens_s8__tt_025C_0v50.lib: maj3 internal_power | 2 of 18 values outside: A -> X rise: internal energy at (40.0,): Liberty 0.4718 / bench 0.3623 = 1.3 (mean of 2 input edges (B=0 C=1: 0.333, B=1 C=0: 0.391); Liberty: the sum of the switching outputs' rise/fall_power; error 0.11 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt maj3` |
| 550 | avens_s8__tt_025C_0v50.lib: mux2_1 cell_rise/cell_fall | 1 of 18 values outside: S->X cell_rise at (1280.0, 30.0): Liberty 934.6 / bench 1169 = 0.799 (worst at A0=0 A1=1; best 944.5 at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt mux2_1` |
| 551 | avens_s8__tt_025C_0v50.lib: mux2_1 internal_power | 5 of 18 values outside: S -> X rise: internal energy at (40.0,): Liberty 1.763 / bench 1.047 = 1.68 (mean of 2 input edges (A0=0 A1=1: 0.495, A0=1 A1=0: 1.6); Liberty: the sum of the switching outputs' rise/fall_power; error 0.717 against 1.05 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt mux2_1` |
| 552 | avens_s8__tt_025C_0v50.lib: nand2_1 rise/fall_transition | 2 of 12 values outside: B->Y rise_transition at (640.0, 18.9737): Liberty 325.1 / bench 282.8 = 1.15 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt nand2_1` |
| 553 | avens_s8__tt_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (40.0,): Liberty 0.1518 / bench 0.02197 = 6.91 (mean of 1 input edges (B=1: 0.022); Liberty: the sum of the switching outputs' rise/fall_power; error 0.13 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt nand2_1` |
| 554 | avens_s8__tt_025C_0v50.lib: nand2_2 rise/fall_transition | 1 of 12 values outside: B->Y fall_transition at (640.0, 18.9737): Liberty 261.3 / bench 237 = 1.1 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt nand2_2` |
| 555 | avens_s8__tt_025C_0v50.lib: nand2_2 internal_power | 2 of 12 values outside: A -> Y fall: internal energy at (40.0,): Liberty 0.2694 / bench 0.0642 = 4.2 (mean of 1 input edges (B=1: 0.0642); Liberty: the sum of the switching outputs' rise/fall_power; error 0.205 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt nand2_2` |
| 556 | avens_s8__tt_025C_0v50.lib: nor2_1 rise/fall_transition | 2 of 12 values outside: B->Y fall_transition at (640.0, 18.9737): Liberty 220.9 / bench 196 = 1.13 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt nor2_1` |
| 557 | avens_s8__tt_025C_0v50.lib: oai21_1 rise/fall_transition | 1 of 18 values outside: B1->Y rise_transition at (640.0, 18.9737): Liberty 334.6 / bench 292.6 = 1.14 (worst at A1=0 A2=1; best 284.9 at A1=1 A2=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt oai21_1` |
| 558 | avens_s8__tt_025C_0v50.lib: oai21_1 internal_power | 3 of 18 values outside: A2 -> Y fall: internal energy at (40.0,): Liberty 0.2673 / bench 0.1196 = 2.24 (mean of 1 input edges (A1=0 B1=1: 0.12); Liberty: the sum of the switching outputs' rise/fall_power; error 0.148 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt oai21_1` |
| 559 | avens_s8__tt_025C_0v50.lib: tinv internal_power | 4 of 12 values outside: A -> Z fall: internal energy at (40.0,): Liberty 0.3643 / bench -0.01029 = -35.4 (mean of 1 input edges (EN=1: -0.0103); Liberty: the sum of the switching outputs' rise/fall_power; error 0.375 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt tinv` |
| 560 | avens_s8__tt_025C_0v50.lib: xnor2 cell_rise/cell_fall | 6 of 12 values outside: B->Y cell_fall at (1280.0, 30.0): Liberty 978.3 / bench 1358 = 0.72 (worst at A=0; best 987.8 at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt xnor2` |
| 561 | avens_s8__tt_025C_0v50.lib: xnor2 rise/fall_transition | 6 of 12 values outside: A->Y rise_transition at (1280.0, 30.0): Liberty 359.8 / bench 769.7 = 0.467 (worst at B=0; best 359.6 at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt xnor2` |
| 562 | avens_s8__tt_025C_0v50.lib: xnor2 internal_power | 6 of 12 values outside: B -> Y fall: internal energy at (40.0,): Liberty 1.229 / bench 0.516 = 2.38 (mean of 2 input edges (A=0: -0.0172, A=1: 1.05); Liberty: the sum of the switching outputs' rise/fall_power; error 0.713 against 0.516 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt xnor2` |
| 563 | avens_s8__tt_025C_0v50.lib: xnor2 pin capacitance | 1 of 6 values outside: A rise_capacitance: Liberty 3.231 / bench 4.074 = 0.793 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt xnor2` |
| 564 | avens_s8__tt_025C_0v50.lib: xor2 cell_rise/cell_fall | 3 of 12 values outside: A->X cell_fall at (1280.0, 30.0): Liberty 839.4 / bench 1290 = 0.65 (worst at B=1; best 849.9 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt xor2` |
| 565 | avens_s8__tt_025C_0v50.lib: xor2 rise/fall_transition | 3 of 12 values outside: A->X fall_transition at (1280.0, 30.0): Liberty 287.5 / bench 643.8 = 0.447 (worst at B=1; best 287 at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt xor2` |
| 566 | avens_s8__tt_025C_0v50.lib: xor2 internal_power | 5 of 12 values outside: A -> X fall: internal energy at (40.0,): Liberty 1.039 / bench 0.4979 = 2.09 (mean of 2 input edges (B=0: 1.01, B=1: -0.0153); Liberty: the sum of the switching outputs' rise/fall_power; error 0.541 against 0.498 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt xor2` |

## Area over the goal (SPEC 4.4)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 567 | avens_s8__fa_tgh25 | 1.25x fa_1 (25.02 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |
| 568 | avens_s8__fa_tg20 | 1.50x fa_1 (30.03 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |
| 569 | avens_s8__aoi21_1 | 1.25x a21oi_1 (6.26 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |

## Failing stacks (SPEC 7, issue 14)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 570 | avens_s8__rca4_fa_tgh21 | tt: carry delay 1.454 us (CIN0f->COUT3f) is 1.427x OpenSTA's 1.019 us, outside 0.75-1.33; ss: carry delay 7.528 us (CIN0f->COUT3f) is 1.339x OpenSTA's 5.623 us, outside 0.75-1.33 | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s8` |
| 571 | avens_s10__rca4_fa_tgh21 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s10` |
| 572 | avens_s12__rca4_fa_tgh21 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s12` |
| 573 | avens_s8__rca4_fa_tg20 | tt: carry delay 1.498 us (CIN0r->COUT3r) is 1.500x OpenSTA's 998.84 ns, outside 0.75-1.33; ss: carry delay 6.055 us (CIN0f->COUT3f) is 1.747x OpenSTA's 3.465 us, outside 0.75-1.33 | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tg20 avens_s8` |
| 574 | avens_s10__rca4_fa_tg20 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tg20 avens_s10` |
| 575 | avens_s12__rca4_fa_tg20 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tg20 avens_s12` |
| 576 | avens_s8__csa4_fa_tg20 | ss: carry delay 401.84 ns (CIN2r->COUT2r) is 0.723x OpenSTA's 555.60 ns, outside 0.75-1.33 | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_tg20 avens_s8` |
| 577 | avens_s10__csa4_fa_tg20 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_tg20 avens_s10` |
| 578 | avens_s12__csa4_fa_tg20 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_tg20 avens_s12` |
| 579 | avens_s8__rca4_fa_ptl8r | tt: 14 vector checks fail, first vector 1 011010101: COUT3=0.000 V, model 1; vector 4 101010101: COUT3=0.000 V, model 1; tt: OpenSTA on avens_s8__rca4_fa_ptl8r (tt): no path CIN0 -> COUT3 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 438.6 ns, interpolated 492 ns (12.2% > 10%, SPEC 6)) | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s8` |
| 580 | avens_s10__rca4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s10` |
| 581 | avens_s12__rca4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s12` |
| 582 | avens_s8__csa4_fa_ptl8r | tt: OpenSTA on avens_s8__csa4_fa_ptl8r (tt): no path CIN0 -> COUT0 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 438.6 ns, interpolated 492 ns (12.2% > 10%, SPEC 6)) | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s8` |
| 583 | avens_s10__csa4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s10` |
| 584 | avens_s12__csa4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s12` |

## Cells, corners and views the spec asks for that are not there

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 585 | cell buf_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_2 avens_s8` |
| 586 | cell buf_4 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_4 avens_s8` |
| 587 | cell buf_8 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_8 avens_s8` |
| 588 | cell clkbuf_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkbuf_2 avens_s8` |
| 589 | cell clkbuf_4 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkbuf_4 avens_s8` |
| 590 | cell clkinv_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkinv_1 avens_s8` |
| 591 | cell clkinv_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkinv_2 avens_s8` |
| 592 | cell nand3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify nand3_1 avens_s8` |
| 593 | cell nor3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify nor3_1 avens_s8` |
| 594 | cell and2_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify and2_1 avens_s8` |
| 595 | cell or2_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify or2_1 avens_s8` |
| 596 | cell a21o_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify a21o_1 avens_s8` |
| 597 | cell o21a_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify o21a_1 avens_s8` |
| 598 | cell a22oi_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify a22oi_1 avens_s8` |
| 599 | cell o22ai_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify o22ai_1 avens_s8` |
| 600 | cell mux2i_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify mux2i_1 avens_s8` |
| 601 | cell conb_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify conb_1 avens_s8` |
| 602 | cell dfrtp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dfrtp_1 avens_s8` |
| 603 | cell edfxtp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify edfxtp_1 avens_s8` |
| 604 | cell dlclkp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dlclkp_1 avens_s8` |
| 605 | cell dlygate4sd3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dlygate4sd3_1 avens_s8` |
| 606 | libs/avens_s8/lib/avens_s8__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 607 | libs/avens_s8/lib/avens_s8__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 608 | libs/avens_s8/lib/avens_s8__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 609 | libs/avens_s8/lib/avens_s8__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 610 | libs/avens_s8/lib/avens_s8__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 611 | libs/avens_s8/lib/avens_s8__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 612 | libs/avens_s8/lib/avens_s8__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 613 | libs/avens_s10/lib/avens_s10__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 614 | libs/avens_s10/lib/avens_s10__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 615 | libs/avens_s10/lib/avens_s10__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 616 | libs/avens_s10/lib/avens_s10__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 617 | libs/avens_s10/lib/avens_s10__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 618 | libs/avens_s10/lib/avens_s10__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 619 | libs/avens_s10/lib/avens_s10__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 620 | libs/avens_s12/lib/avens_s12__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 621 | libs/avens_s12/lib/avens_s12__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 622 | libs/avens_s12/lib/avens_s12__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 623 | libs/avens_s12/lib/avens_s12__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 624 | libs/avens_s12/lib/avens_s12__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 625 | libs/avens_s12/lib/avens_s12__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 626 | libs/avens_s12/lib/avens_s12__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 627 | libs/avens_s10s/lib/avens_s10s__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 628 | libs/avens_s10s/lib/avens_s10s__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 629 | libs/avens_s10s/lib/avens_s10s__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 630 | libs/avens_s10s/lib/avens_s10s__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 631 | libs/avens_s10s/lib/avens_s10s__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 632 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 633 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 634 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 635 | libs/avens_s10s/lib/avens_s10s__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 636 | libs/avens_s10s/lib/avens_s10s__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 637 | libs/avens_s12n/lib/avens_s12n__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 638 | libs/avens_s12n/lib/avens_s12n__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 639 | libs/avens_s12n/lib/avens_s12n__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 640 | libs/avens_s12n/lib/avens_s12n__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 641 | libs/avens_s12n/lib/avens_s12n__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 642 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 643 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 644 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 645 | libs/avens_s12n/lib/avens_s12n__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 646 | libs/avens_s12n/lib/avens_s12n__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 647 | libs/avens_s12s/lib/avens_s12s__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 648 | libs/avens_s12s/lib/avens_s12s__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 649 | libs/avens_s12s/lib/avens_s12s__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 650 | libs/avens_s12s/lib/avens_s12s__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 651 | libs/avens_s12s/lib/avens_s12s__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 652 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 653 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 654 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 655 | libs/avens_s12s/lib/avens_s12s__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 656 | libs/avens_s12s/lib/avens_s12s__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 657 | lef/avens_s8.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s8` |
| 658 | lef/avens_s10.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s10` |
| 659 | lef/avens_s12.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12` |
| 660 | lef/avens_s10s.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s10s` |
| 661 | lef/avens_s12n.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12n` |
| 662 | lef/avens_s12s.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12s` |
| 663 | platforms/avens_s8/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s8/config.mk` |
| 664 | platforms/avens_s10/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s10/config.mk` |
| 665 | platforms/avens_s12/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12/config.mk` |
| 666 | platforms/avens_s10s/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s10s/config.mk` |
| 667 | platforms/avens_s12n/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12n/config.mk` |
| 668 | platforms/avens_s12s/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12s/config.mk` |
| 669 | datasheets/schmitt_buf_lh.md | no such file | a datasheet per cell | SPEC 6 | `make datasheets` |
| 670 | datasheets/schmitt_buf_hl.md | no such file | a datasheet per cell | SPEC 6 | `make datasheets` |
| 671 | datasheets/fa_ptl8r.md | no such file | a datasheet per cell | SPEC 6 | `make datasheets` |
| 672 | datasheets/fa_ptl6.md | no such file | a datasheet per cell | SPEC 6 | `make datasheets` |

## Issue goals not reached

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 673 | retarget at avens_s12: narrow or strong | narrow 16.4% fewer columns, strong 24.1% faster | narrow >= 20% fewer columns, or strong >= 25% faster | issue 16 | `make goals retarget` |
| 674 | best transmission-gate adder (fa_tgh21): area | 1.06x fa_1 | <= 0.8x fa_1 | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |
| 675 | best transmission-gate adder (fa_tgh21): tt energy | 2.46 fJ/vector (fa_1 2.26) | <= fa_1's | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |
| 676 | best transmission-gate adder (fa_tgh21): ss energy | 2.46 fJ/vector (fa_1 2.25) | <= fa_1's | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |

## Checks CI does not run (SPEC 9, SPEC 10)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 677 | avens_s8__ff_025C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 678 | avens_s8__ss_025C_0v50.lib: whole-file regeneration | 7 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 679 | avens_s8__tt_025C_0v50.lib: whole-file regeneration | 7 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 680 | avens_s8__tt_100C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 681 | avens_s8__tt_n40C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 682 | avens_s10__ff_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 683 | avens_s10__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 684 | avens_s10__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 685 | avens_s10__tt_100C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 686 | avens_s10__tt_n40C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 687 | avens_s12__ff_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 688 | avens_s12__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 689 | avens_s12__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 690 | avens_s12__tt_100C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 691 | avens_s12__tt_n40C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 692 | avens_s10s__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10s` |
| 693 | avens_s10s__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10s` |
| 694 | avens_s12n__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12n` |
| 695 | avens_s12n__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12n` |
| 696 | avens_s12s__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12s` |
| 697 | avens_s12s__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12s` |
| 698 | avens_s10s: proof of every cell | 0 of 43 cells proven in this run | every cell proven | SPEC 9, issue 16 | `make goals` |
| 699 | avens_s12n: proof of every cell | 0 of 43 cells proven in this run | every cell proven | SPEC 9, issue 16 | `make goals` |
| 700 | avens_s12s: proof of every cell | 0 of 43 cells proven in this run | every cell proven | SPEC 9, issue 16 | `make goals` |
| 701 | avens_s10: extracted simulation at ff, tt_n40C, tt_100C | 0 of 43 cells simulated in this run | every cell | SPEC 9 | `make corners` |
| 702 | avens_s12: extracted simulation at ff, tt_n40C, tt_100C | 0 of 43 cells simulated in this run | every cell | SPEC 9 | `make corners` |
| 703 | avens_s8__ff_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 704 | avens_s8__tt_100C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 705 | avens_s8__tt_n40C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 706 | avens_s10__ff_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 707 | avens_s10__tt_100C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 708 | avens_s10__tt_n40C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 709 | avens_s12__ff_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 710 | avens_s12__tt_100C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 711 | avens_s12__tt_n40C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 712 | avens_s10s__ss_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 713 | avens_s10s__tt_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 714 | avens_s12n__ss_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 715 | avens_s12n__tt_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 716 | avens_s12s__ss_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 717 | avens_s12s__tt_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
