"""Assemblies a cell is proven in (SPEC 4.1): between two taps, and the abutment array.

The abutment array is three bits: the middle bit holds tap | cell | cell mirrored in x | tap; the bits
above and below are its mirror images about the x axis, so the middle bit shares its VPWR rail with
the bit above and its VGND rail with the bit below (the only way rails are shared).  A cell wider than LU_ABUT meets its mirror through a tap: without one, the
diffusion next to the abutment would be out of latch-up reach of both taps (the placer must do the same).
"""
import gdstk

from . import AvensError
from .slices import get_slice
from .compact import layout as build
from .export.gds import STAMP, to_gdstk
from .gates import LATCHUP_UM


LU_ABUT = LATCHUP_UM - 1.0       # cells wider than this meet their mirror through a tap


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


# -- seeded random rows (SPEC 4.1 b: any cell beside any other) ------------------------------------------

FILLS = ("fill_1", "fill_2", "fill_4", "fill_8")
ROWS = (("below", True), ("middle", False), ("above", True))     # (name, FS): three rows sharing two rails


def logic_cells():
    from .cells import CELLS, FUNCTION
    return [c for c in CELLS if FUNCTION[c]["check"] not in ("tap", "fill")]


class RandomRows:
    """Three rows sharing rails: the middle row N on y = 0..h, the rows below and above mirrored (FS), so the
    middle row shares VGND with the row below and VPWR with the row above.  Every logic cell is placed at
    least twice, with different neighbours; about half the instances are mirrored left-right; fills of every
    width go between cells; taps go at random columns, never further apart than the latch-up distance
    allows, and no tap of one row sits at the same column as a tap of the next row.

    A row's items are (cell, mirrored); the latch-up rule used for taps: the stretch of cells before the
    first tap and after the last is at most LU_ABUT wide, the stretch between two taps at most 2 * LU_ABUT,
    and a cell wider than LU_ABUT has a tap on each side (assemble.py's array does the same)."""

    def __init__(self, slice_name, seed=1, copies=2, tries=200, rows=None):
        """rows: three given rows instead of a draw (items (cell, mirrored); ("gap_<nm>", False) leaves
        an empty stretch, a placement the library forbids: the tests use it as a damaged copy)."""
        import random
        self.slice_name, self.seed = slice_name, seed
        self.rng = random.Random(seed)
        names = logic_cells() + ["tap", *FILLS]
        built = {n: build(n, slice_name) for n in names}
        self.cells = {n: to_gdstk(b) for n, b in built.items()}
        self.width = {n: round(b.width) for n, b in built.items()}                  # nm
        self.height = built["tap"].slice.height                                      # nm
        if rows is not None:
            self.rows = rows
            for c, _ in (i for r in rows for i in r):
                if c.startswith("gap_"):
                    self.width[c] = int(c[4:])
            return
        for _ in range(tries):
            rows = self._draw(copies)
            if rows and self._good(rows):
                self.rows = rows
                return
        raise AvensError(f"random rows, seed {seed}: no placement met the rules in {tries} draws")

    # -- drawing --------------------------------------------------------------------------------------
    def _draw(self, copies):
        rng = self.rng
        inst = [c for c in logic_cells() for _ in range(copies)]
        rng.shuffle(inst)
        seqs = [inst[i::3] for i in range(3)]
        rows = []
        lu, half = int(LU_ABUT * 1000), int(LU_ABUT * 1000)
        for seq in seqs:
            items = []
            for c in seq:
                if rng.random() < 0.5:
                    items.append((rng.choice(FILLS), False))
                items.append((c, rng.random() < 0.5))
            # taps: a random first position, then random stretches under the latch-up bound
            row, run, limit = [], 0, half
            if rng.random() < 0.5:
                row.append(("tap", False))
                run, limit = 0, 2 * lu
            budget = rng.randint(lu // 2, limit)        # this stretch ends at a random width under its bound
            for c, my in items:
                w = self.width[c]
                wide = w > lu
                if wide or run + w > min(budget, limit):
                    if not (row and row[-1][0] == "tap"):
                        row.append(("tap", False))
                    run, limit = 0, 2 * lu
                    budget = rng.randint(lu // 2, limit)
                row.append((c, my))
                run += w
                if wide:
                    row.append(("tap", False))
                    run = 0
            if run > half and row[-1][0] != "tap":
                row.append(("tap", False))
            # a row ends on a tap or a fill, as a placer's end cells do: the n-well of a logic cell stops at
            # its outline, so a cell's pfet at an open row end lacks diff/tap.8 (it is proven between taps)
            if row[0][0] not in ("tap", *FILLS):
                row.insert(0, ("fill_1", False))
            if row[-1][0] not in ("tap", *FILLS):
                row.append(("fill_1", False))
            rows.append(row)
        # fill the shorter rows to the longest (fills carry no diffusion: no latch-up reach needed)
        lens = [sum(self.width[c] for c, _ in r) for r in rows]
        top = max(lens)
        for r, n in zip(rows, lens):
            gap = top - n
            for f in reversed(FILLS):
                while gap >= self.width[f]:
                    r.append((f, False))
                    gap -= self.width[f]
            if gap:
                return None
        return rows

    def taps(self, row):
        x, out = 0, []
        for c, _ in row:
            if c == "tap":
                out.append(x)
            x += self.width[c]
        return out

    def neighbours(self, rows=None):
        """logic cell -> list of (left, right) nearest logic neighbours (taps and fills skipped: a cell
        wider than LU_ABUT always has taps beside it), one pair per instance."""
        nb, logic = {}, set(logic_cells())
        for row in rows or self.rows:
            names = [c for c, _ in row if c in logic]
            for i, c in enumerate(names):
                nb.setdefault(c, []).append((names[i - 1] if i else None, names[i + 1] if i + 1 < len(names) else None))
        return nb

    def _good(self, rows):
        """The draw's own rules: taps never at the same column in neighbouring rows, every fill width
        and a mirrored instance present, and the instances of each cell with different neighbours."""
        t = [set(self.taps(r)) for r in rows]
        if t[0] & t[1] or t[1] & t[2]:
            return False
        used = {c for r in rows for c, _ in r}
        if not set(FILLS) <= used or not any(my for r in rows for _, my in r):
            return False
        return all(len(set(v)) == len(v) for v in self.neighbours(rows).values())

    # -- output ---------------------------------------------------------------------------------------
    def top(self):
        top = gdstk.Cell(f"{self.slice_name}__abut_rows_s{self.seed}")
        h = self.height / 1000.0
        for (name, fs), row, y0 in zip(ROWS, self.rows, (-h, 0.0, h)):
            x = 0.0
            for c, my in row:
                w = self.width[c] / 1000.0
                if c not in self.cells:        # a gap
                    x += w
                    continue
                top.add(_ref(self.cells[c], x, y0, w, h, fs, my))
                x += w
        top.add(gdstk.Label("VGND", (0.23, 0.0), layer=68, texttype=5))
        top.add(gdstk.Label("VPWR", (0.23, h), layer=68, texttype=5))
        return top

    def write(self, path):
        from pathlib import Path
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        top = self.top()
        for c in top.dependencies(False):
            lib.add(c)
        lib.add(top)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(path), timestamp=STAMP)
        return top.name

    def summary(self):
        rows = self.rows
        nb = self.neighbours()
        return {"cells": len(nb), "min_copies": min(len(v) for v in nb.values()),
                "tap_columns": [self.taps(r) for r in rows],
                "instances": sum(len(r) for r in rows),
                "logic": sum(1 for r in rows for c, _ in r if c in logic_cells()),
                "mirrored": sum(1 for r in rows for c, my in r if my),
                "taps": [len(self.taps(r)) for r in rows],
                "fills": sum(1 for r in rows for c, _ in r if c in FILLS),
                "width_um": sum(self.width[c] for c, _ in rows[0]) / 1000.0}


def _ref(cell, x, y0, w, h, flip, my):
    """A reference to cell at column x of the row at y0; flip mirrors the row about x (FS), my mirrors
    the cell left-right."""
    if flip and my:
        return gdstk.Reference(cell, (x + w, y0 + h), rotation=3.141592653589793, x_reflection=False)
    if flip:
        return gdstk.Reference(cell, (x, y0 + h), x_reflection=True)
    if my:
        return gdstk.Reference(cell, (x + w, y0), rotation=3.141592653589793, x_reflection=True)
    return gdstk.Reference(cell, (x, y0))


def abut(slice_name, seed=1, workdir=None):
    """Build the seeded random rows of a slice, run Magic drc(full) and the kit's KLayout deck on them;
    returns the figures for reports/abutment.md."""
    import time
    from .verify import klayout, magic
    from . import ROOT
    get_slice(slice_name)
    t0 = time.time()
    rr = RandomRows(slice_name, seed)
    d = workdir or ROOT / "build" / "abut" / slice_name
    gds = d / f"{slice_name}__abut_rows_s{seed}.gds"
    top = rr.write(gds)
    t1 = time.time()
    m = magic.drc(gds, top, d)
    t2 = time.time()
    k = klayout.drc(gds, top, d)
    t3 = time.time()
    return {"slice": slice_name, "seed": seed, **rr.summary(), "rows": rr.rows,
            "magic": m, "klayout": k, "seconds": {"build": round(t1 - t0, 1), "magic": round(t2 - t1, 1),
                                                 "klayout": round(t3 - t2, 1), "total": round(t3 - t0, 1)}}


def _why(d):
    return ", ".join(f"{k} {v}" for k, v in sorted(d["why"].items())) or "-"


def write_report(res, path=None):
    """Put one slice's section into reports/abutment.md (the other slices' sections are kept)."""
    import re
    from . import ROOT
    from .slices import SLICES
    path = path or ROOT / "reports" / "abutment.md"
    old = path.read_text() if path.exists() else ""
    sections = dict(re.findall(r"^## (\S+)\n(.*?)(?=^## |\Z)", old, re.S | re.M))
    r = res
    lines = [f"- seed {r['seed']}; {r['instances']} instances in 3 rows of {r['width_um']} um: "
             f"{r['logic']} logic instances of {r['cells']} cells (each at least {r['min_copies']} times, with "
             f"different neighbours), {r['mirrored']} mirrored left-right, {r['fills']} fills, "
             f"taps per row {'/'.join(map(str, r['taps']))} (below/middle/above), none at the same column "
             f"as one in the next row",
             f"- Magic drc(full): {r['magic']['count']} ({_why(r['magic'])})",
             f"- KLayout sky130A_mr.drc (feol beol offgrid floating_met): {r['klayout']['count']} "
             f"({_why(r['klayout'])})",
             f"- time: build {r['seconds']['build']} s, Magic {r['seconds']['magic']} s, "
             f"KLayout {r['seconds']['klayout']} s",
             "- rows (' = mirrored left-right):"]
    for (name, fs), row in zip(ROWS, r["rows"]):
        lines.append(f"  - {name} ({'FS' if fs else 'N'}): " + " ".join(c + ("'" if my else "") for c, my in row))
    sections[r["slice"]] = "\n".join(lines)
    head = ("# Abutment: seeded random rows\n\n"
            "`python -m avens abut SLICE [--seed N]` writes its slice's section. Three rows share rails: the\n"
            "middle row N, the rows below and above mirrored (FS). Both decks run on the flattened rows; every\n"
            "count must be 0 (tests/test_abut.py).\n\n")
    order = [s for s in SLICES if s in sections] + [s for s in sections if s not in SLICES]
    path.write_text(head + "\n\n".join(f"## {s}\n{sections[s].strip()}" for s in order) + "\n")
    return path
