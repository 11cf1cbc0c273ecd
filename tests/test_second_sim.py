"""Figures that signoff does not re-simulate, each against a second simulation or a sum of its own terms.

1. P(s) of sg13g2_dlhq_1 `D&GATE&Q` at tt against a one-instance .op written here.
2. Pin capacitance of sg13g2_dfrbp_1 CLK against the small-signal (.ac) capacitance at the pin's two
   levels, and the full-swing charge (the ramp's and the post-ramp charge) of sg13g2_dlhq_1 D against the
   integral of the AC capacitance C(V) over the DC level of D.
3. The pincap step (design review, findings 9 and 16): at the first slew 5 ps against 1.25 ps and 20 ps;
   at the last slew the ramp over 50 steps against 200 and 12; the settling window after each ramp
   (2 ns against 4 ns) and the lead from the .op to the first ramp (0.3 ns against 1 ns).
4. Settling at mos_ff, -40 C, 1.32 V (second review, case 3), and the settling rule, on the power and
   every node (second review, finding 11), against longer holds.
5. The bank .op that leaves its rails (second review, case 2) fails with the state's name.

The decks written here share nothing with the deck templates but the kit: their own sources, nodesets and
analyses. Each runs through the runner in a build folder under tmp_path.
"""
from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import decks
from inputleaksheet import kit as kitmod
from inputleaksheet import sim
from inputleaksheet.run import Deck, Runner

REPO = Path(__file__).resolve().parent.parent
CELL = "sg13g2_dlhq_1"
PORTS = ["Q", "D", "GATE", "VDD", "VSS"]


def rel(a: float, b: float) -> float:
    return abs(a - b) / abs(b)


@pytest.fixture(scope="module")
def sg13g2() -> kitmod.Kit:
    return kitmod.open_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def spec_bounds() -> sim.Bounds:
    b = tomllib.loads((REPO / "spec" / "bounds.toml").read_text())["settle"]
    return sim.Bounds(b["min_hold_s"], b["tenths_agree_rel"], int(b["max_doublings"]))


@pytest.fixture(scope="module")
def dlhq(sg13g2):
    text = sg13g2.stdcell_spice.read_text()
    m = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, flags=re.M | re.I)
    assert m and m.group(1).split() == PORTS, "the one-instance decks here assume the kit's port order"
    cf = cellsmod.load_cells(None, sg13g2)[CELL]
    return cf, kitmod.read_subckt(sg13g2.stdcell_spice, CELL)


@pytest.fixture(scope="module")
def slews(tt_build) -> list[decks.PinSlew]:
    """The first, middle and last input slew of the kit's tables at tt, as `sim` takes them."""
    corner = tt_build["corner"]
    funcs = cellsmod.load_cells(None, corner.kit)
    return sim.pincap_slews(sim.table_plans(corner, [funcs[CELL]]), corner.thresholds)


@pytest.fixture(scope="module")
def tt(tt_build):
    """The project's characterisation of sg13g2_dlhq_1 at mos_tt, 25 C, 1.20 V (conftest)."""
    return tt_build


