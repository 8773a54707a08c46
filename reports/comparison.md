# Avens beside sky130_fd_sc_hd

<!-- area -->
## Area at avens_s8 (2.72 um, the kit's height)

From the committed `lef/avens_s8.lef`; before = generator v1 (commit c2a2915). Goal for a
cell with a kit twin: at most 1.20x its area.

| cell | width um | area um^2 | before um^2 | kit twin | twin um^2 | ratio | goal |
|---|---|---|---|---|---|---|---|
| inv_1 | 1.38 | 3.75 | 3.75 | inv_1 | 3.75 | 1.00 | ok |
| inv_2 | 1.38 | 3.75 | 5.00 | inv_2 | 3.75 | 1.00 | ok |
| inv_4 | 2.30 | 6.26 | 7.51 | inv_4 | 6.26 | 1.00 | ok |
| buf_1 | 1.38 | 3.75 | 7.51 | buf_1 | 3.75 | 1.00 | ok |
| tieh | 1.38 | 3.75 | 6.26 | - | - | - | - |
| tiel | 1.38 | 3.75 | 6.26 | - | - | - | - |
| xor2 | 3.22 | 8.76 | 21.27 | xor2_1 | 8.76 | 1.00 | ok |
| xnor2 | 3.22 | 8.76 | 21.27 | xnor2_1 | 8.76 | 1.00 | ok |
| ha | 5.06 | 13.76 | 28.78 | ha_1 | 12.51 | 1.10 | ok |
| maj3 | 3.68 | 10.01 | 21.27 | maj3_1 | 10.01 | 1.00 | ok |
| tinv | 2.76 | 7.51 | 16.27 | einvp_1 | 6.26 | 1.20 | ok |
| fa_mirror28 | 8.28 | 22.52 | 46.29 | fa_1 | 20.02 | 1.12 | ok |
| schmitt_inv | 2.76 | 7.51 | 13.76 | - | - | - | - |
| schmitt_buf | 3.22 | 8.76 | 18.77 | - | - | - | - |
| schmitt_buf_lh | 4.60 | 12.51 | - | - | - | - | - |
| schmitt_buf_hl | 4.14 | 11.26 | - | - | - | - | - |
| xor_3t | 5.98 | 16.27 | 13.76 | - | - | - | - |
| gdi_f1 | 1.38 | 3.75 | 6.26 | - | - | - | - |
| gdi_f2 | 1.38 | 3.75 | 6.26 | - | - | - | - |
| fa_ptl8 | 15.64 | 42.54 | 31.28 | - | - | - | - |
| fa_ptl8r | 25.30 | 68.82 | - | - | - | - | - |
| fa_ptl6 | 3.68 | 10.01 | - | - | - | - | - |
| fa_ptl10 | 7.36 | 20.02 | 36.28 | - | - | - | - |
| fa_gdi12 | 8.74 | 23.77 | 41.29 | - | - | - | - |
| fa_serf | 4.60 | 12.51 | 21.27 | - | - | - | - |
| fa_tgh21 | 7.82 | 21.27 | - | fa_1 | 20.02 | 1.06 | ok |
| fa_tgh25 | 9.20 | 25.02 | - | fa_1 | 20.02 | 1.25 | **over** |
| fa_tg20 | 11.04 | 30.03 | - | fa_1 | 20.02 | 1.50 | **over** |
| nand2_1 | 1.38 | 3.75 | - | nand2_1 | 3.75 | 1.00 | ok |
| nand2_2 | 2.30 | 6.26 | - | nand2_2 | 6.26 | 1.00 | ok |
| nor2_1 | 1.38 | 3.75 | - | nor2_1 | 3.75 | 1.00 | ok |
| aoi21_1 | 2.30 | 6.26 | - | a21oi_1 | 5.00 | 1.25 | **over** |
| oai21_1 | 1.84 | 5.00 | - | o21ai_1 | 5.00 | 1.00 | ok |
| mux2_1 | 4.14 | 11.26 | - | mux2_1 | 11.26 | 1.00 | ok |
| inv_8 | 4.14 | 11.26 | - | inv_8 | 11.26 | 1.00 | ok |
| clkbuf_1 | 1.38 | 3.75 | - | clkbuf_1 | 3.75 | 1.00 | ok |
| dlxtp_1 | 4.14 | 11.26 | - | dlxtp_1 | 15.01 | 0.75 | ok |
| dfxtp_1 | 8.28 | 22.52 | - | dfxtp_1 | 20.02 | 1.12 | ok |
| tap | 0.46 | 1.25 | 1.25 | - | - | - | - |
| fill_1 | 0.46 | 1.25 | 1.25 | - | - | - | - |
| fill_2 | 0.92 | 2.50 | 2.50 | - | - | - | - |
| fill_4 | 1.84 | 5.00 | 5.00 | - | - | - | - |
| fill_8 | 3.68 | 10.01 | 10.01 | - | - | - | - |
<!-- /area -->

