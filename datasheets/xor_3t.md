# xor_3t

Reduced-swing XORs on the tri-state-inverter idea (the reference's 3T XOR).

xor_3t: X = A ^ B.  An inverter on B whose pfet is supplied by A (so it only pulls up when A is high)
plus a pfet pass device, gate A, that passes B when A is low.  For A=0, B=1 the pass pfet overdrives the
inverter's nfet: three 0.8 um fingers against one 0.42 um nfet.  A=B=0 gives a weak low: both pfets pass
a 0 and stall near their threshold, so the A-passing pfet is nine 0.8 um fingers (sizing bench,
`make sizing`, reports/sizing.md).  The fingers must be separate 0.8 um devices: the kit's pfet model
is binned by finger width, and one wide finger passes a 0 worse than one of 0.8 um.
`xor3t_rows` gives the rows of one such XOR (text), for the adders: `fingers` A-passing fingers.

The narrow goal folds the three pass fingers of a one-finger XOR (the adders ptl10 and gdi12) into two
of 1.2 um (the same 2.4 um): one column fewer.  The inverter pfet shares their diffusion, which holds
one width, so it becomes 1.2 um too (stronger; stated for LVS as a device of its own).  xor_3t itself and
ptl8 have no fold: their A-passing fingers must stay 0.8 um wide (the model bins above).

## Truth table (Verilog model)

| A | B | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | 22.16 |
| B | input | 60.02 |
| X | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 16.27 | PASS | tt | its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | | | |
| avens_s8 | 16.27 | PASS | ss | its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | | | |
| avens_s10 | 20.33 | PASS | tt | its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | | | |
| avens_s10 | 20.33 | PASS | ss | its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | | | |
| avens_s12 | 24.40 | PASS | tt | its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none) | | | |
| avens_s12 | 24.40 | PASS | ss | its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none) | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/xor_3t_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/xor_3t_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/xor_3t_wave_tt.png)

Schematic: `schematics/xor_3t.sch`; model: `models/xor_3t.v`; views: `libs/<slice>/`.
