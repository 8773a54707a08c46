"""Damaged copies (SPEC 5): every case of avens.damaged must be caught by its check, for its reason."""
from avens import damaged


def test_every_damaged_copy_is_caught():
    results = damaged.run()                       # also writes reports/mutations.md
    passed = [(cls, why) for cls, caught, why in results if not caught]
    assert not passed, passed
    assert len(results) == len(damaged.CASES)
