"""The compactor: deterministic, slice geometry where the slice data says, refusals that name their rule."""
import dataclasses

import gdstk
import pytest

from avens import AvensError
from avens.assemble import Assembly
from avens.compact import compact, layout
from avens.export.gds import to_gdstk, write
from avens.slices import SLICES, get_slice

LOGIC = ["inv_1", "inv_2", "inv_4", "buf_1", "tieh", "tiel", "xor2", "tinv", "fa_mirror28", "gdi_f1", "fa_ptl8",
         "fa_tgh21"]


def test_compaction_is_deterministic(tmp_path):
    a = write([compact("buf_1", "avens_s12")], tmp_path / "a.gds").read_bytes()
    b = write([compact("buf_1", "avens_s12")], tmp_path / "b.gds").read_bytes()
    assert a == b


def _boxes(cell, layer, dtype=20):
    return [p.bounding_box() for p in cell.polygons if p.layer == layer and p.datatype == dtype]


@pytest.mark.parametrize("lib", list(SLICES))
@pytest.mark.parametrize("cell", LOGIC + ["tap", "fill_1"])
def test_slice_geometry(cell, lib):
    s = get_slice(lib)
    c = layout(cell, lib)
    g = to_gdstk(c)
    H, W = s.height / 1000, c.width / 1000
    met1 = _boxes(g, 68)
    for yc in (0.0, H):                                   # met1 rails, 0.48 um, centred on the edges
        assert any(abs(b[0][1] - (yc - 0.24)) < 1e-6 and abs(b[1][1] - (yc + 0.24)) < 1e-6
                   and b[0][0] <= 1e-6 and b[1][0] >= W - 1e-6 for b in met1), (cell, lib, yc)
    nw = _boxes(g, 64)
    assert nw and all(abs(b[0][1] - s.nwell_y0 / 1000) < 1e-6 for b in nw), (cell, lib)
    for lab in g.labels:                                   # li1 pins on the slice's tracks and columns
        if (lab.layer, lab.texttype) == (67, 5):
            x, y = lab.origin
            assert round(y * 1000) in s.pin_tracks, (cell, lib, lab.text, y)
            assert round(x * 1000 - 230) % 460 == 0, (cell, lib, lab.text, x)
    b = _boxes(g, 235, 4)
    assert b and abs(b[0][1][1] - H) < 1e-6 and round(b[0][1][0] * 1000) % 460 == 0


def test_infeasible_slice_names_rule_and_cell():
    short = dataclasses.replace(get_slice("avens_s8"), name="avens_s6", pitches=6, nwell_y0=1000, implant_y=800,
                                pad_y=700, pin_tracks=(850,))
    with pytest.raises(AvensError, match=r"avens_s6__inv_1: infeasible retarget: binding rule \S+"):
        compact("inv_1", short)
