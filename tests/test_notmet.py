"""The one not-met list (issue 22): reports/not_met.md is what this build and the committed files give, each
source adds a row exactly when its figure is not met (a row goes when the figure is met, at the limit), and
`make release` refuses while the list holds a row."""
import json
import re
import shutil
import subprocess
import sys

import pytest

from avens import AvensError, ROOT, notmet, release
from avens import gates, requirements as req
from avens.cells import CELLS
from avens.slices import SLICES

CASES = ROOT / "tests" / "cases"


def test_committed_list_is_the_regenerated_one():
    """The list as committed (git HEAD) is what this build and the committed files give (make test wrote
    reports/not_met.md from them before pytest): the same rows, the same words."""
    fresh = notmet.text(notmet.rows())
    committed = subprocess.run(["git", "show", "HEAD:reports/not_met.md"], cwd=ROOT, capture_output=True, text=True)
    assert committed.returncode == 0, f"reports/not_met.md is not committed: {committed.stderr.strip()}"
    assert committed.stdout == fresh, "reports/not_met.md differs from what this build gives: commit the regenerated one"
    assert notmet.PATH.read_text() == fresh


def test_every_row_names_its_figure():
    rs = notmet.rows()
    assert rs and all(r["kind"] in notmet.KINDS for r in rs)
    for r in rs:
        assert all(str(r[k]).strip() for k in ("what", "measured", "goal", "source", "command")), r
    assert notmet.count() == len(rs)


def _result(lib, cell, build):
    d = build / lib / cell
    d.mkdir(parents=True)
    shutil.copy(ROOT / "build" / lib / cell / "result.json", d / "result.json")
    return d / "result.json"


def test_a_failing_or_missing_cell_is_a_row(tmp_path):
    """A cell whose result fails (a vector 1 mV beyond its bound, as the simulation would record it) is a row
    with that reason; a cell with no result is a row; a passing one is none."""
    for cell in CELLS:
        _result("avens_s8", cell, tmp_path)
    passing = [c for c in CELLS if json.loads((tmp_path / "avens_s8" / c / "result.json").read_text())["ok"]]
    base = {r["what"] for r in notmet.cells(tmp_path, ("avens_s8",))}
    assert not any(f"avens_s8__{c}" in base for c in passing)
    p = tmp_path / "avens_s8" / "inv_1" / "result.json"
    r = json.loads(p.read_text())
    r["sim"]["tt"].update(ok=False, fails=["vector 0 0: Y=0.476 V, model 0"])
    r["ok"] = False
    p.write_text(json.dumps(r))
    (tmp_path / "avens_s8" / "inv_2" / "result.json").unlink()
    rows = {r["what"]: r for r in notmet.cells(tmp_path, ("avens_s8",))}
    assert set(rows) - base == {"avens_s8__inv_1", "avens_s8__inv_2"}
    assert "Y=0.476 V" in rows["avens_s8__inv_1"]["measured"] and rows["avens_s8__inv_1"]["source"] == "SPEC 4"
    assert rows["avens_s8__inv_2"]["measured"] == "no result in this build"


def test_a_short_pin_is_a_row():
    short = {"avens_s8": {"avens_s8__xor2": ["A (N): 1 points"]}}
    (row,) = notmet.pins(short)
    assert row["what"] == "avens_s8__xor2 pin A (N)" and row["measured"] == "1 points"
    assert notmet.pins({"avens_s8": {}}) == []


def test_every_dont_use_is_a_row_with_its_reason(tmp_path):
    """Every logic cell marked dont_use in a Liberty is one row with the file's comment; tap and fill (dont_use
    as physical cells) are none; taking the mark off a cell takes its row away."""
    src = ROOT / "libs" / "avens_s8" / "lib" / "avens_s8__tt_025C_0v50.lib"
    text = src.read_text()
    marked = re.findall(r"cell \((\S+)\) \{\s*area : [\d.]+;\s*dont_use : true;\s*comment", text)
    d = tmp_path / "avens_s8" / "lib"
    d.mkdir(parents=True)
    (d / src.name).write_text(text)
    rows = notmet.dont_use(tmp_path)
    assert sorted(r["what"].split(": ")[1] for r in rows) == sorted(m.split("__")[1] for m in marked)
    assert all(r["measured"].startswith("not characterized") for r in rows)
    first = marked[0]
    cut = re.sub(rf"(cell \({first}\) \{{\s*area : [\d.]+;)\s*dont_use : true;", r"\1", text)
    (d / src.name).write_text(cut)
    assert len(notmet.dont_use(tmp_path)) == len(marked) - 1


