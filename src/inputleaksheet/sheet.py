"""The datasheet of a cell"""
from __future__ import annotations

import contextlib
import hashlib
import io
import itertools
import math
import os
import re
import shutil
import signal
import subprocess
import textwrap
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cellsmod
from . import check as checkmod
from . import decks
from . import kit as kitmod
from . import liberty as libmod
from . import store


# The pending list, read from the project root: the folder the command runs in.
PENDING_FILE = Path("signoff") / "pending"


class SheetError(Exception):
    """An input the sheet cannot be drawn from: a missing or garbled file, or figures that disagree."""


# Corners side by side in this order, each by its process word; others follow by name.
CORNER_ORDER = ("tt", "ss", "ff")

# A cell of more inputs than this takes two pages.
ONE_PAGE_INPUTS = 4

# The written Liberty rounds to six significant figures; a figure of the results store must round to it.
WRITTEN_REL = 1e-5


# ---------------------------------------------------------------- figures as printed

def fig(x: float, digits: int = 3) -> str:
    """At least `digits` significant figures, no exponent, trailing zeros kept; a small value keeps its
    digits (0.000123), never rounded to zero."""
    if not math.isfinite(x):
        raise SheetError(f"a figure {x!r} that is not finite")
    if x == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(x))))
    return f"{x:.{decimals}f}"


def zf(c: float) -> str:
    """C_tun in zF whatever its size, with the figures of fig(): the one formatter of the sheet and of
    `inputleaksheet pins`."""
    return fig(c * 1e21)


def extremes(values: dict[str, float]) -> tuple[str, float, str, float]:
    """(state, value) of the least and of the greatest value; a tie takes the first state."""
    if not values:
        raise SheetError("no values to pick the least and greatest from")
    names = list(values)
    lo = min(names, key=lambda w: (values[w], names.index(w)))
    hi = max(names, key=lambda w: (values[w], -names.index(w)))
    return lo, values[lo], hi, values[hi]


def worst_steady(cycles: dict[str, dict]) -> tuple[str, dict]:
    """The pin and steady region of the greatest share of the cycle check's bound; a tie takes the
    first pin and region."""
    best = None
    for pin, rec in cycles.items():
        for s in rec["steady"]:
            if best is None or s["share"] > best[1]["share"]:
                best = (pin, s)
    if best is None:
        raise SheetError("no steady region in the cycles")
    return best


# ---------------------------------------------------------------- signoff/pending

PENDING_ROW = re.compile(r"^(\S+)\s+(\S.*?)\s*$")


def read_pending(path: Path) -> dict[str, str]:
    """key -> the row as written, of every row of the pending list."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise SheetError(f"cannot read the pending list {path}: {e}") from e
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = PENDING_ROW.match(line)
        if not m:
            raise SheetError(f"{path} line {n}: not a key and a reason: {line!r}")
        if m.group(1) in out:
            raise SheetError(f"{path} line {n}: {m.group(1)} twice")
        out[m.group(1)] = line.strip()
    return out


def release_key(cell: str, process: str) -> str:
    """The pending row of a cell left out of a corner's library, the corner by its process word."""
    return f"inputleaksheet:liberty:{cell}/{process}/present"


def _names_cell(text: str, cell: str) -> bool:
    short = cell.removeprefix("sg13g2_")
    return re.search(rf"(?<![A-Za-z0-9])(sg13g2_)?{re.escape(short)}(?![A-Za-z0-9_])", text) is not None


def omitted_rows(pending: dict[str, str], cell: str, cells: list[str]) -> list[str]:
    """The project:omitted rows that apply to a cell: those that name it, and those that name no cell
    of the cells file."""
    out = []
    for key, row in pending.items():
        if not key.startswith("project:omitted:"):
            continue
        named = [c for c in cells if _names_cell(row, c)]
        if not named or cell in named:
            out.append(row)
    return out


# ---------------------------------------------------------------- the function

def describe(cf: cellsmod.CellFunction) -> str:
    """A cell's kind in a few words: flip-flop or latch, scan, the latch's open level, reset and set."""
    if cf.kind == "ff":
        words = ["scan flip-flop" if "scan_in" in cf.nextstate_type.values() else "flip-flop"]
    else:
        [pin] = cf.clock_pins
        words = [f"latch, open on {'high' if cf.clock({pin: 1}) else 'low'}"]
    extra = [w for w, e in (("reset", cf.clear), ("set", cf.preset)) if e is not None]
    if extra:
        words.append(" and ".join(extra))
    return ", ".join(words)



def _pattern_merge(rows: set[tuple[str, ...]]) -> list[tuple[str, ...]]:
    """The prime implicants of a set of patterns over 0, 1 and X, then a cover of the patterns taken
    greedily, the widest first."""
    primes, level = set(), set(rows)
    while level:
        merged, used = set(), set()
        items = sorted(level)
        for a, b in itertools.combinations(items, 2):
            diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
            if len(diff) == 1 and "X" not in (a[diff[0]], b[diff[0]]):
                m = tuple("X" if i == diff[0] else x for i, x in enumerate(a))
                merged.add(m)
                used.update((a, b))
        primes |= level - used
        level = merged

    def covers(p, r):
        return all(x in ("X", y) for x, y in zip(p, r))
    left, chosen = set(rows), []
    for p in sorted(primes, key=lambda p: (-p.count("X"), p)):
        if any(covers(p, r) for r in left):
            chosen.append(p)
            left = {r for r in left if not covers(p, r)}
    return chosen


@dataclass
class TruthRow:
    inputs: tuple[str, ...]     # per input: 0, 1, X, or the clock's edge
    outputs: tuple[str, ...]    # per output: 0, 1, Q0 or !Q0 (the level held)


def _active_edge(cf: cellsmod.CellFunction) -> tuple[str, int, int]:
    """(clock pin, level before, level after) of a flip-flop's active edge."""
    [clk] = cf.clock_pins
    lo, hi = cf.clock({clk: 0}), cf.clock({clk: 1})
    if lo == hi:
        raise SheetError(f"{cf.name}: {cf.clock.text} does not depend on {clk}")
    return (clk, 0, 1) if hi else (clk, 1, 0)


EDGE_MARK = {(0, 1): "rise", (1, 0): "fall"}


def truth_table(cf: cellsmod.CellFunction) -> list[TruthRow]:
    """The function of a cell as a truth table: level rows (clear, preset, an open latch, and the
    levels that hold) and, of a flip-flop, the rows of the clock's active edge. Each row is read from
    the function (forced_value, next_stored, output_levels) over every input vector, then merged; the
    rows are checked against the function before they are returned."""
    n = len(cf.inputs)
    groups: dict[tuple, set] = {}
    for v in itertools.product((0, 1), repeat=n):
        f = cf.forced_value(v)
        if f is None:
            outs = tuple("Q0" if cf.output_function[p] == "IQ" else "!Q0" for p in cf.outputs)
        else:
            levels = cf.output_levels(f, v)
            outs = tuple(str(levels[p]) for p in cf.outputs)
        groups.setdefault(("level", outs), set()).add(tuple(str(b) for b in v))
    if cf.kind == "ff":
        clk, before, after = _active_edge(cf)
        i = cf.inputs.index(clk)
        for v in itertools.product((0, 1), repeat=n):
            if v[i] != after or cf.forced_value(v) is not None:
                continue
            old = tuple(before if k == i else b for k, b in enumerate(v))
            q = cf.next_stored(old, v, None)
            levels = cf.output_levels(q, v)
            key = ("edge", tuple(str(levels[p]) for p in cf.outputs))
            groups.setdefault(key, set()).add(tuple("E" if k == i else str(b) for k, b in enumerate(v)))
    rows = []
    for (kind, outs), pats in groups.items():
        for p in _pattern_merge(pats):
            mark = EDGE_MARK[(before, after)] if kind == "edge" else None
            rows.append((kind, TruthRow(tuple(mark if x == "E" else x for x in p), outs)))
    order = {"level": 0, "edge": 1}
    rows.sort(key=lambda kr: (order[kr[0]], any(o in ("Q0", "!Q0") for o in kr[1].outputs),
                              -kr[1].inputs.count("X"), kr[1].inputs))
    table = [r for _, r in rows]
    _check_truth(cf, table)
    return table


