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


def _lvs(c, cell, tmp_path):
    gds = write([c], tmp_path / f"{cell}_damaged.gds")
    lay = magic.extract(gds, c.design.name, tmp_path)
    sch = xschem.netlist(cell, tmp_path)
    return netgen.lvs(lay, c.design.name, sch, cell, tmp_path), gds


def test_tinv_data_and_enable_swapped_caught_by_lvs(tmp_path):
    from avens.mutate import swap_pins
    r, _ = _lvs(swap_pins("tinv", "avens_s8", "A", "EN"), "tinv", tmp_path)
    assert not r["ok"] and r["verdict"] in ("pin mismatch", "netlists do not match"), r


def test_asymmetric_inputs_swapped_caught_by_lvs(tmp_path):
    """The mirror adder's function is symmetric, its stacks are not: A and CIN swapped is a wrong cell."""
    from avens.mutate import swap_pins
    r, _ = _lvs(swap_pins("fa_mirror28", "avens_s10", "A", "CIN"), "fa_mirror28", tmp_path)
    assert not r["ok"] and r["verdict"] in ("pin mismatch", "netlists do not match"), r


def test_inner_carry_node_cut_caught_by_lvs(tmp_path):
    from avens.mutate import cut_net
    r, _ = _lvs(cut_net("fa_mirror28", "avens_s8", "COUT_b"), "fa_mirror28", tmp_path)
    assert not r["ok"] and r["verdict"] in ("netlists do not match", "pin mismatch"), r


def test_schmitt_feedback_deleted_caught_by_lvs_and_hysteresis(tmp_path):
    from avens.checks import schmitt_dc
    from avens.mutate import delete_device
    c = delete_device("schmitt_inv", "avens_s12", "np", "Y")      # both feedback devices
    r, gds = _lvs(c, "schmitt_inv", tmp_path)
    assert not r["ok"] and r["verdict"] == "netlists do not match", r
    pex = magic.extract(gds, c.design.name, tmp_path, parasitics=True)
    fn = function("schmitt_inv")
    h = schmitt_dc("schmitt_inv", "avens_s12", fn, pex, tmp_path / "sim", "tt")
    good = schmitt_dc("schmitt_inv", "avens_s12", fn, ROOT / "build/avens_s12/schmitt_inv/pex/avens_s12__schmitt_inv_pex.spice",
                      tmp_path / "good", "tt") if (ROOT / "build/avens_s12/schmitt_inv/pex").exists() else None
    assert not h["ok"] and h["fails"][0].startswith("hysteresis"), h
    if good:
        assert good["ok"] and good["width"] > 2 * h["width"], (good, h)
