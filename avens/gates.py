"""Every pass/fail threshold of the flow, as data, and the one function that applies each (SPEC 10, "gates at
their limits"; issue 26).  The flow imports its limit and its judge from here; the tests import the same and
try each gate just inside its limit (must pass) and just past it (must fail), on each side and of each
kind; `python -m avens gates` writes reports/gates.md: every gate, its limit, and its tests.

A gate a tool applies (a DRC deck, netgen, OpenROAD, the independent Liberty bench) has no judge here: its
limit is here (or, for netgen, read from the kit's setup file), and its tests run the tool on a case just
inside and one just past."""
import re
from dataclasses import dataclass, field
from pathlib import Path

VDD = 0.5
MV = 1e-3                       # "1 mV inside, 1 mV outside" of a level band

# ---------------------------------------------------------------- limits (imported by the flow)
FULL_SWING = 0.05               # SPEC 4.3: a full-swing (or restored) output within 5% of VDD of its rail
REDUCED_SWING = 0.20            # SPEC 4.3: a reduced-swing output within 20% of each rail (<= 0.10 V, >= 0.40 V)
LOGIC_THRESHOLD = 0.5           # a node reads 1 at or above half VDD (COUT = AB + (A^B)CIN; the blocks' outputs)
HYSTERESIS = 0.05               # SPEC 4.3: a Schmitt cell's hysteresis at least 5% of VDD
TIE_LOAD_OHM = 1e9              # SPEC 4.3: the stated load of a tie output (to the other rail, beside 5 fF)
SPOT = 0.10                     # SPEC 6: an arc re-simulated off the grid within 10% of its table
STA_RATIO = (0.75, 1.33)        # SPEC 7, issue 14: a stack's simulated carry delay against OpenSTA's
AREA_RATIO = 1.20               # SPEC 4.4: area at avens_s8 against the kit twin
ACCESS_POINTS = 2               # SPEC 4.1: legal met1 access points per signal pin
DRC_ERRORS = 0                  # SPEC 4.1: Magic and KLayout both
LATCHUP_UM = 15.0               # the kit's latch-up distance from any diffusion to its tap (Magic LU.2, LU.3)
SLACK_NS = 0.0                  # SPEC 7: the block's worst setup slack at a flip-flop, and its hold slack
# SPEC 10 / issue 23: the independent bench's tolerance per Liberty entry type, relative to its simulation
LIBERTY_TOL = {"cell_rise/cell_fall": 0.10, "rise/fall_transition": 0.10, "setup/hold": 0.10, "min_pulse_width": 0.10,
               "min_period": 0.10, "internal_power": 0.20, "leakage_power": 0.20, "pin capacitance": 0.20}
TOUR_ENERGY_TOL = 0.20          # issue 25: the Liberty's booking of the comparison walk against VDD's energy
CI_MINUTES = 60                 # SPEC 9: CI within 60 min on 2 cores
CI_CORES = 2
CI_GOAL_MINUTES = 45            # issue 27: CI (regenerating every view) within 45 min on 2 cores
RETARGET_NARROW = 0.20          # issue 16, at avens_s12: narrow at least 20% fewer columns ...
RETARGET_STRONG = 0.25          # ... or strong at least 25% faster at the same width
TG_AREA = 0.8                   # issue 17, the best transmission-gate adder against sky130_fd_sc_hd__fa_1: area,
TG_ENERGY = 1.0                 # energy per vector,
TG_DELAY = 0.2                  # worst delay (x fa_1's)
LC_ALONE = 0.02                 # SPEC 8: a device is off-critical if drawing it long costs at most 2% alone ...
LC_TOGETHER = 0.05              # ... and all long together at most 5% on the cell's worst delay


# ---------------------------------------------------------------- judges (called by the flow)

def level_bounds(margin, vdd=VDD):
    """(lowest high, highest low) in V: a level within margin * vdd of its rail."""
    return (1 - margin) * vdd, margin * vdd


def level_ok(v, want, margin, vdd=VDD):
    """An output level v (V) that should be `want` (1 or 0) is within margin * vdd of its rail."""
    high, low = level_bounds(margin, vdd)
    return v >= high if want else v <= low


def reads_high(v, vdd=VDD):
    return v >= LOGIC_THRESHOLD * vdd


