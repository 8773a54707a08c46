"""reports/devices.md: the on-currents behind the 0.5 V sizing rule, measured on the kit's models."""
from pathlib import Path
from string import Template

from . import AvensError, ROOT
from .corners import deck_args
from .verify import ngspice
from .verify._run import pdk_root


def on_currents(corner, vdds, work, w=0.42):
    """[(VDD, nfet_01v8_lvt current, pfet_01v8 current)] of one W x 0.15 um device each at |Vgs| = |Vds| = VDD."""
    deck = Template((ROOT / "tb/ion.spice").read_text()).substitute(pdk=pdk_root(), **deck_args(corner), w=w,
                                                                   vdds=" ".join(f"{v:g}" for v in vdds))
    _, out = ngspice.simulate(deck, work, f"ion_{corner}")
    found = ngspice.read_echo(out, "AVENS_ION", Path(work) / f"ion_{corner}.log")
    if len(found) != len(vdds) or any(len(r) != 3 for r in found):
        raise AvensError(f"ngspice printed {len(found)} of {len(vdds)} on-current lines at {corner}")
    return [(v, i_n, abs(i_p)) for v, i_n, i_p in found]


def measure(work=None):
    work = work or ROOT / "build" / "devices"
    return [(corner, v, i_n, i_p) for corner in ("tt", "ss") for v, i_n, i_p in on_currents(corner, (0.5, 1.8), work)]


def write(rows):
    out = ["# On-currents behind the sizing rule", "",
           "`python -m avens devices` (run by `make`): `tb/ion.spice`, W = 0.42 um, L = 0.15 um, 25 C,",
           "|Vgs| = |Vds| = VDD, the kit's `combined` models.", "",
           "| corner | VDD | nfet_01v8_lvt | pfet_01v8 | n/p |", "|---|---|---|---|---|"]
    for corner, v, i_n, i_p in rows:
        fmt = (lambda i: f"{i * 1e9:.1f} nA") if v < 1 else (lambda i: f"{i * 1e6:.1f} uA")
        out.append(f"| {corner} | {v} | {fmt(i_n)} | {fmt(i_p)} | {i_n / i_p:.2f} |")
    r = {(c, v): n / p for c, v, n, p in rows}
    pn = lambda c: 0.8 / 0.42 / r[(c, 0.5)]
    out += ["", "The sizing rule stated in the schematics: nfet W = 0.42 um and pfet W = 0.8 um. At 0.5 V that",
            f"gives a pfet {pn('tt'):.2f}x the current of its nfet at tt and {pn('ss'):.2f}x at ss.",
            f"The n/p ratio is {r[('tt', 0.5)]:.2f} (tt) and {r[('ss', 0.5)]:.2f} (ss) at 0.5 V, against "
            f"{r[('tt', 1.8)]:.2f} at 1.8 V. The 1.8 V habit of a pfet 2-3x its nfet would not fit the pfet row of",
            "the 2.72 um slice, and at 0.5 V it would buy less than the ratio suggests."]
    (ROOT / "reports" / "devices.md").write_text("\n".join(out) + "\n")
