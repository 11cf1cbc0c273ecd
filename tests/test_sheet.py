"""inputleaksheet sheet: the datasheet, read back from its PDF.

Tick labels are scale marks, and no test compares them with anything.
"""
from __future__ import annotations

import hashlib
import io
import itertools
import json
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
from pypdf import PdfReader

from inputleaksheet import cells as cellsmod
from inputleaksheet import check as checkmod
from inputleaksheet import cli
from inputleaksheet import decks
from inputleaksheet import kit as kitmod
from inputleaksheet import liberty as libmod
from inputleaksheet import run as runmod
from inputleaksheet import sheet as sheetmod
from inputleaksheet import sim, store

from conftest import worker_jobs

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELL = "sg13g2_dlhq_1"
CORNERS = ("tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C")
LEFT_OUT = "ss_1p08V_125C"
ROW_LEFT_OUT = (f"inputleaksheet:liberty:{CELL}/ss/present   gate-model missed at ss on XP7 of {CELL} "
                f"(a case of the sheet's tests)")
UNITS = r"(pW|nW|pA|nA|uA|fF|zF|aF|pF|ps|ns|us|V|C|um2|um|%)"
NUMBER = re.compile(r"(?<![\w.])[-+]?\.?\d")


# ---------------------------------------------------------------- running the command

def ils(build: Path, *args: str, cwd: Path = ROOT) -> subprocess.CompletedProcess:
    """`python -m inputleaksheet --build BUILD ...` with this checkout's package first on the path."""
    env = {**os.environ, "PDK": "ihp-sg13g2", "PYTHONPATH": str(ROOT / "src"),
           "MPLCONFIGDIR": str(build.parent / "mpl")}
    return subprocess.run([sys.executable, "-m", "inputleaksheet", "--build", str(build), *args], cwd=cwd,
                          capture_output=True, text=True, timeout=900, env=env)


def copy_build(dest: Path) -> Path:
    """The results and Liberty of `make run`'s build copied, its cache hard-linked."""
    for part in ("results", "lib"):
        src = BUILD / part
        assert src.is_dir(), f"{src} is missing: run `make run` (the three corners) before the tests"
        shutil.copytree(src, dest / part, ignore=shutil.ignore_patterns(".*"))
    shutil.copytree(BUILD / "cache", dest / "cache", copy_function=os.link)
    return dest


def fails(out: subprocess.CompletedProcess, says: str) -> None:
    text = out.stdout + out.stderr
    assert out.returncode == 1, text
    assert "Traceback" not in text, text
    lines = out.stderr.strip().splitlines()
    assert len(lines) >= 1 and lines[-1].startswith("sheet: FAIL: ") and says in lines[-1], text
    assert all(ln.startswith("[") for ln in lines[:-1]), text     # progress lines, then the one line


def git_commit(root: Path) -> str:
    out = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    return out.stdout.strip() if out.returncode == 0 else "none (not a git checkout)"


# ---------------------------------------------------------------- reading the PDF back

@dataclass
class Run:
    page: int
    x: float
    y: float
    mono: bool
    text: str
    size: float = sheetmod.SIZE


def read_runs(pdf: Path) -> list[Run]:
    out = []
    for n, page in enumerate(PdfReader(pdf).pages):
        def visit(text, cm, tm, font, size, n=n):
            if text.strip():
                name = str((font or {}).get("/BaseFont", ""))
                out.append(Run(n, round(cm[4], 1), round(cm[5], 1), "Mono" in name, text, size * cm[0]))
        page.extract_text(visitor_text=visit)
    return out


def overlapping(runs: list[Run]) -> list[str]:
    """Monospaced runs on one baseline that run into each other, by the advance of DejaVu Sans Mono."""
    rows: dict[tuple, list[Run]] = {}
    for r in runs:
        if r.mono:
            rows.setdefault((r.page, r.y), []).append(r)
    out = []
    for row in rows.values():
        row.sort(key=lambda r: r.x)
        for a, b in zip(row, row[1:]):
            if a.x + len(a.text.rstrip()) * 0.602 * a.size > b.x + 0.5:
                out.append(f"page {a.page + 1}: {a.text.strip()!r} runs into {b.text.strip()!r}")
    return out


SECTIONS = ("Leakage power by state (written Liberty)", "Input current over the switching cycle (cycle decks)",
            "Timing (written Liberty tables)")


def column_titles(runs: list[Run], corners) -> dict[str, list[str]]:
    """Of each section drawn in columns, the runs that are a corner's name alone, left to right."""
    heads = sorted(((r.page, -r.y), r.text.strip()) for r in runs if not r.mono and r.text.strip() in SECTIONS)
    out = {}
    for k, ((page, top), name) in enumerate(heads):
        bottom = heads[k + 1][0] if k + 1 < len(heads) and heads[k + 1][0][0] == page else (page, float("inf"))
        inside = [r for r in runs if r.mono and r.page == page and top < -r.y < bottom[1]]
        out[name] = [r.text.strip() for r in sorted(inside, key=lambda r: r.x) if r.text.strip() in corners]
    return out


def logical_lines(runs: list[Run]) -> list[tuple[Run, str]]:
    """The monospaced lines, a column (page, x) at a time from the top; a run that starts with two
    spaces continues the line above it."""
    groups: dict[tuple, list[Run]] = {}
    for r in runs:
        if r.mono:
            groups.setdefault((r.page, r.x), []).append(r)
    out = []
    for key in sorted(groups):
        lines: list[list] = []
        for r in sorted(groups[key], key=lambda r: -r.y):
            if r.text.startswith("  ") and lines:
                lines[-1][1] += " " + r.text.strip()
            else:
                lines.append([r, r.text.strip()])
        out += [(r, t) for r, t in lines]
    return out


def close(printed: str, value: float, what: str, problems: list[str], digits: int = 3) -> None:
    """A figure as printed against its source: equal to the last digit printed, with at least
    `digits` significant figures."""
    try:
        x = float(printed)
    except ValueError:
        problems.append(f"{what}: {printed!r} is not a number")
        return
    decimals = len(printed.split(".")[1]) if "." in printed else 0
    sig = len(re.sub(r"^[-+]?[0.]*", "", printed).replace(".", ""))
    if sig < digits and not (decimals == 0 and abs(x) >= 10 ** (digits - 1)):
        problems.append(f"{what}: {printed} has fewer than {digits} significant figures")
    tol = 0.5 * 10.0 ** -decimals
    if not abs(x - value) <= tol * (1 + 1e-9) + 1e-12 * abs(value):
        problems.append(f"{what}: printed {printed}, the source says {value:.6g}")


def same(a: str, b: str) -> bool:
    return " ".join(a.split()) == " ".join(b.split())


# ---------------------------------------------------------------- what the page must say

@dataclass
class Source:
    """What the page of a cell is read against: the written Liberty, the results store, the kit and the
    cycle records, of each corner where the cell is released."""
    cell: str
    cf: cellsmod.CellFunction
    corners: list[str]
    released: dict[str, dict]
    pending: dict[str, str]
    command: list[str]
    commit: str
    bound: tuple[float, float]
    kit: kitmod.Kit
    cells: list[str]


def written_groups(group, sc: dict) -> dict[tuple, dict[str, tuple]]:
    """(pin, related pin, timing_type, when) -> {table kind: (index_1 s, index_2 F, values s)} of each
    timing group of a cell that holds delay tables, read from the parsed Liberty as it stands."""
    out = {}
    for p in group.get_groups("pin"):
        for t in p.get_groups("timing"):
            kinds = {}
            for kind in libmod.TABLE_KINDS:
                for g in t.get_groups(kind):
                    assert kind not in kinds
                    kinds[kind] = (g.get_array("index_1")[0] * sc["time"], g.get_array("index_2")[0] * sc["cap"],
                                   g.get_array("values") * sc["time"])
            if not kinds:
                continue
            when = libmod.attribute(t, "when")
            key = (str(p.args[0]).strip('"'), str(libmod.attribute(t, "related_pin")).strip('"'),
                   str(libmod.attribute(t, "timing_type")), "" if when is None else str(when).strip('"'))
            assert key not in out
            out[key] = kinds
    return out


def corner_source(kit, build: Path, corner: str, cell: str) -> dict:
    path = build / "lib" / corner / f"{cell}.lib"
    lib = libmod.read(path)
    sc = libmod.scales([a for a in lib.attributes if a.name in libmod.HEADER_ATTRIBUTES])
    [group] = lib.get_groups("cell", cell)
    rec = store.load(build, corner, cell, need=("pins_A", "gate", "post_ramp", "slews_s"))
    c = decks.Corner.of_record(kit, rec)
    shipped = c.shipped
    kit_cell = kitmod.liberty_cells(shipped, [cell])[cell]
    kit_scale = libmod.unit_scale(libmod.attribute(kitmod.liberty_header(shipped), "leakage_power_unit"), "W")
    return {"path": path, "lib": lib, "group": group, "scales": sc, "rec": rec, "corner": c,
            "leakage": libmod.leakage_by_when(group, sc["power"], path),
            "currents": libmod.leakage_currents_by_when(group, sc["current"], path),
            "tables": written_groups(group, sc),
            "pulses": libmod.pulse_tables(group, sc, path),
            "kit_leakage": libmod.leakage_by_when(kit_cell, kit_scale, shipped)}


