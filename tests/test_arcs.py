"""Timing arcs without ngspice: the arcs and side states of the six cells, delay and transition on
written-out waveforms, the arc deck's text, the side-state choice of a table, the grids file, the
timing groups written and read back, the unseen-points comparison and the `arcs` command."""
from __future__ import annotations

import copy
import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, CELLS_FILE
from inputleaksheet import cells as cellsmod
from inputleaksheet import check as checkmod
from inputleaksheet import decks, measure, nldm, sim, store
from inputleaksheet import kit as kitmod
from inputleaksheet import liberty as libmod
from inputleaksheet.cells import Arc, CellError

TH = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
REPO = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------- arcs and side states

def test_arcs_of_the_six_cells(funcs):
    got = {c: [(a.related_pin, a.pin, a.timing_type, a.timing_sense) for a in funcs[c].arcs()
               if a.related_pin not in funcs[c].async_pins] for c in funcs}
    assert got["sg13g2_dfrbp_1"] == [("CLK", "Q", "rising_edge", "non_unate"), ("CLK", "Q_N", "rising_edge", "non_unate")]
    assert got["sg13g2_dfrbpq_1"] == [("CLK", "Q", "rising_edge", "non_unate")]
    assert got["sg13g2_dllrq_1"] == [("GATE_N", "Q", "falling_edge", "non_unate"),
                                     ("D", "Q", "combinational", "positive_unate")]
    assert got["sg13g2_dlhq_1"] == [("GATE", "Q", "rising_edge", "non_unate"),
                                    ("D", "Q", "combinational", "positive_unate")]

    # 22 clock, enable and data tables, 13 of the asynchronous pins (tests/test_async_arcs.py)
    edges = [(c, a, e) for c in funcs for a in funcs[c].arcs() for e in cellsmod.EDGES
             if funcs[c].arc_side_states(a, e)]
    assert len(edges) == 35
    assert len([x for x in edges if x[1].related_pin not in funcs[x[0]].async_pins]) == 22


def test_side_states_of_arcs(funcs):
    df, sd, dl = funcs["sg13g2_dfrbp_1"], funcs["sg13g2_sdfbbp_1"], funcs["sg13g2_dllrq_1"]
    clk_q = Arc("Q", "CLK", "rising_edge", "non_unate")
    assert [s.when for s in df.arc_side_states(clk_q, "rise")] == ["!CLK&D&RESET_B&!Q&Q_N"]
    assert [s.when for s in df.arc_side_states(Arc("Q_N", "CLK", "rising_edge", "non_unate"), "rise")] == \
        ["!CLK&!D&RESET_B&Q&!Q_N"]
    # the scan flop: next_state 1 with SCE picking SCD or D; clear and preset inactive
    assert len(sd.arc_side_states(clk_q, "rise")) == 4
    assert all("RESET_B" in s.when.split("&") and "SET_B" in s.when.split("&")
               for s in sd.arc_side_states(clk_q, "fall"))
    # the latch open on low: GATE_N falls; D to Q while transparent
    assert [s.when for s in dl.arc_side_states(Arc("Q", "GATE_N", "falling_edge", "non_unate"), "rise")] == \
        ["D&GATE_N&RESET_B&!Q"]
    assert [s.when for s in dl.arc_side_states(Arc("Q", "D", "combinational", "positive_unate"), "fall")] == \
        ["D&!GATE_N&RESET_B&Q"]


@pytest.mark.parametrize("arc, out_edge, related", [
    (Arc("Q", "CLK", "rising_edge", "non_unate"), "fall", "rise"),
    (Arc("Q", "G", "falling_edge", "non_unate"), "rise", "fall"),
    (Arc("Q", "D", "combinational", "positive_unate"), "fall", "fall"),
    (Arc("QN", "D", "combinational", "negative_unate"), "fall", "rise"),
    (Arc("QN", "D", "combinational", "negative_unate"), "rise", "fall")])
def test_related_edge(arc, out_edge, related):
    assert arc.related_edge(out_edge) == related


