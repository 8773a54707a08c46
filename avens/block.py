"""The routed block of a slice library (issue 13, SPEC 7): tests/cases/block.v synthesised by Yosys onto the
slice's Liberty, placed and routed by OpenROAD (flow/block.tcl), and signed off like a cell: the cells' GDS
merged into the routed DEF, Magic and KLayout DRC, netgen LVS of Magic's extraction against the synthesised
netlist (the cells' hand-drawn schematics as the reference subcircuits), OpenSTA at tt and ss, and an
ngspice simulation of the extracted block, clocked for a few cycles, against Icarus on the RTL cycle by
cycle.  The block is registered: one clock port (CLOCK), CTS by OpenROAD with the library's clkbuf_1, the
LVS reference and STA taken from the routed netlist (clock buffers included).

`python -m avens blocks SLICE...` writes build/blocks/<slice>/result.json and reports/blocks.md."""
import json
import random
import re
import time
import tomllib
from pathlib import Path

from . import AvensError, ROOT
from .cells import CELLS
from .checks import subckt_ports
from .gates import borrow_ok, drc_ok, reads_high, slack_ok
from .verify import icarus, klayout, magic, netgen, ngspice, openroad, sta, xschem, yosys
from .verify.openroad import TECH_LEF
from .verify._run import pdk_root

DESIGN = ROOT / "tests" / "cases" / "block.v"
TOP = "blk"
VDD = 0.5
# the block's timing constraints, one file (issue 26): the clock per corner, the simulation's edges, the
# output load, the SDC's uncertainty and derates, the RC corner of each timing corner
CONSTRAINTS = ROOT / "flow" / "constraints.toml"


def constraints(path=CONSTRAINTS):
    """flow/constraints.toml as read (tomllib)."""
    with open(path, "rb") as f:
        return tomllib.load(f)


_C = constraints()
CLOCK = _C["block"]["clock_port"]
STA_CORNERS = tuple(_C["corner"])
# clock period per corner: the library's slowest cells (pass-device levels settle on leakage) need it
# (cells/__init__.py WEAK) on the hand-instantiated combinational outputs; STA times the same clock.  Each
# cycle: inputs change at the falling edge (t = k PERIOD), the clock rises at half the period, the outputs
# are read just before the next falling edge.
PERIOD = {c: v["period_us"] / 1e6 for c, v in _C["corner"].items()}
EDGE = _C["block"]["sim_edge_fraction"]                           # the simulation's edges, 0-100%, x PERIOD
LOAD_F = {c: v["load_ff"] / 1e15 for c, v in _C["corner"].items()}   # on every block output, as for the cells


def rc_rules(rc):
    """The kit's OpenRCX rule file of an RC corner (flow/constraints.toml [rc])."""
    return pdk_root() / _C["rc"]["rules"].format(rc=rc)


SIM_CORNERS = ("tt", "ss")
VECTORS = 8
SEED = 13
BUILD = ROOT / "build" / "blocks"


def block_dir(lib):
    return BUILD / lib


def rtl(lib, workdir):
    """tests/cases/block.v with the slice library's cell names."""
    out = Path(workdir) / "block.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(DESIGN.read_text().replace("LIB__", f"{lib}__"))
    return out


def cell_gds(lib):
    """{macro: GDS} of every cell of the slice, from the main build (written if missing)."""
    from .flow import cell_dir, write_gds
    out = {}
    for c in CELLS:
        g = cell_dir(c, lib) / f"{lib}__{c}.gds"
        out[f"{lib}__{c}"] = g if g.exists() else write_gds(c, lib)
    return out


