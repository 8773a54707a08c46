# Abutment: seeded random rows

`python -m avens abut SLICE [--seed N]` writes its slice's section. Three rows share rails: the
middle row N, the rows below and above mirrored (FS). Both decks run on the flattened rows; every
count must be 0 (tests/test_abut.py).

## avens_s8
- seed 1; 163 instances in 3 rows of 165.6 um: 74 logic instances of 37 cells (each at least 2 times, with different neighbours), 39 mirrored left-right, 63 fills, taps per row 8/9/9 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 16.5 s, Magic 2.6 s, KLayout 4.5 s
- rows (' = mirrored left-right):
  - below (FS): fill_4 buf_1' tap fa_ptl10' fill_8 gdi_f2 dlxtp_1' fill_2 schmitt_buf_hl tap fill_8 nor2_1' fill_2 nand2_2 fill_2 inv_4 tinv tap xor_3t' fa_mirror28' fill_2 tap mux2_1 fill_4 tiel fill_2 schmitt_buf_lh fill_1 gdi_f1' fill_1 fa_ptl10 fill_1 tap dfxtp_1 fill_1 inv_4' dlxtp_1 schmitt_inv' tieh' tap fa_tg20' tap fill_2 schmitt_buf_hl' fill_2 fa_ptl6 fill_4 tap fa_serf' fill_1 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_2
  - middle (N): fill_1 tap fa_gdi12 fill_8 gdi_f1 fill_2 schmitt_buf_lh' tap fa_ptl8r tap fill_1 tinv' fill_1 clkbuf_1 fill_1 schmitt_inv' tap fa_serf fill_1 schmitt_buf fill_4 xor2 fill_2 buf_1' xor_3t tap inv_8 aoi21_1' clkbuf_1 ha' fill_2 tap fa_ptl8' tap nor2_1 ha' fill_8 dfxtp_1 tap fa_ptl8r tap inv_2' fill_1 oai21_1' fa_tgh21' inv_1 fill_1
  - above (FS): tap fill_4 mux2_1' xnor2' fill_8 inv_1 tap fa_ptl6' inv_2' fill_4 xor2' fill_8 nand2_2' fill_2 tap xnor2' fill_1 fa_tg20 fill_8 maj3 nand2_1' tap fa_ptl8 tap fill_8 oai21_1' maj3' tap schmitt_buf fa_mirror28 inv_8 tiel' fill_4 tap fa_tgh21' fill_8 aoi21_1' tap fa_gdi12' gdi_f2 fill_4 tieh' fill_1 nand2_1 tap fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_2

## avens_s10
- seed 1; 124 instances in 3 rows of 100.74 um: 62 logic instances of 31 cells (each at least 2 times, with different neighbours), 28 mirrored left-right, 45 fills, taps per row 6/6/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 15.8 s, Magic 5.0 s, KLayout 10.3 s
- rows (' = mirrored left-right):
  - below (FS): tap fill_1 tiel dfxtp_1' inv_1 fill_8 inv_1' fill_1 xnor2' tap fa_mirror28 fa_serf fa_gdi12 fill_2 oai21_1 fill_1 tap schmitt_inv nand2_2 fill_8 tinv' fill_4 mux2_1 maj3' fill_8 nor2_1 tap fill_2 gdi_f2' fill_1 ha tap fill_8 mux2_1' inv_4' fill_4 inv_4' tap fill_4 aoi21_1' fill_1
  - middle (N): fill_2 nand2_1' fill_1 clkbuf_1 fill_1 gdi_f2' tap fa_ptl10' inv_8' fa_serf fill_2 gdi_f1' tap fill_2 maj3 fill_1 fa_ptl10 schmitt_buf fill_2 schmitt_buf' buf_1' fill_2 tap dfxtp_1' fill_2 buf_1' tap fa_mirror28' fa_gdi12 fill_8 xor2 tiel tap fill_8 inv_2 fill_8 tap xnor2' gdi_f1' fill_1 fill_4
  - above (FS): tap fill_4 schmitt_inv' fill_1 oai21_1' fill_4 nand2_2 tieh' xor_3t fill_8 aoi21_1 xor_3t tap fill_4 inv_2 fill_1 clkbuf_1 xor2' tap inv_8 fill_4 fa_ptl8 dlxtp_1' nand2_1 ha tap tinv dlxtp_1' fill_2 tap tieh nor2_1 fill_8 fa_ptl8 fill_1 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_4

## avens_s12
- seed 1; 124 instances in 3 rows of 100.74 um: 62 logic instances of 31 cells (each at least 2 times, with different neighbours), 28 mirrored left-right, 45 fills, taps per row 6/6/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 15.6 s, Magic 2.0 s, KLayout 4.6 s
- rows (' = mirrored left-right):
  - below (FS): tap fill_1 tiel dfxtp_1' inv_1 fill_8 inv_1' fill_1 xnor2' tap fa_mirror28 fa_serf fa_gdi12 fill_2 oai21_1 fill_1 tap schmitt_inv nand2_2 fill_8 tinv' fill_4 mux2_1 maj3' fill_8 nor2_1 tap fill_2 gdi_f2' fill_1 ha tap fill_8 mux2_1' inv_4' fill_4 inv_4' tap fill_4 aoi21_1' fill_1
  - middle (N): fill_2 nand2_1' fill_1 clkbuf_1 fill_1 gdi_f2' tap fa_ptl10' inv_8' fa_serf fill_2 gdi_f1' tap fill_2 maj3 fill_1 fa_ptl10 schmitt_buf fill_2 schmitt_buf' buf_1' fill_2 tap dfxtp_1' fill_2 buf_1' tap fa_mirror28' fa_gdi12 fill_8 xor2 tiel tap fill_8 inv_2 fill_8 tap xnor2' gdi_f1' fill_1 fill_4
  - above (FS): tap fill_4 schmitt_inv' fill_1 oai21_1' fill_4 nand2_2 tieh' xor_3t fill_8 aoi21_1 xor_3t tap fill_4 inv_2 fill_1 clkbuf_1 xor2' tap inv_8 fill_4 fa_ptl8 dlxtp_1' nand2_1 ha tap tinv dlxtp_1' fill_2 tap tieh nor2_1 fill_8 fa_ptl8 fill_1 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_4

## avens_s12n
- seed 1; 164 instances in 3 rows of 162.84 um: 74 logic instances of 37 cells (each at least 2 times, with different neighbours), 39 mirrored left-right, 64 fills, taps per row 8/9/9 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 27.6 s, Magic 3.7 s, KLayout 6.5 s
- rows (' = mirrored left-right):
  - below (FS): fill_4 buf_1' tap fa_ptl10' fill_8 gdi_f2 dlxtp_1' fill_2 schmitt_buf_hl tap fill_8 nor2_1' fill_2 nand2_2 fill_2 inv_4 tinv tap xor_3t' fa_mirror28' fill_2 tap mux2_1 fill_4 tiel fill_2 schmitt_buf_lh fill_1 gdi_f1' fill_1 fa_ptl10 fill_1 tap dfxtp_1 fill_1 inv_4' dlxtp_1 schmitt_inv' tieh' tap fa_tg20' tap fill_2 schmitt_buf_hl' fill_2 fa_ptl6 fill_4 tap fa_serf' fill_1 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_4 fill_2
  - middle (N): fill_1 tap fa_gdi12 fill_8 gdi_f1 fill_2 schmitt_buf_lh' tap fa_ptl8r tap fill_1 tinv' fill_1 clkbuf_1 fill_1 schmitt_inv' tap fa_serf fill_1 schmitt_buf fill_4 xor2 fill_2 buf_1' xor_3t tap inv_8 aoi21_1' clkbuf_1 ha' fill_2 tap fa_ptl8' tap nor2_1 ha' fill_8 dfxtp_1 tap fa_ptl8r tap inv_2' fill_1 oai21_1' fa_tgh21' inv_1 fill_1
  - above (FS): tap fill_4 mux2_1' xnor2' fill_8 inv_1 tap fa_ptl6' inv_2' fill_4 xor2' fill_8 nand2_2' fill_2 tap xnor2' fill_1 fa_tg20 fill_8 maj3 nand2_1' tap fa_ptl8 tap fill_8 oai21_1' maj3' tap schmitt_buf fa_mirror28 inv_8 tiel' fill_4 tap fa_tgh21' fill_8 aoi21_1' tap fa_gdi12' gdi_f2 fill_4 tieh' fill_1 nand2_1 tap fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_4

## avens_s12s
- seed 1; 163 instances in 3 rows of 165.6 um: 74 logic instances of 37 cells (each at least 2 times, with different neighbours), 39 mirrored left-right, 63 fills, taps per row 8/9/9 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 27.6 s, Magic 3.9 s, KLayout 6.1 s
- rows (' = mirrored left-right):
  - below (FS): fill_4 buf_1' tap fa_ptl10' fill_8 gdi_f2 dlxtp_1' fill_2 schmitt_buf_hl tap fill_8 nor2_1' fill_2 nand2_2 fill_2 inv_4 tinv tap xor_3t' fa_mirror28' fill_2 tap mux2_1 fill_4 tiel fill_2 schmitt_buf_lh fill_1 gdi_f1' fill_1 fa_ptl10 fill_1 tap dfxtp_1 fill_1 inv_4' dlxtp_1 schmitt_inv' tieh' tap fa_tg20' tap fill_2 schmitt_buf_hl' fill_2 fa_ptl6 fill_4 tap fa_serf' fill_1 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_2
  - middle (N): fill_1 tap fa_gdi12 fill_8 gdi_f1 fill_2 schmitt_buf_lh' tap fa_ptl8r tap fill_1 tinv' fill_1 clkbuf_1 fill_1 schmitt_inv' tap fa_serf fill_1 schmitt_buf fill_4 xor2 fill_2 buf_1' xor_3t tap inv_8 aoi21_1' clkbuf_1 ha' fill_2 tap fa_ptl8' tap nor2_1 ha' fill_8 dfxtp_1 tap fa_ptl8r tap inv_2' fill_1 oai21_1' fa_tgh21' inv_1 fill_1
  - above (FS): tap fill_4 mux2_1' xnor2' fill_8 inv_1 tap fa_ptl6' inv_2' fill_4 xor2' fill_8 nand2_2' fill_2 tap xnor2' fill_1 fa_tg20 fill_8 maj3 nand2_1' tap fa_ptl8 tap fill_8 oai21_1' maj3' tap schmitt_buf fa_mirror28 inv_8 tiel' fill_4 tap fa_tgh21' fill_8 aoi21_1' tap fa_gdi12' gdi_f2 fill_4 tieh' fill_1 nand2_1 tap fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_2

## avens_s10s
- seed 1; 163 instances in 3 rows of 165.6 um: 74 logic instances of 37 cells (each at least 2 times, with different neighbours), 39 mirrored left-right, 63 fills, taps per row 8/9/9 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 27.2 s, Magic 3.8 s, KLayout 6.1 s
- rows (' = mirrored left-right):
  - below (FS): fill_4 buf_1' tap fa_ptl10' fill_8 gdi_f2 dlxtp_1' fill_2 schmitt_buf_hl tap fill_8 nor2_1' fill_2 nand2_2 fill_2 inv_4 tinv tap xor_3t' fa_mirror28' fill_2 tap mux2_1 fill_4 tiel fill_2 schmitt_buf_lh fill_1 gdi_f1' fill_1 fa_ptl10 fill_1 tap dfxtp_1 fill_1 inv_4' dlxtp_1 schmitt_inv' tieh' tap fa_tg20' tap fill_2 schmitt_buf_hl' fill_2 fa_ptl6 fill_4 tap fa_serf' fill_1 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_2
  - middle (N): fill_1 tap fa_gdi12 fill_8 gdi_f1 fill_2 schmitt_buf_lh' tap fa_ptl8r tap fill_1 tinv' fill_1 clkbuf_1 fill_1 schmitt_inv' tap fa_serf fill_1 schmitt_buf fill_4 xor2 fill_2 buf_1' xor_3t tap inv_8 aoi21_1' clkbuf_1 ha' fill_2 tap fa_ptl8' tap nor2_1 ha' fill_8 dfxtp_1 tap fa_ptl8r tap inv_2' fill_1 oai21_1' fa_tgh21' inv_1 fill_1
  - above (FS): tap fill_4 mux2_1' xnor2' fill_8 inv_1 tap fa_ptl6' inv_2' fill_4 xor2' fill_8 nand2_2' fill_2 tap xnor2' fill_1 fa_tg20 fill_8 maj3 nand2_1' tap fa_ptl8 tap fill_8 oai21_1' maj3' tap schmitt_buf fa_mirror28 inv_8 tiel' fill_4 tap fa_tgh21' fill_8 aoi21_1' tap fa_gdi12' gdi_f2 fill_4 tieh' fill_1 nand2_1 tap fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_2
