# 4-bit stacks (issue 14)

Written by `make stacks` (`python -m avens stacks-report`), which `make test` runs. Stacks built now: `rca4_fa_mirror28`, `csa4_fa_mirror28` (`ADDERS` in `avens/stack.py`: one line per adder).
Not stacked yet: the reduced-swing adders (`fa_ptl8`, `fa_ptl10`, `fa_gdi12`, `fa_serf`), which are being
re-sized with Schmitt-restored variants (`fa_<kind>r`), and the transmission-gate adders, on other
branches; a stack of one is a line in `ADDERS` once it passes as a cell (the restored variants carry
their buffers inside, so the stack itself adds none). The generator already wires every adder of the
library as rca4 and csa4 (`tests/test_stacks.py`); tried by hand, those of `fa_serf`, `fa_ptl8`, `fa_ptl10`
and `fa_gdi12` were clean in both DRC decks and matched LVS in all three slices (not simulated).

Each stack is four bits abutted vertically, bit i+1 mirrored about x so that neighbours share a rail, every
bit `tap | adder | tap` (latch-up distance met in every bit). The ripple carry COUT(i) -> CIN(i+1) is a Z
over the cells (no router): a drop (mcon, met1 pad, via1) on a met1 grid point of each pin, along COUT's
track, one column up (or down) and along CIN's track; in met2 where that fits, else with its column, or all
of it, in met3 (via2 at the bends); the cheapest legal Z per link, an earlier link taking its next one if it
leaves a later link none. Per-bit inputs leave on met2 along their own slice track to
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
worst path over the same pins (the sum of the Liberty arcs along the chain). Energy per add: what VDD
and the input drivers deliver over the whole vector walk, per vector. The simulations take at most
period/50 per step with KLU (the cells: period/200); checked on avens_s8 rca4 at tt: carry delay
1.223 us here, 1.222 us with an 8 us period and period/400 (20 ns steps).

| stack | slice | size um | area um^2 | Magic DRC | KLayout DRC | LVS | vectors | corner | period | levels ok | lowest high / highest low V | carry delay sim | STA | sim/STA | worst delay (arc) | energy per add fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rca4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.223 us (CIN0f->COUT3f) | 1.150 us | 1.064 | 1.331 us (CIN0f->SUM3r) | 9.48 |
| rca4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00002 | 6.069 us (CIN0r->COUT3r) | 5.726 us | 1.060 | 6.579 us (A0r->SUM3f) | 9.61 |
| csa4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 278.89 ns (CIN1f->COUT1f) | 261.72 ns | 1.066 | 410.22 ns (B2f->SUM2r) | 8.65 |
| csa4_fa_mirror28 | avens_s8 | 9.20 x 10.88 | 100.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.370 us (CIN1r->COUT1r) | 1.307 us | 1.048 | 1.960 us (A0r->SUM0f) | 8.66 |
| rca4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.229 us (CIN0f->COUT3f) | 1.161 us | 1.059 | 1.338 us (A0f->SUM3r) | 9.59 |
| rca4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.5000 / 0.00002 | 6.062 us (CIN0r->COUT3r) | 5.760 us | 1.052 | 6.585 us (A0r->SUM3f) | 9.71 |
| csa4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 275.24 ns (CIN2f->COUT2f) | 261.02 ns | 1.054 | 408.42 ns (B2f->SUM2r) | 8.57 |
| csa4_fa_mirror28 | avens_s10 | 9.20 x 13.60 | 125.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.349 us (CIN1r->COUT1r) | 1.303 us | 1.035 | 1.954 us (A0r->SUM0f) | 8.58 |
| rca4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 60 + 64 | tt | 4.000 us | ok | 0.5000 / 0.00001 | 1.259 us (CIN0f->COUT3f) | 1.188 us | 1.059 | 1.372 us (A0f->SUM3r) | 9.83 |
| rca4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 60 + 64 | ss | 40.000 us | ok | 0.4999 / 0.00003 | 6.107 us (CIN0r->COUT3r) | 5.876 us | 1.039 | 6.683 us (A0r->SUM3f) | 9.92 |
| csa4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 25 + 64 | tt | 2.000 us | ok | 0.5000 / 0.00001 | 276.74 ns (CIN2f->COUT2f) | 263.82 ns | 1.049 | 412.55 ns (B2f->SUM2r) | 8.63 |
| csa4_fa_mirror28 | avens_s12 | 9.20 x 16.32 | 150.1 | 0 | 0 | match | 25 + 64 | ss | 20.000 us | ok | 0.5000 / 0.00001 | 1.359 us (CIN1r->COUT1r) | 1.317 us | 1.032 | 1.968 us (A0r->SUM0f) | 8.64 |

## Four sky130_fd_sc_hd__fa_1 in a row, the same bench

The kit's own fa_1 layout extracted with R and C by the same Magic flow (as `avens/compare.py` does),
four chained COUT -> CIN, on the rca4 vectors above; 25 C, 5 fF per output; period 4x the
comparison's per-cell period (`avens/compare.py` KIT_PERIOD), period/50 (1.8 V) or period/100 (0.5 V) per step. No STA column
(the kit has no Liberty at 0.5 V).

| chain | VDD | corner | area um^2 | vectors | period | levels ok | lowest high / highest low V | carry delay sim | worst delay (arc) | energy per add fJ |
|---|---|---|---|---|---|---|---|---|---|---|
| 4 x sky130_fd_sc_hd__fa_1 | 1.8 | tt | 80.1 | 60 + 64 | 40.00 ns | ok | 1.7995 / 0.00122 | 1.77 ns (CIN0f->COUT3f) | 1.96 ns (CIN0f->SUM3r) | 121.70 |
| 4 x sky130_fd_sc_hd__fa_1 | 1.8 | ss | 80.1 | 60 + 64 | 80.00 ns | ok | 1.7995 / 0.00156 | 2.45 ns (CIN0f->COUT3f) | 2.69 ns (CIN0f->SUM3r) | 119.76 |
| 4 x sky130_fd_sc_hd__fa_1 | 0.5 | tt | 80.1 | 60 + 64 | 80.000 us | ok | 0.5000 / 0.00000 | 23.338 us (CIN0f->COUT3f) | 25.887 us (A0f->SUM3r) | 8.30 |
| 4 x sky130_fd_sc_hd__fa_1 | 0.5 | ss | 80.1 | 60 + 64 | 800.000 us | ok | 0.5000 / 0.00008 | 294.170 us (CIN0f->COUT3f) | 327.962 us (CIN0f->SUM3r) | 8.12 |

## Failures

None.
