"""check.py: op-vs-tran, pin-sum, gate-model, replay (against hand-made replays), kit-leakage and
kit-capacitance on hand-made records, and the report."""
from __future__ import annotations

import copy
import dataclasses
import json
import re
import shutil
import statistics
import types
from pathlib import Path

import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import check
from inputleaksheet import kit as kitmod
from inputleaksheet import liberty as libmod
from inputleaksheet import store
from inputleaksheet.check import CheckError
from inputleaksheet.store import StoreError

from conftest import BOUNDS_FILE, CASES

CORNER = "tt_1p20V_25C"
CELLS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1")

# leakage_power of the shipped typ 1.20 V 25 C Liberty, pW, in the kit's own `when` strings
KIT_LEAKAGE_PW = {
    "sg13g2_dlhq_1": {
        "!D&!GATE&!Q": 353.771, "!D&!GATE&Q": 339.702, "!D&GATE&!Q": 381.839,
        "D&!GATE&!Q": 417.211, "D&!GATE&Q": 350.027, "D&GATE&Q": 368.67},
    "sg13g2_dfrbp_1": {
        "!CLK&!D&!RESET_B&!Q&Q_N": 488.102, "!CLK&D&!RESET_B&!Q&Q_N": 490.231,
        "CLK&!D&!RESET_B&!Q&Q_N": 486.747, "CLK&D&!RESET_B&!Q&Q_N": 488.876,
        "!CLK&!D&RESET_B&Q&!Q_N": 652.115, "!CLK&!D&RESET_B&!Q*Q_N": 517.585,
        "!CLK&D&RESET_B&Q&!Q_N": 630.512, "!CLK&D&RESET_B&!Q*Q_N": 637.229,
        "CLK&!D&RESET_B&Q*!Q_N": 638.576, "CLK&!D&RESET_B&!Q&Q_N": 522.0,
        "CLK&D&RESET_B&Q&!Q_N": 649.088, "CLK&D&RESET_B&!Q&Q_N": 603.053},
}
# pin capacitance of the same file, pF
KIT_CAP_PF = {"sg13g2_dlhq_1": {"D": 0.00228262, "GATE": 0.00228336},
              "sg13g2_dfrbp_1": {"CLK": 0.00279631, "D": 0.00154954, "RESET_B": 0.00513299}}


def kit_value(cell: str, when: str) -> float:
    """The kit's leakage of our state, W; the kit writes some states with `*` for `&`."""
    table = KIT_LEAKAGE_PW[cell]
    key = when if when in table else next(k for k in table if k.replace("*", "&") == when)
    return table[key] * 1e-12


@pytest.fixture(scope="module", autouse=True)
def shipped_cells_once():
    """The shipped cell groups parse once a module (their NLDM tables take 0.1 s a parse); the checks
    only read them."""
    real = kitmod.liberty_cells
    memo = {}

    def once(path, cells):
        key = (str(path), tuple(cells))
        if key not in memo:
            memo[key] = real(path, cells)
        return memo[key]

    with pytest.MonkeyPatch.context() as m:
        m.setattr(kitmod, "liberty_cells", once)
        yield


@pytest.fixture(scope="module")
def bounds():
    return check.load_bounds(BOUNDS_FILE)


@pytest.fixture(scope="module")
def header(typ_lib):
    return libmod.header_from_shipped(typ_lib, 1.20, 25)


@pytest.fixture()
def records(case):
    return [case(f"results_{c}.json") for c in CELLS]


def write_libs(lib_dir, records, funcs, header):
    for rec in records:
        libmod.write_cell(lib_dir, rec, funcs[rec["cell"]], header)
    return lib_dir


# ---------------------------------------------------------------- bounds

def test_bounds_file_has_the_checks_bounds(bounds):
    assert bounds["op_vs_tran"] == {"rel": 0.05, "abs_A": 1e-12}
    assert bounds["kit_leakage"]["median_rel"] == 0.40
    assert bounds["kit_capacitance"]["median_rel"] == 0.25
    assert bounds["settle"]["tenths_agree_rel"] == 0.01


def test_missing_bounds_file_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        check.load_bounds(tmp_path / "bounds.toml")


def test_garbled_bounds_file_fails(tmp_path):
    p = tmp_path / "bounds.toml"
    p.write_text("[op_vs_tran\nrel = \n")
    with pytest.raises(CheckError, match="does not parse"):
        check.load_bounds(p)


# ---------------------------------------------------------------- median_error

