"""NLDM characterization of one cell in one slice at one corner, from its Magic R+C extraction.

One ngspice run per cell and corner: every table point of every arc is its own instance of the
extracted cell (its wiring resistors shorted, short_resistors) in the same deck (own VDD source, own input ramp, own load), so the PDK models load
once and the run is one transient.  Each instance ramps the arc's input up and, one window later,
down again, with the side inputs held at the state that sensitizes the arc.

Conventions (written into the Liberty header):
- delay from 50% of the input ramp to 50% of the output swing; transition 20%-80% of the swing;
  the input ramp is linear and its 20%-80% time is the table's input transition;
- reduced-swing outputs are timed at their real levels: 50% / 20% / 80% of the swing of each edge,
  from the level before it to the level at the end of its window;
- internal energy (issue 25, as Liberty books it): what the instance's VDD delivers in an input edge's
  window, less its static current before and after the edge (leakage_power books that) and less C * VDD
  * dV on each rising output (the timer's switching energy); an input edge that switches two outputs is
  shared between their rise/fall_power so that the timer's sum over the outputs is the mean over the
  states that make those output edges (internal_energy);
- every side state (issue 24): each input is ramped in every state of the other inputs, every output
  loaded with the table's load; an arc's table is the worst state point by point, one timing group per
  sense (an input that a state makes non-inverting and another inverting gets a positive_unate and a
  negative_unate group, each with its states as `when`);
- every input is an ideal ramp, pass-transistor and transmission-gate inputs included;
- input capacitance: the charge the input's source delivers over its edge's window (its static current
  before and after excluded) over VDD, with every output at the spec's 5 fF, the largest over the states
  (pin_capacitance): a transmission-gate input also charges what it passes to, and its driver pays for that;
- the tables must be physical: delay and transition grow with the load (a fall, real on a
  transmission-gate output, is written as the largest value at a lighter load: never optimistic); each output's max_capacitance is
  the largest load at which its transitions stay within max_transition (the largest input transition),
  and where a pass-transistor output cannot stay within it at the slowest input edge, the inputs it
  follows get a lower max_transition (limits()).
"""
import itertools
import json
from pathlib import Path

from . import AvensError, ROOT
from .cells import function
from .corners import PROOF, factor, model, pace, temp
from .checks import LOAD, VDD, _cross, complemented, gray_vectors, independent, nearest, subckt_ports
from .gates import SPOT, spot_ok
from .verify import icarus, ngspice
from .verify._run import pdk_root

# table indices.  Transitions (20-80%) from a strong inv_4 edge to an inv_1 edge into a big load, in steps
# of 2x (4x steps left bilinear errors of 10-17% on transitions between grid points, issue 24); loads from
# one input (about 1 fF) to a wire plus about 20 inputs.  ss is about 6x slower than tt; the other corners
# take their pace's (table_slews).
SLEW = {"tt": [5e-9 * 2 ** k for k in range(9)], "ss": [30e-9 * 2 ** k for k in range(9)]}
LOADS = [0.5e-15, 2e-15, 5e-15, 12e-15, 30e-15]
SLEW_LO, SLEW_HI = 0.2, 0.8
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")      # an arc's delay and transition tables
STEPS = 10           # the longest time step is the edge window / STEPS (breakpoints() sets the fine ones)
TRTOL = 7
OPTIONS = ""          # e.g. "bypass=1": twice as fast, but internal energy off by up to 20%
DISABLED = 0.1       # a three-state output is released when its driver's current has fallen to this fraction
RAMP_POINTS = 10     # time points across each input ramp
GROWTH = 1.2         # time points after each input edge at geometric spacing: 20% of the time since the edge
# (against runs with 100 points per ramp, 2% growth and trtol 1, crossings on a monotone cubic through the
# samples: nand2_1 at tt delays within 0.3%, transitions 0.6%, internal energy 6%; xor2 0.3%, 3.3% and 1%.
# With 50% growth xor2's transitions were 35% off: a fast output edge late in a slow ramp falls between
# points; with straight lines between the samples nand2_1's were 1.1%)


def table_slews(corner):
    """The input transitions of a corner's tables: its pace's (tt or ss) times its factor (avens/corners.py)."""
    return [s * factor(corner) for s in SLEW[pace(corner)]]


def truth_table(cell, fn, workdir):
    """[(vector dict, outputs dict)] for every input vector, from the Verilog model."""
    vecs = [dict(zip(fn["inputs"], bits)) for bits in itertools.product((0, 1), repeat=len(fn["inputs"]))]
    outs = icarus.expected(cell, fn["inputs"], fn["outputs"], vecs, Path(workdir) / "model")
    return list(zip(vecs, outs))


def stimuli(fn, table):
    """Every input edge that changes an output, in every state of the other inputs (issue 24: no state is
    left out).  Returns (edges, enables): edges [{pin, side, outs: {out: sign}}], sign +1 where the output
    follows the input, -1 where it inverts it, outs empty where the input changes nothing in that state
    (its charge still counts for the pin's capacitance); enables [{pin, out, states: [(side, sign)]}], a
    tri-state output's enable arc with a state for each driven level (sign +1: it drives 1)."""
    tt = {tuple(v[i] for i in fn["inputs"]): o for v, o in table}
    edges, enables = [], []
    for i in fn["inputs"]:
        en = {}
        for v, _ in table:
            if v[i] != 0:
                continue
            side = {k: x for k, x in v.items() if k != i}
            outs = {}
            for o in fn["outputs"]:
                lo = tt[tuple({**side, i: 0}[k] for k in fn["inputs"])][o]
                hi = tt[tuple({**side, i: 1}[k] for k in fn["inputs"])][o]
                if lo in (0, 1) and hi in (0, 1) and lo != hi:
                    outs[o] = +1 if hi == 1 else -1
                elif lo == "z" and hi in (0, 1):
                    en.setdefault(o, []).append((side, +1 if hi == 1 else -1))
            if not any(s is side for ss in en.values() for s, _ in ss):     # an enabling state: enables
                edges.append({"pin": i, "side": side, "outs": outs})
        for o, states in en.items():
            enables.append({"pin": i, "out": o, "kind": "three_state_enable", "sense": "positive_unate",
                            "states": states})
    return edges, enables


