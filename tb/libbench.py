"""The independent Liberty bench (issue 23, SPEC 10): one cell of one committed Liberty file, re-measured
from the cell's Magic R+C extraction by plain ngspice decks (tb/libbench/*.spice, `.meas` only) and
compared with every entry the Liberty holds for it.

    .venv/bin/python tb/libbench.py LIBERTY CELL PEX WORKDIR OUT.json

It shares no code with the characterizer (avens/characterize.py, avens/sequential.py): it reads the
Liberty with liberty-parser, and takes from it everything a timer takes, the units, thresholds, slew
derate, operating conditions, table indices, pin functions and limits; its only import from the project
is the tolerances (avens/gates.py LIBERTY_TOL, data).  What it measures and how:

- every input is an ideal linear ramp whose threshold-to-threshold time is the Liberty transition times
  the slew derate (what STA assumes), pass-transistor and transmission-gate inputs included; the inputs
  held still are ideal sources too, so no cell draws its internal energy through another pin;
- every input of a combinational cell is ramped up and down in every state of the other inputs, at two
  (transition, load) points between the table's grid points and at the limits (max_transition,
  max_capacitance), every output loaded; an output that changes level is an arc in that state: its sense
  there, its delay (input threshold to output threshold), its transition (slew thresholds, divided by the
  derate) and whether it ends within 5% of its rail;
- the Liberty must time each arc for its worst state: an arc has one timing group or one per sense, each
  holding where its `when` (if any) is true and for the edges its sense allows; each group's table must be
  within the tolerance of the largest delay and transition over the states it holds in, every state the
  cell switches in must be held by a group, and the arc's sense and type must be as measured
  (combinational, three_state_enable where the output leaves high impedance), with no arc that the cell
  does not have;
- internal energy of an input edge: what the instance's supply delivers from the edge to the end of its
  window, less the static current before and after the edge over the same time (leakage is booked
  apart), less C * VDD * dV on every rising output; the timer books per output edge the arc's rise_power
  or fall_power, so the Liberty's figure for an input edge is their sum over the outputs that switch;
  compared as the mean over the states that make the same output edges, within the tolerance of the larger
  of that energy and the switching energy the timer adds (a falling output's is near zero);
- pin capacitance: the charge the input's source delivers over the edge's window (static current
  excluded) over VDD at the first point (a light load on every output: a transmission-gate input also
  charges what it passes to, which its driver pays for), the largest over states, against
  rise_capacitance / fall_capacitance, and their mean against capacitance;
- leakage: the static power of an instance per input vector at the operating point (gmin 1e-15), its
  supply's and what its high inputs feed into it, against each `when` state's leakage_power and their mean
  against cell_leakage_power;
- sequential cells (an `ff` or `latch` group): tb/libbench_seq.py.

Each comparison is a row {entry, what, point, lib, sim, ratio, err, ok}: ratio is Liberty / bench, err the
difference over the entry's tolerance (avens/gates.py LIBERTY_TOL) times its scale, ok err <= 1."""
import argparse
import itertools
import json
import math
import os
import re
import string
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from liberty.parser import parse_liberty                       # noqa: E402
from avens.gates import LIBERTY_TOL                             # noqa: E402  (data only)

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
LEAK_FLOOR = 1e-3      # leakage below a thousandth of the Liberty's unit counts as zero
RAIL = 0.05            # an edge is rail to rail when it ends within 5% of VDD of its rail (SPEC 4.3)
PUSHOUT = 0.10         # setup and hold: clock-to-Q pushed out by at most 10% (sequential())
STEPS = int(os.environ.get("LIBBENCH_STEPS", 100))   # the longest time step is the run over STEPS
GROWTH = float(os.environ.get("LIBBENCH_GROWTH", 1.3))   # time_marks: each forced time step this much longer than the one before
WINDOW = 6             # an edge's window: its ramp and WINDOW times the Liberty's delay + transition there


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- Liberty side

