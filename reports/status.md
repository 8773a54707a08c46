# Avens status

Made by `make` (the main command) from `build/<slice>/<cell>/result.json`. DRC counts are
tapped/array (SPEC 4.1 a and b). Simulation: extracted R+C, 25 C, VDD 0.5 V, 5 fF per output,
Gray-order vectors; levels are worst high/low in V at the end of the vectors; delay is the worst
50%-50% delay, its arc and the vector period. Tie cells: DC with 1 Gohm to the other rail + 5 fF.

Whole run wall time: 699 s on 2 cores. Failing cells: 15.

| slice | cell | verdict | Magic DRC | KLayout DRC | LVS | tt | ss | originality | s |
|---|---|---|---|---|---|---|---|---|---|
| avens_s8 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 47.5 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 278.8 ns Ar->Y @ 2000 ns | ok (12 kit cells) | 13.4 |
| avens_s8 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 27.7 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 164.0 ns Ar->Y @ 2000 ns | ok (14 kit cells) | 13.3 |
| avens_s8 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 19.1 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 115.0 ns Ar->Y @ 2000 ns | ok (26 kit cells) | 12.6 |
| avens_s8 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 87.4 ns Af->X @ 200 ns | ok X 0.500/0.000; 383.4 ns Af->X @ 2000 ns | ok (26 kit cells) | 12.5 |
| avens_s8 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (21 kit cells) | 12.9 |
| avens_s8 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (21 kit cells) | 13.3 |
| avens_s8 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 213.1 ns Bf->X @ 2000 ns | ok X 0.500/0.000; 1414.3 ns Ar->X @ 20000 ns | ok (17 kit cells) | 12.6 |
| avens_s8 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 246.7 ns Bf->Y @ 2000 ns | ok Y 0.500/0.000; 1466.7 ns Bf->Y @ 20000 ns | ok (17 kit cells) | 12.8 |
| avens_s8 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 239.3 ns Af->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1414.0 ns Ar->SUM @ 20000 ns | ok (3 kit cells) | 13.4 |
| avens_s8 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 223.4 ns Cf->X @ 2000 ns | ok X 0.500/0.000; 1258.4 ns Ar->X @ 20000 ns | ok (17 kit cells) | 14.5 |
| avens_s8 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 509.5 ns Af->Z @ 20000 ns | ok Z 0.496/0.009; 5154.0 ns Af->Z @ 200000 ns | ok (21 kit cells) | 14.3 |
| avens_s8 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 449.9 ns CINf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 2265.6 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 17.3 |
| avens_s8 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 224.9 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1278.6 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (12 kit cells) | 20.8 |
| avens_s8 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 268.9 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.346 width 116 mV | ok X 0.500/0.000; 1308.4 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (9 kit cells) | 21.3 |
| avens_s8 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.113; 518.7 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 4 00: X=0.113 V, model 0 | ok X 0.490/0.097; 2126.4 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (12 kit cells) | 19.5 |
| avens_s8 | gdi_f1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 126.4 ns Pr->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.002; 1079.6 ns Gr->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (21 kit cells) | 25.0 |
| avens_s8 | gdi_f2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 124.8 ns Nf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.000; 1101.5 ns Nf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (21 kit cells) | 20.1 |
| avens_s8 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.380/0.173, COUT 0.247/0.004; 3126.0 ns Af->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.380 V, model 1; vector 2 011: COUT=0.247 V, model 1 | **FAIL** SUM 0.479/0.149, COUT 0.269/0.006; 104810.2 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.269 V, model 1; vector 8 000: SUM=0.149 V, model 0 | ok (2 kit cells) | 24.0 |
| avens_s8 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.389/0.175, COUT 0.199/0.004; 10187.1 ns CINr->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.389 V, model 1; vector 2 011: COUT=0.247 V, model 1 | **FAIL** SUM 0.480/0.151, COUT 0.239/0.008; 104234.3 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.270 V, model 1; vector 4 110: COUT=0.239 V, model 1 | ok (4 kit cells) | 25.2 |
| avens_s8 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.389/0.176, COUT 0.145/0.143; 16812.1 ns Bf->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.389 V, model 1; vector 2 011: COUT=0.150 V, model 1 | **FAIL** SUM 0.480/0.151, COUT 0.145/0.131; 139674.4 ns Bf->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.227 V, model 1; vector 2 011: COUT=0.227 V but AB+(A^B)CIN=1 | ok (2 kit cells) | 27.1 |
| avens_s8 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.294/0.323, COUT 0.159/0.145; 4970.1 ns CINr->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.294 V, model 1; vector 3 010: COUT=0.145 V, model 0 | **FAIL** SUM 0.293/0.427, COUT 0.144/0.125; 48943.9 ns CINr->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.293 V, model 1; vector 3 010: COUT=0.125 V, model 0 | ok (17 kit cells) | 26.4 |
| avens_s8 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 7.2 |
| avens_s8 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.3 |
| avens_s8 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (1 kit cells) | 7.1 |
| avens_s8 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (14 kit cells) | 7.1 |
| avens_s8 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (41 kit cells) | 7.3 |
| avens_s10 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 48.6 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 285.3 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.7 |
| avens_s10 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 28.4 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 167.9 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.4 |
| avens_s10 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 19.7 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 118.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.5 |
| avens_s10 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 89.2 ns Af->X @ 200 ns | ok X 0.500/0.000; 389.8 ns Af->X @ 2000 ns | ok (0 kit cells) | 16.7 |
| avens_s10 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (0 kit cells) | 16.1 |
| avens_s10 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (0 kit cells) | 16.0 |
| avens_s10 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 210.2 ns Af->X @ 2000 ns | ok X 0.500/0.000; 1399.7 ns Ar->X @ 20000 ns | ok (0 kit cells) | 16.2 |
| avens_s10 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 242.9 ns Bf->Y @ 2000 ns | ok Y 0.500/0.000; 1447.1 ns Bf->Y @ 20000 ns | ok (0 kit cells) | 16.2 |
| avens_s10 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 238.5 ns Af->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1399.3 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 16.8 |
| avens_s10 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 220.7 ns Cf->X @ 2000 ns | ok X 0.500/0.000; 1236.9 ns Ar->X @ 20000 ns | ok (0 kit cells) | 16.2 |
| avens_s10 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 512.6 ns Af->Z @ 20000 ns | ok Z 0.496/0.009; 5184.6 ns Af->Z @ 200000 ns | ok (0 kit cells) | 14.4 |
| avens_s10 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 453.2 ns CINf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 2276.2 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 19.1 |
| avens_s10 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 227.2 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1291.7 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (0 kit cells) | 23.7 |
| avens_s10 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 270.3 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.346 width 116 mV | ok X 0.500/0.000; 1319.6 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 119 mV | ok (0 kit cells) | 24.3 |
| avens_s10 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.114; 525.1 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 4 00: X=0.114 V, model 0 | ok X 0.490/0.098; 2146.1 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (0 kit cells) | 23.4 |
| avens_s10 | gdi_f1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 127.0 ns Pr->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.002; 1082.6 ns Gr->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 30.4 |
| avens_s10 | gdi_f2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 125.2 ns Nf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.000; 1103.7 ns Nf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 22.3 |
| avens_s10 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.379/0.173, COUT 0.247/0.005; 3144.0 ns Af->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.379 V, model 1; vector 2 011: COUT=0.247 V, model 1 | **FAIL** SUM 0.479/0.149, COUT 0.269/0.007; 105960.7 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.269 V, model 1; vector 8 000: SUM=0.149 V, model 0 | ok (0 kit cells) | 24.1 |
| avens_s10 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.390/0.176, COUT 0.197/0.005; 10400.1 ns CINr->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.390 V, model 1; vector 2 011: COUT=0.247 V, model 1 | **FAIL** SUM 0.480/0.151, COUT 0.239/0.008; 105316.3 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.269 V, model 1; vector 4 110: COUT=0.239 V, model 1 | ok (0 kit cells) | 22.4 |
| avens_s10 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.390/0.176, COUT 0.144/0.143; 17044.5 ns Bf->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.390 V, model 1; vector 2 011: COUT=0.149 V, model 1 | **FAIL** SUM 0.480/0.151, COUT 0.145/0.131; 141360.3 ns Bf->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.226 V, model 1; vector 2 011: COUT=0.226 V but AB+(A^B)CIN=1 | ok (0 kit cells) | 24.2 |
| avens_s10 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.294/0.321, COUT 0.160/0.145; 4998.3 ns CINr->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.294 V, model 1; vector 3 010: COUT=0.145 V, model 0 | **FAIL** SUM 0.293/0.426, COUT 0.145/0.126; 49217.4 ns CINr->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.293 V, model 1; vector 3 010: COUT=0.125 V, model 0 | ok (0 kit cells) | 22.3 |
| avens_s10 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 6.5 |
| avens_s10 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 6.1 |
| avens_s10 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 6.2 |
| avens_s10 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 5.9 |
| avens_s10 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 6.0 |
| avens_s12 | inv_1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 49.5 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 290.8 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 13.1 |
| avens_s12 | inv_2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 28.9 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 171.5 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 13.6 |
| avens_s12 | inv_4 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 20.3 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 121.8 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 13.8 |
| avens_s12 | buf_1 | PASS | 0/0 | 0/0 | match | ok X 0.499/0.000; 90.7 ns Af->X @ 200 ns | ok X 0.500/0.000; 395.1 ns Af->X @ 2000 ns | ok (0 kit cells) | 12.9 |
| avens_s12 | tieh | PASS | 0/0 | 0/0 | match | ok HI 0.499/- | ok HI 0.498/- | ok (0 kit cells) | 12.7 |
| avens_s12 | tiel | PASS | 0/0 | 0/0 | match | ok LO -/0.001 | ok LO -/0.004 | ok (0 kit cells) | 13.7 |
| avens_s12 | xor2 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 212.3 ns Af->X @ 2000 ns | ok X 0.500/0.000; 1402.8 ns Ar->X @ 20000 ns | ok (0 kit cells) | 13.8 |
| avens_s12 | xnor2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 243.1 ns Bf->Y @ 2000 ns | ok Y 0.500/0.000; 1447.9 ns Bf->Y @ 20000 ns | ok (0 kit cells) | 13.8 |
| avens_s12 | ha | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 240.5 ns Af->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1402.5 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 15.8 |
| avens_s12 | maj3 | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 220.6 ns Cf->X @ 2000 ns | ok X 0.500/0.000; 1233.1 ns Ar->X @ 20000 ns | ok (0 kit cells) | 15.5 |
| avens_s12 | tinv | PASS | 0/0 | 0/0 | match | ok Z 0.482/0.015; 517.6 ns Af->Z @ 20000 ns | ok Z 0.496/0.009; 5234.4 ns Af->Z @ 200000 ns | ok (0 kit cells) | 14.9 |
| avens_s12 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok SUM 0.500/0.000, COUT 0.500/0.000; 457.8 ns CINf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 2294.5 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 20.0 |
| avens_s12 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok Y 0.500/-0.000; 230.2 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 120 mV | ok Y 0.500/-0.000; 1311.2 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (0 kit cells) | 23.5 |
| avens_s12 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok X 0.500/0.000; 272.7 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.346 width 116 mV | ok X 0.500/0.000; 1334.8 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (0 kit cells) | 24.2 |
| avens_s12 | xor_3t | **FAIL** | 0/0 | 0/0 | match | **FAIL** X 0.462/0.114; 531.5 ns Af->X @ 20000 ns; through schmitt_buf ok X 0.500/0.000; vector 4 00: X=0.114 V, model 0 | ok X 0.490/0.098; 2164.1 ns Af->X @ 200000 ns; through schmitt_buf ok X 0.500/0.000 | ok (0 kit cells) | 22.3 |
| avens_s12 | gdi_f1 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 127.4 ns Pr->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.002; 1085.4 ns Gr->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 28.4 |
| avens_s12 | gdi_f2 | PASS | 0/0 | 0/0 | match | ok Y 0.500/0.000; 125.5 ns Nf->Y @ 20000 ns; through schmitt_buf ok Y 0.500/0.000 | ok Y 0.500/0.000; 1105.6 ns Nf->Y @ 200000 ns; through schmitt_buf ok Y 0.500/0.000 | ok (0 kit cells) | 21.7 |
| avens_s12 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.379/0.174, COUT 0.247/0.006; 3176.0 ns Af->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.379 V, model 1; vector 2 011: COUT=0.247 V, model 1 | **FAIL** SUM 0.479/0.149, COUT 0.269/0.008; 107023.4 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.269 V, model 1; vector 8 000: SUM=0.149 V, model 0 | ok (0 kit cells) | 23.8 |
| avens_s12 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.392/0.176, COUT 0.196/0.006; 10619.1 ns CINr->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.392 V, model 1; vector 2 011: COUT=0.247 V, model 1 | **FAIL** SUM 0.480/0.151, COUT 0.238/0.009; 106334.2 ns Br->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.269 V, model 1; vector 4 110: COUT=0.238 V, model 1 | ok (0 kit cells) | 25.8 |
| avens_s12 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.392/0.176, COUT 0.144/0.144; 17276.8 ns Bf->COUT @ 20000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 1 001: SUM=0.392 V, model 1; vector 2 011: COUT=0.148 V, model 1 | **FAIL** SUM 0.480/0.151, COUT 0.145/0.131; 143049.6 ns Bf->COUT @ 200000 ns; through schmitt_buf **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 011: COUT=0.225 V, model 1; vector 2 011: COUT=0.225 V but AB+(A^B)CIN=1 | ok (0 kit cells) | 28.8 |
| avens_s12 | fa_serf | **FAIL** | 0/0 | 0/0 | match | **FAIL** SUM 0.294/0.325, COUT 0.161/0.145; 5066.5 ns CINr->SUM @ 20000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.294 V, model 1; vector 3 010: COUT=0.145 V, model 0 | **FAIL** SUM 0.292/0.427, COUT 0.145/0.126; 49882.1 ns CINr->SUM @ 200000 ns; through schmitt_buf **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 1 001: SUM=0.292 V, model 1; vector 3 010: COUT=0.126 V, model 0 | ok (0 kit cells) | 25.9 |
| avens_s12 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 7.4 |
| avens_s12 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.1 |
| avens_s12 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.0 |
| avens_s12 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.4 |
| avens_s12 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 7.0 |
