"""The proofs of SPEC 4 for one cell in one slice, built on the thin tool wrappers."""
import re
from pathlib import Path
from string import Template

from . import AvensError, ROOT
from .gates import FULL_SWING, HYSTERESIS, REDUCED_SWING, TIE_LOAD_OHM, clock_expr, hysteresis_ok, level_ok, reads_high
from .corners import deck_args
from .verify import icarus, ngspice
from .verify._run import pdk_root

VDD = 0.5
LOAD = 5e-15


def subckt_ports(spice, name):
    text = Path(spice).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise AvensError(f"no .subckt {name} in {Path(spice).name}")
    return [p for p in m.group(1).split() if "=" not in p]


def node(port, fn, raw=False):
    if port in ("VPWR", "VPB"):
        return "vpwr"
    if port in ("VGND", "VNB"):
        return "vgnd"
    if port in fn["inputs"]:
        return f"in_{port.lower()}"
    if port in fn["outputs"]:
        return f"{'raw' if raw else 'out'}_{port.lower()}"
    raise AvensError(f"extracted port {port} is not a pin of the cell")


def gray_vectors(inputs):
    n = len(inputs)
    seq = [i ^ (i >> 1) for i in range(2 ** n)] + [0]          # whole Gray cycle, back to the start
    return [{inp: (g >> (n - 1 - k)) & 1 for k, inp in enumerate(inputs)} for g in seq]


