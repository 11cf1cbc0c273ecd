# Review table

One row per finding of the design review of the plan ("Design review of the plan", findings 1 to 10,
and findings 11 to 15 of its second round).
Each row gives the failing case, what covers it here, and the state. Test names are pytest node names
under tests/.

| # | finding | failing case | what covers it | state |
|---|---|---|---|---|
| 1 | the settle tail is an artefact and not settled | sg13g2_dlhq_1 `!D&!GATE&Q`: `.op` 264.5 pA, 200 ns tail +27%; trapezoidal tails swing by 1.15 uA | the settle deck runs `method=gear` and holds at least 5 us, with the step free to grow (tmax hold/100); tails are trapezoid means; `measure.tail` adds the extrapolated drift to the two-tenths rule (test_measure.py tail tests); doubling: test_second_sim.py::test_settling_rule_doubles_a_short_hold; `inputleaksheet check` op-vs-tran on all 18 states (reports/check_tt_1p20V_25C.md) | built |
| 2 | PSP op variables have the opposite sign on PMOS | XP7 of sg13g2_dlhq_1: zero-volt source -17.65 pA, igs+igd+igb +17.65 pA | the rewritten copy (`netlist.probed_copy`) puts zero-volt sources on every gate, drain and bulk; the bank `.op` saves PSP's igs, igd, igb of every transistor, and `sim.transistors` multiplies their sum by the card's `type` read from the model file (`kit.device_models`, test_kit.py card tests); test_netlist.py::test_psp_gate_current_times_type_against_the_zero_volt_source (XP7 of sg13g2_dlhq_1 in `!D&GATE&!Q`: zero-volt -17.65 pA, igs+igd+igb +17.65 pA, times type -17.65 pA; XN0: +20.23 pA, no flip); `inputleaksheet check` gate-model on all 516 transistor-states of the two cells (reports/check_tt_1p20V_25C.md) | built |
| 3 | the I_max/I_min swap cannot fail a C_tun test | sg13g2_dlhq_1 D: +14.35 pA and -13.44 pA give one C_tun either way | `measure.pin_gate` reports I_max and I_min with their states; tests/test_ctun.py asserts I_max >= I_min, both values and both states on unequal currents in both orders, and C_tun against the formula written out (0.718 zF for dlhq_1 D); the imax_imin fault (tests/faults/imax_imin.patch) fails 11 of its tests in signoff's faults item | built |
| 4 | two shipped Liberty files per process and temperature | `--corner mos_ff --temp -40` with no `--vdd` picks fast_1p65V_m40C | `kit.shipped_liberty` takes exactly one file by process word, voltage and temperature; `kit.core_voltage` is the lower voltage of the process word; test_kit.py::test_ff_1p32V_maps_to_fast_1p32V_not_1p65V, test_two_matching_liberty_files_fail, test_no_shipped_liberty_for_the_corner_fails, test_core_voltage_is_the_lower_whatever_the_file_order | built |
| 5 | the written gate currents are checked by nothing | a `gate_leakage` in pA under `current_unit : "1uA"` is off by 10^6 | `liberty.cell_group` writes `leakage_current` groups in the header's current unit; test_liberty.py reads each `pg_current` and `gate_leakage` back in A; `inputleaksheet check` replay reads every written `leakage_power`, `pg_current` and `gate_leakage` back, scaled by the header's units, against a settled replay of its `when` on the kit's subckt as shipped (the settle deck of the state it names; since the four-cell issue there is no separate replay template): test_replay.py (passes as written; fails on two `when` strings exchanged and on one gate_leakage 1000 times too large); the gate_leakage_units and channel_length faults fail check replay, and the leakage_units fault fails check kit-leakage, in signoff's faults item | built |
| 6 | concurrent runs and a stale cache | two runs on one key share build/runs/<key>/; the key missed model files, .spiceinit and OSDI binaries | run.py: one folder per attempt, a lock per key, publication by `os.link`, the key over the deck, every file it reads and `ngspice -v`, a cache hit read back and checked; test_run.py::test_key_follows_each_kit_file, test_two_runs_of_one_deck_at_once, test_first_writer_wins, test_garbled_cache_entry_is_evicted_and_run_again, test_cache_entry_without_a_needed_vector_is_run_again | built |
| 7 | every side state at every grid point is too dear | 3,430 transients on 7x7 | timing tables are not built; the slowest side state at a table's corners and centre comes with them | not built (pending: project:lib:clock-to-q) |
| 8 | CI over its budget | sim and check 27 min, signoff 10, the units fault through signoff arcs 7 | the leakage_units fault re-writes Liberty from the results store and runs `inputleaksheet check --only kit-leakage` (seconds, no ngspice); CI builds tt only; CI time is measured in each issue's closing note | built for this issue's scope |
| 9 | pin capacitance on every pin, edge and side state | 630 runs, 660 core-seconds at a 20 ps step; tmax 200 ps moved C(D) of sdfbbp_1 by -2.9% | the pin-capacitance deck (src/inputleaksheet/data/decks/pincap.sp): rise and fall in one run; side states whose ramp switches an output are not run (`CellFunction.side_states`, test_cells.py side-state tests); the step is 5 ps: test_second_sim.py::test_pincap_step (5 ps against 1.25 ps moves C by 0.53% at most; 20 ps moves it by 1.63%) | built |
| 10 | no bound on a stuck run | a stalled run holds CI to its 120-minute limit with no deck named | run.py `HANG_GUARD_S` (1800 s) fails the run with its folder; test_run.py::test_hang_guard_fails_a_stuck_run_with_its_folder | built |
| 11 | settling on nodes needs a longer first hold | sg13g2_dlhq_1 `!D&!GATE&!Q` at tt: the 5 us tail 3.8% below the `.op` (332.5 pW) while net4 still drifts; the 200 ns doubling test fails under the node rule (net9 at 3.2 us) | `measure.settling` holds the power and every saved node to the rule, a node's drift against VDD (test_measure.py::test_node_that_drifts_while_the_power_is_flat_is_not_settled, test_node_drift_just_inside_and_just_past_the_bound, test_settling_names_the_node_that_drifts_most_in_either_order); the first hold is 320 us (`decks.FIRST_HOLD_S`) and 4 doublings reach 5.12 ms: test_settle_holds.py settles all 18 states of both cells at tt, ss and ff (the longest need: 1280 us, five states at ff -40 C, 1.32 V); test_second_sim.py::test_settled_tail_holds_on_a_longer_hold (that state's 320 us tail equals a 5.12 ms tail, 332.489 pW); test_second_sim.py::test_settling_rule_doubles_a_short_hold re-based to start at 400 ns (4 doublings to 6.4 us) | built |
| 12 | the four-cell budget was twice the plan's | "a third of 60 minutes on 2 cores" is 40 core-minutes for tt alone; measured here before the repair: the first `sim` of the four new cells (357 decks, the other two cells from the cache) took 1824 s CPU, with pin capacitance after each state's sequence and a 20 ns lead (about 5 s a deck on sg13g2_sdfbbp_1) and one 80-state bank .op of 70.8 s | the pin-capacitance deck starts from the side state's `.op`, its nodes set to the end of its settle run, 0.3 ns before the first ramp (`decks.pincap`; test_second_sim.py::test_pincap_lead_from_the_op_does_not_move_c, ::test_pincap_window_settles_the_charge, ::test_pincap_step); a bank deck holds at most 16 states (`decks.BANK_STATES`); check replay runs the settle deck of each written `when`, which the cache of `sim` holds (test_cli.py::test_lib_then_check_passes_and_reports: no deck runs); `sim` prints the decks and CPU seconds of each kind (`Runner.cpu_lines`, test_run.py::test_cpu_tally_counts_the_process_cpu_of_fresh_runs, ::test_cpu_tally_is_cpu_not_wall_time). Cold `sim` of the six cells at tt at commit 27f2333, before the timing arcs, 399 decks (132 settle, 10 bank, 257 pin capacitance; the gate currents come from the bank .op, no deck of their own; the 132 replays from the cache): `taskset -c 0,1 inputleaksheet sim ... -j 2`: 222.6 s wall (bound 300 s), 425.9 s CPU in ngspice (settle 57.0, bank 18.3, pincap 350.6; bound 600 s); on 8 cores: 63.4 s wall, 464.4 s CPU. The two runs wrote equal results (leakage, C and C_tun compared exactly). With the arcs (commit f580a27, 601 decks): `taskset -c 0,1`: 386.0 s wall; settle 71.2, bank 20.9, pincap 310.7 s CPU (402.8 s, bound 600 s), arc 339.9 s | built |
| 13 | the arc set grew without a budget | clock-to-Q, Q_N, reset, set and latch D-to-Q tables over six cells: 32 output-edge sweeps of 49 points, about 39 core-minutes at tt | the arcs written (`CellFunction.arcs`, test_arcs.py::test_arcs_of_the_six_cells): flip-flops CLK to Q and Q_N (rising_edge), latches the enable to Q (rising_edge; falling_edge for GATE_N) and D to Q (combinational, the timed path's arc): 22 output-edge sweeps of 56 points (70 for the two Q_N fall tables of finding 14). The clear and preset arcs stand on signoff/pending as project:omitted:clear-arcs (9 sweeps) and project:omitted:preset-arcs (4). The decks and CPU of the arcs of a cold `sim` are counted in the closing note of the issue that built them, against 10 core-minutes | built |
| 14 | the unseen points missed the worst interval | worst interpolation error 4.2% (0.84 of the bound) in the first load interval, which the draft's points never visited | `inputleaksheet check` unseen-points (an accuracy gate): six points a table (`nldm.unseen_points`: the middle of the first load interval at the first, the middle and the last slew interval, the middle of the last interval in both axes, two interior cells), each run in every side state of the table and the slowest taken, against the written table read back and interpolated as OpenSTA does (`nldm.interpolate`; test_nldm.py holds it to OpenSTA 3.1.0's `report_dcalc` at six points, inside and outside the grid, to 1e-5 ns); bound 5% or 2 ps, signoff's arc limits. Measured here: with the kit's 7x7 grid the Q_N fall tables of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 missed at 1.60 of the bound (transition at 0.0576 ns, 0.0122 pF: table 66.4 ps, ngspice 72.1 ps); with the midpoint of the first load interval added to every table, still 1.11; with three points in that interval for those two tables (data/cells/grids.toml) the worst of the 264 figures is 0.73 of the bound (sg13g2_sdfbbp_1 CLK to Q_N fall transition, 0.0576 ns, 0.0066 pF), in the check report of `make run` (reports/check_tt_1p20V_25C.md). Interpolation tests: test_nldm.py (off the grid in both axes, the last interval, a table whose corners all differ, a garbled table) | built |
| 15 | one side state per table dropped the plan's rule | sg13g2_sdfbbp_1 CLK to Q has four side states; if the corner winners differ, a table swept in one is too fast elsewhere | `sim.TablePlan`: every side state runs at the table's four corners and centre; the fewest that hold one within 0.5 ps (`decks.ARC_TIE_S`) of the slowest at every such point are swept, and each point takes the slowest swept one (test_arcs.py::test_the_slowest_side_state_is_swept_in_either_order, ::test_side_states_within_the_tie_are_one_and_beyond_it_both, ::test_each_point_takes_the_slowest_swept_side_state). Measured here: the four side states of each sdfbbp_1 table lie within 0.140 ps of each other at those points (the records' probes), so one is swept a table; unseen-points runs all four at each unseen point and takes the slowest. `inputleaksheet arcs CELL` names each table's side states, the swept ones and the slowest at some point | built |

Figures in this table come from the tests named in it, run with `make test`, and from the check
report named in row 1. The figures of the failing cases are the review's own measurements, quoted from
"Design review of the plan", but where a row says they were measured here.
