"""The long-channel retarget option (SPEC 8, issue 15; multiple-channel-length CMOS, references/mccmos-adders.txt):
lengthen the channel of the devices off a cell's critical path to cut its leakage.

How the devices are picked, from the arcs.  The unit is a gate slot of the recipe (one device per row, or the
two devices of a common n/p gate line, which the generator draws as one poly line of one length).  Each slot
alone is redrawn at the longest model-supported length the column grid allows (STEPS: 0.25 um, else 0.18 um;
the kit's models are binned at 0.15, 0.18, 0.25, 0.5 um), extracted with R and C, and its vectors simulated at
tt, 25 C (every single-input transition from every state, as the proof).  The cell's worst delay is the max
over all of its arcs, so a device on an arc with slack against the critical one leaves it unchanged, and a
device on the critical arc raises it.  A slot is off-critical when alone it raises the worst delay by at most
gates.LC_ALONE and keeps every vector's level verdict; then all off-critical slots are drawn long together, and while
that raises the worst delay by more than gates.LC_TOGETHER, the slot that cost most alone goes back to 0.15 um.

Width.  The cell is redrawn through the generator and the compactor at the same column count: a gate beside a
diffusion contact cannot be longer than licon.11 allows on the 0.46 um column grid (0.18 um beside a centred
contact, 0.15 um beside one moved in at an island end), so such slots are refused by the generator, and the
cell keeps its width; those slots are reported, not widened.

Checks: the chosen cell goes through the proof of every slice (`flow.verify(..., lengths=)`: DRC both decks,
LVS against the hand-drawn schematic with the same devices given the new L by `lengthen_schematic`, the
extracted simulation).  Report (reports/leakage.md): leakage (DC per input state: mean and worst) and worst
delay before and after, at tt and ss, 25 C and 100 C, and the devices changed."""
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import AvensError, ROOT
from .cells import CELLS, function
from .checks import leakage, logic_sim
from .gates import LC_ALONE, LC_TOGETHER, drc_ok, lc_alone_ok, lc_together_ok
from .slices import SLICES, SOURCE

STEPS = (250, 180)
CONDS = ("tt", "ss", "tt_100C", "ss_100C")
WORK = ROOT / "build" / "lc"


def recipe(cell):
    """(gate slots, (n row, p row)) of the cell's recipe (avens.rows.gate_slots)."""
    from .cells import build
    c = build(cell, SOURCE)
    return c.gate_slots, c.recipe_rows


def candidates(slots):
    """[((row, index), ...)] : the units the option picks, a common n/p gate line as one."""
    out = []
    for i, rows in sorted(slots.items()):
        if rows.get("n") and rows.get("n") == rows.get("p"):
            out.append((("n", i), ("p", i)))
        else:
            out += [((k, i),) for k in ("n", "p") if rows.get(k)]
    return out


def _extract(cell, lengths, work):
    """Draw the cell in the source slice with these lengths and extract it with R and C; None if refused."""
    from .flow import write_gds
    from .rows import long_channel
    from .verify import magic
    top = f"{SOURCE}__{cell}"
    try:
        with long_channel(cell, lengths):
            gds = write_gds(cell, SOURCE, Path(work) / f"{top}.gds")
    except AvensError as e:
        return None, str(e)
    return magic.extract(gds, top, Path(work) / "pex", parasitics=True), ""


def _tt(cell, pex, work):
    r = logic_sim(cell, SOURCE, function(cell), pex, work, "tt")
    return r["ok"], r["delay"], len(r["fails"])


def costliest(chosen):
    """The chosen slot whose long drawing alone costs the most delay (chosen: slot -> (.., .., cost)): the one
    dropped first when the chosen together cost too much."""
    return max(chosen, key=lambda k: chosen[k][2])


def leak_worst(lk):
    """The largest leakage over the states and the state it is in."""
    return {"leak_worst": max(lk), "worst_state": lk.index(max(lk))}


