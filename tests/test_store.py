"""store.py: the fields sim writes for the checks (vector, i_vss_A, transistors, dominant, devices, each pin's
gate record) judged by validate, and the keys a reader names in `need`."""
from __future__ import annotations

import json
import math

import pytest

from inputleaksheet import store

CORNER = "tt_1p20V_25C"
CELL = "sg13g2_dlhq_1"
ALL_FIELDS = "store_all_fields_sg13g2_dlhq_1.json"      # every optional field, four transistors of the cell
EVERY_NEED = store.STATE_OPTIONAL + store.RECORD_OPTIONAL + store.PIN_OPTIONAL


def saved(tmp_path, rec):
    """The record written as build/results/<corner>/<cell>.json (NaN written as JSON's NaN)."""
    p = store.path(tmp_path, CORNER, CELL)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(rec))
    return p


def load_fails(tmp_path, rec, need=()) -> tuple[str, str]:
    p = saved(tmp_path, rec)
    with pytest.raises(store.StoreError) as e:
        store.load(tmp_path, CORNER, CELL, need)
    return str(e.value), str(p)


def test_a_record_with_every_field_loads_with_every_need(tmp_path, case):
    rec = case(ALL_FIELDS)
    saved(tmp_path, rec)
    got = store.load(tmp_path, CORNER, CELL, need=EVERY_NEED)
    assert got == rec
    assert sorted(got["devices"]) == ["XN0", "XN2", "XP0", "XP2"]
    assert all(sorted(s["transistors"]) == sorted(got["devices"]) for s in got["states"])
    assert all(math.isfinite(got["pins"][p]["gate"]["i_tun_A"]) for p in got["inputs"])


def test_the_optional_fields_are_the_ones_sim_writes():
    assert store.STATE_OPTIONAL == ("pins_A", "bank_key", "i_vss_A", "vector", "transistors", "dominant")
    assert store.RECORD_OPTIONAL == ("devices", "tables", "pulses")
    assert store.PIN_OPTIONAL == ("gate", "post_ramp", "slews_s")
    assert store.TRANSISTOR_NUMBERS == ("ig_A", "id_A", "ib_A", "is_A", "p_W", "igs_A", "igd_A", "igb_A", "psp_ig_A")
    assert store.GATE_NUMBERS == ("i_tun_A", "i_max_A", "i_min_A", "c_tun_F", "t_r_s", "c_F", "c_plus_ctun_F")


NAN = float("nan")


