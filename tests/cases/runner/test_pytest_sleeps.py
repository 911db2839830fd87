# ============================================================================
# test_pytest_sleeps.py    runner case: a pytest file that hangs
# ============================================================================

import time


def test_sleeps():
    time.sleep(30)