def test_area_row_at_its_limit():
    """A cell at exactly AREA_RATIO times its twin is no row; one column wider (past it) is one."""
    from avens.compare import TWINS, kit_area
    text = (ROOT / "lef" / "avens_s8.lef").read_text()
    h = SLICES["avens_s8"].height / 1000
    cell = "inv_1"
    limit = gates.AREA_RATIO * kit_area(TWINS[cell]) / h          # the widest width the goal allows (um)
    m = re.search(rf"(MACRO avens_s8__{cell}\n(?:.*\n)*?  SIZE )([\d.]+)( BY)", text)

    def at(width):
        return {r["what"] for r in notmet.area(text[:m.start(2)] + f"{width:.4f}" + text[m.end(2):])}
    assert f"avens_s8__{cell}" not in at(limit)
    assert f"avens_s8__{cell}" in at(limit + 0.001)


def test_a_failing_stack_is_a_row_with_its_reasons(tmp_path):
    from avens import stack
    name = stack.FAILING[0]
    rows = {r["what"]: r for r in notmet.stacks(tmp_path, ("avens_s8",))}
    assert rows[f"avens_s8__{name}"]["measured"] == "not built in this run"
    d = tmp_path / "stacks" / "avens_s8" / name
    d.mkdir(parents=True)
    shutil.copy(stack.stack_dir(name, "avens_s8") / "result.json", d / "result.json")
    r = json.loads((d / "result.json").read_text())
    rows = {r["what"]: r for r in notmet.stacks(tmp_path, ("avens_s8",))}
    assert rows[f"avens_s8__{name}"]["measured"] == "; ".join(stack.why(r))


def test_a_damage_class_without_a_case_is_a_row(monkeypatch):
    from avens import damaged
    assert notmet.damage() == []
    monkeypatch.setattr(damaged, "CASES", [c for c in damaged.CASES if "spacing cut" not in c[0]])
    assert [r["what"] for r in notmet.damage()] == ["a spacing cut below the rule"]


def test_retarget_goal_at_its_limit(tmp_path):
    """Issue 16's goal row: narrow exactly 20% (or strong exactly 25%) is met; 0.1% short of both is a row."""
    from avens.retarget import committed_figures
    (tmp_path / "reports").mkdir()
    (tmp_path / "lef").mkdir()
    shutil.copy(ROOT / "reports" / "comparison.md", tmp_path / "reports")
    shutil.copy(ROOT / "lef" / "avens_s8.lef", tmp_path / "lef")

    def row(narrow, strong):
        (tmp_path / "reports" / "retarget.md").write_text(
            f"- avens_s12: narrow takes {narrow}% fewer columns than stretch on average over the 9 cells\n"
            f"- avens_s12: strong against stretch (same columns), over the 27 cells that pass their proof in both "
            f"libraries: worst tt delay {strong}% shorter on average\n")
        return [r for r in notmet.goals(tmp_path) if r["source"] == "issue 16"]
    assert committed_figures((ROOT / "reports" / "retarget.md").read_text()).keys() == {"narrow", "strong"}
    assert row(19.9, 24.9)
    assert not row(20.0, 0.0)
    assert not row(0.0, 25.0)


def test_transmission_gate_goals_name_the_best_adder():
    """Issue 17: the rows are those of the TG adder that misses fewest targets (smallest area on a tie),
    and each is a target that adder misses by the committed comparison."""
    rows = [r for r in notmet.goals() if r["source"] == "issue 17"]
    best = {re.search(r"\((\w+)\)", r["what"]).group(1) for r in rows}
    assert len(best) <= 1 and best <= set(req.TG_ADDERS)


