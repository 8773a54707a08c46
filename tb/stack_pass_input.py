"""Why a transmission-gate adder's carry delay in a stack is not its Liberty arc (issue 14): bit 0 of the
extracted csa4 stack of an adder (after `python -m avens stack csa4_<adder> SLICE`), A0 = 1, B0 = 0 (the carry
propagates: COUT0 follows CIN0 through the adder's transmission gate), 5 fF on every output, CIN0 rising and
falling once, driven

  (a) by an ideal ramp, as the stack bench drives every stack input (0-100% in period/100: 20-80% in 0.6 of it);
  (b) through the extracted inv_2 of the slice whose input ramps so, as avens/characterize.py drives a
      pass-transistor input when it measures the Liberty arcs (the delay then runs from the pin, inv_2's output).

    .venv/bin/python tb/stack_pass_input.py fa_tg20 avens_s8 --corner tt ss

Prints the 50%-50% CIN0 -> COUT0 delays and the pin's own 20-80% transition of each; the Liberty arc the
stack's STA sums is (b)'s, the stack's simulation (a)'s (csa4) or, in rca4, one driven by the bit below's
transmission gate."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from avens import AvensError, ROOT                  # noqa: E402
from avens.cells import function                    # noqa: E402
from avens.checks import _cross, subckt_ports       # noqa: E402
from avens.compact import layout                    # noqa: E402
from avens.export.gds import write                  # noqa: E402
from avens.stack import stack_dir                   # noqa: E402
from avens.corners import model                     # noqa: E402
from avens.verify import magic, ngspice             # noqa: E402
from avens.verify._run import pdk_root              # noqa: E402

VDD = 0.5


def run(adder, lib, corner, work):
    work.mkdir(parents=True, exist_ok=True)
    stack = f"{lib}__csa4_{adder}"
    pex = stack_dir(f"csa4_{adder}", lib) / "pex" / f"{stack}_pex.spice"
    if not pex.exists():
        raise AvensError(f"no extraction of {stack}: run `python -m avens stack csa4_{adder} {lib}` first")
    inv = f"{lib}__inv_2"
    pex_inv = magic.extract(write([layout("inv_2", lib)], work / "inv_2.gds"), inv, work / "inv", parasitics=True)
    T = function(adder)["period"][corner]
    r = T / 100
    node = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd", "A0": "a", "B0": "0", "CIN0": "cin"}
    ports = subckt_ports(pex, stack)
    out = {}
    for mode in ("ideal", "inv_2"):
        up = f"PWL(0 0 {T / 4:.6g} 0 {T / 4 + r:.6g} {VDD} {3 * T / 4:.6g} {VDD} {3 * T / 4 + r:.6g} 0)"
        down = f"PWL(0 {VDD} {T / 4:.6g} {VDD} {T / 4 + r:.6g} 0 {3 * T / 4:.6g} 0 {3 * T / 4 + r:.6g} {VDD})"
        if mode == "ideal":
            drv = [f"VCIN cin 0 {up}"]
        else:
            m = {"A": "g", "Y": "cin", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
            drv = [f".include {pex_inv}", f"VG g 0 {down}",
                   "XDRV " + " ".join(m[p] for p in subckt_ports(pex_inv, inv)) + f" {inv}"]
        outs = [p for p in ports if p.startswith(("SUM", "COUT"))]
        deck = [f"* {stack} bit 0, CIN0 -> COUT0, {corner}, CIN0 driven: {mode}", f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {model(corner)}",
                f".include {pex}", ".option temp=25 tnom=25", ".option gmin=1e-15", ".option klu",
                f"VDD vpwr 0 {VDD}", "VSS vgnd 0 0", f"VA a 0 {VDD}", *drv,
                "XDUT " + " ".join(node.get(p, p.lower() if p in outs else "0") for p in ports) + f" {stack}",
                *[f"CL{o} {o.lower()} 0 5e-15" for o in outs],
                ".control", "set wr_singlescale", "set wr_vecnames", f"tran {T / 2000:.6g} {T:.6g} 0 {T / 2000:.6g}",
                f"wrdata {work / f'w_{corner}_{mode}.txt'} v(cin) v(cout0)", ".endc", ".end", ""]
        ngspice.simulate("\n".join(deck), work, f"{corner}_{mode}")
        w = ngspice.read_wave(work / f"w_{corner}_{mode}.txt")
        t, vi, vo = w["time"], w["v(cin)"], w["v(cout0)"]
        for edge, (a, b), (lo, hi) in (("rise", (T / 4, 3 * T / 4), (0.2, 0.8)), ("fall", (3 * T / 4, T), (0.8, 0.2))):
            d = _cross(t, vo, VDD / 2, a, b) - _cross(t, vi, VDD / 2, a, b)
            s = _cross(t, vi, hi * VDD, a, b) - _cross(t, vi, lo * VDD, a, b)
            out[(mode, edge)] = (d, s)
            print(f"{lib}__{adder} {corner} CIN0 by {mode:5s} {edge}: CIN0 -> COUT0 {d * 1e9:8.1f} ns, "
                  f"CIN0's own 20-80% {s * 1e9:7.1f} ns")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("adder")
    ap.add_argument("lib")
    ap.add_argument("--corner", nargs="+", default=["tt", "ss"])
    a = ap.parse_args()
    for c in a.corner:
        run(a.adder, a.lib, c, ROOT / "build" / "stacks" / "pass_input" / a.lib / a.adder)


if __name__ == "__main__":
    main()
