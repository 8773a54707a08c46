"""The block flow's constraints against what the flow used, what the Liberty says, the README and SPEC (issue 26;
SPEC 10, "constraints against this spec").

flow/constraints.toml is the one statement of the block's SDC (clock, waveform, input/output delay, input
transition, load, clock uncertainty, timing derates), of the RC corner each timing corner's parasitics come
from, and of the Liberty limits the characterizer writes.  Each comparison below reads the other side with its
own patterns (no code shared with the writer): the SDC files and the STA scripts the last block run wrote
(build/blocks/<slice>/), OpenROAD's log of that run (which rule file each SPEF was extracted with) and the SPEF
headers, the committed Liberty headers of avens_s8, avens_s10 and avens_s12, the table in README's "Routed
blocks" section, and SPEC 4.3 as the flow holds it (checks.LOAD, corners.PROOF).  A copy of the constraints with any one value off is caught by the README
comparison and by at least one comparison with what the flow wrote."""
import copy
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from avens import ROOT, block
from avens.verify import sta

CONSTRAINTS = ROOT / "flow" / "constraints.toml"
README = ROOT / "README.md"
LIBS = ("avens_s8", "avens_s10", "avens_s12")


def _cons():
    return tomllib.loads(CONSTRAINTS.read_text())


def _same(a, b):
    return math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-12)


def _kit():
    return Path(os.environ["PDK_ROOT"])


def _build(lib):
    d = block.block_dir(lib)
    assert (d / "result.json").exists(), f"no {d / 'result.json'}: make blocks did not finish {lib}"
    return d


# ---------------------------------------------------------------- the SDC the flow wrote

SDC_LINES = {
    "units": r"set_units -time (\S+) -capacitance (\S+)",
    "clock": r"create_clock -name (\S+) -period (\S+) -waveform \{(\S+) (\S+)\}(?: \[get_ports (\S+)\])?",
    "propagated": r"set_propagated_clock \[all_clocks\]",
    "uncertainty": r"set_clock_uncertainty -(setup|hold) (\S+) \[get_clocks (\S+)\]",
    "derate": r"set_timing_derate -(early|late) (\S+)",
    "transition": r"set_input_transition (\S+) \[all_inputs\]",
    "input_delay": r"set_input_delay (\S+) -clock (\S+)( -clock_fall)? \[all_inputs -no_clocks\]",
    "output_delay": r"set_output_delay (\S+) -clock (\S+)( -clock_fall)? \[all_outputs\]",
    "load": r"set_load (\S+) \[all_outputs\]",
}


def parse_sdc(text):
    """{command: [match groups, one per occurrence]} of an SDC file; a line no pattern knows goes under
    'unknown'."""
    out = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        for k, pat in SDC_LINES.items():
            m = re.fullmatch(pat, line)
            if m:
                out.setdefault(k, []).append(m.groups())
                break
        else:
            out.setdefault("unknown", []).append(line)
    return out


