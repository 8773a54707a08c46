# Corners

Made by `make corners` (`python -m avens corners-report`). Extracted R+C simulation, VDD 0.5 V, 5 fF per
output, every single-input transition from every state; the bounds are SPEC 4.3's at every corner (full
swing within 5% of the rail; reduced swing within 20%, and through the extracted Schmitt buffer matched to
each output's weak level, `schmitt_buf_hl` or `schmitt_buf_lh` (the cell's `restore`), within 5%).
tt and ss at 25 C are the proof (`reports/status.md`); the others are reported here and decide only
whether a cell has timing in that corner's Liberty. Vector periods: ff and tt 100 C use tt's, tt -40 C
ten times ss's (`avens/corners.py`). Each entry: verdict, worst 50%-50% delay, worst high/low level per
output in V, then the first failing vector.

| slice | cell | tt (tt 25 C) | ss (ss 25 C) | ff (ff 25 C) | tt_n40C (tt -40 C) | tt_100C (tt 100 C) |
|---|---|---|---|---|---|---|
| avens_s8 | inv_1 | ok 47.08 ns Y 0.500/0.000 | ok 275.8 ns Y 0.500/0.000 | ok 16.19 ns Y 0.500/0.000 | ok 1767 ns Y 0.500/0.000 | ok 11.01 ns Y 0.500/0.000 |
| avens_s8 | inv_2 | ok 26.92 ns Y 0.500/0.000 | ok 159.1 ns Y 0.500/0.000 | ok 9.421 ns Y 0.500/0.000 | ok 1019 ns Y 0.500/0.000 | ok 6.6 ns Y 0.500/0.000 |
| avens_s8 | inv_4 | ok 18.6 ns Y 0.500/0.000 | ok 111.4 ns Y 0.500/0.000 | ok 6.586 ns Y 0.500/0.000 | ok 708.9 ns Y 0.500/0.000 | ok 4.771 ns Y 0.500/0.000 |
| avens_s8 | buf_1 | ok 89.4 ns X 0.500/0.000 | ok 390 ns X 0.500/0.000 | ok 26.41 ns X 0.500/0.000 | ok 2210 ns X 0.500/0.000 | ok 13.93 ns X 0.500/0.000 |
| avens_s8 | tieh | ok HI 0.499/- | ok HI 0.498/- | ok HI 0.500/- | **FAIL** HI 0.443/-; HI=0.443 V under 1e+09 ohm | ok HI 0.500/- |
| avens_s8 | tiel | ok LO -/0.001 | ok LO -/0.004 | ok LO -/0.000 | ok LO -/0.005 | ok LO -/0.000 |
| avens_s8 | xor2 | ok 163.3 ns X 0.500/0.000 | ok 982.8 ns X 0.500/0.000 | ok 64.23 ns X 0.500/0.000 | ok 6125 ns X 0.500/0.000 | ok 39.28 ns X 0.500/0.001 |
| avens_s8 | xnor2 | ok 175.6 ns Y 0.500/0.000 | ok 1004 ns Y 0.500/0.000 | ok 64.64 ns Y 0.500/0.000 | ok 6189 ns Y 0.500/0.000 | ok 39.72 ns Y 0.500/0.002 |
| avens_s8 | ha | ok 166.4 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1020 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 66.6 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 6349 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 40.47 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s8 | maj3 | ok 212.2 ns X 0.500/0.000 | ok 1045 ns X 0.500/0.000 | ok 75.57 ns X 0.500/0.000 | ok 6630 ns X 0.500/0.000 | ok 39.63 ns X 0.500/0.000 |
| avens_s8 | tinv | ok 541.7 ns Z 0.482/0.015 | ok 5364 ns Z 0.496/0.009 | ok 536.3 ns Z 0.493/0.004 | ok 5.259e+04 ns Z 0.495/0.001 | ok 179.9 ns Z 0.495/0.025 |
| avens_s8 | fa_mirror28 | ok 403.9 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1888 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 133.9 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.17e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 70.62 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s8 | schmitt_inv | ok 202.9 ns Y 0.500/-0.000; hysteresis ok 119 mV | ok 1138 ns Y 0.500/-0.000; hysteresis ok 121 mV | ok 83.44 ns Y 0.500/0.000; hysteresis ok 106 mV | ok 7769 ns Y 0.500/-0.000; hysteresis ok 134 mV | ok 44.52 ns Y 0.500/0.000; hysteresis ok 90 mV |
| avens_s8 | schmitt_buf | ok 234.8 ns X 0.500/0.000; hysteresis ok 115 mV | ok 1119 ns X 0.500/0.000; hysteresis ok 118 mV | ok 88.06 ns X 0.500/0.000; hysteresis ok 105 mV | ok 7602 ns X 0.500/0.000; hysteresis ok 129 mV | ok 40.52 ns X 0.500/0.000; hysteresis ok 90 mV |
| avens_s8 | schmitt_buf_lh | ok 359.2 ns X 0.500/0.000; hysteresis ok 37 mV | ok 1284 ns X 0.500/0.000; hysteresis ok 43 mV | ok 113.6 ns X 0.500/0.000; hysteresis **FAIL** 25 mV; hysteresis 24.8 mV < 5% of VDD | ok 9336 ns X 0.500/0.000; hysteresis ok 43 mV | ok 44.25 ns X 0.500/0.000; hysteresis ok 26 mV |
| avens_s8 | schmitt_buf_hl | ok 277.1 ns X 0.500/0.000; hysteresis ok 56 mV | ok 1285 ns X 0.500/0.000; hysteresis ok 66 mV | ok 85.9 ns X 0.500/0.000; hysteresis ok 52 mV | ok 7135 ns X 0.500/0.000; hysteresis ok 64 mV | ok 45.86 ns X 0.500/0.000; hysteresis ok 40 mV |
| avens_s8 | xor_3t | ok 244 ns X 0.462/0.091; restored ok X 0.500/0.000 | ok 1388 ns X 0.490/0.077; restored ok X 0.500/0.000 | **FAIL** 112.6 ns X 0.334/0.038; restored **FAIL** X 0.000/0.000; vector 3 01: X=0.334 V, model 1; vector 3 01: X=0.000 V, model 1 | **FAIL** 3.266e+04 ns X 0.117/0.152; restored **FAIL** X 0.000/0.000; vector 2 00: X=0.152 V, model 0; vector 3 01: X=0.000 V, model 1 | ok 98.83 ns X 0.489/0.005; restored ok X 0.500/0.000 |
| avens_s8 | gdi_f1 | **FAIL** 1148 ns Y 0.500/0.142; restored ok Y 0.500/0.000; vector 8 00: Y=0.142 V, model 0 | **FAIL** 3746 ns Y 0.500/0.123; restored ok Y 0.500/0.000; vector 8 00: Y=0.123 V, model 0 | ok 335 ns Y 0.500/0.086; restored ok Y 0.500/0.000 | **FAIL** 1.757e+05 ns Y 0.500/0.189; restored ok Y 0.500/0.000; vector 8 00: Y=0.189 V, model 0 | ok 71.64 ns Y 0.500/0.002; restored ok Y 0.500/0.000 |
| avens_s8 | gdi_f2 | **FAIL** 6962 ns Y 0.287/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.287 V, model 1 | **FAIL** 6.552e+04 ns Y 0.290/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.290 V, model 1 | **FAIL** 863.1 ns Y 0.385/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.385 V, model 1 | **FAIL** 4.697e+05 ns Y 0.286/0.000; restored ok Y 0.500/-0.000; vector 6 11: Y=0.286 V, model 1 | ok 243.1 ns Y 0.500/0.000; restored ok Y 0.500/0.000 |
| avens_s8 | fa_ptl8 | **FAIL** 5257 ns SUM 0.418/0.134, COUT 0.292/0.187; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 2 000: SUM=0.134 V, model 0 | **FAIL** 2.98e+04 ns SUM 0.473/0.116, COUT 0.312/0.164; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 2 000: SUM=0.116 V, model 0 | **FAIL** 1.654e+04 ns SUM 0.304/0.072, COUT 0.255/0.112; restored **FAIL** SUM 0.000/0.000, COUT 0.500/0.000; vector 1 100: SUM=0.336 V, model 1; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.533e+06 ns SUM 0.131/0.500, COUT 0.212/0.261; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.500; vector 1 100: SUM=0.131 V, model 1; vector 1 100: SUM=0.000 V, model 1 | **FAIL** 222.2 ns SUM 0.470/0.004, COUT 0.359/0.039; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 10 011: COUT=0.359 V, model 1 |
| avens_s8 | fa_ptl8r | ok 1.796e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.04e+05 ns SUM 0.500/0.000, COUT 0.500/0.000 | **FAIL** 1.763e+04 ns SUM 0.000/0.000, COUT 0.500/0.000; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.321e+06 ns SUM 0.000/0.500, COUT 0.000/0.500; vector 1 100: SUM=0.000 V, model 1 | ok 563.5 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s8 | fa_ptl6 | **FAIL** 1.989e+04 ns SUM 0.104/0.407, COUT 0.281/0.405; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.104 V, model 1; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.913e+05 ns SUM 0.103/0.474, COUT 0.280/0.473; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.103 V, model 1; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.665e+04 ns SUM 0.221/0.153, COUT 0.352/0.155; restored **FAIL** SUM 0.000/0.000, COUT 0.500/0.000; vector 1 10101: SUM=0.221 V, model 1; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.432e+06 ns SUM 0.132/0.306, COUT 0.285/0.334; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 0 00101: SUM=0.129 V, model 0; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.026e+04 ns SUM 0.265/0.035, COUT 0.368/0.034; restored **FAIL** SUM 0.000/0.000, COUT 0.500/0.000; vector 1 10101: SUM=0.265 V, model 1; vector 1 10101: SUM=0.000 V, model 1 |
| avens_s8 | fa_ptl10 | **FAIL** 1.963e+04 ns SUM 0.077/0.168, COUT 0.209/0.230; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 2 000: SUM=0.168 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 9.515e+04 ns SUM 0.410/0.144, COUT 0.246/0.211; restored **FAIL** SUM 0.500/0.000, COUT 0.005/0.497; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.005 V, model 1 | **FAIL** 4872 ns SUM 0.128/0.100, COUT 0.213/0.156; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.86e+06 ns SUM -0.010/0.218, COUT 0.142/0.275; restored **FAIL** SUM 0.000/0.000, COUT -0.000/0.500; vector 0 000: SUM=0.109 V, model 0; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1095 ns SUM 0.479/0.002, COUT 0.360/0.042; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.361 V, model 1 |
| avens_s8 | fa_gdi12 | **FAIL** 1.957e+04 ns SUM 0.075/0.167, COUT 0.111/0.224; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.553e+05 ns SUM 0.406/0.143, COUT 0.110/0.214; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.500; vector 2 000: SUM=0.143 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 5402 ns SUM 0.123/0.099, COUT 0.190/0.154; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.355e+06 ns SUM -0.011/0.217, COUT 0.132/0.236; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 0 000: SUM=0.109 V, model 0; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 8627 ns SUM 0.479/0.002, COUT 0.267/0.047; restored **FAIL** SUM 0.500/0.000, COUT 0.023/0.000; vector 4 110: COUT=0.267 V, model 1; vector 4 110: COUT=0.023 V, model 1 |
| avens_s8 | fa_serf | **FAIL** 1.977e+04 ns SUM 0.259/0.298, COUT 0.112/0.142; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.252 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 1.444e+05 ns SUM 0.262/0.427, COUT 0.114/0.123; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.378 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 2247 ns SUM 0.357/0.001, COUT 0.238/0.087; restored **FAIL** SUM 0.500/0.000, COUT 0.013/0.000; vector 4 110: COUT=0.243 V, model 1; vector 4 110: COUT=0.180 V, model 1 | **FAIL** 1.2e+06 ns SUM 0.263/0.007, COUT 0.114/0.189; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 1 100: COUT=0.131 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 3128 ns SUM 0.500/0.001, COUT 0.365/0.010; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.365 V, model 1 |
| avens_s8 | fa_tgh21 | ok 633.4 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 2362 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 196.8 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.712e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 80.35 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s8 | fa_tgh25 | ok 737.9 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 3089 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 215.5 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.864e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 103.3 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s8 | fa_tg20 | ok 583.2 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 2202 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 170.5 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.524e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 68.29 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s8 | nand2_1 | ok 118.4 ns Y 0.500/0.000 | ok 807.2 ns Y 0.500/0.000 | ok 28.99 ns Y 0.500/0.000 | ok 2515 ns Y 0.500/0.000 | ok 32.04 ns Y 0.500/0.002 |
| avens_s8 | nand2_2 | ok 76.61 ns Y 0.500/0.001 | ok 509.1 ns Y 0.500/0.000 | ok 15.68 ns Y 0.500/0.000 | ok 1320 ns Y 0.500/0.000 | ok 18.39 ns Y 0.500/0.002 |
| avens_s8 | nor2_1 | ok 131.2 ns Y 0.500/0.000 | ok 373.6 ns Y 0.500/0.000 | ok 54.07 ns Y 0.500/0.000 | ok 5236 ns Y 0.500/0.000 | ok 18.81 ns Y 0.500/0.000 |
| avens_s8 | aoi21_1 | ok 151.5 ns Y 0.500/0.000 | ok 956.8 ns Y 0.500/0.000 | ok 62.43 ns Y 0.500/0.000 | ok 5960 ns Y 0.500/0.000 | ok 38.59 ns Y 0.500/0.001 |
| avens_s8 | oai21_1 | ok 144.3 ns Y 0.500/0.000 | ok 910.7 ns Y 0.500/0.000 | ok 59.93 ns Y 0.500/0.000 | ok 5727 ns Y 0.500/0.000 | ok 37.2 ns Y 0.500/0.002 |
| avens_s8 | mux2_1 | ok 277.5 ns X 0.500/0.000 | ok 1413 ns X 0.500/0.000 | ok 96.48 ns X 0.500/0.000 | ok 8118 ns X 0.500/0.000 | ok 50.32 ns X 0.500/0.000 |
| avens_s8 | inv_8 | ok 14.4 ns Y 0.500/0.000 | ok 87.36 ns Y 0.500/0.000 | ok 5.159 ns Y 0.500/0.000 | ok 551.2 ns Y 0.500/0.000 | ok 3.838 ns Y 0.500/0.000 |
| avens_s8 | clkbuf_1 | ok 89.4 ns X 0.500/0.000 | ok 390 ns X 0.500/0.000 | ok 26.41 ns X 0.500/0.000 | ok 2210 ns X 0.500/0.000 | ok 13.93 ns X 0.500/0.000 |
| avens_s8 | dlxtp_1 | ok 206.4 ns Q 0.500/0.000 | ok 1122 ns Q 0.500/0.000 | ok 73.31 ns Q 0.500/0.000 | ok 6260 ns Q 0.500/0.000 | ok 42.25 ns Q 0.500/0.000 |
| avens_s8 | dfxtp_1 | ok 266.7 ns Q 0.500/0.000 | ok 1226 ns Q 0.500/0.000 | ok 84.01 ns Q 0.500/0.000 | ok 6654 ns Q 0.500/0.000 | ok 48.39 ns Q 0.500/0.000 |
| avens_s8 | tap | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) |
| avens_s8 | fill_1 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s8 | fill_2 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s8 | fill_4 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s8 | fill_8 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s10 | inv_1 | ok 47.92 ns Y 0.500/0.000 | ok 280.7 ns Y 0.500/0.000 | ok 16.46 ns Y 0.500/0.000 | ok 1798 ns Y 0.500/0.000 | ok 11.2 ns Y 0.500/0.000 |
| avens_s10 | inv_2 | ok 27.56 ns Y 0.500/0.000 | ok 162.8 ns Y 0.500/0.000 | ok 9.629 ns Y 0.500/0.000 | ok 1042 ns Y 0.500/0.000 | ok 6.742 ns Y 0.500/0.000 |
| avens_s10 | inv_4 | ok 19.35 ns Y 0.500/0.000 | ok 115.9 ns Y 0.500/0.000 | ok 6.829 ns Y 0.500/0.000 | ok 735.3 ns Y 0.500/0.000 | ok 4.934 ns Y 0.500/0.000 |
| avens_s10 | buf_1 | ok 91.13 ns X 0.499/0.000 | ok 395.9 ns X 0.500/0.000 | ok 26.98 ns X 0.500/0.000 | ok 2267 ns X 0.500/0.000 | ok 14.1 ns X 0.500/0.000 |
| avens_s10 | tieh | ok HI 0.499/- | ok HI 0.498/- | ok HI 0.500/- | **FAIL** HI 0.443/-; HI=0.443 V under 1e+09 ohm | ok HI 0.500/- |
| avens_s10 | tiel | ok LO -/0.001 | ok LO -/0.004 | ok LO -/0.000 | ok LO -/0.005 | ok LO -/0.000 |
| avens_s10 | xor2 | ok 165.9 ns X 0.500/0.000 | ok 1000 ns X 0.500/0.000 | ok 65.33 ns X 0.500/0.000 | ok 6229 ns X 0.500/0.000 | ok 39.85 ns X 0.500/0.001 |
| avens_s10 | xnor2 | ok 177.7 ns Y 0.500/0.000 | ok 1012 ns Y 0.500/0.000 | ok 64.92 ns Y 0.500/0.000 | ok 6216 ns Y 0.500/0.000 | ok 39.9 ns Y 0.500/0.002 |
| avens_s10 | ha | ok 169.5 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1044 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 68.12 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 6490 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 41.25 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s10 | maj3 | ok 212.9 ns X 0.500/0.000 | ok 1048 ns X 0.500/0.000 | ok 75.78 ns X 0.500/0.000 | ok 6645 ns X 0.500/0.000 | ok 39.71 ns X 0.500/0.000 |
| avens_s10 | tinv | ok 546.7 ns Z 0.482/0.015 | ok 5416 ns Z 0.496/0.009 | ok 541.5 ns Z 0.493/0.004 | ok 5.314e+04 ns Z 0.495/0.001 | ok 181.6 ns Z 0.495/0.025 |
| avens_s10 | fa_mirror28 | ok 402.3 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1880 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 133.3 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.166e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 70.37 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s10 | schmitt_inv | ok 210 ns Y 0.500/-0.000; hysteresis ok 119 mV | ok 1181 ns Y 0.500/-0.000; hysteresis ok 121 mV | ok 86.16 ns Y 0.500/0.000; hysteresis ok 106 mV | ok 8032 ns Y 0.500/-0.000; hysteresis ok 134 mV | ok 45.96 ns Y 0.500/0.000; hysteresis ok 90 mV |
| avens_s10 | schmitt_buf | ok 239.4 ns X 0.500/0.000; hysteresis ok 115 mV | ok 1140 ns X 0.500/0.000; hysteresis ok 118 mV | ok 89.65 ns X 0.500/0.000; hysteresis ok 104 mV | ok 7741 ns X 0.500/0.000; hysteresis ok 129 mV | ok 41.12 ns X 0.500/0.000; hysteresis ok 90 mV |
| avens_s10 | schmitt_buf_lh | ok 366.7 ns X 0.500/0.000; hysteresis ok 37 mV | ok 1310 ns X 0.500/0.000; hysteresis ok 43 mV | ok 116 ns X 0.500/0.000; hysteresis **FAIL** 25 mV; hysteresis 24.8 mV < 5% of VDD | ok 9570 ns X 0.500/0.000; hysteresis ok 43 mV | ok 45.11 ns X 0.500/0.000; hysteresis ok 26 mV |
| avens_s10 | schmitt_buf_hl | ok 282.1 ns X 0.500/0.000; hysteresis ok 56 mV | ok 1302 ns X 0.500/0.000; hysteresis ok 66 mV | ok 87.27 ns X 0.500/0.000; hysteresis ok 52 mV | ok 7272 ns X 0.500/0.000; hysteresis ok 64 mV | ok 46.37 ns X 0.500/0.000; hysteresis ok 40 mV |
| avens_s10 | xor_3t | ok 240.9 ns X 0.462/0.090; restored ok X 0.500/0.000 | ok 1367 ns X 0.490/0.076; restored ok X 0.500/0.000 | **FAIL** 111.9 ns X 0.334/0.037; restored **FAIL** X 0.000/0.000; vector 3 01: X=0.334 V, model 1; vector 3 01: X=0.000 V, model 1 | **FAIL** 3.175e+04 ns X 0.117/0.151; restored **FAIL** X 0.000/0.000; vector 2 00: X=0.151 V, model 0; vector 3 01: X=0.000 V, model 1 | ok 97.63 ns X 0.489/0.005; restored ok X 0.500/0.000 |
| avens_s10 | gdi_f1 | **FAIL** 1164 ns Y 0.500/0.143; restored ok Y 0.500/0.000; vector 8 00: Y=0.143 V, model 0 | **FAIL** 3804 ns Y 0.500/0.123; restored ok Y 0.500/0.000; vector 8 00: Y=0.123 V, model 0 | ok 339.3 ns Y 0.500/0.086; restored ok Y 0.500/0.000 | **FAIL** 1.782e+05 ns Y 0.500/0.189; restored ok Y 0.500/0.000; vector 8 00: Y=0.189 V, model 0 | ok 71.81 ns Y 0.500/0.002; restored ok Y 0.500/0.000 |
| avens_s10 | gdi_f2 | **FAIL** 7084 ns Y 0.286/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.286 V, model 1 | **FAIL** 6.665e+04 ns Y 0.289/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.289 V, model 1 | **FAIL** 877.3 ns Y 0.384/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.384 V, model 1 | **FAIL** 4.778e+05 ns Y 0.286/0.000; restored ok Y 0.500/-0.000; vector 6 11: Y=0.286 V, model 1 | ok 245.9 ns Y 0.500/0.000; restored ok Y 0.500/0.000 |
| avens_s10 | fa_ptl8 | **FAIL** 5247 ns SUM 0.418/0.135, COUT 0.292/0.187; restored **FAIL** SUM 0.500/0.000, COUT 0.500/0.027; vector 2 000: SUM=0.134 V, model 0; vector 9 001: COUT=0.027 V, model 0 | **FAIL** 3.005e+04 ns SUM 0.473/0.116, COUT 0.312/0.165; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 2 000: SUM=0.116 V, model 0 | **FAIL** 1.65e+04 ns SUM 0.304/0.072, COUT 0.255/0.112; restored **FAIL** SUM 0.000/0.000, COUT 0.500/0.000; vector 1 100: SUM=0.336 V, model 1; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.534e+06 ns SUM 0.131/0.500, COUT 0.211/0.262; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 100: SUM=0.131 V, model 1; vector 1 100: SUM=0.000 V, model 1 | **FAIL** 222.3 ns SUM 0.470/0.004, COUT 0.359/0.039; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 10 011: COUT=0.359 V, model 1 |
| avens_s10 | fa_ptl8r | ok 1.824e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.056e+05 ns SUM 0.500/0.000, COUT 0.500/0.000 | **FAIL** 1.822e+04 ns SUM 0.000/0.000, COUT 0.500/0.000; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.365e+06 ns SUM 0.000/0.500, COUT 0.000/0.500; vector 1 100: SUM=0.000 V, model 1 | ok 570.2 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s10 | fa_ptl6 | **FAIL** 1.755e+04 ns SUM 0.103/0.411, COUT 0.280/0.409; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.103 V, model 1; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.965e+05 ns SUM 0.102/0.475, COUT 0.279/0.474; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.102 V, model 1; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.702e+04 ns SUM 0.219/0.155, COUT 0.351/0.156; restored **FAIL** SUM 0.000/0.000, COUT 0.500/0.000; vector 1 10101: SUM=0.220 V, model 1; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.306e+06 ns SUM 0.131/0.307, COUT 0.285/0.335; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 0 00101: SUM=0.129 V, model 0; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.044e+04 ns SUM 0.265/0.035, COUT 0.368/0.034; restored **FAIL** SUM 0.000/0.000, COUT 0.500/0.000; vector 1 10101: SUM=0.265 V, model 1; vector 1 10101: SUM=0.000 V, model 1 |
| avens_s10 | fa_ptl10 | **FAIL** 1.025e+04 ns SUM 0.077/0.168, COUT 0.207/0.230; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 2 000: SUM=0.168 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 9.673e+04 ns SUM 0.410/0.144, COUT 0.244/0.211; restored **FAIL** SUM 0.500/0.000, COUT 0.001/0.500; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.001 V, model 1 | **FAIL** 4957 ns SUM 0.128/0.100, COUT 0.213/0.156; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.905e+06 ns SUM -0.012/0.218, COUT 0.140/0.274; restored **FAIL** SUM 0.000/0.000, COUT -0.000/0.500; vector 0 000: SUM=0.110 V, model 0; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1114 ns SUM 0.479/0.002, COUT 0.360/0.043; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.361 V, model 1 |
| avens_s10 | fa_gdi12 | **FAIL** 1.647e+04 ns SUM 0.075/0.167, COUT 0.109/0.224; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.587e+05 ns SUM 0.406/0.144, COUT 0.109/0.214; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 6112 ns SUM 0.123/0.099, COUT 0.189/0.155; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.375e+06 ns SUM -0.012/0.217, COUT 0.131/0.235; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 0 000: SUM=0.110 V, model 0; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 8818 ns SUM 0.479/0.002, COUT 0.266/0.047; restored **FAIL** SUM 0.500/0.000, COUT 0.018/0.000; vector 4 110: COUT=0.266 V, model 1; vector 4 110: COUT=0.018 V, model 1 |
| avens_s10 | fa_serf | **FAIL** 1.576e+04 ns SUM 0.258/0.307, COUT 0.111/0.143; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.263 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 1.474e+05 ns SUM 0.261/0.432, COUT 0.113/0.124; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.387 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 2299 ns SUM 0.355/0.001, COUT 0.237/0.088; restored **FAIL** SUM 0.500/0.000, COUT 0.003/0.000; vector 4 110: COUT=0.241 V, model 1; vector 4 110: COUT=0.032 V, model 1 | **FAIL** 1.225e+06 ns SUM 0.262/0.007, COUT 0.113/0.190; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 1 100: COUT=0.131 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 3198 ns SUM 0.500/0.001, COUT 0.365/0.010; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.365 V, model 1 |
| avens_s10 | fa_tgh21 | ok 647.7 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 2413 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 201.1 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.748e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 81.66 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s10 | fa_tgh25 | ok 744.1 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 3121 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 216 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.866e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 104.4 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s10 | fa_tg20 | ok 595.7 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 2247 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 174.1 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.557e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 69.21 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s10 | nand2_1 | ok 120.2 ns Y 0.500/0.000 | ok 818.8 ns Y 0.500/0.000 | ok 29.33 ns Y 0.500/0.000 | ok 2547 ns Y 0.500/0.000 | ok 32.41 ns Y 0.500/0.002 |
| avens_s10 | nand2_2 | ok 78.36 ns Y 0.500/0.001 | ok 520.6 ns Y 0.500/0.000 | ok 16.02 ns Y 0.500/0.000 | ok 1347 ns Y 0.500/0.000 | ok 18.76 ns Y 0.500/0.002 |
| avens_s10 | nor2_1 | ok 133.2 ns Y 0.500/0.000 | ok 378.7 ns Y 0.500/0.000 | ok 54.81 ns Y 0.500/0.000 | ok 5309 ns Y 0.500/0.000 | ok 18.99 ns Y 0.500/0.000 |
| avens_s10 | aoi21_1 | ok 153.2 ns Y 0.500/0.000 | ok 967 ns Y 0.500/0.000 | ok 63.07 ns Y 0.500/0.000 | ok 6021 ns Y 0.500/0.000 | ok 38.95 ns Y 0.500/0.001 |
| avens_s10 | oai21_1 | ok 146 ns Y 0.500/0.000 | ok 920.9 ns Y 0.500/0.000 | ok 60.59 ns Y 0.500/0.000 | ok 5792 ns Y 0.500/0.000 | ok 37.57 ns Y 0.500/0.002 |
| avens_s10 | mux2_1 | ok 276.2 ns X 0.500/0.000 | ok 1405 ns X 0.500/0.000 | ok 95.89 ns X 0.500/0.000 | ok 8051 ns X 0.500/0.000 | ok 50.11 ns X 0.500/0.000 |
| avens_s10 | inv_8 | ok 15.19 ns Y 0.500/0.000 | ok 92.12 ns Y 0.500/0.000 | ok 5.395 ns Y 0.500/0.000 | ok 580.4 ns Y 0.500/0.000 | ok 4.006 ns Y 0.500/0.000 |
| avens_s10 | clkbuf_1 | ok 91.13 ns X 0.499/0.000 | ok 395.9 ns X 0.500/0.000 | ok 26.98 ns X 0.500/0.000 | ok 2267 ns X 0.500/0.000 | ok 14.1 ns X 0.500/0.000 |
| avens_s10 | dlxtp_1 | ok 208.3 ns Q 0.500/0.000 | ok 1130 ns Q 0.500/0.000 | ok 73.85 ns Q 0.500/0.000 | ok 6304 ns Q 0.500/0.000 | ok 42.52 ns Q 0.500/0.000 |
| avens_s10 | dfxtp_1 | ok 271.7 ns Q 0.500/0.000 | ok 1086 ns Q 0.500/0.000 | ok 85.31 ns Q 0.500/0.000 | ok 6725 ns Q 0.500/0.000 | ok 49.22 ns Q 0.500/0.000 |
| avens_s10 | tap | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) |
| avens_s10 | fill_1 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s10 | fill_2 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s10 | fill_4 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s10 | fill_8 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s12 | inv_1 | ok 48.7 ns Y 0.500/0.000 | ok 285.3 ns Y 0.500/0.000 | ok 16.72 ns Y 0.500/0.000 | ok 1826 ns Y 0.500/0.000 | ok 11.37 ns Y 0.500/0.000 |
| avens_s12 | inv_2 | ok 28.14 ns Y 0.500/0.000 | ok 166.2 ns Y 0.500/0.000 | ok 9.82 ns Y 0.500/0.000 | ok 1064 ns Y 0.500/0.000 | ok 6.869 ns Y 0.500/0.000 |
| avens_s12 | inv_4 | ok 19.96 ns Y 0.500/0.000 | ok 119.5 ns Y 0.500/0.000 | ok 7.025 ns Y 0.500/0.000 | ok 757 ns Y 0.500/0.000 | ok 5.067 ns Y 0.500/0.000 |
| avens_s12 | buf_1 | ok 92.83 ns X 0.499/0.000 | ok 401.7 ns X 0.500/0.000 | ok 27.54 ns X 0.500/0.000 | ok 2322 ns X 0.500/0.000 | ok 14.27 ns X 0.500/0.000 |
| avens_s12 | tieh | ok HI 0.499/- | ok HI 0.498/- | ok HI 0.500/- | **FAIL** HI 0.443/-; HI=0.443 V under 1e+09 ohm | ok HI 0.500/- |
| avens_s12 | tiel | ok LO -/0.001 | ok LO -/0.004 | ok LO -/0.000 | ok LO -/0.005 | ok LO -/0.000 |
| avens_s12 | xor2 | ok 169 ns X 0.500/0.000 | ok 1020 ns X 0.500/0.000 | ok 66.57 ns X 0.500/0.000 | ok 6344 ns X 0.500/0.000 | ok 40.48 ns X 0.500/0.001 |
| avens_s12 | xnor2 | ok 180.5 ns Y 0.500/0.000 | ok 1023 ns Y 0.500/0.000 | ok 65.57 ns Y 0.500/0.000 | ok 6276 ns Y 0.500/0.000 | ok 40.25 ns Y 0.500/0.002 |
| avens_s12 | ha | ok 173 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1072 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 69.85 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 6657 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 42.14 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s12 | maj3 | ok 214.3 ns X 0.500/0.000 | ok 1055 ns X 0.500/0.000 | ok 76.22 ns X 0.500/0.000 | ok 6682 ns X 0.500/0.000 | ok 39.89 ns X 0.500/0.000 |
| avens_s12 | tinv | ok 553 ns Z 0.482/0.015 | ok 5476 ns Z 0.496/0.009 | ok 547.4 ns Z 0.493/0.004 | ok 5.382e+04 ns Z 0.495/0.001 | ok 183.6 ns Z 0.495/0.025 |
| avens_s12 | fa_mirror28 | ok 406.6 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1899 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 134.6 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.177e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 70.97 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s12 | schmitt_inv | ok 216.5 ns Y 0.500/-0.000; hysteresis ok 119 mV | ok 1221 ns Y 0.500/-0.000; hysteresis ok 121 mV | ok 88.68 ns Y 0.500/0.000; hysteresis ok 106 mV | ok 8271 ns Y 0.500/-0.000; hysteresis ok 134 mV | ok 47.29 ns Y 0.500/0.000; hysteresis ok 90 mV |
| avens_s12 | schmitt_buf | ok 244.6 ns X 0.500/0.000; hysteresis ok 115 mV | ok 1165 ns X 0.500/0.000; hysteresis ok 118 mV | ok 91.5 ns X 0.500/0.000; hysteresis ok 104 mV | ok 7889 ns X 0.500/0.000; hysteresis ok 129 mV | ok 41.9 ns X 0.500/0.000; hysteresis ok 90 mV |
| avens_s12 | schmitt_buf_lh | ok 371 ns X 0.500/0.000; hysteresis ok 37 mV | ok 1324 ns X 0.500/0.000; hysteresis ok 43 mV | ok 117.2 ns X 0.500/0.000; hysteresis **FAIL** 25 mV; hysteresis 24.6 mV < 5% of VDD | ok 9672 ns X 0.500/0.000; hysteresis ok 43 mV | ok 45.57 ns X 0.500/0.000; hysteresis ok 26 mV |
| avens_s12 | schmitt_buf_hl | ok 287.4 ns X 0.500/0.000; hysteresis ok 56 mV | ok 1322 ns X 0.500/0.000; hysteresis ok 66 mV | ok 88.71 ns X 0.500/0.000; hysteresis ok 52 mV | ok 7438 ns X 0.500/0.000; hysteresis ok 64 mV | ok 46.94 ns X 0.500/0.000; hysteresis ok 40 mV |
| avens_s12 | xor_3t | ok 240.3 ns X 0.462/0.090; restored ok X 0.500/0.000 | ok 1362 ns X 0.490/0.076; restored ok X 0.500/0.000 | **FAIL** 111.7 ns X 0.334/0.037; restored **FAIL** X 0.000/0.000; vector 3 01: X=0.334 V, model 1; vector 3 01: X=0.000 V, model 1 | **FAIL** 3.151e+04 ns X 0.117/0.151; restored **FAIL** X 0.000/0.000; vector 2 00: X=0.151 V, model 0; vector 3 01: X=0.000 V, model 1 | ok 97.35 ns X 0.489/0.005; restored ok X 0.500/0.000 |
| avens_s12 | gdi_f1 | **FAIL** 1180 ns Y 0.500/0.143; restored ok Y 0.500/0.000; vector 8 00: Y=0.143 V, model 0 | **FAIL** 3859 ns Y 0.500/0.124; restored ok Y 0.500/0.000; vector 8 00: Y=0.124 V, model 0 | ok 343.3 ns Y 0.500/0.087; restored ok Y 0.500/0.000 | **FAIL** 1.805e+05 ns Y 0.500/0.190; restored ok Y 0.500/0.000; vector 8 00: Y=0.190 V, model 0 | ok 71.96 ns Y 0.500/0.002; restored ok Y 0.500/0.000 |
| avens_s12 | gdi_f2 | **FAIL** 7204 ns Y 0.286/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.286 V, model 1 | **FAIL** 6.78e+04 ns Y 0.289/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.289 V, model 1 | **FAIL** 891.3 ns Y 0.383/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.383 V, model 1 | **FAIL** 4.857e+05 ns Y 0.285/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.285 V, model 1 | ok 248.6 ns Y 0.500/0.000; restored ok Y 0.500/0.000 |
| avens_s12 | fa_ptl8 | **FAIL** 5275 ns SUM 0.418/0.135, COUT 0.292/0.188; restored **FAIL** SUM 0.500/0.000, COUT 0.500/0.233; vector 2 000: SUM=0.135 V, model 0; vector 9 001: COUT=0.233 V, model 0 | **FAIL** 3.037e+04 ns SUM 0.473/0.116, COUT 0.312/0.165; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 2 000: SUM=0.116 V, model 0 | **FAIL** 1.659e+04 ns SUM 0.304/0.072, COUT 0.255/0.113; restored **FAIL** SUM 0.000/0.000, COUT 0.500/0.000; vector 1 100: SUM=0.336 V, model 1; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.543e+06 ns SUM 0.131/0.500, COUT 0.212/0.262; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 100: SUM=0.131 V, model 1; vector 1 100: SUM=0.000 V, model 1 | **FAIL** 223.4 ns SUM 0.470/0.004, COUT 0.359/0.039; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 10 011: COUT=0.359 V, model 1 |
| avens_s12 | fa_ptl8r | ok 1.857e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.075e+05 ns SUM 0.500/0.000, COUT 0.500/0.000 | **FAIL** 1.877e+04 ns SUM 0.000/0.000, COUT 0.500/0.000; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.33e+06 ns SUM 0.000/0.500, COUT 0.000/0.500; vector 1 100: SUM=0.000 V, model 1 | ok 575.7 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s12 | fa_ptl6 | **FAIL** 1.795e+04 ns SUM 0.102/0.414, COUT 0.279/0.413; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.102 V, model 1; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.117e+05 ns SUM 0.101/0.476, COUT 0.278/0.475; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 1 10101: SUM=0.101 V, model 1; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.738e+04 ns SUM 0.218/0.156, COUT 0.350/0.158; restored **FAIL** SUM 0.000/0.000, COUT 0.500/0.000; vector 1 10101: SUM=0.218 V, model 1; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.281e+06 ns SUM 0.130/0.308, COUT 0.284/0.335; restored **FAIL** SUM 0.000/0.500, COUT 0.500/0.500; vector 0 00101: SUM=0.129 V, model 0; vector 1 10101: SUM=0.000 V, model 1 | **FAIL** 1.063e+04 ns SUM 0.265/0.035, COUT 0.367/0.034; restored **FAIL** SUM 0.000/0.000, COUT 0.500/0.000; vector 1 10101: SUM=0.265 V, model 1; vector 1 10101: SUM=0.000 V, model 1 |
| avens_s12 | fa_ptl10 | **FAIL** 1.032e+04 ns SUM 0.077/0.169, COUT 0.204/0.230; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 2 000: SUM=0.169 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 9.832e+04 ns SUM 0.409/0.145, COUT 0.243/0.212; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.500; vector 2 000: SUM=0.145 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 5044 ns SUM 0.127/0.100, COUT 0.212/0.157; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.100 V, model 0; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.952e+06 ns SUM -0.013/0.218, COUT 0.138/0.274; restored **FAIL** SUM 0.000/0.000, COUT -0.000/0.500; vector 0 000: SUM=0.109 V, model 0; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1132 ns SUM 0.479/0.002, COUT 0.360/0.043; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.360 V, model 1 |
| avens_s12 | fa_gdi12 | **FAIL** 1.673e+04 ns SUM 0.074/0.168, COUT 0.108/0.224; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.168 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.621e+05 ns SUM 0.405/0.144, COUT 0.107/0.215; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 6798 ns SUM 0.122/0.100, COUT 0.188/0.156; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 1.395e+06 ns SUM -0.014/0.218, COUT 0.131/0.234; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 0 000: SUM=0.109 V, model 0; vector 3 010: SUM=0.000 V, model 1 | **FAIL** 9004 ns SUM 0.479/0.002, COUT 0.266/0.047; restored **FAIL** SUM 0.500/0.000, COUT 0.015/0.000; vector 4 110: COUT=0.266 V, model 1; vector 4 110: COUT=0.015 V, model 1 |
| avens_s12 | fa_serf | **FAIL** 1.609e+04 ns SUM 0.258/0.316, COUT 0.109/0.143; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.274 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 1.504e+05 ns SUM 0.260/0.437, COUT 0.112/0.124; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.395 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 2354 ns SUM 0.354/0.001, COUT 0.235/0.088; restored **FAIL** SUM 0.500/0.000, COUT 0.001/0.000; vector 4 110: COUT=0.240 V, model 1; vector 4 110: COUT=0.007 V, model 1 | **FAIL** 1.251e+06 ns SUM 0.262/0.007, COUT 0.113/0.190; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.377; vector 1 100: COUT=0.131 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 3269 ns SUM 0.500/0.001, COUT 0.365/0.010; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.365 V, model 1 |
| avens_s12 | fa_tgh21 | ok 662.9 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 2471 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 205.7 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.785e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 83.15 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s12 | fa_tgh25 | ok 762.6 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 3196 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 220 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.898e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 107.5 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s12 | fa_tg20 | ok 609.5 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 2300 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 178.1 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.59e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 70.47 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s12 | nand2_1 | ok 121.9 ns Y 0.500/0.000 | ok 829.8 ns Y 0.500/0.000 | ok 29.66 ns Y 0.500/0.000 | ok 2577 ns Y 0.500/0.000 | ok 32.76 ns Y 0.500/0.002 |
| avens_s12 | nand2_2 | ok 80.02 ns Y 0.500/0.002 | ok 531.6 ns Y 0.500/0.000 | ok 16.35 ns Y 0.500/0.000 | ok 1374 ns Y 0.500/0.000 | ok 19.13 ns Y 0.500/0.002 |
| avens_s12 | nor2_1 | ok 135 ns Y 0.500/0.000 | ok 383.1 ns Y 0.500/0.000 | ok 55.5 ns Y 0.500/0.000 | ok 5374 ns Y 0.500/0.000 | ok 19.15 ns Y 0.500/0.000 |
| avens_s12 | aoi21_1 | ok 154.9 ns Y 0.500/0.000 | ok 977.5 ns Y 0.500/0.000 | ok 63.73 ns Y 0.500/0.000 | ok 6083 ns Y 0.500/0.000 | ok 39.32 ns Y 0.500/0.001 |
| avens_s12 | oai21_1 | ok 147.8 ns Y 0.500/0.000 | ok 931.5 ns Y 0.500/0.000 | ok 61.28 ns Y 0.500/0.000 | ok 5859 ns Y 0.500/0.000 | ok 37.94 ns Y 0.500/0.002 |
| avens_s12 | mux2_1 | ok 278.3 ns X 0.500/0.000 | ok 1415 ns X 0.500/0.000 | ok 96.38 ns X 0.500/0.000 | ok 8078 ns X 0.500/0.000 | ok 50.32 ns X 0.500/0.000 |
| avens_s12 | inv_8 | ok 15.81 ns Y 0.500/0.000 | ok 95.8 ns Y 0.500/0.000 | ok 5.588 ns Y 0.500/0.000 | ok 602.8 ns Y 0.500/0.000 | ok 4.14 ns Y 0.500/0.000 |
| avens_s12 | clkbuf_1 | ok 92.83 ns X 0.499/0.000 | ok 401.7 ns X 0.500/0.000 | ok 27.54 ns X 0.500/0.000 | ok 2322 ns X 0.500/0.000 | ok 14.27 ns X 0.500/0.000 |
| avens_s12 | dlxtp_1 | ok 211.5 ns Q 0.500/0.000 | ok 1145 ns Q 0.500/0.000 | ok 74.91 ns Q 0.500/0.000 | ok 6400 ns Q 0.500/0.000 | ok 43.06 ns Q 0.500/0.000 |
| avens_s12 | dfxtp_1 | ok 278.1 ns Q 0.500/0.000 | ok 1290 ns Q 0.500/0.000 | ok 87.05 ns Q 0.500/0.000 | ok 6829 ns Q 0.500/0.000 | ok 50.27 ns Q 0.500/0.000 |
| avens_s12 | tap | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) |
| avens_s12 | fill_1 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s12 | fill_2 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s12 | fill_4 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s12 | fill_8 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |

