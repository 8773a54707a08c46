"""The routed block of each slice (issue 13, SPEC 7), from `make blocks` (build/blocks/<slice>/result.json):
every cell of the library is in it, it is registered (dfxtp_1 from dfflibmap, a clock tree of clkbuf_1), it
routes clean, both DRC decks give 0, LVS matches, STA meets setup and hold on the clock at tt and ss, and
the extracted simulation, clocked cycle by cycle, differs from the RTL only on outputs fed by a cell that
fails its own proof.  Damaged copies of the routed block (a cell swapped for one with the same pins, a
net's wiring cut, two ports of a cell's subcircuit line swapped in either LVS netlist) fail LVS."""
import json
import random
import re
from pathlib import Path

import pytest

from avens import ROOT, block
from avens.checks import subckt_ports
from avens.cells import CELLS
from avens.slices import SLICES


def _result(lib):
    p = block.block_dir(lib) / "result.json"
    assert p.exists(), f"no {p}: make blocks did not finish {lib} (see its output)"
    r = json.loads(p.read_text())
    if "error" in r:
        # the flow stopped: every test of what comes after fails, naming the cell that stopped it if a cell did
        blocker = _failing_blocker(lib, r["error"])
        raise AssertionError(f"{lib}: the flow stops" + (f" on {blocker}, which fails in reports/status.md" if blocker
                                                          else "") + f": {r['error'][:300]}")
    return r


def _failing_blocker(lib, error):
    """The cell a flow error names (OpenROAD DRT-0073: no access point for inst/PIN (macro)) if that cell's
    pin is one the pin-access check reports short (reports/status.md fails the cell), else None."""
    import re
    from avens.report import pin_failures
    m = re.search(r"No access point for \S+/(\w+) \((\S+)\)", error)
    short = (pin_failures() or {}).get(lib, {})
    if m and any(x.startswith(m.group(1) + " ") for x in short.get(m.group(2), [])):
        return f"{m.group(2)} pin {m.group(1)}"
    return None


@pytest.mark.parametrize("lib", list(SLICES))
def test_every_cell_of_the_library_is_in_the_block(lib):
    r = _result(lib)
    assert not r["missing_cells"], r["missing_cells"]
    assert {f"{lib}__{c}" for c in CELLS} <= set(r["placed"])


@pytest.mark.parametrize("lib", list(SLICES))
def test_block_routes_clean_and_passes_drc_and_lvs(lib):
    r = _result(lib)
    assert r["route"]["violations"] == 0
    assert r["drc"]["magic"]["count"] == 0, r["drc"]["magic"]["why"]
    assert r["drc"]["klayout"]["count"] == 0, r["drc"]["klayout"]["why"]
    assert r["lvs"]["ok"], r["lvs"]["verdict"]


@pytest.mark.parametrize("lib", list(SLICES))
def test_block_is_registered_on_one_clock(lib):
    """dfflibmap put blk_dp's 6-bit register on dfxtp_1 (beside the hand-instantiated one), and every
    clock buffer OpenROAD added is the library's clkbuf_1."""
    r = _result(lib)
    assert r["cells"].get(f"{lib}__dfxtp_1", 0) >= 7, r["cells"]
    assert set(r["clock_tree"]) <= {f"{lib}__clkbuf_1"}, r["clock_tree"]


@pytest.mark.parametrize("lib", list(SLICES))
def test_block_meets_timing_at_tt_and_ss(lib):
    """Setup and hold slack >= 0 on the real clock at tt and ss, and the checks timed are the flip-flops'
    and the latch's (not only the ports')."""
    r = _result(lib)
    for corner, s in r["sta"].items():
        assert s["setup_ns"] >= 0 and s["hold_ns"] >= 0, (corner, s)
        assert s["ff_setup_ns"] is not None and s["ff_setup_ns"] >= 0, (corner, s)
        assert s["arrival_ns"] and s["arrival_ns"] < block.PERIOD[corner] * 1e9
        log = open(s["log"]).read()
        assert "edge-triggered flip-flop clocked by clk" in log, corner


