"""README statements of fact about the committed files, compared with those files (issue 45: "Cells wider than
14 um (none today)" stood beside two of them, and a sentence named the tt 100 C files of every slice where the
committed files marked none).  What is compared:

- the cells the "Conventions" section names as wider than 14 um (`assemble.LU_ABUT`), against every
  committed LEF;
- the table of cells the characterizer's self check makes `dont_use` ("Corners, Vmin and the long-channel
  option"), against the comments of every committed Liberty file of every library and corner;
- every file under tests/ and every `module.function` of the flow the README names exists, so a check is
  never credited to a file or function that is not there.

Each comparison is a function run on the committed files and on copies just past its limit (one row, one cell,
one name off), which it must find."""
import re

import pytest

from avens import ROOT
from avens.assemble import LU_ABUT

README = ROOT / "README.md"
GRID_MISS = re.compile(r'comment : "not characterized: its tables miss the cell between grid points: (\S+) (\S+) '
                       r'simulated (\S+) ns, interpolated (\S+) ns \(([0-9.]+)%')


# ---------------------------------------------------------------- wide cells
def _bullet(text, start):
    """The README bullet that begins with start, its continuation lines joined."""
    m = re.search(rf"^- {re.escape(start)}.*?(?=^\S|^- |\Z)", text, re.M | re.S)
    assert m, f"README has no bullet '- {start}...'"
    return " ".join(m.group(0).split())


def readme_wide(text=None):
    """{cell: width um} the README's "Conventions" bullet names as wider than 14 um, and the limit it states."""
    b = _bullet(README.read_text() if text is None else text, "Cells wider than")
    limit = float(re.match(r"- Cells wider than ([0-9.]+) um", b).group(1))
    names = dict((c, float(w)) for c, w in re.findall(r"`(\w+)` \(([0-9.]+) um\)", b))
    return limit, names


def lef_wide(libs_text, limit):
    """{lib: {cell: width um}} of the macros wider than limit, from {lib: LEF text}."""
    out = {}
    for lib, text in libs_text.items():
        sizes = {}
        for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S):
            w = float(re.search(r"SIZE ([0-9.]+) BY", m.group(2)).group(1))
            if w > limit:
                sizes[m.group(1).split("__", 1)[1]] = w
        out[lib] = sizes
    return out


def wide_mismatches(readme_text, libs_text):
    limit, named = readme_wide(readme_text)
    bad = [] if limit == LU_ABUT else [f"README's limit {limit} um, assemble.LU_ABUT {LU_ABUT} um"]
    for lib, cells in lef_wide(libs_text, LU_ABUT).items():
        if cells != named:
            bad.append(f"{lib}: LEF has {cells} wider than {LU_ABUT} um, README names {named}")
    return bad


def _lefs():
    return {p.stem: p.read_text() for p in sorted((ROOT / "lef").glob("avens_*.lef"))}


def test_the_wide_cells_the_readme_names_are_the_lefs():
    libs = _lefs()
    assert set(libs) >= {"avens_s8", "avens_s10", "avens_s12", "avens_s10s", "avens_s12n", "avens_s12s"}, libs
    assert not wide_mismatches(README.read_text(), libs), wide_mismatches(README.read_text(), libs)


def _resize(text, cell, width):
    """A copy of a LEF text with cell's SIZE width set to width um."""
    m = re.search(rf"(^MACRO \S+__{cell}\n.*?SIZE )([0-9.]+)( BY)", text, re.M | re.S)
    return text[:m.start(2)] + f"{width:.3f}" + text[m.end(2):]


@pytest.mark.parametrize("width,caught", [(LU_ABUT, False), (LU_ABUT + 0.005, True)])
def test_a_cell_at_and_past_the_width_limit(width, caught):
    """A narrow cell drawn one grid step wider than 14 um is a wide cell the README does not name (caught);
    one exactly 14 um wide is not (inside)."""
    libs = _lefs()
    libs["avens_s8"] = _resize(libs["avens_s8"], "inv_1", width)
    assert bool(wide_mismatches(README.read_text(), libs)) == caught


