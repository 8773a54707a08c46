"""Every gate at its limit (SPEC 10, issue 26): each judged gate of avens/gates.py just inside its limit (passes)
and just past it (fails), on each side, through the function the flow calls; the flow's modules import
their limits from there; reports/gates.md is the generated list, and every test it names is collected."""
import subprocess
import sys

import pytest

from avens import ROOT, gates

JUDGED = [g.name for g in gates.GATES if g.judge is not None]


@pytest.mark.parametrize("name", JUDGED)
def test_just_inside_passes(name):
    g = gates.BY_NAME[name]
    assert g.inside, f"{name} has no case just inside its limit"
    for args in g.inside:
        assert g.judge(*args), (name, args)


@pytest.mark.parametrize("name", JUDGED)
def test_just_past_fails(name):
    g = gates.BY_NAME[name]
    assert g.past, f"{name} has no case just past its limit"
    for args in g.past:
        assert not g.judge(*args), (name, args)


def test_every_gate_has_both_cases():
    for g in gates.GATES:
        ins, past = gates.test_ids(g)
        assert ins and past, g.name


def test_the_level_cases_are_one_millivolt_from_the_band():
    """The level gates' cases sit 1 mV inside and 1 mV outside each rail's band, both rails."""
    for name in ("level_full", "level_reduced", "level_restored", "tie_level"):
        g = gates.BY_NAME[name]
        for (v, want, margin), sign in [(a, +1) for a in g.inside] + [(a, -1) for a in g.past]:
            edge = (1 - margin) * gates.VDD if want else margin * gates.VDD
            assert abs(abs(v - edge) - gates.MV) < 1e-12, (name, v, edge)
            assert (v - edge) * (1 if want else -1) * sign > 0, (name, v, want, sign)
        assert {a[1] for a in g.inside} == {0, 1} and {a[1] for a in g.past} == {0, 1}, name


def test_the_flow_calls_the_gates():
    """The flow's modules apply each judged gate through avens/gates.py: no limit of a gate is typed a second
    time in the flow or the tests."""
    import re
    uses = {"level_ok": ["avens/checks.py"], "reads_high": ["avens/checks.py", "avens/block.py"],
            "hysteresis_ok": ["avens/checks.py"], "spot_ok": ["avens/characterize.py"],
            "sim_sta_ok": ["avens/stack.py"], "area_ok": ["avens/compare.py"], "access_ok": ["avens/verify/openroad.py"],
            "drc_ok": ["avens/block.py", "avens/stack.py"], "slack_ok": ["avens/block.py"],
            "borrow_ok": ["avens/block.py"], "tour_ok": ["avens/compare.py"], "ci_time_ok": ["avens/notmet.py"], "ci_goal_ok": ["avens/notmet.py"],
            "retarget_ok": ["avens/notmet.py"], "lc_alone_ok": ["avens/longchannel.py"],
            "lc_together_ok": ["avens/longchannel.py"], "clock_expr": ["avens/checks.py"]}
    for fn, files in uses.items():
        for f in files:
            assert re.search(rf"\b{fn}\(", (ROOT / f).read_text()), f"{f} does not call gates.{fn}"
    retyped = {"tests/test_stacks.py": [r"0\.75", r"1\.33", r"0\.95 \*", r"0\.05 \*"],
               "tests/test_library.py": [r"< 0\.40", r"> 0\.10", r"= 0\.20 if", r"else 0\.05"],
               "avens/checks.py": [r"0\.20 if", r"0\.95 \* vdd", r"0\.05 \* vdd", r"0\.9 \* vdd"],
               "avens/stack.py": [r"RATIO = \("], "avens/assemble.py": [r"LU = 15"]}
    for f, pats in retyped.items():
        text = (ROOT / f).read_text()
        for p in pats:
            assert not re.search(p, text), f"{f} retypes a gate's limit ({p})"


def test_the_report_is_committed():
    assert gates.PATH.exists(), "reports/gates.md: run python -m avens gates"
    assert gates.PATH.read_text() == gates.report(), "reports/gates.md differs from avens/gates.py: python -m avens gates"


def _collected(files):
    """(node ids pytest collects from files, its output for a failure message)."""
    out = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", *files],
                         cwd=ROOT, capture_output=True, text=True)
    return set(out.stdout.split()), out.stdout[-2000:] + out.stderr[-2000:]


def test_every_listed_test_is_collected():
    """Every test reports/gates.md names exists and is collected (CI runs every collected test; nothing is
    skipped: tests/test_noskip.py)."""
    ids = sorted({t for g in gates.GATES for t in sum(gates.test_ids(g), [])})
    collected, out = _collected(sorted({t.split("::")[0] for t in ids}))
    missing = [t for t in ids if t not in collected]
    assert not missing, f"named in reports/gates.md but not collected: {missing}\n{out}"


def test_every_gate_names_its_readers():
    """Every gate names at least one function that reads its input reports (Gate.reads), each exists, and
    each has a missing-report case and at least one garbled-report case in tests/test_garbled.py, collected."""
    assert all(g.reads for g in gates.GATES), [g.name for g in gates.GATES if not g.reads]
    readers = sorted({r for g in gates.GATES for r in g.reads})
    assert all(callable(gates.reader(r)) for r in readers)
    collected, out = _collected(["tests/test_garbled.py"])
    garbled = {t.split("[", 1)[1].rsplit("-", 1)[0] for t in collected if t.startswith("tests/test_garbled.py::test_garbled[")}
    lacking = [r for r in readers if f"tests/test_garbled.py::test_missing[{r}]" not in collected or r not in garbled]
    assert not lacking, f"readers without a missing and a garbled case in tests/test_garbled.py: {lacking}\n{out}"


def test_block_timing_at_its_limits():
    """The block's verdict (avens/block.py timing_ok) on OpenSTA figures at the gates' limits: slack 0 and a
    borrow equal to the max pass; a flip-flop setup or hold slack 1 ps negative, or a latch borrowing 1 ps
    past its max time borrow, fails."""
    from avens.block import timing_ok
    base = {"setup_ns": 0.0, "hold_ns": 0.0, "ff_setup_ns": 0.0, "borrow_ns": [5000.0, 5000.0]}
    assert timing_ok(base)
    for key, val in (("setup_ns", -0.001), ("hold_ns", -0.001), ("ff_setup_ns", -0.001), ("borrow_ns", [5000.001, 5000.0])):
        assert not timing_ok({**base, key: val}), key
    assert timing_ok({**base, "ff_setup_ns": None, "borrow_ns": None})
