"""4-bit stacks of an adder cell (SPEC 7, issue 14): ripple-carry `rca4_<adder>` and carry-save `csa4_<adder>`.

Bit i sits at y = i * H; every odd bit is mirrored about x, so bits share their rails (VPWR between bit 0
and 1, VGND between 1 and 2, ...).  Each bit is tap | cell | tap (the latch-up distance is met in every bit).
The abutment wiring is drawn here, not routed:
- at each pin used, a drop on one of the pin's met1 grid points: mcon, met1 pad, via1, met2 pad;
- the ripple carry (rca4) COUT(i) -> CIN(i+1) in met2: along COUT's track, up (or down) one column, along
  CIN's track (a Z); the column is the nearest that keeps met2 spacing to everything else;
- the per-bit inputs go to the left edge and the outputs to the right edge, in met2 along the pin's own
  slice track, so operand and result slices abut left and right; the edge pins are met2 (69/16);
- two met3 straps, VGND over the left taps and VPWR over the right taps, tie the rails of all bits
  (via1 + via2 on every rail).
The met2 wiring, the drops and the straps are placed by a few fixed choices checked against the kit's
spacing rules here (met1, mcon, met2); both DRC decks judge the result.

ADDERS lists the stacks built now: adding an adder is one line.
"""
import math
from pathlib import Path

import gdstk
from laygo2.object.physical import Text

from . import AvensError, ROOT
from .cells import function
from .compact import layout as build
from .export.gds import STAMP, to_gdstk
from .slices import COLUMN, get_slice
from .tech.layers import gds_layer
from .tech.rules import rule

ADDERS = ["fa_mirror28"]          # adders with 4-bit stacks (full swing first; issue 14)
KINDS = ("rca4", "csa4")
BITS = 4
CARRY_IN, CARRY_OUT = "CIN", "COUT"

# drop and wire sizes from the rules (nm)
V1, V2 = rule("via.1a"), rule("via2.1a")
PAD1 = (V1 + 2 * rule("via.5a"), V1 + 2 * rule("via.4a"))          # met1 pad round via1 (x, y)
PAD2 = (V1 + 2 * rule("m2.5"), V1 + 2 * rule("m2.4"))              # met2 pad round via1 (x, y)
PAD23 = (V2 + 2 * rule("via2.4a"), V2 + 2 * rule("via2.4"))        # met2 pad round via2 (x, y)
M2W = rule("m2.1")
STRAP = 400                                                          # met3 strap width (>= via2 + 2 * m3.4)
MC = rule("ct.1")


def stacks():
    """Names of the stacks built now."""
    return [f"{k}_{a}" for a in ADDERS for k in KINDS]


def parse(name):
    kind, _, adder = name.partition("_")
    if kind not in KINDS or adder not in ADDERS:
        raise AvensError(f"unknown stack {name!r}; built: {', '.join(stacks())}")
    return kind, adder


def pins(kind, adder):
    """(inputs, outputs) of a stack, in port order: per bit <pin><i>; the ripple carry exposes CIN0 and
    COUT3 only."""
    fn = function(adder)
    ins, outs = [], []
    for i in range(BITS):
        ins += [f"{p}{i}" for p in fn["inputs"] if not (kind == "rca4" and p == CARRY_IN and i)]
        outs += [f"{p}{i}" for p in fn["outputs"] if not (kind == "rca4" and p == CARRY_OUT and i < BITS - 1)]
    return ins, outs


# ---- geometry helpers (rectangles (x0, y0, x1, y1), nm)
def _box(cx, cy, w, h):
    return (cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)


def _gap(a, b):
    """Euclidean gap between two boxes; negative or zero when they touch or overlap."""
    dx, dy = max(a[0] - b[2], b[0] - a[2]), max(a[1] - b[3], b[1] - a[3])
    if dx <= 0 and dy <= 0:
        return max(dx, dy)
    return math.hypot(max(dx, 0), max(dy, 0))


