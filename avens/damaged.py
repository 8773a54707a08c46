"""The damaged-copy suite (SPEC 5): each case builds a damaged copy from the real source by a named
mutation (avens/mutate.py), runs the check that must catch it, and reports whether it was caught and
the check's own reason.  `python -m avens damaged` runs them all, writes reports/mutations.md and fails
if any damaged copy passes."""
import json
import os
import shutil
import tempfile
import time
from pathlib import Path

from . import AvensError, ROOT
from .assemble import Assembly
from .cells import build as recipe, function
from .checks import logic_sim, schmitt_dc
from .compact import compact, layout as compact_layout
from .export.gds import to_gdstk, write
from . import mutate
from .verify import klayout, magic, netgen, originality, xschem


def _lvs(c, cell, d):
    gds = write([c], d / f"{cell}_damaged.gds")
    lay = magic.extract(gds, c.design.name, d)
    r = netgen.lvs(lay, c.design.name, xschem.netlist(cell, d), cell, d)
    return (not r["ok"]) and r["verdict"] in ("netlists do not match", "pin mismatch"), f"netgen: {r['verdict']}", gds


def _drc_both(c, cell, lib, d, rule_name):
    a = Assembly(cell, lib)
    a.cell = to_gdstk(c)
    top = a.write(d / "damaged_tapped.gds", "tapped")
    m = magic.drc(d / "damaged_tapped.gds", top, d)
    k = klayout.drc(d / "damaged_tapped.gds", top, d)
    mw = [w for w in m["why"] if rule_name in w]
    caught = bool(mw) and rule_name in k["why"]
    return caught, f"Magic: {mw[0] if mw else 'no ' + rule_name}; KLayout: {rule_name} x{k['why'].get(rule_name, 0)}"


def case_gdi_swap(d):
    ok, why, _ = _lvs(mutate.swap_pins("gdi_f1", "avens_s10", "G", "P"), "gdi_f1", d)
    return ok, why


def case_lef_pin_moved(d):
    from .export import lef
    text = lef.library("avens_s12")
    moved = mutate.move_lef_pin(text, "avens_s12__xor2", "A", dx=1000)
    fails = lef.check(moved, "avens_s12")
    return bool(fails) and "pin A" in fails[0], f"LEF check: {fails[0] if fails else 'no failure'}"


def case_tinv_swap(d):
    ok, why, _ = _lvs(mutate.swap_pins("tinv", "avens_s8", "A", "EN"), "tinv", d)
    return ok, why


def case_schmitt_feedback(d):
    c = mutate.delete_device("schmitt_inv", "avens_s12", "np", "Y")
    lvs_ok, why, gds = _lvs(c, "schmitt_inv", d)
    pex = magic.extract(gds, c.design.name, d, parasitics=True)
    h = schmitt_dc("schmitt_inv", "avens_s12", function("schmitt_inv"), pex, d / "sim", "tt")
    return lvs_ok and not h["ok"], f"{why}; hysteresis {h['width'] * 1000:.1f} mV < 25 mV"


def case_restored_feedback(d):
    """fa_ptl8r with the p feedback device of its COUT buffer (schmitt_buf_lh, three in series from p1_c to
    VGND) deleted: LVS fails, and the extracted copy, simulated, is reported."""
    c = mutate.delete_device("fa_ptl8r", "avens_s8", "p", "y_c", contact="VGND")
    lvs_ok, why, gds = _lvs(c, "fa_ptl8r", d)
    pex = magic.extract(gds, c.design.name, d, parasitics=True)
    r = logic_sim("fa_ptl8r", "avens_s8", function("fa_ptl8r"), pex, d / "sim", "tt")
    sim = "vector check fails: " + r["fails"][0] if r["fails"] else "vector check passes"
    return lvs_ok, f"{why}; {sim}"


def case_compactor_forced(d):
    try:
        compact("inv_1", "avens_s10", force={"li.3": 100})
        return False, "compactor accepted li.3 = 100 nm"
    except AvensError as e:
        refused = "compactor check refuses the result: li.3" in str(e)
    c = compact("inv_1", "avens_s10", force={"li.3": 100}, bypass=True)
    caught, why = _drc_both(c, "inv_1", "avens_s10", d, "li.3")
    return refused and caught, f"compactor refused (li.3); bypassed: {why}"


def case_spacing_cut(d):
    return _drc_both(mutate.li_spacing_cut("inv_1", "avens_s8", gap=100), "inv_1", "avens_s8", d, "li.3")


def case_contact_removed(d):
    ok, why, _ = _lvs(mutate.drop_contact("inv_2", "avens_s12"), "inv_2", d)
    return ok, why


def case_asymmetric_swap(d):
    ok, why, _ = _lvs(mutate.swap_pins("fa_mirror28", "avens_s10", "A", "CIN"), "fa_mirror28", d)
    return ok, why


