"""An inner test module for tests/test_noskip.py: the case named by AVENS_INNER runs, the others pass."""
import os

import pytest

CASE = os.environ.get("AVENS_INNER", "pass")


def test_passes():
    assert True


def test_case():
    if CASE == "skip":
        pytest.skip("a skipped test")
    if CASE == "xfail":
        pytest.xfail("an xfailed test")