def characterize(cell, lib, corner, workdir=None, vdd=VDD, slews=None, loads=None):
    """Run the tables for every arc of the cell in every side state; returns a dict that
    avens.export.liberty writes.  Each instance ramps one input in one state of the others, every output
    loaded with the same table load; an arc's table is the worst of its states point by point, one
    table per sense (a non-unate input gets a positive_unate and a negative_unate group, each with the
    states it holds in as its `when`)."""
    fn = function(cell)
    top = f"{lib}__{cell}"
    d = ROOT / "build" / lib / cell
    pex = d / "pex" / f"{top}_pex.spice"
    if not pex.exists():
        raise AvensError(f"no extraction of {top}: run `python -m avens verify {cell} {lib}` first")
    res_path = d / "result.json"
    result = json.loads(res_path.read_text()) if res_path.exists() else {}
    workdir = Path(workdir or d / "char" / corner)
    workdir.mkdir(parents=True, exist_ok=True)
    out = {"cell": cell, "lib": lib, "corner": corner, "vdd": vdd, "temp": temp(corner),
           "inputs": fn["inputs"], "outputs": fn["outputs"], "check": fn["check"]}
    if fn["check"] not in ("logic", "tie"):
        return out
    if result and not result.get("ok"):
        # a cell that fails its proof gets no timing view: the Liberty marks it dont_use with this reason
        out["error"] = f"fails its verification ({res_path.relative_to(ROOT)}; see reports/status.md)"
        return out
    sim_all = result.get("sim", {})
    if corner not in PROOF:                  # beyond the proof: the cell's own simulation at that corner
        cp = d / "corners.json"
        if not cp.exists():
            raise AvensError(f"{top} is not simulated at {corner}: run `python -m avens corners {cell} {lib}` first")
        at = json.loads(cp.read_text()).get(corner)
        if at is None:
            raise AvensError(f"{cp.relative_to(ROOT)} has no corner {corner}")
        if not at["ok"]:
            bad = next(f"{k}: {'; '.join(v['fails'][:1])}" for k, v in at["sim"].items() if not v["ok"])
            out["error"] = f"fails its extracted simulation at {corner} ({bad}; see reports/corners.md)"
            return out
        sim_all = at["sim"]
    if fn["check"] == "tie":                 # no arcs: a tie cell is timed by nothing, but a corner it fails at
        return out                           # (above) makes it dont_use there
    if fn.get("sequential"):
        from . import sequential
        # setup and hold only for the tables (a spot check at one point times the arcs alone)
        out.update(sequential.characterize(cell, lib, corner, fn, pex, workdir, vdd, slews, loads,
                                           constraints=slews is None))
        out["sequential"], out["clock"] = fn["sequential"], fn["clock"]
        out["clock_limit"] = (sim_all or {}).get(f"clock_{corner}")
        if len(out["slews"]) > 1 and len(out["loads"]) > 1:      # tables: physical, monotonic, limits
            finish(out, fn)
        return out
    table = truth_table(cell, fn, workdir)
    out["truth"] = [[v, o] for v, o in table]
    edges, enables = stimuli(fn, table)
    slews = slews or table_slews(corner)
    loads = loads or LOADS
    ports = subckt_ports(pex, top)
    net = short_resistors(pex, top, workdir / f"{top}_rshort.spice")
    win = window(fn, corner, slews, loads)
    t0 = win / 20
    starts = [t0 + k * win for k in range(2 * len(slews))]       # edge k: slew k // 2, input rising if k even
    inst = []
    # two decks: the edges, every instance through every transition (starts), and the tri-state enable and
    # disable edges, each instance with one edge, all at one time (enable_starts: a run of two windows, not
    # of all of them)
    t_e = win
    enable_starts = [t_e if k % 2 == 0 else t_e + win for k in range(2 * len(slews))]
    decks = {"char": {"lines": [], "meas": [], "probes": [], "starts": starts, "stop": starts[-1] + win},
             "enable": {"lines": [f".model keeper sw vt={vdd / 2:g} vh=0 ron=100 roff=1e16"], "meas": [], "probes": [],
                        "starts": enable_starts, "stop": t_e + win}}

    def add(it, ln, ms):
        it["deck"] = "enable" if it.get("enable") or it.get("disable") else "char"
        dk = decks[it["deck"]]
        inst.append(it)
        dk["lines"] += ln
        dk["meas"] += ms
        dk["probes"].append(f"v(i{it['j']})")
        dk["probes"].extend(f"v(o{it['j']}_{o})" for o in it["outs"])
    for s in edges:
        if not s["outs"]:
            continue                # an input that changes nothing in this state: only its charge counts
        for li in range(len(loads)):
            j = len(inst)
            ln, ms = instance(j, top, ports, fn, s["pin"], s["side"], list(enumerate(slews)), loads[li], starts, win,
                              vdd)
            add({"j": j, "pin": s["pin"], "side": s["side"], "outs": s["outs"], "load": li,
                 "slews": list(range(len(slews)))}, ln, ms)
    # the released output is held at the other level (a bus's keeper) until a tenth of the slowest ramp
    # before its enable edge, the cell released and its side inputs at the arc's state from the start, so
    # nothing but the output moves before the edge: released for the period (200 us at ss) it drifted 73 mV
    # at 0.5 fF (a pA moves it 2 mV per us) and its 20% crossing came with the input's edge
    # (rise_transition 342 ns against 138); driven there through the cell, with the side inputs switched
    # a few us before, the cell was still settling at the edge (1 nA in the supply at ss)
    lead = max(slews) / (SLEW_HI - SLEW_LO) / 10
    for a in enables:
        # a three-state enable edge is timed once per instance: its output must start released at the other
        # level, so each transition has its own instance
        for side, sign in a["states"]:
            for si in range(len(slews)):
                for li in range(len(loads)):
                    j = len(inst)
                    ln, ms = instance(j, top, ports, fn, a["pin"], side, [(si, slews[si])], loads[li], enable_starts,
                                      win, vdd, charge=si == len(slews) - 1 and abs(loads[li] - LOAD) < 1e-18,
                                      enable=(a["out"], sign, lead))
                    add({"j": j, "pin": a["pin"], "side": side, "outs": {a["out"]: sign}, "load": li, "slews": [si],
                         "enable": True}, ln, ms)
        # its disable edge (the enabling input falls) in each driven state: the output held at VDD / 2, the
        # driver's current through it timed (disable_delay); a load does not enter, so one instance per transition
        for side, sign in a["states"]:
            for si in range(len(slews)):
                j = len(inst)
                ln, ms = disable_instance(j, top, ports, fn, a["pin"], side, a["out"], slews[si], t_e, vdd)
                add({"j": j, "pin": a["pin"], "side": side, "outs": {}, "slews": [si], "disable": (a["out"], sign)},
                    ln, ms)
                decks["enable"]["probes"].append(f"v(io{j})")
    dk = decks["char"]
    leak_lines, leak_meas, states = leakage_instances(fn, ports, top, vdd, dk["stop"])
    dk["lines"] += leak_lines
    dk["meas"] += leak_meas
    m, w = {}, {}
    for name, dk in decks.items():
        if not dk["probes"] and name != "char":
            continue
        n = sum(1 for it in inst if it["deck"] == name)
        deck = "\n".join([
            f"* Avens characterization: {top}, corner {corner}, VDD={vdd} V, {temp(corner)} C, {n} instances "
            + ("(inputs x side states x loads, each through every transition)" if name == "char" else
               "(tri-state enable edges: states x transitions x loads, one edge each)"),
            *setup(corner, net),
            *dk["lines"], breakpoints(dk["starts"], slews, win), *dk["meas"], saves(dk["meas"], dk["probes"]),
            ".control", "set wr_singlescale",
            "set wr_vecnames", f"tran {win / STEPS:.9g} {dk['stop']:.9g}", f"wrdata {name}.txt " + " ".join(dk["probes"]),
            ".endc", ".end", ""])
        mm, _ = ngspice.simulate(deck, workdir, f"{name}_{corner}")
        m[name], w[name] = mm, ngspice.read_wave(workdir / f"{name}.txt", stop=dk["stop"])
    full = fn.get("swing", "full") == "full"
    # every timed edge: (pin, out, sign, enable?) -> {(slew index, load index, out rise?): [(delay, transition, side)]}
    timed, energy, caps, bad, disabled = {}, {}, {}, [], {}
    for it in inst:
        j = it["j"]
        m_, w_, starts_ = m[it["deck"]], w[it["deck"]], decks[it["deck"]]["starts"]
        if it.get("disable"):
            (si,), (o, sign) = it["slews"], it["disable"]
            dl = disable_delay(w_, j, starts_[2 * si], slews[si], win, f"{top} {corner}: {it['pin']} disabling {o}")
            # cell_rise: the output released from low (0 -> Z), cell_fall: from high (1 -> Z), as the kit's
            disabled.setdefault((it["pin"], o), {}).setdefault((si, sign < 0), []).append(dl)
            continue
        cl = loads[it["load"]]
        for si in it["slews"]:
            for e in (2 * si, 2 * si + 1):
                if it.get("enable") and e % 2:
                    continue
                inrise = e % 2 == 0
                switching = []
                for o, sign in it["outs"].items():
                    orise = (sign > 0) == inrise
                    dl, tr, swing = edge_timing(w_, it["j"], o, starts_[e], win, vdd, orise, full=full,
                                                what=f"{top} {corner}")
                    key = (it["pin"], o, sign if not it.get("enable") else 0)
                    timed.setdefault(key, {}).setdefault((si, it["load"], orise), []).append((dl, tr, it["side"]))
                    switching.append((o, orise, swing))
                    if not full and abs(cl - LOAD) < 1e-18:
                        # SPEC 4.3 on every arc edge, not only on the Gray cycle's transitions: at 5 fF the level
                        # an edge settles to within its window must be within 20% of its rail
                        v = _at(w_["time"], w_[f"v(o{j}_{o.lower()})"], starts_[e] + win * 0.99)
                        if (orise and v < 0.8 * vdd) or (not orise and v > 0.2 * vdd):
                            bad.append(f"{it['pin']}{'r' if inrise else 'f'}->{o} at {_when(it['side'])}: {v:.3f} V")
                if switching:
                    # the supply's energy in this edge's window, less its static current before and after the
                    # input's middle (leakage_power books that) and less what the timer books as switching
                    # energy (C * VDD * dV on a rising output); internal_energy() shares it among the outputs
                    mid = starts_[e] + slews[si] / (SLEW_HI - SLEW_LO) / 2
                    static = m_[f"sa{j}_{e}"] * (mid - starts_[e]) + m_[f"sb{j}_{e}"] * (starts_[e] + win - mid)
                    total = -(m_[f"e{j}_{e}"] - static) * vdd - sum(cl * vdd * sw for _, orise, sw in switching if orise)
                    energy.setdefault((it["pin"], si, it["load"]), []).append(
                        (tuple(sorted((o, orise) for o, orise, _ in switching)), total))
                if f"q{j}_{e % 2}" in m_:
                    _charge(caps, it["pin"], inrise, m_, j, e, slews[si], win, vdd)
    if bad:
        out["error"] = f"reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): {bad[0]}"
        out["level_fails"] = sorted(set(bad))
    # each input's output-edge energies at each table point, one fit for all its arcs
    fits = {key: internal_energy(es) for key, es in energy.items()}
    arcs = arc_tables(timed, fits, slews, loads, f"{top} {corner}")
    out["arcs"] = arcs
    out["leakage"] = leakage(m["char"], states, vdd)
    out["slews"], out["loads"] = list(slews), list(loads)
    if len(slews) > 1 and len(loads) > 1:            # tables (not a run at one point)
        finish(out, fn)
    arcs += disable_arcs(disabled, slews, loads)
    arcs.sort(key=lambda a: (fn["outputs"].index(a["out"]), fn["inputs"].index(a["pin"]), a["kind"], a["sense"]))
    if len(slews) > 1 and len(loads) > 1:
        out["capacitance"] = pin_capacitance(fn, top, ports, net, corner, edges, slews, win, vdd, workdir, caps)
        for p in fn["inputs"]:
            if p not in out["capacitance"]:
                raise AvensError(f"{top} {corner}: no edge of input {p} measured, so no capacitance")
    return out


