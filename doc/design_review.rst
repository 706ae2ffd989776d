Design review
=============

The plan of amber-gate was broken on concrete cases before the design work, and each
case below was fixed in the plan or in the code. The table gives the failing case, its
severity, the fix, and the test or run that covers it. A case whose part is not built
yet says so, and its part stands on the pending list (``signoff/pending``) until it
lands. Cases 1 to 14 come from the first review of the plan, cases 15 to 18 from the
second, cases 19 to 22 from the work on the method comparison, cases 23 to 25 from the
work on the scan flops, and cases 26 to 30 from the review of the plan for root
finding, the complete tt library and the counter. Case 31 was found when the flops' kit
medians were taken per cell, cases 32 to 34 in the work on the clock gates and the
time-borrowing study, and case 35 in the reference run that failed in the method
comparison. Cases 36 to 40 come from the review of the plan for the ss and ff corners
and the ring, and case 47 from the work on the ring. Cases 41 to 46 come from the review
of the repairs after the ss and ff landing and of the plan for the extracted library at
tt. The ring's case was numbered 46 until the review's own case 46 came in. Case 48
came from a clock gate's blocking pulse found too short.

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
     - GATE becomes a port of the STA netlist, and the prediction fails when any of the
       twelve stages is missing from the report or shows a zero delay or slew. Holding that
       port at 1 with ``set_case_analysis`` did not serve (case 47), so it carries an
       enable clock instead.
     - ``test_gate_tied_to_one_fails_the_twelve_stage_check`` (a committed netlist with
       ``.GATE(1'b1)`` on every latch), ``test_a_zero_delay_stage_fails`` and
       ``make ring`` in CI.
   * - 2
     - Yosys cannot map a plain flop onto a scan flop with ``dfflibmap``, and
       ``abc -liberty`` refuses a library with only two combinational cell classes.
     - high
     - The counter instantiates its scan flops and clock gate, and buf_1 joins the
       library as a third combinational class. Any unmapped cell fails the step.
     - ``make counter`` (``test_one_and_left_fails``, ``test_library_netlist_passes``), and
       the fault ``comb_function_dropped``, which writes nand2_1 and buf_1 without their
       function and must fail ``make counter`` on the cells that Yosys leaves unmapped.
   * - 3
     - A latch hold or a clock-gate disabling edge leaves the output still, so a pushout
       rule has no edge to time and settles on the wrong boundary.
     - high
     - Each constraint table has its own pass rule in the cell table: pushout where the
       output must move, hold-still where it must keep its level. dlxtp_1 uses pushout
       for ``setup_falling`` and hold-still for ``hold_falling``.
     - ``tests/test_constraints.py`` (hold-still passes only within 10 % of the rail, a
       glitch fails) and ``tests/test_clock_gates.py`` (each clock-gate table passes only
       its own expected GCLK waveform).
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
     - ``test_larger_takes_the_larger_stored_level`` and
       ``test_find_writes_the_larger_over_the_select_variants`` (unequal values in both
       orders); every SCE and DE table of sdfxtp_1 and sedfxtp_1 is run at both levels.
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
     - The convergence table of the method report (``make methods``), which halves the
       reference step at one point of every built arc class, and
       ``test_delay_convergence_limit``.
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
     - ``test_each_table_passes_only_its_expected_waveform`` (whole, runt, absent and
       late GCLK waveforms against each table's rule), ``test_pulse_rule_limits``, and the
       second simulation of dlclkp_1 GATE setup in ``tests/test_gate_constraint_check.py``.
   * - 16
     - If dlxtp_1 misses the kit median at ss, it is left out of the ss library and the
       ring has no latch arcs to sum at ss.
     - high
     - A withheld cell is written to a separate, unreleased Liberty file per corner that
       only the ring check reads. It stays out of the merged library and on the pending
       list.
     - ``make ring`` in CI, which at ss reads the unreleased dlxtp_1 file beside the
       merged library and says so on that corner's line, and
       ``test_library_files_take_a_left_out_cell_from_the_unreleased_folder``.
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
   * - 19
     - The CI sample refined its grids from the kit's, while the committed dlxtp_1
       constraint grids sit at 0.797 and 0.781 of the 0.8 share that adds a point. A
       rebuild whose last bits differ could add a row and fail the sign-off's
       ``rebuilt`` check.
     - medium
     - ``make`` refines from the kit's grids. The CI sample measures on the committed
       grid, reruns the between-point checks there once, and fails on any miss past the
       full bound.
     - ``tests/test_characterise.py`` (a check at 1.01 of the bound fails, 0.99 passes, no
       point is added) and ``make sample`` in CI.
   * - 20
     - ngspice 45 stops with ``Timestep too small`` at the stop time when the stop lies an
       odd number of half maximum steps after the last PWL corner (``tran 1e-12 6.794e-09
       0 5e-12`` after a corner at 1.7615 ns). A CI sample stopped on it.
     - high
     - Every transient's stop is moved up to a whole number of maximum steps after the
       last corner.
     - ``test_stop_half_a_step_after_the_last_corner`` (the hazard itself, and the moved
       stop) and ``test_stop_time_is_a_whole_number_of_steps_after_the_last_corner``.
   * - 21
     - A reference that reads its thresholds through the same code as the characteriser
       lets a threshold mistake (output slew between 10 % and 90 %) cancel, so the
       accuracy gate passes a wrong library.
     - high
     - The reference takes its delay and slew thresholds from the kit's header with its
       own code and its own linear crossings, and so does its clock-gate pulse figure.
     - The ``[[fault]]`` entry ``slew_thresholds``, which must fail ``make gate``,
       ``test_delay_and_slew_method_error_by_hand`` and
       ``test_reference_reads_its_pulse_threshold_with_its_own_code``.
   * - 22
     - A ``meas tran`` line run on a dc plot returns a value with no complaint, and a
       failed ``meas`` leaves exit status 0.
     - medium
     - The meas deck echoes its plot name, which must be a tran plot, and every meas
       value must appear exactly once. A failed meas fails the point.
     - ``tests/test_measdeck.py`` (a dc plot name fails, and a real run whose meas fails
       with exit status 0 fails the point).
   * - 23
     - sdfxtp_1 CLK to Q at the heaviest loads of the kit's grid: with the timed clock edge
       at a fixed time, Q was still rising from the written bit (0.54 of VDD at 2 ns), and
       the first characterisation stopped on the level check.
     - high
     - A flop's timed clock edge starts no earlier than the write pulse plus the load's run
       tail, so the written bit has settled on every load.
     - ``test_flop_clock_edge_waits_for_the_written_bit_on_a_heavy_load``, and the level
       check before every timed edge.
   * - 24
     - The reference sweep of a select pin starts from the written value, which is the
       larger of the two stored levels. The smaller level lies tens of picoseconds lower,
       beyond the sweep's 30 runs of 1 ps, so its sweep fails.
     - medium
     - Where the boundary is not within 10 ps of the written value, the sweep starts from
       a bisection at the reference step stopped at 2 ps.
     - ``test_sweep_starts_at_the_guess_only_when_the_boundary_is_near`` and
       ``test_coarse_search_stops_at_its_width_on_the_passing_side``.
   * - 25
     - A committed Liberty file of a cell outside the CI sample was merged unchanged, so a
       change of the cell table (sdfxtp_1's next state with SCE inverted) never reached the
       library that the sign-off reads.
     - high
     - ``make sample`` writes every committed file outside the sample again from its own
       tables through the writer and the cell table, and ``[[rebuilt]]`` compares each with
       the committed one.
     - The ``[[fault]]`` entry ``scan_enable_inverted`` (now on sedfxtp_1, because
       sdfxtp_1 left the library by case 31), which must fail the sign-off's ``logic``
       check, and ``test_restate_keeps_committed_latch_lines``.
   * - 26
     - A root finder that takes a run without an output crossing as a fail breaks every
       hold-still table (dlxtp_1 D hold_falling, sedfxtp_1 DE setup and hold, the clock
       gates' disabling edges), because there a passing run never crosses. The bracket
       check raises, and one raise loses the whole cell's run.
     - high
     - The no-figure rule holds for the pushout rule only. Under hold-still every run has a
       figure, the peak excursion less 10 % of the rail, and a figure that has jumped
       across the middle of the rail makes the search halve instead of interpolate.
     - ``test_root_converges_on_a_hold_still_bracket_without_a_crossing_at_its_passing_end``
       and ``test_root_takes_a_run_without_a_figure_as_a_fail``.
   * - 27
     - sdfxtp_1 leaves the tt library on its kit median, so the counter uses sedfxtp_1,
       whose SCE setup_rising was once withheld. OpenSTA then reports no setup on the
       scan-enable path and gives no warning (``check_setup -verbose`` is silent).
     - high
     - The withheld sedfxtp_1 tables were run again with more rounds (``RERUN_tt``). The
       counter's timing step fails when a data or enable input of an instantiated
       sequential cell has no setup or no hold group in the merged library, and when
       OpenSTA reports no setup or no hold check on a pin that a signal drives.
     - ``test_library_without_one_setup_fails`` and ``make sta-counter``.
   * - 28
     - The kit median per cell at the kit's own index points at ss: the written grids come
       from the tt header (slews to 1.5 ns) while the kit's ss tables reach 5.0 ns, so many
       kit points lie outside the written table and the lookup raises for every cell.
     - high
     - The median is taken at the written table's points, with the kit's table of that
       corner interpolated there. A written point outside the kit's table fails and is
       never extrapolated.
     - ``test_written_point_outside_the_kit_table_fails`` and
       ``test_written_point_between_kit_points_uses_the_kit_lookup``. ss and ff are not
       built yet, so no ss run has been made.
   * - 29
     - With OpenSTA's ideal clock the counter's CLK slew is 0, below the 10 ps grid.
       OpenSTA extrapolates (sdfxtp_1 CLK to Q 177.8 ps) where a lookup at 10 ps gives
       181.5 ps, so the own path sum misses the 1 ps check on every path.
     - medium
     - ``sta/counter.sdc`` sets the input transitions to 50 ps and the output loads to
       10 fF, inside the tables and below every driver's max_capacitance. The own sum
       fails on a stage whose slew or load lies outside its table.
     - ``test_stage_outside_its_table_fails`` and ``make sta-counter``.
   * - 30
     - A fix to the stimulus (a PWL corner, a settling, tail or margin constant in the code
       rather than in ``decks/``) leaves the cell table, the deck templates and the method
       name as they were. A ``make`` that tracks only those calls every cell current, and
       committed tables that the code can no longer make stand unnoticed.
     - medium
     - Each measurement file records a digest of what it was made from: the syntax tree
       (without comments and docstrings) of every module that a measurement runs, the cell
       testbench template, the cell entry as a measurement reads it, the corner entry, the
       kit's models, netlist and tt Liberty cell, and the rounds of every arc. ``make``
       runs a cell again when its digest changes, and every committed Liberty file
       carries the digest in its first comment.
     - ``test_settling_constant_changes_the_methods_part_alone``,
       ``test_settling_constant_reruns_every_cell_and_a_comment_none`` and the
       ``settle_constant`` fault, which must fail ``make stale``.
   * - 31
     - The sign-off pools the kit median over a corner. At tt it gave 16.4 % over 1408
       entries and passed, while sdfxtp_1 alone stood at 25.26 %, past the 25 % for plain
       netlists, so a cell over the bound was released.
     - high
     - The project holds every cell of each merged library to the bound on its own
       (``make median`` in CI). ``make lib`` keeps a cell over it in ``lib/unreleased``,
       which nothing released reads, and the cell stands on the pending list with its
       figure.
     - ``test_median_just_over_and_just_under_the_limit``,
       ``test_gate_fails_on_a_released_cell_over_the_limit`` and
       ``test_cell_left_out_needs_a_presence_row``.
   * - 32
     - A dlclkp_1 hold run whose clock ramp ends at 4.5125 ns and whose GATE ramp ends at
       6.25 ns stopped with ``Timestep too small`` at its stop, 7.265 ns. The stop was a
       whole number of steps after the last corner, as case 20 asks, but 550.5 steps after
       the clock's corner. The first clock-gate characterisation stopped on it.
     - high
     - The stop is moved up to a whole step after the last corner and then on by a
       fraction of a step until it lies no odd number of half steps after any corner.
     - ``test_stop_half_a_step_after_an_earlier_corner`` (the hazard itself, and the moved
       stop) and ``test_stop_time_keeps_half_a_step_clear_of_every_corner``.
   * - 33
     - OpenSTA gives an ideal clock a slew of 0, below the first index of the latch tables,
       and extrapolates. A trial run of the borrowing study without a clock transition, made
       while the study was written and not kept, gave dlxtp_1 a setup of 0.170 ns against
       the table's 0.131 ns and GATE to Q of 0.2499 ns against 0.2915 ns.
     - medium
     - The study's SDC sets the clock and input transitions and the load inside the
       written tables, and the study fails when a slew or load lies outside a table it
       reads, or when OpenSTA's setup and max time borrow differ from its own lookup.
     - ``test_load_outside_the_written_tables_fails`` and
       ``test_setup_other_than_the_written_one_fails``.
   * - 34
     - The reference sweep of a clock-gate table whose GCLK pulse must be whole took the
       pulse's droop from the first sample above 90 % of the rail on its rising edge, so
       the figure sat within a few thousandths of zero on every whole pulse. Halving the
       step moved dlclkp_1 GATE setup_rising by 0.485 ps, past the 0.1 ps convergence
       bound, and three holds by 0.2 to 0.3 ps.
     - medium
     - The droop is taken from the pulse's first peak above the margin. The edge rises
       monotonically to that peak, so every run passes or fails as before, and the
       committed tables stand.
     - ``test_whole_pulse_figure_is_its_margin_not_zero`` and the convergence table of
       ``doc/methods.md`` (every clock-gate table converged in the run of 5e41932).
   * - 35
     - The reference sweep of sdfxtp_1 SCD setup_rising with falling data, at point 3 of the
       method comparison, stopped with ``Timestep too small`` mid-run at 4.31 ns, the end of
       the clock ramp (``tran 1e-13 5.323161e-09 0 5e-13``), 1119.5 maximum steps after the
       end of the SCD ramp. After each breakpoint ngspice 45 steps on a fixed grid of
       maximum steps. Where the grid meets a later corner end on, its summed time falls a
       few hundred ulp short, and ngspice drops the corner or takes a step of only the
       shortfall, which does not converge. Every offset of that sweep lies on the grid, and
       cases 20 and 32 are the same hazard at the stop.
     - high
     - ``methods.run_pairs``, which writes the PWL of every session run and every meas
       deck, walks the time points of the run as if no step were cut for accuracy, and
       moves each corner or stop that the grid would reach end on to 1e-17 s before its
       grid point, so that ngspice cuts a step to land on it. A corner moves by a few
       1e-17 s at most.
     - ``test_reference_run_with_a_corner_on_the_time_grid`` (the hazard itself, and the
       run with the moved corner), ``test_corner_on_the_time_grid_stops_the_run`` (five
       arrangements at the three maximum steps), the ``test_grid_*`` tests of
       ``tests/test_methods.py`` and
       ``test_meas_deck_takes_its_corners_and_stop_from_the_grid_walk``.
   * - 36
     - The 5 ps constraint bound at ss and ff: the grid's two-run check accepts a point up
       to the full bound, the chosen method sits up to 0.18 of the bound from the
       reference at tt, so a written table can miss by about 1.1 of the bound between grid
       points, and at ss and ff nothing but the sign-off's one grid point judged the
       written latch and clock-gate tables.
     - high
     - Every written table at ss and ff, released or not, is compared with the reference
       at committed off-grid points drawn on that corner's own grids (``make
       corner-methods``, its section in ``doc/methods.md``), and fails on a table past its
       full bound. dlxtp_1 joins inv_1 in the CI sample at ss and ff, released or not, so
       ``make gate`` judges a latch's constraints at every corner on every landing.
     - ``make corner-methods`` and ``make gate`` on the ss and ff sample in CI.
   * - 37
     - The ring at ss reads the merged library for inv_1 and the unreleased dlxtp_1 file,
       and both were written as ``library (amber_gate__ss)``. OpenSTA prints ``Warning 1140
       ... library amber_gate__ss already exists``.
     - high
     - A left-out cell's file is written as ``library (amber_gate_unreleased__CORNER)``,
       set when the kit median moves it into ``lib/unreleased/CORNER/`` and kept when the
       sample restates it.
     - ``test_opensta_reads_an_unreleased_file_beside_the_merged_library``,
       ``test_place_moves_a_cell_over_the_limit_and_back``,
       ``test_merged_library_and_an_unreleased_file_give_no_warning`` and
       ``test_a_planted_liberty_warning_fails_the_ring``. The ring fails on any OpenSTA
       line that holds ``Warning`` or ``Error``.
   * - 38
     - Leakage with ngspice's default gmin of 1e-12 S across every junction: inv_1 with A
       low gives 3.462 pW at tt against 0.2217 pW with gmin at 1e-18 S. A second
       simulation with the same options repeats the error, so a comparison within a
       factor of 1.35 passes it.
     - high
     - Leakage comes from an operating point with gmin at 1e-18 S that starts from the
       state a transient wrote (``.nodeset`` of every node), and every state is run again
       at 1e-16 S, the two within 5 % of the smaller. The default gmin fails that check
       by a factor of 94 on inv_1. The sign-off keeps its default gmin, because with
       1e-18 S its delays moved by up to 0.7 ps from the runs the tables were made with.
       Its leakage items report a second ngspice figure at 1e-15 S beside the one at the
       configured gmin and pass on it. Every written figure lies within 5.5 % of that
       second figure, the largest gap on nand2_1 with both inputs low (0.0586 pW against
       0.062 pW), about what 1e-15 S still leaves across its junctions. No leakage item
       fails, so none stands on the pending list.
     - ``test_inverter_leakage_at_the_default_gmin_fails_the_check``,
       ``test_gmin_check_at_five_percent_in_both_orders`` and
       ``test_inverter_leakage_against_a_batch_operating_point``.
   * - 39
     - A staleness check placed in ``make sample``, ``make sample-liberty`` or ``make gate``
       stops every fault patch that edits code under the digest (the statetable, SCE and
       slew-threshold patches) before the file that its named check judges is written,
       and a crash is no catch.
     - medium
     - The staleness check is its own step, ``make stale``, in ``make test``, and no other
       step calls it. The digest covers what a measurement reads and leaves out the
       Liberty-only fields of a cell entry (function, statetable, test_cell, the clock
       gate's type, pin roles and state function).
     - ``test_liberty_only_fields_of_a_cell_leave_the_digest``, the ``settle_constant``
       fault on ``make stale``, and the sign-off's fault run in CI, where every earlier
       fault still fails the check it names.
   * - 40
     - Only the tt counter was mapped, so a corner library that Yosys cannot map with
       would pass CI. At ss the library holds no flop, so the counter cannot map there.
     - medium
     - ``make counter`` maps with each corner's merged library: the counter where its
       clock gate and scan flops are released at that corner, otherwise a 4-bit
       incrementer on the combinational cells, simulated over every input. A corner where
       the counter cannot map needs its ``miss:counter/CORNER`` row naming the missing
       cells, and a row whose corner maps fails.
     - ``make counter`` in CI and ``test_corner_without_the_counters_cells_needs_its_row``.
   * - 41
     - At ff the reference could not place four constraint points of ``make
       corner-methods`` (dlxtp_1 D setup_falling point 6, dlclkp_1 GATE hold_rising points
       11 and 12, sedfxtp_1 SCE hold_rising point 9): the offset one reference step below
       the passing one left the output still, and ``place`` wants a figure on both sides.
       They stood as ``miss:corner-methods/`` rows, an accuracy comparison on the pending
       list, and the row check, which knew ``amber_gate:arcs`` and
       ``amber_gate:reference`` only, let them through.
     - high
     - A run whose output never moves has failed. The reference halves the step between
       the two offsets until both ends have a pass figure (then it interpolates) or they
       lie closer than 0.05 ps (then it takes the middle), at most eight times, and
       records how each boundary was placed; ``make corner-methods`` lists those points.
       All four placed with one halving in the corner comparison of eecd5b6. The row check
       decides by key alone: it fails on the sign-off's ``arcs`` and ``reference`` rows
       under the library name of every configuration in ``signoff/`` (``NAME.toml`` and
       ``NAME.limits.toml``), and on the own keys ``accuracy:``, ``offgrid:``,
       ``paths:``, ``median:``, ``miss:methods/``, ``miss:corner-methods/``,
       ``miss:gate/`` and ``miss:ring/``.
     - ``test_sweep_halves_a_step_whose_failing_end_has_no_figure`` (the cliff just inside
       each end of the step), ``test_halve_needs_a_figure_at_the_passing_end``,
       ``test_halve_stops_with_an_error_at_its_count``,
       ``test_halve_refuses_a_non_finite_figure``, ``test_accuracy_rows_are_caught`` (one
       key per prefix and library name), ``test_a_new_configuration_is_covered``, and the
       corner comparison in ``doc/methods.md``.
   * - 42
     - CI on two cores took 55 min 37 s for e8b8799 (pytest 501 s, dlxtp_1 samples 381,
       727 and 330 s, faults 449 s), past the plan's 50-minute cut, with no room for the
       extracted library. Cutting dlxtp_1 at ss or ff from the sample alone would drop
       the only CI check of a latch's constraint tables there (case 36).
     - high
     - pytest runs on every core with pytest-xdist, each test in its own run folder.
       dlxtp_1 at ss and ff leaves the characterised sample and stands in
       ``signoff/ci_sample`` as a ``gate`` line: ``make sample`` restates its committed
       files, ``make stale`` ties them to the current code, and ``make gate`` runs the
       reference at its committed CI points at ss and ff against the restated tables. One
       model load per worker for all sampled cells of a corner was not built, for the
       reason given in the README's CI section. The two-core time of each CI step is in
       the README.
     - ``test_committed_sample_holds_dlxtp_1_at_ss_and_ff_by_the_gate_alone``,
       ``test_gate_takes_the_reference_from_its_jobs`` (dlxtp_1 judged at ss and ff),
       and the two-core clean-clone CI run timed by step in the README.
   * - 43
     - The extracted configuration must include a locked limits file and list rows under
       ``amber_gate_extracted``, but the lock had neither, so ``signoff lock`` failed on
       the first extracted pending row and the only way round was an unlocked limits
       file.
     - high
     - The lock holds ``signoff/amber_gate_extracted.limits.toml`` (the 10 % kit median)
       and a presence row for every cell and corner of the extracted library. The project
       copies the limits file unchanged and the rows that its build needs (ss and ff,
       and sdfrtp_1 and dlrtp_1 at tt), and ``signoff/amber_gate_extracted.toml``
       includes the locked file.
     - ``signoff lock`` in every run with the shared lock (LOCK PASS), and the extracted
       sign-off configuration run whole in ``make signoff``.
   * - 44
     - The extracted grid starts from the plain one and adds interval middles. Plain
       inv_1 at ff added 0.124586 pF in the middle of its last load interval, so the
       committed CI point at 0.155421 pF moved from 0.772 to 0.544 of its interval, which
       the point placement refuses (0.4 to 0.6), and ``make gate`` would fail on the
       extracted sample.
     - medium
     - The extracted comparison points are drawn on the extracted written grids and
       committed in their own file, ``tests/cases/methods/points_extracted_tt.csv``,
       named by netlist kind and corner (``points --draw --netlist extracted``).
     - ``make gate`` on extracted inv_1 at tt in CI, ``make extracted-methods``, and
       ``test_extracted_file_names_and_command``,
       ``test_extracted_grids_come_from_the_extracted_folders``.
   * - 45
     - Magic writes each ``.ext`` file beside the layout it loaded, inside the kit
       (``libs.ref/sky130_fd_sc_hd/mag/``), so every CI run and every fault copy would
       write into the shared kit.
     - medium
     - ``extract/cell.tcl`` sets Magic's extract path to ``build/extract/``, and Magic
       runs from that folder. Magic also wrote the capacitors of one cell in another
       order on every run, which changed the extracted netlist's digest, so
       ``amber_gate/extract.py`` sorts them.
     - ``test_make_extract_writes_the_build_folder_and_leaves_the_kit_alone``,
       ``test_inv_1_extraction_passes_and_leaves_the_kit_alone`` and
       ``test_two_extractions_give_the_same_text``.
   * - 46
     - The pending checks knew one library name: ``amber_gate_extracted:reference``
       would not count as an accuracy row, ``arc:CELL/CORNER/ARC`` and
       ``miss:stale/CELL/CORNER`` would excuse both netlist kinds at once, and a cell in
       ``lib/extracted/unreleased`` would need no row.
     - medium
     - The accuracy-row check reads the library names of every configuration in
       ``signoff/``, so ``amber_gate_extracted:arcs`` and
       ``amber_gate_extracted:reference`` rows fail. The keys name the netlist kind where
       both kinds can have a row (``arc:extracted/CELL/CORNER/ARC``,
       ``miss:stale/extracted/CELL/CORNER``, ``miss:counter/extracted/CORNER``), and the
       check of left-out cells reads ``lib/extracted/unreleased`` and asks for
       ``amber_gate_extracted:liberty:CELL/CORNER/present``.
     - ``test_accuracy_rows_are_caught``,
       ``test_extracted_accuracy_rows_are_caught_by_the_folders_names``,
       ``test_extracted_withheld_arc_needs_its_own_row``,
       ``test_extracted_cell_left_out_needs_the_extracted_presence_row``,
       ``test_plain_cell_left_out_is_not_excused_by_the_extracted_row``,
       ``test_stale_extracted_file_is_excused_by_the_extracted_row_alone`` and
       ``test_stale_plain_file_is_not_excused_by_the_extracted_row``.
   * - 47
     - The STA netlist of the ring with GATE a port held at 1 by ``set_case_analysis``,
       read by OpenSTA 3.1.0 with the written tt library: ``report_checks -unconstrained
       -from in`` reports one path of zero delay that ends at ``stage1/D``, and a path
       through ``stage1/Q`` is not found. A latch's D is a timing endpoint, and no path
       passes a latch whose enable carries no clock. ``set_logic_one`` and ``.GATE(1'b1)``
       give the same, and so does the kit's tt library with ``set_case_analysis`` and
       with ``.GATE(1'b1)``. Disabling the GATE to Q arcs with a
       clock on GATE gives zero delay and slew on every stage after the first.
     - high
     - GATE is the port of an ideal enable clock of 1000 ns whose 500 ns high phase
       outlasts the ring's half period, and the cut input arrives 1 ns after the opening
       edge. Each latch passes the edge by time borrowing, and OpenSTA reports one
       segment per latch and edge (``report_checks -rise_through stageK/Q``, and
       ``-fall_through``). Each segment must be launched through D (a ``time given to
       startpoint`` line), its time given must equal the previous segment's arrival, and
       each half period is the sum of its twelve stage delays, which must also equal the
       arrival at the cut less the launch.
     - ``test_twelve_stages_with_delay_and_slew_on_the_committed_tt_files``,
       ``test_report_lines_that_must_fail`` and ``make ring`` in CI.
   * - 48
     - A blocking run passed although GCLK never fell (extracted tt dlclkp_1, 16.8 ps).
     - high
     - GCLK must reach the low rail by the ending CLK rise plus the relaxed fall delay.
     - ``tests/test_gate_block_check.py`` and block-rule tests in
       ``tests/test_constraints.py``.
   * - 49
     - Scan flop tables held only with the deselected input low and still (SCD setup 10.9 ps optimistic).
     - high
     - D, SCD and SCE take the worst of that input at both levels, static and moved.
     - ``tests/test_scan_state_check.py`` and case tests in ``tests/test_flops.py``.
   * - 50
     - Old data moved 0.75 ns before the edge; extracted sedfxtp_1 D hold 36 ps pessimistic.
     - high
     - The constrained pair waits six settling times after the moves; doubling them is checked per class.
     - ``tests/test_settle_wait_check.py`` and stimulus tests in ``tests/test_flops.py``.
