Flow
====

Every cell is characterised on the netlist that ``signoff`` extracts from its layout, and ``signoff`` simulates that same file. ngspice measures the cell in a small set of testbenches, a logical-effort model is fitted to the results, and the model is written as NLDM Liberty. Each stage is a subcommand of ``python -m nuance`` and a target of the Makefile.

.. list-table:: Stages
   :header-rows: 1

   * - Stage
     - Command
     - Writes
   * - netlists
     - ``python -m nuance netlists --view extracted``
     - ``build/netlists/extracted/CORNER/CELL.sp``
   * - characterise
     - ``python -m nuance characterise --view extracted --corner CORNER --cell CELL``
     - ``models/extracted/CORNER/CELL.json``
   * - liberty
     - ``python -m nuance liberty --view extracted --corner CORNER``
     - ``lib/extracted/CORNER/CELL.lib``
   * - merge
     - ``python -m nuance merge --view extracted --corner CORNER``
     - ``build/lib/extracted/CORNER/nuance_CORNER.lib``

The model files and the Liberty fragments are committed. The liberty and merge stages run no simulation, and the library can therefore be built from committed files without ngspice.

Each model file and fragment records the command that makes it, reduced to the options that decide its content (for example ``python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1``). Folders, worker counts and the order of the options are left out, so a rebuild that gives equal tables leaves the tree unchanged. The characterise stage prints one line for each finished deck with its count against the total of its pass and either ``cache`` or the core-seconds that the run took.

``--arc RELATED:PIN`` builds only the named arcs again and writes them into the committed model file of each corner, which must exist. Only the capacitance of the related pins, tau and the arcs' own testbenches run. Everything else in the file is kept, the related pins take their new capacitance, and the command is added to the file's ``rebuilt_by`` list. A tau that differs from the file's value refuses the rebuild, because it means another inverter netlist. The record goes to ``build/records/CELL.VIEW.arcs.json`` so that the record of the whole cell stays. ``make models ARCS=CLK:Q`` passes the option on.

The Makefile runs every stage with the interpreter of a virtual environment in ``.venv``, which ``make install`` creates and fills from ``requirements.txt``.

A request that names no described cell, an unknown corner or an arc that the cell lacks, an empty or unset ``PDK_ROOT``, a characterisation before ``make netlists``, a merge before ``make fragments``, a rebuild without a model file and a check of a folder without model files each stop with one line on stderr (``nuance: error: unknown corner ff_n40C_1v95; known corners are ...``) and exit status 2. A check that runs and finds a failure exits with 1, and so does a playback whose decks ran but give no readable result. Any other error, such as a failed ngspice run or a fit that cannot be made, keeps its traceback.

Model files
-----------

Each model file records under ``provenance`` what its numbers were made from.

.. list-table:: Provenance of a model file
   :header-rows: 1

   * - Field
     - Content
   * - ``ngspice``, ``ngspice_sha256``
     - the version line of ``ngspice -v`` and a SHA-256 of the executable, because two builds of one version print the same line
   * - ``pdk``
     - the open_pdks build and commit and the sky130_fd_pr and sky130_fd_sc_hd commits from the PDK's version file (``sky130A/.config/nodeinfo.json``), and ``models_sha256``, a SHA-256 over ``sky130.lib.spice`` and every file that it reaches by ``.include`` and ``.lib``, each under its name relative to ``PDK_ROOT``
   * - ``netlist_sha256``
     - a SHA-256 of the netlist of the cell and of inv_1 that the testbenches include at that corner

The values do not depend on the checkout's or the PDK's folder, so a rebuild with the same tools leaves the file unchanged. An arc or a constraint table built again with ``--arc`` from other inputs than the rest of its file carries a ``provenance`` of its own. The report of each cell lists the provenance of its model files under Sources.

The fits run on the OpenBLAS of the numpy wheel, which picks its kernels by CPU, so the fitted numbers of another host differ in their last digits. Every fitted number is therefore written to a fixed number of significant digits, far above that noise and below the six digits that ngspice prints for each measurement:

- the delay and transition tables to 7, the digits of the Liberty writer, so that a model file's tables are the text of its fragment;
- tau, the row coefficients (p, g, c, f and h_s) and the h_s candidates to 9, because ``check fits`` rebuilds every table entry from them within 1e-6 relative and the terms of a row cancel by up to 50 times (with 7 digits a rebuilt entry of dfrtp_4's clear was 2.9e-6 off);
- every other fitted number (the effort lines, inv_1's g and p, the row records, the compact model and its grid) to 7.

Measured values are written as measured. The worst errors, the held-out points and the slopes are computed from the rounded tables, so they are those of the written library.

``make library`` of b5f01ec filled an empty result cache. From that cache, the tree of c2d1948 with the job's per-arc records but without the provenance and the rounding wrote model files and fragments byte-identical to b5f01ec's, and ``make library`` of c2d1948 left every fragment of b5f01ec byte for byte. Its model files differ from b5f01ec's in the provenance, the rounded fitted numbers and the figures judged on the rounded tables: table entries by at most 5.0e-7 ns, held-out errors by 1.8e-5 and row-model worst errors by 3.4e-5 percentage points, and slope differences by 0.0019 percentage points. A second ``make library`` left ``git status`` clean. ``tools/fit_kernels.py`` builds every library cell from the result cache with OpenBLAS forced to each of four kernels (``reports/fit_kernels.md``). With the rounding taken out, 3,258 to 3,479 numbers of the six model files differed from the machine's own kernel, by at most 1.03e-10 relative. As written, all six files were identical under every kernel. A fitted number that lies within that noise of a rounding boundary would still change, so the rounding makes a change on another host unlikely rather than impossible, and the row coefficients at 9 digits are the likeliest to move. ``tests/test_model.py`` builds dfxtp_1 at tt_025C_1v80 from the cache twice, the second time with every number that goes into a fit (of tau, the effort lines, the rows, the compact model and the slew map) moved up by one unit in the last place, as another host's kernels would leave it, and requires the same model file while the fitted row coefficients differ. With the rounding taken out the same test fails.

Netlists
--------

``signoff extract`` extracts the built cells and sky130_fd_sc_hd__inv_1, which the testbenches use as a reference stage. Each corner takes the extraction given in ``nuance/corners.py`` and gets its own folder, ``build/netlists/extracted/CORNER``. ``signoff/extracted.toml`` names the same files with ``netlist = "build/netlists/$view/{corner}/{cell}.sp"``, so the arcs check of ``signoff`` simulates exactly the characterised netlist.

.. list-table:: Extraction by corner
   :header-rows: 1

   * - Corner
     - Parasitics
     - Kit median of dfxtp_1, R and C
     - Kit median of dfxtp_1, C only
   * - ss_n40C_1v60
     - R and C
     - 9.05 %
     - 7.02 %
   * - tt_025C_1v80
     - C only
     - 14.21 %
     - 5.46 %
   * - ss_125C_1v60
     - R and C
     - not compared
     - not compared

The medians are those of ``signoff run --only reference,arcs`` on libraries of dfxtp_1 alone, characterised once on each extraction (the R and C column with ``signoff/extracted.toml``, the C-only column with a copy of it set to ``parasitics = "c"``). The plan chose R and C from a probe of six cells, in which C only gave 11.1 % at ss_n40C_1v60. At tt_025C_1v80 only the C-only netlist meets the 10 % bound, so the kit's tt and ss tables do not come from one netlist view. The difference is kept visible here and in the report of each cell. Devices come from the combined ngspice model library of the PDK.

Testbenches
-----------

Each cell is described in ``cells/CELL.toml``, which gives its pins, its Liberty function and, for each arc, the input vectors that produce the measured output edges. The deck templates are in ``decks/``. ngspice runs in batch mode with one thread, and ``JOBS`` runs go in parallel.

The ``kind`` of a description decides which state groups it must hold and which go into the model file and the Liberty: ``ff`` holds an ``[ff]`` group, ``latch`` a ``[latch]`` group, ``clock_gate`` a ``[statetable]`` group and ``clock_gating_integrated_cell``, and ``reference`` (inv_1) none. A description that lacks its kind's groups or holds another kind's is refused. The cells of the library are the descriptions that set ``library = true``. ``python -m nuance.cells`` prints them in name order, the Makefile takes ``CELLS`` from it, and the netlist stage, the report and the plots read the same list. A reference cell cannot set ``library = true``.

.. list-table:: Testbenches
   :header-rows: 1

   * - Testbench
     - Stimulus
     - Result
   * - capacitance
     - a 0.0794 ns ramp on one input pin
     - pin capacitance (charge over VDD) for rise and fall
   * - tau
     - inv_1 driving inv_1 at effort h, behind an inv_1 shaping stage
     - tau
   * - effort
     - the related pin driven by two inv_1 stages at effort h, the output loaded with h times the pin capacitance
     - g and p of each output edge
   * - mismatch
     - as effort, with the two driving stages at input effort h_in of 1, 2, 4 and 8 against output effort h of 1, 2, 4 and 8
     - alpha and the compact model of each output edge
   * - grid
     - an ideal ramp on the related pin and a capacitor on the output, at each point of the kit's index grid
     - delay and slew tables
   * - held-out
     - as grid, at the held-out points between index points
     - delay and slew that no fit has seen

The tau and effort testbenches run at h = 1, 2, 4, 6 and 8. A related pin larger than the input of inv_1 loads the driver past an input effort of 1 before any side load is added, and the driver is never scaled below the kit's sizes, so those points are not run. RESET_B of dfrtp_4 (3.58 fF at ss_n40C_1v60, against 2.24 fF for inv_1) therefore starts its effort testbench at h = 2 and its mismatch testbench at h_in = 2. Delays and slews are measured at the thresholds of the kit's Liberty header. An output edge must start within 10 % of one rail and end within 10 % of the other, otherwise the run fails.

After each measured edge, and before each measured edge that follows other changes, the testbench waits for the output to settle: 1 ns plus 45 ns/pF of load, which covers a full swing of dfxtp_1. A cell description may set its own time (``settle_ns``, ``settle_ns_per_pf``). dfrtp_4 takes 2.5 ns and 20 ns/pF, because its CLK to Q reaches 1.5 ns at ss_n40C_1v60 and its output swings fully into the last index load in about 10 ns, and the settle gives twice that. A settle that is too short is caught by the rail check above. With 12 ns/pF the build of the pull-up fault stopped there, because the faulted cell's Q rise into 887 fF reached only 1.288 V.

Side states
~~~~~~~~~~~

Where an arc's vectors measure the same output edge more than once, each measurement is a side state of the arc, named by the levels of the other inputs while the related pin moves. A Liberty arc without ``when`` must hold its slowest side state, so each table takes the greater value over the states at every point, the delay and the transition separately. The effort and mismatch testbenches take the greater value in the same way. The model file lists the states under ``fit.side_states`` and keeps each state's table under ``states_measured``. The side states of one output edge must follow the same input edge, otherwise the model is refused.

The clear arc of dfrtp_4 (RESET_B to Q, Q falling only, so ``cell_fall`` and ``fall_transition`` alone) is measured in six side states, each over Q = 1 written through the clock: D = 1 with CLK low and with CLK high, then D = 0 with CLK high and with CLK low, where the CLK edge that is high wrote Q from 0 to 1, and then CLK high with D = 1 and with D = 0 where that edge found Q already at 1. A node of the cell keeps the history of that edge, so a CLK-high state is named by it too (a vector's note after ``#``, such as ``CLK=1 D=1, Q held at the CLK edge``): at ss_n40C_1v60, a 0.01 ns RESET_B slew and 6.05 fF, Q falls in 130.6 ps after an edge that held Q and in 126.7 ps at most after one that wrote it (``tests/test_clear_history.py``). In the committed model files the slowest delay comes from D = 1 with CLK low at 16 to 40 of the index points of each corner and from the two states where the edge held Q at the rest, never from the states where it wrote Q. The delays of the states differ by at most 3.1 % at ss_n40C_1v60, 9.2 % at ss_125C_1v60 and 4.6 % at tt_025C_1v80, all at the slowest RESET_B slew. The transitions differ far more there, because with CLK low the output follows the slow RESET_B edge. The slowest fall transition is up to 1.98, 2.63 and 1.64 times the fastest state's at the small loads of the three corners. The Q-held states moved the clear's written ``fall_transition`` by -1.7 to +7.5 % at ss_n40C_1v60, -1.5 to +5.5 % at ss_125C_1v60 and -0.1 to +2.7 % at tt_025C_1v80, and ``cell_fall`` by at most 0.42 %. The RESET_B low pulse is searched in the same six states, and there the states where the edge wrote Q need shorter pulses than those with CLK low, so its tables did not move. These are the model files of ``python -m nuance characterise --arc RESET_B:Q`` and ``--arc constraints`` of that change, at the three corners. Measuring the D = 0 states moved the slowest measured value at the clear's index points by up to 0.25 % against the two-state files of a8cc841 (``reports/row_terms.md``). That input-limited shape is what the fourth row term follows (see Fit bound).

Error control
~~~~~~~~~~~~~

ngspice resolves the edges with its own truncation-error control. Every deck sets the linear solver, the charge tolerance and the truncation tolerance of its bench kind with one ``.option`` line, and keeps a coarse step limit in ``tran`` only as a guard. The settings of each kind stand in ``decks/error_control.toml``, and the deck text carries them, so a change misses the cache. The playback decks, the second simulations and the decks that the tests write for themselves keep ngspice's default tolerances and name only their solver, from the ``playback`` and ``second`` entries of the same file. ``spice.option_line`` writes every such line.

The ngspice on these machines is built with KLU, but it solves with Sparse 1.3 unless a deck names KLU. Every deck therefore names its solver (``.option klu`` or ``.option sparse``), and a deck that names none, or two, is refused before it runs. ngspice prints the solver of each analysis (``Using KLU as Direct Linear Solver``), and a run in which any analysis names another solver, or none names one, fails with the deck's path. A build of ngspice without KLU therefore stops the stage instead of changing the solver silently. The solver of each kind was chosen by the side-by-side run in ``reports/solver.md`` (see Linear solver below).

The charge tolerance is the setting that matters at small loads. The ngspice default (``chgtol``, 1e-14 C) is more than the whole charge of a 0.5 fF load at 1.6 V (8e-16 C), so the truncation error of a lightly loaded output is never checked and only a step limit can resolve its edge. The runs that preceded the fourth review round put ``rise_transition`` of dfrtp_4 7.7 % off at 0.5 fF with a 50 ps limit and the default tolerances, and the study repeats that case on every grid deck (``coarse`` in ``reports/error_control.md``). Each bench therefore refuses a charge tolerance that is not below the charge of its smallest load (the first index load for the grid, held-out and constraint testbenches, the smallest h times the pin capacitance for the tau, effort and mismatch testbenches, and the cell's first index load for the capacitance testbench, whose output is unloaded). Forcing fine steps in windows through the breakpoints of an idle source is no alternative, because each breakpoint restarts the integration order. In those same runs it moved ``cell_rise`` by 0.32 %.

The settings were chosen by the study in ``reports/error_control.md``. It judges each bench kind against converged runs (a 0.5 ps step limit with the default tolerances) at the four corner points of every grid deck and two points of every other delay testbench, at ss_n40C_1v60 and tt_025C_1v80, with a bound of 0.3 % on every delay, slew and charge. The constraint decks are judged against converged searches of three points a table at ss_n40C_1v60, within the 1 ps resolution of the search. The same study gives the core-seconds of every deck kind before and after.

``tests/test_step_limit.py`` runs every bench kind of both cells again with all three settings halved, at the fastest input into the largest load and the slowest input into the smallest, and requires each delay, slew and charge to move by less than 0.15 %. It also searches the hold fall point of dfxtp_1 at ss_n40C_1v60 (CLK slew 2.5 ns, D slew 0.01 ns) again to 0.2 ps with the constraint settings halved, with the same bound. A looser bound would pass a setting twice as far off (finding E3 of the design review).

Linear solver
~~~~~~~~~~~~~

Every bench kind, the playback and the second simulations solve with KLU. The choice rests on the side-by-side run in ``reports/solver.md`` (``tools/solver_side_by_side.py``), which built both cells at the three corners once with each solver, at the same time on the same eight cores with four workers each. The two builds ran the same 177 decks, and KLU took 5245.9 core-seconds against 8683.5 for Sparse (1.66 times less). The R and C netlists of the ss corners gain most: grid and held-out decks about 2.0 times, constraint, mismatch and refinement decks 1.8 times and effort decks 1.6 times. On the 18-node C-only netlist of tt_025C_1v80 KLU is slower. Sparse/KLU lies between 0.80 (grid) and 1.01 (tau) there, and the tt decks took 1043.1 core-seconds with KLU against 927.5 with Sparse, 115.6 more, which is 2.2 % of the library. The capacitance and tau decks, bound by their model load, change by less than 16 % either way. The solver is set by bench kind, not by netlist, and tt keeps KLU, because the view study may still move a netlist between corners and a second setting would have to follow it.

Every simulated delay and slew of both cells (the grid in every side state, the held-out points, the effort testbench and the inverter) stayed within 0.0897 % of Sparse, inside the 0.15 % bound of the half-tolerance test. 36 of the 315 constraint values moved, none by more than the search's 1 ps, and the largest by +1.0 ps (dfrtp_4 setup fall at ss_n40C_1v60, CLK 2.5 ns, D 5 ns). The playback decks gave the same values with both solvers. The written tables moved more than the measurements in nine rows, where the row model took another h_s on almost the same measurements. Thirty-five written values of dfrtp_4 moved by more than 0.15 %, up to 5.28 %. This is a property of the fit, and ``nuance:fit:h_s-choice`` in ``signoff/pending`` holds it (see Delay model).

The Sparse build measured every value of the model files of c983632 again exactly. Only fitted values differ, in 531 to 958 numbers a file and by at most 1.0e-10 relative, with the ``rebuilt_by`` note of the committed files' last partial rebuild dropped. The KLU build's model files and fragments are the committed ones, so the changes against the Sparse tables in the report are the changes against the earlier library to within those last digits.

Cache
-----

The results of each deck are stored in ``build/cache`` under a SHA-256 key computed over:

- the deck text,
- the path and content of each file that the deck includes, netlists and device models among them,
- the corner name,
- the version line of ngspice,
- the SHA-256 digest of the ngspice executable found on ``PATH``, with links resolved, taken once a process.

``ngspice -v`` prints the same text for two builds of one version that differ in flags, patches or the KLU version, so the digest keeps two builds from sharing a result. The solver itself is in the deck text.

A change to any of these misses the cache. A path under the repository root or under ``PDK_ROOT``, whether spelled through a link or resolved, enters the key relative to that root, so a second checkout or a moved PDK hits the same entries. Any other path enters whole, and the deck that ngspice runs keeps its absolute paths. Each characterisation writes a record to ``build/records`` (the sample's to ``build/sample/records``) with the number of decks, the cache hits, the core-seconds and the wall time.

Delay model
-----------

The electrical effort of an arc is the load divided by the capacitance of its related pin. The tau testbench gives tau as the mean of the rise and fall slopes of delay against h, and the effort testbench gives g and p of each output edge:

.. math::

   d = \tau (g h + p)

This line is stored in the model file but does not produce the tables, because it cannot follow the delay over the 500:1 load range of the index grid. Each row of each delay and slew table, at one input slew s, is fitted instead with a row model:

.. math::

   d = \tau \left(p_s + g_s h + c_s \sqrt{h} + \frac{f_s}{1 + h / h_s}\right)

The fit is a least-squares fit on relative error. The first three terms follow the slope of delay against load, which falls by about five times over the grid as the output edge outgrows the input edge. The fourth term is the part of the output edge that follows a slow input ramp and fades as the load grows. Its sign and size are left free. To keep the fit linear and deterministic, h_s is taken from twelve values spread geometrically between the arc's first and last index load (as efforts), a linear fit is made for each, and the one with the smallest worst relative residual is kept (the first of equals). The model file records f_s and h_s beside p_s, g_s and c_s, with ``terms`` set to 4.

A row keeps the three-term fit, and its record says why under ``kept``, when

* it has fewer than five loads, so that four terms would leave no residual to judge,
* the four-term fit has a larger worst residual than the three-term fit, which the least-squares criterion allows, or
* it is a ``cell_rise`` or ``cell_fall`` row and the slope of the four-term fit is zero or negative anywhere between its first and last load, checked at 2,001 efforts spread geometrically over that span. The wire model reads Rgate from that slope.

Both worst residuals are stored with every row (``worst_pct_three``, ``worst_pct_four``). The Liberty tables hold the values of the row models. The ``max_capacitance`` of an output is the last index load of its arcs.

Where two h_s values give almost the same worst residual, the choice between them is not stable. In the solver side-by-side run, measurements that moved by less than 0.1 % made nine rows take another h_s, and the written values of three dfrtp_4 rows moved by up to 5.28 % (RESET_B to Q ``fall_transition`` at ss_n40C_1v60, slew 0.028 ns), 1.36 % and 0.97 % (CLK to Q ``rise_transition`` at ss_125C_1v60 and tt_025C_1v80). Both fits of each row lie within the fit bound, so such a row is known only to the fit's own residual. ``tests/test_effort.py`` keeps two of the rows as expected failures, and ``nuance:fit:h_s-choice`` holds the rule that is still missing.

Slope against load
~~~~~~~~~~~~~~~~~~

For every ``cell_rise`` and ``cell_fall`` row, the model file keeps the secant slope of the written row over each index interval whose lower load is at least 6 fF, beside the measured secant slope over the same interval, and the worst difference of each table under ``slopes``. A measured row whose delay does not rise over such an interval is refused, because its slope would give no Rgate. The bound on the difference comes with the wire checks, so the slope report gates nothing yet.

Input-transition correction
---------------------------

A slow input edge lengthens the delay of a stage. Logical Effort (section 1.5.4, further elaboration) describes the effect with a correction to the delay at matched input and output effort, which the project reads as

.. math::

   d = d_0 \left( \frac{f}{f_{in}} \right)^{\alpha}

with f = g h the stage effort of the arc, f_in = g_in h_in the stage effort of the driving inv_1 (g_in is the g of inv_1 for the driver's output edge) and d_0 = tau (g h + p). This reading reproduces Table 4B of that section (4.24, 4.77, 5.18, 5.83 and 6.34 tau for f_in = 2, 3, 4, 6 and 8 at f = 4 and d_0 = 5.18) at alpha = -0.29, which ``tests/test_alpha.py`` checks to 0.01 tau.

For each output edge, g, p and alpha are fitted together with lmfit to the 16 points of the mismatch testbench, by least squares on relative error. Together they form the compact model of the edge. It is evaluated on the whole grid, where the input slew of each row is mapped to the effort of a driving inv_1 through the straight line of inv_1's output slew against effort in its tau testbench. A slew faster than an inv_1 can make at any positive effort lies outside that mapping, and those points are counted but not judged. The compact model writes no table. Its worst error over the grid is reported, so the report shows how far a single g, p and alpha per edge can go.

The section quotes alpha between -0.20 and -0.32 for static gates. A flip-flop's CLK to Q path contains several stages behind the clock input, and only the first of them sees the input edge, so its alpha is expected to be smaller in magnitude. The committed model files of dfxtp_1 give -0.072 to -0.092 over both edges and the three corners, and the compact model's worst grid error is 26 to 86 % (``reports/dfxtp_1.md`` lists each figure with the run that made it). The range is reported beside each alpha and is not a pass mark.

The worst grid points below are read from ``compact.rise.grid`` and ``compact.fall.grid`` of the CLK to Q arc in ``models/extracted/CORNER/sky130_fd_sc_hd__dfxtp_1.json`` at the three corners, as ``make library`` of c2d1948 wrote them (the figures equal those of the KLU build of the side-by-side run in ``reports/solver.md`` to the digits given). A positive error is a model delay above ngspice's.

.. list-table:: Worst grid point of the compact model, dfxtp_1 CLK to Q
   :header-rows: 1

   * - Corner
     - Edge
     - Error
     - Slew (ns)
     - Load (fF)
   * - ss_n40C_1v60
     - rise
     - -48.9 % (-892 ps)
     - 5.0
     - 4.04
   * - ss_n40C_1v60
     - fall
     - +86.0 % (+1760 ps)
     - 0.63
     - 263.2
   * - ss_125C_1v60
     - rise
     - -42.4 % (-577 ps)
     - 5.0
     - 4.42
   * - ss_125C_1v60
     - fall
     - +63.8 % (+1674 ps)
     - 0.63
     - 346.4
   * - tt_025C_1v80
     - rise
     - +26.4 % (+446 ps)
     - 1.5
     - 162.1
   * - tt_025C_1v80
     - fall
     - +46.9 % (+424 ps)
     - 0.28
     - 162.1

The fall is worst at the largest index load of every corner, at a middle slew of the grid rather than the slowest. The rise is worst at the slowest slew of every corner, at a small load (4.0 to 4.4 fF) at the ss corners, where the model falls short of ngspice, and at the largest load only at tt_025C_1v80.

Fit bound
---------

A point passes when the row model lies within 5 % of the ngspice value or within 2 ps of it, whichever is larger. This is the bound of the arcs check of ``signoff``. An arc with any point outside the bound is moved to ``left_out`` in the model file with the reason, is not written to Liberty, and must be listed in ``signoff/pending`` as ``nuance:arc:CELL/CORNER/CLK-Q`` (related pin, then output pin).

With three terms the row model missed the fall transition of dfrtp_4's clear at every corner, by 10.3 to 11.6 %, and the clear was left out. At the fastest RESET_B slew of ss_n40C_1v60 the slope of that transition against load falls from 3.1 ns/pF between the two smallest index loads to 1.2 ns/pF between 73 fF and 255 fF, and rises again to 1.5 ns/pF up to 887 fF, and at slow slews the CLK-low states add the input-limited edge at small loads. With the fourth term its worst residual is +3.44, -2.72 and +2.53 % at ss_n40C_1v60, ss_125C_1v60 and tt_025C_1v80, the clear's cell_fall fits within 0.80 %, and every CLK to Q table of both cells fits within 0.72 % (0.47 to 3.17 % with three terms). ``reports/row_terms.md`` lists every table before and after, from the model files that ``make models`` wrote from an empty cache for this change. No row of either cell kept three terms.

``python -m nuance check fits`` recomputes the table entries from the stored rows, applies the bound to all points, and fails when a left-out arc is not listed. A missing or unreadable model file also fails the check.

Held-out points
---------------

Each arc is also simulated at points between the index points, and none of these enters a fit. They are the geometric midpoint of every pair of neighbouring index loads at every index slew, the geometric midpoint of every pair of neighbouring index slews at every index load, the centre of every cell (the geometric midpoints of its slew and its load interval), and one point three quarters of the way into the last interval of each axis (at the middle slew or the middle load). So every line and every cell of the table is read between its index points. A 7 by 7 table has 122 such points, each in every side state of the arc. A held-out or refinement sweep runs in one deck for every 16 points, and in three decks at least.

``python -m nuance check unseen`` reads the written Liberty fragment of each model file, interpolates each of its four tables at every held-out point, and compares the result with the ngspice value stored in the model file. The interpolation is bilinear inside the grid and extends the end intervals linearly outside it, as OpenSTA does. ``tests/test_dcalc.py`` compares it with OpenSTA's ``report_dcalc`` on the merged library at four points, to 1e-5 ns. The check fails when any point of a written arc is off by more than 5 % or 2 ps, whichever is larger, and its message names the arc, table, corner and point. It also fails when the held-out set of a model file does not match its index, when a value is missing or not a number, and when a left-out arc is written or not listed.

Where a held-out point misses during characterisation, the geometric midpoint of its interval is added to the index, and the new grid and held-out points are simulated and fitted like the others. A cell's centre adds the midpoints of both its intervals, but not where a point on one of the cell's own edges missed: that line's miss already splits its interval, and the cell's halves are judged again. This is repeated at most three times. An arc that still misses is left out with its measured error. An arc whose row model already misses at its own index points is left out without refinement, because added points help only the interpolation. The added values are kept in the model file. The row model is judged at the held-out points too, as ``python -m nuance check playback`` plays it (the written rows of the two index slews around the point, at the point's own load and linear in slew between them), and a point where it misses counts as a miss of its interval. In the committed model files no interval of dfxtp_1 or of dfrtp_4's CLK to Q missed at any corner, so their indices are the kit's, and their worst held-out point lies at 0.55 of the bound (dfxtp_1 cell_fall at ss_125C_1v60, slew 5-6 at load 1 to 2, 2.75 % low). The clear's fall transition missed between index points at all three corners. At ss_n40C_1v60 three rounds added the slews 2.9789, 2.2993 and 2.6171 ns and the loads 39.27, 136.6 and 11.29 fF (10 by 10), at ss_125C_1v60 three rounds added the slews 1.0574, 1.3699 and 2.9789 ns and the loads 170.0, 12.74 and 46.54 fF (10 by 10), and at tt_025C_1v80 one round added the load 29.76 fF (7 by 8). Its worst held-out points then lie at 0.97, 0.66 and 0.85 of the bound in the tables (-4.86, +3.28 and -4.26 %) and at 0.95, 0.80 and 0.93 in the row model. With the held-out points of 6cc0d76 (the first, middle and last lines), its tables held at 0.88, 0.90 and 0.98 of the bound on the points then held out, and missed by 7.4 ps against 7.2 ps at ss_n40C_1v60 (2.617 ns, 11.29 fF) and 5.3 ps against 5.2 ps at tt_025C_1v80 (0.2823 ns, 29.76 fF); the row model missed the played cell centre at 1.3699 ns and 12.74 fF at ss_125C_1v60 by 5.17 % until it was judged there as well.

Constraint tables are searched between their index points too, with the criteria, error control and references of their own search (Constraints). Their held-out points are the geometric midpoint of every interval of each index on the first and last line of the other index, where the effects of the two slews add and so follow each axis alone, and the centre of every cell, which holds one interval of each index. A pulse width's are the midpoint of every interval. A 3 by 3 table has 12 such points, a 4 by 4 table 21, and a pulse width of 3 slews has 2. A held-out point of a refined index that lay in the same place before the split keeps its search. Each point is searched in every data state of its table and takes the greatest value, as the table does. Its first probe is the table's value there, and a point on a shared line whose reference an earlier deck measured takes that reference, so each shared line of a table has one reference.

A search ends on a bracket of 1 ps, and the boundary lies anywhere above its failing end and at or below its passing end, so a held-out point is judged at the end further from the table, and holds only where both ends lie inside the bound. The bound is 5 % of that end or 2 ps, and a 1 ps bracket can straddle its edge. A held-out point's search is therefore given the least and the greatest offset inside the bound around the table's value there, in ticks of 0.1 ps, and where its last bracket holds one of them inside, it takes one more probe there. A failing probe at the lower edge or a passing probe at the upper one puts that end inside the bound, and the other outcome puts the point past it; either way the point is decided to the tick, with at most one probe more. In a table of several data states the point's value is the greatest of the states' passing ends and its failing end the greatest of theirs.

Where a held-out point of either table of a timing group misses, its interval is split at the geometric midpoint, or in four where the miss is more than three times the bound, on the axis of the interval, and on both axes for a cell's centre unless a held-out point on one of the cell's own edges missed too (only the first and last lines hold such points). Both tables share the new index, and each of its points not yet searched is searched. Such a point starts at the table before the split, moved by the misses of the held-out points of its interval on the first and last line, scaled as a parabola across the interval. The held-out points of the new index are searched and judged in turn, at most six times. The kit's index points stay, and their values are those of the grid decks. A table that still misses is left out of the fragment with its worst point in the model file and must be listed as ``nuance:constraint:CELL/CORNER/RELATED-PIN/TIMING-TYPE/TABLE``. The model file keeps the added index values, the rounds, every held-out point with its value in each state and the deck that searched it.

``python -m nuance check unseen`` reads each constraint group of the written fragment, reads its tables at every held-out point bilinearly (linearly for a pulse width) and compares them with both ends of the point's last bracket in the model file, against 5 % or 2 ps, whichever is larger. It fails when the held-out set does not match the index, when a value or failing end is missing or not a number, or a failing end does not lie below its value, and when a left-out table is written or not listed. ``tests/test_constraint_alone.py`` searches eight points alone, each in every data state of its table with its own reference, as a held-out point is searched (from the table's value, with the bound's edges), and judges both ends of the last bracket of the greatest state against the committed table read there: at ss_n40C_1v60 dfxtp_1 hold fall at 0.158 ns on CLK and on D, the geometric midpoint of the kit's first interval of both indices and now a point of the index, dfxtp_1 setup rise at 3.0 ns on CLK and 0.3 ns on D, which lies on no index point, and dfrtp_4 recovery at 5 ns on CLK and on RESET_B, and at tt_025C_1v80 dfrtp_4 recovery at 0.01 ns on CLK and 0.5 ns on RESET_B, at 1.5 ns on both, at 0.3066 ns on CLK and 0.7549 ns on RESET_B (the centre of a cell of the earlier index), at 0.3066 ns on CLK and 1.1398 ns on RESET_B (an inner line of it) and at 1.3075 ns on both. The first three recovery points missed by 18.2, 3.0 and 3.0 ps while the table shared a reference along each CLK row (Constraints). The last three missed the tables of 6cc0d76, whose held-out points lay on the first and last lines and in the four corner cells only: -66.5 ps against a boundary in (-74.5, -73.5] ps and +81.4 ps against (+72.4, +73.4] ps, past a bound of 3.7 ps, and -26.4 ps against (-29.4, -28.4] ps, which a 1 ps bracket does not show inside 2 ps. ``tests/test_clear_history.py`` runs the clear at the centre of the ss_n40C_1v60 cell of RESET_B 2.2993 to 2.9789 ns and 6.05 to 21.05 fF (150.8 ps in those tables against 143.4 ps in the slowest side state) and on the inner tt_025C_1v80 slew line 0.2823 ns at 29.76 fF (99.0 ps against 104.3 ps).

Every constraint table of both cells holds at the three corners except dfrtp_4's recovery at both ss corners, which still misses after four rounds and is left out of the fragments: at ss_n40C_1v60 by +14.2 ps against 2.0 ps at CLK 1.7704 ns and RESET_B 2.5547 ns, on an index of 12 by 39 slews, and at ss_125C_1v60 by +2.8 ps against 2.0 ps at CLK 0.2233 ns and RESET_B 1.1501 ns, on 23 by 39. Both stand in ``signoff/pending`` under their ``nuance:constraint`` keys. Many tables now have their worst held-out point at 0.95 to 1.00 of the bound: a point whose last bracket held an edge of the bound was decided there by its edge probe, so it lies within 0.1 ps of that edge. The table gives each timing group's index, its rounds, its held-out points and the worst of them over its two tables.

.. list-table:: Constraint indices and worst held-out points of the committed model files
   :header-rows: 1

   * - Cell
     - Corner
     - Timing group
     - Index
     - Rounds
     - Held-out points
     - Worst held-out point (table, error against bound)
   * - dfxtp_1
     - ss_n40C_1v60
     - ``setup_rising`` on D
     - 16 by 14
     - 4
     - 251
     - ``rise_constraint``, +2.00 ps against 2.00 ps (1.00 of it)
   * - dfxtp_1
     - ss_n40C_1v60
     - ``hold_rising`` on D
     - 14 by 26
     - 4
     - 401
     - ``fall_constraint``, -1.93 ps against 2.00 ps (0.96 of it)
   * - dfxtp_1
     - ss_n40C_1v60
     - ``min_pulse_width`` on CLK
     - 7
     - 2
     - 6
     - ``fall_constraint``, +24.93 ps against 33.83 ps (0.74 of it)
   * - dfxtp_1
     - ss_125C_1v60
     - ``setup_rising`` on D
     - 23 by 23
     - 3
     - 572
     - ``fall_constraint``, +1.99 ps against 2.00 ps (1.00 of it)
   * - dfxtp_1
     - ss_125C_1v60
     - ``hold_rising`` on D
     - 16 by 30
     - 3
     - 523
     - ``fall_constraint``, -2.51 ps against 2.51 ps (1.00 of it)
   * - dfxtp_1
     - ss_125C_1v60
     - ``min_pulse_width`` on CLK
     - 7
     - 2
     - 6
     - ``rise_constraint``, -22.55 ps against 55.04 ps (0.41 of it)
   * - dfxtp_1
     - tt_025C_1v80
     - ``setup_rising`` on D
     - 12 by 10
     - 2
     - 139
     - ``rise_constraint``, +2.00 ps against 2.00 ps (1.00 of it)
   * - dfxtp_1
     - tt_025C_1v80
     - ``hold_rising`` on D
     - 13 by 10
     - 2
     - 150
     - ``fall_constraint``, +1.99 ps against 2.00 ps (1.00 of it)
   * - dfxtp_1
     - tt_025C_1v80
     - ``min_pulse_width`` on CLK
     - 5
     - 1
     - 4
     - ``rise_constraint``, -8.07 ps against 10.16 ps (0.79 of it)
   * - dfrtp_4
     - ss_n40C_1v60
     - ``setup_rising`` on D
     - 17 by 15
     - 4
     - 284
     - ``fall_constraint``, +1.99 ps against 2.00 ps (1.00 of it)
   * - dfrtp_4
     - ss_n40C_1v60
     - ``hold_rising`` on D
     - 16 by 27
     - 4
     - 472
     - ``rise_constraint``, -1.21 ps against 2.00 ps (0.61 of it)
   * - dfrtp_4
     - ss_n40C_1v60
     - ``recovery_rising`` on RESET_B
     - 12 by 39
     - 4
     - 516
     - ``rise_constraint``, +14.19 ps against 2.00 ps (7.10 of it); left out: ``rise_constraint``
   * - dfrtp_4
     - ss_n40C_1v60
     - ``removal_rising`` on RESET_B
     - 3 by 4
     - 1
     - 16
     - ``rise_constraint``, -22.50 ps against 31.56 ps (0.71 of it)
   * - dfrtp_4
     - ss_n40C_1v60
     - ``min_pulse_width`` on CLK
     - 7
     - 2
     - 6
     - ``fall_constraint``, +32.85 ps against 33.77 ps (0.97 of it)
   * - dfrtp_4
     - ss_n40C_1v60
     - ``min_pulse_width`` on RESET_B
     - 4
     - 1
     - 3
     - ``fall_constraint``, +8.79 ps against 37.01 ps (0.24 of it)
   * - dfrtp_4
     - ss_125C_1v60
     - ``setup_rising`` on D
     - 21 by 22
     - 3
     - 502
     - ``fall_constraint``, +2.00 ps against 2.00 ps (1.00 of it)
   * - dfrtp_4
     - ss_125C_1v60
     - ``hold_rising`` on D
     - 16 by 27
     - 3
     - 472
     - ``rise_constraint``, -1.99 ps against 2.00 ps (0.99 of it)
   * - dfrtp_4
     - ss_125C_1v60
     - ``recovery_rising`` on RESET_B
     - 23 by 39
     - 4
     - 956
     - ``rise_constraint``, +2.84 ps against 2.00 ps (1.42 of it); left out: ``rise_constraint``
   * - dfrtp_4
     - ss_125C_1v60
     - ``removal_rising`` on RESET_B
     - 3 by 3
     - 0
     - 12
     - ``rise_constraint``, -26.75 ps against 28.39 ps (0.94 of it)
   * - dfrtp_4
     - ss_125C_1v60
     - ``min_pulse_width`` on CLK
     - 6
     - 3
     - 5
     - ``rise_constraint``, -21.78 ps against 55.54 ps (0.39 of it)
   * - dfrtp_4
     - ss_125C_1v60
     - ``min_pulse_width`` on RESET_B
     - 3
     - 0
     - 2
     - ``fall_constraint``, +13.79 ps against 35.09 ps (0.39 of it)
   * - dfrtp_4
     - tt_025C_1v80
     - ``setup_rising`` on D
     - 11 by 10
     - 2
     - 128
     - ``rise_constraint``, +2.00 ps against 2.00 ps (1.00 of it)
   * - dfrtp_4
     - tt_025C_1v80
     - ``hold_rising`` on D
     - 13 by 10
     - 2
     - 150
     - ``fall_constraint``, +2.00 ps against 2.00 ps (1.00 of it)
   * - dfrtp_4
     - tt_025C_1v80
     - ``recovery_rising`` on RESET_B
     - 14 by 12
     - 2
     - 191
     - ``rise_constraint``, +2.00 ps against 2.00 ps (1.00 of it)
   * - dfrtp_4
     - tt_025C_1v80
     - ``removal_rising`` on RESET_B
     - 3 by 3
     - 0
     - 12
     - ``rise_constraint``, +12.45 ps against 14.57 ps (0.85 of it)
   * - dfrtp_4
     - tt_025C_1v80
     - ``min_pulse_width`` on CLK
     - 5
     - 1
     - 4
     - ``rise_constraint``, -5.56 ps against 17.56 ps (0.32 of it)
   * - dfrtp_4
     - tt_025C_1v80
     - ``min_pulse_width`` on RESET_B
     - 3
     - 0
     - 2
     - ``fall_constraint``, +13.80 ps against 19.11 ps (0.72 of it)

The held-out and added points cost 27 times as much as the kit's index points. The constraint decks of dfxtp_1 took 9524.7 core-seconds, 276.8 of them for the kit's index points, 6140.9 for held-out points and 3106.7 for added points, and those of dfrtp_4 21528.0 (817.9, 14016.2 and 6693.7), 31052.7 for both; with the delay arcs and the other decks both cells took 34751.8 (9925.0 and 24826.8), each deck at the cost of its own run. They ran from an empty cache in ``python -m nuance characterise`` of this change and of two earlier states of it whose decks it shares, on the eight-core machine with up to eight workers; the run was not made as one, so no wall time of the whole is given. The 5.9 times of the runs that built the constraint tables of 6cc0d76 from an empty cache (26078 core-seconds, 3803 of them for the kit's index points, on a more loaded machine) and the 27 times here compare only as ratios within each run; no run of the older held-out points stood beside this one. No run with more than four rounds finished, so whether dfrtp_4's recovery would hold at the ss corners after more rounds is not known.

Since each setup and recovery point takes its own reference probe (Constraints), those decks were run again, in ``python -m nuance characterise --arc constraints`` of that change, dfxtp_1 on three workers and dfrtp_4 on five at the same time on the eight-core machine, with every hold, removal and pulse width deck from the cache. The 48 setup decks of dfxtp_1 took 4216.5 core-seconds and 5217 transients, against 3564.5 and 4368 with shared references, and the 44 setup and 20 recovery decks of dfrtp_4 8831.5 and 7117, against 7759.0 and 5977; 15.2 % more core-seconds for both (13,048.0 against 11,323.5) and 19.2 % more transients. The older figures are those of the run above, on another load, not a side-by-side run. Every constraint deck of both cells, each at the cost of its own run, now takes 27,662 core-seconds (9245.0 for dfxtp_1, 18,416.7 for dfrtp_4; ``reports/dfxtp_1.md`` and ``reports/dfrtp_4.md``). The recovery index lost a line at ss_n40C_1v60 (8 by 11) and gained one at ss_125C_1v60 (9 by 11), since refinement follows the new misses.

Playback
--------

No tool reads the model file, so ``python -m nuance check playback`` plays it back in ngspice. For each arc a deck holds, at every held-out point and output edge, an ideal input ramp and a behavioural output that crosses 50 % after the model's delay with the model's 20 to 80 % time. ngspice evaluates both from the numbers in the model file: tau, the pin capacitance, the row coefficients of the two index slews around the point and the load of the point's own capacitor. It measures them with the same measure statements as the transistor testbenches. The measured values are compared with the transistor netlist's values at the same points, with the bound of 5 % or 2 ps.

Second simulations
------------------

``signoff`` simulates the tables and the pin capacitances again, but not tau, g and p. These are compared with a second simulation in ``tests/test_second_simulation.py``, tightly enough to catch a doubled tau or a swapped edge.

.. list-table:: tau, g and p of inv_1 against a fanout-of-4 chain of real inv_1 gates (d = tau (4 g + p))
   :header-rows: 1

   * - Corner
     - Rise, model (ps)
     - Rise, chain (ps)
     - Fall, model (ps)
     - Fall, chain (ps)
   * - ss_n40C_1v60
     - 212.2
     - 201.7
     - 140.8
     - 144.2
   * - ss_125C_1v60
     - 172.5
     - 169.7
     - 136.5
     - 133.5
   * - tt_025C_1v80
     - 122.4
     - 121.7
     - 86.9
     - 84.8

The test allows 10 %. The slope g tau of the CLK to Q effort line is also compared with the slope of the ideal-ramp grid between h = 1 and h = 8, read at the slew that inv_1 gives at each effort. The grid slope is 0.93 to 0.99 of the effort slope at the three corners, against an allowance of 15 %, while rise and fall slopes differ by about 60 %. The figures are those of the committed model files of dfxtp_1, and the chain was run with the ``fo4_inv_1.sp`` deck of ``tests/cases`` on ngspice-45.

``signoff`` checks one point of each constraint table only roughly (the cell works at the value and fails 30 % short of it). ``tests/test_constraint_second.py`` simulates points of the committed tables again with decks of its own (``constraint_second_*.sp`` in ``tests/cases``). They write the old Q with two clock cycles and place the edges at other times than the testbench. Each point must pass at its value plus a margin and fail at its value minus the margin, with a margin of 2 % of the value or 10 ps, whichever is larger. A data edge on the wrong side of the clock must fail at the first setup and hold points. Three points (setup rise, hold fall and the low pulse of dfxtp_1 at ss_n40C_1v60) load Q with 1 fF and step at most 4 ps with the default tolerances. The other thirteen are points where an independent testbench found the cell short of the push-out limit at the written value. They run at the testbench's own 0.5 fF load with the constraint settings halved and must also pass at the value itself. ``tools/error_control.py second`` runs the same decks with offsets in steps of 0.25 ps up to 3 ps above the value and gives the first that passes.

.. list-table:: Second simulation at the written values (``tools/error_control.py second`` on the committed model files, ngspice-45)
   :header-rows: 1

   * - Point
     - Table value (ns)
     - At the value
     - First pass above (ps)
   * - dfxtp_1 ss_n40C_1v60 setup_rising fall, CLK 2.5 ns, D 5 ns
     - 2.1635
     - fail
     - 0.5
   * - dfxtp_1 ss_n40C_1v60 setup_rising fall, CLK 5 ns, D 2.5 ns
     - 0.5211
     - fail
     - 0.25
   * - dfxtp_1 tt_025C_1v80 setup_rising fall, CLK 0.5 ns, D 1.5 ns
     - 0.5518
     - pass
     - 0.25
   * - dfxtp_1 tt_025C_1v80 setup_rising fall, CLK 1.5 ns, D 0.5 ns
     - 0.1528
     - fail
     - 0.25
   * - dfxtp_1 tt_025C_1v80 min_pulse_width fall, CLK 0.5 ns
     - 0.5042
     - pass
     - 0.25
   * - dfxtp_1 ss_125C_1v60 setup_rising fall, CLK 0.01 ns, D 2.5 ns
     - 1.2003
     - fail
     - 0.5
   * - dfxtp_1 ss_125C_1v60 hold_rising fall, CLK 0.01 ns, D 2.5 ns
     - -0.8684
     - pass
     - 0.25
   * - dfxtp_1 ss_n40C_1v60 setup_rising fall, CLK 5 ns, D 0.01 ns
     - -0.8611
     - fail
     - 0.25
   * - dfxtp_1 ss_n40C_1v60 hold_rising fall, CLK 0.01 ns, D 2.5 ns
     - -1.2702
     - fail
     - 0.25
   * - dfrtp_4 tt_025C_1v80 setup_rising fall, CLK 0.5 ns, D 0.5 ns
     - 0.2223
     - fail
     - 0.25
   * - dfrtp_4 ss_125C_1v60 setup_rising fall, CLK 2.5 ns, D 2.5 ns
     - 0.6680
     - fail
     - 0.5
   * - dfrtp_4 ss_n40C_1v60 setup_rising fall, CLK 2.5 ns, D 2.5 ns
     - 0.9617
     - fail
     - 0.25
   * - dfrtp_4 ss_n40C_1v60 hold_rising rise, CLK 0.01 ns, D 2.5 ns
     - -0.7407
     - pass
     - 0.25

Nine of the thirteen points fail at their own value and pass 0.25 ps or 0.5 ps above it, inside the 1 ps resolution of the search. They are strict expected failures of the test and stand in ``signoff/pending`` as ``nuance:constraints:second-bench``. The independent testbench had found eight of them 1.16 ps to 2.09 ps short, so the two stimuli differ by about a picosecond. ``reports/error_control.md`` gives the same points on the model files before the error control, run with the same second simulation. Three verdicts changed, and at each of them the written value had moved (by -0.1 ps, +0.3 ps and +0.8 ps) while the boundary that the second simulation finds agrees between the two runs to its 0.25 ps step.

Liberty
-------

A fragment holds the ``cell`` group of one model file. The merge places the header of the kit's Liberty for the corner's kit table, with the operating conditions of the corner, ahead of all fragments of the view and corner. Units are those of the kit (ns, pF and V), and a kit header with other units is refused.

``make report`` runs ``python -m nuance report``, which summarises the model files, the run records and the last sign-off report in ``reports/``, and draws the delay of each edge against h in ``build/plots`` (PNG, not committed). A plot shows the effort testbench points, the fitted effort line and the grid delays at the slew that the driving inv_1 gives at each effort.

Mapping with Yosys
~~~~~~~~~~~~~~~~~~

``make map`` runs ``python -m nuance map``, which maps two small designs of ``designs/`` onto the merged library of each corner with Yosys's ``dfflibmap``. It reads ``build/lib/extracted/CORNER/nuance_CORNER.lib``, so ``make merge`` must have run. ``designs/flops.toml`` gives the library cell and the count that each design must get.

.. list-table:: Designs
   :header-rows: 1

   * - Design
     - Registers
     - Library cell
     - Count
   * - counter_enable
     - 4-bit counter with enable, no reset
     - sky130_fd_sc_hd__dfxtp_1
     - 4
   * - counter_reset
     - 4-bit counter, cleared by the asynchronous active-low ``reset_n``
     - sky130_fd_sc_hd__dfrtp_4
     - 4

``designs/map.ys`` runs ``read_verilog``, ``synth -top DESIGN -flatten``, ``dfflibmap -liberty LIB``, ``opt_clean`` and ``stat``, and the stat section of the top module is parsed. A design passes when its library cell appears exactly the given number of times, when no Yosys flip-flop or latch (``$_DFF_*``, ``$_DFFE_*``, ``$_SDFF_*``, ``$dff``, ``$adff`` and the like) is left and when no Yosys warning line names the library file. The cell counts by type must add up to the total that stat gives. A stat line that does not parse, a missing count, a Yosys error and a run longer than 300 s all fail. A failing library gives one line on stderr that names its file, and the command exits with 1. The library holds only flip-flops, so the logic between them stays as Yosys's internal gates.

.. list-table:: Cells after mapping, equal at the three corners
   :header-rows: 1

   * - Design
     - Library cells
     - Yosys gates
     - Total
   * - counter_enable
     - 4 sky130_fd_sc_hd__dfxtp_1
     - 4 ``$_MUX_``, 2 ``$_XOR_``, 1 ``$_AND_``, 1 ``$_NAND_``, 1 ``$_NOT_``, 1 ``$_XNOR_``
     - 14
   * - counter_reset
     - 4 sky130_fd_sc_hd__dfrtp_4
     - 2 ``$_XOR_``, 1 ``$_AND_``, 1 ``$_NAND_``, 1 ``$_NOT_``, 1 ``$_XNOR_``
     - 10

The counts are those of ``make map`` with Yosys 0.69 on the libraries merged from the committed fragments. The enable of counter_enable becomes four multiplexers in front of dfxtp_1, because the library has no flip-flop with an enable.

Yosys drops a flip-flop whose ``ff`` group it cannot read, and it prints no warning. With a broken ``next_state`` in dfxtp_1, counter_enable is mapped onto dfrtp_4 with RESET_B tied high and Yosys exits with 0, so only the count catches it. When no cell of the library fits a design's flip-flops (no cells at all, or dfrtp_4 without ``next_state`` for counter_reset), ``dfflibmap`` stops with an error that the flip-flop cannot be legalized. ``tests/test_yosys.py`` maps both designs onto an ss_n40C_1v60 library that it merges itself, and checks that a library without cells, the two broken ``ff`` groups above and a missing library file each fail with one line.

Corners
-------

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Kit table
     - Parasitics
   * - ss_n40C_1v60
     - ss
     - 1.60 V
     - -40 °C
     - ss_n40C_1v60
     - R and C
   * - ss_125C_1v60
     - ss
     - 1.60 V
     - 125 °C
     - ss_100C_1v60
     - R and C
   * - tt_025C_1v80
     - tt
     - 1.80 V
     - 25 °C
     - tt_025C_1v80
     - C only

The three corners are those of the locked limits. The kit ships no Liberty at 125 °C, so ss_125C_1v60 takes its header and index grids from the 100 °C table, and the reference check of ``signoff`` does not compare it. The tt index grid of the kit ends at a 1.5 ns slew, where the ss grids end at 5 ns.

Sign-off
--------

``signoff/extracted.toml`` includes the locked limits in ``signoff/flops.limits.toml`` and is run with ``make signoff``. Its ``rebuilt`` items compare the committed fragments of dfxtp_1 with the fragments of the sample in ``build/sample``, so the target extracts the netlists, merges the library and makes the sample before ``signoff`` starts. The sample takes its results from ``build/cache`` there, where CI repeats every run. It characterises the whole of dfxtp_1 at tt_025C_1v80, held-out and added constraint points included, and at the ss corners builds its CLK to Q arc again (``ARCS=CLK:Q``) into copies of the committed model files, so that the constraint tables and the D pin capacitance of the ss corners are the committed ones. Their held-out and added points took about 7,300 core-seconds of the 8,733 of dfxtp_1, which would put CI past its hour on two cores (``nuance:ci:sample-constraints``). Only a last line of ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that all failures are listed in ``signoff/pending``, one row per line as ``KEY  reason``.

.. list-table:: Pending rows
   :header-rows: 1

   * - Key
     - Meaning
   * - ``extracted:liberty:CELL/CORNER/present``
     - a cell left out of the library at one corner
   * - ``nuance:arc:CELL/CORNER/CLK-Q``
     - an arc left out by the fit bound or by its held-out points
   * - ``nuance:constraint:CELL/CORNER/CLK-D/setup_rising/rise_constraint``
     - a constraint table left out by its held-out points (related pin, then constrained pin, timing type, table)
   * - ``nuance:checks:NAME``
     - a project check that is not built yet. The row fails CI once ``python -m nuance check NAME`` exists, and it may never name ``arcs`` or ``reference``.
   * - other ``nuance:`` keys
     - parts of the kit, faults and rules that are not built yet

The faults check of ``signoff`` applies each patch of ``tests/faults`` to a copy of the project, runs the build of its ``[[fault]]`` entry there and requires the named item to fail. Only the named items are simulated in the copy, so each entry names the items of the tables that its patch changes. ``tests/test_faults.py`` applies every patch to a copy and checks what the pull-up patch does to the netlist.

.. list-table:: Planted faults
   :header-rows: 1

   * - Patch
     - What it plants
     - Build in the copy
     - Must fail
   * - ``swap_rise_fall_dfxtp_1.patch``
     - the writer swaps the rise and fall tables of dfxtp_1
     - ``make fragments merge``
     - ``arcs:sky130_fd_sc_hd__dfxtp_1/*/*/CLK-Q/*``, the CLK to Q delay and slew items of dfxtp_1 at every corner
   * - ``double_pullup_dfrtp_4.patch``
     - the netlist that the testbenches include for dfrtp_4 doubles ``l`` of every finger of the Q pull-up (the four pfets between Q and VPWR), in a copy beside the extraction, so ``build/netlists``, which ``signoff`` simulates, stays as extracted
     - ``make models fragments merge CELLS=sky130_fd_sc_hd__dfrtp_4 CORNERS=tt_025C_1v80 ARCS=CLK:Q``, which characterises that arc at that corner again
     - ``arcs:sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80/delay/CLK-Q/rise``

The pull-up fault is rebuilt at tt_025C_1v80. At ss_n40C_1v60 its rebuild took most of the 618 s and 630 s of the faults check in the two CI runs of 5a6dd41 (two cores each), and the same arc's decks run about five times faster at tt_025C_1v80. There ``signoff run signoff/extracted.toml --only faults`` caught it in 132 s on eight cores, with the faulted table 72.7 % above ngspice on CLK to Q rise at 551.2 fF.

``signoff`` runs a fault's build with ``OMP_NUM_THREADS=1``, which ``nproc`` follows, so the Makefile counts the cores the process may run on instead.

The configuration sets no ``wider`` bound. An arc that misses the bound is left out and listed instead of being written with a looser one. CI fails when the pending list names an accuracy check, because such a row would let a missed delay, slew or median pass. The accuracy checks are ``reference`` and ``arcs`` of ``signoff`` and the project rows ``nuance:unseen``, ``nuance:paths`` and ``nuance:kit-median``. Rows that end in ``/present`` are exempt because the part they name is not in the library.

Continuous integration
----------------------

CI runs ``.ci/run`` in a fresh clone with ``CI=true`` and an empty home directory. It prints the wall time of each step and the total.

.. list-table:: CI steps
   :header-rows: 1

   * - Step
     - Command
     - Fails when
   * - setup
     - ``apt-get install make patch python3-venv``, ``make install``
     - a package cannot be installed
   * - netlists
     - ``make netlists``
     - an extraction fails
   * - sample
     - ``make sample``
     - dfxtp_1 cannot be characterised afresh from an empty cache of its own (``build/sample/cache``): the whole cell at tt_025C_1v80 and its CLK to Q arc at the ss corners
   * - test
     - ``make test``
     - a test fails or pytest collects none. The rerun of the recorded constraint deck, an ss_n40C_1v60 deck that the sample does not run, runs in the test.
   * - merge
     - ``make merge``
     - the committed fragments in ``lib/`` do not merge
   * - map
     - ``make map``
     - a counter of ``designs/`` does not get its four flip-flops from a merged library
   * - signoff
     - ``signoff run signoff/extracted.toml``
     - the last line is neither ``SIGNOFF PASS`` nor ``SIGNOFF OPEN``
   * - check
     - ``make check`` on the committed model files and fragments and on those of ``build/sample``
     - a point misses the fit bound, a held-out point misses in Liberty or in playback, or a left-out arc is not listed
   * - pending
     - ``make pending``
     - a row names an accuracy check

Budgets
~~~~~~~

.. list-table:: Budgets against the runs that measured them
   :header-rows: 1

   * - Item
     - Budget
     - Measured
     - Run
   * - transients a searched point
     - 8 to 10, and a goal of 6 or fewer
     - 8.20 over the 378 searched points of both cells at the three corners (7.74 on dfxtp_1, 8.48 on dfrtp_4), against 11.15 for the older search. Setup, hold and recovery took 6.82 over 243 points, the pulse widths and removal, which bisect, 10.68 over 135
     - the side-by-side run of ``reports/constraint_search.json`` (``tools/search_side_by_side.py --old 9d5539f --jobs 8 --dense``), whose new decks wrote the committed tables
   * - constraint decks of both cells at three corners
     - part of about 25,000 core-seconds for the library
     - 5981.3 core-seconds over the 66 decks (1405.6 for dfxtp_1, 4575.7 for dfrtp_4), against 7490.5 for the older search, 20.1 % less
     - the same run, old and new decks alternating in one pool of eight workers
   * - dfxtp_1 at three corners
     - part of about 25,000 core-seconds for the library
     - 2210.0 core-seconds over its 63 decks, 1352.0 of them in the 24 constraint decks, against 2641.5 with the old step limits
     - the side-by-side run of ``reports/error_control.md`` (``tools/error_control.py library``), both settings from empty caches at the same time on four workers each
   * - dfrtp_4 at three corners
     - part of about 25,000 core-seconds for the library
     - 5849.1 core-seconds over its 105 decks, 3368.5 of them in the 36 constraint decks, against 7622.7 with the old step limits
     - the same run
   * - both cells at three corners, with the clear's four side states and its refinement
     - part of about 25,000 core-seconds for the library
     - 4244.8 core-seconds for dfxtp_1 (63 decks, the same decks as above, so this run was 1.92 times slower for each deck) and 15780.8 for dfrtp_4 (113 decks run, and 7 from the cache, six of them shared with dfxtp_1 and one clear grid deck at tt_025C_1v80 that had been run alone in 49.8 core-seconds), 7370.7 of them in the 42 constraint decks and 5656.0 in the clear's other grid, held-out, effort, mismatch and refinement decks
     - ``make models`` from an empty cache for the fourth row term, six workers on an eight-core machine that was running other work
   * - both cells at three corners with the centre-first search
     - part of about 25,000 core-seconds for the library
     - 3309.4 core-seconds for dfxtp_1 (63 decks) and 12953.8 for dfrtp_4 (120 decks run, and 6 from the cache, shared with dfxtp_1), 16263.2 for both, 6958.7 of them in the 66 constraint decks. The model files it wrote equal the committed ones
     - ``make models`` of 4a14bb1 into a folder of its own from an empty cache, four workers pinned to cores 4 to 7 of the eight-core machine with 2.0 GHz cores while two CI runs used cores 0 to 3
   * - both cells at three corners, Sparse against KLU
     - part of about 25,000 core-seconds for the library
     - 8683.5 core-seconds with Sparse and 5245.9 with KLU over the same 177 decks, 1.66 times less: dfxtp_1 1750.4 against 1222.8 (1.43 times), dfrtp_4 6897.5 against 3987.8 (1.73 times) and the six inverter decks 35.6 against 35.2. The constraint decks took 3827.9 against 2368.2 core-seconds
     - the side-by-side run of ``reports/solver.md`` (``tools/solver_side_by_side.py run --jobs 4``), both builds from empty caches at the same time on four workers each on the eight-core machine with 2.0 GHz cores
   * - the library of both cells from an empty cache, KLU
     - under 25,000 core-seconds for six cells, under an hour on 8 cores
     - 5785.9 core-seconds (dfxtp_1 1503.8 over 63 decks, dfrtp_4 4282.1 over 120 decks, six of them shared with dfxtp_1), 1843.9 and 803.3 of them in the 42 and 24 constraint decks. ``make library`` took 849 s with the set-up and the netlists, 788 s of it in the characterisation, and left ``git status`` clean
     - ``make library JOBS=8`` of 14abe0f on a clean clone, alone on the eight-core machine with 2.0 GHz cores
   * - the library of both cells from an empty cache, KLU, fewer workers
     - under 25,000 core-seconds for six cells, under an hour on 8 cores
     - 4768.6 core-seconds (dfxtp_1 1347.2 over 63 decks, dfrtp_4 3421.4 over 114 decks run and 6 shared with dfxtp_1), 1456.6 and 709.4 of them in the 42 and 24 constraint decks, and 4,820 s of processor time in all. ``make library`` took 881 s and left ``git status`` clean
     - ``make library JOBS=6 CACHE=DIR`` of b5f01ec on a clean clone with an empty cache folder, on the eight-core machine while the changes of c2d1948 were written and tested beside it
   * - constraint decks of both cells at three corners, with held-out and added points
     - part of about 25,000 core-seconds for the library
     - 26078 core-seconds over 340 decks (dfxtp_1 8733 over 144, dfrtp_4 17345 over 196), 3803 of them in the 66 decks of the kit's index points, so the held-out and added points cost 5.9 times as much as the kit's. The whole library is over its budget (``nuance:budget:library``)
     - ``python -m nuance characterise --arc constraints`` of this change from an empty cache, in the runs named in Held-out points, on seven or eight workers of the eight-core machine with 2.0 GHz cores
   * - setup and recovery decks of both cells at three corners, with a reference probe at every point
     - part of about 25,000 core-seconds for the library
     - 13,048.0 core-seconds over 112 decks (dfxtp_1 4216.5 over 48, dfrtp_4 8831.5 over 64), against 11,323.5 with one reference a CLK row, 15.2 % more; every constraint deck of both cells 27,662 core-seconds. The older figure is from the run of the row above, not side by side
     - ``python -m nuance characterise --arc constraints`` of this change, dfxtp_1 on three workers and dfrtp_4 on five at the same time on the eight-core machine with 2.0 GHz cores (Held-out points)
   * - both cells at three corners from an empty cache, with held-out points on every line and cell of a delay table and in every cell of a constraint table
     - part of about 25,000 core-seconds for the library
     - 34,751.8 core-seconds over 556 decks, each at the cost of its own run (dfxtp_1 9925.0 over 202, dfrtp_4 24,826.8 over 354), 31,052.7 of them in the 372 constraint decks, of which 1094.7 were the kit's index points; over the budget by 39 % with two of six cells
     - ``python -m nuance characterise`` of this change and of two earlier states of it whose decks it shares, on up to eight workers of the eight-core machine with 2.0 GHz cores (Held-out points)
   * - half-tolerance and reference set-up of the test step
     - part of the CI budget
     - the half-tolerance set-up of ``tests/test_step_limit.py`` 265.7 s before and 172.6 s after, the reference set-up of ``tests/test_constraint_second.py`` 114.4 s before and 78.5 s after (with two more points after)
     - both test files of c983632 and of the KLU tree, run at the same time pinned to cores 0 and 1 and to cores 2 and 3 while the Sparse build of the side-by-side run used four workers
   * - dfrtp_4 clear arc at tt_025C_1v80
     - none yet
     - 435.5 core-seconds over 12 decks with four side states, against 226.7 with the two states of a8cc841. tt_025C_1v80 needs no refinement
     - ``python -m nuance characterise --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfrtp_4 --arc RESET_B:Q`` in both trees from empty caches, started together with two workers each on the same four cores (the old one finished after 120 s of the new one's 230 s)
   * - dfrtp_4 clear arc with six side states, and the RESET_B low pulse in two more states
     - counted in the library's budget
     - 3414.1 core-seconds over the 36 clear decks run and 9 from the cache (1484.5 at ss_n40C_1v60, 1431.3 at ss_125C_1v60, 498.5 at tt_025C_1v80, each with its refinement), and 572.9 over the 14 new pulse decks with every other constraint deck from the cache. No run of the four-state arc stood beside it
     - ``python -m nuance characterise --arc RESET_B:Q`` on two workers pinned to cores 6 and 7 while three CI runs used cores 0 to 5, then ``--arc constraints`` on eight workers
   * - refinement of the clear
     - counted in the library's budget
     - 1151.2 core-seconds over 9 decks: 824.0 in round 1 at both ss corners and 327.2 in round 2 at ss_n40C_1v60
     - the same ``make models`` run
   * - CI sample, dfxtp_1 at three corners
     - about 2,000 core-seconds
     - 1985.9 and 1792.7 core-seconds on two workers, 1213.3 and 1093.9 of them in the 24 constraint decks
     - ``.ci/run`` of 0bb807b and of 2a44cb6, each on a clean clone pinned to two otherwise idle cores
   * - CI sample on a slower machine
     - about 2,000 core-seconds
     - 4081.5 and 4143.4 core-seconds for the same 63 decks, 2433.5 and 2501.3 of them in the 24 constraint decks, so each deck took about 2.1 times as long as in the runs above
     - ``.ci/run`` of 5a6dd41, two clean clones run at the same time, pinned to cores 0 and 1 and to cores 2 and 3 of an eight-core machine with 2.0 GHz cores
   * - CI
     - under 60 minutes on two cores, and under 40 minutes while four cells and the wire and path checks are still to come
     - 1958 s and 1616 s. The slower run took 31 s for the set-up, 6 s for the netlists, 1009 s for the sample, 524 s for the tests, 6 s for the merge, 371 s for the sign-off (341 s of it in the faults check with the rebuild of dfrtp_4 CLK to Q) and 10 s for the checks
     - ``.ci/run`` of 0bb807b and of 2a44cb6
   * - CI on a slower machine
     - the same
     - 3702 s and 3734 s, over both budgets. The slower run took 66 s for the set-up, 10 s for the netlists, 2112 s for the sample, 821 s for the tests, 13 s for the merge, 5 s for the map, 682 s for the sign-off (630 s of it in the faults check, then with the rebuild of dfrtp_4 CLK to Q at ss_n40C_1v60) and 23 s for the checks
     - the runs of 5a6dd41 above
   * - CI sample with the centre-first search, slower machine
     - about 2,000 core-seconds
     - 3239.7 and 3250.4 core-seconds for the same 63 decks, 1753.8 and 1761.7 of them in the 24 constraint decks
     - ``.ci/run`` of 4a14bb1, two clean clones run at the same time, pinned to cores 0 and 1 and to cores 2 and 3 of the eight-core machine with 2.0 GHz cores
   * - CI with the centre-first search, slower machine
     - under 60 minutes on two cores, and under 40 minutes while four cells and the wire and path checks are still to come
     - 3008 s and 2998 s, within the first budget and over the second. The slower run took 65 s for the set-up, 13 s for the netlists, 1687 s for the sample, 850 s for the tests, 12 s for the merge, 4 s for the map, 351 s for the sign-off and 24 s for the checks
     - the runs of 4a14bb1 above
   * - CI sample with KLU
     - about 2,000 core-seconds
     - 1348.5 and 1195.8 core-seconds for the same 63 decks, 702.5 and 632.7 of them in the 24 constraint decks
     - ``.ci/run`` of 9fceb68 and of 66148eb, each on a clean clone pinned to cores 0 and 1 of the eight-core machine with 2.0 GHz cores, one after the other with nothing else running
   * - CI with KLU
     - under 60 minutes on two cores, and under 40 minutes while four cells and the wire and path checks are still to come
     - 1397 s and 1282 s, within both budgets. The slower run took 43 s for the set-up, 6 s for the netlists, 697 s for the sample, 398 s for the tests (174 s of them in the half-tolerance set-up and 106 s in the reference set-up of the second simulation), 7 s for the merge, 3 s for the map, 228 s for the sign-off and 14 s for the checks
     - the same two runs
   * - CI sample with provenance and rounded fits
     - about 2,000 core-seconds
     - 889.8 and 882.3 core-seconds for the same 63 decks, 477.2 and 478.1 of them in the 24 constraint decks
     - ``.ci/run`` of a8bbb9b, twice, each on a clean clone pinned to cores 0 and 1 of the eight-core machine with 2.0 GHz cores, one after the other
   * - CI with provenance and rounded fits
     - under 60 minutes on two cores, and under 40 minutes while four cells and the wire and path checks are still to come
     - 941 s and 950 s, within both budgets. The slower run took 26 s for the set-up, 5 s for the netlists, 452 s for the sample, 306 s for the tests (133 s of them in the half-tolerance set-up and 70 s in the reference set-up of the second simulation), 5 s for the merge, 2 s for the map, 142 s for the sign-off and 11 s for the checks
     - the same two runs
   * - CI sample with held-out and added constraint points, searched at tt_025C_1v80 only
     - about 2,000 core-seconds
     - 2093.7 and 2123.7 core-seconds: the whole of dfxtp_1 at tt_025C_1v80 in 1483.8 and 1494.3 over 49 decks, 36 of them constraint decks, of which 28 search held-out and added points, and CLK to Q at the ss corners in 609.9 and 629.4 over 24 decks. The sample of e40ee03, before the held-out points, took 1729.9 over its 63 decks in the same hour
     - ``.ci/run`` of 6dce1ff, two clean clones pinned to cores 0 and 1 and to cores 2 and 3, and ``.ci/run`` of e40ee03 pinned to cores 4 and 5, on the eight-core machine with 2.0 GHz cores, the three started within an hour of each other
   * - CI with held-out and added constraint points
     - under 60 minutes on two cores, and under 40 minutes while four cells and the wire and path checks are still to come
     - 2089 s and 2119 s, within both budgets, against 1830 s for e40ee03 beside them. The slower run took 48 s for the set-up, 7 s for the netlists, 1110 s for the sample, 650 s for the tests, 8 s for the merge, 3 s for the map, 271 s for the sign-off and 19 s for the checks. A run of 1c76b21, whose sample characterised the whole cell at the three corners, had spent 1709.8 core-seconds and 15.5 minutes in the sample, in the second of about ten passes, when it was stopped
     - the same runs
   * - CI sample with a reference probe at every setup point
     - about 2,000 core-seconds
     - 2133.8 and 2147.7 core-seconds: the whole of dfxtp_1 at tt_025C_1v80 in 1511.4 and 1504.9 over 49 decks and CLK to Q at the ss corners in 622.4 and 642.8 over 24 decks, against 1335.2 and 604.9 (1940.1) for the sample of c52d67c beside them
     - ``.ci/run`` of b135f50, two clean clones pinned to cores 0 and 1 and to cores 2 and 3, and ``.ci/run`` of c52d67c pinned to cores 4 and 5, on the eight-core machine with 2.0 GHz cores, the three started together
   * - CI with a reference probe at every setup point
     - under 60 minutes on two cores, and under 40 minutes while four cells and the wire and path checks are still to come
     - 2228 s and 2217 s, within both budgets, against 2132 s for c52d67c beside them. The slower run took 42 s for the set-up, 8 s for the netlists, 1127 s for the sample, 740 s for the tests, 9 s for the merge, 3 s for the map, 278 s for the sign-off and 19 s for the checks
     - the same runs

Before the error control, the CI runs of 1d23498 and 0ee1140 took 3656 s and 3072 s, with the sample at 4652.7 and 3694.0 core-seconds. Between the two runs above, the second simulation moved its 0.25 ps steps out of the tests into the study tool, and its decks took 89 s of the test step instead of 239 s. The sample alone differs by 193 core-seconds between the runs with the same decks. The sample of the slower run lies 14 core-seconds under its budget, so a slower machine can still take it over. The runs of 5a6dd41 found such a machine, where every deck took about 2.1 times as long and CI passed only after 62 minutes. The pull-up fault was then moved to tt_025C_1v80 (see Sign-off), where its decks run about five times faster. The constraint decks were 60 % of the sample. The centre-first search cut them from 2,433.5 to 1,753.8 core-seconds and the sample step from 2,112 s to 1,687 s on that machine. With the pull-up fault at tt_025C_1v80 as well, the slower CI run went from 3,734 s to 3,008 s, which is still over the 40-minute budget, so the sample remains the step to cut next. With KLU in every bench the slower of two runs took 1,397 s, within the 40-minute budget. The runs of a8bbb9b ran the same 63 sample decks in 882.3 and 889.8 core-seconds against 1,195.8 and 1,348.5 in the runs of 9fceb68 and 66148eb, and the decks are unchanged, so the difference is the machine's and not the change's. Those runs were made one at a time, where the runs of 4a14bb1 and 5a6dd41 were two clones at the same time, so part of the difference is the lighter machine. No run of c983632 alone was made.

Constraints
-----------

Setup, hold, recovery, removal and minimum pulse width are found by a search on the offset between two edges, the kit's index points of a table in one deck, and its held-out and added points (Held-out points) in later decks. The constraint testbench (``decks/constraint.sp``, generated by ``nuance/constraints.py``) loads the models once and runs every probe of the table from its control script with ``alterparam``, ``reset`` and ``tran``. Each ``[[constraint]]`` entry of ``cells/CELL.toml`` gives, for each table, a prefix of input vectors that writes the old output value through the clock, the two edges in time order and the new output value.

.. list-table:: Constraint tables of dfxtp_1
   :header-rows: 1

   * - Liberty group
     - Table
     - First edge
     - Second edge
     - New Q
   * - ``setup_rising`` on D
     - ``rise_constraint``
     - D rises
     - CLK rises
     - 1
   * - ``setup_rising`` on D
     - ``fall_constraint``
     - D falls
     - CLK rises
     - 0
   * - ``hold_rising`` on D
     - ``rise_constraint``
     - CLK rises
     - D rises
     - 0
   * - ``hold_rising`` on D
     - ``fall_constraint``
     - CLK rises
     - D falls
     - 1
   * - ``min_pulse_width`` on CLK
     - ``rise_constraint``
     - CLK rises
     - CLK falls
     - 1 and 0
   * - ``min_pulse_width`` on CLK
     - ``fall_constraint``
     - CLK falls
     - CLK rises
     - 1 and 0

dfrtp_4 has the same data and clock tables, with RESET_B held high, and three tables of its clear.

.. list-table:: Clear tables of dfrtp_4
   :header-rows: 1

   * - Liberty group
     - Table
     - First edge
     - Second edge
     - Q
   * - ``recovery_rising`` on RESET_B
     - ``rise_constraint``
     - RESET_B rises
     - CLK rises
     - 0, then 1 stored in time
   * - ``removal_rising`` on RESET_B
     - ``rise_constraint``
     - CLK rises
     - RESET_B rises
     - 0, kept
   * - ``min_pulse_width`` on RESET_B
     - ``fall_constraint``
     - RESET_B falls
     - RESET_B rises
     - 1, cleared to 0

The recovery and removal prefixes write Q = 1 through the clock and then clear it, with D = 1, so that a clock edge that comes after the release stores 1. Recovery uses the ``flop`` criterion, so the edge must store 1 with CLK to Q at most 10 % above its value at a large offset. Removal has a criterion of its own (``removal``). Q must stay below 10 % of VDD from the end of the prefix to the stop of the probe, which has no later clock edge, so a glitch that returns low is a failed probe, and so is a probe in which Q rises to the rail. A search of removal with the recovery criterion would end on the recovery boundary with its sign flipped (finding S2 of the design review), and ``test_removal_search_does_not_return_the_recovery_boundary_with_its_sign_flipped`` holds the two apart. Since no offset can both store 1 in time and keep Q low, recovery plus removal must be positive at every point, and the same holds for setup plus hold of each data edge. ``test_no_offset_passes_both_sides_of_a_committed_window`` checks both on the committed model files.

``tests/test_clear_second.py`` simulates the first point of both ss_n40C_1v60 tables again (slews of 0.01 ns) with a stimulus of its own. A running clock writes Q = 1, RESET_B clears it with CLK low and is released at an offset from the next CLK edge, and Q is watched up to 0.1 ns before the edge after that, a 4 ns period later. The step is 4 ps and the load 1 fF. A release 10 ps on the passing side of each written value must pass and one 10 ps on the other side must fail, by the same mode objects. Run with ``pytest tests/test_clear_second.py`` on the model files committed with it, recovery stored 1 with CLK to Q 9.7 % above its value at a 2 ns offset on the passing side and 12.2 % above on the other, and removal kept Q at 0.013 V on the passing side while Q rose to the rail on the other. The removal value with its sign flipped, a release 0.56 ns before CLK, stores 1 in time.

A table can list several data states, each searched in a deck of its own, and each point then takes the greatest value over the states, because a Liberty constraint without a condition must hold for all of them. The pulse widths of dfxtp_1 are searched storing 1 over Q = 0 and storing 0 over Q = 1. The RESET_B low pulse of dfrtp_4 is searched in the clear arc's six side states (D = 1 and D = 0, each with CLK low, with CLK high after an edge that held Q at 1 and with CLK high after an edge that wrote it from 0). Recovery and removal are searched with D = 1 only, because the clock edge after the release must store a value that differs from the cleared Q for either to mean anything. The model file keeps the values of every state and the state that gave each written point.

The offset runs from the 50 % point of the first edge to that of the second, so a larger offset is easier in every table and the written value is the smallest offset that passes. Edges are straight ramps of the index slew over 20 % to 80 %. The related pin's slew is index_1 and the constrained pin's slew is index_2, as in the kit's ``vio`` template. The prefix moves one input a nanosecond with 50 ps edges. A pulse narrower than its full ramp is a triangle that stops short of the rail at its 50 % width. The output is loaded with the first index load of its delay table.

Each probe passes or fails by the criterion of its mode (``nuance/criteria.py``).

.. list-table:: Pass criteria
   :header-rows: 1

   * - Mode
     - Passes when
   * - ``flop``
     - Q ends past 90 % (rising) or below 10 % (falling) of VDD, and CLK to Q is at most 10 % above the reference
   * - ``pulse``
     - Q ends at the new value
   * - ``latch``
     - Q ends at the new value after GATE_N rises, and D to Q is at most 10 % above its transparent value
   * - ``removal``
     - Q stays below 10 % of VDD, glitches included, from the end of the prefix to the stop of the probe
   * - ``gate_enable``
     - GCLK reaches 90 % of VDD with the next CLK high, and CLK to GCLK is at most 10 % above the reference
   * - ``gate_hold``
     - GCLK reaches 90 % of VDD and stays there until CLK falls, and both CLK to GCLK and the GCLK width are within 10 % of their values at a large offset
   * - ``gate_disable``
     - GCLK stays below 10 % of VDD through the next CLK high

Each mode is one object in ``nuance/criteria.py``. It holds the measure statements that a probe of the mode runs, its pass criterion, the delay it times and the edge that delay starts from, whether it needs a reference, the index whose ramp cannot move that reference where its edge comes second, and whether its search takes model steps on that delay. The deck generator, the replay and the model file all call it.

.. list-table:: Modes
   :header-rows: 1

   * - Mode
     - Timed delay
     - Reference shared along
     - Steps
     - Measured by the testbench
   * - ``flop``
     - CLK to Q, from the related edge
     - constrained slews where D comes after CLK (hold, one for each CLK slew); none in setup and recovery
     - model
     - yes
   * - ``pulse``
     - none
     - no reference
     - bisection
     - yes
   * - ``latch``
     - D to Q, from the constrained edge
     - related slews where GATE_N comes after D (setup, one for each D slew); none in hold
     - model
     - with dlxtn_1
   * - ``removal``
     - none
     - no reference
     - bisection
     - yes
   * - ``gate_enable``
     - CLK to GCLK, from the related edge
     - none, since GATE comes first
     - model
     - with dlclkp_4
   * - ``gate_hold``
     - CLK to GCLK, from the related edge
     - constrained slews (GATE comes after CLK)
     - bisection
     - with dlclkp_4
   * - ``gate_disable``
     - none
     - no reference
     - bisection
     - with dlclkp_4

A cell description that names a mode with no measure statements is refused. The criteria of those modes are tested on constructed outcomes in ``tests/cases/probes_*.json``.

The reference is the same probe at a large offset. One reference probe serves every point of a line of the table only where the edge of the mode's index comes second and cannot reach the timed delay: the far D edge of a flop's hold, which the reference probe leaves out, so that every point of a CLK row runs the same transient, and the GATE_N edge that closes a latch after D to Q. A latch times D to Q from the D edge, which depends on the D ramp, so its reference is never shared across D slews. Where the constrained edge comes first, as in setup and recovery, it lies inside the reference probe and each point takes its own. CLK to Q of dfrtp_4 at a large offset is 1.9556 ns after a 0.01 ns RESET_B ramp and 1.9505 ns after a 5 ns one (ss_n40C_1v60), and where the push-out grows by 0.3 ps of delay a ps of offset, a reference shared along the row from its first point wrote the recovery at CLK 5 ns and RESET_B 5 ns as 0.1342 ns, 18.2 ps short of the 0.1524 ns where the point passes with its own (``tests/test_constraint_alone.py``). CLK to Q of dfxtp_1 moves by less than 0.4 ps across D ramps, and its own references moved the setup values at the points that both searches share by -0.9 to +1.1 ps, about the 1 ps resolution of the search. Those of dfrtp_4's setup moved by -0.9 to +1.0 ps, and its recovery by -3.9 to +39.9 ps at ss_n40C_1v60, -1.7 to +31.5 ps at ss_125C_1v60 and -1.1 to +8.8 ps at tt_025C_1v80, always later where the move was larger than 4 ps. The hold, removal and pulse width decks did not change and came from the cache. These are the model files of ``python -m nuance characterise --arc constraints`` of this change, each cell at the three corners (Held-out points).

The reference offset is the larger of 2 ns and the two full ramps apart plus 0.1 ns, at the point's own ramps, or over the slowest point of a shared line. A reference probe is not searched and its ramps fix its length, so it has a limit of its own, 25 ns: both pins at a 5 ns slew after the 3.5 ns prefix of a recovery table take 20.567 ns, over the 20 ns of a searched probe. A deck of held-out or added points (Held-out points) takes the reference of each line or point that an earlier deck measured, and probes one only for a new one. A reference probe whose output does not move fails the run. A probe whose output does not move is a failed probe and the search goes on. The model file records, for every point, the point whose probe served as its reference.

Search
~~~~~~

Offsets, ramps, timed delays and brackets are whole ticks of 0.1 ps, in the deck and in Python. The deck rounds each measured delay to a tick and prints offsets and delays in ps, which six digits carry exactly, so the replay follows each step of the deck to the last bit.

The points of a table are walked in a snake through the rows, so that each point follows a neighbour. The first probe of a point is placed at a value predicted from the points already finished, and the prediction is of one of four kinds:

.. list-table:: Start predictions
   :header-rows: 1

   * - Kind
     - Taken when
     - Predicted value
     - First outward step
   * - pair
     - the step from the previous point was already made one line over, between two finished points
     - the previous value plus the change of that parallel step
     - 5 ps
   * - first
     - the point is the first of the walk
     - the class plane a + k\ :sub:`r` r\ :sub:`related` + k\ :sub:`c` r\ :sub:`constrained` in the full ramps
     - 40 ps
   * - line
     - the point behind the previous one on its line is finished
     - the previous value plus the class curvature times the last slope of the line, times the change of ramp
     - 40 ps
   * - axis
     - any other point
     - the previous value plus the class plane's slope times the change of ramp along the step
     - 40 ps

A class is one kind of table, a timing type, pin and table (``setup_rising`` on D, ``rise_constraint``). ``decks/constraint_start.toml`` holds each class's plane and curvature, generated by ``tools/prediction_study.py`` from the recorded tables. A table whose class is not in the file starts its first point at 0 (a pulse width at 1.01 ns), repeats the last step of a line whole and starts an axis point at the previous value. The weights of a prediction are whole multiples of 1/65536, so the deck sums them without rounding and rounds the sum to a tick. The prediction study (``reports/prediction_study.md``) scores these rules and two that would need another deck's table on every recorded point. Over the 378 points of the model files of 9d5539f the class rule was 49.3 ps off at the median and 838.1 ps at most, against 179.4 ps and 2,753.0 ps for the older rule that used only the table's own points. The classes are fitted on those same tables. Fitted without the point's own corner, as for a corner not built yet, they were 66.9 ps off at the median. A pair prediction was 11.4 ps off at the median and every other kind 67 to 146 ps, so the first outward step is larger after a prediction that is not a pair.

The first probe is at the prediction. While no probe has both passed and failed, the search steps outward from the last probe, down after a pass and up after a fail, doubling the step after each probe. At most 12 outward steps are taken, which reach 20 ns from a 5 ps step. The least passing offset and the greatest failing offset then bracket the written value.

Inside the bracket, a ``flop``, ``latch`` or ``gate_enable`` search steps on the timed delay wherever its last probe had one. The form d = d\ :sub:`0` + exp(q - x/s) is fitted exactly through the three timed probes nearest the bracket, and the step aims 0.5 ps past the offset where the fit reaches 1.1 times the reference, on the passing side, at least 1 ps inside each end. 1/s is found by 48 bisections of its logarithm between 40 over the spacing of the first two probes and 2\ :sup:`20` times less. The fit needs falling delays that bend upward, and at that least 1/s it already bends enough to refuse a straight line, whose exp(a/s) - 1 would keep too few digits further down. Where the fit has no solution, or only two probes have a delay, the secant through the nearest timed probe on each side is taken instead, or through the two nearest on one side. A root further outside the bracket than the bracket's width is not believed. The search bisects after a probe with no output edge, when no root is believed, when the bracket is under 2 ps wide, and once after two model steps in a row that did not halve the bracket. The other modes always bisect, because a ``pulse``, ``removal`` or ``gate_disable`` probe only stores or does not, and ``gate_hold`` bounds two figures from both sides. The search stops when the bracket is at most 1 ps wide, and the passing end is written. A point that does not narrow to 1 ps in 40 steps fails the run.

The fit, the secant and every rounding run in the deck's control language, and the replay repeats them operation by operation in Python. ngspice and Python use the same ``exp``, ``ln`` and ``sqrt`` of the C library on a machine, and the offsets they give are whole ticks, so a replay that differs by one tick from the deck fails the run. Halving where the fit has no solution, as first planned, was tried against the secant in two trial runs of the 24 dfxtp_1 constraint decks, made with a patched copy of the rule that the repository does not keep. Halving took 8.01 transients a point and the secant 7.79, so the secant was taken, and the rule that disbelieves a root far outside the bracket brought a third trial to 7.74.

``tools/search_side_by_side.py`` runs the constraint decks of both cells at the three corners with the search of an older commit and with the present one, alternating in one pool, and writes ``reports/constraint_search.json``, which ``make report`` renders in each cell's report. Against the widening search of 9d5539f, the present one took 8.20 transients a point over the 378 points instead of 11.15, and 5,981.3 core-seconds instead of 7,490.5. Every written value lay within the older search's final bracket widened by 1 ps, and no value moved by more than 0.9 ps. With ``--dense`` the tool also searches up to three points of every ss_n40C_1v60 table alone to 0.2 ps. Of those 66 points, 65 were run, and both searches wrote every value from 0.5 ps below to 0.9 ps above the dense passing end, except the recovery point of ``nuance:constraints:recovery-reference``, 9.8 ps below it. The point that was not run is the last recovery point, whose reference alone would need a 20.567 ns transient. The new decks of that run are the ones that wrote the committed tables, through ``make models ARCS=constraints``, which rebuilds only the constraint tables of the committed model files.

Each probe stops 0.3 ns after the end of its later ramp and at least 2 ns after the 50 % point of each edge. The reference probe of a hold table does not wait for its far D edge, which comes after the stop. The prefix and the ramps of a point fix the least and the greatest offset whose probe stops within 20 ns, and every bracket is kept inside them. A bracket that would have to widen past them fails the run instead of running a longer probe. At ss_n40C_1v60 the low pulse at a 5 ns slew is 4.81 ns wide, over the 4 ns bench clock period, and its probes may reach 6.87 ns before the limit (``test_low_pulse_near_the_stop_limit``).

A probe takes the error control of the constraint kind (Error control). Its step limit is the guard of that kind, the same for every probe. ``tests/test_step_limit.py`` searches one hold point again with the settings halved.

Every probe prints its offset, the output level at its end and at the start of the edges, its stop time, its verdict and, when the output moved, its delay. A removal probe also prints the greatest output level from the end of the prefix to its stop. ``constraints.replay`` walks every search again in Python from these lines with the same mode objects and step rule. It fails when a probe ran at another offset than the search gives, when the Python criterion disagrees with the deck (except for a level within the six printed digits of its bound), when the deck and the search end or stop differently, when the prefix did not leave the old value (Q low for removal, which keeps it), when a probe needs more than 20 ns, or when a value is missing, not a number or not a whole tick. The model file keeps each table with its deck, load, transient count of every point, reference delays and the point that served each, prediction kinds, first probes and first steps, outward steps, model steps and final brackets. The key of the result cache is the deck text, which holds the whole search, so a change of rule or limit misses the cache.

``signoff`` simulates one point of each table and requires the cell to work at the written value and to be disturbed 30 % short of it.

Later cells add their own rules:

- SCE of sdfxtp_2 and DE of edfxtp_1 are searched in every data and stored state in which the pin changes the captured value (for SCE rising: D=0 with SCD=1, and D=1 with SCD=0). Each table point takes the worst result over those states. The constraint budget counts each state as a search of its own.
- The clock-gate hold of dlclkp_4 passes only when GCLK reaches 90 % of VDD and stays there until CLK falls, with CLK to GCLK and the GCLK width within 10 % of their values at a large offset. A runt pulse on GCLK is a fail, and so is a gated edge that comes late with its width nearly whole.

Wires
-----

Wires, their reduction and SPEF are not built yet. The extraction carries no temperature coefficient, so each ladder will be scaled by the ratio that the kit's ``sky130_fd_pr__res_generic_mN`` model gives at the corner's temperature before Elmore, pi, SPEF and the ngspice path use it. One SPEF is written for each corner, and a test compares its total R with the per-unit R of that corner times the length.
