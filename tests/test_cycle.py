"""The switching cycle of an input (cycle.sp, sim.cycle) and its check against the bank .op.

The check on written-out currents just inside and just past its bound, in both parts of the bound; the
deck's text; sim.cycle on written-out plots (a region off the bank doubles the regions, a cycle still off
fails, a missing vector or a value that is not finite fails); and one cycle at tt through ngspice, whose
steady tunnelling currents meet the bank .op of the tt build of the test run.
"""
from __future__ import annotations

import re

import numpy as np
import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import decks, measure, sim
from inputleaksheet import kit as kitmod
from inputleaksheet.measure import MeasureError
from inputleaksheet.raw import Plot, RawError

CELL, PIN = "sg13g2_dlhq_1", "D"
SLEW = decks.PinSlew(18.6e-12, 31e-12, 31e-12)
REL, ABS_A = 0.05, 1e-12


# ---------------------------------------------------------------- the check

def flat(level_off: float, level_on: float, t1=1e-6, t2=1.031e-6, t3=2.031e-6, t4=2.062e-6, t5=3.062e-6):
    t = np.linspace(0.0, t5, 30621)
    y = np.where((t > t2) & (t < t3), level_on, level_off)
    regions = [("OFF", "s0", 0.0, t1), ("ON", "s1", t2, t3), ("OFF", "s0", t4, t5)]
    return t, y, regions


@pytest.mark.parametrize("on,passed", [(-20e-12 * 1.049, True), (-20e-12 * 1.051, False),
                                       (-20e-12 * 0.951, True), (-20e-12 * 0.949, False)])
def test_cycle_check_at_the_relative_bound(on, passed):
    t, y, regions = flat(-13e-12, on)
    got = measure.cycle_check(t, y, regions, {"s0": -13e-12, "s1": -20e-12}, REL, ABS_A)
    print([(x.region, x.tunnel_A, x.bank_A, round(x.share, 4)) for x in got])
    assert [x.passed for x in got] == [True, passed, True]
    assert got[1].when == "s1" and got[1].bank_A == -20e-12


@pytest.mark.parametrize("off,passed", [(0.5e-12 + 0.99e-12, True), (0.5e-12 + 1.01e-12, False)])
def test_cycle_check_at_the_absolute_bound(off, passed):
    """Below 20 pA the bound is 1 pA: 0.5 pA against 1.49 pA passes, against 1.51 pA does not."""
    t, y, regions = flat(off, 3e-12)
    got = measure.cycle_check(t, y, regions, {"s0": 0.5e-12, "s1": 3e-12}, REL, ABS_A)
    assert got[0].passed is passed and got[2].passed is passed and got[1].passed


def test_cycle_check_reads_the_last_tenth_of_each_region():
    """A region that reaches its level only in its last tenth passes; one that leaves it there does not."""
    t, y, regions = flat(-13e-12, 14e-12)
    late = y.copy()
    late[(t > 1.031e-6) & (t < 1.031e-6 + 0.85e-6)] = 0.0
    assert all(x.passed for x in measure.cycle_check(t, late, regions, {"s0": -13e-12, "s1": 14e-12}, REL, ABS_A))
    early = y.copy()
    early[(t > 1.031e-6 + 0.95e-6) & (t < 2.031e-6)] = 0.0
    assert not measure.cycle_check(t, early, regions, {"s0": -13e-12, "s1": 14e-12}, REL, ABS_A)[1].passed


def test_cycle_check_of_a_garbled_input_fails():
    t, y, regions = flat(-13e-12, 14e-12)
    with pytest.raises(MeasureError, match="no bank .op current for state s1"):
        measure.cycle_check(t, y, regions, {"s0": -13e-12}, REL, ABS_A)
    with pytest.raises(MeasureError, match="bank current of s1 is not finite"):
        measure.cycle_check(t, y, regions, {"s0": -13e-12, "s1": float("nan")}, REL, ABS_A)
    bad = y.copy()
    bad[-5] = float("nan")
    with pytest.raises(MeasureError, match="region OFF is not finite"):
        measure.cycle_check(t, bad, regions, {"s0": -13e-12, "s1": 14e-12}, REL, ABS_A)
    with pytest.raises(MeasureError, match="no steady region"):
        measure.cycle_check(t, y, [], {}, REL, ABS_A)
    with pytest.raises(MeasureError, match="not above 0"):
        measure.cycle_check(t, y, regions, {"s0": -13e-12, "s1": 14e-12}, 0.0, ABS_A)


