# On-currents behind the sizing rule

`python -m avens devices` (run by `make`): `tb/ion.spice`, W = 0.42 um, L = 0.15 um, 25 C,
|Vgs| = |Vds| = VDD, the kit's `combined` models.

| corner | VDD | nfet_01v8_lvt | pfet_01v8 | n/p |
|---|---|---|---|---|
| tt | 0.5 | 47.3 nA | 19.8 nA | 2.39 |
| tt | 1.8 | 216.0 uA | 75.9 uA | 2.85 |
| ss | 0.5 | 7.6 nA | 5.7 nA | 1.32 |
| ss | 1.8 | 169.7 uA | 59.6 uA | 2.85 |

The sizing rule stated in the schematics: nfet W = 0.42 um and pfet W = 0.8 um. At 0.5 V that
gives a pfet 0.80x the current of its nfet at tt and 1.44x at ss.
The n/p ratio is 2.39 (tt) and 1.32 (ss) at 0.5 V, against 2.85 at 1.8 V. The 1.8 V habit of a pfet 2-3x its nfet would not fit the pfet row of
the 2.72 um slice, and at 0.5 V it would buy less than the ratio suggests.
