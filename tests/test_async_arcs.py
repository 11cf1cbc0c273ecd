"""Clear, preset and release arcs without ngspice."""
from __future__ import annotations

import copy
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import decks, sim
from inputleaksheet import kit as kitmod
from inputleaksheet import liberty as libmod
from inputleaksheet.cells import Arc, CellError

REPO = Path(__file__).resolve().parent.parent


def async_tables(cf):
    """(related pin, pin, timing_type, timing_sense, when, output edge, side-state count) of every
    asynchronous table of a cell, in the order the tables are planned."""
    return [(a.related_pin, a.pin, a.timing_type, a.timing_sense, a.when, e, len(cf.arc_side_states(a, e)))
            for a in cf.arcs() if a.related_pin in cf.async_pins for e in cellsmod.EDGES
            if cf.arc_side_states(a, e)]


# ---------------------------------------------------------------- the groups of the six cells

def test_asynchronous_tables_of_the_six_cells(funcs):
    print("checking the asynchronous tables each function implies")
    reset = [("RESET_B", "Q", "clear", "positive_unate", "", "fall", 4),
             ("RESET_B", "Q_N", "preset", "negative_unate", "", "rise", 4)]
    assert async_tables(funcs["sg13g2_dfrbp_1"]) == reset
    assert async_tables(funcs["sg13g2_dfrbp_2"]) == reset
    assert async_tables(funcs["sg13g2_dfrbpq_1"]) == reset[:1]
    assert async_tables(funcs["sg13g2_dlhq_1"]) == []
    assert async_tables(funcs["sg13g2_dllrq_1"]) == [
        ("RESET_B", "Q", "clear", "positive_unate", "", "fall", 3),
        ("RESET_B", "Q", "combinational_rise", "positive_unate", "D&!GATE_N", "rise", 1)]
    assert async_tables(funcs["sg13g2_sdfbbp_1"]) == [
        ("RESET_B", "Q", "clear", "positive_unate", "", "fall", 16),
        ("RESET_B", "Q_N", "preset", "negative_unate", "", "rise", 16),
        ("SET_B", "Q", "preset", "negative_unate", "RESET_B", "rise", 16),
        ("SET_B", "Q_N", "clear", "positive_unate", "RESET_B", "fall", 16),
        ("SET_B", "Q", "clear", "negative_unate", "!RESET_B", "fall", 16),
        ("SET_B", "Q_N", "preset", "positive_unate", "!RESET_B", "rise", 16)]
    assert sum(len(async_tables(cf)) for cf in funcs.values()) == 13


def test_a_group_holds_its_one_output_edge(funcs):
    for cf in funcs.values():
        for a in cf.arcs():
            if a.related_pin not in cf.async_pins:
                continue
            [edge] = a.out_edges
            other = "rise" if edge == "fall" else "fall"
            assert cf.arc_side_states(a, other) == []
            with pytest.raises(CellError, match=f"group has no {other} table"):
                a.related_edge(other)


def test_the_release_of_the_open_latch(funcs):
    cf = funcs["sg13g2_dllrq_1"]
    clear, release = [a for a in cf.arcs() if a.related_pin == "RESET_B"]
    assert [s.when for s in cf.arc_side_states(release, "rise")] == ["D&!GATE_N&!RESET_B&!Q"]

    # the clear group takes Q down from every state with Q high, open or closed, and never up
    assert [s.when for s in cf.arc_side_states(clear, "fall")] == \
        ["!D&GATE_N&RESET_B&Q", "D&!GATE_N&RESET_B&Q", "D&GATE_N&RESET_B&Q"]
    assert cf.arc_side_states(clear, "rise") == []

    # the same pins as a clear group without its `when` still find no rise
    assert cf.arc_side_states(Arc("Q", "RESET_B", "clear", "positive_unate"), "rise") == []