def transition_tour(inputs):
    """A closed walk from all-zero that makes every single-input transition from every state once (an Euler
    circuit of the input cube with each edge taken both ways): n*2^n edges. Every output edge a gate can make
    on one input change is made, from every side state, so no weak level hides on an edge a Gray cycle skips."""
    n = len(inputs)
    left = {v: [v ^ (1 << b) for b in range(n)] for v in range(2 ** n)}
    stack, walk = [0], []
    while stack:                                      # Hierholzer
        v = stack[-1]
        if left[v]:
            stack.append(left[v].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return [{inp: (g >> (n - 1 - k)) & 1 for k, inp in enumerate(inputs)} for g in walk]


def independent(fn):
    """The inputs the vectors walk: all but the complement pins (fn["complements"]: pin -> its input)."""
    return [i for i in fn["inputs"] if i not in fn.get("complements", {})]


def complemented(fn, vecs):
    """The vectors with every complement pin at the opposite of its input, pins in fn["inputs"] order."""
    comp = fn.get("complements", {})
    return [{i: (1 - v[comp[i]]) if i in comp else v[i] for i in fn["inputs"]} for v in vecs]


def logic_sim(cell, lib, fn, netlist, workdir, corner, model=None, vdd=VDD, restore=None, top=None, module=None,
              vecs=None, steps=200, options=""):
    """Every single-input transition from every state (transition_tour; or the given vectors) on the extracted
    netlist; compare with the Verilog model at each vector end.  steps: time steps per vector at most
    (the maximum step is period / steps); options: extra .option lines (a larger netlist may ask for KLU).
    restore={output: (netlist, subckt)}: each output goes through its extracted Schmitt buffer (A -> X), the
    5 fF sits on the restored output, and the levels must be full swing."""
    top = top or f"{lib}__{cell}"
    ports = subckt_ports(netlist, top)
    fn = dict(fn)
    extra = []
    if restore:
        if set(restore) != set(fn["outputs"]):
            raise AvensError(f"{cell}: restore names {sorted(restore)}, outputs are {fn['outputs']}")
        for rnet in sorted({str(Path(n).resolve()) for n, _ in restore.values()}):
            extra.append(f".include {rnet}")
        for o in fn["outputs"]:
            rnet, rtop = restore[o]
            m = {"A": f"raw_{o.lower()}", "X": f"out_{o.lower()}", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
            extra.append(f"XR{o} " + " ".join(m[p] for p in subckt_ports(rnet, rtop)) + f" {rtop}")
        fn["swing"] = "full"
    T = fn["period"][corner]
    tr, guard = T / 100, T / 100
    init = fn.get("init", [])          # sequential cells: vectors that set a known state first
    vecs = vecs or init + complemented(fn, transition_tour(independent(fn)))
    src = []
    for inp in fn["inputs"]:
        pts = [(0.0, vecs[0][inp] * vdd)]
        for k in range(1, len(vecs)):
            if vecs[k][inp] != vecs[k - 1][inp]:
                pts += [(k * T, vecs[k - 1][inp] * vdd), (k * T + tr, vecs[k][inp] * vdd)]
        src.append(f"V{inp} in_{inp.lower()} 0 PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")")
    loads = [f"CL{o} out_{o.lower()} 0 {LOAD:g}" for o in fn["outputs"]]
    for o, (src_in, r) in fn.get("hold", {}).items():        # a stated resistor holds a tri-stated output
        loads.append(f"RH{o} out_{o.lower()} in_{src_in.lower()} {r[corner]:g}")
    meas = [f".meas tran v_{o.lower()}_{k} FIND v(out_{o.lower()}) AT={(k + 1) * T - guard:.6g}"
            for k in range(len(vecs)) for o in fn["outputs"]]
    probes = " ".join(f"v(in_{i.lower()})" for i in fn["inputs"]) + " " + " ".join(f"v(out_{o.lower()})" for o in fn["outputs"]) \
        + " " + " ".join(f"i(V{i})" for i in fn["inputs"])
    wave = f"wave_{corner}.txt"
    deck = Template((ROOT / "tb/logic.spice").read_text()).substitute(
        cell=cell, lib=lib, **deck_args(corner), vdd=vdd, load=LOAD, period=T, guard=guard, pdk=pdk_root(),
        netlist=Path(netlist).resolve(), sources="\n".join(extra + src),
        ports=" ".join(node(p, fn, raw=bool(restore)) for p in ports),
        subckt=top, loads="\n".join(loads), meas="\n".join(meas), step=T / steps, stop=len(vecs) * T,
        options=options,
        wave=wave, probes=probes)
    m, _ = ngspice.simulate(deck, workdir, f"tran_{corner}")
    expect = icarus.expected(module or cell, fn["inputs"], fn["outputs"], vecs, Path(workdir) / "model", model=model)
    wavecols = ngspice.read_wave(Path(workdir) / wave, stop=len(vecs) * T)
    fails, levels = [], {o: {"high": None, "low": None} for o in fn["outputs"]}
    for k, (v, e) in enumerate(zip(vecs, expect)):
        for o in fn["outputs"]:
            key = f"v_{o.lower()}_{k}"
            if key not in m:
                raise AvensError(f"ngspice gave no measure {key} for {cell}")
            val, want = m[key], e[o]
            if want == "z" and o in fn.get("hold", {}):
                want = v[fn["hold"][o][0]]            # high impedance: the held level must stay
            if want not in (0, 1) and k < len(init):
                continue                              # state not set yet (sequential cells)
            if want not in (0, 1):
                fails.append(f"vector {k} {v}: model {o}={want}")
                continue
            lv = levels[o]
            margin = REDUCED_SWING if fn.get("swing") == "reduced" else FULL_SWING      # SPEC 4.3
            keep_worst_level(lv, want, val)
            if not level_ok(val, want, margin, vdd):
                fails.append(f"vector {k} {''.join(str(v[i]) for i in fn['inputs'])}: {o}={val:.3f} V, model {want}")
        if fn.get("adder"):                           # COUT = AB + (A^B)CIN, from the inputs alone
            a, b, ci = v["A"], v["B"], v["CIN"]
            want = (a & b) | ((a ^ b) & ci)
            val = m[f"v_cout_{k}"]
            if reads_high(val, vdd) != bool(want):
                fails.append(f"vector {k} {a}{b}{ci}: COUT={val:.3f} V but AB+(A^B)CIN={want}")
    delay, arc = worst_delay(wavecols, vecs, fn, T, vdd)
    energy = cycle_energy(wavecols, T, len(vecs), vdd, fn["inputs"])
    return {"ok": not fails, "fails": fails, "levels": levels, "delay": delay, "arc": arc,
            "energy_per_vector": energy, "period": T, "vectors": len(vecs),
            "energy_vdd_per_vector": cycle_energy(wavecols, T, len(vecs), vdd),
            "arcs": [(d, i, r, o, orise, v) for d, i, r, o, orise, v in arc_delays(wavecols, vecs, fn, T, vdd)],
            "toggles": sum(1 for k in range(1, len(vecs)) for o in fn["outputs"] if expect[k][o] != expect[k - 1][o])}


def keep_worst_level(lv, want, val):
    """lv {'high', 'low'}: the lowest level read where a 1 is wanted, the highest where a 0 (the worst of each,
    what the level gates judge and the reports print)."""
    if want == 1:
        lv["high"] = val if lv["high"] is None else min(lv["high"], val)
    else:
        lv["low"] = val if lv["low"] is None else max(lv["low"], val)


def nearest(t, x):
    """The index of the sample of t nearest x."""
    return min(range(len(t)), key=lambda n: abs(t[n] - x))


def _cross(t, y, level, t0, t1):
    for i in range(1, len(t)):
        if t[i] < t0 or t[i - 1] > t1:
            continue
        if (y[i - 1] - level) * (y[i] - level) <= 0 and y[i] != y[i - 1]:
            return t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1])
    return None


