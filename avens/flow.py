"""Build and verify one cell in one slice: build/<library>/<cell>/ holds every view and log, and
result.json the measured figures that reports/status.md is made from."""
import json
import time
from pathlib import Path

from . import AvensError, ROOT, sizes
from .assemble import Assembly
from .cells import function
from .compact import layout as build
from .corners import EXTRA, PROOF
from .checks import body_ties, clock_limit, logic_sim, rewire_pfet_body, schmitt_dc, tie_dc
from .export.gds import write
from .gates import drc_ok
from .rows import long_channel
from .slices import get_slice
from .verify import klayout, magic, netgen, originality

BUILD = ROOT / "build"


def cell_dir(cell, lib):
    return BUILD / lib / cell


def write_gds(cell, lib, out=None):
    get_slice(lib)
    d = cell_dir(cell, lib)
    return write([build(cell, lib)], out or d / f"{lib}__{cell}.gds")


def verify(cell, lib, model=None, lengths=None):
    """Every proof of SPEC 4 for the cell in the slice: build/<lib>/<cell>/result.json.  lengths: the
    long-channel option's channel lengths ({(row, gate slot): nm}, avens/longchannel.py): the cell is drawn
    with them, the schematic's devices take them, and everything goes to build/<lib>/<cell>/lc/."""
    if lengths:
        with long_channel(cell, lengths):
            return _verify(cell, lib, model, lengths)
    return _verify(cell, lib, model, None)


