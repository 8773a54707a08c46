# 4-bit stacks (issue 14)

Written by `make stacks` (`python -m avens stacks-report`), which `make test` runs. Adders stacked (`ADDERS`
in `avens/stack.py`, one line per adder): `fa_mirror28`, `fa_tgh21`, `fa_tgh25`, `fa_tg20`, `fa_ptl8r`. Stacks that pass,
built by `make stacks`: `rca4_fa_mirror28`, `csa4_fa_mirror28`, `csa4_fa_tgh21`, `rca4_fa_tgh25`, `csa4_fa_tgh25`, `rca4_fa_tg20`, `csa4_fa_tg20`. Stacks that fail (`FAILING`, built by
`make stacks-failing` in every slice and by `make test` in avens_s8; a test keeps each there only while it still fails): `rca4_fa_tgh21`, `rca4_fa_ptl8r`, `csa4_fa_ptl8r`.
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
| rca4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.223 us (CIN0f->COUT3f) | 1.160 us | 1.054 | 1.331 us (CIN0f->SUM3r) | 9.48 | 100 |
| rca4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00002 | 6.069 us (CIN0r->COUT3r) | 5.810 us | 1.045 | 6.579 us (A0r->SUM3f) | 9.61 | 100 |
| csa4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 278.89 ns (CIN1f->COUT1f) | 261.86 ns | 1.065 | 410.22 ns (B2f->SUM2r) | 8.65 | 69 |
| csa4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.370 us (CIN1r->COUT1r) | 1.307 us | 1.048 | 1.960 us (A0r->SUM0f) | 8.66 | 69 |
| csa4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 132.56 ns (CIN1f->COUT1f) | 122.06 ns | 1.086 | 659.38 ns (A1r->SUM1r) | 9.27 | 52 |
| csa4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 789.85 ns (CIN1f->COUT1f) | 732.00 ns | 1.079 | 2.457 us (A2r->SUM2f) | 9.14 | 52 |
| rca4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00003 | 1.826 us (CIN0r->COUT3r) | 1.868 us | 0.977 | 2.117 us (A0r->COUT3r) | 9.84 | 79 |
| rca4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00008 | 7.617 us (CIN0f->COUT3f) | 7.381 us | 1.032 | 8.961 us (A0f->COUT3f) | 9.87 | 79 |
| csa4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 332.89 ns (CIN3r->COUT3r) | 306.80 ns | 1.085 | 770.78 ns (A2r->COUT2r) | 12.12 | 67 |
| csa4_fa_tgh25 | avens_s8 | 10.12 x 10.88 | 110.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.583 us (CIN3f->COUT3f) | 1.428 us | 1.109 | 3.291 us (B2r->COUT2r) | 11.98 | 67 |
| rca4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00007 | 1.498 us (CIN0r->COUT3r) | 1.822 us | 0.822 | 2.026 us (A0r->SUM3f) | 9.20 | 60 |
| rca4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00004 | 6.055 us (CIN0f->COUT3f) | 6.513 us | 0.930 | 8.438 us (A0r->SUM3f) | 9.07 | 60 |
| csa4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 101.83 ns (CIN2r->COUT2r) | 92.48 ns | 1.101 | 610.06 ns (B2f->SUM2r) | 11.31 | 45 |
| csa4_fa_tg20 | avens_s8 | 11.96 x 10.88 | 130.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 401.84 ns (CIN2r->COUT2r) | 373.70 ns | 1.075 | 2.340 us (B1f->SUM1r) | 11.19 | 45 |
| rca4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.229 us (CIN0f->COUT3f) | 1.171 us | 1.049 | 1.338 us (A0f->SUM3r) | 9.59 | 104 |
| rca4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00002 | 6.062 us (CIN0r->COUT3r) | 5.844 us | 1.037 | 6.585 us (A0r->SUM3f) | 9.71 | 104 |
| csa4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 275.24 ns (CIN2f->COUT2f) | 261.16 ns | 1.054 | 408.42 ns (B2f->SUM2r) | 8.57 | 70 |
| csa4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.349 us (CIN1r->COUT1r) | 1.303 us | 1.035 | 1.954 us (A0r->SUM0f) | 8.58 | 70 |
| csa4_fa_tgh21 | avens_s10 | 8.74 x 13.60 | 118.9 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 129.94 ns (CIN1f->COUT1f) | 121.66 ns | 1.068 | 672.85 ns (A1r->SUM1r) | 9.36 | 47 |
| csa4_fa_tgh21 | avens_s10 | 8.74 x 13.60 | 118.9 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 778.54 ns (CIN1f->COUT1f) | 733.40 ns | 1.062 | 2.499 us (A2r->SUM2f) | 9.22 | 47 |
| rca4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00003 | 1.885 us (CIN0r->COUT3r) | 1.929 us | 0.977 | 2.192 us (A0r->COUT3r) | 10.04 | 84 |
| rca4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00007 | 7.812 us (CIN0f->COUT3f) | 7.679 us | 1.017 | 9.325 us (A0f->COUT3f) | 10.06 | 84 |
| csa4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 339.99 ns (CIN3r->COUT3r) | 315.02 ns | 1.079 | 776.72 ns (A2r->COUT2r) | 12.20 | 63 |
| csa4_fa_tgh25 | avens_s10 | 10.12 x 13.60 | 137.6 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.618 us (CIN3f->COUT3f) | 1.480 us | 1.094 | 3.302 us (B2r->COUT2r) | 12.00 | 63 |
| rca4_fa_tg20 | avens_s10 | 11.96 x 13.60 | 162.7 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00007 | 1.477 us (CIN0r->COUT3r) | 1.851 us | 0.798 | 2.016 us (A0r->SUM3f) | 9.17 | 65 |
| rca4_fa_tg20 | avens_s10 | 11.96 x 13.60 | 162.7 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00004 | 5.975 us (CIN0f->COUT3f) | 6.599 us | 0.906 | 8.435 us (A0r->SUM3f) | 9.06 | 65 |
| csa4_fa_tg20 | avens_s10 | 11.96 x 13.60 | 162.7 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 101.33 ns (CIN2r->COUT2r) | 92.69 ns | 1.093 | 617.64 ns (B2f->SUM2r) | 11.35 | 49 |
| csa4_fa_tg20 | avens_s10 | 11.96 x 13.60 | 162.7 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 400.51 ns (CIN2r->COUT2r) | 374.50 ns | 1.069 | 2.377 us (B1f->SUM1r) | 11.24 | 49 |
| rca4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.259 us (CIN0f->COUT3f) | 1.199 us | 1.050 | 1.372 us (A0f->SUM3r) | 9.83 | 112 |
| rca4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00003 | 6.107 us (CIN0r->COUT3r) | 5.961 us | 1.024 | 6.683 us (A0r->SUM3f) | 9.92 | 112 |
| csa4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 276.74 ns (CIN2f->COUT2f) | 263.96 ns | 1.048 | 412.55 ns (B2f->SUM2r) | 8.63 | 79 |
| csa4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.359 us (CIN1r->COUT1r) | 1.317 us | 1.032 | 1.968 us (A0r->SUM0f) | 8.64 | 79 |
| csa4_fa_tgh21 | avens_s12 | 8.74 x 16.32 | 142.6 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 129.03 ns (CIN1f->COUT1f) | 121.78 ns | 1.060 | 687.72 ns (A1r->SUM1r) | 9.52 | 56 |
| csa4_fa_tgh21 | avens_s12 | 8.74 x 16.32 | 142.6 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 776.54 ns (CIN1f->COUT1f) | 737.70 ns | 1.053 | 2.551 us (A2r->SUM2f) | 9.37 | 56 |
| rca4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00003 | 1.960 us (CIN0r->COUT3r) | 1.995 us | 0.983 | 2.279 us (A0r->COUT3r) | 10.31 | 86 |
| rca4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00007 | 8.111 us (CIN0f->COUT3f) | 7.979 us | 1.016 | 9.568 us (A0f->COUT3f) | 10.29 | 86 |
| csa4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.4999 / 0.00002 | 346.77 ns (CIN3r->COUT3r) | 323.82 ns | 1.071 | 791.35 ns (A2r->COUT2r) | 12.44 | 63 |
| csa4_fa_tgh25 | avens_s12 | 10.12 x 16.32 | 165.2 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.651 us (CIN3f->COUT3f) | 1.536 us | 1.075 | 3.337 us (B2r->COUT2r) | 12.23 | 63 |
| rca4_fa_tg20 | avens_s12 | 11.96 x 16.32 | 195.2 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4999 / 0.00007 | 1.512 us (CIN0r->COUT3r) | 1.890 us | 0.800 | 2.064 us (A0r->SUM3f) | 9.33 | 70 |
| rca4_fa_tg20 | avens_s12 | 11.96 x 16.32 | 195.2 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00005 | 6.107 us (CIN0f->COUT3f) | 6.732 us | 0.907 | 8.586 us (A0r->SUM3f) | 9.22 | 70 |
| csa4_fa_tg20 | avens_s12 | 11.96 x 16.32 | 195.2 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 101.62 ns (CIN2r->COUT2r) | 93.36 ns | 1.088 | 628.64 ns (B2f->SUM2r) | 11.51 | 55 |
| csa4_fa_tg20 | avens_s12 | 11.96 x 16.32 | 195.2 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 401.83 ns (CIN2r->COUT2r) | 376.90 ns | 1.066 | 2.419 us (B1f->SUM1r) | 11.41 | 55 |

