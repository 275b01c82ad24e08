Design review
=============

This table keeps the faults found in the plan before design work, and in a second reading of the plan
and the specification. Each row gives the failing case, its severity, the fix or the reason there is
none yet, and the test or run that covers it. Rows 11 to 18 come from the second reading, which measured
the first landing against decks of its own. Rows 19 and 20 come from a reading of the code, and from unit
tests written for parts that had none. Row 21 comes from the unseen-point check of the kit cells. Rows
22 and 23 come from ``.ci/run`` on a clean clone of ec939fb and a reading of the changes before it. Rows
24 to 26 come from the cost profile of the CI sample at ec939fb and the changes made to cut it. Rows 27
and 28 come from the second reading again, taken up with the full corner set. Rows 29 to 36 come from a
fourth reading, which ran ``.ci/run`` on a clean clone of 01c6200, a probe of its own and the changes
since ec939fb, and row 37 from the CI time measured on 2 cores after those repairs. Rows 38 to 40 come
from a fifth reading, which counted the points that each related pin's tables need. Rows 41 and 42
come from the second reading again, taken up with the derate SDC, and row 43 from a timed path of a weak
driver into large inputs. A fix
whose part is not built yet is carried as a row of ``signoff/pending`` that states the rule.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The outputs of the sense amplifier, after Fig. 2 of "Integral Impact of BTI and Voltage Temperature
       Variation on SRAM Sense Amplifier" (the sense-amplifier ageing paper), Section II.A under "SRAM
       Sense Amplifier", were its latch nodes. A load of about 1 fF on one output flipped a read 0, and the delay was still measured for the
       wrong read.
     - high
     - A two-inverter buffer on each latch node, final levels measured at every sensing point, and widths
       chosen so that the aged latch resolves 100 mV at 398 K and 1.62 V (100 mV is the differential
       input of the sense-amplifier ageing paper, Section IV.A). Built with justa_sc__salatch_1.
     - The deck tests ``[sensing]``: the aged latch at age1e8_worst_398K_1v62 resolves every read from
       100 mV down to 5 mV with 0.130 pF on OUT alone, and a deliberately unbalanced latch in
       ``tests/cases/`` fails its drive probe; the unit test "an edge point also holds the other output".
   * - 2
     - signoff would drive the bitlines rail to rail, so OUT sits at 0.35 V before SAE rises, and a plain
       rising_edge model does not say that OUT returns high after a read.
     - high
     - A ``[[cell]]`` entry with levels, ``legal = "BL ^ BLB"`` and ``precharge = "!SAE"``, and a model that
       holds the outputs high while SAE is low. Built with justa_sc__salatch_1.
     - ``signoff run`` with the cell's ``[[cell]]`` entry at both CI corners: logic, liberty and arcs pass.
   * - 3
     - Two active cycles in 200 (the best case of the sense-amplifier ageing paper, Section III.A) apply
       only two vectors of the Gray walk, so for addrsel5 the vector 11111 never occurs and the WL inverter
       PFET and four series NFETs do not age.
     - high
     - Duty is f times the mean over one-cycle runs of every vector of the walk plus (1 - f) times the
       idle duty. A stress run in which an input never toggles fails.
     - Unit tests on hand duties and on a stuck input; the long-run cross-check of clkinv_8 in
       ``make check`` (``stress-checks``), all three workloads within 0.01.
   * - 4
     - With the idle vector low, PFETs at the best workload have a duty near 0.995 and relaxation removes
       only 5% of their shift, so the relaxation fault moved clkinv_8 rise by 1% at most.
     - high
     - The named arc is fixed before the run: clkinv_8 A to Y cell_fall at the slowest slew under the best
       workload, whose NFETs have a duty near 0.005. The rise arc stays as a second check, listed as a
       miss with its shift while it moves less than the bound. Choosing the arc that a patched build
       moves most would swap a failing case for a passing one. The faults are not built yet.
     - ``brief:fault-relaxation``.
   * - 5
     - Operating conditions and voltage_map came from the tt header, so a 398 K, 1.62 V library said 25 degC
       and 1.8 V and still read without a warning.
     - high
     - Operating conditions, nominal values and voltage_map are written from the corner. Only units,
       thresholds, slew derate and the driver waveform come from the header.
     - Unit test of the 398 K, 1.62 V header; signoff's liberty check on age1e8_worst_398K_1v62.
   * - 6
     - The derate factor came from the largest ratio over the table, which sits at slow slew and light
       load (2.2 to 3.2 on clkinv_8 rise against 1.25 elsewhere), and the only gate was one-sided.
     - medium
     - Superseded by row 12, whose fix is built.
     - Rows 12, 41 and 42.
   * - 7
     - With one deck per side state, probes in every build, power decks and fault builds, CI came to about
       925 CPU-minutes.
     - high
     - Decks sweep side states and the grid on one model load, cut at 50 points and probed once a timing
       group (row 25). Power, pin capacitance and delays come from the same transients. Grids are refined
       by ``make grids`` and committed, so CI never probes.
     - The CI wall time on 2 cores in the README.
   * - 8
     - A print step tied to the slew caps ngspice's time step, and a 75 ps step moved a 1.5 ns-slew
       output slew by 13%.
     - high
     - The step is given explicitly as a tenth of the expected output slew and never above 10 ps. The
       expected slew comes from probe runs of both edges, once a timing group. A fifth of the expected
       slew was tried and moved energy entries by up to 0.6 fJ, so the tenth stays (Method, section
       Run cost).
     - Deck test: clkinv_8 at 1.5 ns and the heaviest load, at the chosen 10 ps step against a 1 ps
       step, within 0.5%.
   * - 9
     - signoff plants a fault in a copy of the project; a copied CMake tree compiles the original
       sources, so the fault is not planted.
     - high
     - Each fault's build (``make fault-arc``) configures a fresh tree, ``build/fault_cmake``, inside the
       copy by a relative path, which ccache fills for every source the patch left alone, and remakes the
       named arc of the named cell at the named corner with it. Its command checks that arc.
     - signoff's faults check on ``tests/faults/shared_transient.patch`` (``signoff/justa_aged.toml``). The
       three faults of the specification are not built yet (``brief:fault-relaxation``,
       ``brief:fault-hours``, ``brief:fault-chi``).
   * - 10
     - The full library takes more than one session on 2 cores, and a cache under ``build/`` is lost with
       a fresh work tree.
     - medium
     - ``make lib`` works corner by corner through make's own targets, so a stopped run resumes. Deck
       results are cached outside the work tree, under ``JUSTA_CACHE``, ``XDG_CACHE_HOME/justa`` or
       ``~/.cache/justa``, keyed by a hash of the deck and the model files.
     - ``[cache]`` and ``[pool]`` unit tests and ``make bench``. A measured run of the full corner set is not
       made yet (``brief:corner-set``).
   * - 11
     - ``make lib`` wrote every corner, but the unseen-point check ran only in ``make check`` on a sample,
       so an aged table that missed between grid points could be merged. On the kit grids (commit
       24f75a2) ``justa unseen`` found clkinv_8 missing by 5.5% (rise_transition, age0_298K_1v80).
     - high
     - Every corner that ``make lib`` writes has its unseen-point check run before the merge, and a cell
       that misses is left out and must stand in the pending list by name. The four kit cells without
       an aged CI corner join one once they are built.
     - ``make lib`` and the gate in ``make check``; ``brief:aged-kit-cells``.
   * - 12
     - The late derate ignored entries whose fresh delay is below a quarter of the input slew. In
       ``make lib`` at age0_398K_1v62 and age1e8_worst_398K_1v62 (commit 0028621), clkinv_8 rise at
       1.5 ns and 0.5 fF ages by a factor 2.05, against 1.12 to 1.35 on the drive-set entries, so the
       derated fresh library would be about 40 ps early there.
     - high
     - The factor covers every positive-delay entry up to a stated input slew, 0.282311 ns (a kit slew
       point, so a point of every grid), which the SDC sets as ``set_max_transition``; where the stated
       slew lies between two points the point above is taken too, because OpenSTA interpolates between
       them. The derate check holds a path from the stated slew at 0.5 fF.
     - ``[derate]`` unit tests of the stated slew (on a point, between points, below and above the grid);
       ``make derates`` (path ``light_clkinv8_nand2``).
   * - 13
     - Both edges of a point shared one transient, and the falling edge started after a gap sized from the
       output slew. In aged addrsel5 (age1e8_worst_398K_1v62, S4 to WL, 0.01 ns, 0.5 fF) node X still sat
       near 0.11 V when S4 fell, and the written cell_fall of 0.1365 ns was 7.5% fast. A longer gap does
       not help, because stack nodes creep on subthreshold current: nor4b_2's rising output was still 2.3%
       fast after a 100 ns hold.
     - high
     - Every edge is a transient of its own, started from the DC operating point of its input state, as
       signoff starts a combinational edge. The table entry above is now 0.1475 ns (``.ci/run`` at commit
       ee7a3ec).
     - Deck tests ``[settled]``: the written addrsel5 entries at 0.5 and 0.9 fF, and the characteriser's
       nor4b_2 point at age0_398K_1v62, each against a one-edge deck of the test's own within 0.5%.
       nor4b_2 is written at age0_298K_1v80 only, so its point stands in for a table at
       age0_398K_1v62 until an aged corner holds the cell (``brief:aged-kit-cells``).
   * - 14
     - The unseen-point check ran the characteriser's own deck, parser and side-state choice, so it could
       never see row 13, and its anti-diagonal skipped addrsel5's first two load intervals, where the aged
       S0 table's worst error lay.
     - high
     - The check has its own deck template (``decks/unseen.sp``), its own record reader, side states taken
       from the written function and its own choice of the slowest, with a 1 ps step. Its points visit
       every slew and load interval and each corner cell of the grid, at 0.3 and 0.7 of an interval.
     - ``[unseen]`` unit tests; the planted fault ``tests/faults/shared_transient.patch``, a ``[[fault]]``
       whose command is the unseen-point check.
   * - 15
     - Pin capacitance was the charge over the whole swing, which depends only on the end states, so rise
       equalled fall (clkinv_8 A 17.98 fF both). The falling timed path read 5% slow, and stage errors of
       opposite sign cancelled on the rising one.
     - high
     - rise_capacitance and fall_capacitance are the charge up to the input's 50% crossing over VDD/2. The
       definition is declared under ``[models] differs``, which switches off signoff's comparison of every
       pin's capacitance.
     - The delay-matched run (``make pin-loads``) on every input pin of the CI sample; stage arrivals of
       the timed-path check.
   * - 16
     - The long-run duty cross-check named a copy's internal nodes ``bestx`` in the devices and ``best_x``
       in the stress sources, so it stopped on a singular matrix for any cell with an internal node. It
       passed only because clkinv_8 has none.
     - high
     - One function names the nodes and devices of a copy for both.
     - Unit test of a two-copy long-run deck on a buffer with an internal node; addrsel5 in the CI
       cross-check.
   * - 17
     - max_capacitance was the fresh kit's. Aged clkinv_8 reaches a 1.60 ns output transition at its
       1.38 pF, past the 1.5 ns max_transition of every input.
     - medium
     - max_capacitance is written per corner and output as the largest load whose output transition at
       the largest input slew stays within max_transition.
     - Unit tests on ``tests/cases/transition_max_load.lib``.
   * - 18
     - slew_derate_from_library was read from the header and never used. It is 1.0 in sky130, so no table
       was wrong.
     - low
     - The input ramp's full swing is the Liberty slew over the derate and the slew-threshold share, and
       every measured slew is multiplied by the derate.
     - Unit tests on ``tests/cases/header_tt.lib``, whose derate is 0.5.
   * - 19
     - The Liberty writer took a table whose rows did not match its indexes, an index that did not rise,
       or a value that was not finite, and read past the end of an empty index_1. The tables JSON reader
       accepted an empty index. The paths reader took a side input held twice, an instance on a net
       nothing drives and a path that did not end at its to port. A LOWLVPWR port became a signal node.
     - medium
     - One table check (both indexes rising and finite, a row per index_1 value, a column per index_2
       value, finite values) guards the writer and the tables JSON reader. The paths reader refuses
       repeated inputs and checks the stage nets itself. Every port named like a supply, other than the
       four the decks drive, is refused.
     - ``[liberty]``, ``[paths]`` and ``[netlist]`` unit tests.
   * - 20
     - The gate over ``signoff/pending``, the unseen verdict, the specify tolerance, the duty cross-check
       and the figures' ranking lived in ``main.cpp``, where no test reached them, and the stage folders
       included each other in loops.
     - medium
     - The checks live in ``src/verify/`` and every limit in ``src/common/limits.h``. The shared types
       are in ``src/common/``, and each stage folder includes only earlier ones.
     - ``[gate]``, ``[specify]``, ``[duty]`` and ``[interpolation]`` tests just past each limit; the
       ``[layers]`` test over the source tree.
   * - 21
     - Side states of a221oi_1 A1 tie on delay within 0.3% and differ in slew by 25%. With the slew of
       the strictly slowest state, the falling slew table jumped between neighbouring loads, and the
       unseen-point check missed by 17% inside the first grid cell.
     - medium
     - A slew entry is the largest slew of any sensitising state, and the unseen-point check takes the
       largest of its own runs. Screening keeps the state of the largest slew at each grid corner too.
     - ``[tables]`` and ``[unseen]`` unit tests; the unseen-point check on a221oi_1 at age0_298K_1v80.
   * - 22
     - With TERM unset or ``dumb``, yosys-abc never returned, so ``make check`` waited forever in
       ``make synth``. Yosys waits for readline's echo of each ``source`` command, and readline without a
       terminal type scrolls a line wider than 80 columns sideways, so the echo loses its start. The
       temporary folder under ``build/synth`` makes that line 80 columns or more.
     - high
     - ``synth/map.tcl`` sets COLUMNS to 4096 and INPUTRC to ``/dev/null`` (a user's key bindings can
       swallow the newline too). Every yosys stage of ``synth/synth.tcl`` is stopped after 300 s and
       fails with a message, and ``make synth`` bounds each library's run.
     - Synth tests under TERM unset and TERM=dumb in folders whose temporary path passes 80 columns; a
       stage past its bound; ``.ci/run`` with TERM unset.
   * - 23
     - The gate keyed a cell left out of a library as ``justa:liberty:...`` at every corner, but signoff
       judges the aged corner under ``justa_aged``, so a left-out aged cell could be listed for the gate or
       for signoff, never for both.
     - high
     - The gate reads every signoff configuration and keys the cell once under the name of each one that
       judges the corner. A corner that none judges fails the gate.
     - ``[gate]`` tests with an aged left-out cell under its own key, under the other configuration's key,
       and under two configurations that judge one corner.
   * - 24
     - Characterisation decks load a cut-down copy of the kit's ``tt`` section that holds only the
       devices of the cell, because loading the whole section took 18% of the sample's ngspice CPU. A
       cut that dropped a parameter, or kept a stale copy, would move every table, and checks that
       loaded the same cut would agree with it.
     - high
     - The cut keeps every top-level ``.param`` and ``.option`` line of every file the section reaches,
       in order, and the ``.subckt`` and ``.model`` definitions the netlist names, with those they name.
       A name it cannot find fails. Its file is named by a digest of its text. The unseen-point check,
       the timed paths, the pin-load check and signoff load the whole section.
     - ``[models]`` unit tests; the deck test that runs one a221oi_1 point on both; the unseen-point
       gate at both CI corners; ``justa compare`` of the CI sample against ec939fb.
   * - 25
     - Cutting sweeps by the number of workers, as first planned, gives other decks and other cache
       keys on 2 cores than on 8. ngspice's supply-charge integral moved by 0.17% between two decks that
       held the same point of clkinv_8 (whole ``tt`` section, run here), so power tables could differ by
       machine.
     - medium
     - Decks are cut at a fixed 50 points, in whole rows of loads. Each timing group is probed once and
       its sweep decks take the probe's figures, so a deck costs about 0.2 CPU-s more than its points.
     - ``[sweeps]`` unit tests; ``make bench``, whose profile gives the CPU before the first point.
   * - 26
     - Each edge ran ``alterparam`` and ``reset``, and a reset expands the models again (30 ms an edge
       of clkinv_8). Altering the sources in place instead starts each DC operating point from the last
       solution, which moves results within the solver's tolerance.
     - low
     - Sources and the load are altered in place. Delay, slew, capacitance and leakage came out equal to
       ec939fb at every entry; 5 of about 14,000 energy entries moved by 0.50% to 0.78% (at most 0.014 fJ),
       which stand as a listed miss in the README.
     - ``justa compare`` of the CI sample against ec939fb, run at this change.
   * - 27
     - With the idle vector low, the workload called best stresses PFETs whose gates follow an input
       almost all the time, so at 1e8 s, 398 K and 1.62 V clkinv_8's PFETs shift 148 mV under best and
       98 mV under worst, and A to Y ``cell_rise`` at 0.1225 ns and 26.3 fF is 90.7 ps under best against
       84.4 ps under worst. A sign-off at the corner called worst is optimistic for every such edge.
     - high
     - ``justa workloads`` reports the slowest workload of every cell and output edge from the tables at
       the three corners (``make workloads``). Best is the slowest for 11 of the 22 output edges of the
       nine cells, worst for the other 11 and mid for none (method notes, Workload names). ``make grids``
       probes each output edge at its own slowest aged corner. The late SDC of each age, temperature and
       supply takes the largest late factor over the three workloads and the least early one.
     - ``[workloads]`` unit tests (unequal values in both orders of the corners, ties, negative and
       opposite-sign entries, missing groups); ``make workloads`` on the tables of 14251ae's characteriser;
       the README table; ``[derate]`` unit tests of the pick over workloads (both orders, ties, a
       negative entry).
   * - 28
     - At 0.6 CPU-s a point, the first plan's CI sample was 84 to 108 minutes on 2 cores. Measured here,
       the sample that the corner set asks for (every cell at the kit median, the timed-path cells at
       398 K and 1.62 V fresh, under each workload and after 87,600 h) took 8,660 CPU-s in ``make
       check`` of commit 0efc5ec on 8 cores, against the roughly 6,800 CPU-s that 60 minutes give on 2
       cores. Characterisation was 3,755 CPU-s of it, the unseen-point checks 2,900 and the pin-load check
       730.
     - high
     - ``justa plan`` counts the points of every cell and corner after its screening decks, and ``make
       check`` prints the count before it characterises. Side states are screened at the grid's corner
       entries within 2%. The unseen-point decks alter their sources in place (12% less CPU, identical
       results on four cells). fa_1 (1,791 CPU-s at the kit median) and age1e8_mid_398K_1v62 (about 490)
       are left out of the sample and listed in ``signoff/pending``, and every corner and cell outside
       the sample is checked by ``make lib CORNERS=all``.
     - The point count (15,842) and the CI times in the README: ``.ci/run`` of commit 5dcab8b took
       2,800 s on 2 cores. The ``[plan]`` deck test, whose planned points equal the points that
       characterisation runs.
   * - 29
     - ``make lib CORNERS=all`` printed ``left out of CORNER: CELL`` and went on, and a report that
       ``justa verdict`` could not read took the same branch. No gate read ``build/full`` and nothing ran
       ``signoff/justa_full.toml``, so a cell could drop out of the full set without a failure.
     - high
     - ``justa merge`` builds each corner's library and fails on a report that is missing, garbled, of
       one arc, or of another cell or corner; ``justa verdict`` exits 1 for a miss and 2 for a report it
       cannot read. The full run ends with ``make full-gate``: the gate of ``make check`` over every
       corner's reports under ``justa_full``, then ``signoff run signoff/justa_full.toml``.
     - ``[merge]`` unit tests on one corner of two cells (a failed report, a garbled one, a missing one,
       a one-arc one and one of another corner); ``[gate]`` tests.
   * - 30
     - ``justa unseen --arc`` wrote to the cell's own report. After a one-arc check of S0 to WL that
       report held S0 to WL alone with ``pass`` true, and the next ``make lib`` merged the cell, even
       where S4 to WL had failed before.
     - high
     - Every report names the arc it checks (``"arc": null`` for the whole cell). ``make unseen-check
       ARC=R:O`` writes ``CELL.unseen.R-O.json``, and ``justa verdict``, the merge and the gate refuse a
       one-arc report where a cell's is read.
     - ``[gate]`` test "a one-arc unseen report never stands for its cell"; the ``[merge]`` case of a
       one-arc report; signoff's faults check, whose command reads its report through ``--arc``.
   * - 31
     - ``make grids`` chose each output edge's slowest aged corner among the three 1e8 s corners at 398 K
       and 1.62 V, so age87600h_worst_398K_1v62, which ages every device more, was never probed, and no
       corner at 298 or 348 K was ever a candidate.
     - medium
     - Every aged corner is a candidate. Each runs every timing group at the four corner entries of the
       kit's grid, and the pick follows the rule of ``justa workloads``. Rising outputs came out slowest at
       298 K and 1.62 V and falling outputs at 398 K and 1.62 V, mostly after 87,600 h.
     - ``make grids`` run again (method notes, Grids); ``[config]`` case of a ``[grids]`` that lists
       aged corners; ``justa compare --shared-points`` of the CI sample before and after.
   * - 32
     - Under ``.ci/run`` the first fault build compiled all 36 objects again (0 ccache hits, 329 s on the
       faults check), although it only patched one source. signoff, a Python program, sets ``LC_CTYPE``
       to C.UTF-8 for its children where the locale is C, and ccache hashes ``LC_CTYPE``.
     - medium
     - The Makefile keeps ``LC_CTYPE`` out of every recipe. Each fault build prints its ccache hits, and
       ``make check`` prints them from signoff's build log and fails without them.
     - A fresh clone built with ``LANG`` unset and its fault tree built under a Python parent: 0 of 36
       hits before the fix, 36 of 36 after; the faults check of ``.ci/run`` in the README.
   * - 33
     - ``main.cpp`` had grown to 923 lines, with every subcommand's options, stage glue and printing, and
       a ``main()`` of 207 lines.
     - low
     - Each stage folder wires its own subcommands (``commands.cpp``), and ``main.cpp`` keeps the
       program's options and the dispatch (46 lines). The project's files are read in ``liberty/``, so
       ``bti/`` now comes after ``liberty/`` in the layer order.
     - ``[layers]`` unit test; ``farm-studio look``, which draws no include that runs back up.
   * - 34
     - ``justa plan`` printed an ``other`` count that was 0 for every cell, and its deck test ran nand2_1,
       whose arcs have one state each, so neither ``other == 0`` nor ``screen == 0`` could fail.
     - low
     - ``other`` is gone; the plan counts screening and whole-grid points. The deck test runs mux2i_2,
       whose A0 and A1 arcs screen two states each. No cell of the set drops a whole state since the 2% margin (a221oi_1
       keeps 21 of 21 at four aged corners, mux2i_2 4 of 4), so the test holds ``sweep`` equal to the kept
       states times the grid and at most every state times the grid.
     - ``[plan]`` deck test.
   * - 35
     - A corner's name takes its age as written, so ``87600 h`` beside ``10 y``, or ``1e8 s`` beside
       ``100000000 s``, made two corners of one condition.
     - medium
     - Two corners with equal age in seconds (within a relative 1e-9), workload, whole kelvin and 10 mV
       supply are refused, naming both lines.
     - ``[config]`` must-fail cases for both pairs and for two ages written in other units that land two
       ulps apart; passing cases apart in supply and just past the age tolerance.
   * - 36
     - The limits of ``justa compare`` sat in ``compare.h``, two pending rows said a corner in the CI
       sample was not built, the README gave grid sizes from before commit 0efc5ec, and a test comment gave
       its deck rows in the wrong order.
     - low
     - ``move_percent`` and ``move_ps`` are in ``limits.h``, and ``justa compare`` also compares builds on
       other grids at their shared points. The rows, sizes and comment are corrected.
     - ``[compare][limits]`` test just inside and just past each limit; ``[compare]`` test of shared points.
   * - 37
     - CI must end within 36 minutes on 2 cores of this machine. ``.ci/run`` of 9dcd1be, with the sample
       of the corner set, took 4,167 s there, and its ``make check`` took 8,595 CPU-s on 8 cores, of which
       a221oi_1 and nor4b_2 at the kit median took 2,521 and each corner at 398 K and 1.62 V 659 to 760.
     - high
     - The sample keeps the kit median without a221oi_1, nor4b_2 and fa_1, and age1e8_worst_398K_1v62
       alone of the aged corners. ``make full-gate`` takes over what it leaves out: every timed path at
       every corner, the pin-load check of every cell and the gate over every corner. CLI11 is compiled
       once, the product without debug information and the tests without optimisation.
     - ``.ci/run`` of 1716b53 on a clean clone: 1,578 s on 2 cores; ``brief:ci-sample-cells`` and
       ``brief:ci-sample-corners``.
   * - 38
     - Every cell had one grid per output pin, the union of what each of its related pins needed, and a
       centre miss of ``make grids`` added a whole line in both axes. a221oi_1 swept 13 by 20 from every
       pin, where a reading of its tables said that A1 needs about two slew lines beyond the kit's 7 by 7.
       With a grid per timing group instead, the two groups of a non-unate pin would sit on two grids under
       one ``internal_power`` table.
     - high
     - One grid per output and related pin, which the groups of both senses, a clock's ``rising_edge`` and
       its return, and the pin's ``internal_power`` share; fa_1 keeps a grid for each output of a pin,
       because the kit gives COUT and SUM different loads. A centre miss marks the axis whose line alone
       would bring it within half the bound, and both only where neither would. The CI sample fell from
       4,436 to 2,986 points and its 2-core ``.ci/run`` from 1,578 to 1,418 s; the aged kit cells stay out
       of CI, because at the two corners of the planted faults they would add 10,334 points.
     - ``[grid]`` cases of the grids file (one grid per output and related pin, garbled files) and
       ``[liberty][grid]`` case of the kit's tables of one pin on two grids, ``[grid][refine]`` cases of the centre rule (each axis alone, both orders of the errors, a tie,
       just past the bound, a mark already made by an edge probe), ``[unseen][grid]`` case of a table off its
       committed grid; ``make grids`` with the sources of 6bf086b; ``justa compare --shared-points`` of the CI tables against
       01c6200's, in which all 16,458 entries compared are equal but pin capacitance (row 39).
   * - 39
     - Pin capacitance was measured at the grid slew nearest 0.1 ns. Refinement had put 0.0878 ns into
       five grids, so those cells were measured there rather than at the 0.122474 ns that the documents
       gave, and clkinv_8 A missed the delay-matched check by -3.24% from inv_1 (a listed miss). With a
       grid per related pin the slew would move from pin to pin.
     - medium
     - Pin capacitance is measured at 0.122474 ns, a slew point of every kit grid and so of every refined
       grid, and a grid without it fails. clkinv_8 A rises to 18.819 fF, and its check passes at -1.79%.
       Capacitance moved by up to +3.12% (mux2i_2 A1 rising), the only entries of the CI libraries to move.
     - ``[tables]`` case of the capacitance slew (the kit's two spellings, a nearer point ignored, just off
       on each side, no such point); the pin-load check of ``make check``.
   * - 40
     - A table written on its own index under a template of another size makes Yosys's ABC abort (status
       6, an assertion in ``sclLiberty.c``), while OpenSTA reads it silently, and a cell now carries tables
       of several sizes.
     - high
     - Every table is written under a template of its own size. A writer test writes one cell with
       tables of 9 by 11 and 13 by 8 in both orders, and a synth test maps a library that the writer
       made, with two sizes in one cell, in Yosys.
     - ``[liberty]`` cases "each table of a cell of two sizes names the template of its own size" and "a
       cell of two sizes refuses a table unlike its index and power groups apart"; the synth test
       ``synth_written_large_tables``; ``make synth`` on both CI libraries.
   * - 41
     - OpenSTA applies ``set_timing_derate -rise`` and ``-fall`` by the edge at an arc's input pin. On the
       committed age0_298K_1v80 library, ``-late -rise 2.0`` on clkinv_8 doubled the stage whose A rises and
       Y falls and left the other alone, so factors written per output edge would land on the wrong stage
       of every negative-unate arc.
     - high
     - A class is one cell and one input edge, and its factors are taken over the delay tables that the
       edge drives in the cell: the other edge of a negative_unate group, the same edge of a
       positive_unate group, both of a non_unate group and both of a clock's ``rising_edge`` group.
     - ``[derate]`` unit tests of the tables each edge drives and of classes from two small libraries; the
       deck test "a derate by input edge reaches the stage whose input takes that edge" (two clkinv_8 in
       OpenSTA with late ``-rise 2.0`` and ``-fall 1.0`` and early ``-fall 0.5``, each stage apart).
   * - 42
     - One factor cannot follow the ratio of aged to fresh delay over a class (clkinv_8's falling input runs
       from 1.18 to 1.86 under best at 398 K and 1.62 V, the largest at the stated slew and 0.5 fF), so a
       factor that is never optimistic is pessimistic elsewhere, and a band of 0 to +10% cannot hold.
       OpenSTA derates delays and not slews, so a heavily loaded aged driver hands the next cell a slower
       slew than the fresh library gives it.
     - medium
     - The check is one-sided: with the fresh library and the SDC, OpenSTA's latest arrival is never
       earlier than with the aged library, its earliest never later, and no slew at the start or a cell
       input passes the stated slew. The pessimism is printed per path and edge.
     - ``make derates`` on both timed paths, a path from the stated slew at 0.5 fF and a clkinv_8 loaded
       with 0.15 pF, in CI at age1e8_best and age1e8_worst, and for all four aged corners and the late
       SDC in the run named in the results notes. The heavy path held; its late pessimism reached +42% (falling
       input, late SDC against age1e8_worst).
   * - 43
     - buf_1 into four clkinv_8 was 10.09% fast at age1e8_worst: clkinv_8 A's capacitance, taken at
       0.122474 ns, is low for slow edges.
     - medium
     - Capacitance ranges over every grid point; late analysis takes the largest.
     - Timed path buf1_clkinv8x4_nand2_buf1; deck test ``[capacitance-range]``.
   * - 44
     - Early analysis took each range's least, drawn only by the fastest edge, so buf1_clkinv8x4_nand2_buf1
       was 24.62% fast.
     - medium
     - Both range ends are the largest charge.
     - Every timed path in early analysis too.