@pytest.mark.parametrize("lib", list(SLICES))
def test_block_simulation_differs_only_behind_failing_cells(lib):
    """Every output whose fan-in holds only cells that pass their own proof equals the RTL at every cycle,
    at tt and ss; a mismatch is allowed only on an output fed by a failing cell (reports/blocks.md names it)."""
    r = _result(lib)
    for corner, s in r["sim"].items():
        assert s["cycles"] >= 4
        unexplained = {o: c for o, c in s["failing_outputs"].items() if not c}
        assert not unexplained, (corner, unexplained, s["mismatches"])


def test_cone_follows_the_netlist():
    """The fan-in cone used to attribute a mismatch: f[0] (the tinv at the end of the full-swing chain)
    reaches back through the chain to the mirror adder, and not to the reduced-swing adders."""
    lib = "avens_s10"
    mod = json.loads((block.block_dir(lib) / "synth" / f"{block.TOP}_synth.json").read_text())["modules"][block.TOP]
    c = block.cone(mod, "f[0]")
    assert {f"{lib}__tinv", f"{lib}__mux2_1", f"{lib}__fa_mirror28", f"{lib}__inv_8"} <= c
    assert f"{lib}__fa_ptl8" not in c
    assert block.cone(mod, "r[3]") == {f"{lib}__schmitt_buf_lh", f"{lib}__fa_ptl8"}


@pytest.mark.parametrize("kind", ["swap", "cut"])
def test_damaged_routed_block_fails_lvs(kind, work):
    """nand2_1 made a nor2_1 in the routed DEF (same pins, same width), or the wiring of a two-pin net
    removed: the merged GDS no longer matches the synthesised netlist."""
    lib = "avens_s10"
    assert _result(lib)["lvs"]["ok"]                  # the undamaged block matches
    res = block.damaged_lvs(lib, kind, work)
    assert not res["ok"]
    assert res["verdict"] in ("netlists do not match", "pin mismatch"), res["verdict"]


def test_added_counts_only_what_openroad_inserted():
    lib = "avens_s8"
    counts = {f"{lib}__dfxtp_1": 7, f"{lib}__clkbuf_1": 1}
    placed = {f"{lib}__dfxtp_1": 7, f"{lib}__clkbuf_1": 4, f"{lib}__tap": 30, f"{lib}__fill_1": 9}
    assert block.added(counts, placed) == {f"{lib}__clkbuf_1": 3}
    assert block.added(counts, dict(counts)) == {}


# ---- issue 44: two ports swapped on a cell's subcircuit line of the block's LVS netlists ----
# Both netlists define each cell as a subcircuit and instantiate it by position: two ports trading places on
# the cell's .subckt line (body untouched) move nets between the cell's devices in every instance.  netgen,
# on the block's existing netlists (no re-extraction), must fail every such swap that moves a connection and
# still match one that moves none.  Measured off CI over every pair of ports of every cell, three slices,
# both sides (5520 netgen runs): every one of the 5064 swaps that move a connection fails, every one of the 456
# that move none (VPWR/VPB, VGND/VNB) matches.  CI runs the choice below (SWAP_SEED, SWAP_SIGNAL_PAIRS,
# SWAP_ELSEWHERE: counts, never seconds).

PORTSWAP = ROOT / "tests" / "fixtures" / "c-portswap" / "README.md"
SWAP_SEED = 44
SWAP_SIGNAL_PAIRS = 3        # avens_s8, layout side: per cell, this many pairs of its signal ports (all if fewer)
SWAP_ELSEWHERE = 6           # every other slice and side: this many seeded damaging swaps over all its cells


def _portswap_case():
    """(subckt, ports as extracted, ports damaged, netgen's words) from the case's README
    (tests/fixtures/c-portswap)."""
    text = PORTSWAP.read_text()
    lines = {k: re.findall(rf"^\s*\.subckt\s+(\S+)\s+(.*?)\s+\({k}\)\s*$", text, re.M)
             for k in ("as extracted", "damaged")}
    assert len(lines["as extracted"]) == 1 and len(lines["damaged"]) == 1, lines
    (name, before), (name2, after) = lines["as extracted"][0], lines["damaged"][0]
    assert name == name2
    words = re.findall(r'printed "([^"]+)"', text)
    assert len(words) == 1, words
    return name, before.split(), after.split(), " ".join(words[0].split())     # the quote may wrap a line


