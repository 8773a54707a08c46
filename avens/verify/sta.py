"""OpenSTA: worst setup and hold slack of a netlist against a Liberty corner."""
import re
from pathlib import Path

from .. import AvensError
from ._run import run, tail


def check(netlist, top, liberty, period_ns, workdir, spef=None, clock_port=None, load_ff=5.0, tag="sta"):
    """Time netlist with the Liberty: a clock of period_ns on clock_port (rising at half the period; inputs
    launched and outputs captured at its falling edge), or a virtual clock for a combinational block
    (inputs launched and outputs captured at its edges), load_ff on every output,
    wire parasitics from spef.  Returns {'setup_ns', 'hold_ns', 'arrival_ns', 'unconstrained': [endpoints],
    'borrow_ns': [actual, max] when the worst setup path ends at a latch that borrows time, else None,
    'ff_setup_ns': the worst setup slack at an edge-triggered flip-flop (with a clock port)}."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    # a real clock rises at half the period and falls at its end: the inputs change and the outputs are
    # read at the falling edge (the block's simulation), the clock tree's delays propagated
    clk = (f"create_clock -name clk -period {period_ns} -waveform {{{period_ns / 2} {period_ns}}} "
           f"[get_ports {clock_port}]\nset_propagated_clock [all_clocks]\n"
           "set ins [all_inputs -no_clocks]\nset edge -clock_fall\n"
           if clock_port else f"create_clock -name clk -period {period_ns}\nset ins [all_inputs]\nset edge {{}}\n")
    script = (f"read_liberty {Path(liberty).resolve()}\nread_verilog {Path(netlist).resolve()}\nlink_design {top}\n"
              + (f"read_spef {Path(spef).resolve()}\n" if spef else "") + clk +
              "set_input_delay 0 -clock clk {*}$edge $ins\nset_output_delay 0 -clock clk {*}$edge [all_outputs]\n"
              f"set_load {load_ff} [all_outputs]\n"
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
    arrival = re.search(r"^\s*([-\d.]+)\s+data arrival time", log, re.M)
    unc = re.search(r"There are \d+ unconstrained endpoints\.\n((?:  \S+\n)*)", log)
    unc = [e for e in (unc.group(1).split() if unc else []) if e not in ("VPWR", "VGND")]   # the supply ports
    ff = re.search(r"^AVENS_FF_SETUP\n.*?^\S+ \(\S+\)\s+[-\d.]+\s+[-\d.]+\s+([-\d.]+) \(", log, re.M | re.S)
    borrow = re.search(r"^max time borrow\s+([-\d.]+)\s*\nactual time borrow\s+([-\d.]+)", log, re.M)
    return {"setup_ns": float(setup.group(1)) * 1e9, "hold_ns": float(hold.group(1)) * 1e9,     # sta reports s
            "arrival_ns": float(arrival.group(1)) if arrival else None,
            "unconstrained": unc,
            "ff_setup_ns": float(ff.group(1)) if ff else None,       # the flip-flops' worst setup slack alone
            "borrow_ns": [float(borrow.group(2)), float(borrow.group(1))] if borrow else None,   # [actual, max]
            "log": str(workdir / f"{tag}.log")}