def attach_cycles(kit, build: Path, src: Source, funcs) -> None:
    b = checkmod.load_bounds(ROOT / "spec" / "bounds.toml")
    rel, abs_ = float(b["gate_model"]["rel"]), float(b["gate_model"]["abs_A"])
    for corner, d in src.released.items():
        runner = runmod.Runner(kit, build, d["corner"].section, jobs=worker_jobs(), quiet=True)
        got = sim.cycles(runner, d["corner"], [funcs[src.cell]], {src.cell: d["rec"]},
                         checkmod.settle_bounds(b), rel, abs_)
        d["cycles"] = got[src.cell]


def truth_problems(cf: cellsmod.CellFunction, header: list[str], rows: list[list[str]]) -> list[str]:
    """Each truth row against the cell's function, vector by vector; every level vector covered."""
    problems = []
    if header != list(cf.inputs) + ["|"] + list(cf.outputs):
        return [f"truth table header {header}"]
    covered = set()
    for row in rows:
        ins, outs = row[:len(cf.inputs)], row[len(cf.inputs) + 1:]
        edges = [i for i, x in enumerate(ins) if x in ("rise", "fall")]
        choices = [(0, 1) if x == "X" else ((int(x),) if x in ("0", "1") else (None,)) for x in ins]
        for v in itertools.product(*choices):
            if edges:
                [i] = edges
                after = 1 if ins[i] == "rise" else 0
                new = tuple(after if k == i else b for k, b in enumerate(v))
                old = tuple(1 - after if k == i else b for k, b in enumerate(v))
                if cf.clock(dict(zip(cf.inputs, old))) or not cf.clock(dict(zip(cf.inputs, new))):
                    problems.append(f"truth row {row}: {ins[i]} is not the clock's active edge")
                q = cf.next_stored(old, new, None)
                want = [str(x) for x in cf.output_levels(q, new).values()]
            else:
                covered.add(v)
                f = cf.forced_value(v)
                want = ([str(x) for x in cf.output_levels(f, v).values()] if f is not None else
                        ["Q0" if cf.output_function[p] == "IQ" else "!Q0" for p in cf.outputs])
            if outs != want:
                problems.append(f"truth row {row}: at {v} the function gives {want}")
    if len(covered) != 2 ** len(cf.inputs):
        problems.append(f"the truth table covers {len(covered)} of {2 ** len(cf.inputs)} level vectors")
    return problems