def _check_truth(cf: cellsmod.CellFunction, table: list[TruthRow]) -> None:
    """Every vector a row covers gives the row's outputs, and every level vector is covered once."""
    n = len(cf.inputs)
    seen: dict[tuple, int] = {}
    for r in table:
        choices = [(0, 1) if x == "X" else ((0,) if x == "0" else (1,) if x == "1" else ("E",)) for x in r.inputs]
        for v in itertools.product(*choices):
            if "E" in v:
                i = v.index("E")
                clk, before, after = _active_edge(cf)
                new = tuple(after if k == i else b for k, b in enumerate(v))
                old = tuple(before if k == i else b for k, b in enumerate(v))
                q = cf.next_stored(old, new, None)
                got = cf.output_levels(q, new)
                want = {p: int(o) for p, o in zip(cf.outputs, r.outputs)}
            else:
                seen[v] = seen.get(v, 0) + 1
                f = cf.forced_value(v)
                if f is None:
                    if any(o not in ("Q0", "!Q0") for o in r.outputs):
                        raise SheetError(f"{cf.name}: truth row {r} gives levels where the cell holds")
                    continue
                got = cf.output_levels(f, v)
                if any(o in ("Q0", "!Q0") for o in r.outputs):
                    raise SheetError(f"{cf.name}: truth row {r} holds where the cell is forced")
                want = {p: int(o) for p, o in zip(cf.outputs, r.outputs)}
            if got != want:
                raise SheetError(f"{cf.name}: truth row {r} disagrees with the function at {v}")
    full = set(itertools.product((0, 1), repeat=n))
    if set(seen) != full:
        raise SheetError(f"{cf.name}: the truth table leaves {len(full - set(seen))} input vectors out")


# ---------------------------------------------------------------- what the page reads

@dataclass
class Column:
    """One corner of the page: what the written Liberty holds, what only the results store holds, the
    kit's leakage of the same cell, and the switching cycles. A corner where the cell is not released
    holds its pending row alone."""
    corner: str
    process: str
    pending: str | None = None
    rec: dict | None = None
    lib: Path | None = None
    sha256: str = ""
    vdd: float = 0.0
    temp: float = 0.0
    area: float = 0.0
    function: list[tuple[str, str]] = field(default_factory=list)
    outputs: dict[str, str] = field(default_factory=dict)
    pins: dict[str, dict] = field(default_factory=dict)
    leakage: dict[str, float] = field(default_factory=dict)
    tables: dict[tuple, dict] = field(default_factory=dict)
    pulses: dict[tuple, object] = field(default_factory=dict)
    kit_leakage: dict[str, float] = field(default_factory=dict)
    kit_matched: int = 0
    section: str = ""
    models: list[str] = field(default_factory=list)
    psp: list[str] = field(default_factory=list)
    cycles: dict[str, dict] = field(default_factory=dict)

    @property
    def released(self) -> bool:
        return self.pending is None


def corner_process(corner: str) -> str:
    return corner.split("_", 1)[0]


def build_corners(build: Path) -> list[str]:
    """Every corner of the build, results or Liberty, tt, ss and ff first."""
    lib = Path(build) / "lib"
    names = set(store.corners(build))
    if lib.is_dir():
        names |= {p.name for p in lib.iterdir() if p.is_dir() and not p.name.startswith(".")}
    rank = {p: i for i, p in enumerate(CORNER_ORDER)}
    return sorted(names, key=lambda c: (rank.get(corner_process(c), len(rank)), c))


def build_cells(build: Path, corners: list[str]) -> list[str]:
    """Every cell with results or a written Liberty at some corner of the build."""
    names = set()
    for c in corners:
        names |= set(store.cells(build, c))
        names |= {p.stem for p in (Path(build) / "lib" / c).glob("*.lib")}
    return sorted(names)


def _plain(v) -> str:
    return str(v).strip('"').strip("'")


def _agree(a: float, b: float) -> bool:
    return abs(a - b) <= WRITTEN_REL * max(abs(a), abs(b))


def delay_groups(cell, scale: dict[str, float], path: Path) -> dict[tuple, dict]:
    """(pin, related pin, timing_type, when) -> {table kind: nldm.Table} of each timing group of a cell
    that holds delay tables, `when` "" where the group has none. liberty.timing_tables keys a table
    without its group's `when`, so each group is read by it alone, and two groups that differ only by
    their `when` stay apart. Two groups of one key are an error."""
    from liberty.types import Group
    out = {}
    for p in cell.get_groups("pin"):
        for t in p.get_groups("timing"):
            tables = libmod.timing_tables(Group("cell", cell.args, [], [Group("pin", p.args, [], [t])]), scale, path)
            if not tables:
                continue
            [(pin, rp, tt)] = {k[:3] for k in tables}
            when = libmod.attribute(t, "when")
            key = (pin, rp, tt, "" if when is None else _plain(when))
            if key in out:
                raise SheetError(f"{path}: cell {_plain(cell.args[0])}: pin {pin}: two {tt} groups of {rp}"
                                 + (f" when {key[3]}" if key[3] else " without a when"))
            out[key] = {k[3]: v for k, v in tables.items()}
    return out


def pulse_label(pin: str, level: int) -> str:
    return f"{pin} {'high' if level else 'low'} pulse"


def arc_label(key: tuple[str, str, str, str]) -> str:
    """A clear, preset or release group by its pins, output edge, timing_type and `when`."""
    pin, rp, tt, when = key
    return f"{rp} to {pin} {cellsmod.ONE_EDGE[tt]}, {tt}" + (f" when {when}" if when else "")


def async_keys(cf: cellsmod.CellFunction) -> list[tuple[str, str, str, str]]:
    """(pin, related pin, timing_type, when) of each clear, preset and release group of the function."""
    return [(a.pin, a.related_pin, a.timing_type, a.when) for a in cf.asynchronous_arcs()]


def async_delay(col: Column, key: tuple) -> object:
    """The delay table of a clear, preset or release group: the one edge its timing_type holds."""
    return col.tables[key][f"cell_{cellsmod.ONE_EDGE[key[2]]}"]


def timing_misfit(col: Column, cf: cellsmod.CellFunction) -> str | None:
    """What sets a column's pulse-width and asynchronous groups apart from those of the function: the
    groups missing and the groups extra. None when they are the same."""
    arcs = async_keys(cf)
    have = [k for k in col.tables if k[1] in cf.async_pins]
    missing = [pulse_label(*k) for k in cf.pulses() if k not in col.pulses]
    missing += [arc_label(k) for k in arcs if k not in have]
    extra = [pulse_label(*k) for k in col.pulses if k not in cf.pulses()]
    extra += [f"{k[1]} to {k[0]} {k[2]}" + (f" when {k[3]}" if k[3] else "") for k in have if k not in arcs]
    extra += [f"{arc_label(k)} without cell_{cellsmod.ONE_EDGE[k[2]]}" for k in arcs
              if k in have and f"cell_{cellsmod.ONE_EDGE[k[2]]}" not in col.tables[k]]
    parts = ([f"no table of {libmod.listing(missing)}"] if missing else []) + (
        [f"the tables of {libmod.listing(extra)}, which the function does not give"] if extra else [])
    return "; ".join(parts) or None


