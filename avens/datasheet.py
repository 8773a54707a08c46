"""A datasheet per cell (`make datasheets`): datasheets/<cell>.md, from the build (result.json, the
characterization, the LEF) and the committed Liberty.  Pictures (layout by KLayout, waveforms of the
extracted vector simulation by matplotlib) are rebuilt into build/datasheets/ and not committed."""
import json

from . import AvensError, ROOT
from .cells import CELLS, function
from .corners import PROOF
from .export.lef import parse_macros
from .slices import SLICES
from .verify._run import pdk_root

OUT = ROOT / "datasheets"
PICS = ROOT / "build" / "datasheets"


def _char(lib, cell, corner):
    p = ROOT / "build" / lib / cell / "char" / f"{corner}.json"
    return json.loads(p.read_text()) if p.exists() else None


def _result(lib, cell):
    p = ROOT / "build" / lib / cell / "result.json"
    return json.loads(p.read_text()) if p.exists() else None


def layout_png(cell, lib="avens_s8"):
    import klayout.lay as lay
    gds = ROOT / "build" / lib / cell / f"{lib}__{cell}.gds"
    if not gds.exists():
        return None
    PICS.mkdir(parents=True, exist_ok=True)
    out = PICS / f"{cell}_layout.png"
    v = lay.LayoutView()
    v.load_layout(str(gds))
    lyp = pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.exists():
        v.load_layer_props(str(lyp))
    v.max_hier()
    v.zoom_fit()
    v.save_image(str(out), 600, 300)
    return out


