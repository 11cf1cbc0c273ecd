"""The holds every state needed at the three signoff corners, read from the results of `make run`.

`sim` settles each state by the project's own rule (spec/bounds.toml [settle]: the power and every saved
node, measured against VDD) from decks.FIRST_HOLD_S with at most max_doublings doublings, and fails a
state that does not settle, so a corner that builds has settled every state. This test reads the
settle record of each of the 132 states at tt 1.20 V 25 C, ss 1.08 V 125 C and ff 1.32 V -40 C, prints
the hold each needed and holds the record to the rule. A missing corner fails.
Second review, finding 11: a stack node of sg13g2_dlhq_1 moves for up to 1.3 ms at ff -40 C.
"""
from __future__ import annotations

import json
from collections import Counter
from pathlib import Path

import pytest

from inputleaksheet import decks
from inputleaksheet.check import load_bounds

from conftest import BOUNDS_FILE, TT_CELLS

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C")


@pytest.mark.parametrize("corner", CORNERS)
def test_every_state_settled_within_the_doublings(corner):
    bounds = load_bounds(BOUNDS_FILE)["settle"]
    folder = ROOT / "build" / "results" / corner
    holds = Counter()
    n = 0
    print(f"\n{corner}: first hold {decks.FIRST_HOLD_S * 1e6:g} us, at most {bounds['max_doublings']} doublings")
    for cell in TT_CELLS:
        p = folder / f"{cell}.json"
        assert p.exists(), f"{p} is missing: run `make run` (sim at the three corners) before the tests"
        for s in json.loads(p.read_text())["states"]:
            st = s["settle"]
            last = st["history"][-1]
            print(f"  {cell:<15} {s['when']:<40} hold {st['hold_s'] * 1e6:>6g} us ({st['doublings']} doublings) "
                  f"P {st['power_W'] * 1e12:9.3f} pW; worst node {last['node']} {last['node_agree'] * 100:.3g}% "
                  f"/ {last['node_drift']} of VDD")
            assert st["hold_s"] == pytest.approx(decks.FIRST_HOLD_S * 2 ** st["doublings"], rel=1e-9)
            assert st["doublings"] <= bounds["max_doublings"]
            assert len(st["history"]) == st["doublings"] + 1
            assert st["tenths_agree"] <= bounds["tenths_agree_rel"]
            assert st["remaining_drift"] is not None and st["remaining_drift"] <= bounds["tenths_agree_rel"]
            assert last["node_agree"] <= bounds["tenths_agree_rel"]
            assert last["node_remaining"] is not None and last["node_remaining"] <= bounds["tenths_agree_rel"]
            holds[st["hold_s"]] += 1
            n += 1
    print(f"{corner}: " + ", ".join(f"{c} states at {h * 1e6:g} us" for h, c in sorted(holds.items())))
    assert n == 132
