# ----------------------------------------------------------------------------
# test_typed_rows.py    typed netlist rows match their generator
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_typed_rows_are_current():
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "netlist_rows.py"), "--check"],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
