"""The constraint search without ngspice: bisection on a known boundary, in both senses and from either
side, its widening, its count of evaluations and its limits."""
from __future__ import annotations

import math
import tomllib

import pytest

from inputleaksheet.search import Limits, SearchError, bisect

from conftest import BOUNDS_FILE

PS = 1e-12
LIMITS = Limits(resolution_s=0.5 * PS, max_steps=24)


def step_at(boundary: float, passes_above: bool = True):
    """A pass function with its boundary at `boundary`: pass at and above it (or at and below)."""
    calls = []

    def judge(x):
        calls.append(x)
        ok = x >= boundary if passes_above else x <= boundary
        return ok, "above" if x >= boundary else "below"
    judge.calls = calls
    return judge


@pytest.mark.parametrize("seed", [80 * PS, 150 * PS])
def test_a_known_boundary_is_found_within_the_resolution(seed):
    judge = step_at(108.7 * PS)
    out = bisect(judge, seed, 20 * PS, LIMITS)
    print(f"seed {seed / PS:g} ps: {out.value / PS:.3f} ps after {len(out.evaluations)} evaluations")
    assert out.value >= 108.7 * PS > out.failing
    assert out.value - out.failing < LIMITS.resolution_s
    assert [e.value for e in out.evaluations] == judge.calls
    assert all(e.passed == (e.value >= 108.7 * PS) for e in out.evaluations)


@pytest.mark.parametrize("seed", [-30 * PS, 40 * PS])
def test_a_boundary_whose_passing_side_is_below(seed):
    """A hold-like sense: the lesser values pass. The result is the greatest passing value."""
    judge = step_at(12.3 * PS, passes_above=False)
    out = bisect(judge, seed, 10 * PS, LIMITS, passes_above=False)
    assert out.value <= 12.3 * PS < out.failing
    assert out.failing - out.value < LIMITS.resolution_s


def test_a_negative_boundary_is_found_negative():
    out = bisect(step_at(-47.2 * PS), 0.0, 10 * PS, LIMITS)
    print(f"{out.value / PS:.3f} ps")
    assert -47.2 * PS <= out.value < -46.7 * PS


def test_a_bracket_that_does_not_bracket_widens_counted():
    """From 100 ps with a 1 ps step the search doubles its move until it passes 1 ns: 100, 101, 103, 107,
    115, 131, 163, 227, 355, 611, 1123 ps; each move counts."""
    judge = step_at(1000 * PS)
    out = bisect(judge, 100 * PS, 1 * PS, LIMITS)
    moves = [round(e.value / PS) for e in out.evaluations[:11]]
    assert moves == [100, 101, 103, 107, 115, 131, 163, 227, 355, 611, 1123]
    assert out.value >= 1000 * PS > out.failing


def test_widening_that_never_brackets_fails_with_its_evaluations():
    with pytest.raises(SearchError, match=r"not closed after 24 evaluations \(no value passed\)"):
        bisect(lambda x: (False, "never"), 100 * PS, 1 * PS, LIMITS)


def needed(boundary: float, seed: float, step: float) -> int:
    """The evaluations a search takes on a boundary, counted without a limit."""
    return len(bisect(step_at(boundary), seed, step, Limits(LIMITS.resolution_s, 10 ** 6)).evaluations)


def test_one_step_more_than_max_steps_fails_and_exactly_max_steps_passes():
    seed, step = 100 * PS, 1 * PS
    boundary = 1000.3 * PS
    n = needed(boundary, seed, step)
    print(f"the search needs {n} evaluations")
    out = bisect(step_at(boundary), seed, step, Limits(LIMITS.resolution_s, n))
    assert len(out.evaluations) == n
    with pytest.raises(SearchError, match=rf"not closed after {n - 1} evaluations \(bracket: pass at "):
        bisect(step_at(boundary), seed, step, Limits(LIMITS.resolution_s, n - 1))


def test_a_floor_is_evaluated_and_a_pass_there_fails_the_search():
    judge = step_at(-5 * PS)
    with pytest.raises(SearchError, match="passes at its floor 1 ps"):
        bisect(judge, 30 * PS, 10 * PS, LIMITS, floor=1 * PS)
    assert judge.calls[-1] == 1 * PS


def test_a_floor_below_the_boundary_is_only_a_move():
    out = bisect(step_at(3.2 * PS), 30 * PS, 10 * PS, LIMITS, floor=1 * PS)
    assert out.value >= 3.2 * PS > out.failing


@pytest.mark.parametrize("seed, step", [(math.nan, PS), (10 * PS, 0.0), (10 * PS, -PS), (math.inf, PS)])
def test_a_garbled_seed_or_step_fails(seed, step):
    with pytest.raises(SearchError, match="must be finite"):
        bisect(step_at(0.0), seed, step, LIMITS)


@pytest.mark.parametrize("section, match", [
    ({}, "no \\[constraints\\] section"),
    ({"constraints": {"resolution_s": 0.5e-12}}, "lacks a number"),
    ({"constraints": {"resolution_s": -1e-12, "max_steps": 24}}, "not a time above 0"),
    ({"constraints": {"resolution_s": 0.5e-12, "max_steps": 1}}, "not a count of 2 or more"),
    ({"constraints": {"resolution_s": 0.5e-12, "max_steps": 2.5}}, "not a count of 2 or more"),
])
def test_garbled_limits_fail(section, match):
    with pytest.raises(SearchError, match=match):
        Limits.of(section)


