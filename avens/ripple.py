"""A 4-bit ripple of an adder's R+C extraction (issue 17): does a chain of pass gates keep its levels,
and how does its carry delay grow?  Four instances of build/<slice>/<cell>/pex, COUT of bit i on CIN of
bit i+1 with `WIRE` of wire on each carry, every bit's A on A and B on B (A ^ B = 1 makes the whole
chain propagate CIN), 5 fF on S0..S3 and COUT; the library's vector bench (checks.logic_sim: every
single-input transition from every state, levels within 5% of the rails, COUT = AB + (A^B)CIN) against
tb/ripple4.v.  `python -m avens ripple CELL SLICE` prints it."""
from pathlib import Path

from . import AvensError, ROOT
from .cells import function
from .checks import logic_sim, subckt_ports

BITS = 4
WIRE = 2e-15                       # carry wire between neighbouring bits
MODEL = ROOT / "tb" / "ripple4.v"


def netlist(cell, lib, out):
    """The ripple subcircuit `<cell>_ripple4` (A B CIN S0..S3 COUT and power) around the cell's extraction."""
    pex = ROOT / "build" / lib / cell / "pex" / f"{lib}__{cell}_pex.spice"
    if not pex.exists():
        raise AvensError(f"no extraction for {lib}__{cell}: run `python -m avens verify {cell} {lib}` first")
    top = f"{lib}__{cell}"
    ports = subckt_ports(pex, top)
    sums = [f"S{i}" for i in range(BITS)]
    lines = [f".include {pex.resolve()}",
             f".subckt {cell}_ripple4 A B CIN {' '.join(sums)} COUT VPWR VGND VPB VNB"]
    for i in range(BITS):
        m = {"A": "A", "B": "B", "CIN": "CIN" if i == 0 else f"c{i}", "SUM": sums[i],
             "COUT": "COUT" if i == BITS - 1 else f"c{i + 1}"}
        lines.append(f"X{i} " + " ".join(m.get(p, p) for p in ports) + f" {top}")
        if i < BITS - 1:
            lines.append(f"CW{i} c{i + 1} VGND {WIRE:g}")
    lines.append(".ends")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def run(cell, lib, corner, workdir=None):
    """The ripple's vector check at one corner: logic_sim's result (levels, fails, worst delay, energy)."""
    workdir = Path(workdir or ROOT / "build" / lib / cell / "ripple")
    fn = dict(function(cell))
    fn.update(inputs=["A", "B", "CIN"], outputs=[f"S{i}" for i in range(BITS)] + ["COUT"],
              period={k: BITS * v for k, v in fn["period"].items()})
    net = netlist(cell, lib, workdir / f"{cell}_ripple4.spice")
    return logic_sim(cell, lib, fn, net, workdir / corner, corner, model=MODEL, top=f"{cell}_ripple4",
                     module="ripple4")
