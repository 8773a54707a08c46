"""SPEC 4.4 / issue 6: Avens adders and XORs beside the kit's cells, one bench, one run.

Every row is the same vector bench (every single-input transition from every state) of avens.checks.logic_sim (5 fF per output, 25 C):
Avens cells from their R+C extraction (build/<slice>/<cell>/pex, made by the main run) at 0.5 V,
sky130_fd_sc_hd cells from the kit's own layout extracted the same way (Magic, R+C) at 1.8 V and
0.5 V, tt and ss.  (The kit's schematic netlists, without parasitics, run 20-30% faster than the
kit's Liberty; the extracted ones agree with it, which tests/test_compare.py checks.)
Energy: what VDD and the input drivers deliver over the whole vector walk, divided by its vectors.
Leakage: DC operating point per vector (gmin 1e-15), the same power, mean and worst over the vectors.  Floor: the sum
of C_L V^2 / 2 over the output toggles of the cycle, per vector."""
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import AvensError, ROOT
from .cells import FUNCTION, function
from .checks import LOAD, leakage, logic_sim
from .compact import layout
from .gates import AREA_RATIO, TOUR_ENERGY_TOL, area_ok, tour_ok
from .slices import SLICES
from .verify._run import pdk_root

OURS = ["fa_mirror28", "fa_tgh21", "fa_tgh25", "fa_tg20", "fa_serf", "fa_gdi12", "fa_ptl10", "fa_ptl8", "fa_ptl8r", "fa_ptl6",
        "xor_3t", "xor2", "xnor2", "ha", "maj3"]
# kit cell -> (our cell whose pin roles and Verilog model it shares)
KIT = {"fa_1": "fa_mirror28", "xor2_1": "xor2", "ha_1": "ha", "maj3_1": "maj3"}
KIT_PERIOD = {1.8: {"tt": 10e-9, "ss": 20e-9}, 0.5: {"tt": 20e-6, "ss": 200e-6}}