def select(cell):
    """Pick the off-critical slots of a cell (module docstring).  Returns the record kept in
    build/lc/<cell>.json: base delay, every candidate's trial, the chosen lengths and the combined delay."""
    work = WORK / cell
    slots, rows = recipe(cell)
    base = ROOT / "build" / SOURCE / cell / "pex" / f"{SOURCE}__{cell}_pex.spice"
    if not base.exists():
        raise AvensError(f"no extraction of {SOURCE}__{cell}: run the main job first")
    ok0, d0, nf0 = _tt(cell, base, work / "base")
    trials, chosen = [], {}
    for n, cand in enumerate(candidates(slots) if d0 > 0 else []):      # no timed arc: nothing to judge by
        name = "+".join(f"{k}{i}" for k, i in cand)
        net = slots[cand[0][1]][cand[0][0]]
        rec = {"slot": name, "net": net, "rows": [k for k, _ in cand], "tried": []}
        for length in STEPS:
            pex, why = _extract(cell, {s: length for s in cand}, work / f"{name}_{length}")
            if pex is None:
                rec["tried"].append({"l": length, "refused": why})
                continue
            ok, d, nf = _tt(cell, pex, work / f"{name}_{length}" / "sim")
            cost = d / d0 - 1 if d0 else 0.0
            rec["tried"].append({"l": length, "delay": d, "cost": cost, "ok": ok, "fails": nf})
            if lc_alone_ok(cost) and nf <= nf0 and (ok or not ok0):
                rec["chosen"], rec["cost"] = length, cost
                break
        trials.append(rec)
        if "chosen" in rec:
            chosen[name] = (cand, rec["chosen"], rec["cost"])
    while chosen:
        lengths = {s: l for cand, l, _ in chosen.values() for s in cand}
        pex, why = _extract(cell, lengths, work / "all")
        if pex is None:
            raise AvensError(f"{cell}: the chosen slots together are refused: {why}")
        ok, d, nf = _tt(cell, pex, work / "all" / "sim")
        if lc_together_ok(d / d0 - 1) and nf <= nf0 and (ok or not ok0):
            break
        worst = costliest(chosen)
        why = (f"together {100 * (d / d0 - 1):+.1f}% on the worst delay" if not lc_together_ok(d / d0 - 1) else
               f"together {nf} failing vectors against {nf0}")
        next(t for t in trials if t["slot"] == worst)["dropped"] = why
        del chosen[worst]
    lengths = [[k, i, l] for cand, l, _ in chosen.values() for k, i in cand]
    rec = {"cell": cell, "base_delay": d0, "base_ok": ok0, "base_fails": nf0, "trials": trials, "lengths": lengths,
           "devices": [[k, slots[i][k], i, l] for k, i, l in lengths]}
    (WORK / f"{cell}.json").write_text(json.dumps(rec, indent=1))
    return rec


def lengths_of(rec):
    return {(k, i): l for k, i, l in rec["lengths"]}


def lengthen_schematic(sch, cell, lengths):
    """A copy of the hand-drawn schematic's netlist with the devices of the lengthened gate slots given
    their new L.  A slot is found among the schematic's devices by its kind, its gate net and the nets of
    its contacted neighbours in the recipe row (an uncontacted neighbour is a series node, named freely);
    netgen then checks every L against the layout."""
    _, rows = recipe(cell)
    text = Path(sch).read_text()
    lines = text.splitlines()
    used = set()
    for (kind, i), length in sorted(lengths.items()):
        tokens = rows[0 if kind == "n" else 1]
        gate = tokens[i][1]
        named = [t[1] for t in (tokens[i - 1], tokens[i + 1]) if isinstance(t, tuple) and t[0] == "c"]
        contacts = {t[1] for t in tokens if isinstance(t, tuple) and t[0] == "c"}
        model = "nfet_01v8_lvt" if kind == "n" else "pfet_01v8"
        best = None
        for n, line in enumerate(lines):
            f = line.split()
            if n in used or not f or not f[0].upper().startswith("X") or f"sky130_fd_pr__{model}" not in line:
                continue
            rest = [f[1], f[3]]
            for x in named:
                if x in rest:
                    rest.remove(x)
            # the terminals left face uncontacted diffusion: series nodes, never a contacted net of the row
            if f[2] != gate or len(rest) != 2 - len(named) or set(rest) & contacts:
                continue
            best = n
            break
        if best is None:
            raise AvensError(f"{cell}: no schematic {model} with gate {gate} between {sorted(named)} for slot {kind}{i}")
        used.add(best)
        lines[best] = re.sub(r"\bL=[\d.]+", f"L={length / 1000:g}", lines[best])
    out = Path(sch).with_name(Path(sch).stem + "_lc.spice")
    out.write_text("\n".join(lines) + "\n")
    return out