def subckts(lib, workdir):
    """{macro: (ports, text)}: each cell's hand-drawn schematic netlist (xschem), renamed <lib>__<cell>."""
    out = {}
    for c in CELLS:
        sp = xschem.netlist(c, Path(workdir) / "schematics" / c)
        text = sp.read_text().replace("\n+", " ")
        m = re.search(rf"^\.subckt {c}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise AvensError(f"xschem netlist of {c} has no .subckt {c}")
        ports = [p for p in m.group(1).split() if "=" not in p]
        body = "\n".join(l for l in m.group(2).splitlines() if l.strip() and not l.startswith("*"))
        out[f"{lib}__{c}"] = (ports, f".subckt {lib}__{c} {' '.join(ports)}\n{body}\n.ends\n")
    return out


SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def _bit_names(module):
    """{bit: net name}: a port's name where a bit is a port, else the shortest name Yosys gives it."""
    names = {}
    ports = module["ports"]
    for name, n in module["netnames"].items():
        for i, b in enumerate(n["bits"]):
            full = name if len(n["bits"]) == 1 else f"{name}[{i + n.get('offset', 0)}]"
            key = (name not in ports, len(full), full)
            if b not in names or key < names[b][0]:
                names[b] = (key, full)
    return {b: v[1] for b, v in names.items()}


def reference(synth_json, top, cells, out):
    """A Yosys JSON netlist (synthesised or routed) as SPICE: the top subcircuit (its ports, then VPWR VGND)
    of the cells' schematic subcircuits, every body pin on its rail; cells with supply pins only (taps,
    fills) left out.  cells: subckts()."""
    mod = json.loads(Path(synth_json).read_text())["modules"][top]
    name = _bit_names(mod)
    ports = []
    for p, d in mod["ports"].items():
        ports += [name[b] for b in d["bits"]]
    used, lines = set(), []
    for inst, c in sorted(mod["cells"].items()):
        if c["type"] not in cells:
            raise AvensError(f"the synthesised {top} holds {c['type']}, which has no schematic")
        if all(p in SUPPLY for p in cells[c["type"]][0]):
            continue                                  # taps and fills: no signal, no device to match
        used.add(c["type"])
        nets = []
        for p in cells[c["type"]][0]:
            if p in SUPPLY:
                nets.append(SUPPLY[p])
                continue
            bits = c["connections"].get(p)
            if not bits:
                raise AvensError(f"{inst} ({c['type']}): pin {p} unconnected in the synthesised netlist")
            if not isinstance(bits[0], int):
                raise AvensError(f"{inst} ({c['type']}): pin {p} tied to constant {bits[0]} (no tie cell)")
            nets.append(name[bits[0]])
        lines.append(f"X{_spice_name(inst)} {' '.join(nets)} {c['type']}")
    text = "".join(cells[t][1] for t in sorted(used))
    text += f".subckt {top} {' '.join(ports)} VPWR VGND\n" + "\n".join(lines) + "\n.ends\n.end\n"
    out = Path(out)
    out.write_text(text)
    return out, used


def _spice_name(inst):
    """A Yosys instance name (\\cells.u_fa, $abc$12$auto$34) as a SPICE instance name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", inst.lstrip("\\"))


def vectors(inputs, n=VECTORS, seed=SEED):
    """n input vectors ({input bit: 0/1}), seeded: all zero first, then random, each differing from the
    one before."""
    rng, out = random.Random(seed), [{i: 0 for i in inputs}]
    while len(out) < n:
        v = {i: rng.randint(0, 1) for i in inputs}
        if v != out[-1]:
            out.append(v)
    return out


def _range(port):
    n = len(port["bits"])
    return f"[{n - 1}:0] " if n > 1 else ""


def _ports(mod):
    """(input bits, output bits) of a Yosys module, as names; the clock port is neither."""
    ins, outs = [], []
    for p, d in mod["ports"].items():
        if p == CLOCK:
            continue
        bits = [p] if len(d["bits"]) == 1 else [f"{p}[{i}]" for i in range(len(d["bits"]))]
        (ins if d["direction"] == "input" else outs).extend(bits)
    return ins, outs


def rtl_sim(lib, source, mod, vecs, workdir):
    """Icarus on the RTL (the library's Verilog for the hand-instantiated cells), one clock cycle per
    vector: the vector applied with the clock low, the clock raised at half the cycle, the outputs read
    just before it falls again.  Outputs per cycle.  mod: the synthesised module (its ports)."""
    from .export import verilog
    ins, outs = _ports(mod)
    decl = "".join(f"  {'reg' if d['direction'] == 'input' else 'wire'} "
                   f"{_range(d)}{p};\n"
                   for p, d in mod["ports"].items())
    conns = ", ".join(f".{p}({p})" for p in mod["ports"])
    steps = "".join(f"    {CLOCK} = 0; " + " ".join(f"{i} = 1'b{v[i]};" for i in ins) +
                    f" #5 {CLOCK} = 1; #4;\n    $display(\"VEC{' %b' * len(outs)}\", {', '.join(outs)}); #1;\n"
                    for v in vecs)
    tb = (f"`timescale 1ns/1ps\nmodule tb;\n{decl}  {TOP} dut({conns});\n"
          f"  initial begin\n{steps}    $finish;\n  end\nendmodule\n")
    rows = icarus.run_tb(tb, [source, verilog.path(lib)], workdir)
    if len(rows) != len(vecs):
        raise AvensError(f"the RTL printed {len(rows)} of {len(vecs)} vectors")
    return [{o: (int(x) if x in "01" else x) for o, x in zip(outs, r)} for r in rows]


def spice_sim(pex, ins, outs, vecs, corner, workdir):
    """ngspice on the extracted block (C extraction), 25 C, VDD 0.5 V, one clock cycle of PERIOD per
    vector: the vector applied at the clock's falling edge (k PERIOD), the clock rising at half the cycle
    and falling again at its end (edges of EDGE x PERIOD), LOAD_F on every output, every output read two
    edge times before the falling edge.  Returns [{output: volts}] per cycle."""
    ports = subckt_ports(pex, TOP)
    node = {p: f"n{k}" for k, p in enumerate(ports)}
    node.update({"VPWR": "vpwr", "VGND": "0"})
    missing = [p for p in ins + outs + [CLOCK] if p not in node]
    if missing:
        raise AvensError(f"the extracted block has no port for {', '.join(missing)}")
    per, edge = PERIOD[corner], PERIOD[corner] * EDGE
    lines = [f"* {TOP} extracted, {corner}", f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             f".include {Path(pex).resolve()}", f"Vdd vpwr 0 {VDD}",
             f"Xdut {' '.join(node[p] for p in ports)} {TOP}"]
    for i in ins:
        pts = []
        for k, v in enumerate(vecs):
            pts += [f"{k * per + (edge if k else 0):.9g} {VDD * v[i]}", f"{(k + 1) * per:.9g} {VDD * v[i]}"]
        lines.append(f"V{node[i]} {node[i]} 0 PWL({' '.join(pts)})")
    clk = ["0 0"]
    for k in range(len(vecs)):
        clk += [f"{(k + 0.5) * per:.9g} 0", f"{(k + 0.5) * per + edge:.9g} {VDD}",
                f"{(k + 1) * per - edge:.9g} {VDD}", f"{(k + 1) * per:.9g} 0"]
    lines.append(f"V{node[CLOCK]} {node[CLOCK]} 0 PWL({' '.join(clk)})")
    lines += [f"C{node[o]} {node[o]} 0 {LOAD_F[corner]}" for o in outs]
    meas = [f".meas tran v_{node[o]}_{k} FIND v({node[o]}) AT={(k + 1) * per - 2 * edge:.9g}"
            for k in range(len(vecs)) for o in outs]
    # max step PERIOD/50: the levels read agree within 6 mV with PERIOD/200 at 2.3x the speed
    lines += meas + [".option temp=25 gmin=1e-15", f".tran {per / 50:.9g} {len(vecs) * per:.9g}", ".end", ""]
    res, _ = ngspice.simulate("\n".join(lines), workdir, f"{TOP}_{corner}")
    return [{o: res[f"v_{node[o]}_{k}"] for o in outs} for k in range(len(vecs))]


def compare(expect, volts):
    """(mismatches [(vector, output, expected, volts)], worst distance of an output from its expected rail
    as a fraction of VDD): an output reads 1 above VDD/2."""
    bad, worst = [], 0.0
    for k, (e, v) in enumerate(zip(expect, volts)):
        for o, x in e.items():
            got = int(reads_high(v[o], VDD))
            if x not in (0, 1) or got != x:
                bad.append((k, o, x, round(v[o], 3)))
            else:
                worst = max(worst, abs(v[o] - VDD * x) / VDD)
    return bad, worst


def cone(mod, output):
    """The cell types in the fan-in cone of an output bit of a Yosys module."""
    drivers = {}
    for c in mod["cells"].values():
        for p, bits in c["connections"].items():
            if c.get("port_directions", {}).get(p) == "output":
                for b in bits:
                    drivers[b] = c
    name = _bit_names(mod)
    todo = [b for b, n in name.items() if n == output]
    seen, types = set(), set()
    while todo:
        b = todo.pop()
        if b in seen or b not in drivers:
            continue
        seen.add(b)
        c = drivers[b]
        types.add(c["type"])
        todo += [x for p, bits in c["connections"].items()
                 if c.get("port_directions", {}).get(p) == "input" for x in bits]
    return types


def failing_cells(lib):
    """The cells of the slice whose own proof fails (build/<lib>/<cell>/result.json), as macro names."""
    from .flow import cell_dir
    out = set()
    for c in CELLS:
        r = cell_dir(c, lib) / "result.json"
        if r.exists() and not json.loads(r.read_text())["ok"]:
            out.add(f"{lib}__{c}")
    return out


def lvs(gds, ref, workdir):
    """netgen on Magic's extraction of the block against the reference netlist."""
    lay = magic.extract(gds, TOP, Path(workdir))
    return netgen.lvs(lay, TOP, ref, TOP, workdir)


def merge(lib, def_path, out):
    from .export import lef
    return klayout.def_to_gds(def_path, [pdk_root() / TECH_LEF, lef.path(lib)], cell_gds(lib), out, TOP)


def run(lib):
    """The block of one slice, end to end: build/blocks/<lib>/result.json.  A tool that stops the flow
    is recorded there with its words ({'error', 'ok': False}) and raised."""
    d = block_dir(lib)
    d.mkdir(parents=True, exist_ok=True)
    (d / "result.json").unlink(missing_ok=True)
    t0 = time.time()
    try:
        return _run(lib, d, t0)
    except AvensError as e:
        (d / "result.json").write_text(json.dumps({"lib": lib, "error": str(e), "ok": False,
                                                   "seconds": round(time.time() - t0, 1)}, indent=1))
        raise


def _run(lib, d, t0):
    from .export import liberty
    res = {"lib": lib, "design": DESIGN.name, "top": TOP, "steps": {}}
    last = [t0]

    def lap(step):                       # seconds per step, for the CI time budget
        now = time.time()
        res["steps"][step] = round(now - last[0], 1)
        last[0] = now
    src = rtl(lib, d)
    net, js, counts = yosys.synth([src], TOP, liberty.lib_path(lib, "tt"), d / "synth")
    res["cells"] = counts
    lap("synthesis")
    # CTS builds the tt clock (its SDC); OpenRCX extracts every RC corner a timing corner names
    rcs = {v["rc_corner"] for v in _C["corner"].values()}
    pr = openroad.place_route(net, TOP, lib, d / "pnr", clock_port=CLOCK,
                              sdc=sta.write_sdc(_C["corner"]["tt"], d / "pnr" / f"{TOP}.sdc", CLOCK),
                              rc_rules={rc: rc_rules(rc) for rc in sorted(rcs)})
    res["spef"] = {rc: str(f) for rc, f in pr["spef"].items()}
    placed = _placed(pr["def"])
    res["placed"] = placed
    res["missing_cells"] = sorted(c for c in CELLS if f"{lib}__{c}" not in placed)
    res["clock_tree"] = added(counts, placed)
    res["route"] = {"violations": pr["violations"], "utilisation": pr["utilisation"], "area_um2": pr["area_um2"],
                    "die_um": _die(pr["def"])}
    lap("place and route")
    gds = merge(lib, pr["def"], d / f"{TOP}.gds")
    res["drc"] = {"magic": magic.drc(gds, TOP, d / "drc"), "klayout": klayout.drc(gds, TOP, d / "drc")}
    lap("merge and DRC")
    routed = yosys.to_json(pr["verilog"], TOP, liberty.lib_path(lib, "tt"), d / "lvs")
    ref, _ = reference(routed, TOP, subckts(lib, d / "lvs"), d / "lvs" / f"{TOP}_ref.spice")
    res["lvs"] = lvs(gds, ref, d / "lvs")
    lap("LVS")
    # each timing corner under its own SDC (flow/constraints.toml) with the SPEF of its RC corner
    res["sta"] = {c: sta.check(pr["verilog"], TOP, liberty.lib_path(lib, c), _C["corner"][c], d / "sta",
                               spef=pr["spef"][_C["corner"][c]["rc_corner"]], clock_port=CLOCK, tag=f"sta_{c}")
                  for c in STA_CORNERS}
    for c, s in res["sta"].items():
        s["rc_corner"] = _C["corner"][c]["rc_corner"]
    lap("STA")
    mod = json.loads(Path(js).read_text())["modules"][TOP]
    ins, outs = _ports(mod)
    vecs = vectors(ins)
    expect = rtl_sim(lib, src, mod, vecs, d / "rtl")
    pex = magic.extract(gds, TOP, d / "pex", parasitics="c")
    lap("RTL simulation and C extraction")
    res["sim"] = {}
    failing = failing_cells(lib)
    res["failing_cells"] = sorted(failing)
    for corner in SIM_CORNERS:
        volts = spice_sim(pex, ins, outs, vecs, corner, d / "sim" / corner)
        bad, worst = compare(expect, volts)
        res["sim"][corner] = {"vectors": len(vecs), "cycles": len(vecs), "period_s": PERIOD[corner], "outputs": len(outs),
                              "mismatches": bad, "worst_level": round(worst, 4), "ok": not bad,
                              "failing_outputs": {o: sorted(cone(mod, o) & failing)
                                                  for o in sorted({m[1] for m in bad})}}
        lap(f"simulation {corner}")
    res["seconds"] = round(time.time() - t0, 1)
    res["ok"] = ok(res)
    (d / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def timing_ok(s):
    """One corner's OpenSTA result against the gates: setup and hold slack, the flip-flops' own setup slack
    (the worst setup path ends at the latch, whose slack is 0 while it borrows), and the latch's borrow
    within the timer's max time borrow."""
    return bool(slack_ok(s["setup_ns"]) and slack_ok(s["hold_ns"])
                and (s.get("ff_setup_ns") is None or slack_ok(s["ff_setup_ns"]))
                and (not s.get("borrow_ns") or borrow_ok(*s["borrow_ns"])))


def ok(res):
    return bool(not res["missing_cells"] and drc_ok(res["route"]["violations"]) and drc_ok(res["drc"]["magic"]["count"])
                and drc_ok(res["drc"]["klayout"]["count"]) and res["lvs"]["ok"]
                and all(timing_ok(s) for s in res["sta"].values())
                and all(s["ok"] for s in res["sim"].values()))


def added(counts, placed):
    """{macro: count} of the logic instances OpenROAD added to the synthesised netlist (the clock tree):
    placed beyond the synthesised counts, taps and fills aside.  counts, placed: {macro: count}."""
    return {m: n - counts.get(m, 0) for m, n in sorted(placed.items())
            if n > counts.get(m, 0) and not re.search(r"__(tap|fill_\d+)$", m)}


def _placed(def_path):
    """{macro: count} of the placed components of a DEF (taps, end caps and fills included)."""
    text = Path(def_path).read_text()
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S).group(1)
    out = {}
    for m in re.finditer(r"^\s*-\s+\S+\s+(\S+)", comps, re.M):
        out[m.group(1)] = out.get(m.group(1), 0) + 1
    return out


def _die(def_path):
    m = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", Path(def_path).read_text())
    x0, y0, x1, y1 = map(int, m.groups())
    return [(x1 - x0) / 1000, (y1 - y0) / 1000]


def _result(lib):
    p = block_dir(lib) / "result.json"
    return json.loads(p.read_text()) if p.exists() else None


def _borrow(s):
    b = s.get("borrow_ns")
    ff = "" if s.get("ff_setup_ns") is None else f", flip-flops {s['ff_setup_ns'] / 1000:.2f}"
    return (f" (latch borrows {b[0] / 1000:.2f} of {b[1] / 1000:.2f}{ff})" if b else
            f" ({ff[2:]})" if ff else "")


def _us(s):
    return f"{s * 1e6:g} us"


def report(libs):
    """reports/blocks.md text from build/blocks/<lib>/result.json."""
    L = ["# Routed blocks (OpenROAD), one per slice", "",
         "Written by `make blocks` (`python -m avens block SLICE`, then `python -m avens blocks SLICE...`). The design is",
         f"`tests/cases/{DESIGN.name}`, a registered block on one clock port `{CLOCK}`: `blk_dp`, a 4-bit add / xor select",
         "datapath (y = sel ? a + b + cin : a ^ b, carry out, an any(a & ~b) flag) whose six outputs are a register,",
         "synthesised by Yosys (`dfflibmap` puts the register on `dfxtp_1`, `abc -liberty` the logic) onto the slice's tt",
         "Liberty, beside `blk_cells`, a hand-instantiated part that uses every logic cell of the library, `dfxtp_1` (on",
         "the end of the full-swing chain) and `dlxtp_1` (transparent while the clock is high, behind that flip-flop)",
         "included; reduced-swing outputs are restored by `schmitt_buf` or `schmitt_inv` before they leave the block.",
         "Taps (latch-up distance 14 um, and as end caps: every row starts and ends on a tap) and fills come from OpenROAD",
         "(`tapcell`, `filler_placement`), so every cell of the slice library is placed; every logic cell is routed.", "",
         "Flow (`flow/block.tcl`, plain OpenROAD Tcl): floorplan on the slice SITE with the kit's tech LEF and",
         "`lef/<slice>.lef`, rows alternately N / FS sharing rails, taps, power grid (met1 rails, met4 straps and a",
         "met3/met4 ring), global placement, detailed placement, CTS (TritonCTS, the library's `clkbuf_1` as root and",
         "tree buffer, no dummy loads, on the tt SDC's clock, then placement legalised again), fills, global and detailed",
         "routing (met1-met4), then OpenRCX on the detailed routes with the kit's rule file of each RC corner (one SPEF each).",
         "Sign-off: the cells' GDS merged into the routed DEF by KLayout (the kit's layer map), Magic `drc(full)` on the",
         "flattened block and the kit's KLayout deck (feol, beol, offgrid, floating_met), netgen LVS of Magic's",
         "extraction against the routed netlist (the synthesised one plus the clock buffers) whose cells are their",
         "hand-drawn xschem schematics, OpenSTA at 0.5 V tt and ss with the Liberty, each corner's SDC written from",
         "`flow/constraints.toml` and the SPEF of its RC corner, on the real clock at `{}` (".format(CLOCK)
         + "; ".join(f"{c}: period {_us(PERIOD[c])}, input transition {v['input_transition_ns']:g} ns, "
                     f"load {v['load_ff']:g} fF, clock uncertainty {v['clock_uncertainty_ns']:g} ns, timing derate "
                     f"{v['derate_early']:g} early / {v['derate_late']:g} late, RC {v['rc_corner']}"
                     for c, v in _C["corner"].items()) + ";",
         "rising at half the period, clock tree delays propagated; inputs launched and outputs captured at its falling",
         "edge, as in the simulation),",
         f"and ngspice on Magic's C extraction of the block for {VECTORS} clock cycles at the same period: a seeded",
         "vector of every input applied at each falling edge, the clock rising at half the cycle, every output (the same load)",
         "read just before the next falling edge (1 above VDD/2), compared cycle by cycle with Icarus on the RTL (the",
         "library's Verilog for the hand-instantiated cells) clocked the same way. The period is set by the library's",
         "slowest cells, the pass-device ones whose levels settle on leakage (the flip-flop alone would run at about",
         "0.5 us at tt and 2.5 us at ss, reports/sequential.md). Worst level: the largest distance of a correct output",
         "from its rail, as a fraction of VDD.", "",
         "| slice | cells (synthesised + hand) | flip-flops / latches | clock buffers (CTS) | placed (with taps, fills) |"
         " die | cell area | utilisation | route violations | Magic DRC | KLayout DRC | LVS | STA tt setup / hold |"
         " STA ss setup / hold | simulated cycles tt / ss | verdict |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for lib in libs:
        r = _result(lib)
        if r is None or "error" in r:
            why = "not built (see the `make blocks` output)" if r is None else "stopped (below)"
            L.append(f"| {lib} | {why} | | | | | | | | | | | | | | **FAIL** |")
            continue
        st, sim = r["sta"], r["sim"]
        sims = " / ".join(f"{s['cycles']} at {_us(s['period_s'])}: "
                          f"{'match' if s['ok'] else str(len(s['mismatches'])) + ' mismatches'}" for s in sim.values())
        cts = sum(r["clock_tree"].values())
        L.append(f"| {lib} | {sum(r['cells'].values())} | {r['cells'].get(f'{lib}__dfxtp_1', 0)} / "
                 f"{r['cells'].get(f'{lib}__dlxtp_1', 0)} | {cts} | {sum(r['placed'].values())} | "
                 f"{r['route']['die_um'][0]:g} x {r['route']['die_um'][1]:g} um | {r['route']['area_um2']:g} um^2 | "
                 f"{r['route']['utilisation']:.0%} | {r['route']['violations']} | {r['drc']['magic']['count']} | "
                 f"{r['drc']['klayout']['count']} | {r['lvs']['verdict']} | "
                 + " | ".join(f"{st[c]['setup_ns'] / 1000:.2f}{_borrow(st[c])} / {st[c]['hold_ns'] / 1000:.3f} us at "
                              f"{_us(PERIOD[c])}" for c in ("tt", "ss"))
                 + f" | {sims} | {'ok' if r['ok'] else '**FAIL**'} |")
    for lib in libs:
        r = _result(lib)
        if r is None:
            continue
        if "error" in r:
            L += ["", f"## {lib}", "", f"The flow stopped after {r['seconds']} s: {r['error']}"]
            continue
        L += ["", f"## {lib}", "",
              f"Run time {r['seconds']} s. Cells of the library missing from the block: "
              f"{', '.join(r['missing_cells']) or 'none'}. Clock buffers CTS added: "
              + (", ".join(f"{m.split('__')[1]} {n}" for m, n in r["clock_tree"].items()) or "none") + ".", "",
              "Placed cells: " + ", ".join(f"{m.split('__')[1]} {n}" for m, n in sorted(r["placed"].items())) + ".", ""]
        for c in ("tt", "ss"):
            s = r["sta"][c]
            unc = (f" Outputs without a timed path: {', '.join(s['unconstrained'])} (they come through `dont_use` "
                   "cells, which the Liberty gives pins but no arcs)." if s["unconstrained"] else "")
            bor = (f" The worst setup path ends at the latch, which borrows {s['borrow_ns'][0]:g} ns of the "
                   f"{s['borrow_ns'][1]:g} ns it may (OpenSTA then reports slack 0)." if s.get("borrow_ns") else "")
            if s.get("ff_setup_ns") is not None:
                bor += f" Worst setup slack at a flip-flop: {s['ff_setup_ns']:.1f} ns."
            L.append(f"- STA {c}: clock `{CLOCK}` at a {_us(PERIOD[c])} period: worst setup path arrival "
                     f"{s['arrival_ns']:g} ns, setup slack {s['setup_ns']:.1f} ns, hold slack {s['hold_ns']:.1f} ns."
                     f"{bor}{unc}")
        for c, s in r["sim"].items():
            if s["ok"]:
                L.append(f"- Simulation {c}: {s['cycles']} cycles x {s['outputs']} outputs match the RTL; worst "
                         f"level {s['worst_level']:.1%} of VDD from its rail.")
                continue
            clean = sum(1 for m in s["mismatches"] if not s["failing_outputs"].get(m[1]))
            L.append(f"- Simulation {c}: {len(s['mismatches'])} of {s['cycles'] * s['outputs']} output readings differ "
                     f"from the RTL, {clean} of them behind cells that pass their own proof; the other outputs match, "
                     f"worst level {s['worst_level']:.1%} of VDD from its rail.")
            for o, cells in s["failing_outputs"].items():
                got = [f"cycle {k}: {v} V for {x}" for k, oo, x, v in s["mismatches"] if oo == o]
                why = (f"its fan-in holds {', '.join(c.split('__')[1] for c in cells)}, which fails its own proof "
                       "(reports/status.md)" if cells else "no cell in its fan-in fails its own proof")
                L.append(f"  - `{o}` ({'; '.join(got)}): {why}.")
        L.append(f"- Cells failing their own proof in this slice: "
                 f"{', '.join(c.split('__')[1] for c in r['failing_cells']) or 'none'}.")
    return "\n".join(L) + "\n"


def write_report(libs):
    out = ROOT / "reports" / "blocks.md"
    out.write_text(report(libs))
    return out


# ---- damaged copies of a routed block (tests/test_blocks.py): each must fail LVS ----

def swap_cell(def_text, lib, old="nand2_1", new="nor2_1"):
    """The routed DEF with its first <lib>__old instance made a <lib>__new (same pins, same width)."""
    pat = re.compile(rf"^(\s*-\s+\S+\s+){lib}__{old}(\s)", re.M)
    if not pat.search(def_text):
        raise AvensError(f"the routed block has no {lib}__{old} to swap")
    return pat.sub(rf"\g<1>{lib}__{new}\g<2>", def_text, count=1)


def cut_net(def_text):
    """(routed DEF with the wiring of one two-pin signal net removed, that net's name)."""
    nets = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", def_text, re.M | re.S)
    for m in re.finditer(r"^(\s*-\s+(\S+)((?:\s+\(\s*\S+\s+\S+\s*\))+)\s*\+ USE SIGNAL)(.*?);", nets.group(1), re.M | re.S):
        if m.group(3).count("(") == 2 and "ROUTED" in m.group(4) and "PIN" not in m.group(3):
            start = nets.start(1) + m.start()
            return def_text[:start] + m.group(1) + " ;" + def_text[nets.start(1) + m.end():], m.group(2)
    raise AvensError("the routed block has no routed two-pin net to cut")


def damaged_lvs(lib, kind, workdir):
    """Merge, extract and LVS a damaged copy (kind: 'swap' or 'cut') of the routed block of lib."""
    d = block_dir(lib)
    text = (d / "pnr" / f"{TOP}.def").read_text()
    text = swap_cell(text, lib) if kind == "swap" else cut_net(text)[0]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{TOP}.def").write_text(text)
    gds = merge(lib, workdir / f"{TOP}.def", workdir / f"{TOP}.gds")
    return lvs(gds, d / "lvs" / f"{TOP}_ref.spice", workdir)


# ---- a port swap in a cell's subcircuit line of the block's LVS netlists (issue 44): each must fail LVS ----
# Both netlists define each cell as a subcircuit and instantiate it by position, so two ports trading places
# on a cell's .subckt line (body untouched) move nets between device terminals in every instance.

SIDES = ("layout", "reference")


def lvs_netlists(lib):
    """{side: path} of the block's LVS netlists as the block run wrote them: Magic's extraction of the merged
    GDS (layout) and the routed netlist as SPICE with the cells' schematics (reference)."""
    d = block_dir(lib) / "lvs"
    return {"layout": d / f"{TOP}_lvs.spice", "reference": d / f"{TOP}_ref.spice"}


def _subckt_bodies(text):
    """{name: (ports, [element lines split])} of every subcircuit of a SPICE text (continuation lines joined)."""
    out, name = {}, None
    for line in text.replace("\n+", " ").splitlines():
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            name = f[1]
            out[name] = ([p for p in f[2:] if "=" not in p], [])
        elif f[0].lower() == ".ends":
            name = None
        elif name and f[0][0].upper() == "X":
            out[name][1].append([t for t in f if "=" not in t])
    return out


def cell_ports(text):
    """{cell subcircuit: ports in line order} of a block LVS netlist: every subcircuit but the top."""
    return {n: ports for n, (ports, _) in _subckt_bodies(text).items() if n != TOP}


def _instance_nets(subs, cell):
    if TOP not in subs or cell not in subs:
        raise AvensError(f"the block netlist has no .subckt {TOP if TOP not in subs else cell}")
    ports = subs[cell][0]
    return ports, [dict(zip(ports, f[1:-1])) for f in subs[TOP][1] if f[-1] == cell]


def instance_nets(text, cell):
    """[{port: net}] of every instance of cell in the top subcircuit (nets by position, as netgen reads them)."""
    return _instance_nets(_subckt_bodies(text), cell)[1]


def swap_pairs(text, cell):
    """(damaging, harmless): the pairs of ports of cell, in line order, whose nets differ in at least one of its
    instances in the top (a swap moves a connection), and those on the same net in every instance (a swap changes
    no connection, as VPWR and VPB on the one supply).  A cell with no instance has no damaging pair."""
    from itertools import combinations
    ports, insts = _instance_nets(_subckt_bodies(text), cell)
    damaging, harmless = [], []
    for a, b in combinations(ports, 2):
        (damaging if any(i[a] != i[b] for i in insts) else harmless).append((a, b))
    return damaging, harmless


def port_swap_lvs(lib, workdir, side=None, cell=None, a=None, b=None):
    """netgen on the block's existing LVS netlists (no re-extraction), with ports a and b of `.subckt <cell>`
    swapped on one side ('layout' or 'reference'; side None: both as they are), the damaged copy and netgen's
    files in workdir.  netgen.lvs's result, with 'final': netgen's final result line, and 'netlists': the two
    netlists it compared ({side: path})."""
    from . import mutate
    if side not in (None,) + SIDES:
        raise AvensError(f"port_swap_lvs: side {side!r} is not one of {', '.join(SIDES)}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    paths = lvs_netlists(lib)
    for p in paths.values():
        if not p.exists():
            raise AvensError(f"no {p}: the block of {lib} was not built (make blocks)")
    if side:
        damaged = workdir / f"{paths[side].stem}_damaged.spice"
        damaged.write_text(mutate.swap_subckt_ports(paths[side].read_text(), cell, a, b))
        paths[side] = damaged
    res = netgen.lvs(paths["layout"], TOP, paths["reference"], TOP, workdir)
    rep = Path(res["report"]).read_text()
    res["final"] = rep.split("Final result:")[-1].strip().splitlines()[0] if "Final result:" in rep else "none"
    res["netlists"] = {s: str(p) for s, p in paths.items()}
    return res
