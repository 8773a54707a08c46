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
| xor_3t | 2.30 | 6.26 | 13.76 | - | - | - | - |
| gdi_f1 | 1.38 | 3.75 | 6.26 | - | - | - | - |
| gdi_f2 | 1.38 | 3.75 | 6.26 | - | - | - | - |
| fa_ptl8 | 5.98 | 16.27 | 31.28 | - | - | - | - |
| fa_ptl10 | 7.36 | 20.02 | 36.28 | - | - | - | - |
| fa_gdi12 | 8.74 | 23.77 | 41.29 | - | - | - | - |
| fa_serf | 4.60 | 12.51 | 21.27 | - | - | - | - |
| fa_tgh21 | 7.82 | 21.27 | - | fa_1 | 20.02 | 1.06 | ok |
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
`avens/checks.py::logic_sim`): Gray-order vectors, whole cycle, 5 fF per output, 25 C, model
`libs.tech/combined/sky130.lib.spice`. Avens rows are R+C extractions; kit rows are the kit's
own layouts extracted the same way. Energy is per vector over the whole cycle; the floor is the sum
of C_L V^2/2 over the output toggles, per vector. Energy and leakage count what VDD and the input
drivers deliver (pass-transistor cells are partly powered by their inputs). Leakage is a DC
operating point per vector (gmin 1e-15), mean / worst. ok = every vector within the level bound
of SPEC 4.3 (5%; 20% for reduced-swing cells).

