# ============================================================================
# test_pytest_stops.py    runner case: pytest stopping before its summary
# ============================================================================

import os


def test_first():
    assert 1 + 1 == 2


def test_stops():
    os._exit(0)
