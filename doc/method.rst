Method
======

Every figure in a written Liberty file is measured by ngspice on the kit's own pre-layout netlists,
which carry no layout parasitics, in the steps below, at each corner of the handoff (tt_1p20V_25C,
ss_1p08V_125C, ff_1p32V_m40C). A corner is
read once into one record (``decks.Corner``): its .LIB section, VDD and temperature, the shipped Liberty
it maps to with that file's units, thresholds and table grids, and its model cards and PSP statement.
Figures marked *run a6144ac* come from ``make test`` on commit a6144ac (tt alone), those marked *run
279fc6f* from the ``make run`` of the three corners whose samples and reports were committed in 279fc6f,
and those marked *run 18552b6* from the ``make run`` whose samples and reports are committed now.

1. Cell functions and states
----------------------------

src/inputleaksheet/data/cells/sg13g2.toml holds each cell's function as a Liberty ff or latch group.
``cells.py`` enumerates the input-and-stored states and builds an initialising sequence for each. The
scan flop sg13g2_sdfbbp_1 has the scan mux as next_state and clear_preset_var1 H, clear_preset_var2 L,
so with RESET_B and SET_B both low it settles at Q high and Q_N low (tests/test_four_cells.py prints
those 16 states). Its Liberty cell carries a ``test_cell``.

2. Settling
-----------

The settle deck (settle.sp) runs a state's sequence on the kit's subckt as shipped, holds the final
vector with gear integration and takes time-weighted tail means. The first hold is 320 us, above the
5 us minimum of spec/bounds.toml. A tail is settled when the power and every saved node meet the rule
of spec/bounds.toml [settle]. The last two tenths must agree within 1%, and the drift still to come,
extrapolated, must be under 1% too, a node's drift being measured against VDD. An unsettled hold is
doubled, at most four times, and a state still unsettled fails with its figures. A drift that does not
slow down has no extrapolated figure: the hold's record says "not slowing" and the hold is doubled. In
run 279fc6f every state settled in its first 320 us hold at tt and ss, and at ff 35 of 132 needed one or
two doublings (15 at 640 us, 20 at 1280 us). tests/test_settle_holds.py reads and prints these holds
from the results of ``make run``.

3. The bank ``.op``
-------------------

The bank deck (bank_op.sp) holds up to 16 states of a cell as separate instances, with ``.nodeset``
from their settle runs, and solves one ``.op``. sg13g2_sdfbbp_1's bank deck run alone with
``ngspice -b`` at tt took 70.8 s CPU for 80 states and 3.66 s for 16. Every instance must keep the
rails its settle run held (outputs and storage nodes within 10% of VDD), or the cell fails with the
voltages seen.

The instances use a rewritten copy of the cell (``netlist.py``), the kit's subckt with zero-volt
sources VG\_, VD\_ and VB\_ in series with each transistor's gate, drain and bulk.
tests/test_netlist.py holds every state's ``.op`` through the copy to the ``.op`` through the kit's
subckt. The ``.op`` gives each input's current I_pin(s), each transistor's terminal currents and power
p_i(s), and PSP's igs, igd and igb times the card's ``type``, because PSP reports them in the n-type
sense. The dominant transistor of a state has the largest p_i.

4. Gate current and C_tun
-------------------------

Per input (``measure.pin_gate``), I_tun is the mean of \|I_pin(s)\| over the states, and I_max and
I_min come with their states. C_tun = \|I_max - I_min\| / VDD * t_r, with t_r the 31 ps
ramp of step 5. Over the 20 inputs C_tun was 0.403 to 1.67 zF (``inputleaksheet pins`` on the
build whose check report was committed at 27f2333), against C of 1.15 to 4.67 fF (run a6144ac).

5. Pin capacitance
------------------

The pincap deck (pincap.sp) ramps the input up and down from a side state's ``.op``, at the first
(0.0186 ns), middle (0.3294 ns) and last (2.5074 ns) slew of the kit's delay tables. It runs the 257
side states whose ramp switches no output. C_rise and C_fall are the charge delivered during the first
slew's 31 ps ramp, less the baseline, over VDD, averaged over the side states. The later charge is
kept apart as the post-ramp charge. The ranges span the side states and slews. The step is 5 ps at
the first slew and the ramp over 50 at the others.

