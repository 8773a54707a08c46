"""Assemblies a cell is proven in (SPEC 4.1): between two taps, and the abutment array.

The abutment array is three bits: the middle bit holds tap | cell | cell mirrored in x | tap; the bits
above and below are its mirror images about the x axis, so the middle bit shares its VPWR rail with
the bit above and its VGND rail with the bit below (the only way rails are shared).  A cell wider than LU_ABUT meets its mirror through a tap: without one, the
diffusion next to the abutment would be out of latch-up reach of both taps (the placer must do the same).
"""
import gdstk

from .compact import layout as build
from .export.gds import STAMP, to_gdstk


LU = 15.0                # um: the kit's latch-up distance from any diffusion to its tap (Magic LU.2, LU.3)
LU_ABUT = LU - 1.0       # cells wider than this meet their mirror through a tap


class Assembly:
    def __init__(self, cell, slice_name):
        c, t = build(cell, slice_name), build("tap", slice_name)
        self.cell, self.tap = to_gdstk(c), to_gdstk(t)
        self.name = self.cell.name
        self.slice_name = slice_name
        self.height = t.slice.height / 1000.0
        self.cw, self.tw = c.width / 1000.0, t.width / 1000.0

    def _row(self, top, y0, flip, mirror_second):
        """Append references of one bit to top; flip mirrors the bit about x (bottom rail on top)."""
        x = 0.0
        items = [(self.tap, self.tw, False), (self.cell, self.cw, False)]
        if mirror_second:
            if self.cw > LU_ABUT:          # a diffusion at the abutment would sit beyond LU.2/LU.3 of both taps
                items.append((self.tap, self.tw, False))
            items.append((self.cell, self.cw, True))
        items.append((self.tap, self.tw, False))
        for c, w, my in items:
            # x_reflection mirrors about the x axis; rotation pi after it gives a y-axis mirror
            if flip and my:
                ref = gdstk.Reference(c, (x + w, y0 + self.height), rotation=3.141592653589793, x_reflection=False)
            elif flip:
                ref = gdstk.Reference(c, (x, y0 + self.height), x_reflection=True)
            elif my:
                ref = gdstk.Reference(c, (x + w, y0), rotation=3.141592653589793, x_reflection=True)
            else:
                ref = gdstk.Reference(c, (x, y0))
            top.add(ref)
            x += w

    def wrapper(self):
        top = gdstk.Cell(f"{self.name}_tapped")
        self._row(top, 0.0, False, False)
        return top

    def array(self):
        top = gdstk.Cell(f"{self.name}_array")
        h = self.height
        self._row(top, -h, True, True)     # bit below: mirrored, shares VGND at y=0
        self._row(top, 0.0, False, True)   # the bit under test
        self._row(top, h, True, True)      # bit above: mirrored, shares VPWR at y=h
        return top

    def write_both(self, path):
        """One GDS holding both assemblies, apart, under one top: one KLayout run checks both."""
        tapped, array = self.wrapper(), self.array()
        top = gdstk.Cell(f"{self.name}_both")
        top.add(gdstk.Reference(array, (0, 0)), gdstk.Reference(tapped, (0, 3 * self.height + 5.0)))
        return self._write_lib(path, tapped, array, top)

    def _write_lib(self, path, *tops):
        """The cell, the tap and the given assembly cells in one GDS; returns the last top's name."""
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        for c in {self.cell.name: self.cell, self.tap.name: self.tap}.values():
            lib.add(c)
        lib.add(*tops)
        lib.write_gds(str(path), timestamp=STAMP)
        return tops[-1].name

    def write(self, path, which, rail_labels=False):
        top = self.wrapper() if which == "tapped" else self.array()
        if rail_labels:      # top-level names for the rails, so a flat extraction names them VPWR / VGND
            top.add(gdstk.Label("VGND", (self.tw / 2, 0.0), layer=68, texttype=5))
            top.add(gdstk.Label("VPWR", (self.tw / 2, self.height), layer=68, texttype=5))
        return self._write_lib(path, top)
