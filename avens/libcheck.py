"""The independent Liberty bench over the library (issue 23, SPEC 10): runs tb/libbench.py, which shares no
code with the characterizer, on every cell of a committed Liberty file and gathers what it finds.

- `python -m avens libcheck LIB CORNER [CELL...]`: every cell (or those named) against
  libs/<lib>/lib/<lib>__<conditions>.lib, from this build's extraction, in one bench process, into
  build/<lib>/<cell>/bench/<corner>.json (the bench's own run folder beside it);
- `python -m avens libcheck-report`: reports/libcheck.md (per library, corner and entry type the values
  compared and the worst ratio; every miss with its numbers) and build/bench/<entry>.json, written for an entry
  type only when every cell of every committed Liberty file was benched (what CI runs).

Every miss is a row of the not-met list (avens/notmet.py, `misses`), one per Liberty file, cell and entry
type, with the worst ratio."""
import json
import subprocess
import sys
import time
from pathlib import Path

from . import AvensError, ROOT
from .gates import LIBERTY_TOL
from .requirements import LIBERTY_ENTRIES

BENCH = ROOT / "tb" / "libbench.py"
REPORT = ROOT / "reports" / "libcheck.md"


def result_path(lib, cell, corner, build=ROOT / "build"):
    return Path(build) / lib / cell / "bench" / f"{corner}.json"


def entry_path(entry, build=ROOT / "build"):
    """build/bench/<entry>.json: the record that this run compared a Liberty entry type (write_entries)."""
    return Path(build) / "bench" / f"{entry.replace('/', '_').replace(' ', '_')}.json"


def keys(liberty):
    """{cell group name: key} of a Liberty file: a digest of what the bench reads of it for that cell, the
    library's own attributes and groups (units, thresholds, templates, operating conditions) and the cell's
    group, each as liberty-parser prints it.  A bench result carries the key of the text it measured
    (stamp): it stands for that text only, and a cell whose group or library header changed is benched again
    (avens/viewcheck.py)."""
    import hashlib
    from liberty.types import Group
    from .export.liberty import _library
    lb = _library(liberty if isinstance(liberty, Group) else Path(liberty), None)
    cells = [g for g in lb.groups if g.group_name == "cell"]
    head = Group(lb.group_name, lb.args, lb.attributes, [g for g in lb.groups if g.group_name != "cell"], lb.defines)
    head = hashlib.sha256(str(head).encode()).hexdigest()
    return {str(g.args[0]).strip('"'): hashlib.sha256((head + str(g)).encode()).hexdigest() for g in cells}


def stamp(out, key):
    """Write the key of the Liberty text a bench result measured into the result (out, a bench JSON)."""
    r = json.loads(Path(out).read_text())
    r["key"] = key
    Path(out).write_text(json.dumps(r, indent=1))


def run(lib, corner, cells):
    """Bench cells of lib against its committed Liberty at corner, in one bench process; their json paths."""
    from .export.liberty import lib_path
    liberty = lib_path(lib, corner)
    if not liberty.exists():
        raise AvensError(f"no committed Liberty {liberty.relative_to(ROOT)}")
    jobs, outs = [], []
    for cell in cells:
        pex = ROOT / "build" / lib / cell / "pex" / f"{lib}__{cell}_pex.spice"
        out = result_path(lib, cell, corner)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.unlink(missing_ok=True)
        outs.append(out)
        if not pex.exists():
            out.write_text(json.dumps({"liberty": liberty.name, "cell": cell, "rows": [],
                                       "error": f"no extraction of {lib}__{cell} (python -m avens verify {cell} {lib})"}))
            continue
        jobs.append({"cell": cell, "pex": str(pex), "work": str(out.parent / corner), "out": str(out)})
    if jobs:
        jf = ROOT / "build" / lib / f"bench_{corner}_jobs.json"
        jf.write_text(json.dumps(jobs, indent=1))
        subprocess.run([sys.executable, str(BENCH), str(liberty), str(jf)])
    key = keys(liberty)
    for out, cell in zip(outs, cells):
        if not out.exists():
            raise AvensError(f"the bench left no result for {lib}__{cell} at {corner}")
        stamp(out, key.get(f"{lib}__{cell}"))
    return outs


