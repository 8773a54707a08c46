"""The lowest supply at which a reduced-swing cell would pass (`make vdd`, not run by CI): per cell and
corner in avens_s8, on the extracted netlists of the main run, the same checks as the flow at another VDD
(every single-input transition from every state, the cell's period, 5 fF per output): raw levels within
20% of each rail, and, through the extracted Schmitt buffers the cell is restored by, rail to rail within
5%.  The search is a bisection on a 10 mV grid from 0.50 V to 1.80 V, which assumes the levels improve
with VDD; the result is simulated to pass and the step 10 mV below it to fail.  It writes reports/vdd.json,
which reports/swing.md reads."""
import json
from concurrent.futures import ProcessPoolExecutor

from . import AvensError, ROOT
from .cells import CELLS, function
from .checks import logic_sim
from .corners import PROOF as CORNERS
from .flow import cell_dir, restorers

LIB = "avens_s8"
LO, HI, STEP = 500, 1800, 10          # mV
OUT = ROOT / "reports" / "vdd.json"


def passes(cell, corner, mv, restored):
    fn = function(cell)
    d = cell_dir(cell, LIB)
    pex = d / "pex" / f"{LIB}__{cell}_pex.spice"
    if not pex.exists():
        raise AvensError(f"no extraction of {LIB}__{cell}: run the main job first")
    work = d / "vdd" / corner / f"{'r' if restored else 'raw'}{mv}"
    rs = restorers(fn, LIB, d / "restore") if restored else None
    return logic_sim(cell, LIB, fn, pex, work, corner, vdd=mv / 1000, restore=rs)["ok"]


def lowest(job):
    """The lowest VDD (mV) on the grid at which the check passes, or None up to HI."""
    cell, corner, restored = job
    ok = {}

    def test(mv):
        if mv not in ok:
            ok[mv] = passes(cell, corner, mv, restored)
        return ok[mv]
    if test(LO):
        return job, LO
    if not test(HI):
        return job, None
    lo, hi = LO, HI                       # fails at lo, passes at hi
    while hi - lo > STEP:
        mid = lo + (hi - lo) // (2 * STEP) * STEP
        lo, hi = (lo, mid) if test(mid) else (mid, hi)
    return job, hi                        # simulated: passes at hi, fails 10 mV below


def main(jobs=2):
    cells = [c for c in CELLS if function(c).get("swing") == "reduced"]
    work = [(c, k, r) for c in cells for k in CORNERS for r in (False, True)]
    with ProcessPoolExecutor(jobs) as ex:
        got = list(ex.map(lowest, work))
    data = {}
    for (cell, corner, restored), mv in got:
        data.setdefault(cell, {}).setdefault(corner, {})["restored" if restored else "raw"] = mv
    OUT.write_text(json.dumps({"lib": LIB, "grid_mV": [LO, HI, STEP], "lowest_mV": data}, indent=1) + "\n")
    return 0
