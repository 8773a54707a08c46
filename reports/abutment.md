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