def test_garbled_arc_edges_fail():
    with pytest.raises(CellError, match="output edge 'up'"):
        Arc("Q", "CLK", "rising_edge", "non_unate").related_edge("up")
    with pytest.raises(CellError, match="has no one related edge"):
        Arc("Q", "D", "combinational", "non_unate").related_edge("rise")


def test_a_clock_of_two_pins_has_no_arc():
    cf = cellsmod.CellFunction("c", {"kind": "ff", "clocked_on": "C&E", "next_state": "D", "outputs": {"Q": "IQ"}},
                               ["Q", "C", "D", "E"])
    with pytest.raises(CellError, match="not a function of C alone"):
        cf.arcs()


# ---------------------------------------------------------------- delay and transition

def ramp(t, t0, dur, v0, v1):
    return v0 + (v1 - v0) * np.clip((t - t0) / dur, 0.0, 1.0)


def test_thresholds_ramp():
    assert TH.ramp(18.6e-12, "rise") == pytest.approx(31e-12)
    th = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.3, 0.7, 2.0)
    assert th.ramp(1e-9, "rise") == pytest.approx(2e-9 / 0.8)
    assert th.ramp(1e-9, "fall") == pytest.approx(2e-9 / 0.4)


def test_crossing_takes_the_last_one_and_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert measure.crossing(t, v, 0.5, "rise") == pytest.approx(3.0)
    assert measure.crossing(t, v, 0.25, "rise") == pytest.approx(2.5)
    assert measure.crossing(t, v, 0.5, "fall") == pytest.approx(1.5)
    assert measure.crossing(t, v, 0.5, "rise", after=0.5) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError, match="no fall crossing"):
        measure.crossing(t, v, 0.5, "fall", after=2.5)
    with pytest.raises(measure.MeasureError, match="not rise or fall"):
        measure.crossing(t, v, 0.5, "up")


def test_arc_timing_on_straight_ramps():
    """Input 0 to 1.2 V from 1 ns over 100 ps; output 1.2 V to 0 from 1.05 ns over 1 ns: the input's
    50% at 1.05 ns, the output's at 1.55 ns; 80% to 20% takes 600 ps."""
    t = np.linspace(0, 4e-9, 40001)
    vin = ramp(t, 1e-9, 100e-12, 0.0, 1.2)
    vout = ramp(t, 1.05e-9, 1e-9, 1.2, 0.0)
    e = measure.arc_timing(t, vin, vout, 1.2, TH, "rise", "fall", 1e-9)
    assert e.delay == pytest.approx(500e-12, abs=1e-15)
    assert e.transition == pytest.approx(600e-12, abs=1e-15)
    # derate 0.5: the table holds the threshold time divided by the derate
    th = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.5)
    assert measure.arc_timing(t, vin, vout, 1.2, th, "rise", "fall", 1e-9).transition == pytest.approx(1.2e-9, abs=1e-15)


def test_arc_timing_of_a_slow_input_may_be_negative():
    t = np.linspace(0, 6e-9, 60001)
    vin = ramp(t, 1e-9, 4e-9, 0.0, 1.2)          # 50% at 3 ns
    vout = ramp(t, 2e-9, 0.2e-9, 0.0, 1.2)        # 50% at 2.1 ns
    e = measure.arc_timing(t, vin, vout, 1.2, TH, "rise", "rise", 1e-9)
    assert e.delay == pytest.approx(-0.9e-9, abs=1e-15)


def test_arc_timing_of_an_output_that_does_not_settle_or_starts_wrong_fails():
    t = np.linspace(0, 2e-9, 2001)
    vin = ramp(t, 0.1e-9, 0.1e-9, 0.0, 1.2)
    with pytest.raises(measure.MeasureError, match="the window is too short"):
        measure.arc_timing(t, vin, ramp(t, 0.2e-9, 4e-9, 0.0, 1.2), 1.2, TH, "rise", "rise", 0.1e-9)
    with pytest.raises(measure.MeasureError, match="starts at"):
        measure.arc_timing(t, vin, np.full_like(t, 1.2), 1.2, TH, "rise", "rise", 0.1e-9)


def test_thresholds_of_the_shipped_header(typ_lib):
    th = libmod.thresholds(libmod.header_from_shipped(typ_lib, 1.2, 25))
    assert th == TH