def test_a_wide_cell_the_readme_drops_or_adds_is_caught():
    text, libs = README.read_text(), _lefs()
    dropped = re.sub(r"`fa_ptl8r` \([0-9.]+ um\)", "fa_ptl8r", text, count=1)
    assert wide_mismatches(dropped, libs)
    assert wide_mismatches(text.replace("`fa_ptl8` (15.64 um)", "`fa_ptl8` (15.64 um), `inv_1` (1.38 um)", 1), libs)
    assert wide_mismatches(text.replace("`fa_ptl8` (15.64 um)", "`fa_ptl8` (15.70 um)", 1), libs)
    narrowed = dict(libs, avens_s12n=_resize(libs["avens_s12n"], "fa_ptl8", 13.8))
    assert wide_mismatches(text, narrowed)


# ---------------------------------------------------------------- the self check's dont_use
def readme_grid_misses(text=None):
    """{(file, cell): (arc kind, simulated, interpolated, miss %)} of the README's self-check table."""
    text = README.read_text() if text is None else text
    head = "| Liberty file | cell | arc | simulated | interpolated | miss |"
    assert text.count(head) == 1, "README has no (or more than one) self-check dont_use table"
    rows = {}
    for line in text.split(head, 1)[1].splitlines()[2:]:
        if not line.startswith("|"):
            break
        f, cell, arc, sim, tab, miss = [c.strip().strip("`") for c in line.strip("|").split("|")]
        assert (f, cell) not in rows, f"README's self-check table repeats {f} {cell}"
        rows[(f, cell)] = (arc, sim.removesuffix(" ns"), tab.removesuffix(" ns"), miss.removesuffix("%"))
    return rows


def liberty_grid_misses(files):
    """The same, from the cells' comments in {file name: Liberty text}."""
    from avens.export.liberty import cell_groups
    rows = {}
    for name, text in files.items():
        for full, group in cell_groups(text).items():
            m = GRID_MISS.search(str(group))
            if m:
                arc, kind, sim, tab, miss = m.groups()
                rows[(name, full.split("__", 1)[1])] = (f"{arc} {kind}", sim, tab, miss)
    return rows


def _libs():
    files = {p.name: p.read_text() for p in sorted((ROOT / "libs").glob("avens_*/lib/*.lib"))}
    assert len(files) >= 20, sorted(files)
    return files


def test_the_self_check_table_is_the_committed_files():
    want, got = readme_grid_misses(), liberty_grid_misses(_libs())
    assert got, "no committed Liberty comment carries the self check's miss (the comparison would be empty)"
    assert want == got, {"README only": sorted(set(want.items()) - set(got.items())),
                         "Liberty only": sorted(set(got.items()) - set(want.items()))}


def test_a_self_check_row_off_is_caught():
    """A README row dropped, or one number in it off by a digit, and a Liberty file that marks one more cell
    by the self check, each differ."""
    text, files = README.read_text(), _libs()
    got = liberty_grid_misses(files)
    row = "| `avens_s8__tt_100C_0v50.lib` | tinv | EN->Z cell_rise | 6.123 ns | 5.389 ns | 12.0% |\n"
    assert row in text
    assert readme_grid_misses(text.replace(row, "")) != got
    assert readme_grid_misses(text.replace(row, row.replace("12.0%", "12.1%"))) != got
    name = "avens_s10__ff_025C_0v50.lib"
    grp = re.search(r"cell \(avens_s10__inv_1\) \{\n", files[name])
    marked = dict(files)
    marked[name] = (files[name][:grp.end()] + '    comment : "not characterized: its tables miss the cell between '
                    'grid points: A->Y cell_rise simulated 3.1 ns, interpolated 3.5 ns (12.9% > 10%, SPEC 6)";\n'
                    + files[name][grp.end():])
    assert liberty_grid_misses(marked) != readme_grid_misses(text)


