"""The characterizer's own gates (issue 24): every side state is a stimulus, one timing group per sense
with its `when`, monotonic tables (a fall with the load is written as the largest value at a lighter load),
and the limits (an output transition just past max_transition moves max_capacitance or an input's
max_transition; an output that cannot drive the spec's load fails)."""

import pytest

from avens.cells import function
from avens.characterize import LOADS, internal_energy, limits, monotonic, physical, stimuli, table_slews
from avens.checks import LOAD
from avens.export.liberty import when_of


def _truth(cell):
    from avens.characterize import truth_table
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        return truth_table(cell, function(cell), d)


def test_every_side_state_is_a_stimulus():
    edges, enables = stimuli(function("xor2"), _truth("xor2"))
    a = [e for e in edges if e["pin"] == "A"]
    assert sorted((e["side"]["B"], e["outs"]["X"]) for e in a) == [(0, +1), (1, -1)]
    edges, _ = stimuli(function("nand2_1"), _truth("nand2_1"))
    # B=0 masks A: no output edge, but the state is run for A's charge
    assert sorted((e["side"]["B"], e["outs"]) for e in edges if e["pin"] == "A") == [(0, {}), (1, {"Y": -1})]
    edges, _ = stimuli(function("fa_mirror28"), _truth("fa_mirror28"))
    assert len([e for e in edges if e["pin"] == "A"]) == 4
    assert sum(1 for e in edges if e["pin"] == "A" and "COUT" in e["outs"]) == 2
    edges, enables = stimuli(function("tinv"), _truth("tinv"))
    assert [(a["pin"], a["out"], sorted(g for _, g in a["states"])) for a in enables] == [("EN", "Z", [-1, 1])]
    assert not [e for e in edges if e["pin"] == "EN"]


def test_when_of_the_states_of_a_sense():
    assert when_of([{"B": 1}], ["B"]) == "B"
    assert when_of([{"B": 0, "CIN": 0}, {"B": 1, "CIN": 1}], ["B", "CIN"]) in ("(!B&!CIN)|(B&CIN)", "(B&CIN)|(!B&!CIN)")


SL = table_slews("tt")


def _arc(trans=None, delay=None):
    grid = lambda f: [[f(si, li) for li in range(len(LOADS))] for si in range(len(SL))]      # noqa: E731
    base = lambda si, li: 50e-9 + SL[si] * 0.3 + LOADS[li] * 1e7                               # noqa: E731
    return {"pin": "A", "out": "Y", "sense": "negative_unate", "kind": "combinational",
            "cell_rise": grid(delay or base), "cell_fall": grid(delay or base),
            "rise_transition": grid(trans or base), "fall_transition": grid(trans or base)}


def test_a_table_that_falls_with_the_load():
    """A table that falls with the load (a transmission-gate output's 20-80% edge does) is written as the
    largest value at that load or a lighter one: it grows with the load and no entry is below its
    measurement; the margin is kept.  A transition of zero fails the cell."""
    a = _arc()
    a["cell_rise"][3][3] = a["cell_rise"][3][2] * 0.5
    measured = [row[:] for row in a["cell_rise"]]
    assert physical([a], SL, LOADS, {"Y": LOADS[-1]}) is None
    monotonic([a])
    for row, m in zip(a["cell_rise"], measured):
        assert all(x <= y for x, y in zip(row, row[1:])) and all(x >= y for x, y in zip(row, m))
    assert a["cell_rise"][3][3] == measured[3][2] and abs(a["monotonic_margin"] - 1.0) < 1e-9
    a = _arc()
    a["fall_transition"][0][0] = 0.0
    assert "a transition of 0" in physical([a], SL, LOADS, {"Y": LOADS[-1]})


@pytest.mark.parametrize("side", ["inside", "past"])
def test_limits_at_max_transition(side):
    """An output whose slowest transition is max_transition exactly keeps every load; 1 ps more at the
    largest load takes that load out of max_capacitance."""
    lim = max(SL)
    top = lambda si, li: lim * (0.2 + 0.8 * li / (len(LOADS) - 1)) * (si + 1) / len(SL)     # noqa: E731
    a = _arc(trans=top)
    assert a["rise_transition"][-1][-1] == pytest.approx(lim, rel=1e-12)
    if side == "past":
        a["rise_transition"][-1][-1] = lim + 1e-12
    cap, tr = limits([a], ["Y"], SL, LOADS)
    assert cap == {"Y": LOADS[-1] if side == "inside" else LOADS[-2]} and tr == {}


