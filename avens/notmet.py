"""The one list of what is not met (issue 22, SPEC 10): reports/not_met.md.

Every figure the spec or an issue asks for that the library does not meet yet is one row: what, the
measured value, the goal, the source (SPEC section or issue) and the command that re-measures it.  The
goals are avens/requirements.py and the limits avens/gates.py; the measured side is computed here from the
build (build/...) and the committed views and reports, never typed: a row disappears only when its figure is met.  `make` and
`make test` write it (`python -m avens not-met`), `.ci/run` prints it, `make release` refuses while it
holds a row."""
import json
import re
from pathlib import Path

from . import ROOT
from . import gates, requirements as req
from .cells import CELLS, function
from .slices import ALL, SLICES, VARIANTS

PATH = ROOT / "reports" / "not_met.md"
KINDS = {
    "cell": "Cells failing their proof (SPEC 4)",
    "pins": "Pins short of access points (SPEC 4.1)",
    "dont_use": "Cells without timing in a committed Liberty (dont_use, SPEC 6)",
    "liberty": "Liberty entries the independent bench does not reproduce (SPEC 10, issue 23)",
    "area": "Area over the goal (SPEC 4.4)",
    "stack": "Failing stacks (SPEC 7, issue 14)",
    "missing": "Cells, corners and views the spec asks for that are not there",
    "damage": "Damage classes not implemented (SPEC 5)",
    "goal": "Issue goals not reached",
    "ci": "Checks CI does not run (SPEC 9, SPEC 10)",
}


def _row(kind, what, measured, goal, source, command):
    return {"kind": kind, "what": what, "measured": measured, "goal": goal, "source": source, "command": command}


def _json(p):
    return json.loads(p.read_text()) if p.exists() else None


# ---- the collectors: each returns rows, from the build and the committed files ----

def cells(build=ROOT / "build", libs=tuple(ALL)):
    """Every cell-view that fails or has no result: of the stretch libraries (make and make test prove them)
    and of the goal libraries (make test and make goals; a goal library with no result at all is one row of
    ci(), its proof not made)."""
    from .report import failures
    out = []
    for lib in libs:
        built = any((Path(build) / lib / c / "result.json").exists() for c in CELLS)
        for cell in CELLS:
            what, cmd = f"{lib}__{cell}", f"python -m avens verify {cell} {lib}"
            r = _json(Path(build) / lib / cell / "result.json")
            if r is None and lib in VARIANTS and not built:
                continue
            if r is None:
                out.append(_row("cell", what, "no result in this build", "proven (DRC, LVS, extracted simulation)",
                                "SPEC 4", cmd))
            elif not r["ok"]:
                out.append(_row("cell", what, "; ".join(failures(r)), _cell_goal(cell), "SPEC 4", cmd))
    return out


def _cell_goal(cell):
    fn = function(cell)
    if fn.get("swing") == "reduced":
        hi, lo = gates.level_bounds(gates.REDUCED_SWING)
        return (f"levels within {gates.REDUCED_SWING:.0%} of each rail (<= {lo:.2f} V, >= {hi:.2f} V) at tt and ss; "
                f"restored within {gates.FULL_SWING:.0%}")
    return f"DRC 0/0, LVS unique match, every vector within {gates.FULL_SWING:.0%} of the rail at tt and ss"


def pins(short=None):
    """Pin placements OpenROAD reaches at fewer than ACCESS_POINTS points (the last pinaccess run), and a slice
    with no pin-access result at all (its report missing is no pass)."""
    from .report import pin_failures
    from .verify.openroad import load_access
    out = []
    if short is None:
        short = pin_failures()
        out += [_row("pins", f"{lib}: pin access", "no pin-access result in this build",
                     f">= {gates.ACCESS_POINTS} legal met1 access points on every signal pin", "SPEC 4.1",
                     f"python -m avens pinaccess {lib}") for lib in ALL if load_access(lib) is None]
    for lib, macros in sorted((short or {}).items()):
        for macro, ps in sorted(macros.items()):
            for p in ps:
                out.append(_row("pins", f"{macro} pin {p.split(':')[0]}", p.split(": ", 1)[1],
                                f">= {gates.ACCESS_POINTS} legal met1 access points", "SPEC 4.1",
                                f"python -m avens pinaccess {lib}"))
    return out


