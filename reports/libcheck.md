# Independent Liberty bench

Written by `python -m avens libcheck-report` (`make test` runs the bench on every cell of avens_s8, avens_s10 and avens_s12 at tt and ss; `make libcheck` on every committed Liberty file whose library is built). The bench (`tb/libbench.py`, `tb/libbench_seq.py`, decks `tb/libbench/`) shares no code with the characterizer: it reads each Liberty's own units, thresholds, slew derate and limits, drives every input with an ideal ramp and re-measures the cell's R+C extraction at points between the table's grid points and at the limits, in every side-input state.

Tolerances (`avens/gates.py` LIBERTY_TOL): cell_rise/cell_fall 10%, rise/fall_transition 10%, setup/hold 10%, min_pulse_width 10%, min_period 10%, internal_power 20%, leakage_power 20%, pin capacitance 20%. Ratio: Liberty / bench, of the value farthest outside its tolerance (energies: against the larger of the bench's energy and the switching energy, so a ratio of two near-zero energies can be large and pass; constraints: the bench brackets the Liberty's value by one step each side). Timing against the worst side state, energy against the mean over the states that make the same output edges.

| library | corner | entry | compared | missed | worst ratio |
|---|---|---|---|---|---|
| avens_s10 | ss | cell_rise/cell_fall | 510 | 1 | 0.89 |
| avens_s10 | ss | rise/fall_transition | 504 | 8 | 1.2 |
| avens_s10 | ss | internal_power | 388 | 0 | 1.28 |
| avens_s10 | ss | leakage_power | 157 | 0 | 1.05 |
| avens_s10 | ss | pin capacitance | 156 | 0 | 1.19 |
| avens_s10 | ss | setup/hold | 32 | 0 | n/a |
| avens_s10 | ss | min_pulse_width | 3 | 0 | n/a |
| avens_s10 | ss | min_period | 1 | 0 | n/a |
| avens_s10 | ss | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s10 | ss | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s10 | tt | cell_rise/cell_fall | 510 | 0 | 0.901 |
| avens_s10 | tt | rise/fall_transition | 504 | 10 | 1.32 |
| avens_s10 | tt | internal_power | 376 | 0 | 1.29 |
| avens_s10 | tt | leakage_power | 157 | 0 | 0.993 |
| avens_s10 | tt | pin capacitance | 156 | 0 | 1.18 |
| avens_s10 | tt | setup/hold | 32 | 0 | n/a |
| avens_s10 | tt | min_pulse_width | 3 | 0 | n/a |
| avens_s10 | tt | min_period | 1 | 0 | n/a |
| avens_s10 | tt | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s10 | tt | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s12 | ss | cell_rise/cell_fall | 510 | 1 | 0.889 |
| avens_s12 | ss | rise/fall_transition | 504 | 7 | 1.2 |
| avens_s12 | ss | internal_power | 388 | 0 | 1.26 |
| avens_s12 | ss | leakage_power | 157 | 0 | 1.05 |
| avens_s12 | ss | pin capacitance | 156 | 0 | 1.17 |
| avens_s12 | ss | setup/hold | 32 | 0 | n/a |
| avens_s12 | ss | min_pulse_width | 3 | 0 | n/a |
| avens_s12 | ss | min_period | 1 | 0 | n/a |
| avens_s12 | ss | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s12 | ss | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s12 | tt | cell_rise/cell_fall | 510 | 1 | 0.899 |
| avens_s12 | tt | rise/fall_transition | 504 | 10 | 1.32 |
| avens_s12 | tt | internal_power | 376 | 0 | 1.27 |
| avens_s12 | tt | leakage_power | 157 | 0 | 0.993 |
| avens_s12 | tt | pin capacitance | 156 | 0 | 1.17 |
| avens_s12 | tt | setup/hold | 32 | 0 | n/a |
| avens_s12 | tt | min_pulse_width | 3 | 0 | n/a |
| avens_s12 | tt | min_period | 1 | 0 | n/a |
| avens_s12 | tt | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s12 | tt | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s8 | ss | cell_rise/cell_fall | 510 | 1 | 0.885 |
| avens_s8 | ss | rise/fall_transition | 504 | 9 | 1.2 |
| avens_s8 | ss | internal_power | 388 | 0 | 1.31 |
| avens_s8 | ss | leakage_power | 157 | 0 | 1.05 |
| avens_s8 | ss | pin capacitance | 156 | 3 | 1.22 |
| avens_s8 | ss | setup/hold | 32 | 0 | n/a |
| avens_s8 | ss | min_pulse_width | 3 | 0 | n/a |
| avens_s8 | ss | min_period | 1 | 0 | n/a |
| avens_s8 | ss | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s8 | ss | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s8 | tt | cell_rise/cell_fall | 510 | 0 | 0.946 |
| avens_s8 | tt | rise/fall_transition | 504 | 10 | 1.31 |
| avens_s8 | tt | internal_power | 376 | 0 | 1.32 |
| avens_s8 | tt | leakage_power | 157 | 0 | 0.993 |
| avens_s8 | tt | pin capacitance | 156 | 3 | 1.21 |
| avens_s8 | tt | setup/hold | 32 | 0 | n/a |
| avens_s8 | tt | min_pulse_width | 3 | 0 | n/a |
| avens_s8 | tt | min_period | 1 | 0 | n/a |
| avens_s8 | tt | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s8 | tt | timing_sense/timing_type | 100 | 0 | n/a |

