"""Issue 42: the project's view checks (`python -m avens check-views`, avens/viewcheck.py) run in a damaged
copy of the tree must fail, naming the damaged file and cell; the copy undamaged passes.  A copy holds the
sources and the committed views, and build/ is a link to this build's (what the checks read; they write only
into their --work folder).  Each run needs seconds to a minute once the build exists: a bench result stands
for the Liberty text it measured, so only a damaged cell is benched again.

- The handed-over case (tests/fixtures/c-views-damage/damage.py, as given), each of its damages alone:
  (a) avens_s12n nand2_1's first cell_fall table halved (tt), (b) avens_s12 xor2's first cell_rise halved
  (tt 100 C), (c) the avens_s12n Verilog of maj3 made A & B & C, (d) avens_s10 maj3's first cell_rise halved
  (ss).
- Other inputs of the kind, in one copy, seeded (SEED): in every committed Liberty file one delay,
  transition or setup/hold table of one cell with timing halved or doubled, in every library's Verilog one module's output
  inverted, in every LEF one pin shape moved by one manufacturing grid step; each must be named."""
import os
import random
import re
import shutil
import subprocess
import sys

import pytest

from avens import ROOT
from avens.cells import CELLS, function
from avens.export.liberty import committed_files, dont_use
from avens.slices import ALL

CASE = ROOT / "tests" / "fixtures" / "c-views-damage" / "damage.py"
SEED = 42
# the tables a damage may hit: delays, transitions, setup/hold.  Not internal power: a power table of an edge
# whose internal energy is small beside the switching energy the timer adds (aoi21_1 B1->Y fall at avens_s8
# tt 100 C, dlxtp_1 GATE rise_power at avens_s10 tt -40 C) can be halved within the bench's 20% of the
# larger of the two; the README says so ("What CI does not catch")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")


def _copy(dst):
    """A copy of the tree at dst (no build, venv or git), its build/ a link to this build."""
    shutil.copytree(ROOT, dst, ignore=shutil.ignore_patterns("build", ".venv", ".git", "__pycache__", "dist",
                                                             "*.egg-info", ".pytest_cache"))
    os.symlink((ROOT / "build").resolve(), dst / "build")
    return dst


def _check_views(tree, work):
    """check-views run in the tree (its own avens, its views, the linked build): (exit status, findings)."""
    env = dict(os.environ, PYTHONPATH=str(tree))
    r = subprocess.run([sys.executable, "-m", "avens", "check-views", "--work", str(work)], cwd=tree, env=env,
                       capture_output=True, text=True, timeout=3600)
    assert f"view checks of {tree}:" in r.stdout, (r.stdout + r.stderr)[-3000:]      # the copy's, not this tree's
    return r.returncode, [x[len("FINDING "):] for x in r.stdout.splitlines() if x.startswith("FINDING ")]


def test_the_undamaged_copy_passes(tmp_path):
    """The copy itself is no damage: check-views in it passes (what the damaged runs below are set against)."""
    rc, found = _check_views(_copy(tmp_path / "tree"), tmp_path / "work")
    assert (rc, found) == (0, []), found[:10]


CASE_DAMAGE = {"a": ("avens_s12n__tt_025C_0v50.lib: nand2_1 ", "cell_fall"),
               "b": ("avens_s12__tt_100C_0v50.lib: xor2 ", "cell_rise"),
               "c": ("avens_s12n.v: ", "MISMATCH maj3 X"),
               "d": ("avens_s10__ss_025C_0v50.lib: maj3 ", "cell_rise")}


