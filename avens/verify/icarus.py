"""Icarus Verilog: run a cell's model on the vectors and return its outputs per vector."""
from pathlib import Path

from .. import AvensError, ROOT
from ._run import run, tail


def expected(cell, inputs, outputs, vectors, workdir, model=None):
    """vectors: list of dicts input -> 0/1. Returns list of dicts output -> 0/1/'x'/'z'."""
    model = Path(model) if model else ROOT / "models" / f"{cell}.v"
    if not model.exists():
        raise AvensError(f"no Verilog model {model.name}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    regs = "".join(f"  reg {i};\n" for i in inputs)
    wires = "".join(f"  wire {o};\n" for o in outputs)
    conns = ", ".join(f".{p}({p})" for p in list(inputs) + list(outputs))
    steps = ""
    for v in vectors:
        steps += "    " + " ".join(f"{i} = 1'b{v[i]};" for i in inputs) + " #1;\n"
        steps += '    $display("VEC' + "".join(" %b" for _ in outputs) + '"' + "".join(f", {o}" for o in outputs) + ");\n"
    tb = f"`timescale 1ns/1ps\nmodule tb;\n{regs}{wires}  {cell} dut({conns});\n  initial begin\n{steps}    $finish;\n  end\nendmodule\n"
    rows = run_tb(tb, [model], workdir)
    if len(rows) != len(vectors):
        raise AvensError(f"model {model.name} printed {len(rows)} of {len(vectors)} vectors (see {workdir / 'vvp.log'})")
    return [{o: (int(x) if x in "01" else x) for o, x in zip(outputs, r)} for r in rows]


def run_tb(tb, sources, workdir):
    """Compile the testbench text with the sources and run it: the fields after each printed `VEC`."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb_model.v").write_text(tb)
    (workdir / "tb_model.vvp").unlink(missing_ok=True)
    out, _ = run(["iverilog", "-o", "tb_model.vvp", "tb_model.v", *map(str, sources)], workdir, workdir / "iverilog.log")
    if not (workdir / "tb_model.vvp").exists():
        raise AvensError(f"iverilog failed on {', '.join(Path(s).name for s in sources)}: {tail(out)}")
    out, _ = run(["vvp", "-n", "tb_model.vvp"], workdir, workdir / "vvp.log")
    return [l.split()[1:] for l in out.splitlines() if l.startswith("VEC")]
