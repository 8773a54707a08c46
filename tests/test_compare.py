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
