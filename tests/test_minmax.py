"""Min for max (issue 44): every min() and max() of the flow and of the independent bench is classified in
avens/minmax.py; each one that makes a figure (written to a view or a report, or judged by a gate) has a
check here that feeds it unequal values in both orders.  Each check passes on the code as it is and fails
with its call swapped (min made max, max made min) in the loaded module.  The handed-over case
(tests/fixtures/c-minmax/minmax.patch: the characterizer's worst state made the best) is applied to a
scratch copy of the project, whose tests here must then fail."""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from avens import ROOT, minmax
from avens import block, characterize as ch, checks, compare, datasheet, libcheck, longchannel, notmet, retarget
from avens import requirements as req, stack, vmin
from avens.export import liberty, verilog

NS, FF = 1e-9, 1e-15


def approx(x):
    """Equal but for rounding (pytest.approx's own absolute 1e-12 would pass any two fJ or fF figures)."""
    return pytest.approx(x, rel=1e-9, abs=0)


def both(items):
    """items and items reversed: each check runs its unequal values in both orders."""
    return [list(items), list(reversed(items))]


# ---------------------------------------------------------------- the characterizer (Liberty tables)

def check_arc_tables():
    """Two side states at one table point, unequal: the table holds the larger delay and the larger
    transition, whichever state comes first."""
    for vals in both([(1 * NS, 4 * NS, {"B": 0}), (3 * NS, 2 * NS, {"B": 1})]):
        timed = {("A", "Y", -1): {(0, 0, True): vals, (0, 0, False): vals}}
        fits = {("A", 0, 0): {("Y", True): 1.0, ("Y", False): 2.0}}
        (a,) = ch.arc_tables(timed, fits, [1 * NS], [5 * FF], "check")
        assert a["cell_rise"] == [[3 * NS]] and a["cell_fall"] == [[3 * NS]], a
        assert a["rise_transition"] == [[4 * NS]] and a["fall_transition"] == [[4 * NS]], a
        assert a["states"] == 2


def check_disable_arcs():
    for d in both([1 * NS, 3 * NS]):
        (a,) = ch.disable_arcs({("EN", "Z"): {(0, True): d, (0, False): d[::-1]}}, [1 * NS], [1 * FF, 5 * FF])
        assert a["cell_rise"] == [[3 * NS, 3 * NS]] and a["cell_fall"] == [[3 * NS, 3 * NS]], a


def check_keep_largest():
    for vals in both([2.0, 5.0, 3.0]):
        d = {}
        for v in vals:
            ch.keep_largest(d, "k", v)
        assert d == {"k": 5.0}


def _arc(pin, out, trans, slews, loads):
    t = {"pin": pin, "out": out}
    for n in ch.TABLES:
        t[n] = [[trans(si, li) for li in range(len(loads))] for si in range(len(slews))]
    return t


SL = [1 * NS, 2 * NS, 4 * NS]
LD = [1 * FF, 2 * FF, 5 * FF, 10 * FF]


def check_limits():
    """max_capacitance: the heaviest load at which the slowest of the output's arcs stays within
    max_transition (the largest table slew); an input's max_transition: the least over its outputs."""
    fast = _arc("A", "Y", lambda si, li: 1 * NS, SL, LD)
    slow = _arc("B", "Y", lambda si, li: 5 * NS if li == 3 else 1 * NS, SL, LD)
    for arcs in both([fast, slow]):
        cap, tr = ch.limits(arcs, ["Y"], SL, LD)
        assert cap == {"Y": 5 * FF} and tr == {}, (cap, tr)
    # an input passing its edge to two outputs: Y keeps slews up to 2 ns, Z only 1 ns
    y = _arc("A", "Y", lambda si, li: SL[si] * 1.2, SL, LD)
    z = _arc("A", "Z", lambda si, li: SL[si] * 2.5, SL, LD)
    for outs in both(["Y", "Z"]):
        cap, tr = ch.limits([y, z], outs, SL, LD)
        assert cap == {"Y": 10 * FF, "Z": 10 * FF} and tr == {"A": 1 * NS}, (cap, tr)


def check_physical():
    """A transition at or below zero anywhere in a row is no timing view, and the message names it; an
    output that cannot drive 5 fF names max_transition, the largest slew."""
    for row in both([1 * NS, -1e-12]):
        a = _arc("A", "Y", lambda si, li: 1 * NS, SL, LD[:2])
        a["rise_transition"][1] = list(row)
        why = ch.physical([a], SL, LD[:2], {"Y": 10 * FF})
        assert why == "A->Y rise_transition: a transition of -0.001 ns at 2 ns", why
    why = ch.physical([], SL, LD, {"Y": None})
    assert "within max_transition 4 ns" in why, why


