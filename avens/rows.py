"""Slot-row cells (generator v2): diffusion contacts and gates interleaved at half a column, joined by a
small grid router (li1 up/down in a column, met1 along rows and columns).

A recipe gives two rows (n, p) of tokens that alternate diffusion slots and gate slots:
    D G D G ... D            one D per 0.46 um column (x = 230 + 460 k), one G per column boundary (x = 460 k)
D tokens:  ("c", net)  diffusion contact on net (VGND in the n row / VPWR in the p row is strapped to its rail)
           "u"         diffusion without a contact (inside a series stack)
           None        no diffusion
G tokens:  ("g", net) or ("g", net, {"w": nm, "l": nm})   a gate on net (w: the island's device width,
           l: its channel length, 0.15 um unless given; a longer gate must keep licon.11 to its contacts)
           None        no gate; between two diffusions it is a break between two islands
So a contacted gate costs one column, as in the kit. `row("c:A g:B u g:C c:VGND")` writes a row as text
(`g:B@800` gives the island width 0.8 um, `g:B@:180` a channel length of 0.18 um).

Geometry that holds by construction (every spacing names its rule):
- a contact at an island end next to a break or a cell edge moves `END_SHIFT` away from it, so that
  diffusions of two islands (or of two abutting cells) keep difftap.3; the gate beside it moves
  `GATE_SHIFT` the same way (licon.11 with licon.1 and poly.1a);
- gate pads (poly contacts) sit on a gate line (boundary pads) or on a column beside it (column pads),
  at one of the slice's pad levels; a pad is accepted only if its poly keeps poly.2 to every other poly,
  its licon keeps licon.14 to diffusion and its li1 keeps li.3 to other nets; the li1 nodes it comes near
  are reserved for its net;
- the router's nodes are columns x rows of the slice (`route_rows`): li1 runs vertically in a column,
  met1 horizontally and vertically; two mcons are never vertical neighbours (ct.2, m1.2).
Pins: every signal pin gets at least two met1 grid points where a router may drop an mcon (no other
net's metal there, no other net's mcon a row away); they are reserved before the nets are routed.
Shared diffusion: `chain()` orders series/parallel devices so that neighbours share a contact.
"""
import copy
import heapq
import os
from collections import defaultdict
from contextlib import contextmanager

from . import AvensError, ROOT
from .layout import Cell
from .slices import COLUMN
from .templates import HALF, contact_stack
from .tech.rules import rule

RAILS = {"VGND", "VPWR"}
L = rule("poly.1a")
ENC_X = rule("licon.5a")                 # diffusion past an end contact (x); licon.5c holds in y
END_SHIFT = rule("difftap.3") // 2 + ENC_X + HALF - COLUMN // 2        # 30
def gate_clear(length):
    """Least distance from a diffusion contact's centre to the centre of a gate of this length (licon.11)."""
    return HALF + rule("licon.11") + length // 2


