# fa_ptl6

6T full adder per the reference's equation (5): three two-device muxes, each an nfet and a pfet on one
gate (the nfet passes when the gate is high, the pfet when it is low):
  x    = A ? B_N : B         (x = A ^ B)
  SUM  = x ? CIN_N : CIN     (SUM = x ^ CIN)
  COUT = x ? CIN : A
B_N and CIN_N are pins: the datapath supplies the complements (the reference gives no circuit for a
complement-free 2T XOR).  Every level is passed by one device, so every 1 through an nfet and every 0
through a pfet is weak; and x, itself weak, gates the second and third muxes.  Devices nfet 0.42 um,
pfet 0.8 um (reports/sizing.md: wider fingers did not bring it within the band).

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | - |
| B | input | - |
| B_N | input | - |
| CIN | input | - |
| CIN_N | input | - |
| SUM | output | - |
| COUT | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 10.01 | FAIL | tt | fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | | | |
| avens_s8 | 10.01 | FAIL | ss | fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md) | | | |
| avens_s10 | 12.51 | FAIL | tt | fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | | | |
| avens_s10 | 12.51 | FAIL | ss | fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md) | | | |
| avens_s12 | 15.01 | FAIL | tt | fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | | | |
| avens_s12 | 15.01 | FAIL | ss | fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md) | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/fa_ptl6_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/fa_ptl6_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/fa_ptl6_wave_tt.png)

Schematic: `schematics/fa_ptl6.sch`; model: `models/fa_ptl6.v`; views: `libs/<slice>/`.