## Misses (24 cell-entries, 64 values)

| Liberty | cell | entry | missed / compared | worst |
|---|---|---|---|---|
| avens_s10__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3281 = 1.2 (worst at A=1 B=0; best 3277 at A=0 B=1) |
| avens_s10__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3361 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s10__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3991 / bench 3345 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s10__ss_025C_0v50.lib | tinv | cell_rise/cell_fall | 1 / 18 | EN->Z disable cell_fall at (5430.5801,): Liberty 556 / bench 624.8 = 0.89 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) |
| avens_s10__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 553.9 = 1.32 (worst at A=0 B=1; best 553.1 at A=1 B=0) |
| avens_s10__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 397 / bench 316.1 = 1.26 (worst at B=1 CIN=0; best 270.9 at B=0 CIN=1) |
| avens_s10__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 3 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 418.6 / bench 345.2 = 1.21 (worst at B=1 CIN=0; best 268.6 at B=0 CIN=1) |
| avens_s12__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3947 / bench 3282 = 1.2 (worst at A=1 B=0; best 3278 at A=0 B=1) |
| avens_s12__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 4002 / bench 3364 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s12__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3994 / bench 3352 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s12__ss_025C_0v50.lib | tinv | cell_rise/cell_fall | 1 / 18 | EN->Z disable cell_fall at (5430.5801,): Liberty 571.9 / bench 643.3 = 0.889 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (14.1421, 3.1623): Liberty 409.9 / bench 456 = 0.899 (worst at B=0 CIN=1; best 290.8 at B=1 CIN=0) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 553.9 = 1.32 (worst at A=0 B=1; best 553.2 at A=1 B=0) |
| avens_s12__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 399.9 / bench 321.2 = 1.25 (worst at B=1 CIN=0; best 272.5 at B=0 CIN=1) |
| avens_s12__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 3 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 419 / bench 347.6 = 1.21 (worst at B=1 CIN=0; best 271.6 at B=0 CIN=1) |
| avens_s8__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3285 = 1.2 (worst at A=1 B=0; best 3281 at A=0 B=1) |
| avens_s8__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 3 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3360 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3988 / bench 3337 = 1.2 (worst at A=1 B=1; alike in all 2 states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN fall_capacitance: Liberty 10.18 / bench 8.371 = 1.22 (largest over the states) |
| avens_s8__ss_025C_0v50.lib | tinv | cell_rise/cell_fall | 1 / 18 | EN->Z disable cell_fall at (5430.5801,): Liberty 550.3 / bench 622.1 = 0.885 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) |
| avens_s8__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 554.5 = 1.31 (worst at A=0 B=1; best 553.6 at A=1 B=0) |
| avens_s8__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 394 / bench 313.4 = 1.26 (worst at B=1 CIN=0; best 270.2 at B=0 CIN=1) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 3 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 423.3 / bench 350.9 = 1.21 (worst at B=1 CIN=0; best 266.3 at B=0 CIN=1) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN fall_capacitance: Liberty 10.11 / bench 8.38 = 1.21 (largest over the states) |
