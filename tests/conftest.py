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


# SCHEDULING
# The files whose tests run for minutes are collected first, longest first, and make test keeps that
# order on its two workers, so that neither worker is left with a long file at the end.
LONG_FILES = ("test_rn_bench.py", "test_power.py", "test_layout_ranges.py", "test_op_grid.py", "test_chirp_bench.py")


def pytest_collection_modifyitems(items):
    rank = {name: place for place, name in enumerate(LONG_FILES)}
    items.sort(key=lambda item: rank.get(item.path.name, len(LONG_FILES)))