6. Runs and the cache
---------------------

The runner keys each deck by sha256 of its text, every file it reads and ``ngspice -v``. It runs the
deck in its own folder under build/runs, with ``strict_errorhandling`` set before parsing, checks the
log for errors, publishes the raw file into build/cache and removes the folder. A failed run keeps its
folder. Every raw file is read back with its data checked (time starts at 0, rises strictly and ends
at the stop time, every value finite), and a cache entry that fails is evicted and run again.

A deck whose raw file is in the cache is read back in the command's own thread, so a warm run does
not wait on the workers. Any other deck takes a lock on its key (build/runs/KEY.lock) for the whole
attempt, and the lock file is removed when the attempt ends. A process that waited on a lock file that
has since been removed takes the new one instead, so two attempts cannot hold one key at once.
Publishing is still an exclusive link, so the first writer keeps the cache entry.

The grids of the kit's timing tables and the templates they name are parsed from the shipped Liberty
once and kept in build/kit, under the sha256 of that file, with a checksum of their own. A changed
file has a new key and is parsed again, and an entry that fails its checksum or its shape is parsed
again from the kit and written anew.

7. Liberty and the checks
-------------------------

``lib`` writes all files of a corner or none. Each state gets a ``leakage_power`` and a
``leakage_current`` group with ``pg_current`` for VDD and VSS and a ``gate_leakage`` per input, in
the header's current unit, currents into the cell positive. ``check`` reads the files back, scaled by
their units, and compares them with the settle tails, with a replay of each ``when`` (the settle deck
of its state, on the kit's subckt) and with the kit's tables. Each ``when`` is read once into its
truth table over the cell's pins, so any spelling matches its state. A kit string over other pins
matches only when it does not depend on them.

8. Timing arcs
--------------

Flip-flops get CLK to Q and Q_N (rising_edge), latches the enable to Q and D to Q while transparent
(combinational). Each grid is the shipped table's, with the midpoint of the first load interval added
(three points for the eight tables listed in data/cells/grids.toml, each with the miss that put it there).
The arc deck (arc.sp) starts from the side state's ``.op``, drives the related pin with a ramp whose
20-80% time is the index value, and runs one transient a load. The window after the ramp starts at
1 ns plus 10 ns a pF of the largest load. When an output has not reached within 2% of its rail at the
end, the window is doubled and the deck run again, at most three times (at ss, rising outputs at 0.3 pF
need about 12.3 ns a pF: 53 of 255 arc decks ran twice in run 279fc6f). Delay is measured 50% to 50% and
transition 20% to 80%. ``reltol=1e-4 trtol=0.1 method=gear`` stays within 1% or 0.5 ps of a step four
times finer at the table's extremes (tests/test_arc_step.py, where ``trtol=0.4`` misses).

Each side state runs at the table's four corners and centre. The fewest that hold, at each of those
points, one within 0.5 ps of the greatest delay and one within 0.5 ps of the greatest transition are
swept. Each point of a delay table takes the greatest delay of them, and each point of a transition
table the greatest transition, whichever side state it comes from. Where the delays of two side states
cross, the slower one's transition jumps (on sg13g2_dfrbp_2 RESET_B to Q_N at ss, from 58.3 ps to
37.7 ps at 1 fF between the slews 0.3294 ns and 0.6408 ns in run 82eb482), and a table that followed
the slowest state's transition could not be interpolated across it. The unseen-points check compares
each table, interpolated as OpenSTA does (``nldm.interpolate``, held to OpenSTA by tests/test_nldm.py),
with arc.sp at six points the grid never saw, in every side state, the greatest delay and the greatest
transition at each point. The constraints are not written (signoff/pending).

Asynchronous arcs
~~~~~~~~~~~~~~~~~

