"""The independent Liberty bench (issue 23, SPEC 10): tb/libbench.py shares no code with the characterizer,
make test runs it on every cell of every committed Liberty file (build/<lib>/<cell>/bench/<corner>.json), its
misses are rows of the not-met list, and each damaged Liberty copy is caught: a factor 2 on each entry type,
rise and fall swapped on one arc, a sense flipped, the `when` of two sense groups swapped, a sense group
dropped, a best side state put where the worst belongs, a max limit replaced by a min; and a table scaled to
just past the tolerance fails where just inside it passes."""
import ast
import json
import re
import subprocess

import pytest

from avens import ROOT, libcheck, notmet
from avens import gates, requirements as req
from avens.cells import CELLS, function
from avens.export.liberty import committed_files, dont_use, lib_path
from avens.slices import SLICES

CI = [(lib, c) for lib, c, _ in committed_files()]            # make test benches every committed Liberty file
BENCH_FILES = [ROOT / "tb" / "libbench.py", ROOT / "tb" / "libbench_seq.py"]


def test_the_bench_shares_no_code_with_the_characterizer():
    """The bench imports only the standard library, the Liberty parser, itself and the tolerances (data of avens/gates.py)."""
    allowed = {"argparse", "itertools", "json", "math", "os", "re", "string", "subprocess", "sys", "time", "pathlib",
               "liberty.parser", "avens.gates", "libbench", "libbench_seq"}
    for f in BENCH_FILES:
        tree = ast.parse(f.read_text())
        names = {a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names}
        names |= {n.module for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)}
        assert names <= allowed, f"{f.name} imports {sorted(names - allowed)}"


def _bench(lib, cell, corner):
    return json.loads(libcheck.result_path(lib, cell, corner).read_text())


@pytest.mark.parametrize("lib,corner", CI)
def test_every_cell_is_benched(lib, corner):
    """Every cell of every committed Liberty file (every slice at every corner it has a file for, the goal
    libraries at tt and ss) has a bench result from this build, made on the file as committed (its key), with
    no error; a cell with
    timing has its delays, transitions, energies, capacitances and leakage compared, and a cell that fails
    its proof is dont_use (it has no timing to compare)."""
    marked = dont_use(lib_path(lib, corner))
    for cell in CELLS:
        p = libcheck.result_path(lib, cell, corner)
        assert p.exists(), f"{lib}__{cell} was not benched at {corner} (make test runs build/{lib}/bench_{corner}.json)"
        r = json.loads(p.read_text())
        assert not r.get("error"), f"{lib}__{cell} {corner}: {r['error']}"
        fn = function(cell)
        res = json.loads((ROOT / "build" / lib / cell / "result.json").read_text())
        if fn["check"] == "logic" and not res["ok"]:
            assert f"{lib}__{cell}" in marked, f"{lib}__{cell} fails its proof but has timing in the Liberty"
        if fn["check"] == "logic" and f"{lib}__{cell}" not in marked:
            entries = {x["entry"] for x in r["rows"]}
            want = {"cell_rise/cell_fall", "rise/fall_transition", "internal_power", "leakage_power", "pin capacitance",
                    "timing_sense/timing_type", "max_transition/max_capacitance"}
            assert want <= entries, (cell, want - entries)
            if fn.get("sequential") == "ff":
                assert {"setup/hold", "min_period"} <= entries, cell
            if fn.get("sequential") == "latch":
                assert {"setup/hold", "min_pulse_width"} <= entries, cell


def test_every_entry_type_is_compared():
    """Each Liberty entry type of the issue has values compared in this build (build/bench/<entry>.json)."""
    for entry in req.LIBERTY_ENTRIES:
        p = libcheck.entry_path(entry)
        assert p.exists(), f"no independent comparison of {entry} in this run"
        assert json.loads(p.read_text())["compared"] > 0


def test_every_miss_is_a_row():
    """Every miss of the bench is a row of the not-met list, with the worst ratio, and the committed report is
    the one this build gives."""
    rows = {r["what"] for r in notmet.rows() if r["kind"] == "liberty"}
    for liberty, cell, entry, n, of, worst in libcheck.misses():
        assert f"{liberty}: {cell} {entry}" in rows
    committed = subprocess.run(["git", "show", "HEAD:reports/libcheck.md"], cwd=ROOT, capture_output=True, text=True)
    assert committed.returncode == 0, "reports/libcheck.md is not committed"
    assert committed.stdout == libcheck.REPORT.read_text(), "reports/libcheck.md differs from this build's: commit it"


# ---- damaged Liberty copies

