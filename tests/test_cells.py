"""cells.py: Liberty Boolean expressions, states, `when` strings, initialising sequences, side states."""
from __future__ import annotations

import itertools

import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import kit as kitmod
from inputleaksheet.cells import CellError, CellFunction, Expr, equivalent, satisfiable

from conftest import CELLS_FILE

# ---------------------------------------------------------------- expressions


def truth(expr: str, names: str, fn) -> None:
    """Expr(expr) equals fn over every assignment of the one-letter variables in names."""
    e = Expr(expr)
    for bits in itertools.product((0, 1), repeat=len(names)):
        v = dict(zip(names, bits))
        assert e(v) == int(bool(fn(**v))), f"{expr} at {v}"


@pytest.mark.parametrize("expr", ["A&B", "A*B", "A B", "A(B)", "(A)(B)", "A & B", "A&(B)"])
def test_and_forms(expr):
    truth(expr, "AB", lambda A, B: A and B)


@pytest.mark.parametrize("expr", ["!A", "A'", "!!!A", "(A)'", "!(A')'"])
def test_not_forms(expr):
    truth(expr, "A", lambda A: not A)


@pytest.mark.parametrize("expr", ["A|B", "A+B", "A | B"])
def test_or_forms(expr):
    truth(expr, "AB", lambda A, B: A or B)


def test_xor():
    truth("A^B", "AB", lambda A, B: A != B)


def test_juxtaposition_with_not():
    truth("A!B", "AB", lambda A, B: A and not B)
    truth("A' B", "AB", lambda A, B: (not A) and B)
    truth("!A B'", "AB", lambda A, B: (not A) and (not B))


def test_and_binds_tighter_than_or():
    truth("A|B&C", "ABC", lambda A, B, C: A or (B and C))
    truth("A&B+C", "ABC", lambda A, B, C: (A and B) or C)
    truth("A B|C", "ABC", lambda A, B, C: (A and B) or C)


def test_parentheses():
    truth("!(A|B)&C", "ABC", lambda A, B, C: (not (A or B)) and C)
    truth("(A+B)(B+C)", "ABC", lambda A, B, C: (A or B) and (B or C))
    truth("(A^B)'", "AB", lambda A, B: A == B)


def test_constants():
    truth("A&1", "A", lambda A: A)
    truth("A|0", "A", lambda A: A)
    truth("A&0", "A", lambda A: False)


def test_quoted_expression_and_bus_names():
    e = Expr('"!RESET_B"')
    assert e.variables() == ["RESET_B"]
    assert e({"RESET_B": 0}) == 1
    assert Expr("D[0]&D[1]").variables() == ["D[0]", "D[1]"]


def test_xor_binds_tighter_than_and():
    # the Liberty reference: inversion first, then XOR, then AND, then OR
    truth("A&B^C", "ABC", lambda A, B, C: A and (B != C))


@pytest.mark.parametrize("expr", ["", "A&", "&A", "(A|B", "A|B)", "A$B", "A|", "A!", "()", "A&&B"])
def test_garbled_expression_fails(expr):
    with pytest.raises(CellError):
        Expr(expr)


def test_expression_without_a_value_fails():
    with pytest.raises(CellError, match="no value for B"):
        Expr("A&B")({"A": 1})


def test_equivalent_and_and_star_forms():
    assert equivalent("!CLK&!D&RESET_B&!Q*Q_N", "!CLK&!D&RESET_B&!Q&Q_N")
    assert equivalent("CLK&!D&RESET_B&Q*!Q_N", "CLK&!D&RESET_B&Q&!Q_N")


def test_not_equivalent():
    assert not equivalent("!CLK&!D&RESET_B&!Q&Q_N", "!CLK&D&RESET_B&!Q&Q_N")
    assert not equivalent("!CLK&!D&RESET_B&!Q*Q_N", "!CLK&!D&RESET_B&Q&!Q_N")
    assert not equivalent("A", "A&B")
    assert equivalent("A", "A&(B|!B)")


def test_satisfiable():
    assert satisfiable("!RESET_B&SET_B&Q&!Q_N")
    assert not satisfiable("A&!A")


