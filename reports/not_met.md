# What is not met

Written by `python -m avens not-met` (run by `make` and `make test`; `.ci/run` prints it) from the build
and the committed views and reports; the goals are `avens/requirements.py`, the limits `avens/gates.py`.
One row per figure the spec or an issue asks for that the library does not meet yet; a row goes only when
its figure is met.
`make release` refuses while this list holds a row.

Rows: 388.

| kind | rows |
|---|---|
| Cells failing their proof (SPEC 4) | 21 |
| Pins short of access points (SPEC 4.1) | 0 |
| Cells without timing in a committed Liberty (dont_use, SPEC 6) | 194 |
| Liberty entries the independent bench does not reproduce (SPEC 10, issue 23) | 24 |
| Area over the goal (SPEC 4.4) | 3 |
| Failing stacks (SPEC 7, issue 14) | 9 |
| Cells, corners and views the spec asks for that are not there | 90 |
| Damage classes not implemented (SPEC 5) | 0 |
| Issue goals not reached | 4 |
| Checks CI does not run (SPEC 9, SPEC 10) | 43 |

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
| 22 | avens_s8__ff_025C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 2.42 ns, interpolated 4.015 ns (65.9% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s8 ff` |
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
| 33 | avens_s8__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 ss` |
| 34 | avens_s8__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 ss` |
| 35 | avens_s8__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 ss` |
| 36 | avens_s8__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 ss` |
| 37 | avens_s8__ss_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 ss` |
| 38 | avens_s8__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 ss` |
| 39 | avens_s8__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 ss` |
| 40 | avens_s8__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 ss` |
| 41 | avens_s8__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 ss` |
| 42 | avens_s8__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 tt` |
| 43 | avens_s8__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt` |
| 44 | avens_s8__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt` |
| 45 | avens_s8__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt` |
| 46 | avens_s8__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 tt` |
| 47 | avens_s8__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt` |
| 48 | avens_s8__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt` |
| 49 | avens_s8__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt` |
| 50 | avens_s8__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt` |
| 51 | avens_s8__tt_100C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 6.123 ns, interpolated 5.389 ns (12.0% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s8 tt_100C` |
| 52 | avens_s8__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt_100C` |
| 53 | avens_s8__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt_100C` |
| 54 | avens_s8__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt_100C` |
| 55 | avens_s8__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt_100C` |
| 56 | avens_s8__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt_100C` |
| 57 | avens_s8__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt_100C` |
| 58 | avens_s8__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt_100C` |
| 59 | avens_s8__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s8 tt_n40C` |
| 60 | avens_s8__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.152 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 tt_n40C` |
| 61 | avens_s8__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt_n40C` |
| 62 | avens_s8__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt_n40C` |
| 63 | avens_s8__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt_n40C` |
| 64 | avens_s8__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 tt_n40C` |
| 65 | avens_s8__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt_n40C` |
| 66 | avens_s8__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt_n40C` |
| 67 | avens_s8__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt_n40C` |
| 68 | avens_s8__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt_n40C` |
| 69 | avens_s10__ff_025C_0v50.lib: schmitt_buf_lh | not characterized: fails its extracted simulation at ff (hyst_ff: hysteresis 24.8 mV < 5% of VDD; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char schmitt_buf_lh avens_s10 ff` |
| 70 | avens_s10__ff_025C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at ff (ff: vector 3 01: X=0.334 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 ff` |
| 71 | avens_s10__ff_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 ff` |
| 72 | avens_s10__ff_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 ff` |
| 73 | avens_s10__ff_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 ff` |
| 74 | avens_s10__ff_025C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at ff (ff: vector 3 010: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 ff` |
| 75 | avens_s10__ff_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 ff` |
| 76 | avens_s10__ff_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 ff` |
| 77 | avens_s10__ff_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 ff` |
| 78 | avens_s10__ff_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 ff` |
| 79 | avens_s10__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 ss` |
| 80 | avens_s10__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 ss` |
| 81 | avens_s10__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 ss` |
| 82 | avens_s10__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 ss` |
| 83 | avens_s10__ss_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 ss` |
| 84 | avens_s10__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 ss` |
| 85 | avens_s10__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 ss` |
| 86 | avens_s10__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 ss` |
| 87 | avens_s10__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 ss` |
| 88 | avens_s10__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 tt` |
| 89 | avens_s10__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt` |
| 90 | avens_s10__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt` |
| 91 | avens_s10__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt` |
| 92 | avens_s10__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 tt` |
| 93 | avens_s10__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt` |
| 94 | avens_s10__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt` |
| 95 | avens_s10__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt` |
| 96 | avens_s10__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt` |
| 97 | avens_s10__tt_100C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 8.72 ns, interpolated 5.817 ns (33.3% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s10 tt_100C` |
| 98 | avens_s10__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt_100C` |
| 99 | avens_s10__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt_100C` |
| 100 | avens_s10__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt_100C` |
| 101 | avens_s10__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt_100C` |
| 102 | avens_s10__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt_100C` |
| 103 | avens_s10__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt_100C` |
| 104 | avens_s10__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt_100C` |
| 105 | avens_s10__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s10 tt_n40C` |
| 106 | avens_s10__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.151 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 tt_n40C` |
| 107 | avens_s10__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt_n40C` |
| 108 | avens_s10__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt_n40C` |
| 109 | avens_s10__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt_n40C` |
| 110 | avens_s10__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 tt_n40C` |
| 111 | avens_s10__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt_n40C` |
| 112 | avens_s10__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt_n40C` |
| 113 | avens_s10__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt_n40C` |
| 114 | avens_s10__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt_n40C` |
| 115 | avens_s12__ff_025C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 9.226 ns, interpolated 4.751 ns (48.5% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s12 ff` |
| 116 | avens_s12__ff_025C_0v50.lib: schmitt_buf_lh | not characterized: fails its extracted simulation at ff (hyst_ff: hysteresis 24.6 mV < 5% of VDD; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char schmitt_buf_lh avens_s12 ff` |
| 117 | avens_s12__ff_025C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at ff (ff: vector 3 01: X=0.334 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 ff` |
| 118 | avens_s12__ff_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 ff` |
| 119 | avens_s12__ff_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 ff` |
| 120 | avens_s12__ff_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 ff` |
| 121 | avens_s12__ff_025C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at ff (ff: vector 3 010: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 ff` |
| 122 | avens_s12__ff_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 ff` |
| 123 | avens_s12__ff_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 ff` |
| 124 | avens_s12__ff_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 ff` |
| 125 | avens_s12__ff_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 ff` |
| 126 | avens_s12__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 ss` |
| 127 | avens_s12__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 ss` |
| 128 | avens_s12__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 ss` |
| 129 | avens_s12__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 ss` |
| 130 | avens_s12__ss_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 ss` |
| 131 | avens_s12__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 ss` |
| 132 | avens_s12__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 ss` |
| 133 | avens_s12__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 ss` |
| 134 | avens_s12__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 ss` |
| 135 | avens_s12__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 tt` |
| 136 | avens_s12__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt` |
| 137 | avens_s12__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt` |
| 138 | avens_s12__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt` |
| 139 | avens_s12__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 tt` |
| 140 | avens_s12__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt` |
| 141 | avens_s12__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt` |
| 142 | avens_s12__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt` |
| 143 | avens_s12__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt` |
| 144 | avens_s12__tt_100C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 10.6 ns, interpolated 6.384 ns (39.8% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s12 tt_100C` |
| 145 | avens_s12__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt_100C` |
| 146 | avens_s12__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt_100C` |
| 147 | avens_s12__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt_100C` |
| 148 | avens_s12__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt_100C` |
| 149 | avens_s12__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt_100C` |
| 150 | avens_s12__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt_100C` |
| 151 | avens_s12__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt_100C` |
| 152 | avens_s12__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s12 tt_n40C` |
| 153 | avens_s12__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.151 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 tt_n40C` |
| 154 | avens_s12__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt_n40C` |
| 155 | avens_s12__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt_n40C` |
| 156 | avens_s12__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt_n40C` |
| 157 | avens_s12__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 tt_n40C` |
| 158 | avens_s12__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt_n40C` |
| 159 | avens_s12__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt_n40C` |
| 160 | avens_s12__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt_n40C` |
| 161 | avens_s12__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt_n40C` |
| 162 | avens_s10s__ss_025C_0v50.lib: xor_3t | not characterized: fails its verification (build/avens_s10s/xor_3t/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10s ss` |
| 163 | avens_s10s__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10s ss` |
| 164 | avens_s10s__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10s ss` |
| 165 | avens_s10s__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10s ss` |
| 166 | avens_s10s__ss_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10s ss` |
| 167 | avens_s10s__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10s ss` |
| 168 | avens_s10s__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10s ss` |
| 169 | avens_s10s__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10s ss` |
| 170 | avens_s10s__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10s ss` |
| 171 | avens_s10s__tt_025C_0v50.lib: xor_3t | not characterized: fails its verification (build/avens_s10s/xor_3t/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10s tt` |
| 172 | avens_s10s__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10s tt` |
| 173 | avens_s10s__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10s tt` |
| 174 | avens_s10s__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10s tt` |
| 175 | avens_s10s__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10s tt` |
| 176 | avens_s10s__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10s tt` |
| 177 | avens_s10s__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10s tt` |
| 178 | avens_s10s__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10s tt` |
| 179 | avens_s10s__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10s tt` |
| 180 | avens_s12n__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12n ss` |
| 181 | avens_s12n__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12n/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12n ss` |
| 182 | avens_s12n__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12n/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12n ss` |
| 183 | avens_s12n__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12n/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12n ss` |
| 184 | avens_s12n__ss_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12n/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12n ss` |
| 185 | avens_s12n__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12n/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12n ss` |
| 186 | avens_s12n__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12n/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12n ss` |
| 187 | avens_s12n__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12n/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12n ss` |
| 188 | avens_s12n__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12n/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12n ss` |
| 189 | avens_s12n__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12n tt` |
| 190 | avens_s12n__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12n/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12n tt` |
| 191 | avens_s12n__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12n/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12n tt` |
| 192 | avens_s12n__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12n/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12n tt` |
| 193 | avens_s12n__tt_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12n/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12n tt` |
| 194 | avens_s12n__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12n/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12n tt` |
| 195 | avens_s12n__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12n/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12n tt` |
| 196 | avens_s12n__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12n/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12n tt` |
| 197 | avens_s12n__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12n/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12n tt` |
| 198 | avens_s12s__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12s ss` |
| 199 | avens_s12s__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12s ss` |
| 200 | avens_s12s__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12s ss` |
| 201 | avens_s12s__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12s ss` |
| 202 | avens_s12s__ss_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12s/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12s ss` |
| 203 | avens_s12s__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12s ss` |
| 204 | avens_s12s__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12s ss` |
| 205 | avens_s12s__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12s ss` |
| 206 | avens_s12s__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12s ss` |
| 207 | avens_s12s__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12s tt` |
| 208 | avens_s12s__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12s tt` |
| 209 | avens_s12s__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12s tt` |
| 210 | avens_s12s__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12s tt` |
| 211 | avens_s12s__tt_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12s/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12s tt` |
| 212 | avens_s12s__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12s tt` |
| 213 | avens_s12s__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12s tt` |
| 214 | avens_s12s__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12s tt` |
| 215 | avens_s12s__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12s tt` |

## Liberty entries the independent bench does not reproduce (SPEC 10, issue 23)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 216 | avens_s10__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3281 = 1.2 (worst at A=1 B=0; best 3277 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tg20` |
| 217 | avens_s10__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3361 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh21` |
| 218 | avens_s10__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3991 / bench 3345 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh25` |
| 219 | avens_s10__ss_025C_0v50.lib: tinv cell_rise/cell_fall | 1 of 18 values outside: EN->Z disable cell_fall at (5430.5801,): Liberty 556 / bench 624.8 = 0.89 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss tinv` |
| 220 | avens_s10__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 553.9 = 1.32 (worst at A=0 B=1; best 553.1 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tg20` |
| 221 | avens_s10__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 397 / bench 316.1 = 1.26 (worst at B=1 CIN=0; best 270.9 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh21` |
| 222 | avens_s10__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 3 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 418.6 / bench 345.2 = 1.21 (worst at B=1 CIN=0; best 268.6 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh25` |
| 223 | avens_s12__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3947 / bench 3282 = 1.2 (worst at A=1 B=0; best 3278 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tg20` |
| 224 | avens_s12__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 4002 / bench 3364 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh21` |
| 225 | avens_s12__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3994 / bench 3352 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh25` |
| 226 | avens_s12__ss_025C_0v50.lib: tinv cell_rise/cell_fall | 1 of 18 values outside: EN->Z disable cell_fall at (5430.5801,): Liberty 571.9 / bench 643.3 = 0.889 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss tinv` |
| 227 | avens_s12__tt_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (14.1421, 3.1623): Liberty 409.9 / bench 456 = 0.899 (worst at B=0 CIN=1; best 290.8 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 228 | avens_s12__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 553.9 = 1.32 (worst at A=0 B=1; best 553.2 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 229 | avens_s12__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 399.9 / bench 321.2 = 1.25 (worst at B=1 CIN=0; best 272.5 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh21` |
| 230 | avens_s12__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 3 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 419 / bench 347.6 = 1.21 (worst at B=1 CIN=0; best 271.6 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh25` |
| 231 | avens_s8__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3285 = 1.2 (worst at A=1 B=0; best 3281 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tg20` |
| 232 | avens_s8__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 3 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3360 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh21` |
| 233 | avens_s8__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3988 / bench 3337 = 1.2 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 234 | avens_s8__ss_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN fall_capacitance: Liberty 10.18 / bench 8.371 = 1.22 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 235 | avens_s8__ss_025C_0v50.lib: tinv cell_rise/cell_fall | 1 of 18 values outside: EN->Z disable cell_fall at (5430.5801,): Liberty 550.3 / bench 622.1 = 0.885 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss tinv` |
| 236 | avens_s8__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 554.5 = 1.31 (worst at A=0 B=1; best 553.6 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tg20` |
| 237 | avens_s8__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 394 / bench 313.4 = 1.26 (worst at B=1 CIN=0; best 270.2 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh21` |
| 238 | avens_s8__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 3 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 423.3 / bench 350.9 = 1.21 (worst at B=1 CIN=0; best 266.3 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |
| 239 | avens_s8__tt_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN fall_capacitance: Liberty 10.11 / bench 8.38 = 1.21 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |

## Area over the goal (SPEC 4.4)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 240 | avens_s8__fa_tgh25 | 1.25x fa_1 (25.02 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |
| 241 | avens_s8__fa_tg20 | 1.50x fa_1 (30.03 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |
| 242 | avens_s8__aoi21_1 | 1.25x a21oi_1 (6.26 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |

## Failing stacks (SPEC 7, issue 14)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 243 | avens_s8__rca4_fa_tgh21 | ss: carry delay 7.528 us (CIN0f->COUT3f) is 0.645x OpenSTA's 11.668 us, outside 0.75-1.33 | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s8` |
| 244 | avens_s10__rca4_fa_tgh21 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s10` |
| 245 | avens_s12__rca4_fa_tgh21 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s12` |
| 246 | avens_s8__rca4_fa_ptl8r | tt: 14 vector checks fail, first vector 1 011010101: COUT3=0.000 V, model 1; vector 4 101010101: COUT3=0.000 V, model 1; tt: OpenSTA on avens_s8__rca4_fa_ptl8r (tt): no path CIN0 -> COUT3 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF)); ss: OpenSTA on avens_s8__rca4_fa_ptl8r (ss): no path CIN0 -> COUT3 (avens_s8__ss_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF)) | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s8` |
| 247 | avens_s10__rca4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s10` |
| 248 | avens_s12__rca4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s12` |
| 249 | avens_s8__csa4_fa_ptl8r | tt: OpenSTA on avens_s8__csa4_fa_ptl8r (tt): no path CIN0 -> COUT0 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF)); ss: OpenSTA on avens_s8__csa4_fa_ptl8r (ss): no path CIN0 -> COUT0 (avens_s8__ss_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF)) | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s8` |
| 250 | avens_s10__csa4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s10` |
| 251 | avens_s12__csa4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s12` |

## Cells, corners and views the spec asks for that are not there

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 252 | cell buf_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_2 avens_s8` |
| 253 | cell buf_4 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_4 avens_s8` |
| 254 | cell buf_8 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_8 avens_s8` |
| 255 | cell clkbuf_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkbuf_2 avens_s8` |
| 256 | cell clkbuf_4 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkbuf_4 avens_s8` |
| 257 | cell clkinv_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkinv_1 avens_s8` |
| 258 | cell clkinv_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkinv_2 avens_s8` |
| 259 | cell nand3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify nand3_1 avens_s8` |
| 260 | cell nor3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify nor3_1 avens_s8` |
| 261 | cell and2_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify and2_1 avens_s8` |
| 262 | cell or2_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify or2_1 avens_s8` |
| 263 | cell a21o_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify a21o_1 avens_s8` |
| 264 | cell o21a_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify o21a_1 avens_s8` |
| 265 | cell a22oi_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify a22oi_1 avens_s8` |
| 266 | cell o22ai_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify o22ai_1 avens_s8` |
| 267 | cell mux2i_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify mux2i_1 avens_s8` |
| 268 | cell conb_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify conb_1 avens_s8` |
| 269 | cell dfrtp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dfrtp_1 avens_s8` |
| 270 | cell edfxtp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify edfxtp_1 avens_s8` |
| 271 | cell dlclkp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dlclkp_1 avens_s8` |
| 272 | cell dlygate4sd3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dlygate4sd3_1 avens_s8` |
| 273 | libs/avens_s8/lib/avens_s8__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 274 | libs/avens_s8/lib/avens_s8__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 275 | libs/avens_s8/lib/avens_s8__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 276 | libs/avens_s8/lib/avens_s8__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 277 | libs/avens_s8/lib/avens_s8__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 278 | libs/avens_s8/lib/avens_s8__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 279 | libs/avens_s8/lib/avens_s8__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 280 | libs/avens_s10/lib/avens_s10__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 281 | libs/avens_s10/lib/avens_s10__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 282 | libs/avens_s10/lib/avens_s10__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 283 | libs/avens_s10/lib/avens_s10__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 284 | libs/avens_s10/lib/avens_s10__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 285 | libs/avens_s10/lib/avens_s10__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 286 | libs/avens_s10/lib/avens_s10__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 287 | libs/avens_s12/lib/avens_s12__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 288 | libs/avens_s12/lib/avens_s12__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 289 | libs/avens_s12/lib/avens_s12__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 290 | libs/avens_s12/lib/avens_s12__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 291 | libs/avens_s12/lib/avens_s12__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 292 | libs/avens_s12/lib/avens_s12__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 293 | libs/avens_s12/lib/avens_s12__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 294 | libs/avens_s10s/lib/avens_s10s__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 295 | libs/avens_s10s/lib/avens_s10s__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 296 | libs/avens_s10s/lib/avens_s10s__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 297 | libs/avens_s10s/lib/avens_s10s__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 298 | libs/avens_s10s/lib/avens_s10s__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 299 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 300 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 301 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 302 | libs/avens_s10s/lib/avens_s10s__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 303 | libs/avens_s10s/lib/avens_s10s__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 304 | libs/avens_s12n/lib/avens_s12n__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 305 | libs/avens_s12n/lib/avens_s12n__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 306 | libs/avens_s12n/lib/avens_s12n__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 307 | libs/avens_s12n/lib/avens_s12n__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 308 | libs/avens_s12n/lib/avens_s12n__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 309 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 310 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 311 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 312 | libs/avens_s12n/lib/avens_s12n__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 313 | libs/avens_s12n/lib/avens_s12n__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 314 | libs/avens_s12s/lib/avens_s12s__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 315 | libs/avens_s12s/lib/avens_s12s__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 316 | libs/avens_s12s/lib/avens_s12s__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 317 | libs/avens_s12s/lib/avens_s12s__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 318 | libs/avens_s12s/lib/avens_s12s__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 319 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 320 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 321 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 322 | libs/avens_s12s/lib/avens_s12s__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 323 | libs/avens_s12s/lib/avens_s12s__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 324 | lef/avens_s8.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s8` |
| 325 | lef/avens_s10.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s10` |
| 326 | lef/avens_s12.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12` |
| 327 | lef/avens_s10s.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s10s` |
| 328 | lef/avens_s12n.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12n` |
| 329 | lef/avens_s12s.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12s` |
| 330 | libs/avens_s8/lib/avens_s8__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s8/lib/avens_s8__dont_use.txt` |
| 331 | libs/avens_s10/lib/avens_s10__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s10/lib/avens_s10__dont_use.txt` |
| 332 | libs/avens_s12/lib/avens_s12__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s12/lib/avens_s12__dont_use.txt` |
| 333 | libs/avens_s10s/lib/avens_s10s__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s10s/lib/avens_s10s__dont_use.txt` |
| 334 | libs/avens_s12n/lib/avens_s12n__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s12n/lib/avens_s12n__dont_use.txt` |
| 335 | libs/avens_s12s/lib/avens_s12s__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s12s/lib/avens_s12s__dont_use.txt` |
| 336 | platforms/avens_s8/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s8/config.mk` |
| 337 | platforms/avens_s10/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s10/config.mk` |
| 338 | platforms/avens_s12/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12/config.mk` |
| 339 | platforms/avens_s10s/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s10s/config.mk` |
| 340 | platforms/avens_s12n/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12n/config.mk` |
| 341 | platforms/avens_s12s/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12s/config.mk` |

## Issue goals not reached

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 342 | retarget at avens_s12: narrow or strong | narrow 16.4% fewer columns, strong 24.0% faster | narrow >= 20% fewer columns, or strong >= 25% faster | issue 16 | `make goals retarget` |
| 343 | best transmission-gate adder (fa_tgh21): area | 1.06x fa_1 | <= 0.8x fa_1 | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |
| 344 | best transmission-gate adder (fa_tgh21): tt energy | 2.46 fJ/vector (fa_1 2.26) | <= fa_1's | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |
| 345 | best transmission-gate adder (fa_tgh21): ss energy | 2.46 fJ/vector (fa_1 2.25) | <= fa_1's | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |

## Checks CI does not run (SPEC 9, SPEC 10)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 346 | avens_s8__ff_025C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 347 | avens_s8__ss_025C_0v50.lib: whole-file regeneration | 7 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 348 | avens_s8__tt_025C_0v50.lib: whole-file regeneration | 7 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 349 | avens_s8__tt_100C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 350 | avens_s8__tt_n40C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 351 | avens_s10__ff_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 352 | avens_s10__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 353 | avens_s10__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 354 | avens_s10__tt_100C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 355 | avens_s10__tt_n40C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 356 | avens_s12__ff_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 357 | avens_s12__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 358 | avens_s12__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 359 | avens_s12__tt_100C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 360 | avens_s12__tt_n40C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 361 | avens_s10s__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10s` |
| 362 | avens_s10s__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10s` |
| 363 | avens_s12n__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12n` |
| 364 | avens_s12n__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12n` |
| 365 | avens_s12s__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12s` |
| 366 | avens_s12s__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12s` |
| 367 | avens_s10s: proof of every cell | 0 of 43 cells proven in this run | every cell proven | SPEC 9, issue 16 | `make goals` |
| 368 | avens_s12n: proof of every cell | 0 of 43 cells proven in this run | every cell proven | SPEC 9, issue 16 | `make goals` |
| 369 | avens_s12s: proof of every cell | 0 of 43 cells proven in this run | every cell proven | SPEC 9, issue 16 | `make goals` |
| 370 | avens_s10: extracted simulation at ff, tt_n40C, tt_100C | 0 of 43 cells simulated in this run | every cell | SPEC 9 | `make corners` |
| 371 | avens_s12: extracted simulation at ff, tt_n40C, tt_100C | 0 of 43 cells simulated in this run | every cell | SPEC 9 | `make corners` |
| 372 | avens_s8__ff_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 373 | avens_s8__tt_100C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 374 | avens_s8__tt_n40C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 375 | avens_s10__ff_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 376 | avens_s10__tt_100C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 377 | avens_s10__tt_n40C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 378 | avens_s12__ff_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 379 | avens_s12__tt_100C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 380 | avens_s12__tt_n40C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 381 | avens_s10s__ss_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 382 | avens_s10s__tt_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 383 | avens_s12n__ss_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 384 | avens_s12n__tt_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 385 | avens_s12s__ss_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 386 | avens_s12s__tt_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 387 | CI run time | 136.8 min on 2 cores (commit 0a8e91e, 2026-12-20) | within 60 min on 2 cores | SPEC 9 | `taskset -c 0,1 .ci/run on a clean clone; reports/ci_time.json` |
| 388 | CI run time | 136.8 min on 2 cores (commit 0a8e91e, 2026-12-20) | within 45 min on 2 cores | issue 27 | `taskset -c 0,1 .ci/run on a clean clone; reports/ci_time.json` |