def arc_tables(timed, fits, slews, loads, where):
    """The combinational and three-state enable arcs of every timed edge.  timed: (pin, out, sign) ->
    {(slew index, load index, out rise?): [(delay, transition, side state), ...]}; fits: (pin, slew index, load
    index) -> {(out, rise?): internal energy}.  Each table point holds the worst (largest) delay and transition
    of the side states measured there, point by point (tests/test_minmax.py: unequal states in both orders)."""
    arcs = []
    for (pin, o, sign), pts in timed.items():
        senses = {k[2] for k in timed if k[:2] == (pin, o)}
        enable = sign == 0
        held = sorted({json.dumps(x[2], sort_keys=True) for v in pts.values() for x in v})
        t = {"pin": pin, "out": o, "kind": "three_state_enable" if enable else "combinational",
             # a three-state enable arc's sense is its enabling edge's (rising: enables are timed on it)
             "sense": "positive_unate" if enable or sign > 0 else "negative_unate",
             # the states this table holds for: written as its `when` where the arc has groups of both senses
             "when": [json.loads(x) for x in held] if len(senses) > 1 else [],
             "states": len(held)}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            t[name] = _grid(slews, loads)
        for (si, li, orise), vals in pts.items():
            key = "rise" if orise else "fall"
            t[f"cell_{key}"][si][li] = max(v[0] for v in vals)          # the worst state, point by point
            t[f"{key}_transition"][si][li] = max(v[1] for v in vals)
        for (p_, si, li), x in fits.items():
            if p_ == pin:
                for key, orise in (("rise", True), ("fall", False)):
                    if (o, orise) in x:
                        t[f"{key}_power"][si][li] = x[(o, orise)]
        for name in list(t):
            if isinstance(t[name], list) and t[name] and isinstance(t[name][0], list):
                if any(v is None for row in t[name] for v in row):
                    raise AvensError(f"{where}: arc {pin}->{o} has no {name} at some table point")
        arcs.append(t)
    return arcs


