"""The library Verilog's specify delays, simulated (issue 43): for every committed library, Icarus
(`-gspecify`) runs each cell that the tt Liberty times, one input at a time, both ways, from every input
vector (twice, so that the flip-flop and latch start from each state), and every change of an output lands
at the Liberty's delay for it, read at the middle point of the table (index_1[n//2], index_2[m//2]; the
README: "a specify block with the tt delays at the table's middle point"), within 1% or 0.01 ns:
- a change between 0 and 1 at the cell_rise/cell_fall of the one arc from the toggled pin whose `when`
  holds (a clock arc only at the rising edge);
- a three-state output enabled (z->1, z->0) at the three_state_enable cell_rise/cell_fall, released
  (0->z, 1->z) at the three_state_disable cell_rise/cell_fall, a negative delay as 0;
and every arc is seen for both output edges.  The Liberty is read with the liberty parser, not through
avens.export.verilog.  Damaged copies of the Verilog (the two-path three-state of issue 43, conditions
dropped, rise and fall swapped, a delay 1.1% off) fail; a delay 0.9% off passes."""
import re
import subprocess
import sys
from bisect import bisect_right

import pytest
from liberty.parser import parse_liberty

from avens import ROOT

LIBRARIES = sorted(p.name for p in (ROOT / "libs").iterdir() if (p / "verilog" / f"{p.name}.v").exists())
GAP = 20000          # ns between input edges: longer than any delay at the table's middle point