def test_limits_of_a_pass_transistor_output():
    """An output slower than max_transition at the slowest input edge even at the smallest load (it follows
    its input) keeps the largest load and gives its input the largest transition at which it stays in;
    one that cannot drive the spec's load even at the fastest input edge fails the cell."""
    lim = max(SL)
    follows = lambda si, li: SL[si] * 1.2 + LOADS[li] * 1e6                                  # noqa: E731
    cap, tr = limits([_arc(trans=follows)], ["Y"], SL, LOADS)
    assert cap == {"Y": LOADS[-1]} and tr == {"A": SL[-2]}
    slow = lambda si, li: lim * (0.9 + LOADS[li] / LOAD * 0.2)                                # noqa: E731
    cap, tr = limits([_arc(trans=slow)], ["Y"], SL, LOADS)
    assert cap["Y"] < LOAD
    assert "cannot drive 5 fF" in physical([_arc(trans=slow)], SL, LOADS, cap)
    inside = lambda si, li: lim * (0.9 + LOADS[li] / LOAD * 0.1) - 1e-12                     # noqa: E731
    cap, _ = limits([_arc(trans=inside)], ["Y"], SL, LOADS)
    assert cap["Y"] >= LOAD and physical([_arc(trans=inside)], SL, LOADS, cap) is None


def test_internal_energy_of_two_outputs():
    """A full adder's A edges (issue 25): each set of output edges' energies sums to the mean of the input
    edges that make it, and an output edge that never switches alone gets what its set leaves."""
    r, f = ("SUM", True), ("SUM", False)
    cr, cf = ("COUT", True), ("COUT", False)
    edges = [((r,), 1.0), ((r,), 1.2), ((f,), 0.2), ((cr, f), 1.5), ((cr, f), 1.7), ((cf, r), 1.1)]
    x = internal_energy(edges)
    assert x[r] == pytest.approx(1.1) and x[f] == pytest.approx(0.2)
    assert x[cr] == pytest.approx(1.6 - 0.2) and x[cf] == pytest.approx(1.1 - 1.1)
    # one output: the mean over the states (xor2's X rise from A rising at B=0 and A falling at B=1)
    assert internal_energy([(((("X", True),)), 0.4), (((("X", True),)), 0.6)]) == {("X", True): pytest.approx(0.5)}


def test_disable_delay_is_the_last_fall_through_10_percent():
    """A driver's current into the held output (v(io0), nA) that an input edge's coupling pushes below 10%
    for a moment, then back up, then down for good: the delay is to the last fall through 10%, from the
    input's middle (a 10 ns transition: ramp 16.7 ns, middle 8.3 ns after the edge's start)."""
    from avens.characterize import disable_delay
    t = [0.0, 1e-9, 2e-9, 3e-9, 20e-9, 40e-9, 60e-9, 80e-9, 100e-9]
    i = [10.0, 10.0, 0.5, 8.0, 6.0, 2.0, 1.0, 0.5, 0.1]       # 1.0 at 60 ns is exactly 10%
    d = disable_delay({"time": t, "v(io0)": i}, 0, 1e-9, 10e-9, 99e-9)
    assert 55e-9 < d + 1e-9 + 10e-9 / 0.6 / 2 <= 60e-9 + 1e-12
    # a driver that never lets go is an error, not a number
    with pytest.raises(Exception):
        disable_delay({"time": t, "v(io0)": [10.0] * len(t)}, 0, 1e-9, 10e-9, 99e-9)


def test_extraction_is_written_in_a_fixed_order():
    """Magic writes the same parasitics under other names, in another order and with their nodes either way
    round from run to run and folder to folder; the extraction wrapper writes them in one order, so a
    characterization repeats to the last digit: the built netlist is already in that order, and the same
    netlist shuffled and renamed comes out the same text."""
    import random
    import re
    from avens.verify.magic import in_fixed_order
    from avens import ROOT
    text = (ROOT / "build/avens_s8/nand2_1/pex/avens_s8__nand2_1_pex.spice").read_text()
    assert in_fixed_order(text) == text
    lines = text.splitlines()
    head = next(i for i, x in enumerate(lines) if x.startswith(".subckt")) + 1
    tail = next(i for i, x in enumerate(lines) if x.startswith(".ends"))
    body = lines[head:tail]
    random.Random(1).shuffle(body)
    body = [re.sub(r"^C\d+", f"C{900 - k}", x) for k, x in enumerate(body)]
    shuffled = "\n".join(lines[:head] + body + lines[tail:]) + "\n"
    assert shuffled != text and in_fixed_order(shuffled) == text
    # and every capacitor and resistor with its two nodes the other way round (as Magic writes them when
    # the build lies in another folder)
    swapped = [re.sub(r"^([CR]\S*) (\S+) (\S+)", r"\1 \3 \2", x) for x in body]
    assert sum(x != y for x, y in zip(swapped, body)) > 10
    assert in_fixed_order("\n".join(lines[:head] + swapped + lines[tail:]) + "\n") == text