@pytest.mark.parametrize("order", [1, -1])
def test_median_error_odd_count(order):
    pairs = [("a", 1.1, 1.0), ("b", 1.5, 1.0), ("c", 0.8, 1.0)][::order]     # 10%, 50%, 20%
    med, errs = check.median_error(pairs)
    assert med == pytest.approx(0.20, rel=1e-12)
    assert dict(errs) == pytest.approx({"a": 0.10, "b": 0.50, "c": 0.20}, rel=1e-12)
    assert [n for n, _ in errs] == [n for n, *_ in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_median_error_even_count(order):
    pairs = [("a", 1.1, 1.0), ("b", 1.5, 1.0), ("c", 0.8, 1.0), ("d", 1.3, 1.0)][::order]
    assert check.median_error(pairs)[0] == pytest.approx(0.25, rel=1e-12)


def test_median_error_is_relative_to_the_kit():
    assert check.median_error([("a", 1.0, 2.0)])[0] == pytest.approx(0.5)
    assert check.median_error([("a", 2.0, 1.0)])[0] == pytest.approx(1.0)


def test_median_error_of_nothing_or_a_zero_kit_value_fails():
    with pytest.raises(CheckError):
        check.median_error([])
    with pytest.raises(CheckError, match="zero"):
        check.median_error([("a", 1.0, 1.0), ("b", 1.0, 0.0)])


# ---------------------------------------------------------------- match_states

def test_match_states_pairs_and_and_star_forms():
    ours = {"!CLK&!D&RESET_B&!Q&Q_N": 1.0, "CLK&D&RESET_B&Q&!Q_N": 2.0, "CLK&!D&RESET_B&Q&!Q_N": 3.0,
            "!CLK&D&!RESET_B&Q&!Q_N": 4.0}
    kit = {"CLK&D&RESET_B&Q&!Q_N": 2.0, "!CLK&!D&RESET_B&!Q*Q_N": 1.0, "CLK&!D&RESET_B&Q*!Q_N": 3.0,
           "!RESET_B&SET_B&Q&!Q_N": 5.0, "CLK&D&!RESET_B&!Q&Q_N": 6.0}
    pairs, ours_left, kit_left = check.match_states(ours, kit)
    assert sorted(pairs) == sorted([("!CLK&!D&RESET_B&!Q&Q_N", "!CLK&!D&RESET_B&!Q*Q_N"),
                                    ("CLK&D&RESET_B&Q&!Q_N", "CLK&D&RESET_B&Q&!Q_N"),
                                    ("CLK&!D&RESET_B&Q&!Q_N", "CLK&!D&RESET_B&Q*!Q_N")])
    assert ours_left == ["!CLK&D&!RESET_B&Q&!Q_N"]
    assert sorted(kit_left) == ["!RESET_B&SET_B&Q&!Q_N", "CLK&D&!RESET_B&!Q&Q_N"]


def test_match_states_with_nothing_in_common():
    pairs, ours_left, kit_left = check.match_states({"A&B": 1.0}, {"A&!B": 1.0, "!A&B": 2.0})
    assert pairs == [] and ours_left == ["A&B"] and len(kit_left) == 2


@pytest.mark.parametrize("kit", [{"A&B": 1.0, "B*A": 2.0}, {"B*A": 2.0, "A&B": 1.0}], ids=["and-first", "star-first"])
def test_state_matching_two_kit_states_fails(kit):
    with pytest.raises(CheckError, match=r"state A&B matches 2 kit states: \['" + list(kit)[0].replace("*", r"\*")):
        check.match_states({"A&B": 1.0}, kit)


@pytest.mark.parametrize("ours", [{"A&B": 1.0, "B A": 2.0}, {"B A": 2.0, "A&B": 1.0}],
                         ids=["and-first", "juxtaposed-first"])
def test_two_of_our_states_on_one_kit_state_pair_the_first(ours):
    first, second = list(ours)
    pairs, ours_left, kit_left = check.match_states(ours, {"B*A": 3.0, "!A": 4.0})
    assert (pairs, ours_left, kit_left) == ([(first, "B*A")], [second], ["!A"])


def test_match_states_over_other_variables():
    # the kit's state reads no SE; ours does, without depending on it
    pairs, ours_left, kit_left = check.match_states({"A&!B&(SE|!SE)": 1.0, "A&B&SE": 2.0}, {"A&!B": 1.0, "A&B": 2.0})
    assert (pairs, ours_left, kit_left) == ([("A&!B&(SE|!SE)", "A&!B")], ["A&B&SE"], ["A&B"])


def test_match_states_of_a_garbled_when_fails():
    with pytest.raises(cellsmod.CellError, match="cannot read expression 'A&&B'"):
        check.match_states({"A&B": 1.0}, {"A&&B": 1.0})
    with pytest.raises(cellsmod.CellError, match="cannot read expression 'A&&B'"):
        check.match_states({"A&&B": 1.0}, {"A&B": 1.0})


# ---------------------------------------------------------------- op-vs-tran

def op_record(p_op, p_tr, i_op=300e-12, i_tr=300e-12, vdd=1.2):
    return {"cell": "c", "vdd_V": vdd, "states": [
        {"when": "A&!Q", "leakage_power_W": p_op, "i_vdd_A": i_op,
         "settle": {"power_W": p_tr, "i_vdd_A": i_tr, "hold_s": 5e-6}}]}


@pytest.mark.parametrize("p_op,ok", [(419.9, True), (420.1, False), (380.1, True), (379.9, False)])
def test_op_vs_tran_power_at_5_percent(bounds, p_op, ok):
    r = check.op_vs_tran([op_record(p_op * 1e-12, 400e-12)], bounds)
    assert r.passed is ok
    assert r.lines[-1].endswith("| pass |" if ok else "| MISS |")


@pytest.mark.parametrize("i_op,ok", [(314.9, True), (315.1, False), (285.1, True), (284.9, False)])
def test_op_vs_tran_supply_current_at_5_percent(bounds, i_op, ok):
    r = check.op_vs_tran([op_record(400e-12, 400e-12, i_op * 1e-12, 300e-12)], bounds)
    assert r.passed is ok


@pytest.mark.parametrize("i_op,ok", [(10.99, True), (11.01, False), (9.01, True), (8.99, False)])
def test_op_vs_tran_current_1_pA_part(bounds, i_op, ok):
    # 10 pA: 5% is 0.5 pA, the 1 pA part holds
    r = check.op_vs_tran([op_record(400e-12, 400e-12, i_op * 1e-12, 10e-12)], bounds)
    assert r.passed is ok


@pytest.mark.parametrize("p_op,ok", [(11.19, True), (11.21, False)])
def test_op_vs_tran_power_1_pA_times_vdd_part(bounds, p_op, ok):
    # 10 pW: 5% is 0.5 pW, the absolute part is 1 pA x 1.2 V = 1.2 pW
    r = check.op_vs_tran([op_record(p_op * 1e-12, 10e-12)], bounds)
    assert r.passed is ok


def test_op_vs_tran_one_miss_among_many_fails(bounds, records):
    assert check.op_vs_tran(records, bounds).passed
    bad = copy.deepcopy(records)
    bad[1]["states"][7]["leakage_power_W"] *= 1.06
    r = check.op_vs_tran(bad, bounds)
    assert not r.passed
    assert sum("MISS" in ln for ln in r.lines) == 1
    assert r.summary.startswith("18 states")


def test_op_vs_tran_without_a_settle_tail_fails(bounds):
    rec = op_record(400e-12, 400e-12)
    del rec["states"][0]["settle"]
    with pytest.raises(CheckError, match="settle"):
        check.op_vs_tran([rec], bounds)


def test_op_vs_tran_without_states_fails(bounds):
    with pytest.raises(CheckError, match="no state"):
        check.op_vs_tran([{"cell": "c", "vdd_V": 1.2, "states": []}], bounds)


# ---------------------------------------------------------------- bounds of pin-sum, gate-model and replay

def test_settle_bounds_read_the_settle_section(bounds):
    assert check.settle_bounds(bounds) == check.sim.Bounds(5e-6, 0.01, 4)


@pytest.mark.parametrize("section", ["settle", "pin_sum", "gate_model", "replay"])
def test_a_bounds_file_without_a_checks_section_fails(section, bounds):
    b = {k: v for k, v in bounds.items() if k != section}
    run = {"settle": lambda: check.settle_bounds(b), "pin_sum": lambda: check.pin_sum([pin_sum_record()], b),
           "gate_model": lambda: check.gate_model([gate_record()], b),
           "replay": lambda: check.replay_compare([], {}, b)}[section]
    with pytest.raises(CheckError, match=rf"bounds file: \[{section}\] lacks"):
        run()


@pytest.mark.parametrize("a,b_,share", [(105e-12, 100e-12, 1.0), (95e-12, 100e-12, 1.0), (11e-12, 10e-12, 1.0),
                                        (12e-12, 10e-12, 2.0), (110e-12, 100e-12, 2.0), (0.0, 0.0, 0.0)])
def test_of_bound_is_the_difference_as_a_share_of_the_two_part_bound(a, b_, share):
    assert check._of_bound(a, b_, 0.05, 1e-12) == pytest.approx(share, rel=1e-9, abs=1e-12)


# ---------------------------------------------------------------- pin-sum

def transistor(ig=0.0, psp=None, id_=0.0, is_=0.0, ib=0.0):
    """A transistor's figures of one state (A); PSP's gate current equal to the zero-volt one unless given."""
    return {"ig_A": ig, "id_A": id_, "ib_A": ib, "is_A": is_, "p_W": 1e-11, "igs_A": 0.0, "igd_A": 0.0,
            "igb_A": 0.0, "psp_ig_A": ig if psp is None else psp}


# Pin A's net holds MN1's gate and MP2's source (written "a": SPICE nets are matched without case);
# pin B's net holds MP2's gate; MN1's drain and MP2's drain are on the internal net n1.
DEVICES = {
    "MN1": {"d": "n1", "g": "A", "s": "VSS", "b": "VSS", "model": "sg13_lv_nmos", "card": "sg13g2_lv_nmos_psp",
            "type": 1},
    "MP2": {"d": "n1", "g": "B", "s": "a", "b": "VDD", "model": "sg13_lv_pmos", "card": "sg13g2_lv_pmos_psp",
            "type": -1}}


def pin_sum_state(when="A&B&Q", i_a=100e-12, total=100e-12, i_b=5e-12):
    """I(A) is i_a; MN1's gate carries 60% of `total`, MP2's source 40%; I(B) equals MP2's gate current."""
    return {"when": when, "pins_A": {"A": i_a, "B": i_b},
            "transistors": {"MN1": transistor(ig=0.6 * total, id_=-3e-11, is_=3e-11 - 0.6 * total),
                            "MP2": transistor(ig=i_b, id_=2e-11, is_=0.4 * total)}}


def pin_sum_record(*states):
    return {"cell": "c", "vdd_V": 1.2, "inputs": ["A", "B"], "devices": copy.deepcopy(DEVICES),
            "states": list(states) or [pin_sum_state()]}


def test_bounds_file_has_the_bounds_of_pin_sum_gate_model_and_replay(bounds):
    for name in ("pin_sum", "gate_model", "replay"):
        assert bounds[name] == {"rel": 0.05, "abs_A": 1e-12}, name


def test_pin_sum_passes_at_equality(bounds):
    r = check.pin_sum([pin_sum_record(pin_sum_state("A&B&Q"), pin_sum_state("A&B&!Q", 40e-12, 40e-12))], bounds)
    assert r.passed
    assert r.summary == "4 pin-states, bound 5% or 1 pA"
    assert r.lines[2].startswith("| c | A | MN1.g, MP2.s | ")
    assert r.lines[3].startswith("| c | B | MP2.g | ")
    assert not any(ln.startswith("Misses") for ln in r.lines)


def test_pin_sum_counts_the_source_terminal_on_the_pins_net(bounds):
    rec = pin_sum_record()
    rec["states"][0]["transistors"]["MP2"]["is_A"] = 0.0               # the sum is 60 pA, I(A) 100 pA
    r = check.pin_sum([rec], bounds)
    assert not r.passed
    assert "- c A `A&B&Q`: 100 pA vs 60 pA" in r.lines


# sum of 100 pA: 5% is 5 pA; sum of 10 pA: 5% is 0.5 pA, the 1 pA part holds; 30 pA: 5% is 1.5 pA;
# 15 pA: 5% is 0.75 pA; the two parts meet at 20 pA.
@pytest.mark.parametrize("total,i_a,ok", [
    (100, 104.9, True), (100, 105.1, False), (100, 95.1, True), (100, 94.9, False),
    (-100, -104.9, True), (-100, -105.1, False),
    (30, 31.49, True), (30, 31.51, False), (30, 28.51, True), (30, 28.49, False),
    (15, 15.99, True), (15, 16.01, False), (15, 14.01, True), (15, 13.99, False),
    (10, 10.99, True), (10, 11.01, False), (10, 9.01, True), (10, 8.99, False)])
def test_pin_sum_at_5_percent_or_1_pA(bounds, total, i_a, ok):
    r = check.pin_sum([pin_sum_record(pin_sum_state(i_a=i_a * 1e-12, total=total * 1e-12))], bounds)
    assert r.passed is ok
    assert any(ln.startswith("- c A `A&B&Q`") for ln in r.lines) is not ok


# (I_pin, sum) in pA of two states. First pair: the larger share (2.0) is the smaller difference (2 pA);
# second pair: the larger share (1.6) is the smaller relative error (8% against 150%).
WORST_PAIRS = {"share-not-difference": (((107, 100), 1.4), ((12, 10), 2.0)),
               "share-not-error": (((108, 100), 1.6), ((2.5, 1), 1.5))}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("pair", sorted(WORST_PAIRS))
def test_pin_sum_reports_the_state_with_the_larger_share_of_its_bound(bounds, pair, order):
    (ia, sa), (ib, sb) = WORST_PAIRS[pair]
    states = [pin_sum_state("A&B&Q", ia[0] * 1e-12, ia[1] * 1e-12),
              pin_sum_state("A&B&!Q", ib[0] * 1e-12, ib[1] * 1e-12)]
    r = check.pin_sum([pin_sum_record(*states[::order])], bounds)
    assert not r.passed
    worst, share = ("A&B&Q", sa) if sa > sb else ("A&B&!Q", sb)
    line = r.lines[2]
    assert line.startswith(f"| c | A | MN1.g, MP2.s | `{worst}` |")
    assert line.endswith(f"| {share:.3g} |")
    misses = r.lines[r.lines.index("Misses (2):") + 1:]
    assert [ln.split("`")[1] for ln in misses] == [s["when"] for s in states[::order]]


def test_pin_sum_of_a_pin_with_no_terminal_on_its_net_cannot_run(bounds):
    rec = pin_sum_record()
    rec["devices"]["MP2"]["g"] = "n2"
    with pytest.raises(CheckError) as e:
        check.pin_sum([rec], bounds)
    assert str(e.value) == "pin-sum: c pin B: no transistor terminal on its net"


@pytest.mark.parametrize("drop,says", [
    (lambda r: r.pop("devices"), "pin-sum: c: no devices in the results"),
    (lambda r: r["states"][1].pop("transistors"), "pin-sum: c A&B&!Q: no transistors in the results"),
    (lambda r: r["states"][1].pop("pins_A"), "pin-sum: c A&B&!Q: no pins_A in the results"),
], ids=["devices", "transistors", "pins_A"])
def test_pin_sum_without_its_figures_cannot_run(bounds, drop, says):
    rec = pin_sum_record(pin_sum_state("A&B&Q"), pin_sum_state("A&B&!Q"))
    drop(rec)
    with pytest.raises(CheckError) as e:
        check.pin_sum([rec], bounds)
    assert str(e.value).startswith(says)


def test_pin_sum_of_a_record_without_states_cannot_run(bounds):
    rec = pin_sum_record()
    rec["states"] = []
    with pytest.raises(CheckError, match="pin-sum: c: no state in the results"):
        check.pin_sum([rec], bounds)


def test_pin_sum_and_gate_model_pass_on_the_store_case(bounds, case):
    rec = case("store_all_fields_sg13g2_dlhq_1.json")
    r = check.pin_sum([rec], bounds)
    assert r.passed and r.summary.startswith("12 pin-states")
    assert [ln.split(" | ")[1:3] for ln in r.lines[2:]] == [["D", "XN2.g, XP2.g"], ["GATE", "XN0.g, XP0.g"]]
    g = check.gate_model([rec], bounds)
    assert g.passed and g.summary.startswith("24 transistor-states")


# ---------------------------------------------------------------- gate-model

def gate_state(when="A&B&Q", mn1=(100e-12, 100e-12), mp2=(-20e-12, -20e-12)):
    """Each transistor's (zero-volt, PSP x type) gate current, A."""
    return {"when": when, "transistors": {"MN1": transistor(*mn1), "MP2": transistor(*mp2)}}


def gate_record(*states):
    return {"cell": "c", "vdd_V": 1.2, "devices": copy.deepcopy(DEVICES), "states": list(states) or [gate_state()]}


def test_gate_model_passes_at_equality(bounds):
    r = check.gate_model([gate_record(gate_state("A&B&Q"), gate_state("A&B&!Q", (3e-12, 3e-12)))], bounds)
    assert r.passed
    assert r.summary == "4 transistor-states, bound 5% or 1 pA"
    assert r.lines[2].startswith("| c | 4 | ")
    assert r.lines[2].endswith("| MN1 `A&B&Q`: 100 vs 100 |")


# PSP x type of 100 pA: 5% is 5 pA; of 10 pA: the 1 pA part holds; of 30 pA: 1.5 pA; of 15 pA: 1 pA holds.
# A PMOS's gate current is as often negative.
@pytest.mark.parametrize("psp,zv,ok", [
    (100, 104.9, True), (100, 105.1, False), (100, 95.1, True), (100, 94.9, False),
    (-100, -104.9, True), (-100, -105.1, False), (-100, -95.1, True), (-100, -94.9, False),
    (30, 31.49, True), (30, 31.51, False), (15, 15.99, True), (15, 16.01, False),
    (10, 10.99, True), (10, 11.01, False), (10, 9.01, True), (10, 8.99, False)])
def test_gate_model_at_5_percent_or_1_pA(bounds, psp, zv, ok):
    r = check.gate_model([gate_record(gate_state(mp2=(zv * 1e-12, psp * 1e-12)))], bounds)
    assert r.passed is ok
    assert any(ln.startswith("- c MP2 `A&B&Q`") for ln in r.lines) is not ok


def test_gate_model_compares_against_psp_not_the_other_way(bounds):
    # 100 vs 105.1 is 5.1% of 100 but 4.9% of 105.1: the bound is taken of PSP's figure
    assert not check.gate_model([gate_record(gate_state(mn1=(105.1e-12, 100e-12)))], bounds).passed
    assert check.gate_model([gate_record(gate_state(mn1=(100e-12, 105.1e-12)))], bounds).passed


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("pair", sorted(WORST_PAIRS))
def test_gate_model_reports_the_transistor_state_with_the_larger_share_of_its_bound(bounds, pair, order):
    (ia, sa), (ib, sb) = WORST_PAIRS[pair]
    states = [gate_state("A&B&Q", mn1=(ia[0] * 1e-12, ia[1] * 1e-12)),
              gate_state("A&B&!Q", mn1=(ib[0] * 1e-12, ib[1] * 1e-12))]
    r = check.gate_model([gate_record(*states[::order])], bounds)
    assert not r.passed
    worst, share = ("A&B&Q", sa) if sa > sb else ("A&B&!Q", sb)
    assert f"| MN1 `{worst}` | " in r.lines[2]
    assert f"| {share:.3g} | MN1 " in r.lines[2]
    assert "Misses (2):" in r.lines


@pytest.mark.parametrize("order", [1, -1])
def test_gate_model_reports_the_largest_gate_current(bounds, order):
    # MP2's -120 pA outweighs MN1's 100 pA: the largest is by magnitude
    states = [gate_state("A&B&Q", mp2=(-120e-12, -121e-12)), gate_state("A&B&!Q", mp2=(-90e-12, -90e-12))]
    r = check.gate_model([gate_record(*states[::order])], bounds)
    assert r.passed
    assert r.lines[2].endswith("| MP2 `A&B&Q`: -120 vs -121 |")


@pytest.mark.parametrize("drop,says", [
    (lambda r: r.pop("devices"), "gate-model: c: no devices in the results"),
    (lambda r: r["states"][1].pop("transistors"), "gate-model: c A&B&!Q: no transistors in the results"),
], ids=["devices", "transistors"])
def test_gate_model_without_its_figures_cannot_run(bounds, drop, says):
    rec = gate_record(gate_state("A&B&Q"), gate_state("A&B&!Q"))
    drop(rec)
    with pytest.raises(CheckError) as e:
        check.gate_model([rec], bounds)
    assert str(e.value).startswith(says)


def test_gate_model_of_a_record_without_states_cannot_run(bounds):
    rec = gate_record()
    rec["states"] = []
    with pytest.raises(CheckError, match="gate-model: c: no state in the results"):
        check.gate_model([rec], bounds)


# ---------------------------------------------------------------- replay

DLHQ = "sg13g2_dlhq_1"


def replay_case(case, funcs):
    """A plan of sg13g2_dlhq_1 whose written figures are its hand-made record's, and replays equal to them."""
    rec = case(f"results_{DLHQ}.json")
    cf = funcs[DLHQ]
    by_when = {s.when: s for s in cf.states()}
    leak, cur, replays = {}, {}, {}
    for s in rec["states"]:
        w = s["when"]
        leak[w] = s["leakage_power_W"]
        cur[w] = libmod.LeakageCurrent(
            {"VDD": s["i_vdd_A"], "VSS": s["i_vss_A"]},
            {p: ("input_high_value" if s["vector"][p] else "input_low_value", s["pins_A"][p]) for p in rec["inputs"]})
        replays[(DLHQ, w)] = {"power_W": s["leakage_power_W"], "i_vdd_A": s["i_vdd_A"], "i_vss_A": s["i_vss_A"],
                              "pins_A": dict(s["pins_A"]), "hold_s": s["settle"]["hold_s"]}
    plan = check.ReplayPlan(rec, cf, leak, cur, list(leak), {w: by_when[w] for w in leak})
    return plan, replays


def written_figure(plan, w, fig, value=None):
    """The written figure `fig` of `when` w ("leakage_power", "pg_current (VDD)", "gate_leakage (D)"); set
    it when value is given."""
    kind, _, pin = fig.partition(" (")
    pin = pin.rstrip(")")
    if kind == "leakage_power":
        if value is not None:
            plan.leak[w] = value
        return plan.leak[w]
    if kind == "pg_current":
        if value is not None:
            plan.cur[w].pg[pin] = value
        return plan.cur[w].pg[pin]
    if value is not None:
        plan.cur[w].gate[pin] = (plan.cur[w].gate[pin][0], value)
    return plan.cur[w].gate[pin][1]


def replayed_figure(replays, w, fig, value):
    kind, _, pin = fig.partition(" (")
    pin = pin.rstrip(")")
    r = replays[(DLHQ, w)]
    if kind == "leakage_power":
        r["power_W"] = value
    elif kind == "pg_current":
        r[{"VDD": "i_vdd_A", "VSS": "i_vss_A"}[pin]] = value
    else:
        r["pins_A"][pin] = value


FIGURES = ("leakage_power", "pg_current (VDD)", "pg_current (VSS)", "gate_leakage (D)", "gate_leakage (GATE)")


def test_replay_passes_at_equality(bounds, case, funcs):
    plan, replays = replay_case(case, funcs)
    r = check.replay_compare([plan], replays, bounds)
    assert r.passed
    assert r.summary == ("30 written figures of 6 `when` strings, bound 5% or 1 pA (1 pA x VDD on power)")
    assert len(r.lines) == 2 + 6 + 2 and all(ln.endswith("| pass |") for ln in r.lines[2:8])
    assert r.lines[2].startswith(f"| {DLHQ} | `!D&!GATE&!Q` | 312.5 | 312.5 | 5 | ")
    assert r.lines[-1].endswith("as measured: none")


def test_replay_names_a_gate_current_of_the_sign_liberty_does_not_expect(bounds, case, funcs):
    """A low input with current into the cell is written as measured and named in the report."""
    plan, replays = replay_case(case, funcs)
    s = plan.rec["states"][0]
    low = next(p for p, v in s["vector"].items() if v == 0)
    s["pins_A"][low] = abs(s["pins_A"][low])
    r = check.replay_compare([plan], replays, bounds)
    assert r.lines[-2].endswith("as measured: 1")
    assert r.lines[-1].startswith(f"- {DLHQ} {s['when']}: {low} low, +")


# Replayed figures of D&!GATE&!Q: 405 pW, 330 pA at VDD, -330.7158 pA at VSS (5% bounds of 20.25 pW,
# 16.5 pA, 16.5 pA); D 14.3542 pA and GATE -13.6384 pA (5% is below 1 pA: the 1 pA part holds).
# A replay of 10 pW: 5% is 0.5 pW, the absolute part 1 pA x 1.2 V = 1.2 pW holds.
# Gate currents of 100 pA: 5% is 5 pA.
@pytest.mark.parametrize("fig,replayed,written,ok", [
    ("leakage_power", 405, 405 * 1.049, True), ("leakage_power", 405, 405 * 1.051, False),
    ("leakage_power", 405, 405 * 0.951, True), ("leakage_power", 405, 405 * 0.949, False),
    ("leakage_power", 10, 11.19, True), ("leakage_power", 10, 11.21, False),
    ("leakage_power", 10, 8.81, True), ("leakage_power", 10, 8.79, False),
    ("pg_current (VDD)", 330, 330 * 1.049, True), ("pg_current (VDD)", 330, 330 * 1.051, False),
    ("pg_current (VDD)", 330, 330 * 0.951, True), ("pg_current (VDD)", 330, 330 * 0.949, False),
    ("pg_current (VDD)", 10, 11.01, False), ("pg_current (VDD)", 10, 10.99, True),
    ("pg_current (VSS)", -330.7158, -330.7158 * 1.049, True), ("pg_current (VSS)", -330.7158, -330.7158 * 1.051, False),
    ("pg_current (VSS)", -330.7158, -330.7158 * 0.951, True), ("pg_current (VSS)", -330.7158, -330.7158 * 0.949, False),
    ("gate_leakage (D)", 14.3542, 15.3442, True), ("gate_leakage (D)", 14.3542, 15.3642, False),
    ("gate_leakage (D)", 14.3542, 13.3642, True), ("gate_leakage (D)", 14.3542, 13.3442, False),
    ("gate_leakage (D)", 100, 104.9, True), ("gate_leakage (D)", 100, 105.1, False),
    ("gate_leakage (GATE)", -13.6384, -14.6284, True), ("gate_leakage (GATE)", -13.6384, -14.6484, False),
    ("gate_leakage (GATE)", -13.6384, -12.6484, True), ("gate_leakage (GATE)", -13.6384, -12.6284, False),
])
def test_replay_of_each_written_figure_at_its_bound(bounds, case, funcs, fig, replayed, written, ok):
    plan, replays = replay_case(case, funcs)
    w = "D&!GATE&!Q"
    replayed_figure(replays, w, fig, replayed * 1e-12)
    written_figure(plan, w, fig, written * 1e-12)
    r = check.replay_compare([plan], replays, bounds)
    assert r.passed is ok
    misses = [ln for ln in r.lines if ln.startswith("- ")]
    assert len(misses) == (0 if ok else 1)
    assert all(ln.startswith(f"- {DLHQ} `{w}` {fig}: written ") for ln in misses)
    row = next(ln for ln in r.lines if ln.startswith(f"| {DLHQ} | `{w}` |"))
    assert row.endswith("| pass |" if ok else "| MISS |")


# (leakage_power written / replayed, D's gate_leakage written - replayed in pA): shares 1.2 and 2.0,
# then 2.4 and 1.5; the row names the figure with the larger share, whichever comes first.
@pytest.mark.parametrize("p_ratio,d_pA,worst", [(1.06, 2.0, "gate_leakage (D)"), (1.12, 1.5, "leakage_power")])
def test_replay_row_names_the_figure_with_the_larger_share_of_its_bound(bounds, case, funcs, p_ratio, d_pA, worst):
    plan, replays = replay_case(case, funcs)
    w = "D&!GATE&!Q"
    written_figure(plan, w, "leakage_power", plan.leak[w] * p_ratio)
    written_figure(plan, w, "gate_leakage (D)", written_figure(plan, w, "gate_leakage (D)") + d_pA * 1e-12)
    r = check.replay_compare([plan], replays, bounds)
    share = max((p_ratio - 1) / 0.05, d_pA)
    row = next(ln for ln in r.lines if ln.startswith(f"| {DLHQ} | `{w}` |"))
    assert f"| 5 | {worst}: " in row and f", {share:.3g} of the bound |" in row


def test_replay_of_a_gate_leakage_whose_attribute_does_not_fit_the_pins_level_fails(bounds, case, funcs):
    plan, replays = replay_case(case, funcs)
    w = "!D&GATE&!Q"                                                      # D low, GATE high
    plan.cur[w].gate["D"] = ("input_high_value", plan.cur[w].gate["D"][1])
    plan.cur[w].gate["GATE"] = ("input_low_value", plan.cur[w].gate["GATE"][1])
    r = check.replay_compare([plan], replays, bounds)
    assert not r.passed
    assert [ln for ln in r.lines if ln.startswith("- ")] == [
        f"- {DLHQ} `{w}`: gate_leakage (D) has input_high_value; D is low in that state (input_low_value)",
        f"- {DLHQ} `{w}`: gate_leakage (GATE) has input_low_value; GATE is high in that state (input_high_value)"]


def test_replay_of_a_state_with_no_written_when_fails(bounds, case, funcs):
    plan, replays = replay_case(case, funcs)
    w = "D&GATE&Q"
    del plan.leak[w], plan.cur[w], plan.states[w]
    plan.whens.remove(w)
    r = check.replay_compare([plan], replays, bounds)
    assert not r.passed
    assert r.summary.startswith("25 written figures of 5 `when` strings")
    assert [ln for ln in r.lines if ln.startswith("- ")] == [
        f"- {DLHQ} `{w}`: no leakage_power or leakage_current written"]


@pytest.mark.parametrize("drop,says", [
    (lambda pl, w: pl.cur.pop(w), "no leakage_current"),
    (lambda pl, w: pl.leak.pop(w), "no leakage_power"),
    (lambda pl, w: pl.cur[w].pg.pop("VSS"), "no pg_current (VSS)"),
    (lambda pl, w: pl.cur[w].pg.pop("VDD"), "no pg_current (VDD)"),
    (lambda pl, w: pl.cur[w].gate.pop("GATE"), "no gate_leakage (GATE)"),
], ids=["leakage_current", "leakage_power", "VSS", "VDD", "gate_leakage"])
def test_replay_of_a_written_when_without_one_of_its_groups_fails(bounds, case, funcs, drop, says):
    plan, replays = replay_case(case, funcs)
    w = "!D&GATE&!Q"
    drop(plan, w)
    r = check.replay_compare([plan], replays, bounds)
    assert not r.passed
    assert [ln for ln in r.lines if ln.startswith("- ")] == [f"- {DLHQ} `{w}`: {says}"]


def test_replay_catches_two_when_strings_exchanged(bounds, case, funcs):
    # !D&!GATE&!Q and !D&!GATE&Q share their inputs' levels; the replay of the second is 10% above the
    # first in every figure, and the file holds each state's figures under the other's `when`
    plan, replays = replay_case(case, funcs)
    a, b = "!D&!GATE&!Q", "!D&!GATE&Q"
    ra, rb = replays[(DLHQ, a)], replays[(DLHQ, b)]
    for k in ("power_W", "i_vdd_A", "i_vss_A"):
        rb[k] = ra[k] * 1.10
    rb["pins_A"] = {p: v * 1.10 for p, v in ra["pins_A"].items()}
    for w, r_ in ((a, rb), (b, ra)):                                     # written: the other state's replay
        plan.leak[w] = r_["power_W"]
        plan.cur[w] = libmod.LeakageCurrent({"VDD": r_["i_vdd_A"], "VSS": r_["i_vss_A"]},
                                            {p: ("input_low_value", v) for p, v in r_["pins_A"].items()})
    r = check.replay_compare([plan], replays, bounds)
    assert not r.passed
    misses = [ln for ln in r.lines if ln.startswith("- ")]
    for w in (a, b):
        assert [ln.split(":")[0] for ln in misses if ln.startswith(f"- {DLHQ} `{w}` ")] == [
            f"- {DLHQ} `{w}` {fig}" for fig in FIGURES]
    assert len(misses) == 10


def test_replay_reads_a_when_in_another_form_as_its_state(bounds, case, funcs):
    plan, replays = replay_case(case, funcs)
    for old, new in (("!D&GATE&!Q", "GATE&!D&!Q"), ("D&!GATE&Q", "D*!GATE*Q")):
        plan.leak[new], plan.cur[new], plan.states[new] = plan.leak.pop(old), plan.cur.pop(old), plan.states.pop(old)
        plan.whens[plan.whens.index(old)] = new
    r = check.replay_compare([plan], replays, bounds)
    assert r.passed
    assert any(ln.startswith(f"| {DLHQ} | `GATE&!D&!Q` |") for ln in r.lines)


def test_replay_without_the_replay_of_a_written_state_cannot_run(bounds, case, funcs):
    plan, replays = replay_case(case, funcs)
    del replays[(DLHQ, "D&!GATE&Q")]
    with pytest.raises(CheckError) as e:
        check.replay_compare([plan], replays, bounds)
    assert str(e.value) == f"replay: {DLHQ} `D&!GATE&Q`: no replay run"


def test_replay_of_nothing_written_cannot_run(bounds):
    with pytest.raises(CheckError, match="nothing written to replay"):
        check.replay_compare([], {}, bounds)


# ---------------------------------------------------------------- replay: the written files read back

def dlhq_written(tmp_path, case, funcs, header, whens: dict[int, str] | None = None):
    """sg13g2_dlhq_1's hand-made record written as its own library, state k's `when` replaced by whens[k]."""
    rec = case(f"results_{DLHQ}.json")
    for k, w in (whens or {}).items():
        rec["states"][k]["when"] = w
    lib_dir = tmp_path / "lib"
    p = libmod.write_cell(lib_dir, rec, funcs[DLHQ], header)
    return rec, lib_dir, p


def test_replay_plans_read_the_written_figures_in_their_units(tmp_path, kit, case, funcs, header):
    rec, lib_dir, _ = dlhq_written(tmp_path, case, funcs, header)
    (plan,) = check.replay_plans([rec], lib_dir, kit)
    assert plan.whens == [s["when"] for s in rec["states"]]
    assert {w: s.when for w, s in plan.states.items()} == {w: w for w in plan.whens}
    for s in rec["states"]:
        w = s["when"]
        assert plan.leak[w] == pytest.approx(s["leakage_power_W"], rel=1e-6)
        assert plan.cur[w].pg == pytest.approx({"VDD": s["i_vdd_A"], "VSS": s["i_vss_A"]}, rel=5e-6)
        assert {p: v for p, (_, v) in plan.cur[w].gate.items()} == pytest.approx(s["pins_A"], rel=5e-6)


@pytest.mark.parametrize("k,when,count", [(5, "D&GATE&!Q", 0), (0, "!D", 0), (2, "!D&GATE", 0)],
                         ids=["no-state", "not-D-alone", "no-Q"])
def test_replay_plans_of_a_when_that_names_no_state_cannot_run(tmp_path, kit, case, funcs, header, k, when, count):
    # D&GATE&!Q: an open latch with D high holds Q high; !D and !D&GATE are each implied by several
    # states but equivalent to none
    rec, lib_dir, p = dlhq_written(tmp_path, case, funcs, header, {k: when})
    with pytest.raises(CheckError) as e:
        check.replay_plans([rec], lib_dir, kit)
    assert str(e.value) == f"{p}: cell {DLHQ}: when {when!r} names {count} states of {DLHQ} (exactly one must)"


@pytest.mark.parametrize("when", ["D&&GATE&Q", "D&(GATE&Q"])
def test_replay_plans_of_a_garbled_when_cannot_run(tmp_path, kit, case, funcs, header, when):
    rec, lib_dir, p = dlhq_written(tmp_path, case, funcs, header, {5: when})
    with pytest.raises(CheckError) as e:
        check.replay_plans([rec], lib_dir, kit)
    with pytest.raises(cellsmod.CellError) as reading:
        cellsmod.Expr(when)
    assert str(e.value) == f"{p}: cell {DLHQ}: when {when!r} does not read: {reading.value}"


def test_replay_plans_of_a_when_that_names_two_states_cannot_run(tmp_path, kit, case, funcs, header, monkeypatch):
    # a cells file whose function gave two states equivalent `when` strings
    rec, lib_dir, p = dlhq_written(tmp_path, case, funcs, header)
    cf = funcs[DLHQ]
    real = cf.states()
    twice = real + [dataclasses.replace(real[2], when="GATE&!D&!Q")]
    stub = types.SimpleNamespace(name=DLHQ, states=lambda: twice)
    monkeypatch.setattr(check.cellsmod, "load_cells", lambda path, kit: {DLHQ: stub})
    with pytest.raises(CheckError) as e:
        check.replay_plans([rec], lib_dir, kit)
    assert str(e.value) == f"{p}: cell {DLHQ}: when '!D&GATE&!Q' names 2 states of {DLHQ} (exactly one must)"


@pytest.mark.parametrize("k,when,state", [(2, "GATE&!D&!Q", "!D&GATE&!Q"), (0, "!D*!GATE*!Q", "!D&!GATE&!Q"),
                                          (4, "Q & D & !GATE", "D&!GATE&Q")], ids=["order", "star", "spaces"])
def test_replay_plans_map_a_when_in_another_form_to_the_same_state(tmp_path, kit, case, funcs, header, bounds,
                                                                   k, when, state):
    rec, lib_dir, _ = dlhq_written(tmp_path, case, funcs, header, {k: when})
    (plan,) = check.replay_plans([rec], lib_dir, kit)
    assert plan.whens[k] == when
    assert plan.states[when].when == state
    assert plan.states[when] == next(s for s in funcs[DLHQ].states() if s.when == state)
    replays = {(DLHQ, plan.states[w].when): {"power_W": s["leakage_power_W"], "i_vdd_A": s["i_vdd_A"],
                                             "i_vss_A": s["i_vss_A"], "pins_A": s["pins_A"],
                                             "hold_s": s["settle"]["hold_s"]}
               for w, s in zip(plan.whens, rec["states"])}
    assert check.replay_compare([plan], replays, bounds).passed


def test_replay_plans_without_the_written_file_cannot_run(tmp_path, kit, case):
    with pytest.raises(CheckError, match="missing"):
        check.replay_plans([case(f"results_{DLHQ}.json")], tmp_path / "lib", kit)


def test_replay_plans_of_a_cell_not_in_the_cells_file_cannot_run(tmp_path, kit, case):
    rec = case(f"results_{DLHQ}.json")
    rec["cell"] = "sg13g2_dfrbq_1"
    with pytest.raises(CheckError, match="sg13g2_dfrbq_1 is not in the cells file"):
        check.replay_plans([rec], tmp_path / "lib", kit)


# ---------------------------------------------------------------- kit-leakage

def hand_median_error(records) -> float:
    errs = [abs(s["leakage_power_W"] - kit_value(r["cell"], s["when"])) / kit_value(r["cell"], s["when"])
            for r in records for s in r["states"]]
    return statistics.median(errs)


def test_kit_leakage_passes_on_the_hand_made_records(tmp_path, records, bounds, funcs, header, typ_lib):
    lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    r = check.kit_leakage(records, bounds, lib_dir, typ_lib, None)
    assert r.passed
    med = hand_median_error(records)                      # 7.1%, worked out from the tables above
    assert f"median error {med * 100:.1f}% over 18 matched states" in r.summary
    assert "Unmatched, counted and not compared: 0" in r.lines


@pytest.mark.parametrize("err,ok", [(0.399, True), (0.401, False), (-0.399, True), (-0.401, False)])
def test_kit_leakage_at_the_40_percent_median(tmp_path, records, bounds, funcs, header, typ_lib, err, ok):
    recs = records[:1]                                   # sg13g2_dlhq_1: six states
    for rec in recs:
        for s in rec["states"]:
            s["leakage_power_W"] = kit_value(rec["cell"], s["when"]) * (1 + err)
    lib_dir = write_libs(tmp_path / "lib", recs, funcs, header)
    assert check.kit_leakage(recs, bounds, lib_dir, typ_lib, None).passed is ok


def test_kit_leakage_fails_on_leakage_units_off_by_1000(tmp_path, records, bounds, funcs, header, typ_lib,
                                                        monkeypatch):
    real = libmod.cell_group

    def off_by_1000(rec, cf, scale):
        return real(rec, cf, {**scale, "power": scale["power"] * 1000})

    with monkeypatch.context() as m:
        m.setattr(libmod, "cell_group", off_by_1000)
        lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    text = (lib_dir / CORNER / "sg13g2_dlhq_1.lib").read_text()
    assert "value : 0.3125;" in text                       # 312.5 pW written as 0.3125 in 1pW units
    r = check.kit_leakage(records, bounds, lib_dir, typ_lib, None)
    assert not r.passed
    assert "median error 99.9%" in r.summary


def test_kit_leakage_counts_unmatched_states(tmp_path, records, bounds, funcs, header, typ_lib):
    recs = records[:1]
    recs[0]["states"][0]["when"] = "!D&GATE&Q"           # no such kit state
    recs[0]["states"][0]["vector"] = {"D": 0, "GATE": 1}
    lib_dir = write_libs(tmp_path / "lib", recs, funcs, header)
    r = check.kit_leakage(recs, bounds, lib_dir, typ_lib, None)
    assert "over 5 matched states" in r.summary
    assert "Unmatched, counted and not compared: 2" in r.lines
    assert "- sg13g2_dlhq_1: ours `!D&GATE&Q` has no kit state" in r.lines
    assert "- sg13g2_dlhq_1: kit `!D&!GATE&!Q` has no state of ours" in r.lines


def test_kit_leakage_writes_its_histogram(tmp_path, records, bounds, funcs, header, typ_lib):
    lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    png = tmp_path / "reports" / "kit_leakage.png"
    check.kit_leakage(records, bounds, lib_dir, typ_lib, png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_kit_leakage_without_the_written_liberty_fails(tmp_path, records, bounds, typ_lib):
    with pytest.raises(CheckError, match="missing"):
        check.kit_leakage(records, bounds, tmp_path / "lib", typ_lib, None)


def test_kit_leakage_with_fewer_written_states_than_measured_fails(tmp_path, records, bounds, funcs, header,
                                                                   typ_lib):
    lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    records[0]["states"].append(dict(records[0]["states"][0], when="!D&GATE&Q"))
    with pytest.raises(CheckError, match="6 leakage_power groups written, 7 states measured"):
        check.kit_leakage(records, bounds, lib_dir, typ_lib, None)


def test_kit_leakage_with_a_garbled_written_liberty_fails(tmp_path, records, bounds, funcs, header, typ_lib):
    lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    p = lib_dir / CORNER / "sg13g2_dfrbp_1.lib"
    p.write_text(p.read_text()[:-40])
    with pytest.raises((CheckError, libmod.LibertyError)):
        check.kit_leakage(records, bounds, lib_dir, typ_lib, None)


@pytest.mark.parametrize("case_lib,says", [
    ("cli_value_abc_sg13g2_dlhq_1.lib", "leakage_power when !D&GATE&!Q: value 'abc' is not a number"),
    ("cli_capacitance_abc_sg13g2_dlhq_1.lib", "pin D: capacitance 'abc' is not a number"),
], ids=["leakage", "capacitance"])
def test_a_written_number_that_does_not_parse_names_file_cell_and_attribute(tmp_path, records, bounds, funcs,
                                                                          header, typ_lib, case_lib, says):
    lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    p = lib_dir / CORNER / "sg13g2_dlhq_1.lib"
    shutil.copy(CASES / case_lib, p)
    run = check.kit_leakage if "value" in says else check.kit_capacitance
    args = (records, bounds, lib_dir, typ_lib) + ((None,) if run is check.kit_leakage else ())
    with pytest.raises(libmod.LibertyError) as e:
        run(*args)
    assert str(e.value) == f"{p}: cell sg13g2_dlhq_1{' ' if 'pin' in says else ': '}{says}"


def test_check_reads_liberty_through_public_functions():
    text = Path(check.__file__).read_text()
    assert "libmod._" not in text


# ---------------------------------------------------------------- kit-capacitance

def test_kit_capacitance_passes_on_the_hand_made_records(tmp_path, records, bounds, funcs, header, typ_lib):
    lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    r = check.kit_capacitance(records, bounds, lib_dir, typ_lib)
    assert r.passed
    # D 2.5 fF, GATE 3.1, CLK 3.0, D 1.6, RESET_B 5.0 against the tables: 9.5%, 35.8%, 7.3%, 3.3%, 2.6%
    errs = sorted(abs(r_["pins"][p]["capacitance_F"] - KIT_CAP_PF[r_["cell"]][p] * 1e-12)
                  / (KIT_CAP_PF[r_["cell"]][p] * 1e-12) for r_ in records for p in r_["inputs"])
    assert errs[2] == pytest.approx(0.0728, abs=5e-4)
    assert f"median error {errs[2] * 100:.1f}% over 5 pins" in r.summary


@pytest.mark.parametrize("err,ok", [(0.249, True), (0.251, False), (-0.249, True), (-0.251, False)])
def test_kit_capacitance_at_the_25_percent_median(tmp_path, records, bounds, funcs, header, typ_lib, err, ok):
    recs = records[:1]                                   # sg13g2_dlhq_1: D and GATE
    for rec in recs:
        for p in rec["inputs"]:
            rec["pins"][p]["capacitance_F"] = KIT_CAP_PF[rec["cell"]][p] * 1e-12 * (1 + err)
    lib_dir = write_libs(tmp_path / "lib", recs, funcs, header)
    assert check.kit_capacitance(recs, bounds, lib_dir, typ_lib).passed is ok


def test_kit_capacitance_fails_on_capacitance_in_the_wrong_unit(tmp_path, records, bounds, funcs, header,
                                                                typ_lib, monkeypatch):
    real = libmod.cell_group
    with monkeypatch.context() as m:
        m.setattr(libmod, "cell_group", lambda rec, cf, scale: real(rec, cf, {**scale, "cap": scale["cap"] * 1e-3}))
        lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    assert not check.kit_capacitance(records, bounds, lib_dir, typ_lib).passed


def test_kit_capacitance_prints_the_post_ramp_and_full_swing_charge(tmp_path, records, bounds, funcs, header,
                                                                    typ_lib):
    """Each pin's row holds its post-ramp charge (mean of rise and fall) and the full swing, C + post-ramp,
    and their ratio; sg13g2_dlhq_1 D: 2.5 fF and 0.75 fF give 3.25 fF, 1.3 times."""
    lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    r = check.kit_capacitance(records, bounds, lib_dir, typ_lib)
    print("\n".join(r.lines))
    [row] = [ln for ln in r.lines if ln.startswith("| sg13g2_dlhq_1 D |")]
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[4:] == ["0.750", "3.250", "1.300"]
    assert any("Median error of the full swing against the typical tables: " in ln for ln in r.lines)


def test_kit_capacitance_gates_on_the_typical_tables_and_reports_the_corners_own(tmp_path, records, bounds, funcs,
                                                                                  header, kit, typ_lib):
    """At another corner the gate stays the median against the typical tables; the median against that
    corner's own shipped tables (here slow_1p08V_125C) is printed beside it and decides nothing. Read with
    the two files in the other order, the gate moves to the other file's median."""
    lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    slow = kitmod.shipped_liberty(kit, "ss", 1.08, 125)
    both = check.kit_capacitance(records, bounds, lib_dir, typ_lib, slow)
    alone = check.kit_capacitance(records, bounds, lib_dir, typ_lib)
    swapped = check.kit_capacitance(records, bounds, lib_dir, slow, typ_lib)
    print(both.summary)
    print(swapped.summary)
    assert both.summary.startswith(alone.summary + "; ")
    assert both.summary.endswith(f"against {slow.stem}, reported")
    assert both.passed is alone.passed
    typ_med = float(re.search(r"median error ([\d.]+)%", both.summary).group(1))
    slow_med = float(re.search(r"; ([\d.]+)% against", both.summary).group(1))
    assert swapped.summary.startswith(f"median error {slow_med:.1f}% ") and f"; {typ_med:.1f}% against" in swapped.summary
    assert typ_med != slow_med
    assert both.lines[0].endswith(f"kit, {slow.stem} (fF) | error |")


def test_kit_capacitance_without_the_post_ramp_charge_fails(tmp_path, records, bounds, funcs, header, typ_lib):
    lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    del records[0]["pins"]["GATE"]["post_ramp"]
    with pytest.raises(CheckError, match="sg13g2_dlhq_1 pin GATE: no post_ramp in the results"):
        check.kit_capacitance(records, bounds, lib_dir, typ_lib)


def test_kit_capacitance_without_the_written_liberty_fails(tmp_path, records, bounds, typ_lib):
    with pytest.raises(CheckError, match="missing"):
        check.kit_capacitance(records, bounds, tmp_path / "lib", typ_lib)


# ---------------------------------------------------------------- the results store that the checks read

def test_store_round_trip(tmp_path, records):
    rec = {k: v for k, v in records[0].items() if k != "schema"}
    p = store.save(tmp_path, rec)
    assert p == tmp_path / "results" / CORNER / "sg13g2_dlhq_1.json"
    assert store.load(tmp_path, CORNER, "sg13g2_dlhq_1") == {"schema": store.SCHEMA, **rec}
    assert store.corners(tmp_path) == [CORNER]
    assert store.cells(tmp_path, CORNER) == ["sg13g2_dlhq_1"]


def test_store_missing_record_fails(tmp_path):
    with pytest.raises(store.StoreError, match="missing"):
        store.load(tmp_path, CORNER, "sg13g2_dlhq_1")


@pytest.mark.parametrize("text", ['{"schema": 1, "cell": "sg13g2_dlhq_1"', '{"schema": 1, "cell": "x"}',
                                  '[1, 2]', '{"schema": 2, "cell": "x", "corner": "c", "vdd_V": 1.2, "temp_C": 25, '
                                  '"area_um2": 1, "inputs": [], "outputs": [], "states": [], "pins": {}}'])
def test_store_garbled_record_fails(tmp_path, text):
    p = store.path(tmp_path, CORNER, "x")
    p.parent.mkdir(parents=True)
    p.write_text(text)
    with pytest.raises(store.StoreError):
        store.load(tmp_path, CORNER, "x")


def test_store_record_that_is_a_number_fails(tmp_path):
    p = store.path(tmp_path, CORNER, "x")
    p.parent.mkdir(parents=True)
    p.write_text("5")
    with pytest.raises(store.StoreError):
        store.load(tmp_path, CORNER, "x")


def saved_case(tmp_path, name: str, cell: str) -> Path:
    p = store.path(tmp_path, CORNER, cell)
    p.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / name, p)
    return p


@pytest.mark.parametrize("name,cell,says", [
    ("cli_leakage_abc_sg13g2_dlhq_1.json", "sg13g2_dlhq_1",
     'cell sg13g2_dlhq_1, state 2 (!D&GATE&!Q): leakage_power_W is "abc", not a finite number'),
    ("cli_no_pin_GATE_sg13g2_dlhq_1.json", "sg13g2_dlhq_1", "cell sg13g2_dlhq_1: pins lacks input GATE"),
], ids=["leakage-abc", "no-pin-GATE"])
def test_store_record_of_a_wrong_shape_fails_naming_file_cell_state_and_key(tmp_path, name, cell, says):
    p = saved_case(tmp_path, name, cell)
    with pytest.raises(store.StoreError) as e:
        store.load(tmp_path, CORNER, cell)
    assert str(e.value) == f"{p}: {says}"


@pytest.mark.parametrize("change,says", [
    (lambda r: r["states"][0].update(i_vdd_A=None), "state 0 (!D&!GATE&!Q): i_vdd_A is null, not a finite number"),
    (lambda r: r["states"][1].update(leakage_power_W=True), "state 1 (!D&!GATE&Q): leakage_power_W is true"),
    (lambda r: r["states"][1]["settle"].pop("hold_s"), "state 1 (!D&!GATE&Q): settle lacks hold_s"),
    (lambda r: r["states"][4].update(when=r["states"][3]["when"]), "state 4 (D&!GATE&!Q): when is"),
    (lambda r: r.update(vdd_V="1.2"), 'vdd_V is "1.2", not a finite number above 0'),
    (lambda r: r.update(states=[]), "states is [], not a list of states"),
    (lambda r: r["pins"]["D"].update(rise_capacitance_range=[1e-15]), "pin D: rise_capacitance_range is"),
    (lambda r: r.update(cell="sg13g2_dfrbp_1"), 'cell is "sg13g2_dfrbp_1", not sg13g2_dlhq_1 (the file\'s name)'),
], ids=["i_vdd-null", "leakage-bool", "no-hold", "when-twice", "vdd-string", "no-states", "range", "cell"])
def test_store_record_of_a_wrong_type_fails(tmp_path, case, change, says):
    rec = case("results_sg13g2_dlhq_1.json")
    change(rec)
    p = store.path(tmp_path, CORNER, "sg13g2_dlhq_1")
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps(rec))
    with pytest.raises(store.StoreError) as e:
        store.load(tmp_path, CORNER, "sg13g2_dlhq_1")
    assert str(e.value).startswith(f"{p}: cell sg13g2_dlhq_1") and says in str(e.value)