@pytest.mark.parametrize("name, value, match", [
    ("slew_lower_threshold_pct_rise", 85, "is not below"), ("input_threshold_pct_fall", 100, "between 0 and 100"),
    ("slew_derate_from_library", 0, "not positive"), ("output_threshold_pct_rise", "x", "not a number")])
def test_garbled_thresholds_fail(typ_lib, name, value, match):
    h = libmod.header_from_shipped(typ_lib, 1.2, 25)
    h = [libmod.Attribute(a.name, value) if a.name == name else a for a in h]
    with pytest.raises(libmod.LibertyError, match=match):
        libmod.thresholds(h)


# ---------------------------------------------------------------- the arc deck

@pytest.fixture(scope="module")
def dlhq(kit, funcs):
    return funcs["sg13g2_dlhq_1"], kitmod.read_subckt(kit.stdcell_spice, "sg13g2_dlhq_1")


def test_arc_deck_text(kit, dlhq):
    cf, sub = dlhq
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    a = Arc("Q", "GATE", "rising_edge", "non_unate")
    [st] = cf.arc_side_states(a, "rise")
    nodes = {n: 0.25 for n in decks.settle_nodes(cf, sub)}
    deck, info = decks.arc(corner, cf, sub, a, "rise", st, nodes, 0.3294e-9, [1e-15, 2.34e-14], 0.549e-9)
    text = deck.text
    assert "VP_GATE gate 0 pwl(0 0 1e-10 0 6.49e-10 1.2)" in text
    assert "VP_D d 0 1.2" in text
    assert "CL q 0 1e-15" in text and "foreach c 1e-15 2.34e-14" in text
    assert sorted(re.findall(r"v\(([^)]+)\)=0\.25", text)) == sorted(nodes)
    assert decks.ARC_STEP in text and "set num_threads=1" in text
    assert deck.plots == 2 and deck.kind == "arc"
    assert info["tstop"] == pytest.approx(decks.ARC_LEAD_S + 0.549e-9 + decks.ARC_WINDOW_S
                                          + decks.ARC_WINDOW_S_PER_F * 2.34e-14)


def test_arc_deck_of_a_wrong_state_or_garbled_input_fails(kit, dlhq):
    cf, sub = dlhq
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    a = Arc("Q", "GATE", "rising_edge", "non_unate")
    nodes = {n: 0.0 for n in decks.settle_nodes(cf, sub)}
    open_ = cf.state_by_when("D&GATE&Q")
    with pytest.raises(ValueError, match="GATE is not at the level"):
        decks.arc(corner, cf, sub, a, "rise", open_, nodes, 1e-10, [1e-15], 1e-10)
    [st] = cf.arc_side_states(a, "rise")
    with pytest.raises(ValueError, match="no settled voltage"):
        decks.arc(corner, cf, sub, a, "rise", st, {}, 1e-10, [1e-15], 1e-10)
    with pytest.raises(ValueError, match="not a list of capacitances"):
        decks.arc(corner, cf, sub, a, "rise", st, nodes, 1e-10, [0.0], 1e-10)


def test_split_first_interval():
    assert decks.split_first_interval([1.0, 3.0, 7.0], 1) == [1.0, 2.0, 3.0, 7.0]
    assert decks.split_first_interval([1.0, 5.0], 3) == [1.0, 2.0, 3.0, 4.0, 5.0]
    assert decks.split_first_interval([1.0, 5.0], 0) == [1.0, 5.0]


# ---------------------------------------------------------------- the side state of each point

def plan(funcs, sides=("a", "b")):
    cf = funcs["sg13g2_sdfbbp_1"]
    a = Arc("Q", "CLK", "rising_edge", "non_unate")
    states = cf.arc_side_states(a, "rise")[:len(sides)]
    g = kitmod.Grid("T", "input_net_transition", "total_output_net_capacitance", (1.0, 2.0, 3.0), (1.0, 2.0, 3.0))
    return sim.TablePlan(cf, a, "rise", g, [1e-11, 2e-11, 3e-11], [1e-15, 2e-15, 3e-15], states)