## Failing stacks (`make stacks-failing`)

Built and checked exactly as above; each fails for the measured reasons listed under the table.

| stack | slice | size um | area um^2 | Magic DRC | KLayout DRC | LVS | vectors | corner | period | levels ok | lowest high / highest low V | carry delay sim | STA | sim/STA | worst delay (arc) | energy per add fJ | job s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rca4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.4997 / 0.00012 | 1.454 us (CIN0f->COUT3f) | 1.876 us | 0.775 | 2.226 us (A0r->SUM3f) | 6.84 | 73 |
| rca4_fa_tgh21 | avens_s8 | 8.74 x 10.88 | 95.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00007 | 7.528 us (CIN0f->COUT3f) | 11.668 us | 0.645 | 9.329 us (A0r->SUM3f) | 6.81 | 73 |
| rca4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 60 + 64 | tt | 40.000 us | FAIL | -0.0000 / 0.00749 | 38.945 us (CIN0r->COUT3r) | - | - | 38.945 us (CIN0r->COUT3r) | 2218.47 | 444 |
| rca4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 60 + 64 | ss | 400.000 us | ok | 0.4957 / 0.00796 | 271.750 us (CIN0r->COUT3r) | - | - | 271.750 us (CIN0r->COUT3r) | 4214.09 | 444 |
| csa4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 25 + 64 | tt | 20.000 us | ok | 0.4998 / 0.00131 | 11.836 us (CIN1r->COUT1r) | - | - | 18.001 us (B2f->COUT2f) | 631.77 | 280 |
| csa4_fa_ptl8r | avens_s8 | 26.22 x 10.88 | 285.3 | 0 | 0 | match | 25 + 64 | ss | 200.000 us | ok | 0.4997 / 0.00246 | 66.529 us (CIN1r->COUT1r) | - | - | 103.425 us (A2f->COUT2f) | 1189.63 | 280 |
| rca4_fa_tgh21 | avens_s10 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| rca4_fa_ptl8r | avens_s10 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| csa4_fa_ptl8r | avens_s10 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| rca4_fa_tgh21 | avens_s12 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| rca4_fa_ptl8r | avens_s12 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |
| csa4_fa_ptl8r | avens_s12 | not built here (`make stacks-failing`) | | | | | | | | | | | | | | | |