def _clear(box, net, shapes, space):
    """box of net keeps `space` to every shape of shapes [(net, box)] it does not touch, and touches only
    its own net's shapes."""
    for n, b in shapes:
        g = _gap(box, b)
        if g <= 0 and n != net:
            return False
        if 0 < g < space:
            return False
    return True


def _rects(cell, layer):
    from .export.lef import _rects as r
    return r(cell, layer)


class CellPins:
    """Where a cell's pins can take a drop (mcon + met1 pad + via1): met1 grid points on the pin's li1 whose
    pad and mcon keep m1.2 and ct.2 to every other shape (cell coordinates, nm)."""

    def __init__(self, cell):
        from .export.lef import nets
        self.cell = cell
        self.slice = cell.slice
        groups = nets(cell)
        labels = {o.text: tuple(int(v) for v in o.xy) for o in cell.design.elements.values()
                  if isinstance(o, Text) and list(o.layer) == ["li1", "label"]}
        self.net = {}
        for name, (x, y) in labels.items():
            for g in groups:
                if any(l == "li1" and r[0] <= x <= r[2] and r[1] <= y <= r[3] for l, r in g):
                    self.net[name] = g
                    break
            else:
                raise AvensError(f"{cell.name}: no li1 under the label of pin {name}")
        self.labels = labels
        self.met1 = [(id(g), r) for g in groups for l, r in g if l == "met1"]
        self.mcon = [(id(g), r) for g in groups for l, r in g if l == "mcon"]

    def points(self, pin):
        """Drop points of a pin, the label's first, then by distance from it."""
        g = self.net[pin]
        li = [r for l, r in g if l == "li1"]
        lx, ly = self.labels[pin]
        out = []
        for k in range(self.cell.width // COLUMN):
            x = COLUMN // 2 + k * COLUMN
            for y in self.slice.pin_tracks:
                m = _box(x, y, MC, MC)
                corners = [(m[0], m[1]), (m[0], m[3]), (m[2], m[1]), (m[2], m[3])]
                if not all(any(r[0] <= px <= r[2] and r[1] <= py <= r[3] for r in li) for px, py in corners):
                    continue
                if not _clear(m, id(g), self.mcon, rule("ct.2")):
                    continue
                if not _clear(_box(x, y, *PAD1), id(g), self.met1, rule("m1.2")):
                    continue
                out.append((x, y))
        out.sort(key=lambda p: (abs(p[0] - lx) + abs(p[1] - ly), p))
        return out


class Stack:
    """The layout of one stack in one slice; `cut` leaves out the ripple link COUT(cut) -> CIN(cut+1) (a
    damaged copy for the LVS test)."""

    def __init__(self, name, slice_name, cut=None):
        self.kind, self.adder = parse(name)
        self.name, self.lib = name, slice_name
        self.top_name = f"{slice_name}__{name}"
        self.cut = cut
        sl = get_slice(slice_name)
        self.cell, self.tap = build(self.adder, slice_name), build("tap", slice_name)
        self.H, self.cw, self.tw = sl.height, self.cell.width, self.tap.width
        self.W = 2 * self.tw + self.cw
        self.fn = function(self.adder)
        self.cp = CellPins(self.cell)
        self.met2 = []          # (net, box)
        self.shapes = []        # (layer, purpose, box)
        self.labels = []        # (layer, text, (x, y))
        self.chosen = {}        # (bit, pin) -> stack point
        self._power()
        self._edges()                      # the edge tracks first: a link's column then goes round them
        if self.kind == "rca4":
            for i in range(BITS - 1):
                self._link(i)

    # -- coordinates
    def to_stack(self, bit, p):
        x, y = p
        y0 = bit * self.H
        return (self.tw + x, y0 + (self.H - y if bit % 2 else y))

    def _add(self, layer, box, purpose="drawing"):
        self.shapes.append((layer, purpose, box))

    def _drop(self, bit, pin, p, net):
        """mcon + met1 pad + via1 + met2 pad on stack point p."""
        x, y = p
        self._add("mcon", _box(x, y, MC, MC))
        self._add("met1", _box(x, y, *PAD1))
        self._add("via1", _box(x, y, V1, V1))
        self._m2(net, _box(x, y, *PAD2))
        self.chosen[(bit, pin)] = p

    def _m2(self, net, box):
        self.met2.append((net, box))
        self._add("met2", box)

    def _m2_ok(self, net, boxes):
        return all(_clear(b, net, self.met2, rule("m2.2")) for b in boxes)

    def _points(self, bit, pin):
        return [self.to_stack(bit, p) for p in self.cp.points(pin)]

    # -- power: met3 straps over the end taps, via1 + via2 on every rail
    def _power(self):
        top = BITS * self.H
        for net, x in (("VGND", self.tw // 2), ("VPWR", self.W - self.tw // 2)):
            self._add("met3", (x - STRAP // 2, -STRAP // 2, x + STRAP // 2, top + STRAP // 2))
            for k in range(BITS + 1):
                if ("VGND" if k % 2 == 0 else "VPWR") != net:
                    continue
                y = k * self.H
                self._add("via1", _box(x, y, V1, V1))
                self._add("via2", _box(x, y, V2, V2))
                self._m2(net, _box(x, y, max(PAD2[0], PAD23[0]), max(PAD2[1], PAD23[1])))
        for net, y in (("VGND", 0), ("VPWR", self.H)):            # the ports, on a rail of each
            self._add("met1", _box(self.W // 2, y, 2 * MC, 2 * MC), "pin")
            self.labels.append(("met1", net, (self.W // 2, y)))

    # -- the ripple link: a met2 Z from COUT(i) to CIN(i+1)
    def _z(self, a, b, xv):
        (x1, y1), (x2, y2) = a, b
        h = M2W // 2
        return [(min(x1, xv) - h, y1 - h, max(x1, xv) + h, y1 + h),
                (xv - h, min(y1, y2) - h, xv + h, max(y1, y2) + h),
                (min(x2, xv) - h, y2 - h, max(x2, xv) + h, y2 + h)]

    def _link(self, i):
        net = f"c{i + 1}"
        cols = [COLUMN // 2 + k * COLUMN for k in range(self.W // COLUMN)]
        best = None
        for a in self._points(i, CARRY_OUT):
            if not self._m2_ok(net, [_box(*a, *PAD2)]):
                continue
            for b in self._points(i + 1, CARRY_IN):
                if not self._m2_ok(net, [_box(*b, *PAD2)]):
                    continue
                for xv in cols:
                    z = self._z(a, b, xv)
                    cost = abs(a[0] - xv) + abs(b[0] - xv) + abs(a[1] - b[1])
                    if (best is None or cost < best[0]) and self._m2_ok(net, z + [_box(*a, *PAD2), _box(*b, *PAD2)]):
                        best = (cost, a, b, z)
        if best is None:
            raise AvensError(f"{self.top_name}: no met2 Z joins COUT{i} to CIN{i + 1} within the rules")
        _, a, b, z = best
        self._drop(i, CARRY_OUT, a, net)
        self._drop(i + 1, CARRY_IN, b, net)
        for k, box in enumerate(z):
            if self.cut == i and k == 1:      # damaged copy: the link's column left out
                continue
            self._m2(net, box)

    # -- edge pins: inputs to the left edge, outputs to the right edge, along the pin's own track
    def _edges(self):
        ins, outs = pins(self.kind, self.adder)
        for port in ins + outs:
            pin, bit = port[:-1], int(port[-1])
            left = port in ins
            for p in self._points(bit, pin):
                x, y = p
                wire = (0, y - M2W // 2, x, y + M2W // 2) if left else (x, y - M2W // 2, self.W, y + M2W // 2)
                if self._m2_ok(port, [_box(x, y, *PAD2), wire]):
                    break
            else:
                raise AvensError(f"{self.top_name}: pin {port} has no drop with a clear met2 track to the "
                                 f"{'left' if left else 'right'} edge")
            self._drop(bit, pin, p, port)
            self._m2(port, wire)
            ex = (0, y - M2W // 2, 2 * M2W, y + M2W // 2) if left else (self.W - 2 * M2W, y - M2W // 2, self.W, y + M2W // 2)
            self._add("met2", ex, "pin")
            self.labels.append(("met2", port, ((ex[0] + ex[2]) // 2, y)))

    # -- output
    def gds_cells(self):
        cell, tap = to_gdstk(self.cell), to_gdstk(self.tap)
        top = gdstk.Cell(self.top_name)
        h = self.H / 1000
        for bit in range(BITS):
            y0 = bit * h
            for c, x in ((tap, 0.0), (cell, self.tw / 1000), (tap, (self.tw + self.cw) / 1000)):
                if bit % 2:
                    top.add(gdstk.Reference(c, (x, y0 + h), x_reflection=True))
                else:
                    top.add(gdstk.Reference(c, (x, y0)))
        for layer, purpose, (x0, y0, x1, y1) in self.shapes:
            l, d = gds_layer(layer, purpose)
            top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=l, datatype=d))
        for layer, text, (x, y) in self.labels:
            l, d = gds_layer(layer, "label")
            top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=l, texttype=d))
        bl, bd = gds_layer("prBoundary")
        top.add(gdstk.rectangle((0, 0), (self.W / 1000, BITS * h), layer=bl, datatype=bd))
        return [cell, tap, top]

    def write(self, path):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        for c in self.gds_cells():
            lib.add(c)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        lib.write_gds(str(path), timestamp=STAMP)
        return path

    @property
    def area(self):
        """um^2 of the outline."""
        return self.W * BITS * self.H / 1e6


# ---- the schematic: the drawn stack (schematics/stacks/<kind>.sch) with its adder symbol bound to the cell
SYMBOL = ROOT / "schematics" / "stacks" / "adder.sym"


def symbol_pins():
    """The adder symbol's pins in its netlist order (its format string), and the placeholder name."""
    import re
    m = re.search(r'format="@name ((?:@@\w+ )+)(\w+)"', SYMBOL.read_text())
    if not m:
        raise AvensError(f"{SYMBOL.name}: no format string of the form '@name @@PIN ... NAME'")
    return [p[2:] for p in m.group(1).split()], m.group(2)


def schematic(name, workdir):
    """Spice of the stack's schematic: xschem's netlist of schematics/stacks/<kind>.sch, each adder instance
    bound to the cell's own schematic (xschem's netlist of schematics/<adder>.sch), pins reordered from the
    symbol's order to the cell's; the top is named <name>."""
    from .checks import subckt_ports
    from .verify import xschem
    kind, adder = parse(name)
    workdir = Path(workdir)
    top = xschem.netlist(kind, workdir, ROOT / "schematics" / "stacks" / f"{kind}.sch")
    cell = xschem.netlist(adder, workdir)
    order, placeholder = symbol_pins()
    cports = subckt_ports(cell, adder)
    if sorted(cports) != sorted(order):
        raise AvensError(f"{adder}'s schematic pins {cports} are not the adder symbol's {order}")
    lines = []
    for line in top.read_text().replace("\n+", " ").splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and f[-1] == placeholder:
            nets = dict(zip(order, f[1:-1]))
            line = " ".join([f[0]] + [nets[p] for p in cports] + [adder])
        elif f and f[0].lower() == ".subckt":
            line = " ".join([f[0], name] + f[2:])
        lines.append(line)
    out = workdir / f"{name}_sch.spice"
    out.write_text(cell.read_text() + "\n" + "\n".join(lines) + "\n")
    return out
