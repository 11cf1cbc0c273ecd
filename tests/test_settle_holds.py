"""The first hold and its doublings reach what every state needs at the three signoff corners.

Each state of the six cells is settled by the project's own rule (spec/bounds.toml [settle]: the power
and every saved node, measured against VDD) at tt 1.20 V 25 C, ss 1.08 V 125 C and ff 1.32 V -40 C,
from decks.FIRST_HOLD_S with at most max_doublings doublings. A state that does not settle fails the
test with its figures (sim.StateError). The table of the holds each state needed is printed.
Second review, finding 11: a stack node of sg13g2_dlhq_1 moves for up to 1.3 ms at ff -40 C.
"""
from __future__ import annotations

import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import decks
from inputleaksheet import kit as kitmod
from inputleaksheet import sim
from inputleaksheet.check import load_bounds
from inputleaksheet.run import Runner

from conftest import BOUNDS_FILE, worker_jobs

pytestmark = pytest.mark.long

CORNERS = {"tt": ("mos_tt", 1.20, 25.0), "ss": ("mos_ss", 1.08, 125.0), "ff": ("mos_ff", 1.32, -40.0)}


@pytest.mark.parametrize("name", list(CORNERS))
def test_every_state_settles_within_the_doublings(name, tmp_path):
    section, vdd, temp = CORNERS[name]
    kit = kitmod.open_kit("ihp-sg13g2")
    funcs = cellsmod.load_cells(None, kit)
    b = load_bounds(BOUNDS_FILE)["settle"]
    bounds = sim.Bounds(b["min_hold_s"], b["tenths_agree_rel"], int(b["max_doublings"]))
    corner = decks.Corner(kit, section, name, vdd, temp)
    runner = Runner(kit, tmp_path / "build", section, jobs=worker_jobs(), quiet=True)
    jobs = [(cf, kitmod.read_subckt(kit.stdcell_spice, cf.name), s) for cf in funcs.values() for s in cf.states()]
    got = runner.map(lambda j: sim.settle_state(runner, corner, j[0], j[1], j[2], bounds), jobs)
    print(f"\n{corner.name}: first hold {decks.FIRST_HOLD_S * 1e6:g} us, at most {bounds.max_doublings} doublings")
    for (cf, _, s), st in zip(jobs, got):
        last = st["history"][-1]
        print(f"  {cf.name:<15} {s.when:<26} hold {st['hold_s'] * 1e6:>6g} us ({st['doublings']} doublings) "
              f"P {st['power_W'] * 1e12:9.3f} pW; worst node {last['node']} {last['node_agree'] * 100:.3g}% "
              f"/ {last['node_remaining'] * 100:.3g}% of VDD")
    assert len(got) == sum(len(cf.states()) for cf in funcs.values())
    for st in got:
        assert st["hold_s"] == decks.FIRST_HOLD_S * 2 ** st["doublings"]
        assert st["doublings"] <= bounds.max_doublings
        assert st["tenths_agree"] <= bounds.tenths_agree_rel
