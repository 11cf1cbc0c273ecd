"""liberty.py: units, the header matched to the shipped Liberty, per-cell files read back, the merge."""
from __future__ import annotations

import copy
import os
import re
import subprocess

import pytest

from inputleaksheet import kit as kitmod
from inputleaksheet import liberty as libmod
from inputleaksheet.liberty import LibertyError

from conftest import CASES, REPO

CORNER = "tt_1p20V_25C"


def attr(group, name):
    hits = [a.value for a in group.attributes if a.name == name]
    assert len(hits) == 1, f"{name}: {len(hits)} attributes"
    return hits[0]


def plain(v):
    return str(v).strip('"')


# ---------------------------------------------------------------- units

@pytest.mark.parametrize("value,kind,scale", [
    ("1pW", "W", 1e-12), ('"1pW"', "W", 1e-12), ("1nW", "W", 1e-9), ("1uA", "A", 1e-6), ("1mA", "A", 1e-3),
    ("1ns", "s", 1e-9), ("1ps", "s", 1e-12), ("1V", "V", 1.0), ([1, "pf"], "F", 1e-12), ([1, "ff"], "F", 1e-15),
    ("1kohm", "ohm", 1e3), ("1ohm", "ohm", 1.0), ("10pW", "W", 1e-11), ("100ps", "s", 1e-10)])
def test_unit_scale(value, kind, scale):
    assert libmod.unit_scale(value, kind) == pytest.approx(scale, rel=1e-12)


@pytest.mark.parametrize("value,kind", [("pW", "W"), ("1pW", "A"), ("1xW", "W"), ("1 p W", "W"), ("", "W"),
                                        ([1], "F"), ([1, "pf", 2], "F"), ("1kV", "ohm"), ("-1pW", "W")])
def test_garbled_unit_fails(value, kind):
    with pytest.raises(LibertyError):
        libmod.unit_scale(value, kind)


@pytest.mark.parametrize("value,kind", [("1.5.2pW", "W"), (".pW", "W"), (["x", "pf"], "F"), ([None, "pf"], "F")])
def test_garbled_unit_number_fails_with_liberty_error(value, kind):
    with pytest.raises(LibertyError):
        libmod.unit_scale(value, kind)


# ---------------------------------------------------------------- the header

def test_header_from_shipped_matches_every_attribute(typ_lib):
    got = libmod.header_from_shipped(typ_lib, 1.20, 25)
    assert [a.name for a in got] == list(libmod.HEADER_ATTRIBUTES)
    shipped = kitmod.liberty_header(typ_lib)
    for a in got:
        assert a.value == attr(shipped, a.name), a.name


def test_header_from_shipped_values(typ_lib):
    h = {a.name: a.value for a in libmod.header_from_shipped(typ_lib, 1.20, 25)}
    assert plain(h["leakage_power_unit"]) == "1pW"
    assert list(h["capacitive_load_unit"]) == [1, "pf"]
    assert plain(h["time_unit"]) == "1ns"
    assert plain(h["current_unit"]) == "1uA"
    assert plain(h["pulling_resistance_unit"]) == "1kohm"
    assert float(h["nom_voltage"]) == 1.2 and float(h["nom_temperature"]) == 25
    assert float(h["slew_lower_threshold_pct_rise"]) == 20 and float(h["slew_upper_threshold_pct_fall"]) == 80
    assert float(h["input_threshold_pct_rise"]) == 50


@pytest.mark.parametrize("process,vdd,temp", [("ss", 1.08, 125), ("ff", 1.32, -40)])
def test_header_of_the_other_corners(kit, process, vdd, temp):
    p = kitmod.shipped_liberty(kit, process, vdd, temp)
    h = {a.name: a.value for a in libmod.header_from_shipped(p, vdd, temp)}
    assert float(h["nom_voltage"]) == pytest.approx(vdd) and float(h["nom_temperature"]) == temp


@pytest.mark.parametrize("vdd,temp", [(1.50, 25), (1.32, 25), (1.20, 27)])
def test_corner_unlike_the_files_nominal_fails(typ_lib, vdd, temp):
    with pytest.raises(LibertyError, match="nominal"):
        libmod.header_from_shipped(typ_lib, vdd, temp)


def test_header_that_lacks_an_attribute_fails():
    with pytest.raises(LibertyError, match="leakage_power_unit"):
        libmod.header_from_shipped(CASES / "header_lacks_leakage_unit.lib", 1.20, 25)


def test_header_that_does_not_parse_fails():
    with pytest.raises((LibertyError, kitmod.KitError), match="does not parse"):
        libmod.header_from_shipped(CASES / "header_garbled.lib", 1.20, 25)


def test_missing_shipped_file_fails(tmp_path):
    with pytest.raises((LibertyError, kitmod.KitError)):
        libmod.header_from_shipped(tmp_path / "absent.lib", 1.20, 25)


# ---------------------------------------------------------------- a per-cell file read back

@pytest.fixture(scope="module")
def header(typ_lib):
    return libmod.header_from_shipped(typ_lib, 1.20, 25)


@pytest.fixture()
def written(tmp_path, funcs, header, case):
    """The two hand-made results records, each written as its own library."""
    out = {}
    for cell in ("sg13g2_dlhq_1", "sg13g2_dfrbp_1"):
        rec = case(f"results_{cell}.json")
        out[cell] = (rec, libmod.write_cell(tmp_path / "lib", rec, funcs[cell], header))
    return out