def sdc_mismatches(text, cons, corner):
    """What of one corner's SDC text differs from the constraints (empty: it is what they state)."""
    c, clk, bad = cons["corner"][corner], cons["block"]["clock_port"], []
    p = parse_sdc(text)

    def one(k, n=1):
        got = p.get(k, [])
        if len(got) != n:
            bad.append(f"{corner}: {n} {k} command(s) expected, {len(got)} found")
            return None
        return got
    if p.get("unknown"):
        bad.append(f"{corner}: commands the constraints do not state: {p['unknown']}")
    if (u := one("units")) and u[0] != ("ns", "fF"):
        bad.append(f"{corner}: units {u[0]}, the constraints are in ns and fF")
    per = c["period_us"] * 1e3
    if g := one("clock"):
        name, period, rise, fall, port = g[0]
        if port != clk:
            bad.append(f"{corner}: clock on port {port}, the constraints name {clk}")
        for what, got, want in (("period", period, per), ("rise", rise, c["clock_rise_fraction"] * per),
                                ("fall", fall, c["clock_fall_fraction"] * per)):
            if not _same(got, want):
                bad.append(f"{corner}: clock {what} {got} ns, the constraints {want:g} ns")
    else:
        name = None
    if bool(p.get("propagated")) != c["propagated_clock"] or len(p.get("propagated", [])) > 1:
        bad.append(f"{corner}: propagated clock {bool(p.get('propagated'))}, the constraints {c['propagated_clock']}")
    if g := one("uncertainty", 2):
        if sorted(x[0] for x in g) != ["hold", "setup"] or any(x[2] != name for x in g):
            bad.append(f"{corner}: clock uncertainty {g}: one setup and one hold on clock {name} expected")
        for kind, v, _ in g:
            if not _same(v, c["clock_uncertainty_ns"]):
                bad.append(f"{corner}: clock uncertainty ({kind}) {v} ns, the constraints {c['clock_uncertainty_ns']}")
    if g := one("derate", 2):
        got = dict((k, v) for k, v, in g)
        for k in ("early", "late"):
            if k not in got or not _same(got[k], c[f"derate_{k}"]):
                bad.append(f"{corner}: timing derate {k} {got.get(k)}, the constraints {c[f'derate_{k}']}")
    if (g := one("transition")) and not _same(g[0][0], c["input_transition_ns"]):
        bad.append(f"{corner}: input transition {g[0][0]} ns, the constraints {c['input_transition_ns']}")
    for k in ("input_delay", "output_delay"):
        if g := one(k):
            v, ref, fall = g[0]
            if not _same(v, c[f"{k}_ns"]) or ref != name or bool(fall) != (c["io_edge"] == "fall"):
                bad.append(f"{corner}: {k} {v} ns on clock {ref} {'fall' if fall else 'rise'}, the constraints "
                           f"{c[f'{k}_ns']} ns on {name} {c['io_edge']}")
    if (g := one("load")) and not _same(g[0][0], c["load_ff"]):
        bad.append(f"{corner}: load {g[0][0]} fF, the constraints {c['load_ff']}")
    return bad


def _sta_script(lib, corner):
    return (_build(lib) / "sta" / f"sta_{corner}.tcl").read_text()


def run_sdc_mismatches(cons, lib):
    """The SDC each corner's STA of the last block run read, and the one CTS read (tt), against cons."""
    d, bad = _build(lib), []
    for corner in cons["corner"]:
        read = re.findall(r"^read_sdc (\S+)$", _sta_script(lib, corner), re.M)
        if read != [str(d / "sta" / f"sta_{corner}.sdc")]:
            bad.append(f"{lib} {corner}: the STA read SDC {read}, not sta/sta_{corner}.sdc")
            continue
        bad += [f"{lib} {x}" for x in sdc_mismatches(Path(read[0]).read_text(), cons, corner)]
    pnr = (d / "pnr" / "run.tcl").read_text()
    m = re.search(r"^set sdc \{(.*)\}$", pnr, re.M)
    bad += [f"{lib} CTS {x}" for x in (sdc_mismatches(Path(m.group(1)).read_text(), cons, "tt") if m
                                        else ["no SDC given to flow/block.tcl"])]
    return bad


# ---------------------------------------------------------------- the SPEF of each corner's RC corner

def spef_extractions(log):
    """[(rule file read, SPEF written)] in the order OpenROAD's log shows them: OpenRCX's line reading a rule
    file (RCX-0435), then flow/block.tcl's line after the write_spef that followed."""
    out, rules = [], None
    for line in log.splitlines():
        m = re.search(r"\[INFO RCX-0435\] Reading extraction model file (\S+)", line)
        if m:
            rules = m.group(1)
        m = re.match(r"AVENS_SPEF_WRITTEN (\S+)$", line)
        if m:
            out.append((rules, m.group(1)))
            rules = None
    return out


