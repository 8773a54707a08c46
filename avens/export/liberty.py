"""Liberty per slice library and corner, written with liberty-parser's Group/Attribute model from the
characterization results (build/<lib>/<cell>/char/<corner>.json, avens.characterize).

libs/<lib>/lib/<lib>__<corner>_025C_0v50.lib, as the kit names its views.  Units: ns, fF, V, uA, pW,
kohm; internal energy in fJ (fF x V^2).  Numbers are rounded to 4 significant digits, so a
regenerated file equals the committed one."""
import json
from pathlib import Path

import sympy
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .. import AvensError, ROOT
from ..cells import CELLS, function
from ..characterize import SLEW_HI, SLEW_LO
from .lef import parse_macros

PHYSICAL = ("tap", "fill")
POWER = (("VPWR", "primary_power", "VPWR"), ("VGND", "primary_ground", "VGND"),
         ("VPB", "nwell", "VPB"), ("VNB", "pwell", "VNB"))


def lib_name(lib, corner, temp=25, vdd=0.5):
    return f"{lib}__{corner}_{temp:03d}C_{int(vdd)}v{round(vdd * 100) % 100:02d}"


def lib_path(lib, corner):
    return ROOT / "libs" / lib / "lib" / f"{lib_name(lib, corner)}.lib"


def sig(x):
    """4 significant digits, as a plain float string."""
    return float(f"{x:.4g}")


def _fmt(x):
    return f"{sig(x):g}"


def _values(grid, scale):
    return [EscapedString(", ".join(_fmt(v * scale) for v in row)) for row in grid]


def _index(vals, scale):
    return EscapedString(", ".join(_fmt(v * scale) for v in vals))


def expression(inputs, truth, out):
    """Liberty function of one output from the model's truth table (minimal sum of products; an XOR
    family written as XOR)."""
    syms = {p: sympy.Symbol(p) for p in inputs}
    ones = [[v[p] for p in inputs] for v, o in truth if o[out] == 1]
    dont = [[v[p] for p in inputs] for v, o in truth if o[out] not in (0, 1)]
    f = sympy.logic.SOPform([syms[p] for p in inputs], ones, dont)
    for cand in _xor_forms(syms, inputs):            # A^B^C reads better than four minterms
        if sympy.logic.boolalg.simplify_logic(sympy.Xor(f, cand)) == sympy.false and not dont:
            f = cand
            break
    return _text(f)


def _xor_forms(syms, inputs):
    out = []
    for n in range(2, len(inputs) + 1):
        from itertools import combinations
        for c in combinations(inputs, n):
            x = sympy.Xor(*[syms[p] for p in c])
            out += [x, sympy.Not(x)]
    return out


def _text(e):
    if e is sympy.true:
        return "1"
    if e is sympy.false:
        return "0"
    if isinstance(e, sympy.Symbol):
        return e.name
    if isinstance(e, sympy.Not):
        inner = e.args[0]
        return f"!{_text(inner)}" if isinstance(inner, sympy.Symbol) else f"!({_text(inner)})"
    op = {sympy.And: "&", sympy.Or: "|", sympy.Xor: "^"}[type(e)]
    parts = sorted(_text(a) if isinstance(a, (sympy.Symbol, sympy.Not)) else f"({_text(a)})" for a in e.args)
    return op.join(parts)


def _when(side):
    return "&".join(p if x else f"!{p}" for p, x in sorted(side.items())) if side else None


def _table(name, template, grid, scale, slews, loads):
    return Group(name, [template], [Attribute("index_1", [_index(slews, 1e9)]),
                                    Attribute("index_2", [_index(loads, 1e15)]),
                                    Attribute("values", _values(grid, scale))])