def _group(text, cell):
    m = re.search(r"\n  cell \(" + re.escape(cell) + r"\) \{\n.*?\n  \}\n", text, re.S)
    assert m, cell
    return m.group(0)


def _scale_tables(block, names, f):
    """block with every table named in names (e.g. cell_rise) multiplied by f."""
    def one(m):
        vals = re.sub(r"-?[0-9.]+(?:e[-+]?\d+)?", lambda v: f"{float(v.group(0)) * f:.6g}", m.group(2))
        return m.group(1) + vals + m.group(3)
    pat = r"((?:" + "|".join(names) + r") \(\w+\) \{.*?values \( \\\n)(.*?)(\);)"
    out, n = re.subn(pat, one, block, flags=re.S)
    assert n, names
    return out


def _damaged(tmp_path, lib, corner, cell, edit):
    text = lib_path(lib, corner).read_text()
    top = f"{lib}__{cell}"
    block = _group(text, top)
    bad = edit(block)
    assert bad != block
    p = tmp_path / lib_path(lib, corner).name
    p.write_text(text.replace(block, bad))
    pex = ROOT / "build" / lib / cell / "pex" / f"{top}_pex.spice"
    return libcheck.bench(p, cell, pex, tmp_path / "bench", tmp_path / "bench.json")


def _new_misses(damaged, lib, cell, corner, entry):
    """The rows of entry the damaged copy misses where the committed Liberty does not."""
    base = {(x["what"], str(x["point"])): x["ok"] for x in _bench(lib, cell, corner)["rows"] if x["entry"] == entry}
    return [x for x in damaged["rows"] if x["entry"] == entry and not x["ok"] and base.get((x["what"], str(x["point"])))]


def _attr(block, name, f):
    return re.sub(rf"(\b{name} : )(-?[0-9.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * f:.6g}", block)


FACTOR2 = {
    "cell_rise/cell_fall": ("inv_1", lambda b: _scale_tables(b, ["cell_rise"], 2)),
    "rise/fall_transition": ("inv_1", lambda b: _scale_tables(b, ["fall_transition"], 2)),
    "internal_power": ("inv_1", lambda b: _scale_tables(b, ["rise_power"], 2)),
    "leakage_power": ("inv_1", lambda b: _attr(_attr(b, "value", 2), "cell_leakage_power", 2)),
    "pin capacitance": ("inv_1", lambda b: _attr(_attr(_attr(b, "capacitance", 2), "rise_capacitance", 2),
                                                 "fall_capacitance", 2)),
    "setup/hold": ("dfxtp_1", lambda b: _scale_tables(b, ["rise_constraint", "fall_constraint"], 2)),
    "min_period": ("dfxtp_1", lambda b: _attr(b, "min_period", 2)),
    "min_pulse_width": ("dlxtp_1", lambda b: _attr(b, "min_pulse_width_high", 2)),
    "max_transition/max_capacitance": ("inv_1", lambda b: _attr(b, "max_capacitance", 2)),
}


@pytest.mark.parametrize("entry", sorted(FACTOR2))
def test_a_factor_2_is_caught(entry, tmp_path):
    cell, edit = FACTOR2[entry]
    d = _damaged(tmp_path, "avens_s8", "tt", cell, edit)
    assert _new_misses(d, "avens_s8", cell, "tt", entry), f"{entry} x2 in {cell} is not caught"


def test_rise_and_fall_swapped_is_caught(tmp_path):
    """nor2_1 A -> Y: its rise (two pfets in series) and fall differ; the tables swapped are caught."""
    def swap(b):
        b = b.replace("cell_rise (", "cell_XXXX (").replace("cell_fall (", "cell_rise (").replace("cell_XXXX (", "cell_fall (")
        return b
    d = _damaged(tmp_path, "avens_s8", "tt", "nor2_1", swap)
    assert _new_misses(d, "avens_s8", "nor2_1", "tt", "cell_rise/cell_fall")


def test_a_flipped_sense_is_caught(tmp_path):
    d = _damaged(tmp_path, "avens_s8", "tt", "inv_1", lambda b: b.replace("negative_unate", "positive_unate"))
    assert _new_misses(d, "avens_s8", "inv_1", "tt", "timing_sense/timing_type")


def _xor_groups(block):
    """xor2's two timing groups of A -> X (issue 24: one per sense, each with its `when`)."""
    groups = re.findall(r"      timing \(\) \{\n.*?\n      \}\n", block, re.S)
    mine = [g for g in groups if 'related_pin : "A"' in g]
    assert len(mine) == 2 and {re.search(r"when : \"(.*?)\"", g).group(1) for g in mine} == {"B", "!B"}, mine
    return mine


