# Corners

Made by `make corners` (`python -m avens corners-report`). Extracted R+C simulation, VDD 0.5 V, 5 fF per
output, every single-input transition from every state; the bounds are SPEC 4.3's at every corner (full
swing within 5% of the rail; reduced swing within 20%, and through the extracted `schmitt_buf` within 5%).
tt and ss at 25 C are the proof (`reports/status.md`); the others are reported here and decide only
whether a cell has timing in that corner's Liberty. Vector periods: ff and tt 100 C use tt's, tt -40 C
ten times ss's (`avens/corners.py`). Each entry: verdict, worst 50%-50% delay, worst high/low level per
output in V, then the first failing vector.

| slice | cell | tt (tt 25 C) | ss (ss 25 C) | ff (ff 25 C) | tt_n40C (tt -40 C) | tt_100C (tt 100 C) |
|---|---|---|---|---|---|---|
| avens_s8 | inv_1 | ok 47.13 ns Y 0.500/0.000 | ok 276.6 ns Y 0.500/0.000 | ok 16.24 ns Y 0.500/0.000 | ok 1772 ns Y 0.500/0.000 | ok 11.07 ns Y 0.500/0.000 |
| avens_s8 | inv_2 | ok 26.97 ns Y 0.500/0.000 | ok 159.8 ns Y 0.500/0.000 | ok 9.473 ns Y 0.500/0.000 | ok 1024 ns Y 0.500/0.000 | ok 6.655 ns Y 0.500/0.000 |
| avens_s8 | inv_4 | ok 18.65 ns Y 0.500/0.000 | ok 112.2 ns Y 0.500/0.000 | ok 6.639 ns Y 0.500/0.000 | ok 714 ns Y 0.500/0.000 | ok 4.821 ns Y 0.500/0.000 |
| avens_s8 | buf_1 | ok 89.45 ns X 0.500/0.000 | ok 390.6 ns X 0.500/0.000 | ok 26.47 ns X 0.500/0.000 | ok 2216 ns X 0.500/0.000 | ok 13.98 ns X 0.500/0.000 |
| avens_s8 | tieh | ok HI 0.499/- | ok HI 0.498/- | ok HI 0.500/- | **FAIL** HI 0.443/-; HI=0.443 V under 1e+09 ohm | ok HI 0.500/- |
| avens_s8 | tiel | ok LO -/0.001 | ok LO -/0.004 | ok LO -/0.000 | ok LO -/0.005 | ok LO -/0.000 |
| avens_s8 | xor2 | ok 164.2 ns X 0.500/0.000 | ok 987.7 ns X 0.500/0.000 | ok 64.54 ns X 0.500/0.000 | ok 6159 ns X 0.500/0.000 | ok 39.81 ns X 0.500/0.001 |
| avens_s8 | xnor2 | ok 176.2 ns Y 0.500/0.000 | ok 1004 ns Y 0.500/0.000 | ok 64.98 ns Y 0.500/0.000 | ok 6224 ns Y 0.500/0.000 | ok 40.15 ns Y 0.500/0.002 |
| avens_s8 | ha | ok 167.3 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1025 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 66.89 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 6386 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 41.01 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s8 | maj3 | ok 212.5 ns X 0.500/0.000 | ok 1048 ns X 0.500/0.000 | ok 75.79 ns X 0.500/0.000 | ok 6681 ns X 0.500/0.000 | ok 40.55 ns X 0.500/0.000 |
| avens_s8 | tinv | ok 546.9 ns Z 0.482/0.015 | ok 5585 ns Z 0.496/0.009 | ok 547.9 ns Z 0.493/0.004 | ok 5.453e+04 ns Z 0.495/0.001 | ok 167.3 ns Z 0.495/0.025 |
| avens_s8 | fa_mirror28 | ok 404.3 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1890 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 133.7 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.165e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 70.44 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s8 | schmitt_inv | ok 203.2 ns Y 0.500/-0.000; hysteresis ok 119 mV | ok 1144 ns Y 0.500/-0.000; hysteresis ok 121 mV | ok 83.66 ns Y 0.500/0.000; hysteresis ok 106 mV | ok 7792 ns Y 0.500/-0.000; hysteresis ok 134 mV | ok 44.81 ns Y 0.500/0.000; hysteresis ok 91 mV |
| avens_s8 | schmitt_buf | ok 235.3 ns X 0.500/0.000; hysteresis ok 115 mV | ok 1125 ns X 0.500/0.000; hysteresis ok 118 mV | ok 88.19 ns X 0.500/0.000; hysteresis ok 105 mV | ok 7592 ns X 0.500/0.000; hysteresis ok 129 mV | ok 41.39 ns X 0.500/0.000; hysteresis ok 90 mV |
| avens_s8 | xor_3t | **FAIL** 431.3 ns X 0.462/0.107; restored ok X 0.500/0.000; vector 2 00: X=0.107 V, model 0 | ok 1808 ns X 0.490/0.092; restored ok X 0.500/0.000 | **FAIL** 162.6 ns X 0.334/0.052; restored ok X 0.500/0.000; vector 3 01: X=0.334 V, model 1 | **FAIL** 6.348e+04 ns X 0.117/0.164; restored **FAIL** X 0.000/0.000; vector 2 00: X=0.164 V, model 0; vector 3 01: X=0.000 V, model 1 | ok 83.01 ns X 0.489/0.002; restored ok X 0.500/0.000 |
| avens_s8 | gdi_f1 | **FAIL** 1156 ns Y 0.500/0.142; restored ok Y 0.500/0.000; vector 8 00: Y=0.142 V, model 0 | **FAIL** 3830 ns Y 0.500/0.123; restored ok Y 0.500/0.000; vector 8 00: Y=0.123 V, model 0 | ok 339.7 ns Y 0.500/0.086; restored ok Y 0.500/0.000 | **FAIL** 1.754e+05 ns Y 0.500/0.189; restored **FAIL** Y 0.500/0.500; vector 8 00: Y=0.189 V, model 0; vector 8 00: Y=0.500 V, model 0 | ok 78.3 ns Y 0.500/0.002; restored ok Y 0.500/0.000 |
| avens_s8 | gdi_f2 | **FAIL** 6968 ns Y 0.287/0.000; restored **FAIL** Y 0.000/0.000; vector 6 11: Y=0.287 V, model 1; vector 6 11: Y=0.000 V, model 1 | **FAIL** 6.556e+04 ns Y 0.290/0.000; restored **FAIL** Y 0.000/0.000; vector 6 11: Y=0.290 V, model 1; vector 6 11: Y=0.000 V, model 1 | **FAIL** 875.6 ns Y 0.385/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.385 V, model 1 | **FAIL** 4.696e+05 ns Y 0.286/0.000; restored **FAIL** Y 0.000/0.000; vector 6 11: Y=0.286 V, model 1; vector 6 11: Y=0.000 V, model 1 | ok 250.2 ns Y 0.500/0.000; restored ok Y 0.500/0.000 |
| avens_s8 | fa_ptl8 | **FAIL** 9684 ns SUM 0.080/0.167, COUT 0.249/0.227; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 7 001: SUM=0.000 V, model 1 | **FAIL** 9.898e+04 ns SUM 0.415/0.143, COUT 0.271/0.205; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.143 V, model 0; vector 8 101: COUT=0.000 V, model 1 | **FAIL** 3085 ns SUM 0.131/0.098, COUT 0.212/0.140; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 7 001: SUM=0.000 V, model 1 | **FAIL** 1.631e+06 ns SUM -0.017/0.217, COUT 0.249/0.273; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.500; vector 0 000: SUM=0.109 V, model 0; vector 2 000: SUM=0.500 V, model 0 | **FAIL** 609.9 ns SUM 0.479/0.002, COUT 0.359/0.037; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 10 011: COUT=0.359 V, model 1 |
| avens_s8 | fa_ptl10 | **FAIL** 1.963e+04 ns SUM 0.077/0.168, COUT 0.210/0.230; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.168 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 9.524e+04 ns SUM 0.410/0.144, COUT 0.246/0.211; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 4853 ns SUM 0.128/0.100, COUT 0.213/0.156; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 7 001: SUM=0.000 V, model 1 | **FAIL** 1.857e+06 ns SUM -0.010/0.218, COUT 0.143/0.275; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 0 000: SUM=0.109 V, model 0; vector 2 000: SUM=0.500 V, model 0 | **FAIL** 1100 ns SUM 0.479/0.002, COUT 0.360/0.042; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.361 V, model 1 |
| avens_s8 | fa_gdi12 | **FAIL** 1.96e+04 ns SUM 0.075/0.167, COUT 0.111/0.224; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.554e+05 ns SUM 0.406/0.143, COUT 0.110/0.214; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.143 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 5435 ns SUM 0.123/0.099, COUT 0.189/0.154; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.356e+06 ns SUM -0.011/0.217, COUT 0.132/0.236; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 0 000: SUM=0.109 V, model 0; vector 2 000: SUM=0.500 V, model 0 | **FAIL** 8634 ns SUM 0.479/0.002, COUT 0.267/0.047; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 4 110: COUT=0.267 V, model 1; vector 4 110: COUT=0.000 V, model 1 |
| avens_s8 | fa_serf | **FAIL** 1.977e+04 ns SUM 0.259/0.298, COUT 0.112/0.142; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.252 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 1.444e+05 ns SUM 0.262/0.427, COUT 0.114/0.123; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.378 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 2260 ns SUM 0.357/0.001, COUT 0.238/0.088; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 4 110: COUT=0.243 V, model 1; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.2e+06 ns SUM 0.263/0.007, COUT 0.114/0.189; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 1 100: COUT=0.135 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 3136 ns SUM 0.500/0.001, COUT 0.365/0.010; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.365 V, model 1 |
| avens_s8 | nand2_1 | ok 118.9 ns Y 0.500/0.000 | ok 811.7 ns Y 0.500/0.000 | ok 29.51 ns Y 0.500/0.000 | ok 2568 ns Y 0.500/0.000 | ok 32.5 ns Y 0.500/0.002 |
| avens_s8 | nand2_2 | ok 76.68 ns Y 0.500/0.001 | ok 509.9 ns Y 0.500/0.000 | ok 15.73 ns Y 0.500/0.000 | ok 1325 ns Y 0.500/0.000 | ok 18.44 ns Y 0.500/0.002 |
| avens_s8 | nor2_1 | ok 131.5 ns Y 0.500/0.000 | ok 378.4 ns Y 0.500/0.000 | ok 54.4 ns Y 0.500/0.000 | ok 5267 ns Y 0.500/0.000 | ok 19.23 ns Y 0.500/0.000 |
| avens_s8 | aoi21_1 | ok 151.9 ns Y 0.500/0.000 | ok 961.5 ns Y 0.500/0.000 | ok 62.7 ns Y 0.500/0.000 | ok 5993 ns Y 0.500/0.000 | ok 39.12 ns Y 0.500/0.001 |
| avens_s8 | oai21_1 | ok 144.6 ns Y 0.500/0.000 | ok 916.2 ns Y 0.500/0.000 | ok 60.22 ns Y 0.500/0.000 | ok 5760 ns Y 0.500/0.000 | ok 37.65 ns Y 0.500/0.002 |
| avens_s8 | mux2_1 | ok 278.1 ns X 0.500/0.000 | ok 1415 ns X 0.500/0.000 | ok 96.91 ns X 0.500/0.000 | ok 8202 ns X 0.500/0.000 | ok 51.36 ns X 0.500/0.000 |
| avens_s8 | inv_8 | ok 14.45 ns Y 0.500/0.000 | ok 88.1 ns Y 0.500/0.000 | ok 5.2 ns Y 0.500/0.000 | ok 557.4 ns Y 0.500/0.000 | ok 3.884 ns Y 0.500/0.000 |
| avens_s8 | clkbuf_1 | ok 89.45 ns X 0.500/0.000 | ok 390.6 ns X 0.500/0.000 | ok 26.47 ns X 0.500/0.000 | ok 2216 ns X 0.500/0.000 | ok 13.98 ns X 0.500/0.000 |
| avens_s8 | tap | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) |
| avens_s8 | fill_1 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s8 | fill_2 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s8 | fill_4 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s8 | fill_8 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s10 | inv_1 | ok 47.97 ns Y 0.500/0.000 | ok 281.5 ns Y 0.500/0.000 | ok 16.51 ns Y 0.500/0.000 | ok 1802 ns Y 0.500/0.000 | ok 11.25 ns Y 0.500/0.000 |
| avens_s10 | inv_2 | ok 27.61 ns Y 0.500/0.000 | ok 163.6 ns Y 0.500/0.000 | ok 9.68 ns Y 0.500/0.000 | ok 1048 ns Y 0.500/0.000 | ok 6.794 ns Y 0.500/0.000 |
| avens_s10 | inv_4 | ok 19.4 ns Y 0.500/0.000 | ok 116.6 ns Y 0.500/0.000 | ok 6.876 ns Y 0.500/0.000 | ok 740.9 ns Y 0.500/0.000 | ok 4.984 ns Y 0.500/0.000 |
| avens_s10 | buf_1 | ok 91.18 ns X 0.499/0.000 | ok 396.4 ns X 0.500/0.000 | ok 27.04 ns X 0.500/0.000 | ok 2273 ns X 0.500/0.000 | ok 14.15 ns X 0.500/0.000 |
| avens_s10 | tieh | ok HI 0.499/- | ok HI 0.498/- | ok HI 0.500/- | **FAIL** HI 0.443/-; HI=0.443 V under 1e+09 ohm | ok HI 0.500/- |
| avens_s10 | tiel | ok LO -/0.001 | ok LO -/0.004 | ok LO -/0.000 | ok LO -/0.005 | ok LO -/0.000 |
| avens_s10 | xor2 | ok 166.8 ns X 0.500/0.000 | ok 1005 ns X 0.500/0.000 | ok 65.64 ns X 0.500/0.000 | ok 6264 ns X 0.500/0.000 | ok 40.38 ns X 0.500/0.001 |
| avens_s10 | xnor2 | ok 178.3 ns Y 0.500/0.000 | ok 1012 ns Y 0.500/0.000 | ok 65.26 ns Y 0.500/0.000 | ok 6251 ns Y 0.500/0.000 | ok 40.32 ns Y 0.500/0.002 |
| avens_s10 | ha | ok 170.3 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1049 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 68.4 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 6529 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 41.79 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s10 | maj3 | ok 213.3 ns X 0.500/0.000 | ok 1051 ns X 0.500/0.000 | ok 76.01 ns X 0.500/0.000 | ok 6699 ns X 0.500/0.000 | ok 40.64 ns X 0.500/0.000 |
| avens_s10 | tinv | ok 552.3 ns Z 0.482/0.015 | ok 5643 ns Z 0.496/0.009 | ok 553.5 ns Z 0.493/0.004 | ok 5.513e+04 ns Z 0.495/0.001 | ok 168.8 ns Z 0.495/0.025 |
| avens_s10 | fa_mirror28 | ok 402.6 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1882 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 133.1 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.161e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 70.2 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s10 | schmitt_inv | ok 210.3 ns Y 0.500/-0.000; hysteresis ok 119 mV | ok 1187 ns Y 0.500/-0.000; hysteresis ok 121 mV | ok 86.39 ns Y 0.500/0.000; hysteresis ok 106 mV | ok 8055 ns Y 0.500/-0.000; hysteresis ok 134 mV | ok 46.22 ns Y 0.500/0.000; hysteresis ok 90 mV |
| avens_s10 | schmitt_buf | ok 239.8 ns X 0.500/0.000; hysteresis ok 115 mV | ok 1145 ns X 0.500/0.000; hysteresis ok 118 mV | ok 89.83 ns X 0.500/0.000; hysteresis ok 104 mV | ok 7756 ns X 0.500/0.000; hysteresis ok 129 mV | ok 42.09 ns X 0.500/0.000; hysteresis ok 90 mV |
| avens_s10 | xor_3t | **FAIL** 430.2 ns X 0.462/0.107; restored ok X 0.500/0.000; vector 2 00: X=0.107 V, model 0 | ok 1803 ns X 0.490/0.092; restored ok X 0.500/0.000 | **FAIL** 162.2 ns X 0.334/0.052; restored ok X 0.500/0.000; vector 3 01: X=0.334 V, model 1 | **FAIL** 6.333e+04 ns X 0.117/0.164; restored **FAIL** X 0.000/0.000; vector 2 00: X=0.164 V, model 0; vector 3 01: X=0.000 V, model 1 | ok 82.94 ns X 0.489/0.002; restored ok X 0.500/0.000 |
| avens_s10 | gdi_f1 | **FAIL** 1172 ns Y 0.500/0.143; restored ok Y 0.500/0.000; vector 8 00: Y=0.143 V, model 0 | **FAIL** 3887 ns Y 0.500/0.123; restored ok Y 0.500/0.000; vector 8 00: Y=0.123 V, model 0 | ok 344.6 ns Y 0.500/0.086; restored ok Y 0.500/0.000 | **FAIL** 1.778e+05 ns Y 0.500/0.189; restored **FAIL** Y 0.500/0.500; vector 8 00: Y=0.189 V, model 0; vector 8 00: Y=0.500 V, model 0 | ok 78.55 ns Y 0.500/0.002; restored ok Y 0.500/0.000 |
| avens_s10 | gdi_f2 | **FAIL** 7090 ns Y 0.286/0.000; restored **FAIL** Y 0.000/0.000; vector 6 11: Y=0.286 V, model 1; vector 6 11: Y=0.000 V, model 1 | **FAIL** 6.67e+04 ns Y 0.289/0.000; restored **FAIL** Y 0.000/0.000; vector 6 11: Y=0.289 V, model 1; vector 6 11: Y=0.000 V, model 1 | **FAIL** 889.9 ns Y 0.384/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.384 V, model 1 | **FAIL** 4.778e+05 ns Y 0.286/0.000; restored **FAIL** Y 0.000/0.000; vector 6 11: Y=0.286 V, model 1; vector 6 11: Y=0.000 V, model 1 | ok 253.4 ns Y 0.500/0.000; restored ok Y 0.500/0.000 |
| avens_s10 | fa_ptl8 | **FAIL** 9270 ns SUM 0.082/0.167, COUT 0.248/0.226; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 7 001: SUM=0.000 V, model 1 | **FAIL** 1.004e+05 ns SUM 0.417/0.143, COUT 0.271/0.205; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.143 V, model 0; vector 8 101: COUT=0.000 V, model 1 | **FAIL** 3080 ns SUM 0.133/0.098, COUT 0.212/0.140; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 7 001: SUM=0.000 V, model 1 | **FAIL** 1.782e+06 ns SUM -0.019/0.217, COUT 0.249/0.273; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.500; vector 0 000: SUM=0.109 V, model 0; vector 2 000: SUM=0.500 V, model 0 | **FAIL** 617.3 ns SUM 0.479/0.002, COUT 0.359/0.037; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 10 011: COUT=0.359 V, model 1 |
| avens_s10 | fa_ptl10 | **FAIL** 1.024e+04 ns SUM 0.077/0.168, COUT 0.207/0.230; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.168 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 9.682e+04 ns SUM 0.410/0.144, COUT 0.244/0.211; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 4940 ns SUM 0.128/0.100, COUT 0.213/0.156; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 4 110: COUT=0.004 V, model 1 | **FAIL** 1.904e+06 ns SUM -0.012/0.218, COUT 0.140/0.274; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 0 000: SUM=0.110 V, model 0; vector 2 000: SUM=0.500 V, model 0 | **FAIL** 1119 ns SUM 0.479/0.002, COUT 0.360/0.043; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.361 V, model 1 |
| avens_s10 | fa_gdi12 | **FAIL** 1.648e+04 ns SUM 0.075/0.167, COUT 0.109/0.224; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.589e+05 ns SUM 0.406/0.144, COUT 0.109/0.214; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 6145 ns SUM 0.123/0.099, COUT 0.189/0.155; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.377e+06 ns SUM -0.012/0.217, COUT 0.131/0.235; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 0 000: SUM=0.110 V, model 0; vector 2 000: SUM=0.500 V, model 0 | **FAIL** 8825 ns SUM 0.479/0.002, COUT 0.266/0.047; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 4 110: COUT=0.266 V, model 1; vector 4 110: COUT=0.000 V, model 1 |
| avens_s10 | fa_serf | **FAIL** 1.577e+04 ns SUM 0.258/0.308, COUT 0.111/0.143; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.263 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 1.474e+05 ns SUM 0.261/0.432, COUT 0.113/0.124; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.387 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 2313 ns SUM 0.355/0.001, COUT 0.237/0.088; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 4 110: COUT=0.241 V, model 1; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.226e+06 ns SUM 0.262/0.007, COUT 0.113/0.190; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 1 100: COUT=0.135 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 3206 ns SUM 0.500/0.001, COUT 0.365/0.010; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.365 V, model 1 |
| avens_s10 | nand2_1 | ok 120.7 ns Y 0.500/0.000 | ok 823.4 ns Y 0.500/0.000 | ok 29.85 ns Y 0.500/0.000 | ok 2596 ns Y 0.500/0.000 | ok 32.88 ns Y 0.500/0.002 |
| avens_s10 | nand2_2 | ok 78.43 ns Y 0.500/0.001 | ok 521.5 ns Y 0.500/0.000 | ok 16.07 ns Y 0.500/0.000 | ok 1353 ns Y 0.500/0.000 | ok 18.82 ns Y 0.500/0.002 |
| avens_s10 | nor2_1 | ok 133.5 ns Y 0.500/0.000 | ok 383.3 ns Y 0.500/0.000 | ok 55.17 ns Y 0.500/0.000 | ok 5343 ns Y 0.500/0.000 | ok 19.41 ns Y 0.500/0.000 |
| avens_s10 | aoi21_1 | ok 153.6 ns Y 0.500/0.000 | ok 971.7 ns Y 0.500/0.000 | ok 63.35 ns Y 0.500/0.000 | ok 6054 ns Y 0.500/0.000 | ok 39.48 ns Y 0.500/0.001 |
| avens_s10 | oai21_1 | ok 146.3 ns Y 0.500/0.000 | ok 926.5 ns Y 0.500/0.000 | ok 60.89 ns Y 0.500/0.000 | ok 5826 ns Y 0.500/0.000 | ok 38.01 ns Y 0.500/0.002 |
| avens_s10 | mux2_1 | ok 276.8 ns X 0.500/0.000 | ok 1406 ns X 0.500/0.000 | ok 96.28 ns X 0.500/0.000 | ok 8129 ns X 0.500/0.000 | ok 51.1 ns X 0.500/0.000 |
| avens_s10 | inv_8 | ok 15.24 ns Y 0.500/0.000 | ok 92.85 ns Y 0.500/0.000 | ok 5.448 ns Y 0.500/0.000 | ok 585.6 ns Y 0.500/0.000 | ok 4.053 ns Y 0.500/0.000 |
| avens_s10 | clkbuf_1 | ok 91.18 ns X 0.499/0.000 | ok 396.4 ns X 0.500/0.000 | ok 27.04 ns X 0.500/0.000 | ok 2273 ns X 0.500/0.000 | ok 14.15 ns X 0.500/0.000 |
| avens_s10 | tap | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) |
| avens_s10 | fill_1 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s10 | fill_2 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s10 | fill_4 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s10 | fill_8 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s12 | inv_1 | ok 48.75 ns Y 0.500/0.000 | ok 286 ns Y 0.500/0.000 | ok 16.77 ns Y 0.500/0.000 | ok 1831 ns Y 0.500/0.000 | ok 11.42 ns Y 0.500/0.000 |
| avens_s12 | inv_2 | ok 28.19 ns Y 0.500/0.000 | ok 166.9 ns Y 0.500/0.000 | ok 9.867 ns Y 0.500/0.000 | ok 1069 ns Y 0.500/0.000 | ok 6.921 ns Y 0.500/0.000 |
| avens_s12 | inv_4 | ok 20.01 ns Y 0.500/0.000 | ok 120.3 ns Y 0.500/0.000 | ok 7.071 ns Y 0.500/0.000 | ok 762.9 ns Y 0.500/0.000 | ok 5.116 ns Y 0.500/0.000 |
| avens_s12 | buf_1 | ok 92.88 ns X 0.499/0.000 | ok 402.3 ns X 0.500/0.000 | ok 27.59 ns X 0.500/0.000 | ok 2327 ns X 0.500/0.000 | ok 14.32 ns X 0.500/0.000 |
| avens_s12 | tieh | ok HI 0.499/- | ok HI 0.498/- | ok HI 0.500/- | **FAIL** HI 0.443/-; HI=0.443 V under 1e+09 ohm | ok HI 0.500/- |
| avens_s12 | tiel | ok LO -/0.001 | ok LO -/0.004 | ok LO -/0.000 | ok LO -/0.005 | ok LO -/0.000 |
| avens_s12 | xor2 | ok 169.8 ns X 0.500/0.000 | ok 1025 ns X 0.500/0.000 | ok 66.86 ns X 0.500/0.000 | ok 6383 ns X 0.500/0.000 | ok 41.01 ns X 0.500/0.001 |
| avens_s12 | xnor2 | ok 181.1 ns Y 0.500/0.000 | ok 1023 ns Y 0.500/0.000 | ok 65.9 ns Y 0.500/0.000 | ok 6311 ns Y 0.500/0.000 | ok 40.67 ns Y 0.500/0.002 |
| avens_s12 | ha | ok 173.8 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1077 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 70.13 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 6694 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 42.68 ns SUM 0.500/0.001, COUT 0.500/0.000 |
| avens_s12 | maj3 | ok 214.7 ns X 0.500/0.000 | ok 1058 ns X 0.500/0.000 | ok 76.47 ns X 0.500/0.000 | ok 6746 ns X 0.500/0.000 | ok 40.84 ns X 0.500/0.000 |
| avens_s12 | tinv | ok 558.4 ns Z 0.482/0.015 | ok 5709 ns Z 0.496/0.009 | ok 559.9 ns Z 0.493/0.004 | ok 5.578e+04 ns Z 0.495/0.001 | ok 170.5 ns Z 0.495/0.025 |
| avens_s12 | fa_mirror28 | ok 406.9 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1901 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 134.5 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 1.172e+04 ns SUM 0.500/0.000, COUT 0.500/0.000 | ok 70.78 ns SUM 0.500/0.000, COUT 0.500/0.000 |
| avens_s12 | schmitt_inv | ok 216.8 ns Y 0.500/-0.000; hysteresis ok 119 mV | ok 1227 ns Y 0.500/-0.000; hysteresis ok 121 mV | ok 88.9 ns Y 0.500/0.000; hysteresis ok 106 mV | ok 8296 ns Y 0.500/-0.000; hysteresis ok 134 mV | ok 47.54 ns Y 0.500/0.000; hysteresis ok 91 mV |
| avens_s12 | schmitt_buf | ok 245 ns X 0.500/0.000; hysteresis ok 115 mV | ok 1170 ns X 0.500/0.000; hysteresis ok 118 mV | ok 91.73 ns X 0.500/0.000; hysteresis ok 104 mV | ok 7925 ns X 0.500/0.000; hysteresis ok 129 mV | ok 42.89 ns X 0.500/0.000; hysteresis ok 90 mV |
| avens_s12 | xor_3t | **FAIL** 432.6 ns X 0.462/0.107; restored ok X 0.500/0.000; vector 2 00: X=0.107 V, model 0 | ok 1810 ns X 0.490/0.092; restored ok X 0.500/0.000 | **FAIL** 162.7 ns X 0.334/0.052; restored ok X 0.500/0.000; vector 3 01: X=0.334 V, model 1 | **FAIL** 6.37e+04 ns X 0.117/0.164; restored **FAIL** X 0.000/0.000; vector 2 00: X=0.164 V, model 0; vector 3 01: X=0.000 V, model 1 | ok 83.05 ns X 0.489/0.002; restored ok X 0.500/0.000 |
| avens_s12 | gdi_f1 | **FAIL** 1187 ns Y 0.500/0.143; restored ok Y 0.500/0.000; vector 8 00: Y=0.143 V, model 0 | **FAIL** 3941 ns Y 0.500/0.124; restored ok Y 0.500/0.000; vector 8 00: Y=0.124 V, model 0 | ok 349.3 ns Y 0.500/0.087; restored ok Y 0.500/0.000 | **FAIL** 1.801e+05 ns Y 0.500/0.190; restored **FAIL** Y 0.500/0.500; vector 8 00: Y=0.190 V, model 0; vector 8 00: Y=0.500 V, model 0 | ok 78.77 ns Y 0.500/0.002; restored ok Y 0.500/0.000 |
| avens_s12 | gdi_f2 | **FAIL** 7210 ns Y 0.286/0.000; restored **FAIL** Y 0.000/0.000; vector 6 11: Y=0.286 V, model 1; vector 6 11: Y=0.000 V, model 1 | **FAIL** 6.781e+04 ns Y 0.289/0.000; restored **FAIL** Y 0.000/0.000; vector 6 11: Y=0.289 V, model 1; vector 6 11: Y=0.000 V, model 1 | **FAIL** 903.7 ns Y 0.383/0.000; restored ok Y 0.500/0.000; vector 6 11: Y=0.383 V, model 1 | **FAIL** 4.858e+05 ns Y 0.285/0.000; restored **FAIL** Y 0.000/0.000; vector 6 11: Y=0.285 V, model 1; vector 6 11: Y=0.000 V, model 1 | ok 256.5 ns Y 0.500/0.000; restored ok Y 0.500/0.000 |
| avens_s12 | fa_ptl8 | **FAIL** 8917 ns SUM 0.082/0.167, COUT 0.248/0.226; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.167 V, model 0; vector 7 001: SUM=0.000 V, model 1 | **FAIL** 1.019e+05 ns SUM 0.416/0.144, COUT 0.270/0.205; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 8 101: COUT=0.000 V, model 1 | **FAIL** 3104 ns SUM 0.133/0.099, COUT 0.211/0.140; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 7 001: SUM=0.000 V, model 1 | **FAIL** 1.938e+06 ns SUM -0.021/0.217, COUT 0.250/0.273; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.500; vector 0 000: SUM=0.109 V, model 0; vector 2 000: SUM=0.500 V, model 0 | **FAIL** 625.2 ns SUM 0.479/0.002, COUT 0.359/0.037; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 10 011: COUT=0.359 V, model 1 |
| avens_s12 | fa_ptl10 | **FAIL** 1.03e+04 ns SUM 0.077/0.169, COUT 0.204/0.230; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.169 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 9.841e+04 ns SUM 0.409/0.145, COUT 0.243/0.212; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.145 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 5027 ns SUM 0.127/0.100, COUT 0.212/0.157; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.100 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.95e+06 ns SUM -0.013/0.218, COUT 0.138/0.274; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 0 000: SUM=0.109 V, model 0; vector 2 000: SUM=0.500 V, model 0 | **FAIL** 1139 ns SUM 0.479/0.002, COUT 0.360/0.043; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.360 V, model 1 |
| avens_s12 | fa_gdi12 | **FAIL** 1.674e+04 ns SUM 0.074/0.168, COUT 0.108/0.224; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.168 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.622e+05 ns SUM 0.405/0.144, COUT 0.107/0.215; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 2 000: SUM=0.144 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 6829 ns SUM 0.122/0.100, COUT 0.188/0.156; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.000; vector 3 010: SUM=0.333 V, model 1; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.396e+06 ns SUM -0.014/0.218, COUT 0.131/0.234; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 0 000: SUM=0.110 V, model 0; vector 2 000: SUM=0.500 V, model 0 | **FAIL** 9011 ns SUM 0.479/0.002, COUT 0.266/0.047; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 4 110: COUT=0.266 V, model 1; vector 4 110: COUT=0.000 V, model 1 |
| avens_s12 | fa_serf | **FAIL** 1.609e+04 ns SUM 0.258/0.316, COUT 0.109/0.143; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.274 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 1.505e+05 ns SUM 0.260/0.437, COUT 0.112/0.124; restored **FAIL** SUM 0.000/0.500, COUT 0.000/0.000; vector 4 110: SUM=0.396 V, model 0; vector 4 110: SUM=0.500 V, model 0 | **FAIL** 2367 ns SUM 0.354/0.001, COUT 0.235/0.088; restored **FAIL** SUM 0.500/0.000, COUT 0.000/0.000; vector 4 110: COUT=0.240 V, model 1; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 1.251e+06 ns SUM 0.262/0.007, COUT 0.113/0.190; restored **FAIL** SUM 0.000/0.000, COUT 0.000/0.500; vector 1 100: COUT=0.135 V, model 0; vector 4 110: COUT=0.000 V, model 1 | **FAIL** 3277 ns SUM 0.500/0.001, COUT 0.365/0.010; restored ok SUM 0.500/0.000, COUT 0.500/0.000; vector 4 110: COUT=0.365 V, model 1 |
| avens_s12 | nand2_1 | ok 122.3 ns Y 0.500/0.000 | ok 834.5 ns Y 0.500/0.000 | ok 30.18 ns Y 0.500/0.000 | ok 2623 ns Y 0.500/0.000 | ok 33.24 ns Y 0.500/0.002 |
| avens_s12 | nand2_2 | ok 80.09 ns Y 0.500/0.002 | ok 532.4 ns Y 0.500/0.000 | ok 16.4 ns Y 0.500/0.000 | ok 1379 ns Y 0.500/0.000 | ok 19.18 ns Y 0.500/0.002 |
| avens_s12 | nor2_1 | ok 135.3 ns Y 0.500/0.000 | ok 387.6 ns Y 0.500/0.000 | ok 55.85 ns Y 0.500/0.000 | ok 5409 ns Y 0.500/0.000 | ok 19.57 ns Y 0.500/0.000 |
| avens_s12 | aoi21_1 | ok 155.3 ns Y 0.500/0.000 | ok 982.2 ns Y 0.500/0.000 | ok 64.03 ns Y 0.500/0.000 | ok 6117 ns Y 0.500/0.000 | ok 39.85 ns Y 0.500/0.001 |
| avens_s12 | oai21_1 | ok 148.1 ns Y 0.500/0.000 | ok 937.1 ns Y 0.500/0.000 | ok 61.57 ns Y 0.500/0.000 | ok 5892 ns Y 0.500/0.000 | ok 38.38 ns Y 0.500/0.002 |
| avens_s12 | mux2_1 | ok 278.8 ns X 0.500/0.000 | ok 1414 ns X 0.500/0.000 | ok 96.76 ns X 0.500/0.000 | ok 8160 ns X 0.500/0.000 | ok 51.35 ns X 0.500/0.000 |
| avens_s12 | inv_8 | ok 15.86 ns Y 0.500/0.000 | ok 96.57 ns Y 0.500/0.000 | ok 5.643 ns Y 0.500/0.000 | ok 607.9 ns Y 0.500/0.000 | ok 4.186 ns Y 0.500/0.000 |
| avens_s12 | clkbuf_1 | ok 92.88 ns X 0.499/0.000 | ok 402.3 ns X 0.500/0.000 | ok 27.59 ns X 0.500/0.000 | ok 2327 ns X 0.500/0.000 | ok 14.32 ns X 0.500/0.000 |
| avens_s12 | tap | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) | ok (no corner dependence: tapped inv_1: bodies on rails) |
| avens_s12 | fill_1 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s12 | fill_2 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s12 | fill_4 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |
| avens_s12 | fill_8 | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) | ok (no corner dependence: no devices; rails apart (LVS)) |

