"""NLDM tables, their lookup as OpenSTA does it, and the points of the unseen-points check.

A Table is one NLDM table of a timing arc (cell_rise, cell_fall, rise_transition, fall_transition):
index_1 is the input transition in the library's time unit, index_2 the total output net capacitance in
its capacitance unit, and values[i][j] the value at (index_1[i], index_2[j]).

interpolate gives the value OpenSTA 3.1.0 looks up (liberty/TableModel.cc: Table2::findValue and
TableAxis::findAxisIndex). A point inside the grid is bilinear in the cell that holds it. A point past
either end of an axis takes that axis's end interval, so the value is extrapolated linearly along that
axis, never clipped. OpenSTA clips a negative slew to zero after the lookup
(GateTableModel::gateDelay); interpolate returns the table's own value.

A 1-point axis is refused. Liberty allows it and OpenSTA holds the table flat along it, but an NLDM
table of this project depends on both slew and load, and the unseen-points check needs an interval.

unseen_points names the points of the unseen-points check: mids of chosen cells of intervals, which
the table never saw. worst_error weighs simulated against interpolated values at those points.
"""
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass


class TableError(Exception):
    """A table that is garbled or cannot be used."""


def _axis(name: str, axis) -> tuple[float, ...]:
    """An NLDM axis as floats: at least 2 points, finite, strictly increasing."""
    try:
        points = tuple(float(x) for x in axis)
    except (TypeError, ValueError) as e:
        raise TableError(f"{name} is not a list of numbers: {e}") from e
    if len(points) < 2:
        raise TableError(f"{name} has {len(points)} point(s); an NLDM axis needs at least 2")
    for k, x in enumerate(points):
        if not math.isfinite(x):
            raise TableError(f"{name} point {k} is {x}")
        if k and x <= points[k - 1]:
            raise TableError(f"{name} is not strictly increasing: point {k} is {x} "
                             f"after {points[k - 1]}")
    return points


@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]                 # input transition
    index_2: tuple[float, ...]                 # total output net capacitance
    values: tuple[tuple[float, ...], ...]      # values[i][j] at index_1[i], index_2[j]

    def __post_init__(self):
        _axis("index_1", self.index_1)
        _axis("index_2", self.index_2)
        if len(self.values) != len(self.index_1):
            raise TableError(f"values has {len(self.values)} row(s); index_1 has "
                             f"{len(self.index_1)} points")
        for i, row in enumerate(self.values):
            if len(row) != len(self.index_2):
                raise TableError(f"values row {i} has {len(row)} number(s); index_2 has "
                                 f"{len(self.index_2)} points")
            for j, v in enumerate(row):
                if not math.isfinite(v):
                    raise TableError(f"values row {i}, column {j} is {v}")

    @classmethod
    def of(cls, index_1, index_2, values) -> Table:
        """A table from lists or numpy arrays."""
        rows = []
        for i, row in enumerate(values):
            try:
                rows.append(tuple(float(v) for v in row))
            except (TypeError, ValueError) as e:
                raise TableError(f"values row {i} is not a row of numbers: {e}") from e
        return cls(_axis("index_1", index_1), _axis("index_2", index_2), tuple(rows))


def _interval(axis: tuple[float, ...], x: float) -> int:
    """The interval OpenSTA takes for x: the one that holds it, or the end interval past either end.
    A point on an inner grid line takes the interval that starts there."""
    if x <= axis[0]:
        return 0
    if x >= axis[-1]:
        return len(axis) - 2
    return bisect.bisect_right(axis, x) - 1


def interpolate(table: Table, x1: float, x2: float) -> float:
    """The table's value at input transition x1 and load x2, as OpenSTA looks it up."""
    if not (math.isfinite(x1) and math.isfinite(x2)):
        raise ValueError(f"point ({x1}, {x2}) is not finite")
    a, b, v = table.index_1, table.index_2, table.values
    i, j = _interval(a, x1), _interval(b, x2)
    t = (x1 - a[i]) / (a[i + 1] - a[i])      # below 0 or above 1 outside the grid: extrapolation
    u = (x2 - b[j]) / (b[j + 1] - b[j])
    return ((1 - t) * (1 - u) * v[i][j] + t * (1 - u) * v[i + 1][j]
            + t * u * v[i + 1][j + 1] + (1 - t) * u * v[i][j + 1])