def test_per_cell_file_path(written, tmp_path):
    for cell, (_, p) in written.items():
        assert p == tmp_path / "lib" / CORNER / f"{cell}.lib"


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
def test_leakage_reads_back_in_pW(written, cell):
    rec, p = written[cell]
    lib = libmod.read(p)
    (c,) = lib.get_groups("cell", cell)
    groups = c.get_groups("leakage_power")
    assert [plain(attr(g, "when")) for g in groups] == [s["when"] for s in rec["states"]]
    for g, s in zip(groups, rec["states"]):
        assert float(attr(g, "value")) * 1e-12 == pytest.approx(s["leakage_power_W"], rel=1e-9)
    mean = sum(s["leakage_power_W"] for s in rec["states"]) / len(rec["states"])
    assert float(attr(c, "cell_leakage_power")) * 1e-12 == pytest.approx(mean, rel=1e-6)
    assert float(attr(c, "area")) == pytest.approx(rec["area_um2"], rel=1e-9)


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
def test_leakage_by_when_scales_by_the_header(written, cell):
    rec, p = written[cell]
    lib = libmod.read(p)
    sc = libmod.scales([a for a in lib.attributes if a.name in libmod.HEADER_ATTRIBUTES])
    got = libmod.leakage_by_when(lib.get_groups("cell", cell)[0], sc["power"])
    assert got == pytest.approx({s["when"]: s["leakage_power_W"] for s in rec["states"]}, rel=1e-9)


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
def test_capacitance_reads_back_in_pF(written, cell):
    rec, p = written[cell]
    (c,) = libmod.read(p).get_groups("cell", cell)
    for pin, want in rec["pins"].items():
        (g,) = c.get_groups("pin", pin)
        assert plain(attr(g, "direction")) == "input"
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert float(attr(g, name)) * 1e-12 == pytest.approx(want[name + "_F"], rel=1e-9), (pin, name)
        for name in ("rise_capacitance_range", "fall_capacitance_range"):
            lo, hi = (float(x) * 1e-12 for x in attr(g, name))
            assert (lo, hi) == pytest.approx(tuple(want[name]), rel=1e-9), (pin, name)
            assert lo < hi


def test_clock_true_only_on_the_clock_pin(written):
    for cell, clock in (("sg13g2_dlhq_1", "GATE"), ("sg13g2_dfrbp_1", "CLK")):
        rec, p = written[cell]
        (c,) = libmod.read(p).get_groups("cell", cell)
        for pin in rec["inputs"]:
            (g,) = c.get_groups("pin", pin)
            has = [a.value for a in g.attributes if a.name == "clock"]
            assert [plain(v) for v in has] == (["true"] if pin == clock else []), (cell, pin)


def test_latch_group_of_dlhq_1(written):
    (c,) = libmod.read(written["sg13g2_dlhq_1"][1]).get_groups("cell", "sg13g2_dlhq_1")
    (g,) = c.get_groups("latch")
    assert list(g.args) == ["IQ", "IQN"]
    assert plain(attr(g, "enable")) == "GATE" and plain(attr(g, "data_in")) == "D"
    assert c.get_groups("ff") == []
    (q,) = c.get_groups("pin", "Q")
    assert plain(attr(q, "direction")) == "output" and plain(attr(q, "function")) == "IQ"


def test_ff_group_of_dfrbp_1(written):
    (c,) = libmod.read(written["sg13g2_dfrbp_1"][1]).get_groups("cell", "sg13g2_dfrbp_1")
    (g,) = c.get_groups("ff")
    assert list(g.args) == ["IQ", "IQN"]
    assert plain(attr(g, "clocked_on")) == "CLK"
    assert plain(attr(g, "next_state")) == "D"
    assert plain(attr(g, "clear")) == "!RESET_B"
    assert c.get_groups("latch") == []
    functions = {plain(p.args[0]): plain(attr(p, "function")) for p in c.get_groups("pin")
                 if plain(attr(p, "direction")) == "output"}
    assert functions == {"Q": "IQ", "Q_N": "IQN"}


def test_pg_pins_and_related_pins(written):
    (c,) = libmod.read(written["sg13g2_dfrbp_1"][1]).get_groups("cell", "sg13g2_dfrbp_1")
    pg = {plain(g.args[0]): plain(attr(g, "pg_type")) for g in c.get_groups("pg_pin")}
    assert pg == {"VDD": "primary_power", "VSS": "primary_ground"}
    for p in c.get_groups("pin"):
        assert plain(attr(p, "related_power_pin")) == "VDD"
        assert plain(attr(p, "related_ground_pin")) == "VSS"


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
def test_leakage_power_groups_name_their_pg_pin(written, cell):
    rec, p = written[cell]
    (c,) = libmod.read(p).get_groups("cell", cell)
    groups = c.get_groups("leakage_power")
    assert len(groups) == len(rec["states"])
    assert [plain(attr(g, "related_pg_pin")) for g in groups] == ["VDD"] * len(groups)
    assert "VDD" in [plain(g.args[0]) for g in c.get_groups("pg_pin")]


