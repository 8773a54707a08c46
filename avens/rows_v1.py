"""Slot-row cells, generator v1 (kept for the cells not yet moved to avens/rows.py, generator v2): devices on a column-slot grid, joined by a small grid router (li1 up/down, met1 across).

A recipe gives two rows of slot tokens (one token per 0.46 um column, x = 230 + 460 k):
    ("c", net)  diffusion contact on net (VGND/VPWR contacts are strapped to their rail)
    "u"         diffusion without a contact (inside a series stack)
    ("g", net)  a gate on net; its neighbours must be diffusion
    None        nothing (a break between diffusion islands)
A gate column whose n and p gates carry the same net is one poly line with one pad on the middle
track; different nets get split gates with a pad each (n below, p above).

The router works on the slice's routing nodes: columns x = 230 + 460 k and the rows of the slice
(`route_rows`). li1 runs vertically inside a column and met1 runs horizontally along a row. An mcon
joins them at a node. Different nets never share a node or an edge. Two mcons are never vertical
neighbours: they would stand closer than ct.2, their met1 pads closer than m1.2. Every node, segment and pad below meets
li.3/m1.2 by construction on this grid, and DRC checks the result.
"""
import heapq
from collections import defaultdict

from . import AvensError
from .layout import Cell, _rect
from .slices import COLUMN
from .templates import HALF, contact_stack
from .tech.rules import rule

RAILS = {"VGND", "VPWR"}


def slot_x(k):
    return COLUMN // 2 + k * COLUMN


