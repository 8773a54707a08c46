"""The corner table and the Vmin search (issue 15), as pure functions."""
from avens import vmin
from avens.cells import function
from avens.corners import CORNERS, EXTRA, PROOF, per_corner, temp_tag
from avens.export.liberty import lib_name


def test_view_names_as_the_kit():
    assert [temp_tag(t) for t in (25, 100, -40)] == ["025C", "100C", "n40C"]
    assert [lib_name("avens_s8", c) for c in PROOF + EXTRA] == [
        "avens_s8__tt_025C_0v50", "avens_s8__ss_025C_0v50", "avens_s8__ff_025C_0v50",
        "avens_s8__tt_n40C_0v50", "avens_s8__tt_100C_0v50"]


def test_every_corner_has_a_period_and_a_hold():
    p = per_corner({"tt": 1.0, "ss": 6.0})
    assert p["ff"] == p["tt_100C"] == 1.0 and p["tt_n40C"] == 60.0
    for c in CORNERS:
        assert function("tinv")["period"][c] > 0 and c in function("tinv")["hold"]["Z"][1]


def _search(ok_from, ok_to=9.0):
    runs = []

    def passes(v):
        runs.append(v)
        return (ok_from - 1e-9 <= v <= ok_to), ""
    return vmin.search(passes)[0], runs


def test_vmin_search_steps_down_then_fine():
    v, runs = _search(0.23)
    assert v == 0.23 and 0.22 in [round(r, 2) for r in runs]


def test_vmin_search_steps_up_when_half_a_volt_fails():
    assert _search(0.62)[0] == 0.62


def test_vmin_search_reports_no_pass():
    assert _search(2.0)[0] is None


def test_vmin_search_stops_at_the_first_failure_below():
    """A cell that fails only at 0.45 V gets 0.46 V: the first failure going down ends the search."""
    def passes(v):
        return (round(v, 2) != 0.45), ""
    assert vmin.search(passes)[0] == 0.46