@pytest.mark.parametrize("change,says", [
    (lambda r: r["states"][1]["transistors"]["XN2"].update(psp_ig_A=NAN),
     "state 1 (!D&!GATE&Q): transistors.XN2.psp_ig_A is NaN, not a finite number"),
    (lambda r: r["states"][3]["transistors"]["XP0"].update(ig_A=math.inf),
     "state 3 (D&!GATE&!Q): transistors.XP0.ig_A is Infinity, not a finite number"),
    (lambda r: r["states"][2]["transistors"]["XP2"].pop("is_A"),
     "state 2 (!D&GATE&!Q): transistors.XP2.is_A is null, not a finite number"),
    (lambda r: r["states"][0]["transistors"].pop("XN0"),
     'state 0 (!D&!GATE&!Q): transistors is ["XN2", "XP0", "XP2"], not the transistors of devices '
     "(XN0, XN2, XP0, XP2)"),
    (lambda r: r["states"][0].update(transistors={}), "state 0 (!D&!GATE&!Q): transistors is {}, not a record"),
    (lambda r: r["states"][4].update(dominant={"transistor": "XN9", "share": 0.2}),
     'state 4 (D&!GATE&Q): dominant is {"transistor": "XN9", "share": 0.2}, not a transistor of the state and '
     "its share"),
    (lambda r: r["states"][4]["dominant"].update(share=NAN),
     "state 4 (D&!GATE&Q): dominant is {"),
    (lambda r: r["states"][5]["vector"].update(GATE=2),
     'state 5 (D&GATE&Q): vector is {"D": 1, "GATE": 2}, not a level 0 or 1 for each input (D, GATE)'),
    (lambda r: r["states"][5]["vector"].update(GATE=True),
     'state 5 (D&GATE&Q): vector is {"D": 1, "GATE": true}, not a level 0 or 1 for each input (D, GATE)'),
    (lambda r: r["states"][5]["vector"].pop("D"),
     'state 5 (D&GATE&Q): vector is {"GATE": 1}, not a level 0 or 1 for each input (D, GATE)'),
    (lambda r: r["states"][2].update(i_vss_A="-2.9e-10"),
     'state 2 (!D&GATE&!Q): i_vss_A is "-2.9e-10", not a finite number'),
    (lambda r: r["pins"]["GATE"]["gate"].update(c_tun_F=NAN), "pin GATE: gate.c_tun_F is NaN, not a finite number"),
    (lambda r: r["pins"]["D"]["gate"].pop("i_max_A"), "pin D: gate.i_max_A is null, not a finite number"),
    (lambda r: r["pins"]["D"]["gate"].update(i_max_when="D&GATE&!Q"),
     'pin D: gate.i_max_when is "D&GATE&!Q", not a `when` of the record\'s states'),
    (lambda r: r["pins"]["GATE"]["gate"].update(i_min_when=None),
     "pin GATE: gate.i_min_when is null, not a `when` of the record's states"),
    (lambda r: r["pins"]["D"]["post_ramp"].update(rise_F=NAN), "pin D: post_ramp.rise_F is NaN, not a finite number"),
    (lambda r: r["pins"]["GATE"]["post_ramp"].pop("fall_F"), "pin GATE: post_ramp.fall_F is null, not a finite number"),
    (lambda r: r["pins"]["GATE"].update(post_ramp=[1e-15, 1e-15]), "pin GATE: post_ramp is [1e-15, 1e-15], not a record"),
    (lambda r: r["pins"]["D"].update(slews_s=[3e-10, 2e-11]), "pin D: slews_s is [3e-10, 2e-11], not one or more "
     "slews above 0 s, rising"),
    (lambda r: r["pins"]["D"].update(slews_s=[]), "pin D: slews_s is [], not one or more slews above 0 s, rising"),
    (lambda r: r["devices"]["XN2"].update(type=0), "transistor XN2: type is 0, not +1 or -1"),
    (lambda r: r["devices"]["XP2"].update(g=""), 'transistor XP2: g is "", not a name'),
    (lambda r: r["devices"]["XP0"].pop("card"), "transistor XP0: card is null, not a name"),
], ids=["transistor-nan", "transistor-inf", "transistor-no-is", "transistor-missing", "transistors-empty",
        "dominant-not-in-state", "dominant-share-nan", "vector-2", "vector-true", "vector-no-pin", "i_vss-string",
        "gate-nan", "gate-no-i_max", "i_max_when-no-state", "i_min_when-null", "post-ramp-nan", "post-ramp-no-fall",
        "post-ramp-list", "slews-falling", "slews-empty", "device-type-0", "device-no-net",
        "device-no-card"])
def test_a_field_of_a_wrong_value_fails_naming_file_cell_where_and_key(tmp_path, case, change, says):
    rec = case(ALL_FIELDS)
    change(rec)
    msg, p = load_fails(tmp_path, rec)
    assert msg.startswith(f"{p}: cell {CELL}, {says}"), msg


def test_devices_that_name_no_transistor_fail(tmp_path, case):
    rec = case(ALL_FIELDS)
    rec["devices"] = {}
    msg, p = load_fails(tmp_path, rec)
    assert msg == f"{p}: cell {CELL}: devices is {{}}, not a record of transistors"


def test_a_dominant_transistor_is_judged_against_its_own_state(tmp_path, case):
    # XN0 is a transistor of devices, but this state's figures lack it
    rec = case(ALL_FIELDS)
    del rec["devices"]
    st = rec["states"][1]
    st["transistors"].pop("XN0")
    st["dominant"] = {"transistor": "XN0", "share": 0.2}
    msg, p = load_fails(tmp_path, rec)
    assert msg == (f'{p}: cell {CELL}, state 1 (!D&!GATE&Q): dominant is {{"transistor": "XN0", "share": 0.2}}, '
                   "not a transistor of the state and its share")


