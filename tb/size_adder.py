"""Sizing bench for the transmission-gate adders (schematic level, no layout): the topology is written
here as a device list, each device sized by its role, and run through the library's own vector bench
(avens/checks.py::logic_sim: Gray vectors, 5 fF per output, combined models, 25 C) at 0.5 V.

    .venv/bin/python tb/size_adder.py fa_tgh21 --corner tt ss --set tgn=420 tgp=800
    .venv/bin/python tb/size_adder.py fa_tgh21 --ripple 4        # COUT -> CIN chained, 4 bits

Roles: invn/invp (inverters), tgn/tgp (transmission gates), stn/stp (stacks and single pass devices).
Widths in nm; L = 0.15 um."""
import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from avens.cells import function          # noqa: E402
from avens.checks import logic_sim        # noqa: E402

N, P = "n", "p"
# (type, drain, gate, source, role)
TOPO = {
    # TGA: Weste & Harris, CMOS VLSI Design 4e, sec. 11.2.1; Zhuang & Wu, IEEE JSSC 27(5) 1992: P = A^B by two TGs, SUM and COUT by TG muxes
    "fa_tg20": [
        (N, "A_b", "A", "VGND", "inv"), (P, "A_b", "A", "VPWR", "inv"),
        (N, "B_b", "B", "VGND", "inv"), (P, "B_b", "B", "VPWR", "inv"),
        (N, "C_b", "CIN", "VGND", "inv"), (P, "C_b", "CIN", "VPWR", "inv"),
        (N, "P_b", "P", "VGND", "inv"), (P, "P_b", "P", "VPWR", "inv"),
        (N, "P", "A", "B_b", "tg"), (P, "P", "A_b", "B_b", "tg"),          # A=1: P = !B
        (N, "P", "A_b", "B", "tg"), (P, "P", "A", "B", "tg"),              # A=0: P = B
        (N, "SUM", "P", "C_b", "tg"), (P, "SUM", "P_b", "C_b", "tg"),      # P=1: SUM = !CIN
        (N, "SUM", "P_b", "CIN", "tg"), (P, "SUM", "P", "CIN", "tg"),      # P=0: SUM = CIN
        (N, "COUT", "P", "CIN", "tg"), (P, "COUT", "P_b", "CIN", "tg"),    # P=1: COUT = CIN
        (N, "COUT", "P_b", "A", "tg"), (P, "COUT", "P", "A", "tg"),        # P=0: COUT = A
    ],
    # hybrid: A, B only on gates (static 10T XOR2: n1 = NOR(A,B), x = AOI21(A.B, n1) = A^B), xn = !x;
    # SUM = x ^ CIN: a TG (x=0: CIN) and an inverter of CIN powered by x/xn (x=1: !CIN);
    # COUT = x ? CIN (TG) : A=B, pulled down by n1 (A=B=0), up by x=0 and n1=0 in series (A=B=1)
    "fa_tgh21": [
        (P, "n1", "B", "m0", "st"), (P, "m0", "A", "VPWR", "st"),
        (N, "n1", "B", "VGND", "st"), (N, "n1", "A", "VGND", "st"),
        (N, "x", "n1", "VGND", "st"), (N, "x", "A", "mx", "st"), (N, "mx", "B", "VGND", "st"),
        (P, "x", "n1", "ma", "st"), (P, "ma", "A", "VPWR", "st"), (P, "ma", "B", "VPWR", "st"),
        (N, "xn", "x", "VGND", "inv"), (P, "xn", "x", "VPWR", "inv"),
        (N, "SUM", "xn", "CIN", "tg"), (P, "SUM", "x", "CIN", "tg"),       # x=0: SUM = CIN
        (N, "SUM", "CIN", "xn", "st"), (P, "SUM", "CIN", "x", "st"),       # x=1: SUM = !CIN
        (N, "COUT", "x", "CIN", "tg"), (P, "COUT", "xn", "CIN", "tg"),     # x=1: COUT = CIN
        (N, "COUT", "n1", "VGND", "st"),                                  # A=B=0
        (P, "COUT", "n1", "mc", "st"), (P, "mc", "x", "VPWR", "st"),      # A=B=1
    ],
}
PORTS = "A B CIN SUM COUT VPWR VGND VPB VNB"