@pytest.mark.parametrize("which", sorted(CASE_DAMAGE))
def test_case_c_views_damage(which, tmp_path):
    """The handed-over damage, alone in a copy: check-views fails and names the file, the cell and what."""
    tree = _copy(tmp_path / "tree")
    r = subprocess.run([sys.executable, str(CASE), str(tree), which], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    rc, found = _check_views(tree, tmp_path / "work")
    where, what = CASE_DAMAGE[which]
    assert rc == 1 and any(f.startswith(where) and what in f for f in found), found[:10]


def _groups(text):
    """{cell: (start, end)} of each cell group of a Liberty text as the writer lays it out."""
    return {m.group(1): (m.start(), text.index("\n  }\n", m.start()) + 5)
            for m in re.finditer(r"^  cell \((\S+)\) \{$", text, re.M)}


def _tables(block):
    """(start, end) of the values of every table of TABLES in a cell group that has more than one value."""
    out = []
    for m in re.finditer(r"\b(" + "|".join(TABLES) + r") \(\w+\) \{.*?values \( \\\n(.*?)\);", block, re.S):
        if "," in m.group(2):
            out.append(m.span(2))
    return out


def _scale(text, f):
    return re.sub(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) * f:.6g}", text)


def _damage_liberty(path, rng):
    """One table (TABLES) of one cell with timing, halved or doubled: the cell's name."""
    text = path.read_text()
    lib = path.name.split("__", 1)[0]
    marked = dont_use(path)
    groups = _groups(text)
    cells = [c for c in CELLS if function(c)["check"] == "logic" and f"{lib}__{c}" not in marked
             and _tables(text[slice(*groups[f"{lib}__{c}"])])]
    cell = rng.choice(cells)
    a, b = groups[f"{lib}__{cell}"]
    block = text[a:b]
    s, e = rng.choice(_tables(block))
    block = block[:s] + _scale(block[s:e], rng.choice((0.5, 2.0))) + block[e:]
    path.write_text(text[:a] + block + text[b:])
    return cell


def _damage_verilog(path, lib, rng):
    """One module's first continuous assignment inverted: the cell's name."""
    text = path.read_text()
    mods = [(m.group(1), m.start()) for m in re.finditer(rf"^module {lib}__(\w+)", text, re.M)]
    choices = [(c, i) for c, i in mods if re.search(r"assign \w+ = ", text[i:text.index("endmodule", i)])]
    cell, i = rng.choice(choices)
    end = text.index("endmodule", i)
    body = re.sub(r"assign (\w+) = (.*?);", r"assign \1 = ~(\2);", text[i:end], count=1, flags=re.S)
    path.write_text(text[:i] + body + text[end:])
    return cell


def _damage_lef(path, rng):
    """One RECT of one signal pin moved by 5 nm (one manufacturing grid step)."""
    text = path.read_text()
    pins = [m for m in re.finditer(r"^  PIN (\w+)\n.*?^  END \1$", text, re.M | re.S)
            if "USE SIGNAL" in m.group(0) and "RECT" in m.group(0)]
    m = rng.choice(pins)
    macro = re.findall(r"^MACRO (\S+)$", text[:m.start()], re.M)[-1]
    rect = re.search(r"RECT ([-\d.]+) ", m.group(0))
    x = float(rect.group(1))
    moved = m.group(0)[:rect.start(1)] + f"{x + 0.005:.3f}" + m.group(0)[rect.end(1):]
    path.write_text(text[:m.start()] + moved + text[m.end():])
    return macro


def test_seeded_damage_in_every_view_is_named(tmp_path):
    """In one copy, seeded: a table of a timed cell in every committed Liberty file, a module of every
    library's Verilog, a pin shape of every LEF.  check-views fails and names each (the file and the cell)."""
    tree = _copy(tmp_path / "tree")
    rng = random.Random(SEED)
    want = []
    for lib, corner, path in committed_files(tree / "libs"):
        cell = _damage_liberty(path, rng)
        want.append((f"{path.name}: {cell} ", ""))
    for lib in ALL:
        cell = _damage_verilog(tree / "libs" / lib / "verilog" / f"{lib}.v", lib, rng)
        want.append((f"{lib}.v: ", f"MISMATCH {cell} "))
        _damage_lef(tree / "lef" / f"{lib}.lef", rng)
        want.append((f"{lib}.lef: differs", ""))
    rc, found = _check_views(tree, tmp_path / "work")
    assert rc == 1
    missed = [w for w in want if not any(f.startswith(w[0]) and w[1] in f for f in found)]
    assert not missed, (missed, found[:20])