def arc_delays(w, vecs, fn, T, vdd):
    """Every 50%-50% input-to-output delay of the vector walk: (delay, input, rise?, output, out rise?, vector)."""
    t, arcs = w["time"], []
    for k in range(1, len(vecs)):
        changed = [i for i in fn["inputs"] if vecs[k][i] != vecs[k - 1][i]]
        if not changed:
            continue
        i = changed[0]
        tin = _cross(t, w[f"v(in_{i.lower()})"], vdd / 2, k * T, (k + 1) * T)
        for o in fn["outputs"]:
            y = w[f"v(out_{o.lower()})"]
            tout = _cross(t, y, vdd / 2, k * T, (k + 1) * T)
            if tin is not None and tout is not None:
                a = nearest(t, (k + 1) * T)
                arcs.append((tout - tin, i, bool(vecs[k][i]), o, y[a] > vdd / 2, vecs[k]))
    return arcs


def worst_delay(w, vecs, fn, T, vdd):
    arcs = arc_delays(w, vecs, fn, T, vdd)
    if not arcs:
        return 0.0, ""
    d, i, r, o, _, _ = slowest_arc(arcs)
    return d, f"{i}{'r' if r else 'f'}->{o}"


def slowest_arc(arcs, inp=None, out=None):
    """The slowest of the arcs (delay, input, rise?, output, ...), of input inp and output out where given;
    None if there is none."""
    return max((a for a in arcs if inp in (None, a[1]) and out in (None, a[3])), key=lambda a: a[0], default=None)


def cycle_energy(w, T, n, vdd, inputs=()):
    """Energy delivered to the cell over the whole vector walk (vectors 1..n-1), per vector: from VDD and
    from the drivers of `inputs` (a pass-transistor cell is partly powered by its inputs; none: VDD's only)."""
    t = w["time"]
    p = [-w["i(vdd)"][a] * vdd for a in range(len(t))]
    for inp in inputs:
        v, i = w[f"v(in_{inp.lower()})"], w[f"i(v{inp.lower()})"]
        p = [p[a] - v[a] * i[a] for a in range(len(t))]
    e = 0.0
    for a in range(1, len(t)):
        if t[a - 1] >= T:
            e += 0.5 * (p[a] + p[a - 1]) * (t[a] - t[a - 1])
    return e / max(1, n - 1)


