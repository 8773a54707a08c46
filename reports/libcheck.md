# Independent Liberty bench

Written by `python -m avens libcheck-report` (`make test` runs the bench on every cell of avens_s8, avens_s10 and avens_s12 at tt and ss; `make libcheck` on every committed Liberty file whose library is built). The bench (`tb/libbench.py`, `tb/libbench_seq.py`, decks `tb/libbench/`) shares no code with the characterizer: it reads each Liberty's own units, thresholds, slew derate and limits, drives every input with an ideal ramp and re-measures the cell's R+C extraction at points between the table's grid points and at the limits, in every side-input state.

Tolerances (`avens/requirements.py`): cell_rise/cell_fall 10%, rise/fall_transition 10%, setup/hold 10%, min_pulse_width 10%, min_period 10%, internal_power 20%, leakage_power 20%, pin capacitance 20%. Ratio: Liberty / bench, of the value farthest outside its tolerance (energies: against the larger of the bench's energy and the switching energy, so a ratio of two near-zero energies can be large and pass; constraints: the bench brackets the Liberty's value by one step each side). Timing against the worst side state, energy against the mean over the states that make the same output edges.

| library | corner | entry | compared | missed | worst ratio |
|---|---|---|---|---|---|
| avens_s10 | ss | cell_rise/cell_fall | 504 | 0 | 0.934 |
| avens_s10 | ss | rise/fall_transition | 504 | 8 | 1.2 |
| avens_s10 | ss | internal_power | 372 | 120 | -21.5 |
| avens_s10 | ss | leakage_power | 149 | 1 | 1.33 |
| avens_s10 | ss | pin capacitance | 156 | 0 | 1.19 |
| avens_s10 | ss | setup/hold | 32 | 1 | n/a |
| avens_s10 | ss | min_pulse_width | 1 | 0 | n/a |
| avens_s10 | ss | min_period | 1 | 0 | n/a |
| avens_s10 | ss | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s10 | ss | timing_sense/timing_type | 99 | 0 | n/a |
| avens_s10 | tt | cell_rise/cell_fall | 504 | 0 | 0.901 |
| avens_s10 | tt | rise/fall_transition | 504 | 10 | 1.31 |
| avens_s10 | tt | internal_power | 360 | 108 | -17.8 |
| avens_s10 | tt | leakage_power | 149 | 1 | 1.29 |
| avens_s10 | tt | pin capacitance | 156 | 0 | 1.18 |
| avens_s10 | tt | setup/hold | 32 | 0 | n/a |
| avens_s10 | tt | min_pulse_width | 1 | 0 | n/a |
| avens_s10 | tt | min_period | 1 | 0 | n/a |
| avens_s10 | tt | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s10 | tt | timing_sense/timing_type | 99 | 0 | n/a |
| avens_s12 | ss | cell_rise/cell_fall | 504 | 0 | 0.935 |
| avens_s12 | ss | rise/fall_transition | 504 | 7 | 1.2 |
| avens_s12 | ss | internal_power | 372 | 118 | -27.5 |
| avens_s12 | ss | leakage_power | 149 | 1 | 1.33 |
| avens_s12 | ss | pin capacitance | 156 | 0 | 1.16 |
| avens_s12 | ss | setup/hold | 32 | 2 | n/a |
| avens_s12 | ss | min_pulse_width | 1 | 0 | n/a |
| avens_s12 | ss | min_period | 1 | 0 | n/a |
| avens_s12 | ss | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s12 | ss | timing_sense/timing_type | 99 | 0 | n/a |
| avens_s12 | tt | cell_rise/cell_fall | 504 | 1 | 0.899 |
| avens_s12 | tt | rise/fall_transition | 504 | 10 | 1.32 |
| avens_s12 | tt | internal_power | 360 | 111 | -21.8 |
| avens_s12 | tt | leakage_power | 149 | 0 | 0.993 |
| avens_s12 | tt | pin capacitance | 156 | 0 | 1.17 |
| avens_s12 | tt | setup/hold | 32 | 0 | n/a |
| avens_s12 | tt | min_pulse_width | 1 | 0 | n/a |
| avens_s12 | tt | min_period | 1 | 0 | n/a |
| avens_s12 | tt | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s12 | tt | timing_sense/timing_type | 99 | 0 | n/a |
| avens_s8 | ss | cell_rise/cell_fall | 504 | 0 | 0.932 |
| avens_s8 | ss | rise/fall_transition | 504 | 9 | 1.2 |
| avens_s8 | ss | internal_power | 372 | 121 | -18.2 |
| avens_s8 | ss | leakage_power | 149 | 1 | 1.33 |
| avens_s8 | ss | pin capacitance | 156 | 3 | 1.21 |
| avens_s8 | ss | setup/hold | 32 | 1 | n/a |
| avens_s8 | ss | min_pulse_width | 1 | 0 | n/a |
| avens_s8 | ss | min_period | 1 | 0 | n/a |
| avens_s8 | ss | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s8 | ss | timing_sense/timing_type | 99 | 0 | n/a |
| avens_s8 | tt | cell_rise/cell_fall | 504 | 0 | 0.946 |
| avens_s8 | tt | rise/fall_transition | 504 | 11 | 1.31 |
| avens_s8 | tt | internal_power | 360 | 110 | -15.5 |
| avens_s8 | tt | leakage_power | 149 | 0 | 0.993 |
| avens_s8 | tt | pin capacitance | 156 | 3 | 1.21 |
| avens_s8 | tt | setup/hold | 32 | 0 | n/a |
| avens_s8 | tt | min_pulse_width | 1 | 0 | n/a |
| avens_s8 | tt | min_period | 1 | 0 | n/a |
| avens_s8 | tt | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s8 | tt | timing_sense/timing_type | 99 | 0 | n/a |

