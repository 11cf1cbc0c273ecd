# inputleaksheet

inputleaksheet characterises the sequential cells of the IHP SG13G2 standard-cell library with
ngspice, from the kit's transistor netlists, and writes a Liberty view of each cell and corner. In
every input-and-stored state it measures the leakage and the current at every pin, down to the gate
current of each transistor. For every input it measures the pin capacitance and the effective
tunnelling capacitance C_tun of the paper "Effective Tunneling Capacitance", and it sweeps NLDM delay
and transition tables. Every written figure comes from the project's own ngspice runs. The kit's
shipped Liberty supplies units, thresholds, grids and nominal conditions, and its tables are read for
comparison only.

These cells are built at the three corners of the handoff, tt_1p20V_25C (mos_tt, 1.20 V, 25 C),
ss_1p08V_125C (mos_ss, 1.08 V, 125 C) and ff_1p32V_m40C (mos_ff, 1.32 V, -40 C):

| cell | function | states | inputs | timing tables (output edges) |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | flip-flop, reset | 12 | CLK, D, RESET_B | CLK to Q and Q_N (4), RESET_B to Q and Q_N (2) |
| sg13g2_dfrbp_2 | flip-flop, reset | 12 | CLK, D, RESET_B | CLK to Q and Q_N (4), RESET_B to Q and Q_N (2) |
| sg13g2_dfrbpq_1 | flip-flop, reset | 12 | CLK, D, RESET_B | CLK to Q (2), RESET_B to Q (1) |
| sg13g2_sdfbbp_1 | scan flip-flop, reset and set | 80 | CLK, D, RESET_B, SCD, SCE, SET_B | CLK to Q and Q_N (4), RESET_B to Q and Q_N (2), SET_B to Q and Q_N (4) |
| sg13g2_dlhq_1 | latch, open on high | 6 | D, GATE | GATE to Q, D to Q (4) |
| sg13g2_dllrq_1 | latch, open on low, reset | 10 | D, GATE_N, RESET_B | GATE_N to Q, D to Q (4), RESET_B to Q (2) |

What is not built yet stands in signoff/pending, one row each. doc/method.rst describes how each
figure is made, and doc/design_review.rst lists the failing cases found in review with the tests that
cover them.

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
`make test` create it and install the project with its test extra. A .venv made before pytest-xdist
joined the test extra needs `.venv/bin/pip install -e '.[test]'` once.

## What you run

You run the project from its root:

| command | what it does |
|---|---|
| `make run` | characterises the six cells at tt, ss and ff, prints their states and pins, writes and merges Liberty, runs `check`, draws the datasheets |
| `make test` | `make run`, the variation study's fixed draw (`make vary`), pytest on every core, then `signoff run signoff/inputleaksheet.toml` |
| `make report` | copies the build's check report into reports/ |
| `make pending` | prints signoff/pending |

The test command is `make test`. CI runs `.ci/run`: a fresh .venv, `make test`, then the pending list.

