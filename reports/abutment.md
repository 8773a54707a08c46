# Abutment: seeded random rows

`python -m avens abut SLICE [--seed N]` writes its slice's section. Three rows share rails: the
middle row N, the rows below and above mirrored (FS). Both decks run on the flattened rows; every
count must be 0 (tests/test_abut.py).

## avens_s8
- seed 1; 111 instances in 3 rows of 91.08 um: 58 logic instances of 29 cells (each at least 2 times, with different neighbours), 28 mirrored left-right, 36 fills, taps per row 5/8/4 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 6.6 s, Magic 2.5 s, KLayout 8.9 s
- rows (' = mirrored left-right):
  - below (FS): fill_1 xnor2' fill_8 xor_3t tap fill_2 inv_1 fill_4 inv_1' fill_4 mux2_1 fill_8 fa_gdi12 oai21_1 tap xnor2' nand2_2 maj3' fill_1 gdi_f1 fill_1 buf_1 gdi_f2 tiel' tap fa_mirror28 tap fill_4 nand2_1 fill_1 nor2_1' fill_4 schmitt_buf fill_8 tiel' gdi_f2' tap fill_8 fill_1
  - middle (N): tap fill_8 nand2_2 maj3 tieh nor2_1' tap fa_mirror28' tap aoi21_1 xor2 fill_1 tap fa_ptl10' tinv tap fa_serf fill_2 fa_ptl8 mux2_1 inv_2 clkbuf_1 fill_4 tap fa_serf fill_4 gdi_f1' clkbuf_1' fill_1 tap ha' fill_8 tap schmitt_inv' fill_1
  - above (FS): fill_1 inv_8' fill_2 tap fa_gdi12' fill_1 aoi21_1' xor_3t fill_1 tinv' oai21_1 buf_1' nand2_1' tap schmitt_buf' inv_4 fill_2 ha' inv_4' fa_ptl8 inv_8' tap schmitt_inv fill_4 inv_2' xor2' tieh' tap fa_ptl10 fill_1 fill_8 fill_8 fill_8 fill_8 fill_8 fill_2 fill_1

## avens_s10
- seed 1; 111 instances in 3 rows of 91.08 um: 58 logic instances of 29 cells (each at least 2 times, with different neighbours), 28 mirrored left-right, 36 fills, taps per row 5/8/4 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 10.4 s, Magic 2.4 s, KLayout 10.5 s
- rows (' = mirrored left-right):
  - below (FS): fill_1 xnor2' fill_8 xor_3t tap fill_2 inv_1 fill_4 inv_1' fill_4 mux2_1 fill_8 fa_gdi12 oai21_1 tap xnor2' nand2_2 maj3' fill_1 gdi_f1 fill_1 buf_1 gdi_f2 tiel' tap fa_mirror28 tap fill_4 nand2_1 fill_1 nor2_1' fill_4 schmitt_buf fill_8 tiel' gdi_f2' tap fill_8 fill_1
  - middle (N): tap fill_8 nand2_2 maj3 tieh nor2_1' tap fa_mirror28' tap aoi21_1 xor2 fill_1 tap fa_ptl10' tinv tap fa_serf fill_2 fa_ptl8 mux2_1 inv_2 clkbuf_1 fill_4 tap fa_serf fill_4 gdi_f1' clkbuf_1' fill_1 tap ha' fill_8 tap schmitt_inv' fill_1
  - above (FS): fill_1 inv_8' fill_2 tap fa_gdi12' fill_1 aoi21_1' xor_3t fill_1 tinv' oai21_1 buf_1' nand2_1' tap schmitt_buf' inv_4 fill_2 ha' inv_4' fa_ptl8 inv_8' tap schmitt_inv fill_4 inv_2' xor2' tieh' tap fa_ptl10 fill_1 fill_8 fill_8 fill_8 fill_8 fill_8 fill_2 fill_1

## avens_s12
- seed 1; 111 instances in 3 rows of 91.08 um: 58 logic instances of 29 cells (each at least 2 times, with different neighbours), 28 mirrored left-right, 36 fills, taps per row 5/8/4 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 10.8 s, Magic 2.9 s, KLayout 8.9 s
- rows (' = mirrored left-right):
  - below (FS): fill_1 xnor2' fill_8 xor_3t tap fill_2 inv_1 fill_4 inv_1' fill_4 mux2_1 fill_8 fa_gdi12 oai21_1 tap xnor2' nand2_2 maj3' fill_1 gdi_f1 fill_1 buf_1 gdi_f2 tiel' tap fa_mirror28 tap fill_4 nand2_1 fill_1 nor2_1' fill_4 schmitt_buf fill_8 tiel' gdi_f2' tap fill_8 fill_1
  - middle (N): tap fill_8 nand2_2 maj3 tieh nor2_1' tap fa_mirror28' tap aoi21_1 xor2 fill_1 tap fa_ptl10' tinv tap fa_serf fill_2 fa_ptl8 mux2_1 inv_2 clkbuf_1 fill_4 tap fa_serf fill_4 gdi_f1' clkbuf_1' fill_1 tap ha' fill_8 tap schmitt_inv' fill_1
  - above (FS): fill_1 inv_8' fill_2 tap fa_gdi12' fill_1 aoi21_1' xor_3t fill_1 tinv' oai21_1 buf_1' nand2_1' tap schmitt_buf' inv_4 fill_2 ha' inv_4' fa_ptl8 inv_8' tap schmitt_inv fill_4 inv_2' xor2' tieh' tap fa_ptl10 fill_1 fill_8 fill_8 fill_8 fill_8 fill_8 fill_2 fill_1