def one_instance_op(runner: Runner, corner: decks.Corner, d: int, gate: int, q: int) -> dict[str, float]:
    """An .op of one instance of the kit's subckt, its own sources, a nodeset for the stored bit.

    P = -(V(VDD)*I(VDD) + V(D)*I(VD) + V(GATE)*I(VGATE)): ngspice reports a source's current into its
    + terminal, so the power the sources deliver is minus the sum.
    """
    v = corner.vdd
    text = f"""* inputleaksheet test: one {CELL}, D={d} GATE={gate} Q={q}, at {corner.name}
.lib cornerMOSlv.lib {corner.section}
.include {corner.kit.stdcell_spice.name}
.temp {corner.temp:g}
.options gmin=1e-15 abstol=1e-15 reltol=1e-4
vdd vdd 0 {v:g}
vss vss 0 0
vd d 0 {d * v:g}
vgate gate 0 {gate * v:g}
x1 q d gate vdd vss {CELL}
.nodeset v(q)={q * v:g} v(x1.qint)={q * v:g} v(x1.qint_b)={(1 - q) * v:g}
.control
set num_threads=1
set filetype=binary
op
let p = -(v(vdd)*i(vdd) + v(d)*i(vd) + v(gate)*i(vgate))
print p
write out.raw p i(vdd) i(vd) i(vgate) v(q) v(x1.qint)
.endc
.end
"""
    plot = runner.run(Deck(text, f"{CELL} one-instance .op", ["p", "i(vdd)", "i(vd)", "i(vgate)", "v(q)"]))[0]
    out = {k: float(plot[k][0]) for k in ("p", "i(vdd)", "i(vd)", "i(vgate)", "v(q)", "v(x1.qint)")}
    assert abs(out["v(q)"] - q * v) < 0.1 * v, f"the .op lost the stored bit: Q = {out['v(q)']:.4f} V"
    return out


# ---------------------------------------------------------------- 1. P(s) of one state

def test_state_power_against_a_one_instance_op(tt, tmp_path):
    rec = tt["records"]["sg13g2_dlhq_1"]
    [row] = [s for s in rec["states"] if s["when"] == "D&GATE&Q"]
    vdd = rec["vdd_V"]
    assert vdd == 1.2
    assert row["pin_volts_V"] == {"D": 1.2, "GATE": 1.2}

    # the project's own numbers: P = VDD*I(VDD) + VD*I(D) + VGATE*I(GATE), within 0.01%
    terms = vdd * row["i_vdd_A"] + sum(row["pin_volts_V"][p] * row["pins_A"][p] for p in ("D", "GATE"))
    assert rel(row["leakage_power_W"], terms) < 1e-4
    # both inputs high: the input terms count (more than 5% of P), so a dropped term or a flipped
    # sign on a pin moves P by far more than 1%
    inputs = sum(row["pin_volts_V"][p] * row["pins_A"][p] for p in ("D", "GATE"))
    assert inputs > 0.05 * row["leakage_power_W"]

    # the second simulation
    r = Runner(tt["runner"].kit, tmp_path / "build", "mos_tt", jobs=1, quiet=True)
    op = one_instance_op(r, tt["corner"], d=1, gate=1, q=1)
    print(f"D&GATE&Q at tt: project P {row['leakage_power_W'] * 1e12:.4f} pW (terms {terms * 1e12:.4f} pW, "
          f"inputs {inputs * 1e12:.4f} pW); one-instance .op P {op['p'] * 1e12:.4f} pW, I(VDD) "
          f"{-op['i(vdd)'] * 1e12:.4f} pA, I(D) {-op['i(vd)'] * 1e12:.4f} pA, I(GATE) {-op['i(vgate)'] * 1e12:.4f} pA")
    assert rel(row["leakage_power_W"], op["p"]) < 0.01
    assert rel(row["i_vdd_A"], -op["i(vdd)"]) < 0.01
    assert rel(row["pins_A"]["D"], -op["i(vd)"]) < 0.01
    assert rel(row["pins_A"]["GATE"], -op["i(vgate)"]) < 0.01
    assert 1e-10 < op["p"] < 1e-9                      # a leakage of some hundred pW, not mW or fW


# ---------------------------------------------------------------- 2. pin capacitance by AC

AC_POINTS = 121                 # DC levels of D, 10 mV apart
AC_FREQ_HZ = 1e5