def _mid(timing, table):
    g = timing.get_groups(table)
    if not g:
        return None
    rows = [[float(x) for x in str(r).strip('"').split(",")] for r in g[0]["values"]]
    return rows[len(rows) // 2][len(rows[0]) // 2]


def _holds(when, vec):
    """A Liberty `when` (!, &, |, parentheses) evaluated on {pin: 0/1}."""
    py = re.sub(r"\w+", lambda m: str(vec[m.group(0)]), when).replace("!", " not ")
    return bool(eval(py.replace("&", " and ").replace("|", " or ")))


def liberty_cells(lib):
    """{cell: (inputs, outputs, arcs)} of the cells the tt Liberty times; an arc is a dict of src, out,
    kind (timing_type), when (or None), rise and fall (the middle points of cell_rise and cell_fall)."""
    text = (ROOT / "libs" / lib / "lib" / f"{lib}__tt_025C_0v50.lib").read_text()
    cells = {}
    for cg in parse_liberty(text).get_groups("cell"):
        ins, outs, arcs = [], [], []
        for pin in cg.get_groups("pin"):
            name, direction = str(pin.args[0]).strip('"'), str(pin["direction"])
            (ins if direction == "input" else outs).append(name)
            for t in pin.get_groups("timing"):
                if _mid(t, "cell_rise") is None:
                    continue                       # a constraint (setup, hold): no path
                when = t["when"]
                arcs.append(dict(src=str(t["related_pin"]).strip('"'), out=name, kind=str(t["timing_type"]),
                                 when=None if when is None else str(when).strip('"'),
                                 rise=_mid(t, "cell_rise"), fall=_mid(t, "cell_fall")))
        if arcs:
            cells[str(cg.args[0]).strip('"')] = (ins, outs, arcs)
    return cells


def _testbench(cells):
    lines = ["`timescale 1ns/1ps", "module tb;"]
    for k, (cell, (ins, outs, _)) in enumerate(cells.items()):
        n = len(ins)
        lines += [f"  reg [{n - 1}:0] v{k}; integer p{k}, i{k}, j{k};"] + [f"  wire w{k}_{o};" for o in outs]
        conn = [f".{p}(v{k}[{j}])" for j, p in enumerate(ins)] + [f".{o}(w{k}_{o})" for o in outs]
        lines += [f"  {cell} u{k} ({', '.join(conn)});"]
        lines += [f'  always @(w{k}_{o}) $display("C {k} {o} %0.4f %b", $realtime, w{k}_{o});' for o in outs]
        flip = (f"v{k}[j{k}] = ~v{k}[j{k}]; "
                f'$display("T {k} %0d %0d %0.4f", j{k}, v{k}, $realtime); #{GAP};')
        lines += [f"  initial for (p{k} = 0; p{k} < 2; p{k} = p{k} + 1)",
                  f"    for (i{k} = 0; i{k} < {2 ** n}; i{k} = i{k} + 1) begin v{k} = i{k}; #{GAP};",
                  f"      for (j{k} = 0; j{k} < {n}; j{k} = j{k} + 1) begin {flip} {flip} end",
                  "    end"]
    return "\n".join(lines + ["endmodule", ""])


def simulate(lib, vfile, work):
    """Run the testbench on a library Verilog file; returns (cells, [(cell, src, vector, out, old, new,
    delay)]) with vector {pin: 0/1} after the toggle, or raises on a compile or run failure."""
    cells = liberty_cells(lib)
    (work / "tb.v").write_text(_testbench(cells))
    r = subprocess.run(["iverilog", "-gspecify", "-o", str(work / "tb.vvp"), str(work / "tb.v"), str(vfile)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    r = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stderr[-2000:]
    names = list(cells)
    toggles = {k: [] for k in range(len(names))}          # k -> [(time, pin index, vector)]
    changes = {}                                          # (k, out) -> [(time, value)]
    for line in r.stdout.splitlines():
        f = line.split()
        if f and f[0] == "T":
            toggles[int(f[1])].append((float(f[4]), int(f[2]), int(f[3])))
        elif f and f[0] == "C":
            changes.setdefault((int(f[1]), f[2]), []).append((float(f[3]), f[4]))
    events = []
    for (k, out), seq in changes.items():
        ins = cells[names[k]][0]
        times = [t for t, _, _ in toggles[k]]
        old, seen = "x", set()
        for t, new in seq:
            w = bisect_right(times, t) - 1
            if w >= 0 and t < times[w] + GAP and old in "01z" and new in "01z":
                t0, j, v = toggles[k][w]
                assert w not in seen, f"{names[k]} {out}: two changes after one edge at {t0} ns"
                seen.add(w)
                vec = {p: (v >> i) & 1 for i, p in enumerate(ins)}
                events.append((names[k], ins[j], vec, out, old, new, t - t0))
            old = new
    return cells, events


def misses(lib, vfile, work):
    """Every disagreement between the simulated Verilog and the tt Liberty; and the number of checks."""
    cells, events = simulate(lib, vfile, work)
    found, seen, n = [], set(), 0
    for cell, src, vec, out, old, new, delay in events:
        arcs = cells[cell][2]
        if "z" in (old, new):
            kind = "three_state_enable" if old == "z" else "three_state_disable"
            fit = [a for a in arcs if (a["src"], a["out"], a["kind"]) == (src, out, kind)]
            edge = ("rise" if new == "1" else "fall") if old == "z" else ("rise" if old == "0" else "fall")
        else:
            fit = [a for a in arcs if (a["src"], a["out"]) == (src, out) and not a["kind"].startswith("three_state")
                   and (a["when"] is None or _holds(a["when"], vec))
                   and (a["kind"] != "rising_edge" or vec[src] == 1)]
            edge = "rise" if new == "1" else "fall"
        if len(fit) != 1:
            found.append(f"{cell} {src}->{out} {old}->{new} at {vec}: {len(fit)} Liberty arcs apply")
            continue
        a = fit[0]
        want = max(a[edge], 0.0)
        n += 1
        seen.add((id(a), edge))
        if abs(delay - want) > max(0.01 * want, 0.01):
            found.append(f"{cell} {src}->{out} {old}->{new} at {vec}: Verilog {delay:.4g} ns, "
                         f"Liberty {a['kind']} {a['when'] or ''} cell_{edge} {a[edge]:.4g} ns")
    for cell, (_, _, arcs) in cells.items():
        for a in arcs:
            for edge in ("rise", "fall"):
                if (id(a), edge) not in seen:
                    found.append(f"{cell} {a['src']}->{a['out']} {a['kind']} {a['when'] or ''} cell_{edge}: "
                                 "no output edge of the simulation took it")
    return found, n


@pytest.mark.parametrize("lib", LIBRARIES)
def test_verilog_delays_are_the_liberty_middle_points(lib, work):
    found, n = misses(lib, ROOT / "libs" / lib / "verilog" / f"{lib}.v", work)
    assert n > 100 and not found, f"{len(found)} of {n} checks miss: " + "\n".join(found[:40])


def _damaged(text, cell, old, new):
    i = text.index(f"module avens_s8__{cell} ")
    j = text.index("endmodule", i)
    body = re.sub(old, new, text[i:j])
    assert body != text[i:j], (cell, old)
    return text[:i] + body + text[j:]


def _scale_first_rise(f):
    return lambda m: f"{m.group(1)}{float(m.group(2)) * f:.6g}, "


DAMAGE = {
    # issue 43's Verilog: the enable and disable arcs as two polarity-only paths
    "tinv_two_paths": ("tinv", r"\(EN => Z\) = \(([^,]+), ([^,]+), ([^,]+), [^,]+, ([^,]+), [^)]+\);",
                       r"(EN -=> Z) = (\3, \4);\n        (EN +=> Z) = (\1, \2);", True),
    "xor2_no_conditions": ("xor2", r"if \([^)]*\) ", "", True),
    "inv_1_rise_fall_swapped": ("inv_1", r"= \(([^,]+), ([^)]+)\)", r"= (\2, \1)", True),
    "inv_1_rise_1.1pct_slow": ("inv_1", r"(= \()([^,]+), ", _scale_first_rise(1.011), True),
    "inv_1_rise_1.1pct_fast": ("inv_1", r"(= \()([^,]+), ", _scale_first_rise(0.989), True),
    "inv_1_rise_0.9pct_slow": ("inv_1", r"(= \()([^,]+), ", _scale_first_rise(1.009), False),
    "inv_1_rise_0.9pct_fast": ("inv_1", r"(= \()([^,]+), ", _scale_first_rise(0.991), False),
}


@pytest.mark.parametrize("damage", list(DAMAGE))
def test_damaged_verilog_delays_fail(damage, work):
    cell, old, new, fails = DAMAGE[damage]
    vfile = work / "avens_s8.v"
    vfile.write_text(_damaged((ROOT / "libs/avens_s8/verilog/avens_s8.v").read_text(), cell, old, new))
    found, _ = misses("avens_s8", vfile, work)
    assert bool(found) == fails, found[:10]
    assert all(cell in f for f in found), found[:10]


def test_case_c_tinv_verilog():
    """The case handed over with issue 43 (tests/fixtures/c-tinv-verilog/check_tinv.py, as given): every
    line says ok, one line per edge of every committed library, and it exits 0."""
    r = subprocess.run([sys.executable, str(ROOT / "tests/fixtures/c-tinv-verilog/check_tinv.py"), str(ROOT)],
                       capture_output=True, text=True, timeout=300)
    lines = r.stdout.splitlines()
    assert r.returncode == 0 and len(lines) == 4 * len(LIBRARIES), r.stdout[-3000:]
    assert all(line.endswith(" ok") for line in lines), r.stdout[-3000:]


def _cell_span(text, cell):
    i = text.index(f"cell (avens_s8__{cell})")
    return i, text.index("\n  cell (", i + 1)


@pytest.mark.parametrize("damage", ["no_disable", "xor2_without_when", "when_not_writable"])
def test_verilog_writer_refuses_paths_a_simulator_cannot_tell_apart(damage, monkeypatch):
    """The writer stops with one line on a three-state enable arc without its disable arc, on two arcs
    between the same pins that are not each conditioned by a `when`, and on a `when` it cannot write as
    a Verilog condition; the committed Liberty gives no error."""
    from avens import AvensError
    from avens.export import verilog
    from avens.export.liberty import cell_groups
    text = (ROOT / "libs/avens_s8/lib/avens_s8__tt_025C_0v50.lib").read_text()
    cell = "tinv" if damage == "no_disable" else "xor2"
    i, j = _cell_span(text, cell)
    body = text[i:j]
    if damage == "no_disable":
        k = body.index("timing_type : three_state_disable")
        a, b = body.rindex("timing () {", 0, k), body.index("timing () {", k)
        body = body[:a] + body[b:]
    elif damage == "xor2_without_when":
        body = re.sub(r'(timing_type : combinational;\s*)when : "[^"]*";', r"\1", body)
    else:
        body = body.replace('when : "B";', 'when : "B^A";')
    monkeypatch.setattr(verilog, "_liberty_cells", lambda lib, corner: cell_groups(text))
    assert verilog.specify("avens_s8", cell)
    monkeypatch.setattr(verilog, "_liberty_cells", lambda lib, corner: cell_groups(text[:i] + body + text[j:]))
    with pytest.raises(AvensError, match={"no_disable": "three_state_disable", "xor2_without_when": "cannot tell",
                                          "when_not_writable": "Verilog condition"}[damage]):
        verilog.specify("avens_s8", cell)