def measure(cell, lib, pex, work):
    """{condition: {delay, ok, leak_mean, leak_worst, worst_state}} at CONDS."""
    fn = function(cell)
    out = {}
    for c in CONDS:
        r = logic_sim(cell, lib, fn, pex, Path(work) / c, c)
        lk = leakage(cell, fn, pex, f"{lib}__{cell}", Path(work) / c, c)
        out[c] = {"delay": r["delay"], "arc": r["arc"], "ok": r["ok"], "leak_mean": sum(lk) / len(lk),
                  **leak_worst(lk)}
    return out


def apply(cell, lib, rec):
    """The chosen cell in one slice: its proof (flow.verify with the lengths) and before/after figures."""
    from .flow import cell_dir, verify
    d = cell_dir(cell, lib)
    before = measure(cell, lib, d / "pex" / f"{lib}__{cell}_pex.spice", WORK / cell / lib / "before")
    if not rec["lengths"]:
        return {"lib": lib, "before": before, "after": None, "proof": None}
    res = verify(cell, lib, lengths=lengths_of(rec))
    after = measure(cell, lib, d / "lc" / "pex" / f"{lib}__{cell}_pex.spice", WORK / cell / lib / "after")
    drc = all(drc_ok(v["magic"]["count"]) and drc_ok(v["klayout"]["count"]) for v in res["drc"].values())
    return {"lib": lib, "before": before, "after": after,
            "proof": {"ok": res["ok"], "drc": drc, "lvs": res["lvs"]["verdict"], "lvs_ok": res["lvs"]["ok"],
                      "sim": all(v["ok"] for v in res["sim"].values())}}


def run_cell(cell, slices=SLICES):
    rec = select(cell)
    rec["slices"] = [apply(cell, lib, rec) for lib in slices]
    (WORK / f"{cell}.json").write_text(json.dumps(rec, indent=1))
    return rec


def run(cells=None, slices=None, jobs=None):
    WORK.mkdir(parents=True, exist_ok=True)
    slices = slices or tuple(SLICES)
    cells = cells or [c for c in CELLS if function(c)["check"] == "logic"]
    with ThreadPoolExecutor(jobs or min(2, os.cpu_count())) as ex:
        recs = list(ex.map(lambda c: run_cell(c, slices), cells))
    report(recs)
    return recs


def report_from_build():
    recs = [json.loads((WORK / f"{c}.json").read_text()) for c in CELLS if (WORK / f"{c}.json").exists()]
    return report([r for r in recs if "slices" in r])


def by_length(corner="tt", lengths=(0.15, 0.18, 0.25, 0.5), vdd=0.5):
    """[(L um, nfet on, nfet off, pfet on, pfet off)] in A: one nfet_01v8_lvt (W 0.42) and one pfet_01v8 (W 0.8)
    at |Vds| = VDD, |Vgs| = VDD (on) or 0 (off), per length: what a longer channel does at 0.5 V."""
    from .corners import model, temp
    from .verify import ngspice
    from .verify._run import pdk_root
    lines = [f"* on and off currents per channel length, {corner}, VDD {vdd}",
             f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {model(corner)}",
             f".option temp={temp(corner)} tnom=25", ".option gmin=1e-15", f"VG g 0 {vdd}", f"VD d 0 {vdd}"]
    for k, l in enumerate(lengths):
        lines += [f"VNon{k} d non{k} 0", f"XNon{k} non{k} g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l={l}",
                  f"VNoff{k} d noff{k} 0", f"XNoff{k} noff{k} 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l={l}",
                  f"VPon{k} pon{k} 0 0", f"XPon{k} pon{k} 0 d d sky130_fd_pr__pfet_01v8 w=0.8 l={l}",
                  f"VPoff{k} poff{k} 0 0", f"XPoff{k} poff{k} d d d sky130_fd_pr__pfet_01v8 w=0.8 l={l}"]
    lines += [".control", "op"] + [f"echo AVENS_L {l} $&i(VNon{k}) $&i(VNoff{k}) $&i(VPon{k}) $&i(VPoff{k})"
                                   for k, l in enumerate(lengths)] + [".endc", ".end", ""]
    _, out = ngspice.simulate("\n".join(lines), WORK / "by_length", f"ion_{corner}")
    rows = [tuple(abs(x) for x in r) for r in ngspice.read_echo(out, "AVENS_L", WORK / "by_length" / f"ion_{corner}.log")]
    if len(rows) != len(lengths) or any(len(r) != 5 for r in rows):
        raise AvensError(f"ngspice printed {len(rows)} of {len(lengths)} length rows")
    return rows