Every edge of RESET_B or SET_B that moves an output gets a table, found from the cell's function as
the clock's are. Liberty groups an asynchronous edge by the output's edge: the output's fall is a
``clear`` group with cell_fall and fall_transition, its rise a ``preset`` group with cell_rise and
rise_transition. The timing_sense is positive_unate where the pin moves as the output does. The side
states, the probes, the sweep, the grid and the unseen-points check are those of the clock arcs, so a
table takes at each point the slowest of the states in which its output moves.

.. list-table::
   :header-rows: 1

   * - cell
     - related pin
     - tables
     - side states
   * - sg13g2_dfrbp_1, sg13g2_dfrbp_2
     - RESET_B falling
     - Q clear, Q_N preset
     - 4 each
   * - sg13g2_dfrbpq_1
     - RESET_B falling
     - Q clear
     - 4
   * - sg13g2_dllrq_1
     - RESET_B falling; rising
     - Q clear; Q combinational_rise, ``when "D&!GATE_N"``
     - 3; 1
   * - sg13g2_sdfbbp_1
     - RESET_B falling
     - Q clear, Q_N preset
     - 16 each
   * - sg13g2_sdfbbp_1
     - SET_B falling; rising
     - Q preset, Q_N clear, ``when "RESET_B"``; Q clear, Q_N preset, ``when "!RESET_B"``
     - 16 each; 16 each

The asserting edge (RESET_B or SET_B falling) moves its output wherever the output is not at the forced
rail yet. On sg13g2_sdfbbp_1, RESET_B falling while SET_B is low moves nothing, because
clear_preset_var1 H and clear_preset_var2 L hold Q high and Q_N low with both pins asserted. SET_B
falling while RESET_B is low does move both outputs into those levels, but it has no table, and the
SET_B groups say so with ``when "RESET_B"``. signoff's model of the cell leaves the outputs unknown
while clear and preset are both active, so it never simulates an edge into that state. Those states are
the slowest, and their transitions are the longest (93.1 ps against at most 75.6 ps with RESET_B high,
SET_B falling to Q_N at 2.5074 ns and 1 fF at tt, with CLK high, in run 1622059). A table that took them
missed signoff's slew check by 14.2% (127.1 ps against 111.3 ps at 1.885 ns and 15 fF).

The releasing edge moves an output in two cases, and its group names them with a ``when``. SET_B
rising while RESET_B is low takes Q low and Q_N high, because clear holds once preset lets go, so the
group is a clear (Q) or preset (Q_N) of SET_B. RESET_B rising on the open sg13g2_dllrq_1 (GATE_N low)
with D high takes Q high through the latch's data path, not through a preset. It is written as
``combinational_rise``, positive_unate. The kit writes this release as a ``preset`` group of RESET_B
and has no table for the SET_B release of sg13g2_sdfbbp_1. For sg13g2_dllrq_1 the kit's grouping and
the project's are both read by OpenSTA and Yosys without a message, and signoff's liberty item finds no
sense against the function in either. OpenSTA times the ``combinational_rise`` group as a RESET_B rise
to Q rise arc. signoff's reference item compares only the groups the kit also has, so the three
release tables are not compared with the kit's tables there. signoff's arcs item simulates the
sg13g2_dllrq_1 release, but not the two of sg13g2_sdfbbp_1, which start with clear and preset both
active (it notes them as not simulated), so the unseen-points check alone holds those two. A release
takes the kit's grid of a clear or preset table of the same pins, the same output edge first
(``sim.arc_grid``).

In run 8bae497 each corner's library carries the 13 tables in 13 timing groups (7 clear, 5 preset, 1
combinational_rise), 24 timing groups in all. Their worst unseen point lies at 0.79, 0.80 and 0.80 of
the bound at tt, ss and ff. Against the kit's tables of the same groups (the sg13g2_dllrq_1 release
against the kit's preset), the median error of their delays and transitions at the kit's grid points is
1.7%, 1.3% and 1.7%. With every other deck in the cache, ``sim`` ran 511, 603 and 497 arc decks for
them at tt, ss and ff, in 799, 1010 and 780 s of CPU, and ``check`` ran 600 arc decks a corner for their
unseen points, in 454 to 461 s of CPU a corner.