def probe(pl, delays: dict[str, list[float]], transitions: dict[str, list[float]] | None = None):
    """Probe results: delays[when] and transitions[when] (default 10 ps) for the five probe points in
    probe_runs order."""
    out, k = [], {}
    for st, slew, loads in pl.probe_runs():
        i = k.setdefault(st.when, 0)
        tr = transitions[st.when] if transitions else [1e-11] * 5
        pts = [{"delay_s": delays[st.when][i + n], "transition_s": tr[i + n]} for n in range(len(loads))]
        k[st.when] = i + len(loads)
        out.append({"key": "k", "when": st.when, "slew_s": slew, "loads_F": loads, "points": pts})
    return out


def test_probe_runs(funcs):
    pl = plan(funcs)
    runs = pl.probe_runs()
    assert len(runs) == 6 and sum(len(r[2]) for r in runs) == 10
    assert plan(funcs, ("a",)).probe_runs() == []


@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_side_state_is_swept_in_either_order(funcs, order):
    pl = plan(funcs)
    w0, w1 = [s.when for s in pl.sides]
    slow, fast = (w0, w1) if order == 0 else (w1, w0)
    pl.take_probes(probe(pl, {slow: [100e-12 + 1e-12] * 5, fast: [100e-12] * 5}))
    assert [s.when for s in pl.swept] == [slow]


def test_side_states_within_the_tie_are_one_and_beyond_it_both(funcs):
    pl = plan(funcs)
    w0, w1 = [s.when for s in pl.sides]
    tie = decks.ARC_TIE_S
    pl.take_probes(probe(pl, {w0: [100e-12] * 5, w1: [100e-12 + 0.9 * tie] * 5}))
    assert [s.when for s in pl.swept] == [w0]                 # within the tie: the first in order
    pl.take_probes(probe(pl, {w0: [100e-12, 100e-12, 100e-12, 100e-12, 100e-12 + 1.1 * tie],
                              w1: [100e-12 + 1.1 * tie, 100e-12, 100e-12, 100e-12, 100e-12]}))
    assert [s.when for s in pl.swept] == [w0, w1]             # each slowest at one point


@pytest.mark.parametrize("order", [0, 1])
def test_a_side_state_with_the_greatest_transition_alone_is_swept_too(funcs, order):
    pl = plan(funcs)
    w0, w1 = [s.when for s in pl.sides]
    slow, wide = (w0, w1) if order == 0 else (w1, w0)
    tie = decks.ARC_TIE_S
    pl.take_probes(probe(pl, {slow: [100e-12 + 1.1 * tie] * 5, wide: [100e-12] * 5},
                         {slow: [20e-12] * 5, wide: [20e-12, 20e-12, 20e-12, 20e-12, 20e-12 + 1.1 * tie]}))
    assert sorted(s.when for s in pl.swept) == sorted([slow, wide])
    pl.take_probes(probe(pl, {slow: [100e-12 + 1.1 * tie] * 5, wide: [100e-12] * 5},
                         {slow: [20e-12] * 5, wide: [20e-12 + 0.9 * tie] * 5}))
    assert [s.when for s in pl.swept] == [slow]               # within the tie: the slowest holds both


def test_a_probe_point_without_a_side_state_fails(funcs):
    pl = plan(funcs)
    res = probe(pl, {s.when: [1e-10] * 5 for s in pl.sides})
    with pytest.raises(sim.StateError, match="lacks a side state"):
        pl.take_probes(res[:-1])