def hysteresis_ok(width, vdd=VDD):
    return width >= HYSTERESIS * vdd


def spot_ok(err):
    """err: |table - simulation| / simulation at the off-grid point."""
    return err <= SPOT


def sim_sta_ok(ratio):
    return STA_RATIO[0] < ratio < STA_RATIO[1]


def area_ok(ratio):
    return ratio <= AREA_RATIO + 1e-9


def access_ok(points):
    return points >= ACCESS_POINTS


def drc_ok(count):
    return count <= DRC_ERRORS


def slack_ok(ns):
    return ns >= SLACK_NS


def borrow_ok(actual_ns, max_ns):
    """A latch may borrow up to the timer's max time borrow (its transparent phase less its setup)."""
    return actual_ns <= max_ns


def grows_with_load(row):
    """A delay or transition table's row, over its loads, never falls (README, "Physical tables": every table
    is written as the largest value at that load or a lighter one)."""
    return all(b >= a for a, b in zip(row, row[1:]))


def tour_ok(ratio):
    return abs(ratio - 1) <= TOUR_ENERGY_TOL + 1e-12


def ci_time_ok(minutes, cores):
    return cores == CI_CORES and minutes <= CI_MINUTES


def ci_goal_ok(minutes, cores):
    return cores == CI_CORES and minutes <= CI_GOAL_MINUTES


def retarget_ok(narrow, strong):
    """Either goal of issue 16 met: narrow (fraction fewer columns) or strong (fraction faster)."""
    return (narrow or 0) >= RETARGET_NARROW or (strong or 0) >= RETARGET_STRONG


def tg_ok(area=None, energy=None, delay=None):
    """Issue 17's targets, each a ratio to fa_1's: every one given is met."""
    return all(x is None or x <= lim + 1e-9 for x, lim in ((area, TG_AREA), (energy, TG_ENERGY), (delay, TG_DELAY)))


def lc_alone_ok(cost):
    return cost <= LC_ALONE


def lc_together_ok(cost):
    return cost <= LC_TOGETHER


def clock_expr(kind, vdd=VDD, cycles=8):
    """The ngspice condition (over measured levels v0, v1, ...) that a clock-limit run passes: a toggle
    flip-flop's Q changes by more than the full-swing span (1 - 2 FULL_SWING) of VDD at each of the last
    cycles; a latch's Q ends within FULL_SWING of the new level after each GATE pulse."""
    if kind == "ff":
        return " and ".join(f"(abs(v{i} - v{i - 1}) gt {(1 - 2 * FULL_SWING) * vdd:g})" for i in range(3, cycles))
    return f"(v0 gt {(1 - FULL_SWING) * vdd:g}) and (v1 lt {FULL_SWING * vdd:g})"


def lvs_tolerance(device, prop="w"):
    """The relative property tolerance netgen applies to a device in the kit's setup file (the kit's limit,
    read, not retyped)."""
    import os
    setup = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    text = setup.read_text()
    for block in re.split(r"\n(?=set devices \{\})", text):
        if re.search(rf"lappend devices {re.escape(device)}\b", block):
            m = re.search(rf"tolerance[^\n]*\{{{prop} ([0-9.]+)\}}", block)
            if m:
                return float(m.group(1))
    raise KeyError(f"no {prop} tolerance for {device} in {setup.name}")


# ---------------------------------------------------------------- the gates

@dataclass(frozen=True)
class Gate:
    name: str
    what: str
    limit: str                   # as a designer reads it
    unit: str
    sides: str                   # the side(s) on which a value fails
    kind: str                    # level | width | ratio | count | distance | slack | time
    spec: str
    judge: object = None         # the flow's function, or None for a gate a tool applies
    inside: tuple = ()           # judge arguments just inside the limit (each must pass)
    past: tuple = ()             # ... and just past it (each must fail)
    tests: tuple = field(default=())     # the pytest node ids of a tool gate's cases: (inside ids, past ids)
    reads: tuple = ()            # the dotted names of the functions that read the gate's input reports (each
                                 # raises one AvensError line on a report missing or garbled: tests/test_garbled.py)


def _r(x, f):
    """x moved by the relative step f."""
    return x * (1 + f)