def test_portswap_case_from_the_fixture(tmp_path):
    """The case handed over with issue 44 (tests/fixtures/c-portswap/README.md, as given): its "as extracted" line
    is the block's, its "damaged" line is two ports of it trading places, and that copy of Magic's extraction,
    body untouched, fails netgen LVS against the block's reference in netgen's words of the README, while the
    undamaged pair matches."""
    name, before, after, words = _portswap_case()
    lib = name.split("__")[0]
    assert lib in SLICES, name
    layout = block.lvs_netlists(lib)["layout"].read_text()
    assert block.cell_ports(layout)[name] == before, (block.cell_ports(layout)[name], before)
    moved = [k for k, (x, y) in enumerate(zip(before, after)) if x != y]
    assert len(moved) == 2 and sorted(before) == sorted(after), (before, after)
    a, b = (before[k] for k in moved)
    assert after[moved[0]] == b and after[moved[1]] == a
    undamaged = block.port_swap_lvs(lib, tmp_path / "undamaged")
    assert undamaged["ok"], undamaged
    res = block.port_swap_lvs(lib, tmp_path / "damaged", "layout", name, a, b)
    damaged = Path(res["netlists"]["layout"]).read_text()
    # the damaged copy differs from the extraction in the subcircuit line alone, which is the README's
    diff = [(x, y) for x, y in zip(layout.splitlines(), damaged.splitlines()) if x != y]
    assert len(layout.splitlines()) == len(damaged.splitlines()) and len(diff) == 1, diff
    assert diff[0][1].split() == [".subckt", name] + after, diff
    assert not res["ok"] and words in res["final"], res


def _cells(lib, side):
    """{cell: (damaging pairs, harmless pairs)} of one side of the block's LVS, cells and pairs sorted."""
    text = block.lvs_netlists(lib)[side].read_text()
    return {c: tuple(sorted(tuple(sorted(p)) for p in ps) for ps in block.swap_pairs(text, c))
            for c in sorted(block.cell_ports(text))}


def _swaps(lib, side):
    """(damaging, harmless) swaps [(subckt, a, b)] CI runs on one side of a slice's block: at avens_s8 on the layout
    side every cell of the extraction, with SWAP_SIGNAL_PAIRS seeded pairs of its signal ports (all of them if it
    has fewer; a cell with one signal port, a seeded damaging pair); elsewhere SWAP_ELSEWHERE seeded damaging
    swaps over all the cells.  Harmless, on each side of each slice: one seeded swap of two ports on one net in
    every instance of a cell, and one seeded reorder of the top cell's line (netgen matches a top cell's pins by
    name, so it connects nothing otherwise)."""
    rng = random.Random(f"{SWAP_SEED} {lib} {side}")
    cells = _cells(lib, side)
    top = subckt_ports(block.lvs_netlists(lib)[side], block.TOP)
    once = sorted(p for p in top if top.count(p) == 1)            # the reference names VPWR and VGND twice
    damaging = [(c, *p) for c, (d, _) in cells.items() for p in d]
    harmless = [(c, *p) for c, (_, h) in cells.items() for p in h]
    if (lib, side) == ("avens_s8", "layout"):
        chosen = []
        for c, (d, _) in cells.items():
            signal = [p for p in d if not set(p) & set(block.SUPPLY)]
            chosen += [(c, *p) for p in (rng.sample(signal, min(SWAP_SIGNAL_PAIRS, len(signal))) if signal
                                         else rng.sample(d, 1))]
    else:
        chosen = rng.sample(damaging, SWAP_ELSEWHERE)
    return chosen, rng.sample(harmless, 1) + [(block.TOP, *rng.sample(once, 2))]


def test_port_swap_choice_covers_every_cell():
    """What CI runs: every cell of the avens_s8 extraction at least once; the same cells on both sides of every
    slice's block, and on each a swap that moves no connection exists (VPWR/VPB or VGND/VNB: one rail)."""
    cells = _cells("avens_s8", "layout")
    chosen, _ = _swaps("avens_s8", "layout")
    assert {c for c, _, _ in chosen} == set(cells)
    for lib in SLICES:
        for side in block.SIDES:
            here = _cells(lib, side)
            assert [c.split("__")[1] for c in here] == [c.split("__")[1] for c in cells], (lib, side)
            for c, (d, h) in here.items():
                assert d and h, (lib, side, c)
                assert all(p in (("VGND", "VNB"), ("VPB", "VPWR")) for p in h), (lib, side, c, h)


