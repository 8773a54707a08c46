# Avens status

Made by `make` (the main command) from `build/<slice>/<cell>/result.json`. DRC counts are
tapped/array (SPEC 4.1 a and b). Simulation: extracted R+C, 25 C, VDD 0.5 V, 5 fF per output,
Gray-order vectors; levels are worst high/low in V at the end of the vectors; delay is the worst
50%-50% delay, its arc and the vector period. Tie cells: DC with 1 Gohm to the other rail + 5 fF.

Whole run wall time: 873 s on 8 cores. Failing cells: 15.

| slice | cell | verdict | Magic DRC | KLayout DRC | LVS | tt | ss | originality | s |
|---|---|---|---|---|---|---|---|---|---|
| avens_s8 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 47.1 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 276.6 ns Ar->Y @ 2000 ns | ok (12 kit cells) | 89.3 |
| avens_s8 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 27.0 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 159.8 ns Ar->Y @ 2000 ns | ok (12 kit cells) | 97.2 |
| avens_s8 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 18.6 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 112.2 ns Ar->Y @ 2000 ns | ok (21 kit cells) | 91.9 |
| avens_s8 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 89.5 ns Af->X @ 200 ns | ok X 0.500/0.000; 390.6 ns Af->X @ 2000 ns | ok (12 kit cells) | 91.2 |
| avens_s8 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (12 kit cells) | 94.9 |
| avens_s8 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (12 kit cells) | 91.1 |
| avens_s8 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 161.2 ns Af->X @ 2000 ns | ok X 0.500/0.000; 934.0 ns Ar->X @ 20000 ns | ok (46 kit cells) | 97.3 |
| avens_s8 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 165.5 ns Bf->Y @ 2000 ns | ok Y 0.500/0.000; 1014.1 ns Br->Y @ 20000 ns | ok (46 kit cells) | 95.2 |
| avens_s8 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 163.6 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 956.8 ns Ar->SUM @ 20000 ns | ok (12 kit cells) | 72.9 |
| avens_s8 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 190.3 ns Cf->X @ 2000 ns | ok X 0.500/0.000; 1048.6 ns Ar->X @ 20000 ns | ok (41 kit cells) | 77.1 |
| avens_s8 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 486.9 ns Af->Z @ 20000 ns | ok Z 0.496/0.009; 4980.7 ns Af->Z @ 200000 ns | ok (26 kit cells) | 69.5 |
| avens_s8 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 377.0 ns CINf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1889.5 ns Ar->SUM @ 20000 ns | ok (10 kit cells) | 34.2 |
| avens_s8 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 202.3 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1124.2 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.237 VIH 0.357 width 120 mV | ok (26 kit cells) | 123.2 |
| avens_s8 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 235.3 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1124.9 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (46 kit cells) | 117.5 |
| avens_s8 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.107; 431.3 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 4 00: X=0.107 V, model 0 | ok X 0.490/0.092; 1808.3 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (21 kit cells) | 112.2 |
| avens_s8 | gdi_f1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 123.0 ns Pr->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.002; 1061.7 ns Gr->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (12 kit cells) | 143.9 |
| avens_s8 | gdi_f2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 122.1 ns Nf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.000; 1083.2 ns Nf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (12 kit cells) | 115.8 |
| avens_s8 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.353/0.166, COUT 0.249/0.006; 2617.2 ns Af->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.353 V, model 1; vector 2 011: COUT=0.249 V, model 1 | **FAIL** SUM 0.476/0.143, COUT 0.272/0.008; 97383.1 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.272 V, model 1; vector 8 000: SUM=0.143 V, model 0 | ok (21 kit cells) | 123.0 |
| avens_s8 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.360/0.168, COUT 0.210/0.006; 19822.8 ns Br->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.360 V, model 1; vector 2 011: COUT=0.250 V, model 1 | **FAIL** SUM 0.477/0.144, COUT 0.246/0.009; 96493.2 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.272 V, model 1; vector 4 110: COUT=0.246 V, model 1 | ok (20 kit cells) | 111.1 |
| avens_s8 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.366/0.167, COUT 0.148/0.141; 15080.7 ns Bf->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.366 V, model 1; vector 2 011: COUT=0.157 V, model 1 | **FAIL** SUM 0.477/0.143, COUT 0.146/0.130; 125649.6 ns Bf->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.233 V, model 1; vector 2 011: COUT=0.233 V but AB+(A^B)CIN=1 | ok (7 kit cells) | 167.8 |
| avens_s8 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.301/0.268, COUT 0.159/0.142; 4033.7 ns CINr->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.301 V, model 1; vector 3 010: COUT=0.142 V, model 0 | **FAIL** SUM 0.299/0.390, COUT 0.145/0.123; 39567.6 ns CINr->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.299 V, model 1; vector 3 010: COUT=0.123 V, model 0 | ok (20 kit cells) | 107.8 |
| avens_s8 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 23.6 |
| avens_s8 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 24.2 |
| avens_s8 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (1 kit cells) | 24.4 |
| avens_s8 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (14 kit cells) | 24.0 |
| avens_s8 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (41 kit cells) | 20.9 |
| avens_s10 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 48.0 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 281.5 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 57.4 |
| avens_s10 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 27.6 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 163.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 51.6 |
| avens_s10 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 19.4 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 116.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 63.3 |
| avens_s10 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 91.2 ns Af->X @ 200 ns | ok X 0.500/0.000; 396.4 ns Af->X @ 2000 ns | ok (0 kit cells) | 58.1 |
| avens_s10 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (0 kit cells) | 55.7 |
| avens_s10 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (0 kit cells) | 62.6 |
| avens_s10 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 165.1 ns Af->X @ 2000 ns | ok X 0.500/0.000; 945.8 ns Ar->X @ 20000 ns | ok (0 kit cells) | 66.9 |
| avens_s10 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 167.9 ns Bf->Y @ 2000 ns | ok Y 0.500/0.000; 1018.9 ns Br->Y @ 20000 ns | ok (0 kit cells) | 59.0 |
| avens_s10 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 167.6 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 972.7 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 68.0 |
| avens_s10 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 191.2 ns Cf->X @ 2000 ns | ok X 0.500/0.000; 1051.4 ns Ar->X @ 20000 ns | ok (0 kit cells) | 65.5 |
| avens_s10 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 493.4 ns Af->Z @ 20000 ns | ok Z 0.496/0.009; 5044.4 ns Af->Z @ 200000 ns | ok (0 kit cells) | 73.8 |
| avens_s10 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 375.7 ns CINf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1881.6 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 32.0 |
| avens_s10 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 208.0 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1155.1 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (0 kit cells) | 141.1 |
| avens_s10 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 239.8 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1145.2 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (0 kit cells) | 139.6 |
| avens_s10 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.107; 430.2 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 4 00: X=0.107 V, model 0 | ok X 0.490/0.092; 1802.6 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (0 kit cells) | 136.1 |
| avens_s10 | gdi_f1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 123.6 ns Pr->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.002; 1065.8 ns Gr->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 175.0 |
| avens_s10 | gdi_f2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 122.7 ns Nf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.000; 1086.6 ns Nf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 135.5 |
| avens_s10 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.351/0.166, COUT 0.249/0.007; 2637.8 ns Af->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.351 V, model 1; vector 2 011: COUT=0.249 V, model 1 | **FAIL** SUM 0.476/0.143, COUT 0.271/0.008; 99008.4 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.271 V, model 1; vector 8 000: SUM=0.143 V, model 0 | ok (0 kit cells) | 139.8 |
| avens_s10 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.359/0.168, COUT 0.207/0.008; 7902.3 ns CINr->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.359 V, model 1; vector 2 011: COUT=0.249 V, model 1 | **FAIL** SUM 0.477/0.144, COUT 0.245/0.011; 98100.6 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.272 V, model 1; vector 4 110: COUT=0.245 V, model 1 | ok (0 kit cells) | 140.4 |
| avens_s10 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.366/0.167, COUT 0.148/0.142; 15456.4 ns Bf->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.366 V, model 1; vector 2 011: COUT=0.156 V, model 1 | **FAIL** SUM 0.477/0.144, COUT 0.146/0.130; 128520.3 ns Bf->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.232 V, model 1; vector 2 011: COUT=0.232 V but AB+(A^B)CIN=1 | ok (0 kit cells) | 133.2 |
| avens_s10 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.300/0.277, COUT 0.159/0.143; 4107.3 ns CINr->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.300 V, model 1; vector 3 010: COUT=0.143 V, model 0 | **FAIL** SUM 0.299/0.398, COUT 0.145/0.124; 40282.7 ns CINr->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.299 V, model 1; vector 3 010: COUT=0.123 V, model 0 | ok (0 kit cells) | 97.2 |
| avens_s10 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 26.4 |
| avens_s10 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 27.4 |
| avens_s10 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 26.9 |
| avens_s10 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 25.0 |
| avens_s10 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 18.6 |
| avens_s12 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 48.8 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 286.0 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 49.1 |
| avens_s12 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 28.2 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 166.9 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 49.8 |
| avens_s12 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 20.0 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 120.3 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 54.5 |
| avens_s12 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 92.9 ns Af->X @ 200 ns | ok X 0.500/0.000; 402.3 ns Af->X @ 2000 ns | ok (0 kit cells) | 46.5 |
| avens_s12 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (0 kit cells) | 58.3 |
| avens_s12 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (0 kit cells) | 60.2 |
| avens_s12 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 169.2 ns Af->X @ 2000 ns | ok X 0.500/0.000; 959.9 ns Ar->X @ 20000 ns | ok (0 kit cells) | 69.6 |
| avens_s12 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 170.7 ns Bf->Y @ 2000 ns | ok Y 0.500/0.000; 1029.4 ns Br->Y @ 20000 ns | ok (0 kit cells) | 85.9 |
| avens_s12 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 172.1 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 992.0 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 86.5 |
| avens_s12 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 192.8 ns Cf->X @ 2000 ns | ok X 0.500/0.000; 1058.2 ns Ar->X @ 20000 ns | ok (0 kit cells) | 84.2 |
| avens_s12 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 500.5 ns Af->Z @ 20000 ns | ok Z 0.496/0.009; 5114.5 ns Af->Z @ 200000 ns | ok (0 kit cells) | 84.1 |
| avens_s12 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 380.1 ns CINf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1900.9 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 33.2 |
| avens_s12 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 214.2 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1187.6 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (0 kit cells) | 129.5 |
| avens_s12 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 245.0 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1170.0 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (0 kit cells) | 126.3 |
| avens_s12 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.107; 432.6 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 4 00: X=0.107 V, model 0 | ok X 0.490/0.092; 1810.0 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (0 kit cells) | 125.8 |
| avens_s12 | gdi_f1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 124.2 ns Pr->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.002; 1069.5 ns Gr->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 180.7 |
| avens_s12 | gdi_f2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 123.2 ns Nf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.000; 1089.8 ns Nf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 133.7 |
| avens_s12 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.352/0.167, COUT 0.248/0.007; 2668.3 ns Af->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.352 V, model 1; vector 2 011: COUT=0.248 V, model 1 | **FAIL** SUM 0.476/0.143, COUT 0.271/0.009; 100644.9 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.271 V, model 1; vector 8 000: SUM=0.143 V, model 0 | ok (0 kit cells) | 138.9 |
| avens_s12 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.360/0.169, COUT 0.205/0.009; 8238.5 ns CINr->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.360 V, model 1; vector 2 011: COUT=0.249 V, model 1 | **FAIL** SUM 0.477/0.145, COUT 0.243/0.012; 99723.4 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.271 V, model 1; vector 4 110: COUT=0.243 V, model 1 | ok (0 kit cells) | 142.8 |
| avens_s12 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.368/0.168, COUT 0.147/0.142; 15824.2 ns Bf->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.368 V, model 1; vector 2 011: COUT=0.154 V, model 1 | **FAIL** SUM 0.478/0.144, COUT 0.145/0.130; 131294.0 ns Bf->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.231 V, model 1; vector 2 011: COUT=0.231 V but AB+(A^B)CIN=1 | ok (0 kit cells) | 140.8 |
| avens_s12 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.300/0.287, COUT 0.160/0.143; 4178.8 ns CINr->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.300 V, model 1; vector 3 010: COUT=0.143 V, model 0 | **FAIL** SUM 0.298/0.405, COUT 0.145/0.124; 40980.7 ns CINr->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.298 V, model 1; vector 3 010: COUT=0.124 V, model 0 | ok (0 kit cells) | 102.8 |
| avens_s12 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 40.1 |
| avens_s12 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 30.9 |
| avens_s12 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 30.7 |
| avens_s12 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 29.5 |
| avens_s12 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 17.5 |
