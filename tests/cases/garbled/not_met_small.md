# What is not met

Written by `python -m avens not-met` (run by `make` and `make test`; `.ci/run` prints it) from the build
and the committed views and reports; the goals are `avens/requirements.py`, the limits `avens/gates.py`.
One row per figure the spec or an issue asks for that the library does not meet yet; a row goes only when
its figure is met.
`make release` refuses while this list holds a row.

Rows: 3.

| kind | rows |
|---|---|
| Cells failing their proof (SPEC 4) | 0 |
| Pins short of access points (SPEC 4.1) | 0 |
| Cells without timing in a committed Liberty (dont_use, SPEC 6) | 1 |
| Liberty entries the independent bench does not reproduce (SPEC 10, issue 23) | 2 |
| Area over the goal (SPEC 4.4) | 0 |
| Failing stacks (SPEC 7, issue 14) | 0 |
| Cells, corners and views the spec asks for that are not there | 0 |
| Damage classes not implemented (SPEC 5) | 0 |
| Issue goals not reached | 0 |
| Checks CI does not run (SPEC 9, SPEC 10) | 0 |

## Cells without timing in a committed Liberty (dont_use, SPEC 6)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 1 | avens_s8__ff_025C_0v50.lib: tinv | not characterized: its tables miss the cell between grid points: EN->Z cell_rise simulated 2.42 ns, interpolated 4.015 ns (65.9% > 10%, SPEC 6) | timing in the Liberty (not dont_use) | SPEC 6 | `python -m avens char tinv avens_s8 ff` |

## Liberty entries the independent bench does not reproduce (SPEC 10, issue 23)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 2 | avens_s12n__ss_025C_0v50.lib: fa_tg20 rise/fall_transition | 5 of 54 values outside: CIN->COUT rise_transition at (3840.0, 30.0): Liberty 3948 / bench 3283 = 1.2 (worst at A=1 B=0; best 3279 at A=0 B=1) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12n ss fa_tg20` |
| 3 | avens_s12n__ss_025C_0v50.lib: fa_tgh21 rise/fall_transition | 1 of 54 values outside: CIN->SUM positive_unate when (!A&!B)/(A&B) rise_transition at (3840.0, 30.0): Liberty 4002 / bench 3364 = 1.19 (worst at A=1 B=1; alike in all 2 states) | within 10% of the bench | SPEC 10, issue 23 | `python -m avens libcheck avens_s12n ss fa_tgh21` |
