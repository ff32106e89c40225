# ---------------------------------------------------------------------------
# conftest.py: shared paths for the Perivolt tests
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from perivolt import spice  # noqa: E402


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


# Start-up file like signoff's, with the kit's model folder for a header's .lib
@pytest.fixture
def spice_init(monkeypatch, tmp_path):
    init = spice.spiceinit(tmp_path / "init", sourcepath=True)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    return init
