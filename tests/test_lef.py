"""The committed LEF is the one the layout gives, and it is true to the layout."""
import pytest

from avens.export import lef
from avens.slices import SLICES


@pytest.mark.parametrize("lib", list(SLICES))
def test_committed_lef_is_regenerated(lib):
    text = lef.library(lib)
    assert lef.path(lib).read_text() == text, f"lef/{lib}.lef differs from what the layout gives"
    assert lef.check(text, lib) == []
