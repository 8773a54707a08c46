"""Abutment (SPEC 4.1 b): seeded random rows per slice, three rows sharing rails (N in the middle, FS
above and below), every logic cell at least twice with different neighbours, taps not lined up from row
to row, fills between cells.  Both decks must count zero; damaged placements show that each deck sees
what it must (a corner-only implant/LVTN touch for KLayout, a missing tap for Magic)."""
import pytest

from avens.assemble import FILLS, LU_ABUT, RandomRows, abut, logic_cells, write_report
from avens.compact import layout
from avens.slices import SLICES
from avens.verify import klayout, magic

SEED = 1


@pytest.mark.parametrize("lib", list(SLICES))
def test_random_rows_clean(lib, tmp_path):
    r = abut(lib, SEED, workdir=tmp_path)
    write_report(r, tmp_path / "abutment.md")
    assert r["magic"]["count"] == 0, r["magic"]["why"]
    assert r["klayout"]["count"] == 0, r["klayout"]["why"]


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_rows_meet_the_placement_rules(seed):
    rr = RandomRows("avens_s8", seed)
    rows, w = rr.rows, rr.width
    nb = rr.neighbours()
    assert set(nb) == set(logic_cells())
    for cell, pairs in nb.items():
        assert len(pairs) >= 2 and len(set(pairs)) == len(pairs), (cell, pairs)
    taps = [set(rr.taps(r)) for r in rows]
    assert not taps[0] & taps[1] and not taps[1] & taps[2]
    assert all(len(t) >= 2 for t in taps)
    used = [c for r in rows for c, _ in r]
    assert set(FILLS) <= set(used) and any(my for r in rows for _, my in r)
    assert len({sum(w[c] for c, _ in r) for r in rows}) == 1          # one block: rows of equal length
    lu = LU_ABUT * 1000
    for row in rows:                   # latch-up: diffusion-bearing stretches bounded by the taps
        run, bound, last = 0, lu, None
        for c, _ in row:
            if c == "tap":
                assert run <= bound, row
                run, bound = 0, 2 * lu
            elif c not in FILLS:
                if w[c] > lu:
                    assert last == "tap", (c, row)
                run += w[c]
            last = c
        tail = [c for c, _ in row[max(i for i, (c, _) in enumerate(row) if c == "tap"):]]
        assert sum(w[c] for c in tail if c not in FILLS and c != "tap") <= lu, row
    for i, (c, _) in enumerate(rows[1]):
        if w.get(c, 0) > lu:
            assert rows[1][i + 1][0] == "tap"


def test_seed_repeats_and_varies():
    a, b, c = (RandomRows("avens_s8", s).rows for s in (5, 5, 6))
    assert a == b and a != c


def test_corner_touch_is_caught_by_klayout(tmp_path):
    """inv_1 in the middle row and inv_1 in the row below, one column-set apart with nothing between:
    their nsdm and LVTN meet only at a corner on the shared VGND rail."""
    w = layout("inv_1", "avens_s8").width
    rr = RandomRows("avens_s8", rows=[[("tap", False), (f"gap_{w}", False),
                                       ("inv_1", False), ("tap", False)],
                                      [("tap", False), ("inv_1", False)], []])
    gds = tmp_path / "corner.gds"
    top = rr.write(gds)
    k = klayout.drc(gds, top, tmp_path)
    for rule in ("nsdm.1", "lvtn.2"):
        assert k["why"].get(rule), k["why"]


def test_missing_tap_is_caught_by_magic(tmp_path):
    """A row of wide cells without a tap: diffusion beyond the latch-up distance (Magic LU rules)."""
    rr = RandomRows("avens_s8", rows=[[], [("fa_mirror28", False), ("fa_mirror28", True)], []])
    gds = tmp_path / "notap.gds"
    top = rr.write(gds)
    m = magic.drc(gds, top, tmp_path)
    assert any("(LU.2)" in w for w in m["why"]) and any("(LU.3)" in w for w in m["why"]), m["why"]