def check_monotonic():
    """Each table written as the largest value at that load or a lighter one; its margin the largest rise."""
    for before in (0.5, 3.0):
        a = _arc("A", "Y", lambda si, li: 1.0, [1, 2], [1, 2, 3])
        a["cell_rise"] = [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0]]
        a["monotonic_margin"] = before
        ch.monotonic([a])
        assert a["cell_rise"] == [[3.0, 3.0, 3.0], [1.0, 3.0, 3.0]], a["cell_rise"]
        assert a["monotonic_margin"] == max(before, 2.0)


def check_disable_delay():
    """The last fall of the driver's current through 10% (the input edge's coupling makes an earlier one)."""
    t = [k * 1e-10 for k in range(101)]
    r = [1.0] * 11 + [0.05] * 20 + [0.5] * 20 + [0.0] * 50          # falls at 1.0 ns, bumps, falls at 5.0 ns
    w = {"time": t, "v(io0)": r}
    d = ch.disable_delay(w, 0, 1e-9, 0.0, 8e-9)
    assert 3.9e-9 < d < 4.1e-9, d                                  # 5.0 ns less the input's 1.0 ns


def check_worst_spot():
    for rows in both([("A->Y", "cell_rise", 1, 1, 0.02), ("B->Y", "cell_fall", 1, 1, 0.12)]):
        assert ch.worst_spot(rows)[4] == 0.12
    assert ch.worst_spot([]) is None


def check_bilinear():
    """Inside the table, and beyond it on each side of each axis (extrapolated from the edge cells)."""
    xs, ys = [0.0, 1.0, 2.0, 4.0], [0.0, 1.0, 3.0]
    v = [[x * x + 10 * y * y for y in ys] for x in xs]
    assert ch.bilinear(xs, ys, v, 1.5, 2.0) == approx(2.5 + 10 * 5.0)      # cell (1..2, 1..3)
    assert ch.bilinear(xs, ys, v, 5.0, 0.5) == approx(4 + 6 * 3 + 10 * 0.5)  # past x's end: cell (2..4)
    assert ch.bilinear(xs, ys, v, -1.0, 0.5) == approx(-1 + 10 * 0.5)      # before x's start: cell (0..1)
    assert ch.bilinear(xs, ys, v, 0.5, 4.0) == approx(0.5 + 10 * (1 + 4 * 3.0))  # past y's end: cell (1..3)
    assert ch.bilinear(xs, ys, v, 0.5, -1.0) == approx(0.5 - 10 * 1.0)     # before y's start: cell (0..1)


def check_instance_charge():
    """An input's charge (pin capacitance) is measured over its last, slowest transition's windows."""
    fn = {"inputs": ["A"], "outputs": ["Y"]}
    for edges in both([(0, 1 * NS), (1, 2 * NS)]):
        _, meas = ch.instance(0, "top", ["A", "Y", "VGND", "VPWR", "VPB", "VNB"], fn, "A", {}, sorted(edges), 5 * FF,
                              [0, 10 * NS, 20 * NS, 30 * NS], 10 * NS, 0.5, charge=True)
        q = [m for m in meas if m.startswith(".meas tran q0_")]
        assert q == [".meas tran q0_0 INTEG i(VI0) FROM=2e-08 TO=3e-08", ".meas tran q0_1 INTEG i(VI0) FROM=3e-08 TO=4e-08"], q


# ---------------------------------------------------------------- the proof's figures (levels, delays, energy)

def check_worst_level():
    for highs, lows in zip(both([0.48, 0.45, 0.47]), both([0.01, 0.04, 0.02])):
        lv = {"high": None, "low": None}
        for h, lo in zip(highs, lows):
            checks.keep_worst_level(lv, 1, h)
            checks.keep_worst_level(lv, 0, lo)
        assert lv == {"high": 0.45, "low": 0.04}, lv


def check_nearest():
    t = [0.0, 1.0, 2.0, 3.0]
    assert checks.nearest(t, 2.2) == 2 and checks.nearest(t, 0.4) == 0 and checks.nearest(t[::-1], 0.4) == 3


