"""The project's own proofs, as a short report; any miss, or any check that cannot run, fails.

op-vs-tran      each state's .op leakage (bank_op.sp) vs the settled tail of its settle.sp run
pin-sum         each input's current vs the sum of the currents of the transistor terminals on its net
                (zero-volt sources of the rewritten copy; a source terminal's current by Kirchhoff)
gate-model      each transistor's gate current: its zero-volt source vs PSP's igs+igd+igb times the
                card's type, from the same .op
replay          each written leakage_power, pg_current and gate_leakage, read back from the written file
                and scaled by its header's units, vs a settled replay of its `when` on the kit's
                subckt as shipped, never the rewritten copy (the settle deck of the state that `when`
                names: after `sim` the cache holds it)
kit-leakage     written leakage_power, read back from the Liberty file and scaled by its header's
                units, vs the shipped tables: median over matched states
kit-capacitance written pin capacitance, read back likewise, vs the shipped tables: median over pins
unseen-points   each written NLDM table, read back, at points it never saw (nldm.unseen_points) as
                OpenSTA interpolates it (nldm.interpolate) vs arc.sp run there in every side state of
                the table, the greatest delay and the greatest transition at that point; an accuracy gate
timed-path      tests/cases/regs.v mapped by Yosys dfflibmap onto the corner's written cells (merged),
                timed by OpenSTA from clk through a flip-flop's CLK to Q and an open latch's D to Q,
                vs ngspice on the same netlist of the kit's subckts (path.py); an accuracy gate. A corner
                without the cells of path.MAPPED_CELLS, or a map or timing run that fails, gives a FAIL
                row of its own and the other checks still run

Bounds come from spec/bounds.toml; unseen-points takes signoff's arc limits (UNSEEN_REL, UNSEEN_ABS_S). Kit states are matched by logical equivalence of `when` strings
(their truth tables, cells.WhenIndex).
"""
from __future__ import annotations

import datetime
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cellsmod
from . import decks
from . import kit as kitmod
from . import liberty as libmod
from . import measure
from . import sim
from . import store

CHECKS = ("op-vs-tran", "pin-sum", "gate-model", "replay", "kit-leakage", "kit-capacitance", "unseen-points",
          "timed-path")
# unseen-points: signoff's limits arc_error_pct 5 and arc_error_ps 2 (`signoff help limits`), the bound of a
# Liberty delay or slew against ngspice, at and between grid points
UNSEEN_REL = 0.05
UNSEEN_ABS_S = 2e-12
# What each check reads of a record besides the store's required fields (store.load's `need`).
NEEDS = {"pin-sum": ("devices", "pins_A", "transistors"), "gate-model": ("devices", "transistors"),
         "unseen-points": ("tables", "pulses"), "kit-capacitance": ("post_ramp",)}


class CheckError(Exception):
    """A check that cannot run: a missing or garbled input."""


class CannotRun(CheckError):
    """A check whose own run failed (its tool, its script, a cell it needs), while its inputs are good:
    run_checks reports it as a FAIL row with this reason, and the other checks still run."""


@dataclass
class Result:
    name: str
    passed: bool
    summary: str
    lines: list[str] = field(default_factory=list)
    data: list = field(default_factory=list)       # figures a command reads back (unseen-points: per table)