# ---------------------------------------------------------------- truth tables and the `when` index

def brute_equivalent(a: str, b: str) -> bool:
    """Equivalence by evaluating both expressions at every assignment of the union of their variables."""
    ea, eb = Expr(a), Expr(b)
    names = sorted(set(ea.variables()) | set(eb.variables()))
    return all(ea(dict(zip(names, bits))) == eb(dict(zip(names, bits)))
               for bits in itertools.product((0, 1), repeat=len(names)))


DFRBP_STATE = "!CLK&D&RESET_B&Q&!Q_N"


def test_truth_table_bit_order():
    # bit i holds the value where variable j is (i >> j) & 1
    assert cellsmod.truth_table("A&!B", ("A", "B")) == 0b0010
    assert cellsmod.truth_table("A&!B", ("B", "A")) == 0b0100
    assert cellsmod.truth_table("A|B", ("A", "B", "C")) == 0b11101110
    assert cellsmod.truth_table("1", ()) == 1 and cellsmod.truth_table("0", ("A",)) == 0


def test_truth_table_without_a_variable_fails():
    with pytest.raises(CellError, match="no value for B"):
        cellsmod.truth_table("A&B", ("A",))


def test_truth_table_just_past_its_variable_count_fails():
    names = tuple(f"V{k}" for k in range(cellsmod.MAX_TABLE_VARIABLES + 1))
    assert satisfiable("&".join(names[:-1]))
    with pytest.raises(CellError, match=f"{len(names)} variables, more than the {len(names) - 1}"):
        satisfiable("&".join(names))


@pytest.mark.parametrize("when", ["RESET_B*D*!CLK*Q*!Q_N", "Q_N'&Q&RESET_B&D&CLK'", "!CLK D RESET_B Q !Q_N",
                                  f"{DFRBP_STATE}&(CLK|!CLK)", f"({DFRBP_STATE})|(D&!D)"],
                         ids=["star-reordered", "quote-not", "juxtaposed", "redundant-and", "redundant-or"])
def test_when_in_another_spelling_matches_its_state(funcs, when):
    states = funcs["sg13g2_dfrbp_1"].states()
    index = cellsmod.WhenIndex(s.when for s in states)
    assert [states[i].when for i in index.matches(when)] == [DFRBP_STATE]
    assert equivalent(when, DFRBP_STATE) and brute_equivalent(when, DFRBP_STATE)


@pytest.mark.parametrize("k", range(5))
def test_when_one_literal_off_does_not_match_its_state(funcs, k):
    terms = DFRBP_STATE.split("&")
    terms[k] = terms[k][1:] if terms[k].startswith("!") else "!" + terms[k]
    when = "&".join(terms)
    states = funcs["sg13g2_dfrbp_1"].states()
    hits = [states[i].when for i in cellsmod.WhenIndex(s.when for s in states).matches(when)]
    assert DFRBP_STATE not in hits
    assert hits == [s.when for s in states if brute_equivalent(when, s.when)]
    assert not equivalent(when, DFRBP_STATE)


@pytest.mark.parametrize("when,hit", [
    ("!CLK&D&RESET_B&Q", False),                     # Q_N left out: implied by the state, not equivalent
    ("D&RESET_B&Q&!Q_N", False),                     # CLK left out
    (f"{DFRBP_STATE}&(SE|!SE)", True),               # a variable the states do not read, on which it does not depend
    (f"{DFRBP_STATE}&SE", False),                    # one on which it depends
    (f"{DFRBP_STATE}&(SE^TE|SE^!TE)", True),         # two of them
])
def test_when_over_other_variables_matches_by_equivalence_over_the_union(funcs, when, hit):
    states = funcs["sg13g2_dfrbp_1"].states()
    index = cellsmod.WhenIndex(s.when for s in states)
    assert [states[i].when for i in index.matches(when)] == ([DFRBP_STATE] if hit else [])
    assert equivalent(when, DFRBP_STATE) is hit and brute_equivalent(when, DFRBP_STATE) is hit