def spef_header(path):
    """{keyword: text} of a SPEF header (the lines before *NAME_MAP / *PORTS / the first *D_NET)."""
    head = {}
    with open(path) as f:
        for line in f:
            if re.match(r"\*(NAME_MAP|PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", line):
                break
            m = re.match(r"\*(\w+)\s+(.*)", line.strip())
            if m:
                head[m.group(1)] = m.group(2).strip()
    return head


def spef_total_cap(path):
    """The sum of every *D_NET's total capacitance in a SPEF, in its C_UNIT."""
    return sum(float(x) for x in re.findall(r"^\*D_NET \S+ (\S+)", Path(path).read_text(), re.M))


def rc_mismatches(cons, lib):
    """Each corner's STA read the SPEF OpenRCX extracted with the kit's rule file of that corner's RC corner,
    from the detailed routes of the last run."""
    d, bad = _build(lib), []
    log = (d / "pnr" / "openroad.log").read_text()
    made = {spef: rules for rules, spef in spef_extractions(log)}
    for corner, c in cons["corner"].items():
        read = re.findall(r"^read_spef (\S+)$", _sta_script(lib, corner), re.M)
        want = str(_kit() / cons["rc"]["rules"].format(rc=c["rc_corner"]))
        if len(read) != 1:
            bad.append(f"{lib} {corner}: the STA read {len(read)} SPEF files")
            continue
        if made.get(read[0]) != want:
            bad.append(f"{lib} {corner}: the STA read {read[0]}, extracted with {made.get(read[0])}; "
                       f"the constraints say RC corner {c['rc_corner']} ({want})")
        head = spef_header(read[0])
        if head.get("DESIGN") != f'"{block.TOP}"' or "OpenROAD" not in head.get("VENDOR", ""):
            bad.append(f"{lib} {corner}: {read[0]} header {head} is not OpenROAD's SPEF of {block.TOP}")
    return bad


# ---------------------------------------------------------------- the committed Liberty

def liberty_header(text):
    """{attribute: value} of a Liberty file's library-level attributes (before the first cell), and its
    templates: {'templates': {name: ({variable_n: name}, {index_n: [values]})}}; and every pin's
    max_transition and max_capacitance."""
    head = text[:text.index("\n  cell (")]
    out = {k: v.strip().strip('"') for k, v in re.findall(r"^  (\w+) : (.+?);$", head, re.M)}
    out["capacitive_load_unit"] = re.search(r"^  capacitive_load_unit \((.*?)\);", head, re.M).group(1)
    out["templates"] = {}
    for name, body in re.findall(r"^  (?:lu_table_template|power_lut_template) \((\S+)\) \{\n(.*?)^  \}", head,
                                 re.M | re.S):
        var = dict(re.findall(r"(variable_\d) : (\S+);", body))
        idx = {k: [float(x) for x in v.split(",")] for k, v in re.findall(r"(index_\d) \( \\\s*\"(.*?)\"", body, re.S)}
        out["templates"][name] = (var, idx)
    out["max_transition"] = [float(x) for x in re.findall(r"^\s+max_transition : (\S+);", text, re.M)]
    out["max_capacitance"] = [float(x) for x in re.findall(r"^\s+max_capacitance : (\S+);", text, re.M)]
    return out


SLEW_VARS = ("input_net_transition", "input_transition_time", "constrained_pin_transition", "related_pin_transition")


