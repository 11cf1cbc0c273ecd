"""Pulse widths: the side states a pulse is searched in, the two that can never pass, and a second
simulation of one written width (sg13g2_dfrbp_1 CLK high at the first slew at tt) from the cell's reset
through a whole clock cycle, at the written width plus and less 2 ps."""
from __future__ import annotations

import re

import numpy as np
import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import check as checkmod
from inputleaksheet import decks
from inputleaksheet import kit as kitmod
from inputleaksheet import measure
from inputleaksheet import sim
from inputleaksheet.run import Deck, RunError, Runner

from conftest import BOUNDS_FILE

PS = 1e-12


@pytest.fixture(scope="module")
def funcs(kit):
    return cellsmod.load_cells(None, kit)


def whens(states) -> list[str]:
    return [s.when for s in states]


# ---------------------------------------------------------------- side states from the function

def test_the_pulses_of_the_six_cells(funcs):
    got = {name: [(p, "high" if lv else "low") for p, lv in cf.pulses()] for name, cf in funcs.items()}
    print(got)
    assert got == {
        "sg13g2_dlhq_1": [("GATE", "high")],
        "sg13g2_dfrbp_1": [("CLK", "high"), ("CLK", "low"), ("RESET_B", "low")],
        "sg13g2_dfrbp_2": [("CLK", "high"), ("CLK", "low"), ("RESET_B", "low")],
        "sg13g2_sdfbbp_1": [("CLK", "high"), ("CLK", "low"), ("RESET_B", "low"), ("SET_B", "low")],
        "sg13g2_dllrq_1": [("GATE_N", "low"), ("RESET_B", "low")],
        "sg13g2_dfrbpq_1": [("CLK", "high"), ("CLK", "low"), ("RESET_B", "low")],
    }


def test_clock_pulses_take_d_unlike_q_and_no_asynchronous_pin_asserted(funcs):
    cf = funcs["sg13g2_dfrbp_1"]
    assert whens(cf.pulse_side_states("CLK", 1)) == ["!CLK&!D&RESET_B&Q&!Q_N", "!CLK&D&RESET_B&!Q&Q_N"]
    assert whens(cf.pulse_side_states("CLK", 0)) == ["CLK&!D&RESET_B&Q&!Q_N", "CLK&D&RESET_B&!Q&Q_N"]
    sdf = funcs["sg13g2_sdfbbp_1"]
    for st in sdf.pulse_side_states("CLK", 1):
        v = dict(zip(sdf.inputs, st.vector))
        bit = v["SCD"] if v["SCE"] else v["D"]
        assert v["RESET_B"] == v["SET_B"] == 1 and bit != st.stored, st.when
    assert len(sdf.pulse_side_states("CLK", 1)) == 8


def test_a_pulse_whose_value_is_lost_when_the_pin_returns_has_no_side_state(funcs):
    """Design review, finding 21: sg13g2_dllrq_1 RESET_B low with GATE_N low and D high (Q follows D back
    after the release), and sg13g2_sdfbbp_1 SET_B low with RESET_B low (clear takes over when SET_B
    returns), are no side states; the others of those pins keep the forced value."""
    ll = funcs["sg13g2_dllrq_1"]
    assert whens(ll.pulse_side_states("RESET_B", 0)) == ["!D&GATE_N&RESET_B&Q", "D&GATE_N&RESET_B&Q"]
    assert "D&!GATE_N&RESET_B&Q" not in whens(ll.pulse_side_states("RESET_B", 0))
    sdf = funcs["sg13g2_sdfbbp_1"]
    sides = sdf.pulse_side_states("SET_B", 0)
    assert len(sides) == 16 and all(dict(zip(sdf.inputs, s.vector))["RESET_B"] == 1 for s in sides)
    resets = sdf.pulse_side_states("RESET_B", 0)
    assert len(resets) == 16 and all(dict(zip(sdf.inputs, s.vector))["SET_B"] == 1 for s in resets)


@pytest.fixture(scope="module")
def tt_runner(tt_build):
    return tt_build["runner"], tt_build["corner"]


@pytest.mark.long
@pytest.mark.parametrize("cell, pin, when", [
    ("sg13g2_dllrq_1", "RESET_B", "D&!GATE_N&RESET_B&Q"),
    ("sg13g2_sdfbbp_1", "SET_B", "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N"),
])
def test_a_search_in_an_excluded_side_state_would_fail(tt_runner, funcs, cell, pin, when):
    """The pulse search run in such a state anyway: no width up to the search's ceiling (10 ns) passes,
    so it fails with its evaluations (the reason these states are left out)."""
    runner, corner = tt_runner
    cf = funcs[cell]
    st = cf.state_by_when(when)
    sub = kitmod.read_subckt(corner.kit.stdcell_spice, cell)
    every = checkmod.load_bounds(BOUNDS_FILE)
    settled = sim.settle_state(runner, corner, cf, sub, st, checkmod.settle_bounds(every))
    with pytest.raises(RunError) as e:
        sim.pulse_table(runner, corner, cf, sub, pin, 0, [st], [settled], [0.0186e-9], sim.search_bounds(every))
    print(str(e.value).splitlines()[0][:300])
    assert "fails at its ceiling 1e+04 ps, so no passing value bounds it" in str(e.value)


# ---------------------------------------------------------------- a second simulation of one width

