"""Liberty per slice library and corner, written with liberty-parser's Group/Attribute model from the
characterization results (build/<lib>/<cell>/char/<corner>.json, avens.characterize).

libs/<lib>/lib/<lib>__<model>_<temp>_0v50.lib, as the kit names its views (tt_025C, ss_025C, ff_025C,
tt_n40C, tt_100C).  Units: ns, fF, V, uA, pW,
kohm; internal energy in fJ (fF x V^2).  Numbers are rounded to 4 significant digits, so a
regenerated file equals the committed one."""
import json
import os
import re
from pathlib import Path

import sympy
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .. import AvensError, ROOT
from ..cells import CELLS, function
from ..characterize import LOADS, SLEW_HI, SLEW_LO, TABLES, table_slews
from ..gates import grows_with_load
from ..corners import CORNERS, PROOF, model, temp, temp_tag
from .lef import parse_macros
from ..slices import SLICES, VARIANTS

PHYSICAL = ("tap", "fill")
POWER = (("VPWR", "primary_power", "VPWR"), ("VGND", "primary_ground", "VGND"),
         ("VPB", "nwell", "VPB"), ("VNB", "pwell", "VNB"))


def conditions(corner, vdd=0.5):
    """The kit's name of a corner's operating conditions: tt_025C_0v50, tt_n40C_0v50, ..."""
    return conditions_of(model(corner), temp(corner), vdd)


def conditions_of(section, t, vdd):
    """The same name from a model section, a temperature (C) and a supply (V), for a corner not in CORNERS too."""
    return f"{section}_{temp_tag(t)}_{int(vdd)}v{round(vdd * 100) % 100:02d}"


def _library(src, name):
    """The library group of a Liberty text, or of a file (a Path, which names it): a file missing or a text
    liberty-parser cannot read (a file cut short) is one AvensError line naming it."""
    if isinstance(src, Group):
        return src                    # parsed already (avens/viewcheck.py reads each file once)
    if isinstance(src, Path):
        name = src.name
        if not src.is_file():
            raise AvensError(f"Liberty {name}: missing")
        src = src.read_text()
    try:
        return parse_liberty(src)
    except LibertyParserError as e:
        raise AvensError(f"Liberty {name}: liberty-parser cannot read it ({' '.join(str(e).split())}; cut short?)") \
            from None


def cell_groups(text, name="text"):
    """{cell name: cell group} of a Liberty text or file (liberty-parser, _library), in file order."""
    return {str(c.args[0]).strip('"'): c for c in _library(text, name).get_groups("cell")}


def cell_group_of(path, top):
    """The cell group named top in a Liberty file (liberty-parser), or a one-line error."""
    cg = cell_groups(Path(path)).get(top)
    if cg is None:
        raise AvensError(f"Liberty {Path(path).name}: no cell {top}")
    return cg


def dont_use(path):
    """{cell group: its comment} of every logic or tie cell a Liberty file marks dont_use, in file order (tap and
    fill, physical cells with a cell_footprint, are dont_use by design and not listed)."""
    out = {}
    for c in _library(path if isinstance(path, Group) else Path(path), None).get_groups("cell"):
        if str(c.get("dont_use", "false")) == "true" and c.get("cell_footprint") is None:
            out[str(c.args[0]).strip('"')] = str(c.get("comment", "no reason given")).strip('"')
    return out


def lib_name(lib, corner, vdd=0.5):
    return f"{lib}__{conditions(corner, vdd)}"


def lib_path(lib, corner):
    return ROOT / "libs" / lib / "lib" / f"{lib_name(lib, corner)}.lib"


def sig(x):
    """4 significant digits, as a plain float string."""
    return float(f"{x:.4g}")


# a number standing alone (not a digit of a name such as avens_s8__inv_1 or 0v50, which is text)
_NUMBER = re.compile(r"(?<![\w.])([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])")