## Misses (113 cell-entries, 758 values)

| Liberty | cell | entry | missed / compared | worst |
|---|---|---|---|---|
| avens_s10__ss_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2701 / bench 0.1671 = 1.62 (mean of 1 input edges (A1=1 B1=0: 0.167); Liberty: the sum of the switching outputs' rise/fall_power; error 0.103 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (84.8528,): Liberty 4.811 / bench 1.57 = 3.06 (error 3.24 against 1.57 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | dfxtp_1 | leakage_power | 1 / 5 | leakage_power when CLK&!D: Liberty 2.377 / bench 1.784 = 1.33 (mean over 1 stored values established) |
| avens_s10__ss_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (84.8528,): Liberty 2.382 / bench 1.079 = 2.21 (error 1.3 against 1.08 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | dlxtp_1 | setup/hold | 1 / 16 | D hold fall_constraint at (30.0, 30.0): Liberty -141.9 / bench n/a (passes at every offset down to -248.1 (step 106)) |
| avens_s10__ss_025C_0v50.lib | fa_mirror28 | internal_power | 12 / 36 | B -> SUM rise: internal energy at (84.8528,): Liberty 0.802 / bench 0.1502 = 5.34 (mean of 2 input edges (A=0 CIN=0: 0.103, A=1 CIN=1: 0.198); Liberty: the sum of the switching outputs' rise/fall_power; error 0.652 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3281 = 1.2 (worst at A=1 B=0; best 3277 at A=0 B=1) |
| avens_s10__ss_025C_0v50.lib | fa_tg20 | internal_power | 35 / 36 | B -> SUM fall, COUT rise: internal energy at (84.8528,): Liberty 2.292 / bench -0.1068 = -21.5 (mean of 2 input edges (A=0 CIN=1: -1, A=1 CIN=0: 0.788); Liberty: the sum of the switching outputs' rise/fall_power; error 2.4 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3361 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s10__ss_025C_0v50.lib | fa_tgh21 | internal_power | 23 / 24 | CIN -> SUM fall: internal energy at (84.8528,): Liberty -0.08388 / bench 0.4154 = -0.202 (mean of 2 input edges (A=0 B=0: 0.401, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 0.499 against 0.415 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3991 / bench 3345 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s10__ss_025C_0v50.lib | fa_tgh25 | internal_power | 21 / 36 | B -> SUM rise: internal energy at (5430.5801,): Liberty 1.975 / bench -0.611 = -3.23 (mean of 2 input edges (A=0 CIN=0: 2.31, A=1 CIN=1: -3.53); Liberty: the sum of the switching outputs' rise/fall_power; error 2.59 against 2.37 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | ha | internal_power | 6 / 24 | B -> SUM rise: internal energy at (84.8528,): Liberty 0.6959 / bench 0.2315 = 3.01 (mean of 1 input edges (A=0: 0.231); Liberty: the sum of the switching outputs' rise/fall_power; error 0.464 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | mux2_1 | internal_power | 2 / 18 | A1 -> X rise: internal energy at (84.8528,): Liberty 0.514 / bench 0.4184 = 1.23 (mean of 2 input edges (A0=0 S=1: 0.418, A0=1 S=1: 0.419); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0955 against 0.418 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (84.8528,): Liberty 0.1566 / bench 0.03335 = 4.7 (mean of 1 input edges (B=1: 0.0333); Liberty: the sum of the switching outputs' rise/fall_power; error 0.123 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | nand2_2 | internal_power | 1 / 12 | A -> Y fall: internal energy at (84.8528,): Liberty 0.253 / bench 0.08643 = 2.93 (mean of 1 input edges (B=1: 0.0864); Liberty: the sum of the switching outputs' rise/fall_power; error 0.167 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | oai21_1 | internal_power | 2 / 18 | A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2872 / bench 0.1375 = 2.09 (mean of 1 input edges (A1=0 B1=1: 0.138); Liberty: the sum of the switching outputs' rise/fall_power; error 0.15 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | tinv | internal_power | 6 / 12 | A -> Z fall: internal energy at (84.8528,): Liberty 0.5099 / bench 0.003359 = 152 (mean of 1 input edges (EN=1: 0.00336); Liberty: the sum of the switching outputs' rise/fall_power; error 0.507 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__ss_025C_0v50.lib | xnor2 | internal_power | 2 / 12 | B -> Y fall: internal energy at (84.8528,): Liberty 0.6604 / bench 0.5331 = 1.24 (mean of 2 input edges (A=0: 0.0109, A=1: 1.06); Liberty: the sum of the switching outputs' rise/fall_power; error 0.127 against 0.533 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (14.1421,): Liberty 0.2435 / bench 0.1426 = 1.71 (mean of 1 input edges (A1=1 B1=0: 0.143); Liberty: the sum of the switching outputs' rise/fall_power; error 0.101 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (14.1421,): Liberty 4.738 / bench 1.579 = 3 (error 3.16 against 1.58 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | dfxtp_1 | leakage_power | 1 / 5 | leakage_power when CLK&!D: Liberty 16.34 / bench 12.63 = 1.29 (mean over 0 stored values established) |
| avens_s10__tt_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (14.1421,): Liberty 2.36 / bench 1.07 = 2.21 (error 1.29 against 1.07 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | fa_mirror28 | internal_power | 13 / 36 | B -> SUM rise: internal energy at (14.1421,): Liberty 0.7829 / bench 0.1245 = 6.29 (mean of 2 input edges (A=0 CIN=0: 0.0795, A=1 CIN=1: 0.169); Liberty: the sum of the switching outputs' rise/fall_power; error 0.658 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 554.1 = 1.31 (worst at A=0 B=1; best 553.2 at A=1 B=0) |
| avens_s10__tt_025C_0v50.lib | fa_tg20 | internal_power | 33 / 36 | B -> SUM fall, COUT rise: internal energy at (14.1421,): Liberty 2.29 / bench -0.1287 = -17.8 (mean of 2 input edges (A=0 CIN=1: -1.02, A=1 CIN=0: 0.759); Liberty: the sum of the switching outputs' rise/fall_power; error 2.42 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 395.9 / bench 316.1 = 1.25 (worst at B=1 CIN=0; best 270.9 at B=0 CIN=1) |
| avens_s10__tt_025C_0v50.lib | fa_tgh21 | internal_power | 23 / 24 | CIN -> SUM fall: internal energy at (14.1421,): Liberty -0.07765 / bench 0.4148 = -0.187 (mean of 2 input edges (A=0 B=0: 0.401, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 0.492 against 0.415 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 3 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 419.1 / bench 345.2 = 1.21 (worst at B=1 CIN=0; best 268.6 at B=0 CIN=1) |
| avens_s10__tt_025C_0v50.lib | fa_tgh25 | internal_power | 15 / 24 | B -> SUM rise: internal energy at (905.0967,): Liberty 1.954 / bench -0.5763 = -3.39 (mean of 2 input edges (A=0 CIN=0: 2.31, A=1 CIN=1: -3.47); Liberty: the sum of the switching outputs' rise/fall_power; error 2.53 against 2.37 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | ha | internal_power | 6 / 24 | B -> SUM rise: internal energy at (14.1421,): Liberty 0.6837 / bench 0.2186 = 3.13 (mean of 1 input edges (A=0: 0.219); Liberty: the sum of the switching outputs' rise/fall_power; error 0.465 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (14.1421,): Liberty 0.1435 / bench 0.024 = 5.98 (mean of 1 input edges (B=1: 0.024); Liberty: the sum of the switching outputs' rise/fall_power; error 0.119 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | nand2_2 | internal_power | 1 / 12 | A -> Y fall: internal energy at (14.1421,): Liberty 0.2539 / bench 0.06964 = 3.65 (mean of 1 input edges (B=1: 0.0696); Liberty: the sum of the switching outputs' rise/fall_power; error 0.184 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | oai21_1 | internal_power | 2 / 18 | A2 -> Y fall: internal energy at (14.1421,): Liberty 0.2665 / bench 0.1207 = 2.21 (mean of 1 input edges (A1=0 B1=1: 0.121); Liberty: the sum of the switching outputs' rise/fall_power; error 0.146 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | tinv | internal_power | 4 / 12 | A -> Z fall: internal energy at (14.1421,): Liberty 0.3654 / bench -0.003168 = -115 (mean of 1 input edges (EN=1: -0.00317); Liberty: the sum of the switching outputs' rise/fall_power; error 0.369 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10__tt_025C_0v50.lib | xnor2 | internal_power | 1 / 12 | B -> Y fall: internal energy at (14.1421,): Liberty 0.6502 / bench 0.5311 = 1.22 (mean of 2 input edges (A=0: -0.0063, A=1: 1.07); Liberty: the sum of the switching outputs' rise/fall_power; error 0.119 against 0.531 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2571 / bench 0.1647 = 1.56 (mean of 1 input edges (A1=1 B1=0: 0.165); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0924 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (84.8528,): Liberty 4.947 / bench 1.594 = 3.1 (error 3.35 against 1.59 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | dfxtp_1 | setup/hold | 1 / 16 | D hold fall_constraint at (30.0, 30.0): Liberty 288.8 / bench n/a (passes at every offset down to 184.3 (step 105)) |
| avens_s12__ss_025C_0v50.lib | dfxtp_1 | leakage_power | 1 / 5 | leakage_power when CLK&!D: Liberty 2.377 / bench 1.784 = 1.33 (mean over 1 stored values established) |
| avens_s12__ss_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (84.8528,): Liberty 2.445 / bench 1.141 = 2.14 (error 1.3 against 1.14 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | dlxtp_1 | setup/hold | 1 / 16 | D hold fall_constraint at (30.0, 30.0): Liberty -142.5 / bench n/a (passes at every offset down to -250.2 (step 108)) |
| avens_s12__ss_025C_0v50.lib | fa_mirror28 | internal_power | 10 / 36 | B -> SUM rise: internal energy at (84.8528,): Liberty 0.8125 / bench 0.174 = 4.67 (mean of 2 input edges (A=0 CIN=0: 0.127, A=1 CIN=1: 0.221); Liberty: the sum of the switching outputs' rise/fall_power; error 0.638 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3947 / bench 3282 = 1.2 (worst at A=1 B=0; best 3278 at A=0 B=1) |
| avens_s12__ss_025C_0v50.lib | fa_tg20 | internal_power | 35 / 36 | B -> SUM fall, COUT rise: internal energy at (84.8528,): Liberty 2.348 / bench -0.08522 = -27.5 (mean of 2 input edges (A=0 CIN=1: -0.999, A=1 CIN=0: 0.829); Liberty: the sum of the switching outputs' rise/fall_power; error 2.43 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 4002 / bench 3364 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s12__ss_025C_0v50.lib | fa_tgh21 | internal_power | 23 / 24 | CIN -> SUM fall: internal energy at (84.8528,): Liberty -0.08381 / bench 0.4146 = -0.202 (mean of 2 input edges (A=0 B=0: 0.399, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 0.498 against 0.415 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3994 / bench 3352 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s12__ss_025C_0v50.lib | fa_tgh25 | internal_power | 21 / 36 | B -> SUM rise: internal energy at (5430.5801,): Liberty 2.03 / bench -0.5673 = -3.58 (mean of 2 input edges (A=0 CIN=0: 2.38, A=1 CIN=1: -3.52); Liberty: the sum of the switching outputs' rise/fall_power; error 2.6 against 2.37 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | ha | internal_power | 7 / 24 | B -> SUM rise: internal energy at (84.8528,): Liberty 0.7444 / bench 0.2683 = 2.77 (mean of 1 input edges (A=0: 0.268); Liberty: the sum of the switching outputs' rise/fall_power; error 0.476 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | mux2_1 | internal_power | 1 / 18 | A0 -> X rise: internal energy at (84.8528,): Liberty 0.8115 / bench 0.6761 = 1.2 (mean of 2 input edges (A1=0 S=0: 0.688, A1=1 S=0: 0.664); Liberty: the sum of the switching outputs' rise/fall_power; error 0.135 against 0.676 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (84.8528,): Liberty 0.1502 / bench 0.03314 = 4.53 (mean of 1 input edges (B=1: 0.0331); Liberty: the sum of the switching outputs' rise/fall_power; error 0.117 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | nand2_2 | internal_power | 1 / 12 | A -> Y fall: internal energy at (84.8528,): Liberty 0.2378 / bench 0.08319 = 2.86 (mean of 1 input edges (B=1: 0.0832); Liberty: the sum of the switching outputs' rise/fall_power; error 0.155 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | oai21_1 | internal_power | 2 / 18 | A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2882 / bench 0.1369 = 2.1 (mean of 1 input edges (A1=0 B1=1: 0.137); Liberty: the sum of the switching outputs' rise/fall_power; error 0.151 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | tinv | internal_power | 6 / 12 | A -> Z fall: internal energy at (84.8528,): Liberty 0.513 / bench 0.00344 = 149 (mean of 1 input edges (EN=1: 0.00344); Liberty: the sum of the switching outputs' rise/fall_power; error 0.51 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__ss_025C_0v50.lib | xnor2 | internal_power | 2 / 12 | B -> Y fall: internal energy at (84.8528,): Liberty 0.685 / bench 0.5462 = 1.25 (mean of 2 input edges (A=0: 0.0175, A=1: 1.07); Liberty: the sum of the switching outputs' rise/fall_power; error 0.139 against 0.546 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (14.1421,): Liberty 0.2304 / bench 0.1401 = 1.64 (mean of 1 input edges (A1=1 B1=0: 0.14); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0903 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (14.1421,): Liberty 4.873 / bench 1.602 = 3.04 (error 3.27 against 1.6 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (14.1421,): Liberty 2.464 / bench 1.132 = 2.18 (error 1.33 against 1.13 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | fa_mirror28 | internal_power | 13 / 36 | B -> SUM rise: internal energy at (14.1421,): Liberty 0.7934 / bench 0.1483 = 5.35 (mean of 2 input edges (A=0 CIN=0: 0.104, A=1 CIN=1: 0.193); Liberty: the sum of the switching outputs' rise/fall_power; error 0.645 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (14.1421, 3.1623): Liberty 409.9 / bench 456.1 = 0.899 (worst at B=0 CIN=1; best 290.8 at B=1 CIN=0) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.4 / bench 553.9 = 1.32 (worst at A=0 B=1; best 553.2 at A=1 B=0) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | internal_power | 33 / 36 | B -> SUM fall, COUT rise: internal energy at (14.1421,): Liberty 2.346 / bench -0.1076 = -21.8 (mean of 2 input edges (A=0 CIN=1: -1.01, A=1 CIN=0: 0.799); Liberty: the sum of the switching outputs' rise/fall_power; error 2.45 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 399 / bench 321.2 = 1.24 (worst at B=1 CIN=0; best 272.5 at B=0 CIN=1) |
| avens_s12__tt_025C_0v50.lib | fa_tgh21 | internal_power | 23 / 24 | CIN -> SUM fall: internal energy at (14.1421,): Liberty -0.0776 / bench 0.414 = -0.187 (mean of 2 input edges (A=0 B=0: 0.399, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 0.492 against 0.414 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 3 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 419.7 / bench 347.6 = 1.21 (worst at B=1 CIN=0; best 271.6 at B=0 CIN=1) |
| avens_s12__tt_025C_0v50.lib | fa_tgh25 | internal_power | 15 / 24 | B -> SUM rise: internal energy at (905.0967,): Liberty 2.006 / bench -0.5329 = -3.76 (mean of 2 input edges (A=0 CIN=0: 2.39, A=1 CIN=1: -3.45); Liberty: the sum of the switching outputs' rise/fall_power; error 2.54 against 2.37 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | ha | internal_power | 8 / 24 | B -> SUM rise: internal energy at (14.1421,): Liberty 0.7324 / bench 0.256 = 2.86 (mean of 1 input edges (A=0: 0.256); Liberty: the sum of the switching outputs' rise/fall_power; error 0.476 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (14.1421,): Liberty 0.1373 / bench 0.02389 = 5.75 (mean of 1 input edges (B=1: 0.0239); Liberty: the sum of the switching outputs' rise/fall_power; error 0.113 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | nand2_2 | internal_power | 1 / 12 | A -> Y fall: internal energy at (14.1421,): Liberty 0.2392 / bench 0.06682 = 3.58 (mean of 1 input edges (B=1: 0.0668); Liberty: the sum of the switching outputs' rise/fall_power; error 0.172 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | oai21_1 | internal_power | 2 / 18 | A2 -> Y fall: internal energy at (14.1421,): Liberty 0.2676 / bench 0.1202 = 2.23 (mean of 1 input edges (A1=0 B1=1: 0.12); Liberty: the sum of the switching outputs' rise/fall_power; error 0.147 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | tinv | internal_power | 4 / 12 | A -> Z fall: internal energy at (14.1421,): Liberty 0.3684 / bench -0.003071 = -120 (mean of 1 input edges (EN=1: -0.00307); Liberty: the sum of the switching outputs' rise/fall_power; error 0.371 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12__tt_025C_0v50.lib | xnor2 | internal_power | 2 / 12 | B -> Y fall: internal energy at (14.1421,): Liberty 0.6747 / bench 0.5442 = 1.24 (mean of 2 input edges (A=0: 0.000363, A=1: 1.09); Liberty: the sum of the switching outputs' rise/fall_power; error 0.131 against 0.544 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2865 / bench 0.1717 = 1.67 (mean of 1 input edges (A1=1 B1=0: 0.172); Liberty: the sum of the switching outputs' rise/fall_power; error 0.115 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (84.8528,): Liberty 4.721 / bench 1.567 = 3.01 (error 3.15 against 1.57 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | dfxtp_1 | leakage_power | 1 / 5 | leakage_power when CLK&!D: Liberty 2.377 / bench 1.785 = 1.33 (mean over 0 stored values established) |
| avens_s8__ss_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (84.8528,): Liberty 2.322 / bench 1.032 = 2.25 (error 1.29 against 1.03 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | dlxtp_1 | setup/hold | 1 / 16 | D hold fall_constraint at (30.0, 30.0): Liberty -141.7 / bench n/a (passes at every offset down to -247.2 (step 106)) |
| avens_s8__ss_025C_0v50.lib | fa_mirror28 | internal_power | 13 / 36 | B -> SUM rise: internal energy at (84.8528,): Liberty 0.8002 / bench 0.1251 = 6.4 (mean of 2 input edges (A=0 CIN=0: 0.077, A=1 CIN=1: 0.173); Liberty: the sum of the switching outputs' rise/fall_power; error 0.675 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3285 = 1.2 (worst at A=1 B=0; best 3281 at A=0 B=1) |
| avens_s8__ss_025C_0v50.lib | fa_tg20 | internal_power | 35 / 36 | B -> SUM fall, COUT rise: internal energy at (84.8528,): Liberty 2.253 / bench -0.1235 = -18.2 (mean of 2 input edges (A=0 CIN=1: -1.01, A=1 CIN=0: 0.759); Liberty: the sum of the switching outputs' rise/fall_power; error 2.38 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 3 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3360 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh21 | internal_power | 22 / 24 | CIN -> SUM fall: internal energy at (84.8528,): Liberty -0.08393 / bench 0.4171 = -0.201 (mean of 2 input edges (A=0 B=0: 0.404, A=1 B=1: 0.43); Liberty: the sum of the switching outputs' rise/fall_power; error 0.501 against 0.417 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3988 / bench 3337 = 1.2 (worst at A=1 B=1; alike in all 2 states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | internal_power | 21 / 36 | B -> SUM rise: internal energy at (5430.5801,): Liberty 1.97 / bench -0.6026 = -3.27 (mean of 2 input edges (A=0 CIN=0: 2.29, A=1 CIN=1: -3.5); Liberty: the sum of the switching outputs' rise/fall_power; error 2.57 against 2.37 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 10.19 / bench 8.411 = 1.21 (largest over the states) |
| avens_s8__ss_025C_0v50.lib | ha | internal_power | 6 / 24 | B -> SUM rise: internal energy at (84.8528,): Liberty 0.6543 / bench 0.2007 = 3.26 (mean of 1 input edges (A=0: 0.201); Liberty: the sum of the switching outputs' rise/fall_power; error 0.454 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | maj3 | internal_power | 1 / 18 | A -> X rise: internal energy at (84.8528,): Liberty 0.4752 / bench 0.3844 = 1.24 (mean of 2 input edges (B=0 C=1: 0.353, B=1 C=0: 0.416); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0908 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | mux2_1 | internal_power | 2 / 18 | A1 -> X rise: internal energy at (84.8528,): Liberty 0.5059 / bench 0.3994 = 1.27 (mean of 2 input edges (A0=0 S=1: 0.399, A0=1 S=1: 0.4); Liberty: the sum of the switching outputs' rise/fall_power; error 0.107 against 0.399 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (84.8528,): Liberty 0.1645 / bench 0.03554 = 4.63 (mean of 1 input edges (B=1: 0.0355); Liberty: the sum of the switching outputs' rise/fall_power; error 0.129 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | nand2_2 | internal_power | 1 / 12 | A -> Y fall: internal energy at (84.8528,): Liberty 0.2697 / bench 0.09274 = 2.91 (mean of 1 input edges (B=1: 0.0927); Liberty: the sum of the switching outputs' rise/fall_power; error 0.177 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | oai21_1 | internal_power | 2 / 18 | A2 -> Y fall: internal energy at (84.8528,): Liberty 0.2864 / bench 0.138 = 2.07 (mean of 1 input edges (A1=0 B1=1: 0.138); Liberty: the sum of the switching outputs' rise/fall_power; error 0.148 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | tinv | internal_power | 6 / 12 | A -> Z fall: internal energy at (84.8528,): Liberty 0.5098 / bench 0.001627 = 313 (mean of 1 input edges (EN=1: 0.00163); Liberty: the sum of the switching outputs' rise/fall_power; error 0.508 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__ss_025C_0v50.lib | xnor2 | internal_power | 2 / 12 | B -> Y fall: internal energy at (84.8528,): Liberty 0.6369 / bench 0.5215 = 1.22 (mean of 2 input edges (A=0: 0.0029, A=1: 1.04); Liberty: the sum of the switching outputs' rise/fall_power; error 0.115 against 0.522 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | aoi21_1 | internal_power | 1 / 18 | A2 -> Y fall: internal energy at (14.1421,): Liberty 0.26 / bench 0.1473 = 1.77 (mean of 1 input edges (A1=1 B1=0: 0.147); Liberty: the sum of the switching outputs' rise/fall_power; error 0.113 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | dfxtp_1 | internal_power | 4 / 4 | CLK -> Q fall: internal energy at (14.1421,): Liberty 4.651 / bench 1.576 = 2.95 (error 3.08 against 1.58 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | dlxtp_1 | internal_power | 4 / 8 | GATE -> Q rise: internal energy at (14.1421,): Liberty 2.287 / bench 1.023 = 2.24 (error 1.26 against 1.02 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | fa_mirror28 | internal_power | 13 / 36 | B -> SUM rise: internal energy at (14.1421,): Liberty 0.781 / bench 0.09942 = 7.86 (mean of 2 input edges (A=0 CIN=0: 0.0536, A=1 CIN=1: 0.145); Liberty: the sum of the switching outputs' rise/fall_power; error 0.682 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 554.5 = 1.31 (worst at A=0 B=1; best 553.6 at A=1 B=0) |
| avens_s8__tt_025C_0v50.lib | fa_tg20 | internal_power | 33 / 36 | B -> SUM fall, COUT rise: internal energy at (14.1421,): Liberty 2.252 / bench -0.1449 = -15.5 (mean of 2 input edges (A=0 CIN=1: -1.02, A=1 CIN=0: 0.731); Liberty: the sum of the switching outputs' rise/fall_power; error 2.4 against 0.791 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 391.3 / bench 313.4 = 1.25 (worst at B=1 CIN=0; best 270.2 at B=0 CIN=1) |
| avens_s8__tt_025C_0v50.lib | fa_tgh21 | internal_power | 23 / 24 | CIN -> SUM fall: internal energy at (14.1421,): Liberty -0.07766 / bench 0.4165 = -0.186 (mean of 2 input edges (A=0 B=0: 0.404, A=1 B=1: 0.429); Liberty: the sum of the switching outputs' rise/fall_power; error 0.494 against 0.417 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 4 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 424.1 / bench 350.9 = 1.21 (worst at B=1 CIN=0; best 266.3 at B=0 CIN=1) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | internal_power | 15 / 24 | B -> SUM rise: internal energy at (905.0967,): Liberty 1.948 / bench -0.5688 = -3.43 (mean of 2 input edges (A=0 CIN=0: 2.3, A=1 CIN=1: -3.44); Liberty: the sum of the switching outputs' rise/fall_power; error 2.52 against 2.37 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN rise_capacitance: Liberty 10.15 / bench 8.402 = 1.21 (largest over the states) |
| avens_s8__tt_025C_0v50.lib | ha | internal_power | 6 / 24 | B -> SUM rise: internal energy at (14.1421,): Liberty 0.6419 / bench 0.1875 = 3.42 (mean of 1 input edges (A=0: 0.187); Liberty: the sum of the switching outputs' rise/fall_power; error 0.454 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | maj3 | internal_power | 1 / 18 | A -> X rise: internal energy at (14.1421,): Liberty 0.4489 / bench 0.3648 = 1.23 (mean of 2 input edges (B=0 C=1: 0.335, B=1 C=0: 0.394); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0842 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | mux2_1 | internal_power | 1 / 18 | A1 -> X rise: internal energy at (14.1421,): Liberty 0.4881 / bench 0.3946 = 1.24 (mean of 2 input edges (A0=0 S=1: 0.394, A0=1 S=1: 0.395); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0935 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | nand2_1 | internal_power | 1 / 12 | A -> Y fall: internal energy at (14.1421,): Liberty 0.1512 / bench 0.02604 = 5.81 (mean of 1 input edges (B=1: 0.026); Liberty: the sum of the switching outputs' rise/fall_power; error 0.125 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | nand2_2 | internal_power | 1 / 12 | A -> Y fall: internal energy at (14.1421,): Liberty 0.27 / bench 0.07537 = 3.58 (mean of 1 input edges (B=1: 0.0754); Liberty: the sum of the switching outputs' rise/fall_power; error 0.195 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | oai21_1 | internal_power | 2 / 18 | A2 -> Y fall: internal energy at (14.1421,): Liberty 0.2656 / bench 0.1211 = 2.19 (mean of 1 input edges (A1=0 B1=1: 0.121); Liberty: the sum of the switching outputs' rise/fall_power; error 0.145 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | tinv | internal_power | 4 / 12 | A -> Z fall: internal energy at (14.1421,): Liberty 0.3653 / bench -0.004932 = -74.1 (mean of 1 input edges (EN=1: -0.00493); Liberty: the sum of the switching outputs' rise/fall_power; error 0.37 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s8__tt_025C_0v50.lib | xnor2 | internal_power | 1 / 12 | B -> Y fall: internal energy at (14.1421,): Liberty 0.6266 / bench 0.5195 = 1.21 (mean of 2 input edges (A=0: -0.0143, A=1: 1.05); Liberty: the sum of the switching outputs' rise/fall_power; error 0.107 against 0.52 (the larger of the internal and the switching energy)) |