- avens_s8__rca4_fa_tgh21: ss: carry delay 7.528 us (CIN0f->COUT3f) is 0.645x OpenSTA's 11.668 us, outside 0.75-1.33
- avens_s8__rca4_fa_ptl8r: tt: 14 vector checks fail, first vector 1 011010101: COUT3=0.000 V, model 1; vector 4 101010101: COUT3=0.000 V, model 1; tt: OpenSTA on avens_s8__rca4_fa_ptl8r (tt): no path CIN0 -> COUT3 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF)); ss: OpenSTA on avens_s8__rca4_fa_ptl8r (ss): no path CIN0 -> COUT3 (avens_s8__ss_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF))
- avens_s8__csa4_fa_ptl8r: tt: OpenSTA on avens_s8__csa4_fa_ptl8r (tt): no path CIN0 -> COUT0 (avens_s8__tt_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF)); ss: OpenSTA on avens_s8__csa4_fa_ptl8r (ss): no path CIN0 -> COUT0 (avens_s8__ss_025C_0v50.lib: avens_s8__fa_ptl8r not characterized: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF))

What fails, read from the numbers above (measurements behind it: README, "Stacks"):
- `rca4_fa_tgh21`: CIN is a transmission-gate input and COUT a transmission-gate mux output, so CIN0 -> COUT3
  crosses four gates in series with no restoring stage, one RC network. Since issue 24 (every side state, ideal
  ramps, what CIN passes to in its capacitance) OpenSTA's sum of the four arcs is above the simulation (it was
  below, 1.34-1.43x, when CIN was characterized through an inv_2): at ss the chain is 0.65x OpenSTA's, below
  the 0.75 the stacks allow. `fa_tg20`'s stacks pass since then; `fa_tgh25` (`fa_tgh21` with its carry
  restored by two inverters) passes.
