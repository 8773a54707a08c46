"""ngspice: run a bench, parse its .meas results, echoed values and wrdata waveform."""
import math
import os
import re
from pathlib import Path

from .. import AvensError
from ._run import report_error, report_text, run


FET_ONLY = ("parameters_", "models_global.spice", "models_fet.spice")


def fet_models(lib_path, corner):
    """build/models/sky130_<corner>.lib: the corner section of the kit's combined library with only the
    includes the MOSFET models need (their parameters and models_global/models_fet, by absolute path
    into the kit; nothing is copied).  The BJT, diode, resistor, capacitor and legacy discrete models
    are left out: every netlist here holds only fets, R and C, and loading them took 6 of the 8 s of a
    run (tests/test_tech.py checks that both give the same result)."""
    from .. import ROOT
    lib_path = Path(lib_path)
    text = lib_path.read_text()
    m = re.search(rf"^\.lib {re.escape(corner)}\s*\n(.*?)^\.endl", text, re.M | re.S)
    if not m:
        raise AvensError(f"{lib_path.name} has no corner {corner!r}")
    keep = []
    for line in m.group(1).splitlines():
        inc = re.match(r"\s*\.include\s+(\S+)", line)
        if inc:
            if Path(inc.group(1)).name.startswith(FET_ONLY):
                keep.append(f".include {(lib_path.parent / inc.group(1)).resolve()}")
        elif line.strip():
            keep.append(line)
    out = ROOT / "build" / "models" / f"sky130_{corner}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    body = f".lib {corner}\n" + "\n".join(keep) + f"\n.endl {corner}\n"
    if not out.exists() or out.read_text() != body:
        tmp = out.with_suffix(f".{os.getpid()}")
        tmp.write_text(body)
        tmp.replace(out)                        # atomic: runs under make -j read it at once
    return out


def simulate(deck_text, workdir, name, full_models=False):
    """Run a deck; a `.lib <kit>/combined/sky130.lib.spice <corner>` line is pointed at fet_models()
    unless full_models."""
    if not full_models:
        deck_text = re.sub(r"(?m)^\.lib\s+(\S*/combined/sky130\.lib\.spice)\s+(\w+)\s*$",
                           lambda m: f".lib {fet_models(m.group(1), m.group(2))} {m.group(2)}", deck_text)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    # num_threads=1: ngspice's OpenMP threads spin against each other when make runs several
    # simulations at once (two runs on two cores took 13x longer each)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = workdir / f"{name}.spice"
    deck.write_text(deck_text)
    out, _ = run(["ngspice", "-b", deck.name], workdir, workdir / f"{name}.log")
    return read_log(workdir / f"{name}.log", deck), out


ERROR = re.compile(r"(?i)^\s*error|singular matrix|timestep too small|no such vector")
FAILED = re.compile(r"(?i)meas.*fail")              # "Error: measure ... failed", " .meas tran ... failed!"
# ngspice -b's last words: its statistics, a `quit`'s farewell, or its note after a .control run
END = re.compile(r"\s*(Total elapsed time|ngspice(-\S+)? done|Note: Simulation executed from \.control section)")
CONTROL_BLOCK = ("if", "while", "repeat", "dowhile", "foreach")


def measures(deck_text):
    """The names (lower case) of the measurements a deck always makes: every `.meas`/`.measure` of the netlist
    and every `meas`/`measure` of its .control section outside a loop or condition (one inside may never run:
    a bisection's measurement of an instance already resolved)."""
    names, control, depth = [], False, 0
    for line in deck_text.lower().splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0] == ".control":
            control, depth = True, 0
        elif f[0] == ".endc":
            control = False
        elif control and f[0] in CONTROL_BLOCK:
            depth += 1
        elif control and f[0] == "end":
            depth -= 1
        elif len(f) > 2 and (f[0] in (".meas", ".measure") if not control else f[0] in ("meas", "measure") and not depth):
            names.append(f[2])
    return names


def read_log(log, deck):
    """{measure: value} of an ngspice -b log (`name = value` lines, lower-case names), checked against its
    deck (measures()): the run ended (END), printed no error or failed measurement, and printed every
    measurement the deck always makes, each time with a number.  Otherwise one AvensError line naming the
    log, never a partial result (a caller's KeyError)."""
    out = report_text(log, "ngspice")
    lines = out.splitlines()
    errs = [l for l in lines if ERROR.search(l)] or [l for l in lines if FAILED.search(l)]
    if errs:
        raise report_error("ngspice", log, errs[0].strip())
    if not any(END.match(l) for l in lines):
        raise report_error("ngspice", log, "the run has no end (the log is cut short)")
    meas, unreadable = {}, {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", out, re.M):
        key = m.group(1).lower()
        try:
            v = float(m.group(2))
        except ValueError:
            v = math.nan
        if math.isfinite(v):
            meas[key] = v
        else:
            unreadable[key] = m.group(2)
    for name in measures(report_text(deck, "ngspice")):
        if name in unreadable or name not in meas:
            why = f"unreadable value {unreadable[name]!r}" if name in unreadable else "no value"
            raise report_error("ngspice", log, f"measurement {name} of {Path(deck).name}: {why}")
    return meas


def read_echo(text, tag, log):
    """The numbers after each `echo <tag> ...` line a run printed (text: its output; log: its log, named in an
    error), one list per line, in order.  A field that is no finite number (ngspice's nan, a line cut short) is
    one AvensError line naming the log; how many lines there must be is the caller's to check."""
    rows = []
    for line in text.splitlines():
        f = line.split()
        if not f or f[0] != tag:
            continue
        try:
            vals = [float(x) for x in f[1:]]
        except ValueError:
            raise report_error("ngspice", log, f"unreadable {tag} line: {line.strip()[:100]}") from None
        if not vals or not all(math.isfinite(v) for v in vals):
            raise report_error("ngspice", log, f"{tag} line without finite numbers: {line.strip()[:100]}")
        rows.append(vals)
    return rows


def read_wave(path, stop=None):
    """{vector: values} of a wrdata file written with wr_singlescale and wr_vecnames: a header of names, then
    one row of numbers per time point, the file ending with its last row's newline; with stop (s), the last
    time point must reach it.  A file missing, empty, cut short (a row not ended or of another length, short
    of stop), or with a value that is not a finite number is one AvensError line naming it."""
    text = report_text(path, "ngspice")
    lines = text.split("\n")
    names = [n.lower() for n in lines[0].split()]
    if not names or names[0] != "time" or len(lines) < 3 or lines[-1] != "":
        raise report_error("ngspice", path, "waveform without its header, rows or last newline (cut short?)")
    cols = {n: [] for n in names}
    for k, l in enumerate(lines[1:-1], 2):
        v = l.split()
        if len(v) != len(names):
            raise report_error("ngspice", path, f"line {k} has {len(v)} values for {len(names)} vectors")
        for n, x in zip(names, v):
            try:
                cols[n].append(float(x))
            except ValueError:
                raise report_error("ngspice", path, f"line {k}: {x!r} is not a number") from None
            if not math.isfinite(cols[n][-1]):
                raise report_error("ngspice", path, f"line {k}: {n} is {x}")
    # wrdata prints 9 significant digits: a run that reached stop ends within 5e-9 of it
    if stop is not None and cols["time"][-1] < stop * (1 - 1e-8):
        raise report_error("ngspice", path, f"ends at {cols['time'][-1]:g} s, short of {stop:g} s (cut short)")
    return cols
