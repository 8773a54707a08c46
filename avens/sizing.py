"""The sizing bench (`make sizing`, not run by CI): schematic-level searches that chose the sizes of the
reduced-swing cells and of the Schmitt buffers, on the hand-drawn schematics themselves.

The cell's schematic is netlisted by xschem, the devices named in a candidate get its W/L, every internal
node gets 0.5 fF (a stand-in for the wiring the extraction adds), and the project's own checks run on it:
`checks.logic_sim` (every single-input transition from every state, 5 fF per output) for levels, and
`checks.schmitt_dc` for thresholds.  `reports/sizing.md` lists every candidate and what it measured; the
chosen sizes are then drawn into the recipes and the schematics by hand and proven after extraction."""
import re
from pathlib import Path

from . import AvensError, ROOT
from .cells import function
from .checks import CORNERS, logic_sim, schmitt_dc
from .verify import xschem

LIB = "sizing"
C_NODE = 0.5e-15
WORK = ROOT / "build" / "sizing"


def netlist(cell, sizes, workdir, base=None):
    """The schematic's netlist as subckt `sizing__<cell>`, the devices in `sizes` ({"XM1": {"W": 6.4,
    "L": 0.15, "nf": 1}}) resized, and C_NODE on every internal node.  base: another schematic to take
    the topology from (a variant drawn later)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = xschem.netlist(base or cell, workdir / "sch").read_text()
    ports, body, nodes = [], [], set()
    for line in text.splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0] == ".subckt":
            ports = f[2:]
            body.append(" ".join([".subckt", f"{LIB}__{cell}"] + ports))
            continue
        if f[0].upper().startswith("XM"):
            if f[0] in sizes and sizes[f[0]] is None:       # a device left out (a topology variant)
                body.append(f"* {f[0]} left out")
                continue
            for k, v in sizes.get(f[0], {}).items():
                hit = [i for i, t in enumerate(f) if t.upper().startswith(f"{k.upper()}=")]
                if not hit:
                    raise AvensError(f"sizing: {cell} {f[0]} has no {k}=")
                f[hit[0]] = f"{k}={v:g}"
            nodes.update(f[1:4])
            line = " ".join(f)
        body.append(line)
    unknown = set(sizes) - {l.split()[0] for l in body if l.split()[0].upper().startswith("XM")} \
        - {l.split()[1] for l in body if l.startswith("* ")}
    if unknown:
        raise AvensError(f"sizing: {cell} has no device {sorted(unknown)}")
    inner = sorted(nodes - set(ports))
    caps = [f"CI{n} {n} VGND {C_NODE:g}" for n in inner]
    out = workdir / f"{cell}.spice"
    out.write_text("\n".join(body[:-1] + caps + [body[-1]]) + "\n")
    return out


def levels(cell, sizes, corner, tag, base=None):
    """Worst high / low per output on the transition tour (schematic level)."""
    d = WORK / cell / tag
    net = netlist(cell, sizes, d, base)
    return logic_sim(cell, LIB, function(base or cell), net, d / corner, corner, top=f"{LIB}__{cell}",
                     module=base or cell)


def thresholds(cell, sizes, corner, tag, base=None):
    """VIH, VIL of a Schmitt cell (schematic level)."""
    d = WORK / cell / tag
    net = netlist(cell, sizes, d, base)
    return schmitt_dc(cell, LIB, function(base or cell), net, d / corner, corner)