def same_number(x, y):
    """Equal at 4 significant digits: the two round to the same 4 significant digits, or differ by one unit
    in the 4th digit of the larger (a last-digit step of rounding: 100.0 and 100.1, not 100.0 and 100.2)."""
    rx, ry = sig(x), sig(y)
    if rx == ry:
        return True
    exp = int(f"{max(abs(rx), abs(ry)):.3e}".split("e")[1])
    return abs(rx - ry) <= 10.0 ** (exp - 3) * (1 + 1e-9)


def differences(a, b, most=5):
    """Where two Liberty texts (a whole file or one cell group) are not the same: text that differs, or a
    number not equal at 4 significant digits (`same_number`); at most `most`, each as "line N (attribute):
    a vs b", N the line in `a`.  Empty when they are the same."""
    ta, tb = _NUMBER.split(a), _NUMBER.split(b)
    found, line, group, name = [], 1, "", ""
    # split() puts the separators (text) at even places and the numbers at odd places
    for i, (x, y) in enumerate(zip(ta, tb)):
        if i % 2 == 0:
            if x != y:
                k = len(os.path.commonprefix([x, y]))
                found.append(f"line {line + x[:k].count(chr(10))}: text {x[k:k + 30]!r} vs {y[k:k + 30]!r}")
            group = (re.findall(r"(\w+)\s*\([^(){}]*\)\s*\{", x) or [group])[-1]
            name = (re.findall(r"(\w+)\s*[:(]", x) or [name])[-1]
        elif not same_number(float(x), float(y)):
            found.append(f"line {line} ({group} {name}): {x} vs {y}")
        line += x.count("\n")
        if len(found) >= most:
            return found
    if len(ta) != len(tb):
        found.append(f"{(len(ta) - 1) // 2} numbers vs {(len(tb) - 1) // 2}")
    return found


def same_at_4_digits(a, b):
    """Two Liberty texts (a whole file or one cell group) are the same: everything but the numbers equal
    character for character, every number equal at 4 significant digits (`same_number`).  The one comparison
    of a committed Liberty with a regenerated one."""
    return not differences(a, b, most=1)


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


