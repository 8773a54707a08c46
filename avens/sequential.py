"""Characterization of the sequential cells (dfxtp_1, dlxtp_1) at a corner, from the Magic R+C extraction.

Two ngspice runs.  The first is one transient, like avens.characterize: every table point is its own
instance of the extracted cell in one deck, every input an ideal ramp of its own source.  After an init
window and a quiet one, window e (of 2 per table transition) holds the measured edges at the table's
transition e // 2.
- Clock to Q (ff: CLK rising; latch: GATE rising, the latch opening): one instance per load.  The init
  window sets Q = 0 (a clock pulse with D = 0) and raises D; window e starts with a clock rising edge
  that moves Q to the D set before it (Q rises in even windows, falls in odd ones); at 60% of the window
  the clock falls and at 80% D toggles (both at the fastest transition), so the next edge moves Q back.
  Delay 50%-50% from the clock, transition 20%-80% of Q.
- Internal energy as Liberty books it (issue 25) and as a timer adds it up (OpenSTA: every edge of an
  input pin adds that pin's internal_power, every edge of an output the arc's): an edge's energy is what
  its instance's supply delivers from the edge to the window's end (before the next edge of any input),
  less the static current (leakage_power books it) before the input's 50% point and after it (the supply
  current at the window's start and end), less C * VDD * dV on a rising Q (switching energy).
  * the clock pin (`internal_power` without related_pin, indexed by the clock's transition): rise_power,
    a clock rising edge that leaves Q as it is (D = Q, both values); fall_power, a clock falling edge,
    the mean over the states it can meet (flip-flop: D and Q in every combination, D != Q after D moved
    while the clock was high; latch: D = Q, as an open latch has them);
  * the D pin: a D edge that does not move Q, the mean over the states of the clock and the stored value
    in which it does not (flip-flop: clock low and high, Q 0 and 1; latch: GATE low, Q 0 and 1);
  * the clock arc (Q's internal_power related to the clock): the clock rising edge that moves Q less the
    clock pin's rise_power at that transition, since the timer adds both for that edge; the latch's
    transparent D -> Q arc: the D edge that moves Q (GATE held high) less the D pin's power.
  Pin capacitance: the largest over the instances (states) of an input source's charge over its edge's
  window at the middle transition (static current excluded) / VDD: the clock's rising edges (moving Q at
  the middle load, and leaving it), its falling edges, D's edges (and a latch's D while transparent, at the
  largest transition: it drives what it passes to, issue 24).
- Latch D to Q (transparent, GATE held high): one instance per load, D making every transition.
- Leakage: one instance per state of the inputs and the stored value IQ (flip-flop: all 8; latch: the
  6 that hold, an open latch has IQ = D), the state written through the pins in the init window (D = IQ
  and a clock edge that captures it, then the clock and D moved to the state) with a nodeset of Q at IQ,
  its static power (the supply's and what the high inputs feed in) averaged over the last 10% of the run;
  Q must still be at IQ there.
The second run finds setup, hold and the minimum pulse widths by bisection, every table point at once, in
one ngspice session (alterparam between runs), on the full R+C extraction (with its resistors shorted a
setup moved by 9% at ss, dfxtp_1 in avens_s10), trtol 1 and reltol 1e-4: near its boundary a hold ends on
one side of the master's metastable point or the other, and looser numerics moved dfxtp_1's by 5% at ss.  A constraint instance sets Q to the old value (ff: a clock pulse with D old; latch:
GATE high with D old), then moves D to the new value with its 50% point `off` after the 50% point of the
clock edge that captures (ff: CLK rising; latch: GATE falling), both at the table's transitions.
- setup: the latest `off` for which Q reaches 50% of the new level no later than 10% after its nominal
  delay (ff: clock to Q; latch: D to Q after the D edge; measured in the same run on a reference instance
  with D set long before) and ends within 10% of the new level; setup time = -off.
- hold: the earliest `off` for which Q stays within 10% of VDD of the old level from the clock edge to
  the end of the window; hold time = off.
- min_pulse_width_high: the narrowest clock high pulse (50% to 50%, edges at the fastest table transition)
  that still captures: D set to the new value long before the pulse, Q (old value before it) must end
  within 5% of VDD of the new value, for both values (the wider of the two).  Flip-flop: the slave must
  take the master's value before the clock falls again; latch: D must pass to Q while GATE is open.
- min_pulse_width_low (flip-flop): the narrowest clock low pulse between two captures that lets the
  second capture take a new D: the clock high (Q captured old), D moved to new while it is high, then low
  for the pulse (the master takes D) and high again; Q must end within 5% of VDD of the new value, both
  values.  A latch has none: a low GATE only holds, and a latch opened again after a low pulse of any
  width passes D, so no width fails.
Each bisection halves a bracket (setup/hold: between -R and +R, R the two edges' half ramps plus three
of the cell's slowest delay, at most SPAN edge windows; pulses: between one fast ramp and 0.3 windows)
until it is no wider than RESOLUTION: 2% of its value or 1 ns, the larger (at most MAXITER runs, a
count).  Setup and hold are the middle of the final bracket; a pulse width its passing end."""
import json
from pathlib import Path

