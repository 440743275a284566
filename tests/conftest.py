# =============================================================================
# conftest.py  shared fixtures for the own tests
# =============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from betony import tech  # noqa: E402


@pytest.fixture
def layout():
    result = kdb.Layout()
    result.dbu = tech.DBU
    return result


@pytest.fixture
def root():
    return ROOT