def timing_stale(col: Column, cf: cellsmod.CellFunction, rec: dict) -> list[str]:
    """The pulse widths and the clear and preset delays that the sheet prints and the results store
    does not give to the Liberty's six figures."""
    out = []
    pulses = {(t["pin"], t["level"]): t for t in rec["pulses"]}
    for k, t in col.pulses.items():
        r = pulses.get(k)
        if r is None or not (_agree(r["index_1_s"][0], t.index_1[0]) and _agree(r["values_s"][0], t.values[0])):
            out.append(f"{pulse_label(*k)} width")
    tables = {(t["pin"], t["related_pin"], t["timing_type"], t.get("when", "")): t for t in rec["tables"]}
    for k in async_keys(cf):
        t, r = async_delay(col, k), tables.get(k)
        if (r is None or len(r["index_1_s"]) != len(t.index_1) or not _agree(r["index_2_F"][0], t.index_2[0])
                or not all(_agree(r["index_1_s"][i], t.index_1[i]) and _agree(r["delay_s"][i][0], t.values[i][0])
                           for i in picked_slews(t.index_1))):
            out.append(f"{arc_label(k)} delay")
    return out


def read_column(kit: kitmod.Kit, build: Path, corner: str, cf: cellsmod.CellFunction,
                pending: dict[str, str]) -> Column:
    """A corner of the page. A cell whose Liberty is missing at the corner is not released there when
    the pending list holds its row; without the row the sheet fails."""
    process = corner_process(corner)
    col = Column(corner, process)
    path = Path(build) / "lib" / corner / f"{cf.name}.lib"
    if not store.cells(build, corner):
        raise SheetError(f"corner {corner} has no results in {Path(build) / 'results' / corner}")
    if not path.exists():
        key = release_key(cf.name, process)
        if key not in pending:
            raise SheetError(f"{path} is missing and the pending list has no row {key}")
        col.pending = pending[key]
        return col

    # read what the Liberty holds
    group, sc, lib = libmod.cell_of(path, cf.name)
    where = f"{path}: cell {cf.name}"
    col.lib = path
    col.sha256 = hashlib.sha256(path.read_bytes()).hexdigest()
    col.vdd = libmod.number(lib, "nom_voltage", str(path)) * sc["voltage"]
    col.temp = libmod.number(lib, "nom_temperature", str(path))
    col.area = libmod.number(group, "area", where)
    seq = group.get_groups("ff") + group.get_groups("latch")
    if len(seq) != 1:
        raise SheetError(f"{where}: {len(seq)} ff or latch groups, not one")
    col.function = [(seq[0].group_name, ", ".join(_plain(a) for a in seq[0].args))]
    col.function += [(a.name, _plain(a.value)) for a in seq[0].attributes]
    for p in cf.outputs:
        g = group.get_groups("pin", p)
        if len(g) != 1:
            raise SheetError(f"{where}: {len(g)} pin groups {p}")
        col.outputs[p] = _plain(libmod.attribute(g[0], "function"))
    for p in cf.inputs:
        g = group.get_groups("pin", p)
        if len(g) != 1:
            raise SheetError(f"{where}: {len(g)} pin groups {p}")
        at = f"{where} pin {p}"
        pin = {k: libmod.number(g[0], k, at) * sc["cap"] for k in ("capacitance", "rise_capacitance",
                                                                  "fall_capacitance")}
        for k in ("rise_capacitance_range", "fall_capacitance_range"):
            r = libmod.attribute(g[0], k)
            try:
                lo, hi = (float(x) * sc["cap"] for x in r)
            except (TypeError, ValueError):
                raise SheetError(f"{at}: {k} {r!r} is not two numbers") from None
            pin[k] = (lo, hi)
        col.pins[p] = pin
    col.leakage = libmod.leakage_by_when(group, sc["power"], path)
    col.tables = delay_groups(group, sc, path)
    col.pulses = libmod.pulse_tables(group, sc, path)

    # hold the pulse-width, clear and preset groups to the function
    misfit = timing_misfit(col, cf)
    if misfit:
        raise SheetError(f"{where}: {misfit}")

    # take what only the results store holds, and hold the Liberty to it
    rec = store.load(build, corner, cf.name, need=("pins_A", "gate", "post_ramp", "slews_s", "tables", "pulses"))
    col.rec = rec
    if not _agree(rec["vdd_V"], col.vdd) or not _agree(rec["temp_C"], col.temp):
        raise SheetError(f"{path}: {col.vdd:g} V {col.temp:g} C, the results {rec['vdd_V']:g} V {rec['temp_C']:g} C")
    ours = {s["when"]: s["leakage_power_W"] for s in rec["states"]}
    if set(ours) != set(col.leakage):
        raise SheetError(f"{path}: its {len(col.leakage)} leakage states are not the {len(ours)} of "
                         f"{store.path(build, corner, cf.name)} (run `inputleaksheet lib`)")
    stale = [w for w in ours if not _agree(ours[w], col.leakage[w])]
    stale += [f"{p} capacitance" for p in cf.inputs
              if not _agree(rec["pins"][p]["capacitance_F"], col.pins[p]["capacitance"])]
    stale += timing_stale(col, cf, rec)
    if stale:
        raise SheetError(f"{path} disagrees with {store.path(build, corner, cf.name)} at "
                         f"{libmod.listing(stale)} (run `inputleaksheet lib`)")

    # read the kit's leakage of the same cell, for comparison only
    c = decks.Corner.of_record(kit, rec)
    col.section = c.section
    shipped = c.shipped
    kit_cell = kitmod.liberty_cells(shipped, [cf.name])[cf.name]
    col.kit_leakage = libmod.leakage_by_when(kit_cell, checkmod._kit_scale(shipped, "leakage_power_unit", "W"),
                                             shipped)
    pairs, _, _ = checkmod.match_states(col.leakage, col.kit_leakage)
    col.kit_matched = len(pairs)
    col.models = [p.name for p in kitmod.model_files(kit, c.section)]
    col.psp = kitmod.psp_statement(kit, c.section)
    return col


@dataclass
class Sheet:
    cell: str
    cf: cellsmod.CellFunction
    width: float
    height: float
    columns: list[Column]
    truth: list[TruthRow]
    omitted: list[str]
    command: str
    commit: str
    bound: tuple[float, float]          # the cycle check's rel and abs (A)

    @property
    def released(self) -> list[Column]:
        return [c for c in self.columns if c.released]

    @property
    def pages(self) -> int:
        return 2 if len(self.cf.inputs) > ONE_PAGE_INPUTS else 1


def commit_of(root: Path) -> str:
    """The commit of the project root, with a word on uncommitted changes, or a plain statement that
    there is none."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True,
                              timeout=60)
        if head.returncode != 0:
            return "none (not a git checkout)"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        return f"none (git did not answer: {e})"
    text = head.stdout.strip()
    if dirty.returncode != 0 or dirty.stdout.strip():
        text += " with uncommitted changes"
    return text


def read_sheet(kit: kitmod.Kit, build: Path, cf: cellsmod.CellFunction, corners: list[str],
               pending: dict[str, str], cells: list[str], command: str, commit: str, bounds: dict) -> Sheet:
    columns = [read_column(kit, build, c, cf, pending) for c in corners]
    if not any(c.released for c in columns):
        raise SheetError(f"{cf.name} is released at no corner of {build}")
    first = next(c for c in columns if c.released)
    for c in columns:
        if c.released and (c.function, c.outputs, c.area) != (first.function, first.outputs, first.area):
            raise SheetError(f"{cf.name}: the function or area written at {c.corner} differs from {first.corner}")
    macro = kitmod.read_lef_macro(kit.lef, cf.name)
    return Sheet(cf.name, cf, macro.width, macro.height, columns, truth_table(cf),
                 omitted_rows(pending, cf.name, cells), command, commit,
                 checkmod._bound(bounds, "gate_model"))


# ---------------------------------------------------------------- switching cycles

def run_cycles(kit: kitmod.Kit, build: Path, sheets: list[Sheet], funcs: dict[str, cellsmod.CellFunction],
               bounds: dict, jobs: int | None, say, on_runner=None) -> None:
    """The switching cycle of every input of the sheets' cells at each corner where they are released
    (sim.cycles through the runner and its cache); each column gets its cell's cycles."""
    from . import run, sim
    settle = checkmod.settle_bounds(bounds)
    rel, abs_ = checkmod._bound(bounds, "gate_model")
    corners: dict[str, list[Column]] = {}
    for sh in sheets:
        for col in sh.released:
            corners.setdefault(col.corner, []).append(col)
    for corner, cols in corners.items():
        records = {col.rec["cell"]: col.rec for col in cols}
        c = decks.Corner.of_record(kit, cols[0].rec)
        runner = run.Runner(kit, build, c.section, jobs=jobs)
        if on_runner is not None:
            on_runner(runner)
        got = sim.cycles(runner, c, [funcs[n] for n in records], records, settle, rel, abs_)
        for col in cols:
            col.cycles = got[col.rec["cell"]]
        say(f"{corner}: {sum(len(v) for v in got.values())} cycles; {runner.fresh} decks run, "
            f"{runner.done - runner.fresh} from the cache")
        for line in runner.cpu_lines():
            say(f"  {line}")


