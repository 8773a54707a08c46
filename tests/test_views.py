"""Timing views (issue 12): the Liberty and Verilog of every slice library are the regenerated ones,
read cleanly by OpenSTA, Icarus and Yosys, and agree with the LEF and the per-cell models (the independent
bench that re-measures every entry is tests/test_libbench.py)."""
import itertools
import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from avens import ROOT
from avens.cells import CELLS, function
from avens.corners import EXTRA, PROOF, temp
from avens.export import lef, liberty, verilog
from avens.slices import SLICES

LIBS = [(lib, c) for lib in SLICES for c in PROOF]
FILES = [(lib, c) for lib, c, _ in liberty.committed_files()]


def _all_characterized(lib, corner):
    return all((ROOT / "build" / lib / c / "char" / f"{corner}.json").exists() for c in CELLS)


@pytest.mark.parametrize("lib,corner", FILES)
def test_a_file_not_regenerated_whole_is_a_row(lib, corner):
    """After `make` (every cell characterized) the view checks compare the committed Liberty with the
    regenerated one whole (test_liberty_file_passes_the_view_checks).  A run that characterizes fewer cells
    (CI: CI_CELLS, compared cell by cell there) has not made that comparison: it is then a row of the not-met
    list (reports/not_met.md) until it runs."""
    from avens import notmet
    name = liberty.lib_path(lib, corner).name
    rows = [r for r in notmet.ci() if r["what"] == f"{name}: whole-file regeneration"]
    if _all_characterized(lib, corner):
        assert not rows, f"{name} is regenerated whole in this run, yet the not-met list says it is not"
    else:
        assert rows, f"{name} is not regenerated whole in this run and the not-met list does not say so"


def test_liberty_update_replaces_only_the_named_cells(tmp_path, monkeypatch):
    """`views --cells`: an update with no cell rewrites the committed file unchanged; a named cell's group is
    replaced by the one its characterization gives (here a damaged one: its area doubled), the others stay."""
    src = liberty.lib_path("avens_s8", "tt")
    copy = tmp_path / src.name
    copy.write_text(src.read_text())
    monkeypatch.setattr(liberty, "lib_path", lambda lib, corner: copy)
    liberty.update("avens_s8", "tt", [])
    assert copy.read_text() == src.read_text()
    grp = liberty.cell_group_of(src, "avens_s8__inv_1")
    monkeypatch.setattr(liberty, "cell_text", lambda lib, corner, cell: str(grp).replace(
        f"area : {grp['area']}", f"area : {grp['area'] * 2}"))
    liberty.update("avens_s8", "tt", ["inv_1"])
    new, old = parse_liberty(copy.read_text()), parse_liberty(src.read_text())
    assert liberty.cell_group_of(copy, "avens_s8__inv_1")["area"] == 2 * grp["area"]
    assert [str(c) for c in new.get_groups("cell") if "inv_1" not in str(c.args[0])] == \
        [str(c) for c in old.get_groups("cell") if "inv_1" not in str(c.args[0])]


@pytest.mark.parametrize("cell", ["inv_1", "fa_tgh21", "fill_8"])
def test_liberty_update_inserts_a_new_cell_in_cells_order(tmp_path, monkeypatch, cell):
    """`views --cells` on a cell the committed file does not have yet (a new cell): its group goes in at its
    place in CELLS order.  A copy of the committed file with one cell's group taken out (the first, one in
    the middle, the last) and updated with that group again is the committed file, byte for byte."""
    src = liberty.lib_path("avens_s8", "tt")
    name = f"avens_s8__{cell}"
    grp = liberty.cell_group_of(src, name)
    lb = parse_liberty(src.read_text())
    lb.groups = [g for g in lb.groups if not (g.group_name == "cell" and str(g.args[0]).strip('"') == name)]
    copy = tmp_path / src.name
    copy.write_text(str(lb) + "\n")
    assert name not in copy.read_text()
    monkeypatch.setattr(liberty, "lib_path", lambda lib, corner: copy)
    monkeypatch.setattr(liberty, "cell_text", lambda lib, corner, c: str(grp))
    liberty.update("avens_s8", "tt", [cell])
    assert copy.read_text() == src.read_text()