| cell | area um^2 | VDD | corner | period | ok | worst delay | arc | energy fJ | floor fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__fa_1 | 20.02 | 1.8 | tt | 0.01 us | ok | 0.589 ns | Bf->SUM | 32.68 | 12.150 | 8.735 / 12.938 |
| sky130_fd_sc_hd__fa_1 | 20.02 | 1.8 | ss | 0.02 us | ok | 0.806 ns | Bf->SUM | 32.36 | 12.150 | 8.466 / 14.227 |
| sky130_fd_sc_hd__fa_1 | 20.02 | 0.5 | tt | 20 us | ok | 8.06 us | Bf->SUM | 2.24 | 0.938 | 0.023 / 0.030 |
| sky130_fd_sc_hd__fa_1 | 20.02 | 0.5 | ss | 200 us | ok | 106.70 us | Bf->SUM | 2.23 | 0.938 | 0.007 / 0.011 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 1.8 | tt | 0.01 us | ok | 0.200 ns | Bf->X | 19.89 | 8.100 | 2.423 / 3.127 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 1.8 | ss | 0.02 us | ok | 0.267 ns | Bf->X | 19.73 | 8.100 | 1.591 / 2.074 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 0.5 | tt | 20 us | ok | 3.84 us | Bf->X | 1.37 | 0.625 | 0.020 / 0.027 |
| sky130_fd_sc_hd__xor2_1 | 8.76 | 0.5 | ss | 200 us | ok | 24.93 us | Bf->X | 1.40 | 0.625 | 0.007 / 0.009 |
| sky130_fd_sc_hd__ha_1 | 12.51 | 1.8 | tt | 0.01 us | ok | 0.314 ns | Af->SUM | 28.79 | 12.150 | 8.750 / 11.132 |
| sky130_fd_sc_hd__ha_1 | 12.51 | 1.8 | ss | 0.02 us | ok | 0.432 ns | Af->SUM | 28.67 | 12.150 | 8.339 / 11.338 |
| sky130_fd_sc_hd__ha_1 | 12.51 | 0.5 | tt | 20 us | ok | 4.11 us | Bf->SUM | 2.01 | 0.938 | 0.021 / 0.024 |
| sky130_fd_sc_hd__ha_1 | 12.51 | 0.5 | ss | 200 us | ok | 47.05 us | Bf->SUM | 2.01 | 0.938 | 0.008 / 0.009 |
| sky130_fd_sc_hd__maj3_1 | 10.01 | 1.8 | tt | 0.01 us | ok | 0.395 ns | Cf->X | 11.26 | 4.050 | 6.125 / 12.371 |
| sky130_fd_sc_hd__maj3_1 | 10.01 | 1.8 | ss | 0.02 us | ok | 0.541 ns | Cf->X | 11.15 | 4.050 | 6.259 / 13.996 |
| sky130_fd_sc_hd__maj3_1 | 10.01 | 0.5 | tt | 20 us | ok | 4.82 us | Cf->X | 0.78 | 0.312 | 0.012 / 0.016 |
| sky130_fd_sc_hd__maj3_1 | 10.01 | 0.5 | ss | 200 us | ok | 62.67 us | Cf->X | 0.78 | 0.312 | 0.004 / 0.006 |
| avens_s8__fa_mirror28 | 22.52 | 0.5 | tt | 2 us | ok | 404.265 ns | Bf->SUM | 2.39 | 0.938 | 11.164 / 12.573 |
| avens_s8__fa_mirror28 | 22.52 | 0.5 | ss | 20 us | ok | 1.89 us | Ar->SUM | 2.41 | 0.938 | 1.627 / 1.780 |
| avens_s8__fa_serf | 12.51 | 0.5 | tt | 20 us | FAIL | 19.77 us | Ar->SUM | 1.51 | 0.938 | 4.308 / 8.489 |
| avens_s8__fa_serf | 12.51 | 0.5 | ss | 200 us | FAIL | 144.40 us | Br->SUM | 1.67 | 0.938 | 0.617 / 1.198 |
| avens_s8__fa_gdi12 | 23.77 | 0.5 | tt | 20 us | FAIL | 19.60 us | Ar->COUT | 195.07 | 0.938 | 11217.509 / 22699.300 |
| avens_s8__fa_gdi12 | 23.77 | 0.5 | ss | 200 us | FAIL | 155.43 us | Ar->COUT | 354.25 | 0.938 | 1862.282 / 3744.750 |
| avens_s8__fa_ptl10 | 20.02 | 0.5 | tt | 20 us | FAIL | 19.63 us | CINr->COUT | 195.40 | 0.938 | 11217.480 / 22699.300 |
| avens_s8__fa_ptl10 | 20.02 | 0.5 | ss | 200 us | FAIL | 95.24 us | CINr->COUT | 354.70 | 0.938 | 1862.277 / 3744.750 |
| avens_s8__fa_ptl8 | 16.27 | 0.5 | tt | 20 us | FAIL | 9.68 us | Af->COUT | 195.68 | 0.938 | 11217.781 / 22698.700 |
| avens_s8__fa_ptl8 | 16.27 | 0.5 | ss | 200 us | FAIL | 98.98 us | CINr->COUT | 355.12 | 0.938 | 1862.338 / 3744.730 |
| avens_s8__xor2 | 21.27 | 0.5 | tt | 2 us | ok | 213.112 ns | Bf->X | 1.89 | 0.625 | 7.771 / 13.895 |
| avens_s8__xor2 | 21.27 | 0.5 | ss | 20 us | ok | 1.41 us | Ar->X | 1.92 | 0.625 | 1.117 / 2.050 |
| avens_s8__xnor2 | 21.27 | 0.5 | tt | 2 us | ok | 246.675 ns | Bf->Y | 1.90 | 0.625 | 7.771 / 12.335 |
| avens_s8__xnor2 | 21.27 | 0.5 | ss | 20 us | ok | 1.47 us | Bf->Y | 1.94 | 0.625 | 1.117 / 1.758 |
| avens_s8__ha | 28.78 | 0.5 | tt | 2 us | ok | 239.322 ns | Af->SUM | 2.62 | 0.938 | 9.792 / 14.125 |
| avens_s8__ha | 28.78 | 0.5 | ss | 20 us | ok | 1.41 us | Ar->SUM | 2.66 | 0.938 | 1.419 / 2.074 |
| avens_s8__maj3 | 21.27 | 0.5 | tt | 2 us | ok | 223.443 ns | Cf->X | 0.86 | 0.312 | 5.167 / 8.260 |
| avens_s8__maj3 | 21.27 | 0.5 | ss | 20 us | ok | 1.26 us | Ar->X | 0.87 | 0.312 | 0.755 / 1.175 |
| avens_s8__fa_tgh21 | 21.27 | 0.5 | tt | 2 us | ok | 634.292 ns | Ar->SUM | 2.45 | 0.938 | 5.400 / 6.205 |
| avens_s8__fa_tgh21 | 21.27 | 0.5 | ss | 20 us | ok | 2.37 us | Ar->SUM | 2.45 | 0.938 | 0.482 / 0.548 |
| avens_s8__fa_tg20 | 30.03 | 0.5 | tt | 2 us | ok | 583.648 ns | Bf->SUM | 2.85 | 0.938 | 6.983 / 9.081 |
| avens_s8__fa_tg20 | 30.03 | 0.5 | ss | 20 us | ok | 2.20 us | Bf->SUM | 2.81 | 0.938 | 0.618 / 0.800 |
| avens_s10__fa_mirror28 | 57.87 | 0.5 | tt | 2 us | ok | 453.243 ns | CINf->SUM | 2.75 | 0.938 | 11.169 / 12.579 |
| avens_s10__fa_mirror28 | 57.87 | 0.5 | ss | 20 us | ok | 2.28 us | Ar->SUM | 2.79 | 0.938 | 1.633 / 1.786 |
| avens_s10__fa_serf | 26.59 | 0.5 | tt | 20 us | FAIL | 5.00 us | CINr->SUM | 1.59 | 0.938 | 4.310 / 8.490 |
| avens_s10__fa_serf | 26.59 | 0.5 | ss | 200 us | FAIL | 49.22 us | CINr->SUM | 1.75 | 0.938 | 0.619 / 1.199 |
| avens_s10__fa_gdi12 | 51.61 | 0.5 | tt | 20 us | FAIL | 17.04 us | Bf->COUT | 223.58 | 0.938 | 11216.485 / 22697.300 |
| avens_s10__fa_gdi12 | 51.61 | 0.5 | ss | 200 us | FAIL | 141.36 us | Bf->COUT | 374.64 | 0.938 | 1862.244 / 3744.700 |
| avens_s10__fa_ptl10 | 45.36 | 0.5 | tt | 20 us | FAIL | 10.40 us | CINr->COUT | 223.60 | 0.938 | 11216.456 / 22697.300 |
| avens_s10__fa_ptl10 | 45.36 | 0.5 | ss | 200 us | FAIL | 105.32 us | Br->COUT | 374.65 | 0.938 | 1862.236 / 3744.690 |
| avens_s10__fa_ptl8 | 39.10 | 0.5 | tt | 20 us | FAIL | 3.14 us | Af->SUM | 222.83 | 0.938 | 11216.907 / 22697.300 |
| avens_s10__fa_ptl8 | 39.10 | 0.5 | ss | 200 us | FAIL | 105.96 us | Br->COUT | 374.47 | 0.938 | 1862.304 / 3744.690 |
| avens_s10__xor2 | 26.59 | 0.5 | tt | 2 us | ok | 210.247 ns | Af->X | 1.87 | 0.625 | 7.771 / 13.895 |
| avens_s10__xor2 | 26.59 | 0.5 | ss | 20 us | ok | 1.40 us | Ar->X | 1.91 | 0.625 | 1.117 / 2.050 |
| avens_s10__xnor2 | 26.59 | 0.5 | tt | 2 us | ok | 242.883 ns | Bf->Y | 1.89 | 0.625 | 7.771 / 12.335 |
| avens_s10__xnor2 | 26.59 | 0.5 | ss | 20 us | ok | 1.45 us | Bf->Y | 1.92 | 0.625 | 1.117 / 1.758 |
| avens_s10__ha | 35.97 | 0.5 | tt | 2 us | ok | 238.539 ns | Af->SUM | 2.61 | 0.938 | 9.792 / 14.125 |
| avens_s10__ha | 35.97 | 0.5 | ss | 20 us | ok | 1.40 us | Ar->SUM | 2.65 | 0.938 | 1.419 / 2.074 |
| avens_s10__maj3 | 26.59 | 0.5 | tt | 2 us | ok | 220.699 ns | Cf->X | 0.86 | 0.312 | 5.167 / 8.260 |
| avens_s10__maj3 | 26.59 | 0.5 | ss | 20 us | ok | 1.24 us | Ar->X | 0.87 | 0.312 | 0.755 / 1.175 |
| avens_s12__fa_mirror28 | 69.44 | 0.5 | tt | 2 us | ok | 457.760 ns | CINf->SUM | 2.77 | 0.938 | 11.169 / 12.579 |
| avens_s12__fa_mirror28 | 69.44 | 0.5 | ss | 20 us | ok | 2.29 us | Ar->SUM | 2.81 | 0.938 | 1.633 / 1.786 |
| avens_s12__fa_serf | 31.91 | 0.5 | tt | 20 us | FAIL | 5.07 us | CINr->SUM | 1.61 | 0.938 | 4.310 / 8.489 |
| avens_s12__fa_serf | 31.91 | 0.5 | ss | 200 us | FAIL | 49.88 us | CINr->SUM | 1.76 | 0.938 | 0.618 / 1.199 |
| avens_s12__fa_gdi12 | 61.93 | 0.5 | tt | 20 us | FAIL | 17.28 us | Bf->COUT | 223.72 | 0.938 | 11216.435 / 22697.200 |
| avens_s12__fa_gdi12 | 61.93 | 0.5 | ss | 200 us | FAIL | 143.05 us | Bf->COUT | 374.69 | 0.938 | 1862.243 / 3744.690 |
| avens_s12__fa_ptl10 | 54.43 | 0.5 | tt | 20 us | FAIL | 10.62 us | CINr->COUT | 223.73 | 0.938 | 11216.393 / 22697.200 |
| avens_s12__fa_ptl10 | 54.43 | 0.5 | ss | 200 us | FAIL | 106.33 us | Br->COUT | 374.70 | 0.938 | 1862.238 / 3744.690 |
| avens_s12__fa_ptl8 | 46.92 | 0.5 | tt | 20 us | FAIL | 3.18 us | Af->SUM | 222.86 | 0.938 | 11216.857 / 22697.100 |
| avens_s12__fa_ptl8 | 46.92 | 0.5 | ss | 200 us | FAIL | 107.02 us | Br->COUT | 374.49 | 0.938 | 1862.303 / 3744.680 |
| avens_s12__xor2 | 31.91 | 0.5 | tt | 2 us | ok | 212.272 ns | Af->X | 1.89 | 0.625 | 7.771 / 13.895 |
| avens_s12__xor2 | 31.91 | 0.5 | ss | 20 us | ok | 1.40 us | Ar->X | 1.92 | 0.625 | 1.117 / 2.050 |
| avens_s12__xnor2 | 31.91 | 0.5 | tt | 2 us | ok | 243.095 ns | Bf->Y | 1.90 | 0.625 | 7.771 / 12.335 |
| avens_s12__xnor2 | 31.91 | 0.5 | ss | 20 us | ok | 1.45 us | Bf->Y | 1.93 | 0.625 | 1.117 / 1.758 |
| avens_s12__ha | 43.17 | 0.5 | tt | 2 us | ok | 240.549 ns | Af->SUM | 2.62 | 0.938 | 9.792 / 14.125 |
| avens_s12__ha | 43.17 | 0.5 | ss | 20 us | ok | 1.40 us | Ar->SUM | 2.66 | 0.938 | 1.419 / 2.074 |
| avens_s12__maj3 | 31.91 | 0.5 | tt | 2 us | ok | 220.564 ns | Cf->X | 0.86 | 0.312 | 5.167 / 8.260 |
| avens_s12__maj3 | 31.91 | 0.5 | ss | 20 us | ok | 1.23 us | Ar->X | 0.87 | 0.312 | 0.755 / 1.175 |

The reference paper's tables (180 nm, 1.8 V) are context only, never pass marks.