# ---------------------------------------------------------------- drawing

PAGE_W, PAGE_H = 595.28, 841.89        # A4 in points
MARGIN = 18.0
MONO = "DejaVu Sans Mono"
SANS = "DejaVu Sans"
SIZE = 6.0
PITCH = 6.8
CHAR_W = 0.602 * SIZE                  # the advance of DejaVu Sans Mono
MONO_CHARS = int((PAGE_W - 2 * MARGIN) / CHAR_W)
LINTHRESH_A = 1e-12                    # the displacement axis is linear within this current
PART_COLOURS = {"tunnel": "black", "igs": "tab:blue", "igd": "tab:orange", "igb": "tab:green"}
SLEW_STYLES = ("-", "--", ":")
TIMING_HEIGHT = 26.0                   # pt, each clock-to-Q plot
MIN_PLOT_SCALE = 0.75                  # the plots of a page with long text may shrink to this
TABLE_COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:brown", "tab:olive")
NOT_RELEASED = "not released at this corner"
PULSE_HEAD = "pulse width at the first slew"
ASYNC_HEAD = ", delay at the slews above"


def _style():
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcParams.update({
        "font.family": SANS, "font.size": SIZE, "axes.titlesize": SIZE, "axes.labelsize": SIZE,
        "xtick.labelsize": SIZE, "ytick.labelsize": SIZE, "legend.fontsize": SIZE, "pdf.fonttype": 42,
        "axes.linewidth": 0.5, "lines.linewidth": 0.8, "xtick.major.width": 0.5, "ytick.major.width": 0.5,
        "xtick.major.size": 2, "ytick.major.size": 2, "xtick.minor.size": 1, "ytick.minor.size": 1,
        "xtick.major.pad": 1.5, "ytick.major.pad": 1.5, "axes.labelpad": 1.5, "path.simplify": False,
        "axes.formatter.useoffset": False, "text.hinting": "none"})


class Page:
    """Places lines of text and axes down an A4 page, in points from its top-left corner."""

    def __init__(self, title: str, number: str, scale: float = 1.0):
        import matplotlib.pyplot as plt
        self.fig = plt.figure(figsize=(PAGE_W / 72, PAGE_H / 72))
        self.y = MARGIN
        self.scale = scale
        self.flexible = 0.0
        self.fig.text(self._x(PAGE_W - MARGIN), self._y(MARGIN), number, ha="right", va="top", size=SIZE)
        self.text(MARGIN, title, size=12, family=SANS, weight="bold", pitch=15)

    def _x(self, x: float) -> float:
        return x / PAGE_W

    def _y(self, y: float) -> float:
        return 1 - y / PAGE_H

    def text(self, x: float, line: str, size: float = SIZE, family: str = MONO, pitch: float = PITCH, **kw):
        self.fig.text(self._x(x), self._y(self.y), line, size=size, family=family, va="top", ha="left", **kw)
        self.y += pitch

    def lines(self, lines: list[str], x: float = MARGIN):
        for ln in lines:
            self.text(x, ln)

    def heading(self, line: str, note: str = ""):
        """A section's title, and on its right a short note in plain text."""
        self.y += 2.5
        if note:
            self.fig.text(self._x(PAGE_W - MARGIN), self._y(self.y + 1), note, size=SIZE, family=SANS, va="top",
                          ha="right")
        self.text(MARGIN, line, size=7, family=SANS, weight="bold", pitch=9)

    def axes(self, x: float, width: float, height: float, top: float | None = None):
        top = self.y if top is None else top
        return self.fig.add_axes([self._x(x), self._y(top + height), width / PAGE_W, height / PAGE_H])

    def plot_height(self, height: float) -> float:
        """The height of a row of plots at the page's scale; the page keeps the sum of the heights asked."""
        self.flexible += height
        return height * self.scale

    def room(self) -> float:
        return PAGE_H - MARGIN - self.y


def _wrap(text: str, width: int = MONO_CHARS, indent: str = "  ") -> list[str]:
    return textwrap.wrap(text, width=width, subsequent_indent=indent, break_on_hyphens=False)


def _slots(n: int, left: float, gap: float) -> list[tuple[float, float, float]]:
    """(column left, axes left, axes width) of n columns across the page."""
    width = (PAGE_W - 2 * MARGIN - (n - 1) * gap) / n
    return [(MARGIN + k * (width + gap), MARGIN + k * (width + gap) + left, width - left) for k in range(n)]


def _column_lines(page: Page, lines: list[str], x: float, n: int) -> None:
    width = int(_slots(n, left=0, gap=8)[0][2] / CHAR_W)
    for ln in lines:
        page.lines(_wrap(ln, width), x=x)


def draw_header(page: Page, sh: Sheet) -> None:
    page.text(MARGIN, f"{describe(sh.cf)}, IHP SG13G2 standard cell: leakage by state and gate current at each input, "
                      f"from ngspice runs of the kit's netlist", family=SANS, pitch=8.5)
    for col in sh.columns:
        if col.released:
            page.text(MARGIN, f"{col.corner}  {fig(col.vdd)} V  {fig(col.temp)} C  {col.section}  "
                              f"lib/{col.corner}/{sh.cell}.lib  sha256 {col.sha256}")
        else:
            page.lines(_wrap(f"{col.corner}  {NOT_RELEASED}; signoff/pending: {col.pending}"))
    for what, get in (("models", lambda c: tuple(c.models)), ("psp", lambda c: tuple(c.psp))):
        done = set()
        for col in sh.released:
            key = get(col)
            if key in done:
                continue
            done.add(key)
            sections = ", ".join(c.section for c in sh.released if get(c) == key)
            if what == "models":
                page.lines(_wrap(f"models: {key[0]} section {sections}, reading {', '.join(key[1:])}"))
            else:
                for line in key:
                    page.lines(_wrap(f"PSP at {sections}, as the cards write it: {line}"))
    page.lines(_wrap(f"made by: {sh.command}, at commit {sh.commit}"))


def truth_lines(sh: Sheet) -> list[str]:
    names = list(sh.cf.inputs) + ["|"] + list(sh.cf.outputs)
    width = [max(len(n), 4) for n in names]
    rows = [names] + [list(r.inputs) + ["|"] + list(r.outputs) for r in sh.truth]
    return ["  ".join(f"{v:<{w}}" for v, w in zip(r, width)).rstrip() for r in rows]


def draw_function(page: Page, sh: Sheet) -> None:
    page.heading("Function")
    col = sh.released[0]
    kind, args = col.function[0]
    attrs = ", ".join(f"{k} {v}" for k, v in col.function[1:])
    split = 0.5 * (PAGE_W - 2 * MARGIN)
    width = int((split - 8) / CHAR_W)
    left = _wrap(f"Liberty: {kind} ({args}) {attrs}", width)
    left += _wrap("outputs: " + ", ".join(f"{p} = {f}" for p, f in col.outputs.items()), width)
    left += [f"area {fig(col.area, 6)} um2 (Liberty)", f"W x H {fig(sh.width)} x {fig(sh.height)} um (LEF)"]
    left += _wrap("Truth table of the cells file: X either level, held steady; "
                  + ("rise or fall the clock's active edge; " if sh.cf.kind == "ff" else "")
                  + "Q0 the stored level, held.", width)
    top = page.y
    page.lines(left)
    after = page.y
    page.y = top
    page.lines(truth_lines(sh), x=MARGIN + split)
    page.y = max(after, page.y)


