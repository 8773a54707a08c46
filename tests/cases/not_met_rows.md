# What is not met

A not-met list as `python -m avens not-met` writes it, with three rows (tests/test_notmet.py, `make release`).

Rows: 3.

| kind | rows |
|---|---|
| Cells failing their proof (SPEC 4) | 1 |
| Area over the goal (SPEC 4.4) | 2 |

## Cells failing their proof (SPEC 4)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 1 | avens_s8__gdi_f1 | sim tt: Y 0.500/0.142 | levels within 20% of each rail | SPEC 4 | `python -m avens verify gdi_f1 avens_s8` |

## Area over the goal (SPEC 4.4)

| # | what | measured | goal | source | re-measure |
|---|---|---|---|---|---|
| 2 | avens_s8__fa_tg20 | 1.50x fa_1 | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |
| 3 | avens_s8__aoi21_1 | 1.25x a21oi_1 | <= 1.20x the kit twin | SPEC 4.4 | `python -m avens area` |
