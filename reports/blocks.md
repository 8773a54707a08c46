# Routed blocks (OpenROAD), one per slice

Written by `make blocks` (`python -m avens block SLICE`, then `python -m avens blocks SLICE...`). The design is
`tests/cases/block.v`: `blk_dp`, a 4-bit add / xor select datapath (y = sel ? a + b + cin : a ^ b, carry
out, an any(a & ~b) flag), synthesised by Yosys `abc -liberty` onto the slice's tt Liberty, beside `blk_cells`,
a hand-instantiated part that uses every logic cell of the library (reduced-swing outputs restored by
`schmitt_buf` or `schmitt_inv` before they leave the block). Taps (latch-up distance 14 um, and as end caps: every
row starts and ends on a tap) and fills come from OpenROAD (`tapcell`, `filler_placement`), so every cell of the
slice library is placed; every logic cell is routed. The block is combinational until `dfxtp_1` is in the
library: registering it is the one marked line of `blk_dp` (see the file), and the flow then runs CTS.

Flow (`flow/block.tcl`, plain OpenROAD Tcl): floorplan on the slice SITE with the kit's tech LEF and
`lef/<slice>.lef`, rows alternately N / FS sharing rails, taps, power grid (met1 rails, met4 straps and a
met3/met4 ring), global placement, detailed placement, fills, global and detailed routing (met1-met4).
Sign-off: the cells' GDS merged into the routed DEF by KLayout (the kit's layer map), Magic `drc(full)` on the
flattened block and the kit's KLayout deck (feol, beol, offgrid, floating_met), netgen LVS of Magic's
extraction against the synthesised netlist whose cells are their hand-drawn xschem schematics, OpenSTA at
0.5 V tt and ss with the Liberty and the global-route parasitics (a virtual clock of the vector period; inputs
launched and outputs captured at its edges; 5 fF per output), and ngspice on Magic's C extraction of the
block, 8 seeded vectors of every input, 5 fF per output, each output read at the end of each
vector (1 above VDD/2) against Icarus on the RTL with the library's Verilog. Worst level: the largest distance
of a correct output from its rail, as a fraction of VDD.

| slice | cells (synthesised + hand) | placed (with taps, fills) | die | cell area | utilisation | route violations | Magic DRC | KLayout DRC | LVS | STA tt setup / hold | STA ss setup / hold | simulated vectors tt / ss | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| avens_s8 | 64 | 230 | 51.93 x 51.93 um | 548 um^2 | 48% | 0 | 0 | 0 | match | 17.09 / 0.074 us at 20 us | 187.31 / 0.466 us at 200 us | 8 at 20 us: 12 mismatches / 8 at 200 us: 11 mismatches | **FAIL** |
| avens_s10 | 64 | 224 | 56.105 x 56.105 um | 680 um^2 | 47% | 0 | 0 | 0 | match | 16.93 / 0.080 us at 20 us | 186.60 / 0.500 us at 200 us | 8 at 20 us: 12 mismatches / 8 at 200 us: 11 mismatches | **FAIL** |
| avens_s12 | 64 | 205 | 59.88 x 59.88 um | 815 um^2 | 51% | 0 | 0 | 0 | match | 16.76 / 0.082 us at 20 us | 186.07 / 0.513 us at 200 us | 8 at 20 us: 12 mismatches / 8 at 200 us: 11 mismatches | **FAIL** |

## avens_s8

Run time 223.3 s. Cells of the library missing from the block: none.

Placed cells: aoi21_1 3, buf_1 1, clkbuf_1 1, fa_gdi12 1, fa_mirror28 1, fa_ptl10 1, fa_ptl8 1, fa_serf 1, fill_1 36, fill_2 25, fill_4 37, fill_8 30, gdi_f1 1, gdi_f2 1, ha 1, inv_1 5, inv_2 1, inv_4 1, inv_8 1, maj3 5, mux2_1 1, nand2_1 6, nand2_2 1, nor2_1 3, oai21_1 1, schmitt_buf 10, schmitt_inv 2, tap 38, tieh 1, tiel 1, tinv 1, xnor2 5, xor2 5, xor_3t 1.

