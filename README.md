# inputleaksheet

inputleaksheet characterises the IHP SG13G2 sequential cells from the kit's transistor netlists with
ngspice. For each cell and corner it measures the leakage of every input-and-stored state and the pin
capacitance of every input, and writes a Liberty view. Every number comes from the project's own
ngspice runs; the kit's shipped Liberty gives units, thresholds and nominal conditions, and its tables
are read for comparison only.

Built so far: sg13g2_dlhq_1 (6 states) and sg13g2_dfrbp_1 (12 states) at tt_1p20V_25C (mos_tt,
1.20 V, 25 C). What is not built yet stands in signoff/pending, a row each.

## Set-up

Tools the project needs, from the machine: Python 3.11, ngspice 45 with the kit's OSDI models, OpenSTA
(`sta`), Yosys, GNU make, and `signoff`, the project's sign-off command. The kit: `$PDK_ROOT/ihp-sg13g2`.
Every ngspice process runs with `PDK_ROOT` and `PDK=ihp-sg13g2` (the runner sets `PDK` itself).

    python3 -m venv .venv && . .venv/bin/activate && pip install -e '.[test]'

The main job on the two cells (sim, states, lib, check):

    make run

The tests (the main job, then pytest, then `signoff run signoff/inputleaksheet.toml`):

    make test

CI runs `.ci/run`: a fresh venv, `make test`, then the pending list.

## Commands

    inputleaksheet sim --kit ihp-sg13g2 --corner mos_tt --temp 25 --cells sg13g2_dlhq_1,sg13g2_dfrbp_1
    inputleaksheet states sg13g2_dfrbp_1     # one row per input-and-stored state
    inputleaksheet lib --out build/lib       # one Liberty file per cell and corner
    make lib                                 # lib, then the merge: build/lib/inputleaksheet_tt_1p20V_25C.lib
    inputleaksheet check                     # op-vs-tran, kit-leakage, kit-capacitance; exit 1 on a miss

`--corner` names a `.LIB` section of the kit's cornerMOSlv.lib. `--vdd` defaults to the process's core
voltage (tt 1.20 V, ss 1.08 V, ff 1.32 V). `-j N` sets the number of ngspice workers (default: cores).
`sim` prints one line per finished deck, such as `[7/40] sg13g2_dlhq_1 pin D side 0x00 pincap`.

## Sign-off

`signoff` is the project's sign-off command: `signoff run signoff/inputleaksheet.toml` judges the
written Liberty files against fresh ngspice runs and the kit (logic, liberty, arcs, reference, faults,
lock). Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands
in signoff/pending, so the work is not signed off. The locked files under signoff/ and spec/ are copies
of the specification's; they are not edited here.

## How it works

1. cells/sg13g2.toml holds each cell's function (ff or latch group). `cells.py` enumerates its states
   and builds an initialising sequence for each.
2. decks/settle.sp runs each state's sequence and holds its final vector for at least 5 us (gear
   integration, time-weighted tail means). The settling rule of spec/bounds.toml applies, and the
   extrapolated drift still to come must also be under 1%. An unsettled hold is doubled, at most
   4 times.
3. decks/bank_op.sp holds every state of a cell as its own instance, with `.nodeset` from its settle
   run, and solves one `.op`. Every instance must keep the rails its settle run held: outputs and
   storage nodes within 10% of VDD.
4. decks/pincap.sp ramps each input up and down (31 ps, 0-100%) in every side state whose ramp
   switches no output. C is the charge over the ramp and 2 ns of settling, less the baseline,
   divided by VDD.
5. The runner keys each deck by sha256 of its text, every file it reads and `ngspice -v`. It runs it
   in its own folder under build/runs and publishes the raw file into build/cache.
6. `lib` writes Liberty from build/results. `check` reads the written files back and compares them
   with the settle tails and the kit's tables.

Figures of the last check run: reports/check_tt_1p20V_25C.md (it names the run that made it).