def check_slowest_arc():
    a, b, c = (1 * NS, "A", True, "Y", True), (3 * NS, "B", True, "Y", False), (2 * NS, "CIN", False, "COUT", True)
    for arcs in both([a, b, c]):
        assert checks.slowest_arc(arcs) == b
        assert checks.slowest_arc(arcs + [(1.5 * NS, "CIN", True, "COUT", False)], "CIN", "COUT") == c
    assert checks.slowest_arc([a], "CIN", "COUT") is None


def check_cycle_energy():
    """The energy of vectors 1 .. n-1 per vector: n - 1 of them (at least one)."""
    T = 1e-6
    w = {"time": [0.0, T, 2 * T, 3 * T], "i(vdd)": [-1e-6] * 4}
    assert checks.cycle_energy(w, T, 3, 0.5) == approx(2 * T * 0.5e-6 / 2)


def check_block_compare():
    for expect, volts in zip(both([{"Y": 1}, {"Y": 0}]), both([{"Y": 0.45}, {"Y": 0.02}])):
        bad, worst = block.compare(expect, volts)
        assert bad == [] and worst == approx(0.1)


def check_stack_delays():
    arcs = [(4 * NS, "A1", True, "S1", True), (3 * NS, "CIN0", True, "COUT3", True), (2 * NS, "CIN0", False, "COUT3", False)]
    for a in both(arcs):
        assert stack.delays(a, "rca4") == (4 * NS, "A1r->S1r", 3 * NS, "CIN0r->COUT3r")


def check_stack_levels():
    for items in both([("S", {"high": 0.48, "low": 0.01}), ("C", {"high": 0.46, "low": 0.03})]):
        assert stack._levels(dict(items)) == (0.46, 0.03)


def check_vmin_slowdown(monkeypatch):
    """The period factor follows the slower of the two devices: the pfet's below 0.5 V, the nfet's above."""
    monkeypatch.setattr(vmin, "on_currents", lambda corner, vs, work: [(v, v, v * v) for v in vs])
    s = vmin.slowdown("tt")
    assert s[0.4] == approx(0.4 / 0.5 * 0.25 / 0.16) and s[0.6] == approx(1.0), (s[0.4], s[0.6])


# ---------------------------------------------------------------- views and reports

def check_liberty_limits():
    """default_max_transition and an output's max_transition: the largest table slew; max_capacitance: the
    output's limit, or the largest load where it has none."""
    h = str(liberty.header("avens_s8", "tt", 0.5, SL, LD, SL[:2]))
    assert float(re.search(r"default_max_transition : ([-\d.e]+);", h).group(1)) == 4.0, h
    for loads in both([1 * FF, 30 * FF, 2 * FF]):
        assert liberty._max_capacitance({"loads": loads}, "Y") == 30 * FF
        assert liberty._max_capacitance({"loads": loads, "max_capacitance": {"Y": 2 * FF}}, "Y") == 2 * FF
    for cell in ("inv_1", "dfxtp_1"):       # a combinational and a sequential cell of this build
        data = json.loads((ROOT / "build/avens_s8" / cell / "char/tt.json").read_text())
        text = liberty.cell_text("avens_s8", "tt", cell)
        out = text.split("direction : output;", 1)[1]
        got = float(re.search(r"max_transition : ([-\d.e]+);", out).group(1))
        assert got == approx(liberty.sig(max(data["slews"]) * 1e9)), (cell, got, data["slews"])
        assert max(data["slews"]) > min(data["slews"])


def check_same_number():
    for a, b in both([99.95, 100.0]):
        assert liberty.same_number(a, b)          # one unit of the larger's 4th digit
    for a, b in both([99.85, 100.0]):
        assert not liberty.same_number(a, b)


def check_verilog_ns():
    assert verilog._ns(1.5) == "1.5" and verilog._ns(-0.002) == "0"


def check_bench_worst():
    rows = [{"err": 0.1, "ratio": 1.1}, {"err": 0.3, "ratio": 0.7}, {"err": 0.2, "ratio": 1.2}]
    for r in both(rows):
        assert libcheck._worst(r)["err"] == 0.3 and libcheck.worst_ratio(r) == 0.7
        assert libcheck._worst(r + [{"err": None}])["err"] is None


def check_longchannel():
    for items in both([("a", (0, 0, 0.01)), ("b", (0, 0, 0.03)), ("c", (0, 0, 0.02))]):
        assert longchannel.costliest(dict(items)) == "b"
    assert longchannel.leak_worst([1.0, 3.0, 2.0]) == {"leak_worst": 3.0, "worst_state": 1}
    assert longchannel.leak_worst([3.0, 1.0, 2.0]) == {"leak_worst": 3.0, "worst_state": 0}


