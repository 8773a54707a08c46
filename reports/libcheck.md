# Independent Liberty bench

Written by `python -m avens libcheck-report` (`make test` and `make libcheck` run the bench on every cell of every committed Liberty file; `make` on avens_s8, avens_s10 and avens_s12 at tt and ss). The bench (`tb/libbench.py`, `tb/libbench_seq.py`, decks `tb/libbench/`) shares no code with the characterizer: it reads each Liberty's own units, thresholds, slew derate and limits, drives every input with an ideal ramp and re-measures the cell's R+C extraction at points between the table's grid points and at the limits, in every side-input state.

Tolerances (`avens/gates.py` LIBERTY_TOL): cell_rise/cell_fall 10%, rise/fall_transition 10%, setup/hold 10%, min_pulse_width 10%, min_period 10%, internal_power 20%, leakage_power 20%, pin capacitance 20%. Ratio: Liberty / bench, of the value farthest outside its tolerance (energies: against the larger of the bench's energy and the switching energy, so a ratio of two near-zero energies can be large and pass; constraints: the bench brackets the Liberty's value by one step each side). Timing against the worst side state, energy against the mean over the states that make the same output edges.

| library | corner | entry | compared | missed | worst ratio |
|---|---|---|---|---|---|
| avens_s10 | ff | cell_rise/cell_fall | 504 | 1 | 0.742 |
| avens_s10 | ff | rise/fall_transition | 498 | 20 | 1.8 |
| avens_s10 | ff | internal_power | 394 | 0 | 1.31 |
| avens_s10 | ff | leakage_power | 154 | 0 | 0 |
| avens_s10 | ff | pin capacitance | 153 | 0 | 1.18 |
| avens_s10 | ff | setup/hold | 32 | 0 | n/a |
| avens_s10 | ff | min_pulse_width | 3 | 0 | n/a |
| avens_s10 | ff | min_period | 1 | 0 | n/a |
| avens_s10 | ff | max_transition/max_capacitance | 95 | 0 | n/a |
| avens_s10 | ff | timing_sense/timing_type | 98 | 0 | n/a |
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
| avens_s10 | tt_100C | cell_rise/cell_fall | 570 | 44 | -3.12 |
| avens_s10 | tt_100C | rise/fall_transition | 570 | 35 | 1.91 |
| avens_s10 | tt_100C | internal_power | 436 | 0 | 1.14 |
| avens_s10 | tt_100C | leakage_power | 166 | 0 | 0 |
| avens_s10 | tt_100C | pin capacitance | 165 | 13 | 19.1 |
| avens_s10 | tt_100C | setup/hold | 32 | 2 | n/a |
| avens_s10 | tt_100C | min_pulse_width | 3 | 0 | n/a |
| avens_s10 | tt_100C | min_period | 1 | 1 | n/a |
| avens_s10 | tt_100C | max_transition/max_capacitance | 105 | 0 | n/a |
| avens_s10 | tt_100C | timing_sense/timing_type | 107 | 0 | n/a |
| avens_s10 | tt_n40C | cell_rise/cell_fall | 510 | 1 | 0.195 |
| avens_s10 | tt_n40C | rise/fall_transition | 504 | 44 | 2.98 |
| avens_s10 | tt_n40C | internal_power | 400 | 0 | 1.43 |
| avens_s10 | tt_n40C | leakage_power | 157 | 33 | 2.19 |
| avens_s10 | tt_n40C | pin capacitance | 156 | 3 | 1.21 |
| avens_s10 | tt_n40C | setup/hold | 32 | 1 | n/a |
| avens_s10 | tt_n40C | min_pulse_width | 3 | 0 | n/a |
| avens_s10 | tt_n40C | min_period | 1 | 0 | n/a |
| avens_s10 | tt_n40C | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s10 | tt_n40C | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s10s | ss | cell_rise/cell_fall | 510 | 1 | 1.12 |
| avens_s10s | ss | rise/fall_transition | 504 | 9 | 1.33 |
| avens_s10s | ss | internal_power | 400 | 4 | 1.45 |
| avens_s10s | ss | leakage_power | 157 | 0 | 0.981 |
| avens_s10s | ss | pin capacitance | 156 | 0 | 1.14 |
| avens_s10s | ss | setup/hold | 32 | 0 | n/a |
| avens_s10s | ss | min_pulse_width | 3 | 0 | n/a |
| avens_s10s | ss | min_period | 1 | 0 | n/a |
| avens_s10s | ss | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s10s | ss | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s10s | tt | cell_rise/cell_fall | 510 | 1 | 0.754 |
| avens_s10s | tt | rise/fall_transition | 504 | 11 | 1.5 |
| avens_s10s | tt | internal_power | 400 | 1 | 1.4 |
| avens_s10s | tt | leakage_power | 157 | 0 | 0 |
| avens_s10s | tt | pin capacitance | 156 | 0 | 1.14 |
| avens_s10s | tt | setup/hold | 32 | 0 | n/a |
| avens_s10s | tt | min_pulse_width | 3 | 0 | n/a |
| avens_s10s | tt | min_period | 1 | 0 | n/a |
| avens_s10s | tt | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s10s | tt | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s12 | ff | cell_rise/cell_fall | 486 | 1 | 0.743 |
| avens_s12 | ff | rise/fall_transition | 486 | 18 | 1.86 |
| avens_s12 | ff | internal_power | 382 | 0 | 1.27 |
| avens_s12 | ff | leakage_power | 149 | 0 | 0 |
| avens_s12 | ff | pin capacitance | 147 | 0 | 1.17 |
| avens_s12 | ff | setup/hold | 32 | 0 | n/a |
| avens_s12 | ff | min_pulse_width | 3 | 0 | n/a |
| avens_s12 | ff | min_period | 1 | 0 | n/a |
| avens_s12 | ff | max_transition/max_capacitance | 92 | 0 | n/a |
| avens_s12 | ff | timing_sense/timing_type | 94 | 0 | n/a |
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
| avens_s12 | tt_100C | cell_rise/cell_fall | 570 | 45 | -1.01 |
| avens_s12 | tt_100C | rise/fall_transition | 570 | 32 | 1.94 |
| avens_s12 | tt_100C | internal_power | 436 | 0 | 1.13 |
| avens_s12 | tt_100C | leakage_power | 166 | 0 | 0 |
| avens_s12 | tt_100C | pin capacitance | 165 | 13 | 18.6 |
| avens_s12 | tt_100C | setup/hold | 32 | 2 | n/a |
| avens_s12 | tt_100C | min_pulse_width | 3 | 0 | n/a |
| avens_s12 | tt_100C | min_period | 1 | 1 | n/a |
| avens_s12 | tt_100C | max_transition/max_capacitance | 105 | 0 | n/a |
| avens_s12 | tt_100C | timing_sense/timing_type | 107 | 0 | n/a |
| avens_s12 | tt_n40C | cell_rise/cell_fall | 510 | 1 | -0.908 |
| avens_s12 | tt_n40C | rise/fall_transition | 504 | 43 | 2.93 |
| avens_s12 | tt_n40C | internal_power | 400 | 0 | 1.38 |
| avens_s12 | tt_n40C | leakage_power | 157 | 32 | 2.19 |
| avens_s12 | tt_n40C | pin capacitance | 156 | 0 | 1.19 |
| avens_s12 | tt_n40C | setup/hold | 32 | 1 | n/a |
| avens_s12 | tt_n40C | min_pulse_width | 3 | 0 | n/a |
| avens_s12 | tt_n40C | min_period | 1 | 0 | n/a |
| avens_s12 | tt_n40C | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s12 | tt_n40C | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s12n | ss | cell_rise/cell_fall | 510 | 0 | 0.91 |
| avens_s12n | ss | rise/fall_transition | 504 | 7 | 1.2 |
| avens_s12n | ss | internal_power | 388 | 0 | 1.36 |
| avens_s12n | ss | leakage_power | 157 | 0 | 1.06 |
| avens_s12n | ss | pin capacitance | 156 | 0 | 1.16 |
| avens_s12n | ss | setup/hold | 32 | 0 | n/a |
| avens_s12n | ss | min_pulse_width | 3 | 0 | n/a |
| avens_s12n | ss | min_period | 1 | 0 | n/a |
| avens_s12n | ss | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s12n | ss | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s12n | tt | cell_rise/cell_fall | 510 | 1 | 0.893 |
| avens_s12n | tt | rise/fall_transition | 504 | 12 | 1.32 |
| avens_s12n | tt | internal_power | 376 | 0 | 1.38 |
| avens_s12n | tt | leakage_power | 157 | 0 | 1 |
| avens_s12n | tt | pin capacitance | 156 | 0 | 1.16 |
| avens_s12n | tt | setup/hold | 32 | 0 | n/a |
| avens_s12n | tt | min_pulse_width | 3 | 0 | n/a |
| avens_s12n | tt | min_period | 1 | 0 | n/a |
| avens_s12n | tt | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s12n | tt | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s12s | ss | cell_rise/cell_fall | 510 | 2 | 1.12 |
| avens_s12s | ss | rise/fall_transition | 504 | 10 | 1.3 |
| avens_s12s | ss | internal_power | 400 | 5 | 1.55 |
| avens_s12s | ss | leakage_power | 157 | 0 | 0.979 |
| avens_s12s | ss | pin capacitance | 156 | 0 | 1.13 |
| avens_s12s | ss | setup/hold | 32 | 0 | n/a |
| avens_s12s | ss | min_pulse_width | 3 | 0 | n/a |
| avens_s12s | ss | min_period | 1 | 0 | n/a |
| avens_s12s | ss | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s12s | ss | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s12s | tt | cell_rise/cell_fall | 510 | 1 | 1.33 |
| avens_s12s | tt | rise/fall_transition | 504 | 12 | 1.47 |
| avens_s12s | tt | internal_power | 400 | 3 | 1.47 |
| avens_s12s | tt | leakage_power | 157 | 0 | -0 |
| avens_s12s | tt | pin capacitance | 156 | 0 | 1.13 |
| avens_s12s | tt | setup/hold | 32 | 0 | n/a |
| avens_s12s | tt | min_pulse_width | 3 | 0 | n/a |
| avens_s12s | tt | min_period | 1 | 0 | n/a |
| avens_s12s | tt | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s12s | tt | timing_sense/timing_type | 100 | 0 | n/a |
| avens_s8 | ff | cell_rise/cell_fall | 486 | 1 | 0.735 |
| avens_s8 | ff | rise/fall_transition | 486 | 21 | 1.8 |
| avens_s8 | ff | internal_power | 382 | 0 | 1.35 |
| avens_s8 | ff | leakage_power | 149 | 0 | 0 |
| avens_s8 | ff | pin capacitance | 147 | 1 | 1.2 |
| avens_s8 | ff | setup/hold | 32 | 0 | n/a |
| avens_s8 | ff | min_pulse_width | 3 | 0 | n/a |
| avens_s8 | ff | min_period | 1 | 0 | n/a |
| avens_s8 | ff | max_transition/max_capacitance | 92 | 0 | n/a |
| avens_s8 | ff | timing_sense/timing_type | 94 | 0 | n/a |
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
| avens_s8 | tt_100C | cell_rise/cell_fall | 570 | 44 | -3.71 |
| avens_s8 | tt_100C | rise/fall_transition | 570 | 36 | 1.95 |
| avens_s8 | tt_100C | internal_power | 436 | 0 | 1.16 |
| avens_s8 | tt_100C | leakage_power | 166 | 0 | 0 |
| avens_s8 | tt_100C | pin capacitance | 165 | 13 | 19.6 |
| avens_s8 | tt_100C | setup/hold | 32 | 2 | n/a |
| avens_s8 | tt_100C | min_pulse_width | 3 | 0 | n/a |
| avens_s8 | tt_100C | min_period | 1 | 1 | n/a |
| avens_s8 | tt_100C | max_transition/max_capacitance | 105 | 0 | n/a |
| avens_s8 | tt_100C | timing_sense/timing_type | 107 | 0 | n/a |
| avens_s8 | tt_n40C | cell_rise/cell_fall | 510 | 1 | 0.735 |
| avens_s8 | tt_n40C | rise/fall_transition | 504 | 43 | 2.9 |
| avens_s8 | tt_n40C | internal_power | 400 | 0 | 1.5 |
| avens_s8 | tt_n40C | leakage_power | 157 | 28 | 2.19 |
| avens_s8 | tt_n40C | pin capacitance | 156 | 3 | 1.22 |
| avens_s8 | tt_n40C | setup/hold | 32 | 0 | n/a |
| avens_s8 | tt_n40C | min_pulse_width | 3 | 0 | n/a |
| avens_s8 | tt_n40C | min_period | 1 | 0 | n/a |
| avens_s8 | tt_n40C | max_transition/max_capacitance | 98 | 0 | n/a |
| avens_s8 | tt_n40C | timing_sense/timing_type | 100 | 0 | n/a |

