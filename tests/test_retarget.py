"""Retarget goals (issue 16): narrow and strong libraries, their stated sizes, and LVS that checks them."""
import json

import pytest

from avens import AvensError
from avens import rows, sizes
from avens.compact import SOLVES, _source, compact_cell, decide, layout, rooms
from avens.export.gds import to_gdstk, write
from avens.retarget import fingered
from avens.slices import get_slice
from avens.verify import magic, netgen, xschem


def _diffs(cell):
    g = to_gdstk(cell)
    return sorted((round(b[0][1] * 1000), round(b[1][1] * 1000)) for b in
                  (p.bounding_box() for p in g.polygons if (p.layer, p.datatype) == (65, 20)))


def test_sizes_table_is_the_compactors_decision():
    """schematics/sizes.json (what LVS checks) is what the compactor decides today."""
    assert json.loads(sizes.PATH.read_text()) == json.loads(json.dumps(sizes.decided(), sort_keys=True))


def test_the_report_says_which_strong_cells_keep_one_strip():
    """reports/retarget.md's strip lines come from the decisions and the rows (they were typed once and went
    stale: "x1.31 to x1.64", and fa_serf said to gain little where its own row shows -32%)."""
    from avens.retarget import strip_lines
    stated = {"avens_s10s": {"inv_1": {"layout": "devices x1.31"}, "fa_ptl8r": {"layout": "devices x1.05"}},
              "avens_s12s": {"inv_1": {"layout": "devices x2.42, each pfet as two stacked strips"},
                             "fa_serf": {"layout": "devices x2.42"}, "tieh": {"layout": "devices x1.99"}}}
    data = {"avens_s12": {"fa_serf": {"stretch": {"delay": 16.0e-6}, "strong": {"delay": 11.0e-6}}}}
    text = "\n".join(strip_lines(stated, data))
    assert "No cell of `avens_s10s` has two pfet strips" in text and "x1.05 to x1.31." in text
    assert "2 of the 3 cells of `avens_s12s` with devices keep one pfet strip" in text
    assert "fa_serf -31%, tieh (no delay)." in text
    stated["avens_s10s"]["inv_1"]["layout"] += ", each pfet as two stacked strips"
    assert "1 of the 2 cells of `avens_s10s` with devices keep one pfet strip" in "\n".join(strip_lines(stated, data))


def test_strong_widens_every_device_and_stacks_pfets():
    d = decide("inv_1", "avens_s12s")
    assert d["scale"] > 1.9 and d["stack"]
    n, p = d["widths"]["n"][420], d["widths"]["p"][1000]
    diffs = _diffs(layout("inv_1", "avens_s12s"))
    s = get_slice("avens_s12s")
    lower = [y1 - y0 for y0, y1 in diffs if y1 < s.pad_y]
    upper = [y1 - y0 for y0, y1 in diffs if y0 > s.pad_y]
    assert lower == [n] and len(upper) == 2 and sum(upper) == p      # two strips, the stated total
    assert layout("inv_1", "avens_s12s").ncols == layout("inv_1", "avens_s12").ncols


def test_narrow_folds_into_fewer_columns_at_the_same_total_width():
    rn, rp = rooms(get_slice("avens_s12n"), get_slice("avens_s12n").mid_pad)
    assert rn >= 840 and rp >= 2000
    assert (layout("inv_4", "avens_s12n").ncols, layout("inv_4", "avens_s12").ncols) == (3, 5)
    assert (layout("inv_8", "avens_s12n").ncols, layout("inv_8", "avens_s12").ncols) == (5, 9)
    ws = _diffs(layout("inv_4", "avens_s12n"))
    assert sorted({y1 - y0 for y0, y1 in ws}) == [840, 2000]           # 2 x (0.84 / 2.0) = 4 x (0.42 / 1.0)
    assert decide("inv_1", "avens_s12n")["fold"] is None                  # one finger: nothing to fold


def test_fingered_cells():
    assert fingered("inv_4") and fingered("xor_3t") and fingered("nand2_2")
    assert not fingered("inv_1") and not fingered("fa_mirror28")


def test_compactor_refuses_a_width_the_rows_do_not_hold():
    with pytest.raises(AvensError, match=r"avens_s12s__inv_1: infeasible retarget: binding rule"):
        compact_cell(_source("inv_1"), "avens_s12s", scale=3.0)


@pytest.mark.parametrize("cell,lib", [("fa_gdi12", "avens_s12s"), ("fa_mirror28", "avens_s12s"),
                                      ("fa_gdi12", "avens_s12n"), ("inv_8", "avens_s12n"), ("fa_tg20", "avens_s10s")])
def test_retarget_work_is_bounded_by_count(cell, lib):
    """Issue 16's "under a second" bounded by count, not by the clock (the seconds are in reports/retarget.md):
    with the source cached, a retarget routes at most one placement (a narrow fold goes straight to the
    cached pad choice) and solves the y graph at most 16 times (strong: 2 + a bisection of the width factor
    in 0.01 steps up to 3x, 8 solves, + the low and high longest paths; measured 13 at most)."""
    layout(cell, lib)                      # the generator's pad search is cached in build/cache/rows
    _source(cell)
    routed, solves = rows.ROUTED[0], SOLVES[0]
    layout(cell, lib)
    assert rows.ROUTED[0] - routed <= 1 and SOLVES[0] - solves <= 16


def _lvs(cell, lib, tmp_path, ref, ref_top):
    top = f"{lib}__{cell}"
    gds = write([layout(cell, lib)], tmp_path / f"{top}.gds")
    lay = magic.extract(gds, top, tmp_path / "lvs")
    return netgen.lvs(lay, top, ref, ref_top, tmp_path / "lvs")["verdict"]


def test_lvs_checks_the_stated_sizes(tmp_path):
    """The strong inv_1 matches its stated sizes, and fails with property errors against the drawn ones;
    a narrow nand2_2 matches nand2_1 at twice the widths, not the drawn two-stack nand2_2."""
    ref, top = sizes.reference("inv_1", "avens_s12s", tmp_path / "ref")
    assert _lvs("inv_1", "avens_s12s", tmp_path, ref, top) == "match"
    plain = xschem.netlist("inv_1", tmp_path / "plain")
    assert _lvs("inv_1", "avens_s12s", tmp_path, plain, "inv_1") == "property errors"
    ref, top = sizes.reference("nand2_2", "avens_s12n", tmp_path / "ref2")
    assert top == "nand2_1" and _lvs("nand2_2", "avens_s12n", tmp_path, ref, top) == "match"
    damaged = ref.with_name("nand2_1_damaged.spice")
    damaged.write_text(ref.read_text().replace("W=1.6", "W=1.5", 1))      # one pfet stated 0.1 um narrower
    assert _lvs("nand2_2", "avens_s12n", tmp_path, damaged, top) == "property errors"
    drawn = xschem.netlist("nand2_2", tmp_path / "drawn")
    assert _lvs("nand2_2", "avens_s12n", tmp_path, drawn, "nand2_2") != "match"


def test_sized_netlist_names_devices_by_terminals():
    text = "XM2 X B A VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 m=1\nXM3 B A X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 m=1"
    out = sizes.sized_netlist(text, {"devices": [{"kind": "p", "gate": "B", "sd": ["A", "X"], "w": 1200}]})
    assert out.splitlines() == [text.splitlines()[0].replace("W=0.8", "W=1.2"), text.splitlines()[1]]
