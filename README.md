# inputleaksheet

inputleaksheet characterises the sequential cells of the IHP SG13G2 standard-cell library with
ngspice, from the kit's transistor netlists (its pre-layout subckts, which carry no layout
parasitics, so no written figure includes the wiring or drawn diffusion of a laid-out cell), and
writes a Liberty view and a datasheet of each cell. In every input-and-stored state it measures the
leakage and the current at every pin, down to the gate current of each transistor. For every input
it measures the pin capacitance and the effective tunnelling capacitance C_tun of the paper
"Effective Tunneling Capacitance". It sweeps the NLDM delay and transition tables of the clock,
enable, data, clear and preset arcs, and searches the minimum pulse width of every clock, enable and
asynchronous pin. Every written figure comes from the project's own ngspice runs. The kit's shipped
Liberty supplies units, thresholds, grids and nominal conditions, and its tables are read for
comparison only.

The six cells are built at the three corners of the handoff, tt_1p20V_25C (mos_tt, 1.20 V, 25 C),
ss_1p08V_125C (mos_ss, 1.08 V, 125 C) and ff_1p32V_m40C (mos_ff, 1.32 V, -40 C):

| cell | function | states | inputs | timing tables (output edges) | pulse widths |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | flip-flop, reset | 12 | CLK, D, RESET_B | CLK to Q and Q_N (4), RESET_B to Q and Q_N (2) | CLK high and low, RESET_B low |
| sg13g2_dfrbp_2 | flip-flop, reset | 12 | CLK, D, RESET_B | CLK to Q and Q_N (4), RESET_B to Q and Q_N (2) | CLK high and low, RESET_B low |
| sg13g2_dfrbpq_1 | flip-flop, reset | 12 | CLK, D, RESET_B | CLK to Q (2), RESET_B to Q (1) | CLK high and low, RESET_B low |
| sg13g2_sdfbbp_1 | scan flip-flop, reset and set | 80 | CLK, D, RESET_B, SCD, SCE, SET_B | CLK to Q and Q_N (4), RESET_B to Q and Q_N (2), SET_B to Q and Q_N (4) | CLK high and low, RESET_B low, SET_B low |
| sg13g2_dlhq_1 | latch, open on high | 6 | D, GATE | GATE to Q, D to Q (4) | GATE high |
| sg13g2_dllrq_1 | latch, open on low, reset | 10 | D, GATE_N, RESET_B | GATE_N to Q, D to Q (4), RESET_B to Q (2) | GATE_N low, RESET_B low |

What is not built yet stands in signoff/pending, one row each: setup, hold, recovery and removal,
internal power, and the next release. doc/method.rst describes how each figure is made, and
doc/design_review.rst lists the failing cases found in review with the tests that cover them.

## What you install

You need these tools on the machine. The project does not install them:

| tool | used for |
|---|---|
| Python 3.11 (`python3`) | the package, installed into .venv |
| ngspice 45 with the kit's OSDI models | every simulation |
| OpenSTA (`sta`) | the timed-path check and the capacitance-range test |
| Yosys | mapping tests/cases/regs.v onto the written cells |
| GNU make | `make run` and `make test` |
| `signoff` | the project's sign-off command |

The kit must be at `$PDK_ROOT/ihp-sg13g2`. Every ngspice process runs with `PDK_ROOT` and
`PDK=ihp-sg13g2` set (the runner sets `PDK` itself). When .venv is missing, `make run` and
`make test` create it and install the project with its test extra.

## What you run

You run the project from its root:

| command | what it does |
|---|---|
| `make run` | characterises the six cells at tt, ss and ff, prints their states and pins, writes and merges Liberty, runs `check`, draws the datasheets |
| `make test` | `make run`, the variation study's fixed draw (`make vary`), pytest on every core, then `signoff run signoff/inputleaksheet.toml` |
| `make report` | copies the build's check reports into reports/ |
| `make pending` | prints signoff/pending |

The test command is `make test`. CI runs `.ci/run`: a fresh .venv, `make test`, then the pending list.
pytest runs with `-n $(TEST_WORKERS) --dist loadgroup` (TEST_WORKERS defaults to auto), and each worker
characterises the six cells into its own build folder from build/cache.

`make run` calls these commands, and you can run each alone:

