"""inputleaksheet: the command line. One function per command, nothing else.

Every failure ends the command with one line `COMMAND: FAIL: reason` on stderr and exit 1; Ctrl-C
with `COMMAND: FAIL: interrupted ...` and exit 130; a closed pipe on stdout (`| head`) quietly with
exit 141. Usage errors of the argument parser exit 2.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import shlex
import signal
import sys
import tomllib
import traceback
from pathlib import Path

from . import cells as cellsmod
from . import kit as kitmod
from . import store

# The specification's bounds, read from the project root: the folder the command runs in.
BOUNDS_FILE = Path("spec") / "bounds.toml"


class UsageError(Exception):
    """An argument that parses but cannot be used: a count, a voltage, a temperature, a cell list."""


class Failed(Exception):
    """A command that ran to its end and found a miss (check)."""


# What a command has done so far, for the line of an interrupted run.
_progress: dict = {}


def _corners_of(build: Path, corner: str | None) -> list[str]:
    """The corner named, which the build must hold, or without one every corner of the build."""
    have = store.corners(build)
    if corner:
        if corner not in have:
            raise store.StoreError(f"no results for corner {corner} in {Path(build) / 'results'}; "
                                   f"have: {', '.join(have) or 'none'}")
        return [corner]
    if not have:
        raise store.StoreError(f"no results in {Path(build) / 'results'} (run `inputleaksheet sim`)")
    return have


def _shown(text: str) -> str:
    """An argument as typed, quoted, and cut short when it is long."""
    return repr(text) if len(text) <= 60 else f"{text[:40]!r}... ({len(text)} characters)"


def _cell_names(text: str) -> list[str]:
    names = [c.strip() for c in text.split(",")]
    if not text.strip():
        raise UsageError(f"--cells {_shown(text)} names no cell")
    if "" in names:
        raise UsageError(f"--cells {_shown(text)}: an empty cell name")
    counts: dict[str, int] = {}
    for c in names:
        counts[c] = counts.get(c, 0) + 1
    twice = sorted(c for c, n in counts.items() if n > 1)
    if twice:
        from . import liberty as libmod
        raise UsageError(f"--cells {_shown(text)} names {libmod.listing(twice)} twice")
    return names


def _unknown_cells(names: list[str], known: list[str]) -> UsageError | None:
    """The error for the names that are not in the cells file, or None when every one is."""
    missing = [c for c in names if c not in known]
    if not missing:
        return None
    from . import liberty as libmod
    what = libmod.listing(missing) if len(missing) <= 5 else f"{len(missing)} names ({libmod.listing(missing)})"
    return UsageError(f"{what} not in the cells file; cells: {', '.join(known)}")


def _cell(text: str) -> str:
    """The cell a command names, spaces stripped; one that is not in the cells file is refused."""
    name = text.strip()
    try:
        known = list(tomllib.loads(cellsmod.cells_file().read_text()))
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise cellsmod.CellError(f"cells file {cellsmod.cells_file()} cannot be read: {e}") from e
    if not name:
        raise UsageError(f"{_shown(text)} names no cell")
    error = _unknown_cells([name], known)
    if error:
        raise error
    return name


def cmd_sim(a) -> int:
    # every argument is judged before the kit is opened and before any ngspice run
    if a.jobs is not None and a.jobs < 1:
        raise UsageError(f"-j {a.jobs}: the number of ngspice workers must be 1 or more")
    if a.vdd is not None and not (math.isfinite(a.vdd) and a.vdd > 0):
        raise UsageError(f"--vdd {a.vdd:g} V: the supply must be a finite voltage above 0 V")
    if not (math.isfinite(a.temp) and a.temp > -273.15):
        raise UsageError(f"--temp {a.temp:g} C: the temperature must be finite and above -273.15 C")
    names = _cell_names(a.cells)
    from . import check as checkmod
    from . import decks, run, sim
    kit = kitmod.open_kit(a.kit)
    corner = decks.corner(kit, a.corner, a.temp, a.vdd, build=a.build)
    funcs = cellsmod.load_cells(None, kit)
    error = _unknown_cells(names, list(funcs))
    if error:
        raise UsageError(f"--cells: {error}")
    b = checkmod.load_bounds(BOUNDS_FILE)
    try:
        bounds = checkmod.settle_bounds(b)
        searches = sim.search_bounds(b)
    except (checkmod.CheckError, sim.searchmod.SearchError) as e:
        raise checkmod.CheckError(f"{BOUNDS_FILE}: {e}") from e
    runner = run.Runner(kit, a.build, corner.section, jobs=a.jobs)
    _progress["runner"] = runner
    recs = sim.characterise(runner, corner, [funcs[c] for c in names], bounds, searches)
    for rec in recs.values():
        p = store.save(a.build, rec)
        _progress.setdefault("wrote", []).append(p)
        print(f"wrote {p}")
    print(f"{corner.name}: {len(names)} cells, {sum(len(r['states']) for r in recs.values())} states; "
          f"{runner.fresh} decks run, {runner.done - runner.fresh} from the cache")
    for line in runner.cpu_lines():
        print(f"  {line}")
    return 0


def cmd_states(a) -> int:
    cell = _cell(a.cell)
    for k, corner in enumerate(_corners_of(a.build, a.corner)):
        if k:
            print()
        _states_at(a.build, corner, cell)
    return 0


def _states_at(build: Path, corner: str, cell: str) -> None:
    rec = store.load(build, corner, cell, need=("pins_A", "bank_key", "dominant"))
    pins = rec["inputs"]
    print(f"{cell} at {corner}: {len(rec['states'])} states; currents into the cell; bank deck "
          f"{rec['states'][0]['bank_key'][:12]}; dominant: the transistor with the largest p_i and its share of P")
    head = (f"{'when':<28} {'P (pW)':>9} {'I(VDD) (pA)':>12} " + " ".join(f"{'I(' + p + ') (pA)':>14}" for p in pins)
            + f" {'dominant':>9} {'share':>6}")
    print(head)
    for s in rec["states"]:
        d = s["dominant"]
        print(f"{s['when']:<28} {s['leakage_power_W'] * 1e12:>9.2f} {s['i_vdd_A'] * 1e12:>12.2f} "
              + " ".join(f"{s['pins_A'][p] * 1e12:>14.3f}" for p in pins)
              + f" {d['transistor']:>9} {d['share'] * 100:>5.1f}%")


def _zf(c: float) -> str:
    """C_tun with its unit, as the datasheet prints it."""
    from .sheet import zf
    return f"{zf(c)} zF"


def cmd_pins(a) -> int:
    cell = _cell(a.cell)
    corners = _corners_of(a.build, a.corner)
    kit = kitmod.open_kit(a.kit)
    for k, corner in enumerate(corners):
        if k:
            print()
        _pins_at(a.build, corner, cell, kit)
    return 0


def _pins_at(build: Path, corner: str, cell: str, kit: kitmod.Kit) -> None:
    from . import decks
    rec = store.load(build, corner, cell, need=("gate", "post_ramp", "slews_s"))
    print(f"{cell} at {corner} ({rec['section']}, {rec['vdd_V']:g} V, {rec['temp_C']:g} C): gate current at "
          f"each input over {len(rec['states'])} states, currents into the cell")
    print("I_tun: mean of |I_pin| over the states; C_tun = |I_max - I_min| / VDD * t_r, t_r the 0-100% time "
          "of the pin-capacitance ramp; C: the pin capacitance (mean of rise and fall)")
    head = (f"{'pin':<8} {'I_tun (pA)':>10} {'I_max (pA)':>10} {'state of I_max':<28} {'I_min (pA)':>10} "
            f"{'state of I_min':<28} {'C_tun':>9} {'t_r (ps)':>8} {'C (fF)':>10} {'C+C_tun (fF)':>12} {'C_tun/C':>9}")
    print(head)
    for p in rec["inputs"]:
        g = rec["pins"][p]["gate"]
        print(f"{p:<8} {g['i_tun_A'] * 1e12:>10.3f} {g['i_max_A'] * 1e12:>10.3f} {g['i_max_when']:<28} "
              f"{g['i_min_A'] * 1e12:>10.3f} {g['i_min_when']:<28} {_zf(g['c_tun_F']):>9} "
              f"{g['t_r_s'] * 1e12:>8.3g} {g['c_F'] * 1e15:>10.6f} {g['c_plus_ctun_F'] * 1e15:>12.6f} "
              f"{g['c_tun_F'] / g['c_F']:>9.3g}")

    # capacitance: the ramp's charge, its range, and the charge that flows after the ramp
    slews = ", ".join(f"{x * 1e9:g} ns" for x in rec["pins"][rec["inputs"][0]]["slews_s"])
    print(f"Pin capacitance: the charge over the ramp alone / VDD at the first slew; range: least and greatest "
          f"over the side states and the slews ({slews}); post-ramp: the charge after the first "
          f"slew's ramp while the first stage switches / VDD, not counted in C; full swing: C + post-ramp")
    print(f"{'pin':<8} {'C_rise (fF)':>11} {'C_fall (fF)':>11} {'rise range (fF)':>17} {'fall range (fF)':>17} "
          f"{'post rise (fF)':>14} {'post fall (fF)':>14} {'full swing (fF)':>15}")
    for p in rec["inputs"]:
        c = rec["pins"][p]
        post = c["post_ramp"]
        full = 0.5 * (c["rise_capacitance_F"] + post["rise_F"] + c["fall_capacitance_F"] + post["fall_F"])
        rr, fr = c["rise_capacitance_range"], c["fall_capacitance_range"]
        print(f"{p:<8} {c['rise_capacitance_F'] * 1e15:>11.4f} {c['fall_capacitance_F'] * 1e15:>11.4f} "
              f"{rr[0] * 1e15:>8.4f}-{rr[1] * 1e15:<8.4f} {fr[0] * 1e15:>8.4f}-{fr[1] * 1e15:<8.4f} "
              f"{post['rise_F'] * 1e15:>14.4f} {post['fall_F'] * 1e15:>14.4f} {full * 1e15:>15.4f}")
    print(f"PSP gate current, as read from the model files of {rec['section']}:")
    _print_table(decks.Corner.of_record(kit, rec).psp)


def cmd_arcs(a) -> int:
    cell = _cell(a.cell)
    for k, corner in enumerate(_corners_of(a.build, a.corner)):
        if k:
            print()
        _arcs_at(a.build, corner, cell)
    return 0


def _arcs_at(build: Path, corner: str, cell: str) -> None:
    rec = store.load(build, corner, cell, need=("tables",))
    if not rec["tables"]:
        raise store.StoreError(f"{store.path(build, corner, cell)}: no timing tables")
    unseen = Path(build) / "reports" / f"unseen_{corner}.json"
    worst = {}
    if unseen.exists():
        try:
            worst = {t["table"]: t for t in json.loads(unseen.read_text())}
        except (json.JSONDecodeError, TypeError, KeyError) as e:
            raise store.StoreError(f"{unseen} is garbled: {e}") from None
    print(f"{cell} at {corner}: {len(rec['tables'])} tables (delay 50% to 50%, transition 20% to 80% by the "
          f"header's thresholds); other outputs unloaded")
    for t in rec["tables"]:
        name = f"{cell} {t['related_pin']} {t['related_edge']} to {t['pin']} {t['out_edge']}"
        s1, s2 = t["index_1_s"], t["index_2_F"]
        d = t["delay_s"]
        print(f"{t['related_pin']} {t['related_edge']} to {t['pin']} {t['out_edge']} ({t['timing_type']}, "
              f"{t['timing_sense']}), {t['template']} {len(s1)}x{len(s2)}: slew {s1[0] * 1e9:g} to "
              f"{s1[-1] * 1e9:g} ns, load {s2[0] * 1e12:g} to {s2[-1] * 1e12:g} pF; delay "
              f"{d[0][0] * 1e12:.2f} to {d[-1][-1] * 1e12:.2f} ps")
        won = sorted({w for row in t["winner"] for w in row})
        print(f"  side states: {len(t['side_states'])}; swept: {', '.join(t['swept'])}; slowest at some point: "
              f"{', '.join(won)}")
        u = worst.get(name)
        print("  unseen points: " + (f"worst {u['share']:.2f} of the bound ({u['worst'].split(', ', 1)[1]}: "
                                     f"ngspice {u['simulated_s'] * 1e12:.2f} ps, table "
                                     f"{u['interpolated_s'] * 1e12:.2f} ps)" if u else
                                     f"not run (`inputleaksheet check` writes {unseen})"))
    _pulses_at(rec, cell, worst, unseen)


def _pulses_at(rec: dict, cell: str, worst: dict, unseen: Path) -> None:
    """The min_pulse_width tables of a record: width at each slew, the widest side state, the searches."""
    from . import sim
    pulses = rec.get("pulses", [])
    if not pulses:
        return
    print(f"{len(pulses)} min_pulse_width tables (50% to 50% of the pin's own edges; the least width after which "
          f"every output has taken and kept its new value)")
    for t in pulses:
        name = sim.pulse_name(t["pin"], t["level"])
        s1, v = t["index_1_s"], t["values_s"]
        print(f"{name} ({t['constraint']}), {t['template']}: slew {s1[0] * 1e9:g} to {s1[-1] * 1e9:g} ns; width "
              + ", ".join(f"{x * 1e12:.2f}" for x in v) + " ps")
        won = list(dict.fromkeys(t["winner"]))
        print(f"  side states: {len(t['side_states'])}; widest at some slew: {', '.join(won)}; "
              f"{t['evaluations']} evaluations")
        u = worst.get(f"{cell} {name}")
        print("  unseen points: " + (f"worst {u['share']:.2f} of the bound ({u['worst'].split(', ', 1)[1]}: "
                                     f"ngspice {u['simulated_s'] * 1e12:.2f} ps, table "
                                     f"{u['interpolated_s'] * 1e12:.2f} ps)" if u else
                                     f"not run (`inputleaksheet check` writes {unseen})"))


def cmd_sheet(a) -> int:
    """The datasheet of a cell, or of every cell of the build, as PDF and PNG; every corner of the build
    side by side."""
    if (a.cell is None) == (not a.all):
        raise UsageError("name one cell or give --all")
    if a.jobs is not None and a.jobs < 1:
        raise UsageError(f"-j {a.jobs}: the number of ngspice workers must be 1 or more")
    cell = _cell(a.cell) if a.cell is not None else None
    from . import check as checkmod
    from . import sheet as sheetmod
    out = a.out if a.out is not None else Path(a.build) / "sheets"
    command = ["inputleaksheet", "--build", str(a.build), "sheet", cell or "--all"]
    command += (["--kit", a.kit] if a.kit != "ihp-sg13g2" else []) + (["--out", str(a.out)] if a.out else [])
    command += ["-j", str(a.jobs)] if a.jobs is not None else []
    kit = kitmod.open_kit(a.kit)
    funcs = cellsmod.load_cells(None, kit)
    corners = sheetmod.build_corners(a.build)
    if not corners:
        raise store.StoreError(f"no results in {Path(a.build) / 'results'} (run `inputleaksheet sim`)")
    names = [cell] if cell else sheetmod.build_cells(a.build, corners)
    error = _unknown_cells(names, list(funcs))
    if error:
        raise error
    pending = sheetmod.read_pending(sheetmod.PENDING_FILE)
    bounds = checkmod.load_bounds(BOUNDS_FILE)
    commit = sheetmod.commit_of(Path.cwd())
    sheets = [sheetmod.read_sheet(kit, a.build, funcs[n], corners, pending, list(funcs), shlex.join(command), commit,
                                  bounds) for n in names]
    print(f"sheet: {len(sheets)} cells at {', '.join(corners)}; the cycle decks of their inputs")
    sheetmod.run_cycles(kit, a.build, sheets, funcs, bounds, a.jobs, print,
                        on_runner=lambda r: _progress.__setitem__("runner", r))

    # draw each page once, write its PDF and PNG together, and print the cycle check's worst figure
    import matplotlib.pyplot as plt
    wrote = _progress.setdefault("wrote", [])
    drawn = []
    for sh in sheets:
        figs = sheetmod.draw(sh)
        try:
            pdf_data = sheetmod.pdf_bytes(figs, f"{sh.cell} datasheet")
            png_data = sheetmod.png_bytes(figs[0])
        finally:
            for f in figs:
                plt.close(f)
        pdf, png = out / f"{sh.cell}.pdf", out / f"{sh.cell}.png"
        sheetmod.save({pdf: pdf_data, png: png_data}, wrote=wrote.append)
        print(f"wrote {pdf} ({len(figs)} page{'s' if len(figs) > 1 else ''}) and {png}")
        worst = {col.corner: sheetmod.worst_steady(col.cycles) for col in sh.released}
        top = max(worst, key=lambda c: worst[c][1]["share"])
        pin, s = worst[top]
        print(f"  cycle check worst {sheetmod.fig(s['share'])} of the bound at {top}, pin {pin} {s['region']} "
              f"({s['when']}); " + ", ".join(f"{c} {sheetmod.fig(w[1]['share'])}" for c, w in worst.items()))
        for col in sh.columns:
            if not col.released:
                print(f"  not released at {col.corner}: {col.pending}")
        if a.all:
            drawn.append((pdf_data, len(figs)))

    # join the contents page and the cells' pages as drawn above into index.pdf
    if a.all:
        firsts, n = [], 2
        for _, pages in drawn:
            firsts.append(n)
            n += pages
        contents = sheetmod.index_figure(sheets, firsts)
        try:
            head = sheetmod.pdf_bytes([contents], "inputleaksheet datasheets")
        finally:
            plt.close(contents)
        index = out / "index.pdf"
        sheetmod.save({index: sheetmod.join_pdfs([head] + [d for d, _ in drawn], "inputleaksheet datasheets")},
                      wrote=wrote.append)
        print(f"wrote {index} ({n - 1} pages: contents, then each cell)")
    return 0


def _print_table(rows: list[list[str]]) -> None:
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    for r in rows:
        print("  " + "  ".join(f"{v:<{w}}" for v, w in zip(r, widths)).rstrip())


def cmd_lib(a) -> int:
    """Every record of every corner is read and judged first; then each corner's files are written
    together (liberty.write_corner): all of them, or none."""
    from . import decks
    from . import liberty as libmod
    out = a.out if a.out is not None else Path(a.build) / "lib"
    kit = kitmod.open_kit(a.kit)
    funcs = cellsmod.load_cells(None, kit)
    corners = _corners_of(a.build, a.corner) if a.corner else store.corners(a.build)
    if not corners:
        raise store.StoreError(f"no results in {Path(a.build) / 'results'} (run `inputleaksheet sim` first)")
    plans = []
    for corner in corners:
        cells = store.cells(a.build, corner)
        if not cells:
            raise store.StoreError(f"{Path(a.build) / 'results' / corner} holds no results")
        recs = [store.load(a.build, corner, c, need=libmod.STATE_NEEDS) for c in cells]
        r0 = recs[0]
        for rec in recs:
            where = store.path(a.build, corner, rec["cell"])
            if rec["cell"] not in funcs:
                raise cellsmod.CellError(f"{where}: cell {rec['cell']} is not in the cells file")
            misfit = libmod.states_misfit(rec, funcs[rec["cell"]])
            if misfit:
                raise libmod.LibertyError(f"{where}: {misfit}")
            for k in ("process", "vdd_V", "temp_C"):
                if rec[k] != r0[k]:
                    raise store.StoreError(f"{where}: {k} {rec[k]} differs from {r0[k]} of {r0['cell']}; "
                                           f"one corner, one header")
        header = decks.Corner.of_record(kit, r0).header
        templates = libmod.templates_of(recs, libmod.scales(header))
        plans.append((corner, [(rec, funcs[rec["cell"]]) for rec in recs], header, templates))
    for corner, jobs, header, templates in plans:
        for p in libmod.write_corner(out, corner, jobs, header, templates):
            _progress.setdefault("wrote", []).append(p)
            print(f"wrote {p}")
    return 0


def cmd_merge(a) -> int:
    from . import liberty as libmod
    folder = Path(a.folder)
    if not folder.is_dir():
        raise libmod.LibertyError(f"{folder} is not a folder (give a corner's folder of per-cell files)")
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise libmod.LibertyError(f"{folder} holds no per-cell Liberty file (run `inputleaksheet lib`)")
    print(f"wrote {libmod.merge(files, a.output)} ({len(files)} cells)")
    return 0


def _check_note(build: Path, lib_dir: Path, corner: str, keys: bool) -> str:
    """What a check report was made from: the results folder, its cells and bank decks, the Liberty folder."""
    cells = store.cells(build, corner)
    decks = ""
    if keys:
        ks = sorted({s["bank_key"][:12] for c in cells
                     for s in store.load(build, corner, c, need=("bank_key",))["states"]})
        decks = f"; bank decks {', '.join(ks)}"
    return (f"{shlex.quote(str(Path(build) / 'results' / corner))} ({', '.join(cells) or 'no cells'}{decks}) "
            f"and the Liberty files in {shlex.quote(str(Path(lib_dir) / corner))}")


def cmd_check(a) -> int:
    """The checks of every corner; a report per corner in <build>/reports/check_<corner>.md.

    A whole run writes its report, pass or fail. A run of --only writes it only when it fails, so a
    report that says PASS is always that of a whole run that passed; a run that fails, cannot run or is
    interrupted leaves a report that says FAIL.
    """
    from . import check as checkmod
    from . import decks, run
    lib_dir = a.lib if a.lib is not None else Path(a.build) / "lib"
    if a.jobs is not None and a.jobs < 1:
        raise UsageError(f"-j {a.jobs}: the number of ngspice workers must be 1 or more")
    only = a.only.split(",") if a.only is not None else None
    if only is not None and (not all(only) or set(only) - set(checkmod.CHECKS)):
        raise UsageError(f"--only {a.only!r}: checks are {', '.join(checkmod.CHECKS)}")
    # the command as typed back: every argument that differs from its default, quoted
    words = ["inputleaksheet"] + (["--build", str(a.build)] if Path(a.build) != Path("build") else []) + ["check"]
    for flag, value in (("--kit", a.kit if a.kit != "ihp-sg13g2" else None), ("--lib", a.lib),
                        ("--corner", a.corner), ("--only", a.only)):
        if value is not None:
            words += [flag, str(value)]
    cmd = shlex.join(words)
    reported = set()

    def write_report(corner: str, text: str, passed: bool) -> None:
        if only and passed:
            return
        out = Path(a.build) / "reports" / f"check_{corner}.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = out.with_name(f".{out.name}.new")
        tmp.write_text(text)
        os.replace(tmp, out)
        reported.add(corner)
        _progress.setdefault("wrote", []).append(out)
        print(f"wrote {out}")

    # remove the run folders a killed `sim` left, though the checks asked for may run no deck
    run.sweep(a.build)

    missed = []
    corners = [c for c in store.corners(a.build) if a.corner in (None, c)]   # whose reports a failure marks
    runners = {}

    def runner_for(section: str):
        """One runner a section, made when a check first simulates (replay)."""
        if section not in runners:
            runners[section] = run.Runner(kit, a.build, section, jobs=a.jobs)
            _progress["runner"] = runners[section]
        return runners[section]

    try:
        kit = kitmod.open_kit(a.kit)
        bounds = checkmod.load_bounds(BOUNDS_FILE)
        corners = _corners_of(a.build, a.corner) if a.corner else store.corners(a.build)
        if not corners:
            raise checkmod.CheckError(f"no results to check in {Path(a.build) / 'results'} "
                                      f"(run `inputleaksheet sim`)")
        for corner in corners:
            try:
                results = checkmod.run_checks(kit, a.build, lib_dir, corner, bounds, only,
                                              png_dir=Path(a.build) / "reports", runner_for=runner_for)
                note = _check_note(a.build, lib_dir, corner, keys=True)
            except Exception as e:
                if not _known(e):
                    raise
                reason = f"{corner} cannot run: {_one_line(e)}"
                write_report(corner, checkmod.report_cannot_run(corner, _check_note(a.build, lib_dir, corner, False),
                                                                cmd, reason), False)
                missed.append(reason)
                continue
            c = decks.Corner.of_record(kit, store.load(a.build, corner, store.cells(a.build, corner)[0]))
            section, psp = c.section, c.psp
            statement = checkmod.psp_lines(psp)
            passed = all(r.passed for r in results)
            recs = [store.load(a.build, corner, cell) for cell in store.cells(a.build, corner)]
            kit_lines = checkmod.kit_pulses(recs, c.shipped) if any(r.get("pulses") for r in recs) else None
            write_report(corner, checkmod.report(results, corner, note, cmd, statement, section, kit_lines), passed)
            print(f"PSP gate current, as read from the model files of {section}:")
            _print_table(psp)
            for r in results:
                print(f"{r.name} {corner}: {'PASS' if r.passed else 'FAIL'}: {r.summary}")
                if r.name == "unseen-points":
                    out = Path(a.build) / "reports" / f"unseen_{corner}.json"
                    out.parent.mkdir(parents=True, exist_ok=True)
                    out.write_text(json.dumps(r.data, indent=1) + "\n")
            missed += [f"{r.name} {corner} ({r.summary})" for r in results if not r.passed]
    except BaseException as e:
        why = "interrupted" if isinstance(e, KeyboardInterrupt) else _one_line(e)
        for corner in corners:
            if corner not in reported:
                try:
                    write_report(corner, checkmod.report_cannot_run(
                        corner, _check_note(a.build, lib_dir, corner, False), cmd, f"{corner} cannot run: {why}"),
                        False)
                except Exception:
                    pass
        raise
    for section, r in runners.items():
        for line in r.cpu_lines():
            print(f"check {section} {line}")
    if missed:
        raise Failed("; ".join(missed))
    print("check: PASS")
    return 0


def cmd_vary(a) -> int:
    """The variation study of cells at a corner of the build (default: its typical corner, tt)."""
    import subprocess
    from . import check as checkmod
    from . import decks, run, sim
    from . import vary as varymod
    if a.jobs is not None and a.jobs < 1:
        raise UsageError(f"-j {a.jobs}: the number of ngspice workers must be 1 or more")
    if a.samples is not None and a.samples < varymod.MIN_SAMPLES:
        raise UsageError(f"--samples {a.samples}: Shapiro-Wilk needs {varymod.MIN_SAMPLES} or more samples")
    if a.seed is not None and a.seed < 0:
        raise UsageError(f"--seed {a.seed}: the seed of numpy's default_rng must be 0 or more")
    bounds = checkmod.load_bounds(BOUNDS_FILE)
    try:
        vb = bounds["vary"]
        n = a.samples if a.samples is not None else int(vb["samples"])
        seed = a.seed if a.seed is not None else int(vb["seed"])
        sigma_vdd, sigma_oxide = float(vb["sigma_rel_vdd"]), float(vb["sigma_rel_tox"])
    except (KeyError, TypeError, ValueError) as e:
        raise checkmod.CheckError(f"{BOUNDS_FILE}: [vary] lacks or garbles {e}") from None
    if n < varymod.MIN_SAMPLES:
        raise checkmod.CheckError(f"{BOUNDS_FILE}: [vary] samples {n}: Shapiro-Wilk needs "
                                  f"{varymod.MIN_SAMPLES} or more samples")
    if seed < 0:
        raise checkmod.CheckError(f"{BOUNDS_FILE}: [vary] seed {seed}: the seed of numpy's default_rng must be 0 or more")
    kit = kitmod.open_kit(a.kit)
    have = store.corners(a.build)
    typical = [c for c in have if c.startswith("tt_")]
    corner_name = a.corner or (typical[0] if len(typical) == 1 else None)
    if corner_name is None or corner_name not in have:
        raise store.StoreError(f"give --corner a corner of the build ({', '.join(have) or 'none'}); "
                               f"{len(typical)} typical corners held")
    funcs = cellsmod.load_cells(None, kit)
    names = _cell_names(a.cells) if a.cells else store.cells(a.build, corner_name)
    error = _unknown_cells(names, list(funcs))
    if error:
        raise UsageError(f"--cells: {error}")
    records = {c: store.load(a.build, corner_name, c, need=("gate",)) for c in names}
    corner = decks.Corner.of_record(kit, records[names[0]])
    t_r = {rec["pins"][p]["gate"]["t_r_s"] for rec in records.values() for p in rec["inputs"]}
    if len(t_r) != 1:
        raise store.StoreError(f"the records of {corner_name} hold {len(t_r)} ramp times t_r; one study takes one")
    t_r = t_r.pop()
    sb = checkmod.settle_bounds(bounds)

    # the settle runs of `sim` from the cache, then the samples and the sweeps, each on its own count
    settle = run.Runner(kit, a.build, corner.section, jobs=a.jobs, quiet=True)
    cells = varymod.study_cells(settle, corner, [funcs[c] for c in names], records, sb)
    samples, mc = [], None
    if not a.sweep:
        points = varymod.draws(n, seed, corner.vdd, sigma_vdd, sigma_oxide)
        mc = run.Runner(kit, a.build, corner.section, jobs=a.jobs)
        _progress["runner"] = mc
        samples = varymod.run_draws(mc, corner, cells, points, t_r)
    sw = run.Runner(kit, a.build, corner.section, jobs=a.jobs)
    _progress["runner"] = sw
    sweep = varymod.run_draws(sw, corner, cells, varymod.sweeps(corner.vdd), t_r)
    fits = varymod.fit_sweeps(sweep, cells, corner)
    values = varymod.figures_of(samples, cells) if samples else {}
    spreads = [varymod.spread(v, k) for k, v in values.items()]

    # the report and its plots
    out = Path(a.build) / "reports"
    out.mkdir(parents=True, exist_ok=True)
    png = {"fits": out / f"vary_{corner_name}_fits.png", "spread": out / f"vary_{corner_name}_spread.png"}
    t_ox = varymod.oxide_thickness(corner)
    varymod.plot_fits(png["fits"], fits, {"oxide": [t_ox * m * 1e9 for m in varymod.OXIDE_SWEEP],
                                          "vdd": list(varymod.VDD_SWEEP_V)})
    if spreads:
        varymod.plot_spreads(png["spread"], values, spreads)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                                timeout=30).stdout.strip() or "none (not a git checkout)"
    except OSError:
        commit = "none (git is not on PATH)"
    runners = ([mc] if samples else []) + [sw]
    cpu_text = varymod.cpu_text(runners)
    command = (f"inputleaksheet vary --samples {n} --seed {seed}" + (f" --cells {a.cells}" if a.cells else "")
               + (" --sweep" if a.sweep else ""))
    meta = {"command": command, "commit": commit, "samples": len(samples), "seed": seed,
            "sigma_vdd": sigma_vdd, "sigma_oxide": sigma_oxide, "cpu": cpu_text, "t_r_s": t_r}
    text = varymod.report(corner, cells, samples, fits, spreads, meta,
                          {k: v.name for k, v in png.items()})
    path = out / f"vary_{corner_name}.md"
    path.write_text(text)
    _progress.setdefault("wrote", []).append(path)
    print(f"wrote {path}")
    for f in fits:
        print(f"fit {f.what} over {f.form}: alpha {f.alpha:.4g}, beta {f.beta:.4g}, R^2 {f.r2:.5f}, worst residual "
              f"{f.worst * 100:.3g}%" + (" (misses)" if f.misses else ""))
    for sp in spreads:
        print(f"spread {sp.what}: sigma/mean {sp.sigma_over_mean:.3g}, Shapiro-Wilk on logs W {sp.w:.4f} p {sp.p:.3g}")
    for line in (l for r in runners for l in r.cpu_lines()):
        print(f"vary {line}")
    return 0


def _known(e: BaseException) -> bool:
    """An error of the project's own (a missing or garbled input, a failed run) or of the system."""
    return type(e).__module__.startswith("inputleaksheet.") or isinstance(e, OSError)


