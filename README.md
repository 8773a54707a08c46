# Avens

A datapath cell library for SkyWater SKY130 (`$PDK_ROOT/sky130A`) at 0.5 V, laid out in bit slices
rather than standard-cell rows. Each cell is drawn once, as laygo2 templates placed on laygo2 grids in
the 2.72 um source slice `avens_s8`. The requirements are in `../shared/SPEC.md`.

## Set-up on a fresh machine (Debian with Python 3.11, Magic, netgen, KLayout, xschem, ngspice, Icarus, Yosys, OpenROAD and OpenSTA (`sta`), `PDK_ROOT` set)

Build and verify the library. This creates `.venv` from `pyproject.toml`, rebuilds every cell of the
three slice libraries `avens_s8`, `avens_s10` and `avens_s12` (the goal libraries `avens_s10s`, `avens_s12n`
and `avens_s12s` are built by `make goals`, "Retarget goals") and writes `reports/status.md`; it exits
non-zero if any cell fails:

    make -j$(nproc)

Run the tests (CI runs this command through `.ci/run`). It rebuilds and proves every cell of every library
whose views are shipped, `avens_s8`, `avens_s10`, `avens_s12` and the goal libraries `avens_s10s`, `avens_s12n`,
`avens_s12s`, from source; it does not re-characterize them: it checks every committed Liberty file with the
independent bench and regenerates the LEF and Verilog ("What CI checks of the shipped views" says what that
catches and what it does not), builds the routed blocks and the stacks (the failing ones in avens_s8), writes
the not-met list and runs pytest, damaged copies included. Nothing is skipped: a skipped or xfailed test fails
the session:

    make -j$(nproc) test

**What is not met** is one list, `reports/not_met.md` (`python -m avens not-met`, run by `make` and `make
test`; `.ci/run` prints it whole at its end, with its row count, whether the tests pass or not). One row per
figure the spec or an issue asks for that the library does not meet yet: a failing cell-view, each
`dont_use` of a logic or tie cell in every committed Liberty (tap and fill are `dont_use` in every file by
design, for no tool to place, and are not rows), failing stacks, area over 1.2x, pins short of access points, cells,
corners and views the spec asks for that are not there, damage classes without a case, issue goals missed,
every check CI does not make (such as the whole-file Liberty comparisons), and CI's own run time while it is over
SPEC 9's hour or issue 27's 45 minutes on 2 cores (`gates.CI_MINUTES`, `gates.CI_GOAL_MINUTES`, a row for
each limit it is over; the last measurement, `reports/ci_time.json`, committed with its commit and date: CI
cannot time itself on 2 cores). Each row has the measured
value, the goal, its source and the command that re-measures it. It is computed from the build and the
committed files (goals in `avens/requirements.py`, limits in `avens/gates.py`), never typed; a row goes only when its figure is met,
and `tests/test_notmet.py` checks that the committed list is the one `make test` gives.

