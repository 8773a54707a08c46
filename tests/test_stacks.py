"""The 4-bit stacks (issue 14) as `make stacks` left them (build/stacks/<slice>/<stack>/result.json), the
generator's own promises, and a damaged copy with one ripple link cut, which LVS must reject."""
import json

import pytest

from avens import ROOT
from avens.cells import CELLS
from avens.slices import SLICES
from avens import gates, stack

LIBS = list(SLICES)
RCA = [s for s in stack.stacks() if s.startswith("rca4_")]
CSA = [s for s in stack.stacks() if s.startswith("csa4_")]


def _result(name, lib):
    p = stack.stack_dir(name, lib) / "result.json"
    assert p.exists(), f"{lib}__{name} has no result: make stacks did not finish it"
    return json.loads(p.read_text())


def _verified(name, lib, directed):
    r = _result(name, lib)
    assert r["vectors"]["directed"] == directed
    assert r["drc"]["magic"]["count"] == 0, r["drc"]["magic"]["why"]
    assert r["drc"]["klayout"]["count"] == 0, r["drc"]["klayout"]["why"]
    assert r["lvs"]["ok"], r["lvs"]["verdict"]
    assert r["vectors"]["random"] >= 64
    for corner in ("tt", "ss"):
        s = r["sim"][corner]
        assert s["ok"], (corner, s["fails"][:5])
        for o, lv in s["levels"].items():          # full swing: within 5% of both rails
            assert gates.level_ok(lv["high"], 1, gates.FULL_SWING) and gates.level_ok(lv["low"], 0, gates.FULL_SWING), \
                (corner, o, lv)
        assert s["carry_delay"] and s["sta"]["delay"] > 0, corner
    return r


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", RCA)
def test_rca4_stack(name, lib):
    r = _verified(name, lib, directed=60)
    for corner in ("tt", "ss"):
        s = r["sim"][corner]
        assert s["carry_arc"].startswith("CIN0") and "COUT3" in s["carry_arc"]
        # the chain of Liberty arcs and the extracted simulation describe the same carry path
        assert gates.sim_sta_ok(s["carry_delay"] / s["sta"]["delay"]), (corner, s["carry_delay"], s["sta"])


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("name", CSA)
def test_csa4_stack(name, lib):
    """Four independent bits: every carry in and out is a stack pin, and a bit's carry delay is one cell's arc."""
    r = _verified(name, lib, directed=25)
    ins, outs = stack.pins("csa4", r["adder"])
    assert {f"CIN{i}" for i in range(4)} <= set(ins) and {f"COUT{i}" for i in range(4)} <= set(outs)
    for corner in ("tt", "ss"):
        s = r["sim"][corner]
        assert gates.sim_sta_ok(s["carry_delay"] / s["sta"]["delay"]), (corner, s["carry_delay"], s["sta"])


@pytest.mark.parametrize("vdd", stack.KIT_VDD)
def test_kit_chain_same_bench(vdd):
    k = json.loads((stack.kit_dir(vdd) / "result.json").read_text())
    assert set(k["sim"]) == {"tt", "ss"} and k["vectors"] == _result(RCA[0], "avens_s8")["vectors"]
    assert all(s["ok"] for s in k["sim"].values()), {c: s["fails"][:3] for c, s in k["sim"].items()}


def test_rca_vectors_hold_every_carry_propagate_pattern():
    vecs, directed = stack.rca_vectors()
    assert len(vecs) - directed >= 64
    word = lambda v, p: sum(v[f"{p}{i}"] << i for i in range(4))
    edges = set()
    for a, b in zip(vecs, vecs[1:]):
        if word(a, "A") == word(b, "A") and word(a, "B") == word(b, "B") and a["CIN0"] != b["CIN0"]:
            if word(a, "A") ^ word(a, "B") == 0xF:
                edges.add((word(a, "A"), b["CIN0"]))
    assert edges == {(x, c) for x in range(16) for c in (0, 1)}


