"""laygo2 placement and routing grids of a slice, built from the slice data and the rules.

- placement grid: x every half column (230 nm: contacts and gates alternate), y one slice.
- met1 routing grid: x on column centres (230 + 460 k), y on 170 + 340 j; pins land on its points.
- li1 routing grid: the same points (li1 pins are reached by an mcon at a met1 grid point).
"""
from functools import lru_cache

import numpy as np
from laygo2.object.grid import CircularMapping, OneDimGrid, PlacementGrid, RoutingGrid

from ..slices import COLUMN, TRACK, get_slice
from .rules import rule


def _slice(s):
    return get_slice(s) if isinstance(s, str) else s


@lru_cache(maxsize=None)
def placement_grid(slice_name):
    s = _slice(slice_name)
    return PlacementGrid(name=f"{s.name}_place",
                         vgrid=OneDimGrid(name="px", scope=[0, COLUMN // 2], elements=[0]),
                         hgrid=OneDimGrid(name="py", scope=[0, s.height], elements=[0]))


@lru_cache(maxsize=None)
def routing_grid(slice_name, layer="met1"):
    slice_name = _slice(slice_name).name
    w = rule("m1.1") * 2 if layer == "met1" else rule("li.1")
    cm = lambda v: CircularMapping(np.array([v]))
    return RoutingGrid(name=f"{slice_name}_{layer}",
                       vgrid=OneDimGrid(name="rx", scope=[0, COLUMN], elements=[COLUMN // 2]),
                       hgrid=OneDimGrid(name="ry", scope=[0, TRACK], elements=[TRACK // 2]),
                       vwidth=cm(w), hwidth=cm(w), vextension=cm(0), hextension=cm(0),
                       vlayer=CircularMapping(np.array([[layer, "drawing"]], dtype=object), dtype=object),
                       hlayer=CircularMapping(np.array([[layer, "drawing"]], dtype=object), dtype=object),
                       pin_vlayer=CircularMapping(np.array([[layer, "pin"]], dtype=object), dtype=object),
                       pin_hlayer=CircularMapping(np.array([[layer, "pin"]], dtype=object), dtype=object),
                       viamap=CircularMapping(np.array([[None]], dtype=object), dtype=object),
                       primary_grid="vertical")


def grid_point(slice_name, col, row):
    """Physical (x, y) of met1 routing-grid point (col, row)."""
    xy = routing_grid(_slice(slice_name)).abs2phy[int(col), int(row)]
    return int(xy[0]), int(xy[1])


def track_row(y):
    """Routing-grid row of a y coordinate that must sit on a track."""
    if (y - TRACK // 2) % TRACK:
        raise ValueError(f"y={y} nm is not on the 0.34 um track grid")
    return (y - TRACK // 2) // TRACK
