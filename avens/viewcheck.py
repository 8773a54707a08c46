"""The view checks (issue 42): every view a library ships, checked against this build, in seconds once the
build exists.  `python -m avens check-views [--work DIR]` runs them on the views of this tree (libs/, lef/)
against its build/ and exits 1 with one line per finding; pytest runs them on the committed views
(tests/test_views.py, test_libbench.py, test_lef.py) and on damaged copies of the tree whose build/ is a
link to the project's (tests/test_view_damage.py).

- **Liberty**, every committed file (`liberty.committed_files`: every slice at every corner it has a file
  for, the goal libraries at tt and ss):
  - the independent bench (tb/libbench.py, which shares no code with the characterizer) of every cell.  A
    bench result in the build stands for the text it measured (`libcheck.keys`: the cell's group and the
    library's header); a cell whose text is not that one is benched again here, into the work folder.
    Every miss must be the row the not-met list holds for it, word for word, and every bench row of the
    list a miss, so a known miss passes only while it is what the list says;
  - each logic cell that fails its proof in this build is dont_use, and the file's dont_use rows are the
    list's;
  - every cell characterized in this build equals its group (`liberty.differences`), the whole file when
    every cell is (CI characterizes CI_CELLS of avens_s8; the whole-file comparison it cannot make is a
    not-met row);
  - the characterizer's shape (`liberty.shape_faults`); its cells, areas and pins those of the LEF.
- **Verilog**, every library: equal to the one regenerated from models/ and the committed tt Liberty, read
  by Yosys, and every module equal to its per-cell model on every input vector (Icarus).
- **LEF**, every library: equal to the one its layout gives in this build (build/lef/<lib>.lef, written by
  `python -m avens lef --build`, which checks it against the layout: `lef.check`).

What they do not catch is said in the README ("What CI checks of the views"): a table entry the bench's
points do not interpolate from, or one changed by less than its tolerance, unless the cell is
characterized in the run."""
import json
import re
import subprocess
import tempfile
import time
from pathlib import Path

from . import AvensError, ROOT
from .cells import CELLS, function


def build_lef(lib, build=None):
    """The LEF of lib that this build's layout gives (make test writes it: python -m avens lef --build)."""
    return Path(build or ROOT / "build") / "lef" / f"{lib}.lef"


def _top(lib, cell):
    return f"{lib}__{cell}"


def bench_results(lib, corner, path, work, build=None, lb=None):
    """{cell: bench result} of every cell of the Liberty file at path: the build's result when it was made on
    this text (its key), else a run of the bench on this file now, in work (libcheck.bench).  A cell without
    an extraction in the build is a result with an error.  lb: the file parsed, when it is already."""
    from . import libcheck
    build = Path(build or ROOT / "build")
    key = libcheck.keys(lb if lb is not None else Path(path))
    out = {}
    for cell in CELLS:
        p = libcheck.result_path(lib, cell, corner, build)
        r = libcheck.read_result(p) if p.exists() else None
        if r is not None and r.get("key") is not None and r.get("key") == key.get(_top(lib, cell)):
            out[cell] = r
            continue
        pex = build / lib / cell / "pex" / f"{_top(lib, cell)}_pex.spice"
        if not pex.exists():
            out[cell] = {"liberty": Path(path).name, "cell": cell, "rows": [],
                         "error": f"no extraction of {_top(lib, cell)} in this build (python -m avens verify {cell} {lib})"}
            continue
        d = Path(work) / lib / corner / cell
        d.mkdir(parents=True, exist_ok=True)
        out[cell] = dict(libcheck.bench(path, cell, pex, d / "bench", d / "bench.json"), rebenched=True)
    return out


def _list_rows(rows, kind, name):
    """The (what, measured) rows of a kind the not-met list (notmet.read_rows) holds for the Liberty file name."""
    return {(w, m) for w, m in rows.get(kind, []) if w.startswith(f"{name}: ")}


