# Avens status

Made by `make` (the main command) from `build/<slice>/<cell>/result.json`. DRC counts are
tapped/array (SPEC 4.1 a and b). Simulation: extracted R+C, 25 C, VDD 0.5 V, 5 fF per output,
Vectors: every single-input transition from every state (an Euler tour of the input cube); levels are worst high/low in V at the end of the vectors; delay is the worst
50%-50% delay, its arc and the vector period. Tie cells: DC with 1 Gohm to the other rail + 5 fF.

Whole run wall time: 2542 s on 6 cores. Failing cells: 21.

Pin access: OpenROAD's pin access on the committed LEF (`python -m avens pinaccess`, cell alone, N and FS):
a pin it reaches at fewer than two points fails the cell (SPEC 4.1).

| slice | cell | verdict | Magic DRC | KLayout DRC | LVS | pin access | tt | ss | originality | s |
|---|---|---|---|---|---|---|---|---|---|---|
| avens_s8 | inv_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 47.1 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 275.8 ns Ar->Y @ 2000 ns | ok (12 kit cells) | 18.0 |
| avens_s8 | inv_2 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 26.9 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 159.1 ns Ar->Y @ 2000 ns | ok (12 kit cells) | 17.6 |
| avens_s8 | inv_4 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 18.6 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 111.4 ns Ar->Y @ 2000 ns | ok (21 kit cells) | 18.4 |
| avens_s8 | buf_1 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 89.4 ns Af->X @ 200 ns | ok X 0.500/0.000; 390.0 ns Af->X @ 2000 ns | ok (12 kit cells) | 18.0 |
| avens_s8 | tieh | PASS | 0/0 | 0/0 | match | ok | ok HI 0.499/- | ok HI 0.498/- | ok (12 kit cells) | 18.3 |
| avens_s8 | tiel | PASS | 0/0 | 0/0 | match | ok | ok LO -/0.001 | ok LO -/0.004 | ok (12 kit cells) | 18.6 |
| avens_s8 | xor2 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 163.3 ns Ar->X @ 2000 ns | ok X 0.500/0.000; 982.8 ns Br->X @ 20000 ns | ok (46 kit cells) | 14.9 |
| avens_s8 | xnor2 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 175.6 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 1004.3 ns Af->Y @ 20000 ns | ok (46 kit cells) | 16.1 |
| avens_s8 | ha | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 166.4 ns Ar->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1020.4 ns Br->SUM @ 20000 ns | ok (12 kit cells) | 16.3 |
| avens_s8 | maj3 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 212.2 ns Bf->X @ 2000 ns | ok X 0.500/0.000; 1044.6 ns Ar->X @ 20000 ns | ok (41 kit cells) | 17.1 |
| avens_s8 | tinv | PASS | 0/0 | 0/0 | match | ok | ok Z 0.482/0.015; 541.7 ns ENf->Z @ 20000 ns | ok Z 0.496/0.009; 5364.0 ns ENf->Z @ 200000 ns | ok (26 kit cells) | 14.4 |
| avens_s8 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 403.9 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1888.0 ns Ar->SUM @ 20000 ns | ok (10 kit cells) | 24.6 |
| avens_s8 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/-0.000; 202.9 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1138.3 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (26 kit cells) | 22.1 |
| avens_s8 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 234.8 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1118.8 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (46 kit cells) | 27.9 |
| avens_s8 | schmitt_buf_lh | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 359.2 ns Af->X @ 2000 ns; hysteresis ok VIL 0.219 VIH 0.255 width 37 mV | ok X 0.500/0.000; 1284.3 ns Af->X @ 20000 ns; hysteresis ok VIL 0.216 VIH 0.260 width 43 mV | ok (20 kit cells) | 22.2 |
| avens_s8 | schmitt_buf_hl | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 277.1 ns Af->X @ 2000 ns; hysteresis ok VIL 0.287 VIH 0.343 width 56 mV | ok X 0.500/0.000; 1284.7 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.280 VIH 0.346 width 66 mV | ok (35 kit cells) | 27.3 |
| avens_s8 | xor_3t | PASS | 0/0 | 0/0 | match | ok | ok X 0.462/0.091; 244.0 ns Bf->X @ 20000 ns; through schmitt_buf_hl ok X 0.500/0.000 | ok X 0.490/0.077; 1388.0 ns Br->X @ 200000 ns; through schmitt_buf_hl ok X 0.500/0.000 | ok (21 kit cells) | 19.8 |
| avens_s8 | gdi_f1 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** Y 0.500/0.142; 1147.7 ns Pf->Y @ 20000 ns; through schmitt_buf_hl ok Y 0.500/0.000; vector 8 00: Y=0.142 V, model 0 | **FAIL** Y 0.500/0.123; 3746.4 ns Pf->Y @ 200000 ns; through schmitt_buf_hl ok Y 0.500/0.000; vector 8 00: Y=0.123 V, model 0 | ok (12 kit cells) | 17.5 |
| avens_s8 | gdi_f2 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** Y 0.287/0.000; 6962.4 ns Nr->Y @ 20000 ns; through schmitt_buf_lh ok Y 0.500/0.000; vector 6 11: Y=0.287 V, model 1 | **FAIL** Y 0.290/0.000; 65515.0 ns Nr->Y @ 200000 ns; through schmitt_buf_lh ok Y 0.500/0.000; vector 6 11: Y=0.290 V, model 1 | ok (12 kit cells) | 16.7 |
| avens_s8 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.418/0.134, COUT 0.292/0.187; 5257.4 ns CINr->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh ok SUM 0.500/0.000, COUT 0.500/0.000; vector 2 000: SUM=0.134 V, model 0; vector 6 000: SUM=0.134 V, model 0 | **FAIL** SUM 0.473/0.116, COUT 0.312/0.164; 29799.6 ns Af->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh ok SUM 0.500/0.000, COUT 0.500/0.000; vector 2 000: SUM=0.116 V, model 0; vector 6 000: SUM=0.116 V, model 0 | ok (0 kit cells) | 97.0 |
| avens_s8 | fa_ptl8r | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 17964.6 ns Af->COUT @ 20000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 104007.2 ns Af->COUT @ 200000 ns | ok (0 kit cells) | 63.3 |
| avens_s8 | fa_ptl6 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.104/0.407, COUT 0.281/0.405; 19888.1 ns Af->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.104 V, model 1; vector 1 10101: COUT=0.395 V, model 0 | **FAIL** SUM 0.103/0.474, COUT 0.280/0.473; 191349.0 ns CINf->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.103 V, model 1; vector 1 10101: COUT=0.472 V, model 0 | ok (41 kit cells) | 40.8 |
| avens_s8 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.077/0.168, COUT 0.209/0.230; 19627.9 ns CINr->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 2 000: SUM=0.168 V, model 0; vector 4 110: SUM=0.109 V, model 0 | **FAIL** SUM 0.410/0.144, COUT 0.246/0.211; 95150.1 ns CINr->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.500/0.000, COUT 0.005/0.497; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.246 V, model 1 | ok (20 kit cells) | 31.4 |
| avens_s8 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.075/0.167, COUT 0.111/0.224; 19568.7 ns Ar->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: SUM=0.107 V, model 0 | **FAIL** SUM 0.406/0.143, COUT 0.110/0.214; 155302.4 ns Ar->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.500/0.000, COUT 0.000/0.500; vector 2 000: SUM=0.143 V, model 0; vector 4 110: COUT=0.110 V, model 1 | ok (7 kit cells) | 76.2 |
| avens_s8 | fa_serf | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.259/0.298, COUT 0.112/0.142; 19766.2 ns Ar->SUM @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.252 V, model 0; vector 4 110: COUT=0.112 V, model 1 | **FAIL** SUM 0.262/0.427, COUT 0.114/0.123; 144372.4 ns Br->SUM @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.378 V, model 0; vector 4 110: COUT=0.114 V, model 1 | ok (20 kit cells) | 28.6 |
| avens_s8 | fa_tgh21 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 633.4 ns Ar->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 2361.8 ns Ar->SUM @ 20000 ns | ok (17 kit cells) | 80.3 |
| avens_s8 | fa_tgh25 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 737.9 ns Ar->COUT @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 3089.1 ns Br->COUT @ 20000 ns | ok (8 kit cells) | 29.8 |
| avens_s8 | fa_tg20 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 583.2 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 2202.0 ns Bf->SUM @ 20000 ns | ok (9 kit cells) | 258.2 |
| avens_s8 | nand2_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 118.4 ns Ar->Y @ 2000 ns | ok Y 0.500/0.000; 807.2 ns Ar->Y @ 20000 ns | ok (12 kit cells) | 19.9 |
| avens_s8 | nand2_2 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.001; 76.6 ns Ar->Y @ 200 ns | ok Y 0.500/0.000; 509.1 ns Ar->Y @ 2000 ns | ok (21 kit cells) | 21.2 |
| avens_s8 | nor2_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 131.2 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 373.6 ns Af->Y @ 20000 ns | ok (12 kit cells) | 22.6 |
| avens_s8 | aoi21_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 151.5 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 956.8 ns A2r->Y @ 20000 ns | ok (21 kit cells) | 23.1 |
| avens_s8 | oai21_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 144.3 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 910.7 ns A2r->Y @ 20000 ns | ok (14 kit cells) | 23.3 |
| avens_s8 | mux2_1 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 277.5 ns Sr->X @ 2000 ns | ok X 0.500/0.000; 1412.8 ns Sf->X @ 20000 ns | ok (35 kit cells) | 27.1 |
| avens_s8 | inv_8 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 14.4 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 87.4 ns Ar->Y @ 2000 ns | ok (35 kit cells) | 17.6 |
| avens_s8 | clkbuf_1 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 89.4 ns Af->X @ 200 ns | ok X 0.500/0.000; 390.0 ns Af->X @ 2000 ns | ok (12 kit cells) | 16.2 |
| avens_s8 | dlxtp_1 | PASS | 0/0 | 0/0 | match | ok | ok Q 0.500/0.000; 206.4 ns Dr->Q @ 2000 ns; minimum GATE pulse width 150 ns | ok Q 0.500/0.000; 1122.2 ns Dr->Q @ 20000 ns; minimum GATE pulse width 954 ns | ok (35 kit cells) | 34.9 |
| avens_s8 | dfxtp_1 | PASS | 0/0 | 0/0 | match | ok | ok Q 0.500/0.000; 266.7 ns CLKr->Q @ 2000 ns; minimum clock period 502 ns | ok Q 0.500/0.000; 1225.7 ns CLKr->Q @ 20000 ns; minimum clock period 2374 ns | ok (10 kit cells) | 50.0 |
| avens_s8 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 15.0 |
| avens_s8 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 13.2 |
| avens_s8 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (1 kit cells) | 14.4 |
| avens_s8 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (14 kit cells) | 17.2 |
| avens_s8 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (41 kit cells) | 18.2 |
| avens_s10 | inv_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 47.9 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 280.7 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 18.5 |
| avens_s10 | inv_2 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 27.6 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 162.8 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 18.0 |
| avens_s10 | inv_4 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 19.3 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 115.9 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 17.8 |
| avens_s10 | buf_1 | PASS | 0/0 | 0/0 | match | ok | ok X 0.499/0.000; 91.1 ns Af->X @ 200 ns | ok X 0.500/0.000; 395.9 ns Af->X @ 2000 ns | ok (0 kit cells) | 16.9 |
| avens_s10 | tieh | PASS | 0/0 | 0/0 | match | ok | ok HI 0.499/- | ok HI 0.498/- | ok (0 kit cells) | 16.0 |
| avens_s10 | tiel | PASS | 0/0 | 0/0 | match | ok | ok LO -/0.001 | ok LO -/0.004 | ok (0 kit cells) | 16.0 |
| avens_s10 | xor2 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 165.9 ns Ar->X @ 2000 ns | ok X 0.500/0.000; 1000.3 ns Br->X @ 20000 ns | ok (0 kit cells) | 17.5 |
| avens_s10 | xnor2 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 177.7 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 1011.7 ns Af->Y @ 20000 ns | ok (0 kit cells) | 17.2 |
| avens_s10 | ha | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 169.5 ns Ar->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1044.3 ns Br->SUM @ 20000 ns | ok (0 kit cells) | 19.3 |
| avens_s10 | maj3 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 212.9 ns Bf->X @ 2000 ns | ok X 0.500/0.000; 1047.8 ns Ar->X @ 20000 ns | ok (0 kit cells) | 19.9 |
| avens_s10 | tinv | PASS | 0/0 | 0/0 | match | ok | ok Z 0.482/0.015; 546.7 ns ENf->Z @ 20000 ns | ok Z 0.496/0.009; 5416.3 ns ENf->Z @ 200000 ns | ok (0 kit cells) | 18.4 |
| avens_s10 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 402.3 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1880.0 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 31.8 |
| avens_s10 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/-0.000; 210.0 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1181.5 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (0 kit cells) | 21.8 |
| avens_s10 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 239.4 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1140.1 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (0 kit cells) | 21.7 |
| avens_s10 | schmitt_buf_lh | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 366.7 ns Af->X @ 2000 ns; hysteresis ok VIL 0.219 VIH 0.256 width 37 mV | ok X 0.500/0.000; 1309.7 ns Af->X @ 20000 ns; hysteresis ok VIL 0.216 VIH 0.260 width 43 mV | ok (0 kit cells) | 20.9 |
| avens_s10 | schmitt_buf_hl | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 282.1 ns Af->X @ 2000 ns; hysteresis ok VIL 0.287 VIH 0.343 width 56 mV | ok X 0.500/0.000; 1302.0 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.280 VIH 0.346 width 66 mV | ok (0 kit cells) | 21.6 |
| avens_s10 | xor_3t | PASS | 0/0 | 0/0 | match | ok | ok X 0.462/0.090; 240.9 ns Bf->X @ 20000 ns; through schmitt_buf_hl ok X 0.500/0.000 | ok X 0.490/0.076; 1367.1 ns Br->X @ 200000 ns; through schmitt_buf_hl ok X 0.500/0.000 | ok (0 kit cells) | 22.9 |
| avens_s10 | gdi_f1 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** Y 0.500/0.143; 1164.4 ns Pf->Y @ 20000 ns; through schmitt_buf_hl ok Y 0.500/0.000; vector 8 00: Y=0.143 V, model 0 | **FAIL** Y 0.500/0.123; 3804.2 ns Pf->Y @ 200000 ns; through schmitt_buf_hl ok Y 0.500/0.000; vector 8 00: Y=0.123 V, model 0 | ok (0 kit cells) | 20.4 |
| avens_s10 | gdi_f2 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** Y 0.286/0.000; 7084.3 ns Nr->Y @ 20000 ns; through schmitt_buf_lh ok Y 0.500/0.000; vector 6 11: Y=0.286 V, model 1 | **FAIL** Y 0.289/0.000; 66652.2 ns Nr->Y @ 200000 ns; through schmitt_buf_lh ok Y 0.500/0.000; vector 6 11: Y=0.289 V, model 1 | ok (0 kit cells) | 19.6 |
| avens_s10 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.418/0.135, COUT 0.292/0.187; 5246.8 ns CINr->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.500/0.000, COUT 0.500/0.027; vector 2 000: SUM=0.134 V, model 0; vector 6 000: SUM=0.135 V, model 0 | **FAIL** SUM 0.473/0.116, COUT 0.312/0.165; 30052.1 ns Af->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh ok SUM 0.500/0.000, COUT 0.500/0.000; vector 2 000: SUM=0.116 V, model 0; vector 6 000: SUM=0.116 V, model 0 | ok (0 kit cells) | 68.7 |
| avens_s10 | fa_ptl8r | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 18241.5 ns Af->COUT @ 20000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 105580.2 ns Af->COUT @ 200000 ns | ok (0 kit cells) | 55.8 |
| avens_s10 | fa_ptl6 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.103/0.411, COUT 0.280/0.409; 17552.5 ns Af->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.103 V, model 1; vector 1 10101: COUT=0.400 V, model 0 | **FAIL** SUM 0.102/0.475, COUT 0.279/0.474; 196468.0 ns CINf->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.102 V, model 1; vector 1 10101: COUT=0.473 V, model 0 | ok (0 kit cells) | 24.7 |
| avens_s10 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.077/0.168, COUT 0.207/0.230; 10253.8 ns Af->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 2 000: SUM=0.168 V, model 0; vector 4 110: SUM=0.109 V, model 0 | **FAIL** SUM 0.410/0.144, COUT 0.244/0.211; 96729.4 ns CINr->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.500/0.000, COUT 0.001/0.500; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.245 V, model 1 | ok (0 kit cells) | 33.4 |
| avens_s10 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.075/0.167, COUT 0.109/0.224; 16474.1 ns CINr->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: SUM=0.108 V, model 0 | **FAIL** SUM 0.406/0.144, COUT 0.109/0.214; 158738.1 ns Ar->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.109 V, model 1 | ok (0 kit cells) | 31.8 |
| avens_s10 | fa_serf | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.258/0.307, COUT 0.111/0.143; 15760.5 ns Br->SUM @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.263 V, model 0; vector 4 110: COUT=0.111 V, model 1 | **FAIL** SUM 0.261/0.432, COUT 0.113/0.124; 147376.7 ns Br->SUM @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.387 V, model 0; vector 4 110: COUT=0.113 V, model 1 | ok (0 kit cells) | 29.9 |
| avens_s10 | fa_tgh21 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 647.7 ns Ar->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 2412.7 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 24.0 |
| avens_s10 | fa_tgh25 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 744.1 ns Ar->COUT @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 3121.2 ns Br->COUT @ 20000 ns | ok (0 kit cells) | 26.2 |
| avens_s10 | fa_tg20 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 595.7 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 2247.4 ns Bf->SUM @ 20000 ns | ok (0 kit cells) | 26.4 |
| avens_s10 | nand2_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 120.2 ns Ar->Y @ 2000 ns | ok Y 0.500/0.000; 818.8 ns Ar->Y @ 20000 ns | ok (0 kit cells) | 15.9 |
| avens_s10 | nand2_2 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.001; 78.4 ns Ar->Y @ 200 ns | ok Y 0.500/0.000; 520.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.6 |
| avens_s10 | nor2_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 133.2 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 378.7 ns Af->Y @ 20000 ns | ok (0 kit cells) | 24.3 |
| avens_s10 | aoi21_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 153.2 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 967.0 ns A2r->Y @ 20000 ns | ok (0 kit cells) | 24.5 |
| avens_s10 | oai21_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 146.0 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 920.9 ns A2r->Y @ 20000 ns | ok (0 kit cells) | 22.4 |
| avens_s10 | mux2_1 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 276.2 ns Sr->X @ 2000 ns | ok X 0.500/0.000; 1405.3 ns Sf->X @ 20000 ns | ok (0 kit cells) | 24.0 |
| avens_s10 | inv_8 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 15.2 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 92.1 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 23.9 |
| avens_s10 | clkbuf_1 | PASS | 0/0 | 0/0 | match | ok | ok X 0.499/0.000; 91.1 ns Af->X @ 200 ns | ok X 0.500/0.000; 395.9 ns Af->X @ 2000 ns | ok (0 kit cells) | 24.7 |
| avens_s10 | dlxtp_1 | PASS | 0/0 | 0/0 | match | ok | ok Q 0.500/0.000; 208.3 ns Dr->Q @ 2000 ns; minimum GATE pulse width 150 ns | ok Q 0.500/0.000; 1130.0 ns Dr->Q @ 20000 ns; minimum GATE pulse width 974 ns | ok (0 kit cells) | 30.1 |
| avens_s10 | dfxtp_1 | PASS | 0/0 | 0/0 | match | ok | ok Q 0.500/0.000; 271.7 ns CLKr->Q @ 2000 ns; minimum clock period 510 ns | ok Q 0.500/0.000; 1085.8 ns CLKr->Q @ 20000 ns; minimum clock period 2408 ns | ok (0 kit cells) | 52.0 |
| avens_s10 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 21.4 |
| avens_s10 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 14.3 |
| avens_s10 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 13.3 |
| avens_s10 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 12.8 |
| avens_s10 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 13.6 |
| avens_s12 | inv_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 48.7 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 285.3 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 13.4 |
| avens_s12 | inv_2 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 28.1 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 166.2 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 14.9 |
| avens_s12 | inv_4 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 20.0 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 119.5 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 15.5 |
| avens_s12 | buf_1 | PASS | 0/0 | 0/0 | match | ok | ok X 0.499/0.000; 92.8 ns Af->X @ 200 ns | ok X 0.500/0.000; 401.7 ns Af->X @ 2000 ns | ok (0 kit cells) | 14.0 |
| avens_s12 | tieh | PASS | 0/0 | 0/0 | match | ok | ok HI 0.499/- | ok HI 0.498/- | ok (0 kit cells) | 15.4 |
| avens_s12 | tiel | PASS | 0/0 | 0/0 | match | ok | ok LO -/0.001 | ok LO -/0.004 | ok (0 kit cells) | 15.5 |
| avens_s12 | xor2 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 169.0 ns Af->X @ 2000 ns | ok X 0.500/0.000; 1019.8 ns Br->X @ 20000 ns | ok (0 kit cells) | 15.4 |
| avens_s12 | xnor2 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 180.5 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 1022.6 ns Af->Y @ 20000 ns | ok (0 kit cells) | 16.4 |
| avens_s12 | ha | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 173.0 ns Ar->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1071.8 ns Br->SUM @ 20000 ns | ok (0 kit cells) | 17.6 |
| avens_s12 | maj3 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 214.3 ns Bf->X @ 2000 ns | ok X 0.500/0.000; 1054.6 ns Ar->X @ 20000 ns | ok (0 kit cells) | 18.6 |
| avens_s12 | tinv | PASS | 0/0 | 0/0 | match | ok | ok Z 0.482/0.015; 553.0 ns ENf->Z @ 20000 ns | ok Z 0.496/0.009; 5475.9 ns ENf->Z @ 200000 ns | ok (0 kit cells) | 17.5 |
| avens_s12 | fa_mirror28 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 406.6 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 1899.3 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 29.1 |
| avens_s12 | schmitt_inv | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/-0.000; 216.5 ns Af->Y @ 2000 ns; hysteresis ok VIL 0.228 VIH 0.347 width 119 mV | ok Y 0.500/-0.000; 1221.2 ns Ar->Y @ 20000 ns; hysteresis ok VIL 0.236 VIH 0.357 width 121 mV | ok (0 kit cells) | 23.1 |
| avens_s12 | schmitt_buf | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 244.6 ns Af->X @ 2000 ns; hysteresis ok VIL 0.230 VIH 0.345 width 115 mV | ok X 0.500/0.000; 1165.3 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.238 VIH 0.356 width 118 mV | ok (0 kit cells) | 23.6 |
| avens_s12 | schmitt_buf_lh | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 371.0 ns Af->X @ 2000 ns; hysteresis ok VIL 0.219 VIH 0.256 width 37 mV | ok X 0.500/0.000; 1324.4 ns Af->X @ 20000 ns; hysteresis ok VIL 0.216 VIH 0.260 width 43 mV | ok (0 kit cells) | 22.4 |
| avens_s12 | schmitt_buf_hl | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 287.4 ns Af->X @ 2000 ns; hysteresis ok VIL 0.287 VIH 0.343 width 56 mV | ok X 0.500/0.000; 1322.2 ns Ar->X @ 20000 ns; hysteresis ok VIL 0.280 VIH 0.346 width 66 mV | ok (0 kit cells) | 22.7 |
| avens_s12 | xor_3t | PASS | 0/0 | 0/0 | match | ok | ok X 0.462/0.090; 240.3 ns Bf->X @ 20000 ns; through schmitt_buf_hl ok X 0.500/0.000 | ok X 0.490/0.076; 1362.2 ns Br->X @ 200000 ns; through schmitt_buf_hl ok X 0.500/0.000 | ok (0 kit cells) | 22.1 |
| avens_s12 | gdi_f1 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** Y 0.500/0.143; 1180.4 ns Pf->Y @ 20000 ns; through schmitt_buf_hl ok Y 0.500/0.000; vector 8 00: Y=0.143 V, model 0 | **FAIL** Y 0.500/0.124; 3858.8 ns Pf->Y @ 200000 ns; through schmitt_buf_hl ok Y 0.500/0.000; vector 8 00: Y=0.124 V, model 0 | ok (0 kit cells) | 19.9 |
| avens_s12 | gdi_f2 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** Y 0.286/0.000; 7204.1 ns Nr->Y @ 20000 ns; through schmitt_buf_lh ok Y 0.500/0.000; vector 6 11: Y=0.286 V, model 1 | **FAIL** Y 0.289/0.000; 67797.2 ns Nr->Y @ 200000 ns; through schmitt_buf_lh ok Y 0.500/0.000; vector 6 11: Y=0.289 V, model 1 | ok (0 kit cells) | 19.3 |
| avens_s12 | fa_ptl8 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.418/0.135, COUT 0.292/0.188; 5274.7 ns CINr->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.500/0.000, COUT 0.500/0.233; vector 2 000: SUM=0.135 V, model 0; vector 6 000: SUM=0.135 V, model 0 | **FAIL** SUM 0.473/0.116, COUT 0.312/0.165; 30373.0 ns Af->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh ok SUM 0.500/0.000, COUT 0.500/0.000; vector 2 000: SUM=0.116 V, model 0; vector 6 000: SUM=0.116 V, model 0 | ok (0 kit cells) | 61.7 |
| avens_s12 | fa_ptl8r | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 18568.5 ns Af->COUT @ 20000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 107500.9 ns Af->COUT @ 200000 ns | ok (0 kit cells) | 50.6 |
| avens_s12 | fa_ptl6 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.102/0.414, COUT 0.279/0.413; 17946.7 ns Af->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.102 V, model 1; vector 1 10101: COUT=0.404 V, model 0 | **FAIL** SUM 0.101/0.476, COUT 0.278/0.475; 111715.5 ns Af->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.101 V, model 1; vector 1 10101: COUT=0.474 V, model 0 | ok (0 kit cells) | 26.0 |
| avens_s12 | fa_ptl10 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.077/0.169, COUT 0.204/0.230; 10318.7 ns Af->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 2 000: SUM=0.169 V, model 0; vector 4 110: SUM=0.109 V, model 0 | **FAIL** SUM 0.409/0.145, COUT 0.243/0.212; 98323.2 ns CINr->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.500/0.000, COUT 0.000/0.500; vector 2 000: SUM=0.145 V, model 0; vector 4 110: COUT=0.243 V, model 1 | ok (0 kit cells) | 32.9 |
| avens_s12 | fa_gdi12 | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.074/0.168, COUT 0.108/0.224; 16734.5 ns CINr->COUT @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.168 V, model 0; vector 4 110: SUM=0.108 V, model 0 | **FAIL** SUM 0.405/0.144, COUT 0.107/0.215; 162083.8 ns Ar->COUT @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.107 V, model 1 | ok (0 kit cells) | 35.7 |
| avens_s12 | fa_serf | **FAIL** | 0/0 | 0/0 | match | ok | **FAIL** SUM 0.258/0.316, COUT 0.109/0.143; 16089.3 ns Br->SUM @ 20000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.274 V, model 0; vector 4 110: COUT=0.109 V, model 1 | **FAIL** SUM 0.260/0.437, COUT 0.112/0.124; 150423.2 ns Br->SUM @ 200000 ns; through schmitt_buf_hl/schmitt_buf_lh **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.395 V, model 0; vector 4 110: COUT=0.112 V, model 1 | ok (0 kit cells) | 28.3 |
| avens_s12 | fa_tgh21 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 662.9 ns Ar->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 2471.2 ns Ar->SUM @ 20000 ns | ok (0 kit cells) | 25.4 |
| avens_s12 | fa_tgh25 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 762.6 ns Ar->COUT @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 3196.0 ns Br->COUT @ 20000 ns | ok (0 kit cells) | 26.4 |
| avens_s12 | fa_tg20 | PASS | 0/0 | 0/0 | match | ok | ok SUM 0.500/0.000, COUT 0.500/0.000; 609.5 ns Bf->SUM @ 2000 ns | ok SUM 0.500/0.000, COUT 0.500/0.000; 2299.5 ns Bf->SUM @ 20000 ns | ok (0 kit cells) | 24.9 |
| avens_s12 | nand2_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 121.9 ns Ar->Y @ 2000 ns | ok Y 0.500/0.000; 829.8 ns Ar->Y @ 20000 ns | ok (0 kit cells) | 16.2 |
| avens_s12 | nand2_2 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.002; 80.0 ns Ar->Y @ 200 ns | ok Y 0.500/0.000; 531.6 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.6 |
| avens_s12 | nor2_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 135.0 ns Af->Y @ 2000 ns | ok Y 0.500/0.000; 383.1 ns Af->Y @ 20000 ns | ok (0 kit cells) | 17.1 |
| avens_s12 | aoi21_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 154.9 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 977.5 ns A2r->Y @ 20000 ns | ok (0 kit cells) | 17.9 |
| avens_s12 | oai21_1 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 147.8 ns A2f->Y @ 2000 ns | ok Y 0.500/0.000; 931.5 ns A2r->Y @ 20000 ns | ok (0 kit cells) | 17.8 |
| avens_s12 | mux2_1 | PASS | 0/0 | 0/0 | match | ok | ok X 0.500/0.000; 278.3 ns Sr->X @ 2000 ns | ok X 0.500/0.000; 1414.8 ns Sf->X @ 20000 ns | ok (0 kit cells) | 18.9 |
| avens_s12 | inv_8 | PASS | 0/0 | 0/0 | match | ok | ok Y 0.500/0.000; 15.8 ns Af->Y @ 200 ns | ok Y 0.500/0.000; 95.8 ns Ar->Y @ 2000 ns | ok (0 kit cells) | 16.8 |
| avens_s12 | clkbuf_1 | PASS | 0/0 | 0/0 | match | ok | ok X 0.499/0.000; 92.8 ns Af->X @ 200 ns | ok X 0.500/0.000; 401.7 ns Af->X @ 2000 ns | ok (0 kit cells) | 14.8 |
| avens_s12 | dlxtp_1 | PASS | 0/0 | 0/0 | match | ok | ok Q 0.500/0.000; 211.5 ns Dr->Q @ 2000 ns; minimum GATE pulse width 154 ns | ok Q 0.500/0.000; 1145.1 ns Dr->Q @ 20000 ns; minimum GATE pulse width 974 ns | ok (0 kit cells) | 22.8 |
| avens_s12 | dfxtp_1 | PASS | 0/0 | 0/0 | match | ok | ok Q 0.500/0.000; 278.1 ns CLKr->Q @ 2000 ns; minimum clock period 524 ns | ok Q 0.500/0.000; 1289.6 ns CLKr->Q @ 20000 ns; minimum clock period 2479 ns | ok (0 kit cells) | 45.2 |
| avens_s12 | tap | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok tapped inv_1: bodies on rails | (DC) | ok (0 kit cells) | 15.2 |
| avens_s12 | fill_1 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 12.5 |
| avens_s12 | fill_2 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 13.0 |
| avens_s12 | fill_4 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 14.6 |
| avens_s12 | fill_8 | PASS | 0/0 | 0/0 | match (pins only, no devices) | ok | ok no devices; rails apart (LVS) | (DC) | ok (0 kit cells) | 14.0 |