def read_back(pdf: Path, src: Source) -> tuple[list[str], int]:
    """The problems of a page against its sources, and the count of figures compared."""
    runs = read_runs(pdf)
    problems: list[str] = []
    count = [0]

    def fig(printed, value, what, digits=3):
        count[0] += 1
        close(printed, value, what, problems, digits)

    def exact(got, want, what):
        count[0] += 1
        if got != want:
            problems.append(f"{what}: page says {got!r}, the source {want!r}")

    # plain text: no figure with a unit
    for r in runs:
        if not r.mono and re.search(rf"\d\s*{UNITS}\b", r.text):
            problems.append(f"a figure in the plain font: {r.text!r}")

    cf, cell = src.cf, src.cell
    rel_d = src.released
    first = next(iter(rel_d.values())) if rel_d else None
    seen = {k: 0 for k in ("corner", "cap", "gate", "leak", "timing", "row", "made", "psp", "pulse")}
    pulse_corners: list[str] = []
    pulse_seen: dict[tuple, int] = {}
    cap_header = gate_header = None
    truth_header, truth_rows = None, []
    gate_seen: dict[tuple, dict] = {}
    context = None
    cycle_rows: list[tuple[Run, str]] = []
    omitted = []
    for run, line in logical_lines(runs):
        tokens = line.split()
        m = re.fullmatch(rf"(\S+)  (\S+) V  (\S+) C  (mos_\w+)  lib/(\S+)/{cell}\.lib  sha256 ([0-9a-f]{{64}})", line)
        if m:
            corner = m.group(1)
            d = rel_d.get(corner)
            if d is None or m.group(5) != corner:
                problems.append(f"header names {corner}, which is not released: {line}")
                continue
            seen["corner"] += 1
            fig(m.group(2), libmod.number(d["lib"], "nom_voltage", "") * d["scales"]["voltage"], f"{corner} VDD")
            fig(m.group(3), libmod.number(d["lib"], "nom_temperature", ""), f"{corner} temperature")
            exact(m.group(4), d["rec"]["section"], f"{corner} section")
            exact(m.group(6), hashlib.sha256(d["path"].read_bytes()).hexdigest(), f"{corner} sha256")
            continue
        m = re.fullmatch(r"(\S+)  not released at this corner; signoff/pending: (.+)", line)
        if m:
            seen["corner"] += 1
            key = sheetmod.release_key(cell, m.group(1).split("_")[0])
            if m.group(1) in rel_d or key not in src.pending or not same(m.group(2), src.pending[key]):
                problems.append(f"not released line does not quote {key}: {line}")
            continue
        m = re.fullmatch(r"models: (\S+) section (.+), reading (.+)", line)
        if m:
            for section in m.group(2).split(", "):
                want = [p.name for p in kitmod.model_files(src.kit, section)]
                exact([m.group(1)] + m.group(3).split(", "), want, f"model files of {section}")
            continue
        m = re.fullmatch(r"PSP at (.+?), as the cards write it: (.+)", line)
        if m:
            seen["psp"] += 1
            for section in m.group(1).split(", "):
                if not any(same(m.group(2), s) for s in kitmod.psp_statement(src.kit, section)):
                    problems.append(f"PSP line is not in the statement of {section}: {line}")
                count[0] += 1
            continue
        m = re.fullmatch(r"made by: (.+), at commit (.+)", line)
        if m:
            seen["made"] += 1
            try:
                exact(shlex.split(m.group(1)), src.command, "command")
            except ValueError as e:
                problems.append(f"the command of the made-by line does not split as a shell would: {e}")
            if not m.group(2).startswith(src.commit):
                problems.append(f"commit {m.group(2)!r}, the checkout's {src.commit!r}")
            continue
        m = re.fullmatch(r"Liberty: (ff|latch) \(([^)]*)\) (.+)", line)
        if m:
            [seq] = first["group"].get_groups(m.group(1))
            want = [(a.name, str(a.value).strip('"')) for a in seq.attributes]
            exact([tuple(x.split(" ", 1)) for x in m.group(3).split(", ")], want, "Liberty function")
            continue
        m = re.fullmatch(r"outputs: (.+)", line)
        if m:
            for item in m.group(1).split(", "):
                pin, func = item.split(" = ")
                [g] = first["group"].get_groups("pin", pin)
                exact(func, str(libmod.attribute(g, "function")).strip('"'), f"function of {pin}")
            continue
        m = re.fullmatch(r"area (\S+) um2 \(Liberty\)", line)
        if m:
            fig(m.group(1), libmod.number(first["group"], "area", ""), "area", digits=6)
            continue
        m = re.fullmatch(r"W x H (\S+) x (\S+) um \(LEF\)", line)
        if m:
            macro = kitmod.read_lef_macro(src.kit.lef, cell)
            fig(m.group(1), macro.width, "LEF width")
            fig(m.group(2), macro.height, "LEF height")
            continue
        if "|" in tokens:
            if truth_header is None:
                truth_header = tokens
            else:
                truth_rows.append(tokens)
            continue
        if tokens[:2] == ["pin", "corner"]:
            if "C(fF)" in tokens:
                cap_header = tokens
            else:
                gate_header = tokens
            context = "cap" if "C(fF)" in tokens else "gate"
            continue
        if context in ("cap", "gate") and len(tokens) >= 3 and tokens[0] in cf.inputs and tokens[1] in src.corners:
            pin, corner = tokens[0], tokens[1]
            if tokens[2:] == ["not", "released", "at", "this", "corner"]:
                if corner in rel_d:
                    problems.append(f"{pin} {corner} said not released")
                continue
            d = rel_d.get(corner)
            if d is None:
                problems.append(f"figures at {corner}, where {cell} is not released: {line}")
                continue
            header = cap_header if context == "cap" else gate_header
            row = dict(zip(header, tokens))
            if len(tokens) != len(header):
                problems.append(f"row of {len(tokens)} fields under a header of {len(header)}: {line}")
                continue
            if context == "cap":
                seen["cap"] += 1
                [g] = d["group"].get_groups("pin", pin)
                cap = d["scales"]["cap"]
                for col, attr in (("C(fF)", "capacitance"), ("C_rise(fF)", "rise_capacitance"),
                                  ("C_fall(fF)", "fall_capacitance")):
                    fig(row[col], libmod.number(g, attr, "") * cap * 1e15, f"{pin} {corner} {attr}", digits=6)
                for col, attr in (("C_rise_range(fF)", "rise_capacitance_range"),
                                  ("C_fall_range(fF)", "fall_capacitance_range")):
                    lo, hi = row[col].split("..")
                    want = libmod.attribute(g, attr)
                    fig(lo, float(want[0]) * cap * 1e15, f"{pin} {corner} {attr} low", digits=6)
                    fig(hi, float(want[1]) * cap * 1e15, f"{pin} {corner} {attr} high", digits=6)
                post = d["rec"]["pins"][pin]["post_ramp"]
                fig(row["post_rise(fF)"], post["rise_F"] * 1e15, f"{pin} {corner} post-ramp rise")
                fig(row["post_fall(fF)"], post["fall_F"] * 1e15, f"{pin} {corner} post-ramp fall")
            else:
                gate_seen.setdefault((pin, corner), {}).update(row)
            continue
        m = re.fullmatch(r"Gate current into the cell: I_tun the mean of \|I_pin\| over the (\d+) states, .* t_r "
                         r"(\S+) ps \(the rail-to-rail ramp of the first slew\); C_tun and C \+ C_tun are not in "
                         r"the Liberty\.", line)
        if m:
            exact({int(m.group(1))}, {len(d["rec"]["states"]) for d in rel_d.values()}, "state count")
            for corner, d in rel_d.items():
                for p in cf.inputs:
                    fig(m.group(2), d["rec"]["pins"][p]["gate"]["t_r_s"] * 1e12, f"t_r of {p} at {corner}")
            continue
        if line in src.corners:
            context = line
            continue
        m = re.fullmatch(r"ours: (\d+) of (\d+) states, mean (\S+) pW", line)
        if m and context in rel_d:
            seen["leak"] += 1
            leak = rel_d[context]["leakage"]
            exact(int(m.group(1)), len(leak), f"{context} states written")
            exact(int(m.group(2)), len(cf.states()), f"{context} states of the function")
            fig(m.group(3), sum(leak.values()) / len(leak) * 1e12, f"{context} mean leakage")
            continue
        m = re.fullmatch(r"(min|max) (\S+) pW (\S+)", line)
        if m and context in rel_d:
            leak = rel_d[context]["leakage"]
            pick = min if m.group(1) == "min" else max
            want = pick(leak, key=lambda w: leak[w])
            fig(m.group(2), leak[want] * 1e12, f"{context} {m.group(1)} leakage")
            exact(m.group(3), want, f"{context} state of the {m.group(1)} leakage")
            continue
        m = re.fullmatch(r"kit's min/avg/max ([^/]+)/([^/]+)/(\S+) pW, (\d+) states", line)
        if m and context in rel_d:
            kit_leak = rel_d[context]["kit_leakage"]
            vals = list(kit_leak.values())
            fig(m.group(1), min(vals) * 1e12, f"{context} kit's min")
            fig(m.group(2), sum(vals) / len(vals) * 1e12, f"{context} kit's avg")
            fig(m.group(3), max(vals) * 1e12, f"{context} kit's max")
            exact(int(m.group(4)), len(vals), f"{context} kit's states")
            continue
        m = re.fullmatch(r"Each input low, rising, high, falling and low again from its first side state\. .*"
                         r"\(OFF, ON and OFF (\S+) us each, ramps LH (\S+) ps and HL (\S+) ps\)\. .* linear within "
                         r"(\S+) pA, .* max\((\S+)% of I_bank, (\S+) pA\), I_bank the bank \.op's current of its "
                         r"state\.", line)
        if m:
            for d in rel_d.values():
                for p, rec in d["cycles"].items():
                    e = {x["region"]: x for x in rec["edges"][:4]}
                    fig(m.group(1), (e["OFF"]["t1_s"] - e["OFF"]["t0_s"]) * 1e6, f"hold of {p}")
                    fig(m.group(2), (e["LH"]["t1_s"] - e["LH"]["t0_s"]) * 1e12, f"LH of {p}")
                    fig(m.group(3), (e["HL"]["t1_s"] - e["HL"]["t0_s"]) * 1e12, f"HL of {p}")
            fig(m.group(4), 1.0, "the linear range of the displacement axis")
            fig(m.group(5), src.bound[0] * 100, "the cycle check's rel")
            fig(m.group(6), src.bound[1] * 1e12, "the cycle check's abs")
            continue
        m = re.fullmatch(r"(\w+): OFF (\S+), ON (\S+); check (.+)", line)
        if m and m.group(1) in cf.inputs:
            seen["row"] += 1
            cycle_rows.append((run, m.group(1)))
            pin = m.group(1)
            checks = dict(x.split(" ") for x in m.group(4).split(", "))
            exact(sorted(checks), sorted(rel_d), f"{pin} checks' corners")
            for corner, d in rel_d.items():
                rec = d["cycles"][pin]
                exact(m.group(2), rec["steady"][0]["when"], f"{pin} OFF state")
                exact(m.group(3), rec["steady"][1]["when"], f"{pin} ON state")
                if corner in checks:
                    fig(checks[corner], max(s["share"] for s in rec["steady"]), f"{pin} {corner} check")
            continue
        m = re.fullmatch(r"(-?[\d.]+) pA", line)
        if m:
            continue                                    # a steady level, read below by its place
        m = re.fullmatch(r"First, middle and last slew of each table: (.+)", line)
        if m:
            groups = re.findall(r"(\S+) / (\S+) / (\S+) ns(?: at ((?:\S+ and )*\S+))?(?:, |$)", m.group(1))
            if not groups or (len(groups) > 1 and not all(g[3] for g in groups)):
                problems.append(f"slews not read: {line}")
            for *printed, at in groups:
                for corner in (at.split(" and ") if at else list(rel_d)):
                    d = rel_d.get(corner)
                    if d is None:
                        problems.append(f"slews at {corner}, where {cell} is not released: {line}")
                        continue
                    seen["timing"] += 1
                    for (pin, rp, tt, when), kinds in d["tables"].items():
                        for kind, (ix, _, _) in kinds.items():
                            if rp in cf.clock_pins or (rp in cf.async_pins and kind.startswith("cell_")):
                                for value, i in zip(printed, (0, len(ix) // 2, len(ix) - 1)):
                                    fig(value, ix[i] * 1e9, f"{corner} {rp} to {pin} {tt} {when} {kind} slew {i}")
            continue
        m = re.fullmatch(r"pulse width at the first slew(, delay at the slews above)?  +(.+)", line)
        if m:
            seen["pulse"] += 1
            pulse_corners = m.group(2).split()
            if not all(c in src.corners for c in pulse_corners) or bool(m.group(1)) != bool(cf.async_pins):
                problems.append(f"the header of the pulse widths and the clear and preset delays: {line}")
            continue
        pulse = re.fullmatch(r"(\S+) (high|low) pulse  +(.+)", line)
        arc = re.fullmatch(r"(\S+) to (\S+) (rise|fall), (\w+)(?: when (\S+))?  +(.+)", line)
        if pulse or arc:
            if pulse:
                key, cells = (pulse.group(1), 1 if pulse.group(2) == "high" else 0), pulse.group(3)
            else:
                key, cells = (arc.group(2), arc.group(1), arc.group(4), arc.group(5) or "", arc.group(3)), arc.group(6)
            cells = re.split(r"  +", cells)
            if len(cells) != len(pulse_corners):
                problems.append(f"{len(cells)} figures under {len(pulse_corners)} corners: {line}")
                continue
            for corner, text in zip(pulse_corners, cells):
                pulse_seen[key + (corner,)] = pulse_seen.get(key + (corner,), 0) + 1
                d = rel_d.get(corner)
                if d is None:
                    exact(text, "not released at this corner", f"{key} at {corner}")
                    continue
                if len(key) == 2:
                    got = re.fullmatch(r"(\S+) ps at (\S+) ns", text)
                    t = d["pulses"].get(key)
                    if got is None or t is None:
                        problems.append(f"{key} at {corner}: {text!r}, the Liberty's {t}")
                        continue
                    fig(got.group(1), t.values[0] * 1e12, f"{corner} {key} width")
                    fig(got.group(2), t.index_1[0] * 1e9, f"{corner} {key} slew")
                else:
                    got = re.fullmatch(r"(\S+) / (\S+) / (\S+) ps at (\S+) fF", text)
                    t = d["tables"].get(key[:4], {}).get(f"cell_{key[4]}")
                    if got is None or t is None:
                        problems.append(f"{key} at {corner}: {text!r}, the Liberty's {t}")
                        continue
                    ix, ix2, values = t
                    for value, i in zip(got.groups(), (0, len(ix) // 2, len(ix) - 1)):
                        fig(value, values[i][0] * 1e12, f"{corner} {key} delay at slew {i}")
                    fig(got.group(4), ix2[0] * 1e15, f"{corner} {key} first load")
            continue
        m = re.fullmatch(r"left out of the Liberty \(signoff/pending\): (\S+)\s+(.+)", line)
        if m:
            omitted.append(m.group(1))
            if m.group(1) not in src.pending or not same(line.split(": ", 1)[1], src.pending[m.group(1)]):
                problems.append(f"footer row not as in the pending list: {line}")
            continue
        m = re.fullmatch(r"written in the Liberty, not plotted: the tables of (.+)", line)
        if m:
            want = sorted({f"{rp} to {pin}" for d in rel_d.values() for (pin, rp, _, _) in d["tables"]
                           if rp not in cf.clock_pins and rp not in cf.async_pins})
            exact(m.group(1).split(", "), want, "tables not plotted")
            continue
        if NUMBER.search(line):
            problems.append(f"a line with a number that no pattern reads: {line!r}")

    # the gate-current tables, against the store and against the Liberty's gate_leakage
    for (pin, corner), row in gate_seen.items():
        seen["gate"] += 1
        d = rel_d[corner]
        g = d["rec"]["pins"][pin]["gate"]
        fig(row["I_tun(pA)"], g["i_tun_A"] * 1e12, f"{pin} {corner} I_tun")
        fig(row["I_max(pA)"], g["i_max_A"] * 1e12, f"{pin} {corner} I_max")
        fig(row["I_min(pA)"], g["i_min_A"] * 1e12, f"{pin} {corner} I_min")
        exact(row["I_max_state"], g["i_max_when"], f"{pin} {corner} state of I_max")
        exact(row["I_min_state"], g["i_min_when"], f"{pin} {corner} state of I_min")
        # the Liberty's six figures can tie states that the store tells apart: the state printed must
        # hold the written extreme
        written = {w: lc.gate[pin][1] for w, lc in d["currents"].items()}
        for col, pick in (("I_max", max), ("I_min", min)):
            top = pick(written.values())
            fig(row[f"{col}(pA)"], top * 1e12, f"{pin} {corner} {col} against the Liberty")
            state = row[f"{col}_state"]
            count[0] += 1
            if state not in written or abs(written[state] - top) > 1e-6 * abs(top):
                problems.append(f"{pin} {corner}: the state of {col}, {state}, does not hold the Liberty's "
                                f"{col} {top * 1e12:.6g} pA")
        fig(row["C_tun(zF)"], g["c_tun_F"] * 1e21, f"{pin} {corner} C_tun")
        fig(row["C+C_tun(fF)"], g["c_plus_ctun_F"] * 1e15, f"{pin} {corner} C + C_tun", digits=6)

    # the steady levels, by row (pin) and then left to right (corner, region)
    labels = [r for r in runs if r.mono and re.fullmatch(r"-?[\d.]+ pA", r.text.strip())]
    for k, (run, pin) in enumerate(cycle_rows):
        below = cycle_rows[k + 1][0].y if k + 1 < len(cycle_rows) else -1.0
        mine = sorted([r for r in labels if r.page == run.page and below < r.y < run.y], key=lambda r: r.x)
        want = [(c, s) for c, d in rel_d.items() for s in d["cycles"][pin]["steady"]]
        exact(len(mine), len(want), f"{pin} steady level labels")
        for r, (corner, s) in zip(mine, want):
            fig(r.text.strip().split()[0], s["tunnel_A"] * 1e12, f"{pin} {corner} {s['region']} level")

    # every pulse width and clear and preset delay of the Liberty once at each corner, and no other
    want_rows = {k for d in rel_d.values() for k in d["pulses"]}
    want_rows |= {(pin, rp, tt, when, kind.split("_")[1]) for d in rel_d.values()
                  for (pin, rp, tt, when), kinds in d["tables"].items() if rp in cf.async_pins
                  for kind in kinds if kind.startswith("cell_")}
    want_seen = {k + (c,): 1 for k in want_rows for c in src.corners}
    exact(dict(sorted(pulse_seen.items())), dict(sorted(want_seen.items())), "pulse and clear and preset figures")

    # each column's title alone on its line, and no text drawn into other text
    titles = column_titles(runs, src.corners)
    exact(sorted(titles), sorted(SECTIONS), "sections drawn in columns")
    for name, names in titles.items():
        exact(names, list(src.corners), f"column titles of {name!r}")
    problems += overlapping(runs)

    # the truth table and the lines every page must hold
    problems += truth_problems(cf, truth_header or [], truth_rows)
    count[0] += len(truth_rows)
    n_rel = len(rel_d)
    expect = {"corner": len(src.corners), "cap": n_rel * len(cf.inputs), "gate": n_rel * len(cf.inputs),
              "leak": n_rel, "timing": n_rel, "row": len(cf.inputs), "made": 1, "psp": 2, "pulse": 1}
    for k, n in expect.items():
        if seen[k] < n:
            problems.append(f"{seen[k]} {k} lines read, {n} expected")
    shorts = [c.removeprefix("sg13g2_") for c in src.cells]
    want_omitted = [k for k, row in src.pending.items() if k.startswith("project:omitted:")
                    and (cell.removeprefix("sg13g2_") in row or not any(s in row for s in shorts))]
    if sorted(omitted) != sorted(want_omitted):
        problems.append(f"footer rows {omitted}, expected {want_omitted}")
    return problems, count[0]


def source(kit, build: Path, corners, released, pending, command, funcs, cell: str = CELL) -> Source:
    b = checkmod.load_bounds(ROOT / "spec" / "bounds.toml")
    src = Source(cell, funcs[cell], list(corners), {c: corner_source(kit, build, c, cell) for c in released},
                 pending, command, git_commit(ROOT), (b["gate_model"]["rel"], b["gate_model"]["abs_A"]), kit,
                 list(funcs))
    attach_cycles(kit, build, src, funcs)
    return src


# ---------------------------------------------------------------- the page of sg13g2_dlhq_1

def drawn(tmp_path_factory, kit, funcs, cell: str) -> dict:
    """The sheet of a cell drawn from a copy of the `make run` build: its PDF, PNG, bytes and sources."""
    base = tmp_path_factory.mktemp(f"sheet_{cell}")
    build = copy_build(base / "build")
    out = base / "sheets"
    jobs = str(worker_jobs())
    print(f"\ndrawing {cell} from a copy of {BUILD}")
    res = ils(build, "sheet", cell, "--out", str(out), "-j", jobs)
    assert res.returncode == 0, res.stdout + res.stderr
    print(res.stdout)
    pdf, png = out / f"{cell}.pdf", out / f"{cell}.png"
    command = ["inputleaksheet", "--build", str(build), "sheet", cell, "--out", str(out), "-j", jobs]
    return {"build": build, "out": out, "pdf": pdf, "png": png, "jobs": jobs, "stdout": res.stdout,
            "bytes": (pdf.read_bytes(), png.read_bytes()),
            "source": source(kit, build, CORNERS, CORNERS, sheetmod.read_pending(ROOT / "signoff" / "pending"),
                             command, funcs, cell)}


@pytest.fixture(scope="module")
def dlhq(tmp_path_factory, kit, funcs):
    """The page of sg13g2_dlhq_1."""
    return drawn(tmp_path_factory, kit, funcs, CELL)


@pytest.mark.xdist_group("sheet_dlhq")
def test_every_figure_on_the_dlhq_page_is_read_back(dlhq):
    problems, n = read_back(dlhq["pdf"], dlhq["source"])
    print(f"{n} figures and names of the page compared with the Liberty, the results store, the kit and the "
          f"cycle decks; {len(problems)} problems")
    print("\n".join(problems))
    assert n > 250
    assert problems == []


# sg13g2_dllrq_1 holds a clear group and a release group with a `when`; sg13g2_sdfbbp_1 holds the SET_B
# groups told apart by their `when`, on the second of its two pages
@pytest.mark.parametrize("cell,least", [("sg13g2_dllrq_1", 400), ("sg13g2_sdfbbp_1", 800)])
def test_every_pulse_width_and_clear_and_preset_delay_is_read_back(tmp_path_factory, kit, funcs, cell, least):
    page = drawn(tmp_path_factory, kit, funcs, cell)
    problems, n = read_back(page["pdf"], page["source"])
    print(f"{cell}: {n} figures and names of the sheet compared with the Liberty, the results store, the kit and "
          f"the cycle decks; {len(problems)} problems")
    print("\n".join(problems))
    assert n > least
    assert problems == []


@pytest.mark.xdist_group("sheet_dlhq")
def test_the_page_is_a4_and_one_page_with_its_png(dlhq):
    reader = PdfReader(dlhq["pdf"])
    assert len(reader.pages) == 1
    box = reader.pages[0].mediabox
    assert (round(float(box.width)), round(float(box.height))) == (595, 842)
    assert dlhq["png"].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    meta = reader.metadata
    assert "/CreationDate" not in meta and "/ModDate" not in meta


@pytest.mark.xdist_group("sheet_dlhq")
def test_a_second_run_gives_equal_bytes(dlhq):
    res = ils(dlhq["build"], "sheet", CELL, "--out", str(dlhq["out"]), "-j", dlhq["jobs"])
    assert res.returncode == 0, res.stdout + res.stderr
    pdf, png = dlhq["bytes"]
    assert dlhq["pdf"].read_bytes() == pdf
    assert dlhq["png"].read_bytes() == png
    print(f"two runs: {len(pdf)} bytes of PDF and {len(png)} of PNG, equal")


@pytest.mark.xdist_group("sheet_dlhq")
def test_the_run_prints_the_cycle_decks_and_the_worst_check(dlhq):
    text = dlhq["stdout"]
    for corner in CORNERS:
        assert re.search(rf"^{corner}: 2 cycles; \d+ decks run, \d+ from the cache$", text, re.M), text
    m = re.search(r"cycle check worst (\S+) of the bound at (\S+), pin (\S+) (OFF|ON)", text)
    assert m, text
    src = dlhq["source"]
    shares = {(c, p): max(s["share"] for s in d["cycles"][p]["steady"]) for c, d in src.released.items()
              for p in d["cycles"]}
    worst = max(shares, key=shares.get)
    assert (m.group(2), m.group(3)) == worst
    problems = []
    close(m.group(1), shares[worst], "worst share", problems)
    assert problems == []


# ---------------------------------------------------------------- Ctrl-C while the files are written

# `sheet` with a Ctrl-C at one moment of the save: a KeyboardInterrupt from the step that writes a
# temporary file, or a real SIGINT to the process between the two renames or once the command is done.
# The command runs with SIGINT at its default action, as in a terminal: a test run started in the
# background inherits SIGINT ignored, and Python then installs no handler for it.
INTERRUPT = """
import os, signal, sys, time
from pathlib import Path
from inputleaksheet import cli, sheet
moment, argv = sys.argv[1], sys.argv[2:]
# to the main thread itself: a signal to the process may reach a worker thread that a busy machine runs late
main = __import__("threading").main_thread().ident
write_temp, replace = sheet._write_temp, os.replace
temps = []

def write(path, data):
    temps.append(path)
    if moment == "inside the PDF's temporary file":
        path.write_bytes(data[:len(data) // 2])
        raise KeyboardInterrupt
    if moment == "between the PDF and the PNG" and len(temps) == 2:
        raise KeyboardInterrupt
    write_temp(path, data)

def rename(source, target):
    replace(source, target)
    if moment == "between the two renames" and str(target).endswith(".pdf"):
        signal.pthread_kill(main, signal.SIGINT)

sheet._write_temp = write
os.replace = rename
rc = cli.main(argv)
if moment == "after the command":
    os.kill(os.getpid(), signal.SIGINT)
    time.sleep(0.5)
sys.exit(rc)
"""

OLD_PAIR = (b"%PDF- the sheet before\n", b"\x89PNG the sheet before\n")


def whole_pair(pdf: Path, png: Path) -> bool:
    """A PDF that reads to its last page and a PNG that ends with its IEND chunk."""
    data = png.read_bytes()
    return (len(PdfReader(pdf).pages) == 1 and data.startswith(b"\x89PNG\r\n\x1a\n")
            and data[-12:-4] == b"\x00\x00\x00\x00IEND")


@pytest.mark.xdist_group("sheet_dlhq")
@pytest.mark.parametrize("moment", ["inside the PDF's temporary file", "between the PDF and the PNG",
                                    "between the two renames", "after the command"])
def test_ctrl_c_leaves_the_old_pair_or_the_new_and_a_line_that_says_which(dlhq, tmp_path, moment):
    out = tmp_path / "sheets"
    out.mkdir()
    pdf, png = out / f"{CELL}.pdf", out / f"{CELL}.png"
    pdf.write_bytes(OLD_PAIR[0])
    png.write_bytes(OLD_PAIR[1])
    env = {**os.environ, "PDK": "ihp-sg13g2", "PYTHONPATH": str(ROOT / "src"), "MPLCONFIGDIR": str(tmp_path / "mpl")}
    res = subprocess.run([sys.executable, "-c", INTERRUPT, moment, "--build", str(dlhq["build"]), "sheet", CELL,
                          "--out", str(out), "-j", dlhq["jobs"]], cwd=ROOT, capture_output=True, text=True,
                         timeout=900, env=env, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    lines = res.stderr.strip().splitlines()
    print(f"{moment}: exit {res.returncode}; {lines[-1] if lines else 'nothing on stderr'}")
    assert "Traceback" not in res.stderr, res.stderr
    assert sorted(p.name for p in out.iterdir()) == [f"{CELL}.pdf", f"{CELL}.png"]    # no temporary file
    if res.returncode == 130 or moment != "after the command":
        assert res.returncode == 130, res.stdout + res.stderr
        assert lines and lines[-1].startswith("sheet: FAIL: interrupted after "), res.stderr
        assert all(ln.startswith("[") for ln in lines[:-1]), res.stderr
    if moment in ("inside the PDF's temporary file", "between the PDF and the PNG"):
        assert (pdf.read_bytes(), png.read_bytes()) == OLD_PAIR
        assert "; nothing written;" in lines[-1]
    else:
        assert whole_pair(pdf, png)
    if moment == "between the two renames":
        assert f"; wrote {pdf}, {png};" in lines[-1]
    if moment == "after the command":
        assert res.returncode == 0 and res.stderr.count("FAIL") == 0, res.stderr


# ---------------------------------------------------------------- a long made-by line

@pytest.mark.xdist_group("sheet_dlhq")
@pytest.mark.parametrize("levels,fits", [(8, True), (14, False)], ids=["long", "too long"])
def test_a_long_command_shortens_the_plots_or_fails_with_one_line(dlhq, tmp_path, levels, fits):
    """sg13g2_dllrq_1, whose page has a few points to spare, drawn into a folder whose path takes `levels`
    of 100 characters: 8 add six lines to the made-by line, which the plots make room for; 14 add eleven,
    more than the plots can give up at 75% of their height."""
    out = tmp_path.joinpath(*["x" * 99] * levels)
    res = ils(dlhq["build"], "sheet", "sg13g2_dllrq_1", "--out", str(out), "-j", dlhq["jobs"])
    print(res.stdout + res.stderr.splitlines()[-1] if res.stderr else res.stdout)
    if fits:
        assert res.returncode == 0, res.stdout + res.stderr
        assert len(PdfReader(out / "sg13g2_dllrq_1.pdf").pages) == 1
    else:
        fails(res, "sg13g2_dllrq_1: page 1 runs ")
        assert "pt past its bottom margin, more than its plots can give up" in res.stderr
        assert not out.exists()


# ---------------------------------------------------------------- four corners side by side

FOURTH = "tt_1p50V_25C"
CORNERS4 = ("tt_1p20V_25C", FOURTH, "ss_1p08V_125C", "ff_1p32V_m40C")


def test_a_page_of_four_corners_names_each_corner_once_in_each_column_title(tmp_path, kit, funcs):
    """sg13g2_dlhq_1 at four corners, the fourth (tt_1p50V_25C) a copy of the typical corner's results
    and Liberty under that name, because a build at 1.50 V costs minutes of ngspice. Its figures are
    those of 1.20 V, and the page is read back against the copy. The build folder's name holds a space,
    which the made-by line must quote."""
    build = copy_build(tmp_path / "build four corners")
    rec = json.loads((build / "results" / CORNERS[0] / f"{CELL}.json").read_text())
    rec["corner"] = FOURTH
    (build / "results" / FOURTH).mkdir()
    (build / "results" / FOURTH / f"{CELL}.json").write_text(json.dumps(rec))
    (build / "lib" / FOURTH).mkdir()
    shutil.copy(build / "lib" / CORNERS[0] / f"{CELL}.lib", build / "lib" / FOURTH / f"{CELL}.lib")
    out = tmp_path / "sheets of four corners"
    argv = ["--build", str(build), "sheet", CELL, "--out", str(out), "-j", str(worker_jobs())]
    res = ils(build, *argv[2:])
    print(res.stdout)
    assert res.returncode == 0, res.stdout + res.stderr

    # every corner's name alone in the titles of the three sections drawn in columns
    runs = read_runs(out / f"{CELL}.pdf")
    titles = column_titles(runs, CORNERS4)
    print("\n".join(f"{name}: {', '.join(names)}" for name, names in titles.items()))
    assert titles == {name: list(CORNERS4) for name in SECTIONS}
    assert overlapping(runs) == []

    # the command can be pasted back
    [made] = [t for _, t in logical_lines(runs) if t.startswith("made by: ")]
    print(made)
    assert shlex.quote(str(build)) in made
    assert shlex.split(made.removeprefix("made by: ").rsplit(", at commit ", 1)[0]) == ["inputleaksheet", *argv]

    # every figure of the page against its sources
    src = source(kit, build, CORNERS4, CORNERS4, sheetmod.read_pending(ROOT / "signoff" / "pending"),
                 ["inputleaksheet", *argv], funcs)
    problems, n = read_back(out / f"{CELL}.pdf", src)
    print(f"{n} figures compared; {len(problems)} problems")
    print("\n".join(problems))
    assert problems == []


# ---------------------------------------------------------------- a cell left out at a corner

def project_root(dest: Path, extra_rows: list[str]) -> Path:
    """A project root for the command: the bounds file and the pending list with rows added."""
    (dest / "spec").mkdir(parents=True)
    shutil.copy(ROOT / "spec" / "bounds.toml", dest / "spec" / "bounds.toml")
    (dest / "signoff").mkdir()
    text = (ROOT / "signoff" / "pending").read_text()
    (dest / "signoff" / "pending").write_text(text + "".join(r + "\n" for r in extra_rows))
    return dest


def test_a_cell_left_out_at_a_corner_gets_a_column_that_quotes_its_pending_row(tmp_path, kit, funcs):
    build = copy_build(tmp_path / "build")
    (build / "lib" / LEFT_OUT / f"{CELL}.lib").unlink()
    root = project_root(tmp_path / "root", [ROW_LEFT_OUT])
    out = tmp_path / "sheets"
    res = ils(build, "sheet", CELL, "--out", str(out), "-j", str(worker_jobs()), cwd=root)
    print(res.stdout)
    assert res.returncode == 0, res.stdout + res.stderr
    assert f"not released at {LEFT_OUT}: {ROW_LEFT_OUT}" in res.stdout
    lines = [t for _, t in logical_lines(read_runs(out / f"{CELL}.pdf"))]
    assert any(same(t, f"{LEFT_OUT}  not released at this corner; signoff/pending: {ROW_LEFT_OUT}") for t in lines)
    assert sum(t.split()[1:2] == [LEFT_OUT] and t.endswith("not released at this corner") for t in lines) == 4
    released = [c for c in CORNERS if c != LEFT_OUT]
    command = ["inputleaksheet", "--build", str(build), "sheet", CELL, "--out", str(out), "-j", str(worker_jobs())]
    src = source(kit, build, CORNERS, released, sheetmod.read_pending(root / "signoff" / "pending"), command,
                 funcs)
    src.commit = "none (not a git checkout)"
    problems, n = read_back(out / f"{CELL}.pdf", src)
    print(f"{n} figures compared; {len(problems)} problems")
    print("\n".join(problems))
    assert problems == []


def test_a_cell_left_out_without_its_pending_row_fails(tmp_path):
    build = copy_build(tmp_path / "build")
    lib = build / "lib" / LEFT_OUT / f"{CELL}.lib"
    lib.unlink()
    fails(ils(build, "sheet", CELL, "--out", str(tmp_path / "sheets")),
          f"{lib} is missing and the pending list has no row inputleaksheet:liberty:{CELL}/ss/present")
    assert not (tmp_path / "sheets").exists()


def test_a_liberty_that_does_not_parse_fails_with_one_line(tmp_path):
    build = copy_build(tmp_path / "build")
    lib = build / "lib" / "tt_1p20V_25C" / f"{CELL}.lib"
    lib.write_text(lib.read_text()[:2000])
    fails(ils(build, "sheet", CELL, "--out", str(tmp_path / "sheets")), f"{lib} does not parse")
    assert not (tmp_path / "sheets").exists()


PULSE_GROUP = re.compile(r'      timing \(\) \{\n        related_pin : "RESET_B";\n        timing_type : '
                         r'min_pulse_width;\n.*?\n      \}\n', re.S)
CLEAR_VALUES = re.compile(r'(timing_type : clear;\n        cell_fall \([^)]*\) \{\n(?:.*\n){6}\s*values \( \\\n\s*")'
                          r'([\d.]+)')


def test_a_liberty_without_a_pulse_width_group_fails_with_one_line(tmp_path):
    build = copy_build(tmp_path / "build")
    lib = build / "lib" / "tt_1p20V_25C" / "sg13g2_dllrq_1.lib"
    text, n = PULSE_GROUP.subn("", lib.read_text())
    assert n == 1
    lib.write_text(text)
    fails(ils(build, "sheet", "sg13g2_dllrq_1", "--out", str(tmp_path / "sheets")),
          f"{lib}: cell sg13g2_dllrq_1: no table of RESET_B low pulse")
    assert not (tmp_path / "sheets").exists()


def test_a_clear_delay_the_results_do_not_give_fails_with_one_line(tmp_path):
    build = copy_build(tmp_path / "build")
    lib = build / "lib" / "tt_1p20V_25C" / "sg13g2_dllrq_1.lib"
    m = CLEAR_VALUES.search(lib.read_text())
    assert m, "no values of the clear group"
    print(f"the clear group's first delay {m.group(2)} ns written as {float(m.group(2)) * 1.001:g} ns")
    lib.write_text(CLEAR_VALUES.sub(lambda m: m.group(1) + f"{float(m.group(2)) * 1.001:g}", lib.read_text(), count=1))
    res = ils(build, "sheet", "sg13g2_dllrq_1", "--out", str(tmp_path / "sheets"))
    fails(res, f"{lib} disagrees with {build / 'results' / 'tt_1p20V_25C' / 'sg13g2_dllrq_1.json'} at "
               f"RESET_B to Q fall, clear delay (run `inputleaksheet lib`)")


def test_a_record_without_pulse_widths_fails_with_one_line(tmp_path):
    build = copy_build(tmp_path / "build")
    path = build / "results" / "tt_1p20V_25C" / "sg13g2_dllrq_1.json"
    rec = json.loads(path.read_text())
    del rec["pulses"]
    path.write_text(json.dumps(rec))
    fails(ils(build, "sheet", "sg13g2_dllrq_1", "--out", str(tmp_path / "sheets")),
          f"{path}: cell sg13g2_dllrq_1: lacks pulses")


def test_a_corner_with_no_results_fails_with_one_line(tmp_path):
    build = copy_build(tmp_path / "build")
    for f in (build / "results" / "ff_1p32V_m40C").glob("*.json"):
        f.unlink()
    fails(ils(build, "sheet", CELL, "--out", str(tmp_path / "sheets")),
          f"corner ff_1p32V_m40C has no results in {build / 'results' / 'ff_1p32V_m40C'}")


def test_a_garbled_pending_list_fails_with_one_line(tmp_path):
    root = project_root(tmp_path / "root", ["inputleaksheet:liberty:a_row_without_a_reason"])
    n = len((root / "signoff" / "pending").read_text().splitlines())
    fails(ils(copy_build(tmp_path / "build"), "sheet", CELL, "--out", str(tmp_path / "sheets"), cwd=root),
          f"signoff/pending line {n}: not a key and a reason")


@pytest.mark.parametrize("args,says", [
    ([], "name one cell or give --all"),
    (["sg13g2_dlhq_1", "--all"], "name one cell or give --all"),
    (["sg13g2_dlhq_1", "-j", "0"], "-j 0: the number of ngspice workers must be 1 or more"),
    (["nokit_cell"], "nokit_cell not in the cells file"),
], ids=["none", "both", "jobs", "unknown"])
def test_usage_errors_fail_with_one_line(tmp_path, args, says):
    fails(ils(tmp_path / "build", "sheet", *args), says)


# ---------------------------------------------------------------- the sheets of `make run`

def test_make_run_drew_every_cell_at_every_corner():
    folder = BUILD / "sheets"
    corners = store.corners(BUILD)
    assert folder.is_dir() and corners, f"{folder} is missing: run `make run` before the tests"
    cells = sorted({c for k in corners for c in store.cells(BUILD, k)})
    index_runs = read_runs(folder / "index.pdf")
    index = [t for r, t in logical_lines(index_runs) if r.page == 0]
    pages = 1
    for cell in cells:
        reader = PdfReader(folder / f"{cell}.pdf")
        runs = read_runs(folder / f"{cell}.pdf")
        text = " ".join(t for _, t in logical_lines(runs))
        missing = [c for c in corners if f"{c}  " not in text]
        n = len(reader.pages)
        row = next((t for t in index if t.split()[1:2] == [cell]), "")
        print(f"{cell}: {n} page(s), first page {row.split()[:1]} of index.pdf, corners missing: {missing}")
        assert not missing
        assert n == (2 if cell == "sg13g2_sdfbbp_1" else 1)
        assert row.split()[0] == str(pages + 1) and row.split()[-1] == f"{cell}.pdf"
        # the cell's pages in index.pdf are the pages of its own PDF, text for text and place for place
        inside = [Run(r.page - pages, r.x, r.y, r.mono, r.text, r.size) for r in index_runs
                  if pages <= r.page < pages + n]
        assert inside == runs
        pages += n
        png = folder / f"{cell}.png"
        assert png.read_bytes()[16:24] == (1240).to_bytes(4, "big") + (1753).to_bytes(4, "big")
    assert len(PdfReader(folder / "index.pdf").pages) == pages


# ---------------------------------------------------------------- the parts, without ngspice

@pytest.mark.parametrize("x,text", [(0.000123456, "0.000123"), (1.0, "1.00"), (12.345, "12.3"), (-13.4366, "-13.4"),
                                    (1234.5, "1234"), (999.96, "1000"), (2.5e-7, "0.000000250"), (0.0, "0")])
def test_a_figure_keeps_three_significant_figures_and_is_never_rounded_to_zero(x, text):
    assert sheetmod.fig(x) == text


def test_c_tun_is_printed_in_zf_with_three_figures():
    assert sheetmod.zf(0.7179e-21) == "0.718"
    assert sheetmod.zf(3.14e-24) == "0.00314"
    assert sheetmod.zf(4.04e-21) == "4.04"
    assert sheetmod.zf(1.234e-18) == "1234"                 # still zF past 1 aF


def test_the_pins_command_prints_c_tun_with_the_sheets_formatter():
    for c in (0.7179e-21, 3.14e-24, 0.0530e-21, 1.234e-18):
        assert cli._zf(c) == f"{sheetmod.zf(c)} zF"
    assert not hasattr(cli, "sig3")


def test_the_slews_are_given_once_and_with_their_corners_when_they_differ():
    kit_slews = (18.6e-12, 329.4e-12, 2.5074e-9)
    other = (20e-12, 300e-12, 2.5e-9)
    assert sheetmod.slew_caption([(c, kit_slews) for c in CORNERS]) == (
        "First, middle and last slew of each table: 0.0186 / 0.329 / 2.51 ns")
    assert sheetmod.slew_caption([(CORNERS[0], kit_slews), (CORNERS[1], other), (CORNERS[2], kit_slews)]) == (
        "First, middle and last slew of each table: 0.0186 / 0.329 / 2.51 ns at tt_1p20V_25C and ff_1p32V_m40C, "
        "0.0200 / 0.300 / 2.50 ns at ss_1p08V_125C")


def test_a_figure_the_corners_share_is_given_once():
    assert sheetmod.by_corner([(c, "1.00 fF") for c in CORNERS]) == "1.00 fF"
    assert sheetmod.by_corner([(CORNERS[0], "1.00 fF"), (CORNERS[1], "2.00 fF"), (CORNERS[2], "1.00 fF")]) == (
        "1.00 fF at tt_1p20V_25C and ff_1p32V_m40C, 2.00 fF at ss_1p08V_125C")


# two preset groups of one output and related pin, apart only by their `when`, beside a pulse-width group
TWO_WHENS = """library (sample) {
  cell (sg13g2_sdfbbp_1) {
    pin (SET_B) {
      direction : input;
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw) { index_1 ("0.0186, 2.5074"); values ("0.09, 0.5"); }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "RESET_B";
        cell_rise (t) { index_1 ("0.0186, 2.5074"); index_2 ("0.001, 0.3"); values ("0.1, 0.2", "0.3, 0.4"); }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "!RESET_B";
        cell_rise (t) { index_1 ("0.0186, 2.5074"); index_2 ("0.001, 0.3"); values ("0.5, 0.6", "0.7, 0.8"); }
      }
    }
  }
}
"""


def sample_cell(text: str):
    from liberty.parser import parse_liberty
    [cell] = parse_liberty(text).get_groups("cell")
    return cell


def test_groups_apart_only_by_their_when_are_read_apart():
    groups = sheetmod.delay_groups(sample_cell(TWO_WHENS), {"time": 1e-9, "cap": 1e-12}, Path("sample.lib"))
    print(sorted(groups))
    assert sorted(groups) == [("Q", "SET_B", "preset", "!RESET_B"), ("Q", "SET_B", "preset", "RESET_B")]
    assert groups[("Q", "SET_B", "preset", "RESET_B")]["cell_rise"].values[0][0] == pytest.approx(0.1e-9)
    assert groups[("Q", "SET_B", "preset", "!RESET_B")]["cell_rise"].values[0][0] == pytest.approx(0.5e-9)

    # a third group of one `when` is an error
    text = TWO_WHENS.replace('when : "!RESET_B";', 'when : "RESET_B";')
    with pytest.raises(sheetmod.SheetError, match=r"sample\.lib: cell sg13g2_sdfbbp_1: pin Q: two preset groups of SET_B when RESET_B"):
        sheetmod.delay_groups(sample_cell(text), {"time": 1e-9, "cap": 1e-12}, Path("sample.lib"))


SLEWS = (18.6e-12, 329.4e-12, 2.5074e-9)


def async_column(cf: cellsmod.CellFunction) -> sheetmod.Column:
    """A column holding every pulse-width table and clear and preset table of a cell's function."""
    from inputleaksheet import nldm
    col = sheetmod.Column("tt_1p20V_25C", "tt")
    col.pulses = {k: nldm.Table1.of(SLEWS, [90e-12, 200e-12, 400e-12]) for k in cf.pulses()}
    for key in sheetmod.async_keys(cf):
        col.tables[key] = {f"cell_{cellsmod.ONE_EDGE[key[2]]}": nldm.Table.of(
            SLEWS, [1e-15, 3e-13], [[60e-12, 300e-12], [160e-12, 400e-12], [350e-12, 600e-12]])}
    return col


def async_record(col: sheetmod.Column) -> dict:
    """The pulse widths and clear and preset tables of a column as the results store holds them."""
    pulses = [{"pin": pin, "level": level, "index_1_s": list(t.index_1), "values_s": list(t.values)}
              for (pin, level), t in col.pulses.items()]
    tables = [{"pin": pin, "related_pin": rp, "timing_type": tt, "when": when, "index_1_s": list(t.index_1),
               "index_2_F": list(t.index_2), "delay_s": [list(r) for r in t.values]}
              for (pin, rp, tt, when), kinds in col.tables.items() for t in kinds.values()]
    return {"pulses": pulses, "tables": tables}


def test_the_pulse_and_clear_groups_are_held_to_the_function(funcs):
    cf = funcs["sg13g2_dllrq_1"]
    print(f"{cf.name}: pulses {cf.pulses()}; groups {sheetmod.async_keys(cf)}")
    assert cf.pulses() == [("GATE_N", 0), ("RESET_B", 0)]
    assert sheetmod.async_keys(cf) == [("Q", "RESET_B", "clear", ""),
                                       ("Q", "RESET_B", "combinational_rise", "D&!GATE_N")]
    assert sheetmod.timing_misfit(async_column(cf), cf) is None

    col = async_column(cf)
    del col.pulses[("RESET_B", 0)]
    del col.tables[("Q", "RESET_B", "combinational_rise", "D&!GATE_N")]
    assert sheetmod.timing_misfit(col, cf) == (
        "no table of RESET_B low pulse, RESET_B to Q rise, combinational_rise when D&!GATE_N")

    col = async_column(cf)
    col.pulses[("D", 1)] = col.pulses[("GATE_N", 0)]
    col.tables[("Q", "RESET_B", "clear", "D")] = col.tables[("Q", "RESET_B", "clear", "")]
    col.tables[("Q", "RESET_B", "clear", "")] = {"cell_rise": col.tables[("Q", "RESET_B", "clear", "")]["cell_fall"]}
    assert sheetmod.timing_misfit(col, cf) == (
        "the tables of D high pulse, RESET_B to Q clear when D, RESET_B to Q fall, clear without cell_fall, which the "
        "function does not give")


@pytest.mark.parametrize("rel,stale", [(0.5e-5, False), (2e-5, True)], ids=["inside", "just past"])
def test_a_printed_figure_the_results_store_does_not_give_is_stale(funcs, rel, stale):
    cf = funcs["sg13g2_dllrq_1"]
    col = async_column(cf)
    assert sheetmod.timing_stale(col, cf, async_record(col)) == []

    # the printed figures: the width at the first slew, and the delay at three slews and the first load
    for pick in ("width", "slew", "first delay", "middle delay", "last delay", "load"):
        rec = async_record(col)
        pulse, table = rec["pulses"][1], rec["tables"][0]
        if pick == "width":
            pulse["values_s"][0] *= 1 + rel
        elif pick == "slew":
            pulse["index_1_s"][0] *= 1 + rel
        elif pick == "load":
            table["index_2_F"][0] *= 1 + rel
        else:
            row = {"first": 0, "middle": 1, "last": 2}[pick.split()[0]]
            table["delay_s"][row][0] *= 1 - rel
        want = ([("RESET_B low pulse width" if pick in ("width", "slew") else "RESET_B to Q fall, clear delay")]
                if stale else [])
        assert sheetmod.timing_stale(col, cf, rec) == want, pick

    # a figure the results store lacks
    rec = async_record(col)
    rec["pulses"].pop(0)
    rec["tables"].pop(1)
    assert sheetmod.timing_stale(col, cf, rec) == [
        "GATE_N low pulse width", "RESET_B to Q rise, combinational_rise when D&!GATE_N delay"]


def test_clear_and_preset_tables_off_the_clock_tables_slews_fail(funcs):
    from types import SimpleNamespace
    from inputleaksheet import nldm
    cf = funcs["sg13g2_dllrq_1"]
    sh = SimpleNamespace(cell=cf.name, cf=cf)
    col = async_column(cf)
    assert sheetmod.table_slews(sh, col) == SLEWS
    key = ("Q", "RESET_B", "combinational_rise", "D&!GATE_N")
    t = col.tables[key]["cell_rise"]
    col.tables[key]["cell_rise"] = nldm.Table.of((18.6e-12, 300e-12, 2.5074e-9), t.index_2, t.values)
    with pytest.raises(sheetmod.SheetError, match="the clock, clear and preset tables have 2 slew axes, not one"):
        sheetmod.table_slews(sh, col)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_least_and_greatest_leakage_in_both_orders(order):
    values = {"!D&!GATE&Q": 317e-12, "D&!GATE&!Q": 395e-12, "D&GATE&Q": 350e-12, "!D&GATE&!Q": 340e-12}
    items = list(values.items()) if order == "forward" else list(values.items())[::-1]
    lo_w, lo, hi_w, hi = sheetmod.extremes(dict(items))
    assert (lo_w, lo, hi_w, hi) == ("!D&!GATE&Q", 317e-12, "D&!GATE&!Q", 395e-12)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_the_worst_steady_region_in_both_orders(order):
    cycles = {"D": {"steady": [{"region": "OFF", "share": 0.01}, {"region": "ON", "share": 0.2},
                               {"region": "OFF", "share": 0.03}]},
              "GATE": {"steady": [{"region": "OFF", "share": 0.5}, {"region": "ON", "share": 0.1},
                                  {"region": "OFF", "share": 0.02}]}}
    items = list(cycles.items()) if order == "forward" else list(cycles.items())[::-1]
    pin, s = sheetmod.worst_steady(dict(items))
    assert (pin, s["region"], s["share"]) == ("GATE", "OFF", 0.5)


def test_no_values_to_pick_from_fails():
    with pytest.raises(sheetmod.SheetError):
        sheetmod.extremes({})
    with pytest.raises(sheetmod.SheetError):
        sheetmod.worst_steady({"D": {"steady": []}})


def test_pending_rows_are_read_and_a_garbled_or_missing_list_fails(tmp_path):
    p = tmp_path / "pending"
    p.write_text("project:omitted:constraints   setup and hold are not written\n\n")
    assert sheetmod.read_pending(p) == {"project:omitted:constraints":
                                        "project:omitted:constraints   setup and hold are not written"}
    p.write_text("project:omitted:constraints   setup\nproject:lone_key\n")
    with pytest.raises(sheetmod.SheetError, match="line 2: not a key and a reason"):
        sheetmod.read_pending(p)
    p.write_text("a:b   one\na:b   two\n")
    with pytest.raises(sheetmod.SheetError, match="line 2: a:b twice"):
        sheetmod.read_pending(p)
    with pytest.raises(sheetmod.SheetError, match="cannot read the pending list"):
        sheetmod.read_pending(tmp_path / "nowhere")


def test_the_footer_takes_the_rows_that_name_the_cell_or_no_cell():
    pending = sheetmod.read_pending(ROOT / "tests" / "cases" / "sheet_pending_omitted")
    cells = ["sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1",
             "sg13g2_sdfbbp_1"]
    keys = {c: [r.split()[0] for r in sheetmod.omitted_rows(pending, c, cells)] for c in cells}
    assert keys["sg13g2_dlhq_1"] == ["project:omitted:constraints"]
    assert keys["sg13g2_dllrq_1"] == ["project:omitted:clear-arcs", "project:omitted:constraints"]
    assert keys["sg13g2_dfrbp_1"] == ["project:omitted:clear-arcs", "project:omitted:constraints"]
    assert keys["sg13g2_dfrbp_2"] == ["project:omitted:constraints"]
    assert keys["sg13g2_dfrbpq_1"] == ["project:omitted:constraints"]
    assert keys["sg13g2_sdfbbp_1"] == ["project:omitted:clear-arcs", "project:omitted:preset-arcs",
                                       "project:omitted:constraints"]


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
                                  "sg13g2_dllrq_1", "sg13g2_dfrbpq_1"])
def test_each_truth_table_agrees_with_the_function(cell, funcs):
    cf = funcs[cell]
    rows = sheetmod.truth_table(cf)
    header = list(cf.inputs) + ["|"] + list(cf.outputs)
    problems = truth_problems(cf, header, [list(r.inputs) + ["|"] + list(r.outputs) for r in rows])
    print(f"{cell}: {len(rows)} rows")
    assert problems == []


def test_the_latch_truth_table_reads_as_a_datasheet_gives_it(funcs):
    rows = [(r.inputs, r.outputs) for r in sheetmod.truth_table(funcs["sg13g2_dllrq_1"])]
    assert rows == [(("X", "X", "0"), ("0",)), (("0", "0", "X"), ("0",)), (("1", "0", "1"), ("1",)),
                    (("X", "1", "1"), ("Q0",))]


def test_a_truth_row_that_disagrees_with_the_function_is_found(funcs):
    cf = funcs["sg13g2_dlhq_1"]
    good = sheetmod.truth_table(cf)
    bad = [sheetmod.TruthRow(r.inputs, ("1",) if r.outputs == ("0",) else r.outputs) for r in good]
    with pytest.raises(sheetmod.SheetError, match="disagrees with the function"):
        sheetmod._check_truth(cf, bad)
    with pytest.raises(sheetmod.SheetError, match="leaves 1 input vectors out"):
        sheetmod._check_truth(cf, [r for r in good if r.inputs != ("0", "1")])


def test_the_segmented_axis_gives_each_region_its_own_slice():
    edges = [{"region": "OFF", "t0_s": 0.0, "t1_s": 1e-6}, {"region": "LH", "t0_s": 1e-6, "t1_s": 1.000031e-6},
             {"region": "ON", "t0_s": 1.000031e-6, "t1_s": 2.000031e-6}]
    t = np.array([0.0, 0.5e-6, 1e-6, 1.0000155e-6, 1.000031e-6, 1.500031e-6, 2.000031e-6])
    xs, idx = sheetmod.segmented(t, edges)
    assert list(xs) == pytest.approx([0.0, 0.5, 1.0, 1.0, 1.5, 2.0, 2.0, 2.5, 3.0], abs=1e-9)
    assert list(idx) == [0, 1, 2, 2, 3, 4, 4, 5, 6]
    with pytest.raises(sheetmod.SheetError, match="is empty"):
        sheetmod.segmented(t, [{"region": "LH", "t0_s": 1e-6, "t1_s": 1e-6}])


# ---------------------------------------------------------------- writing the files, without ngspice

def small_pdf(lines: list[str], title: str) -> bytes:
    """A PDF of one page a line, each page with a plot and its line of text."""
    import matplotlib.pyplot as plt
    sheetmod._style()
    figs = []
    for line in lines:
        f = plt.figure(figsize=(3, 2))
        f.text(0.1, 0.9, line, family=sheetmod.MONO)
        f.add_axes([0.2, 0.2, 0.6, 0.5]).plot([1, 2, 3], [3, 1, 2])
        figs.append(f)
    try:
        return sheetmod.pdf_bytes(figs, title)
    finally:
        for f in figs:
            plt.close(f)


def test_index_pdf_is_joined_from_the_pages_as_drawn():
    parts = [small_pdf(["contents"], "contents"), small_pdf(["cell a page 1", "cell a page 2"], "a"),
             small_pdf(["cell b page 1"], "b")]
    joined = sheetmod.join_pdfs(parts, "joined")
    objects, _, _ = sheetmod._pdf_objects(joined, "the joined PDF")     # every object where the xref puts it
    reader = PdfReader(io.BytesIO(joined), strict=True)
    texts = [page.extract_text() for page in reader.pages]
    print(f"{len(objects)} objects, {len(texts)} pages, {len(joined)} bytes")
    assert [t.split("\n")[-1] for t in texts] == ["contents", "cell a page 1", "cell a page 2", "cell b page 1"]
    assert reader.metadata["/Title"] == "joined" and "/CreationDate" not in reader.metadata
    assert sheetmod.join_pdfs(parts, "joined") == joined


@pytest.mark.parametrize("garble", ["cut short", "not a PDF", "an object moved", "a reference out of the part"])
def test_a_garbled_part_of_index_pdf_fails(garble):
    data = small_pdf(["cell a page 1"], "a")
    if garble == "cut short":
        data = data[:len(data) // 2]
    elif garble == "not a PDF":
        data = b"<html>" + data
    elif garble == "an object moved":
        data = data.replace(b"\n3 0 obj\n", b"\n4 0 obj\n", 1)
    else:
        data = re.sub(rb"/Resources (\d+) 0 R", lambda m: b"/Resources %s 0 R" % (b"0" * len(m.group(1))), data)
    with pytest.raises(sheetmod.SheetError):
        sheetmod.join_pdfs([small_pdf(["contents"], "contents"), data], "joined")


def pair(folder: Path) -> tuple[Path, Path]:
    folder.mkdir(exist_ok=True)
    return folder / "cell.pdf", folder / "cell.png"


def leftovers(folder: Path) -> list[str]:
    return sorted(p.name for p in folder.iterdir() if p.name.startswith("."))


def test_save_replaces_the_pdf_and_png_together(tmp_path):
    pdf, png = pair(tmp_path)
    pdf.write_bytes(b"old pdf")
    png.write_bytes(b"old png")
    wrote = []
    sheetmod.save({pdf: b"new pdf", png: b"new png"}, wrote=wrote.append)
    assert (pdf.read_bytes(), png.read_bytes()) == (b"new pdf", b"new png")
    assert wrote == [pdf, png] and leftovers(tmp_path) == []


@pytest.mark.parametrize("moment", ["inside the PDF's temporary file", "between the PDF and the PNG"])
def test_an_interrupt_while_the_temporary_files_are_written_keeps_the_old_pair(tmp_path, monkeypatch, moment):
    pdf, png = pair(tmp_path)
    pdf.write_bytes(b"old pdf")
    png.write_bytes(b"old png")
    temps = []

    def write(path, data):
        temps.append(path)
        if moment == "inside the PDF's temporary file":
            path.write_bytes(data[:3])
            raise KeyboardInterrupt
        if len(temps) == 2:
            raise KeyboardInterrupt
        path.write_bytes(data)

    monkeypatch.setattr(sheetmod, "_write_temp", write)
    wrote = []
    with pytest.raises(KeyboardInterrupt):
        sheetmod.save({pdf: b"new pdf", png: b"new png"}, wrote=wrote.append)
    assert (pdf.read_bytes(), png.read_bytes()) == (b"old pdf", b"old png")
    assert wrote == [] and leftovers(tmp_path) == []


@pytest.mark.parametrize("before", ["an old pair", "no files"])
def test_a_failed_rename_puts_back_what_was_replaced(tmp_path, monkeypatch, before):
    pdf, png = pair(tmp_path)
    if before == "an old pair":
        pdf.write_bytes(b"old pdf")
        png.write_bytes(b"old png")
    replace = os.replace

    def rename(source, target):
        if str(target).endswith(".png"):
            raise OSError(28, "No space left on device")
        replace(source, target)

    monkeypatch.setattr(sheetmod.os, "replace", rename)
    wrote = []
    with pytest.raises(OSError, match="No space left"):
        sheetmod.save({pdf: b"new pdf", png: b"new png"}, wrote=wrote.append)
    monkeypatch.undo()
    if before == "an old pair":
        assert (pdf.read_bytes(), png.read_bytes()) == (b"old pdf", b"old png")
    else:
        assert not pdf.exists() and not png.exists()
    assert wrote == [] and leftovers(tmp_path) == []
