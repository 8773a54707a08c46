"""The gates a tool applies (avens/gates.py, SPEC 10 "gates at their limits", issue 26), each tried by its
tool on a case just inside its limit (must pass) and one just past it (must fail): ngspice's clock-limit
condition, OpenROAD's pin access, the Magic and KLayout DRC decks, netgen's property tolerance and Magic's
latch-up rules.  Every limit comes from avens/gates.py, avens/tech or the kit's own files; every case runs
in its own folder (tmp_path)."""
import re
from pathlib import Path

import gdstk
import pytest

from avens import ROOT, gates
from avens.tech import gds_layer, rule
from avens.verify import klayout, magic, netgen, ngspice, openroad
from avens.verify._run import pdk_root

LIB = "avens_s8"


def _grid_nm():
    """The manufacturing grid (nm), from the kit's tech LEF (the grid the decks' offgrid rules check)."""
    text = (pdk_root() / openroad.TECH_LEF).read_text()
    return round(float(re.search(r"^\s*MANUFACTURINGGRID\s+([\d.]+)", text, re.M).group(1)) * 1000)


def _built(cell, what):
    p = ROOT / "build" / LIB / cell / what
    assert p.exists(), f"{p.relative_to(ROOT)} is missing: run make (the flow builds {LIB}__{cell})"
    return p


# ---------------------------------------------------------------- clock_limit: the ngspice condition

def _clock_cases():
    """(name, kind, levels v0, v1, ...) around the bands of gates.clock_expr: 1 mV inside and 1 mV past.
    The ff levels are as many as the expression reads, and its judged cycles (v_i - v_{i-1}) come from it."""
    vdd, fs, mv = gates.VDD, gates.FULL_SWING, gates.MV
    hi, lo = (1 - fs) * vdd, fs * vdd            # the band edges of a full-swing level
    span = (1 - 2 * fs) * vdd                    # a toggle's Q must move by more than this each cycle
    ff = gates.clock_expr("ff", vdd)
    n = 1 + max(int(i) for i in re.findall(r"\bv(\d+)", ff))
    judged = sorted(int(a) for a, b in re.findall(r"abs\(v(\d+) - v(\d+)\)", ff))
    assert judged and all(f"abs(v{i} - v{i - 1})" in ff for i in judged), ff

    def toggle(low, high):
        return [low if i % 2 == 0 else high for i in range(n)]

    first, last = toggle(0.0, vdd), toggle(0.0, vdd)
    i, j = judged[0], judged[-1]
    first[i - 1] = first[i] - (1 if first[i] > first[i - 1] else -1) * (span - mv)   # v_(i-1): only cycle i reads it
    last[j] = last[j - 1] + (1 if last[j] > last[j - 1] else -1) * (span - mv)         # the last judged cycle

    inside = [("ff high 1 mV above its band", "ff", toggle(lo, hi + mv)),
              ("ff low 1 mV below its band", "ff", toggle(lo - mv, hi)),
              ("ff rail to rail", "ff", toggle(0.0, vdd)),
              ("latch both 1 mV inside", "latch", [hi + mv, lo - mv])]
    past = [("ff high 1 mV short of its band", "ff", toggle(lo, hi - mv)),
            ("ff low 1 mV above its band", "ff", toggle(lo + mv, hi)),
            ("ff first judged cycle 1 mV short", "ff", first),
            ("ff last cycle 1 mV short", "ff", last),
            ("latch high 1 mV low", "latch", [hi - mv, lo - mv]),
            ("latch low 1 mV high", "latch", [hi + mv, lo + mv])]
    return inside, past


