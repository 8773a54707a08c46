"""The device sizes each goal library states for LVS (schematics/sizes.json).

The hand-drawn schematics stay the LVS reference.  A narrow or strong cell has other device sizes than
its schematic draws, so for each cell of each goal library the table states which schematic is its
reference and the factor on that schematic's widths (W' = W * factor, down to the 5 nm grid, the
compactor's own rounding: compact.widened).  The LVS netlist is the xschem netlist with those widths;
netgen (the kit's setup: parallel devices add their widths) then checks every device's width, and a
property error fails the cell.  Stretch libraries have no entry: every size as drawn.

The table is a statement, committed: `python -m avens sizes` rewrites it from the compactor's
decisions (compact.decide) and a test holds the two equal, so a change of sizing is a visible diff.
"""
import json
import re

from . import AvensError, ROOT
from .slices import VARIANTS

PATH = ROOT / "schematics" / "sizes.json"


def decided(libs=None):
    """{lib: {cell: {"schematic", "scale", "layout"}}} from the compactor's decisions."""
    from .cells import CELLS
    from .compact import decide
    out = {}
    for lib in libs or VARIANTS:
        out[lib] = {}
        for cell in CELLS:
            d = decide(cell, lib)
            if d["scale"] is None and d["fold"] is None:
                continue
            how = (f"devices x{d['scale']:.2f}" if d["scale"] else
                   f"folded: {d['fold']['nf']} finger(s), W n {d['fold']['wn']} / p {d['fold']['wp']} nm")
            out[lib][cell] = {"schematic": d["schematic"], "scale": d["sch_scale"], "layout": how}
    return out


def write(libs=None):
    PATH.write_text(json.dumps(decided(libs), indent=1, sort_keys=True) + "\n")
    return PATH


def stated(cell, lib):
    """(schematic cell, width factor) of a cell in a library, as the table states it."""
    if lib not in VARIANTS:
        return cell, 1
    table = json.loads(PATH.read_text()) if PATH.exists() else {}
    if lib not in table:
        raise AvensError(f"schematics/sizes.json states no sizes for {lib} (python -m avens sizes)")
    e = table[lib].get(cell)
    return (cell, 1) if e is None else (e["schematic"], e["scale"])


def scale_netlist(text, factor):
    """The netlist with every device W times factor (down to the 5 nm grid)."""
    from .compact import widened

    def one(m):
        nm = round(float(m.group(1)) * 1000)
        return f"W={widened(nm, factor) / 1000:g}"
    return re.sub(r"\bW=([0-9.]+)\b", one, text)


def reference(cell, lib, workdir):
    """(LVS netlist path, its top cell) for a cell in a library: the stated schematic, widths stated."""
    from .verify import xschem
    sch, factor = stated(cell, lib)
    path = xschem.netlist(sch, workdir)
    if factor != 1:
        out = path.with_name(f"{sch}_x{factor:g}.spice")
        out.write_text(scale_netlist(path.read_text(), factor))
        path = out
    return path, sch