- `fa_ptl8r`: its Liberty has no timing (dont_use: COUT cannot drive 5 fF within max_transition even from
  the fastest input edge), so OpenSTA finds no path; `rca4_fa_ptl8r` also fails its vectors at tt: the 4-bit
  ripple needs more than the period (2 x the cell's), COUT3 has not risen at the end of some vectors.

## Where the restoring buffers go, and what they cost

- `fa_mirror28`, `fa_tgh21`, `fa_tg20`: full swing, no buffers (`fa_tgh21`'s and `fa_tg20`'s COUT is the
  output of a transmission-gate mux: the ripple carry is not restored from bit to bit).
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
| 4 x sky130_fd_sc_hd__fa_1 | 1.8 | tt | 80.1 | 60 + 64 | 40.00 ns | ok | 1.7995 / 0.00122 | 1.77 ns (CIN0f->COUT3f) | 1.96 ns (CIN0f->SUM3r) | 121.70 | 70 |
| 4 x sky130_fd_sc_hd__fa_1 | 1.8 | ss | 80.1 | 60 + 64 | 80.00 ns | ok | 1.7995 / 0.00156 | 2.45 ns (CIN0f->COUT3f) | 2.69 ns (CIN0f->SUM3r) | 119.76 | 70 |
| 4 x sky130_fd_sc_hd__fa_1 | 0.5 | tt | 80.1 | 60 + 64 | 80.000 us | ok | 0.5000 / 0.00000 | 23.338 us (CIN0f->COUT3f) | 25.887 us (A0f->SUM3r) | 8.30 | 112 |
| 4 x sky130_fd_sc_hd__fa_1 | 0.5 | ss | 80.1 | 60 + 64 | 800.000 us | ok | 0.5000 / 0.00008 | 294.170 us (CIN0f->COUT3f) | 327.962 us (CIN0f->SUM3r) | 8.11 | 112 |

## Failures of `make stacks`

None.