def ac_at_levels(runner: Runner, corner: decks.Corner, cf, sub, pin: str, states, settles) -> list[float]:
    """The small-signal capacitance of `pin` (Im of its current at 100 kHz over 2 pi f) at the .op of each
    state, its outputs and inner nets set by nodesets from the state's settle run."""
    out = []
    for st, settled in zip(states, settles):
        srcs = [f"v{p.lower()} {p.lower()} 0 dc {b * corner.vdd:g}" + (" ac 1" if p == pin else "")
                for p, b in zip(cf.inputs, st.vector)]
        sets = decks.nodeset_lines({n: settled["nodes_V"][n] for n in decks.settle_nodes(cf, sub)}, lambda n: n)
        text = "\n".join([f"* inputleaksheet test: {cf.name} {pin} small-signal capacitance in {st.when}",
                          f".lib cornerMOSlv.lib {corner.section}", f".include {corner.kit.stdcell_spice.name}",
                          f".temp {corner.temp:g}", ".options gmin=1e-15 abstol=1e-15 reltol=1e-4",
                          f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0", *srcs,
                          f"x1 {' '.join(p.lower() for p in sub.ports)} {cf.name}", *sets,
                          ".control", "set num_threads=1", "set filetype=binary", "set appendwrite", "op",
                          f"write out.raw i(v{pin.lower()})", f"ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}",
                          f"write out.raw i(v{pin.lower()})", ".endc", ".end", ""])
        op, ac = runner.run(Deck(text, f"{cf.name} {pin} .ac in {st.when}", [f"i(v{pin.lower()})"], plots=2))
        assert not op.complex and ac.complex
        out.append(float(np.imag(-ac[f"i(v{pin.lower()})"][0]) / (2 * math.pi * AC_FREQ_HZ)))
    return out


def test_pin_capacitance_against_ac_at_the_two_levels(tt, spec_bounds, tmp_path):
    """sg13g2_dfrbp_1 CLK: the written rise and fall capacitance (the ramp's charge) within 15% of the mean
    of the small-signal capacitance with CLK low and with CLK high; the full-swing charge, which counts
    the post-ramp charge again (about +35% on CLK), is not."""
    cell, pin = "sg13g2_dfrbp_1", "CLK"
    corner = tt["corner"]
    cf = cellsmod.load_cells(None, corner.kit)[cell]
    sub = kitmod.read_subckt(corner.kit.stdcell_spice, cell)
    low = cf.state_by_when("!CLK&!D&RESET_B&!Q&Q_N")
    high = cf.state_by_when("CLK&!D&RESET_B&!Q&Q_N")
    settles = [sim.settle_state(tt["runner"], corner, cf, sub, st, spec_bounds) for st in (low, high)]
    r = Runner(corner.kit, tmp_path / "build", corner.section, jobs=1, quiet=True)
    c_low, c_high = ac_at_levels(r, corner, cf, sub, pin, (low, high), settles)
    c_ac = 0.5 * (c_low + c_high)
    rec = tt["records"][cell]["pins"][pin]
    full = {e: rec[f"{e}_capacitance_F"] + rec["post_ramp"][f"{e}_F"] for e in ("rise", "fall")}
    print(f"{cell} {pin}: .ac {c_low * 1e15:.4f} fF low, {c_high * 1e15:.4f} fF high, mean {c_ac * 1e15:.4f} fF; "
          f"written rise {rec['rise_capacitance_F'] * 1e15:.4f} fF, fall {rec['fall_capacitance_F'] * 1e15:.4f} fF; "
          f"full swing rise {full['rise'] * 1e15:.4f} fF, fall {full['fall'] * 1e15:.4f} fF")
    for e in ("rise", "fall"):
        assert rel(rec[f"{e}_capacitance_F"], c_ac) < 0.15
        assert rel(full[e], c_ac) > 0.15