def test_written_header_is_the_shipped_header(written, typ_lib):
    lib = libmod.read(written["sg13g2_dlhq_1"][1])
    shipped = kitmod.liberty_header(typ_lib)
    for name in libmod.HEADER_ATTRIBUTES:
        assert attr(lib, name) == attr(shipped, name), name
    (oc,) = lib.get_groups("operating_conditions")
    assert float(attr(oc, "voltage")) == 1.2 and float(attr(oc, "temperature")) == 25
    assert plain(attr(lib, "default_operating_conditions")) == CORNER
    text = written["sg13g2_dlhq_1"][1].read_text()
    assert "voltage_map (VDD, 1.2);" in text and "voltage_map (VSS, 0);" in text


def test_record_without_states_fails(tmp_path, funcs, header, case):
    rec = case("results_sg13g2_dlhq_1.json")
    rec["states"] = []
    with pytest.raises(LibertyError, match="no states"):
        libmod.write_cell(tmp_path, rec, funcs["sg13g2_dlhq_1"], header)


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
def test_a_state_missing_from_the_record_is_named(funcs, case, cell):
    """lib refuses such a record (test_cli.py); write_cell itself does not, so that the checks can be
    tried on a written file whose `when` names no state."""
    rec = case(f"results_{cell}.json")
    want = [s.when for s in funcs[cell].states()]
    for k in (0, len(want) - 1):                         # the first state, and the last
        cut = copy.deepcopy(rec)
        gone = cut["states"].pop(k)["when"]
        assert libmod.states_misfit(cut, funcs[cell]) == (
            f"cell {cell}: its {len(want) - 1} states are not the {len(want)} of its function: missing {gone}")
    assert libmod.states_misfit(rec, funcs[cell]) is None


def test_a_state_not_of_the_function_fails_and_names_it(funcs, case):
    rec = case("results_sg13g2_dlhq_1.json")
    n = len(rec["states"])
    extra = copy.deepcopy(rec)
    extra["states"].append({**extra["states"][0], "when": "D&GATE&!Q&Q"})
    assert libmod.states_misfit(extra, funcs["sg13g2_dlhq_1"]) == (
        f"cell sg13g2_dlhq_1: its {n + 1} states are not the {n} of its function: extra D&GATE&!Q&Q")
    swapped = copy.deepcopy(rec)
    first = swapped["states"][0]["when"]
    swapped["states"][0]["when"] = "D&GATE&!Q&Q"
    assert libmod.states_misfit(swapped, funcs["sg13g2_dlhq_1"]) == (
        f"cell sg13g2_dlhq_1: its {n} states are not the {n} of its function: missing {first}; extra D&GATE&!Q&Q")


def test_a_state_given_twice_in_another_order_fails(funcs, case):
    rec = case("results_sg13g2_dlhq_1.json")
    n = len(rec["states"])
    first = rec["states"][0]["when"]
    again = "&".join(reversed(first.split("&")))
    rec["states"].append({**rec["states"][0], "when": again})
    assert libmod.states_misfit(rec, funcs["sg13g2_dlhq_1"]) == (
        f"cell sg13g2_dlhq_1: its {n + 1} states are not the {n} of its function: twice {again}")


def test_states_are_matched_by_their_literals(funcs, case):
    """The order of the literals and the kit's "*" for "&" do not set a state apart."""
    rec = case("results_sg13g2_dlhq_1.json")
    for s in rec["states"]:
        s["when"] = "*".join(reversed(s["when"].split("&")))
    assert libmod.states_misfit(rec, funcs["sg13g2_dlhq_1"]) is None


def test_many_missing_states_are_named_by_the_first_five_and_a_count(funcs, case):
    rec = case("results_sg13g2_dfrbp_1.json")
    want = [s.when for s in funcs["sg13g2_dfrbp_1"].states()]
    rec["states"] = rec["states"][:3]
    assert libmod.states_misfit(rec, funcs["sg13g2_dfrbp_1"]) == (
        f"cell sg13g2_dfrbp_1: its 3 states are not the 12 of its function: missing {', '.join(want[3:8])} "
        f"and 4 more")


@pytest.mark.parametrize("names,text", [([], ""), (["a"], "a"), (list("abcde"), "a, b, c, d, e"),
                                        (list("abcdef"), "a, b, c, d, e and 1 more")])
def test_listing(names, text):
    assert libmod.listing(names) == text


def test_record_without_a_pin_capacitance_fails(tmp_path, funcs, header, case):
    rec = case("results_sg13g2_dfrbp_1.json")
    del rec["pins"]["RESET_B"]
    with pytest.raises(LibertyError, match="RESET_B"):
        libmod.write_cell(tmp_path, rec, funcs["sg13g2_dfrbp_1"], header)


def test_read_of_a_garbled_file_fails(tmp_path):
    p = tmp_path / "x.lib"
    p.write_text("library (x) {\n  cell (a) {\n")
    with pytest.raises(LibertyError, match="does not parse"):
        libmod.read(p)
    with pytest.raises(LibertyError, match="cannot read"):
        libmod.read(tmp_path / "absent.lib")


# ---------------------------------------------------------------- the merge

def cell_block(text: str, cell: str) -> str:
    """The lines of `cell (name) {` up to its closing brace at the same indent."""
    lines = text.splitlines()
    i = lines.index(f"  cell ({cell}) {{")
    j = lines.index("  }", i)
    return "\n".join(lines[i:j + 1])


