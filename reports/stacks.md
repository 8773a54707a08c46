# 4-bit stacks (issue 14)

Written by `make stacks` (`python -m avens stacks-report`), which `make test` runs. Adders stacked (`ADDERS`
in `avens/stack.py`, one line per adder): `fa_mirror28`, `fa_tgh21`, `fa_tgh25`, `fa_tg20`, `fa_ptl8r`. Stacks that pass,
built by `make stacks`: `rca4_fa_mirror28`, `csa4_fa_mirror28`, `csa4_fa_tgh21`, `rca4_fa_tgh25`, `csa4_fa_tgh25`. Stacks that fail (`FAILING`, built by
`make stacks-failing` in every slice and by `make test` in avens_s8; a test keeps each there only while it still fails): `rca4_fa_tgh21`, `rca4_fa_tg20`, `csa4_fa_tg20`, `rca4_fa_ptl8r`, `csa4_fa_ptl8r`.
Not stacked: the reduced-swing adders without their buffers (`fa_ptl8`, `fa_ptl10`, `fa_gdi12`, `fa_serf`,
`fa_ptl6`), which fail as cells; the generator wires every three-input adder of the library as rca4 and
csa4 in avens_s8 (`tests/test_stacks.py`).

Each stack is four bits abutted vertically, bit i+1 mirrored about x so that neighbours share a rail, every
bit `tap | adder | tap` (latch-up distance met in every bit). The ripple carry COUT(i) -> CIN(i+1) is a Z
over the cells (no router): a drop (mcon, met1 pad, via1) on a met1 grid point of each pin, along COUT's
track, one column up (or down) and along CIN's track; in met2 where that fits, else with its column, or all
of it, in met3 (via2 at the bends). The links are placed most constrained first: the link with the fewest
legal Zs on what is drawn takes its cheapest, and a link takes its next Z if it leaves another none (in
bit order, avens_s8 fa_tg20's cheapest Zs for links 0 and 1 left link 2, whose only Zs are all met3, none).
Per-bit inputs leave on met2 along their own slice track to
the left edge, outputs to the right edge (met2 pins at the edges), so operand and result slices abut left
and right. Two met3 straps (VGND over the left taps, VPWR over the right ones) tie the rails of all bits.

Checks, as for a cell: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid, floating_met) on
the stack; netgen LVS on Magic's hierarchical extraction against `schematics/stacks/<kind>.sch` (drawn: four
instances of `schematics/stacks/adder.sym`, bound at LVS to the adder's own schematic); Magic R+C
extraction simulated by ngspice at 0.5 V, 25 C, tt and ss, 5 fF per output, outputs compared with
`models/stacks/<kind>.v` (Icarus) at the end of every vector and within 5% of the rails.
Vectors: rca4, every carry-propagate pattern (each A with B = ~A, CIN0 rising and falling: 48) and a carry
generated at each bit g and propagated through every bit above it (12), then 64 seeded random vectors;
csa4, every single-input transition from every state of a bit (each bit a quarter-tour apart: 25), then
64 seeded random vectors. Period: the adder's own per vector, times 2 for rca4.
Carry delay: worst 50%-50% CIN0 -> COUT3 over the propagate vectors (rca4), or CIN<i> -> COUT<i> (csa4),
from the extracted simulation; STA: OpenSTA on the stack's netlist of library cells with
`libs/<slice>/lib/<slice>__<corner>_025C_0v50.lib`, the simulation's input slew and 5 fF per output,
worst path over the same pins (the sum of the Liberty arcs along the chain); a stack passes only with
sim/STA within 0.75-1.33 at both corners. Energy per add: what VDD
and the input drivers deliver over the whole vector walk, per vector. The simulations take at most
period/50 per step with KLU (the cells: period/200); checked on avens_s8 rca4_fa_mirror28 at tt: carry
delay 1.223 us here, 1.222 us with an 8 us period and period/400 (20 ns steps). `job s`: wall seconds of
the whole stack job (`python -m avens stack`: build, both DRC decks, LVS, both extractions, both
simulations, STA), three jobs at a time on a shared machine.

