# Transmission-gate adders at 0.5 V (issue 17): status

Not finished: no transmission-gate adder is registered in `avens/cells` yet, because no layout of
one has routed on generator v2 (below). What exists: the topologies, sized with a bench at schematic level
(`tb/size_adder.py`, which runs the library's own vector bench `avens/checks.py::logic_sim`: Gray
vectors, 5 fF per output, combined models, 25 C, 0.5 V), the Verilog model and the xschem schematic
of `fa_tgh21`. There is no extraction, LVS or DRC yet, so none of the issue's proofs are met.

## Topologies

- `fa_tg20`: the 20T transmission-gate adder (TGA), after N. Zhuang and H. Wu, "A new design of the CMOS
  full adder", IEEE JSSC 27(5), 1992, and N. Weste and D. Harris, *CMOS VLSI Design*, 4th ed., sec. 11.2.1.
  A_b, B_b, C_b and P_b come from inverters; P = A ? B_b : B (two TGs); SUM = P ? C_b : CIN;
  COUT = P ? CIN : A (TG muxes). A, B and CIN drive TG sources directly.
- `fa_tgh21` (hybrid, 21T): A and B go to gates only. n1 = NOR(A,B) and x = AOI21(A.B, n1) = A^B
  are the static 10T XOR2 (the kit style, as `xor2`), and xn = !x. SUM = x ^ CIN is a TG passing CIN when x=0,
  plus an inverter of CIN powered by x/xn (x=1), as in the 6T TG XOR of the same references.
  COUT = x ? CIN (TG) : A, where A = B: an nfet on n1 pulls it down (A=B=0) and pfets on x and n1 in
  series pull it up (A=B=1). Every internal node is driven full swing: no pass device passes its weak level alone.

Input buffering decision: A and B should not drive TG sources in a library cell. In `fa_tg20`, the
driver of A sees COUT's load through a TG, and B sees P's. A cell's input capacitance and the current
drawn from its driver then depend on the state, which a Liberty pin capacitance cannot model. So the
hybrid puts A and B on gates only, and takes the XOR from a static gate rather than adding input
inverters (same device count, no input TG). CIN stays a pass input, as in a Manchester carry chain.
That is the carry path the ripple measurement below is about.

## Sizing (schematic level, all devices W = 0.42 um, L = 0.15 um)

Every device is at minimum width. Widening the pfets to 0.8 um (the library's default) cut delay by
less than 2% and raised energy by 13-16%.

| cell | corner | period | levels (SUM, COUT) | worst delay | energy / vector |
|---|---|---|---|---|---|
| fa_tg20 | tt | 2 us | 0.0 / 0.5 V both | 225 ns (B->SUM) | 1.41 fJ |
| fa_tg20 | ss | 20 us | 0.0 / 0.5 V both | 1.03 us (B->SUM) | 1.37 fJ |
| fa_tgh21 | tt | 2 us | 0.0 / 0.5 V both | 270 ns (A->COUT) | 1.35 fJ |
| fa_tgh21 | ss | 20 us | 0.0 / 0.5 V both | 1.31 us (A->COUT) | 1.32 fJ |

For comparison, sky130_fd_sc_hd__fa_1 at 0.5 V (reports/comparison.md) has 7.66 us / 101 us worst
delay and 2.24 fJ. At schematic level, then, both adders meet the delay target (1/5 of fa_1's) and
the energy target (<= fa_1's). Parasitics are not included. The layout's wiring must still be added before
these numbers count.

4-bit ripple, COUT -> CIN chained (schematic, all A tied and all B tied, 5 fF on each SUM, 2 fF of wire on each
carry, 5 fF on the last outputs): the levels stay rail to rail (COUT 0.0001 / 0.4999 V). The
worst delay to the last COUT is 0.80 us tt / 2.84 us ss for fa_tg20 and 0.93 us tt / 4.72 us ss
for fa_tgh21. A chain of four TGs needs no restoring buffer for its levels. Its delay is about 3.5x
(tt) and 3.6x (ss) one bit's. This still has to be repeated on extracted netlists.

## Layout on generator v2: why nothing is registered

- A TG puts complementary gates (x on the nfet, xn on the pfet) on one device pair. With the two gates
  at the same column boundary ("split" gate), avens_s8 cannot place the pads. The split pads sit at
  y = 935 and 1410 nm (slice `split_pads`), and the wide pad poly is 2 x 135 nm tall, so the two pads'
  polys are 1275 - 1070 = 205 nm apart, below poly.2 (210 nm). Every split tried failed with
  "no legal gate pad ... (poly.2)". This needs a change in `avens/slices.py` / `avens/rows.py`,
  which this branch does not touch (another helper owns rows.py).
- Without split gates, the rows must stagger. A search over Euler paths of the n and p device graphs
  (no split, no one-gate island between two breaks) found no 12- or 13-column arrangement of the
  21T hybrid that v2 accepts. The TG part alone needs 8 columns, and it goes beside the 7-column
  XOR2. Every 16-column arrangement tried failed in the router ("no path for net SUM/COUT/CIN" or
  "shared grid resources" left). The SUM/COUT columns are crossed in the aligned TG mux, and CIN, x
  and xn all meet there. Putting the n and p parts of the TG mux side by side (tinv style, about 22
  columns) failed at pad placement ("poly short, poly.2").
- So the area target (<= 0.8 x fa_1, at most 12 columns at avens_s8) is out of reach on v2 as it stands
  for either topology. Even with split gates, the TGA's 11 n devices need at least 12 columns.

Next steps: allow split gates in avens_s8 (a pad level pair at least 2 x 135 + 210 nm apart), or
give the router a second met1 layer of room. Then build `fa_tgh21` first (its recipe is the XOR2
rows plus the TG rows above). Then run the full proof, the damaged copy (the COUT TG without its pfet,
so COUT high is passed by one lvt nfet only) and the comparison rows.