def check_best_tg():
    cells = list(req.TG_ADDERS)
    for best in (cells[0], cells[-1]):
        missed = {c: ["x"] * (1 if c == best else 3) for c in cells}
        assert notmet.best_tg(missed, {}) == best


def check_compare_row():
    r = {"toggles": 4, "vectors": 3, "ok": True, "period": 1e-6, "delay": 1 * NS, "arc": "A->Y",
         "energy_per_vector": 1e-15, "arcs": []}
    for leak in both([1e-12, 3e-12]):
        row = compare._row("inv_1", 1.0, 0.5, "tt", r, leak)
        assert row["leak_max"] == 3e-12 and row["floor"] == approx(4 * 0.5 * compare.LOAD * 0.25 / 2)


def check_compare_liberty_delay(monkeypatch):
    """The kit's delay of an arc with several when-groups: the slowest group that holds."""
    flat = lambda v: ([0.01, 1.0], [0.001, 0.1], [[v, v], [v, v]])             # noqa: E731
    for groups in both([(None, "negative_unate", {"cell_fall": flat(1.0)}), (None, "negative_unate", {"cell_fall": flat(3.0)})]):
        monkeypatch.setattr(compare, "liberty_tables", lambda cell, g=groups: {("A", "Y"): g})
        d = compare.liberty_delay("inv_1", (0, "A", True, "Y", False, {"A": 1}), 0.1)
        assert d == approx(3 * NS), d


def check_datasheet():
    d = {"slews": [1, 2, 3], "loads": [1, 2, 3], "leakage": [[{}, 1e-12], [{}, 3e-12]]}
    mk = lambda v: [[0, 0, 0], [0, v, 0], [0, 0, 0]]                              # noqa: E731
    a = {n: mk(1.0) for n in ("cell_rise", "rise_transition", "rise_power")} | \
        {n: mk(2.0) for n in ("cell_fall", "fall_transition", "fall_power")}
    b = {n: mk(5.0) for n in ("cell_rise", "rise_transition", "rise_power")} | \
        {n: mk(4.0) for n in ("cell_fall", "fall_transition", "fall_power")}
    for drive in both([a, b]):
        for lk in both(d["leakage"]):
            assert datasheet.worst_figures(drive, d | {"leakage": lk}) == (5.0, 5.0, 5.0, 2e-12, 3e-12)
    for xs in both([2 * NS, 1 * NS, 1.5 * NS]):
        assert datasheet.span_ns(xs) == "1.0 .. 2.0"


def check_retarget():
    for ch_ in both([0.1, -0.2, 0.05]):
        assert retarget.change_span(ch_) == "-20% to +10%"
    for secs in both([(1.0, "a", "narrow"), (2.0, "b", "strong")]):
        assert retarget.slowest(secs) == (2.0, "b", "strong")


# ---------------------------------------------------------------- the independent bench (tb/)

LB, SEQ = minmax.module("tb/libbench.py"), minmax.module("tb/libbench_seq.py")


def check_bench_states():
    for items in both([(1.0, "s0"), (3.0, "s1"), (2.0, "s2")]):
        assert LB.slowest(items) == (3.0, "s1") and LB.fastest(items) == (1.0, "s0")
        assert LB.largest([x for x, _ in items]) == 3.0


def check_bench_scales():
    assert LB.energy_scale(-3.0, 2.0) == 3.0 and LB.energy_scale(1.0, 2.0) == 2.0
    assert LB.leak_scale(1e-5) == LB.LEAK_FLOOR and LB.leak_scale(-0.5) == 0.5


def check_bench_limit_slews():
    """The limit point's input transition: the least output max_transition; an input's own where lower."""
    for outs in both(["Y", "Z"]):
        sig = {"Y": {"max_transition": "8"}, "Z": {"max_transition": "4"}, "A": {"max_transition": "2"},
               "B": {"max_transition": "6"}, "C": {"max_transition": None}}
        assert LB.limit_slews(sig, {"max_transition": None}, None, outs, ["A", "B", "C"]) == (4.0, {"A": 2.0, "B": 4.0})
    assert LB.input_slew(3.0, 2.0) == 2.0 and LB.input_slew(1.0, 2.0) == 1.0


class _Timing:
    def __init__(self, **groups):
        self.groups = groups

    def get_groups(self, name):
        return self.groups.get(name, [])