@pytest.mark.parametrize("side", block.SIDES)
@pytest.mark.parametrize("lib", list(SLICES))
def test_port_swap_in_a_cell_subckt_fails_block_lvs(lib, side, tmp_path):
    """Two ports of a cell's subcircuit line swapped on one side of the block's LVS: netgen fails the block
    when the two ports' nets differ in at least one instance of the cell, and matches it when they are on the
    same net in every instance (the swap changes no connection), or when they are two ports of the top cell's
    line (matched by name: a reorder)."""
    damaging, harmless = _swaps(lib, side)
    missed = []
    for k, (c, a, b) in enumerate(damaging + harmless):
        res = block.port_swap_lvs(lib, tmp_path / str(k), side, c, a, b)
        if k < len(damaging):
            if res["ok"] or res["verdict"] not in ("netlists do not match", "pin mismatch"):
                missed.append(("not caught", c, a, b, res["verdict"]))
        elif not res["ok"]:
            missed.append(("no change, yet failed", c, a, b, res["final"]))
    assert not missed, missed
    assert damaging and harmless


def test_swap_subckt_ports_moves_two_names_of_one_line():
    """The mutation: two ports of one .subckt line (a continuation line included) trade places, every other line
    as it was; a subcircuit or port not there, or a port swapped with itself, is one AvensError line."""
    from avens import AvensError, mutate
    text = ("* top\n.subckt c1 X A B VGND VPWR\nX1 X A B VGND VPWR sub\n.ends\n"
            ".subckt c2 Y A\n+ B VGND\n+C VPWR w=1\nM1 Y A VGND VGND n\n.ends\n.subckt c10 Y A B\n.ends\n")
    got = mutate.swap_subckt_ports(text, "c1", "A", "VPWR")
    assert got.splitlines()[1] == ".subckt c1 X VPWR B VGND A"
    assert [l for l in got.splitlines() if l != got.splitlines()[1]] == \
        [l for l in text.splitlines() if l != text.splitlines()[1]]
    got = mutate.swap_subckt_ports(text, "c2", "C", "A")
    assert got.splitlines()[4:7] == [".subckt c2 Y C", "+ B VGND", "+A VPWR w=1"]
    assert got.replace(".subckt c2 Y C\n+ B VGND\n+A", "") == text.replace(".subckt c2 Y A\n+ B VGND\n+C", "")
    for args, words in (((text, "c3", "A", "B"), "0 `.subckt c3` lines"), ((text, "c1", "A", "Z"), "port Z is not"),
                        ((text, "c2", "w", "A"), "port w is not"), ((text, "c1", "A", "A"), "with itself")):
        with pytest.raises(AvensError, match=words) as e:
            mutate.swap_subckt_ports(*args)
        assert "\n" not in str(e.value)


def test_swap_pairs_tells_a_damage_from_no_change():
    """A pair of ports is a damage when their nets differ in one instance at least, no change when they are on
    the same net in every instance (a cell with no instance: nothing to damage)."""
    text = (".subckt inv Y A VGND VPWR VPB VNB\n.ends\n.subckt nd Y A B VGND VPWR\n.ends\n.subckt un Y A\n.ends\n"
            f".subckt {block.TOP} a b y VGND VPWR\nX1 n1 a VGND VPWR VPWR VGND inv\nX2 y n1 n1 VGND VPWR nd\n"
            "X3 z b a VGND VPWR nd\n.ends\n")
    d, h = block.swap_pairs(text, "inv")
    assert h == [("VGND", "VNB"), ("VPWR", "VPB")] and len(d) == 13
    d, h = block.swap_pairs(text, "nd")
    assert h == [] and ("A", "B") in d                       # tied in X2, apart in X3
    assert block.swap_pairs(text, "un") == ([], [("Y", "A")])
    assert block.instance_nets(text, "nd")[1] == {"Y": "z", "A": "b", "B": "a", "VGND": "VGND", "VPWR": "VPWR"}
