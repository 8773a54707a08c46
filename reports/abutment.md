# Abutment: seeded random rows

`python -m avens abut SLICE [--seed N]` writes its slice's section. Three rows share rails: the
middle row N, the rows below and above mirrored (FS). Both decks run on the flattened rows; every
count must be 0 (tests/test_abut.py).

## avens_s8
- seed 1; 80 instances in 3 rows of 71.76 um: 42 logic instances of 21 cells (each at least 2 times, with different neighbours), 18 mirrored left-right, 25 fills, taps per row 4/4/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 22.8 s, Magic 1.5 s, KLayout 3.4 s
- rows (' = mirrored left-right):
  - below (FS): fill_4 xnor2 fill_2 tap fa_serf fill_1 inv_1 tap fa_mirror28' tap fill_1 gdi_f2 fill_1 fa_ptl8 buf_1 schmitt_buf' xor_3t fill_4 buf_1 fill_1 inv_4' fill_4 tiel tap fill_8 schmitt_inv' inv_4' fill_8 fill_8
  - middle (N): tap fill_8 gdi_f2 inv_2 gdi_f1 tiel' maj3' inv_1 tap fa_serf fill_1 fa_ptl8' xor2 tap fa_ptl10 fill_2 fa_gdi12 schmitt_inv xnor2 tap fa_gdi12 fill_8 fill_8 fill_4 fill_1
  - above (FS): fill_4 tap fa_mirror28' tap fill_1 gdi_f1' fill_8 tinv' fill_8 ha' tap fa_ptl10 xor2' tieh fill_2 tap ha' fill_1 inv_2' maj3 fill_1 tinv' schmitt_buf xor_3t' tieh' tap

## avens_s10
- seed 1; 80 instances in 3 rows of 71.76 um: 42 logic instances of 21 cells (each at least 2 times, with different neighbours), 18 mirrored left-right, 25 fills, taps per row 4/4/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 24.4 s, Magic 1.3 s, KLayout 3.2 s
- rows (' = mirrored left-right):
  - below (FS): fill_4 xnor2 fill_2 tap fa_serf fill_1 inv_1 tap fa_mirror28' tap fill_1 gdi_f2 fill_1 fa_ptl8 buf_1 schmitt_buf' xor_3t fill_4 buf_1 fill_1 inv_4' fill_4 tiel tap fill_8 schmitt_inv' inv_4' fill_8 fill_8
  - middle (N): tap fill_8 gdi_f2 inv_2 gdi_f1 tiel' maj3' inv_1 tap fa_serf fill_1 fa_ptl8' xor2 tap fa_ptl10 fill_2 fa_gdi12 schmitt_inv xnor2 tap fa_gdi12 fill_8 fill_8 fill_4 fill_1
  - above (FS): fill_4 tap fa_mirror28' tap fill_1 gdi_f1' fill_8 tinv' fill_8 ha' tap fa_ptl10 xor2' tieh fill_2 tap ha' fill_1 inv_2' maj3 fill_1 tinv' schmitt_buf xor_3t' tieh' tap

## avens_s12
- seed 1; 80 instances in 3 rows of 71.76 um: 42 logic instances of 21 cells (each at least 2 times, with different neighbours), 18 mirrored left-right, 25 fills, taps per row 4/4/5 (below/middle/above), none at the same column as one in the next row
- Magic drc(full): 0 (-)
- KLayout sky130A_mr.drc (feol beol offgrid floating_met): 0 (-)
- time: build 25.9 s, Magic 1.5 s, KLayout 3.7 s
- rows (' = mirrored left-right):
  - below (FS): fill_4 xnor2 fill_2 tap fa_serf fill_1 inv_1 tap fa_mirror28' tap fill_1 gdi_f2 fill_1 fa_ptl8 buf_1 schmitt_buf' xor_3t fill_4 buf_1 fill_1 inv_4' fill_4 tiel tap fill_8 schmitt_inv' inv_4' fill_8 fill_8
  - middle (N): tap fill_8 gdi_f2 inv_2 gdi_f1 tiel' maj3' inv_1 tap fa_serf fill_1 fa_ptl8' xor2 tap fa_ptl10 fill_2 fa_gdi12 schmitt_inv xnor2 tap fa_gdi12 fill_8 fill_8 fill_4 fill_1
  - above (FS): fill_4 tap fa_mirror28' tap fill_1 gdi_f1' fill_8 tinv' fill_8 ha' tap fa_ptl10 xor2' tieh fill_2 tap ha' fill_1 inv_2' maj3 fill_1 tinv' schmitt_buf xor_3t' tieh' tap
