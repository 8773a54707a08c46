"""OpenSTA: worst setup and hold slack of a netlist against a Liberty corner, under an SDC written from the
block's constraints (flow/constraints.toml, one corner's table)."""
import re
from pathlib import Path

from ._run import report_error, report_text, run, tail

DONE = "AVENS_STA_DONE"                  # the script's last line: a log without it is cut short
SUPPLY_PORTS = ("VPWR", "VGND")          # the routed netlist's supply ports: neither timed nor wired with RC


def _n(x):
    return f"{float(x):.10g}"


def sdc(c, clock_port=None):
    """The SDC text of one corner's constraints c (a [corner.X] table of flow/constraints.toml), in the
    Liberty's units (ns, fF): a clock of c's period on clock_port rising and falling at c's fractions of it
    (a virtual clock of the same waveform for a combinational block), its tree propagated, the stated clock
    uncertainty and timing derates, c's input transition on every input (the clock port too), inputs
    launched and outputs captured at c's clock edge with c's delays, c's load on every output."""
    per = c["period_us"] * 1e3
    wave = f"{{{_n(c['clock_rise_fraction'] * per)} {_n(c['clock_fall_fraction'] * per)}}}"
    edge = {"fall": " -clock_fall", "rise": ""}[c["io_edge"]]
    L = ["# written by avens/verify/sta.py from flow/constraints.toml", "set_units -time ns -capacitance fF",
         f"create_clock -name clk -period {_n(per)} -waveform {wave}" + (f" [get_ports {clock_port}]" if clock_port else "")]
    if c["propagated_clock"] and clock_port:
        L.append("set_propagated_clock [all_clocks]")
    L += [f"set_clock_uncertainty -setup {_n(c['clock_uncertainty_ns'])} [get_clocks clk]",
          f"set_clock_uncertainty -hold {_n(c['clock_uncertainty_ns'])} [get_clocks clk]",
          f"set_timing_derate -early {_n(c['derate_early'])}",
          f"set_timing_derate -late {_n(c['derate_late'])}",
          f"set_input_transition {_n(c['input_transition_ns'])} [all_inputs]",
          f"set_input_delay {_n(c['input_delay_ns'])} -clock clk{edge} [all_inputs{' -no_clocks' if clock_port else ''}]",
          f"set_output_delay {_n(c['output_delay_ns'])} -clock clk{edge} [all_outputs]",
          f"set_load {_n(c['load_ff'])} [all_outputs]"]
    return "\n".join(L) + "\n"


def write_sdc(c, path, clock_port=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sdc(c, clock_port))
    return path