def tie_dc(cell, lib, fn, netlist, workdir, corner, vdd=VDD, rload=TIE_LOAD_OHM):
    """Tie output with a stated load: rload to the opposite rail; must hold within FULL_SWING of its rail."""
    top = f"{lib}__{cell}"
    ports = subckt_ports(netlist, top)
    (o,) = fn["outputs"]
    high = o == "HI"
    loads = [f"RL out_{o.lower()} {'vgnd' if high else 'vpwr'} {rload:g}", f"CL out_{o.lower()} 0 {LOAD:g}"]
    deck = Template((ROOT / "tb/dc.spice").read_text()).substitute(
        cell=cell, lib=lib, **deck_args(corner), vdd=vdd, pdk=pdk_root(), netlist=Path(netlist).resolve(),
        ports=" ".join(node(p, fn) for p in ports), subckt=top, loads="\n".join(loads),
        prints=f"let vout=v(out_{o.lower()})\necho AVENS_VOUT $&vout")
    _, out = ngspice.simulate(deck, workdir, f"dc_{corner}")
    rows = ngspice.read_echo(out, "AVENS_VOUT", Path(workdir) / f"dc_{corner}.log")
    if len(rows) != 1:
        raise AvensError(f"ngspice printed {len(rows)} output levels for {cell}, not one")
    v = rows[0][0]
    ok = level_ok(v, 1 if high else 0, FULL_SWING, vdd)
    return {"ok": ok, "fails": [] if ok else [f"{o}={v:.3f} V under {rload:g} ohm"],
            "levels": {o: {"high" if high else "low": v}}, "load": f"{rload / 1e6:g} Mohm to the other rail + 5 fF"}


def body_ties(netlist, top):
    """In an extracted assembly of inverters, every device body is its source's rail node: the nfet body
    the node of the nfet source (VGND), the pfet body that of the pfet source (VPWR).  Without a tap
    the body is a node of its own (the well or the substrate) and the check fails."""
    bad = []
    text = Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and len(f) > 5 and "sky130_fd_pr__" in line:
            source, body = f[3], f[4]
            if body != source:
                bad.append(f"{f[0]} body on {body}, source on {source}")
    return bad


def schmitt_dc(cell, lib, fn, netlist, workdir, corner, vdd=VDD):
    """Quasi-static triangle up and down: VIH, VIL and the hysteresis width (>= 5% of VDD)."""
    top = f"{lib}__{cell}"
    ports = subckt_ports(netlist, top)
    out = fn["schmitt"]
    ramp = 5000 * fn["period"][corner]
    inverting = out == "Y"
    deck = Template((ROOT / "tb/schmitt.spice").read_text()).substitute(
        cell=cell, lib=lib, **deck_args(corner), vdd=vdd, pdk=pdk_root(), netlist=Path(netlist).resolve(),
        ports=" ".join(node(p, fn) for p in ports), subckt=top, load=LOAD,
        loads=f"CL out_{out.lower()} 0 {LOAD:g}", ramp=f"{ramp:g}", ramp2=f"{2 * ramp:g}",
        out=f"out_{out.lower()}", half=vdd / 2, updir="FALL" if inverting else "RISE",
        downdir="RISE" if inverting else "FALL", step=f"{ramp / 2000:g}")
    m, _ = ngspice.simulate(deck, workdir, f"schmitt_{corner}")
    if "vih" not in m or "vil" not in m:
        raise AvensError(f"ngspice gave no VIH/VIL for {cell} at {corner}")
    width = m["vih"] - m["vil"]
    ok = hysteresis_ok(width, vdd)
    return {"ok": ok, "vih": m["vih"], "vil": m["vil"], "width": width,
            "fails": [] if ok else [f"hysteresis {width * 1000:.1f} mV < {HYSTERESIS:.0%} of VDD"]}