def unseen_points(index_1, index_2) -> list[tuple[str, float, float]]:
    """The points of the unseen-points check, named, in a fixed order: (name, x1, x2).

    Each point is the mid of a cell of intervals (interval k of an axis lies between points k and k+1):
      first load interval, first slew interval    cell (0, 0)
      first load interval, middle slew interval   cell (k, 0), k = (n1 - 1) // 2 (7 points: k = 3)
      first load interval, last slew interval     cell (n1 - 2, 0)
      last interval in both axes                  cell (n1 - 2, n2 - 2)
      second slew interval, third load interval   cell (1, 2)
      second-to-last interval in both axes        cell (n1 - 3, n2 - 3)
    The last two are interior cells: each is kept only if it touches neither the first nor the last
    interval of either axis. A point whose cell repeats an earlier one is dropped. Small grids so give
    fewer points: 2x2 gives 1, 3x3 gives 3, 4x4 gives 5, 7x7 gives 6.
    """
    a, b = _axis("index_1", index_1), _axis("index_2", index_2)
    n1, n2 = len(a), len(b)
    cells = [("first load interval, first slew interval", 0, 0, False),
             ("first load interval, middle slew interval", (n1 - 1) // 2, 0, False),
             ("first load interval, last slew interval", n1 - 2, 0, False),
             ("last interval in both axes", n1 - 2, n2 - 2, False),
             ("second slew interval, third load interval", 1, 2, True),
             ("second-to-last interval in both axes", n1 - 3, n2 - 3, True)]
    seen, points = set(), []
    for name, i, j, interior in cells:
        if interior and not (1 <= i <= n1 - 3 and 1 <= j <= n2 - 3):
            continue
        if (i, j) in seen:
            continue
        seen.add((i, j))
        points.append((name, (a[i] + a[i + 1]) / 2, (b[j] + b[j + 1]) / 2))
    return points


def worst_error(pairs, rel: float, abs_: float) -> tuple[tuple[str, float], list[tuple[str, float]]]:
    """Each (name, simulated, interpolated) error as a share of its bound, max(rel * |simulated|, abs_),
    and the worst: ((name, share), [(name, share), ...]). A share above 1 is past the bound. Of equal
    shares the first is the worst."""
    if not (math.isfinite(rel) and math.isfinite(abs_) and rel >= 0 and abs_ >= 0):
        raise ValueError(f"bounds rel {rel}, abs {abs_} must be finite and not negative")
    shares = []
    for name, sim, interp in pairs:
        if not (math.isfinite(sim) and math.isfinite(interp)):
            raise ValueError(f"{name}: simulated {sim}, interpolated {interp}; both must be finite")
        bound = max(rel * abs(sim), abs_)
        if bound == 0:
            raise ValueError(f"{name}: the bound is zero (simulated {sim}, abs {abs_})")
        shares.append((name, abs(interp - sim) / bound))
    if not shares:
        raise ValueError("nothing to compare")
    return max(shares, key=lambda s: s[1]), shares


# ---------------------------------------------------------------- one-axis tables (min_pulse_width)

@dataclass(frozen=True)
class Table1:
    """A table over one axis, such as a min_pulse_width constraint over the pin's own transition."""
    index_1: tuple[float, ...]
    values: tuple[float, ...]

    def __post_init__(self):
        _axis("index_1", self.index_1)
        if len(self.values) != len(self.index_1):
            raise TableError(f"values has {len(self.values)} number(s); index_1 has {len(self.index_1)} points")
        for k, v in enumerate(self.values):
            if not math.isfinite(v):
                raise TableError(f"values point {k} is {v}")

    @classmethod
    def of(cls, index_1, values) -> "Table1":
        try:
            vals = tuple(float(v) for v in values)
        except (TypeError, ValueError) as e:
            raise TableError(f"values is not a list of numbers: {e}") from e
        return cls(_axis("index_1", index_1), vals)


def interpolate1(table: Table1, x: float) -> float:
    """A one-axis table's value at x as OpenSTA looks it up (Table1::findValue): linear in the interval
    that holds x, the end interval past either end."""
    if not math.isfinite(x):
        raise ValueError(f"point {x} is not finite")
    a, v = table.index_1, table.values
    i = _interval(a, x)
    t = (x - a[i]) / (a[i + 1] - a[i])
    return (1 - t) * v[i] + t * v[i + 1]


def unseen_points1(index_1) -> list[tuple[str, float]]:
    """The points of the unseen-points check on a one-axis table: the mids of its first, second and last
    intervals (fewer on a table of three points or two). A pulse-width table bends most in its first two
    intervals, on either side of the knee of its first slew interval."""
    a = _axis("index_1", index_1)
    out = [("first interval", (a[0] + a[1]) / 2)]
    if len(a) > 3:
        out.append(("second interval", (a[1] + a[2]) / 2))
    if len(a) > 2:
        out.append(("last interval", (a[-2] + a[-1]) / 2))
    return out
