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

## Where things are

| path | what |
|---|---|
| `avens/tech/` | sky130 GDS layers (`layers.py`, cross-checked against the kit's Magic tech file by a test), design rules as data keyed by the kit's rule names (`rules.py`), and the laygo2 placement/routing grids (`grids.py`) |
| `avens/slices.py` | the slices as data: height, rails, n-well, implant and LVTN edges, device rows, gate-pad band, li1 pin tracks |
| `avens/templates/` | laygo2 templates: nfet/pfet (W, L, fingers), poly and li1-met1 contacts, well/substrate taps |
| `avens/layout.py` | the cell canvas: a laygo2 Design plus the moves a recipe needs (place, tie to a rail, pad a gate, strap, pin), and what the slice owns (rails, wells, implants, LVTN, NPC, outline) |
| `avens/cells/` | one recipe per cell (one module serves the drives of one function, e.g. `inv.py` for inv_1/2/4); `cells/__init__.py` lists the cells and their pin roles |
| `avens/export/gds.py` | GDS from the laygo2 objects, through gdstk |
| `avens/assemble.py` | the assemblies a cell is proven in: between two taps, and the abutment array (SPEC 4.1) |
| `avens/verify/` | thin wrappers around Magic, KLayout, netgen, xschem, ngspice and Icarus. Each parses its tool's own report |
| `avens/checks.py` | the checks of SPEC 4 built on those wrappers: the vector simulation against the Verilog model, the tie DC test and the tap body check |
| `avens/flow.py` | one cell in one slice, end to end, giving `build/<slice>/<cell>/result.json` |
| `schematics/` | hand-drawn xschem schematics, one per cell (they are independent of the layout code) |
| `models/` | Verilog models, one per cell |
| `tb/` | SPICE bench templates (`.control`, `.meas`) |
| `tests/` | pytest. `tests/cases/` holds inputs the project wrote itself |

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
- Tap and fill cells have no devices, and netgen refuses to compare empty circuits. For them, "LVS"
  compares the pin lists and checks that neither side has a device.