def liberty_findings(lib, corner, path, work, build=None, listed=None):
    """What is wrong with one Liberty file (module doc): one line each."""
    from . import notmet
    from .export import lef
    from .export.liberty import _library, dont_use, shape_faults
    build = Path(build or ROOT / "build")
    listed = notmet.read_rows(Path(listed or ROOT / "reports" / "not_met.md"))          # read once, for both kinds
    name = Path(path).name
    text = Path(path).read_text()
    lb = _library(text, name)                              # read once, handed to each check
    out = [f"{name}: {f}" for f in shape_faults(lb, corner, name)]
    # the bench
    res = bench_results(lib, corner, path, work, build, lb)
    for cell, r in res.items():
        if r.get("error"):
            out.append(f"{name}: {cell}: the bench did not run: {r['error']}")
    have = {(notmet._cell(r["what"]), notmet._cell(r["measured"])) for r in notmet.liberty_bench(res={(lib, corner): res})}
    want = _list_rows(listed, "liberty", name)
    for what, measured in sorted(have - want):
        out.append(f"{what}: the bench finds {measured}" + (" (the not-met list says otherwise)"
                                                          if any(w == what for w, _ in want) else
                                                          " (not a row of the not-met list)"))
    for what, measured in sorted(want - have):
        if not any(w == what for w, _ in have):
            out.append(f"{what}: a row of the not-met list ({measured}) that the bench no longer finds")
    # dont_use: a cell failing its proof has no timing; the file's dont_use rows are the list's
    marked = dont_use(lb)
    for cell in CELLS:
        rp = build / lib / cell / "result.json"
        if function(cell)["check"] != "logic":
            continue
        if not rp.exists():
            out.append(f"{name}: {cell} is not proven in this build (python -m avens verify {cell} {lib})")
        elif not json.loads(rp.read_text())["ok"] and _top(lib, cell) not in marked:
            out.append(f"{name}: {cell} fails its proof but has timing")
    have = {(notmet._cell(r["what"]), notmet._cell(r["measured"])) for r in notmet.dont_use_rows(Path(path), marked)}
    want = _list_rows(listed, "dont_use", name)
    out += [f"{w}: dont_use ({m}), not a row of the not-met list" for w, m in sorted(have - want)]
    out += [f"{w}: a dont_use row of the not-met list that the file does not mark" for w, m in sorted(want - have)]
    # what this build characterized
    out += [f"{name}: {d}" for d in regeneration(lib, corner, text, build, lb)]
    # the LEF's cells, areas and pins
    lef_path = ROOT / "lef" / f"{lib}.lef"
    macros = lef.parse_macros(lef_path.read_text(), lef_path.name) if lef_path.exists() else {}
    cells = {str(c.args[0]).strip('"'): c for c in lb.get_groups("cell")}
    if set(cells) != set(macros):
        out.append(f"{name}: cells {sorted(set(cells) ^ set(macros))[:4]} are not in both it and {lef_path.name}")
    for top in sorted(set(cells) & set(macros)):
        c, m = cells[top], macros[top]
        if abs(c["area"] - m["size"][0] * m["size"][1] / 1e6) >= 0.01:
            out.append(f"{name}: {top} area {c['area']} vs {lef_path.name} {m['size'][0] * m['size'][1] / 1e6:.4g}")
        pins = {str(p.args[0]).strip('"') for p in c.get_groups("pin")}
        if pins != set(m["pins"]):
            out.append(f"{name}: {top} pins {sorted(pins)} vs {lef_path.name} {sorted(m['pins'])}")
        if {str(p.args[0]).strip('"') for p in c.get_groups("pg_pin")} != {"VPWR", "VGND", "VPB", "VNB"}:
            out.append(f"{name}: {top} pg_pins are not VPWR, VGND, VPB, VNB")
    return out


def regeneration(lib, corner, text, build=None, lb=None):
    """Where a Liberty text differs from what this build's characterization gives: the whole file when every
    cell is characterized at corner, else each characterized cell's group (liberty.differences); lb: the
    text parsed, when it is already."""
    from .export.liberty import _library, cell_text, differences, library_text
    build = Path(build or ROOT / "build")
    done = [c for c in CELLS if (build / lib / c / "char" / f"{corner}.json").exists()]
    if len(done) == len(CELLS):
        diff = differences(text, library_text(lib, corner))
        return [f"differs from the characterization (committed vs regenerated): {diff}"] if diff else []
    committed = {str(c.args[0]).strip('"'): str(c) for c in _library(lb or text, "text").get_groups("cell")}
    out = []
    for cell in done:
        fresh = str(_library(f"library(x) {{\n{cell_text(lib, corner, cell)}\n}}\n", "regenerated").get_groups("cell")[0])
        if _top(lib, cell) not in committed:
            out.append(f"{cell}: no group, and this build characterized it")
            continue
        diff = differences(committed[_top(lib, cell)], fresh)
        if diff:
            out.append(f"{cell} differs from its characterization (committed vs regenerated): {diff}")
    return out


