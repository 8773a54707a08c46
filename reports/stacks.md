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
| rca4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.223 us (CIN0f->COUT3f) | 1.150 us | 1.064 | 1.331 us (CIN0f->SUM3r) | 9.48 | 70 |
| rca4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00002 | 6.069 us (CIN0r->COUT3r) | 5.726 us | 1.060 | 6.579 us (A0r->SUM3f) | 9.61 | 70 |
| csa4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 278.89 ns (CIN1f->COUT1f) | 261.72 ns | 1.066 | 410.22 ns (B2f->SUM2r) | 8.65 | 54 |
| csa4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.370 us (CIN1r->COUT1r) | 1.307 us | 1.048 | 1.960 us (A0r->SUM0f) | 8.66 | 54 |
| csa4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 132.56 ns (CIN1f->COUT1f) | 151.04 ns | 0.878 | 659.38 ns (A1r->SUM1r) | 9.27 | 39 |
| csa4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 789.85 ns (CIN1f->COUT1f) | 887.10 ns | 0.890 | 2.457 us (A2r->SUM2f) | 9.14 | 39 |
| rca4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00003 | 1.826 us (CIN0r->COUT3r) | 1.527 us | 1.196 | 2.117 us (A0r->COUT3r) | 9.84 | 56 |
| rca4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00008 | 7.617 us (CIN0f->COUT3f) | 6.771 us | 1.125 | 8.961 us (A0f->COUT3f) | 9.87 | 56 |
| csa4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 332.89 ns (CIN3r->COUT3r) | 337.91 ns | 0.985 | 770.78 ns (A2r->COUT2r) | 12.12 | 38 |
| csa4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.583 us (CIN3f->COUT3f) | 1.599 us | 0.990 | 3.291 us (B2r->COUT2r) | 11.98 | 38 |
| rca4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.229 us (CIN0f->COUT3f) | 1.161 us | 1.059 | 1.338 us (A0f->SUM3r) | 9.59 | 55 |
| rca4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00002 | 6.062 us (CIN0r->COUT3r) | 5.760 us | 1.052 | 6.585 us (A0r->SUM3f) | 9.71 | 55 |
| csa4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 275.24 ns (CIN2f->COUT2f) | 261.02 ns | 1.054 | 408.42 ns (B2f->SUM2r) | 8.57 | 41 |
| csa4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.349 us (CIN1r->COUT1r) | 1.303 us | 1.035 | 1.954 us (A0r->SUM0f) | 8.58 | 41 |
| csa4_fa_tgh21 | avens_s10 | 8.74 x 13.60 | 118.9 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 129.94 ns (CIN1f->COUT1f) | 151.59 ns | 0.857 | 672.85 ns (A1r->SUM1r) | 9.36 | 29 |
| csa4_fa_tgh21 | avens_s10 | 8.74 x 13.60 | 118.9 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 778.54 ns (CIN1f->COUT1f) | 893.00 ns | 0.872 | 2.499 us (A2r->SUM2f) | 9.22 | 29 |
| rca4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00003 | 1.885 us (CIN0r->COUT3r) | 1.589 us | 1.186 | 2.192 us (A0r->COUT3r) | 10.04 | 50 |
| rca4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00007 | 7.812 us (CIN0f->COUT3f) | 7.060 us | 1.106 | 9.325 us (A0f->COUT3f) | 10.06 | 50 |
| csa4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 339.99 ns (CIN3r->COUT3r) | 348.47 ns | 0.976 | 776.72 ns (A2r->COUT2r) | 12.20 | 38 |
| csa4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.618 us (CIN3f->COUT3f) | 1.660 us | 0.975 | 3.302 us (B2r->COUT2r) | 12.00 | 38 |
| rca4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.259 us (CIN0f->COUT3f) | 1.188 us | 1.059 | 1.372 us (A0f->SUM3r) | 9.83 | 58 |
| rca4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00003 | 6.107 us (CIN0r->COUT3r) | 5.876 us | 1.039 | 6.683 us (A0r->SUM3f) | 9.92 | 58 |
| csa4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 276.74 ns (CIN2f->COUT2f) | 263.82 ns | 1.049 | 412.55 ns (B2f->SUM2r) | 8.63 | 42 |
| csa4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.359 us (CIN1r->COUT1r) | 1.317 us | 1.032 | 1.968 us (A0r->SUM0f) | 8.64 | 42 |
| csa4_fa_tgh21 | avens_s12 | 8.74 x 16.32 | 142.6 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 129.03 ns (CIN1f->COUT1f) | 152.79 ns | 0.845 | 687.72 ns (A1r->SUM1r) | 9.52 | 32 |
| csa4_fa_tgh21 | avens_s12 | 8.74 x 16.32 | 142.6 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 776.54 ns (CIN1f->COUT1f) | 902.50 ns | 0.860 | 2.551 us (A2r->SUM2f) | 9.37 | 32 |
| rca4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00003 | 1.960 us (CIN0r->COUT3r) | 1.654 us | 1.185 | 2.279 us (A0r->COUT3r) | 10.31 | 55 |
| rca4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00007 | 8.111 us (CIN0f->COUT3f) | 7.393 us | 1.097 | 9.568 us (A0f->COUT3f) | 10.29 | 55 |
| csa4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 346.77 ns (CIN3r->COUT3r) | 359.60 ns | 0.964 | 791.35 ns (A2r->COUT2r) | 12.44 | 42 |
| csa4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.651 us (CIN3f->COUT3f) | 1.729 us | 0.955 | 3.337 us (B2r->COUT2r) | 12.23 | 42 |

