# Avens status

Made by `make` (the main command) from `build/<slice>/<cell>/result.json`. DRC counts are
tapped/array (SPEC 4.1 a and b). Simulation: extracted R+C, 25 C, VDD 0.5 V, 5 fF per output,
Gray-order vectors; levels are worst high/low in V at the end of the vectors; delay is the worst
50%-50% delay, its arc and the vector period. Tie cells: DC with 1 Gohm to the other rail + 5 fF.

Whole run wall time: 34 s on 8 cores. Failing cells: 0.

| slice | cell | verdict | Magic DRC | KLayout DRC | LVS | tt | ss | originality | s |
|---|---|---|---|---|---|---|---|---|---|
| avens_s8 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 47.5 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 278.8 ns Ar->Y @ 2000 ns | ok (12 kit cells) | 21.5 |
| avens_s8 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 27.7 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 164.0 ns Ar->Y @ 2000 ns | ok (14 kit cells) | 21.5 |
| avens_s8 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 19.1 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 115.0 ns Ar->Y @ 2000 ns | ok (26 kit cells) | 21.5 |
| avens_s8 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 87.4 ns Af->X @ 200 ns | ok X 0.500/0.000; 383.4 ns Af->X @ 2000 ns | ok (26 kit cells) | 21.4 |
| avens_s8 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (21 kit cells) | 21.3 |
| avens_s8 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (21 kit cells) | 21.1 |
| avens_s8 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 11.8 |
| avens_s8 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 11.2 |
| avens_s8 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (1 kit cells) | 11.9 |
| avens_s8 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (14 kit cells) | 11.8 |
| avens_s8 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (41 kit cells) | 10.5 |
