"""measure.py: time-weighted means, the settling rule, state leakage, pin capacitance, rail checks."""
from __future__ import annotations

import math

import numpy as np
import pytest

from inputleaksheet import measure
from inputleaksheet.measure import MeasureError

REL = 0.01            # spec/bounds.toml [settle] tenths_agree_rel
P0 = 300e-12          # a settled state leakage, 300 pW
T0 = 2e-9             # end of the initialising sequence: the hold starts here
HOLD = 5e-6           # spec/bounds.toml [settle] min_hold_s


# ---------------------------------------------------------------- time_integral, time_mean

# a non-uniform grid (ns) and values (pA); window [0.5 ns, 5 ns] with both ends between points
T = np.array([0.0, 1.0, 3.0, 4.0, 7.0]) * 1e-9
Y = np.array([0.0, 2.0, 2.0, 6.0, 0.0]) * 1e-12


def test_time_integral_against_a_hand_calculation():
    # y(0.5 ns) = 1 pA, y(5 ns) = 6 - 6/3 = 4 pA
    # [0.5, 1]: 1.5 pA x 0.5 ns; [1, 3]: 2 pA x 2 ns; [3, 4]: 4 pA x 1 ns; [4, 5]: 5 pA x 1 ns
    want = (0.75 + 4.0 + 4.0 + 5.0) * 1e-21
    assert measure.time_integral(T, Y, 0.5e-9, 5e-9) == pytest.approx(want, rel=1e-12)
    assert measure.time_mean(T, Y, 0.5e-9, 5e-9) == pytest.approx(want / 4.5e-9, rel=1e-12)


def test_time_integral_inside_one_step():
    # [3.25 ns, 3.75 ns] lies between two points: y = 3 pA .. 5 pA, mean 4 pA
    assert measure.time_mean(T, Y, 3.25e-9, 3.75e-9) == pytest.approx(4e-12, rel=1e-12)


def test_time_integral_over_the_whole_vector():
    want = (1.0 + 4.0 + 4.0 + 9.0) * 1e-21
    assert measure.time_integral(T, Y, 0.0, 7e-9) == pytest.approx(want, rel=1e-12)


def test_window_end_a_rounding_past_the_last_point_is_accepted():
    assert measure.time_integral(T, Y, 4e-9, 7e-9 * (1 + 1e-12)) == pytest.approx(9e-21, rel=1e-9)


@pytest.mark.parametrize("t0,t1", [(-1e-9, 5e-9), (0.5e-9, 7.5e-9), (8e-9, 9e-9), (5e-9, 5e-9), (5e-9, 1e-9)])
def test_window_outside_the_vector_fails(t0, t1):
    with pytest.raises(MeasureError, match="window"):
        measure.time_integral(T, Y, t0, t1)


def test_time_going_backwards_fails():
    with pytest.raises(MeasureError, match="increasing"):
        measure.time_integral(np.array([0.0, 2e-9, 1e-9, 3e-9]), np.zeros(4), 0.0, 3e-9)


@pytest.mark.parametrize("t,y", [(np.arange(3.0), np.arange(4.0)), (np.array([0.0]), np.array([1.0]))])
def test_vectors_of_wrong_shape_fail(t, y):
    with pytest.raises(MeasureError):
        measure.time_integral(t, y, 0.0, 1.0)


# ---------------------------------------------------------------- the settling rule

def hold_grid(n=20001):
    return np.linspace(T0, T0 + HOLD, n)


def tail_of(y, t=None, rel=REL):
    t = hold_grid() if t is None else t
    return measure.tail(t, y, T0, T0 + HOLD, rel)


def excess_tenth(a_rel: float, tau: float, k: int) -> float:
    """Mean excess over the k-th tenth (k = 8, 9, 10) of a decay a_rel * exp(-(t - T0)/tau)."""
    a, b = (k - 1) * HOLD / 10, k * HOLD / 10
    return a_rel * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)


def exp_tail(a_rel: float, tau: float):
    t = hold_grid()
    return P0 * (1 + a_rel * np.exp(-(t - T0) / tau))


def test_flat_tail_is_settled():
    tl = tail_of(np.full(20001, P0))
    assert tl.settled
    assert tl.agree < 1e-12 and tl.remaining < 1e-12
    assert tl.means == pytest.approx([P0] * 3, rel=1e-12)