def liberty_mismatches(cons, lib, corner, text=None):
    """The committed Liberty of lib at corner (or its text) against the constraints' [liberty] tables."""
    from avens.export.liberty import lib_path
    path = lib_path(lib, corner)
    h = liberty_header(path.read_text() if text is None else text)
    L, C, bad = cons["liberty"], cons["liberty"][corner], []
    where = f"{path.name}"

    def eq(attr, want):
        if attr not in h or not _same(h[attr], want):
            bad.append(f"{where}: {attr} {h.get(attr)}, the constraints {want}")
    if h.get("time_unit") != "1ns" or h["capacitive_load_unit"].replace(" ", "") != "1,ff":
        bad.append(f"{where}: units {h.get('time_unit')}, {h['capacitive_load_unit']}: the constraints are in ns and fF")
    for io in ("input", "output"):
        for e in ("rise", "fall"):
            eq(f"{io}_threshold_pct_{e}", L["delay_threshold_pct"])
    for e in ("rise", "fall"):
        eq(f"slew_lower_threshold_pct_{e}", L["slew_lower_threshold_pct"])
        eq(f"slew_upper_threshold_pct_{e}", L["slew_upper_threshold_pct"])
    eq("slew_derate_from_library", L["slew_derate"])
    eq("default_max_transition", C["default_max_transition_ns"])
    if not h["templates"]:
        bad.append(f"{where}: no table templates")
    for name, (var, idx) in h["templates"].items():
        for k, v in var.items():
            axis = idx.get(k.replace("variable", "index"), [])
            want = (C["slew_axis_ns"] if v in SLEW_VARS else C["load_axis_ff"] if v == "total_output_net_capacitance"
                    else None)
            if want is None or not axis or not (_same(axis[0], want[0]) and _same(axis[-1], want[1])):
                bad.append(f"{where}: template {name} {v} from {axis[:1]} to {axis[-1:]}, the constraints {want}")
    if not h["max_transition"] or max(h["max_transition"]) > C["default_max_transition_ns"]:
        bad.append(f"{where}: a pin's max_transition beyond the default {C['default_max_transition_ns']}: "
                   f"{max(h['max_transition'], default=None)}")
    lo, hi = C["load_axis_ff"]
    if not h["max_capacitance"] or not all(lo <= x <= hi for x in h["max_capacitance"]):
        bad.append(f"{where}: a pin's max_capacitance outside the load axis {lo}-{hi} fF")
    return bad


# ---------------------------------------------------------------- README and SPEC

def _block_section(text=None):
    text = README.read_text() if text is None else text
    start = text.index("## Routed blocks")
    return text[start:text.index("\n## ", start + 1)]


def readme_table(text=None):
    """{row label: [cell per column]} of the constraints table in README's block section, and its columns."""
    sec = _block_section(text)
    rows, cols = {}, None
    for line in sec.splitlines():
        line = line.strip()
        if not line.startswith("|") or set(line) <= set("|-: "):
            continue
        cells = [x.strip() for x in line.strip("|").split("|")]
        if cells[0] == "constraint":
            cols = cells[1:-1]
        elif cols is not None:
            rows[cells[0]] = cells[1:]
    return rows, cols


def _nums(s):
    return [float(x) for x in re.findall(r"\d+(?:\.\d+)?", s)]