def _one_line(e: BaseException) -> str:
    text = "; ".join(ln.strip() for ln in str(e).splitlines() if ln.strip())
    if not _known(e):
        tb = traceback.extract_tb(e.__traceback__)
        at = f" at {Path(tb[-1].filename).name}:{tb[-1].lineno}" if tb else ""
        return f"internal error {type(e).__name__}{at}: {text or repr(e)}"
    return text or type(e).__name__


def _interrupted() -> str:
    """What an interrupted command had done, and what it left in the build folder."""
    head = "interrupted"
    r = _progress.get("runner")
    if r is not None:
        done, total, fresh = getattr(r, "done", 0), getattr(r, "total", 0), getattr(r, "fresh", 0)
        head += f" after {done} of {total} decks ({fresh} run, {done - fresh} from the cache)"
    wrote = _progress.get("wrote", [])
    line = f"{head}; " + (f"wrote {', '.join(str(p) for p in wrote)}" if wrote else "nothing written")
    if r is not None:
        line += f"; {r.left_on_disk()}"
    return line


def _stdout_gone() -> None:
    """stdout's reader has gone (`| head`): send what is left to /dev/null, so the exit flush is quiet."""
    try:
        devnull = os.open(os.devnull, os.O_WRONLY)
        os.dup2(devnull, sys.stdout.fileno())
    except (OSError, ValueError):
        pass