Pulse widths
~~~~~~~~~~~~

Every clock, enable and asynchronous pin gets a min_pulse_width group: CLK high and low on the four
flip-flops, GATE high on sg13g2_dlhq_1, GATE_N low on sg13g2_dllrq_1, RESET_B low on the five cells
that have it and SET_B low on sg13g2_sdfbbp_1, 16 tables a corner. rise_constraint holds the high pulse
and fall_constraint the low one, over the pin's own transition.

A pulse is drawn from the pin's two edges, each a straight ramp whose 20-80% time is the slew, and its
width is the time between their 50% crossings (``measure.pulse_points``). A pulse narrower than its
ramps turns back before it reaches the rail: its edges keep their slopes and meet at its peak. A width
passes when, after the pulse, every output has taken the level the function gives it and kept it,
within rail_rel (10%) of VDD, to the end of a 2 ns window after the second edge
(``measure.taken_and_kept``). An output that reaches its new rail and leaves it again has lost the bit.
For a clock's low pulse the new bit is the one the master took during the pulse, captured by the
rising edge that ends it. The output Q carries load_F (1 fF) and the other outputs are unloaded.

The side states come from the function (``CellFunction.pulse_side_states``): the states from which the
pulse and the pin's return leave a stored bit other than the one before. A pulse whose forced value is
lost when the pin returns has none. sg13g2_dllrq_1 RESET_B low with GATE_N low and D high, where Q
follows D back after the release, and sg13g2_sdfbbp_1 SET_B low with RESET_B low, where clear takes
over when SET_B returns, are no side states. tests/test_pulse.py runs a search in each of them anyway,
and each fails at the search's 10 ns ceiling with no width passing.

The search (``search.bisect``) bisects between a passing and a failing width until they are closer
than resolution_s (0.5 ps), with at most max_steps (24) evaluations, the widening of the bracket
included. Its seed is the neighbouring slew's width, moved along the line through the last two in the
square root of the slew, and its first step comes from how far the table's last seeds missed. A whole
table runs in one ngspice process a side state (search.sp), loaded once and driven through ngspice's
pipe mode: each evaluation sets the pin's PWL points with ``alter``, runs ``tran`` with arc.sp's step
control and writes the raw file, and the decisions stay in Python. Each ``tran`` solves its ``.op``
from the side state's nodesets, in five Newton iterations for sg13g2_dfrbp_1. Starting from ``.ic``
with ``uic`` instead is not usable with the kit's OSDI PSP models in ngspice 45: an inverter output set
to 1.2 V by ``.ic`` read 1.81 V at t = 0 (a one-off deck run on 2026-12-20 outside the test suite). A search that does not close fails with its bracket and its
folder. A table's record, every evaluation and the widths, is cached under a key of its decks and its
parameters, so a warm run reads it back without ngspice.

The widest side state is taken at each slew. At the first and last slew every side state is tried: the
one predicted widest is searched, and each other is tried once at that width and searched only when it
fails there. Elsewhere the winners of those two slews are tried the same way. The kit's four slews are
too few, because the width stays flat while the pulse reaches its rail and grows near the square root
of the slew past the slew whose ramp equals it. So once the first slew's width is found, its knee and
two points past it are added inside the first interval (``decks.knee_slews``). The unseen-points check
runs a fresh search at the mids of the first, second and last intervals of each written table, started
from the table's interpolated value, and holds it to the table as OpenSTA interpolates it.

