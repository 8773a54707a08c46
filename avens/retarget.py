"""reports/retarget.md: the three retarget goals side by side (issue 16).

Per cell and target height: columns, area, worst delay and energy per vector at 0.5 V tt (the extracted
vector simulation of build/<library>/<cell>/result.json, 5 fF per output) for stretch (avens_s10,
avens_s12), narrow (avens_s12n) and strong (avens_s10s, avens_s12s); the compactor's sizing decision
and the time it takes.  The goals' measures: at 4.08 um, narrow cells take at least 20% fewer columns than
stretched ones on average over the cells drawn with two or more fingers of one device, or strong cells
are at least 25% faster at the same width.
"""
import json
import re
import time

from . import AvensError, ROOT
from .cells import CELLS, FUNCTION
from .report import failures
from .gates import RETARGET_NARROW, RETARGET_STRONG
from .slices import COLUMN, get_slice

HEIGHTS = {"avens_s10": {"stretch": "avens_s10", "strong": "avens_s10s"},
           "avens_s12": {"stretch": "avens_s12", "narrow": "avens_s12n", "strong": "avens_s12s"}}
GOALS = ("stretch", "narrow", "strong")


def fingered(cell):
    """A device drawn as two or more parallel fingers in the source recipe: in a row, two neighbouring
    gates of one net between contacts of the same pair of nets (c:X g:G c:Y g:G c:X)."""
    from .compact import _source
    src = _source(cell)
    for kind in ("n", "p"):
        D, G = getattr(src, "D", {}).get(kind, []), getattr(src, "G", {}).get(kind, [])
        for b in range(1, len(D) - 1):
            g0, g1 = G[b], G[b + 1]
            if g0 and g1 and g0[1] == g1[1] and all(isinstance(D[k], tuple) and D[k][0] == "c" for k in (b - 1, b, b + 1)) \
                    and D[b - 1][1] == D[b + 1][1]:
                return True
    return False


WIDTHS = (420, 800, 1000, 1200, 1600, 2000)


def currents(corner="tt", widths=WIDTHS):
    """[(W nm, pfet_01v8 A, nfet_01v8_lvt A)] at |Vgs| = |Vds| = 0.5 V (tb/iw.spice, the kit's models)."""
    import re
    from string import Template
    from .verify import ngspice
    from .verify._run import pdk_root
    dev, echo = [], []
    for i, w in enumerate(widths):
        dev += [f"VP{i} p{i} 0 0", f"XP{i} p{i} 0 s s sky130_fd_pr__pfet_01v8 w={w / 1000:g} l=0.15",
                f"VN{i} n{i} 0 0.5", f"XN{i} n{i} s 0 0 sky130_fd_pr__nfet_01v8_lvt w={w / 1000:g} l=0.15"]
        echo.append(f"echo AVENS_IW {w} $&vp{i}#branch $&vn{i}#branch")
    deck = Template((ROOT / "tb/iw.spice").read_text()).substitute(pdk=pdk_root(), corner=corner,
                                                                  devices="\n".join(dev), echoes="\n".join(echo))
    _, out = ngspice.simulate(deck, ROOT / "build" / "retarget", f"iw_{corner}")
    rows = [(int(w), abs(p), abs(n)) for w, p, n in ngspice.read_echo(out, "AVENS_IW", ROOT / "build" / "retarget"
                                                                        / f"iw_{corner}.log")]
    if len(rows) != len(widths):
        raise AvensError(f"ngspice printed {len(rows)} of {len(widths)} width lines")
    return rows


def timed_layout(cell, lib):
    """(layout, seconds) of the retarget alone (the source-slice build is cached beforehand)."""
    from .compact import _source, layout
    _source(cell)
    t = time.perf_counter()
    c = layout(cell, lib)
    return c, time.perf_counter() - t