def header(lib, corner, temp, vdd, slews, loads):
    name = lib_name(lib, corner, temp, vdd)
    a = [Attribute("comment", EscapedString(
             f"Avens {lib} at {corner}, {vdd} V, {temp} C: NLDM from ngspice on Magic R+C extractions "
             "(avens/characterize.py). Delay 50%-50%; transition 20%-80% of the output swing (reduced-swing "
             "outputs: of their own levels); internal energy per transition in fJ, the load's C*VDD*dV on a "
             "rising output excluded; leakage per input state in pW")),
         Attribute("delay_model", "table_lookup"), Attribute("in_place_swap_mode", "match_footprint"),
         Attribute("time_unit", EscapedString("1ns")), Attribute("voltage_unit", EscapedString("1V")),
         Attribute("current_unit", EscapedString("1uA")),
         Attribute("pulling_resistance_unit", EscapedString("1kohm")),
         Attribute("leakage_power_unit", EscapedString("1pW")),
         Attribute("capacitive_load_unit", [1, "ff"]),
         Attribute("nom_process", 1.0), Attribute("nom_temperature", float(temp)), Attribute("nom_voltage", vdd),
         Attribute("input_threshold_pct_rise", 50.0), Attribute("input_threshold_pct_fall", 50.0),
         Attribute("output_threshold_pct_rise", 50.0), Attribute("output_threshold_pct_fall", 50.0),
         Attribute("slew_lower_threshold_pct_rise", SLEW_LO * 100), Attribute("slew_upper_threshold_pct_rise", SLEW_HI * 100),
         Attribute("slew_lower_threshold_pct_fall", SLEW_LO * 100), Attribute("slew_upper_threshold_pct_fall", SLEW_HI * 100),
         Attribute("slew_derate_from_library", 1.0),
         Attribute("default_max_transition", sig(max(slews) * 1e9)),
         Attribute("default_fanout_load", 1.0), Attribute("default_cell_leakage_power", 0.0),
         Attribute("default_inout_pin_cap", 0.0), Attribute("default_input_pin_cap", 0.0),
         Attribute("default_output_pin_cap", 0.0), Attribute("default_leakage_power_density", 0.0),
         Attribute("default_operating_conditions", f"{corner}_{temp:03d}C_{int(vdd)}v{round(vdd * 100) % 100:02d}"),
         Attribute("voltage_map", ["VPWR", vdd]), Attribute("voltage_map", ["VGND", 0.0]),
         Attribute("voltage_map", ["VPB", vdd]), Attribute("voltage_map", ["VNB", 0.0])]
    g = [Group("operating_conditions", [f"{corner}_{temp:03d}C_{int(vdd)}v{round(vdd * 100) % 100:02d}"],
               [Attribute("process", 1.0), Attribute("temperature", float(temp)), Attribute("voltage", vdd),
                Attribute("tree_type", "balanced_tree")]),
         Group("lu_table_template", ["delay_5x5"], [Attribute("variable_1", "input_net_transition"),
                                                  Attribute("variable_2", "total_output_net_capacitance"),
                                                  Attribute("index_1", [_index(slews, 1e9)]),
                                                  Attribute("index_2", [_index(loads, 1e15)])]),
         Group("power_lut_template", ["energy_5x5"], [Attribute("variable_1", "input_transition_time"),
                                                    Attribute("variable_2", "total_output_net_capacitance"),
                                                    Attribute("index_1", [_index(slews, 1e9)]),
                                                    Attribute("index_2", [_index(loads, 1e15)])])]
    return Group("library", [name], a, g)


def _pg_pins():
    return [Group("pg_pin", [p], [Attribute("pg_type", t), Attribute("voltage_name", v)]) for p, t, v in POWER]