Failing cell-slices per corner: tt 21 of 102, ss 18 of 102, ff 18 of 102, tt_n40C 24 of 102, tt_100C 12 of 102.

## Liberty per corner

A cell failing its proof, or its simulation at a corner, is in that corner's Liberty with `dont_use` and why.

| slice | corner | file | cells with timing | dont_use |
|---|---|---|---|---|
| avens_s8 | tt | `avens_s8__tt_025C_0v50.lib` | 20 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s8 | ss | `avens_s8__ss_025C_0v50.lib` | 20 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s8 | ff | `avens_s8__ff_025C_0v50.lib` | 19 | tinv, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s8 | tt_n40C | `avens_s8__tt_n40C_0v50.lib` | 20 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s8 | tt_100C | `avens_s8__tt_100C_0v50.lib` | 19 | tinv, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s10 | tt | `avens_s10__tt_025C_0v50.lib` | 20 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s10 | ss | `avens_s10__ss_025C_0v50.lib` | 20 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s10 | ff | `avens_s10__ff_025C_0v50.lib` | 19 | tinv, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s10 | tt_n40C | `avens_s10__tt_n40C_0v50.lib` | 20 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s10 | tt_100C | `avens_s10__tt_100C_0v50.lib` | 19 | tinv, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s12 | tt | `avens_s12__tt_025C_0v50.lib` | 20 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s12 | ss | `avens_s12__ss_025C_0v50.lib` | 20 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s12 | ff | `avens_s12__ff_025C_0v50.lib` | 19 | tinv, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s12 | tt_n40C | `avens_s12__tt_n40C_0v50.lib` | 20 | xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |
| avens_s12 | tt_100C | `avens_s12__tt_100C_0v50.lib` | 19 | tinv, xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12, fa_serf |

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
| avens_s8__xor_3t | > 1.00 | 0.22 | - / 1.6e+05 us | fails up to 1.0 V | vector 4 11: X=0.054 V, model 0 |
| avens_s8__gdi_f1 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__gdi_f2 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__fa_ptl8 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__fa_ptl10 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__fa_gdi12 | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__fa_serf | > 1.00 | > 1.00 | - / - | fails up to 1.0 V | fails up to 1.0 V |
| avens_s8__nand2_1 | 0.25 | 0.26 | 569 us / 6.36e+03 us | vector 4 11: Y=0.012 V, model 0 | vector 4 11: Y=0.015 V, model 0 |
| avens_s8__nand2_2 | 0.25 | 0.26 | 56.9 us / 636 us | vector 4 11: Y=0.015 V, model 0 | vector 4 11: Y=0.015 V, model 0 |
| avens_s8__nor2_1 | 0.19 | 0.21 | 2.1e+03 us / 2.01e+04 us | vector 1 10: Y=0.009 V, model 0 | vector 3 01: Y=0.011 V, model 0 |
| avens_s8__aoi21_1 | 0.24 | 0.25 | 710 us / 8.03e+03 us | vector 4 110: Y=0.012 V, model 0 | vector 4 110: Y=0.016 V, model 0 |
| avens_s8__oai21_1 | 0.25 | 0.26 | 569 us / 6.36e+03 us | vector 8 101: Y=0.012 V, model 0 | vector 8 101: Y=0.015 V, model 0 |
| avens_s8__mux2_1 | 0.19 | 0.21 | 2.1e+03 us / 2.01e+04 us | vector 0 000: X=0.011 V, model 0 | vector 0 000: X=0.011 V, model 0 |
| avens_s8__inv_8 | 0.19 | 0.21 | 210 us / 2.01e+03 us | vector 1 1: Y=0.010 V, model 0 | vector 1 1: Y=0.010 V, model 0 |
| avens_s8__clkbuf_1 | 0.19 | 0.21 | 210 us / 2.01e+03 us | vector 0 0: X=0.010 V, model 0 | vector 0 0: X=0.010 V, model 0 |
| sky130_fd_sc_hd__fa_1 | 0.23 | 0.32 | 8.85e+03 us / 1.54e+04 us | vector 5 010: SUM=0.209 V, model 1 | vector 9 001: SUM=0.283 V, model 1 |
| sky130_fd_sc_hd__xor2_1 | 0.25 | 0.24 | 5.69e+03 us / 1.01e+05 us | vector 3 01: X=0.227 V, model 1 | vector 3 01: X=0.218 V, model 1 |
| sky130_fd_sc_hd__maj3_1 | 0.17 | 0.20 | 3.2e+04 us / 2.51e+05 us | vector 8 101: X=0.152 V, model 1 | vector 4 110: X=0.178 V, model 1 |
