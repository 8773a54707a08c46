"""The device sizes each goal library states for LVS (schematics/sizes.json).

The hand-drawn schematics stay the LVS reference.  A narrow or strong cell has other device sizes than
its schematic draws, so for each cell of each goal library the table states which schematic is its
reference and, per device kind, the width each schematic W becomes in the layout (the total of a
device's fingers or stacked strips).  The LVS netlist is the xschem netlist with those widths;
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
    """{lib: {cell: {"schematic", "n", "p", "layout"}}} from the compactor's decisions ("n"/"p": schematic
    W -> layout W per device, nm)."""
    from .cells import CELLS
    from .compact import decide
    out = {}
    for lib in libs or VARIANTS:
        out[lib] = {}
        for cell in CELLS:
            d = decide(cell, lib)
            if d["scale"] is None and d["fold"] is None:
                continue
            how = (f"devices x{d['scale']:.2f}" + (", each pfet as two stacked strips" if d["stack"] else "")
                   if d["scale"] else "folded: " + ", ".join(f"{k} {v}" for k, v in d["fold"].items()))
            e = {"schematic": d["schematic"], "layout": how}
            e.update({kind: {str(a): b for a, b in m.items()} for kind, m in d["widths"].items()})
            if d["devices"]:
                e["devices"] = [{"kind": k, "gate": g, "sd": sorted(sd), "w": w} for k, g, sd, w in d["devices"]]
            out[lib][cell] = e
    return out


def write(libs=None):
    PATH.write_text(json.dumps(decided(libs), indent=1, sort_keys=True) + "\n")
    return PATH


def stated(cell, lib):
    """(schematic cell, {"n"|"p": {schematic W: layout W}, "devices": [...]}) of a cell in a library, as
    the table states it."""
    if lib not in VARIANTS:
        return cell, {}
    table = json.loads(PATH.read_text()) if PATH.exists() else {}
    if lib not in table:
        raise AvensError(f"schematics/sizes.json states no sizes for {lib} (python -m avens sizes)")
    e = table[lib].get(cell, {})
    widths = {k: {int(a): b for a, b in e[k].items()} for k in ("n", "p") if k in e}
    if e.get("devices"):
        widths["devices"] = e["devices"]
    return e.get("schematic", cell), widths


def sized_netlist(text, widths):
    """The netlist with each device's W replaced as widths states: a device named by kind, gate and
    source/drain nets in widths["devices"], else by kind and W ({"n"|"p": {W nm: W nm}}); a W the table
    does not name stays (a size it leaves as drawn)."""
    def one(line):
        m = re.search(r"\bW=([0-9.]+)", line)
        kind = "n" if "nfet" in line else "p" if "pfet" in line else None
        if not m or not kind:
            return line
        d, g, src = line.split()[1:4]
        w = round(float(m.group(1)) * 1000)
        named = [e["w"] for e in widths.get("devices", ())
                 if e["kind"] == kind and e["gate"] == g and sorted(e["sd"]) == sorted((d, src))]
        new = named[0] if named else widths.get(kind, {}).get(w, w)
        return line[:m.start(1)] + f"{new / 1000:g}" + line[m.end(1):]
    return "\n".join(one(l) for l in text.split("\n"))


def reference(cell, lib, workdir):
    """(LVS netlist path, its top cell) for a cell in a library: the stated schematic at the stated widths."""
    from .verify import xschem
    sch, widths = stated(cell, lib)
    path = xschem.netlist(sch, workdir)
    if widths:
        out = path.with_name(f"{sch}_{lib}.spice")
        out.write_text(sized_netlist(path.read_text(), widths))
        path = out
    return path, sch