In run 18552b6 (the ``make run`` whose samples and check reports are committed; its simulations ran
at 43d66cc, whose deck and search code it shares) each corner's library carries the 16 tables in 12
min_pulse_width groups. Their worst unseen point lies at 0.56, 0.80 and 0.58 of the bound at tt, ss and
ff. A search of one side state at one slew took 6 to 16 evaluations at tt (median 9), 7 to 17 at ss
(median 9) and 3 to 16 at ff (median 8.5), and the 16 tables took 1449, 1537 and 1412 evaluations in
410, 375 and 394 s of CPU (0.24 to 0.28 s an evaluation, on a machine that ran other simulations at the
same time). The unseen points took 674, 717 and 640 evaluations in ``check``. Against the kit's tables
at their own slews the median error is 57.0%, 48.4% and 67.7%, because the kit's widths grow with the
whole ramp (4.14 ns for sg13g2_dfrbp_1 CLK at 2.5074 ns at tt, against 0.544 ns here). At the first
slew the two agree: sg13g2_dfrbp_1 CLK high is 113 ps here and 112 ps in the kit.

9. The timed path
-----------------

``check`` timed-path maps tests/cases/regs.v onto the corner's written cells with synth/map_regs.ys
and times, in OpenSTA (sta/timed_path.tcl), the path from clk through sg13g2_dfrbpq_1 CLK to Q and the
open latch sg13g2_dlhq_1 D to Q to the port q_lat. The clock slew is 0.15 ns, q_lat carries 0.05 pF and
the other outputs 0.02 pF, all off the tables' grids. ngspice runs the same netlist of the kit's
subckts (path.sp). In run 279fc6f the arrivals were 599.15 ps (OpenSTA) and 602.45 ps (ngspice) at tt,
918.76 ps and 925.38 ps at ss, 395.40 ps and 398.74 ps at ff: errors of -0.55%, -0.72% and -0.84%
against a bound of 10%. tests/test_path.py holds the sum of the two table delays to
OpenSTA's arrival within 0.5 ps.

10. Mapping with Yosys
----------------------

synth/map_regs.ys maps tests/cases/regs.v with Yosys dfflibmap on the merged library. Flip-flops with
an asynchronous active-low reset become sg13g2_dfrbpq_1, the latch open on high sg13g2_dlhq_1 and the
latch open on low with a reset sg13g2_dllrq_1 (tests/test_dfflibmap.py). dfflibmap uses no cell for a
flip-flop with asynchronous set and reset, because it cannot infer sg13g2_sdfbbp_1, whose next_state
is the scan mux.

11. The switching cycle
-----------------------

``sim.cycle`` runs cycle.sp on the rewritten copy for each input from its first side state's ``.op``: the
pin stays low 1 us (OFF), rises in the first slew's ramp (LH, 31 ps), stays high 1 us (ON), falls (HL)
and stays low 1 us (OFF). The deck saves the pin's source current and PSP's igs, igd and igb of every
transistor whose gate is on the pin. The tunnelling current is the sum over those transistors of type x
(igs + igd + igb). The source's current less the tunnelling current is the displacement current of the
ramps, some hundred microamperes, and is kept apart. In each steady region the tunnelling current (mean
over the region's last tenth) must meet the bank ``.op``'s gate current of the state the cell is in,
within the bound of spec/bounds.toml [gate_model] (5% or 1 pA). A region that misses doubles every steady
region, at most four times, and a cycle still off fails. tests/test_cycle.py holds the check at both
parts of its bound and runs sg13g2_dlhq_1 D at tt, where the tunnelling current meets the bank within
2.5e-05 of the bound and the displacement current peaks at 108 uA.

12. The variation study
-----------------------

``inputleaksheet vary`` draws, with numpy's ``default_rng(seed)``, VDD ~ N(nominal, 10%) and then the
oxide multiplier ~ N(1, 10%) for each sample (the sigmas of spec/bounds.toml [vary]). The multiplier
scales the kit's four oxide parameters (``sg13g2_lv_nmos_toxo``, ``sg13g2_lv_nmos_toxovo`` and the PMOS
pair, set by ``.param`` after the ``.lib`` line) of both cards together. One deck holds a sample: every
state of every cell, as banks of at most 16 instances of the kit's subckt, each bank a circuit of its own
in the same ngspice run (``source`` of part files), nodesets scaled with the sample's VDD. Banks are kept
apart because ngspice loads each nodeset by scanning every node of the circuit at every iteration, so one
circuit's ``.op`` costs about the square of its instance count. Bank decks of sg13g2_sdfbbp_1 at tt,
written by ``decks.bank_op`` and run once each with ``ngspice -b`` outside the test suite, took 56.5 s CPU
for 80 states against 2.54 s for 16 (the rewritten copy), and 13.4 s against 1.80 s (the kit's subckt);
``rusage all`` put 22.7 s of the 80-state run of the copy in matrix loading for 6 iterations. Every instance
must keep its rails at the sample's VDD, or the study fails with the sample's draw and the state.

Each sample gives every state's leakage and pin currents, and per pin I_tun, I_max, I_min and
C_tun = \|I_max - I_min\| / VDD x t_r at the sample's VDD. The sweeps (oxide multiplier 0.7 to 1.3 at
nominal VDD, VDD 0.8 to 1.5 V at the nominal oxide) are fitted with lmfit on relative residuals to the
paper's forms alpha / T^2 exp(-beta T), T the NMOS card's toxo (2.2404 nm) times the multiplier, and
alpha V exp(-beta / V). A form misses where its worst residual exceeds 5% of the value. Over the samples,
Shapiro-Wilk on the logs, the skewness and sigma / mean tell how far each figure is lognormal. The paper's
constants are printed beside ours and decide nothing.

