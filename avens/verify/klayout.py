"""KLayout with the kit's sky130A_mr.drc deck (feol, beol, offgrid, floating_met)."""
import re
from collections import Counter
from pathlib import Path

from .. import AvensError
from ._run import pdk_root, run, tail


def drc(gds, top, workdir):
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    report = workdir / f"klayout_{top}.lyrdb"
    if report.exists():
        report.unlink()
    deck = pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    out, _ = run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                  "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                  "-rd", "floating_met=1"], workdir, workdir / f"klayout_{top}.log")
    if not report.exists():
        raise AvensError(f"klayout DRC of {top} wrote no report: {tail(out)}")
    text = report.read_text()
    items = re.findall(r"<item>.*?</item>", text, re.S)
    cats = Counter(re.search(r"<category>'?([^<']*)'?</category>", i).group(1) for i in items)
    return {"count": len(items), "why": dict(cats)}