class SlotCell(Cell):
    """A Cell built from slot rows: place(), route(), pins."""

    def __init__(self, name, slice_name, nrow, prow, wn=420, wp=800, kind="logic"):
        if len(nrow) != len(prow):
            raise AvensError(f"{name}: n and p rows differ in length")
        super().__init__(name, slice_name, ncols=len(nrow), kind=kind)
        self.nrow, self.prow, self.wn, self.wp = list(nrow), list(prow), wn, wp
        s = self.slice
        self.rows = list(s.route_rows)                   # routing rows, bottom to top
        self.li_owner = {}                               # (k, j) -> net or "#" (blocked)
        self.li_edge = {}                                # (k, j) [j..j+1] -> net
        self.m1_owner = {}
        self.m1_edge = {}                                # (k, j) [k..k+1] -> net
        self.vias = {}                                   # (k, j) -> net
        self.terminals = defaultdict(list)               # net -> list of node sets
        self.pad_nodes = {}                              # net -> first pad node (input pin)
        self.rail_nodes = defaultdict(set)
        self._place()
        for net, nodes in self.rail_nodes.items():
            if net in self.terminals:
                self.terminals[net].insert(0, nodes)

    # ------------------------------------------------------------------------- placement
    def _row_y(self, kind):
        s = self.slice
        return (s.n_diff_y0, s.n_diff_y0 + self.wn) if kind == "n" else (s.p_diff_y1 - self.wp, s.p_diff_y1)

    def _islands(self, row):
        isl, cur = [], []
        for k, t in enumerate(row):
            if t is None:
                if cur:
                    isl.append(cur)
                cur = []
            else:
                cur.append(k)
        if cur:
            isl.append(cur)
        return isl

    def _node(self, y):
        if y not in self.rows:
            raise AvensError(f"{self.name}: y={y} is not a routing row of {self.slice.name}")
        return self.rows.index(y)

    def _own(self, k, j, net):
        cur = self.li_owner.get((k, j))
        if cur not in (None, net):
            raise AvensError(f"{self.name}: li1 node ({k},{self.rows[j]}) wanted by {net} and {cur}")
        self.li_owner[(k, j)] = net

    def _place(self):
        s = self.slice
        lic, enc = rule("licon.1"), rule("licon.5c")
        for kind, row in (("n", self.nrow), ("p", self.prow)):
            y0, y1 = self._row_y(kind)
            window = self.contact_window(kind, y1 - y0)
            ys = [y0 + v for v in contact_stack(window, "top" if kind == "p" else "centre")]
            li0, li1 = ys[0] - rule("li.5"), ys[-1] + lic + rule("li.5")
            for isl in self._islands(row):
                a, b = isl[0], isl[-1]
                for end in (a, b):
                    if isinstance(row[end], tuple) and row[end][0] == "g":
                        raise AvensError(f"{self.name}: {kind} gate at slot {end} has no diffusion beside it")
                self.rect("diff", slot_x(a) - HALF - enc, y0, slot_x(b) + HALF + enc, y1)
            for k, t in enumerate(row):
                if not isinstance(t, tuple):
                    continue
                what, net = t
                x = slot_x(k)
                if what == "c":
                    for y in ys:
                        self.rect("licon1", x - HALF, y, x + HALF, y + lic)
                    lo, hi = li0, li1
                    strapped = (net, kind) in (("VGND", "n"), ("VPWR", "p"))
                    if strapped and kind == "n":
                        lo = 0
                    if strapped and kind == "p":
                        hi = s.height
                    # reach the rows the strip covers; claim the rows it comes too close to
                    nodes = [j for j, ry in enumerate(self.rows) if ry - HALF >= lo and ry + HALF <= hi]
                    near = [j for j, ry in enumerate(self.rows) if j not in nodes
                            and ry + HALF > lo - rule("li.3") and ry - HALF < hi + rule("li.3")]
                    for j in nodes + near:
                        self._own(k, j, net)
                    hi = max([hi] + [self.rows[j] + HALF for j in near if self.rows[j] > hi - 200])
                    lo = min([lo] + [self.rows[j] - HALF for j in near if self.rows[j] < lo + 200])
                    self.rect("li1", x - HALF, lo, x + HALF, hi)
                    if strapped:         # a rail's strapped strips are joined already: one terminal
                        self.rail_nodes[net] |= {(k, j) for j in nodes + near}
                    else:                # a rail contact in the other row is routed to one of them
                        self.terminals[net].append({(k, j) for j in nodes + near})
        self._gates()

    def _gates(self):
        s = self.slice
        l2 = rule("poly.1a") // 2
        ny0, ny1 = self._row_y("n")
        py0, py1 = self._row_y("p")
        cap = rule("poly.8")
        mid = s.pin_tracks[0]                      # the pad row (middle track)
        for k in range(len(self.nrow)):
            tn, tp = self.nrow[k], self.prow[k]
            gn = tn[1] if isinstance(tn, tuple) and tn[0] == "g" else None
            gp = tp[1] if isinstance(tp, tuple) and tp[0] == "g" else None
            if gn is None and gp is None:
                continue
            for kind, t in (("n", tn), ("p", tp)):
                if isinstance(t, tuple) and t[0] == "c" and (gn or gp):
                    raise AvensError(f"{self.name}: slot {k} holds a gate and a {kind} contact")
            x = slot_x(k)
            if gn and gp and gn == gp:
                self.rect("poly", x - l2, ny0 - cap, x + l2, py1 + cap)
                self._pad(k, mid, gn)
            else:
                if gn:
                    y = mid if not gp else s.split_pads[0]
                    top = y + HALF + rule("licon.8")
                    self.rect("poly", x - l2, ny0 - cap, x + l2, max(ny1 + cap, top))
                    self._pad(k, y, gn)
                if gp:
                    y = mid if not gn else s.split_pads[1]
                    bot = y - HALF - rule("licon.8")
                    self.rect("poly", x - l2, min(py0 - cap, bot), x + l2, py1 + cap)
                    self._pad(k, y, gp)

    def _pad(self, k, y, net):
        """Poly contact at slot k, centre y; its li1 is licon-wide plus li.5 on the x sides, and
        reaches the nearest routing row."""
        x = slot_x(k)
        e8, e8a = rule("licon.8"), rule("licon.8a")
        self.rect("poly", x - HALF - e8a, y - HALF - e8, x + HALF + e8a, y + HALF + e8)
        self.rect("licon1", x - HALF, y - HALF, x + HALF, y + HALF)
        j = min(range(len(self.rows)), key=lambda i: abs(self.rows[i] - y))
        ry = self.rows[j]
        lo, hi = min(y, ry) - HALF, max(y, ry) + HALF
        self.rect("li1", x - HALF - rule("li.5"), y - HALF, x + HALF + rule("li.5"), y + HALF)
        self.rect("li1", x - HALF, lo, x + HALF, hi)
        self._own(k, j, net)
        for jj, oy in enumerate(self.rows):       # rows the pad li comes too close to are blocked
            if jj != j and oy + HALF > lo - rule("li.3") and oy - HALF < hi + rule("li.3"):
                self._own(k, jj, "#")
        self.has_pads = True
        self.terminals[net].append({(k, j)})
        self.pad_nodes.setdefault(net, (k, ry))

    # ------------------------------------------------------------------------- routing
    def route(self, order=None, pins=None):
        """Connect every net's terminals. pins: {name: (slot, row y)} output pins to reach as well."""
        pins = pins or {}
        for name, (k, y) in pins.items():
            j = self._node(y)
            self._own(k, j, name)
            if not any((k, j) in t for t in self.terminals[name]):   # a pin on a strip is that terminal
                self.terminals[name].append({(k, j)})
        # a rail contact in the other row with no strapped strip of its rail to reach: any free node of
        # the row next to that rail can take an li1 strap to it
        self.access = {}
        for n in RAILS & set(self.terminals):
            if not self.rail_nodes.get(n):
                j = len(self.rows) - 1 if n == "VPWR" else 0
                nodes = {(k, j) for k in range(1, len(self.nrow) - 1) if (k, j) not in self.li_owner}
                self.terminals[n].insert(0, nodes)
                self.access[n] = (j, nodes)
        nets = [n for n in self.terminals if len(self.terminals[n]) > 1]
        for n in self.terminals:
            if len(self.terminals[n]) == 1 and n not in self.pad_nodes and n not in pins and n not in RAILS:
                raise AvensError(f"{self.name}: net {n} has a single terminal")
        if order:
            nets = [n for n in order if n in nets] + [n for n in nets if n not in order]
        state = (dict(self.li_owner), dict(self.li_edge), dict(self.m1_owner), dict(self.m1_edge), dict(self.vias))
        tried = []
        while True:                     # rip up all and retry with the failing net first (deterministic)
            try:
                for net in nets:
                    self._route_net(net)
                break
            except AvensError as e:
                failed = next(n for n in nets if f"net {n} " in str(e))
                if len(tried) > 2 * len(nets) or (failed, tuple(nets)) in tried:
                    raise
                tried.append((failed, tuple(nets)))
                nets = [failed] + [n for n in nets if n != failed]
                self.li_owner, self.li_edge, self.m1_owner, self.m1_edge, self.vias = (dict(x) for x in state)
        self._draw()
        for name, (k, y) in pins.items():
            self._pin_li(k, self._node(y), name)
            self.pin(name, k, y)
        return self

    def _free_li(self, k, j, net):
        return self.li_owner.get((k, j)) in (None, net)

    def _via_ok(self, k, j, net):
        for jj in (j - 1, j + 1):              # mcons a row apart would break ct.2 (and m1.2 between pads)
            if (k, jj) in self.vias:
                return False
        return self.vias.get((k, j)) in (None, net) and self.m1_owner.get((k, j)) in (None, net)

    def _route_net(self, net):
        """Dijkstra from the net's tree to its next terminal.  A state is (slot, row, layer, entry):
        entry is the row where the path last came down an mcon, so that it never goes back up one
        row away (two mcons a row apart)."""
        terms = [set(t) for t in self.terminals[net]]
        tree = {(k, j, "li", None) for k, j in terms[0]}
        rest = terms[1:]
        ncol, nrow = len(self.nrow), len(self.rows)
        while rest:
            targets = {(k, j): i for i, t in enumerate(rest) for k, j in t}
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
                if lay == "li":
                    for jj in (j - 1, j + 1):
                        if 0 <= jj < nrow and self._free_li(k, jj, net) and \
                                self.li_edge.get((k, min(j, jj))) in (None, net):
                            moves.append(((k, jj, "li", ent), 3))
                    if self._via_ok(k, j, net) and (ent is None or abs(j - ent) != 1):
                        moves.append(((k, j, "m1", None), 4))
                else:
                    for kk in (k - 1, k + 1):
                        if 0 <= kk < ncol and self.m1_owner.get((kk, j)) in (None, net) and \
                                self.m1_edge.get((min(k, kk), j)) in (None, net) and \
                                self.vias.get((kk, j)) in (None, net):
                            moves.append(((kk, j, "m1", None), 2))
                    if self._free_li(k, j, net) and self._via_ok(k, j, net):
                        moves.append(((k, j, "li", j), 4))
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
            self._commit(net, [p[:3] for p in path])
            tree |= set(path)
            tree |= {(k, j, "m1", None) for k, j, lay, e in path if lay == "m1"}
            i = targets[hit[:2]]
            tree |= {(k, j, "li", None) for k, j in rest[i]}
            rest.pop(i)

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
                self.li_edge[(ka, min(ja, jb))] = net
            else:
                self.m1_owner[(ka, ja)] = net
                self.m1_owner[(kb, jb)] = net
                self.m1_edge[(min(ka, kb), ja)] = net

    def _draw(self):
        m1h = rule("m1.1") // 2
        for net, (j, nodes) in self.access.items():          # straps from used access nodes to the rail
            for k, jj in sorted(nodes):
                if self.li_owner.get((k, jj)) == net:
                    x, y = slot_x(k), self.rows[jj]
                    lo, hi = (y - HALF, self.slice.height) if net == "VPWR" else (0, y + HALF)
                    self.rect("li1", x - HALF, lo, x + HALF, hi)
        for (k, j), net in self.li_edge.items():
            x = slot_x(k)
            self.rect("li1", x - HALF, self.rows[j] - HALF, x + HALF, self.rows[j + 1] + HALF)
        for (k, j), net in self.m1_edge.items():
            y = self.rows[j]
            self.rect("met1", slot_x(k) - m1h, y - m1h, slot_x(k + 1) + m1h, y + m1h)
        ex, ey = HALF + rule("m1.5"), HALF + rule("m1.4")
        for (k, j), net in self.vias.items():
            x, y = slot_x(k), self.rows[j]
            self.rect("mcon", x - HALF, y - HALF, x + HALF, y + HALF)
            self.rect("li1", x - HALF, y - HALF, x + HALF, y + HALF)
            self.rect("met1", x - ex, y - ey, x + ex, y + ey)

    def _pin_li(self, k, j, name):
        """Give an output pin's li1 the li.6 area: widen it in x, or else in y, where the neighbours
        on that axis hold nothing of another net (they are then blocked)."""
        x, y = slot_x(k), self.rows[j]
        joined = self.li_edge.get((k, j)) == name or self.li_edge.get((k, j - 1)) == name
        if joined:
            self.rect("li1", x - HALF, y - HALF, x + HALF, y + HALF)
            return
        side = rule("li.5")
        free = lambda kk, jj: self.li_owner.get((kk, jj)) in (None, name) and (kk, jj) not in self.vias
        if 0 < k < len(self.nrow) - 1 and all(free(kk, j) for kk in (k - 1, k + 1)):
            self.rect("li1", x - HALF - side, y - HALF, x + HALF + side, y + HALF)
            for kk in (k - 1, k + 1):
                self.li_owner.setdefault((kk, j), "#")
        elif all(free(k, jj) for jj in (j - 1, j + 1)):
            self.rect("li1", x - HALF, y - HALF - side, x + HALF, y + HALF + side)
            for jj in (j - 1, j + 1):
                self.li_owner.setdefault((k, jj), "#")
        else:
            raise AvensError(f"{self.name}: pin {name} at slot {k} has no room for its li1 area (li.6)")

    def input_pins(self, *names):
        for n in names:
            if n not in self.pad_nodes:
                raise AvensError(f"{self.name}: input {n} drives no gate")
            k, y = self.pad_nodes[n]
            self.pin(n, k, y)
        return self
