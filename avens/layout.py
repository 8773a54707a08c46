"""Cell canvas: a laygo2 Design on a slice's grids, with the few moves a cell recipe needs.

A recipe (avens/cells/<cell>.py) places devices on the placement grid, joins them with li1/poly/met1
routes and declares pins on the slice's pin tracks; `finish()` adds what the slice owns (rails, wells,
implants, LVTN, NPC band, outline, power pins).  All geometry stays in laygo2 objects until export.
"""
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect, Text

from . import AvensError
from .slices import COLUMN, get_slice
from .tech.grids import grid_point, placement_grid, track_row
from .tech.rules import rule
from .templates import HALF, MOS, TAP, GATE_PITCH, mcon, poly_contact


def boxes_touch(a, b):
    """Two (x0, y0, x1, y1) boxes touch or overlap."""
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def touching_groups(boxes):
    """Indices of boxes grouped into connected sets of touching boxes (the polygons a DRC tool sees)."""
    parent = list(range(len(boxes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(len(boxes)):
        for j in range(i + 1, len(boxes)):
            if boxes_touch(boxes[i], boxes[j]):
                parent[find(i)] = find(j)
    groups = {}
    for i in range(len(boxes)):
        groups.setdefault(find(i), []).append(i)
    return list(groups.values())


def _rect(x0, y0, x1, y1, layer, purpose="drawing", net=None):
    return Rect(xy=[[int(min(x0, x1)), int(min(y0, y1))], [int(max(x0, x1)), int(max(y0, y1))]],
                layer=[layer, purpose], netname=net)


class Device:
    """Where a placed device's terminals are (absolute nm)."""

    def __init__(self, kind, x0, y0, nf, w, inst):
        self.kind, self.x0, self.y0, self.nf, self.w, self.inst = kind, x0, y0, nf, w, inst

    def sd(self, j):
        """x of diffusion contact j (0 .. nf)."""
        return self.x0 + j * GATE_PITCH

    def gate(self, i):
        return self.x0 + GATE_PITCH // 2 + i * GATE_PITCH

    @property
    def y1(self):
        return self.y0 + self.w

    def li_span(self, j):
        el = self.inst.native_elements[f"li{j}"]
        return int(el.xy[0][1]) + self.y0, int(el.xy[1][1]) + self.y0


class Cell:
    def __init__(self, name, slice_name, ncols, kind="logic"):
        self.slice = slice_name if not isinstance(slice_name, str) else get_slice(slice_name)
        slice_name = self.slice.name
        self.name = name
        self.ncols = ncols
        self.kind = kind            # logic | tap | fill
        self.width = ncols * COLUMN
        self.design = Design(name=f"{slice_name}__{name}", libname=slice_name)
        self.pgrid = placement_grid(self.slice)
        self.pins = {}
        self.devices = []
        self._n = 0
        self.has_pads = False

    # -- primitives ---------------------------------------------------------------------------
    def add(self, rect):
        self.design.append(rect)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        self.add(_rect(x0, y0, x1, y1, layer, net=net))

    def _add_elements(self, els, dx=0, dy=0):
        for r in els.values():
            (x0, y0), (x1, y1) = np.asarray(r.xy)
            self.add(_rect(x0 + dx, y0 + dy, x1 + dx, y1 + dy, r.layer[0], r.layer[1]))

    # -- devices ---------------------------------------------------------------------------
    def contact_window(self, kind, w):
        """licon window of a device row, relative to its diffusion edge (keeps drain li1 off the rail li1)."""
        s = self.slice
        clear = s.li_rail_w // 2 + rule("li.3") + rule("li.5")        # from a rail edge to a licon
        if kind == "n":
            lo = max(rule("licon.5a"), clear - s.n_diff_y0)
            return (lo, w - rule("licon.5a"))
        hi = min(w - rule("licon.5a"), s.height - clear - (s.p_diff_y1 - w))
        return (rule("licon.5a"), hi)

    def mos(self, kind, col2, nf=1, w=None):
        """Place an nfet ('n') or pfet ('p'); first contact at x = col2 * 230 nm (a half-column)."""
        s = self.slice
        w = w or (420 if kind == "n" else 1000)
        if w < rule("difftap.2"):
            raise AvensError(f"{self.name}: W={w} nm below difftap.2")
        wmax = s.n_w_max if kind == "n" else s.p_w_max
        if w > wmax:
            raise AvensError(f"{self.name}: {kind}fet W={w} nm does not fit slice {s.name} (max {wmax})")
        y0 = s.n_diff_y0 if kind == "n" else s.p_diff_y1 - w
        params = {"kind": kind, "nf": nf, "w": w, "window": self.contact_window(kind, w)}
        inst = MOS.generate(name=f"M{self._n}", params=params)
        self._n += 1
        x0 = col2 * (COLUMN // 2)
        self._add_elements(inst.native_elements, x0, y0)
        # keep the placement in the laygo2 database as well (grid position of the instance)
        inst.xy = self.pgrid.abs2phy[col2, 0] + np.array([0, y0])
        dev = Device(kind, x0, y0, nf, w, inst)
        self.devices.append(dev)
        return dev

    # -- routing ---------------------------------------------------------------------------
    def to_rail(self, dev, j):
        """Tie diffusion contact j of a device to its rail (VGND for n, VPWR for p) with li1."""
        x = dev.sd(j)
        lo, hi = dev.li_span(j)
        if dev.kind == "n":
            self.rect("li1", x - HALF, 0, x + HALF, hi)
        else:
            self.rect("li1", x - HALF, lo, x + HALF, self.slice.height)

    def gate_to_band(self, dev, i):
        """Extend gate i of dev to the pad band (up for an nfet, down for a pfet)."""
        s, l2, ey = self.slice, rule("poly.1a") // 2, HALF + rule("licon.8a")
        gx = dev.gate(i)
        if dev.kind == "n":
            self.rect("poly", gx - l2, dev.y1, gx + l2, s.pad_y + ey)
        else:
            self.rect("poly", gx - l2, s.pad_y - ey, gx + l2, dev.y0)
        return gx

    def pad(self, gx, x):
        """Poly from a gate at gx (already in the band) to a poly contact centred at (x, pad_y)."""
        s, l2 = self.slice, rule("poly.1a") // 2
        els = poly_contact(x, s.pad_y)
        py0, py1 = np.asarray(els["poly"].xy)[:, 1]
        self.rect("poly", min(gx - l2, x), py0, max(gx + l2, x), py1)
        self._add_elements(els)
        self.has_pads = True
        return x

    def pad_pin(self, name, col, x, y=None):
        """li1 from a gate pad at x to pin `name` at column col on a pin track."""
        s = self.slice
        y = s.pin_tracks[0] if y is None else y
        px = col * COLUMN + COLUMN // 2
        lo = s.pad_y - HALF - rule("li.5")
        self.li(min(px, x) - HALF, min(lo, y - HALF), max(px, x) + HALF, max(y + HALF, s.pad_y + HALF + rule("li.5")))
        self.pin(name, col, y)

    def common_gates(self, ndev, pdev, fingers):
        """Gates shared by an nfet and a pfet finger (same x): one poly line through the pad band."""
        l2 = rule("poly.1a") // 2
        xs = []
        for i in fingers:
            gx = ndev.gate(i)
            assert gx == pdev.gate(i), "common gate needs aligned fingers"
            self.rect("poly", gx - l2, ndev.y1, gx + l2, pdev.y0)
            xs.append(gx)
        return xs

    def drain(self, ndev, j_n, pdev, j_p):
        """li1 strap from an nfet contact to a pfet contact (same x) through the middle of the slice."""
        x = ndev.sd(j_n)
        assert x == pdev.sd(j_p), "drain strap needs aligned contacts"
        self.rect("li1", x - HALF, ndev.li_span(j_n)[0], x + HALF, pdev.li_span(j_p)[1])

    def li_bar(self, x0, x1, y=None):
        """Horizontal li1 bar on a pin track (default: the first track)."""
        y = self.slice.pin_tracks[0] if y is None else y
        h = rule("li.1") // 2
        self.rect("li1", x0 - HALF, y - h, x1 + HALF, y + h)

    def li(self, x0, y0, x1, y1):
        self.rect("li1", x0, y0, x1, y1)

    def met1_route(self, points):
        """met1 path (Manhattan) through points, with an mcon at each end; width m1.1 + enclosures."""
        hw = HALF + rule("m1.4")
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect("met1", min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw)
        for p in (points[0], points[-1]):
            self._add_elements(mcon(*p))

    # -- pins ---------------------------------------------------------------------------
    def pin(self, name, col, y=None):
        """li1 pin at met1-grid point (column col, pin track y)."""
        y = self.slice.pin_tracks[0] if y is None else y
        if y not in self.slice.pin_tracks:
            raise AvensError(f"{self.name}: pin {name} y={y} is not a pin track of {self.slice.name}")
        x, y = grid_point(self.slice, col, track_row(y))
        self.add(_rect(x - HALF, y - HALF, x + HALF, y + HALF, "li1", "pin", net=name))
        self.add(Text(xy=[x, y], layer=["li1", "label"], text=name))
        self.pins[name] = (x, y)

    # -- slice-owned layers ---------------------------------------------------------------------------
    def finish(self):
        """Add what the slice owns; their element names are kept in self.slice_owned (the compactor
        regenerates them on the target slice instead of moving them)."""
        before = set(self.design.elements.keys())
        self._finish()
        self.slice_owned = set(self.design.elements.keys()) - before
        return self

    def _finish(self):
        s, W, H = self.slice, self.width, self.slice.height
        hr, hl = s.rail_w // 2, s.li_rail_w // 2
        for y, net in ((0, "VGND"), (H, "VPWR")):
            self.rect("met1", 0, y - hr, W, y + hr)
            self.add(_rect(0, y - hr, W, y + hr, "met1", "pin", net=net))
            self.add(Text(xy=[W // 2, y], layer=["met1", "label"], text=net))
            self.rect("li1", 0, y - hl, W, y + hl)
            for c in range(self.ncols):
                self._add_elements(mcon(c * COLUMN + COLUMN // 2, y))
        # the tap's n-tap is difftap.3/2 from its side edges; its n-well reaches past them to difftap.10
        ext = rule("difftap.10") - rule("difftap.3") // 2 if self.kind == "tap" else 0
        self.rect("nwell", -ext, s.nwell_y0, W + ext, H)
        # Implants and LVTN are the same at every cell's edges and rails (README, "Abutment"): nsdm and LVTN
        # on the VGND side, psdm on the VPWR side, in logic, fill and tap alike, so whatever sits beside or
        # across a rail, like layers meet along an edge and never only at a corner.  The tap's own reversed
        # implants are islands inside it, a full implant width (nsd.1 / psd.1) away from both rails.
        if self.kind == "tap":
            b, split = rule("nsd.1"), self.tap_split()
            self.rect("nsdm", 0, 0, W, b)
            self.rect("psdm", 0, b, W, split)
            self.rect("nsdm", 0, split, W, H - b)
            self.rect("psdm", 0, H - b, W, H)
        else:
            self.rect("nsdm", 0, 0, W, s.implant_y)
            self.rect("psdm", 0, s.implant_y, W, H)
        self.rect("lvtn", 0, 0, W, s.lvtn_y1)
        band = self.npc_band() if self.kind == "logic" else None
        if band:
            self.rect("npc", 0, band[0], W, band[1])
        if self.kind != "tap":
            self.add(Text(xy=[W // 2, (s.nwell_y0 + H) // 2], layer=["nwell", "pin"], text="VPB"))
            self.add(Text(xy=[W // 2, s.n_diff_y0 // 2 + 60], layer=["pwell", "pin"], text="VNB"))
        self.rect("prBoundary", 0, 0, W, H)

    def npc_band(self):
        """NPC across the cell over every poly licon (licon.15), at least the slice's middle band; None
        without pads.  It keeps off the diffusion contacts (licon.4) since pads keep licon.14 from diffusion."""
        if not self.has_pads:
            return None
        def boxes(layer):
            return [np.asarray(r.xy).astype(int).ravel() for r in self.design.elements.values()
                    if isinstance(r, Rect) and list(r.layer) == [layer, "drawing"]]
        diff = boxes("diff")
        pads = [b for b in boxes("licon1") if not any(d[0] <= b[0] and b[2] <= d[2] and d[1] <= b[1] and b[3] <= d[3]
                                                      for d in diff)]
        e = rule("licon.15")
        mid = self.slice.pad_y
        lo = min([mid - HALF] + [int(b[1]) for b in pads]) - e
        hi = max([mid + HALF] + [int(b[3]) for b in pads]) + e
        return (lo, hi)

    def tap_split(self):
        """y where the tap's psdm island (p-tap) meets its nsdm island (n-tap): nsd.2 above the logic
        nsdm edge, so the n-tap island keeps its spacing to a neighbour's nsdm, corners included."""
        return self.slice.implant_y + rule("nsd.2")

    def tap_cell(self):
        """The slice's tap: a p-tap on VGND in a psdm island and an n-tap on VPWR in an nsdm island, in the
        n-well.  The islands keep nsd.1 / psd.1 off the rails, where the tap carries the logic implants."""
        s, W, H = self.slice, self.width, self.slice.height
        tw = W - rule("difftap.3")                         # taps abut taps: half a diff spacing each side
        th = 430
        b, split = rule("nsd.1"), self.tap_split()
        p0, n1 = b + rule("psd.5a"), H - b - rule("nsd.5a")          # p-tap bottom, n-tap top
        if p0 + th + rule("psd.5a") > split or n1 - th - rule("nsd.5a") < split \
                or n1 - th < s.nwell_y0 + rule("difftap.10") or p0 + th > s.nwell_y0 - rule("difftap.11"):
            raise AvensError(f"tap: the tap islands do not fit slice {s.name}")
        for kind, y0 in (("p", p0), ("n", n1 - th)):
            els = TAP.generate(name=f"T{kind}", params={"w": tw, "h": th}).native_elements
            self._add_elements(els, W // 2, y0)
            li = np.asarray(els["li"].xy) + np.array([W // 2, y0])
            if kind == "p":
                self.rect("li1", W // 2 - HALF, 0, W // 2 + HALF, li[1][1])
            else:
                self.rect("li1", W // 2 - HALF, li[0][1], W // 2 + HALF, H)
        return self
