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
    (workdir / "tb_model.v").write_text(tb)
    out, _ = run(["iverilog", "-o", "tb_model.vvp", "tb_model.v", str(model)], workdir, workdir / "iverilog.log")
    if not (workdir / "tb_model.vvp").exists():
        raise AvensError(f"iverilog failed on {model.name}: {tail(out)}")
    out, _ = run(["vvp", "-n", "tb_model.vvp"], workdir, workdir / "vvp.log")
    rows = [l.split()[1:] for l in out.splitlines() if l.startswith("VEC")]
    if len(rows) != len(vectors):
        raise AvensError(f"model {model.name} printed {len(rows)} of {len(vectors)} vectors: {tail(out)}")
    return [{o: (int(x) if x in "01" else x) for o, x in zip(outputs, r)} for r in rows]