pytest runs with `-n $(TEST_WORKERS) --dist loadgroup` (TEST_WORKERS defaults to auto). Each worker
characterises the six cells into its own build folder, with build/cache hard-linked in, on its share
of the cores. In the clean-clone CI run of commit 1cf011a (`.ci/run` on 8 cores, 13 min 42 s for
the three corners, the datasheets, the variation study's fixed draw and signoff) 1201 tests passed in
89 s.

`make run` calls these commands, and you can run each alone:

| command | what it does |
|---|---|
| `inputleaksheet sim --kit ihp-sg13g2 --corner mos_tt --temp 25 --cells CELL,...` | runs the decks and writes build/results |
| `inputleaksheet states CELL` | prints one row per input-and-stored state |
| `inputleaksheet pins CELL` | prints the gate current, C_tun and pin capacitance of each input |
| `inputleaksheet arcs CELL` | prints each timing table with its side states and worst unseen-point error |
| `make lib` | runs `inputleaksheet lib --out build/lib`, then merges one library per corner |
| `inputleaksheet check [--only timed-path]` | runs the project's checks, or one of them, and exits 1 on a miss |
| `inputleaksheet sheet CELL` or `sheet --all` | draws the datasheet of a cell, or of every cell and build/sheets/index.pdf |
| `inputleaksheet vary [--samples 100 --seed 7] [--cells CELL,...] [--sweep]` | the variation study at the typical corner: build/reports/vary_CORNER.md |
| `yosys -s synth/map_regs.ys` | maps tests/cases/regs.v onto the merged library |

`--build DIR`, before the command, names the build folder (default build). `-j N` sets the number of
ngspice workers (default: the cores). `sim` and `check` read spec/bounds.toml, so run them from the
project root.

### Corners

`--corner` names a section of the kit's cornerMOSlv.lib. `sim` accepts a corner only when the kit
ships a Liberty for it, because the written Liberty takes its units, thresholds and grids from that
file. The corners are read from the file names in the kit's sg13g2_stdcell/lib:

| section | VDD | temperature |
|---|---|---|
| mos_tt | 1.20 V (default), 1.50 V | 25 C |
| mos_ss | 1.08 V (default), 1.35 V | 125 C |
| mos_ff | 1.32 V (default), 1.65 V | -40 C |

mos_sf and mos_fs have model sections but no Liberty. `sim` refuses them, and any other voltage or
temperature, before it makes a folder or runs a deck, with a line that names the corners above.
`make run` builds the corners of its CORNERS variable, `mos_tt:25 mos_ss:125 mos_ff:-40` by default
(section and temperature, VDD the process's core voltage), into one build folder with one results
folder a corner. `states`, `pins`, `arcs`, `lib` and `check` take `--corner NAME` (such as
ss_1p08V_125C) and, without it, work on every corner of the build. A name the build does not hold is
refused with one line that names the corners it holds.

### While a command runs

`sim` prints one line per finished deck, such as `[7/N] sg13g2_dlhq_1 pin D side 0x00 pincap`, and
at the end the decks and CPU seconds of each deck kind. Decks served from the cache are not counted.
An error ends a command with one line, `COMMAND: FAIL: reason`, and exit status 1, and leaves nothing
half-written.

Ctrl-C during `sim` ends the ngspice processes it started, removes their run folders, keeps the cache
whole and exits 130 with one line such as `ended 2 ngspice runs and removed their folders`. After a
`kill -9` of `sim` its ngspice processes end too (a parent-death signal on Linux), and the next `sim`
or `check` on the build, whatever its `--only`, removes the abandoned run folders and their lock files
and says how many folders it removed. A failed run keeps its folder under build/runs, with the error
in a file `failed`.

## What you get

| path | contents |
|---|---|
| build/results/CORNER/CELL.json | the results store of each cell |
| build/lib/CORNER/CELL.lib | one Liberty file per cell |
| build/lib/inputleaksheet_CORNER.lib | the merged library of the corner |
| build/reports/check_CORNER.md | the check report, with its plot and the timed path's netlist and OpenSTA report beside it |
| build/cache, build/runs | raw files by deck key, and the folders and key locks of running decks and the folders of failed decks |
| build/kit | the timing grids and templates read from the kit's shipped Liberty, by the sha256 of the file |
| liberty/inputleaksheet_CORNER.lib | the committed sample library of each corner |
| reports/check_CORNER.md | the committed check report of each corner |

## How to read it

### The states table

`inputleaksheet states CELL` prints one row per state, named by its `when` string, with the leakage
power P, I(VDD), the current at each input and the dominant transistor (the one with the largest
power) with its share of P. Currents are into the cell.

### The pins table

The first block of `inputleaksheet pins CELL` gives I_tun (the mean of |I_pin| over the states),
I_max and I_min with their states, and C_tun = |I_max - I_min| / VDD * t_r, with t_r the 31 ps ramp of
the pin-capacitance deck. Then it prints the PSP statement, the gate-current parameters of the
corner's NMOS and PMOS cards as the model files write them. A card without `swigate` is an error.

The second block gives the pin capacitance:

| column | meaning |
|---|---|
| C_rise, C_fall | the charge the pin's source delivers while its ramp runs (0 to 100% of the swing), less the baseline, over VDD, at the first slew of the kit's delay tables (0.0186 ns, a 31 ps ramp), averaged over the side states |
| rise range, fall range | the least and greatest over the side states and three slews (0.0186, 0.3294 and 2.5074 ns) |
| post rise, post fall | the charge that flows after the ramp while the first inner stage switches, not counted in C |
| full swing | C + post-ramp |

The Liberty pin carries rise_capacitance, fall_capacitance, both ranges and `capacitance`, the mean of
rise and fall. When you time a design with the library, note that OpenSTA applies rise_capacitance_range and fall_capacitance_range, not `capacitance`.
`report_net` prints the range, for sg13g2_dfrbp_1 CLK in the committed sample 0.002726-0.003745 pF.
Setup (max) paths take the top of the range, which comes from the slow slews and is near the
full-swing charge, and hold (min) paths take the least.
tests/test_flow.py::test_opensta_applies_the_written_capacitance_range holds `report_net` to the
written range on all 20 pins. tests/test_path.py::test_sum_of_the_table_delays_is_openstas_arrival
shows OpenSTA loading the timed path's net with the top of the latch D pin's rise range in the
committed sample (22.7956 fF = 20 fF + 2.79559 fF).

### The datasheet

`inputleaksheet sheet CELL` draws the datasheet of one cell into build/sheets/CELL.pdf (A4) and a PNG of
its first page. `inputleaksheet sheet --all`, which `make run` calls, draws every cell of the build and
build/sheets/index.pdf, a contents page followed by every sheet. A cell of more than four inputs takes
two pages. Each corner of the build has its own column. The page reads the function, area, pin
capacitance, leakage by state and timing tables from the written per-cell Liberty, whose sha256 it
prints. The gate-current figures of each input (I_tun, I_max and I_min with their states, C_tun and
C + C_tun) and the post-ramp charge come from the results store. A Liberty whose leakage or capacitance
differs from the results store fails the sheet, so run `inputleaksheet lib` after `sim`. The kit's
least, mean and greatest leakage come from its shipped Liberty of the corner and are labelled as the
kit's.

The input-current plots come from the cycle decks, which `sheet` runs through the runner, so a second
run reads them from the cache. It prints the decks run and their CPU seconds, and for each cell the
worst steady region of the cycle check as a share of its bound. The time axis gives each region of the
cycle its own slice, so a ramp is drawn as wide as a steady region, and the displacement current of the
ramps has its own panel with a symmetric log axis.

A cell whose Liberty is missing at a corner gets a column that says it is not released there and quotes
its row of signoff/pending, and `sheet` still exits 0. Without that row, or with a Liberty that does not
parse or a corner without results, `sheet` fails with one line. The PDF and PNG hold no date, so two
runs give the same bytes. tests/test_sheet.py reads every figure of the sg13g2_dlhq_1 page back from the
PDF's text and compares it with the written Liberty, the results store, the kit and the cycle decks,
to the last digit printed. The tick labels of the plots are not compared.

### The check report

`inputleaksheet check` writes build/reports/check_CORNER.md for each corner, and every check runs at
every corner against that corner's shipped tables. Its first table has one row per check, with the
bounds of spec/bounds.toml. The figures below are those of the `make run` of commit 8bae497, whose
reports and samples are committed (run 8bae497). Every row but unseen-points reads as it did in run
279fc6f, before the 13 tables of RESET_B and SET_B were written:

| check | compares | bound | tt | ss | ff |
|---|---|---|---|---|---|
| op-vs-tran | each state's `.op` against its settled tail | 5% or 1 pA | 132 states pass | 132 | 132 |
| pin-sum | each input current against the terminal currents on its net | 5% or 1 pA | 630 pin-states pass | 630 | 630 |
| gate-model | the gate current at the zero-volt sources against PSP's | 5% or 1 pA | 5348 transistor-states pass | 5348 | 5348 |
| replay | each written leakage figure against a replay of its `when` | 5% or 1 pA | 1026 figures pass | 1026 | 1026 |
| kit-leakage | median error against the corner's shipped leakage, 72 states | 40% | 6.6% | 1.2% | 3.9% |
| kit-capacitance | median error of C against the typical tables, 20 pins | 25% | 12.0% | 18.7% | 12.1% |
| unseen-points | each of the 35 tables, interpolated as OpenSTA does, against ngspice at six points off its grid | 5% or 2 ps | worst 0.79 of the bound | 0.80 | 0.80 |
| timed-path | OpenSTA's arrival at q_lat against ngspice | 10% | 599 ps against 602 ps, -0.55% | 919 against 925 ps, -0.72% | 395 against 399 ps, -0.84% |

The kit-capacitance gate reads the typical corner's tables at every corner, as the specification
words it. At ss and ff the median against that corner's own tables is printed beside it (12.4% against
slow_1p08V_125C, 12.3% against fast_1p32V_m40C in run 279fc6f) and decides nothing.

A section per check follows. The kit-capacitance section lists each pin's post-ramp and full-swing
charge, the median of the full swing against the typical tables (20.9%, 18.1% and 15.3% at tt, ss and
ff in run 279fc6f), and the pins below the typical tables by both figures. RESET_B of sg13g2_dfrbp_1,
sg13g2_dfrbp_2, sg13g2_dfrbpq_1 and sg13g2_dllrq_1 is among them at every corner (-26.1%, -26.8%,
-25.4% and -13.0% at tt), and no definition is tuned for it. A check that cannot run fails with its own
row while the others still run. A missing or garbled input (a record, a written Liberty file, the
bounds file) stops the corner with one `| all | FAIL |` row.

tests/test_corners.py reads the written files of the three corners: at every grid point of every
delay table ss > tt > ff, and every state's leakage at ss 125 C is above its tt figure (4.11 to 5.61
times in run 279fc6f). tests/test_settle_holds.py prints the hold each of the 132 states needed at
each corner, read from the results: at ff 97 states settled at 320 us, 15 at 640 us and 20 at
1280 us, at tt and ss all at 320 us.