13. Figures of the committed run
--------------------------------

The check reports in reports/ come from run 18552b6. Every check ran at every corner against that
corner's shipped tables:

.. list-table::
   :header-rows: 1

   * - check
     - bound
     - tt
     - ss
     - ff
   * - op-vs-tran
     - 5% or 1 pA
     - 132 states pass
     - 132
     - 132
   * - pin-sum
     - 5% or 1 pA
     - 630 pin-states pass
     - 630
     - 630
   * - gate-model
     - 5% or 1 pA
     - 5348 transistor-states pass
     - 5348
     - 5348
   * - replay
     - 5% or 1 pA
     - 1026 figures pass
     - 1026
     - 1026
   * - kit-leakage
     - 40%
     - 6.6%
     - 1.2%
     - 3.9%
   * - kit-capacitance
     - 25%
     - 12.0%
     - 18.7%
     - 12.1%
   * - unseen-points, 35 timing tables
     - 5% or 2 ps
     - worst 0.79 of the bound
     - 0.80
     - 0.80
   * - unseen-points, 16 pulse-width tables
     - 5% or 2 ps
     - worst 0.56 of the bound
     - 0.80
     - 0.58
   * - timed-path
     - 10%
     - 599 ps against 602 ps, -0.55%
     - 919 against 925 ps, -0.72%
     - 395 against 399 ps, -0.84%

The kit-capacitance gate reads the typical corner's tables at every corner, as the specification words
it. At ss and ff the median against that corner's own tables is printed beside it (12.4% against
slow_1p08V_125C, 12.3% against fast_1p32V_m40C) and decides nothing. Its section lists each pin's
post-ramp and full-swing charge, and the pins below the typical tables by both figures. RESET_B of
sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1 and sg13g2_dllrq_1 is among them at every corner (-26.1%,
-26.8%, -25.4% and -13.0% at tt in run 279fc6f), and no definition is tuned for it.

tests/test_corners.py reads the written files of the three corners: at every grid point of every delay
table ss > tt > ff, and every state's leakage at ss 125 C is above its tt figure (4.11 to 5.61 times in
run 279fc6f). tests/test_sheet.py reads every figure of the pages of sg13g2_dlhq_1, sg13g2_dllrq_1 and
sg13g2_sdfbbp_1 back from the PDF's text and compares it with the written Liberty, the results store,
the kit and the cycle decks, to the last digit printed; the tick labels of the plots are not compared.
In the full variation study committed as reports/vary_tt_1p20V_25C.md (six cells at tt, 100 samples,
seed 7), the oxide form fits every pin's C_tun and I_tun within 4.07% and the VDD form misses them by
17.3% to 22.5%. Neither form fits the mean leakage. C_tun and I_tun are lognormal (Shapiro-Wilk on the
logs, W 0.993, p 0.89) and the mean leakage is not (W 0.884 to 0.890).
