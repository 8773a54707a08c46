"""Yosys: synthesis of RTL onto a slice library's Liberty (abc -liberty)."""
import json
import re
from pathlib import Path

from .. import AvensError
from ._run import run, tail


def synth(sources, top, liberty, workdir):
    """Map the Verilog sources (top) onto the cells of a Liberty file; cells the sources instantiate
    by name are kept.  Returns (netlist .v, netlist .json, {cell: count})."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    v, js = workdir / f"{top}_synth.v", workdir / f"{top}_synth.json"
    for p in (v, js):
        p.unlink(missing_ok=True)
    lib = Path(liberty).resolve()
    script = (f"read_liberty -lib {lib}; " + "".join(f"read_verilog {Path(s).resolve()}; " for s in sources) +
              f"synth -top {top} -flatten; dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean -purge; "
              f"check -assert; stat -liberty {lib}; write_verilog -noattr -noexpr -nohex -nodec {v}; write_json {js}")
    log, rc = run(["yosys", "-p", script], workdir, workdir / "yosys.log", timeout=600)
    if rc or not v.exists():
        errs = [l for l in log.splitlines() if re.search(r"ERROR|Error", l)]
        raise AvensError(f"yosys on {top} failed (exit {rc}): {errs[0] if errs else tail(log)}")
    mod = json.loads(js.read_text())["modules"][top]
    counts = {}
    for c in mod["cells"].values():
        counts[c["type"]] = counts.get(c["type"], 0) + 1
    return v, js, counts


def to_json(netlist, top, liberty, workdir):
    """A gate-level Verilog netlist (the routed block, its clock tree included) as Yosys JSON, the
    Liberty's cells as black boxes."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    js = workdir / f"{Path(netlist).stem}.json"
    js.unlink(missing_ok=True)
    script = (f"read_liberty -lib {Path(liberty).resolve()}; read_verilog {Path(netlist).resolve()}; "
              f"hierarchy -top {top}; write_json {js}")
    log, rc = run(["yosys", "-p", script], workdir, workdir / "yosys_json.log", timeout=600)
    if rc or not js.exists():
        errs = [l for l in log.splitlines() if re.search(r"ERROR|Error", l)]
        raise AvensError(f"yosys reading {Path(netlist).name} failed (exit {rc}): {errs[0] if errs else tail(log)}")
    return js
