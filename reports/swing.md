# Reduced-swing cells

Made by `make` from the extracted (R+C) simulations, VDD 0.5 V, 25 C, 5 fF per output. Levels are
the worst high / worst low at the end of the vectors (V); the bound is 0.40 / 0.10 V (20% of each rail).
Restored: the same outputs through the extracted `schmitt_buf`, bound 0.475 / 0.025 V.

| slice | cell | corner | period | raw levels per output | raw | restored levels | restored |
|---|---|---|---|---|---|---|---|
| avens_s8 | xor_3t | tt | 20 us | X 0.462 / 0.107 | **FAIL** | X 0.500 / 0.000 | ok |
| avens_s8 | xor_3t | ss | 200 us | X 0.490 / 0.092 | ok | X 0.500 / 0.000 | ok |
| avens_s8 | gdi_f1 | tt | 20 us | Y 0.500 / 0.142 | **FAIL** | Y 0.500 / 0.000 | ok |
| avens_s8 | gdi_f1 | ss | 200 us | Y 0.500 / 0.123 | **FAIL** | Y 0.500 / 0.000 | ok |
| avens_s8 | gdi_f2 | tt | 20 us | Y 0.287 / 0.000 | **FAIL** | Y 0.000 / 0.000 | **FAIL** |
| avens_s8 | gdi_f2 | ss | 200 us | Y 0.290 / 0.000 | **FAIL** | Y 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_ptl8 | tt | 20 us | SUM 0.080 / 0.167, COUT 0.249 / 0.227 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_ptl8 | ss | 200 us | SUM 0.415 / 0.143, COUT 0.271 / 0.205 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_ptl10 | tt | 20 us | SUM 0.077 / 0.168, COUT 0.210 / 0.230 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_ptl10 | ss | 200 us | SUM 0.410 / 0.144, COUT 0.246 / 0.211 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_gdi12 | tt | 20 us | SUM 0.075 / 0.167, COUT 0.111 / 0.224 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_gdi12 | ss | 200 us | SUM 0.406 / 0.143, COUT 0.110 / 0.214 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_serf | tt | 20 us | SUM 0.259 / 0.298, COUT 0.112 / 0.142 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |
| avens_s8 | fa_serf | ss | 200 us | SUM 0.262 / 0.427, COUT 0.114 / 0.123 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | xor_3t | tt | 20 us | X 0.462 / 0.107 | **FAIL** | X 0.500 / 0.000 | ok |
| avens_s10 | xor_3t | ss | 200 us | X 0.490 / 0.092 | ok | X 0.500 / 0.000 | ok |
| avens_s10 | gdi_f1 | tt | 20 us | Y 0.500 / 0.143 | **FAIL** | Y 0.500 / 0.000 | ok |
| avens_s10 | gdi_f1 | ss | 200 us | Y 0.500 / 0.123 | **FAIL** | Y 0.500 / 0.000 | ok |
| avens_s10 | gdi_f2 | tt | 20 us | Y 0.286 / 0.000 | **FAIL** | Y 0.000 / 0.000 | **FAIL** |
| avens_s10 | gdi_f2 | ss | 200 us | Y 0.289 / 0.000 | **FAIL** | Y 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_ptl8 | tt | 20 us | SUM 0.082 / 0.167, COUT 0.248 / 0.226 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_ptl8 | ss | 200 us | SUM 0.417 / 0.143, COUT 0.271 / 0.205 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_ptl10 | tt | 20 us | SUM 0.077 / 0.168, COUT 0.207 / 0.230 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_ptl10 | ss | 200 us | SUM 0.410 / 0.144, COUT 0.244 / 0.211 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_gdi12 | tt | 20 us | SUM 0.075 / 0.167, COUT 0.109 / 0.224 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_gdi12 | ss | 200 us | SUM 0.406 / 0.144, COUT 0.109 / 0.214 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_serf | tt | 20 us | SUM 0.258 / 0.308, COUT 0.111 / 0.143 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |
| avens_s10 | fa_serf | ss | 200 us | SUM 0.261 / 0.432, COUT 0.113 / 0.124 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | xor_3t | tt | 20 us | X 0.462 / 0.107 | **FAIL** | X 0.500 / 0.000 | ok |
| avens_s12 | xor_3t | ss | 200 us | X 0.490 / 0.092 | ok | X 0.500 / 0.000 | ok |
| avens_s12 | gdi_f1 | tt | 20 us | Y 0.500 / 0.143 | **FAIL** | Y 0.500 / 0.000 | ok |
| avens_s12 | gdi_f1 | ss | 200 us | Y 0.500 / 0.124 | **FAIL** | Y 0.500 / 0.000 | ok |
| avens_s12 | gdi_f2 | tt | 20 us | Y 0.286 / 0.000 | **FAIL** | Y 0.000 / 0.000 | **FAIL** |
| avens_s12 | gdi_f2 | ss | 200 us | Y 0.289 / 0.000 | **FAIL** | Y 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_ptl8 | tt | 20 us | SUM 0.082 / 0.167, COUT 0.248 / 0.226 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_ptl8 | ss | 200 us | SUM 0.416 / 0.144, COUT 0.270 / 0.205 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_ptl10 | tt | 20 us | SUM 0.077 / 0.169, COUT 0.204 / 0.230 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_ptl10 | ss | 200 us | SUM 0.409 / 0.145, COUT 0.243 / 0.212 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_gdi12 | tt | 20 us | SUM 0.074 / 0.168, COUT 0.108 / 0.224 | **FAIL** | SUM 0.000 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_gdi12 | ss | 200 us | SUM 0.405 / 0.144, COUT 0.107 / 0.215 | **FAIL** | SUM 0.500 / 0.000, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_serf | tt | 20 us | SUM 0.258 / 0.316, COUT 0.109 / 0.143 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |
| avens_s12 | fa_serf | ss | 200 us | SUM 0.260 / 0.437, COUT 0.112 / 0.124 | **FAIL** | SUM 0.000 / 0.500, COUT 0.000 / 0.000 | **FAIL** |

