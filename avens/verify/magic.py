"""Magic: full DRC count and extraction (LVS netlist, and R+C parasitic netlist)."""
import re
from pathlib import Path

from ._run import pdk_root, report_error, report_text, run, tail


def _magic(script, cwd, log):
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / (Path(log).stem + ".tcl")
    tcl.write_text(script + "\nquit -noprompt\n")
    rc = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    out, _ = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl.name)], cwd, log)
    return out


DRC_END = "AVENS_DRC_END"


def drc(gds, top, workdir):
    """Magic drc(full) on the flattened top cell. Returns {'count': n, 'why': {rule text: boxes}} (read_drc)."""
    gds = Path(gds).resolve()
    script = f"""gds read {gds}
load {top}
select top cell
flatten {top}_flat
load {top}_flat
select top cell
drc style drc(full)
drc check
drc catchup
puts "AVENS_DRC_COUNT [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts "AVENS_DRC_WHY [llength $boxes] $why" }}
puts {DRC_END}"""
    log = Path(workdir) / f"magic_drc_{top}.log"
    _magic(script, workdir, log)
    return read_drc(log, top)


def read_drc(log, top):
    """{'count': n, 'why': {rule text: boxes}} from a Magic DRC log: its count line, one line per rule, and the
    end line the script prints last (a log cut short has none).  A log missing, cut short, without its count
    or with a line it cannot read is one AvensError line, never a count."""
    text = report_text(log, "magic")
    count, why = None, {}
    for line in text.splitlines():
        if line.startswith("AVENS_DRC_COUNT"):
            m = re.fullmatch(r"AVENS_DRC_COUNT (\d+)\s*", line)
            if not m:
                raise report_error("magic", log, f"DRC of {top}: unreadable count line {line.strip()!r}")
            count = int(m.group(1))
        elif line.startswith("AVENS_DRC_WHY"):
            w = re.fullmatch(r"AVENS_DRC_WHY (\d+) (.*\S.*)", line)
            if not w:
                raise report_error("magic", log, f"DRC of {top}: unreadable rule line {line.strip()!r}")
            why[w.group(2).strip("{}")] = int(w.group(1))
    if count is None:
        raise report_error("magic", log, f"DRC of {top} gave no count: {tail(text)}")
    if DRC_END not in (l.strip() for l in text.splitlines()):
        raise report_error("magic", log, f"DRC of {top}: no {DRC_END} line (the log is cut short)")
    return {"count": count if count or not why else sum(why.values()), "why": why}


def extract(gds, top, workdir, parasitics=False, flat=False):
    """Extract top from gds. parasitics=False: LVS netlist; True: R and C netlist; "c": C only (a block, whose
    R extraction would dominate the run). Returns the .spice path.
    flat=True flattens first (an assembly); the subcircuit is then named <top>_flat."""
    gds = Path(gds).resolve()
    workdir = Path(workdir)
    name = f"{top}_{'cpex' if parasitics == 'c' else 'pex' if parasitics else 'lvs'}"
    flatten = f"flatten {top}_flat\nload {top}_flat\nselect top cell\n" if flat else ""
    outp = workdir / f"{name}.spice"
    if parasitics == "c":
        body = f"""extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {outp.name}"""
    elif parasitics:
        body = f"""extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {outp.name}"""
    else:
        body = f"""extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o {outp.name}"""
    script = f"""gds read {gds}
load {top}
select top cell
{flatten}{body}"""
    out = _magic(script, workdir, workdir / f"magic_{name}.log")
    if not outp.exists():                          # Magic's own words
        raise report_error("magic", outp, f"extraction of {top} wrote no netlist: {tail(out)}")
    outp.write_text(in_fixed_order(read_netlist(outp, f"{top}_flat" if flat else top)))
    return outp


def read_netlist(path, top):
    """The text of a netlist Magic extracted: it must hold `.subckt top` closed by `.ends` (a netlist cut short
    has no `.ends`), else one AvensError line naming it."""
    text = report_text(path, "magic")
    lines = [l.split() for l in text.replace("\n+", " ").splitlines()]
    start = next((k for k, f in enumerate(lines) if f[:2] and f[0].lower() == ".subckt" and f[1] == top), None)
    if start is None:
        raise report_error("magic", path, f"extraction has no .subckt {top}")
    if not any(f[:1] and f[0].lower() == ".ends" for f in lines[start + 1:]):
        raise report_error("magic", path, f"extraction's .subckt {top} has no .ends (the netlist is cut short)")
    return text


def in_fixed_order(netlist):
    """The netlist with each subcircuit's element lines sorted by what follows the element's name
    (continuation lines joined first, a parasitic R's or C's two nodes in name order), the parasitic R and C
    renumbered in that order.  Magic writes the same elements under other names, in another order and with
    a capacitor's two nodes either way round, depending on where the build lies (avens_s8 nand2_1: 15 of
    its 39 capacitors from run to run; dlxtp_1 built under another folder: `C0 D GATE` for `C5 GATE D`);
    the text sets the simulator's node and equation order and so the fourth digit of a near-zero figure
    (nand2_1's internal power at tt -40 C: 0.009364 in one build, 0.009354 in the next; dlxtp_1's at tt:
    0.9842 and 0.9832)."""
    res, body = [], None
    for line in netlist.replace("\n+", " ").splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            res.append(line)
            body = []
        elif low.startswith(".ends") and body is not None:
            count = {}
            elements = [x.split() for x in body]
            for f in elements:
                if f[0][0].upper() in "CR":   # a parasitic's nodes in name order (it has no sense)
                    f[1:3] = sorted(f[1:3])
            for f in sorted(elements, key=lambda f: (f[0][0].upper(), f[1:])):
                k = f[0][0].upper()
                if k in "CR":                 # parasitics renamed in order, so two runs write the same text
                    f[0] = f"{k}{count.setdefault(k, 0)}"
                    count[k] += 1
                res.append(" ".join(f))
            res.append(line)
            body = None
        elif body is not None and line.strip() and not line.lstrip().startswith("*"):
            body.append(line)
        else:
            res.append(line)
    return "\n".join(res) + "\n"
