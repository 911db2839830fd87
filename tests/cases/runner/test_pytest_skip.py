# ============================================================================
# test_pytest_skip.py    runner case: pytest skipped and deselected tests
# ============================================================================

import pytest


def test_kept():
    assert 1 + 1 == 2


def test_other():
    assert 2 + 2 == 4


@pytest.mark.skip(reason="runner case")
def test_skipped():
    assert False
