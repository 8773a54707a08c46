# fa_serf

SERF full adder (10T): xn = XNOR(A, B) by two nfet pass devices and a pfet pair in series;
SUM = XNOR(xn, CIN) the same way; COUT = xn ? A : CIN by one nfet and one pfet pass device.

## Pins

| pin | direction | capacitance fF (avens_s8, tt) |
|---|---|---|
| A | input | - |
| B | input | - |
| CIN | input | - |
| SUM | output | - |
| COUT | output | - |
| VPWR, VGND, VPB, VNB | power | - |

## Per slice and corner

Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.

| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |
|---|---|---|---|---|---|---|---|
| avens_s8 | 12.51 | FAIL | tt | fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | | | |
| avens_s8 | 12.51 | FAIL | ss | fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) | | | |
| avens_s10 | 15.64 | FAIL | tt | fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | | | |
| avens_s10 | 15.64 | FAIL | ss | fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) | | | |
| avens_s12 | 18.77 | FAIL | tt | fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | | | |
| avens_s12 | 18.77 | FAIL | ss | fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) | | | |

## Schematic (xschem, the LVS reference)

![schematic](../build/datasheets/fa_serf_schematic.svg)

## Layout (avens_s8)

![layout](../build/datasheets/fa_serf_layout.png)

## Extracted simulation (avens_s8, tt, every single-input transition)

![waveforms](../build/datasheets/fa_serf_wave_tt.png)

Schematic: `schematics/fa_serf.sch`; model: `models/fa_serf.v`; views: `libs/<slice>/`.