def disable_arcs(disabled, slews, loads):
    """The three-state disable arcs: disabled: (pin, out) -> {(slew index, released from low?): [delay per
    driven state]}; each slew's worst (largest) delay, the same at every load (the output is held: no load
    enters)."""
    arcs = []
    for (pin, o), pts in disabled.items():
        t = {"pin": pin, "out": o, "kind": "three_state_disable", "sense": "negative_unate", "when": [], "states": 1}
        for key, orise in (("rise", True), ("fall", False)):
            t[f"cell_{key}"] = [[max(pts[(si, orise)])] * len(loads) for si in range(len(slews))]
        arcs.append(t)
    return arcs


def internal_energy(edges):
    """{(output, rises): internal energy} of one input at one table point, from its edges [(the output edges
    it makes, the internal energy of that input edge)] over every state.  A timer books an input edge as the
    sum of the rise/fall_power of the outputs it switches (Liberty internal_power: per arc, no other output's
    load and no static current in it), and one table per output edge holds for every state.  So the output
    edges' energies are the least-squares solution of: for each set of output edges the input makes, their
    sum = the mean energy of the input edges that make that set.  Exact where each set has an output edge of
    its own (a single output; a full adder's A: {SUM rise}, {SUM fall}, {SUM fall, COUT rise}, {SUM rise,
    COUT fall}); an edge that never switches alone shares its set's energy with the others."""
    import numpy as np
    sets = {}
    for s, en in edges:
        sets.setdefault(s, []).append(en)
    keys = sorted({oe for s in sets for oe in s})
    a = np.array([[1.0 if k in s else 0.0 for k in keys] for s in sets])
    b = np.array([sum(v) / len(v) for v in sets.values()])
    x = np.linalg.lstsq(a, b, rcond=None)[0]
    return {k: float(v) for k, v in zip(keys, x)}


def finish(out, fn):
    """The tables' checks and limits (issue 24), in place: physical() on the measured tables, then the
    tables made monotonic in load and the limits taken from them."""
    arcs, slews, loads = out["arcs"], out["slews"], out["loads"]
    cap0, _ = limits(arcs, fn["outputs"], slews, loads)
    why = None if out.get("error") else physical(arcs, slews, loads, cap0)
    if why:
        out["error"] = f"its tables are not physical: {why}"
    monotonic(arcs)
    out["max_capacitance"], out["max_transition"] = limits(arcs, fn["outputs"], slews, loads)


def _charge(caps, pin, inrise, m, j, e, slew, win, vdd):
    """caps[pin][rise|fall]: the largest over the states of the input source's charge over its window / VDD,
    less its static current before and after the ramp's middle (a pass-transistor input may feed a DC path)."""
    half = slew / (SLEW_HI - SLEW_LO) / 2
    q = m[f"q{j}_{e % 2}"] - (m[f"qa{j}_{e % 2}"] * half + m[f"qb{j}_{e % 2}"] * (win - half))
    keep_largest(caps.setdefault(pin, {}), "rise" if inrise else "fall", abs(q) / vdd)


def keep_largest(d, key, value):
    """d[key] becomes the largest value given for it (0 before any): a figure written as the worst of its
    states or cases (a pin's capacitance, a bisection's resolution, a pulse width, a table's margin)."""
    d[key] = max(d.get(key, 0.0), value)


def pin_capacitance(fn, top, ports, net, corner, edges, slews, win, vdd, workdir, caps=None):
    """{pin: {rise, fall}}: the charge each input's ideal source delivers over its edge's window (its static
    current before and after the ramp's middle excluded) / VDD, the largest over every state of the other
    inputs, with every output at the spec's load (LOAD, 5 fF) and the input at the tables' largest
    transition.  A transmission-gate input also charges what it passes to, which its driver pays for
    (issue 24): at 5 fF, fa_tgh25's CIN is 10.5 fF against an inverter input's 2-4 fF.  At the tables' largest
    load instead (30 fF on every output, 35 fF for that CIN) OpenSTA put rca4_fa_tgh25's carry chain at
    2.1x its simulation.  One short run of every input edge in every state; caps holds pins measured
    elsewhere (a tri-state enable, on its enabling edge)."""
    caps = {p: dict(c) for p, c in (caps or {}).items()}
    lines, meas, probes = [], [], []
    t0 = win / 20
    starts = [t0, t0 + win]
    for j, s in enumerate(edges):
        ln, ms = instance(j, top, ports, fn, s["pin"], s["side"], [(0, slews[-1])], LOAD, starts, win, vdd, charge=True)
        lines += ln
        meas += ms
        probes.append(f"v(i{j})")
    deck = "\n".join([
        f"* Avens characterization: {top}, corner {corner}: the pin charge at {LOAD * 1e15:g} fF, {len(edges)} instances",
        *setup(corner, net),
        *lines, breakpoints(starts, [slews[-1]], win), *meas, saves(meas, probes),
        ".control", f"tran {win / STEPS:.9g} {starts[-1] + win:.9g}", ".endc", ".end", ""])
    m, _ = ngspice.simulate(deck, workdir, f"pins_{corner}")
    for j, s in enumerate(edges):
        for e in (0, 1):
            _charge(caps, s["pin"], e == 0, m, j, e, slews[-1], win, vdd)
    return caps