@pytest.mark.parametrize("lib,corner", FILES)
def test_liberty_file_passes_the_view_checks(lib, corner, tmp_path):
    """Every committed Liberty file (every slice at every corner it has a file for, the goal libraries at tt
    and ss): named as the kit names its views, at the corner's temperature, and clean in the view checks
    (avens/viewcheck.py): the independent bench's misses are the not-met list's rows, word for word; a cell
    failing its proof is dont_use; every cell characterized in this build (CI: CI_CELLS of avens_s8 at every
    corner; `make` and `make corners`: all) equals its group, the whole file when every cell is; the
    characterizer's shape (issue 40: the corner's axes, a group per sense, rows that grow with the load); the
    LEF's cells, areas and pins."""
    from avens import viewcheck
    path = liberty.lib_path(lib, corner)
    assert path.name == f"{lib}__{dict(tt='tt_025C', ss='ss_025C', ff='ff_025C', tt_n40C='tt_n40C', tt_100C='tt_100C')[corner]}_0v50.lib"
    assert parse_liberty(path.read_text())["nom_temperature"] == temp(corner)
    found = viewcheck.liberty_findings(lib, corner, path, tmp_path)
    assert not found, "\n".join(found[:10])


@pytest.mark.parametrize("corner", PROOF + EXTRA)
def test_ci_characterizes_a_subset_at_every_corner(corner):
    """CI characterizes CI_CELLS of avens_s8 at every corner (Makefile): the regeneration check above has cells to compare."""
    assert any((ROOT / "build" / "avens_s8" / c / "char" / f"{corner}.json").exists() for c in CELLS)