class _CheckHelp(argparse.HelpFormatter):
    """Lists the checks in `check --help`, importing check.py only when the help is printed."""

    def _get_help_string(self, action):
        if action.dest == "only":
            from . import check as checkmod
            return f"comma-separated: {', '.join(checkmod.CHECKS)}"
        return super()._get_help_string(action)


CORNER_HELP = "a corner of the build, such as ss_1p08V_125C (default: every corner of the build)"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="inputleaksheet", description=__doc__)
    ap.add_argument("--build", type=Path, default=Path("build"), help="build folder (default: build)")
    sub = ap.add_subparsers(dest="cmd", required=True)

    s = sub.add_parser("sim", help="characterise cells at a corner with ngspice")
    s.add_argument("--kit", default="ihp-sg13g2")
    s.add_argument("--corner", required=True, help="cornerMOSlv.lib section, such as mos_tt")
    s.add_argument("--temp", type=float, required=True, help="temperature (C)")
    s.add_argument("--vdd", type=float, help="supply (V); default: the process's core voltage")
    s.add_argument("--cells", required=True, help="comma-separated cell names")
    s.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: cores)")
    s.set_defaults(fn=cmd_sim)

    s = sub.add_parser("states", help="one row per input-and-stored state")
    s.add_argument("cell")
    s.add_argument("--corner", help=CORNER_HELP)
    s.set_defaults(fn=cmd_states)

    s = sub.add_parser("lib", help="one Liberty file per cell and corner")
    s.add_argument("--kit", default="ihp-sg13g2")
    s.add_argument("--out", type=Path, help="Liberty folder (default: <build>/lib)")
    s.add_argument("--corner", help=CORNER_HELP)
    s.set_defaults(fn=cmd_lib)

    s = sub.add_parser("merge", help="merge a corner's per-cell Liberty files (make lib)")
    s.add_argument("folder", type=Path)
    s.add_argument("-o", "--output", type=Path, required=True)
    s.set_defaults(fn=cmd_merge)

    s = sub.add_parser("check", help="the project's own proofs; exit 1 on a miss", formatter_class=_CheckHelp)
    s.add_argument("--kit", default="ihp-sg13g2")
    s.add_argument("--lib", type=Path, help="Liberty folder (default: <build>/lib)")
    s.add_argument("--corner", help=CORNER_HELP)
    s.add_argument("--only", help="comma-separated check names")
    s.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers of the replay (default: cores)")
    s.set_defaults(fn=cmd_check)

    s = sub.add_parser("pins", help="per input: I_tun, I_max, I_min with their states, C_tun, t_r, C, C + C_tun")
    s.add_argument("cell")
    s.add_argument("--kit", default="ihp-sg13g2")
    s.add_argument("--corner", help=CORNER_HELP)
    s.set_defaults(fn=cmd_pins)

    s = sub.add_parser("arcs", help="each timing table: its side states, grid, worst unseen-point error")
    s.add_argument("cell")
    s.add_argument("--corner", help=CORNER_HELP)
    s.set_defaults(fn=cmd_arcs)

    s = sub.add_parser("sheet", help="the datasheet of a cell (PDF and PNG), every corner of the build side by side")
    s.add_argument("cell", nargs="?", help="a cell of the cells file")
    s.add_argument("--all", action="store_true", help="every cell of the build, and index.pdf")
    s.add_argument("--kit", default="ihp-sg13g2")
    s.add_argument("--out", type=Path, help="sheets folder (default: <build>/sheets)")
    s.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers of the cycle decks (default: cores)")
    s.set_defaults(fn=cmd_sheet)

    s = sub.add_parser("vary", help="the variation study: Monte Carlo of VDD and oxide, sweeps, fits, lognormality")
    s.add_argument("--kit", default="ihp-sg13g2")
    s.add_argument("--corner", help="a corner of the build (default: its typical corner)")
    s.add_argument("--cells", help="comma-separated cell names (default: every cell of the corner's results)")
    s.add_argument("--samples", type=int, help="samples (default: spec/bounds.toml [vary])")
    s.add_argument("--seed", type=int, help="seed of numpy's default_rng (default: spec/bounds.toml [vary])")
    s.add_argument("--sweep", action="store_true", help="the sweeps and fits alone")
    s.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: cores)")
    s.set_defaults(fn=cmd_vary)

    a = ap.parse_args(argv)
    _progress.clear()
    try:
        try:
            # strip a corner name as cell names are stripped: scripts and make variables pad them
            if getattr(a, "corner", None) is not None:
                a.corner = a.corner.strip()
                if not a.corner:
                    raise UsageError("--corner names no corner")
            rc = a.fn(a)
            sys.stdout.flush()
        except BrokenPipeError:
            _stdout_gone()
            rc = 141                        # 128 + SIGPIPE, as a Unix tool killed by its pipe
        except Exception as e:
            _say(f"{a.cmd}: FAIL: {_one_line(e)}")
            rc = 1
        # Ignore a Ctrl-C from here on. Python restores the default action of SIGINT while it shuts
        # down, and a late one would end the process with 130 and no line.
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        return rc
    except KeyboardInterrupt:
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        _say(f"{a.cmd}: FAIL: {_interrupted()}")
        return 130


def _say(line: str) -> None:
    try:
        sys.stdout.flush()
    except (BrokenPipeError, ValueError):
        _stdout_gone()
    print(line, file=sys.stderr, flush=True)