def _unit(text):
    """'1ns' -> 1e-9, '1pW' -> 1e-12."""
    m = re.fullmatch(r"\s*\"?\s*([0-9.eE+-]+)\s*([fpnumk]?)[A-Za-z]*\s*\"?\s*", str(text))
    if not m:
        raise BenchError(f"unreadable unit {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def _s(v):
    return str(v).strip().strip('"')


def read(liberty, top):
    """(header dict, cell group) of one cell, parsing the library head and that cell's group only."""
    text = Path(liberty).read_text()
    head_end = text.find("\n  cell (")
    m = re.search(r"\n  cell \(\"?" + re.escape(top) + r"\"?\) \{\n.*?\n  \}\n", text, re.S)
    if head_end < 0 or not m:
        raise BenchError(f"{Path(liberty).name} has no cell {top}")
    lib = parse_liberty(text[:head_end] + m.group(0) + "}\n")
    g = lambda k, d=None: lib[k] if lib[k] is not None else d             # noqa: E731
    cap = lib["capacitive_load_unit"]
    if cap is None:
        cu = next(a for a in lib.attributes if a.name == "capacitive_load_unit").value
        cap = cu
    cap_unit = float(cap[0]) * SCALE[str(cap[1]).strip().lower()[0]] if isinstance(cap, list) else _unit(cap)
    h = {
        "name": _s(lib.args[0]),
        "time": _unit(g("time_unit")), "volt": _unit(g("voltage_unit", "1V")), "cap": cap_unit,
        "leak": _unit(g("leakage_power_unit")),
        "vdd": float(g("nom_voltage")), "temp": float(g("nom_temperature")),
        "section": _s(g("default_operating_conditions")).split("_")[0],
        "derate": float(g("slew_derate_from_library", 1.0)),
        "max_transition": g("default_max_transition"),
    }
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        h[k] = float(g(k)) / 100
    h["energy"] = h["cap"] * h["volt"] ** 2
    h["templates"] = {_s(t.args[0]): _s(t["variable_1"]) for t in lib.get_groups("lu_table_template")}            # internal power tables: energy in C * V^2 units
    return h, lib.get_groups("cell")[0]


def boolean(expr, env):
    """Value (0/1) of a Liberty function string: ! and ' (not), ^, & * and juxtaposition (and), | + (or)."""
    toks = re.findall(r"[A-Za-z_][A-Za-z_0-9\[\]\.]*|[!&|^*+()']|[01]", expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        t = take()
        if t == "(":
            v = any_()
            if take() != ")":
                raise BenchError(f"unbalanced {expr!r}")
        elif t == "!":
            v = 1 - atom()
        elif t in ("0", "1"):
            v = int(t)
        elif t in env:
            v = env[t]
        else:
            raise BenchError(f"{expr!r}: unknown name {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def xor_():
        v = atom()
        while peek() == "^":
            take()
            v ^= atom()
        return v

    def and_():
        v = xor_()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            v &= xor_()
        return v

    def any_():
        v = and_()
        while peek() in ("|", "+"):
            take()
            v |= and_()
        return v
    v = any_()
    if peek() is not None:
        raise BenchError(f"unreadable function {expr!r}")
    return v


def table(group):
    """(index_1, index_2, values) of a table group, as float lists (values[i1][i2])."""
    def arr(name):
        a = group.get_array(name)
        return [[float(x) for x in row] for row in a]
    i1 = arr("index_1")[0]
    i2 = arr("index_2")[0] if group["index_2"] is not None or any(a.name == "index_2" for a in group.attributes) else [0.0]
    v = arr("values")
    if len(i2) == 1 and len(v) == 1 and len(i1) > 1:
        v = [[x] for x in v[0]]
    return i1, i2, v


def lookup(tab, x, y):
    """The Liberty value at (x, y): bilinear between grid points, linear extrapolation beyond (as OpenSTA)."""
    xs, ys, v = tab

    def seg(axis, p):
        if len(axis) == 1:
            return 0, 0.0
        k = 0
        while k < len(axis) - 2 and p > axis[k + 1]:
            k += 1
        return k, (p - axis[k]) / (axis[k + 1] - axis[k])
    a, fx = seg(xs, x)
    b, fy = seg(ys, y)
    if len(ys) == 1:
        return v[a][0] + fx * (v[a + 1][0] - v[a][0])
    return ((1 - fx) * (1 - fy) * v[a][b] + fx * (1 - fy) * v[a + 1][b]
            + (1 - fx) * fy * v[a][b + 1] + fx * fy * v[a + 1][b + 1])


def pins(cell):
    """{name: pin group} of the signal pins, and {name: 'vdd' | 'gnd'} of the pg pins."""
    sig = {_s(p.args[0]): p for p in cell.get_groups("pin")}
    pg = {}
    for p in cell.get_groups("pg_pin"):
        t = _s(p["pg_type"])
        pg[_s(p.args[0])] = "vdd" if t in ("primary_power", "nwell", "backup_power") else "gnd"
    return sig, pg


# ---------------------------------------------------------------- deck side

def models(pdk, section):
    """The kit's combined model library at a section, MOSFETs only: the section's .param lines and its
    parameter files and its FET model includes (the rest, BJTs, diodes, resistors, capacitors, is not needed here)."""
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    text = lib.read_text()
    m = re.search(rf"(?ms)^\.lib {re.escape(section)}\s*$(.*?)^\.endl", text)
    if not m:
        raise BenchError(f"{lib} has no section {section!r}")
    out = []
    for line in m.group(1).splitlines():
        if line.startswith(".param"):
            out.append(line)
        elif line.startswith(".include"):
            f = line.split()[1].strip('"')
            if Path(f).name.startswith(("parameters_", "models_global", "models_fet")):
                out.append(f".include {lib.parent / f}")
    return "\n".join(out)


def ports(pex, top):
    text = Path(pex).read_text().replace("\n+", " ")
    m = re.search(rf"(?mi)^\.subckt\s+{re.escape(top)}\s+(.*)$", text)
    if not m:
        raise BenchError(f"{pex} has no subcircuit {top}")
    return [p for p in m.group(1).split() if "=" not in p]


def spice(work, deck):
    """Run one deck in its own folder (one thread); {measure: value} from ngspice's output, failed
    measures absent, and the printed operating-point currents."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (work / "bench.spice").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=work, capture_output=True, text=True)
    (work / "bench.out").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "Simulation interrupted" in p.stdout or "run simulation(s) aborted" in p.stdout:
        tail = " | ".join((p.stdout + p.stderr).strip().splitlines()[-3:])
        raise BenchError(f"ngspice failed in {work}: {tail}")
    vals = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w()#.]*)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", line)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


METER = 1e-15          # a charge meter's capacitor: 1 V on it is 1 fC through the source it follows


def meter(name, src):
    """A charge meter on a voltage source: a CCCS feeding the source's current into METER, so v(m_name) is the
    charge that has passed, integrated by the simulator with the same formula as every charge of the circuit
    (an INTEG of the current over the time points is not, after the backward-Euler steps at breakpoints).
    A switch holds it at zero until the deck's reset time (node rst), so its operating point is not the
    static current times a leak resistor."""
    return [f"F{name} 0 m_{name} {src} 1", f"CM{name} m_{name} 0 {METER:g}", f"SM{name} m_{name} 0 rst 0 benchsw"]


def charge(vals, key):
    """The charge a meter measured between the two FINDs key + 'a' and key + 'b' (C), or None."""
    a, b = vals.get(f"{key}a".lower()), vals.get(f"{key}b".lower())
    return None if a is None or b is None else (b - a) * METER


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.7g} {v:.6g}" for t, v in points) + ")"


# ---------------------------------------------------------------- combinational cells

def grid_points(tab, limits):
    """Two (transition, load) points between the table's grid points, each at the geometric middle of a
    table cell (where bilinear interpolation is worst): the second cell from the low corner and the last
    one; then the limit point (max_transition, max_capacitance)."""
    xs, ys, _ = tab
    mid = lambda a, k: math.sqrt(a[k] * a[k + 1]) if len(a) > 1 else a[0]        # noqa: E731
    ks = sorted({min(1, max(len(xs) - 2, 0)), max(len(xs) - 2, 0)})
    pts = [(mid(xs, k), mid(ys, min(k, len(ys) - 2) if len(ys) > 1 else 0)) for k in ks]
    return pts + [limits]


def combinational(h, cell, top, pex, work, pdk, reltol):
    sig, pg = pins(cell)
    ins = [p for p, g in sig.items() if _s(g["direction"]) == "input"]
    outs = [p for p, g in sig.items() if _s(g["direction"]) == "output"]
    rows, vdd = [], h["vdd"]
    timing = {}         # the groups that time an output's edges
    released = {}       # three_state_disable groups: a delay to the output's release, no edge
    power = {}
    for o in outs:
        for t in sig[o].get_groups("timing"):          # an arc may have a group per sense (and `when`)
            kind = released if _s(t["timing_type"] or "") == "three_state_disable" else timing
            kind.setdefault((_s(t["related_pin"]), o), []).append(t)
        for pw in sig[o].get_groups("internal_power"):
            power[(_s(pw["related_pin"]), o)] = pw
    tri = {o: _s(sig[o]["three_state"]) for o in outs if sig[o]["three_state"] is not None}
    func = {o: _s(sig[o]["function"]) for o in outs if sig[o]["function"] is not None}
    port_list = ports(pex, top)
    leak_rows = leakage(h, cell, ins, pg, port_list, top)
    tabs = [table(g) for ts in timing.values() for t in ts for k in ("cell_rise", "cell_fall") for g in t.get_groups(k)]
    instances, vals = [], {}
    T = h["time"]
    if not tabs:
        vals.update(_deck(h, top, pex, work / "leak", pdk, reltol, leak_rows, [], [], None))
        return rows + _leakage_rows(h, cell, ins, leak_rows, vals)
    first = tabs[0]
    max_tr, in_tr = limit_slews(sig, h, first, outs, ins)
    max_cap = {o: float(sig[o]["max_capacitance"] or first[1][-1]) for o in outs}
    # the limit point: max_transition, every output loaded alike (as the tables are), at each output's own
    # max_capacitance in turn (one point per distinct limit); each output is timed at its own
    limit_loads = sorted(set(max_cap.values()))
    points = grid_points(first, (max_tr, None))[:-1] + [(max_tr, c) for c in limit_loads]
    frac = h["slew_upper_threshold_pct_rise"] - h["slew_lower_threshold_pct_rise"]
    ramp = lambda s: s * T * h["derate"] / frac                                   # noqa: E731
    enable_pins = {n for e in tri.values() for n in re.findall(r"[A-Za-z_]\w*", e)}
    dis = disables(h, top, pex, work, pdk, reltol, pg, port_list, ins, outs, tri, enable_pins)
    for k, (slew, load) in enumerate(points):
        loads0 = {o: load for o in outs}
        # the window of an edge at this point: its ramp plus WINDOW times the slowest delay + transition
        # the Liberty gives here (the output must have settled by its end: checked)
        big = 0.0
        for (p, o), ts in timing.items():
            for t, (d, s) in itertools.product(ts, (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))):
                if t.get_groups(d) and t.get_groups(s):
                    big = max(big, lookup(table(t.get_group(d)), slew, loads0[o])
                              + lookup(table(t.get_group(s)), slew, loads0[o]))
        W = ramp(slew) + WINDOW * big * T
        t1 = W / 50
        lines, meas = [f"VHI hi 0 {vdd}"], []
        for p in ins:
            others = [q for q in ins if q != p]
            s_p = input_slew(slew, in_tr[p]) if k >= len(points) - len(limit_loads) and p in in_tr else slew  # a limit point
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                for pre in ([0.0, vdd] if p in enable_pins else [None]):
                    j = len(instances)
                    loads = dict(loads0)
                    it = {"pin": p, "side": side, "point": k, "slew": s_p, "loads": loads, "pre": pre, "W": W}
                    ln, ms, it["edges"] = _instance(j, h, top, port_list, pg, ins, outs, tri, p, side, s_p,
                                                     loads, pre, t1, W, ramp)
                    if not it["edges"]:
                        continue
                    instances.append(it)
                    lines += ln
                    meas += ms
        for d in dis:
            j = len(instances)
            ln, ms = _disable_instance(j, h, top, port_list, pg, outs, d, slew, load, t1, W, ramp)
            # the input's threshold time: a falling edge's from the top
            thr = (1 - h["input_threshold_pct_fall"]) if d["falls"] else h["input_threshold_pct_rise"]
            instances.append({"pin": d["pin"], "side": d["side"], "point": k, "slew": slew, "loads": {}, "pre": None,
                              "W": W, "edges": [], "disable": d, "tin": t1 + ramp(slew) * thr})
            lines += ln
            meas += ms
        vals.update(_deck(h, top, pex, work / f"p{k}", pdk, reltol, None, lines, meas, 2 * t1 + 2 * W,
                          edges=[(t1, ramp(slew), W), (t1 + W, ramp(slew), W)]))
    # leakage: its own deck, an operating point only (static instances would only slow the transients)
    vals.update(_deck(h, top, pex, work / "leak", pdk, reltol, leak_rows, [], [], None))
    rows += _leakage_rows(h, cell, ins, leak_rows, vals)
    rows += _compare_comb(h, sig, ins, outs, timing, released, power, func, tri, instances, points, vals,
                          {len(points) - len(limit_loads) + i: c for i, c in enumerate(limit_loads)}, max_cap)
    return rows


DISABLED = 0.1         # a three-state output is released when its driver's current has fallen to 10%


def disables(h, top, pex, work, pdk, reltol, pg, port_list, ins, outs, tri, enable_pins):
    """The disable edges of a three-state cell: for each enable pin, output and state of the other inputs in
    which the pin's edge releases the output, its driver's current into the output held at VDD / 2 before
    the edge (an operating point; its sign is the level it drives): [{pin, side, out, falls, i0}]."""
    vdd, cases = h["vdd"], []
    for p in sorted(enable_pins):
        others = [q for q in ins if q != p]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            for o, e in sorted(tri.items()):
                rel = {v: boolean(e, {**side, p: v}) for v in (0, 1)}
                if rel[0] != rel[1]:
                    cases.append({"pin": p, "side": side, "out": o, "falls": rel[0], "on": 1 if rel[0] else 0})
    if not cases:
        return []
    lines, probes = [], []
    for k, c in enumerate(cases):
        node = {n: (f"e{k}" if kind == "vdd" else "0") for n, kind in pg.items()}
        for q, b in {**c["side"], c["pin"]: c["on"]}.items():
            node[q] = f"eh{k}" if b else "0"
        for n in port_list:
            node.setdefault(n, f"eo{k}_{n}")
        lines += [f"VE{k} e{k} 0 {vdd}", f"VEH{k} eh{k} 0 {vdd}", f"VEO{k} eo{k}_{c['out']} 0 {vdd / 2:g}",
                  f"XE{k} " + " ".join(node[n] for n in port_list) + f" {top}"]
        probes.append(f"i(VEO{k})")
    vals = _deck(h, top, pex, work / "disable_op", pdk, reltol, {"lines": lines, "probes": probes}, [], [], None,
                 title="Each instance holds a three-state output at VDD / 2 while enabled: its driver's current "
                       "(operating point).")
    for k, c in enumerate(cases):
        i0 = vals.get(f"i(veo{k})")
        if i0 is None or abs(i0) < 1e-12:
            raise BenchError(f"{top}: no driver current into {c['out']} held at VDD / 2 in state {_when(c['side'])}")
        # current out of the cell into the source: the cell drives high, so it releases a high output
        c["i0"], c["high"] = i0, i0 > 0
    return cases


def _disable_instance(j, h, top, port_list, pg, outs, d, slew, load, t1, W, ramp):
    """Instance j of a disable edge: the enable pin moves at t1 from enabling to releasing d's output, held at
    VDD / 2; measured: the last time the driver's current falls through DISABLED of its value before."""
    vdd, r = h["vdd"], ramp(slew)
    node = {n: (f"d{j}" if k == "vdd" else "0") for n, k in pg.items()}
    lines = [f"VD{j} d{j} 0 {vdd}", f"VO{j} o{j}_{d['out']} 0 {vdd / 2:g}"]
    for q, b in d["side"].items():
        node[q] = "hi" if b else "0"
    node[d["pin"]] = f"i{j}"
    for o in outs:
        node[o] = f"o{j}_{o}"
        if o != d["out"]:
            lines.append(f"C{j}_{o} o{j}_{o} 0 {load * h['cap']:.6g}")
    v0 = d["on"] * vdd
    lines.append(f"VI{j} i{j} 0 " + _pwl([(0, v0), (t1, v0), (t1 + r, vdd - v0)]))
    lines.append(f"X{j} " + " ".join(node[n] for n in port_list) + f" {top}")
    return lines, [f".meas tran z{j} WHEN i(VO{j})={DISABLED * d['i0']:.6g} CROSS=LAST FROM={t1:.7g} TO={t1 + W:.7g}"]


def time_marks(edges, stop):
    """A source that only makes the simulator land on time points: every tenth of each measured input ramp,
    then at a spacing that grows by GROWTH from a tenth of the ramp until the edge's window ends, so that
    the fast part of an edge (and its short-circuit current) is sampled finely whatever the window's length.
    edges: [(start, ramp, window)]."""
    ts = set()
    for start, r, win in edges:
        ts.update(start + r * k / 10 for k in range(11))
        dt = max(r / 10, win / 20000)
        t = start + r + dt
        while t < start + win:
            ts.add(t)
            dt *= GROWTH
            t += dt
    ts = sorted(t for t in ts if 0 < t < stop)
    return [f"VTM tm 0 PWL(0 0 " + " ".join(f"{t:.9g} 0" for t in ts) + ")", "RTM tm 0 1"] if ts else []


def _deck(h, top, pex, work, pdk, reltol, leak, lines, meas, stop, title=None, tmax=None, reset=None, edges=()):
    """Write and run one deck: the leakage instances (if leak) at the operating point, the instances
    `lines` in a transient to `stop` (if any), their charge meters released at `reset` (before the first
    measured edge; default stop / 200), time points forced after the measured `edges` (time_marks);
    {measure: value}."""
    lines = list(lines) + (leak["lines"] if leak else []) + (time_marks(edges, stop) if stop else [])
    op = "op\nprint " + " ".join(leak["probes"]) if leak and leak["probes"] else ""
    tran = f"tran {stop / 2000:.6g} {stop:.6g} 0 {tmax or stop / STEPS:.6g}" if stop else "* no timing: no transient"
    title = title or ("Each instance ramps one input up and down with the other inputs held, every output loaded "
                      "with the point's capacitance; one static instance per input vector for leakage (operating point).")
    deck = string.Template((HERE / "libbench" / "deck.spice").read_text()).substitute(title=title,
        top=top, liberty=h["name"], section=h["section"], temp=f"{h['temp']:g}", vdd=f"{h['vdd']:g}",
        models=models(pdk, h["section"]), netlist=Path(pex).resolve(), reltol=reltol, trtol=1, half=f"{h['vdd'] / 2:g}",
        instances="\n".join(lines), measures="\n".join(meas), op=op, tran=tran,
        reset=f"{reset if reset is not None else (stop or 1e-9) / 200:.7g}", vdd_=f"{h['vdd']:g}")
    return spice(work, deck)


def _instance(j, h, top, port_list, pg, ins, outs, tri, p, side, slew, loads, pre, t1, W, ramp):
    """Lines and measures of instance j: input p ramps up at t1 and down at t1 + W (an enable pin: only
    its enabling edge, at t1, with the outputs it releases precharged to `pre` until then)."""
    vdd, T = h["vdd"], h["time"]
    r = ramp(slew)
    node = {n: (f"d{j}" if k == "vdd" else "0") for n, k in pg.items()}
    lines = [f"VD{j} d{j} 0 {vdd}"]
    for q, b in side.items():
        node[q] = "hi" if b else "0"
    node[p] = f"i{j}"
    for o in outs:
        node[o] = f"o{j}_{o}"
        lines.append(f"C{j}_{o} o{j}_{o} 0 {loads[o] * h['cap']:.6g}")
    edges = []
    if pre is None:
        # an output released (high impedance) in this state before or after the edge is not timed
        for o, e in tri.items():
            if boolean(e, {**side, p: 0}) or boolean(e, {**side, p: 1}):
                loads.pop(o, None)
        lines.append(f"VI{j} i{j} 0 " + _pwl([(0, 0), (t1, 0), (t1 + r, vdd), (t1 + W, vdd), (t1 + W + r, 0)]))
        edges = [("r", t1), ("f", t1 + W)]
    else:
        released = {v: any(boolean(e, {**side, p: v}) for e in tri.values()) for v in (0, 1)}
        if released[0] == released[1]:
            return [], [], []                     # p does not enable anything in this state
        v0 = 0 if released[0] else 1
        lines.append(f"VI{j} i{j} 0 " + _pwl([(0, v0 * vdd), (t1, v0 * vdd), (t1 + r, (1 - v0) * vdd),
                                              (t1 + W, (1 - v0) * vdd), (t1 + W + r, v0 * vdd)]))
        lines.append(f"VP{j} pre{j} 0 {pre}")
        lines.append(f"VC{j} c{j} 0 " + _pwl([(0, vdd), (t1 - W / 100, vdd), (t1 - W / 100 + 1e-12, 0)]))
        for o in tri:
            lines.append(f"S{j}_{o} o{j}_{o} pre{j} c{j} 0 benchsw")
        # the enabling edge is timed; the disabling one (the output released) only gives the pin's charge
        edges = [("r" if v0 == 0 else "f", t1), ("f" if v0 == 0 else "r", t1 + W)]
    lines.append(f"X{j} " + " ".join(node[n] for n in port_list) + f" {top}")
    lines += meter(f"d{j}", f"VD{j}") + meter(f"i{j}", f"VI{j}")
    meas = []
    for e, start in edges:
        end = start + W
        meas += [f".meas tran q{j}{e}a FIND v(m_d{j}) AT={start:.7g}", f".meas tran q{j}{e}b FIND v(m_d{j}) AT={end:.7g}",
                 f".meas tran sa{j}{e} FIND i(VD{j}) AT={start:.7g}",
                 f".meas tran sb{j}{e} FIND i(VD{j}) AT={end:.7g}",
                 f".meas tran c{j}{e}a FIND v(m_i{j}) AT={start:.7g}", f".meas tran c{j}{e}b FIND v(m_i{j}) AT={end:.7g}",
                 f".meas tran ia{j}{e} FIND i(VI{j}) AT={start:.7g}",
                 f".meas tran ib{j}{e} FIND i(VI{j}) AT={end:.7g}"]
        for o in outs:
            if o not in loads or (pre is not None and start > t1):
                continue
            n = f"v(o{j}_{o})"
            meas += [f".meas tran va{j}{e}_{o} FIND {n} AT={start:.7g}",
                     f".meas tran vb{j}{e}_{o} FIND {n} AT={end:.7g}"]
            levels = {h["output_threshold_pct_rise"], h["output_threshold_pct_fall"], h["slew_lower_threshold_pct_rise"],
                      h["slew_upper_threshold_pct_rise"], h["slew_lower_threshold_pct_fall"],
                      h["slew_upper_threshold_pct_fall"]}
            for lv in sorted(levels):
                meas.append(f".meas tran w{j}{e}_{o}_{round(lv * 1000)} WHEN {n}={lv * vdd:.6g} CROSS=LAST "
                            f"FROM={start:.7g} TO={end:.7g}")
    return lines, meas, edges


def leakage(h, cell, ins, pg, port_list, top):
    vdd = h["vdd"]
    lines, probes, vecs = [], [], []
    if not any(pg.get(n) == "vdd" for n in port_list):
        return {"lines": [], "probes": [], "vecs": []}
    for k, bits in enumerate(itertools.product((0, 1), repeat=len(ins))):
        v = dict(zip(ins, bits))
        node = {n: (f"l{k}" if kind == "vdd" else "0") for n, kind in pg.items()}
        for q, b in v.items():
            node[q] = f"lh{k}" if b else "0"
        for n in port_list:
            node.setdefault(n, f"lo{k}_{n}")
        # the high inputs have a source of their own: what a pass-transistor input leaks through the cell
        # to its ground is static power of the cell too
        lines += [f"VL{k} l{k} 0 {vdd}", f"VLH{k} lh{k} 0 {vdd}", f"XL{k} " + " ".join(node[n] for n in port_list) + f" {top}"]
        probes += [f"i(VL{k})", f"i(VLH{k})"]
        vecs.append(v)
    return {"lines": lines, "probes": probes, "vecs": vecs}


def _leakage_rows(h, cell, ins, lk, vals):
    rows, vdd = [], h["vdd"]
    if not lk["vecs"]:
        return rows
    meas = []
    for k, v in enumerate(lk["vecs"]):
        i, ih = vals.get(f"i(vl{k})"), vals.get(f"i(vlh{k})")
        if i is None or ih is None:
            raise BenchError(f"no operating point current for leakage state {k}")
        meas.append((v, -(i + ih) * vdd / h["leak"]))
    for lp in cell.get_groups("leakage_power"):
        when = _s(lp["when"]) if lp["when"] is not None else None
        sims = [p for v, p in meas if when is None or boolean(when, v)]
        sim = sum(sims) / len(sims)
        rows.append(_row("leakage_power", f"leakage_power when {when or 'any'}", None, float(lp["value"]), sim))
    if cell["cell_leakage_power"] is not None:
        sim = sum(p for _, p in meas) / len(meas)
        rows.append(_row("leakage_power", "cell_leakage_power (mean of the states)", None,
                         float(cell["cell_leakage_power"]), sim))
    return rows


ENTRY = {"cell_rise": "cell_rise/cell_fall", "cell_fall": "cell_rise/cell_fall", "rise_transition": "rise/fall_transition",
         "fall_transition": "rise/fall_transition", "power": "internal_power", "leakage_power": "leakage_power",
         "capacitance": "pin capacitance", "setup": "setup/hold", "hold": "setup/hold",
         "min_pulse_width": "min_pulse_width", "min_period": "min_period", "sense": "timing_sense/timing_type",
         "limits": "max_transition/max_capacitance"}

# ---- the worst of the states, and the scales errors count against (each tried on unequal values in both
# orders, with its min and max swapped: tests/test_minmax.py)

def slowest(items):
    """The item with the largest first field: a delay's or transition's worst state, (value, state, ...)."""
    return max(items, key=lambda x: x[0])


def fastest(items):
    """The item with the smallest first field: the best state, named beside the worst."""
    return min(items, key=lambda x: x[0])


def largest(xs):
    """The largest of the states' values: a pin's charge, the slowest output transition at the limit point."""
    return max(xs)


def energy_scale(sim, sw):
    """What an internal energy's error counts against: the larger of it and the switching energy the timer
    books with it (a falling output's internal energy is near zero, so its ratio means nothing)."""
    return max(abs(sim), sw)


def leak_scale(sim):
    """A leakage's scale: below a thousandth of the unit (1 fW in pW) a leakage counts as zero."""
    return max(abs(sim), LEAK_FLOOR)


def limit_slews(sig, h, first, outs, ins):
    """(the limit point's input transition: the least of the outputs' max_transition (else the library's
    default, else the tables' largest), {input: its own max_transition where lower}): an input may have its
    own, lower limit (a pass-transistor output would pass its slowest edges on slower)."""
    max_tr = min(float(sig[o]["max_transition"] or h["max_transition"] or first[0][-1]) for o in outs)
    return max_tr, {p: min(max_tr, float(sig[p]["max_transition"])) for p in ins if sig[p]["max_transition"] is not None}


def input_slew(slew, limit):
    """An input's transition at a limit point: the point's, or the input's own limit where that is lower."""
    return min(slew, limit)


def _row(key, what, point, lib, sim, ok=None, note="", scale=None):
    """One comparison.  With no verdict given: ok when |Liberty - bench| is within the entry's tolerance of
    `scale` (default: the bench's value; leakage: at least LEAK_FLOOR).  err is that difference over the
    tolerance times the scale (ok means err <= 1), or None for a verdict given (senses, brackets)."""
    entry = ENTRY[key]
    ratio = lib / sim if (lib is not None and sim not in (None, 0)) else None
    err = None
    if ok is None or scale is not None:
        tol = LIBERTY_TOL[entry]
        if scale is None:
            # below a thousandth of the unit (1 fW in pW) a leakage counts as zero
            scale = leak_scale(sim) if entry == "leakage_power" and sim is not None else \
                (abs(sim) if sim is not None else None)
        if lib is None or sim is None or not scale:
            ok, err = False, None
        else:
            err = abs(lib - sim) / (tol * scale)
            ok = err <= 1
    return {"entry": entry, "what": what, "point": point, "lib": lib, "sim": sim, "ratio": ratio, "err": err,
            "ok": bool(ok), "note": note}


def _edge(h, vals, j, e, o, orise):
    """(delay, transition, level) of output o after input edge e of instance j, in Liberty units, or
    None where the output did not cross."""
    T, vdd = h["time"], h["vdd"]
    thr = h["output_threshold_pct_rise" if orise else "output_threshold_pct_fall"]
    lo = h["slew_lower_threshold_pct_rise" if orise else "slew_lower_threshold_pct_fall"]
    hi = h["slew_upper_threshold_pct_rise" if orise else "slew_upper_threshold_pct_fall"]
    g = lambda lv: vals.get(f"w{j}{e}_{o}_{round(lv * 1000)}".lower())      # noqa: E731
    tm, ta, tb = g(thr), g(lo), g(hi)
    end = vals.get(f"vb{j}{e}_{o}".lower())
    if None in (tm, ta, tb):
        return None, None, end
    return tm, abs(tb - ta) / h["derate"] / T, end


def _compare_comb(h, sig, ins, outs, timing, released, power, func, tri, instances, points, vals, limit_at=None,
                  max_cap=None):
    """The rows of a combinational cell.  limit_at: {point index: load} of the limit points, where an
    output is timed only at its own max_capacitance (max_cap)."""
    limit_at, max_cap = limit_at or {}, max_cap or {}

    def off_limit(k, o):
        return k in limit_at and abs(max_cap.get(o, limit_at[k]) - limit_at[k]) > 1e-9 * limit_at[k]
    T, vdd, rows = h["time"], h["vdd"], []
    ramp_frac = h["slew_upper_threshold_pct_rise"] - h["slew_lower_threshold_pct_rise"]
    seen = {}           # (pin, out) -> {"pos": [side], "neg": [side]}
    meas = {}           # (pin, out, orise, point) -> [(delay, transition, side)]
    energy = {}         # (pin, inrise, point) -> [(measured fJ, liberty fJ, side)]
    pin_charge = {}     # (pin, inrise) -> [C]
    level_bad = []
    switched = {}       # point -> {(pin, state, input edge, output, precharge)} of the output edges seen
    for j, it in enumerate(instances):
        p, side, k = it["pin"], it["side"], it["point"]
        r, W = it["slew"] * T * h["derate"] / ramp_frac, it["W"]
        for e, start in it["edges"]:
            inrise = e == "r"
            tin = start + r * (h["input_threshold_pct_rise"] if inrise else 1 - h["input_threshold_pct_fall"])
            switching = []
            timed = it["pre"] is None or start == it["edges"][0][1]
            for o in outs:
                if o not in it["loads"] or not timed or off_limit(k, o):
                    continue
                va, vb = vals.get(f"va{j}{e}_{o}".lower()), vals.get(f"vb{j}{e}_{o}".lower())
                if va is None or vb is None:
                    raise BenchError(f"instance {j} ({p}): no level of {o}")
                if abs(vb - va) < vdd / 2:
                    continue
                orise = vb > va
                switched.setdefault(k, set()).add((p, _when(side), e, o, it["pre"]))
                switching.append((o, orise, vb - va))
                if it["pre"] is None and k == 0:
                    seen.setdefault((p, o), {"pos": [], "neg": []})["pos" if orise == inrise else "neg"].append(side)
                elif it["pre"] is not None and k == 0:
                    seen.setdefault((p, o), {"pos": [], "neg": [], "enable": []})["enable"].append((side, orise, e))
                tm, tr, end = _edge(h, vals, j, e, o, orise)
                rail = vdd if orise else 0.0
                if end is None or abs(end - rail) > RAIL * vdd:
                    level_bad.append((p, o, orise, k, side, end))
                d = None if tm is None else (tm - tin) / T
                meas.setdefault((p, o, orise, k), []).append((d, tr, side, None if it["pre"] is not None else orise == inrise))
            # energy of this input edge, static current excluded, switching energy of rising outputs excluded
            q, sa, sb = charge(vals, f"q{j}{e}"), vals.get(f"sa{j}{e}"), vals.get(f"sb{j}{e}")
            if None not in (q, sa, sb):
                static = sa * (tin - start) + sb * (start + W - tin)
                e_int = -(q - static) * vdd - sum(it["loads"][o] * h["cap"] * vdd * dv for o, orise, dv in switching if orise)
                libe = 0.0
                have = True
                for o, orise, _ in switching:
                    pw = power.get((p, o))
                    grp = pw.get_groups("rise_power" if orise else "fall_power") if pw is not None else []
                    if not grp:
                        have = False
                        break
                    libe += lookup(table(grp[0]), it["slew"], it["loads"][o]) * h["energy"]
                if switching and have and not any(off_limit(k, o) for o in outs):
                    # what the timer adds to it: half C * VDD^2 per switching output
                    sw = sum(0.5 * it["loads"][o] * h["cap"] * vdd * vdd for o, _, _ in switching)
                    group = ", ".join(f"{o} {'rise' if orise else 'fall'}" for o, orise, _ in switching)
                    energy.setdefault((p, group, k), []).append((e_int, libe, sw, side))
            c, ia, ib = charge(vals, f"c{j}{e}"), vals.get(f"ia{j}{e}"), vals.get(f"ib{j}{e}")
            if None not in (c, ia, ib) and k == 0 and (it["pre"] is None or it["pre"] == 0):
                qin = c - (ia * (tin - start) + ib * (start + W - tin))
                pin_charge.setdefault((p, inrise), []).append(abs(qin) / vdd / h["cap"])
    # an output edge that the first point shows must show at every point (at the limit point too)
    for k in range(1, len(points)):
        for p, side, e, o, pre in sorted(switched.get(0, set()) - switched.get(k, set()), key=str):
            if off_limit(k, o):
                continue
            rows.append(_row("limits" if k in limit_at else "cell_rise", f"{p}->{o} edge", None, None, None,
                             ok=False, note=f"{o} follows {p} {'rising' if e == 'r' else 'falling'} at {side} at the "
                             f"first point but does not switch within its window at point {k} {points[k]}"))
    # arcs and senses against the Liberty: an arc may have one group, or one per sense (each may hold only
    # `when` its condition on the other inputs is true); every state the cell switches the output in must be
    # timed by a group that holds there with that sense, and every group must time some state
    for (p, o), s in sorted(seen.items()):
        ts = timing.get((p, o))
        if "enable" in s:
            # a three-state enable arc's sense is its enabling input edge's (Liberty; the kit's einvp: rising
            # TE enables, positive_unate), whichever level the output takes
            mtype = "three_state_enable"
            dirs = {e for _, _, e in s["enable"]}
            msense = "non_unate" if len(dirs) == 2 else ("positive_unate" if "r" in dirs else "negative_unate")
            states = [(side, None) for side, _, _ in s["enable"]]
        else:
            mtype = "combinational"
            msense = ("non_unate" if s["pos"] and s["neg"] else "positive_unate" if s["pos"] else "negative_unate")
            states = [(side, True) for side in s["pos"]] + [(side, False) for side in s["neg"]]
        if not ts:
            rows.append(_row("sense", f"{p}->{o}", None, None, None, ok=False,
                             note=f"the cell has this arc ({msense}), the Liberty has no timing group for it"))
            continue
        lsenses = sorted({_s(t["timing_sense"]) for t in ts})
        lsense = lsenses[0] if len(lsenses) == 1 else "non_unate"
        ltype = "/".join(sorted({_s(t["timing_type"] or "combinational") for t in ts}))
        uncovered = [side for side, follows in states if not any(holds(t, side, follows) for t in ts)]
        idle = [t for t in ts if not any(holds(t, side, follows) for side, follows in states)]
        ok = lsense == msense and ltype == mtype and not uncovered and not idle
        note = f"Liberty {'+'.join(lsenses)} {ltype} ({len(ts)} group{'s' if len(ts) > 1 else ''}), measured {msense} {mtype}"
        if uncovered:
            note += f"; no group times the state {_when(uncovered[0])}"
        if idle:
            note += f"; the group {_group(idle[0])} times no state the cell switches in"
        rows.append(_row("sense", f"{p}->{o}", None, None, None, ok=ok, note=note))
    rows += _disable_rows(released, instances, points, vals, h)
    for (p, o), t in sorted(timing.items()):
        if (p, o) not in seen:
            rows.append(_row("sense", f"{p}->{o}", None, None, None, ok=False,
                             note="the Liberty times this arc; no edge of the cell's output follows this input"))
    for o, f in func.items():
        bad = _function_mismatch(ins, o, f, tri.get(o), instances, vals, vdd)
        rows.append(_row("sense", f"function of {o}", None, None, None, ok=not bad,
                         note=f"Liberty \"{f}\"" + (f"; the cell differs at {bad}" if bad else ": the cell agrees in every state")))
    # delays and transitions: each group against the worst of the states it holds in
    for (p, o, orise, k), ms in sorted(meas.items(), key=lambda x: (x[0][0], x[0][1], x[0][2], x[0][3])):
        ts = timing.get((p, o))
        if not ts:
            continue
        slew = next(it["slew"] for it in instances if it["pin"] == p and it["point"] == k)
        load = next(it["loads"][o] for it in instances if it["pin"] == p and it["point"] == k and o in it["loads"])
        pt = [round(slew, 4), round(load, 4)]
        key = "limits" if k in limit_at else None
        for t in ts:
            mine = [m for m in ms if holds(t, m[2], m[3])]
            label = f"{p}->{o}" + (f" {_group(t)}" if len(ts) > 1 else "")
            for name, idx in ((f"cell_{'rise' if orise else 'fall'}", 0), (f"{'rise' if orise else 'fall'}_transition", 1)):
                grp = t.get_groups(name)
                vals_ = [(m[idx], m[2]) for m in mine]
                if not grp or not vals_:
                    continue
                libv = lookup(table(grp[0]), slew, load)
                if any(v is None for v, _ in vals_):
                    side = next(s for v, s in vals_ if v is None)
                    rows.append(_row(name, f"{label} {name}", pt, libv, None, ok=False,
                                     note=f"the output does not cross its thresholds at {_when(side)}"))
                    continue
                worst, wside = slowest(vals_)
                best, bside = fastest(vals_)
                note = f"worst at {_when(wside)}"
                if len(vals_) > 1:
                    note += f"; best {best:.4g} at {_when(bside)}" if best < worst * 0.999 else f"; alike in all {len(vals_)} states"
                r = _row(name, f"{label} {name}", pt, libv, worst, note=note)
                if key:
                    r["limit"] = True
                rows.append(r)
    for (p, o, orise, k, side, end) in level_bad:
        rows.append(_row("limits" if k in limit_at else "cell_rise" if orise else "cell_fall",
                         f"{p}->{o} {'rise' if orise else 'fall'} level", None, None, end, ok=False,
                         note=f"ends at {end if end is None else round(end, 4)} V, not within {RAIL:.0%} of its rail, at "
                              f"point {k} {_when(side)}"))
    at_limit = {}
    for (p, o, orise, k), ms in meas.items():
        if k in limit_at:
            got = [m[1] for m in ms if m[1] is not None]
            if got:
                at_limit[o] = largest([at_limit.get(o, 0.0)] + got)
    rows += limit_rows(sig, outs, timing, ins, at_limit)
    # internal energy per input edge
    for (p, group, k), es in sorted(energy.items()):
        sim = sum(x[0] for x in es) / len(es) / h["energy"]
        libv = sum(x[1] for x in es) / len(es) / h["energy"]
        sw = sum(x[2] for x in es) / len(es) / h["energy"]
        slew = points[k][0]
        # the error counts against the larger of the internal energy and the switching energy the timer
        # books with it (a falling output's internal energy is near zero, so its ratio means nothing)
        scale = energy_scale(sim, sw)
        each = ", ".join(f"{_when(x[3])}: {x[0] / h['energy']:.3g}" for x in es)
        rows.append(_row("power", f"{p} -> {group}: internal energy", [round(slew, 4)], libv, sim, scale=scale,
                         note=f"mean of {len(es)} input edges ({each}); Liberty: the "
                         f"sum of the switching outputs' rise/fall_power; error {abs(libv - sim):.3g} against "
                         f"{scale:.3g} (the larger of the internal and the switching energy)"))
    # pin capacitance
    for p in ins:
        pg = sig[p]
        got = {}
        for inrise in (True, False):
            cs = pin_charge.get((p, inrise))
            if cs:
                got[inrise] = largest(cs)
        for attr, sim in (("rise_capacitance", got.get(True)), ("fall_capacitance", got.get(False)),
                          ("capacitance", (got[True] + got[False]) / 2 if len(got) == 2 else None)):
            if pg[attr] is None:
                continue
            if sim is None:
                rows.append(_row("capacitance", f"{p} {attr}", None, float(pg[attr]), None, ok=False,
                                 note="no edge of this pin was measured"))
                continue
            rows.append(_row("capacitance", f"{p} {attr}", None, float(pg[attr]), sim,
                             note="largest over the states" if attr != "capacitance" else "mean of rise and fall"))
    return rows


def holds(t, side, follows):
    """Whether timing group t times an edge in state `side` (the other inputs) whose output follows the
    input (True), inverts it (False) or is an enable edge (None): its `when` is true there, and its sense
    allows the edge."""
    if t["when"] is not None and not boolean(_s(t["when"]), side):
        return False
    sense = _s(t["timing_sense"])
    return follows is None or sense == "non_unate" or (sense == "positive_unate") == follows


def _disable_rows(released, instances, points, vals, h):
    """The three-state disable arcs: every enable pin and output the cell releases has a three_state_disable
    group whose sense is the releasing edge's; its cell_rise (a low output released) and cell_fall (a high
    one) against the worst state's delay, from the input's threshold to the last time the driver's current
    into the output held at VDD / 2 falls through DISABLED of its value before the edge."""
    rows, T = [], h["time"]
    got = {}
    for j, it in enumerate(instances):
        d = it.get("disable")
        if d is None:
            continue
        tz = vals.get(f"z{j}")
        got.setdefault((d["pin"], d["out"], d["falls"]), {}).setdefault(it["point"], []).append(
            (None if tz is None else (tz - it["tin"]) / T, d["high"], d["side"]))
    for (p, o, falls), pts in sorted(got.items(), key=str):
        ts = released.get((p, o), [])
        msense = "negative_unate" if falls else "positive_unate"
        lsense = "/".join(sorted({_s(t["timing_sense"]) for t in ts}))
        rows.append(_row("sense", f"{p}->{o} disable", None, None, None, ok=len(ts) == 1 and lsense == msense,
                         note=f"Liberty {len(ts)} three_state_disable group(s) {lsense or '-'}, measured {msense} "
                              f"(the {'falling' if falls else 'rising'} edge releases {o})"))
        if len(ts) != 1:
            continue
        for k, ms in sorted(pts.items()):
            slew = next(it["slew"] for it in instances if it.get("disable") and it["point"] == k)
            load = points[k][1] if points[k][1] is not None else 0.0
            for name, high in (("cell_rise", False), ("cell_fall", True)):
                mine = [m for m in ms if m[1] == high]
                grp = ts[0].get_groups(name)
                if not mine:
                    continue
                if not grp:
                    rows.append(_row(name, f"{p}->{o} disable {name}", [round(slew, 4)], None, None, ok=False,
                                     note=f"the cell releases a {'high' if high else 'low'} {o}; the group has no {name}"))
                    continue
                libv = lookup(table(grp[0]), slew, load)
                bad = [m for m in mine if m[0] is None]
                if bad:
                    rows.append(_row(name, f"{p}->{o} disable {name}", [round(slew, 4)], libv, None, ok=False,
                                     note=f"the driver's current does not fall to {DISABLED:.0%} at {_when(bad[0][2])}"))
                    continue
                worst = slowest(mine)
                rows.append(_row(name, f"{p}->{o} disable {name}", [round(slew, 4)], libv, worst[0],
                                 note=f"worst at {_when(worst[2])}; the driver's current into {o} held at VDD / 2 "
                                      f"down to {DISABLED:.0%}"))
    return rows


def _group(t):
    return _s(t["timing_sense"]) + (f" when {_s(t['when'])}" if t["when"] is not None else "")


def limit_rows(sig, outs, timing, ins=(), measured=None):
    """max_transition and max_capacitance of each output against its tables: a limit is within the extent
    the tables were characterized over, no less than the smallest index, no more than the largest (beyond
    it a timer extrapolates).  A max_capacitance below the tables' largest load by more than the delay
    tolerance must be where the output's own tables pass max_transition at the next load (else it is a min
    put where the max belongs, giving away range the tables hold), and at the limit point the bench's own
    transitions of the output (`measured`: {output: the largest}) must be within max_transition and the
    transition tolerance.  An input's own max_transition is within the tables' transitions.  Whether the
    cell still switches rail to rail and the tables hold at the limit is measured at the limit point."""
    rows = []
    tol = LIBERTY_TOL["cell_rise/cell_fall"]
    ttol = LIBERTY_TOL["rise/fall_transition"]
    alltabs = [table(g) for ts in timing.values() for t in ts for k in ("cell_rise", "cell_fall") for g in t.get_groups(k)]
    in_lims = [float(sig[p]["max_transition"]) for p in ins if sig[p]["max_transition"] is not None]
    for o in outs:
        mine = [t for (_, oo), ts in timing.items() if oo == o for t in ts]
        tabs = [table(g) for t in mine for k in ("cell_rise", "cell_fall") for g in t.get_groups(k)]
        if not tabs:
            continue
        max_tr = None if sig[o]["max_transition"] is None else float(sig[o]["max_transition"])
        for attr, axis in (("max_transition", 0), ("max_capacitance", 1)):
            lim = sig[o][attr]
            if lim is None:
                continue
            lim = float(lim)
            lo, hi = min(t[axis][0] for t in tabs), max(t[axis][-1] for t in tabs)
            ok = lo <= lim <= hi * (1 + 1e-9)
            note = f"the tables' index runs {lo:g} ... {hi:g}"
            if ok and lim < hi * (1 - tol):
                if attr == "max_capacitance" and max_tr is not None:
                    # below the extent: the output's tables must pass max_transition at the next load
                    trs = [table(g) for t in mine for k in ("rise_transition", "fall_transition") for g in t.get_groups(k)]
                    nxt = min((y for t in trs for y in t[1] if y > lim * (1 + 1e-9)), default=None)
                    top = max(min(in_lims + [max_tr]), min(t[0][0] for t in trs)) if trs else None
                    worst = max((lookup(t, x, nxt) for t in trs for x in t[0] if x <= top * (1 + 1e-9)),
                                default=None) if nxt is not None else None
                    ok = worst is not None and worst > max_tr
                    note += (f"; at the next load, {nxt:g}, the output's tables reach {worst:.4g} against max_transition "
                             f"{max_tr:g}" if worst is not None else "; no load above it in the tables")
                else:
                    ok = False
                    note += "; below the largest by more than the tolerance"
            rows.append(_row("limits", f"{o} {attr}", None, lim, hi, ok=ok, note=note))
        if measured and o in measured and max_tr is not None:
            got = measured[o]
            rows.append(_row("limits", f"{o} transition at the limit point", None, max_tr, got,
                             ok=got <= max_tr * (1 + ttol), note="the slowest output transition the bench measured "
                             "at max_transition and max_capacitance, against max_transition"))
    for p in ins:
        # an input's own limit: within the tables' transitions (the limit point measures the cell there)
        if sig[p]["max_transition"] is None or not alltabs:
            continue
        lim = float(sig[p]["max_transition"])
        lo, hi = min(t[0][0] for t in alltabs), max(t[0][-1] for t in alltabs)
        rows.append(_row("limits", f"{p} max_transition", None, lim, hi, ok=lo <= lim <= hi * (1 + 1e-9),
                         note=f"an input's own limit; the tables' index runs {lo:g} ... {hi:g}"))
    return rows


def _function_mismatch(ins, o, f, tri, instances, vals, vdd):
    """The first state where the settled level of o differs from the Liberty function (outputs in high
    impedance skipped), from the first point's instances, else ''."""
    for j, it in enumerate(instances):
        if it["point"] != 0 or it["pre"] is not None or o not in it["loads"]:
            continue
        for e, _ in it["edges"]:
            v = {**it["side"], it["pin"]: 1 if e == "r" else 0}
            if tri and boolean(tri, v):
                continue
            vb = vals.get(f"vb{j}{e}_{o}".lower())
            if vb is None:
                continue
            want = boolean(f, v)
            if abs(vb - want * vdd) > vdd / 2:
                return f"{_when(v)} ({vb:.3f} V)"
    return ""


def _when(side):
    return " ".join(f"{k}={v}" for k, v in sorted(side.items())) or "-"


# ---------------------------------------------------------------- entry point

def canonical(pex, out):
    """The extraction with the element lines of each subcircuit in a fixed order (sorted by what follows the
    element's name): Magic writes the same elements in another order from run to run, which changes the
    simulator's equation order and so the last digits of every figure.  The copy goes to the run folder."""
    lines = Path(pex).read_text().replace("\n+", " ").splitlines()
    res, body = [], None
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            res.append(line)
            body = []
        elif low.startswith(".ends") and body is not None:
            res += sorted(body, key=lambda x: (x.split()[0][0].upper(), x.split(None, 1)[1:]))
            res.append(line)
            body = None
        elif body is not None and line.strip() and not line.startswith("*"):
            body.append(line)
        else:
            res.append(line)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(res) + "\n")
    return Path(out)


def run(liberty, cell, pex, work, reltol=1e-4):
    lib_name = re.sub(r"\.lib$", "", Path(liberty).name)
    prefix = lib_name.split("__")[0]
    top = f"{prefix}__{cell}"
    h, cg = read(liberty, top)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    out = {"liberty": Path(liberty).name, "cell": cell, "top": top, "rows": []}
    if _s(cg["dont_use"] or "false") == "true" and not cg.get_groups("leakage_power") and not any(
            p.get_groups("timing") for p in cg.get_groups("pin")):
        out["dont_use"] = _s(cg["comment"] or "")
        return out
    pex = canonical(pex, Path(work) / f"{top}_pex.spice")
    if cg.get_groups("ff") or cg.get_groups("latch"):
        from libbench_seq import sequential        # tb/libbench_seq.py
        out["rows"] = sequential(h, cg, top, pex, Path(work), pdk, reltol)
    else:
        out["rows"] = combinational(h, cg, top, pex, Path(work), pdk, reltol)
    return out


def main(argv=None):
    """LIBERTY CELL PEX WORK OUT: one cell; LIBERTY JOBS.json: every job of the file, a list of {cell, pex,
    work, out}, in one process (the Liberty's parser loads once), with progress."""
    import time
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("liberty")
    ap.add_argument("args", nargs="+", help="CELL PEX WORK OUT, or JOBS.json")
    ap.add_argument("--reltol", type=float, default=1e-4)
    a = ap.parse_args(argv)
    if len(a.args) == 4:
        jobs = [dict(zip(("cell", "pex", "work", "out"), a.args))]
    elif len(a.args) == 1:
        jobs = json.loads(Path(a.args[0]).read_text())
    else:
        ap.error("give CELL PEX WORK OUT, or a jobs file")
    t0, st = time.time(), 0
    for k, job in enumerate(jobs):
        t = time.time()
        out = Path(job["out"])
        out.parent.mkdir(parents=True, exist_ok=True)
        try:
            res = run(a.liberty, job["cell"], job["pex"], job["work"], a.reltol)
        except (BenchError, OSError) as e:
            # the run is a result too: the report and the not-met list show the cell as not benched, with this line
            out.write_text(json.dumps({"liberty": Path(a.liberty).name, "cell": job["cell"], "error": str(e), "rows": []}))
            print(f"[{k + 1}/{len(jobs)}, {time.time() - t0:.0f} s] libbench: {job['cell']} in {Path(a.liberty).name}: {e}",
                  file=sys.stderr, flush=True)
            st = 1
            continue
        out.write_text(json.dumps(res, indent=1))
        bad = sum(not r["ok"] for r in res["rows"])
        state = f"dont_use, nothing to compare" if "dont_use" in res else \
            f"{len(res['rows'])} values compared, {bad} outside tolerance"
        print(f"[{k + 1}/{len(jobs)}, {time.time() - t0:.0f} s] libbench: {res['top']} {res['liberty']}: {state} "
              f"({time.time() - t:.1f} s)", flush=True)
    return st


if __name__ == "__main__":
    sys.exit(main())
