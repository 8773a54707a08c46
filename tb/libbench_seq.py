"""The independent Liberty bench for sequential cells (an `ff` or `latch` group; tb/libbench.py runs it).

What it measures, each by its own instances of the extracted cell, every input an ideal ramp:
- the clock arc (clock -> Q, rising_edge or falling_edge as the group's clock says) at the off-grid and
  limit points of its table: D set a window before, the previous state the opposite; delay, transition,
  and that Q moves on the active clock edge and not on the other;
- internal energy as a timer adds it up (OpenSTA: each edge of an input pin adds the pin's own
  internal_power, each edge of an output the arc's): an edge's energy is what the instance's supply
  delivers from the edge to the end of its window, less the static current just before the edge (until
  the input's threshold) and at the window's end (from there on), less C * VDD * dV on a rising Q.  The
  clock edge that moves Q is compared with the clock pin's power for that edge plus the arc's; the
  latch's open D edge with the D pin's plus the D -> Q arc's.  The edges that leave Q (clock pin: the
  active edge with D = Q, the inactive edge in every state it can meet, D != Q after D moved while the
  clock was active included; D pin: with the clock inactive (and, flip-flop, active), both stored values)
  are each compared, as the mean over those states, with the pin's own internal_power (no related_pin;
  a pin without one books 0), within the tolerance of the larger of the energy and the switching energy a
  timer books for the pin's own capacitance (half C VDD^2);
- a latch's transparent arc (D -> Q with the enable held open): as a combinational arc;
- setup and hold at every point of their tables: the D edge placed one step either side of the Liberty's
  value (the step is the constraint tolerance times the value, at least RESOLUTION, the finest a
  constraint is stated to).  A setup passes when Q reaches its threshold no later than PUSHOUT after the
  delay of a D set long before (clock-to-Q for a flip-flop, D-to-Q for a latch) and ends at the new level;
  a hold passes when Q stays within 10% of VDD of its old level.  The Liberty value holds when the bench
  passes at value + step and fails at value - step, so the cell's own value is within a step of it
  (reported as the Liberty's value when bracketed);
- min_period (flip-flop): a toggle flip-flop (D = !Q through an ideal inverter) clocked at the Liberty's
  period times 1 + tolerance must alternate Q between the rails (within 10% of VDD) at the end of each of
  its last six cycles, and at 1 - tolerance must not;
- min_pulse_width_high / _low: a pulse of the Liberty's width times 1 + tolerance must pass a new D value
  to Q (within 5% of the rail), both values, and at 1 - tolerance must not (a low pulse of a flip-flop:
  the clock active, D moved, the clock inactive for the pulse and active again); a flip-flop must have
  both, a latch the high one;
- pin capacitance of the clock and D from the clock-arc instances; leakage per state of the inputs and
  the stored value (the ff/latch group's state variable, IQ): each state written through the pins (D =
  the value and a capture, then the inputs moved) and held LEAK_HOLD, its static power (the supply's
  and what the high inputs feed in) at the end, Q checked; each `when` against every state it holds in,
  every state the cell can hold under some `when`, and cell_leakage_power against the mean of the
  states."""
import re

from libbench import (BenchError, METER, meter, LIBERTY_TOL, PUSHOUT, RAIL, STEPS, WINDOW, _deck, _pwl, _row, _s,
                      _when, boolean, energy_scale, grid_points, largest, leak_scale, limit_rows, lookup, pins, ports,
                      table)

KS = (-1, 1)
HOLD_BAND = 0.10           # a hold passes when Q stays within 10% of VDD of its old level
RESOLUTION = 1e-9          # s: the finest a setup or hold is stated to (issue 25: 2% of its value or 1 ns)
LEAK_HOLD = 2e-3           # s: a leakage state is held this long (at tt it settles within 1% in 0.1 ms)
CONSTRAINT_STEPS = 50      # setup and hold decks: the longest time step is clock-to-Q (+ transition) / this


def sequential(h, cell, top, pex, work, pdk, reltol):
    sig, pg = pins(cell)
    grp = (cell.get_groups("ff") or cell.get_groups("latch"))[0]
    kind = grp.group_name
    clk_expr = _s(grp["clocked_on"] if kind == "ff" else grp["enable"])
    d = _s(grp["next_state"] if kind == "ff" else grp["data_in"])
    m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", clk_expr)
    if not m or not re.fullmatch(r"[A-Za-z_]\w*", d):
        raise BenchError(f"{top}: clock {clk_expr!r} / data {d!r}: only a plain pin (or its inverse) is supported")
    clk, active = m.group(2), 0 if m.group(1) else 1
    ins = [p for p, g in sig.items() if _s(g["direction"]) == "input"]
    outs = [p for p, g in sig.items() if _s(g["direction"]) == "output"]
    if sorted(ins) != sorted([clk, d]) or len(outs) != 1:
        raise BenchError(f"{top}: inputs {ins}, outputs {outs}: the bench knows one clock, one data pin and one output")
    q = outs[0]
    state = [_s(a) for a in grp.args] or ["IQ", "IQ_N"]           # the stored value and its complement
    c = Seq(h, top, ports(pex, top), pg, clk, active, d, q, kind, pex, work, pdk, reltol, state)
    arcs = {(_s(t["related_pin"]), _s(t["timing_type"] or "combinational")): t for t in sig[q].get_groups("timing")}
    power = {_s(p["related_pin"]): p for p in sig[q].get_groups("internal_power")}
    # an input pin's own internal_power (no related_pin): what a timer adds for every edge of the pin
    c.pin_groups = {p: [g for g in sig[p].get_groups("internal_power") if g["related_pin"] is None] for p in (clk, d)}
    clock_arc = next((t for (p, ty), t in arcs.items() if p == clk and ty in ("rising_edge", "falling_edge")), None)
    rows = []
    if clock_arc is None:
        raise BenchError(f"{top}: no clock arc {clk} -> {q} in the Liberty")
    tab = table(clock_arc.get_group("cell_rise"))
    max_tr = float(sig[q]["max_transition"] or h["max_transition"] or tab[0][-1])
    max_cap = float(sig[q]["max_capacitance"] or tab[1][-1])
    points = grid_points(tab, (max_tr, max_cap))
    rows += c.clock_arcs(clock_arc, power.get(clk), points, sig, arcs)
    rows += c.pin_power(points, clock_arc, sig)
    rows += limit_rows(sig, [q], {(p, q): [t] for (p, _), t in arcs.items()})
    if kind == "latch":
        t = arcs.get((d, "combinational"))
        rows += c.transparent(t, power.get(d), points)
    rows += c.constraints(sig[d], tab, clock_arc)
    if sig[clk]["min_period"] is not None:
        rows += c.min_period(float(sig[clk]["min_period"]), tab, clock_arc)
    for attr in ("min_pulse_width_high", "min_pulse_width_low"):
        if sig[clk][attr] is not None:
            rows += c.pulse(attr, float(sig[clk][attr]), tab, clock_arc)
        elif kind == "ff" or attr.endswith("high"):
            # a flip-flop has a narrowest high and low clock pulse, a latch a narrowest open pulse
            rows.append(_row("min_pulse_width", f"{clk} {attr}", None, None, None, ok=False,
                             note=f"the Liberty has no {attr} on the clock pin; a {kind} fails below some width"))
    rows += c.leakage(cell, tab, clock_arc)
    rows += c.capacitance(sig)
    return rows



