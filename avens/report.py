"""reports/status.md from build/<slice>/<cell>/result.json: one row per cell and slice."""
import json
import os
import time

from . import ROOT
from .cells import CELLS
from .slices import SLICES


def _lv(levels):
    return ", ".join(f"{o} {_lvl(lv, '/')}" for o, lv in levels.items())


def _sim(r, corner):
    s = r["sim"].get(corner)
    if not s:
        return "n/a"
    txt = ("ok " if s["ok"] else "**FAIL** ") + _lv(s.get("levels", {}))
    if s.get("delay"):
        txt += f"; {s['delay'] * 1e9:.1f} ns {s['arc']} @ {s['period'] * 1e9:g} ns"
    rs = r["sim"].get(f"restored_{corner}")
    if rs:
        from .cells import function
        bufs = "/".join(sorted(set(function(r["cell"])["restore"].values())))
        txt += f"; through {bufs} {'ok' if rs['ok'] else '**FAIL**'} " + _lv(rs["levels"])
    h = r["sim"].get(f"hyst_{corner}")
    if h:
        txt += f"; hysteresis {'ok' if h['ok'] else '**FAIL**'} VIL {h['vil']:.3f} VIH {h['vih']:.3f} width {h['width'] * 1000:.0f} mV"
    c = r["sim"].get(f"clock_{corner}")
    if c:
        txt += f"; {c['what']} " + (f"{c['limit'] * 1e9:.0f} ns" if c["ok"] else "**FAIL** " + "; ".join(c["fails"]))
    if not s["ok"]:
        txt += "; " + "; ".join(s["fails"][:2])
    return txt


def pin_failures():
    """{library: {macro: [pin placements OpenROAD reaches at fewer than two points]}} of the last
    `python -m avens pinaccess` run of each library (SPEC 4.1; make and make test run the goal libraries
    too), or None if it has not run."""
    from .slices import ALL
    from .verify.openroad import load_access, short_pins
    saved = {lib: load_access(lib) for lib in ALL}
    return {lib: short_pins(r) for lib, r in saved.items() if r is not None} or None


def failures(r):
    """Every failing check of a cell's result.json, each in its own words, short: DRC counts, the LVS
    verdict, each failing simulation with its worst levels and first failing vector, originality."""
    out = []
    for which, v in r["drc"].items():
        if v["magic"]["count"] or v["klayout"]["count"]:
            out.append(f"DRC {which}: Magic {v['magic']['count']}, KLayout {v['klayout']['count']}")
    if not r["lvs"]["ok"]:
        out.append(f"LVS: {r['lvs']['verdict']}")
    for k, v in r["sim"].items():
        if not v["ok"]:
            lv = f" {_lv(v['levels'])}" if v.get("levels") else ""
            out.append(f"sim {k}:{lv} ({(v.get('fails') or ['?'])[0]})")
    if not r["original"]["ok"]:
        out.append("originality: equal to " + ", ".join(r["original"]["equal"]))
    return out


def status_row(lib, cell, short):
    """(row of reports/status.md, passes) of one cell in one slice; short: pin_failures()."""
    p = ROOT / "build" / lib / cell / "result.json"
    if not p.exists():
        return f"| {lib} | {cell} | **no result** (the run stopped: see build/{lib}/{cell}/) ||||||||", False
    r = json.loads(p.read_text())
    d = r["drc"]
    drc = f"{d['tapped']['magic']['count']}/{d['array']['magic']['count']}"
    kl = f"{d['tapped']['klayout']['count']}/{d['array']['klayout']['count']}"
    dc = r["sim"].get("dc")
    tt = _sim(r, "tt") if dc is None else ("ok " if dc["ok"] else "**FAIL** ") + dc["test"] + ("" if dc["ok"] else ": " + "; ".join(dc["fails"][:2]))
    ss = _sim(r, "ss") if dc is None else "(DC)"
    orig = "ok" if r["original"]["ok"] else "**equal to " + ",".join(r["original"]["equal"]) + "**"
    orig += f" ({r['original']['compared']} kit cells)"
    if short is None or lib not in short:
        pa, pa_ok = "not run", True
    else:
        miss = short[lib].get(f"{lib}__{cell}", [])
        pa, pa_ok = ("ok" if not miss else "**FAIL** " + "; ".join(miss)), not miss
    ok = r["ok"] and pa_ok
    verdict = "PASS" if ok else "**FAIL**"
    return f"| {lib} | {cell} | {verdict} | {drc} | {kl} | {r['lvs']['verdict']} | {pa} | {tt} | {ss} | {orig} | {r['seconds']} |", ok