def test_index_over_whens_of_other_variables():
    # the indexed expressions read variables the looked-up one does not, and the other way round
    index = cellsmod.WhenIndex(["A&B", "A&!B", "C", "A|!A"])
    assert index.names == ("A", "B", "C")
    assert index.matches("B*A") == [0]
    assert index.matches("A&!B&(Z|!Z)") == [1]
    assert index.matches("A") == []
    assert index.matches("1") == [3]
    assert index.matches("C&(A|!A)") == [2]


@pytest.mark.parametrize("when", ["!CLK&&D", "!CLK&D)", "!CLK&D$Q", ""])
def test_garbled_when_fails_as_the_expression_does(funcs, when):
    with pytest.raises(CellError) as expected:
        Expr(when)
    index = cellsmod.WhenIndex(s.when for s in funcs["sg13g2_dfrbp_1"].states())
    with pytest.raises(CellError) as got:
        index.matches(when)
    assert str(got.value) == str(expected.value)
    with pytest.raises(CellError) as got:
        equivalent(when, DFRBP_STATE)
    assert str(got.value) == str(expected.value)


@pytest.mark.parametrize("whens", [["A&B", "B*A", "!A"], ["B*A", "A&B", "!A"]], ids=["and-first", "star-first"])
def test_index_gives_every_equivalent_expression_in_the_order_given(whens):
    index = cellsmod.WhenIndex(whens)
    assert [whens[i] for i in index.matches("A B")] == [w for w in whens if w != "!A"]
    assert index.matches("A'") == [2]


# ---------------------------------------------------------------- states and `when` strings

SIX = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1",
       "sg13g2_dfrbpq_1")


def test_state_counts(funcs):
    counts = {c: len(funcs[c].states()) for c in SIX}
    assert counts == {"sg13g2_dfrbp_1": 12, "sg13g2_dfrbp_2": 12, "sg13g2_sdfbbp_1": 80, "sg13g2_dlhq_1": 6,
                      "sg13g2_dllrq_1": 10, "sg13g2_dfrbpq_1": 12}
    assert sum(counts.values()) == 132


def test_inputs_of_the_four_cells(funcs):
    sd, dl, dq = funcs["sg13g2_sdfbbp_1"], funcs["sg13g2_dllrq_1"], funcs["sg13g2_dfrbpq_1"]
    assert (sd.inputs, sd.outputs) == (["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"], ["Q", "Q_N"])
    assert (sd.clock_pins, sd.async_pins, sd.data_pins) == (["CLK"], ["RESET_B", "SET_B"], ["D", "SCD", "SCE"])
    assert sd.nextstate_type == {"D": "data", "SCD": "scan_in", "SCE": "scan_enable"}
    assert (dl.inputs, dl.outputs, dl.clock_pins, dl.async_pins) == (["D", "GATE_N", "RESET_B"], ["Q"],
                                                                     ["GATE_N"], ["RESET_B"])
    assert (dq.inputs, dq.outputs) == (["CLK", "D", "RESET_B"], ["Q"])
    assert sum(len(funcs[c].inputs) for c in SIX) == 20


def test_kit_when_strings_have_an_equal_state(funcs, kit, typ_lib):
    """Each `when` of the kit's leakage_power groups is logically equivalent to one state of ours, but
    one of sg13g2_sdfbbp_1 that no state can hold (clear active and Q high). sg13g2_sdfbbp_1's kit
    table has 21 states, ours 80."""
    shipped = kitmod.liberty_cells(typ_lib, list(SIX))
    for c in SIX:
        ours = [s.when for s in funcs[c].states()]
        kit_whens = [str(g["when"]).strip('"') for g in shipped[c].get_groups("leakage_power")]
        alone = [k for k in kit_whens if not any(cellsmod.equivalent(w, k) for w in ours)]
        assert alone == (["!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&Q&!Q_N"] if c == "sg13g2_sdfbbp_1" else []), c