def test_fast_decay_is_settled():
    # 27% excess decaying with 0.2 us: nothing left after 3.5 us
    tl = tail_of(exp_tail(0.27, 0.2e-6))
    assert tl.settled
    assert tl.remaining < 1e-6


def tenths_tail(m8: float, m9: float, m10: float):
    """A piecewise-linear tail whose last three tenth means are m8, m9, m10 (relative to P0).

    Knots at each tenth edge (value 1) and at its middle (value 2m - 1): the trapezoid rule is exact.
    """
    edges = [T0 + HOLD * k / 10 for k in range(7, 11)]
    t = [T0]
    y = [1.0]
    for a, b, m in zip(edges, edges[1:], (m8, m9, m10)):
        t += [a, 0.5 * (a + b), b]
        y += [1.0, 2 * m - 1, 1.0]
    t, idx = np.unique(np.array(t), return_index=True)
    return t, P0 * np.array(y)[idx]


def test_tenths_agree_just_past_the_bound_is_not_settled():
    # m8 -> m9 -> m10 decays by r = 0.1 a tenth: the drift still to come is small (0.11%)
    t, y = tenths_tail(1.0 + 0.0101 + 0.101, 1.0101, 1.0)
    tl = measure.tail(t, y, T0, T0 + HOLD, REL)
    assert tl.agree == pytest.approx(0.0101, rel=1e-9)
    assert tl.remaining == pytest.approx(0.0101 * 0.1 / 0.9, rel=1e-6)
    assert not tl.settled


def test_tenths_agree_just_inside_the_bound_is_settled():
    t, y = tenths_tail(1.0 + 0.0099 + 0.099, 1.0099, 1.0)
    tl = measure.tail(t, y, T0, T0 + HOLD, REL)
    assert tl.agree == pytest.approx(0.0099, rel=1e-9)
    assert tl.settled


def test_tenths_that_do_not_drift_one_way_count_their_last_step():
    # m8 = m10, m9 above: r = -1, the drift to come is |d2|
    t, y = tenths_tail(1.0, 1.005, 1.0)
    tl = measure.tail(t, y, T0, T0 + HOLD, REL)
    assert tl.remaining == pytest.approx(tl.agree, rel=1e-12)
    assert tl.agree == pytest.approx(0.005, rel=1e-9)
    assert tl.settled


def test_second_review_case_3_is_not_settled():
    # 27% excess at the start of the hold, 20 us time constant, 5 us hold
    tl = tail_of(exp_tail(0.27, 20e-6))
    m8, m9, m10 = (m / P0 - 1 for m in tl.means)
    assert m9 == pytest.approx(0.218, abs=0.0005)          # 21.8% above final
    assert m10 == pytest.approx(0.213, abs=0.0005)         # 21.3% above final
    assert tl.agree < 0.005                                # the last two tenths agree within 0.5%
    assert tl.remaining > REL
    assert not tl.settled


@pytest.mark.parametrize("left,settled", [(0.0101, False), (0.0099, True)])
def test_extrapolated_drift_at_the_bound(left, settled):
    # tau = 1 us: r = exp(-0.5) a tenth, below the cap; the tenths agree within 0.65%.
    # For an exponential the extrapolation d2 * r / (1 - r) is the excess of the last tenth itself.
    tau = 1e-6
    e10 = left / (1 - left)                                # excess over P0 that leaves `left` of m10
    a_rel = e10 / excess_tenth(1.0, tau, 10)
    tl = tail_of(exp_tail(a_rel, tau))
    assert tl.agree < 0.0066
    assert tl.remaining == pytest.approx(e10 / (1 + e10), rel=1e-4)
    assert tl.settled is settled


def test_slow_decay_with_drift_far_above_the_bound_is_not_settled():
    # 20 us time constant, 5 us hold, last tenth 4.0% above final: 3.8% of it still to come
    tau = 20e-6
    a_rel = 0.04 / excess_tenth(1.0, tau, 10)
    tl = tail_of(exp_tail(a_rel, tau))
    assert tl.agree < 0.002
    assert not tl.settled