def test_sdfbbp_1_with_both_pins_asserted_follows_clear_preset_var(funcs):
    cf = funcs["sg13g2_sdfbbp_1"]
    by = {(a.related_pin, a.pin, a.timing_type): a for a in cf.arcs() if a.related_pin in cf.async_pins}

    # clear_preset_var1 H: SET_B falling takes Q up with RESET_B low as well, into clear and preset both
    # active; those moves have no table, and the SET_B group names the states it holds in
    preset = by[("SET_B", "Q", "preset")]
    up = cf.arc_side_states(preset, "rise")
    assert preset.when == "RESET_B" and len(up) == 16 and all("RESET_B" in s.when.split("&") for s in up)
    into = cf._moves("SET_B", "fall", "Q", "rise")
    assert len(into) == 32 and sum(cf._both_held(new) for _, new in into) == 16

    # RESET_B falling with SET_B low leaves Q high, so no clear side state has SET_B low
    down = cf.arc_side_states(by[("RESET_B", "Q", "clear")], "fall")
    assert down and all("SET_B" in s.when.split("&") for s in down)

    # SET_B rising with RESET_B low: clear wins once preset releases
    release = by[("SET_B", "Q", "clear")]
    assert release.when == "!RESET_B" and release.related_edge("fall") == "rise"
    assert all({"!RESET_B", "!SET_B", "Q", "!Q_N"} <= set(s.when.split("&"))
               for s in cf.arc_side_states(release, "fall"))

    # RESET_B rising moves no output: Q stays high with SET_B low, low with SET_B high
    assert not [a for a in by.values() if a.related_pin == "RESET_B" and a.related_edge(a.out_edges[0]) == "rise"]


def ff_with(var1: str, var2: str):
    spec = {"kind": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "preset": "!SET_B",
            "clear_preset_var1": var1, "clear_preset_var2": var2, "outputs": {"Q": "IQ", "Q_N": "IQN"}}
    return cellsmod.CellFunction("nokit_dfrbbp", spec, ["CLK", "D", "RESET_B", "SET_B", "Q", "Q_N"])


def test_clear_preset_var_in_the_other_order():
    print("checking the releases of a flip-flop whose clear wins over its preset")
    cf = ff_with("L", "H")
    got = [(r, p, tt, ts, w, e) for r, p, tt, ts, w, e, _ in async_tables(cf)]
    assert got == [("RESET_B", "Q", "clear", "positive_unate", "SET_B", "fall"),
                   ("RESET_B", "Q_N", "preset", "negative_unate", "SET_B", "rise"),
                   ("RESET_B", "Q", "preset", "positive_unate", "!SET_B", "rise"),
                   ("RESET_B", "Q_N", "clear", "negative_unate", "!SET_B", "fall"),
                   ("SET_B", "Q", "preset", "negative_unate", "", "rise"),
                   ("SET_B", "Q_N", "clear", "positive_unate", "", "fall")]

    # and with the preset winning, the releases are those of SET_B
    got = [(r, p, tt, w) for r, p, tt, _, w, _, _ in async_tables(ff_with("H", "L"))]
    assert got == [("RESET_B", "Q", "clear", ""), ("RESET_B", "Q_N", "preset", ""),
                   ("SET_B", "Q", "preset", "RESET_B"), ("SET_B", "Q_N", "clear", "RESET_B"),
                   ("SET_B", "Q", "clear", "!RESET_B"), ("SET_B", "Q_N", "preset", "!RESET_B")]


def test_a_release_held_in_some_states_and_passed_in_others_fails():
    spec = {"kind": "latch", "enable": "G", "data_in": "D", "clear": "!R", "preset": "!S",
            "clear_preset_var1": "L", "clear_preset_var2": "H", "outputs": {"Q": "IQ"}}
    cf = cellsmod.CellFunction("nokit_latch", spec, ["D", "G", "R", "S", "Q"])
    with pytest.raises(CellError, match="R rise to Q rise: clear or preset holds the output after the edge in some"):
        cf.arcs()


def test_when_of_a_release(funcs):
    cf = funcs["sg13g2_dllrq_1"]
    one = [cf.state_by_when("D&!GATE_N&!RESET_B&!Q")]
    assert cf._cube(one, "RESET_B") == "D&!GATE_N"
    pair = [cf.state_by_when("D&!GATE_N&!RESET_B&!Q"), cf.state_by_when("!D&!GATE_N&!RESET_B&!Q")]
    assert cf._cube(pair, "RESET_B") == "!GATE_N"
    every = [s for s in cf.states() if s.vector[2] == 0]
    assert cf._cube(every, "RESET_B") == ""
    crossed = [cf.state_by_when("D&!GATE_N&!RESET_B&!Q"), cf.state_by_when("!D&GATE_N&!RESET_B&!Q")]
    with pytest.raises(CellError, match="no product of input levels"):
        cf._cube(crossed, "RESET_B")