def header(lib, corner, vdd, slews, loads, cslews):
    name, t = lib_name(lib, corner, vdd), temp(corner)
    a = [Attribute("comment", EscapedString(
             f"Avens {lib} at {model(corner)}, {vdd} V, {t} C: NLDM from ngspice on Magic R+C extractions "
             "(avens/characterize.py). Delay 50%-50%; transition 20%-80% of the output swing (reduced-swing "
             "outputs: of their own levels); internal energy per output transition in fJ, the load's C*VDD*dV "
             "on a rising output and the static current excluded; three-state disable: to the driver's current "
             "into the output held at VDD/2 falling through 10%; leakage per state in pW")),
         Attribute("delay_model", "table_lookup"), Attribute("in_place_swap_mode", "match_footprint"),
         Attribute("time_unit", EscapedString("1ns")), Attribute("voltage_unit", EscapedString("1V")),
         Attribute("current_unit", EscapedString("1uA")),
         Attribute("pulling_resistance_unit", EscapedString("1kohm")),
         Attribute("leakage_power_unit", EscapedString("1pW")),
         Attribute("capacitive_load_unit", [1, "ff"]),
         Attribute("nom_process", 1.0), Attribute("nom_temperature", float(t)), Attribute("nom_voltage", vdd),
         Attribute("input_threshold_pct_rise", 50.0), Attribute("input_threshold_pct_fall", 50.0),
         Attribute("output_threshold_pct_rise", 50.0), Attribute("output_threshold_pct_fall", 50.0),
         Attribute("slew_lower_threshold_pct_rise", SLEW_LO * 100), Attribute("slew_upper_threshold_pct_rise", SLEW_HI * 100),
         Attribute("slew_lower_threshold_pct_fall", SLEW_LO * 100), Attribute("slew_upper_threshold_pct_fall", SLEW_HI * 100),
         Attribute("slew_derate_from_library", 1.0),
         Attribute("default_max_transition", sig(max(slews) * 1e9)),
         Attribute("default_fanout_load", 1.0), Attribute("default_cell_leakage_power", 0.0),
         Attribute("default_inout_pin_cap", 0.0), Attribute("default_input_pin_cap", 0.0),
         Attribute("default_output_pin_cap", 0.0), Attribute("default_leakage_power_density", 0.0),
         Attribute("default_operating_conditions", conditions(corner, vdd)),
         Attribute("voltage_map", ["VPWR", vdd]), Attribute("voltage_map", ["VGND", 0.0]),
         Attribute("voltage_map", ["VPB", vdd]), Attribute("voltage_map", ["VNB", 0.0])]
    g = [Group("operating_conditions", [conditions(corner, vdd)],
               [Attribute("process", 1.0), Attribute("temperature", float(t)), Attribute("voltage", vdd),
                Attribute("tree_type", "balanced_tree")]),
         Group("lu_table_template", [template("delay", slews, loads)], [Attribute("variable_1", "input_net_transition"),
                                                  Attribute("variable_2", "total_output_net_capacitance"),
                                                  Attribute("index_1", [_index(slews, 1e9)]),
                                                  Attribute("index_2", [_index(loads, 1e15)])]),
         Group("lu_table_template", ["constraint_2x2"], [Attribute("variable_1", "constrained_pin_transition"),
                                                       Attribute("variable_2", "related_pin_transition"),
                                                       Attribute("index_1", [_index(cslews, 1e9)]),
                                                       Attribute("index_2", [_index(cslews, 1e9)])]),
         Group("power_lut_template", [template("energy", slews, loads)], [Attribute("variable_1", "input_transition_time"),
                                                    Attribute("variable_2", "total_output_net_capacitance"),
                                                    Attribute("index_1", [_index(slews, 1e9)]),
                                                    Attribute("index_2", [_index(loads, 1e15)])]),
         pin_template(slews)]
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
        if data.get("error"):
            attrs += [Attribute("dont_use", "true"), Attribute("comment", EscapedString(f"not characterized: {data['error']}"))]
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
    if fn.get("sequential"):
        return sequential_cell(lib, cell, fn, data, attrs, groups)
    la, lg = _leakage(data)
    attrs += la
    groups += lg
    # an input whose edges a pass-transistor output would pass on slower than max_transition: its own limit
    groups += [_input_pin(p, data["capacitance"][p], _max_transition(data, p)) for p in fn["inputs"]]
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
        pa += [Attribute("max_capacitance", sig(_max_capacitance(data, o) * 1e15)), Attribute("max_transition", sig(max(slews) * 1e9)),
               Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
        pg, powered = [], set()
        for arc in data["arcs"]:
            if arc["out"] == o:
                pg += _arc_groups(arc, slews, loads, power=arc["pin"] not in powered and "rise_power" in arc)
                if "rise_power" in arc:
                    powered.add(arc["pin"])
        groups.append(Group("pin", [o], pa, pg))
    return Group("cell", [f"{lib}__{cell}"], attrs, groups)


def _max_capacitance(data, out):
    """An output's max_capacitance (characterize.limits), the tables' largest load where it has none."""
    return (data.get("max_capacitance") or {}).get(out) or max(data["loads"])


def _max_transition(data, pin):
    """[max_transition] of an input whose edges an output would pass on slower than the tables' largest
    transition (characterize.limits; a pass-transistor output), or []."""
    lim = data.get("max_transition") or {}
    return [Attribute("max_transition", sig(lim[pin] * 1e9))] if pin in lim else []


def _leakage(data):
    leak = data["leakage"]
    attrs = [Attribute("cell_leakage_power", sig(sum(w for _, w in leak) / len(leak) * 1e12))]
    groups = [Group("leakage_power", [], [Attribute("value", sig(w * 1e12)), Attribute("when", EscapedString(_when(v)))])
              for v, w in leak]
    return attrs, groups


def _input_pin(p, c, extra=()):
    c.setdefault("fall", c.get("rise"))          # an enable pin is timed on its driving edge only
    c.setdefault("rise", c.get("fall"))
    return Group("pin", [p], [Attribute("direction", "input"), *extra,
                              Attribute("capacitance", sig((c["rise"] + c["fall"]) / 2 * 1e15)),
                              Attribute("rise_capacitance", sig(c["rise"] * 1e15)),
                              Attribute("fall_capacitance", sig(c["fall"] * 1e15)),
                              Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")])


def template(kind, slews, loads):
    """The table template's name: its kind and size (delay_9x5)."""
    return f"{kind}_{len(slews)}x{len(loads)}"


def when_of(states, inputs):
    """The `when` of a timing group that holds for some side states: their sum of products, minimal."""
    others = [p for p in inputs if p in states[0]]
    syms = {p: sympy.Symbol(p) for p in others}
    f = sympy.logic.SOPform([syms[p] for p in others], [[s[p] for p in others] for s in states])
    return _text(f)


def _arc_groups(arc, slews, loads, extra=(), power=True):
    """The timing group of one characterized arc (and, if `power`, the internal_power group of its pin and
    output: one per pin and output, though a non-unate arc has a timing group per sense)."""
    tg = [Attribute("related_pin", EscapedString(arc["pin"])), Attribute("timing_sense", arc["sense"]),
          Attribute("timing_type", arc["kind"]), *extra]
    if arc.get("when"):
        tg.append(Attribute("when", EscapedString(when_of(arc["when"], sorted(arc["when"][0])))))
    # a three-state disable arc releases its output: its transitions are a scalar 0, as the kit's
    sub = [_table(n, template("delay", slews, loads), arc[n], 1e9, slews, loads) if n in arc else
           Group(n, ["scalar"], [Attribute("values", [EscapedString("0")])])
           for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
           if n not in arc or all(v is not None for row in arc[n] for v in row)]
    out = [Group("timing", [], tg, sub)]
    if power:
        pw = [_table(n, template("energy", slews, loads), arc[n], 1e15, slews, loads) for n in ("rise_power", "fall_power")
              if all(v is not None for row in arc[n] for v in row)]
        out.append(Group("internal_power", [], [Attribute("related_pin", EscapedString(arc["pin"]))], pw))
    return out


def sequential_cell(lib, cell, fn, data, attrs, groups):
    """A flip-flop (ff group) or latch (latch group): the clock pin with its limits (ff: min_period; both:
    min_pulse_width_high, ff: _low) and its own internal_power (clock edges that leave Q), D with its own
    internal_power (edges that leave Q) and setup and hold to the capturing edge (ff: CLK rising; latch:
    GATE falling), Q with clock-to-Q (and the latch's D to Q), whose internal_power is what the edge that
    moves Q costs beyond the input pin's own (the timer adds both); leakage per state of the inputs and
    the stored value IQ (avens/sequential.py)."""
    clk, (q,) = fn["clock"], fn["outputs"]
    (d,) = [p for p in fn["inputs"] if p != clk]
    ff = fn["sequential"] == "ff"
    la, lg = _leakage(data)
    attrs += la
    groups += lg
    if ff:
        groups.append(Group("ff", ["IQ", "IQ_N"], [Attribute("clocked_on", EscapedString(clk)),
                                                 Attribute("next_state", EscapedString(d))]))
    else:
        groups.append(Group("latch", ["IQ", "IQ_N"], [Attribute("enable", EscapedString(clk)),
                                                    Attribute("data_in", EscapedString(d))]))
    lim = data.get("clock_limit") or {}
    extra = [Attribute("clock", "true")]
    if ff and lim.get("ok"):
        extra.append(Attribute("min_period", sig(lim["limit"] * 1e9)))
    pulse = data.get("min_pulse_width")
    if pulse is None and not ff and lim.get("ok"):          # a characterization before issue 25
        pulse = {"high": lim["limit"]}
    extra += [Attribute(f"min_pulse_width_{k}", sig(pulse[k] * 1e9)) for k in ("high", "low") if k in (pulse or {})]
    cpin = _input_pin(clk, data["capacitance"][clk], extra + _max_transition(data, clk))
    cpin.groups += _pin_power(data, clk)
    groups.append(cpin)
    cs = data["constraint_slews"]
    cons = []
    for what in ("setup", "hold"):
        tab = [Group(f"{k}_constraint", ["constraint_2x2"], [Attribute("index_1", [_index(cs, 1e9)]),
                                                            Attribute("index_2", [_index(cs, 1e9)]),
                                                            Attribute("values", _values(data["constraints"][what][k], 1e9))])
               for k in ("rise", "fall")]
        cons.append(Group("timing", [], [Attribute("related_pin", EscapedString(clk)),
                                         Attribute("timing_type", f"{what}_{'rising' if ff else 'falling'}")], tab))
    dpin = _input_pin(d, data["capacitance"][d], _max_transition(data, d))
    dpin.groups += _pin_power(data, d) + cons
    groups.append(dpin)
    pa = [Attribute("direction", "output"), Attribute("function", EscapedString("IQ")),
          Attribute("max_capacitance", sig(_max_capacitance(data, q) * 1e15)),
          Attribute("max_transition", sig(max(data["slews"]) * 1e9)),
          Attribute("related_power_pin", "VPWR"), Attribute("related_ground_pin", "VGND")]
    pg = []
    for arc in data["arcs"]:
        pg += _arc_groups(arc, data["slews"], data["loads"])
    groups.append(Group("pin", [q], pa, pg))
    return Group("cell", [f"{lib}__{cell}"], attrs, groups)


def pin_template(slews):
    """The 1-D template of an input pin's own internal_power, indexed by its transition (as the kit's
    power_inputs_1): pin_energy_9."""
    return Group("power_lut_template", [f"pin_energy_{len(slews)}"], [Attribute("variable_1", "input_transition_time"),
                                                                    Attribute("index_1", [_index(slews, 1e9)])])


def _pin_power(data, pin):
    """The internal_power group of an input pin's own edges (no related_pin): rise_power and fall_power per
    transition of the pin (a sequential cell's clock and D edges that leave Q, avens/sequential.py)."""
    pw = (data.get("pin_power") or {}).get(pin)
    if not pw:
        return []
    slews = data["slews"]
    name = str(pin_template(slews).args[0])
    return [Group("internal_power", [], [], [Group(f"{k}_power", [name], [Attribute("index_1", [_index(slews, 1e9)]),
                                                                          Attribute("values", _values([pw[k]], 1e15))])
                                             for k in ("rise", "fall")])]


def _with_pin_template(head, cells):
    """head (a parsed library) with pin_template next to the 2-D energy template if it lacks it and `cells`
    has a sequential cell: a committed file written before the pins had internal power (issue 25) takes
    their groups by `views --cells`."""
    energy = [i for i, g in enumerate(head.groups) if g.group_name == "power_lut_template"]
    if not energy or not any(function(c).get("sequential") for c in cells if c in CELLS):
        return head
    two = head.groups[energy[-1]]
    slews = [float(x) * 1e-9 for x in two.get_array("index_1")[0]]
    new = pin_template(slews)
    if all(str(head.groups[i].args[0]).strip('"') != str(new.args[0]) for i in energy):
        head.groups.insert(energy[-1] + 1, new)
    return head


def write(lib, corner):
    out = lib_path(lib, corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(library_text(lib, corner))
    return out


def cell_text(lib, corner, cell):
    """One cell's group as the Liberty writes it (for a check of a committed file cell by cell, when only
    some cells are characterized at a corner)."""
    lef = ROOT / "lef" / f"{lib}.lef"
    m = parse_macros(lef.read_text())[f"{lib}__{cell}"]
    p = ROOT / "build" / lib / cell / "char" / f"{corner}.json"
    if not p.exists():
        raise AvensError(f"{lib}__{cell} is not characterized at {corner}")
    return str(cell_group(lib, cell, json.loads(p.read_text()), m["size"][0] * m["size"][1] / 1e6))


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
    from ..sequential import CONSTRAINT_SLEWS
    head = header(lib, corner, first["vdd"], first["slews"], first["loads"],
                  [first["slews"][i] for i in CONSTRAINT_SLEWS])
    head.groups += cells
    text = str(head) + "\n"
    _refuse_faults(text, lib, corner)        # what we write must read back, in the characterizer's shape
    return text


def _refuse_faults(text, lib, corner):
    """A Liberty text about to be written: one clear error if it does not read back or holds a table or group
    the characterizer does not write (shape_faults: a group of an older characterization merged into a file
    of the new axes, a table falling with the load)."""
    faults = shape_faults(text, corner)
    if faults:
        raise AvensError(f"{lib_name(lib, corner)}.lib would hold {len(faults)} group(s) the characterizer does not "
                         f"write, first: {faults[0]} (characterize every cell at {corner} again and write the "
                         f"whole file: python -m avens views --corners {corner} -- {lib})")


def corner_named(tag):
    """The corner (avens/corners.py) whose operating conditions are tag (tt_n40C_0v50 -> tt_n40C), or None."""
    return next((c for c in CORNERS if conditions(c) == tag), None)


def committed_files(libs_dir=None):
    """[(library, corner, path)] of every committed Liberty file (libs/<lib>/lib/*.lib), in library order
    (slices.ALL) and then by name.  A file of a library or corner this project does not know is one line."""
    from ..slices import ALL
    libs_dir = Path(libs_dir) if libs_dir else ROOT / "libs"
    order = list(ALL)
    out = []
    for path in sorted(libs_dir.glob("*/lib/*.lib")):
        lib = path.parent.parent.name
        if lib not in ALL or not path.name.startswith(f"{lib}__"):
            raise AvensError(f"{path.relative_to(libs_dir.parent)}: not a Liberty of a library of this project "
                             f"({', '.join(ALL)})")
        out.append((lib, corner_of(path), path))
    return sorted(out, key=lambda x: (order.index(x[0]), x[2].name))


def corner_of(path):
    """The corner whose view a Liberty file is, from its name (<lib>__tt_n40C_0v50.lib)."""
    tag = Path(path).name.split("__", 1)[-1].removesuffix(".lib")
    corner = corner_named(tag)
    if corner is None:
        raise AvensError(f"{Path(path).name}: no corner is named {tag}")
    return corner


def shape_faults(text, corner, name="text"):
    """What a Liberty text (or file, a Path) holds that the characterizer does not write (issue 40), one line
    each: a table or template index other than the corner's (input transitions characterize.table_slews, loads
    LOADS, constraint transitions CONSTRAINT_SLEWS of those); a non_unate timing group other than a clock
    edge's (every combinational arc has a group per sense, README "Every side state"); a delay or transition
    row that falls with the load (gates.grows_with_load, README "Physical tables").  A text liberty-parser
    cannot read, or an index or table value that is not a number, is one AvensError line (_library)."""
    from ..sequential import CONSTRAINT_SLEWS
    slews = [sig(x * 1e9) for x in table_slews(corner)]
    want = {"index_1": slews, "index_2": [sig(x * 1e15) for x in LOADS]}
    cons = [slews[i] for i in CONSTRAINT_SLEWS]
    out = []

    def axes(where, g):
        for k, v in want.items():
            if g.get(k) is None:
                continue
            got = [float(x) for x in g.get_array(k)[0]]
            axis = cons if "constraint" in f"{g.group_name} {g.args[0]}" else v
            if got != axis:
                out.append(f"{where}: {k} {got}, not the {corner} axis {axis}")

    name = text.name if isinstance(text, Path) else name
    lb = _library(text, name)
    try:
        for g in lb.get_groups("lu_table_template") + lb.get_groups("power_lut_template"):
            axes(f"template {g.args[0]}", g)
        for c in lb.get_groups("cell"):
            cell = str(c.args[0]).strip('"')
            for p in c.get_groups("pin"):
                for ip in p.get_groups("internal_power"):
                    for t in ip.groups:
                        axes(f"{cell} {p.args[0]} internal_power {t.group_name}", t)
                for t in p.get_groups("timing"):
                    arc = f"{cell} {str(t['related_pin']).strip(chr(34))}->{p.args[0]} {t['timing_type']}"
                    if str(t["timing_sense"]) == "non_unate" and str(t["timing_type"]) not in ("rising_edge", "falling_edge"):
                        out.append(f"{arc}: timing_sense non_unate (one group per sense)")
                    for tab in t.groups:
                        if tab.get("index_1") is None:
                            continue                           # a scalar (a released output's transition)
                        axes(f"{arc} {tab.group_name}", tab)
                        if tab.group_name in TABLES:
                            for row in tab.get_array("values").tolist():
                                if not grows_with_load(row):
                                    out.append(f"{arc} {tab.group_name}: falls with the load ({', '.join(f'{x:g}' for x in row)})")
    except ValueError as e:          # liberty-parser's float() of an index or a table value
        raise AvensError(f"Liberty {name}: a value that is not a number ({' '.join(str(e).split())})") from None
    return out


def report(libs):
    """reports/views.md: per slice and corner, the cells with timing and those marked dont_use (why)."""
    rows = ["# Timing views", "", "Made by `python -m avens views` (run by `make` and `make test`) from the characterization",
            "(`avens/characterize.py`, conventions in the README). A cell that fails its proof has no timing",
            "view: it is in the Liberty with its pins and `dont_use`.", "",
            "| library | corner | cells | with timing | arcs | dont_use (why) |", "|---|---|---|---|---|---|"]
    out = ROOT / "reports" / "views.md"
    kept = {}          # rows of the libraries not remade now (the goal libraries are remade by `make goals` alone)
    if out.exists():
        for line in out.read_text().splitlines():
            lib = line.split("|")[1].strip() if line.startswith("| avens_") else None
            if lib and lib not in libs:
                kept.setdefault(lib, []).append(line)
    made = {}
    for lib in libs:
        for corner in PROOF:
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
            made.setdefault(lib, []).append(f"| {lib} | {corner} | {n} | {timed} | {arcs} | {'<br>'.join(bad) or '-'} |")
    order = list(dict.fromkeys([*SLICES, *VARIANTS, *kept, *made]))
    for lib in order:
        rows += made.get(lib) or kept.get(lib, [])
    out.write_text("\n".join(rows) + "\n")
    return out


def update(lib, corner, cells):
    """Replace the groups of `cells` in the committed Liberty of lib at corner by their characterization in
    build/ (a cell redrawn without characterizing the whole library again); every other group stays as
    committed.  A cell the file does not have yet (a new cell) is inserted at its place in CELLS order: after
    the last group of a cell that comes before it in CELLS (before the first cell group if none does).  The
    file is rewritten by the same writer, so an update with no cells leaves it unchanged."""
    path = lib_path(lib, corner)
    if not path.exists():
        raise AvensError(f"no committed Liberty {path.relative_to(ROOT)}: run `make views` first")
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        raise AvensError(f"unknown cell(s) {', '.join(unknown)}")
    head = _with_pin_template(parse_liberty(path.read_text()), cells)
    fresh = {f"{lib}__{c}": parse_liberty(f"library (x) {{ {cell_text(lib, corner, c)} }}").get_groups("cell")[0]
             for c in cells}
    head.groups = [fresh.get(str(g.args[0]).strip('"'), g) if g.group_name == "cell" else g for g in head.groups]
    order = {f"{lib}__{c}": i for i, c in enumerate(CELLS)}
    for name in sorted(fresh, key=order.get):
        have = [str(g.args[0]).strip('"') if g.group_name == "cell" else None for g in head.groups]
        if name in have:
            continue
        cell_at = [i for i, n in enumerate(have) if n is not None]
        before = [i for i in cell_at if order.get(have[i], -1) < order[name]]
        at = before[-1] + 1 if before else (cell_at[0] if cell_at else len(head.groups))
        head.groups.insert(at, fresh[name])
    text = str(head) + "\n"
    _refuse_faults(text, lib, corner)
    path.write_text(text)
    return path