def test_swapped_whens_are_caught(tmp_path):
    """xor2 A -> X: the positive_unate group's `when` (!B) and the negative_unate group's (B) swapped: each
    group then holds in a state whose edges its sense does not allow, and no group times the cell there."""
    def edit(block):
        a, b = _xor_groups(block)
        wa, wb = (re.search(r'when : "(.*?)"', g).group(0) for g in (a, b))
        return block.replace(a, a.replace(wa, "@@")).replace(b, b.replace(wb, wa)).replace("@@", wb)
    d = _damaged(tmp_path, "avens_s8", "tt", "xor2", edit)
    assert _new_misses(d, "avens_s8", "xor2", "tt", "timing_sense/timing_type")


def test_a_dropped_sense_group_is_caught(tmp_path):
    """xor2 A -> X with its positive_unate group removed: the states with B=0 are timed by no group."""
    def edit(block):
        pos = next(g for g in _xor_groups(block) if "positive_unate" in g)
        return block.replace(pos, "")
    d = _damaged(tmp_path, "avens_s8", "tt", "xor2", edit)
    miss = _new_misses(d, "avens_s8", "xor2", "tt", "timing_sense/timing_type")
    assert miss and "no group times the state B=0" in miss[0]["note"], miss


def test_a_min_for_a_max_limit_is_caught(tmp_path):
    """max_capacitance replaced by the smallest load of the tables."""
    d = _damaged(tmp_path, "avens_s8", "tt", "inv_1", lambda b: re.sub(r"max_capacitance : [0-9.]+", "max_capacitance : 0.5", b))
    assert _new_misses(d, "avens_s8", "inv_1", "tt", "max_transition/max_capacitance")


def test_a_max_capacitance_below_the_table_is_caught(tmp_path):
    """max_capacitance set below the smallest load of the tables (0.4 fF against 0.5): a limit no table holds."""
    d = _damaged(tmp_path, "avens_s8", "tt", "inv_1", lambda b: re.sub(r"max_capacitance : [0-9.]+", "max_capacitance : 0.4", b))
    assert _new_misses(d, "avens_s8", "inv_1", "tt", "max_transition/max_capacitance")


def test_a_max_capacitance_past_the_output_limit_is_caught(tmp_path):
    """fa_tgh25's SUM keeps its transitions within max_transition up to its max_capacitance (12 fF, below the
    tables' 30 fF): raised to the tables' extent, the bench measures SUM slower than max_transition there (the
    committed limit passes: test_every_cell_is_benched and the not-met list)."""
    base = [x for x in _bench("avens_s8", "fa_tgh25", "tt")["rows"] if x["entry"] == "max_transition/max_capacitance"]
    assert base and all(x["ok"] for x in base), [x for x in base if not x["ok"]]
    d = _damaged(tmp_path, "avens_s8", "tt", "fa_tgh25",
                 lambda b: re.sub(r"(pin \(SUM\) \{.*?max_capacitance : )[0-9.]+", r"\g<1>30", b, count=1, flags=re.S))
    miss = [x for x in d["rows"] if x["entry"] == "max_transition/max_capacitance" and not x["ok"]]
    assert any("SUM transition at the limit point" in x["what"] for x in miss), miss


def _best_state_arc():
    """A combinational arc the committed tt Liberty of avens_s8 times within tolerance at every point while
    its best side state is faster than its worst by more than the tolerance: (cell, 'pin->out cell_x', best/worst)."""
    for cell in CELLS:
        rows = _bench("avens_s8", cell, "tt")["rows"]
        by = {}
        for x in rows:
            if x["entry"] == "cell_rise/cell_fall" and "best" in x["note"] and x["sim"]:
                best = float(re.search(r"best ([-0-9.e+]+)", x["note"]).group(1))
                by.setdefault(x["what"], []).append((x["ok"], best / x["sim"]))
        for what, v in by.items():
            if all(ok for ok, _ in v) and max(r for _, r in v) < 1 - gates.LIBERTY_TOL["cell_rise/cell_fall"] - 0.02:
                return cell, what, max(r for _, r in v)
    return None


def test_a_best_state_for_the_worst_is_caught(tmp_path):
    """The table of an arc whose side states differ, scaled from its worst state's to its best state's delay
    (the largest best/worst ratio over the points): the bench times the worst state and catches it."""
    found = _best_state_arc()
    assert found, "no arc with side states apart by more than the tolerance and a passing table"
    cell, what, ratio = found
    pin_out, kind = what.split(" ")
    pin, out = pin_out.split("->")

    def edit(block):
        m = re.search(r"\n    pin \(" + out + r"\) \{\n.*?\n    \}\n", block, re.S)
        arcs = re.split(r"(?=      timing \(\) \{)", m.group(0))
        arcs = [_scale_tables(a, [kind], ratio) if f'related_pin : "{pin}"' in a and a.lstrip().startswith("timing")
                else a for a in arcs]
        return block.replace(m.group(0), "".join(arcs))
    d = _damaged(tmp_path, "avens_s8", "tt", cell, edit)
    assert _new_misses(d, "avens_s8", cell, "tt", "cell_rise/cell_fall"), (cell, what, ratio)


