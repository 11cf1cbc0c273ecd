"""nldm.py: NLDM lookup (bilinear inside, end intervals outside), garbled tables, the unseen points on
the kit's 7x7 grid and on small grids, worst_error at its bounds; and OpenSTA 3.1.0 looking up the same
tables of a one-buffer library (report_dcalc, sta/nldm_dcalc.tcl)."""
from __future__ import annotations

import math
import os
import re
import subprocess

import numpy as np
import pytest

from inputleaksheet.nldm import Table, TableError, interpolate, unseen_points, worst_error

from conftest import CASES, REPO

# The kit's 7x7 grid: input transition, ns; total output net capacitance, pF
SLEW = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOAD = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


def curved(x1, x2, k=0.0):
    """Bilinear a + b*x1 + c*x2 + d*x1*x2 plus terms that are not: every corner differs."""
    return 0.02 + k + (0.3 + k) * x1 + 4.0 * x2 + 1.5 * x1 * x2 + 0.05 * x1 ** 2 + 0.7 * math.sqrt(x2)


def bilinear(x1, x2):
    return 0.03 + 0.2 * x1 + 5.0 * x2 + 2.5 * x1 * x2


def table(f, index_1=SLEW, index_2=LOAD) -> Table:
    return Table.of(index_1, index_2, [[f(a, b) for b in index_2] for a in index_1])


CURVED = table(curved)


def corners(t: Table, i: int, j: int, x1: float, x2: float) -> float:
    """Bilinear in cell (i, j) from its four corners, weights written out; outside it, extrapolation."""
    p = (x1 - t.index_1[i]) / (t.index_1[i + 1] - t.index_1[i])
    q = (x2 - t.index_2[j]) / (t.index_2[j + 1] - t.index_2[j])
    v = t.values
    return (v[i][j] * (1 - p) * (1 - q) + v[i + 1][j] * p * (1 - q)
            + v[i][j + 1] * (1 - p) * q + v[i + 1][j + 1] * p * q)


def test_grid_points_are_exact():
    for i, a in enumerate(SLEW):
        for j, b in enumerate(LOAD):
            assert interpolate(CURVED, a, b) == pytest.approx(CURVED.values[i][j], abs=1e-15)


def test_off_grid_in_both_axes_takes_the_cell_that_holds_the_point():
    # last interval of both axes, and an inner cell (2, 2)
    assert interpolate(CURVED, 2.0, 0.25) == pytest.approx(corners(CURVED, 5, 5, 2.0, 0.25), abs=1e-15)
    assert interpolate(CURVED, 0.25, 0.05) == pytest.approx(corners(CURVED, 2, 2, 0.25, 0.05), abs=1e-15)
    # the table's own curve lies off the bilinear one: a wrong cell would not pass the line above
    assert abs(interpolate(CURVED, 0.25, 0.05) - curved(0.25, 0.05)) > 1e-4


def test_bilinear_function_is_reproduced_inside_every_cell():
    t = table(bilinear)
    for i in range(len(SLEW) - 1):
        for j in range(len(LOAD) - 1):
            x1 = SLEW[i] + 0.3 * (SLEW[i + 1] - SLEW[i])
            x2 = LOAD[j] + 0.7 * (LOAD[j + 1] - LOAD[j])
            assert interpolate(t, x1, x2) == pytest.approx(bilinear(x1, x2), abs=1e-12)


def test_swapped_axes_give_another_value():
    swapped = Table.of(LOAD, SLEW, np.array(CURVED.values).T)
    assert swapped.values[2][4] == CURVED.values[4][2]
    assert abs(interpolate(swapped, 0.05, 0.25) - interpolate(CURVED, 0.25, 0.05)) < 1e-12
    assert abs(interpolate(CURVED, 0.05, 0.25) - interpolate(CURVED, 0.25, 0.05)) > 0.05


@pytest.mark.parametrize("x1, x2, i, j", [
    (3.0, 0.4, 5, 5),          # beyond the last index of both axes
    (0.01, 0.0005, 0, 0),      # below the first of both
    (0.01, 0.4, 0, 5),
    (3.0, 0.0005, 5, 0),
    (1.0, 0.4, 4, 5),          # inside along index_1, beyond along index_2
])
def test_extrapolation_uses_the_end_intervals(x1, x2, i, j):
    assert interpolate(CURVED, x1, x2) == pytest.approx(corners(CURVED, i, j, x1, x2), abs=1e-12)


