"""OpenROAD reaches every signal pin of every cell of every library (SPEC 4.1; the goal libraries too, whose
LEF is shipped): pin access on the committed LEF finds at least two access points on each pin, the cell
placed N and FS."""
import re

import pytest

from avens.cells import CELLS, function
from avens.slices import ALL, SLICES
from avens.export import lef
from avens.verify import openroad


@pytest.fixture(scope="module")
def access(tmp_path_factory):
    """The counts of this build's `python -m avens pinaccess` run (make runs it on the regenerated LEF, make
    test on the committed one) if it is not older than the LEF, else a run of its own."""
    saved = {lib: openroad.access_path(lib) for lib in ALL}
    if all(p.exists() and p.stat().st_mtime >= lef.path(lib).stat().st_mtime for lib, p in saved.items()):
        return {lib: openroad.load_access(lib) for lib in ALL}
    return openroad.pin_access(list(ALL), tmp_path_factory.mktemp("pinaccess"))


def test_every_pin_is_measured(access):
    for lib in ALL:
        for cell in CELLS:
            fn = function(cell)
            got = access[lib][f"{lib}__{cell}"]
            assert set(got) == {(o, p) for o in openroad.ORIENTS for p in fn["inputs"] + fn["outputs"]}, f"{lib}__{cell}"


@pytest.mark.parametrize("lib", list(SLICES))
def test_a_pin_without_access_fails_its_cell(access, lib):
    """A cell with a pin OpenROAD reaches at fewer than two points (the build's counts, `access`) fails in
    reports/status.md with that pin named (the build's run of `python -m avens pinaccess`), and a cell
    whose pins are all reached is not failed for pin access."""
    from avens import ROOT
    short = openroad.short_pins(access[lib])
    status = (ROOT / "reports" / "status.md").read_text()
    for cell in CELLS:
        row = next(l for l in status.splitlines() if l.startswith(f"| {lib} | {cell} |"))
        col = row.split(" | ")[6]
        miss = short.get(f"{lib}__{cell}", [])
        if miss:
            assert "**FAIL**" in row.split(" | ")[2] and all(m.split(":")[0] in col for m in miss), row
        else:
            assert col == "ok", row


def test_harness_sees_a_covered_pin(tmp_path):
    """A met1 OBS over the whole of inv_1 leaves its pins no access: the harness reports them, not an error."""
    text = lef.path("avens_s8").read_text()
    m = "avens_s8__inv_1"
    body = re.search(rf"^MACRO {m}\n.*?^END {m}$", text, re.M | re.S).group(0)
    w, h = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body).groups()
    cover = f"  OBS\n      LAYER met1 ;\n        RECT 0.000 0.000 {w} {h} ;\n  END\n"
    body2 = re.sub(r"^  OBS\n.*?^  END\n", "", body, flags=re.M | re.S).replace(f"END {m}", cover + f"END {m}")
    bad = tmp_path / "covered.lef"
    bad.write_text(text.replace(body, body2))
    got = openroad.pin_access(["avens_s8"], tmp_path / "run", lef_paths={"avens_s8": bad})["avens_s8"][m]
    assert got == {(o, p): 0 for o in openroad.ORIENTS for p in ("A", "Y")}, got
