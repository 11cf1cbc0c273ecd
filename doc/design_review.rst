Second review of the plan: the cases that held
================================================

Cases from the second review of the plan ("Cases from a second review of the plan"), each tried with
the shortest simulation that shows it. Only the cases that held are entered here. Every figure names
the run or test that made it. The probe runs named below are one-off ngspice decks run once, on
2026-12-19, outside the test suite; their decks are not in the repository, and each is described
where it is cited. The tests named below re-run the part of each probe that gates CI.

Case 1: CI cannot hold all six cells at three corners
-----------------------------------------------------

Status: not built yet; the rule stands in the pending row ``inputleaksheet:liberty:ss/present``.

The plan's own figures give it. sim takes about 20 core-minutes per corner and signoff about 10 minutes
per corner (architecture, section 11). Three corners then take about 60 minutes before install, pytest
and the project's checks, and the bound is 60 minutes. No run shows it yet: ss and ff are not built.

Rule for the corners issue: CI holds all six cells at tt, ss and ff, signoff included, within 60
minutes. The count of decks per table and per state is cut until the sum fits. The issue restates the
sum from measured times.

Case 2: a bank .op can solve an instance to the wrong stored bit
----------------------------------------------------------------

Status: fixed for bank_op.sp; the part for variation samples is not built yet (pending row
``project:vary:monte-carlo``).

The bank probe ran sg13g2_dlhq_1 at mos_tt 25 C: six instances in one bank, with nodesets from 1.20 V runs,
at VDD 0.95, 0.80 and 0.70 V. With default options every instance held its bit, and ngspice printed
nothing about stepping. When ngspice steps gmin or the source, the case holds:

- ``.options noopiter`` flips ``!D&!GATE&Q`` and ``D&!GATE&Q`` to Q=0, even at 1.20 V. I(VDD) then
  reads 2.7% to 25.5% off.
- ``.options noopiter gminsteps=0`` leaves two instances at the metastable point, with Q = 0.70 V and
  I(VDD) = 5.72 uA at 0.95 V.
- In every such run the ``.op`` still reports success.

Fix: sim.bank checks every instance of the bank. Its outputs, and every node that sat within 10% of a
rail at the end of its settle run, must sit within 10% of that rail; otherwise the cell fails with the
voltages seen. The nodesets scale with the bank's VDD. tests/test_second_sim.py adds
``.options noopiter`` to a copy of the bank deck and asserts the failure.

Rule for the variation study: each sample's bank keeps this check, so that a sample that lands on the
wrong bit fails and is never counted.

Case 3: the two-tenths rule can pass a tail that is still drifting
------------------------------------------------------------------

Status: fixed.

The settle probe ran sg13g2_dlhq_1 at mos_ff, -40 C, 1.32 V: each state stored with GATE high,
then GATE and D moved to their targets (31 ps ramps, 2 ns apart; D last), then holds of 5, 20 and
80 us (gear, tmax 50 ns). In state
``D&GATE&Q`` the 5 us tail sits 1.73% above its ``.op``, while the last two tenths agree within
0.24%. No state is more than 5% off, and the 20% of the case does not appear.

Fix: a tail counts as settled only when two conditions hold. Its last two tenths must agree within
1% (spec/bounds.toml). The drift still to come, extrapolated from the decay over the last three
tenths, must also be under 1% (``measure.tail``). A drift that does not slow down is never settled,
unless each tenth moves by less than the decks' reltol of 1e-4.

Tests:

- tests/test_measure.py holds the case's own figures (27% excess, 20 us time constant, 5 us hold)
  and a slower one whose last tenth sits 4.0% above final. Neither counts as settled.
- In the project's own sequence, ``D&GATE&Q`` starts at its ``.op``, because its vectors never move.
  tests/test_second_sim.py asserts that its settled tail at ff -40 C is within 1% of the ``.op``.
- tests/test_second_sim.py starts ``!D&!GATE&Q`` at ff -40 C with a 400 ns hold. The rule, on the
  power and every node, doubles the hold four times, to 6.4 us, and the tail ends at 667.843 pW
  against an ``.op`` of 666.274 pW (+0.235%, bound 2%). From 200 ns, 4 doublings reach only 3.2 us,
  where net9 still moves (second round of the design review, finding 11).

The case once listed open here is fixed: at tt, state ``!D&!GATE&!Q``, the two-tenths rule on the
power alone settled at 5 us on a tail 3.8% below the ``.op``, while stack node net4 still moved (0.65 V
at 5 us, 1.16 V at 80 us). The rule now holds every saved node too, with its drift measured against
VDD, and the first hold is 320 us. tests/test_second_sim.py::test_settled_tail_holds_on_a_longer_hold
shows that state's 320 us tail (332.489 pW, net4 at 1.157 V) equal to a 5.12 ms tail within 0.001 pW.