def _range(r) -> str:
    return f"{fig(r[0] * 1e15, 6)}..{fig(r[1] * 1e15, 6)}"


def _table(rows: list[list[str]]) -> list[str]:
    widths = [max(len(r[i]) for r in rows if len(r) > i) for i in range(max(len(r) for r in rows))]
    return ["  ".join(f"{v:<{w}}" for v, w in zip(r, widths)).rstrip() for r in rows]


def pin_rows(sh: Sheet) -> tuple[list[str], list[str]]:
    cap = [["pin", "corner", "C(fF)", "C_rise(fF)", "C_fall(fF)", "C_rise_range(fF)", "C_fall_range(fF)",
            "post_rise(fF)", "post_fall(fF)"]]
    gate = [["pin", "corner", "I_tun(pA)", "I_max(pA)", "I_max_state", "I_min(pA)", "I_min_state",
             "C_tun(zF)", "C+C_tun(fF)"]]
    for p in sh.cf.inputs:
        for col in sh.columns:
            if not col.released:
                cap.append([p, col.corner, NOT_RELEASED])
                gate.append([p, col.corner, NOT_RELEASED])
                continue
            w = col.pins[p]
            post = col.rec["pins"][p]["post_ramp"]
            cap.append([p, col.corner, fig(w["capacitance"] * 1e15, 6), fig(w["rise_capacitance"] * 1e15, 6),
                        fig(w["fall_capacitance"] * 1e15, 6), _range(w["rise_capacitance_range"]),
                        _range(w["fall_capacitance_range"]), fig(post["rise_F"] * 1e15),
                        fig(post["fall_F"] * 1e15)])
            g = col.rec["pins"][p]["gate"]
            gate.append([p, col.corner, fig(g["i_tun_A"] * 1e12), fig(g["i_max_A"] * 1e12), g["i_max_when"],
                         fig(g["i_min_A"] * 1e12), g["i_min_when"], zf(g["c_tun_F"]),
                         fig(g["c_plus_ctun_F"] * 1e15, 6)])
    return _table(cap), _fit(gate, 5)


def _fit(rows: list[list[str]], split: int, keep: int = 2) -> list[str]:
    """A table, or two when it is wider than the page: the first `split` columns, then the first `keep`
    and the rest."""
    lines = _table(rows)
    if max(len(ln) for ln in lines) <= MONO_CHARS:
        return lines
    return _table([r[:split] for r in rows]) + _table([r[:keep] + r[split:] for r in rows])


def draw_pins(page: Page, sh: Sheet) -> None:
    cap, gate = pin_rows(sh)
    page.heading("Input pins", "C, ranges: written Liberty; post, gate current, C_tun: results store")
    page.lines(cap)
    page.lines(_wrap("C (the Liberty's capacitance): the mean of C_rise and C_fall, the charge over the rail-to-rail "
                     "ramp of the first slew over VDD. Ranges: the least and greatest over the side states and three "
                     "slews; OpenSTA applies the range, the least on hold (min) paths and the greatest on setup (max) "
                     "paths. post: the charge after the ramp while the first stage switches, over VDD, not in C."))
    page.y += 2
    page.lines(gate)
    ramps = sorted({col.rec["pins"][p]["gate"]["t_r_s"] for col in sh.released for p in sh.cf.inputs})
    counts = sorted({len(col.rec["states"]) for col in sh.released})
    page.lines(_wrap(f"Gate current into the cell: I_tun the mean of |I_pin| over the "
                     f"{' or '.join(str(n) for n in counts)} states, I_max and I_min the greatest and least with "
                     f"their states. C_tun = |I_max - I_min| / VDD x t_r, t_r "
                     f"{' or '.join(fig(t * 1e12) + ' ps' for t in ramps)} (the rail-to-rail ramp of the first "
                     f"slew); C_tun and C + C_tun are not in the Liberty."))


def leakage_lines(col: Column, states: int) -> list[str]:
    ours = col.leakage
    lo_w, lo, hi_w, hi = extremes(ours)
    mean = sum(ours.values()) / len(ours)
    lines = [f"ours: {len(ours)} of {states} states, mean {fig(mean * 1e12)} pW",
             f"min {fig(lo * 1e12)} pW {lo_w}", f"max {fig(hi * 1e12)} pW {hi_w}"]
    if col.kit_leakage:
        _, k_lo, _, k_hi = extremes(col.kit_leakage)
        k_mean = sum(col.kit_leakage.values()) / len(col.kit_leakage)
        lines.append(f"kit's min/avg/max {fig(k_lo * 1e12)}/{fig(k_mean * 1e12)}/{fig(k_hi * 1e12)} pW, "
                     f"{len(col.kit_leakage)} states")
    return lines


def draw_leakage(page: Page, sh: Sheet) -> None:
    page.heading("Leakage power by state (written Liberty)",
                 "dots: ours, red the least and greatest; solid: our mean; dashed: the kit's min, avg and max "
                 "(its shipped Liberty)")
    n = len(sh.columns)
    top = page.y
    height = page.plot_height(28.0)
    bottoms = []
    for (x0, ax_x, ax_w), col in zip(_slots(n, left=24, gap=8), sh.columns):
        page.y = top
        page.text(x0, col.corner)
        if not col.released:
            _column_lines(page, [NOT_RELEASED, "(its pending row is quoted in the header)"], x0, n)
            bottoms.append(page.y)
            continue
        ours = col.leakage
        order = sorted(ours, key=lambda w: ours[w])
        lo_w, lo, hi_w, hi = extremes(ours)
        ax = page.axes(ax_x, ax_w, height, top=page.y + 1)
        ax.plot(range(len(order)), [ours[w] * 1e12 for w in order], "o", ms=1.8, color="black")
        ax.plot([order.index(lo_w), order.index(hi_w)], [lo * 1e12, hi * 1e12], "o", ms=2.6, color="tab:red")
        ax.axhline(sum(ours.values()) / len(ours) * 1e12, color="black", lw=0.5)
        if col.kit_leakage:
            _, k_lo, _, k_hi = extremes(col.kit_leakage)
            for v in (k_lo, sum(col.kit_leakage.values()) / len(col.kit_leakage), k_hi):
                ax.axhline(v * 1e12, color="tab:blue", lw=0.5, ls="--")
        ax.margins(x=0.04, y=0.15)
        ax.set_xticks([])
        ax.set_xlabel("states, sorted", labelpad=1)
        ax.set_ylabel("pW")
        page.y += height + 9
        _column_lines(page, leakage_lines(col, len(sh.cf.states())), x0, n)
        bottoms.append(page.y)
    page.y = max(bottoms)


def segmented(t: np.ndarray, edges: list[dict]) -> tuple[np.ndarray, np.ndarray]:
    """The time of a cycle on its segmented axis: region k spans k to k + 1 whatever its length. Returns
    the axis position and the index of each sample kept (every sample inside some region)."""
    xs, idx = [], []
    for k, e in enumerate(edges):
        t0, t1 = e["t0_s"], e["t1_s"]
        if not t1 > t0:
            raise SheetError(f"cycle region {e['region']} from {t0} s to {t1} s is empty")
        inside = np.nonzero((t >= t0) & (t <= t1))[0]
        xs.append(k + (t[inside] - t0) / (t1 - t0))
        idx.append(inside)
    return np.concatenate(xs), np.concatenate(idx)


