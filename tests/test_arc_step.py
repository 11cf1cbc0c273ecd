"""The arc deck's step control (decks.ARC_STEP, decks.ARC_TMAX_S) against a step four times finer, at the
smallest and the largest point of a table (design review, finding 7; architecture, section 6).

The deck's step is set by ngspice's truncation-error control (reltol, trtol), capped by ARC_TMAX_S. The
finer run keeps the options and caps every step at a quarter of the median step the deck took between
the start of the input ramp and the output's last slew-threshold crossing. Every delay and transition
must agree within 1% or 0.5 ps, whichever is larger. trtol four times larger (0.4) misses that rule at
one of the points, so 0.1 is the coarsest of the two.

Runs on sg13g2_dfrbp_1 of the tt build of the test run (conftest.tt_build), CLK to Q rise and CLK to Q_N
fall (the table whose transition moves most with the input slew).
"""
from __future__ import annotations

import numpy as np
import pytest

from conftest import BOUNDS_FILE
from inputleaksheet import check as checkmod
from inputleaksheet import decks, measure, sim
from inputleaksheet import kit as kitmod

CELL = "sg13g2_dfrbp_1"
REL, ABS_S = 0.01, 0.5e-12


def close(a: float, b: float) -> bool:
    return abs(a - b) <= max(REL * abs(b), ABS_S)


@pytest.fixture(scope="module")
def setup(tt_build, funcs):
    cf = funcs[CELL]
    sub = kitmod.read_subckt(tt_build["corner"].kit.stdcell_spice, CELL)
    rec = tt_build["records"][CELL]
    bounds = checkmod.settle_bounds(checkmod.load_bounds(BOUNDS_FILE))
    return cf, sub, rec, bounds, tt_build["corner"].thresholds


def run_point(tt_build, setup, pin, out_edge, slew, load, monkeypatch, step=None, tmax=None):
    """Delay, transition and the median step around the edge of one point of a table."""
    cf, sub, rec, bounds, th = setup
    a = next(x for x in cf.arcs() if x.pin == pin and x.related_pin == "CLK")
    [state] = cf.arc_side_states(a, out_edge)
    runner, corner = tt_build["runner"], tt_build["corner"]
    settled = sim.settle_state(runner, corner, cf, sub, state, bounds)
    with monkeypatch.context() as m:
        if step is not None:
            m.setattr(decks, "ARC_STEP", step)
        if tmax is not None:
            m.setattr(decks, "ARC_TMAX_S", tmax)
        deck, info = decks.arc(corner, cf, sub, a, out_edge, state, settled["nodes_V"], slew, [load],
                               th.ramp(slew, "rise"))
        [plot] = runner.run(deck)
    t, vin, vout = plot["time"], plot[info["in"]], plot[info["out"]]
    e = measure.arc_timing(t, vin, vout, corner.vdd, th, "rise", out_edge, info["t_start"])
    lo, hi = (th.slew_lower_rise, th.slew_upper_rise) if out_edge == "rise" else (th.slew_upper_fall, th.slew_lower_fall)
    t_end = measure.crossing(t, vout, hi * corner.vdd, out_edge, info["t_start"])
    idx = np.nonzero((t >= info["t_start"]) & (t <= t_end))[0]
    assert len(idx) > 2
    return e, float(np.median(np.diff(t[max(idx[0] - 1, 0):idx[-1] + 2])))


@pytest.mark.parametrize("pin, out_edge", [("Q", "rise"), ("Q_N", "fall")])
def test_arc_step_against_a_step_four_times_finer(tt_build, setup, monkeypatch, pin, out_edge):
    rec = setup[2]
    [t] = [x for x in rec["tables"] if x["pin"] == pin and x["out_edge"] == out_edge]
    for slew, load in ((t["index_1_s"][0], t["index_2_F"][0]), (t["index_1_s"][-1], t["index_2_F"][-1])):
        e, big = run_point(tt_build, setup, pin, out_edge, slew, load, monkeypatch)
        f, _ = run_point(tt_build, setup, pin, out_edge, slew, load, monkeypatch, tmax=big / 4)
        print(f"{pin} {out_edge} at {slew * 1e9:g} ns, {load * 1e12:g} pF: delay {e.delay * 1e12:.3f} ps "
              f"(finer {f.delay * 1e12:.3f}), transition {e.transition * 1e12:.3f} ps (finer "
              f"{f.transition * 1e12:.3f}); median step {big * 1e12:.3g} ps")
        assert close(e.delay, f.delay) and close(e.transition, f.transition)


