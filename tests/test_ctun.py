"""measure.py: I_tun, I_max, I_min, C_tun and C + C_tun of an input pin; the power of a transistor.

C_tun = |I_max - I_min| / VDD * t_r cannot tell I_max from I_min, so every test that picks them gives
unequal currents in both orders and asserts both values and both states.
"""
from __future__ import annotations

import math

import pytest

from inputleaksheet import measure
from inputleaksheet.measure import MeasureError, PinGate

VDD = 1.2             # V, mos_tt
T_R = 31e-12          # s, 0-100% time of the pin-capacitance ramp (decks.RAMP_S)
C = 1.5e-15           # F, a pin capacitance at the low end of 1.5-4 fF

# sg13g2_dlhq_1 pin D at tt, to 1 fA: +14.353 pA with D high, -13.437 pA with D low
I_HI, W_HI = 14.353e-12, "D&!GATE&Q"
I_LO, W_LO = -13.437e-12, "!D&!GATE&Q"
# two more states with currents between the two, set for the test, so that neither end is first or
# last in both orders
DLHQ_D = [(W_HI, I_HI), ("D&GATE&Q", 2.0e-12), ("!D&GATE&!Q", -5.0e-12), (W_LO, I_LO)]

# the same pin at full precision, the six states in the order of the results store: the three D-high
# states differ by parts in 1e6, and two of them are exactly equal
DLHQ_D_FULL = [
    ("!D&!GATE&!Q", -1.3436626154654599e-11),
    ("!D&!GATE&Q", -1.3436626155519492e-11),
    ("!D&GATE&!Q", -1.3436626127243972e-11),
    ("D&!GATE&!Q", 1.4353407351563874e-11),
    ("D&!GATE&Q", 1.4353403014755184e-11),
    ("D&GATE&Q", 1.4353407351563874e-11),
]


def gate(currents, vdd=VDD, t_r=T_R, c=C) -> PinGate:
    return measure.pin_gate("D", currents, vdd, t_r, c)


# ---------------------------------------------------------------- I_max, I_min, C_tun on the dlhq_1 D figures

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_ctun_imax_imin_unequal_currents_in_both_orders(order):
    cur = DLHQ_D if order == "forward" else DLHQ_D[::-1]
    g = gate(cur)
    assert g.i_max_A >= g.i_min_A
    assert g.i_max_A == I_HI
    assert g.i_max_when == W_HI
    assert g.i_min_A == I_LO
    assert g.i_min_when == W_LO
    assert g.i_tun_A == pytest.approx((14.353 + 2.0 + 5.0 + 13.437) / 4 * 1e-12, rel=1e-12)
    assert g.n_states == 4


def test_ctun_same_in_both_orders_and_equal_to_the_written_out_figure():
    # |14.353 pA - (-13.437 pA)| = 27.79 pA; 27.79 pA / 1.2 V = 23.158 pS; x 31 ps = 0.7179 zF
    want = abs(14.353e-12 - (-13.437e-12)) / 1.2 * 31e-12
    fwd = gate(DLHQ_D).c_tun_F
    rev = gate(DLHQ_D[::-1]).c_tun_F
    assert fwd == rev
    assert fwd == pytest.approx(want, rel=1e-9)
    assert fwd == pytest.approx(0.7179e-21, rel=1e-3)
    assert f"{fwd * 1e21:.3g}" == "0.718"


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_ctun_dlhq_d_six_states_at_full_precision(order):
    cur = DLHQ_D_FULL if order == "forward" else DLHQ_D_FULL[::-1]
    g = gate(cur)
    assert g.i_max_A >= g.i_min_A
    # the greatest current is in two states with one value: the first in the order given
    assert g.i_max_A == 1.4353407351563874e-11
    assert g.i_max_when == ("D&!GATE&!Q" if order == "forward" else "D&GATE&Q")
    assert (g.i_min_A, g.i_min_when) == (-1.3436626155519492e-11, "!D&!GATE&Q")
    assert g.c_tun_F == pytest.approx(0.7179e-21, rel=1e-3)
    assert g.n_states == 6


def test_ctun_function_is_symmetric_in_its_currents():
    a = measure.c_tun(I_HI, I_LO, VDD, T_R)
    assert a == measure.c_tun(I_LO, I_HI, VDD, T_R)
    assert a == pytest.approx(27.79e-12 / 1.2 * 31e-12, rel=1e-9)


def test_ctun_six_orders_below_the_pin_capacitance():
    g = gate(DLHQ_D)
    assert g.c_tun_F / C < 1e-6