def test_store_keys_a_reader_needs(tmp_path):
    # pins_A, i_vss_A and vector; no bank_key, transistors, dominant, devices or gate
    p = saved_case(tmp_path, "results_sg13g2_dlhq_1.json", "sg13g2_dlhq_1")
    assert store.load(tmp_path, CORNER, "sg13g2_dlhq_1")["cell"] == "sg13g2_dlhq_1"
    rec = store.load(tmp_path, CORNER, "sg13g2_dlhq_1", need=("pins_A", "i_vss_A", "vector"))
    assert all(sorted(s["vector"]) == ["D", "GATE"] for s in rec["states"])
    with pytest.raises(store.StoreError) as e:
        store.load(tmp_path, CORNER, "sg13g2_dlhq_1", need=("pins_A", "bank_key", "transistors", "dominant"))
    assert str(e.value) == f"{p}: cell sg13g2_dlhq_1, state 0 (!D&!GATE&!Q): lacks bank_key, transistors, dominant"
    rec = json.loads(p.read_text())
    del rec["states"][3]["pins_A"]
    p.write_text(json.dumps(rec))
    with pytest.raises(store.StoreError) as e:
        store.load(tmp_path, CORNER, "sg13g2_dlhq_1", need=("pins_A", "i_vss_A"))
    assert str(e.value) == f"{p}: cell sg13g2_dlhq_1, state 3 (D&!GATE&!Q): lacks pins_A"
    saved_case(tmp_path, "cli_results_sg13g2_dlhq_1.json", "sg13g2_dlhq_1")
    rec = store.load(tmp_path, CORNER, "sg13g2_dlhq_1", need=("pins_A", "bank_key"))
    assert all(sorted(s["pins_A"]) == ["D", "GATE"] for s in rec["states"])