def check_bench_limit_rows(monkeypatch):
    """max_transition and max_capacitance of an output against two arcs' tables of unequal extents (in both
    orders): the extent is the least first index to the greatest last; a max_capacitance below it must be
    where the output's transitions pass max_transition at the next load above it, over the input
    transitions up to the least of the limits (not below the tables' first); an input's own limit."""
    monkeypatch.setattr(LB, "table", lambda g: g)           # the tables given as (index_1, index_2, values)
    flat = [[1.0] * 3] * 3
    da, db = ([1.0, 2.0, 4.0], [1.0, 6.0, 10.0], flat), ([0.5, 2.0, 8.0], [2.0, 7.0, 10.0], flat)
    ta = ([1.0, 2.0, 4.0], [1.0, 6.0, 10.0], [[1, 7, 3], [2, 3, 4], [3, 9, 10]])
    tb = ([0.5, 2.0, 8.0], [2.0, 6.0, 10.0], [[1, 2, 3], [2, 3, 4], [5, 12, 14]])
    arcs = [(("A", "Y"), [_Timing(cell_rise=[da], rise_transition=[ta])]),
            (("B", "Y"), [_Timing(cell_fall=[db], fall_transition=[tb])])]
    want = {"4": [("Y max_transition", 8.0, True, "the tables' index runs 0.5 ... 8"),
                  ("Y max_capacitance", 10.0, True, "the tables' index runs 1 ... 10; at the next load, 6, the "
                   "output's tables reach 9 against max_transition 8"),
                  ("Y transition at the limit point", 8.5, True, None),
                  ("A max_transition", 8.0, True, "an input's own limit; the tables' index runs 0.5 ... 8")],
            "0.2": [("Y max_transition", 8.0, True, "the tables' index runs 0.5 ... 8"),
                    ("Y max_capacitance", 10.0, False, "the tables' index runs 1 ... 10; at the next load, 6, the "
                     "output's tables reach 2 against max_transition 8"),
                    ("Y transition at the limit point", 8.5, True, None),
                    ("A max_transition", 8.0, False, "an input's own limit; the tables' index runs 0.5 ... 8")]}
    for timing in both(arcs):
        for alim, rows in want.items():
            sig = {"Y": {"max_transition": "8", "max_capacitance": "5"}, "A": {"max_transition": alim},
                   "B": {"max_transition": None}}
            got = LB.limit_rows(sig, ["Y"], dict(timing), ["A", "B"], {"Y": 8.5})
            assert [(r["what"], r["sim"], r["ok"]) for r in got] == [w[:3] for w in rows], (alim, got)
            assert [r["note"] for r, w in zip(got, rows) if w[3]] == [w[3] for w in rows if w[3]], (alim, got)


def check_seq_bracket():
    for v in both([(1.0, False), (2.0, False), (3.0, True), (4.0, True)]):
        assert SEQ.bracket(v) == (2.0, 3.0)
        assert SEQ.bracket([x for x in v if x[1]]) == (None, 3.0) and SEQ.bracket([x for x in v if not x[1]]) == (2.0, None)
    for xs in both([2.0, 1.0, 3.0]):
        assert SEQ.extent(xs) == (1.0, 3.0)


def check_seq_limits():
    assert SEQ.constraint_step(100.0, 0.1, NS) == approx(10 * NS) and SEQ.constraint_step(1.0, 0.1, NS) == SEQ.RESOLUTION
    assert SEQ.later(1.0, 2.0) == 2.0 and SEQ.later(2.0, 1.0) == 2.0
    assert SEQ.off_rail(0.1, 0.5) == approx(0.1) and SEQ.off_rail(0.45, 0.5) == approx(0.05)

CHECKS = {name[len("check_"):]: fn for name, fn in list(globals().items()) if name.startswith("check_")}


def _call(fn, monkeypatch):
    return fn(monkeypatch) if fn.__code__.co_argcount else fn()


def test_every_min_max_is_classified():
    """Every min() and max() in avens/ and tb/ is a figure with a check, no figure (with why), or an open row;
    no entry of avens/minmax.py names a site that is gone, and every check named exists."""
    found = minmax.sites()
    loose = [s for s in found if minmax.classify(s) is None]
    assert not loose, f"{len(loose)} min/max calls not classified in avens/minmax.py: {loose[:10]}"
    exact = {k for t in (minmax.FIGURE, minmax.NO_FIGURE, minmax.OPEN) for k in t if not k.endswith(":*")}
    gone = sorted(exact - set(found))
    assert not gone, f"avens/minmax.py names sites that are not in the code: {gone}"
    wild = {k for t in (minmax.FIGURE, minmax.NO_FIGURE, minmax.OPEN) for k in t if k.endswith(":*")}
    unused = sorted(w for w in wild if not any(s.startswith(w[:-1]) for s in found))
    assert not unused, unused
    missing = sorted({c for c in minmax.FIGURE.values() if c not in CHECKS})
    assert not missing, f"checks named in avens/minmax.py but not in tests/test_minmax.py: {missing}"
    assert set(CHECKS) <= set(minmax.FIGURE.values()), sorted(set(CHECKS) - set(minmax.FIGURE.values()))