Regenerate with `make compare` (after `make`). One bench (`tb/logic.spice` through
`avens/checks.py::logic_sim`): every single-input transition from every state, 5 fF per output, 25 C, model
`libs.tech/combined/sky130.lib.spice`. Avens rows are R+C extractions; kit rows are the kit's
own layouts extracted the same way. Energy is per vector over the whole cycle; the floor is the sum
of C_L V^2/2 over the output toggles, per vector. Energy and leakage count what VDD and the input
drivers deliver (pass-transistor cells are partly powered by their inputs). Leakage is a DC
operating point per vector (gmin 1e-15), mean / worst. ok = every vector within the level bound
of SPEC 4.3 (5%; 20% for reduced-swing cells).

| cell | area um^2 | VDD | corner | period | ok | worst delay | arc | energy fJ | floor fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__fa_1 | 20.02 | 1.8 | tt | 0.01 us | ok | 0.588 ns | Bf->SUM | 33.02 | 12.150 | 8.735 / 12.938 |
| sky130_fd_sc_hd__fa_1 | 20.02 | 1.8 | ss | 0.02 us | ok | 0.807 ns | Af->SUM | 32.70 | 12.150 | 8.466 / 14.227 |
| sky130_fd_sc_hd__fa_1 | 20.02 | 0.5 | tt | 20 us | ok | 8.06 us | Bf->SUM | 2.26 | 0.938 | 0.023 / 0.030 |
| sky130_fd_sc_hd__fa_1 | 20.02 | 0.5 | ss | 200 us | ok | 106.68 us | Bf->SUM | 2.25 | 0.938 | 0.007 / 0.011 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 1.8 | tt | 0.01 us | ok | 0.211 ns | Af->X | 20.21 | 8.100 | 2.423 / 3.127 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 1.8 | ss | 0.02 us | ok | 0.283 ns | Af->X | 20.00 | 8.100 | 1.591 / 2.074 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 0.5 | tt | 20 us | ok | 4.10 us | Af->X | 1.39 | 0.625 | 0.020 / 0.027 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 0.5 | ss | 200 us | ok | 26.83 us | Af->X | 1.41 | 0.625 | 0.007 / 0.009 |
| sky130_fd_sc_hd__ha_1 | 12.51 | 1.8 | tt | 0.01 us | ok | 0.311 ns | Af->SUM | 29.07 | 12.150 | 8.750 / 11.132 |
| sky130_fd_sc_hd__ha_1 | 12.51 | 1.8 | ss | 0.02 us | ok | 0.424 ns | Af->SUM | 28.89 | 12.150 | 8.339 / 11.338 |
| sky130_fd_sc_hd__ha_1 | 12.51 | 0.5 | tt | 20 us | ok | 4.17 us | Af->SUM | 2.03 | 0.938 | 0.021 / 0.024 |
| sky130_fd_sc_hd__ha_1 | 12.51 | 0.5 | ss | 200 us | ok | 48.08 us | Af->SUM | 2.03 | 0.938 | 0.008 / 0.009 |
| sky130_fd_sc_hd__maj3_1 | 10.01 | 1.8 | tt | 0.01 us | ok | 0.392 ns | Cf->X | 11.45 | 4.050 | 6.125 / 12.371 |
| sky130_fd_sc_hd__maj3_1 | 10.01 | 1.8 | ss | 0.02 us | ok | 0.528 ns | Cf->X | 11.32 | 4.050 | 6.259 / 13.996 |
| sky130_fd_sc_hd__maj3_1 | 10.01 | 0.5 | tt | 20 us | ok | 4.82 us | Cf->X | 0.78 | 0.312 | 0.012 / 0.016 |
| sky130_fd_sc_hd__maj3_1 | 10.01 | 0.5 | ss | 200 us | ok | 62.67 us | Cf->X | 0.79 | 0.312 | 0.004 / 0.006 |
| avens_s8__fa_mirror28 | 22.52 | 0.5 | tt | 2 us | ok | 403.946 ns | Bf->SUM | 2.42 | 0.938 | 11.164 / 12.573 |
| avens_s8__fa_mirror28 | 22.52 | 0.5 | ss | 20 us | ok | 1.89 us | Ar->SUM | 2.43 | 0.938 | 1.627 / 1.780 |
| avens_s8__fa_tgh21 | 21.27 | 0.5 | tt | 2 us | ok | 633.360 ns | Ar->SUM | 2.46 | 0.938 | 5.400 / 6.205 |
| avens_s8__fa_tgh21 | 21.27 | 0.5 | ss | 20 us | ok | 2.36 us | Ar->SUM | 2.46 | 0.938 | 0.482 / 0.548 |
| avens_s8__fa_tg20 | 30.03 | 0.5 | tt | 2 us | ok | 583.243 ns | Bf->SUM | 2.87 | 0.938 | 6.983 / 9.081 |
| avens_s8__fa_tg20 | 30.03 | 0.5 | ss | 20 us | ok | 2.20 us | Bf->SUM | 2.83 | 0.938 | 0.618 / 0.800 |
| avens_s8__fa_serf | 12.51 | 0.5 | tt | 20 us | FAIL | 19.77 us | Ar->SUM | 1.53 | 0.938 | 4.308 / 8.489 |
| avens_s8__fa_serf | 12.51 | 0.5 | ss | 200 us | FAIL | 144.37 us | Br->SUM | 1.69 | 0.938 | 0.617 / 1.198 |
| avens_s8__fa_gdi12 | 23.77 | 0.5 | tt | 20 us | FAIL | 19.57 us | Ar->COUT | 195.13 | 0.938 | 11217.509 / 22699.300 |
| avens_s8__fa_gdi12 | 23.77 | 0.5 | ss | 200 us | FAIL | 155.30 us | Ar->COUT | 354.38 | 0.938 | 1862.282 / 3744.750 |
| avens_s8__fa_ptl10 | 20.02 | 0.5 | tt | 20 us | FAIL | 19.63 us | CINr->COUT | 195.46 | 0.938 | 11217.480 / 22699.300 |
| avens_s8__fa_ptl10 | 20.02 | 0.5 | ss | 200 us | FAIL | 95.15 us | CINr->COUT | 354.82 | 0.938 | 1862.277 / 3744.750 |
| avens_s8__fa_ptl8 | 42.54 | 0.5 | tt | 20 us | FAIL | 5.26 us | CINr->COUT | 177.47 | 0.938 | 8796.315 / 27373.800 |
| avens_s8__fa_ptl8 | 42.54 | 0.5 | ss | 200 us | FAIL | 29.80 us | Af->COUT | 335.71 | 0.938 | 1673.123 / 6048.020 |
| avens_s8__fa_ptl8r | 68.82 | 0.5 | tt | 20 us | ok | 17.96 us | Af->COUT | 179.88 | 0.938 | 8801.248 / 27382.700 |
| avens_s8__fa_ptl8r | 68.82 | 0.5 | ss | 200 us | ok | 104.01 us | Af->COUT | 338.13 | 0.938 | 1673.513 / 6048.420 |
| avens_s8__fa_ptl6 | 10.01 | 0.5 | tt | 20 us | FAIL | 19.89 us | Af->COUT | 1.37 | 0.938 | 11.372 / 38.834 |
| avens_s8__fa_ptl6 | 10.01 | 0.5 | ss | 200 us | FAIL | 191.35 us | CINf->COUT | 1.62 | 0.938 | 2.309 / 8.304 |
| avens_s8__xor_3t | 16.27 | 0.5 | tt | 20 us | ok | 243.991 ns | Bf->X | 114.32 | 0.625 | 5684.182 / 22675.500 |
| avens_s8__xor_3t | 16.27 | 0.5 | ss | 200 us | ok | 1.39 us | Br->X | 188.02 | 0.625 | 938.493 / 3745.220 |
| avens_s8__xor2 | 8.76 | 0.5 | tt | 2 us | ok | 163.274 ns | Ar->X | 1.27 | 0.625 | 4.509 / 6.343 |
| avens_s8__xor2 | 8.76 | 0.5 | ss | 20 us | ok | 982.809 ns | Br->X | 1.27 | 0.625 | 0.669 / 1.004 |
| avens_s8__xnor2 | 8.76 | 0.5 | tt | 2 us | ok | 175.574 ns | Af->Y | 1.30 | 0.625 | 5.955 / 8.264 |
| avens_s8__xnor2 | 8.76 | 0.5 | ss | 20 us | ok | 1.00 us | Af->Y | 1.30 | 0.625 | 0.853 / 1.177 |
| avens_s8__ha | 13.76 | 0.5 | tt | 2 us | ok | 166.386 ns | Ar->SUM | 2.02 | 0.938 | 9.695 / 14.606 |
| avens_s8__ha | 13.76 | 0.5 | ss | 20 us | ok | 1.02 us | Br->SUM | 2.03 | 0.938 | 1.406 / 2.179 |
| avens_s8__maj3 | 10.01 | 0.5 | tt | 2 us | ok | 212.168 ns | Bf->X | 0.77 | 0.312 | 5.167 / 8.260 |
| avens_s8__maj3 | 10.01 | 0.5 | ss | 20 us | ok | 1.04 us | Ar->X | 0.78 | 0.312 | 0.755 / 1.175 |
| avens_s8__fa_tgh25 | 25.02 | 0.5 | tt | 2 us | ok | 737.944 ns | Ar->COUT | 3.10 | 0.938 | 6.952 / 7.757 |
| avens_s8__fa_tgh25 | 25.02 | 0.5 | ss | 20 us | ok | 3.09 us | Br->COUT | 3.11 | 0.938 | 0.619 / 0.684 |
| avens_s10__fa_mirror28 | 28.15 | 0.5 | tt | 2 us | ok | 402.315 ns | Bf->SUM | 2.43 | 0.938 | 11.164 / 12.573 |
| avens_s10__fa_mirror28 | 28.15 | 0.5 | ss | 20 us | ok | 1.88 us | Ar->SUM | 2.44 | 0.938 | 1.628 / 1.780 |
| avens_s10__fa_tgh21 | 26.59 | 0.5 | tt | 2 us | ok | 647.691 ns | Ar->SUM | 2.49 | 0.938 | 5.400 / 6.206 |
| avens_s10__fa_tgh21 | 26.59 | 0.5 | ss | 20 us | ok | 2.41 us | Ar->SUM | 2.49 | 0.938 | 0.482 / 0.548 |
| avens_s10__fa_tg20 | 37.54 | 0.5 | tt | 2 us | ok | 595.734 ns | Bf->SUM | 2.91 | 0.938 | 6.983 / 9.081 |
| avens_s10__fa_tg20 | 37.54 | 0.5 | ss | 20 us | ok | 2.25 us | Bf->SUM | 2.87 | 0.938 | 0.618 / 0.800 |
| avens_s10__fa_serf | 15.64 | 0.5 | tt | 20 us | FAIL | 15.76 us | Br->SUM | 1.55 | 0.938 | 4.308 / 8.489 |
| avens_s10__fa_serf | 15.64 | 0.5 | ss | 200 us | FAIL | 147.38 us | Br->SUM | 1.71 | 0.938 | 0.617 / 1.198 |
| avens_s10__fa_gdi12 | 29.72 | 0.5 | tt | 20 us | FAIL | 16.47 us | CINr->COUT | 195.13 | 0.938 | 11217.484 / 22699.300 |
| avens_s10__fa_gdi12 | 29.72 | 0.5 | ss | 200 us | FAIL | 158.74 us | Ar->COUT | 354.39 | 0.938 | 1862.281 / 3744.750 |
| avens_s10__fa_ptl10 | 25.02 | 0.5 | tt | 20 us | FAIL | 10.25 us | Af->COUT | 195.50 | 0.938 | 11217.455 / 22699.300 |
| avens_s10__fa_ptl10 | 25.02 | 0.5 | ss | 200 us | FAIL | 96.73 us | CINr->COUT | 354.88 | 0.938 | 1862.276 / 3744.750 |
| avens_s10__fa_ptl8 | 53.18 | 0.5 | tt | 20 us | FAIL | 5.25 us | CINr->COUT | 177.49 | 0.938 | 8796.177 / 27373.500 |
| avens_s10__fa_ptl8 | 53.18 | 0.5 | ss | 200 us | FAIL | 30.05 us | Af->COUT | 335.74 | 0.938 | 1673.118 / 6048.010 |
| avens_s10__fa_ptl8r | 86.02 | 0.5 | tt | 20 us | ok | 18.24 us | Af->COUT | 179.94 | 0.938 | 8801.186 / 27382.600 |
| avens_s10__fa_ptl8r | 86.02 | 0.5 | ss | 200 us | ok | 105.58 us | Af->COUT | 338.19 | 0.938 | 1673.508 / 6048.400 |
| avens_s10__fa_ptl6 | 12.51 | 0.5 | tt | 20 us | FAIL | 17.55 us | Af->COUT | 1.38 | 0.938 | 11.372 / 38.835 |
| avens_s10__fa_ptl6 | 12.51 | 0.5 | ss | 200 us | FAIL | 196.46 us | CINf->COUT | 1.63 | 0.938 | 2.309 / 8.306 |
| avens_s10__xor_3t | 20.33 | 0.5 | tt | 20 us | ok | 240.927 ns | Bf->X | 114.28 | 0.625 | 5684.132 / 22675.300 |
| avens_s10__xor_3t | 20.33 | 0.5 | ss | 200 us | ok | 1.37 us | Br->X | 187.98 | 0.625 | 938.493 / 3745.220 |
| avens_s10__xor2 | 10.95 | 0.5 | tt | 2 us | ok | 165.939 ns | Ar->X | 1.29 | 0.625 | 4.509 / 6.343 |
| avens_s10__xor2 | 10.95 | 0.5 | ss | 20 us | ok | 1.00 us | Br->X | 1.30 | 0.625 | 0.669 / 1.004 |
| avens_s10__xnor2 | 10.95 | 0.5 | tt | 2 us | ok | 177.716 ns | Af->Y | 1.31 | 0.625 | 5.955 / 8.264 |
| avens_s10__xnor2 | 10.95 | 0.5 | ss | 20 us | ok | 1.01 us | Af->Y | 1.32 | 0.625 | 0.853 / 1.177 |
| avens_s10__ha | 17.20 | 0.5 | tt | 2 us | ok | 169.468 ns | Ar->SUM | 2.05 | 0.938 | 9.695 / 14.606 |
| avens_s10__ha | 17.20 | 0.5 | ss | 20 us | ok | 1.04 us | Br->SUM | 2.06 | 0.938 | 1.406 / 2.179 |
| avens_s10__maj3 | 12.51 | 0.5 | tt | 2 us | ok | 212.908 ns | Bf->X | 0.78 | 0.312 | 5.167 / 8.260 |
| avens_s10__maj3 | 12.51 | 0.5 | ss | 20 us | ok | 1.05 us | Ar->X | 0.79 | 0.312 | 0.755 / 1.175 |
| avens_s10__fa_tgh25 | 31.28 | 0.5 | tt | 2 us | ok | 744.053 ns | Ar->COUT | 3.12 | 0.938 | 6.952 / 7.757 |
| avens_s10__fa_tgh25 | 31.28 | 0.5 | ss | 20 us | ok | 3.12 us | Br->COUT | 3.13 | 0.938 | 0.619 / 0.684 |
| avens_s12__fa_mirror28 | 33.78 | 0.5 | tt | 2 us | ok | 406.572 ns | Bf->SUM | 2.46 | 0.938 | 11.164 / 12.572 |
| avens_s12__fa_mirror28 | 33.78 | 0.5 | ss | 20 us | ok | 1.90 us | Ar->SUM | 2.47 | 0.938 | 1.627 / 1.780 |
| avens_s12__fa_tgh21 | 31.91 | 0.5 | tt | 2 us | ok | 662.850 ns | Ar->SUM | 2.54 | 0.938 | 5.400 / 6.205 |
| avens_s12__fa_tgh21 | 31.91 | 0.5 | ss | 20 us | ok | 2.47 us | Ar->SUM | 2.54 | 0.938 | 0.482 / 0.548 |
| avens_s12__fa_tg20 | 45.04 | 0.5 | tt | 2 us | ok | 609.537 ns | Bf->SUM | 2.97 | 0.938 | 6.983 / 9.081 |
| avens_s12__fa_tg20 | 45.04 | 0.5 | ss | 20 us | ok | 2.30 us | Bf->SUM | 2.93 | 0.938 | 0.618 / 0.800 |
| avens_s12__fa_serf | 18.77 | 0.5 | tt | 20 us | FAIL | 16.09 us | Br->SUM | 1.57 | 0.938 | 4.308 / 8.489 |
| avens_s12__fa_serf | 18.77 | 0.5 | ss | 200 us | FAIL | 150.42 us | Br->SUM | 1.73 | 0.938 | 0.617 / 1.198 |
| avens_s12__fa_gdi12 | 35.66 | 0.5 | tt | 20 us | FAIL | 16.73 us | CINr->COUT | 195.05 | 0.938 | 11217.447 / 22699.200 |
| avens_s12__fa_gdi12 | 35.66 | 0.5 | ss | 200 us | FAIL | 162.08 us | Ar->COUT | 354.25 | 0.938 | 1862.281 / 3744.750 |
| avens_s12__fa_ptl10 | 30.03 | 0.5 | tt | 20 us | FAIL | 10.32 us | Af->COUT | 195.44 | 0.938 | 11217.417 / 22699.200 |
| avens_s12__fa_ptl10 | 30.03 | 0.5 | ss | 200 us | FAIL | 98.32 us | CINr->COUT | 354.78 | 0.938 | 1862.273 / 3744.750 |
| avens_s12__fa_ptl8 | 63.81 | 0.5 | tt | 20 us | FAIL | 5.27 us | CINr->COUT | 177.52 | 0.938 | 8796.052 / 27373.300 |
| avens_s12__fa_ptl8 | 63.81 | 0.5 | ss | 200 us | FAIL | 30.37 us | Af->COUT | 335.77 | 0.938 | 1673.113 / 6047.990 |
| avens_s12__fa_ptl8r | 103.22 | 0.5 | tt | 20 us | ok | 18.57 us | Af->COUT | 180.01 | 0.938 | 8801.111 / 27382.500 |
| avens_s12__fa_ptl8r | 103.22 | 0.5 | ss | 200 us | ok | 107.50 us | Af->COUT | 338.27 | 0.938 | 1673.504 / 6048.390 |
| avens_s12__fa_ptl6 | 15.01 | 0.5 | tt | 20 us | FAIL | 17.95 us | Af->COUT | 1.39 | 0.938 | 11.372 / 38.834 |
| avens_s12__fa_ptl6 | 15.01 | 0.5 | ss | 200 us | FAIL | 111.72 us | Af->COUT | 1.63 | 0.938 | 2.309 / 8.304 |
| avens_s12__xor_3t | 24.40 | 0.5 | tt | 20 us | ok | 240.336 ns | Bf->X | 114.27 | 0.625 | 5684.057 / 22675.000 |
| avens_s12__xor_3t | 24.40 | 0.5 | ss | 200 us | ok | 1.36 us | Br->X | 187.98 | 0.625 | 938.491 / 3745.210 |
| avens_s12__xor2 | 13.14 | 0.5 | tt | 2 us | ok | 169.011 ns | Af->X | 1.32 | 0.625 | 4.509 / 6.343 |
| avens_s12__xor2 | 13.14 | 0.5 | ss | 20 us | ok | 1.02 us | Br->X | 1.32 | 0.625 | 0.669 / 1.004 |
| avens_s12__xnor2 | 13.14 | 0.5 | tt | 2 us | ok | 180.485 ns | Af->Y | 1.33 | 0.625 | 5.955 / 8.264 |
| avens_s12__xnor2 | 13.14 | 0.5 | ss | 20 us | ok | 1.02 us | Af->Y | 1.34 | 0.625 | 0.853 / 1.177 |
| avens_s12__ha | 20.64 | 0.5 | tt | 2 us | ok | 172.952 ns | Ar->SUM | 2.10 | 0.938 | 9.695 / 14.606 |
| avens_s12__ha | 20.64 | 0.5 | ss | 20 us | ok | 1.07 us | Br->SUM | 2.11 | 0.938 | 1.406 / 2.179 |
| avens_s12__maj3 | 15.01 | 0.5 | tt | 2 us | ok | 214.293 ns | Bf->X | 0.79 | 0.312 | 5.167 / 8.260 |
| avens_s12__maj3 | 15.01 | 0.5 | ss | 20 us | ok | 1.05 us | Ar->X | 0.79 | 0.312 | 0.755 / 1.175 |
| avens_s12__fa_tgh25 | 37.54 | 0.5 | tt | 2 us | ok | 762.596 ns | Ar->COUT | 3.19 | 0.938 | 6.951 / 7.757 |
| avens_s12__fa_tgh25 | 37.54 | 0.5 | ss | 20 us | ok | 3.20 us | Br->COUT | 3.19 | 0.938 | 0.619 / 0.684 |

