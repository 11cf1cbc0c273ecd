# inputleaksheet

inputleaksheet characterises the IHP SG13G2 sequential cells from the kit's transistor netlists with
ngspice. For each cell and corner it measures the leakage of every input-and-stored state, the gate
current at every input in every state (and of every transistor), the pin capacitance of every input,
and the effective tunnelling capacitance C_tun of the paper "Effective Tunneling Capacitance", and
writes a Liberty view with `leakage_power` and `leakage_current` groups. Every number comes from the project's own
ngspice runs; the kit's shipped Liberty gives units, thresholds and nominal conditions, and its tables
are read for comparison only.

Built so far: six cells at tt_1p20V_25C (mos_tt, 1.20 V, 25 C), 132 states, 20 input pins and 22
NLDM delay and transition tables (clock to Q and Q_N, latch enable to Q, latch D to Q):
sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 (12 states each), sg13g2_sdfbbp_1 (the scan flop,
80 states), sg13g2_dlhq_1 (6 states) and sg13g2_dllrq_1 (10 states). What is not built yet stands in
signoff/pending, a row each.

## Set-up

Tools the project needs, from the machine: Python 3.11 (`python3`), ngspice 45 with the kit's OSDI
models, OpenSTA (`sta`), Yosys, GNU make, and `signoff`, the project's sign-off command. The kit:
`$PDK_ROOT/ihp-sg13g2`. Every ngspice process runs with `PDK_ROOT` and `PDK=ihp-sg13g2` (the runner
sets `PDK` itself).

Two commands, from the project root. The first creates .venv and installs the project into it when it
is missing, then runs the main job on the six cells (sim, states, pins, lib, check):

    make run

The tests (the main job, then pytest, then `signoff run signoff/inputleaksheet.toml`):

    make test

CI runs `.ci/run`: a fresh .venv, `make test`, then the pending list.

## Commands

    inputleaksheet sim --kit ihp-sg13g2 --corner mos_tt --temp 25 \
        --cells sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_sdfbbp_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_dfrbpq_1
    inputleaksheet states sg13g2_sdfbbp_1    # one row per input-and-stored state, with its dominant transistor
    inputleaksheet pins sg13g2_dlhq_1        # per input: I_tun, I_max and I_min with their states, C_tun, t_r, C, C + C_tun
    inputleaksheet arcs sg13g2_dfrbp_1       # each timing table: side states, grid, worst unseen-point error
    inputleaksheet lib --out build/lib       # one Liberty file per cell and corner
    make lib                                 # lib, then the merge: build/lib/inputleaksheet_tt_1p20V_25C.lib
    inputleaksheet check                     # op-vs-tran, pin-sum, gate-model, replay, kit-leakage,
                                             # kit-capacitance, unseen-points; exit 1 on a miss
    make report                              # copy the build's check report into reports/
    yosys -s synth/map_regs.ys               # dfflibmap of tests/cases/regs.v on the merged library
    inputleaksheet check --only timed-path   # the mapped design timed by OpenSTA (sta/timed_path.tcl) and ngspice;
                                             # build/reports/timed_path_tt_1p20V_25C holds the netlist and report

`pins` and `check` also print the PSP statement: for the NMOS and PMOS cards of the corner's model
files, `type`, `swigate` and the gate-current parameters as the cards write them. A card without
`swigate`, or a model file that does not parse, is an error.

`--corner` names a `.LIB` section of the kit's cornerMOSlv.lib. `--vdd` defaults to the process's core
voltage (tt 1.20 V, ss 1.08 V, ff 1.32 V). `-j N` sets the number of ngspice workers (default: cores).
`--build DIR` (before the command) names the build folder (default: build).
`sim` prints one line per finished deck, such as `[7/399] sg13g2_dlhq_1 pin D side 0x00 pincap`; the
count holds every deck planned from the first line, and a settle hold that doubles adds one deck and
says so on its line. At the end it prints, per deck kind (settle, bank, pincap), the decks it ran and
their CPU seconds (user and system, as the kernel counts them for each ngspice process); `check`
prints the same for the decks it had to run (replays, unseen points). Decks served from the cache cost nothing and are not
counted.

The commands run from the project root: `sim` and `check` read the specification's bounds from
spec/bounds.toml there. The deck templates and the cell functions are package data
(src/inputleaksheet/data/decks, src/inputleaksheet/data/cells/sg13g2.toml), so an installed package
finds them from any folder.