def _liberty_files(libs_dir):
    """Every committed Liberty file, in library order (ALL) and then by name (liberty.committed_files)."""
    from .export.liberty import committed_files
    return [path for _, _, path in committed_files(libs_dir)]


def dont_use(libs_dir=ROOT / "libs"):
    """Every logic or tie cell marked dont_use in every committed Liberty, with the comment that says why
    (tap and fill cells are dont_use by design: they are physical cells)."""
    return [r for path in _liberty_files(libs_dir) for r in dont_use_rows(path)]


def dont_use_rows(path, marked=None):
    """The dont_use rows of one Liberty file (marked: its liberty.dont_use, when read already)."""
    from .export.liberty import dont_use
    lib = path.parent.parent.name
    corner = path.stem.split("__", 1)[1]
    return [_row("dont_use", f"{path.name}: {name.split('__', 1)[1]}", why, "timing in the Liberty (not dont_use)",
                 "SPEC 6", f"python -m avens char {name.split('__', 1)[1]} {lib} {_corner_of(corner)}")
            for name, why in (dont_use(path) if marked is None else marked).items()]


def _corner_of(name):
    """The corner whose Liberty conditions are name (tt_025C_0v50 -> tt, tt_n40C_0v50 -> tt_n40C), else name."""
    from .export.liberty import corner_named
    return corner_named(name) or name


def liberty_bench(build=ROOT / "build", res=None):
    """Every cell and entry type of a committed Liberty file that the independent bench (tb/libbench.py, run
    by this build) finds outside its tolerance, with the worst value; a cell it could not run, with why.  From
    the build's results, or from res ({(lib, corner): {cell: result}}: avens/viewcheck.py)."""
    from . import libcheck
    out = []
    for liberty, cell, entry, n, of, worst in libcheck.missed(libcheck.results(build) if res is None else res):
        lib = liberty.split("__", 1)[0]
        corner = _corner_of(liberty.split("__", 1)[1].removesuffix(".lib"))
        goal = ("the bench runs" if entry == "bench" else
                f"within {gates.LIBERTY_TOL[entry]:.0%} of the bench" if entry in gates.LIBERTY_TOL else
                "as the bench measures it")
        measured = (f"{n} of {of} values outside: " if of else "") + libcheck.describe(worst)
        out.append(_row("liberty", f"{liberty}: {cell} {entry}", measured, goal, "SPEC 10, issue 23",
                        f"python -m avens libcheck {lib} {corner} {cell}"))
    return out


def tour_energy(text=None):
    """Each adder whose Liberty books the comparison bench's walk beyond TOUR_ENERGY_TOL of the energy VDD
    delivers there (the committed table of reports/comparison.md), and each adder with timing in a slice's
    tt or ss Liberty that the table lacks (issue 25)."""
    from .compare import adders_with_timing, committed_energy
    got = {(r["cell"], r["lib"], r["corner"]): r for r in committed_energy(text)}
    out = []
    for lib in SLICES:
        for corner in ("tt", "ss"):
            for c in adders_with_timing(lib, corner):
                r = got.get((c, lib, corner))
                if r is None or not gates.tour_ok(r["ratio"]):
                    out.append(_row("liberty", f"{lib}__{c} {corner}: the Liberty's energy over the walk",
                                    "not measured" if r is None else
                                    f"Liberty {r['liberty'] * 1e15:.4g} / bench {r['bench'] * 1e15:.4g} fJ per vector "
                                    f"= {r['ratio']:.3f}", f"within {gates.TOUR_ENERGY_TOL:.0%} of the bench", "issue 25",
                                    f"python -m avens compare-energy {lib}"))
    return out