from . import AvensError, ROOT
from .characterize import SLEW_HI, SLEW_LO, keep_largest, short_resistors, table_slews
from .checks import LOAD, VDD, nearest, subckt_ports
from .corners import model, temp
from .verify import ngspice
from .verify._run import pdk_root

CONSTRAINT_SLEWS = (0, -1)              # the table transitions of the 2x2 constraint tables: the first and last
RESOLUTION = (0.02, 1e-9)   # a constraint or pulse width is resolved to 2% of its value or 1 ns, the larger
MAXITER = 24            # bisection runs at most (2 SPAN windows to 1 ns takes 16 at ss): a count, never a time
MAXSTEP = 25            # bisection runs: the longest time step is the edge window / MAXSTEP (no forced points)
RAMP_STEPS = 50         # ... and the slowest ramp / RAMP_STEPS: a hold of the latch's D at its slowest GATE edge
                        # (2 us) moved by 1 ns with the time steps, its TG turning off somewhere along that ramp
SPAN = 0.35             # the search runs from -SPAN to +SPAN edge windows around the clock edge
PULSE_SPAN = 0.3        # a pulse width is searched up to this many edge windows
HOLD_BAND = 0.10        # hold: Q within 10% of VDD of its old level; setup: Q ends within 10% of the new one
RAIL = 0.05             # a pulse captures when Q ends within 5% of VDD of the new level


def _ramp(slew):
    return slew / (SLEW_HI - SLEW_LO)


def _pwl(pts):
    return "PWL(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in pts) + ")"


def _wave(v0, edges):
    """PWL points of a source at v0 that ramps to each new level at its edges [(start, ramp, level)]."""
    pts, level = [(0.0, v0)], v0
    for t, r, new in sorted(edges):
        if new != level:
            pts += [(t, level), (t + r, new)]
            level = new
    return pts


def _nodes(ports, fn, j, clk, d):
    node = {"VPWR": f"p{j}", "VPB": f"p{j}", "VGND": "0", "VNB": "0", fn["clock"]: clk}
    for p in fn["inputs"]:
        node.setdefault(p, d)
    for o in fn["outputs"]:
        node[o] = f"o{j}_{o}"
    return " ".join(node[p] for p in ports)


def _inst(j, top, ports, fn, clk, d, cl, vdd, meters=()):
    """Instance j: its own supply VD<j>, clock source VC<j> (node c<j>) and D source VN<j> (node n<j>), both
    PWL points, load cl on Q (node o<j>_Q); a charge meter on each source of `meters` (_meter)."""
    (q,) = fn["outputs"]
    return [f"VD{j} p{j} 0 {vdd}", f"VC{j} c{j} 0 {_pwl(clk)}", f"VN{j} n{j} 0 {_pwl(d)}",
            f"CL{j}_{q} o{j}_{q} 0 {cl:g}", f"XC{j} {_nodes(ports, fn, j, f'c{j}', f'n{j}')} {top}",
            *[x for src in meters for x in _meter(f"{src}{j}")]]


METER = 1e-15           # a charge meter's capacitor: 1 V is 1 fC


def _meter(src):
    """A charge meter on source src: its current mirrored into METER (node m_<src>), held at 0 until the reset
    (node mrst).  Read at two times it gives the charge between them, integrated with the circuit's own rule,
    and over a short span the mean current there.  The current itself, read at one time point, is not that:
    the trapezoidal rule makes it ring from point to point (+-1.5 nA on a settled flip-flop against 30 pA of
    leakage), and the ringing cancels in its integral."""
    return [f"F{src} 0 m_{src} {src} 1", f"CM{src} m_{src} 0 {METER:g}", f"SM{src} m_{src} 0 mrst 0 msw"]


def _window_meas(key, src, a, b):
    """The meter of src read just before a, at a, just before b and at b (window [a, b])."""
    dt = (b - a) / 200
    return [f".meas tran {key}_{n} FIND v(m_{src}) AT={t:.7g}" for n, t in ((0, a - dt), (1, a), (2, b - dt), (3, b))]