@pytest.mark.parametrize("agree,settled", [(0.9e-4, True), (1.1e-4, False), (0.009, False)])
def test_linear_drift_is_not_settled_above_the_decks_reltol(agree, settled):
    # a drift that does not slow down (r = 1) has no end in sight, unless a tenth moves by less than
    # the decks' reltol (1e-4), which is numerical and not drift
    t = hold_grid()
    slope = agree / (HOLD / 10)                           # per second, relative to the last tenth's mean
    y = P0 * (1 - slope * (t - (T0 + 0.95 * HOLD)))
    tl = measure.tail(t, y, T0, T0 + HOLD, REL)
    assert tl.agree == pytest.approx(agree, rel=1e-6)
    if settled:
        assert tl.remaining == pytest.approx(tl.agree, rel=1e-9)
    else:
        assert tl.remaining is None and tl.drift == "not slowing" and tl.worst == float("inf")
    assert tl.settled is settled


def test_accelerating_drift_is_not_settled():
    t = hold_grid()
    y = P0 * (1 + 20.0 * ((t - T0) / HOLD) ** 2 * 1e-3)    # r > 1
    tl = measure.tail(t, y, T0, T0 + HOLD, REL)
    d1, d2 = tl.means[1] - tl.means[0], tl.means[2] - tl.means[1]
    assert d2 / d1 > 1
    assert tl.agree < REL
    assert tl.remaining is None and tl.drift == "not slowing"
    assert not tl.settled


def test_noise_rel_is_the_decks_reltol():
    import re
    from inputleaksheet import decks
    for name in ("settle.sp", "bank_op.sp", "pincap.sp"):
        found = re.findall(r"reltol=(\S+)", decks.template(name))
        assert found and all(float(v) == measure.NOISE_REL for v in found), name


def test_noisy_flat_tail_is_settled():
    rng = np.random.default_rng(7)
    tl = tail_of(P0 * (1 + 0.01 * rng.standard_normal(20001)))   # 1% noise a point
    assert tl.agree < 0.001
    assert tl.settled


def test_noisy_drifting_tail_is_not_settled():
    # 1% noise a point on a drift of 0.5% a tenth: the tenths agree within 1%, the drift goes on
    rng = np.random.default_rng(7)
    t = hold_grid()
    y = P0 * (1 + 0.05 * (T0 + HOLD - t) / HOLD + 0.01 * rng.standard_normal(t.size))
    tl = measure.tail(t, y, T0, T0 + HOLD, REL)
    assert tl.agree < REL
    assert tl.remaining > REL
    assert not tl.settled


def test_empty_hold_fails():
    with pytest.raises(MeasureError, match="hold"):
        measure.tail(hold_grid(), np.full(20001, P0), T0 + HOLD, T0 + HOLD, REL)


def test_zero_tail_fails():
    with pytest.raises(MeasureError, match="zero"):
        tail_of(np.zeros(20001))


# ---------------------------------------------------------------- the rule on nodes (finding 11)

VDD = 1.2


def node_tenths(m8: float, m9: float, m10: float, base: float = 0.6):
    """A node voltage whose last three tenth means are base + m8, m9, m10 (V), on the knots of tenths_tail."""
    t, y = tenths_tail(1.0 + m8, 1.0 + m9, 1.0 + m10)
    return t, base + (y / P0 - 1.0)


def test_node_rule_measures_drift_against_vdd():
    # a node near 0 V moving by 5 mV a tenth: 0.42% of VDD, not 100% of its own value
    t, v = node_tenths(0.010, 0.005, 0.0, base=0.0)
    tl = measure.tail(t, v, T0, T0 + HOLD, REL, ref=VDD)
    assert tl.agree == pytest.approx(0.005 / VDD, rel=1e-9)


@pytest.mark.parametrize("step_V, settled", [(0.0119, True), (0.0121, False)])
def test_node_drift_just_inside_and_just_past_the_bound(step_V, settled):
    # the last tenth moves by 11.9 mV or 12.1 mV against a bound of 1% of 1.2 V = 12 mV; the tenth
    # before moved 10 times as much, so the drift still to come is a ninth of the last step
    t, v = node_tenths(step_V * 11, step_V, 0.0)
    tl = measure.tail(t, v, T0, T0 + HOLD, REL, ref=VDD)
    assert tl.agree == pytest.approx(step_V / VDD, rel=1e-9)
    assert tl.remaining == pytest.approx(step_V / VDD / 9, rel=1e-6)
    assert tl.settled is settled