def test_index_agrees_with_enumeration_on_the_kits_whens(funcs, kit, typ_lib):
    """Every kit `when` of the six cells against every state of its cell: the index and the enumeration
    of every assignment give the same states."""
    shipped = kitmod.liberty_cells(typ_lib, list(SIX))
    for c in SIX:
        states = funcs[c].states()
        index = cellsmod.WhenIndex(s.when for s in states)
        for g in shipped[c].get_groups("leakage_power"):
            k = str(g["when"]).strip('"')
            assert [states[i] for i in index.matches(k)] == [s for s in states if brute_equivalent(k, s.when)], k


def test_inputs_outputs_in_port_order(funcs):
    dl, df = funcs["sg13g2_dlhq_1"], funcs["sg13g2_dfrbp_1"]
    assert (dl.inputs, dl.outputs) == (["D", "GATE"], ["Q"])
    assert (df.inputs, df.outputs) == (["CLK", "D", "RESET_B"], ["Q", "Q_N"])
    assert (df.clock_pins, df.async_pins, df.data_pins) == (["CLK"], ["RESET_B"], ["D"])
    assert (dl.clock_pins, dl.async_pins, dl.data_pins) == (["GATE"], [], ["D"])


def test_when_strings_of_dfrbp_1(funcs):
    df = funcs["sg13g2_dfrbp_1"]
    whens = {s.when for s in df.states()}
    assert "!CLK&D&RESET_B&Q&!Q_N" in whens
    assert "!CLK&D&RESET_B&!Q&Q_N" in whens
    # clear active: one state a vector, Q low
    assert "CLK&D&!RESET_B&!Q&Q_N" in whens
    assert "CLK&D&!RESET_B&Q&!Q_N" not in whens
    assert df.when((0, 1, 1), 1) == "!CLK&D&RESET_B&Q&!Q_N"


def test_when_strings_of_dlhq_1_are_the_kits(funcs, kit, typ_lib):
    dl = funcs["sg13g2_dlhq_1"]
    shipped = kitmod.liberty_cells(typ_lib, ["sg13g2_dlhq_1"])["sg13g2_dlhq_1"]
    kit_whens = {str(g["when"]).strip('"') for g in shipped.get_groups("leakage_power")}
    assert {s.when for s in dl.states()} == kit_whens


def test_forced_states(funcs):
    dl, df = funcs["sg13g2_dlhq_1"], funcs["sg13g2_dfrbp_1"]
    assert sorted(s.when for s in dl.states() if s.forced) == ["!D&GATE&!Q", "D&GATE&Q"]
    forced = [s for s in df.states() if s.forced]
    assert len(forced) == 4
    assert all(s.vector[2] == 0 and s.stored == 0 for s in forced)


def test_state_codes_are_distinct(funcs):
    for cf in funcs.values():
        codes = [s.code for s in cf.states()]
        assert len(set(codes)) == len(codes)
    s = funcs["sg13g2_dlhq_1"].state_by_when("D&!GATE&Q")
    assert (s.code, s.hexcode) == (0b101, "0x05")


def test_state_by_unknown_when_fails(funcs):
    with pytest.raises(CellError):
        funcs["sg13g2_dlhq_1"].state_by_when("D&GATE&!Q")


# ---------------------------------------------------------------- initialising sequences

def reference_step(cell: str, old: dict, new: dict, q):
    """The six cells' behaviour, written out in the test: a D latch open high; a D latch open low with an
    active-low clear; D flip-flops on the rising clock with an active-low clear; the scan flop (SCE
    picks SCD over D) with an active-low clear and preset, the preset winning when both are active."""
    if cell == "sg13g2_dlhq_1":
        return new["D"] if new["GATE"] else q
    if cell == "sg13g2_dllrq_1":
        if not new["RESET_B"]:
            return 0
        return new["D"] if not new["GATE_N"] else q
    if cell == "sg13g2_sdfbbp_1" and not new["SET_B"]:
        return 1
    if not new["RESET_B"]:
        return 0
    if not old["CLK"] and new["CLK"]:
        if cell == "sg13g2_sdfbbp_1":
            return old["SCD"] if old["SCE"] else old["D"]
        return old["D"]
    return q


