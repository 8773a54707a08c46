"""OpenROAD pin access: can a router reach every signal pin of a slice library?

For each cell of a slice LEF and each orientation a bit uses (N, and FS for the mirrored bit), a tiny
placed design (DEF) holds the cell alone in a row with empty columns beside it, every signal pin on a net
of its own.  OpenROAD reads the kit's tech LEF and the slice LEF and runs detailed routing's pin access
(`pin_access`, routing layers met1 and up, so a li1 pin is reached through an mcon).  A pin with no access point stops the run with
`[ERROR DRT-0073] No access point for INST/PIN`: that pin is recorded, its net removed, and the run
repeated until it completes.  The completed run lists every access point; a pin's count is the number of
distinct points (x, y) on it from which a met1 wire or an mcon up to met1 is legal (SPEC 4.1 asks for two)."""
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import AvensError
from ._run import need, pdk_root, report_error, report_text, run, tail

TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
ORIENTS = ("N", "FS")
MARGIN = 920                     # empty columns left and right of the cell, nm
DONE = "AVENS_PIN_ACCESS_DONE"

# Run by `openroad -python`: pin access, then every access point with access, one JSON line each.
SCRIPT = """\
import json, sys
from openroad import Design, Tech
tech = Tech()
tech.readLef(sys.argv[1])
tech.readLef(sys.argv[2])
design = Design(tech)
design.readDef(sys.argv[3])
design.evalTclString("make_tracks")
design.evalTclString("set_routing_layers -signal met1-met3")
design.evalTclString("pin_access")
block = design.getBlock()
for ap in block.getAccessPoints():
    if ap.hasAccess():
        x, y = ap.getPoint()
        mt = ap.getMPin().getMTerm()
        print("AVENS_AP " + json.dumps([mt.getMaster().getName(), mt.getName(), x, y, ap.getLayer().getName()]))
print("%s")
""" % DONE


def _def(cells, height, site, orient, drop):
    """DEF text: each (macro, width, pins) of cells placed once in orient in one row, MARGIN apart; a net
    on each signal pin except the (macro, pin) pairs in drop."""
    comps, nets, x = [], [], MARGIN
    for k, (macro, width, pins) in enumerate(cells):
        comps.append(f"- u{k} {macro} + PLACED ( {x} 0 ) {orient} ;")
        nets += [f"- n{k}_{p} ( u{k} {p} ) + USE SIGNAL ;" for p in pins if (macro, p) not in drop]
        x += width + MARGIN
    return "\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pinaccess ;",
        "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {x} {height} ) ;",
        f"ROW row0 {site} 0 0 {orient} DO {x // 460} BY 1 STEP 460 0 ;",
        f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS",
        f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""])


