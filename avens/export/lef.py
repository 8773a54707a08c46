"""LEF per slice library, from the layout itself (SPEC 6): a SITE per slice; each signal pin is its whole
net as a router may reach it (every li1, mcon and met1 shape connected to the pin's label); rails on met1;
body pins on nwell/pwell; OBS holds the li1, mcon and met1 of every other net."""
from pathlib import Path

import numpy as np
from laygo2.object.physical import Rect, Text

from .. import AvensError, ROOT
from ..layout import boxes_touch
from ..cells import CELLS, function

CLASS = {"tap": "CORE WELLTAP", "tieh": "CORE TIEHIGH", "tiel": "CORE TIELOW"}
TRISTATE = {"tinv": {"Z"}}                       # outputs that float when the cell is disabled
ROUTING = ("li1", "mcon", "met1")                 # the layers a pin or an obstruction is written on
# what joins what: same-layer shapes that touch, and a cut that overlaps both of its layers
CUTS = {"mcon": ("li1", "met1"), "licon1": ("li1", "poly")}


def _rects(cell, layer, purpose="drawing"):
    out = []
    for r in cell.design.elements.values():
        if isinstance(r, Rect) and list(r.layer) == [layer, purpose]:
            (x0, y0), (x1, y1) = np.asarray(r.xy).astype(int)
            out.append((x0, y0, x1, y1))
    return out


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def nets(cell):
    """The cell's conductors grouped by connectivity: a list of sets of (layer, rect).  li1, met1 and poly
    shapes join when they touch; an mcon joins the li1 and met1 it overlaps; a licon1 joins the li1 and the
    poly it overlaps (a gate pad; a licon on diffusion overlaps no poly and joins nothing more)."""
    shapes = sorted({(l, r) for l in ("li1", "met1", "poly", "mcon", "licon1") for r in _rects(cell, l)})
    on = {l: [s for s in shapes if s[0] == l] for l in ("li1", "met1", "poly", "mcon", "licon1")}
    pairs = [(a, b) for l in ("li1", "met1", "poly") for i, a in enumerate(on[l]) for b in on[l][i + 1:]
             if boxes_touch(a[1], b[1])]
    pairs += [(c, s) for cut, layers in CUTS.items() for c in on[cut] for l in layers for s in on[l]
              if _overlap(c[1], s[1])]
    joined = {s: set() for s in shapes}
    for a, b in pairs:
        joined[a].add(b)
        joined[b].add(a)
    out, seen = [], set()
    for s in shapes:
        if s in seen:
            continue
        net, todo = set(), [s]
        while todo:
            t = todo.pop()
            if t not in net:
                net.add(t)
                todo += joined[t] - net
        seen |= net
        out.append(net)
    return out