def kit_netlist():
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_area(cell):
    lef = (pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef").read_text()
    m = re.search(rf"^MACRO sky130_fd_sc_hd__{cell}\n(?:(?!^END sky130_fd_sc_hd__{cell}$).*\n)*?  SIZE (\d+(?:\.\d*)?) BY "
                  rf"(\d+(?:\.\d*)?) ;", lef, re.M)
    if not m:
        raise AvensError(f"LEF sky130_fd_sc_hd.lef: no MACRO sky130_fd_sc_hd__{cell} with a readable SIZE")
    return float(m.group(1)) * float(m.group(2))


def _row(name, area, vdd, corner, r, leak):
    floor = r["toggles"] * 0.5 * LOAD * vdd ** 2 / max(1, r["vectors"] - 1)     # per vector, as the energy
    return {"cell": name, "area": area, "vdd": vdd, "corner": corner, "ok": r["ok"], "period": r["period"],
            "delay": r["delay"], "arc": r["arc"], "energy": r["energy_per_vector"], "floor": floor,
            "leak_mean": sum(leak) / len(leak), "leak_max": max(leak), "arcs": r["arcs"]}


def kit_extracted(cell, work):
    """The kit cell's own layout (its GDS) extracted with R and C by the same Magic flow as Avens cells."""
    from .verify import magic
    gds = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
    return magic.extract(gds, f"sky130_fd_sc_hd__{cell}", Path(work) / f"kit_{cell}_pex", parasitics=True)


def run_kit(cell, vdd, corner, work, netlist=None, leak=True):
    ours = KIT[cell]
    fn = dict(function(ours))
    fn["period"] = KIT_PERIOD[vdd]
    fn.pop("swing", None)
    top = f"sky130_fd_sc_hd__{cell}"
    netlist = netlist or kit_extracted(cell, work)
    d = Path(work) / f"kit_{cell}_{vdd}_{corner}"
    r = logic_sim(cell, "kit", fn, netlist, d, corner, vdd=vdd, top=top, module=ours, model=ROOT / "models" / f"{ours}.v")
    lk = leakage(cell, fn, netlist, top, d, corner, vdd=vdd) if leak else [0.0]
    return _row(top, kit_area(cell), vdd, corner, r, lk)


def run_ours(cell, lib, corner, work):
    pex = ROOT / "build" / lib / cell / "pex" / f"{lib}__{cell}_pex.spice"
    if not pex.exists():
        raise AvensError(f"no extraction for {lib}__{cell}: run the main job (make) first")
    d = Path(work) / f"{lib}_{cell}_{corner}"
    r = logic_sim(cell, lib, function(cell), pex, d, corner)
    lk = leakage(cell, function(cell), pex, f"{lib}__{cell}", d, corner)
    c = layout(cell, lib)
    return _row(f"{lib}__{cell}", c.width * c.slice.height / 1e6, 0.5, corner, r, lk)


def run(jobs=None):
    work = ROOT / "build" / "compare"
    for c in KIT:                    # extract each kit cell once, before the parallel runs
        kit_extracted(c, work)
    tasks = [(run_kit, (c, v, k, work, work / f"kit_{c}_pex" / f"sky130_fd_sc_hd__{c}_pex.spice")) for c in KIT for v in (1.8, 0.5) for k in ("tt", "ss")]
    tasks += [(run_ours, (c, lib, k, work)) for lib in SLICES for c in OURS for k in ("tt", "ss")]
    with ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as ex:
        rows = list(ex.map(lambda t: t[0](*t[1]), tasks))
    (work / "rows.json").write_text(json.dumps(rows, indent=0, default=str))
    write(rows)
    return rows


# area twins at the kit's height (issue 10): our cell -> sky130_fd_sc_hd cell
TWINS = {"inv_1": "inv_1", "inv_2": "inv_2", "inv_4": "inv_4", "buf_1": "buf_1", "xor2": "xor2_1",
         "xnor2": "xnor2_1", "ha": "ha_1", "maj3": "maj3_1", "fa_mirror28": "fa_1", "fa_tgh21": "fa_1", "fa_tgh25": "fa_1",
         "fa_tg20": "fa_1", "tinv": "einvp_1", "nand2_1": "nand2_1", "nand2_2": "nand2_2", "nor2_1": "nor2_1",
         "aoi21_1": "a21oi_1", "oai21_1": "o21ai_1",
         "mux2_1": "mux2_1", "clkbuf_1": "clkbuf_1", "inv_8": "inv_8", "dlxtp_1": "dlxtp_1", "dfxtp_1": "dfxtp_1"}
AREA_BEGIN, AREA_END = "<!-- area -->", "<!-- /area -->"
FIRST_RELEASE = "c2a2915"     # the commit whose LEF holds the generator v1 widths ("before")


def _lef_widths(text):
    """{cell: width in um} of an avens_s8 LEF text."""
    from .export.lef import parse_macros
    return {k.split("__", 1)[1]: m["size"][0] / 1000 for k, m in parse_macros(text).items()}


def twin_ratios(lef_text=None):
    """{cell: (kit twin, area um^2, twin area um^2, ratio)} of every avens_s8 cell with a kit twin, from an
    avens_s8 LEF text (the committed one by default)."""
    widths = _lef_widths(lef_text if lef_text is not None else (ROOT / "lef" / "avens_s8.lef").read_text())
    lost = [c for c in TWINS if c not in widths]
    if lost:
        raise AvensError(f"LEF avens_s8: no MACRO avens_s8__{lost[0]} (a cell with a kit twin; its area is judged)")
    h = SLICES["avens_s8"].height / 1000
    kit = {twin: kit_area(twin) for twin in set(TWINS.values())}         # each twin's SIZE read from the kit LEF once
    return {cell: (twin, widths[cell] * h, kit[twin], widths[cell] * h / kit[twin]) for cell, twin in TWINS.items()}


def area_table():
    """Markdown: every cell's avens_s8 area now (the committed LEF), before (generator v1), and the kit
    twin's where there is one; the ratio to the twin against the 1.20 goal."""
    import subprocess
    from .cells import CELLS
    now = _lef_widths((ROOT / "lef" / "avens_s8.lef").read_text())
    try:
        old = subprocess.run(["git", "show", f"{FIRST_RELEASE}:lef/avens_s8.lef"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout
        before = _lef_widths(old)
    except (OSError, subprocess.CalledProcessError):
        before = {}
    h = SLICES["avens_s8"].height / 1000
    out = [AREA_BEGIN, "## Area at avens_s8 (2.72 um, the kit's height)", "",
           "From the committed `lef/avens_s8.lef`; before = generator v1 (commit " + FIRST_RELEASE + "). Goal for a",
           f"cell with a kit twin: at most {AREA_RATIO:.2f}x its area.", "",
           "| cell | width um | area um^2 | before um^2 | kit twin | twin um^2 | ratio | goal |", "|---|---|---|---|---|---|---|---|"]
    twins = twin_ratios()
    for cell in CELLS:
        w = now.get(cell)
        if w is None:
            continue
        b = f"{before[cell] * h:.2f}" if cell in before else "-"
        if cell in twins:
            twin, _, ka, ratio = twins[cell]
            out.append(f"| {cell} | {w:.2f} | {w * h:.2f} | {b} | {twin} | {ka:.2f} | {ratio:.2f} | "
                       f"{'ok' if area_ok(ratio) else '**over**'} |")
        else:
            out.append(f"| {cell} | {w:.2f} | {w * h:.2f} | {b} | - | - | - | - |")
    return out + [AREA_END]


def write_area():
    """Put the area table into reports/comparison.md (replacing the one there)."""
    path = ROOT / "reports" / "comparison.md"
    text = path.read_text() if path.exists() else "# Avens beside sky130_fd_sc_hd\n"
    table = "\n".join(area_table())
    if AREA_BEGIN in text:
        a, b = text.index(AREA_BEGIN), text.index(AREA_END) + len(AREA_END)
        text = text[:a] + table + text[b:]
    else:
        head, _, rest = text.partition("\n\n")
        text = head + "\n\n" + table + "\n\n" + rest
    path.write_text(text)
    return path


def write(rows):
    out = ["# Avens beside sky130_fd_sc_hd", ""] + area_table() + ["",
           "Regenerate with `make compare` (after `make`). One bench (`tb/logic.spice` through",
           "`avens/checks.py::logic_sim`): every single-input transition from every state, 5 fF per output, 25 C, model",
           "`libs.tech/combined/sky130.lib.spice`. Avens rows are R+C extractions; kit rows are the kit's",
           "own layouts extracted the same way. Energy is per vector over the whole cycle; the floor is the sum",
           "of C_L V^2/2 over the output toggles, per vector. Energy and leakage count what VDD and the input",
           "drivers deliver (pass-transistor cells are partly powered by their inputs). Leakage is a DC",
           "operating point per vector (gmin 1e-15), mean / worst. ok = every vector within the level bound",
           "of SPEC 4.3 (5%; 20% for reduced-swing cells).", "",
           "| cell | area um^2 | VDD | corner | period | ok | worst delay | arc | energy fJ | floor fJ | leakage pW mean / worst |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    out += [_line(r) for r in rows]
    out += [""] + adder_costs(rows)
    out += ["", "The reference paper's tables (180 nm, 1.8 V) are context only, never pass marks."]
    (ROOT / "reports" / "comparison.md").write_text("\n".join(out) + "\n")


def _line(r):
    d = r["delay"]
    ds = f"{d * 1e9:.3f} ns" if d < 1e-6 else f"{d * 1e6:.2f} us"
    return (f"| {r['cell']} | {r['area']:.2f} | {r['vdd']} | {r['corner']} | {r['period'] * 1e6:g} us | "
            f"{'ok' if r['ok'] else 'FAIL'} | {ds} | {r['arc']} | {r['energy'] * 1e15:.2f} | "
            f"{r['floor'] * 1e15:.3f} | {r['leak_mean'] * 1e12:.3f} / {r['leak_max'] * 1e12:.3f} |")


def committed_rows(text):
    """The rows of the bench table of a reports/comparison.md text, as write() formats them:
    [{"cell", "area", "vdd", "corner", "ok", "delay" s, "arc", "energy" J}]."""
    out = []
    for m in re.finditer(r"^\| (\S+) \| ([\d.]+) \| ([\d.]+) \| (\w+) \| [^|]+ \| (ok|FAIL) \| ([\d.]+) (ns|us) \| "
                         r"(\S+) \| ([\d.]+) \|", text, re.M):
        out.append({"cell": m.group(1), "area": float(m.group(2)), "vdd": float(m.group(3)), "corner": m.group(4),
                    "ok": m.group(5) == "ok", "delay": float(m.group(6)) * (1e-9 if m.group(7) == "ns" else 1e-6),
                    "arc": m.group(8), "energy": float(m.group(9)) * 1e-15})
    return out


def update(cells, libs=None, jobs=2):
    """Run the rows of some cells (ours: every slice given, tt and ss; the kit's, by its KIT name: 1.8 and
    0.5 V) and put them into the committed reports/comparison.md in place of their old rows, after the
    slice's last row if they are new; the other rows stay as `make compare` last wrote them."""
    libs = libs or list(SLICES)
    work = ROOT / "build" / "compare"
    for c in cells:                  # extract each kit cell once, before the parallel runs
        if c in KIT:
            kit_extracted(c, work)
    tasks = [(run_ours, (c, lib, k, work)) for lib in libs for c in cells if c not in KIT for k in ("tt", "ss")]
    tasks += [(run_kit, (c, v, k, work)) for c in cells if c in KIT for v in (1.8, 0.5) for k in ("tt", "ss")]
    with ThreadPoolExecutor(jobs) as ex:
        rows = list(ex.map(lambda t: t[0](*t[1]), tasks))
    saved = work / "rows.json"                # every row of the last `make compare`: rewrite the whole report
    if saved.exists():
        every = json.loads(saved.read_text())
        for r in rows:
            same = [i for i, o in enumerate(every) if (o["cell"], o["vdd"], o["corner"]) == (r["cell"], r["vdd"], r["corner"])]
            lib = r["cell"].split("__")[0]
            near = [i for i, o in enumerate(every) if o["cell"].startswith(f"{lib}__")]
            if same:
                every[same[0]] = r
            else:
                every.insert(near[-1] + 1 if near else len(every), r)
        saved.write_text(json.dumps(every, indent=0, default=str))
        write(every)
        return rows
    path = ROOT / "reports" / "comparison.md"
    lines = path.read_text().splitlines()
    end = next((i for i, l in enumerate(lines) if l.startswith("## Adders at 0.5 V")), len(lines))
    for r in rows:
        key = f"| {r['cell']} | "
        old = [i for i, l in enumerate(lines) if l.startswith(key) and f"| {r['vdd']} | {r['corner']} |" in l]
        if old:
            lines[old[0]] = _line(r)
            continue
        lib = r["cell"].split("__")[0]
        same = [i for i, l in enumerate(lines[:end]) if l.startswith(f"| {lib}__")]   # the rows table, not the adders'
        lines.insert(same[-1] + 1 if same else end, _line(r))
        end += 1
    path.write_text("\n".join(lines) + "\n")
    return rows


def adder_costs(rows, lib="avens_s8"):
    """What the few-transistor adders cost at 0.5 V beside fa_mirror28 and the kit's fa_1 (issue 11):
    energy per vector and the static current per input state (DC operating point, VDD and input drivers,
    divided by VDD): its worst is the contention current of the state where devices fight."""
    adders = [f"{lib}__{c}" for c in OURS if function(c).get("adder")] + ["sky130_fd_sc_hd__fa_1"]
    out = ["## Adders at 0.5 V: energy and contention", "",
           f"From the rows above ({lib}; the kit's fa_1 at 0.5 V). Static current = DC power per input state / VDD,",
           "mean and worst over the states; the worst is the contention of a state where a pass device fights a",
           "driven node (the 3T XOR at A=0, B=1; the carry mux).", "",
           "| cell | corner | ok | energy fJ / vector | static current nA mean / worst | vs fa_mirror28 energy |",
           "|---|---|---|---|---|---|"]
    base = {r["corner"]: r["energy"] for r in rows if r["cell"] == f"{lib}__fa_mirror28"}
    for name in adders:
        for r in rows:
            if r["cell"] == name and r["vdd"] == 0.5:
                ratio = f"{r['energy'] / base[r['corner']]:.1f}x" if base.get(r["corner"]) else "-"
                out.append(f"| {name} | {r['corner']} | {'ok' if r['ok'] else 'FAIL'} | {r['energy'] * 1e15:.1f} | "
                           f"{r['leak_mean'] / 0.5 * 1e9:.3g} / {r['leak_max'] / 0.5 * 1e9:.3g} | {ratio} |")
    return out


# ---- Liberty sanity check of the bench (issue 6)
def liberty_tables(cell, lib_file=None):
    """{(related_pin, pin): [(when, {'cell_rise': table, 'cell_fall': table})]} from the kit's tt 1.8 V Liberty."""
    lib_file = lib_file or pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    text = Path(lib_file).read_text()
    start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    nxt = text.find('\n    cell ("', start + 10)
    body = text[start:nxt if nxt > 0 else len(text)]
    out = {}
    for pm in re.finditer(r'\n        pin \("(\w+)"\) \{', body):
        pin = pm.group(1)
        end = body.find('\n        pin ("', pm.end())
        pbody = body[pm.end():end if end > 0 else len(body)]
        for tm in re.finditer(r"timing \(\) \{(.*?)\n            \}", pbody, re.S):
            tb = tm.group(1)
            rel = re.search(r'related_pin : "(\w+)"', tb).group(1)
            when = re.search(r'when : "([^"]+)"', tb)
            sense = re.search(r'timing_sense : "(\w+)"', tb)
            tabs = {}
            for kind in ("cell_rise", "cell_fall"):
                m = re.search(kind + r' \("[^"]+"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\((.*?)\);', tb, re.S)
                if m:
                    i1 = [float(x) for x in m.group(1).split(",")]
                    i2 = [float(x) for x in m.group(2).split(",")]
                    vals = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', m.group(3))]
                    tabs[kind] = (i1, i2, vals)
            out.setdefault((rel, pin), []).append((when.group(1) if when else None,
                                                   sense.group(1) if sense else "non_unate", tabs))
    return out


def interp(table, x1, x2):
    i1, i2, v = table

    def seg(ax, x):
        for k in range(len(ax) - 1):
            if x <= ax[k + 1] or k == len(ax) - 2:
                return k, (x - ax[k]) / (ax[k + 1] - ax[k])
    a, fa = seg(i1, x1)
    b, fb = seg(i2, x2)
    return ((1 - fa) * (1 - fb) * v[a][b] + fa * (1 - fb) * v[a + 1][b] + (1 - fa) * fb * v[a][b + 1]
            + fa * fb * v[a + 1][b + 1])


def _when_true(expr, vec):
    if expr is None:
        return True
    py = expr.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in vec.items()}))


def liberty_delay(cell, arc, slew_ns, load_pf=LOAD * 1e12):
    """Liberty delay (s) of one measured arc (delay, input, rise, output, output rise, vector)."""
    _, inp, irise, out, orise, vec = arc
    groups = liberty_tables(cell).get((inp, out), [])
    kind = "cell_rise" if orise else "cell_fall"
    sense = "positive_unate" if irise == orise else "negative_unate"
    vals = [interp(t[kind], slew_ns, load_pf) for w, se, t in groups
            if kind in t and _when_true(w, vec) and se in (sense, "non_unate")]
    return max(vals) * 1e-9 if vals else None


_TRUTH = {}


def _cells(path, cache={}):
    """{cell name: group} of a Liberty file, parsed once per file and content."""
    from .export.liberty import cell_groups
    text = Path(path).read_text()
    key = (path, hash(text))
    if key not in cache:
        cache[key] = cell_groups(text)
    return cache[key]


def tour_energy(lib, corner, cell, workdir, path=None):
    """What a timer books for the comparison bench's vector walk (issue 25), per vector: on each single-input
    change, the internal energy of every output it switches (the Liberty's rise/fall_power at the bench's
    input transition and 5 fF), the timer's switching energy (C V^2 / 2 per output and input toggle, with the
    load and the pin's rise/fall_capacitance) and the leakage of the state for one period, per vector:
    {internal, outputs, inputs, leakage} J.  `path`: another Liberty file than the committed one."""
    from .characterize import truth_table
    from .checks import VDD, complemented, independent, transition_tour
    from .export.liberty import lib_path
    fn = function(cell)
    top = f"{lib}__{cell}"
    cg = _cells(str(path or lib_path(lib, corner)))[top]
    pins = {str(p.args[0]).strip('"'): p for p in cg.get_groups("pin")}

    def table(g):
        i1 = [float(x) for x in str(g["index_1"][0]).strip('"').split(",")]
        i2 = [float(x) for x in str(g["index_2"][0]).strip('"').split(",")]
        v = [[float(x) for x in str(r).strip('"').split(",")] for r in g["values"]]
        return i1, i2, v
    power = {(str(pw["related_pin"]).strip('"'), o): pw for o in fn["outputs"] for pw in pins[o].get_groups("internal_power")}
    leak = [(str(g["when"]).strip('"'), float(g["value"]) * 1e-12) for g in cg.get_groups("leakage_power")]
    if cell not in _TRUTH:             # the Verilog model's (icarus): once per cell
        _TRUTH[cell] = {tuple(v[i] for i in fn["inputs"]): o for v, o in truth_table(cell, fn, workdir)}
    truth = _TRUTH[cell]
    vecs = complemented(fn, transition_tour(independent(fn)))
    T = fn["period"][corner]
    slew_ns = 0.6 * T / 100 * 1e9            # the bench's 0-100% ramp T / 100, as a 20-80% transition
    parts = {"internal": 0.0, "outputs": 0.0, "inputs": 0.0, "leakage": 0.0}
    for a, b in zip(vecs, vecs[1:]):
        oa, ob = truth[tuple(a[i] for i in fn["inputs"])], truth[tuple(b[i] for i in fn["inputs"])]
        for p in fn["inputs"]:
            if a[p] != b[p]:
                cap = float(pins[p]["rise_capacitance" if b[p] else "fall_capacitance"]) * 1e-15
                parts["inputs"] += 0.5 * cap * VDD ** 2
                for o in fn["outputs"]:
                    if oa[o] != ob[o]:
                        rise = ob[o] == 1
                        parts["internal"] += interp(table(power[(p, o)].get_groups("rise_power" if rise else "fall_power")[0]),
                                                    slew_ns, LOAD * 1e15) * 1e-15
                        parts["outputs"] += 0.5 * LOAD * VDD ** 2
        parts["leakage"] += next(w for when, w in leak if _when_true(when, b)) * T
    return {k: v / (len(vecs) - 1) for k, v in parts.items()}


ENERGY_BEGIN, ENERGY_END = "<!-- liberty energy -->", "<!-- /liberty energy -->"


def adders_with_timing(lib, corner):
    """The adders (and ha) of OURS that a slice's Liberty at a corner times (not dont_use)."""
    from .export.liberty import dont_use, lib_path
    marked = dont_use(lib_path(lib, corner))
    return [c for c in OURS if (function(c).get("adder") or c == "ha") and f"{lib}__{c}" not in marked]


def booked(parts):
    """What the Liberty books for the walk that VDD pays (tour_energy's parts): internal energy, the
    outputs' switching energy and leakage.  The inputs' switching energy is their drivers' (the bench's
    ideal sources take back what a pin's capacitance returns), so it is not VDD's."""
    return parts["internal"] + parts["outputs"] + parts["leakage"]


def energy_rows(libs=None, jobs=None):
    """Every adder with timing in a slice's tt and ss Liberty: the bench's energy per vector from VDD over
    the walk beside what the Liberty books (booked); [{cell, lib, corner, bench, liberty, ratio, ok}]."""
    import tempfile
    libs = libs or list(SLICES)
    work = ROOT / "build" / "compare"
    tasks = [(c, lib, k) for lib in libs for k in ("tt", "ss") for c in adders_with_timing(lib, k)]
    with ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as ex:
        sims = list(ex.map(lambda t: logic_sim(t[0], t[1], function(t[0]),
                                               ROOT / "build" / t[1] / t[0] / "pex" / f"{t[1]}__{t[0]}_pex.spice",
                                               work / f"{t[1]}_{t[0]}_{t[2]}_vdd", t[2]), tasks))
    rows = []
    for (c, lib, k), r in zip(tasks, sims):
        with tempfile.TemporaryDirectory() as d:
            lv = booked(tour_energy(lib, k, c, d))
        bench = r["energy_vdd_per_vector"]
        rows.append({"cell": c, "lib": lib, "corner": k, "bench": bench, "liberty": lv, "ratio": lv / bench,
                     "ok": tour_ok(lv / bench)})
    return rows


def energy_table(rows):
    out = [ENERGY_BEGIN, "## The Liberty's power against the bench (issue 25)", "",
           "Each adder with timing in a committed Liberty, on the walk above (every single-input transition from",
           "every state, 5 fF per output, input ramps of a hundredth of the period): the energy per vector VDD",
           "delivers in the bench, beside what a timer books from the Liberty for the same walk (the internal",
           "power of each output edge at the bench's transition and load, C V^2 / 2 per output toggle, the state's",
           "leakage for a period; `avens.compare.tour_energy`). The inputs' own switching energy is their",
           f"drivers'. Goal: within {TOUR_ENERGY_TOL:.0%}. Regenerate with `python -m avens compare-energy`.", "",
           "| cell | library | corner | bench fJ / vector (VDD) | Liberty fJ / vector | ratio | verdict |",
           "|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['cell']} | {r['lib']} | {r['corner']} | {r['bench'] * 1e15:.4g} | {r['liberty'] * 1e15:.4g} | "
                   f"{r['ratio']:.3f} | {'ok' if r['ok'] else '**off**'} |")
    return out + [ENERGY_END]


def write_energy(rows):
    """Put the energy table into reports/comparison.md (replacing the one there)."""
    path = ROOT / "reports" / "comparison.md"
    text = path.read_text()
    table = "\n".join(energy_table(rows))
    if ENERGY_BEGIN in text:
        a, b = text.index(ENERGY_BEGIN), text.index(ENERGY_END) + len(ENERGY_END)
        text = text[:a] + table + text[b:]
    else:
        text = text.rstrip("\n") + "\n\n" + table + "\n"
    path.write_text(text)
    return path


def committed_energy(text=None):
    """The rows of the committed energy table: [{cell, lib, corner, bench J, liberty J, ratio}]."""
    text = text if text is not None else (ROOT / "reports" / "comparison.md").read_text()
    out = []
    for m in re.finditer(r"^\| (\w+) \| (avens_\w+) \| (\w+) \| ([\d.e+-]+) \| ([\d.e+-]+) \| ([\d.]+) \| [^|]+ \|$", text, re.M):
        out.append({"cell": m.group(1), "lib": m.group(2), "corner": m.group(3), "bench": float(m.group(4)) * 1e-15,
                    "liberty": float(m.group(5)) * 1e-15, "ratio": float(m.group(6))})
    return out
