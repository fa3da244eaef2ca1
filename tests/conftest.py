import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ovel import library, lsup, sizing  # noqa: E402


@pytest.fixture(scope="session")
def lsup_cell():
    layout, cell = lsup.build(sizing.load(library.drawn_sizing("ovel_lsup_1")))
    return layout, cell


def kit_run(script, arguments, folder):
    """One of the kit's KLayout runners (run_drc.py, run_lvs.py) as (exit code, log)."""
    python = os.environ.get("PYTHON_EXE", "python3")
    result = subprocess.run([python, str(script), *arguments], capture_output=True, text=True, cwd=folder,
                            timeout=600)
    return result.returncode, result.stdout + result.stderr