def test_temperature_reaches_the_simulation():
    """inv_1 leaks more at 100 C than at 25 C and less at -40 C, and is slower at -40 C than at ss (each
    corner's tables come from a simulation at that corner, not a copy).  Read from the characterization
    (build/avens_s8/inv_1/char/, made in CI for CI_CELLS): a corner's Liberty may mark the cell dont_use
    when its tables fail their own off-grid check, but the measurement is there."""
    import json

    def char(corner):
        return json.loads((ROOT / "build" / "avens_s8" / "inv_1" / "char" / f"{corner}.json").read_text())
    leak = {c: sum(w for _, w in char(c)["leakage"]) / len(char(c)["leakage"]) for c in ("tt", "tt_n40C", "tt_100C")}
    assert leak["tt_100C"] > 5 * leak["tt"] > 25 * leak["tt_n40C"], leak

    def mid_delay(corner):
        d = char(corner)
        arc = next(a for a in d["arcs"] if a["out"] == "Y")
        return arc["cell_rise"][len(d["slews"]) // 2][len(d["loads"]) // 2]
    assert mid_delay("tt_100C") < mid_delay("tt") < mid_delay("ss") < mid_delay("tt_n40C")
    assert mid_delay("ff") < mid_delay("tt")


def test_liberty_tables_and_tristate():
    lb = parse_liberty(liberty.lib_path("avens_s8", "tt").read_text())
    cells = {str(c.args[0]).strip('"'): c for c in lb.get_groups("cell")}
    z = next(p for p in cells["avens_s8__tinv"].get_groups("pin") if str(p.args[0]) == "Z")
    assert str(z["three_state"]).strip('"') == "!EN"
    kinds = {str(t["timing_type"]): t for t in z.get_groups("timing")}
    assert set(kinds) == {"combinational", "three_state_enable", "three_state_disable"}
    # issue 25: the enable arc's sense is its enabling edge's (EN rising), the disable arc's the releasing one's
    assert str(kinds["three_state_enable"]["timing_sense"]) == "positive_unate"
    assert str(kinds["three_state_disable"]["timing_sense"]) == "negative_unate"
    dis = {g.group_name: g for g in kinds["three_state_disable"].groups}
    assert set(dis) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert [str(a) for a in dis["rise_transition"].args] == ["scalar"]      # released: no edge, as the kit's
    y = next(p for p in cells["avens_s8__inv_1"].get_groups("pin") if str(p.args[0]) == "Y")
    t = y.get_groups("timing")[0]
    v = t.get_group("cell_rise").get_array("values")
    assert v.shape == (9, 5) and (v > 0).all()
    assert (v[:, 1:] >= v[:, :-1]).all(), "delay grows with the load"
    assert str(cells["avens_s8__tieh"].get_groups("pin")[0]["function"]).strip('"') == "1"
    assert cells["avens_s8__tap"]["dont_use"]


def _sta(script, work):
    p = work / "sta.tcl"
    p.write_text(script)
    r = subprocess.run(["sta", "-no_init", "-exit", str(p)], capture_output=True, text=True, cwd=ROOT, timeout=300)
    return r.stdout + r.stderr


@pytest.mark.parametrize("lib,corner", FILES)
def test_opensta_reads_liberty_and_times_a_chain(lib, corner, work):
    net = work / "chain.v"
    net.write_text((ROOT / "tests/cases/chain.v").read_text().replace("LIB__", f"{lib}__"))
    out = _sta(f"read_liberty {liberty.lib_path(lib, corner)}\nread_verilog {net}\nlink_design chain\n"
               "report_checks -unconstrained -digits 3\n", work)
    assert not re.search(r"(?im)^\s*(warning|error)", out), out
    assert "data arrival time" in out and "u3" in out, out


VERILOG_LIBS = sorted(p.name for p in (ROOT / "libs").iterdir() if (p / "verilog" / f"{p.name}.v").exists())


def test_every_library_has_its_verilog():
    from avens.slices import ALL
    assert VERILOG_LIBS == sorted(ALL), VERILOG_LIBS


@pytest.mark.parametrize("lib", VERILOG_LIBS)
def test_verilog_passes_the_view_checks(lib, work):
    """Every committed library Verilog (the goal libraries too) is the regenerated one (models/ and the
    committed tt Liberty's delays), Yosys reads it, specify blocks included, and every module behaves as its
    per-cell model on all input vectors (Icarus; avens/viewcheck.py)."""
    from avens import viewcheck
    assert viewcheck.verilog_findings(lib, work) == []


def test_a_wrong_module_is_caught(work):
    """A copy of the avens_s12n Verilog with maj3 made an AND of its three inputs (issue 42's damage (c)):
    the three vectors with two inputs high differ, and nothing else."""
    lib = "avens_s12n"
    text = verilog.path(lib).read_text()
    bad = re.sub(r"(module avens_s12n__maj3 .*?assign X = ).*?;", r"\1A & B & C;", text, count=1, flags=re.S)
    assert bad != text
    (work / "bad.v").write_text(bad)
    from avens.viewcheck import model_mismatches
    got = model_mismatches(lib, work / "bad.v", work)
    assert got[-1] == "ERRORS 3" and all(x.startswith("MISMATCH maj3 X ") for x in got[:-1]), got


def _yosys_map(lib, work, top, registers=False):
    """tests/cases/<top>.v synthesised onto the slice's tt Liberty (registers by dfflibmap, logic by abc);
    every cell used is a library cell.  Returns (mapped file, its text)."""
    lbf = liberty.lib_path(lib, "tt")
    mapped = work / f"{top}_mapped.v"
    ff = f"dfflibmap -liberty {lbf}; " if registers else ""
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog {ROOT / 'tests/cases' / (top + '.v')}; synth -top {top} -flatten; "
                        f"{ff}abc -liberty {lbf}; opt_clean; stat -liberty {lbf}; write_verilog -noattr {mapped}"],
                       capture_output=True, text=True, cwd=work, timeout=600)
    assert r.returncode == 0, r.stderr[-2000:]
    text = mapped.read_text()
    used = set(re.findall(rf"\b{lib}__(\w+)\s", text))
    assert used and not (used - set(CELLS)), used
    return mapped, text


