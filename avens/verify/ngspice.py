"""ngspice: run a bench, parse its .meas results, echoed values and wrdata waveform."""
import re
from pathlib import Path

from .. import AvensError
from ._run import run, tail


def simulate(deck_text, workdir, name):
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