def case_inner_node_cut(d):
    ok, why, _ = _lvs(mutate.cut_net("fa_mirror28", "avens_s8", "COUT_b"), "fa_mirror28", d)
    return ok, why


def case_wrong_model(d):
    gds = write([recipe("inv_1", "avens_s8")], d / "inv_1.gds")
    pex = magic.extract(gds, "avens_s8__inv_1", d, parasitics=True)
    r = logic_sim("inv_1", "avens_s8", function("inv_1"), pex, d / "sim", "tt", model=ROOT / "tests/cases/inv_1_wrong.v")
    return (not r["ok"]) and len(r["fails"]) == 3, "vector check: " + r["fails"][0] if r["fails"] else "no failure"


def case_dff_swap(d):
    ok, why, _ = _lvs(mutate.swap_pins("dfxtp_1", "avens_s8", "CLK", "D"), "dfxtp_1", d)
    return ok, why


def case_dff_wrong_edge(d):
    """The extracted flip-flop against a model that captures on the falling edge: the vector walk, which
    holds D across every clock edge both ways, must see Q differ."""
    gds = write([recipe("dfxtp_1", "avens_s8")], d / "dfxtp_1.gds")
    pex = magic.extract(gds, "avens_s8__dfxtp_1", d, parasitics=True)
    model = d / "dfxtp_1_negedge.v"
    model.write_text(mutate.wrong_edge((ROOT / "models/dfxtp_1.v").read_text()))
    r = logic_sim("dfxtp_1", "avens_s8", function("dfxtp_1"), pex, d / "sim", "tt", model=model)
    init = len(function("dfxtp_1")["init"])
    late = [f for f in r["fails"] if int(f.split()[1]) >= init]      # past the vectors that set the state
    return bool(late), "vector check: " + late[0] if late else "no failure after the init vectors"


def case_kit_copy(d):
    kit = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    r = originality.check(kit, "sky130_fd_sc_hd__inv_1")
    return (not r["ok"]), f"XOR equal to {', '.join(r['equal'])}"


def case_tg_pfet_removed(d):
    """fa_tgh21 with the pfet of its COUT transmission gate (gate xn) deleted: COUT = CIN = 1 through
    the nfet alone stops a threshold below VDD, which the extracted vector check at 0.5 V must catch."""
    c = mutate.delete_device("fa_tgh21", "avens_s8", "p", "xn")
    gds = write([c], d / "fa_tgh21_damaged.gds")
    pex = magic.extract(gds, c.design.name, d, parasitics=True)
    r = logic_sim("fa_tgh21", "avens_s8", function("fa_tgh21"), pex, d / "sim", "tt")
    weak = [f for f in r["fails"] if ": COUT=" in f and "model 1" in f]
    return bool(weak), "vector check: " + (weak[0] if weak else "no weak COUT high")


def case_liberty_delay_halved(d):
    """The committed tt Liberty of avens_s8 with inv_1's A->Y cell_rise table halved: the independent bench
    (tb/libbench.py) finds the cell's rising delay twice the table's."""
    import re
    from . import libcheck
    from .export.liberty import lib_path
    text = lib_path("avens_s8", "tt").read_text()
    cell = re.search(r"cell \(avens_s8__inv_1\) \{.*?\n  \}\n", text, re.S)
    block = cell.group(0)
    tab = re.search(r"(cell_rise \(delay_\d+x\d+\) \{.*?values \( \\\n)(.*?)(\);)", block, re.S)
    halved = re.sub(r"[0-9.]+(?:e[-+]?\d+)?", lambda m: f"{float(m.group(0)) / 2:.4g}", tab.group(2))
    bad = text.replace(block, block.replace(tab.group(0), tab.group(1) + halved + tab.group(3)))
    (d / "avens_s8__tt_025C_0v50.lib").write_text(bad)
    pex = ROOT / "build" / "avens_s8" / "inv_1" / "pex" / "avens_s8__inv_1_pex.spice"
    r = libcheck.bench(d / "avens_s8__tt_025C_0v50.lib", "inv_1", pex, d / "bench", d / "bench.json")
    miss = [x for x in r["rows"] if x["entry"] == "cell_rise/cell_fall" and "cell_rise" in x["what"] and not x["ok"]]
    return bool(miss), "independent bench: " + (libcheck.describe(miss[0]) if miss else "no cell_rise miss")


def case_strong_drawn_sizes(d):
    """A strong cell (every device widened) compared with its schematic at the drawn sizes, as if the
    sizing statement were lost: netgen finds the circuits alike but the widths apart."""
    from . import sizes
    c = compact_layout("inv_2", "avens_s12s")
    gds = write([c], d / "inv_2.gds")
    lay = magic.extract(gds, c.design.name, d)
    drawn = netgen.lvs(lay, c.design.name, xschem.netlist("inv_2", d / "drawn"), "inv_2", d / "drawn")
    ref, top = sizes.reference("inv_2", "avens_s12s", d / "stated")
    stated = netgen.lvs(lay, c.design.name, ref, top, d / "stated")
    return drawn["verdict"] == "property errors" and stated["ok"], \
        f"netgen: {drawn['verdict']} at the drawn sizes; {stated['verdict']} at the stated ones"


