# Abutment: seeded random rows

`python -m avens abut SLICE [--seed N]` writes its slice's section. Three rows share rails: the
middle row N, the rows below and above mirrored (FS). Both decks run on the flattened rows; every
count must be 0 (tests/test_abut.py).

## avens_s8
- seed 1; 124 instances in 3 rows of 100.74 um: 62 logic instances of 31 cells (each at least 2 times, with different neighbours), 28 mirrored left-right, 45 fills, taps per row 6/6/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 8.8 s, Magic 5.3 s, KLayout 15.2 s
- rows (' = mirrored left-right):
  - below (FS): tap fill_1 tiel dfxtp_1' inv_1 fill_8 inv_1' fill_1 xnor2' tap fa_mirror28 fa_serf fa_gdi12 fill_2 oai21_1 fill_1 tap schmitt_inv nand2_2 fill_8 tinv' fill_4 mux2_1 maj3' fill_8 nor2_1 tap fill_2 gdi_f2' fill_1 ha tap fill_8 mux2_1' inv_4' fill_4 inv_4' tap fill_4 aoi21_1' fill_1
  - middle (N): fill_2 nand2_1' fill_1 clkbuf_1 fill_1 gdi_f2' tap fa_ptl10' inv_8' fa_serf fill_2 gdi_f1' tap fill_2 maj3 fill_1 fa_ptl10 schmitt_buf fill_2 schmitt_buf' buf_1' fill_2 tap dfxtp_1' fill_2 buf_1' tap fa_mirror28' fa_gdi12 fill_8 xor2 tiel tap fill_8 inv_2 fill_8 tap xnor2' gdi_f1' fill_1 fill_4
  - above (FS): tap fill_4 schmitt_inv' fill_1 oai21_1' fill_4 nand2_2 tieh' xor_3t fill_8 aoi21_1 xor_3t tap fill_4 inv_2 fill_1 clkbuf_1 xor2' tap inv_8 fill_4 fa_ptl8 dlxtp_1' nand2_1 ha tap tinv dlxtp_1' fill_2 tap tieh nor2_1 fill_8 fa_ptl8 fill_1 fill_8 fill_8 fill_8 fill_8 fill_8 fill_8 fill_4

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