def _run_once(lef_path, cells, height, site, orient, drop, workdir, tag):
    """One OpenROAD pin-access run in its own workdir (one cell and orientation per folder): ("no access", [(macro, pin)]) when it stops at DRT-0073, else
    ("done", {(macro, pin): access points})."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script, d = workdir / "pin_access.py", workdir / f"{tag}.def"
    script.write_text(SCRIPT)
    d.write_text(_def(cells, height, site, orient, drop))
    run(["openroad", "-python", "-exit", "-no_splash", "-threads", "1", str(script),
         str(pdk_root() / TECH_LEF), str(Path(lef_path).resolve()), str(d)], workdir, workdir / f"{tag}.log", timeout=600)
    return read_access(workdir / f"{tag}.log", cells, orient, drop)


def read_access(log, cells, orient, drop=()):
    """A pin-access run's log (SCRIPT on the DEF of cells in orient, the (macro, pin) pairs of drop without a
    net): ("no access", [(macro, pin)]) when it stopped at DRT-0073, else ("done", {(macro, pin): access
    points}).  A log missing, with another error, cut short (no DONE line) or with an access-point line it
    cannot read is one AvensError line naming it, never a count."""
    text = report_text(log, "OpenROAD")
    inst = {f"u{k}": c[0] for k, c in enumerate(cells)}
    no_ap = [(inst.get(i, i), p) for i, p in re.findall(r"\[ERROR DRT-0073\] No access point for (\w+)/(\S+) \(", text)]
    errors = [l for l in text.splitlines() if re.search(r"\[ERROR |^Error|Traceback", l)]
    where = f"pin access on {cells[0][0] if len(cells) == 1 else f'{len(cells)} cells'} ({orient})"
    if no_ap:
        given = {(c[0], p) for c in cells for p in c[2]} - set(drop)
        if not set(no_ap) <= given:
            raise report_error("OpenROAD", log, f"{where} reports a pin it was not given: {errors[0]}")
        return "no access", no_ap
    if errors or DONE not in text.splitlines():
        raise report_error("OpenROAD", log, f"{where} failed: {errors[0] if errors else tail(text)}")
    points = {}
    for line in text.splitlines():
        if line.startswith("AVENS_AP "):
            try:
                macro, pin, x, y, _layer = json.loads(line[9:])
                point = (int(x), int(y))
            except (ValueError, TypeError):
                raise report_error("OpenROAD", log, f"{where}: unreadable access point {line[9:]!r}") from None
            points.setdefault((macro, pin), set()).add(point)
    return "done", {(c[0], p): len(points.get((c[0], p), ())) for c in cells for p in c[2] if (c[0], p) not in drop}


def cell_access(lef_path, cell, height, site, orient, workdir):
    """{pin: access points} for one (macro, width, pins) alone in orient; 0 for a pin OpenROAD finds none
    for.  Such a pin stops the run; it is recorded, its net removed, and the run repeated."""
    drop = set()
    for attempt in range(len(cell[2]) + 1):
        kind, res = _run_once(lef_path, [cell], height, site, orient, drop, workdir, f"{cell[0]}_{attempt}")
        if kind == "done":
            return {p: res.get((cell[0], p), 0) for p in cell[2]}
        drop |= set(res)
    raise AvensError(f"OpenROAD pin access on {cell[0]} ({orient}) did not settle after {attempt + 1} runs")


def site_of(lef_path):
    """The SITE a slice LEF file defines (one AvensError line if it has none)."""
    if not Path(lef_path).is_file():
        raise AvensError(f"LEF {Path(lef_path).name}: missing")
    m = re.search(r"^SITE (\S+)$", Path(lef_path).read_text(), re.M)
    if not m:
        raise AvensError(f"LEF {Path(lef_path).name}: no SITE")
    return m.group(1)


def _cells(lef_path):
    """(site, height, [(macro, width, signal pins)]) of a LEF file."""
    from ..export import lef
    site = site_of(lef_path)
    cells, height = [], None
    for macro, m in lef.parse_macros(Path(lef_path)).items():
        w, height = m["size"]
        cells.append((macro, w, sorted(m["pins"])))
    return site, height, cells


def pin_access(libs, workdir, lef_paths=None, jobs=None):
    """{lib: {macro: {(orient, pin): access points}}} for every macro of each slice LEF (the committed
    lef/<lib>.lef unless lef_paths maps lib to another file).  Every cell with signal pins is run alone
    in each orientation; the runs go in parallel."""
    from ..export import lef
    need("openroad")
    pdk_root()
    todo, out = [], {}
    for lib in libs:
        lef_path = Path((lef_paths or {}).get(lib) or lef.path(lib))
        site, height, cells = _cells(lef_path)
        out[lib] = {c[0]: {} for c in cells}
        todo += [(lib, lef_path, site, height, c, o) for c in cells if c[2] for o in ORIENTS]
    todo.sort(key=lambda t: -t[4][1])                       # widest (slowest) cells first
    with ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as pool:        # the cores this run may use
        res = pool.map(lambda t: cell_access(t[1], t[4], t[3], t[2], t[5], Path(workdir) / t[0] / t[5] / t[4][0]), todo)
        for t, r in zip(todo, res):
            out[t[0]][t[4][0]].update({(t[5], p): n for p, n in r.items()})
    return out


from ..gates import ACCESS_POINTS as MIN_POINTS, access_ok      # SPEC 4.1: legal met1 access points per signal pin


def report(results):
    """reports/pinaccess.md text from pin_access() results."""
    lines = ["# Pin access (OpenROAD)", "",
             "Written by `python -m avens pinaccess`. Each cell alone, placed N and FS, read by OpenROAD with the kit's",
             "tech LEF and the slice LEF (`lef/<slice>.lef`); `pin_access` on met1 and up. A pin fails with no access",
             f"point (`DRT-0073`) or fewer than {MIN_POINTS} (SPEC 4.1: at least two legal met1 access points).", "",
             "| slice | cells | signal pins | pins without access | pins with fewer than two access points |", "|---|---|---|---|---|"]
    for lib, r in results.items():
        cells, pins, none, one = summary(r)
        lines.append(f"| {lib} | {cells} | {pins} | {len({p.rsplit(' ', 1)[0] for p in none})} | "
                     f"{len({p.rsplit(' ', 1)[0] for p in one})} |")
    for lib, r in results.items():
        _, _, none, one = summary(r)
        lines += ["", f"## {lib}", ""]
        lines.append("Without access: " + (", ".join(none) if none else "none") + ".")
        lines.append("")
        lines.append(f"Fewer than {MIN_POINTS} access points: " + (", ".join(one) if one else "none") + ".")
        lines += ["", "| cell | pin: access points (N / FS) |", "|---|---|"]
        for m, v in r.items():
            if v:
                pins = sorted({p for _, p in v})
                lines.append(f"| {m} | " + ", ".join(f"{p}: {v[('N', p)]} / {v[('FS', p)]}" for p in pins) + " |")
    return "\n".join(lines) + "\n"


def summary(results):
    """(cells, signal pins, [pins with no access point], [pins with some but fewer than MIN_POINTS]), each
    pin named with its orientation."""
    pins = sorted({(m, p) for m, r in results.items() for _, p in r})
    none = [f"{m}/{p} ({o})" for m, r in sorted(results.items()) for (o, p), n in sorted(r.items()) if n == 0]
    one = [f"{m}/{p} ({o})" for m, r in sorted(results.items()) for (o, p), n in sorted(r.items()) if n and not access_ok(n)]
    return len(results), len(pins), none, one


def short_pins(results):
    """{macro: ["PIN (ORIENT): n points", ...]} of the pin placements with fewer than MIN_POINTS."""
    out = {}
    for m, r in sorted(results.items()):
        for (o, p), n in sorted(r.items()):
            if not access_ok(n):
                out.setdefault(m, []).append(f"{p} ({o}): {n} points")
    return out


def access_path(lib):
    from .. import ROOT
    return ROOT / "build" / "pinaccess" / f"{lib}.json"


def save_access(lib, counts):
    """build/pinaccess/<lib>.json: a pin_access() result of one slice."""
    p = access_path(lib)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({m: [[o, pin, n] for (o, pin), n in sorted(v.items())] for m, v in counts.items()}, indent=1))


def load_access(lib):
    """The saved pin_access() result of one slice, or None if there is none; a file cut short or garbled is one
    AvensError line naming it."""
    p = access_path(lib)
    if not p.exists():
        return None
    try:
        return {m: {(o, pin): int(n) for o, pin, n in v} for m, v in json.loads(p.read_text()).items()}
    except (ValueError, TypeError, AttributeError) as e:
        raise AvensError(f"OpenROAD pin access result {p.name}: unreadable ({' '.join(str(e).split())})") from None


# ---- place and route of a block (flow/block.tcl) ----

BLOCK_TCL = "flow/block.tcl"


def place_route(netlist, top, lib, workdir, util=40, tap_distance=None, strap_pitch=20, density=0.6,
                clock_port="", sdc="", rc_rules=None):
    """Place and route netlist (top) on slice library lib with flow/block.tcl: floorplan on the slice SITE,
    taps and end caps, power grid, placement, fills, CTS when clock_port is given (its clock from the SDC
    file sdc), global and detailed routing, then OpenRCX on the detailed routes once per RC corner of
    rc_rules ({rc corner: the kit's rule file}), one SPEF each.  Returns {'def', 'verilog', 'spef': {rc
    corner: SPEF}, 'violations', 'utilisation', 'area_um2', 'log'}; raises with OpenROAD's words when it
    stops, or when its log does not show each SPEF written after reading its own corner's rule file."""
    from .. import ROOT
    from ..assemble import LU_ABUT
    from ..export import lef, liberty
    need("openroad")
    tap_distance = LU_ABUT if tap_distance is None else tap_distance      # taps within the latch-up distance
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    rc_rules = {rc: Path(f).resolve() for rc, f in (rc_rules or {}).items()}
    for rc, f in rc_rules.items():
        if not f.is_file():
            raise AvensError(f"no OpenRCX rule file for RC corner {rc}: {f}")
    site = site_of(lef.path(lib))
    rcx = " ".join(f"{rc} {f}" for rc, f in rc_rules.items())
    params = {"tech_lef": pdk_root() / TECH_LEF, "cell_lef": Path(lef.path(lib)).resolve(),
              "liberty": Path(liberty.lib_path(lib, "tt")).resolve(), "netlist": Path(netlist).resolve(),
              "top": top, "lib": lib, "site": site, "util": util, "tap_distance": tap_distance,
              "strap_pitch": strap_pitch, "density": density, "clock_port": clock_port,
              "sdc": Path(sdc).resolve() if sdc else "", "rcx": rcx, "out": workdir}
    tcl = workdir / "run.tcl"
    tcl.write_text("".join(f"set {k} {{{v}}}\n" for k, v in params.items()) + f"source {ROOT / BLOCK_TCL}\n")
    run(["openroad", "-exit", "-no_splash", "-threads", "2", str(tcl)], workdir, workdir / "openroad.log", timeout=1800)
    res = read_route(workdir / "openroad.log", top, lib)
    spef = {rc: workdir / f"{top}_{rc}.spef" for rc in rc_rules}
    got = res.pop("spef_rules")
    for rc, f in rc_rules.items():
        if got.get(str(spef[rc])) != str(f) or not spef[rc].is_file():
            raise AvensError(f"OpenROAD place and route of {top} on {lib}: no SPEF {spef[rc].name} extracted with "
                             f"{f.name} in the log (extractions seen: {got or 'none'})")
    return {"def": workdir / f"{top}.def", "verilog": workdir / f"{top}_routed.v", "spef": spef, **res,
            "log": workdir / "openroad.log"}


