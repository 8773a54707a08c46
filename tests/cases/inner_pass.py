"""An inner test module for tests/test_noskip.py: two tests that pass."""


def test_passes():
    assert True


def test_passes_too():
    assert 1 + 1 == 2