GATE_CLEAR = gate_clear(L)                                              # 215
GATE_SHIFT = max(0, GATE_CLEAR - (COLUMN // 2 - END_SHIFT))             # 15
PAD_PX, PAD_PY = HALF + rule("licon.8"), HALF + rule("licon.8a")        # tall pad poly: 270 x 330
PAD_WX, PAD_WY = HALF + rule("licon.8a"), HALF + rule("licon.8")        # wide pad poly: 330 x 270
LI_PAD_X = HALF + rule("li.5")                                          # pad li1: 330 x 170


def slot_x(k):
    return COLUMN // 2 + k * COLUMN


def row(text):
    """'c:A g:B u g:C c:VGND . c:Y' -> tokens ('.' is None; g:NET@W gives a width in nm)."""
    out = []
    for t in text.split():
        if t == ".":
            out.append(None)
        elif t == "u":
            out.append("u")
        else:
            kind, net = t.split(":", 1)
            if kind == "g" and "@" in net:           # g:NET@W, g:NET@W:L or g:NET@:L (nm)
                net, size = net.split("@")
                w, _, l = size.partition(":")
                out.append(("g", net, {k: int(v) for k, v in (("w", w), ("l", l)) if v}))
            else:
                out.append((kind, net))
    return out


LONG = {}          # {cell name: {(row "n"|"p", token index): L nm}}: the long-channel option while it builds


@contextmanager
def long_channel(cell, lengths):
    """While active, the gates of `cell` at (row, token index) in `lengths` are drawn with that channel length
    (nm) in place of the recipe's (avens/longchannel.py); other cells are untouched."""
    LONG[cell] = dict(lengths)
    try:
        yield
    finally:
        LONG.pop(cell, None)


def lengthen(tokens, kind, lengths):
    """The row with its gate at (kind, index) given the length in `lengths`."""
    out = list(tokens)
    for (k, i), length in lengths.items():
        t = out[i] if k == kind and i < len(out) else None
        if k == kind:
            if not (isinstance(t, tuple) and t[0] == "g"):
                raise AvensError(f"long channel: no gate at {kind} row token {i}")
            out[i] = ("g", t[1], {**(t[2] if len(t) > 2 else {}), "l": length})
    return out


def gate_slots(nrow, prow):
    """{token index: {"n": net, "p": net}} of every gate slot holding a gate: what the long-channel option
    chooses among.  A slot with the same net in both rows is one poly line (a common gate)."""
    out = {}
    for kind, tokens in (("n", nrow), ("p", prow)):
        for i, t in enumerate(tokens):
            if isinstance(t, tuple) and t[0] == "g":
                out.setdefault(i, {})[kind] = t[1]
    return out


def make(name, slice_name, nrow, prow, pins=None, inputs=(), order=None, tries=60, hint=None, **kw):
    """Build, route and pin a slot cell.  Gate pads are searched depth-first (each gate group's legal pads
    in preference order, backtracking when a later group has none); each complete placement is routed
    and the first that routes wins, so the result is deterministic.  Raises the first error if none does.
    Which placement won is remembered in build/cache (keyed by the recipe and the generator's sources), so
    a rebuild goes straight to it; the cache only saves time, it never changes the result.  A recipe whose
    first routing placement lies deep in the search may name its index (`hint`): a build with no cache
    tries that placement first and searches from the start only if it does not route (dfxtp_1: placement
    270, else about 10 minutes of search on a clean build)."""
    slots = gate_slots(nrow, prow)
    rows_ = (nrow, prow)
    if name in LONG:
        nrow, prow = lengthen(nrow, "n", LONG[name]), lengthen(prow, "p", LONG[name])
    cell = _make(name, slice_name, nrow, prow, pins, inputs, order, tries, hint, **kw)
    cell.gate_slots, cell.recipe_rows = slots, rows_
    return cell


ROUTED = [0]        # placements routed since import: the retarget test bounds the work by this count


def _make(name, slice_name, nrow, prow, pins, inputs, order, tries, hint=None, **kw):
    args = (name, slice_name, nrow, prow, pins, tuple(inputs), order, tries, sorted(kw.items()))
    key = _cache_key(*args)
    known = _cache_get(key)
    if known is None:
        known = hint
    if known is not None:
        scratch = SlotCell(name, slice_name, nrow, prow, pad_choice=(), **kw)
        choice = next((c for n, c in enumerate(scratch.pad_placements()) if n == known), None)
        if choice is not None:
            try:
                sc = SlotCell(name, slice_name, nrow, prow, pad_choice=choice, **kw)
                ROUTED[0] += 1
                sc.route(order=order, pins=pins, inputs=inputs)
                _cache_put(key, known)
                return sc.finish()
            except AvensError:
                pass                # a stale entry or hint: search from the start
    errors = []
    scratch = SlotCell(name, slice_name, nrow, prow, pad_choice=(), **kw)
    for n, choice in enumerate(scratch.pad_placements()):
        if n >= tries:
            break
        try:
            sc = SlotCell(name, slice_name, nrow, prow, pad_choice=choice, **kw)
            ROUTED[0] += 1
            sc.route(order=order, pins=pins, inputs=inputs)
            _cache_put(key, n)
            return sc.finish()
        except AvensError as e:
            errors.append(e)
    if not errors:
        raise AvensError(f"{name}: no legal placement of the gate pads ({scratch.pad_fail})")
    if os.environ.get("AVENS_DEBUG"):
        print(*sorted({str(e) for e in errors}), sep="\n")
    raise errors[0]


_SOURCES = ("rows.py", "layout.py", "slices.py", "templates/__init__.py", "tech/rules.py", "tech/grids.py")


def _cache_key(*parts):
    import hashlib
    h = hashlib.sha256(repr(parts).encode())
    for f in _SOURCES:
        h.update((ROOT / "avens" / f).read_bytes())
    return h.hexdigest()[:32]


def _cache_get(key):
    try:
        return int((ROOT / "build" / "cache" / "rows" / key).read_text())
    except (OSError, ValueError):
        return None


def _cache_put(key, n):
    d = ROOT / "build" / "cache" / "rows"
    try:
        d.mkdir(parents=True, exist_ok=True)
        tmp = d / f"{key}.{os.getpid()}"
        tmp.write_text(str(n))
        tmp.replace(d / key)        # atomic: parallel builds never read half a file
    except OSError:
        pass


def _gap(a, b):
    """Euclidean gap between boxes (0 if they touch or overlap)."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return (dx * dx + dy * dy) ** 0.5


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _kind(group):
    """The pad side of a gate group: 'n' or 'p' if it holds a gate of one row only, else 'np'."""
    return next((m[2] for m in group if m[2] != "np"), "np")


def m_near(k, group):
    """Column k is beside a gate line of the group."""
    return any(k in (m[0] - 1, m[0]) for m in group)


def _joins(group, ln, split):
    """A gate line joins the group of the same net at the boundary before it: gates of one kind, or a
    common gate beside the n (p) gate of a split boundary (one pad at the split's n (p) level)."""
    last = group[-1]
    if ln[2] == last[2]:
        return True
    kinds = {_kind(group), ln[2]}
    return len(kinds - {"np"}) == 1 and "np" in kinds and any(m[0] in split and m[2] != "np" for m in (last, ln))


class SlotCell(Cell):
    """A Cell built from interleaved slot rows: geometry, pads, pin reservations, routing."""

    def __init__(self, name, slice_name, nrow, prow, wn=420, wp=800, kind="logic", pad_choice=None):
        if len(nrow) != len(prow) or len(nrow) % 2 == 0:
            raise AvensError(f"{name}: rows must have the same odd length (D G D ... D)")
        ncols = (len(nrow) + 1) // 2
        super().__init__(name, slice_name, ncols=ncols, kind=kind)
        self.wn, self.wp = wn, wp
        self.pad_choice = pad_choice
        self.D = {"n": nrow[0::2], "p": prow[0::2]}
        self.G = {"n": [None] + nrow[1::2] + [None], "p": [None] + prow[1::2] + [None]}   # index = boundary
        self.rows = list(self.slice.route_rows)
        self.li_owner = {}            # (k, j) -> net: li1 drawn there
        self.reserve = {}             # (k, j) -> net or "#": li1 there only for that net (or nobody)
        self.li_edge = {}             # (k, j) [j..j+1] -> net
        self.li_hedge = {}            # (k, j) [k..k+1] -> net
        self.m1_owner, self.m1_edge, self.m1_vedge = {}, {}, {}
        self.vias = {}
        self.via_block = {}           # (k, j) -> net: no mcon of another net here (pin access)
        self.terminals = defaultdict(list)      # net -> [ {node: [connector rects]} ]
        self.connectors = {}                    # (net, node) -> rects to draw if the node is used
        self.li_shapes = []                     # (box, net) of fixed li1 (strips, pads)
        self.poly_shapes = []                   # (box, net)
        self.diff_boxes, self.pdiff_boxes = [], []
        self.used = defaultdict(set)
        self.pad_nodes = {}
        self.rail_terms = defaultdict(dict)
        self.has_pads = False
        self.pad_rects = []
        self._islands()
        self._place()

    # ------------------------------------------------------------------------- geometry
    def _row_y(self, kind, w):
        s = self.slice
        return (s.n_diff_y0, s.n_diff_y0 + w) if kind == "n" else (s.p_diff_y1 - w, s.p_diff_y1)

    def _islands(self):
        """Islands per row, contact x shifts, gate x shifts, island widths."""
        self.island = {}
        self.cx = {}
        self.gx = {}
        shifts = defaultdict(set)
        for kind in "np":
            D, G = self.D[kind], self.G[kind]
            n = len(D)
            isl, cur = [], []
            for k in range(n):
                if D[k] is None:
                    if cur:
                        isl.append(cur)
                    cur = []
                    if G[k + 1] is not None:
                        raise AvensError(f"{self.name}: {kind} gate at boundary {k + 1} has no diffusion on its left")
                    continue
                if cur and G[k] is None:        # a break between two islands
                    isl.append(cur)
                    cur = []
                if not cur and G[k] is not None:
                    raise AvensError(f"{self.name}: {kind} gate at boundary {k} has no diffusion on its left")
                cur.append(k)
            if cur:
                isl.append(cur)
            self.island[kind] = isl
            for ks in isl:
                a, b = ks[0], ks[-1]
                for end in (a, b):
                    if not (isinstance(D[end], tuple) and D[end][0] == "c"):
                        raise AvensError(f"{self.name}: {kind} island at column {end} does not end on a contact")
                if a == b:
                    raise AvensError(f"{self.name}: {kind} contact at column {a} has no gate")
                ws = {G[bb][2]["w"] for bb in range(a + 1, b + 1) if G[bb] and len(G[bb]) > 2 and "w" in G[bb][2]}
                if len(ws) > 1:
                    raise AvensError(f"{self.name}: {kind} island at columns {a}..{b} asks two widths {sorted(ws)}")
                w = ws.pop() if ws else (self.wn if kind == "n" else self.wp)
                for k in ks:
                    self.cx[(kind, k)] = slot_x(k)
                # an end beside another diffusion (a break) or a cell edge moves inward
                if a == 0 or D[a - 1] is not None:
                    self.cx[(kind, a)] += END_SHIFT
                    shifts[a + 1].add(GATE_SHIFT)
                if b == n - 1 or D[b + 1] is not None:
                    self.cx[(kind, b)] -= END_SHIFT
                    shifts[b].add(-GATE_SHIFT)
                for k in ks:
                    self.island[(kind, k)] = (a, b, w)
        for bnd, ss in shifts.items():
            if len(ss) > 1:
                raise AvensError(f"{self.name}: gate at boundary {bnd} sits between two island ends "
                                 f"(licon.11): leave an empty column")
        for bnd in range(1, self.ncols):
            self.gx[bnd] = COLUMN * bnd + (shifts[bnd].pop() if shifts.get(bnd) else 0)

    def _own(self, k, j, net):
        cur = self.li_owner.get((k, j))
        if cur not in (None, net):
            raise AvensError(f"{self.name}: li1 node ({k},{self.rows[j]}) wanted by {net} and {cur}")
        self.li_owner[(k, j)] = net

    def _reserve(self, k, j, net):
        cur = self.reserve.get((k, j))
        if (self.li_owner.get((k, j)) not in (None, net)):
            return False
        self.reserve[(k, j)] = net if cur in (None, net) else "#"
        return True

    def _place(self):
        s = self.slice
        lic = rule("licon.1")
        for kind in "np":
            D = self.D[kind]
            for a, b, w in {self.island[(kind, k)] for k in range(self.ncols) if (kind, k) in self.island}:
                y0, y1 = self._row_y(kind, w)
                x0, x1 = self.cx[(kind, a)] - HALF - ENC_X, self.cx[(kind, b)] + HALF + ENC_X
                self.rect("diff", x0, y0, x1, y1)
                self.diff_boxes.append((x0, y0, x1, y1))
                if kind == "p":
                    self.pdiff_boxes.append((x0, y0, x1, y1))
            for k, t in enumerate(D):
                if not (isinstance(t, tuple) and t[0] == "c"):
                    continue
                net = t[1]
                a, b, w = self.island[(kind, k)]
                y0, y1 = self._row_y(kind, w)
                win = self.contact_window(kind, w)
                win = (max(win[0], rule("licon.5c")), min(win[1], w - rule("licon.5c")))
                ys = [y0 + v for v in contact_stack(win, "top" if kind == "p" else "bottom")]
                x, xc = self.cx[(kind, k)], slot_x(k)
                for y in ys:
                    self.rect("licon1", x - HALF, y, x + HALF, y + lic)
                lo, hi = ys[0] - rule("li.5"), ys[-1] + lic + rule("li.5")
                strapped = (net, kind) in (("VGND", "n"), ("VPWR", "p"))
                if strapped and kind == "n":
                    lo = 0
                if strapped and kind == "p":
                    hi = s.height
                lx0, lx1 = min(x, xc) - HALF, max(x, xc) + HALF
                self.rect("li1", lx0, lo, lx1, hi)
                self.li_shapes.append(((lx0, lo, lx1, hi), net))
                term = {}
                for j, ry in enumerate(self.rows):
                    if ry - HALF >= lo and ry + HALF <= hi:
                        self._own(k, j, net)
                        term[(k, j)] = []
                    elif ry + HALF > lo - rule("li.3") and ry - HALF < hi + rule("li.3"):
                        if self._reserve(k, j, net):     # near the strip: only its net, by extending it
                            term[(k, j)] = [(xc - HALF, min(lo, ry - HALF), xc + HALF, max(hi, ry + HALF))]
                # the first row clear of the strip on each side: reachable by extending the strip, and
                # free for other nets (li.3 holds) until this net takes it
                above = [j for j, ry in enumerate(self.rows) if ry - HALF >= hi + rule("li.3")]
                below = [j for j, ry in enumerate(self.rows) if ry + HALF <= lo - rule("li.3")]
                for j in ([min(above)] if above else []) + ([max(below)] if below else []):
                    if (k, j) not in term:
                        ry = self.rows[j]
                        term[(k, j)] = [(xc - HALF, min(lo, ry - HALF), xc + HALF, max(hi, ry + HALF))]
                if strapped:             # strips strapped to their rail are joined already: one terminal
                    self.rail_terms[net].update(term)
                else:
                    self.terminals[net].append(term)
        self._gates()

    # ------------------------------------------------------------------------- gates and pads
    def _gates(self):
        s = self.slice
        cap = rule("poly.8")
        lines = []                      # (boundary, net, kind 'np'|'n'|'p', y0, y1)
        for bnd in range(1, self.ncols):
            gn, gp = self.G["n"][bnd], self.G["p"][bnd]
            nn, pn = (gn[1] if gn else None), (gp[1] if gp else None)
            x = self.gx[bnd]
            if gn:
                wn = self.island[("n", bnd - 1)][2]
                ny0, ny1 = self._row_y("n", wn)
            if gp:
                wp = self.island[("p", bnd)][2]
                py0, py1 = self._row_y("p", wp)
            ln_ = self._gate_l(gn) if gn else None
            lp_ = self._gate_l(gp) if gp else None
            if nn and nn == pn:
                if ln_ != lp_:
                    raise AvensError(f"{self.name}: common gate {nn} at boundary {bnd} has two lengths")
                lines.append([bnd, nn, "np", ny0 - cap, py1 + cap, ln_])
            else:
                if nn:
                    lines.append([bnd, nn, "n", ny0 - cap, ny1 + cap, ln_])
                if pn:
                    lines.append([bnd, pn, "p", py0 - cap, py1 + cap, lp_])
        for ln in lines:                 # licon.11 from each contact beside the gate, poly.2 to the next gate
            for kind in (("n", "p") if ln[2] == "np" else (ln[2],)):
                for k in (ln[0] - 1, ln[0]):
                    t = self.D[kind][k]
                    if isinstance(t, tuple) and t[0] == "c" and \
                            abs(self.cx[(kind, k)] - self.gx[ln[0]]) < gate_clear(ln[5]):
                        raise AvensError(f"{self.name}: gate {ln[1]} (L {ln[5]} nm) at boundary {ln[0]} too close to "
                                         f"its contact at column {k} (licon.11)")
            self.poly_shapes.append(((self.gx[ln[0]] - ln[5] // 2, ln[3], self.gx[ln[0]] + ln[5] // 2, ln[4]), ln[1]))
        for a, b in zip(lines, lines[1:]):
            if b[0] == a[0] + 1 and self.gx[b[0]] - self.gx[a[0]] - (a[5] + b[5]) // 2 < rule("poly.2"):
                raise AvensError(f"{self.name}: gates at boundaries {a[0]} and {b[0]} closer than poly.2")
        self.lines = lines
        split = {b for b in {ln[0] for ln in lines} if sum(1 for m in lines if m[0] == b) > 1}
        groups = []
        for ln in lines:                 # gates of one net at neighbouring boundaries: one pad
            g = groups[-1] if groups else None
            if g and g[-1][1] == ln[1] and g[-1][0] == ln[0] - 1 and _joins(g, ln, split):
                g.append(ln)
            else:
                groups.append([ln])
        self.groups = [(g, any(m[0] in split for m in g)) for g in groups]
        self.pad_fail = ""
        choice = self.pad_choice
        if choice is None:
            choice = next(self.pad_placements(), None)
            if choice is None:
                raise AvensError(f"{self.name}: no legal placement of the gate pads ({self.pad_fail})")
        for (g, split), c in zip(self.groups, choice):
            opts = self._pad_options(g, split)
            self._commit_pad(opts[c])
        for (box, net) in self.poly_shapes:
            self.rect("poly", *box)
        for layer, box in self.pad_rects:
            self.rect(layer, *box)

    @staticmethod
    def _gate_l(tok):
        return tok[2].get("l", L) if len(tok) > 2 else L

    def _pad_state(self):
        return ([list(m) for m in self.lines], list(self.poly_shapes), list(self.li_shapes), dict(self.reserve),
                {k: [dict(t) for t in v] for k, v in self.terminals.items()}, dict(self.pad_nodes),
                list(self.pad_rects))

    def _pad_restore(self, st):
        lines, self.poly_shapes, self.li_shapes, self.reserve, terms, self.pad_nodes, self.pad_rects = st
        for m, old in zip(self.lines, lines):
            m[:] = old
        self.terminals = defaultdict(list, terms)

    def pad_placements(self, budget=4000):
        """Complete pad placements (one option index per gate group), depth-first, best options first."""
        base = self._pad_state()
        count = [0]

        def dfs(i, chosen):
            if i == len(self.groups):
                yield list(chosen)
                return
            g, split = self.groups[i]
            opts = self._pad_options(g, split)
            for c, opt in enumerate(opts):
                count[0] += 1
                if count[0] > budget:
                    return
                st = self._pad_state()
                self._commit_pad(opt)
                yield from dfs(i + 1, chosen + [c])
                self._pad_restore(st)

        yield from dfs(0, [])
        self._pad_restore(base)

    def _pad_candidates(self, group, split):
        s = self.slice
        kind = _kind(group)
        lo, hi = s.split_pads
        mid = s.mid_pad
        if split:       # n and p pads on one gate line: the n pad at the lowest level, the p pad poly.2 above the
            # n pad of its shape (wide: 330 x 270, or tall: 270 x 330, which keeps poly.2 to a gate line shifted
            # towards it); the poly check keeps the pair apart, the licon check refuses a p island too wide
            # the pad sits in an empty column up to two columns off (a poly bridge across one contact column;
            # the contact columns keep their li1 free across the band), or on a gate line of the group, or in
            # a contact column beside it; the poly check refuses a bridge or pad near another gate
            cols = sorted({m[0] + d for m in group for d in (-2, -1, 0, 1)} & set(range(self.ncols)))
            empty = [k for k in cols if self.D["n"][k] is None and self.D["p"][k] is None]
            xs = [self._col_x(k) for k in empty] + [self.gx[m[0]] for m in group] + \
                 [self._col_x(k) for k in cols if k not in empty and m_near(k, group)]
            return [(lo if kind == "n" else lo + 2 * h + rule("poly.2"), px, shape)
                    for px in xs for shape, h in (("wide", PAD_WY), ("tall", PAD_PY))]
        hi = min(hi, s.p_diff_y1 - self.wp - rule("licon.9") - rule("psd.5a") - HALF)   # poly licon to p-diff
        levels = {"np": [mid, lo, hi], "n": [lo, mid], "p": [hi, mid]}[kind]
        cands = []
        spots = [("on", m[0]) for m in group] + [("col", k) for k in
                                                 sorted({m[0] - 1 for m in group} | {m[0] for m in group})]
        for y in levels:
            for where, k in spots:
                if where == "on":
                    px = self.gx[k]
                else:
                    px = self._col_x(k)
                cands.append((where != "on", y != mid, y, px, "tall"))
        # column pads first (they block one column), then the middle level (it blocks one row)
        cands.sort(key=lambda c: (not c[0], c[1]))
        return [(y, px, shape) for _, _, y, px, shape in cands]

    def _col_x(self, k):
        """x of a pad in column k (off the cell edge by END_SHIFT in the edge columns)."""
        return slot_x(k) + (END_SHIFT if k == 0 else 0) - (END_SHIFT if k == self.ncols - 1 else 0)

    def _pad_options(self, group, split):
        """Legal pads for a gate group now: [(group, shapes, licon, li, term)], best first."""
        opts = []
        ln = group[0]
        bnd, net = ln[0], ln[1]
        gx = self.gx[bnd]
        gxs = [self.gx[m[0]] for m in group]
        errs = []
        for y, px, shape in self._pad_candidates(group, split):
            hx, hy = (PAD_PX, PAD_PY) if shape == "tall" else (PAD_WX, PAD_WY)
            pad_poly = (px - hx, y - hy, px + hx, y + hy)
            # the bridge joins the pad and every gate line of the group at the pad's level
            bridge = (min([px - hx] + [self.gx[m[0]] - m[5] // 2 for m in group]), y - hy,
                      max([px + hx] + [self.gx[m[0]] + m[5] // 2 for m in group]), y + hy)
            # every gate line of the group reaches the bridge
            glines = [(self.gx[m[0]] - m[5] // 2, min(m[3], y - hy), self.gx[m[0]] + m[5] // 2, max(m[4], y + hy))
                      for m in group]
            new_poly = [pad_poly, bridge] + glines
            why = self._poly_ok(new_poly, net, ln)
            if why:
                errs.append(why)
                continue
            lic = (px - HALF, y - HALF, px + HALF, y + HALF)
            if any(_gap(lic, d) < rule("licon.14") for d in self.diff_boxes) or \
                    any(_gap(lic, d) < rule("licon.9") + rule("psd.5a") for d in self.pdiff_boxes):
                errs.append("licon.14/licon.9")
                continue
            # two pads of one net may share poly (no poly.2 between them) but their contacts keep licon.2
            if any(_gap(lic, b) < rule("licon.2") for layer, b in self.pad_rects if layer == "licon1"):
                errs.append("licon.2")
                continue
            li = (px - LI_PAD_X, y - HALF, px + LI_PAD_X, y + HALF)
            if any((_gap(li, b) < rule("li.3")) and n != net for b, n in self.li_shapes):
                errs.append("li.3")
                continue
            if min(li[0], self.width - li[2]) < rule("li.3") // 2:
                errs.append("li.3 edge")
                continue
            # nodes: columns whose li1 x-range meets the pad's li1 (or comes within li.3)
            term, ok = {}, True
            for k in range(self.ncols):
                xc = slot_x(k)
                if xc + HALF + rule("li.3") <= li[0] or xc - HALF - rule("li.3") >= li[2]:
                    continue
                touching = xc + HALF > li[0] and xc - HALF < li[2]
                for j, ry in enumerate(self.rows):
                    nb = (xc - HALF, ry - HALF, xc + HALF, ry + HALF)
                    if _gap(nb, li) >= rule("li.3") and not _touch(nb, li):
                        continue
                    owner = self.li_owner.get((k, j))
                    if owner not in (None, net):
                        ok = False
                        break
                    term[(k, j)] = [(xc - HALF, min(ry, y) - HALF, xc + HALF, max(ry, y) + HALF)] if touching else None
                if not ok:
                    break
            if not ok or not any(v is not None and self.reserve.get(n) in (None, net) and
                                 self.li_owner.get(n) in (None, net) for n, v in term.items()):
                errs.append("no node")
                continue
            # the nodes this pad takes from other nets must leave every earlier terminal a free node
            taken = {n for n in term if self.reserve.get(n) not in (None, net) or term[n] is None}
            taken |= {n for n in term if self.reserve.get(n) is None}
            starved = [o for o, ts in self.terminals.items() if o != net
                       for t in ts if t and all(n in taken or not self._free_li(*n, o) for n in t)]
            if starved:
                errs.append(f"starves {starved[0]}")
                continue
            opts.append((group, y, pad_poly, bridge, glines, lic, li, term))
        if not opts:
            self.pad_fail = f"no legal gate pad for {net} at boundary {bnd} ({', '.join(sorted(set(errs)))})"
        return opts

    def _commit_pad(self, opt):
        group, y, pad_poly, bridge, glines, lic, li, term = opt
        net, bnd = group[0][1], group[0][0]
        old = {(self.gx[m[0]] - m[5] // 2, m[3], self.gx[m[0]] + m[5] // 2, m[4]): gl for m, gl in zip(group, glines)}
        self.poly_shapes = [(old.get(b, b) if n == net else b, n) for b, n in self.poly_shapes]
        self.poly_shapes += [(pad_poly, net), (bridge, net)]
        for m, gl in zip(group, glines):
            m[3], m[4] = gl[1], gl[3]
        self.pad_rects += [("licon1", lic), ("li1", li)]
        self.li_shapes.append((li, net))
        t = {}
        for node, conn in term.items():
            if conn is None:
                self.reserve[node] = "#"
            elif self._reserve(*node, net) and self.reserve.get(node) == net:
                t[node] = conn
        self.terminals[net].append(t)
        self.pad_nodes.setdefault(net, t)
        self.has_pads = True

    def _poly_ok(self, new, net, ln):
        edge = rule("poly.2") // 2
        for b in new:
            if b[0] < edge or b[2] > self.width - edge:
                return "poly.2 edge"
            for ob, on in self.poly_shapes:
                if _touch(b, ob):
                    if on != net:
                        return "poly short"
                    continue
                if _gap(b, ob) < rule("poly.2"):
                    # same-net shapes that join through the new shapes are one polygon
                    if on == net and any(_touch(ob, nb) for nb in new):
                        continue
                    return "poly.2"
            for d in self.diff_boxes:      # no new gate: pad poly keeps poly.4 off diffusion it does not cross
                if any(b is g for g in new[2:]):
                    continue
                if _touch(b, d) or _gap(b, d) < rule("poly.4"):
                    return "poly.4"
        return None

    # ------------------------------------------------------------------------- routing
    def _free_li(self, k, j, net):
        return self.li_owner.get((k, j)) in (None, net) and self.reserve.get((k, j)) in (None, net)

    def _m1_free(self, k, j, net):
        return self.m1_owner.get((k, j)) in (None, net)

    def route(self, order=None, pins=None, inputs=()):
        """Connect every net's terminals and give every pin two access points: the outputs in `pins`
        ({name: (column, row y)} or {name: None}, the point preferred) and the `inputs`."""
        self.pin_pref = {k: v for k, v in (pins or {}).items() if v}
        outputs = list(pins or {})
        h = self.slice.height
        for n in RAILS & set(self.terminals) | set(self.rail_terms):
            j = len(self.rows) - 1 if n == "VPWR" else 0
            t = dict(self.rail_terms.get(n, {}))
            for k in range(self.ncols):       # a free node of the row next to the rail, strapped to it
                if (k, j) not in t and self._free_li(k, j, n) and (k, j) not in self.li_owner:
                    x, y = slot_x(k), self.rows[j]
                    t[(k, j)] = [(x - HALF, y - HALF, x + HALF, h) if n == "VPWR" else (x - HALF, 0, x + HALF, y + HALF)]
            self.terminals[n].insert(0, t)
        for n in self.terminals:
            if len(self.terminals[n]) == 1 and n not in RAILS and n not in outputs and n not in self.pad_nodes:
                raise AvensError(f"{self.name}: net {n} has a single terminal")
        pins = list(outputs) + list(inputs)
        keep = copy.deepcopy((self.li_owner, self.reserve, self.li_edge, self.li_hedge, self.m1_owner,
                              self.via_block, dict(self.terminals), self.used))
        try:                    # route, then find two access points per pin among what is left
            self.pin_nodes = {}
            self._negotiate(self._nets(order))
            self._pins(pins, routed=True)
        except AvensError as first:     # else reserve the access points first, so no route covers them
            if os.environ.get("AVENS_DEBUG"):
                print("route, pins after:", first)
            (self.li_owner, self.reserve, self.li_edge, self.li_hedge, self.m1_owner, self.via_block, terms,
             self.used) = copy.deepcopy(keep)
            self.terminals = defaultdict(list, terms)
            self.m1_edge, self.m1_vedge, self.vias = {}, {}, {}
            self.pin_nodes = {}
            self._pins(pins)
            self._negotiate(self._nets(order))
        for name, nodes in self.pin_nodes.items():
            k, j = nodes[0]
            self.pin(name, k, self.rows[j])
        return self

    def _nets(self, order):
        nets = [n for n in self.terminals if len(self.terminals[n]) > 1]
        if order:
            nets = [n for n in order if n in nets] + [n for n in nets if n not in order]
        return nets

    # Negotiated-congestion routing (PathFinder): every net is routed alone, nets may share a grid
    # resource at a price that grows each round with its history, until no resource has two nets.
    def _negotiate(self, nets, rounds=60):
        self.occ = defaultdict(set)          # resource -> nets using it this round
        self.hist = defaultdict(float)
        self.via_at = defaultdict(set)       # (k, j) -> nets with an mcon there
        paths = {n: [] for n in nets}
        pf = 0.5
        best, stale = None, 0
        for rnd in range(rounds):
            for net in nets:
                self._occupy(net, paths[net], take=False)
                paths[net] = self._route_alone(net, pf)
                self._occupy(net, paths[net])
            over = self._overused()
            if not over:
                for net in nets:
                    for path in paths[net]:
                        self._commit(net, [p[:3] for p in path])
                        for p in path:
                            if p[2] == "li":
                                self.used[net].add(p[:2])
                                self.li_owner[p[:2]] = net
                return
            if best is None or len(over) < best:
                best, stale = len(over), 0
            else:
                stale += 1
                if stale >= 15:          # no progress for a while: this placement will not route
                    break
            for r in over:
                self.hist[r] += 1.0
            pf *= 1.6
        worst = sorted({n for r in over for n in self._users(r)})
        raise AvensError(f"{self.name}: router left {len(over)} shared grid resources ({sorted(map(str, over))[:4]}) in {self.slice.name} "
                         f"after {rnd + 1} rounds (nets {', '.join(worst)})")

    def _users(self, r):
        if r[0] == "vadj":
            return self.via_at[r[1]] | self.via_at[r[2]]
        return self.occ[r]

    @staticmethod
    def _resources(path):
        """Grid resources of one path (states (k, j, layer, via))."""
        out = []
        for a, b in zip(path, path[1:]):
            (ka, ja, la, _), (kb, jb, lb, _) = a, b
            if la != lb:
                out += [("v", ka, ja), ("li", ka, ja), ("m", ka, ja)]
            elif la == "li":
                out += [("li", ka, ja), ("li", kb, jb),
                        ("lv", ka, min(ja, jb)) if ka == kb else ("lh", min(ka, kb), ja)]
            else:
                out += [("m", ka, ja), ("m", kb, jb), ("mh", min(ka, kb), ja) if ja == jb else ("mv", ka, min(ja, jb))]
        out += [("li", k, j) for k, j, lay, _ in path[:1] if lay == "li"]
        return out

    def _occupy(self, net, paths, take=True):
        """Mark (take) or release the grid resources of a net's paths."""
        for path in paths:
            for r in self._resources(path):
                users = [self.occ[r]] + ([self.via_at[(r[1], r[2])]] if r[0] == "v" else [])
                for u in users:
                    if take:
                        u.add(net)
                    else:
                        u.discard(net)

    def _overused(self):
        over = {r for r, ns in self.occ.items() if len(ns) > 1}
        for (k, j), ns in self.via_at.items():        # mcons of two nets a row apart (ct.2, m1.2)
            if ns and self.via_at.get((k, j + 1)) and len(ns | self.via_at[(k, j + 1)]) > 1:
                over.add(("vadj", (k, j), (k, j + 1)))
        return over

    def _price(self, r, net, base, pf):
        others = len(self.occ.get(r, set()) - {net})
        return base * (1 + self.hist.get(r, 0.0)) * (1 + pf * others) + (1000 * pf * others if others else 0)

    def _route_alone(self, net, pf):
        """Paths joining net's terminals (Dijkstra from the tree to the next terminal); fixed shapes of
        other nets are walls, other nets' routes cost more each round."""
        terms = [{n: c for n, c in t.items() if self._free_li(*n, net)} for t in self.terminals[net]]
        if any(not t for t in terms):
            raise AvensError(f"{self.name}: net {net} has a terminal with no free node")
        if len(terms) < 2:
            return []
        tree = {(k, j, "li", None) for k, j in terms[0]}
        rest = terms[1:]
        ncol, nrow = self.ncols, len(self.rows)
        own_vias = set()
        out = []
        while rest:
            targets = {node: i for i, t in enumerate(rest) for node in t}
            dist, prev = {}, {}
            pq = []
            for st in sorted(tree, key=str):
                dist[st] = 0
                heapq.heappush(pq, (0, str(st), st))
            hit = None
            while pq:
                d, _, st = heapq.heappop(pq)
                if d > dist.get(st, 1e18):
                    continue
                k, j, lay, ent = st
                if lay == "li" and (k, j) in targets and st not in tree:
                    hit = st
                    break
                moves = []
                near = lambda kk, jj: ent is not None and ent[0] == kk and abs(ent[1] - jj) == 1
                P = lambda r, b: self._price(r, net, b, pf)
                if lay == "li":
                    for jj in (j - 1, j + 1):
                        if 0 <= jj < nrow and self._free_li(k, jj, net) and self.li_edge.get((k, min(j, jj))) in (None, net):
                            moves.append(((k, jj, "li", ent), P(("li", k, jj), 3) + P(("lv", k, min(j, jj)), 0.1)))
                    for kk in (k - 1, k + 1):
                        if 0 <= kk < ncol and self._free_li(kk, j, net):
                            moves.append(((kk, j, "li", ent), P(("li", kk, j), 4) + P(("lh", min(k, kk), j), 0.1)))
                    if self._via_fixed_ok(k, j, net, own_vias) and not near(k, j):
                        moves.append(((k, j, "m1", (k, j)), self._via_price(k, j, net, pf)))
                else:
                    for kk in (k - 1, k + 1):
                        if 0 <= kk < ncol and self._m1_free(kk, j, net):
                            moves.append(((kk, j, "m1", ent), P(("m", kk, j), 2) + P(("mh", min(k, kk), j), 0.1)))
                    for jj in (j - 1, j + 1):
                        if 0 <= jj < nrow and self._m1_free(k, jj, net):
                            moves.append(((k, jj, "m1", ent), P(("m", k, jj), 3) + P(("mv", k, min(j, jj)), 0.1)))
                    if self._free_li(k, j, net) and self._via_fixed_ok(k, j, net, own_vias) and not near(k, j):
                        moves.append(((k, j, "li", (k, j)), self._via_price(k, j, net, pf)))
                for nst, c in moves:
                    nd = d + c
                    if nd < dist.get(nst, 1e18):
                        dist[nst] = nd
                        prev[nst] = st
                        heapq.heappush(pq, (nd, str(nst), nst))
            if hit is None:
                raise AvensError(f"{self.name}: router found no path for net {net} in {self.slice.name}")
            path = [hit]
            while path[-1] not in tree:
                path.append(prev[path[-1]])
            out.append(path)
            for a, b in zip(path, path[1:]):
                if a[2] != b[2]:
                    own_vias.add(a[:2])
            tree |= set(path)
            tree |= {(k, j, "m1", None) for k, j, lay, e in path if lay == "m1"}
            i = targets[hit[:2]]
            tree |= {(k, j, "li", None) for k, j in rest[i]}
            rest.pop(i)
        return out

    def _via_fixed_ok(self, k, j, net, own_vias):
        """An mcon at (k, j): no fixed mcon a row away, not on another net's pin access point, and not a
        row away from the net's own mcons (ct.2)."""
        for jj in (j - 1, j + 1):
            if (k, jj) in self.vias or (k, jj) in own_vias:
                return False
        if self.via_block.get((k, j)) not in (None, net):
            return False
        return self.vias.get((k, j)) in (None, net) and self.m1_owner.get((k, j)) in (None, net)

    def _via_price(self, k, j, net, pf):
        c = self._price(("v", k, j), net, 4, pf) + self._price(("li", k, j), net, 0, pf) + \
            self._price(("m", k, j), net, 0, pf)
        for jj in (j - 1, j + 1):
            others = len(self.via_at.get((k, jj), set()) - {net})
            c += 1000 * pf * others
        return c

    def _commit(self, net, path):
        for a, b in zip(path, path[1:]):
            (ka, ja, la), (kb, jb, lb) = a, b
            if la != lb:
                self.vias[(ka, ja)] = net
                self.m1_owner[(ka, ja)] = net
                self.li_owner[(ka, ja)] = net
            elif la == "li":
                self.li_owner[(ka, ja)] = net
                self.li_owner[(kb, jb)] = net
                if ka == kb:
                    self.li_edge[(ka, min(ja, jb))] = net
                else:
                    self.li_hedge[(min(ka, kb), ja)] = net
            elif ja == jb:
                self.m1_owner[(ka, ja)] = net
                self.m1_owner[(kb, jb)] = net
                self.m1_edge[(min(ka, kb), ja)] = net
            else:
                self.m1_owner[(ka, ja)] = net
                self.m1_owner[(kb, jb)] = net
                self.m1_vedge[(ka, min(ja, jb))] = net

    # ------------------------------------------------------------------------- pins
    def _access_ok(self, k, j, net):
        """An mcon dropped at grid point (k, j) on net's li1 violates nothing."""
        if self.m1_owner.get((k, j)) not in (None, net) or self.vias.get((k, j)) not in (None, net):
            return False
        for jj in (j - 1, j + 1):
            if self.vias.get((k, jj)) not in (None, net):
                return False
        return True

    def _escape(self, k, j, net):
        """A neighbouring grid point along the row (met1's preferred direction) where a met1 wire from the
        access point can go: no other net's met1 or mcon there (a cell edge counts as open)."""
        for kk in (k - 1, k + 1):
            if not 0 <= kk < self.ncols:
                return (kk, j)
            if self.m1_owner.get((kk, j)) in (None, net) and self.vias.get((kk, j)) in (None, net) and \
                    self.m1_edge.get((min(k, kk), j)) in (None, net) and \
                    self.reserve.get((kk, j)) in (None, "#", net):      # not another net's gate-pad node
                return (kk, j)
        return None

    def _candidates(self, net):
        """Grid points of net's li1 (drawn, or reachable by a connector) in preference order."""
        have = [(k, j) for (k, j), n in self.li_owner.items() if n == net and (k, j) not in self.vias]
        conn = []
        for t in self.terminals.get(net, []):
            for node, c in t.items():
                if node not in have and self._free_li(*node, net) and self.li_owner.get(node) in (None, net):
                    conn.append(node)
        have += [k for k, n in self.li_owner.items() if n == net and k in self.vias]
        return [n for n in dict.fromkeys(have + conn)]

    def _reach(self, net, node):
        """Make node li1 of net (its connector is drawn when the node is used)."""
        self.li_owner[node] = net
        self.used[net].add(node)

    def _pins(self, names, routed=False):
        """Two access points per pin; before routing (routed=False) a pin may get two free nodes of
        its own, which the router then joins to the net."""
        for name in names:
            cands = [n for n in self._candidates(name) if self._access_ok(*n, name)]
            pref = self.pin_pref.get(name)
            if pref:
                pk, pj = pref[0], self.rows.index(pref[1])
                cands.sort(key=lambda n: (n != (pk, pj), abs(n[0] - pk) + abs(n[1] - pj)))
            else:
                tnodes = {n: o for o, ts in self.terminals.items() if o != name for t in ts for n in t}
                # an access point a row away from another net's terminal would keep its mcon out
                cands.sort(key=lambda n: (self._escape(*n, name) is None,
                                          sum((n[0], n[1] + d) in tnodes for d in (-1, 1)),
                                          self.li_owner.get(n) != name,
                                          n[1] != self.rows.index(self.slice.pin_tracks[0]), n))
            if len(cands) < 2:           # grow the pin's li1 by one free node up or down a column
                for k, j in list(cands) + [n for n, o in self.li_owner.items() if o == name]:
                    for jj in (j - 1, j + 1):
                        if len(cands) >= 2 or not 0 <= jj < len(self.rows) or (k, jj) in cands:
                            continue
                        if self.li_owner.get((k, jj)) is None and self._free_li(k, jj, name) and \
                                self.li_edge.get((k, min(j, jj))) is None and self._access_ok(k, jj, name):
                            self._reach(name, (k, j))
                            self._reach(name, (k, jj))
                            self.li_edge[(k, min(j, jj))] = name
                            cands.append((k, jj))
            if len(cands) < 2 and not routed:   # a pin of its own on two free nodes, joined by the router
                mine = [n for t in self.terminals.get(name, []) for n in t] or [(0, 0)]
                pairs = [((k, j), (k, j + 1)) for k in range(self.ncols) for j in range(len(self.rows) - 1)
                         if all(self.li_owner.get(n) is None and self.reserve.get(n) is None and
                                self._access_ok(*n, name) for n in ((k, j), (k, j + 1)))
                         and self.li_edge.get((k, j)) is None]
                if pairs:
                    a, b = min(pairs, key=lambda p: (min(abs(p[0][0] - m[0]) + abs(p[0][1] - m[1]) for m in mine), p))
                    for node in (a, b):
                        self.li_owner[node] = name
                    self.li_edge[(a[0], a[1])] = name
                    self.terminals[name].append({a: [], b: []})
                    cands = [a, b]
            if len(cands) < 2:
                raise AvensError(f"{self.name}: pin {name} has {len(cands)} legal access point(s), needs 2")
            chosen = cands[:2]
            for node in chosen:
                self._reach(name, node)
                self.m1_owner.setdefault(node, name)
                esc = self._escape(*node, name)
                if esc and 0 <= esc[0] < self.ncols and not routed:     # keep a way out for its wire
                    self.m1_owner.setdefault(esc, name)
                for jj in (node[1] - 1, node[1] + 1):
                    self.via_block.setdefault((node[0], jj), name)
            self.pin_nodes[name] = chosen

    # ------------------------------------------------------------------------- drawing
    def finish(self):
        self._draw()
        return super().finish()

    def _draw(self):
        m1h = rule("m1.1") // 2
        lis = list(self.li_shapes)          # (box, net) of every li1 shape, drawn below
        for net, terms in self.terminals.items():
            for t in terms:
                for node, conn in t.items():
                    if conn and node in self.used.get(net, ()) and self.li_owner.get(node) == net:
                        lis += [(tuple(r), net) for r in conn]
        for (k, j), net in self.li_edge.items():
            x = slot_x(k)
            lis.append(((x - HALF, self.rows[j] - HALF, x + HALF, self.rows[j + 1] + HALF), net))
        for (k, j), net in self.li_hedge.items():
            y = self.rows[j]
            lis.append(((slot_x(k) - HALF, y - HALF, slot_x(k + 1) + HALF, y + HALF), net))
        for (k, j), net in self.vias.items():
            x, y = slot_x(k), self.rows[j]
            lis.append(((x - HALF, y - HALF, x + HALF, y + HALF), net))
        for name, (x, y) in self.pins.items():
            lis.append(((x - HALF, y - HALF, x + HALF, y + HALF), name))
        lis = list(dict.fromkeys(lis))
        lis += self._notch_fill(lis)
        for box, net in lis:
            if (box, net) not in self.li_shapes:
                self.rect("li1", *box)
        for (k, j), net in self.m1_edge.items():
            y = self.rows[j]
            self.rect("met1", slot_x(k) - m1h, y - m1h, slot_x(k + 1) + m1h, y + m1h)
        for (k, j), net in self.m1_vedge.items():
            x = slot_x(k)
            self.rect("met1", x - m1h, self.rows[j] - m1h, x + m1h, self.rows[j + 1] + m1h)
        ex, ey = HALF + rule("m1.5"), HALF + rule("m1.4")
        for (k, j), net in self.vias.items():
            x, y = slot_x(k), self.rows[j]
            self.rect("mcon", x - HALF, y - HALF, x + HALF, y + HALF)
            self.rect("met1", x - ex, y - ey, x + ex, y + ey)

    def _notch_fill(self, lis):
        """Fill the gap between two li1 shapes of one net that face each other closer than li.3 (a notch
        of one polygon is a spacing error too); the fill keeps li.3 to every other net."""
        sp = rule("li.3")
        fills = []
        for i, (a, na) in enumerate(lis):
            for b, nb in lis[i + 1:]:
                if na != nb or _touch(a, b):
                    continue
                x0, x1 = max(a[0], b[0]), min(a[2], b[2])
                y0, y1 = max(a[1], b[1]), min(a[3], b[3])
                # the fill reaches into both shapes so that it is li.1 wide itself (the compactor reads
                # every rectangle's width)
                if x1 - x0 > 0 and 0 < y0 - y1 < sp:        # facing in y
                    lo_s, hi_s = (a, b) if a[3] <= b[1] else (b, a)
                    if x1 - x0 < sp:                        # a narrow overlap: the narrower shape's width
                        nar = min((a, b), key=lambda r: r[2] - r[0])
                        x0, x1 = nar[0], nar[2]
                    f = (x0, max(lo_s[1], y1 - sp), x1, min(hi_s[3], y0 + sp))
                elif y1 - y0 > 0 and 0 < x0 - x1 < sp:      # facing in x
                    lo_s, hi_s = (a, b) if a[2] <= b[0] else (b, a)
                    if y1 - y0 < sp:
                        nar = min((a, b), key=lambda r: r[3] - r[1])
                        y0, y1 = nar[1], nar[3]
                    f = (max(lo_s[0], x1 - sp), y0, min(hi_s[2], x0 + sp), y1)
                else:
                    continue
                for c, nc in lis:
                    if nc != na and _gap(f, c) < sp:
                        raise AvensError(f"{self.name}: li1 notch of {na} cannot be filled (li.3 to {nc})")
                fills.append((f, na))
        return fills