def readme_mismatches(cons, text=None):
    """The README's (or text's) statement of every constraint (its table, and the periods in its text) against
    cons."""
    rows, cols, bad = *readme_table(text), []
    corners = list(cons["corner"])
    if cols != corners:
        return [f"README's constraints table has columns {cols}, the constraints corners {corners}"]

    def row(prefix):
        hits = [(k, v) for k, v in rows.items() if k.startswith(prefix)]
        if len(hits) != 1:
            bad.append(f"README states no single row '{prefix}...' ({len(hits)} rows)")
            return None, None
        return hits[0]

    def nums(prefix, want_of, scale=1.0):
        label, cells = row(prefix)
        if cells is None:
            return label, cells
        for corner, cell in zip(corners, cells):
            got, want = _nums(cell), [w * scale for w in want_of(cons["corner"][corner], cons["liberty"][corner]
                                                                if corner in cons["liberty"] else {})]
            if len(got) != len(want) or not all(_same(a, b) for a, b in zip(got, want)):
                bad.append(f"README '{prefix}' at {corner}: {cell}, the constraints {want}")
        return label, cells
    L = cons["liberty"]
    label, _ = nums("clock `", lambda c, l: [c["period_us"]])
    if label and f"`{cons['block']['clock_port']}`" not in label:
        bad.append(f"README names the clock {label}, the constraints {cons['block']['clock_port']}")
    nums("clock rises / falls at", lambda c, l: [c["period_us"] * c["clock_rise_fraction"],
                                                 c["period_us"] * c["clock_fall_fraction"]])
    label, _ = nums("input / output delay", lambda c, l: [c["input_delay_ns"], c["output_delay_ns"]])
    edges = {cons["corner"][k]["io_edge"] for k in corners}
    if label and (len(edges) != 1 or f"at the {'falling' if edges == {'fall'} else 'rising'} edge" not in label):
        bad.append(f"README: '{label}', the constraints launch and capture at {edges}")
    label, cells = nums("input transition", lambda c, l: [c["input_transition_ns"]])
    if cells:
        m = re.search(r"0-100% edges of period/(\d+) \(([\d.]+) / ([\d.]+) ns\) at the Liberty's (\d+)-(\d+)% slew "
                      r"thresholds and slew derate ([\d.]+)", cells[-1])
        want = [1 / cons["block"]["sim_edge_fraction"]] + [cons["corner"][k]["period_us"] * 1e3 *
                                                           cons["block"]["sim_edge_fraction"] for k in corners] + \
            [L["slew_lower_threshold_pct"], L["slew_upper_threshold_pct"], L["slew_derate"]]
        if not m or not all(_same(float(a), b) for a, b in zip(m.groups(), want)):
            bad.append(f"README: input transition from '{cells[-1]}', the constraints {want}")
    nums("output load", lambda c, l: [c["load_ff"]])
    nums("clock uncertainty", lambda c, l: [c["clock_uncertainty_ns"]])
    nums("timing derate early / late", lambda c, l: [c["derate_early"], c["derate_late"]])
    label, cells = row("clock tree")
    if cells:
        for corner, cell in zip(corners, cells):
            if cell != ("propagated" if cons["corner"][corner]["propagated_clock"] else "ideal"):
                bad.append(f"README: clock tree {cell} at {corner}, the constraints "
                           f"propagated={cons['corner'][corner]['propagated_clock']}")
    label, cells = row("RC corner")
    if cells:
        m = re.search(r"`\$PDK_ROOT/(\S+)`", label)
        if not m or m.group(1).replace("<rc>", "{rc}") != cons["rc"]["rules"]:
            bad.append(f"README: RC rule files {m and m.group(1)}, the constraints {cons['rc']['rules']}")
        for corner, cell in zip(corners, cells):
            if cell != cons["corner"][corner]["rc_corner"]:
                bad.append(f"README: RC corner {cell} at {corner}, the constraints {cons['corner'][corner]['rc_corner']}")
    nums("Liberty default_max_transition", lambda c, l: [l["default_max_transition_ns"]])
    nums("Liberty input-transition axis", lambda c, l: l["slew_axis_ns"])
    nums("Liberty load axis", lambda c, l: l["load_axis_ff"])
    nums("Liberty delay threshold; slew thresholds; slew derate",
         lambda c, l: [L["delay_threshold_pct"], L["slew_lower_threshold_pct"], L["slew_upper_threshold_pct"],
                       L["slew_derate"]])
    m = re.search(r"\((\d+(?:\.\d+)?) us at (\w+), (\d+(?:\.\d+)?) us at (\w+),", _block_section(text))
    got = {m.group(2): float(m.group(1)), m.group(4): float(m.group(3))} if m else {}
    if set(got) != set(corners) or not all(_same(got[k], cons["corner"][k]["period_us"]) for k in corners):
        bad.append(f"README's text gives the periods {got}, the constraints "
                   f"{ {k: cons['corner'][k]['period_us'] for k in corners} }")
    return bad