Every error ends the command with one line, `COMMAND: FAIL: reason`, naming the file, cell, pin or
value, and exit status 1; nothing half-written is left in the build folder. Ctrl-C during `sim`
starts no further deck, ends the ngspice processes that `sim` started, keeps the cache whole, and exits
130 with one line.

## Sign-off

`signoff` is the project's sign-off command: `signoff run signoff/inputleaksheet.toml` judges the
written Liberty files against fresh ngspice runs and the kit (logic, liberty, arcs, reference, faults,
lock). Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands
in signoff/pending, so the work is not signed off. The locked files under signoff/ and spec/ are copies
of the specification's; they are not edited here. A test case of the project's that still fails stands
in signoff/pending as `project:miss:<test>` with its measured figure.

## How it works

1. src/inputleaksheet/data/cells/sg13g2.toml holds each cell's function (ff or latch group).
   `cells.py` enumerates its states and builds an initialising sequence for each. The scan flop
   sg13g2_sdfbbp_1 has the scan mux as next_state, `nextstate_type` on D, SCD and SCE, and
   clear_preset_var1 H, clear_preset_var2 L: with RESET_B and SET_B both low its settle runs end at Q
   high and Q_N low (tests/test_four_cells.py prints the 16 states). Its Liberty cell carries a
   `test_cell` with `signal_type` on the scan pins and outputs.
2. The settle deck (data/decks/settle.sp) runs each state's sequence and holds its final vector
   (gear integration, time-weighted tail means). The first hold is 320 us, at least the 5 us of
   spec/bounds.toml. A tail is settled when the power and every node of the cell that the deck saves
   meet the settling rule of spec/bounds.toml [settle]: the last two tenths agree within 1%, and the
   drift still to come, extrapolated, is under 1% too; a node's drift is measured against VDD. An
   unsettled hold is doubled, at most 4 times; a state still unsettled fails with its figures.
   tests/test_settle_holds.py settles every state of sg13g2_dlhq_1 and sg13g2_dfrbp_1 at tt, ss and
   ff. The deck runs the kit's subckt as shipped and saves I(VDD), I(VSS) and every input current.
3. The bank deck (bank_op.sp) holds up to 16 states of a cell, each as its own instance, with
   `.nodeset` from its settle run, and solves one `.op` (sg13g2_sdfbbp_1 takes five decks: its bank
   deck run alone with `ngspice -b` at tt took 70.8 s CPU for 80 states, 3.66 s for 16, 1.54 s for 8). Every instance must keep the rails its settle run held:
   outputs and storage nodes within 10% of VDD. The instances are of the rewritten copy of the cell
   (`netlist.py`): the kit's subckt with zero-volt sources VG_, VD_, VB_ in series with each
   transistor's gate, drain and bulk, and nothing else changed (tests/test_netlist.py holds every
   state's `.op` through the copy to the `.op` through the kit's subckt). From the same `.op`: each
   input's current I_pin(s), each transistor's terminal currents and p_i(s) (the dominant transistor
   of a state has the largest), and PSP's igs, igd, igb times the card's `type` (PSP reports them in
   the n-type sense).
4. Per input, over the states (`measure.pin_gate`): I_tun, the mean of |I_pin(s)|; I_max and I_min
   with their states; C_tun = |I_max - I_min| / VDD * t_r, t_r the 0-100% time of the
   pin-capacitance ramp (31 ps); C + C_tun. At tt C_tun is 0.403 to 1.67 zF against C of 1.48 to
   4.92 fF over the 20 input pins (`inputleaksheet pins` on the build whose check report is
   reports/check_tt_1p20V_25C.md).
5. The pin-capacitance deck (pincap.sp) ramps each input up and down (31 ps, 0-100%) in every side
   state whose ramp switches no output (257 side states over the 20 pins). The run starts from the
   side state's `.op`, its outputs and inner nets set by `.nodeset` to the end of its settle run, and
   the first ramp comes 0.3 ns later. C is the charge over the ramp and 2 ns of settling, less the
   baseline, divided by VDD. tests/test_second_sim.py holds the step (5 ps), the window (2 ns against
   4 ns: under 1%) and the lead (0.3 ns against 1 ns: under 0.01%).
6. The runner keys each deck by sha256 of its text, every file it reads and `ngspice -v`. It runs it
   in its own folder under build/runs, with ngspice's `strict_errorhandling` set before the deck is
   parsed and the log checked for errors. It publishes the raw file into build/cache and removes the
   folder; a failed run keeps its folder and the error names it. A raw file is read back with its data
   checked: time starts at 0, rises strictly and ends at the deck's stop time, every value finite. A
   cache entry that fails the check is evicted and run again.