@pytest.mark.parametrize("name", stack.stacks())
def test_pins_on_the_edges(name):
    """Inputs leave on the left edge, outputs on the right, each on a slice pin track of its bit."""
    st = stack.Stack(name, "avens_s8")
    ins, outs = stack.pins(st.kind, st.adder)
    at = {t: (x, y) for layer, t, (x, y) in st.labels if layer == "met2"}
    assert set(at) == set(ins + outs)
    tracks = set(st.cell.slice.pin_tracks)
    for p, (x, y) in at.items():
        assert (x < st.W / 2) == (p in ins), p
        bit = int(p[-1])
        local = y - bit * st.H
        assert (st.H - local if bit % 2 else local) in tracks, p


def test_cut_carry_link_fails_lvs(work):
    """Damaged copy: rca4 with the link COUT1 -> CIN2 left out; LVS against the same schematic fails."""
    from avens.verify import magic, netgen
    name = RCA[0]
    st = stack.Stack(name, "avens_s8", cut=1)
    gds = st.write(work / "cut.gds")
    lay = magic.extract(gds, st.top_name, work / "lvs")
    res = netgen.lvs(lay, st.top_name, stack.schematic(name, work / "sch"), name, work / "lvs")
    assert not res["ok"] and res["verdict"] == "netlists do not match", res
    whole = stack.Stack(name, "avens_s8")
    gds = whole.write(work / "whole.gds")
    lay = magic.extract(gds, whole.top_name, work / "lvs_whole")
    assert netgen.lvs(lay, whole.top_name, stack.schematic(name, work / "sch2"), name, work / "lvs_whole")["ok"]


ADDER_CELLS = [c for c in CELLS if stack.function(c).get("adder") and stack.function(c)["inputs"] == ["A", "B", "CIN"]]


@pytest.mark.parametrize("adder", ADDER_CELLS)
def test_every_adder_wires_as_a_stack(adder, monkeypatch):
    """Adding an adder is one line in ADDERS: the generator wires every adder of the library (reduced-swing ones
    included, which are not stacked until they pass as cells) as rca4 and csa4, every link and edge pin placed.
    (fa_tg20 in avens_s8 wires since the links are placed most constrained first.)"""
    monkeypatch.setattr(stack, "ADDERS", [adder])
    for kind in stack.KINDS:
        st = stack.Stack(f"{kind}_{adder}", "avens_s8")
        ins, outs = stack.pins(kind, adder)
        assert {t for layer, t, _ in st.labels if layer == "met2"} == set(ins + outs)
        assert sorted(b for b, p in st.chosen if p == stack.CARRY_OUT) == list(range(stack.BITS))
        assert sorted(b for b, p in st.chosen if p == stack.CARRY_IN) == list(range(stack.BITS))


def test_failing_and_passing_stacks_partition_the_stacked_adders():
    every = {f"{k}_{a}" for a in stack.ADDERS for k in stack.KINDS}
    assert set(stack.FAILING) <= every
    assert set(stack.stacks()) | set(stack.stacks(failing=True)) == every
    assert not set(stack.stacks()) & set(stack.stacks(failing=True))


@pytest.mark.parametrize("name", stack.FAILING)
def test_failing_stack_still_fails(name):
    """A stack stays in FAILING only while its result fails its proof in some slice built (make test builds them
    in avens_s8, make stacks-failing in every slice; a slice not built is a row of reports/not_met.md); the day it
    passes, it belongs in make stacks."""
    built = [s for s in LIBS if (stack.stack_dir(name, s) / "result.json").exists()]
    assert "avens_s8" in built, f"{name} was not built in avens_s8 (make test builds FAILING there)"
    assert any(stack.why(_result(name, s)) for s in built), f"{name} passes in {built}: take it out of FAILING"


@pytest.mark.parametrize("name", stack.stacks())
def test_verdict_agrees_with_the_tests(name):
    """stack.why (the result's verdict and reports/stacks.md) finds nothing wrong with a stack the tests above pass;
    and a damaged result (carry delay outside the ratio, a DRC error) is named by it."""
    for lib in LIBS:
        r = _result(name, lib)
        assert stack.why(r) == [], stack.why(r)
        bad = json.loads(json.dumps(r))
        bad["sim"]["tt"]["carry_delay"] = 2 * bad["sim"]["tt"]["sta"]["delay"]
        bad["drc"]["klayout"]["count"] = 1
        w = stack.why(bad)
        assert any("klayout DRC 1" in x for x in w) and any(x.startswith("tt: carry delay") for x in w), w