## GDI pfet body: VPWR (built) or the P input (own n-well island)

Swing: the extracted gdi_f1 simulated as built (body on VPWR) and with the pfet body moved to P in
the same netlist. Area: an island needs nwell.2a (1.27 um) to the slice's n-well on each side and an
n-tap column tied to P, so a GDI cell grows by at least 3.00 um, in columns of 0.46 um,
and no longer abuts like the other cells. That cost is computed from the rules, not drawn.

| slice | cell | corner | levels, body VPWR | levels, body P | worst delay VPWR / P |
|---|---|---|---|---|---|
| avens_s8 | gdi_f1 | tt | 0.500 / 0.142 | 0.500 / 0.048 | 1156 / 133 ns |
| avens_s8 | gdi_f1 | ss | 0.500 / 0.123 | 0.500 / 0.029 | 3830 / 1062 ns |
| avens_s10 | gdi_f1 | tt | 0.500 / 0.143 | 0.500 / 0.048 | 1172 / 134 ns |
| avens_s10 | gdi_f1 | ss | 0.500 / 0.123 | 0.500 / 0.029 | 3887 / 1066 ns |
| avens_s12 | gdi_f1 | tt | 0.500 / 0.143 | 0.500 / 0.048 | 1187 / 136 ns |
| avens_s12 | gdi_f1 | ss | 0.500 / 0.124 | 0.500 / 0.029 | 3941 / 1070 ns |

gdi_f2 ties P high, so its two choices are the same circuit. In fa_gdi12 the GDI pfets take P
from VGND (the two ANDs) or from an internal node (the OR). An n-well island on VGND would
forward-bias the pfet's p+ drain, and one on an internal node would load that node with the well
junction, so the island is not a valid choice there.

Kept: body on VPWR. At these periods the island changes the levels by a few mV at most, while
it at least doubles a 2.3 um GDI cell and breaks abutment.
