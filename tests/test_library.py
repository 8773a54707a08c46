"""Every cell of every built slice passed every check in the main run (build/<slice>/<cell>/result.json)."""
import json

import pytest

from avens import ROOT
from avens.cells import CELLS
from avens.slices import SLICES

BUILT = [s for s in SLICES if (ROOT / "build" / s).is_dir()]


@pytest.mark.parametrize("lib", BUILT)
@pytest.mark.parametrize("cell", list(CELLS))
def test_cell_clean(cell, lib):
    p = ROOT / "build" / lib / cell / "result.json"
    assert p.exists(), f"{lib}__{cell} has no result: the main run did not finish it"
    r = json.loads(p.read_text())
    for which, d in r["drc"].items():
        assert d["magic"]["count"] == 0, (which, d["magic"]["why"])
        assert d["klayout"]["count"] == 0, (which, d["klayout"]["why"])
    assert r["lvs"]["ok"], r["lvs"]["verdict"]
    for corner, s in r["sim"].items():
        assert s["ok"], (corner, s["fails"])
    assert r["original"]["ok"], r["original"]["equal"]


def test_source_slice_built():
    assert "avens_s8" in BUILT
