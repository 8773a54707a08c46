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

ADDERS lists the adders the generator stacks (adding one is one line); FAILING the stacks of them that fail their
proof, left out of `make stacks` (`make stacks-failing` builds them in every slice for reports/stacks.md, `make
test` in avens_s8, and a test keeps each there only while it still fails; the not-met list has each row).
"""
import math
from pathlib import Path

import gdstk
from laygo2.object.physical import Text

from . import AvensError, ROOT
from .cells import function
from .compact import layout as build
from .gates import STA_RATIO, drc_ok, sim_sta_ok
from .export.gds import STAMP, to_gdstk
from .slices import COLUMN, get_slice
from .tech.layers import gds_layer
from .tech.rules import rule

ADDERS = ["fa_mirror28", "fa_tgh21", "fa_tgh25", "fa_tg20", "fa_ptl8r"]     # adders stacked (full swing first; issue 14)
# stacks that fail their proof (measured reasons: reports/stacks.md, "Failing stacks")
FAILING = ["rca4_fa_tgh21", "rca4_fa_ptl8r", "csa4_fa_ptl8r"]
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


def stacks(failing=False):
    """Names of the stacks `make stacks` builds (the ones that pass), or of those in FAILING."""
    every = [f"{k}_{a}" for a in ADDERS for k in KINDS]
    return [s for s in every if (s in FAILING) == failing]


def parse(name):
    kind, _, adder = name.partition("_")
    if kind not in KINDS or adder not in ADDERS:
        raise AvensError(f"unknown stack {name!r}; stacked: {', '.join(stacks() + stacks(failing=True))}")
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


def _fits(net, boxes, drawn, space):
    """New boxes of net keep `space` to what is drawn and, where two of them do not touch, to each other (a
    notch between two pads on one wire is a spacing error too)."""
    own = [(net, b) for b in boxes]
    return all(_clear(b, net, drawn, space) and _clear(b, net, own[k + 1:], space) for k, b in enumerate(boxes))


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
        self.met2, self.met3 = [], []          # (net, box)
        self.shapes = []        # (layer, purpose, box)
        self.labels = []        # (layer, text, (x, y))
        self.chosen = {}        # (bit, pin) -> stack point
        self._power()
        self._edges()                      # the edge tracks first: a link's column then goes round them
        if self.kind == "rca4":
            self._links()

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
        return _fits(net, boxes, self.met2, rule("m2.2"))

    def _points(self, bit, pin):
        return [self.to_stack(bit, p) for p in self.cp.points(pin)]

    # -- power: met3 straps over the end taps, via1 + via2 on every rail
    def _power(self):
        top = BITS * self.H
        for net, x in (("VGND", self.tw // 2), ("VPWR", self.W - self.tw // 2)):
            self._add("met3", (x - STRAP // 2, -STRAP // 2, x + STRAP // 2, top + STRAP // 2))
            self.met3.append((net, (x - STRAP // 2, -STRAP // 2, x + STRAP // 2, top + STRAP // 2)))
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

    # -- the ripple link: a Z from COUT(i) to CIN(i+1): all met2; or its column in met3 where met2 edge tracks
    # cross every column; or all met3 where they also cross a leg's way (via2 at each bend or pin)
    Z_KINDS = (("met2", 0), ("met3 column", 10 ** 6), ("met3", 2 * 10 ** 6))      # (kind, cost added)

    def _z(self, a, b, xv, kind):
        """({layer: boxes}, the column box) of the Z through column xv."""
        (x1, y1), (x2, y2) = a, b
        h, e = M2W // 2, V2 // 2 + rule("m3.4")
        legs2 = [(min(x1, xv) - h, y1 - h, max(x1, xv) + h, y1 + h), (min(x2, xv) - h, y2 - h, max(x2, xv) + h, y2 + h)]
        if kind == "met2":
            col = (xv - h, min(y1, y2) - h, xv + h, max(y1, y2) + h)
            return {"met2": legs2 + [col]}, col
        col = (xv - e, min(y1, y2) - e, xv + e, max(y1, y2) + e)
        if kind == "met3 column":
            return {"met2": legs2 + [_box(xv, y, *PAD23) for y in (y1, y2)],
                    "via2": [_box(xv, y, V2, V2) for y in (y1, y2)], "met3": [col]}, col
        legs3 = [(min(x1, xv) - e, y1 - e, max(x1, xv) + e, y1 + e), (min(x2, xv) - e, y2 - e, max(x2, xv) + e, y2 + e)]
        return {"met2": [_box(*p, *PAD23) for p in (a, b)], "via2": [_box(*p, V2, V2) for p in (a, b)],
                "met3": legs3 + [col]}, col

    def _z_ok(self, net, z):
        return self._m2_ok(net, z["met2"]) and _fits(net, z.get("met3", []), self.met3, rule("m3.2"))

    def _candidates(self, i):
        """Every legal Z for link i on what is drawn now, cheapest first: (cost, a, b, boxes, column)."""
        net = f"c{i + 1}"
        cols = [COLUMN // 2 + k * COLUMN for k in range(self.W // COLUMN)]
        out = []
        for layer, extra in self.Z_KINDS:
            for a in self._points(i, CARRY_OUT):
                if not self._m2_ok(net, [_box(*a, *PAD2)]):
                    continue
                for b in self._points(i + 1, CARRY_IN):
                    if not self._m2_ok(net, [_box(*b, *PAD2)]):
                        continue
                    for xv in cols:
                        z, col = self._z(a, b, xv, layer)
                        if self._z_ok(net, {**z, "met2": z["met2"] + [_box(*a, *PAD2), _box(*b, *PAD2)]}):
                            out.append((abs(a[0] - xv) + abs(b[0] - xv) + abs(a[1] - b[1]) + extra, a, b, z, col))
        return sorted(out, key=lambda c: (c[0], c[1], c[2], c[4]))

    def _links(self, todo=None, tries=8):
        """The ripple links, most constrained first: of the links not yet drawn, the one with the fewest legal Zs
        on what is drawn now takes its cheapest Z (ties: the lowest bit); when that leaves another link none, it
        takes its next Z (up to `tries`).  (In bit order, avens_s8 fa_tg20's cheapest Zs for links 0 and 1 left
        link 2, whose only Zs are all met3, none: issue 14.)"""
        todo = list(range(BITS - 1)) if todo is None else todo
        if not todo:
            return True
        cands = {i: self._candidates(i) for i in todo}
        i = min(todo, key=lambda k: (len(cands[k]), k))
        for cand in cands[i][:tries]:
            keep = (list(self.met2), list(self.met3), list(self.shapes), dict(self.chosen))
            self._commit(i, cand)
            if self._links([k for k in todo if k != i], tries):
                return True
            self.met2, self.met3, self.shapes, self.chosen = keep
        if len(todo) == BITS - 1:
            raise AvensError(f"{self.top_name}: no Zs ({', '.join(k for k, _ in self.Z_KINDS)}) join every COUT(i) "
                             f"to CIN(i+1) within the rules")
        return False

    def _commit(self, i, cand):
        net = f"c{i + 1}"
        _, a, b, z, column = cand
        self._drop(i, CARRY_OUT, a, net)
        self._drop(i + 1, CARRY_IN, b, net)
        for layer, boxes in z.items():
            for box in boxes:
                if self.cut == i and box == column:      # damaged copy: the link's column left out
                    continue
                if layer == "met2":
                    self._m2(net, box)
                else:
                    self._add(layer, box)
                    if layer == "met3":
                        self.met3.append((net, box))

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


# ---- vectors: every carry-propagate pattern, then seeded random ones
RANDOM = 64
SEED = 14
# ngspice: at most period / STEPS per time step (the cells use 200; avens_s8 rca4 at tt: carry delay 1.223 us with
# 4 us / 50, 1.222 us with 8 us / 400, in about a quarter of the time), and the KLU sparse solver (1.75x faster on a
# stack, the same waveform)
STEPS = 50
RIPPLE = 2              # rca4 vector period: the adder's own times this (the worst 4-bit delay is then 0.34 of it at tt)
KIT_RIPPLE = 4
KIT_STEPS = {1.8: 50, 0.5: 100}     # 50 at 0.5 V moved the kit's carry delay by 3.4%; at 1.8 V by nothing
SOLVER = ".option klu"


def _word(prefix, v):
    return {f"{prefix}{i}": (v >> i) & 1 for i in range(BITS)}


def rca_vectors(seed=SEED, n=RANDOM):
    """(vectors, number of directed ones).  Directed: for every A with B = ~A (every bit propagates) CIN0
    rises and falls through the whole chain (16 patterns); then a carry generated at bit g (A_g toggles
    with B_g = 1) and propagated through every bit above it, bits below killing (g = 0..3).  Then n seeded
    random vectors."""
    import random
    vecs = []
    for a in range(2 ** BITS):
        for c in (0, 1, 0):
            vecs.append({**_word("A", a), **_word("B", ~a & 0xF), "CIN0": c})
    for g in range(BITS):
        above = (0xF << (g + 1)) & 0xF
        b = above & 0x5 | (1 << g)          # above g: A xor B = 1 (alternating which operand holds the 1)
        a_hi = above & ~0x5 & 0xF
        for ag in (0, 1, 0):
            vecs.append({**_word("A", a_hi | (ag << g)), **_word("B", b), "CIN0": 0})
    directed = len(vecs)
    rng = random.Random(seed)
    for _ in range(n):
        vecs.append({**_word("A", rng.randrange(16)), **_word("B", rng.randrange(16)), "CIN0": rng.randrange(2)})
    return vecs, directed


def csa_vectors(seed=SEED, n=RANDOM):
    """Every single-input transition from every state of one bit (transition_tour of A B CIN), each bit
    walking it a quarter-tour apart from the bit below; then n seeded random vectors."""
    import random
    from .checks import transition_tour
    tour = transition_tour(["A", "B", "CIN"])
    vecs = []
    for k in range(len(tour)):
        v = {}
        for i in range(BITS):
            t = tour[(k + i * len(tour) // BITS) % len(tour)]
            v.update({f"{p}{i}": t[p] for p in ("A", "B", "CIN")})
        vecs.append(v)
    directed = len(vecs)
    rng = random.Random(seed)
    ins, _ = pins("csa4", ADDERS[0])
    for _ in range(n):
        vecs.append({p: rng.randrange(2) for p in ins})
    return vecs, directed


def vectors(kind):
    return rca_vectors() if kind == "rca4" else csa_vectors()


def period(kind, base, ripple=RIPPLE):
    """Vector period per corner: the adder's own, times `ripple` for the carry chain of rca4."""
    return {k: v * (ripple if kind == "rca4" else 1) for k, v in base.items()}