def test_full_swing_charge_against_ac_charge(tt, dlhq, spec_bounds, slews, tmp_path):
    """sg13g2_dlhq_1 D: the charge over the ramp and the post-ramp charge together, over VDD, within 5% of
    the integral of the quasi-static C(V) over the level of D, which counts every inner node's charge."""
    cf, sub = dlhq
    corner = tt["corner"]
    state = cf.state_by_when("!D&!GATE&!Q")
    settled = sim.settle_state(tt["runner"], corner, cf, sub, state, spec_bounds)
    proj = sim.pin_capacitance(tt["runner"], corner, cf, sub, "D", state, settled, slews)

    v = corner.vdd
    levels = np.linspace(0.0, v, AC_POINTS)
    loop = ("foreach vv " + " ".join(f"{x:.6g}" for x in levels) + "\n"
            "  alter vd dc = $vv\n"
            "  op\n"
            "  write out.raw v(q) i(vd)\n"
            f"  ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}\n"
            "  write out.raw v(q) i(vd)\n"
            "end\n")
    text = f"""* inputleaksheet test: {CELL} D small-signal capacitance over the DC level of D, GATE at 0
.lib cornerMOSlv.lib {corner.section}
.include {corner.kit.stdcell_spice.name}
.temp {corner.temp:g}
.options gmin=1e-15 abstol=1e-15 reltol=1e-4
vdd vdd 0 {v:g}
vss vss 0 0
vd d 0 dc 0 ac 1
vgate gate 0 0
x1 q d gate vdd vss {CELL}
.nodeset v(q)=0 v(x1.qint)=0 v(x1.qint_b)={v:g}
.control
set num_threads=1
set filetype=binary
set appendwrite
{loop}.endc
.end
"""
    r = Runner(corner.kit, tmp_path / "build", corner.section, jobs=1, quiet=True)
    plots = r.run(Deck(text, f"{CELL} D AC sweep", ["v(q)", "i(vd)"], plots=2 * AC_POINTS))
    ops, acs = plots[0::2], plots[1::2]
    assert all(not p.complex for p in ops) and all(p.complex for p in acs)
    # the stored 0 holds at every DC level of D (GATE low: the latch is opaque)
    assert max(abs(float(p["v(q)"][0])) for p in ops) < 0.1 * v
    # C(V) = Im(I into D) / (2 pi f * 1 V); I into D is minus the source's branch current
    c = np.array([np.imag(-p["i(vd)"][0]) / (2 * math.pi * p["frequency"][0].real * 1.0) for p in acs])
    assert np.all(c > 0)
    q = float(np.trapezoid(c, levels))
    c_qs = q / v
    full = {e: proj[f"c_{e}_F"] + proj[f"post_{e}_F"] for e in ("rise", "fall")}
    print(f"D: C(V) {c.min() * 1e15:.3f} to {c.max() * 1e15:.3f} fF; Q/VDD {c_qs * 1e15:.4f} fF; "
          f"project ramp rise {proj['c_rise_F'] * 1e15:.4f} fF, fall {proj['c_fall_F'] * 1e15:.4f} fF; full swing "
          f"rise {full['rise'] * 1e15:.4f} fF, fall {full['fall'] * 1e15:.4f} fF")
    assert rel(full["rise"], c_qs) < 0.05
    assert rel(full["fall"], c_qs) < 0.05


# ---------------------------------------------------------------- 3. the pincap step

def test_pincap_step(tt, dlhq, spec_bounds, slews):
    cf, sub = dlhq
    state = cf.state_by_when("!D&!GATE&!Q")
    settled = sim.settle_state(tt["runner"], tt["corner"], cf, sub, state, spec_bounds)
    step = decks.PINCAP_TMAX_S
    assert step == 5e-12
    c = {t: sim.pin_capacitance(tt["runner"], tt["corner"], cf, sub, "GATE", state, settled, slews[:1], t)
         for t in (step / 4, step, step * 4)}
    for t, res in c.items():
        print(f"GATE tmax {t * 1e12:g} ps: rise {res['c_rise_F'] * 1e15:.4f} fF, fall {res['c_fall_F'] * 1e15:.4f} fF")
    for edge in ("c_rise_F", "c_fall_F"):
        assert rel(c[step][edge], c[step / 4][edge]) < 0.01
    # four times coarser moves C by more than 1% on at least one edge: 5 ps is the coarsest
    assert max(rel(c[step * 4][e], c[step][e]) for e in ("c_rise_F", "c_fall_F")) > 0.01