def test_node_reference_must_be_positive():
    t, v = node_tenths(0.0, 0.0, 0.0)
    for ref in (0.0, -1.2, float("nan")):
        with pytest.raises(MeasureError, match="reference"):
            measure.tail(t, v, T0, T0 + HOLD, REL, ref=ref)


def test_node_that_drifts_while_the_power_is_flat_is_not_settled():
    t, v = node_tenths(0.060, 0.040, 0.020)          # 20 mV a tenth, not slowing down
    power = np.full(len(t), P0)
    rule = measure.settling(t, power, {"x1.net4": v, "q": np.full(len(t), VDD)}, T0, T0 + HOLD, REL, VDD)
    assert rule.power.settled
    assert not rule.settled
    assert rule.node == "x1.net4"
    assert rule.node_tail.agree == pytest.approx(0.020 / VDD, rel=1e-9)


def test_flat_power_and_flat_nodes_are_settled():
    t, v = node_tenths(0.0, 0.0, 0.0)
    rule = measure.settling(t, np.full(len(t), P0), {"x1.net4": v}, T0, T0 + HOLD, REL, VDD)
    assert rule.settled and rule.power.settled and rule.node_tail.settled


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_settling_names_the_node_that_drifts_most_in_either_order(order):
    # both halve their step each tenth; node a moves 3 mV in the last tenth (settled), node b 18 mV
    # (1.5% of VDD: not): b is named whatever the order
    ta, va = node_tenths(0.009, 0.003, 0.0)
    _, vb = node_tenths(0.054, 0.018, 0.0)
    nodes = {"a": va, "b": vb}
    rule = measure.settling(ta, np.full(len(ta), P0), {k: nodes[k] for k in order}, T0, T0 + HOLD, REL, VDD)
    assert rule.node == "b"
    assert not rule.settled


def test_a_drifting_power_with_settled_nodes_is_not_settled():
    t, y = tenths_tail(1.06, 1.04, 1.02)
    t2, v = node_tenths(0.0, 0.0, 0.0)
    assert np.array_equal(t, t2)
    rule = measure.settling(t, y, {"q": v}, T0, T0 + HOLD, REL, VDD)
    assert rule.node_tail.settled and not rule.power.settled and not rule.settled


# ---------------------------------------------------------------- state leakage and bounds

def test_state_power_against_a_hand_sum():
    # 1.2 V x 300 pA + 1.2 V x 10 pA + 0 V x (-13 pA) = 372 pW
    p = measure.state_power(1.2, 300e-12, {"D": (1.2, 10e-12), "GATE": (0.0, -13e-12)})
    assert p == pytest.approx(372e-12, rel=1e-12)


def test_state_power_counts_a_negative_pin_current():
    # a high pin that takes current out of the cell lowers the power: 1.2 x (300 - 20) pA
    p = measure.state_power(1.2, 300e-12, {"D": (1.2, -20e-12)})
    assert p == pytest.approx(336e-12, rel=1e-12)


@pytest.mark.parametrize("a,ok", [(105.1, False), (104.9, True), (94.9, False), (95.1, True)])
def test_within_relative_part(a, ok):
    # b = 100 pA: 5% is 5 pA, above the 1 pA absolute part
    assert measure.within(a * 1e-12, 100e-12, 0.05, 1e-12) is ok


@pytest.mark.parametrize("a,ok", [(11.01, False), (10.99, True), (8.99, False), (9.01, True)])
def test_within_absolute_part(a, ok):
    # b = 10 pA: 5% is 0.5 pA, below the 1 pA absolute part
    assert measure.within(a * 1e-12, 10e-12, 0.05, 1e-12) is ok


def test_within_is_relative_to_the_second_value():
    # 4.9 pA apart: inside 5% of 99.9 pA (4.995 pA), outside 5% of 95 pA (4.75 pA)
    assert measure.within(95e-12, 99.9e-12, 0.05, 0.0)
    assert not measure.within(99.9e-12, 95e-12, 0.05, 0.0)


# ---------------------------------------------------------------- pin capacitance

VDD = 1.2
RAMP = 31e-12
WINDOW = 2e-9
BEFORE = WINDOW / 10
T_RISE = 10e-9
T_FALL = T_RISE + RAMP + WINDOW
T_STOP = T_FALL + RAMP + WINDOW
BASE = 2e-12                  # 2 pA of gate leakage at the pin