def test_store_save_of_a_number_that_is_not_finite_writes_nothing(tmp_path, records):
    rec = {k: v for k, v in records[0].items() if k != "schema"}
    rec["states"][0]["leakage_power_W"] = float("nan")
    with pytest.raises(store.StoreError, match="not finite"):
        store.save(tmp_path, rec)
    assert not store.path(tmp_path, CORNER, "sg13g2_dlhq_1").exists()


# ---------------------------------------------------------------- run_checks and the report

def saved_build(tmp_path, records, funcs, header):
    build = tmp_path / "build"
    for rec in records:
        store.save(build, {k: v for k, v in rec.items() if k != "schema"})
    lib_dir = write_libs(build / "lib", records, funcs, header)
    return build, lib_dir


# The hand-made records hold no devices and no transistors: pin-sum and gate-model cannot run on them,
# and replay needs ngspice.
ON_HAND_MADE = ("op-vs-tran", "kit-leakage", "kit-capacitance")


def test_run_checks_on_a_saved_build(tmp_path, kit, records, bounds, funcs, header):
    build, lib_dir = saved_build(tmp_path, records, funcs, header)
    results = check.run_checks(kit, build, lib_dir, CORNER, bounds, only=ON_HAND_MADE)
    assert [r.name for r in results] == list(ON_HAND_MADE)
    assert all(r.passed for r in results)


