"""The constraint search: bisection between a passing and a failing value."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable


class SearchError(Exception):
    """A search that did not close; the message names its bracket and its evaluations."""


@dataclass(frozen=True)
class Limits:
    """spec/bounds.toml [constraints]: the search's resolution and the evaluations it may take."""
    resolution_s: float
    max_steps: int

    @classmethod
    def of(cls, bounds: dict) -> "Limits":
        c = bounds.get("constraints")
        if not isinstance(c, dict):
            raise SearchError("the bounds file has no [constraints] section")
        try:
            res, steps = float(c["resolution_s"]), c["max_steps"]
        except (KeyError, TypeError, ValueError) as e:
            raise SearchError(f"[constraints] lacks a number: {e}") from None
        if not (math.isfinite(res) and res > 0):
            raise SearchError(f"[constraints] resolution_s {res!r} is not a time above 0")
        if isinstance(steps, bool) or not isinstance(steps, int) or steps < 2:
            raise SearchError(f"[constraints] max_steps {steps!r} is not a count of 2 or more")
        return cls(res, steps)


@dataclass(frozen=True)
class Evaluation:
    value: float
    passed: bool
    why: str = ""


@dataclass
class Outcome:
    """A closed search: the least passing value (for a search whose passing side is above) and the
    failing value next to it, within the resolution, and every evaluation in the order made."""
    value: float
    failing: float
    evaluations: list[Evaluation] = field(default_factory=list)

    def record(self) -> dict:
        return {"value_s": self.value, "failing_s": self.failing,
                "evaluations": [{"value_s": e.value, "passed": e.passed, "why": e.why} for e in self.evaluations]}


def _describe(evals: list[Evaluation]) -> str:
    return ", ".join(f"{e.value * 1e12:.4g} ps {'pass' if e.passed else 'fail'}" for e in evals)


def bisect(judge: Callable[[float], tuple[bool, str]], seed: float, step: float, limits: Limits,
           passes_above: bool = True, floor: float | None = None, ceiling: float | None = None,
           what: str = "search", known: tuple[Evaluation, ...] = ()) -> Outcome:
    """The boundary between failing and passing values of `judge`, which returns (passed, why).

    The first evaluation is at `seed`. From there the search moves by `step` towards the other side,
    doubling the step after each evaluation that stays on the seed's side, until a pass and a fail
    bracket the boundary; then it bisects until they are closer than limits.resolution_s. Every
    evaluation counts against limits.max_steps, the widening included. With passes_above the passing
    side is the greater values (a pulse width, a setup time), otherwise the lesser. `floor` is the least
    value the search may evaluate: a move past it evaluates the floor itself, and a floor on the passing
    side fails the search, since no failing value lies within its domain; `ceiling` is the greatest, and
    a ceiling on the failing side fails it likewise. `known` holds evaluations already made on the same
    judge (another side state's boundary tried here); they count, and the nearest of them on each side
    starts the bracket. The seed is evaluated unless the known evaluations bracket the boundary already.
    A pass found on the failing side of a fail fails the search.
    """
    if not (math.isfinite(seed) and math.isfinite(step) and step > 0):
        raise SearchError(f"{what}: seed {seed!r} and step {step!r} must be finite, the step above 0")
    if floor is not None and seed < floor:
        raise SearchError(f"{what}: seed {seed * 1e12:.4g} ps lies below the floor {floor * 1e12:.4g} ps")
    if ceiling is not None and seed > ceiling:
        raise SearchError(f"{what}: seed {seed * 1e12:.4g} ps lies above the ceiling {ceiling * 1e12:.4g} ps")
    evals: list[Evaluation] = list(known)

    def run(x: float) -> bool:
        if len(evals) >= limits.max_steps:
            raise SearchError(f"{what}: not closed after {limits.max_steps} evaluations "
                              f"({_bracket(evals, passes_above)}): {_describe(evals)}")
        passed, why = judge(x)
        evals.append(Evaluation(float(x), bool(passed), why))
        return bool(passed)

    def nearest(passed: bool) -> float | None:
        xs = [e.value for e in evals if e.passed == passed]
        if not xs:
            return None
        return (min(xs) if passes_above else max(xs)) if passed else (max(xs) if passes_above else min(xs))

    # widen from the seed and what is known until a pass and a fail bracket the boundary
    passing, failing = nearest(True), nearest(False)
    if (passing is None or failing is None) and all(e.value != seed for e in evals):
        run(seed)
        passing, failing = nearest(True), nearest(False)
    move = step
    while passing is None or failing is None:
        if passing is None:
            x = failing + move if passes_above else failing - move
        else:
            x = passing - move if passes_above else passing + move
        if floor is not None and x <= floor:
            x = floor
        if ceiling is not None and x >= ceiling:
            x = ceiling
        run(x)
        passing, failing = nearest(True), nearest(False)
        if passing is None or failing is None:
            if x == floor or x == ceiling:
                edge = "floor" if x == floor else "ceiling"
                raise SearchError(f"{what}: {'passes' if failing is None else 'fails'} at its {edge} "
                                  f"{x * 1e12:.4g} ps, so no {'failing' if failing is None else 'passing'} value "
                                  f"bounds it: {_describe(evals)}")
            move *= 2
    if (passing < failing) if passes_above else (passing > failing):
        raise SearchError(f"{what}: not monotonic: a pass at {passing * 1e12:.4g} ps and a fail at "
                          f"{failing * 1e12:.4g} ps lie on the wrong sides: {_describe(evals)}")

    # bisect the bracket
    while abs(passing - failing) >= limits.resolution_s:
        mid = (passing + failing) / 2
        if run(mid):
            passing = mid
        else:
            failing = mid
    return Outcome(passing, failing, evals)


