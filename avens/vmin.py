"""Vmin per cell (issue 15): the lowest VDD, in 10 mV steps, at which every vector of the extracted
simulation (avens.checks.logic_sim: every single-input transition from every state, 5 fF per output, the
COUT check of an adder) still meets its level bound, at tt and ss, 25 C.  The kit's fa_1, xor2_1 and
maj3_1 go through the same bench, from their own layout extracted the same way (avens.compare).

The vector period follows the supply: the cell's 0.5 V period times (V / 0.5) * max(I(0.5) / I(V)) over the
nfet_01v8_lvt and the pfet_01v8 on-currents at |Vgs| = |Vds| = V (tb/ion.spice), the C V / I that sets a
delay; so a cell is judged on its levels, not on a clock that stays fixed while it slows down.  tinv's hold
resistor (its tri-state test) scales with the same current ratio.

Search: from 0.50 V down in 50 mV steps to the first failing supply (or up in 50 mV steps to the first
passing one, at most MAX), then 10 mV steps down from the last passing supply to the first failing one.
Vmin is the lowest supply passed before that failure; a cell could pass again lower down, which the
search does not look for (stated in the report)."""
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT
from .cells import CELLS, function
from .checks import logic_sim
from .devices import on_currents

LIB = "avens_s8"
KIT = {"fa_1": "fa_mirror28", "xor2_1": "xor2", "maj3_1": "maj3"}
CORNERS = ("tt", "ss")
START, COARSE, FINE, FLOOR, MAX = 0.50, 0.05, 0.01, 0.10, 1.00
WORK = ROOT / "build" / "vmin"
RESULT = ROOT / "reports" / "vmin.json"


def grid():
    """Every supply the search may visit, in 10 mV steps."""
    return [round(FLOOR + k * FINE, 2) for k in range(round((MAX - FLOOR) / FINE) + 1)]


def slowdown(corner):
    """{VDD: period factor against 0.5 V} from the on-currents (module docstring)."""
    rows = {round(v, 2): (i_n, i_p) for v, i_n, i_p in on_currents(corner, grid(), WORK / "ion")}
    n0, p0 = rows[START]
    return {v: v / START * max(n0 / i_n, p0 / i_p) for v, (i_n, i_p) in rows.items()}


def search(passes):
    """(vmin or None, {VDD: ok}) for a predicate passes(VDD) -> (ok, why), by the steps of the docstring."""
    seen = {}

    def ok(v):
        v = round(v, 2)
        if v not in seen:
            seen[v] = passes(v)
        return seen[v][0]

    v = START
    if ok(v):
        while v - COARSE >= FLOOR - 1e-9 and ok(v - COARSE):
            v = round(v - COARSE, 2)
    else:
        while v + COARSE <= MAX + 1e-9 and not ok(v + COARSE):
            v = round(v + COARSE, 2)
        if v + COARSE > MAX + 1e-9:
            return None, seen
        v = round(v + COARSE, 2)
    while v - FINE >= FLOOR - 1e-9 and ok(v - FINE):
        v = round(v - FINE, 2)
    return v, seen


def one(name, fn, netlist, top, corner, scale, model=None, module=None):
    """Vmin of one cell at one corner; fn carries the 0.5 V period of the corner."""
    base = fn["period"][corner]

    def passes(v):
        f = dict(fn)
        f["period"] = {corner: base * scale[round(v, 2)]}
        # a stated hold resistor (tinv) follows the currents it is set against: R * I(0.5) / I(V)
        f["hold"] = {o: (src, {corner: r[corner] * scale[round(v, 2)] * START / v}) for o, (src, r) in fn.get("hold", {}).items()}
        r = logic_sim(name, LIB, f, netlist, WORK / f"{top}_{corner}" / f"{v:.2f}", corner, vdd=v, top=top,
                      model=model, module=module)
        return r["ok"], (r["fails"] or [""])[0]

    vmin, seen = search(passes)
    below = seen.get(round(vmin - FINE, 2)) if vmin else None
    return {"cell": top, "corner": corner, "vmin": vmin, "period_0v5": base,
            "period_vmin": base * scale[vmin] if vmin else None, "runs": len(seen),
            "fails_below": below[1] if below else ("below the search floor" if vmin else "fails up to 1.0 V"),
            "visited": {f"{v:.2f}": s[0] for v, s in sorted(seen.items())}}


def tasks(scales):
    from .compare import KIT_PERIOD, kit_extracted
    out = []
    for cell in CELLS:
        fn = function(cell)
        if fn["check"] != "logic":
            continue
        pex = ROOT / "build" / LIB / cell / "pex" / f"{LIB}__{cell}_pex.spice"
        for c in CORNERS:
            out.append((cell, fn, pex, f"{LIB}__{cell}", c, scales[c], None, None))
    for kit, ours in KIT.items():
        fn = dict(function(ours))
        fn["period"] = KIT_PERIOD[0.5]
        fn.pop("swing", None)
        net = kit_extracted(kit, WORK)
        for c in CORNERS:
            out.append((kit, fn, net, f"sky130_fd_sc_hd__{kit}", c, scales[c], ROOT / "models" / f"{ours}.v", ours))
    return out


def run(jobs=None):
    scales = {c: slowdown(c) for c in CORNERS}
    todo = tasks(scales)
    with ThreadPoolExecutor(jobs or min(2, os.cpu_count())) as ex:
        rows = list(ex.map(lambda t: one(*t), todo))
    # the measured rows are committed (reports/vmin.json, this module its one writer); reports/corners.md
    # shows them as table(), so `make corners` keeps the Vmin table
    RESULT.write_text(json.dumps(rows, indent=1) + "\n")
    return rows


def table(rows):
    by = {}
    for r in rows:
        by.setdefault(r["cell"], {})[r["corner"]] = r
    fmt = lambda r: "> 1.00" if r["vmin"] is None else f"{r['vmin']:.2f}"
    out = ["## Vmin per cell", "",
           f"`make vmin` (`avens/vmin.py`): the lowest VDD, in 10 mV steps, at which every vector of the extracted",
           f"simulation meets its level bound (full swing 5%, reduced swing 20% of the rail, adders' COUT check), 25 C, {LIB};",
           "the kit's cells from their own layout extracted the same way. The vector period scales with the supply",
           "as C V / I of the slower device (module docstring), from the cell's 0.5 V period. Search: 50 mV steps down",
           "from 0.50 V (or up, if 0.50 V fails), then 10 mV steps; the first failing vector below Vmin is given.", "",
           "| cell | Vmin tt V | Vmin ss V | period at Vmin tt / ss | fails below (tt) | fails below (ss) |",
           "|---|---|---|---|---|---|"]
    for cell, d in by.items():
        tt, ss = d["tt"], d["ss"]
        per = " / ".join("-" if r["period_vmin"] is None else f"{r['period_vmin'] * 1e6:.3g} us" for r in (tt, ss))
        out.append(f"| {cell} | {fmt(tt)} | {fmt(ss)} | {per} | {tt['fails_below'].replace('|', '/')} | "
                   f"{ss['fails_below'].replace('|', '/')} |")
    return "\n".join(out) + "\n"
