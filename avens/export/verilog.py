"""Verilog per slice library: libs/<lib>/verilog/<lib>.v, every cell as module <lib>__<cell>.

The behaviour is the cell's own model (models/<cell>.v, power pins under USE_POWER_PINS), renamed;
each module gets a specify block with its tt delays read from the slice's committed tt Liberty (so the
Verilog follows the Liberty, and CI, which does not re-characterize, regenerates it exactly), at the middle
point of each table (input transition and load), in ns."""
import re
from functools import lru_cache

from .. import AvensError, ROOT
from ..cells import CELLS, function
from .liberty import sig


@lru_cache(maxsize=None)
def _liberty_cells(lib, corner):
    """{cell name: cell group} of the committed Liberty of a slice at a corner."""
    from .liberty import cell_groups, lib_path
    p = lib_path(lib, corner)
    if not p.exists():
        raise AvensError(f"{p.relative_to(ROOT)} does not exist: run `make` (characterization and views)")
    return cell_groups(p.read_text())


def _mid(timing, name):
    g = timing.get_groups(name)
    if not g:
        return None
    rows = [[float(x) for x in str(r).strip('"').split(",")] for r in g[0]["values"]]
    return rows[len(rows) // 2][len(rows[0]) // 2]


def _when(expr):
    """A Liberty `when` (`!`, `&`, `|`, parentheses, pin names) as a Verilog condition."""
    if not re.fullmatch(r"[\w!&|() ]+", expr):
        raise AvensError(f"when \"{expr}\": only !, &, | and parentheses are written as a Verilog condition")
    return expr.replace("&", " && ").replace("|", " || ")


def _ns(x):
    """A path delay in ns, 4 digits; a negative one (a low Z released before EN's midpoint) as 0, the
    earliest a simulator can make it."""
    return f"{max(sig(x), 0.0):g}"


def specify(lib, cell, corner="tt"):
    """The specify block of a cell: every timing arc of its output pins in the slice's committed Liberty,
    at the middle point of the table (ns).  One source of timing: the Verilog follows the Liberty.

    A simulator tells two paths between the same pins apart only by a condition (IEEE 1364 ignores a
    path's polarity), so: arcs with a `when` are state-dependent paths `if (when) (A => X)`; several
    arcs between the same pins without one stop the writer; a three-state output's enable and disable
    arcs are one path with six delays `(EN => Z) = (t01, t10, t0z, tz1, t1z, tz0)`: z->1 and z->0 the
    enable's cell_rise and cell_fall, 0->z and 1->z the disable's cell_rise and cell_fall."""
    cg = _liberty_cells(lib, corner).get(f"{lib}__{cell}")
    if cg is None:
        raise AvensError(f"{lib}__{cell} is not in the {corner} Liberty of {lib}")
    fn = function(cell)
    paths = []
    for pin in cg.get_groups("pin"):
        out = str(pin.args[0]).strip('"')
        if out not in fn["outputs"]:
            continue
        arcs = {}                              # (related pin, kind) -> [(sense, when, rise, fall)]
        for t in pin.get_groups("timing"):
            r, f = _mid(t, "cell_rise"), _mid(t, "cell_fall")
            if r is None or f is None:
                continue
            src, kind = str(t["related_pin"]).strip('"'), str(t["timing_type"])
            when = str(t["when"]).strip('"') if t["when"] is not None else None
            arcs.setdefault((src, kind), []).append((str(t["timing_sense"]), when, r, f))
        for (src, kind), group in arcs.items():
            if kind == "three_state_disable":
                continue
            if kind == "three_state_enable":
                dis = arcs.get((src, "three_state_disable"))
                if len(group) != 1 or not dis or len(dis) != 1:
                    raise AvensError(f"{lib}__{cell} {src}->{out}: a three-state output needs one "
                                     f"three_state_enable and one three_state_disable arc in the {corner} Liberty")
                (_, _, er, ef), (_, _, dr, df) = group[0], dis[0]
                six = ", ".join(map(_ns, (er, ef, dr, er, df, ef)))
                paths.append(f"        ({src} => {out}) = ({six});")
                continue
            if len(group) > 1 and any(w is None for _, w, _, _ in group):
                raise AvensError(f"{lib}__{cell} {src}->{out}: {len(group)} {kind} arcs, not each with a "
                                 "`when`: a simulator cannot tell their paths apart")
            for sense, when, r, f in group:
                cond = f"if ({_when(when)}) " if when and len(group) > 1 else ""
                if kind == "rising_edge":      # edge-sensitive: Q takes D at the clock's rising edge
                    d = next(p for p in fn["inputs"] if p != src)
                    paths.append(f"        {cond}(posedge {src} => ({out} +: {d})) = ({_ns(r)}, {_ns(f)});")
                    continue
                op = {"positive_unate": "+=>", "negative_unate": "-=>"}.get(sense, "=>")
                paths.append(f"        {cond}({src} {op} {out}) = ({_ns(r)}, {_ns(f)});")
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