def pin_current(c_rise: float, c_fall: float, post_rise: float = 0.0, post_fall: float = 0.0):
    """A pA baseline; over each ramp a flat current carrying c*VDD, and after it a triangle 0.4 ns wide
    carrying post*VDD (negative on the falling ramp); knots on a 1 ps grid."""
    t = np.arange(0, round(T_STOP * 1e12) + 1) * 1e-12
    i = np.full(t.size, BASE)
    for start, q, qp in ((T_RISE, c_rise * VDD, post_rise * VDD), (T_FALL, -c_fall * VDD, -post_fall * VDD)):
        top = start + RAMP
        i += np.where((t > start + 0.5e-12) & (t < top - 0.5e-12), q / (RAMP - 1e-12), 0.0)
        i += np.interp(t, [top, top + 0.2e-9, top + 0.4e-9], [0.0, qp / 0.2e-9, 0.0], left=0.0, right=0.0)
    return t, i


def charge(t, i):
    return measure.pin_charge(t, i, VDD, T_RISE, T_FALL, RAMP, RAMP, WINDOW, BEFORE)


def test_pin_charge_gives_C_from_the_ramp_and_the_post_ramp_charge_apart():
    t, i = pin_current(3.0e-15, 2.5e-15, 1.0e-15, 0.8e-15)
    ch = charge(t, i)
    print(f"C rise {ch.c_rise * 1e15:.6f} fF, fall {ch.c_fall * 1e15:.6f} fF; post-ramp rise "
          f"{ch.post_rise * 1e15:.6f} fF, fall {ch.post_fall * 1e15:.6f} fF")
    assert ch.q_rise == pytest.approx(3.6e-15, rel=1e-3)          # 3 fF x 1.2 V
    assert ch.q_fall == pytest.approx(-3.0e-15, rel=1e-3)
    assert ch.c_rise == pytest.approx(3.0e-15, rel=1e-3)
    assert ch.c_fall == pytest.approx(2.5e-15, rel=1e-3)
    assert ch.post_rise == pytest.approx(1.0e-15, rel=1e-3)
    assert ch.post_fall == pytest.approx(0.8e-15, rel=1e-3)