@pytest.mark.parametrize("cell", SIX)
def test_each_sequence_ends_at_its_state(funcs, cell):
    cf = funcs[cell]
    for s in cf.states():
        seq = cf.init_sequence(s)
        assert seq[-1] == s.vector
        # stepped by the cell function
        q = cf.forced_value(seq[0])
        for a, b in zip(seq, seq[1:]):
            q = cf.next_stored(a, b, q)
        assert q == s.stored, s.when
        # stepped by the reference written in this test, from an unknown start
        q = None
        vals = [dict(zip(cf.inputs, v)) for v in seq]
        q = reference_step(cell, vals[0], vals[0], q)
        for a, b in zip(vals, vals[1:]):
            q = reference_step(cell, a, b, q)
        assert q == s.stored, s.when


@pytest.mark.parametrize("cell", SIX)
def test_no_step_moves_a_clock_with_another_input(funcs, cell):
    cf = funcs[cell]
    clk = [cf.inputs.index(p) for p in cf.clock_pins]
    for s in cf.states():
        seq = cf.init_sequence(s)
        for a, b in zip(seq, seq[1:]):
            moved = {i for i in range(len(a)) if a[i] != b[i]}
            assert not (moved & set(clk) and moved - set(clk)), f"{s.when}: {a} -> {b}"


def test_output_levels(funcs):
    df = funcs["sg13g2_dfrbp_1"]
    assert df.output_levels(1) == {"Q": 1, "Q_N": 0}
    assert df.output_levels(0) == {"Q": 0, "Q_N": 1}


def test_sdfbbp_1_clear_and_preset_both_active(funcs):
    """RESET_B and SET_B low: Q takes clear_preset_var1 (H), Q_N clear_preset_var2 (L); 16 such states."""
    sd = funcs["sg13g2_sdfbbp_1"]
    both = [s for s in sd.states() if s.vector[2] == 0 and s.vector[5] == 0]
    assert len(both) == 16 and all(s.forced and s.stored == 1 for s in both)
    assert all(sd.output_levels(s.stored, s.vector) == {"Q": 1, "Q_N": 0} for s in both)
    assert all(s.when.endswith("&!SET_B&Q&!Q_N") for s in both)


SR = {"kind": "ff", "clocked_on": "C", "next_state": "D", "clear": "!R", "preset": "!S",
      "outputs": {"Q": "IQ", "QN": "IQN"}}
SR_PORTS = ["Q", "QN", "C", "D", "R", "S"]


def test_outputs_of_clear_preset_vars_that_are_not_complements():
    """clear_preset_var1 and 2 both L: both outputs low while clear and preset are active; the state's
    `when` says so. Both H: both high. Any other vector keeps Q_N the complement of Q."""
    lo = CellFunction("c", {**SR, "clear_preset_var1": "L", "clear_preset_var2": "L"}, SR_PORTS)
    hi = CellFunction("c", {**SR, "clear_preset_var1": "H", "clear_preset_var2": "H"}, SR_PORTS)
    assert lo.output_levels(0, (0, 0, 0, 0)) == {"Q": 0, "QN": 0}
    assert hi.output_levels(1, (0, 0, 0, 0)) == {"Q": 1, "QN": 1}
    assert lo.when((0, 0, 0, 0), 0) == "!C&!D&!R&!S&!Q&!QN"
    assert hi.when((0, 0, 0, 0), 1) == "!C&!D&!R&!S&Q&QN"
    assert lo.output_levels(0, (0, 0, 0, 1)) == {"Q": 0, "QN": 1}     # clear alone
    assert hi.output_levels(1, (0, 0, 1, 0)) == {"Q": 1, "QN": 0}     # preset alone


@pytest.mark.parametrize("extra, match", [
    ({"clear_preset_var1": "N"}, "clear_preset_var1 'N' is not one of L, H"),
    ({"clear_preset_var1": "H", "clear_preset_var2": "X"}, "clear_preset_var2 'X' is not one of L, H"),
    ({"nextstate_type": {"D": "scan"}}, "nextstate_type 'scan' of D is not one of"),
    ({"nextstate_type": {"R": "clear"}}, "nextstate_type names R, which next_state does not read"),
    ({"nextstate_type": "data"}, "nextstate_type must map input pins"),
])
def test_garbled_clear_preset_var_or_nextstate_type_fails(extra, match):
    with pytest.raises(CellError, match=match):
        CellFunction("c", {**SR, **extra}, SR_PORTS)