def _verify(cell, lib, model, lengths):
    t0 = time.time()
    fn = function(cell)
    get_slice(lib)
    d = cell_dir(cell, lib) / ("lc" if lengths else "")
    d.mkdir(parents=True, exist_ok=True)
    top = f"{lib}__{cell}"
    res = {"cell": cell, "lib": lib}
    gds = write_gds(cell, lib, d / f"{top}.gds")

    # 1. DRC, both decks, between two taps and in the abutment array
    asm = Assembly(cell, lib)
    res["drc"] = {}
    both = d / f"{top}_both.gds"                  # KLayout's start-up dominates: check both assemblies at once,
    kboth = klayout.drc(both, asm.write_both(both), d / "drc")      # and apart only to attribute errors
    for which in ("tapped", "array"):
        agds = d / f"{top}_{which}.gds"
        atop = asm.write(agds, which)
        k = {"count": 0, "why": {}} if kboth["count"] == 0 else klayout.drc(agds, atop, d / "drc")
        res["drc"][which] = {"magic": magic.drc(agds, atop, d / "drc"), "klayout": k}

    # 2. LVS against the hand-drawn schematic, at the sizes the library states (avens/sizes.py)
    lay = magic.extract(gds, top, d / "lvs")
    sch, sch_top = sizes.reference(cell, lib, d / "lvs")
    if lengths:
        from .longchannel import lengthen_schematic
        sch = lengthen_schematic(sch, cell, lengths)
    if fn["check"] in ("tap", "fill"):
        res["lvs"] = netgen.pins_only(lay, top, sch, sch_top)
    else:
        res["lvs"] = netgen.lvs(lay, top, sch, sch_top, d / "lvs")

    # 3. post-extraction simulation, tt and ss
    pex = magic.extract(gds, top, d / "pex", parasitics=True)
    res["sim"] = {}
    for corner in PROOF:
        res["sim"].update(simulate(cell, lib, fn, pex, corner, model=model, body=True, d=d))
    if fn["check"] == "tap":
        # the tap's stated test: in the tapped inverter every pfet body is VPWR and every nfet body VGND
        w = Assembly("inv_1", lib)
        wg = d / "tap_test.gds"
        wt = w.write(wg, "tapped", rail_labels=True)
        net = magic.extract(wg, wt, d / "tap_test", flat=True)
        bad = body_ties(net, f"{wt}_flat")
        res["sim"]["dc"] = {"ok": not bad, "fails": bad, "test": "tapped inv_1: bodies on rails"}
    if fn["check"] == "fill":
        text = lay.read_text()
        bad = [l for l in text.splitlines() if l.startswith("X")]
        res["sim"]["dc"] = {"ok": not bad, "fails": bad[:3], "test": "no devices; rails apart (LVS)"}

    # 4. originality
    res["original"] = originality.check(gds, top)
    res["seconds"] = round(time.time() - t0, 1)
    res["ok"] = ok(res)
    (d / "result.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def simulate(cell, lib, fn, pex, corner, model=None, body=False, d=None):
    """The extracted simulations of a cell at a corner: {corner: vectors, restored_<corner>: each output
    through its matched Schmitt buffer (reduced-swing cells), clock_<corner>: the clock limit (sequential), hyst_<corner>: Schmitt DC sweep, bodyP_<corner>: the GDI body
    option (only if body)}.  Tie cells: the DC test.  Tap and fill cells have none.  d: the cell's build folder."""
    d = d or cell_dir(cell, lib)
    sd = d / "sim" / corner
    top = f"{lib}__{cell}"
    out = {}
    if fn["check"] == "tie":
        out[corner] = tie_dc(cell, lib, fn, pex, sd, corner)
    if fn["check"] != "logic":
        return out
    out[corner] = logic_sim(cell, lib, fn, pex, sd, corner, model=model)
    if fn.get("swing") == "reduced":     # SPEC 4.3: restored by the Schmitt buffers, rail to rail
        out[f"restored_{corner}"] = logic_sim(cell, lib, fn, pex, sd / "restored", corner, model=model,
                                              restore=restorers(fn, lib, d / "restore"))
    if body and fn.get("gdi"):           # the body-tie option: pfet body on the P input instead
        alt = rewire_pfet_body(pex, top, fn["gdi"], d / "pex" / f"{top}_body_{fn['gdi']}.spice")
        r = logic_sim(cell, lib, fn, alt, sd / "body_p", corner, model=model)
        out[f"bodyP_{corner}"] = {**r, "ok": True, "info": "comparison only (not built)", "verdict": r["ok"]}
    if fn.get("sequential"):             # the shortest clock (period / GATE pulse) it works at
        out[f"clock_{corner}"] = clock_limit(cell, lib, fn, pex, sd / "clock", corner)
    if fn.get("schmitt"):
        out[f"hyst_{corner}"] = schmitt_dc(cell, lib, fn, pex, sd, corner)
    return out


def corners(cell, lib, which=EXTRA):
    """The extracted simulations at the corners beyond the proof (ff 25 C, tt -40 C and 100 C) from the
    extraction of `verify`: build/<lib>/<cell>/corners.json, {corner: {ok, sim}}."""
    t0 = time.time()
    fn = function(cell)
    top = f"{lib}__{cell}"
    pex = cell_dir(cell, lib) / "pex" / f"{top}_pex.spice"
    if not pex.exists():
        raise AvensError(f"no extraction of {top}: run `python -m avens verify {cell} {lib}` first")
    res = {}
    for corner in which:
        sim = simulate(cell, lib, fn, pex, corner)
        res[corner] = {"ok": all(v["ok"] for v in sim.values()), "sim": sim}
    res["seconds"] = round(time.time() - t0, 1)
    (cell_dir(cell, lib) / "corners.json").write_text(json.dumps(res, indent=1, default=str))
    return res


def buffer_pex(buf, lib, workdir):
    """The extracted netlist of a Schmitt buffer in this slice: from its own build, else extracted here."""
    sb = cell_dir(buf, lib) / "pex" / f"{lib}__{buf}_pex.spice"
    if sb.exists():
        return sb
    return magic.extract(write_gds(buf, lib, Path(workdir) / f"{buf}.gds"), f"{lib}__{buf}", workdir, parasitics=True)


def restorers(fn, lib, workdir):
    """{output: (extracted netlist, subckt)} of the Schmitt buffer each output is restored by (fn["restore"]:
    the variant matched to the output's weak level)."""
    return {o: (buffer_pex(b, lib, Path(workdir) / b), f"{lib}__{b}") for o, b in fn["restore"].items()}


def ok(res):
    clean = all(drc_ok(v["magic"]["count"]) and drc_ok(v["klayout"]["count"]) for v in res["drc"].values())
    sim_ok = all(v["ok"] for v in res["sim"].values())
    return bool(clean and res["lvs"]["ok"] and sim_ok and res["original"]["ok"])
