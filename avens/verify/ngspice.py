"""ngspice: run a bench, parse its .meas results, echoed values and wrdata waveform."""
import os
import re
from pathlib import Path

from .. import AvensError
from ._run import run, tail


FET_ONLY = ("parameters_", "models_global.spice", "models_fet.spice")


def fet_models(lib_path, corner):
    """build/models/sky130_<corner>.lib: the corner section of the kit's combined library with only the
    includes the MOSFET models need (their parameters and models_global/models_fet, by absolute path
    into the kit; nothing is copied).  The BJT, diode, resistor, capacitor and legacy discrete models
    are left out: every netlist here holds only fets, R and C, and loading them took 6 of the 8 s of a
    run (tests/test_tech.py checks that both give the same result)."""
    from .. import ROOT
    lib_path = Path(lib_path)
    text = lib_path.read_text()
    m = re.search(rf"^\.lib {re.escape(corner)}\s*\n(.*?)^\.endl", text, re.M | re.S)
    if not m:
        raise AvensError(f"{lib_path.name} has no corner {corner!r}")
    keep = []
    for line in m.group(1).splitlines():
        inc = re.match(r"\s*\.include\s+(\S+)", line)
        if inc:
            if Path(inc.group(1)).name.startswith(FET_ONLY):
                keep.append(f".include {(lib_path.parent / inc.group(1)).resolve()}")
        elif line.strip():
            keep.append(line)
    out = ROOT / "build" / "models" / f"sky130_{corner}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    body = f".lib {corner}\n" + "\n".join(keep) + f"\n.endl {corner}\n"
    if not out.exists() or out.read_text() != body:
        tmp = out.with_suffix(f".{os.getpid()}")
        tmp.write_text(body)
        tmp.replace(out)                        # atomic: runs under make -j read it at once
    return out


def simulate(deck_text, workdir, name, full_models=False):
    """Run a deck; a `.lib <kit>/combined/sky130.lib.spice <corner>` line is pointed at fet_models()
    unless full_models."""
    if not full_models:
        deck_text = re.sub(r"(?m)^\.lib\s+(\S*/combined/sky130\.lib\.spice)\s+(\w+)\s*$",
                           lambda m: f".lib {fet_models(m.group(1), m.group(2))} {m.group(2)}", deck_text)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    # num_threads=1: ngspice's OpenMP threads spin against each other when make runs several
    # simulations at once (two runs on two cores took 13x longer each)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = workdir / f"{name}.spice"
    deck.write_text(deck_text)
    out, rc = run(["ngspice", "-b", deck.name], workdir, workdir / f"{name}.log")
    errs = [l for l in out.splitlines() if re.search(r"(?i)^\s*error|singular matrix|timestep too small|no such vector", l)]
    if errs:
        raise AvensError(f"ngspice {name}: {errs[0].strip()}")
    meas = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M):
        meas[m.group(1).lower()] = float(m.group(2))
    failed = re.findall(r"(?im)^.*measure.*fail.*$", out)
    if failed:
        raise AvensError(f"ngspice {name}: {failed[0].strip()}")
    return meas, out


def read_wave(path):
    """wrdata with wr_singlescale/wr_vecnames: header of names, then columns."""
    path = Path(path)
    if not path.exists():
        raise AvensError(f"ngspice wrote no waveform {path.name}")
    lines = path.read_text().split("\n")
    names = [n.lower() for n in lines[0].split()]
    cols = {n: [] for n in names}
    for l in lines[1:]:
        v = l.split()
        if len(v) == len(names):
            for n, x in zip(names, v):
                cols[n].append(float(x))
    return cols
