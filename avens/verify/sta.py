"""OpenSTA: worst setup and hold slack of a netlist against a Liberty corner, under an SDC written from the
block's constraints (flow/constraints.toml, one corner's table)."""
import re
from pathlib import Path

from .. import AvensError
from ._run import run, tail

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
              "report_checks -path_delay max -format full\nreport_checks -path_delay min -format full\ncheck_setup -verbose -unconstrained_endpoints\n")
    tcl = workdir / f"{tag}.tcl"
    tcl.write_text(script)
    log, rc = run(["sta", "-no_init", "-exit", str(tcl)], workdir, workdir / f"{tag}.log", timeout=600)
    errors = [l for l in log.splitlines() if re.match(r"(Error|\[ERROR)", l)]
    setup, hold = re.search(r"AVENS_SETUP (\S+)", log), re.search(r"AVENS_HOLD (\S+)", log)
    if errors or not setup or not hold:
        raise AvensError(f"OpenSTA on {top} failed (exit {rc}): {errors[0] if errors else tail(log)}")
    unannotated = None
    if spef:
        ann = re.search(r"^AVENS_ANNOTATION\n(.*?)^AVENS_ANNOTATION_END", log, re.M | re.S)
        m = ann and re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)Found (\d+) partially unannotated "
                              r"drivers\.\n((?: \S+\n)*)", ann.group(1))
        if not m or len(m.group(2).split()) != int(m.group(1)) or len(m.group(4).split()) != int(m.group(3)):
            raise AvensError(f"OpenSTA on {top}: no parasitic annotation report for {Path(spef).name}: "
                             f"{tail(ann.group(1) if ann else log)}")
        # every signal driver has its wire's parasitics (the supply ports have none to have)
        unannotated = [d for d in m.group(2).split() + m.group(4).split() if d not in SUPPLY_PORTS]
        if unannotated:
            raise AvensError(f"OpenSTA on {top}: {len(unannotated)} drivers without parasitics in "
                             f"{Path(spef).name}: {' '.join(unannotated[:5])}")
    arrival = re.search(r"^\s*([-\d.]+)\s+data arrival time", log, re.M)
    unc = re.search(r"There are \d+ unconstrained endpoints\.\n((?:  \S+\n)*)", log)
    unc = [e for e in (unc.group(1).split() if unc else []) if e not in SUPPLY_PORTS]
    ff = re.search(r"^AVENS_FF_SETUP\n.*?^\S+ \(\S+\)\s+[-\d.]+\s+[-\d.]+\s+([-\d.]+) \(", log, re.M | re.S)
    borrow = re.search(r"^max time borrow\s+([-\d.]+)\s*\nactual time borrow\s+([-\d.]+)", log, re.M)
    return {"setup_ns": float(setup.group(1)) * 1e9, "hold_ns": float(hold.group(1)) * 1e9,     # sta reports s
            "arrival_ns": float(arrival.group(1)) if arrival else None,
            "unconstrained": unc, "unannotated": unannotated,
            "ff_setup_ns": float(ff.group(1)) if ff else None,       # the flip-flops' worst setup slack alone
            "borrow_ns": [float(borrow.group(2)), float(borrow.group(1))] if borrow else None,   # [actual, max]
            "sdc": str(sdc_path), "spef": str(Path(spef).resolve()) if spef else None,
            "log": str(workdir / f"{tag}.log")}