@pytest.mark.parametrize("need,says", [
    (("gate",), "cell sg13g2_dlhq_1, pin D: lacks gate"),
    (("devices",), "cell sg13g2_dlhq_1: lacks devices"),
    (("transistors",), "cell sg13g2_dlhq_1, state 0 (!D&!GATE&!Q): lacks transistors"),
    (("dominant", "bank_key"), "cell sg13g2_dlhq_1, state 0 (!D&!GATE&!Q): lacks dominant, bank_key"),
])
def test_a_needed_field_that_is_missing_fails(tmp_path, case, need, says):
    rec = case(f"results_{CELL}.json")                    # no gate, devices, transistors, dominant, bank_key
    msg, p = load_fails(tmp_path, rec, need)
    assert msg == f"{p}: {says}"


def test_need_of_post_ramp_on_one_pin_without_it_fails(tmp_path, case):
    rec = case(ALL_FIELDS)
    del rec["pins"]["D"]["post_ramp"]
    saved(tmp_path, rec)
    assert store.load(tmp_path, CORNER, CELL)["cell"] == CELL
    msg, p = load_fails(tmp_path, rec, ("post_ramp",))
    assert msg == f"{p}: cell {CELL}, pin D: lacks post_ramp"


def test_need_of_gate_on_one_pin_without_it_fails(tmp_path, case):
    rec = case(ALL_FIELDS)
    del rec["pins"]["GATE"]["gate"]
    saved(tmp_path, rec)
    assert store.load(tmp_path, CORNER, CELL)["cell"] == CELL
    msg, p = load_fails(tmp_path, rec, ("gate",))
    assert msg == f"{p}: cell {CELL}, pin GATE: lacks gate"


def test_need_of_devices_on_a_record_without_it_fails(tmp_path, case):
    rec = case(ALL_FIELDS)
    del rec["devices"]
    saved(tmp_path, rec)
    assert "devices" not in store.load(tmp_path, CORNER, CELL, need=("transistors", "dominant", "gate"))
    msg, p = load_fails(tmp_path, rec, ("devices",))
    assert msg == f"{p}: cell {CELL}: lacks devices"


def test_need_of_a_field_the_store_does_not_know_is_a_programming_error(tmp_path, case):
    saved(tmp_path, case(ALL_FIELDS))
    with pytest.raises(ValueError, match=r"no optional field \['gates'\]"):
        store.load(tmp_path, CORNER, CELL, need=("gates",))


def test_save_of_a_transistor_figure_that_is_not_finite_writes_nothing(tmp_path, case):
    rec = {k: v for k, v in case(ALL_FIELDS).items() if k != "schema"}
    rec["states"][0]["transistors"]["XN2"]["igb_A"] = NAN
    with pytest.raises(store.StoreError, match=f"cell {CELL}: a number that is not finite"):
        store.save(tmp_path, rec)
    assert not store.path(tmp_path, CORNER, CELL).exists()


@pytest.mark.parametrize("change,says", [
    (lambda r: r["pulses"][0].update(level=2), "pulse table 0 (GATE 2): level is 2, not 0 or 1"),
    (lambda r: r["pulses"][0].update(constraint="fall_constraint"),
     'pulse table 0 (GATE 1): constraint is "fall_constraint", not rise_constraint for a high pulse'),
    (lambda r: r["pulses"][0].update(related_pin="D"),
     'pulse table 0 (GATE 1): pin is ["GATE", "D", "min_pulse_width"], not an input, related to itself'),
    (lambda r: r["pulses"][0]["values_s"].__setitem__(3, NAN), "pulse table 0 (GATE 1): values_s is ["),
    (lambda r: r["pulses"][0]["failing_s"].__setitem__(2, r["pulses"][0]["values_s"][2]),
     "pulse table 0 (GATE 1): failing_s is ["),
    (lambda r: r["pulses"][0]["winner"].__setitem__(0, "D&GATE&Q"), "pulse table 0 (GATE 1): winner is ["),
    (lambda r: r["pulses"][0].update(evaluations=6), "pulse table 0 (GATE 1): evaluations is 6, not a count"),
    (lambda r: r["pulses"].append(dict(r["pulses"][0])), "pulse table 1 (GATE 1): the table is"),
], ids=["level-2", "constraint-other", "related-other", "value-nan", "failing-not-below", "winner-no-side",
        "evaluations-fewer-than-slews", "table-twice"])
def test_a_garbled_pulse_table_fails(tmp_path, case, change, says):
    rec = case(ALL_FIELDS)
    change(rec)
    msg, p = load_fails(tmp_path, rec)
    print(msg[len(str(p)):][:160])
    assert msg.startswith(f"{p}: cell {CELL}, {says}"), msg