def case_block_port_swap(d):
    """The routed block of avens_s8 with ports A0 and S trading places on mux2_1's subcircuit line in Magic's
    extraction (its body as extracted; the cell is instantiated by position, so A0's net reaches S's devices):
    netgen, on the block's existing LVS netlists, matches the undamaged pair and fails the damaged one
    (tests/fixtures/c-portswap)."""
    from . import block
    lib = "avens_s8"
    undamaged = block.port_swap_lvs(lib, d / "undamaged")
    r = block.port_swap_lvs(lib, d / "damaged", "layout", f"{lib}__mux2_1", "A0", "S")
    caught = undamaged["ok"] and not r["ok"] and r["verdict"] in ("netlists do not match", "pin mismatch")
    return caught, f"netgen: {r['final']} (undamaged: {undamaged['final']})"


# (class, cell, slice, catching check, case)
CASES = [
    ("1 GDI G and P swapped", "gdi_f1", "avens_s10", "LVS", case_gdi_swap),
    ("2 tri-state data/enable swapped", "tinv", "avens_s8", "LVS", case_tinv_swap),
    ("3 Schmitt feedback deleted", "schmitt_inv", "avens_s12", "LVS + hysteresis", case_schmitt_feedback),
    ("3b restored adder's Schmitt feedback deleted", "fa_ptl8r", "avens_s8", "LVS (vector check reported)",
     case_restored_feedback),
    ("4 compactor forced below li.3", "inv_1", "avens_s10", "compactor check; Magic + KLayout DRC", case_compactor_forced),
    ("5 spacing cut below li.3", "inv_1", "avens_s8", "Magic + KLayout DRC", case_spacing_cut),
    ("6 only contact of a node removed", "inv_2", "avens_s12", "LVS", case_contact_removed),
    ("7 asymmetric inputs swapped (A, CIN)", "fa_mirror28", "avens_s10", "LVS", case_asymmetric_swap),
    ("8 inner node cut (COUT_b)", "fa_mirror28", "avens_s8", "LVS", case_inner_node_cut),
    ("model inverted", "inv_1", "avens_s8", "vector simulation", case_wrong_model),
    ("flip-flop CLK and D swapped", "dfxtp_1", "avens_s8", "LVS", case_dff_swap),
    ("flip-flop model on the wrong clock edge", "dfxtp_1", "avens_s8", "vector simulation", case_dff_wrong_edge),
    ("LEF pin moved off its shape", "xor2", "avens_s12", "LEF-vs-layout check", case_lef_pin_moved),
    ("kit cell copied", "sky130_fd_sc_hd__inv_1", "-", "originality XOR", case_kit_copy),
    ("TG pfet removed (nfet only)", "fa_tgh21", "avens_s8", "extracted vector check (levels)", case_tg_pfet_removed),
    ("Liberty delay halved", "inv_1", "avens_s8", "independent Liberty bench", case_liberty_delay_halved),
    ("strong cell at the drawn sizes", "inv_2", "avens_s12s", "LVS properties (stated sizes)", case_strong_drawn_sizes),
    ("ports swapped in a subcircuit line (routed block)", "mux2_1", "avens_s8", "LVS (block)", case_block_port_swap),
]
MISSING = []


def run(cases=CASES, report=True):
    rows, results = [], []
    for cls, cell, lib, check, fn in cases:
        d = Path(tempfile.mkdtemp(prefix="avens_damaged_"))
        t0 = time.time()
        try:
            caught, why = fn(d)
        except AvensError as e:
            caught, why = False, f"error: {e}"
        finally:
            shutil.rmtree(d, ignore_errors=True)
        dt = time.time() - t0
        results.append((cls, caught, why))
        rows.append(f"| {cls} | {cell} | {lib} | {check} | {'caught' if caught else '**PASSED (defect)**'} | {why} | {dt:.1f} |")
    if report:
        text = ["# Damaged copies", "",
                "Made by `python -m avens damaged` (also run by `make test`). Each damaged copy is built from the",
                "real source by a named mutation in `avens/mutate.py`; the check named must fail it.", "",
                "| class | cell | slice | check | result | reason (the tool's words) | s |", "|---|---|---|---|---|---|---|"]
        text += rows
        if MISSING:
            text += ["", "Not yet covered: " + "; ".join(f"{c} ({w})" for c, w in MISSING)]
        (ROOT / "reports").mkdir(exist_ok=True)
        (ROOT / "reports/mutations.md").write_text("\n".join(text) + "\n")
    return results
