"""Magic: full DRC count and extraction (LVS netlist, and R+C parasitic netlist)."""
import re
from pathlib import Path

from .. import AvensError
from ._run import pdk_root, run, tail


def _magic(script, cwd, log):
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / (Path(log).stem + ".tcl")
    tcl.write_text(script + "\nquit -noprompt\n")
    rc = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    out, _ = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl.name)], cwd, log)
    return out


def drc(gds, top, workdir):
    """Magic drc(full) on the flattened top cell. Returns {'count': n, 'why': {rule text: boxes}}."""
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
foreach {{why boxes}} [drc listall why] {{ puts "AVENS_DRC_WHY [llength $boxes] $why" }}"""
    out = _magic(script, workdir, Path(workdir) / f"magic_drc_{top}.log")
    m = re.search(r"AVENS_DRC_COUNT (\d+)", out)
    if not m:
        raise AvensError(f"magic DRC of {top} gave no count: {tail(out)}")
    why = {}
    for line in out.splitlines():
        w = re.match(r"AVENS_DRC_WHY (\d+) (.*)", line)
        if w:
            why[w.group(2).strip("{}")] = int(w.group(1))
    count = int(m.group(1))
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
    if not outp.exists() or ".subckt" not in outp.read_text():
        raise AvensError(f"magic extraction of {top} wrote no netlist: {tail(out)}")
    outp.write_text(in_fixed_order(outp.read_text()))
    return outp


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