def read_route(log, top, lib):
    """{'violations', 'utilisation', 'area_um2', 'spef_rules'} of a flow/block.tcl OpenROAD log: detailed
    routing's violation count, the design area line and spef_rules().  A log missing, with an error, cut short
    (no AVENS_DONE line) or without a readable count or area line is one AvensError line naming it, never a
    count."""
    text = report_text(log, "OpenROAD")
    where = f"place and route of {top} on {lib}"
    errors = [l for l in text.splitlines() if re.search(r"\[ERROR |^Error", l)]
    if errors or "AVENS_DONE" not in text.splitlines():
        raise report_error("OpenROAD", log, f"{where} failed: {errors[0] if errors else tail(text)}")
    count = re.search(r"^AVENS_ROUTE_VIOLATIONS (\d+)\s*$", text, re.M)
    if not count:
        raise report_error("OpenROAD", log, f"{where}: no readable AVENS_ROUTE_VIOLATIONS line")
    area = re.search(r"^Design area (\d+(?:\.\d*)?) um\^2 (\d+(?:\.\d*)?)% utilization", text, re.M)
    if not area:
        raise report_error("OpenROAD", log, f"{where}: no readable Design area line")
    return {"violations": int(count.group(1)), "utilisation": float(area.group(2)) / 100,
            "area_um2": float(area.group(1)), "spef_rules": spef_rules(text)}


def spef_rules(log):
    """{SPEF written: the OpenRCX rule file its extraction read} from an OpenROAD log: OpenRCX's own lines
    (RCX-0435 reading the rule file, RCX-0045 nets extracted, at least one), then block.tcl's line after
    write_spef."""
    out, rules, nets = {}, None, 0
    for line in log.splitlines():
        m = re.search(r"RCX-0435\]\s+Reading extraction model file (\S+)", line)
        if m:
            rules, nets = m.group(1), 0
        m = re.search(r"RCX-0045\]\s+Extract (\d+) nets", line)
        if m:
            nets = int(m.group(1))
        m = re.search(r"^AVENS_SPEF_WRITTEN (\S+)", line)
        if m and rules and nets:
            out[m.group(1)] = rules
            rules, nets = None, 0
    return out
