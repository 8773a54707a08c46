"""NLDM characterization of one cell in one slice at one corner, from its Magic R+C extraction.

One ngspice run per cell and corner: every table point of every arc is its own instance of the
extracted cell in the same deck (own VDD source, own input ramp, own load), so the PDK models load
once and the run is one transient.  Each instance ramps the arc's input up and, one window later,
down again, with the side inputs held at the state that sensitizes the arc.

Conventions (written into the Liberty header):
- delay from 50% of the input ramp to 50% of the output swing; transition 20%-80% of the swing;
  the input ramp is linear and its 20%-80% time is the table's input transition;
- reduced-swing outputs are timed at their real levels: 50% / 20% / 80% of the swing of each edge,
  from the level before it to the level at the end of its window;
- internal energy per output transition: what the instance's VDD delivers in the window, less the
  load's C * VDD * dV on a rising output (what the timer books as switching energy), averaged into
  rise_power / fall_power by output direction;
- input capacitance: the charge the input source delivers over the ramp window divided by VDD, at
  the middle load and transition;
- inputs that reach a transistor's source or drain (pass-transistor inputs) do not look like a gate:
  such a pin is driven by the library's own extracted inv_2, whose input gets the ramp; the table's
  input transition is then the ramp at the inverter's input and the delay is timed from the pin.
"""
import itertools
import json
from pathlib import Path

from . import AvensError, ROOT
from .cells import function
from .corners import PROOF, factor, model, pace, temp
from .checks import LOAD, VDD, _cross, complemented, gray_vectors, independent, subckt_ports
from .verify import icarus, ngspice
from .verify._run import pdk_root

# table indices.  Transitions (20-80%) from a strong inv_4 edge to an inv_1 edge into a big load;
# loads from one input (about 1 fF) to a wire plus about 20 inputs.  ss is about 6x slower than tt;
# the other corners take their pace's (table_slews).
SLEW = {"tt": [5e-9, 20e-9, 80e-9, 320e-9, 1280e-9], "ss": [30e-9, 120e-9, 480e-9, 1920e-9, 7680e-9]}
LOADS = [0.5e-15, 2e-15, 5e-15, 12e-15, 30e-15]
SLEW_LO, SLEW_HI = 0.2, 0.8
STEPS = 10           # the longest time step is the edge window / STEPS (breakpoints() sets the fine ones)
TRTOL = 7
OPTIONS = ""          # e.g. "bypass=1": twice as fast, but internal energy off by up to 20%
GROWTH = 1.1         # time points after each input edge at geometric spacing: 10% of the time since the edge
# (against a run at 1/2000 of the window: delays within 2%, transitions within 8% on maj3)


def table_slews(corner):
    """The input transitions of a corner's tables: its pace's (tt or ss) times its factor (avens/corners.py)."""
    return [s * factor(corner) for s in SLEW[pace(corner)]]


def truth_table(cell, fn, workdir):
    """[(vector dict, outputs dict)] for every input vector, from the Verilog model."""
    vecs = [dict(zip(fn["inputs"], bits)) for bits in itertools.product((0, 1), repeat=len(fn["inputs"]))]
    outs = icarus.expected(cell, fn["inputs"], fn["outputs"], vecs, Path(workdir) / "model")
    return list(zip(vecs, outs))


