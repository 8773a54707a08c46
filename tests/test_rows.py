"""Generator v2 (avens/rows.py): sizes per device, the rules it refuses by name, pin access points."""
import numpy as np
import pytest
from laygo2.object.physical import Rect

from avens import AvensError
from avens.cells import build
from avens.rows import make, row, SlotCell


def _rects(cell, layer):
    return [tuple(np.asarray(r.xy).astype(int).ravel()) for r in cell.design.elements.values()
            if isinstance(r, Rect) and list(r.layer) == [layer, "drawing"]]


def test_width_and_length_per_device():
    c = make("t", "avens_s8", row(". . c:VGND g:A@420:170 c:Y . . . ."), row(". . . . c:Y g:A@640:170 c:VPWR . ."),
             pins={"Y": None}, inputs=["A"])
    gates = [r for r in _rects(c, "poly") if r[2] - r[0] == 170]
    assert gates, "no 170 nm gate drawn"
    diffs = sorted(r[3] - r[1] for r in _rects(c, "diff"))
    assert diffs == [420, 640]


def test_long_gate_beside_a_shifted_contact_is_refused():
    with pytest.raises(AvensError, match="licon.11"):
        make("t", "avens_s8", row("c:VGND g:A@:200 c:Y . ."), row("c:VPWR g:A@:200 c:Y . ."), pins={"Y": None},
             inputs=["A"])


def test_one_gate_island_between_breaks_is_refused():
    with pytest.raises(AvensError, match="empty column"):
        SlotCell("t", "avens_s8", row("c:VGND g:A c:Y . c:Y g:B c:VGND"), row("c:VPWR g:A c:Y . c:Y g:B c:VPWR"))


@pytest.mark.parametrize("cell", ["inv_2", "buf_1", "maj3", "tinv", "xor2", "ha"])
def test_every_pin_has_two_access_points(cell):
    c = build(cell, "avens_s8")
    for name, nodes in c.pin_nodes.items():
        assert len(set(nodes)) == 2, (name, nodes)
        for k, j in nodes:          # no other net's met1 or mcon on it, none a row away
            assert c.m1_owner.get((k, j)) in (None, name) and c.vias.get((k, j)) in (None, name)
            assert all(c.vias.get((k, jj)) in (None, name) for jj in (j - 1, j + 1))


def test_same_recipe_same_layout():
    a, b = build("maj3", "avens_s8"), build("maj3", "avens_s8")
    assert sorted(map(str, _rects(a, "li1"))) == sorted(map(str, _rects(b, "li1")))
