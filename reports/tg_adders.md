# Transmission-gate adders at 0.5 V (issue 17)

Two transmission-gate (TG) full adders are in the library, drawn on generator v2 and proven like every
cell in all three slices: Magic and KLayout DRC between taps, in the abutment array and in the seeded
random rows; netgen LVS with sizes; extracted (R+C) vector simulation at 0.5 V tt and ss; Liberty, LEF,
Verilog and datasheets through the flow (`reports/status.md`, `reports/abutment.md`, `datasheets/`).

| cell | devices | topology (source) | columns at avens_s8 |
|---|---|---|---|
| `fa_tgh21` | 21 | static 10T XOR2 (A, B on gates only) and xn = !x; SUM = x ? !CIN : CIN by a TG and an inverter of CIN powered by x / xn; COUT = x ? CIN (TG) : A, pulled down by n1 = NOR(A, B), up by !n1 . !x (Weste and Harris, *CMOS VLSI Design* 4e, sec. 11.2.1; Zhuang and Wu, IEEE JSSC 27(5), 1992) | 17 |
| `fa_tgh25` | 25 | fa_tgh21 with its carry restored: the COUT mux node drives COUT through two inverters (below) | 20 |
| `fa_tg20` | 20 | TGA: inverters for A_b, B_b, C_b, P_b; P = A ? B_b : B (two TGs); SUM = P ? C_b : CIN; COUT = P ? CIN : A (TG multiplexers) (Zhuang and Wu 1992; Weste and Harris sec. 11.2.1) | 24 |

Every device is W = 0.42 um, L = 0.15 um: the sizing bench `tb/size_adder.py` (the library's vector
bench at schematic level) found that wider pfets cut delay by less than 2% and cost 13-16% energy.

## The generator change: split gates

