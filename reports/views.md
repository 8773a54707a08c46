# Timing views

Made by `python -m avens views` (run by `make` and `make test`) from the characterization
(`avens/characterize.py`, conventions in the README). A cell that fails its proof has no timing
view: it is in the Liberty with its pins and `dont_use`.

| library | corner | cells | with timing | arcs | dont_use (why) |
|---|---|---|---|---|---|
| avens_s8 | tt | 43 | 27 | 85 | xor_3t: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none)<br>gdi_f1: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF)<br>fa_ptl6: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) |
| avens_s8 | ss | 43 | 27 | 85 | xor_3t: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none)<br>gdi_f1: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF)<br>fa_ptl6: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) |
| avens_s10 | tt | 43 | 27 | 85 | xor_3t: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none)<br>gdi_f1: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: 0.5 fF)<br>fa_ptl6: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) |
| avens_s10 | ss | 43 | 27 | 85 | xor_3t: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none)<br>gdi_f1: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF)<br>fa_ptl6: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) |
| avens_s12 | tt | 43 | 27 | 85 | xor_3t: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none)<br>gdi_f1: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none)<br>fa_ptl6: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) |
| avens_s12 | ss | 43 | 27 | 85 | xor_3t: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none)<br>gdi_f1: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF)<br>fa_ptl6: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) |
| avens_s10s | tt | 43 | 27 | 85 | xor_3t: fails its verification (build/avens_s10s/xor_3t/result.json; see reports/status.md)<br>gdi_f1: fails its verification (build/avens_s10s/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s10s/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s10s/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: its tables are not physical: output COUT cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none)<br>fa_ptl6: fails its verification (build/avens_s10s/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s10s/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s10s/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s10s/fa_serf/result.json; see reports/status.md) |
| avens_s10s | ss | 43 | 27 | 85 | xor_3t: fails its verification (build/avens_s10s/xor_3t/result.json; see reports/status.md)<br>gdi_f1: fails its verification (build/avens_s10s/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s10s/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s10s/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: its tables are not physical: output COUT cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: 2 fF)<br>fa_ptl6: fails its verification (build/avens_s10s/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s10s/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s10s/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s10s/fa_serf/result.json; see reports/status.md) |
| avens_s12n | tt | 43 | 27 | 85 | xor_3t: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none)<br>gdi_f1: fails its verification (build/avens_s12n/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s12n/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s12n/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: fails its verification (build/avens_s12n/fa_ptl8r/result.json; see reports/status.md)<br>fa_ptl6: fails its verification (build/avens_s12n/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s12n/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s12n/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s12n/fa_serf/result.json; see reports/status.md) |
| avens_s12n | ss | 43 | 27 | 85 | xor_3t: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none)<br>gdi_f1: fails its verification (build/avens_s12n/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s12n/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s12n/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: fails its verification (build/avens_s12n/fa_ptl8r/result.json; see reports/status.md)<br>fa_ptl6: fails its verification (build/avens_s12n/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s12n/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s12n/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s12n/fa_serf/result.json; see reports/status.md) |
| avens_s12s | tt | 43 | 27 | 85 | xor_3t: its tables are not physical: output X cannot drive 5 fF within max_transition 1280 ns at the fastest input transition (its largest usable load: none)<br>gdi_f1: fails its verification (build/avens_s12s/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s12s/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s12s/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: fails its verification (build/avens_s12s/fa_ptl8r/result.json; see reports/status.md)<br>fa_ptl6: fails its verification (build/avens_s12s/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s12s/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s12s/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s12s/fa_serf/result.json; see reports/status.md) |
| avens_s12s | ss | 43 | 27 | 85 | xor_3t: its tables are not physical: output X cannot drive 5 fF within max_transition 7680 ns at the fastest input transition (its largest usable load: none)<br>gdi_f1: fails its verification (build/avens_s12s/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s12s/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s12s/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl8r: fails its verification (build/avens_s12s/fa_ptl8r/result.json; see reports/status.md)<br>fa_ptl6: fails its verification (build/avens_s12s/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s12s/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s12s/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s12s/fa_serf/result.json; see reports/status.md) |
