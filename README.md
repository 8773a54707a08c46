# Avens

A datapath cell library for SkyWater SKY130 (`$PDK_ROOT/sky130A`) at 0.5 V, laid out in bit slices
rather than standard-cell rows. Each cell is drawn once, as laygo2 templates placed on laygo2 grids in
the 2.72 um source slice `avens_s8`. The requirements are in `../shared/SPEC.md`.

## Set-up on a fresh machine (Debian with Magic, netgen, KLayout, xschem, ngspice, Icarus, `PDK_ROOT` set)

Build and verify the whole library. This creates `.venv` from `pyproject.toml`, rebuilds every cell and
writes `reports/status.md`; it exits non-zero if any cell fails:

    make -j$(nproc)

Run the tests. This does the main job first and then runs pytest, damaged copies included (CI runs this
command through `.ci/run`):

    make -j$(nproc) test

To run one cell in one slice: `make cell C=inv_1 S=avens_s8`, or `.venv/bin/python -m avens verify inv_1 avens_s8`.
To build the comparison with the kit's cells (after the main job): `make compare` (`reports/comparison.md`).
To run the damaged-copy suite alone: `make mutations`. It writes `reports/mutations.md` and fails if any damaged copy passes.

## How a cell is made

1. **Source recipe, `avens_s8` only.** Each cell is drawn once, in `avens/cells/<cell>.py`, as two rows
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
     gives every cell's area now and under v1). Dense cells leave the router room by their token order:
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

Why the slot style: cells that abut in a bit slice need every pin on a router-reachable grid point.
Keeping devices and wires on a fixed grid makes the router and the compactor small, and makes DRC
cleanliness a property of the grid rather than of each cell. In v1 the cost was area, because each
gate had its own 0.92 um. v2 gives a contacted gate 0.46 um, as the kit does: inv_2 and buf_1 are
three columns, inv_4 five, the same as sky130_fd_sc_hd. The cost in v2 is routing room. A pad on a
gate line blocks the li1 of both neighbouring columns in the middle band, so dense cells need met1
to cross the band. Area is reported, not hidden (`reports/comparison.md`).

## Timing views (Liberty, Verilog)

`make` (and `make test`) characterizes every cell of every slice at 0.5 V, 25 C, tt and ss, and writes
`libs/<slice>/lib/<slice>__{tt,ss}_025C_0v50.lib` and `libs/<slice>/verilog/<slice>.v`, laid out as
the kit's `libs.ref`. Both are committed; a test regenerates them and compares (numbers at 4
significant digits).