def limits(arcs, outputs, slews, loads):
    """(max_capacitance per output, max_transition per input where it must be below the table's largest):
    no output may make a transition slower than max_transition (the largest input transition, what every
    input is characterized for) at a load within its max_capacitance and an input transition within its
    inputs' limits.  Each output keeps the whole input range if it can then still drive the spec's load
    (5 fF), and takes the largest load that keeps its transitions in; an output that cannot (a
    transmission-gate output follows a slow input edge, whatever it drives) keeps the largest input
    transition at which it can, as the max_transition of the inputs whose edges it would pass on slower.
    max_capacitance is None where even the fastest input transition leaves no load."""
    lim = max(slews)
    cap, tr = {}, {}
    for o in outputs:
        mine = [a for a in arcs if a["out"] == o]

        def worst(k, li, pins=None):
            return max((a[n][s][li] for a in mine if pins is None or a["pin"] in pins
                        for n in ("rise_transition", "fall_transition") for s in range(k + 1)), default=0.0)

        def largest(k):
            ok = None
            for li in range(len(loads)):
                if worst(k, li) > lim:
                    break
                ok = li
            return ok
        best = None
        for k in range(len(slews) - 1, -1, -1):
            li = largest(k)
            if li is not None and (loads[li] >= LOAD - 1e-18 or k == 0):
                best = (k, li)
                break
        if best is None:
            cap[o] = None
            continue
        k, li = best
        cap[o] = loads[li]
        for a in mine:
            if any(a[n][s][x] > lim for n in ("rise_transition", "fall_transition")
                   for s in range(k + 1, len(slews)) for x in range(li + 1)):
                tr[a["pin"]] = min(tr.get(a["pin"], lim), slews[k])
    return cap, tr


def physical(arcs, slews, loads, maxcap):
    """Why the tables are no timing view, or None (issue 24): every transition positive, and an output
    that cannot drive the spec's load (5 fF) within max_transition has no usable table.  A table that
    falls with the load is no error here: a transmission-gate output really does (fa_tgh21 COUT rising
    after A rises at 5 ns, avens_s8 tt: 350, 366, 248 and 484 ns at 0.5, 2, 5 and 12 fF, its 20-80% edge
    two-phased; a run with 10x the time points gives the same within 0.4%), so monotonic() writes every
    table as the largest value at that load or a lighter one: it grows with the load, and it is never
    optimistic (where that is more than the tolerance slow, the independent bench says so)."""
    for o, cap in maxcap.items():
        if cap is None or cap < LOAD - 1e-18:
            return (f"output {o} cannot drive {LOAD * 1e15:g} fF within max_transition {max(slews) * 1e9:g} ns at the "
                    f"fastest input transition (its largest usable load: {'none' if cap is None else f'{cap * 1e15:g} fF'})")
    for a in arcs:
        for n in TABLES:
            for si, row in enumerate(a[n]):
                if n.endswith("transition") and min(row) <= 0:
                    return f"{a['pin']}->{a['out']} {n}: a transition of {min(row) * 1e9:.4g} ns at {slews[si] * 1e9:g} ns"
    return None


def monotonic(arcs):
    """The delay and transition tables written as the largest value at each load or a lighter one, so they
    grow with the load and are never optimistic (physical()); the largest such rise, over the measured
    value, is kept per arc as `monotonic_margin` (fa_tgh21 COUT: 48%)."""
    for a in arcs:
        margin = 0.0
        for n in TABLES:
            new = [[max(row[:li + 1]) for li in range(len(row))] for row in a[n]]
            margin = max([margin] + [x / y - 1 for rn, ro in zip(new, a[n]) for x, y in zip(rn, ro) if y > 0])
            a[n] = new
        keep_largest(a, "monotonic_margin", margin)


def short_resistors(pex, top, out):
    """A copy of the R+C extraction with every resistor shorted (its two nodes merged, the port name kept):
    the capacitances stay.  What the tables and the setup/hold bisection simulate: at 0.5 V a device
    carries tens of nA, so its resistance is some MOhm against the wiring's kOhm at most, and the wiring's
    RC (ps) is far below the edges (tens of ns), while each resistor's extra node costs every instance
    of a deck (fa_ptl8r: 520 resistors).  xor2's tables at avens_s8 tt on both netlists agree within
    0.03%; tests/test_views.py compares both netlists' setup and hold at one table point, and the
    independent bench re-measures every table on the full R+C extraction."""
    text = Path(pex).read_text().replace("\n+", " ")
    ports = subckt_ports(pex, top)
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    lines = text.splitlines()
    for line in lines:
        f = line.split()
        if f and f[0].upper().startswith("R") and len(f) >= 4:
            a, b = find(f[1]), find(f[2])
            if a != b:
                if b in ports:
                    a, b = b, a
                parent[b] = a
    keep = []
    for line in lines:
        f = line.split()
        if f and f[0].upper().startswith("R") and len(f) >= 4:
            continue
        if f and f[0][0].upper() in "XC" and not line.startswith("."):
            n = 5 if f[0][0].upper() == "X" else 3
            f = [f[0]] + [find(t) for t in f[1:n]] + f[n:]
            if f[0][0].upper() == "C" and f[1] == f[2]:
                continue
            line = " ".join(f)
        keep.append(line)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(keep) + "\n")
    return Path(out).resolve()


