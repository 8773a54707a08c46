# Independent Liberty bench

Written by `python -m avens libcheck-report` (`make test` runs the bench on every cell of avens_s8, avens_s10 and avens_s12 at tt and ss; `make libcheck` on every committed Liberty file whose library is built). The bench (`tb/libbench.py`, `tb/libbench_seq.py`, decks `tb/libbench/`) shares no code with the characterizer: it reads each Liberty's own units, thresholds, slew derate and limits, drives every input with an ideal ramp and re-measures the cell's R+C extraction at points between the table's grid points and at the limits, in every side-input state.

Tolerances (`avens/requirements.py`): cell_rise/cell_fall 10%, rise/fall_transition 10%, setup/hold 10%, min_pulse_width 10%, min_period 10%, internal_power 20%, leakage_power 20%, pin capacitance 20%. Ratio: Liberty / bench, of the value farthest outside its tolerance (energies: against the larger of the bench's energy and the switching energy, so a ratio of two near-zero energies can be large and pass; constraints: the bench brackets the Liberty's value by one step each side). Timing against the worst side state, energy against the mean over the states that make the same output edges.

| library | corner | entry | compared | missed | worst ratio |
|---|---|---|---|---|---|
| avens_s10 | ss | cell_rise/cell_fall | 442 | 124 | 0.161 |
| avens_s10 | ss | rise/fall_transition | 438 | 103 | 0.213 |
| avens_s10 | ss | internal_power | 432 | 248 | -1.27e+03 |
| avens_s10 | ss | leakage_power | 163 | 2 | 1.33 |
| avens_s10 | ss | pin capacitance | 171 | 27 | 111 |
| avens_s10 | ss | setup/hold | 32 | 1 | n/a |
| avens_s10 | ss | min_pulse_width | 1 | 0 | n/a |
| avens_s10 | ss | min_period | 1 | 0 | n/a |
| avens_s10 | ss | max_transition/max_capacitance | 72 | 2 | n/a |
| avens_s10 | ss | timing_sense/timing_type | 110 | 0 | n/a |
| avens_s10 | tt | cell_rise/cell_fall | 410 | 107 | 1.9 |
| avens_s10 | tt | rise/fall_transition | 402 | 94 | 0.111 |
| avens_s10 | tt | internal_power | 396 | 196 | -302 |
| avens_s10 | tt | leakage_power | 154 | 2 | 0.694 |
| avens_s10 | tt | pin capacitance | 162 | 22 | 75.1 |
| avens_s10 | tt | setup/hold | 32 | 0 | n/a |
| avens_s10 | tt | min_pulse_width | 1 | 0 | n/a |
| avens_s10 | tt | min_period | 1 | 0 | n/a |
| avens_s10 | tt | max_transition/max_capacitance | 70 | 4 | n/a |
| avens_s10 | tt | timing_sense/timing_type | 102 | 0 | n/a |
| avens_s12 | ss | cell_rise/cell_fall | 442 | 124 | 0.16 |
| avens_s12 | ss | rise/fall_transition | 438 | 105 | 0.209 |
| avens_s12 | ss | internal_power | 432 | 248 | -1.29e+03 |
| avens_s12 | ss | leakage_power | 163 | 2 | 1.33 |
| avens_s12 | ss | pin capacitance | 171 | 27 | 115 |
| avens_s12 | ss | setup/hold | 32 | 2 | n/a |
| avens_s12 | ss | min_pulse_width | 1 | 0 | n/a |
| avens_s12 | ss | min_period | 1 | 0 | n/a |
| avens_s12 | ss | max_transition/max_capacitance | 72 | 2 | n/a |
| avens_s12 | ss | timing_sense/timing_type | 110 | 0 | n/a |
| avens_s12 | tt | cell_rise/cell_fall | 410 | 108 | 1.95 |
| avens_s12 | tt | rise/fall_transition | 402 | 94 | 0.111 |
| avens_s12 | tt | internal_power | 396 | 195 | -302 |
| avens_s12 | tt | leakage_power | 154 | 1 | 1.32 |
| avens_s12 | tt | pin capacitance | 162 | 22 | 72.5 |
| avens_s12 | tt | setup/hold | 32 | 0 | n/a |
| avens_s12 | tt | min_pulse_width | 1 | 0 | n/a |
| avens_s12 | tt | min_period | 1 | 0 | n/a |
| avens_s12 | tt | max_transition/max_capacitance | 70 | 4 | n/a |
| avens_s12 | tt | timing_sense/timing_type | 102 | 0 | n/a |
| avens_s8 | ss | cell_rise/cell_fall | 442 | 124 | 0.164 |
| avens_s8 | ss | rise/fall_transition | 438 | 102 | 0.211 |
| avens_s8 | ss | internal_power | 432 | 250 | -1.24e+03 |
| avens_s8 | ss | leakage_power | 163 | 1 | 1.32 |
| avens_s8 | ss | pin capacitance | 171 | 27 | 108 |
| avens_s8 | ss | setup/hold | 32 | 1 | n/a |
| avens_s8 | ss | min_pulse_width | 1 | 0 | n/a |
| avens_s8 | ss | min_period | 1 | 0 | n/a |
| avens_s8 | ss | max_transition/max_capacitance | 72 | 2 | n/a |
| avens_s8 | ss | timing_sense/timing_type | 110 | 0 | n/a |
| avens_s8 | tt | cell_rise/cell_fall | 390 | 86 | 0.37 |
| avens_s8 | tt | rise/fall_transition | 390 | 84 | 0.303 |
| avens_s8 | tt | internal_power | 384 | 185 | -59.1 |
| avens_s8 | tt | leakage_power | 149 | 1 | 0.694 |
| avens_s8 | tt | pin capacitance | 156 | 16 | 0.275 |
| avens_s8 | tt | setup/hold | 32 | 0 | n/a |
| avens_s8 | tt | min_pulse_width | 1 | 0 | n/a |
| avens_s8 | tt | min_period | 1 | 0 | n/a |
| avens_s8 | tt | max_transition/max_capacitance | 64 | 0 | n/a |
| avens_s8 | tt | timing_sense/timing_type | 99 | 0 | n/a |

## Misses (338 cell-entries, 2745 values)