def find_arcs(cell, fn, table, sim=None):
    """Arcs (input -> output) with the side state that sensitizes them: the state whose delay was worst in
    the vector simulation (else the first).
    Returns [{pin, out, sense, kind, states: [(side dict, sign)]}]; sign +1: output follows the input.
    A tri-state output's enable arc gets a state for each driven level."""
    tt = {tuple(v[i] for i in fn["inputs"]): o for v, o in table}
    worst = {}
    for d, i, _, o, _, v in (sim or {}).get("arcs", []):
        key = (i, o, tuple(sorted((k, x) for k, x in v.items() if k != i)))
        worst[key] = max(worst.get(key, 0), d)
    arcs = []
    for i in fn["inputs"]:
        for o in fn["outputs"]:
            pos, neg, enable = [], [], []
            for v, _ in table:
                if v[i] != 0:
                    continue
                side = {k: x for k, x in v.items() if k != i}
                lo = tt[tuple({**side, i: 0}[k] for k in fn["inputs"])][o]
                hi = tt[tuple({**side, i: 1}[k] for k in fn["inputs"])][o]
                if lo in (0, 1) and hi in (0, 1) and lo != hi:
                    (pos if hi == 1 else neg).append(side)
                elif lo == "z" and hi in (0, 1):
                    enable.append((side, +1 if hi == 1 else -1))
            rank = lambda s: -worst.get((i, o, tuple(sorted(s.items()))), 0)
            if enable:
                states = [(sorted([s for s, g in enable if g == g0], key=rank)[0], g0)
                          for g0 in (+1, -1) if any(g == g0 for _, g in enable)]
                # for each driven level, a side state that drives the other one (what the bus held before)
                other = {str(g0): next(s for s, g in enable if g == -g0) for _, g0 in states}
                arcs.append({"pin": i, "out": o, "sense": "non_unate", "kind": "three_state_enable", "states": states,
                             "other": other})
            elif pos or neg:
                sense = "positive_unate" if not neg else "negative_unate" if not pos else "non_unate"
                # one state per arc: the worst of the vector simulation.  A non-unate arc (an XOR input)
                # gives both output edges from one state, so its table is that state's
                cands = sorted([(s, +1) for s in pos] + [(s, -1) for s in neg], key=lambda c: rank(c[0]))
                states = [cands[0]]
                arcs.append({"pin": i, "out": o, "sense": sense, "kind": "combinational", "states": states})
    return arcs


def diffusion_pins(netlist, top):
    """Pins of the extracted cell that reach a device's source or drain (pass-transistor inputs)."""
    ports = set(subckt_ports(netlist, top))
    text = Path(netlist).read_text().replace("\n+", " ")
    hit = set()
    for line in text.splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and "sky130_fd_pr__" in line:
            for t in (f[1], f[3]):
                hit.add(t.split(".")[0])
    return {p for p in ports if p in hit and p not in ("VPWR", "VGND", "VPB", "VNB")}


