"""Damaged copies (SPEC 5): small, named mutations of a real cell, for the checks to catch."""
import re

import numpy as np
from laygo2.object.physical import Rect

from . import AvensError
from .cells import build as _build
from .slices import SOURCE
from .tech.rules import rule


def build(cell_name, lib):
    """Mutations are made on the source-slice recipe (where the slot data lives); retarget() then moves
    the damaged copy to its slice with the real compactor."""
    return _build(cell_name, SOURCE)


def retarget(c, lib):
    from .compact import compact_cell
    return c if lib == SOURCE else compact_cell(c, lib)


def _rects(cell, layer):
    return [(k, r) for k, r in cell.design.elements.items() if isinstance(r, Rect) and list(r.layer) == [layer, "drawing"]]


def _bounds(r):
    (x0, y0), (x1, y1) = np.asarray(r.xy)
    return int(x0), int(y0), int(x1), int(y1)


def li_spacing_cut(cell_name, lib, gap=100):
    """Grow the li1 shape under input pin A upward until it stands `gap` nm below the pfet source strap
    (li.3 asks 170).  Source slice only: the compactor would refuse to carry the cut elsewhere."""
    if lib != SOURCE:
        raise AvensError(f"li_spacing_cut: made in {SOURCE} only, not {lib}")
    c = build(cell_name, lib)
    ax, ay = c.pins["A"]
    pin_li = [(k, r) for k, r in _rects(c, "li1") if _contains(r, ax, ay)]
    above = [r for _, r in _rects(c, "li1") if _bounds(r)[1] > ay and _bounds(r)[0] < ax + 85 + rule("li.3")
             and _bounds(r)[2] > ax - 85 and _bounds(r)[1] < c.slice.height - 100]
    if not pin_li or not above:
        raise AvensError(f"li_spacing_cut: no li1 pair to squeeze in {cell_name}")
    target = min(_bounds(r)[1] for r in above)
    for _, r in pin_li:
        x0, y0, x1, y1 = _bounds(r)
        if y1 < target - gap:
            r.xy = np.array([[x0, y0], [x1, target - gap]])
    return c


def drop_contact(cell_name, lib, kind="n"):
    """Remove the diffusion licons of the first drain (a contact not on a rail) in the n or p row: the
    drain's only contact."""
    c = build(cell_name, lib)
    cols = [k for k, t in enumerate(c.D[kind]) if isinstance(t, tuple) and t[0] == "c" and t[1] not in ("VGND", "VPWR")]
    if not cols:
        raise AvensError(f"drop_contact: no drain contact in {cell_name}")
    k = cols[0]
    x = c.cx[(kind, k)]
    y0, y1 = c._row_y(kind, c.island[(kind, k)][2])
    doomed = [key for key, r in _rects(c, "licon1") if _contains(r, x, None) and y0 <= _bounds(r)[1] <= y1]
    for key in doomed:
        del c.design.elements[key]
    return retarget(c, lib)


def _contains(r, x, y):
    x0, y0, x1, y1 = _bounds(r)
    return x0 <= x <= x1 and (y is None or y0 <= y <= y1)


def swap_pins(cell_name, lib, a, b):
    """Swap the labels (and pin shapes) of two input pins: the damaged cell has a's net on b's pin."""
    from laygo2.object.physical import Text
    c = build(cell_name, lib)
    for k, r in list(c.design.elements.items()):
        if isinstance(r, Text) and r.text in (a, b):
            r.text = b if r.text == a else a
        if isinstance(r, Rect) and list(r.layer) == ["li1", "pin"] and r.netname in (a, b):
            r.netname = b if r.netname == a else a
    c.pins[a], c.pins[b] = c.pins[b], c.pins[a]
    return retarget(c, lib)


def cut_net(cell_name, lib, net):
    """Remove the met1 segments of one routed net (a slot cell): its parts are left apart."""
    from .rows import slot_x
    c = build(cell_name, lib)
    h = rule("m1.1") // 2
    want = {(slot_x(k) - h, c.rows[j] - h, slot_x(k + 1) + h, c.rows[j] + h) for (k, j), n in c.m1_edge.items() if n == net}
    doomed = [k for k, r in _rects(c, "met1") if _bounds(r) in want]
    if not doomed:
        raise AvensError(f"cut_net: {net} has no met1 segment in {cell_name}")
    for k in doomed:
        del c.design.elements[k]
    return retarget(c, lib)