def from_reset(runner: Runner, corner: decks.Corner, width: float, ramp: float) -> np.ndarray:
    """sg13g2_dfrbp_1 on the kit's subckt as shipped, every node from its own .op with RESET_B low and D
    high: RESET_B released at 1 ns, a CLK high pulse of `width` (50% to 50%, straight ramps of `ramp`) at
    3 ns, CLK low to 8 ns. Q loaded with the search's 1 fF. Returns time, Q and Q_N."""
    v = corner.vdd
    rise = 3e-9
    pts = measure.pulse_points(1, width, ramp, ramp, rise, v)
    clk = " ".join(f"{t:.9g} {x:.9g}" for t, x in pts)
    text = f"""* inputleaksheet test: sg13g2_dfrbp_1 from reset, CLK high pulse {width * 1e12:.3f} ps at {corner.name}
.lib cornerMOSlv.lib {corner.section}
.include {corner.kit.stdcell_spice.name}
.temp {corner.temp:g}
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear
vdd vdd 0 {v:g}
vss vss 0 0
vd d 0 {v:g}
vreset reset_b 0 pwl(0 0 1e-9 0 {1e-9 + ramp:.9g} {v:g})
vclk clk 0 pwl({clk} 8e-9 0)
x1 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cl q 0 1f
.control
set num_threads=1
set filetype=binary
tran 1p 8n 0 20p
write out.raw v(q) v(q_n) v(clk) v(reset_b)
.endc
.end
"""
    [plot] = runner.run(Deck(text, f"sg13g2_dfrbp_1 from reset, CLK pulse {width * 1e12:.3f} ps",
                             ["time", "v(q)", "v(q_n)"], tstop=8e-9))
    return plot["time"], plot["v(q)"], plot["v(q_n)"]


@pytest.mark.long
def test_written_clk_high_width_against_a_run_from_reset(tt_build):
    """The written width plus 2 ps takes Q to 1 and keeps it through the clock cycle; less 2 ps leaves Q
    at 0 or loses the bit again."""
    runner, corner = tt_build["runner"], tt_build["corner"]
    rec = tt_build["records"]["sg13g2_dfrbp_1"]
    [table] = [t for t in rec["pulses"] if t["pin"] == "CLK" and t["level"] == 1]
    width, slew = table["values_s"][0], table["index_1_s"][0]
    ramp = corner.thresholds.ramp(slew, "rise")
    rail = checkmod.load_bounds(BOUNDS_FILE)["constraints"]["rail_rel"]
    got = {}
    for delta in (+2 * PS, -2 * PS):
        t, q, qn = from_reset(runner, corner, width + delta, ramp)
        after = 3e-9
        ok_q, why_q = measure.taken_and_kept(t, q, 1, corner.vdd, rail, after)
        ok_qn, why_qn = measure.taken_and_kept(t, qn, 0, corner.vdd, rail, after)
        got[delta] = ok_q and ok_qn
        print(f"written {width / PS:.2f} ps at slew {slew * 1e9:g} ns, run at {(width + delta) / PS:.2f} ps: "
              f"Q {why_q}; Q_N {why_qn}")
    assert got == {+2 * PS: True, -2 * PS: False}


# ---------------------------------------------------------------- the grid of a pulse-width table

def test_the_package_grids_file_names_no_pulse_table():
    assert sim.pulse_points_of_grids() == {}


@pytest.mark.parametrize("text, match", [
    ('["sg13g2_dfrbp_1 CLK up pulse"]\nknee_points = 3\n', "is not"),
    ('["sg13g2_dfrbp_1 CLK high pulse"]\nknee_points = 10\n', "not a count"),
    ('["sg13g2_dfrbp_1 CLK high pulse"]\nknee_points = 2.0\n', "not a count"),
    ('["sg13g2_dfrbp_1 CLK high pulse"]\npoints = 3\n', "the one key"),
    ('["sg13g2_dfrbp_1 CLK high pulse"\n', "does not parse")])
def test_garbled_pulse_entries_of_the_grids_file_fail(text, match):
    with pytest.raises(cellsmod.CellError, match=match):
        sim.pulse_points_of_grids(text)


def test_a_pulse_entry_and_an_arc_entry_read_apart():
    text = ('["sg13g2_dfrbp_1 CLK high pulse"]\nknee_points = 4\n'
            '["sg13g2_dfrbp_1 CLK to Q_N fall"]\nfirst_load_points = 3\n')
    assert sim.pulse_points_of_grids(text) == {"sg13g2_dfrbp_1 CLK high pulse": 4}
    assert sim.grid_points(text) == {"sg13g2_dfrbp_1 CLK to Q_N fall": 3}


@pytest.mark.parametrize("knee, want", [
    (56.8e-12, [56.8e-12, 107.9e-12, 261.0e-12]),      # the knee and two points past it, closest near it
    (20e-12, [73.9e-12, 239.8e-12]),                    # below 1.5 times the first slew: from the first slew
    (400e-12, [73.9e-12, 239.8e-12]),                   # above 0.7 times the second slew: likewise
])
def test_knee_slews(knee, want):
    got = decks.knee_slews(18.6e-12, 516.36e-12, knee, 2)
    print([f"{x * 1e12:.1f}" for x in got])
    assert got == pytest.approx(want, rel=2e-3)