def test_merge_keeps_each_cell_group_as_written(written, tmp_path):
    files = [p for _, p in written.values()]
    out = libmod.merge(files, tmp_path / f"inputleaksheet_{CORNER}.lib")
    merged = out.read_text()
    for cell, (_, p) in written.items():
        own = p.read_text()
        assert cell_block(merged, cell) == cell_block(own, cell)
        assert merged.startswith(own[:own.index("  cell (")])
    lib = libmod.read(out)
    names = sorted(plain(c.args[0]) for c in lib.get_groups("cell"))
    assert names == ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
    for cell, (_, p) in written.items():
        assert str(lib.get_groups("cell", cell)[0]) == str(libmod.read(p).get_groups("cell", cell)[0])
    assert merged.count("library (") == 1


def test_merge_with_differing_headers_fails(written, tmp_path, funcs, header, case):
    rec = copy.deepcopy(written["sg13g2_dfrbp_1"][0])
    rec["temp_C"] = 30.0                                   # another operating_conditions temperature
    other = libmod.write_cell(tmp_path / "other", rec, funcs["sg13g2_dfrbp_1"], header)
    with pytest.raises(LibertyError, match="header differs"):
        libmod.merge([written["sg13g2_dlhq_1"][1], other], tmp_path / "merged.lib")


def test_merge_with_a_cell_twice_fails(written, tmp_path):
    p = written["sg13g2_dlhq_1"][1]
    twin = p.with_name("sg13g2_dlhq_1_again.lib")
    twin.write_text(p.read_text())
    with pytest.raises(LibertyError, match="twice"):
        libmod.merge([p, twin], tmp_path / "merged.lib")


def test_merge_of_nothing_fails(tmp_path):
    with pytest.raises(LibertyError):
        libmod.merge([], tmp_path / "merged.lib")


def test_merge_of_a_missing_file_fails(tmp_path, written):
    with pytest.raises(LibertyError):
        libmod.merge([written["sg13g2_dlhq_1"][1], tmp_path / "absent.lib"], tmp_path / "merged.lib")


def test_merge_of_a_file_without_a_cell_fails(tmp_path, written):
    p = tmp_path / "nocell.lib"
    text = written["sg13g2_dlhq_1"][1].read_text()
    p.write_text(text[:text.index("  cell (")] + "}\n")
    with pytest.raises(LibertyError, match="no cell group"):
        libmod.merge([p], tmp_path / "merged.lib")


def test_merge_that_does_not_parse_leaves_no_file(tmp_path, written):
    p = tmp_path / "garbled_cell.lib"
    text = written["sg13g2_dlhq_1"][1].read_text()
    p.write_text(text[:text.index("  cell (")] + "  cell (x) {\n    pin (A) {\n  }\n}\n")     # pin (A) unclosed
    out = tmp_path / "merged.lib"
    with pytest.raises(LibertyError, match="does not parse"):
        libmod.merge([p], out)
    assert sorted(q.name for q in tmp_path.iterdir()) == sorted(["garbled_cell.lib", "lib"])


# ---------------------------------------------------------------- a corner's files: all or none