## Adders at 0.5 V: energy and contention

From the rows above (avens_s8; the kit's fa_1 at 0.5 V). Static current = DC power per input state / VDD,
mean and worst over the states; the worst is the contention of a state where a pass device fights a
driven node (the 3T XOR at A=0, B=1; the carry mux).

| cell | corner | ok | energy fJ / vector | static current nA mean / worst | vs fa_mirror28 energy |
|---|---|---|---|---|---|
| avens_s8__fa_mirror28 | tt | ok | 2.4 | 0.0223 / 0.0251 | 1.0x |
| avens_s8__fa_mirror28 | ss | ok | 2.4 | 0.00325 / 0.00356 | 1.0x |
| avens_s8__fa_tgh21 | tt | ok | 2.5 | 0.0108 / 0.0124 | 1.0x |
| avens_s8__fa_tgh21 | ss | ok | 2.5 | 0.000964 / 0.0011 | 1.0x |
| avens_s8__fa_tgh25 | tt | ok | 3.1 | 0.0139 / 0.0155 | 1.3x |
| avens_s8__fa_tgh25 | ss | ok | 3.1 | 0.00124 / 0.00137 | 1.3x |
| avens_s8__fa_tg20 | tt | ok | 2.9 | 0.014 / 0.0182 | 1.2x |
| avens_s8__fa_tg20 | ss | ok | 2.8 | 0.00124 / 0.0016 | 1.2x |
| avens_s8__fa_serf | tt | FAIL | 1.5 | 0.00862 / 0.017 | 0.6x |
| avens_s8__fa_serf | ss | FAIL | 1.7 | 0.00123 / 0.0024 | 0.7x |
| avens_s8__fa_gdi12 | tt | FAIL | 195.1 | 22.4 / 45.4 | 80.7x |
| avens_s8__fa_gdi12 | ss | FAIL | 354.4 | 3.72 / 7.49 | 146.0x |
| avens_s8__fa_ptl10 | tt | FAIL | 195.5 | 22.4 / 45.4 | 80.9x |
| avens_s8__fa_ptl10 | ss | FAIL | 354.8 | 3.72 / 7.49 | 146.1x |
| avens_s8__fa_ptl8 | tt | FAIL | 177.5 | 17.6 / 54.7 | 73.4x |
| avens_s8__fa_ptl8 | ss | FAIL | 335.7 | 3.35 / 12.1 | 138.3x |
| avens_s8__fa_ptl8r | tt | ok | 179.9 | 17.6 / 54.8 | 74.4x |
| avens_s8__fa_ptl8r | ss | ok | 338.1 | 3.35 / 12.1 | 139.3x |
| avens_s8__fa_ptl6 | tt | FAIL | 1.4 | 0.0227 / 0.0777 | 0.6x |
| avens_s8__fa_ptl6 | ss | FAIL | 1.6 | 0.00462 / 0.0166 | 0.7x |
| sky130_fd_sc_hd__fa_1 | tt | ok | 2.3 | 4.63e-05 / 5.98e-05 | 0.9x |
| sky130_fd_sc_hd__fa_1 | ss | ok | 2.3 | 1.49e-05 / 2.12e-05 | 0.9x |

The reference paper's tables (180 nm, 1.8 V) are context only, never pass marks.

<!-- liberty energy -->
## The Liberty's power against the bench (issue 25)

Each adder with timing in a committed Liberty, on the walk above (every single-input transition from
every state, 5 fF per output, input ramps of a hundredth of the period): the energy per vector VDD
delivers in the bench, beside what a timer books from the Liberty for the same walk (the internal
power of each output edge at the bench's transition and load, C V^2 / 2 per output toggle, the state's
leakage for a period; `avens.compare.tour_energy`). The inputs' own switching energy is their
drivers'. Goal: within 20%. Regenerate with `python -m avens compare-energy`.

| cell | library | corner | bench fJ / vector (VDD) | Liberty fJ / vector | ratio | verdict |
|---|---|---|---|---|---|---|
| fa_mirror28 | avens_s8 | tt | 2.355 | 2.367 | 1.005 | ok |
| fa_tgh21 | avens_s8 | tt | 1.684 | 1.685 | 1.001 | ok |
| fa_tgh25 | avens_s8 | tt | 2.471 | 2.473 | 1.001 | ok |
| fa_tg20 | avens_s8 | tt | 1.528 | 1.536 | 1.005 | ok |
| ha | avens_s8 | tt | 1.963 | 1.964 | 1.000 | ok |
| fa_mirror28 | avens_s8 | ss | 2.37 | 2.376 | 1.003 | ok |
| fa_tgh21 | avens_s8 | ss | 1.675 | 1.675 | 1.000 | ok |
| fa_tgh25 | avens_s8 | ss | 2.462 | 2.463 | 1.000 | ok |
| fa_tg20 | avens_s8 | ss | 1.525 | 1.531 | 1.004 | ok |
| ha | avens_s8 | ss | 1.975 | 1.971 | 0.998 | ok |
| fa_mirror28 | avens_s10 | tt | 2.362 | 2.373 | 1.005 | ok |
| fa_tgh21 | avens_s10 | tt | 1.711 | 1.712 | 1.001 | ok |
| fa_tgh25 | avens_s10 | tt | 2.479 | 2.48 | 1.001 | ok |
| fa_tg20 | avens_s10 | tt | 1.553 | 1.56 | 1.005 | ok |
| ha | avens_s10 | tt | 1.996 | 1.997 | 1.001 | ok |
| fa_mirror28 | avens_s10 | ss | 2.376 | 2.383 | 1.003 | ok |
| fa_tgh21 | avens_s10 | ss | 1.702 | 1.701 | 1.000 | ok |
| fa_tgh25 | avens_s10 | ss | 2.47 | 2.471 | 1.000 | ok |
| fa_tg20 | avens_s10 | ss | 1.55 | 1.556 | 1.004 | ok |
| ha | avens_s10 | ss | 2.008 | 2.004 | 0.998 | ok |
| fa_mirror28 | avens_s12 | tt | 2.387 | 2.398 | 1.005 | ok |
| fa_tgh21 | avens_s12 | tt | 1.747 | 1.748 | 1.001 | ok |
| fa_tgh25 | avens_s12 | tt | 2.525 | 2.526 | 1.001 | ok |
| fa_tg20 | avens_s12 | tt | 1.588 | 1.595 | 1.004 | ok |
| ha | avens_s12 | tt | 2.037 | 2.039 | 1.001 | ok |
| fa_mirror28 | avens_s12 | ss | 2.401 | 2.408 | 1.003 | ok |
| fa_tgh21 | avens_s12 | ss | 1.738 | 1.737 | 1.000 | ok |
| fa_tgh25 | avens_s12 | ss | 2.515 | 2.516 | 1.000 | ok |
| fa_tg20 | avens_s12 | ss | 1.585 | 1.591 | 1.004 | ok |
| ha | avens_s12 | ss | 2.05 | 2.047 | 0.999 | ok |
<!-- /liberty energy -->
