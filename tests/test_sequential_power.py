"""Issue 25, the sequential cells (dfxtp_1, dlxtp_1): power booked as Liberty defines it and as a timer adds it
up (the clock and D pins' own internal_power for edges that leave Q, the Q arcs' energy beyond it), leakage per
state of the inputs and the stored value IQ, min_pulse_width_high/_low, setup and hold resolved to 2% or 1 ns.
The committed Liberty of every slice has the entries; the independent bench (tb/libbench_seq.py) compares each
of them, and each comparison fails on a damaged copy that moves its entry past the tolerance."""
import itertools
import re

import pytest
from liberty.parser import parse_liberty

from avens import ROOT, libcheck
from avens import gates, requirements as req
from avens.cells import CELLS, function
from avens.corners import PROOF
from avens.export.liberty import lib_path
from avens.slices import SLICES
from test_libbench import _bench, _damaged, _new_misses, _scale_tables

SEQ = [c for c in CELLS if function(c).get("sequential")]
LIBS = [(lib, corner) for lib in SLICES for corner in PROOF]


def _cell(lib, corner, cell):
    cells = {str(c.args[0]).strip('"'): c for c in parse_liberty(lib_path(lib, corner).read_text()).get_groups("cell")}
    return cells[f"{lib}__{cell}"]


def _pins(cg):
    return {str(p.args[0]).strip('"'): p for p in cg.get_groups("pin")}


@pytest.mark.parametrize("lib,corner", LIBS)
@pytest.mark.parametrize("cell", SEQ)
def test_liberty_has_the_issue_25_entries(lib, corner, cell):
    """The clock and D pins have their own internal_power (no related_pin, 1-D in the pin's transition); the
    leakage `when`s name every state variable, each state that can hold once (a flip-flop 8; a latch 6, an
    open latch has IQ = D); the clock pin has min_pulse_width_high (and _low: flip-flop)."""
    fn = function(cell)
    cg = _cell(lib, corner, cell)
    assert str(cg["dont_use"] or "false") != "true", f"{lib}__{cell} is dont_use at {corner}"
    pins = _pins(cg)
    clk, d = fn["clock"], next(p for p in fn["inputs"] if p != fn["clock"])
    for p in (clk, d):
        (pw,) = pins[p].get_groups("internal_power")
        assert pw["related_pin"] is None
        for k in ("rise_power", "fall_power"):
            t = pw.get_group(k)
            assert t.get_array("values").shape[0] == 1 and t.get_array("values").size == t.get_array("index_1").size
    ff = fn["sequential"] == "ff"
    states = set()
    for lp in cg.get_groups("leakage_power"):
        when = str(lp["when"]).strip('"')
        lits = dict((n.lstrip("!"), int(not n.startswith("!"))) for n in when.split("&"))
        assert set(lits) == {clk, d, "IQ"}, when
        states.add(tuple(sorted(lits.items())))
    want = {tuple(sorted({clk: c, d: x, "IQ": v}.items())) for c, x, v in itertools.product((0, 1), repeat=3)
            if ff or not (c and x != v)}
    assert states == want
    assert pins[clk]["min_pulse_width_high"] is not None
    assert (pins[clk]["min_pulse_width_low"] is not None) == ff


@pytest.mark.parametrize("lib,corner", LIBS)
def test_the_bench_compares_the_issue_25_entries(lib, corner):
    """The bench of this build compares, per sequential cell, the clock and D pins' own energy, the clock
    arc's energy as the timer adds it (pin + arc), leakage per state with IQ, and the pulse widths."""
    for cell in SEQ:
        rows = _bench(lib, cell, corner)["rows"]
        fn = function(cell)
        clk, d = fn["clock"], next(p for p in fn["inputs"] if p != fn["clock"])
        whats = [x["what"] for x in rows]
        for p in (clk, d):
            for k in ("rise", "fall"):
                assert any(w.startswith(f"{p} {k}_power: the pin's own energy") for w in whats), (cell, p, k)
        assert any("internal energy (clock pin + arc)" in w for w in whats), cell
        assert sum("leakage_power when" in w and "IQ=" in w for w in whats) == (8 if fn["sequential"] == "ff" else 6)
        pulses = {w for w in whats if w.startswith(f"{clk} min_pulse_width_")}
        assert pulses == ({f"{clk} min_pulse_width_high", f"{clk} min_pulse_width_low"} if fn["sequential"] == "ff"
                          else {f"{clk} min_pulse_width_high"}), pulses