# ---- brackets and limits (each tried on unequal values in both orders, with its min and max swapped:
# tests/test_minmax.py)

def bracket(verdicts):
    """(the largest value that fails, the smallest that passes), None for a side with no value: a limit
    passes at values at or above it, so it lies between the two.  verdicts: (value, passes?) pairs."""
    fails = [x for x, ok in verdicts if not ok]
    works = [x for x, ok in verdicts if ok]
    return (max(fails) if fails else None), (min(works) if works else None)


def extent(xs):
    """(least, greatest) of the values tried."""
    return min(xs), max(xs)


def constraint_step(value, tol, T):
    """The offset step either side of a setup or hold: its tolerance of the value, never finer than
    RESOLUTION (a step of the tolerance of clock-to-Q hid 33 ns quantization)."""
    return max(tol * abs(value) * T, RESOLUTION)


def later(a, b):
    """The later of two times: a latch's D-to-Q runs from its D edge, or from when it opened if D came first."""
    return max(a, b)


def off_rail(x, vdd):
    """How far a level is from its nearer rail."""
    return min(x, vdd - x)


class Seq:
    def __init__(self, h, top, port_list, pg, clk, active, d, q, kind, pex, work, pdk, reltol, state=("IQ", "IQ_N")):
        self.h, self.top, self.ports, self.pg = h, top, port_list, pg
        self.clk, self.active, self.d, self.q, self.kind = clk, active, d, q, kind
        self.pex, self.work, self.pdk, self.reltol = pex, work, pdk, reltol
        self.state = list(state) + [None] * (2 - len(state))
        self.vdd, self.T = h["vdd"], h["time"]
        self.frac = h["slew_upper_threshold_pct_rise"] - h["slew_lower_threshold_pct_rise"]
        self.charge = {}                   # (pin, rise) -> [C in Liberty units]
        self.pin_groups = {}               # pin -> its own internal_power groups

    def env(self, clk, d, stored):
        """A state for a Liberty `when`: the clock's and D's logic levels and the stored value (and its
        complement)."""
        e = {self.clk: clk, self.d: d, self.state[0]: stored}
        if self.state[1]:
            e[self.state[1]] = 1 - stored
        return e

    def pin_lib(self, pin, rise, slew, env):
        """What a timer adds for one edge of `pin` in state env: the pin's own rise_power / fall_power at
        the transition, summed over its groups whose `when` holds (Liberty energy units; 0 without any)."""
        total = 0.0
        for g in self.pin_groups.get(pin, []):
            if g["when"] is not None and not boolean(_s(g["when"]), env):
                continue
            tabs = g.get_groups("rise_power" if rise else "fall_power")
            if tabs:
                total += lookup(table(tabs[0]), slew, 0.0)
        return total

    def ramp(self, slew):
        return slew * self.T * self.h["derate"] / self.frac

    def lvl(self, active):
        """The clock's voltage at its active (1) or inactive (0) level."""
        return self.vdd * (active if self.active else 1 - active)

    def inst(self, j, clk_pts, d_pts, load, extra=()):
        """Instance j: its supply, clock and D sources (PWL points, times in s), Q's load."""
        node = {n: (f"d{j}" if k == "vdd" else "0") for n, k in self.pg.items()}
        node.update({self.clk: f"c{j}", self.d: f"a{j}", self.q: f"q{j}"})
        lines = [f"VD{j} d{j} 0 {self.vdd}", f"VC{j} c{j} 0 {_pwl(clk_pts)}",
                 f"C{j} q{j} 0 {load * self.h['cap']:.6g}", *extra]
        if d_pts is not None:
            lines.append(f"VA{j} a{j} 0 {_pwl(d_pts)}")
        lines.append(f"X{j} " + " ".join(node[n] for n in self.ports) + f" {self.top}")
        lines += meter(f"d{j}", f"VD{j}") + meter(f"c{j}", f"VC{j}") + (meter(f"a{j}", f"VA{j}") if d_pts is not None else [])
        return lines

    def c2q(self, arc, slew, load):
        """The Liberty's slowest clock-to-Q delay + transition at (slew, load), s."""
        big = 0.0
        for dn, sn in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            if arc.get_groups(dn) and arc.get_groups(sn):
                big = max(big, lookup(table(arc.get_group(dn)), slew, load) + lookup(table(arc.get_group(sn)), slew, load))
        return big * self.T

    def thr(self, rise):
        return self.h["output_threshold_pct_rise" if rise else "output_threshold_pct_fall"] * self.vdd

    def edge_meas(self, j, tag, start, end, node):
        """Measures of an output edge in [start, end]: levels at both ends, threshold and slew crossings."""
        h, vdd = self.h, self.vdd
        out = [f".meas tran va{j}{tag} FIND v({node}) AT={start:.7g}", f".meas tran vb{j}{tag} FIND v({node}) AT={end:.7g}"]
        for lv in sorted({h["output_threshold_pct_rise"], h["output_threshold_pct_fall"], h["slew_lower_threshold_pct_rise"],
                          h["slew_upper_threshold_pct_rise"], h["slew_lower_threshold_pct_fall"],
                          h["slew_upper_threshold_pct_fall"]}):
            out.append(f".meas tran w{j}{tag}_{round(lv * 1000)} WHEN v({node})={lv * vdd:.6g} CROSS=LAST "
                       f"FROM={start:.7g} TO={end:.7g}")
        return out

    @staticmethod
    def window_meas(key, meter_node, start, end):
        """A source's charge over [start, end] from its meter, and the meter over the last 1/200 of the
        window before start and before end: the static current there.  The current itself, read at one time
        point, is not: with the trapezoidal rule it rings by +-1.5 nA from point to point on the flip-flop
        (against 30 pA of leakage), and only its integral, the meter, is free of that."""
        dt = (end - start) / 200
        return [f".meas tran {key}{n} FIND v({meter_node}) AT={t:.7g}"
                for n, t in ((0, start - dt), (1, start), (2, end - dt), (3, end))]

    @staticmethod
    def window_charge(vals, key, tin, start, end):
        """The charge of window_meas(key) less the static current before the input's threshold tin (the one
        before start) and after it (the one at end), C; or None."""
        m = [vals.get(f"{key}{n}".lower()) for n in range(4)]
        if None in m:
            return None
        dt = (end - start) / 200
        sa, sb = (m[1] - m[0]) * METER / dt, (m[3] - m[2]) * METER / dt
        return (m[3] - m[1]) * METER - (sa * (tin - start) + sb * (end - tin))

    def energy_meas(self, j, tag, start, end):
        return self.window_meas(f"q{j}{tag}_", f"m_d{j}", start, end)

    def edge(self, vals, j, tag, tin):
        """(rise, delay, transition, end level) of the output edge measured as tag, Liberty units."""
        h, vdd = self.h, self.vdd
        va, vb = vals.get(f"va{j}{tag}".lower()), vals.get(f"vb{j}{tag}".lower())
        if va is None or vb is None:
            raise BenchError(f"{self.top}: no level measured for instance {j} {tag}")
        if abs(vb - va) < vdd / 2:
            return None, None, None, vb
        rise = vb > va
        g = lambda lv: vals.get(f"w{j}{tag}_{round(lv * 1000)}".lower())       # noqa: E731
        tm = g(h["output_threshold_pct_rise" if rise else "output_threshold_pct_fall"])
        ta = g(h["slew_lower_threshold_pct_rise" if rise else "slew_lower_threshold_pct_fall"])
        tb = g(h["slew_upper_threshold_pct_rise" if rise else "slew_upper_threshold_pct_fall"])
        if None in (tm, ta, tb):
            return rise, None, None, vb
        return rise, (tm - tin) / self.T, abs(tb - ta) / h["derate"] / self.T, vb

    def energy(self, vals, j, tag, tin, start, end, rising_load=0.0, dv=0.0):
        """Internal energy of a window (Liberty units): the supply's, static current excluded, less C * VDD * dV
        of a rising load."""
        q = self.window_charge(vals, f"q{j}{tag}_", tin, start, end)
        if q is None:
            return None
        return (-q * self.vdd - rising_load * self.h["cap"] * self.vdd * dv) / self.h["energy"]

    def run(self, name, lines, meas, stop, title, tmax=None, edges=()):
        return _deck(self.h, self.top, self.pex, self.work / name, self.pdk, self.reltol, None, lines, meas, stop,
                     title=title, tmax=tmax, edges=edges)

    # ---- clock -> Q
    def clock_arcs(self, arc, pw, points, sig, arcs):
        rows, vdd = [], self.vdd
        fast = self.ramp(table(arc.get_group("cell_rise"))[0][0])
        kind_ty = _s(arc["timing_type"])
        want_ty = "rising_edge" if self.active else "falling_edge"
        sense_rows = []
        for k, (slew, load) in enumerate(points):
            r = self.ramp(slew)
            W = r + WINDOW * self.c2q(arc, slew, load)
            t0 = W / 50
            A, I = self.lvl(1), self.lvl(0)
            # write Q = 0 (D = 0, a clock pulse), D rises at td1 (a window before the clock), measured active
            # edge at t1 (Q rises), inactive edge at t1 + W, D falls at td2, active edge at t2 (Q falls)
            td1 = t0 + W
            t1 = td1 + W
            td2 = t1 + 1.5 * W
            t2 = td2 + W
            clk = [(0, I), (t0, I), (t0 + fast, A), (t0 + W / 2, A), (t0 + W / 2 + fast, I), (t1, I), (t1 + r, A),
                   (t1 + W, A), (t1 + W + fast, I), (t2, I), (t2 + r, A)]
            dp = [(0, 0), (td1, 0), (td1 + fast, vdd), (td2, vdd), (td2 + fast, 0)]
            lines = self.inst(k, clk, dp, load)
            meas = []
            for tag, start in (("r", t1), ("f", t2)):
                meas += self.edge_meas(k, tag, start, start + W, f"q{k}")
                meas += self.energy_meas(k, tag, start, start + W * 0.999)      # before the next edge
                meas += self.window_meas(f"c{k}{tag}_", f"m_c{k}", start, start + W * 0.999)
            # the inactive edge at t1 + W must leave Q alone
            meas += [f".meas tran vi{k}a FIND v(q{k}) AT={t1 + W:.7g}", f".meas tran vi{k}b FIND v(q{k}) AT={td2:.7g}"]
            meas += self.window_meas(f"c{k}i_", f"m_c{k}", t1 + W, td2 - W / 1000)
            for tag, a, b in (("dr", td1, t1), ("df", td2, t2)):
                meas += self.window_meas(f"c{k}{tag}_", f"m_a{k}", a, b - W / 1000)
            vals = self.run(f"clk{k}", lines, meas, t2 + W + t0, f"{self.clk} -> {self.q} at point {k}",
                            edges=[(t1, r, W), (t2, r, W), (t1 + W, fast, W / 2), (td1, fast, W), (td2, fast, W)])
            pt = [round(slew, 4), round(load, 4)]
            tin = {"r": t1 + r * self.h["input_threshold_pct_rise"], "f": t2 + r * self.h["input_threshold_pct_rise"]}
            if not self.active:
                tin = {"r": t1 + r * (1 - self.h["input_threshold_pct_fall"]), "f": t2 + r * (1 - self.h["input_threshold_pct_fall"])}
            for tag, start, want in (("r", t1, True), ("f", t2, False)):
                rise, dly, tr, end = self.edge(vals, k, tag, tin[tag])
                if rise is None or rise != want:
                    rows.append(_row("cell_rise" if want else "cell_fall", f"{self.clk}->{self.q} {'rise' if want else 'fall'}",
                                     pt, None, None, ok=False, note=f"Q does not {'rise' if want else 'fall'} after the active "
                                     f"clock edge (ends at {end:.3f} V)"))
                    continue
                name = "rise" if want else "fall"
                if abs(end - (vdd if want else 0)) > RAIL * vdd:
                    rows.append(_row("limits" if k == len(points) - 1 else f"cell_{name}", f"{self.clk}->{self.q} {name} level",
                                     pt, None, end, ok=False, note=f"ends at {end:.4f} V, not within {RAIL:.0%} of its rail"))
                for entry, val in ((f"cell_{name}", dly), (f"{name}_transition", tr)):
                    if not arc.get_groups(entry):
                        continue
                    libv = lookup(table(arc.get_group(entry)), slew, load)
                    rows.append(_row(entry, f"{self.clk}->{self.q} {entry}", pt, libv, val,
                                     note="limit point" if k == len(points) - 1 else ""))
                if pw is not None and pw.get_groups(f"{name}_power") and k < len(points) - 1:
                    e = self.energy(vals, k, tag, tin[tag], start, start + W * 0.999, load if want else 0.0, vdd)
                    # what the timer adds for this edge: the clock pin's own energy for its active edge (in the
                    # state before it) and the arc's
                    pin = self.pin_lib(self.clk, bool(self.active), slew, self.env(1 - self.active, int(want), int(not want)))
                    arc_e = lookup(table(pw.get_group(f"{name}_power")), slew, load)
                    libv = pin + arc_e
                    sw = 0.5 * load * self.h["cap"] * vdd * vdd / self.h["energy"]
                    scale = energy_scale(e, sw)
                    rows.append(_row("power", f"{self.clk} -> {self.q} {name}: internal energy (clock pin + arc)",
                                     [round(slew, 4), round(load, 4)], libv, e, scale=scale,
                                     note=f"Liberty: clock pin {pin:.4g} + arc {arc_e:.4g}; error {abs(libv - e):.3g} "
                                          f"against {scale:.3g} (the larger of the internal and the switching energy)"))
                if k == 1:
                    self._charge(vals, k, tag, self.clk, bool(self.active), tin[tag], start, start + W * 0.999)
            if k == 1:
                self._charge(vals, k, "i", self.clk, not self.active, t1 + W + fast / 2, t1 + W, td2 - W / 1000)
                self._charge(vals, k, "dr", self.d, True, td1 + fast / 2, td1, t1 - W / 1000)
                self._charge(vals, k, "df", self.d, False, td2 + fast / 2, td2, t2 - W / 1000)
            va, vb = vals.get(f"vi{k}a"), vals.get(f"vi{k}b")
            sense_rows.append(va is not None and vb is not None and abs(vb - va) < vdd / 2)
        ok = all(sense_rows) and kind_ty == want_ty
        rows.append(_row("sense", f"{self.clk}->{self.q}", None, None, None, ok=ok,
                         note=f"Liberty {kind_ty}; measured: Q moves on the {'rising' if self.active else 'falling'} clock edge"
                              f"{'' if all(sense_rows) else ' and on the other one too'}"))
        return rows

    def _charge(self, vals, j, tag, pin, rise, tin, start, end):
        qin = self.window_charge(vals, f"c{j}{tag}_", tin, start, end)
        if qin is not None:
            self.charge.setdefault((pin, rise), []).append(abs(qin) / self.vdd / self.h["cap"])

    # ---- the input pins' own energy: edges of the clock and D that leave Q
    def pin_power(self, points, arc, sig):
        """At each off-grid point's transition, every edge of the clock and D that leaves Q, in every state it
        can meet (module docstring), against what a timer adds for it: the pin's own internal_power."""
        rows, vdd = [], self.vdd
        A, I = self.lvl(1), self.lvl(0)
        fast = self.ramp(table(arc.get_group("cell_rise"))[0][0])
        act, ina = self.active, 1 - self.active               # the clock's logic level when active, inactive
        for k, (slew, load) in enumerate(points[:-1]):
            r = self.ramp(slew)
            W = r + WINDOW * self.c2q(arc, slew, load)
            t0 = W / 50
            tA, tB = t0 + 2 * W, t0 + 3 * W
            write = [(0, I), (t0, I), (t0 + fast, A), (t0 + W / 4, A), (t0 + W / 4 + fast, I)]     # ff: Q = D
            again = [(t0 + W / 2, I), (t0 + W / 2 + fast, A)]                                      # ff: active again
            opened = [(0, A), (t0, A), (t0 + fast, I)]                                             # latch: Q = D, closed
            lines, meas, marks = [], [], []
            # marks: (instance, tag, pin, rising, window start, the state before the edge)
            for v in (0, 1):
                low = [] if not v else [(t0 + 3 * W / 4, vdd), (t0 + 3 * W / 4 + fast, 0)]      # D to 0 before tA
                d_edges = low + [(tA, 0), (tA + r, vdd), (tB, vdd), (tB + r, 0)]
                insts = []
                if self.kind == "ff":
                    # the clock with D = Q: its active edge at tA leaves Q, its inactive edge at tB
                    insts.append((write + [(tA, I), (tA + r, A), (tB, A), (tB + r, I)], [(0, vdd * v)],
                                  [("a", self.clk, A > I, tA, self.env(ina, v, v)), ("b", self.clk, A < I, tB, self.env(act, v, v))]))
                    # the inactive edge with D != Q: D moved while the clock was active
                    insts.append((write + again + [(tA, A), (tA + r, I)],
                                  [(0, vdd * v), (t0 + 3 * W / 4, vdd * v), (t0 + 3 * W / 4 + fast, vdd * (1 - v))],
                                  [("a", self.clk, A < I, tA, self.env(act, 1 - v, v))]))
                    for c in (ina, act):
                        insts.append((write + (again if c == act else []), [(0, vdd * v)] + d_edges,
                                      [("a", self.d, True, tA, self.env(c, 0, v)), ("b", self.d, False, tB, self.env(c, 1, v))]))
                else:
                    # the latch closed with D = Q: opening at tA leaves Q, closing at tB
                    insts.append((opened + [(tA, I), (tA + r, A), (tB, A), (tB + r, I)], [(0, vdd * v)],
                                  [("a", self.clk, A > I, tA, self.env(ina, v, v)), ("b", self.clk, A < I, tB, self.env(act, v, v))]))
                    insts.append((opened, [(0, vdd * v)] + [(t0 + W / 2, vdd), (t0 + W / 2 + fast, 0)][:2 * v] +
                                  [(tA, 0), (tA + r, vdd), (tB, vdd), (tB + r, 0)],
                                  [("a", self.d, True, tA, self.env(ina, 0, v)), ("b", self.d, False, tB, self.env(ina, 1, v))]))
                for clk_pts, d_pts, ms in insts:
                    j = len({m[0] for m in marks})
                    lines += self.inst(j, clk_pts, d_pts, load)
                    for tag, pin, rising, start, env in ms:
                        meas += self.energy_meas(j, tag, start, start + W * 0.999)
                        meas.append(f".meas tran hq{j}{tag} FIND v(q{j}) AT={start + W * 0.999:.7g}")
                        marks.append((j, tag, pin, rising, start, env))
            vals = self.run(f"pins{k}", lines, meas, tB + W + t0,
                            f"edges of {self.clk} and {self.d} that leave {self.q}, transition {slew:g}",
                            edges=[(tA, r, W), (tB, r, W)])
            got = {}
            for j, tag, pin, rising, start, env in marks:
                thr = self.h["input_threshold_pct_rise"] if rising else 1 - self.h["input_threshold_pct_fall"]
                e = self.energy(vals, j, tag, start + r * thr, start, start + W * 0.999)
                hq = vals.get(f"hq{j}{tag}")
                held = hq is not None and abs(hq - vdd * env[self.state[0]]) <= RAIL * vdd
                got.setdefault((pin, rising), []).append((e, self.pin_lib(pin, rising, slew, env), held, env))
            for (pin, rising), es in sorted(got.items()):
                name = f"{pin} {'rise' if rising else 'fall'}_power"
                what = f"{name}: the pin's own energy (edges that leave {self.q})"
                if None in [x[0] for x in es] or not all(x[2] for x in es):
                    rows.append(_row("power", what, [round(slew, 4)], None, None, ok=False,
                                     note="an edge that must leave Q moved it, or its energy was not measured"))
                    continue
                sim = sum(x[0] for x in es) / len(es)
                libv = sum(x[1] for x in es) / len(es)
                cap = float(sig[pin]["capacitance"] or 0.0)
                sw = 0.5 * cap * self.h["cap"] * vdd * vdd / self.h["energy"]
                scale = energy_scale(sim, sw)
                each = ", ".join(f"{_when({n: x for n, x in x[3].items() if n != pin})}: {x[0]:.3g}" for x in es)
                rows.append(_row("power", what, [round(slew, 4)], libv, sim, scale=scale,
                                 note=(f"mean of {len(es)} states ({each}); " if self.pin_groups.get(pin) else
                                       f"no internal_power on pin {pin}: a timer books 0; mean of {len(es)} states ({each}); ")
                                 + f"error {abs(libv - sim):.3g} against {scale:.3g} (the larger of the energy and "
                                   "the switching energy of the pin's capacitance)"))
        return rows

    # ---- a latch's transparent D -> Q
    def transparent(self, arc, pw, points):
        rows, vdd = [], self.vdd
        if arc is None:
            return [_row("sense", f"{self.d}->{self.q}", None, None, None, ok=False,
                         note="a latch passes D to Q while open; the Liberty has no D -> Q arc")]
        measured = []
        for k, (slew, load) in enumerate(points):
            r = self.ramp(slew)
            big = 0.0
            for dn, sn in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                big = max(big, lookup(table(arc.get_group(dn)), slew, load) + lookup(table(arc.get_group(sn)), slew, load))
            W = r + WINDOW * big * self.T
            t1 = W / 2
            A, I = self.lvl(1), self.lvl(0)
            fast = self.ramp(table(arc.get_group("cell_rise"))[0][0])
            lines, meas = [], []
            # j 0: open, D up at t1 and down at t1 + W; j 1: open with D = 0 until t1 / 2, then closed (Q must
            # not follow)
            for j, clk in ((0, [(0, A)]), (1, [(0, A), (t1 / 2, A), (t1 / 2 + fast, I)])):
                lines += self.inst(j, clk, [(0, 0), (t1, 0), (t1 + r, vdd), (t1 + W, vdd), (t1 + W + r, 0)], load)
                for tag, start in (("r", t1), ("f", t1 + W)):
                    meas += self.edge_meas(j, tag, start, start + W, f"q{j}")
                    if j == 0:
                        meas += self.energy_meas(j, tag, start, start + W * 0.999)
                        meas += self.window_meas(f"c{j}{tag}_", f"m_a{j}", start, start + W * 0.999)
            vals = self.run(f"d{k}", lines, meas, 2 * W + t1 + W / 50, f"{self.d} -> {self.q}, open and closed, point {k}",
                            edges=[(t1, r, W), (t1 + W, r, W)])
            pt = [round(slew, 4), round(load, 4)]
            for tag, start, want in (("r", t1, True), ("f", t1 + W, False)):
                tin = start + r * self.h["input_threshold_pct_rise"]
                rise, dly, tr, end = self.edge(vals, 0, tag, tin)
                closed = self.edge(vals, 1, tag, tin)[0]
                measured.append((rise == want, closed is None))
                name = "rise" if want else "fall"
                if rise != want:
                    continue
                for entry, val in ((f"cell_{name}", dly), (f"{name}_transition", tr)):
                    rows.append(_row(entry, f"{self.d}->{self.q} {entry}", pt, lookup(table(arc.get_group(entry)), slew, load),
                                     val, note="transparent"))
                if pw is not None and k < len(points) - 1:
                    e = self.energy(vals, 0, tag, tin, start, start + W * 0.999, load if want else 0.0, vdd)
                    # the timer adds the D pin's own energy for this edge and the arc's
                    pin = self.pin_lib(self.d, want, slew, self.env(self.active, int(not want), int(not want)))
                    arc_e = lookup(table(pw.get_group(f"{name}_power")), slew, load)
                    libv = pin + arc_e
                    scale = energy_scale(e, 0.5 * load * self.h["cap"] * vdd * vdd / self.h["energy"])
                    rows.append(_row("power", f"{self.d} -> {self.q} {name}: internal energy (D pin + arc)",
                                     [round(slew, 4), round(load, 4)], libv, e, scale=scale,
                                     note=f"Liberty: D pin {pin:.4g} + arc {arc_e:.4g}; error {abs(libv - e):.3g} "
                                          f"against {scale:.3g}"))
                if k == 1:
                    self._charge(vals, 0, tag, self.d, want, tin, start, start + W * 0.999)
        ok = all(a and b for a, b in measured) and _s(arc["timing_sense"]) == "positive_unate"
        rows.append(_row("sense", f"{self.d}->{self.q}", None, None, None, ok=ok,
                         note=f"Liberty {_s(arc['timing_sense'])} {_s(arc['timing_type'] or 'combinational')}; measured: Q "
                              f"{'follows' if all(a for a, _ in measured) else 'does not follow'} D while open and "
                              f"{'holds' if all(b for _, b in measured) else 'does not hold'} while closed"))
        return rows

    # ---- setup and hold
    def constraints(self, dpin, tab, clock_arc):
        """Every setup and hold table point."""
        rows = []
        want_edge = ("rising" if self.active else "falling") if self.kind == "ff" else ("falling" if self.active else "rising")
        load = tab[1][len(tab[1]) // 2]
        points = {}
        for t in dpin.get_groups("timing"):
            ty = _s(t["timing_type"])
            m = re.fullmatch(r"(setup|hold)_(rising|falling)", ty)
            if not m or _s(t["related_pin"]) != self.clk:
                continue
            check = m.group(1)
            rows.append(_row("sense", f"{self.d} {ty}", None, None, None, ok=m.group(2) == want_edge,
                             note=f"Liberty {ty}; the cell {'captures on' if self.kind == 'ff' else 'closes on'} the "
                                  f"{want_edge} clock edge"))
            for cname in ("rise_constraint", "fall_constraint"):
                if not t.get_groups(cname):
                    continue
                ctab = table(t.get_group(cname))
                d_first = self._d_first(str(t.get_group(cname).args[0]))
                for i1, x1 in enumerate(ctab[0]):
                    for i2, x2 in enumerate(ctab[1]):
                        sd, sc = (x1, x2) if d_first else (x2, x1)
                        points.setdefault((sd, sc), []).append((check, cname == "rise_constraint", ctab[2][i1][i2]))
        # one deck per check and point: their clock edges sit apart by the checks' own spans, and a deck is
        # as long as its longest instance
        for n, ((sd, sc), checks) in enumerate(sorted(points.items())):
            for check, d_rise, value in checks:
                lines, meas, edges, stop, judge, _ = self._constraint(check, d_rise, value, sd, sc, load, clock_arc, 0)
                # a time step of at most 1/CONSTRAINT_STEPS of clock-to-Q: Q's dip near a hold boundary moves by
                # 2 mV (1 ns of hold) between steps of stop / STEPS and of 10 ns (dlxtp_1, its 2 us GATE edge)
                tmax = min(stop / STEPS, self.c2q(clock_arc, sc, load) / CONSTRAINT_STEPS)
                vals = self.run(f"{check}_{'r' if d_rise else 'f'}{n}", lines, meas, stop,
                                f"{check}, D {'rising' if d_rise else 'falling'}, D transition {sd:g}, clock {sc:g}",
                                tmax=tmax, edges=edges)
                rows.append(judge(vals))
        return rows

    def _d_first(self, tmpl):
        """Whether a constraint template's variable_1 is the constrained (D) pin's transition."""
        return self.h["templates"].get(tmpl, "constrained_pin_transition").startswith("constrained")

    def _constraint(self, check, d_rise, value, sd, sc, load, clock_arc, j):
        """Instances j, j + 1, ... of one check at one table point: (lines, measures, edges, stop, judge(vals)
        -> row, next j)."""
        vdd, T = self.vdd, self.T
        tol = LIBERTY_TOL["setup/hold"]
        c2q = self.c2q(clock_arc, sc, load)
        step = constraint_step(value, tol, T)          # one step either side
        rd, rc = self.ramp(sd), self.ramp(sc)
        W = rd + rc + WINDOW * c2q
        offs = [value * T + k * step for k in KS]
        span = max(abs(o) for o in offs)
        t0 = W / 50
        fast = self.ramp(table(clock_arc.get_group("cell_rise"))[0][0])
        tc = t0 + W / 2 + span + rd + rc              # the clock's threshold crossing (active edge, or closing)
        stop = tc + span + rd + W
        A, I = self.lvl(1), self.lvl(0)
        old, new = (0.0, vdd) if d_rise else (vdd, 0.0)
        thr_c = self.h["input_threshold_pct_rise"]
        lines, meas = [], []
        # the clock: a flip-flop writes Q = old with a pulse at t0 and makes its active edge at tc; a latch is
        # open from the start (Q = D = old) and closes at tc
        if self.kind == "ff":
            clk = [(0, I), (t0, I), (t0 + fast, A), (t0 + W / 4, A), (t0 + W / 4 + fast, I),
                   (tc - rc * thr_c, I), (tc + rc * (1 - thr_c), A)]
        else:
            clk = [(0, A), (tc - rc * thr_c, A), (tc + rc * (1 - thr_c), I)]
        thr_d = self.h["input_threshold_pct_rise" if d_rise else "input_threshold_pct_fall"]
        thr_d = thr_d if d_rise else 1 - thr_d

        def d_edge(at, a, b):
            """D from a to b with its threshold crossing at `at`."""
            return [(0, a), (at - rd * thr_d, a), (at + rd * (1 - thr_d), b)]
        inst = []
        ref_d = t0 + W / 4 + fast + rd                 # the reference's D edge: long before the clock
        j_ref = j
        if check == "setup":
            lines += self.inst(j, clk, d_edge(ref_d, old, new), load)
            meas.append(f".meas tran tq{j} WHEN v(q{j})={self.thr(d_rise):.6g} CROSS=LAST FROM={t0 + W / 4:.7g} TO={stop:.7g}")
            j += 1
        for o in offs:
            if check == "setup":
                dp = d_edge(tc - o, old, new)
            else:
                # hold: D is `old` through the capture and changes to `new` at tc + o; Q must stay at old
                dp = d_edge(tc + o, old, new)
            lines += self.inst(j, clk, dp, load)
            meas += [f".meas tran tq{j} WHEN v(q{j})={self.thr(d_rise):.6g} CROSS=LAST FROM={tc - span - rd:.7g} TO={stop:.7g}",
                     f".meas tran vq{j} FIND v(q{j}) AT={stop - t0:.7g}",
                     f".meas tran mx{j} MAX v(q{j}) FROM={tc - span - rd:.7g} TO={stop - t0:.7g}",
                     f".meas tran mn{j} MIN v(q{j}) FROM={tc - span - rd:.7g} TO={stop - t0:.7g}"]
            inst.append((j, o))
            j += 1
        edges = [(tc - rc * thr_c, rc, W)] + [(tc + (o if check == "hold" else -o) - rd * thr_d, rd, W) for o in offs]

        def judge(vals):
            nominal = None
            if check == "setup":
                ref = vals.get(f"tq{j_ref}")
                if ref is None:
                    raise BenchError(f"{self.top}: the reference (D long before the clock) did not move Q")
                # the delay that may be pushed out: clock-to-Q (flip-flop), D-to-Q while open (latch)
                nominal = ref - (tc if self.kind == "ff" else ref_d)
            passes = []
            for jj, o in inst:
                if check == "setup":
                    end = vals.get(f"vq{jj}")
                    landed = end is not None and abs(end - new) <= HOLD_BAND * vdd
                    tq = vals.get(f"tq{jj}")
                    since = tc if self.kind == "ff" else later(tc - o, ref_d)
                    ok = landed and tq is not None and (tq - since) <= nominal * (1 + PUSHOUT)
                elif d_rise:        # old level 0: Q must stay below 10% of VDD
                    ok = vals.get(f"mx{jj}") is not None and vals[f"mx{jj}"] <= HOLD_BAND * vdd
                else:
                    ok = vals.get(f"mn{jj}") is not None and vals[f"mn{jj}"] >= (1 - HOLD_BAND) * vdd
                passes.append((o, ok))
            # a setup (hold) passes at offsets at or above its value: the boundary between the last fail and first pass
            lo, hi = bracket(passes)
            least, greatest = extent(offs)
            if hi is None:
                sim, why = None, f"fails at every offset up to {greatest / T:.4g}"
            elif lo is None:
                sim, why = None, f"passes at every offset down to {least / T:.4g}"
            else:
                sim, why = (lo + hi) / 2 / T, f"fails at {lo / T:.4g}, passes at {hi / T:.4g}"
            ok = (dict(passes).get(value * T + step) is True and dict(passes).get(value * T - step) is False
                  and all(ok_ == (o >= sim * T) for o, ok_ in passes) if sim is not None else False)
            return _row("setup" if check == "setup" else "hold",
                        f"{self.d} {check} {'rise' if d_rise else 'fall'}_constraint", [sd, sc], value, sim, ok=ok,
                        note=f"{why} (step {step / T:.3g})")
        return lines, meas, edges, stop, judge, j

    # ---- min_period: a toggle flip-flop
    def min_period(self, period, tab, clock_arc):
        vdd, T, tol = self.vdd, self.T, LIBERTY_TOL["min_period"]
        fast = self.ramp(tab[0][0])
        load = tab[1][len(tab[1]) // 2]
        A, I = self.lvl(1), self.lvl(0)
        lines, meas, cycles = [], [], 8
        pers = [period * T * (1 + k * tol) for k in KS]
        stop = (cycles + 1) * max(pers)
        for j, P in enumerate(pers):
            if P <= 2 * fast:
                continue
            pts, t = [(0, I)], P / 2
            while t < stop:
                pts += [(t, I), (t + fast, A), (t + P / 2, A), (t + P / 2 + fast, I)]
                t += P
            lines += self.inst(j, pts, None, load, extra=[f"BT{j} a{j} 0 V = {vdd:g} - v(q{j})"])
            for i in range(cycles):
                meas.append(f".meas tran v{j}_{i} FIND v(q{j}) AT={(i + 1.5) * P - fast:.7g}")
        vals = self.run("min_period", lines, meas, stop, "min_period: toggle flip-flops (D = !Q, ideal)",
                        tmax=min(pers) / 200)
        ok_at = {}
        for j, P in enumerate(pers):
            v = [vals.get(f"v{j}_{i}") for i in range(cycles)]
            good = None not in v and all(off_rail(x, vdd) <= HOLD_BAND * vdd for x in v[2:]) and \
                all(abs(v[i] - v[i - 1]) > (1 - 2 * HOLD_BAND) * vdd for i in range(3, cycles))
            ok_at[P] = good
        lo, hi = bracket(ok_at.items())
        sim = (lo + hi) / 2 / T if lo is not None and hi is not None and lo < hi else None
        ok = ok_at.get(pers[KS.index(1)]) is True and ok_at.get(pers[KS.index(-1)]) is False
        why = (f"works from {hi / T:.4g}" if hi is not None else "works at none") + \
              (f", fails at {lo / T:.4g}" if lo is not None else ", fails at none")
        return [_row("min_period", f"{self.clk} min_period", None, period, sim, ok=ok, note=f"{why} (toggle flip-flop)")]

    # ---- minimum pulse widths
    def pulse(self, attr, width, tab, clock_arc):
        vdd, T, tol = self.vdd, self.T, LIBERTY_TOL["min_pulse_width"]
        fast = self.ramp(tab[0][0])
        load = tab[1][len(tab[1]) // 2]
        high = attr.endswith("high")
        W = WINDOW * self.c2q(clock_arc, tab[0][0], load)
        A, I = self.lvl(1), self.lvl(0)
        act = A if high else I                       # the level the pulse goes to
        rest = I if high else A
        ws = [width * T * (1 + k * tol) for k in KS]
        t0 = W / 50
        tp = t0 + W                                  # the pulse's first threshold crossing
        stop = tp + max(ws) + W
        lines, meas, inst = [], [], []
        j = 0
        for new in (vdd, 0.0):
            old = vdd - new
            for w in ws:
                if w <= fast:
                    continue
                # write Q = old first (a latch: open at the start; a flip-flop: a capture edge), then D = new
                if self.kind == "latch":
                    pre = [(0, A), (t0, A), (t0 + fast, I)]
                else:
                    pre = [(0, I), (t0, I), (t0 + fast, A), (t0 + W / 4, A), (t0 + W / 4 + fast, I)]
                if high:
                    pts = pre + [(tp - fast / 2, I), (tp + fast / 2, A), (tp + w - fast / 2, A), (tp + w + fast / 2, I)]
                else:
                    # a low pulse of a rising-edge flip-flop: the clock goes high, low for w, high (the capture)
                    pts = pre + [(tp - W / 2, I), (tp - W / 2 + fast, A), (tp - fast / 2, A), (tp + fast / 2, I),
                                 (tp + w - fast / 2, I), (tp + w + fast / 2, A)]
                # D moves with the clock inactive (high pulse, latch) or, for a low pulse, a quarter window after
                # the clock went active (the capture of old is over, the next is the pulse's end)
                td = t0 + W / 2 if high or self.kind == "latch" else tp - W / 4
                dp = [(0, old), (td, old), (td + fast, new)]
                lines += self.inst(j, pts, dp, load)
                meas.append(f".meas tran vq{j} FIND v(q{j}) AT={stop - t0:.7g}")
                inst.append((j, w, new))
                j += 1
        vals = self.run(attr, lines, meas, stop, f"{attr}: pulses of the Liberty width x (1 + k * {tol:g})",
                        tmax=min(ws) / 50)
        ok_at = {}
        for jj, w, new in inst:
            v = vals.get(f"vq{jj}")
            ok_at[w] = ok_at.get(w, True) and v is not None and abs(v - new) <= RAIL * vdd
        lo, hi = bracket(ok_at.items())
        sim = (lo + hi) / 2 / T if lo is not None and hi is not None and lo < hi else None
        ok = ok_at.get(ws[KS.index(1)]) is True and ok_at.get(ws[KS.index(-1)]) is False
        why = (f"passes from {hi / T:.4g}" if hi is not None else "passes at none") + \
              (f", fails at {lo / T:.4g}" if lo is not None else ", fails at none")
        return [_row("min_pulse_width", f"{self.clk} {attr}", None, width, sim, ok=ok, note=why)]

    # ---- leakage: each state of the inputs and the stored value, written through the pins and held
    def leakage(self, cell, tab, clock_arc):
        vdd, hold = self.vdd, LEAK_HOLD
        load = tab[1][len(tab[1]) // 2]
        A, I = self.lvl(1), self.lvl(0)
        tw, fast = hold / 1000, hold / 100000
        lines, meas, states = [".options method=gear"], [], []
        j = 0
        for stored in (0, 1):
            for cv in (0, 1):
                for dv in (0, 1):
                    # a latch open (clock at its active level) has Q = D: one stored value
                    if self.kind == "latch" and cv == self.active and stored != dv:
                        continue
                    # D = the value to store and a capture (ff: an active edge; latch: open from the start),
                    # then the clock and D to the state
                    clk = [(0, I), (tw, I), (tw + fast, A)] if self.kind == "ff" else [(0, A)]
                    if vdd * cv != clk[-1][1]:
                        clk += [(2 * tw, clk[-1][1]), (2 * tw + fast, vdd * cv)]
                    dp = [(0, vdd * stored), (3 * tw, vdd * stored), (3 * tw + fast, vdd * dv)]
                    lines += self.inst(j, clk, dp, load)
                    for t, tag in ((hold / 2, "m"), (hold * 0.999, "e")):
                        meas += [f".meas tran l{tag}{j} FIND i(VD{j}) AT={t:.7g}", f".meas tran c{tag}{j} FIND i(VC{j}) AT={t:.7g}",
                                 f".meas tran a{tag}{j} FIND i(VA{j}) AT={t:.7g}"]
                    meas.append(f".meas tran vq{j} FIND v(q{j}) AT={hold * 0.999:.7g}")
                    states.append((self.env(cv, dv, stored), cv, dv))
                    j += 1
        vals = self.run("leakage", lines, meas, hold, "leakage: every state of the inputs and the stored value, "
                        "written through the pins and held", tmax=hold / 200)
        got, bad = [], []
        for jj, (env, cv, dv) in enumerate(states):
            ps = []
            for tag in ("m", "e"):
                i, ic, ia = (vals.get(f"{x}{tag}{jj}") for x in ("l", "c", "a"))
                if None in (i, ic, ia):
                    raise BenchError(f"{self.top}: no static current for leakage state {_when(env)}")
                # the static power of the cell: its supply's, and what its high inputs feed into it
                ps.append(-(i + ic * cv + ia * dv) * vdd / self.h["leak"])
            vq = vals.get(f"vq{jj}")
            if vq is None or abs(vq - vdd * env[self.state[0]]) > RAIL * vdd:
                bad.append(f"{_when(env)} (Q at {vq} V)")
            settled = abs(ps[1] - ps[0]) <= 0.01 * leak_scale(ps[1])
            got.append((env, ps[1], settled))
        rows = []
        if bad:
            rows.append(_row("leakage_power", "leakage states held", None, None, None, ok=False,
                             note=f"the stored value did not hold: {'; '.join(bad)}"))
        uncovered = [env for env, _, _ in got]
        for lp in cell.get_groups("leakage_power"):
            when = _s(lp["when"]) if lp["when"] is not None else None
            mine = [(env, p, st) for env, p, st in got if when is None or boolean(when, env)]
            uncovered = [env for env in uncovered if when is not None and not boolean(when, env)]
            if not mine:
                rows.append(_row("leakage_power", f"leakage_power when {when}", None, float(lp["value"]), None, ok=False,
                                 note="holds in no state the cell can be in"))
            for env, p, st in mine:
                # every state the group holds in: a `when` that leaves out a state variable holds for states
                # whose leakage differs
                rows.append(_row("leakage_power", f"leakage_power when {when or 'any'} at {_when(env)}", None,
                                 float(lp["value"]), p, note="" if st else "still moving by more than 1% at the end"))
        if cell.get_groups("leakage_power"):
            rows.append(_row("leakage_power", "leakage_power states", None, None, None, ok=not uncovered,
                             note=f"no `when` holds at {_when(uncovered[0])}" if uncovered else
                             f"every state of the inputs and {self.state[0]} the cell can hold has a `when`"))
        if cell["cell_leakage_power"] is not None:
            rows.append(_row("leakage_power", "cell_leakage_power (mean of the states)", None,
                             float(cell["cell_leakage_power"]), sum(p for _, p, _ in got) / len(got)))
        return rows

    def capacitance(self, sig):
        rows = []
        for p in (self.clk, self.d):
            got = {r: largest(v) for (pin, r), v in self.charge.items() if pin == p and v}
            for attr, sim in (("rise_capacitance", got.get(True)), ("fall_capacitance", got.get(False)),
                              ("capacitance", (got[True] + got[False]) / 2 if len(got) == 2 else None)):
                if sig[p][attr] is None:
                    continue
                if sim is None:
                    rows.append(_row("capacitance", f"{p} {attr}", None, float(sig[p][attr]), None, ok=False,
                                     note="no edge of this pin was measured"))
                else:
                    rows.append(_row("capacitance", f"{p} {attr}", None, float(sig[p][attr]), sim,
                                     note="largest over the measured states" if attr != "capacitance" else "mean of rise and fall"))
        return rows