@pytest.mark.parametrize("side", ["inside", "past"])
def test_clock_limit_condition(side, tmp_path):
    """gates.clock_expr, the condition avens/checks.py clock_limit evaluates in its ngspice control loop,
    evaluated by ngspice itself on levels read from an operating point (each level a source across a
    resistor, read back as v(node) like the bench's `meas ... FIND v(q)`).  ff (toggle flip-flop): each
    of v3..v7 moves by more than (1 - 2 FULL_SWING) VDD = 0.45 V; inside the levels are 0.025 / 0.476 V
    (and 0.024 / 0.475 V): a 0.451 V swing; past 0.449 V, on either rail, or one judged cycle (the first,
    v3, or the last, v7) 1 mV short.  latch: v0 > 0.475 V and v1 < 0.025 V; inside 0.476 / 0.024 V, past
    0.474 V (high too low) or 0.026 V (low too high)."""
    inside, past = _clock_cases()
    cases = inside if side == "inside" else past
    want = 1 if side == "inside" else 0
    net, ctl = [f"* gates: clock-limit condition, {side}"], [".control", "set noaskquit", "op"]
    for k, (name, kind, levels) in enumerate(cases):
        for i, v in enumerate(levels):
            net += [f"V{k}_{i} c{k}_{i} 0 DC {v:.6f}", f"R{k}_{i} c{k}_{i} 0 1k"]
            ctl.append(f"let v{i} = v(c{k}_{i})")
        ctl += [f"let ok = {gates.clock_expr(kind, gates.VDD)}", f"echo AVENS_OK {k} $&ok"]
    deck = "\n".join(net + ctl + [".endc", ".end", ""])
    _, out = ngspice.simulate(deck, tmp_path, f"clock_expr_{side}")
    got = {int(k): float(v) for k, v in re.findall(r"AVENS_OK (\d+) ([-+0-9.eE]+)", out)}
    assert sorted(got) == list(range(len(cases))), out[-2000:]
    wrong = [(cases[k][0], cases[k][2], got[k]) for k in got if got[k] != want]
    assert not wrong, f"ngspice's verdict (ok) is not {want} for: {wrong}"


# ---------------------------------------------------------------- access_points: OpenROAD pin access

PA_CASES = ROOT / "tests" / "cases" / "gates_pin_access.lef"


@pytest.mark.parametrize("points", [gates.ACCESS_POINTS, gates.ACCESS_POINTS - 1])
def test_pin_access_points(points, tmp_path):
    """OpenROAD pin access (avens/verify/openroad.py cell_access, the flow's harness) on inv_1 with its
    output Y cut down (tests/cases/gates_pin_access.lef): to the smallest legal li1 rectangle, li.1 wide and
    of li.6 area (0.17 x 0.33 um) centred on the met1 track crossing (0.690, 0.510), OpenROAD finds exactly
    2 access points on Y, at y = 0.510 and 0.590 (the track and the shape's top less half an mcon); to one
    mcon footprint (0.17 x 0.17) there, exactly 1.  The flow's judgement, gates.access_ok and the pin-access
    report's short_pins (reports/pinaccess.md, the not-met list), passes 2 and fails 1, in N and FS."""
    site, height, cells = openroad._cells(PA_CASES)
    (cell,) = [c for c in cells if c[0] == f"gates_pa_{points}"]
    got = {}
    for orient in openroad.ORIENTS:
        got[orient] = openroad.cell_access(PA_CASES, cell, height, site, orient, tmp_path / orient)
    assert {o: r["Y"] for o, r in got.items()} == {o: points for o in openroad.ORIENTS}, got
    results = {cell[0]: {(o, "Y"): r["Y"] for o, r in got.items()}}
    short = openroad.short_pins(results)
    _, _, none, few = openroad.summary(results)
    assert not none
    if points >= gates.ACCESS_POINTS:
        assert all(gates.access_ok(r["Y"]) for r in got.values())
        assert short == {} and few == [], short
    else:
        assert not any(gates.access_ok(r["Y"]) for r in got.values())
        assert short == {cell[0]: [f"Y ({o}): {points} points" for o in sorted(openroad.ORIENTS)]}, short
        assert few == [f"{cell[0]}/Y ({o})" for o in sorted(openroad.ORIENTS)], few


# ---------------------------------------------------------------- drc: li1 spacing in both decks

DECKS = {"magic": magic.drc, "klayout": klayout.drc}


