"""LEF per slice library, from the layout itself (SPEC 6): a SITE per slice, pins on li1 (the whole li1
shape each pin label sits on), rails on met1, body pins on nwell/pwell, everything else as OBS."""
from pathlib import Path

import numpy as np
from laygo2.object.physical import Rect, Text

from .. import ROOT
from ..layout import touching_groups
from ..cells import CELLS, function

CLASS = {"tap": "CORE WELLTAP", "tieh": "CORE TIEHIGH", "tiel": "CORE TIELOW"}


def _rects(cell, layer, purpose="drawing"):
    out = []
    for r in cell.design.elements.values():
        if isinstance(r, Rect) and list(r.layer) == [layer, purpose]:
            (x0, y0), (x1, y1) = np.asarray(r.xy).astype(int)
            out.append((x0, y0, x1, y1))
    return out


def _groups(rects):
    return [[rects[i] for i in g] for g in touching_groups(rects)]


def pin_shapes(cell):
    """{pin name: [li1 rects]}: every li1 rect of the polygon under the pin's label."""
    li = _rects(cell, "li1")
    groups = _groups(li)
    pins = {}
    for t in cell.design.elements.values():
        if isinstance(t, Text) and list(t.layer) == ["li1", "label"]:
            x, y = np.asarray(t.xy).astype(int)
            for g in groups:
                if any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in g):
                    pins[t.text] = g
    return pins


def _um(v):
    return f"{v / 1000:.3f}"


def _rect_line(r):
    return f"        RECT {_um(r[0])} {_um(r[1])} {_um(r[2])} {_um(r[3])} ;"


def macro(cell, name):
    s, W, H = cell.slice, cell.width, cell.slice.height
    fn = function(name)
    lines = [f"MACRO {cell.design.name}", f"  CLASS {CLASS.get(name, 'CORE SPACER' if name.startswith('fill') else 'CORE')} ;",
             f"  FOREIGN {cell.design.name} ;", "  ORIGIN 0.000 0.000 ;", f"  SIZE {_um(W)} BY {_um(H)} ;",
             "  SYMMETRY X Y ;", f"  SITE {s.name}_site ;"]
    pins = pin_shapes(cell)
    in_pins = set()
    for p in fn["inputs"] + fn["outputs"]:
        d = "INPUT" if p in fn["inputs"] else "OUTPUT"
        lines += [f"  PIN {p}", f"    DIRECTION {d} ;", "    USE SIGNAL ;", "    PORT", "      LAYER li1 ;"]
        lines += [_rect_line(r) for r in sorted(pins[p])]
        lines += ["    END", f"  END {p}"]
        in_pins |= set(pins[p])
    hr = s.rail_w // 2
    for p, y, use in (("VGND", 0, "GROUND"), ("VPWR", H, "POWER")):
        lines += [f"  PIN {p}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                  "      LAYER met1 ;", _rect_line((0, y - hr, W, y + hr)), "    END", f"  END {p}"]
    if name != "tap":
        lines += ["  PIN VPB", "    DIRECTION INOUT ;", "    USE POWER ;", "    PORT", "      LAYER nwell ;",
                  _rect_line((0, s.nwell_y0, W, H)), "    END", "  END VPB",
                  "  PIN VNB", "    DIRECTION INOUT ;", "    USE GROUND ;", "    PORT", "      LAYER pwell ;",
                  _rect_line((0, 0, W, s.nwell_y0)), "    END", "  END VNB"]
    li_rails = {(0, -s.li_rail_w // 2, W, s.li_rail_w // 2), (0, H - s.li_rail_w // 2, W, H + s.li_rail_w // 2)}
    obs_li = sorted(set(r for r in _rects(cell, "li1") if r not in in_pins and r not in li_rails))
    in_rail = lambda r: (r[1] >= -hr and r[3] <= hr) or (r[1] >= H - hr and r[3] <= H + hr)
    obs_m1 = sorted(set(r for r in _rects(cell, "met1") if not in_rail(r)))
    if obs_li or obs_m1:
        lines.append("  OBS")
        if obs_li:
            lines += ["      LAYER li1 ;"] + [_rect_line(r) for r in obs_li]
        if obs_m1:
            lines += ["      LAYER met1 ;"] + [_rect_line(r) for r in obs_m1]
        lines.append("  END")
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


def write(lib):
    p = path(lib)
    p.parent.mkdir(exist_ok=True)
    p.write_text(library(lib))
    return p


def parse_pins(text):
    """{macro: {pin: [(x0, y0, x1, y1) in nm]}} of the signal pins of a LEF text."""
    import re
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.M | re.S):
        pins = {}
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", m.group(2), re.M | re.S):
            if "USE SIGNAL" not in p.group(2):
                continue
            pins[p.group(1)] = [tuple(round(float(v) * 1000) for v in r.groups())
                                for r in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", p.group(2))]
        out[m.group(1)] = pins
    return out


def check(text, lib):
    """The LEF's signal pins sit on the layout's shapes: every pin RECT is a li1 rect of the polygon under
    that pin's label. Returns a list of failures (empty when the LEF is true to the layout)."""
    from ..compact import layout
    fails = []
    lef = parse_pins(text)
    for name in CELLS:
        c = layout(name, lib)
        want = pin_shapes(c)
        got = lef.get(c.design.name)
        if got is None:
            fails.append(f"{c.design.name}: no MACRO")
            continue
        for pin, rects in got.items():
            off = [r for r in rects if r not in set(want.get(pin, []))]
            if off:
                fails.append(f"{c.design.name} pin {pin}: RECT {off[0]} is not on the layout's li1 of {pin}")
    return fails