def test_pin_charge_subtracts_the_baseline():
    # 50 pA more over the whole run is 1.6 aC over a ramp and 0.1 fC over a window: none of it in C
    t, i = pin_current(3.0e-15, 2.5e-15, 1.0e-15, 0.8e-15)
    a = charge(t, i)
    b = charge(t, i + 50e-12)
    for k in ("c_rise", "c_fall", "post_rise", "post_fall"):
        assert getattr(b, k) == pytest.approx(getattr(a, k), rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_charge_window_ends_at_the_ramps_end(edge):
    """A pulse of 0.5 fC ending 1 ps before the ramp's end counts in C; the same pulse starting 1 ps after
    it counts in the post-ramp charge and not in C."""
    q = 0.5e-15
    start = T_RISE if edge == "rise" else T_FALL
    top = start + RAMP
    sign = 1 if edge == "rise" else -1
    t, i = pin_current(3.0e-15, 2.5e-15)
    got = {}
    for where, (a, b) in (("inside", (top - 3e-12, top - 1e-12)), ("past", (top + 1e-12, top + 3e-12))):
        pulse = np.interp(t, [a, 0.5 * (a + b), b], [0.0, sign * 2 * q / (b - a), 0.0], left=0.0, right=0.0)
        got[where] = charge(t, i + pulse)
    base = charge(t, i)
    c, post = f"c_{edge}", f"post_{edge}"
    for where, ch in got.items():
        print(f"{edge}, pulse {where} the ramp's end: C {getattr(ch, c) * 1e15:.6f} fF, post-ramp "
              f"{getattr(ch, post) * 1e15:.6f} fF")
    assert getattr(got["inside"], c) - getattr(base, c) == pytest.approx(q / VDD, rel=1e-6)
    assert getattr(got["inside"], post) == pytest.approx(getattr(base, post), abs=1e-21)
    assert getattr(got["past"], c) == pytest.approx(getattr(base, c), rel=1e-12)
    assert getattr(got["past"], post) - getattr(base, post) == pytest.approx(q / VDD, rel=1e-3)


@pytest.mark.parametrize("c_rise,c_fall", [(-3.0e-15, 2.5e-15), (3.0e-15, -2.5e-15)])
def test_pin_charge_of_the_wrong_sign_fails(c_rise, c_fall):
    t, i = pin_current(c_rise, c_fall)
    with pytest.raises(MeasureError, match="sign"):
        charge(t, i)


def test_pin_charge_window_past_the_run_fails():
    t, i = pin_current(3.0e-15, 2.5e-15)
    with pytest.raises(MeasureError, match="window"):
        measure.pin_charge(t, i, VDD, T_RISE, T_FALL, RAMP, RAMP, 2 * WINDOW, BEFORE)


def test_pin_charge_of_a_ramp_of_no_length_fails():
    t, i = pin_current(3.0e-15, 2.5e-15)
    with pytest.raises(MeasureError, match="must be above 0"):
        measure.pin_charge(t, i, VDD, T_RISE, T_FALL, 0.0, RAMP, WINDOW, BEFORE)


@pytest.mark.parametrize("order", [1, -1])
def test_summarise_capacitance_ranges(order):
    """Rise and fall are the means of the first slew's side states; the ranges the least and greatest of
    every side state and slew, in either order of the values."""
    rise = [3.1e-15, 2.9e-15, 3.4e-15][::order]
    fall = [2.2e-15, 2.6e-15][::order]
    rise_all = (rise + [3.7e-15, 2.8e-15])[::order]
    fall_all = (fall + [2.1e-15, 2.9e-15])[::order]
    s = measure.summarise_capacitance(rise, fall, rise_all, fall_all)
    assert s["rise_capacitance_range"] == [2.8e-15, 3.7e-15]
    assert s["fall_capacitance_range"] == [2.1e-15, 2.9e-15]
    assert s["rise_capacitance"] == pytest.approx(3.1333333e-15, rel=1e-7)
    assert s["fall_capacitance"] == pytest.approx(2.4e-15, rel=1e-12)
    assert s["capacitance"] == pytest.approx(0.5 * (3.1333333e-15 + 2.4e-15), rel=1e-7)
    alone = measure.summarise_capacitance(rise, fall)
    assert alone["rise_capacitance_range"] == [2.9e-15, 3.4e-15]


def test_summarise_capacitance_without_side_states_fails():
    with pytest.raises(MeasureError):
        measure.summarise_capacitance([], [2e-15])
    with pytest.raises(MeasureError):
        measure.summarise_capacitance([2e-15], [])
    with pytest.raises(MeasureError):
        measure.summarise_capacitance([2e-15], [2e-15], [], [2e-15])


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -1e-15])
def test_summarise_capacitance_of_a_garbled_value_fails(bad):
    with pytest.raises(MeasureError, match="not a finite number above 0"):
        measure.summarise_capacitance([2e-15], [2e-15], [2e-15, bad], [2e-15])


# ---------------------------------------------------------------- rails

@pytest.mark.parametrize("v,level,bad", [(1.2 - 0.121, 1, True), (1.2 - 0.119, 1, False),
                                         (0.121, 0, True), (0.119, 0, False),
                                         (1.3, 1, False), (-0.121, 0, True)])
def test_rail_check_at_10_percent_of_vdd(v, level, bad):
    got = measure.rail_check({"q": v}, {"q": level}, 1.2)
    assert (len(got) == 1) is bad
    if bad:
        assert got[0].startswith("q = ")


def test_rail_check_names_every_node_off_its_rail():
    got = measure.rail_check({"q": 0.6, "q_n": 1.19, "x1.qint": 0.5}, {"q": 1, "q_n": 1, "x1.qint": 0}, 1.2)
    assert [g.split(" ")[0] for g in got] == ["q", "x1.qint"]


# ---------------------------------------------------------------- a hold whose drift does not slow