def test_trtol_four_times_larger_misses_at_one_point(tt_build, setup, monkeypatch):
    coarse = decks.ARC_STEP.replace("trtol=0.1", "trtol=0.4")
    assert coarse != decks.ARC_STEP
    rec = setup[2]
    [t] = [x for x in rec["tables"] if x["pin"] == "Q" and x["out_edge"] == "rise"]
    missed = []
    for slew, load in ((t["index_1_s"][0], t["index_2_F"][0]), (t["index_1_s"][-1], t["index_2_F"][-1])):
        e, big = run_point(tt_build, setup, "Q", "rise", slew, load, monkeypatch, step=coarse)
        f, _ = run_point(tt_build, setup, "Q", "rise", slew, load, monkeypatch, step=coarse, tmax=big / 4)
        print(f"trtol 0.4 at {slew * 1e9:g} ns, {load * 1e12:g} pF: transition {e.transition * 1e12:.3f} ps, "
              f"finer {f.transition * 1e12:.3f} ps; delay {e.delay * 1e12:.3f}, finer {f.delay * 1e12:.3f} ps")
        missed.append(not (close(e.delay, f.delay) and close(e.transition, f.transition)))
    assert any(missed)


# ---------------------------------------------------------------- the window after the ramp

def test_a_window_the_output_misses_is_doubled(tt_build, setup, monkeypatch):
    """CLK to Q rise at the smallest slew and the largest load with a first window of 0.2 ns and 1 ns a
    pF, too short for the output to reach its rail: sim.arc_points doubles the window until it does, and
    the delay and transition equal those of the default window within 0.1 ps. With no doubling allowed the
    same run fails, naming the load and the output's last voltage."""
    cf, sub, rec, bounds, th = setup
    runner, corner = tt_build["runner"], tt_build["corner"]
    a = next(x for x in cf.arcs() if x.pin == "Q" and x.related_pin == "CLK")
    [state] = cf.arc_side_states(a, "rise")
    settled = sim.settle_state(runner, corner, cf, sub, state, bounds)
    slew, loads = 0.0186e-9, [0.0066e-12, 0.3e-12]
    ref = sim.arc_points(runner, corner, cf, sub, a, "rise", state, settled, slew, loads, th)
    with monkeypatch.context() as m:
        m.setattr(decks, "ARC_WINDOW_S", 0.2e-9)
        m.setattr(decks, "ARC_WINDOW_S_PER_F", 1e-9 / 1e-12)
        done_before = runner.done
        got = sim.arc_points(runner, corner, cf, sub, a, "rise", state, settled, slew, loads, th)
        runs = runner.done - done_before
        m.setattr(decks, "ARC_WINDOW_DOUBLINGS", 0)
        with pytest.raises(sim.StateError, match=r"after 0 doublings of the window .*: 0.3 pF at 0\.\d+ V") as e:
            sim.arc_points(runner, corner, cf, sub, a, "rise", state, settled, slew, loads, th)
    print(f"decks run with a 1 ns/pF window: {runs}; {e.value}")
    for r, g in zip(ref["points"], got["points"]):
        print(f"delay {r['delay_s'] * 1e12:.3f} / {g['delay_s'] * 1e12:.3f} ps, transition "
              f"{r['transition_s'] * 1e12:.3f} / {g['transition_s'] * 1e12:.3f} ps")
        assert abs(r["delay_s"] - g["delay_s"]) < 0.1e-12
        assert abs(r["transition_s"] - g["transition_s"]) < 0.1e-12
    assert runs >= 2
