"""Damaged copies: each check proves it can fail, for the stated reason."""
import shutil

import pytest

from avens import ROOT
from avens.assemble import Assembly
from avens.cells import function
from avens.checks import logic_sim
from avens.export.gds import to_gdstk, write
from avens.mutate import drop_contact, li_spacing_cut
from avens.verify import klayout, magic, netgen, originality, xschem
from avens.export import gds as gdsmod

import gdstk


def _tapped(cell_obj, lib, path):
    """tap | damaged cell | tap, as the real wrapper."""
    a = Assembly(cell_obj.name, lib)
    a.cell = to_gdstk(cell_obj)
    return a.write(path, "tapped")


def test_spacing_cut_caught_by_both_drc_decks(tmp_path):
    c = li_spacing_cut("inv_1", "avens_s8", gap=100)
    top = _tapped(c, "avens_s8", tmp_path / "cut.gds")
    m = magic.drc(tmp_path / "cut.gds", top, tmp_path)
    k = klayout.drc(tmp_path / "cut.gds", top, tmp_path)
    assert m["count"] > 0 and any("li.3" in w for w in m["why"]), m
    assert k["count"] > 0 and "li.3" in k["why"], k


def test_only_contact_removed_caught_by_lvs(tmp_path):
    c = drop_contact("inv_1", "avens_s8")
    gds = write([c], tmp_path / "nocon.gds")
    lay = magic.extract(gds, c.design.name, tmp_path)
    sch = xschem.netlist("inv_1", tmp_path)
    r = netgen.lvs(lay, c.design.name, sch, "inv_1", tmp_path)
    assert not r["ok"] and r["verdict"] in ("netlists do not match", "pin mismatch"), r


def test_wrong_model_caught_by_simulation(tmp_path):
    built = ROOT / "build/avens_s8/inv_1/pex/avens_s8__inv_1_pex.spice"
    gds = write([__import__("avens.cells", fromlist=["build"]).build("inv_1", "avens_s8")], tmp_path / "inv_1.gds")
    pex = built if built.exists() else magic.extract(gds, "avens_s8__inv_1", tmp_path, parasitics=True)
    fn = function("inv_1")
    good = logic_sim("inv_1", "avens_s8", fn, pex, tmp_path / "good", "tt")
    bad = logic_sim("inv_1", "avens_s8", fn, pex, tmp_path / "bad", "tt", model=ROOT / "tests/cases/inv_1_wrong.v")
    assert good["ok"]
    assert not bad["ok"] and all("Y=" in f for f in bad["fails"]) and len(bad["fails"]) == 3, bad["fails"]


def test_originality_catches_a_kit_cell():
    import os
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    r = originality.check(kit, "sky130_fd_sc_hd__inv_1")
    assert not r["ok"] and "sky130_fd_sc_hd__inv_1" in r["equal"]
