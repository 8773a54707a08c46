# What is not met

Written by `python -m avens not-met` (run by `make` and `make test`; `.ci/run` prints it) from the build
and the committed views and reports; the goals are `avens/requirements.py`. One row per figure the spec
or an issue asks for that the library does not meet yet; a row goes only when its figure is met.
`make release` refuses while this list holds a row.

Rows: 484.

| kind | rows |
|---|---|
| Cells failing their proof (SPEC 4) | 21 |
| Pins short of access points (SPEC 4.1) | 0 |
| Cells without timing in a committed Liberty (dont_use, SPEC 6) | 208 |
| Liberty entries the independent bench does not reproduce (SPEC 10, issue 23) | 113 |
| Area over the goal (SPEC 4.4) | 3 |
| Failing stacks (SPEC 7, issue 14) | 9 |
| Cells, corners and views the spec asks for that are not there | 84 |
| Damage classes not implemented (SPEC 5) | 0 |
| Issue goals not reached | 4 |
| Checks CI does not run (SPEC 9, SPEC 10) | 42 |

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
| 22 | avens_s8__ff_025C_0v50.lib: tinv | not characterized: not characterized at ff: avens_s8__tinv ff: instance 6 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s8 ff` |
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
| 51 | avens_s8__tt_100C_0v50.lib: tinv | not characterized: not characterized at tt_100C: avens_s8__tinv tt_100C: instance 6 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s8 tt_100C` |
| 52 | avens_s8__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt_100C` |
| 53 | avens_s8__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt_100C` |
| 54 | avens_s8__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt_100C` |
| 55 | avens_s8__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt_100C` |
| 56 | avens_s8__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt_100C` |
| 57 | avens_s8__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt_100C` |
| 58 | avens_s8__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt_100C` |
| 59 | avens_s8__tt_100C_0v50.lib: dlxtp_1 | not characterized: not characterized at tt_100C: avens_s8__dlxtp_1 tt_100C: setup of D falling does not pass even 2147 ns away from the clock edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char dlxtp_1 avens_s8 tt_100C` |
| 60 | avens_s8__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s8 tt_n40C` |
| 61 | avens_s8__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.152 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 tt_n40C` |
| 62 | avens_s8__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt_n40C` |
| 63 | avens_s8__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt_n40C` |
| 64 | avens_s8__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt_n40C` |
| 65 | avens_s8__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 tt_n40C` |
| 66 | avens_s8__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt_n40C` |
| 67 | avens_s8__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt_n40C` |
| 68 | avens_s8__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt_n40C` |
| 69 | avens_s8__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt_n40C` |
| 70 | avens_s10__ff_025C_0v50.lib: tinv | not characterized: not characterized at ff: avens_s10__tinv ff: instance 10 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s10 ff` |
| 71 | avens_s10__ff_025C_0v50.lib: schmitt_buf_lh | not characterized: fails its extracted simulation at ff (hyst_ff: hysteresis 24.6 mV < 5% of VDD; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char schmitt_buf_lh avens_s10 ff` |
| 72 | avens_s10__ff_025C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at ff (ff: vector 3 01: X=0.334 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 ff` |
| 73 | avens_s10__ff_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 ff` |
| 74 | avens_s10__ff_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 ff` |
| 75 | avens_s10__ff_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 ff` |
| 76 | avens_s10__ff_025C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at ff (ff: vector 3 010: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 ff` |
| 77 | avens_s10__ff_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 ff` |
| 78 | avens_s10__ff_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 ff` |
| 79 | avens_s10__ff_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 ff` |
| 80 | avens_s10__ff_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 ff` |
| 81 | avens_s10__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 ss` |
| 82 | avens_s10__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 ss` |
| 83 | avens_s10__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 ss` |
| 84 | avens_s10__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 ss` |
| 85 | avens_s10__ss_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 ss` |
| 86 | avens_s10__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 ss` |
| 87 | avens_s10__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 ss` |
| 88 | avens_s10__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 ss` |
| 89 | avens_s10__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 ss` |
| 90 | avens_s10__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 tt` |
| 91 | avens_s10__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt` |
| 92 | avens_s10__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt` |
| 93 | avens_s10__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt` |
| 94 | avens_s10__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 tt` |
| 95 | avens_s10__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt` |
| 96 | avens_s10__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt` |
| 97 | avens_s10__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt` |
| 98 | avens_s10__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt` |
| 99 | avens_s10__tt_100C_0v50.lib: inv_1 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 22.27 ns, interpolated 19.13 ns (14.1% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_1 avens_s10 tt_100C` |
| 100 | avens_s10__tt_100C_0v50.lib: inv_2 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 15.69 ns, interpolated 12.96 ns (17.4% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_2 avens_s10 tt_100C` |
| 101 | avens_s10__tt_100C_0v50.lib: inv_4 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 10.88 ns, interpolated 8.422 ns (22.6% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_4 avens_s10 tt_100C` |
| 102 | avens_s10__tt_100C_0v50.lib: tinv | not characterized: not characterized at tt_100C: avens_s10__tinv tt_100C: instance 5 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s10 tt_100C` |
| 103 | avens_s10__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt_100C` |
| 104 | avens_s10__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt_100C` |
| 105 | avens_s10__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt_100C` |
| 106 | avens_s10__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt_100C` |
| 107 | avens_s10__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt_100C` |
| 108 | avens_s10__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt_100C` |
| 109 | avens_s10__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt_100C` |
| 110 | avens_s10__tt_100C_0v50.lib: nand2_1 | not characterized: its tables miss the cell between grid points: B->Y cell_rise simulated 24.1 ns, interpolated 20.93 ns (13.1% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char nand2_1 avens_s10 tt_100C` |
| 111 | avens_s10__tt_100C_0v50.lib: nand2_2 | not characterized: its tables miss the cell between grid points: B->Y cell_rise simulated 18.93 ns, interpolated 16.08 ns (15.0% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char nand2_2 avens_s10 tt_100C` |
| 112 | avens_s10__tt_100C_0v50.lib: oai21_1 | not characterized: its tables miss the cell between grid points: B1->Y cell_rise simulated 24.37 ns, interpolated 21.29 ns (12.6% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char oai21_1 avens_s10 tt_100C` |
| 113 | avens_s10__tt_100C_0v50.lib: inv_8 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 7.387 ns, interpolated 5.092 ns (31.1% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_8 avens_s10 tt_100C` |
| 114 | avens_s10__tt_100C_0v50.lib: dlxtp_1 | not characterized: not characterized at tt_100C: avens_s10__dlxtp_1 tt_100C: setup of D falling does not pass even 2147 ns away from the clock edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char dlxtp_1 avens_s10 tt_100C` |
| 115 | avens_s10__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s10 tt_n40C` |
| 116 | avens_s10__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.151 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 tt_n40C` |
| 117 | avens_s10__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt_n40C` |
| 118 | avens_s10__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt_n40C` |
| 119 | avens_s10__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt_n40C` |
| 120 | avens_s10__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 tt_n40C` |
| 121 | avens_s10__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt_n40C` |
| 122 | avens_s10__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt_n40C` |
| 123 | avens_s10__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt_n40C` |
| 124 | avens_s10__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt_n40C` |
| 125 | avens_s12__ff_025C_0v50.lib: tinv | not characterized: not characterized at ff: avens_s12__tinv ff: instance 10 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s12 ff` |
| 126 | avens_s12__ff_025C_0v50.lib: schmitt_buf_lh | not characterized: fails its extracted simulation at ff (hyst_ff: hysteresis 24.6 mV < 5% of VDD; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char schmitt_buf_lh avens_s12 ff` |
| 127 | avens_s12__ff_025C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at ff (ff: vector 3 01: X=0.334 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 ff` |
| 128 | avens_s12__ff_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 ff` |
| 129 | avens_s12__ff_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 ff` |
| 130 | avens_s12__ff_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 ff` |
| 131 | avens_s12__ff_025C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at ff (ff: vector 3 010: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 ff` |
| 132 | avens_s12__ff_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 ff` |
| 133 | avens_s12__ff_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 ff` |
| 134 | avens_s12__ff_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 ff` |
| 135 | avens_s12__ff_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 ff` |
| 136 | avens_s12__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 ss` |
| 137 | avens_s12__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 ss` |
| 138 | avens_s12__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 ss` |
| 139 | avens_s12__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 ss` |
| 140 | avens_s12__ss_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 ss` |
| 141 | avens_s12__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 ss` |
| 142 | avens_s12__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 ss` |
| 143 | avens_s12__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 ss` |
| 144 | avens_s12__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 ss` |
| 145 | avens_s12__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 tt` |
| 146 | avens_s12__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt` |
| 147 | avens_s12__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt` |
| 148 | avens_s12__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt` |
| 149 | avens_s12__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 tt` |
| 150 | avens_s12__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt` |
| 151 | avens_s12__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt` |
| 152 | avens_s12__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt` |
| 153 | avens_s12__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt` |
| 154 | avens_s12__tt_100C_0v50.lib: inv_1 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 22.39 ns, interpolated 19.27 ns (13.9% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_1 avens_s12 tt_100C` |
| 155 | avens_s12__tt_100C_0v50.lib: inv_2 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 15.85 ns, interpolated 13.12 ns (17.2% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_2 avens_s12 tt_100C` |
| 156 | avens_s12__tt_100C_0v50.lib: inv_4 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 11.12 ns, interpolated 8.679 ns (22.0% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_4 avens_s12 tt_100C` |
| 157 | avens_s12__tt_100C_0v50.lib: tinv | not characterized: not characterized at tt_100C: avens_s12__tinv tt_100C: instance 5 output Z does not cross 0.000-0.500 V after its input edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s12 tt_100C` |
| 158 | avens_s12__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt_100C` |
| 159 | avens_s12__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt_100C` |
| 160 | avens_s12__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt_100C` |
| 161 | avens_s12__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt_100C` |
| 162 | avens_s12__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt_100C` |
| 163 | avens_s12__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt_100C` |
| 164 | avens_s12__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt_100C` |
| 165 | avens_s12__tt_100C_0v50.lib: nand2_1 | not characterized: its tables miss the cell between grid points: B->Y cell_rise simulated 24.23 ns, interpolated 21.07 ns (13.0% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char nand2_1 avens_s12 tt_100C` |
| 166 | avens_s12__tt_100C_0v50.lib: nand2_2 | not characterized: its tables miss the cell between grid points: B->Y cell_rise simulated 19.11 ns, interpolated 16.26 ns (14.9% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char nand2_2 avens_s12 tt_100C` |
| 167 | avens_s12__tt_100C_0v50.lib: oai21_1 | not characterized: its tables miss the cell between grid points: B1->Y cell_rise simulated 24.48 ns, interpolated 21.41 ns (12.5% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char oai21_1 avens_s12 tt_100C` |
| 168 | avens_s12__tt_100C_0v50.lib: inv_8 | not characterized: its tables miss the cell between grid points: A->Y cell_rise simulated 7.701 ns, interpolated 5.418 ns (29.6% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char inv_8 avens_s12 tt_100C` |
| 169 | avens_s12__tt_100C_0v50.lib: dlxtp_1 | not characterized: not characterized at tt_100C: avens_s12__dlxtp_1 tt_100C: setup of D falling does not pass even 2147 ns away from the clock edge | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char dlxtp_1 avens_s12 tt_100C` |
| 170 | avens_s12__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s12 tt_n40C` |
| 171 | avens_s12__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.151 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 tt_n40C` |
| 172 | avens_s12__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt_n40C` |
| 173 | avens_s12__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt_n40C` |
| 174 | avens_s12__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt_n40C` |
| 175 | avens_s12__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 tt_n40C` |
| 176 | avens_s12__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt_n40C` |
| 177 | avens_s12__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt_n40C` |
| 178 | avens_s12__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt_n40C` |
| 179 | avens_s12__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt_n40C` |
| 180 | avens_s10s__ss_025C_0v50.lib: xor_3t | not characterized: fails its verification (build/avens_s10s/xor_3t/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10s ss` |
| 181 | avens_s10s__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10s ss` |
| 182 | avens_s10s__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10s ss` |
| 183 | avens_s10s__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10s ss` |
| 184 | avens_s10s__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10s ss` |
| 185 | avens_s10s__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10s ss` |
| 186 | avens_s10s__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10s ss` |
| 187 | avens_s10s__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10s ss` |
| 188 | avens_s10s__ss_025C_0v50.lib: fa_tg20 | not characterized: its tables miss the cell between grid points: A->COUT cell_rise simulated 1216 ns, interpolated 1089 ns (10.5% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_tg20 avens_s10s ss` |
| 189 | avens_s10s__tt_025C_0v50.lib: xor_3t | not characterized: fails its verification (build/avens_s10s/xor_3t/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10s tt` |
| 190 | avens_s10s__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10s tt` |
| 191 | avens_s10s__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10s tt` |
| 192 | avens_s10s__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10s tt` |
| 193 | avens_s10s__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 428.7 ns, interpolated 489.3 ns (14.1% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10s tt` |
| 194 | avens_s10s__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10s tt` |
| 195 | avens_s10s__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10s tt` |
| 196 | avens_s10s__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10s tt` |
| 197 | avens_s10s__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10s tt` |
| 198 | avens_s12n__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12n/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12n ss` |
| 199 | avens_s12n__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12n/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12n ss` |
| 200 | avens_s12n__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12n/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12n ss` |
| 201 | avens_s12n__ss_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12n/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12n ss` |
| 202 | avens_s12n__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12n/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12n ss` |
| 203 | avens_s12n__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12n/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12n ss` |
| 204 | avens_s12n__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12n/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12n ss` |
| 205 | avens_s12n__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12n/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12n ss` |
| 206 | avens_s12n__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12n/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12n tt` |
| 207 | avens_s12n__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12n/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12n tt` |
| 208 | avens_s12n__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12n/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12n tt` |
| 209 | avens_s12n__tt_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12n/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12n tt` |
| 210 | avens_s12n__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12n/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12n tt` |
| 211 | avens_s12n__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12n/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12n tt` |
| 212 | avens_s12n__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12n/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12n tt` |
| 213 | avens_s12n__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12n/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12n tt` |
| 214 | avens_s12s__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12s ss` |
| 215 | avens_s12s__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12s ss` |
| 216 | avens_s12s__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12s ss` |
| 217 | avens_s12s__ss_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12s/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12s ss` |
| 218 | avens_s12s__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12s ss` |
| 219 | avens_s12s__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12s ss` |
| 220 | avens_s12s__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12s ss` |
| 221 | avens_s12s__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12s ss` |
| 222 | avens_s12s__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12s tt` |
| 223 | avens_s12s__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12s tt` |
| 224 | avens_s12s__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12s tt` |
| 225 | avens_s12s__tt_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12s/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12s tt` |
| 226 | avens_s12s__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12s tt` |
| 227 | avens_s12s__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12s tt` |
| 228 | avens_s12s__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12s tt` |
| 229 | avens_s12s__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12s tt` |

## Liberty entries the independent bench does not reproduce (SPEC 10, issue 23)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 230 | avens_s10__ss_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2701 / bench 0.1671 = 1.62 (mean of 1 input edges (A1=1 B1=0: 0.167); Liberty: the sum of the switching outputs' rise/fall_power; error 0.103 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss aoi21_1` |
| 231 | avens_s10__ss_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (84.8528,): Liberty 4.811 / bench 1.57 = 3.06 (error 3.24 against 1.57 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss dfxtp_1` |
| 232 | avens_s10__ss_025C_0v50.lib: dfxtp_1 leakage_power | 1 of 5 values outside: leakage_power when CLK&!D: Liberty 2.377 / bench 1.784 = 1.33 (mean over 1 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss dfxtp_1` |
| 233 | avens_s10__ss_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (84.8528,): Liberty 2.382 / bench 1.079 = 2.21 (error 1.3 against 1.08 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss dlxtp_1` |
| 234 | avens_s10__ss_025C_0v50.lib: dlxtp_1 setup/hold | 1 of 16 values outside: D hold fall_constraint at (30.0, 30.0): Liberty -141.9 / bench n/a (passes at every offset down to -248.1 (step 106)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss dlxtp_1` |
| 235 | avens_s10__ss_025C_0v50.lib: fa_mirror28 internal_power | 12 of 36 values outside: B -> SUM rise: internal energy at (84.8528,): Liberty 0.802 / bench 0.1502 = 5.34 (mean of 2 input edges (A=0 CIN=0: 0.103, A=1 CIN=1: 0.198); Liberty: the sum of the switching outputs' rise/fall_power; error 0.652 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_mirror28` |
| 236 | avens_s10__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3281 = 1.2 (worst at A=1 B=0; best 3277 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tg20` |
| 237 | avens_s10__ss_025C_0v50.lib: fa_tg20 internal_power | 35 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (84.8528,): Liberty 2.292 / bench -0.1068 = -21.5 (mean of 2 input edges (A=0 CIN=1: -1, A=1 CIN=0: 0.788); Liberty: the sum of the switching outputs' rise/fall_power; error 2.4 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tg20` |
| 238 | avens_s10__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3361 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh21` |
| 239 | avens_s10__ss_025C_0v50.lib: fa_tgh21 internal_power | 23 of 24 values outside: CIN -> SUM fall: internal energy at (84.8528,): Liberty -0.08388 / bench 0.4154 = -0.202 (mean of 2 input edges (A=0 B=0: 0.401, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 0.499 against 0.415 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh21` |
| 240 | avens_s10__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3991 / bench 3345 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh25` |
| 241 | avens_s10__ss_025C_0v50.lib: fa_tgh25 internal_power | 21 of 36 values outside: B -> SUM rise: internal energy at (5430.5801,): Liberty 1.975 / bench -0.611 = -3.23 (mean of 2 input edges (A=0 CIN=0: 2.31, A=1 CIN=1: -3.53); Liberty: the sum of the switching outputs' rise/fall_power; error 2.59 against 2.37 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh25` |
| 242 | avens_s10__ss_025C_0v50.lib: ha internal_power | 6 of 24 values outside: B -> SUM rise: internal energy at (84.8528,): Liberty 0.6959 / bench 0.2315 = 3.01 (mean of 1 input edges (A=0: 0.231); Liberty: the sum of the switching outputs' rise/fall_power; error 0.464 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss ha` |
| 243 | avens_s10__ss_025C_0v50.lib: mux2_1 internal_power | 2 of 18 values outside: A1 -> X rise: internal energy at (84.8528,): Liberty 0.514 / bench 0.4184 = 1.23 (mean of 2 input edges (A0=0 S=1: 0.418, A0=1 S=1: 0.419); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0955 against 0.418 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss mux2_1` |
| 244 | avens_s10__ss_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (84.8528,): Liberty 0.1566 / bench 0.03335 = 4.7 (mean of 1 input edges (B=1: 0.0333); Liberty: the sum of the switching outputs' rise/fall_power; error 0.123 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss nand2_1` |
| 245 | avens_s10__ss_025C_0v50.lib: nand2_2 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (84.8528,): Liberty 0.253 / bench 0.08643 = 2.93 (mean of 1 input edges (B=1: 0.0864); Liberty: the sum of the switching outputs' rise/fall_power; error 0.167 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss nand2_2` |
| 246 | avens_s10__ss_025C_0v50.lib: oai21_1 internal_power | 2 of 18 values outside: A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2872 / bench 0.1375 = 2.09 (mean of 1 input edges (A1=0 B1=1: 0.138); Liberty: the sum of the switching outputs' rise/fall_power; error 0.15 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss oai21_1` |
| 247 | avens_s10__ss_025C_0v50.lib: tinv internal_power | 6 of 12 values outside: A -> Z fall: internal energy at (84.8528,): Liberty 0.5099 / bench 0.003359 = 152 (mean of 1 input edges (EN=1: 0.00336); Liberty: the sum of the switching outputs' rise/fall_power; error 0.507 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss tinv` |
| 248 | avens_s10__ss_025C_0v50.lib: xnor2 internal_power | 2 of 12 values outside: B -> Y fall: internal energy at (84.8528,): Liberty 0.6604 / bench 0.5331 = 1.24 (mean of 2 input edges (A=0: 0.0109, A=1: 1.06); Liberty: the sum of the switching outputs' rise/fall_power; error 0.127 against 0.533 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss xnor2` |
| 249 | avens_s10__tt_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (14.1421,): Liberty 0.2435 / bench 0.1426 = 1.71 (mean of 1 input edges (A1=1 B1=0: 0.143); Liberty: the sum of the switching outputs' rise/fall_power; error 0.101 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt aoi21_1` |
| 250 | avens_s10__tt_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (14.1421,): Liberty 4.738 / bench 1.579 = 3 (error 3.16 against 1.58 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt dfxtp_1` |
| 251 | avens_s10__tt_025C_0v50.lib: dfxtp_1 leakage_power | 1 of 5 values outside: leakage_power when CLK&!D: Liberty 16.34 / bench 12.63 = 1.29 (mean over 0 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt dfxtp_1` |
| 252 | avens_s10__tt_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (14.1421,): Liberty 2.36 / bench 1.07 = 2.21 (error 1.29 against 1.07 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt dlxtp_1` |
| 253 | avens_s10__tt_025C_0v50.lib: fa_mirror28 internal_power | 13 of 36 values outside: B -> SUM rise: internal energy at (14.1421,): Liberty 0.7829 / bench 0.1245 = 6.29 (mean of 2 input edges (A=0 CIN=0: 0.0795, A=1 CIN=1: 0.169); Liberty: the sum of the switching outputs' rise/fall_power; error 0.658 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_mirror28` |
| 254 | avens_s10__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 554.1 = 1.31 (worst at A=0 B=1; best 553.2 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tg20` |
| 255 | avens_s10__tt_025C_0v50.lib: fa_tg20 internal_power | 33 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (14.1421,): Liberty 2.29 / bench -0.1287 = -17.8 (mean of 2 input edges (A=0 CIN=1: -1.02, A=1 CIN=0: 0.759); Liberty: the sum of the switching outputs' rise/fall_power; error 2.42 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tg20` |
| 256 | avens_s10__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 395.9 / bench 316.1 = 1.25 (worst at B=1 CIN=0; best 270.9 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh21` |
| 257 | avens_s10__tt_025C_0v50.lib: fa_tgh21 internal_power | 23 of 24 values outside: CIN -> SUM fall: internal energy at (14.1421,): Liberty -0.07765 / bench 0.4148 = -0.187 (mean of 2 input edges (A=0 B=0: 0.401, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 0.492 against 0.415 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh21` |
| 258 | avens_s10__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 3 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 419.1 / bench 345.2 = 1.21 (worst at B=1 CIN=0; best 268.6 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh25` |
| 259 | avens_s10__tt_025C_0v50.lib: fa_tgh25 internal_power | 15 of 24 values outside: B -> SUM rise: internal energy at (905.0967,): Liberty 1.954 / bench -0.5763 = -3.39 (mean of 2 input edges (A=0 CIN=0: 2.31, A=1 CIN=1: -3.47); Liberty: the sum of the switching outputs' rise/fall_power; error 2.53 against 2.37 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh25` |
| 260 | avens_s10__tt_025C_0v50.lib: ha internal_power | 6 of 24 values outside: B -> SUM rise: internal energy at (14.1421,): Liberty 0.6837 / bench 0.2186 = 3.13 (mean of 1 input edges (A=0: 0.219); Liberty: the sum of the switching outputs' rise/fall_power; error 0.465 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt ha` |
| 261 | avens_s10__tt_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (14.1421,): Liberty 0.1435 / bench 0.024 = 5.98 (mean of 1 input edges (B=1: 0.024); Liberty: the sum of the switching outputs' rise/fall_power; error 0.119 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt nand2_1` |
| 262 | avens_s10__tt_025C_0v50.lib: nand2_2 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (14.1421,): Liberty 0.2539 / bench 0.06964 = 3.65 (mean of 1 input edges (B=1: 0.0696); Liberty: the sum of the switching outputs' rise/fall_power; error 0.184 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt nand2_2` |
| 263 | avens_s10__tt_025C_0v50.lib: oai21_1 internal_power | 2 of 18 values outside: A2 -> Y fall: internal energy at (14.1421,): Liberty 0.2665 / bench 0.1207 = 2.21 (mean of 1 input edges (A1=0 B1=1: 0.121); Liberty: the sum of the switching outputs' rise/fall_power; error 0.146 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt oai21_1` |
| 264 | avens_s10__tt_025C_0v50.lib: tinv internal_power | 4 of 12 values outside: A -> Z fall: internal energy at (14.1421,): Liberty 0.3654 / bench -0.003168 = -115 (mean of 1 input edges (EN=1: -0.00317); Liberty: the sum of the switching outputs' rise/fall_power; error 0.369 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt tinv` |
| 265 | avens_s10__tt_025C_0v50.lib: xnor2 internal_power | 1 of 12 values outside: B -> Y fall: internal energy at (14.1421,): Liberty 0.6502 / bench 0.5311 = 1.22 (mean of 2 input edges (A=0: -0.0063, A=1: 1.07); Liberty: the sum of the switching outputs' rise/fall_power; error 0.119 against 0.531 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt xnor2` |
| 266 | avens_s12__ss_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2571 / bench 0.1647 = 1.56 (mean of 1 input edges (A1=1 B1=0: 0.165); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0924 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss aoi21_1` |
| 267 | avens_s12__ss_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (84.8528,): Liberty 4.947 / bench 1.594 = 3.1 (error 3.35 against 1.59 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dfxtp_1` |
| 268 | avens_s12__ss_025C_0v50.lib: dfxtp_1 setup/hold | 1 of 16 values outside: D hold fall_constraint at (30.0, 30.0): Liberty 288.8 / bench n/a (passes at every offset down to 184.3 (step 105)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dfxtp_1` |
| 269 | avens_s12__ss_025C_0v50.lib: dfxtp_1 leakage_power | 1 of 5 values outside: leakage_power when CLK&!D: Liberty 2.377 / bench 1.784 = 1.33 (mean over 1 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dfxtp_1` |
| 270 | avens_s12__ss_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (84.8528,): Liberty 2.445 / bench 1.141 = 2.14 (error 1.3 against 1.14 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dlxtp_1` |
| 271 | avens_s12__ss_025C_0v50.lib: dlxtp_1 setup/hold | 1 of 16 values outside: D hold fall_constraint at (30.0, 30.0): Liberty -142.5 / bench n/a (passes at every offset down to -250.2 (step 108)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss dlxtp_1` |
| 272 | avens_s12__ss_025C_0v50.lib: fa_mirror28 internal_power | 10 of 36 values outside: B -> SUM rise: internal energy at (84.8528,): Liberty 0.8125 / bench 0.174 = 4.67 (mean of 2 input edges (A=0 CIN=0: 0.127, A=1 CIN=1: 0.221); Liberty: the sum of the switching outputs' rise/fall_power; error 0.638 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_mirror28` |
| 273 | avens_s12__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3947 / bench 3282 = 1.2 (worst at A=1 B=0; best 3278 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tg20` |
| 274 | avens_s12__ss_025C_0v50.lib: fa_tg20 internal_power | 35 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (84.8528,): Liberty 2.348 / bench -0.08522 = -27.5 (mean of 2 input edges (A=0 CIN=1: -0.999, A=1 CIN=0: 0.829); Liberty: the sum of the switching outputs' rise/fall_power; error 2.43 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tg20` |
| 275 | avens_s12__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 4002 / bench 3364 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh21` |
| 276 | avens_s12__ss_025C_0v50.lib: fa_tgh21 internal_power | 23 of 24 values outside: CIN -> SUM fall: internal energy at (84.8528,): Liberty -0.08381 / bench 0.4146 = -0.202 (mean of 2 input edges (A=0 B=0: 0.399, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 0.498 against 0.415 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh21` |
| 277 | avens_s12__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3994 / bench 3352 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh25` |
| 278 | avens_s12__ss_025C_0v50.lib: fa_tgh25 internal_power | 21 of 36 values outside: B -> SUM rise: internal energy at (5430.5801,): Liberty 2.03 / bench -0.5673 = -3.58 (mean of 2 input edges (A=0 CIN=0: 2.38, A=1 CIN=1: -3.52); Liberty: the sum of the switching outputs' rise/fall_power; error 2.6 against 2.37 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh25` |
| 279 | avens_s12__ss_025C_0v50.lib: ha internal_power | 7 of 24 values outside: B -> SUM rise: internal energy at (84.8528,): Liberty 0.7444 / bench 0.2683 = 2.77 (mean of 1 input edges (A=0: 0.268); Liberty: the sum of the switching outputs' rise/fall_power; error 0.476 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss ha` |
| 280 | avens_s12__ss_025C_0v50.lib: mux2_1 internal_power | 1 of 18 values outside: A0 -> X rise: internal energy at (84.8528,): Liberty 0.8115 / bench 0.6761 = 1.2 (mean of 2 input edges (A1=0 S=0: 0.688, A1=1 S=0: 0.664); Liberty: the sum of the switching outputs' rise/fall_power; error 0.135 against 0.676 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss mux2_1` |
| 281 | avens_s12__ss_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (84.8528,): Liberty 0.1502 / bench 0.03314 = 4.53 (mean of 1 input edges (B=1: 0.0331); Liberty: the sum of the switching outputs' rise/fall_power; error 0.117 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss nand2_1` |
| 282 | avens_s12__ss_025C_0v50.lib: nand2_2 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (84.8528,): Liberty 0.2378 / bench 0.08319 = 2.86 (mean of 1 input edges (B=1: 0.0832); Liberty: the sum of the switching outputs' rise/fall_power; error 0.155 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss nand2_2` |
| 283 | avens_s12__ss_025C_0v50.lib: oai21_1 internal_power | 2 of 18 values outside: A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2882 / bench 0.1369 = 2.1 (mean of 1 input edges (A1=0 B1=1: 0.137); Liberty: the sum of the switching outputs' rise/fall_power; error 0.151 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss oai21_1` |
| 284 | avens_s12__ss_025C_0v50.lib: tinv internal_power | 6 of 12 values outside: A -> Z fall: internal energy at (84.8528,): Liberty 0.513 / bench 0.00344 = 149 (mean of 1 input edges (EN=1: 0.00344); Liberty: the sum of the switching outputs' rise/fall_power; error 0.51 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss tinv` |
| 285 | avens_s12__ss_025C_0v50.lib: xnor2 internal_power | 2 of 12 values outside: B -> Y fall: internal energy at (84.8528,): Liberty 0.685 / bench 0.5462 = 1.25 (mean of 2 input edges (A=0: 0.0175, A=1: 1.07); Liberty: the sum of the switching outputs' rise/fall_power; error 0.139 against 0.546 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss xnor2` |
| 286 | avens_s12__tt_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (14.1421,): Liberty 0.2304 / bench 0.1401 = 1.64 (mean of 1 input edges (A1=1 B1=0: 0.14); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0903 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt aoi21_1` |
| 287 | avens_s12__tt_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (14.1421,): Liberty 4.873 / bench 1.602 = 3.04 (error 3.27 against 1.6 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt dfxtp_1` |
| 288 | avens_s12__tt_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (14.1421,): Liberty 2.464 / bench 1.132 = 2.18 (error 1.33 against 1.13 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt dlxtp_1` |
| 289 | avens_s12__tt_025C_0v50.lib: fa_mirror28 internal_power | 13 of 36 values outside: B -> SUM rise: internal energy at (14.1421,): Liberty 0.7934 / bench 0.1483 = 5.35 (mean of 2 input edges (A=0 CIN=0: 0.104, A=1 CIN=1: 0.193); Liberty: the sum of the switching outputs' rise/fall_power; error 0.645 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_mirror28` |
| 290 | avens_s12__tt_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (14.1421, 3.1623): Liberty 409.9 / bench 456.1 = 0.899 (worst at B=0 CIN=1; best 290.8 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 291 | avens_s12__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.4 / bench 553.9 = 1.32 (worst at A=0 B=1; best 553.2 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 292 | avens_s12__tt_025C_0v50.lib: fa_tg20 internal_power | 33 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (14.1421,): Liberty 2.346 / bench -0.1076 = -21.8 (mean of 2 input edges (A=0 CIN=1: -1.01, A=1 CIN=0: 0.799); Liberty: the sum of the switching outputs' rise/fall_power; error 2.45 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 293 | avens_s12__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 399 / bench 321.2 = 1.24 (worst at B=1 CIN=0; best 272.5 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh21` |
| 294 | avens_s12__tt_025C_0v50.lib: fa_tgh21 internal_power | 23 of 24 values outside: CIN -> SUM fall: internal energy at (14.1421,): Liberty -0.0776 / bench 0.414 = -0.187 (mean of 2 input edges (A=0 B=0: 0.399, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 0.492 against 0.414 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh21` |
| 295 | avens_s12__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 3 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 419.7 / bench 347.6 = 1.21 (worst at B=1 CIN=0; best 271.6 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh25` |
| 296 | avens_s12__tt_025C_0v50.lib: fa_tgh25 internal_power | 15 of 24 values outside: B -> SUM rise: internal energy at (905.0967,): Liberty 2.006 / bench -0.5329 = -3.76 (mean of 2 input edges (A=0 CIN=0: 2.39, A=1 CIN=1: -3.45); Liberty: the sum of the switching outputs' rise/fall_power; error 2.54 against 2.37 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh25` |
| 297 | avens_s12__tt_025C_0v50.lib: ha internal_power | 8 of 24 values outside: B -> SUM rise: internal energy at (14.1421,): Liberty 0.7324 / bench 0.256 = 2.86 (mean of 1 input edges (A=0: 0.256); Liberty: the sum of the switching outputs' rise/fall_power; error 0.476 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt ha` |
| 298 | avens_s12__tt_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (14.1421,): Liberty 0.1373 / bench 0.02389 = 5.75 (mean of 1 input edges (B=1: 0.0239); Liberty: the sum of the switching outputs' rise/fall_power; error 0.113 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt nand2_1` |
| 299 | avens_s12__tt_025C_0v50.lib: nand2_2 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (14.1421,): Liberty 0.2392 / bench 0.06682 = 3.58 (mean of 1 input edges (B=1: 0.0668); Liberty: the sum of the switching outputs' rise/fall_power; error 0.172 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt nand2_2` |
| 300 | avens_s12__tt_025C_0v50.lib: oai21_1 internal_power | 2 of 18 values outside: A2 -> Y fall: internal energy at (14.1421,): Liberty 0.2676 / bench 0.1202 = 2.23 (mean of 1 input edges (A1=0 B1=1: 0.12); Liberty: the sum of the switching outputs' rise/fall_power; error 0.147 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt oai21_1` |
| 301 | avens_s12__tt_025C_0v50.lib: tinv internal_power | 4 of 12 values outside: A -> Z fall: internal energy at (14.1421,): Liberty 0.3684 / bench -0.003071 = -120 (mean of 1 input edges (EN=1: -0.00307); Liberty: the sum of the switching outputs' rise/fall_power; error 0.371 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt tinv` |
| 302 | avens_s12__tt_025C_0v50.lib: xnor2 internal_power | 2 of 12 values outside: B -> Y fall: internal energy at (14.1421,): Liberty 0.6747 / bench 0.5442 = 1.24 (mean of 2 input edges (A=0: 0.000363, A=1: 1.09); Liberty: the sum of the switching outputs' rise/fall_power; error 0.131 against 0.544 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt xnor2` |
| 303 | avens_s8__ss_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2865 / bench 0.1717 = 1.67 (mean of 1 input edges (A1=1 B1=0: 0.172); Liberty: the sum of the switching outputs' rise/fall_power; error 0.115 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss aoi21_1` |
| 304 | avens_s8__ss_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (84.8528,): Liberty 4.721 / bench 1.567 = 3.01 (error 3.15 against 1.57 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss dfxtp_1` |
| 305 | avens_s8__ss_025C_0v50.lib: dfxtp_1 leakage_power | 1 of 5 values outside: leakage_power when CLK&!D: Liberty 2.377 / bench 1.785 = 1.33 (mean over 0 stored values established) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss dfxtp_1` |
| 306 | avens_s8__ss_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (84.8528,): Liberty 2.322 / bench 1.032 = 2.25 (error 1.29 against 1.03 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss dlxtp_1` |
| 307 | avens_s8__ss_025C_0v50.lib: dlxtp_1 setup/hold | 1 of 16 values outside: D hold fall_constraint at (30.0, 30.0): Liberty -141.7 / bench n/a (passes at every offset down to -247.2 (step 106)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss dlxtp_1` |
| 308 | avens_s8__ss_025C_0v50.lib: fa_mirror28 internal_power | 13 of 36 values outside: B -> SUM rise: internal energy at (84.8528,): Liberty 0.8002 / bench 0.1251 = 6.4 (mean of 2 input edges (A=0 CIN=0: 0.077, A=1 CIN=1: 0.173); Liberty: the sum of the switching outputs' rise/fall_power; error 0.675 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_mirror28` |
| 309 | avens_s8__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3285 = 1.2 (worst at A=1 B=0; best 3281 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tg20` |
| 310 | avens_s8__ss_025C_0v50.lib: fa_tg20 internal_power | 35 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (84.8528,): Liberty 2.253 / bench -0.1235 = -18.2 (mean of 2 input edges (A=0 CIN=1: -1.01, A=1 CIN=0: 0.759); Liberty: the sum of the switching outputs' rise/fall_power; error 2.38 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tg20` |
| 311 | avens_s8__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 3 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3360 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh21` |
| 312 | avens_s8__ss_025C_0v50.lib: fa_tgh21 internal_power | 22 of 24 values outside: CIN -> SUM fall: internal energy at (84.8528,): Liberty -0.08393 / bench 0.4171 = -0.201 (mean of 2 input edges (A=0 B=0: 0.404, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 0.501 against 0.417 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh21` |
| 313 | avens_s8__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3988 / bench 3337 = 1.2 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 314 | avens_s8__ss_025C_0v50.lib: fa_tgh25 internal_power | 21 of 36 values outside: B -> SUM rise: internal energy at (5430.5801,): Liberty 1.97 / bench -0.6026 = -3.27 (mean of 2 input edges (A=0 CIN=0: 2.29, A=1 CIN=1: -3.5); Liberty: the sum of the switching outputs' rise/fall_power; error 2.57 against 2.37 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 315 | avens_s8__ss_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 10.19 / bench 8.411 = 1.21 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 316 | avens_s8__ss_025C_0v50.lib: ha internal_power | 6 of 24 values outside: B -> SUM rise: internal energy at (84.8528,): Liberty 0.6543 / bench 0.2007 = 3.26 (mean of 1 input edges (A=0: 0.201); Liberty: the sum of the switching outputs' rise/fall_power; error 0.454 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss ha` |
| 317 | avens_s8__ss_025C_0v50.lib: maj3 internal_power | 1 of 18 values outside: A -> X rise: internal energy at (84.8528,): Liberty 0.4752 / bench 0.3844 = 1.24 (mean of 2 input edges (B=0 C=1: 0.353, B=1 C=0: 0.416); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0908 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss maj3` |
| 318 | avens_s8__ss_025C_0v50.lib: mux2_1 internal_power | 2 of 18 values outside: A1 -> X rise: internal energy at (84.8528,): Liberty 0.5059 / bench 0.3994 = 1.27 (mean of 2 input edges (A0=0 S=1: 0.399, A0=1 S=1: 0.4); Liberty: the sum of the switching outputs' rise/fall_power; error 0.107 against 0.399 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss mux2_1` |
| 319 | avens_s8__ss_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (84.8528,): Liberty 0.1645 / bench 0.03554 = 4.63 (mean of 1 input edges (B=1: 0.0355); Liberty: the sum of the switching outputs' rise/fall_power; error 0.129 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss nand2_1` |
| 320 | avens_s8__ss_025C_0v50.lib: nand2_2 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (84.8528,): Liberty 0.2697 / bench 0.09274 = 2.91 (mean of 1 input edges (B=1: 0.0927); Liberty: the sum of the switching outputs' rise/fall_power; error 0.177 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss nand2_2` |
| 321 | avens_s8__ss_025C_0v50.lib: oai21_1 internal_power | 2 of 18 values outside: A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2864 / bench 0.138 = 2.07 (mean of 1 input edges (A1=0 B1=1: 0.138); Liberty: the sum of the switching outputs' rise/fall_power; error 0.148 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss oai21_1` |
| 322 | avens_s8__ss_025C_0v50.lib: tinv internal_power | 6 of 12 values outside: A -> Z fall: internal energy at (84.8528,): Liberty 0.5098 / bench 0.001627 = 313 (mean of 1 input edges (EN=1: 0.00163); Liberty: the sum of the switching outputs' rise/fall_power; error 0.508 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss tinv` |
| 323 | avens_s8__ss_025C_0v50.lib: xnor2 internal_power | 2 of 12 values outside: B -> Y fall: internal energy at (84.8528,): Liberty 0.6369 / bench 0.5215 = 1.22 (mean of 2 input edges (A=0: 0.0029, A=1: 1.04); Liberty: the sum of the switching outputs' rise/fall_power; error 0.115 against 0.522 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss xnor2` |
| 324 | avens_s8__tt_025C_0v50.lib: aoi21_1 internal_power | 1 of 18 values outside: A2 -> Y fall: internal energy at (14.1421,): Liberty 0.26 / bench 0.1473 = 1.77 (mean of 1 input edges (A1=1 B1=0: 0.147); Liberty: the sum of the switching outputs' rise/fall_power; error 0.113 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt aoi21_1` |
| 325 | avens_s8__tt_025C_0v50.lib: dfxtp_1 internal_power | 4 of 4 values outside: CLK -> Q fall: internal energy at (14.1421,): Liberty 4.651 / bench 1.576 = 2.95 (error 3.08 against 1.58 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt dfxtp_1` |
| 326 | avens_s8__tt_025C_0v50.lib: dlxtp_1 internal_power | 4 of 8 values outside: GATE -> Q rise: internal energy at (14.1421,): Liberty 2.287 / bench 1.023 = 2.24 (error 1.26 against 1.02 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt dlxtp_1` |
| 327 | avens_s8__tt_025C_0v50.lib: fa_mirror28 internal_power | 13 of 36 values outside: B -> SUM rise: internal energy at (14.1421,): Liberty 0.781 / bench 0.09942 = 7.86 (mean of 2 input edges (A=0 CIN=0: 0.0536, A=1 CIN=1: 0.145); Liberty: the sum of the switching outputs' rise/fall_power; error 0.682 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_mirror28` |
| 328 | avens_s8__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 554.5 = 1.31 (worst at A=0 B=1; best 553.6 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tg20` |
| 329 | avens_s8__tt_025C_0v50.lib: fa_tg20 internal_power | 33 of 36 values outside: B -> SUM fall, COUT rise: internal energy at (14.1421,): Liberty 2.252 / bench -0.1449 = -15.5 (mean of 2 input edges (A=0 CIN=1: -1.02, A=1 CIN=0: 0.731); Liberty: the sum of the switching outputs' rise/fall_power; error 2.4 against 0.791 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tg20` |
| 330 | avens_s8__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 391.3 / bench 313.4 = 1.25 (worst at B=1 CIN=0; best 270.2 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh21` |
| 331 | avens_s8__tt_025C_0v50.lib: fa_tgh21 internal_power | 23 of 24 values outside: CIN -> SUM fall: internal energy at (14.1421,): Liberty -0.07766 / bench 0.4165 = -0.186 (mean of 2 input edges (A=0 B=0: 0.404, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 0.494 against 0.417 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh21` |
| 332 | avens_s8__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 4 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 424.1 / bench 350.9 = 1.21 (worst at B=1 CIN=0; best 266.3 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |
| 333 | avens_s8__tt_025C_0v50.lib: fa_tgh25 internal_power | 15 of 24 values outside: B -> SUM rise: internal energy at (905.0967,): Liberty 1.948 / bench -0.5688 = -3.43 (mean of 2 input edges (A=0 CIN=0: 2.3, A=1 CIN=1: -3.44); Liberty: the sum of the switching outputs' rise/fall_power; error 2.52 against 2.37 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |
| 334 | avens_s8__tt_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN rise_capacitance: Liberty 10.15 / bench 8.402 = 1.21 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |
| 335 | avens_s8__tt_025C_0v50.lib: ha internal_power | 6 of 24 values outside: B -> SUM rise: internal energy at (14.1421,): Liberty 0.6419 / bench 0.1875 = 3.42 (mean of 1 input edges (A=0: 0.187); Liberty: the sum of the switching outputs' rise/fall_power; error 0.454 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt ha` |
| 336 | avens_s8__tt_025C_0v50.lib: maj3 internal_power | 1 of 18 values outside: A -> X rise: internal energy at (14.1421,): Liberty 0.4489 / bench 0.3648 = 1.23 (mean of 2 input edges (B=0 C=1: 0.335, B=1 C=0: 0.394); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0842 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt maj3` |
| 337 | avens_s8__tt_025C_0v50.lib: mux2_1 internal_power | 1 of 18 values outside: A1 -> X rise: internal energy at (14.1421,): Liberty 0.4881 / bench 0.3946 = 1.24 (mean of 2 input edges (A0=0 S=1: 0.394, A0=1 S=1: 0.395); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0935 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt mux2_1` |
| 338 | avens_s8__tt_025C_0v50.lib: nand2_1 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (14.1421,): Liberty 0.1512 / bench 0.02604 = 5.81 (mean of 1 input edges (B=1: 0.026); Liberty: the sum of the switching outputs' rise/fall_power; error 0.125 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt nand2_1` |
| 339 | avens_s8__tt_025C_0v50.lib: nand2_2 internal_power | 1 of 12 values outside: A -> Y fall: internal energy at (14.1421,): Liberty 0.27 / bench 0.07537 = 3.58 (mean of 1 input edges (B=1: 0.0754); Liberty: the sum of the switching outputs' rise/fall_power; error 0.195 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt nand2_2` |
| 340 | avens_s8__tt_025C_0v50.lib: oai21_1 internal_power | 2 of 18 values outside: A2 -> Y fall: internal energy at (14.1421,): Liberty 0.2656 / bench 0.1211 = 2.19 (mean of 1 input edges (A1=0 B1=1: 0.121); Liberty: the sum of the switching outputs' rise/fall_power; error 0.145 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt oai21_1` |
| 341 | avens_s8__tt_025C_0v50.lib: tinv internal_power | 4 of 12 values outside: A -> Z fall: internal energy at (14.1421,): Liberty 0.3653 / bench -0.004932 = -74.1 (mean of 1 input edges (EN=1: -0.00493); Liberty: the sum of the switching outputs' rise/fall_power; error 0.37 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt tinv` |
| 342 | avens_s8__tt_025C_0v50.lib: xnor2 internal_power | 1 of 12 values outside: B -> Y fall: internal energy at (14.1421,): Liberty 0.6266 / bench 0.5195 = 1.21 (mean of 2 input edges (A=0: -0.0143, A=1: 1.05); Liberty: the sum of the switching outputs' rise/fall_power; error 0.107 against 0.52 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt xnor2` |

## Area over the goal (SPEC 4.4)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 343 | avens_s8__fa_tgh25 | 1.25x fa_1 (25.02 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |
| 344 | avens_s8__fa_tg20 | 1.50x fa_1 (30.03 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |
| 345 | avens_s8__aoi21_1 | 1.25x a21oi_1 (6.26 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |

## Failing stacks (SPEC 7, issue 14)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 346 | avens_s8__rca4_fa_tgh21 | ss: carry delay 7.528 us (CIN0f->COUT3f) is 0.650x OpenSTA's 11.588 us, outside 0.75-1.33 | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s8` |
| 347 | avens_s10__rca4_fa_tgh21 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s10` |
| 348 | avens_s12__rca4_fa_tgh21 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s12` |
| 349 | avens_s8__rca4_fa_ptl8r | tt: 14 vector checks fail, first vector 1 011010101: COUT3=0.000 V, model 1; vector 4 101010101: COUT3=0.000 V, model 1; tt: OpenSTA on avens_s8__rca4_fa_ptl8r (tt): no path CIN0 -> COUT3 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF)); ss: OpenSTA on avens_s8__rca4_fa_ptl8r (ss): no path CIN0 -> COUT3 (avens_s8__ss_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF)) | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s8` |
| 350 | avens_s10__rca4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s10` |
| 351 | avens_s12__rca4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s12` |
| 352 | avens_s8__csa4_fa_ptl8r | tt: OpenSTA on avens_s8__csa4_fa_ptl8r (tt): no path CIN0 -> COUT0 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF)); ss: OpenSTA on avens_s8__csa4_fa_ptl8r (ss): no path CIN0 -> COUT0 (avens_s8__ss_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF)) | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s8` |
| 353 | avens_s10__csa4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s10` |
| 354 | avens_s12__csa4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s12` |

## Cells, corners and views the spec asks for that are not there

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 355 | cell buf_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_2 avens_s8` |
| 356 | cell buf_4 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_4 avens_s8` |
| 357 | cell buf_8 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_8 avens_s8` |
| 358 | cell clkbuf_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkbuf_2 avens_s8` |
| 359 | cell clkbuf_4 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkbuf_4 avens_s8` |
| 360 | cell clkinv_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkinv_1 avens_s8` |
| 361 | cell clkinv_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkinv_2 avens_s8` |
| 362 | cell nand3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify nand3_1 avens_s8` |
| 363 | cell nor3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify nor3_1 avens_s8` |
| 364 | cell and2_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify and2_1 avens_s8` |
| 365 | cell or2_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify or2_1 avens_s8` |
| 366 | cell a21o_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify a21o_1 avens_s8` |
| 367 | cell o21a_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify o21a_1 avens_s8` |
| 368 | cell a22oi_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify a22oi_1 avens_s8` |
| 369 | cell o22ai_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify o22ai_1 avens_s8` |
| 370 | cell mux2i_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify mux2i_1 avens_s8` |
| 371 | cell conb_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify conb_1 avens_s8` |
| 372 | cell dfrtp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dfrtp_1 avens_s8` |
| 373 | cell edfxtp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify edfxtp_1 avens_s8` |
| 374 | cell dlclkp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dlclkp_1 avens_s8` |
| 375 | cell dlygate4sd3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dlygate4sd3_1 avens_s8` |
| 376 | libs/avens_s8/lib/avens_s8__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 377 | libs/avens_s8/lib/avens_s8__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 378 | libs/avens_s8/lib/avens_s8__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 379 | libs/avens_s8/lib/avens_s8__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 380 | libs/avens_s8/lib/avens_s8__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 381 | libs/avens_s8/lib/avens_s8__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 382 | libs/avens_s8/lib/avens_s8__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 383 | libs/avens_s10/lib/avens_s10__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 384 | libs/avens_s10/lib/avens_s10__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 385 | libs/avens_s10/lib/avens_s10__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 386 | libs/avens_s10/lib/avens_s10__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 387 | libs/avens_s10/lib/avens_s10__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 388 | libs/avens_s10/lib/avens_s10__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 389 | libs/avens_s10/lib/avens_s10__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 390 | libs/avens_s12/lib/avens_s12__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 391 | libs/avens_s12/lib/avens_s12__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 392 | libs/avens_s12/lib/avens_s12__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 393 | libs/avens_s12/lib/avens_s12__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 394 | libs/avens_s12/lib/avens_s12__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 395 | libs/avens_s12/lib/avens_s12__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 396 | libs/avens_s12/lib/avens_s12__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 397 | libs/avens_s10s/lib/avens_s10s__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 398 | libs/avens_s10s/lib/avens_s10s__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 399 | libs/avens_s10s/lib/avens_s10s__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 400 | libs/avens_s10s/lib/avens_s10s__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 401 | libs/avens_s10s/lib/avens_s10s__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 402 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 403 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 404 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 405 | libs/avens_s10s/lib/avens_s10s__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 406 | libs/avens_s10s/lib/avens_s10s__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 407 | libs/avens_s12n/lib/avens_s12n__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 408 | libs/avens_s12n/lib/avens_s12n__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 409 | libs/avens_s12n/lib/avens_s12n__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 410 | libs/avens_s12n/lib/avens_s12n__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 411 | libs/avens_s12n/lib/avens_s12n__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 412 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 413 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 414 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 415 | libs/avens_s12n/lib/avens_s12n__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 416 | libs/avens_s12n/lib/avens_s12n__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 417 | libs/avens_s12s/lib/avens_s12s__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 418 | libs/avens_s12s/lib/avens_s12s__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 419 | libs/avens_s12s/lib/avens_s12s__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 420 | libs/avens_s12s/lib/avens_s12s__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 421 | libs/avens_s12s/lib/avens_s12s__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 422 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 423 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 424 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 425 | libs/avens_s12s/lib/avens_s12s__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 426 | libs/avens_s12s/lib/avens_s12s__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 427 | lef/avens_s8.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s8` |
| 428 | lef/avens_s10.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s10` |
| 429 | lef/avens_s12.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12` |
| 430 | lef/avens_s10s.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s10s` |
| 431 | lef/avens_s12n.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12n` |
| 432 | lef/avens_s12s.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12s` |
| 433 | platforms/avens_s8/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s8/config.mk` |
| 434 | platforms/avens_s10/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s10/config.mk` |
| 435 | platforms/avens_s12/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12/config.mk` |
| 436 | platforms/avens_s10s/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s10s/config.mk` |
| 437 | platforms/avens_s12n/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12n/config.mk` |
| 438 | platforms/avens_s12s/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12s/config.mk` |

## Issue goals not reached

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 439 | retarget at avens_s12: narrow or strong | narrow 16.4% fewer columns, strong 24.1% faster | narrow >= 20% fewer columns, or strong >= 25% faster | issue 16 | `make goals retarget` |
| 440 | best transmission-gate adder (fa_tgh21): area | 1.06x fa_1 | <= 0.8x fa_1 | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |
| 441 | best transmission-gate adder (fa_tgh21): tt energy | 2.46 fJ/vector (fa_1 2.26) | <= fa_1's | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |
| 442 | best transmission-gate adder (fa_tgh21): ss energy | 2.46 fJ/vector (fa_1 2.25) | <= fa_1's | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |

## Checks CI does not run (SPEC 9, SPEC 10)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 443 | avens_s8__ff_025C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 444 | avens_s8__ss_025C_0v50.lib: whole-file regeneration | 7 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 445 | avens_s8__tt_025C_0v50.lib: whole-file regeneration | 7 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 446 | avens_s8__tt_100C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 447 | avens_s8__tt_n40C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 448 | avens_s10__ff_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 449 | avens_s10__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 450 | avens_s10__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 451 | avens_s10__tt_100C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 452 | avens_s10__tt_n40C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 453 | avens_s12__ff_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 454 | avens_s12__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 455 | avens_s12__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 456 | avens_s12__tt_100C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 457 | avens_s12__tt_n40C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 458 | avens_s10s__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10s` |
| 459 | avens_s10s__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10s` |
| 460 | avens_s12n__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12n` |
| 461 | avens_s12n__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12n` |
| 462 | avens_s12s__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12s` |
| 463 | avens_s12s__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12s` |
| 464 | avens_s10s: proof of every cell | 0 of 43 cells proven in this run | every cell proven | SPEC 9, issue 16 | `make goals` |
| 465 | avens_s12n: proof of every cell | 0 of 43 cells proven in this run | every cell proven | SPEC 9, issue 16 | `make goals` |
| 466 | avens_s12s: proof of every cell | 0 of 43 cells proven in this run | every cell proven | SPEC 9, issue 16 | `make goals` |
| 467 | avens_s10: extracted simulation at ff, tt_n40C, tt_100C | 0 of 43 cells simulated in this run | every cell | SPEC 9 | `make corners` |
| 468 | avens_s12: extracted simulation at ff, tt_n40C, tt_100C | 0 of 43 cells simulated in this run | every cell | SPEC 9 | `make corners` |
| 469 | avens_s8__ff_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 470 | avens_s8__tt_100C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 471 | avens_s8__tt_n40C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 472 | avens_s10__ff_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 473 | avens_s10__tt_100C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 474 | avens_s10__tt_n40C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 475 | avens_s12__ff_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 476 | avens_s12__tt_100C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 477 | avens_s12__tt_n40C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 478 | avens_s10s__ss_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 479 | avens_s10s__tt_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 480 | avens_s12n__ss_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 481 | avens_s12n__tt_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 482 | avens_s12s__ss_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 483 | avens_s12s__tt_025C_0v50.lib: independent bench | 0 of 43 cells benched in this run | every cell re-measured by a bench that shares no code with the characterizer | SPEC 10, issue 23 | `make libcheck` |
| 484 | CI run time | 95.6 min on 2 cores (commit 7acfb6c, 2026-12-17) | within 60 min on 2 cores | SPEC 9 | `taskset -c 0,1 .ci/run on a clean clone; reports/ci_time.json` |
