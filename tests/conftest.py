import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def sizing_table():
    return tomllib.loads((ROOT / "design/sizing.toml").read_text())