def _pw(x):
    return f"{x * 1e12:.3g}"


def report(recs):
    rows = ["# Long-channel option", "",
            "Made by `make longchannel` (`avens/longchannel.py`, whose docstring says how devices are picked). Leakage:",
            "DC operating point per input state, power from VDD and the input drivers, mean and worst state, in pW. Delay:",
            "the worst 50%-50% delay over every single-input transition from every state (extracted R+C, 5 fF), in ns.",
            f"Off-critical: alone at most {LC_ALONE:.0%} on the worst tt delay, together at most {LC_TOGETHER:.0%}. Before = the",
            "library cell; after = the long-channel cell, proven like a library cell (DRC both decks, LVS with the",
            "new L, extracted simulation at tt and ss).", "",
            "| cell | slice | devices changed (row gate-net L um) | proof | " +
            " | ".join(f"{c} leak mean before/after | {c} worst state before/after | {c} delay before/after" for c in CONDS) + " |",
            "|---|---|---|---|" + "---|---|---|" * len(CONDS)]
    for rec in recs:
        dev = ", ".join(f"{k} {net} {l / 1000:g}" for k, net, _, l in rec["devices"]) or "none"
        for s in rec["slices"]:
            b, a = s["before"], s["after"] or s["before"]
            p = s["proof"]
            proof = "-" if p is None else (("PASS" if p["ok"] else "**FAIL**") +
                                           f" (DRC {'ok' if p['drc'] else 'FAIL'}, LVS {p['lvs']}, sim {'ok' if p['sim'] else 'FAIL'})")
            cols = []
            for c in CONDS:
                cols += [f"{_pw(b[c]['leak_mean'])} / {_pw(a[c]['leak_mean'])}",
                         f"{_pw(b[c]['leak_worst'])} / {_pw(a[c]['leak_worst'])}",
                         f"{b[c]['delay'] * 1e9:.4g} / {a[c]['delay'] * 1e9:.4g}"]
            rows.append(f"| {rec['cell']} | {s['lib']} | {dev} | {proof} | " + " | ".join(cols) + " |")
    rows += ["", "## What a longer channel does at 0.5 V (tt, 25 C, one device, |Vds| = 0.5 V)", "",
             "| L um | nfet_01v8_lvt on nA | off pA | pfet_01v8 on nA | off pA |", "|---|---|---|---|---|"]
    rows += [f"| {l:g} | {a * 1e9:.3g} | {b * 1e12:.3g} | {c * 1e9:.3g} | {d * 1e12:.3g} |" for l, a, b, c, d in by_length()]
    rows += ["", "The lvt nfet has a reverse short-channel effect: it gets faster with L, and at 0.18 um leaks half as much.",
             "The pfet loses a factor 4 of on-current at 0.18 um (its leakage a factor 16), and the pfets' off-current",
             "is most of a cell's leakage. A common n/p gate line is one poly line of one length in the generator, so",
             "lengthening it slows the pull-up with it.", "",
             "## Slots tried (avens_s8, tt 25 C)", "",
             "Per cell: each gate slot (row and token index; n+p is a common gate line), the lengths tried and what",
             "the worst delay did, or why the generator refused the length (no room beside a contact).", ""]
    for rec in recs:
        rows.append(f"- **{rec['cell']}** (worst delay {rec['base_delay'] * 1e9:.4g} ns): " + "; ".join(
            f"{t['slot']} {t['net']}: " + ", ".join(
                f"{x['l'] / 1000:g} refused" if "refused" in x else
                f"{x['l'] / 1000:g} {100 * x['cost']:+.1f}%" + (f" ({x['fails']} failing vectors against {rec.get('base_fails', '?')})"
                                                                  if x["fails"] > rec.get("base_fails", 0) else "") for x in t["tried"])
            + (f" -> {t['chosen'] / 1000:g}" if "chosen" in t and "dropped" not in t else "")
            + (f" (dropped: {t['dropped']})" if "dropped" in t else "") for t in rec["trials"]))
    out = ROOT / "reports" / "leakage.md"
    out.write_text("\n".join(rows) + "\n")
    return out