def _band(margin):
    """A level gate's cases: (inside, past) arguments of level_ok, 1 mV inside and 1 mV outside the band of
    each rail."""
    hi, lo = (1 - margin) * VDD, margin * VDD
    return ((hi + MV, 1, margin), (lo - MV, 0, margin)), ((hi - MV, 1, margin), (lo + MV, 0, margin))


STEP = 0.001                     # a ratio or fraction just past its limit: 0.1% beyond it
# the readers of the tools' reports and of the files the gates judge (Gate.reads)
NG_LOG, NG_WAVE = "avens.verify.ngspice.read_log", "avens.verify.ngspice.read_wave"
NG_ECHO = "avens.verify.ngspice.read_echo"        # the AVENS_... lines a .control section echoes
SIM = (NG_LOG, NG_WAVE)
MAGIC_DRC, LYRDB = "avens.verify.magic.read_drc", "avens.verify.klayout.read_lyrdb"
ROUTE = "avens.verify.openroad.read_route"
STA_LOG, LEF_SIZES = "avens.verify.sta.read_log", "avens.export.lef.parse_macros"
BENCH_RESULT, CI_READ = "avens.libcheck.read_result", "avens.notmet.read_ci_time"
NOTMET_ROWS = "avens.notmet.read_rows"          # the list the view checks hold the bench's misses to
TOOL = "tests/test_gates_tools.py::"
BENCH = "tests/test_libbench.py::"

