"""The layer numbers in avens.tech.layers are the kit's (Magic's sky130A.tech cifoutput/calma lines)."""
import os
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
