"""Transmission-gate adders (issue 17): a 4-bit ripple of each one's R+C extraction (COUT -> CIN, the
whole chain propagating) keeps rail-to-rail levels.  Its delay does need a restoring stage (the rca4 stack
against OpenSTA, reports/stacks.md): fa_tgh25 is fa_tgh21 with COUT driven by an inverter."""
import pytest

from avens import ripple


@pytest.mark.parametrize("cell", ["fa_tgh21", "fa_tgh25", "fa_tg20"])
def test_ripple_keeps_full_swing(cell):
    r = ripple.run(cell, "avens_s8", "tt")
    assert r["ok"], r["fails"][:4]
    assert set(r["levels"]) == {"S0", "S1", "S2", "S3", "COUT"}
    carry = [a for a in r["arcs"] if a[1] == "CIN" and a[3] == "COUT"]
    assert carry, "CIN never moved COUT: the chain did not propagate"


@pytest.mark.parametrize("cell,restored", [("fa_tgh25", True), ("fa_tgh21", False)])
def test_carry_out_is_an_inverter_output(cell, restored, work):
    """In Magic's extraction of the layout, fa_tgh25's COUT touches exactly an inverter: one nfet to VGND and
    one pfet to VPWR by source/drain, on one gate net, and no gate; so the next bit's CIN is inverter-driven.
    fa_tgh21's COUT (a TG mux node, CIN through a TG) is not."""
    from avens.flow import write_gds
    from avens.verify import magic
    gds = write_gds(cell, "avens_s8", work / f"{cell}.gds")
    text = magic.extract(gds, f"avens_s8__{cell}", work).read_text()
    devs = [ln.split() for ln in text.splitlines() if ln.startswith("X") and "sky130_fd_pr__" in ln]
    sd = [(d[1:4], d[5]) for d in devs if "COUT" in (d[1], d[3])]
    kinds = sorted((model.split("__")[1], ({t[0], t[2]} - {"COUT"}).pop()) for t, model in sd)
    inverter = (kinds == [("nfet_01v8_lvt", "VGND"), ("pfet_01v8", "VPWR")] and len({t[1] for t, _ in sd}) == 1
                and not any(d[2] == "COUT" for d in devs))
    assert inverter == restored, (cell, sd)