@pytest.mark.parametrize("order", [0, 1])
def test_each_point_takes_the_slowest_swept_side_state(funcs, order):
    pl = plan(funcs)
    pl.swept = list(pl.sides)
    w0, w1 = [s.when for s in pl.sides]
    results = []
    for w, base in ((w0, 100e-12), (w1, 101e-12)) if order == 0 else ((w1, 101e-12), (w0, 100e-12)):
        for i, slew in enumerate(pl.slews):
            d = [base + (5e-12 if (w == w0 and i == 2) else 0.0)] * 3
            results.append({"key": w, "when": w, "slew_s": slew, "loads_F": pl.loads,
                            "points": [{"delay_s": x, "transition_s": x / 10} for x in d]})
    t = pl.table(results)
    assert t["winner"][0] == [w1] * 3 and t["winner"][2] == [w0] * 3
    assert t["delay_s"][0][0] == pytest.approx(101e-12) and t["delay_s"][2][1] == pytest.approx(105e-12)
    assert t["transition_s"][2][1] == pytest.approx(10.5e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_each_point_takes_the_greatest_transition_apart_from_the_delay(funcs, order):
    pl = plan(funcs)
    pl.swept = list(pl.sides)
    w0, w1 = [s.when for s in pl.sides]
    slow, wide = (w0, w1) if order == 0 else (w1, w0)
    results = []
    for w in (w0, w1):
        for i, slew in enumerate(pl.slews):
            d = 101e-12 if w == slow else 100e-12
            tr = [30e-12 + 1e-12 * i + 2e-12 * j if w == wide else 20e-12 for j in range(3)]
            results.append({"key": w, "when": w, "slew_s": slew, "loads_F": pl.loads,
                            "points": [{"delay_s": d, "transition_s": x} for x in tr]})
    t = pl.table(results)
    assert t["winner"] == [[slow] * 3] * 3 and t["transition_winner"] == [[wide] * 3] * 3
    assert t["delay_s"][1][2] == pytest.approx(101e-12)
    assert t["transition_s"][1][2] == pytest.approx(35e-12) and t["transition_s"][2][0] == pytest.approx(32e-12)


# ---------------------------------------------------------------- the grids file

def test_the_package_grids_file():
    assert sim.grid_points() == {"sg13g2_dfrbp_1 CLK to Q_N fall": 3, "sg13g2_dfrbp_2 CLK to Q_N fall": 3,
                                 "sg13g2_dfrbp_1 RESET_B to Q_N rise": 3, "sg13g2_dfrbp_2 RESET_B to Q_N rise": 3,
                                 "sg13g2_dllrq_1 RESET_B to Q fall": 3, "sg13g2_dllrq_1 RESET_B to Q rise": 3,
                                 "sg13g2_sdfbbp_1 SET_B to Q_N fall": 3, "sg13g2_sdfbbp_1 SET_B to Q_N rise": 3}


@pytest.mark.parametrize("text, match", [
    ('["sg13g2_dfrbp_1 CLK Q_N fall"]\nfirst_load_points = 3\n', "is not"),
    ('["sg13g2_dfrbp_1 CLK to Q_N down"]\nfirst_load_points = 3\n', "is not"),
    ('["sg13g2_dfrbp_1 CLK to Q_N fall"]\nfirst_load_points = -1\n', "not a count"),
    ('["sg13g2_dfrbp_1 CLK to Q_N fall"]\nfirst_load_points = true\n', "not a count"),
    ('["sg13g2_dfrbp_1 CLK to Q_N fall"]\npoints = 3\n', "the one key"),
    ('["sg13g2_dfrbp_1 CLK to Q_N fall"\n', "does not parse")])
def test_garbled_grids_file_fails(text, match):
    with pytest.raises(CellError, match=match):
        sim.grid_points(text)


def test_table_plans_of_the_kit(kit, funcs):
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    plans = sim.table_plans(corner, [funcs["sg13g2_dfrbp_1"], funcs["sg13g2_dfrbp_2"]])
    loads = {(p.cf.name, p.arc.pin, p.out_edge): p.loads for p in plans if p.arc.related_pin == "CLK"}
    assert len(plans) == 12 and len(loads) == 8
    assert len(loads[("sg13g2_dfrbp_1", "Q", "rise")]) == 8
    assert loads[("sg13g2_dfrbp_1", "Q", "rise")][:3] == pytest.approx([1e-15, 12.2e-15, 23.4e-15])
    assert len(loads[("sg13g2_dfrbp_1", "Q_N", "fall")]) == 10
    assert loads[("sg13g2_dfrbp_2", "Q", "fall")][-1] == pytest.approx(0.6e-12)


def test_a_grids_entry_that_names_no_table_fails(kit, funcs, monkeypatch):
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    monkeypatch.setattr(sim, "grid_points", lambda: {"sg13g2_dlhq_1 GATE to Q_N fall": 2})
    with pytest.raises(CellError, match="name no table"):
        sim.table_plans(corner, [funcs["sg13g2_dlhq_1"]])


# ---------------------------------------------------------------- written and read back

def table_record(delay0: float = 100e-12) -> dict:
    i1 = [18.6e-12, 96.6e-12, 174e-12]
    i2 = [1e-15, 12.2e-15, 23.4e-15, 39e-15]
    d = [[delay0 + 1e-12 * i + 3e-12 * j + 0.1e-12 * i * j for j in range(4)] for i in range(3)]
    tr = [[20e-12 + 2e-12 * j + 0.5e-12 * i for j in range(4)] for i in range(3)]
    w = "!D&GATE&!Q"
    return {"pin": "Q", "related_pin": "D", "timing_type": "combinational", "timing_sense": "positive_unate",
            "out_edge": "rise", "related_edge": "rise", "template": "inputleaksheet_3x4", "kit_template": "T",
            "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
            "index_1_s": i1, "index_2_F": i2, "delay_s": d, "transition_s": tr,
            "winner": [[w] * 4 for _ in range(3)], "side_states": [w], "swept": [w], "probes": [], "keys": ["k"]}


@pytest.fixture()
def with_table(case):
    rec = case("cli_results_sg13g2_dlhq_1.json")
    rec["tables"] = [table_record()]
    fall = table_record(90e-12)
    fall.update(out_edge="fall", related_edge="fall", side_states=["D&GATE&Q"], swept=["D&GATE&Q"],
                winner=[["D&GATE&Q"] * 4 for _ in range(3)])
    rec["tables"].append(fall)
    for t in (table_record(120e-12), table_record(110e-12)):          # GATE to Q: the latch's enable arc
        edge = "rise" if len(rec["tables"]) == 2 else "fall"
        w = "D&!GATE&!Q" if edge == "rise" else "!D&!GATE&Q"
        t.update(related_pin="GATE", timing_type="rising_edge", timing_sense="non_unate", out_edge=edge,
                 side_states=[w], swept=[w], winner=[[w] * 4 for _ in range(3)])
        rec["tables"].append(t)
    return rec


def test_timing_groups_read_back(tmp_path, funcs, typ_lib, with_table):
    header = libmod.header_from_shipped(typ_lib, 1.2, 25)
    sc = libmod.scales(header)
    tmpl = libmod.templates_of([with_table], sc)
    p = libmod.write_cell(tmp_path, with_table, funcs["sg13g2_dlhq_1"], header, tmpl)
    text = p.read_text()
    assert "lu_table_template (inputleaksheet_3x4)" in text and "max_capacitance : 0.039;" in text
    got = libmod.timing_tables(libmod.read(p).get_group("cell", "sg13g2_dlhq_1"), sc, p)
    assert sorted(got) == sorted([("Q", "D", "combinational", k) for k in libmod.TABLE_KINDS]
                                 + [("Q", "GATE", "rising_edge", k) for k in libmod.TABLE_KINDS])
    t = got[("Q", "D", "combinational", "cell_rise")]
    assert t.index_2 == pytest.approx(tuple(with_table["tables"][0]["index_2_F"]))
    assert np.allclose(t.values, with_table["tables"][0]["delay_s"], rtol=1e-6, atol=0)
    assert got[("Q", "D", "combinational", "cell_fall")].values[0][0] == pytest.approx(90e-12)
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(REPO / "sta" / "read_lib.tcl")],
                         env={**os.environ, "LIB": str(p)}, capture_output=True, text=True, timeout=120)
    assert sta.returncode == 0 and (sta.stdout + sta.stderr).split() == ["cell", "sg13g2_dlhq_1"], sta.stdout + sta.stderr


