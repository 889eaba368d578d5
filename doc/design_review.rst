Design review
=============

The architecture went through a design review before any design work. Its first round searched the whole plan for three classes of failure (ordinary operation, limits and errors, budgets) and worked each case with short ngspice runs and the kit's tables. A second round read the plan against the specification without simulation and raised six more cases, which were checked on the first slice (dfxtp_1 at three corners) where a run could show them. A third round read the change of the constraint search, a fourth the error control of the testbenches and the input-limited row term, and a fifth the view study, the cells still to come and the linear solver. Each finding below gives its failing case, the severity that the review gave it, the fix now in the plan and the test or run of this repository that covers it. A finding whose part is not built yet names the row of ``signoff/pending`` that holds it.

.. list-table:: First round
   :header-rows: 1
   :widths: 6 36 8 24 26

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One straight effort line per slew row cannot follow delay over the 500:1 load range of the index grid. For dlclkp_4 GCLK fall at a 10 ps slew at ss_n40C_1v60, ngspice gives 183.9 ps to 874.4 ps between 0.5 fF and 803 fF, and the line is 12.6 % off at 68.5 fF, which is one of the fitted loads. The edfxtp_1 Q fall row is 10.1 % off at 33.7 fF. The arcs check of ``signoff`` would fail on grid points and the arcs would be dropped.
     - high
     - Every row is fitted over all index loads with the row model of the flow, which adds a square-root term. The two failing rows then fit within 2.2 % and 2.3 %.
     - ``tests/test_effort.py`` fits the row model to 24 recorded rows of dfxtp_1 and shows a bent row that the straight line misses. ``python -m nuance check fits`` applies the bound to every table point in CI. The straight line fits every dfxtp_1 row within 2.7 %, so the rows of R1 wait for dlclkp_4 and edfxtp_1 under ``nuance:review:R1-rows`` and their test is a strict expected failure. ``python -m nuance check unseen`` compares 38 held-out points of each arc and corner with the written tables, where the worst point of the committed dfxtp_1 model files stands at 0.55 of the bound (cell_fall at ss_125C_1v60).
   * - R2
     - A probe of six cells on C-only extraction gave a kit median of 11.1 % at ss_n40C_1v60, over the 10 % bound, so a correct characteriser would fail ``reference`` at a corner that the block must close at.
     - high
     - Characterise on the R and C extraction, which gave 7.5 % in the same probe. No bound is widened.
     - The ``reference`` check of ``signoff`` at ss_n40C_1v60 in CI, on a library of dfxtp_1 alone. On that cell R and C gives 9.05 % and C only 7.02 %, as the extraction table of the flow records with the command that made them. The other cells wait under their ``extracted:liberty:CELL/ss_n40C_1v60/present`` rows.
   * - R3
     - Constraint bisection stops at its first failing probe, and one push-out criterion serves every mode. With data at the clock edge Q never crosses and the run fails. For dlxtn_1 a D-to-Q push-out rule returns about 3.7 ns against a real 416 ps, and a passing disable of dlclkp_4 has no GCLK edge to time.
     - high
     - A probe with no output edge is an outcome. Both ends of the bracket are simulated first and must differ. Flop, latch and clock gate are each judged by a separate criterion.
     - ``tests/test_criteria.py`` judges every mode on recorded probe outcomes, among them probes with no output edge, push-out just past and just inside 10 % and a clock-gate runt. ``tests/test_constraints.py`` covers the search: ends that agree widen twice and then fail (in Python and in an ngspice deck of dfxtp_1), a recorded deck of dfxtp_1 holds probes in which Q did not move, and altered or garbled probe lines fail. The setup, hold and pulse items of ``signoff`` run on dfxtp_1 at the three corners in CI. The latch and clock-gate testbenches wait for their cells.
   * - R4
     - A planted netlist fault reuses the clean results. The deck includes the netlist by path, so the hash of the deck does not change and the cache returns the clean tables. Any re-extraction has the same effect.
     - medium
     - The cache key covers the content of every included file, the corner and the version of ngspice.
     - ``test_cache_key_follows_included_netlist``, ``test_cache_key_follows_files_that_an_include_reaches``, ``test_cache_key_follows_corner`` and ``test_cache_key_follows_ngspice_version`` in ``tests/test_spice.py`` change one device of an included netlist, a file that an included model library reaches, the corner and the ngspice version, and each gets a new key. ``test_cache_key_survives_a_moved_checkout`` gives a copy of the tree the same key and a changed netlist in that copy a new one. The dfrtp_4 pull-up fault includes its doubled netlist from a folder of its own, so its decks miss the cache.
   * - R5
     - Doubling ``l`` of one finger of the dfrtp_4 Q pull-up moves CLK to Q rise by only 3.8 % at 0.5 fF and 5.9 % at 21 fF, which the sampled point of ``signoff`` may not catch.
     - high
     - The fault doubles ``l`` of every finger of that pull-up (one transistor of the schematic), which moved the delay by 23 % at 0.5 fF and 28.5 % at 6 fF.
     - The ``[[fault]]`` entry of ``double_pullup_dfrtp_4.patch`` in ``signoff/extracted.toml`` rebuilds dfrtp_4 CLK to Q at tt_025C_1v80 and must fail ``arcs`` on its rise delay there, which every CI sign-off runs. The entry first rebuilt the arc at ss_n40C_1v60. In the sign-off run that closed the dfrtp_4 arcs with that entry (``signoff run signoff/extracted.toml``, signoff 1.6c) the fault's model moved CLK to Q rise at ss_n40C_1v60 by 16.6 % at 0.5 fF and 19.7 % at 6 fF at the fastest CLK slew (6.0 % and 7.3 % at the slowest), less than the 23 % and 28.5 % of the probe, and 96 % at 887 fF, where ``arcs`` caught it (8189 ps in the table against 4224 ps in ngspice).
   * - R6
     - The constraint bisections break the library budget. At 14 steps and one model load each, the 372 constraint points of a corner take 42 minutes on 8 cores at 0.8 s a transient, and a transient on one thread takes 1.6 s.
     - high
     - One deck per constraint table, brackets predicted from the finished neighbours, secant steps to a 1 ps bracket (third round), transients under 20 ns and budgets counted in measured core-seconds.
     - The constraint section of ``reports/dfxtp_1.md`` gives the probes and core-seconds of every constraint deck from the run record of the committed model files, and its side-by-side section compares both searches. The offsets of a point are held to those whose probe stops within 20 ns, and ``constraints.replay`` fails a probe that needs more than 20 ns.
   * - R7
     - CI runs past 60 minutes on two cores. The dfrtp_4 fault rebuild characterises the whole cell again (31 min), both configurations list every fault, and the writer faults need tables that a fresh clone does not have. In ``plain.toml`` the dfrtp_4 patch changes nothing, and the faults check fails.
     - high
     - Each fault is placed only in the configuration where it must fail and rebuilds only its arc at one corner. The model files are committed, so a writer fault rewrites fragments without simulation.
     - ``.ci/run`` of 6dce1ff, twice on clean clones pinned to cores 0 and 1 and to cores 2 and 3 (``taskset``) with an empty HOME, at the same time, took 2089 s and 2119 s with both faults of ``signoff/extracted.toml`` in place. The writer fault is rebuilt with ``make fragments merge``, and the pull-up fault rebuilds dfrtp_4 CLK to Q at tt_025C_1v80 alone. The whole sign-off, faults check included, took 271 s of the slower run. The per-step times stand in the Budgets of the flow manual.
   * - R8
     - A gate resistance taken from the small-h effort testbench overstates the driver at wire loads. The dlclkp_4 fall slope is 2.0 to 3.3 ps/fF at h of 1 to 8 but 0.72 to 1.04 ps/fF at 85 to 254 fF, which puts the met1 crossover near 300 um instead of 140 um.
     - medium
     - K Rgate is the slope of the row model at the wire's load, solved at each length. The small-h value is reported beside it.
     - ``nuance:wires``
   * - R9
     - Paths out to three crossover lengths run past the drawn wires and past the last index load of the clock gate. 12.5 mm of met4 is 0.95 pF against 0.803 pF, and OpenSTA extrapolates the very table that the 10 % gate checks.
     - medium
     - Each path stops where wire and pin capacitance reach the last index load of its driver, and wires are drawn at the lengths used.
     - ``nuance:checks:paths``
   * - R10
     - The plain-view diffusion rule as first written (``ad = w * 0.29u``) is 10\ :sup:`6` too small under the ``.option scale=1.0u`` of the models. The plain view also lies near 23 % from the kit even when it is correct.
     - medium
     - Areas and perimeters are given in the scaled units of the netlist (um² and um), one device is checked against a hand calculation, and plain cells are listed with their error wherever they miss 25 %.
     - ``nuance:plain-view``