def test_clear_preset_var_without_a_preset_fails():
    spec = {k: v for k, v in SR.items() if k != "preset"}
    with pytest.raises(CellError, match="clear_preset_var1 without both clear and preset"):
        CellFunction("c", {**spec, "clear_preset_var1": "H"}, SR_PORTS)


# ---------------------------------------------------------------- side states

def test_side_states_of_dlhq_1_D(funcs):
    got = [s.when for s in funcs["sg13g2_dlhq_1"].side_states("D")]
    assert sorted(got) == ["!D&!GATE&!Q", "!D&!GATE&Q"]


def test_side_states_of_dlhq_1_GATE(funcs):
    # raising GATE loads D: only the states whose D is the stored bit
    got = [s.when for s in funcs["sg13g2_dlhq_1"].side_states("GATE")]
    assert sorted(got) == ["!D&!GATE&!Q", "D&!GATE&Q"]


def test_side_states_of_dfrbp_1(funcs):
    df = funcs["sg13g2_dfrbp_1"]
    clk = sorted(s.when for s in df.side_states("CLK"))
    assert clk == sorted(["!CLK&!D&!RESET_B&!Q&Q_N", "!CLK&D&!RESET_B&!Q&Q_N",
                          "!CLK&!D&RESET_B&!Q&Q_N", "!CLK&D&RESET_B&Q&!Q_N"])
    assert len(df.side_states("D")) == 6
    rst = df.side_states("RESET_B")
    assert len(rst) == 4 and all(s.stored == 0 for s in rst)


# ---------------------------------------------------------------- cells files

def write(tmp_path, text: str):
    p = tmp_path / "cells.toml"
    p.write_text(text)
    return p


def test_cells_file_missing_fails(tmp_path):
    with pytest.raises(CellError, match="missing"):
        cellsmod.load_cells(tmp_path / "absent.toml")


def test_cells_file_not_toml_fails(tmp_path):
    with pytest.raises(CellError, match="does not parse"):
        cellsmod.load_cells(write(tmp_path, "[sg13g2_dlhq_1\nkind = latch\n"))


def test_unknown_kind_fails(tmp_path):
    p = write(tmp_path, '[c]\nkind = "mux"\nenable = "G"\ndata_in = "D"\noutputs = { Q = "IQ" }\n'
                        'ports = ["Q", "D", "G"]\n')
    with pytest.raises(CellError, match="kind"):
        cellsmod.load_cells(p)


def test_latch_without_enable_fails(tmp_path):
    p = write(tmp_path, '[c]\nkind = "latch"\ndata_in = "D"\noutputs = { Q = "IQ" }\nports = ["Q", "D", "G"]\n')
    with pytest.raises(CellError, match="enable"):
        cellsmod.load_cells(p)


def test_unknown_key_fails(tmp_path):
    p = write(tmp_path, '[c]\nkind = "latch"\nenable = "G"\ndata_in = "D"\nreset = "R"\n'
                        'outputs = { Q = "IQ" }\nports = ["Q", "D", "G", "R"]\n')
    with pytest.raises(CellError, match="unknown keys"):
        cellsmod.load_cells(p)


def test_output_function_not_IQ_fails(tmp_path):
    p = write(tmp_path, '[c]\nkind = "latch"\nenable = "G"\ndata_in = "D"\noutputs = { Q = "D" }\n'
                        'ports = ["Q", "D", "G"]\n')
    with pytest.raises(CellError, match="IQ"):
        cellsmod.load_cells(p)


def test_cells_file_without_kit_reads_ports(tmp_path):
    p = write(tmp_path, '[c]\nkind = "latch"\nenable = "G"\ndata_in = "D"\noutputs = { Q = "IQ" }\n'
                        'ports = ["Q", "D", "G", "VDD", "VSS"]\n')
    cf = cellsmod.load_cells(p)["c"]
    assert (cf.inputs, cf.outputs) == (["D", "G"], ["Q"])
    assert len(cf.states()) == 6


