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
TT_CELLS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1")     # the cells of the tt build of the test run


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
def tt_build(tmp_path_factory):
    """sg13g2_dlhq_1 and sg13g2_dfrbp_1 characterised at mos_tt, 25 C, 1.20 V by the project's own flow
    into a build folder of the test run, their records saved in the results store:
    {build, runner, corner, records: {cell: record}}."""
    from inputleaksheet import decks, run, sim, store
    from inputleaksheet.check import load_bounds, settle_bounds
    kit = kitmod.open_kit("ihp-sg13g2")
    funcs = cellsmod.load_cells(None, kit)
    bounds = settle_bounds(load_bounds(BOUNDS_FILE))
    build = tmp_path_factory.mktemp("build_tt")
    runner = run.Runner(kit, build, "mos_tt", jobs=run.cores(), quiet=True)
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    records = sim.characterise(runner, corner, [funcs[c] for c in TT_CELLS], bounds)
    for rec in records.values():
        store.save(build, rec)
    return {"build": build, "runner": runner, "corner": corner, "records": records}


@pytest.fixture(scope="module")
def case():
    """A loader of the JSON files under tests/cases/."""
    def load(name: str) -> dict:
        return json.loads((CASES / name).read_text())
    return load