# ---- damaged copies, each caught

def _pin_block(block, pin):
    m = re.search(r"\n    pin \(" + pin + r"\) \{\n.*?\n    \}\n", block, re.S)
    assert m, pin
    return m.group(0)


def _in_pin(pin, edit):
    return lambda b: b.replace(_pin_block(b, pin), edit(_pin_block(b, pin)))


def _pin_power_x2(pin):
    def edit(p):
        (pw,) = re.findall(r"      internal_power \(\) \{\n.*?\n      \}\n", p, re.S)
        return p.replace(pw, _scale_tables(pw, ["rise_power", "fall_power"], 2))
    return _in_pin(pin, edit)


@pytest.mark.parametrize("cell,pin", [("dfxtp_1", "CLK"), ("dlxtp_1", "D")])
def test_a_pin_power_x2_is_caught(cell, pin, tmp_path):
    """The clock pin's (flip-flop) or D pin's (latch) own internal_power doubled."""
    d = _damaged(tmp_path, "avens_s8", "tt", cell, _pin_power_x2(pin))
    miss = _new_misses(d, "avens_s8", cell, "tt", "internal_power")
    assert any(x["what"].startswith(f"{pin} ") and "pin's own energy" in x["what"] for x in miss), miss


def test_a_clock_arc_power_x2_is_caught(tmp_path):
    """dfxtp_1's CLK -> Q rise_power doubled: the clock edge that moves Q costs the clock pin's energy and the
    arc's, and their sum is off."""
    def edit(q):
        (pw,) = re.findall(r"      internal_power \(\) \{\n.*?\n      \}\n", q, re.S)
        return q.replace(pw, _scale_tables(pw, ["rise_power"], 2))
    d = _damaged(tmp_path, "avens_s8", "tt", "dfxtp_1", _in_pin("Q", edit))
    miss = _new_misses(d, "avens_s8", "dfxtp_1", "tt", "internal_power")
    assert any("(clock pin + arc)" in x["what"] for x in miss), miss


def _leak(block):
    return {w: float(v) for v, w in re.findall(r'leakage_power \(\) \{\n\s*value : ([-0-9.e+]+);\n\s*when : "(.*?)";', block)}


def test_swapped_stored_state_leakage_is_caught(tmp_path):
    """dfxtp_1's leakage of the two stored values swapped in the input state where they differ most (at tt
    13 against 17 pW): a `when` must hold for the stored value it names."""
    block = re.search(r"\n  cell \(avens_s8__dfxtp_1\) \{\n.*?\n  \}\n", lib_path("avens_s8", "tt").read_text(), re.S).group(0)
    leak = _leak(block)
    pairs = [(w, w.replace("&!IQ", "&IQ")) for w in leak if w.endswith("&!IQ")]
    w0, w1 = max(pairs, key=lambda p: max(leak[p[0]], leak[p[1]]) / min(leak[p[0]], leak[p[1]]))
    assert max(leak[w0], leak[w1]) / min(leak[w0], leak[w1]) > 1 + gates.LIBERTY_TOL["leakage_power"], (w0, w1, leak)

    def edit(b):
        def swap(m):
            return m.group(1) + {f'"{w0}"': f'"{w1}"', f'"{w1}"': f'"{w0}"'}[m.group(2)] + m.group(3)
        return re.sub(r'(when : )("' + re.escape(w0) + '"|"' + re.escape(w1) + r'")(;)', swap, b)
    d = _damaged(tmp_path, "avens_s8", "tt", "dfxtp_1", edit)
    miss = _new_misses(d, "avens_s8", "dfxtp_1", "tt", "leakage_power")
    assert {x["what"].split(" at ")[0] for x in miss} == {f"leakage_power when {w0}", f"leakage_power when {w1}"}, miss


@pytest.mark.parametrize("cell,attr", [("dfxtp_1", "min_pulse_width_high"), ("dfxtp_1", "min_pulse_width_low"),
                                       ("dlxtp_1", "min_pulse_width_high")])