def check(netlist, top, liberty, constraints, workdir, spef=None, clock_port=None, tag="sta"):
    """Time netlist with the Liberty under one corner's constraints (flow/constraints.toml [corner.X]),
    written as workdir/<tag>.sdc and read by OpenSTA (read_sdc), wire parasitics from spef.
    Returns {'setup_ns', 'hold_ns', 'arrival_ns', 'unconstrained': [endpoints], 'unannotated': [signal drivers
    OpenSTA found no or partial parasitics for] (with spef: raises unless empty), 'borrow_ns': [actual, max] when the worst setup path ends at
    a latch that borrows time, else None, 'ff_setup_ns': the worst setup slack at an edge-triggered
    flip-flop (with a clock port), 'sdc', 'spef', 'log'}."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sdc_path = write_sdc(constraints, workdir / f"{tag}.sdc", clock_port)
    script = (f"read_liberty {Path(liberty).resolve()}\nread_verilog {Path(netlist).resolve()}\nlink_design {top}\n"
              + (f"read_spef {Path(spef).resolve()}\n" if spef else "") + f"read_sdc {sdc_path}\n"
              + ("puts AVENS_ANNOTATION\nreport_parasitic_annotation -report_unannotated\nputs AVENS_ANNOTATION_END\n" if spef else "") +
              "puts \"AVENS_SETUP [sta::worst_slack_cmd max]\"\nputs \"AVENS_HOLD [sta::worst_slack_cmd min]\"\n"
              + ("puts AVENS_FF_SETUP\nreport_checks -path_delay max -to [all_registers -edge_triggered -data_pins] "
                 "-format end\n" if clock_port else "") +
              "report_checks -path_delay max -format full\nreport_checks -path_delay min -format full\ncheck_setup -verbose -unconstrained_endpoints\n"
              f"puts {DONE}\n")
    tcl = workdir / f"{tag}.tcl"
    tcl.write_text(script)
    log = workdir / f"{tag}.log"
    run(["sta", "-no_init", "-exit", str(tcl)], workdir, log, timeout=600)
    return {**read_log(log, top, spef, clock_port), "sdc": str(sdc_path),
            "spef": str(Path(spef).resolve()) if spef else None, "log": str(log)}


def _num(log, top, what, x):
    try:
        return float(x)
    except ValueError:
        raise report_error("OpenSTA", log, f"{top}: unreadable {what} {x!r}") from None


def read_log(log, top, spef=None, clock_port=None):
    """The figures of an OpenSTA log written by check()'s script: {'setup_ns', 'hold_ns', 'arrival_ns',
    'unconstrained', 'unannotated', 'ff_setup_ns', 'borrow_ns'} (check()).  A log missing, with an error, cut
    short (no end line: the flip-flops' slack and the borrow come before it), without its slack lines or with an
    unreadable number is one AvensError line naming it, never a slack."""
    text = report_text(log, "OpenSTA")
    errors = [l for l in text.splitlines() if re.match(r"(Error|\[ERROR)", l)]
    setup, hold = re.search(r"^AVENS_SETUP (\S+)", text, re.M), re.search(r"^AVENS_HOLD (\S+)", text, re.M)
    if errors or not setup or not hold:
        raise report_error("OpenSTA", log, f"{top}: {errors[0] if errors else 'no slack lines: ' + tail(text)}")
    if DONE not in text.splitlines():
        raise report_error("OpenSTA", log, f"{top}: no {DONE} line (the log is cut short)")
    unannotated = None
    if spef:
        ann = re.search(r"^AVENS_ANNOTATION\n(.*?)^AVENS_ANNOTATION_END", text, re.M | re.S)
        m = ann and re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)Found (\d+) partially unannotated "
                              r"drivers\.\n((?: \S+\n)*)", ann.group(1))
        if not m or len(m.group(2).split()) != int(m.group(1)) or len(m.group(4).split()) != int(m.group(3)):
            raise report_error("OpenSTA", log, f"{top}: no parasitic annotation report for {Path(spef).name}: "
                                               f"{tail(ann.group(1) if ann else text)}")
        # every signal driver has its wire's parasitics (the supply ports have none to have)
        unannotated = [d for d in m.group(2).split() + m.group(4).split() if d not in SUPPLY_PORTS]
        if unannotated:
            raise report_error("OpenSTA", log, f"{top}: {len(unannotated)} drivers without parasitics in "
                                               f"{Path(spef).name}: {' '.join(unannotated[:5])}")
    num = lambda what, x: _num(log, top, what, x)              # noqa: E731
    arrival = re.search(r"^\s*(\S+)\s+data arrival time", text, re.M)
    unc = re.search(r"There are \d+ unconstrained endpoints\.\n((?:  \S+\n)*)", text)
    unc = [e for e in (unc.group(1).split() if unc else []) if e not in SUPPLY_PORTS]
    ff = None
    if clock_port:          # the flip-flops' endpoint table (no table: no flip-flop)
        sec = re.search(r"^AVENS_FF_SETUP\n(.*?)(?=^Startpoint:|^" + DONE + ")", text, re.M | re.S)
        if not sec:
            raise report_error("OpenSTA", log, f"{top}: no AVENS_FF_SETUP section")
        rows = re.findall(r"^\S+ \(\S+\)\s+\S+\s+\S+\s+(\S+) \(", sec.group(1), re.M)
        if rows:
            ff = num("flip-flop slack", rows[0])
        elif "-----" in sec.group(1):
            raise report_error("OpenSTA", log, f"{top}: the flip-flops' slack table has no readable row")
    borrow = re.search(r"^max time borrow\s+(\S+)\s*\nactual time borrow\s+(\S+)", text, re.M)
    if not borrow and re.search(r"^(max|actual) time borrow", text, re.M):
        raise report_error("OpenSTA", log, f"{top}: unreadable time borrow lines")
    return {"setup_ns": num("setup slack", setup.group(1)) * 1e9, "hold_ns": num("hold slack", hold.group(1)) * 1e9,
            "arrival_ns": num("arrival", arrival.group(1)) if arrival else None,       # sta reports s above, ns here
            "unconstrained": unc, "unannotated": unannotated,
            "ff_setup_ns": ff,                                        # the flip-flops' worst setup slack alone
            "borrow_ns": [num("borrow", borrow.group(2)), num("max borrow", borrow.group(1))] if borrow else None}


def read_path(log, frm, to):
    """The arrival (ns) of the one path a stack's OpenSTA log reports (avens/stack.py sta: report_checks -from
    frm -to to), or None when OpenSTA found no path.  A log missing, with a warning or an error, of another path,
    cut short before its arrival or with an unreadable one is one AvensError line naming it."""
    text = report_text(log, "OpenSTA")
    bad = re.findall(r"(?im)^\s*(?:warning|error).*$", text)
    if bad:
        raise report_error("OpenSTA", log, bad[0])
    if "No paths found." in text:
        return None
    start, end = re.search(r"^Startpoint: (\S+)", text, re.M), re.search(r"^Endpoint: (\S+)", text, re.M)
    if not start or not end or (start.group(1), end.group(1)) != (frm, to):
        raise report_error("OpenSTA", log, f"no path {frm} -> {to} reported: {tail(text)}")
    m = re.search(r"^\s*(\S+)\s+data arrival time", text, re.M)
    if not m:
        raise report_error("OpenSTA", log, f"path {frm} -> {to} without its arrival (cut short?)")
    return _num(log, f"{frm} -> {to}", "arrival", m.group(1))
