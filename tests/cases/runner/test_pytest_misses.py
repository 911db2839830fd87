# ============================================================================
# test_pytest_misses.py    runner case: pytest failures, listed or not
# ============================================================================

import pytest


def test_passes():
    assert 1 + 1 == 2


def test_listed():
    assert 1 + 1 == 3


@pytest.mark.parametrize("value", ["a b", "c"])
def test_unlisted(value):
    assert value == "c"


def test_mended():
    assert 2 + 2 == 4
