"""Every min() and max() of the flow (avens/) and of the independent bench (tb/), issue 44: a figure (a value
written to a view or a report, or judged by a gate) names the check in tests/test_minmax.py that fails when
that min and max change places; anything else says why it is no figure.  tests/test_minmax.py finds every
call (sites()), requires each to be classified here, runs each check on the code as it is (unequal inputs, in
both orders) and again with its call swapped in the loaded module (swapped()), where it must fail.  A figure
with no check yet is a row of reports/not_met.md (open_sites())."""
import ast
import contextlib
import functools
import importlib
import sys
from pathlib import Path

from . import ROOT

SCOPE = ("avens", "tb")


def _calls(tree):
    """(qualified name of the enclosing def or class, call node) for every min()/max() call, in source order."""
    out = []

    def walk(node, names):
        for ch in ast.iter_child_nodes(node):
            if isinstance(ch, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                walk(ch, names + [ch.name])
                continue
            if isinstance(ch, ast.Call) and isinstance(ch.func, ast.Name) and ch.func.id in ("min", "max"):
                out.append((".".join(names) or "<module>", ch))
            walk(ch, names)
    walk(tree, [])
    return out


def sites(root=ROOT):
    """{site id: (file, qualified name, line, column)}; a site id is `<file>:<qualified name>: <call>` (the call
    as ast.unparse writes it), with ` #2`, ` #3` after a call written alike in the same def."""
    return dict(_sites(str(root)))


@functools.lru_cache(maxsize=4)
def _sites(root):
    out = {}
    for top in SCOPE:
        for f in sorted((Path(root) / top).rglob("*.py")):
            rel = f.relative_to(root).as_posix()
            for qual, call in _calls(ast.parse(f.read_text())):
                sid, n = f"{rel}:{qual}: {ast.unparse(call)}", 1
                while (sid if n == 1 else f"{sid} #{n}") in out:
                    n += 1
                out[sid if n == 1 else f"{sid} #{n}"] = (rel, qual, call.lineno, call.col_offset)
    return tuple(out.items())


def classify(sid):
    """('figure', check name) | ('no figure', why) | ('open', why) | None for a site id."""
    rel, rest = sid.split(":", 1)
    qual = rest.split(":", 1)[0]
    for key in (sid, f"{rel}:{qual}:*", f"{rel}:*"):
        for kind, table in (("figure", FIGURE), ("no figure", NO_FIGURE), ("open", OPEN)):
            if key in table:
                return kind, table[key]
    return None


def open_sites(root=ROOT):
    """{site id: why} of the figures without a check yet (reports/not_met.md rows)."""
    return {s: c[1] for s in sites(root) for c in [classify(s)] if c and c[0] == "open"}


def module(rel):
    """The loaded module of a file: avens.* by name, a bench script (tb/) by its file name, as its tests do."""
    if rel.startswith("tb/"):
        if str(ROOT / "tb") not in sys.path:
            sys.path.insert(0, str(ROOT / "tb"))
        return importlib.import_module(Path(rel).stem)
    return importlib.import_module(rel[:-3].replace("/", "."))


@contextlib.contextmanager
def swapped(site, root=ROOT):
    """The site's top-level def (or class) replaced, in its loaded module, by one compiled from its source with
    that min() made max() or max() made min(); the original is put back on leaving."""
    rel, qual, line, col = sites(root)[site]
    mod = module(rel)
    tree = ast.parse(Path(mod.__file__).read_text())
    name = qual.split(".")[0]
    top = next(n for n in tree.body if isinstance(n, (ast.FunctionDef, ast.ClassDef)) and n.name == name)
    call = next(n for n in ast.walk(top) if isinstance(n, ast.Call) and (n.lineno, n.col_offset) == (line, col))
    call.func.id = {"min": "max", "max": "min"}[call.func.id]
    old = mod.__dict__[name]
    exec(compile(ast.Module(body=[top], type_ignores=[]), mod.__file__, "exec"), mod.__dict__)
    try:
        yield mod
    finally:
        mod.__dict__[name] = old


GEOMETRY = "layout geometry (box extents, pad and track positions): DRC and LVS judge what it draws"
SETUP = ("simulation set-up (a window, a time step, a ramp, a search bracket): it sets how a figure is measured, "
         "not the figure; a bracket too short is reported by its own check")
THREADS = "a worker count (at most 2, or the cores there are)"

# a figure: the check (tests/test_minmax.py check_<name>) that fails when it is swapped
FIGURE = {
    "avens/characterize.py:arc_tables: max((v[0] for v in vals))": "arc_tables",
    "avens/characterize.py:arc_tables: max((v[1] for v in vals))": "arc_tables",
    "avens/characterize.py:disable_arcs: max(pts[si, orise])": "disable_arcs",
    "avens/characterize.py:keep_largest: max(d.get(key, 0.0), value)": "keep_largest",
    "avens/characterize.py:limits: max(slews)": "limits",
    "avens/characterize.py:limits.worst: max((a[n][s][li] for a in mine if pins is None or a['pin'] in pins for n in "
    "('rise_transition', 'fall_transition') for s in range(k + 1)), default=0.0)": "limits",
    "avens/characterize.py:limits: min(tr.get(a['pin'], lim), slews[k])": "limits",
    "avens/characterize.py:physical: max(slews)": "physical",
    "avens/characterize.py:physical: min(row)": "physical",
    "avens/characterize.py:physical: min(row) #2": "physical",
    "avens/characterize.py:monotonic: max(row[:li + 1])": "monotonic",
    "avens/characterize.py:monotonic: max([margin] + [x / y - 1 for rn, ro in zip(new, a[n]) for x, y in zip(rn, ro) "
    "if y > 0])": "monotonic",
    "avens/characterize.py:disable_delay: max((k for k in range(len(t)) if start <= t[k] <= start + win and "
    "r[k] >= DISABLED), default=None)": "disable_delay",
    "avens/characterize.py:instance: max((k for k, _ in edges))": "instance_charge",
    "avens/characterize.py:worst_spot: max(rows, key=lambda r: r[4], default=None)": "worst_spot",
    "avens/characterize.py:bilinear:*": "bilinear",
    "avens/checks.py:keep_worst_level: min(lv['high'], val)": "worst_level",
    "avens/checks.py:keep_worst_level: max(lv['low'], val)": "worst_level",
    "avens/checks.py:nearest: min(range(len(t)), key=lambda n: abs(t[n] - x))": "nearest",
    "avens/checks.py:slowest_arc: max((a for a in arcs if inp in (None, a[1]) and out in (None, a[3])), "
    "key=lambda a: a[0], default=None)": "slowest_arc",
    "avens/checks.py:cycle_energy: max(1, n - 1)": "cycle_energy",
    "avens/block.py:compare: max(worst, abs(v[o] - VDD * x) / VDD)": "block_compare",
    "avens/stack.py:delays: max(arcs, default=None)": "stack_delays",
    "avens/stack.py:delays: max(sel, default=None)": "stack_delays",
    "avens/stack.py:_levels:*": "stack_levels",
    "avens/vmin.py:slowdown: max(n0 / i_n, p0 / i_p)": "vmin_slowdown",
    "avens/export/liberty.py:header: max(slews)": "liberty_limits",
    "avens/export/liberty.py:cell_group: max(slews)": "liberty_limits",
    "avens/export/liberty.py:_max_capacitance: max(data['loads'])": "liberty_limits",
    "avens/export/liberty.py:sequential_cell: max(data['slews'])": "liberty_limits",
    "avens/export/liberty.py:same_number: max(abs(rx), abs(ry))": "same_number",
    "avens/export/verilog.py:_ns: max(sig(x), 0.0)": "verilog_ns",
    "avens/libcheck.py:_worst:*": "bench_worst",
    "avens/libcheck.py:worst_ratio:*": "bench_worst",
    "avens/longchannel.py:costliest:*": "longchannel",
    "avens/longchannel.py:leak_worst:*": "longchannel",
    "avens/notmet.py:best_tg:*": "best_tg",
    "avens/compare.py:_row:*": "compare_row",
    "avens/compare.py:liberty_delay: max(vals)": "compare_liberty_delay",
    "avens/datasheet.py:worst_figures:*": "datasheet",
    "avens/datasheet.py:worst_figures.worst:*": "datasheet",
    "avens/datasheet.py:span_ns:*": "datasheet",
    "avens/retarget.py:change_span:*": "retarget",
    "avens/retarget.py:slowest:*": "retarget",
    "tb/libbench.py:slowest:*": "bench_states",
    "tb/libbench.py:fastest:*": "bench_states",
    "tb/libbench.py:largest:*": "bench_states",
    "tb/libbench.py:energy_scale:*": "bench_scales",
    "tb/libbench.py:leak_scale:*": "bench_scales",
    "tb/libbench.py:limit_slews:*": "bench_limit_slews",
    "tb/libbench.py:input_slew:*": "bench_limit_slews",
    "tb/libbench.py:limit_rows:*": "bench_limit_rows",
    "tb/libbench_seq.py:bracket:*": "seq_bracket",
    "tb/libbench_seq.py:extent:*": "seq_bracket",
    "tb/libbench_seq.py:constraint_step:*": "seq_limits",
    "tb/libbench_seq.py:later:*": "seq_limits",
    "tb/libbench_seq.py:off_rail:*": "seq_limits",
}

# no figure: why (a whole file or def only where all it computes is geometry or a choice of points)
NO_FIGURE = {
    "avens/rows.py:*": GEOMETRY,
    "avens/compact.py:*": GEOMETRY,
    "avens/layout.py:*": GEOMETRY,
    "avens/assemble.py:*": GEOMETRY,
    "avens/slices.py:_rows_slice:*": GEOMETRY,
    "avens/viewcheck.py:first_difference: min(len(a), len(b))": "where two texts first differ (a line number in "
                                                                  "a finding), no figure",
    "avens/export/lef.py:merged:*": GEOMETRY + " (a pin's LEF shapes; tests/test_lef.py holds them to the layout)",
    "avens/stack.py:_gap:*": GEOMETRY,
    "avens/stack.py:Stack._power:*": GEOMETRY,
    "avens/stack.py:Stack._z:*": GEOMETRY,
    "avens/stack.py:Stack._links:*": "the order in which the stack's router links its nets (LVS judges the result)",
    "avens/mutate.py:li_spacing_cut:*": "where a damaged copy is cut (the damaged-copy suite judges that it is caught)",
    "avens/characterize.py:characterize: max(slews)": SETUP,
    "avens/characterize.py:window: max(1.0, max(loads or LOADS) / LOAD)": SETUP,
    "avens/characterize.py:window: max(loads or LOADS)": SETUP,
    "avens/characterize.py:window: max(slews)": SETUP,
    "avens/sequential.py:_instances: min(slews)": SETUP,
    "avens/sequential.py:_constraint_cases: min(slews)": SETUP,
    "avens/sequential.py:_constraint_cases: max((v for arc in nominal.values() for vals in arc.values() for v in vals))":
        SETUP,
    "avens/sequential.py:_constraint_cases: min(SPAN * win, rc / 2 + rd / 2 + 3 * dmax)": SETUP,
    "avens/sequential.py:_pulse_cases: min(slews)": SETUP,
    "avens/sequential.py:bisections: min(win / MAXSTEP, _ramp(max(slews)) / RAMP_STEPS)": SETUP,
    "avens/sequential.py:bisections: max(slews)": SETUP,
    "avens/longchannel.py:run: min(2, os.cpu_count())": THREADS,
    "avens/vmin.py:run: min(2, os.cpu_count())": THREADS,
    "tb/libbench.py:grid_points:*": "which table points the bench simulates (the grid's first, a middle and its last)",
    "tb/libbench.py:time_marks: max(r / 10, win / 20000)": SETUP,
    "tb/libbench.py:combinational: max(big, lookup(table(t.get_group(d)), slew, loads0[o]) + lookup(table(t.get_group(s)), "
    "slew, loads0[o]))": SETUP + " (the bench's window: the slowest delay and transition the Liberty gives)",
    "tb/libbench_seq.py:Seq.c2q: max(big, lookup(table(arc.get_group(dn)), slew, load) + "
    "lookup(table(arc.get_group(sn)), slew, load))": SETUP,
    "tb/libbench_seq.py:Seq.transparent: max(big, lookup(table(arc.get_group(dn)), slew, load) + "
    "lookup(table(arc.get_group(sn)), slew, load))": SETUP,
    "tb/libbench_seq.py:Seq.constraints: min(stop / STEPS, self.c2q(clock_arc, sc, load) / CONSTRAINT_STEPS)": SETUP,
    "tb/libbench_seq.py:Seq._constraint: max((abs(o) for o in offs))": SETUP,
    "tb/libbench_seq.py:Seq.min_period: max(pers)": SETUP,
    "tb/libbench_seq.py:Seq.min_period: min(pers)": SETUP,
    "tb/libbench_seq.py:Seq.pulse: max(ws)": SETUP,
    "tb/libbench_seq.py:Seq.pulse: min(ws)": SETUP,
    "tb/size_adder.py:*": "the sizing script's own printout (make sizing; not run by CI)",
}

# a figure without a check yet: a row of reports/not_met.md
OPEN = {}
