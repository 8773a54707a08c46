# What is not met

Written by `python -m avens not-met` (run by `make` and `make test`; `.ci/run` prints it) from the build
and the committed views and reports; the goals are `avens/requirements.py`, the limits `avens/gates.py`.
One row per figure the spec or an issue asks for that the library does not meet yet; a row goes only when
its figure is met.
`make release` refuses while this list holds a row.

Rows: 602.

| kind | rows |
|---|---|
| Cells failing their proof (SPEC 4) | 45 |
| Pins short of access points (SPEC 4.1) | 0 |
| Cells without timing in a committed Liberty (dont_use, SPEC 6) | 194 |
| Liberty entries the independent bench does not reproduce (SPEC 10, issue 23) | 232 |
| Area over the goal (SPEC 4.4) | 3 |
| Failing stacks (SPEC 7, issue 14) | 9 |
| Cells, corners and views the spec asks for that are not there | 90 |
| Damage classes not implemented (SPEC 5) | 0 |
| Issue goals not reached | 4 |
| Checks CI does not run (SPEC 9, SPEC 10) | 25 |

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
| 22 | avens_s10s__xor_3t | sim tt: X 0.374/0.100 (vector 2 00: X=0.100 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify xor_3t avens_s10s` |
| 23 | avens_s10s__gdi_f1 | sim tt: Y 0.500/0.147 (vector 8 00: Y=0.147 V, model 0); sim ss: Y 0.500/0.133 (vector 8 00: Y=0.133 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f1 avens_s10s` |
| 24 | avens_s10s__gdi_f2 | sim tt: Y 0.300/0.000 (vector 6 11: Y=0.300 V, model 1); sim ss: Y 0.314/0.000 (vector 6 11: Y=0.314 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f2 avens_s10s` |
| 25 | avens_s10s__fa_ptl8 | sim tt: SUM 0.343/0.143, COUT 0.230/0.204 (vector 1 100: SUM=0.379 V, model 1); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.500 (vector 3 010: SUM=0.000 V, model 1); sim ss: SUM 0.440/0.128, COUT 0.324/0.189 (vector 2 000: SUM=0.127 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl8 avens_s10s` |
| 26 | avens_s10s__fa_ptl6 | sim tt: SUM 0.117/0.306, COUT 0.291/0.304 (vector 1 10101: SUM=0.117 V, model 1); sim restored_tt: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1); sim ss: SUM 0.132/0.271, COUT 0.301/0.267 (vector 1 10101: SUM=0.132 V, model 1); sim restored_ss: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl6 avens_s10s` |
| 27 | avens_s10s__fa_ptl10 | sim tt: SUM 0.029/0.177, COUT 0.192/0.241 (vector 2 000: SUM=0.177 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.097/0.158, COUT 0.277/0.231 (vector 2 000: SUM=0.158 V, model 0); sim restored_ss: SUM 0.000/0.000, COUT 0.500/0.500 (vector 7 001: SUM=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl10 avens_s10s` |
| 28 | avens_s10s__fa_gdi12 | sim tt: SUM 0.028/0.176, COUT 0.130/0.239 (vector 2 000: SUM=0.176 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.095/0.157, COUT 0.153/0.234 (vector 2 000: SUM=0.157 V, model 0); sim restored_ss: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_gdi12 avens_s10s` |
| 29 | avens_s10s__fa_serf | sim tt: SUM 0.271/0.092, COUT 0.129/0.148 (vector 1 100: COUT=0.105 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.286/0.016, COUT 0.152/0.134 (vector 1 100: COUT=0.109 V, model 0); sim restored_ss: SUM 0.000/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_serf avens_s10s` |
| 30 | avens_s12n__gdi_f1 | sim tt: Y 0.500/0.143 (vector 8 00: Y=0.143 V, model 0); sim ss: Y 0.500/0.124 (vector 8 00: Y=0.124 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f1 avens_s12n` |
| 31 | avens_s12n__gdi_f2 | sim tt: Y 0.286/0.000 (vector 6 11: Y=0.286 V, model 1); sim ss: Y 0.289/0.000 (vector 6 11: Y=0.289 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f2 avens_s12n` |
| 32 | avens_s12n__fa_ptl8 | sim tt: SUM 0.418/0.135, COUT 0.292/0.189 (vector 2 000: SUM=0.135 V, model 0); sim restored_tt: SUM 0.500/0.000, COUT 0.500/0.487 (vector 9 001: COUT=0.487 V, model 0); sim ss: SUM 0.473/0.117, COUT 0.312/0.166 (vector 2 000: SUM=0.117 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl8 avens_s12n` |
| 33 | avens_s12n__fa_ptl8r | sim tt: SUM 0.500/0.000, COUT 0.500/0.261 (vector 9 001: COUT=0.261 V, model 0) | DRC 0/0, LVS unique match, every vector within 5% of the rail at tt and ss | SPEC 4 | `python -m avens verify fa_ptl8r avens_s12n` |
| 34 | avens_s12n__fa_ptl6 | sim tt: SUM 0.101/0.425, COUT 0.279/0.424 (vector 1 10101: SUM=0.101 V, model 1); sim restored_tt: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1); sim ss: SUM 0.100/0.479, COUT 0.278/0.478 (vector 1 10101: SUM=0.100 V, model 1); sim restored_ss: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl6 avens_s12n` |
| 35 | avens_s12n__fa_ptl10 | sim tt: SUM 0.033/0.178, COUT 0.189/0.238 (vector 2 000: SUM=0.178 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.232/0.158, COUT 0.236/0.222 (vector 2 000: SUM=0.158 V, model 0); sim restored_ss: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl10 avens_s12n` |
| 36 | avens_s12n__fa_gdi12 | sim tt: SUM 0.034/0.178, COUT 0.104/0.227 (vector 2 000: SUM=0.178 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.234/0.158, COUT 0.104/0.219 (vector 2 000: SUM=0.158 V, model 0); sim restored_ss: SUM 0.000/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_gdi12 avens_s12n` |
| 37 | avens_s12n__fa_serf | sim tt: SUM 0.257/0.330, COUT 0.108/0.144 (vector 4 110: SUM=0.292 V, model 0); sim restored_tt: SUM 0.000/0.500, COUT 0.000/0.000 (vector 4 110: SUM=0.500 V, model 0); sim ss: SUM 0.260/0.445, COUT 0.110/0.124 (vector 4 110: SUM=0.410 V, model 0); sim restored_ss: SUM 0.000/0.500, COUT 0.000/0.000 (vector 4 110: SUM=0.500 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_serf avens_s12n` |
| 38 | avens_s12s__gdi_f1 | sim tt: Y 0.500/0.126 (vector 8 00: Y=0.126 V, model 0); sim ss: Y 0.500/0.109 (vector 8 00: Y=0.109 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f1 avens_s12s` |
| 39 | avens_s12s__gdi_f2 | sim tt: Y 0.315/0.000 (vector 6 11: Y=0.315 V, model 1); sim ss: Y 0.339/0.000 (vector 6 11: Y=0.339 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify gdi_f2 avens_s12s` |
| 40 | avens_s12s__fa_ptl8 | sim tt: SUM 0.366/0.124, COUT 0.260/0.178 (vector 2 000: SUM=0.124 V, model 0); sim restored_tt: SUM 0.500/0.000, COUT 0.013/0.000 (vector 22 011: COUT=0.013 V, model 1); sim ss: SUM 0.437/0.104, COUT 0.335/0.157 (vector 2 000: SUM=0.104 V, model 0) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl8 avens_s12s` |
| 41 | avens_s12s__fa_ptl8r | sim tt: SUM 0.500/0.000, COUT 0.500/0.347 (vector 9 001: COUT=0.347 V, model 0) | DRC 0/0, LVS unique match, every vector within 5% of the rail at tt and ss | SPEC 4 | `python -m avens verify fa_ptl8r avens_s12s` |
| 42 | avens_s12s__fa_ptl6 | sim tt: SUM 0.130/0.276, COUT 0.303/0.271 (vector 1 10101: SUM=0.130 V, model 1); sim restored_tt: SUM 0.000/0.500, COUT 0.500/0.500 (vector 1 10101: SUM=0.000 V, model 1); sim ss: SUM 0.161/0.200, COUT 0.322/0.201 (vector 1 10101: SUM=0.161 V, model 1); sim restored_ss: SUM 0.000/0.000, COUT 0.500/0.000 (vector 1 10101: SUM=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl6 avens_s12s` |
| 43 | avens_s12s__fa_ptl10 | sim tt: SUM 0.047/0.153, COUT 0.227/0.217 (vector 2 000: SUM=0.153 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.096 V, model 1); sim ss: SUM 0.166/0.131, COUT 0.302/0.197 (vector 2 000: SUM=0.131 V, model 0); sim restored_ss: SUM 0.000/0.000, COUT 0.500/0.000 (vector 7 001: SUM=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_ptl10 avens_s12s` |
| 44 | avens_s12s__fa_gdi12 | sim tt: SUM 0.046/0.153, COUT 0.144/0.224 (vector 2 000: SUM=0.153 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.163/0.131, COUT 0.178/0.208 (vector 2 000: SUM=0.131 V, model 0); sim restored_ss: SUM 0.000/0.000, COUT 0.000/0.500 (vector 4 110: COUT=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_gdi12 avens_s12s` |
| 45 | avens_s12s__fa_serf | sim tt: SUM 0.279/0.018, COUT 0.141/0.147 (vector 1 100: COUT=0.108 V, model 0); sim restored_tt: SUM 0.000/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1); sim ss: SUM 0.300/0.004, COUT 0.176/0.138 (vector 1 100: COUT=0.115 V, model 0); sim restored_ss: SUM 0.000/0.000, COUT 0.000/0.000 (vector 4 110: COUT=0.000 V, model 1) | levels within 20% of each rail (<= 0.10 V, >= 0.40 V) at tt and ss; restored within 5% | SPEC 4 | `python -m avens verify fa_serf avens_s12s` |

## Cells without timing in a committed Liberty (dont_use, SPEC 6)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 46 | avens_s8__ff_025C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 2.42 ns, interpolated 4.015 ns (65.9% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s8 ff` |
| 47 | avens_s8__ff_025C_0v50.lib: schmitt_buf_lh | not characterized: fails its extracted simulation at ff (hyst_ff: hysteresis 24.8 mV < 5% of VDD; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char schmitt_buf_lh avens_s8 ff` |
| 48 | avens_s8__ff_025C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at ff (ff: vector 3 01: X=0.334 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 ff` |
| 49 | avens_s8__ff_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 ff` |
| 50 | avens_s8__ff_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 ff` |
| 51 | avens_s8__ff_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 ff` |
| 52 | avens_s8__ff_025C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at ff (ff: vector 3 010: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 ff` |
| 53 | avens_s8__ff_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 ff` |
| 54 | avens_s8__ff_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 ff` |
| 55 | avens_s8__ff_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 ff` |
| 56 | avens_s8__ff_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 ff` |
| 57 | avens_s8__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 ss` |
| 58 | avens_s8__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 ss` |
| 59 | avens_s8__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 ss` |
| 60 | avens_s8__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 ss` |
| 61 | avens_s8__ss_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 ss` |
| 62 | avens_s8__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 ss` |
| 63 | avens_s8__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 ss` |
| 64 | avens_s8__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 ss` |
| 65 | avens_s8__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 ss` |
| 66 | avens_s8__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 tt` |
| 67 | avens_s8__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt` |
| 68 | avens_s8__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt` |
| 69 | avens_s8__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt` |
| 70 | avens_s8__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 tt` |
| 71 | avens_s8__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt` |
| 72 | avens_s8__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt` |
| 73 | avens_s8__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt` |
| 74 | avens_s8__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt` |
| 75 | avens_s8__tt_100C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 6.123 ns, interpolated 5.389 ns (12.0% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s8 tt_100C` |
| 76 | avens_s8__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt_100C` |
| 77 | avens_s8__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt_100C` |
| 78 | avens_s8__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt_100C` |
| 79 | avens_s8__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt_100C` |
| 80 | avens_s8__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt_100C` |
| 81 | avens_s8__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt_100C` |
| 82 | avens_s8__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt_100C` |
| 83 | avens_s8__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s8 tt_n40C` |
| 84 | avens_s8__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.152 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s8 tt_n40C` |
| 85 | avens_s8__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s8 tt_n40C` |
| 86 | avens_s8__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s8 tt_n40C` |
| 87 | avens_s8__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s8 tt_n40C` |
| 88 | avens_s8__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s8 tt_n40C` |
| 89 | avens_s8__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s8 tt_n40C` |
| 90 | avens_s8__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s8 tt_n40C` |
| 91 | avens_s8__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s8 tt_n40C` |
| 92 | avens_s8__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s8 tt_n40C` |
| 93 | avens_s10__ff_025C_0v50.lib: schmitt_buf_lh | not characterized: fails its extracted simulation at ff (hyst_ff: hysteresis 24.8 mV < 5% of VDD; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char schmitt_buf_lh avens_s10 ff` |
| 94 | avens_s10__ff_025C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at ff (ff: vector 3 01: X=0.334 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 ff` |
| 95 | avens_s10__ff_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 ff` |
| 96 | avens_s10__ff_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 ff` |
| 97 | avens_s10__ff_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 ff` |
| 98 | avens_s10__ff_025C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at ff (ff: vector 3 010: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 ff` |
| 99 | avens_s10__ff_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 ff` |
| 100 | avens_s10__ff_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 ff` |
| 101 | avens_s10__ff_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 ff` |
| 102 | avens_s10__ff_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 ff` |
| 103 | avens_s10__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 ss` |
| 104 | avens_s10__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 ss` |
| 105 | avens_s10__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 ss` |
| 106 | avens_s10__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 ss` |
| 107 | avens_s10__ss_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 ss` |
| 108 | avens_s10__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 ss` |
| 109 | avens_s10__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 ss` |
| 110 | avens_s10__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 ss` |
| 111 | avens_s10__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 ss` |
| 112 | avens_s10__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 tt` |
| 113 | avens_s10__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt` |
| 114 | avens_s10__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt` |
| 115 | avens_s10__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt` |
| 116 | avens_s10__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 tt` |
| 117 | avens_s10__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt` |
| 118 | avens_s10__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt` |
| 119 | avens_s10__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt` |
| 120 | avens_s10__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt` |
| 121 | avens_s10__tt_100C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 8.72 ns, interpolated 5.817 ns (33.3% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s10 tt_100C` |
| 122 | avens_s10__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt_100C` |
| 123 | avens_s10__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt_100C` |
| 124 | avens_s10__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt_100C` |
| 125 | avens_s10__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt_100C` |
| 126 | avens_s10__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt_100C` |
| 127 | avens_s10__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt_100C` |
| 128 | avens_s10__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt_100C` |
| 129 | avens_s10__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s10 tt_n40C` |
| 130 | avens_s10__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.151 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10 tt_n40C` |
| 131 | avens_s10__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10 tt_n40C` |
| 132 | avens_s10__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10 tt_n40C` |
| 133 | avens_s10__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10 tt_n40C` |
| 134 | avens_s10__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10 tt_n40C` |
| 135 | avens_s10__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10 tt_n40C` |
| 136 | avens_s10__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10 tt_n40C` |
| 137 | avens_s10__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10 tt_n40C` |
| 138 | avens_s10__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10 tt_n40C` |
| 139 | avens_s12__ff_025C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 9.226 ns, interpolated 4.751 ns (48.5% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s12 ff` |
| 140 | avens_s12__ff_025C_0v50.lib: schmitt_buf_lh | not characterized: fails its extracted simulation at ff (hyst_ff: hysteresis 24.6 mV < 5% of VDD; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char schmitt_buf_lh avens_s12 ff` |
| 141 | avens_s12__ff_025C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at ff (ff: vector 3 01: X=0.334 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 ff` |
| 142 | avens_s12__ff_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 ff` |
| 143 | avens_s12__ff_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 ff` |
| 144 | avens_s12__ff_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 ff` |
| 145 | avens_s12__ff_025C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at ff (ff: vector 3 010: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 ff` |
| 146 | avens_s12__ff_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 ff` |
| 147 | avens_s12__ff_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 ff` |
| 148 | avens_s12__ff_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 ff` |
| 149 | avens_s12__ff_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 ff` |
| 150 | avens_s12__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 ss` |
| 151 | avens_s12__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 ss` |
| 152 | avens_s12__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 ss` |
| 153 | avens_s12__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 ss` |
| 154 | avens_s12__ss_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 ss` |
| 155 | avens_s12__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 ss` |
| 156 | avens_s12__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 ss` |
| 157 | avens_s12__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 ss` |
| 158 | avens_s12__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 ss` |
| 159 | avens_s12__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 tt` |
| 160 | avens_s12__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt` |
| 161 | avens_s12__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt` |
| 162 | avens_s12__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt` |
| 163 | avens_s12__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 tt` |
| 164 | avens_s12__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt` |
| 165 | avens_s12__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt` |
| 166 | avens_s12__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt` |
| 167 | avens_s12__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt` |
| 168 | avens_s12__tt_100C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 10.6 ns, interpolated 6.384 ns (39.8% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s12 tt_100C` |
| 169 | avens_s12__tt_100C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt_100C` |
| 170 | avens_s12__tt_100C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt_100C` |
| 171 | avens_s12__tt_100C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt_100C` |
| 172 | avens_s12__tt_100C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt_100C` |
| 173 | avens_s12__tt_100C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt_100C` |
| 174 | avens_s12__tt_100C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt_100C` |
| 175 | avens_s12__tt_100C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt_100C` |
| 176 | avens_s12__tt_n40C_0v50.lib: tieh | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: HI=0.443 V under 1e+09 ohm; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tieh avens_s12 tt_n40C` |
| 177 | avens_s12__tt_n40C_0v50.lib: xor_3t | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 2 00: X=0.151 V, model 0; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12 tt_n40C` |
| 178 | avens_s12__tt_n40C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12 tt_n40C` |
| 179 | avens_s12__tt_n40C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12 tt_n40C` |
| 180 | avens_s12__tt_n40C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12 tt_n40C` |
| 181 | avens_s12__tt_n40C_0v50.lib: fa_ptl8r | not characterized: fails its extracted simulation at tt_n40C (tt_n40C: vector 1 100: SUM=0.000 V, model 1; see reports/corners.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12 tt_n40C` |
| 182 | avens_s12__tt_n40C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12 tt_n40C` |
| 183 | avens_s12__tt_n40C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12 tt_n40C` |
| 184 | avens_s12__tt_n40C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12 tt_n40C` |
| 185 | avens_s12__tt_n40C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12 tt_n40C` |
| 186 | avens_s10s__ss_025C_0v50.lib: xor_3t | not characterized: fails its verification (build/avens_s10s/xor_3t/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10s ss` |
| 187 | avens_s10s__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10s ss` |
| 188 | avens_s10s__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10s ss` |
| 189 | avens_s10s__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10s ss` |
| 190 | avens_s10s__ss_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10s ss` |
| 191 | avens_s10s__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10s ss` |
| 192 | avens_s10s__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10s ss` |
| 193 | avens_s10s__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10s ss` |
| 194 | avens_s10s__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10s ss` |
| 195 | avens_s10s__tt_025C_0v50.lib: xor_3t | not characterized: fails its verification (build/avens_s10s/xor_3t/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s10s tt` |
| 196 | avens_s10s__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s10s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s10s tt` |
| 197 | avens_s10s__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s10s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s10s tt` |
| 198 | avens_s10s__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s10s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s10s tt` |
| 199 | avens_s10s__tt_025C_0v50.lib: fa_ptl8r | not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s10s tt` |
| 200 | avens_s10s__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s10s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s10s tt` |
| 201 | avens_s10s__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s10s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s10s tt` |
| 202 | avens_s10s__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s10s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s10s tt` |
| 203 | avens_s10s__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s10s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s10s tt` |
| 204 | avens_s12n__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12n ss` |
| 205 | avens_s12n__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12n/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12n ss` |
| 206 | avens_s12n__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12n/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12n ss` |
| 207 | avens_s12n__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12n/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12n ss` |
| 208 | avens_s12n__ss_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12n/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12n ss` |
| 209 | avens_s12n__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12n/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12n ss` |
| 210 | avens_s12n__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12n/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12n ss` |
| 211 | avens_s12n__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12n/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12n ss` |
| 212 | avens_s12n__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12n/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12n ss` |
| 213 | avens_s12n__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12n tt` |
| 214 | avens_s12n__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12n/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12n tt` |
| 215 | avens_s12n__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12n/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12n tt` |
| 216 | avens_s12n__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12n/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12n tt` |
| 217 | avens_s12n__tt_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12n/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12n tt` |
| 218 | avens_s12n__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12n/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12n tt` |
| 219 | avens_s12n__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12n/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12n tt` |
| 220 | avens_s12n__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12n/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12n tt` |
| 221 | avens_s12n__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12n/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12n tt` |
| 222 | avens_s12s__ss_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12s ss` |
| 223 | avens_s12s__ss_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12s ss` |
| 224 | avens_s12s__ss_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12s ss` |
| 225 | avens_s12s__ss_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12s ss` |
| 226 | avens_s12s__ss_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12s/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12s ss` |
| 227 | avens_s12s__ss_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12s ss` |
| 228 | avens_s12s__ss_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12s ss` |
| 229 | avens_s12s__ss_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12s ss` |
| 230 | avens_s12s__ss_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12s ss` |
| 231 | avens_s12s__tt_025C_0v50.lib: xor_3t | not characterized: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char xor_3t avens_s12s tt` |
| 232 | avens_s12s__tt_025C_0v50.lib: gdi_f1 | not characterized: fails its verification (build/avens_s12s/gdi_f1/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f1 avens_s12s tt` |
| 233 | avens_s12s__tt_025C_0v50.lib: gdi_f2 | not characterized: fails its verification (build/avens_s12s/gdi_f2/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char gdi_f2 avens_s12s tt` |
| 234 | avens_s12s__tt_025C_0v50.lib: fa_ptl8 | not characterized: fails its verification (build/avens_s12s/fa_ptl8/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8 avens_s12s tt` |
| 235 | avens_s12s__tt_025C_0v50.lib: fa_ptl8r | not characterized: fails its verification (build/avens_s12s/fa_ptl8r/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl8r avens_s12s tt` |
| 236 | avens_s12s__tt_025C_0v50.lib: fa_ptl6 | not characterized: fails its verification (build/avens_s12s/fa_ptl6/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl6 avens_s12s tt` |
| 237 | avens_s12s__tt_025C_0v50.lib: fa_ptl10 | not characterized: fails its verification (build/avens_s12s/fa_ptl10/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_ptl10 avens_s12s tt` |
| 238 | avens_s12s__tt_025C_0v50.lib: fa_gdi12 | not characterized: fails its verification (build/avens_s12s/fa_gdi12/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_gdi12 avens_s12s tt` |
| 239 | avens_s12s__tt_025C_0v50.lib: fa_serf | not characterized: fails its verification (build/avens_s12s/fa_serf/result.json; see reports/status.md) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char fa_serf avens_s12s tt` |

## Liberty entries the independent bench does not reproduce (SPEC 10, issue 23)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 240 | avens_s10__ff_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (14.1421, 3.1623): Liberty 91.88 / bench 123.8 = 0.742 (worst at B=0 CIN=1; best 70.35 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ff fa_tg20` |
| 241 | avens_s10__ff_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) fall_transition at (14.1421, 3.1623): Liberty 14.05 / bench 11.59 = 1.21 (worst at A=1 B=1; best 11.57 at A=0 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ff fa_tg20` |
| 242 | avens_s10__ff_025C_0v50.lib: fa_tgh21 rise/fall_transition | 6 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 245.1 / bench 135.9 = 1.8 (worst at A=1 CIN=0; best 118.9 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ff fa_tgh21` |
| 243 | avens_s10__ff_025C_0v50.lib: fa_tgh25 rise/fall_transition | 9 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 257.2 / bench 147.3 = 1.75 (worst at A=1 CIN=0; best 118.7 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ff fa_tgh25` |
| 244 | avens_s10__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3281 = 1.2 (worst at A=1 B=0; best 3277 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tg20` |
| 245 | avens_s10__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3361 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh21` |
| 246 | avens_s10__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3991 / bench 3345 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss fa_tgh25` |
| 247 | avens_s10__ss_025C_0v50.lib: tinv cell_rise/cell_fall | 1 of 18 values outside: EN->Z disable cell_fall at (5430.5801,): Liberty 556 / bench 624.8 = 0.89 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 ss tinv` |
| 248 | avens_s10__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 553.9 = 1.32 (worst at A=0 B=1; best 553.1 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tg20` |
| 249 | avens_s10__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 397 / bench 316.1 = 1.26 (worst at B=1 CIN=0; best 270.9 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh21` |
| 250 | avens_s10__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 3 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 418.6 / bench 345.2 = 1.21 (worst at B=1 CIN=0; best 268.6 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt fa_tgh25` |
| 251 | avens_s10__tt_100C_0v50.lib: aoi21_1 cell_rise/cell_fall | 3 of 18 values outside: B1->Y cell_rise at (905.0967, 18.9737): Liberty 42.54 / bench 56.68 = 0.751 (worst at A1=1 A2=0; best 47.01 at A1=0 A2=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C aoi21_1` |
| 252 | avens_s10__tt_100C_0v50.lib: buf_1 rise/fall_transition | 1 of 6 values outside: A->X fall_transition at (905.0967, 18.9737): Liberty 65.92 / bench 58.07 = 1.14 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C buf_1` |
| 253 | avens_s10__tt_100C_0v50.lib: clkbuf_1 rise/fall_transition | 1 of 6 values outside: A->X fall_transition at (905.0967, 18.9737): Liberty 65.92 / bench 58.07 = 1.14 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C clkbuf_1` |
| 254 | avens_s10__tt_100C_0v50.lib: dfxtp_1 min_period | 1 of 1 values outside: CLK min_period: Liberty 101.5 / bench n/a (works from 91.35, fails at none (toggle flip-flop)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C dfxtp_1` |
| 255 | avens_s10__tt_100C_0v50.lib: dlxtp_1 cell_rise/cell_fall | 2 of 12 values outside: D->Q cell_fall at (905.0967, 18.9737): Liberty -0.8664 / bench 1.701 = -0.509 (transparent) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C dlxtp_1` |
| 256 | avens_s10__tt_100C_0v50.lib: dlxtp_1 rise/fall_transition | 1 of 12 values outside: D->Q fall_transition at (905.0967, 18.9737): Liberty 74.26 / bench 66.56 = 1.12 (transparent) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C dlxtp_1` |
| 257 | avens_s10__tt_100C_0v50.lib: dlxtp_1 setup/hold | 2 of 16 values outside: D setup fall_constraint at (1280.0, 5.0): Liberty 2834 / bench n/a (fails at every offset up to 3117 (step 283)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C dlxtp_1` |
| 258 | avens_s10__tt_100C_0v50.lib: fa_mirror28 cell_rise/cell_fall | 9 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) cell_fall at (905.0967, 18.9737): Liberty -5.448 / bench 1.747 = -3.12 (worst at A=1 B=1; best -23.3 at A=0 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_mirror28` |
| 259 | avens_s10__tt_100C_0v50.lib: fa_mirror28 rise/fall_transition | 6 of 54 values outside: CIN->SUM negative_unate when (!A&B)/(!B&A) rise_transition at (1280.0, 30.0): Liberty 49.34 / bench 27.44 = 1.8 (worst at A=1 B=0; best 26.79 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_mirror28` |
| 260 | avens_s10__tt_100C_0v50.lib: fa_ptl8r cell_rise/cell_fall | 1 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) cell_rise at (905.0967, 18.9737): Liberty -117.8 / bench -106.6 = 1.11 (worst at A=1 CIN=0; best -125.6 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_ptl8r` |
| 261 | avens_s10__tt_100C_0v50.lib: fa_ptl8r rise/fall_transition | 4 of 54 values outside: A->SUM positive_unate when (!B&!CIN)/(B&CIN) rise_transition at (905.0967, 18.9737): Liberty 44.93 / bench 38.65 = 1.16 (worst at B=0 CIN=0; best 31.13 at B=1 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_ptl8r` |
| 262 | avens_s10__tt_100C_0v50.lib: fa_ptl8r pin capacitance | 6 of 9 values outside: B fall_capacitance: Liberty 581.5 / bench 30.42 = 19.1 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_ptl8r` |
| 263 | avens_s10__tt_100C_0v50.lib: fa_tg20 rise/fall_transition | 2 of 54 values outside: A->COUT rise_transition at (14.1421, 3.1623): Liberty 36.77 / bench 55.56 = 0.662 (worst at B=0 CIN=1; best 15.22 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_tg20` |
| 264 | avens_s10__tt_100C_0v50.lib: fa_tg20 pin capacitance | 1 of 9 values outside: CIN fall_capacitance: Liberty 14.3 / bench 11.49 = 1.24 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_tg20` |
| 265 | avens_s10__tt_100C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: B->COUT rise_transition at (905.0967, 18.9737): Liberty 84 / bench 64.3 = 1.31 (worst at A=1 CIN=0; best 51.2 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_tgh21` |
| 266 | avens_s10__tt_100C_0v50.lib: fa_tgh21 pin capacitance | 1 of 9 values outside: CIN fall_capacitance: Liberty 13.61 / bench 10.97 = 1.24 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_tgh21` |
| 267 | avens_s10__tt_100C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->COUT fall_transition at (905.0967, 18.9737): Liberty 69.34 / bench 60.89 = 1.14 (worst at A=1 B=0; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_tgh25` |
| 268 | avens_s10__tt_100C_0v50.lib: fa_tgh25 pin capacitance | 1 of 9 values outside: CIN fall_capacitance: Liberty 11.41 / bench 9.299 = 1.23 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C fa_tgh25` |
| 269 | avens_s10__tt_100C_0v50.lib: ha cell_rise/cell_fall | 3 of 36 values outside: A->SUM positive_unate when !B cell_fall at (905.0967, 18.9737): Liberty -22.73 / bench -18.85 = 1.21 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C ha` |
| 270 | avens_s10__tt_100C_0v50.lib: ha rise/fall_transition | 3 of 36 values outside: A->SUM positive_unate when !B fall_transition at (905.0967, 18.9737): Liberty 66.32 / bench 58.84 = 1.13 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C ha` |
| 271 | avens_s10__tt_100C_0v50.lib: inv_1 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (905.0967, 18.9737): Liberty -3.86 / bench 10.11 = -0.382 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C inv_1` |
| 272 | avens_s10__tt_100C_0v50.lib: inv_2 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (905.0967, 18.9737): Liberty -88.6 / bench -80.2 = 1.1 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C inv_2` |
| 273 | avens_s10__tt_100C_0v50.lib: maj3 cell_rise/cell_fall | 3 of 18 values outside: B->X cell_fall at (905.0967, 18.9737): Liberty -11.15 / bench -4.76 = 2.34 (worst at A=1 C=0; best -35.15 at A=0 C=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C maj3` |
| 274 | avens_s10__tt_100C_0v50.lib: maj3 rise/fall_transition | 1 of 18 values outside: C->X fall_transition at (905.0967, 18.9737): Liberty 67.35 / bench 60.29 = 1.12 (worst at A=1 B=0; best 57.92 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C maj3` |
| 275 | avens_s10__tt_100C_0v50.lib: mux2_1 cell_rise/cell_fall | 3 of 24 values outside: A1->X cell_fall at (905.0967, 18.9737): Liberty -23.39 / bench -18.12 = 1.29 (worst at A0=1 S=1; best -29.62 at A0=0 S=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C mux2_1` |
| 276 | avens_s10__tt_100C_0v50.lib: mux2_1 rise/fall_transition | 4 of 24 values outside: S->X negative_unate when !A1&A0 rise_transition at (905.0967, 18.9737): Liberty 36 / bench 18.87 = 1.91 (worst at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C mux2_1` |
| 277 | avens_s10__tt_100C_0v50.lib: nand2_1 cell_rise/cell_fall | 2 of 12 values outside: B->Y cell_rise at (905.0967, 18.9737): Liberty 12.73 / bench 27.41 = 0.465 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C nand2_1` |
| 278 | avens_s10__tt_100C_0v50.lib: nand2_2 cell_rise/cell_fall | 2 of 12 values outside: A->Y cell_rise at (905.0967, 18.9737): Liberty -63.56 / bench -55.52 = 1.14 (worst at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C nand2_2` |
| 279 | avens_s10__tt_100C_0v50.lib: nor2_1 cell_rise/cell_fall | 2 of 12 values outside: B->Y cell_rise at (905.0967, 18.9737): Liberty 34.89 / bench 49.36 = 0.707 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C nor2_1` |
| 280 | avens_s10__tt_100C_0v50.lib: oai21_1 cell_rise/cell_fall | 3 of 18 values outside: B1->Y cell_rise at (905.0967, 18.9737): Liberty 21.41 / bench 36.13 = 0.593 (worst at A1=1 A2=1; best 28.14 at A1=1 A2=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C oai21_1` |
| 281 | avens_s10__tt_100C_0v50.lib: schmitt_buf rise/fall_transition | 1 of 6 values outside: A->X rise_transition at (1280.0, 30.0): Liberty 50.76 / bench 41.05 = 1.24 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C schmitt_buf` |
| 282 | avens_s10__tt_100C_0v50.lib: schmitt_buf_hl rise/fall_transition | 2 of 6 values outside: A->X rise_transition at (905.0967, 18.9737): Liberty 43.24 / bench 38.56 = 1.12 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C schmitt_buf_hl` |
| 283 | avens_s10__tt_100C_0v50.lib: xnor2 cell_rise/cell_fall | 2 of 24 values outside: A->Y negative_unate when !B cell_rise at (905.0967, 18.9737): Liberty 35.01 / bench 49.8 = 0.703 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C xnor2` |
| 284 | avens_s10__tt_100C_0v50.lib: xor2 cell_rise/cell_fall | 3 of 24 values outside: A->X positive_unate when !B cell_fall at (905.0967, 18.9737): Liberty -23.74 / bench -19.52 = 1.22 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C xor2` |
| 285 | avens_s10__tt_100C_0v50.lib: xor2 rise/fall_transition | 2 of 24 values outside: B->X positive_unate when !A fall_transition at (905.0967, 18.9737): Liberty 65.63 / bench 58.76 = 1.12 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C xor2` |
| 286 | avens_s10__tt_100C_0v50.lib: xor_3t cell_rise/cell_fall | 4 of 24 values outside: B->X positive_unate when !A cell_fall at (905.0967, 18.9737): Liberty 44.74 / bench 25.34 = 1.77 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C xor_3t` |
| 287 | avens_s10__tt_100C_0v50.lib: xor_3t rise/fall_transition | 4 of 24 values outside: B->X positive_unate when !A rise_transition at (640.0, 30.0): Liberty 459.8 / bench 315.3 = 1.46 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C xor_3t` |
| 288 | avens_s10__tt_100C_0v50.lib: xor_3t pin capacitance | 4 of 6 values outside: B fall_capacitance: Liberty 350.1 / bench 19.72 = 17.8 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_100C xor_3t` |
| 289 | avens_s10__tt_n40C_0v50.lib: dfxtp_1 setup/hold | 1 of 16 values outside: D setup fall_constraint at (76800.0, 76800.0): Liberty 118.7 / bench n/a (passes at every offset down to 106.8 (step 11.9)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C dfxtp_1` |
| 290 | avens_s10__tt_n40C_0v50.lib: dfxtp_1 leakage_power | 9 of 11 values outside: leakage states held (the stored value did not hold: CLK=0 D=0 IQ=0 IQ_N=1 (Q at 0.4999999 V); CLK=0 D=1 IQ=0 IQ_N=1 (Q at 0.4999999 V)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C dfxtp_1` |
| 291 | avens_s10__tt_n40C_0v50.lib: dlxtp_1 rise/fall_transition | 1 of 12 values outside: GATE->Q fall_transition at (54305.8008, 18.9737): Liberty 2260 / bench 2050 = 1.1 | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C dlxtp_1` |
| 292 | avens_s10__tt_n40C_0v50.lib: dlxtp_1 leakage_power | 2 of 8 values outside: leakage_power when !D&!GATE&!IQ at D=0 GATE=0 IQ=0 IQ_N=1: Liberty 0.005128 / bench 0.008707 = 0.589 (still moving by more than 1% at the end) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C dlxtp_1` |
| 293 | avens_s10__tt_n40C_0v50.lib: fa_tg20 rise/fall_transition | 11 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (848.5281, 3.1623): Liberty 2219 / bench 1603 = 1.38 (worst at A=1 CIN=0; best 1327 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C fa_tg20` |
| 294 | avens_s10__tt_n40C_0v50.lib: fa_tgh21 rise/fall_transition | 15 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.111e+04 / bench 3928 = 2.83 (worst at B=0 CIN=1; best 3422 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C fa_tgh21` |
| 295 | avens_s10__tt_n40C_0v50.lib: fa_tgh25 leakage_power | 9 of 9 values outside: leakage_power when !A&!B&!CIN: Liberty 0.009599 / bench 0.007412 = 1.3 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C fa_tgh25` |
| 296 | avens_s10__tt_n40C_0v50.lib: fa_tgh25 rise/fall_transition | 14 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.187e+04 / bench 3980 = 2.98 (worst at B=1 CIN=0; best 3891 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C fa_tgh25` |
| 297 | avens_s10__tt_n40C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN fall_capacitance: Liberty 10.36 / bench 8.556 = 1.21 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C fa_tgh25` |
| 298 | avens_s10__tt_n40C_0v50.lib: ha leakage_power | 5 of 5 values outside: leakage_power when !A&!B: Liberty 0.007866 / bench 0.005781 = 1.36 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C ha` |
| 299 | avens_s10__tt_n40C_0v50.lib: inv_8 leakage_power | 1 of 3 values outside: leakage_power when !A: Liberty 0.005039 / bench 0.003219 = 1.57 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C inv_8` |
| 300 | avens_s10__tt_n40C_0v50.lib: mux2_1 rise/fall_transition | 2 of 24 values outside: S->X negative_unate when !A1&A0 fall_transition at (54305.8008, 18.9737): Liberty 2254 / bench 1941 = 1.16 (worst at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C mux2_1` |
| 301 | avens_s10__tt_n40C_0v50.lib: nand2_2 leakage_power | 1 of 5 values outside: leakage_power when !A&!B: Liberty 0.0007775 / bench 0.001138 = 0.683 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C nand2_2` |
| 302 | avens_s10__tt_n40C_0v50.lib: oai21_1 leakage_power | 3 of 9 values outside: leakage_power when A1&!A2&!B1: Liberty 0.000639 / bench 0.0008458 = 0.755 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C oai21_1` |
| 303 | avens_s10__tt_n40C_0v50.lib: schmitt_buf_lh rise/fall_transition | 1 of 6 values outside: A->X fall_transition at (54305.8008, 18.9737): Liberty 2112 / bench 1871 = 1.13 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C schmitt_buf_lh` |
| 304 | avens_s10__tt_n40C_0v50.lib: tinv cell_rise/cell_fall | 1 of 18 values outside: EN->Z disable cell_rise at (848.5281,): Liberty -36.45 / bench -187.4 = 0.195 (worst at A=1; the driver's current into Z held at VDD / 2 down to 10%) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C tinv` |
| 305 | avens_s10__tt_n40C_0v50.lib: xnor2 leakage_power | 3 of 5 values outside: leakage_power when !A&!B: Liberty 0.001831 / bench 0.0008363 = 2.19 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10 tt_n40C xnor2` |
| 306 | avens_s10s__ss_025C_0v50.lib: aoi21_1 internal_power | 2 of 18 values outside: A2 -> Y fall: internal energy at (84.8528,): Liberty 0.3115 / bench 0.2241 = 1.39 (mean of 1 input edges (A1=1 B1=0: 0.224); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0874 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s ss aoi21_1` |
| 307 | avens_s10s__ss_025C_0v50.lib: fa_mirror28 internal_power | 1 of 36 values outside: A -> SUM rise: internal energy at (84.8528,): Liberty 0.354 / bench 0.2437 = 1.45 (mean of 2 input edges (B=0 CIN=0: 0.258, B=1 CIN=1: 0.229); Liberty: the sum of the switching outputs' rise/fall_power; error 0.11 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s ss fa_mirror28` |
| 308 | avens_s10s__ss_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (84.8528, 3.1623): Liberty 864.6 / bench 770.3 = 1.12 (worst at B=1 CIN=0; best 310.2 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s ss fa_tg20` |
| 309 | avens_s10s__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 2 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) rise_transition at (5430.5801, 18.9737): Liberty 1571 / bench 1180 = 1.33 (worst at A=1 CIN=0; best 869.6 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s ss fa_tg20` |
| 310 | avens_s10s__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 3 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (7680.0, 30.0): Liberty 1810 / bench 1396 = 1.3 (worst at B=0 CIN=1; best 1387 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s ss fa_tgh21` |
| 311 | avens_s10s__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 4 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (7680.0, 30.0): Liberty 1851 / bench 1452 = 1.27 (worst at B=1 CIN=0; best 1395 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s ss fa_tgh25` |
| 312 | avens_s10s__ss_025C_0v50.lib: schmitt_inv internal_power | 1 of 6 values outside: A -> Y fall: internal energy at (84.8528,): Liberty 0.6078 / bench 0.5014 = 1.21 (mean of 1 input edges (-: 0.501); Liberty: the sum of the switching outputs' rise/fall_power; error 0.106 against 0.501 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s ss schmitt_inv` |
| 313 | avens_s10s__tt_025C_0v50.lib: fa_mirror28 internal_power | 1 of 36 values outside: A -> SUM rise: internal energy at (14.1421,): Liberty 0.2966 / bench 0.2111 = 1.4 (mean of 2 input edges (B=0 CIN=0: 0.226, B=1 CIN=1: 0.197); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0854 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s tt fa_mirror28` |
| 314 | avens_s10s__tt_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (14.1421, 3.1623): Liberty 256.6 / bench 340.5 = 0.754 (worst at B=0 CIN=1; best 193.4 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s tt fa_tg20` |
| 315 | avens_s10s__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 3 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 707.6 / bench 570.5 = 1.24 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s tt fa_tg20` |
| 316 | avens_s10s__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 4 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (905.0967, 18.9737): Liberty 303.7 / bench 209.2 = 1.45 (worst at B=0 CIN=1; best 197 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s tt fa_tgh21` |
| 317 | avens_s10s__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 4 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (905.0967, 18.9737): Liberty 316.7 / bench 210.9 = 1.5 (worst at B=1 CIN=0; best 208.3 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s10s tt fa_tgh25` |
| 318 | avens_s12__ff_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (14.1421, 3.1623): Liberty 93.71 / bench 126.1 = 0.743 (worst at B=0 CIN=1; best 71.56 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ff fa_tg20` |
| 319 | avens_s12__ff_025C_0v50.lib: fa_tg20 rise/fall_transition | 4 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) fall_transition at (14.1421, 3.1623): Liberty 14.24 / bench 11.87 = 1.2 (worst at A=1 B=1; best 11.85 at A=0 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ff fa_tg20` |
| 320 | avens_s12__ff_025C_0v50.lib: fa_tgh21 rise/fall_transition | 7 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 256.6 / bench 137.8 = 1.86 (worst at A=1 CIN=0; best 119.3 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ff fa_tgh21` |
| 321 | avens_s12__ff_025C_0v50.lib: fa_tgh25 rise/fall_transition | 7 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 258.8 / bench 148.3 = 1.75 (worst at A=1 CIN=0; best 119.2 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ff fa_tgh25` |
| 322 | avens_s12__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3947 / bench 3282 = 1.2 (worst at A=1 B=0; best 3278 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tg20` |
| 323 | avens_s12__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 4002 / bench 3364 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh21` |
| 324 | avens_s12__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3994 / bench 3352 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss fa_tgh25` |
| 325 | avens_s12__ss_025C_0v50.lib: tinv cell_rise/cell_fall | 1 of 18 values outside: EN->Z disable cell_fall at (5430.5801,): Liberty 571.9 / bench 643.3 = 0.889 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 ss tinv` |
| 326 | avens_s12__tt_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (14.1421, 3.1623): Liberty 409.9 / bench 456 = 0.899 (worst at B=0 CIN=1; best 290.8 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 327 | avens_s12__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 553.9 = 1.32 (worst at A=0 B=1; best 553.2 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tg20` |
| 328 | avens_s12__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 399.9 / bench 321.2 = 1.25 (worst at B=1 CIN=0; best 272.5 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh21` |
| 329 | avens_s12__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 3 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 419 / bench 347.6 = 1.21 (worst at B=1 CIN=0; best 271.6 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt fa_tgh25` |
| 330 | avens_s12__tt_100C_0v50.lib: aoi21_1 cell_rise/cell_fall | 3 of 18 values outside: B1->Y cell_rise at (905.0967, 18.9737): Liberty 43.23 / bench 57.34 = 0.754 (worst at A1=1 A2=0; best 47.68 at A1=0 A2=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C aoi21_1` |
| 331 | avens_s12__tt_100C_0v50.lib: buf_1 rise/fall_transition | 1 of 6 values outside: A->X fall_transition at (905.0967, 18.9737): Liberty 66.42 / bench 58.15 = 1.14 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C buf_1` |
| 332 | avens_s12__tt_100C_0v50.lib: clkbuf_1 rise/fall_transition | 1 of 6 values outside: A->X fall_transition at (905.0967, 18.9737): Liberty 66.42 / bench 58.15 = 1.14 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C clkbuf_1` |
| 333 | avens_s12__tt_100C_0v50.lib: dfxtp_1 min_period | 1 of 1 values outside: CLK min_period: Liberty 101.5 / bench n/a (works from 91.35, fails at none (toggle flip-flop)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C dfxtp_1` |
| 334 | avens_s12__tt_100C_0v50.lib: dlxtp_1 cell_rise/cell_fall | 2 of 12 values outside: D->Q cell_fall at (905.0967, 18.9737): Liberty 1.132 / bench 3.281 = 0.345 (transparent) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C dlxtp_1` |
| 335 | avens_s12__tt_100C_0v50.lib: dlxtp_1 rise/fall_transition | 1 of 12 values outside: D->Q fall_transition at (905.0967, 18.9737): Liberty 74.7 / bench 66.95 = 1.12 (transparent) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C dlxtp_1` |
| 336 | avens_s12__tt_100C_0v50.lib: dlxtp_1 setup/hold | 2 of 16 values outside: D setup fall_constraint at (1280.0, 5.0): Liberty 2840 / bench n/a (fails at every offset up to 3124 (step 284)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C dlxtp_1` |
| 337 | avens_s12__tt_100C_0v50.lib: fa_mirror28 cell_rise/cell_fall | 10 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) cell_fall at (905.0967, 18.9737): Liberty -3.552 / bench 3.534 = -1.01 (worst at A=1 B=1; best -22.27 at A=0 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_mirror28` |
| 338 | avens_s12__tt_100C_0v50.lib: fa_mirror28 rise/fall_transition | 6 of 54 values outside: CIN->SUM negative_unate when (!A&B)/(!B&A) rise_transition at (1280.0, 30.0): Liberty 52.5 / bench 27.51 = 1.91 (worst at A=1 B=0; best 26.87 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_mirror28` |
| 339 | avens_s12__tt_100C_0v50.lib: fa_ptl8r cell_rise/cell_fall | 1 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) cell_rise at (905.0967, 18.9737): Liberty -114.1 / bench -102.9 = 1.11 (worst at A=1 CIN=0; best -123.4 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_ptl8r` |
| 340 | avens_s12__tt_100C_0v50.lib: fa_ptl8r rise/fall_transition | 3 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) rise_transition at (905.0967, 18.9737): Liberty 41.09 / bench 36.25 = 1.13 (worst at A=1 CIN=0; best 31.8 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_ptl8r` |
| 341 | avens_s12__tt_100C_0v50.lib: fa_ptl8r pin capacitance | 6 of 9 values outside: B fall_capacitance: Liberty 582.4 / bench 31.28 = 18.6 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_ptl8r` |
| 342 | avens_s12__tt_100C_0v50.lib: fa_tg20 rise/fall_transition | 2 of 54 values outside: A->COUT rise_transition at (14.1421, 3.1623): Liberty 37.17 / bench 56.17 = 0.662 (worst at B=0 CIN=1; best 15.59 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_tg20` |
| 343 | avens_s12__tt_100C_0v50.lib: fa_tg20 pin capacitance | 1 of 9 values outside: CIN fall_capacitance: Liberty 14.64 / bench 11.84 = 1.24 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_tg20` |
| 344 | avens_s12__tt_100C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: B->COUT rise_transition at (905.0967, 18.9737): Liberty 84.45 / bench 64.6 = 1.31 (worst at A=1 CIN=0; best 51.56 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_tgh21` |
| 345 | avens_s12__tt_100C_0v50.lib: fa_tgh21 pin capacitance | 1 of 9 values outside: CIN fall_capacitance: Liberty 13.93 / bench 11.29 = 1.23 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_tgh21` |
| 346 | avens_s12__tt_100C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->COUT fall_transition at (905.0967, 18.9737): Liberty 69.38 / bench 61.33 = 1.13 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_tgh25` |
| 347 | avens_s12__tt_100C_0v50.lib: fa_tgh25 pin capacitance | 1 of 9 values outside: CIN fall_capacitance: Liberty 11.77 / bench 9.789 = 1.2 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C fa_tgh25` |
| 348 | avens_s12__tt_100C_0v50.lib: ha cell_rise/cell_fall | 3 of 36 values outside: A->SUM positive_unate when !B cell_fall at (905.0967, 18.9737): Liberty -20.34 / bench -15.78 = 1.29 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C ha` |
| 349 | avens_s12__tt_100C_0v50.lib: ha rise/fall_transition | 2 of 36 values outside: B->SUM positive_unate when !A fall_transition at (905.0967, 18.9737): Liberty 66.29 / bench 59.01 = 1.12 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C ha` |
| 350 | avens_s12__tt_100C_0v50.lib: inv_1 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (905.0967, 18.9737): Liberty -3.081 / bench 10.84 = -0.284 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C inv_1` |
| 351 | avens_s12__tt_100C_0v50.lib: inv_2 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (905.0967, 18.9737): Liberty -87.86 / bench -79.47 = 1.11 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C inv_2` |
| 352 | avens_s12__tt_100C_0v50.lib: maj3 cell_rise/cell_fall | 3 of 18 values outside: B->X cell_fall at (905.0967, 18.9737): Liberty -10.46 / bench -4.052 = 2.58 (worst at A=1 C=0; best -34.36 at A=0 C=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C maj3` |
| 353 | avens_s12__tt_100C_0v50.lib: maj3 rise/fall_transition | 1 of 18 values outside: C->X fall_transition at (905.0967, 18.9737): Liberty 67.46 / bench 60.4 = 1.12 (worst at A=1 B=0; best 58.03 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C maj3` |
| 354 | avens_s12__tt_100C_0v50.lib: mux2_1 cell_rise/cell_fall | 3 of 24 values outside: A1->X cell_fall at (905.0967, 18.9737): Liberty -22.92 / bench -17.66 = 1.3 (worst at A0=1 S=1; best -29.14 at A0=0 S=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C mux2_1` |
| 355 | avens_s12__tt_100C_0v50.lib: mux2_1 rise/fall_transition | 4 of 24 values outside: S->X negative_unate when !A1&A0 rise_transition at (905.0967, 18.9737): Liberty 36.65 / bench 18.9 = 1.94 (worst at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C mux2_1` |
| 356 | avens_s12__tt_100C_0v50.lib: nand2_1 cell_rise/cell_fall | 2 of 12 values outside: B->Y cell_rise at (905.0967, 18.9737): Liberty 13.58 / bench 28.22 = 0.481 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C nand2_1` |
| 357 | avens_s12__tt_100C_0v50.lib: nand2_2 cell_rise/cell_fall | 2 of 12 values outside: A->Y cell_rise at (905.0967, 18.9737): Liberty -62.55 / bench -54.56 = 1.15 (worst at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C nand2_2` |
| 358 | avens_s12__tt_100C_0v50.lib: nor2_1 cell_rise/cell_fall | 2 of 12 values outside: B->Y cell_rise at (905.0967, 18.9737): Liberty 35.79 / bench 50.21 = 0.713 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C nor2_1` |
| 359 | avens_s12__tt_100C_0v50.lib: oai21_1 cell_rise/cell_fall | 3 of 18 values outside: B1->Y cell_rise at (905.0967, 18.9737): Liberty 22.16 / bench 36.87 = 0.601 (worst at A1=1 A2=1; best 28.86 at A1=1 A2=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C oai21_1` |
| 360 | avens_s12__tt_100C_0v50.lib: schmitt_buf rise/fall_transition | 1 of 6 values outside: A->X rise_transition at (1280.0, 30.0): Liberty 50.7 / bench 41.39 = 1.22 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C schmitt_buf` |
| 361 | avens_s12__tt_100C_0v50.lib: schmitt_buf_hl rise/fall_transition | 1 of 6 values outside: A->X rise_transition at (905.0967, 18.9737): Liberty 43.28 / bench 38.79 = 1.12 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C schmitt_buf_hl` |
| 362 | avens_s12__tt_100C_0v50.lib: xnor2 cell_rise/cell_fall | 2 of 24 values outside: A->Y negative_unate when !B cell_rise at (905.0967, 18.9737): Liberty 35.92 / bench 50.64 = 0.709 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C xnor2` |
| 363 | avens_s12__tt_100C_0v50.lib: xor2 cell_rise/cell_fall | 3 of 24 values outside: A->X positive_unate when !B cell_fall at (905.0967, 18.9737): Liberty -21.16 / bench -16.57 = 1.28 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C xor2` |
| 364 | avens_s12__tt_100C_0v50.lib: xor2 rise/fall_transition | 2 of 24 values outside: B->X positive_unate when !A fall_transition at (905.0967, 18.9737): Liberty 65.94 / bench 58.91 = 1.12 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C xor2` |
| 365 | avens_s12__tt_100C_0v50.lib: xor_3t cell_rise/cell_fall | 4 of 24 values outside: B->X positive_unate when !A cell_fall at (905.0967, 18.9737): Liberty 44.67 / bench 25.26 = 1.77 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C xor_3t` |
| 366 | avens_s12__tt_100C_0v50.lib: xor_3t rise/fall_transition | 4 of 24 values outside: B->X positive_unate when !A rise_transition at (640.0, 30.0): Liberty 460.2 / bench 315.3 = 1.46 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C xor_3t` |
| 367 | avens_s12__tt_100C_0v50.lib: xor_3t pin capacitance | 4 of 6 values outside: B fall_capacitance: Liberty 350.7 / bench 20.28 = 17.3 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_100C xor_3t` |
| 368 | avens_s12__tt_n40C_0v50.lib: dfxtp_1 setup/hold | 1 of 16 values outside: D setup fall_constraint at (76800.0, 76800.0): Liberty 85.96 / bench n/a (passes at every offset down to 77.36 (step 8.6)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C dfxtp_1` |
| 369 | avens_s12__tt_n40C_0v50.lib: dfxtp_1 leakage_power | 7 of 11 values outside: leakage states held (the stored value did not hold: CLK=0 D=0 IQ=0 IQ_N=1 (Q at 0.4999999 V); CLK=0 D=1 IQ=0 IQ_N=1 (Q at 0.4999999 V)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C dfxtp_1` |
| 370 | avens_s12__tt_n40C_0v50.lib: dlxtp_1 rise/fall_transition | 1 of 12 values outside: GATE->Q fall_transition at (54305.8008, 18.9737): Liberty 2321 / bench 2080 = 1.12 | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C dlxtp_1` |
| 371 | avens_s12__tt_n40C_0v50.lib: dlxtp_1 leakage_power | 2 of 8 values outside: leakage_power when !D&!GATE&!IQ at D=0 GATE=0 IQ=0 IQ_N=1: Liberty 0.005127 / bench 0.008878 = 0.577 (still moving by more than 1% at the end) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C dlxtp_1` |
| 372 | avens_s12__tt_n40C_0v50.lib: fa_tg20 rise/fall_transition | 11 of 54 values outside: A->SUM positive_unate when (!B&!CIN)/(B&CIN) fall_transition at (848.5281, 3.1623): Liberty 2393 / bench 1738 = 1.38 (worst at B=0 CIN=0; best 1328 at B=1 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C fa_tg20` |
| 373 | avens_s12__tt_n40C_0v50.lib: fa_tgh21 rise/fall_transition | 15 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.113e+04 / bench 3948 = 2.82 (worst at B=0 CIN=1; best 3510 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C fa_tgh21` |
| 374 | avens_s12__tt_n40C_0v50.lib: fa_tgh25 leakage_power | 9 of 9 values outside: leakage_power when !A&!B&!CIN: Liberty 0.009619 / bench 0.007207 = 1.33 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C fa_tgh25` |
| 375 | avens_s12__tt_n40C_0v50.lib: fa_tgh25 rise/fall_transition | 14 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.175e+04 / bench 4008 = 2.93 (worst at B=1 CIN=0; best 3918 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C fa_tgh25` |
| 376 | avens_s12__tt_n40C_0v50.lib: ha leakage_power | 5 of 5 values outside: leakage_power when !A&!B: Liberty 0.00786 / bench 0.005781 = 1.36 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C ha` |
| 377 | avens_s12__tt_n40C_0v50.lib: inv_8 leakage_power | 1 of 3 values outside: leakage_power when !A: Liberty 0.00504 / bench 0.003219 = 1.57 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C inv_8` |
| 378 | avens_s12__tt_n40C_0v50.lib: mux2_1 rise/fall_transition | 1 of 24 values outside: S->X negative_unate when !A1&A0 fall_transition at (54305.8008, 18.9737): Liberty 2277 / bench 1954 = 1.17 (worst at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C mux2_1` |
| 379 | avens_s12__tt_n40C_0v50.lib: nand2_2 leakage_power | 2 of 5 values outside: leakage_power when !A&!B: Liberty 0.0007755 / bench 0.001138 = 0.681 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C nand2_2` |
| 380 | avens_s12__tt_n40C_0v50.lib: oai21_1 leakage_power | 3 of 9 values outside: leakage_power when A1&!A2&!B1: Liberty 0.0006387 / bench 0.0008467 = 0.754 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C oai21_1` |
| 381 | avens_s12__tt_n40C_0v50.lib: schmitt_buf_lh rise/fall_transition | 1 of 6 values outside: A->X fall_transition at (54305.8008, 18.9737): Liberty 2122 / bench 1875 = 1.13 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C schmitt_buf_lh` |
| 382 | avens_s12__tt_n40C_0v50.lib: tinv cell_rise/cell_fall | 1 of 18 values outside: EN->Z disable cell_rise at (848.5281,): Liberty 124.1 / bench -136.7 = -0.908 (worst at A=1; the driver's current into Z held at VDD / 2 down to 10%) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C tinv` |
| 383 | avens_s12__tt_n40C_0v50.lib: xnor2 leakage_power | 3 of 5 values outside: leakage_power when !A&!B: Liberty 0.001835 / bench 0.0008363 = 2.19 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12 tt_n40C xnor2` |
| 384 | avens_s12n__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3948 / bench 3283 = 1.2 (worst at A=1 B=0; best 3279 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12n ss fa_tg20` |
| 385 | avens_s12n__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 4002 / bench 3364 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12n ss fa_tgh21` |
| 386 | avens_s12n__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3997 / bench 3358 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12n ss fa_tgh25` |
| 387 | avens_s12n__tt_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (14.1421, 3.1623): Liberty 429.9 / bench 481.1 = 0.893 (worst at B=0 CIN=1; best 305.7 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12n tt fa_tg20` |
| 388 | avens_s12n__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.6 / bench 553.8 = 1.32 (worst at A=0 B=1; best 552.9 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12n tt fa_tg20` |
| 389 | avens_s12n__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 3 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 406.6 / bench 331.7 = 1.23 (worst at B=1 CIN=0; best 272.9 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12n tt fa_tgh21` |
| 390 | avens_s12n__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 4 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 12.0): Liberty 398.5 / bench 330.8 = 1.2 (worst at A=1 CIN=0; best 271.6 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12n tt fa_tgh25` |
| 391 | avens_s12s__ss_025C_0v50.lib: aoi21_1 internal_power | 2 of 18 values outside: A2 -> Y fall: internal energy at (84.8528,): Liberty 0.4154 / bench 0.2995 = 1.39 (mean of 1 input edges (A1=1 B1=0: 0.299); Liberty: the sum of the switching outputs' rise/fall_power; error 0.116 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s ss aoi21_1` |
| 392 | avens_s12s__ss_025C_0v50.lib: fa_mirror28 internal_power | 2 of 36 values outside: A -> SUM rise: internal energy at (84.8528,): Liberty 0.419 / bench 0.2702 = 1.55 (mean of 2 input edges (B=0 CIN=0: 0.293, B=1 CIN=1: 0.248); Liberty: the sum of the switching outputs' rise/fall_power; error 0.149 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s ss fa_mirror28` |
| 393 | avens_s12s__ss_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (84.8528, 3.1623): Liberty 899.9 / bench 802.8 = 1.12 (worst at B=1 CIN=0; best 300 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s ss fa_tg20` |
| 394 | avens_s12s__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 2 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) rise_transition at (5430.5801, 18.9737): Liberty 1543 / bench 1188 = 1.3 (worst at A=1 CIN=0; best 858 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s ss fa_tg20` |
| 395 | avens_s12s__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 4 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (5430.5801, 18.9737): Liberty 1291 / bench 1007 = 1.28 (worst at A=1 CIN=0; best 926.5 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s ss fa_tgh21` |
| 396 | avens_s12s__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 4 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (7680.0, 30.0): Liberty 1878 / bench 1478 = 1.27 (worst at B=1 CIN=0; best 1403 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s ss fa_tgh25` |
| 397 | avens_s12s__ss_025C_0v50.lib: schmitt_inv internal_power | 1 of 6 values outside: A -> Y fall: internal energy at (84.8528,): Liberty 0.7821 / bench 0.6365 = 1.23 (mean of 1 input edges (-: 0.637); Liberty: the sum of the switching outputs' rise/fall_power; error 0.146 against 0.637 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s ss schmitt_inv` |
| 398 | avens_s12s__ss_025C_0v50.lib: tinv cell_rise/cell_fall | 1 of 18 values outside: EN->Z disable cell_fall at (5430.5801,): Liberty 556.9 / bench 627 = 0.888 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s ss tinv` |
| 399 | avens_s12s__tt_025C_0v50.lib: aoi21_1 internal_power | 2 of 18 values outside: A2 -> Y fall: internal energy at (14.1421,): Liberty 0.3708 / bench 0.2785 = 1.33 (mean of 1 input edges (A1=1 B1=0: 0.278); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0924 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s tt aoi21_1` |
| 400 | avens_s12s__tt_025C_0v50.lib: fa_mirror28 internal_power | 1 of 36 values outside: A -> SUM rise: internal energy at (14.1421,): Liberty 0.3449 / bench 0.2353 = 1.47 (mean of 2 input edges (B=0 CIN=0: 0.257, B=1 CIN=1: 0.214); Liberty: the sum of the switching outputs' rise/fall_power; error 0.11 against 0.395 (the larger of the internal and the switching energy)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s tt fa_mirror28` |
| 401 | avens_s12s__tt_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (14.1421, 3.1623): Liberty 267.8 / bench 201.3 = 1.33 (worst at B=1 CIN=0; best 170.3 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s tt fa_tg20` |
| 402 | avens_s12s__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 3 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 707.6 / bench 569.9 = 1.24 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s tt fa_tg20` |
| 403 | avens_s12s__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 4 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (905.0967, 18.9737): Liberty 309.6 / bench 210.6 = 1.47 (worst at B=0 CIN=1; best 201.8 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s tt fa_tgh21` |
| 404 | avens_s12s__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 5 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (905.0967, 18.9737): Liberty 317.9 / bench 216.2 = 1.47 (worst at B=1 CIN=0; best 210.1 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12s tt fa_tgh25` |
| 405 | avens_s8__ff_025C_0v50.lib: fa_tg20 cell_rise/cell_fall | 1 of 54 values outside: A->COUT cell_rise at (14.1421, 3.1623): Liberty 90.37 / bench 122.9 = 0.735 (worst at B=0 CIN=1; best 69.36 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ff fa_tg20` |
| 406 | avens_s8__ff_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) fall_transition at (14.1421, 3.1623): Liberty 13.86 / bench 11.29 = 1.23 (worst at A=1 B=1; best 11.27 at A=0 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ff fa_tg20` |
| 407 | avens_s8__ff_025C_0v50.lib: fa_tgh21 rise/fall_transition | 7 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 242.4 / bench 134.4 = 1.8 (worst at A=1 CIN=0; best 118.7 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ff fa_tgh21` |
| 408 | avens_s8__ff_025C_0v50.lib: fa_tgh25 rise/fall_transition | 9 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 262.9 / bench 149.5 = 1.76 (worst at A=1 CIN=0; best 118.2 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ff fa_tgh25` |
| 409 | avens_s8__ff_025C_0v50.lib: fa_tgh25 pin capacitance | 1 of 9 values outside: CIN fall_capacitance: Liberty 10.09 / bench 8.4 = 1.2 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ff fa_tgh25` |
| 410 | avens_s8__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3285 = 1.2 (worst at A=1 B=0; best 3281 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tg20` |
| 411 | avens_s8__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 3 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3360 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh21` |
| 412 | avens_s8__ss_025C_0v50.lib: fa_tgh25 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3988 / bench 3337 = 1.2 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 413 | avens_s8__ss_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN fall_capacitance: Liberty 10.18 / bench 8.371 = 1.22 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss fa_tgh25` |
| 414 | avens_s8__ss_025C_0v50.lib: tinv cell_rise/cell_fall | 1 of 18 values outside: EN->Z disable cell_fall at (5430.5801,): Liberty 550.3 / bench 622.1 = 0.885 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 ss tinv` |
| 415 | avens_s8__tt_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 554.5 = 1.31 (worst at A=0 B=1; best 553.6 at A=1 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tg20` |
| 416 | avens_s8__tt_025C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 394 / bench 313.4 = 1.26 (worst at B=1 CIN=0; best 270.2 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh21` |
| 417 | avens_s8__tt_025C_0v50.lib: fa_tgh25 rise/fall_transition | 3 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 423.3 / bench 350.9 = 1.21 (worst at B=1 CIN=0; best 266.3 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |
| 418 | avens_s8__tt_025C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN fall_capacitance: Liberty 10.11 / bench 8.38 = 1.21 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt fa_tgh25` |
| 419 | avens_s8__tt_100C_0v50.lib: aoi21_1 cell_rise/cell_fall | 3 of 18 values outside: B1->Y cell_rise at (905.0967, 18.9737): Liberty 41.87 / bench 56.05 = 0.747 (worst at A1=1 A2=0; best 46.42 at A1=0 A2=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C aoi21_1` |
| 420 | avens_s8__tt_100C_0v50.lib: buf_1 rise/fall_transition | 1 of 6 values outside: A->X fall_transition at (905.0967, 18.9737): Liberty 65.88 / bench 58.04 = 1.14 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C buf_1` |
| 421 | avens_s8__tt_100C_0v50.lib: clkbuf_1 rise/fall_transition | 1 of 6 values outside: A->X fall_transition at (905.0967, 18.9737): Liberty 65.88 / bench 58.04 = 1.14 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C clkbuf_1` |
| 422 | avens_s8__tt_100C_0v50.lib: dfxtp_1 min_period | 1 of 1 values outside: CLK min_period: Liberty 101.5 / bench n/a (works from 91.35, fails at none (toggle flip-flop)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C dfxtp_1` |
| 423 | avens_s8__tt_100C_0v50.lib: dlxtp_1 cell_rise/cell_fall | 2 of 12 values outside: D->Q cell_fall at (905.0967, 18.9737): Liberty -1.84 / bench 0.8554 = -2.15 (transparent) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C dlxtp_1` |
| 424 | avens_s8__tt_100C_0v50.lib: dlxtp_1 rise/fall_transition | 1 of 12 values outside: D->Q fall_transition at (905.0967, 18.9737): Liberty 73.98 / bench 66.27 = 1.12 (transparent) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C dlxtp_1` |
| 425 | avens_s8__tt_100C_0v50.lib: dlxtp_1 setup/hold | 2 of 16 values outside: D setup fall_constraint at (1280.0, 5.0): Liberty 2831 / bench n/a (fails at every offset up to 3114 (step 283)) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C dlxtp_1` |
| 426 | avens_s8__tt_100C_0v50.lib: fa_mirror28 cell_rise/cell_fall | 9 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) cell_fall at (905.0967, 18.9737): Liberty -5.679 / bench 1.529 = -3.71 (worst at A=1 B=1; best -22.07 at A=0 B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_mirror28` |
| 427 | avens_s8__tt_100C_0v50.lib: fa_mirror28 rise/fall_transition | 6 of 54 values outside: CIN->SUM negative_unate when (!A&B)/(!B&A) rise_transition at (1280.0, 30.0): Liberty 49.65 / bench 27.42 = 1.81 (worst at A=1 B=0; best 26.76 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_mirror28` |
| 428 | avens_s8__tt_100C_0v50.lib: fa_ptl8r cell_rise/cell_fall | 1 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) cell_rise at (905.0967, 18.9737): Liberty -121.2 / bench -109.9 = 1.1 (worst at A=1 CIN=0; best -126.9 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_ptl8r` |
| 429 | avens_s8__tt_100C_0v50.lib: fa_ptl8r rise/fall_transition | 4 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) rise_transition at (905.0967, 18.9737): Liberty 41.18 / bench 35.65 = 1.16 (worst at A=1 CIN=0; best 31.61 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_ptl8r` |
| 430 | avens_s8__tt_100C_0v50.lib: fa_ptl8r pin capacitance | 6 of 9 values outside: B fall_capacitance: Liberty 580.6 / bench 29.64 = 19.6 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_ptl8r` |
| 431 | avens_s8__tt_100C_0v50.lib: fa_tg20 rise/fall_transition | 2 of 54 values outside: A->COUT rise_transition at (14.1421, 3.1623): Liberty 36.52 / bench 55.1 = 0.663 (worst at B=0 CIN=1; best 14.96 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_tg20` |
| 432 | avens_s8__tt_100C_0v50.lib: fa_tg20 pin capacitance | 1 of 9 values outside: CIN fall_capacitance: Liberty 14.03 / bench 11.22 = 1.25 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_tg20` |
| 433 | avens_s8__tt_100C_0v50.lib: fa_tgh21 rise/fall_transition | 2 of 54 values outside: B->COUT rise_transition at (905.0967, 18.9737): Liberty 83.99 / bench 64.11 = 1.31 (worst at A=1 CIN=0; best 51.02 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_tgh21` |
| 434 | avens_s8__tt_100C_0v50.lib: fa_tgh21 pin capacitance | 1 of 9 values outside: CIN fall_capacitance: Liberty 13.4 / bench 10.76 = 1.25 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_tgh21` |
| 435 | avens_s8__tt_100C_0v50.lib: fa_tgh25 rise/fall_transition | 2 of 54 values outside: CIN->COUT fall_transition at (905.0967, 18.9737): Liberty 69.22 / bench 61.08 = 1.13 (worst at A=0 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_tgh25` |
| 436 | avens_s8__tt_100C_0v50.lib: fa_tgh25 pin capacitance | 1 of 9 values outside: CIN fall_capacitance: Liberty 11.07 / bench 8.819 = 1.26 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C fa_tgh25` |
| 437 | avens_s8__tt_100C_0v50.lib: ha cell_rise/cell_fall | 3 of 36 values outside: A->SUM negative_unate when B cell_rise at (905.0967, 18.9737): Liberty 71.41 / bench 88.08 = 0.811 (worst at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C ha` |
| 438 | avens_s8__tt_100C_0v50.lib: ha rise/fall_transition | 3 of 36 values outside: A->SUM positive_unate when !B fall_transition at (905.0967, 18.9737): Liberty 66.29 / bench 58.7 = 1.13 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C ha` |
| 439 | avens_s8__tt_100C_0v50.lib: inv_1 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (905.0967, 18.9737): Liberty -4.639 / bench 9.343 = -0.497 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C inv_1` |
| 440 | avens_s8__tt_100C_0v50.lib: inv_2 cell_rise/cell_fall | 1 of 6 values outside: A->Y cell_rise at (905.0967, 18.9737): Liberty -89.42 / bench -81.02 = 1.1 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C inv_2` |
| 441 | avens_s8__tt_100C_0v50.lib: maj3 cell_rise/cell_fall | 3 of 18 values outside: B->X cell_fall at (905.0967, 18.9737): Liberty -11.38 / bench -4.964 = 2.29 (worst at A=1 C=0; best -35.17 at A=0 C=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C maj3` |
| 442 | avens_s8__tt_100C_0v50.lib: maj3 rise/fall_transition | 1 of 18 values outside: C->X fall_transition at (905.0967, 18.9737): Liberty 67.27 / bench 60.17 = 1.12 (worst at A=1 B=0; best 57.78 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C maj3` |
| 443 | avens_s8__tt_100C_0v50.lib: mux2_1 cell_rise/cell_fall | 3 of 24 values outside: A1->X cell_fall at (905.0967, 18.9737): Liberty -22.05 / bench -16.81 = 1.31 (worst at A0=1 S=1; best -28.31 at A0=0 S=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C mux2_1` |
| 444 | avens_s8__tt_100C_0v50.lib: mux2_1 rise/fall_transition | 4 of 24 values outside: S->X negative_unate when !A1&A0 rise_transition at (905.0967, 18.9737): Liberty 36.99 / bench 18.98 = 1.95 (worst at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C mux2_1` |
| 445 | avens_s8__tt_100C_0v50.lib: nand2_1 cell_rise/cell_fall | 2 of 12 values outside: B->Y cell_rise at (905.0967, 18.9737): Liberty 11.85 / bench 26.57 = 0.446 (worst at A=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C nand2_1` |
| 446 | avens_s8__tt_100C_0v50.lib: nand2_2 cell_rise/cell_fall | 2 of 12 values outside: A->Y cell_rise at (905.0967, 18.9737): Liberty -64.58 / bench -56.51 = 1.14 (worst at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C nand2_2` |
| 447 | avens_s8__tt_100C_0v50.lib: nor2_1 cell_rise/cell_fall | 2 of 12 values outside: B->Y cell_rise at (905.0967, 18.9737): Liberty 33.9 / bench 48.42 = 0.7 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C nor2_1` |
| 448 | avens_s8__tt_100C_0v50.lib: oai21_1 cell_rise/cell_fall | 3 of 18 values outside: B1->Y cell_rise at (905.0967, 18.9737): Liberty 20.68 / bench 35.4 = 0.584 (worst at A1=1 A2=1; best 27.41 at A1=1 A2=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C oai21_1` |
| 449 | avens_s8__tt_100C_0v50.lib: schmitt_buf rise/fall_transition | 1 of 6 values outside: A->X rise_transition at (1280.0, 30.0): Liberty 50.5 / bench 40.62 = 1.24 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C schmitt_buf` |
| 450 | avens_s8__tt_100C_0v50.lib: schmitt_buf_hl rise/fall_transition | 2 of 6 values outside: A->X rise_transition at (905.0967, 18.9737): Liberty 43.21 / bench 38.31 = 1.13 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C schmitt_buf_hl` |
| 451 | avens_s8__tt_100C_0v50.lib: xnor2 cell_rise/cell_fall | 2 of 24 values outside: A->Y negative_unate when !B cell_rise at (905.0967, 18.9737): Liberty 34.43 / bench 49.21 = 0.7 (worst at B=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C xnor2` |
| 452 | avens_s8__tt_100C_0v50.lib: xor2 cell_rise/cell_fall | 3 of 24 values outside: A->X negative_unate when B cell_rise at (905.0967, 18.9737): Liberty 69.38 / bench 85.96 = 0.807 (worst at B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C xor2` |
| 453 | avens_s8__tt_100C_0v50.lib: xor2 rise/fall_transition | 2 of 24 values outside: B->X positive_unate when !A fall_transition at (905.0967, 18.9737): Liberty 65.35 / bench 58.45 = 1.12 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C xor2` |
| 454 | avens_s8__tt_100C_0v50.lib: xor_3t cell_rise/cell_fall | 4 of 24 values outside: B->X positive_unate when !A cell_fall at (905.0967, 18.9737): Liberty 45.13 / bench 25.68 = 1.76 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C xor_3t` |
| 455 | avens_s8__tt_100C_0v50.lib: xor_3t rise/fall_transition | 4 of 24 values outside: B->X positive_unate when !A rise_transition at (640.0, 30.0): Liberty 458 / bench 315.2 = 1.45 (worst at A=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C xor_3t` |
| 456 | avens_s8__tt_100C_0v50.lib: xor_3t pin capacitance | 4 of 6 values outside: B fall_capacitance: Liberty 349.8 / bench 19.28 = 18.1 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_100C xor_3t` |
| 457 | avens_s8__tt_n40C_0v50.lib: dfxtp_1 leakage_power | 3 of 11 values outside: leakage states held (the stored value did not hold: CLK=0 D=0 IQ=0 IQ_N=1 (Q at 0.4999999 V); CLK=0 D=1 IQ=0 IQ_N=1 (Q at 0.4999999 V)) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C dfxtp_1` |
| 458 | avens_s8__tt_n40C_0v50.lib: dlxtp_1 leakage_power | 2 of 8 values outside: leakage_power when !D&!GATE&!IQ at D=0 GATE=0 IQ=0 IQ_N=1: Liberty 0.005128 / bench 0.008858 = 0.579 (still moving by more than 1% at the end) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C dlxtp_1` |
| 459 | avens_s8__tt_n40C_0v50.lib: fa_tg20 rise/fall_transition | 11 of 54 values outside: B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (848.5281, 3.1623): Liberty 2191 / bench 1583 = 1.38 (worst at A=1 CIN=0; best 1300 at A=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C fa_tg20` |
| 460 | avens_s8__tt_n40C_0v50.lib: fa_tgh21 rise/fall_transition | 15 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.102e+04 / bench 3913 = 2.82 (worst at B=0 CIN=1; best 3408 at B=1 CIN=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C fa_tgh21` |
| 461 | avens_s8__tt_n40C_0v50.lib: fa_tgh25 leakage_power | 9 of 9 values outside: leakage_power when !A&!B&!CIN: Liberty 0.009631 / bench 0.007207 = 1.34 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C fa_tgh25` |
| 462 | avens_s8__tt_n40C_0v50.lib: fa_tgh25 rise/fall_transition | 14 of 54 values outside: A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.198e+04 / bench 4135 = 2.9 (worst at B=1 CIN=0; best 3868 at B=0 CIN=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C fa_tgh25` |
| 463 | avens_s8__tt_n40C_0v50.lib: fa_tgh25 pin capacitance | 3 of 9 values outside: CIN fall_capacitance: Liberty 10.01 / bench 8.182 = 1.22 (largest over the states) | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C fa_tgh25` |
| 464 | avens_s8__tt_n40C_0v50.lib: ha leakage_power | 5 of 5 values outside: leakage_power when !A&!B: Liberty 0.007861 / bench 0.005781 = 1.36 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C ha` |
| 465 | avens_s8__tt_n40C_0v50.lib: inv_8 leakage_power | 1 of 3 values outside: leakage_power when !A: Liberty 0.005054 / bench 0.003219 = 1.57 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C inv_8` |
| 466 | avens_s8__tt_n40C_0v50.lib: mux2_1 rise/fall_transition | 2 of 24 values outside: S->X negative_unate when !A1&A0 fall_transition at (54305.8008, 18.9737): Liberty 2263 / bench 1938 = 1.17 (worst at A0=1 A1=0) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C mux2_1` |
| 467 | avens_s8__tt_n40C_0v50.lib: nand2_2 leakage_power | 2 of 5 values outside: leakage_power when !A&!B: Liberty 0.000774 / bench 0.001138 = 0.68 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C nand2_2` |
| 468 | avens_s8__tt_n40C_0v50.lib: oai21_1 leakage_power | 3 of 9 values outside: leakage_power when A1&!A2&!B1: Liberty 0.000638 / bench 0.0008465 = 0.754 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C oai21_1` |
| 469 | avens_s8__tt_n40C_0v50.lib: schmitt_buf_lh rise/fall_transition | 1 of 6 values outside: A->X fall_transition at (54305.8008, 18.9737): Liberty 2065 / bench 1868 = 1.11 (worst at -) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C schmitt_buf_lh` |
| 470 | avens_s8__tt_n40C_0v50.lib: tinv cell_rise/cell_fall | 1 of 18 values outside: EN->Z disable cell_rise at (848.5281,): Liberty -165.9 / bench -225.9 = 0.735 (worst at A=1; the driver's current into Z held at VDD / 2 down to 10%) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C tinv` |
| 471 | avens_s8__tt_n40C_0v50.lib: xnor2 leakage_power | 3 of 5 values outside: leakage_power when !A&!B: Liberty 0.001832 / bench 0.0008363 = 2.19 | within 20% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s8 tt_n40C xnor2` |

## Area over the goal (SPEC 4.4)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 472 | avens_s8__fa_tgh25 | 1.25x fa_1 (25.02 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |
| 473 | avens_s8__fa_tg20 | 1.50x fa_1 (30.03 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |
| 474 | avens_s8__aoi21_1 | 1.25x a21oi_1 (6.26 um^2) | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |

## Failing stacks (SPEC 7, issue 14)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 475 | avens_s8__rca4_fa_tgh21 | ss: carry delay 7.528 us (CIN0f->COUT3f) is 0.645x OpenSTA's 11.668 us, outside 0.75-1.33 | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s8` |
| 476 | avens_s10__rca4_fa_tgh21 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s10` |
| 477 | avens_s12__rca4_fa_tgh21 | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_tgh21 avens_s12` |
| 478 | avens_s8__rca4_fa_ptl8r | tt: 14 vector checks fail, first vector 1 011010101: COUT3=0.000 V, model 1; vector 4 101010101: COUT3=0.000 V, model 1; tt: OpenSTA on avens_s8__rca4_fa_ptl8r (tt): no path CIN0 -> COUT3 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF)); ss: OpenSTA on avens_s8__rca4_fa_ptl8r (ss): no path CIN0 -> COUT3 (avens_s8__ss_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF)) | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s8` |
| 479 | avens_s10__rca4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s10` |
| 480 | avens_s12__rca4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack rca4_fa_ptl8r avens_s12` |
| 481 | avens_s8__csa4_fa_ptl8r | tt: OpenSTA on avens_s8__csa4_fa_ptl8r (tt): no path CIN0 -> COUT0 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF)); ss: OpenSTA on avens_s8__csa4_fa_ptl8r (ss): no path CIN0 -> COUT0 (avens_s8__ss_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF)) | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s8` |
| 482 | avens_s10__csa4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s10` |
| 483 | avens_s12__csa4_fa_ptl8r | not built in this run | DRC 0/0, LVS, vectors within 5% at tt and ss, carry delay within 0.75-1.33x OpenSTA's | SPEC 7, issue 14 | `python -m avens stack csa4_fa_ptl8r avens_s12` |

## Cells, corners and views the spec asks for that are not there

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 484 | cell buf_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_2 avens_s8` |
| 485 | cell buf_4 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_4 avens_s8` |
| 486 | cell buf_8 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify buf_8 avens_s8` |
| 487 | cell clkbuf_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkbuf_2 avens_s8` |
| 488 | cell clkbuf_4 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkbuf_4 avens_s8` |
| 489 | cell clkinv_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkinv_1 avens_s8` |
| 490 | cell clkinv_2 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify clkinv_2 avens_s8` |
| 491 | cell nand3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify nand3_1 avens_s8` |
| 492 | cell nor3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify nor3_1 avens_s8` |
| 493 | cell and2_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify and2_1 avens_s8` |
| 494 | cell or2_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify or2_1 avens_s8` |
| 495 | cell a21o_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify a21o_1 avens_s8` |
| 496 | cell o21a_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify o21a_1 avens_s8` |
| 497 | cell a22oi_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify a22oi_1 avens_s8` |
| 498 | cell o22ai_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify o22ai_1 avens_s8` |
| 499 | cell mux2i_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify mux2i_1 avens_s8` |
| 500 | cell conb_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify conb_1 avens_s8` |
| 501 | cell dfrtp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dfrtp_1 avens_s8` |
| 502 | cell edfxtp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify edfxtp_1 avens_s8` |
| 503 | cell dlclkp_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dlclkp_1 avens_s8` |
| 504 | cell dlygate4sd3_1 | not in the library | drawn and proven in all three slices, with views | SPEC 3 | `python -m avens verify dlygate4sd3_1 avens_s8` |
| 505 | libs/avens_s8/lib/avens_s8__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 506 | libs/avens_s8/lib/avens_s8__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 507 | libs/avens_s8/lib/avens_s8__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 508 | libs/avens_s8/lib/avens_s8__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 509 | libs/avens_s8/lib/avens_s8__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 510 | libs/avens_s8/lib/avens_s8__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 511 | libs/avens_s8/lib/avens_s8__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 512 | libs/avens_s10/lib/avens_s10__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 513 | libs/avens_s10/lib/avens_s10__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 514 | libs/avens_s10/lib/avens_s10__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 515 | libs/avens_s10/lib/avens_s10__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 516 | libs/avens_s10/lib/avens_s10__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 517 | libs/avens_s10/lib/avens_s10__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 518 | libs/avens_s10/lib/avens_s10__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 519 | libs/avens_s12/lib/avens_s12__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 520 | libs/avens_s12/lib/avens_s12__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 521 | libs/avens_s12/lib/avens_s12__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 522 | libs/avens_s12/lib/avens_s12__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 523 | libs/avens_s12/lib/avens_s12__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 524 | libs/avens_s12/lib/avens_s12__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 525 | libs/avens_s12/lib/avens_s12__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 526 | libs/avens_s10s/lib/avens_s10s__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 527 | libs/avens_s10s/lib/avens_s10s__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 528 | libs/avens_s10s/lib/avens_s10s__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 529 | libs/avens_s10s/lib/avens_s10s__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 530 | libs/avens_s10s/lib/avens_s10s__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 531 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 532 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 533 | libs/avens_s10s/lib/avens_s10s__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 534 | libs/avens_s10s/lib/avens_s10s__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 535 | libs/avens_s10s/lib/avens_s10s__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 536 | libs/avens_s12n/lib/avens_s12n__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 537 | libs/avens_s12n/lib/avens_s12n__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 538 | libs/avens_s12n/lib/avens_s12n__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 539 | libs/avens_s12n/lib/avens_s12n__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 540 | libs/avens_s12n/lib/avens_s12n__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 541 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 542 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 543 | libs/avens_s12n/lib/avens_s12n__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 544 | libs/avens_s12n/lib/avens_s12n__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 545 | libs/avens_s12n/lib/avens_s12n__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 546 | libs/avens_s12s/lib/avens_s12s__ff_025C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 547 | libs/avens_s12s/lib/avens_s12s__tt_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 548 | libs/avens_s12s/lib/avens_s12s__tt_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 549 | libs/avens_s12s/lib/avens_s12s__ss_n40C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 550 | libs/avens_s12s/lib/avens_s12s__ff_100C_0v50.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 551 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v45.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 552 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v55.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 553 | libs/avens_s12s/lib/avens_s12s__tt_025C_0v60.lib | no such file | Liberty at this corner | SPEC 6 | `make corners` |
| 554 | libs/avens_s12s/lib/avens_s12s__sf_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 555 | libs/avens_s12s/lib/avens_s12s__fs_025C_0v50.lib | no such file | Liberty at this corner | issue 35 | `make corners` |
| 556 | lef/avens_s8.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s8` |
| 557 | lef/avens_s10.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s10` |
| 558 | lef/avens_s12.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12` |
| 559 | lef/avens_s10s.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s10s` |
| 560 | lef/avens_s12n.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12n` |
| 561 | lef/avens_s12s.lef antenna data | no ANTENNAGATEAREA / ANTENNADIFFAREA | antenna data for every pin | SPEC 6, issue 31 | `python -m avens lef avens_s12s` |
| 562 | libs/avens_s8/lib/avens_s8__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s8/lib/avens_s8__dont_use.txt` |
| 563 | libs/avens_s10/lib/avens_s10__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s10/lib/avens_s10__dont_use.txt` |
| 564 | libs/avens_s12/lib/avens_s12__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s12/lib/avens_s12__dont_use.txt` |
| 565 | libs/avens_s10s/lib/avens_s10s__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s10s/lib/avens_s10s__dont_use.txt` |
| 566 | libs/avens_s12n/lib/avens_s12n__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s12n/lib/avens_s12n__dont_use.txt` |
| 567 | libs/avens_s12s/lib/avens_s12s__dont_use.txt | no such file (dont_use is marked only inside each Liberty) | the list of cells flows must not use for general logic or buffering, beside the Liberty | SPEC 6, issue 28 | `test -f libs/avens_s12s/lib/avens_s12s__dont_use.txt` |
| 568 | platforms/avens_s8/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s8/config.mk` |
| 569 | platforms/avens_s10/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s10/config.mk` |
| 570 | platforms/avens_s12/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12/config.mk` |
| 571 | platforms/avens_s10s/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s10s/config.mk` |
| 572 | platforms/avens_s12n/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12n/config.mk` |
| 573 | platforms/avens_s12s/config.mk | no such file | an OpenROAD-flow-scripts platform | SPEC 7, issue 30 | `test -f platforms/avens_s12s/config.mk` |

## Issue goals not reached

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 574 | retarget at avens_s12: narrow or strong | narrow 16.4% fewer columns, strong 24.0% faster | narrow >= 20% fewer columns, or strong >= 25% faster | issue 16 | `make goals retarget` |
| 575 | best transmission-gate adder (fa_tgh21): area | 1.06x fa_1 | <= 0.8x fa_1 | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |
| 576 | best transmission-gate adder (fa_tgh21): tt energy | 2.46 fJ/vector (fa_1 2.26) | <= fa_1's | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |
| 577 | best transmission-gate adder (fa_tgh21): ss energy | 2.46 fJ/vector (fa_1 2.25) | <= fa_1's | issue 17 | `python -m avens compare fa_1 fa_tgh21 avens_s8` |

## Checks CI does not run (SPEC 9, SPEC 10)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 578 | avens_s8__ff_025C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 579 | avens_s8__ss_025C_0v50.lib: whole-file regeneration | 7 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 580 | avens_s8__tt_025C_0v50.lib: whole-file regeneration | 7 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 581 | avens_s8__tt_100C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 582 | avens_s8__tt_n40C_0v50.lib: whole-file regeneration | 5 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s8` |
| 583 | avens_s10__ff_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 584 | avens_s10__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 585 | avens_s10__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 586 | avens_s10__tt_100C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 587 | avens_s10__tt_n40C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10` |
| 588 | avens_s12__ff_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 589 | avens_s12__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 590 | avens_s12__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 591 | avens_s12__tt_100C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 592 | avens_s12__tt_n40C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12` |
| 593 | avens_s10s__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10s` |
| 594 | avens_s10s__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s10s` |
| 595 | avens_s12n__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12n` |
| 596 | avens_s12n__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12n` |
| 597 | avens_s12s__ss_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12s` |
| 598 | avens_s12s__tt_025C_0v50.lib: whole-file regeneration | 0 of 43 cells characterized in this run | the committed file equals the regenerated one | SPEC 6, SPEC 9 | `make chars views (or make corners) for avens_s12s` |
| 599 | avens_s10: extracted simulation at ff, tt_n40C, tt_100C | 0 of 43 cells simulated in this run | every cell | SPEC 9 | `make corners` |
| 600 | avens_s12: extracted simulation at ff, tt_n40C, tt_100C | 0 of 43 cells simulated in this run | every cell | SPEC 9 | `make corners` |
| 601 | CI run time | 154.3 min on 2 cores (commit ad67ced, 2026-12-20) | within 60 min on 2 cores | SPEC 9 | `taskset -c 0,1 .ci/run on a clean clone; reports/ci_time.json` |
| 602 | CI run time | 154.3 min on 2 cores (commit ad67ced, 2026-12-20) | within 45 min on 2 cores | issue 27 | `taskset -c 0,1 .ci/run on a clean clone; reports/ci_time.json` |
