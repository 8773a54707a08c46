# Abutment: seeded random rows

`python -m avens abut SLICE [--seed N]` writes its slice's section. Three rows share rails: the
middle row N, the rows below and above mirrored (FS). Both decks run on the flattened rows; every
count must be 0 (tests/test_abut.py).

## avens_s8
- seed 1; 95 instances in 3 rows of 115.0 um: 42 logic instances of 21 cells (each at least 2 times, with different neighbours), 22 mirrored left-right, 28 fills, taps per row 9/7/9 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 1.0 s, Magic 1.8 s, KLayout 4.4 s
- rows (' = mirrored left-right):
  - below (FS): gdi_f2' inv_1 inv_4 fill_1 tap fa_serf' tap fa_gdi12 tap fill_4 tap fa_mirror28 tap maj3 tap xnor2 tap maj3' fill_8 schmitt_buf tap xnor2 fill_2 schmitt_inv fill_2 gdi_f1' inv_4 tap fill_8 fill_8 fill_2
  - middle (N): fill_1 inv_2' fill_8 tap fa_gdi12 tap fill_2 tieh schmitt_inv tinv' tiel tap fa_ptl10' fill_1 tap fa_mirror28' tap gdi_f2 fa_ptl8 fill_2 buf_1' fill_4 gdi_f1 tap fill_8 buf_1' fill_4 fa_ptl10' tap
  - above (FS): tap fill_2 tiel tap schmitt_buf' fill_4 tap ha' tap tinv' fa_ptl8' inv_2' tap fill_2 fa_serf' fill_2 tap xor_3t' tap xor2 inv_1' tap xor2' fill_4 xor_3t' fill_2 tap ha' fill_2 tieh fill_8 fill_8 fill_8 fill_8 fill_2

## avens_s10
- seed 1; 95 instances in 3 rows of 115.0 um: 42 logic instances of 21 cells (each at least 2 times, with different neighbours), 22 mirrored left-right, 28 fills, taps per row 9/7/9 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 4.4 s, Magic 1.9 s, KLayout 4.5 s
- rows (' = mirrored left-right):
  - below (FS): gdi_f2' inv_1 inv_4 fill_1 tap fa_serf' tap fa_gdi12 tap fill_4 tap fa_mirror28 tap maj3 tap xnor2 tap maj3' fill_8 schmitt_buf tap xnor2 fill_2 schmitt_inv fill_2 gdi_f1' inv_4 tap fill_8 fill_8 fill_2
  - middle (N): fill_1 inv_2' fill_8 tap fa_gdi12 tap fill_2 tieh schmitt_inv tinv' tiel tap fa_ptl10' fill_1 tap fa_mirror28' tap gdi_f2 fa_ptl8 fill_2 buf_1' fill_4 gdi_f1 tap fill_8 buf_1' fill_4 fa_ptl10' tap
  - above (FS): tap fill_2 tiel tap schmitt_buf' fill_4 tap ha' tap tinv' fa_ptl8' inv_2' tap fill_2 fa_serf' fill_2 tap xor_3t' tap xor2 inv_1' tap xor2' fill_4 xor_3t' fill_2 tap ha' fill_2 tieh fill_8 fill_8 fill_8 fill_8 fill_2

## avens_s12
- seed 1; 95 instances in 3 rows of 115.0 um: 42 logic instances of 21 cells (each at least 2 times, with different neighbours), 22 mirrored left-right, 28 fills, taps per row 9/7/9 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 3.9 s, Magic 1.9 s, KLayout 4.4 s
- rows (' = mirrored left-right):
  - below (FS): gdi_f2' inv_1 inv_4 fill_1 tap fa_serf' tap fa_gdi12 tap fill_4 tap fa_mirror28 tap maj3 tap xnor2 tap maj3' fill_8 schmitt_buf tap xnor2 fill_2 schmitt_inv fill_2 gdi_f1' inv_4 tap fill_8 fill_8 fill_2
  - middle (N): fill_1 inv_2' fill_8 tap fa_gdi12 tap fill_2 tieh schmitt_inv tinv' tiel tap fa_ptl10' fill_1 tap fa_mirror28' tap gdi_f2 fa_ptl8 fill_2 buf_1' fill_4 gdi_f1 tap fill_8 buf_1' fill_4 fa_ptl10' tap
  - above (FS): tap fill_2 tiel tap schmitt_buf' fill_4 tap ha' tap tinv' fa_ptl8' inv_2' tap fill_2 fa_serf' fill_2 tap xor_3t' tap xor2 inv_1' tap xor2' fill_4 xor_3t' fill_2 tap ha' fill_2 tieh fill_8 fill_8 fill_8 fill_8 fill_2