def delete_device(cell_name, lib, kinds, gate_net, contact=None):
    """Delete the diffusion island under the gate(s) driven by gate_net in the rows named in kinds
    ('n', 'p', 'np'): those devices are gone (the recipe keeps such a device on an island of its own).
    contact: only islands with a diffusion contact on that net (a feedback device among other devices
    on the same gate net)."""
    c = build(cell_name, lib)
    doomed = []
    for kind in kinds:
        for b, t in enumerate(c.G[kind]):
            if not (t and t[1] == gate_net):
                continue
            a, z, _ = c.island[(kind, b - 1)]
            if contact and not any(isinstance(d, tuple) and d[1] == contact for d in c.D[kind][a:z + 1]):
                continue
            x = c.gx[b]
            y0, y1 = c._row_y(kind, c.island[(kind, b - 1)][2])
            doomed += [k for k, r in _rects(c, "diff") if _bounds(r)[0] < x < _bounds(r)[2]
                       and _bounds(r)[1] == y0 and _bounds(r)[3] == y1]
    if not doomed:
        raise AvensError(f"delete_device: no {kinds} device on {gate_net} in {cell_name}")
    for k in set(doomed):
        del c.design.elements[k]
    return retarget(c, lib)


def move_lef_pin(text, macro, pin, dx=1000):
    """A LEF text with every RECT of one signal pin moved dx nm to the right, off its layout shape."""
    import re
    m = re.search(rf"^MACRO {re.escape(macro)}\n.*?^END {re.escape(macro)}$", text, re.M | re.S)
    p = re.search(rf"^  PIN {re.escape(pin)}\n.*?^  END {re.escape(pin)}$", m.group(0), re.M | re.S)
    shift = lambda r: "RECT " + " ".join(f"{float(v) + (dx / 1000 if i % 2 == 0 else 0):.3f}"
                                         for i, v in enumerate(r.groups())) + " ;"
    new_pin = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", shift, p.group(0))
    return text.replace(m.group(0), m.group(0).replace(p.group(0), new_pin))


def wrong_edge(model_text):
    """A flip-flop model that captures on the falling clock edge instead of the rising one."""
    if "posedge" not in model_text:
        raise AvensError("the model has no posedge to damage")
    return model_text.replace("posedge", "negedge")


def swap_subckt_ports(text, subckt, a, b):
    """A SPICE netlist text with ports a and b of the `.subckt <subckt>` line trading places, the subcircuit's
    body and every other line untouched: an instance, which connects by position, then has a's net on the
    device terminals b's name reaches and b's net on a's.  The line may go on in `+` continuation lines."""
    heads = list(re.finditer(rf"^\.subckt[ \t]+{re.escape(subckt)}(?=[ \t]|$)[^\n]*(?:\n\+[^\n]*)*", text, re.M | re.I))
    if len(heads) != 1:
        raise AvensError(f"swap_subckt_ports: {len(heads)} `.subckt {subckt}` lines in the netlist, not one")
    head = heads[0]
    # the words after `.subckt NAME` (a continuation line's `+` is no word), parameters (k=v) aside
    words = list(re.finditer(r"(?:^\+)?(\S+)", head.group(0), re.M))[2:]
    ports = [w for w in words if w.group(1) != "+" and "=" not in w.group(1)]
    names = " ".join(w.group(1) for w in ports)
    if a == b:
        raise AvensError(f"swap_subckt_ports: {a} swapped with itself is no damage")
    where = {p: [w for w in ports if w.group(1) == p] for p in (a, b)}
    for p, found in where.items():
        if len(found) != 1:
            raise AvensError(f"swap_subckt_ports: port {p} is {'not' if not found else 'more than once'} on the "
                             f"line of .subckt {subckt} ({names})")
    wa, wb = sorted((where[a][0], where[b][0]), key=lambda w: w.start(1))
    s, line = head.start(), head.group(0)
    new = line[:wa.start(1)] + wb.group(1) + line[wa.end(1):wb.start(1)] + wa.group(1) + line[wb.end(1):]
    return text[:s] + new + text[head.end():]