def subckt(cell, w, name=None):
    lines = [f".subckt {name or cell} {PORTS}"]
    for k, (t, d, g, s, role) in enumerate(TOPO[cell]):
        wd = w[role + t]
        model, body = ("nfet_01v8_lvt", "VNB") if t == N else ("pfet_01v8", "VPB")
        lines.append(f"XM{k} {d} {g} {s} {body} sky130_fd_pr__{model} L=0.15 W={wd / 1000:g} nf=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def ripple(cell, w, bits):
    """bits adders, COUT(i) -> CIN(i+1); pins A B CIN SUM COUT are bit 0's A/B, the first CIN, the last SUM
    and COUT; all A's tied and all B's tied so that A^B = 1 sets the whole chain to propagate."""
    text = subckt(cell, w, name=f"{cell}_bit")
    text += f".subckt {cell} {PORTS}\n"
    for i in range(bits):
        ci = "CIN" if i == 0 else f"c{i}"
        co = "COUT" if i == bits - 1 else f"c{i + 1}"
        s = "SUM" if i == bits - 1 else f"s{i}"
        text += f"X{i} A B {ci} {s} {co} VPWR VGND VPB VNB {cell}_bit\n"
        if i < bits - 1:
            text += f"CS{i} {s} 0 5f\nCC{i} {co} 0 2f\n"
    return text + ".ends\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell", choices=sorted(TOPO))
    ap.add_argument("--corner", nargs="+", default=["tt", "ss"])
    ap.add_argument("--set", nargs="*", default=[])
    ap.add_argument("--ripple", type=int, default=0)
    ap.add_argument("--period", nargs=2, type=float, default=None, help="tt ss vector period, s")
    a = ap.parse_args()
    w = {"invn": 420, "invp": 420, "tgn": 420, "tgp": 420, "stn": 420, "stp": 420}    # chosen sizes
    for kv in a.set:
        k, v = kv.split("=")
        w[k] = int(v)
    fn = function(a.cell) if a.cell in __import__("avens.cells", fromlist=["FUNCTION"]).FUNCTION else \
        {"inputs": ["A", "B", "CIN"], "outputs": ["SUM", "COUT"], "check": "logic", "adder": True,
         "period": {"tt": 2e-6, "ss": 20e-6}}
    fn = dict(fn)
    if a.period:
        fn["period"] = {"tt": a.period[0], "ss": a.period[1]}
    d = Path(tempfile.mkdtemp(prefix="size_"))
    net = d / f"{a.cell}.spice"
    net.write_text(ripple(a.cell, w, a.ripple) if a.ripple else subckt(a.cell, w))
    for c in a.corner:
        r = logic_sim(a.cell, "sch", fn, net, d / c, c, top=a.cell)
        lv = {o: (round(v["low"], 4), round(v["high"], 4)) for o, v in r["levels"].items()}
        print(f"{a.cell}{' ripple' + str(a.ripple) if a.ripple else ''} {c} T={r['period']:g}: ok={r['ok']} "
              f"levels(low,high)={lv} delay={r['delay'] * 1e9:.1f} ns ({r['arc']}) "
              f"E={r['energy_per_vector'] * 1e15:.3f} fJ  {w}")
        for o in ("SUM", "COUT"):
            ds = [a for a in r["arcs"] if a[3] == o and a[0] is not None]
            if ds:
                wa = max(ds, key=lambda a: a[0])
                print(f"    worst to {o}: {wa[0] * 1e9:.1f} ns ({wa[1]}{'r' if wa[2] else 'f'})")
        for f in r["fails"][:4]:
            if a.ripple and "SUM=" in f:
                continue        # the last bit's SUM is not the 1-bit model in a ripple; COUT and levels are judged
            print("   ", f)


if __name__ == "__main__":
    main()