def cell_group(lib, cell, data, area):
    fn = function(cell)
    attrs = [Attribute("area", round(area, 6))]        # exact: columns x slice height
    groups = _pg_pins()
    if fn["check"] in PHYSICAL:
        attrs += [Attribute("dont_touch", "true"), Attribute("dont_use", "true"),
                  Attribute("cell_footprint", EscapedString(fn["check"])), Attribute("cell_leakage_power", 0.0)]
        return Group("cell", [f"{lib}__{cell}"], attrs, groups)
    if fn["check"] == "tie":
        (o,) = fn["outputs"]
        attrs.append(Attribute("cell_leakage_power", 0.0))
        groups.append(Group("pin", [o], [Attribute("direction", "output"),
                                         Attribute("function", EscapedString("1" if o == "HI" else "0")),
                                         Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]))
        return Group("cell", [f"{lib}__{cell}"], attrs, groups)
    if data.get("error"):
        attrs += [Attribute("dont_use", "true"), Attribute("comment", EscapedString(f"not characterized: {data['error']}"))]
        for p in fn["inputs"]:
            groups.append(Group("pin", [p], [Attribute("direction", "input"), Attribute("related_power_pin", "VPWR"),
                                             Attribute("related_ground_pin", "VGND")]))
        for o in fn["outputs"]:
            groups.append(Group("pin", [o], [Attribute("direction", "output"), Attribute("related_power_pin", "VPWR"),
                                             Attribute("related_ground_pin", "VGND")]))
        return Group("cell", [f"{lib}__{cell}"], attrs, groups)
    leak = data["leakage"]
    attrs.append(Attribute("cell_leakage_power", sig(sum(w for _, w in leak) / len(leak) * 1e12)))
    for v, w in leak:
        groups.append(Group("leakage_power", [], [Attribute("value", sig(w * 1e12)),
                                                  Attribute("when", EscapedString(_when(v)))]))
    for p in fn["inputs"]:
        c = data["capacitance"][p]
        c.setdefault("fall", c.get("rise"))          # an enable pin is timed on its driving edge only
        c.setdefault("rise", c.get("fall"))
        groups.append(Group("pin", [p], [Attribute("direction", "input"),
                                         Attribute("capacitance", sig((c["rise"] + c["fall"]) / 2 * 1e15)),
                                         Attribute("rise_capacitance", sig(c["rise"] * 1e15)),
                                         Attribute("fall_capacitance", sig(c["fall"] * 1e15)),
                                         Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]))
    slews, loads = data["slews"], data["loads"]
    truth = [(v, o) for v, o in data["truth"]]
    for o in fn["outputs"]:
        tristate = any(out[o] == "z" for _, out in truth)
        pa = [Attribute("direction", "output")]
        if tristate:
            pa.append(Attribute("function", EscapedString(expression(fn["inputs"], [(v, {o: out[o] if out[o] != "z" else "x"}) for v, out in truth], o))))
            pa.append(Attribute("three_state", EscapedString(expression(fn["inputs"], [(v, {o: int(out[o] == "z")}) for v, out in truth], o))))
        else:
            pa.append(Attribute("function", EscapedString(expression(fn["inputs"], truth, o))))
        pa += [Attribute("max_capacitance", sig(max(loads) * 1e15)), Attribute("max_transition", sig(max(slews) * 1e9)),
               Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
        pg = []
        for arc in data["arcs"]:
            if arc["out"] != o:
                continue
            tg = [Attribute("related_pin", EscapedString(arc["pin"])), Attribute("timing_sense", arc["sense"]),
                  Attribute("timing_type", arc["kind"])]
            sub = []
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if all(v is not None for row in arc[name] for v in row):
                    sub.append(_table(name, "delay_5x5", arc[name], 1e9, slews, loads))
            pg.append(Group("timing", [], tg, sub))
            sub = [_table(n, "energy_5x5", arc[n], 1e15, slews, loads) for n in ("rise_power", "fall_power")
                   if all(v is not None for row in arc[n] for v in row)]
            pg.append(Group("internal_power", [], [Attribute("related_pin", EscapedString(arc["pin"]))], sub))
        groups.append(Group("pin", [o], pa, pg))
    return Group("cell", [f"{lib}__{cell}"], attrs, groups)


def write(lib, corner):
    out = lib_path(lib, corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(library_text(lib, corner))
    return out


def library_text(lib, corner):
    """The Liberty text of a slice library at a corner, from build/<lib>/<cell>/char/<corner>.json."""
    lef = ROOT / "lef" / f"{lib}.lef"
    if not lef.exists():
        raise AvensError(f"no LEF {lef.relative_to(ROOT)}: run `python -m avens lef {lib}` first")
    macros = parse_macros(lef.read_text())
    cells, first = [], None
    for cell in CELLS:
        p = ROOT / "build" / lib / cell / "char" / f"{corner}.json"
        if not p.exists():
            raise AvensError(f"{lib}__{cell} is not characterized at {corner}: run `python -m avens char {cell} {lib} {corner}`")
        data = json.loads(p.read_text())
        if "slews" in data:
            first = first or data
        m = macros.get(f"{lib}__{cell}")
        if not m:
            raise AvensError(f"{lib}__{cell} has no macro in {lef.name}")
        cells.append(cell_group(lib, cell, data, m["size"][0] * m["size"][1] / 1e6))
    if first is None:
        raise AvensError(f"no logic cell of {lib} is characterized")
    head = header(lib, corner, first["temp"], first["vdd"], first["slews"], first["loads"])
    head.groups += cells
    text = str(head) + "\n"
    parse_liberty(text)                      # what we write must read back
    return text


def report(libs):
    """reports/views.md: per slice and corner, the cells with timing and those marked dont_use (why)."""
    from .. import characterize
    rows = ["# Timing views", "", "Made by `python -m avens views` (run by `make` and `make test`) from the characterization",
            "(`avens/characterize.py`, conventions in the README). A cell that fails its proof has no timing",
            "view: it is in the Liberty with its pins and `dont_use`.", "",
            "| library | corner | cells | with timing | arcs | dont_use (why) |", "|---|---|---|---|---|---|"]
    for lib in libs:
        for corner in characterize.CORNER_TEMP:
            n, timed, arcs, bad = 0, 0, 0, []
            for cell in CELLS:
                p = ROOT / "build" / lib / cell / "char" / f"{corner}.json"
                data = json.loads(p.read_text()) if p.exists() else {"error": "not characterized"}
                n += 1
                if data.get("error"):
                    bad.append(f"{cell}: {data['error'].replace('|', '/')}")
                elif data.get("arcs"):
                    timed += 1
                    arcs += len(data["arcs"])
            rows.append(f"| {lib} | {corner} | {n} | {timed} | {arcs} | {'<br>'.join(bad) or '-'} |")
    out = ROOT / "reports" / "views.md"
    out.write_text("\n".join(rows) + "\n")
    return out