def merged(shapes):
    """The same (layer, rect) area with fewer rects: a rect inside another is dropped, and two rects that
    share a full side span and overlap or abut along it become one."""
    out = {}
    for l in {l for l, _ in shapes}:
        rs = set(r for m, r in shapes if m == l)
        changed = True
        while changed:
            changed = False
            for a in sorted(rs):
                for b in sorted(rs):
                    if a == b:
                        continue
                    inside = b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]
                    row = a[1] == b[1] and a[3] == b[3] and a[0] <= b[2] and b[0] <= a[2]
                    col = a[0] == b[0] and a[2] == b[2] and a[1] <= b[3] and b[1] <= a[3]
                    if inside or row or col:
                        rs -= {a, b}
                        rs.add(b if inside else (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
                        changed = True
                        break
                if changed:
                    break
        out[l] = rs
    return sorted((l, r) for l, rs in out.items() for r in rs)


def pin_nets(cell):
    """{pin name: {(layer, rect)}}: every li1, mcon and met1 shape of the net the pin's li1 label sits on."""
    groups = nets(cell)
    pins = {}
    for t in cell.design.elements.values():
        if isinstance(t, Text) and list(t.layer) == ["li1", "label"]:
            x, y = np.asarray(t.xy).astype(int)
            for g in groups:
                if any(l == "li1" and r[0] <= x <= r[2] and r[1] <= y <= r[3] for l, r in g):
                    pins[t.text] = {s for s in g if s[0] in ROUTING}
    return pins


def pin_shapes(cell):
    """{pin name: [(layer, rect)]}: pin_nets merged into fewer rects where two make one."""
    return {p: merged(ss) for p, ss in pin_nets(cell).items()}


def _um(v):
    return f"{v / 1000:.3f}"


def _rect_line(r):
    return f"        RECT {_um(r[0])} {_um(r[1])} {_um(r[2])} {_um(r[3])} ;"


def _layered(shapes, indent="      "):
    lines = []
    for layer in ROUTING:
        rs = sorted({r for l, r in shapes if l == layer})
        if rs:
            lines += [f"{indent}LAYER {layer} ;"] + [_rect_line(r) for r in rs]
    return lines


def _power_rails(cell):
    """The rail shapes written as (or under) the VPWR/VGND met1 pins, so not as OBS."""
    s, W, H = cell.slice, cell.width, cell.slice.height
    hr, hl = s.rail_w // 2, s.li_rail_w // 2
    in_rail = lambda r: (r[1] >= -hr and r[3] <= hr) or (r[1] >= H - hr and r[3] <= H + hr)
    li_rails = {(0, -hl, W, hl), (0, H - hl, W, H + hl)}
    return lambda l, r: (r in li_rails) if l == "li1" else in_rail(r)


def direction(name, pin):
    if pin in function(name)["inputs"]:
        return "INPUT"
    return "OUTPUT TRISTATE" if pin in TRISTATE.get(name, ()) else "OUTPUT"


def macro(cell, name):
    s, W, H = cell.slice, cell.width, cell.slice.height
    fn = function(name)
    lines = [f"MACRO {cell.design.name}", f"  CLASS {CLASS.get(name, 'CORE SPACER' if name.startswith('fill') else 'CORE')} ;",
             f"  FOREIGN {cell.design.name} ;", "  ORIGIN 0.000 0.000 ;", f"  SIZE {_um(W)} BY {_um(H)} ;",
             "  SYMMETRY X Y ;", f"  SITE {s.name}_site ;"]
    raw = pin_nets(cell)
    pins = {p: merged(ss) for p, ss in raw.items()}
    raw_pins = set().union(*raw.values()) if raw else set()
    for p in fn["inputs"] + fn["outputs"]:
        lines += [f"  PIN {p}", f"    DIRECTION {direction(name, p)} ;", "    USE SIGNAL ;", "    PORT"]
        lines += _layered(pins[p])
        lines += ["    END", f"  END {p}"]
    hr = s.rail_w // 2
    for p, y, use in (("VGND", 0, "GROUND"), ("VPWR", H, "POWER")):
        lines += [f"  PIN {p}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                  "      LAYER met1 ;", _rect_line((0, y - hr, W, y + hr)), "    END", f"  END {p}"]
    # body pins: the n-well above nwell_y0 and the p-substrate below it (the tap included: it ties them)
    lines += ["  PIN VPB", "    DIRECTION INOUT ;", "    USE POWER ;", "    PORT", "      LAYER nwell ;",
              _rect_line((0, s.nwell_y0, W, H)), "    END", "  END VPB",
              "  PIN VNB", "    DIRECTION INOUT ;", "    USE GROUND ;", "    PORT", "      LAYER pwell ;",
              _rect_line((0, 0, W, s.nwell_y0)), "    END", "  END VNB"]
    rail = _power_rails(cell)
    obs = merged([(l, r) for l in ROUTING for r in _rects(cell, l) if (l, r) not in raw_pins and not rail(l, r)])
    if obs:
        lines += ["  OBS"] + _layered(obs) + ["  END"]
    lines.append(f"END {cell.design.name}")
    return lines


def library(lib):
    from ..compact import layout
    from ..slices import COLUMN, get_slice
    s = get_slice(lib)
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
           f"SITE {lib}_site", "  CLASS CORE ;", "  SYMMETRY X Y ;", f"  SIZE {_um(COLUMN)} BY {_um(s.height)} ;",
           f"END {lib}_site", ""]
    for name in CELLS:
        out += macro(layout(name, lib), name) + [""]
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def path(lib):
    return ROOT / "lef" / f"{lib}.lef"


def write(lib, to=None):
    """The LEF the layout gives, into lef/<lib>.lef or the path to, once it passes check() (else one line and
    nothing written)."""
    text = library(lib)
    fails = check(text, lib)
    if fails:
        raise AvensError(f"{lib}.lef: {fails[0]}")
    p = Path(to) if to else path(lib)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def _shapes(body):
    """[(layer, (x0, y0, x1, y1) nm)] of the LAYER/RECT statements of a PORT or OBS body."""
    import re
    out, layer = [], None
    for m in re.finditer(r"LAYER (\S+) ;|RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body):
        if m.group(1):
            layer = m.group(1)
        else:
            out.append((layer, tuple(round(float(v) * 1000) for v in m.groups()[1:])))
    return out


def parse_macros(text, name="LEF text"):
    """{macro: {"pins": {signal pin: [(layer, rect)]}, "dirs": {pin: direction}, "obs": [(layer, rect)],
    "size": (width, height) nm}} of a LEF text (or a LEF file: a Path, named in any error).  A LEF missing, cut
    short (no END LIBRARY, a MACRO without its END), or with a macro without a readable SIZE is one AvensError
    line, never a library short of its cells or sizes (the area gate reads each size)."""
    import re
    if isinstance(text, Path):
        name = text.name
        if not text.is_file():
            raise AvensError(f"LEF {name}: missing")
        text = text.read_text()
    if not re.search(r"^END LIBRARY\s*\Z", text, re.M):
        raise AvensError(f"LEF {name}: no END LIBRARY at its end (cut short?)")
    opened = re.findall(r"^MACRO (\S+)$", text, re.M)
    closed = re.findall(r"^MACRO (\S+)\n.*?^END \1$", text, re.M | re.S)
    if opened != closed:
        lost = next(m for k, m in enumerate(opened) if k >= len(closed) or closed[k] != m)
        raise AvensError(f"LEF {name}: MACRO {lost} has no END {lost} (cut short?)")
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.M | re.S):
        pins, dirs = {}, {}
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", m.group(2), re.M | re.S):
            d = re.search(r"DIRECTION ([^;]+?) ;", p.group(2))
            dirs[p.group(1)] = d.group(1) if d else None
            if "USE SIGNAL" in p.group(2):
                pins[p.group(1)] = _shapes(p.group(2))
        o = re.search(r"^  OBS\n(.*?)^  END$", m.group(2), re.M | re.S)
        size = re.search(r"^  SIZE (\d+(?:\.\d*)?) BY (\d+(?:\.\d*)?) ;$", m.group(2), re.M)
        if not size:
            raise AvensError(f"LEF {name}: MACRO {m.group(1)} has no readable SIZE")
        out[m.group(1)] = {"pins": pins, "dirs": dirs, "obs": _shapes(o.group(1)) if o else [],
                           "size": tuple(round(float(v) * 1000) for v in size.groups())}
    return out


def parse_pins(text):
    """{macro: {pin: [(x0, y0, x1, y1) in nm]}} of the signal pins of a LEF text (every layer)."""
    return {k: {p: [r for _, r in v] for p, v in m["pins"].items()} for k, m in parse_macros(text).items()}


def check(text, lib):
    """The LEF is true to the layout: every RECT of a signal pin is a (merged) li1/mcon/met1 shape of the net
    under that pin's label, on the same layer; the pin holds every such shape of its net; no OBS shape
    touches a signal pin's net on its layer; directions and power/body pins are there.  Returns a list of failures (empty when the LEF is true to the layout)."""
    from ..compact import layout
    fails = []
    lef = parse_macros(text)
    for name in CELLS:
        c = layout(name, lib)
        want = pin_shapes(c)
        got = lef.get(c.design.name)
        if got is None:
            fails.append(f"{c.design.name}: no MACRO")
            continue
        fn = function(name)
        for pin in fn["inputs"] + fn["outputs"]:
            if pin not in got["pins"]:
                fails.append(f"{c.design.name} pin {pin}: missing from the LEF")
            elif got["dirs"][pin] != direction(name, pin):
                fails.append(f"{c.design.name} pin {pin}: DIRECTION {got['dirs'][pin]}, not {direction(name, pin)}")
        for pin in ("VPWR", "VGND", "VPB", "VNB"):
            if pin not in got["dirs"]:
                fails.append(f"{c.design.name} pin {pin}: missing from the LEF")
        for pin, shapes in got["pins"].items():
            net = set(want.get(pin, []))
            off = [s for s in shapes if s not in net]
            if off:
                fails.append(f"{c.design.name} pin {pin}: {off[0][0]} RECT {off[0][1]} is not on the layout's net of {pin}")
                continue
            lost = sorted(net - set(shapes))
            if lost:
                fails.append(f"{c.design.name} pin {pin}: the layout's {lost[0][0]} {lost[0][1]} of net {pin} is not in the pin")
        hit = next(((s, p) for s in got["obs"] for p, ss in want.items()
                    if any(l == s[0] and boxes_touch(r, s[1]) for l, r in ss)), None)
        if hit:
            fails.append(f"{c.design.name} OBS: {hit[0][0]} RECT {hit[0][1]} touches the net of pin {hit[1]}")
    return fails