def test_run_checks_of_every_check_on_records_without_devices_cannot_run(tmp_path, kit, records, bounds, funcs,
                                                                         header):
    """pin-sum and gate-model load each record with what they read (check.NEEDS): the error names the file."""
    build, lib_dir = saved_build(tmp_path, records, funcs, header)
    with pytest.raises(StoreError, match=r"sg13g2_dfrbp_1\.json: cell sg13g2_dfrbp_1: lacks devices"):
        check.run_checks(kit, build, lib_dir, CORNER, bounds)


def test_run_checks_of_replay_without_a_runner_cannot_run(tmp_path, kit, records, bounds, funcs, header):
    build, lib_dir = saved_build(tmp_path, records, funcs, header)
    with pytest.raises(CheckError, match="replay cannot run: no ngspice runner was given"):
        check.run_checks(kit, build, lib_dir, CORNER, bounds, only=["replay"])


def test_run_checks_only_one(tmp_path, kit, records, bounds, funcs, header):
    build, lib_dir = saved_build(tmp_path, records, funcs, header)
    results = check.run_checks(kit, build, lib_dir, CORNER, bounds, only=["kit-leakage"])
    assert [r.name for r in results] == ["kit-leakage"]


def no_runner(section):
    raise AssertionError(f"a runner for {section} was asked for")