def test_a_check_this_run_did_not_make_is_a_row(tmp_path):
    """A Liberty whose cells are not all characterized in the build is a row; with every cell characterized,
    none."""
    libs = tmp_path / "libs"
    (libs / "avens_s8" / "lib").mkdir(parents=True)
    src = ROOT / "libs" / "avens_s8" / "lib" / "avens_s8__tt_025C_0v50.lib"
    shutil.copy(src, libs / "avens_s8" / "lib" / src.name)
    build = tmp_path / "build"
    what = f"{src.name}: whole-file regeneration"
    assert what in {r["what"] for r in notmet.ci(build, libs)}
    for c in CELLS:
        (build / "avens_s8" / c / "char").mkdir(parents=True)
        (build / "avens_s8" / c / "char" / "tt.json").write_text("{}")
    assert what not in {r["what"] for r in notmet.ci(build, libs)}


def test_missing_cells_and_corners_are_rows():
    rows = {r["what"] for r in notmet.missing()}
    assert {f"cell {c}" for c in req.SPEC_CELLS if c not in CELLS} <= rows
    assert not {f"cell {c}" for c in CELLS} & rows
    assert "libs/avens_s8/lib/avens_s8__ss_n40C_0v50.lib" in rows
    assert "libs/avens_s8/lib/avens_s8__tt_025C_0v50.lib" not in rows


def test_a_missing_dont_use_list_is_a_row(tmp_path):
    """SPEC 6's dont_use list beside the Liberty: a library without the file is a row, one with it none."""
    listed = req.DONT_USE_LIST.format(lib="avens_s8")
    assert listed in {r["what"] for r in notmet.missing(tmp_path)}
    (tmp_path / listed).parent.mkdir(parents=True)
    (tmp_path / listed).write_text("avens_s8__schmitt_buf\n")
    rows = {r["what"] for r in notmet.missing(tmp_path)}
    assert listed not in rows and req.DONT_USE_LIST.format(lib="avens_s10") in rows


# ---- make release ----

def test_release_refuses_while_the_list_holds_a_row(tmp_path):
    with pytest.raises(AvensError, match=r"^release refused: not_met_rows.md holds 3 rows not met$"):
        release.make(listing=CASES / "not_met_rows.md", out=tmp_path)
    assert not list(tmp_path.iterdir())


def test_release_of_todays_library_refuses_and_names_the_count():
    n = notmet.count()
    r = subprocess.run([sys.executable, "-m", "avens", "release"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert r.stderr.strip() == f"avens: error: release refused: not_met.md holds {n} rows not met"


def test_release_with_an_empty_list_writes_the_views(tmp_path):
    tar = release.make(listing=CASES / "not_met_empty.md", out=tmp_path)
    import tarfile
    v = release.version()
    assert tar.name == f"avens-{v}.tar.gz"
    names = tarfile.open(tar).getnames()
    for lib in SLICES:
        assert f"avens-{v}/libs/{lib}/lib/{lib}__tt_025C_0v50.lib" in names
        assert f"avens-{v}/libs/{lib}/verilog/{lib}.v" in names
        assert f"avens-{v}/lef/{lib}.lef" in names
    assert f"avens-{v}/datasheets/inv_1.md" in names and f"avens-{v}/reports/not_met.md" in names
    again = release.make(listing=CASES / "not_met_empty.md", out=tmp_path / "again")
    assert again.read_bytes() == tar.read_bytes()            # the same views give the same tarball


def test_ci_time_is_a_row_past_its_limit(tmp_path):
    """SPEC 9's hour and issue 27's 45 minutes on 2 cores: a measurement 0.1 min past a limit is a row with
    that limit's source, 0.1 min inside none, one on other cores a row of each (it does not say what 2 cores
    take), none at all a row of each; the committed measurement is read."""
    p = tmp_path / "ci_time.json"
    hour, goal, two = gates.CI_MINUTES, gates.CI_GOAL_MINUTES, gates.CI_CORES
    for minutes, cores, sources in ((hour + 0.1, two, ["SPEC 9", "issue 27"]), (hour - 0.1, two, ["issue 27"]),
                                    (goal + 0.1, two, ["issue 27"]), (goal - 0.1, two, []), (goal, two, []),
                                    (goal - 0.1, 8, ["SPEC 9", "issue 27"])):
        p.write_text(json.dumps({"minutes": minutes, "cores": cores, "commit": "x", "date": "d"}))
        assert [r["source"] for r in notmet.ci_time(p)] == sources, (minutes, cores)
    assert [r["measured"] for r in notmet.ci_time(tmp_path / "none.json")] == ["not measured"] * 2
    assert json.loads(notmet.CI_TIME.read_text())["cores"] == gates.CI_CORES