## Stacks that pass (`make stacks`)

| stack | slice | size um | area um^2 | Magic DRC | KLayout DRC | LVS | vectors | corner | period | levels ok | lowest high / highest low V | carry delay sim | STA | sim/STA | worst delay (arc) | energy per add fJ | job s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rca4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.223 us (CIN0f->COUT3f) | 1.150 us | 1.064 | 1.331 us (CIN0f->SUM3r) | 9.48 | 77 |
| rca4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00002 | 6.069 us (CIN0r->COUT3r) | 5.726 us | 1.060 | 6.579 us (A0r->SUM3f) | 9.61 | 77 |
| csa4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 278.89 ns (CIN1f->COUT1f) | 261.72 ns | 1.066 | 410.22 ns (B2f->SUM2r) | 8.65 | 62 |
| csa4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.370 us (CIN1r->COUT1r) | 1.307 us | 1.048 | 1.960 us (A0r->SUM0f) | 8.66 | 62 |
| csa4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 132.56 ns (CIN1f->COUT1f) | 151.04 ns | 0.878 | 659.38 ns (A1r->SUM1r) | 9.27 | 44 |
| csa4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 789.85 ns (CIN1f->COUT1f) | 887.10 ns | 0.890 | 2.457 us (A2r->SUM2f) | 9.14 | 44 |
| rca4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00003 | 1.826 us (CIN0r->COUT3r) | 1.527 us | 1.196 | 2.117 us (A0r->COUT3r) | 9.84 | 82 |
| rca4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00008 | 7.617 us (CIN0f->COUT3f) | 6.771 us | 1.125 | 8.961 us (A0f->COUT3f) | 9.87 | 82 |
| csa4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 332.89 ns (CIN3r->COUT3r) | 337.91 ns | 0.985 | 770.78 ns (A2r->COUT2r) | 12.12 | 62 |
| csa4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.583 us (CIN3f->COUT3f) | 1.599 us | 0.990 | 3.291 us (B2r->COUT2r) | 11.98 | 62 |
| rca4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.229 us (CIN0f->COUT3f) | 1.161 us | 1.059 | 1.338 us (A0f->SUM3r) | 9.59 | 82 |
| rca4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00002 | 6.062 us (CIN0r->COUT3r) | 5.760 us | 1.052 | 6.585 us (A0r->SUM3f) | 9.71 | 82 |
| csa4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 275.24 ns (CIN2f->COUT2f) | 261.02 ns | 1.054 | 408.42 ns (B2f->SUM2r) | 8.57 | 55 |
| csa4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.349 us (CIN1r->COUT1r) | 1.303 us | 1.035 | 1.954 us (A0r->SUM0f) | 8.58 | 55 |
| csa4_fa_tgh21 | avens_s10 | 8.74 x 13.60 | 118.9 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 129.94 ns (CIN1f->COUT1f) | 151.59 ns | 0.857 | 672.85 ns (A1r->SUM1r) | 9.36 | 42 |
| csa4_fa_tgh21 | avens_s10 | 8.74 x 13.60 | 118.9 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 778.54 ns (CIN1f->COUT1f) | 893.00 ns | 0.872 | 2.499 us (A2r->SUM2f) | 9.22 | 42 |
| rca4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00003 | 1.885 us (CIN0r->COUT3r) | 1.589 us | 1.186 | 2.192 us (A0r->COUT3r) | 10.04 | 64 |
| rca4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00007 | 7.812 us (CIN0f->COUT3f) | 7.060 us | 1.106 | 9.325 us (A0f->COUT3f) | 10.06 | 64 |
| csa4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 339.99 ns (CIN3r->COUT3r) | 348.47 ns | 0.976 | 776.72 ns (A2r->COUT2r) | 12.20 | 45 |
| csa4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.618 us (CIN3f->COUT3f) | 1.660 us | 0.975 | 3.302 us (B2r->COUT2r) | 12.00 | 45 |
| rca4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.259 us (CIN0f->COUT3f) | 1.188 us | 1.059 | 1.372 us (A0f->SUM3r) | 9.83 | 77 |
| rca4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00003 | 6.107 us (CIN0r->COUT3r) | 5.876 us | 1.039 | 6.683 us (A0r->SUM3f) | 9.92 | 77 |
| csa4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 276.74 ns (CIN2f->COUT2f) | 263.82 ns | 1.049 | 412.55 ns (B2f->SUM2r) | 8.63 | 54 |
| csa4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.359 us (CIN1r->COUT1r) | 1.317 us | 1.032 | 1.968 us (A0r->SUM0f) | 8.64 | 54 |
| csa4_fa_tgh21 | avens_s12 | 8.74 x 16.32 | 142.6 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 129.03 ns (CIN1f->COUT1f) | 152.79 ns | 0.845 | 687.72 ns (A1r->SUM1r) | 9.52 | 50 |
| csa4_fa_tgh21 | avens_s12 | 8.74 x 16.32 | 142.6 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 776.54 ns (CIN1f->COUT1f) | 902.50 ns | 0.860 | 2.551 us (A2r->SUM2f) | 9.37 | 50 |
| rca4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00003 | 1.960 us (CIN0r->COUT3r) | 1.654 us | 1.185 | 2.279 us (A0r->COUT3r) | 10.31 | 82 |
| rca4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00007 | 8.111 us (CIN0f->COUT3f) | 7.393 us | 1.097 | 9.568 us (A0f->COUT3f) | 10.29 | 82 |
| csa4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 346.77 ns (CIN3r->COUT3r) | 359.60 ns | 0.964 | 791.35 ns (A2r->COUT2r) | 12.44 | 58 |
| csa4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.651 us (CIN3f->COUT3f) | 1.729 us | 0.955 | 3.337 us (B2r->COUT2r) | 12.23 | 58 |