def test_timed_path_of_a_build_without_its_cells_fails_alone_naming_them(tmp_path, kit, records, bounds, funcs,
                                                                         header):
    """The hand-made build holds sg13g2_dlhq_1 and sg13g2_dfrbp_1: timed-path fails before Yosys runs,
    naming sg13g2_dfrbpq_1 and sg13g2_dllrq_1, and the other checks keep their results."""
    build, lib_dir = saved_build(tmp_path, records, funcs, header)
    reports = build / "reports"
    stale = reports / f"timed_path_{CORNER}"
    stale.mkdir(parents=True)
    (stale / "regs_mapped.v").write_text("module regs; endmodule\n")
    names = ON_HAND_MADE + ("timed-path",)
    results = check.run_checks(kit, build, lib_dir, CORNER, bounds, only=names, png_dir=reports,
                               runner_for=no_runner)
    assert [r.name for r in results] == list(names)
    assert all(r.passed for r in results[:-1])
    tp = results[-1]
    print(f"\n{tp.name}: {tp.summary}")
    assert not tp.passed
    assert tp.summary == (f"cannot run: the written cells in {lib_dir / CORNER} lack sg13g2_dfrbpq_1, "
                          f"sg13g2_dllrq_1; the timed path needs sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1")
    assert not stale.exists()
    text = check.report(results, CORNER, "2 cells", "inputleaksheet check")
    for r in results[:-1]:
        assert f"| {r.name} | PASS | {r.summary} |" in text
    assert f"| timed-path | FAIL | {tp.summary} |" in text and "| all |" not in text