Two alternatives were not taken. Building the tables from direct runs, with the effort fit kept for analysis (R1), was set aside because the specification asks for Liberty from the fits and the row model fits the failing rows. Setting ``unlike_kit`` on the cold corner (R2) was set aside because that setting is meant for a biased or shifted corner and would hide a comparison that R and C extraction passes.

Second round
------------

.. list-table:: Second round
   :header-rows: 1
   :widths: 6 36 8 24 26

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The locked limits hold tt_025C_1v80 as well, and no single extraction meets the 10 % kit median at both kit corners. On dfxtp_1 the medians are 14.21 % on R and C and 5.46 % on C only at tt_025C_1v80, and 9.05 % and 7.02 % at ss_n40C_1v60.
     - high
     - Extraction by corner. tt is characterised and signed off on the C-only netlist and the ss corners on R and C, and ``signoff`` simulates the same netlist. The CI sample covers all three corners.
     - ``test_tt_takes_the_c_only_extraction_and_ss_the_r_and_c_one`` in ``tests/test_kit.py`` holds the choice in ``nuance/corners.py``. The ``reference`` check of ``signoff`` runs at tt_025C_1v80 and ss_n40C_1v60 in CI, and the extraction table of the flow records the medians.
   * - S2
     - Removal searched with the recovery criterion lands on the recovery boundary with its sign reversed, so a RESET_B release 0.29 ns before CLK passes both checks.
     - high
     - Removal has a criterion of its own. With D = 1 and Q = 0, RESET_B rises near or after CLK, and Q must stay low without a glitch until the next CLK edge.
     - The ``removal`` mode in ``nuance/criteria.py`` and its deck lines. ``test_removal_search_does_not_return_the_recovery_boundary_with_its_sign_flipped`` searches both tables on constructed outcomes with recovery at 0.30 ns, ``test_removal_fails_a_glitch_that_returns_low`` and the removal cases of ``tests/cases/probes_removal.json`` hold the glitch rule, ``test_replay_of_a_recorded_removal_deck`` replays the ss_n40C_1v60 removal deck of dfrtp_4, and ``tests/test_clear_second.py`` simulates one point of recovery and removal again with a running clock. signoff's removal items on dfrtp_4 run at three corners in CI and its recovery items at tt_025C_1v80 only, since the ss recovery tables are left out.
   * - S3
     - A rule that allowed a wider bound behind a ``tool:`` row would let an arc that misses by 5 % ship with CI green.
     - high
     - The rule is deleted. An arc that misses is left out and listed with its error, and an accuracy row on the pending list fails CI whatever its reason.
     - The pending step of ``.ci/run`` runs ``python -m nuance check pending``. ``test_pending_gate`` in ``tests/test_checks.py`` sorts accuracy rows from other rows, among them a ``reference`` row with a ``tool:`` reason, and ``test_pending_row_without_reason_or_file_fails`` refuses a row with no reason. ``test_left_out_arc_must_be_listed`` covers the listing of a left-out arc by ``check fits``.
   * - S4
     - SCE of sdfxtp_2 and DE of edfxtp_1 were searched in one data state only, so the easier state could be written.
     - high
     - Every state in which the pin changes the captured value is searched and the worst is written. The budget counts each state.
     - ``nuance:constraints:data-states``
   * - S5
     - The clock-gate hold criterion accepts a runt pulse on GCLK, and the bisection converges on one.
     - high
     - GCLK must reach 90 % of VDD and stay there until CLK falls, with CLK to GCLK and the GCLK width within 10 % of their values at a large offset (the delay from C5 of the third round).
     - ``nuance:constraints:gclk-runt``
   * - S6
     - Ladders, SPEF and the ngspice path keep the nominal wire resistance at -40 °C and 125 °C, so OpenSTA and ngspice agree on a wrong wire.
     - medium
     - Each ladder is scaled by the resistance ratio of the kit resistor model at the corner temperature, with one SPEF per corner.
     - ``nuance:wires:temperature``

