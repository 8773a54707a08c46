# Sequential cells: dlxtp_1, dfxtp_1 (issue 13, sequential part)

Numbers from the build of this branch (`build/<slice>/<cell>/result.json`, `char/<corner>.json`); the
per-run figures are also in `reports/status.md` and `datasheets/{dlxtp_1,dfxtp_1}.md`.

## Circuits and layout (`avens/cells/latch.py`, generator v2, no split gate)

- `dlxtp_1`, 12T, 9 columns (11.26 um^2 at avens_s8, 0.75x the kit's dlxtp_1): GATE inverter, input
  clocked inverter (C2MOS) D -> q_n on while GATE=1, feedback C2MOS Q -> q_n on while GATE=0, Q = !q_n.
  The five core gate lines are each shared by an n and a p device (the n clock of one stage with the
  p clock of the other, so no line needs two nets).
- `dfxtp_1`, 24T, 18 columns (22.52 um^2, 1.12x the kit's dfxtp_1): two latch cores, both mirrored,
  the slave (on CLK, its inverter makes clk_n) left of the master (on clk_n, transparent while CLK=0,
  its inverter makes clk_p); the master's output inverter (mq) sits beside the slave's input gate and
  D's gate one column from the right edge. CLK drives 4 gates (3.7 fF), D 2 (1.6 fF).
- All devices: nfet_01v8_lvt W 0.42, pfet_01v8 W 0.8, L 0.15. Schematics hand-drawn
  (`schematics/*.sch`), LVS "match uniquely" in all three slices.

## Proof (every slice; DRC 0/0 Magic and KLayout tapped and array, random rows 0/0, LVS match)

Vector walk (`checks.logic_sim`): init vectors that set Q (model x until then), then every single-input
transition from every state (CLK/GATE with D=0 and D=1 captures both values; D toggling with the clock
inactive must leave Q held), 5 fF, levels within 5% of the rails, compared with `models/<cell>.v`
(Icarus). Clock limit (`checks.clock_limit`, bisection in one ngspice session): flip-flop = minimum
clock period of a toggle flip-flop (D = !Q through an ideal inverter, 8 cycles, the last six must
alternate rail to rail); latch = minimum GATE high pulse that passes both data values.

| slice | cell | corner | verdict | Q low / high mV | worst delay ns (arc) | vector period ns | clock limit ns |
|---|---|---|---|---|---|---|---|
| avens_s8 | dlxtp_1 | tt | PASS | 0.01 / 500.0 | 207 (Dr->Q) | 2000 | 150 (pulse) |
| avens_s8 | dlxtp_1 | ss | PASS | 0.01 / 500.0 | 1125 (Dr->Q) | 20000 | 954 (pulse) |
| avens_s8 | dfxtp_1 | tt | PASS | 0.01 / 500.0 | 267 (CLKr->Q) | 2000 | 502 (period) |
| avens_s8 | dfxtp_1 | ss | PASS | 0.01 / 500.0 | 1226 (CLKr->Q) | 20000 | 2374 (period) |
| avens_s10 | dlxtp_1 | tt | PASS | 0.01 / 500.0 | 209 (Dr->Q) | 2000 | 150 (pulse) |
| avens_s10 | dlxtp_1 | ss | PASS | 0.01 / 500.0 | 1132 (Dr->Q) | 20000 | 974 (pulse) |
| avens_s10 | dfxtp_1 | tt | PASS | 0.01 / 500.0 | 272 (CLKr->Q) | 2000 | 510 (period) |
| avens_s10 | dfxtp_1 | ss | PASS | 0.01 / 500.0 | 1086 (CLKr->Q) | 20000 | 2408 (period) |
| avens_s12 | dlxtp_1 | tt | PASS | 0.01 / 500.0 | 212 (Dr->Q) | 2000 | 154 (pulse) |
| avens_s12 | dlxtp_1 | ss | PASS | 0.01 / 500.0 | 1147 (Dr->Q) | 20000 | 974 (pulse) |
| avens_s12 | dfxtp_1 | tt | PASS | 0.01 / 500.0 | 278 (CLKr->Q) | 2000 | 524 (period) |
| avens_s12 | dfxtp_1 | ss | PASS | 0.01 / 500.0 | 1290 (CLKr->Q) | 20000 | 2479 (period) |

So the flip-flop runs at up to about 2.0 MHz (tt) / 0.42 MHz (ss) at 0.5 V in a toggle loop.

## Timing views

Liberty `ff` / `latch` groups, clock-to-Q (5x5), latch D-to-Q (5x5), setup/hold 2x2 per D edge
(`avens/sequential.py`; README, Timing views). At avens_s8 tt, the fastest transitions (5 ns):
flip-flop setup 201 ns (D rising) / 134 ns (falling), hold -101 / -34 ns; latch (to GATE falling)
setup 159 / 130 ns, hold -117 / -101 ns. OpenSTA reads every Liberty without a warning and times
`tests/cases/regchain.v` with the setup and hold checks; Yosys `dfflibmap` maps the four registers of
`tests/cases/acc4.v` onto dfxtp_1 in every slice and the mapped accumulator equals the RTL over 64
cycles (Icarus).

## What fails

- Nothing in pin access any more (was: `avens_s8__dfxtp_1` pin D without an access point, `DRT-0073`
  in both orientations, so the avens_s8 block stopped in detailed routing). Measured cause: the master's
  output mq (right end of the unmirrored master) ran back to the slave's input gate on met1 along the
  track above D's column (y 1.19 um, x 4.30-5.36 um) and left no room for OpenROAD's via1 pad (below).
  Fix (`avens/cells/latch.py`, wt-dff): the master latch is mirrored as the slave is, so its output
  inverter sits beside the slave's input gate and D's gate one column from the right edge. Same 18
  columns (22.52 um^2), same 24 devices and sizes, schematic unchanged; LVS matches uniquely in all three
  slices. OpenROAD (`python -m avens pinaccess`, regenerated LEF) counts, N / FS:

  | slice | CLK | D | Q |
  |---|---|---|---|
  | avens_s8 | 5 / 5 | 3 / 3 (was 0 / 0) | 4 / 4 (was 5 / 5) |
  | avens_s10 | 8 / 8 (was 6 / 6) | 3 / 3 | 6 / 6 |
  | avens_s12 | 10 / 10 (was 6 / 6) | 3 / 3 (was 4 / 4) | 7 / 7 |

  Cost: this recipe's pads route only at placement 270 of the generator's depth-first order, so the
  recipe raises `tries` to 400 (about 10 min of search in avens_s8 on a clean build, once:
  build/cache/rows keeps the index for the retargets and rebuilds). Options measured and not taken:
  a post-routing li1 growth to a node with via room (in the old layout D's li1 could grow only to
  (4.83, 1.19), under mq's met1 wire; the nodes beside it are clk_n's, mq_n's, VGND's or held by clk_p's
  pad); 1021 of the old recipe's 1152 pad placements (6 route, none leaves D a node with via room); master first (`{master} . {slave}`, 400
  placements) and either order with an empty column between the cores (19 columns): none routes. The
  layouts of every other cell are unchanged (a hash of every shape of all 42 cells in the three slices
  before and after; the LEF diff is inside the dfxtp_1 macros only).

### D pin access: the OpenROAD rule, measured (wt-pin)

Probed on the committed `lef/avens_s8.lef` (dfxtp_1 alone, N, OpenROAD 26Q2 `pin_access`), the other
net's wire at y 1.12-1.26 removed and a 0.14 um met1 bar put back over D's column (x 4.70-4.96) at a
varying height: D's point (4.83, 0.51) comes back once the bar's lower edge is at 1.15 um (blocked
at 1.05, 1.08, 1.10, 1.12). 1.15 = 0.85 (the next track up) + 0.16 (the via1 met1 pad, via.1a/2 + via.5a)
+ 0.14 (m1.2): OpenROAD accepts an mcon access point only if a met1 stub to a neighbouring track with a
via1 pad there keeps m1.2 to other nets in at least one of the four directions (from 0.51 the pads
west/east land on other nets' row-0.51 wires and south on the VGND rail; only north is left).

Generator change tried (`reports/dfxtp_pin_access.patch`, not applied): `rows.py` `_via_room` checks
exactly that stub + pad geometry against the met1 drawn so far (rails, wires, mcon pads) for every
access point candidate; the reserve-first path picks points again after routing, and a pin left
without two such points is retried with the met1 grid points around one stub reserved for it
(`_keep_via_room`). Result: dfxtp_1 in avens_s8 does not route with it: the first 60 pad placements
(the default `tries`) all fail (the placement that routes today leaves D 0 points after routing; with
D's stub room reserved first, e.g. (10, 0.51) and (10, 0.85) for a point at (10, 1.19), the router
leaves 9 shared grid resources). A 300-placement search (`tries=300`, 590 s) fails the same way. Not run: the other cells with
the change (it can move any cell's access points, so it needs the full `make results`).
