"""check.py: op-vs-tran, kit-leakage and kit-capacitance on hand-made records, and the report."""
from __future__ import annotations

import copy
import json
import shutil
import statistics
from pathlib import Path

import pytest

from inputleaksheet import check
from inputleaksheet import kit as kitmod
from inputleaksheet import liberty as libmod
from inputleaksheet import store
from inputleaksheet.check import CheckError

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


def test_state_matching_two_kit_states_fails():
    with pytest.raises(CheckError, match="2 kit states"):
        check.match_states({"A&B": 1.0}, {"A&B": 1.0, "B*A": 2.0})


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
    p = saved_case(tmp_path, "results_sg13g2_dlhq_1.json", "sg13g2_dlhq_1")      # no bank_key, no pins_A
    assert store.load(tmp_path, CORNER, "sg13g2_dlhq_1")["cell"] == "sg13g2_dlhq_1"
    with pytest.raises(store.StoreError) as e:
        store.load(tmp_path, CORNER, "sg13g2_dlhq_1", need=("pins_A", "bank_key"))
    assert str(e.value) == f"{p}: cell sg13g2_dlhq_1, state 0 (!D&!GATE&!Q): lacks pins_A, bank_key"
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


def test_run_checks_on_a_saved_build(tmp_path, kit, records, bounds, funcs, header):
    build, lib_dir = saved_build(tmp_path, records, funcs, header)
    results = check.run_checks(kit, build, lib_dir, CORNER, bounds)
    assert [r.name for r in results] == list(check.CHECKS)
    assert all(r.passed for r in results)


def test_run_checks_only_one(tmp_path, kit, records, bounds, funcs, header):
    build, lib_dir = saved_build(tmp_path, records, funcs, header)
    results = check.run_checks(kit, build, lib_dir, CORNER, bounds, only=["kit-leakage"])
    assert [r.name for r in results] == ["kit-leakage"]


def test_run_checks_unknown_check_fails(tmp_path, kit, bounds):
    with pytest.raises(CheckError, match="unknown checks"):
        check.run_checks(kit, tmp_path, tmp_path, CORNER, bounds, only=["timed-path"])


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
