"""Characterization of the sequential cells (dfxtp_1, dlxtp_1) at a corner, from the Magic R+C extraction.

Two ngspice runs.  The first is one transient, like avens.characterize: every table point is its own
instance of the extracted cell in one deck.
- Clock to Q (ff: CLK rising; latch: GATE rising, the latch opening): one instance per load.  After an
  init window (a clock pulse with D = 0 sets Q = 0, then D rises) each window k starts with a clock rising
  edge of the table's transition k // 2, which moves Q to the D set before it (Q rises in even windows,
  falls in odd ones); at 60% of the window the clock falls (the fastest transition) and at 80% D toggles
  (fastest transition), so the next window's edge moves Q the other way.  Delay 50%-50% from the clock,
  transition 20%-80% of Q; internal energy: VDD's over the window (clock fall and D toggle included) less
  C * VDD * dV on a rising Q.  Pin capacitance: the clock's charge over its rising and falling edges,
  D's over its edge, at the middle load, / VDD.
- Latch D to Q (transparent, GATE held high): one instance per load, D making every transition, as a
  combinational arc (avens.characterize.instance).
- Leakage: one static instance per input state (avens.characterize.leakage_instances).
The second run finds setup and hold by bisection, every table point at once, in one ngspice session
(alterparam between runs).  A constraint instance sets Q to the old value (ff: a clock pulse with D old;
latch: GATE high with D old), then moves D to the new value with its 50% point `off` after the 50% point
of the clock edge that captures (ff: CLK rising; latch: GATE falling), both at the table's transitions.
- setup: the latest `off` for which Q reaches 50% of the new level no later than 10% after its nominal
  delay (ff: clock to Q; latch: D to Q after the D edge) and ends within 10% of the new level;
  setup time = -off.
- hold: the earliest `off` for which Q stays within 10% of VDD of the old level from the clock edge to
  the end of the window; hold time = off.
Each bisection runs STEPS halvings between -R and +R, R the two edges' half ramps plus three of the
cell's slowest delay (at most SPAN edge windows), so a constraint is known to 2R / 2**STEPS (at tt
about 5 ns at the fastest transitions, 17 ns at the slowest).  The bisection runs on the extraction
with its resistors shorted (short_resistors)."""
import json
import re
from pathlib import Path

from . import AvensError, ROOT
from .characterize import SLEW_HI, SLEW_LO, _charge, short_resistors, table_slews
from .checks import LOAD, VDD, subckt_ports
from .corners import model, temp
from .verify import ngspice
from .verify._run import pdk_root

CONSTRAINT_SLEWS = (0, -1)              # the table transitions of the 2x2 constraint tables: the first and last
STEPS = 8
MAXSTEP = 25            # bisection runs: the longest time step is the edge window / MAXSTEP (no forced points)
SPAN = 0.35             # the search runs from -SPAN to +SPAN edge windows around the clock edge


def _ramp(slew):
    return slew / (SLEW_HI - SLEW_LO)


def _pwl(pts):
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


def _nodes(ports, fn, j, clk, d):
    node = {"VPWR": f"p{j}", "VPB": f"p{j}", "VGND": "0", "VNB": "0", fn["clock"]: clk}
    for p in fn["inputs"]:
        node.setdefault(p, d)
    for o in fn["outputs"]:
        node[o] = f"o{j}_{o}"
    return " ".join(node[p] for p in ports)