def load_bounds(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError as e:
        raise CheckError(f"bounds file {path} is missing") from e
    except tomllib.TOMLDecodeError as e:
        raise CheckError(f"bounds file {path} does not parse: {e}") from e


def median_error(pairs: list[tuple[str, float, float]]) -> tuple[float, list[tuple[str, float]]]:
    """Median of |ours - kit| / |kit| over (name, ours, kit) pairs; errors by name."""
    if not pairs:
        raise CheckError("nothing to compare")
    errs = []
    for name, ours, ref in pairs:
        if ref == 0:
            raise CheckError(f"{name}: the kit's value is zero")
        errs.append((name, abs(ours - ref) / abs(ref)))
    return float(np.median([e for _, e in errs])), errs


def text_histogram(errs: list[float], edges=(0, 0.05, 0.1, 0.2, 0.4, 0.8, np.inf)) -> list[str]:
    out = []
    for a, b in zip(edges, edges[1:]):
        n = sum(a <= e < b for e in errs)
        label = f"{a * 100:>4.0f}% .. " + (f"{b * 100:<4.0f}%" if np.isfinite(b) else "    ")
        out.append(f"    {label} | {'#' * n} {n}")
    return out


# ---------------------------------------------------------------- the checks

def op_vs_tran(records: list[dict], b: dict) -> Result:
    rel, abs_a = b["op_vs_tran"]["rel"], b["op_vs_tran"]["abs_A"]
    lines, ok, n = [], True, 0
    for rec in records:
        vdd = rec["vdd_V"]
        for s in rec["states"]:
            st = s.get("settle")
            if not st:
                raise CheckError(f"{rec['cell']} {s['when']}: no settle tail in the results")
            n += 1
            p_op, p_tr = s["leakage_power_W"], st["power_W"]
            i_op, i_tr = s["i_vdd_A"], st["i_vdd_A"]
            good = measure.within(p_op, p_tr, rel, abs_a * vdd) and measure.within(i_op, i_tr, rel, abs_a)
            ok &= good
            lines.append(f"| {rec['cell']} | `{s['when']}` | {p_op * 1e12:.2f} | {p_tr * 1e12:.2f} | "
                         f"{(p_op - p_tr) / p_tr * 100:+.3g}% | {i_op * 1e12:.5g} | {i_tr * 1e12:.5g} | "
                         f"{st['hold_s'] * 1e6:g} | {'pass' if good else 'MISS'} |")
    if n == 0:
        raise CheckError("op-vs-tran: no state to check")
    head = ["| cell | state | P .op (pW) | P tail (pW) | error | I(VDD) .op (pA) | I(VDD) tail (pA) | hold (us) | |",
            "|---|---|---|---|---|---|---|---|---|"]
    return Result("op-vs-tran", ok, f"{n} states, bound {rel * 100:g}% or {abs_a * 1e12:g} pA "
                  f"({abs_a * 1e12:g} pA x VDD on power)", head + lines)


def settle_bounds(b: dict) -> sim.Bounds:
    """The settling rule of spec/bounds.toml [settle]."""
    try:
        s = b["settle"]
        return sim.Bounds(float(s["min_hold_s"]), float(s["tenths_agree_rel"]), int(s["max_doublings"]))
    except (KeyError, TypeError, ValueError) as e:
        raise CheckError(f"bounds file: [settle] lacks or garbles {e}") from e


def _bound(b: dict, name: str) -> tuple[float, float]:
    try:
        return float(b[name]["rel"]), float(b[name]["abs_A"])
    except (KeyError, TypeError, ValueError) as e:
        raise CheckError(f"bounds file: [{name}] lacks or garbles {e}") from e


def _err(a: float, b_: float) -> float:
    """|a - b| / |b| (inf when b is 0 and a is not)."""
    if b_ == 0:
        return 0.0 if a == 0 else float("inf")
    return abs(a - b_) / abs(b_)


def _of_bound(a: float, b_: float, rel: float, abs_: float) -> float:
    """|a - b| as a share of the two-part bound max(rel * |b|, abs): above 1 is a miss."""
    return abs(a - b_) / max(rel * abs(b_), abs_)


def _pct(e: float) -> str:
    return f"{e * 100:.3g}%"


TERMINAL_CURRENT = {"d": "id_A", "g": "ig_A", "s": "is_A", "b": "ib_A"}


def _need(rec: dict, s: dict | None, keys: tuple[str, ...], check: str) -> None:
    where = rec if s is None else s
    lacks = [k for k in keys if k not in where]
    if lacks:
        at = f"{rec['cell']}" + ("" if s is None else f" {s['when']}")
        raise CheckError(f"{check}: {at}: no {', '.join(lacks)} in the results (run `inputleaksheet sim`)")


def pin_sum(records: list[dict], b: dict) -> Result:
    """Each input's current (its source in the bank .op) vs the sum over the transistor terminals on
    its net of their currents (zero-volt sources; a source terminal's by Kirchhoff)."""
    rel, abs_a = _bound(b, "pin_sum")
    lines, ok, n = [], True, 0
    misses = []
    for rec in records:
        _need(rec, None, ("devices",), "pin-sum")
        if not rec["states"]:
            raise CheckError(f"pin-sum: {rec['cell']}: no state in the results")
        devs = rec["devices"]
        for p in rec["inputs"]:
            on = [(inst, t) for inst, d in devs.items() for t in TERMINAL_CURRENT if d[t].lower() == p.lower()]
            if not on:
                raise CheckError(f"pin-sum: {rec['cell']} pin {p}: no transistor terminal on its net")
            worst = None
            for s in rec["states"]:
                _need(rec, s, ("pins_A", "transistors"), "pin-sum")
                i_pin = s["pins_A"][p]
                total = sum(s["transistors"][inst][TERMINAL_CURRENT[t]] for inst, t in on)
                good = measure.within(i_pin, total, rel, abs_a)
                n += 1
                ok &= good
                if not good:
                    misses.append(f"- {rec['cell']} {p} `{s['when']}`: {i_pin * 1e12:.4g} pA vs {total * 1e12:.4g} pA")
                e = _of_bound(i_pin, total, rel, abs_a)
                if worst is None or e > worst[0]:
                    worst = (e, s["when"], i_pin, total, good)
            e, w, i_pin, total, _ = worst
            terms = ", ".join(f"{inst}.{t}" for inst, t in on)
            lines.append(f"| {rec['cell']} | {p} | {terms} | `{w}` | {i_pin * 1e12:.5g} | {total * 1e12:.5g} | "
                         f"{(i_pin - total):.3g} | {e:.3g} |")
    if n == 0:
        raise CheckError("pin-sum: no state to check")
    head = ["| cell | pin | terminals on its net | worst state | I_pin (pA) | sum (pA) | difference (A) | share of the bound |",
            "|---|---|---|---|---|---|---|---|"]
    tail = (["", f"Misses ({len(misses)}):"] + misses) if misses else []
    return Result("pin-sum", ok, f"{n} pin-states, bound {rel * 100:g}% or {abs_a * 1e12:g} pA", head + lines + tail)


def gate_model(records: list[dict], b: dict) -> Result:
    """Each transistor's gate current in each state: its zero-volt source vs PSP's igs+igd+igb times
    the card's type (design review, finding 2)."""
    rel, abs_a = _bound(b, "gate_model")
    lines, ok, n, misses = [], True, 0, []
    for rec in records:
        _need(rec, None, ("devices",), "gate-model")
        if not rec["states"]:
            raise CheckError(f"gate-model: {rec['cell']}: no state in the results")
        worst, largest, m = None, None, 0
        for s in rec["states"]:
            _need(rec, s, ("transistors",), "gate-model")
            for inst, f in s["transistors"].items():
                zv, psp = f["ig_A"], f["psp_ig_A"]
                good = measure.within(zv, psp, rel, abs_a)
                n += 1
                m += 1
                ok &= good
                if not good:
                    misses.append(f"- {rec['cell']} {inst} `{s['when']}`: {zv * 1e12:.4g} pA vs {psp * 1e12:.4g} pA")
                e = _of_bound(zv, psp, rel, abs_a)
                if worst is None or e > worst[0]:
                    worst = (e, inst, s["when"], zv, psp)
                if largest is None or abs(zv) > abs(largest[2]):
                    largest = (inst, s["when"], zv, psp)
        e, inst, w, zv, psp = worst
        li, lw, lz, lp = largest
        lines.append(f"| {rec['cell']} | {m} | {inst} `{w}` | {zv * 1e12:.5g} | {psp * 1e12:.5g} | {_pct(_err(zv, psp))} | "
                     f"{e:.3g} | {li} `{lw}`: {lz * 1e12:.5g} vs {lp * 1e12:.5g} |")
    if n == 0:
        raise CheckError("gate-model: no transistor to check")
    head = ["| cell | transistor-states | worst | zero-volt (pA) | PSP x type (pA) | error | share of the bound | "
            "largest gate current (pA) |", "|---|---|---|---|---|---|---|---|"]
    tail = (["", f"Misses ({len(misses)}):"] + misses) if misses else []
    return Result("gate-model", ok, f"{n} transistor-states, bound {rel * 100:g}% or {abs_a * 1e12:g} pA",
                  head + lines + tail)


def _states_of(cf: cellsmod.CellFunction, whens: list[str], where: str) -> dict[str, cellsmod.State]:
    """The one state of the cell that each `when` names (logical equivalence), by `when`."""
    states = cf.states()
    try:
        index = cellsmod.WhenIndex(s.when for s in states)
    except cellsmod.CellError as e:
        raise CheckError(f"{where}: the states of {cf.name} do not read: {e}") from e
    out = {}
    for when in whens:
        try:
            hits = index.matches(when)
        except cellsmod.CellError as e:
            raise CheckError(f"{where}: when {when!r} does not read: {e}") from e
        if len(hits) != 1:
            raise CheckError(f"{where}: when {when!r} names {len(hits)} states of {cf.name} (exactly one must)")
        out[when] = states[hits[0]]
    return out


@dataclass
class ReplayPlan:
    """What a cell's written file says, by `when`, and the state each `when` names."""
    rec: dict
    cf: cellsmod.CellFunction
    leak: dict[str, float]                       # when -> leakage_power (W)
    cur: dict[str, libmod.LeakageCurrent]        # when -> pg_current and gate_leakage (A)
    whens: list[str]                             # every written when, in file order
    states: dict[str, cellsmod.State]            # when -> the one state it names


def replay_plans(records: list[dict], lib_dir: Path, kit: kitmod.Kit) -> list[ReplayPlan]:
    """Read each cell's written file back, scaled by its header's units; each `when` must name exactly
    one state of the cell's function (logical equivalence)."""
    funcs = cellsmod.load_cells(None, kit)
    plans = []
    for rec in records:
        if rec["cell"] not in funcs:
            raise CheckError(f"replay: {rec['cell']} is not in the cells file")
        cf = funcs[rec["cell"]]
        cell, sc, path = _written_cell(lib_dir, rec["corner"], rec["cell"])
        where = f"{path}: cell {rec['cell']}"
        leak = libmod.leakage_by_when(cell, sc["power"], path)
        cur = libmod.leakage_currents_by_when(cell, sc["current"], path)
        whens = list(dict.fromkeys(list(leak) + list(cur)))
        if not whens:
            raise CheckError(f"replay: {where}: no leakage_power or leakage_current group")
        plans.append(ReplayPlan(rec, cf, leak, cur, whens, _states_of(cf, whens, where)))
    return plans


def replay(records: list[dict], b: dict, lib_dir: Path, kit: kitmod.Kit, runner_for,
           corner: decks.Corner | None = None) -> Result:
    """Each written leakage_power, pg_current (VDD, VSS) and gate_leakage vs a settled replay of its
    `when` on the kit's subckt as shipped (the settle deck of the state that `when` names);
    `runner_for(section)` gives the runner, `corner` the records' corner (default: read from each)."""
    _bound(b, "replay")
    sb = settle_bounds(b)
    plans = replay_plans(records, lib_dir, kit)
    jobs, keys = [], []
    for pl in plans:
        rec = pl.rec
        c = corner or decks.Corner.of_record(kit, rec)
        sub = kitmod.read_subckt(kit.stdcell_spice, pl.cf.name)
        for st in dict.fromkeys(pl.states.values()):
            keys.append((pl.cf.name, st.when))
            jobs.append((c, sim.Job("replay", (pl.cf, sub, st, sb))))
    return replay_compare(plans, dict(zip(keys, _run_by_section(runner_for, jobs))), b)


def _run_by_section(runner_for, jobs: list[tuple[decks.Corner, sim.Job]]) -> list:
    """Each (corner, job) on the runner of its corner's section (`runner_for(section)`), the jobs of one
    corner together; results in the order of the jobs."""
    out = [None] * len(jobs)
    for corner in dict.fromkeys(c for c, _ in jobs):
        part = [i for i, (c, _) in enumerate(jobs) if c == corner]
        runner = runner_for(corner.section)
        runner.plan(len(part))
        for i, r in zip(part, sim.run_jobs(runner, corner, [jobs[i][1] for i in part])):
            out[i] = r
    return out


def replay_compare(plans: list[ReplayPlan], replays: dict[tuple[str, str], dict], b: dict) -> Result:
    """The written figures of each plan vs the replays, keyed (cell, state's when): each replay holds
    power_W, i_vdd_A, i_vss_A, pins_A and hold_s. A state of the cell with no written `when`, a written
    `when` without its leakage_power, pg_current or gate_leakage, or a gate_leakage whose attribute does
    not fit the pin's level, is a miss."""
    rel, abs_a = _bound(b, "replay")
    lines, misses, ok, n = [], [], True, 0
    for pl in plans:
        rec, cf, leak, cur, whens, states = pl.rec, pl.cf, pl.leak, pl.cur, pl.whens, pl.states
        vdd = rec["vdd_V"]
        written = {states[w].when for w in whens}
        for s in cf.states():
            if s.when not in written:
                ok = False
                misses.append(f"- {cf.name} `{s.when}`: no leakage_power or leakage_current written")
        for w in whens:
            st = states[w]
            if (cf.name, st.when) not in replays:
                raise CheckError(f"replay: {cf.name} `{st.when}`: no replay run")
            r = replays[(cf.name, st.when)]
            figs = []      # (name, written, replayed, abs bound)
            if w in leak:
                figs.append(("leakage_power", leak[w], r["power_W"], abs_a * vdd))
            else:
                misses.append(f"- {cf.name} `{w}`: no leakage_power")
                ok = False
            if w in cur:
                lc = cur[w]
                for pg, key in (("VDD", "i_vdd_A"), ("VSS", "i_vss_A")):
                    if pg not in lc.pg:
                        misses.append(f"- {cf.name} `{w}`: no pg_current ({pg})")
                        ok = False
                    else:
                        figs.append((f"pg_current ({pg})", lc.pg[pg], r[key], abs_a))
                for i, p in enumerate(cf.inputs):
                    want = "input_high_value" if st.vector[i] else "input_low_value"
                    if p not in lc.gate:
                        misses.append(f"- {cf.name} `{w}`: no gate_leakage ({p})")
                        ok = False
                        continue
                    attr, val = lc.gate[p]
                    if attr != want:
                        misses.append(f"- {cf.name} `{w}`: gate_leakage ({p}) has {attr}; {p} is "
                                      f"{'high' if st.vector[i] else 'low'} in that state ({want})")
                        ok = False
                    figs.append((f"gate_leakage ({p})", val, r["pins_A"][p], abs_a))
            else:
                misses.append(f"- {cf.name} `{w}`: no leakage_current")
                ok = False
            worst = None
            for name, wv, rv, ab in figs:
                n += 1
                good = measure.within(wv, rv, rel, ab)
                if not good:
                    ok = False
                    misses.append(f"- {cf.name} `{w}` {name}: written {wv * 1e12:.5g}, replay {rv * 1e12:.5g} "
                                  f"({'pW' if name == 'leakage_power' else 'pA'}; error {_pct(_err(wv, rv))})")
                e = _of_bound(wv, rv, rel, ab)
                if worst is None or e > worst[3]:
                    worst = (name, wv, rv, e)
            p_w = leak.get(w)
            lines.append(f"| {cf.name} | `{w}` | {'none' if p_w is None else f'{p_w * 1e12:.4g}'} | "
                         f"{r['power_W'] * 1e12:.4g} | {len(figs)} | {worst[0]}: {_pct(_err(worst[1], worst[2]))}, "
                         f"{worst[3]:.3g} of the bound | {r['hold_s'] * 1e6:g} | "
                         f"{'pass' if all(measure.within(a, c, rel, d) for _, a, c, d in figs) else 'MISS'} |")
    if n == 0:
        raise CheckError("replay: nothing written to replay")
    signs = [f"- {pl.rec['cell']} {u}" for pl in plans for u in libmod.unexpected_signs(pl.rec)]
    misses_or_none = (["", f"Misses ({len(misses)}):"] + misses) if misses else []
    note = ["", "Gate currents written with the sign Liberty does not expect of a gate_leakage (input_low_value "
            "above 0 A, input_high_value below 0 A), as measured: " + (f"{len(signs)}" if signs else "none")] + signs
    head = ["| cell | written when | leakage_power (pW) | replay P (pW) | figures | worst figure: error | hold (us) | |",
            "|---|---|---|---|---|---|---|---|"]
    tail = misses_or_none + note
    return Result("replay", ok, f"{n} written figures of {len(lines)} `when` strings, bound {rel * 100:g}% or "
                  f"{abs_a * 1e12:g} pA ({abs_a * 1e12:g} pA x VDD on power)", head + lines + tail)


def _written_cell(lib_dir: Path, corner: str, cell: str):
    """The cell group of a written per-cell file, its header's unit scales, and the file's path."""
    p = Path(lib_dir) / corner / f"{cell}.lib"
    if not p.exists():
        raise CheckError(f"{p} is missing (run `inputleaksheet lib`)")
    group, sc, _ = libmod.cell_of(p, cell)
    return group, sc, p


def _kit_scale(shipped: Path, name: str, kind: str) -> float:
    try:
        return libmod.unit_scale(libmod.attribute(kitmod.liberty_header(shipped), name), kind)
    except libmod.LibertyError as e:
        raise libmod.LibertyError(f"{shipped}: {name}: {e}") from e


def match_states(ours: dict[str, float], kit: dict[str, float]) -> tuple[list[tuple[str, str]], list[str], list[str]]:
    """Pairs (our when, kit when) by logical equivalence; our states and kit states with no match."""
    pairs, used = [], set()
    names = list(kit)
    index = cellsmod.WhenIndex(names)
    for w in ours:
        hit = [names[i] for i in index.matches(w) if names[i] not in used]
        if len(hit) > 1:
            raise CheckError(f"state {w} matches {len(hit)} kit states: {hit}")
        if hit:
            pairs.append((w, hit[0]))
            used.add(hit[0])
    ours_left = [w for w in ours if w not in {a for a, _ in pairs}]
    kit_left = [k for k in kit if k not in used]
    return pairs, ours_left, kit_left


def kit_leakage(records: list[dict], b: dict, lib_dir: Path, shipped: Path, png: Path | None) -> Result:
    bound = b["kit_leakage"]["median_rel"]
    kit_cells = kitmod.liberty_cells(shipped, [r["cell"] for r in records])
    kit_scale = _kit_scale(shipped, "leakage_power_unit", "W")
    pairs, lines, unmatched = [], [], []
    for rec in records:
        cell, sc, path = _written_cell(lib_dir, rec["corner"], rec["cell"])
        ours = libmod.leakage_by_when(cell, sc["power"], path)
        if len(ours) != len(rec["states"]):
            raise CheckError(f"{rec['cell']}: {len(ours)} leakage_power groups written, "
                             f"{len(rec['states'])} states measured")
        kit = libmod.leakage_by_when(kit_cells[rec["cell"]], kit_scale, shipped)
        matched, o_left, k_left = match_states(ours, kit)
        for w, k in matched:
            pairs.append((f"{rec['cell']} {w}", ours[w], kit[k]))
        unmatched += [f"{rec['cell']}: ours `{w}` has no kit state" for w in o_left]
        unmatched += [f"{rec['cell']}: kit `{k}` has no state of ours" for k in k_left]
    med, errs = median_error(pairs)
    ok = med <= bound
    for (name, o, k), (_, e) in zip(pairs, errs):
        lines.append(f"| {name} | {o * 1e12:.2f} | {k * 1e12:.2f} | {(o - k) / k * 100:+.1f}% | "
                     f"{'miss' if e > bound else ''} |")
    head = ["| cell and state | ours (pW) | kit (pW) | error | over the bound |", "|---|---|---|---|---|"]
    tail = ["", f"Unmatched, counted and not compared: {len(unmatched)}"] + [f"- {u}" for u in unmatched]
    tail += ["", "Histogram of per-state error:"] + text_histogram([e for _, e in errs])
    if png is not None:
        _histogram_png(png, [e for _, e in errs], bound, "leakage vs the kit's tables, per state")
        tail.append(f"\nPlot: {png}")
    return Result("kit-leakage", ok, f"median error {med * 100:.1f}% over {len(pairs)} matched states, "
                  f"bound {bound * 100:g}%", head + lines + tail)


TYPICAL = ("tt", 25.0)      # the typical corner of the kit's tables: process word and temperature


def typical_liberty(kit: kitmod.Kit) -> Path:
    """The shipped Liberty of the typical corner at its core voltage, whose tables the kit-capacitance
    gate reads at every corner (spec/bounds.toml [kit_capacitance])."""
    process, temp = TYPICAL
    return kitmod.shipped_liberty(kit, process, kitmod.core_voltage(kit, process), temp)


def _kit_capacitances(shipped: Path, records: list[dict]) -> dict[tuple[str, str], float]:
    """The `capacitance` of each input of the records' cells in a shipped Liberty, in farads."""
    kit_cells = kitmod.liberty_cells(shipped, [r["cell"] for r in records])
    scale = _kit_scale(shipped, "capacitive_load_unit", "F")
    out = {}
    for rec in records:
        for p in rec["inputs"]:
            theirs = kit_cells[rec["cell"]].get_groups("pin", p)
            if len(theirs) != 1:
                raise CheckError(f"{shipped}: cell {rec['cell']}: {len(theirs)} pin groups {p}")
            out[(rec["cell"], p)] = libmod.number(theirs[0], "capacitance", f"{shipped}: cell {rec['cell']} pin {p}") * scale
    return out


def kit_capacitance(records: list[dict], b: dict, lib_dir: Path, shipped: Path, own: Path | None = None) -> Result:
    """Written pin capacitance, read back, vs the shipped typical-corner tables (`shipped`): median over
    pins, the gate. With `own`, the corner's own shipped Liberty when it is another file, the median
    against its tables is reported beside the gate. Beside each pin the post-ramp charge from the results
    store and the full-swing charge (C + post-ramp, both over VDD), the figure signoff's arcs item reads as
    pin capacitance."""
    bound = b["kit_capacitance"]["median_rel"]
    typ = _kit_capacitances(shipped, records)
    other = _kit_capacitances(own, records) if own is not None and Path(own) != Path(shipped) else None
    pairs, posts, names = [], [], []
    for rec in records:
        cell, sc, path = _written_cell(lib_dir, rec["corner"], rec["cell"])
        for p in rec["inputs"]:
            ours = cell.get_groups("pin", p)
            if len(ours) != 1:
                raise CheckError(f"{path}: cell {rec['cell']}: {len(ours)} pin groups {p}")
            c_o = libmod.number(ours[0], "capacitance", f"{path}: cell {rec['cell']} pin {p}")
            post = rec["pins"][p].get("post_ramp")
            if post is None:
                raise CheckError(f"kit-capacitance: {rec['cell']} pin {p}: no post_ramp in the results "
                                 f"(run `inputleaksheet sim`)")
            pairs.append((f"{rec['cell']} {p}", c_o * sc["cap"], typ[(rec["cell"], p)]))
            posts.append(0.5 * (post["rise_F"] + post["fall_F"]))
            names.append((rec["cell"], p))
    med, errs = median_error(pairs)
    head = "| pin | ours (fF) | kit, typical (fF) | error | post-ramp (fF) | full swing (fF) | full swing / ours |"
    if other is not None:
        head += f" kit, {Path(own).stem} (fF) | error |"
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for (n, o, k), q, key in zip(pairs, posts, names):
        row = (f"| {n} | {o * 1e15:.3f} | {k * 1e15:.3f} | {(o - k) / k * 100:+.1f}% | {q * 1e15:.3f} | "
               f"{(o + q) * 1e15:.3f} | {(o + q) / o:.3f} |")
        if other is not None:
            row += f" {other[key] * 1e15:.3f} | {(o - other[key]) / other[key] * 100:+.1f}% |"
        lines.append(row)
    full_med, _ = median_error([(n, o + q, k) for (n, o, k), q in zip(pairs, posts)])
    lines += ["", "Ours is the charge over the input ramp alone at the first slew, over VDD (mean of rise and "
              "fall, over the side states). The post-ramp charge flows after the ramp while the first inner "
              "stage switches; the full swing counts both, the figure signoff's arcs item reads as pin "
              f"capacitance. Median error of the full swing against the typical tables: {full_med * 100:.1f}%."]
    low = [(n, o, k, q) for (n, o, k), q in zip(pairs, posts) if o < k and o + q < k]
    if low:
        lines.append("Below the typical tables by both figures: " + "; ".join(
            f"{n} {(o - k) / k * 100:+.1f}% (full swing {(o + q - k) / k * 100:+.1f}%)" for n, o, k, q in low)
            + ". No definition is tuned for these pins.")
    summary = f"median error {med * 100:.1f}% over {len(pairs)} pins against the typical tables, bound {bound * 100:g}%"
    if other is not None:
        own_med, _ = median_error([(n, o, other[key]) for (n, o, _), key in zip(pairs, names)])
        summary += f"; {own_med * 100:.1f}% against {Path(own).stem}, reported"
    return Result("kit-capacitance", med <= bound, summary, lines)


def _histogram_png(path: Path, errs: list[float], bound: float, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.hist(np.array(errs) * 100, bins=20, color="0.4")
    ax.axvline(bound * 100, color="k", ls="--", label=f"bound {bound * 100:g}% (median)")
    ax.set_xlabel("|ours - kit| / kit (%)")
    ax.set_ylabel("states")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


# ---------------------------------------------------------------- unseen points

@dataclass
class UnseenPlan:
    """One written table pair (delay and transition of one output edge) and its unseen points."""
    rec: dict
    cf: cellsmod.CellFunction
    table: dict                      # the record's table (side states, edges)
    delay: "nldm.Table"              # as written, read back (s, F)
    transition: "nldm.Table"
    points: list[tuple[str, float, float]]

    @property
    def name(self) -> str:
        t = self.table
        return f"{self.cf.name} {t['related_pin']} {t['related_edge']} to {t['pin']} {t['out_edge']}"


def unseen_plans(records: list[dict], lib_dir: Path, kit: kitmod.Kit) -> list[UnseenPlan]:
    """Each record's tables, read back from its written file; a table of the record that is not
    written, or a cell without tables, is an error."""
    from . import nldm
    funcs = cellsmod.load_cells(None, kit)
    plans = []
    for rec in records:
        if not rec.get("tables"):
            raise CheckError(f"unseen-points: {rec['cell']}: no timing tables in the results (run `inputleaksheet sim`)")
        cf = funcs[rec["cell"]]
        cell, sc, path = _written_cell(lib_dir, rec["corner"], rec["cell"])
        written = libmod.timing_tables(cell, sc, path)
        for t in rec["tables"]:
            got = []
            for kind in (f"cell_{t['out_edge']}", f"{t['out_edge']}_transition"):
                k = (t["pin"], t["related_pin"], t["timing_type"], kind)
                if k not in written:
                    raise CheckError(f"unseen-points: {path}: {rec['cell']} pin {t['pin']} related_pin "
                                     f"{t['related_pin']} {t['timing_type']}: no {kind}")
                got.append(written[k])
            plans.append(UnseenPlan(rec, cf, t, got[0], got[1], nldm.unseen_points(got[0].index_1, got[0].index_2)))
    return plans


def unseen_points(records: list[dict], b: dict, lib_dir: Path, kit: kitmod.Kit, runner_for,
                  corner: decks.Corner | None = None) -> Result:
    """Each written table at its unseen points vs arc.sp run there in each side state of the table,
    the slowest taken (its delay and transition): worst error at most UNSEEN_REL or UNSEEN_ABS_S.
    `corner`: the records' corner (default: read from each)."""
    sb = settle_bounds(b)
    plans = unseen_plans(records, lib_dir, kit)
    corners, subs = {}, {}
    settle_jobs = {}
    for pl in plans:
        rec = pl.rec
        c = corners.setdefault(rec["cell"], corner or decks.Corner.of_record(kit, rec))
        sub = subs.setdefault(pl.cf.name, kitmod.read_subckt(kit.stdcell_spice, pl.cf.name))
        side = _states_of(pl.cf, pl.table["side_states"], f"unseen-points: {pl.name}")
        for w, st in side.items():
            settle_jobs.setdefault((pl.cf.name, st.when), (c, sim.Job("settle", (pl.cf, sub, st, sb))))
    settled = dict(zip(settle_jobs, _run_by_section(runner_for, list(settle_jobs.values()))))
    jobs, arc_keys = [], []
    for n, pl in enumerate(plans):
        c = corners[pl.rec["cell"]]
        th = c.thresholds
        sub = subs[pl.cf.name]
        a = cellsmod.Arc(pl.table["pin"], pl.table["related_pin"], pl.table["timing_type"], pl.table["timing_sense"],
                         pl.table.get("when", ""))
        slews = {}
        for name, x1, x2 in pl.points:
            slews.setdefault(x1, []).append(x2)
        for w in pl.table["side_states"]:
            st = pl.cf.state_by_when(w)
            for x1, loads in slews.items():
                arc_keys.append((n, w, x1))
                jobs.append((c, sim.Job("arc", (pl.cf, sub, a, pl.table["out_edge"], st,
                                                     settled[(pl.cf.name, w)], x1, sorted(loads), th))))
    return unseen_compare(plans, dict(zip(arc_keys, _run_by_section(runner_for, jobs))))


def unseen_compare(plans: list[UnseenPlan], runs: dict[tuple, dict]) -> Result:
    """The written tables at their unseen points vs the runs, keyed (plan index, side state, slew): each
    run holds loads_F and points (delay_s, transition_s). At each point the delay table is held to the
    greatest delay of the side states and the transition table to the greatest transition, as
    sim.TablePlan.table fills them."""
    from . import nldm
    rows, pairs, worst_tables = [], [], []
    for n, pl in enumerate(plans):
        mine = []
        for name, x1, x2 in pl.points:
            cands = []
            for w in pl.table["side_states"]:
                r = runs.get((n, w, x1))
                if r is None or x2 not in r["loads_F"]:
                    raise CheckError(f"unseen-points: {pl.name}: no run of side state {w} at "
                                     f"{x1 * 1e9:.4g} ns, {x2 * 1e12:.4g} pF")
                cands.append((w, r["points"][r["loads_F"].index(x2)]))
            label = f"{pl.name}, {name} ({x1 * 1e9:.4g} ns, {x2 * 1e12:.4g} pF)"
            d_int, t_int = nldm.interpolate(pl.delay, x1, x2), nldm.interpolate(pl.transition, x1, x2)
            slowest = max(cands, key=lambda c: c[1]["delay_s"])[0]
            for what, key, int_v in (("delay", "delay_s", d_int), ("transition", "transition_s", t_int)):
                w, pt = max(cands, key=lambda c: (c[1][key], c[0] == slowest))      # ties: the slowest
                mine.append((f"{label} {what}", pt[key], int_v, w))
        (wn, ws), shares = nldm.worst_error([(m[0], m[1], m[2]) for m in mine], UNSEEN_REL, UNSEEN_ABS_S)
        pairs += [(m, sh) for m, (_, sh) in zip(mine, shares)]
        k = [m[0] for m in mine].index(wn)
        wm = mine[k]
        worst_tables.append({"table": pl.name, "side_states": sorted({m[3] for m in mine}), "worst": wn,
                             "share": ws, "simulated_s": wm[1], "interpolated_s": wm[2]})
        rows.append(f"| {pl.name} | {', '.join(f'`{x}`' for x in sorted({m[3] for m in mine}))} | "
                    f"{wn.split(', ', 1)[1]} | {wm[1] * 1e12:.2f} | {wm[2] * 1e12:.2f} | "
                    f"{(wm[2] - wm[1]) / wm[1] * 100:+.2f}% | {ws:.2f} | {'pass' if ws <= 1 else 'MISS'} |")
    if not pairs:
        raise CheckError("unseen-points: no table to check")
    (m, share) = max(pairs, key=lambda p: p[1])
    misses = [(mm, sh) for mm, sh in pairs if sh > 1]
    ok = not misses
    head = ["| table | slowest side states at the points | worst point | ngspice (ps) | table (ps) | error | "
            "share of the bound | |", "|---|---|---|---|---|---|---|---|"]
    lines = head + rows
    if misses:
        lines += ["", f"Misses ({len(misses)}):"] + [
            f"- {mm[0]}: ngspice {mm[1] * 1e12:.3f} ps, table {mm[2] * 1e12:.3f} ps ({sh:.2f} of the bound)"
            for mm, sh in misses]
    summary = (f"{len(pairs)} figures at {len(pairs) // 2} unseen points of {len(plans)} tables, bound "
               f"{UNSEEN_REL * 100:g}% or {UNSEEN_ABS_S * 1e12:g} ps; worst {share:.2f} of the bound ({m[0]})")
    return Result("unseen-points", ok, summary, lines, worst_tables)


def unseen_pulses(records: list[dict], b: dict, lib_dir: Path, kit: kitmod.Kit, runner_for,
                  corner: decks.Corner | None = None) -> Result:
    """Each written min_pulse_width table at its unseen slews (nldm.unseen_points1) against a fresh
    search there over the table's side states, started from the table's interpolated value: worst error
    at most UNSEEN_REL or UNSEEN_ABS_S."""
    from . import nldm
    sb, search = settle_bounds(b), sim.search_bounds(b)
    plans, settle_jobs, subs = [], {}, {}
    for rec in records:
        tables = rec.get("pulses")
        if not tables:
            raise CheckError(f"unseen-points: {rec['cell']}: no pulse-width tables in the results (run "
                             f"`inputleaksheet sim`)")
        cf = cellsmod.load_cells(None, kit)[rec["cell"]]
        c = corner or decks.Corner.of_record(kit, rec)
        sub = subs.setdefault(cf.name, kitmod.read_subckt(kit.stdcell_spice, cf.name))
        cell, sc, path = _written_cell(lib_dir, rec["corner"], rec["cell"])
        written = libmod.pulse_tables(cell, sc, path)
        for t in tables:
            if (t["pin"], t["level"]) not in written:
                raise CheckError(f"unseen-points: {path}: {rec['cell']} pin {t['pin']} min_pulse_width: no "
                                 f"{t['constraint']}")
            table = written[(t["pin"], t["level"])]
            side = _states_of(cf, t["side_states"], f"unseen-points: {cf.name} {sim.pulse_name(t['pin'], t['level'])}")
            for st in side.values():
                settle_jobs.setdefault((cf.name, st.when), (c, sim.Job("settle", (cf, sub, st, sb))))
            points = nldm.unseen_points1(table.index_1)
            plans.append((rec, cf, c, t, table, list(side.values()), points))
    settled = dict(zip(settle_jobs, _run_by_section(runner_for, list(settle_jobs.values()))))
    jobs = []
    for rec, cf, c, t, table, sides, points in plans:
        slews = [x for _, x in points]
        seeds = [nldm.interpolate1(table, x) for x in slews]
        jobs.append((c, sim.Job("pulse", (cf, subs[cf.name], t["pin"], t["level"], sides,
                                          [settled[(cf.name, st.when)] for st in sides], slews, search),
                                {"seeds": seeds})))
    runs = _run_by_section(runner_for, jobs)
    rows, pairs, worst_tables = [], [], []
    for (rec, cf, c, t, table, sides, points), run in zip(plans, runs):
        name = f"{cf.name} {sim.pulse_name(t['pin'], t['level'])}"
        mine = []
        for (where, x), pt in zip(points, run["points"]):
            mine.append((f"{name}, {where} ({x * 1e9:.4g} ns)", pt["value_s"], nldm.interpolate1(table, x),
                         pt["winner"]))
        (wn, ws), shares = nldm.worst_error([m[:3] for m in mine], UNSEEN_REL, UNSEEN_ABS_S)
        pairs += [(m, sh) for m, (_, sh) in zip(mine, shares)]
        wm = mine[[m[0] for m in mine].index(wn)]
        worst_tables.append({"table": name, "side_states": sorted({m[3] for m in mine}), "worst": wn, "share": ws,
                             "simulated_s": wm[1], "interpolated_s": wm[2], "evaluations": run["evaluations"]})
        rows.append(f"| {name} | {', '.join(f'`{x}`' for x in sorted({m[3] for m in mine}))} | "
                    f"{wn.split(', ', 1)[1]} | {wm[1] * 1e12:.2f} | {wm[2] * 1e12:.2f} | "
                    f"{(wm[2] - wm[1]) / wm[1] * 100:+.2f}% | {ws:.2f} | {'pass' if ws <= 1 else 'MISS'} |")
    if not pairs:
        raise CheckError("unseen-points: no pulse-width table to check")
    (m, share) = max(pairs, key=lambda p: p[1])
    misses = [(mm, sh) for mm, sh in pairs if sh > 1]
    head = ["| pulse-width table | widest side state at the points | worst point | ngspice (ps) | table (ps) | "
            "error | share of the bound | |", "|---|---|---|---|---|---|---|---|"]
    lines = head + rows
    if misses:
        lines += ["", f"Misses ({len(misses)}):"] + [
            f"- {mm[0]}: ngspice {mm[1] * 1e12:.3f} ps, table {mm[2] * 1e12:.3f} ps ({sh:.2f} of the bound)"
            for mm, sh in misses]
    summary = (f"{len(pairs)} widths at unseen slews of {len(plans)} pulse-width tables; worst {share:.2f} of the "
               f"bound ({m[0]})")
    return Result("unseen-points", not misses, summary, lines, worst_tables)


def unseen_merge(*parts: Result) -> Result:
    """One unseen-points result of the timing tables and the pulse-width tables."""
    lines: list[str] = []
    for r in parts:
        lines += ([""] if lines else []) + r.lines
    return Result("unseen-points", all(r.passed for r in parts), "; ".join(r.summary for r in parts), lines,
                  [d for r in parts for d in r.data])


# ---------------------------------------------------------------- the kit's pulse-width tables, reported

KIT_PULSE_ABS_S = 2e-12        # the floor of the comparison's denominator: max(|kit|, 2 ps)


def kit_pulse_values(group, pin: str, table: str, scale: float) -> tuple[list[float], list[float]] | None:
    """A shipped min_pulse_width table of a pin (rise_constraint or fall_constraint), for comparison only:
    (index_1, values) in seconds, or None when the kit has no such table."""
    for p in group.get_groups("pin"):
        if str(p.args[0]).strip('"') != pin:
            continue
        for t in p.get_groups("timing"):
            if t["timing_type"] is None or str(t["timing_type"]).strip('"') != "min_pulse_width":
                continue
            for g in t.get_groups(table):
                return (list(g.get_array("index_1")[0] * scale), list(np.ravel(g.get_array("values")) * scale))
    return None


def kit_pulses(records: list[dict], shipped: Path) -> list[str]:
    """The report's section on the pulse-width tables against the kit's of the same corner: per pulse the
    median over its slews of |ours - kit| / max(|kit|, 2 ps) and the worst slew. The kit's definition is
    not published and nothing here is tuned to it; the section decides nothing."""
    from . import nldm
    scale = _kit_scale(shipped, "time_unit", "s")
    kit_cells = kitmod.liberty_cells(shipped, [r["cell"] for r in records])
    rows, every, missing = [], [], []
    for rec in records:
        for t in rec.get("pulses", []):
            name = f"{rec['cell']} {t['pin']} {'high' if t['level'] else 'low'} pulse"
            kt = kit_pulse_values(kit_cells[rec["cell"]], t["pin"], t["constraint"], scale)
            if kt is None:
                missing.append(name)
                continue
            ktab = nldm.Table1.of(*kt)
            errs = [(a, v, nldm.interpolate1(ktab, a)) for a, v in zip(t["index_1_s"], t["values_s"])]
            shares = [abs(v - k) / max(abs(k), KIT_PULSE_ABS_S) for _, v, k in errs]
            every += shares
            w = max(range(len(errs)), key=lambda n: shares[n])
            rows.append(f"| {name} | {float(np.median(shares)) * 100:.1f}% | {errs[w][0] * 1e9:.4g} ns | "
                        f"{errs[w][1] * 1e12:.2f} | {errs[w][2] * 1e12:.2f} |")
    lines = ["| pulse | median of \\|ours - kit\\| / max(\\|kit\\|, 2 ps) | worst slew | ours (ps) | kit (ps) |",
             "|---|---|---|---|---|"] + rows
    if every:
        lines += ["", f"Median over every slew of every table: {float(np.median(every)) * 100:.1f}%."]
    if missing:
        lines += ["", f"Tables the kit does not carry, not compared: {', '.join(missing)}."]
    return lines


# ---------------------------------------------------------------- the report

def run_checks(kit: kitmod.Kit, build: Path, lib_dir: Path, corner: str, bounds: dict, only=None,
               png_dir: Path | None = None, runner_for=None) -> list[Result]:
    """The checks named in `only` (default: all) on a corner's results and written files.

    `runner_for(section)` gives the runner of the checks that simulate (replay); without it they
    cannot run, which is an error, never a pass. A check whose own run fails (CannotRun) gives a FAIL
    result with its reason, and the others still run; a missing or garbled input raises.
    """
    names = list(only) if only else list(CHECKS)
    bad = [n for n in names if n not in CHECKS]
    if bad:
        raise CheckError(f"unknown checks {bad}; checks: {', '.join(CHECKS)}")
    cells = store.cells(build, corner)
    if not cells:
        raise CheckError(f"no results for corner {corner} in {Path(build) / 'results'}")
    records = [store.load(build, corner, c) for c in cells]     # every record judged whole first
    need = tuple(dict.fromkeys(k for n in names for k in NEEDS.get(n, ())))
    if need:                                                    # then what the checks read, in memory
        records = [store.validate(r, store.path(build, corner, c), corner, c, need) for r, c in zip(records, cells)]
    c = decks.Corner.of_record(kit, records[0])
    for rec in records[1:]:
        if decks.Corner.of_record(kit, rec) != c:
            raise CheckError(f"{store.path(build, corner, rec['cell'])}: {rec['section']} {rec['vdd_V']} V "
                             f"{rec['temp_C']} C differs from {c.section} {c.vdd} V {c.temp} C of {records[0]['cell']}")
    out = []
    for n in names:
        try:
            out.append(_run_check(n, kit, records, lib_dir, c, bounds, png_dir, runner_for))
        except CannotRun as e:
            reason = "; ".join(ln.strip() for ln in str(e).splitlines() if ln.strip())
            out.append(Result(n, False, f"cannot run: {reason}"))
    return out


def _run_check(n: str, kit: kitmod.Kit, records: list[dict], lib_dir: Path, corner: decks.Corner, bounds: dict,
               png_dir: Path | None, runner_for) -> Result:
    if n == "op-vs-tran":
        return op_vs_tran(records, bounds)
    if n == "pin-sum":
        return pin_sum(records, bounds)
    if n == "gate-model":
        return gate_model(records, bounds)
    if n == "replay":
        if runner_for is None:
            raise CheckError("replay cannot run: no ngspice runner was given")
        return replay(records, bounds, lib_dir, kit, runner_for, corner)
    if n == "kit-leakage":
        png = (png_dir / f"kit_leakage_{corner.name}.png") if png_dir else None
        return kit_leakage(records, bounds, lib_dir, corner.shipped, png)
    if n == "kit-capacitance":
        return kit_capacitance(records, bounds, lib_dir, typical_liberty(kit), corner.shipped)
    if n == "unseen-points":
        if runner_for is None:
            raise CheckError("unseen-points cannot run: no ngspice runner was given")
        return unseen_merge(unseen_points(records, bounds, lib_dir, kit, runner_for, corner),
                            unseen_pulses(records, bounds, lib_dir, kit, runner_for, corner))
    if n == "timed-path":
        if runner_for is None:
            raise CheckError("timed-path cannot run: no ngspice runner was given")
        return timed_path(records, bounds, lib_dir, kit, runner_for, png_dir, corner)
    raise CheckError(f"unknown check {n!r}")


def timed_path(records: list[dict], b: dict, lib_dir: Path, kit: kitmod.Kit, runner_for,
               out_dir: Path | None, corner: decks.Corner | None = None) -> Result:
    """The corner's per-cell files merged (as `make lib` merges them) into the work folder
    (out_dir/timed_path_<corner>, or a temporary one), then path.timed_path on it; bound: spec/bounds.toml
    [timed_path] rel. A corner without one of path.MAPPED_CELLS fails, naming it, before Yosys runs;
    a map, OpenSTA or path deck that fails raises CannotRun."""
    import shutil
    import tempfile
    from . import path as pathmod
    try:
        rel = float(b["timed_path"]["rel"])
    except (KeyError, TypeError, ValueError) as e:
        raise CheckError(f"bounds file: [timed_path] lacks or garbles {e}") from e
    r0 = records[0]
    corner = corner or decks.Corner.of_record(kit, r0)
    folder = Path(lib_dir) / r0["corner"]
    files = sorted(folder.glob("*.lib"))
    if out_dir is not None:
        shutil.rmtree(Path(out_dir) / f"timed_path_{r0['corner']}", ignore_errors=True)

    # refuse a corner without the mapped cells before Yosys runs
    lacks = pathmod.missing_cells(f.stem for f in files)
    if lacks:
        return Result("timed-path", False, f"cannot run: the written cells in {folder} lack {', '.join(lacks)}; "
                      f"the timed path needs {', '.join(pathmod.MAPPED_CELLS)}")

    tmp = tempfile.TemporaryDirectory(prefix="timed_path.") if out_dir is None else None
    work = Path(tmp.name) if tmp is not None else Path(out_dir) / f"timed_path_{r0['corner']}"
    try:
        work.mkdir(parents=True, exist_ok=True)
        lib = libmod.merge(files, work / f"{libmod.library_name(r0['corner'])}.lib")
        res = pathmod.timed_path(lib, work, runner_for(corner.section), corner, pathmod.CLK_SLEW_S,
                                 pathmod.LOADS_F, rel)
    except pathmod.PathError as e:
        raise CannotRun(str(e)) from None
    finally:
        if tmp is not None:
            tmp.cleanup()
    summary = (f"arrival at {pathmod.END}: OpenSTA {res.sta_s * 1e12:.2f} ps, ngspice {res.spice_s * 1e12:.2f} ps, "
               f"error {res.error * 100:+.2f}%, bound {rel * 100:g}%")
    return Result("timed-path", res.passed, summary, res.lines)


def _report_head(corner: str, records_note: str, command: str) -> list[str]:
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [f"# inputleaksheet check, corner {corner}", "",
            f"Written by `{command}` on {when}; generated, do not edit. Made from {records_note}.", ""]


def report_cannot_run(corner: str, records_note: str, command: str, reason: str) -> str:
    """The report of a run that could not check: it says FAIL and why, and no check's figures."""
    return "\n".join(_report_head(corner, records_note, command)
                     + ["| check | result | figures |", "|---|---|---|", f"| all | FAIL | {reason} |", "",
                        "## FAIL: the checks could not run", "", reason]) + "\n"


def psp_lines(rows: list[list[str]]) -> list[str]:
    """The PSP statement (the rows of kit.psp_table) as a Markdown table."""
    out = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    out += ["| " + " | ".join(f"`{v}`" if i else v for i, v in enumerate(r)) + " |" for r in rows[1:]]
    return out


def report(results: list[Result], corner: str, records_note: str, command: str,
           statement: list[str] | None = None, section: str = "", kit_lines: list[str] | None = None) -> str:
    lines = _report_head(corner, records_note, command) + ["| check | result | figures |", "|---|---|---|"]
    for r in results:
        lines.append(f"| {r.name} | {'PASS' if r.passed else 'FAIL'} | {r.summary} |")
    for r in results:
        lines += ["", f"## {r.name}: {'PASS' if r.passed else 'FAIL'}", "", r.summary, ""] + r.lines
    if kit_lines:
        lines += ["", "## Pulse widths against the kit's tables", "",
                  "Each written pulse-width table at its own slews against the corner's shipped table of the same "
                  "pin and pulse, interpolated there as OpenSTA does. The kit's definition is not published, and "
                  "this comparison decides nothing.", ""] + kit_lines
    if statement:
        lines += ["", f"## PSP gate current as read from the model files of {section}", "",
                  "Each parameter as the card writes it (expressions unevaluated); swigate = 1 turns PSP's "
                  "gate current on.", ""] + statement
    return "\n".join(lines) + "\n"