def stack_fn(name):
    """Pin roles of a stack, as the cell checks take them (avens.cells.FUNCTION style)."""
    kind, adder = parse(name)
    ins, outs = pins(kind, adder)
    fa = function(adder)
    return {"inputs": ins, "outputs": outs, "check": "logic", "period": period(kind, fa["period"]),
            **({"swing": fa["swing"]} if "swing" in fa else {})}


def bit_arcs(wave, vecs, fn, T, vdd, ripple):
    """50%-50% delays (delay, input, input rises, output, output rises) wherever the input is the only one
    that changed in its bit (csa4: bits are independent) or in the whole stack (rca4: the carry couples
    them); vectors where more inputs changed are left out, so every arc has one cause."""
    from .checks import _cross, nearest
    t, arcs = wave["time"], []
    for k in range(1, len(vecs)):
        changed = [i for i in fn["inputs"] if vecs[k][i] != vecs[k - 1][i]]
        groups = [changed] if ripple else [[i for i in changed if i[-1] == str(b)] for b in range(BITS)]
        for g in groups:
            if len(g) != 1:
                continue
            i = g[0]
            outs = fn["outputs"] if ripple else [o for o in fn["outputs"] if o[-1] == i[-1]]
            tin = _cross(t, wave[f"v(in_{i.lower()})"], vdd / 2, k * T, (k + 1) * T)
            end = nearest(t, (k + 1) * T)
            for o in outs:
                y = wave[f"v(out_{o.lower()})"]
                tout = _cross(t, y, vdd / 2, k * T, (k + 1) * T)
                if tin is not None and tout is not None:
                    arcs.append((tout - tin, i, bool(vecs[k][i]), o, y[end] > vdd / 2))
    return arcs