## Failing stacks (`make stacks-failing`)

Built and checked exactly as above; each fails for the measured reasons listed under the table.

| stack | slice | size um | area um^2 | Magic DRC | KLayout DRC | LVS | vectors | corner | period | levels ok | lowest high / highest low V | carry delay sim | STA | sim/STA | worst delay (arc) | energy per add fJ | job s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rca4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4997 / 0.00012 | 1.454 us (CIN0f->COUT3f) | 1.019 us | 1.427 | 2.226 us (A0r->SUM3f) | 6.84 | 37 |
| rca4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00007 | 7.528 us (CIN0f->COUT3f) | 5.623 us | 1.339 | 9.329 us (A0r->SUM3f) | 6.82 | 37 |
| rca4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00007 | 1.498 us (CIN0r->COUT3r) | 998.84 ns | 1.500 | 2.026 us (A0r->SUM3f) | 9.20 | 36 |
| rca4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00004 | 6.055 us (CIN0f->COUT3f) | 3.465 us | 1.747 | 8.438 us (A0r->SUM3f) | 9.07 | 36 |
| csa4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 101.83 ns (CIN2r->COUT2r) | 129.15 ns | 0.788 | 610.06 ns (B2f->SUM2r) | 11.31 | 28 |
| csa4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 401.84 ns (CIN2r->COUT2r) | 555.60 ns | 0.723 | 2.340 us (B1f->SUM1r) | 11.19 | 28 |
| rca4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 60 + 64 | tt | 40.000 us | FAIL | -0.0000 / 0.00749 | 38.945 us (CIN0r->COUT3r) | - | - | 38.945 us (CIN0r->COUT3r) | 2218.48 | 198 |
| rca4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 60 + 64 | ss | 400.000 us | ok | 0.4957 / 0.00337 | 273.021 us (CIN0r->COUT3r) | 280.276 us | 0.974 | 273.021 us (CIN0r->COUT3r) | 4212.73 | 198 |
| csa4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 25 + 64 | tt | 20.000 us | ok | 0.4998 / 0.00131 | 11.836 us (CIN1r->COUT1r) | - | - | 18.001 us (B2f->COUT2f) | 631.77 | 121 |
| csa4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 25 + 64 | ss | 200.000 us | ok | 0.4997 / 0.00246 | 66.529 us (CIN1r->COUT1r) | 66.430 us | 1.001 | 103.425 us (A2f->COUT2f) | 1189.64 | 121 |
| rca4_fa_tgh21 | avens_s10 | 8.74 x 13.60 | 118.9 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4996 / 0.00012 | 1.480 us (CIN0f->COUT3f) | 1.035 us | 1.430 | 2.276 us (A0r->SUM3f) | 6.95 | 39 |
| rca4_fa_tgh21 | avens_s10 | 8.74 x 13.60 | 118.9 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00008 | 7.647 us (CIN0f->COUT3f) | 5.696 us | 1.343 | 9.516 us (A0r->SUM3f) | 6.93 | 39 |
| rca4_fa_tg20 | avens_s10 | 11.96 x 13.60 | 162.7 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00007 | 1.477 us (CIN0r->COUT3r) | 1.018 us | 1.452 | 2.016 us (A0r->SUM3f) | 9.17 | 37 |
| rca4_fa_tg20 | avens_s10 | 11.96 x 13.60 | 162.7 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00004 | 5.975 us (CIN0f->COUT3f) | 3.538 us | 1.689 | 8.435 us (A0r->SUM3f) | 9.06 | 37 |
| csa4_fa_tg20 | avens_s10 | 11.96 x 13.60 | 162.7 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 101.33 ns (CIN2r->COUT2r) | 130.51 ns | 0.776 | 617.64 ns (B2f->SUM2r) | 11.35 | 29 |
| csa4_fa_tg20 | avens_s10 | 11.96 x 13.60 | 162.7 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 400.51 ns (CIN2r->COUT2r) | 562.70 ns | 0.712 | 2.377 us (B1f->SUM1r) | 11.24 | 29 |
| rca4_fa_ptl8r | avens_s10 | 26.22 x 13.60 | 356.6 | 0 | 0 | match | 60 + 64 | tt | 40.000 us | FAIL | -0.0005 / 0.00788 | 39.209 us (CIN0r->COUT3r) | - | - | 39.209 us (CIN0r->COUT3r) | 2218.44 | 194 |
| rca4_fa_ptl8r | avens_s10 | 26.22 x 13.60 | 356.6 | 0 | 0 | match | 60 + 64 | ss | 400.000 us | ok | 0.4966 / 0.00469 | 274.421 us (CIN0r->COUT3r) | 284.315 us | 0.965 | 274.421 us (CIN0r->COUT3r) | 4214.01 | 194 |
| csa4_fa_ptl8r | avens_s10 | 26.22 x 13.60 | 356.6 | 0 | 0 | match | 25 + 64 | tt | 20.000 us | ok | 0.4998 / 0.00075 | 11.985 us (CIN1r->COUT1r) | - | - | 18.284 us (B2f->COUT2f) | 631.62 | 122 |
| csa4_fa_ptl8r | avens_s10 | 26.22 x 13.60 | 356.6 | 0 | 0 | match | 25 + 64 | ss | 200.000 us | ok | 0.4997 / 0.00213 | 67.293 us (CIN1r->COUT1r) | 67.375 us | 0.999 | 105.221 us (A3f->COUT3f) | 1189.54 | 122 |
| rca4_fa_tgh21 | avens_s12 | 8.74 x 16.32 | 142.6 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4995 / 0.00012 | 1.517 us (CIN0f->COUT3f) | 1.059 us | 1.433 | 2.350 us (A0r->SUM3f) | 7.12 | 35 |
| rca4_fa_tgh21 | avens_s12 | 8.74 x 16.32 | 142.6 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00009 | 7.814 us (CIN0f->COUT3f) | 5.806 us | 1.346 | 9.837 us (A0r->SUM3f) | 7.10 | 35 |
| rca4_fa_tg20 | avens_s12 | 11.96 x 16.32 | 195.2 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00007 | 1.512 us (CIN0r->COUT3r) | 1.044 us | 1.448 | 2.064 us (A0r->SUM3f) | 9.33 | 35 |
| rca4_fa_tg20 | avens_s12 | 11.96 x 16.32 | 195.2 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00005 | 6.107 us (CIN0f->COUT3f) | 3.634 us | 1.680 | 8.586 us (A0r->SUM3f) | 9.22 | 35 |
| csa4_fa_tg20 | avens_s12 | 11.96 x 16.32 | 195.2 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 101.62 ns (CIN2r->COUT2r) | 132.45 ns | 0.767 | 628.64 ns (B2f->SUM2r) | 11.51 | 26 |
| csa4_fa_tg20 | avens_s12 | 11.96 x 16.32 | 195.2 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 401.83 ns (CIN2r->COUT2r) | 572.50 ns | 0.702 | 2.419 us (B1f->SUM1r) | 11.41 | 26 |
| rca4_fa_ptl8r | avens_s12 | 26.22 x 16.32 | 427.9 | 0 | 0 | match | 60 + 64 | tt | 40.000 us | FAIL | -0.0221 / 0.12915 | 39.250 us (CIN0r->COUT3r) | - | - | 39.250 us (CIN0r->COUT3r) | 2219.99 | 189 |
| rca4_fa_ptl8r | avens_s12 | 26.22 x 16.32 | 427.9 | 0 | 0 | match | 60 + 64 | ss | 400.000 us | ok | 0.4967 / 0.00513 | 284.487 us (CIN0r->COUT3r) | 288.858 us | 0.985 | 284.487 us (CIN0r->COUT3r) | 4214.40 | 189 |
| csa4_fa_ptl8r | avens_s12 | 26.22 x 16.32 | 427.9 | 0 | 0 | match | 25 + 64 | tt | 20.000 us | ok | 0.4998 / 0.00197 | 12.168 us (CIN1r->COUT1r) | - | - | 18.605 us (B2f->COUT2f) | 631.68 | 122 |
| csa4_fa_ptl8r | avens_s12 | 26.22 x 16.32 | 427.9 | 0 | 0 | match | 25 + 64 | ss | 200.000 us | ok | 0.4997 / 0.00165 | 68.443 us (CIN2r->COUT2r) | 68.505 us | 0.999 | 107.064 us (A0f->COUT0f) | 1189.63 | 122 |