def cold_fold_times(lib="avens_s12n"):
    """{cell: seconds} of the narrow folds placed without the generator's cache (build/cache/rows): the
    pad search and routing run in full, as in a source build."""
    from . import rows
    from .cells import build_folded
    from .compact import decide
    get, put = rows._cache_get, rows._cache_put
    rows._cache_get, rows._cache_put = (lambda key: None), (lambda key, n: None)
    try:
        out = {}
        for cell in CELLS:
            d = decide(cell, lib)
            if d["fold"]:
                t = time.perf_counter()
                build_folded(cell, lib, d["fold"])
                out[cell] = time.perf_counter() - t
        return out
    finally:
        rows._cache_get, rows._cache_put = get, put


def _result(cell, lib):
    p = ROOT / "build" / lib / cell / "result.json"
    return json.loads(p.read_text()) if p.exists() else None


def collect():
    """{height: {cell: {goal: {"cols", "area", "delay", "energy", "ok", "seconds"}}}}."""
    out = {}
    for base, goals in HEIGHTS.items():
        out[base] = {}
        for cell in CELLS:
            if FUNCTION[cell]["check"] != "logic":
                continue
            row = {}
            for goal, lib in goals.items():
                c, sec = timed_layout(cell, lib)
                h = get_slice(lib).height
                r = _result(cell, lib)
                tt = (r or {}).get("sim", {}).get("tt", {})
                row[goal] = {"cols": c.ncols, "area": c.ncols * COLUMN * h / 1e6, "seconds": sec,
                             "delay": tt.get("delay"), "energy": tt.get("energy_per_vector"),
                             "ok": r["ok"] if r else None, "why": (failures(r) or [""])[0] if r else ""}
            out[base][cell] = row
    return out


def committed_figures(text, base="avens_s12"):
    """{"narrow": fraction fewer columns, "strong": fraction faster} at one height, read back from the
    Summary lines report() writes (the strong figure over the cells that pass in both libraries)."""
    out = {}
    m = re.search(rf"^- {base}: narrow takes ([\d.]+)% fewer columns", text, re.M)
    if m:
        out["narrow"] = float(m.group(1)) / 100
    m = re.search(rf"^- {base}: strong against stretch \(same columns\), over the \d+ cells that pass their proof in "
                  rf"both libraries: worst tt delay ([-\d.]+)% shorter", text, re.M)
    if m:
        out["strong"] = float(m.group(1)) / 100
    return out


def _fmt(v, scale, nd):
    return "n/a" if v is None else f"{v * scale:.{nd}f}"


def _change(new, old):
    return "" if new is None or old is None else f" ({(new / old - 1) * 100:+.0f}%)"


def strip_lines(stated, data):
    """The report's lines on the strong goal's pfet strips, from the compactor's decisions (sizes.decided()) and
    the measured rows (collect()): the factors of a strong library none of whose cells has two strips, and
    each cell kept to one strip where others have two, with its worst tt delay against the stretch."""
    out = []
    for base, goals in HEIGHTS.items():
        lib = goals.get("strong")
        cells = stated.get(lib, {})
        one = [c for c, d in cells.items() if "two stacked strips" not in d["layout"]]
        if not one:
            continue
        if len(one) == len(cells):
            f = sorted(float(re.search(r"x([\d.]+)", cells[c]["layout"]).group(1)) for c in one)
            out += [f"- No cell of `{lib}` has two pfet strips (`compact.stacked` finds no legal split in its rows):",
                    f"  each pfet is one wider strip, x{f[0]:.2f} to x{f[-1]:.2f}."]
            continue
        rows = data.get(base, {})

        def change(c):
            r = rows.get(c, {})
            new, old = r.get("strong", {}).get("delay"), r.get("stretch", {}).get("delay")
            return f"{c} {(new / old - 1) * 100:+.0f}%" if new and old else f"{c} (no delay)"
        out += [f"- {len(one)} of the {len(cells)} cells of `{lib}` with devices keep one pfet strip (`compact.stacked`",
                "  finds no legal split); their worst tt delay against the stretch: " + ", ".join(change(c) for c in one) + "."]
    return out


