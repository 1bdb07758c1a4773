# ----------------------------------------------------------------------------
# test_install.py  Interpreter that runs the test suite
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# GNU make puts MAKELEVEL into the environment of every recipe, so the check
# runs under 'make test' and is skipped when pytest is started by hand.
@pytest.mark.skipif("MAKELEVEL" not in os.environ, reason="the suite was not started by make")
def test_make_test_runs_the_suite_with_the_interpreter_of_build_venv():
    prefix = Path(sys.prefix).resolve()
    assert prefix == (ROOT / "build" / "venv").resolve(), \
        f"the suite runs under {sys.executable} (prefix {prefix}), not under build/venv"