class WrittenOutRunner:
    """A runner whose settle decks return written-out plots: the first hold's I(VDD) drifts faster and
    faster (about 1% over its last tenth, never slowing), every later hold is flat; nodes sit at their
    rails."""

    def __init__(self, cf, sub, state, vdd):
        self.cf, self.sub, self.state, self.vdd = cf, sub, state, vdd
        self.decks = []

    def plan(self, n):
        pass

    def key(self, deck):
        return f"{len(self.decks):064x}"

    def run(self, deck):
        from inputleaksheet import decks
        from inputleaksheet.raw import Plot
        self.decks.append(deck)
        t = np.linspace(0.0, deck.tstop, 4001)
        data = {"time": t}
        drift = 0.05 if len(self.decks) == 1 else 0.0
        data["i(vdd)"] = -300e-12 * (1 + drift * (t / deck.tstop) ** 2)
        data["i(vss)"] = 300e-12 * np.ones_like(t)
        for p in self.cf.inputs:
            data[f"i({decks.source_name(p).lower()})"] = np.full_like(t, 10e-12)
        levels = self.cf.output_levels(self.state.stored, self.state.vector)
        for p in self.cf.ports:
            level = levels.get(p, dict(zip(self.cf.inputs, self.state.vector)).get(p, 0))
            data[f"v({decks.node(p)})"] = np.full_like(t, level * self.vdd)
        for n in self.sub.internal_nets:
            data[f"v(x1.{n.lower()})"] = np.full_like(t, 0.0)
        return [Plot("written out", "Transient Analysis", False, list(data), data)]


def test_a_hold_whose_drift_does_not_slow_is_doubled_and_kept_in_finite_figures():
    """The ff corner's settle runs met drifts that do not slow down: the hold is doubled, its history says
    "not slowing" with no infinite figure, the record saves as JSON, and the doubled deck's progress line
    names its hold."""
    import json
    from inputleaksheet import cells as cellsmod
    from inputleaksheet import decks, sim
    from inputleaksheet import kit as kitmod
    kit = kitmod.open_kit("ihp-sg13g2")
    cf = cellsmod.load_cells(None, kit)["sg13g2_dlhq_1"]
    sub = kitmod.read_subckt(kit.stdcell_spice, cf.name)
    corner = decks.Corner(kit, "mos_ff", "ff", 1.32, -40.0)
    state = cf.state_by_when("!D&!GATE&!Q")
    runner = WrittenOutRunner(cf, sub, state, corner.vdd)
    got = sim.settle_state(runner, corner, cf, sub, state, sim.Bounds(5e-6, 0.01, 4))
    first, last = got["history"]
    print(first, last, [d.label for d in runner.decks], sep="\n")
    assert got["doublings"] == 1 and got["hold_s"] == 2 * decks.FIRST_HOLD_S
    assert first["remaining"] is None and first["drift"] == "not slowing" and first["agree"] < 0.01
    assert last["remaining"] is not None and last["drift"].endswith("% to come")
    json.dumps(got, allow_nan=False)
    assert [d.label for d in runner.decks] == ["sg13g2_dlhq_1 state 0x00 settle",
                                               "sg13g2_dlhq_1 state 0x00 settle (hold 640 us)"]


# ---------------------------------------------------------------- pulse widths: taken and kept

def _trace(points):
    t = np.array([p[0] for p in points])
    return t, np.array([p[1] for p in points])


@pytest.mark.parametrize("level, trace, passed", [
    (1, [(0, 0.0), (1e-10, 0.0), (2e-10, 1.2), (2e-9, 1.2)], True),
    (0, [(0, 1.2), (1e-10, 1.2), (2e-10, 0.0), (2e-9, 0.0)], True),
    # just inside and just past rail_rel (10% of 1.2 V is 0.12 V) at the end
    (1, [(0, 0.0), (1e-10, 1.0801), (2e-9, 1.0801)], True),
    (1, [(0, 0.0), (1e-10, 1.0799), (2e-9, 1.0799)], False),
    (0, [(0, 1.2), (1e-10, 0.1199), (2e-9, 0.1199)], True),
    (0, [(0, 1.2), (1e-10, 0.1201), (2e-9, 0.1201)], False),
    # taken, then lost: the feedback of a too short pulse gives the old bit back
    (1, [(0, 0.0), (1e-10, 1.2), (3e-10, 1.2), (5e-10, 0.0), (2e-9, 0.0)], False),
    # taken, dipped just past the band, taken again: a value left counts as lost
    (1, [(0, 0.0), (1e-10, 1.2), (3e-10, 1.05), (5e-10, 1.2), (2e-9, 1.2)], False),
    # a late arrival that still ends in the band passes
    (1, [(0, 0.0), (1.5e-9, 0.3), (1.9e-9, 1.15), (2e-9, 1.19)], True),
])
def test_taken_and_kept(level, trace, passed):
    t, v = _trace(trace)
    ok, why = measure.taken_and_kept(t, v, level, 1.2, 0.10)
    print(f"level {level}: {'pass' if ok else 'fail'}: {why}")
    assert ok is passed