### The variation study

`inputleaksheet vary` repeats the paper's section IV on the cells of the build's typical corner. Each of
its samples draws VDD and then an oxide multiplier, both normal with a sigma of 10% (spec/bounds.toml
[vary], seed 7 and 100 samples by default), and scales the kit's four oxide parameters of both cards
together. One deck holds a sample: every state of every cell, each bank of 16 states a circuit of its
own, every instance held to its rails. Two sweeps (the oxide multiplier from 0.7 to 1.3 at nominal VDD,
VDD from 0.8 to 1.5 V at the nominal oxide) are fitted to the paper's forms. The report gives each fit's
alpha, beta, R^2 and worst residual (a form misses past 5%), and for C_tun, I_tun and the mean leakage
over the samples Shapiro-Wilk on the logs, the skewness and sigma / mean, with the paper's figures
beside them for comparison only. `make test` runs a fixed draw of 10 samples on sg13g2_dlhq_1 and
sg13g2_dfrbp_1 with the sweeps; `make vary VARY_ARGS="--samples 100 --seed 7"` runs the full study.

In the full study committed as reports/vary_tt_1p20V_25C.md (six cells at tt, 100 samples, seed 7,
commit named in it), the oxide form fits every pin's C_tun and I_tun within 4.07% and the VDD form misses
them by 17.3% to 22.5%. Neither form fits the mean leakage, which tunnelling dominates at thin oxide and
subthreshold conduction at thick oxide. C_tun and I_tun are lognormal (Shapiro-Wilk on the logs, W 0.993,
p 0.89) with sigma about 3.9 times the mean; the mean leakage is not (W 0.884 to 0.890).

### Sign-off and the pending list

`signoff run signoff/inputleaksheet.toml` judges the written Liberty against fresh ngspice runs and
the kit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that all that failed stands in signoff/pending, so the work is not signed off. Each line of
signoff/pending holds a key and its reason, such as `project:omitted:constraints` for the constraints
that are not written. A project test that still fails stands there as `project:miss:<test>` with its
measured figure. The locked files under signoff/ and spec/ are copies of the specification's and are
not edited here.

signoff's arcs item reads pin capacitance as the charge over the whole swing, settling included.
signoff/inputleaksheet.toml therefore declares capacitance as differing (`[models] differs`), signoff
prints it as not compared, and the project's own checks and tests carry it.

In the clean-clone CI run of 1cf011a signoff passed every item at the three corners: rebuilt (3
samples), liberty (66 of 66), reference (3 of 3), logic (27 of 27), arcs (333 of 333) and faults (8 of 8),
and its last line read `SIGNOFF PASS`. signoff/pending still holds the parts not built yet (the
constraint arcs and the next release), so nothing here is released.
