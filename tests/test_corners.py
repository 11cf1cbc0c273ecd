"""Cross-corner sense of the written files of `make run` (build/lib): at every grid point of every delay
table, ss > tt > ff, and every state's leakage at ss 125 C above its tt figure. A point or state out of
order is printed with its figures. Reads the per-cell files of the three corners; a missing one fails."""
from __future__ import annotations

from pathlib import Path

import pytest

from inputleaksheet import liberty as libmod
from inputleaksheet import nldm

from conftest import TT_CELLS

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("ss_1p08V_125C", "tt_1p20V_25C", "ff_1p32V_m40C")     # slowest first


def written(corner: str, cell: str):
    p = ROOT / "build" / "lib" / corner / f"{cell}.lib"
    assert p.exists(), f"{p} is missing: run `make run` (the three corners) before the tests"
    group, sc, _ = libmod.cell_of(p, cell)
    return group, sc, p


def out_of_order(values: list[float]) -> bool:
    """Whether figures listed slowest corner first fail to fall strictly."""
    return not all(a > b for a, b in zip(values, values[1:]))


@pytest.mark.parametrize("values,broken", [([3.0, 2.0, 1.0], False), ([1.0, 2.0, 3.0], True),
                                           ([3.0, 1.0, 2.0], True), ([2.0, 3.0, 1.0], True),
                                           ([2.0, 2.0, 1.0], True)])
def test_out_of_order_in_either_direction(values, broken):
    assert out_of_order(values) is broken


@pytest.mark.parametrize("cell", TT_CELLS)
def test_delays_are_ordered_ss_tt_ff_at_every_grid_point(cell):
    tables = {c: libmod.timing_tables(*written(c, cell)) for c in CORNERS}
    keys = [k for k in tables["tt_1p20V_25C"] if k[3] in ("cell_rise", "cell_fall")]
    assert keys and all(set(keys) <= set(t) for t in tables.values())
    misses, n = [], 0
    for key in keys:
        tt = tables["tt_1p20V_25C"][key]
        for x1 in tt.index_1:
            for x2 in tt.index_2:
                values = [nldm.interpolate(tables[c][key], x1, x2) for c in CORNERS]
                n += 1
                if out_of_order(values):
                    misses.append(f"{cell} {key[1]} to {key[0]} {key[3]} at {x1 * 1e9:g} ns, {x2 * 1e12:g} pF: "
                                  + ", ".join(f"{c} {v * 1e12:.2f} ps" for c, v in zip(CORNERS, values)))
    print(f"\n{cell}: {n} grid points of {len(keys)} delay tables; out of order: {len(misses)}")
    print("\n".join(misses))
    assert not misses


@pytest.mark.parametrize("cell", TT_CELLS)
def test_leakage_at_ss_125c_is_above_tt_in_every_state(cell):
    leak = {}
    for c in ("ss_1p08V_125C", "tt_1p20V_25C"):
        group, sc, p = written(c, cell)
        leak[c] = libmod.leakage_by_when(group, sc["power"], p)
    assert leak["ss_1p08V_125C"].keys() == leak["tt_1p20V_25C"].keys()
    ratios = {w: leak["ss_1p08V_125C"][w] / leak["tt_1p20V_25C"][w] for w in leak["tt_1p20V_25C"]}
    low = [f"{cell} `{w}`: ss {leak['ss_1p08V_125C'][w] * 1e12:.2f} pW, tt {leak['tt_1p20V_25C'][w] * 1e12:.2f} pW"
           for w, r in ratios.items() if not r > 1]
    print(f"\n{cell}: {len(ratios)} states, ss / tt from {min(ratios.values()):.3g} to {max(ratios.values()):.3g}")
    print("\n".join(low))
    assert not low
