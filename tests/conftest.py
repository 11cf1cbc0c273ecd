"""Shared fixtures: the kit under $PDK_ROOT, the cells file, the hand-made cases."""
from __future__ import annotations

import json
import os
import shutil
from pathlib import Path

import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import kit as kitmod
from inputleaksheet import run as runmod

# pytest.approx takes 1e-12 as its absolute tolerance when none is given, which passes any two figures in
# pF, fF, pA or zF. The tests compare SI values of that size, so no absolute part is taken unless a test
# names one; the relative part stays pytest's 1e-6 unless named.
_approx = pytest.approx


def _approx_without_floor(expected, rel=None, abs=None, nan_ok=False):
    return _approx(expected, rel=1e-6 if rel is None else rel, abs=0.0 if abs is None else abs, nan_ok=nan_ok)


pytest.approx = _approx_without_floor

TESTS = Path(__file__).resolve().parent
REPO = TESTS.parent
CASES = TESTS / "cases"
CELLS_FILE = cellsmod.cells_file()
BOUNDS_FILE = REPO / "spec" / "bounds.toml"
# the cells of the tt build of the test run: the six of the handoff (the timed path maps its design
# onto sg13g2_dfrbpq_1, sg13g2_dlhq_1 and sg13g2_dllrq_1)
TT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
            "sg13g2_dfrbpq_1")


def worker_jobs() -> int:
    """ngspice workers for a runner of this pytest process: the cores shared out evenly among the
    pytest-xdist workers (PYTEST_XDIST_WORKER_COUNT, 1 without xdist), at least one."""
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    return max(1, runmod.cores() // max(1, workers))


# module fixtures that take tens of seconds: under `--dist loadgroup` their tests go to one worker
SHARED_SETUP = ("checked", "installed")


def pytest_collection_modifyitems(config, items):
    if not os.environ.get("PYTEST_XDIST_WORKER"):
        return

    # start the long tests first, so that no worker is left with one at the end
    items.sort(key=lambda item: item.get_closest_marker("long") is None)

    # group the tests of each costly fixture
    for item in items:
        for name in SHARED_SETUP:
            if name in item.fixturenames:
                item.add_marker(pytest.mark.xdist_group(name))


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
    """The six cells characterised at mos_tt, 25 C, 1.20 V by the project's own flow into a build folder
    of the test run, their records saved in the results store: {build, runner, corner, records: {cell:
    record}}. The raw files of `make run`'s cache (build/cache), when there are any, are hard-linked
    into the test run's cache first: a deck whose key is there is read back and checked, not run. Under
    pytest-xdist every worker makes its own, in its own temporary folder. The search records of the cache
    (pulse widths) are linked in the same way."""
    from inputleaksheet import decks, sim, store
    from inputleaksheet.check import load_bounds, settle_bounds
    kit = kitmod.open_kit("ihp-sg13g2")
    funcs = cellsmod.load_cells(None, kit)
    every = load_bounds(BOUNDS_FILE)
    bounds = settle_bounds(every)
    build = tmp_path_factory.mktemp("build_tt")
    made = REPO / "build" / "cache"
    if made.is_dir():
        (build / "cache").mkdir()
        for f in [*made.glob("*.raw"), *made.glob(f"*{runmod.SEARCH_SUFFIX}")]:
            try:
                os.link(f, build / "cache" / f.name)
            except OSError:                  # another file system
                shutil.copy2(f, build / "cache" / f.name)
    runner = runmod.Runner(kit, build, "mos_tt", jobs=worker_jobs(), quiet=True)
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    records = sim.characterise(runner, corner, [funcs[c] for c in TT_CELLS], bounds, sim.search_bounds(every))
    for rec in records.values():
        store.save(build, rec)
    return {"build": build, "runner": runner, "corner": corner, "records": records}


@pytest.fixture(scope="module")
def case():
    """A loader of the JSON files under tests/cases/."""
    def load(name: str) -> dict:
        return json.loads((CASES / name).read_text())
    return load