GATES = (
    Gate("level_full", "full-swing output level", f"within {FULL_SWING:.0%} of VDD of its rail "
         f"(>= {(1 - FULL_SWING) * VDD:g} V, <= {FULL_SWING * VDD:g} V)", "V", "high level below, low level above",
         "level", "SPEC 4.3", level_ok,
         *_band(FULL_SWING),
         reads=(NG_LOG,)),
    Gate("level_reduced", "reduced-swing output level", f"within {REDUCED_SWING:.0%} of each rail "
         f"(>= {(1 - REDUCED_SWING) * VDD:g} V, <= {REDUCED_SWING * VDD:g} V)", "V", "high level below, low level above",
         "level", "SPEC 4.3", level_ok,
         *_band(REDUCED_SWING),
         reads=(NG_LOG,)),
    Gate("level_restored", "reduced-swing output after its Schmitt buffer", f"within {FULL_SWING:.0%} of VDD",
         "V", "high level below, low level above", "level", "SPEC 4.3", level_ok,
         *_band(FULL_SWING),
         reads=(NG_LOG,)),
    Gate("tie_level", f"tie output under {TIE_LOAD_OHM / 1e6:g} Mohm to the other rail and 5 fF",
         f"within {FULL_SWING:.0%} of VDD of its rail", "V", "TIEHI below, TIELO above", "level", "SPEC 4.3", level_ok,
         *_band(FULL_SWING),
         reads=(NG_LOG, NG_ECHO)),
    Gate("logic_threshold", "COUT (and a block output) read as a logic value", f"1 at or above {LOGIC_THRESHOLD:.0%} "
         "of VDD", "V", "a 1 below, a 0 above", "level", "SPEC 4.3", lambda v, want: reads_high(v) == bool(want),
         inside=((LOGIC_THRESHOLD * VDD + MV, 1), (LOGIC_THRESHOLD * VDD - MV, 0)),
         past=((LOGIC_THRESHOLD * VDD - MV, 1), (LOGIC_THRESHOLD * VDD + MV, 0)),
         reads=(NG_LOG,)),
    Gate("hysteresis", "Schmitt hysteresis width (VIH - VIL)", f">= {HYSTERESIS:.0%} of VDD "
         f"({HYSTERESIS * VDD * 1000:g} mV)", "V", "below", "width", "SPEC 4.3", hysteresis_ok,
         inside=((HYSTERESIS * VDD + MV,),), past=((HYSTERESIS * VDD - MV,),),
         reads=(NG_LOG,)),
    Gate("clock_limit", "a sequential cell's clock-limit run (ngspice condition)", "Q within "
         f"{FULL_SWING:.0%} of each rail (a toggle: Q moves by more than {1 - 2 * FULL_SWING:.0%} of VDD)", "V",
         "high below, low above, swing short", "level", "SPEC 4.3", None,
         tests=((TOOL + "test_clock_limit_condition[inside]",), (TOOL + "test_clock_limit_condition[past]",)),
         reads=(NG_LOG, NG_ECHO)),
    Gate("spot", "an arc re-simulated off the table grid against its interpolation", f"within {SPOT:.0%}",
         "ratio", "slow and fast", "ratio", "SPEC 6", spot_ok,
         inside=((SPOT - STEP,),), past=((SPOT + STEP,),),
         reads=SIM),
    Gate("table_grows", "a delay or transition row of a Liberty table over its loads (every committed file, "
         "avens/export/liberty.py shape_faults)", "never falls: each value at least the one at the lighter load",
         "ns", "below (a heavier load's value under a lighter one's, by one unit of the 4th digit)", "time",
         "README Physical tables, issue 40", grows_with_load,
         inside=(([100.0, 100.0, 100.1],),), past=(([100.0, 99.99, 100.1],),),
         reads=("avens.export.liberty.shape_faults",)),
    Gate("liberty_bench", "every Liberty entry against the independent bench (tb/libbench.py)",
         ", ".join(f"{k} {v:.0%}" for k, v in LIBERTY_TOL.items()), "ratio", "slow and fast (a value above and "
         "below the simulation)", "ratio", "SPEC 10, issue 23", None,
         tests=((BENCH + "test_the_delay_tolerance_at_its_limit[high-False]",
                 BENCH + "test_the_delay_tolerance_at_its_limit[low-False]",
                 BENCH + "test_a_liberty_off_by[1.09-False]", BENCH + "test_a_liberty_off_by[0.91-False]",
                 BENCH + "test_every_tolerance_at_its_limit[inside]"),
                (BENCH + "test_the_delay_tolerance_at_its_limit[high-True]",
                 BENCH + "test_the_delay_tolerance_at_its_limit[low-True]",
                 BENCH + "test_a_liberty_off_by[1.11-True]", BENCH + "test_a_liberty_off_by[0.89-True]",
                 BENCH + "test_every_tolerance_at_its_limit[past]")),
         reads=(BENCH_RESULT, NOTMET_ROWS)),
    Gate("liberty_limits", "max_capacitance against the table loads and the output's max_transition",
         "at least the smallest table load; no transition past max_transition below it", "fF", "below the "
         "table, past the output limit", "count", "SPEC 10, issue 24", None,
         tests=((BENCH + "test_every_cell_is_benched[avens_s8-tt]",),
                (BENCH + "test_a_max_capacitance_below_the_table_is_caught",
                 BENCH + "test_a_max_capacitance_past_the_output_limit_is_caught")),
         reads=(BENCH_RESULT,)),
    Gate("max_transition", "an output's transitions within the table's largest input transition "
         "(avens/characterize.py limits: what max_capacitance keeps)", "<= max_transition", "s", "above",
         "time", "SPEC 6, issue 24", None,
         tests=(("tests/test_characterize.py::test_limits_at_max_transition[inside]",),
                ("tests/test_characterize.py::test_limits_at_max_transition[past]",)),
         reads=SIM),
    Gate("sim_sta", "a stack's simulated carry delay against OpenSTA's", f"between {STA_RATIO[0]} and "
         f"{STA_RATIO[1]}x", "ratio", "low and high", "ratio", "SPEC 7, issue 14", sim_sta_ok,
         inside=((_r(STA_RATIO[0], STEP),), (_r(STA_RATIO[1], -STEP),)),
         past=((_r(STA_RATIO[0], -STEP),), (_r(STA_RATIO[1], STEP),), (STA_RATIO[0],), (STA_RATIO[1],)),
         reads=(*SIM, "avens.verify.sta.read_path")),
    Gate("area", "cell area at avens_s8 against its kit twin", f"<= {AREA_RATIO:.2f}x", "ratio", "above", "ratio",
         "SPEC 4.4", area_ok, inside=((AREA_RATIO,), (_r(AREA_RATIO, -STEP),)), past=((_r(AREA_RATIO, STEP),),),
         reads=(LEF_SIZES,)),
    Gate("access_points", "legal met1 access points of a signal pin (OpenROAD pin_access)",
         f">= {ACCESS_POINTS}", "points", "below", "count", "SPEC 4.1", access_ok,
         inside=((ACCESS_POINTS,),), past=((ACCESS_POINTS - 1,),),
         tests=((TOOL + "test_pin_access_points[2]",), (TOOL + "test_pin_access_points[1]",)),
         reads=("avens.verify.openroad.read_access", LEF_SIZES)),
    Gate("drc", "DRC errors, Magic drc(full) and the kit's KLayout deck", f"{DRC_ERRORS}", "errors", "above",
         "count", "SPEC 4.1", drc_ok, inside=((DRC_ERRORS,),), past=((DRC_ERRORS + 1,),),
         tests=((TOOL + "test_drc_spacing[magic-at_rule]", TOOL + "test_drc_spacing[klayout-at_rule]"),
                (TOOL + "test_drc_spacing[magic-under_rule]", TOOL + "test_drc_spacing[klayout-under_rule]")),
         reads=(MAGIC_DRC, LYRDB, ROUTE)),
    Gate("lvs_width", "a device width against the schematic's (netgen, the kit's sky130A_setup.tcl)",
         "the kit's property tolerance (1% on w and l for sky130_fd_pr__nfet_01v8_lvt and pfet_01v8, of the two "
         "widths' mean)", "ratio",
         "wider and narrower", "ratio", "SPEC 4.2", None,
         tests=((TOOL + "test_lvs_width[inside-wider]", TOOL + "test_lvs_width[inside-narrower]"),
                (TOOL + "test_lvs_width[past-wider]", TOOL + "test_lvs_width[past-narrower]")),
         reads=("avens.verify.magic.read_netlist", "avens.verify.netgen.read_report")),
    Gate("latchup", "distance from a diffusion's far edge to its tap's contact centre, as a square (Magic LU.2, "
         "LU.3; 5 nm resolved)", f"<= {LATCHUP_UM:g} um", "um",
         "above", "distance", "SPEC 4.1", None,
         tests=((TOOL + "test_latchup_distance[inside]",), (TOOL + "test_latchup_distance[past]",)),
         reads=(MAGIC_DRC,)),
    Gate("ff_slack", "a block's worst setup slack at a flip-flop, and its hold slack (OpenSTA)",
         f">= {SLACK_NS:g} ns", "ns", "below", "slack", "SPEC 7", slack_ok,
         inside=((SLACK_NS,), (SLACK_NS + 0.001,)), past=((SLACK_NS - 0.001,),),
         reads=(STA_LOG,)),
    Gate("latch_borrow", "time a latch borrows against the timer's max time borrow (OpenSTA)", "<= max time borrow",
         "ns", "above", "time", "SPEC 7", borrow_ok,
         inside=((1000.0, 1000.0), (999.999, 1000.0)), past=((1000.001, 1000.0),),
         reads=(STA_LOG,)),
    Gate("tour_energy", "the Liberty's booking of the comparison walk against the energy VDD delivers",
         f"within {TOUR_ENERGY_TOL:.0%}", "ratio", "low and high", "ratio", "issue 25", tour_ok,
         inside=((1 + TOUR_ENERGY_TOL - STEP,), (1 - TOUR_ENERGY_TOL + STEP,)),
         past=((1 + TOUR_ENERGY_TOL + STEP,), (1 - TOUR_ENERGY_TOL - STEP,)),
         reads=(*SIM, "avens.export.liberty.cell_groups", "avens.export.liberty.dont_use")),
    Gate("ci_time", "the README's test command on a clean clone", f"<= {CI_MINUTES} min on {CI_CORES} cores",
         "min", "above; another core count", "time", "SPEC 9", ci_time_ok,
         inside=((CI_MINUTES, CI_CORES), (CI_MINUTES - 0.1, CI_CORES)),
         past=((CI_MINUTES + 0.1, CI_CORES), (CI_MINUTES - 10, CI_CORES + 1)),
         reads=(CI_READ,)),
    Gate("ci_goal", "the README's test command on a clean clone", f"<= {CI_GOAL_MINUTES} min on {CI_CORES} cores",
         "min", "above; another core count", "time", "issue 27", ci_goal_ok,
         inside=((CI_GOAL_MINUTES, CI_CORES), (CI_GOAL_MINUTES - 0.1, CI_CORES)),
         past=((CI_GOAL_MINUTES + 0.1, CI_CORES), (CI_GOAL_MINUTES - 10, CI_CORES + 1)),
         reads=(CI_READ,)),
    Gate("retarget", "the retarget goals at avens_s12", f"narrow >= {RETARGET_NARROW:.0%} fewer columns or "
         f"strong >= {RETARGET_STRONG:.0%} faster", "fraction", "below (both)", "ratio", "issue 16", retarget_ok,
         inside=((RETARGET_NARROW, 0), (0, RETARGET_STRONG)),
         past=((RETARGET_NARROW - STEP, RETARGET_STRONG - STEP), (None, None)),
         reads=SIM),
    Gate("tg_adder", "the best transmission-gate adder against fa_1 (area, energy, delay)",
         f"<= {TG_AREA}x, {TG_ENERGY}x, {TG_DELAY}x", "ratio", "above (each)", "ratio", "issue 17", tg_ok,
         inside=((TG_AREA, TG_ENERGY, TG_DELAY),),
         past=((_r(TG_AREA, STEP), TG_ENERGY, TG_DELAY), (TG_AREA, _r(TG_ENERGY, STEP), TG_DELAY),
               (TG_AREA, TG_ENERGY, _r(TG_DELAY, STEP))),
         reads=(*SIM, LEF_SIZES)),
    Gate("lc_alone", "delay cost of one device drawn long (long-channel option)", f"<= {LC_ALONE:.0%}",
         "fraction", "above", "ratio", "SPEC 8", lc_alone_ok, inside=((LC_ALONE,),), past=((LC_ALONE + STEP,),),
         reads=SIM),
    Gate("lc_together", "delay cost of all off-critical devices drawn long together", f"<= {LC_TOGETHER:.0%}",
         "fraction", "above", "ratio", "SPEC 8", lc_together_ok, inside=((LC_TOGETHER,),),
         past=((LC_TOGETHER + STEP,),),
         reads=SIM),

)
BY_NAME = {g.name: g for g in GATES}


