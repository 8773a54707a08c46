# Avens status

Made by `make` (the main command) from `build/<slice>/<cell>/result.json`. DRC counts are
tapped/array (SPEC 4.1 a and b). Simulation: extracted R+C, 25 C, VDD 0.5 V, 5 fF per output,
Gray-order vectors; levels are worst high/low in V at the end of the vectors; delay is the worst
50%-50% delay, its arc and the vector period. Tie cells: DC with 1 Gohm to the other rail + 5 fF.

Whole run wall time: 4476 s on 8 cores. Failing cells: 21.

| slice | cell | verdict | Magic DRC | KLayout DRC | LVS | tt | ss | originality | s |
|---|---|---|---|---|---|---|---|---|---|
| avens_s8 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 47.1 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 276.6 ns Ar->Y @ 2000 ns | ok (12 kit cells) | 16.8 |
| avens_s8 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 27.0 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 159.8 ns Ar->Y @ 2000 ns | ok (12 kit cells) | 16.1 |
| avens_s8 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 18.6 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 112.2 ns Ar->Y @ 2000 ns | ok (21 kit cells) | 17.5 |
| avens_s8 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 89.5 ns Af->X @ 200 ns | ok X 0.500/0.000; 390.6 ns Af->X @ 2000 ns | ok (12 kit cells) | 15.4 |
| avens_s8 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (12 kit cells) | 19.8 |
| avens_s8 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (12 kit cells) | 19.9 |
| avens_s8 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 164.2 ns Ar->X @ 2000 ns | ok X 0.500/0.000; 987.7 ns Br->X @ 20000 ns | ok (46 kit cells) | 18.4 |
| avens_s8 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 176.2 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 1004.2 ns Af->Y @ 20000 ns | ok (46 kit cells) | 18.3 |
| avens_s8 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 167.3 ns Ar->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1025.3 ns Br->SUM @ 20000 ns | ok (12 kit cells) | 18.3 |
| avens_s8 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 212.5 ns Bf->X @ 2000 ns | ok X 0.500/0.000; 1048.1 ns Ar->X @ 20000 ns | ok (41 kit cells) | 16.7 |
| avens_s8 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 546.9 ns ENf->Z @ 20000 ns | ok Z 0.496/0.009; 5585.3 ns ENf->Z @ 200000 ns | ok (26 kit cells) | 16.4 |
| avens_s8 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 404.3 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1889.6 ns Ar->SUM @ 20000 ns | ok (10 kit cells) | 35.3 |
| avens_s8 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 203.2 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1144.0 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (26 kit cells) | 15.3 |
| avens_s8 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 235.3 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1124.9 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (46 kit cells) | 16.8 |
| avens_s8 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.107; 431.3 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 2 00: X=0.107 V, model 0; vector 8 00: X=0.107 V, model 0 | ok X 0.490/0.092; 1808.3 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (21 kit cells) | 15.9 |
| avens_s8 | gdi_f1 | **FAIL** | 0/0 | 0/0 | match | **FAIL** Y 0.500/0.142; 1155.5 ns Pf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000; vector 8 00: Y=0.142 V, model 0 | **FAIL** Y 0.500/0.123; 3830.2 ns Pf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000; vector 8 00: Y=0.123 V, model 0 | ok (12 kit cells) | 19.1 |
| avens_s8 | gdi_f2 | **FAIL** | 0/0 | 0/0 | match | **FAIL** Y 0.287/0.000; 6968.4 ns Nr->Y @ 20000 ns; through schmitt_buf **FAIL** Y 0.000/0.000; vector 6 11: Y=0.287 V, model 1 | **FAIL** Y 0.290/0.000; 65560.9 ns Nr->Y @ 200000 ns; through schmitt_buf **FAIL** Y 0.000/0.000; vector 6 11: Y=0.290 V, model 1 | ok (12 kit cells) | 18.7 |
| avens_s8 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.080/0.167, COUT 0.249/0.227; 9684.2 ns Af->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: SUM=0.107 V, model 0 | **FAIL** SUM 0.415/0.143, COUT 0.271/0.205; 98984.5 ns CINr->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.143 V, model 0; vector 6 000: SUM=0.143 V, model 0 | ok (21 kit cells) | 49.4 |
| avens_s8 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.077/0.168, COUT 0.210/0.230; 19633.7 ns CINr->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.168 V, model 0; vector 4 110: SUM=0.109 V, model 0 | **FAIL** SUM 0.410/0.144, COUT 0.246/0.211; 95235.4 ns CINr->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.246 V, model 1 | ok (20 kit cells) | 42.9 |
| avens_s8 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.075/0.167, COUT 0.111/0.224; 19595.3 ns Ar->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: SUM=0.107 V, model 0 | **FAIL** SUM 0.406/0.143, COUT 0.110/0.214; 155426.3 ns Ar->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.143 V, model 0; vector 4 110: COUT=0.110 V, model 1 | ok (7 kit cells) | 78.6 |
| avens_s8 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.259/0.298, COUT 0.112/0.142; 19772.1 ns Ar->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.252 V, model 0; vector 4 110: COUT=0.112 V, model 1 | **FAIL** SUM 0.262/0.427, COUT 0.114/0.123; 144400.8 ns Br->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.378 V, model 0; vector 4 110: COUT=0.114 V, model 1 | ok (20 kit cells) | 40.4 |
| avens_s8 | nand2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 118.9 ns Ar->Y @ 2000 ns | ok Y 0.500/0.000; 811.7 ns Ar->Y @ 20000 ns | ok (12 kit cells) | 15.4 |
| avens_s8 | nand2_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.001; 76.7 ns Ar->Y @ 200 ns | ok Y 0.500/0.000; 509.9 ns Ar->Y @ 2000 ns | ok (21 kit cells) | 21.5 |
| avens_s8 | nor2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 131.5 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 378.4 ns Ar->Y @ 20000 ns | ok (12 kit cells) | 21.0 |
| avens_s8 | aoi21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 151.9 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 961.5 ns A2r->Y @ 20000 ns | ok (21 kit cells) | 17.1 |
| avens_s8 | oai21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 144.6 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 916.2 ns A2r->Y @ 20000 ns | ok (14 kit cells) | 18.8 |
| avens_s8 | mux2_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 278.1 ns Sr->X @ 2000 ns | ok X 0.500/0.000; 1414.7 ns Sf->X @ 20000 ns | ok (35 kit cells) | 23.6 |
| avens_s8 | inv_8 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 14.4 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 88.1 ns Ar->Y @ 2000 ns | ok (35 kit cells) | 14.7 |
| avens_s8 | clkbuf_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 89.5 ns Af->X @ 200 ns | ok X 0.500/0.000; 390.6 ns Af->X @ 2000 ns | ok (12 kit cells) | 19.0 |
| avens_s8 | dlxtp_1 | PASS | 0/0 | 0/0 | match | ok Q 0.500/0.000; 206.7 ns Dr->Q @ 2000 ns; minimum GATE pulse width 150 ns | ok Q 0.500/0.000; 1124.7 ns Dr->Q @ 20000 ns; minimum GATE pulse width 954 ns | ok (35 kit cells) | 20.4 |
| avens_s8 | dfxtp_1 | PASS | 0/0 | 0/0 | match | ok Q 0.500/0.000; 270.4 ns CLKr->Q @ 2000 ns; minimum clock period 517 ns | ok Q 0.500/0.000; 1136.3 ns CLKr->Q @ 20000 ns; minimum clock period 2408 ns | ok (10 kit cells) | 43.3 |
| avens_s8 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 12.0 |
| avens_s8 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 12.5 |
| avens_s8 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (1 kit cells) | 15.0 |
| avens_s8 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (14 kit cells) | 14.6 |
| avens_s8 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (41 kit cells) | 14.0 |
| avens_s10 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 48.0 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 281.5 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.5 |
| avens_s10 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 27.6 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 163.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.6 |
| avens_s10 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 19.4 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 116.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 14.3 |
| avens_s10 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 91.2 ns Af->X @ 200 ns | ok X 0.500/0.000; 396.4 ns Af->X @ 2000 ns | ok (0 kit cells) | 17.4 |
| avens_s10 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (0 kit cells) | 16.0 |
| avens_s10 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (0 kit cells) | 16.2 |
| avens_s10 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 166.8 ns Ar->X @ 2000 ns | ok X 0.500/0.000; 1005.1 ns Br->X @ 20000 ns | ok (0 kit cells) | 17.9 |
| avens_s10 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 178.3 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 1011.8 ns Af->Y @ 20000 ns | ok (0 kit cells) | 19.8 |
| avens_s10 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 170.3 ns Ar->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1049.2 ns Br->SUM @ 20000 ns | ok (0 kit cells) | 19.3 |
| avens_s10 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 213.3 ns Bf->X @ 2000 ns | ok X 0.500/0.000; 1051.1 ns Ar->X @ 20000 ns | ok (0 kit cells) | 22.2 |
| avens_s10 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 552.3 ns ENf->Z @ 20000 ns | ok Z 0.496/0.009; 5643.2 ns ENf->Z @ 200000 ns | ok (0 kit cells) | 17.3 |
| avens_s10 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 402.6 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1881.7 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 34.8 |
| avens_s10 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 210.3 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1187.1 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (0 kit cells) | 17.4 |
| avens_s10 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 239.8 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1145.2 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (0 kit cells) | 15.9 |
| avens_s10 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.107; 430.2 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 2 00: X=0.107 V, model 0; vector 8 00: X=0.107 V, model 0 | ok X 0.490/0.092; 1802.6 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (0 kit cells) | 15.7 |
| avens_s10 | gdi_f1 | **FAIL** | 0/0 | 0/0 | match | **FAIL** Y 0.500/0.143; 1171.5 ns Pf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000; vector 8 00: Y=0.143 V, model 0 | **FAIL** Y 0.500/0.123; 3887.4 ns Pf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000; vector 8 00: Y=0.123 V, model 0 | ok (0 kit cells) | 16.4 |
| avens_s10 | gdi_f2 | **FAIL** | 0/0 | 0/0 | match | **FAIL** Y 0.286/0.000; 7090.3 ns Nr->Y @ 20000 ns; through schmitt_buf **FAIL** Y 0.000/0.000; vector 6 11: Y=0.286 V, model 1 | **FAIL** Y 0.289/0.000; 66697.6 ns Nr->Y @ 200000 ns; through schmitt_buf **FAIL** Y 0.000/0.000; vector 6 11: Y=0.289 V, model 1 | ok (0 kit cells) | 16.9 |
| avens_s10 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.082/0.167, COUT 0.248/0.226; 9270.2 ns Af->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: SUM=0.108 V, model 0 | **FAIL** SUM 0.417/0.143, COUT 0.271/0.205; 100375.9 ns CINr->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.143 V, model 0; vector 6 000: SUM=0.143 V, model 0 | ok (0 kit cells) | 31.1 |
| avens_s10 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.077/0.168, COUT 0.207/0.230; 10239.5 ns Af->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.168 V, model 0; vector 4 110: SUM=0.109 V, model 0 | **FAIL** SUM 0.410/0.144, COUT 0.244/0.211; 96815.5 ns CINr->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.244 V, model 1 | ok (0 kit cells) | 30.7 |
| avens_s10 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.075/0.167, COUT 0.109/0.224; 16484.0 ns CINr->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: SUM=0.108 V, model 0 | **FAIL** SUM 0.406/0.144, COUT 0.109/0.214; 158863.0 ns Ar->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.109 V, model 1 | ok (0 kit cells) | 36.0 |
| avens_s10 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.258/0.308, COUT 0.111/0.143; 15766.0 ns Br->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.263 V, model 0; vector 4 110: COUT=0.111 V, model 1 | **FAIL** SUM 0.261/0.432, COUT 0.113/0.124; 147404.8 ns Br->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.387 V, model 0; vector 4 110: COUT=0.113 V, model 1 | ok (0 kit cells) | 25.9 |
| avens_s10 | nand2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 120.7 ns Ar->Y @ 2000 ns | ok Y 0.500/0.000; 823.4 ns Ar->Y @ 20000 ns | ok (0 kit cells) | 17.5 |
| avens_s10 | nand2_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.001; 78.4 ns Ar->Y @ 200 ns | ok Y 0.500/0.000; 521.5 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 17.4 |
| avens_s10 | nor2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 133.5 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 383.3 ns Ar->Y @ 20000 ns | ok (0 kit cells) | 17.7 |
| avens_s10 | aoi21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 153.6 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 971.7 ns A2r->Y @ 20000 ns | ok (0 kit cells) | 19.4 |
| avens_s10 | oai21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 146.3 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 926.5 ns A2r->Y @ 20000 ns | ok (0 kit cells) | 17.3 |
| avens_s10 | mux2_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 276.8 ns Sr->X @ 2000 ns | ok X 0.500/0.000; 1406.1 ns Sf->X @ 20000 ns | ok (0 kit cells) | 21.7 |
| avens_s10 | inv_8 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 15.2 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 92.9 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 18.4 |
| avens_s10 | clkbuf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 91.2 ns Af->X @ 200 ns | ok X 0.500/0.000; 396.4 ns Af->X @ 2000 ns | ok (0 kit cells) | 19.3 |
| avens_s10 | dlxtp_1 | PASS | 0/0 | 0/0 | match | ok Q 0.500/0.000; 208.5 ns Dr->Q @ 2000 ns; minimum GATE pulse width 150 ns | ok Q 0.500/0.000; 1132.4 ns Dr->Q @ 20000 ns; minimum GATE pulse width 974 ns | ok (0 kit cells) | 21.9 |
| avens_s10 | dfxtp_1 | PASS | 0/0 | 0/0 | match | ok Q 0.500/0.000; 270.7 ns CLKr->Q @ 2000 ns; minimum clock period 517 ns | ok Q 0.500/0.000; 1125.6 ns CLKr->Q @ 20000 ns; minimum clock period 2443 ns | ok (0 kit cells) | 24.8 |
| avens_s10 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 15.9 |
| avens_s10 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 18.1 |
| avens_s10 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 22.5 |
| avens_s10 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 24.0 |
| avens_s10 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 19.2 |
| avens_s12 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 48.8 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 286.0 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 21.5 |
| avens_s12 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 28.2 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 166.9 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 23.1 |
| avens_s12 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 20.0 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 120.3 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 20.1 |
| avens_s12 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 92.9 ns Af->X @ 200 ns | ok X 0.500/0.000; 402.3 ns Af->X @ 2000 ns | ok (0 kit cells) | 17.4 |
| avens_s12 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (0 kit cells) | 13.6 |
| avens_s12 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (0 kit cells) | 12.1 |
| avens_s12 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 169.8 ns Ar->X @ 2000 ns | ok X 0.500/0.000; 1024.7 ns Br->X @ 20000 ns | ok (0 kit cells) | 15.0 |
| avens_s12 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 181.1 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 1023.0 ns Af->Y @ 20000 ns | ok (0 kit cells) | 15.0 |
| avens_s12 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 173.8 ns Ar->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1076.9 ns Br->SUM @ 20000 ns | ok (0 kit cells) | 17.3 |
| avens_s12 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 214.7 ns Bf->X @ 2000 ns | ok X 0.500/0.000; 1057.7 ns Ar->X @ 20000 ns | ok (0 kit cells) | 15.9 |
| avens_s12 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 558.4 ns ENf->Z @ 20000 ns | ok Z 0.496/0.009; 5708.7 ns ENf->Z @ 200000 ns | ok (0 kit cells) | 14.3 |
| avens_s12 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 406.9 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1900.9 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 25.5 |
| avens_s12 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 216.8 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1227.0 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (0 kit cells) | 15.4 |
| avens_s12 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 245.0 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1170.0 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (0 kit cells) | 15.6 |
| avens_s12 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.107; 432.6 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 2 00: X=0.107 V, model 0; vector 8 00: X=0.107 V, model 0 | ok X 0.490/0.092; 1810.0 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (0 kit cells) | 15.7 |
| avens_s12 | gdi_f1 | **FAIL** | 0/0 | 0/0 | match | **FAIL** Y 0.500/0.143; 1187.2 ns Pf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000; vector 8 00: Y=0.143 V, model 0 | **FAIL** Y 0.500/0.124; 3941.5 ns Pf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000; vector 8 00: Y=0.124 V, model 0 | ok (0 kit cells) | 15.8 |
| avens_s12 | gdi_f2 | **FAIL** | 0/0 | 0/0 | match | **FAIL** Y 0.286/0.000; 7210.1 ns Nr->Y @ 20000 ns; through schmitt_buf **FAIL** Y 0.000/0.000; vector 6 11: Y=0.286 V, model 1 | **FAIL** Y 0.289/0.000; 67814.5 ns Nr->Y @ 200000 ns; through schmitt_buf **FAIL** Y 0.000/0.000; vector 6 11: Y=0.289 V, model 1 | ok (0 kit cells) | 15.0 |
| avens_s12 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.082/0.167, COUT 0.248/0.226; 8917.0 ns Af->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: SUM=0.108 V, model 0 | **FAIL** SUM 0.416/0.144, COUT 0.270/0.205; 101857.4 ns CINr->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 6 000: SUM=0.143 V, model 0 | ok (0 kit cells) | 28.9 |
| avens_s12 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.077/0.169, COUT 0.204/0.230; 10304.9 ns Af->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.169 V, model 0; vector 4 110: SUM=0.109 V, model 0 | **FAIL** SUM 0.409/0.145, COUT 0.243/0.212; 98410.1 ns CINr->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.145 V, model 0; vector 4 110: COUT=0.243 V, model 1 | ok (0 kit cells) | 29.4 |
| avens_s12 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.074/0.168, COUT 0.108/0.224; 16744.2 ns CINr->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.168 V, model 0; vector 4 110: SUM=0.108 V, model 0 | **FAIL** SUM 0.405/0.144, COUT 0.107/0.215; 162212.2 ns Ar->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.107 V, model 1 | ok (0 kit cells) | 34.1 |
| avens_s12 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.258/0.316, COUT 0.109/0.143; 16094.6 ns Br->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.274 V, model 0; vector 4 110: COUT=0.109 V, model 1 | **FAIL** SUM 0.260/0.437, COUT 0.112/0.124; 150451.7 ns Br->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.396 V, model 0; vector 4 110: COUT=0.112 V, model 1 | ok (0 kit cells) | 27.9 |
| avens_s12 | nand2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 122.3 ns Ar->Y @ 2000 ns | ok Y 0.500/0.000; 834.5 ns Ar->Y @ 20000 ns | ok (0 kit cells) | 15.8 |
| avens_s12 | nand2_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.002; 80.1 ns Ar->Y @ 200 ns | ok Y 0.500/0.000; 532.4 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 15.8 |
| avens_s12 | nor2_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 135.3 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 387.6 ns Ar->Y @ 20000 ns | ok (0 kit cells) | 16.2 |
| avens_s12 | aoi21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 155.3 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 982.2 ns A2r->Y @ 20000 ns | ok (0 kit cells) | 16.9 |
| avens_s12 | oai21_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 148.1 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 937.1 ns A2r->Y @ 20000 ns | ok (0 kit cells) | 22.0 |
| avens_s12 | mux2_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 278.8 ns Sr->X @ 2000 ns | ok X 0.500/0.000; 1413.9 ns Sf->X @ 20000 ns | ok (0 kit cells) | 24.2 |
| avens_s12 | inv_8 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 15.9 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 96.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.3 |
| avens_s12 | clkbuf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 92.9 ns Af->X @ 200 ns | ok X 0.500/0.000; 402.3 ns Af->X @ 2000 ns | ok (0 kit cells) | 13.5 |
| avens_s12 | dlxtp_1 | PASS | 0/0 | 0/0 | match | ok Q 0.500/0.000; 211.8 ns Dr->Q @ 2000 ns; minimum GATE pulse width 154 ns | ok Q 0.500/0.000; 1147.1 ns Dr->Q @ 20000 ns; minimum GATE pulse width 974 ns | ok (0 kit cells) | 13.7 |
| avens_s12 | dfxtp_1 | PASS | 0/0 | 0/0 | match | ok Q 0.500/0.000; 275.1 ns CLKr->Q @ 2000 ns; minimum clock period 532 ns | ok Q 0.500/0.000; 1130.0 ns CLKr->Q @ 20000 ns; minimum clock period 2479 ns | ok (0 kit cells) | 21.9 |
| avens_s12 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 14.0 |
| avens_s12 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 13.6 |
| avens_s12 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 12.4 |
| avens_s12 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 13.0 |
| avens_s12 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 13.6 |