def area(lef_text=None):
    """Cells of avens_s8 over AREA_RATIO times their kit twin (the committed LEF)."""
    from .compare import twin_ratios
    return [_row("area", f"avens_s8__{cell}", f"{ratio:.2f}x {twin} ({a:.2f} um^2)",
                 f"<= {gates.AREA_RATIO:.2f}x the kit twin", "SPEC 4.4", "python -m avens area")
            for cell, (twin, a, _, ratio) in twin_ratios(lef_text).items() if not gates.area_ok(ratio)]


def stacks(build=ROOT / "build", libs=tuple(SLICES)):
    """Every stack in stack.FAILING, per slice, with the reasons of its build result."""
    from . import stack
    out = []
    for name in stack.FAILING:
        for lib in libs:
            r = _json(Path(build) / "stacks" / lib / name / "result.json")
            why = "not built in this run" if r is None else "; ".join(stack.why(r)) or "passes: take it out of FAILING"
            out.append(_row("stack", f"{lib}__{name}", why, "DRC 0/0, LVS, vectors within 5% at tt and ss, "
                            f"carry delay within {gates.STA_RATIO[0]}-{gates.STA_RATIO[1]}x OpenSTA's", "SPEC 7, issue 14",
                            f"python -m avens stack {name} {lib}"))
    return out


def missing(root=ROOT):
    """SPEC 3 cells the library does not have; SPEC 6 / issue 35 Liberty corners a slice library lacks;
    SPEC 6 antenna data in the LEF; SPEC 6 a dont_use list beside each library's Liberty; SPEC 7 an
    OpenROAD-flow-scripts platform per library; SPEC 6 a datasheet per cell."""
    from .export.liberty import conditions_of
    out = []
    for cell in req.SPEC_CELLS:
        if cell not in CELLS:
            out.append(_row("missing", f"cell {cell}", "not in the library", "drawn and proven in all three slices, "
                            "with views", "SPEC 3", f"python -m avens verify {cell} avens_s8"))
    for lib in ALL:
        for mod, t, v in req.SPEC_CORNERS + req.SKEWED_CORNERS:
            name = f"{lib}__{conditions_of(mod, t, v)}.lib"
            if not (root / "libs" / lib / "lib" / name).exists():
                src = "issue 35" if (mod, t, v) in req.SKEWED_CORNERS else "SPEC 6"
                out.append(_row("missing", f"libs/{lib}/lib/{name}", "no such file", "Liberty at this corner",
                                src, "make corners"))
    for lib in ALL:
        lef = root / "lef" / f"{lib}.lef"
        text = lef.read_text() if lef.exists() else ""
        if "ANTENNAGATEAREA" not in text or "ANTENNADIFFAREA" not in text:
            out.append(_row("missing", f"lef/{lib}.lef antenna data", "no ANTENNAGATEAREA / ANTENNADIFFAREA",
                            "antenna data for every pin", "SPEC 6, issue 31", f"python -m avens lef {lib}"))
    for lib in ALL:
        f = req.DONT_USE_LIST.format(lib=lib)
        if not (root / f).exists():
            out.append(_row("missing", f, "no such file (dont_use is marked only inside each Liberty)",
                            "the list of cells flows must not use for general logic or buffering, beside the Liberty",
                            "SPEC 6, issue 28", f"test -f {f}"))
    for lib in ALL:
        if not (root / "platforms" / lib / "config.mk").exists():
            out.append(_row("missing", f"platforms/{lib}/config.mk", "no such file",
                            "an OpenROAD-flow-scripts platform", "SPEC 7, issue 30", f"test -f platforms/{lib}/config.mk"))
    for cell in CELLS:
        if not (root / "datasheets" / f"{cell}.md").exists():
            out.append(_row("missing", f"datasheets/{cell}.md", "no such file", "a datasheet per cell", "SPEC 6",
                            "make datasheets"))
    return out