def _bracket(evals: list[Evaluation], passes_above: bool) -> str:
    """The tightest bracket the evaluations give, or the side none reached."""
    ups = [e.value for e in evals if e.passed]
    downs = [e.value for e in evals if not e.passed]
    if not ups:
        return "no value passed"
    if not downs:
        return "no value failed"
    p = min(ups) if passes_above else max(ups)
    f = max(downs) if passes_above else min(downs)
    return f"bracket: pass at {p * 1e12:.4g} ps, fail at {f * 1e12:.4g} ps"


@dataclass
class Candidate:
    """One side state's part in a search over side states: its own search, or the one evaluation at
    the greatest value so far that it passed."""
    index: int
    outcome: Outcome | None
    tried: Evaluation | None = None


def greatest(order: list[int], judge_of: Callable[[int], Callable[[float], tuple[bool, str]]],
             seed_of: Callable[[int], tuple[float, float]], limits: Limits, what_of: Callable[[int], str] = str,
             **bounds) -> tuple[int, Outcome, list[Candidate]]:
    """The greatest boundary over side states (passing side above). The first of `order` is searched from
    its own seed (seed_of(k): seed and step); every other is tried once at the greatest least-passing
    value so far, and only when it fails there searched from its own seed, or from a step above that
    value when its seed lies at or below it. Returns the winner, its outcome and each side state's part.
    The order does not change the result, only the evaluations: the side state predicted greatest
    first costs the fewest."""
    best: tuple[int, Outcome] | None = None
    parts = []
    for k in order:
        judge = judge_of(k)
        seed, step = seed_of(k)
        if best is None:
            o = bisect(judge, seed, step, limits, what=what_of(k), **bounds)
        else:
            ok, why = judge(best[1].value)
            tried = Evaluation(best[1].value, bool(ok), why)
            if ok:
                parts.append(Candidate(k, None, tried))
                continue
            if seed <= best[1].value:
                seed = best[1].value + step
            o = bisect(judge, seed, step, limits, what=what_of(k), known=(tried,), **bounds)
        parts.append(Candidate(k, o))
        best = (k, o)
    if best is None:
        raise SearchError("a search over no side state")
    return best[0], best[1], parts