Third round
-----------

The change from the fixed bisection to a predicted bracket with secant steps was read by one reviewer who had no part in it, with the plan, the constraint code of the first slice and its recorded probes. The reviewer replayed the recorded probes through a root finder and ran two small clock-gate decks.

.. list-table:: Third round
   :header-rows: 1
   :widths: 6 36 8 24 26

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A reference shared across the ramps of the constrained pin breaks the latch, whose timed delay runs from the D edge. D to Q of dlxtn_1 at 0.5 fF is 0.667 ns with a 10 ps D ramp and 1.825 ns with a 5 ns one, so a reference from the first column fails every probe of the third, and one from the third passes 2.0 ns in the first.
     - high
     - Each mode names the index along which its reference does not change. The latch shares its reference only across GATE_N slews. Flop setup and hold share one reference for each CLK slew, because CLK to Q at a large offset moves by less than 0.4 ps across D ramps.
     - ``test_a_latch_reference_is_never_shared_across_data_ramps`` and ``test_a_setup_point_takes_its_own_reference_and_a_hold_row_shares_one`` in ``tests/test_constraints.py``. The model file records the point whose probe served as each point's reference. The latch tables of dlxtn_1 wait under ``extracted:liberty:sky130_fd_sc_hd__dlxtn_1/CORNER/present``.
   * - C2
     - A search driven from Python through the shared library or pipe mode of ngspice is not the batch run of generated decks that the specification asks for, and a cache key of deck, table and settings misses a change of criterion or step rule, so stale tables come back.
     - high
     - The search stays in the generated control script of a deck run with ``ngspice -b``. The key is the deck text, which holds the whole search. Python replays every printed decision with the same mode objects and step rule, and offsets, delays and brackets are whole ticks of 0.1 ps in both, so that the replay is exact.
     - ``test_replay_fails_on_altered_output`` (a flipped verdict, an offset moved by one tick or by half a tick, a changed result, a stop that the search does not make, a delay pushed past 10 %) and ``test_a_changed_step_rule_misses_the_cache`` in ``tests/test_constraints.py``.
   * - C3
     - The second point of a table has one finished neighbour, so a bracket width taken from the spread of the neighbours is undefined. With the fixed start of 0.5 ns the low pulse at ss_n40C_1v60 (0.413 ns to 2.830 ns between neighbours) already needed both widenings, and setup fall jumps by 1.43 ns between (0, 0) and (0, 1).
     - medium
     - The half-width of a later point is at least 0.1 ns and grows with the change of the ramps from its neighbour, by a rule set so that no recorded dfxtp_1 point needs more than one widening. A bracket widens by four times its width, up to four times.
     - The centre-first start of the search (Search in the flow manual) has since replaced the half-width and the widenings. ``test_recorded_tables_as_sharp_boundaries`` runs it on all 144 points of the bisection's dfxtp_1 tables, and ``test_step_rule_on_a_stand_in_curve`` covers a prediction 1 ns off on either side.
   * - C4
     - The budget of 6 transients a point cannot be reached. On the failing side Q has no edge until a probe lands within tens of ps of the root, so the first steps are bisections. Replayed on the recorded curves, a root finder needs 7.5 to 11.5 transients a point for start brackets of 0.1 ns to 2 ns, against 10 to 14 for bisection. The glitch peak of removal is a step, on which a root finder does worse than bisection.
     - medium
     - The budget counts 8 to 10 transients a searched state and counts the data states (48 searches a corner on dfxtp_1). Removal and the pulse widths bisect.
     - The side-by-side run of both searches on the 24 dfxtp_1 decks in ``reports/dfxtp_1.md``, with transients a point and core-seconds, and ``test_pulse_and_removal_bisect``. The centre-first search was run side by side with it on the 66 constraint decks of both cells (``reports/constraint_search.json``).
   * - C5
     - A clock-gate hold judged by the GCLK width alone passes a gated edge 2.5 times late. With a 2 ns CLK high, at -0.208 ns GCLK reaches 1.6 V and is 9.4 % short (1.859 ns against 2.052 ns), while CLK to GCLK is 325 ps against 132 ps.
     - medium
     - The hold criterion also requires CLK to GCLK within 10 % of its value at a large offset.
     - ``hold_late_gclk_nearly_full_width`` and the cases just inside and just past 10 % early and late in ``tests/cases/probes_gate.json``. The measurements of the clock gate wait under ``nuance:constraints:gclk-runt``.
   * - C6
     - Found after this round: constraint tables held only at index points. Between them dfxtp_1 hold fall at ss_n40C_1v60 was 18.2 ps optimistic against 2 ps.
     - high
     - Held-out points and index refinement, as for delay arcs.
     - ``nuance check unseen``; ``tests/test_constraint_heldout.py``.
   * - C7
     - Found after this round: a setup or recovery reference shared along a CLK row. dfrtp_4 recovery at ss_n40C_1v60 was 18.2 ps optimistic.
     - high
     - Each point takes its own reference unless the reference probe leaves the constrained edge out.
     - ``tests/test_constraint_alone.py``.
   * - C8
     - Found after this round: clear side states named by input levels only; with Q held across the CLK edge, fall_transition at ss_n40C_1v60 was 7.0 ps slow.
     - medium
     - Side states named by that edge's history too, both histories measured.
     - ``tests/test_clear_history.py``.
   * - C9
     - Found after this round: held-out points on edge lines only; inner cells missed unseen (recovery at tt_025C_1v80 7.9 ps).
     - high
     - Every cell centre held out, judged on both bracket ends.
     - ``tests/test_constraint_alone.py``.
   * - C10
     - Found after this round: the README and the index page named dfrtp_4 recovery at both ss corners, where the library leaves it out.
     - medium
     - They and row S2 name it at tt_025C_1v80 only.
     - None; documents only.