def test_an_open_site_is_a_row(monkeypatch):
    """A figure without a check yet (avens/minmax.py OPEN) is a row of reports/not_met.md; none is today."""
    assert notmet.minmax() == [] and minmax.open_sites() == {}
    site = "avens/characterize.py:arc_tables: max((v[0] for v in vals))"
    monkeypatch.setattr(minmax, "FIGURE", {k: v for k, v in minmax.FIGURE.items() if k != site})
    monkeypatch.setattr(minmax, "OPEN", {site: "no check"})
    (row,) = notmet.minmax()
    assert row["kind"] == "ci" and site in row["what"] and row["source"] == "issue 44", row


FIGURES = sorted(s for s, c in ((s, minmax.classify(s)) for s in minmax.sites()) if c and c[0] == "figure")


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_check_passes(name, monkeypatch):
    """Each check on the code as it is."""
    _call(CHECKS[name], monkeypatch)


@pytest.mark.parametrize("site", FIGURES)
def test_swapped_min_max_is_caught(site, monkeypatch):
    """The site's min made max (or max made min) in its loaded module: its check must fail."""
    fn = CHECKS[minmax.classify(site)[1]]
    with minmax.swapped(site):
        with pytest.raises(Exception):            # an assertion, or the swapped code falling over
            _call(fn, monkeypatch)


def test_worst_slack_senses(tmp_path):
    """The worst slack the block's gate judges comes from OpenSTA (avens/verify/sta.py: setup from the max
    paths, hold from the min paths).  On tests/cases/regchain.v (avens_s8 tt), the clock rising at the start
    of each period and inputs and outputs timed at that edge, two periods 1 us apart: every setup slack
    (the worst and the flip-flops') grows by the whole 1 us, the hold slack not at all; with max and min
    read the other way round the two would trade places."""
    from avens.block import constraints
    from avens.verify import sta
    net = tmp_path / "regchain.v"
    net.write_text((ROOT / "tests/cases/regchain.v").read_text().replace("LIB__", "avens_s8__"))
    c = {**constraints()["corner"]["tt"], "clock_rise_fraction": 0.0, "clock_fall_fraction": 0.5, "io_edge": "rise"}
    r = [sta.check(net, "regchain", liberty.lib_path("avens_s8", "tt"), {**c, "period_us": c["period_us"] + k},
                   tmp_path / f"p{k}", clock_port="clk") for k in (0, 1)]
    assert r[1]["setup_ns"] - r[0]["setup_ns"] == pytest.approx(1000, abs=1e-3), r
    assert r[1]["ff_setup_ns"] - r[0]["ff_setup_ns"] == pytest.approx(1000, abs=1e-3), r
    assert r[1]["hold_ns"] == r[0]["hold_ns"] and r[0]["hold_ns"] < r[0]["setup_ns"], r


def test_the_handed_over_case_fails_the_tests(tmp_path):
    """tests/fixtures/c-minmax/minmax.patch (as given) on a scratch copy of avens/ and of these tests: its
    checks of the characterizer's worst state fail there (and pass here, test_check_passes)."""
    for f in ROOT.iterdir():
        if f.name in (".git", ".venv", "build", "dist", ".pytest_cache"):
            continue
        if f.is_dir():
            shutil.copytree(f, tmp_path / f.name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy(f, tmp_path / f.name)
    (tmp_path / "build").symlink_to(ROOT / "build")
    p = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/fixtures/c-minmax/minmax.patch")], cwd=tmp_path,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    env = {**os.environ, "PYTHONPATH": str(tmp_path)}
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                        "tests/test_minmax.py::test_check_passes"], cwd=tmp_path, env=env, capture_output=True, text=True)
    failed = sorted(set(l.split("[")[1].split("]")[0] for l in r.stdout.splitlines() if l.startswith("FAILED")))
    assert r.returncode == 1 and failed == ["arc_tables"], r.stdout[-3000:]