Failing cell-slices per corner: tt 21 of 129, ss 21 of 129, ff 24 of 129, tt_n40C 30 of 129, tt_100C 15 of 129.

## Liberty per corner

A cell failing its proof, or its simulation at a corner, is in that corner's Liberty with `dont_use` and why.

| slice | corner | file | cells with timing | dont_use |
|---|---|---|---|---|
| avens_s8 | tt | `avens_s8__tt_025C_0v50.lib` | 27 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s8 | ss | `avens_s8__ss_025C_0v50.lib` | 27 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s8 | ff | `avens_s8__ff_025C_0v50.lib` | 25 | tinv, schmitt_buf_lh, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s8 | tt_n40C | `avens_s8__tt_n40C_0v50.lib` | 27 | tieh, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s8 | tt_100C | `avens_s8__tt_100C_0v50.lib` | 28 | tinv, gdi_f1, gdi_f2, fa_ptl8, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s10 | tt | `avens_s10__tt_025C_0v50.lib` | 27 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s10 | ss | `avens_s10__ss_025C_0v50.lib` | 27 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s10 | ff | `avens_s10__ff_025C_0v50.lib` | 26 | schmitt_buf_lh, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s10 | tt_n40C | `avens_s10__tt_n40C_0v50.lib` | 27 | tieh, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s10 | tt_100C | `avens_s10__tt_100C_0v50.lib` | 28 | tinv, gdi_f1, gdi_f2, fa_ptl8, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s12 | tt | `avens_s12__tt_025C_0v50.lib` | 27 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s12 | ss | `avens_s12__ss_025C_0v50.lib` | 27 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s12 | ff | `avens_s12__ff_025C_0v50.lib` | 25 | tinv, schmitt_buf_lh, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s12 | tt_n40C | `avens_s12__tt_n40C_0v50.lib` | 27 | tieh, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl8r, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |
| avens_s12 | tt_100C | `avens_s12__tt_100C_0v50.lib` | 28 | tinv, gdi_f1, gdi_f2, fa_ptl8, fa_ptl6, fa_ptl10, fa_gdi12, fa_serf |