Fourth round
------------

Two changes were read by one reviewer who had no part in them, with the specification, the plan, the committed model files of dfxtp_1 and dfrtp_4 and seven single-point ngspice runs. The first change as reviewed was a step-limit rule that dropped the input-ramp term at large loads. Before this record was written it became the error control of the testbenches, because the reviewer's cost model showed the rule saving about 5.7 % of the library, with the costly points at small loads and slow ramps. A second reviewer then read the error-control change with seventeen more single-point runs (grid points at ss_n40C_1v60 and tt_025C_1v80, the tau deck of inv_1 and a blind-node case on dfrtp_4).

.. list-table:: Fourth round
   :header-rows: 1
   :widths: 6 36 8 24 26

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CI was budgeted from its fastest run. The same work took 3,247 s and 3,656 s on two cores for issue 10's commits, and the step rule as reviewed gave back about 170 s, so the slower run would end about 110 s from the limit before four cells, the plain configuration, the path check and two faults are added.
     - high
     - CI is budgeted on the slower of two measured runs, under 40 minutes while the rest is still to come. The savings come from the error control of every bench kind, constraint decks included, and no sample corner, fault or check is dropped to get there.
     - The two clean-clone runs of ``.ci/run`` pinned to two cores after the error-control change (1958 s and 1616 s), with their per-step times in the Budgets of the flow manual. A slower run over 2,400 s would put ``nuance:budget:ci-sample`` back in ``signoff/pending``.
   * - D2
     - The library budget (25,000 core-seconds for six cells) is 76 % spent on two cells, and a rule that touches only the grid and held-out decks leaves the constraint decks (8,458 core-seconds of dfrtp_4) as they are.
     - medium
     - The budget gives the measured cost of each cell and the six-cell projection at today's cost, and the constraint probes take the error control too, after their own side-by-side run.
     - The side-by-side run of old and new settings in ``reports/error_control.md`` (``tools/error_control.py``), with core-seconds per deck kind and corner and a whole characterisation of both cells before and after. ``nuance:budget:library`` holds the figure while it is over.
   * - D3
     - The refinement of the clear was described on the load axis only. At ss_n40C_1v60 the cited miss lies on the slew axis (1.77 to 5 ns at 21 fF), and with four-term rows each ss corner misses on both axes.
     - low
     - Refinement on either axis, and each ss corner gains a slow-slew row and a load column, counted in the budget.
     - ``test_refine_adds_the_midpoint_of_each_missed_interval`` in ``tests/test_tables.py`` refines both axes at once. The committed model files of dfrtp_4 hold the added points of the clear: the slews 2.9789 and 2.2993 ns and the load 39.27 fF at ss_n40C_1v60, and the slew 1.0574 ns and the load 170.0 fF at ss_125C_1v60. The clear is written at the three corners, and no ``nuance:arc`` row remains.
   * - E1
     - Both settings first proposed miss a converged run by more than the plan allowed. At the dfxtp_1 grid points p1_1 and p4_1 (ss_n40C_1v60) rise_transition was 0.246 % and 0.264 % off with ``trtol=0.1`` and a 50 ps guard, and 0.489 % and 0.296 % with ``trtol=0.3`` and 200 ps, against 0.043 % and 0.048 % with the step limit of the time. ``trtol=0.05`` met the bound at 0.097 % and saved only 1.29 times on that deck.
     - high
     - Each bench kind is judged against converged runs (a 0.5 ps step limit with default tolerances) within 0.3 % on every delay and slew, and may take its own setting. The budget is restated at a passing setting.
     - The converged runs of ``reports/error_control.md`` at the four corner points of every grid deck and two points of every other delay testbench, at ss_n40C_1v60 and tt_025C_1v80.
   * - E2
     - The side-by-side left out the tau, effort, mismatch and capacitance testbenches. On the tau deck of inv_1 the slews moved by up to 0.358 % (``trtol=0.1``) and 0.813 % (``trtol=0.3``) from the converged run, and those slews feed the effort and mismatch points.
     - medium
     - Every bench kind is in the study and judged against converged runs.
     - The same study.
   * - E3
     - A half-tolerance test with the old 0.5 % bound passes a setting twice as far off. Halving ``trtol`` from 0.1 to 0.05 moved the p4_1 slew by 0.178 % while it stood 0.264 % from the converged value. Halving both tolerances does catch a blind node (dfrtp_4 at 0.5 fF moved from 5.8 % to 0.8 % off).
     - medium
     - The half-tolerance bound is 0.15 %.
     - ``tests/test_step_limit.py`` on both cells, at the fastest input into the largest load and the slowest into the smallest, for every bench kind and the hold search.
   * - E4
     - Even the faster setting leaves the slowest measured CI run at about 2,620 s and the passing one near 3,110 s, against 2,400 s while four cells and the wire checks are still to come.
     - medium
     - Fewer transients a constraint point follow from a start at the prediction with model steps (see Search in the flow manual). The CI goal stays on the pending list until it is met.
     - The same two runs, whose slower one took 1958 s with the sample at 1985.9 core-seconds. The runs after the change of the search are still to come.
   * - E5
     - The constraint side-by-side was judged against the values of the time, which are themselves up to 0.4 % off on tt slews, and one claim (the same number of probes) was wrong for each deck (548 and 546 against 549).
     - low
     - The constraint decks are judged against converged runs of three points a table, and the claim is corrected.
     - The converged constraint points of ``reports/error_control.md`` at ss_n40C_1v60.

