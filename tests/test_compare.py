"""The comparison bench is sane: on the kit's cells at 1.8 V tt it lands within 20% of the kit's Liberty."""
import pytest

from avens.compare import KIT, liberty_delay, run_kit


@pytest.mark.parametrize("cell", list(KIT))
def test_bench_agrees_with_kit_liberty(cell, tmp_path):
    r = run_kit(cell, 1.8, "tt", tmp_path, leak=False)
    assert r["ok"], r
    slew_ns = 0.6 * r["period"] / 100 * 1e9            # the bench's 0-100% ramp, as a 20-80% slew
    pairs = [(a[0], liberty_delay(cell, a, slew_ns)) for a in r["arcs"]]
    pairs = [(m, l) for m, l in pairs if l]
    assert pairs, "no measured arc found in the Liberty"
    worst_bench, worst_lib = max(m for m, _ in pairs), max(l for _, l in pairs)
    assert abs(worst_bench / worst_lib - 1) <= 0.20, (worst_bench, worst_lib)


# ---- issue 25: what the Liberty books for the comparison walk against the energy VDD delivers there

def test_the_energy_table_is_current_and_its_misses_are_rows(tmp_path):
    """Every adder with timing in a slice's tt or ss Liberty has a row; its Liberty figure is what the
    committed Liberty books now; a row beyond the goal is a not-met row."""
    from avens import notmet
    from avens.compare import adders_with_timing, booked, committed_energy, tour_energy
    from avens.gates import tour_ok
    from avens.slices import SLICES
    rows = {(r["cell"], r["lib"], r["corner"]): r for r in committed_energy()}
    listed = {r["what"] for r in notmet.tour_energy()}
    for lib in SLICES:
        for corner in ("tt", "ss"):
            for c in adders_with_timing(lib, corner):
                r = rows.get((c, lib, corner))
                assert r, f"{lib}__{c} {corner} has no row in reports/comparison.md: python -m avens compare-energy"
                now = booked(tour_energy(lib, corner, c, tmp_path / f"{lib}_{c}_{corner}"))
                assert now == pytest.approx(r["liberty"], rel=1e-3), (c, lib, corner, "rerun compare-energy")
                assert tour_ok(r["ratio"]) or f"{lib}__{c} {corner}: the Liberty's energy over the walk" in listed


def test_an_internal_power_x2_is_caught(tmp_path):
    """fa_mirror28's internal power doubled in a copy of the avens_s8 tt Liberty: its booking of the walk
    leaves the goal (the committed one meets it)."""
    import re
    from avens.compare import booked, committed_energy, tour_energy
    from avens.gates import tour_ok
    from avens.export.liberty import lib_path
    r = next(x for x in committed_energy() if (x["cell"], x["lib"], x["corner"]) == ("fa_mirror28", "avens_s8", "tt"))
    assert tour_ok(r["ratio"]), r
    text = lib_path("avens_s8", "tt").read_text()
    top = "avens_s8__fa_mirror28"
    a = text.index(f"cell ({top})")
    b = text.index("\n  cell (", a + 10)

    def double(m):
        return m.group(1) + re.sub(r"-?[0-9.]+(?:e[-+]?\d+)?", lambda v: f"{2 * float(v.group(0)):.6g}", m.group(2)) + m.group(3)
    block = re.sub(r"((?:rise|fall)_power \(\w+\) \{.*?values \( \\\n)(.*?)(\);)", double, text[a:b], flags=re.S)
    bad = tmp_path / lib_path("avens_s8", "tt").name
    bad.write_text(text[:a] + block + text[b:])
    got = booked(tour_energy("avens_s8", "tt", "fa_mirror28", tmp_path / "w", path=bad))
    assert not tour_ok(got / r["bench"]), got / r["bench"]
