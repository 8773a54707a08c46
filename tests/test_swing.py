"""Reduced-swing outputs restored by the Schmitt buffer matched to their weak level (SPEC 4.3, issue 11),
after extraction, as the main run left them; and the mismatched buffer does not restore them."""
import json

import pytest

from avens import ROOT
from avens.cells import CELLS, function
from avens.checks import logic_sim
from avens.flow import restorers
from avens.slices import SLICES



def _result(cell, lib):
    p = ROOT / "build" / lib / cell / "result.json"
    assert p.exists(), f"{lib}__{cell} has no result"
    return json.loads(p.read_text())


@pytest.mark.parametrize("lib", list(SLICES))
@pytest.mark.parametrize("cell,buf", [("gdi_f1", "schmitt_buf_hl"), ("gdi_f2", "schmitt_buf_lh")])
def test_variant_restores_its_output(cell, buf, lib):
    """gdi_f1's weak low (about 0.14 V) through schmitt_buf_hl and gdi_f2's weak high (about 0.29 V) through
    schmitt_buf_lh come out rail to rail at tt and ss, with the buffer's thresholds either side of them."""
    assert set(function(cell)["restore"].values()) == {buf}
    r, b = _result(cell, lib), _result(buf, lib)
    for corner in ("tt", "ss"):
        rs = r["sim"][f"restored_{corner}"]
        assert rs["ok"], (corner, rs["fails"])
        (lv,) = r["sim"][corner]["levels"].values()
        h = b["sim"][f"hyst_{corner}"]
        assert h["ok"] and lv["low"] < h["vil"] < h["vih"] < lv["high"], (corner, lv, h)


def test_mismatched_variant_does_not_restore():
    """The same extracted gdi_f2 through schmitt_buf_hl (thresholds above its 0.29 V high) reads its
    high as a low: the restored check fails, so the choice of variant is what makes it pass."""
    lib, cell = "avens_s8", "gdi_f2"
    fn = dict(function(cell), restore={"Y": "schmitt_buf_hl"})
    d = ROOT / "build" / lib / cell
    pex = d / "pex" / f"{lib}__{cell}_pex.spice"
    assert pex.exists()
    r = logic_sim(cell, lib, fn, pex, d / "sim" / "mismatch", "tt", restore=restorers(fn, lib, d / "restore"))
    assert not r["ok"] and any("model 1" in f for f in r["fails"]), r["fails"]


def test_every_reduced_swing_output_names_a_buffer():
    for cell in CELLS:
        fn = function(cell)
        if fn.get("swing") == "reduced":
            assert set(fn["restore"]) == set(fn["outputs"]), cell
            assert all(b in CELLS and function(b).get("schmitt") for b in fn["restore"].values()), cell


@pytest.mark.parametrize("lib", list(SLICES))
def test_fa_ptl6_reported_with_its_levels(lib):
    """fa_ptl6 is in the library and in reports/status.md, failing with its measured levels."""
    r = _result("fa_ptl6", lib)
    status = (ROOT / "reports/status.md").read_text()
    row = next(l for l in status.splitlines() if l.startswith(f"| {lib} | fa_ptl6 |"))
    for corner in ("tt", "ss"):
        lv = r["sim"][corner]["levels"]
        assert f"SUM {lv['SUM']['high']:.3f}/{lv['SUM']['low']:.3f}" in row, row
    assert ("PASS" in row) == r["ok"]


def test_sizing_fingers():
    """The sizing bench's finger spread: n fingers on the listed devices, the rest left out, the surplus on
    the last device as nf fingers (or one wide finger)."""
    from avens.sizing import _fingers
    assert _fingers(["a", "b", "c"], 2, 0.8) == {"a": {"W": 0.8, "nf": 1}, "b": {"W": 0.8, "nf": 1}, "c": None}
    f = _fingers(["a", "b"], 4, 0.8)
    assert f["b"] == {"W": pytest.approx(2.4), "nf": 3}
    assert _fingers(["a"], 3, 0.8, split=False)["a"]["nf"] == 1