# ---------------------------------------------------------------- the deck

@pytest.fixture(scope="module")
def dlhq(kit, funcs):
    cf = funcs[CELL]
    return cf, kitmod.read_subckt(kit.stdcell_spice, CELL), decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)


def test_cycle_deck_saves_the_gate_transistors_of_the_pin(dlhq):
    cf, sub, corner = dlhq
    side = cf.side_states(PIN)[0]
    nodes = {n: 0.0 for n in decks.settle_nodes(cf, sub)}
    deck, info = decks.cycle(corner, cf, sub, PIN, side, nodes, SLEW)
    gates = [d.name for d in sub.devices if d.nets[1] == PIN]
    print(gates, deck.label)
    assert gates and sorted(info["ops"]) == sorted(gates)
    for name in gates:
        for v in decks.PSP_GATE_OPS:
            assert f"[{v}]" in info["ops"][name][v] and info["ops"][name][v] in deck.needs
    assert [e[0] for e in info["edges"]] == list(decks.CYCLE_REGIONS)
    widths = [b - a for _, a, b in info["edges"]]
    assert widths == pytest.approx([1e-6, 31e-12, 1e-6, 31e-12, 1e-6], rel=1e-9)
    assert re.search(r"^VP_D d 0 pwl\(0 0 1e-06 0 1\.000031e-06 1\.2 2\.000031e-06 1\.2 2\.000062e-06 0\)$",
                     deck.text, re.M)
    assert deck.kind == "cycle" and deck.tstop == pytest.approx(3.000062e-6, rel=1e-12)
    assert ".include" not in deck.text and ".subckt sg13g2_dlhq_1" in deck.text      # the rewritten copy
    doubled, _ = decks.cycle(corner, cf, sub, PIN, side, nodes, SLEW, 2e-6)
    assert doubled.label.endswith("cycle (hold 2 us)")


def test_cycle_deck_refuses_a_high_pin_or_a_missing_node(dlhq):
    cf, sub, corner = dlhq
    nodes = {n: 0.0 for n in decks.settle_nodes(cf, sub)}
    with pytest.raises(ValueError, match="D is high"):
        decks.cycle(corner, cf, sub, PIN, cf.state_by_when("D&!GATE&Q"), nodes, SLEW)
    short = dict(nodes)
    short.pop("q")
    with pytest.raises(ValueError, match="no settled voltage for q"):
        decks.cycle(corner, cf, sub, PIN, cf.side_states(PIN)[0], short, SLEW)


# ---------------------------------------------------------------- sim.cycle on written-out plots

class WrittenOutRunner:
    """Plots for cycle decks: every saved op variable zero but the igs of the first gate transistor,
    which carries `levels[k](region)` (the deck's k-th run), signed by the card's type; `drop` leaves a
    vector out."""

    def __init__(self, corner, sub, levels, drop=None):
        self.corner, self.sub, self.levels, self.drop = corner, sub, levels, drop
        self.decks = []

    def plan(self, n):
        pass

    def key(self, deck):
        return f"{len(self.decks):064x}"

    def run(self, deck):
        k = len(self.decks)
        self.decks.append(deck)
        hold = (deck.tstop - SLEW.ramp_rise_s - SLEW.ramp_fall_s) / 3
        t2, t3 = hold + SLEW.ramp_rise_s, 2 * hold + SLEW.ramp_rise_s
        t = np.unique(np.concatenate([np.linspace(0.0, deck.tstop, 6001), [t2, t3]]))
        on = (t >= t2) & (t <= t3)
        level = np.where(on, self.levels[k]("ON"), self.levels[k]("OFF"))
        data = {"time": t}
        first = None
        for name in deck.needs[1:]:
            data[name] = np.zeros_like(t)
            if first is None and name.endswith("[igs])"):
                first = name
        dev = re.search(r"@n\.x1\.(\w+)\.", first).group(1)
        [d] = [d for d in self.sub.devices if d.name.lower() == dev]
        data[first] = level * self.corner.devices[d.model].card.type
        if self.drop:
            data.pop(self.drop)
        return [Plot("written out", "Transient Analysis", False, list(data), data)]


def settled_nodes(cf, sub):
    return {"nodes_V": {n: 0.0 for n in decks.settle_nodes(cf, sub)}}