def damage():
    """SPEC 5 classes (and issue 17's) that no case of avens/damaged.py builds, and damaged.MISSING."""
    from . import damaged
    have = [c[0] for c in damaged.CASES]
    out = [_row("damage", what, "no damaged copy", "built and caught by its check", "SPEC 5", "make mutations")
           for what, key in req.DAMAGE_CLASSES if not any(key in h for h in have)]
    out += [_row("damage", c, w, "built and caught by its check", "SPEC 5", "make mutations") for c, w in damaged.MISSING]
    return out


def best_tg(missed, twins):
    """The transmission-gate adder of req.TG_ADDERS with the fewest goals missed (missed: cell -> list), the
    smaller area against its kit twin breaking a tie (twins: cell -> (twin, ratio))."""
    return min(req.TG_ADDERS, key=lambda c: (len(missed[c]), twins[c][1] if c in twins else float("inf")))


def goals(root=ROOT):
    """Issue goals not reached: issue 16's retarget (committed reports/retarget.md) and issue 17's
    transmission-gate adder targets (committed reports/comparison.md and LEF)."""
    from .compare import committed_rows, twin_ratios
    from .retarget import committed_figures
    out = []
    fig = committed_figures((root / "reports" / "retarget.md").read_text())
    narrow, strong = fig.get("narrow"), fig.get("strong")
    if not gates.retarget_ok(narrow, strong):
        out.append(_row("goal", "retarget at avens_s12: narrow or strong",
                        f"narrow {_pct(narrow)} fewer columns, strong {_pct(strong)} faster",
                        f"narrow >= {gates.RETARGET_NARROW:.0%} fewer columns, or strong >= {gates.RETARGET_STRONG:.0%} "
                        "faster", "issue 16", "make goals retarget"))
    rows = committed_rows((root / "reports" / "comparison.md").read_text())
    kit = {r["corner"]: r for r in rows if r["cell"] == "sky130_fd_sc_hd__fa_1" and r["vdd"] == 0.5}
    twins = twin_ratios((root / "lef" / "avens_s8.lef").read_text())      # every TG adder's twin is fa_1
    missed = {}
    for cell in req.TG_ADDERS:
        ours = {r["corner"]: r for r in rows if r["cell"] == f"avens_s8__{cell}" and r["vdd"] == 0.5}
        miss = []
        ratio = twins[cell][3] if cell in twins else None
        if ratio is None or not gates.tg_ok(area=ratio):
            miss.append(("area", "n/a" if ratio is None else f"{ratio:.2f}x fa_1", f"<= {gates.TG_AREA}x fa_1"))
        for corner in ("tt", "ss"):
            o, k = ours.get(corner), kit.get(corner)
            if o is None or k is None:
                miss.append((f"{corner} row", "no row in reports/comparison.md", "measured"))
                continue
            if not o["ok"]:
                miss.append((f"{corner} levels", "outside 5% of a rail", "rail to rail within 5%"))
            if not gates.tg_ok(energy=o["energy"] / k["energy"]):
                miss.append((f"{corner} energy", f"{o['energy'] * 1e15:.2f} fJ/vector (fa_1 {k['energy'] * 1e15:.2f})",
                             "<= fa_1's"))
            if not gates.tg_ok(delay=o["delay"] / k["delay"]):
                miss.append((f"{corner} delay", f"{o['delay'] * 1e9:.0f} ns (fa_1 {k['delay'] * 1e9:.0f} ns)",
                             f"<= {gates.TG_DELAY:g} x fa_1's"))
        missed[cell] = miss
    best = best_tg(missed, twins)
    for what, measured, goal in missed[best]:
        out.append(_row("goal", f"best transmission-gate adder ({best}): {what}", measured, goal, "issue 17",
                        f"python -m avens compare fa_1 {best} avens_s8"))
    return out


def _pct(x):
    return "n/a" if x is None else f"{x:.1%}"


