# Reduced-swing cells

Made by `make` from the extracted (R+C) simulations, VDD 0.5 V, 25 C, 5 fF per output. Levels are
the worst high / worst low at the end of the vectors (V); the bound is 0.40 / 0.10 V (20% of each rail).
Restored: the same outputs through the extracted `schmitt_buf`, bound 0.475 / 0.025 V.

| slice | cell | corner | period | raw levels per output | raw | restored levels | restored |
|---|---|---|---|---|---|---|---|
| avens_s8 | xor_3t | tt | 20 us | X 0.462 / 0.113 | **FAIL** | X 0.500 / 0.000 | ok |
| avens_s8 | xor_3t | ss | 200 us | X 0.490 / 0.097 | ok | X 0.500 / 0.000 | ok |
| avens_s8 | gdi_f1 | tt | 20 us | Y 0.500 / 0.000 | ok | Y 0.500 / 0.000 | ok |
| avens_s8 | gdi_f1 | ss | 200 us | Y 0.500 / 0.002 | ok | Y 0.500 / 0.000 | ok |
| avens_s8 | gdi_f2 | tt | 20 us | Y 0.500 / 0.000 | ok | Y 0.500 / 0.000 | ok |
| avens_s8 | gdi_f2 | ss | 200 us | Y 0.500 / 0.000 | ok | Y 0.500 / 0.000 | ok |
| avens_s8 | fa_ptl8 | tt | 20 us | SUM 0.380 / 0.173, COUT 0.247 / 0.004 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_ptl8 | ss | 200 us | SUM 0.479 / 0.149, COUT 0.269 / 0.006 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_ptl10 | tt | 20 us | SUM 0.389 / 0.175, COUT 0.199 / 0.004 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_ptl10 | ss | 200 us | SUM 0.480 / 0.151, COUT 0.239 / 0.008 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_gdi12 | tt | 20 us | SUM 0.389 / 0.176, COUT 0.145 / 0.143 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_gdi12 | ss | 200 us | SUM 0.480 / 0.151, COUT 0.145 / 0.131 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_serf | tt | 20 us | SUM 0.294 / 0.323, COUT 0.159 / 0.145 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_serf | ss | 200 us | SUM 0.293 / 0.427, COUT 0.144 / 0.125 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | xor_3t | tt | 20 us | X 0.462 / 0.114 | **FAIL** | X 0.500 / 0.000 | ok |
| avens_s10 | xor_3t | ss | 200 us | X 0.490 / 0.098 | ok | X 0.500 / 0.000 | ok |
| avens_s10 | gdi_f1 | tt | 20 us | Y 0.500 / 0.000 | ok | Y 0.500 / 0.000 | ok |
| avens_s10 | gdi_f1 | ss | 200 us | Y 0.500 / 0.002 | ok | Y 0.500 / 0.000 | ok |
| avens_s10 | gdi_f2 | tt | 20 us | Y 0.500 / 0.000 | ok | Y 0.500 / 0.000 | ok |
| avens_s10 | gdi_f2 | ss | 200 us | Y 0.500 / 0.000 | ok | Y 0.500 / 0.000 | ok |
| avens_s10 | fa_ptl8 | tt | 20 us | SUM 0.379 / 0.173, COUT 0.247 / 0.005 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_ptl8 | ss | 200 us | SUM 0.479 / 0.149, COUT 0.269 / 0.007 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_ptl10 | tt | 20 us | SUM 0.390 / 0.176, COUT 0.197 / 0.005 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_ptl10 | ss | 200 us | SUM 0.480 / 0.151, COUT 0.239 / 0.008 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_gdi12 | tt | 20 us | SUM 0.390 / 0.176, COUT 0.144 / 0.143 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_gdi12 | ss | 200 us | SUM 0.480 / 0.151, COUT 0.145 / 0.131 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_serf | tt | 20 us | SUM 0.294 / 0.321, COUT 0.160 / 0.145 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_serf | ss | 200 us | SUM 0.293 / 0.426, COUT 0.145 / 0.126 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | xor_3t | tt | 20 us | X 0.462 / 0.114 | **FAIL** | X 0.500 / 0.000 | ok |
| avens_s12 | xor_3t | ss | 200 us | X 0.490 / 0.098 | ok | X 0.500 / 0.000 | ok |
| avens_s12 | gdi_f1 | tt | 20 us | Y 0.500 / 0.000 | ok | Y 0.500 / 0.000 | ok |
| avens_s12 | gdi_f1 | ss | 200 us | Y 0.500 / 0.002 | ok | Y 0.500 / 0.000 | ok |
| avens_s12 | gdi_f2 | tt | 20 us | Y 0.500 / 0.000 | ok | Y 0.500 / 0.000 | ok |
| avens_s12 | gdi_f2 | ss | 200 us | Y 0.500 / 0.000 | ok | Y 0.500 / 0.000 | ok |
| avens_s12 | fa_ptl8 | tt | 20 us | SUM 0.379 / 0.174, COUT 0.247 / 0.006 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_ptl8 | ss | 200 us | SUM 0.479 / 0.149, COUT 0.269 / 0.008 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_ptl10 | tt | 20 us | SUM 0.392 / 0.176, COUT 0.196 / 0.006 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_ptl10 | ss | 200 us | SUM 0.480 / 0.151, COUT 0.238 / 0.009 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_gdi12 | tt | 20 us | SUM 0.392 / 0.176, COUT 0.144 / 0.144 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_gdi12 | ss | 200 us | SUM 0.480 / 0.151, COUT 0.145 / 0.131 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_serf | tt | 20 us | SUM 0.294 / 0.325, COUT 0.161 / 0.145 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_serf | ss | 200 us | SUM 0.292 / 0.427, COUT 0.145 / 0.126 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |

## GDI pfet body: VPWR (built) or the P input (own n-well island)

Swing: the extracted gdi_f1 simulated as built (body on VPWR) and with the pfet body moved to P in
the same netlist. Area: an island needs nwell.2a (1.27 um) to the slice's n-well on each side and an
n-tap column tied to P, so a GDI cell grows by at least 3.00 um, in columns of 0.46 um,
and no longer abuts like the other cells. That cost is computed from the rules, not drawn.

| slice | cell | corner | levels, body VPWR | levels, body P | worst delay VPWR / P |
|---|---|---|---|---|---|
| avens_s8 | gdi_f1 | tt | 0.500 / 0.000 | 0.500 / 0.000 | 126 / 123 ns |
| avens_s8 | gdi_f1 | ss | 0.500 / 0.002 | 0.500 / 0.000 | 1080 / 1080 ns |
| avens_s10 | gdi_f1 | tt | 0.500 / 0.000 | 0.500 / 0.000 | 127 / 123 ns |
| avens_s10 | gdi_f1 | ss | 0.500 / 0.002 | 0.500 / 0.000 | 1083 / 1083 ns |
| avens_s12 | gdi_f1 | tt | 0.500 / 0.000 | 0.500 / 0.000 | 127 / 124 ns |
| avens_s12 | gdi_f1 | ss | 0.500 / 0.002 | 0.500 / 0.000 | 1085 / 1085 ns |

gdi_f2 ties P high, so its two choices are the same circuit. In fa_gdi12 the GDI pfets take P
from VGND (the two ANDs) or from an internal node (the OR). An n-well island on VGND would
forward-bias the pfet's p+ drain, and one on an internal node would load that node with the well
junction, so the island is not a valid choice there.

Kept: body on VPWR. At these periods the island changes the levels by a few mV at most, while
it at least doubles a 2.3 um GDI cell and breaks abutment.
