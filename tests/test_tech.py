"""The layer numbers in avens.tech.layers are the kit's (Magic's sky130A.tech cifoutput/calma lines)."""
import os

import pytest
import re
from pathlib import Path

from avens.tech.layers import LAYERS, MAGIC_CIF
from avens.tech.rules import RULES


def _calma():
    text = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.tech").read_text()
    out = text        # cifoutput writes "calma N M"; cifinput declares "calma NAME N M"
    names = {}
    for m in re.finditer(r"^\s*calma\s+(\w+)\s+(\d+)\s+(\d+)", out, re.M):
        names[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    pairs = set(re.findall(r"^\s*calma\s+(\d+)\s+(\d+)", out, re.M))
    return names, {(int(a), int(b)) for a, b in pairs}


def test_every_layer_is_a_kit_layer():
    names, pairs = _calma()
    for key, num in LAYERS.items():
        if key in MAGIC_CIF:
            assert names[MAGIC_CIF[key]] == num, key
        else:
            assert num in pairs, f"{key} {num} not written by the kit's Magic cifoutput"


def test_rules_are_named_like_the_kit():
    for name, v in RULES.items():
        assert re.match(r"^(nwell|difftap|nsd|psd|lvtn|poly|licon|npc|li|ct|m1)\.\w+$", name), name
        assert isinstance(v, int) and v > 0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fet_only_models_give_the_kit_library_result(corner, tmp_path):
    """ngspice.simulate points the combined library at its FET-only part: the same bench (our two
    devices, a transient and an operating point) gives the same numbers both ways."""
    from avens.verify import ngspice
    from avens.verify._run import pdk_root
    deck = f"""* fet-only models check
.lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.option gmin=1e-15
VDD vdd 0 0.5
VIN in 0 PWL(0 0 1u 0 1.1u 0.5)
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15
XN out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
CL out 0 5f
.meas tran tfall WHEN v(out)=0.25 FALL=1
.meas tran ileak AVG i(VDD) FROM=1.8u TO=2u
.tran 1n 2u
.end
"""
    full, _ = ngspice.simulate(deck, tmp_path / "full", "full", full_models=True)
    fet, _ = ngspice.simulate(deck, tmp_path / "fet", "fet")
    assert "sky130_" + corner in (tmp_path / "fet" / "fet.spice").read_text()
    for k in ("tfall", "ileak"):
        assert fet[k] == pytest.approx(full[k], rel=1e-6), k
