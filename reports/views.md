# Timing views

Made by `python -m avens views` (run by `make` and `make test`) from the characterization
(`avens/characterize.py`, conventions in the README). A cell that fails its proof has no timing
view: it is in the Liberty with its pins and `dont_use`.

| library | corner | cells | with timing | arcs | dont_use (why) |
|---|---|---|---|---|---|
| avens_s8 | tt | 36 | 22 | 54 | xor_3t: fails its verification (build/avens_s8/xor_3t/result.json; see reports/status.md)<br>gdi_f1: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.118 V<br>gdi_f2: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.318 V<br>fa_ptl8: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) |
| avens_s8 | ss | 36 | 22 | 54 | xor_3t: fails its verification (build/avens_s8/xor_3t/result.json; see reports/status.md)<br>gdi_f1: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.102 V<br>gdi_f2: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.323 V<br>fa_ptl8: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) |
| avens_s10 | tt | 36 | 22 | 54 | xor_3t: fails its verification (build/avens_s10/xor_3t/result.json; see reports/status.md)<br>gdi_f1: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.118 V<br>gdi_f2: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.317 V<br>fa_ptl8: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) |
| avens_s10 | ss | 36 | 22 | 54 | xor_3t: fails its verification (build/avens_s10/xor_3t/result.json; see reports/status.md)<br>gdi_f1: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.103 V<br>gdi_f2: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.322 V<br>fa_ptl8: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) |
| avens_s12 | tt | 36 | 22 | 54 | xor_3t: fails its verification (build/avens_s12/xor_3t/result.json; see reports/status.md)<br>gdi_f1: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.119 V<br>gdi_f2: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.316 V<br>fa_ptl8: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) |
| avens_s12 | ss | 36 | 22 | 54 | xor_3t: fails its verification (build/avens_s12/xor_3t/result.json; see reports/status.md)<br>gdi_f1: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Pf->Y at G=0: 0.103 V<br>gdi_f2: reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): Nr->Y at G=1: 0.321 V<br>fa_ptl8: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) |
