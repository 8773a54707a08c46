"""Damaged copies (SPEC 5): small, named mutations of a real cell, for the checks to catch."""
import numpy as np
from laygo2.object.physical import Rect

from . import AvensError
from .cells import build
from .tech.rules import rule


def _rects(cell, layer):
    return [(k, r) for k, r in cell.design.elements.items() if isinstance(r, Rect) and list(r.layer) == [layer, "drawing"]]


def _bounds(r):
    (x0, y0), (x1, y1) = np.asarray(r.xy)
    return int(x0), int(y0), int(x1), int(y1)


def li_spacing_cut(cell_name, lib, gap=100):
    """Grow the li1 shape under input pin A upward until it stands `gap` nm below the pfet source strap
    (li.3 asks 170)."""
    c = build(cell_name, lib)
    ax, ay = c.pins["A"]
    pin_li = [(k, r) for k, r in _rects(c, "li1") if _contains(r, ax, ay)]
    above = [r for _, r in _rects(c, "li1") if _bounds(r)[1] > ay and _bounds(r)[0] < ax + 85 + rule("li.3")
             and _bounds(r)[2] > ax - 85 and _bounds(r)[1] < c.slice.height - 100]
    if not pin_li or not above:
        raise AvensError(f"li_spacing_cut: no li1 pair to squeeze in {cell_name}")
    target = min(_bounds(r)[1] for r in above)
    for _, r in pin_li:
        x0, y0, x1, y1 = _bounds(r)
        if y1 < target - gap:
            r.xy = np.array([[x0, y0], [x1, target - gap]])
    return c


def drop_contact(cell_name, lib, kind="n"):
    """Remove the diffusion licon of the nfet drain (contact 1): the drain's only contact."""
    c = build(cell_name, lib)
    dev = [d for d in c.devices if d.kind == kind][0]
    x = dev.sd(1)
    doomed = [k for k, r in _rects(c, "licon1") if _contains(r, x, None) and dev.y0 <= _bounds(r)[1] <= dev.y1]
    if not doomed:
        raise AvensError(f"drop_contact: no drain licon in {cell_name}")
    for k in doomed:
        del c.design.elements[k]
    return c


def _contains(r, x, y):
    x0, y0, x1, y1 = _bounds(r)
    return x0 <= x <= x1 and (y is None or y0 <= y <= y1)