def _arc(a):
    return f"{a[1]}{'r' if a[2] else 'f'}->{a[3]}{'r' if a[4] else 'f'}"


def delays(arcs, kind):
    """(worst delay, its arc, worst carry-chain delay, its arc): the carry chain is CIN0 -> COUT3 (rca4; the
    propagate vectors are the ones where CIN0 alone changes) or CIN<i> -> COUT<i> (csa4)."""
    if kind == "rca4":
        sel = [a for a in arcs if a[1] == "CIN0" and a[3] == "COUT3"]
    else:
        sel = [a for a in arcs if a[1].startswith(CARRY_IN) and a[3] == CARRY_OUT + a[1][len(CARRY_IN):]]
    w = max(arcs, default=None)
    c = max(sel, default=None)
    return (w[0] if w else None, _arc(w) if w else "", c[0] if c else None, _arc(c) if c else "")


def _timing(r, workdir, corner, vecs, fn, kind, vdd):
    """Replace logic_sim's delay figures (first changed input of a vector) by bit_arcs' (one cause per arc)."""
    from .verify.ngspice import read_wave
    arcs = bit_arcs(read_wave(Path(workdir) / f"wave_{corner}.txt", stop=len(vecs) * r["period"]), vecs, fn, r["period"],
                    vdd, kind == "rca4")
    r["delay"], r["arc"], r["carry_delay"], r["carry_arc"] = delays(arcs, kind)
    r.pop("arcs")
    return r


# ---- verification, like a cell: both DRC decks, LVS, R+C simulation at tt and ss, STA beside it
def stack_dir(name, lib):
    return ROOT / "build" / "stacks" / lib / name