The first reviewer found no accuracy fault in either change at the points run. The second did not check constraint decks under the new settings, ss_125C_1v60, the effort and mismatch decks, or hosts with another ngspice build. The cache key holds only the version line of ngspice, so a KLU and a Sparse build of the same version share keys.

Fifth round
-----------

The fifth round read the view study over six cells and the scan, enable and clock-gate cells (findings V1 to V5, which belong to parts not built yet and are held with them in ``signoff/pending``), and then the linear-solver change. A second reviewer read the solver change with seven ngspice runs of its own: a recorded constraint deck rendered by the project's code with and without ``.option klu``, the measured grid decks again, a deck of sources alone and a deck with a node reached only through capacitors.

.. list-table:: Fifth round, the linear solver
   :header-rows: 1
   :widths: 6 36 8 24 26

   * - ID
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - K1
     - A test compares a fresh run of the recorded dfxtp_1 setup deck with its recording exactly, and under KLU 7 of its 437 values differ (Q levels within 1e-7 V of a rail, c1_0 l0 -5.71773e-08 against -4.96093e-08), so CI fails once the sample runs KLU.
     - high
     - Every recorded case that a test compares with a fresh run is recorded again with the solver that the benches use.
     - ``tests/cases/constraint_case.py`` wrote both recorded constraint decks again from the KLU build's cache. No probe offset or verdict changed. Only Q levels moved (the level before each probe edge, the end level and the removal deck's peak), each by a few digits in its last places. ``test_rerun_of_the_recorded_deck_repeats_it`` runs in CI.
   * - K2
     - The saving was overstated. Weighted by the measured cost of each deck kind, the measured ratios give 1.52 to 1.66 times, not 1.6 to 1.8, and the CI sample of a 3,008 s run would fall from 1,687 s to 1,016 to 1,110 s, so CI lands near 2,400 s rather than under it.
     - medium
     - The budget states the measured figures, and the 40-minute row stays on the list until a measured run meets it.
     - The side-by-side run of ``reports/solver.md``, the library from an empty cache and two pinned CI runs, all in the Budgets of the flow manual.
   * - K3
     - ``ngspice -v`` prints the same text for two builds of ngspice-45 that differ in flags, patches or KLU version (creation date 1 Jan 1970), and the solver is already in the deck text, so adding either to the key still lets two builds share results.
     - medium
     - The key holds a digest of the resolved ngspice executable, taken once a process.
     - ``tests/test_spice.py``: a copy of the executable first on ``PATH`` keeps the key, and the same copy with one byte changed moves it.
   * - K4
     - Decks that tests render for themselves (``edge_times`` in ``tests/test_constraints.py``, seven cases) and the playback template name no solver, so a rule that every run must name KLU breaks them, and a rule that skips them leaves them on Sparse unnoticed.
     - low
     - The solver line comes from the one place that renders options, for every deck, and a run fails when its output does not name the solver that its deck asked for.
     - ``tests/test_spice.py``: a deck that names no solver or two is refused before it runs, a stand-in ngspice that reports Sparse for a KLU deck fails with the deck's path, and output with no solver line fails.

The reviewer confirmed that no probe outcome flipped on two setup decks, that every point took the same number of probes, that the largest delay or slew change was 0.047 % and 0.063 %, and that KLU runs repeat exactly. The reviewer did not run a build without KLU, a case where KLU fails and Sparse does not, or the tau, effort, mismatch, capacitance and held-out decks under KLU. The side-by-side run of ``reports/solver.md`` covers every deck kind of both cells at the three corners.