def test_timed_path_that_cannot_run_its_tools_is_a_fail_row(tmp_path, kit, records, bounds, funcs, header,
                                                            monkeypatch):
    """A path.PathError inside timed-path (here a stand-in for a missing Yosys, on two lines) is one
    FAIL row with the reason on one line; the other checks keep their results."""
    from inputleaksheet import path as pathmod

    def fails(*args, **kwargs):
        raise pathmod.PathError("yosys is not on PATH\nsecond line")
    build, lib_dir = saved_build(tmp_path, records, funcs, header)
    monkeypatch.setattr(pathmod, "MAPPED_CELLS", ("sg13g2_dlhq_1",))
    monkeypatch.setattr(pathmod, "timed_path", fails)
    names = ("timed-path",) + ON_HAND_MADE
    results = check.run_checks(kit, build, lib_dir, CORNER, bounds, only=names, runner_for=lambda section: None)
    assert [(r.name, r.passed) for r in results] == [("timed-path", False)] + [(n, True) for n in ON_HAND_MADE]
    assert results[0].summary == "cannot run: yosys is not on PATH; second line"


def test_timed_path_with_a_garbled_bound_still_cannot_run_the_corner(tmp_path, kit, records, bounds, funcs,
                                                                    header):
    build, lib_dir = saved_build(tmp_path, records, funcs, header)
    garbled = {**bounds, "timed_path": {"rel": "ten"}}
    with pytest.raises(CheckError, match=r"bounds file: \[timed_path\] lacks or garbles"):
        check.run_checks(kit, build, lib_dir, CORNER, garbled, only=("op-vs-tran", "timed-path"),
                         runner_for=no_runner)