def durations(rec: dict) -> tuple[str, str, str]:
    """The hold of the steady regions (us) and the two ramps (ps) of a cycle, as printed."""
    e = {x["region"]: x for x in rec["edges"][:4]}
    return (fig((e["OFF"]["t1_s"] - e["OFF"]["t0_s"]) * 1e6), fig((e["LH"]["t1_s"] - e["LH"]["t0_s"]) * 1e12),
            fig((e["HL"]["t1_s"] - e["HL"]["t0_s"]) * 1e12))


def draw_cycles(page: Page, sh: Sheet) -> None:
    page.heading("Input current over the switching cycle (cycle decks)",
                 "black: tunnelling current; blue igs, orange igd, green igb; grey: pin voltage; red: displacement")
    cols = sh.columns
    spans = {durations(col.cycles[p]) for col in sh.released for p in sh.cf.inputs}
    common = spans.pop() if len(spans) == 1 else None
    axis = (f"OFF, ON and OFF {common[0]} us each, ramps LH {common[1]} ps and HL {common[2]} ps" if common
            else "the hold of the steady regions given with each check")
    rel, abs_ = sh.bound
    page.lines(_wrap(f"Each input low, rising, high, falling and low again from its first side state. Time axis: "
                     f"each region its own slice, not to scale ({axis}). Top: the tunnelling current, the sum over "
                     f"the pin's transistors of type x (igs + igd + igb), with its three parts, pA, each steady "
                     f"level labelled; the pin voltage on the right axis, V. Bottom: the displacement current of "
                     f"the ramps (the source's current less the tunnelling current), uA, on a symmetric log axis "
                     f"linear within {fig(LINTHRESH_A * 1e12)} pA, never summed into the tunnelling current. check: "
                     f"the worst steady region's |I_tun - I_bank| over max({fig(rel * 100)}% of I_bank, "
                     f"{fig(abs_ * 1e12)} pA), I_bank the bank .op's current of its state."))
    slots = _slots(len(cols), left=26, gap=18)
    page.y += 1
    for (x0, _, _), col in zip(slots, cols):
        page.fig.text(page._x(x0), page._y(page.y), col.corner, size=SIZE, family=MONO, va="top")
    page.y += PITCH
    for p in sh.cf.inputs:
        ref = next(col.cycles[p] for col in sh.released)
        off = next(s["when"] for s in ref["steady"] if s["region"] == "OFF")
        on = next(s["when"] for s in ref["steady"] if s["region"] == "ON")
        checks = [f"{col.corner} {fig(max(s['share'] for s in col.cycles[p]['steady']))}"
                  + ("" if common else f" (hold {durations(col.cycles[p])[0]} us)") for col in sh.released]
        page.y += 1
        for ln in _wrap(f"{p}: OFF {off}, ON {on}; check {', '.join(checks)}"):
            page.text(MARGIN, ln, weight="bold")
        heights = (page.plot_height(27.0), page.plot_height(14.0))
        top = page.y
        bottoms = []
        for (x0, ax_x, ax_w), col in zip(slots, cols):
            page.y = top
            if not col.released:
                _column_lines(page, [NOT_RELEASED], x0, len(cols))
            else:
                _cycle_axes(page, col.cycles[p], ax_x, ax_w, col.vdd, heights)
            bottoms.append(page.y)
        page.y = max(bottoms)


def _cycle_axes(page: Page, rec: dict, x: float, w: float, vdd: float, heights: tuple[float, float]) -> None:
    from matplotlib.ticker import FixedFormatter, FixedLocator, MaxNLocator, NullFormatter
    t = np.asarray(rec["time_s"])
    xs, idx = segmented(t, rec["edges"])
    n = len(rec["edges"])
    ht, hd = heights

    # draw the tunnelling current, its parts, the steady levels and the pin voltage
    ax = page.axes(x, w, ht, top=page.y + 1)
    for name in ("igs", "igd", "igb", "tunnel"):
        ax.plot(xs, np.asarray(rec[f"{name}_A"])[idx] * 1e12, color=PART_COLOURS[name],
                lw=1.0 if name == "tunnel" else 0.6)
    lo, hi = ax.get_ylim()
    ax.set_ylim(lo - 0.45 * (hi - lo), hi + 0.45 * (hi - lo))
    ax.yaxis.set_major_locator(MaxNLocator(nbins=3, prune="lower"))
    steady = {0: rec["steady"][0], 2: rec["steady"][1], 4: rec["steady"][2]}
    for k, s in steady.items():
        level = s["tunnel_A"] * 1e12
        ax.text(k + 0.5, level, f"{fig(level)} pA", family=MONO, size=SIZE, ha="center",
                va="bottom" if level >= 0 else "top",
                bbox={"boxstyle": "square,pad=0.1", "fc": "white", "ec": "none", "alpha": 0.8})
    ax.set_xlim(0, n)
    ax.xaxis.set_major_locator(FixedLocator(range(n + 1)))
    ax.xaxis.set_major_formatter(NullFormatter())
    ax.set_ylabel("pA")
    ax.grid(axis="x", lw=0.3, color="0.8")
    twin = ax.twinx()
    twin.plot(xs, np.asarray(rec["v_pin_V"])[idx], color="0.6", lw=0.6)
    twin.set_ylim(-0.2 * vdd, 1.2 * vdd)
    twin.yaxis.set_major_locator(FixedLocator([0, vdd]))
    twin.yaxis.set_major_formatter(FixedFormatter(["0", f"{vdd:.3g}"]))
    page.y += ht + 4

    # draw the displacement current on its own axis
    ad = page.axes(x, w, hd)
    ad.plot(xs, np.asarray(rec["displacement_A"])[idx] * 1e6, color="tab:red", lw=0.6)
    ad.set_yscale("symlog", linthresh=LINTHRESH_A * 1e6)
    peak = max(LINTHRESH_A, float(np.max(np.abs(rec["displacement_A"])))) * 1e6
    top = 10.0 ** math.ceil(math.log10(peak))
    ad.set_ylim(-top, top)
    ad.yaxis.set_major_locator(FixedLocator([-top, 0, top]))
    ad.yaxis.set_major_formatter(FixedFormatter([f"{-top:g}", "0", f"{top:g}"]))
    ad.yaxis.set_minor_locator(FixedLocator([]))
    ad.set_ylabel("uA", labelpad=1)
    ad.set_xlim(0, n)
    ad.set_xticks([k + 0.5 for k in range(n)], [e["region"] for e in rec["edges"]])
    ad.tick_params(axis="x", length=0, pad=1)
    ad.set_xticks(range(n + 1), minor=True)
    ad.grid(axis="x", which="minor", lw=0.3, color="0.8")
    page.y += hd + 7


def clock_tables(col: Column, cf: cellsmod.CellFunction) -> list[tuple[tuple, str]]:
    """(group key, output edge) of each written delay table from a clock pin, in the Liberty's order."""
    return [(key, kind.split("_")[1]) for key, kinds in col.tables.items() if key[1] in cf.clock_pins
            for kind in kinds if kind in ("cell_rise", "cell_fall")]


