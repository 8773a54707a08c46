# Avens status

Made by `make` (the main command) from `build/<slice>/<cell>/result.json`. DRC counts are
tapped/array (SPEC 4.1 a and b). Simulation: extracted R+C, 25 C, VDD 0.5 V, 5 fF per output,
Gray-order vectors; levels are worst high/low in V at the end of the vectors; delay is the worst
50%-50% delay, its arc and the vector period. Tie cells: DC with 1 Gohm to the other rail + 5 fF.

Whole run wall time: 4821 s on 8 cores. Failing cells: 15.

| slice | cell | verdict | Magic DRC | KLayout DRC | LVS | tt | ss | originality | s |
|---|---|---|---|---|---|---|---|---|---|
| avens_s8 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 47.1 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 276.6 ns Ar->Y @ 2000 ns | ok (12 kit cells) | 16.4 |
| avens_s8 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 27.0 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 159.8 ns Ar->Y @ 2000 ns | ok (12 kit cells) | 16.4 |
| avens_s8 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 18.6 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 112.2 ns Ar->Y @ 2000 ns | ok (21 kit cells) | 16.0 |
| avens_s8 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 89.5 ns Af->X @ 200 ns | ok X 0.500/0.000; 390.6 ns Af->X @ 2000 ns | ok (12 kit cells) | 16.2 |
| avens_s8 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (12 kit cells) | 16.9 |
| avens_s8 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (12 kit cells) | 16.9 |
| avens_s8 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 161.2 ns Af->X @ 2000 ns | ok X 0.500/0.000; 934.0 ns Ar->X @ 20000 ns | ok (46 kit cells) | 17.0 |
| avens_s8 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 165.5 ns Bf->Y @ 2000 ns | ok Y 0.500/0.000; 1014.1 ns Br->Y @ 20000 ns | ok (46 kit cells) | 15.8 |
| avens_s8 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 163.6 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 956.8 ns Ar->SUM @ 20000 ns | ok (12 kit cells) | 17.0 |
| avens_s8 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 190.3 ns Cf->X @ 2000 ns | ok X 0.500/0.000; 1048.1 ns Ar->X @ 20000 ns | ok (41 kit cells) | 17.1 |
| avens_s8 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 486.9 ns Af->Z @ 20000 ns | ok Z 0.496/0.009; 4980.7 ns Af->Z @ 200000 ns | ok (26 kit cells) | 15.7 |
| avens_s8 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 377.0 ns CINf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1889.5 ns Ar->SUM @ 20000 ns | ok (10 kit cells) | 19.2 |
| avens_s8 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 203.2 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1144.0 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (26 kit cells) | 26.0 |
| avens_s8 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 235.3 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1124.9 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (46 kit cells) | 26.6 |
| avens_s8 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.107; 431.3 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 4 00: X=0.107 V, model 0 | ok X 0.490/0.092; 1808.3 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (21 kit cells) | 25.2 |
| avens_s8 | gdi_f1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 123.0 ns Pr->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.002; 1061.7 ns Gr->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (12 kit cells) | 33.7 |
| avens_s8 | gdi_f2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 122.1 ns Nf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.000; 1083.2 ns Nf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (12 kit cells) | 26.2 |
| avens_s8 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.356/0.167, COUT 0.249/0.005; 2639.1 ns Af->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.251/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.356 V, model 1; vector 2 011: COUT=0.249 V, model 1 | **FAIL** SUM 0.476/0.143, COUT 0.271/0.007; 100221.0 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.271 V, model 1; vector 8 000: SUM=0.143 V, model 0 | ok (21 kit cells) | 31.7 |
| avens_s8 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.360/0.168, COUT 0.210/0.006; 19822.8 ns Br->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.360 V, model 1; vector 2 011: COUT=0.250 V, model 1 | **FAIL** SUM 0.477/0.144, COUT 0.246/0.009; 96493.2 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.272 V, model 1; vector 4 110: COUT=0.246 V, model 1 | ok (20 kit cells) | 30.1 |
| avens_s8 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.366/0.167, COUT 0.148/0.141; 15080.7 ns Bf->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.366 V, model 1; vector 2 011: COUT=0.157 V, model 1 | **FAIL** SUM 0.477/0.143, COUT 0.146/0.130; 125649.6 ns Bf->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.233 V, model 1; vector 2 011: COUT=0.233 V but AB+(A^B)CIN=1 | ok (7 kit cells) | 44.8 |
| avens_s8 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.301/0.267, COUT 0.159/0.142; 4045.3 ns CINr->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.301 V, model 1; vector 3 010: COUT=0.142 V, model 0 | **FAIL** SUM 0.299/0.389, COUT 0.145/0.123; 39678.8 ns CINr->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.299 V, model 1; vector 3 010: COUT=0.123 V, model 0 | ok (20 kit cells) | 28.3 |
| avens_s8 | nand2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 118.9 ns Ar->Y @ 2000 ns | ok Y 0.500/0.000; 811.7 ns Ar->Y @ 20000 ns | ok (12 kit cells) | 16.3 |
| avens_s8 | nand2_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.001; 76.7 ns Ar->Y @ 200 ns | ok Y 0.500/0.000; 510.1 ns Ar->Y @ 2000 ns | ok (21 kit cells) | 16.9 |
| avens_s8 | nor2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 131.5 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 377.6 ns Af->Y @ 20000 ns | ok (12 kit cells) | 16.4 |
| avens_s8 | aoi21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 134.3 ns A1r->Y @ 2000 ns | ok Y 0.500/0.000; 929.3 ns A1r->Y @ 20000 ns | ok (21 kit cells) | 16.1 |
| avens_s8 | oai21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 133.6 ns A2r->Y @ 2000 ns | ok Y 0.500/0.000; 916.3 ns A2r->Y @ 20000 ns | ok (14 kit cells) | 16.5 |
| avens_s8 | mux2_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 271.5 ns Sf->X @ 2000 ns | ok X 0.500/0.000; 1414.7 ns Sf->X @ 20000 ns | ok (35 kit cells) | 19.7 |
| avens_s8 | inv_8 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 14.4 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 88.1 ns Ar->Y @ 2000 ns | ok (35 kit cells) | 16.7 |
| avens_s8 | clkbuf_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 89.5 ns Af->X @ 200 ns | ok X 0.500/0.000; 390.6 ns Af->X @ 2000 ns | ok (12 kit cells) | 16.4 |
| avens_s8 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 7.6 |
| avens_s8 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.2 |
| avens_s8 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (1 kit cells) | 7.3 |
| avens_s8 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (14 kit cells) | 7.2 |
| avens_s8 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (41 kit cells) | 7.8 |
| avens_s10 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 48.0 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 281.5 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.7 |
| avens_s10 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 27.6 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 163.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.9 |
| avens_s10 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 19.4 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 116.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 17.1 |
| avens_s10 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 91.2 ns Af->X @ 200 ns | ok X 0.500/0.000; 396.4 ns Af->X @ 2000 ns | ok (0 kit cells) | 16.6 |
| avens_s10 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (0 kit cells) | 16.5 |
| avens_s10 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (0 kit cells) | 16.9 |
| avens_s10 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 165.1 ns Af->X @ 2000 ns | ok X 0.500/0.000; 945.8 ns Ar->X @ 20000 ns | ok (0 kit cells) | 17.7 |
| avens_s10 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 167.9 ns Bf->Y @ 2000 ns | ok Y 0.500/0.000; 1018.9 ns Br->Y @ 20000 ns | ok (0 kit cells) | 17.6 |
| avens_s10 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 167.6 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 972.7 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 18.8 |
| avens_s10 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 191.2 ns Cf->X @ 2000 ns | ok X 0.500/0.000; 1051.0 ns Ar->X @ 20000 ns | ok (0 kit cells) | 18.3 |
| avens_s10 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 493.4 ns Af->Z @ 20000 ns | ok Z 0.496/0.009; 5044.4 ns Af->Z @ 200000 ns | ok (0 kit cells) | 17.3 |
| avens_s10 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 375.7 ns CINf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1881.6 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 21.6 |
| avens_s10 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 210.3 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1187.1 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (0 kit cells) | 28.0 |
| avens_s10 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 239.8 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1145.2 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (0 kit cells) | 28.3 |
| avens_s10 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.107; 430.2 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 4 00: X=0.107 V, model 0 | ok X 0.490/0.092; 1802.6 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (0 kit cells) | 28.0 |
| avens_s10 | gdi_f1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 123.6 ns Pr->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.002; 1065.8 ns Gr->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 36.5 |
| avens_s10 | gdi_f2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 122.7 ns Nf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.000; 1086.6 ns Nf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 27.7 |
| avens_s10 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.354/0.167, COUT 0.248/0.005; 2667.2 ns Af->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.354 V, model 1; vector 2 011: COUT=0.248 V, model 1 | **FAIL** SUM 0.476/0.143, COUT 0.270/0.007; 101619.5 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.270 V, model 1; vector 8 000: SUM=0.143 V, model 0 | ok (0 kit cells) | 31.4 |
| avens_s10 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.359/0.168, COUT 0.207/0.008; 7902.3 ns CINr->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.359 V, model 1; vector 2 011: COUT=0.249 V, model 1 | **FAIL** SUM 0.477/0.144, COUT 0.245/0.011; 98100.6 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.272 V, model 1; vector 4 110: COUT=0.245 V, model 1 | ok (0 kit cells) | 31.5 |
| avens_s10 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.366/0.167, COUT 0.148/0.142; 15456.4 ns Bf->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.366 V, model 1; vector 2 011: COUT=0.156 V, model 1 | **FAIL** SUM 0.477/0.144, COUT 0.146/0.130; 128520.3 ns Bf->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.232 V, model 1; vector 2 011: COUT=0.232 V but AB+(A^B)CIN=1 | ok (0 kit cells) | 33.1 |
| avens_s10 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.300/0.278, COUT 0.159/0.143; 4119.5 ns CINr->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.300 V, model 1; vector 3 010: COUT=0.143 V, model 0 | **FAIL** SUM 0.299/0.398, COUT 0.145/0.124; 40401.8 ns CINr->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.299 V, model 1; vector 3 010: COUT=0.123 V, model 0 | ok (0 kit cells) | 30.7 |
| avens_s10 | nand2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 120.7 ns Ar->Y @ 2000 ns | ok Y 0.500/0.000; 823.4 ns Ar->Y @ 20000 ns | ok (0 kit cells) | 17.1 |
| avens_s10 | nand2_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.001; 78.5 ns Ar->Y @ 200 ns | ok Y 0.500/0.000; 521.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 17.7 |
| avens_s10 | nor2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 133.5 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 382.6 ns Af->Y @ 20000 ns | ok (0 kit cells) | 18.6 |
| avens_s10 | aoi21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 135.7 ns A1r->Y @ 2000 ns | ok Y 0.500/0.000; 939.1 ns A1r->Y @ 20000 ns | ok (0 kit cells) | 19.4 |
| avens_s10 | oai21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 135.1 ns A2r->Y @ 2000 ns | ok Y 0.500/0.000; 926.6 ns A2r->Y @ 20000 ns | ok (0 kit cells) | 18.3 |
| avens_s10 | mux2_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 270.7 ns Sf->X @ 2000 ns | ok X 0.500/0.000; 1406.2 ns Sf->X @ 20000 ns | ok (0 kit cells) | 19.3 |
| avens_s10 | inv_8 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 15.2 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 92.9 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 19.1 |
| avens_s10 | clkbuf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 91.2 ns Af->X @ 200 ns | ok X 0.500/0.000; 396.4 ns Af->X @ 2000 ns | ok (0 kit cells) | 18.4 |
| avens_s10 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 7.9 |
| avens_s10 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.4 |
| avens_s10 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.7 |
| avens_s10 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.6 |
| avens_s10 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.7 |
| avens_s12 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 48.8 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 286.0 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 18.9 |
| avens_s12 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 28.2 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 166.9 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 18.7 |
| avens_s12 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 20.0 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 120.3 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 19.3 |
| avens_s12 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 92.9 ns Af->X @ 200 ns | ok X 0.500/0.000; 402.3 ns Af->X @ 2000 ns | ok (0 kit cells) | 18.8 |
| avens_s12 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (0 kit cells) | 18.5 |
| avens_s12 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (0 kit cells) | 18.4 |
| avens_s12 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 169.2 ns Af->X @ 2000 ns | ok X 0.500/0.000; 959.9 ns Ar->X @ 20000 ns | ok (0 kit cells) | 19.3 |
| avens_s12 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 170.7 ns Bf->Y @ 2000 ns | ok Y 0.500/0.000; 1029.4 ns Br->Y @ 20000 ns | ok (0 kit cells) | 21.5 |
| avens_s12 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 172.1 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 992.0 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 21.4 |
| avens_s12 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 192.8 ns Cf->X @ 2000 ns | ok X 0.500/0.000; 1057.7 ns Ar->X @ 20000 ns | ok (0 kit cells) | 21.3 |
| avens_s12 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 500.5 ns Af->Z @ 20000 ns | ok Z 0.496/0.009; 5114.5 ns Af->Z @ 200000 ns | ok (0 kit cells) | 19.0 |
| avens_s12 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 380.1 ns CINf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1900.9 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 24.1 |
| avens_s12 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 216.8 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1227.0 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (0 kit cells) | 31.2 |
| avens_s12 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 245.0 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1170.0 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (0 kit cells) | 31.9 |
| avens_s12 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.107; 432.6 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 4 00: X=0.107 V, model 0 | ok X 0.490/0.092; 1810.0 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (0 kit cells) | 32.2 |
| avens_s12 | gdi_f1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 124.2 ns Pr->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.002; 1069.5 ns Gr->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 43.4 |
| avens_s12 | gdi_f2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 123.2 ns Nf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.000; 1089.8 ns Nf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 31.2 |
| avens_s12 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.354/0.167, COUT 0.248/0.006; 2704.8 ns Af->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.354 V, model 1; vector 2 011: COUT=0.248 V, model 1 | **FAIL** SUM 0.476/0.144, COUT 0.270/0.007; 103109.7 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.270 V, model 1; vector 8 000: SUM=0.144 V, model 0 | ok (0 kit cells) | 35.1 |
| avens_s12 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.360/0.169, COUT 0.205/0.009; 8238.5 ns CINr->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.360 V, model 1; vector 2 011: COUT=0.249 V, model 1 | **FAIL** SUM 0.477/0.145, COUT 0.243/0.012; 99723.4 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.271 V, model 1; vector 4 110: COUT=0.243 V, model 1 | ok (0 kit cells) | 35.3 |
| avens_s12 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.368/0.168, COUT 0.147/0.142; 15824.2 ns Bf->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.368 V, model 1; vector 2 011: COUT=0.154 V, model 1 | **FAIL** SUM 0.478/0.144, COUT 0.145/0.130; 131294.0 ns Bf->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.231 V, model 1; vector 2 011: COUT=0.231 V but AB+(A^B)CIN=1 | ok (0 kit cells) | 36.3 |
| avens_s12 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.300/0.288, COUT 0.159/0.143; 4194.1 ns CINr->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.300 V, model 1; vector 3 010: COUT=0.143 V, model 0 | **FAIL** SUM 0.298/0.405, COUT 0.145/0.124; 41128.1 ns CINr->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.298 V, model 1; vector 3 010: COUT=0.124 V, model 0 | ok (0 kit cells) | 34.9 |
| avens_s12 | nand2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 122.4 ns Ar->Y @ 2000 ns | ok Y 0.500/0.000; 834.5 ns Ar->Y @ 20000 ns | ok (0 kit cells) | 19.5 |
| avens_s12 | nand2_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.002; 80.2 ns Ar->Y @ 200 ns | ok Y 0.500/0.000; 532.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 20.6 |
| avens_s12 | nor2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 135.3 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 387.1 ns Af->Y @ 20000 ns | ok (0 kit cells) | 20.3 |
| avens_s12 | aoi21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 137.1 ns A1r->Y @ 2000 ns | ok Y 0.500/0.000; 949.4 ns A1r->Y @ 20000 ns | ok (0 kit cells) | 19.3 |
| avens_s12 | oai21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 136.8 ns A2r->Y @ 2000 ns | ok Y 0.500/0.000; 937.2 ns A2r->Y @ 20000 ns | ok (0 kit cells) | 20.3 |
| avens_s12 | mux2_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 273.2 ns Sf->X @ 2000 ns | ok X 0.500/0.000; 1413.9 ns Sf->X @ 20000 ns | ok (0 kit cells) | 20.5 |
| avens_s12 | inv_8 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 15.9 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 96.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 19.9 |
| avens_s12 | clkbuf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 92.9 ns Af->X @ 200 ns | ok X 0.500/0.000; 402.3 ns Af->X @ 2000 ns | ok (0 kit cells) | 20.0 |
| avens_s12 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 8.5 |
| avens_s12 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 8.0 |
| avens_s12 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.4 |
| avens_s12 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.3 |
| avens_s12 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.3 |
