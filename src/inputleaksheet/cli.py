"""inputleaksheet: the command line. One function per command, nothing else."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import cells as cellsmod
from . import check as checkmod
from . import kit as kitmod
from . import liberty as libmod
from . import store

# The specification's bounds, read from the project root: the folder the command runs in.
BOUNDS_FILE = Path("spec") / "bounds.toml"


def _corner_of(build: Path, corner: str | None) -> str:
    have = store.corners(build)
    if corner:
        if corner not in have:
            raise SystemExit(f"error: no results for corner {corner}; have: {', '.join(have) or 'none'}")
        return corner
    if len(have) != 1:
        raise SystemExit(f"error: give --corner; results hold: {', '.join(have) or 'none'}")
    return have[0]


def cmd_sim(a) -> int:
    from . import decks, run, sim
    kit = kitmod.open_kit(a.kit)
    section = kitmod.check_section(kit, a.corner)
    process = kitmod.process_of_section(section)
    vdd = a.vdd if a.vdd is not None else kitmod.core_voltage(kit, process)
    corner = decks.Corner(kit, section, process, vdd, a.temp)
    funcs = cellsmod.load_cells(None, kit)
    names = [c for c in a.cells.split(",") if c]
    missing = [c for c in names if c not in funcs]
    if missing:
        raise SystemExit(f"error: {', '.join(missing)} not in the cells file; cells: {', '.join(funcs)}")
    b = checkmod.load_bounds(BOUNDS_FILE)["settle"]
    bounds = sim.Bounds(b["min_hold_s"], b["tenths_agree_rel"], int(b["max_doublings"]))
    try:
        runner = run.Runner(kit, a.build, section, jobs=a.jobs)
        recs = sim.characterise(runner, corner, [funcs[c] for c in names], bounds)
    except (run.RunError, sim.StateError) as e:
        print(f"sim: FAIL: {e}", file=sys.stderr)
        return 1
    for rec in recs.values():
        print(f"wrote {store.save(a.build, rec)}")
    print(f"{corner.name}: {len(names)} cells, {sum(len(r['states']) for r in recs.values())} states; "
          f"{runner.fresh} decks run, {runner.done - runner.fresh} from the cache")
    return 0


def cmd_states(a) -> int:
    corner = _corner_of(a.build, a.corner)
    rec = store.load(a.build, corner, a.cell)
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
    kit = kitmod.open_kit(a.kit)
    funcs = cellsmod.load_cells(None, kit)
    corners = [a.corner] if a.corner else store.corners(a.build)
    if not corners:
        raise SystemExit("error: no results to write (run `inputleaksheet sim` first)")
    for corner in corners:
        cells = store.cells(a.build, corner)
        recs = [store.load(a.build, corner, c) for c in cells]
        r0 = recs[0]
        shipped = kitmod.shipped_liberty(kit, r0["process"], r0["vdd_V"], r0["temp_C"])
        header = libmod.header_from_shipped(shipped, r0["vdd_V"], r0["temp_C"])
        for rec in recs:
            print(f"wrote {libmod.write_cell(a.out, rec, funcs[rec['cell']], header)}")
    return 0


def cmd_merge(a) -> int:
    files = sorted(Path(a.folder).glob("*.lib"))
    print(f"wrote {libmod.merge(files, a.output)} ({len(files)} cells)")
    return 0


def cmd_check(a) -> int:
    kit = kitmod.open_kit(a.kit)
    bounds = checkmod.load_bounds(BOUNDS_FILE)
    corners = [a.corner] if a.corner else store.corners(a.build)
    if not corners:
        print("check: FAIL: no results to check", file=sys.stderr)
        return 1
    only = a.only.split(",") if a.only else None
    failed = False
    for corner in corners:
        try:
            results = checkmod.run_checks(kit, a.build, a.lib, corner, bounds, only,
                                          png_dir=Path(a.build) / "reports")
        except (checkmod.CheckError, store.StoreError, libmod.LibertyError, kitmod.KitError) as e:
            print(f"check {corner}: FAIL: cannot run: {e}")
            failed = True
            continue
        keys = sorted({s["bank_key"][:12] for c in store.cells(a.build, corner)
                       for s in store.load(a.build, corner, c)["states"]})
        note = (f"{Path(a.build) / 'results' / corner} ({', '.join(store.cells(a.build, corner))}; bank decks "
                f"{', '.join(keys)}) and the Liberty files in {a.lib}/{corner}")
        cmd = "inputleaksheet check" + (f" --only {a.only}" if a.only else "")
        text = checkmod.report(results, corner, note, cmd)
        if not only:
            out = Path(a.build) / "reports" / f"check_{corner}.md"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            print(f"wrote {out}")
        for r in results:
            print(f"{r.name} {corner}: {'PASS' if r.passed else 'FAIL'}: {r.summary}")
            failed |= not r.passed
    print("check: FAIL" if failed else "check: PASS")
    return 1 if failed else 0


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
    s.add_argument("--out", type=Path, default=Path("build/lib"))
    s.add_argument("--corner")
    s.set_defaults(fn=cmd_lib)

    s = sub.add_parser("merge", help="merge a corner's per-cell Liberty files (make lib)")
    s.add_argument("folder", type=Path)
    s.add_argument("-o", "--output", type=Path, required=True)
    s.set_defaults(fn=cmd_merge)

    s = sub.add_parser("check", help="the project's own proofs; exit 1 on a miss")
    s.add_argument("--kit", default="ihp-sg13g2")
    s.add_argument("--lib", type=Path, default=Path("build/lib"))
    s.add_argument("--corner")
    s.add_argument("--only", help=f"comma-separated: {', '.join(checkmod.CHECKS)}")
    s.set_defaults(fn=cmd_check)

    a = ap.parse_args(argv)
    try:
        return a.fn(a)
    except (kitmod.KitError, cellsmod.CellError, store.StoreError, libmod.LibertyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