def leakage_instances(fn, ports, top, vdd, stop):
    """One static instance per input state; its supply current averaged over the last part of the run
    (the state has then held for the whole run, so this is its DC point): (lines, meas, states).  A
    sequential cell holds either value in a state that does not set it, and which one the DC point takes
    followed the extraction's element order (a closed dlxtp_1 with D=1 leaked 0.76 pW in one build and
    0.62 in the next): it gets one instance with Q set to 0 and one with Q set to 1 (.nodeset), and
    leakage() takes their mean."""
    states = complemented(fn, gray_vectors(independent(fn))[:-1])
    held = (0, 1) if fn.get("sequential") else (None,)
    lines, meas = [], []
    for k, v in enumerate(states):
        for h in held:
            n = f"{k}" if h is None else f"{k}q{h}"
            node = {"VPWR": f"lp{n}", "VPB": f"lp{n}", "VGND": "0", "VNB": "0"}
            lines.append(f"VL{n} lp{n} 0 {vdd}")
            for p in fn["inputs"]:
                node[p] = f"lp{n}" if v[p] else "0"
            for o in fn["outputs"]:
                node[o] = f"lo{n}_{o}"
                lines.append(f"CLL{n}_{o} lo{n}_{o} 0 {LOAD:g}")
                if h is not None:
                    lines.append(f".nodeset v(lo{n}_{o})={vdd * h:g}")
            lines.append(f"XL{n} " + " ".join(node[p] for p in ports) + f" {top}")
            meas.append(f".meas tran l{n} AVG i(VL{n}) FROM={0.9 * stop:.9g} TO={stop:.9g}")
    return lines, meas, states


def leakage(m, states, vdd, sequential=False):
    """[[state, leakage W]] from the .meas of leakage_instances (a sequential cell's: the mean of Q held at
    0 and at 1)."""
    if not sequential:
        return [[v, -m[f"l{k}"] * vdd] for k, v in enumerate(states)]
    return [[v, -(m[f"l{k}q0"] + m[f"l{k}q1"]) / 2 * vdd] for k, v in enumerate(states)]


def _at(t, y, x):
    return y[nearest(t, x)]


def _slope(t, y, k):
    """Fritsch-Carlson slope at point k: the harmonic mean of the secants beside it (0 at an extremum), so
    the cubic between two points stays monotonic where the samples are."""
    if k <= 0 or k >= len(t) - 1:
        k0, k1 = (0, 1) if k <= 0 else (len(t) - 2, len(t) - 1)
        return (y[k1] - y[k0]) / (t[k1] - t[k0]) if t[k1] > t[k0] else 0.0
    if t[k] <= t[k - 1] or t[k + 1] <= t[k]:
        # two samples at one printed time (a window of hundreds of microseconds in the waveform's digits):
        # the secant across both neighbours
        return (y[k + 1] - y[k - 1]) / (t[k + 1] - t[k - 1]) if t[k + 1] > t[k - 1] else 0.0
    d0 = (y[k] - y[k - 1]) / (t[k] - t[k - 1])
    d1 = (y[k + 1] - y[k]) / (t[k + 1] - t[k])
    if d0 * d1 <= 0:
        return 0.0
    h0, h1 = t[k] - t[k - 1], t[k + 1] - t[k]
    w0, w1 = 2 * h1 + h0, h1 + 2 * h0
    return (w0 + w1) / (w0 / d0 + w1 / d1)


def _cross_smooth(t, y, level, t0, t1):
    """The first time in [t0, t1] that y crosses level, on a monotone cubic through the samples (a slow
    edge sampled at a geometric spacing is curved between its points: a straight line misplaces it)."""
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        if (y[i - 1] - level) * (y[i] - level) <= 0 and y[i] != y[i - 1]:
            h = t[i] - t[i - 1]
            m0, m1 = _slope(t, y, i - 1) * h, _slope(t, y, i) * h
            f = lambda u: ((2 * u ** 3 - 3 * u ** 2 + 1) * y[i - 1] + (u ** 3 - 2 * u ** 2 + u) * m0        # noqa: E731
                           + (-2 * u ** 3 + 3 * u ** 2) * y[i] + (u ** 3 - u ** 2) * m1 - level)
            lo, hi = 0.0, 1.0
            flo = f(lo)
            for _ in range(40):
                mid = (lo + hi) / 2
                fm = f(mid)
                if (fm <= 0) == (flo <= 0):
                    lo, flo = mid, fm
                else:
                    hi = mid
            return t[i - 1] + h * (lo + hi) / 2
    return None


def edge_timing(w, j, out, start, win, vdd, orise, full, what=""):
    """(delay, transition, swing) of instance j's output after input edge e.  Full-swing outputs are
    timed at 50% / 20-80% of VDD; reduced-swing ones at those fractions of the swing this edge has
    (from the level before the edge to the level at the end of its window)."""
    t, vi, vo = w["time"], w[f"v(i{j})"], w[f"v(o{j}_{out.lower()})"]
    t_a, t_b = start, start + win
    lo, hi = (0.0, vdd) if full else sorted((_at(t, vo, t_a), _at(t, vo, t_b - win / 100)))
    if hi - lo < 0.2 * vdd:
        raise AvensError(f"{what}: instance {j} output {out} swings only {1000 * (hi - lo):.0f} mV after its input edge")
    tin = _cross(t, vi, vdd / 2, t_a, t_b)
    mid, a, b = lo + 0.5 * (hi - lo), lo + SLEW_LO * (hi - lo), lo + SLEW_HI * (hi - lo)
    tout = _cross_smooth(t, vo, mid, t_a, t_b)
    ta, tb = (_cross_smooth(t, vo, a, t_a, t_b), _cross_smooth(t, vo, b, t_a, t_b))
    if None in (tin, tout, ta, tb):
        raise AvensError(f"{what}: instance {j} output {out} does not cross {lo:.3f}-{hi:.3f} V after its input edge")
    return tout - tin, abs(tb - ta), hi - lo


def disable_instance(j, top, ports, fn, pin, side, out, slew, t_e, vdd):
    """Instance j of a three-state disable edge: `pin` falls at t_e from enabling to releasing `out`, the
    other inputs at `side`, the output held at VDD / 2 by a source whose current (v(io<j>), nA) is the
    driver's; every other output at the spec's load."""
    lines, node = _supplies(j, side, vdd)
    lines += [f"VO{j} o{j}_{out} 0 {vdd / 2:g}", f"HO{j} io{j} 0 VO{j} 1e9"]
    node[pin] = f"i{j}"
    for o in fn["outputs"]:
        node[o] = f"o{j}_{o}"
        if o != out:
            lines.append(f"CL{j}_{o} o{j}_{o} 0 {LOAD:g}")
    ramp = slew / (SLEW_HI - SLEW_LO)
    lines.append(f"VI{j} i{j} 0 PWL(0 {vdd} {t_e:.9g} {vdd} {t_e + ramp:.9g} 0)")
    lines.append(f"XC{j} " + " ".join(node[p] for p in ports) + f" {top}")
    return lines, []


