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


@pytest.fixture(scope="session")
def dlhq_tt_build(tmp_path_factory):
    """sg13g2_dlhq_1 characterised at mos_tt, 25 C, 1.20 V by the project's own flow into a build folder
    of the test session, its record saved in the results store: {build, runner, corner, record}."""
    from inputleaksheet import decks, sim, store
    from inputleaksheet.check import load_bounds
    from inputleaksheet.run import Runner
    kit = kitmod.open_kit("ihp-sg13g2")
    cf = cellsmod.load_cells(None, kit)["sg13g2_dlhq_1"]
    b = load_bounds(BOUNDS_FILE)["settle"]
    bounds = sim.Bounds(b["min_hold_s"], b["tenths_agree_rel"], int(b["max_doublings"]))
    build = tmp_path_factory.mktemp("build_tt")
    runner = Runner(kit, build, "mos_tt", jobs=2, quiet=True)
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    record = sim.characterise(runner, corner, [cf], bounds)["sg13g2_dlhq_1"]
    store.save(build, record)
    return {"build": build, "runner": runner, "corner": corner, "record": record}


@pytest.fixture(scope="module")
def case():
    """A loader of the JSON files under tests/cases/."""
    def load(name: str) -> dict:
        return json.loads((CASES / name).read_text())
    return load