def change_span(ch):
    """'least% to greatest%' of relative changes ch."""
    return f"{min(ch) * 100:+.0f}% to {max(ch) * 100:+.0f}%"


def slowest(times):
    """The greatest of times (seconds, or (seconds, ...) tuples): the slowest retarget."""
    return max(times)


def report(*_):
    from . import sizes
    data = collect()
    stated = sizes.decided()
    head = ["# Retargeting that uses the height (issue 16)", "",
             "`python -m avens retarget` (after the cells are verified in every library below). Per cell: columns",
             "(0.46 um), area, worst 50%-50% delay and energy per vector of the extracted vector simulation at",
             "0.5 V tt, 5 fF per output (`build/<library>/<cell>/result.json`); in brackets the change against the",
             "stretch at the same height. FAIL marks a cell that fails its proof in that library",
             "(`reports/status.md` style reasons in its result.json).", "",
             "Libraries: `avens_s10`, `avens_s12` stretch (every device as drawn); `avens_s12n` narrow (the",
             "recipe's fold: fewer, wider fingers at the same total width, re-placed by the generator);",
             "`avens_s10s`, `avens_s12s` strong (same columns, every device widened by one factor, pfets as",
             "two stacked strips where the cell allows). There is no `avens_s10n`: at 3.40 um no recipe's",
             "fold fits the rows at the same total widths.", ""]
    lines, summary = [], []
    for base, rows in data.items():
        goals = HEIGHTS[base]
        present = [g for g in GOALS if g in goals]
        slash = " / ".join(present)
        lines += [f"## {get_slice(base).height / 1000:.2f} um ({', '.join(goals.values())})", "",
                  f"| cell | columns ({slash}) | area um2 | delay ns | energy fJ | sizing ({' / '.join(present[1:])}) | proof |",
                  "|---|---|---|---|---|---|---|"]
        for cell, row in rows.items():
            st = row["stretch"]

            def cells(key, scale, nd):
                return " / ".join([_fmt(st[key], scale, nd)] + [_fmt(row[g][key], scale, nd) + _change(row[g][key], st[key])
                                                               for g in present[1:]])
            how = " / ".join(stated.get(goals[g], {}).get(cell, {}).get("layout", "as drawn") for g in present[1:])
            proof = "; ".join(f"{g} " + ("pass" if row[g]["ok"] else f"**FAIL** ({row[g]['why']})" if row[g]["ok"] is False
                                         else "not run") for g in present)
            lines.append(f"| {cell} | {cells('cols', 1, 0)} | {cells('area', 1, 2)} | {cells('delay', 1e9, 1)} "
                         f"| {cells('energy', 1e15, 2)} | {how} | {proof} |")
        lines.append("")
        fing = [c for c in rows if fingered(c)]
        if "narrow" in goals:
            cut = [1 - rows[c]["narrow"]["cols"] / rows[c]["stretch"]["cols"] for c in fing]
            summary.append(f"- {base}: narrow takes {sum(cut) / len(cut) * 100:.1f}% fewer columns than stretch on average "
                           f"over the {len(fing)} cells with a device of two or more fingers ({', '.join(fing)}); goal "
                           f"{RETARGET_NARROW:.0%}: {'met' if sum(cut) / len(cut) >= RETARGET_NARROW else 'missed'}.")
        if "narrow" in goals:
            folded = [c for c in rows if rows[c]["narrow"]["cols"] < rows[c]["stretch"]["cols"]
                      and rows[c]["narrow"]["delay"] and rows[c]["stretch"]["delay"]]
            if folded:
                ch = [rows[c]["narrow"]["delay"] / rows[c]["stretch"]["delay"] - 1 for c in folded]
                summary.append(f"- {base}: the {len(folded)} narrower cells change their worst tt delay by "
                               f"{change_span(ch)} (mean {sum(ch) / len(ch) * 100:+.0f}%).")
        sp = [(c, rows[c]["strong"]["delay"] / rows[c]["stretch"]["delay"]) for c in rows
              if rows[c]["strong"]["delay"] and rows[c]["stretch"]["delay"]]
        good = [(c, r) for c, r in sp if rows[c]["strong"]["ok"] and rows[c]["stretch"]["ok"]]
        for what, group in (("cells that pass their proof in both libraries", good), ("cells with a delay", sp)):
            if not group:
                continue
            rs = sorted(r for _, r in group)
            fast = [c for c, r in group if r <= 1 - RETARGET_STRONG]
            slow = sorted(group, key=lambda x: -x[1])[:3]
            summary.append(f"- {base}: strong against stretch (same columns), over the {len(group)} {what}: "
                           f"worst tt delay {(1 - sum(rs) / len(rs)) * 100:.1f}% shorter on average (median "
                           f"{(1 - rs[len(rs) // 2]) * 100:.1f}%), {len(fast)} cells at least 25% faster; least gain: "
                           + ", ".join(f"{c} {(r - 1) * 100:+.0f}%" for c, r in slow) + ".")
        secs = [(g["seconds"], c, goal) for c, row in rows.items() for goal, g in row.items() if goal != "stretch"]
        if secs:
            s, c, goal = slowest(secs)
            summary.append(f"- {base}: retargeting time per cell (the compactor's decision and layout, source cached): "
                           f"at most {s:.2f} s ({c}, {goal}).")
            if "narrow" in goals:
                cold = cold_fold_times(goals["narrow"])
                slow = {c: t for c, t in cold.items() if t >= 1}
                summary.append(f"- {base}: the narrow folds are placed by generator v2, whose pad choice is cached in "
                               f"`build/cache/rows`; without the cache " + (", ".join(f"{c} takes {t:.1f} s" for c, t in slow.items())
                               + " (its pad search and routing, as in a source build); the other folds "
                               if slow else "every fold takes ") + f"under 1 s (at most {slowest(t for t in cold.values() if t < 1):.2f} s).")
    iw = currents()
    p1 = dict((w, p) for w, p, _ in iw)[1000]
    why = ["## Why the numbers look as they do", "",
           "On-current per device at |Vgs| = |Vds| = 0.5 V, tt, 25 C (`tb/iw.spice`, the kit's models):", "",
           "| W um | pfet_01v8 nA | nA/um | x W=1.0 | nfet_01v8_lvt nA | nA/um |", "|---|---|---|---|---|---|"]
    why += [f"| {w / 1000:g} | {p * 1e9:.1f} | {p * 1e9 / (w / 1000):.1f} | {p / p1:.2f} | {n * 1e9:.1f} | "
            f"{n * 1e9 / (w / 1000):.1f} |" for w, p, n in iw]
    why += ["", "- The pfet gives less current per um the wider it is, the lvt nfet more. So a folded pfet (narrow:",
            "  one 2.0 um finger for two of 1.0 um) keeps the width but not the current, and the narrow cells'",
            "  rising edges are slower; a single pfet strip twice as wide (strong) gains little. The strong",
            "  goal therefore splits each pfet into two stacked strips where the cell's routing allows it.",
            ] + strip_lines(stated, data) + [
            "- `tinv`'s worst arc is the release to high impedance (EN falling), where the bench's stated hold",
            "  resistor, not the cell, moves Z: a larger cell is a larger capacitance on it. Its enabled",
            "  arcs are faster, like every other strong cell's.",
            "- The reduced-swing cells (`xor_3t`, `gdi_f*`, `fa_ptl*`, `fa_gdi12`, `fa_serf`) fail SPEC 4.3 in the",
            "  stretch libraries too (`reports/swing.md`; the proof column says where); their delays are those",
            "  of their weak edges, which settle on leakage.", ""]
    out = head + ["## Summary", ""] + summary + [""] + why + lines
    path = ROOT / "reports" / "retarget.md"
    path.write_text("\n".join(out) + "\n")
    return path