A TG needs its nfet gate (x) and its pfet gate (xn) at one column boundary. Before this change the
two pads of such a split gate sat at 935 and 1410 nm (the slice's `split_pads`), clipped to 1365 nm by
the 0.8 um p row, so their polys were at most 205 nm apart, under poly.2 (210 nm), and no split could
be placed. Now (`avens/rows.py`, `_pad_candidates`):

- the n pad stays at the low level (935 nm) and the p pad goes poly.2 above it: 1415 nm with the wide
  pad (330 x 270 nm poly), 1475 nm with the tall one (270 x 330 nm), which keeps poly.2 to a neighbouring
  gate line that moved 15 nm towards it (licon.11 beside an island end). The p island of a split must
  leave licon.9 + psd.5a and poly.4 to that pad: at most 0.75 um at avens_s8; a wider one is refused by
  name (test `test_split_gate_beside_a_wide_pfet_is_refused`).
- a split's pads may sit in an empty column up to two columns off, bridged by poly across the TG's own
  contact column, whose li1 then stays free through the gate-pad band for the n-to-p strap of its net;
  or on the gate line, or in a contact column beside it. The poly check decides.
- a common gate beside a split, on the split's n (or p) net, shares the split's pad (a poly bridge at
  the split's level).

Nothing else moved: every existing cell's avens_s8 layout is polygon-for-polygon the same as before
(compared on all 34 cells), the three LEF files only gained the two new macros, and the full verify at
-j2 of all 108 cell-slices gives the same verdicts as main (21 failing cell-slices, all by their
vector check, the same 7 cells as before: xor_3t, gdi_f1, gdi_f2, fa_ptl8, fa_ptl10, fa_gdi12,
fa_serf; every cell DRC- and LVS-clean in every slice).

What a split costs: its two pads leave no room for a pad at either neighbouring boundary (two on-line
pads 460 nm apart need 420 nm of height between them, and the split uses both levels), so a recipe
gives each TG an island of its own, between a break and an empty column that holds its pads. That is
about three columns per TG, and why neither adder meets the area target.

## Measured (extracted, avens_s8, 0.5 V, 25 C, 5 fF per output)

The bench is the library's vector check (every single-input transition from every state, levels
within 5% of the rails, COUT = AB + (A^B)CIN); the rows are in `reports/comparison.md`, made by the
same run as fa_mirror28's, the paper's adders' and sky130_fd_sc_hd__fa_1's rows there
(`python -m avens compare fa_1 fa_mirror28 fa_tgh21 fa_tg20 fa_serf fa_gdi12 fa_ptl10 fa_ptl8 avens_s8`).

| cell | area um^2 (x fa_1) | corner | period | levels | worst delay (x fa_1) | energy / vector fJ (x fa_1) | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| **fa_tgh21** | 21.27 (1.06) | tt | 2 us | ok | 634 ns, Ar->SUM (1/12.7) | 2.45 (1.09) | 5.40 / 6.21 |
| **fa_tgh21** | 21.27 (1.06) | ss | 20 us | ok | 2.37 us, Ar->SUM (1/45) | 2.45 (1.10) | 0.48 / 0.55 |
| **fa_tg20** | 30.03 (1.50) | tt | 2 us | ok | 584 ns, Bf->SUM (1/13.8) | 2.85 (1.27) | 6.98 / 9.08 |
| **fa_tg20** | 30.03 (1.50) | ss | 20 us | ok | 2.20 us, Bf->SUM (1/48) | 2.81 (1.26) | 0.62 / 0.80 |
| fa_mirror28 | 22.52 (1.12) | tt | 2 us | ok | 404 ns, Bf->SUM | 2.39 | 11.16 / 12.57 |
| fa_mirror28 | 22.52 (1.12) | ss | 20 us | ok | 1.89 us, Ar->SUM | 2.41 | 1.63 / 1.78 |
| fa_serf (paper) | 12.51 | tt / ss | 20 / 200 us | FAIL (levels) | 19.8 / 144 us | 1.51 / 1.67 | 4.31 / 0.62 (mean) |
| fa_gdi12 (paper) | 23.77 | tt / ss | 20 / 200 us | FAIL (levels) | 19.6 / 155 us | 195 / 354 | 11218 / 1862 (mean) |
| fa_ptl10 (paper) | 20.02 | tt / ss | 20 / 200 us | FAIL (levels) | 19.6 / 95 us | 195 / 355 | 11217 / 1862 (mean) |
| fa_ptl8 (paper) | 16.27 | tt / ss | 20 / 200 us | FAIL (levels) | 9.7 / 99 us | 196 / 355 | 11218 / 1862 (mean) |
| sky130_fd_sc_hd__fa_1 | 20.02 | tt | 20 us | ok | 8.06 us, Bf->SUM | 2.24 | 0.023 / 0.030 |
| sky130_fd_sc_hd__fa_1 | 20.02 | ss | 200 us | ok | 106.7 us, Bf->SUM | 2.23 | 0.007 / 0.011 |

Against the issue's targets for the best of them (fa_tgh21):
- rail to rail within 5% at tt and ss: **met** by both (worst levels 0.1 mV from the rails).
- worst delay at most 1/5 of fa_1's: **met** by both (fa_tgh21 1/13 at tt, 1/45 at ss; fa_tg20 1/14 and 1/48).
- energy per vector at or below fa_1's: **missed**: fa_tgh21 2.45 fJ is 1.09 x fa_1's 2.24 fJ, fa_tg20
  2.85 fJ is 1.27 x. At schematic level (no wiring) both were at 1.35-1.41 fJ; the 17- and 24-column
  wiring (x / xn and P / P_b reach every TG) adds about 1.1-1.4 fJ. fa_mirror28 (18 columns) is at 2.39 fJ.
- area at most 0.8 x fa_1: **missed**: fa_tgh21 is 1.06 x fa_1 (17 columns, 7.82 um), fa_tg20 1.50 x
  (24 columns). The target needs 12 columns; the 21 devices alone need about 13 on a 0.46 um column,
  and every TG costs an island and an empty column for its pads (above).
- leakage: 5.4 / 7.0 pW (tt mean) against fa_1's 0.02 pW: our lvt nfets and standard-Vt pfets
  against the kit's hvt pfets (fa_mirror28: 11.2 pW).

## 4-bit ripple (extracted)

`python -m avens ripple CELL avens_s8` (`avens/ripple.py`): four instances of the cell's R+C extraction,
COUT to the next CIN with 2 fF of wire on each carry, every bit's A tied to A and B to B (A ^ B = 1
makes the whole chain propagate), 5 fF on S0..S3 and COUT, the same vector check against
`tb/ripple4.v`. No restoring buffer is needed: the chain keeps its levels.

| cell | corner | period | levels (all outputs) | CIN -> COUT (4 bits) | worst arc |
|---|---|---|---|---|---|
| fa_tgh21 | tt | 8 us | 0.0000 / 0.4999 V or better | 1582 ns | 1776 ns (Ar->COUT) |
| fa_tgh21 | ss | 80 us | 0.0000 / 0.5000 V | 8090 ns | 8552 ns (Bf->COUT) |
| fa_tg20 | tt | 8 us | 0.0000 / 0.4999 V or better | 1508 ns | 2038 ns (Af->S3) |
| fa_tg20 | ss | 80 us | 0.0000 / 0.5000 V | 6151 ns | 7747 ns (Bf->COUT) |