- **Characterizer** (`avens/characterize.py`, `python -m avens char CELL SLICE CORNER`): our own,
  on ngspice, from the Magic R+C extraction. CharLib and lctime were considered and not used: both
  drive one simulation per table point (or per arc) through their own netlist wrappers, which at
  0.5 V, where an edge takes microseconds and a deck spends 4 s loading the models, would not fit
  CI; and neither knows the reduced-swing levels or the pass-transistor inputs below.
  One ngspice run per cell and corner: an instance of the extracted cell per (arc, load), whose
  input makes all five transitions in turn, each edge in a window of its own (twice the cell's
  vector period plus the slowest ramp); the side inputs hold the state with the worst delay in the
  vector simulation. Time points are forced at a geometric spacing after each edge (10% of the
  time since the edge's middle), since ngspice's own step control steps over a smooth subthreshold
  edge: against a run at 1/2000 of the window, delays are within 2% and transitions within 8%.
  One static instance per input state gives the leakage (DC, gmin 1e-15).
- **Indices**: input transition 5, 20, 80, 320, 1280 ns at tt and 30 ... 7680 ns at ss (from an
  inv_4 edge into a light load to an inv_1 edge into 30 fF); load 0.5, 2, 5, 12, 30 fF (one input
  to about twenty inputs and their wire).
- **Thresholds** (in the Liberty header): delay 50%-50%, transition 20%-80%. Internal energy per
  output edge: what the instance's VDD delivers in its window, less C * VDD * dV on a rising output
  (the timer books the switching energy itself). Pin capacitance: input charge over the middle
  transition / VDD.
- **Pass-transistor inputs** (a pin reaching a source or drain in the extraction) are driven by the
  slice's own extracted `inv_2`; the table's transition is then the ramp at the inverter's input,
  and delay is timed from the pin. **Reduced-swing outputs** are timed at 50% / 20-80% of each
  edge's own swing (level before the edge to level at the end of its window).
- **Failing cells get no timing view**: a cell that fails its proof (`reports/status.md`), or a
  reduced-swing cell whose level on any arc edge at 5 fF is beyond 20% of its rail, is in the Liberty
  with its pins and `dont_use : true`, and a comment that says why. The second check found that
  `gdi_f1` (P falling with G=0: Y stops at 0.118 V) and `gdi_f2` (N rising with G=1: Y stops at
  0.318 V) fail SPEC 4.3 on transitions a Gray-order vector cycle never makes. Since then the
  logic check itself (`checks.transition_tour`) makes every single-input transition from every
  state (an Euler tour of the input cube, n*2^n edges), and both cells fail it in status.md too.
- **Checks** (`tests/test_views.py`): every LEF macro is a Liberty cell with the same pins and area;
  OpenSTA reads every Liberty without a warning and times a chain of cells (`tests/cases/chain.v`);
  the library Verilog equals the per-cell models on every vector (Icarus) and Yosys reads it
  (`read_verilog -specify`); Yosys maps `tests/cases/add4x.v` with `abc -liberty` onto each slice
  and Icarus finds the mapped netlist equal to the RTL on all 1024 vectors; every arc of every
  characterized cell, re-simulated between table points at avens_s8 tt, lands within 10% of the
  Liberty's bilinear interpolation (the damaged copy with a delay table halved fails it).
- **Verilog**: one file per slice, each module the cell's model renamed `<slice>__<cell>`, power
  pins under `USE_POWER_PINS`, a `specify` block with the tt delays at the table's middle point.

## Datasheets

`make datasheets` (after `make`) writes `datasheets/<cell>.md`: what the cell is (its recipe's
docstring), the truth table of its model, pins with input capacitance, area and proof verdict per
slice, and per slice and corner the worst delay, transition and internal energy at the middle table
point and the leakage (mean, worst), from the same characterization as the Liberty. The schematic
(xschem SVG), the layout (KLayout with the kit's layer properties) and the waveforms of the extracted
vector simulation are rebuilt into `build/datasheets/`.

## Where things are

| path | what |
|---|---|
| `avens/tech/` | sky130 GDS layers (`layers.py`, cross-checked against the kit's Magic tech file by a test), design rules as data keyed by the kit's rule names (`rules.py`), and the laygo2 placement/routing grids (`grids.py`) |
| `avens/slices.py` | the slices as data: height, rails, n-well, implant and LVTN edges, device rows, gate-pad band, li1 pin tracks |
| `avens/templates/` | laygo2 templates: nfet/pfet (W, L, fingers), poly and li1-met1 contacts, well/substrate taps |
| `avens/layout.py` | the cell canvas: a laygo2 Design plus the moves a recipe needs (place, tie to a rail, pad a gate, strap, pin), and what the slice owns (rails, wells, implants, LVTN, NPC, outline) |
| `avens/cells/` | one recipe per cell. One module serves the drives or variants of one function, e.g. `inv.py` for inv_1/2/4. `cells/__init__.py` lists the cells, their pin roles, vector periods and extra checks |
| `avens/rows.py` | generator v2: interleaved slot rows, pad search, pin access, grid router |
| `avens/compact.py` | the retargeting compactor |
| `avens/mutate.py`, `avens/damaged.py` | the damaged copies (SPEC 5) and the suite that runs them |
| `avens/compare.py` | the comparison bench beside the kit's cells, and the Liberty reader for its sanity test |
| `avens/report.py` | `reports/status.md` and `reports/swing.md` from the build results |
| `avens/sizing.py`, `avens/vdd.py` | the sizing bench (`make sizing`) and the VDD search of the reduced-swing cells (`make vdd`) |
| `avens/export/gds.py` | GDS from the laygo2 objects, through gdstk |
| `avens/export/lef.py`, `lef/` | LEF per slice library, generated from the layout by `make` and committed. Each slice has its own SITE. A pin is its whole net as a router may reach it: every li1, mcon and met1 shape connected to its label (li1 and met1 by touching, through mcon, and li1 to li1 through a gate's poly). The rails are met1; VPB/VNB are on nwell/pwell (the tap included); OBS holds only the other nets. `tinv` Z is `OUTPUT TRISTATE`. A check holds every LEF pin, both ways, and the OBS to the layout |
| `avens/verify/openroad.py` | OpenROAD pin access on the committed LEF: `python -m avens pinaccess avens_s8 avens_s10 avens_s12` writes `reports/pinaccess.md` (per slice: cells, pins, pins without access, pins with fewer than two access points) and exits non-zero if any; `tests/test_pinaccess.py` asserts every pin has at least two |
| `avens/assemble.py` | the assemblies a cell is proven in: between two taps, the abutment array, and the seeded random rows (SPEC 4.1; `python -m avens abut SLICE [--seed N]`, `reports/abutment.md`) |
| `avens/characterize.py` | NLDM characterization of a cell at a corner from its extraction, and the off-grid spot check against a Liberty |
| `avens/export/liberty.py`, `avens/export/verilog.py`, `libs/` | Liberty (written with liberty-parser) and Verilog per slice library, committed under `libs/<slice>/{lib,verilog}` |
| `avens/verify/` | thin wrappers around Magic, KLayout, netgen, xschem, ngspice and Icarus. Each parses its tool's own report |
| `avens/checks.py` | the checks of SPEC 4 built on those wrappers. Vector simulation against the Verilog model: the tri-state hold, the adder COUT = AB + (A^B)CIN check, and the Schmitt hysteresis ramp. Also the tie DC test and the tap body check |
| `avens/flow.py` | one cell in one slice, end to end, giving `build/<slice>/<cell>/result.json` |
| `schematics/` | hand-drawn xschem schematics, one per cell (they are independent of the layout code) |
| `models/` | Verilog models, one per cell |
| `tb/` | SPICE bench templates (`.control`, `.meas`) |
| `tests/` | pytest. `tests/cases/` holds inputs the project wrote itself |

## What the main job decides, and what the tests decide

`make` exits non-zero when any cell fails any check, and `reports/status.md` gives the measured reason.
The reduced-swing cells (`xor_3t` and the pass-transistor/GDI adders) are measured against the 20%
bound of SPEC 4.3 and reported as they are. At 0.5 V some of them fail it. Each output is also run
through the Schmitt buffer matched to its weak level (`FUNCTION[cell]["restore"]`): `schmitt_buf_lh`
(low thresholds, no n feedback: for a weak high such as gdi_f2's Y or a pass-transistor carry) or
`schmitt_buf_hl` (high thresholds, a weak p feedback: for a weak low such as gdi_f1's Y or a 3T XOR's).
`fa_ptl8r` is `fa_ptl8` with both buffers inside, a full-swing cell. Levels, thresholds, the
mechanism of each failure and the VDD at which it would pass are in `reports/swing.md`. `make test`
(CI) runs the same build. It then tests that every cell is clean in DRC, LVS and originality, that
every full-swing cell passes its simulation, that each reduced-swing verdict matches its measured
levels, that gdi_f1 and gdi_f2 are restored by their variants and not by the other one
(`tests/test_swing.py`), and that every damaged copy is caught.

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

## Conventions

- All lengths in the code are integer nm. Cell origin is the lower-left corner. The outline is `prBoundary` (235/4).
- Rails are met1, 0.48 um wide, centred on the edges: VGND at the bottom, VPWR at the top. A li1 rail
  runs under each, with an mcon on every column.
- Pins are li1 (67/20) with pin shapes (67/16) and labels (67/5). Each one sits on a met1 routing-grid point
  (x = 0.23 + 0.46 k, y on a slice pin track). VPB is a pin label on n-well (64/16) and VNB one on
  pwell (122/16), as Magic reads them.
- Devices: `sky130_fd_pr__nfet_01v8_lvt` under LVTN, and `sky130_fd_pr__pfet_01v8`. There is no `areaid.sc`.
- Cells contain no taps. The `tap` cell of each slice ties the n-well to VPWR and the substrate to VGND.
- Cells wider than 14 um (none today) meet their mirror through a tap in the abutment array.
  Without it, the diffusion next to the abutment would sit beyond the kit's 15 um latch-up distance from
  both taps. A placer must do the same.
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

A clean clone on 2 cores with an empty HOME (`taskset -c 0,1 .ci/run`) takes 37.2 min in all: the
venv, 34 cells in 3 slices with every check (about 13 min), the characterization of every cell at tt
and ss (about 18 min; `fa_mirror28` alone is a sixth of it), the LEF, Liberty, Verilog, status report
and random abutment rows, then 341 tests (7.4 min), which include the damaged copies, OpenROAD pin
access, the random rows in both decks, OpenSTA, Yosys and Icarus on the views and the off-grid spot
check of every arc. On 8 cores `make -j8 test` takes about 12 min. Generator v2 searches gate-pad
placements; the winning one is remembered in `build/cache/rows`, so the s10/s12 retargets and the LEF
step do not search again.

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