def wave_png(cell, lib="avens_s8", corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from .verify.ngspice import read_wave
    p = ROOT / "build" / lib / cell / "sim" / corner / f"wave_{corner}.txt"
    if not p.exists():
        return None
    w = read_wave(p)
    names = [n for n in w if n.startswith("v(")]
    fig, axes = plt.subplots(len(names), 1, figsize=(7, 0.8 * len(names) + 0.6), sharex=True)
    axes = axes if len(names) > 1 else [axes]
    t = [x * 1e6 for x in w["time"]]
    for ax, n in zip(axes, names):
        ax.plot(t, w[n], lw=0.8)
        ax.set_ylabel(n[2:-1].replace("in_", "").replace("out_", "").upper(), rotation=0, ha="right")
        ax.set_ylim(-0.05, 0.55)
    axes[-1].set_xlabel("time (us)")
    fig.suptitle(f"{lib}__{cell}, extracted R+C, {corner}, 0.5 V", fontsize=9)
    PICS.mkdir(parents=True, exist_ok=True)
    out = PICS / f"{cell}_wave_{corner}.png"
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return out


def _mid(tab, data):
    return tab[len(data["slews"]) // 2][len(data["loads"]) // 2]


def worst_figures(drive, d):
    """(delay, transition, internal energy, mean leakage, largest leakage) of a characterization d: each
    timing figure the largest over the driving arcs of the rise and fall tables' middle values."""
    def worst(rise, fall):
        return max(max(_mid(a[rise], d), _mid(a[fall], d)) for a in drive)
    lk = [w for _, w in d["leakage"]]
    return (worst("cell_rise", "cell_fall"), worst("rise_transition", "fall_transition"),
            worst("rise_power", "fall_power"), sum(lk) / len(lk), max(lk))


def span_ns(xs):
    """'least .. greatest' of xs (s) in ns."""
    return f"{min(xs) * 1e9:.1f} .. {max(xs) * 1e9:.1f}"


def sheet(cell, pictures=True):
    fn = function(cell)
    lines = [f"# {cell}", ""]
    doc = (__import__(f"avens.cells.{CELLS[cell][0]}", fromlist=["x"]).__doc__ or "").strip()
    if doc:
        lines += [doc, ""]
    d8 = _char("avens_s8", cell, "tt")
    if d8 and d8.get("truth"):
        ins, outs = fn["inputs"], fn["outputs"]
        lines += ["## Truth table (Verilog model)", "", "| " + " | ".join(ins + outs) + " |",
                  "|" + "---|" * (len(ins) + len(outs))]
        for v, o in d8["truth"]:
            lines.append("| " + " | ".join(str(v[i]) for i in ins) + " | " + " | ".join(str(o[x]) for x in outs) + " |")
        lines.append("")
    lines += ["## Pins", "", "| pin | direction | capacitance fF (avens_s8, tt) |", "|---|---|---|"]
    for p in fn["inputs"]:
        c = (d8 or {}).get("capacitance", {}).get(p)
        cap = f"{c.get('rise', c.get('fall')) * 1e15:.2f}" if c else "-"
        lines.append(f"| {p} | input | {cap} |")
    for p in fn["outputs"]:
        lines.append(f"| {p} | output | - |")
    lines += ["| VPWR, VGND, VPB, VNB | power | - |", ""]
    lines += ["## Per slice and corner", "",
              "Middle table point (input transition 80 ns tt / 480 ns ss, load 5 fF); worst over the arcs.", "",
              "| library | area um^2 | proof | corner | delay ns | transition ns | internal energy fJ | leakage pW mean / worst |",
              "|---|---|---|---|---|---|---|---|"]
    for lib in SLICES:
        lef = ROOT / "lef" / f"{lib}.lef"
        m = parse_macros(lef.read_text()).get(f"{lib}__{cell}") if lef.exists() else None
        area = f"{m['size'][0] * m['size'][1] / 1e6:.2f}" if m else "-"
        r = _result(lib, cell)
        proof = "-" if r is None else ("PASS" if r["ok"] else "FAIL")
        for corner in PROOF:
            d = _char(lib, cell, corner)
            if not d or not d.get("arcs") or d.get("error"):
                why = (d or {}).get("error", "no timing (no logic)" if fn["check"] != "logic" else "not characterized")
                lines.append(f"| {lib} | {area} | {proof} | {corner} | {why} | | | |")
                continue
            # the arcs that drive an output (a three-state disable arc releases it: a delay, no edge)
            drive = [a for a in d["arcs"] if "rise_transition" in a]
            dl, tr, en, leak_mean, leak_max = worst_figures(drive, d)
            lines.append(f"| {lib} | {area} | {proof} | {corner} | {dl * 1e9:.1f} | {tr * 1e9:.1f} | {en * 1e15:.3f} | "
                         f"{leak_mean * 1e12:.2f} / {leak_max * 1e12:.2f} |")
    lines.append("")
    if fn.get("sequential"):
        lines += sequential_rows(cell, fn)
    if pictures:
        lp, wp = layout_png(cell), wave_png(cell) if fn["check"] == "logic" else None
        from .verify import xschem
        PICS.mkdir(parents=True, exist_ok=True)
        sp = xschem.svg(cell, PICS / f"{cell}_schematic.svg")
        lines += ["## Schematic (xschem, the LVS reference)", "", f"![schematic](../{sp.relative_to(ROOT)})", ""]
        if lp:
            lines += ["## Layout (avens_s8)", "", f"![layout](../{lp.relative_to(ROOT)})", ""]
        if wp:
            lines += ["## Extracted simulation (avens_s8, tt, every single-input transition)", "", f"![waveforms](../{wp.relative_to(ROOT)})", ""]
    lines += [f"Schematic: `schematics/{cell}.sch`; model: `models/{cell}.v`; views: `libs/<slice>/`.", ""]
    return "\n".join(lines)


def sequential_rows(cell, fn):
    """Clock limit, clock-to-Q, setup and hold per slice and corner (from the characterization)."""
    ff = fn["sequential"] == "ff"
    clk = fn["clock"]
    edge = "rising" if ff else "falling"
    rows = ["## Sequential timing", "",
            f"{'Flip-flop: Q takes D at the rising edge of ' + clk if ff else 'Latch: Q follows D while ' + clk + ' is high and holds it while low'}. "
            f"Limit: {'minimum clock period of a toggle flip-flop (D = !Q through an ideal inverter)' if ff else 'minimum ' + clk + ' high pulse that passes both data values'}, "
            f"bisected on the extracted cell with 5 fF on Q. Clock to Q at the middle table point; setup and hold of D to the {edge} "
            f"edge of {clk} over the constraint table (D and {clk} transitions) and both D edges, min..max "
            "(a negative value: D may change that long after / before the edge).", "",
            f"| library | corner | {'min period' if ff else 'min pulse'} ns | {clk}->Q ns (rise / fall) | setup ns (min..max) | hold ns (min..max) |",
            "|---|---|---|---|---|---|"]
    for lib in SLICES:
        for corner in PROOF:
            d = _char(lib, cell, corner)
            if not d or not d.get("arcs") or d.get("error"):
                rows.append(f"| {lib} | {corner} | {(d or {}).get('error', 'not characterized')} | | | |")
                continue
            lim = d.get("clock_limit") or {}
            arc = next(a for a in d["arcs"] if a["pin"] == clk)
            span = lambda what: [v for k in ("rise", "fall") for row in d["constraints"][what][k] for v in row]
            st, hd = span("setup"), span("hold")
            rows.append(f"| {lib} | {corner} | {lim['limit'] * 1e9:.0f} | " if lim.get("ok") else f"| {lib} | {corner} | FAIL | ")
            rows[-1] += (f"{_mid(arc['cell_rise'], d) * 1e9:.1f} / {_mid(arc['cell_fall'], d) * 1e9:.1f} | "
                         f"{span_ns(st)} | {span_ns(hd)} |")
    return rows + [""]


def write_all(pictures=True):
    OUT.mkdir(exist_ok=True)
    done = []
    for k, cell in enumerate(CELLS, 1):
        (OUT / f"{cell}.md").write_text(sheet(cell, pictures))
        print(f"[{k}/{len(CELLS)}] datasheets/{cell}.md")
        done.append(cell)
    if not done:
        raise AvensError("no cells")
    return done