def test_a_table_naming_an_undefined_template_fails(tmp_path, funcs, typ_lib, with_table):
    header = libmod.header_from_shipped(typ_lib, 1.2, 25)
    with pytest.raises(libmod.LibertyError, match="which the header does not define"):
        libmod.write_cell(tmp_path, with_table, funcs["sg13g2_dlhq_1"], header, [])


def test_a_garbled_written_table_fails(tmp_path, funcs, typ_lib, with_table):
    header = libmod.header_from_shipped(typ_lib, 1.2, 25)
    sc = libmod.scales(header)
    p = libmod.write_cell(tmp_path, with_table, funcs["sg13g2_dlhq_1"], header, libmod.templates_of([with_table], sc))
    text = p.read_text()
    bad = re.sub(r'("0\.1, 0\.103, 0\.106), 0\.109"', r'\1"', text, count=1)
    assert bad != text
    p.write_text(bad)
    with pytest.raises(libmod.LibertyError, match="cell_rise"):
        libmod.timing_tables(libmod.read(p).get_group("cell", "sg13g2_dlhq_1"), sc, p)


@pytest.mark.parametrize("change, match", [
    (lambda t: t["delay_s"].pop(), "a 3 x 4 grid"),
    (lambda t: t["index_1_s"].reverse(), "rising"),
    (lambda t: t.update(pin="Q_N"), "an output and an input"),
    (lambda t: t["winner"][0].__setitem__(0, "D&GATE&Q"), "a side state at each point"),
    (lambda t: t["transition_s"][0].__setitem__(0, 0.0), "transitions above 0")])
