"""netlist.py: the rewritten copy with zero-volt sources, and what the bank .op measures through it.

The ngspice tests use sg13g2_dlhq_1 and sg13g2_dfrbp_1 of the tt build of the test run (conftest.tt_build): its settle runs
and its bank decks through the copy come from the cache; the bank decks through the kit's subckt run.
"""
from __future__ import annotations

import re

import pytest

from conftest import BOUNDS_FILE
from inputleaksheet import check as checkmod
from inputleaksheet import decks, measure, netlist, sim
from inputleaksheet import kit as kitmod
from inputleaksheet.kit import Device, Subckt

CELLS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1")


# ---------------------------------------------------------------- the text of the copy

def _lines(text: str) -> list[list[str]]:
    return [ln.split() for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]


@pytest.mark.parametrize("cell", CELLS)
def test_copy_puts_a_source_on_gate_drain_and_bulk_of_every_transistor(kit, cell):
    sub = kitmod.read_subckt(kit.stdcell_spice, cell)
    lines = _lines(netlist.probed_copy(sub))
    assert lines[0] == [".subckt", cell] + sub.ports
    assert lines[-1] == [".ends", cell]
    srcs = {ln[0]: ln[1:] for ln in lines if ln[0].startswith("V")}
    insts = {ln[0]: ln[1:] for ln in lines if ln[0].startswith("X")}
    assert len(srcs) == 3 * len(sub.devices)
    assert list(insts) == [d.name for d in sub.devices]          # the order of the devices kept
    for d in sub.devices:
        nets = dict(zip("dgsb", d.nets))
        for t in "gdb":
            # VG_XP7 <the gate's net> XP7_g 0: the current into the + node is the current into the gate
            assert srcs[f"V{t.upper()}_{d.name}"] == [nets[t], f"{d.name}_{t}", "0"]
        words = insts[d.name]
        assert words[:4] == [f"{d.name}_d", f"{d.name}_g", nets["s"], f"{d.name}_b"]
        assert words[4] == d.model
        assert dict(w.split("=", 1) for w in words[5:]) == d.params     # every parameter as shipped


def test_copy_of_a_cell_whose_net_meets_an_inner_node_fails():
    sub = Subckt("c", ["A", "Y", "VDD", "VSS"],
                 [Device("XN0", ["Y", "A", "VSS", "VSS"], "sg13_lv_nmos", {"w": "1u", "l": "0.13u"}),
                  Device("XP0", ["Y", "xn0_G", "VDD", "VDD"], "sg13_lv_pmos", {"w": "1u", "l": "0.13u"})])
    with pytest.raises(netlist.NetlistError, match="XN0_g"):
        netlist.probed_copy(sub)


def test_copy_of_a_cell_with_two_devices_of_one_name_fails():
    d = Device("XN0", ["Y", "A", "VSS", "VSS"], "sg13_lv_nmos", {})
    with pytest.raises(netlist.NetlistError, match="share a name"):
        netlist.probed_copy(Subckt("c", ["A", "Y", "VDD", "VSS"], [d, d]))


def test_bank_deck_through_the_copy_holds_no_include_of_the_kit_netlist(kit, funcs):
    cf = funcs["sg13g2_dlhq_1"]
    sub = kitmod.read_subckt(kit.stdcell_spice, cf.name)
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    states = cf.states()
    deck = decks.bank_op(corner, cf, sub, states, [{} for _ in states], devices=kitmod.device_models(kit, "mos_tt"))
    assert ".include" not in deck.text
    assert re.search(r"^VG_XP7 qint XP7_g 0$", deck.text, flags=re.M)
    assert "i(@n.x0.xp7.nsg13_lv_pmos[igs])" in deck.needs
    assert "i(v.x5.vb_xn2)" in deck.needs
    plain = decks.bank_op(corner, cf, sub, states, [{} for _ in states])
    assert f".include {kit.stdcell_spice.name}" in plain.text and "VG_" not in plain.text


def test_bank_deck_of_a_device_the_model_files_do_not_define_fails(kit, funcs):
    cf = funcs["sg13g2_dlhq_1"]
    sub = kitmod.read_subckt(kit.stdcell_spice, cf.name)
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    devices = {k: v for k, v in kitmod.device_models(kit, "mos_tt").items() if k != "sg13_lv_pmos"}
    with pytest.raises(kitmod.KitError, match="sg13_lv_pmos"):
        decks.bank_op(corner, cf, sub, cf.states(), [{} for _ in cf.states()], devices=devices)


