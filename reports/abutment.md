# Abutment: seeded random rows

`python -m avens abut SLICE [--seed N]` writes its slice's section. Three rows share rails: the
middle row N, the rows below and above mirrored (FS). Both decks run on the flattened rows; every
count must be 0 (tests/test_abut.py).

## avens_s8
- seed 1; 73 instances in 3 rows of 62.1 um: 42 logic instances of 21 cells (each at least 2 times, with different neighbours), 24 mirrored left-right, 18 fills, taps per row 4/4/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 4 (N-well overlap of P-Diffusion < 0.18um (diff/tap.8) 28)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 3.3 s, Magic 2.1 s, KLayout 5.1 s
- rows (' = mirrored left-right):
  - below (FS): fill_8 tieh inv_1' xor2' tap buf_1 fill_8 buf_1' schmitt_inv' tap fa_gdi12' fill_8 maj3' schmitt_buf tap fill_4 inv_4' inv_2' fa_gdi12' schmitt_inv ha' tap
  - middle (N): tap fill_2 tiel' gdi_f1 fill_1 fa_ptl10' fill_1 gdi_f2 fill_1 tiel' fa_mirror28 fill_1 tap fa_ptl10 fill_4 inv_4 fill_2 tap fa_serf' fa_mirror28 xor2 tap schmitt_buf' inv_1 xnor2'
  - above (FS): xor_3t gdi_f1' fill_8 inv_2 tap gdi_f2 fa_serf' fill_1 tap fa_ptl8' tieh' xor_3t maj3' tap fill_8 fa_ptl8 fill_4 ha' tap tinv' fill_8 xnor2 tap tinv' fill_4 fill_1

## avens_s10
- seed 1; 73 instances in 3 rows of 62.1 um: 42 logic instances of 21 cells (each at least 2 times, with different neighbours), 24 mirrored left-right, 18 fills, taps per row 4/4/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 4 (N-well overlap of P-Diffusion < 0.18um (diff/tap.8) 28)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 5.4 s, Magic 2.3 s, KLayout 6.1 s
- rows (' = mirrored left-right):
  - below (FS): fill_8 tieh inv_1' xor2' tap buf_1 fill_8 buf_1' schmitt_inv' tap fa_gdi12' fill_8 maj3' schmitt_buf tap fill_4 inv_4' inv_2' fa_gdi12' schmitt_inv ha' tap
  - middle (N): tap fill_2 tiel' gdi_f1 fill_1 fa_ptl10' fill_1 gdi_f2 fill_1 tiel' fa_mirror28 fill_1 tap fa_ptl10 fill_4 inv_4 fill_2 tap fa_serf' fa_mirror28 xor2 tap schmitt_buf' inv_1 xnor2'
  - above (FS): xor_3t gdi_f1' fill_8 inv_2 tap gdi_f2 fa_serf' fill_1 tap fa_ptl8' tieh' xor_3t maj3' tap fill_8 fa_ptl8 fill_4 ha' tap tinv' fill_8 xnor2 tap tinv' fill_4 fill_1

## avens_s12
- seed 1; 73 instances in 3 rows of 62.1 um: 42 logic instances of 21 cells (each at least 2 times, with different neighbours), 24 mirrored left-right, 18 fills, taps per row 4/4/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 4 (N-well overlap of P-Diffusion < 0.18um (diff/tap.8) 28)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 4.6 s, Magic 2.6 s, KLayout 5.3 s
- rows (' = mirrored left-right):
  - below (FS): fill_8 tieh inv_1' xor2' tap buf_1 fill_8 buf_1' schmitt_inv' tap fa_gdi12' fill_8 maj3' schmitt_buf tap fill_4 inv_4' inv_2' fa_gdi12' schmitt_inv ha' tap
  - middle (N): tap fill_2 tiel' gdi_f1 fill_1 fa_ptl10' fill_1 gdi_f2 fill_1 tiel' fa_mirror28 fill_1 tap fa_ptl10 fill_4 inv_4 fill_2 tap fa_serf' fa_mirror28 xor2 tap schmitt_buf' inv_1 xnor2'
  - above (FS): xor_3t gdi_f1' fill_8 inv_2 tap gdi_f2 fa_serf' fill_1 tap fa_ptl8' tieh' xor_3t maj3' tap fill_8 fa_ptl8 fill_4 ha' tap tinv' fill_8 xnor2 tap tinv' fill_4 fill_1

## avens_s12n
- seed 1; 106 instances in 3 rows of 79.12 um: 58 logic instances of 29 cells (each at least 2 times, with different neighbours), 28 mirrored left-right, 34 fills, taps per row 3/7/4 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 4.6 s, Magic 2.0 s, KLayout 6.9 s
- rows (' = mirrored left-right):
  - below (FS): fill_1 xnor2' fill_8 xor_3t tap fill_2 inv_1 fill_4 inv_1' fill_4 mux2_1 fill_8 fa_gdi12 oai21_1 tap xnor2' nand2_2 maj3' fill_1 gdi_f1 fill_1 buf_1 gdi_f2 tiel' fa_mirror28 fill_4 nand2_1 tap fill_1 nor2_1' fill_4 schmitt_buf fill_8 tiel' gdi_f2' fill_1 fill_8
  - middle (N): tap fill_8 nand2_2 maj3 tieh nor2_1' fa_mirror28' tap aoi21_1 xor2 fill_1 tap fa_ptl10' tinv tap fa_serf fill_2 fa_ptl8 mux2_1 inv_2 clkbuf_1 fill_4 tap fa_serf fill_4 gdi_f1' clkbuf_1' fill_1 tap ha' fill_8 tap schmitt_inv' fill_1
  - above (FS): fill_1 inv_8' fill_2 tap fa_gdi12' fill_1 aoi21_1' xor_3t fill_1 tinv' oai21_1 buf_1' nand2_1' tap schmitt_buf' inv_4 fill_2 ha' inv_4' fa_ptl8 inv_8' schmitt_inv fill_4 tap inv_2' xor2' tieh' tap fa_ptl10 fill_1 fill_8 fill_8 fill_8 fill_8 fill_4

## avens_s12s
- seed 1; 110 instances in 3 rows of 87.4 um: 58 logic instances of 29 cells (each at least 2 times, with different neighbours), 25 mirrored left-right, 38 fills, taps per row 5/4/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 6.1 s, Magic 2.0 s, KLayout 7.1 s
- rows (' = mirrored left-right):
  - below (FS): fill_1 schmitt_buf' fa_ptl8 tap fa_gdi12' fa_gdi12 fill_8 tap fa_ptl10 fill_2 xor2' inv_4 fill_1 gdi_f1' fill_1 nand2_2 fill_1 tap fa_mirror28' tap tinv fill_1 inv_2 fill_4 fa_serf fill_2 oai21_1' inv_4 nor2_1 tap buf_1' aoi21_1 xor_3t' fill_2 aoi21_1' fill_1
  - middle (N): fill_2 xor_3t maj3 fill_4 nand2_1 tap fa_ptl8 fill_1 schmitt_buf' oai21_1 gdi_f2' fill_8 tiel fill_4 tap mux2_1' clkbuf_1' fill_8 nor2_1 inv_2' gdi_f1' fill_4 xnor2' fill_8 tap mux2_1' fill_2 xor2' fill_1 xnor2 fill_8 maj3 nand2_2' tap fill_8 fill_8 fill_8 fill_2
  - above (FS): fill_8 inv_1 inv_8 tieh fill_4 tap fa_ptl10 fill_8 ha fill_4 tap schmitt_inv' fill_4 clkbuf_1 fa_serf' fill_4 ha' tap gdi_f2 fill_1 inv_1' tiel' fill_1 tinv' fill_8 buf_1 nand2_1 inv_8 tap schmitt_inv fill_8 fa_mirror28 tieh tap fill_4 fill_2

## avens_s10s
- seed 1; 110 instances in 3 rows of 87.4 um: 58 logic instances of 29 cells (each at least 2 times, with different neighbours), 25 mirrored left-right, 38 fills, taps per row 5/4/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 11.1 s, Magic 2.7 s, KLayout 9.6 s
- rows (' = mirrored left-right):
  - below (FS): fill_1 schmitt_buf' fa_ptl8 tap fa_gdi12' fa_gdi12 fill_8 tap fa_ptl10 fill_2 xor2' inv_4 fill_1 gdi_f1' fill_1 nand2_2 fill_1 tap fa_mirror28' tap tinv fill_1 inv_2 fill_4 fa_serf fill_2 oai21_1' inv_4 nor2_1 tap buf_1' aoi21_1 xor_3t' fill_2 aoi21_1' fill_1
  - middle (N): fill_2 xor_3t maj3 fill_4 nand2_1 tap fa_ptl8 fill_1 schmitt_buf' oai21_1 gdi_f2' fill_8 tiel fill_4 tap mux2_1' clkbuf_1' fill_8 nor2_1 inv_2' gdi_f1' fill_4 xnor2' fill_8 tap mux2_1' fill_2 xor2' fill_1 xnor2 fill_8 maj3 nand2_2' tap fill_8 fill_8 fill_8 fill_2
  - above (FS): fill_8 inv_1 inv_8 tieh fill_4 tap fa_ptl10 fill_8 ha fill_4 tap schmitt_inv' fill_4 clkbuf_1 fa_serf' fill_4 ha' tap gdi_f2 fill_1 inv_1' tiel' fill_1 tinv' fill_8 buf_1 nand2_1 inv_8 tap schmitt_inv fill_8 fa_mirror28 tieh tap fill_4 fill_2
