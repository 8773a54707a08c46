"""The long-channel option (issue 15): a lengthened gate is drawn, retargeted by the compactor and proven like
a library cell, LVS sees the new L (a damaged copy: the same layout against the schematic without it fails),
and the generator refuses a length the column grid has no room for."""
import pytest

from avens import AvensError, ROOT
from avens.flow import cell_dir, verify
from avens.longchannel import candidates, lengthen_schematic, recipe
from avens.rows import long_channel
from avens.compact import layout
from avens.verify import netgen, xschem

# fa_mirror28's B gate line at token 3 (the carry mirror's pull-down/up pair) at 0.18 um
SLOT = {("n", 3): 180, ("p", 3): 180}


def test_slots_are_gate_lines():
    slots, rows = recipe("fa_mirror28")
    cands = candidates(slots)
    assert (("n", 3), ("p", 3)) in cands
    assert slots[3] == {"n": "B", "p": "B"}
    assert sum(len(c) for c in cands) == sum(len(s) for s in slots.values())


def test_no_room_beside_an_end_contact_is_refused():
    """inv_1's gate has a contact moved in at each island end: licon.11 leaves no room for 0.18 um."""
    with long_channel("inv_1", {("n", 1): 180, ("p", 1): 180}):
        with pytest.raises(AvensError, match="licon.11"):
            layout("inv_1", "avens_s8")


def test_lengthened_schematic_changes_the_slot_devices_only(work):
    sch = xschem.netlist("fa_mirror28", work)
    out = lengthen_schematic(sch, "fa_mirror28", SLOT).read_text()
    long = [l for l in out.splitlines() if "L=0.18" in l]
    assert len(long) == 2 and all(l.split()[2] == "B" for l in long)
    assert {("nfet" in l) for l in long} == {True, False}
    assert out.count("L=0.15") == sch.read_text().count("L=0.15") - 2


def test_long_channel_cell_is_proven_in_a_target_slice(work):
    """Retargeted to avens_s10 through the compactor: DRC (both decks), LVS with the new L, extracted simulation
    at tt and ss all pass; the same layout against the schematic with L = 0.15 um fails LVS on properties."""
    res = verify("fa_mirror28", "avens_s10", lengths=SLOT)
    assert res["ok"], res
    d = cell_dir("fa_mirror28", "avens_s10") / "lc"
    lay = d / "lvs" / "avens_s10__fa_mirror28_lvs.spice"
    text = lay.read_text()
    assert "l=0.18" in text.lower() or "l=180" in text.lower()
    sch = xschem.netlist("fa_mirror28", work)
    bad = netgen.lvs(lay, "avens_s10__fa_mirror28", sch, "fa_mirror28", work)
    assert not bad["ok"] and bad["verdict"] == "property errors", bad
