# schmitt_buf_hl

Schmitt inverter and buffers.  schmitt_inv (A -> Y): two series pairs on A, feedback devices on Y from
the middle nodes to the opposite rail.  buf=True adds an output inverter (schmitt_buf, A -> X) sharing
the stack's rail contact.  Sized by the bench (`make sizing`, reports/sizing.md); thresholds after
extraction are in reports/status.md and reports/swing.md.

The variants restore reduced-swing outputs; stacks are 0.42 um (a small input gate) and the thresholds
are set by channel length.  A gate longer than 0.18 um cannot sit beside a diffusion contact
(licon.11), so a long device is drawn between two uncontacted diffusions, with a short device of the
same gate on each side (three in series).
- variant "hl" (weak-low inputs, e.g. gdi_f1's 0.14 V low): the p feedback device is three in series
  (0.15 / 0.32 / 0.15 um), so it holds the middle node less and VIL rises to about 0.29 V (VIH 0.34 V).
- variant "lh" (weak-high inputs: gdi_f2's 0.29 V high, a pass-transistor carry's 0.3 V): no n feedback
  device (it is what keeps VIH above 0.25 V in the 6T); the p stack (0.42 um) is two in series above the
  feedback node and one below it, against one 0.55 um nfet, and the p feedback device three 0.42 um in
  series (it holds p1 little, so VIL rises close to VIH): VIH about 0.25 V, VIL about 0.22 V (schematic,
  tt).  A window this narrow is what the 8T carry leaves: its low decays to about 0.18 V only at the end
  of a 20 us vector, its high rises to about 0.30 V (reports/sizing.md).

## Truth table (Verilog model)

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 2.45 |
| X | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 11.26 | PASS | tt | 324.5 | 120.4 | 1.188 | 1.38 / 1.54 |
| avens_s8 | 11.26 | PASS | ss | 1535.6 | 424.6 | 1.187 | 0.13 / 0.14 |
| avens_s10 | 14.08 | PASS | tt | 329.4 | 121.8 | 1.199 | 1.38 / 1.54 |
| avens_s10 | 14.08 | PASS | ss | 1553.3 | 429.7 | 1.197 | 0.13 / 0.14 |
| avens_s12 | 16.89 | PASS | tt | 334.8 | 123.1 | 1.220 | 1.38 / 1.54 |
| avens_s12 | 16.89 | PASS | ss | 1573.9 | 435.0 | 1.219 | 0.13 / 0.14 |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/schmitt_buf_hl_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/schmitt_buf_hl_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/schmitt_buf_hl_wave_tt.png)

Schematic: `schematics/schmitt_buf_hl.sch`; model: `models/schmitt_buf_hl.v`; views: `libs/<slice>/`.