def verify(name, lib, cut=None, workdir=None):
    """Build and verify one stack in one slice; writes result.json in its folder and returns the result."""
    import json
    import time
    from .checks import logic_sim
    from .corners import PROOF as CORNERS
    from .verify import klayout, magic, netgen
    t0 = time.time()
    kind, adder = parse(name)
    d = Path(workdir or stack_dir(name, lib))
    d.mkdir(parents=True, exist_ok=True)
    st = Stack(name, lib, cut=cut)
    top = st.top_name
    gds = st.write(d / f"{top}.gds")
    res = {"stack": name, "lib": lib, "kind": kind, "adder": adder, "area": st.area,
           "size_um": [st.W / 1000, BITS * st.H / 1000],
           "wiring": {f"{p}{b}": [x / 1000, y / 1000] for (b, p), (x, y) in sorted(st.chosen.items())}}
    # 1. DRC: the stack is its own assembly (every bit tap | cell | tap, rails shared by mirroring)
    res["drc"] = {"magic": magic.drc(gds, top, d / "drc"), "klayout": klayout.drc(gds, top, d / "drc")}
    # 2. LVS against the drawn hierarchical schematic
    lay = magic.extract(gds, top, d / "lvs")
    res["lvs"] = netgen.lvs(lay, top, schematic(name, d / "lvs"), name, d / "lvs")
    # 3. R+C extraction, vectors at tt and ss against the Verilog model
    pex = magic.extract(gds, top, d / "pex", parasitics=True)
    fn = stack_fn(name)
    vecs, directed = vectors(kind)
    res["vectors"] = {"directed": directed, "random": len(vecs) - directed, "seed": SEED}
    res["sim"] = {}
    for corner in CORNERS:
        r = logic_sim(name, lib, fn, pex, d / "sim" / corner, corner, top=top, module=kind,
                      model=ROOT / "models" / "stacks" / f"{kind}.v", vecs=vecs, steps=STEPS, options=SOLVER)
        res["sim"][corner] = _timing(r, d / "sim" / corner, corner, vecs, fn, kind, 0.5)
        try:
            res["sim"][corner]["sta"] = sta(name, lib, corner, d / "sta", slew=0.6 * r["period"] / 100)
        except AvensError as e:                  # recorded, with its reason: the stack then fails
            res["sim"][corner]["sta"] = {"delay": None, "path": "", "error": str(e)}
    res["seconds"] = round(time.time() - t0, 1)
    res["why"] = why(res)
    res["ok"] = not res["why"]
    (d / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def why(res):
    """Every reason a stack's result fails its proof (empty: it passes): DRC, LVS, the vector check at each
    corner, OpenSTA, and the carry delay of the simulation against OpenSTA's (gates.STA_RATIO)."""
    out = [f"{deck} DRC {res['drc'][deck]['count']}" for deck in ("magic", "klayout") if not drc_ok(res["drc"][deck]["count"])]
    if not res["lvs"]["ok"]:
        out.append(f"LVS: {res['lvs']['verdict']}")
    for corner, s in res["sim"].items():
        if not s["ok"]:
            out.append(f"{corner}: {len(s['fails'])} vector checks fail, first {'; '.join(s['fails'][:2])}")
        if not s["carry_delay"]:
            out.append(f"{corner}: no carry delay measured")
        if not s["sta"]["delay"]:
            out.append(f"{corner}: {s['sta'].get('error', 'no STA delay')}")
        elif s["carry_delay"]:
            r = s["carry_delay"] / s["sta"]["delay"]
            if not sim_sta_ok(r):
                out.append(f"{corner}: carry delay {_t(s['carry_delay'])} ({s['carry_arc']}) is {r:.3f}x OpenSTA's "
                           f"{_t(s['sta']['delay'])}, outside {STA_RATIO[0]}-{STA_RATIO[1]}")
    return out


def verilog(name, lib):
    """The stack's structural Verilog: four library cells and the carry nets (for OpenSTA)."""
    kind, adder = parse(name)
    ins, outs = pins(kind, adder)
    fn = function(adder)
    lines = [f"module {name} ({', '.join(ins + outs)});", f"    input {', '.join(ins)};",
             f"    output {', '.join(outs)};"]
    if kind == "rca4":
        lines.append(f"    wire {', '.join(f'c{i}' for i in range(1, BITS))};")
    for i in range(BITS):
        conn = []
        for p in fn["inputs"] + fn["outputs"]:
            net = f"{p}{i}"
            if kind == "rca4" and p == CARRY_IN and i:
                net = f"c{i}"
            if kind == "rca4" and p == CARRY_OUT and i < BITS - 1:
                net = f"c{i + 1}"
            conn.append(f".{p}({net})")
        lines.append(f"    {lib}__{adder} X{i} ({', '.join(conn)});")
    return "\n".join(lines + ["endmodule"]) + "\n"


def sta(name, lib, corner, workdir, slew, load=None):
    """OpenSTA on the stack's netlist with the slice's Liberty: the worst carry-chain path (CIN0 -> COUT3,
    or one bit's CIN -> COUT), with the simulation's input slew (20-80%) and 5 fF on every output."""
    from .checks import LOAD
    from .export import liberty
    from .verify._run import run
    from .verify.sta import read_path
    kind, adder = parse(name)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.v").write_text(verilog(name, lib))
    frm, to = ("CIN0", "COUT3") if kind == "rca4" else ("CIN0", "COUT0")
    tcl = (f"read_liberty {liberty.lib_path(lib, corner)}\nread_verilog {workdir / f'{name}.v'}\n"
           f"link_design {name}\nset_input_transition {slew * 1e9:.6g} [all_inputs]\n"
           f"set_load {(load or LOAD) * 1e15:g} [all_outputs]\n"
           f"report_checks -unconstrained -path_delay max -from [get_ports {frm}] -to [get_ports {to}] -digits 4\n")
    (workdir / f"sta_{corner}.tcl").write_text(tcl)
    run(["sta", "-no_init", "-exit", str(workdir / f"sta_{corner}.tcl")], workdir, workdir / f"sta_{corner}.log", timeout=300)
    arrival = read_path(workdir / f"sta_{corner}.log", frm, to)
    if arrival is None:                                     # say why: a cell left uncharacterized in the Liberty
        path = liberty.lib_path(lib, corner)
        c = liberty.cell_group_of(path, f"{lib}__{adder}")["comment"]
        c = str(c).strip('"') if c is not None else None
        raise AvensError(f"OpenSTA on {lib}__{name} ({corner}): no path {frm} -> {to}"
                         + (f" ({path.name}: {lib}__{adder} {c})" if c else ""))
    return {"delay": arrival * 1e-9, "path": f"{frm} -> {to}"}


# ---- four sky130_fd_sc_hd__fa_1 in a row, the same bench and vectors, at 1.8 V and 0.5 V
KIT_CELL = "fa_1"


def kit_rca4(work):
    """A spice file with kit_rca4: four kit fa_1 (the kit's own layout, extracted with R and C as
    avens/compare.py does) chained COUT -> CIN; the ports of the Avens rca4 stack."""
    from .checks import subckt_ports
    from .compare import kit_extracted
    work = Path(work)
    pex = kit_extracted(KIT_CELL, work)
    top = f"sky130_fd_sc_hd__{KIT_CELL}"
    kports = subckt_ports(pex, top)
    ins, outs = pins("rca4", ADDERS[0])
    lines = [f".include {pex.resolve()}", f".subckt kit_rca4 {' '.join(ins + outs)} VPWR VGND"]
    for i in range(BITS):
        net = {"A": f"A{i}", "B": f"B{i}", "CIN": "CIN0" if i == 0 else f"c{i}",
               "COUT": "COUT3" if i == BITS - 1 else f"c{i + 1}", "SUM": f"SUM{i}",
               "VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
        unknown = [p for p in kports if p not in net]
        if unknown:
            raise AvensError(f"{top} extracted with ports {unknown} the chain does not know")
        lines.append(f"X{i} {' '.join(net[p] for p in kports)} {top}")
    out = work / "kit_rca4.spice"
    out.write_text("\n".join(lines + [".ends"]) + "\n")
    return out


KIT_VDD = (1.8, 0.5)


def kit_dir(vdd):
    return ROOT / "build" / "stacks" / "kit" / f"{vdd}"


def kit_verify(vdd, workdir=None):
    """The kit chain on the rca4 vectors at one VDD (KIT_VDD), tt and ss; build/stacks/kit/<vdd>/result.json."""
    import json
    import time
    from .checks import logic_sim
    from .corners import PROOF as CORNERS
    from .compare import KIT_PERIOD, kit_area
    t0 = time.time()
    d = Path(workdir or kit_dir(vdd))
    d.mkdir(parents=True, exist_ok=True)
    net = kit_rca4(d)
    ins, outs = pins("rca4", ADDERS[0])
    vecs, directed = rca_vectors()
    res = {"cell": f"4 x sky130_fd_sc_hd__{KIT_CELL}", "area": BITS * kit_area(KIT_CELL),
           "vectors": {"directed": directed, "random": len(vecs) - directed, "seed": SEED}, "sim": {}}
    res["vdd"] = vdd
    for corner in CORNERS:
        fn = {"inputs": ins, "outputs": outs, "check": "logic", "period": period("rca4", KIT_PERIOD[vdd], KIT_RIPPLE)}
        r = logic_sim("kit_rca4", "kit", fn, net, d / corner, corner, vdd=vdd, top="kit_rca4", module="rca4",
                      model=ROOT / "models" / "stacks" / "rca4.v", vecs=vecs, steps=KIT_STEPS[vdd], options=SOLVER)
        res["sim"][corner] = _timing(r, d / corner, corner, vecs, fn, "rca4", vdd)
    res["seconds"] = round(time.time() - t0, 1)
    res["ok"] = all(v["ok"] for v in res["sim"].values())
    (d / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


# ---- reports/stacks.md
def _t(s):
    return "-" if s is None else (f"{s * 1e9:.2f} ns" if s < 1e-6 else f"{s * 1e6:.3f} us")


def _levels(levels):
    hi = min(v["high"] for v in levels.values() if v["high"] is not None)
    lo = max(v["low"] for v in levels.values() if v["low"] is not None)
    return hi, lo


COLUMNS = ("| stack | slice | size um | area um^2 | Magic DRC | KLayout DRC | LVS | vectors | corner | period | levels ok "
           "| lowest high / highest low V | carry delay sim | STA | sim/STA | worst delay (arc) | energy per add fJ | job s |")


def _stack_rows(name, lib, r):
    rows = []
    for corner, s in r["sim"].items():
        hi, lo = _levels(s["levels"])
        ratio = s["carry_delay"] / s["sta"]["delay"] if s["carry_delay"] and s["sta"]["delay"] else None
        rows.append(f"| {name} | {lib} | {r['size_um'][0]:.2f} x {r['size_um'][1]:.2f} | {r['area']:.1f} | "
                    f"{r['drc']['magic']['count']} | {r['drc']['klayout']['count']} | {r['lvs']['verdict']} | "
                    f"{r['vectors']['directed']} + {r['vectors']['random']} | {corner} | {_t(s['period'])} | "
                    f"{'ok' if s['ok'] else 'FAIL'} | {hi:.4f} / {lo:.5f} | {_t(s['carry_delay'])} ({s['carry_arc']}) | "
                    f"{_t(s['sta']['delay'])} | {'-' if ratio is None else f'{ratio:.3f}'} | {_t(s['delay'])} ({s['arc']}) | "
                    f"{s['energy_per_vector'] * 1e15:.2f} | {r['seconds']:.0f} |")
    return rows


def _cell_rows(cells, lib="avens_s8"):
    """{(cell, corner): (area um^2, worst delay text, energy fJ)} of reports/comparison.md's 0.5 V table."""
    f = ROOT / "reports" / "comparison.md"
    out = {}
    for line in (f.read_text().splitlines() if f.exists() else []):
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) >= 9 and c[0] in {f"{lib}__{x}" for x in cells} and c[2] == "0.5":
            out[(c[0].split("__")[1], c[3])] = (c[1], f"{c[6]} ({c[7]})", c[8])
    return out


def report(libs, path=None):
    """reports/stacks.md from build/stacks/<lib>/<stack>/result.json and build/stacks/kit/<vdd>/result.json;
    returns (path, every stack of make stacks and the kit chains passed)."""
    import json
    path = Path(path or ROOT / "reports" / "stacks.md")
    passing, failing = stacks(), stacks(failing=True)
    head = ["# 4-bit stacks (issue 14)", "",
            "Written by `make stacks` (`python -m avens stacks-report`), which `make test` runs. Adders stacked (`ADDERS`",
            "in `avens/stack.py`, one line per adder): " + ", ".join(f"`{a}`" for a in ADDERS) + ". Stacks that pass,",
            "built by `make stacks`: " + ", ".join(f"`{x}`" for x in passing) + ". Stacks that fail (`FAILING`, built by",
            "`make stacks-failing` in every slice and by `make test` in avens_s8; a test keeps each there only while it still fails): "
            + (", ".join(f"`{x}`" for x in failing) or "none") + ".",
            "Not stacked: the reduced-swing adders without their buffers (`fa_ptl8`, `fa_ptl10`, `fa_gdi12`, `fa_serf`,",
            "`fa_ptl6`), which fail as cells; the generator wires every three-input adder of the library as rca4 and",
            "csa4 in avens_s8 (`tests/test_stacks.py`).",
            "",
            "Each stack is four bits abutted vertically, bit i+1 mirrored about x so that neighbours share a rail, every",
            "bit `tap | adder | tap` (latch-up distance met in every bit). The ripple carry COUT(i) -> CIN(i+1) is a Z",
            "over the cells (no router): a drop (mcon, met1 pad, via1) on a met1 grid point of each pin, along COUT's",
            "track, one column up (or down) and along CIN's track; in met2 where that fits, else with its column, or all",
            "of it, in met3 (via2 at the bends). The links are placed most constrained first: the link with the fewest",
            "legal Zs on what is drawn takes its cheapest, and a link takes its next Z if it leaves another none (in",
            "bit order, avens_s8 fa_tg20's cheapest Zs for links 0 and 1 left link 2, whose only Zs are all met3, none).",
            "Per-bit inputs leave on met2 along their own slice track to",
            "the left edge, outputs to the right edge (met2 pins at the edges), so operand and result slices abut left",
            "and right. Two met3 straps (VGND over the left taps, VPWR over the right ones) tie the rails of all bits.",
            "",
            "Checks, as for a cell: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid, floating_met) on",
            "the stack; netgen LVS on Magic's hierarchical extraction against `schematics/stacks/<kind>.sch` (drawn: four",
            "instances of `schematics/stacks/adder.sym`, bound at LVS to the adder's own schematic); Magic R+C",
            "extraction simulated by ngspice at 0.5 V, 25 C, tt and ss, 5 fF per output, outputs compared with",
            "`models/stacks/<kind>.v` (Icarus) at the end of every vector and within 5% of the rails.",
            "Vectors: rca4, every carry-propagate pattern (each A with B = ~A, CIN0 rising and falling: 48) and a carry",
            "generated at each bit g and propagated through every bit above it (12), then 64 seeded random vectors;",
            "csa4, every single-input transition from every state of a bit (each bit a quarter-tour apart: 25), then",
            f"64 seeded random vectors. Period: the adder's own per vector, times {RIPPLE} for rca4.",
            "Carry delay: worst 50%-50% CIN0 -> COUT3 over the propagate vectors (rca4), or CIN<i> -> COUT<i> (csa4),",
            "from the extracted simulation; STA: OpenSTA on the stack's netlist of library cells with",
            "`libs/<slice>/lib/<slice>__<corner>_025C_0v50.lib`, the simulation's input slew and 5 fF per output,",
            "worst path over the same pins (the sum of the Liberty arcs along the chain); a stack passes only with",
            f"sim/STA within {STA_RATIO[0]}-{STA_RATIO[1]} at both corners. Energy per add: what VDD",
            "and the input drivers deliver over the whole vector walk, per vector. The simulations take at most",
            f"period/{STEPS} per step with KLU (the cells: period/200); checked on avens_s8 rca4_fa_mirror28 at tt: carry",
            "delay 1.223 us here, 1.222 us with an 8 us period and period/400 (20 ns steps). `job s`: wall seconds of",
            "the whole stack job (`python -m avens stack`: build, both DRC decks, LVS, both extractions, both",
            "simulations, STA), three jobs at a time on a shared machine.", ""]
    rows, ok, fails = ["## Stacks that pass (`make stacks`)", "", COLUMNS, "|---" * COLUMNS.count("|", 1) + "|"], True, []
    for lib in libs:
        for name in passing:
            f = stack_dir(name, lib) / "result.json"
            if not f.exists():
                rows.append(f"| {name} | {lib} | not built |" + " |" * (COLUMNS.count("|") - 4))
                fails.append(f"{lib}__{name}: not built")
                ok = False
                continue
            r = json.loads(f.read_text())
            bad = why(r)
            ok &= not bad
            rows += _stack_rows(name, lib, r)
            fails += [f"{lib}__{name}: {x}" for x in bad]
    rows += ["", "## Failing stacks (`make stacks-failing`)", "",
             "Built and checked exactly as above; each fails for the measured reasons listed under the table.", "",
             COLUMNS, "|---" * COLUMNS.count("|", 1) + "|"]
    reasons = []
    for lib in libs:
        for name in failing:
            f = stack_dir(name, lib) / "result.json"
            if not f.exists():
                rows.append(f"| {name} | {lib} | not built here (`make stacks-failing`) |" + " |" * (COLUMNS.count("|") - 4))
                continue
            r = json.loads(f.read_text())
            rows += _stack_rows(name, lib, r)
            reasons += [f"- {lib}__{name}: " + ("; ".join(why(r)) or "**passes now: take it out of FAILING**")]
    rows += [""] + (reasons or ["No failing stack was built here."])
    rows += ["", "What fails, read from the numbers above (measurements behind it: README, \"Stacks\"):",
             "- `rca4_fa_tgh21`: CIN is a transmission-gate input and COUT a transmission-gate mux output, so CIN0 -> COUT3",
             "  crosses four gates in series with no restoring stage, one RC network. Since issue 24 (every side state, ideal",
             "  ramps, what CIN passes to in its capacitance) OpenSTA's sum of the four arcs is above the simulation (it was",
             "  below, 1.34-1.43x, when CIN was characterized through an inv_2): at ss the chain is 0.65x OpenSTA's, below",
             f"  the {STA_RATIO[0]} the stacks allow. `fa_tg20`'s stacks pass since then; `fa_tgh25` (`fa_tgh21` with its carry",
             "  restored by two inverters) passes.",
             "- `fa_ptl8r`: its Liberty has no timing (dont_use: COUT cannot drive 5 fF within max_transition even from",
             "  the fastest input edge), so OpenSTA finds no path; `rca4_fa_ptl8r` also fails its vectors at tt: the 4-bit",
             f"  ripple needs more than the period ({RIPPLE} x the cell's), COUT3 has not risen at the end of some vectors."]
    cmp = _cell_rows(["fa_ptl8", "fa_ptl8r"])
    rows += ["", "## Where the restoring buffers go, and what they cost", "",
             "- `fa_mirror28`, `fa_tgh21`, `fa_tg20`: full swing, no buffers (`fa_tgh21`'s and `fa_tg20`'s COUT is the",
             "  output of a transmission-gate mux: the ripple carry is not restored from bit to bit).",
             "- `fa_tgh25`: `fa_tgh21` with the restoring stage inside the cell, two inverters from the TG mux node to",
             "  COUT (4 devices, 3 columns: 20 columns against 17); every bit restores the carry, the stack adds none.",
             "- `fa_ptl8r`: `fa_ptl8` with its two Schmitt buffers inside the cell, `schmitt_buf_hl` on SUM (weak low)",
             "  and `schmitt_buf_lh` on COUT (weak high): the carry is restored in every bit, the stack adds none.",
             "  The cell beside `fa_ptl8` (`reports/comparison.md`, avens_s8, 0.5 V, extracted, the cell bench):", "",
             "| corner | fa_ptl8 area um^2 | fa_ptl8r area um^2 | fa_ptl8 worst delay | fa_ptl8r worst delay | fa_ptl8 energy fJ | fa_ptl8r energy fJ |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS_REPORTED:
        a, b = cmp.get(("fa_ptl8", corner)), cmp.get(("fa_ptl8r", corner))
        if a and b:
            rows.append(f"| {corner} | {a[0]} | {b[0]} | {a[1]} | {b[1]} | {a[2]} | {b[2]} |")
        else:
            rows.append(f"| {corner} | not in reports/comparison.md | | | | | |")
    rows += ["", "`fa_ptl8` itself fails the cell's levels (reports/swing.md); the energy of both is mostly the static",
             "contention current of the pass network, not the buffers."]
    rows += ["", "## Four sky130_fd_sc_hd__fa_1 in a row, the same bench", "",
             "The kit's own fa_1 layout extracted with R and C by the same Magic flow (as `avens/compare.py` does),",
             f"four chained COUT -> CIN, on the rca4 vectors above; 25 C, 5 fF per output; period {KIT_RIPPLE}x the",
             f"comparison's per-cell period (`avens/compare.py` KIT_PERIOD), period/{KIT_STEPS[1.8]} (1.8 V) or "
             f"period/{KIT_STEPS[0.5]} (0.5 V) per step. No STA column",
             "(the kit has no Liberty at 0.5 V).", "",
             "| chain | VDD | corner | area um^2 | vectors | period | levels ok | lowest high / highest low V | carry delay sim | worst delay (arc) | energy per add fJ | job s |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for vdd in KIT_VDD:
        kit = kit_dir(vdd) / "result.json"
        if not kit.exists():
            rows.append(f"| 4 x sky130_fd_sc_hd__{KIT_CELL} | {vdd} | not run | | | | | | | | | |")
            fails.append(f"kit {vdd} V: not run")
            ok = False
            continue
        k = json.loads(kit.read_text())
        ok &= k["ok"]
        for corner, s in k["sim"].items():
            hi, lo = _levels(s["levels"])
            rows.append(f"| {k['cell']} | {vdd} | {corner} | {k['area']:.1f} | {k['vectors']['directed']} + "
                        f"{k['vectors']['random']} | {_t(s['period'])} | {'ok' if s['ok'] else 'FAIL'} | "
                        f"{hi:.4f} / {lo:.5f} | {_t(s['carry_delay'])} ({s['carry_arc']}) | {_t(s['delay'])} ({s['arc']}) | "
                        f"{s['energy_per_vector'] * 1e15:.2f} | {k['seconds']:.0f} |")
            fails += [f"kit {vdd} V {corner}: {x}" for x in s["fails"][:3]]
    tail = ["", "## Failures of `make stacks`", ""] + ([f"- {x}" for x in fails] or ["None."])
    path.write_text("\n".join(head + rows + tail) + "\n")
    return path, ok


CORNERS_REPORTED = ("tt", "ss")