7. `lib` writes Liberty from build/results, all files of a corner or none: per state a
   `leakage_power` and a `leakage_current` group with `pg_current (VDD)`, `pg_current (VSS)` and a
   `gate_leakage` per input (input_low_value or input_high_value, as the pin sits in that state), in
   the header's current unit, currents into the cell positive. `check` reads the written files back,
   scaled by their header's units, and compares them with the settle tails, with a replay of each
   `when` on the kit's subckt as shipped (the settle deck of the state it names, never the rewritten
   copy: after `sim` the cache holds it) and with the kit's tables; it writes its report into the
   build folder it read (build/reports).
8. Timing arcs (arc.sp): flip-flops CLK to Q and Q_N (rising_edge, non_unate), latches the enable to
   Q (rising_edge; falling_edge for GATE_N of sg13g2_dllrq_1) and D to Q while transparent
   (combinational, positive_unate): 22 output edges over the six cells. Each table's grid is the
   shipped table's of the same arc (index values only), with the midpoint of the first load interval
   added (three points for the Q_N fall tables of sg13g2_dfrbp_1 and sg13g2_dfrbp_2,
   data/cells/grids.toml). An arc deck starts from the side state's `.op` (data set long before the
   edge), drives the related pin with a straight ramp whose 20-80% time is the index value (the
   shipped header's thresholds and slew_derate_from_library, read), and runs one transient a load
   (`alter` on CL); the other outputs are unloaded. Delay is 50% to 50%, transition 20% to 80%.
   Step control: `reltol=1e-4 trtol=0.1 method=gear`, the coarsest that stays within 1% or 0.5 ps of
   a step four times finer at the table's smallest and largest point (tests/test_arc_step.py;
   `trtol=0.4` misses there). A table with several side states (sg13g2_sdfbbp_1: four) runs each at
   the four corners and the centre; the fewest that hold one within 0.5 ps of the slowest at every
   such point are swept, and each point takes the slowest of them. `lib` writes the tables
   (lu_table_template, timing groups with related_pin, timing_type, timing_sense, cell_rise,
   cell_fall, rise_transition, fall_transition) and max_capacitance from the grid's last load.
   `check` unseen-points reads each written table back and compares it, as OpenSTA interpolates it
   (`nldm.interpolate`, held to OpenSTA's own lookup by tests/test_nldm.py), with arc.sp run at six
   points the table never saw, in every side state, the slowest taken: the middle of the first load
   interval at the first, the middle and the last slew interval, the middle of the last interval in
   both axes, and two interior cells. The bound is signoff's for arcs, 5% or 2 ps. The clear and
   preset arcs, setup, hold, recovery, removal and pulse width are not written (signoff/pending).
9. `check` timed-path (an accuracy gate; path.py, sta/timed_path.tcl, data/decks/path.sp) maps
   tests/cases/regs.v onto the corner's written cells (merged as `make lib` merges them) with
   synth/map_regs.ys and times, in OpenSTA, the path from the rising edge of clk through
   sg13g2_dfrbpq_1 CLK to Q and the open latch sg13g2_dlhq_1's D to Q to the port q_lat (clock slew
   0.15 ns, 0.05 pF on q_lat, 0.02 pF on the other outputs: off the tables' grids). ngspice runs the
   same mapped netlist of the kit's subckts with the same loads; the two arrivals at q_lat agree
   within 10% (spec/bounds.toml [timed_path]). tests/test_path.py adds up the two table delays
   at that point against OpenSTA's arrival (0.5 ps), and the same sum with cell_fall misses.
10. synth/map_regs.ys maps tests/cases/regs.v with Yosys dfflibmap on the merged library: the
   flip-flops with an asynchronous active-low reset become sg13g2_dfrbpq_1, the latch open on high
   sg13g2_dlhq_1, the latch open on low with a reset sg13g2_dllrq_1 (tests/test_dfflibmap.py).
   dfflibmap uses no cell for a flip-flop with asynchronous set and reset: it skips sg13g2_sdfbbp_1,
   whose next_state is the scan mux ("Inference failed on expression '(SCE&SCD)|(!SCE&D)' in
   next_state attribute of cell 'sg13g2_sdfbbp_1' because it does not contain ff output 'IQ'").

Figures of the last check run: reports/check_tt_1p20V_25C.md (it names the run that made it).

## Documents

- doc/review.md: the review table, one row per finding of "Design review of the plan", with the
  test or run that covers it.
- doc/design_review.rst: the cases of "Cases from a second review of the plan" that held.