# ---- the tolerance at its limit, both sides: inv_1's cell_rise scaled so its worst ratio lands 0.5% past
# the limit (must fail) and 0.5% inside it (must pass)

@pytest.mark.parametrize("side,past", [("high", True), ("high", False), ("low", True), ("low", False)])
def test_the_delay_tolerance_at_its_limit(side, past, tmp_path):
    tol = gates.LIBERTY_TOL["cell_rise/cell_fall"]
    rows = [x for x in _bench("avens_s8", "inv_1", "tt")["rows"] if x["entry"] == "cell_rise/cell_fall"
            and "cell_rise" in x["what"] and x["ratio"]]
    assert rows and all(x["ok"] for x in rows)
    hi, lo = max(x["ratio"] for x in rows), min(x["ratio"] for x in rows)
    edge = 1 + tol if side == "high" else 1 - tol
    step = 0.005 if past else -0.005
    f = (edge + step) / hi if side == "high" else (edge - step) / lo
    d = _damaged(tmp_path, "avens_s8", "tt", "inv_1", lambda b: _scale_tables(b, ["cell_rise"], f))
    got = [x for x in d["rows"] if x["entry"] == "cell_rise/cell_fall" and "cell_rise" in x["what"]]
    assert all(x["ok"] for x in got) != past, [(x["ratio"], x["ok"]) for x in got]


def test_a_miss_is_a_row_and_an_agreement_none(tmp_path):
    """A bench result with one value 1% past its tolerance is a not-met row naming the Liberty file, cell and
    entry with the worst value; the same value 1% inside is none; a Liberty file with a cell not benched in the
    run is a row of the checks not made, and none once every cell is benched."""
    import shutil
    tol = gates.LIBERTY_TOL["cell_rise/cell_fall"]

    def result(ratio):
        row = {"entry": "cell_rise/cell_fall", "what": "A->Y cell_rise", "point": [40.0, 3.1623], "lib": 100.0 * ratio,
               "sim": 100.0, "ratio": ratio, "err": abs(ratio - 1) / tol, "ok": abs(ratio - 1) <= tol, "note": ""}
        return {"liberty": "avens_s8__tt_025C_0v50.lib", "cell": "inv_1", "rows": [row]}
    for ratio, row in ((1 + tol + 0.01, True), (1 + tol - 0.01, False)):
        build = tmp_path / f"b{ratio}"
        p = libcheck.result_path("avens_s8", "inv_1", "tt", build)
        p.parent.mkdir(parents=True)
        p.write_text(json.dumps(result(ratio)))
        rows = notmet.liberty_bench(build)
        assert bool(rows) == row, rows
        if row:
            assert rows[0]["what"] == "avens_s8__tt_025C_0v50.lib: inv_1 cell_rise/cell_fall"
            assert f"{100 * ratio:.4g}" in rows[0]["measured"]
    libs = tmp_path / "libs"
    (libs / "avens_s8" / "lib").mkdir(parents=True)
    src = lib_path("avens_s8", "tt")
    shutil.copy(src, libs / "avens_s8" / "lib" / src.name)
    build = tmp_path / "all"
    what = f"{src.name}: independent bench"
    assert what in {r["what"] for r in notmet.ci(build, libs)}
    for c in CELLS:
        p = libcheck.result_path("avens_s8", c, "tt", build)
        p.parent.mkdir(parents=True)
        p.write_text(json.dumps({"liberty": src.name, "cell": c, "rows": []}))
    assert what not in {r["what"] for r in notmet.ci(build, libs)}


# ---- three-state cells (issue 25): tinv's enable arc has the sense of its enabling edge and a disable arc

def _tinv_group(block, kind):
    groups = re.findall(r"      timing \(\) \{\n.*?\n      \}\n", block, re.S)
    mine = [g for g in groups if f"timing_type : {kind}" in g]
    assert len(mine) == 1, (kind, len(mine))
    return mine[0]