def disable_delay(w, j, start, slew, win, what=""):
    """A three-state disable delay: from the input's 50% point to the time the driver's current into the
    output held at VDD / 2 has fallen to DISABLED (10%) of its value before the edge (the output released)."""
    t, i = w["time"], w[f"v(io{j})"]
    i0 = _at(t, i, start - win / 1000)
    if abs(i0) < 1e-9:
        raise AvensError(f"{what}: the driver carries no current before its disable edge")
    r = [x / i0 for x in i]
    # the last time it falls through DISABLED: the input edge's own coupling moves the current too
    last = max((k for k in range(len(t)) if start <= t[k] <= start + win and r[k] >= DISABLED), default=None)
    tout = None if last is None else _cross_smooth(t, r, DISABLED, t[last], start + win)
    if tout is None:
        raise AvensError(f"{what}: the driver's current does not fall to {DISABLED:.0%} after its disable edge")
    return tout - (start + slew / (SLEW_HI - SLEW_LO) / 2)


def breakpoints(starts, slews, win):
    """A source that only places time points: across each input ramp (RAMP_POINTS), then after the edge's
    middle at a spacing that grows with the time since it (GROWTH), from a tenth of its transition.  The simulator must land on
    each, so a fast output edge is sampled finely and a slow one no more than it needs (the simulator's
    own step control lets a smooth subthreshold edge pass in a few steps)."""
    ts = set()
    for e, start in enumerate(starts):
        slew = slews[e // 2]
        ramp = slew / (SLEW_HI - SLEW_LO)
        mid = start + ramp / 2
        ts.add(start)
        ts.update(start + ramp * k / RAMP_POINTS for k in range(RAMP_POINTS + 1) if RAMP_POINTS)   # the output moves during a slow ramp
        dt = slew / 10
        while mid + dt < start + win:
            ts.add(mid + dt)
            dt *= GROWTH
    return "VBRK brk 0 PWL(0 0 " + " ".join(f"{t:.9g} 0" for t in sorted(ts) if t > 0) + ")\nRBRK brk 0 1e6"


def _when(side):
    return " ".join(f"{p}={x}" for p, x in sorted(side.items())) or "-"


def window(fn, corner, slews, loads=None):
    """Time each input edge is given: the slowest ramp, plus the cell's vector period (made for the spec's
    5 fF) twice, times the largest load over 5 fF.  An edge into 30 fF takes up to 6x the time: with the
    period twice alone, inv_1's, buf_1's and clkbuf_1's outputs (a 200 ns period at tt) were still moving
    at the end of the slowest edge's window into 30 fF (the supply still carrying 1 nA against 9 pA
    settled), and that edge's internal energy read -0.37 fJ against the bench's 0.44."""
    return 2 * fn["period"][corner] * max(1.0, max(loads or LOADS) / LOAD) + max(slews) / (SLEW_HI - SLEW_LO)

def _supplies(j, side, vdd):
    """Instance j's supply (VD<j>, what the tables' energy is read from) and the source of its inputs held
    high (VH<j>: another cell drives them, so what an output edge couples into their gates is no energy of
    this cell's supply): (lines, {port: node}) with the power pins and the held inputs."""
    node = {"VPWR": f"p{j}", "VPB": f"p{j}", "VGND": "0", "VNB": "0"}
    node.update({k: f"h{j}" if x else "0" for k, x in side.items()})
    return [f"VD{j} p{j} 0 {vdd}", f"VH{j} h{j} 0 {vdd}"], node


def instance(j, top, ports, fn, pin, side, edges, cl, starts, win, vdd, charge=False, enable=None):
    """Netlist and .meas lines of instance j: for each (k, slew) of `edges` the input `pin` (an ideal ramp,
    pass-transistor and transmission-gate inputs included) ramps up in window 2k and down in window 2k + 1
    (`starts`), with the other inputs held at `side` and load cl on every output (or cl[out]).  Measures e<j>_<w> (supply
    charge in window w) and, if `charge`, q<j>_<0|1> (the input source's charge over the last transition's
    rising and falling window) with qa/qb, its current at the window's start and end; delay and transition
    come from the waveforms v(i<j>), v(o<j>_<out>).  enable = (out, sign, lead): a tri-state enable
    edge, timed on its enabling edge only, the output held at the other level until `lead` before it."""
    (lines, node), meas = _supplies(j, side, vdd), []
    node[pin] = f"i{j}"
    for o in fn["outputs"]:
        node[o] = f"o{j}_{o}"
        lines.append(f"CL{j}_{o} o{j}_{o} 0 {(cl[o] if isinstance(cl, dict) else cl):g}")
    pts, level = [(0.0, 0.0)], 0.0
    if enable:
        # the output starts released at the other level, as on a tri-state bus: held there by a switch to
        # a source (a keeper) until `lead` before the edge, the cell released and its side inputs at the
        # arc's state all along
        out, sign, lead = enable
        (k, _), = edges
        t_e = starts[2 * k]
        lines += [f"VP{j} pre{j} 0 {vdd if sign < 0 else 0.0}", f"VK{j} k{j} 0 PWL(0 {vdd} {t_e - lead:.9g} {vdd} "
                  f"{t_e - lead + 1e-9:.9g} 0)", f"SK{j} o{j}_{out} pre{j} k{j} 0 keeper"]
    windows = [e for k, _ in edges for e in (2 * k, 2 * k + 1) if not (enable and e % 2)]
    for k, slew in edges:
        ramp = slew / (SLEW_HI - SLEW_LO)
        for e in (2 * k, 2 * k + 1):
            if e not in windows:
                continue
            new = vdd if e % 2 == 0 else 0.0
            pts += [(starts[e], level), (starts[e] + ramp, new)]
            level = new
    lines.append(f"VI{j} i{j} 0 PWL(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in pts) + ")")
    lines.append(f"XC{j} " + " ".join(node[p] for p in ports) + f" {top}")
    kmax = max(k for k, _ in edges)
    for e in windows:
        # the supply's charge over the window, and its current at the window's start and end (the static
        # current of the state before and after the edge: leakage, booked apart from the internal energy)
        meas += [f".meas tran e{j}_{e} INTEG i(VD{j}) FROM={starts[e]:.9g} TO={starts[e] + win:.9g}",
                 f".meas tran sa{j}_{e} FIND i(VD{j}) AT={starts[e]:.9g}",
                 f".meas tran sb{j}_{e} FIND i(VD{j}) AT={starts[e] + win - win / 1000:.9g}"]
        if charge and e // 2 == kmax:
            a, b = starts[e], starts[e] + win
            meas += [f".meas tran q{j}_{e % 2} INTEG i(VI{j}) FROM={a:.9g} TO={b:.9g}",
                     f".meas tran qa{j}_{e % 2} FIND i(VI{j}) AT={a:.9g}",
                     f".meas tran qb{j}_{e % 2} FIND i(VI{j}) AT={b - win / 1000:.9g}"]
    return lines, meas


def setup(corner, net):
    """The lines every characterization deck starts with: the corner's models, the netlist, its options."""
    return [f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {model(corner)}", f".include {net}",
            f".option temp={temp(corner)} tnom=25", ".option gmin=1e-15", ".options klu", f".options trtol={TRTOL} {OPTIONS}"]


def saves(meas, probes):
    """A `.save` of what the run reads: the probes and every vector a .meas line names.  Without it ngspice
    keeps every node of every instance in memory (4.4 GB for a full adder's 60 instances)."""
    import re
    vecs = set(probes)
    for line in meas:
        vecs.update(m.lower() for m in re.findall(r"\b[iv]\([^()]+\)", line))
    return ".save " + " ".join(sorted(vecs))


def _grid(slews, loads):
    return [[None] * len(loads) for _ in slews]


def run(cell, lib, corner):
    """Characterize and keep the result in build/<lib>/<cell>/char/<corner>.json.  The fresh tables are
    checked at an off-grid point (self_check); a cell they miss by more than 10% gets no timing (dont_use,
    with the number).  Beyond the proof's corners
    a cell whose tables cannot be measured (e.g. tinv at ff and tt 100 C: its released output leaks to the
    driven level before the enable edge, so the edge has nothing to time) is kept with that reason and goes
    into the corner's Liberty as dont_use; at tt and ss the run fails, as before."""
    try:
        data = characterize(cell, lib, corner)
    except AvensError as e:
        if corner in PROOF:
            raise
        data = {"cell": cell, "lib": lib, "corner": corner, "temp": temp(corner), "check": function(cell)["check"],
                "error": f"not characterized at {corner}: {e}"}
    if data.get("arcs") and not data.get("error") and not data.get("sequential"):
        # a table that its own cell misses between grid points is no timing view: dont_use, with the number
        rows = self_check(cell, lib, corner, data)
        data["self_check"] = rows
        bad = worst_spot(rows)
        if bad and not spot_ok(bad[4]):
            data["error"] = (f"its tables miss the cell between grid points: {bad[0]} {bad[1]} simulated "
                             f"{bad[2] * 1e9:.4g} ns, interpolated {bad[3] * 1e9:.4g} ns ({bad[4]:.1%} > {SPOT:.0%}, SPEC 6)")
    p = ROOT / "build" / lib / cell / "char" / f"{corner}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(data, indent=1))
    return p


def worst_spot(rows):
    """The self check's row farthest from its table (the largest relative error), or None."""
    return max(rows, key=lambda r: r[4], default=None)


def bilinear(xs, ys, v, x, y):
    """Bilinear interpolation (and extrapolation from the edge cells) in a table v[i][j] on axes xs, ys."""
    import numpy as np
    a = min(max(int(np.searchsorted(xs, x)) - 1, 0), len(xs) - 2)
    b = min(max(int(np.searchsorted(ys, y)) - 1, 0), len(ys) - 2)
    fx, fy = (x - xs[a]) / (xs[a + 1] - xs[a]), (y - ys[b]) / (ys[b + 1] - ys[b])
    return ((1 - fx) * (1 - fy) * v[a][b] + fx * (1 - fy) * v[a + 1][b]
            + (1 - fx) * fy * v[a][b + 1] + fx * fy * v[a + 1][b + 1])


def spot_point(corner):
    """The off-grid point of the spot check: between the 2nd and 3rd transition and the 3rd and 4th load."""
    s0, l0 = table_slews(corner), LOADS
    return (s0[1] * s0[2]) ** 0.5, (l0[2] * l0[3]) ** 0.5


def _off_grid(cell, lib, corner, workdir, lookup):
    """Every arc of the cell re-simulated at spot_point, beside lookup(arc, kind, slew, load) (s, or None for
    no table): (the characterization at that point, [(arc, kind, simulated s, table s, relative error)])."""
    slew, load = spot_point(corner)
    d = characterize(cell, lib, corner, workdir=workdir, slews=[slew], loads=[load])
    rows = []
    for arc in d.get("arcs", []):
        for kind in ("cell_rise", "cell_fall"):
            sim = arc[kind][0][0]
            tab = None if sim is None else lookup(arc, kind, slew, load)
            if tab is not None:
                rows.append((f"{arc['pin']}->{arc['out']}", kind, sim, tab, abs(tab - sim) / sim))
    return d, rows


def self_check(cell, lib, corner, data, workdir=None):
    """SPEC 6 on the fresh tables: every arc re-simulated at the off-grid point within 10% of their
    interpolation; [(arc, kind, simulated s, interpolated s, relative error)].  workdir: the simulation's
    folder (build/<lib>/<cell>/spot/self_<corner> unless given)."""
    refs = {(a["pin"], a["out"], a["kind"], a["sense"]): a for a in data.get("arcs", [])}

    def lookup(arc, kind, slew, load):
        ref = refs.get((arc["pin"], arc["out"], arc["kind"], arc["sense"]))
        if ref is None:
            raise AvensError(f"{lib}__{cell}: the off-grid run found arc {arc['pin']}->{arc['out']} the tables lack")
        grid = ref[kind]
        if any(v is None for row in grid for v in row):
            return None
        return bilinear(data["slews"], data["loads"], grid, slew, load)
    workdir = ROOT / "build" / lib / cell / "spot" / f"self_{corner}" if workdir is None else workdir
    return _off_grid(cell, lib, corner, workdir, lookup)[1]
