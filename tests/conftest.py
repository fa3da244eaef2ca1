import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ovel import library, lsup, sizing  # noqa: E402


@pytest.fixture(scope="session")
def lsup_cell():
    layout, cell = lsup.build(sizing.load(library.sizing_path("ovel_lsup_1")))
    return layout, cell