def model_mismatches(lib, path, work):
    """Icarus: every module of the library Verilog at path against its per-cell model (models/<cell>.v) on all
    input vectors; the lines it prints (MISMATCH <cell> <out> <vector>, then ERRORS <n>)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tb = ["`timescale 1ns/1ps", "module tb;", "  integer errs = 0;"]
    body = []
    for k, cell in enumerate(CELLS):
        fn = function(cell)
        if not fn["outputs"]:
            continue
        ins, outs = fn["inputs"], fn["outputs"]
        tb += [f"  reg [{len(ins) - 1 if ins else 0}:0] v{k};"] + [f"  wire m{k}_{o}, l{k}_{o};" for o in outs]
        conn = lambda pre: ", ".join([f".{p}(v{k}[{n}])" for n, p in enumerate(ins)] +    # noqa: E731
                                     [f".{o}({pre}{k}_{o})" for o in outs])
        tb += [f"  {cell} M{k} ({conn('m')});", f"  {lib}__{cell} L{k} ({conn('l')});"]
        body += [f"    for (i = 0; i < {2 ** len(ins)}; i = i + 1) begin v{k} = i; #1;"]
        body += [f"      if (m{k}_{o} !== l{k}_{o}) begin errs = errs + 1; $display(\"MISMATCH {cell} {o} %b\", v{k}); end"
                 for o in outs] + ["    end"]
    tb += ["  integer i;", "  initial begin"] + body + ['    $display("ERRORS %0d", errs);', "    $finish;", "  end", "endmodule"]
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    models = [str(ROOT / "models" / f"{c}.v") for c in CELLS]
    r = subprocess.run(["iverilog", "-o", str(work / "tb.vvp"), str(work / "tb.v"), str(path), *models],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise AvensError(f"iverilog cannot compile {Path(path).name} with the models: {r.stderr.strip()[-300:]}")
    r = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True)
    got = [x for x in r.stdout.splitlines() if x.startswith(("MISMATCH", "ERRORS"))]
    if not got or not got[-1].startswith("ERRORS "):
        raise AvensError(f"vvp on {Path(path).name}: no ERRORS line (cut short?): {r.stdout.strip()[-300:]}")
    return got


def verilog_findings(lib, work):
    """What is wrong with a library's Verilog: not the regenerated text, not read by Yosys, a module that is
    not its cell's model (Icarus)."""
    from .export import verilog
    path = verilog.path(lib)
    if not path.exists():
        return [f"{lib}.v: missing"]
    out = []
    fresh = verilog.library_text(lib)
    if path.read_text() != fresh:
        out.append(f"{path.name}: differs from the regenerated Verilog at {first_difference(path.read_text(), fresh)}")
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog -specify -lib {path}"], capture_output=True, text=True)
    if r.returncode != 0:
        out.append(f"{path.name}: Yosys cannot read it: {r.stderr.strip()[-200:]}")
    got = model_mismatches(lib, path, Path(work) / "verilog" / lib)
    if got != ["ERRORS 0"]:
        out.append(f"{path.name}: modules differ from their cells' models: " + "; ".join(got[:4]))
    return out


def lef_findings(lib, build=None):
    """The committed LEF of lib against the one this build's layout gives."""
    from .export import lef
    fresh = build_lef(lib, build)
    if not fresh.exists():
        return [f"{lib}.lef: no regenerated LEF in this build ({fresh.relative_to(fresh.parents[2])}: "
                f"python -m avens lef --build {lib})"]
    committed = lef.path(lib)
    if not committed.exists():
        return [f"{lib}.lef: missing"]
    if committed.read_text() == fresh.read_text():
        return []
    return [f"{lib}.lef: differs from what the layout gives at {first_difference(committed.read_text(), fresh.read_text())}"]


def first_difference(a, b):
    """'line N: <a's line> vs <b's line>' of the first line where two texts differ (<end> past one's end)."""
    a, b = a.splitlines(), b.splitlines()
    k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    return (f"line {k + 1}: {(a[k] if k < len(a) else '<end>').strip()!r} vs "
            f"{(b[k] if k < len(b) else '<end>').strip()!r}")


def findings(work, build=None, listed=None, progress=print):
    """Every finding of every view of every library (module doc), with progress lines (k of n, elapsed)."""
    from .export.liberty import committed_files
    from .slices import ALL
    t0 = time.time()
    files = committed_files()
    steps = [("Liberty", f) for f in files] + [("Verilog", lib) for lib in ALL] + [("LEF", lib) for lib in ALL]
    out = []
    for k, (kind, x) in enumerate(steps, 1):
        if kind == "Liberty":
            got = liberty_findings(*x, work, build, listed)
            what = x[2].name
        elif kind == "Verilog":
            got, what = verilog_findings(x, work), f"{x}.v"
        else:
            got, what = lef_findings(x, build), f"{x}.lef"
        out += got
        progress(f"[{k}/{len(steps)}, {time.time() - t0:.0f} s] {what}: {len(got)} finding(s)")
    return out


def main(args):
    """check-views [--work DIR]: exit 1 with every finding, 0 when there is none."""
    if args not in ([], ["--work", *args[1:2]]) or len(args) == 1:
        raise AvensError("usage: python -m avens check-views [--work DIR]")
    work = Path(args[1]) if args else Path(tempfile.mkdtemp(prefix="avens-views-"))
    found = findings(work)
    for f in found:
        print(f"FINDING {f}")
    print(f"view checks of {ROOT}: {len(found)} finding(s)")
    return 1 if found else 0


def names_of(found):
    """The Liberty, Verilog and LEF file names the findings name (for a test to see which damage was caught)."""
    return {m.group(0) for f in found for m in [re.match(r"[\w.]+\.(lib|v|lef)\b", f)] if m}
