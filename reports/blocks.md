# Routed blocks (OpenROAD), one per slice

Written by `make blocks` (`python -m avens block SLICE`, then `python -m avens blocks SLICE...`). The design is
`tests/cases/block.v`, a registered block on one clock port `clk`: `blk_dp`, a 4-bit add / xor select
datapath (y = sel ? a + b + cin : a ^ b, carry out, an any(a & ~b) flag) whose six outputs are a register,
synthesised by Yosys (`dfflibmap` puts the register on `dfxtp_1`, `abc -liberty` the logic) onto the slice's tt
Liberty, beside `blk_cells`, a hand-instantiated part that uses every logic cell of the library, `dfxtp_1` (on
the end of the full-swing chain) and `dlxtp_1` (transparent while the clock is high, behind that flip-flop)
included; reduced-swing outputs are restored by `schmitt_buf` or `schmitt_inv` before they leave the block.
Taps (latch-up distance 14 um, and as end caps: every row starts and ends on a tap) and fills come from OpenROAD
(`tapcell`, `filler_placement`), so every cell of the slice library is placed; every logic cell is routed.

Flow (`flow/block.tcl`, plain OpenROAD Tcl): floorplan on the slice SITE with the kit's tech LEF and
`lef/<slice>.lef`, rows alternately N / FS sharing rails, taps, power grid (met1 rails, met4 straps and a
met3/met4 ring), global placement, detailed placement, CTS (TritonCTS, the library's `clkbuf_1` as root and
tree buffer, no dummy loads, on the tt SDC's clock, then placement legalised again), fills, global and detailed
routing (met1-met4), then OpenRCX on the detailed routes with the kit's rule file of each RC corner (one SPEF each).
Sign-off: the cells' GDS merged into the routed DEF by KLayout (the kit's layer map), Magic `drc(full)` on the
flattened block and the kit's KLayout deck (feol, beol, offgrid, floating_met), netgen LVS of Magic's
extraction against the routed netlist (the synthesised one plus the clock buffers) whose cells are their
hand-drawn xschem schematics, OpenSTA at 0.5 V tt and ss with the Liberty, each corner's SDC written from
`flow/constraints.toml` and the SPEF of its RC corner, on the real clock at `clk` (tt: period 20 us, input transition 12 ns, load 5 fF, clock uncertainty 0 ns, timing derate 1 early / 1 late, RC nom; ss: period 200 us, input transition 120 ns, load 5 fF, clock uncertainty 0 ns, timing derate 1 early / 1 late, RC max;
rising at half the period, clock tree delays propagated; inputs launched and outputs captured at its falling
edge, as in the simulation),
and ngspice on Magic's C extraction of the block for 8 clock cycles at the same period: a seeded
vector of every input applied at each falling edge, the clock rising at half the cycle, every output (the same load)
read just before the next falling edge (1 above VDD/2), compared cycle by cycle with Icarus on the RTL (the
library's Verilog for the hand-instantiated cells) clocked the same way. The period is set by the library's
slowest cells, the pass-device ones whose levels settle on leakage (the flip-flop alone would run at about
0.5 us at tt and 2.5 us at ss, reports/sequential.md). Worst level: the largest distance of a correct output
from its rail, as a fraction of VDD.

| slice | cells (synthesised + hand) | flip-flops / latches | clock buffers (CTS) | placed (with taps, fills) | die | cell area | utilisation | route violations | Magic DRC | KLayout DRC | LVS | STA tt setup / hold | STA ss setup / hold | simulated cycles tt / ss | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| avens_s8 | 81 | 7 / 1 | 3 | 328 | 63.95 x 63.95 um | 983 um^2 | 48% | 0 | 0 | 0 | match | 0.00 (latch borrows 0.58 of 9.70, flip-flops 7.05) / 0.059 us at 20 us | 0.00 (latch borrows 3.01 of 99.91, flip-flops 82.39) / 0.445 us at 200 us | 8 at 20 us: 14 mismatches / 8 at 200 us: 13 mismatches | **FAIL** |
| avens_s10 | 81 | 7 / 1 | 3 | 339 | 69.545 x 69.545 um | 1223 um^2 | 45% | 0 | 0 | 0 | match | 0.00 (latch borrows 0.59 of 9.68, flip-flops 6.38) / 0.068 us at 20 us | 0.00 (latch borrows 3.18 of 99.76, flip-flops 77.23) / 0.531 us at 200 us | 8 at 20 us: 15 mismatches / 8 at 200 us: 14 mismatches | **FAIL** |
| avens_s12 | 81 | 7 / 1 | 3 | 330 | 74.6 x 74.6 um | 1470 um^2 | 48% | 0 | 0 | 0 | match | 0.00 (latch borrows 0.68 of 9.65, flip-flops 6.56) / 0.057 us at 20 us | 0.00 (latch borrows 3.84 of 99.61, flip-flops 78.47) / 0.411 us at 200 us | 8 at 20 us: 15 mismatches / 8 at 200 us: 14 mismatches | **FAIL** |

## avens_s8

Run time 407.9 s. Cells of the library missing from the block: none. Clock buffers CTS added: clkbuf_1 3.

Placed cells: aoi21_1 3, buf_1 1, clkbuf_1 4, dfxtp_1 7, dlxtp_1 1, fa_gdi12 1, fa_mirror28 1, fa_ptl10 1, fa_ptl6 1, fa_ptl8 1, fa_ptl8r 1, fa_serf 1, fa_tg20 1, fa_tgh21 1, fa_tgh25 1, fill_1 38, fill_2 36, fill_4 34, fill_8 77, gdi_f1 1, gdi_f2 1, ha 1, inv_1 7, inv_2 1, inv_4 1, inv_8 1, maj3 5, mux2_1 1, nand2_1 6, nand2_2 1, nor2_1 3, oai21_1 1, schmitt_buf 8, schmitt_buf_hl 2, schmitt_buf_lh 2, schmitt_inv 2, tap 59, tieh 1, tiel 1, tinv 1, xnor2 5, xor2 5, xor_3t 1.

- STA tt: clock `clk` at a 20 us period: worst setup path arrival 11054 ns, setup slack 0.0 ns, hold slack 59.4 ns. The worst setup path ends at the latch, which borrows 582.19 ns of the 9695.24 ns it may (OpenSTA then reports slack 0). Worst setup slack at a flip-flop: 7052.9 ns. Outputs without a timed path: f[12], f[13], r[0], r[10], r[14], r[15], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- STA ss: clock `clk` at a 200 us period: worst setup path arrival 105023 ns, setup slack 0.0 ns, hold slack 445.2 ns. The worst setup path ends at the latch, which borrows 3010.09 ns of the 99911.7 ns it may (OpenSTA then reports slack 0). Worst setup slack at a flip-flop: 82393.0 ns. Outputs without a timed path: f[12], f[13], r[0], r[10], r[14], r[15], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- Simulation tt: 14 of 304 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 21.1% of VDD from its rail.
  - `r[0]` (cycle 4: 0.0 V for 1; cycle 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (cycle 5: 0.498 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[14]` (cycle 1: 0.0 V for 1; cycle 5: 0.0 V for 1): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[15]` (cycle 1: 0.5 V for 0): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[4]` (cycle 2: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[5]` (cycle 3: 0.0 V for 1; cycle 5: 0.0 V for 1; cycle 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (cycle 2: 0.0 V for 1; cycle 3: 0.0 V for 1; cycle 5: 0.0 V for 1; cycle 7: 0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Simulation ss: 13 of 304 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 1.0% of VDD from its rail.
  - `r[0]` (cycle 4: -0.0 V for 1; cycle 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (cycle 5: 0.499 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[14]` (cycle 1: 0.0 V for 1; cycle 5: 0.0 V for 1): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[15]` (cycle 1: 0.5 V for 0): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[5]` (cycle 3: 0.0 V for 1; cycle 5: 0.0 V for 1; cycle 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (cycle 2: 0.0 V for 1; cycle 3: 0.0 V for 1; cycle 5: 0.0 V for 1; cycle 7: 0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Cells failing their own proof in this slice: fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f1, gdi_f2.

## avens_s10

Run time 471.8 s. Cells of the library missing from the block: none. Clock buffers CTS added: clkbuf_1 3.

Placed cells: aoi21_1 3, buf_1 1, clkbuf_1 4, dfxtp_1 7, dlxtp_1 1, fa_gdi12 1, fa_mirror28 1, fa_ptl10 1, fa_ptl6 1, fa_ptl8 1, fa_ptl8r 1, fa_serf 1, fa_tg20 1, fa_tgh21 1, fa_tgh25 1, fill_1 43, fill_2 38, fill_4 32, fill_8 87, gdi_f1 1, gdi_f2 1, ha 1, inv_1 7, inv_2 1, inv_4 1, inv_8 1, maj3 5, mux2_1 1, nand2_1 6, nand2_2 1, nor2_1 3, oai21_1 1, schmitt_buf 8, schmitt_buf_hl 2, schmitt_buf_lh 2, schmitt_inv 2, tap 55, tieh 1, tiel 1, tinv 1, xnor2 5, xor2 5, xor_3t 1.

- STA tt: clock `clk` at a 20 us period: worst setup path arrival 11060.4 ns, setup slack 0.0 ns, hold slack 67.7 ns. The worst setup path ends at the latch, which borrows 592 ns of the 9682.89 ns it may (OpenSTA then reports slack 0). Worst setup slack at a flip-flop: 6383.4 ns. Outputs without a timed path: f[12], f[13], r[0], r[10], r[14], r[15], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- STA ss: clock `clk` at a 200 us period: worst setup path arrival 105135 ns, setup slack 0.0 ns, hold slack 530.7 ns. The worst setup path ends at the latch, which borrows 3184.8 ns of the 99764.6 ns it may (OpenSTA then reports slack 0). Worst setup slack at a flip-flop: 77231.5 ns. Outputs without a timed path: f[12], f[13], r[0], r[10], r[14], r[15], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- Simulation tt: 15 of 304 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 0.0% of VDD from its rail.
  - `r[0]` (cycle 4: 0.0 V for 1; cycle 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (cycle 5: 0.499 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[14]` (cycle 1: 0.0 V for 1; cycle 5: 0.0 V for 1): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[15]` (cycle 1: 0.5 V for 0; cycle 6: 0.013 V for 1): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[4]` (cycle 2: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[5]` (cycle 3: 0.0 V for 1; cycle 5: 0.0 V for 1; cycle 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (cycle 2: 0.0 V for 1; cycle 3: 0.0 V for 1; cycle 5: 0.0 V for 1; cycle 7: 0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Simulation ss: 14 of 304 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 1.0% of VDD from its rail.
  - `r[0]` (cycle 4: 0.0 V for 1; cycle 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (cycle 5: 0.499 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[14]` (cycle 1: -0.0 V for 1; cycle 5: -0.0 V for 1): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[15]` (cycle 1: 0.5 V for 0; cycle 6: 0.011 V for 1): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[5]` (cycle 3: -0.0 V for 1; cycle 5: 0.0 V for 1; cycle 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (cycle 2: 0.0 V for 1; cycle 3: 0.0 V for 1; cycle 5: -0.0 V for 1; cycle 7: -0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Cells failing their own proof in this slice: fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f1, gdi_f2.

## avens_s12

Run time 438.9 s. Cells of the library missing from the block: none. Clock buffers CTS added: clkbuf_1 3.

Placed cells: aoi21_1 3, buf_1 1, clkbuf_1 4, dfxtp_1 7, dlxtp_1 1, fa_gdi12 1, fa_mirror28 1, fa_ptl10 1, fa_ptl6 1, fa_ptl8 1, fa_ptl8r 1, fa_serf 1, fa_tg20 1, fa_tgh21 1, fa_tgh25 1, fill_1 37, fill_2 37, fill_4 46, fill_8 70, gdi_f1 1, gdi_f2 1, ha 1, inv_1 7, inv_2 1, inv_4 1, inv_8 1, maj3 5, mux2_1 1, nand2_1 6, nand2_2 1, nor2_1 3, oai21_1 1, schmitt_buf 8, schmitt_buf_hl 2, schmitt_buf_lh 2, schmitt_inv 2, tap 56, tieh 1, tiel 1, tinv 1, xnor2 5, xor2 5, xor_3t 1.

- STA tt: clock `clk` at a 20 us period: worst setup path arrival 11153.9 ns, setup slack 0.0 ns, hold slack 56.6 ns. The worst setup path ends at the latch, which borrows 675.57 ns of the 9653.14 ns it may (OpenSTA then reports slack 0). Worst setup slack at a flip-flop: 6563.6 ns. Outputs without a timed path: f[12], f[13], r[0], r[10], r[14], r[15], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- STA ss: clock `clk` at a 200 us period: worst setup path arrival 105813 ns, setup slack 0.0 ns, hold slack 411.0 ns. The worst setup path ends at the latch, which borrows 3836.26 ns of the 99608.9 ns it may (OpenSTA then reports slack 0). Worst setup slack at a flip-flop: 78474.4 ns. Outputs without a timed path: f[12], f[13], r[0], r[10], r[14], r[15], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- Simulation tt: 15 of 304 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 0.1% of VDD from its rail.
  - `r[0]` (cycle 4: 0.0 V for 1; cycle 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (cycle 5: 0.499 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[14]` (cycle 1: 0.0 V for 1; cycle 5: -0.0 V for 1): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[15]` (cycle 1: 0.5 V for 0; cycle 6: 0.021 V for 1): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[4]` (cycle 2: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[5]` (cycle 3: 0.0 V for 1; cycle 5: 0.0 V for 1; cycle 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (cycle 2: 0.0 V for 1; cycle 3: 0.0 V for 1; cycle 5: 0.0 V for 1; cycle 7: 0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Simulation ss: 14 of 304 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 1.0% of VDD from its rail.
  - `r[0]` (cycle 4: 0.0 V for 1; cycle 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (cycle 5: 0.499 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[14]` (cycle 1: -0.0 V for 1; cycle 5: -0.0 V for 1): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[15]` (cycle 1: 0.5 V for 0; cycle 6: 0.026 V for 1): its fan-in holds fa_ptl6, which fails its own proof (reports/status.md).
  - `r[5]` (cycle 3: 0.0 V for 1; cycle 5: 0.0 V for 1; cycle 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (cycle 2: -0.0 V for 1; cycle 3: -0.0 V for 1; cycle 5: -0.0 V for 1; cycle 7: 0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Cells failing their own proof in this slice: fa_gdi12, fa_ptl10, fa_ptl6, fa_ptl8, fa_serf, gdi_f1, gdi_f2.
