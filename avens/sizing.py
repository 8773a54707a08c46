"""The sizing bench (`make sizing`, not run by CI): schematic-level searches that chose the sizes of the
reduced-swing cells and of the Schmitt buffers, on the hand-drawn schematics themselves.

The cell's schematic is netlisted by xschem, the devices named in a candidate get its W/L, every internal
node gets 0.5 fF (a stand-in for the wiring the extraction adds), and the project's own checks run on it:
`checks.logic_sim` (every single-input transition from every state, 5 fF per output) for levels, and
`checks.schmitt_dc` for thresholds.  `reports/sizing.md` lists every candidate and what it measured; the
chosen sizes are then drawn into the recipes and the schematics by hand and proven after extraction."""
import re
from pathlib import Path

from . import AvensError, ROOT
from .cells import function
from .checks import logic_sim, schmitt_dc
from .corners import PROOF as CORNERS
from .verify import xschem

LIB = "sizing"
C_NODE = 0.5e-15
WORK = ROOT / "build" / "sizing"


def netlist(cell, sizes, workdir):
    """The schematic's netlist as subckt `sizing__<cell>`, the devices in `sizes` ({"XM1": {"W": 6.4,
    "L": 0.15, "nf": 1}}, None to leave one out) resized, and C_NODE on every internal node."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = xschem.netlist(cell, workdir / "sch").read_text()
    ports, body, nodes = [], [], set()
    for line in text.splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0] == ".subckt":
            ports = f[2:]
            body.append(" ".join([".subckt", f"{LIB}__{cell}"] + ports))
            continue
        if f[0].upper().startswith("XM"):
            if f[0] in sizes and sizes[f[0]] is None:       # a device left out (a topology variant)
                body.append(f"* {f[0]} left out")
                continue
            for k, v in sizes.get(f[0], {}).items():
                hit = [i for i, t in enumerate(f) if t.upper().startswith(f"{k.upper()}=")]
                if not hit:
                    raise AvensError(f"sizing: {cell} {f[0]} has no {k}=")
                f[hit[0]] = f"{k}={v:g}"
            nodes.update(f[1:4])
            line = " ".join(f)
        body.append(line)
    unknown = set(sizes) - {l.split()[0] for l in body if l.split()[0].upper().startswith("XM")} \
        - {l.split()[1] for l in body if l.startswith("* ")}
    if unknown:
        raise AvensError(f"sizing: {cell} has no device {sorted(unknown)}")
    inner = sorted(nodes - set(ports))
    caps = [f"CI{n} {n} VGND {C_NODE:g}" for n in inner]
    out = workdir / f"{cell}.spice"
    out.write_text("\n".join(body[:-1] + caps + [body[-1]]) + "\n")
    return out


def levels(cell, sizes, corner, tag, restored=False):
    """Worst high / low per output on the transition tour (schematic level); restored: each output
    through the schematic of its Schmitt buffer (function(cell)["restore"])."""
    d = WORK / cell / tag / corner
    fn = function(cell)
    rs = {o: (netlist(b, {}, d / b), f"{LIB}__{b}") for o, b in fn["restore"].items()} if restored else None
    return logic_sim(cell, LIB, fn, netlist(cell, sizes, d), d / ("restored" if restored else "raw"), corner,
                     top=f"{LIB}__{cell}", module=cell, restore=rs)


def thresholds(cell, sizes, corner, tag):
    """VIH, VIL of a Schmitt cell (schematic level)."""
    d = WORK / cell / tag / corner
    return schmitt_dc(cell, LIB, function(cell), netlist(cell, sizes, d), d, corner)


def _fingers(devs, n, w, split=True):
    """n fingers of width w on the schematic devices devs (one each; the last takes what is left, as nf
    fingers or, split=False, as one wide finger); devices beyond n are left out."""
    out = {d: None for d in devs[n:]}
    for i, d in enumerate(devs[:n]):
        k = 1 + (n - len(devs) if i == len(devs) - 1 and n > len(devs) else 0)
        out[d] = {"W": w * k, "nf": k if split else 1}
    return out


XOR_A = [f"XM{k}" for k in range(2, 11)]          # xor_3t.sch: the A-passing pfet fingers
XOR_PASS = ["XM11", "XM12", "XM13"]               # the pass pfet (gate A) fingers


def _xor3t(a_fingers, pass_fingers, w=0.8):
    return {**_fingers(XOR_A, a_fingers, w), **_fingers(XOR_PASS, pass_fingers, w)}


FA8_A = [f"XMPA1{k}" for k in range(13)]          # fa_ptl8.sch: first XOR's A-passing fingers
FA8_CP = [f"XMCP{k}" for k in range(8)]           # carry pfets (pass A) and nfets (pass CIN)
FA8_CN = [f"XMCN{k}" for k in range(8)]


def _fa8(a_fingers, carry_n, carry_p):
    return {**_fingers(FA8_A, a_fingers, 0.8), **_fingers(FA8_CN, carry_n, 0.42), **_fingers(FA8_CP, carry_p, 0.8)}


# cell: (what is measured, [(candidate, sizes on the cell's schematic)])
SEARCHES = {
    "xor_3t": ("levels",
               [(f"A-passing {a} x 0.8 um, pass {p} x 0.8 um", _xor3t(a, p))
                for a, p in ((1, 3), (3, 3), (5, 3), (7, 3), (9, 3), (11, 3), (9, 5))]
               + [("A-passing one finger of 7.2 um, pass 3 x 0.8 um",
                   {**_fingers(XOR_A, 1, 7.2), **_fingers(XOR_PASS, 3, 0.8)})]),
    "fa_ptl8": ("levels+restored",
                [(f"x1 A-passing {a} x 0.8 um, carry {n} nfets x 0.42 um / {p} pfets x 0.8 um", _fa8(a, n, p))
                 for a, n, p in ((1, 1, 1), (3, 3, 3), (7, 4, 4), (7, 8, 8), (13, 4, 4), (13, 8, 8))]),
    "fa_ptl6": ("levels",
                [(f"nfets {kn} x 0.42 um, pfets {kp} x 0.8 um",
                  {d: {"W": w * k, "nf": k} for d, w, k in
                   [(f"XM{i}", 0.42, kn) for i in (1, 3, 5)] + [(f"XM{i}", 0.8, kp) for i in (2, 4, 6)]})
                 for kn, kp in ((1, 1), (4, 1), (1, 4), (4, 4), (8, 8))]),
    "schmitt_buf_lh": ("thresholds",
                       [(f"nfet {w} um, p feedback middle device L {l} um", {"XM5": {"W": w}, "XM9": {"W": w},
                                                                            "XM10": {"L": l}})
                        for w in (0.42, 0.55) for l in (0.15, 0.32)]),
    "schmitt_buf_hl": ("thresholds",
                       [(f"p feedback long device L {l} um", {"XM7": {"L": l}}) for l in (0.15, 0.25, 0.32)]),
}


CHOSEN = {
    "fa_ptl8": "x1 A-passing 13 x 0.8 um, carry 8 + 8, the widest window: the extraction raises the carry's low by "
               "about 20 mV (0.187 V at tt in avens_s8), so a smaller carry's low would sit at schmitt_buf_lh's VIL "
               "(0.219 V) and switch it too late in the vector; CIN on the second XOR's supply port, three fingers "
               "each. The carry's low needs x1's low near 0.1 V: x1 gates the carry pfet",
    "fa_ptl6": "the first-release devices (nfet 0.42 um, pfet 0.8 um): no sizing brings a level within the band "
               "or leaves a window to restore",
    "xor_3t": "A-passing 9 x 0.8 um, pass 3 x 0.8 um (the extraction adds about 17 mV to the low: 0.091 V at tt)",
    "schmitt_buf_lh": "nfet 0.55 um, p feedback three 0.15 um devices: VIL must stay above the 8T carry's weak low "
                      "(about 0.19 V at tt after extraction) and VIH below its weak high (0.29 V) and gdi_f2's "
                      "(0.29 V); a long feedback device closes the hysteresis below 25 mV, a 0.42 um nfet moves "
                      "VIH up to 0.262 V at tt, closer to the carry's high",
    "schmitt_buf_hl": "L 0.32 um: the highest VIL, above gdi_f1's 0.14 V low with about 0.15 V to spare",
}


def _one(job):
    cell, kind, label, sizes, corner = job
    import hashlib
    tag = hashlib.sha1(repr((label, sorted(sizes.items(), key=str))).encode()).hexdigest()[:10]
    try:
        if kind.startswith("levels"):
            r = levels(cell, sizes, corner, tag)
            txt = ", ".join(f"{o} {lv['high']:.3f} / {lv['low']:.3f}" for o, lv in r["levels"].items())
            txt += f"; {'within' if r['ok'] else 'beyond'} the band; {r['energy_per_vector'] * 1e15:.0f} fJ/vector"
            if kind.endswith("restored"):
                txt += f"; restored {'rail to rail' if levels(cell, sizes, corner, tag, True)['ok'] else 'FAILS'}"
            return txt
        r = thresholds(cell, sizes, corner, tag)
        return f"VIH {r['vih']:.3f}, VIL {r['vil']:.3f}, width {r['width'] * 1000:.0f} mV"
    except AvensError as e:
        return f"no result: {str(e)[-80:]}"


def main(jobs=2):
    from concurrent.futures import ProcessPoolExecutor
    work = [(cell, kind, label, sizes, corner) for cell, (kind, cands) in SEARCHES.items()
            for label, sizes in cands for corner in CORNERS]
    with ProcessPoolExecutor(jobs) as ex:
        got = list(ex.map(_one, work))
    out = ["# Sizing bench", "",
           "Made by `make sizing` (`python -m avens sizing`; not run by CI). Schematic level: the cell's own",
           "xschem schematic with the devices resized, 0.5 fF on every internal node, the project's checks",
           "(every single-input transition from every state, 5 fF per output, the cell's stated period; the",
           "Schmitt ramp for thresholds), VDD 0.5 V, 25 C. The chosen sizes are drawn into the recipes and",
           "the schematics; their extracted results are in reports/status.md and reports/swing.md.", ""]
    for cell in SEARCHES:
        out += [f"## {cell}", "", "| candidate | tt | ss |", "|---|---|---|"]
        rows = {}
        for (c, _, label, _, corner), r in zip(work, got):
            if c == cell:
                rows.setdefault(label, {})[corner] = r
        out += [f"| {label} | {v.get('tt', '')} | {v.get('ss', '')} |" for label, v in rows.items()]
        out += ["", f"Chosen: {CHOSEN[cell]}.", ""]
    (ROOT / "reports" / "sizing.md").write_text("\n".join(out) + "\n")
    return 0
