"""Build and verify one cell in one slice: build/<library>/<cell>/ holds every view and log, and
result.json the measured figures that reports/status.md is made from."""
import json
import time
from pathlib import Path

from . import AvensError, ROOT
from .assemble import Assembly
from .cells import function
from .compact import layout as build
from .checks import CORNERS, body_ties, logic_sim, rewire_pfet_body, schmitt_dc, tie_dc
from .export.gds import write
from .slices import get_slice
from .verify import klayout, magic, netgen, originality, xschem

BUILD = ROOT / "build"


def cell_dir(cell, lib):
    return BUILD / lib / cell


def write_gds(cell, lib, out=None):
    get_slice(lib)
    d = cell_dir(cell, lib)
    return write([build(cell, lib)], out or d / f"{lib}__{cell}.gds")


def verify(cell, lib, model=None):
    t0 = time.time()
    fn = function(cell)
    get_slice(lib)
    d = cell_dir(cell, lib)
    d.mkdir(parents=True, exist_ok=True)
    top = f"{lib}__{cell}"
    res = {"cell": cell, "lib": lib}
    gds = write_gds(cell, lib)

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

    # 2. LVS against the hand-drawn schematic
    lay = magic.extract(gds, top, d / "lvs")
    sch = xschem.netlist(cell, d / "lvs")
    if fn["check"] in ("tap", "fill"):
        res["lvs"] = netgen.pins_only(lay, top, sch, cell)
    else:
        res["lvs"] = netgen.lvs(lay, top, sch, cell, d / "lvs")

    # 3. post-extraction simulation, tt and ss
    pex = magic.extract(gds, top, d / "pex", parasitics=True)
    res["sim"] = {}
    for corner in CORNERS:
        sd = d / "sim" / corner
        if fn["check"] == "logic":
            res["sim"][corner] = logic_sim(cell, lib, fn, pex, sd, corner, model=model)
            if fn.get("swing") == "reduced":     # SPEC 4.3: restored by the Schmitt buffers, rail to rail
                res["sim"][f"restored_{corner}"] = logic_sim(cell, lib, fn, pex, sd / "restored", corner, model=model,
                                                            restore=restorers(fn, lib, d / "restore"))
            if fn.get("gdi"):                     # the body-tie option: pfet body on the P input instead
                alt = rewire_pfet_body(pex, top, fn["gdi"], d / "pex" / f"{top}_body_{fn['gdi']}.spice")
                r = logic_sim(cell, lib, fn, alt, sd / "body_p", corner, model=model)
                res["sim"][f"bodyP_{corner}"] = {**r, "ok": True, "info": "comparison only (not built)",
                                                 "verdict": r["ok"]}
            if fn.get("schmitt"):
                res["sim"][f"hyst_{corner}"] = schmitt_dc(cell, lib, fn, pex, sd, corner)
        elif fn["check"] == "tie":
            res["sim"][corner] = tie_dc(cell, lib, fn, pex, sd, corner)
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
    drc_ok = all(v["magic"]["count"] == 0 and v["klayout"]["count"] == 0 for v in res["drc"].values())
    sim_ok = all(v["ok"] for v in res["sim"].values())
    return bool(drc_ok and res["lvs"]["ok"] and sim_ok and res["original"]["ok"])