- avens_s8__rca4_fa_tgh21: tt: carry delay 1.454 us (CIN0f->COUT3f) is 1.427x OpenSTA's 1.019 us, outside 0.75-1.33; ss: carry delay 7.528 us (CIN0f->COUT3f) is 1.339x OpenSTA's 5.623 us, outside 0.75-1.33
- avens_s8__rca4_fa_tg20: tt: carry delay 1.498 us (CIN0r->COUT3r) is 1.500x OpenSTA's 998.84 ns, outside 0.75-1.33; ss: carry delay 6.055 us (CIN0f->COUT3f) is 1.747x OpenSTA's 3.465 us, outside 0.75-1.33
- avens_s8__csa4_fa_tg20: ss: carry delay 401.84 ns (CIN2r->COUT2r) is 0.723x OpenSTA's 555.60 ns, outside 0.75-1.33
- avens_s8__rca4_fa_ptl8r: tt: 14 vector checks fail, first vector 1 011010101: COUT3=0.000 V, model 1; vector 4 101010101: COUT3=0.000 V, model 1; tt: OpenSTA on avens_s8__rca4_fa_ptl8r (tt): no path CIN0 -> COUT3 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 438.6 ns, interpolated 492 ns (12.2% > 10%, SPEC 6))
- avens_s8__csa4_fa_ptl8r: tt: OpenSTA on avens_s8__csa4_fa_ptl8r (tt): no path CIN0 -> COUT0 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 438.6 ns, interpolated 492 ns (12.2% > 10%, SPEC 6))
- avens_s10__rca4_fa_tgh21: tt: carry delay 1.480 us (CIN0f->COUT3f) is 1.430x OpenSTA's 1.035 us, outside 0.75-1.33; ss: carry delay 7.647 us (CIN0f->COUT3f) is 1.343x OpenSTA's 5.696 us, outside 0.75-1.33
- avens_s10__rca4_fa_tg20: tt: carry delay 1.477 us (CIN0r->COUT3r) is 1.452x OpenSTA's 1.018 us, outside 0.75-1.33; ss: carry delay 5.975 us (CIN0f->COUT3f) is 1.689x OpenSTA's 3.538 us, outside 0.75-1.33
- avens_s10__csa4_fa_tg20: ss: carry delay 400.51 ns (CIN2r->COUT2r) is 0.712x OpenSTA's 562.70 ns, outside 0.75-1.33
- avens_s10__rca4_fa_ptl8r: tt: 15 vector checks fail, first vector 1 011010101: COUT3=0.000 V, model 1; vector 4 101010101: COUT3=-0.000 V, model 1; tt: OpenSTA on avens_s10__rca4_fa_ptl8r (tt): no path CIN0 -> COUT3 (avens_s10__tt_025C_0v50.lib: avens_s10__fa_ptl8r not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 443.5 ns, interpolated 496.9 ns (12.0% > 10%, SPEC 6))
- avens_s10__csa4_fa_ptl8r: tt: OpenSTA on avens_s10__csa4_fa_ptl8r (tt): no path CIN0 -> COUT0 (avens_s10__tt_025C_0v50.lib: avens_s10__fa_ptl8r not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 443.5 ns, interpolated 496.9 ns (12.0% > 10%, SPEC 6))
- avens_s12__rca4_fa_tgh21: tt: carry delay 1.517 us (CIN0f->COUT3f) is 1.433x OpenSTA's 1.059 us, outside 0.75-1.33; ss: carry delay 7.814 us (CIN0f->COUT3f) is 1.346x OpenSTA's 5.806 us, outside 0.75-1.33
- avens_s12__rca4_fa_tg20: tt: carry delay 1.512 us (CIN0r->COUT3r) is 1.448x OpenSTA's 1.044 us, outside 0.75-1.33; ss: carry delay 6.107 us (CIN0f->COUT3f) is 1.680x OpenSTA's 3.634 us, outside 0.75-1.33
- avens_s12__csa4_fa_tg20: ss: carry delay 401.83 ns (CIN2r->COUT2r) is 0.702x OpenSTA's 572.50 ns, outside 0.75-1.33
- avens_s12__rca4_fa_ptl8r: tt: 18 vector checks fail, first vector 1 011010101: SUM3=0.129 V, model 0; vector 1 011010101: COUT3=-0.000 V, model 1; tt: OpenSTA on avens_s12__rca4_fa_ptl8r (tt): no path CIN0 -> COUT3 (avens_s12__tt_025C_0v50.lib: avens_s12__fa_ptl8r not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 450.4 ns, interpolated 504.1 ns (11.9% > 10%, SPEC 6))
- avens_s12__csa4_fa_ptl8r: tt: OpenSTA on avens_s12__csa4_fa_ptl8r (tt): no path CIN0 -> COUT0 (avens_s12__tt_025C_0v50.lib: avens_s12__fa_ptl8r not characterized: its tables miss the cell between grid points: CIN->SUM cell_rise simulated 450.4 ns, interpolated 504.1 ns (11.9% > 10%, SPEC 6))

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
| 4 x sky130_fd_sc_hd__fa_1 | 1.8 | tt | 80.1 | 60 + 64 | 40.00 ns | ok | 1.7995 / 0.00122 | 1.77 ns (CIN0f->COUT3f) | 1.96 ns (CIN0f->SUM3r) | 121.70 | 64 |
| 4 x sky130_fd_sc_hd__fa_1 | 1.8 | ss | 80.1 | 60 + 64 | 80.00 ns | ok | 1.7995 / 0.00156 | 2.45 ns (CIN0f->COUT3f) | 2.69 ns (CIN0f->SUM3r) | 119.76 | 64 |
| 4 x sky130_fd_sc_hd__fa_1 | 0.5 | tt | 80.1 | 60 + 64 | 80.000 us | ok | 0.5000 / 0.00000 | 23.338 us (CIN0f->COUT3f) | 25.887 us (A0f->SUM3r) | 8.30 | 86 |
| 4 x sky130_fd_sc_hd__fa_1 | 0.5 | ss | 80.1 | 60 + 64 | 800.000 us | ok | 0.5000 / 0.00008 | 294.170 us (CIN0f->COUT3f) | 327.962 us (CIN0f->SUM3r) | 8.12 | 86 |

## Failures of `make stacks`

None.
