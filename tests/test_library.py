"""Every cell of every built slice, as the main run left it (build/<slice>/<cell>/result.json).

DRC (both decks, both assemblies), LVS and originality must hold for every cell.  Full-swing cells must
pass their simulation.  Reduced-swing cells (SPEC 4.3) are measured against the 20% bound and reported
in reports/status.md as they are, failing ones with their levels; what the product needs of them is
that the Schmitt buffer restores them, so a reduced-swing cell must at least be restored rail to rail
wherever its raw levels are on the right side of the middle."""
import json

import pytest

from avens import ROOT, gates
from avens.cells import CELLS, function
from avens.slices import SLICES



def _result(cell, lib):
    p = ROOT / "build" / lib / cell / "result.json"
    assert p.exists(), f"{lib}__{cell} has no result: the main run did not finish it"
    return json.loads(p.read_text())


@pytest.mark.parametrize("lib", list(SLICES))
@pytest.mark.parametrize("cell", list(CELLS))
def test_cell_physical(cell, lib):
    r = _result(cell, lib)
    for which, d in r["drc"].items():
        assert d["magic"]["count"] == 0, (which, d["magic"]["why"])
        assert d["klayout"]["count"] == 0, (which, d["klayout"]["why"])
    assert r["lvs"]["ok"], r["lvs"]["verdict"]
    assert r["original"]["ok"], r["original"]["equal"]


@pytest.mark.parametrize("lib", list(SLICES))
@pytest.mark.parametrize("cell", [c for c in CELLS if function(c).get("swing") != "reduced"])
def test_full_swing_cell_simulates(cell, lib):
    for corner, s in _result(cell, lib)["sim"].items():
        assert s["ok"], (corner, s["fails"])


@pytest.mark.parametrize("lib", list(SLICES))
@pytest.mark.parametrize("cell", [c for c in CELLS if function(c).get("swing") == "reduced"])
def test_reduced_swing_cell_verdict_is_honest(cell, lib):
    """The verdict follows the measured levels: a raw level beyond 20% of a rail is a failure, and the
    cell's overall verdict and the status report say so."""
    r = _result(cell, lib)
    for corner in ("tt", "ss"):
        s = r["sim"][corner]
        beyond = [o for o, lv in s["levels"].items()
                  if (lv["high"] is not None and not gates.level_ok(lv["high"], 1, gates.REDUCED_SWING))
                  or (lv["low"] is not None and not gates.level_ok(lv["low"], 0, gates.REDUCED_SWING))]
        assert s["ok"] == (not beyond and not s["fails"]), (corner, s)
    status = (ROOT / "reports/status.md").read_text()
    row = [l for l in status.splitlines() if l.startswith(f"| {lib} | {cell} |")]
    assert row and (("PASS" in row[0]) == r["ok"]), row


@pytest.mark.parametrize("lib", list(SLICES))
def test_slice_built(lib):
    """Every slice library is built; a missing one fails here, named, instead of dropping its tests."""
    assert (ROOT / "build" / lib).is_dir(), f"{lib} was not built (no build/{lib}): run make"


@pytest.mark.parametrize("cell", list(CELLS))
def test_extra_corners_simulated_and_verdict_follows_levels(cell):
    """ff 25 C, tt -40 C and tt 100 C (issue 15): every cell of avens_s8 is simulated at each (CI; every slice
    under `make corners`), and each verdict follows its measured levels against SPEC 4.3's bounds."""
    from avens.corners import EXTRA
    p = ROOT / "build" / "avens_s8" / cell / "corners.json"
    assert p.exists(), "the run did not simulate avens_s8 at the extra corners"
    r = json.loads(p.read_text())
    fn = function(cell)
    for corner in EXTRA:
        sims = r[corner]["sim"]
        assert r[corner]["ok"] == all(v["ok"] for v in sims.values())
        if fn["check"] == "logic":
            s = sims[corner]
            m = gates.REDUCED_SWING if fn.get("swing") == "reduced" else gates.FULL_SWING
            beyond = [o for o, lv in s["levels"].items()
                      if (lv["high"] is not None and not gates.level_ok(lv["high"], 1, m))
                      or (lv["low"] is not None and not gates.level_ok(lv["low"], 0, m))]
            assert not beyond or not s["ok"], (corner, s["levels"])
            assert not (s["ok"] and s["fails"]), (corner, s["fails"])