## Failing stacks (`make stacks-failing`)

Built and checked exactly as above; each fails for the measured reasons listed under the table.

| stack | slice | size um | area um^2 | Magic DRC | KLayout DRC | LVS | vectors | corner | period | levels ok | lowest high / highest low V | carry delay sim | STA | sim/STA | worst delay (arc) | energy per add fJ | job s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rca4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4997 / 0.00012 | 1.454 us (CIN0f->COUT3f) | 1.019 us | 1.427 | 2.226 us (A0r->SUM3f) | 6.84 | 60 |
| rca4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00007 | 7.528 us (CIN0f->COUT3f) | 5.623 us | 1.339 | 9.329 us (A0r->SUM3f) | 6.81 | 60 |
| rca4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00007 | 1.498 us (CIN0r->COUT3r) | 998.84 ns | 1.500 | 2.026 us (A0r->SUM3f) | 9.20 | 62 |
| rca4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00004 | 6.055 us (CIN0f->COUT3f) | 3.465 us | 1.747 | 8.438 us (A0r->SUM3f) | 9.07 | 62 |
| csa4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 101.83 ns (CIN2r->COUT2r) | 129.15 ns | 0.788 | 610.06 ns (B2f->SUM2r) | 11.31 | 48 |
| csa4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 401.84 ns (CIN2r->COUT2r) | 555.60 ns | 0.723 | 2.340 us (B1f->SUM1r) | 11.19 | 48 |
| rca4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 60 + 64 | tt | 40.000 us | FAIL | -0.0000 / 0.00749 | 38.945 us (CIN0r->COUT3r) | - | - | 38.945 us (CIN0r->COUT3r) | 2218.36 | 334 |
| rca4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 60 + 64 | ss | 400.000 us | ok | 0.4970 / 0.00337 | 273.021 us (CIN0r->COUT3r) | 280.276 us | 0.974 | 273.021 us (CIN0r->COUT3r) | 4214.11 | 334 |
| csa4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 25 + 64 | tt | 20.000 us | ok | 0.4998 / 0.00131 | 11.836 us (CIN1r->COUT1r) | - | - | 18.001 us (B2f->COUT2f) | 631.77 | 192 |
| csa4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 25 + 64 | ss | 200.000 us | ok | 0.4997 / 0.00246 | 66.529 us (CIN1r->COUT1r) | 66.430 us | 1.001 | 103.425 us (A2f->COUT2f) | 1189.64 | 192 |
| rca4_fa_tgh21 | avens_s10 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| rca4_fa_tg20 | avens_s10 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| csa4_fa_tg20 | avens_s10 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| rca4_fa_ptl8r | avens_s10 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| csa4_fa_ptl8r | avens_s10 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| rca4_fa_tgh21 | avens_s12 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| rca4_fa_tg20 | avens_s12 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| csa4_fa_tg20 | avens_s12 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| rca4_fa_ptl8r | avens_s12 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| csa4_fa_ptl8r | avens_s12 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |

- avens_s8__rca4_fa_tgh21: tt: carry delay 1.454 us (CIN0f->COUT3f) is 1.427x OpenSTA's 1.019 us, outside 0.75-1.33; ss: carry delay 7.528 us (CIN0f->COUT3f) is 1.339x OpenSTA's 5.623 us, outside 0.75-1.33
- avens_s8__rca4_fa_tg20: tt: carry delay 1.498 us (CIN0r->COUT3r) is 1.500x OpenSTA's 998.84 ns, outside 0.75-1.33; ss: carry delay 6.055 us (CIN0f->COUT3f) is 1.747x OpenSTA's 3.465 us, outside 0.75-1.33
- avens_s8__csa4_fa_tg20: ss: carry delay 401.84 ns (CIN2r->COUT2r) is 0.723x OpenSTA's 555.60 ns, outside 0.75-1.33
- avens_s8__rca4_fa_ptl8r: tt: 14 vector checks fail, first vector 1 011010101: COUT3=0.000 V, model 1; vector 4 101010101: COUT3=0.000 V, model 1; tt: OpenSTA on avens_s8__rca4_fa_ptl8r (tt): no path CIN0 -> COUT3 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 438.6 ns, interpolated 492 ns (12.2% > 10%, SPEC 6))
- avens_s8__csa4_fa_ptl8r: tt: OpenSTA on avens_s8__csa4_fa_ptl8r (tt): no path CIN0 -> COUT0 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 438.6 ns, interpolated 492 ns (12.2% > 10%, SPEC 6))

What fails, read from the numbers above (measurements behind it: README, "Stacks"):
- the transmission-gate adders' ripple (`rca4_fa_tgh21`, `rca4_fa_tg20`): CIN is a transmission-gate input
  and COUT a transmission-gate mux output, so CIN0 -> COUT3 crosses four gates in series with no restoring
  stage, one RC network; OpenSTA adds four arcs, each measured with CIN driven by an inv_2 (as
  `avens/characterize.py` drives a pass-transistor input) into a lumped 5 fF. The chain is slower than
  that sum, at tt and ss, in every slice. `fa_tgh25` is `fa_tgh21` with that stage: its TG mux node drives
  COUT through two inverters, so every CIN is inverter-driven as the Liberty assumes, and its rca4 passes.
- `csa4_fa_tg20` at ss: the one-bit arc is faster driven by the bench's ideal ramp than by the Liberty's
  inv_2 (`tb/stack_pass_input.py` measures both); for `fa_tgh21` the same gap is smaller and its csa4 passes.
