# ---------------------------------------------------------------------------
# conftest.py: shared paths for the Perivolt tests
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from perivolt import liberty, spice  # noqa: E402


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


# rx_cml entry of the characteriser cases, and its typical corner
@pytest.fixture
def config(cases):
    return liberty.read_config(cases / "liberty_config.toml")


@pytest.fixture
def cell(config):
    return liberty.cell(config)


@pytest.fixture
def typical(config):
    return liberty.corner(config, "tt")


# Start-up file like signoff's, with the kit's model folder for a header's .lib
@pytest.fixture
def spice_init(monkeypatch, tmp_path):
    init = spice.spiceinit(tmp_path / "init", sourcepath=True)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    return init