def test_ids(gate):
    """(inside ids, past ids): the pytest node ids that try the gate just inside and just past its limit."""
    ins, past = [], []
    if gate.judge is not None:
        ins.append(f"tests/test_gates.py::test_just_inside_passes[{gate.name}]")
        past.append(f"tests/test_gates.py::test_just_past_fails[{gate.name}]")
    if gate.tests:
        ins += gate.tests[0]
        past += gate.tests[1]
    return ins, past


def reader(name):
    """The function a dotted name of Gate.reads names."""
    import importlib
    module, fn = name.rsplit(".", 1)
    return getattr(importlib.import_module(module), fn)


def report():
    """reports/gates.md text."""
    lines = ["# Gates at their limits", "",
             "Written by `python -m avens gates` from `avens/gates.py`, where each limit and the function the flow",
             "applies live. Each gate is tried just inside its limit (must pass) and just past it (must fail), on each",
             "side: a judged gate by `tests/test_gates.py` on the flow's own function, a gate a tool applies by the",
             "tool on a case at each side. `tests/test_gates.py` checks that every test named here is collected.",
             "The last column names the functions that read the gate's input reports (`avens.` left out): each, fed",
             "its report missing or garbled (cut short, a key line removed, a value it cannot read), raises one",
             "AvensError line naming the tool and the file, never a passing value (`tests/test_garbled.py`).", "",
             "| gate | what | limit | fails | kind | spec | just inside (passes) | just past (fails) | reads |",
             "|---|---|---|---|---|---|---|---|---|"]
    def column(ids):        # each test by name, its file named unless it is tests/test_gates.py
        return "<br>".join(f"`{t.split('::', 1)[1]}`" + ("" if t.startswith("tests/test_gates.py") else
                                                         f" ({t.split('::')[0][6:]})") for t in ids)
    for g in GATES:
        ins, past = test_ids(g)
        reads = "<br>".join(f"`{r.removeprefix('avens.')}`" for r in g.reads)
        lines.append(f"| {g.name} | {g.what} | {g.limit} | {g.sides} | {g.kind} | {g.spec} | {column(ins)} | "
                     f"{column(past)} | {reads} |")
    lines += ["", f"{len(GATES)} gates; the cases of a judged gate are its `inside` and `past` arguments in "
              "`avens/gates.py` (1 mV for a level, 0.1% for a ratio, one for a count).", ""]
    return "\n".join(lines)


PATH = Path(__file__).resolve().parent.parent / "reports" / "gates.md"
