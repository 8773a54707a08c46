# xor_3t

Reduced-swing XORs on the tri-state-inverter idea (the reference's 3T XOR).

xor_3t: X = A ^ B.  An inverter on B whose pfet is supplied by A (so it only pulls up when A is high)
plus a pfet pass device, gate A, that passes B when A is low.  For A=0, B=1 the pass pfet overdrives the
inverter's nfet: it is drawn as three 0.8 um fingers against one 0.42 um nfet (at 0.5 V the lvt nfet
carries 2.4x the pfet current per um).  A=B=0 gives a weak low (both pfets pass 0).
`xor3t_rows` gives the rows of one such XOR (text), for the adders.

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | - |
| B | input | - |
| X | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 6.26 | FAIL | tt | fails its verification (build/avens_s8/xor_3t/result.json; see reports/status.md) | | | |
| avens_s8 | 6.26 | FAIL | ss | fails its verification (build/avens_s8/xor_3t/result.json; see reports/status.md) | | | |
| avens_s10 | 7.82 | FAIL | tt | fails its verification (build/avens_s10/xor_3t/result.json; see reports/status.md) | | | |
| avens_s10 | 7.82 | FAIL | ss | fails its verification (build/avens_s10/xor_3t/result.json; see reports/status.md) | | | |
| avens_s12 | 9.38 | FAIL | tt | fails its verification (build/avens_s12/xor_3t/result.json; see reports/status.md) | | | |
| avens_s12 | 9.38 | FAIL | ss | fails its verification (build/avens_s12/xor_3t/result.json; see reports/status.md) | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/xor_3t_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/xor_3t_layout.png)

## Extracted simulation (avens_s8, tt, all vectors in Gray order)

![waveforms](../build/datasheets/xor_3t_wave_tt.png)

Schematic: `schematics/xor_3t.sch`; model: `models/xor_3t.v`; views: `libs/<slice>/`.