def test_limits_of_the_bounds_file():
    lim = Limits.of(tomllib.loads(BOUNDS_FILE.read_text()))
    assert (lim.resolution_s, lim.max_steps) == (0.5e-12, 24)


def test_a_known_failing_value_starts_the_bracket_and_counts():
    """Another side state's boundary failed here: the search widens upwards from it, and that
    evaluation counts among the ones made."""
    from inputleaksheet.search import Evaluation
    judge = step_at(130.2 * PS)
    known = (Evaluation(109.0 * PS, False, "another side state's boundary"),)
    out = bisect(judge, 114.0 * PS, 5 * PS, LIMITS, known=known)
    assert out.evaluations[0] == known[0] and 109.0 * PS not in judge.calls
    assert judge.calls[:2] == [114.0 * PS, 119.0 * PS]
    assert out.value >= 130.2 * PS > out.failing and out.value - out.failing < LIMITS.resolution_s


def test_known_values_on_both_sides_skip_the_widening():
    from inputleaksheet.search import Evaluation
    judge = step_at(12.0 * PS)
    known = (Evaluation(20 * PS, True), Evaluation(4 * PS, False), Evaluation(30 * PS, True))
    out = bisect(judge, 0.0, 5 * PS, LIMITS, known=known)
    assert judge.calls[0] == pytest.approx(12 * PS)        # the middle of 4 and 20 ps
    assert len(out.evaluations) == 3 + len(judge.calls)


def test_a_ceiling_is_evaluated_and_a_fail_there_fails_the_search():
    judge = step_at(50_000 * PS)
    with pytest.raises(SearchError, match="fails at its ceiling 1e\\+04 ps, so no passing value"):
        bisect(judge, 100 * PS, 25 * PS, LIMITS, ceiling=10_000 * PS)
    assert judge.calls[-1] == 10_000 * PS and len(judge.calls) < LIMITS.max_steps


def test_a_ceiling_above_the_boundary_is_only_a_move():
    out = bisect(step_at(9_990 * PS), 100 * PS, 25 * PS, LIMITS, ceiling=10_000 * PS)
    assert out.value >= 9_990 * PS > out.failing


# ---------------------------------------------------------------- the greatest over side states

from inputleaksheet.search import greatest  # noqa: E402


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_two_side_states_in_either_order_give_the_greater_boundary(order):
    """Side state 0 passes from 40.3 ps, side state 1 from 57.9 ps: either order finds 57.9 ps and names
    side state 1; the lesser one costs one evaluation when it comes second."""
    bounds = {0: 40.3 * PS, 1: 57.9 * PS}
    judges = {k: step_at(v) for k, v in bounds.items()}
    k, out, parts = greatest(order, lambda i: judges[i], lambda i: (30 * PS, 10 * PS), LIMITS)
    print(f"order {order}: side state {k}, {out.value / PS:.3f} ps, evaluations "
          + ", ".join(str(len(judges[i].calls)) for i in order))
    assert k == 1 and 57.9 * PS <= out.value < 58.4 * PS
    if order == [1, 0]:
        assert len(judges[0].calls) == 1 and parts[1].outcome is None and parts[1].tried.passed
    else:
        assert parts[1].outcome.evaluations[0].passed is False       # the known failure at 40.3 ps


def test_a_later_side_state_that_fails_is_searched_from_the_greatest_so_far():
    judges = [step_at(10 * PS), step_at(30 * PS), step_at(20 * PS)]
    k, out, parts = greatest([0, 1, 2], lambda i: judges[i], lambda i: (0.0, 5 * PS), LIMITS)
    assert k == 1 and 30 * PS <= out.value < 30.5 * PS
    assert judges[2].calls == [out.value]                   # tried once at 30 ps, passed


def test_a_search_over_no_side_state_fails():
    with pytest.raises(SearchError, match="no side state"):
        greatest([], lambda i: None, lambda i: (0.0, PS), LIMITS)


def test_a_later_side_state_is_searched_from_its_own_seed_when_that_lies_above():
    """Side state 1 fails at side state 0's boundary (about 20 ps); its own seed (41 ps, from its
    neighbours) starts its search, so it needs no widening from 20 ps."""
    judges = [step_at(20 * PS), step_at(40.2 * PS)]
    seeds = {0: (19 * PS, 2 * PS), 1: (41 * PS, 2 * PS)}
    k, out, parts = greatest([0, 1], lambda i: judges[i], lambda i: seeds[i], LIMITS)
    assert k == 1 and 40.2 * PS <= out.value < 40.7 * PS
    assert judges[1].calls[0] == pytest.approx(20 * PS, abs=0.6 * PS) and judges[1].calls[1] == 41 * PS


def test_a_judge_that_is_not_monotonic_fails_the_search():
    from inputleaksheet.search import Evaluation
    with pytest.raises(SearchError, match="not monotonic"):
        bisect(step_at(10 * PS), 30 * PS, 5 * PS, LIMITS, known=(Evaluation(50 * PS, False, "a glitch"),))