- `fa_ptl8r`: its tt Liberty has no timing (dont_use: the tables miss the cell off the grid by more than
  SPEC 6's 10%), so OpenSTA finds no path at tt; `rca4_fa_ptl8r` also fails its vectors at tt: the 4-bit
  ripple needs more than the period (2 x the cell's), COUT3 has not risen at the end of some vectors.

## Where the restoring buffers go, and what they cost

- `fa_mirror28`, `fa_tgh21`, `fa_tg20`: full swing, no buffers (`fa_tgh21`'s and `fa_tg20`'s COUT is the
  output of a transmission-gate mux: the ripple carry is not restored from bit to bit, which is what the
  rca4 carry delay against STA shows).
- `fa_tgh25`: `fa_tgh21` with the restoring stage inside the cell, two inverters from the TG mux node to
  COUT (4 devices, 3 columns: 20 columns against 17); every bit restores the carry, the stack adds none.
- `fa_ptl8r`: `fa_ptl8` with its two Schmitt buffers inside the cell, `schmitt_buf_hl` on SUM (weak low)
  and `schmitt_buf_lh` on COUT (weak high): the carry is restored in every bit, the stack adds none.
  The cell beside `fa_ptl8` (`reports/comparison.md`, avens_s8, 0.5 V, extracted, the cell bench):

| corner | fa_ptl8 area um^2 | fa_ptl8r area um^2 | fa_ptl8 worst delay | fa_ptl8r worst delay | fa_ptl8 energy fJ | fa_ptl8r energy fJ |
|---|---|---|---|---|---|---|
| tt | 42.54 | 68.82 | 5.26 us (CINr->COUT) | 17.96 us (Af->COUT) | 177.47 | 179.88 |
| ss | 42.54 | 68.82 | 29.80 us (Af->COUT) | 104.01 us (Af->COUT) | 335.71 | 338.13 |

`fa_ptl8` itself fails the cell's levels (reports/swing.md); the energy of both is mostly the static
contention current of the pass network, not the buffers.

## Four sky130_fd_sc_hd__fa_1 in a row, the same bench

The kit's own fa_1 layout extracted with R and C by the same Magic flow (as `avens/compare.py` does),
four chained COUT -> CIN, on the rca4 vectors above; 25 C, 5 fF per output; period 4x the
comparison's per-cell period (`avens/compare.py` KIT_PERIOD), period/50 (1.8 V) or period/100 (0.5 V) per step. No STA column
(the kit has no Liberty at 0.5 V).

| chain | VDD | corner | area um^2 | vectors | period | levels ok | lowest high / highest low V | carry delay sim | worst delay (arc) | energy per add fJ | job s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 x sky130_fd_sc_hd__fa_1 | 1.8 | tt | 80.1 | 60 + 64 | 40.00 ns | ok | 1.7995 / 0.00122 | 1.77 ns (CIN0f->COUT3f) | 1.96 ns (CIN0f->SUM3r) | 121.70 | 151 |
| 4 x sky130_fd_sc_hd__fa_1 | 1.8 | ss | 80.1 | 60 + 64 | 80.00 ns | ok | 1.7995 / 0.00156 | 2.45 ns (CIN0f->COUT3f) | 2.69 ns (CIN0f->SUM3r) | 119.76 | 151 |
| 4 x sky130_fd_sc_hd__fa_1 | 0.5 | tt | 80.1 | 60 + 64 | 80.000 us | ok | 0.5000 / 0.00000 | 23.338 us (CIN0f->COUT3f) | 25.887 us (A0f->SUM3r) | 8.30 | 96 |
| 4 x sky130_fd_sc_hd__fa_1 | 0.5 | ss | 80.1 | 60 + 64 | 800.000 us | ok | 0.5000 / 0.00008 | 294.170 us (CIN0f->COUT3f) | 327.962 us (CIN0f->SUM3r) | 8.12 | 96 |

## Failures of `make stacks`

None.