def test_extrapolation_is_linear_not_clipped():
    t = table(bilinear)
    for x1, x2 in ((3.0, 0.4), (0.01, 0.0005), (0.0, 0.0), (5.0, 1.0)):
        assert interpolate(t, x1, x2) == pytest.approx(bilinear(x1, x2), abs=1e-12)
    assert interpolate(CURVED, 3.0, 0.4) > max(max(r) for r in CURVED.values)


def test_interpolate_refuses_a_point_that_is_not_finite():
    with pytest.raises(ValueError, match="not finite"):
        interpolate(CURVED, math.nan, 0.05)


@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([0.1, 0.3, 0.2], [0.01, 0.02], [[1, 2]] * 3, r"index_1 is not strictly increasing: point 2"),
    ([0.1, 0.2], [0.01, 0.01], [[1, 2]] * 2, r"index_2 is not strictly increasing: point 1"),
    ([0.1, 0.2], [0.01, math.nan], [[1, 2]] * 2, r"index_2 point 1 is nan"),
    ([0.1, 0.2], [0.01, 0.02], [[1, 2], [math.nan, 4]], r"values row 1, column 0 is nan"),
    ([0.1, 0.2], [0.01, 0.02], [[1, 2], [3, math.inf]], r"values row 1, column 1 is inf"),
    ([0.1, 0.2], [0.01, 0.02], [[1, 2], [3]], r"values row 1 has 1 number\(s\); index_2 has 2"),
    ([0.1, 0.2], [0.01, 0.02], [[1, 2]], r"values has 1 row\(s\); index_1 has 2"),
    ([0.1, 0.2], [0.01, 0.02], [], r"values has 0 row\(s\)"),
    ([], [0.01, 0.02], [], r"index_1 has 0 point\(s\)"),
    ([0.1, 0.2], [0.01], [[1], [2]], r"index_2 has 1 point\(s\); an NLDM axis needs at least 2"),
    ([0.1, "fast"], [0.01, 0.02], [[1, 2]] * 2, r"index_1 is not a list of numbers"),
    ([0.1, 0.2], [0.01, 0.02], [[1, 2], 5.0], r"values row 1 is not a row of numbers"),
    ([0.1, 0.2], [0.01, 0.02], [[1, 2], [3, "x"]], r"values row 1 is not a row of numbers"),
])
def test_garbled_tables_fail(index_1, index_2, values, message):
    with pytest.raises(TableError, match=message):
        Table.of(index_1, index_2, values)


def test_unseen_points_on_the_kit_grid():
    expected = [("first load interval, first slew interval", 0.0576, 0.0122),
                ("first load interval, middle slew interval", 0.4851, 0.0122),
                ("first load interval, last slew interval", 1.8852, 0.0122),
                ("last interval in both axes", 1.8852, 0.24),
                ("second slew interval, third load interval", 0.1353, 0.0519),
                ("second-to-last interval in both axes", 0.9519, 0.144)]
    points = unseen_points(SLEW, LOAD)
    assert [p[0] for p in points] == [e[0] for e in expected]
    assert [p[1:] for p in points] == [pytest.approx(e[1:], abs=1e-12) for e in expected]


def test_unseen_points_lie_on_no_grid_line():
    for name, x1, x2 in unseen_points(SLEW, LOAD):
        assert min(abs(x1 - a) for a in SLEW) > 0.03 and min(abs(x2 - b) for b in LOAD) > 0.005, name


@pytest.mark.parametrize("n1, n2, count", [(2, 2, 1), (3, 3, 3), (4, 4, 5), (4, 5, 5), (5, 5, 6)])
def test_unseen_points_on_small_grids_are_fewer(n1, n2, count):
    points = unseen_points(SLEW[:n1], LOAD[:n2])
    assert len(points) == count
    assert len({(x1, x2) for _, x1, x2 in points}) == count


def test_unseen_points_refuse_a_garbled_axis():
    with pytest.raises(TableError, match="index_2 is not strictly increasing"):
        unseen_points(SLEW, LOAD[::-1])


# worst_error at 5 % or 2 ps, whichever is larger (ns)
REL, ABS = 0.05, 0.002
REL_IN, REL_PAST = ("rel in", 1.0, 1.049), ("rel past", 1.0, 0.949)      # bound 50 ps
ABS_IN, ABS_PAST = ("abs in", 0.010, 0.0119), ("abs past", 0.010, 0.0121)  # bound 2 ps


def test_worst_error_just_inside_and_just_past_each_bound():
    shares = dict(worst_error([REL_IN, REL_PAST, ABS_IN, ABS_PAST], REL, ABS)[1])
    assert shares == pytest.approx({"rel in": 0.98, "rel past": 1.02, "abs in": 0.95, "abs past": 1.05})