def picked_slews(index_1) -> list[int]:
    """The first, middle and last slew of a table."""
    return [0, len(index_1) // 2, len(index_1) - 1]


def table_slews(sh: Sheet, col: Column) -> tuple[float, ...]:
    """The first, middle and last slew (s) of a column's clock tables and clear and preset delay
    tables, which must all have them."""
    tables = [col.tables[key][kind] for key, edge in clock_tables(col, sh.cf)
              for kind in (f"cell_{edge}", f"{edge}_transition")]
    tables += [async_delay(col, key) for key in async_keys(sh.cf)]
    slews = {tuple(t.index_1[i] for i in picked_slews(t.index_1)) for t in tables}
    if len(slews) != 1:
        raise SheetError(f"{sh.cell} at {col.corner}: the clock, clear and preset tables have "
                         f"{len(slews) or 'no'} slew axes, not one")
    return slews.pop()


def by_corner(items: list[tuple[str, str]]) -> str:
    """Figures as printed, once when every corner has the same, else each with its corners."""
    groups: dict[str, list[str]] = {}
    for corner, text in items:
        groups.setdefault(text, []).append(corner)
    return ", ".join(text + ("" if len(groups) == 1 else f" at {' and '.join(corners)}")
                     for text, corners in groups.items())


def slew_caption(slews: list[tuple[str, tuple[float, ...]]]) -> str:
    """The slews of the clock-to-Q plots and of the clear and preset delays, once for the row: one set
    when every corner has the same, else each set with its corners."""
    text = by_corner([(corner, f"{fig(s[0] * 1e9)} / {fig(s[1] * 1e9)} / {fig(s[2] * 1e9)} ns")
                      for corner, s in slews])
    return f"First, middle and last slew of each table: {text}"


def draw_timing(page: Page, sh: Sheet) -> None:
    from matplotlib.lines import Line2D
    cols = sh.columns
    names = []
    for col in sh.released:
        for (pin, rp, _, _), edge in clock_tables(col, sh.cf):
            if f"{rp} to {pin} {edge}" not in names:
                names.append(f"{rp} to {pin} {edge}")
    colour = {n: TABLE_COLOURS[k % len(TABLE_COLOURS)] for k, n in enumerate(names)}
    page.heading("Timing (written Liberty tables)")
    handles = [Line2D([], [], color=colour[n], label=n) for n in names]
    handles += [Line2D([], [], color="black", ls=s, label=f"{w} slew")
                for s, w in zip(SLEW_STYLES, ("first", "middle", "last"))]
    page.fig.legend(handles=handles, loc="upper right", ncol=len(handles), frameon=False,
                    bbox_to_anchor=(page._x(PAGE_W - MARGIN), page._y(page.y - 8.5)), handlelength=2.2,
                    columnspacing=1.2, borderaxespad=0, borderpad=0, handletextpad=0.5)
    page.lines(_wrap(slew_caption([(col.corner, table_slews(sh, col)) for col in sh.released])))
    page.lines(pulse_rows(sh))
    heights = [page.plot_height(TIMING_HEIGHT) for _ in range(2)]
    top = page.y
    bottoms = []
    for (x0, ax_x, ax_w), col in zip(_slots(len(cols), left=30, gap=10), cols):
        page.y = top
        page.text(x0, col.corner)
        if not col.released:
            _column_lines(page, [NOT_RELEASED], x0, len(cols))
            bottoms.append(page.y)
            continue
        keys = clock_tables(col, sh.cf)
        for n_row, (kind, label) in enumerate((("cell_{}", "delay\n(ps)"), ("{}_transition", "transition\n(ps)"))):
            ax = page.axes(ax_x, ax_w, heights[n_row])
            for key, edge in keys:
                pin, rp = key[:2]
                t = col.tables[key][kind.format(edge)]
                for i, style in zip(picked_slews(t.index_1), SLEW_STYLES):
                    ax.plot(np.asarray(t.index_2) * 1e15, np.asarray(t.values[i]) * 1e12, ls=style,
                            color=colour[f"{rp} to {pin} {edge}"], lw=0.7)
            ax.set_xscale("log")
            ax.set_ylabel(label, labelpad=1)
            if n_row == 0:
                ax.tick_params(labelbottom=False)
            else:
                ax.set_xlabel("load (fF)", labelpad=1)
            page.y += heights[n_row] + 3
        page.y += 7
        bottoms.append(page.y)
    page.y = max(bottoms)


def pulse_rows(sh: Sheet) -> list[str]:
    """The table of the pulse widths and of the clear and preset delays, a column a corner."""
    head = PULSE_HEAD + (ASYNC_HEAD if async_keys(sh.cf) else "")
    rows = [[head] + [col.corner for col in sh.columns]]
    for key in sh.cf.pulses():
        rows.append([pulse_label(*key)])
        for col in sh.columns:
            if not col.released:
                rows[-1].append(NOT_RELEASED)
                continue
            t = col.pulses[key]
            rows[-1].append(f"{fig(t.values[0] * 1e12)} ps at {fig(t.index_1[0] * 1e9)} ns")
    for key in async_keys(sh.cf):
        rows.append([arc_label(key)])
        for col in sh.columns:
            if not col.released:
                rows[-1].append(NOT_RELEASED)
                continue
            t = async_delay(col, key)
            rows[-1].append(" / ".join(fig(t.values[i][0] * 1e12) for i in picked_slews(t.index_1))
                            + f" ps at {fig(t.index_2[0] * 1e15)} fF")
    return _fit(rows, 1 + (len(sh.columns) + 1) // 2, keep=1)


def draw_footer(page: Page, sh: Sheet) -> None:
    page.heading("Not on this page")
    lines = []
    for row in sh.omitted:
        lines += _wrap(f"left out of the Liberty (signoff/pending): {row}")
    others = sorted({f"{rp} to {pin}" for col in sh.released for (pin, rp, _, _) in col.tables
                     if rp not in sh.cf.clock_pins and rp not in sh.cf.async_pins})
    if others:
        lines += _wrap(f"written in the Liberty, not plotted: the tables of {', '.join(others)}")
    page.lines(lines)


def _pages(sh: Sheet, scales: list[float]) -> list[Page]:
    n = sh.pages
    first = Page(sh.cell, f"page 1 of {n}", scales[0])
    draw_header(first, sh)
    draw_function(first, sh)
    draw_pins(first, sh)
    draw_leakage(first, sh)
    second = first if n == 1 else Page(f"{sh.cell} (continued)", f"page 2 of {n}", scales[1])
    draw_cycles(second, sh)
    draw_timing(second, sh)
    draw_footer(second, sh)
    return [first] if n == 1 else [first, second]


def draw(sh: Sheet) -> list:
    """The figures of a sheet, one a page. A page whose text runs long (a long build path in the made-by
    line) is drawn again with its plots shorter, down to MIN_PLOT_SCALE of their height; a page that
    would still run past its bottom margin is an error."""
    import matplotlib.pyplot as plt
    _style()
    pages = _pages(sh, [1.0, 1.0])
    if all(p.room() >= 0 for p in pages):
        return [p.fig for p in pages]
    for p in pages:
        plt.close(p.fig)

    # shorten the plots of each page that ran over, keeping a point to spare
    scales = []
    for k, p in enumerate(pages):
        if p.room() >= 0:
            scales.append(1.0)
            continue
        scales.append(1 - (1 - p.room()) / p.flexible if p.flexible else 0.0)
        if scales[k] < MIN_PLOT_SCALE:
            raise SheetError(f"{sh.cell}: page {k + 1} runs {-p.room():.0f} pt past its bottom margin, more "
                             f"than its plots can give up ({p.flexible * (1 - MIN_PLOT_SCALE):.0f} pt)")
    pages = _pages(sh, scales + [1.0])
    late = [(k, p) for k, p in enumerate(pages) if p.room() < 0]
    if late:
        for p in pages:
            plt.close(p.fig)
        k, p = late[0]
        raise SheetError(f"{sh.cell}: page {k + 1} runs {-p.room():.0f} pt past its bottom margin with its plots "
                         f"at {p.scale:.0%} of their height")
    return [p.fig for p in pages]


PDF_META = {"Creator": "inputleaksheet", "Producer": None, "CreationDate": None, "ModDate": None}


def pdf_bytes(figs: list, title: str) -> bytes:
    """The pages as one PDF, with no date."""
    from matplotlib.backends.backend_pdf import PdfPages
    buffer = io.BytesIO()
    with PdfPages(buffer, metadata={**PDF_META, "Title": title}) as out:
        for f in figs:
            out.savefig(f)
    return buffer.getvalue()


def png_bytes(figure) -> bytes:
    """A page as a PNG of 150 dpi, with no date."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=150, metadata={"Software": None})
    return buffer.getvalue()


# ---------------------------------------------------------------- writing the files

@contextlib.contextmanager
def held_interrupt():
    """Holds a Ctrl-C back while the block runs and delivers it at the end, to the handler that was in
    place. Outside the main thread, or under a handler set outside Python, nothing is held."""
    if threading.current_thread() is not threading.main_thread() or signal.getsignal(signal.SIGINT) is None:
        yield
        return
    caught = []
    previous = signal.signal(signal.SIGINT, lambda signum, frame: caught.append(signum))
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)
        if caught:
            signal.raise_signal(signal.SIGINT)


def _write_temp(path: Path, data: bytes) -> None:
    path.write_bytes(data)


def _replace_together(temps: dict[Path, Path]) -> None:
    """Renames each temporary file over its target. When a rename fails, the targets already replaced
    get their old contents back (or are removed when they had none)."""
    backups: dict[Path, Path] = {}
    done: list[Path] = []
    try:
        # copy the old targets aside until every rename has gone through
        for target in temps:
            if target.exists():
                backups[target] = target.with_name(f".{target.name}.old")
                shutil.copyfile(target, backups[target])
        for target, tmp in temps.items():
            os.replace(tmp, target)
            done.append(target)
    except OSError:
        for target in reversed(done):
            if target in backups:
                os.replace(backups[target], target)
            else:
                target.unlink(missing_ok=True)
        raise
    finally:
        for backup in backups.values():
            backup.unlink(missing_ok=True)


def save(files: dict[Path, bytes], wrote=None) -> None:
    """Writes each file to a temporary file beside it, then renames them all over their targets with
    Ctrl-C held back, so the targets are replaced together or not at all. `wrote` is called with each
    target once all are replaced. No temporary file is left, whatever ends the save."""
    temps: dict[Path, Path] = {}
    try:
        for target, data in files.items():
            target.parent.mkdir(parents=True, exist_ok=True)
            temps[target] = target.with_name(f".{target.name}.new")
            _write_temp(temps[target], data)
        with held_interrupt():
            _replace_together(temps)
            for target in files:
                if wrote is not None:
                    wrote(target)
    finally:
        with held_interrupt():
            for tmp in temps.values():
                tmp.unlink(missing_ok=True)


# ---------------------------------------------------------------- index.pdf from the cells' PDFs

PDF_REF = re.compile(rb"(?<![\d.])(\d+) 0 R\b")


def _pdf_objects(data: bytes, what: str) -> tuple[list[tuple[int, bytes]], int, int]:
    """The objects of a PDF as matplotlib writes it (one xref table, no object streams), in file order,
    each as the bytes between `N 0 obj` and `endobj`, and the numbers of the trailer's Root and Info."""
    end = re.search(rb"startxref\s+(\d+)\s+%%EOF\s*$", data)
    if not data.startswith(b"%PDF-") or end is None:
        raise SheetError(f"{what} is not a whole PDF")
    xref = int(end.group(1))
    head = re.compile(rb"xref\n0 (\d+)\n").match(data, xref)
    if head is None:
        raise SheetError(f"{what}: no xref table at byte {xref}")
    count = int(head.group(1))
    table = data[head.end():head.end() + 20 * count]
    entries = re.findall(rb"(\d{10}) \d{5} ([nf]) ?\r?\n", table)
    if len(entries) != count:
        raise SheetError(f"{what}: the xref table holds {len(entries)} of its {count} entries")
    trailer = data[head.end() + 20 * count:end.start()]
    root, info = (re.search(rb"/%s (\d+) 0 R" % key, trailer) for key in (b"Root", b"Info"))
    if root is None or info is None:
        raise SheetError(f"{what}: the trailer names no Root or no Info")
    starts = sorted((int(off), n) for n, (off, kind) in enumerate(entries) if kind == b"n")
    objects = []
    for (start, n), (stop, _) in zip(starts, starts[1:] + [(xref, None)]):
        text = data[start:stop]
        opening = b"%d 0 obj\n" % n
        if not (text.startswith(opening) and text.endswith(b"endobj\n")):
            raise SheetError(f"{what}: object {n} is not where the xref table puts it")
        objects.append((n, text[len(opening):-len(b"endobj\n")]))
    return objects, int(root.group(1)), int(info.group(1))


def join_pdfs(parts: list[bytes], title: str) -> bytes:
    """One PDF holding the pages of each part in order, as they were drawn. Every object of a part but
    its catalog, page tree and info keeps its bytes, renumbered, and its pages go under one page tree."""
    from matplotlib.backends.backend_pdf import Name, Reference, pdfRepr
    body: list[tuple[int, bytes]] = []
    kids: list[int] = []
    number = 3
    for k, data in enumerate(parts, 1):
        what = f"part {k} of the joined PDF"
        objects, root, info = _pdf_objects(data, what)
        by_number = dict(objects)
        tree = re.search(rb"/Pages (\d+) 0 R", by_number.get(root, b""))
        pages = int(tree.group(1)) if tree else None
        listed = re.search(rb"/Kids \[([^\]]*)\]", by_number.get(pages, b""))
        if listed is None:
            raise SheetError(f"{what}: no page tree")

        # renumber the objects after those of the parts before, the page tree as the joined one
        renumber = {pages: 2}
        for n, _ in objects:
            if n not in (root, pages, info):
                renumber[n] = number
                number += 1

        def ref(m: re.Match) -> bytes:
            n = int(m.group(1))
            if n not in renumber:
                raise SheetError(f"{what}: a reference to object {n}, which the part does not hold")
            return b"%d 0 R" % renumber[n]

        # rewrite the references of each dictionary; a stream's data is kept as it is
        for n, content in objects:
            if n in (root, pages, info):
                continue
            cut = content.find(b"\nstream\n")
            head, rest = (content, b"") if cut < 0 else (content[:cut], content[cut:])
            body.append((renumber[n], PDF_REF.sub(ref, head) + rest))
        kids += [renumber[int(x)] for x in PDF_REF.findall(listed.group(1))]

    # write the catalog and the page tree, the parts' objects, the info, the xref table and the trailer
    info_number = number
    body = [(1, pdfRepr({"Type": Name("Catalog"), "Pages": Reference(2)}) + b"\n"),
            (2, pdfRepr({"Type": Name("Pages"), "Kids": [Reference(n) for n in kids], "Count": len(kids)})
             + b"\n")] + body
    body.append((info_number, pdfRepr({"Creator": PDF_META["Creator"], "Title": title}) + b"\n"))
    out = bytearray(b"%PDF-1.4\n%\xac\xdc \xab\xba\n")
    offsets = {}
    for n, content in sorted(body):
        offsets[n] = len(out)
        out += b"%d 0 obj\n" % n + content + b"endobj\n"
    start = len(out)
    out += b"xref\n0 %d\n" % (info_number + 1) + b"%010d %05d f \n" % (0, 65535)
    out += b"".join(b"%010d %05d n \n" % (offsets[n], 0) for n in range(1, info_number + 1))
    out += b"trailer\n" + pdfRepr({"Size": info_number + 1, "Root": Reference(1), "Info": Reference(info_number)})
    out += b"\nstartxref\n%d\n%%%%EOF\n" % start
    return bytes(out)


def index_figure(sheets: list[Sheet], first_pages: list[int]):
    """The contents page of index.pdf: each cell and the page its sheet starts on."""
    _style()
    page = Page("inputleaksheet datasheets", "contents")
    rows = [["page", "cell", "function", "inputs", "released at", "file"]]
    for sh, n in zip(sheets, first_pages):
        rows.append([str(n), sh.cell, describe(sh.cf), ", ".join(sh.cf.inputs),
                     ", ".join(c.corner for c in sh.released), f"{sh.cell}.pdf"])
    page.lines(_table(rows))
    page.y += 4
    for sh in sheets:
        for col in sh.columns:
            if not col.released:
                page.lines(_wrap(f"{sh.cell} {NOT_RELEASED} {col.corner}; signoff/pending: {col.pending}"))
    return page.fig