def bench(liberty, cell, pex, workdir, out):
    """tb/libbench.py on one cell of a Liberty file (committed or a damaged copy): its result dict."""
    out = Path(out)
    out.unlink(missing_ok=True)
    p = subprocess.run([sys.executable, str(BENCH), str(liberty), cell, str(pex), str(workdir), str(out)],
                       capture_output=True, text=True)
    if not out.exists():
        raise AvensError(f"the bench left no result for {cell} in {Path(liberty).name}: "
                         f"{(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    read_result(out)
    top = f"{Path(liberty).name.split('__', 1)[0]}__{cell}"
    stamp(out, keys(liberty).get(top))
    return read_result(out)


ROW_KEYS = {"entry": str, "what": str, "ok": bool}


def read_result(path):
    """One bench result (tb/libbench.py's JSON: liberty, cell, rows, and dont_use or error when it has no
    rows).  A file missing, cut short (not JSON), without its rows, with no rows and no reason, or with a row
    lacking its entry, name or boolean verdict, or with a number that is not one, is one AvensError line
    naming it, never a pass."""
    from .verify._run import report_error, report_json
    path = Path(path)
    tool = f"the bench's result for {'/'.join(path.parts[-4:-2])}"
    r = report_json(path, tool)
    if not isinstance(r, dict) or not isinstance(r.get("liberty"), str) or not isinstance(r.get("rows"), list):
        raise report_error(tool, path, "no liberty or rows")
    if not r["rows"] and "dont_use" not in r and not r.get("error"):
        raise report_error(tool, path, "no rows, and neither dont_use nor an error to say why")
    for k, row in enumerate(r["rows"]):
        if not isinstance(row, dict) or any(not isinstance(row.get(key), t) for key, t in ROW_KEYS.items()):
            raise report_error(tool, path, f"row {k} lacks its " + "/".join(ROW_KEYS) + f": {str(row)[:80]}")
        num = [key for key in ("lib", "sim", "ratio", "err") if row.get(key) is not None
               and (isinstance(row[key], bool) or not isinstance(row[key], (int, float)))]
        if num:
            raise report_error(tool, path, f"row {k} ({row['what']}): {num[0]} {row[num[0]]!r} is not a number")
    return r


def results(build=ROOT / "build"):
    """{(lib, corner): {cell: bench result}} of every bench result in the build (read_result)."""
    out = {}
    for p in sorted(Path(build).glob("*/*/bench/*.json")):
        lib, cell, corner = p.parts[-4], p.parts[-3], p.stem
        out.setdefault((lib, corner), {})[cell] = read_result(p)
    return out


def misses(build=ROOT / "build"):
    """[(liberty file, cell, entry, n missed, n compared, worst row)] of every bench result in the build;
    a cell the bench could not run is one miss of entry 'bench' with its error."""
    return missed(results(build))


def missed(res):
    """misses() of {(lib, corner): {cell: bench result}} (results(), or what avens/viewcheck.py gathers)."""
    out = []
    for (lib, corner), cells in sorted(res.items()):
        for cell, r in cells.items():
            if r.get("error"):
                out.append((r["liberty"], cell, "bench", 1, 0, {"what": "bench run", "note": r["error"], "lib": None,
                                                                  "sim": None, "ratio": None, "point": None}))
                continue
            by = {}
            for row in r["rows"]:
                by.setdefault(row["entry"], []).append(row)
            for entry, rows in by.items():
                bad = [x for x in rows if not x["ok"]]
                if bad:
                    out.append((r["liberty"], cell, entry, len(bad), len(rows), _worst(bad)))
    return out


def _worst(rows):
    """The row farthest from agreement: the largest error over its tolerance (err); rows with a verdict
    but no number (a sense, a bracket that fails) first."""
    return max(rows, key=lambda x: float("inf") if x.get("err") is None else x["err"])


def worst_ratio(rows):
    """Liberty / bench of the graded row with the largest error, or None when no row has both."""
    graded = [x for x in rows if x.get("err") is not None and x.get("ratio") is not None]
    return max(graded, key=lambda x: x["err"])["ratio"] if graded else None


def describe(row):
    """One line of a bench row: what, where, Liberty / bench = ratio, and its note."""
    pt = f" at {tuple(row['point'])}" if row.get("point") else ""
    nums = ""
    if row.get("lib") is not None or row.get("sim") is not None:
        f = lambda v: "n/a" if v is None else f"{v:.4g}"                # noqa: E731
        nums = f": Liberty {f(row.get('lib'))} / bench {f(row.get('sim'))}"
        if row.get("ratio") is not None:
            nums += f" = {row['ratio']:.3g}"
    note = f" ({row['note']})" if row.get("note") else ""
    return f"{row['what']}{pt}{nums}{note}"


def coverage(build=ROOT / "build", libs_dir=None):
    """{(lib, corner): (cells benched, cells)} for every committed Liberty file (make test benches them all)."""
    from .cells import CELLS
    from .export.liberty import committed_files
    return {(lib, c): (sum(result_path(lib, cell, c, build).exists() for cell in CELLS), len(CELLS))
            for lib, c, _ in committed_files(libs_dir)}


def write_entries(build=ROOT / "build"):
    """build/bench/<entry>.json for each Liberty entry type, when every cell of every committed Liberty file
    has been benched: the count of values compared and missed."""
    (Path(build) / "bench").mkdir(parents=True, exist_ok=True)
    full = all(n == m for n, m in coverage(build).values())
    written = []
    res = results(build)
    for entry in LIBERTY_ENTRIES:
        p = entry_path(entry, build)
        if not full:
            p.unlink(missing_ok=True)
            continue
        rows = [row for cells in res.values() for r in cells.values() for row in r["rows"] if row["entry"] == entry]
        if not rows:
            p.unlink(missing_ok=True)
            continue
        p.write_text(json.dumps({"entry": entry, "compared": len(rows), "missed": sum(not r["ok"] for r in rows)}))
        written.append(p)
    return written


def report(build=ROOT / "build", path=REPORT):
    """reports/libcheck.md from every bench result in the build."""
    res = results(build)
    head = ["# Independent Liberty bench", "",
            "Written by `python -m avens libcheck-report` (`make test` and `make libcheck` run the bench on every "
            "cell of every committed Liberty file; `make` on avens_s8, avens_s10 and avens_s12 at tt and ss). The bench (`tb/libbench.py`, `tb/libbench_seq.py`, decks `tb/libbench/`) shares no code "
            "with the characterizer: it reads each Liberty's own units, thresholds, slew derate and limits, drives "
            "every input with an ideal ramp and re-measures the cell's R+C extraction at points between the "
            "table's grid points and at the limits, in every side-input state.", "",
            "Tolerances (`avens/gates.py` LIBERTY_TOL): " + ", ".join(f"{k} {v:.0%}" for k, v in LIBERTY_TOL.items())
            + ". Ratio: Liberty / bench, of the value farthest outside its tolerance (energies: against the larger "
            "of the bench's energy and the switching energy, so a ratio of two near-zero energies can be large "
            "and pass; constraints: the bench brackets the Liberty's value by one step each side). Timing against the worst side state, energy against "
            "the mean over the states that make the same output edges.", ""]
    out = head + ["| library | corner | entry | compared | missed | worst ratio |", "|---|---|---|---|---|---|"]
    for (lib, corner), cells in sorted(res.items()):
        by = {}
        errors = [c for c, r in cells.items() if r.get("error")]
        for r in cells.values():
            for row in r["rows"]:
                by.setdefault(row["entry"], []).append(row)
        for entry in LIBERTY_ENTRIES:
            rows = by.get(entry, [])
            if not rows:
                continue
            worst = worst_ratio(rows)
            out.append(f"| {lib} | {corner} | {entry} | {len(rows)} | {sum(not x['ok'] for x in rows)} | "
                       f"{'n/a' if worst is None else f'{worst:.3g}'} |")
        if errors:
            out.append(f"| {lib} | {corner} | bench run | {len(cells)} | {len(errors)} | not run: {', '.join(errors)} |")
    ms = misses(build)
    out += ["", f"## Misses ({len(ms)} cell-entries, {sum(m[3] for m in ms)} values)", "",
            "| Liberty | cell | entry | missed / compared | worst |", "|---|---|---|---|---|"]
    for liberty, cell, entry, n, of, worst in ms:
        out.append(f"| {liberty} | {cell} | {entry} | {n} / {of} | {describe(worst).replace('|', '/')} |")
    Path(path).write_text("\n".join(out) + "\n")
    return path


def main(args):
    """libcheck SLICE CORNER [CELL...]: every cell (or those named) against the committed Liberty; a stamp
    build/<slice>/bench_<corner>.json lists what ran."""
    from .cells import CELLS, function
    t = time.time()
    lib, corner, cells = args[0], args[1], args[2:] or list(CELLS)
    for c in cells:
        function(c)
    got = {o.parent.parent.name: json.loads(o.read_text()) for o in run(lib, corner, cells)}
    bad = sum(not x["ok"] for r in got.values() for x in r["rows"])
    errors = [c for c, r in got.items() if r.get("error")]
    if cells == list(CELLS):
        (ROOT / "build" / lib / f"bench_{corner}.json").write_text(json.dumps({"cells": cells}))
    print(f"{lib} {corner}: independent bench of {len(cells)} cells, {bad} values outside tolerance"
          f"{', not run: ' + ', '.join(errors) if errors else ''} ({time.time() - t:.0f} s)")
    return 0
