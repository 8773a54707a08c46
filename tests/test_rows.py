"""Generator v2 (avens/rows.py): sizes per device, the rules it refuses by name, pin access points."""
import numpy as np
import pytest
from laygo2.object.physical import Rect

from avens import AvensError
from avens.cells import build
from avens.rows import make, row, SlotCell, _gap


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


TG = ("c:VGND g:S c:S_B g:S c:VGND . c:A g:S c:X . .", "c:VPWR g:S c:S_B g:S c:VPWR . c:A g:S_B{w} c:X . .")


def test_split_gate_pads_keep_poly2():
    """A transmission gate: n gate S and p gate S_B at one boundary, each with its own pad."""
    c = make("t", "avens_s8", row(TG[0]), row(TG[1].format(w="")), pins={"X": None}, inputs=["A", "S"], wp=420)
    xs = {n: {b[0] + b[2] for b, m in c.poly_shapes if m == n} for n in ("S", "S_B")}
    assert xs["S"] & xs["S_B"], "no split gate"
    for i, (a, na) in enumerate(c.poly_shapes):
        for b, nb in c.poly_shapes[i + 1:]:
            if na != nb:
                assert _gap(a, b) >= 210, (na, a, nb, b)


def test_split_gate_beside_a_wide_pfet_is_refused():
    """The p pad of a split sits poly.2 above the n pad: a 0.8 um pfet leaves no room (its pad would come
    within poly.4 of the p diffusion, or its licon within licon.9 + psd.5a)."""
    with pytest.raises(AvensError, match=r"no legal gate pad for S_B .*(poly\.4|licon\.9)"):
        make("t", "avens_s8", row(TG[0]), row(TG[1].format(w="@800")), pins={"X": None}, inputs=["A", "S"], wp=420)