# ---------------------------------------------------------------- through ngspice

@pytest.fixture(scope="module")
def both(tt_build, funcs):
    """Per cell: the record through the copy (characterise's bank) and the rows of a bank .op through
    the kit's subckt as shipped, from the same settle runs."""
    runner, corner = tt_build["runner"], tt_build["corner"]
    bounds = checkmod.settle_bounds(checkmod.load_bounds(BOUNDS_FILE))
    kit = corner.kit
    devices = kitmod.device_models(kit, corner.section)
    out = {}
    for cell in CELLS:
        cf = funcs[cell]
        sub = kitmod.read_subckt(kit.stdcell_spice, cell)
        settles = sim.run_jobs(runner, corner, [sim.Job("settle", (cf, sub, s, bounds)) for s in cf.states()])
        copy = sim.bank(runner, corner, cf, sub, cf.states(), settles, devices=devices)
        plain = sim.bank(runner, corner, cf, sub, cf.states(), settles)
        out[cell] = (cf, copy, plain)
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_op_through_the_copy_equals_the_op_through_the_kit_subckt(both, cell):
    """Every state's P(s), I(VDD), I(VSS) and input currents: within 5% or 1 pA (1 pA x VDD on power)."""
    cf, copy, plain = both[cell]
    vdd = copy["vdd"]
    worst = 0.0          # the largest share of the bound
    for s, a, b in zip(cf.states(), copy["rows"], plain["rows"]):
        assert "transistors" in a and "transistors" not in b
        pairs = [(a["power_W"], b["power_W"], 1e-12 * vdd), (a["i_vdd_A"], b["i_vdd_A"], 1e-12),
                 (a["i_vss_A"], b["i_vss_A"], 1e-12)]
        pairs += [(a["pins_A"][p], b["pins_A"][p], 1e-12) for p in cf.inputs]
        for x, y, ab in pairs:
            assert measure.within(x, y, 0.05, ab), f"{s.when}: {x:.6g} vs {y:.6g}"
            worst = max(worst, abs(x - y) / max(0.05 * abs(y), ab))
    print(f"{cell}: copy vs the kit's subckt, worst difference {worst:.3g} of the bound")


@pytest.mark.parametrize("cell", CELLS)
def test_sum_of_transistor_powers_is_the_state_power(both, cell):
    """Tellegen: the sum of p_i over the transistors equals P(s); measured within 0.12 fW of 600 pW."""
    cf, copy, _ = both[cell]
    for s, row in zip(cf.states(), copy["rows"]):
        total = sum(f["p_W"] for f in row["transistors"].values())
        assert total == pytest.approx(row["power_W"], rel=1e-6, abs=1e-15), s.when
        assert row["dominant"]["transistor"] == max(row["transistors"], key=lambda n: row["transistors"][n]["p_W"])


@pytest.mark.parametrize("inst, kind", [("XN0", "NMOS"), ("XP7", "PMOS")])
def test_psp_gate_current_times_type_against_the_zero_volt_source(both, inst, kind):
    """Design review, finding 2: PSP's igs+igd+igb is in the n-type sense. On the PMOS XP7 of
    sg13g2_dlhq_1 it has the opposite sign of the zero-volt gate source; times the card's type (-1)
    the two agree within 5% or 1 pA. The NMOS XN0 needs no flip."""
    cf, copy, _ = both["sg13g2_dlhq_1"]
    rows = [(s.when, r["transistors"][inst]) for s, r in zip(cf.states(), copy["rows"])]
    when, f = max(rows, key=lambda wr: abs(wr[1]["ig_A"]))
    raw = f["igs_A"] + f["igd_A"] + f["igb_A"]
    assert abs(f["ig_A"]) > 10e-12, f"{inst} {when}: gate current {f['ig_A']:.3g} A too small to show a sign"
    if kind == "PMOS":
        assert raw * f["ig_A"] < 0
        assert f["psp_ig_A"] == pytest.approx(-raw)
    else:
        assert raw * f["ig_A"] > 0
        assert f["psp_ig_A"] == pytest.approx(raw)
    assert measure.within(f["ig_A"], f["psp_ig_A"], 0.05, 1e-12)
    print(f"{inst} {when}: zero-volt {f['ig_A'] * 1e12:.4g} pA, PSP igs+igd+igb {raw * 1e12:.4g} pA, "
          f"times type {f['psp_ig_A'] * 1e12:.4g} pA")
