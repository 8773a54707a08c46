"""Damaged copies (SPEC 5): every case of avens.damaged must be caught by its check, for its reason."""
from avens import damaged


def test_every_damaged_copy_is_caught():
    results = damaged.run()                       # also writes reports/mutations.md
    passed = [(cls, why) for cls, caught, why in results if not caught]
    assert not passed, passed
    assert len(results) == len(damaged.CASES)


def test_block_port_swap_is_caught_in_netgens_words(tmp_path):
    """Issue 44's class alone (tests/fixtures/c-portswap): mux2_1's A0 and S swapped on its subcircuit line in the
    avens_s8 block's extraction; netgen matches the undamaged block and fails the damaged one at the top cell's pins."""
    cls, cell, lib, check, case = next(c for c in damaged.CASES if c[4] is damaged.case_block_port_swap)
    assert (cell, lib, check) == ("mux2_1", "avens_s8", "LVS (block)")
    caught, why = case(tmp_path)
    assert caught, why
    assert why == "netgen: Top level cell failed pin matching. (undamaged: Circuits match uniquely.)", why