@pytest.mark.parametrize("arc, out_edge, related", [
    (Arc("Q", "RESET_B", "clear", "positive_unate"), "fall", "fall"),
    (Arc("Q_N", "RESET_B", "preset", "negative_unate"), "rise", "fall"),
    (Arc("Q", "SET_B", "preset", "negative_unate"), "rise", "fall"),
    (Arc("Q_N", "SET_B", "clear", "positive_unate"), "fall", "fall"),
    (Arc("Q", "SET_B", "clear", "negative_unate", "!RESET_B"), "fall", "rise"),
    (Arc("Q_N", "SET_B", "preset", "positive_unate", "!RESET_B"), "rise", "rise"),
    (Arc("Q", "RESET_B", "combinational_rise", "positive_unate", "D&!GATE_N"), "rise", "rise"),
    (Arc("Q", "R", "combinational_fall", "negative_unate"), "fall", "rise")])
def test_related_edges_of_asynchronous_groups(arc, out_edge, related):
    assert arc.out_edges == (out_edge,)
    assert arc.related_edge(out_edge) == related


# ---------------------------------------------------------------- grids

def test_grids_of_the_asynchronous_tables(kit, funcs):
    print("reading the kit's grids of the asynchronous tables at tt")
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    plans = sim.table_plans(corner, [funcs[c] for c in ("sg13g2_dllrq_1", "sg13g2_sdfbbp_1", "sg13g2_dfrbp_2")])
    grid = {(p.cf.name, p.arc.name(p.out_edge)): p.grid for p in plans}
    assert len(plans) == (4 + 2) + (4 + 6) + (4 + 2)         # clock, enable and data; then asynchronous

    # the releases take the kit's table of the same pins: the same edge first, else the other
    assert grid[("sg13g2_dllrq_1", "RESET_B rise to Q rise")] == \
        corner.grid("sg13g2_dllrq_1", "Q", "RESET_B", "preset", "cell_rise")
    assert grid[("sg13g2_sdfbbp_1", "SET_B rise to Q fall")] == \
        corner.grid("sg13g2_sdfbbp_1", "Q", "SET_B", "preset", "cell_rise")
    assert grid[("sg13g2_sdfbbp_1", "SET_B rise to Q_N rise")] == \
        corner.grid("sg13g2_sdfbbp_1", "Q_N", "SET_B", "clear", "cell_fall")

    # the others their own
    assert grid[("sg13g2_dfrbp_2", "RESET_B fall to Q fall")].index_2[-1] == 0.6
    loads = {(p.cf.name, p.arc.name(p.out_edge)): p.loads for p in plans}
    assert loads[("sg13g2_dfrbp_2", "RESET_B fall to Q_N rise")][-1] == pytest.approx(0.6e-12)
    assert len(loads[("sg13g2_sdfbbp_1", "SET_B fall to Q rise")]) == 8


def test_a_table_the_kit_lacks_fails(kit, funcs):
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    cf = funcs["sg13g2_dlhq_1"]
    with pytest.raises(CellError, match="has no delay table of D to Q clear, clear or preset"):
        sim.arc_grid(corner, cf, Arc("Q", "D", "clear", "positive_unate", "GATE"), "fall")
    with pytest.raises(kitmod.KitError, match="has no cell_fall for pin Q related_pin D clear"):
        sim.arc_grid(corner, cf, Arc("Q", "D", "clear", "positive_unate"), "fall")


# ---------------------------------------------------------------- written and read back

def dllrq_record(case, cf) -> dict:
    """A results record of sg13g2_dllrq_1 made from the dlhq_1 case: its states from the function, each
    input the figures of the case's D, and three asynchronous tables whose values all differ."""
    base = case("cli_results_sg13g2_dlhq_1.json")
    rec = {k: base[k] for k in ("schema", "corner", "section", "process", "vdd_V", "temp_C")}
    rec.update(cell=cf.name, area_um2=27.216, inputs=cf.inputs, outputs=cf.outputs)
    rec["states"] = []
    for n, s in enumerate(cf.states()):
        st = copy.deepcopy(base["states"][0])
        st.update(when=s.when, vector=dict(zip(cf.inputs, s.vector)), leakage_power_W=3e-10 + 1e-12 * n,
                  pins_A={p: 5e-13 + 1e-14 * n for p in cf.inputs})
        rec["states"].append(st)
    pin = base["pins"]["D"]
    rec["pins"] = {p: {k: v for k, v in pin.items() if k != "gate"} for p in cf.inputs}
    i1 = [18.6e-12, 96.6e-12, 174e-12]
    i2 = [1e-15, 12.2e-15, 23.4e-15, 39e-15]
    rec["tables"] = []
    for k, a in enumerate(a for a in cf.arcs() if a.related_pin == "RESET_B"):
        [edge] = a.out_edges
        sides = [s.when for s in cf.arc_side_states(a, edge)]
        base_s = 80e-12 + 40e-12 * k
        rec["tables"].append({
            "pin": a.pin, "related_pin": a.related_pin, "timing_type": a.timing_type, "timing_sense": a.timing_sense,
            "when": a.when, "out_edge": edge, "related_edge": a.related_edge(edge), "template": "inputleaksheet_3x4",
            "kit_template": "T", "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
            "index_1_s": i1, "index_2_F": i2,
            "delay_s": [[base_s + 1e-12 * i + 3e-12 * j + 0.1e-12 * i * j for j in range(4)] for i in range(3)],
            "transition_s": [[20e-12 + 2e-12 * j + 0.5e-12 * i + 5e-12 * k for j in range(4)] for i in range(3)],
            "winner": [[sides[0]] * 4 for _ in range(3)], "side_states": sides, "swept": sides[:1],
            "probes": [], "keys": ["k"]})
    return rec