def test_taken_and_kept_counts_only_after_its_start():
    """An output already at the level before `after` must take it again after it."""
    t, v = _trace([(0, 1.2), (1e-10, 1.2), (2e-10, 0.6), (2e-9, 0.6)])
    assert measure.taken_and_kept(t, v, 1, 1.2, 0.10, after=0.0)[0] is False
    t, v = _trace([(0, 1.2), (1e-10, 1.2), (2e-9, 1.2)])
    assert measure.taken_and_kept(t, v, 1, 1.2, 0.10, after=1.5e-10)[0] is True


@pytest.mark.parametrize("t, v", [
    (np.array([0.0, 1e-9]), np.array([0.0, np.nan])),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.2])),
    (np.array([0.0]), np.array([0.0])),
])
def test_taken_and_kept_garbled_trace_fails(t, v):
    with pytest.raises(measure.MeasureError):
        measure.taken_and_kept(t, v, 1, 1.2, 0.10)


@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("width", [50e-12, 31e-12, 20e-12, 400e-12])
def test_pulse_points_cross_half_the_rail_a_width_apart(level, width):
    """Each pulse's 50% crossings lie `width` apart, a narrow one included, and a pulse narrower than its
    ramp peaks below the rail (by the share width / ramp of the half swing)."""
    ramp, vdd, t0 = 31e-12, 1.2, 1e-10
    t, v = _trace(measure.pulse_points(level, width, ramp, ramp, t0, vdd))
    assert np.all(np.diff(t) > 0)
    fine = np.linspace(0, t[-1], 200001)
    wave = np.interp(fine, t, v)
    up, down = ("rise", "fall") if level else ("fall", "rise")
    a = measure.crossing(fine, wave, vdd / 2, up)
    b = measure.crossing(fine, wave, vdd / 2, down)
    print(f"level {level}, width {width * 1e12:g} ps: crossings {a * 1e12:.3f} and {b * 1e12:.3f} ps")
    assert b - a == pytest.approx(width, abs=1e-15 * 50)
    assert a == pytest.approx(t0 + ramp / 2, abs=1e-15 * 50)
    top = v.max() if level else vdd - v.min()
    assert top == pytest.approx(vdd * min(1.0, (ramp + width) / (2 * ramp)), rel=1e-12)


@pytest.mark.parametrize("width, ramp, t0", [(0.0, 31e-12, 1e-10), (-5e-12, 31e-12, 1e-10),
                                             (50e-12, 0.0, 1e-10), (50e-12, 31e-12, 0.0)])
def test_pulse_points_refuse_a_pulse_that_cannot_be_drawn(width, ramp, t0):
    with pytest.raises(measure.MeasureError):
        measure.pulse_points(1, width, ramp, ramp, t0, 1.2)


@pytest.mark.parametrize("width", [10e-12, 60e-12])
def test_pulse_points_with_two_ramps_keep_each_edges_slope(width):
    """Unequal ramps (31 and 52 ps): the 50% crossings lie `width` apart and each edge keeps its slope."""
    r1, r2, vdd, t0 = 31e-12, 52e-12, 1.2, 1e-10
    pts = measure.pulse_points(1, width, r1, r2, t0, vdd)
    t, v = _trace(pts)
    fine = np.linspace(0, t[-1], 400001)
    wave = np.interp(fine, t, v)
    a, b = measure.crossing(fine, wave, vdd / 2, "rise"), measure.crossing(fine, wave, vdd / 2, "fall")
    assert b - a == pytest.approx(width, abs=1e-15 * 50)
    assert (v[2] - v[1]) / (t[2] - t[1]) == pytest.approx(vdd / r1, rel=1e-9)
    assert (v[-1] - v[-2]) / (t[-1] - t[-2]) == pytest.approx(-vdd / r2, rel=1e-9)