def rewire_pfet_body(netlist, top, port, out):
    """Copy of an extracted netlist with every pfet body moved from VPB to the node of its diffusion on
    `port` (the GDI P-input n-well island option, for comparison; the layout keeps the body on VPWR)."""
    lines, n = [], 0
    for line in Path(netlist).read_text().splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and "sky130_fd_pr__pfet" in line:
            ds = [t for t in (f[1], f[3]) if t == port or t.startswith(port + ".")]
            if ds:
                f[4] = ds[0]
                line = " ".join(f)
                n += 1
        lines.append(line)
    if not n:
        raise AvensError(f"{top}: no pfet with a diffusion on {port} to rewire")
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def leakage(cell, fn, netlist, top, workdir, corner, vdd=VDD):
    """DC power per input vector (W), each from an operating point: from VDD and from the input drivers."""
    ports = subckt_ports(netlist, top)
    vecs = complemented(fn, gray_vectors(independent(fn))[:-1])
    src = [f"V{i} in_{i.lower()} 0 DC 0" for i in fn["inputs"]]
    steps = []
    for k, v in enumerate(vecs):
        steps += [f"alter V{i} dc = {v[i] * vdd}" for i in fn["inputs"]]
        pin = "".join(f" - {v[i] * vdd} * v{i.lower()}#branch" for i in fn["inputs"])
        steps += ["op", f"let il{k} = -{vdd} * vdd#branch{pin}", f"echo AVENS_LEAK {k} $&il{k}"]
    deck = Template((ROOT / "tb/leak.spice").read_text()).substitute(
        cell=cell, **deck_args(corner), vdd=vdd, pdk=pdk_root(), netlist=Path(netlist).resolve(),
        sources="\n".join(src), ports=" ".join(node(p, fn) for p in ports), subckt=top,
        loads="\n".join(f"CL{o} out_{o.lower()} 0 {LOAD:g}" for o in fn["outputs"]), steps="\n".join(steps))
    _, out = ngspice.simulate(deck, workdir, f"leak_{corner}")
    vals = [r[-1] for r in ngspice.read_echo(out, "AVENS_LEAK", Path(workdir) / f"leak_{corner}.log")]
    if len(vals) != len(vecs):
        raise AvensError(f"ngspice gave {len(vals)} of {len(vecs)} leakage points for {cell}")
    return vals


def _seq_nodes(ports, fn, clk, d, q):
    m = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", fn["clock"]: clk, fn["outputs"][0]: q}
    m.update({p: d for p in fn["inputs"] if p != fn["clock"]})
    return " ".join(m[p] for p in ports)