@pytest.mark.parametrize("pairs, worst", [([REL_IN, ABS_PAST], "abs past"),
                                          ([REL_PAST, ABS_IN], "rel past")])
def test_worst_error_picks_the_same_worst_in_both_orders(pairs, worst):
    assert worst_error(pairs, REL, ABS)[0][0] == worst
    assert worst_error(pairs[::-1], REL, ABS)[0][0] == worst


@pytest.mark.parametrize("pairs, rel, abs_, message", [
    ([], REL, ABS, "nothing to compare"),
    ([("a", math.nan, 1.0)], REL, ABS, "a: simulated nan"),
    ([("a", 0.0, 0.0)], REL, 0.0, "a: the bound is zero"),
    ([("a", 1.0, 1.0)], -0.05, ABS, "must be finite and not negative"),
])
def test_worst_error_refuses_garbled_input(pairs, rel, abs_, message):
    with pytest.raises(ValueError, match=message):
        worst_error(pairs, rel, abs_)


# OpenSTA: a one-buffer library whose four tables differ, looked up by report_dcalc

TABLES = {"cell_rise": lambda a, b: curved(a, b, 0.0), "cell_fall": lambda a, b: curved(a, b, 0.011),
          "rise_transition": lambda a, b: 1.3 * curved(a, b, 0.023),
          "fall_transition": lambda a, b: 1.1 * curved(a, b, 0.037)}
HEADER = """library (nldm_buf) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  current_unit : "1uA";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("%s");
    index_2 ("%s");
  }
  cell (buf) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
"""


def numbers(xs) -> str:
    return ", ".join(f"{x:.10g}" for x in xs)


def liberty(tables: dict[str, tuple]) -> str:
    """The one-buffer library; tables: {group: (index_1, index_2, values)}."""
    text = HEADER % (numbers(SLEW), numbers(LOAD))
    for group, (index_1, index_2, values) in tables.items():
        rows = ", \\\n".join(f'          "{numbers(r)}"' for r in values)
        text += (f"        {group} (delay_7x7) {{\n          index_1 (\"{numbers(index_1)}\");\n"
                 f"          index_2 (\"{numbers(index_2)}\");\n          values ( \\\n{rows});\n        }}\n")
    return text + "      }\n    }\n  }\n}\n"


ARC = re.compile(r"A ([\^v]) -> Y \1\n-+ input_net_transition = (\S+)\n\|\s+total_output_net_capacitance = "
                 r"(\S+)\n.*?\nDelay = (\S+)\n.*?\nSlew = (\S+)\n", re.S)


def sta_lookups(folder, tables, points) -> list[dict]:
    """For each (slew, load): {rise/fall: (slew, load, delay, slew out)} as OpenSTA prints them."""
    lib = folder / "nldm_buf.lib"
    lib.write_text(liberty(tables))
    env = dict(os.environ, LIB=str(lib), NETLIST=str(CASES / "nldm_buf.v"),
               POINTS=" ".join(f"{s!r} {c!r}" for s, c in points))
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(REPO / "sta" / "nldm_dcalc.tcl")],
                         env=env, capture_output=True, text=True, timeout=60)
    assert out.returncode == 0 and "Error" not in out.stdout + out.stderr, out.stdout + out.stderr
    blocks = out.stdout.split("point ")[1:]
    assert len(blocks) == len(points), out.stdout
    found = []
    for block in blocks:
        arcs = {("rise" if m[0] == "^" else "fall"): tuple(float(x) for x in m[1:]) for m in ARC.findall(block)}
        assert set(arcs) == {"rise", "fall"}, block
        found.append(arcs)
    return found


STA_POINTS = [(0.25, 0.05),      # inside: cell (2, 2)
              (2.0, 0.25),       # the last interval of both axes
              (3.0, 0.4),        # beyond the last index of both axes
              (0.01, 0.0005),    # below the first index of both axes
              (0.01, 0.4), (3.0, 0.0005)]