def _window_charge(m, key, a, b, tin):
    """The charge of a window read by _window_meas, less the static current before it (until the input's 50%
    point tin) and at its end (from there on), C."""
    dt = (b - a) / 200
    v = [m[f"{key}_{n}"] * METER for n in range(4)]
    return v[3] - v[1] - ((v[1] - v[0]) / dt * (tin - a) + (v[3] - v[2]) / dt * (b - tin))


def _energy_meas(j, e, a, b):
    return _window_meas(f"e{j}_{e}", f"VD{j}", a, b)


def _energy(m, j, e, a, b, tin, vdd):
    """Internal energy (J) of window e of instance j over [a, b]: its supply's, static current excluded."""
    return -_window_charge(m, f"e{j}_{e}", a, b, tin) * vdd


class _Deck:
    """The instances of the table run: netlist lines, measures, waveform probes, and what each instance is."""

    def __init__(self):
        self.lines, self.meas, self.probes, self.inst = [], [], [], []

    def add(self, kind, ln, ms, probes=(), **info):
        j = len(self.inst)
        self.inst.append(dict(kind=kind, j=j, **info))
        self.lines += ln(j)
        self.meas += ms(j)
        self.probes += [p.format(j=j) for p in probes]
        return j


def _instances(dk, top, ports, fn, slews, loads, starts, win, vdd):
    """Every instance of the table run (module docstring), added to dk; returns the measured windows
    {j: [(e, a, b, 50% time of the input, input pin)]} and those whose input pin's charge is measured too
    (the middle transition's; a latch's transparent D: the largest) {j: [the same]}."""
    (q,) = fn["outputs"]
    ff = fn["sequential"] == "ff"
    clk = fn["clock"]
    (dpin,) = [p for p in fn["inputs"] if p != clk]
    fast = _ramp(min(slews))
    ramp = [_ramp(slews[e // 2]) for e in range(len(starts))]
    end = win - win / 1000                       # a measured window ends just before the next edge
    windows, charges = {}, {}
    init_pulse = [(0.1 * win, fast, vdd), (0.4 * win, fast, 0.0)]       # writes Q = D in the init window
    k = len(starts) // 2 & ~1                  # the middle transition's windows: k (rising input), k + 1
    src = {clk: "VC", dpin: "VN"}

    def measured(j, spans, pin, cw=()):
        windows[j] = [(e, a, b, a + ramp[e] / 2, pin) for e, a, b in spans]
        charges[j] = [w for w in windows[j] if w[0] in cw]
        return [x for e, a, b in spans for x in _energy_meas(j, e, a, b)] + \
            [x for e, a, b, _, _ in charges[j] for x in _window_meas(f"q{j}_{e}", f"{src[pin]}{j}", a, b)]
    # clock to Q: one instance per load
    for li, cl in enumerate(loads):
        ce, de, level = list(init_pulse), [(0.8 * win, fast, vdd)], vdd
        for e, t in enumerate(starts):
            level = 0.0 if level else vdd
            ce += [(t, ramp[e], vdd), (t + 0.6 * win, fast, 0.0)]
            de.append((t + 0.8 * win, fast, level))
        spans = [(e, t, t + 0.6 * win - win / 1000) for e, t in enumerate(starts)]
        cw = (k, k + 1) if li == len(loads) // 2 else ()        # the clock's charge at the middle load
        dk.add("clock", lambda j, cl=cl, ce=ce, de=de: _inst(j, top, ports, fn, _wave(0.0, ce), _wave(0.0, de), cl, vdd,
                                                             ("VD", "VC")),
               lambda j, spans=spans, cw=cw: measured(j, spans, clk, cw), ("v(c{j})", f"v(o{{j}}_{q})"), load=li)
    # the clock pin: rising edges with D = Q (each value), falling edges
    for v in (0.0, vdd):
        ce = init_pulse + [(t, ramp[e], 0.0 if e % 2 else vdd) for e, t in enumerate(starts)]
        spans = [(e, t, t + end) for e, t in enumerate(starts)]
        dk.add("clock_pin", lambda j, ce=ce, v=v: _inst(j, top, ports, fn, _wave(0.0, ce), [(0.0, v)], LOAD, vdd,
                                                        ("VD", "VC")),
               lambda j, spans=spans: measured(j, spans, clk, (k, k + 1)), held=[v] * len(starts))
    if ff:
        # clock falling edges with D != Q: D moved while the clock was high (a fast capture before it)
        for p in (0.0, vdd):
            ce, de, held, dv = list(init_pulse), [], [], p
            for e, t in enumerate(starts):
                if e % 2 == 0:
                    ce.append((t, fast, vdd))
                    de.append((t + 0.5 * win, fast, vdd - dv))
                else:
                    ce.append((t, ramp[e], 0.0))
                    held.append(dv)
                    dv = vdd - dv
            spans = [(e, t, t + end) for e, t in enumerate(starts) if e % 2]
            dk.add("clock_pin", lambda j, ce=ce, de=de, p=p: _inst(j, top, ports, fn, _wave(0.0, ce), _wave(p, de), LOAD,
                                                                    vdd, ("VD", "VC")),
                   lambda j, spans=spans: measured(j, spans, clk, (k + 1,)), held=held)
    # the D pin: D edges that leave Q, clock low (and high: flip-flop), Q each value
    for c in ((0.0, vdd) if ff else (0.0,)):
        for v in (0.0, vdd):
            ce = init_pulse + ([(0.5 * win, fast, vdd)] if c else [])
            de = [(0.7 * win, fast, 0.0)] + [(t, ramp[e], 0.0 if e % 2 else vdd) for e, t in enumerate(starts)]
            spans = [(e, t, t + end) for e, t in enumerate(starts)]
            dk.add("d_pin", lambda j, ce=ce, de=de, v=v: _inst(j, top, ports, fn, _wave(0.0, ce), _wave(v, de), LOAD, vdd,
                                                          ("VD", "VN")),
                   lambda j, spans=spans: measured(j, spans, dpin, (k, k + 1)), held=[v] * len(starts))
    if not ff:
        # transparent: D to Q with GATE held high, one instance per load
        for li, cl in enumerate(loads):
            de = [(t, ramp[e], 0.0 if e % 2 else vdd) for e, t in enumerate(starts)]
            spans = [(e, t, t + end) for e, t in enumerate(starts)]
            # D's charge while transparent: at the middle load and the largest transition
            cw = (len(starts) - 2, len(starts) - 1) if li == len(loads) // 2 else ()
            dk.add("dq", lambda j, cl=cl, de=de: _inst(j, top, ports, fn, [(0.0, vdd)], _wave(0.0, de), cl, vdd, ("VD", "VN")),
                   lambda j, spans=spans, cw=cw: measured(j, spans, dpin, cw), ("v(n{j})", f"v(o{{j}}_{q})"), load=li)
    return windows, charges


def _leakage_instances(dk, top, ports, fn, win, stop, vdd):
    """One instance per state of the clock, D and the stored value IQ that can hold, the state written
    through the pins in the init window (module docstring)."""
    ff = fn["sequential"] == "ff"
    clk = fn["clock"]
    (dpin,) = [p for p in fn["inputs"] if p != clk]
    (q,) = fn["outputs"]
    fast = win / 1000
    for c in (0, 1):
        for d in (0, 1):
            for v in (0, 1):
                if not ff and c and d != v:
                    continue                    # an open latch has Q = D
                # D = IQ and a capture (ff: a rising clock edge; latch: open from the start), then the state
                ce = [(0.1 * win, fast, vdd)] if ff else []
                if not c:
                    ce.append((0.3 * win, fast, 0.0))
                de = [(0.5 * win, fast, vdd * d)]

                def ln(j, ce=ce, de=de, v=v):
                    c0 = 0.0 if ff else vdd
                    return _inst(j, top, ports, fn, _wave(c0, ce), _wave(vdd * v, de), LOAD, vdd) + \
                        [f".nodeset v(o{j}_{q})={vdd * v:g}"]

                def ms(j):
                    return [f".meas tran l{j} AVG i(VD{j}) FROM={0.9 * stop:.7g} TO={stop:.7g}",
                            f".meas tran lc{j} AVG i(VC{j}) FROM={0.9 * stop:.7g} TO={stop:.7g}",
                            f".meas tran ln{j} AVG i(VN{j}) FROM={0.9 * stop:.7g} TO={stop:.7g}",
                            f".meas tran lq{j} FIND v(o{j}_{q}) AT={stop - win / 1000:.7g}"]
                dk.add("leakage", ln, ms, state={clk: c, dpin: d, "IQ": v})


def characterize(cell, lib, corner, fn, pex, workdir, vdd=VDD, slews=None, loads=None, constraints=True):
    """Tables of a sequential cell; the dict avens.export.liberty writes (arcs, pin power, constraints,
    pulse widths, leakage per state)."""
    from .characterize import LOADS, STEPS as TSTEPS, breakpoints, edge_timing, saves, setup, window
    top = f"{lib}__{cell}"
    slews, loads = slews or table_slews(corner), loads or LOADS
    ports = subckt_ports(pex, top)
    win = window(fn, corner, slews)
    # the init window and one more: a state written at the start settles (its leakage drifts by 10% over
    # the first microseconds at tt) before the first measured edge
    starts = [2 * win + k * win for k in range(2 * len(slews))]
    stop = starts[-1] + win
    (q,) = fn["outputs"]
    clk = fn["clock"]
    (dpin,) = [p for p in fn["inputs"] if p != clk]
    dk = _Deck()
    windows, charges = _instances(dk, top, ports, fn, slews, loads, starts, win, vdd)
    _leakage_instances(dk, top, ports, fn, win, stop, vdd)
    for it in dk.inst:                   # Q must hold where an edge should leave it
        if it.get("held"):
            dk.meas += [f".meas tran h{it['j']}_{e} FIND v(o{it['j']}_{q}) AT={b:.7g}" for e, _, b, _, _ in windows[it["j"]]]
    deck = "\n".join([
        f"* Avens sequential characterization: {top}, corner {corner}, VDD={vdd} V, {len(dk.inst)} instances",
        *setup(corner, short_resistors(pex, top, Path(workdir) / f"{top}_rshort.spice")),
        # the charge meters count from the quiet window on
        f"VMRST mrst 0 PWL(0 1 {win:.7g} 1 {win + 1e-12:.7g} 0)", ".model msw sw vt=0.5 vh=0 ron=100 roff=1e16",
        *dk.lines, breakpoints(starts, slews, win), *dk.meas, saves(dk.meas, dk.probes),
        ".control", "set wr_singlescale",
        "set wr_vecnames", f"tran {win / TSTEPS:.9g} {stop:.9g}", "wrdata wave.txt " + " ".join(dk.probes),
        ".endc", ".end", ""])
    m, _ = ngspice.simulate(deck, workdir, f"char_{corner}")
    w = ngspice.read_wave(Path(workdir) / "wave.txt", stop=stop)
    for it in dk.inst:                  # edge_timing reads the input as v(i<j>)
        j = it["j"]
        if it["kind"] in ("clock", "dq"):
            w[f"v(i{j})"] = w[f"v(c{j})" if it["kind"] == "clock" else f"v(n{j})"]
    for it in dk.inst:
        j = it["j"]
        for (e, _, _, _, _), h in zip(windows.get(j, []), it.get("held", [])):
            if abs(m[f"h{j}_{e}"] - h) > HOLD_BAND * vdd:
                raise AvensError(f"{top} {corner}: Q moved on an edge that must leave it ({it['kind']} instance {j}, "
                                 f"window {e}: {m[f'h{j}_{e}']:.3f} V, not {h:g} V)")
    n = len(slews)
    # pin power: {pin: {rise|fall: [per transition]}}, the mean over the instances (states)
    pin_power = {}
    for it in dk.inst:
        if it["kind"] in ("clock_pin", "d_pin"):
            for e, a, b, tin, pin in windows[it["j"]]:
                key = "fall" if e % 2 else "rise"
                pin_power.setdefault(pin, {}).setdefault(key, [[] for _ in range(n)])[e // 2].append(
                    _energy(m, it["j"], e, a, b, tin, vdd))
    pin_power = {p: {k: [sum(x) / len(x) for x in v] for k, v in d.items()} for p, d in pin_power.items()}
    arcs = []
    for kind, pin, sense, timing, base in (("clock", clk, "non_unate", "rising_edge", lambda e: pin_power[clk]["rise"]),
                                           ("dq", dpin, "positive_unate", "combinational",
                                            lambda e: pin_power[dpin]["fall" if e % 2 else "rise"])):
        its = [it for it in dk.inst if it["kind"] == kind]
        if not its:
            continue
        t = {"pin": pin, "out": q, "sense": sense, "kind": timing, "when": []}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            t[name] = [[None] * len(loads) for _ in slews]
        for it in its:
            j, li = it["j"], it["load"]
            for e, a, b, tin, _ in windows[j]:
                orise = e % 2 == 0
                key = "rise" if orise else "fall"
                delay, trans, swing = edge_timing(w, j, q, a, win, vdd, orise, full=True, what=f"{top} {corner}")
                # the edge's internal energy less what the timer adds for the input pin's own edge
                energy = _energy(m, j, e, a, b, tin, vdd) - (loads[li] * vdd * swing if orise else 0.0) - base(e)[e // 2]
                for name, val in ((f"cell_{key}", delay), (f"{key}_transition", trans), (f"{key}_power", energy)):
                    t[name][e // 2][li] = val
        arcs.append(t)
    # pin capacitance: the largest over the instances (states) of the input source's charge over its edge's
    # window, static current excluded, / VDD
    caps = {clk: {}, dpin: {}}
    for j, ws in charges.items():
        for e, a, b, tin, pin in ws:
            key = "fall" if e % 2 and dk.inst[j]["kind"] != "clock" else "rise"       # clock to Q: rising clock edges
            keep_largest(caps[pin], key, abs(_window_charge(m, f"q{j}_{e}", a, b, tin)) / vdd)
    leak = []
    for it in dk.inst:
        if it["kind"] == "leakage":
            j, s = it["j"], it["state"]
            if abs(m[f"lq{j}"] - vdd * s["IQ"]) > HOLD_BAND * vdd:
                raise AvensError(f"{top} {corner}: the leakage state {s} does not hold (Q at {m[f'lq{j}']:.3f} V)")
            leak.append([s, -(m[f"l{j}"] + m[f"lc{j}"] * s[clk] + m[f"ln{j}"] * s[dpin]) * vdd])
    nominal = _nominal(arcs, loads)
    cons = None
    if constraints:
        cons = bisections(top, fn, pex, ports, corner, slews, win, vdd, nominal, Path(workdir) / "constraints")
    return {"arcs": arcs, "capacitance": caps, "pin_power": pin_power,
            "constraints": cons and {k: cons[k] for k in ("setup", "hold")},
            "min_pulse_width": cons and cons["pulse"], "resolution": cons and cons["resolution"],
            "constraint_slews": [slews[i] for i in CONSTRAINT_SLEWS] if constraints else None,
            "leakage": leak, "slews": list(slews), "loads": list(loads)}


def _nominal(arcs, loads):
    """Delays at 5 fF per arc kind, edge and transition: the setup criterion's reference."""
    li = nearest(loads, LOAD)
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
        c = bisections(top, fn, net, *args, Path(workdir) / name,
                       points=[(CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[0], True)], pulses=False)
        out.append((c["setup"]["rise"][0][0], c["hold"]["rise"][0][0]))
    return out


def _constraint_cases(fn, slews, win, vdd, nominal, points, q, ports, top):
    """Netlist lines and cases of the setup and hold instances (module docstring), and per setup case a
    reference instance (number 1000 + its own) with D set long before, whose delay is the nominal one."""
    ff = fn["sequential"] == "ff"
    fast = _ramp(min(slews))
    tc = 1.1 * win                                  # 50% point of the capturing clock edge
    tend = tc + 0.6 * win
    dmax = max(v for arc in nominal.values() for vals in arc.values() for v in vals)
    lines, cases = [], []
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
                    lines += [f".param x{j}=0", f"VC{j} c{j} 0 {_pwl(c)}",
                              f"VN{j} n{j} 0 PWL(0 {old} {{{tc - rd / 2:.9g}+x{j}}} {old} {{{tc + rd / 2:.9g}+x{j}}} {new})"]
                    key = "rise" if rise else "fall"
                    if what == "setup":
                        # the nominal delay, from the reference in this run (the same netlist and numerics: at ss
                        # a setup moved by 10% with a clock-to-Q 1% apart, Q there following D's arrival); a
                        # time point near the check, from the tables' delay (the run has no other forced points)
                        jr, tr = 1000 + j, 0.5 * win
                        dref = [(0, old), (tr, old), (tr + rd, new)]
                        lines += [f"VD{jr} p{jr} 0 {vdd}", f"VC{jr} c{jr} 0 {_pwl(c)}", f"VN{jr} n{jr} 0 {_pwl(dref)}",
                                  f"CL{jr} o{jr}_{q} 0 {LOAD:g}", f"XC{jr} {_nodes(ports, fn, jr, f'c{jr}', f'n{jr}')} {top}"]
                        if ff:
                            ref = f"FROM={tc - rc / 2:.9g} TO={tend:.9g}"
                            chk = f"1.1 * r{j} - {0.1 * tc:.7g}"
                            at = f"{tc + 1.1 * nominal['rising_edge'][key][ci]:.9g}"
                        else:
                            ref = f"FROM={tr:.9g} TO={tc - rc / 2:.9g}"
                            chk = f"{tc:.7g} + 1.1 * (r{j} - {tr + rd / 2:.7g}) + $mid{j}"
                            at = f"{{{tc + 1.1 * nominal['combinational'][key][di]:.9g}+x{j}}}"
                        lines.append(f"VB{j} b{j} 0 PWL(0 0 {at} 0 {tend:.9g} 0)")
                    # the search range: both edges' half ramps and three of the slowest delay, at most SPAN windows
                    r = min(SPAN * win, rc / 2 + rd / 2 + 3 * dmax)
                    # setup passes at the early end (lo), hold at the late end (hi)
                    cases.append({"j": j, "di": di, "ci": ci, "rise": rise, "what": what, "lo": -r, "hi": r,
                                  "pass": "lo" if what == "setup" else "hi"})
                    if what == "setup":
                        cases[-1].update(chk=chk, ref=f"WHEN v(o{jr}_{q})={vdd / 2:g} CROSS=LAST {ref}")
    return lines, cases


def _pulse_cases(fn, slews, win, vdd, j0):
    """Netlist lines and cases of the pulse-width instances (module docstring): per kind (high; low for a
    flip-flop) and new value, the clock pulse's width a parameter x<j>."""
    ff = fn["sequential"] == "ff"
    fast = _ramp(min(slews))
    tc = 1.1 * win
    lines, cases = [], []
    for kind in (("high", "low") if ff else ("high",)):
        for rise in (True, False):
            j = j0 + len(cases)
            old, new = (0.0, vdd) if rise else (vdd, 0.0)
            hi, lo = (vdd, 0.0) if kind == "high" else (0.0, vdd)        # the pulse's level, the clock's rest level
            if kind == "high" and ff:          # write old (a pulse), D to new, then the pulse
                c = [(0, 0), (0.1 * win, 0), (0.1 * win + fast, vdd), (0.3 * win, vdd), (0.3 * win + fast, 0)]
            elif kind == "high":               # open with D old, closed, D to new, then the pulse
                c = [(0, vdd), (0.3 * win, vdd), (0.3 * win + fast, 0)]
            else:                               # capture old, D to new while high, then the low pulse and the capture
                c = [(0, 0), (0.1 * win, 0), (0.1 * win + fast, vdd)]
            pulse = (f"{tc - fast / 2:.9g} {lo:g} {tc + fast / 2:.9g} {hi:g} "
                     f"{{{tc - fast / 2:.9g}+x{j}}} {hi:g} {{{tc + fast / 2:.9g}+x{j}}} {lo:g}")
            lines += [f".param x{j}={PULSE_SPAN * win:g}",
                      f"VC{j} c{j} 0 PWL(" + " ".join(f"{t:.9g} {v:g}" for t, v in c) + f" {pulse})",
                      f"VN{j} n{j} 0 PWL(0 {old} {0.5 * win:.9g} {old} {0.5 * win + fast:.9g} {new})"]
            cases.append({"j": j, "what": kind, "rise": rise, "lo": fast, "hi": PULSE_SPAN * win, "pass": "hi"})
    return lines, cases


def bisections(top, fn, net, ports, corner, slews, win, vdd, nominal, workdir, points=None, pulses=True):
    """Setup and hold of D to the capturing clock edge, 2x2 (D transition x clock transition) per D edge,
    and the minimum clock pulse widths, by bisection in one ngspice session (module docstring).  Returns
    {setup|hold: {rise|fall: grid [d slew][clk slew]}} (None where `points`, a list of (D slew index, clock
    slew index, D rising), leaves a point out), pulse: {high, low (ff)} and resolution: {what: the final
    bracket's widest width}."""
    (q,) = fn["outputs"]
    tc = 1.1 * win
    tend = tc + 0.6 * win
    lines, cases = _constraint_cases(fn, slews, win, vdd, nominal, points, q, ports, top)
    if pulses:
        pl, pc = _pulse_cases(fn, slews, win, vdd, len(cases))
        lines += pl
        cases += pc
    for cs in cases:
        j = cs["j"]
        lines += [f"VD{j} p{j} 0 {vdd}", f"CL{j} o{j}_{q} 0 {LOAD:g}", f"XC{j} {_nodes(ports, fn, j, f'c{j}', f'n{j}')} {top}"]
    half, lo10, hi10 = vdd / 2, HOLD_BAND * vdd, (1 - HOLD_BAND) * vdd

    def test(cs, prefix):
        j, rise = cs["j"], cs["rise"]
        o = f"v(o{j}_{q})"
        if cs["what"] == "setup":
            return [f"{prefix}meas tran r{j} {cs['ref']}", f"{prefix}let tchk = {cs['chk']}",
                    f"{prefix}meas tran a{j} FIND {o} AT=$&tchk",
                    f"{prefix}meas tran b{j} FIND {o} AT={tend - win / 100:.9g}",
                    f"{prefix}let ok{j} = " + (f"(a{j} gt {half:g}) and (b{j} gt {hi10:g})" if rise
                                               else f"(a{j} lt {half:g}) and (b{j} lt {lo10:g})")]
        if cs["what"] == "hold":
            ext = "MAX" if rise else "MIN"
            return [f"{prefix}meas tran a{j} {ext} {o} FROM={tc - win / 4:.9g} TO={tend - win / 100:.9g}",
                    f"{prefix}let ok{j} = " + (f"a{j} lt {lo10:g}" if rise else f"a{j} gt {hi10:g}")]
        return [f"{prefix}meas tran a{j} FIND {o} AT={tend - win / 100:.9g}",
                f"{prefix}let ok{j} = " + (f"a{j} gt {(1 - RAIL) * vdd:g}" if rise else f"a{j} lt {RAIL * vdd:g}")]

    rel, floor = RESOLUTION
    tran = f"tran {win / 2000:.9g} {tend:.9g} 0 {min(win / MAXSTEP, _ramp(max(slews)) / RAMP_STEPS):.9g}"
    body = [f"set lo{cs['j']} = {cs['lo']:g}\nset hi{cs['j']} = {cs['hi']:g}\nset dn{cs['j']} = 0" for cs in cases]
    body += [f"repeat {MAXITER + 1}", "  let nd = 0"]
    for cs in cases:
        # a bracket no wider than 2% of its smaller end (in magnitude) or 1 ns is done; the others halve
        j = cs["j"]
        body += [f"  let wd = $hi{j} - $lo{j}", f"  let ea = abs($lo{j})", f"  let eb = abs($hi{j})",
                 "  let tl = ea * (ea lt eb) + eb * (ea ge eb)", f"  let tl = {rel:g} * tl",
                 f"  let tl = tl * (tl gt {floor:g}) + {floor:g} * (tl le {floor:g})",
                 "  if wd le tl", f"    set dn{j} = 1", "  end",
                 f"  if $dn{j} eq 0", "    let nd = nd + 1", f"    let mm = ($lo{j} + $hi{j}) / 2", f'    set mid{j} = "$&mm"',
                 f"    alterparam x{j} = $mid{j}", "  end"]
    body += ["  if nd eq 0", "    break", "  end", "  echo AVENS_ITER $&nd",
             "  reset", f"  {tran}"]
    for cs in cases:
        j = cs["j"]
        passing, failing = ("lo", "hi") if cs["pass"] == "lo" else ("hi", "lo")
        body += [f"  if $dn{j} eq 0", *test(cs, "    "), f"    if ok{j}", f"      set {passing}{j} = $mid{j}", "    else",
                 f"      set {failing}{j} = $mid{j}", "    end", "  end"]
    body += ["end"] + [f"echo AVENS_CONS {cs['j']} $dn{cs['j']} $lo{cs['j']} $hi{cs['j']}" for cs in cases]
    deck = "\n".join([f"* Avens setup/hold and pulse-width bisection: {top}, {corner}, {len(cases)} instances",
                      f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {model(corner)}",
                      f".include {Path(net).resolve()}", f".option temp={temp(corner)} tnom=25", ".option gmin=1e-15",
                      ".options klu trtol=1 reltol=1e-4", *lines, ".control", "set noaskquit", *body, ".endc", ".end", ""])
    _, out = ngspice.simulate(deck, workdir, f"cons_{corner}")
    res = {int(a): (int(d), b, c) for a, d, b, c in ngspice.read_echo(out, "AVENS_CONS", Path(workdir) / f"cons_{corner}.log")}
    if len(res) != len(cases):
        raise AvensError(f"{top} {corner}: the bisection gave {len(res)} of {len(cases)} results")
    n = len(CONSTRAINT_SLEWS)
    out_ = {w: {k: [[None] * n for _ in range(n)] for k in ("rise", "fall")} for w in ("setup", "hold")}
    out_["pulse"], out_["resolution"] = {}, {}
    for cs in cases:
        j = cs["j"]
        done, lo, hi = res[j]
        what = f"{cs['what']} ({'new value 1' if cs['rise'] else 'new value 0'})"
        if not done:
            raise AvensError(f"{top} {corner}: the {what} bisection of instance {j} is not resolved after {MAXITER} runs "
                             f"({lo * 1e9:.4g} .. {hi * 1e9:.4g} ns)")
        # a bound the bracket never left: it never passed (the passing end), or never failed (the other)
        if (cs["pass"] == "lo" and lo == cs["lo"]) or (cs["pass"] == "hi" and hi == cs["hi"]):
            raise AvensError(f"{top} {corner}: {what} does not pass even at {(cs['lo'] if cs['pass'] == 'lo' else cs['hi']) * 1e9:.4g} ns")
        if (cs["pass"] == "lo" and hi == cs["hi"]) or (cs["pass"] == "hi" and lo == cs["lo"]):
            raise AvensError(f"{top} {corner}: {what} passes up to its search bound, {(cs['hi'] if cs['pass'] == 'lo' else cs['lo']) * 1e9:.4g} ns")
        keep_largest(out_["resolution"], cs["what"], hi - lo)
        if cs["what"] in ("setup", "hold"):
            val = -(lo + hi) / 2 if cs["what"] == "setup" else (lo + hi) / 2
            out_[cs["what"]]["rise" if cs["rise"] else "fall"][CONSTRAINT_SLEWS.index(cs["di"])][CONSTRAINT_SLEWS.index(cs["ci"])] = val
        else:
            keep_largest(out_["pulse"], cs["what"], hi)
    return out_
