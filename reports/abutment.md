# Abutment: seeded random rows

`python -m avens abut SLICE [--seed N]` writes its slice's section. Three rows share rails: the
middle row N, the rows below and above mirrored (FS). Both decks run on the flattened rows; every
count must be 0 (tests/test_abut.py).

## avens_s8
- seed 1; 119 instances in 3 rows of 99.36 um: 62 logic instances of 31 cells (each at least 2 times, with different neighbours), 29 mirrored left-right, 40 fills, taps per row 5/7/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 5.1 s, Magic 2.3 s, KLayout 4.9 s
- rows (' = mirrored left-right):
  - below (FS): tap fill_1 tiel clkbuf_1' inv_1 fill_8 inv_1' fill_1 xnor2' fa_mirror28 fa_serf tap fa_gdi12 fill_2 nor2_1 fill_1 schmitt_inv fa_tg20 tap fill_8 tinv' fill_4 aoi21_1 maj3' fill_8 nand2_1 fill_2 gdi_f2' fill_1 tap ha fill_8 tap aoi21_1' inv_4' fill_4 inv_4' fill_4 nand2_2' fill_1 fill_2 fill_1
  - middle (N): fill_2 tap fa_tgh21' fill_1 mux2_1 fill_1 gdi_f2' tap fa_ptl10' oai21_1' fa_serf fill_2 gdi_f1' fill_2 maj3 fill_1 tap fa_ptl10 schmitt_buf fill_2 tap schmitt_buf' buf_1' fill_2 clkbuf_1' fill_2 buf_1' fa_mirror28' fa_gdi12 tap fill_8 xor2 tiel tap fill_8 inv_2 fill_8 tap xnor2' gdi_f1' fill_1
  - above (FS): tap schmitt_inv' nor2_1' fill_8 fa_tg20' tap tieh xor_3t' nand2_2 fill_8 xor_3t inv_2 fill_4 mux2_1 fill_1 xor2 oai21_1' tap fa_ptl8 fill_4 inv_8 tap fa_tgh21' ha tinv tap inv_8 tieh' fill_2 nand2_1 fa_ptl8 fill_1 fill_8 fill_8 fill_8 fill_1

## avens_s10
- seed 1; 119 instances in 3 rows of 99.36 um: 62 logic instances of 31 cells (each at least 2 times, with different neighbours), 29 mirrored left-right, 40 fills, taps per row 5/7/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 8.3 s, Magic 2.4 s, KLayout 6.4 s
- rows (' = mirrored left-right):
  - below (FS): tap fill_1 tiel clkbuf_1' inv_1 fill_8 inv_1' fill_1 xnor2' fa_mirror28 fa_serf tap fa_gdi12 fill_2 nor2_1 fill_1 schmitt_inv fa_tg20 tap fill_8 tinv' fill_4 aoi21_1 maj3' fill_8 nand2_1 fill_2 gdi_f2' fill_1 tap ha fill_8 tap aoi21_1' inv_4' fill_4 inv_4' fill_4 nand2_2' fill_1 fill_2 fill_1
  - middle (N): fill_2 tap fa_tgh21' fill_1 mux2_1 fill_1 gdi_f2' tap fa_ptl10' oai21_1' fa_serf fill_2 gdi_f1' fill_2 maj3 fill_1 tap fa_ptl10 schmitt_buf fill_2 tap schmitt_buf' buf_1' fill_2 clkbuf_1' fill_2 buf_1' fa_mirror28' fa_gdi12 tap fill_8 xor2 tiel tap fill_8 inv_2 fill_8 tap xnor2' gdi_f1' fill_1
  - above (FS): tap schmitt_inv' nor2_1' fill_8 fa_tg20' tap tieh xor_3t' nand2_2 fill_8 xor_3t inv_2 fill_4 mux2_1 fill_1 xor2 oai21_1' tap fa_ptl8 fill_4 inv_8 tap fa_tgh21' ha tinv tap inv_8 tieh' fill_2 nand2_1 fa_ptl8 fill_1 fill_8 fill_8 fill_8 fill_1

## avens_s12
- seed 1; 119 instances in 3 rows of 99.36 um: 62 logic instances of 31 cells (each at least 2 times, with different neighbours), 29 mirrored left-right, 40 fills, taps per row 5/7/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 9.5 s, Magic 3.0 s, KLayout 6.8 s
- rows (' = mirrored left-right):
  - below (FS): tap fill_1 tiel clkbuf_1' inv_1 fill_8 inv_1' fill_1 xnor2' fa_mirror28 fa_serf tap fa_gdi12 fill_2 nor2_1 fill_1 schmitt_inv fa_tg20 tap fill_8 tinv' fill_4 aoi21_1 maj3' fill_8 nand2_1 fill_2 gdi_f2' fill_1 tap ha fill_8 tap aoi21_1' inv_4' fill_4 inv_4' fill_4 nand2_2' fill_1 fill_2 fill_1
  - middle (N): fill_2 tap fa_tgh21' fill_1 mux2_1 fill_1 gdi_f2' tap fa_ptl10' oai21_1' fa_serf fill_2 gdi_f1' fill_2 maj3 fill_1 tap fa_ptl10 schmitt_buf fill_2 tap schmitt_buf' buf_1' fill_2 clkbuf_1' fill_2 buf_1' fa_mirror28' fa_gdi12 tap fill_8 xor2 tiel tap fill_8 inv_2 fill_8 tap xnor2' gdi_f1' fill_1
  - above (FS): tap schmitt_inv' nor2_1' fill_8 fa_tg20' tap tieh xor_3t' nand2_2 fill_8 xor_3t inv_2 fill_4 mux2_1 fill_1 xor2 oai21_1' tap fa_ptl8 fill_4 inv_8 tap fa_tgh21' ha tinv tap inv_8 tieh' fill_2 nand2_1 fa_ptl8 fill_1 fill_8 fill_8 fill_8 fill_1
