# Timing views

Made by `python -m avens views` (run by `make` and `make test`) from the characterization
(`avens/characterize.py`, conventions in the README). A cell that fails its proof has no timing
view: it is in the Liberty with its pins and `dont_use`.

| library | corner | cells | with timing | arcs | dont_use (why) |
|---|---|---|---|---|---|
| avens_s8 | tt | 38 | 24 | 52 | gdi_f1: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl6: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) |
| avens_s8 | ss | 38 | 24 | 52 | gdi_f1: fails its verification (build/avens_s8/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s8/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s8/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl6: fails its verification (build/avens_s8/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s8/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s8/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s8/fa_serf/result.json; see reports/status.md) |
| avens_s10 | tt | 38 | 24 | 52 | gdi_f1: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl6: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) |
| avens_s10 | ss | 38 | 24 | 52 | gdi_f1: fails its verification (build/avens_s10/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s10/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s10/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl6: fails its verification (build/avens_s10/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s10/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s10/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s10/fa_serf/result.json; see reports/status.md) |
| avens_s12 | tt | 38 | 24 | 52 | gdi_f1: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl6: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) |
| avens_s12 | ss | 38 | 24 | 52 | gdi_f1: fails its verification (build/avens_s12/gdi_f1/result.json; see reports/status.md)<br>gdi_f2: fails its verification (build/avens_s12/gdi_f2/result.json; see reports/status.md)<br>fa_ptl8: fails its verification (build/avens_s12/fa_ptl8/result.json; see reports/status.md)<br>fa_ptl6: fails its verification (build/avens_s12/fa_ptl6/result.json; see reports/status.md)<br>fa_ptl10: fails its verification (build/avens_s12/fa_ptl10/result.json; see reports/status.md)<br>fa_gdi12: fails its verification (build/avens_s12/fa_gdi12/result.json; see reports/status.md)<br>fa_serf: fails its verification (build/avens_s12/fa_serf/result.json; see reports/status.md) |