| command | what it does |
|---|---|
| `inputleaksheet sim --kit ihp-sg13g2 --corner mos_tt --temp 25 --cells CELL,...` | runs the decks and searches and writes build/results |
| `inputleaksheet states CELL` | prints one row per input-and-stored state |
| `inputleaksheet pins CELL` | prints the gate current, C_tun and pin capacitance of each input |
| `inputleaksheet arcs CELL` | prints each timing and pulse-width table with its side states and worst unseen-point error |
| `make lib` | runs `inputleaksheet lib --out build/lib`, then merges one library per corner |
| `inputleaksheet check [--only timed-path]` | runs the project's checks, or one of them, and exits 1 on a miss |
| `inputleaksheet sheet CELL` or `sheet --all` | draws the datasheet of a cell, or of every cell and build/sheets/index.pdf |
| `inputleaksheet vary [--samples 100 --seed 7] [--cells CELL,...] [--sweep]` | the variation study at the typical corner: build/reports/vary_CORNER.md |
| `yosys -s synth/map_regs.ys` | maps tests/cases/regs.v onto the merged library |

`--build DIR`, before the command, names the build folder (default build). `-j N` sets the number of
ngspice workers (default: the cores). `sim` and `check` read spec/bounds.toml, so run them from the
project root. `vary` takes three or more samples and a seed of 0 or more, and refuses anything else
before it runs a deck.

### Corners

`--corner` names a section of the kit's cornerMOSlv.lib. `sim` accepts a corner only when the kit
ships a Liberty for it, because the written Liberty takes its units, thresholds and grids from that
file:

| section | VDD | temperature |
|---|---|---|
| mos_tt | 1.20 V (default), 1.50 V | 25 C |
| mos_ss | 1.08 V (default), 1.35 V | 125 C |
| mos_ff | 1.32 V (default), 1.65 V | -40 C |

`sim` refuses any other corner (mos_sf and mos_fs have no Liberty) before it runs a deck. `make run`
builds the corners of its CORNERS variable, `mos_tt:25 mos_ss:125 mos_ff:-40` by default. `states`, `pins`, `arcs`, `lib` and `check` take `--corner NAME` (such as ss_1p08V_125C) and,
without it, work on every corner of the build. Spaces around a corner name are ignored, and a name the
build does not hold is refused with one line that names the corners it holds.

### While a command runs

`sim` prints one line per finished deck or search and at the end the CPU seconds of each kind. An
error ends a command with one line, `COMMAND: FAIL: reason`, and exit status 1, and
leaves nothing half-written.

Ctrl-C ends the ngspice processes the command started, removes their run folders, keeps the cache
whole and exits 130 with one `COMMAND: FAIL: interrupted ...` line that says what was written. `sheet`
replaces a cell's PDF and PNG together or not at all. After a `kill -9` of `sim` its ngspice processes
end too, and the next `sim` or `check` removes the abandoned run folders and says how many. A failed run
keeps its folder under build/runs, with the error in a file `failed`.

## What you get

| path | contents |
|---|---|
| build/results/CORNER/CELL.json | the results store of each cell |
| build/lib/CORNER/CELL.lib | one Liberty file per cell |
| build/lib/inputleaksheet_CORNER.lib | the merged library of the corner |
| build/reports/check_CORNER.md | the check report, with its plot and the timed path's netlist and OpenSTA report beside it |
| build/sheets/CELL.pdf, index.pdf | the datasheets |
| build/cache, build/runs | raw files and search records by key, and the folders of running or failed decks |
| build/kit | the timing grids and templates read from the kit's shipped Liberty, by the sha256 of the file |
| liberty/inputleaksheet_CORNER.lib | the committed sample library of each corner |
| reports/check_CORNER.md | the committed check report of each corner |

## How to read it

### The states and pins tables

`inputleaksheet states CELL` prints one row per state, named by its `when` string, with the leakage
power P, I(VDD), the current at each input and the dominant transistor (the one with the largest
power) with its share of P. Currents are into the cell.

The first block of `inputleaksheet pins CELL` gives I_tun (the mean of |I_pin| over the states),
I_max and I_min with their states, and C_tun = |I_max - I_min| / VDD * t_r, with t_r the 31 ps ramp of
the pin-capacitance deck. Then it prints the PSP statement, the gate-current parameters of the
model cards. The second block gives the pin capacitance:

| column | meaning |
|---|---|
| C_rise, C_fall | the charge the pin's source delivers while its ramp runs, less the baseline, over VDD, at the first slew of the kit's delay tables (a 31 ps ramp), averaged over the side states |
| rise range, fall range | the least and greatest over the side states and three slews |
| post rise, post fall | the charge that flows after the ramp while the first inner stage switches, not counted in C |
| full swing | C + post-ramp |

When you time a design with the library, note that OpenSTA applies rise_capacitance_range and
fall_capacitance_range, not `capacitance`. Setup (max) paths take the top of the range, which comes
from the slow slews and is near the full-swing charge, and hold (min) paths take the least.

### The timing and pulse-width tables

`inputleaksheet arcs CELL` prints each table with its grid, its side states and the worst unseen-point
error that `check` measured. Delay is 50% to 50% and transition 20% to 80%, with the other outputs
unloaded, and each point takes the slowest side state in which the output moves.

A min_pulse_width table gives, over the pin's own slew, the least width (50% to 50% of its two edges)
after which every output has taken the value the pulse asks for and kept it, the greatest over the
side states that still hold that value once the pin returns. rise_constraint holds the high pulse and
fall_constraint the low one. At slow slews these widths are narrower than the kit's, because a pulse
that turns back before it reaches the rail still sets the cell.

### The datasheet

`inputleaksheet sheet CELL` draws the datasheet of a cell into build/sheets/CELL.pdf (A4) and a PNG of
its first page, with a column for each corner of the build. It reads the function, area, pin
capacitance, leakage by state, timing tables and pulse widths from the written per-cell Liberty, whose
sha256 it prints, and the gate-current figures from the results store, so run `inputleaksheet lib`
after `sim`. The input-current plots come from the cycle decks, with the PSP tunnelling current apart
from the displacement current of the ramps. A cell whose Liberty is missing at a corner gets a column
that quotes its row of signoff/pending.

### The check report

`inputleaksheet check` writes build/reports/check_CORNER.md for each corner, against that corner's
shipped tables, with the bounds of spec/bounds.toml:

| check | compares | bound |
|---|---|---|
| op-vs-tran | each state's `.op` against its settled tail | 5% or 1 pA |
| pin-sum | each input current against the terminal currents on its net | 5% or 1 pA |
| gate-model | the gate current at the zero-volt sources against PSP's | 5% or 1 pA |
| replay | each written leakage figure against a replay of its `when` | 5% or 1 pA |
| kit-leakage | median error against the corner's shipped leakage | 40% |
| kit-capacitance | median error of C against the typical tables | 25% |
| unseen-points | each timing and pulse-width table, interpolated as OpenSTA does, against ngspice off its grid | 5% or 2 ps |
| timed-path | OpenSTA's arrival at q_lat against ngspice | 10% |

A section per check follows, and then the pulse widths against the kit's tables. A check that cannot
run fails with its own row while the others still run, and a missing or garbled input stops the corner
with one `| all | FAIL |` row. The committed reports in reports/ name the run that made them, and
doc/method.rst gives their figures.

### The variation study

`inputleaksheet vary` repeats the paper's section IV on the cells of the build's typical corner: VDD
and an oxide multiplier drawn for each sample (spec/bounds.toml [vary], seed 7 and 100 samples by
default), two sweeps fitted to the paper's forms, and the spread of C_tun, I_tun and the mean leakage
over the samples. `make test` runs a fixed draw of 10 samples on sg13g2_dlhq_1 and sg13g2_dfrbp_1;
`make vary VARY_ARGS="--samples 100 --seed 7"` runs the full study, committed as
reports/vary_tt_1p20V_25C.md.

### Sign-off and the pending list

`signoff run signoff/inputleaksheet.toml` judges the written Liberty against fresh ngspice runs and
the kit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that all that failed stands in signoff/pending, a key and its reason a line, so the work is not signed
off. The locked files under signoff/ and spec/ are copies of the specification's.

signoff's arcs item reads pin capacitance as the charge over the whole swing, settling included.
signoff/inputleaksheet.toml therefore declares capacitance as differing (`[models] differs`), signoff
prints it as not compared, and the project's own checks and tests carry it.
