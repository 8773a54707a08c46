"""xschem: netlist a hand-drawn schematic (LVS form)."""
from pathlib import Path

from .. import AvensError, ROOT
from ._run import pdk_root, run, tail


def netlist(cell, workdir):
    pdk_root()
    sch = ROOT / "schematics" / f"{cell}.sch"
    if not sch.exists():
        raise AvensError(f"no schematic schematics/{cell}.sch")
    workdir = Path(workdir).resolve()
    out = workdir / f"{cell}.spice"
    if out.exists():
        out.unlink()
    # xschem makes ~/.xschem on its first run; parallel first runs race on it (one fails with
    # "Tcl_AppInit(): failure creating ~/.xschem").  Each run gets its own HOME inside its work folder.
    home = workdir / ".xschem_home"
    home.mkdir(parents=True, exist_ok=True)
    log, _ = run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(ROOT / "schematics/xschemrc"),
                  "-o", str(workdir), str(sch)], workdir, workdir / f"xschem_{cell}.log",
                 env={"HOME": str(home)})
    if not out.exists() or f".subckt {cell}" not in out.read_text():
        raise AvensError(f"xschem did not netlist {cell}: {tail(log)}")
    return out


def svg(cell, out):
    """The schematic drawn as SVG (xschem --svg, headless), for the datasheet."""
    pdk_root()
    sch = ROOT / "schematics" / f"{cell}.sch"
    if not sch.exists():
        raise AvensError(f"no schematic schematics/{cell}.sch")
    out = Path(out).resolve()
    home = out.parent / ".xschem_home"
    home.mkdir(parents=True, exist_ok=True)
    log, _ = run(["xschem", "-x", "-q", "--rcfile", str(ROOT / "schematics/xschemrc"), "--svg", "--plotfile",
                  str(out), str(sch)], out.parent, out.parent / f"xschem_svg_{cell}.log", env={"HOME": str(home)})
    if not out.exists():
        raise AvensError(f"xschem drew no SVG of {cell}: {tail(log)}")
    return out