def test_sta_looks_up_like_interpolate(tmp_path):
    """OpenSTA's Delay and Slew of A -> Y match interpolate to 1e-5 ns (it prints 1e-6 ns with -digits 6),
    at the very slew and load that were set: report_dcalc prints them, so no effective capacitance and
    no slew scaling come between."""
    tables = {g: table(f) for g, f in TABLES.items()}
    found = sta_lookups(tmp_path, {g: (t.index_1, t.index_2, t.values) for g, t in tables.items()},
                        STA_POINTS)
    for (x1, x2), arcs in zip(STA_POINTS, found):
        for rf in ("rise", "fall"):
            slew, load, delay, slew_out = arcs[rf]
            assert (slew, load) == pytest.approx((x1, x2), abs=1e-6)
            assert delay == pytest.approx(interpolate(tables[f"cell_{rf}"], x1, x2), abs=1e-5), (x1, x2, rf)
            assert slew_out == pytest.approx(interpolate(tables[f"{rf}_transition"], x1, x2), abs=1e-5)


def test_sta_holds_a_one_point_axis_flat_which_table_refuses(tmp_path):
    """Liberty allows a 1-point index_1; OpenSTA then gives the same delay at any slew, the load
    interpolated along the one row. Table refuses such an axis."""
    row = [curved(0.3294, b) for b in LOAD]
    tables = {g: (SLEW, LOAD, table(f).values) for g, f in TABLES.items()}
    tables["cell_rise"] = ((0.3294,), LOAD, (row,))
    found = sta_lookups(tmp_path, tables, [(0.01, 0.05), (2.0, 0.05), (3.0, 0.4)])
    along_load = [np.interp(0.05, LOAD, row), row[5] + (0.4 - 0.18) / (0.3 - 0.18) * (row[6] - row[5])]
    assert found[0]["rise"][2] == pytest.approx(along_load[0], abs=1e-5)
    assert found[1]["rise"][2] == pytest.approx(along_load[0], abs=1e-5)
    assert found[2]["rise"][2] == pytest.approx(along_load[1], abs=1e-5)
    with pytest.raises(TableError, match="index_1 has 1 point"):
        Table.of((0.3294,), LOAD, (row,))


# ---------------------------------------------------------------- one-axis tables

from inputleaksheet.nldm import Table1, interpolate1, unseen_points1  # noqa: E402

MPW = (0.0186, 0.51636, 1.263, 2.5074)
PULSE = Table1.of(MPW, [0.1128, 0.2761, 0.4062, 0.5444])       # every point differs


def test_one_axis_table_is_exact_on_its_grid():
    for x, v in zip(MPW, PULSE.values):
        assert interpolate1(PULSE, x) == pytest.approx(v, abs=1e-15)


@pytest.mark.parametrize("x, i", [(0.3, 0), (0.9, 1), (2.0, 2), (2.5, 2)])
def test_one_axis_table_off_grid_and_in_its_last_interval(x, i):
    a, v = MPW, PULSE.values
    want = v[i] + (v[i + 1] - v[i]) * (x - a[i]) / (a[i + 1] - a[i])
    assert interpolate1(PULSE, x) == pytest.approx(want, rel=1e-12)
    # a neighbouring interval's line would give another value here
    j = i + 1 if i < 2 else i - 1
    other = v[j] + (v[j + 1] - v[j]) * (x - a[j]) / (a[j + 1] - a[j])
    assert abs(other - want) > 1e-4


@pytest.mark.parametrize("x, i", [(0.0, 0), (3.0, 2)])
def test_one_axis_table_extrapolates_past_its_ends(x, i):
    a, v = MPW, PULSE.values
    want = v[i] + (v[i + 1] - v[i]) * (x - a[i]) / (a[i + 1] - a[i])
    assert interpolate1(PULSE, x) == pytest.approx(want, rel=1e-12)


def test_one_axis_unseen_points_are_the_mids_of_the_first_second_and_last_intervals():
    assert unseen_points1(MPW) == [("first interval", pytest.approx((0.0186 + 0.51636) / 2)),
                                   ("second interval", pytest.approx((0.51636 + 1.263) / 2)),
                                   ("last interval", pytest.approx((1.263 + 2.5074) / 2))]
    assert [n for n, _ in unseen_points1((0.1, 0.2, 0.4))] == ["first interval", "last interval"]
    assert [n for n, _ in unseen_points1((0.1, 0.2))] == ["first interval"]


@pytest.mark.parametrize("index_1, values, match", [
    ((0.1,), (1.0,), "1 point"),
    ((0.2, 0.1), (1.0, 2.0), "not strictly increasing"),
    ((0.1, 0.2), (1.0,), "values has 1 number"),
    ((0.1, 0.2), (1.0, math.nan), "values point 1 is nan"),
    ((0.1, 0.2), ("a", 1.0), "not a list of numbers"),
])
def test_a_garbled_one_axis_table_fails(index_1, values, match):
    with pytest.raises(TableError, match=match):
        Table1.of(index_1, values)
