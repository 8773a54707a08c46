"""The committed LEF is the one the layout gives, and it is true to the layout."""
import pytest

from avens.export import lef
from avens.slices import ALL


@pytest.mark.parametrize("lib", list(ALL))      # the goal libraries too
def test_committed_lef_is_regenerated(lib):
    """The committed LEF is the one this build's layout gives (build/lef/<lib>.lef, which make test writes
    with `python -m avens lef --build`, checked against the layout there: lef.check; avens/viewcheck.py)."""
    from avens import viewcheck
    assert viewcheck.lef_findings(lib) == []


def test_directions_and_body_pins():
    text = lef.path("avens_s8").read_text()
    macros = lef.parse_macros(text)
    assert macros["avens_s8__tinv"]["dirs"]["Z"] == "OUTPUT TRISTATE"
    assert macros["avens_s8__inv_1"]["dirs"]["Y"] == "OUTPUT"
    assert {"VPWR", "VGND", "VPB", "VNB"} <= set(macros["avens_s8__tap"]["dirs"])


def test_check_catches_a_pin_shape_left_in_obs():
    """A pin without its own mcon (the mcon written as OBS instead, as before) fails the check."""
    import re
    text = lef.path("avens_s8").read_text()
    # the first input pin A whose net reaches met1 through an mcon (maj3's A joins its gates in met1)
    m = "avens_s8__maj3"
    body = re.search(rf"^MACRO {m}\n.*?^END {m}$", text, re.M | re.S).group(0)
    pin = re.search(r"^  PIN A\n.*?^  END A$", body, re.M | re.S).group(0)
    found = re.search(r"      LAYER mcon ;\n(        RECT [^\n]+\n)+", pin)
    assert found, f"{m} pin A has no mcon to move: choose another pin for this test"
    mcon = found.group(0)
    moved = body.replace(pin, pin.replace(mcon, "")).replace("  OBS\n", "  OBS\n" + mcon)
    fails = lef.check(text.replace(body, moved), "avens_s8")
    assert any("pin A" in f and "mcon" in f for f in fails), fails
    assert any("OBS" in f and "pin A" in f for f in fails), fails