def _icarus_no_errors(work, sources):
    """Compile and run a testbench that prints ERRORS <n>; n must be 0."""
    r = subprocess.run(["iverilog", "-o", str(work / "tb.vvp"), *map(str, sources)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True)
    assert "ERRORS 0" in r.stdout, r.stdout[-2000:]


@pytest.mark.parametrize("lib", list(SLICES))
def test_yosys_maps_onto_the_library_and_icarus_agrees(lib, work):
    """Yosys maps tests/cases/add4x.v with abc -liberty onto the slice library; the mapped netlist with
    the library's Verilog equals the RTL on all 2^10 input vectors."""
    mapped, _ = _yosys_map(lib, work, "add4x")
    rtl = (ROOT / "tests/cases/add4x.v").read_text().replace("module add4x", "module add4x_rtl")
    (work / "rtl.v").write_text(rtl)
    (work / "tb.v").write_text("""`timescale 1ns/1ps
module tb;
  reg [9:0] v; wire [3:0] y1, y2; wire c1, c2, a1, a2; integer i, errs = 0;
  add4x dut (.a(v[3:0]), .b(v[7:4]), .cin(v[8]), .sel(v[9]), .y(y1), .cout(c1), .any(a1));
  add4x_rtl ref (.a(v[3:0]), .b(v[7:4]), .cin(v[8]), .sel(v[9]), .y(y2), .cout(c2), .any(a2));
  initial begin
    for (i = 0; i < 1024; i = i + 1) begin v = i; #10;
      if ({y1, c1, a1} !== {y2, c2, a2}) errs = errs + 1; end
    $display("ERRORS %0d", errs); $finish;
  end
endmodule
""")
    _icarus_no_errors(work, [work / "tb.v", work / "rtl.v", mapped, verilog.path(lib)])


SEQ = [c for c in CELLS if function(c).get("sequential")]


def test_liberty_sequential_groups():
    """The flip-flop is an ff (next_state D, clocked_on CLK), the latch a latch (data_in D, enable GATE);
    D has 2x2 setup and hold tables to the capturing edge, Q the clock-to-Q arc (and the latch's D to
    Q), the clock pin its limit from the extracted bisection."""
    lb = parse_liberty(liberty.lib_path("avens_s8", "tt").read_text())
    cells = {str(c.args[0]).strip('"'): c for c in lb.get_groups("cell")}
    for cell, group, edge, clk in (("dfxtp_1", "ff", "rising", "CLK"), ("dlxtp_1", "latch", "falling", "GATE")):
        c = cells[f"avens_s8__{cell}"]
        assert not c.get("dont_use"), cell
        g = c.get_groups(group)
        assert len(g) == 1, cell
        pins = {str(p.args[0]): p for p in c.get_groups("pin")}
        assert str(pins["Q"]["function"]).strip('"') == "IQ"
        assert str(pins[clk]["clock"]) == "true"
        limit = pins[clk]["min_period" if cell == "dfxtp_1" else "min_pulse_width_high"]
        assert limit and 10 < limit < 5000, (cell, limit)
        kinds = {str(t["timing_type"]): t for t in pins["D"].get_groups("timing")}
        assert set(kinds) == {f"setup_{edge}", f"hold_{edge}"}, kinds
        for t in kinds.values():
            assert str(t["related_pin"]).strip('"') == clk
            for k in ("rise_constraint", "fall_constraint"):
                assert t.get_group(k).get_array("values").shape == (2, 2)
        s = kinds[f"setup_{edge}"].get_group("rise_constraint").get_array("values")
        h = kinds[f"hold_{edge}"].get_group("rise_constraint").get_array("values")
        assert ((s + h) > 0).all(), "a real capture window: setup + hold > 0 at every table point"
        q = {str(t["timing_type"]): t for t in pins["Q"].get_groups("timing")}
        assert "rising_edge" in q and str(q["rising_edge"]["related_pin"]).strip('"') == clk
        assert q["rising_edge"].get_group("cell_rise").get_array("values").shape == (9, 5)
        if cell == "dlxtp_1":
            assert str(q["combinational"]["related_pin"]).strip('"') == "D"


@pytest.mark.parametrize("lib,corner", LIBS)
def test_opensta_times_a_register_path(lib, corner, work):
    """OpenSTA times flip-flop to flip-flop with the clock-to-Q, setup and hold arcs of the Liberty."""
    net = work / "regchain.v"
    net.write_text((ROOT / "tests/cases/regchain.v").read_text().replace("LIB__", f"{lib}__"))
    out = _sta(f"read_liberty {liberty.lib_path(lib, corner)}\nread_verilog {net}\nlink_design regchain\n"
               "create_clock -name clk -period 20000 [get_ports clk]\n"
               "report_checks -path_delay max -digits 3\nreport_checks -path_delay min -digits 3\n", work)
    assert not re.search(r"(?im)^\s*(warning|error)", out), out
    assert "library setup time" in out and "library hold time" in out, out
    assert "r2/D" in out and "slack (MET)" in out, out


@pytest.mark.parametrize("lib", list(SLICES))
def test_yosys_maps_registers_onto_dfxtp_1(lib, work):
    """Yosys maps the registers of tests/cases/acc4.v onto the slice's dfxtp_1 (dfflibmap) and the logic
    with abc; the mapped netlist with the library Verilog equals the RTL over 64 clock cycles (Icarus)."""
    mapped, text = _yosys_map(lib, work, "acc4", registers=True)
    assert len(re.findall(rf"\b{lib}__dfxtp_1\s", text)) == 4, text
    (work / "rtl.v").write_text((ROOT / "tests/cases/acc4.v").read_text().replace("module acc4", "module acc4_rtl"))
    (work / "tb.v").write_text("""`timescale 1ns/1ps
module tb;
  reg clk = 0, ld = 1; reg [3:0] d = 4'd5; wire [3:0] a1, a2; integer i, errs = 0;
  acc4 dut (.clk(clk), .ld(ld), .d(d), .acc(a1));
  acc4_rtl ref (.clk(clk), .ld(ld), .d(d), .acc(a2));
  initial begin
    for (i = 0; i < 64; i = i + 1) begin
      #5000 clk = 1; #5000 clk = 0;
      if (a1 !== a2) errs = errs + 1;
      ld = (i % 17 == 16); d = (d * 7 + 3) % 16;
    end
    $display("ERRORS %0d", errs); $finish;
  end
endmodule
""")
    _icarus_no_errors(work, [work / "tb.v", work / "rtl.v", mapped, verilog.path(lib)])


@pytest.mark.parametrize("cell", SEQ)
def test_setup_hold_with_resistors_shorted(cell, work):
    """The setup/hold bisection (which the characterizer runs on the full R+C extraction) on the extraction
    with its resistors shorted (capacitances kept): at the fastest transitions (avens_s8, tt, D rising) both
    constraints are within 5% (or 2 bisection steps) of those on the full R+C extraction."""
    from avens.sequential import rshort_check
    full, short = rshort_check(cell, "avens_s8", "tt", work)
    for a, b in zip(full, short):
        assert abs(a - b) <= max(0.05 * abs(a), 13e-9), (full, short)


def _first_row(text, cell, table):
    """(start, end) of the first values row of `table` in `cell`'s group of a Liberty text."""
    i = text.index(f"cell (\"{cell}\")") if f"cell (\"{cell}\")" in text else text.index(f"cell ({cell})")
    j = text.index(f"{table} (", i)
    k = text.index("values", j)
    a = text.index('"', k) + 1
    return a, text.index('"', a)


@pytest.mark.parametrize("damage", ["none", "row_equal", "row_falls", "non_unate", "axis"])
def test_shape_faults_at_their_limits(damage):
    """shape_faults on avens_s8's tt file and on damaged copies: a row made flat at one load (equal values:
    passes), the same row with one value one unit of the 4th digit under its lighter neighbour (fails), xor2's
    positive_unate group made non_unate (fails), the delay template's transition axis cut to five points (fails)."""
    text = liberty.lib_path("avens_s8", "tt").read_text()
    a, b = _first_row(text, "avens_s8__inv_1", "cell_rise")
    row = [float(x) for x in text[a:b].split(",")]
    if damage in ("row_equal", "row_falls"):
        row[1] = row[0] if damage == "row_equal" else row[0] - 10 ** (int(f"{row[0]:e}".split("e")[1]) - 3)
        text = text[:a] + ", ".join(f"{x:g}" for x in row) + text[b:]
    elif damage == "non_unate":
        i = text.index("avens_s8__xor2")
        j = text.index("timing_sense : positive_unate", i)
        text = text[:j] + "timing_sense : non_unate" + text[j + len("timing_sense : positive_unate"):]
    elif damage == "axis":
        i = text.index("lu_table_template (delay_9x5)")
        j = text.index("index_1", i)
        k = text.index(")", j)
        text = text[:j] + 'index_1 ("5, 20, 80, 320, 1280")' + text[k + 1:]
    faults = liberty.shape_faults(text, "tt")
    if damage in ("none", "row_equal"):
        assert faults == [], faults
    else:
        assert len(faults) == 1, faults
        assert {"row_falls": "falls with the load", "non_unate": "non_unate", "axis": "not the tt axis"}[damage] in faults[0]


def test_case_c_lib_tables():
    """The case handed over with issue 40 (tests/fixtures/c-lib-tables/check_tables.py, as given): on the
    committed files it prints no finding and exits 0."""
    import sys
    r = subprocess.run([sys.executable, str(ROOT / "tests/fixtures/c-lib-tables/check_tables.py"), str(ROOT)],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0 and r.stdout.strip().endswith(" 0 findings"), r.stdout[-2000:]


def test_liberty_writer_refuses_a_file_of_two_shapes(tmp_path, monkeypatch):
    """views --cells on a committed file whose groups are of another shape than the fresh one (an older
    characterization's axes) stops with one line instead of writing a file of two shapes."""
    from avens import AvensError
    src = liberty.lib_path("avens_s8", "tt")
    text = src.read_text()
    i = text.index("lu_table_template (delay_9x5)")
    j = text.index("index_1", i)
    copy = tmp_path / src.name
    copy.write_text(text[:j] + 'index_1 ("5, 20, 80, 320, 1280")' + text[text.index(")", j) + 1:])
    monkeypatch.setattr(liberty, "lib_path", lambda lib, corner: copy)
    with pytest.raises(AvensError, match="characterizer does not write"):
        liberty.update("avens_s8", "tt", [])


def _compare_cases():
    """(file, expected verdict) from the table of the case's README (tests/fixtures/c-lib-compare, issue 41)."""
    readme = (ROOT / "tests/fixtures/c-lib-compare/README.md").read_text()
    rows = re.findall(r"^\|\s*(\S+\.lib)\s*\|.*\|\s*(same|differs)\s*\|\s*$", readme, re.M)
    assert len(rows) == 5, rows
    return rows


@pytest.mark.parametrize("name,verdict", _compare_cases())
def test_case_c_lib_compare(name, verdict):
    """The case handed over with issue 41: each file against reference.lib, in both orders, by the comparison
    the two regeneration checks above use (liberty.same_at_4_digits) gives the verdict of the case's README."""
    d = ROOT / "tests/fixtures/c-lib-compare"
    ref, other = (d / "reference.lib").read_text(), (d / name).read_text()
    assert liberty.same_at_4_digits(ref, other) == (verdict == "same")
    assert liberty.same_at_4_digits(other, ref) == (verdict == "same")


@pytest.mark.parametrize("x", [100.0, 123.4, 1234.0, 0.002, 0.6548, 5.55, 1.0e-5, 45670.0, -19.57])
def test_same_at_4_digits_at_its_limit(x):
    """Equal at 4 significant digits means: the same 4 digits, or one unit of the 4th apart (a step of
    rounding).  For values of every size and both signs, in both orders: one unit apart is the same; two
    units, one unit of the 3rd digit, a factor 2 are not; the same number written otherwise (1e-05 and
    0.00001) is the same; a name that differs in one digit is not.  Across a decade the unit is the larger
    number's (9.999 and 10.00 are one step apart, 99.99 and 100.1 are not)."""
    unit = 10.0 ** (int(f"{abs(x):.3e}".split("e")[1]) - 3)
    up = lambda k: float(f"{x + k * unit:.4g}")                                     # noqa: E731
    text = 'cell (avens_s8__inv_1) {{ values ("{}, 5"); }}'.format
    for a, b, same in [(x, up(1), True), (x, up(-1), True), (x, up(2), False), (x, up(-2), False),
                       (x, up(10), False), (x, x / 2, False), (x, x * 2, False), (x, x, True)]:
        assert liberty.same_number(a, b) is same and liberty.same_number(b, a) is same, (a, b)
        assert liberty.same_at_4_digits(text(f"{a:g}"), text(f"{b:g}")) is same, (a, b)
        assert liberty.same_at_4_digits(text(f"{b:g}"), text(f"{a:g}")) is same, (a, b)
    assert liberty.same_at_4_digits(text("1e-05"), text("0.00001"))
    for a, b, same in [(9.999, 10.0, True), (99.99, 100.1, False), (9.998, 10.01, False), (0.0, 1e-9, False)]:
        assert liberty.same_number(a, b) is same and liberty.same_number(b, a) is same, (a, b)
    assert not liberty.same_at_4_digits(text("1"), text("1").replace("inv_1", "inv_2"))
    assert not liberty.same_at_4_digits(text("1"), text("1, 2"))
    assert not liberty.same_at_4_digits(text("1"), text("1").replace("values", "value"))