The carry of one bit alone takes about 140 ns (tt, Liberty middle point); four in a row take 1.6 us,
about 11 times as long. That is the Elmore growth of a chain of pass gates with nothing restoring
between them (1 + 2 + 3 + 4 = 10 units for 4 bits). The levels do not need a buffer; for delay, a
restoring stage every two to four bits would pay off in longer chains (not built: the carry-chain
blocks of SPEC 7 are another issue). The ripple test (`tests/test_tg.py`) checks both adders at tt.

## fa_tgh25: the carry restored (issue 17, finding of issue 14)

The ripple above keeps its levels, but its delay is one RC network: in the 4-bit stack `rca4_fa_tgh21`
(`reports/stacks.md`) the extracted CIN0 -> COUT3 is 1.43x (tt) and 1.34x (ss) OpenSTA's sum of the four
Liberty arcs, each characterized with CIN driven by an inv_2, outside the stack's 0.75-1.33 bound: the stack
fails. `fa_tgh25` is `fa_tgh21` with the restoring stage the issue asks for: the TG mux node (co: CIN through
the TG when x = 1, pulled down by n1 or up by !x.!n1 when x = 0) drives COUT through two minimum inverters
(co -> cb -> COUT), so every bit's COUT, the next bit's CIN, is an inverter output, as the characterizer
assumes (`tests/test_tg.py` checks it on Magic's extraction: COUT touches exactly one nfet to VGND and one
pfet to VPWR on one gate net; fa_tgh21's does not). SUM is fa_tgh21's. 25 devices, all W = 0.42 um.
A one-inverter restore needs the mux node to carry !COUT, hence !CIN at the TG: an inverter on CIN (or the
SUM node, which is !CIN when x = 1, at the price of loading SUM with the carry) costs as much or more.

Recipe (`avens/cells/fa_tg.py`, `rows_tgh25`): XOR2 | the two inverters sharing one rail contact | xn
inverter and the co pull network | co TG | pad column | SUM part. 20 columns (9.20 um). With the inverters
at the right edge after the SUM part (the obvious place) co has to cross the SUM part and the router left
8 shared grid resources after all 60 pad placements; next to the XOR it routes on the first placement.

| cell | columns | area um^2 (x fa_1 20.02) | corner | worst delay | CIN -> COUT (one bit, worst) | energy / vector fJ (x fa_1) | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| fa_tgh21 | 17 | 21.27 (1.06) | tt | 633 ns, Ar->SUM | 121 ns | 2.46 (1.10) | 5.40 / 6.21 |
| fa_tgh21 | 17 | 21.27 (1.06) | ss | 2.36 us, Ar->SUM | 721 ns | 2.46 (1.10) | 0.48 / 0.55 |
| **fa_tgh25** | 20 | 25.02 (1.25) | tt | 738 ns, Ar->COUT | 305 ns | 3.10 (1.38) | 6.95 / 7.76 |
| **fa_tgh25** | 20 | 25.02 (1.25) | ss | 3.09 us, Br->COUT | 1.42 us | 3.10 (1.39) | 0.62 / 0.68 |

Extracted (R+C), avens_s8, 0.5 V, 25 C, 5 fF per output, the cell bench of `python -m avens verify` (every
single-input transition from every state, 25 vectors, period 2 us tt / 20 us ss; both cells run here on it,
fa_tgh21's numbers equal its rows above); leakage from the characterization's static states (DC, gmin
1e-15). Levels: SUM 0.49992 / 0.00002 V, COUT 0.5000 / 0.000004 V at tt, within 0.1 mV of the rails at ss.
Both DRC decks 0 (between taps and in the abutment array), LVS match, tt and ss pass in avens_s8, avens_s10
and avens_s12 (worst delay 744 / 763 ns tt, 3.12 / 3.20 us ss; energy 3.12 / 3.19 fJ), and in the goal
libraries avens_s12n, avens_s12s (devices x1.83) and avens_s10s (x1.83).

The 4-bit stacks (`python -m avens stack`, the bench and bound of `reports/stacks.md`):

| stack | slice | area um^2 | corner | carry delay sim | STA | sim/STA | worst delay (arc) | energy per add fJ | verdict |
|---|---|---|---|---|---|---|---|---|---|
| rca4_fa_tgh25 | avens_s8 | 110.1 | tt | 1.826 us (CIN0r->COUT3r) | 1.527 us | 1.196 | 2.117 us (A0r->COUT3r) | 9.84 | pass |
| rca4_fa_tgh25 | avens_s8 | 110.1 | ss | 7.617 us (CIN0f->COUT3f) | 6.771 us | 1.125 | 8.961 us (A0f->COUT3f) | 9.85 | pass |
| rca4_fa_tgh25 | avens_s10 | 137.6 | tt | 1.885 us | 1.589 us | 1.186 | 2.192 us | 10.04 | pass |
| rca4_fa_tgh25 | avens_s10 | 137.6 | ss | 7.812 us | 7.060 us | 1.106 | 9.325 us | 10.06 | pass |
| rca4_fa_tgh25 | avens_s12 | 165.2 | tt | 1.961 us | 1.654 us | 1.185 | 2.279 us | 10.31 | pass |
| rca4_fa_tgh25 | avens_s12 | 165.2 | ss | 8.111 us | 7.393 us | 1.097 | 9.568 us | 10.33 | pass |
| csa4_fa_tgh25 | avens_s8 | 110.1 | tt | 332.9 ns (CIN3r->COUT3r) | 337.9 ns | 0.985 | 771 ns (A2r->COUT2r) | 12.12 | pass |
| csa4_fa_tgh25 | avens_s8 | 110.1 | ss | 1.583 us (CIN3f->COUT3f) | 1.599 us | 0.990 | 3.291 us (B2r->COUT2r) | 11.98 | pass |
| csa4_fa_tgh25 | avens_s10 | 137.6 | tt | 340.0 ns | 348.5 ns | 0.976 | 777 ns | 12.20 | pass |
| csa4_fa_tgh25 | avens_s10 | 137.6 | ss | 1.619 us | 1.660 us | 0.975 | 3.302 us | 12.00 | pass |
| csa4_fa_tgh25 | avens_s12 | 165.2 | tt | 346.8 ns | 359.6 ns | 0.964 | 791 ns | 12.44 | pass |
| csa4_fa_tgh25 | avens_s12 | 165.2 | ss | 1.651 us | 1.729 us | 0.955 | 3.337 us | 12.23 | pass |

Every stack: Magic and KLayout DRC 0, LVS match, 60 + 64 (rca4) or 25 + 64 (csa4) vectors, all outputs
within 0.1 mV of the rails. Against `rca4_fa_tgh21` (avens_s8): the chain is now described by its Liberty
arcs (1.20x / 1.13x instead of 1.43x / 1.34x), but it is not faster at four bits: 1.83 us against 1.45 us at
tt, 7.62 against 7.53 us at ss, for 16% more area (110.1 against 95.1 um^2) and 44% more energy per add
(9.84 against 6.84 fJ). Two inverters per bit cost more than the quadratic growth of a four-gate RC ladder
saves; the restore pays in delay only on longer chains. What it buys is a carry that static timing can
trust. Where the remaining 1.1-1.2x (rca4) comes from is not measured here; a likely part: in the stack
bit i's minimum COUT inverter drives bit i+1's CIN (two TG sources, the CIN inverter's gates) through the Z
link, where the Liberty arc had an inv_2 on CIN (csa4, one bit driven by the bench's ramp, is at 0.96-0.99).

## Damaged copy

`fa_tgh21` with the pfet of its COUT transmission gate deleted (`mutate.delete_device(..., "p", "xn")`):
COUT = CIN = 1 then passes through the lvt nfet alone, and the extracted vector check at 0.5 V tt
fails it: "vector 8 101: COUT=0.198 V, model 1" (`reports/mutations.md`, `tests/test_damaged.py`).

## Cost in CI (2 cores), estimated from this machine's runs

Not measured with `.ci/run` (the machine was shared by eight agents at a load of about 15). From the
single runs here: verify of fa_tgh21 about 25 s per slice; fa_tg20 about 30 s per slice plus its
gate-pad search, 170 s of CPU (29 placements tried before one routes). The Makefile now runs a cell's
avens_s10/s12 verify after its avens_s8 run, so the search runs once per clean build instead of three
times in parallel. Characterization: 12 runs (2 cells, 3 slices, tt and ss) of 100-240 s each here; the
README's CI figure for fa_mirror28 (a sixth of 18 min for its 6 runs) suggests about 60 s each on the
CI machine, so about 6 min. Tests: ripple 2 x 31 s, off-grid spot check 2 x 12 s, the damaged copy
about 30 s, the rest a few seconds. In all about +10 min on 2 cores: from 37 to roughly 47 min, over the
45-min line; the characterization of the two cells is most of it.

## What is left

- Area: both adders are over fa_1 (1.06x and 1.50x). A denser TG needs a pad arrangement that leaves
  the neighbouring boundaries usable (for example pads above and below the rows, or a second pad
  band), or routing room beyond li1 and one met1 layer.
- Energy: both are 9-27% over fa_1 after extraction; most of it is wire capacitance of the
  complementary select nets. A denser layout (the area item above) is the way to cut it.
- The other slices' and the XOR/HA rows of `reports/comparison.md` are from the last full
  `make compare`, which predates the vector bench's switch to every single-input transition; only the
  avens_s8 adder rows and fa_1's were re-run here (their floor column now divides by the bench's
  vectors, as the energy does).