def status(*slices):
    slices = slices or tuple(SLICES)
    rows, bad = [], 0
    short = pin_failures()
    for lib in slices:
        for cell in CELLS:
            row, ok = status_row(lib, cell, short)
            rows.append(row)
            bad += not ok
    start = ROOT / "build" / ".start"
    wall = f"{time.time() - int(start.read_text()):.0f} s" if start.exists() else "n/a (report made outside a full run)"
    head = [
        "# Avens status",
        "",
        "Made by `make` (the main command) from `build/<slice>/<cell>/result.json`. DRC counts are",
        "tapped/array (SPEC 4.1 a and b). Simulation: extracted R+C, 25 C, VDD 0.5 V, 5 fF per output,",
        "Vectors: every single-input transition from every state (an Euler tour of the input cube); levels are worst high/low in V at the end of the vectors; delay is the worst",
        "50%-50% delay, its arc and the vector period. Tie cells: DC with 1 Gohm to the other rail + 5 fF.",
        "",
        f"Whole run wall time: {wall} on {len(os.sched_getaffinity(0))} cores. Failing cells: {bad}.",
        "",
        "Pin access: OpenROAD's pin access on the committed LEF (`python -m avens pinaccess`, cell alone, N and FS):",
        "a pin it reaches at fewer than two points fails the cell (SPEC 4.1).",
        "",
        "| slice | cell | verdict | Magic DRC | KLayout DRC | LVS | pin access | tt | ss | originality | s |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    (ROOT / "reports").mkdir(exist_ok=True)
    (ROOT / "reports" / "status.md").write_text("\n".join(head + rows) + "\n")
    swing(slices)
    print(f"reports/status.md: {len(rows)} rows, {bad} failing")
    return 1 if bad else 0


def _lvl(lv, sep=" / "):
    hi = "-" if lv.get("high") is None else f"{lv['high']:.3f}"
    lo = "-" if lv.get("low") is None else f"{lv['low']:.3f}"
    return f"{hi}{sep}{lo}"


# the mechanism of each reduced-swing cell's failure, in a sentence; {OUT.high} / {OUT.low} are its measured
# worst levels (avens_s8) at the corner of the row
MECHANISM = {
    "xor_3t": "at A=B=0 both pfets pass a 0 and stall near their threshold; nine A-passing fingers bring X to "
              "{X.low} V within the vector",
    "gdi_f1": "with G low the nfet to VGND is off and the pfet alone passes P's 0, which stalls near its threshold "
              "(Y {Y.low} V)",
    "gdi_f2": "with G high the pfet to VPWR is off and the nfet alone passes N's 1, on subthreshold current that falls "
              "as Y rises (Y {Y.high} V at the end of the vector)",
    "fa_ptl8": "COUT's 1 is passed by nfets (up to {COUT.high} V) and its 0 by pfets whose gate x1 is itself a weak "
               "low (down to {COUT.low} V); SUM's 0 is passed by pfets ({SUM.low} V)",
    "fa_ptl10": "first-release sizes: the XORs' weak levels (SUM {SUM.high} / {SUM.low} V) gate a carry mux that "
                "passes CIN or the GDI AND's weak ab through single devices (COUT {COUT.high} / {COUT.low} V)",
    "fa_gdi12": "first-release sizes: a GDI OR of two GDI ANDs, each stage passing the previous stage's weak level "
                "through one device (COUT {COUT.high} / {COUT.low} V)",
    "fa_serf": "XNORs of nfet pass devices and a series pfet pair: xn's weak levels feed the second XNOR and the "
               "carry mux (SUM {SUM.high} / {SUM.low} V, COUT {COUT.high} / {COUT.low} V)",
    "fa_ptl6": "x is passed by one device and, being weak, half-opens both devices of the SUM and COUT muxes: SUM "
               "{SUM.high} / {SUM.low} V, COUT {COUT.high} / {COUT.low} V",
}


def mechanism(cell, levels):
    """MECHANISM[cell] with the measured levels; notes an inverted window (high below low: not restorable)."""
    vals = {f"{o}.{k}": f"{lv[k]:.3f}" for o, lv in levels.items() for k in ("high", "low") if lv[k] is not None}
    text = MECHANISM.get(cell, "")
    for k, v in vals.items():
        text = text.replace("{" + k + "}", v)
    inv = [o for o, lv in levels.items() if lv["high"] is not None and lv["low"] is not None and lv["high"] <= lv["low"]]
    if inv:
        text += f"; {', '.join(inv)}: highest low above lowest high, no threshold can restore it"
    return text


def _vdd(data, cell, corner, which):
    mv = data.get(cell, {}).get(corner, {}).get(which, "-")
    return "-" if mv == "-" else ("none <= 1.80 V" if mv is None else f"{mv / 1000:.2f} V")


def swing(slices):
    """reports/swing.md: levels of the reduced-swing cells raw and through their Schmitt buffers, the
    buffers' thresholds, the mechanism of each failure, the VDD at which it would pass; GDI body tie."""
    from .cells import function
    from .tech.rules import rule
    vdd_file = ROOT / "reports" / "vdd.json"
    vdd = json.loads(vdd_file.read_text())["lowest_mV"] if vdd_file.exists() else {}
    from .gates import FULL_SWING, REDUCED_SWING, level_bounds
    out = ["# Reduced-swing cells", "",
           "Made by `make` from the extracted (R+C) simulations, VDD 0.5 V, 25 C, 5 fF per output, every single-input",
           "transition from every state. Levels are the worst high / worst low at the end of the vectors (V); the",
           "bound is %.2f / %.2f V" % level_bounds(REDUCED_SWING) + f" ({REDUCED_SWING:.0%} of each rail). "
           "Restored: each output through the extracted Schmitt buffer",
           "matched to its weak level (schmitt_buf_lh for a weak high, schmitt_buf_hl for a weak low; thresholds",
           "below), bound %.3f / %.3f V. " % level_bounds(FULL_SWING) + "`fa_ptl8r` is `fa_ptl8` with those two "
           "buffers inside (a full-swing",
           "cell in reports/status.md).", "",
           "| slice | cell | corner | period | raw levels per output | raw | restored (buffers) | restored |",
           "|---|---|---|---|---|---|---|---|"]
    gdi, mech = [], []
    for lib in slices:
        for cell in CELLS:
            fn = function(cell)
            p = ROOT / "build" / lib / cell / "result.json"
            if fn.get("swing") != "reduced" or not p.exists():
                continue
            r = json.loads(p.read_text())
            bufs = ", ".join(f"{o}: {b.replace('schmitt_buf_', '')}" for o, b in fn["restore"].items())
            for corner in ("tt", "ss"):
                s, rs = r["sim"].get(corner), r["sim"].get(f"restored_{corner}")
                if not s:
                    continue
                raw = ", ".join(f"{o} {_lvl(lv)}" for o, lv in s["levels"].items())
                res = ", ".join(f"{o} {_lvl(lv)}" for o, lv in rs["levels"].items()) if rs else "-"
                out.append(f"| {lib} | {cell} | {corner} | {s['period'] * 1e6:g} us | {raw} | "
                           f"{'ok' if s['ok'] else '**FAIL**'} | {res} ({bufs}) | {'ok' if rs and rs['ok'] else '**FAIL**'} |")
                if lib == "avens_s8":
                    mech.append(f"| {cell} | {corner} | {'ok' if s['ok'] else 'FAIL'} / {'ok' if rs and rs['ok'] else 'FAIL'} | "
                                f"{mechanism(cell, s['levels'])} | {_vdd(vdd, cell, corner, 'raw')} | "
                                f"{_vdd(vdd, cell, corner, 'restored')} |")
                b = r["sim"].get(f"bodyP_{corner}")
                if b:
                    gdi.append(f"| {lib} | {cell} | {corner} | {_lvl(s['levels']['Y'])} | {_lvl(b['levels']['Y'])} | "
                               f"{s['delay'] * 1e9:.0f} / {b['delay'] * 1e9:.0f} ns |")
    out += ["", "## Schmitt buffers: thresholds", "",
            "Quasi-static ramp up and down on the extracted buffer, 5 fF on its output: VIH on the way up, VIL on",
            "the way down, width VIH - VIL (at least 5% of VDD).", "",
            "| slice | buffer | corner | VIL V | VIH V | width mV | for |", "|---|---|---|---|---|---|---|"]
    for lib in slices:
        for cell in CELLS:
            p = ROOT / "build" / lib / cell / "result.json"
            if not cell.startswith("schmitt_buf") or not p.exists():
                continue
            r = json.loads(p.read_text())
            use = ", ".join(sorted({c for c in CELLS if cell in function(c).get("restore", {}).values()})) or "-"
            for corner in ("tt", "ss"):
                h = r["sim"].get(f"hyst_{corner}")
                if h:
                    out.append(f"| {lib} | {cell} | {corner} | {h['vil']:.3f} | {h['vih']:.3f} | {h['width'] * 1000:.0f} | {use} |")
    out += ["", "## Why, and the VDD at which it would pass (avens_s8)", "",
            "Mechanism from the measured levels at 0.5 V. VDD: the lowest supply on a 10 mV grid (0.50 to 1.80 V)",
            "at which the same check passes on the same extraction and period: raw levels within 20% of each",
            "rail, and restored through the same extracted buffers rail to rail (`make vdd`, reports/vdd.json;",
            "'-' where it was not searched).", "",
            "| cell | corner | raw / restored at 0.5 V | mechanism | VDD raw | VDD restored |", "|---|---|---|---|---|---|"]
    out += mech
    # n-well island of the P-input option: nwell.2a to the slice n-well on both sides, plus its own n-tap column
    isl = 2 * rule("nwell.2a") + 460
    out += ["", "## GDI pfet body: VPWR (built) or the P input (own n-well island)", "",
            "Swing: the extracted gdi_f1 simulated as built (body on VPWR) and with the pfet body moved to P in",
            "the same netlist. Area: an island needs nwell.2a (1.27 um) to the slice's n-well on each side and an",
            f"n-tap column tied to P, so a GDI cell grows by at least {isl / 1000:.2f} um, in columns of 0.46 um,",
            "and no longer abuts like the other cells. That cost is computed from the rules, not drawn.", "",
            "| slice | cell | corner | levels, body VPWR | levels, body P | worst delay VPWR / P |", "|---|---|---|---|---|---|"]
    out += gdi
    out += ["", "gdi_f2 ties P high, so its two choices are the same circuit. In fa_gdi12 the GDI pfets take P",
            "from VGND (the two ANDs) or from an internal node (the OR). An n-well island on VGND would",
            "forward-bias the pfet's p+ drain, and one on an internal node would load that node with the well",
            "junction, so the island is not a valid choice there.", "",
            "Kept: body on VPWR. At these periods the island changes the levels by a few mV at most, while",
            "it at least doubles a 2.3 um GDI cell and breaks abutment."]
    (ROOT / "reports" / "swing.md").write_text("\n".join(out) + "\n")


def _verdict(sims, corner):
    """One cell's extracted simulation at a corner, short: verdict, worst delay, levels, why."""
    s = sims.get(corner)
    if not s:
        dc = sims.get("dc")
        return ("ok" if dc["ok"] else "**FAIL**") + " (no corner dependence: " + dc["test"] + ")" if dc else "n/a"
    txt = "ok" if s["ok"] else "**FAIL**"
    if s.get("delay"):
        txt += f" {s['delay'] * 1e9:.4g} ns"
    txt += " " + _lv(s.get("levels", {}))
    rs = sims.get(f"restored_{corner}")
    if rs:
        txt += f"; restored {'ok' if rs['ok'] else '**FAIL**'} {_lv(rs['levels'])}"
    h = sims.get(f"hyst_{corner}")
    if h:
        txt += f"; hysteresis {'ok' if h['ok'] else '**FAIL**'} {h['width'] * 1000:.0f} mV"
    bad = [f for k, v in sims.items() if k in (corner, f"restored_{corner}", f"hyst_{corner}") for f in v.get("fails", [])[:1]]
    if bad:
        txt += "; " + "; ".join(bad)
    return txt


def liberty_per_corner(slices=None):
    """The "Liberty per corner" section of reports/corners.md (lines): what each committed Liberty file of the
    slices holds at every corner, read from the files (not from this build's tables), so a test can hold the
    committed report to the committed files."""
    from liberty.parser import parse_liberty
    from .corners import EXTRA, PROOF
    from .export.liberty import dont_use, lib_path
    rows = ["## Liberty per corner", "",
            "A cell failing its proof, or its simulation at a corner, is in that corner's Liberty with `dont_use` and why.", "",
            "| slice | corner | file | cells with timing | dont_use |", "|---|---|---|---|---|"]
    for lib in slices or tuple(SLICES):
        for c in PROOF + EXTRA:
            path = lib_path(lib, c)
            if not path.exists():
                rows.append(f"| {lib} | {c} | `{path.name}` (none) | - | - |")
                continue
            bad = [name.split("__", 1)[1] for name in dont_use(path)]
            timed = sum(any(p.get_groups("timing") for p in g.get_groups("pin"))
                        for g in parse_liberty(path.read_text()).get_groups("cell"))
            rows.append(f"| {lib} | {c} | `{path.name}` | {timed} | {', '.join(bad) or '-'} |")
    return rows


def with_liberty_per_corner(text):
    """reports/corners.md's text with its "Liberty per corner" section as the committed files hold now (the
    simulation tables before it and the Vmin table after it as they were)."""
    lines = text.splitlines()
    start = lines.index("## Liberty per corner")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("## ")), len(lines))
    tail = [""] + lines[end:] if end < len(lines) else []
    return "\n".join(lines[:start] + liberty_per_corner() + tail) + "\n"