def li_pair_gds(case, folder):
    """(GDS, top cell) of two li1 squares, each li.1 wide and at least li.6 in area, side by side: spaced exactly
    li.3 (case "at_rule") or one manufacturing-grid step closer ("under_rule"); tests/test_garbled.py reads
    KLayout's reports of the same two."""
    space, grid = rule("li.3"), _grid_nm()
    side = max(rule("li.1"), -(-int(rule("li.6") ** 0.5) // grid) * grid)
    while side * side < rule("li.6"):
        side += grid
    gap = space if case == "at_rule" else space - grid
    layer, dtype = gds_layer("li1")
    top = gdstk.Cell(f"gates_li_spacing_{case}")
    for x0 in (0, side + gap):
        top.add(gdstk.rectangle((x0 / 1000, 0), ((x0 + side) / 1000, side / 1000), layer=layer, datatype=dtype))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top)
    gds = Path(folder) / f"{top.name}.gds"
    lib.write_gds(gds)
    return gds, top.name


@pytest.mark.parametrize("deck,case", [pytest.param(d, c, id=f"{d}-{c}") for c in ("at_rule", "under_rule")
                                       for d in ("magic", "klayout")])
def test_drc_spacing(deck, case, tmp_path):
    """Two li1 squares (each li.1 wide and at least li.6 in area), side by side: spaced exactly li.3
    (0.170 um) both decks count 0 errors (gates.drc_ok passes); one manufacturing-grid step (5 nm, the kit
    tech LEF's MANUFACTURINGGRID) closer, 0.165 um, each deck counts errors (Magic 2, KLayout 1), every one
    of them named li.3, and gates.drc_ok fails."""
    gds, top = li_pair_gds(case, tmp_path)
    r = DECKS[deck](gds, top, tmp_path)
    if case == "at_rule":
        assert gates.drc_ok(r["count"]), r
    else:
        assert not gates.drc_ok(r["count"]), r
        assert r["why"] and all("li.3" in why for why in r["why"]), r["why"]


# ---------------------------------------------------------------- lvs_width: netgen's property tolerance

def _one_finger(lay, sch):
    """(model, schematic instance) of the widest device whose model occurs once in each netlist, drawn as
    one finger (nf=1, m=1): netgen compares its width with no parallel merge."""
    lmodels = re.findall(r"(?m)^X\S+(?: \S+){4} (sky130_fd_pr__\S+)", lay)
    smodels = [f[5] for f in (l.split() for l in sch.splitlines()) if f and f[0].upper().startswith("XM")]
    best = []
    for line in sch.splitlines():
        f = line.split()
        if f and f[0].upper().startswith("XM") and "nf=1" in f and "m=1" in f:
            if lmodels.count(f[5]) == 1 and smodels.count(f[5]) == 1:
                best.append((float(re.search(r"\bW=([\d.]+)", line).group(1)), f[5], f[0]))
    assert best, "no single-finger device of a model used once in both netlists"
    return max(best)[1:]


@pytest.mark.parametrize("side,way", [pytest.param(s, w, id=f"{s}-{w}") for s in ("inside", "past")
                                      for w in ("wider", "narrower")])
def test_lvs_width(side, way, tmp_path):
    """netgen LVS (avens/verify/netgen.py, as avens/flow.py runs it) of the built avens_s8 inv_1's extraction
    (build/avens_s8/inv_1/lvs) against a copy of its schematic netlist with the pfet (sky130_fd_pr__pfet_01v8,
    W = 1 um, one finger) drawn 1 +/- (tol - 0.001) and 1 +/- (tol + 0.001) times as wide, tol the kit's w
    tolerance (gates.lvs_tolerance: 0.01).  netgen's delta is |a - b| / mean: 0.896% and 0.904% inside, 1.094%
    and 1.106% past, against its 1% cutoff; inside the wrapper says match, past property errors."""
    d = _built("inv_1", "lvs")
    lay_path, sch_path = d / f"{LIB}__inv_1_lvs.spice", d / "inv_1.spice"
    lay, sch = lay_path.read_text(), sch_path.read_text()
    model, inst = _one_finger(lay, sch)
    tol = gates.lvs_tolerance(model)
    w_lay = float(re.search(rf"(?m)^X\S+(?: \S+){{4}} {model} .*\bw=([\d.]+)", lay).group(1))
    w_sch = float(re.search(rf"(?m)^{inst} .*\bW=([\d.]+)", sch).group(1))
    assert w_lay == w_sch, (w_lay, w_sch)                # the cell as built matches its schematic exactly
    step = tol - gates.STEP if side == "inside" else tol + gates.STEP
    w_new = w_sch * (1 + step if way == "wider" else 1 - step)
    new = re.sub(rf"(?m)^({inst} .*\bW=)([\d.]+)", lambda m: f"{m.group(1)}{w_new:.9g}", sch)
    assert new != sch
    ref = tmp_path / sch_path.name
    ref.write_text(new)
    r = netgen.lvs(lay_path, f"{LIB}__inv_1", ref, "inv_1", tmp_path)
    rep = (tmp_path / f"netgen_{LIB}__inv_1.txt").read_text()
    assert "Circuits match uniquely." in rep.split("Final result:")[-1], rep[-1500:]
    errs = re.findall(r"(?m)^\s*(\w) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([\d.]+)%, cutoff=([\d.]+)%\)", rep)
    if side == "inside":
        assert r["ok"] and r["verdict"] == "match", r
        assert not errs and "Property errors" not in rep, errs
    else:
        assert not r["ok"] and r["verdict"] == "property errors", r
        assert [(e[0], float(e[1]), float(e[4])) for e in errs] == [("w", w_lay, tol * 100)], errs
        assert abs(float(errs[0][2]) / w_new - 1) < 1e-4, errs


# ---------------------------------------------------------------- latchup: Magic LU.2 / LU.3

def _bbox(cell, name, purpose="drawing"):
    """Bounding boxes (nm) of a built cell's shapes on one layer."""
    layer, dtype = gds_layer(name, purpose)
    return [tuple(round(v * 1000) for xy in p.bounding_box() for v in xy)
            for p in cell.polygons if (p.layer, p.datatype) == (layer, dtype)]


@pytest.mark.parametrize("side", ["inside", "past"])
def test_latchup_distance(side, tmp_path):
    """Magic's sky130A.tech (style drc) builds the reach of a tap from its contact (psc / nsc: the licon
    cut on the tap, 0.17 um) grown by 17 x 0.84 + 0.635 = 14.915 um (p-tap, through p-well only) or
    11 x 1.27 + 0.945 = 14.915 um (n-tap, through n-well only): a square reach 15.000 um from the licon's
    centre.  Any n-diffusion outside the p-taps' reach is LU.2, any p-diffusion outside the n-taps' reach
    LU.3 (cifmaxwidth 0: a sliver counts).  Magic's grid is 5 nm (lambda 10 nm, scalegrid 1 2), the
    manufacturing grid, so that is the step.
    The case: the built avens_s8 tap, then the built inv_1 alone in the row, its n-wells joined (the n-tap's
    reach only grows through n-well).  The tap's licons are centred at x = 0.230 um, inv_1's diffusions end
    0.815 um into it: placed at x = 14.415 um its n- and p-diffusion end exactly 15.000 um from the taps'
    licon centres: no error at all (gates.drc_ok); at 14.420 um, 15.005 um: LU.2 and LU.3, and nothing else."""
    lu, grid = round(gates.LATCHUP_UM * 1000), _grid_nm()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    built = {}
    for c in ("tap", "inv_1"):
        src = gdstk.read_gds(_built(c, f"{LIB}__{c}.gds"))
        (built[c],) = src.top_level()
        for cc in src.cells:
            lib.add(cc)
    tap, inv = built["tap"], built["inv_1"]
    taps = _bbox(tap, "tap")
    centres = {(x0 + x1) // 2 for x0, y0, x1, y1 in _bbox(tap, "licon1")
               if any(t[0] <= x0 and x1 <= t[2] and t[1] <= y0 and y1 <= t[3] for t in taps)}
    assert len(centres) == 1, centres                     # one licon column: its p- and n-tap contacts
    (centre,) = centres
    far = max(x1 for _, _, x1, _ in _bbox(inv, "diff"))  # the inv_1 diffusion edge farthest from the tap
    x = centre + lu - far + (0 if side == "inside" else grid)
    assert x % grid == 0 and x > max(b[2] for b in _bbox(tap, "prBoundary"))
    top = gdstk.Cell(f"gates_latchup_{side}")
    top.add(gdstk.Reference(tap, (0, 0)), gdstk.Reference(inv, (x / 1000, 0)))
    (tw,), (iw,) = _bbox(tap, "nwell"), _bbox(inv, "nwell")
    y0, y1 = max(tw[1], iw[1]), min(tw[3], iw[3])
    nw = gds_layer("nwell")
    top.add(gdstk.rectangle((tw[0] / 1000, y0 / 1000), ((x + iw[2]) / 1000, y1 / 1000), layer=nw[0], datatype=nw[1]))
    lib.add(top)
    gds = tmp_path / f"{top.name}.gds"
    lib.write_gds(gds)
    r = magic.drc(gds, top.name, tmp_path)
    lu_errs = [w for w in r["why"] if re.search(r"\(LU\.[23]\)", w)]
    if side == "inside":
        assert gates.drc_ok(r["count"]) and not lu_errs, r
    else:
        assert not gates.drc_ok(r["count"]) and lu_errs, r
        assert lu_errs == list(r["why"]), r["why"]             # the latch-up rules, and nothing else