## Vmin per cell

`make vmin` (`avens/vmin.py`): the lowest VDD, in 10 mV steps, at which every vector of the extracted
simulation meets its level bound (full swing 5%, reduced swing 20% of the rail, adders' COUT check), 25 C, avens_s8;
the kit's cells from their own layout extracted the same way. The vector period scales with the supply
as C V / I of the slower device (module docstring), from the cell's 0.5 V period. Search: 50 mV steps down
from 0.50 V (or up, if 0.50 V fails), then 10 mV steps; the first failing vector below Vmin is given.

| cell | Vmin tt V | Vmin ss V | period at Vmin tt / ss | fails below (tt) | fails below (ss) |
|---|---|---|---|---|---|
| avens_s8__inv_1 | 0.19 | 0.21 | 210 us / 2.01e+03 us | vector 1 1: Y=0.010 V, model 0 | vector 1 1: Y=0.010 V, model 0 |
| avens_s8__inv_2 | 0.19 | 0.21 | 210 us / 2.01e+03 us | vector 1 1: Y=0.010 V, model 0 | vector 1 1: Y=0.010 V, model 0 |
| avens_s8__inv_4 | 0.19 | 0.21 | 210 us / 2.01e+03 us | vector 1 1: Y=0.010 V, model 0 | vector 1 1: Y=0.010 V, model 0 |
| avens_s8__buf_1 | 0.19 | 0.21 | 210 us / 2.01e+03 us | vector 0 0: X=0.010 V, model 0 | vector 0 0: X=0.010 V, model 0 |
| avens_s8__xor2 | 0.24 | 0.25 | 710 us / 8.03e+03 us | vector 4 11: X=0.012 V, model 0 | vector 4 11: X=0.016 V, model 0 |
| avens_s8__xnor2 | 0.25 | 0.26 | 569 us / 6.36e+03 us | vector 1 10: Y=0.012 V, model 0 | vector 1 10: Y=0.015 V, model 0 |
| avens_s8__ha | 0.24 | 0.25 | 710 us / 8.03e+03 us | vector 4 11: SUM=0.012 V, model 0 | vector 4 11: SUM=0.016 V, model 0 |
| avens_s8__maj3 | 0.19 | 0.21 | 2.1e+03 us / 2.01e+04 us | vector 0 000: X=0.011 V, model 0 | vector 0 000: X=0.011 V, model 0 |
| avens_s8__tinv | 0.35 | 0.38 | 592 us / 3.62e+03 us | vector 0 00: Z=0.022 V, model 0 | vector 0 00: Z=0.022 V, model 0 |
| avens_s8__fa_mirror28 | 0.21 | 0.23 | 1.37e+03 us / 1.27e+04 us | vector 11 111: SUM=0.166 V, model 1 | vector 11 111: SUM=0.159 V, model 1 |
| avens_s8__schmitt_inv | 0.12 | 0.13 | 8.61e+03 us / 1.1e+05 us | vector 1 1: Y=0.008 V, model 0 | vector 1 1: Y=0.007 V, model 0 |
| avens_s8__schmitt_buf | 0.19 | 0.21 | 2.1e+03 us / 2.01e+04 us | vector 0 0: X=0.011 V, model 0 | vector 0 0: X=0.012 V, model 0 |
| avens_s8__schmitt_buf_lh | 0.17 | 0.15 | 3.2e+03 us / 7.38e+04 us | vector 0 0: X=0.008 V, model 0 | vector 0 0: X=0.009 V, model 0 |
| avens_s8__schmitt_buf_hl | 0.17 | 0.17 | 3.2e+03 us / 4.84e+04 us | vector 0 0: X=0.010 V, model 0 | vector 0 0: X=0.010 V, model 0 |
| avens_s8__xor_3t | 0.25 | 0.26 | 5.69e+03 us / 6.36e+04 us | vector 4 11: X=0.051 V, model 0 | vector 4 11: X=0.075 V, model 0 |
| avens_s8__gdi_f1 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__gdi_f2 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__fa_ptl8 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__fa_ptl8r | 0.20 | 0.23 | 1.7e+04 us / 1.27e+05 us | vector 4 110: SUM=0.031 V, model 0 | vector 4 110: SUM=0.220 V, model 0 |
| avens_s8__fa_ptl6 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__fa_ptl10 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__fa_gdi12 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__fa_serf | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__fa_tgh21 | 0.23 | 0.23 | 885 us / 1.27e+04 us | vector 8 101: SUM=0.014 V, model 0 | vector 8 101: SUM=0.012 V, model 0 |
| avens_s8__fa_tgh25 | 0.23 | 0.23 | 885 us / 1.27e+04 us | vector 8 101: SUM=0.014 V, model 0 | vector 8 101: SUM=0.012 V, model 0 |
| avens_s8__fa_tg20 | 0.21 | 0.21 | 1.37e+03 us / 2.01e+04 us | vector 8 101: SUM=0.014 V, model 0 | vector 8 101: SUM=0.012 V, model 0 |
| avens_s8__nand2_1 | 0.25 | 0.26 | 569 us / 6.36e+03 us | vector 4 11: Y=0.012 V, model 0 | vector 4 11: Y=0.015 V, model 0 |
| avens_s8__nand2_2 | 0.25 | 0.26 | 56.9 us / 636 us | vector 4 11: Y=0.015 V, model 0 | vector 4 11: Y=0.015 V, model 0 |
| avens_s8__nor2_1 | 0.19 | 0.21 | 2.1e+03 us / 2.01e+04 us | vector 1 10: Y=0.009 V, model 0 | vector 3 01: Y=0.011 V, model 0 |
| avens_s8__aoi21_1 | 0.24 | 0.25 | 710 us / 8.03e+03 us | vector 4 110: Y=0.012 V, model 0 | vector 4 110: Y=0.016 V, model 0 |
| avens_s8__oai21_1 | 0.25 | 0.26 | 569 us / 6.36e+03 us | vector 8 101: Y=0.012 V, model 0 | vector 8 101: Y=0.015 V, model 0 |
| avens_s8__mux2_1 | 0.19 | 0.21 | 2.1e+03 us / 2.01e+04 us | vector 0 000: X=0.011 V, model 0 | vector 0 000: X=0.011 V, model 0 |
| avens_s8__inv_8 | 0.19 | 0.21 | 210 us / 2.01e+03 us | vector 1 1: Y=0.010 V, model 0 | vector 1 1: Y=0.010 V, model 0 |
| avens_s8__clkbuf_1 | 0.19 | 0.21 | 210 us / 2.01e+03 us | vector 0 0: X=0.010 V, model 0 | vector 0 0: X=0.010 V, model 0 |
| avens_s8__dlxtp_1 | 0.19 | 0.21 | 2.1e+03 us / 2.01e+04 us | vector 0 01: Q=0.011 V, model 0 | vector 0 01: Q=0.011 V, model 0 |
| avens_s8__dfxtp_1 | 0.19 | 0.21 | 2.1e+03 us / 2.01e+04 us | vector 1 10: Q=0.011 V, model 0 | vector 1 10: Q=0.011 V, model 0 |
| sky130_fd_sc_hd__fa_1 | 0.23 | 0.32 | 8.85e+03 us / 1.54e+04 us | vector 5 010: SUM=0.209 V, model 1 | vector 9 001: SUM=0.283 V, model 1 |
| sky130_fd_sc_hd__xor2_1 | 0.25 | 0.24 | 5.69e+03 us / 1.01e+05 us | vector 3 01: X=0.227 V, model 1 | vector 3 01: X=0.218 V, model 1 |
| sky130_fd_sc_hd__maj3_1 | 0.17 | 0.20 | 3.2e+04 us / 2.51e+05 us | vector 8 101: X=0.152 V, model 1 | vector 4 110: X=0.178 V, model 1 |