def refresh_liberty_per_corner():
    """Rewrite only the "Liberty per corner" section of reports/corners.md (views calls it after it rewrites
    a Liberty file; make corners writes the whole report)."""
    path = ROOT / "reports" / "corners.md"
    path.write_text(with_liberty_per_corner(path.read_text()))
    return path


def corners(*slices):
    """reports/corners.md: every cell x slice x corner verdict of the extracted simulation (tt and ss from
    result.json, the proof; ff 25 C, tt -40 C and tt 100 C from corners.json), what each corner's Liberty
    holds, and the Vmin table if `make vmin` has run."""
    from .cells import function
    from .corners import CORNERS, EXTRA, PROOF
    slices = slices or tuple(SLICES)
    shown = PROOF + EXTRA
    names = [f"{c} ({CORNERS[c][0]} {CORNERS[c][1]} C)" for c in shown]
    rows = ["# Corners", "",
            "Made by `make corners` (`python -m avens corners-report`). Extracted R+C simulation, VDD 0.5 V, 5 fF per",
            "output, every single-input transition from every state; the bounds are SPEC 4.3's at every corner (full",
            "swing within 5% of the rail; reduced swing within 20%, and through the extracted Schmitt buffer matched to",
            "each output's weak level, `schmitt_buf_hl` or `schmitt_buf_lh` (the cell's `restore`), within 5%).",
            "tt and ss at 25 C are the proof (`reports/status.md`); the others are reported here and decide only",
            "whether a cell has timing in that corner's Liberty. Vector periods: ff and tt 100 C use tt's, tt -40 C",
            "ten times ss's (`avens/corners.py`). Each entry: verdict, worst 50%-50% delay, worst high/low level per",
            "output in V, then the first failing vector.", "",
            "| slice | cell | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(shown)]
    count = {c: [0, 0] for c in shown}
    for lib in slices:
        for cell in CELLS:
            d = ROOT / "build" / lib / cell
            r = json.loads((d / "result.json").read_text()) if (d / "result.json").exists() else None
            x = json.loads((d / "corners.json").read_text()) if (d / "corners.json").exists() else {}
            cols = []
            for c in shown:
                sims = (r or {}).get("sim", {}) if c in PROOF else x.get(c, {}).get("sim")
                if sims is None:
                    cols.append("not run")
                    continue
                if not sims and function(cell)["check"] in ("tap", "fill"):
                    sims = (r or {}).get("sim", {})
                v = _verdict(sims, c)
                cols.append(v)
                count[c][0] += 1
                count[c][1] += v.startswith("**FAIL")
            rows.append(f"| {lib} | {cell} | " + " | ".join(cols) + " |")
    rows += ["", "Failing cell-slices per corner: " + ", ".join(f"{c} {n[1]} of {n[0]}" for c, n in count.items()) + ".", "",
             *liberty_per_corner(slices)]
    from .vmin import RESULT, table
    if RESULT.exists():                     # make vmin's measured rows (it owns reports/vmin.json)
        rows += ["", table(json.loads(RESULT.read_text())).rstrip()]
    out = ROOT / "reports" / "corners.md"
    out.write_text("\n".join(rows) + "\n")
    return out