def clock_limit(cell, lib, fn, netlist, workdir, corner, vdd=VDD, steps=8):
    """The shortest clock a sequential cell works at, by bisection inside one ngspice session (alterparam).
    ff: minimum clock period of a toggle flip-flop (D = !Q through an ideal, delay-free inverter; clock
    50% duty, edges of 1/100 of the vector period, 5 fF on Q): Q must take both rail levels (within 5%)
    in turn at the end of each of the last six of eight cycles, so it includes clock-to-Q and setup.
    latch: minimum GATE high pulse width that passes both data values: D is set a vector period before
    a GATE pulse of that width, and Q must be within 5% of the new level a vector period after it.
    The search is geometric between T/20 and 2T (ff) or T/200 and T (latch), T the vector period, and
    `steps` halvings leave it known to 1.5% (ff) or 2.1% (latch)."""
    top = f"{lib}__{cell}"
    ports = subckt_ports(netlist, top)
    T = fn["period"][corner]
    tr = T / 100
    lines = [f"* Avens clock limit: {top}, {corner}, VDD={vdd}", f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {deck_args(corner)['model']}",
             f".include {Path(netlist).resolve()}", f".option temp={deck_args(corner)['temp']} tnom=25", ".option gmin=1e-15",
             f"VDD vpwr 0 {vdd}", "VSS vgnd 0 0", f"CLQ q 0 {LOAD:g}", f"XDUT {_seq_nodes(ports, fn, 'clk', 'd', 'q')} {top}"]
    if fn["sequential"] == "ff":
        hi, cycles = 2 * T, 8
        lines += [f".param per={hi:g}", f"VCLK clk 0 PULSE(0 {vdd} {{per/2}} {tr:g} {tr:g} {{per/2-{tr:g}}} {{per}})",
                  f"BINV d 0 V = {vdd} - v(q)"]
        meas = [f"let t{i} = ({i + 1} + 0.5) * $mid - {tr:g}" for i in range(cycles)]
        meas += [f"meas tran v{i} FIND v(q) AT=$&t{i}" for i in range(cycles)]
        good = clock_expr("ff", vdd, cycles)
        stop, lo = f"({cycles} + 1) * $mid", T / 20
    else:
        hi = T
        # D=0 with GATE high (Q=0), GATE low, D rises, pulse; D falls, pulse
        g = f"PWL(0 {vdd} {T:g} {vdd} {T + tr:g} 0 {{3*{T:g}}} 0 {{3*{T:g}+{tr:g}}} {vdd} {{3*{T:g}+pw}} {vdd} " \
            f"{{3*{T:g}+pw+{tr:g}}} 0 {{6*{T:g}}} 0 {{6*{T:g}+{tr:g}}} {vdd} {{6*{T:g}+pw}} {vdd} {{6*{T:g}+pw+{tr:g}}} 0)"
        lines += [f".param pw={hi:g}", f"VCLK clk 0 {g}",
                  f"VDAT d 0 PWL(0 0 {2 * T:g} 0 {2 * T + tr:g} {vdd} {5 * T:g} {vdd} {5 * T + tr:g} 0)"]
        meas = [f"let t0 = 3 * {T:g} + $mid + {T:g}", f"let t1 = 6 * {T:g} + $mid + {T:g}",
                "meas tran v0 FIND v(q) AT=$&t0", "meas tran v1 FIND v(q) AT=$&t1"]
        good = clock_expr("latch", vdd)
        stop, lo = f"7 * {T:g} + 2 * $mid", T / 200
    # time step: a fraction of the clock (ff) or of the vector period (latch: the bench is 7 periods long
    # whatever the pulse; its edges are breakpoints)
    tstep = "$mid / 200" if fn["sequential"] == "ff" else f"{T / 200:g}"
    par = "per" if fn["sequential"] == "ff" else "pw"
    # numbers live in control variables (set): vectors (let) belong to the plot of one run
    body = [f"set mid = {hi:g}", f"let tstop = {stop}", f"let tstep = {tstep}", "tran $&tstep $&tstop", *meas,
            f"let ok = {good}", "echo AVENS_HI_OK $&ok", "if ok = 0", "  quit", "end",
            f"set lo = {lo:g}", f"set hi = {hi:g}", f"repeat {steps}", "  let m = sqrt($lo * $hi)", '  set mid = "$&m"',
            f"  alterparam {par} = $mid", "  reset", f"  let tstop = {stop}", f"  let tstep = {tstep}",
            "  tran $&tstep $&tstop", *[f"  {m}" for m in meas], f"  let ok = {good}",
            "  if ok", "    set hi = $mid", "  else", "    set lo = $mid", "  end", "end", "echo AVENS_LIMIT $hi $lo"]
    deck = "\n".join(lines + [".control", "set noaskquit", *body, ".endc", ".end", ""])
    _, out = ngspice.simulate(deck, workdir, f"clock_{corner}")
    log = Path(workdir) / f"clock_{corner}.log"
    first = ngspice.read_echo(out, "AVENS_HI_OK", log)
    if len(first) != 1:
        raise AvensError(f"ngspice gave no clock-limit result for {top} at {corner}")
    what = "minimum clock period" if fn["sequential"] == "ff" else "minimum GATE pulse width"
    if first[0][0] < 0.5:
        return {"ok": False, "what": what, "fails": [f"fails at {hi * 1e9:g} ns ({what} search start)"], "levels": {}}
    last = ngspice.read_echo(out, "AVENS_LIMIT", log)
    if len(last) != 1 or len(last[0]) != 2:
        raise AvensError(f"ngspice ended the clock-limit bisection of {top} at {corner} without a result")
    hi_, lo_ = last[0]
    return {"ok": True, "what": what, "limit": hi_, "resolution": hi_ / lo_ - 1, "fails": [], "levels": {},
            "bench": "toggle (D = !Q, ideal inverter), 5 fF" if fn["sequential"] == "ff" else "pulse on GATE, 5 fF"}
