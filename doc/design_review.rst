Design review
=============

Each row below is a case in which inputleaksheet, as planned or as built, would give a wrong result or
miss a check. Rows 1 to 19, 21 and 22 are the findings of "Design review of the plan" (its first round,
"Second round", "Third round" and "Fourth round"). C1 to C3 are the cases of "Cases from a second review of the plan", P1
is the settling charge found in the pin capacitance, and F1 and F2 are the two failures of a run of
the tt-only code at ss and ff, made before the corners were built. Severity is high when the case puts a wrong
figure into the written Liberty or the check report or turns CI red, medium when it costs run time or
lets a check miss, and low when it touches only wording or reporting.

Tests are named as file::test under tests/, and a name that starts with :: is in the file named before
it. *Run a6144ac* is ``make test`` on commit a6144ac (tt alone). *Run 279fc6f* is the ``make run`` of
the three corners whose samples and check reports were committed in 279fc6f.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - row
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - The settle tail is a simulator artefact: sg13g2_dlhq_1 ``!D&!GATE&Q`` reads 27% above its
       ``.op`` after 200 ns, and the trapezoidal tail of sg13g2_dfrbp_1 swings by 1.15 uA.
     - high
     - Gear integration, a hold of at least 5 us, time-weighted tail means, and the extrapolated drift
       added to the two-tenths rule (``measure.tail``).
     - test_measure.py tail tests; test_second_sim.py::test_settling_rule_doubles_a_short_hold; check
       op-vs-tran on 132 states (run a6144ac)
   * - 2
     - PSP reports gate current in the n-type sense, so a PMOS reads with the wrong sign (XP7 of
       sg13g2_dlhq_1: -17.65 pA at a zero-volt source, +17.65 pA from igs+igd+igb).
     - high
     - ``sim.transistors`` multiplies by the card's ``type`` from the model file
       (``kit.device_models``). The rewritten copy puts zero-volt sources on every gate, drain and bulk.
     - test_netlist.py::test_psp_gate_current_times_type_against_the_zero_volt_source; test_kit.py card
       tests; check gate-model on 5348 transistor-states (run a6144ac)
   * - 3
     - I_max and I_min exchanged cannot fail a C_tun test, since C_tun is symmetric (sg13g2_dlhq_1 D:
       +14.35 pA and -13.44 pA).
     - medium
     - ``measure.pin_gate`` reports both with their states. Tests assert I_max >= I_min, the values and
       the states in both orders, and C_tun against the formula written out (0.718 zF for dlhq_1 D).
     - test_ctun.py::test_ctun_imax_imin_unequal_currents_in_both_orders,
       ::test_ctun_same_in_both_orders_and_equal_to_the_written_out_figure; fault imax_imin in
       signoff's faults item
   * - 4
     - Two shipped Liberty files per process and temperature: ``--corner mos_ff --temp -40`` without
       ``--vdd`` can pick fast_1p65V_m40C.
     - high
     - ``kit.shipped_liberty`` takes exactly one file by process word, voltage and temperature.
       ``kit.core_voltage`` is the lower voltage.
     - test_kit.py::test_ff_1p32V_maps_to_fast_1p32V_not_1p65V, ::test_two_matching_liberty_files_fail,
       ::test_no_shipped_liberty_for_the_corner_fails,
       ::test_core_voltage_is_the_lower_whatever_the_file_order
   * - 5
     - Nothing reads the written gate currents back: a ``gate_leakage`` in pA under
       ``current_unit : "1uA"`` is off by 10^6.
     - high
     - check replay reads every written ``leakage_power``, ``pg_current`` and ``gate_leakage`` back in
       the header's units against a replay of its ``when`` on the kit's subckt as shipped.
     - test_replay.py; test_liberty.py::test_leakage_current_follows_the_headers_current_unit; faults
       gate_leakage_units, channel_length and when_swap (check replay) and leakage_units (check
       kit-leakage)
   * - 6
     - Two runs of one deck share a folder, and the cache key misses the model files, .spiceinit and the
       OSDI binaries.
     - high
     - One folder per attempt, a lock per key, publication by ``os.link``, a key over the deck, every
       file it reads and ``ngspice -v``, and a cache hit read back and checked.
     - test_run.py::test_key_follows_each_kit_file, ::test_two_runs_of_one_deck_at_once,
       ::test_first_writer_wins, ::test_garbled_cache_entry_is_evicted_and_run_again,
       ::test_cache_entry_without_a_needed_vector_is_run_again
   * - 7
     - Every side state at every grid point costs 3,430 transients on a 7x7 table.
     - medium
     - ``sim.TablePlan`` runs each side state at the table's corners and centre and sweeps only the
       slowest (row 15).
     - test_arcs.py::test_the_slowest_side_state_is_swept_in_either_order
   * - 8
     - CI over its budget: sim and check 27 min, signoff about 10, the units fault through signoff arcs
       about 7.
     - medium
     - The leakage_units fault re-writes Liberty from the results store and runs ``check --only
       kit-leakage`` without ngspice. CI builds tt only.
     - fault leakage_units; pending rows inputleaksheet:liberty:ss/present and ff/present
   * - 9
     - Pin capacitance on every pin, edge and side state: 630 runs, 660 core-seconds at a 20 ps step.
       tmax 200 ps moved C(D) of sdfbbp_1 by -2.9%.
     - medium
     - Rise and fall in one run, no side state whose ramp switches an output, and the coarsest step
       within 1% of one four times finer (5 ps at the first slew).
     - test_cells.py::test_side_state_counts_of_the_six_cells (257 side states);
       test_second_sim.py::test_pincap_step (dlhq_1 GATE: 5 ps is within 0.197% of 1.25 ps, 20 ps is
       1.90% off 5 ps)
   * - 10
     - A stuck run holds CI to its 120-minute limit with no deck named.
     - medium
     - ``HANG_GUARD_S`` (1800 s) in run.py fails the run with its folder.
     - test_run.py::test_hang_guard_fails_a_stuck_run_with_its_folder
   * - 11
     - Settling on the nodes needs a longer first hold: net4 of sg13g2_dlhq_1 in ``!D&!GATE&!Q``
       settles only at 80 us at tt and near 1.3 ms at ff -40 C, and a 200 ns hold doubled four times
       ends at 3.2 us while net9 still moves.
     - high
     - ``measure.settling`` holds the power and every saved node to the rule, a node's drift against
       VDD. The first hold is 320 us (``decks.FIRST_HOLD_S``), so four doublings reach 5.12 ms.
     - test_measure.py::test_node_that_drifts_while_the_power_is_flat_is_not_settled,
       ::test_node_drift_just_inside_and_just_past_the_bound,
       ::test_settling_names_the_node_that_drifts_most_in_either_order; test_settle_holds.py (six cells at tt,
       ss, ff); test_second_sim.py::test_settled_tail_holds_on_a_longer_hold
   * - 12
     - The four-cell budget was twice the plan's: 40 core-minutes for tt alone.
     - medium
     - Pincap from the side state's ``.op``, banks of at most 16 states, replay from the cache of
       ``sim``, and CPU printed per deck kind. Cold ``sim`` of the six cells on two cores
       (``taskset -c 0,1``, the code of 279fc6f): tt 440 s wall for 601 decks, ss 450 s for 654, ff 438 s
       for 656.
     - test_second_sim.py::test_pincap_lead_from_the_op_does_not_move_c,
       ::test_pincap_window_settles_the_charge; test_cli.py::test_lib_then_check_passes_and_reports
       (no deck runs); test_run.py::test_cpu_tally_counts_the_process_cpu_of_fresh_runs,
       ::test_cpu_tally_is_cpu_not_wall_time
   * - 13
     - The arc set grew without a budget: 32 output-edge sweeps of 49 points, about 39 core-minutes at
       tt.
     - medium
     - 22 output-edge sweeps of 56 points (70 for the two Q_N fall tables). The 13 clear, preset and
       release sweeps came later with their own count of decks and CPU (doc/method.rst).
     - test_arcs.py::test_arcs_of_the_six_cells; test_async_arcs.py::test_asynchronous_tables_of_the_six_cells
   * - 14
     - The unseen points miss the first load interval, where the worst error lies (4.2%, 0.84 of the
       bound). Measured in the project on the kit's grid, the Q_N fall tables of sg13g2_dfrbp_1 and
       sg13g2_dfrbp_2 missed at 1.60 of the bound.
     - high
     - Six unseen points a table, three of them in the first load interval, and three grid points in
       that interval for those two tables (data/cells/grids.toml).
     - check unseen-points, worst 0.73 of the bound over 264 figures (run a6144ac);
       test_nldm.py::test_unseen_points_on_the_kit_grid, ::test_sta_looks_up_like_interpolate
   * - 15
     - One side state per table: sg13g2_sdfbbp_1 CLK to Q has four, and a table swept in one can be too
       fast in another.
     - high
     - The fewest side states within 0.5 ps (``decks.ARC_TIE_S``) of the slowest at the corners and
       centre are swept, and each point takes the slowest. Unseen points run every side state.
     - test_arcs.py::test_the_slowest_side_state_is_swept_in_either_order,
       ::test_side_states_within_the_tie_are_one_and_beyond_it_both,
       ::test_each_point_takes_the_slowest_swept_side_state
   * - 16
     - Three slews at a 5 ps step triple the pincap budget (sg13g2_dfrbp_1 CLK: 2.24 s to 4.82 s a
       deck).
     - medium
     - The middle and last slews step at their ramp over 50 (10.98 ps and 83.58 ps). Pincap of a cold
       tt run costs 1.71 times as much: 258.6 s CPU for 257 decks (``make run`` of adf20b2) against
       443.1 s for 257 decks (the clean-clone CI run of d4afc3d).
     - test_second_sim.py::test_pincap_step_at_the_last_slew (dlhq_1 GATE rise at 2.5074 ns: 3.1601,
       3.2048 and 3.2237 fF at ramp/12, /50 and /200)
   * - 17
     - A cell left out of a corner's library and listed on pending would make the datasheet's
       ``sheet`` fail.
     - high
     - ``sheet`` takes each corner's released cells from the written Liberty. A cell missing there gets a
       column saying it is not released at that corner and quoting its pending row, with no figures,
       and ``sheet`` exits 0. A cell missing with no row naming it fails with one line.
     - test_sheet.py::test_a_cell_left_out_at_a_corner_gets_a_column_that_quotes_its_pending_row
   * - 18
     - OpenSTA applies the capacitance range, not ``capacitance``, and the guide did not say so.
     - low
     - The user guide says which figure OpenSTA applies. ``pins`` and the check report print the range
       and the post-ramp charge beside C. The datasheet part waits for the datasheet (row 17).
     - test_flow.py::test_opensta_applies_the_written_capacitance_range (20 pins);
       test_path.py::test_sum_of_the_table_delays_is_openstas_arrival
   * - 19
     - A corner without a shipped Liberty (mos_sf, mos_fs) would borrow the typical header.
     - high
     - The corners are those the kit ships a Liberty for. ``sim`` refuses any other before the first
       deck, naming the corners.
     - test_cli.py::test_sim_at_a_corner_without_a_shipped_liberty_fails_before_any_deck;
       test_kit.py::test_shipped_corners_are_those_of_the_liberty_files,
       ::test_no_shipped_liberty_for_the_corner_fails
   * - 21
     - Some pulse-width side states can never pass: sg13g2_dllrq_1 RESET_B low with GATE_N low and D
       high (Q goes to 80 nV, then follows D back after the release) and sg13g2_sdfbbp_1 SET_B low with
       RESET_B low (clear takes over when SET_B returns). The slowest-side-state rule of the arcs would
       pick them, and no width would pass.
     - high
     - The side states of a pulse come from the function (``CellFunction.pulse_side_states``): those
       after which the stored bit differs from the one before, so the forced value is still held once
       the pin returns. The search widens to a 10 ns ceiling and fails there.
     - test_pulse.py::test_a_pulse_whose_value_is_lost_when_the_pin_returns_has_no_side_state,
       ::test_a_search_in_an_excluded_side_state_would_fail (each fails at the 10 ns ceiling)
   * - 22
     - Fifteen separate ngspice runs a search (0.62 to 0.78 s each, models loaded each time) would put
       the searches of the constraint and pulse-width tables past CI's bound.
     - medium
     - A whole search runs in one ngspice process driven through the pipe mode (``run.Session``): the
       models are loaded once and each evaluation is an ``alter`` of the PWL points, a ``tran`` and a
       ``write``. Seeds come from the neighbouring points, and the record is cached under its key. The
       ``.op`` stays, because ``.ic`` with ``uic`` is not usable with the OSDI models (Method, "Pulse
       widths"). The constraint tables still cost too much for CI's bound and are not built yet
       (signoff/pending).
     - test_search_run.py (a stand-in ngspice: cached records, an error line, a process that ends, a
       missing vector, a garbled raw file, the hang guard, a search that does not close);
       test_search.py (the bisection without ngspice)
   * - C1
     - CI cannot hold six cells at three corners: about 20 core-minutes of sim and 10 minutes of signoff
       a corner exceed the 60-minute bound.
     - medium
     - CI builds and checks the six cells at tt, ss and ff, signoff included. Repeated work is cut, never
       a check or a corner: the settle holds are read from the results instead of settling again, and
       pytest runs on every core.
     - the clean-clone CI run of 84b425f: 10 min 24 s on 8 cores, ``SIGNOFF PASS`` (bound 60 min)
   * - C2
     - A bank ``.op`` can solve an instance to the wrong stored bit, and still report success (with
       ``.options noopiter``, sg13g2_dlhq_1 ``!D&!GATE&Q`` flips to Q=0 at 1.20 V).
     - high
     - ``sim.bank_rows`` fails the cell when an instance's outputs, or a node that sat within 10% of a
       rail after its settle run, sit further than 10% of VDD from that rail. Nodesets scale with VDD. A
       variation sample keeps the same check at its own VDD and fails the study, named with its draw and
       state (``vary.run_sample``); no sample is dropped.
     - test_second_sim.py::test_bank_that_leaves_its_rails_fails;
       test_vary.py::test_a_sample_with_an_instance_off_its_rails_fails_naming_sample_and_state
   * - C3
     - The two-tenths rule can pass a drifting tail: sg13g2_dlhq_1 ``D&GATE&Q`` at ff -40 C, 1.32 V,
       5 us tail 1.73% above its ``.op`` with the tenths within 0.24%.
     - high
     - ``measure.tail`` also requires the extrapolated drift under 1%. A drift that does not slow is
       never settled unless a tenth moves by less than the decks' reltol of 1e-4.
     - test_measure.py::test_second_review_case_3_is_not_settled,
       ::test_slow_decay_with_drift_far_above_the_bound_is_not_settled,
       ::test_linear_drift_is_not_settled_above_the_decks_reltol;
       test_second_sim.py::test_settled_tail_at_ff_m40_against_its_op,
       ::test_settling_rule_doubles_a_short_hold (from 400 ns to 6.4 us, 667.843 pW against an ``.op``
       of 666.274 pW)
   * - F1
     - The arc window is too short at ss: the window ended 1 ns plus 10 ns a pF after the ramp, and a
       rising output at 0.3 pF needs about 12.3 ns a pF there (sg13g2_dfrbp_1 CLK to Q ended at
       1.0385 V, not within 2% of 1.08 V; 43 transients failed ``sim`` in a run of the landed code).
     - high
     - ``sim.arc_points`` doubles the window after the ramp until every load's output ends within 2% of
       its rail, at most three times (``decks.ARC_WINDOW_DOUBLINGS``), and fails with the loads and
       voltages otherwise. The 2% stays. In run 279fc6f 53 of 255 ss arc decks ran a second time at 8 ns.
     - test_arc_step.py::test_a_window_the_output_misses_is_doubled; check unseen-points at ss
       (run 279fc6f)
   * - F2
     - An infinite figure reaches the results store at ff: ``measure.tail`` gave an infinite drift to
       come when a drift does not slow, ``settle_state`` kept it in the history of the doubled hold, and
       the store refused the record (17 figures in 11 states of five cells).
     - high
     - A drift that does not slow has no extrapolated figure: ``Tail.remaining`` is None, its record says
       "not slowing", and the hold is doubled. A doubled hold's progress line names its hold.
     - test_measure.py::test_a_hold_whose_drift_does_not_slow_is_doubled_and_kept_in_finite_figures,
       ::test_accelerating_drift_is_not_settled; test_settle_holds.py at ff (run 279fc6f: 97 states at
       320 us, 15 at 640 us, 20 at 1280 us)
   * - P1
     - The settling charge was counted as pin capacitance. C held the ramp and 2 ns after it, so
       sg13g2_dfrbp_1 CLK read 3.7317 fF (rise) against 2.6718 fF from a small-signal ``.ac``, and
       kit-capacitance stood at a median of 20.9% (check report at adf20b2).
     - high
     - C is the charge while the ramp runs. The post-ramp charge is kept beside it. dfrbp_1 CLK rise
       now reads 2.7979 fF and the median is 12.0% (run a6144ac).
     - test_second_sim.py::test_pin_capacitance_against_ac_at_the_two_levels,
       ::test_full_swing_charge_against_ac_charge;
       test_measure.py::test_pin_charge_window_ends_at_the_ramps_end; fault settling_charge

Figures of the failing cases in rows 1 to 19, 21 and 22 are the review's own, quoted from "Design review of the
plan", except where a row says they were measured in the project. Those of C1 come from the plan's own
estimates, and those of C2 and C3 from one-off probe decks run on 2026-12-19 outside the test suite,
whose decks are not in the repository. The figures of P1's failing case, the C_tun of row 3, the step
figures of rows 9 and 16 and the figures of C3's last test are printed by the tests named beside them.
Every other figure names its run.
