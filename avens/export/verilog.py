"""Verilog per slice library: libs/<lib>/verilog/<lib>.v, every cell as module <lib>__<cell>.

The behaviour is the cell's own model (models/<cell>.v, power pins under USE_POWER_PINS), renamed;
each module gets a specify block with its tt delays from the Liberty characterization, at the middle
point of the table (input transition and load), in ns."""
import json
import re

from .. import AvensError, ROOT
from ..cells import CELLS, function
from .liberty import sig


def specify(lib, cell, corner="tt"):
    p = ROOT / "build" / lib / cell / "char" / f"{corner}.json"
    if not p.exists():
        raise AvensError(f"{lib}__{cell} is not characterized at {corner}: run `python -m avens char {cell} {lib} {corner}`")
    data = json.loads(p.read_text())
    paths = []
    for arc in data.get("arcs", []):
        mid = lambda name: arc[name][len(data["slews"]) // 2][len(data["loads"]) // 2]
        r, f = mid("cell_rise"), mid("cell_fall")
        op = {"positive_unate": "+=>", "negative_unate": "-=>"}.get(arc["sense"], "=>")
        if arc["kind"] == "rising_edge":           # edge-sensitive: Q takes D at the clock's rising edge
            d = next(p for p in data["inputs"] if p != arc["pin"])
            paths.append(f"        (posedge {arc['pin']} => ({arc['out']} +: {d})) = ({sig(r * 1e9):g}, {sig(f * 1e9):g});")
            continue
        paths.append(f"        ({arc['pin']} {op} {arc['out']}) = ({sig(r * 1e9):g}, {sig(f * 1e9):g});")
    if not paths:
        return ""
    return "    specify\n" + "\n".join(paths) + "\n    endspecify\n"


def module(lib, cell):
    src = (ROOT / "models" / f"{cell}.v").read_text()
    src = re.sub(r"^`timescale.*\n", "", src, flags=re.M)
    if not re.search(rf"\bmodule\s+{re.escape(cell)}\b", src):
        raise AvensError(f"models/{cell}.v does not define module {cell}")
    src = re.sub(rf"\bmodule\s+{re.escape(cell)}\b", f"module {lib}__{cell}", src)
    spec = specify(lib, cell) if function(cell)["check"] == "logic" else ""
    return src.replace("endmodule", spec + "endmodule", 1)


def path(lib):
    return ROOT / "libs" / lib / "verilog" / f"{lib}.v"


def write(lib):
    out = path(lib)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(library_text(lib))
    return out


def library_text(lib):
    return (f"// Avens {lib}: every cell of the library, behaviour from models/, specify delays (ns) from the\n"
            f"// tt 0.5 V Liberty at its middle table point.  Power pins under USE_POWER_PINS.\n"
            "`timescale 1ns/1ps\n\n" + "\n".join(module(lib, c) for c in CELLS))
