"""Shared fixtures: the kit under $PDK_ROOT, the cells file, the hand-made cases."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import kit as kitmod

TESTS = Path(__file__).resolve().parent
REPO = TESTS.parent
CASES = TESTS / "cases"
CELLS_FILE = cellsmod.cells_file()
BOUNDS_FILE = REPO / "spec" / "bounds.toml"


@pytest.fixture(scope="module")
def kit() -> kitmod.Kit:
    return kitmod.open_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def funcs(kit) -> dict[str, cellsmod.CellFunction]:
    return cellsmod.load_cells(CELLS_FILE, kit)


@pytest.fixture(scope="module")
def typ_lib(kit) -> Path:
    return kitmod.shipped_liberty(kit, "tt", 1.20, 25)


@pytest.fixture(scope="module")
def case():
    """A loader of the JSON files under tests/cases/."""
    def load(name: str) -> dict:
        return json.loads((CASES / name).read_text())
    return load