# ---------------------------------------------------------------- names of tests and functions
def named_missing(text=None):
    """Files under tests/ and `module.function` names of the flow the README names that do not exist."""
    import importlib
    text = README.read_text() if text is None else text
    bad = []
    for p in sorted(set(re.findall(r"\btests/[\w./-]*\w", text))):
        if not (ROOT / p).exists():
            bad.append(p)
    mods = {p.stem: p for p in (ROOT / "avens").rglob("*.py") if p.stem != "__init__"}
    for mod, fn in sorted(set(re.findall(r"`(\w+)\.(\w+)`", text))):
        if mod in mods and fn not in ("py", "json", "gds", "tcl", "make"):
            name = ".".join(mods[mod].relative_to(ROOT).with_suffix("").parts)
            if not hasattr(importlib.import_module(name), fn):
                bad.append(f"{mod}.{fn}")
    return bad


def test_every_test_file_and_function_the_readme_names_exists():
    assert not named_missing(), named_missing()


def test_a_name_the_readme_gets_wrong_is_caught():
    text = README.read_text()
    assert "`characterize.self_check`" in text and "tests/test_libbench.py" in text
    assert named_missing(text.replace("`characterize.self_check`", "`characterize.self_chek`", 1)) == \
        ["characterize.self_chek"]
    assert named_missing(text.replace("tests/test_libbench.py", "tests/test_libbenchx.py", 1)) == \
        ["tests/test_libbenchx.py"]


# ---------------------------------------------------------------- the bench's counts
def _table(text, head):
    """The rows (lists of cells) of the markdown table under the header line head (indented or not)."""
    lines = text.splitlines()
    at = [k for k, x in enumerate(lines) if x.strip() == head]
    assert len(at) == 1, f"README has {len(at)} tables headed {head}"
    rows = []
    for x in lines[at[0] + 2:]:
        if not x.strip().startswith("|"):
            break
        rows.append([c.strip() for c in x.strip().strip("|").split("|")])
    return rows


def readme_bench_counts(text=None):
    text = README.read_text() if text is None else text
    rows = _table(text, "| entry | values compared | outside the tolerance |")
    return {r[0]: (int(r[1]), int(r[2])) for r in rows}


def report_bench_counts(text):
    """{entry: (compared, missed)} summed over the libraries and corners of reports/libcheck.md's table."""
    out = {}
    for lib, corner, entry, n, miss, _ in _table(text, "| library | corner | entry | compared | missed | worst ratio |"):
        a, b = out.get(entry, (0, 0))
        out[entry] = (a + int(n), b + int(miss))
    return out


def test_the_bench_counts_are_the_reports():
    """reports/libcheck.md is rewritten by every CI run's bench (make test); the README's counts must follow."""
    got = report_bench_counts((ROOT / "reports" / "libcheck.md").read_text())
    assert got and readme_bench_counts() == got, (readme_bench_counts(), got)


def test_a_bench_count_off_by_one_is_caught():
    """The README's transition row with one more miss, one fewer value compared, or removed: not the report's."""
    text = README.read_text()
    n, miss = readme_bench_counts(text)["rise/fall_transition"]
    row = f"| rise/fall_transition | {n} | {miss} |"
    assert row in text
    got = report_bench_counts((ROOT / "reports" / "libcheck.md").read_text())
    for bad in (f"| rise/fall_transition | {n} | {miss + 1} |", f"| rise/fall_transition | {n - 1} | {miss} |"):
        assert readme_bench_counts(text.replace(row, bad)) != got
    assert readme_bench_counts(text.replace(row + "\n", "")) != got


# ---------------------------------------------------------------- reports/corners.md: what each Liberty holds
def test_corners_report_says_what_each_committed_liberty_holds():
    """The README points to reports/corners.md for what each Liberty holds; make corners writes it, but a file
    regenerated after it (issue 45: avens_s8 tt -40 C and tt 100 C) left it naming dfxtp_1 and fa_ptl8r
    dont_use where the committed files time them.  Its "Liberty per corner" section must be what the
    committed files hold now (python -m avens views rewrites it with the Liberty), and a row off is caught."""
    from avens.report import with_liberty_per_corner
    text = (ROOT / "reports" / "corners.md").read_text()
    assert with_liberty_per_corner(text) == text, "reports/corners.md names other dont_use cells than the Liberty"
    row = next(x for x in text.splitlines() if x.startswith("| avens_s8 | tt_100C | `"))
    bad = text.replace(row, row.replace(", fa_ptl8,", ", fa_ptl8, fa_ptl8r,"))
    assert bad != text and with_liberty_per_corner(bad) != bad


