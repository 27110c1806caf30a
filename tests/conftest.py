# ----------------------------------------------------------------------------
# conftest.py    shared paths for the tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"


@pytest.fixture
def built_gds():
    def find(cell):
        path = BUILD / "gds" / f"{cell}.gds"
        assert path.is_file(), f"{path} is missing; run make layouts first"
        return path
    return find
