"""The project's own proofs, as a short report; any miss, or any check that cannot run, fails.

op-vs-tran      each state's .op leakage (bank_op.sp) vs the settled tail of its settle.sp run
kit-leakage     written leakage_power, read back from the Liberty file and scaled by its header's
                units, vs the shipped tables: median over matched states
kit-capacitance written pin capacitance, read back likewise, vs the shipped tables: median over pins

Bounds come from spec/bounds.toml. Kit states are matched by logical equivalence of `when` strings.
"""
from __future__ import annotations

import datetime
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cellsmod
from . import kit as kitmod
from . import liberty as libmod
from . import measure
from . import store

CHECKS = ("op-vs-tran", "kit-leakage", "kit-capacitance")


class CheckError(Exception):
    """A check that cannot run: a missing or garbled input."""


@dataclass
class Result:
    name: str
    passed: bool
    summary: str
    lines: list[str] = field(default_factory=list)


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


def _written_cell(lib_dir: Path, corner: str, cell: str):
    """The cell group of a written per-cell file, its header's unit scales, and the file's path."""
    p = Path(lib_dir) / corner / f"{cell}.lib"
    if not p.exists():
        raise CheckError(f"{p} is missing (run `inputleaksheet lib`)")
    lib = libmod.read(p)
    try:
        sc = libmod.scales([a for a in lib.attributes if a.name in libmod.HEADER_ATTRIBUTES])
    except libmod.LibertyError as e:
        raise libmod.LibertyError(f"{p}: {e}") from e
    groups = lib.get_groups("cell", cell)
    if len(groups) != 1:
        raise CheckError(f"{p}: {len(groups)} cell groups named {cell}")
    return groups[0], sc, p


def _kit_scale(shipped: Path, name: str, kind: str) -> float:
    try:
        return libmod.unit_scale(libmod.attribute(kitmod.liberty_header(shipped), name), kind)
    except libmod.LibertyError as e:
        raise libmod.LibertyError(f"{shipped}: {name}: {e}") from e


def match_states(ours: dict[str, float], kit: dict[str, float]) -> tuple[list[tuple[str, str]], list[str], list[str]]:
    """Pairs (our when, kit when) by logical equivalence; our states and kit states with no match."""
    pairs, used = [], set()
    for w in ours:
        hit = [k for k in kit if k not in used and cellsmod.equivalent(w, k)]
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


def kit_capacitance(records: list[dict], b: dict, lib_dir: Path, shipped: Path) -> Result:
    bound = b["kit_capacitance"]["median_rel"]
    kit_cells = kitmod.liberty_cells(shipped, [r["cell"] for r in records])
    kit_c = _kit_scale(shipped, "capacitive_load_unit", "F")
    pairs = []
    for rec in records:
        cell, sc, path = _written_cell(lib_dir, rec["corner"], rec["cell"])
        for p in rec["inputs"]:
            ours = cell.get_groups("pin", p)
            theirs = kit_cells[rec["cell"]].get_groups("pin", p)
            if len(ours) != 1 or len(theirs) != 1:
                raise CheckError(f"{rec['cell']} pin {p}: {len(ours)} written, {len(theirs)} in the kit")
            c_o = libmod.number(ours[0], "capacitance", f"{path}: cell {rec['cell']} pin {p}")
            c_k = libmod.number(theirs[0], "capacitance", f"{shipped}: cell {rec['cell']} pin {p}")
            pairs.append((f"{rec['cell']} {p}", c_o * sc["cap"], c_k * kit_c))
    med, errs = median_error(pairs)
    lines = ["| pin | ours (fF) | kit (fF) | error |", "|---|---|---|---|"]
    lines += [f"| {n} | {o * 1e15:.3f} | {k * 1e15:.3f} | {(o - k) / k * 100:+.1f}% |" for n, o, k in pairs]
    return Result("kit-capacitance", med <= bound,
                  f"median error {med * 100:.1f}% over {len(pairs)} pins, bound {bound * 100:g}%", lines)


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


# ---------------------------------------------------------------- the report

def run_checks(kit: kitmod.Kit, build: Path, lib_dir: Path, corner: str, bounds: dict, only=None,
               png_dir: Path | None = None) -> list[Result]:
    names = list(only) if only else list(CHECKS)
    bad = [n for n in names if n not in CHECKS]
    if bad:
        raise CheckError(f"unknown checks {bad}; checks: {', '.join(CHECKS)}")
    cells = store.cells(build, corner)
    if not cells:
        raise CheckError(f"no results for corner {corner} in {Path(build) / 'results'}")
    records = [store.load(build, corner, c) for c in cells]
    vdd, temp, process = records[0]["vdd_V"], records[0]["temp_C"], records[0]["process"]
    shipped = kitmod.shipped_liberty(kit, process, vdd, temp)
    out = []
    for n in names:
        if n == "op-vs-tran":
            out.append(op_vs_tran(records, bounds))
        elif n == "kit-leakage":
            png = (png_dir / f"kit_leakage_{corner}.png") if png_dir else None
            out.append(kit_leakage(records, bounds, lib_dir, shipped, png))
        elif n == "kit-capacitance":
            out.append(kit_capacitance(records, bounds, lib_dir, shipped))
    return out


def _report_head(corner: str, records_note: str, command: str) -> list[str]:
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [f"# inputleaksheet check, corner {corner}", "",
            f"Written by `{command}` on {when}; generated, do not edit. Made from {records_note}.", ""]


def report_cannot_run(corner: str, records_note: str, command: str, reason: str) -> str:
    """The report of a run that could not check: it says FAIL and why, and no check's figures."""
    return "\n".join(_report_head(corner, records_note, command)
                     + ["| check | result | figures |", "|---|---|---|", f"| all | FAIL | {reason} |", "",
                        "## FAIL: the checks could not run", "", reason]) + "\n"


def report(results: list[Result], corner: str, records_note: str, command: str) -> str:
    lines = _report_head(corner, records_note, command) + ["| check | result | figures |", "|---|---|---|"]
    for r in results:
        lines.append(f"| {r.name} | {'PASS' if r.passed else 'FAIL'} | {r.summary} |")
    for r in results:
        lines += ["", f"## {r.name}: {'PASS' if r.passed else 'FAIL'}", "", r.summary, ""] + r.lines
    return "\n".join(lines) + "\n"