## Misses (232 cell-entries, 725 values)

| Liberty | cell | entry | missed / compared | worst |
|---|---|---|---|---|
| avens_s10__ff_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (14.1421, 3.1623): Liberty 91.88 / bench 123.8 = 0.742 (worst at B=0 CIN=1; best 70.35 at B=1 CIN=0) |
| avens_s10__ff_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) fall_transition at (14.1421, 3.1623): Liberty 14.05 / bench 11.59 = 1.21 (worst at A=1 B=1; best 11.57 at A=0 B=0) |
| avens_s10__ff_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 6 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 245.1 / bench 135.9 = 1.8 (worst at A=1 CIN=0; best 118.9 at A=0 CIN=1) |
| avens_s10__ff_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 9 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 257.2 / bench 147.3 = 1.75 (worst at A=1 CIN=0; best 118.7 at A=0 CIN=1) |
| avens_s10__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3281 = 1.2 (worst at A=1 B=0; best 3277 at A=0 B=1) |
| avens_s10__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3361 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s10__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3991 / bench 3345 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s10__ss_025C_0v50.lib | tinv | cell_rise/cell_fall | 1 / 18 | EN->Z disable cell_fall at (5430.5801,): Liberty 556 / bench 624.8 = 0.89 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) |
| avens_s10__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 553.9 = 1.32 (worst at A=0 B=1; best 553.1 at A=1 B=0) |
| avens_s10__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 397 / bench 316.1 = 1.26 (worst at B=1 CIN=0; best 270.9 at B=0 CIN=1) |
| avens_s10__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 3 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 418.6 / bench 345.2 = 1.21 (worst at B=1 CIN=0; best 268.6 at B=0 CIN=1) |
| avens_s10__tt_100C_0v50.lib | aoi21_1 | cell_rise/cell_fall | 3 / 18 | B1->Y cell_rise at (905.0967, 18.9737): Liberty 42.54 / bench 56.68 = 0.751 (worst at A1=1 A2=0; best 47.01 at A1=0 A2=0) |
| avens_s10__tt_100C_0v50.lib | buf_1 | rise/fall_transition | 1 / 6 | A->X fall_transition at (905.0967, 18.9737): Liberty 65.92 / bench 58.07 = 1.14 (worst at -) |
| avens_s10__tt_100C_0v50.lib | clkbuf_1 | rise/fall_transition | 1 / 6 | A->X fall_transition at (905.0967, 18.9737): Liberty 65.92 / bench 58.07 = 1.14 (worst at -) |
| avens_s10__tt_100C_0v50.lib | dfxtp_1 | min_period | 1 / 1 | CLK min_period: Liberty 101.5 / bench n/a (works from 91.35, fails at none (toggle flip-flop)) |
| avens_s10__tt_100C_0v50.lib | dlxtp_1 | cell_rise/cell_fall | 2 / 12 | D->Q cell_fall at (905.0967, 18.9737): Liberty -0.8664 / bench 1.701 = -0.509 (transparent) |
| avens_s10__tt_100C_0v50.lib | dlxtp_1 | rise/fall_transition | 1 / 12 | D->Q fall_transition at (905.0967, 18.9737): Liberty 74.26 / bench 66.56 = 1.12 (transparent) |
| avens_s10__tt_100C_0v50.lib | dlxtp_1 | setup/hold | 2 / 16 | D setup fall_constraint at (1280.0, 5.0): Liberty 2834 / bench n/a (fails at every offset up to 3117 (step 283)) |
| avens_s10__tt_100C_0v50.lib | fa_mirror28 | cell_rise/cell_fall | 9 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) cell_fall at (905.0967, 18.9737): Liberty -5.448 / bench 1.747 = -3.12 (worst at A=1 B=1; best -23.3 at A=0 B=0) |
| avens_s10__tt_100C_0v50.lib | fa_mirror28 | rise/fall_transition | 6 / 54 | CIN->SUM negative_unate when (!A&B)/(!B&A) rise_transition at (1280.0, 30.0): Liberty 49.34 / bench 27.44 = 1.8 (worst at A=1 B=0; best 26.79 at A=0 B=1) |
| avens_s10__tt_100C_0v50.lib | fa_ptl8r | cell_rise/cell_fall | 1 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) cell_rise at (905.0967, 18.9737): Liberty -117.8 / bench -106.6 = 1.11 (worst at A=1 CIN=0; best -125.6 at A=0 CIN=1) |
| avens_s10__tt_100C_0v50.lib | fa_ptl8r | rise/fall_transition | 4 / 54 | A->SUM positive_unate when (!B&!CIN)/(B&CIN) rise_transition at (905.0967, 18.9737): Liberty 44.93 / bench 38.65 = 1.16 (worst at B=0 CIN=0; best 31.13 at B=1 CIN=1) |
| avens_s10__tt_100C_0v50.lib | fa_ptl8r | pin capacitance | 6 / 9 | B fall_capacitance: Liberty 581.5 / bench 30.42 = 19.1 (largest over the states) |
| avens_s10__tt_100C_0v50.lib | fa_tg20 | rise/fall_transition | 2 / 54 | A->COUT rise_transition at (14.1421, 3.1623): Liberty 36.77 / bench 55.56 = 0.662 (worst at B=0 CIN=1; best 15.22 at B=1 CIN=0) |
| avens_s10__tt_100C_0v50.lib | fa_tg20 | pin capacitance | 1 / 9 | CIN fall_capacitance: Liberty 14.3 / bench 11.49 = 1.24 (largest over the states) |
| avens_s10__tt_100C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | B->COUT rise_transition at (905.0967, 18.9737): Liberty 84 / bench 64.3 = 1.31 (worst at A=1 CIN=0; best 51.2 at A=0 CIN=1) |
| avens_s10__tt_100C_0v50.lib | fa_tgh21 | pin capacitance | 1 / 9 | CIN fall_capacitance: Liberty 13.61 / bench 10.97 = 1.24 (largest over the states) |
| avens_s10__tt_100C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->COUT fall_transition at (905.0967, 18.9737): Liberty 69.34 / bench 60.89 = 1.14 (worst at A=1 B=0; alike in all 2 states) |
| avens_s10__tt_100C_0v50.lib | fa_tgh25 | pin capacitance | 1 / 9 | CIN fall_capacitance: Liberty 11.41 / bench 9.299 = 1.23 (largest over the states) |
| avens_s10__tt_100C_0v50.lib | ha | cell_rise/cell_fall | 3 / 36 | A->SUM positive_unate when !B cell_fall at (905.0967, 18.9737): Liberty -22.73 / bench -18.85 = 1.21 (worst at B=0) |
| avens_s10__tt_100C_0v50.lib | ha | rise/fall_transition | 3 / 36 | A->SUM positive_unate when !B fall_transition at (905.0967, 18.9737): Liberty 66.32 / bench 58.84 = 1.13 (worst at B=0) |
| avens_s10__tt_100C_0v50.lib | inv_1 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (905.0967, 18.9737): Liberty -3.86 / bench 10.11 = -0.382 (worst at -) |
| avens_s10__tt_100C_0v50.lib | inv_2 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (905.0967, 18.9737): Liberty -88.6 / bench -80.2 = 1.1 (worst at -) |
| avens_s10__tt_100C_0v50.lib | maj3 | cell_rise/cell_fall | 3 / 18 | B->X cell_fall at (905.0967, 18.9737): Liberty -11.15 / bench -4.76 = 2.34 (worst at A=1 C=0; best -35.15 at A=0 C=1) |
| avens_s10__tt_100C_0v50.lib | maj3 | rise/fall_transition | 1 / 18 | C->X fall_transition at (905.0967, 18.9737): Liberty 67.35 / bench 60.29 = 1.12 (worst at A=1 B=0; best 57.92 at A=0 B=1) |
| avens_s10__tt_100C_0v50.lib | mux2_1 | cell_rise/cell_fall | 3 / 24 | A1->X cell_fall at (905.0967, 18.9737): Liberty -23.39 / bench -18.12 = 1.29 (worst at A0=1 S=1; best -29.62 at A0=0 S=1) |
| avens_s10__tt_100C_0v50.lib | mux2_1 | rise/fall_transition | 4 / 24 | S->X negative_unate when !A1&A0 rise_transition at (905.0967, 18.9737): Liberty 36 / bench 18.87 = 1.91 (worst at A0=1 A1=0) |
| avens_s10__tt_100C_0v50.lib | nand2_1 | cell_rise/cell_fall | 2 / 12 | B->Y cell_rise at (905.0967, 18.9737): Liberty 12.73 / bench 27.41 = 0.465 (worst at A=1) |
| avens_s10__tt_100C_0v50.lib | nand2_2 | cell_rise/cell_fall | 2 / 12 | A->Y cell_rise at (905.0967, 18.9737): Liberty -63.56 / bench -55.52 = 1.14 (worst at B=1) |
| avens_s10__tt_100C_0v50.lib | nor2_1 | cell_rise/cell_fall | 2 / 12 | B->Y cell_rise at (905.0967, 18.9737): Liberty 34.89 / bench 49.36 = 0.707 (worst at A=0) |
| avens_s10__tt_100C_0v50.lib | oai21_1 | cell_rise/cell_fall | 3 / 18 | B1->Y cell_rise at (905.0967, 18.9737): Liberty 21.41 / bench 36.13 = 0.593 (worst at A1=1 A2=1; best 28.14 at A1=1 A2=0) |
| avens_s10__tt_100C_0v50.lib | schmitt_buf | rise/fall_transition | 1 / 6 | A->X rise_transition at (1280.0, 30.0): Liberty 50.76 / bench 41.05 = 1.24 (worst at -) |
| avens_s10__tt_100C_0v50.lib | schmitt_buf_hl | rise/fall_transition | 2 / 6 | A->X rise_transition at (905.0967, 18.9737): Liberty 43.24 / bench 38.56 = 1.12 (worst at -) |
| avens_s10__tt_100C_0v50.lib | xnor2 | cell_rise/cell_fall | 2 / 24 | A->Y negative_unate when !B cell_rise at (905.0967, 18.9737): Liberty 35.01 / bench 49.8 = 0.703 (worst at B=0) |
| avens_s10__tt_100C_0v50.lib | xor2 | cell_rise/cell_fall | 3 / 24 | A->X positive_unate when !B cell_fall at (905.0967, 18.9737): Liberty -23.74 / bench -19.52 = 1.22 (worst at B=0) |
| avens_s10__tt_100C_0v50.lib | xor2 | rise/fall_transition | 2 / 24 | B->X positive_unate when !A fall_transition at (905.0967, 18.9737): Liberty 65.63 / bench 58.76 = 1.12 (worst at A=0) |
| avens_s10__tt_100C_0v50.lib | xor_3t | cell_rise/cell_fall | 4 / 24 | B->X positive_unate when !A cell_fall at (905.0967, 18.9737): Liberty 44.74 / bench 25.34 = 1.77 (worst at A=0) |
| avens_s10__tt_100C_0v50.lib | xor_3t | rise/fall_transition | 4 / 24 | B->X positive_unate when !A rise_transition at (640.0, 30.0): Liberty 459.8 / bench 315.3 = 1.46 (worst at A=0) |
| avens_s10__tt_100C_0v50.lib | xor_3t | pin capacitance | 4 / 6 | B fall_capacitance: Liberty 350.1 / bench 19.72 = 17.8 (largest over the states) |
| avens_s10__tt_n40C_0v50.lib | dfxtp_1 | setup/hold | 1 / 16 | D setup fall_constraint at (76800.0, 76800.0): Liberty 118.7 / bench n/a (passes at every offset down to 106.8 (step 11.9)) |
| avens_s10__tt_n40C_0v50.lib | dfxtp_1 | leakage_power | 9 / 11 | leakage states held (the stored value did not hold: CLK=0 D=0 IQ=0 IQ_N=1 (Q at 0.4999999 V); CLK=0 D=1 IQ=0 IQ_N=1 (Q at 0.4999999 V)) |
| avens_s10__tt_n40C_0v50.lib | dlxtp_1 | rise/fall_transition | 1 / 12 | GATE->Q fall_transition at (54305.8008, 18.9737): Liberty 2260 / bench 2050 = 1.1 |
| avens_s10__tt_n40C_0v50.lib | dlxtp_1 | leakage_power | 2 / 8 | leakage_power when !D&!GATE&!IQ at D=0 GATE=0 IQ=0 IQ_N=1: Liberty 0.005128 / bench 0.008707 = 0.589 (still moving by more than 1% at the end) |
| avens_s10__tt_n40C_0v50.lib | fa_tg20 | rise/fall_transition | 11 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (848.5281, 3.1623): Liberty 2219 / bench 1603 = 1.38 (worst at A=1 CIN=0; best 1327 at A=0 CIN=1) |
| avens_s10__tt_n40C_0v50.lib | fa_tgh21 | rise/fall_transition | 15 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.111e+04 / bench 3928 = 2.83 (worst at B=0 CIN=1; best 3422 at B=1 CIN=0) |
| avens_s10__tt_n40C_0v50.lib | fa_tgh25 | leakage_power | 9 / 9 | leakage_power when !A&!B&!CIN: Liberty 0.009599 / bench 0.007412 = 1.3 |
| avens_s10__tt_n40C_0v50.lib | fa_tgh25 | rise/fall_transition | 14 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.187e+04 / bench 3980 = 2.98 (worst at B=1 CIN=0; best 3891 at B=0 CIN=1) |
| avens_s10__tt_n40C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN fall_capacitance: Liberty 10.36 / bench 8.556 = 1.21 (largest over the states) |
| avens_s10__tt_n40C_0v50.lib | ha | leakage_power | 5 / 5 | leakage_power when !A&!B: Liberty 0.007866 / bench 0.005781 = 1.36 |
| avens_s10__tt_n40C_0v50.lib | inv_8 | leakage_power | 1 / 3 | leakage_power when !A: Liberty 0.005039 / bench 0.003219 = 1.57 |
| avens_s10__tt_n40C_0v50.lib | mux2_1 | rise/fall_transition | 2 / 24 | S->X negative_unate when !A1&A0 fall_transition at (54305.8008, 18.9737): Liberty 2254 / bench 1941 = 1.16 (worst at A0=1 A1=0) |
| avens_s10__tt_n40C_0v50.lib | nand2_2 | leakage_power | 1 / 5 | leakage_power when !A&!B: Liberty 0.0007775 / bench 0.001138 = 0.683 |
| avens_s10__tt_n40C_0v50.lib | oai21_1 | leakage_power | 3 / 9 | leakage_power when A1&!A2&!B1: Liberty 0.000639 / bench 0.0008458 = 0.755 |
| avens_s10__tt_n40C_0v50.lib | schmitt_buf_lh | rise/fall_transition | 1 / 6 | A->X fall_transition at (54305.8008, 18.9737): Liberty 2112 / bench 1871 = 1.13 (worst at -) |
| avens_s10__tt_n40C_0v50.lib | tinv | cell_rise/cell_fall | 1 / 18 | EN->Z disable cell_rise at (848.5281,): Liberty -36.45 / bench -187.4 = 0.195 (worst at A=1; the driver's current into Z held at VDD / 2 down to 10%) |
| avens_s10__tt_n40C_0v50.lib | xnor2 | leakage_power | 3 / 5 | leakage_power when !A&!B: Liberty 0.001831 / bench 0.0008363 = 2.19 |
| avens_s10s__ss_025C_0v50.lib | aoi21_1 | internal_power | 2 / 18 | A2 -> Y fall: internal energy at (84.8528,): Liberty 0.3115 / bench 0.2241 = 1.39 (mean of 1 input edges (A1=1 B1=0: 0.224); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0874 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10s__ss_025C_0v50.lib | fa_mirror28 | internal_power | 1 / 36 | A -> SUM rise: internal energy at (84.8528,): Liberty 0.354 / bench 0.2437 = 1.45 (mean of 2 input edges (B=0 CIN=0: 0.258, B=1 CIN=1: 0.229); Liberty: the sum of the switching outputs' rise/fall_power; error 0.11 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10s__ss_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (84.8528, 3.1623): Liberty 864.6 / bench 770.3 = 1.12 (worst at B=1 CIN=0; best 310.2 at B=0 CIN=1) |
| avens_s10s__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 2 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) rise_transition at (5430.5801, 18.9737): Liberty 1571 / bench 1180 = 1.33 (worst at A=1 CIN=0; best 869.6 at A=0 CIN=1) |
| avens_s10s__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 3 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (7680.0, 30.0): Liberty 1810 / bench 1396 = 1.3 (worst at B=0 CIN=1; best 1387 at B=1 CIN=0) |
| avens_s10s__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 4 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (7680.0, 30.0): Liberty 1851 / bench 1452 = 1.27 (worst at B=1 CIN=0; best 1395 at B=0 CIN=1) |
| avens_s10s__ss_025C_0v50.lib | schmitt_inv | internal_power | 1 / 6 | A -> Y fall: internal energy at (84.8528,): Liberty 0.6078 / bench 0.5014 = 1.21 (mean of 1 input edges (-: 0.501); Liberty: the sum of the switching outputs' rise/fall_power; error 0.106 against 0.501 (the larger of the internal and the switching energy)) |
| avens_s10s__tt_025C_0v50.lib | fa_mirror28 | internal_power | 1 / 36 | A -> SUM rise: internal energy at (14.1421,): Liberty 0.2966 / bench 0.2111 = 1.4 (mean of 2 input edges (B=0 CIN=0: 0.226, B=1 CIN=1: 0.197); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0854 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s10s__tt_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (14.1421, 3.1623): Liberty 256.6 / bench 340.5 = 0.754 (worst at B=0 CIN=1; best 193.4 at B=1 CIN=0) |
| avens_s10s__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 3 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 707.6 / bench 570.5 = 1.24 (worst at A=0 B=1; alike in all 2 states) |
| avens_s10s__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 4 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (905.0967, 18.9737): Liberty 303.7 / bench 209.2 = 1.45 (worst at B=0 CIN=1; best 197 at B=1 CIN=0) |
| avens_s10s__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 4 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (905.0967, 18.9737): Liberty 316.7 / bench 210.9 = 1.5 (worst at B=1 CIN=0; best 208.3 at B=0 CIN=1) |
| avens_s12__ff_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (14.1421, 3.1623): Liberty 93.71 / bench 126.1 = 0.743 (worst at B=0 CIN=1; best 71.56 at B=1 CIN=0) |
| avens_s12__ff_025C_0v50.lib | fa_tg20 | rise/fall_transition | 4 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) fall_transition at (14.1421, 3.1623): Liberty 14.24 / bench 11.87 = 1.2 (worst at A=1 B=1; best 11.85 at A=0 B=0) |
| avens_s12__ff_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 7 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 256.6 / bench 137.8 = 1.86 (worst at A=1 CIN=0; best 119.3 at A=0 CIN=1) |
| avens_s12__ff_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 7 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 258.8 / bench 148.3 = 1.75 (worst at A=1 CIN=0; best 119.2 at A=0 CIN=1) |
| avens_s12__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3947 / bench 3282 = 1.2 (worst at A=1 B=0; best 3278 at A=0 B=1) |
| avens_s12__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 4002 / bench 3364 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s12__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3994 / bench 3352 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s12__ss_025C_0v50.lib | tinv | cell_rise/cell_fall | 1 / 18 | EN->Z disable cell_fall at (5430.5801,): Liberty 571.9 / bench 643.3 = 0.889 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (14.1421, 3.1623): Liberty 409.9 / bench 456 = 0.899 (worst at B=0 CIN=1; best 290.8 at B=1 CIN=0) |
| avens_s12__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 553.9 = 1.32 (worst at A=0 B=1; best 553.2 at A=1 B=0) |
| avens_s12__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 399.9 / bench 321.2 = 1.25 (worst at B=1 CIN=0; best 272.5 at B=0 CIN=1) |
| avens_s12__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 3 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 419 / bench 347.6 = 1.21 (worst at B=1 CIN=0; best 271.6 at B=0 CIN=1) |
| avens_s12__tt_100C_0v50.lib | aoi21_1 | cell_rise/cell_fall | 3 / 18 | B1->Y cell_rise at (905.0967, 18.9737): Liberty 43.23 / bench 57.34 = 0.754 (worst at A1=1 A2=0; best 47.68 at A1=0 A2=0) |
| avens_s12__tt_100C_0v50.lib | buf_1 | rise/fall_transition | 1 / 6 | A->X fall_transition at (905.0967, 18.9737): Liberty 66.42 / bench 58.15 = 1.14 (worst at -) |
| avens_s12__tt_100C_0v50.lib | clkbuf_1 | rise/fall_transition | 1 / 6 | A->X fall_transition at (905.0967, 18.9737): Liberty 66.42 / bench 58.15 = 1.14 (worst at -) |
| avens_s12__tt_100C_0v50.lib | dfxtp_1 | min_period | 1 / 1 | CLK min_period: Liberty 101.5 / bench n/a (works from 91.35, fails at none (toggle flip-flop)) |
| avens_s12__tt_100C_0v50.lib | dlxtp_1 | cell_rise/cell_fall | 2 / 12 | D->Q cell_fall at (905.0967, 18.9737): Liberty 1.132 / bench 3.281 = 0.345 (transparent) |
| avens_s12__tt_100C_0v50.lib | dlxtp_1 | rise/fall_transition | 1 / 12 | D->Q fall_transition at (905.0967, 18.9737): Liberty 74.7 / bench 66.95 = 1.12 (transparent) |
| avens_s12__tt_100C_0v50.lib | dlxtp_1 | setup/hold | 2 / 16 | D setup fall_constraint at (1280.0, 5.0): Liberty 2840 / bench n/a (fails at every offset up to 3124 (step 284)) |
| avens_s12__tt_100C_0v50.lib | fa_mirror28 | cell_rise/cell_fall | 10 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) cell_fall at (905.0967, 18.9737): Liberty -3.552 / bench 3.534 = -1.01 (worst at A=1 B=1; best -22.27 at A=0 B=0) |
| avens_s12__tt_100C_0v50.lib | fa_mirror28 | rise/fall_transition | 6 / 54 | CIN->SUM negative_unate when (!A&B)/(!B&A) rise_transition at (1280.0, 30.0): Liberty 52.5 / bench 27.51 = 1.91 (worst at A=1 B=0; best 26.87 at A=0 B=1) |
| avens_s12__tt_100C_0v50.lib | fa_ptl8r | cell_rise/cell_fall | 1 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) cell_rise at (905.0967, 18.9737): Liberty -114.1 / bench -102.9 = 1.11 (worst at A=1 CIN=0; best -123.4 at A=0 CIN=1) |
| avens_s12__tt_100C_0v50.lib | fa_ptl8r | rise/fall_transition | 3 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) rise_transition at (905.0967, 18.9737): Liberty 41.09 / bench 36.25 = 1.13 (worst at A=1 CIN=0; best 31.8 at A=0 CIN=1) |
| avens_s12__tt_100C_0v50.lib | fa_ptl8r | pin capacitance | 6 / 9 | B fall_capacitance: Liberty 582.4 / bench 31.28 = 18.6 (largest over the states) |
| avens_s12__tt_100C_0v50.lib | fa_tg20 | rise/fall_transition | 2 / 54 | A->COUT rise_transition at (14.1421, 3.1623): Liberty 37.17 / bench 56.17 = 0.662 (worst at B=0 CIN=1; best 15.59 at B=1 CIN=0) |
| avens_s12__tt_100C_0v50.lib | fa_tg20 | pin capacitance | 1 / 9 | CIN fall_capacitance: Liberty 14.64 / bench 11.84 = 1.24 (largest over the states) |
| avens_s12__tt_100C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | B->COUT rise_transition at (905.0967, 18.9737): Liberty 84.45 / bench 64.6 = 1.31 (worst at A=1 CIN=0; best 51.56 at A=0 CIN=1) |
| avens_s12__tt_100C_0v50.lib | fa_tgh21 | pin capacitance | 1 / 9 | CIN fall_capacitance: Liberty 13.93 / bench 11.29 = 1.23 (largest over the states) |
| avens_s12__tt_100C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->COUT fall_transition at (905.0967, 18.9737): Liberty 69.38 / bench 61.33 = 1.13 (worst at A=0 B=1; alike in all 2 states) |
| avens_s12__tt_100C_0v50.lib | fa_tgh25 | pin capacitance | 1 / 9 | CIN fall_capacitance: Liberty 11.77 / bench 9.789 = 1.2 (largest over the states) |
| avens_s12__tt_100C_0v50.lib | ha | cell_rise/cell_fall | 3 / 36 | A->SUM positive_unate when !B cell_fall at (905.0967, 18.9737): Liberty -20.34 / bench -15.78 = 1.29 (worst at B=0) |
| avens_s12__tt_100C_0v50.lib | ha | rise/fall_transition | 2 / 36 | B->SUM positive_unate when !A fall_transition at (905.0967, 18.9737): Liberty 66.29 / bench 59.01 = 1.12 (worst at A=0) |
| avens_s12__tt_100C_0v50.lib | inv_1 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (905.0967, 18.9737): Liberty -3.081 / bench 10.84 = -0.284 (worst at -) |
| avens_s12__tt_100C_0v50.lib | inv_2 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (905.0967, 18.9737): Liberty -87.86 / bench -79.47 = 1.11 (worst at -) |
| avens_s12__tt_100C_0v50.lib | maj3 | cell_rise/cell_fall | 3 / 18 | B->X cell_fall at (905.0967, 18.9737): Liberty -10.46 / bench -4.052 = 2.58 (worst at A=1 C=0; best -34.36 at A=0 C=1) |
| avens_s12__tt_100C_0v50.lib | maj3 | rise/fall_transition | 1 / 18 | C->X fall_transition at (905.0967, 18.9737): Liberty 67.46 / bench 60.4 = 1.12 (worst at A=1 B=0; best 58.03 at A=0 B=1) |
| avens_s12__tt_100C_0v50.lib | mux2_1 | cell_rise/cell_fall | 3 / 24 | A1->X cell_fall at (905.0967, 18.9737): Liberty -22.92 / bench -17.66 = 1.3 (worst at A0=1 S=1; best -29.14 at A0=0 S=1) |
| avens_s12__tt_100C_0v50.lib | mux2_1 | rise/fall_transition | 4 / 24 | S->X negative_unate when !A1&A0 rise_transition at (905.0967, 18.9737): Liberty 36.65 / bench 18.9 = 1.94 (worst at A0=1 A1=0) |
| avens_s12__tt_100C_0v50.lib | nand2_1 | cell_rise/cell_fall | 2 / 12 | B->Y cell_rise at (905.0967, 18.9737): Liberty 13.58 / bench 28.22 = 0.481 (worst at A=1) |
| avens_s12__tt_100C_0v50.lib | nand2_2 | cell_rise/cell_fall | 2 / 12 | A->Y cell_rise at (905.0967, 18.9737): Liberty -62.55 / bench -54.56 = 1.15 (worst at B=1) |
| avens_s12__tt_100C_0v50.lib | nor2_1 | cell_rise/cell_fall | 2 / 12 | B->Y cell_rise at (905.0967, 18.9737): Liberty 35.79 / bench 50.21 = 0.713 (worst at A=0) |
| avens_s12__tt_100C_0v50.lib | oai21_1 | cell_rise/cell_fall | 3 / 18 | B1->Y cell_rise at (905.0967, 18.9737): Liberty 22.16 / bench 36.87 = 0.601 (worst at A1=1 A2=1; best 28.86 at A1=1 A2=0) |
| avens_s12__tt_100C_0v50.lib | schmitt_buf | rise/fall_transition | 1 / 6 | A->X rise_transition at (1280.0, 30.0): Liberty 50.7 / bench 41.39 = 1.22 (worst at -) |
| avens_s12__tt_100C_0v50.lib | schmitt_buf_hl | rise/fall_transition | 1 / 6 | A->X rise_transition at (905.0967, 18.9737): Liberty 43.28 / bench 38.79 = 1.12 (worst at -) |
| avens_s12__tt_100C_0v50.lib | xnor2 | cell_rise/cell_fall | 2 / 24 | A->Y negative_unate when !B cell_rise at (905.0967, 18.9737): Liberty 35.92 / bench 50.64 = 0.709 (worst at B=0) |
| avens_s12__tt_100C_0v50.lib | xor2 | cell_rise/cell_fall | 3 / 24 | A->X positive_unate when !B cell_fall at (905.0967, 18.9737): Liberty -21.16 / bench -16.57 = 1.28 (worst at B=0) |
| avens_s12__tt_100C_0v50.lib | xor2 | rise/fall_transition | 2 / 24 | B->X positive_unate when !A fall_transition at (905.0967, 18.9737): Liberty 65.94 / bench 58.91 = 1.12 (worst at A=0) |
| avens_s12__tt_100C_0v50.lib | xor_3t | cell_rise/cell_fall | 4 / 24 | B->X positive_unate when !A cell_fall at (905.0967, 18.9737): Liberty 44.67 / bench 25.26 = 1.77 (worst at A=0) |
| avens_s12__tt_100C_0v50.lib | xor_3t | rise/fall_transition | 4 / 24 | B->X positive_unate when !A rise_transition at (640.0, 30.0): Liberty 460.2 / bench 315.3 = 1.46 (worst at A=0) |
| avens_s12__tt_100C_0v50.lib | xor_3t | pin capacitance | 4 / 6 | B fall_capacitance: Liberty 350.7 / bench 20.28 = 17.3 (largest over the states) |
| avens_s12__tt_n40C_0v50.lib | dfxtp_1 | setup/hold | 1 / 16 | D setup fall_constraint at (76800.0, 76800.0): Liberty 85.96 / bench n/a (passes at every offset down to 77.36 (step 8.6)) |
| avens_s12__tt_n40C_0v50.lib | dfxtp_1 | leakage_power | 7 / 11 | leakage states held (the stored value did not hold: CLK=0 D=0 IQ=0 IQ_N=1 (Q at 0.4999999 V); CLK=0 D=1 IQ=0 IQ_N=1 (Q at 0.4999999 V)) |
| avens_s12__tt_n40C_0v50.lib | dlxtp_1 | rise/fall_transition | 1 / 12 | GATE->Q fall_transition at (54305.8008, 18.9737): Liberty 2321 / bench 2080 = 1.12 |
| avens_s12__tt_n40C_0v50.lib | dlxtp_1 | leakage_power | 2 / 8 | leakage_power when !D&!GATE&!IQ at D=0 GATE=0 IQ=0 IQ_N=1: Liberty 0.005127 / bench 0.008878 = 0.577 (still moving by more than 1% at the end) |
| avens_s12__tt_n40C_0v50.lib | fa_tg20 | rise/fall_transition | 11 / 54 | A->SUM positive_unate when (!B&!CIN)/(B&CIN) fall_transition at (848.5281, 3.1623): Liberty 2393 / bench 1738 = 1.38 (worst at B=0 CIN=0; best 1328 at B=1 CIN=1) |
| avens_s12__tt_n40C_0v50.lib | fa_tgh21 | rise/fall_transition | 15 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.113e+04 / bench 3948 = 2.82 (worst at B=0 CIN=1; best 3510 at B=1 CIN=0) |
| avens_s12__tt_n40C_0v50.lib | fa_tgh25 | leakage_power | 9 / 9 | leakage_power when !A&!B&!CIN: Liberty 0.009619 / bench 0.007207 = 1.33 |
| avens_s12__tt_n40C_0v50.lib | fa_tgh25 | rise/fall_transition | 14 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.175e+04 / bench 4008 = 2.93 (worst at B=1 CIN=0; best 3918 at B=0 CIN=1) |
| avens_s12__tt_n40C_0v50.lib | ha | leakage_power | 5 / 5 | leakage_power when !A&!B: Liberty 0.00786 / bench 0.005781 = 1.36 |
| avens_s12__tt_n40C_0v50.lib | inv_8 | leakage_power | 1 / 3 | leakage_power when !A: Liberty 0.00504 / bench 0.003219 = 1.57 |
| avens_s12__tt_n40C_0v50.lib | mux2_1 | rise/fall_transition | 1 / 24 | S->X negative_unate when !A1&A0 fall_transition at (54305.8008, 18.9737): Liberty 2277 / bench 1954 = 1.17 (worst at A0=1 A1=0) |
| avens_s12__tt_n40C_0v50.lib | nand2_2 | leakage_power | 2 / 5 | leakage_power when !A&!B: Liberty 0.0007755 / bench 0.001138 = 0.681 |
| avens_s12__tt_n40C_0v50.lib | oai21_1 | leakage_power | 3 / 9 | leakage_power when A1&!A2&!B1: Liberty 0.0006387 / bench 0.0008467 = 0.754 |
| avens_s12__tt_n40C_0v50.lib | schmitt_buf_lh | rise/fall_transition | 1 / 6 | A->X fall_transition at (54305.8008, 18.9737): Liberty 2122 / bench 1875 = 1.13 (worst at -) |
| avens_s12__tt_n40C_0v50.lib | tinv | cell_rise/cell_fall | 1 / 18 | EN->Z disable cell_rise at (848.5281,): Liberty 124.1 / bench -136.7 = -0.908 (worst at A=1; the driver's current into Z held at VDD / 2 down to 10%) |
| avens_s12__tt_n40C_0v50.lib | xnor2 | leakage_power | 3 / 5 | leakage_power when !A&!B: Liberty 0.001835 / bench 0.0008363 = 2.19 |
| avens_s12n__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3948 / bench 3283 = 1.2 (worst at A=1 B=0; best 3279 at A=0 B=1) |
| avens_s12n__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 4002 / bench 3364 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s12n__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3997 / bench 3358 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s12n__tt_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (14.1421, 3.1623): Liberty 429.9 / bench 481.1 = 0.893 (worst at B=0 CIN=1; best 305.7 at B=1 CIN=0) |
| avens_s12n__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.6 / bench 553.8 = 1.32 (worst at A=0 B=1; best 552.9 at A=1 B=0) |
| avens_s12n__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 3 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 406.6 / bench 331.7 = 1.23 (worst at B=1 CIN=0; best 272.9 at B=0 CIN=1) |
| avens_s12n__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 4 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 12.0): Liberty 398.5 / bench 330.8 = 1.2 (worst at A=1 CIN=0; best 271.6 at A=0 CIN=1) |
| avens_s12s__ss_025C_0v50.lib | aoi21_1 | internal_power | 2 / 18 | A2 -> Y fall: internal energy at (84.8528,): Liberty 0.4154 / bench 0.2995 = 1.39 (mean of 1 input edges (A1=1 B1=0: 0.299); Liberty: the sum of the switching outputs' rise/fall_power; error 0.116 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12s__ss_025C_0v50.lib | fa_mirror28 | internal_power | 2 / 36 | A -> SUM rise: internal energy at (84.8528,): Liberty 0.419 / bench 0.2702 = 1.55 (mean of 2 input edges (B=0 CIN=0: 0.293, B=1 CIN=1: 0.248); Liberty: the sum of the switching outputs' rise/fall_power; error 0.149 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12s__ss_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (84.8528, 3.1623): Liberty 899.9 / bench 802.8 = 1.12 (worst at B=1 CIN=0; best 300 at B=0 CIN=1) |
| avens_s12s__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 2 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) rise_transition at (5430.5801, 18.9737): Liberty 1543 / bench 1188 = 1.3 (worst at A=1 CIN=0; best 858 at A=0 CIN=1) |
| avens_s12s__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 4 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (5430.5801, 18.9737): Liberty 1291 / bench 1007 = 1.28 (worst at A=1 CIN=0; best 926.5 at A=0 CIN=1) |
| avens_s12s__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 4 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (7680.0, 30.0): Liberty 1878 / bench 1478 = 1.27 (worst at B=1 CIN=0; best 1403 at B=0 CIN=1) |
| avens_s12s__ss_025C_0v50.lib | schmitt_inv | internal_power | 1 / 6 | A -> Y fall: internal energy at (84.8528,): Liberty 0.7821 / bench 0.6365 = 1.23 (mean of 1 input edges (-: 0.637); Liberty: the sum of the switching outputs' rise/fall_power; error 0.146 against 0.637 (the larger of the internal and the switching energy)) |
| avens_s12s__ss_025C_0v50.lib | tinv | cell_rise/cell_fall | 1 / 18 | EN->Z disable cell_fall at (5430.5801,): Liberty 556.9 / bench 627 = 0.888 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) |
| avens_s12s__tt_025C_0v50.lib | aoi21_1 | internal_power | 2 / 18 | A2 -> Y fall: internal energy at (14.1421,): Liberty 0.3708 / bench 0.2785 = 1.33 (mean of 1 input edges (A1=1 B1=0: 0.278); Liberty: the sum of the switching outputs' rise/fall_power; error 0.0924 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12s__tt_025C_0v50.lib | fa_mirror28 | internal_power | 1 / 36 | A -> SUM rise: internal energy at (14.1421,): Liberty 0.3449 / bench 0.2353 = 1.47 (mean of 2 input edges (B=0 CIN=0: 0.257, B=1 CIN=1: 0.214); Liberty: the sum of the switching outputs' rise/fall_power; error 0.11 against 0.395 (the larger of the internal and the switching energy)) |
| avens_s12s__tt_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (14.1421, 3.1623): Liberty 267.8 / bench 201.3 = 1.33 (worst at B=1 CIN=0; best 170.3 at B=0 CIN=1) |
| avens_s12s__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 3 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 707.6 / bench 569.9 = 1.24 (worst at A=0 B=1; alike in all 2 states) |
| avens_s12s__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 4 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (905.0967, 18.9737): Liberty 309.6 / bench 210.6 = 1.47 (worst at B=0 CIN=1; best 201.8 at B=1 CIN=0) |
| avens_s12s__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 5 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (905.0967, 18.9737): Liberty 317.9 / bench 216.2 = 1.47 (worst at B=1 CIN=0; best 210.1 at B=0 CIN=1) |
| avens_s8__ff_025C_0v50.lib | fa_tg20 | cell_rise/cell_fall | 1 / 54 | A->COUT cell_rise at (14.1421, 3.1623): Liberty 90.37 / bench 122.9 = 0.735 (worst at B=0 CIN=1; best 69.36 at B=1 CIN=0) |
| avens_s8__ff_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) fall_transition at (14.1421, 3.1623): Liberty 13.86 / bench 11.29 = 1.23 (worst at A=1 B=1; best 11.27 at A=0 B=0) |
| avens_s8__ff_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 7 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 242.4 / bench 134.4 = 1.8 (worst at A=1 CIN=0; best 118.7 at A=0 CIN=1) |
| avens_s8__ff_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 9 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (1280.0, 30.0): Liberty 262.9 / bench 149.5 = 1.76 (worst at A=1 CIN=0; best 118.2 at A=0 CIN=1) |
| avens_s8__ff_025C_0v50.lib | fa_tgh25 | pin capacitance | 1 / 9 | CIN fall_capacitance: Liberty 10.09 / bench 8.4 = 1.2 (largest over the states) |
| avens_s8__ss_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3946 / bench 3285 = 1.2 (worst at A=1 B=0; best 3281 at A=0 B=1) |
| avens_s8__ss_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 3 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3999 / bench 3360 = 1.19 (worst at A=1 B=1; alike in all 2 states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 1 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 3988 / bench 3337 = 1.2 (worst at A=1 B=1; alike in all 2 states) |
| avens_s8__ss_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN fall_capacitance: Liberty 10.18 / bench 8.371 = 1.22 (largest over the states) |
| avens_s8__ss_025C_0v50.lib | tinv | cell_rise/cell_fall | 1 / 18 | EN->Z disable cell_fall at (5430.5801,): Liberty 550.3 / bench 622.1 = 0.885 (worst at A=0; the driver's current into Z held at VDD / 2 down to 10%) |
| avens_s8__tt_025C_0v50.lib | fa_tg20 | rise/fall_transition | 5 / 54 | CIN->COUT fall_transition at (640.0, 30.0): Liberty 728.5 / bench 554.5 = 1.31 (worst at A=0 B=1; best 553.6 at A=1 B=0) |
| avens_s8__tt_025C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 394 / bench 313.4 = 1.26 (worst at B=1 CIN=0; best 270.2 at B=0 CIN=1) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | rise/fall_transition | 3 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (1280.0, 12.0): Liberty 423.3 / bench 350.9 = 1.21 (worst at B=1 CIN=0; best 266.3 at B=0 CIN=1) |
| avens_s8__tt_025C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN fall_capacitance: Liberty 10.11 / bench 8.38 = 1.21 (largest over the states) |
| avens_s8__tt_100C_0v50.lib | aoi21_1 | cell_rise/cell_fall | 3 / 18 | B1->Y cell_rise at (905.0967, 18.9737): Liberty 41.87 / bench 56.05 = 0.747 (worst at A1=1 A2=0; best 46.42 at A1=0 A2=0) |
| avens_s8__tt_100C_0v50.lib | buf_1 | rise/fall_transition | 1 / 6 | A->X fall_transition at (905.0967, 18.9737): Liberty 65.88 / bench 58.04 = 1.14 (worst at -) |
| avens_s8__tt_100C_0v50.lib | clkbuf_1 | rise/fall_transition | 1 / 6 | A->X fall_transition at (905.0967, 18.9737): Liberty 65.88 / bench 58.04 = 1.14 (worst at -) |
| avens_s8__tt_100C_0v50.lib | dfxtp_1 | min_period | 1 / 1 | CLK min_period: Liberty 101.5 / bench n/a (works from 91.35, fails at none (toggle flip-flop)) |
| avens_s8__tt_100C_0v50.lib | dlxtp_1 | cell_rise/cell_fall | 2 / 12 | D->Q cell_fall at (905.0967, 18.9737): Liberty -1.84 / bench 0.8554 = -2.15 (transparent) |
| avens_s8__tt_100C_0v50.lib | dlxtp_1 | rise/fall_transition | 1 / 12 | D->Q fall_transition at (905.0967, 18.9737): Liberty 73.98 / bench 66.27 = 1.12 (transparent) |
| avens_s8__tt_100C_0v50.lib | dlxtp_1 | setup/hold | 2 / 16 | D setup fall_constraint at (1280.0, 5.0): Liberty 2831 / bench n/a (fails at every offset up to 3114 (step 283)) |
| avens_s8__tt_100C_0v50.lib | fa_mirror28 | cell_rise/cell_fall | 9 / 54 | CIN->SUM positive_unate when (!A&!B)/(A&B) cell_fall at (905.0967, 18.9737): Liberty -5.679 / bench 1.529 = -3.71 (worst at A=1 B=1; best -22.07 at A=0 B=0) |
| avens_s8__tt_100C_0v50.lib | fa_mirror28 | rise/fall_transition | 6 / 54 | CIN->SUM negative_unate when (!A&B)/(!B&A) rise_transition at (1280.0, 30.0): Liberty 49.65 / bench 27.42 = 1.81 (worst at A=1 B=0; best 26.76 at A=0 B=1) |
| avens_s8__tt_100C_0v50.lib | fa_ptl8r | cell_rise/cell_fall | 1 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) cell_rise at (905.0967, 18.9737): Liberty -121.2 / bench -109.9 = 1.1 (worst at A=1 CIN=0; best -126.9 at A=0 CIN=1) |
| avens_s8__tt_100C_0v50.lib | fa_ptl8r | rise/fall_transition | 4 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) rise_transition at (905.0967, 18.9737): Liberty 41.18 / bench 35.65 = 1.16 (worst at A=1 CIN=0; best 31.61 at A=0 CIN=1) |
| avens_s8__tt_100C_0v50.lib | fa_ptl8r | pin capacitance | 6 / 9 | B fall_capacitance: Liberty 580.6 / bench 29.64 = 19.6 (largest over the states) |
| avens_s8__tt_100C_0v50.lib | fa_tg20 | rise/fall_transition | 2 / 54 | A->COUT rise_transition at (14.1421, 3.1623): Liberty 36.52 / bench 55.1 = 0.663 (worst at B=0 CIN=1; best 14.96 at B=1 CIN=0) |
| avens_s8__tt_100C_0v50.lib | fa_tg20 | pin capacitance | 1 / 9 | CIN fall_capacitance: Liberty 14.03 / bench 11.22 = 1.25 (largest over the states) |
| avens_s8__tt_100C_0v50.lib | fa_tgh21 | rise/fall_transition | 2 / 54 | B->COUT rise_transition at (905.0967, 18.9737): Liberty 83.99 / bench 64.11 = 1.31 (worst at A=1 CIN=0; best 51.02 at A=0 CIN=1) |
| avens_s8__tt_100C_0v50.lib | fa_tgh21 | pin capacitance | 1 / 9 | CIN fall_capacitance: Liberty 13.4 / bench 10.76 = 1.25 (largest over the states) |
| avens_s8__tt_100C_0v50.lib | fa_tgh25 | rise/fall_transition | 2 / 54 | CIN->COUT fall_transition at (905.0967, 18.9737): Liberty 69.22 / bench 61.08 = 1.13 (worst at A=0 B=1; alike in all 2 states) |
| avens_s8__tt_100C_0v50.lib | fa_tgh25 | pin capacitance | 1 / 9 | CIN fall_capacitance: Liberty 11.07 / bench 8.819 = 1.26 (largest over the states) |
| avens_s8__tt_100C_0v50.lib | ha | cell_rise/cell_fall | 3 / 36 | A->SUM negative_unate when B cell_rise at (905.0967, 18.9737): Liberty 71.41 / bench 88.08 = 0.811 (worst at B=1) |
| avens_s8__tt_100C_0v50.lib | ha | rise/fall_transition | 3 / 36 | A->SUM positive_unate when !B fall_transition at (905.0967, 18.9737): Liberty 66.29 / bench 58.7 = 1.13 (worst at B=0) |
| avens_s8__tt_100C_0v50.lib | inv_1 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (905.0967, 18.9737): Liberty -4.639 / bench 9.343 = -0.497 (worst at -) |
| avens_s8__tt_100C_0v50.lib | inv_2 | cell_rise/cell_fall | 1 / 6 | A->Y cell_rise at (905.0967, 18.9737): Liberty -89.42 / bench -81.02 = 1.1 (worst at -) |
| avens_s8__tt_100C_0v50.lib | maj3 | cell_rise/cell_fall | 3 / 18 | B->X cell_fall at (905.0967, 18.9737): Liberty -11.38 / bench -4.964 = 2.29 (worst at A=1 C=0; best -35.17 at A=0 C=1) |
| avens_s8__tt_100C_0v50.lib | maj3 | rise/fall_transition | 1 / 18 | C->X fall_transition at (905.0967, 18.9737): Liberty 67.27 / bench 60.17 = 1.12 (worst at A=1 B=0; best 57.78 at A=0 B=1) |
| avens_s8__tt_100C_0v50.lib | mux2_1 | cell_rise/cell_fall | 3 / 24 | A1->X cell_fall at (905.0967, 18.9737): Liberty -22.05 / bench -16.81 = 1.31 (worst at A0=1 S=1; best -28.31 at A0=0 S=1) |
| avens_s8__tt_100C_0v50.lib | mux2_1 | rise/fall_transition | 4 / 24 | S->X negative_unate when !A1&A0 rise_transition at (905.0967, 18.9737): Liberty 36.99 / bench 18.98 = 1.95 (worst at A0=1 A1=0) |
| avens_s8__tt_100C_0v50.lib | nand2_1 | cell_rise/cell_fall | 2 / 12 | B->Y cell_rise at (905.0967, 18.9737): Liberty 11.85 / bench 26.57 = 0.446 (worst at A=1) |
| avens_s8__tt_100C_0v50.lib | nand2_2 | cell_rise/cell_fall | 2 / 12 | A->Y cell_rise at (905.0967, 18.9737): Liberty -64.58 / bench -56.51 = 1.14 (worst at B=1) |
| avens_s8__tt_100C_0v50.lib | nor2_1 | cell_rise/cell_fall | 2 / 12 | B->Y cell_rise at (905.0967, 18.9737): Liberty 33.9 / bench 48.42 = 0.7 (worst at A=0) |
| avens_s8__tt_100C_0v50.lib | oai21_1 | cell_rise/cell_fall | 3 / 18 | B1->Y cell_rise at (905.0967, 18.9737): Liberty 20.68 / bench 35.4 = 0.584 (worst at A1=1 A2=1; best 27.41 at A1=1 A2=0) |
| avens_s8__tt_100C_0v50.lib | schmitt_buf | rise/fall_transition | 1 / 6 | A->X rise_transition at (1280.0, 30.0): Liberty 50.5 / bench 40.62 = 1.24 (worst at -) |
| avens_s8__tt_100C_0v50.lib | schmitt_buf_hl | rise/fall_transition | 2 / 6 | A->X rise_transition at (905.0967, 18.9737): Liberty 43.21 / bench 38.31 = 1.13 (worst at -) |
| avens_s8__tt_100C_0v50.lib | xnor2 | cell_rise/cell_fall | 2 / 24 | A->Y negative_unate when !B cell_rise at (905.0967, 18.9737): Liberty 34.43 / bench 49.21 = 0.7 (worst at B=0) |
| avens_s8__tt_100C_0v50.lib | xor2 | cell_rise/cell_fall | 3 / 24 | A->X negative_unate when B cell_rise at (905.0967, 18.9737): Liberty 69.38 / bench 85.96 = 0.807 (worst at B=1) |
| avens_s8__tt_100C_0v50.lib | xor2 | rise/fall_transition | 2 / 24 | B->X positive_unate when !A fall_transition at (905.0967, 18.9737): Liberty 65.35 / bench 58.45 = 1.12 (worst at A=0) |
| avens_s8__tt_100C_0v50.lib | xor_3t | cell_rise/cell_fall | 4 / 24 | B->X positive_unate when !A cell_fall at (905.0967, 18.9737): Liberty 45.13 / bench 25.68 = 1.76 (worst at A=0) |
| avens_s8__tt_100C_0v50.lib | xor_3t | rise/fall_transition | 4 / 24 | B->X positive_unate when !A rise_transition at (640.0, 30.0): Liberty 458 / bench 315.2 = 1.45 (worst at A=0) |
| avens_s8__tt_100C_0v50.lib | xor_3t | pin capacitance | 4 / 6 | B fall_capacitance: Liberty 349.8 / bench 19.28 = 18.1 (largest over the states) |
| avens_s8__tt_n40C_0v50.lib | dfxtp_1 | leakage_power | 3 / 11 | leakage states held (the stored value did not hold: CLK=0 D=0 IQ=0 IQ_N=1 (Q at 0.4999999 V); CLK=0 D=1 IQ=0 IQ_N=1 (Q at 0.4999999 V)) |
| avens_s8__tt_n40C_0v50.lib | dlxtp_1 | leakage_power | 2 / 8 | leakage_power when !D&!GATE&!IQ at D=0 GATE=0 IQ=0 IQ_N=1: Liberty 0.005128 / bench 0.008858 = 0.579 (still moving by more than 1% at the end) |
| avens_s8__tt_n40C_0v50.lib | fa_tg20 | rise/fall_transition | 11 / 54 | B->SUM negative_unate when (!A&CIN)/(!CIN&A) fall_transition at (848.5281, 3.1623): Liberty 2191 / bench 1583 = 1.38 (worst at A=1 CIN=0; best 1300 at A=0 CIN=1) |
| avens_s8__tt_n40C_0v50.lib | fa_tgh21 | rise/fall_transition | 15 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.102e+04 / bench 3913 = 2.82 (worst at B=0 CIN=1; best 3408 at B=1 CIN=0) |
| avens_s8__tt_n40C_0v50.lib | fa_tgh25 | leakage_power | 9 / 9 | leakage_power when !A&!B&!CIN: Liberty 0.009631 / bench 0.007207 = 1.34 |
| avens_s8__tt_n40C_0v50.lib | fa_tgh25 | rise/fall_transition | 14 / 54 | A->SUM negative_unate when (!B&CIN)/(!CIN&B) fall_transition at (54305.8008, 18.9737): Liberty 1.198e+04 / bench 4135 = 2.9 (worst at B=1 CIN=0; best 3868 at B=0 CIN=1) |
| avens_s8__tt_n40C_0v50.lib | fa_tgh25 | pin capacitance | 3 / 9 | CIN fall_capacitance: Liberty 10.01 / bench 8.182 = 1.22 (largest over the states) |
| avens_s8__tt_n40C_0v50.lib | ha | leakage_power | 5 / 5 | leakage_power when !A&!B: Liberty 0.007861 / bench 0.005781 = 1.36 |
| avens_s8__tt_n40C_0v50.lib | inv_8 | leakage_power | 1 / 3 | leakage_power when !A: Liberty 0.005054 / bench 0.003219 = 1.57 |
| avens_s8__tt_n40C_0v50.lib | mux2_1 | rise/fall_transition | 2 / 24 | S->X negative_unate when !A1&A0 fall_transition at (54305.8008, 18.9737): Liberty 2263 / bench 1938 = 1.17 (worst at A0=1 A1=0) |
| avens_s8__tt_n40C_0v50.lib | nand2_2 | leakage_power | 2 / 5 | leakage_power when !A&!B: Liberty 0.000774 / bench 0.001138 = 0.68 |
| avens_s8__tt_n40C_0v50.lib | oai21_1 | leakage_power | 3 / 9 | leakage_power when A1&!A2&!B1: Liberty 0.000638 / bench 0.0008465 = 0.754 |
| avens_s8__tt_n40C_0v50.lib | schmitt_buf_lh | rise/fall_transition | 1 / 6 | A->X fall_transition at (54305.8008, 18.9737): Liberty 2065 / bench 1868 = 1.11 (worst at -) |
| avens_s8__tt_n40C_0v50.lib | tinv | cell_rise/cell_fall | 1 / 18 | EN->Z disable cell_rise at (848.5281,): Liberty -165.9 / bench -225.9 = 0.735 (worst at A=1; the driver's current into Z held at VDD / 2 down to 10%) |
| avens_s8__tt_n40C_0v50.lib | xnor2 | leakage_power | 3 / 5 | leakage_power when !A&!B: Liberty 0.001832 / bench 0.0008363 = 2.19 |