# ---------------------------------------------------------------- signs, one state, ties

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_ctun_all_currents_negative(order):
    cur = [("A", -3e-12), ("B", -1e-12), ("C", -7e-12)]
    g = gate(cur if order == "forward" else cur[::-1])
    assert (g.i_max_A, g.i_max_when) == (-1e-12, "B")
    assert (g.i_min_A, g.i_min_when) == (-7e-12, "C")
    assert g.i_max_A >= g.i_min_A
    assert g.i_tun_A == pytest.approx(11e-12 / 3, rel=1e-12)
    assert g.c_tun_F == pytest.approx(6e-12 / VDD * T_R, rel=1e-12)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_ctun_all_currents_positive(order):
    cur = [("A", 3e-12), ("B", 9e-12), ("C", 1e-12)]
    g = gate(cur if order == "forward" else cur[::-1])
    assert (g.i_max_A, g.i_max_when) == (9e-12, "B")
    assert (g.i_min_A, g.i_min_when) == (1e-12, "C")
    assert g.i_max_A >= g.i_min_A
    assert g.i_tun_A == pytest.approx(13e-12 / 3, rel=1e-12)
    assert g.c_tun_F == pytest.approx(8e-12 / VDD * T_R, rel=1e-12)


def test_ctun_one_state():
    g = gate([("D&GATE", -4e-12)])
    assert (g.i_max_A, g.i_max_when) == (-4e-12, "D&GATE")
    assert (g.i_min_A, g.i_min_when) == (-4e-12, "D&GATE")
    assert g.i_tun_A == 4e-12
    assert g.c_tun_F == 0.0
    assert g.c_plus_ctun_F == C
    assert g.n_states == 1


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_ctun_two_equal_currents_take_the_first_state(order):
    cur = [("A", 5e-12), ("B", 5e-12)]
    cur = cur if order == "forward" else cur[::-1]
    g = gate(cur)
    first = cur[0][0]
    assert (g.i_max_A, g.i_max_when) == (5e-12, first)
    assert (g.i_min_A, g.i_min_when) == (5e-12, first)
    assert g.c_tun_F == 0.0


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_ctun_tie_at_the_top_and_bottom_takes_the_first_of_each(order):
    cur = [("A", 2e-12), ("B", -1e-12), ("C", 2e-12), ("D", -1e-12)]
    cur = cur if order == "forward" else cur[::-1]
    g = gate(cur)
    assert (g.i_max_A, g.i_max_when) == (2e-12, "A" if order == "forward" else "C")
    assert (g.i_min_A, g.i_min_when) == (-1e-12, "B" if order == "forward" else "D")


# ---------------------------------------------------------------- I_tun, C + C_tun, the record

def test_ctun_itun_is_the_mean_of_absolute_values():
    # |+6| + |-2| + |+1| = 9 pA over 3 states: 3 pA (the signed mean would be 1.667 pA)
    g = gate([("A", 6e-12), ("B", -2e-12), ("C", 1e-12)])
    assert g.i_tun_A == pytest.approx(3e-12, rel=1e-12)


def test_ctun_c_plus_ctun_is_c_plus_ctun():
    g = gate(DLHQ_D, c=2.75e-15)
    assert g.c_F == 2.75e-15
    assert g.c_plus_ctun_F == 2.75e-15 + g.c_tun_F
    assert g.c_plus_ctun_F == pytest.approx(2.75e-15 + 0.7179e-21, rel=1e-9)
    assert g.t_r_s == T_R


def test_ctun_record_has_exactly_the_fields():
    g = gate(DLHQ_D)
    rec = g.record()
    assert list(rec) == ["pin", "i_tun_A", "i_max_A", "i_max_when", "i_min_A", "i_min_when", "c_tun_F",
                         "t_r_s", "c_F", "c_plus_ctun_F", "n_states"]
    assert rec["pin"] == "D"
    assert (rec["i_max_A"], rec["i_max_when"]) == (I_HI, W_HI)
    assert (rec["i_min_A"], rec["i_min_when"]) == (I_LO, W_LO)
    assert rec["c_tun_F"] == g.c_tun_F
    assert rec["n_states"] == 4


# ---------------------------------------------------------------- missing or garbled input

@pytest.mark.parametrize("currents,match", [
    ([], "no state"),
    ([("A", 1e-12), ("B", math.nan)], "B.*not finite"),
    ([("A", 1e-12), ("B", math.inf)], "B.*not finite"),
    ([("A", 1e-12), ("B", "x")], "B.*not a number"),
    ([("A", 1e-12), ("A", 2e-12)], "A is given twice"),
    ([("A", 1e-12), ("", 2e-12)], "no when"),
    ([("A", 1e-12), (2e-12,)], "not a .when, current. pair"),
])
def test_ctun_garbled_currents_fail(currents, match):
    with pytest.raises(MeasureError, match=match):
        gate(currents)


@pytest.mark.parametrize("kw,match", [
    ({"vdd": 0.0}, "VDD"),
    ({"vdd": -1.2}, "VDD"),
    ({"vdd": math.nan}, "VDD"),
    ({"t_r": 0.0}, "t_r"),
    ({"t_r": -31e-12}, "t_r"),
    ({"c": 0.0}, "capacitance"),
    ({"c": -1e-15}, "capacitance"),
    ({"c": math.nan}, "capacitance"),
    ({"c": math.inf}, "capacitance"),
])
def test_ctun_bad_vdd_ramp_or_capacitance_fails(kw, match):
    with pytest.raises(MeasureError, match=match):
        gate(DLHQ_D, **kw)


