# fa_mirror28

28T mirror full adder: COUT_b = !(A.B + CIN.(A + B)), SUM_b = !(A.B.CIN + COUT_b.(A + B + CIN)),
both as mirror networks (n and p rows alike), each followed by its output inverter.

Generator v2, 18 columns.  The order is chosen for the router:
- carry: the COUT inverter at the left edge (COUT reaches the p row outside every input trunk), then the
  carry mirror; the two A devices at the rail contact share one gate pad (a poly bridge);
- sum: the parallel A/B/CIN part, then an empty column, then the COUT_b device: its pad sits in the
  m2 contact at the island end, and the empty column beside it is where COUT_b comes down from the
  row above the p devices without crossing the input trunks; then the series CIN-B-A stack and the
  SUM inverter at the right edge.
Series orders are the schematic's (rail-A-B-COUT_b, rail-A-B-CIN-SUM_b).

## Truth table (Verilog model)

| A | B | CIN | SUM | COUT |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 7.85 |
| B | input | 8.22 |
| CIN | input | 5.49 |
| SUM | output | - |
| COUT | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 22.52 | PASS | tt | 437.4 | 89.0 | 2.628 | 11.16 / 12.57 |
| avens_s8 | 22.52 | PASS | ss | 2150.1 | 390.0 | 2.555 | 1.63 / 1.78 |
| avens_s10 | 28.15 | PASS | tt | 435.6 | 89.3 | 2.596 | 11.16 / 12.57 |
| avens_s10 | 28.15 | PASS | ss | 2142.4 | 393.5 | 2.523 | 1.63 / 1.78 |
| avens_s12 | 33.78 | PASS | tt | 440.0 | 90.1 | 2.602 | 11.16 / 12.57 |
| avens_s12 | 33.78 | PASS | ss | 2161.2 | 397.6 | 2.527 | 1.63 / 1.78 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/fa_mirror28_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/fa_mirror28_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/fa_mirror28_wave_tt.png)

Schematic: `schematics/fa_mirror28.sch`; model: `models/fa_mirror28.v`; views: `libs/<slice>/`.