def test_pincap_step_at_the_last_slew(tt, dlhq, spec_bounds, slews):
    """The last slew's step, its ramp over PINCAP_RAMP_STEPS (50), against four times finer: under 1%; four
    times coarser (12) moves C by more than 1% on at least one edge, so 50 is the coarsest of the three."""
    cf, sub = dlhq
    state = cf.state_by_when("!D&!GATE&!Q")
    settled = sim.settle_state(tt["runner"], tt["corner"], cf, sub, state, spec_bounds)
    n = decks.PINCAP_RAMP_STEPS
    assert n == 50
    last = {k: sim.pin_capacitance(tt["runner"], tt["corner"], cf, sub, "GATE", state, settled, slews,
                                   ramp_steps=k)["slews"][-1] for k in (n // 4, n, n * 4)}
    for k, x in last.items():
        print(f"GATE slew {x['slew_s'] * 1e9:g} ns, step {x['tmax_s'] * 1e12:.4g} ps (ramp / {k}): rise "
              f"{x['c_rise_F'] * 1e15:.4f} fF, fall {x['c_fall_F'] * 1e15:.4f} fF")
    assert last[n]["slew_s"] == slews[-1].slew_s
    for edge in ("c_rise_F", "c_fall_F"):
        assert rel(last[n][edge], last[4 * n][edge]) < 0.01
    assert max(rel(last[n // 4][e], last[n][e]) for e in ("c_rise_F", "c_fall_F")) > 0.01


def _pincap_with(monkeypatch, tt, spec_bounds, cell, pin, when, **consts):
    """Rise and fall C of one side state with the given decks constants (PINCAP_WINDOW_S, PINCAP_LEAD_S)."""
    cf = cellsmod.load_cells(None, tt["corner"].kit)[cell]
    sub = kitmod.read_subckt(tt["corner"].kit.stdcell_spice, cell)
    state = cf.state_by_when(when)
    settled = sim.settle_state(tt["runner"], tt["corner"], cf, sub, state, spec_bounds)
    first = sim.pincap_slews(sim.table_plans(tt["corner"], [cf]), tt["corner"].thresholds)[:1]
    out = {}
    for name, values in consts.items():
        for v in values:
            with monkeypatch.context() as m:
                m.setattr(decks, name, v)
                out[(name, v)] = sim.pin_capacitance(tt["runner"], tt["corner"], cf, sub, pin, state, settled, first)
    return out


def test_pincap_window_settles_the_charge(tt, spec_bounds, monkeypatch):
    """The 2 ns window after each ramp against 4 ns, on the side state where the charge settles slowest of
    those tried (sg13g2_dfrbp_1 D, clear active): the charge over the ramp and the post-ramp charge each
    move by under 1%, so the next ramp starts from rest; with 1 ns the post-ramp charge has not settled."""
    w = decks.PINCAP_WINDOW_S
    assert w == 2e-9
    c = _pincap_with(monkeypatch, tt, spec_bounds, "sg13g2_dfrbp_1", "D", "!CLK&!D&!RESET_B&!Q&Q_N",
                     PINCAP_WINDOW_S=(w / 2, w, 2 * w))
    for (_, v), res in c.items():
        print(f"D window {v * 1e9:g} ns: ramp rise {res['c_rise_F'] * 1e15:.4f} fF, fall {res['c_fall_F'] * 1e15:.4f} "
              f"fF; post-ramp rise {res['post_rise_F'] * 1e15:.4f} fF, fall {res['post_fall_F'] * 1e15:.4f} fF")
    ref = c[("PINCAP_WINDOW_S", 2 * w)]

    def full(r, e):
        return r[f"c_{e}_F"] + r[f"post_{e}_F"]
    for e in ("rise", "fall"):
        assert rel(c[("PINCAP_WINDOW_S", w)][f"c_{e}_F"], ref[f"c_{e}_F"]) < 0.01
        assert rel(full(c[("PINCAP_WINDOW_S", w)], e), full(ref, e)) < 0.01
    assert max(rel(full(c[("PINCAP_WINDOW_S", w / 2)], e), full(ref, e)) for e in ("rise", "fall")) > 0.01


def test_pincap_lead_from_the_op_does_not_move_c(tt, spec_bounds, monkeypatch):
    """The run starts at the side state's .op: 0.3 ns or 1 ns before the first ramp give one C (under
    0.01%)."""
    lead = decks.PINCAP_LEAD_S
    assert lead == 0.3e-9
    c = _pincap_with(monkeypatch, tt, spec_bounds, "sg13g2_dfrbp_1", "RESET_B", "!CLK&D&!RESET_B&!Q&Q_N",
                     PINCAP_LEAD_S=(lead, 1e-9))
    a, b = c[("PINCAP_LEAD_S", lead)], c[("PINCAP_LEAD_S", 1e-9)]
    print(f"RESET_B lead 0.3 ns: rise {a['c_rise_F'] * 1e15:.5f} fF; 1 ns: {b['c_rise_F'] * 1e15:.5f} fF")
    for e in ("c_rise_F", "c_fall_F"):
        assert rel(a[e], b[e]) < 1e-4


# ---------------------------------------------------------------- 4. settling

def test_first_hold_meets_the_bound_and_a_shorter_one_fails(sg13g2, dlhq, spec_bounds, tmp_path):
    cf, sub = dlhq
    assert decks.FIRST_HOLD_S >= spec_bounds.min_hold_s
    r = Runner(sg13g2, tmp_path / "build", "mos_tt", jobs=1, quiet=True)
    corner = decks.Corner(sg13g2, "mos_tt", "tt", 1.2, 25.0)
    with pytest.raises(sim.StateError, match="shorter than the bound"):
        sim.settle_state(r, corner, cf, sub, cf.states()[0], spec_bounds, first_hold_s=0.99 * spec_bounds.min_hold_s)
    assert r.fresh == 0


def test_settled_tail_at_ff_m40_against_its_op(sg13g2, dlhq, spec_bounds, tmp_path):
    cf, sub = dlhq
    corner = decks.Corner(sg13g2, "mos_ff", "ff", 1.32, -40.0)
    r = Runner(sg13g2, tmp_path / "build", "mos_ff", jobs=1, quiet=True)
    st = sim.settle_state(r, corner, cf, sub, cf.state_by_when("D&GATE&Q"), spec_bounds)
    op = one_instance_op(r, corner, d=1, gate=1, q=1)
    print(f"ff -40 C 1.32 V D&GATE&Q: tail {st['power_W'] * 1e12:.3f} pW after {st['hold_s'] * 1e6:g} us "
          f"({st['doublings']} doublings), .op {op['p'] * 1e12:.3f} pW")
    assert st["hold_s"] == decks.FIRST_HOLD_S * 2 ** st["doublings"]
    assert st["tenths_agree"] <= spec_bounds.tenths_agree_rel
    assert rel(st["power_W"], op["p"]) < 0.01


def test_settling_rule_doubles_a_short_hold(sg13g2, dlhq, tmp_path):
    """From a 400 ns hold, `!D&!GATE&Q` at ff -40 C still drifts: the rule doubles the hold until the
    power and every node have settled, within the spec's 4 doublings.

    Re-based on the node rule (second review, finding 11): from 200 ns, 4 doublings reach 3.2 us, where
    net9 still moves; that run settled only at 6.4 us, after 5 doublings. From 400 ns, 4 doublings
    reach 6.4 us.
    """
    cf, sub = dlhq
    corner = decks.Corner(sg13g2, "mos_ff", "ff", 1.32, -40.0)
    r = Runner(sg13g2, tmp_path / "build", "mos_ff", jobs=2, quiet=True)
    first = 400e-9
    b = sim.Bounds(first, 0.01, 4)
    st = sim.settle_state(r, corner, cf, sub, cf.state_by_when("!D&!GATE&Q"), b, first_hold_s=first)
    op = one_instance_op(r, corner, d=0, gate=0, q=1)
    hist = st["history"]
    print(f"ff -40 C !D&!GATE&Q from {first * 1e9:g} ns: {st['doublings']} doublings to {st['hold_s'] * 1e6:g} us, "
          f"tail {st['power_W'] * 1e12:.3f} pW, .op {op['p'] * 1e12:.3f} pW; "
          + ", ".join(f"{h['hold_s'] * 1e9:g} ns: power {h['agree'] * 100:.2f}%/{h['drift']}, "
                      f"{h['node']} {h['node_agree'] * 100:.2f}%/{h['node_drift']} of VDD"
                      for h in hist))
    assert st["doublings"] >= 1
    assert len(hist) == st["doublings"] + 1
    assert [h["hold_s"] for h in hist] == [first * 2 ** k for k in range(len(hist))]

    def done(h):
        figures = (h["agree"], h["remaining"], h["node_agree"], h["node_remaining"])
        return None not in figures and max(figures) <= b.tenths_agree_rel
    assert not any(done(h) for h in hist[:-1])
    assert done(hist[-1])
    # within 2% of the .op: 1% for the last two tenths and 1% for the drift still to come
    assert rel(st["power_W"], op["p"]) < 0.02


def test_settled_tail_holds_on_a_longer_hold(tt, dlhq, spec_bounds):
    """A tail the rule calls settled moves by under 1% when the hold is 16 times longer.

    Before the node rule the 5 us tail of tt `!D&!GATE&!Q` read 3.8% below an 80 us hold while net4
    still drifted (second review, finding 11).
    """
    cf, sub = dlhq
    state = cf.state_by_when("!D&!GATE&!Q")
    st = sim.settle_state(tt["runner"], tt["corner"], cf, sub, state, spec_bounds)
    long = sim.settle_state(tt["runner"], tt["corner"], cf, sub, state,
                            sim.Bounds(spec_bounds.min_hold_s, spec_bounds.tenths_agree_rel, 0),
                            first_hold_s=16 * st["hold_s"])
    print(f"tt !D&!GATE&!Q: {st['hold_s'] * 1e6:g} us tail {st['power_W'] * 1e12:.3f} pW, net4 "
          f"{st['nodes_V']['x1.net4']:.3f} V; {long['hold_s'] * 1e6:g} us tail {long['power_W'] * 1e12:.3f} pW, "
          f"net4 {long['nodes_V']['x1.net4']:.3f} V")
    assert long["hold_s"] == 16 * st["hold_s"]
    assert rel(st["power_W"], long["power_W"]) < 0.01
    assert abs(st["nodes_V"]["x1.net4"] - long["nodes_V"]["x1.net4"]) < 0.01 * tt["corner"].vdd


# ---------------------------------------------------------------- 5. the bank .op

def test_bank_that_leaves_its_rails_fails(tt, dlhq, spec_bounds, monkeypatch):
    cf, sub = dlhq
    runner, corner = tt["runner"], tt["corner"]
    states = cf.states()
    settles = [sim.settle_state(runner, corner, cf, sub, s, spec_bounds) for s in states]

    good = sim.bank(runner, corner, cf, sub, states, settles)
    assert len(good["rows"]) == len(states)
    for s, row in zip(states, good["rows"]):
        assert abs(row["outputs_V"]["Q"] - s.stored * corner.vdd) < 0.1 * corner.vdd

    made = []
    bank_op = decks.bank_op

    def with_noopiter(*args, **kw):
        deck = bank_op(*args, **kw)
        deck.text = deck.text.replace(".options ", ".options noopiter\n.options ", 1)
        made.append(deck.text)
        return deck

    monkeypatch.setattr(decks, "bank_op", with_noopiter)
    with pytest.raises(sim.StateError) as e:
        sim.bank(runner, corner, cf, sub, states, settles)
    assert made and ".options noopiter" in made[0]
    msg = str(e.value)
    print(msg)
    assert "left its rails" in msg
    named = [s.when for s in states if re.search(rf"(^|\s){re.escape(s.when)}:", msg)]
    assert named, msg
    assert all("!GATE" in w and w.endswith("&Q") for w in named)     # a stored 1 behind a shut latch
