"""A fresh machine (empty HOME, nothing cached) loses no cell under make -j: xschem runs started at the
same moment each netlist their schematic (they used to race on creating ~/.xschem)."""
from concurrent.futures import ThreadPoolExecutor

from avens.verify import xschem

CELLS = ["inv_1", "inv_2", "xor2", "ha", "maj3", "tinv", "buf_1", "tieh"]


def test_parallel_xschem_with_empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    with ThreadPoolExecutor(len(CELLS)) as pool:
        outs = list(pool.map(lambda c: xschem.netlist(c, tmp_path / c), CELLS))
    for cell, out in zip(CELLS, outs):
        assert out.exists() and f".subckt {cell}" in out.read_text(), f"no netlist for {cell}"
    # each run kept to its own HOME: nothing was made in the shared (empty) one, so there is nothing to race on
    assert list(home.iterdir()) == [], f"xschem wrote into the shared HOME: {list(home.iterdir())}"