def test_function_pin_not_in_the_subckt_fails(tmp_path, kit):
    p = write(tmp_path, '[sg13g2_dlhq_1]\nkind = "latch"\nenable = "G"\ndata_in = "D"\noutputs = { Q = "IQ" }\n')
    with pytest.raises(CellError, match="G"):
        cellsmod.load_cells(p, kit)


def test_output_pin_not_in_the_subckt_fails(tmp_path, kit):
    p = write(tmp_path, '[sg13g2_dlhq_1]\nkind = "latch"\nenable = "GATE"\ndata_in = "D"\n'
                        'outputs = { Q = "IQ", Q_N = "IQN" }\n')
    with pytest.raises(CellError, match="Q_N"):
        cellsmod.load_cells(p, kit)


def test_output_that_the_lef_calls_input_fails(tmp_path, kit):
    p = write(tmp_path, '[sg13g2_dlhq_1]\nkind = "latch"\nenable = "GATE"\ndata_in = "Q"\noutputs = { D = "IQ" }\n')
    with pytest.raises(CellError):
        cellsmod.load_cells(p, kit)


def test_cell_not_in_the_kit_fails(tmp_path, kit):
    p = write(tmp_path, '[sg13g2_nocell_1]\nkind = "latch"\nenable = "GATE"\ndata_in = "D"\noutputs = { Q = "IQ" }\n')
    with pytest.raises((CellError, kitmod.KitError)):
        cellsmod.load_cells(p, kit)


def test_the_project_cells_file_loads_against_the_kit(kit):
    got = cellsmod.load_cells(CELLS_FILE, kit)
    assert sorted(got) == sorted(SIX)
    assert isinstance(got["sg13g2_dfrbp_1"], CellFunction)
    assert got["sg13g2_dfrbp_1"].kind == "ff" and got["sg13g2_dlhq_1"].kind == "latch"


def test_clear_and_preset_both_active_needs_clear_preset_var1():
    spec = {"kind": "ff", "clocked_on": "C", "next_state": "D", "clear": "!R", "preset": "!S",
            "outputs": {"Q": "IQ"}}
    cf = CellFunction("c", spec, ["Q", "C", "D", "R", "S"])
    with pytest.raises(CellError, match="clear_preset_var1"):
        cf.forced_value((0, 0, 0, 0))
    cf2 = CellFunction("c", {**spec, "clear_preset_var1": "H"}, ["Q", "C", "D", "R", "S"])
    assert cf2.forced_value((0, 0, 0, 0)) == 1
    cf3 = CellFunction("c", {**spec, "clear_preset_var1": "L"}, ["Q", "C", "D", "R", "S"])
    assert cf3.forced_value((0, 0, 0, 0)) == 0


def test_side_state_counts_of_the_six_cells(funcs):
    """257 pin-capacitance runs over the 20 input pins (a side state holds its pin low; its rise and fall
    switch no output)."""
    got = {c: {p: len(funcs[c].side_states(p)) for p in funcs[c].inputs} for c in SIX}
    assert got["sg13g2_sdfbbp_1"] == {"CLK": 32, "D": 40, "RESET_B": 32, "SCD": 40, "SCE": 40, "SET_B": 16}
    assert got["sg13g2_dllrq_1"] == {"D": 4, "GATE_N": 4, "RESET_B": 3}
    assert got["sg13g2_dfrbp_2"] == got["sg13g2_dfrbpq_1"] == got["sg13g2_dfrbp_1"] == {"CLK": 4, "D": 6,
                                                                                          "RESET_B": 4}
    assert sum(sum(v.values()) for v in got.values()) == 257
    # RESET_B of the latch: raising it from a cleared state whose GATE_N is low would load D = 1
    assert "D&!GATE_N&!RESET_B&!Q" not in {s.when for s in funcs["sg13g2_dllrq_1"].side_states("RESET_B")}