def characterize(cell, lib, corner, workdir=None, vdd=VDD, slews=None, loads=None):
    """Run the tables for every arc of the cell; returns a dict that avens.export.liberty writes."""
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
    sim = sim_all.get(corner)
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
        sim = at["sim"].get(corner)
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
        return out
    sim = dict(sim or {})
    sim["swing"] = fn.get("swing", "full")
    table = truth_table(cell, fn, workdir)
    out["truth"] = [[v, o] for v, o in table]
    arcs = find_arcs(cell, fn, table, sim)
    slews = slews or table_slews(corner)
    loads = loads or LOADS
    driven = diffusion_pins(pex, top)
    drv = None
    if driven:
        drv = ROOT / "build" / lib / "inv_2" / "pex" / f"{lib}__inv_2_pex.spice"
        if not drv.exists():
            raise AvensError(f"{top} has pass-transistor inputs ({', '.join(sorted(driven))}); "
                             f"the driver {lib}__inv_2 is not extracted yet")
    ports = subckt_ports(pex, top)
    win = window(fn, corner, slews)
    t0 = win / 20
    starts = [t0 + k * win for k in range(2 * len(slews))]       # edge k: slew k // 2, input rising if k even
    lines, meas, inst, probes = [], [], [], []
    for a, arc in enumerate(arcs):
        for s, (side, sign) in enumerate(arc["states"]):
            # a three-state enable edge is timed once per instance (its output must start released at the
            # other level); every other arc's instance runs all transitions, each edge in its own window
            groups = [[si] for si in range(len(slews))] if arc["kind"] == "three_state_enable" else [list(range(len(slews)))]
            for sis in groups:
                for li, cl in enumerate(loads):
                    j = len(inst)
                    inst.append({"arc": a, "state": s, "sign": sign, "slews": sis, "load": li})
                    probes += [f"v(i{j})", f"v(o{j}_{arc['out']})"]
                    ln, ms = instance(j, top, ports, fn, arc, side, sign, [(si, slews[si]) for si in sis], cl,
                                      starts, win, vdd, driven, lib, charge=li == len(loads) // 2)
                    lines += ln
                    meas += ms
    stop = starts[-1] + win
    leak_lines, leak_meas, states = leakage_instances(fn, ports, top, vdd, stop)
    lines += leak_lines
    meas += leak_meas
    deck = "\n".join([
        f"* Avens characterization: {top}, corner {corner}, VDD={vdd} V, {temp(corner)} C, "
        f"{len(inst)} instances ({len(arcs)} arcs x states x {len(slews)} transitions x {len(loads)} loads)",
        f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {model(corner)}",
        f".include {pex}", *([f".include {drv}"] if drv else []),
        f".option temp={temp(corner)} tnom=25", ".option gmin=1e-15", ".options klu", f".options trtol={TRTOL} {OPTIONS}",
        *lines, breakpoints(starts, slews, win), *meas, ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {win / STEPS:.6g} {stop:.6g}", "wrdata wave.txt " + " ".join(probes), ".endc", ".end", ""])
    m, _ = ngspice.simulate(deck, workdir, f"char_{corner}")
    w = ngspice.read_wave(workdir / "wave.txt")
    tables = []
    for a, arc in enumerate(arcs):
        t = {"pin": arc["pin"], "out": arc["out"], "sense": arc["sense"], "kind": arc["kind"],
             "when": [side for side, _ in arc["states"]],
             "cell_rise": _grid(slews, loads), "cell_fall": _grid(slews, loads),
             "rise_transition": _grid(slews, loads), "fall_transition": _grid(slews, loads),
             "rise_power": _grid(slews, loads), "fall_power": _grid(slews, loads)}
        for j, it in enumerate(inst):
            if it["arc"] != a:
                continue
            cl = loads[it["load"]]
            for si in it["slews"]:
                for e in (2 * si, 2 * si + 1):
                    if arc["kind"] == "three_state_enable" and e % 2:
                        continue
                    orise = (it["sign"] > 0) == (e % 2 == 0)
                    key = "rise" if orise else "fall"
                    delay, trans, swing = edge_timing(w, j, arc["out"], starts[e], win, vdd, orise,
                                                      full=fn.get("swing", "full") == "full", what=f"{top} {corner}")
                    energy = -m[f"e{j}_{e}"] * vdd - (cl * vdd * swing if orise else 0.0)
                    for name, val in ((f"cell_{key}", delay), (f"{key}_transition", trans),
                                      (f"{key}_power", energy)):
                        row, was = t[name][si], t[name][si][it["load"]]
                        if was is None:
                            row[it["load"]] = val
                        elif name.endswith("_power"):       # two sensitizing states (non-unate): their mean
                            row[it["load"]] = (was + val) / 2
                        else:                               # timing: the worse of the two
                            row[it["load"]] = max(was, val)
        for name in list(t):
            if isinstance(t[name], list) and t[name] and isinstance(t[name][0], list):
                if any(v is None for row in t[name] for v in row):
                    raise AvensError(f"{top} {corner}: arc {arc['pin']}->{arc['out']} has no {name} at some table point")
        tables.append(t)
    out["arcs"] = tables
    if fn.get("swing") == "reduced":
        # SPEC 4.3 on every arc edge, not only on the Gray cycle's transitions: at 5 fF the level an edge
        # settles to within its window must be within 20% of its rail
        bad = []
        for j, it in enumerate(inst):
            if abs(loads[it["load"]] - LOAD) > 1e-18:
                continue
            arc = arcs[it["arc"]]
            for si in it["slews"]:
                for e in (2 * si, 2 * si + 1):
                    orise = (it["sign"] > 0) == (e % 2 == 0)
                    v = _at(w["time"], w[f"v(o{j}_{arc['out'].lower()})"], starts[e] + win * 0.99)
                    if (orise and v < 0.8 * vdd) or (not orise and v > 0.2 * vdd):
                        bad.append(f"{arc['pin']}{'r' if e % 2 == 0 else 'f'}->{arc['out']} at "
                                   f"{_when(arcs[it['arc']]['states'][it['state']][0])}: {v:.3f} V")
        if bad:
            out["error"] = f"reduced-swing level beyond 20% of the rail on an arc edge (every edge, not only the Gray cycle's): {bad[0]}"
            out["level_fails"] = sorted(set(bad))
    caps = {}
    for j, it in enumerate(inst):
        pin = arcs[it["arc"]]["pin"]
        for e in (0, 1):
            if f"q{j}_{e}" in m:
                caps.setdefault(pin, {}).setdefault("rise" if e == 0 else "fall", abs(m[f"q{j}_{e}"]) / vdd)
    for p in fn["inputs"]:
        if p not in caps:
            raise AvensError(f"{top} {corner}: no arc from input {p}, so no capacitance measured")
    out["capacitance"] = caps
    out["driven_pins"] = sorted(driven)
    out["leakage"] = [[v, -m[f"l{k}"] * vdd] for k, v in enumerate(states)]
    out["slews"], out["loads"] = list(slews), list(loads)
    return out


def leakage_instances(fn, ports, top, vdd, stop):
    """One static instance per input state; its supply current averaged over the last part of the run
    (the state has then held for the whole run, so this is its DC point): (lines, meas, states)."""
    states = complemented(fn, gray_vectors(independent(fn))[:-1])
    lines, meas = [], []
    for k, v in enumerate(states):
        node = {"VPWR": f"lp{k}", "VPB": f"lp{k}", "VGND": "0", "VNB": "0"}
        lines.append(f"VL{k} lp{k} 0 {vdd}")
        for p in fn["inputs"]:
            node[p] = f"lp{k}" if v[p] else "0"
        for o in fn["outputs"]:
            node[o] = f"lo{k}_{o}"
            lines.append(f"CLL{k}_{o} lo{k}_{o} 0 {LOAD:g}")
        lines.append(f"XL{k} " + " ".join(node[p] for p in ports) + f" {top}")
        meas.append(f".meas tran l{k} AVG i(VL{k}) FROM={0.9 * stop:.6g} TO={stop:.6g}")
    return lines, meas, states


def _at(t, y, x):
    n = min(range(len(t)), key=lambda k: abs(t[k] - x))
    return y[n]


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
    tout = _cross(t, vo, mid, t_a, t_b)
    ta, tb = (_cross(t, vo, a, t_a, t_b), _cross(t, vo, b, t_a, t_b))
    if None in (tin, tout, ta, tb):
        raise AvensError(f"{what}: instance {j} output {out} does not cross {lo:.3f}-{hi:.3f} V after its input edge")
    return tout - tin, abs(tb - ta), hi - lo


def breakpoints(starts, slews, win):
    """A source that only places time points: after each input edge, at a spacing that grows with the
    time since the edge's middle (GROWTH), from a tenth of its transition.  The simulator must land on
    each, so a fast output edge is sampled finely and a slow one no more than it needs (the simulator's
    own step control lets a smooth subthreshold edge pass in a few steps)."""
    ts = set()
    for e, start in enumerate(starts):
        slew = slews[e // 2]
        mid = start + slew / (SLEW_HI - SLEW_LO) / 2
        ts.add(start)
        dt = slew / 10
        while mid + dt < start + win:
            ts.add(mid + dt)
            dt *= GROWTH
    return "VBRK brk 0 PWL(0 0 " + " ".join(f"{t:.9g} 0" for t in sorted(ts) if t > 0) + ")\nRBRK brk 0 1e6"


def _when(side):
    return " ".join(f"{p}={x}" for p, x in sorted(side.items())) or "-"


def window(fn, corner, slews):
    """Time each input edge is given: the cell's vector period twice, plus the slowest ramp."""
    return 2 * fn["period"][corner] + max(slews) / (SLEW_HI - SLEW_LO)


def instance(j, top, ports, fn, arc, side, sign, edges, cl, starts, win, vdd, driven, lib, charge=False):
    """Netlist and .meas lines of instance j: for each (k, slew) of `edges` the arc's input ramps up in
    window 2k and down in window 2k + 1 (`starts`), with the side inputs at `side` and load cl on the
    arc's output (5 fF on the others).  Measures e<j>_<w> (supply charge in window w) and, if `charge`,
    q<j>_<0|1> (input charge over the middle transition's rise and fall); delay and transition come
    from the waveforms v(i<j>), v(o<j>_<out>)."""
    lines, meas = [f"VD{j} p{j} 0 {vdd}"], []
    node = {"VPWR": f"p{j}", "VPB": f"p{j}", "VGND": "0", "VNB": "0"}
    for k, x in side.items():
        node[k] = f"p{j}" if x else "0"
    pin = arc["pin"]
    node[pin] = f"i{j}"
    for o in fn["outputs"]:
        node[o] = f"o{j}_{o}"
        lines.append(f"CL{j}_{o} o{j}_{o} 0 {cl if o == arc['out'] else LOAD:g}")
    pts, level = [(0.0, 0.0)], 0.0
    if arc["kind"] == "three_state_enable":
        # the output must start released at the other level, as a real tri-state bus does: enabled with
        # the side inputs at the other state until half a window before the edge, then released; the
        # side inputs take the arc's state a quarter window before the edge
        (k, _), = edges
        t_e = starts[2 * k]
        pts = [(0.0, vdd), (t_e - win / 2, vdd), (t_e - win / 2 + 1e-9, 0.0)]
        for p, x in side.items():
            node[p] = f"a{j}_{p}"
            v0 = vdd * arc["other"][str(sign)][p]
            lines.append(f"VA{j}_{p} a{j}_{p} 0 PWL(0 {v0} {t_e - win / 4:.6g} {v0} {t_e - win / 4 + 1e-9:.6g} {vdd * x})")
    for k, slew in edges:
        ramp = slew / (SLEW_HI - SLEW_LO)
        for e in (2 * k, 2 * k + 1):
            if arc["kind"] == "three_state_enable" and e % 2:
                continue
            new = vdd if e % 2 == 0 else 0.0
            pts += [(starts[e], level), (starts[e] + ramp, new)]
            level = new
    if pin in driven:                   # own inverter as the driver: its input ramps the other way
        pwl = " ".join(f"{t:.6g} {vdd - v:.4g}" for t, v in pts)
        lines += [f"VI{j} g{j} 0 PWL({pwl})", f"XDRV{j} s{j} g{j} 0 p{j} p{j} 0 {lib}__inv_2", f"VS{j} s{j} i{j} 0"]
        isrc = f"VS{j}"
    else:
        lines.append(f"VI{j} i{j} 0 PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")")
        isrc = f"VI{j}"
    lines.append(f"XC{j} " + " ".join(node[p] for p in ports) + f" {top}")
    for k, _ in edges:
        for e in (2 * k, 2 * k + 1):
            if arc["kind"] == "three_state_enable" and e % 2:
                continue
            meas.append(f".meas tran e{j}_{e} INTEG i(VD{j}) FROM={starts[e]:.6g} TO={starts[e] + win:.6g}")
            if charge and k == len(starts) // 4:
                meas.append(f".meas tran q{j}_{e % 2} INTEG i({isrc}) FROM={starts[e]:.6g} TO={starts[e] + win / 2:.6g}")
    return lines, meas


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
        bad = max(rows, key=lambda r: r[4], default=None)
        if bad and bad[4] > 0.10:
            data["error"] = (f"its tables miss the cell between grid points: {bad[0]} {bad[1]} simulated "
                             f"{bad[2] * 1e9:.4g} ns, interpolated {bad[3] * 1e9:.4g} ns ({bad[4]:.1%} > 10%, SPEC 6)")
    p = ROOT / "build" / lib / cell / "char" / f"{corner}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(data, indent=1))
    return p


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


def self_check(cell, lib, corner, data):
    """SPEC 6 on the fresh tables: every arc re-simulated at the off-grid point within 10% of their
    interpolation; [(arc, kind, simulated s, interpolated s, relative error)]."""
    refs = {(a["pin"], a["out"], a["kind"]): a for a in data.get("arcs", [])}

    def lookup(arc, kind, slew, load):
        ref = refs.get((arc["pin"], arc["out"], arc["kind"]))
        if ref is None:
            raise AvensError(f"{lib}__{cell}: the off-grid run found arc {arc['pin']}->{arc['out']} the tables lack")
        grid = ref[kind]
        if any(v is None for row in grid for v in row):
            return None
        return bilinear(data["slews"], data["loads"], grid, slew, load)
    return _off_grid(cell, lib, corner, ROOT / "build" / lib / cell / "spot" / f"self_{corner}", lookup)[1]
