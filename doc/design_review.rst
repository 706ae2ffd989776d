Design review
=============

The plan of amber-gate was broken on concrete cases before the design work, and each
case below was fixed in the plan or in the code. The table gives the failing case, its
severity, the fix, and the test or run that covers it. A case whose part is not built
yet says so, and its part stands on the pending list (``signoff/pending``) until it
lands. Cases 1 to 14 come from the first review of the plan, cases 15 to 18 from the
second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - The ring's STA netlist ties GATE of every dlxtp_1 stage to ``1'b1``. OpenSTA then
       shows zero delay and slew for every stage after the first, and the path sums to a
       tenth of the true period.
     - high
     - GATE becomes a port held at 1 by ``set_case_analysis``, and the prediction fails
       when any of the twelve stages shows a zero delay or slew.
     - Not written yet: the ring is not built (pending row ``ring:bench``).
   * - 2
     - Yosys cannot map a plain flop onto a scan flop with ``dfflibmap``, and
       ``abc -liberty`` refuses a library with only two combinational cell classes.
     - high
     - The counter instantiates its scan flops and clock gate, and buf_1 joins the
       library as a third combinational class. Any unmapped cell fails the step.
     - Not written yet: the counter is not built (pending rows ``yosys:counter`` and
       ``sta:counter``).
   * - 3
     - A latch hold or a clock-gate disabling edge leaves the output still, so a pushout
       rule has no edge to time and settles on the wrong boundary.
     - high
     - Each constraint table has its own pass rule in the cell table: pushout where the
       output must move, hold-still where it must keep its level. dlxtp_1 uses pushout
       for ``setup_falling`` and hold-still for ``hold_falling``.
     - ``tests/test_constraints.py`` (hold-still passes only within 10 % of the rail, a
       glitch fails). The clock-gate part is not built yet.
   * - 4
     - The first CI sample does not finish within 60 minutes on a 2-core machine.
     - high
     - The sample is inv_1 and dlxtp_1 at tt. Runs end shortly after the output
       settles, and a bisection between grid points starts from the table's own guess.
     - The CI run timed under ``taskset -c 0,1`` with ``AMBER_GATE_JOBS=2``, recorded in
       the README.
   * - 5
     - At ss the plain latch netlist is about 28 % faster than the kit's tables, past
       the 25 % median.
     - high
     - The medians at ss and ff are measured before other work there, and a cell or
       corner that misses is left out and listed with its figure.
     - Not run yet: ss and ff are not built (pending rows ``amber_gate:liberty:ss/present``
       and ``amber_gate:liberty:ff/present``).
   * - 6
     - The operating point at time zero leaves dlxtp_1 with Q high for either D when GATE
       is low, so an arc may have no output edge.
     - medium
     - Every stimulus starts from a state written by the opposite value (the latch is
       opened on it), and the output level before the timed edge is checked.
     - ``test_wrong_starting_level_fails``; every characterisation run checks the level
       before each timed edge. Only tt is built, so the other corners are not run yet.
   * - 7
     - ``OMP_NUM_THREADS=1`` alone leaves ngspice on two threads, because its start-up
       file asks for two.
     - medium
     - Every session sets ``num_threads=1`` as its first command, and the environment
       sets ``OMP_NUM_THREADS=1``.
     - ``test_session_memory_and_threads`` (user time within 10 % of the time alive).
   * - 8
     - A scan-enable setup measured for one stored level only misses the other level by
       up to 100 ps.
     - medium
     - Select-pin constraints are measured for both stored levels and the larger is
       written.
     - Not written yet: no cell with a select pin is built.
   * - 9
     - Swapping only the delay tables of dlxtp_1 D to Q moves some entries by less than
       the arc bound, because the rise and fall tables cross inside the grid.
     - medium
     - The planted swap exchanges the transition tables as well.
     - The ``[[fault]]`` entry ``dlxtp_rise_fall_swap``, which must fail the sign-off's
       ``arcs`` check.
   * - 10
     - The RC time constant from a 10 ps ramp sits 0.2 % high, and no bound was set.
     - medium
     - Subtract the pulse delay and half the rise time, and hold each pair to 0.1 %.
     - The RC study (``make studies``, which CI runs), ``test_tran_tau_against_the_ramp_response``,
       and the ``[[fault]]`` entry ``pulse_delay``, which must fail the study.
   * - 11
     - A reference run at 0.1 ps writes hundreds of megabytes, and a session keeps every
       plot.
     - medium
     - Sessions save only ports and supply currents, run ``destroy all`` after each
       read, and reuse one raw file.
     - ``test_session_memory_and_threads`` (resident size flat over 20 runs) and
       ``test_session_keeps_only_saved_vectors``.
   * - 12
     - A 0.1 % convergence rule on a hold of 2 ps asks for femtoseconds and can never be
       decided.
     - medium
     - Absolute floors of 0.05 ps for delay and slew and 0.1 ps for constraints.
     - Not run yet: the reference method is not built (pending row
       ``methods:reference``).
   * - 13
     - A failed ``tran`` in a session leaves the previous plot current, so the previous
       point's data would be read again.
     - low
     - Each step runs ``destroy all`` first and must see a new plot before its raw file
       is read. ``Timestep too small`` and ``simulation(s) aborted`` fail a run.
     - ``test_each_step_makes_a_new_plot`` and the classifier tests in
       ``tests/test_log.py``.
   * - 14
     - Points added only when a lookup misses by the full bound leave no margin for the
       sign-off's own run between points.
     - low
     - A point is added when a lookup misses by more than 80 % of the bound.
     - ``test_refine_just_past_the_share_adds_a_point``.
   * - 15
     - The clock-gate rule "GCLK pulse whole or absent" passes both ends of a GATE-fall
       setup search, and the other reading breaks the hold search.
     - high
     - Each clock-gate table states its expected GCLK result: a whole, on-time pulse for
       GATE-rise setup and GATE-fall hold, no pulse for GATE-fall setup and GATE-rise
       hold, and anything else fails. SCE follows the same rule.
     - Not written yet: the clock gates are not built (their pending rows name the rule).
   * - 16
     - If dlxtp_1 misses the kit median at ss, it is left out of the ss library and the
       ring has no latch arcs to sum at ss.
     - high
     - A withheld cell is written to a separate, unreleased Liberty file per corner that
       only the ring check reads. It stays out of the merged library and on the pending
       list.
     - Not written yet: the ring and the ss corner are not built (pending row
       ``ring:bench``).
   * - 17
     - A writer that inverts a latch enable or a statetable entry passes every timing
       check, because the counter instantiates its sequential cells by hand.
     - high
     - The sign-off's ``logic`` check drives every input vector and state of each cell
       in ngspice and compares the settled outputs with the written Liberty function and
       state groups.
     - The ``[[fault]]`` entry ``latch_enable_inverted``, which must fail the ``logic``
       check.
   * - 18
     - Linear lookup can miss by 3.5 ps at the middle of every edge of a constraint
       rectangle and by 7 ps at its centre, so a check along the axes alone passes it.
     - medium
     - The centre of every rectangle is run as well, and a centre that misses halves the
       axis whose edges miss more.
     - ``test_refine_catches_a_miss_only_at_the_centre`` and
       ``test_refine_halves_the_axis_that_misses_more``.