# ---------------------------------------------------------------- the strong goal's pfet strips
def readme_strips(text=None):
    """What the README's "strong" bullet says of the pfet strips: {"stacked": (cells with two strips, cells of
    avens_s12s), "one": [avens_s12s cells kept to one strip], "s10s": (lowest, highest factor)}."""
    text = " ".join((README.read_text() if text is None else text).split())
    m = re.search(r"In `avens_s12s` each pfet is then split into two stacked strips.*?where the layout allows it: "
                  r"(\d+) of its (\d+) cells with devices \(tap and fills have none\); (.*?) keep one strip", text)
    assert m, "README's strong bullet no longer says which avens_s12s cells have two pfet strips"
    one = [c.strip() for c in re.split(r",| and ", m.group(3)) if c.strip()]
    s = re.search(r"In `avens_s10s` no cell has two strips.*?one wider strip \(x([0-9.]+) to x([0-9.]+)\)", text)
    assert s, "README's strong bullet no longer says how avens_s10s widens its pfets"
    return {"stacked": (int(m.group(1)), int(m.group(2))), "one": one, "s10s": (float(s.group(1)), float(s.group(2)))}


def sizes_strips(sizes):
    """The same, from schematics/sizes.json's compactor decisions ({lib: {cell: {"layout": ...}}})."""
    s12, s10 = sizes["avens_s12s"], sizes["avens_s10s"]
    one = sorted(c for c, d in s12.items() if "two stacked strips" not in d["layout"])
    factors = sorted(float(re.search(r"x([0-9.]+)", d["layout"]).group(1)) for d in s10.values())
    out = {"stacked": (len(s12) - len(one), len(s12)), "one": one, "s10s": (factors[0], factors[-1])}
    if any("two stacked strips" in d["layout"] for d in s10.values()):
        out["s10s"] = "some avens_s10s cell has two strips"
    return out


def _sizes():
    import json
    return json.loads((ROOT / "schematics" / "sizes.json").read_text())


def test_the_strip_sentences_are_the_compactors_decisions():
    """The strong bullet once said every pfet is split unless a route is in the way, for both strong
    libraries; schematics/sizes.json (held to the compactor by tests/test_retarget.py) says otherwise."""
    got, said = sizes_strips(_sizes()), readme_strips()
    assert dict(said, one=sorted(said["one"])) == got, (said, got)


def test_a_strip_sentence_off_is_caught():
    """One cell more or less in the list, a count or factor one step off, an avens_s10s cell with two strips."""
    text, sizes = README.read_text(), _sizes()
    got = sizes_strips(sizes)
    said = readme_strips(text)

    def same(t):
        r = readme_strips(t)
        return dict(r, one=sorted(r["one"])) == got
    assert same(text)
    one = said["one"]
    assert not same(text.replace(f"{one[0]}, ", "", 1))
    assert not same(text.replace(f"{one[0]}, ", f"{one[0]}, inv_1, ", 1))
    assert not same(text.replace(f"{said['stacked'][0]} of its", f"{said['stacked'][0] - 1} of its", 1))
    assert not same(text.replace(f"(x{said['s10s'][0]:.2f} to", f"(x{said['s10s'][0] + 0.01:.2f} to", 1))
    import copy
    bad = copy.deepcopy(sizes)
    cell = next(iter(bad["avens_s10s"]))
    bad["avens_s10s"][cell]["layout"] += ", each pfet as two stacked strips"
    assert sizes_strips(bad) != got
    bad = copy.deepcopy(sizes)
    bad["avens_s12s"][one[0]]["layout"] += ", each pfet as two stacked strips"
    assert sizes_strips(bad) != got