def spec_mismatches(cons, load_f=None, corners=None):
    """SPEC 4.3 as the flow holds it (avens/checks.py LOAD, the 5 fF per output; avens/corners.py PROOF, the
    corners of the proof; or the values given): the load per output and the timing corners."""
    from avens.checks import LOAD
    from avens.corners import PROOF
    load_f = LOAD if load_f is None else load_f
    corners = PROOF if corners is None else corners
    bad = []
    for k, c in cons["corner"].items():
        if not _same(load_f * 1e15, c["load_ff"]):
            bad.append(f"SPEC 4.3 load {load_f * 1e15:g} fF, the constraints {c['load_ff']} at {k}")
    if set(corners) != set(cons["corner"]):
        bad.append(f"SPEC 4.3 corners {corners}, the constraints {list(cons['corner'])}")
    return bad


def consistency_mismatches(cons):
    """The constraints among themselves and against the kit: each input transition is the simulation's edge at
    the Liberty's slew thresholds and derate, and sits on the Liberty's tables, as does the load; each RC
    corner has its rule file in the kit; the Liberty limits are stated for every timing corner."""
    L, bad = cons["liberty"], []
    for k, c in cons["corner"].items():
        if k not in L:
            bad.append(f"no Liberty limits stated for {k}")
            continue
        edge = c["period_us"] * 1e3 * cons["block"]["sim_edge_fraction"]
        want = edge * (L["slew_upper_threshold_pct"] - L["slew_lower_threshold_pct"]) / 100 / L["slew_derate"]
        if not _same(c["input_transition_ns"], want):
            bad.append(f"{k}: input transition {c['input_transition_ns']} ns, the simulation's {edge:g} ns edge "
                       f"at the Liberty's thresholds is {want:g} ns")
        lo, hi = L[k]["slew_axis_ns"]
        if not lo <= c["input_transition_ns"] <= min(hi, L[k]["default_max_transition_ns"]):
            bad.append(f"{k}: input transition {c['input_transition_ns']} ns off the Liberty's axis {lo}-{hi} ns")
        lo, hi = L[k]["load_axis_ff"]
        if not lo <= c["load_ff"] <= hi:
            bad.append(f"{k}: load {c['load_ff']} fF off the Liberty's axis {lo}-{hi} fF")
        if not 0 <= c["clock_rise_fraction"] < c["clock_fall_fraction"] <= 1:
            bad.append(f"{k}: clock waveform {c['clock_rise_fraction']}, {c['clock_fall_fraction']} of the period")
        if not (_kit() / cons["rc"]["rules"].format(rc=c["rc_corner"])).is_file():
            bad.append(f"{k}: the kit has no rule file for RC corner {c['rc_corner']}")
    return bad


# ---------------------------------------------------------------- the tests

def test_the_flow_reads_its_constraints():
    """block.py's periods, edges, load and clock, and the rule file of each RC corner, are the file's; sta.py's
    SDC states them (read back by this file's own parser)."""
    cons = _cons()
    assert block.CLOCK == cons["block"]["clock_port"]
    assert block.EDGE == cons["block"]["sim_edge_fraction"]
    assert block.STA_CORNERS == tuple(cons["corner"])
    for k, c in cons["corner"].items():
        assert _same(block.PERIOD[k], c["period_us"] * 1e-6) and _same(block.LOAD_F[k], c["load_ff"] * 1e-15)
        assert block.rc_rules(c["rc_corner"]) == _kit() / cons["rc"]["rules"].format(rc=c["rc_corner"])
        assert sdc_mismatches(sta.sdc(c, block.CLOCK), cons, k) == []


def test_no_constraint_is_retyped_in_the_flow():
    """The flow's sources hold no copy of a period, the load or the simulation's edge fraction."""
    src = {p: (ROOT / p).read_text() for p in ("avens/block.py", "avens/verify/sta.py", "avens/verify/openroad.py",
                                                "flow/block.tcl")}
    for p, text in src.items():
        code = "\n".join(l.split("#")[0] for l in text.splitlines())
        for lit in ("20e-6", "200e-6", "2e-05", "0.0002", "5e-15", "estimate_parasitics"):
            assert lit not in code, (p, lit)
        assert not re.search(r"PERIOD\[[^]]*\]\s*/\s*\d", code), p          # an edge as a fraction retyped