def ci(build=ROOT / "build", libs_dir=ROOT / "libs"):
    """Checks that this run did not make: a committed Liberty not regenerated whole (some of its cells not
    characterized in this build); a goal library not proven; a stretch library not simulated at the extra
    corners; a Liberty entry type no independent bench reproduced (build/bench/<entry>.json)."""
    from . import libcheck
    from .corners import EXTRA
    out = []
    for path in _liberty_files(libs_dir):
        lib = path.parent.parent.name
        corner = _corner_of(path.stem.split("__", 1)[1])
        if lib not in ALL:
            continue
        done = sum((Path(build) / lib / c / "char" / f"{corner}.json").exists() for c in CELLS)
        if done < len(CELLS):
            out.append(_row("ci", f"{path.name}: whole-file regeneration", f"{done} of {len(CELLS)} cells "
                            "characterized in this run", "the committed file equals the regenerated one",
                            "SPEC 6, SPEC 9", f"make chars views (or make corners) for {lib}"))
    for lib in VARIANTS:
        done = sum((Path(build) / lib / c / "result.json").exists() for c in CELLS)
        if done < len(CELLS):
            out.append(_row("ci", f"{lib}: proof of every cell", f"{done} of {len(CELLS)} cells proven in this run",
                            "every cell proven", "SPEC 9, issue 16", "make goals"))
    for lib in SLICES:
        done = sum((Path(build) / lib / c / "corners.json").exists() for c in CELLS)
        if done < len(CELLS):
            out.append(_row("ci", f"{lib}: extracted simulation at {', '.join(EXTRA)}",
                            f"{done} of {len(CELLS)} cells simulated in this run", "every cell", "SPEC 9",
                            "make corners"))
    for path in _liberty_files(libs_dir):
        lib = path.parent.parent.name
        corner = _corner_of(path.stem.split("__", 1)[1])
        done = sum((Path(build) / lib / c / "bench" / f"{corner}.json").exists() for c in CELLS)
        if done < len(CELLS):
            out.append(_row("ci", f"{path.name}: independent bench", f"{done} of {len(CELLS)} cells benched in this run",
                            "every cell re-measured by a bench that shares no code with the characterizer",
                            "SPEC 10, issue 23", "make libcheck"))
    for entry in req.LIBERTY_ENTRIES:
        if not libcheck.entry_path(entry, build).exists():
            out.append(_row("ci", f"Liberty {entry}: independent bench", "no independent simulation in this run",
                            "every entry reproduced by a bench that shares no code with the characterizer",
                            "SPEC 10, issue 23", "make test"))
    return out


CI_TIME = ROOT / "reports" / "ci_time.json"


def ci_time(path=CI_TIME):
    """CI's run time: the last measurement of .ci/run on a clean clone on CI_CORES cores (taskset), with an
    empty HOME (reports/ci_time.json: minutes, cores, commit, date), against SPEC 9's CI_MINUTES and issue
    27's CI_GOAL_MINUTES: a row for each limit it is over."""
    m = read_ci_time(path) if Path(path).exists() else None
    how = "taskset -c 0,1 .ci/run on a clean clone; reports/ci_time.json"
    measured = "not measured" if m is None else (f"{m['minutes']:.1f} min on {m['cores']} cores (commit {m['commit']}, "
                                                 f"{m['date']})")
    out = []
    for ok, limit, source in ((m is not None and gates.ci_time_ok(m["minutes"], m["cores"]), gates.CI_MINUTES, "SPEC 9"),
                              (m is not None and gates.ci_goal_ok(m["minutes"], m["cores"]), gates.CI_GOAL_MINUTES,
                               "issue 27")):
        if not ok:
            out.append(_row("ci", "CI run time", measured, f"within {limit} min on {gates.CI_CORES} cores", source, how))
    return out



def minmax(root=ROOT):
    """Issue 44: a min() or max() that makes a figure but has no check yet that fails when it is swapped
    (avens/minmax.py OPEN; tests/test_minmax.py)."""
    from . import minmax as mm
    return [_row("ci", f"min/max without a swap test: `{sid}`", why, "a check that fails when this min and max "
                 "change places", "issue 44", "pytest tests/test_minmax.py") for sid, why in mm.open_sites(root).items()]


