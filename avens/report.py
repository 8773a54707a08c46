"""reports/status.md from build/<slice>/<cell>/result.json: one row per cell and slice."""
import json
import os
import time

from . import ROOT
from .cells import CELLS
from .slices import SLICES


def _lv(levels):
    out = []
    for o, lv in levels.items():
        hi = f"{lv['high']:.3f}" if lv.get("high") is not None else "-"
        lo = f"{lv['low']:.3f}" if lv.get("low") is not None else "-"
        out.append(f"{o} {hi}/{lo}")
    return ", ".join(out)


def _sim(r, corner):
    s = r["sim"].get(corner)
    if not s:
        return "n/a"
    txt = ("ok " if s["ok"] else "**FAIL** ") + _lv(s.get("levels", {}))
    if s.get("delay"):
        txt += f"; {s['delay'] * 1e9:.1f} ns {s['arc']} @ {s['period'] * 1e9:g} ns"
    h = r["sim"].get(f"hyst_{corner}")
    if h:
        txt += f"; hysteresis {'ok' if h['ok'] else '**FAIL**'} VIL {h['vil']:.3f} VIH {h['vih']:.3f} width {h['width'] * 1000:.0f} mV"
    if not s["ok"]:
        txt += "; " + "; ".join(s["fails"][:2])
    return txt


def status(*slices):
    slices = slices or tuple(SLICES)
    rows, bad = [], 0
    for lib in slices:
        for cell in CELLS:
            p = ROOT / "build" / lib / cell / "result.json"
            if not p.exists():
                rows.append(f"| {lib} | {cell} | **no result** (the run stopped: see build/{lib}/{cell}/) |||||||")
                bad += 1
                continue
            r = json.loads(p.read_text())
            d = r["drc"]
            drc = f"{d['tapped']['magic']['count']}/{d['array']['magic']['count']}"
            kl = f"{d['tapped']['klayout']['count']}/{d['array']['klayout']['count']}"
            dc = r["sim"].get("dc")
            tt = _sim(r, "tt") if dc is None else ("ok " if dc["ok"] else "**FAIL** ") + dc["test"] + ("" if dc["ok"] else ": " + "; ".join(dc["fails"][:2]))
            ss = _sim(r, "ss") if dc is None else "(DC)"
            orig = "ok" if r["original"]["ok"] else "**equal to " + ",".join(r["original"]["equal"]) + "**"
            orig += f" ({r['original']['compared']} kit cells)"
            verdict = "PASS" if r["ok"] else "**FAIL**"
            bad += not r["ok"]
            rows.append(f"| {lib} | {cell} | {verdict} | {drc} | {kl} | {r['lvs']['verdict']} | {tt} | {ss} | {orig} | {r['seconds']} |")
    start = ROOT / "build" / ".start"
    wall = f"{time.time() - int(start.read_text()):.0f} s" if start.exists() else "n/a (report made outside a full run)"
    head = [
        "# Avens status",
        "",
        "Made by `make` (the main command) from `build/<slice>/<cell>/result.json`. DRC counts are",
        "tapped/array (SPEC 4.1 a and b). Simulation: extracted R+C, 25 C, VDD 0.5 V, 5 fF per output,",
        "Gray-order vectors; levels are worst high/low in V at the end of the vectors; delay is the worst",
        "50%-50% delay, its arc and the vector period. Tie cells: DC with 1 Gohm to the other rail + 5 fF.",
        "",
        f"Whole run wall time: {wall} on {os.cpu_count()} cores. Failing cells: {bad}.",
        "",
        "| slice | cell | verdict | Magic DRC | KLayout DRC | LVS | tt | ss | originality | s |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    (ROOT / "reports").mkdir(exist_ok=True)
    (ROOT / "reports" / "status.md").write_text("\n".join(head + rows) + "\n")
    print(f"reports/status.md: {len(rows)} rows, {bad} failing")
    return 1 if bad else 0