def test_sim_cycle_doubles_the_regions_while_one_is_off(dlhq):
    cf, sub, corner = dlhq
    side = cf.side_states(PIN)[0]
    off, on = sim.cycle_states(cf, PIN, side)
    bank = {off.when: -13.4e-12, on.when: 14.4e-12}
    levels = [lambda r: {"OFF": -13.4e-12, "ON": 10e-12}[r], lambda r: {"OFF": -13.4e-12, "ON": 14.4e-12}[r]]
    runner = WrittenOutRunner(corner, sub, levels)
    rec = sim.cycle(runner, corner, cf, sub, PIN, side, settled_nodes(cf, sub), SLEW, bank, REL, ABS_A)
    print([d.label for d in runner.decks], [(s["region"], s["share"]) for s in rec["steady"]])
    assert rec["doublings"] == 1 and rec["hold_s"] == 2 * decks.CYCLE_HOLD_S
    assert [s["region"] for s in rec["steady"]] == ["OFF", "ON", "OFF"]
    assert [s["when"] for s in rec["steady"]] == [off.when, on.when, off.when]
    assert max(s["share"] for s in rec["steady"]) < 1e-9
    n = len(rec["time_s"])
    assert all(len(rec[k]) == n for k in ("v_pin_V", "i_pin_A", "tunnel_A", "igs_A", "igd_A", "igb_A",
                                          "displacement_A"))
    assert np.allclose(np.array(rec["tunnel_A"]), np.array(rec["igs_A"]))


def test_sim_cycle_still_off_after_its_doublings_fails(dlhq, monkeypatch):
    cf, sub, corner = dlhq
    side = cf.side_states(PIN)[0]
    off, on = sim.cycle_states(cf, PIN, side)
    monkeypatch.setattr(decks, "CYCLE_HOLD_DOUBLINGS", 1)
    runner = WrittenOutRunner(corner, sub, [lambda r: 10e-12] * 2)
    with pytest.raises(sim.StateError, match=r"after 1 doublings .*ON \(" + re.escape(on.when)) as e:
        sim.cycle(runner, corner, cf, sub, PIN, side, settled_nodes(cf, sub), SLEW,
                  {off.when: 10e-12, on.when: 14.4e-12}, REL, ABS_A)
    print(e.value)
    assert len(runner.decks) == 2


def test_sim_cycle_of_a_plot_without_a_vector_fails(dlhq):
    cf, sub, corner = dlhq
    side = cf.side_states(PIN)[0]
    off, on = sim.cycle_states(cf, PIN, side)
    runner = WrittenOutRunner(corner, sub, [lambda r: 1e-12], drop=f"i({decks.source_name(PIN).lower()})")
    with pytest.raises(RawError, match="no vector"):
        sim.cycle(runner, corner, cf, sub, PIN, side, settled_nodes(cf, sub), SLEW,
                  {off.when: 1e-12, on.when: 1e-12}, REL, ABS_A)


# ---------------------------------------------------------------- one cycle through ngspice

def test_cycle_at_tt_meets_the_bank_op(tt_build):
    """sg13g2_dlhq_1 D from its first side state at tt: every steady region's tunnelling current within
    5% or 1 pA of the bank .op of the test run's tt build, the ramps' displacement current microamperes,
    and the tunnelling current picoamperes."""
    from inputleaksheet.check import load_bounds, settle_bounds
    from conftest import BOUNDS_FILE
    rec = tt_build["records"][CELL]
    corner, runner = tt_build["corner"], tt_build["runner"]
    b = load_bounds(BOUNDS_FILE)
    got = sim.cycles(runner, corner, [cellsmod.load_cells(None, corner.kit)[CELL]], {CELL: rec}, settle_bounds(b),
                     b["gate_model"]["rel"], b["gate_model"]["abs_A"])[CELL][PIN]
    for s in got["steady"]:
        print(f"{s['region']} {s['when']}: tunnelling {s['tunnel_A'] * 1e12:.4f} pA, bank {s['bank_A'] * 1e12:.4f} pA, "
              f"{s['share']:.3g} of the bound")
        assert s["share"] <= 1
        assert s["bank_A"] == next(st["pins_A"][PIN] for st in rec["states"] if st["when"] == s["when"])
    disp = np.abs(np.array(got["displacement_A"]))
    tun = np.abs(np.array(got["tunnel_A"]))
    print(f"largest displacement {disp.max() * 1e6:.3g} uA, largest tunnelling {tun.max() * 1e12:.3g} pA")
    assert disp.max() > 1e-6 and tun.max() < 1e-10