def test_run_checks_unknown_check_fails(tmp_path, kit, bounds):
    with pytest.raises(CheckError, match="unknown checks"):
        check.run_checks(kit, tmp_path, tmp_path, CORNER, bounds, only=["timed-paths"])


def test_run_checks_without_results_fails(tmp_path, kit, bounds):
    with pytest.raises(CheckError, match="no results"):
        check.run_checks(kit, tmp_path / "build", tmp_path / "lib", CORNER, bounds)


def test_run_checks_on_a_record_without_process_fails_cleanly(tmp_path, kit, records, bounds, funcs, header):
    for rec in records:
        del rec["process"]
    build, lib_dir = saved_build(tmp_path, records, funcs, header)
    with pytest.raises((CheckError, store.StoreError)):
        check.run_checks(kit, build, lib_dir, CORNER, bounds)


def test_report_holds_every_checks_section(tmp_path, records, bounds, funcs, header, typ_lib):
    lib_dir = write_libs(tmp_path / "lib", records, funcs, header)
    results = [check.op_vs_tran(records, bounds),
               check.kit_leakage(records, bounds, lib_dir, typ_lib, None),
               check.Result("kit-capacitance", False, "median error 30.0% over 5 pins, bound 25%", ["| D |"])]
    text = check.report(results, CORNER, "2 cells", "inputleaksheet check")
    assert text.startswith(f"# inputleaksheet check, corner {CORNER}")
    for r, word in zip(results, ("PASS", "PASS", "FAIL")):
        assert f"| {r.name} | {word} | {r.summary} |" in text
        assert f"## {r.name}: {word}" in text
        for ln in r.lines:
            assert ln in text
    assert text.index("## op-vs-tran") < text.index("## kit-leakage") < text.index("## kit-capacitance")


def test_report_of_a_run_that_cannot_run_says_fail():
    text = check.report_cannot_run(CORNER, "build/results/tt_1p20V_25C (2 cells)", "inputleaksheet check",
                                   "tt_1p20V_25C cannot run: bounds file spec/bounds.toml is missing")
    assert text.startswith(f"# inputleaksheet check, corner {CORNER}")
    assert "Made from build/results/tt_1p20V_25C (2 cells)." in text
    assert "| all | FAIL | tt_1p20V_25C cannot run: bounds file spec/bounds.toml is missing |" in text
    assert "PASS" not in text
