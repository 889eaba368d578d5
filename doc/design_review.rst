Design review
=============

The design review raised ten findings against the architecture. Each is listed with the fix that the plan adopts and the test or run that covers it in this slice. A finding whose part is not built yet names its row in ``signoff/pending``.

.. list-table:: Findings
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The straight effort line misses the simulated delays across the 500:1 load range of the index grid.
     - high
     - A row model with a square-root term, fitted per input slew.
     - ``tests/test_effort.py`` (row-model fit on twenty-four recorded rows of dfxtp_1, and a bent row that the straight line misses) and ``python -m nuance check fits``. On dfxtp_1 the straight line also fits every recorded row, within 2.7 %, so the case of R1 itself waits for dlclkp_4 and edfxtp_1 (``nuance:review:R1-rows``).
   * - R2
     - With C-only extraction the median error against the kit at ss_n40C_1v60 is 11.1 %, over the 10 % bound.
     - high
     - Characterise the R and C view, which gives 7.5 %.
     - the ``reference`` check of ``signoff`` at ss_n40C_1v60 in CI. On dfxtp_1 alone the R and C view gives 9.05 % and the C-only view 7.02 % (the extraction table of the flow).
   * - R3
     - The constraint bisection treats a probe with no output edge as a failure of the run, and one criterion serves all modes.
     - high
     - A probe with no output edge is an outcome, and each mode has a separate criterion.
     - ``nuance:constraints:search``
   * - R4
     - The ngspice cache returns old results after a netlist changes.
     - high
     - The key holds the content of all included files, the corner and the ngspice version.
     - ``tests/test_spice.py`` (a changed included netlist, and a changed file that an included model library reaches, miss the cache)
   * - R5
     - The planted dfrtp_4 fault enlarges one finger of the pull-up only, which is too small a change to be caught.
     - medium
     - Double the length of every finger.
     - ``nuance:faults:dfrtp_4-pullup``
   * - R6
     - The constraint searches exceed their run-time budget.
     - medium
     - One deck per constraint table.
     - ``nuance:constraints:search``
   * - R7
     - CI takes over 60 minutes on two cores.
     - high
     - Each fault is planted in one configuration only, and the model files are committed so that CI characterises a sample instead of all cells.
     - ``.ci/run`` timed on a clean clone pinned to two cores (``taskset -c 0,1``, empty HOME): 535 s in all, of which the sample of dfxtp_1 at three corners took 398 s and 785 core-seconds
   * - R8
     - A gate resistance taken from the small-h effort overstates the driver.
     - medium
     - Take the slope of the row model at the load of the wire.
     - ``nuance:wires``
   * - R9
     - Paths are timed past the last index load.
     - medium
     - Stop each path at the last index load.
     - ``nuance:checks:paths``
   * - R10
     - In the plain view the diffusion areas and perimeters have the wrong units under ``.option scale=1.0u``.
     - high
     - Give them in um² and um, the units that the scale implies.
     - ``nuance:plain-view``

Issue 6
-------

Issue 6 raised six cases that the plan had not covered.

.. list-table:: Cases of issue 6
   :header-rows: 1
   :widths: 6 44 20 30

   * - Case
     - Failing case
     - State
     - Where
   * - 1
     - tt_025C_1v80 is a corner of the locked limits but was missing from the plan, and the R and C view has a median error of 11.5 % against the kit there.
     - fixed
     - The case holds for dfxtp_1: 14.21 % on the R and C netlist, 5.46 % on the C-only one. tt is characterised and signed off on the C-only extraction, ss on R and C (``nuance/corners.py``, ``tests/test_kit.py``), and the sample in CI covers all three corners.
   * - 2
     - Removal was searched with the recovery criterion.
     - not built
     - the Constraints section of the flow, and ``nuance:constraints:removal``
   * - 3
     - A rule that widened the bound would let an arc that misses ship.
     - handled
     - The project has no such rule. An arc that misses is left out and listed.
   * - 4
     - SCE and DE were searched for one data state only.
     - not built
     - ``nuance:constraints:data-states``
   * - 5
     - Clock-gate hold accepts a runt pulse on GCLK.
     - not built
     - ``nuance:constraints:gclk-runt``
   * - 6
     - The wire ladders keep the nominal-temperature resistance at -40 °C and 125 °C.
     - not built
     - ``nuance:wires:temperature``
