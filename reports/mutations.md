# Damaged copies

Made by `python -m avens damaged` (also run by `make test`). Each damaged copy is built from the
real source by a named mutation in `avens/mutate.py`; the check named must fail it.

| class | cell | slice | check | result | reason (the tool's words) | s |
|---|---|---|---|---|---|---|
| 1 GDI G and P swapped | gdi_f1 | avens_s10 | LVS | caught | netgen: pin mismatch | 1.8 |
| 2 tri-state data/enable swapped | tinv | avens_s8 | LVS | caught | netgen: pin mismatch | 1.1 |
| 3 Schmitt feedback deleted | schmitt_inv | avens_s12 | LVS + hysteresis | caught | netgen: netlists do not match; hysteresis 3.6 mV < 25 mV | 3.8 |
| 3b restored adder's Schmitt feedback deleted | fa_ptl8r | avens_s8 | LVS (vector check reported) | caught | netgen: netlists do not match; vector check passes | 22.1 |
| 4 compactor forced below li.3 | inv_1 | avens_s10 | compactor check; Magic + KLayout DRC | caught | compactor refused (li.3); bypassed: Magic: Local interconnect spacing < 0.17um (li.3); KLayout: li.3 x4 | 10.1 |
| 5 spacing cut below li.3 | inv_1 | avens_s8 | Magic + KLayout DRC | caught | Magic: Local interconnect spacing < 0.17um (li.3); KLayout: li.3 x2 | 8.3 |
| 6 only contact of a node removed | inv_2 | avens_s12 | LVS | caught | netgen: netlists do not match | 0.8 |
| 7 asymmetric inputs swapped (A, CIN) | fa_mirror28 | avens_s10 | LVS | caught | netgen: pin mismatch | 2.1 |
| 8 inner node cut (COUT_b) | fa_mirror28 | avens_s8 | LVS | caught | netgen: netlists do not match | 1.7 |
| model inverted | inv_1 | avens_s8 | vector simulation | caught | vector check: vector 0 0: Y=0.500 V, model 0 | 1.1 |
| flip-flop CLK and D swapped | dfxtp_1 | avens_s8 | LVS | caught | netgen: pin mismatch | 3.1 |
| flip-flop model on the wrong clock edge | dfxtp_1 | avens_s8 | vector simulation | caught | vector check: vector 6 11: Q=0.500 V, model 0 | 3.9 |
| LEF pin moved off its shape | xor2 | avens_s12 | LEF-vs-layout check | caught | LEF check: avens_s12__xor2 pin A: li1 RECT (1985, 1530, 2315, 1700) is not on the layout's net of A | 12.3 |
| kit cell copied | sky130_fd_sc_hd__inv_1 | - | originality XOR | caught | XOR equal to sky130_fd_sc_hd__inv_1 | 0.1 |
| TG pfet removed (nfet only) | fa_tgh21 | avens_s8 | extracted vector check (levels) | caught | vector check: vector 8 101: COUT=0.198 V, model 1 | 4.2 |
| Liberty delay halved | inv_1 | avens_s8 | independent Liberty bench | caught | independent bench: A->Y cell_rise at (14.1421, 3.1623): Liberty 21.18 / bench 42.37 = 0.5 (worst at -) | 1.8 |
| strong cell at the drawn sizes | inv_2 | avens_s12s | LVS properties (stated sizes) | caught | netgen: property errors at the drawn sizes; match at the stated ones | 1.1 |
| ports swapped in a subcircuit line (routed block) | mux2_1 | avens_s8 | LVS (block) | caught | netgen: Top level cell failed pin matching. (undamaged: Circuits match uniquely.) | 0.6 |