def write(tmp_path, rec, cf, typ_lib):
    header = libmod.header_from_shipped(typ_lib, 1.2, 25)
    sc = libmod.scales(header)
    return libmod.write_cell(tmp_path, rec, cf, header, libmod.templates_of([rec], sc)), sc


def test_clear_and_release_groups_read_back(tmp_path, case, funcs, typ_lib):
    print("writing sg13g2_dllrq_1's RESET_B groups and reading them back in OpenSTA")
    cf = funcs["sg13g2_dllrq_1"]
    rec = dllrq_record(case, cf)
    p, sc = write(tmp_path, rec, cf, typ_lib)
    cell = libmod.read(p).get_group("cell", cf.name)
    [q] = [g for g in cell.get_groups("pin") if str(g.args[0]).strip('"') == "Q"]
    groups = {str(libmod.attribute(t, "timing_type")): t for t in q.get_groups("timing")}
    assert sorted(groups) == ["clear", "combinational_rise"]
    assert [g.group_name for g in groups["clear"].groups] == ["cell_fall", "fall_transition"]
    assert [g.group_name for g in groups["combinational_rise"].groups] == ["cell_rise", "rise_transition"]
    assert str(libmod.attribute(groups["combinational_rise"], "when")).strip('"') == "D&!GATE_N"
    assert libmod.attribute(groups["clear"], "when") is None
    assert str(libmod.attribute(groups["clear"], "timing_sense")) == "positive_unate"

    got = libmod.timing_tables(cell, sc, p)
    assert sorted(got) == [("Q", "RESET_B", "clear", "cell_fall"), ("Q", "RESET_B", "clear", "fall_transition"),
                           ("Q", "RESET_B", "combinational_rise", "cell_rise"),
                           ("Q", "RESET_B", "combinational_rise", "rise_transition")]
    assert np.allclose(got[("Q", "RESET_B", "clear", "cell_fall")].values, rec["tables"][0]["delay_s"], rtol=1e-6, atol=0)
    assert np.allclose(got[("Q", "RESET_B", "combinational_rise", "rise_transition")].values,
                       rec["tables"][1]["transition_s"], rtol=1e-6, atol=0)

    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(REPO / "sta" / "read_lib.tcl")],
                         env={**os.environ, "LIB": str(p)}, capture_output=True, text=True, timeout=120)
    assert sta.returncode == 0 and (sta.stdout + sta.stderr).split() == ["cell", cf.name], sta.stdout + sta.stderr


@pytest.mark.parametrize("change, match", [
    (lambda t: t.update(out_edge="rise"), "under clear, which holds the fall edge only"),
    (lambda t: t.update(when="D&&GATE_N"), "cannot read expression"),
    (lambda t: t.update(when=["D"]), "is not a string")])
def test_a_garbled_asynchronous_table_fails(tmp_path, case, funcs, typ_lib, change, match):
    cf = funcs["sg13g2_dllrq_1"]
    rec = dllrq_record(case, cf)
    change(rec["tables"][0])
    with pytest.raises(libmod.LibertyError, match=match):
        write(tmp_path, rec, cf, typ_lib)


def test_a_table_written_before_when_reads_as_none(tmp_path, case, funcs, typ_lib):
    cf = funcs["sg13g2_dllrq_1"]
    rec = dllrq_record(case, cf)
    del rec["tables"][0]["when"]
    p, _ = write(tmp_path, rec, cf, typ_lib)
    assert p.read_text().count("when : \"D&!GATE_N\"") == 1