def test_garbled_tables_in_the_store_fail(tmp_path, with_table, change, match):
    rec = copy.deepcopy(with_table)
    change(rec["tables"][0])
    p = store.save(tmp_path, rec)
    with pytest.raises(store.StoreError, match=match):
        store.load(tmp_path, rec["corner"], rec["cell"], need=("tables",))


# ---------------------------------------------------------------- unseen points against the written table

def unseen_plan(funcs, delay_scale=1.0):
    rec = {"cell": "sg13g2_dlhq_1"}
    t = table_record()
    t["side_states"] = ["!D&GATE&!Q", "D&GATE&Q"]
    d = nldm.Table.of(t["index_1_s"], t["index_2_F"], t["delay_s"])
    tr = nldm.Table.of(t["index_1_s"], t["index_2_F"], t["transition_s"])
    return checkmod.UnseenPlan(rec, funcs["sg13g2_dlhq_1"], t, d, tr, nldm.unseen_points(t["index_1_s"], t["index_2_F"]))


def runs_at(pl, factor: dict[str, float]):
    """Runs whose values are the written table's interpolation times a factor per side state."""
    out = {}
    for w in pl.table["side_states"]:
        for name, x1, x2 in pl.points:
            r = out.setdefault((0, w, x1), {"loads_F": [], "points": []})
            r["loads_F"].append(x2)
            r["points"].append({"delay_s": nldm.interpolate(pl.delay, x1, x2) * factor[w],
                                "transition_s": nldm.interpolate(pl.transition, x1, x2)})
    return out


@pytest.mark.parametrize("slow", ["!D&GATE&!Q", "D&GATE&Q"])
def test_unseen_just_inside_and_just_past_the_bound_in_either_order(funcs, slow):
    pl = unseen_plan(funcs)
    other = [w for w in pl.table["side_states"] if w != slow][0]
    ok = checkmod.unseen_compare([pl], runs_at(pl, {slow: 1 / 0.951, other: 0.5}))
    assert ok.passed and ok.data[0]["share"] == pytest.approx((1 - 0.951) / 0.05, rel=1e-3)
    miss = checkmod.unseen_compare([pl], runs_at(pl, {slow: 1 / 0.949, other: 0.5}))
    assert not miss.passed and "Misses" in "\n".join(miss.lines)
    assert miss.data[0]["side_states"] == [slow]