@pytest.mark.parametrize("kw", [{"vdd": 1e-300}, {"t_r": 1e-300}, {"c": 1e-300}])
def test_ctun_just_past_zero_is_accepted(kw):
    assert gate(DLHQ_D, **kw).n_states == 4


def test_ctun_empty_pin_name_fails():
    with pytest.raises(MeasureError, match="pin name"):
        measure.pin_gate("", DLHQ_D, VDD, T_R, C)


@pytest.mark.parametrize("args,match", [
    ((I_HI, I_LO, 0.0, T_R), "VDD"),
    ((I_HI, I_LO, VDD, 0.0), "t_r"),
    ((math.nan, I_LO, VDD, T_R), "I_max"),
    ((I_HI, math.nan, VDD, T_R), "I_min"),
])
def test_ctun_function_bad_input_fails(args, match):
    with pytest.raises(MeasureError, match=match):
        measure.c_tun(*args)


# ---------------------------------------------------------------- transistor_power

V4 = {"d": 1.2, "g": 0.0, "s": 0.0, "b": 0.0}


def test_ctun_transistor_power_four_terminals():
    # an nMOS with its body off ground, so that every terminal counts:
    # d 1.2 V x 10 pA + g 0.6 V x (-2 pA) + s 0.1 V x (-7 pA) + b -0.2 V x (-1 pA)
    # = 12 - 1.2 - 0.7 + 0.2 = 10.3 pW
    volts = {"d": 1.2, "g": 0.6, "s": 0.1, "b": -0.2}
    currents = {"d": 10e-12, "g": -2e-12, "s": -7e-12, "b": -1e-12}
    assert measure.transistor_power(volts, currents) == pytest.approx(10.3e-12, rel=1e-12)


def test_ctun_transistor_power_source_current_by_kirchhoff():
    volts = {"d": 1.2, "g": 0.6, "s": 0.1, "b": -0.2}
    given = {"d": 10e-12, "g": -2e-12, "b": -1e-12}
    # I_s = -(10 - 2 - 1) pA = -7 pA: the same 10.3 pW as with I_s given
    assert measure.transistor_power(volts, given) == pytest.approx(10.3e-12, rel=1e-12)
    assert measure.transistor_power(volts, given) == pytest.approx(
        measure.transistor_power(volts, {**given, "s": -7e-12}), rel=1e-12)


@pytest.mark.parametrize("missing", ["d", "g", "s", "b"])
def test_ctun_transistor_power_missing_voltage_fails(missing):
    volts = {k: v for k, v in V4.items() if k != missing}
    with pytest.raises(MeasureError, match=f"no voltage for terminal {missing}"):
        measure.transistor_power(volts, {"d": 1e-12, "g": 0.0, "b": 0.0})


@pytest.mark.parametrize("missing", ["d", "g", "b"])
def test_ctun_transistor_power_missing_current_fails(missing):
    currents = {k: 1e-12 for k in ("d", "g", "b") if k != missing}
    with pytest.raises(MeasureError, match=f"no current for terminal {missing}"):
        measure.transistor_power(V4, currents)


@pytest.mark.parametrize("volts,currents,match", [
    ({**V4, "g": math.nan}, {"d": 1e-12, "g": 0.0, "b": 0.0}, "voltage of terminal g"),
    (V4, {"d": math.inf, "g": 0.0, "b": 0.0}, "terminal d"),
    (V4, {"d": 1e-12, "g": 0.0, "b": 0.0, "s": math.nan}, "terminal s"),
    (V4, {"d": 1e-12, "g": 0.0, "b": 0.0, "x": 1e-12}, "unknown terminal: x"),
])
def test_ctun_transistor_power_garbled_input_fails(volts, currents, match):
    with pytest.raises(MeasureError, match=match):
        measure.transistor_power(volts, currents)


# ---------------------------------------------------------------- dominant

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_ctun_dominant_unequal_values_in_both_orders(order):
    p = [("XM1", 2e-12), ("XM2", 5e-12), ("XM3", 3e-12)]
    p = dict(p if order == "forward" else p[::-1])
    name, share = measure.dominant(p, 10e-12)
    assert name == "XM2"
    assert share == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_ctun_dominant_tie_takes_the_first(order):
    p = [("XM1", 4e-12), ("XM2", 4e-12), ("XM3", 1e-12)]
    p = p if order == "forward" else p[::-1]
    name, share = measure.dominant(dict(p), 8e-12)
    assert name == ("XM1" if order == "forward" else "XM2")
    assert share == pytest.approx(0.5, rel=1e-12)


def test_ctun_dominant_empty_fails():
    with pytest.raises(MeasureError, match="no transistor"):
        measure.dominant({}, 1e-12)


@pytest.mark.parametrize("total", [0.0, -1e-12, math.nan])
def test_ctun_dominant_total_not_positive_fails(total):
    with pytest.raises(MeasureError, match="total power"):
        measure.dominant({"XM1": 1e-12}, total)


def test_ctun_dominant_non_finite_power_fails():
    with pytest.raises(MeasureError, match="XM2"):
        measure.dominant({"XM1": 1e-12, "XM2": math.nan}, 1e-12)
