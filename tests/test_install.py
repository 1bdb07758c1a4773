# ----------------------------------------------------------------------------
# test_install.py  Interpreter that runs the test suite
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_the_suite_runs_with_the_interpreter_of_build_venv():
    prefix = Path(sys.prefix).resolve()
    assert prefix == (ROOT / "build" / "venv").resolve(), \
        f"the suite runs under {sys.executable} (prefix {prefix}), not under build/venv"