def read_ci_time(path=CI_TIME):
    """reports/ci_time.json: {minutes, cores, commit, date, how}.  A file missing, cut short (not JSON) or
    without a number of minutes and of cores, a commit and a date is one AvensError line naming it."""
    from .verify._run import report_error, report_json
    m = report_json(path, "CI run time")
    types = {"minutes": (int, float), "cores": int, "commit": str, "date": str}
    wrong = [k for k, t in types.items() if not isinstance(m, dict) or isinstance(m.get(k), bool)
             or not isinstance(m.get(k), t)]
    if wrong:
        raise report_error("CI run time", path, f"no readable {wrong[0]} ({', '.join(types)} are needed)")
    return m


COLLECTORS = (cells, pins, dont_use, liberty_bench, tour_energy, area, stacks, missing, damage, goals, ci, ci_time,
              minmax)


def rows():
    out = []
    for collect in COLLECTORS:
        out += collect()
    return out


def _cell(s):
    return str(s).replace("|", "/").replace("\n", " ")


def text(rs):
    """The markdown of reports/not_met.md: a count, then one table per kind."""
    head = ["# What is not met", "",
            "Written by `python -m avens not-met` (run by `make` and `make test`; `.ci/run` prints it) from the build",
            "and the committed views and reports; the goals are `avens/requirements.py`, the limits `avens/gates.py`.",
            "One row per figure the spec or an issue asks for that the library does not meet yet; a row goes only when",
            "its figure is met.",
            "`make release` refuses while this list holds a row.", "",
            f"Rows: {len(rs)}.", ""]
    out = head + ["| kind | rows |", "|---|---|"]
    out += [f"| {title} | {sum(r['kind'] == k for r in rs)} |" for k, title in KINDS.items()]
    n = 0
    for k, title in KINDS.items():
        mine = [r for r in rs if r["kind"] == k]
        if not mine:
            continue
        out += ["", f"## {title}", "", "| # | what | measured | goal | source | re-measure |", "|---|---|---|---|---|---|"]
        for r in mine:
            n += 1
            out.append(f"| {n} | {_cell(r['what'])} | {_cell(r['measured'])} | {_cell(r['goal'])} | {r['source']} | "
                       f"`{r['command']}` |")
    return "\n".join(out) + "\n"


def read_rows(path=PATH):
    """{kind: [(what, measured)]} of a not-met list file as text() writes it (each cell as _cell wrote it).  A
    file missing or that is not one (no 'Rows: N.' line, a section no kind has, a table row before any
    section, fewer or more rows than it says: cut short) is one AvensError line naming it."""
    from .verify._run import report_error, report_text
    tool = "not-met list"
    text = report_text(path, tool)
    titles = {title: k for k, title in KINDS.items()}
    out, kind, n = {}, None, 0
    for line in text.splitlines():
        if line.startswith("## "):
            kind = titles.get(line[3:].strip())
            if kind is None:
                raise report_error(tool, path, f"section {line[3:].strip()!r} is no kind of the list")
            continue
        m = re.match(r"^\| (\d+) \| (.*?) \| (.*?) \| .*\|$", line)
        if m:
            if kind is None:
                raise report_error(tool, path, f"a row before any section: {line[:80]}")
            out.setdefault(kind, []).append((m.group(2), m.group(3)))
            n += 1
    said = re.search(r"^Rows: (\d+)\.$", text, re.M)
    if said is None or int(said.group(1)) != n:
        raise report_error(tool, path, f"it says {said.group(1) if said else 'no number of'} rows and holds {n} "
                           "(cut short?)")
    return out


def write(path=PATH):
    rs = rows()
    Path(path).write_text(text(rs))
    return path, rs


def count(path=PATH):
    """The row count of a not-met list file (its 'Rows: N.' line), or None if it is not one."""
    m = re.search(r"^Rows: (\d+)\.$", Path(path).read_text(), re.M) if Path(path).exists() else None
    return int(m.group(1)) if m else None