def test_the_constraints_agree_among_themselves():
    assert consistency_mismatches(_cons()) == []


def test_the_readme_states_the_constraints():
    assert readme_mismatches(_cons()) == []


def test_the_load_and_corners_are_specs():
    assert spec_mismatches(_cons()) == []


@pytest.mark.parametrize("lib", LIBS)
def test_the_liberty_headers_are_the_stated_limits(lib):
    cons = _cons()
    assert [m for k in cons["corner"] for m in liberty_mismatches(cons, lib, k)] == []


@pytest.mark.parametrize("lib", LIBS)
def test_the_last_block_run_used_the_stated_sdc(lib):
    assert run_sdc_mismatches(_cons(), lib) == []


@pytest.mark.parametrize("lib", LIBS)
def test_the_last_block_run_timed_each_corner_on_its_rc_corner(lib):
    """Each corner's STA read the SPEF extracted with its RC corner's rule file; every driver annotated; the
    SPEF of the largest-RC corner holds more capacitance than the typical one's (they are not one file)."""
    cons = _cons()
    assert rc_mismatches(cons, lib) == []
    import json
    r = json.loads((_build(lib) / "result.json").read_text())
    for k, s in r["sta"].items():
        assert s["rc_corner"] == cons["corner"][k]["rc_corner"] and s["unannotated"] == [], (k, s)
    spef = r["spef"]
    assert set(spef) == {c["rc_corner"] for c in cons["corner"].values()}
    if {"nom", "max"} <= set(spef):
        assert spef_total_cap(spef["max"]) > spef_total_cap(spef["nom"]) > 0


def _leaves(d, path=()):
    for k, v in d.items():
        if isinstance(v, dict):
            yield from _leaves(v, path + (k,))
        elif isinstance(v, list):
            for i in range(len(v)):
                yield path + (k, i)
        else:
            yield path + (k,)


def _off(cons, path):
    """A copy of cons with the value at path one step off: a number 0.1% (or 0.001 from 0), a boolean
    negated, a word another."""
    out = copy.deepcopy(cons)
    d = out
    for k in path[:-1]:
        d = d[k]
    v = d[path[-1]]
    if isinstance(v, bool):
        d[path[-1]] = not v
    elif isinstance(v, (int, float)):
        d[path[-1]] = v * 1.001 if v else 0.001
    elif path[-1] == "rc_corner":
        d[path[-1]] = {"nom": "max", "max": "nom", "min": "nom"}[v]
    elif path[-1] == "io_edge":
        d[path[-1]] = {"fall": "rise", "rise": "fall"}[v]
    elif path[-1] == "rules":
        d[path[-1]] = v.replace(".magic", ".calibre")
    else:
        d[path[-1]] = v + "_x"
    return out


def test_every_comparison_catches_a_copy_with_one_value_off():
    """For every value of the constraints file: a copy with that one value off fails the README comparison and
    at least one comparison with what the flow wrote or the Liberty carries (avens_s8's last run)."""
    cons, lib = _cons(), "avens_s8"
    assert not (run_sdc_mismatches(cons, lib) or rc_mismatches(cons, lib) or readme_mismatches(cons)
                or consistency_mismatches(cons) or liberty_mismatches(cons, lib, "tt"))
    leaves = list(_leaves(cons))
    assert len(leaves) > 30
    for path in leaves:
        off = _off(cons, path)
        assert readme_mismatches(off), f"README comparison misses {path}"
        flow = (run_sdc_mismatches(off, lib) + rc_mismatches(off, lib) + consistency_mismatches(off) +
                [m for k in off["corner"] for m in liberty_mismatches(off, lib, k)])
        assert flow, f"no comparison with the flow's files or the Liberty catches {path}"
        if path[0] == "corner" and path[-1] == "load_ff":
            assert spec_mismatches(off), path