- STA tt: worst path arrival 2913.84 ns, setup slack 17086.2 ns, hold slack 74.3 ns at a 20 us period. Outputs without a timed path: r[0], r[10], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- STA ss: worst path arrival 12689.8 ns, setup slack 187310.2 ns, hold slack 465.8 ns at a 200 us period. Outputs without a timed path: r[0], r[10], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- Simulation tt: 12 of 208 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 0.0% of VDD from its rail.
  - `r[0]` (vector 4: 0.0 V for 1; vector 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (vector 5: 0.498 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[3]` (vector 2: 0.0 V for 1): its fan-in holds fa_ptl8, which fails its own proof (reports/status.md).
  - `r[4]` (vector 2: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[5]` (vector 3: -0.0 V for 1; vector 5: 0.0 V for 1; vector 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (vector 2: 0.0 V for 1; vector 3: 0.0 V for 1; vector 5: 0.0 V for 1; vector 7: 0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Simulation ss: 11 of 208 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 0.7% of VDD from its rail.
  - `r[0]` (vector 4: 0.0 V for 1; vector 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (vector 5: 0.499 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[3]` (vector 2: 0.0 V for 1): its fan-in holds fa_ptl8, which fails its own proof (reports/status.md).
  - `r[5]` (vector 3: -0.0 V for 1; vector 5: 0.0 V for 1; vector 6: -0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (vector 2: 0.0 V for 1; vector 3: -0.0 V for 1; vector 5: 0.0 V for 1; vector 7: -0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Cells failing their own proof in this slice: fa_gdi12, fa_ptl10, fa_ptl8, fa_serf, gdi_f1, gdi_f2, xor_3t.

## avens_s10

Run time 221.9 s. Cells of the library missing from the block: none.

Placed cells: aoi21_1 3, buf_1 1, clkbuf_1 1, fa_gdi12 1, fa_mirror28 1, fa_ptl10 1, fa_ptl8 1, fa_serf 1, fill_1 32, fill_2 30, fill_4 24, fill_8 39, gdi_f1 1, gdi_f2 1, ha 1, inv_1 5, inv_2 1, inv_4 1, inv_8 1, maj3 5, mux2_1 1, nand2_1 6, nand2_2 1, nor2_1 3, oai21_1 1, schmitt_buf 10, schmitt_inv 2, tap 35, tieh 1, tiel 1, tinv 1, xnor2 5, xor2 5, xor_3t 1.

- STA tt: worst path arrival 3074.69 ns, setup slack 16925.3 ns, hold slack 79.8 ns at a 20 us period. Outputs without a timed path: r[0], r[10], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- STA ss: worst path arrival 13395.4 ns, setup slack 186604.6 ns, hold slack 499.9 ns at a 200 us period. Outputs without a timed path: r[0], r[10], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- Simulation tt: 12 of 208 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 0.1% of VDD from its rail.
  - `r[0]` (vector 4: 0.0 V for 1; vector 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (vector 5: 0.499 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[3]` (vector 2: 0.0 V for 1): its fan-in holds fa_ptl8, which fails its own proof (reports/status.md).
  - `r[4]` (vector 2: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[5]` (vector 3: 0.0 V for 1; vector 5: 0.0 V for 1; vector 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (vector 2: -0.0 V for 1; vector 3: 0.0 V for 1; vector 5: 0.0 V for 1; vector 7: 0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Simulation ss: 11 of 208 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 0.5% of VDD from its rail.
  - `r[0]` (vector 4: 0.0 V for 1; vector 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (vector 5: 0.499 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[3]` (vector 2: 0.0 V for 1): its fan-in holds fa_ptl8, which fails its own proof (reports/status.md).
  - `r[5]` (vector 3: -0.0 V for 1; vector 5: 0.0 V for 1; vector 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (vector 2: -0.0 V for 1; vector 3: -0.0 V for 1; vector 5: 0.0 V for 1; vector 7: -0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Cells failing their own proof in this slice: fa_gdi12, fa_ptl10, fa_ptl8, fa_serf, gdi_f1, gdi_f2, xor_3t.

## avens_s12

Run time 143.1 s. Cells of the library missing from the block: none.

Placed cells: aoi21_1 3, buf_1 1, clkbuf_1 1, fa_gdi12 1, fa_mirror28 1, fa_ptl10 1, fa_ptl8 1, fa_serf 1, fill_1 32, fill_2 20, fill_4 25, fill_8 30, gdi_f1 1, gdi_f2 1, ha 1, inv_1 5, inv_2 1, inv_4 1, inv_8 1, maj3 5, mux2_1 1, nand2_1 6, nand2_2 1, nor2_1 3, oai21_1 1, schmitt_buf 10, schmitt_inv 2, tap 34, tieh 1, tiel 1, tinv 1, xnor2 5, xor2 5, xor_3t 1.

- STA tt: worst path arrival 3236.91 ns, setup slack 16763.1 ns, hold slack 81.8 ns at a 20 us period. Outputs without a timed path: r[0], r[10], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- STA ss: worst path arrival 13926.1 ns, setup slack 186073.9 ns, hold slack 512.7 ns at a 200 us period. Outputs without a timed path: r[0], r[10], r[1], r[2], r[3], r[4], r[5], r[6], r[7], r[8], r[9] (they come through `dont_use` cells, which the Liberty gives pins but no arcs).
- Simulation tt: 12 of 208 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 0.0% of VDD from its rail.
  - `r[0]` (vector 4: 0.0 V for 1; vector 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (vector 5: 0.499 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[3]` (vector 2: -0.0 V for 1): its fan-in holds fa_ptl8, which fails its own proof (reports/status.md).
  - `r[4]` (vector 2: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[5]` (vector 3: 0.0 V for 1; vector 5: 0.0 V for 1; vector 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (vector 2: 0.0 V for 1; vector 3: 0.0 V for 1; vector 5: 0.0 V for 1; vector 7: 0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Simulation ss: 11 of 208 output readings differ from the RTL, 0 of them behind cells that pass their own proof; the other outputs match, worst level 0.5% of VDD from its rail.
  - `r[0]` (vector 4: 0.0 V for 1; vector 5: 0.5 V for 0): its fan-in holds fa_serf, which fails its own proof (reports/status.md).
  - `r[10]` (vector 5: 0.499 V for 0): its fan-in holds gdi_f2, which fails its own proof (reports/status.md).
  - `r[3]` (vector 2: -0.0 V for 1): its fan-in holds fa_ptl8, which fails its own proof (reports/status.md).
  - `r[5]` (vector 3: -0.0 V for 1; vector 5: -0.0 V for 1; vector 6: 0.0 V for 1): its fan-in holds fa_ptl10, which fails its own proof (reports/status.md).
  - `r[7]` (vector 2: -0.0 V for 1; vector 3: -0.0 V for 1; vector 5: -0.0 V for 1; vector 7: -0.0 V for 1): its fan-in holds fa_gdi12, which fails its own proof (reports/status.md).
- Cells failing their own proof in this slice: fa_gdi12, fa_ptl10, fa_ptl8, fa_serf, gdi_f1, gdi_f2, xor_3t.