def test_write_corner_writes_every_cell(tmp_path, funcs, header, case):
    jobs = [(case(f"results_{c}.json"), funcs[c]) for c in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")]
    got = libmod.write_corner(tmp_path / "lib", CORNER, jobs, header)
    assert got == [tmp_path / "lib" / CORNER / f"{c}.lib" for c in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")]
    assert [q.name for q in (tmp_path / "lib").iterdir()] == [CORNER]


def test_write_corner_that_fails_leaves_the_old_files(tmp_path, funcs, header, case):
    good = [(case(f"results_{c}.json"), funcs[c]) for c in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")]
    libmod.write_corner(tmp_path / "lib", CORNER, good, header)
    before = {q.name: q.read_bytes() for q in (tmp_path / "lib" / CORNER).iterdir()}
    bad = copy.deepcopy(good)
    bad[0][0]["area_um2"] = 99.0                        # sg13g2_dfrbp_1 changes and would be written first
    bad[1][0]["states"] = []                            # sg13g2_dlhq_1 cannot be written
    with pytest.raises(LibertyError, match="no states"):
        libmod.write_corner(tmp_path / "lib", CORNER, bad, header)
    assert [q.name for q in (tmp_path / "lib").iterdir()] == [CORNER]
    assert {q.name: q.read_bytes() for q in (tmp_path / "lib" / CORNER).iterdir()} == before


def test_write_corner_replaces_the_old_folder(tmp_path, funcs, header, case):
    stale = tmp_path / "lib" / CORNER / "sg13g2_dfrbq_1.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (stale) {\n}\n")
    libmod.write_corner(tmp_path / "lib", CORNER, [(case("results_sg13g2_dlhq_1.json"), funcs["sg13g2_dlhq_1"])],
                        header)
    assert sorted(q.name for q in (tmp_path / "lib" / CORNER).iterdir()) == ["sg13g2_dlhq_1.lib"]


# ---------------------------------------------------------------- reading numbers back

def test_attribute_and_number(written):
    (c,) = libmod.read(written["sg13g2_dlhq_1"][1]).get_groups("cell", "sg13g2_dlhq_1")
    assert libmod.attribute(c, "area") == pytest.approx(30.8448)
    assert libmod.attribute(c, "no_such_attribute") is None
    assert libmod.number(c, "area", "x.lib: cell sg13g2_dlhq_1") == pytest.approx(30.8448)
    with pytest.raises(LibertyError, match=r"^x.lib: cell sg13g2_dlhq_1: no no_such_attribute$"):
        libmod.number(c, "no_such_attribute", "x.lib: cell sg13g2_dlhq_1")


def test_leakage_value_that_is_not_a_number_names_file_cell_and_attribute():
    p = CASES / "cli_value_abc_sg13g2_dlhq_1.lib"
    (c,) = libmod.read(p).get_groups("cell", "sg13g2_dlhq_1")
    with pytest.raises(LibertyError) as e:
        libmod.leakage_by_when(c, 1e-12, p)
    assert str(e.value) == f"{p}: cell sg13g2_dlhq_1: leakage_power when !D&GATE&!Q: value 'abc' is not a number"


def test_scales_of_a_header_without_a_unit_fails(header):
    with pytest.raises(LibertyError, match="header has no leakage_power_unit"):
        libmod.scales([a for a in header if a.name != "leakage_power_unit"])


# ---------------------------------------------------------------- leakage_current: the gate current at each input

def read_cell(path, cell):
    """The cell group of a written file and the header's scales."""
    lib = libmod.read(path)
    sc = libmod.scales([a for a in lib.attributes if a.name in libmod.HEADER_ATTRIBUTES])
    return lib.get_groups("cell", cell)[0], sc


def six_figures(x: float, unit: float) -> float:
    """x written in `unit` to 6 significant figures, back in SI."""
    return float(f"{x / unit:.6g}") * unit


def when_level(when: str, pin: str) -> int:
    return 0 if f"!{pin}" in when.split("&") else 1


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
def test_leakage_current_reads_back_in_A(written, cell):
    rec, p = written[cell]
    c, sc = read_cell(p, cell)
    assert sc["current"] == pytest.approx(1e-6, rel=1e-12)                    # current_unit : "1uA"
    got = libmod.leakage_currents_by_when(c, sc["current"], p)
    assert list(got) == [s["when"] for s in rec["states"]]
    for s in rec["states"]:
        lc = got[s["when"]]
        assert lc.pg == {"VDD": six_figures(s["i_vdd_A"], 1e-6), "VSS": six_figures(s["i_vss_A"], 1e-6)}
        assert lc.pg == pytest.approx({"VDD": s["i_vdd_A"], "VSS": s["i_vss_A"]}, rel=5e-6)
        assert list(lc.gate) == rec["inputs"]
        for pin in rec["inputs"]:
            name, amps = lc.gate[pin]
            level = s["vector"][pin]
            assert level == when_level(s["when"], pin)
            assert name == ("input_high_value" if level else "input_low_value"), (s["when"], pin)
            assert amps == six_figures(s["pins_A"][pin], 1e-6), (s["when"], pin)
            assert amps == pytest.approx(s["pins_A"][pin], rel=5e-6), (s["when"], pin)
        total = sum(lc.pg.values()) + sum(a for _, a in lc.gate.values())
        assert abs(total) <= 1e-15, (s["when"], total)


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
def test_leakage_current_groups_follow_the_leakage_power_groups(written, cell):
    rec, p = written[cell]
    c, _ = read_cell(p, cell)
    names = [g.group_name for g in c.groups]
    lp = [k for k, n in enumerate(names) if n == "leakage_power"]
    lc = [k for k, n in enumerate(names) if n == "leakage_current"]
    assert len(lc) == len(rec["states"]) and lc == list(range(lp[-1] + 1, lp[-1] + 1 + len(lc)))
    for g in c.get_groups("leakage_current"):
        assert [(s.group_name, plain(s.args[0])) for s in g.groups] == (
            [("pg_current", "VDD"), ("pg_current", "VSS")] + [("gate_leakage", q) for q in rec["inputs"]])


def test_record_pin_currents_sum_to_zero(case):
    for cell in ("sg13g2_dlhq_1", "sg13g2_dfrbp_1"):
        rec = case(f"results_{cell}.json")
        seen = set()
        for s in rec["states"]:
            assert abs(s["i_vdd_A"] + s["i_vss_A"] + sum(s["pins_A"].values())) < 1e-24, (cell, s["when"])
            assert 1e-12 < abs(s["i_vss_A"]) < 1e-9 and s["i_vss_A"] < 0 < s["i_vdd_A"]
            assert all(1e-12 < abs(v) < 1e-10 for v in s["pins_A"].values())
            seen.add(tuple(s["pins_A"].values()))
        assert len(seen) == len(rec["states"]), cell          # each state its own pin currents


def test_a_pA_under_1uA_keeps_six_figures(tmp_path, funcs, header, case):
    rec = case("results_sg13g2_dlhq_1.json")
    rec["states"][0]["pins_A"]["D"] = -1.343661e-11
    text = libmod.write_cell(tmp_path, rec, funcs["sg13g2_dlhq_1"], header).read_text()
    assert "input_low_value : -1.34366e-05;" in text


def test_leakage_current_follows_the_headers_current_unit(tmp_path, funcs, header, case):
    rec = case("results_sg13g2_dlhq_1.json")
    in_pA = [libmod.Attribute("current_unit", '"1pA"') if a.name == "current_unit" else a for a in header]
    p = libmod.write_cell(tmp_path, rec, funcs["sg13g2_dlhq_1"], in_pA)
    assert 'current_unit : "1pA";' in p.read_text()
    c, sc = read_cell(p, "sg13g2_dlhq_1")
    assert sc["current"] == pytest.approx(1e-12, rel=1e-12)
    (g,) = [g for g in c.get_groups("leakage_current") if plain(attr(g, "when")) == "!D&GATE&!Q"]
    (gate,) = g.get_groups("gate_leakage", "GATE")
    assert float(attr(gate, "input_high_value")) == pytest.approx(20.948, rel=1e-9)   # 2.0948e-11 A in pA
    got = libmod.leakage_currents_by_when(c, sc["current"], p)["!D&GATE&!Q"]
    assert got.gate["GATE"] == ("input_high_value", pytest.approx(2.0948e-11, rel=1e-9))


def test_levels_come_from_the_when_string_without_a_vector(tmp_path, funcs, header, case):
    rec = case("results_sg13g2_dfrbp_1.json")
    with_vector = libmod.write_cell(tmp_path / "a", rec, funcs["sg13g2_dfrbp_1"], header).read_text()
    for s in rec["states"]:
        del s["vector"]
    without = libmod.write_cell(tmp_path / "b", rec, funcs["sg13g2_dfrbp_1"], header).read_text()
    assert without == with_vector


def test_vector_that_disagrees_with_the_when_fails(tmp_path, funcs, header, case):
    rec = case("results_sg13g2_dlhq_1.json")
    rec["states"][2]["vector"]["GATE"] = 0                           # when "!D&GATE&!Q"
    with pytest.raises(LibertyError) as e:
        libmod.write_cell(tmp_path, rec, funcs["sg13g2_dlhq_1"], header)
    assert str(e.value) == "sg13g2_dlhq_1: state !D&GATE&!Q: vector has GATE 0, the when string has GATE 1"
    assert not (tmp_path / CORNER).exists()


@pytest.mark.parametrize("level", [2, -1, "1", None, True])
def test_vector_level_not_0_or_1_fails(tmp_path, funcs, header, case, level):
    rec = case("results_sg13g2_dlhq_1.json")
    rec["states"][3]["vector"]["D"] = level
    with pytest.raises(LibertyError, match=r"^sg13g2_dlhq_1: state D&!GATE&!Q: vector D is .*, not 0 or 1$"):
        libmod.write_cell(tmp_path, rec, funcs["sg13g2_dlhq_1"], header)


@pytest.mark.parametrize("change,says", [
    (lambda s: s.pop("pins_A"), "no pins_A in the results"),
    (lambda s: s.pop("i_vss_A"), "no i_vss_A in the results"),
    (lambda s: s["pins_A"].pop("RESET_B"), "no pins_A RESET_B in the results"),
    (lambda s: s["pins_A"].update(CLK="1e-11"), "pins_A CLK is '1e-11', not a finite number of amperes"),
    (lambda s: s.update(i_vss_A=float("nan")), "i_vss_A is nan, not a finite number of amperes"),
    (lambda s: (s.pop("vector"), s.update(when="!CLK&!D&Q&!Q_N")),
     "no vector in the results and no literal of RESET_B in the when string"),
], ids=["no-pins_A", "no-i_vss_A", "no-pin", "pin-string", "i_vss-nan", "no-level"])
def test_state_without_a_current_fails(tmp_path, funcs, header, case, change, says):
    rec = case("results_sg13g2_dfrbp_1.json")
    change(rec["states"][1])
    when = rec["states"][1]["when"]
    with pytest.raises(LibertyError) as e:
        libmod.write_cell(tmp_path, rec, funcs["sg13g2_dfrbp_1"], header)
    assert str(e.value) == f"sg13g2_dfrbp_1: state {when}: {says}"
    with pytest.raises(LibertyError):
        libmod.unexpected_signs(rec)


def test_gate_leakage_value_that_is_not_a_number_names_file_cell_when_and_attribute():
    p = CASES / "gate_leakage_abc_sg13g2_dlhq_1.lib"
    c, sc = read_cell(p, "sg13g2_dlhq_1")
    with pytest.raises(LibertyError) as e:
        libmod.leakage_currents_by_when(c, sc["current"], p)
    assert str(e.value) == (f"{p}: cell sg13g2_dlhq_1: leakage_current when !D&GATE&!Q: gate_leakage (GATE): "
                            "input_high_value 'abc' is not a number")


def test_gate_leakage_with_both_values_fails():
    p = CASES / "gate_leakage_both_sg13g2_dlhq_1.lib"
    c, sc = read_cell(p, "sg13g2_dlhq_1")
    with pytest.raises(LibertyError) as e:
        libmod.leakage_currents_by_when(c, sc["current"], p)
    assert str(e.value) == (f"{p}: cell sg13g2_dlhq_1: leakage_current when !D&GATE&!Q: gate_leakage (GATE) has "
                            "both input_low_value and input_high_value")


# Edits of the group when "!D&GATE&!Q" of the written sg13g2_dlhq_1 file, and what the reader must say.
LC_EDITS = [
    ('      when : "!D&GATE&!Q";\n', "", "leakage_current group 3 has no when"),
    ('      when : "!D&GATE&!Q";\n', '      when : "!D&!GATE&!Q";\n',
     "two leakage_current groups when !D&!GATE&!Q"),
    ("        input_high_value : 2.0948e-05;\n", "",
     "leakage_current when !D&GATE&!Q: gate_leakage (GATE) has neither input_low_value nor input_high_value"),
    ("        value : 0.00029;\n", "", "leakage_current when !D&GATE&!Q: pg_current (VDD): no value"),
    ("        value : -0.000297511;\n", "        value : x0.0003;\n",
     "leakage_current when !D&GATE&!Q: pg_current (VSS): value 'x0.0003' is not a number"),
    ("        value : 0.00029;\n", '        value : "nan";\n',
     "leakage_current when !D&GATE&!Q: pg_current (VDD): value 'nan' is not a finite number"),
    ("      pg_current (VDD) {\n", "      pg_current (VSS) {\n",
     "leakage_current when !D&GATE&!Q: two pg_current (VSS) groups"),
    ("      gate_leakage (D) {\n", "      gate_leakage (GATE) {\n",
     "leakage_current when !D&GATE&!Q: two gate_leakage (GATE) groups"),
]


@pytest.mark.parametrize("old,new,says", LC_EDITS, ids=["no-when", "when-twice", "neither", "no-value", "garbled",
                                                        "nan", "pg-twice", "gate-twice"])
def test_garbled_leakage_current_group_fails(written, tmp_path, old, new, says):
    text = written["sg13g2_dlhq_1"][1].read_text()
    i = text.index('    leakage_current () {\n      when : "!D&GATE&!Q";')
    j = text.index("\n    }\n", i)
    assert text[i:j].count(old) == 1
    p = tmp_path / "garbled.lib"
    p.write_text(text[:i] + text[i:j].replace(old, new) + text[j:])
    c, sc = read_cell(p, "sg13g2_dlhq_1")
    with pytest.raises(LibertyError) as e:
        libmod.leakage_currents_by_when(c, sc["current"], p)
    assert str(e.value) == f"{p}: cell sg13g2_dlhq_1: {says}"


def test_unexpected_signs_of_clean_records_are_none(case):
    for cell in ("sg13g2_dlhq_1", "sg13g2_dfrbp_1"):
        assert libmod.unexpected_signs(case(f"results_{cell}.json")) == [], cell


@pytest.mark.parametrize("state,pin,amps,level", [
    (2, "D", 1.2e-11, "low"), (2, "D", 1e-18, "low"), (5, "GATE", -3e-12, "high"), (5, "GATE", -1e-18, "high")])
def test_unexpected_signs_name_the_pin_and_state(tmp_path, funcs, header, case, state, pin, amps, level):
    rec = case("results_sg13g2_dlhq_1.json")
    s = rec["states"][state]
    s["pins_A"][pin] = amps
    (said,) = libmod.unexpected_signs(rec)
    assert said.startswith(f"{s['when']}: {pin} {level}, "), said
    p = libmod.write_cell(tmp_path, rec, funcs["sg13g2_dlhq_1"], header)        # still written, as measured
    c, sc = read_cell(p, "sg13g2_dlhq_1")
    name, got = libmod.leakage_currents_by_when(c, sc["current"], p)[s["when"]].gate[pin]
    assert name == f"input_{level}_value" and got == pytest.approx(amps, rel=5e-6)


@pytest.mark.parametrize("state,pin", [(2, "D"), (5, "GATE")])
def test_zero_pin_current_is_no_unexpected_sign(case, state, pin):
    rec = case("results_sg13g2_dlhq_1.json")
    rec["states"][state]["pins_A"][pin] = 0.0
    assert libmod.unexpected_signs(rec) == []


def test_unexpected_signs_of_two_states_in_record_order(case):
    rec = case("results_sg13g2_dfrbp_1.json")
    rec["states"][7]["pins_A"]["RESET_B"] = -1e-12                  # CLK&!D&RESET_B&!Q&Q_N: RESET_B high
    rec["states"][0]["pins_A"]["CLK"] = 2e-12                       # !CLK&!D&!RESET_B&!Q&Q_N: CLK low
    got = libmod.unexpected_signs(rec)
    assert [g.split(",")[0] for g in got] == ["!CLK&!D&!RESET_B&!Q&Q_N: CLK low",
                                              "CLK&!D&RESET_B&!Q&Q_N: RESET_B high"]


# ---------------------------------------------------------------- the tools of a flow read a written library

@pytest.fixture()
def merged(tmp_path, funcs, header, case):
    """The hand-made records written as a corner's per-cell files and merged into one library."""
    jobs = [(case(f"results_{c}.json"), funcs[c]) for c in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")]
    files = libmod.write_corner(tmp_path / "lib", CORNER, jobs, header)
    return libmod.merge(files, tmp_path / "lib" / f"inputleaksheet_{CORNER}.lib"), files


def test_opensta_reads_a_written_library_with_no_message(merged):
    lib, files = merged
    for f in [lib] + files:
        out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(REPO / "sta" / "read_lib.tcl")],
                             env={**os.environ, "LIB": str(f)}, capture_output=True, text=True, timeout=120)
        text = out.stdout + out.stderr
        assert out.returncode == 0, text
        lines = [ln for ln in text.splitlines() if ln.strip()]
        want = ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"] if f == lib else [f.stem]
        assert sorted(lines) == [f"cell {c}" for c in want], text


def test_yosys_reads_a_written_library_with_no_message(merged):
    lib, files = merged
    for f in [lib] + files:
        out = subprocess.run(["yosys", "-p", f"read_liberty -lib {f}"], capture_output=True, text=True,
                             timeout=120, env={**os.environ, "TMPDIR": "/tmp"})
        text = out.stdout + out.stderr
        assert out.returncode == 0, text
        assert not re.search(r"warning|error", text, flags=re.I), text
        assert f"Imported {2 if f == lib else 1} cell types from liberty file." in text


# ---------------------------------------------------------------- the scan flop

def test_test_cell_of_sdfbbp_1(funcs):
    """The test_cell group: the ff with the scan mux taken out (next_state D), signal_type on SCD, SCE, Q
    and Q_N, none on the other inputs."""
    g = libmod._test_cell(funcs["sg13g2_sdfbbp_1"])
    assert g.group_name == "test_cell"
    sig = {plain(p.args[0]): [plain(a.value) for a in p.attributes if a.name == "signal_type"]
           for p in g.get_groups("pin")}
    assert sig == {"CLK": [], "D": [], "RESET_B": [], "SCD": ["test_scan_in"], "SCE": ["test_scan_enable"],
                   "SET_B": [], "Q": ["test_scan_out"], "Q_N": ["test_scan_out_inverted"]}
    [ff] = g.get_groups("ff")
    got = {a.name: plain(a.value) for a in ff.attributes}
    assert got == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "preset": "!SET_B",
                   "clear_preset_var1": "H", "clear_preset_var2": "L"}