def clock_instances(j, top, ports, fn, slews, cl, starts, win, vdd, charge):
    """Instance j of the clock-to-Q arc: every transition, load cl (see the module docstring)."""
    fast = _ramp(min(slews))
    clk, d = [(0.0, 0.0), (0.1 * win, 0.0), (0.1 * win + fast, vdd), (0.4 * win, vdd), (0.4 * win + fast, 0.0)], \
        [(0.0, 0.0), (0.8 * win, 0.0), (0.8 * win + fast, vdd)]
    level = vdd
    for e, t in enumerate(starts):
        clk += [(t, 0.0), (t + _ramp(slews[e // 2]), vdd), (t + 0.6 * win, vdd), (t + 0.6 * win + fast, 0.0)]
        new = 0.0 if level else vdd
        d += [(t + 0.8 * win, level), (t + 0.8 * win + fast, new)]
        level = new
    (q,) = fn["outputs"]
    lines = [f"VD{j} p{j} 0 {vdd}", f"VC{j} c{j} 0 {_pwl(clk)}", f"VN{j} n{j} 0 {_pwl(d)}",
             f"CL{j}_{q} o{j}_{q} 0 {cl:g}", f"XC{j} {_nodes(ports, fn, j, f'c{j}', f'n{j}')} {top}"]
    meas = [f".meas tran e{j}_{e} INTEG i(VD{j}) FROM={t:.6g} TO={t + win:.6g}" for e, t in enumerate(starts)]
    if charge:
        k = len(starts) // 2 & ~1                 # the middle transition's rising window
        t = starts[k]
        meas += [f".meas tran qc{j}_0 INTEG i(VC{j}) FROM={t:.6g} TO={t + 0.5 * win:.6g}",
                 f".meas tran qc{j}_1 INTEG i(VC{j}) FROM={t + 0.6 * win:.6g} TO={t + 0.75 * win:.6g}",
                 f".meas tran qd{j}_0 INTEG i(VN{j}) FROM={starts[k - 1] + 0.8 * win:.6g} TO={t:.6g}",
                 f".meas tran qd{j}_1 INTEG i(VN{j}) FROM={t + 0.8 * win:.6g} TO={t + win:.6g}"]
    return lines, meas


def characterize(cell, lib, corner, fn, pex, workdir, vdd=VDD, slews=None, loads=None, constraints=True):
    """Tables of a sequential cell; the dict avens.export.liberty writes (arcs, constraints, clock limit)."""
    from .characterize import (LOADS, STEPS as TSTEPS, TRTOL, breakpoints, edge_timing, instance, leakage,
                               leakage_instances, saves, window)
    top = f"{lib}__{cell}"
    slews, loads = slews or table_slews(corner), loads or LOADS
    ports = subckt_ports(pex, top)
    win = window(fn, corner, slews)
    starts = [win + k * win for k in range(2 * len(slews))]
    (q,) = fn["outputs"]
    clk = fn["clock"]
    (dpin,) = [p for p in fn["inputs"] if p != clk]
    lines, meas, probes, inst = [], [], [], []
    for li, cl in enumerate(loads):
        j = len(inst)
        inst.append(("clock", li))
        ln, ms = clock_instances(j, top, ports, fn, slews, cl, starts, win, vdd, charge=li == len(loads) // 2)
        lines += ln
        meas += ms
        probes += [f"v(c{j})", f"v(o{j}_{q})"]
    dq = {"pin": dpin, "out": q, "sense": "positive_unate", "kind": "combinational"}
    if fn["sequential"] == "latch":                 # transparent: D to Q with GATE held high
        for li, cl in enumerate(loads):
            j = len(inst)
            inst.append(("dq", li))
            ln, ms = instance(j, top, ports, fn, dpin, {clk: 1}, list(enumerate(slews)), cl, starts, win, vdd,
                              charge=li == len(loads) // 2)
            lines += ln
            meas += ms
            probes += [f"v(i{j})", f"v(o{j}_{q})"]
    stop = starts[-1] + win
    leak_lines, leak_meas, states = leakage_instances(fn, ports, top, vdd, stop)
    deck = "\n".join([
        f"* Avens sequential characterization: {top}, corner {corner}, VDD={vdd} V, {len(inst)} instances",
        f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {model(corner)}",
        f".include {short_resistors(pex, top, Path(workdir) / f'{top}_rshort.spice')}",
        f".option temp={temp(corner)} tnom=25", ".option gmin=1e-15", ".options klu", f".options trtol={TRTOL}",
        *lines, *leak_lines, breakpoints(starts, slews, win), *meas, *leak_meas, saves(meas + leak_meas, probes),
        ".control", "set wr_singlescale",
        "set wr_vecnames", f"tran {win / TSTEPS:.6g} {stop:.6g}", "wrdata wave.txt " + " ".join(probes),
        ".endc", ".end", ""])
    m, _ = ngspice.simulate(deck, workdir, f"char_{corner}")
    w = ngspice.read_wave(Path(workdir) / "wave.txt")
    for j, (kind, _) in enumerate(inst):            # edge_timing reads the input as v(i<j>)
        if kind == "clock":
            w[f"v(i{j})"] = w[f"v(c{j})"]
    arcs = []
    for kind, pin, sense, timing in (("clock", clk, "non_unate", "rising_edge"), ("dq", dpin, "positive_unate", "combinational")):
        js = [(j, li) for j, (k, li) in enumerate(inst) if k == kind]
        if not js:
            continue
        t = {"pin": pin, "out": q, "sense": sense, "kind": timing, "when": []}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            t[name] = [[None] * len(loads) for _ in slews]
        for j, li in js:
            for e, st in enumerate(starts):
                orise = e % 2 == 0
                key = "rise" if orise else "fall"
                delay, trans, swing = edge_timing(w, j, q, st, win, vdd, orise, full=True, what=f"{top} {corner}")
                energy = -m[f"e{j}_{e}"] * vdd - (loads[li] * vdd * swing if orise else 0.0)
                for name, val in ((f"cell_{key}", delay), (f"{key}_transition", trans), (f"{key}_power", energy)):
                    t[name][e // 2][li] = val
        arcs.append(t)
    mid = [j for j, (k, li) in enumerate(inst) if k == "clock" and li == len(loads) // 2][0]
    caps = {clk: {"rise": abs(m[f"qc{mid}_0"]) / vdd, "fall": abs(m[f"qc{mid}_1"]) / vdd},
            dpin: {"rise": abs(m[f"qd{mid}_0"]) / vdd, "fall": abs(m[f"qd{mid}_1"]) / vdd}}
    for j, (kind, li) in enumerate(inst):
        # a latch's D while transparent also drives what it passes to (issue 24): the larger charge counts
        if kind == "dq" and f"q{j}_0" in m:
            for e in (2 * (len(slews) - 1), 2 * (len(slews) - 1) + 1):
                _charge(caps, dpin, e % 2 == 0, m, j, e, slews[-1], win, vdd)
    nominal = _nominal(arcs, loads)
    cons = None
    if constraints:
        cd = Path(workdir) / "constraints"
        cons = setup_hold(top, fn, short_resistors(pex, top, cd / f"{top}_rshort.spice"), ports, corner, slews, win,
                          vdd, nominal, cd)
    return {"arcs": arcs, "capacitance": caps, "constraints": cons,
            "constraint_slews": [slews[i] for i in CONSTRAINT_SLEWS] if constraints else None,
            "leakage": leakage(m, states, vdd, sequential=True),
            "slews": list(slews), "loads": list(loads)}


def _nominal(arcs, loads):
    """Delays at 5 fF per arc kind, edge and transition: the setup criterion's reference."""
    li = min(range(len(loads)), key=lambda i: abs(loads[i] - LOAD))
    return {a["kind"]: {k: [row[li] for row in a[f"cell_{k}"]] for k in ("rise", "fall")} for a in arcs}


def rshort_check(cell, lib, corner, workdir):
    """Setup and hold of D rising at the fastest transitions on the full R+C extraction and on the one with
    resistors shorted, from the characterization's own delays: ((setup, hold) full, (setup, hold) shorted)."""
    from .cells import function
    from .characterize import window
    fn, top = function(cell), f"{lib}__{cell}"
    d = ROOT / "build" / lib / cell
    data = json.loads((d / "char" / f"{corner}.json").read_text())
    pex = d / "pex" / f"{top}_pex.spice"
    ports, slews = subckt_ports(pex, top), data["slews"]
    args = (ports, corner, slews, window(fn, corner, slews), VDD, _nominal(data["arcs"], data["loads"]))
    out = []
    for name, net in (("full", pex), ("short", short_resistors(pex, top, Path(workdir) / "rshort.spice"))):
        c = setup_hold(top, fn, net, *args, Path(workdir) / name, points=[(CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0], True)])
        out.append((c["setup"]["rise"][0][0], c["hold"]["rise"][0][0]))
    return out


def setup_hold(top, fn, pex, ports, corner, slews, win, vdd, nominal, workdir, points=None):
    """Setup and hold of D to the capturing clock edge, 2x2 (D transition x clock transition) per D
    edge, by bisection (module docstring).  Returns {setup|hold: {rise|fall: grid [d slew][clk slew]}}
    (None where `points`, a list of (D slew index, clock slew index, D rising), leaves a point out)."""
    clk = fn["clock"]
    (q,) = fn["outputs"]
    ff = fn["sequential"] == "ff"
    fast = _ramp(min(slews))
    r = SPAN * win
    tc = 1.1 * win                                  # 50% point of the capturing clock edge
    tend = tc + 0.6 * win
    lines, cases = [], []
    dmax = max(v for arc in nominal.values() for vals in arc.values() for v in vals)
    for di in CONSTRAINT_SLEWS:
        for ci in CONSTRAINT_SLEWS:
            for rise in (True, False):
                if points is not None and (di, ci, rise) not in points:
                    continue
                for what in ("setup", "hold"):
                    j = len(cases)
                    old, new = (0.0, vdd) if rise else (vdd, 0.0)
                    rc, rd = _ramp(slews[ci]), _ramp(slews[di])
                    if ff:
                        c = [(0, 0), (0.1 * win, 0), (0.1 * win + fast, vdd), (0.3 * win, vdd), (0.3 * win + fast, 0),
                             (tc - rc / 2, 0), (tc + rc / 2, vdd)]
                    else:
                        c = [(0, vdd), (tc - rc / 2, vdd), (tc + rc / 2, 0)]
                    lines += [f".param off{j}=0", f"VD{j} p{j} 0 {vdd}", f"VC{j} c{j} 0 {_pwl(c)}",
                              f"VN{j} n{j} 0 PWL(0 {old} {{{tc - rd / 2:.6g}+off{j}}} {old} {{{tc + rd / 2:.6g}+off{j}}} {new})",
                              f"CL{j} o{j}_{q} 0 {LOAD:g}", f"XC{j} {_nodes(ports, fn, j, f'c{j}', f'n{j}')} {top}"]
                    key = "rise" if rise else "fall"
                    if ff:
                        chk = f"{tc + 1.1 * nominal['rising_edge'][key][ci]:.6g}"
                        at = chk
                    else:
                        chk = f"({tc + 1.1 * nominal['combinational'][key][di]:.6g} + $mid{j})"
                        at = f"{{{tc + 1.1 * nominal['combinational'][key][di]:.6g}+off{j}}}"
                    if what == "setup":        # a time point exactly at the check (the run has no forced points)
                        lines.append(f"VB{j} b{j} 0 PWL(0 0 {at} 0 {tend:.6g} 0)")
                    # the search range: both edges' half ramps and three of the slowest delay, at most SPAN windows
                    rj = min(r, rc / 2 + rd / 2 + 3 * dmax)
                    cases.append({"j": j, "di": di, "ci": ci, "rise": rise, "what": what, "chk": chk, "r": rj})
    half, lo10, hi10 = vdd / 2, 0.1 * vdd, 0.9 * vdd

    def test(cs, prefix):
        j, rise = cs["j"], cs["rise"]
        o = f"v(o{j}_{q})"
        if cs["what"] == "setup":
            return [f"{prefix}let tchk = {cs['chk']}", f"{prefix}meas tran a{j} FIND {o} AT=$&tchk",
                    f"{prefix}meas tran b{j} FIND {o} AT={tend - win / 100:.6g}",
                    f"{prefix}let ok{j} = " + (f"(a{j} gt {half:g}) and (b{j} gt {hi10:g})" if rise
                                               else f"(a{j} lt {half:g}) and (b{j} lt {lo10:g})")]
        ext = "MAX" if rise else "MIN"
        return [f"{prefix}meas tran a{j} {ext} {o} FROM={tc - win / 4:.6g} TO={tend - win / 100:.6g}",
                f"{prefix}let ok{j} = " + (f"a{j} lt {lo10:g}" if rise else f"a{j} gt {hi10:g}")]

    tran = f"tran {win / 2000:.6g} {tend:.6g} 0 {win / MAXSTEP:.6g}"
    body = [f"set lo{cs['j']} = {-cs['r']:g}\nset hi{cs['j']} = {cs['r']:g}" for cs in cases] + [f"repeat {STEPS}"]
    for cs in cases:
        j = cs["j"]
        body += [f"  let mm = ($lo{j} + $hi{j}) / 2", f'  set mid{j} = "$&mm"', f"  alterparam off{j} = $mid{j}"]
    body += ["  reset", f"  {tran}"]
    for cs in cases:
        j = cs["j"]
        passing, failing = ("lo", "hi") if cs["what"] == "setup" else ("hi", "lo")
        body += test(cs, "  ") + [f"  if ok{j}", f"    set {passing}{j} = $mid{j}", "  else",
                                  f"    set {failing}{j} = $mid{j}", "  end"]
    body += ["end"] + [f"echo AVENS_CONS {cs['j']} $lo{cs['j']} $hi{cs['j']}" for cs in cases]
    deck = "\n".join([f"* Avens setup/hold bisection: {top}, {corner}, {len(cases)} instances",
                      f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {model(corner)}",
                      f".include {Path(pex).resolve()}", f".option temp={temp(corner)} tnom=25", ".option gmin=1e-15", ".options klu",
                      *lines, ".control", "set noaskquit", *body, ".endc", ".end", ""])
    _, out = ngspice.simulate(deck, workdir, f"cons_{corner}")
    res = {int(a): (float(b), float(c)) for a, b, c in re.findall(r"AVENS_CONS (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+)", out)}
    if len(res) != len(cases):
        raise AvensError(f"{top} {corner}: the setup/hold bisection gave {len(res)} of {len(cases)} results")
    n = len(CONSTRAINT_SLEWS)
    out_ = {w: {k: [[None] * n for _ in range(n)] for k in ("rise", "fall")} for w in ("setup", "hold")}
    for cs in cases:
        j, rj = cs["j"], cs["r"]
        lo, hi = res[j]
        step = 2 * rj / 2 ** STEPS
        what = f"{cs['what']} of D {'rising' if cs['rise'] else 'falling'}"
        if (cs["what"] == "setup" and lo <= -rj + step / 2) or (cs["what"] == "hold" and hi >= rj - step / 2):
            raise AvensError(f"{top} {corner}: {what} does not pass even {rj * 1e9:.0f} ns away from the clock edge")
        if (cs["what"] == "setup" and lo > rj - 2 * step) or (cs["what"] == "hold" and hi < -rj + 2 * step):
            raise AvensError(f"{top} {corner}: {cs['what']} bisection of instance {j} ended at the search bound")
        val = -lo if cs["what"] == "setup" else hi
        out_[cs["what"]]["rise" if cs["rise"] else "fall"][CONSTRAINT_SLEWS.index(cs["di"])][CONSTRAINT_SLEWS.index(cs["ci"])] = val
    return out_