| Liberty | cell | entry | missed / compared | worst |
|---|---|---|---|---|
| avens_s10__ss_025C_0v50.lib | aoi21_1 | rise/fall_transition | 3 / 18 | A2->Y rise_transition at (3840.0, 18.9737): Liberty 1538 / bench 1379 = 1.11 (worst at A1=1 B1=0) |
| avens_s10__ss_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (240.0,): Liberty 0.2706 / bench 0.1658 = 1.63 (mean of 1 input edges (A1=1 B1=0: 0.166); Liberty: the sum of the switching outputs' rise/fall_power; error 0.105 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (240.0,): Liberty 4.719 / bench 1.565 = 3.02 (error 3.15 against 1.56 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | dfxtp_1 | leakage_power | 1 / 5 | leakage_power when CLK&!D: Liberty 2.379 / bench 1.784 = 1.33 (mean over 1 stored values established) |
| avens_s10__ss_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (240.0,): Liberty 2.347 / bench 1.071 = 2.19 (error 1.28 against 1.07 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | dlxtp_1 | setup/hold | 1 / 16 | D hold fall_constraint at (30.0, 30.0): Liberty -141.7 / bench n/a (passes at every offset down to -247.9 (step 106)) |
| avens_s10__ss_025C_0v50.lib | dlxtp_1 | leakage_power | 1 / 5 | leakage_power when !D&!GATE: Liberty 1.186 / bench 0.8969 = 1.32 (mean over 2 stored values established) |
| avens_s10__ss_025C_0v50.lib | fa_mirror28 | cell_rise/cell_fall | 8 / 36 | CIN->SUM cell_rise at (7680.0, 30.0): Liberty 4616 / bench 6633 = 0.696 (worst at A=1 B=1; best 4472 at A=0 B=1) |
| avens_s10__ss_025C_0v50.lib | fa_mirror28 | rise/fall_transition | 4 / 36 | A->SUM rise_transition at (240.0, 3.1623): Liberty 227.4 / bench 325 = 0.7 (worst at B=1 CIN=1; best 230.1 at B=1 CIN=0) |
| avens_s10__ss_025C_0v50.lib | fa_mirror28 | internal_power | 34 / 36 | B -> SUM rise: internal energy at (240.0,): Liberty 3.082 / bench 0.1473 = 20.9 (mean of 2 input edges (A=0 CIN=0: 0.1, A=1 CIN=1: 0.195); Liberty: the sum of the switching outputs' rise/fall_power; error 2.94 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | fa_ptl8r | cell_rise/cell_fall | 15 / 36 | CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3247 / bench 7197 = 0.451 (worst at A=1 B=0; best 7185 at A=0 B=1) |
| avens_s10__ss_025C_0v50.lib | fa_ptl8r | rise/fall_transition | 9 / 36 | B->COUT fall_transition at (3840.0, 18.9737): Liberty 3925 / bench 3094 = 1.27 (worst at A=0 CIN=1; best 712 at A=1 CIN=0) |
| avens_s10__ss_025C_0v50.lib | fa_ptl8r | internal_power | 35 / 36 | B -> SUM rise: internal energy at (240.0,): Liberty 1668 / bench -1.314 = -1.27e+03 (mean of 2 input edges (A=0 CIN=0: -3.71, A=1 CIN=1: 1.09); Liberty: the sum of the switching outputs' rise/fall_power; error 1.67e+03 against 1.31 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | fa_ptl8r | pin capacitance | 7 / 9 | B rise_capacitance: Liberty 3343 / bench 30.1 = 111 (largest over the states) |
| avens_s10__ss_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 29 / 36 | A->SUM cell_fall at (7680.0, 30.0): Liberty 3012 / bench 8910 = 0.338 (worst at B=0 CIN=1; best 5746 at B=0 CIN=0) |
| avens_s10__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 22 / 36 | CIN->COUT fall_transition at (240.0, 3.1623): Liberty 600.8 / bench 354.5 = 1.69 (worst at A=1 B=0; best 351.8 at A=0 B=1) |
| avens_s10__ss_025C_0v50.lib | fa_tg20 | internal_power | 36 / 36 | B -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 9.042 / bench -0.1102 = -82.1 (mean of 2 input edges (A=0 CIN=1: -1.01, A=1 CIN=0: 0.786); Liberty: the sum of the switching outputs' rise/fall_power; error 9.15 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | fa_tg20 | pin capacitance | 9 / 9 | A fall_capacitance: Liberty 8.656 / bench 30.75 = 0.282 (largest over the states) |
| avens_s10__ss_025C_0v50.lib | fa_tgh21 | cell_rise/cell_fall | 19 / 36 | CIN->COUT cell_fall at (7680.0, 30.0): Liberty 2846 / bench 6733 = 0.423 (worst at A=0 B=1; alike in all 2 states) |
| avens_s10__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 22 / 36 | CIN->COUT fall_transition at (7680.0, 30.0): Liberty 3871 / bench 1.226e+04 = 0.316 (worst at A=0 B=1; alike in all 2 states) |
| avens_s10__ss_025C_0v50.lib | fa_tgh21 | internal_power | 36 / 36 | CIN -> SUM fall: internal energy at (240.0,): Liberty 3.496 / bench 0.4154 = 8.42 (mean of 2 input edges (A=0 B=0: 0.401, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 3.08 against 0.415 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | fa_tgh21 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 12.53 / bench 26.5 = 0.473 (largest over the states) |
| avens_s10__ss_025C_0v50.lib | fa_tgh25 | cell_rise/cell_fall | 15 / 36 | CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3050 / bench 6938 = 0.44 (worst at A=0 B=1; alike in all 2 states) |
| avens_s10__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 11 / 36 | B->SUM fall_transition at (240.0, 3.1623): Liberty 649.4 / bench 1653 = 0.393 (worst at A=1 CIN=0; best 648.9 at A=0 CIN=1) |
| avens_s10__ss_025C_0v50.lib | fa_tgh25 | internal_power | 36 / 36 | CIN -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 7.975 / bench 0.3466 = 23 (mean of 2 input edges (A=0 B=1: 0.347, A=1 B=0: 0.347); Liberty: the sum of the switching outputs' rise/fall_power; error 7.63 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 8.898 / bench 24.52 = 0.363 (largest over the states) |
| avens_s10__ss_025C_0v50.lib | ha | cell_rise/cell_fall | 5 / 24 | A->SUM cell_rise at (240.0, 3.1623): Liberty 437.4 / bench 643 = 0.68 (worst at B=0; best 434.2 at B=1) |
| avens_s10__ss_025C_0v50.lib | ha | rise/fall_transition | 2 / 24 | B->SUM rise_transition at (3840.0, 18.9737): Liberty 1529 / bench 1364 = 1.12 (worst at A=1; best 1111 at A=0) |
| avens_s10__ss_025C_0v50.lib | ha | internal_power | 22 / 24 | B -> SUM rise: internal energy at (240.0,): Liberty 2.179 / bench 0.2259 = 9.65 (mean of 1 input edges (A=0: 0.226); Liberty: the sum of the switching outputs' rise/fall_power; error 1.95 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | inv_1 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 2204 / bench 2450 = 0.899 (worst at -) |
| avens_s10__ss_025C_0v50.lib | inv_1 | rise/fall_transition | 2 / 6 | A->Y fall_transition at (3840.0, 18.9737): Liberty 1353 / bench 1211 = 1.12 (worst at -) |
| avens_s10__ss_025C_0v50.lib | inv_2 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 1677 / bench 1916 = 0.875 (worst at -) |
| avens_s10__ss_025C_0v50.lib | inv_2 | rise/fall_transition | 2 / 6 | A->Y rise_transition at (240.0, 3.1623): Liberty 96.47 / bench 84.08 = 1.15 (worst at -) |
| avens_s10__ss_025C_0v50.lib | inv_4 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 1249 / bench 1465 = 0.853 (worst at -) |
| avens_s10__ss_025C_0v50.lib | inv_4 | rise/fall_transition | 1 / 6 | A->Y rise_transition at (240.0, 3.1623): Liberty 82.3 / bench 73.14 = 1.13 (worst at -) |
| avens_s10__ss_025C_0v50.lib | inv_8 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 905.1 / bench 1091 = 0.83 (worst at -) |
| avens_s10__ss_025C_0v50.lib | inv_8 | internal_power | 1 / 6 | A -> Y fall: internal energy at (240.0,): Liberty -0.5119 / bench -0.6547 = 0.782 (mean of 1 input edges (-: -0.655); Liberty: the sum of the switching outputs' rise/fall_power; error 0.143 against 0.655 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | maj3 | rise/fall_transition | 1 / 18 | C->X rise_transition at (240.0, 3.1623): Liberty 221.1 / bench 266.2 = 0.831 (worst at A=0 B=1; best 226.1 at A=1 B=0) |
| avens_s10__ss_025C_0v50.lib | maj3 | internal_power | 2 / 18 | B -> X rise: internal energy at (240.0,): Liberty 0.4651 / bench 0.3726 = 1.25 (mean of 2 input edges (A=0 C=1: 0.279, A=1 C=0: 0.466); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0926 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | mux2_1 | cell_rise/cell_fall | 2 / 18 | S->X cell_rise at (7680.0, 30.0): Liberty 3831 / bench 6464 = 0.593 (worst at A0=0 A1=1; best 3889 at A0=1 A1=0) |
| avens_s10__ss_025C_0v50.lib | mux2_1 | rise/fall_transition | 1 / 18 | A0->X rise_transition at (240.0, 3.1623): Liberty 263.6 / bench 312.6 = 0.843 (worst at A1=1 S=0; best 265.8 at A1=0 S=0) |
| avens_s10__ss_025C_0v50.lib | mux2_1 | internal_power | 3 / 18 | S -> X rise: internal energy at (240.0,): Liberty 1.794 / bench 1.07 = 1.68 (mean of 2 input edges (A0=0 A1=1: 0.521, A0=1 A1=0: 1.62); Liberty: the sum of the switching outputs' rise/fall_power; error 0.724 against 1.07 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (240.0,): Liberty 0.1551 / bench 0.02809 = 5.52 (mean of 1 input edges (B=1: 0.0281); Liberty: the sum of the switching outputs' rise/fall_power; error 0.127 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | nand2_2 | cell_rise/cell_fall | 2 / 12 | B->Y cell_rise at (3840.0, 18.9737): Liberty 1819 / bench 2055 = 0.885 (worst at A=1) |
| avens_s10__ss_025C_0v50.lib | nand2_2 | rise/fall_transition | 2 / 12 | B->Y rise_transition at (240.0, 3.1623): Liberty 120 / bench 106.7 = 1.12 (worst at A=1) |
| avens_s10__ss_025C_0v50.lib | nand2_2 | internal_power | 1 / 12 | A -> Y fall: internal energy at (240.0,): Liberty 0.2519 / bench 0.07335 = 3.43 (mean of 1 input edges (B=1: 0.0733); Liberty: the sum of the switching outputs' rise/fall_power; error 0.179 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | nor2_1 | rise/fall_transition | 3 / 12 | A->Y rise_transition at (3840.0, 18.9737): Liberty 1561 / bench 1402 = 1.11 (worst at B=0) |
| avens_s10__ss_025C_0v50.lib | oai21_1 | rise/fall_transition | 1 / 18 | A2->Y rise_transition at (3840.0, 18.9737): Liberty 1563 / bench 1406 = 1.11 (worst at A1=0 B1=1) |
| avens_s10__ss_025C_0v50.lib | oai21_1 | internal_power | 3 / 18 | B1 -> Y fall: internal energy at (240.0,): Liberty 0.2206 / bench 0.06407 = 3.44 (mean of 3 input edges (A1=0 A2=1: 0.133, A1=1 A2=0: 0.0293, A1=1 A2=1: 0.0301); Liberty: the sum of the switching outputs' rise/fall_power; error 0.157 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | tinv | internal_power | 6 / 12 | A -> Z fall: internal energy at (240.0,): Liberty 0.5074 / bench -0.004381 = -116 (mean of 1 input edges (EN=1: -0.00438); Liberty: the sum of the switching outputs' rise/fall_power; error 0.512 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | xnor2 | cell_rise/cell_fall | 4 / 12 | B->Y cell_rise at (240.0, 3.1623): Liberty 433.3 / bench 816.7 = 0.531 (worst at A=1; best 433.2 at A=0) |
| avens_s10__ss_025C_0v50.lib | xnor2 | rise/fall_transition | 4 / 12 | A->Y rise_transition at (7680.0, 30.0): Liberty 946.8 / bench 2984 = 0.317 (worst at B=0; best 940.5 at B=1) |
| avens_s10__ss_025C_0v50.lib | xnor2 | internal_power | 7 / 12 | A -> Y fall: internal energy at (240.0,): Liberty 1.309 / bench 0.5418 = 2.42 (mean of 2 input edges (B=0: -0.0513, B=1: 1.13); Liberty: the sum of the switching outputs' rise/fall_power; error 0.767 against 0.542 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | xor2 | cell_rise/cell_fall | 5 / 12 | A->X cell_rise at (240.0, 3.1623): Liberty 427 / bench 633.5 = 0.674 (worst at B=0; best 423.8 at B=1) |
| avens_s10__ss_025C_0v50.lib | xor2 | rise/fall_transition | 2 / 12 | B->X rise_transition at (3840.0, 18.9737): Liberty 1528 / bench 1366 = 1.12 (worst at A=1; best 1100 at A=0) |
| avens_s10__ss_025C_0v50.lib | xor2 | internal_power | 4 / 12 | B -> X fall: internal energy at (240.0,): Liberty 0.04786 / bench 0.5085 = 0.0941 (mean of 2 input edges (A=0: 1.06, A=1: -0.0391); Liberty: the sum of the switching outputs' rise/fall_power; error 0.461 against 0.509 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | xor_3t | cell_rise/cell_fall | 16 / 16 | A->X cell_fall at (240.0, 3.1623): Liberty 464.9 / bench n/a (the output does not cross its thresholds at B=0) |
| avens_s10__ss_025C_0v50.lib | xor_3t | rise/fall_transition | 11 / 12 | A->X fall_transition at (240.0, 3.1623): Liberty 691.5 / bench n/a (the output does not cross its thresholds at B=0) |
| avens_s10__ss_025C_0v50.lib | xor_3t | max_transition/max_capacitance | 2 / 4 | A->X fall level: Liberty n/a / bench 0.1537 (ends at 0.1537 V, not within 5% of its rail, at point 2 B=0) |
| avens_s10__ss_025C_0v50.lib | xor_3t | internal_power | 12 / 12 | A -> X rise: internal energy at (240.0,): Liberty 1545 / bench -1.804 = -857 (mean of 2 input edges (B=0: -2.93, B=1: -0.681); Liberty: the sum of the switching outputs' rise/fall_power; error 1.55e+03 against 1.8 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | xor_3t | pin capacitance | 5 / 6 | B fall_capacitance: Liberty 15.11 / bench 63.58 = 0.238 (largest over the states) |
| avens_s10__tt_025C_0v50.lib | aoi21_1 | rise/fall_transition | 1 / 18 | B1->Y fall_transition at (640.0, 18.9737): Liberty 225.7 / bench 201.2 = 1.12 (worst at A1=1 A2=0; best 198.7 at A1=0 A2=1) |
| avens_s10__tt_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (40.0,): Liberty 0.2458 / bench 0.1417 = 1.73 (mean of 1 input edges (A1=1 B1=0: 0.142); Liberty: the sum of the switching outputs' rise/fall_power; error 0.104 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (40.0,): Liberty 4.8 / bench 1.575 = 3.05 (error 3.23 against 1.58 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | dfxtp_1 | leakage_power | 1 / 5 | leakage_power when CLK&!D: Liberty 16.34 / bench 12.63 = 1.29 (mean over 0 stored values established) |
| avens_s10__tt_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (40.0,): Liberty 2.363 / bench 1.063 = 2.22 (error 1.3 against 1.06 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | dlxtp_1 | leakage_power | 1 / 5 | leakage_power when !D&!GATE: Liberty 4.408 / bench 6.353 = 0.694 (mean over 2 stored values established) |
| avens_s10__tt_025C_0v50.lib | fa_mirror28 | rise/fall_transition | 4 / 36 | A->SUM rise_transition at (40.0, 3.1623): Liberty 60.86 / bench 71.56 = 0.851 (worst at B=1 CIN=1; best 60.25 at B=1 CIN=0) |
| avens_s10__tt_025C_0v50.lib | fa_mirror28 | internal_power | 34 / 36 | B -> SUM rise: internal energy at (40.0,): Liberty 3.09 / bench 0.1216 = 25.4 (mean of 2 input edges (A=0 CIN=0: 0.0773, A=1 CIN=1: 0.166); Liberty: the sum of the switching outputs' rise/fall_power; error 2.97 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 31 / 36 | CIN->COUT cell_fall at (1280.0, 30.0): Liberty 364.9 / bench 988.4 = 0.369 (worst at A=0 B=1; alike in all 2 states) |
| avens_s10__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 23 / 36 | A->COUT fall_transition at (1280.0, 30.0): Liberty 457.2 / bench 1349 = 0.339 (worst at B=1 CIN=0; best 288.6 at B=0 CIN=1) |
| avens_s10__tt_025C_0v50.lib | fa_tg20 | internal_power | 36 / 36 | B -> SUM fall, COUT rise: internal energy at (40.0,): Liberty 9.027 / bench -0.1323 = -68.2 (mean of 2 input edges (A=0 CIN=1: -1.02, A=1 CIN=0: 0.757); Liberty: the sum of the switching outputs' rise/fall_power; error 9.16 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | fa_tg20 | pin capacitance | 9 / 9 | A fall_capacitance: Liberty 8.709 / bench 30.69 = 0.284 (largest over the states) |
| avens_s10__tt_025C_0v50.lib | fa_tgh21 | cell_rise/cell_fall | 23 / 36 | CIN->COUT cell_fall at (1280.0, 30.0): Liberty 586.9 / bench 1152 = 0.51 (worst at A=0 B=1; alike in all 2 states) |
| avens_s10__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 24 / 36 | A->COUT fall_transition at (1280.0, 30.0): Liberty 290.3 / bench 958.2 = 0.303 (worst at B=1 CIN=0; best 291.3 at B=0 CIN=1) |
| avens_s10__tt_025C_0v50.lib | fa_tgh21 | internal_power | 31 / 36 | CIN -> SUM fall: internal energy at (40.0,): Liberty 3.505 / bench 0.4148 = 8.45 (mean of 2 input edges (A=0 B=0: 0.401, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 3.09 against 0.415 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | fa_tgh21 | pin capacitance | 3 / 9 | CIN fall_capacitance: Liberty 12.48 / bench 26.44 = 0.472 (largest over the states) |
| avens_s10__tt_025C_0v50.lib | fa_tgh25 | cell_rise/cell_fall | 19 / 36 | CIN->COUT cell_fall at (1280.0, 30.0): Liberty 533.3 / bench 1168 = 0.457 (worst at A=1 B=0; alike in all 2 states) |
| avens_s10__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 9 / 36 | CIN->SUM fall_transition at (1280.0, 30.0): Liberty 618.3 / bench 1355 = 0.456 (worst at A=1 B=1; best 626.2 at A=0 B=1) |
| avens_s10__tt_025C_0v50.lib | fa_tgh25 | internal_power | 30 / 36 | CIN -> SUM fall, COUT rise: internal energy at (40.0,): Liberty 7.966 / bench 0.3432 = 23.2 (mean of 2 input edges (A=0 B=1: 0.343, A=1 B=0: 0.343); Liberty: the sum of the switching outputs' rise/fall_power; error 7.62 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 8.917 / bench 24.41 = 0.365 (largest over the states) |
| avens_s10__tt_025C_0v50.lib | ha | cell_rise/cell_fall | 2 / 24 | A->SUM cell_fall at (1280.0, 30.0): Liberty 851.4 / bench 1296 = 0.657 (worst at B=1; best 861.8 at B=0) |
| avens_s10__tt_025C_0v50.lib | ha | rise/fall_transition | 3 / 24 | A->SUM fall_transition at (1280.0, 30.0): Liberty 290.2 / bench 650.3 = 0.446 (worst at B=1; best 289.4 at B=0) |
| avens_s10__tt_025C_0v50.lib | ha | internal_power | 16 / 24 | B -> SUM rise: internal energy at (40.0,): Liberty 2.18 / bench 0.2119 = 10.3 (mean of 1 input edges (A=0: 0.212); Liberty: the sum of the switching outputs' rise/fall_power; error 1.97 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | inv_1 | rise/fall_transition | 2 / 6 | A->Y rise_transition at (640.0, 18.9737): Liberty 313.2 / bench 276.5 = 1.13 (worst at -) |
| avens_s10__tt_025C_0v50.lib | inv_2 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (640.0, 18.9737): Liberty 384.2 / bench 427.6 = 0.899 (worst at -) |
| avens_s10__tt_025C_0v50.lib | inv_2 | rise/fall_transition | 1 / 6 | A->Y fall_transition at (640.0, 18.9737): Liberty 158.5 / bench 142.3 = 1.11 (worst at -) |
| avens_s10__tt_025C_0v50.lib | inv_4 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (640.0, 18.9737): Liberty 302.5 / bench 343.3 = 0.881 (worst at -) |
| avens_s10__tt_025C_0v50.lib | inv_4 | rise/fall_transition | 1 / 6 | A->Y rise_transition at (40.0, 3.1623): Liberty 21.82 / bench 19.47 = 1.12 (worst at -) |
| avens_s10__tt_025C_0v50.lib | inv_8 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (640.0, 18.9737): Liberty 236.9 / bench 272.9 = 0.868 (worst at -) |
| avens_s10__tt_025C_0v50.lib | inv_8 | rise/fall_transition | 1 / 6 | A->Y rise_transition at (40.0, 3.1623): Liberty 18.58 / bench 16.14 = 1.15 (worst at -) |
| avens_s10__tt_025C_0v50.lib | inv_8 | internal_power | 1 / 6 | A -> Y fall: internal energy at (40.0,): Liberty -0.5448 / bench -0.7034 = 0.775 (mean of 1 input edges (-: -0.703); Liberty: the sum of the switching outputs' rise/fall_power; error 0.159 against 0.703 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | maj3 | internal_power | 1 / 18 | A -> X rise: internal energy at (40.0,): Liberty 0.4751 / bench 0.3882 = 1.22 (mean of 2 input edges (B=0 C=1: 0.359, B=1 C=0: 0.417); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0869 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | mux2_1 | cell_rise/cell_fall | 1 / 18 | S->X cell_rise at (1280.0, 30.0): Liberty 936.1 / bench 1167 = 0.802 (worst at A0=0 A1=1; best 945.5 at A0=1 A1=0) |
| avens_s10__tt_025C_0v50.lib | mux2_1 | internal_power | 5 / 18 | S -> X rise: internal energy at (40.0,): Liberty 1.789 / bench 1.069 = 1.67 (mean of 2 input edges (A0=0 A1=1: 0.517, A0=1 A1=0: 1.62); Liberty: the sum of the switching outputs' rise/fall_power; error 0.72 against 1.07 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | nand2_1 | rise/fall_transition | 2 / 12 | B->Y rise_transition at (640.0, 18.9737): Liberty 325.7 / bench 283.5 = 1.15 (worst at A=1) |
| avens_s10__tt_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (40.0,): Liberty 0.1442 / bench 0.01973 = 7.31 (mean of 1 input edges (B=1: 0.0197); Liberty: the sum of the switching outputs' rise/fall_power; error 0.124 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | nand2_2 | rise/fall_transition | 1 / 12 | B->Y fall_transition at (640.0, 18.9737): Liberty 262.5 / bench 238.1 = 1.1 (worst at A=1) |
| avens_s10__tt_025C_0v50.lib | nand2_2 | internal_power | 1 / 12 | A -> Y fall: internal energy at (40.0,): Liberty 0.2532 / bench 0.05774 = 4.39 (mean of 1 input edges (B=1: 0.0577); Liberty: the sum of the switching outputs' rise/fall_power; error 0.195 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | nor2_1 | rise/fall_transition | 2 / 12 | B->Y fall_transition at (640.0, 18.9737): Liberty 221.5 / bench 196.5 = 1.13 (worst at A=0) |
| avens_s10__tt_025C_0v50.lib | oai21_1 | rise/fall_transition | 1 / 18 | B1->Y rise_transition at (640.0, 18.9737): Liberty 335.1 / bench 293 = 1.14 (worst at A1=0 A2=1; best 285.4 at A1=1 A2=1) |
| avens_s10__tt_025C_0v50.lib | oai21_1 | internal_power | 3 / 18 | A2 -> Y fall: internal energy at (40.0,): Liberty 0.2681 / bench 0.1191 = 2.25 (mean of 1 input edges (A1=0 B1=1: 0.119); Liberty: the sum of the switching outputs' rise/fall_power; error 0.149 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | tinv | internal_power | 4 / 12 | A -> Z fall: internal energy at (40.0,): Liberty 0.3646 / bench -0.008548 = -42.7 (mean of 1 input edges (EN=1: -0.00855); Liberty: the sum of the switching outputs' rise/fall_power; error 0.373 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | xnor2 | cell_rise/cell_fall | 6 / 12 | B->Y cell_fall at (1280.0, 30.0): Liberty 988.8 / bench 1359 = 0.727 (worst at A=0; best 998.2 at A=1) |
| avens_s10__tt_025C_0v50.lib | xnor2 | rise/fall_transition | 6 / 12 | A->Y rise_transition at (1280.0, 30.0): Liberty 360.4 / bench 770.4 = 0.468 (worst at B=0; best 360 at B=1) |
| avens_s10__tt_025C_0v50.lib | xnor2 | internal_power | 6 / 12 | B -> Y fall: internal energy at (40.0,): Liberty 1.269 / bench 0.5277 = 2.4 (mean of 2 input edges (A=0: -0.00912, A=1: 1.06); Liberty: the sum of the switching outputs' rise/fall_power; error 0.741 against 0.528 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | xnor2 | pin capacitance | 1 / 6 | A rise_capacitance: Liberty 3.53 / bench 4.434 = 0.796 (largest over the states) |
| avens_s10__tt_025C_0v50.lib | xor2 | cell_rise/cell_fall | 3 / 12 | A->X cell_fall at (1280.0, 30.0): Liberty 849.1 / bench 1292 = 0.657 (worst at B=1; best 859.4 at B=0) |
| avens_s10__tt_025C_0v50.lib | xor2 | rise/fall_transition | 3 / 12 | A->X fall_transition at (1280.0, 30.0): Liberty 288.4 / bench 646.4 = 0.446 (worst at B=1; best 287.7 at B=0) |
| avens_s10__tt_025C_0v50.lib | xor2 | internal_power | 6 / 12 | A -> X fall: internal energy at (40.0,): Liberty 1.061 / bench 0.5101 = 2.08 (mean of 2 input edges (B=0: 1.03, B=1: -0.0128); Liberty: the sum of the switching outputs' rise/fall_power; error 0.551 against 0.51 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | xor_3t | cell_rise/cell_fall | 19 / 20 | A->X cell_fall at (1280.0, 30.0): Liberty 177.6 / bench n/a (the output does not cross its thresholds at B=0) |
| avens_s10__tt_025C_0v50.lib | xor_3t | rise/fall_transition | 10 / 12 | A->X fall_transition at (1280.0, 30.0): Liberty 3583 / bench n/a (the output does not cross its thresholds at B=0) |
| avens_s10__tt_025C_0v50.lib | xor_3t | max_transition/max_capacitance | 4 / 6 | A->X fall level: Liberty n/a / bench 0.1042 (ends at 0.1042 V, not within 5% of its rail, at point 2 B=0) |
| avens_s10__tt_025C_0v50.lib | xor_3t | internal_power | 12 / 12 | B -> X rise: internal energy at (40.0,): Liberty 519.5 / bench -1.718 = -302 (mean of 2 input edges (A=0: -2.89, A=1: -0.543); Liberty: the sum of the switching outputs' rise/fall_power; error 521 against 1.72 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | xor_3t | pin capacitance | 6 / 6 | B rise_capacitance: Liberty 1043 / bench 13.88 = 75.1 (largest over the states) |
| avens_s12__ss_025C_0v50.lib | aoi21_1 | rise/fall_transition | 3 / 18 | A2->Y rise_transition at (3840.0, 18.9737): Liberty 1540 / bench 1380 = 1.12 (worst at A1=1 B1=0) |
| avens_s12__ss_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (240.0,): Liberty 0.2578 / bench 0.1634 = 1.58 (mean of 1 input edges (A1=1 B1=0: 0.163); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0944 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (240.0,): Liberty 4.864 / bench 1.588 = 3.06 (error 3.28 against 1.59 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | dfxtp_1 | setup/hold | 1 / 16 | D hold fall_constraint at (30.0, 30.0): Liberty 288.8 / bench n/a (passes at every offset down to 184.4 (step 104)) |
| avens_s12__ss_025C_0v50.lib | dfxtp_1 | leakage_power | 1 / 5 | leakage_power when CLK&!D: Liberty 2.379 / bench 1.784 = 1.33 (mean over 1 stored values established) |
| avens_s12__ss_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (240.0,): Liberty 2.444 / bench 1.134 = 2.16 (error 1.31 against 1.13 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | dlxtp_1 | setup/hold | 1 / 16 | D hold fall_constraint at (30.0, 30.0): Liberty -142.1 / bench n/a (passes at every offset down to -249.8 (step 108)) |
| avens_s12__ss_025C_0v50.lib | dlxtp_1 | leakage_power | 1 / 5 | leakage_power when !D&!GATE: Liberty 1.186 / bench 0.8969 = 1.32 (mean over 2 stored values established) |
| avens_s12__ss_025C_0v50.lib | fa_mirror28 | cell_rise/cell_fall | 8 / 36 | CIN->SUM cell_rise at (7680.0, 30.0): Liberty 4648 / bench 6658 = 0.698 (worst at A=1 B=1; best 4504 at A=0 B=1) |
| avens_s12__ss_025C_0v50.lib | fa_mirror28 | rise/fall_transition | 4 / 36 | A->SUM rise_transition at (240.0, 3.1623): Liberty 231.8 / bench 330.6 = 0.701 (worst at B=1 CIN=1; best 231 at B=1 CIN=0) |
| avens_s12__ss_025C_0v50.lib | fa_mirror28 | internal_power | 34 / 36 | B -> SUM rise: internal energy at (240.0,): Liberty 3.15 / bench 0.1711 = 18.4 (mean of 2 input edges (A=0 CIN=0: 0.124, A=1 CIN=1: 0.218); Liberty: the sum of the switching outputs' rise/fall_power; error 2.98 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | fa_ptl8r | cell_rise/cell_fall | 15 / 36 | CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3269 / bench 7229 = 0.452 (worst at A=1 B=0; best 7218 at A=0 B=1) |
| avens_s12__ss_025C_0v50.lib | fa_ptl8r | rise/fall_transition | 9 / 36 | A->COUT fall_transition at (240.0, 3.1623): Liberty 4648 / bench 3064 = 1.52 (worst at B=0 CIN=1; best 250 at B=1 CIN=0) |
| avens_s12__ss_025C_0v50.lib | fa_ptl8r | internal_power | 35 / 36 | B -> SUM rise: internal energy at (240.0,): Liberty 1669 / bench -1.291 = -1.29e+03 (mean of 2 input edges (A=0 CIN=0: -3.69, A=1 CIN=1: 1.11); Liberty: the sum of the switching outputs' rise/fall_power; error 1.67e+03 against 1.29 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | fa_ptl8r | pin capacitance | 7 / 9 | B rise_capacitance: Liberty 3344 / bench 29.08 = 115 (largest over the states) |
| avens_s12__ss_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 29 / 36 | A->SUM cell_fall at (7680.0, 30.0): Liberty 3056 / bench 8969 = 0.341 (worst at B=0 CIN=1; best 5796 at B=0 CIN=0) |
| avens_s12__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 23 / 36 | CIN->COUT fall_transition at (240.0, 3.1623): Liberty 612.3 / bench 356.6 = 1.72 (worst at A=1 B=0; best 353.8 at A=0 B=1) |
| avens_s12__ss_025C_0v50.lib | fa_tg20 | internal_power | 36 / 36 | B -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 9.325 / bench -0.08853 = -105 (mean of 2 input edges (A=0 CIN=1: -1, A=1 CIN=0: 0.827); Liberty: the sum of the switching outputs' rise/fall_power; error 9.41 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | fa_tg20 | pin capacitance | 9 / 9 | A fall_capacitance: Liberty 9.078 / bench 31.23 = 0.291 (largest over the states) |
| avens_s12__ss_025C_0v50.lib | fa_tgh21 | cell_rise/cell_fall | 19 / 36 | CIN->COUT cell_fall at (7680.0, 30.0): Liberty 2864 / bench 6736 = 0.425 (worst at A=1 B=0; alike in all 2 states) |
| avens_s12__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 22 / 36 | CIN->COUT fall_transition at (7680.0, 30.0): Liberty 3897 / bench 1.228e+04 = 0.317 (worst at A=1 B=0; alike in all 2 states) |
| avens_s12__ss_025C_0v50.lib | fa_tgh21 | internal_power | 36 / 36 | CIN -> SUM fall: internal energy at (240.0,): Liberty 3.615 / bench 0.4146 = 8.72 (mean of 2 input edges (A=0 B=0: 0.399, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 3.2 against 0.415 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | fa_tgh21 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 12.85 / bench 26.81 = 0.479 (largest over the states) |
| avens_s12__ss_025C_0v50.lib | fa_tgh25 | cell_rise/cell_fall | 15 / 36 | CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3100 / bench 7020 = 0.442 (worst at A=0 B=1; alike in all 2 states) |
| avens_s12__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 11 / 36 | B->SUM fall_transition at (240.0, 3.1623): Liberty 668 / bench 1682 = 0.397 (worst at A=1 CIN=0; best 666.6 at A=0 CIN=1) |
| avens_s12__ss_025C_0v50.lib | fa_tgh25 | internal_power | 36 / 36 | CIN -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 8.324 / bench 0.3614 = 23 (mean of 2 input edges (A=0 B=1: 0.361, A=1 B=0: 0.361); Liberty: the sum of the switching outputs' rise/fall_power; error 7.96 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 9.388 / bench 24.88 = 0.377 (largest over the states) |
| avens_s12__ss_025C_0v50.lib | ha | cell_rise/cell_fall | 5 / 24 | A->SUM cell_rise at (240.0, 3.1623): Liberty 445.2 / bench 655.9 = 0.679 (worst at B=0; best 441.7 at B=1) |
| avens_s12__ss_025C_0v50.lib | ha | rise/fall_transition | 2 / 24 | B->SUM rise_transition at (3840.0, 18.9737): Liberty 1531 / bench 1366 = 1.12 (worst at A=1; best 1118 at A=0) |
| avens_s12__ss_025C_0v50.lib | ha | internal_power | 22 / 24 | B -> SUM rise: internal energy at (240.0,): Liberty 2.3 / bench 0.2639 = 8.72 (mean of 1 input edges (A=0: 0.264); Liberty: the sum of the switching outputs' rise/fall_power; error 2.04 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | inv_1 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 2209 / bench 2455 = 0.9 (worst at -) |
| avens_s12__ss_025C_0v50.lib | inv_1 | rise/fall_transition | 2 / 6 | A->Y fall_transition at (3840.0, 18.9737): Liberty 1356 / bench 1217 = 1.11 (worst at -) |
| avens_s12__ss_025C_0v50.lib | inv_2 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 1683 / bench 1922 = 0.876 (worst at -) |
| avens_s12__ss_025C_0v50.lib | inv_2 | rise/fall_transition | 2 / 6 | A->Y rise_transition at (240.0, 3.1623): Liberty 97.15 / bench 84.11 = 1.16 (worst at -) |
| avens_s12__ss_025C_0v50.lib | inv_4 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 1259 / bench 1475 = 0.854 (worst at -) |
| avens_s12__ss_025C_0v50.lib | inv_4 | rise/fall_transition | 1 / 6 | A->Y rise_transition at (240.0, 3.1623): Liberty 82.56 / bench 72.8 = 1.13 (worst at -) |
| avens_s12__ss_025C_0v50.lib | inv_8 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 920.1 / bench 1105 = 0.832 (worst at -) |
| avens_s12__ss_025C_0v50.lib | inv_8 | rise/fall_transition | 1 / 6 | A->Y rise_transition at (240.0, 3.1623): Liberty 75.35 / bench 68.44 = 1.1 (worst at -) |
| avens_s12__ss_025C_0v50.lib | inv_8 | internal_power | 1 / 6 | A -> Y fall: internal energy at (240.0,): Liberty -0.5325 / bench -0.6779 = 0.785 (mean of 1 input edges (-: -0.678); Liberty: the sum of the switching outputs' rise/fall_power; error 0.145 against 0.678 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | maj3 | rise/fall_transition | 1 / 18 | C->X rise_transition at (240.0, 3.1623): Liberty 223.6 / bench 269.6 = 0.829 (worst at A=0 B=1; best 229 at A=1 B=0) |
| avens_s12__ss_025C_0v50.lib | mux2_1 | cell_rise/cell_fall | 2 / 18 | S->X cell_rise at (7680.0, 30.0): Liberty 3875 / bench 6469 = 0.599 (worst at A0=0 A1=1; best 3931 at A0=1 A1=0) |
| avens_s12__ss_025C_0v50.lib | mux2_1 | rise/fall_transition | 1 / 18 | A0->X rise_transition at (240.0, 3.1623): Liberty 265.4 / bench 314.2 = 0.845 (worst at A1=1 S=0; best 267.1 at A1=0 S=0) |
| avens_s12__ss_025C_0v50.lib | mux2_1 | internal_power | 4 / 18 | S -> X rise: internal energy at (240.0,): Liberty 1.836 / bench 1.101 = 1.67 (mean of 2 input edges (A0=0 A1=1: 0.543, A0=1 A1=0: 1.66); Liberty: the sum of the switching outputs' rise/fall_power; error 0.735 against 1.1 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (240.0,): Liberty 0.1487 / bench 0.02762 = 5.38 (mean of 1 input edges (B=1: 0.0276); Liberty: the sum of the switching outputs' rise/fall_power; error 0.121 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | nand2_2 | cell_rise/cell_fall | 2 / 12 | B->Y cell_rise at (3840.0, 18.9737): Liberty 1826 / bench 2062 = 0.886 (worst at A=1) |
| avens_s12__ss_025C_0v50.lib | nand2_2 | rise/fall_transition | 2 / 12 | B->Y rise_transition at (240.0, 3.1623): Liberty 121.6 / bench 108.6 = 1.12 (worst at A=1) |
| avens_s12__ss_025C_0v50.lib | nand2_2 | internal_power | 1 / 12 | A -> Y fall: internal energy at (240.0,): Liberty 0.2367 / bench 0.06926 = 3.42 (mean of 1 input edges (B=1: 0.0693); Liberty: the sum of the switching outputs' rise/fall_power; error 0.167 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | nor2_1 | rise/fall_transition | 3 / 12 | A->Y rise_transition at (3840.0, 18.9737): Liberty 1564 / bench 1404 = 1.11 (worst at B=0) |
| avens_s12__ss_025C_0v50.lib | oai21_1 | rise/fall_transition | 1 / 18 | A2->Y rise_transition at (3840.0, 18.9737): Liberty 1566 / bench 1408 = 1.11 (worst at A1=0 B1=1) |
| avens_s12__ss_025C_0v50.lib | oai21_1 | internal_power | 3 / 18 | B1 -> Y fall: internal energy at (240.0,): Liberty 0.2219 / bench 0.06427 = 3.45 (mean of 3 input edges (A1=0 A2=1: 0.133, A1=1 A2=0: 0.0295, A1=1 A2=1: 0.0303); Liberty: the sum of the switching outputs' rise/fall_power; error 0.158 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | tinv | internal_power | 6 / 12 | A -> Z fall: internal energy at (240.0,): Liberty 0.5105 / bench -0.004388 = -116 (mean of 1 input edges (EN=1: -0.00439); Liberty: the sum of the switching outputs' rise/fall_power; error 0.515 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | xnor2 | cell_rise/cell_fall | 4 / 12 | B->Y cell_rise at (240.0, 3.1623): Liberty 437.1 / bench 838.4 = 0.521 (worst at A=1; best 437 at A=0) |
| avens_s12__ss_025C_0v50.lib | xnor2 | rise/fall_transition | 4 / 12 | A->Y rise_transition at (7680.0, 30.0): Liberty 945.1 / bench 2979 = 0.317 (worst at B=0; best 942.1 at B=1) |
| avens_s12__ss_025C_0v50.lib | xnor2 | internal_power | 7 / 12 | A -> Y fall: internal energy at (240.0,): Liberty 1.358 / bench 0.5564 = 2.44 (mean of 2 input edges (B=0: -0.0517, B=1: 1.16); Liberty: the sum of the switching outputs' rise/fall_power; error 0.802 against 0.556 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | xor2 | cell_rise/cell_fall | 5 / 12 | A->X cell_rise at (240.0, 3.1623): Liberty 432.8 / bench 645.5 = 0.671 (worst at B=0; best 429.5 at B=1) |
| avens_s12__ss_025C_0v50.lib | xor2 | rise/fall_transition | 2 / 12 | B->X rise_transition at (3840.0, 18.9737): Liberty 1530 / bench 1366 = 1.12 (worst at A=1; best 1108 at A=0) |
| avens_s12__ss_025C_0v50.lib | xor2 | internal_power | 5 / 12 | B -> X fall: internal energy at (240.0,): Liberty 0.03019 / bench 0.5242 = 0.0576 (mean of 2 input edges (A=0: 1.09, A=1: -0.0375); Liberty: the sum of the switching outputs' rise/fall_power; error 0.494 against 0.524 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | xor_3t | cell_rise/cell_fall | 16 / 16 | A->X cell_fall at (240.0, 3.1623): Liberty 459.8 / bench n/a (the output does not cross its thresholds at B=0) |
| avens_s12__ss_025C_0v50.lib | xor_3t | rise/fall_transition | 11 / 12 | A->X fall_transition at (240.0, 3.1623): Liberty 687.3 / bench n/a (the output does not cross its thresholds at B=0) |
| avens_s12__ss_025C_0v50.lib | xor_3t | max_transition/max_capacitance | 2 / 4 | A->X fall level: Liberty n/a / bench 0.1537 (ends at 0.1537 V, not within 5% of its rail, at point 2 B=0) |
| avens_s12__ss_025C_0v50.lib | xor_3t | internal_power | 12 / 12 | A -> X rise: internal energy at (240.0,): Liberty 1545 / bench -1.804 = -857 (mean of 2 input edges (B=0: -2.92, B=1: -0.683); Liberty: the sum of the switching outputs' rise/fall_power; error 1.55e+03 against 1.8 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | xor_3t | pin capacitance | 5 / 6 | B fall_capacitance: Liberty 15.62 / bench 64.14 = 0.244 (largest over the states) |
| avens_s12__tt_025C_0v50.lib | aoi21_1 | rise/fall_transition | 1 / 18 | B1->Y fall_transition at (640.0, 18.9737): Liberty 226.1 / bench 201.3 = 1.12 (worst at A1=1 A2=0; best 198.8 at A1=0 A2=1) |
| avens_s12__tt_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (40.0,): Liberty 0.233 / bench 0.1393 = 1.67 (mean of 1 input edges (A1=1 B1=0: 0.139); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0937 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (40.0,): Liberty 4.938 / bench 1.599 = 3.09 (error 3.34 against 1.6 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (40.0,): Liberty 2.467 / bench 1.125 = 2.19 (error 1.34 against 1.13 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | dlxtp_1 | leakage_power | 1 / 5 | leakage_power when !D&!GATE: Liberty 8.374 / bench 6.353 = 1.32 (mean over 2 stored values established) |
| avens_s12__tt_025C_0v50.lib | fa_mirror28 | rise/fall_transition | 4 / 36 | A->SUM rise_transition at (40.0, 3.1623): Liberty 61.85 / bench 72.77 = 0.85 (worst at B=1 CIN=1; best 61.49 at B=1 CIN=0) |
| avens_s12__tt_025C_0v50.lib | fa_mirror28 | internal_power | 33 / 36 | B -> SUM rise: internal energy at (40.0,): Liberty 3.158 / bench 0.1454 = 21.7 (mean of 2 input edges (A=0 CIN=0: 0.102, A=1 CIN=1: 0.189); Liberty: the sum of the switching outputs' rise/fall_power; error 3.01 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 31 / 36 | CIN->COUT cell_fall at (1280.0, 30.0): Liberty 364.3 / bench 988.8 = 0.368 (worst at A=0 B=1; alike in all 2 states) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 23 / 36 | A->COUT fall_transition at (1280.0, 30.0): Liberty 457.8 / bench 1354 = 0.338 (worst at B=1 CIN=0; best 287.4 at B=0 CIN=1) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | internal_power | 36 / 36 | B -> SUM fall, COUT rise: internal energy at (40.0,): Liberty 9.309 / bench -0.1114 = -83.6 (mean of 2 input edges (A=0 CIN=1: -1.02, A=1 CIN=0: 0.797); Liberty: the sum of the switching outputs' rise/fall_power; error 9.42 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | pin capacitance | 9 / 9 | A fall_capacitance: Liberty 9.13 / bench 31.17 = 0.293 (largest over the states) |
| avens_s12__tt_025C_0v50.lib | fa_tgh21 | cell_rise/cell_fall | 23 / 36 | CIN->COUT cell_fall at (1280.0, 30.0): Liberty 588.7 / bench 1152 = 0.511 (worst at A=1 B=0; alike in all 2 states) |
| avens_s12__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 24 / 36 | A->COUT fall_transition at (1280.0, 30.0): Liberty 291.4 / bench 960.8 = 0.303 (worst at B=1 CIN=0; best 292.4 at B=0 CIN=1) |
| avens_s12__tt_025C_0v50.lib | fa_tgh21 | internal_power | 30 / 36 | CIN -> SUM fall: internal energy at (40.0,): Liberty 3.624 / bench 0.414 = 8.75 (mean of 2 input edges (A=0 B=0: 0.399, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 3.21 against 0.414 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | fa_tgh21 | pin capacitance | 3 / 9 | CIN fall_capacitance: Liberty 12.8 / bench 26.76 = 0.478 (largest over the states) |
| avens_s12__tt_025C_0v50.lib | fa_tgh25 | cell_rise/cell_fall | 20 / 36 | CIN->COUT cell_fall at (1280.0, 30.0): Liberty 543.1 / bench 1182 = 0.46 (worst at A=0 B=1; alike in all 2 states) |
| avens_s12__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 9 / 36 | CIN->SUM fall_transition at (1280.0, 30.0): Liberty 621.6 / bench 1355 = 0.459 (worst at A=1 B=1; best 628.5 at A=0 B=1) |
| avens_s12__tt_025C_0v50.lib | fa_tgh25 | internal_power | 30 / 36 | CIN -> SUM fall, COUT rise: internal energy at (40.0,): Liberty 8.315 / bench 0.3582 = 23.2 (mean of 2 input edges (A=0 B=1: 0.358, A=1 B=0: 0.358); Liberty: the sum of the switching outputs' rise/fall_power; error 7.96 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 9.409 / bench 24.76 = 0.38 (largest over the states) |
| avens_s12__tt_025C_0v50.lib | ha | cell_rise/cell_fall | 2 / 24 | A->SUM cell_fall at (1280.0, 30.0): Liberty 861.8 / bench 1299 = 0.663 (worst at B=1; best 871.9 at B=0) |
| avens_s12__tt_025C_0v50.lib | ha | rise/fall_transition | 3 / 24 | A->SUM fall_transition at (1280.0, 30.0): Liberty 291.2 / bench 653 = 0.446 (worst at B=1; best 290.5 at B=0) |
| avens_s12__tt_025C_0v50.lib | ha | internal_power | 16 / 24 | B -> SUM rise: internal energy at (40.0,): Liberty 2.301 / bench 0.2501 = 9.2 (mean of 1 input edges (A=0: 0.25); Liberty: the sum of the switching outputs' rise/fall_power; error 2.05 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | inv_1 | rise/fall_transition | 2 / 6 | A->Y rise_transition at (640.0, 18.9737): Liberty 313.6 / bench 277 = 1.13 (worst at -) |
| avens_s12__tt_025C_0v50.lib | inv_2 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (640.0, 18.9737): Liberty 385.5 / bench 428.7 = 0.899 (worst at -) |
| avens_s12__tt_025C_0v50.lib | inv_2 | rise/fall_transition | 1 / 6 | A->Y fall_transition at (640.0, 18.9737): Liberty 158.6 / bench 142.4 = 1.11 (worst at -) |
| avens_s12__tt_025C_0v50.lib | inv_4 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (640.0, 18.9737): Liberty 304.5 / bench 345.3 = 0.882 (worst at -) |
| avens_s12__tt_025C_0v50.lib | inv_4 | rise/fall_transition | 1 / 6 | A->Y rise_transition at (40.0, 3.1623): Liberty 22.19 / bench 19.99 = 1.11 (worst at -) |
| avens_s12__tt_025C_0v50.lib | inv_8 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (640.0, 18.9737): Liberty 239.9 / bench 275.5 = 0.871 (worst at -) |
| avens_s12__tt_025C_0v50.lib | inv_8 | rise/fall_transition | 1 / 6 | A->Y rise_transition at (40.0, 3.1623): Liberty 18.89 / bench 16.47 = 1.15 (worst at -) |
| avens_s12__tt_025C_0v50.lib | inv_8 | internal_power | 1 / 6 | A -> Y fall: internal energy at (40.0,): Liberty -0.56 / bench -0.721 = 0.777 (mean of 1 input edges (-: -0.721); Liberty: the sum of the switching outputs' rise/fall_power; error 0.161 against 0.721 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | mux2_1 | cell_rise/cell_fall | 1 / 18 | S->X cell_rise at (1280.0, 30.0): Liberty 944.7 / bench 1168 = 0.809 (worst at A0=0 A1=1; best 954.5 at A0=1 A1=0) |
| avens_s12__tt_025C_0v50.lib | mux2_1 | internal_power | 5 / 18 | S -> X rise: internal energy at (40.0,): Liberty 1.831 / bench 1.099 = 1.67 (mean of 2 input edges (A0=0 A1=1: 0.538, A0=1 A1=0: 1.66); Liberty: the sum of the switching outputs' rise/fall_power; error 0.731 against 1.1 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | nand2_1 | rise/fall_transition | 2 / 12 | B->Y rise_transition at (640.0, 18.9737): Liberty 326.2 / bench 284.1 = 1.15 (worst at A=1) |
| avens_s12__tt_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (40.0,): Liberty 0.138 / bench 0.01948 = 7.09 (mean of 1 input edges (B=1: 0.0195); Liberty: the sum of the switching outputs' rise/fall_power; error 0.119 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | nand2_2 | rise/fall_transition | 1 / 12 | B->Y fall_transition at (640.0, 18.9737): Liberty 263.7 / bench 239.4 = 1.1 (worst at A=1) |
| avens_s12__tt_025C_0v50.lib | nand2_2 | internal_power | 1 / 12 | A -> Y fall: internal energy at (40.0,): Liberty 0.2386 / bench 0.05439 = 4.39 (mean of 1 input edges (B=1: 0.0544); Liberty: the sum of the switching outputs' rise/fall_power; error 0.184 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | nor2_1 | rise/fall_transition | 2 / 12 | B->Y fall_transition at (640.0, 18.9737): Liberty 222 / bench 196.9 = 1.13 (worst at A=0) |
| avens_s12__tt_025C_0v50.lib | oai21_1 | rise/fall_transition | 1 / 18 | B1->Y rise_transition at (640.0, 18.9737): Liberty 335.7 / bench 293.5 = 1.14 (worst at A1=0 A2=1; best 285.8 at A1=1 A2=1) |
| avens_s12__tt_025C_0v50.lib | oai21_1 | internal_power | 3 / 18 | A2 -> Y fall: internal energy at (40.0,): Liberty 0.2691 / bench 0.1185 = 2.27 (mean of 1 input edges (A1=0 B1=1: 0.119); Liberty: the sum of the switching outputs' rise/fall_power; error 0.151 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | tinv | internal_power | 4 / 12 | A -> Z fall: internal energy at (40.0,): Liberty 0.3678 / bench -0.008451 = -43.5 (mean of 1 input edges (EN=1: -0.00845); Liberty: the sum of the switching outputs' rise/fall_power; error 0.376 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | xnor2 | cell_rise/cell_fall | 6 / 12 | B->Y cell_fall at (1280.0, 30.0): Liberty 1000 / bench 1361 = 0.735 (worst at A=0; best 1010 at A=1) |
| avens_s12__tt_025C_0v50.lib | xnor2 | rise/fall_transition | 6 / 12 | A->Y rise_transition at (1280.0, 30.0): Liberty 361.3 / bench 771.6 = 0.468 (worst at B=0; best 360.9 at B=1) |
| avens_s12__tt_025C_0v50.lib | xnor2 | internal_power | 8 / 12 | B -> Y fall: internal energy at (40.0,): Liberty 1.312 / bench 0.541 = 2.42 (mean of 2 input edges (A=0: -0.00248, A=1: 1.08); Liberty: the sum of the switching outputs' rise/fall_power; error 0.771 against 0.541 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | xnor2 | pin capacitance | 1 / 6 | A rise_capacitance: Liberty 3.834 / bench 4.794 = 0.8 (largest over the states) |
| avens_s12__tt_025C_0v50.lib | xor2 | cell_rise/cell_fall | 3 / 12 | A->X cell_fall at (1280.0, 30.0): Liberty 859.1 / bench 1294 = 0.664 (worst at B=1; best 869.2 at B=0) |
| avens_s12__tt_025C_0v50.lib | xor2 | rise/fall_transition | 3 / 12 | A->X fall_transition at (1280.0, 30.0): Liberty 289.2 / bench 649.1 = 0.446 (worst at B=1; best 288.6 at B=0) |
| avens_s12__tt_025C_0v50.lib | xor2 | internal_power | 6 / 12 | A -> X fall: internal energy at (40.0,): Liberty 1.085 / bench 0.5228 = 2.08 (mean of 2 input edges (B=0: 1.06, B=1: -0.0119); Liberty: the sum of the switching outputs' rise/fall_power; error 0.563 against 0.523 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | xor_3t | cell_rise/cell_fall | 19 / 20 | A->X cell_fall at (1280.0, 30.0): Liberty 177.1 / bench n/a (the output does not cross its thresholds at B=0) |
| avens_s12__tt_025C_0v50.lib | xor_3t | rise/fall_transition | 10 / 12 | A->X fall_transition at (1280.0, 30.0): Liberty 3582 / bench n/a (the output does not cross its thresholds at B=0) |
| avens_s12__tt_025C_0v50.lib | xor_3t | max_transition/max_capacitance | 4 / 6 | A->X fall level: Liberty n/a / bench 0.1041 (ends at 0.1041 V, not within 5% of its rail, at point 2 B=0) |
| avens_s12__tt_025C_0v50.lib | xor_3t | internal_power | 12 / 12 | B -> X rise: internal energy at (40.0,): Liberty 519.6 / bench -1.718 = -302 (mean of 2 input edges (A=0: -2.89, A=1: -0.542); Liberty: the sum of the switching outputs' rise/fall_power; error 521 against 1.72 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | xor_3t | pin capacitance | 6 / 6 | B rise_capacitance: Liberty 1044 / bench 14.39 = 72.5 (largest over the states) |
| avens_s8__ss_025C_0v50.lib | aoi21_1 | rise/fall_transition | 3 / 18 | A2->Y rise_transition at (3840.0, 18.9737): Liberty 1537 / bench 1379 = 1.11 (worst at A1=1 B1=0) |
| avens_s8__ss_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (240.0,): Liberty 0.2868 / bench 0.1704 = 1.68 (mean of 1 input edges (A1=1 B1=0: 0.17); Liberty: the sum of the switching outputs' rise/fall_power; error 0.116 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (240.0,): Liberty 4.626 / bench 1.562 = 2.96 (error 3.06 against 1.56 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (240.0,): Liberty 2.279 / bench 1.024 = 2.23 (error 1.26 against 1.02 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | dlxtp_1 | setup/hold | 1 / 16 | D hold fall_constraint at (30.0, 30.0): Liberty -141.5 / bench n/a (passes at every offset down to -247 (step 106)) |
| avens_s8__ss_025C_0v50.lib | dlxtp_1 | leakage_power | 1 / 5 | leakage_power when !D&!GATE: Liberty 1.186 / bench 0.8969 = 1.32 (mean over 2 stored values established) |
| avens_s8__ss_025C_0v50.lib | fa_mirror28 | cell_rise/cell_fall | 8 / 36 | CIN->SUM cell_rise at (7680.0, 30.0): Liberty 4630 / bench 6632 = 0.698 (worst at A=1 B=1; best 4485 at A=0 B=1) |
| avens_s8__ss_025C_0v50.lib | fa_mirror28 | rise/fall_transition | 4 / 36 | A->SUM rise_transition at (240.0, 3.1623): Liberty 227.5 / bench 324.8 = 0.7 (worst at B=1 CIN=1; best 229.3 at B=1 CIN=0) |
| avens_s8__ss_025C_0v50.lib | fa_mirror28 | internal_power | 34 / 36 | B -> SUM rise: internal energy at (240.0,): Liberty 3.047 / bench 0.1222 = 24.9 (mean of 2 input edges (A=0 CIN=0: 0.0741, A=1 CIN=1: 0.17); Liberty: the sum of the switching outputs' rise/fall_power; error 2.92 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | fa_ptl8r | cell_rise/cell_fall | 15 / 36 | CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3221 / bench 7166 = 0.449 (worst at A=1 B=0; best 7154 at A=0 B=1) |
| avens_s8__ss_025C_0v50.lib | fa_ptl8r | rise/fall_transition | 8 / 36 | B->COUT fall_transition at (3840.0, 18.9737): Liberty 3997 / bench 3067 = 1.3 (worst at A=0 CIN=1; best 709 at A=1 CIN=0) |
| avens_s8__ss_025C_0v50.lib | fa_ptl8r | internal_power | 35 / 36 | B -> SUM rise: internal energy at (240.0,): Liberty 1668 / bench -1.35 = -1.24e+03 (mean of 2 input edges (A=0 CIN=0: -3.75, A=1 CIN=1: 1.05); Liberty: the sum of the switching outputs' rise/fall_power; error 1.67e+03 against 1.35 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | fa_ptl8r | pin capacitance | 7 / 9 | B rise_capacitance: Liberty 3343 / bench 30.96 = 108 (largest over the states) |
| avens_s8__ss_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 28 / 36 | A->SUM cell_fall at (7680.0, 30.0): Liberty 2986 / bench 8884 = 0.336 (worst at B=0 CIN=1; best 5738 at B=0 CIN=0) |
| avens_s8__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 22 / 36 | CIN->COUT fall_transition at (240.0, 3.1623): Liberty 592.7 / bench 354.1 = 1.67 (worst at A=1 B=0; best 351.4 at A=0 B=1) |
| avens_s8__ss_025C_0v50.lib | fa_tg20 | internal_power | 36 / 36 | B -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 8.799 / bench -0.1267 = -69.4 (mean of 2 input edges (A=0 CIN=1: -1.01, A=1 CIN=0: 0.758); Liberty: the sum of the switching outputs' rise/fall_power; error 8.93 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | fa_tg20 | pin capacitance | 9 / 9 | A fall_capacitance: Liberty 8.26 / bench 30.33 = 0.272 (largest over the states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh21 | cell_rise/cell_fall | 19 / 36 | CIN->COUT cell_fall at (7680.0, 30.0): Liberty 2837 / bench 6732 = 0.421 (worst at A=0 B=1; alike in all 2 states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 22 / 36 | CIN->COUT fall_transition at (7680.0, 30.0): Liberty 3857 / bench 1.226e+04 = 0.315 (worst at A=1 B=0; alike in all 2 states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh21 | internal_power | 36 / 36 | CIN -> SUM fall: internal energy at (240.0,): Liberty 3.394 / bench 0.4171 = 8.14 (mean of 2 input edges (A=0 B=0: 0.404, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 2.98 against 0.417 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | fa_tgh21 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 12.32 / bench 26.28 = 0.469 (largest over the states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | cell_rise/cell_fall | 15 / 36 | CIN->COUT cell_fall at (7680.0, 30.0): Liberty 3006 / bench 6857 = 0.438 (worst at A=0 B=1; alike in all 2 states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 11 / 36 | B->SUM fall_transition at (240.0, 3.1623): Liberty 633.3 / bench 1675 = 0.378 (worst at A=1 CIN=0; best 632.6 at A=0 CIN=1) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | internal_power | 36 / 36 | CIN -> SUM fall, COUT rise: internal energy at (240.0,): Liberty 7.643 / bench 0.3436 = 22.2 (mean of 2 input edges (A=0 B=1: 0.344, A=1 B=0: 0.344); Liberty: the sum of the switching outputs' rise/fall_power; error 7.3 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 8.418 / bench 24.17 = 0.348 (largest over the states) |
| avens_s8__ss_025C_0v50.lib | ha | cell_rise/cell_fall | 5 / 24 | A->SUM cell_rise at (240.0, 3.1623): Liberty 431 / bench 631 = 0.683 (worst at B=0; best 427.8 at B=1) |
| avens_s8__ss_025C_0v50.lib | ha | rise/fall_transition | 2 / 24 | B->SUM rise_transition at (3840.0, 18.9737): Liberty 1528 / bench 1364 = 1.12 (worst at A=1; best 1105 at A=0) |
| avens_s8__ss_025C_0v50.lib | ha | internal_power | 23 / 24 | B -> SUM rise: internal energy at (240.0,): Liberty 2.074 / bench 0.1944 = 10.7 (mean of 1 input edges (A=0: 0.194); Liberty: the sum of the switching outputs' rise/fall_power; error 1.88 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | inv_1 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 2198 / bench 2446 = 0.899 (worst at -) |
| avens_s8__ss_025C_0v50.lib | inv_1 | rise/fall_transition | 2 / 6 | A->Y fall_transition at (3840.0, 18.9737): Liberty 1349 / bench 1209 = 1.12 (worst at -) |
| avens_s8__ss_025C_0v50.lib | inv_2 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 1670 / bench 1909 = 0.875 (worst at -) |
| avens_s8__ss_025C_0v50.lib | inv_2 | rise/fall_transition | 2 / 6 | A->Y rise_transition at (240.0, 3.1623): Liberty 95.84 / bench 84.23 = 1.14 (worst at -) |
| avens_s8__ss_025C_0v50.lib | inv_4 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 1237 / bench 1454 = 0.851 (worst at -) |
| avens_s8__ss_025C_0v50.lib | inv_4 | rise/fall_transition | 1 / 6 | A->Y rise_transition at (240.0, 3.1623): Liberty 82.24 / bench 73.58 = 1.12 (worst at -) |
| avens_s8__ss_025C_0v50.lib | inv_8 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (3840.0, 18.9737): Liberty 886.3 / bench 1072 = 0.827 (worst at -) |
| avens_s8__ss_025C_0v50.lib | inv_8 | internal_power | 1 / 6 | A -> Y fall: internal energy at (240.0,): Liberty -0.4683 / bench -0.6071 = 0.771 (mean of 1 input edges (-: -0.607); Liberty: the sum of the switching outputs' rise/fall_power; error 0.139 against 0.607 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | maj3 | rise/fall_transition | 1 / 18 | C->X rise_transition at (240.0, 3.1623): Liberty 219.1 / bench 264.1 = 0.83 (worst at A=0 B=1; best 224.4 at A=1 B=0) |
| avens_s8__ss_025C_0v50.lib | maj3 | internal_power | 3 / 18 | A -> X rise: internal energy at (240.0,): Liberty 0.4984 / bench 0.3824 = 1.3 (mean of 2 input edges (B=0 C=1: 0.351, B=1 C=0: 0.414); Liberty: the sum of the switching outputs' rise/fall_power; error 0.116 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | mux2_1 | cell_rise/cell_fall | 2 / 18 | S->X cell_rise at (7680.0, 30.0): Liberty 3827 / bench 6479 = 0.591 (worst at A0=0 A1=1; best 3887 at A0=1 A1=0) |
| avens_s8__ss_025C_0v50.lib | mux2_1 | rise/fall_transition | 1 / 18 | A0->X rise_transition at (240.0, 3.1623): Liberty 264.9 / bench 313.5 = 0.845 (worst at A1=1 S=0; best 267.1 at A1=0 S=0) |
| avens_s8__ss_025C_0v50.lib | mux2_1 | internal_power | 3 / 18 | S -> X rise: internal energy at (240.0,): Liberty 1.768 / bench 1.048 = 1.69 (mean of 2 input edges (A0=0 A1=1: 0.5, A0=1 A1=0: 1.6); Liberty: the sum of the switching outputs' rise/fall_power; error 0.72 against 1.05 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | nand2_1 | cell_rise/cell_fall | 1 / 12 | B->Y cell_rise at (3840.0, 18.9737): Liberty 2286 / bench 2540 = 0.9 (worst at A=1) |
| avens_s8__ss_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (240.0,): Liberty 0.1631 / bench 0.03062 = 5.33 (mean of 1 input edges (B=1: 0.0306); Liberty: the sum of the switching outputs' rise/fall_power; error 0.132 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | nand2_2 | cell_rise/cell_fall | 2 / 12 | B->Y cell_rise at (3840.0, 18.9737): Liberty 1811 / bench 2047 = 0.884 (worst at A=1) |
| avens_s8__ss_025C_0v50.lib | nand2_2 | rise/fall_transition | 2 / 12 | B->Y rise_transition at (240.0, 3.1623): Liberty 118.5 / bench 105.4 = 1.12 (worst at A=1) |
| avens_s8__ss_025C_0v50.lib | nand2_2 | internal_power | 2 / 12 | A -> Y fall: internal energy at (240.0,): Liberty 0.2688 / bench 0.08067 = 3.33 (mean of 1 input edges (B=1: 0.0807); Liberty: the sum of the switching outputs' rise/fall_power; error 0.188 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | nor2_1 | rise/fall_transition | 3 / 12 | B->Y fall_transition at (3840.0, 18.9737): Liberty 1359 / bench 1217 = 1.12 (worst at A=0) |
| avens_s8__ss_025C_0v50.lib | oai21_1 | rise/fall_transition | 1 / 18 | A2->Y rise_transition at (3840.0, 18.9737): Liberty 1560 / bench 1403 = 1.11 (worst at A1=0 B1=1) |
| avens_s8__ss_025C_0v50.lib | oai21_1 | internal_power | 3 / 18 | B1 -> Y fall: internal energy at (240.0,): Liberty 0.2171 / bench 0.06169 = 3.52 (mean of 3 input edges (A1=0 A2=1: 0.13, A1=1 A2=0: 0.027, A1=1 A2=1: 0.0278); Liberty: the sum of the switching outputs' rise/fall_power; error 0.155 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | tinv | internal_power | 6 / 12 | A -> Z fall: internal energy at (240.0,): Liberty 0.5072 / bench -0.006003 = -84.5 (mean of 1 input edges (EN=1: -0.006); Liberty: the sum of the switching outputs' rise/fall_power; error 0.513 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | xnor2 | cell_rise/cell_fall | 4 / 12 | B->Y cell_rise at (240.0, 3.1623): Liberty 431.8 / bench 797.4 = 0.542 (worst at A=1; best 431.7 at A=0) |
| avens_s8__ss_025C_0v50.lib | xnor2 | rise/fall_transition | 4 / 12 | A->Y rise_transition at (7680.0, 30.0): Liberty 947.4 / bench 2983 = 0.318 (worst at B=0; best 938.3 at B=1) |
| avens_s8__ss_025C_0v50.lib | xnor2 | internal_power | 6 / 12 | A -> Y fall: internal energy at (240.0,): Liberty 1.264 / bench 0.5276 = 2.4 (mean of 2 input edges (B=0: -0.0525, B=1: 1.11); Liberty: the sum of the switching outputs' rise/fall_power; error 0.737 against 0.528 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | xor2 | cell_rise/cell_fall | 5 / 12 | A->X cell_rise at (240.0, 3.1623): Liberty 422 / bench 622.3 = 0.678 (worst at B=0; best 419 at B=1) |
| avens_s8__ss_025C_0v50.lib | xor2 | rise/fall_transition | 2 / 12 | B->X rise_transition at (3840.0, 18.9737): Liberty 1527 / bench 1365 = 1.12 (worst at A=1; best 1097 at A=0) |
| avens_s8__ss_025C_0v50.lib | xor2 | internal_power | 4 / 12 | B -> X fall: internal energy at (240.0,): Liberty 0.06806 / bench 0.4932 = 0.138 (mean of 2 input edges (A=0: 1.03, A=1: -0.04); Liberty: the sum of the switching outputs' rise/fall_power; error 0.425 against 0.493 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | xor_3t | cell_rise/cell_fall | 16 / 16 | A->X cell_fall at (240.0, 3.1623): Liberty 482.9 / bench n/a (the output does not cross its thresholds at B=0) |
| avens_s8__ss_025C_0v50.lib | xor_3t | rise/fall_transition | 11 / 12 | A->X fall_transition at (240.0, 3.1623): Liberty 713 / bench n/a (the output does not cross its thresholds at B=0) |
| avens_s8__ss_025C_0v50.lib | xor_3t | max_transition/max_capacitance | 2 / 4 | A->X fall level: Liberty n/a / bench 0.1538 (ends at 0.1538 V, not within 5% of its rail, at point 2 B=0) |
| avens_s8__ss_025C_0v50.lib | xor_3t | internal_power | 12 / 12 | A -> X rise: internal energy at (240.0,): Liberty 1546 / bench -1.803 = -857 (mean of 2 input edges (B=0: -2.94, B=1: -0.671); Liberty: the sum of the switching outputs' rise/fall_power; error 1.55e+03 against 1.8 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | xor_3t | pin capacitance | 5 / 6 | B fall_capacitance: Liberty 14.85 / bench 63.17 = 0.235 (largest over the states) |
| avens_s8__tt_025C_0v50.lib | aoi21_1 | rise/fall_transition | 1 / 18 | B1->Y fall_transition at (640.0, 18.9737): Liberty 225.4 / bench 200.4 = 1.12 (worst at A1=1 A2=0; best 198.2 at A1=0 A2=1) |
| avens_s8__tt_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (40.0,): Liberty 0.262 / bench 0.1464 = 1.79 (mean of 1 input edges (A1=1 B1=0: 0.146); Liberty: the sum of the switching outputs' rise/fall_power; error 0.116 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (40.0,): Liberty 4.708 / bench 1.572 = 2.99 (error 3.14 against 1.57 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (40.0,): Liberty 2.291 / bench 1.015 = 2.26 (error 1.28 against 1.02 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | dlxtp_1 | leakage_power | 1 / 5 | leakage_power when !D&!GATE: Liberty 4.407 / bench 6.353 = 0.694 (mean over 2 stored values established) |
| avens_s8__tt_025C_0v50.lib | fa_mirror28 | rise/fall_transition | 4 / 36 | A->SUM rise_transition at (40.0, 3.1623): Liberty 60.27 / bench 70.98 = 0.849 (worst at B=1 CIN=1; best 59.79 at B=1 CIN=0) |
| avens_s8__tt_025C_0v50.lib | fa_mirror28 | internal_power | 34 / 36 | B -> SUM rise: internal energy at (40.0,): Liberty 3.054 / bench 0.09649 = 31.6 (mean of 2 input edges (A=0 CIN=0: 0.0514, A=1 CIN=1: 0.142); Liberty: the sum of the switching outputs' rise/fall_power; error 2.96 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 31 / 36 | CIN->COUT cell_fall at (1280.0, 30.0): Liberty 365.6 / bench 988.4 = 0.37 (worst at A=0 B=1; alike in all 2 states) |
| avens_s8__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 23 / 36 | A->COUT fall_transition at (1280.0, 30.0): Liberty 457 / bench 1344 = 0.34 (worst at B=1 CIN=0; best 288.5 at B=0 CIN=1) |
| avens_s8__tt_025C_0v50.lib | fa_tg20 | internal_power | 36 / 36 | B -> SUM fall, COUT rise: internal energy at (40.0,): Liberty 8.786 / bench -0.1488 = -59.1 (mean of 2 input edges (A=0 CIN=1: -1.03, A=1 CIN=0: 0.729); Liberty: the sum of the switching outputs' rise/fall_power; error 8.93 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | fa_tg20 | pin capacitance | 9 / 9 | A fall_capacitance: Liberty 8.313 / bench 30.27 = 0.275 (largest over the states) |
| avens_s8__tt_025C_0v50.lib | fa_tgh21 | cell_rise/cell_fall | 21 / 36 | CIN->COUT cell_fall at (1280.0, 30.0): Liberty 586.5 / bench 1152 = 0.509 (worst at A=0 B=1; alike in all 2 states) |
| avens_s8__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 24 / 36 | A->COUT fall_transition at (1280.0, 30.0): Liberty 289.4 / bench 956.3 = 0.303 (worst at B=1 CIN=0; best 290.7 at B=0 CIN=1) |
| avens_s8__tt_025C_0v50.lib | fa_tgh21 | internal_power | 31 / 36 | CIN -> SUM fall: internal energy at (40.0,): Liberty 3.403 / bench 0.4165 = 8.17 (mean of 2 input edges (A=0 B=0: 0.404, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 2.99 against 0.417 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | fa_tgh21 | pin capacitance | 3 / 9 | CIN fall_capacitance: Liberty 12.27 / bench 26.23 = 0.468 (largest over the states) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | cell_rise/cell_fall | 19 / 36 | CIN->COUT cell_fall at (1280.0, 30.0): Liberty 521.7 / bench 1154 = 0.452 (worst at A=0 B=1; alike in all 2 states) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 9 / 36 | CIN->SUM fall_transition at (1280.0, 30.0): Liberty 615.6 / bench 1355 = 0.454 (worst at A=1 B=1; best 624 at A=0 B=1) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | internal_power | 30 / 36 | CIN -> SUM fall: internal energy at (40.0,): Liberty 4.462 / bench 0.4353 = 10.3 (mean of 2 input edges (A=0 B=0: 0.436, A=1 B=1: 0.435); Liberty: the sum of the switching outputs' rise/fall_power; error 4.03 against 0.435 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 8.435 / bench 24.06 = 0.351 (largest over the states) |
| avens_s8__tt_025C_0v50.lib | ha | cell_rise/cell_fall | 2 / 24 | A->SUM cell_fall at (1280.0, 30.0): Liberty 841.3 / bench 1294 = 0.65 (worst at B=1; best 851.7 at B=0) |
| avens_s8__tt_025C_0v50.lib | ha | rise/fall_transition | 3 / 24 | A->SUM fall_transition at (1280.0, 30.0): Liberty 289.1 / bench 647.7 = 0.446 (worst at B=1; best 288.6 at B=0) |
| avens_s8__tt_025C_0v50.lib | ha | internal_power | 16 / 24 | B -> SUM rise: internal energy at (40.0,): Liberty 2.075 / bench 0.1801 = 11.5 (mean of 1 input edges (A=0: 0.18); Liberty: the sum of the switching outputs' rise/fall_power; error 1.9 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | inv_1 | rise/fall_transition | 2 / 6 | A->Y rise_transition at (640.0, 18.9737): Liberty 312.8 / bench 276.3 = 1.13 (worst at -) |
| avens_s8__tt_025C_0v50.lib | inv_2 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (640.0, 18.9737): Liberty 382.8 / bench 426.4 = 0.898 (worst at -) |
| avens_s8__tt_025C_0v50.lib | inv_2 | rise/fall_transition | 1 / 6 | A->Y fall_transition at (640.0, 18.9737): Liberty 158.4 / bench 143.7 = 1.1 (worst at -) |
| avens_s8__tt_025C_0v50.lib | inv_4 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (640.0, 18.9737): Liberty 300.1 / bench 341 = 0.88 (worst at -) |
| avens_s8__tt_025C_0v50.lib | inv_4 | rise/fall_transition | 1 / 6 | A->Y rise_transition at (40.0, 3.1623): Liberty 21.43 / bench 18.97 = 1.13 (worst at -) |
| avens_s8__tt_025C_0v50.lib | inv_8 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (640.0, 18.9737): Liberty 233.2 / bench 269 = 0.867 (worst at -) |
| avens_s8__tt_025C_0v50.lib | inv_8 | rise/fall_transition | 1 / 6 | A->Y rise_transition at (40.0, 3.1623): Liberty 18.27 / bench 15.77 = 1.16 (worst at -) |
| avens_s8__tt_025C_0v50.lib | inv_8 | internal_power | 1 / 6 | A -> Y fall: internal energy at (40.0,): Liberty -0.5085 / bench -0.6632 = 0.767 (mean of 1 input edges (-: -0.663); Liberty: the sum of the switching outputs' rise/fall_power; error 0.155 against 0.663 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | maj3 | internal_power | 2 / 18 | A -> X rise: internal energy at (40.0,): Liberty 0.4718 / bench 0.3623 = 1.3 (mean of 2 input edges (B=0 C=1: 0.333, B=1 C=0: 0.391); Liberty: the sum of the switching outputs' rise/fall_power; error 0.11 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | mux2_1 | cell_rise/cell_fall | 1 / 18 | S->X cell_rise at (1280.0, 30.0): Liberty 934.6 / bench 1169 = 0.799 (worst at A0=0 A1=1; best 944.5 at A0=1 A1=0) |
| avens_s8__tt_025C_0v50.lib | mux2_1 | internal_power | 5 / 18 | S -> X rise: internal energy at (40.0,): Liberty 1.763 / bench 1.047 = 1.68 (mean of 2 input edges (A0=0 A1=1: 0.495, A0=1 A1=0: 1.6); Liberty: the sum of the switching outputs' rise/fall_power; error 0.717 against 1.05 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | nand2_1 | rise/fall_transition | 2 / 12 | B->Y rise_transition at (640.0, 18.9737): Liberty 325.1 / bench 282.8 = 1.15 (worst at A=1) |
| avens_s8__tt_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (40.0,): Liberty 0.1518 / bench 0.02197 = 6.91 (mean of 1 input edges (B=1: 0.022); Liberty: the sum of the switching outputs' rise/fall_power; error 0.13 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | nand2_2 | rise/fall_transition | 1 / 12 | B->Y fall_transition at (640.0, 18.9737): Liberty 261.3 / bench 237 = 1.1 (worst at A=1) |
| avens_s8__tt_025C_0v50.lib | nand2_2 | internal_power | 2 / 12 | A -> Y fall: internal energy at (40.0,): Liberty 0.2694 / bench 0.0642 = 4.2 (mean of 1 input edges (B=1: 0.0642); Liberty: the sum of the switching outputs' rise/fall_power; error 0.205 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | nor2_1 | rise/fall_transition | 2 / 12 | B->Y fall_transition at (640.0, 18.9737): Liberty 220.9 / bench 196 = 1.13 (worst at A=0) |
| avens_s8__tt_025C_0v50.lib | oai21_1 | rise/fall_transition | 1 / 18 | B1->Y rise_transition at (640.0, 18.9737): Liberty 334.6 / bench 292.6 = 1.14 (worst at A1=0 A2=1; best 284.9 at A1=1 A2=1) |
| avens_s8__tt_025C_0v50.lib | oai21_1 | internal_power | 3 / 18 | A2 -> Y fall: internal energy at (40.0,): Liberty 0.2673 / bench 0.1196 = 2.24 (mean of 1 input edges (A1=0 B1=1: 0.12); Liberty: the sum of the switching outputs' rise/fall_power; error 0.148 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | tinv | internal_power | 4 / 12 | A -> Z fall: internal energy at (40.0,): Liberty 0.3643 / bench -0.01029 = -35.4 (mean of 1 input edges (EN=1: -0.0103); Liberty: the sum of the switching outputs' rise/fall_power; error 0.375 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | xnor2 | cell_rise/cell_fall | 6 / 12 | B->Y cell_fall at (1280.0, 30.0): Liberty 978.3 / bench 1358 = 0.72 (worst at A=0; best 987.8 at A=1) |
| avens_s8__tt_025C_0v50.lib | xnor2 | rise/fall_transition | 6 / 12 | A->Y rise_transition at (1280.0, 30.0): Liberty 359.8 / bench 769.7 = 0.467 (worst at B=0; best 359.6 at B=1) |
| avens_s8__tt_025C_0v50.lib | xnor2 | internal_power | 6 / 12 | B -> Y fall: internal energy at (40.0,): Liberty 1.229 / bench 0.516 = 2.38 (mean of 2 input edges (A=0: -0.0172, A=1: 1.05); Liberty: the sum of the switching outputs' rise/fall_power; error 0.713 against 0.516 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | xnor2 | pin capacitance | 1 / 6 | A rise_capacitance: Liberty 3.231 / bench 4.074 = 0.793 (largest over the states) |
| avens_s8__tt_025C_0v50.lib | xor2 | cell_rise/cell_fall | 3 / 12 | A->X cell_fall at (1280.0, 30.0): Liberty 839.4 / bench 1290 = 0.65 (worst at B=1; best 849.9 at B=0) |
| avens_s8__tt_025C_0v50.lib | xor2 | rise/fall_transition | 3 / 12 | A->X fall_transition at (1280.0, 30.0): Liberty 287.5 / bench 643.8 = 0.447 (worst at B=1; best 287 at B=0) |
| avens_s8__tt_025C_0v50.lib | xor2 | internal_power | 5 / 12 | A -> X fall: internal energy at (40.0,): Liberty 1.039 / bench 0.4979 = 2.09 (mean of 2 input edges (B=0: 1.01, B=1: -0.0153); Liberty: the sum of the switching outputs' rise/fall_power; error 0.541 against 0.498 (the larger of the internal and the switching energy)) |