def test_the_sdc_comparison_catches_each_command_changed():
    """The SDC a run wrote, with one command's value changed (or one command dropped, or one added), fails."""
    cons = _cons()
    text = (_build("avens_s8") / "sta" / "sta_tt.sdc").read_text()
    assert sdc_mismatches(text, cons, "tt") == []
    lines = [l for l in text.splitlines() if l and not l.startswith("#")]
    for i, l in enumerate(lines):
        changed = re.sub(r"(?<![\w.])(\d+(?:\.\d+)?)(?![\w.])", lambda m: f"{float(m.group(1)) + 1:g}", l, count=1)
        for bad in ([*lines[:i], changed, *lines[i + 1:]], lines[:i] + lines[i + 1:]):
            if bad != lines:
                assert sdc_mismatches("\n".join(bad), cons, "tt"), bad
    assert sdc_mismatches(text + "set_max_transition 100 [current_design]\n", cons, "tt")
    assert sdc_mismatches(text.replace(" -clock_fall", ""), cons, "tt")


def _bump(text, start, end):
    """text with the first number in text[start:end] one up (ends kept apart: 20-80 -> 21-80)."""
    m = re.compile(r"\d+(?:\.\d+)?").search(text, start, end)
    return None if not m else text[:m.start()] + f"{float(m.group()) + 1:g}" + text[m.end():]


def test_each_stated_number_one_off_is_caught():
    """Every number of README's constraints table (tt and ss columns, and the edge and thresholds it derives
    the input transition from), the periods in its text, SPEC 4.3's load, and each limit of a Liberty header,
    one off: the comparison with the constraints fails."""
    cons, text = _cons(), README.read_text()
    sec0 = text.index("## Routed blocks")
    table = [m for m in re.finditer(r"^  \|(?! constraint|---)(.*)$", text[sec0:], re.M)]
    assert len(table) >= 13
    bumped = 0
    for row in table:
        cells = [c for c in row.group(1).split("|")][:3]
        pos = sec0 + row.start(1) + len(cells[0]) + 1
        for cell in cells[1:]:
            for n in re.finditer(r"\d+(?:\.\d+)?", cell):
                off = _bump(text, pos + n.start(), pos + n.end())
                assert readme_mismatches(cons, off), (row.group(1)[:40], cell)
                bumped += 1
            pos += len(cell) + 1
    assert bumped >= 30
    where = text.index("0-100% edges of period/", sec0)
    for k in range(4):                      # period/1000, the two edges, the lower threshold
        n = list(re.finditer(r"\d+", text[where:where + 120]))[k]
        assert readme_mismatches(cons, _bump(text, where + n.start(), where + n.end())), k
    p = text.index(" us at tt, ", sec0)
    assert readme_mismatches(cons, _bump(text, p - 4, p))
    from avens.checks import LOAD
    assert spec_mismatches(cons, load_f=LOAD + 1e-15) and spec_mismatches(cons, corners=("tt", "ff"))
    from avens.export.liberty import lib_path
    lib = lib_path("avens_s8", "ss").read_text()
    assert liberty_mismatches(cons, "avens_s8", "ss", lib) == []
    head = lib.index("\n  cell (")
    for m in re.finditer(r"^  (?:\w+_threshold_pct_\w+|slew_derate_from_library|default_max_transition) : |"
                         r"^      \"", lib[:head], re.M):
        for first in (True, False):         # an axis' first and last value
            if not first and not m.group().endswith('"'):
                continue
            line_end = lib.index("\n", m.end())
            seg = (m.end(), line_end) if first else (lib.rindex(",", m.end(), line_end) + 1, line_end)
            assert liberty_mismatches(cons, "avens_s8", "ss", _bump(lib, *seg)), lib[m.start():line_end]
    assert liberty_mismatches(cons, "avens_s8", "ss", lib.replace("max_capacitance : 30.0;", "max_capacitance : 31.0;", 1))
    assert liberty_mismatches(cons, "avens_s8", "ss", lib.replace("max_transition : 3840.0;", "max_transition : 7681.0;", 1))
