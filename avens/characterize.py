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
import re
from pathlib import Path

from . import AvensError, ROOT
from .cells import function
from .checks import LOAD, VDD, gray_vectors, subckt_ports
from .verify import icarus, ngspice
from .verify._run import pdk_root

# table indices.  Transitions (20-80%) from a strong inv_4 edge to an inv_1 edge into a big load;
# loads from one input (about 1 fF) to a wire plus about 20 inputs.  ss is about 6x slower than tt.
SLEW = {"tt": [5e-9, 20e-9, 80e-9, 320e-9, 1280e-9], "ss": [30e-9, 120e-9, 480e-9, 1920e-9, 7680e-9]}
LOADS = [0.5e-15, 2e-15, 5e-15, 12e-15, 30e-15]
SLEW_LO, SLEW_HI = 0.2, 0.8
CORNER_TEMP = {"tt": 25, "ss": 25}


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
                arcs.append({"pin": i, "out": o, "sense": "non_unate", "kind": "three_state_enable", "states": states})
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
    out = {"cell": cell, "lib": lib, "corner": corner, "vdd": vdd, "temp": CORNER_TEMP[corner],
           "inputs": fn["inputs"], "outputs": fn["outputs"], "check": fn["check"]}
    if fn["check"] != "logic":
        return out
    sim = dict(result.get("sim", {}).get(corner) or {})
    sim["swing"] = fn.get("swing", "full")
    table = truth_table(cell, fn, workdir)
    out["truth"] = [[v, o] for v, o in table]
    arcs = find_arcs(cell, fn, table, sim)
    slews = slews or SLEW[corner]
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
    lines, meas, inst, probes = [], [], [], []
    for a, arc in enumerate(arcs):
        for s, (side, sign) in enumerate(arc["states"]):
            for si, slew in enumerate(slews):
                for li, cl in enumerate(loads):
                    j = len(inst)
                    inst.append({"arc": a, "state": s, "sign": sign, "slew": si, "load": li})
                    probes += [f"v(i{j})", f"v(o{j}_{arc['out']})"]
                    ln, ms = instance(j, top, ports, fn, arc, side, sign, slew, cl, t0, win, corner, vdd,
                                      driven, lib,
                                      charge=si == len(slews) // 2 and li == len(loads) // 2)
                    lines += ln
                    meas += ms
    # leakage: one more instance per input state, static; its supply current averaged over the last
    # part of the run (the state has then held for the whole run, so this is its DC point)
    states = gray_vectors(fn["inputs"])[:-1]
    stop = t0 + 2 * win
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
    deck = "\n".join([
        f"* Avens characterization: {top}, corner {corner}, VDD={vdd} V, {CORNER_TEMP[corner]} C, "
        f"{len(inst)} instances ({len(arcs)} arcs x states x {len(slews)} transitions x {len(loads)} loads)",
        f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
        f".include {pex}", *([f".include {drv}"] if drv else []),
        f".option temp={CORNER_TEMP[corner]} tnom=25", ".option gmin=1e-15", ".options klu",
        *lines, *meas, ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {win / 100:.6g} {stop:.6g}", "wrdata wave.txt " + " ".join(probes), ".endc", ".end", ""])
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
            for e in (0, 1):
                if arc["kind"] == "three_state_enable" and e == 1:
                    continue
                orise = (it["sign"] > 0) == (e == 0)
                key = "rise" if orise else "fall"
                delay, trans, swing = edge_timing(w, j, arc["out"], e, t0, win, vdd, orise,
                                                  full=fn.get("swing", "full") == "full", what=f"{top} {corner}")
                energy = -m[f"e{j}_{e}"] * vdd - (cl * vdd * swing if orise else 0.0)
                for name, val in ((f"cell_{key}", delay), (f"{key}_transition", trans),
                                  (f"{key}_power", energy)):
                    row, was = t[name][it["slew"]], t[name][it["slew"]][it["load"]]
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


def _crossing(t, y, level, t_a, t_b):
    for n in range(1, len(t)):
        if t[n] < t_a or t[n - 1] > t_b:
            continue
        if (y[n - 1] - level) * (y[n] - level) <= 0 and y[n] != y[n - 1]:
            return t[n - 1] + (level - y[n - 1]) * (t[n] - t[n - 1]) / (y[n] - y[n - 1])
    return None


def _at(t, y, x):
    n = min(range(len(t)), key=lambda k: abs(t[k] - x))
    return y[n]


def edge_timing(w, j, out, e, t0, win, vdd, orise, full, what=""):
    """(delay, transition, swing) of instance j's output after input edge e.  Full-swing outputs are
    timed at 50% / 20-80% of VDD; reduced-swing ones at those fractions of the swing this edge has
    (from the level before the edge to the level at the end of its window)."""
    t, vi, vo = w["time"], w[f"v(i{j})"], w[f"v(o{j}_{out.lower()})"]
    t_a, t_b = t0 + e * win, t0 + (e + 1) * win
    lo, hi = (0.0, vdd) if full else sorted((_at(t, vo, t_a), _at(t, vo, t_b - win / 100)))
    if hi - lo < 0.2 * vdd:
        raise AvensError(f"{what}: instance {j} output {out} swings only {1000 * (hi - lo):.0f} mV after its input edge")
    tin = _crossing(t, vi, vdd / 2, t_a, t_b)
    mid, a, b = lo + 0.5 * (hi - lo), lo + SLEW_LO * (hi - lo), lo + SLEW_HI * (hi - lo)
    tout = _crossing(t, vo, mid, t_a, t_b)
    ta, tb = (_crossing(t, vo, a, t_a, t_b), _crossing(t, vo, b, t_a, t_b))
    if None in (tin, tout, ta, tb):
        raise AvensError(f"{what}: instance {j} output {out} does not cross {lo:.3f}-{hi:.3f} V after its input edge")
    return tout - tin, abs(tb - ta), hi - lo


def window(fn, corner, slews):
    """Time each input edge is given: the cell's vector period twice, plus the slowest ramp."""
    return 2 * fn["period"][corner] + max(slews) / (SLEW_HI - SLEW_LO)


def instance(j, top, ports, fn, arc, side, sign, slew, cl, t0, win, corner, vdd, driven, lib, charge=False):
    """Netlist lines and .meas lines of instance j: the arc's input ramps up at t0 and down at t0 + win,
    the side inputs hold `side`, load cl on the arc's output (5 fF on the others).  Measures
    e<j>_<e> (supply charge) and q<j>_<e> (input charge, if `charge`), e = 0 for the rising input edge,
    1 for the falling one; delay and transition come from the waveforms v(i<j>), v(o<j>_<out>)."""
    ramp = slew / (SLEW_HI - SLEW_LO)
    lines, meas = [f"VD{j} p{j} 0 {vdd}"], []
    node = {"VPWR": f"p{j}", "VPB": f"p{j}", "VGND": "0", "VNB": "0"}
    for k, x in side.items():
        node[k] = f"p{j}" if x else "0"
    pin = arc["pin"]
    node[pin] = f"i{j}"
    for o in fn["outputs"]:
        node[o] = f"o{j}_{o}"
        lines.append(f"CL{j}_{o} o{j}_{o} 0 {cl if o == arc['out'] else LOAD:g}")
    if arc["kind"] == "three_state_enable":     # the released output starts at the other level (it keeps it
        lines.append(f".ic v(o{j}_{arc['out']})={vdd if sign < 0 else 0}")    # on leakage until the enable)
    up = f"0 0 {t0:.6g} 0 {t0 + ramp:.6g} {vdd} {t0 + win:.6g} {vdd} {t0 + win + ramp:.6g} 0"
    dn = f"0 {vdd} {t0:.6g} {vdd} {t0 + ramp:.6g} 0 {t0 + win:.6g} 0 {t0 + win + ramp:.6g} {vdd}"
    if pin in driven:                   # own inverter as the driver: its input ramps the other way
        lines += [f"VI{j} g{j} 0 PWL({dn})", f"XDRV{j} s{j} g{j} 0 p{j} p{j} 0 {lib}__inv_2", f"VS{j} s{j} i{j} 0"]
        isrc = f"VS{j}"
    else:
        lines.append(f"VI{j} i{j} 0 PWL({up})")
        isrc = f"VI{j}"
    lines.append(f"XC{j} " + " ".join(node[p] for p in ports) + f" {top}")
    for e, (t_a, t_b) in enumerate(((t0, t0 + win), (t0 + win, t0 + 2 * win))):
        if arc["kind"] == "three_state_enable" and e == 1:
            continue                    # EN falling releases Z: no driven edge to time
        meas.append(f".meas tran e{j}_{e} INTEG i(VD{j}) FROM={t_a:.6g} TO={t_b:.6g}")
        if charge:
            meas.append(f".meas tran q{j}_{e} INTEG i({isrc}) FROM={t_a:.6g} TO={t_a + win / 2:.6g}")
    return lines, meas


def _grid(slews, loads):
    return [[None] * len(loads) for _ in slews]


def run(cell, lib, corner):
    """Characterize and keep the result in build/<lib>/<cell>/char/<corner>.json."""
    data = characterize(cell, lib, corner)
    p = ROOT / "build" / lib / cell / "char" / f"{corner}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(data, indent=1))
    return p