def test_a_halved_pulse_width_is_caught(cell, attr, tmp_path):
    def edit(b):
        return re.sub(rf"(\b{attr} : )([0-9.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.6g}", b)
    d = _damaged(tmp_path, "avens_s8", "tt", cell, edit)
    assert [x for x in _new_misses(d, "avens_s8", cell, "tt", "min_pulse_width") if attr in x["what"]]


def test_a_missing_pulse_width_is_caught(tmp_path):
    """dfxtp_1 without min_pulse_width_low: a flip-flop fails below some low pulse, so the entry must be there."""
    d = _damaged(tmp_path, "avens_s8", "tt", "dfxtp_1", lambda b: re.sub(r"\n\s*min_pulse_width_low : [0-9.]+;", "", b))
    miss = [x for x in d["rows"] if x["entry"] == "min_pulse_width" and not x["ok"]]
    assert any("min_pulse_width_low" in x["what"] and "no min_pulse_width_low" in x["note"] for x in miss), miss


def test_a_coarse_setup_step_is_caught(tmp_path):
    """dfxtp_1's setup tables quantized as before issue 25 (to a bisection step of 33.5 ns at tt, each value to
    the nearest multiple): the bench brackets every value one step of max(10%, 1 ns) either side and finds one
    that moved too far."""
    step = 33.5

    def edit(b):
        def one(m):
            vals = re.sub(r"-?[0-9.]+(?:e[-+]?\d+)?", lambda v: f"{round(float(v.group(0)) / step) * step:.6g}", m.group(2))
            return m.group(1) + vals + m.group(3)
        setup = re.search(r"      timing \(\) \{\n[^}]*?timing_type : setup_rising;.*?\n      \}\n", b, re.S).group(0)
        return b.replace(setup, re.sub(r"(values \( \\\n)(.*?)(\);)", one, setup, flags=re.S))
    d = _damaged(tmp_path, "avens_s8", "tt", "dfxtp_1", edit)
    assert [x for x in _new_misses(d, "avens_s8", "dfxtp_1", "tt", "setup/hold") if "setup" in x["what"]]


@pytest.mark.parametrize("cell", SEQ)
def test_setup_and_hold_are_resolved_to_2_percent_or_1_ns(cell, work):
    """The bisection of avens/sequential.py at the tables' fastest transitions, both D edges (avens_s8, tt; its
    nominal delays measured in the run itself): each bracket ends within max(2% of its value, 1 ns), and the
    committed setup and hold there are within that of its middle."""
    from avens.characterize import window
    from avens.checks import VDD, subckt_ports
    from avens.sequential import CONSTRAINT_SLEWS, RESOLUTION, bisections
    lib, corner, fn, top = "avens_s8", "tt", function(cell), f"avens_s8__{cell}"
    pins = _pins(_cell(lib, corner, cell))
    arcs = {str(t["timing_type"]): t for t in pins["Q"].get_groups("timing")}
    loads = list(arcs["rising_edge"].get_group("cell_rise").get_array("index_2")[0])
    slews = [x * 1e-9 for x in arcs["rising_edge"].get_group("cell_rise").get_array("index_1")[0]]
    li = loads.index(5.0)
    nominal = {kind: {k: [row[li] * 1e-9 for row in arcs[kind].get_group(f"cell_{k}").get_array("values")]
                      for k in ("rise", "fall")} for kind in arcs}
    pex = ROOT / "build" / lib / cell / "pex" / f"{top}_pex.spice"
    first = CONSTRAINT_SLEWS[0]
    c = bisections(top, fn, pex, subckt_ports(pex, top), corner, slews, window(fn, corner, slews), VDD, nominal, work,
                   points=[(first, first, True), (first, first, False)], pulses=False)
    rel, floor = RESOLUTION
    tim = {str(t["timing_type"]): t for t in pins["D"].get_groups("timing")}
    edge = "rising" if fn["sequential"] == "ff" else "falling"
    for what in ("setup", "hold"):
        vals = [c[what][k][0][0] for k in ("rise", "fall")]
        assert c["resolution"][what] <= max(rel * max(abs(v) for v in vals), floor), (what, c["resolution"][what])
        for k, val in zip(("rise", "fall"), vals):
            committed = tim[f"{what}_{edge}"].get_group(f"{k}_constraint").get_array("values")[0][0] * 1e-9
            assert abs(committed - val) <= max(rel * abs(val), floor), (what, k, committed, val)
