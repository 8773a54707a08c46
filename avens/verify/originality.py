"""SPEC 4.5: KLayout XOR of diff, poly, li1 and met1 against every kit standard cell with the same outline."""
import glob
from functools import lru_cache

import klayout.db as kdb

from ._run import pdk_root

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
OUTLINES = ((235, 4), (236, 0))   # prBoundary: ours on 235/4, the kit's GDS on 236/0


@lru_cache(maxsize=None)
def _kit_layouts():
    files = sorted(glob.glob(str(pdk_root() / "sky130A/libs.ref/sky130_fd_sc_*/gds/*.gds")))
    out = []
    for f in files:
        ly = kdb.Layout()
        ly.read(f)
        out.append(ly)
    return out


def _box(ly, cell):
    for lay in OUTLINES:
        li = ly.find_layer(*lay)
        if li is not None and not cell.bbox_per_layer(li).empty():
            return cell.bbox_per_layer(li)
    return None


def _outline(ly, cell):
    b = _box(ly, cell)
    return None if b is None else (b.width(), b.height())


def _region(ly, cell, lay):
    """Merged shapes of one layer, moved so that the outline's lower-left corner is the origin."""
    li = ly.find_layer(*lay)
    if li is None:
        return kdb.Region()
    r = kdb.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r.moved(-_box(ly, cell).p1)


def check(gds, top):
    """Returns {'compared': n kit cells with the same outline, 'equal': [names identical on all four layers]}."""
    ly = kdb.Layout()
    ly.read(str(gds))
    assert all(abs(k.dbu - ly.dbu) < 1e-12 for k in _kit_layouts()), "kit and cell GDS differ in database unit"
    ours = ly.cell(top)
    size = _outline(ly, ours)
    compared, equal = 0, []
    mine = None
    for kit in _kit_layouts():
        for c in kit.each_cell():
            if _outline(kit, c) != size:
                continue
            if mine is None:
                mine = {k: _region(ly, ours, v) for k, v in LAYERS.items()}
            compared += 1
            same = True
            for k, v in LAYERS.items():
                theirs = _region(kit, c, v)
                if not (mine[k] ^ theirs).is_empty():
                    same = False
                    break
            if same:
                equal.append(c.name)
    return {"compared": compared, "equal": equal, "ok": not equal}
