"""GDS via gdstk from a cell's laygo2 objects (laygo2's own GDS exporter writes wrong units; TOOLCHAIN.md)."""
from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.physical import Rect, Text

from ..tech.layers import gds_layer

import datetime

STAMP = datetime.datetime(2026, 1, 1)   # fixed GDS header time: the same source gives the same bytes
UNIT, PREC = 1e-6, 1e-9          # user unit 1 um, database unit 1 nm; laygo2 coordinates are nm


def to_gdstk(cell):
    """A gdstk.Cell holding the rectangles and labels of a layout.Cell (coordinates nm -> um)."""
    g = gdstk.Cell(cell.design.name)
    for obj in cell.design.elements.values():
        if isinstance(obj, Rect):
            (x0, y0), (x1, y1) = np.asarray(obj.xy, dtype=float) / 1000.0
            layer, dtype = gds_layer(*obj.layer)
            g.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dtype))
        elif isinstance(obj, Text):
            x, y = np.asarray(obj.xy, dtype=float) / 1000.0
            layer, dtype = gds_layer(*obj.layer)
            g.add(gdstk.Label(obj.text, (x, y), layer=layer, texttype=dtype))
    return g


def write(cells, path, extra=()):
    """Write gdstk cells (layout.Cell objects are converted) to path; returns path."""
    lib = gdstk.Library(unit=UNIT, precision=PREC)
    for c in cells:
        lib.add(to_gdstk(c) if not isinstance(c, gdstk.Cell) else c)
    for c in extra:
        lib.add(c)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path), timestamp=STAMP)
    return path