def test_a_dropped_disable_arc_is_caught(tmp_path):
    """tinv's three_state_disable group removed: the cell releases Z on EN falling and no group times it."""
    d = _damaged(tmp_path, "avens_s8", "tt", "tinv", lambda b: b.replace(_tinv_group(b, "three_state_disable"), ""))
    miss = _new_misses(d, "avens_s8", "tinv", "tt", "timing_sense/timing_type")
    assert miss and "disable" in miss[0]["what"], miss


def test_a_flipped_enable_sense_is_caught(tmp_path):
    """tinv's enable arc written negative_unate (the old non_unate too): rising EN enables Z."""
    for sense in ("negative_unate", "non_unate"):
        def edit(b):
            g = _tinv_group(b, "three_state_enable")
            return b.replace(g, g.replace("timing_sense : positive_unate", f"timing_sense : {sense}"))
        (tmp_path / sense).mkdir()
        d = _damaged(tmp_path / sense, "avens_s8", "tt", "tinv", edit)
        assert _new_misses(d, "avens_s8", "tinv", "tt", "timing_sense/timing_type"), sense


def test_a_disable_delay_x2_is_caught(tmp_path):
    """tinv's disable cell_fall (a high Z released) doubled."""
    def edit(b):
        g = _tinv_group(b, "three_state_disable")
        return b.replace(g, _scale_tables(g, ["cell_fall"], 2))
    d = _damaged(tmp_path, "avens_s8", "tt", "tinv", edit)
    miss = _new_misses(d, "avens_s8", "tinv", "tt", "cell_rise/cell_fall")
    assert miss and all("disable" in x["what"] for x in miss), miss


def test_a_two_output_arc_power_x2_is_caught(tmp_path):
    """fa_mirror28: the rise_power of COUT (related to A) doubled; the bench sums the switching outputs'
    energies per input edge, so an A edge that switches SUM and COUT together is off."""
    def edit(b):
        m = re.search(r"\n    pin \(COUT\) \{\n.*?\n    \}\n", b, re.S)
        pw = re.findall(r"      internal_power \(\) \{\n.*?\n      \}\n", m.group(0), re.S)
        a = next(g for g in pw if 'related_pin : "A"' in g)
        return b.replace(a, _scale_tables(a, ["rise_power"], 2))
    d = _damaged(tmp_path, "avens_s8", "tt", "fa_mirror28", edit)
    assert _new_misses(d, "avens_s8", "fa_mirror28", "tt", "internal_power")


# ---- issue 26: a whole Liberty 11% slow and 11% fast is caught, 9% either way is not; and every entry
# type's tolerance at its limit, on both sides, through the bench's own verdict (tb/libbench.py _row)

@pytest.mark.parametrize("f,past", [(1.11, True), (0.89, True), (1.09, False), (0.91, False)])
def test_a_liberty_off_by(f, past, tmp_path):
    """Every delay and transition table of inv_1 (avens_s8, tt) scaled by f: at every point the committed
    tables meet within 0.5% (of the 12 the bench times, at least 6), 11% slow or fast is caught and 9% is not."""
    key = lambda x: (x["what"], str(x["point"]))                 # noqa: E731
    base = {key(x): x for x in _bench("avens_s8", "inv_1", "tt")["rows"]
            if x["entry"] in ("cell_rise/cell_fall", "rise/fall_transition") and x["ratio"]}
    close = {k for k, x in base.items() if abs(x["ratio"] - 1) < 0.005}
    assert len(close) >= 6, base
    kinds = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    d = _damaged(tmp_path, "avens_s8", "tt", "inv_1", lambda b: _scale_tables(b, kinds, f))
    got = {key(x): x for x in d["rows"] if key(x) in close}
    assert set(got) == close
    assert all(abs(x["lib"] / base[k]["lib"] - f) < 1e-3 for k, x in got.items()), "the copy is not scaled by f"
    assert all(x["ok"] != past for x in got.values()), [(k, x["ratio"], x["err"]) for k, x in got.items() if x["ok"] == past]


@pytest.mark.parametrize("side", ["inside", "past"])
def test_every_tolerance_at_its_limit(side):
    """The bench's verdict on one comparison of each entry type with a tolerance: 0.1% inside the
    tolerance above and below the simulation passes, 0.1% past it fails."""
    import sys
    sys.path.insert(0, str(ROOT / "tb"))
    import libbench
    step = -0.001 if side == "inside" else 0.001
    for key, entry in libbench.ENTRY.items():
        if entry not in gates.LIBERTY_TOL:
            continue
        tol = gates.LIBERTY_TOL[entry]
        for sim in (3.0, -3.0) if key == "power" else (3.0,):
            for sign in (1, -1):
                row = libbench._row(key, "x", "p", sim * (1 + sign * (tol + step)), sim)
                assert row["ok"] == (side == "inside"), (key, sim, sign, row)