@pytest.mark.parametrize("cell", ["dlxtp_1", "xor2"])
def test_extraction_does_not_depend_on_the_folder(tmp_path, cell):
    """The build's layout extracted again under two other folders (Magic's raw netlist there names, orders
    and turns round its capacitors otherwise: a CI run under another folder once found 7 of dlxtp_1's
    power values off at tt) gives the build's extraction text, so a characterization anywhere gives the
    committed numbers."""
    import shutil
    from avens import ROOT
    from avens.verify.magic import extract
    top = f"avens_s8__{cell}"
    built = ROOT / "build" / "avens_s8" / cell
    for sub in ("a", "b" * 37 + "/c/d"):
        here = tmp_path / sub
        here.mkdir(parents=True)
        shutil.copy(built / f"{top}.gds", here)
        pex = extract(here / f"{top}.gds", top, here, parasitics=True)
        assert pex.read_text() == (built / "pex" / f"{top}_pex.spice").read_text(), f"{cell} under {sub}"


def test_sequential_tables_go_through_the_same_finish(monkeypatch, tmp_path):
    """Issue 40: a flip-flop's tables, as sequential.characterize measures them, are made monotonic and get
    their limits like every other cell's (characterize.finish): a clock-to-Q transition that falls with the
    load is written as the largest value at a lighter load, and Q gets its max_capacitance."""
    import json
    from avens import characterize as ch, sequential
    lib, cell = "avens_s8", "dfxtp_1"
    a = _arc()
    a.update(pin="CLK", out="Q", sense="non_unate", kind="rising_edge")
    a["rise_transition"][8][1] = a["rise_transition"][8][0] * 0.9        # falls at one load
    monkeypatch.setattr(sequential, "characterize", lambda *x, **k: {"arcs": [a], "slews": SL, "loads": LOADS})
    monkeypatch.setattr(ch, "ROOT", tmp_path)            # a passing proof and an extraction, no simulation
    d = tmp_path / "build" / lib / cell
    (d / "pex").mkdir(parents=True)
    (d / "pex" / f"{lib}__{cell}_pex.spice").write_text("")
    (d / "result.json").write_text(json.dumps({"ok": True, "sim": {}}))
    out = ch.characterize(cell, lib, "tt", workdir=tmp_path / "w")
    row = out["arcs"][0]["rise_transition"][8]
    assert all(b >= x for x, b in zip(row, row[1:])) and row[1] == row[0]
    assert out["max_capacitance"]["Q"] == LOADS[-1]


def test_the_self_check_catches_a_table_off_by_two(tmp_path):
    """characterize.self_check, which characterize.run applies to every fresh combinational characterization
    (a miss past gates.SPOT makes the cell dont_use), on CI's avens_s8 nand2_1 tt characterization: its own
    tables pass; a copy with the last arc's cell_fall table halved fails on that arc and kind, and one with
    the first arc's cell_rise table doubled fails on that one (too fast and too slow a table)."""
    import copy
    import json
    from avens import ROOT
    from avens.characterize import self_check
    from avens.gates import spot_ok
    lib, cell = "avens_s8", "nand2_1"
    data = json.loads((ROOT / "build" / lib / cell / "char" / "tt.json").read_text())
    assert len(data["arcs"]) >= 2
    rows = self_check(cell, lib, "tt", data, workdir=tmp_path / "own")
    assert len(rows) == 2 * len(data["arcs"]) and all(spot_ok(r[4]) for r in rows), rows

    def name(arc):
        return f"{arc['pin']}->{arc['out']}"
    for k, kind, factor in ((-1, "cell_fall", 0.5), (0, "cell_rise", 2.0)):
        bad = copy.deepcopy(data)
        arc = bad["arcs"][k]
        arc[kind] = [[v * factor for v in row] for row in arc[kind]]
        rows = self_check(cell, lib, "tt", bad, workdir=tmp_path / f"{kind}_{factor}")
        failing = [r for r in rows if not spot_ok(r[4])]
        assert [(r[0], r[1]) for r in failing] == [(name(arc), kind)], rows
        assert abs(failing[0][3] / failing[0][2] - factor) < 0.05 * factor, failing     # interpolated / simulated
