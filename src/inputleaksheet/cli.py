"""inputleaksheet: the command line. One function per command, nothing else.

Every failure ends the command with one line `COMMAND: FAIL: reason` on stderr and exit 1; Ctrl-C
with `COMMAND: FAIL: interrupted ...` and exit 130; a closed pipe on stdout (`| head`) quietly with
exit 141. Usage errors of the argument parser exit 2.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import traceback
from pathlib import Path

from . import cells as cellsmod
from . import check as checkmod
from . import kit as kitmod
from . import liberty as libmod
from . import store

# The specification's bounds, read from the project root: the folder the command runs in.
BOUNDS_FILE = Path("spec") / "bounds.toml"


class UsageError(Exception):
    """An argument that parses but cannot be used: a count, a voltage, a temperature, a cell list."""


class Failed(Exception):
    """A command that ran to its end and found a miss (check)."""


# What a command has done so far, for the line of an interrupted run.
_progress: dict = {}


def _corner_of(build: Path, corner: str | None) -> str:
    have = store.corners(build)
    if corner:
        if corner not in have:
            raise store.StoreError(f"no results for corner {corner} in {Path(build) / 'results'}; "
                                   f"have: {', '.join(have) or 'none'}")
        return corner
    if not have:
        raise store.StoreError(f"no results in {Path(build) / 'results'} (run `inputleaksheet sim`)")
    if len(have) != 1:
        raise store.StoreError(f"give --corner; {Path(build) / 'results'} holds: {', '.join(have)}")
    return have[0]


def _cell_names(text: str) -> list[str]:
    names = [c.strip() for c in text.split(",")]
    if not text.strip():
        raise UsageError(f"--cells {text!r} names no cell")
    if "" in names:
        raise UsageError(f"--cells {text!r}: an empty cell name")
    twice = sorted({c for c in names if names.count(c) > 1})
    if twice:
        raise UsageError(f"--cells {text!r} names {', '.join(twice)} twice")
    return names


def cmd_sim(a) -> int:
    # every argument is judged before the kit is opened and before any ngspice run
    if a.jobs is not None and a.jobs < 1:
        raise UsageError(f"-j {a.jobs}: the number of ngspice workers must be 1 or more")
    if a.vdd is not None and not (math.isfinite(a.vdd) and a.vdd > 0):
        raise UsageError(f"--vdd {a.vdd:g} V: the supply must be a finite voltage above 0 V")
    if not (math.isfinite(a.temp) and a.temp > -273.15):
        raise UsageError(f"--temp {a.temp:g} C: the temperature must be finite and above -273.15 C")
    names = _cell_names(a.cells)
    from . import decks, run, sim
    kit = kitmod.open_kit(a.kit)
    section = kitmod.check_section(kit, a.corner)
    process = kitmod.process_of_section(section)
    vdd = a.vdd if a.vdd is not None else kitmod.core_voltage(kit, process)
    corner = decks.Corner(kit, section, process, vdd, a.temp)
    funcs = cellsmod.load_cells(None, kit)
    missing = [c for c in names if c not in funcs]
    if missing:
        raise UsageError(f"--cells: {', '.join(missing)} not in the cells file; cells: {', '.join(funcs)}")
    b = checkmod.load_bounds(BOUNDS_FILE)
    try:
        bounds = sim.Bounds(float(b["settle"]["min_hold_s"]), float(b["settle"]["tenths_agree_rel"]),
                            int(b["settle"]["max_doublings"]))
    except (KeyError, TypeError, ValueError) as e:
        raise checkmod.CheckError(f"bounds file {BOUNDS_FILE}: [settle] lacks or garbles {e}") from e
    runner = run.Runner(kit, a.build, section, jobs=a.jobs)
    _progress["runner"] = runner
    recs = sim.characterise(runner, corner, [funcs[c] for c in names], bounds)
    for rec in recs.values():
        p = store.save(a.build, rec)
        _progress.setdefault("wrote", []).append(p)
        print(f"wrote {p}")
    print(f"{corner.name}: {len(names)} cells, {sum(len(r['states']) for r in recs.values())} states; "
          f"{runner.fresh} decks run, {runner.done - runner.fresh} from the cache")
    return 0


def cmd_states(a) -> int:
    corner = _corner_of(a.build, a.corner)
    rec = store.load(a.build, corner, a.cell, need=("pins_A", "bank_key"))
    pins = rec["inputs"]
    print(f"{a.cell} at {corner}: {len(rec['states'])} states; currents into the cell; bank deck "
          f"{rec['states'][0]['bank_key'][:12]}")
    head = f"{'when':<28} {'P (pW)':>9} {'I(VDD) (pA)':>12} " + " ".join(f"{'I(' + p + ') (pA)':>14}" for p in pins)
    print(head)
    for s in rec["states"]:
        print(f"{s['when']:<28} {s['leakage_power_W'] * 1e12:>9.2f} {s['i_vdd_A'] * 1e12:>12.2f} "
              + " ".join(f"{s['pins_A'][p] * 1e12:>14.3f}" for p in pins))
    return 0


def cmd_lib(a) -> int:
    """Every record of every corner is read and judged first; then each corner's files are written
    together (liberty.write_corner): all of them, or none."""
    out = a.out if a.out is not None else Path(a.build) / "lib"
    kit = kitmod.open_kit(a.kit)
    funcs = cellsmod.load_cells(None, kit)
    corners = [_corner_of(a.build, a.corner)] if a.corner else store.corners(a.build)
    if not corners:
        raise store.StoreError(f"no results in {Path(a.build) / 'results'} (run `inputleaksheet sim` first)")
    plans = []
    for corner in corners:
        cells = store.cells(a.build, corner)
        if not cells:
            raise store.StoreError(f"{Path(a.build) / 'results' / corner} holds no results")
        recs = [store.load(a.build, corner, c) for c in cells]
        r0 = recs[0]
        for rec in recs:
            where = store.path(a.build, corner, rec["cell"])
            if rec["cell"] not in funcs:
                raise cellsmod.CellError(f"{where}: cell {rec['cell']} is not in the cells file")
            for k in ("process", "vdd_V", "temp_C"):
                if rec[k] != r0[k]:
                    raise store.StoreError(f"{where}: {k} {rec[k]} differs from {r0[k]} of {r0['cell']}; "
                                           f"one corner, one header")
        shipped = kitmod.shipped_liberty(kit, r0["process"], r0["vdd_V"], r0["temp_C"])
        header = libmod.header_from_shipped(shipped, r0["vdd_V"], r0["temp_C"])
        plans.append((corner, [(rec, funcs[rec["cell"]]) for rec in recs], header))
    for corner, jobs, header in plans:
        for p in libmod.write_corner(out, corner, jobs, header):
            _progress.setdefault("wrote", []).append(p)
            print(f"wrote {p}")
    return 0


def cmd_merge(a) -> int:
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
    return (f"{Path(build) / 'results' / corner} ({', '.join(cells) or 'no cells'}{decks}) and the Liberty "
            f"files in {Path(lib_dir) / corner}")


def cmd_check(a) -> int:
    """The checks of every corner; a report per corner in <build>/reports/check_<corner>.md.

    A whole run writes its report, pass or fail. A run of --only writes it only when it fails, so a
    report that says PASS is always that of a whole run that passed; a run that fails, cannot run or is
    interrupted leaves a report that says FAIL.
    """
    lib_dir = a.lib if a.lib is not None else Path(a.build) / "lib"
    only = a.only.split(",") if a.only is not None else None
    if only is not None and (not all(only) or set(only) - set(checkmod.CHECKS)):
        raise UsageError(f"--only {a.only!r}: checks are {', '.join(checkmod.CHECKS)}")
    cmd = "inputleaksheet check" + (f" --only {a.only}" if a.only else "")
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

    missed = []
    corners = [c for c in store.corners(a.build) if a.corner in (None, c)]   # whose reports a failure marks
    try:
        kit = kitmod.open_kit(a.kit)
        bounds = checkmod.load_bounds(BOUNDS_FILE)
        corners = [_corner_of(a.build, a.corner)] if a.corner else store.corners(a.build)
        if not corners:
            raise checkmod.CheckError(f"no results to check in {Path(a.build) / 'results'} "
                                      f"(run `inputleaksheet sim`)")
        for corner in corners:
            try:
                results = checkmod.run_checks(kit, a.build, lib_dir, corner, bounds, only,
                                              png_dir=Path(a.build) / "reports")
                note = _check_note(a.build, lib_dir, corner, keys=True)
            except Exception as e:
                if not _known(e):
                    raise
                reason = f"{corner} cannot run: {_one_line(e)}"
                write_report(corner, checkmod.report_cannot_run(corner, _check_note(a.build, lib_dir, corner, False),
                                                                cmd, reason), False)
                missed.append(reason)
                continue
            passed = all(r.passed for r in results)
            write_report(corner, checkmod.report(results, corner, note, cmd), passed)
            for r in results:
                print(f"{r.name} {corner}: {'PASS' if r.passed else 'FAIL'}: {r.summary}")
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
    if missed:
        raise Failed("; ".join(missed))
    print("check: PASS")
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
    """What an interrupted command had done."""
    head = "interrupted"
    r = _progress.get("runner")
    if r is not None:
        done, total, fresh = getattr(r, "done", 0), getattr(r, "total", 0), getattr(r, "fresh", 0)
        head += f" after {done} of {total} decks ({fresh} run, {done - fresh} from the cache)"
    wrote = _progress.get("wrote", [])
    return f"{head}; " + (f"wrote {', '.join(str(p) for p in wrote)}" if wrote else "nothing written")


def _stdout_gone() -> None:
    """stdout's reader has gone (`| head`): send what is left to /dev/null, so the exit flush is quiet."""
    try:
        devnull = os.open(os.devnull, os.O_WRONLY)
        os.dup2(devnull, sys.stdout.fileno())
    except (OSError, ValueError):
        pass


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
    s.add_argument("--corner")
    s.set_defaults(fn=cmd_states)

    s = sub.add_parser("lib", help="one Liberty file per cell and corner")
    s.add_argument("--kit", default="ihp-sg13g2")
    s.add_argument("--out", type=Path, help="Liberty folder (default: <build>/lib)")
    s.add_argument("--corner")
    s.set_defaults(fn=cmd_lib)

    s = sub.add_parser("merge", help="merge a corner's per-cell Liberty files (make lib)")
    s.add_argument("folder", type=Path)
    s.add_argument("-o", "--output", type=Path, required=True)
    s.set_defaults(fn=cmd_merge)

    s = sub.add_parser("check", help="the project's own proofs; exit 1 on a miss")
    s.add_argument("--kit", default="ihp-sg13g2")
    s.add_argument("--lib", type=Path, help="Liberty folder (default: <build>/lib)")
    s.add_argument("--corner")
    s.add_argument("--only", help=f"comma-separated: {', '.join(checkmod.CHECKS)}")
    s.set_defaults(fn=cmd_check)

    a = ap.parse_args(argv)
    _progress.clear()
    try:
        rc = a.fn(a)
        sys.stdout.flush()
        return rc
    except BrokenPipeError:
        _stdout_gone()
        return 141                          # 128 + SIGPIPE, as a Unix tool killed by its pipe
    except KeyboardInterrupt:
        _say(f"{a.cmd}: FAIL: {_interrupted()}")
        return 130
    except Exception as e:
        _say(f"{a.cmd}: FAIL: {_one_line(e)}")
        return 1


def _say(line: str) -> None:
    try:
        sys.stdout.flush()
    except (BrokenPipeError, ValueError):
        _stdout_gone()
    print(line, file=sys.stderr, flush=True)