Which issue goals are rows: the feature issues 16, 17, 23, 24 and 27-35 were ended unfinished ("checking
comes first"). The list carries what of them the library was measured against: issue 16's retarget goal,
issue 17's transmission-gate adder targets, the bench misses (issues 23 and 24), issue 27's CI time, the cells
issues 28 and 29 asked for (as missing cells), issue 30's platforms, issue 31's LEF antenna data, issue 35's
Liberty corners, and the dont_use list beside the Liberty (SPEC 6, issue 28). Their other goals are **not
rows**, set aside with the issues until the faults are resolved; among them issue 24's blocks' STA against simulation
"at least as close as today"; issue 27's characterization several times cheaper (before/after CPU-minutes);
issue 28's timing repair in the block flow and no pin beyond max_capacitance or max_transition after it;
issue 29's second block (a registered multiplier or MAC); issue 31's routed blocks at 0 antenna violations
and a row-end test of every cell; issue 32's long gates (L = 0.18/0.25/0.50 um, no gate refused) and
long-channel cell variants; issue 33's 16-bit adders with and without long channels; issue 34's view tree
(`libs/<library>/lef`), 12 KB README and argparse commands; issue 35's Vmin at ss -40 C, sf and fs and the
blocks and stacks timed at every corner.

`make release`
writes `dist/avens-<version>.tar.gz` (`libs/`, `lef/`, `datasheets/`) and refuses, with one line naming
the row count, while the list holds a row.

To run one cell in one slice: `make cell C=inv_1 S=avens_s8`, or `.venv/bin/python -m avens verify inv_1 avens_s8`.
To build the comparison with the kit's cells (after the main job): `make compare` (`reports/comparison.md`);
`python -m avens compare fa_1 fa_tgh21 avens_s8` re-runs only those rows (kit cells by their short name).
`python -m avens compare-energy [SLICE...]` (`make compare` runs it too) puts the Liberty's power against
the same walk (issue 25): for each adder with timing, the energy per vector VDD delivers beside what a
timer books from the committed Liberty (internal power at the bench's transition and 5 fF, C V^2 / 2 per
output toggle, each state's leakage for a period; `avens.compare.tour_energy`), goal within 20%; a miss
is a not-met row and `tests/test_compare.py` checks that the table's Liberty column is what the committed
Liberty books now and that every adder with timing has a row (the VDD column is the walk's own simulation,
not re-run by the test).
A 4-bit ripple of an adder's extraction (COUT to CIN, levels and carry delay): `python -m avens ripple fa_tgh21 avens_s8`.
To run the damaged-copy suite alone: `make mutations`. It writes `reports/mutations.md` and fails if any damaged copy passes.
To place, route and sign off the block of each slice: `make blocks` (`reports/blocks.md`; `make test` runs it).

## How a cell is made

1. **Source recipe, `avens_s8` only.** Each cell is drawn once, in a module of `avens/cells/` (the `CELLS` table in
   `avens/cells/__init__.py` names it; `inv.py` holds inv_1 to inv_8), as two rows
   of tokens (n row, p row) for the slot generator. Generator v2 (`avens/rows.py`) is the one to use:
   - The tokens alternate a diffusion slot per 0.46 um column (`c:NET` contact, `u` uncontacted
     diffusion, `.` nothing) and a gate slot per column boundary (`g:NET`, or `.` for a break). So a
     contacted gate costs one column, as in the kit, and series/parallel devices share diffusion.
     Example, the buffer in three columns: `c:a_n g:A c:VGND g:a_n c:X`.
   - Spacings hold by construction on the grid, and each names its rule. A contact at an island end
     next to a break or a cell edge moves 30 nm inward (difftap.3 across the abutment). The gate
     beside it moves 15 nm (licon.11). An island of one gate between two breaks cannot hold both and is
     refused, so the recipe leaves an empty column.
   - Gate pads (poly contacts) are searched, not hand-placed. A pad can sit on a gate line or on a
     column beside it, at the low, middle or high pad level. Same-net gates at neighbouring boundaries
     share one pad through a poly bridge. A pad is accepted only if it keeps poly.2 (Euclidean, at
     corners too), poly.4, licon.14, licon.9 (+psd.5a) and li.3, and leaves every earlier terminal a
     free node. The li1 grid nodes it comes near are reserved for its net. `rows.make()` walks the pad
     placements depth-first, best options first, and routes each. The first that routes wins, so the
     result is deterministic.
   - Split gates (a transmission gate: the nfet gate on one net and the pfet gate on another at one
     boundary, `c:A g:S c:X` over `c:A g:S_B c:X`). The n pad sits at the low level and the p pad poly.2
     above it: a wide pad (330 x 270 nm poly) 480 nm higher, or a tall one (270 x 330 nm) 540 nm higher,
     which keeps poly.2 to a neighbouring gate line shifted 15 nm towards it. The pads sit in an empty
     column up to two columns off (a poly bridge crosses the TG's contact column, whose li1 stays free
     across the band for the n-to-p strap), on the gate line, or in a contact column beside it. The p
     island of a split is at most 0.75 um wide in `avens_s8` (licon.9 + psd.5a, poly.4 to its p
     diffusion). A common gate beside a split on the split's n (or p) net shares its pad. Otherwise a
     split leaves no room for a pad at the boundaries beside it, so a recipe gives a transmission gate
     an island of its own between a break and the empty column that holds its pads (`fa_tgh21`,
     `fa_tg20`). Until issue 17 the two split pads were 205 nm apart (under poly.2) and no split placed.
   - The router is a negotiated-congestion router (PathFinder). Each round routes every net alone on
     the grid: li1 along a column or a row, met1 both ways, an mcon where they meet. Nets may share a
     grid resource at a price that grows every round with that resource's history, until no resource
     is shared. Two mcons are never a row apart (ct.2, m1.2). A contact strip reaches the grid rows
     it covers, the rows next to it (reserved for its net) and the first row clear of it (by
     extending the strip).
   - Every signal pin gets two met1 grid points where a router can drop an mcon: no other net's met1
     or mcon there, and no other net's mcon a row away. They are chosen after routing. Where none are
     left, they are reserved before routing and the cell is routed again, so no route covers them.
     OpenROAD's DRT-0073 came from exactly that.
   - li1 shapes of one net that face each other closer than li.3 are filled; a notch of one polygon
     is a spacing error too.
   - Every cell is on generator v2 (generator v1, one slot per column, is gone; `reports/comparison.md`
     gives every cell's area now and, for the cells v1 had, under v1). Dense cells leave the router room by their token order:
     `fa_mirror28` (18 columns) puts COUT and SUM at the cell edges, shares one pad between two A gates
     at a rail contact, and keeps one empty column beside the pad of the sum's COUT_b gate, where COUT_b
     comes down from above the p row without crossing the input trunks.
2. **Retargeting to `avens_s10` and `avens_s12`** (`avens/compact.py`). A constraint-graph compactor
   turns the source cell into one graph per axis. The nodes are coordinates and each edge carries a kit
   rule name. Positions come from longest-path solves: the nfet row stays with VGND, the pfet row goes
   with VPWR, and the routing rows map track to track. Coordinates keep their order within a layer
   (and across a contact); other layers relate only through rule edges, so a wide pfet may pass a
   track. Spacings at corners are Euclidean, as the decks measure them, rounded up to the 5 nm grid.
   The result is checked against the true rules and
   written onto the target slice. A slice too short for a cell stops with the binding rule. A debug knob
   (`force={"li.3": 100}`) makes a damaged copy: the compactor refuses it, and when that refusal is
   bypassed both DRC decks flag it. `tap` and `fill` hold no recipe. They are slice data (rails, wells,
   taps), so each slice draws its own.
3. **Retarget goals: narrow and strong libraries** (issue 16; numbers in `reports/retarget.md`).
   The goal is part of the library name, the way the kit separates `sky130_fd_sc_hd` (density) from
   `sky130_fd_sc_hs` (speed): a cell keeps its name, and the library says which version of it you get.
   | library | height | goal | what the compactor does |
   |---|---|---|---|
   | `avens_s10`, `avens_s12` | 3.40, 4.08 um | stretch | every device as drawn in `avens_s8` |
   | `avens_s12n` | 4.08 um | narrow | the recipe's fold: fewer, wider fingers at the same total width, fewer columns |
   | `avens_s10s`, `avens_s12s` | 3.40, 4.08 um | strong | same columns, every device wider |

   The goal libraries have their own slices (`VARIANTS` in `avens/slices.py`, own LEF SITE): the n-well
   and implant edges sit just above the gate-pad band, so the extra height goes to both device rows (the
   stretch slices give it all to the n-well side, where the pfet row cannot use it). Their cells do not
   abut cells of the stretch libraries. There is no `avens_s10n`: the 3.40 um rows (1.02 um n, 1.315 um p)
   hold no recipe's fold at the same total widths on the 5 nm grid.
   - **narrow**: a recipe may state a fold (`narrow()` in `inv.py`, `nand2.py`, `fa_ptl.py`; the last
     folds the ptl10 and gdi12 adders' XORs with `folded()` of `xor3t.py`):
     the fewest fingers that hold the same total width in the rows the slice leaves (`compact.rooms`).
     The folded rows are placed and routed by generator v2 on the target slice (a y compaction cannot
     remove columns); `avens_s12n` puts its generator pads 30 nm under the pad track, so that a 2.0 um
     pfet finger fits. Cells without a fold are compacted as in a stretch.
   - **strong**: one width factor for every device of the cell (so the recipe's n/p, Schmitt and keeper
     ratios hold), the largest in steps of 0.01 with which the compactor finds a legal layout
     (`compact.strong_scale`; gate pads keep licon.14 from n-diffusion and licon.9 + psd.5a from
     p-diffusion). In `avens_s12s` each pfet is then split into two stacked strips with a difftap.3 gap,
     the lower one contacted at its top and joined by li1, as are the uncontacted nodes of series stacks
     (`compact.stacked`), where the layout allows it: 29 of its 38 cells with devices (tap and fills have none); dfxtp_1, fa_mirror28, fa_ptl8r,
     fa_serf, fa_tg20, fa_tgh21, fa_tgh25, schmitt_buf_hl and schmitt_buf_lh keep one strip (a lower strip
     under difftap.2, no li1 over a contact column, a join within li.3 of other li1 or a licon within
     licon.2 of another). In `avens_s10s` no cell has two strips: the 1.315 um pfet row holds no second
     strip of difftap.2 width beside the source contacts, so each pfet is one wider strip (x1.05 to x1.85).
     `schematics/sizes.json` says which (`tests/test_readme.py` holds these lists to it). Why: at 0.5 V the kit's
     `pfet_01v8` carries less current per um the wider it is from about 0.8 um up (tt, |Vgs| = 0.5 V:
     52 nA/um at W = 0.8 um, 47 nA/um at 1.0 um, 32 nA/um at 2.0 um; `reports/retarget.md`), so one strip of twice the width is only 1.37x the current; two strips of
     1.0 + 0.72 um carry 1.8x.
   - **Sizes for LVS**: `schematics/sizes.json` states, per goal library, for every cell whose devices the goal
     resizes (every strong cell, the folded narrow ones), the reference schematic
     and the width each schematic W becomes (`"n"`/`"p"`: W nm -> W nm, the total of a device's fingers or
     strips), and single devices named by their terminals (`"devices"`), e.g. the folded XOR's inverter
     pfet. LVS compares the extraction with the xschem netlist at those widths (`avens/sizes.py`), so a
     width the layout does not have is a property error and fails. A folded `nand2_2` is one `nand2_1`
     network at twice the widths: its reference is the `nand2_1` schematic x2. `python -m avens sizes`
     rewrites the table from the compactor's decisions; a test holds the two equal.
   - Build one: `make cell C=inv_4 S=avens_s12n`; all of them: `make goals` (verify, characterize, LEF,
     Liberty and Verilog of the goal libraries only, random rows; 24 min wall at `-j6` here, 96 min of CPU);
     the comparison: `make retarget` (`reports/retarget.md`). A cell added to the library must be
     characterized in the goal libraries too: the view checks hold every goal LEF macro to a Liberty cell
     (the stop-20 CI failed on exactly that). `make test` proves the goal libraries' cells and benches their
     Liberty files, but does not characterize them ("What CI checks of the shipped views").

Why the slot style: cells that abut in a bit slice need every pin on a router-reachable grid point.
Keeping devices and wires on a fixed grid makes the router and the compactor small, and makes DRC
cleanliness a property of the grid rather than of each cell. In v1 the cost was area, because each
gate had its own 0.92 um. v2 gives a contacted gate 0.46 um, as the kit does: inv_2 and buf_1 are
three columns, inv_4 five, the same as sky130_fd_sc_hd. The cost in v2 is routing room. A pad on a
gate line blocks the li1 of both neighbouring columns in the middle band, so dense cells need met1
to cross the band. Area is reported, not hidden (`reports/comparison.md`).

## Timing views (Liberty, Verilog)

`make` characterizes every cell of `avens_s8`, `avens_s10` and `avens_s12` (`make goals` those of the goal
libraries) at 0.5 V, 25 C, tt and ss (the other corners:
"Corners, Vmin and the long-channel option" below), and writes `libs/<slice>/lib/<slice>__{tt,ss}_025C_0v50.lib`
and `libs/<slice>/verilog/<slice>.v`, laid out as the kit's `libs.ref`. Both are committed. The Verilog's
specify delays are read from the committed tt Liberty (one source of timing).

One cell redrawn or added without characterizing the whole library again: characterize it at every corner
the library has a Liberty for (`python -m avens corners CELL SLICE`, then `python -m avens char CELL SLICE
CORNER`), regenerate the LEF (`python -m avens lef SLICE...`), then `python -m avens views --cells CELL... --
SLICE...` replaces the cell's group in every committed corner file, or inserts a new cell's group at its
place in `CELLS` order, and rewrites the library Verilog; every other group stays as committed.

### What CI checks of the shipped views (issue 42)

`libs/` and `lef/` ship the LEF, Liberty and Verilog of six libraries: `avens_s8`, `avens_s10` and
`avens_s12` (Liberty at tt, ss, ff, tt -40 C and tt 100 C) and the goal libraries `avens_s10s`, `avens_s12n`
and `avens_s12s` (tt and ss): 6 LEF, 21 Liberty and 6 Verilog files. `make test` proves every cell of all
six (DRC, LVS, extracted simulation, pin access). It does not characterize them again: the full
characterization takes hours on 2 cores (the slow reduced-swing and restored cells dominate: `fa_ptl8r`
alone is 650 s per slice and corner). What it checks instead are **the view checks** (`avens/viewcheck.py`,
`python -m avens check-views`, which exits 1 with one line per finding):

- **Liberty**, all 21 files: the **independent Liberty bench** (below) re-measures every cell of every file
  from this build's extraction (`make ci-views`, `BENCHES_ALL`); every entry the file holds is compared within
  its tolerance (`gates.LIBERTY_TOL`), each timing table at three points: the middle of its second table cell
  (between transition indices 1 and 2 and load indices 1 and 2), of its last one, and the limit point
  (max_transition, max_capacitance). Its misses must be the not-met list's rows, word for word, and each row
  a miss. A bench result stands for the text it measured (`libcheck.keys`: a digest of the cell's group and
  the library's header as liberty-parser reads them), so the checks bench again, in seconds, only a cell
  whose text is not the one benched. A cell whose proof fails must be `dont_use`, and the `dont_use` rows
  are the list's. The cells of `CI_CELLS` (avens_s8, every corner) and `CI_SEQ` (tt and ss) are
  characterized and must equal their groups; the characterizer's shape (below, "Checks"); the LEF's cells,
  areas and pins.
- **Verilog**, all 6: equal to the one regenerated from `models/` and the committed tt Liberty, read by
  Yosys, and every module equal to its cell's model on every input vector (Icarus).
- **LEF**, all 6: equal to the one the layout gives (`python -m avens lef --build` writes it to
  `build/lef/<lib>.lef` and checks it against the layout, `lef.check`).
- pytest runs them on the committed views (`tests/test_views.py`, `test_libbench.py`, `test_lef.py`) and in
  **damaged copies** of the tree whose `build/` is a link to this build's (`tests/test_view_damage.py`; each
  run under a minute): the handed-over case `tests/fixtures/c-views-damage/damage.py` (as given), each of its
  four damages alone ((a) avens_s12n nand2_1's tt cell_fall halved, (b) avens_s12 xor2's tt 100 C cell_rise
  halved, (c) avens_s12n's Verilog maj3 made an AND, (d) avens_s10 maj3's ss cell_rise halved), and in one
  copy a seeded damage in every file (a delay, transition or setup/hold table of a timed cell halved or
  doubled in each Liberty file, a module's output inverted in each Verilog, a pin shape moved by 5 nm in each
  LEF); each must fail the checks with the file and cell named, and the undamaged copy must pass.

**What CI does not catch**, plainly: a Liberty number that CI neither re-characterizes nor reads at a bench
point. That is a table entry outside the cells the bench interpolates in (of a 9 x 5 table, transition rows
0 and 3-6 and load column 0, unless the limit point falls there) or an entry moved by less than its
tolerance (10% for delays and transitions, 20% for energies, capacitances and leakage), in any cell but
`CI_CELLS`' groups in avens_s8. An internal power table halved or doubled is missed too where its energy is
small beside the switching energy C VDD^2 / 2 the timer adds to it: the bench holds what a timer books for an
edge within 20% of the larger of the two, so aoi21_1's B1->Y fall_power at avens_s8 tt 100 C (0.56 fJ at the
bench's last-cell point against 2.37 fJ of switching) or dlxtp_1's GATE rise_power at avens_s10 tt -40 C (-0.07 fJ)
can be halved unseen (every timed cell's power tables halved or doubled together are caught in each file
tried: 82 of 82 cells in avens_s8 tt, avens_s12n ss and avens_s10 tt 100 C). Only the whole-file
regeneration catches such a change (`make` for the tt
and ss files of the three slices, `make corners` for their other corners, `make goals` for the goal
libraries): CI does not run it, and each of the 21 files' whole-file regeneration is a row of the not-met
list, so no release is cut before it has run.

The whole-file regeneration (after `make`; per cell in CI): the committed file and the regenerated one are
compared (numbers at 4 significant digits: two numbers are equal when they round to the same four significant digits or are one unit of the fourth digit apart, the larger number's unit; every other character must be equal. One function makes every such comparison, `liberty.same_at_4_digits`; tests/test_views.py tries it on issue 41's case `tests/fixtures/c-lib-compare` in both orders and just inside and past its limit at values of every size; a failure names the first numbers that differ, `liberty.differences`). The equality holds on any host and in any folder because the extraction a characterization reads is one text for one layout: Magic writes the same parasitics under other names, in another order and with a capacitor's two nodes either way round depending on where the build lies, so the extraction wrapper (`magic.in_fixed_order`) puts each R's and C's nodes in name order, sorts the element lines and renumbers the parasitics (a dlxtp_1 built under another folder had differed in 7 power values at tt and 34 at ss, the node order changing the equation order; `tests/test_characterize.py` shuffles, renames and turns round a built extraction and must get its text back). In a run that did not characterize every cell of a file (CI), that
comparison is a row of `reports/not_met.md` until it runs. The characterizer applies an off-grid test to its
own fresh tables (`characterize.self_check`): a cell whose tables miss its own off-grid re-simulation by more
than 10% gets no timing (`dont_use`, with the arc and the numbers in the Liberty comment and a row of
`reports/not_met.md`; `reports/views.md` covers tt and ss only).

### The independent Liberty bench (issue 23)

`tb/libbench.py` (combinational cells) and `tb/libbench_seq.py` (the `ff` and `latch` groups) with the deck
`tb/libbench/deck.spice` re-measure a cell of a committed Liberty file from this build's R+C extraction and
compare every entry the file holds for it. They share no code with `avens/characterize.py` or
`avens/sequential.py` (a test reads their imports: the standard library, liberty-parser and the tolerances
of `avens/gates.py`, as data). They take from the Liberty what a timer takes: units, thresholds, slew derate,
operating conditions (model section, temperature, VDD), table indices, functions, `three_state`, limits.
Measurements are ngspice `.meas` only (and `print` of operating-point currents).

- **Drive**: every input an ideal linear ramp whose threshold-to-threshold time is the table transition
  times the derate, transmission-gate and pass-transistor inputs included; held inputs are ideal sources
  too, so no energy is drawn through another pin.
- **Combinational cells**: every input is ramped up and down in *every* state of the other inputs, at two
  points between grid points (the geometric middle of the second table cell and of the last one, where
  bilinear interpolation is worst) and at the limit point (max_transition, max_capacitance). An output
  that changes is an arc in that state; the Liberty must time each arc for its worst state within 10%
  (delay 50%-50%, transition 20%-80% / derate): an arc may have one timing group or one per sense, each
  holding where its `when` is true and for the edges its sense allows, and each group is compared with
  the worst of the states it holds in; every state the cell switches in must be held by a group, no
  group may hold in none, the senses and types must be as measured, no arc the cell lacks, and a
  `function` the settled levels agree with. Every output ends within 5% of its rail. An input with its own
  `max_transition` is ramped at it at the limit point.
- **Internal energy** of an input edge: a charge meter on the instance's supply (a current-controlled
  source into a 1 fF capacitor, integrated with the circuit's own formula), less the static current before
  and after the edge, less C VDD dV on each rising output; against the sum of the switching outputs'
  `rise_power`/`fall_power` (what a timer books), averaged over the states that make the same output
  edges, within 20% of the larger of that energy and the switching energy the timer adds.
- **Three-state disable** (issue 25): each state in which an enable pin's edge releases an output is
  held at VDD / 2 by a source; an operating point gives the driver's current before the edge (its sign:
  the level it drives), and the transient the last time that current falls through 10% of it after the
  releasing edge (`.meas ... WHEN ... CROSS=LAST`). There must be one `three_state_disable` group with the
  releasing edge's sense, its `cell_rise` (a low output released) and `cell_fall` (a high one) within
  10% of the worst state. An enable arc's sense is its enabling edge's.
- **Pin capacitance**: the input source's charge over the edge's window (static current excluded) / VDD
  at the first point (every output at the light load there, 3.2 fF at tt: a transmission-gate input also
  charges what it passes to), the largest over the states, within 20% of `rise_`/`fall_capacitance`
  (their mean: `capacitance`).
- **Leakage**: operating point per input vector (gmin 1e-15), within 20% of each `when` and of the mean
  (`cell_leakage_power`); sequential cells with each stored value (a nodeset on Q, checked).
- **Sequential cells**: clock-to-Q at the same points, Q moving on the active clock edge only, the latch's
  D-to-Q open and closed; setup and hold at every table point by a D edge one step either side of the
  Liberty's value (the step 10% of it or 1 ns; setup: Q at most 10% later than with D set long before,
  hold: Q stays within 10% of VDD of its old level), min_period by a toggle flip-flop at 1.1x (must work)
  and 0.9x (must not), min_pulse_width_high/low the same way (a missing one is a miss); the clock and D
  pins' own internal power against the mean of the edges that leave Q, the clock-to-Q arc's plus the clock
  pin's against the edge that moves Q; leakage in every state of the inputs and the stored value.
- **Limits**: each limit no less than the tables' smallest index, no more than the largest and not below
  it by more than 10% (a min put where a max belongs).
- **Accuracy of the bench itself**: time points forced through every measured ramp and after it at a
  30% growing spacing, so fast edges are resolved in long windows (an INTEG of the supply current without
  them was 40% off on a 10 ns edge in a microsecond window). Against runs with 40x the time points and
  reltol 1e-5 (xor2, maj3, fa_mirror28 at avens_s8 tt): delays within 0.2%, transitions 2.1%, energies 0.7%,
  capacitances 0.3%.
- **Determinism**: Magic writes an extraction's elements in another order from run to run, which moved the
  fourth digit of some figures between two builds; the bench sorts each subcircuit's element lines first
  (`canonical`), and two builds then give the same results to the last digit.
- **Runs**: `python -m avens libcheck SLICE CORNER [CELL...]` (one bench process per library and corner,
  `build/<slice>/<cell>/bench/<corner>.json`), `make libcheck` every committed file with a build, `python -m
  avens libcheck-report` writes `reports/libcheck.md` (per library, corner and entry type the values
  compared, the misses and the worst ratio; every miss with its numbers). Every miss is a row of the not-met
  list (one per Liberty file, cell and entry type, with the worst value); files not benched in the run are
  rows too. `tests/test_libbench.py` builds damaged Liberty copies, each caught: a factor 2 on each entry
  type, rise and fall swapped in one cell (every arc of nor2_1), a sense flipped, the `when` of xor2's two sense groups swapped, a
  sense group dropped, a best side state put where the worst belongs, a max limit replaced by a min, and a delay table scaled 0.5% past the tolerance on each side (caught) beside
  0.5% inside (passes); since issue 25 also tinv's disable arc dropped, its enable sense flipped (negative
  and non_unate), its disable delay doubled, and fa_mirror28's COUT rise_power doubled (a two-output arc).

- **What the bench finds** (since issue 42 every committed file: avens_s8/s10/s12 at tt, ss, ff, tt -40 C
  and tt 100 C, the goal libraries at tt and ss; the sums over the libraries and corners of
  `reports/libcheck.md`, which `tests/test_readme.py` holds this table to):

  | entry | values compared | outside the tolerance |
  |---|---|---|
  | cell_rise/cell_fall | 10836 | 149 |
  | rise/fall_transition | 10740 | 407 |
  | internal_power | 8322 | 13 |
  | leakage_power | 3305 | 93 |
  | pin capacitance | 3282 | 52 |
  | setup/hold | 672 | 8 |
  | min_pulse_width | 63 | 0 |
  | min_period | 21 | 3 |
  | max_transition/max_capacitance | 2064 | 0 |
  | timing_sense/timing_type | 2107 | 0 |

  Most misses are in the extra-corner files CI did not bench before issue 42 (each a not-met row per file,
  cell and entry type, with the worst value; `reports/libcheck.md` lists them): at tt 100 C delays and
  transitions of most logic cells, nearly all at the last table cell (905 ns, 19 fF), where the cells,
  faster at 100 C than the tt axis assumes, have delays near zero or below it and the tables miss the curve
  between 640 and 1280 ns (inv_1 A->Y cell_rise: Liberty -4.6 ns, bench 9.3), and fa_ptl8r's and xor_3t's
  B fall_capacitance, 18-20x; at tt -40 C leakage, where the bench's operating point is still moving or the
  flip-flop's stored value does not hold; the goal libraries' tt and ss files have their slices' kind of
  miss (transitions of the transmission-gate adders, a few internal powers of the strong cells). Before issue 42 (avens_s8/s10/s12 at tt and ss only): delay 4 of
  3060, transition 54 of 3024, internal power 0 of 2292, leakage 0 of 942, pin capacitance 6 of 936.

  Internal power had 688 misses before issue 25 (the static current in the window, a held input's coupling
  booked to the supply, a two-output edge split evenly, dfxtp_1's 3x); leakage includes the flip-flop's and
  latch's stored value, senses and types tinv's disable arcs. The delay misses: fa_tg20 A->COUT cell_rise at
  avens_s12 tt (0.899 between grid points, as before) and tinv's disable cell_fall at ss in each slice,
  between its two slowest transitions (0.885-0.89: the released-high delay is 650 ns at 3840 ns and 409 at
  7680, and a straight line between them misses the middle). The transition misses are all on the
  transmission-gate adders' outputs (fa_tg20, fa_tgh21, fa_tgh25) and all pessimistic, up to 1.32x (the real
  20-80% transition falls with the load and the monotonic table keeps the lighter load's value; issue 24).
  The pin capacitance misses are fa_tgh25 CIN in avens_s8, 1.21x at tt and 1.22x at ss (the Liberty at 5 fF
  on the outputs, the bench at its first point's 3.2 fF). The comparison walk (`python -m avens
  compare-energy`, `reports/comparison.md`): what a timer books from the Liberty is 0.998-1.005x the energy
  VDD delivers, every adder, slice and corner.
- **Characterizer** (`avens/characterize.py`, `python -m avens char CELL SLICE CORNER`): our own,
  on ngspice, from the Magic R+C extraction. CharLib and lctime were considered and not used: both
  drive one simulation per table point (or per arc) through their own netlist wrappers, which at
  0.5 V, where an edge takes microseconds and a deck spends 4 s loading the models, would not fit;
  and neither knows the reduced-swing levels. One ngspice run per cell and corner (and a second, short
  one for a tri-state enable): an instance of the extracted cell per (input, state of the other inputs,
  load), every output loaded with that load (the extraction with its wiring resistors shorted: a device
  carries tens of nA at 0.5 V, MOhm against the wires' kOhm, and xor2's tables agree with the full R+C
  netlist's within 0.03%; the independent bench measures on the full one), whose input makes all nine transitions in turn, each edge in
  a window of its own (the slowest ramp, plus twice the cell's vector period times the largest load over
  the spec's 5 fF: with twice the period alone, inv_1's, buf_1's and clkbuf_1's outputs were still moving
  at the end of their slowest edge into 30 fF, and its internal energy read -0.37 fJ against 0.44).
- **Every side state** (issue 24): each input is ramped in *every* state of the other inputs; an
  output that changes is an arc in that state, with its sense there. An arc's table is the **worst of
  its states, point by point** (delay and transition each); where an input makes the output follow it in
  some states and invert it in others (an XOR input, a mux select, a full adder's SUM inputs) the arc has
  **one timing group per sense**, `positive_unate` and `negative_unate`, each with the states it holds
  in as its `when` (xor2 A -> X: `when : "!B"` positive, `when : "B"` negative), so no timer sees a
  non-unate arc and none is optimistic; every other arc has one group, no `when`, the worst over all its
  states.
- **Power as Liberty books it** (issue 25). The internal energy of an input edge is what the instance's
  supply delivers in its window, less the supply's static current before and after the input's middle
  (leakage_power books that; nand2_1's fall_power had carried 0.08 fJ of it at tt, more at ff and
  100 C), less C VDD dV on each rising output (the timer's switching energy). The inputs held still have
  a source of their own, not the instance's supply: what an output edge couples into a held gate is no
  energy of the cell (it had moved 0.07 fJ from nand2_1's rise_power to its fall_power). A timer books an
  input edge as the sum of the `rise_power`/`fall_power` of the outputs it switches, so for an input that
  switches two outputs at once (a full adder) the output edges' energies are the least-squares solution
  of "the energies of each set of output edges the input makes sum to the mean of its edges that make
  that set" (`internal_energy`; exact for the adders: A makes {SUM}, {SUM, COUT} in each direction), no
  longer an even share of the window's total (fa_mirror28 fall_power had been 1.55-2.25x).
- **Three-state cells** (issue 25): tinv's enable arc is `three_state_enable` with the sense of its
  enabling edge (`positive_unate`: EN rising drives Z, as the kit's einvp), and it has a
  `three_state_disable` arc (`negative_unate`): `cell_rise` is a low Z released, `cell_fall` a high one,
  timed from EN's 50% to the last time the driver's current into Z, held at VDD / 2 by a source, falls
  through 10% of its value before the edge (the edge's own coupling moves that current first); the same
  at every load (the output is held), delays only (no transition: the output is released), as the kit's.
  The released-low edge turns off a device EN drives directly, so at slow EN edges it is released before
  EN's midpoint: a negative delay (-534 ns at 1280 ns, avens_s8 tt).
- **Ideal ramps on every input**, pass-transistor and transmission-gate inputs included (the tables
  used to drive those through the slice's own `inv_2`, and STA, which applies the pin's own slew, was
  then 0.59-1.18 off on fa_tgh25's CIN). What a transmission-gate input costs its driver is in its **pin
  capacitance** (`pin_capacitance`): the charge the input's ideal source delivers over its edge's window
  (static current before and after the ramp's middle excluded) / VDD, every output at the spec's 5 fF,
  the largest over the states; a transmission-gate input charges what it passes to as well (fa_tgh25
  CIN: 10.1 fF in avens_s8 tt, where inv_1's input is 1.8 fF and inv_8's 13.1 fF). Measured at the tables' largest load instead (30 fF on every
  output, 35 fF for that CIN), OpenSTA put `rca4_fa_tgh25`'s carry chain at 2.1x its simulation.
- **Time points**: forced across each input ramp (10 per ramp) and after its middle at a spacing of
  20% of the time since it, and the output crossings are read on a monotone cubic through the samples.
  Against runs with 100 points per ramp, 2% growth and trtol 1: delays within 0.3%, transitions within
  3.3% (xor2; 0.6% on nand2_1), internal energy 1-6%. With 50% growth xor2's transitions were 35% off
  (a fast output edge late in a slow input ramp falls between points); the 4x slew steps and the linear
  crossings of the tables before had left 10-17% between grid points and noise that made tables fall
  with the load.
- **Indices**: input transition 5, 10, 20 ... 1280 ns at tt (2x steps, nine) and 30 ... 7680 ns at ss
  (from an inv_4 edge into a light load to an inv_1 edge into 30 fF); load 0.5, 2, 5, 12, 30 fF (one
  input to about twenty inputs and their wire).
- **Physical tables** (`characterize.physical`, `monotonic`, `limits`; `tests/test_characterize.py` has
  each gate at its limit): every delay and transition grows with the load. A transmission-gate output
  really falls with the load at some points (fa_tgh21 COUT rising after A at 5 ns, avens_s8 tt: 350, 366,
  248, 484 ns at 0.5, 2, 5, 12 fF, its 20-80% edge in two phases; a run with 10x the time points agrees
  within 0.4%), so every table is written as the largest value at that load or a lighter one: monotonic
  and never optimistic; where that is more than the tolerance slow, the independent bench reports it (a
  row of the not-met list), and each arc keeps the largest such margin (`monotonic_margin`). The flip-flop's
  and latch's tables go through the same step (`characterize.finish`; until issue 40 they skipped it, and
  their clock-to-Q and D-to-Q transitions fell with the load in the avens_s8 ff, tt -40 C and tt 100 C files,
  e.g. dlxtp_1 GATE->Q fall_transition at tt -40 C: 1828, 1691, 1623, 2074 ns). Each output's `max_capacitance` is
  the largest load at which none of its transitions, at any input transition of the table, is slower
  than `max_transition` (the largest input transition); a transmission-gate output that follows a slow
  input edge past that limit whatever it drives keeps the largest load, and the inputs it follows get
  their own, lower `max_transition` (fa_tgh25 CIN: 640 ns at tt); an output that cannot drive 5 fF even
  from the fastest input edge fails the cell.
- **Thresholds** (in the Liberty header): delay 50%-50%, transition 20%-80%. **Reduced-swing outputs**
  are timed at 50% / 20-80% of each edge's own swing (level before the edge to level at the end of its
  window). One static instance per input state gives the leakage (DC, gmin 1e-15).
- **Failing cells get no timing view**: a cell that fails its proof (`reports/status.md`), or a
  reduced-swing cell whose level on any arc edge at 5 fF is beyond 20% of its rail, is in the Liberty
  with its pins and `dont_use : true`, and a comment that says why. The second check found that
  `gdi_f1` (P falling with G=0: Y stops at 0.118 V) and `gdi_f2` (N rising with G=1: Y stops at
  0.318 V) fail SPEC 4.3 on transitions a Gray-order vector cycle never makes. Since then the
  logic check itself (`checks.transition_tour`) makes every single-input transition from every
  state (an Euler tour of the input cube, n*2^n edges), and both cells fail it in status.md too.
- **A redrawn or added cell** need not re-characterize the library: `python -m avens views --cells CELL... --
  SLICE...` replaces (or inserts) those cells' groups in every committed corner file of the slice, from
  `build/<slice>/<cell>/char/<corner>.json`, and rewrites the slice's Verilog; the other groups stay as
  committed (`liberty.update`; tested). It refuses a cell not characterized at a corner the slice has a file for.
- **Checks** (`tests/test_views.py`): every committed Liberty file, of every library (the goal libraries
  too) and corner, has the shape the characterizer writes (`liberty.shape_faults`, issue 40): the corner's
  nine transitions and five loads in every delay, transition and power template and table (a setup/hold
  table on the two constraint transitions, a 1-D table on transitions alone), no `non_unate` group but a clock edge's, no
  delay or transition row that falls with the load (`gates.grows_with_load`); the writer refuses to write
  a file that has one (`views --cells` into a file of an older characterization's axes stops with one line:
  characterize the corner again and write the whole file), and issue 40's case
  (`tests/fixtures/c-lib-tables/check_tables.py`) runs on the committed files; every LEF macro is a
  Liberty cell with the same pins and area, and OpenSTA reads every Liberty without a warning and times a
  chain of cells (`tests/cases/chain.v`), in every committed file of every library; the Verilog of every
  library (the goal libraries too) is the regenerated one and equals the per-cell models on every vector
  (Icarus; a copy with avens_s12n's maj3 made an AND fails on its three vectors) and Yosys reads it
  (`read_verilog -specify`); all of these are view checks ("What CI checks of the shipped views"); Yosys maps
  `tests/cases/add4x.v` with `abc -liberty` onto avens_s8, avens_s10 and avens_s12 and Icarus finds the
  mapped netlist equal to the RTL on all 1024 vectors.
- **Between table points**: the characterizer's own off-grid check, `characterize.self_check`, runs inside
  every combinational characterization (`characterize.run`; the flip-flop and latch have none). Every arc of
  the cell is re-simulated at one point between the 2nd and 3rd transition and the 3rd and 4th load of that
  corner, and its cell_rise and cell_fall (the delays; transitions and power are the bench's) must land within
  10% of the fresh tables' bilinear interpolation, or the cell is `dont_use` in that corner's Liberty. It runs
  on each characterization that has tables (not on one already `dont_use` for its levels or its tables): in CI
  those of the cells of `CI_CELLS` in avens_s8 at all five corners (xor_3t only at tt 100 C), in `make` and
  `make corners` those of every cell. Its 10% limit is tried just inside and just past in
  `tests/test_gates.py` (gate `spot`), and `tests/test_characterize.py` runs it on CI's nand2_1 tt tables:
  they pass, and a copy with one delay table halved, or one doubled, fails on that arc. No test in
  `tests/test_views.py` re-simulates a cell between table points (its one circuit simulation re-runs dfxtp_1's and
  dlxtp_1's setup/hold bisection at the fastest transitions). The committed Liberty files are re-measured
  between their table points by the independent Liberty bench (below; in CI every cell of every committed
  file, `tests/test_libbench.py`), and it is the bench that catches the damaged copy of
  `reports/mutations.md` with inv_1's cell_rise table halved in the committed avens_s8 tt file.
- **Verilog**: one file per slice, each module the cell's model renamed `<slice>__<cell>`, power
  pins under `USE_POWER_PINS`, a `specify` block with the tt delays at the table's middle point
  (the flip-flop's and latch's clock arcs as edge-sensitive paths, `posedge CLK => (Q +: D)`).
  A simulator tells two paths between the same pins apart only by a condition: it ignores a path's
  `+`/`-` polarity (IEEE 1364), so until issue 43 the enable edges of `tinv` took its disable delays
  (0 ns where the Liberty has 199 ns) and the XOR, XNOR, half and full adders' SUM and mux2's S paths
  took one sense's delays for both. Now the arcs that have a Liberty `when` are state-dependent paths
  (`if (B) (A -=> X) = ...`), several arcs between the same pins without one stop the writer, and a
  three-state output's enable and disable arcs are one path of six delays, `(EN => Z) = (t01, t10, t0z,
  tz1, t1z, tz0)`: z->1 and z->0 (and 0->1, 1->0) at the `three_state_enable` cell_rise and cell_fall,
  0->z and 1->z at the `three_state_disable` cell_rise and cell_fall; a negative delay (a low Z released
  before EN's midpoint) is written as 0, the earliest a simulator can make it.
  `tests/test_verilog_delays.py` runs every committed library's Verilog in Icarus (`-gspecify`), each
  cell the tt Liberty times, one input at a time both ways from every input vector (twice, so the
  flip-flop and latch start from each state): every output change lands within 1% (or 0.01 ns) of the
  Liberty's middle point for the one arc that applies (the toggled pin's, whose `when` holds), every arc
  is seen for both output edges (1030 checks per library), and damaged copies (issue 43's two-path
  three-state, the conditions dropped, rise and fall swapped, a delay 1.1% slow or fast) fail while a
  delay 0.9% off passes; issue 43's case (`tests/fixtures/c-tinv-verilog/check_tinv.py`) runs too.
- **Sequential cells** (`dfxtp_1`, `dlxtp_1`; `avens/sequential.py`): the Liberty has an `ff`
  (`next_state D`, `clocked_on CLK`) or `latch` (`data_in D`, `enable GATE`) group, the clock pin
  `clock : true` with `min_period` (flip-flop), `min_pulse_width_high` and (flip-flop) `min_pulse_width_low`,
  Q's clock-to-Q arc (`rising_edge`, 9x5: clock transition x load) and the latch's D-to-Q arc (transparent,
  9x5), and on D `setup_rising`/`hold_rising` (latch: `_falling`, to GATE closing) tables of 2x2 (D
  transition x clock transition, the smallest and largest of the table's transitions).
  - **Power as a timer adds it** (issue 25; OpenSTA adds an input pin's `internal_power` on each of its
    edges and an arc's on each output edge): the clock and D pins carry `internal_power` of their own (1-D
    on the clock's or D's transition, template `pin_energy_9`): a clock rise that leaves Q (0.65 fJ at
    avens_s8 tt, at the middle transition), a clock fall (2.47 fJ, the mean of its states), a D edge that
    does not move Q; the clock-to-Q arc holds the rest of the edge that moves Q (1.76 fJ in all at the table's
    middle point: 0.65 pin + 1.11 arc; it was
    booked at 5.0 before, 3x the bench's). Static current is excluded through charge meters (a current
    read at one instant picked up the ramp's displacement current and the integrator's ringing).
  - **Leakage per stored value**: a `when` for every state of the inputs and of `IQ` (flip-flop 8, an open
    latch only IQ = D: 6), each state written through the pins with a nodeset on Q (dfxtp_1: 12.4-16.7 pW
    at tt, depending on the stored value); `cell_leakage_power` is their mean.
  - **Setup, hold and pulse widths** bisected in one ngspice session (`alterparam`, all points at once), on
    the full R+C extraction (shorted resistors moved one ss setup by 9%), until the bracket is within 2% of
    the value or 1 ns (at most 24 runs, a count); setup's reference delay is measured in the same run.
    Setup is the latest D edge for which Q reaches 50% of the new level no later than 10% after its nominal
    delay and ends within 10% of it; hold the earliest D edge after which Q stays within 10% of VDD of the
    old level; a minimum pulse width the narrowest clock pulse that still lands a new D on Q within 5% of
    its rail, both values (a latch has no low width: a low GATE only holds).
  The clock limit comes from the proof (`clock_limit` in `avens/checks.py`, below). Yosys maps the
  registers of `tests/cases/acc4.v` onto `dfxtp_1` with `dfflibmap` and Icarus finds the mapped
  accumulator equal to the RTL over 64 cycles; OpenSTA times a register-to-register path
  (`tests/cases/regchain.v`) with the setup and hold arcs.

## Routed blocks (OpenROAD)

`make blocks` (part of `make test`) builds one block per slice, `build/blocks/<slice>/`, after that
slice's cells, and writes `reports/blocks.md` (per slice: design, cells, area, utilisation, routing
violations, DRC counts in both decks, LVS verdict, setup and hold slack and the clock period at tt and ss,
simulated clock cycles).

- **Design** (`tests/cases/block.v`), registered on one clock port `clk`: `blk_dp`, a 4-bit add / xor
  select datapath whose six outputs are a register, synthesised by Yosys (`synth -flatten; dfflibmap;
  abc -liberty` on the slice's tt Liberty: the register becomes six `dfxtp_1`), beside `blk_cells`, which
  hand-instantiates every logic cell of the library (cell names `LIB__<cell>`, given the slice's prefix
  by the flow), a `dfxtp_1` on the end of the full-swing chain and a `dlxtp_1` (transparent while `clk`
  is high) behind it included. Reduced-swing outputs leave the block through `schmitt_buf` (one through
  `schmitt_inv`); fa_ptl8's and fa_ptl6's, a weak low or a weak high, through `schmitt_buf_hl` and
  `schmitt_buf_lh`.
- **Place and route** (`flow/block.tcl`, plain OpenROAD Tcl, wrapped by `avens/verify/openroad.py`
  `place_route`): the kit's tech LEF and `lef/<slice>.lef`, `initialize_floorplan` on the slice SITE
  (rows alternately N / FS, sharing rails), `tapcell` with the slice `tap` every 14 um (the latch-up
  distance is 15 um) and as the end cap of every row (row ends need a tap or fill, see Conventions), a
  power grid of our own (met1 rails, met4 straps and a met3/met4 ring; not sky130hd's `pdn.tcl`),
  global and detailed placement, CTS (`clock_tree_synthesis` with the slice `clkbuf_1` as root and tree
  buffer, no dummy loads, on the clock of the tt SDC; placement legalised again), `filler_placement` with the slice fills (no empty site), global
  and detailed routing on met1-met4, then OpenRCX on the detailed routes once per RC corner
  (`define_process_corner`, `extract_parasitics -ext_model_file` with the kit's rule file of that corner,
  `write_spef`): one SPEF per RC corner, `pnr/blk_<rc>.spef`.
- **Sign-off** (`avens/block.py`): the cells' GDS merged into the routed DEF with KLayout and the kit's
  layer map (`klayout.def_to_gds`); Magic `drc(full)` on the flattened block and the kit's KLayout deck;
  netgen LVS of Magic's extraction against the routed netlist (synthesised cells plus the clock
  buffers, read back by Yosys) written as SPICE whose cells are their xschem schematics (body pins on
  the rails); OpenSTA (`avens/verify/sta.py`) at tt and ss on the real clock (20 us at tt, 200 us at ss,
  set by the slowest pass-device cells; rising at half the period, clock tree propagated, inputs launched
  and outputs captured at the falling edge; the constraints below), each corner with the SPEF of its RC
  corner (tt: nom, ss: max); the worst setup path ends at the latch, which borrows time,
  so the flip-flops' worst setup slack is reported beside it; ngspice on Magic's C extraction (with coupling) for 8 clock
  cycles at tt and ss at the same period, a seeded vector applied at each falling edge and every output
  read just before the next, against Icarus on the RTL with the library's Verilog clocked the same way,
  cycle by cycle. An output that differs is traced through the synthesised
  netlist to the cells in its fan-in: the tests allow a mismatch only behind a cell that fails its own
  proof, and the report names the cell.
- **Damaged copies** (`tests/test_blocks.py`): the routed DEF with one `nand2_1` made a `nor2_1` (same
  pins, same width), and with the wiring of a two-pin net removed; each fails LVS.
- **Port swaps** (issue 44; `tests/test_blocks.py`, the handed-over case `tests/fixtures/c-portswap`): both
  netlists of the block's LVS, Magic's extraction (`lvs/blk_lvs.spice`) and the reference (`lvs/blk_ref.spice`),
  define each cell as a subcircuit and instantiate it by position, so two ports trading places on a cell's
  `.subckt` line, body untouched (`mutate.swap_subckt_ports`), move nets between the cell's devices in every
  instance. netgen on the block's existing netlists (`block.port_swap_lvs`, no re-extraction) fails every such
  swap whose two ports are on different nets in at least one instance ("Top level cell failed pin matching",
  or "Netlists do not match"), on either side, and matches one whose ports share a net in every instance
  (VPWR/VPB, VGND/VNB): measured on 2026-12-20 over every pair of ports of every cell, three slices, both
  sides, 5064 of 5064 fail and 456 of 456 match (5520 netgen runs, 0.4 s each). The stacks' LVS is
  hierarchical the same way (the adder a subcircuit, instantiated by position) and failed every such swap
  too (1632 of 1632, the 24 built stacks, measured the same day; not a CI test). Reordering a top cell's
  `.subckt` line changes nothing, since netgen matches a top cell's pins by name: at a cell's own LVS, where
  the cell is the top, a port swap in its `.subckt` line is no damage (the block's and the stacks' top lines
  reordered still match). CI runs the handed-over case and a seeded choice (`SWAP_SEED`): on the layout side
  at avens_s8, every cell with three pairs of its signal ports (all of them if it has fewer); six damaging
  swaps on each other slice and side; and on each slice and side one rail swap and one top-line reorder that
  must still match (134 netgen runs, about 50 s on one core). The damaged-copy suite carries the case as
  "ports swapped in a subcircuit line (routed block)".
- **Constraints** (`flow/constraints.toml`, one file: `avens/block.py` reads the periods, the simulation's
  edges and the load from it, `avens/verify/sta.py` writes each corner's SDC from it, `sta/sta_<corner>.sdc`,
  and OpenSTA reads that with `read_sdc`; `tests/test_constraints.py` compares every value with the SDC and
  SPEF files the last block run wrote, the committed Liberty headers of avens_s8, avens_s10, avens_s12,
  this table, and SPEC 4.3 as the flow holds it (`checks.LOAD`, `corners.PROOF`; SPEC's text is not read),
  and catches a copy with any one value off). The Liberty rows are what the characterizer
  writes (Timing views: Indices, Thresholds); the constraints file states them, it does not set them.

  | constraint | tt | ss | where it comes from |
  |---|---|---|---|
  | clock `clk`: period | 20 us | 200 us | the slowest pass-device cells' settling (cells/__init__.py `WEAK`) |
  | clock rises / falls at | 10 / 20 us | 100 / 200 us | half the period / its end, as the simulation's clock |
  | input / output delay, at the falling edge | 0 / 0 ns | 0 / 0 ns | the simulation applies each vector at the falling edge and reads every output just before the next |
  | input transition (SDC, every input and the clock) | 12 ns | 120 ns | the simulation's 0-100% edges of period/1000 (20 / 200 ns) at the Liberty's 20-80% slew thresholds and slew derate 1.0 |
  | output load | 5 fF | 5 fF | SPEC 4.3: 5 fF per output |
  | clock uncertainty, setup and hold | 0 ns | 0 ns | stated: no margin (the clock is the simulation's ideal source) |
  | timing derate early / late | 1.0 / 1.0 | 1.0 / 1.0 | stated: no on-chip-variation derate (the Liberty corner is the variation) |
  | clock tree | propagated | propagated | the routed clock tree's delays |
  | RC corner (OpenRCX rules `$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.<rc>.magic`) | nom | max | typical interconnect with typical devices, the largest RC with slow ones |
  | Liberty default_max_transition | 1280 ns | 7680 ns | the tables' largest input transition |
  | Liberty input-transition axis | 5 - 1280 ns | 30 - 7680 ns | Timing views: Indices |
  | Liberty load axis | 0.5 - 30 fF | 0.5 - 30 fF | Timing views: Indices; no pin's max_capacitance beyond it |
  | Liberty delay threshold; slew thresholds; slew derate | 50%; 20-80%; 1.0 | 50%; 20-80%; 1.0 | Timing views: Thresholds |

## Datasheets

`make datasheets` (after `make`) writes `datasheets/<cell>.md`: what the cell is (its recipe's
docstring), the truth table of its model, pins with input capacitance, area and proof verdict per
slice, and per slice and corner the worst delay, transition and internal energy at the middle table
point and the leakage (mean, worst), from the same characterization as the Liberty. The schematic
(xschem SVG), the layout (KLayout with the kit's layer properties) and the waveforms of the extracted
vector simulation are rebuilt into `build/datasheets/`.

## Stacks (4-bit ripple-carry and carry-save)

`make stacks` (run by `make test`) builds `rca4_<adder>` and `csa4_<adder>` in every slice for the adders
listed in `ADDERS` of `avens/stack.py` (one line per adder: `fa_mirror28`, `fa_tgh21`, `fa_tgh25`, `fa_tg20`, `fa_ptl8r`),
except the stacks listed in `FAILING`, verifies each like a cell
(both DRC decks, LVS against `schematics/stacks/<kind>.sch`, R+C simulation at tt and ss against
`models/stacks/<kind>.v`, OpenSTA on the stack's netlist with the slice's Liberty beside the simulated
carry delay, which must be 0.75-1.33x OpenSTA's), runs four kit `fa_1` on the same bench at 1.8 V and 0.5 V
and writes `reports/stacks.md`. `python -m avens stack NAME SLICE` does one stack. Bits are abutted vertically, every odd bit mirrored
about x, each bit `tap | adder | tap`; the abutment wiring is met2 (carry Z links, input and output
tracks to the left and right edges; a link takes a met3 column or goes all in met3 where met2 edge
tracks block it) with met3 rail straps, drawn by fixed choices checked against the rules, not routed. The
links are placed most constrained first (the link with the fewest legal Zs takes its cheapest first): in bit
order, `fa_tg20`'s cheapest Zs for links 0 and 1 in avens_s8 left link 2, whose only Zs are all met3, none,
and that stack could not be wired; now it is (DRC 0 in both decks, LVS match). Compared shape for shape with the
bit-order search, `fa_mirror28`'s and `fa_tgh21`'s stacks are unchanged; `fa_tg20` (s10, s12) and `fa_ptl8r`
take other Zs (checked the same way). The
stack schematics are drawn once on `schematics/stacks/adder.sym`, a placeholder bound at LVS to the
adder's own schematic (pins reordered to the cell's), so a new adder needs no new schematic.

What passes (`make stacks`): `rca4_fa_mirror28`, `csa4_fa_mirror28`, `csa4_fa_tgh21`, `rca4_fa_tgh25`,
`csa4_fa_tgh25`, `rca4_fa_tg20`, `csa4_fa_tg20`, in all three slices (sim/STA, avens_s8 tt / ss: `rca4_fa_tgh25`
0.98 / 1.03, `rca4_fa_tg20` 0.82 / 0.93, `csa4_fa_tg20` 1.10 / 1.08; `reports/stacks.md`). Since issue 24's
Liberty (every side state, ideal ramps on the transmission-gate inputs, what those pass to in their
capacitance) all three are within the 0.75-1.33 band (`gates.STA_RATIO`): before it, `rca4_fa_tgh25` was 1.20 / 1.13 and
`rca4_fa_tg20` 1.50 / 1.75 (STA below the simulation, the latter failing), `csa4_fa_tg20` 0.79 / 0.72 (STA
above it, failing at ss). Now `rca4_fa_tg20`'s STA is above the simulation, `csa4_fa_tg20`'s 7-9% below it
and `rca4_fa_tgh25`'s about 3% above (tt) and below (ss) it.
What fails (`FAILING`; `make stacks-failing` builds them in every slice, `make test` in avens_s8 only (the
other two would add CPU-minutes to CI; until they run they are rows of the not-met list), `reports/stacks.md` and
`reports/not_met.md` list each with its measured reasons, and `tests/test_stacks.py` keeps one there only
while it still fails). In avens_s8, where CI builds them, all of them are DRC-clean in both decks and match LVS
(`reports/stacks.md`; avens_s10 and avens_s12 are rows of the not-met list until `make stacks-failing` runs
there); what fails is timing (and, for `rca4_fa_ptl8r` at tt, its vectors):

- `rca4_fa_tgh21`: CIN is a transmission-gate input and COUT a transmission-gate mux output, so the ripple is
  four gates in series with no restoring stage (one RC network). It was 1.43 / 1.34x OpenSTA's sum of four
  arcs when CIN was characterized through an inv_2; now OpenSTA is above the chain, 0.78 / 0.65 (ss below the
  stacks' 0.75): pessimistic. `fa_tgh25` is `fa_tgh21` with its carry restored (two inverters from the TG mux
  node to COUT) and passes, though at four bits it is not faster (1.83 against 1.45 us at tt) and costs 3
  columns and 44% more energy per add.
- `rca4_fa_ptl8r`, `csa4_fa_ptl8r`: the Liberty has no timing for `fa_ptl8r` at tt or ss (dont_use: COUT
  cannot drive 5 fF within max_transition even from the fastest input edge, issue 24), so OpenSTA finds no
  CIN -> COUT path. `rca4_fa_ptl8r` also fails its vectors at tt: the 4-bit ripple needs more than its 40 us
  period (2 x the cell's 20 us).

Where the restoring buffers go: `fa_mirror28`, `fa_tgh21`, `fa_tg20` are full swing and have none;
`fa_tgh25` restores its carry inside the cell (two minimum inverters on COUT, every bit).
`fa_ptl8r` is `fa_ptl8` with `schmitt_buf_hl` on SUM and `schmitt_buf_lh` on COUT inside the cell, so the
carry is restored in every bit and the stack adds no buffer. What they cost (`reports/comparison.md`,
avens_s8, 0.5 V, the cell bench; the table is in `reports/stacks.md`): area 68.82 against 42.54 um^2
(+62%; the two buffers are 11.26 + 12.51 um^2), worst delay 17.96 against 5.26 us at tt and 104.0 against
29.8 us at ss (3.4-3.5x), energy 179.9 against 177.5 fJ per vector at tt and 338.1 against 335.7 at ss
(+1.4%, +0.7%: both are dominated by the pass network's static contention current). In the stack that is
an rca4 of 26.22 x 10.88 um (285 um^2 at avens_s8, 2.9x `rca4_fa_mirror28`) at 2.2 pJ per add at tt
(`rca4_fa_mirror28`: 9.5 fJ).

Run time per stack job (`python -m avens stack`, wall seconds): the `job s` column of `reports/stacks.md`, as the
last run that wrote it measured them (they move with the host's load; `fa_ptl8r`'s are the longest, its vectors
10x longer than the others' at the same steps per vector). `make stacks` is 23 jobs: the 7 passing stacks in
each of the 3 slices and the 2 kit `fa_1` chains (1.8 V and 0.5 V); `make stacks-failing` is 9 (the 3 failing
stacks x 3 slices), of which `make test` builds the 3 of avens_s8: the other 6 would not fit the CI budget
("Run time"). `make stacks STACK_SLICES=avens_s8` builds one slice.

## Corners, Vmin and the long-channel option

**Corners** (`avens/corners.py`, the one table of them). The proof (SPEC 4.3) is tt and ss at 25 C. Beside it,
every cell of avens_s8, avens_s10 and avens_s12 (not the goal libraries, which have tt and ss files only) is
simulated from its extraction at **ff 25 C, tt -40 C and tt 100 C**
(`python -m avens corners CELL SLICE`, `build/<slice>/<cell>/corners.json`) with SPEC 4.3's bounds at each
(reduced-swing cells: 20% raw and 5% through the extracted Schmitt buffer matched to each output's weak level,
`schmitt_buf_hl` or `schmitt_buf_lh` as the cell's `restore` in `avens/cells/__init__.py` names it; Schmitt cells: hysteresis), and
characterized into one Liberty per slice and corner, named as the kit names its views:
`libs/<slice>/lib/<slice>__ff_025C_0v50.lib`, `__tt_n40C_0v50.lib`, `__tt_100C_0v50.lib`. A corner takes the
vector periods and table transitions of its pace: ff and tt 100 C those of tt, tt -40 C ten times those of ss
(at 0.5 V the pfet_01v8 is deep in subthreshold at -40 C: inv_1's worst delay is 1.77 us there against 0.28 us
at ss). A cell that fails its proof or its simulation at a corner is `dont_use` in that corner's Liberty,
with the reason; a tie cell too (`tieh` at tt -40 C holds 0.443 V under its stated load). `reports/corners.md` has every cell x slice x corner verdict, what each Liberty holds, and
the Vmin table. `make corners` (after `make`) runs all of it.

What CI runs of it (`make test`, through `ci-views`, which holds `ci-corners`' targets): the extracted simulation of **every cell of `avens_s8`**
at the three corners, and the characterization at the three corners of **`avens_s8` inv_1, nand2_1, xor2, xor_3t
and schmitt_buf** (Makefile `CI_CELLS`; xor_3t is the reduced-swing case; `CI_SEQ`, the flip-flop and the latch, at tt and ss only). The tests check each verdict against its levels, that the
Liberty of each of those cells equals its group in the committed file, that OpenSTA reads every committed
Liberty of every corner and times a chain, and that the temperature reached the simulation (inv_1 leaks more
at 100 C and less at -40 C, and is slower at -40 C than at ss). The full set is `make corners`, run before a
commit that changes a cell, since it does not fit CI: see "Run time". CI regenerates no committed Liberty file whole: it
characterizes the groups of `CI_CELLS` (and `CI_SEQ` at tt and ss) in avens_s8's files, and its bench
re-measures every cell of every committed file, the extra corners and the goal libraries' included ("What CI
checks of the shipped views"). The files (every other cell of the
extra-corner files, every extra-corner file of avens_s10 and avens_s12, and the goal libraries' tt and ss
files, `make goals`) were last regenerated whole from this characterizer on 2026-12-18 with every other committed Liberty, on the
extraction with its parasitics' nodes in name order (issue 41: a CI run under another folder had found
dlxtp_1's power off in the fourth digit; before issue 40 they were an older characterization's, with
five-point axes and `non_unate` XOR, mux and SUM arcs). CI checks their shape and their numbers at the
bench's points on every run, not every number: their whole-file regeneration is a row of the not-met list
until CI makes it.

The characterizer's self check (see "Timing views") decides the rest. In the committed files it makes one
cell `dont_use`, the tri-state inverter, whose enable arc its fresh tables miss between grid points, in these
five files, each with the arc and its numbers in the cell's Liberty comment (`tests/test_readme.py` compares
this table with the comments of every committed Liberty file, of every library and corner):

| Liberty file | cell | arc | simulated | interpolated | miss |
|---|---|---|---|---|---|
| `avens_s8__ff_025C_0v50.lib` | tinv | EN->Z cell_rise | 2.42 ns | 4.015 ns | 65.9% |
| `avens_s8__tt_100C_0v50.lib` | tinv | EN->Z cell_rise | 6.123 ns | 5.389 ns | 12.0% |
| `avens_s10__tt_100C_0v50.lib` | tinv | EN->Z cell_rise | 8.72 ns | 5.817 ns | 33.3% |
| `avens_s12__ff_025C_0v50.lib` | tinv | EN->Z cell_rise | 9.226 ns | 4.751 ns | 48.5% |
| `avens_s12__tt_100C_0v50.lib` | tinv | EN->Z cell_rise | 10.6 ns | 6.384 ns | 39.8% |

No other cell of a committed file is `dont_use` by it. inv_1/2/4/8, nand2_1/2 and oai21_1 have timing in every
tt 100 C file: until issue 40 the avens_s10 and avens_s12 files at ff, tt -40 C and tt 100 C were those of an
older characterization, with five-point transition axes of 4x steps, on which those seven cells missed by 12.5-31%
(oai21_1 the least, inv_8 the most) at tt 100 C and were `dont_use` there; on the regenerated files' nine-point axes (2x steps) they pass.

**Vmin** (`make vmin`, `avens/vmin.py`): per logic cell of `avens_s8` and for the kit's `fa_1`, `xor2_1` and
`maj3_1` (their own layout, extracted the same way), the lowest VDD in 10 mV steps at which every vector of
the extracted simulation meets its level bound, at tt and ss 25 C. The period follows the supply (C V / I of
the slower device, from `tb/ion.spice`), so the verdict is about levels, not about a clock that stays fixed
while the cell slows down. `make vmin` writes the measured rows to `reports/vmin.json` (its own file) and
`reports/corners.md` shows them as its last table, so `make corners` keeps it.

**Long-channel option** (`make longchannel`, `avens/longchannel.py`; SPEC 8). Devices are picked from the arcs:
each gate slot of the recipe (a common n/p gate line counts as one) is drawn alone at the longest
model-supported length the column grid allows (0.25, else 0.18 um), extracted and simulated at tt. A slot is
off-critical when the cell's worst delay over all of its arcs grows by at most 2% (its devices sit only on
arcs with slack); together the chosen slots may cost at most 5%, else the costliest goes back. The cell is
redrawn through the generator and retargeted by the compactor at the same width; where licon.11 leaves no room
beside a contact on the 0.46 um grid the generator refuses the length and the slot stays 0.15 um (reported).
The chosen cell gets the full proof in every slice (DRC both decks, LVS against the schematic with the same
devices at the new L, extracted simulation at tt and ss), in `build/<slice>/<cell>/lc/`. `reports/leakage.md`:
per cell and slice, leakage (mean, worst state) and worst delay before and after, at tt and ss, 25 C and
100 C, and the devices changed. `tests/test_longchannel.py` proves one lengthened cell in `avens_s10`
and shows LVS fails it against the schematic without the new L.

## Where things are

| path | what |
|---|---|
| `avens/tech/` | sky130 GDS layers (`layers.py`, cross-checked against the kit's Magic tech file by a test), design rules as data keyed by the kit's rule names (`rules.py`), and the laygo2 placement/routing grids (`grids.py`) |
| `avens/slices.py` | the slices as data: height, rails, n-well, implant and LVTN edges, device rows, gate-pad band, li1 pin tracks |
| `avens/templates/` | laygo2 templates: nfet/pfet (W, L, fingers), poly and li1-met1 contacts, well/substrate taps |
| `avens/layout.py` | the cell canvas: a laygo2 Design plus the moves a recipe needs (place, tie to a rail, pad a gate, strap, pin), and what the slice owns (rails, wells, implants, LVTN, NPC, outline) |
| `avens/cells/` | one recipe per cell. One module serves the drives or variants of one function, e.g. `inv.py` for inv_1/2/4/8. `cells/__init__.py` lists the cells, their pin roles, vector periods and extra checks |
| `avens/rows.py` | generator v2: interleaved slot rows, pad search, pin access, grid router |
| `avens/compact.py` | the retargeting compactor, and the sizing decisions of the goal libraries (`decide`, `strong_scale`, `stacked`) |
| `avens/sizes.py`, `schematics/sizes.json` | the sizes each goal library states for LVS, and the sized reference netlists |
| `avens/retarget.py` | `reports/retarget.md`: stretch / narrow / strong per cell and height |
| `avens/mutate.py`, `avens/damaged.py` | the damaged copies (SPEC 5) and the suite that runs them |
| `avens/compare.py` | the comparison bench beside the kit's cells, and the Liberty reader for its sanity test |
| `avens/report.py` | `reports/status.md`, `reports/swing.md` and `reports/corners.md` from the build results (the Vmin table of corners.md from `reports/vmin.json`, which `make vmin` writes) |
| `avens/requirements.py`, `avens/notmet.py` | what the spec and the issues ask for (goals as data), and the not-met list measured against it (`reports/not_met.md`) |
| `avens/gates.py` | every pass/fail limit of the flow with the function that applies it, and the tests that try it at its limit (`reports/gates.md`) |
| `avens/release.py` | `make release`: the versioned tarball of the views, refused while the not-met list holds a row |
| `avens/sizing.py`, `avens/vdd.py` | the sizing bench (`make sizing`) and the VDD search of the reduced-swing cells (`make vdd`) |
| `avens/export/gds.py` | GDS from the laygo2 objects, through gdstk |
| `avens/export/lef.py`, `lef/` | LEF per slice library, generated from the layout by `make` and committed. Each slice has its own SITE. A pin is its whole net as a router may reach it: every li1, mcon and met1 shape connected to its label (li1 and met1 by touching, through mcon, and li1 to li1 through a gate's poly). The rails are met1; VPB/VNB are on nwell/pwell (the tap included); OBS holds only the other nets. `tinv` Z is `OUTPUT TRISTATE`. A check holds every LEF pin, both ways, and the OBS to the layout |
| `avens/verify/openroad.py` | OpenROAD pin access on the committed LEF: `python -m avens pinaccess avens_s8 avens_s10 avens_s12 avens_s12n avens_s12s avens_s10s` (make and make test run every library) writes `reports/pinaccess.md` (per library: cells, pins, pins without access, pins with fewer than two access points) and exits non-zero if any; `tests/test_pinaccess.py` checks that every pin of every cell of every library is counted in N and FS and that a cell with a pin short of two is FAIL in `reports/status.md` with the pin named (the two-point limit itself: `tests/test_gates_tools.py`) |
| `avens/assemble.py` | the assemblies a cell is proven in: between two taps, the abutment array, and the seeded random rows (SPEC 4.1; `python -m avens abut SLICE [--seed N]`, `reports/abutment.md`) |
| `avens/characterize.py` | NLDM characterization of a cell at a corner from its extraction, and its self check off the table grid |
| `tb/libbench.py`, `tb/libbench_seq.py`, `tb/libbench/`, `avens/libcheck.py` | the independent Liberty bench (shares no code with the characterizer) and its runs over the library, `reports/libcheck.md` |
| `avens/export/liberty.py`, `avens/export/verilog.py`, `libs/` | Liberty (written with liberty-parser) and Verilog per slice library, committed under `libs/<slice>/{lib,verilog}` |
| `avens/viewcheck.py` | the view checks: every shipped LEF, Liberty and Verilog file against this build (`python -m avens check-views`; "What CI checks of the shipped views"), run on damaged copies by `tests/test_view_damage.py` |
| `avens/verify/` | thin wrappers around Magic, KLayout, netgen, xschem, ngspice, Icarus, Yosys, OpenSTA and OpenROAD. Each parses its tool's own report |
| `avens/block.py`, `flow/block.tcl`, `tests/cases/block.v` | the routed block of each slice: synthesis, OpenROAD place and route, sign-off, `reports/blocks.md` (`make blocks`) |
| `avens/checks.py` | the checks of SPEC 4 built on those wrappers. Vector simulation against the Verilog model: the tri-state hold, the adder COUT = AB + (A^B)CIN check, and the Schmitt hysteresis ramp. Also the tie DC test and the tap body check, and the sequential cells' clock limit (`clock_limit`) |
| `avens/sequential.py` | characterization of the flip-flop and latch: clock-to-Q and D-to-Q tables, setup and hold by bisection |
| `avens/stack.py`, `schematics/stacks/`, `models/stacks/` | the 4-bit stacks: generator, verification, kit chain, `reports/stacks.md` (`build/stacks/<slice>/<stack>/result.json`) |
| `avens/flow.py` | one cell in one slice, end to end, giving `build/<slice>/<cell>/result.json`; the extra corners (`corners.json`) |
| `avens/corners.py` | the corners: model section, temperature, pace (periods and table transitions) |
| `avens/vmin.py` | Vmin per cell beside the kit's cells |
| `avens/longchannel.py` | the long-channel option: picking, redrawing, proving and reporting |
| `schematics/` | hand-drawn xschem schematics, one per cell (they are independent of the layout code) |
| `models/` | Verilog models, one per cell |
| `tb/` | SPICE bench templates (`.control`, `.meas`) |
| `tests/` | pytest. `tests/cases/` holds inputs the project wrote itself. `tests/noskip.py` (loaded by `conftest.py`) fails a session in which any test is skipped or xfailed (`tests/test_noskip.py` feeds it the reports pytest makes of one) |

## What the main job decides, and what the tests decide

`make` exits non-zero when any cell fails any check, and `reports/status.md` gives the measured reason.
The reduced-swing cells (`xor_3t`, `gdi_f1`, `gdi_f2` and the pass-transistor/GDI adders; `"swing":
"reduced"` in `avens/cells/__init__.py`) are measured against the 20%
bound of SPEC 4.3 and reported as they are. At 0.5 V some of them fail it. Each output is also run
through the Schmitt buffer matched to its weak level (`FUNCTION[cell]["restore"]`): `schmitt_buf_lh`
(low thresholds, no n feedback: for a weak high such as gdi_f2's Y or a pass-transistor carry) or
`schmitt_buf_hl` (high thresholds, a weak p feedback: for a weak low such as gdi_f1's Y or a 3T XOR's).
`fa_ptl8r` is `fa_ptl8` with both buffers inside, a full-swing cell. Levels, thresholds, the
mechanism of each failure and the VDD at which it would pass are in `reports/swing.md`. `make test`
(CI) runs the same proofs of avens_s8, avens_s10 and avens_s12, and of the goal libraries (not `make`'s full
characterization, LEF and views: it checks the committed ones, "What CI checks of the shipped views"). It then tests that every cell is clean in DRC, LVS and originality, that
every full-swing cell passes its simulation, that each reduced-swing verdict matches its measured
levels, that gdi_f1 and gdi_f2 are restored by their variants and that gdi_f2 is not restored by the
other one, `schmitt_buf_hl`, at avens_s8 tt (`tests/test_swing.py`; gdi_f1 through `schmitt_buf_lh`, the other way round, is
restored as well: measured at avens_s8 tt, 2026-12-19, and not a test), and that every damaged copy is caught.

Pin access is part of a cell's verdict: `python -m avens pinaccess` (run by `make` after the LEF, and by
`make test` on the committed LEF) places each cell alone in OpenROAD, N and FS, and a pin it reaches at fewer than two points fails
the cell in `reports/status.md`, named. Today no cell does. `dfxtp_1` in `avens_s8` did: pin D had no
access point (the master's output mq ran back over D's column on met1, the track above D, and left no
room for OpenROAD's via1 pad). Both latch cores of the flip-flop are now mirrored, so mq stays between
the two cores and D's gate sits one column from the right edge (same 18 columns, same circuit; D has 3
points N and FS; `reports/sequential.md`). That recipe first routes at pad placement 270 of the
generator's depth-first search (about 10 min); the recipe names the index (`hint` of `rows.make`), so a
clean build tries it first (1.3 s) and searches from the start only if it stops routing. The generator's own access check still does not model the
via1 pad (`reports/dfxtp_pin_access.patch`, unapplied); OpenROAD's run is what decides. A block whose
flow stops fails every test of what comes after, naming the cell that stopped it if a cell did.

**Gates at their limits** (SPEC 10, issue 26). Every pass/fail threshold of the flow (a level band, the
hysteresis minimum, the off-grid spot bound, the stacks' sim/STA ratio, the area goal, the access points,
the DRC count, netgen's width tolerance, the latch-up distance, the block's slacks and latch borrow, the
bench's tolerance per Liberty entry, the issue goals) is one `Gate` of `avens/gates.py`: its limit, the
side(s) on which a value fails, its kind and spec reference, and the function the flow calls (`level_ok`,
`sim_sta_ok`, ...). Nothing else judges with the number: the flow and the tests import it. The characterizer's measurement definitions (such as the capture bands `sequential.HOLD_BAND` and `RAIL`) judge nothing and stay with it, and some report texts state a limit in words, typed ("within 5% of the rails" in `avens/stack.py`, `avens/compare.py`, `avens/vmin.py` and `avens/report.py`; the not-met list's and `reports/swing.md`'s level bounds are formatted from `avens/gates.py`). `tests/test_gates.py`
tries every judged gate 1 mV (a level), 0.1% (a ratio) or one (a count) inside its limit, which must pass,
and as far past it, which must fail, on each side; `tests/test_gates_tools.py` runs the tool on a case at
each side of a gate a tool applies: two li1 shapes at li.3 and 5 nm under it in both DRC decks (clean; the
closer pair fails, every error li.3), a pfet 0.9% and 1.1% off its schematic width in netgen (match; property error: the
kit's 1% of the two widths' mean), inv_1's diffusion 15.000 and 15.005 um from the tap's contact (Magic
clean; the farther fails on the latch-up rules only), a pin with two and with one access point in OpenROAD, and ngspice's
clock-limit condition 1 mV either side. `tests/test_libbench.py` catches a Liberty whose delay and
transition tables are 11% slow or 11% fast and passes one 9% off either way (inv_1's four tables in a copy of
the avens_s8 tt file, judged at the points where the committed tables meet the bench within 0.5%), and a max_capacitance below the
tables' smallest load. `reports/gates.md` (`python -m avens gates`) lists every gate, its limit and the
tests at each side; a test checks that each one it names is collected. A tool past its time guard (a hung
tool, never a pass mark) stops with one line naming the tool and its log.

**Min for max** (issue 44). Every `min()` and `max()` call of the flow (`avens/`) and of the independent bench
(`tb/`) is classified in `avens/minmax.py`: a figure (a value written to a view or a report, or judged by a
gate: a Liberty table point as the worst of its side states, a three-state disable delay, max_capacitance and
max_transition, a pin's capacitance, a bisection's resolution and pulse width, the worst level, the slowest
arc, the self check's worst spot, the bench's worst state, its scales and its limit checks, the datasheets'
and reports' worst figures) names the check in `tests/test_minmax.py` that feeds it unequal values in both
orders; any other (layout geometry, a simulation window, step or ramp, a worker count, a choice of table
points) says why it is no figure. `tests/test_minmax.py` finds every call by parsing the source and fails on
one not classified; it runs each check on the code as it is, then once per figure with that call swapped in
the loaded module (min made max, max made min), where the check must fail (77 swaps on 2026-12-20, every one caught). The
handed-over damage (`tests/fixtures/c-minmax/minmax.patch`, the characterizer's worst state made the best)
is applied with `patch` (Debian's, on a fresh machine) to a scratch copy of the project, where the characterizer's check fails, and only
it. A figure without a check would be a row of the not-met list (`OPEN` in `avens/minmax.py`); none is
today. The worst slack is OpenSTA's (`sta::worst_slack_cmd max` for setup, `min` for hold, in
`avens/verify/sta.py`): a test times `tests/cases/regchain.v` at two periods 1 us apart and finds every setup
slack 1 us larger and the hold slack unchanged (with the two read the other way round it fails). Not
covered: a least or greatest value computed another way than `min()`/`max()` (a sort, a comparison written
out, numpy's `maximum` in the compactor's longest-path search).

**Garbled reports** (issue 44). Each gate's input reports go through a named reader (`reads` in
`avens/gates.py`; the last column of `reports/gates.md`), which the flow calls and `tests/test_garbled.py`
feeds a real report cut down (`tests/cases/garbled/`; a log kept as `.txt`, since `.gitignore` hides `*.log`), the same report missing, and garbled in each way that
matters to it: Magic's DRC log and extracted netlist (`verify.magic.read_drc`, `read_netlist`), netgen's report
(`verify.netgen.read_report`), KLayout's lyrdb (`verify.klayout.read_lyrdb`, parsed with the standard library's
XML parser: a report cut after `<items>` had read as 0 errors), ngspice's log, its echoed `AVENS_...` lines and
its waveform (`verify.ngspice.read_log`, `read_echo`, `read_wave`), OpenROAD's pin-access and place-and-route
logs (`verify.openroad.read_access`, `read_route`), OpenSTA's block and stack logs (`verify.sta.read_log`,
`read_path`), the Liberty readers (`export.liberty.cell_groups`, `cell_group_of`, `dont_use`, `shape_faults`),
the LEF macros and sizes (`export.lef.parse_macros`; the kit twin's in `compare.kit_area`), the independent
bench's JSON (`libcheck.read_result`), `reports/ci_time.json` (`notmet.read_ci_time`) and the not-met list
the view checks compare the bench with (`notmet.read_rows`). Each raises one
AvensError line naming the tool and the file when its report is missing, cut short, lacks its key line or holds
a value it cannot read; it never returns a count, a verdict or a slack then. The good reports read to the values
the flow used, and the readers gave the same values as the old code on every report of a full build (measured
2026-12-20). What counts as complete: the Magic DRC and OpenSTA scripts print a last line (`AVENS_DRC_END`,
`AVENS_STA_DONE`), so a log cut after a count of 0 no longer passes; an ngspice log shows ngspice's own end
(its statistics, a `quit`'s "done", or its note after a .control run), and every `.meas` of the netlist and
every `meas` of the .control section outside a loop or condition prints a finite `name = value` (one inside a
loop may never run: a bisection's measurement of an instance already resolved); an echoed line holds finite
numbers only, and each caller counts its lines; a waveform has its header, only full rows of numbers, a final
newline and, where the caller gives the run's stop time (every flow caller does), a last row at it (within
wrdata's 9 digits); a LEF ends with `END LIBRARY`, each MACRO with its END and a readable SIZE, and every cell
with a kit twin is in it; a slice without a pin-access result is a row of the not-met list. Not checked: a
report that is complete but from another run (a stale file); a netgen report cut after its final verdict (it
has no end marker; a property report that lost "Property errors were found." still fails through its
subcircuit's "with property errors" line); Icarus, Yosys and xschem output beyond what their wrappers already
refuse (no netlist, fewer vectors printed than given).

Two benches are not run by CI: `make sizing` (schematic-level searches that chose the sizes of the
reduced-swing cells and the Schmitt variants, `reports/sizing.md`) and `make vdd` (the lowest VDD,
in 10 mV steps, at which each reduced-swing cell passes raw and restored, `reports/vdd.json`, which
`reports/swing.md` reads).

## Build output

Everything is rebuilt into `build/<library>/<cell>/`, which is not tracked:

- `<library>__<cell>.gds`, plus `_tapped.gds` and `_array.gds` for the DRC assemblies
- `drc/`: the Magic logs and the KLayout `.lyrdb`
- `lvs/`: the Magic LVS netlist, the xschem netlist and the netgen report
- `pex/`: the R+C extraction
- `sim/<corner>/`: the decks, logs and waveforms
- `result.json`: the figures that go into `reports/status.md`
- `bench/<corner>.json`: the independent bench's result on the committed Liberty (with the key of the text
  it measured), `char/<corner>.json`: the characterization

and `build/lef/<library>.lef`, the LEF the layout gives, which the committed one must equal (`make test`).

The routed blocks go to `build/blocks/<library>/`: `synth/` (Yosys netlist, JSON), `pnr/` (OpenROAD
log, the tt SDC CTS reads, DEF, routed Verilog, one OpenRCX SPEF per RC corner), `blk.gds` (merged), `drc/`, `lvs/` (reference SPICE, extraction,
netgen report), `sta/` (per corner: SDC, script, log), `rtl/` (Icarus), `pex/`, `sim/<corner>/`, and `result.json` (reports/blocks.md).

## Conventions

- All lengths in the code are integer nm. Cell origin is the lower-left corner. The outline is `prBoundary` (235/4).
- Rails are met1, 0.48 um wide, centred on the edges: VGND at the bottom, VPWR at the top. A li1 rail
  runs under each, with an mcon on every column.
- Pins are li1 (67/20) with pin shapes (67/16) and labels (67/5). Each one sits on a met1 routing-grid point
  (x = 0.23 + 0.46 k, y on a slice pin track). VPB is a pin label on n-well (64/16) and VNB one on
  pwell (122/16), as Magic reads them.
- Devices: `sky130_fd_pr__nfet_01v8_lvt` under LVTN, and `sky130_fd_pr__pfet_01v8`. There is no `areaid.sc`.
- Cells contain no taps. The `tap` cell of each slice ties the n-well to VPWR and the substrate to VGND.
- Cells wider than 14 um (`assemble.LU_ABUT`, the kit's 15 um latch-up distance less 1 um) meet their
  mirror through a tap in the abutment array, and have a tap on each side in the random rows. Today these are
  `fa_ptl8` (15.64 um) and `fa_ptl8r` (25.30 um), in every library (`tests/test_readme.py` compares this list
  with every committed LEF). Without the tap, the diffusion next to the abutment would sit beyond the kit's
  15 um latch-up distance from both taps. A placer must do the same.
- **Abutment: implants, LVTN and n-well are the same at every cell edge and rail.** Every cell (logic,
  fill and tap) draws nsdm and LVTN from its VGND edge and psdm to its VPWR edge, full width, so across a
  shared rail and beside any neighbour like layers meet along an edge, never only at a corner (the
  KLayout deck flags a corner-only touch as nsdm/psdm/lvtn width and spacing; Magic does not see it). Logic
  cells and fills carry nsdm up to the slice's `implant_y`, psdm above it and LVTN up to `lvtn_y1`. The
  tap keeps the same bands at its rails: nsdm for nsd.1 (0.38 um) above VGND and psdm for psd.1 below VPWR,
  and LVTN as the others. Its own reversed implants are islands between them: psdm round the p-tap up to
  nsd.2 above `implant_y` (so a neighbour's nsdm corner stays 0.38 um from the n-tap's nsdm), nsdm round
  the n-tap above that. N-well is `nwell_y0` to the VPWR edge in every cell (the tap's reaches difftap.10
  past its sides). All of this is slice data drawn in `Cell._finish`, so it follows the slice on
  retargeting and no recipe draws it. Nothing is drawn beyond a cell's outline, so a row must be filled
  (fills at any column; no empty sites), as a placer's filler step does: an empty gap can leave two cells'
  implants touching at a corner, and a test shows the deck catches that. `python -m avens abut SLICE`
  checks seeded random rows of every cell in both decks (`reports/abutment.md`, `tests/test_abut.py`).
- **Row ends need an end cell.** A logic cell's n-well stops at its outline and its pfet diffusion
  sits 0.135 um inside it, so at an open row end Magic flags diff/tap.8 (n-well enclosure 0.18 um).
  Every row must begin and end with a `tap` or a fill, as a placer's end caps do (OpenROAD:
  `tapcell -endcap_master <slice>__fill_1` or the tap); the random rows do so.
- Tap and fill cells have no devices, and netgen refuses to compare empty circuits. For them, "LVS"
  compares the pin lists and checks that neither side has a device.

## Run time

**Retarget speed** (a benchmark, not a test: `make retarget` writes the seconds into `reports/retarget.md`;
`tests/test_retarget.py` bounds the work by count, at most one placement routed and 16 y-graph solves per
cell, on five cell x goal-library pairs: fa_gdi12, fa_mirror28 in avens_s12s, fa_gdi12, inv_8 in avens_s12n,
fa_tg20 in avens_s10s). Seconds per cell, the compactor's decision and layout from a cached source, this machine
(the report regenerated 2026-12-19 on 6 cores, two more busy; on 2026-12-16 the slowest were fa_ptl8r at 0.43 and
0.40 s and the uncached folds 6.3 and 4.0 s):

| library | goal | slowest cell | seconds |
|---|---|---|---|
| `avens_s10`, `avens_s10s` | stretch, strong | fa_ptl8r (strong) | 0.14 |
| `avens_s12`, `avens_s12s` | stretch, strong | fa_tg20 (strong) | 0.14 |
| `avens_s12n` | narrow, pad choice cached | any fold | 0.01 |
| `avens_s12n` | narrow, no cache (pad search and routing) | fa_gdi12, fa_ptl10 | 2.4, 1.3 |

Measured on this machine (8 cores, shared with other work), 2026-12-16:

- **Main job** (`make -j7 results chars`: 42 cells x 3 slices proven (43 since `fa_tgh25`), then characterized at tt and ss):
  27.4 min wall, 152 min of CPU. On 2 cores that is about 80 min: the characterization is most of it
  (`fa_ptl8r` alone about 650 s per slice and corner, `fa_mirror28` 140 s), hence CI's independent bench
  instead. `make corners` (every cell of every slice at ff, tt -40 C and tt 100 C) is of the same order again.
- **CI** (`.ci/run`: `make test`, clean clone, empty HOME), 2026-12-17, on 2 cores (`taskset -c 0,1`) with
  the rest of the machine idle, commit e260e07: **52.4 min wall, rc 0, 608 passed, 0 skipped, 0 xfailed**;
  the log ends with the not-met list (372 rows), which equals the committed one. Phases: venv 0.5 min;
  129 cell-slice proofs 11.4 min; OpenROAD pin access 8.8 min (228 single-cell runs); spot checks of every
  arc 6.7 min; avens_s8 at the extra corners and CI_CELLS' characterization 3.1 min; the three blocks, the
  15 passing stacks, the kit chains and the 5 failing stacks of avens_s8 13.5 min; pytest 8.1 min. Building
  the failing stacks of avens_s10 and avens_s12 too would add about 7 min (14 CPU-minutes), which is why
  `make test` builds them in avens_s8 only (an earlier run that built them in all three slices, with other
  work on the remaining cores, took 69 min; measure on an idle machine). The same command on aa1f275 (a test
  and review mends later) took **63.4 min** on the same 2 cores, rc 0, 613 passed: the host was slower that
  hour (blocks and stacks 20.9 min instead of 13.5, pytest 11.3 instead of 8.1), which is over the hour. So
  pytest now runs on every core (pytest-xdist, `-n auto --dist loadfile`, each test file whole on one worker):
  on that run's build, on the same 2 cores with an empty HOME, 8.1 min instead of 11.3, 613 passed.
- **CI with the independent Liberty bench** (issue 23; it replaces the spot checks), commit 53a3888, the same
  2 cores with the rest of the machine idle, 2026-12-17 05:44-07:13: **89.1 min wall**, 631 passed and the two
  tests that compare the committed `reports/not_met.md` and `reports/libcheck.md` with the build's failed (the
  reports were then committed from that run). Phases (from the build's file times): proofs 21.7 min, pin
  access 10.8, **the bench of every cell of every slice at tt and ss 11.6 min** (six processes, one per library
  and corner: 131-278 s each on one core), extra corners and CI_CELLS 4.0, blocks 14.0, stacks 13.7, pytest
  12.7. The host ran slow that morning: the same proofs took 11.4 min the day before, and a clean-clone run
  on all 8 cores an hour earlier gave each cell twice its committed proof time. Against the day before, the
  bench costs 4.9 min more than the spot checks it replaces; most of the rest of the 89 min is the slow
  host. Over SPEC 9's hour on this host today. Next cuts: pin access (its pool starts one OpenROAD per
  machine core, 8 on 2 cores), one KLayout run per slice.
- **CI with issue 24's characterization** (commit 7acfb6c, 2026-12-17 11:40-13:16, clean clone, empty HOME,
  `taskset -c 0,1`), the machine's other six cores busy the whole time with a full `make test` and then a
  second clean-clone run: **95.6 min**, over SPEC 9's hour (a row of the not-met list, from
  `reports/ci_time.json`). That commit's own five test failures (reports, two stacks, a latch's leakage) were
  mended by the next; the clean-clone run of 1e8d8fa on the other six cores took 38.7 min and failed only the
  committed not-met list, which was then committed from it. The pin access pool now starts one OpenROAD per
  core the run may use (`sched_getaffinity`), not per machine core.
- **CI with issue 25's characterization** (commit 8ecce0b, 2026-12-17 16:58-18:05, clean clone, empty HOME,
  `taskset -c 0,1`), the other six cores busy with two clean-clone runs of their own: **67.3 min**, still
  over SPEC 9's hour (the not-met row, from `reports/ci_time.json`); its only failures were the two
  committed reports, then committed. On six cores (`taskset -c 2-7`) the same run takes 27-28 min
  (f6efb81: rc 0, 693 passed). The sequential cells' new characterization (clock and D pin power, pulse
  widths, bisection to 2% or 1 ns on the full R+C netlist) is the heaviest part CI adds: dfxtp_1 about
  7.5 min at tt and 10 at ss.
- **CI with issue 26's gates and constraints** (commit 11e9216, 2026-12-17 20:59-22:10, clean clone, empty
  HOME, `taskset -c 0,1`), the other six cores busy with two clean-clone runs (32 min each on `taskset -c
  2-7`) and a one-core profiling run: **71.4 min**, over SPEC 9's hour (the not-met row). What the issue adds
  is small: the tool gates (20 s), four damaged-Liberty bench runs, OpenRCX twice per block; the rest of the
  4 minutes over 8ecce0b's run is a busier machine. Its five failures (test_constraints read SPEC from outside
  the repository; the committed reports) were mended before the next run; on six cores the mended commit
  passes, rc 0, 774 passed, 32 min.
- **The same on an idle machine** (commit d1089a4, 2026-12-17 22:36-23:24, clean clone, empty HOME, `taskset -c
  0,1`, the other six cores idle): **48.2 min, rc 0, 774 passed**, the log ending with the not-met list. Within
  SPEC 9's hour (the row is gone), over issue 27's 45 minutes. The runs above were measured with the other
  cores busy, which costs 20-25 min on 2 cores.
- **CI with issue 40** (commit eea4efe, 2026-12-18 07:15, clean clone, empty HOME, `taskset -c 0,1`, the other
  six cores idle): still running at **79.4 min**, in its stacks phase with pytest to come, when the session
  stopped: over SPEC 9's hour (the not-met row, `reports/ci_time.json`, a lower bound). What issue 40 adds to CI
  is seconds (a shape check of 21 Liberty files, 0.3-0.9 s each, and its case). The host ran slow that day:
  the proofs took 27 min on 2 cores (11.4 the day before), and the same command on six cores (1766bad, rc 2 on
  the committed not-met list alone, then committed) 50 min against 27-32.
- **CI with issue 41** (commit 2db3e50, 2026-12-18 09:57-12:11, clean clone, empty HOME, `taskset -c 0,1`;
  the other six cores ran a clean-clone run of the same commit, 53.6 min on `taskset -c 2-7`, rc 0, for the
  first 53.6 min and were idle after): **133.8 min, rc 0, 819 passed**, over SPEC 9's hour and over CI's
  120-minute cut on 2 cores (the not-met row, `reports/ci_time.json`). Issue 41 adds seconds (one comparison
  function and its cases); the host ran slow again (proofs 24 min on 2 cores, 11.4 on 2026-12-17; pytest 18.8
  min; the sequential characterizations, dfxtp_1 10.3 min at tt, are the longest single jobs).
- **CI with issue 41's fixed node order** (commit b8edf4e, 2026-12-18 18:27-20:28, clean clone, empty HOME,
  `taskset -c 0,1`, the other six cores idle): **120.4 min, rc 0, 821 passed**, over SPEC 9's hour and at CI's
  120-minute cut on 2 cores (the not-met row, `reports/ci_time.json`). Phases (from the build's file times):
  proofs 25.8 min (11.4 on 2026-12-17, the host slow all day), pin access 13, the bench and the
  characterizations to minute 69 (dfxtp_1 and dlxtp_1 the longest jobs), blocks and stacks to minute 100,
  pytest 19.4. The same commit's CI on the check machine took 44 min.
- **CI with issue 43** (commit c93b8dd, 2026-12-18 23:25-00:14, clean clone, empty HOME, `taskset -c 0,1`;
  the other six cores ran a clean-clone run of the same commit, 18.4 min on `taskset -c 2-7`, rc 0, 838
  passed, for the first 18 min and were idle after): **49.2 min, rc 0, 838 passed**, within SPEC 9's hour
  (its not-met row went, until the next measurement; `reports/ci_time.json`), over issue 27's 45 minutes. Proofs 9.7 min (25.8 on b8edf4e, 11.4 on 2026-12-17),
  pytest 8.6. Issue 43 adds seconds (one Icarus run per library and its damaged copies). The same command
  has taken 48 to 134 min on this machine as the host's speed changed from day to day: the hour holds on a
  fast day, not on a slow one (2026-12-18 daytime, when the proofs alone took 24-27 min).
- **CI with issue 45's README checks** (commit 0a8e91e, 2026-12-20 08:27-10:44, clean clone, empty HOME,
  `taskset -c 0,1`, the other six cores idle): **136.8 min, rc 0, 863 passed**, over SPEC 9's hour and over
  CI's 120-minute cut on 2 cores (the not-met rows, `reports/ci_time.json`). The host was slow: proofs 27.6 min
  (9.7 on c93b8dd), the characterizations to minute 76 (dfxtp_1 at ss 15.5 min alone), blocks and stacks to
  minute 113, pytest 23.2 (8.6 on c93b8dd; issue 45 adds tests/test_readme.py, about 1 min). A clean-clone run
  of 18c8418 on `taskset -c 2-7` the same morning took 60 min.
- **CI with issue 42** (commit ad67ced, 2026-12-20 18:38-21:13, clean clone, empty HOME, `taskset -c 0,1`; a
  6-core clean-clone run of the same commit on cores 2-7 beside it for its first 71 min, rc 0, 1101 passed):
  **154.3 min, rc 0, 1101 passed**, over SPEC 9's hour and CI's 120-minute cut on 2 cores (the not-met rows,
  `reports/ci_time.json`). Proofs of 258 cells (six libraries) to minute 48, pin access of six libraries to
  minute 65, the bench of 21 files and the CI characterizations to minute 115, blocks to 128, stacks to 139,
  pytest 15.0 min. The 6-core run took 71.3 min.
- What issue 42 adds to CI (measured here on 8 cores, 2026-12-20): the goal libraries' proofs (129
  cells, 5.9 min wall, about 40 CPU-min), the bench of the 15 files CI had not benched (about 4 CPU-min a
  file, 60 in all; the 21 files took 11 min wall), the goal libraries' pin access (about 26 CPU-min:
  OpenROAD runs each cell alone in each orientation) and the damaged copies' view checks (4.3 min on one
  pytest worker); the LEF regeneration moved from pytest into make (build/lef/, 4.6 CPU-min).
- Not in CI: the goal libraries' characterization (`make goals`; 6 min of characterization each on 2
  cores), `make corners` beyond the CI subset, `make vmin` (two threads,
  `vmin.run`'s default; 3.2 min when run on 5), `make stacks-failing` in avens_s10 and avens_s12,
  `make longchannel`, `make sizing`, `make vdd`, `make compare`, `make datasheets`.

What the logic check costs: since the vectors make every single-input transition from every state
(n*2^n edges, 24 for a 3-input cell instead of the Gray cycle's 8), its maximum time step is a 200th of
the vector period (a 400th before): delays move by less than 0.1% and energies by 1% against the finer
step, and a 3-input run takes 2.7 s instead of 5.1 s.

Pitfalls found here and handled in the code:
- Loading the kit's combined model library took 6 of the 8 s of a typical ngspice run, and the flow
  makes several hundred runs. `avens/verify/ngspice.py` points every `.lib .../combined/sky130.lib.spice
  <corner>` at `build/models/sky130_<corner>.lib`, the same corner section with only the MOSFET
  includes (absolute paths into the kit, nothing copied); a test shows both give the same numbers.
- ngspice starts one OpenMP thread per core. Under `make -j` two simulations on two cores each ran
  13x slower, so every run sets `num_threads=1` in its `.spiceinit`.
- KLayout's start-up dominates its DRC of a small cell. Both assemblies of a cell go through one
  run, and they are re-run apart only when there is an error to attribute.
- netgen refuses circuits with no devices (tap, fill). For those, LVS compares the pin lists.
