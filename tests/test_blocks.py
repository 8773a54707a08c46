"""The routed block of each slice (issue 13, SPEC 7), from `make blocks` (build/blocks/<slice>/result.json):
every cell of the library is in it, it is registered (dfxtp_1 from dfflibmap, a clock tree of clkbuf_1), it
routes clean, both DRC decks give 0, LVS matches, STA meets setup and hold on the clock at tt and ss, and
the extracted simulation, clocked cycle by cycle, differs from the RTL only on outputs fed by a cell that
fails its own proof.  Damaged copies of the routed block (a cell swapped for one with the same pins, a
net's wiring cut) fail LVS."""
import json

import pytest

from avens import block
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