def test_no_test_cell_without_a_scan_pin(funcs):
    assert all(libmod._test_cell(funcs[c]) is None
               for c in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_dfrbpq_1", "sg13g2_dfrbp_2"))


@pytest.mark.parametrize("types", [{"D": "data", "SCD": "scan_in"}, {"SCD": "scan_in", "SCE": "scan_enable"},
                                   {"D": "data", "SCD": "scan_in", "SCE": "data"}])
def test_scan_cell_without_one_data_and_one_scan_enable_fails(types):
    from inputleaksheet.cells import CellFunction
    spec = {"kind": "ff", "clocked_on": "CLK", "next_state": "(SCE&SCD)|(!SCE&D)", "nextstate_type": types,
            "outputs": {"Q": "IQ"}}
    cf = CellFunction("c", spec, ["Q", "CLK", "D", "SCD", "SCE"])
    with pytest.raises(LibertyError, match="a scan cell needs an ff with one data, one scan_in and one scan_enable"):
        libmod._test_cell(cf)


# ---------------------------------------------------------------- pulse-width tables

def test_pulse_table_and_its_template_are_written_and_read_back(tmp_path, funcs, header, case):
    """The min_pulse_width group of GATE, its one-axis template in the header (OpenSTA needs it), and
    the values read back in seconds; the merged library keeps the template."""
    rec = case("store_all_fields_sg13g2_dlhq_1.json")
    [t] = rec["pulses"]
    path = libmod.write_cell(tmp_path / "lib", rec, funcs["sg13g2_dlhq_1"], header,
                             libmod.templates_of([rec], libmod.scales(header)))
    lib = libmod.read(path)
    tmpl = [g for g in lib.get_groups("lu_table_template") if str(g.args[0]).strip('"') == t["template"]]
    assert len(tmpl) == 1, [str(g.args[0]) for g in lib.get_groups("lu_table_template")]
    assert str(tmpl[0]["variable_1"]) == "constrained_pin_transition" and tmpl[0]["variable_2"] is None
    cell, sc, _ = libmod.cell_of(path, "sg13g2_dlhq_1")
    got = libmod.pulse_tables(cell, sc, path)
    assert list(got) == [("GATE", 1)]
    assert got[("GATE", 1)].index_1 == pytest.approx(t["index_1_s"], rel=1e-5)
    assert got[("GATE", 1)].values == pytest.approx(t["values_s"], rel=1e-5)
    merged = libmod.merge([path], tmp_path / "merged.lib")
    assert f"lu_table_template ({t['template']})" in merged.read_text()


def test_a_pulse_table_under_the_other_constraint_reads_as_the_other_pulse(tmp_path, funcs, header, case):
    """A low pulse written for GATE reads back as level 0: the reader keys by the group's own name."""
    rec = case("store_all_fields_sg13g2_dlhq_1.json")
    rec["pulses"][0].update(level=0, constraint="fall_constraint")
    path = libmod.write_cell(tmp_path / "lib", rec, funcs["sg13g2_dlhq_1"], header,
                             libmod.templates_of([rec], libmod.scales(header)))
    cell, sc, _ = libmod.cell_of(path, "sg13g2_dlhq_1")
    assert list(libmod.pulse_tables(cell, sc, path)) == [("GATE", 0)]


def test_a_pulse_table_whose_template_the_header_lacks_fails(tmp_path, funcs, header, case):
    rec = case("store_all_fields_sg13g2_dlhq_1.json")
    rec_tables = {**rec, "pulses": []}
    templates = libmod.templates_of([rec_tables], libmod.scales(header))
    with pytest.raises(libmod.LibertyError, match="inputleaksheet_mpw_7, which the header does not define"):
        libmod.write_cell(tmp_path / "lib", rec, funcs["sg13g2_dlhq_1"], header, templates)