@pytest.mark.parametrize("order", [0, 1])
def test_unseen_transition_is_held_to_the_greatest_transition(funcs, order):
    pl = unseen_plan(funcs)
    pl.transition = nldm.Table.of(pl.transition.index_1, pl.transition.index_2,
                                  [[10 * x for x in row] for row in pl.transition.values])     # 5% above 2 ps
    w0, w1 = pl.table["side_states"]
    slow, wide = (w0, w1) if order == 0 else (w1, w0)
    runs = runs_at(pl, {slow: 1.0, wide: 0.9})

    # the faster side state's transition just inside the bound above the table passes, just past it misses
    for factor, passed in ((1 / 0.951, True), (1 / 0.949, False)):
        rs = copy.deepcopy(runs)
        for (_, w, _), r in rs.items():
            for pt in r["points"]:
                pt["transition_s"] *= factor if w == wide else 0.5
        res = checkmod.unseen_compare([pl], rs)
        assert res.passed is passed
        if not passed:
            assert res.data[0]["side_states"] == sorted([slow, wide]) and "transition" in res.data[0]["worst"]


def test_unseen_without_a_run_fails(funcs):
    pl = unseen_plan(funcs)
    runs = runs_at(pl, {w: 1.0 for w in pl.table["side_states"]})
    runs.pop(next(iter(runs)))
    with pytest.raises(checkmod.CheckError, match="no run of side state"):
        checkmod.unseen_compare([pl], runs)


def test_arc_timing_settle_limit_just_inside_and_just_past():
    t = np.linspace(0, 2e-9, 20001)
    vin = ramp(t, 0.1e-9, 0.1e-9, 0.0, 1.2)
    inside = ramp(t, 0.2e-9, 0.2e-9, 0.0, 1.2 * 0.981)
    past = ramp(t, 0.2e-9, 0.2e-9, 0.0, 1.2 * 0.979)
    measure.arc_timing(t, vin, inside, 1.2, TH, "rise", "rise", 0.1e-9)
    with pytest.raises(measure.MeasureError, match="ends at"):
        measure.arc_timing(t, vin, past, 1.2, TH, "rise", "rise", 0.1e-9)


def test_shipped_grid_of_an_arc_the_kit_does_not_have_fails(typ_lib):
    with pytest.raises(kitmod.KitError, match="has no cell_rise for pin Q related_pin CLK"):
        kitmod.shipped_grid(typ_lib, "sg13g2_dlhq_1", "Q", "CLK", "rising_edge", "cell_rise")
    g = kitmod.shipped_grid(typ_lib, "sg13g2_dlhq_1", "Q", "GATE", "rising_edge", "cell_rise")
    assert g.index_1[0] == 0.0186 and g.index_2[-1] == 0.3 and len(g.index_1) == len(g.index_2) == 7


@pytest.mark.parametrize("text", ["0.1, 0.1", "0.2, 0.1", "0.1", "0.1, x"])
def test_garbled_shipped_index_fails(text):
    with pytest.raises(kitmod.KitError, match="index"):
        kitmod._floats(text, "case")


# ---------------------------------------------------------------- the pin-capacitance slews

def _plans(*axes):
    from types import SimpleNamespace
    return [SimpleNamespace(slews=list(a)) for a in axes]


def test_pincap_slews_are_the_first_middle_and_last_of_the_axis():
    axis = [18.6e-12, 96.6e-12, 174e-12, 329.4e-12, 640.8e-12, 1263e-12, 2507.4e-12]
    got = sim.pincap_slews(_plans(axis, axis), TH)
    assert [x.slew_s for x in got] == [axis[0], axis[3], axis[-1]]
    assert [x.ramp_rise_s for x in got] == pytest.approx([31e-12, 549e-12, 4179e-12])
    assert [x.ramp_fall_s for x in got] == [x.ramp_rise_s for x in got]
    # other thresholds on the fall: its ramp follows them
    th = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.1, 0.9, 1.0)
    assert sim.pincap_slews(_plans(axis), th)[0].ramp_fall_s == pytest.approx(18.6e-12 / 0.8)


def test_pincap_slews_of_tables_that_disagree_or_of_a_short_axis_fail():
    axis = [18.6e-12, 96.6e-12, 174e-12, 329.4e-12]
    with pytest.raises(sim.StateError, match="2 input slew axes"):
        sim.pincap_slews(_plans(axis, axis[:-1] + [330e-12]), TH)
    with pytest.raises(sim.StateError, match="fewer than three"):
        sim.pincap_slews(_plans(axis[:2]), TH)
    with pytest.raises(sim.StateError, match="0 input slew axes"):
        sim.pincap_slews([], TH)
