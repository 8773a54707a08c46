"""Transmission-gate adders (issue 17): a 4-bit ripple of each one's R+C extraction (COUT -> CIN, the
whole chain propagating) keeps rail-to-rail levels, so the chain needs no restoring buffer."""
import pytest

from avens import ripple


@pytest.mark.parametrize("cell", ["fa_tgh21", "fa_tg20"])
def test_ripple_keeps_full_swing(cell):
    r = ripple.run(cell, "avens_s8", "tt")
    assert r["ok"], r["fails"][:4]
    assert set(r["levels"]) == {"S0", "S1", "S2", "S3", "COUT"}
    carry = [a for a in r["arcs"] if a[1] == "CIN" and a[3] == "COUT"]
    assert carry, "CIN never moved COUT: the chain did not propagate"
