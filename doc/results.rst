Results notes
=============

These notes hold the long tables behind the README's Results and the figures of earlier runs. A figure
that names no run comes from ``.ci/run`` (which calls ``make check``) on a clean clone of commit 73e3765
with an empty HOME, on 8 cores. ``make figures`` prints most of the CI sample's figures again.

signoff's last lines, in ``.ci/run`` of commit 5dcab8b on 2 cores as in those of b7e9c17 and 73e3765:
``SIGNOFF PASS justa: 5 passed; not applicable: lock, spec, goals, faults`` (the kit median, every cell of
the sample, kit median error 14.37% in that run) and ``SIGNOFF PASS justa_aged: 4 passed; not applicable:
lock, reference, spec, rebuilt, goals`` (the four corners at 398 K and 1.62 V). The
faults check of the aged configuration planted ``tests/faults/shared_transient.patch``, which puts back
the shared two-edge transient of the first landing. Built over the whole cell at 73e3765, the
unseen-point check failed on it as it must: addrsel5 S3 to WL cell_fall at -5.24% and S4 to WL cell_fall
at -5.76%, both in grid cell 0,0 at age1e8_worst_398K_1v62. Since b7e9c17 the fault rebuilds S4 to WL
alone, which fails at the same -5.76%, and the check took 48 s in that run, against 180 s at 73e3765.

Kit cells
---------

Every cell at age0_298K_1v80 against the kit's tables, as the median of \|ours / kit - 1\| over every
delay and slew entry that signoff compares (from signoff's ``models/reference.age0_298K_1v80.csv``). Over
every entry of every cell the median is 16.86%, which is signoff's own
``kit_median_error_age0_298K_1v80_plain_pct``, within the 25% bound for plain netlists. The kit's tables come from extracted netlists, and ours from the
plain kit netlist, which is faster.

.. list-table::
   :header-rows: 1

   * - cell
     - entries compared
     - median error
     - table entries written
     - ngspice CPU-s
   * - sky130_fd_sc_hd__clkinv_8
     - 1,224
     - 16.9%
     - 306
     - 95.1
   * - sky130_fd_sc_hd__buf_1
     - 484
     - 13.7%
     - 121
     - 16.5
   * - sky130_fd_sc_hd__nand2_1
     - 1,768
     - 6.1%
     - 442
     - 45.9
   * - sky130_fd_sc_hd__a221oi_1
     - 7,200
     - 15.0%
     - 1,800
     - 359.1
   * - sky130_fd_sc_hd__mux2i_2
     - 3,456
     - 21.5%
     - 864
     - 322.3
   * - sky130_fd_sc_hd__fa_1
     - 10,776
     - 19.9%
     - 2,694
     - 1,696.4
   * - sky130_fd_sc_hd__nor4b_2
     - 4,704
     - 13.7%
     - 1,176
     - 353.7

Since commit 54440af fa_1 is out of the CI sample (``signoff/pending`` says why), and signoff's kit median
over the other kit cells at age0_298K_1v80 was 14.91% (``.ci/run`` of 54440af). Since commit 1716b53 the
sample also leaves out a221oi_1 and nor4b_2, and the kit median over clkinv_8, buf_1, nand2_1 and mux2i_2
is 16.34% (``.ci/run`` of 1716b53). On the grids of commit 6bf086b the same four cells give 14.35% over
4,604 entries (``.ci/run`` of 6bf086b on 2 cores), since signoff compares the entries of our own grid,
which now holds fewer points. justa_sc__addrsel5_1 and
justa_sc__salatch_1 have no kit table. The table above was measured on the grids of commit 0efc5ec,
one per output pin; the grids of each timing group that replaced them stand under Grids below. fa_1 took
half of that sample's characterisation time: it has nine timing groups, two states in most of them, and
SUM settles through an inner stage, so its edges run longer.

Worst unseen-point error per arc class, over every cell and both corners, ranked against the bound (5%
or 2 ps, whichever is larger). A non-unate pin counts as non-unate although it is written as two groups:

.. list-table::
   :header-rows: 1

   * - arc class
     - table
     - worst error
     - where
     - grid cell
   * - positive unate
     - delay
     - -1.57% (-2.51 ps)
     - addrsel5 S0 to WL cell_fall, age0_298K_1v80
     - 3,4
   * - positive unate
     - slew
     - +1.65% (+0.80 ps)
     - addrsel5 S0 to WL fall_transition, age1e8_worst_398K_1v62
     - 3,4
   * - negative unate
     - delay
     - -2.36% (-0.59 ps)
     - nor4b_2 B to Y cell_fall, age0_298K_1v80
     - 1,2
   * - negative unate
     - slew
     - +2.93% (+0.73 ps)
     - nand2_1 A to Y rise_transition, age1e8_worst_398K_1v62
     - 1,1
   * - non-unate
     - delay
     - -1.10% (-1.21 ps)
     - mux2i_2 S to Y cell_fall, age0_298K_1v80
     - 6,10
   * - non-unate
     - slew
     - +2.13% (+0.39 ps)
     - mux2i_2 S to Y fall_transition, age0_298K_1v80
     - 1,2

That table is from the sample before commit 1716b53, when nor4b_2 was in it. On today's sample
(``.ci/run`` of 1716b53, ``justa figures``) the worst per table is cell_fall -1.57% (-2.51 ps) and cell_rise
-1.47% (-2.14 ps), both addrsel5 S0 to WL at age0_298K_1v80, and fall_transition +3.09% (+0.70 ps) and
rise_transition +2.93% (+0.73 ps), both nand2_1 A to Y at age1e8_worst_398K_1v62. On the grids of each
related pin (``.ci/run`` of 6bf086b on 2 cores) the worst cell_fall is -1.70% (-3.34 ps, nand2_1 A to Y at
age0_298K_1v80) and the worst cell_rise -1.60% (-3.16 ps, addrsel5 S0 to WL at age1e8_worst_398K_1v62),
and the two transition figures are unchanged.

Every input pin of the fresh corner passes the delay-matched check within 2.5%, but for clkinv_8 A
driven by inv_1, the listed miss below. Yosys maps the wordline decoder and the adder with each library
alone, and both netlists are proved equal to their RTL. At age0_298K_1v80 the decoder takes 32 addrsel5,
7 clkinv_8 and 2 nand2_1, and the adder 20 clkinv_8 and 28 nand2_1 (``.ci/run`` of 1716b53; with a221oi_1
in the library the adder took one of it).

Timed path through the kit cells
--------------------------------

a221oi_1 from A1 (A2 and B1 high), nor4b_2 from A (D_N high) and mux2i_2 from A0 (S and A1 low), with
0.15 ns at A1 and 30 fF at the end, at age0_298K_1v80. The figures are from a CI run before commit
1716b53, since which the path is timed by ``make full-gate`` only:

.. list-table::
   :header-rows: 1

   * - edge at A1
     - path, OpenSTA against ngspice
     - first
     - second
     - OUT
   * - rise
     - 0.4634 / 0.4832 ns, -4.10%
     - 0.0930 / 0.0913 ns, +1.87%
     - 0.3055 / 0.3091 ns, -1.17%
     - -9.30%
   * - fall
     - 0.6309 / 0.6111 ns, +3.24%
     - 0.2608 / 0.2624 ns, -0.59%
     - 0.3315 / 0.3306 ns, +0.27%
     - +6.74%

The last column is the error of the mux2i_2 stage delay. A1 of mux2i_2 is held low, which is the state of
its falling table and not of its rising one, so the rising output at OUT (from A1 falling) is that much
faster in ngspice.

Settled edges
-------------

Every edge is its own transient from the DC operating point since commit ee7a3ec, and the figures of this
subsection come from the CI run of that commit. addrsel5 S4 to WL cell_fall at age1e8_worst_398K_1v62 and
0.01 ns, in the committed sample:

.. list-table::
   :header-rows: 1

   * - load
     - before (commit 12c3dd9)
     - now
     - change
   * - 0.5 fF
     - 0.1365 ns
     - 0.1475 ns
     - +8.0%
   * - 0.9 fF
     - 0.1446 ns
     - 0.1527 ns
     - +5.5%

The deck test ``[settled]`` holds both entries within 0.5% of a one-edge deck of the test's own, which gave
0.1476 ns and 0.1527 ns (-0.05% and -0.06% for the table), printed by ``justa_deck_tests "[settled]" -s`` on the
build above. It
also holds nor4b_2's A-falling point (10 ps, 1 fF, age0_398K_1v62) as the characteriser measures it,
170.20 ps against the test deck's 170.23 ps, since no library of that corner is built. ``justa grids``,
as ``make grids`` runs it, with the characteriser of commit ee7a3ec (both cells, two passes) gave back both
committed grids unchanged.

Grids
-----

Each timing group is characterised on a grid of its own output and related pin (``doc/method.rst``,
Grids). ``make grids`` made them with the sources of commit 6bf086b, which committed them, in 53 minutes
on 7 cores, with most of the first pass served by the result cache of the run at bdfd906. Sizes are slews by loads. Before, every related pin of
an output shared the output's grid (commit 35f9527):

.. list-table::
   :header-rows: 1

   * - cell
     - related pin
     - output
     - before
     - after
   * - clkinv_8
     - A
     - Y
     - 18 by 17
     - 11 by 16
   * - addrsel5
     - S0, S1, S2, S3, S4
     - WL
     - 9 by 11
     - 9 by 7
   * - buf_1
     - A
     - X
     - 11 by 11
     - 11 by 9
   * - nand2_1
     - A
     - Y
     - 13 by 17
     - 12 by 15
   * - nand2_1
     - B
     - Y
     - 13 by 17
     - 12 by 14
   * - salatch
     - SAE
     - OUT
     - 9 by 11
     - 10 by 7
   * - salatch
     - SAE
     - OUTB
     - 9 by 11
     - 10 by 7
   * - a221oi_1
     - A1
     - Y
     - 13 by 20
     - 11 by 9
   * - a221oi_1
     - A2
     - Y
     - 13 by 20
     - 11 by 7
   * - a221oi_1
     - B1
     - Y
     - 13 by 20
     - 13 by 8
   * - a221oi_1
     - B2
     - Y
     - 13 by 20
     - 12 by 7
   * - a221oi_1
     - C1
     - Y
     - 13 by 20
     - 14 by 11
   * - mux2i_2
     - A0, A1
     - Y
     - 12 by 18
     - 13 by 11
   * - mux2i_2
     - S
     - Y
     - 12 by 18
     - 11 by 11
   * - nor4b_2
     - A
     - Y
     - 14 by 21
     - 13 by 9
   * - nor4b_2
     - B
     - Y
     - 14 by 21
     - 13 by 10
   * - nor4b_2
     - C
     - Y
     - 14 by 21
     - 13 by 11
   * - nor4b_2
     - D_N
     - Y
     - 14 by 21
     - 11 by 7
   * - fa_1
     - A, B
     - COUT
     - 9 by 11
     - 9 by 7
   * - fa_1
     - CIN
     - COUT
     - 9 by 11
     - 9 by 8
   * - fa_1
     - A
     - SUM
     - 11 by 12
     - 9 by 7
   * - fa_1
     - B
     - SUM
     - 11 by 12
     - 11 by 7
   * - fa_1
     - CIN
     - SUM
     - 11 by 12
     - 10 by 7

Points of each cell's grids summed over its timing groups, before, under the new grids had every centre
miss marked both axes (``justa grids --centre both``, run here for the count only), and as committed:

.. list-table::
   :header-rows: 1

   * - cell
     - one grid per output (35f9527)
     - per related pin, both axes
     - per related pin, one axis (committed)
   * - clkinv_8
     - 306
     - 306
     - 176
   * - addrsel5
     - 495
     - 477
     - 315
   * - buf_1
     - 121
     - 121
     - 99
   * - nand2_1
     - 442
     - 442
     - 348
   * - salatch
     - 198
     - 198
     - 140
   * - a221oi_1
     - 1,300
     - 850
     - 518
   * - mux2i_2
     - 648
     - 597
     - 407
   * - nor4b_2
     - 1,176
     - 861
     - 467
   * - fa_1
     - 693
     - 599
     - 408
   * - all nine
     - 5,379
     - 4,451
     - 2,878

The grid per related pin alone takes off a sixth, and the one-axis rule a further third. clkinv_8,
buf_1, nand2_1 and salatch come out of the both-axes run exactly as before, since a single related pin or
two alike pins need what the output needed. A characterisation sweeps each grid once for every side state
that screening keeps, so the CI sample (``make plan``) fell from 4,436 points (2,874 at age0_298K_1v80 and
1,562 at age1e8_worst_398K_1v62, commit 1716b53) to 2,986 (1,908 and 1,078), and the full set from
11,844 points a corner to 6,245, or from 438,228 to 231,065 over 37 corners (``make full-plan`` of every
corner on the grids of 6bf086b, as ``make lib CORNERS=all`` counts them).

At every slew and load that the old and new grids share, every delay, slew, power and leakage entry of
the CI sample's tables equals that of commit 01c6200 (``justa compare --shared-points``, 16,458 entries,
largest timing move 0.0000%). Pin capacitance moved by up to +3.12% (mux2i_2 A1 rising, 3.650 to 3.764
fF), because it is now measured at its stated slew (Pin capacitance below). Every unseen point and
signoff's check between points passed on the new grids.

Unseen points
-------------

The unseen-point check runs its own deck at fixed points of each timing group's grid (19 points of
clkinv_8's 11 by 16 grid and 12 of each 9 by 7 grid of addrsel5; on the grids of commit 0efc5ec, 21 of
clkinv_8's 18 by 17 and 23 of a221oi_1's 13 by 20), with every slew and load interval and each corner
cell visited, and every side state run at every point. The worst error per arc class stands
under Kit cells above. Over the present CI sample, in ``.ci/run`` of commit 5dcab8b on 2 cores, the worst
per table was cell_fall -1.62% (-2.73 ps, addrsel5 S0 to WL), cell_rise -1.50% (-1.06 ps, buf_1),
fall_transition +3.04% (+0.81 ps, nand2_1 A to Y) and rise_transition +3.15% (+0.74 ps, nand2_1 A to
Y), all at age0_398K_1v62.

Pin capacitance
---------------

Over every pin of the sample at its four corners (``make check`` on the sources of commit 2319885), the
largest rise capacitance lies 7.9% (addrsel5 S0 at
age0_398K_1v62) to 17.9% (mux2i_2 A0 at age0_298K_1v80) above the written one, and the largest fall
capacitance 1.4% (nand2_1 B at age0_298K_1v80) to 9.7% (addrsel5 S0 at age0_398K_1v62) above.

The deck test ``[capacitance-range]`` runs a ramp deck of its own into aged clkinv_8 A at the four corner
entries of its grid at age1e8_worst_398K_1v62. It found the largest at 1.5 ns and 0.5 fF, 19.6867 fF
rising against the written 19.6868 fF at both ends and 13.7669 fF falling against 13.7670 fF, and the
least at 0.01 ns and 0.5 fF, 13.8165 and 12.1142 fF (``justa_deck_tests "[capacitance-range]" -s`` on the
build of commit 2319885). ``make check`` times every timed path in both analyses (Timed paths).

The delay-matched check drives every input pin of the CI sample at age0_298K_1v80 from inv_1 and inv_2
(0.1 ns at the driver's input, 5 fF on each output of the cell), into the real pin and into a plain
capacitor of the written rise_capacitance or fall_capacitance (``.ci/run`` of commit 6bf086b, and the same
figures in that of 120a61f):

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - inv_1
     - inv_2
   * - clkinv_8 A
     - rise
     - 199.2 ps real, 195.6 ps plain, -1.79%
     - 124.8 ps, 125.7 ps, +0.71%
   * - clkinv_8 A
     - fall
     - 85.5 ps, 85.7 ps, +0.23%
     - 61.1 ps, 61.4 ps, +0.48%
   * - addrsel5 S0 to S4
     - rise
     - +0.90% to +1.57%
     - +0.75% to +1.29%
   * - addrsel5 S0 to S4
     - fall
     - +0.49% to +2.50%
     - +0.48% to +2.24%

The pins of buf_1, nand2_1, mux2i_2 and salatch lie between -0.29% and +1.73% in the same run (the
largest is buf_1 A rising from inv_1). The pins of a221oi_1, fa_1 and nor4b_2 are checked by ``make
full-gate`` only, which has not run on this commit's capacitance. Until commit 35f9527 the capacitance was measured at the grid slew
nearest 0.1 ns, which refinement had moved to 0.0878 ns on five grids. clkinv_8 A then took 18.430 fF
rising, and inv_1 into that capacitor missed the real pin by -3.24%, a listed miss that the measurement
at the stated slew removed.

Timed paths
-----------

The timed path addrsel5, clkinv_8, clkinv_8 has 0.15 ns at S0 and 30 fF at the end (``make check``
on the sources of commit 2319885, and the same late figures in ``.ci/run`` of commit 120a61f). The stage
columns are OpenSTA's late arrival against ngspice's at each net, and the error of the stage delay (the
arrival difference from the net before):

.. list-table::
   :header-rows: 1

   * - corner
     - edge at S0
     - path, late
     - path, early
     - wordline
     - middle
     - OUT
   * - age0_298K_1v80
     - rise
     - 0.3366 / 0.3247 ns, +3.66%
     - +3.63%
     - 0.2358 / 0.2227 ns, +5.90%
     - 0.2909 / 0.2765 ns, +2.47%
     - -5.36%
   * - age0_298K_1v80
     - fall
     - 0.2726 / 0.2797 ns, -2.53%
     - -3.36%
     - 0.1803 / 0.1815 ns, -0.65%
     - 0.2327 / 0.2375 ns, -6.43%
     - -5.44%
   * - age1e8_worst_398K_1v62
     - rise
     - 0.4110 / 0.4071 ns, +0.97%
     - +0.95%
     - 0.2760 / 0.2679 ns, +3.05%
     - 0.3556 / 0.3462 ns, +1.53%
     - -8.88%
   * - age1e8_worst_398K_1v62
     - fall
     - 0.3489 / 0.3583 ns, -2.63%
     - -3.46%
     - 0.2249 / 0.2243 ns, +0.27%
     - 0.2947 / 0.2993 ns, -6.95%
     - -8.14%

The two analyses load every input with the same capacitance (Pin capacitance). Early analysis differs
from late by at most 0.96 points of error, on the falling edges. There OpenSTA's early slew at the
wordline is the smaller (0.0958 against 0.1030 ns at age1e8_best_398K_1v62, by ``report_checks``), while
the wordline's arrival is the same, so the first clkinv_8 stage is faster. The stages that drive a clkinv_8 from a fast edge are late, most on a rising wordline
(+5.90% at age0_298K_1v80), because both analyses take the largest charge of each pin. The last
clkinv_8 stage stays 5% to 9% fast. The pin's charge after its 50% crossing, which couples in from the
switching output, slows the middle net's slew and not its delay to 50%, and a capacitance, a charge up to
the crossing, cannot carry it.

The timed path buf1_clkinv8x4_nand2_buf1 drives the A pins of four clkinv_8 from buf_1, on 5 fF of wire,
from 0.1 ns at IN. One clkinv_8 (3 fF of wire) drives nand2_1 B with A high, and nand2_1 (2 fF) drives
a second buf_1 with 5 fF at OUT; the other three clkinv_8 outputs are open. The clkinv_8 inputs see about
0.9 ns, and the buf_1 net stays within buf_1's max_capacitance and the inputs' max_transition at every
CI corner in late analysis (OpenSTA's ``report_check_types`` on the path, outside make). With five clkinv_8
it passes both limits at the three corners at 398 K (the same report on a copy of the path with a fifth
clkinv_8). The path in the same runs:

.. list-table::
   :header-rows: 1

   * - corner
     - edge at IN
     - path, late
     - path, early
     - fanned (buf_1 stage)
   * - age0_298K_1v80
     - rise
     - 1.1133 / 1.1138 ns, -0.05%
     - -0.30%
     - 0.8998 / 0.9238 ns, -2.59%
   * - age0_298K_1v80
     - fall
     - 0.5340 / 0.5786 ns, -7.71%
     - -7.80%
     - 0.3301 / 0.3298 ns, +0.09%
   * - age0_398K_1v62
     - rise
     - 1.2138 / 1.2611 ns, -3.75%
     - -4.06%
     - 0.9095 / 0.9170 ns, -0.82%
   * - age0_398K_1v62
     - fall
     - 0.6664 / 0.6975 ns, -4.46%
     - -4.56%
     - 0.4365 / 0.4322 ns, +0.99%
   * - age1e8_best_398K_1v62
     - rise
     - 1.2658 / 1.2907 ns, -1.93%
     - -2.19%
     - 0.9603 / 0.9846 ns, -2.47%
   * - age1e8_best_398K_1v62
     - fall
     - 0.7597 / 0.8224 ns, -7.62%
     - -7.74%
     - 0.4540 / 0.4530 ns, +0.24%
   * - age1e8_worst_398K_1v62
     - rise
     - 1.3624 / 1.4159 ns, -3.77%
     - -4.07%
     - 1.0167 / 1.0308 ns, -1.37%
   * - age1e8_worst_398K_1v62
     - fall
     - 0.7251 / 0.7758 ns, -6.53%
     - -6.63%
     - 0.4456 / 0.4431 ns, +0.56%

The falling path keeps most of its error. The buf_1 stage is within 1%, and the stages after the slow
edge are fast in OpenSTA (clkinv_8 by 21% to 28% and nand2_1 by 12% to 15% of their stage delay), where
a slow, curved input edge meets tables made with straight ramps. Every path is within the 10% bound. The
derate check leaves this path out, because its clkinv_8 inputs pass the stated slew (see Derate SDC).

Threshold shifts
----------------

Threshold shifts of justa_sc__addrsel5_1 at age1e8_worst_398K_1v62 (duty in brackets):

.. list-table::
   :header-rows: 1

   * - device
     - dVth
     - device
     - dVth
   * - XP0 to XP4
     - 98.4 mV (0.595)
     - XN3
     - 36.6 mV (0.203)
   * - XN0, at node X
     - 24.9 mV (0.026)
     - XN4, at ground
     - 43.3 mV (0.405)
   * - XN1
     - 30.2 mV (0.077)
     - XPW
     - 49.7 mV (0.025)
   * - XN2
     - 34.5 mV (0.152)
     - XNW
     - 69.6 mV (0.975)

clkinv_8's PFETs shift by 98.4 mV (duty 0.595) and its NFETs by 43.3 mV (duty 0.405).

The long runs of clkinv_8 and addrsel5 agree with the weighted duties within 0.001 under all three
workloads. The cross-check could not run on addrsel5 before, because its internal nodes were named two
ways.

Aged against fresh delay at 0.122474 ns and the kit grid's fourth load (26.3 fF for clkinv_8, 8.98 fF
for addrsel5). The age0_398K_1v62 column is from ``make lib DEFAULT_CORNERS=age0_398K_1v62`` on the same
commit, so that the last column is the ageing alone:

.. list-table::
   :header-rows: 1

   * - arc
     - age0_298K_1v80
     - age0_398K_1v62
     - age1e8_worst_398K_1v62
     - ageing at 398 K, 1.62 V
   * - addrsel5 S0 to WL rise
     - 0.1589 ns
     - 0.1877 ns
     - 0.1983 ns
     - +5.6%
   * - addrsel5 S0 to WL fall
     - 0.1556 ns
     - 0.1703 ns
     - 0.1912 ns
     - +12.3%
   * - clkinv_8 A to Y rise
     - 0.0751 ns
     - 0.0720 ns
     - 0.0844 ns
     - +17.3%
   * - clkinv_8 A to Y fall
     - 0.0639 ns
     - 0.0761 ns
     - 0.0813 ns
     - +6.7%

At age1e8_worst_398K_1v62 clkinv_8 Y now has a max_capacitance of 1.284 pF, the load at which its output
transition at 1.5 ns input slew reaches 1.5 ns, where the kit's fresh figure was 1.382 pF. The deck test
``[max-capacitance]`` loads the aged cell with that figure in a deck of its own and finds the slower output
edge at 1.496 ns (printed by ``justa_deck_tests "[max-capacitance]" -s`` on the build above).

Sense amplifier
---------------

justa_sc__salatch_1 is built at every corner of the CI sample, on a grid refined from buf_1's by ``make
grids`` (9 by 11 at commit 54440af, 10 by 7 since 6bf086b). The figures of this subsection come from ``.ci/run`` on a clean clone of commit 54440af with an empty HOME,
on 2 cores (``taskset -c 0,1``), whose signoff runs ended ``SIGNOFF PASS justa: 5 passed; not applicable:
lock, spec, goals, faults`` and ``SIGNOFF PASS justa_aged: 4 passed; not applicable: lock, reference, spec,
rebuilt, goals``, except the sensing delays, which come from ``make sensing`` on the same commit.

signoff judges it whole at both corners, with its [[cell]] entry (levels on BL and BLB, ``legal = "BL ^
BLB"``, ``precharge = "!SAE"``): logic, liberty and arcs pass, and the arcs check re-simulates both timing
groups of each output on and off the grid, the ``rising_edge`` sensing delay and the ``combinational_rise``
return as SAE falls. The only arcs that signoff notes as left out are the setup and hold of BL, which
are not built. It compares no kit table, since the kit has none of this cell.

Worst unseen-point error of the sensing tables (14 points each, every slew and load interval and the
four corner cells, from our own deck; the return is timed by a pulse held high for at least 2 ns):

.. list-table::
   :header-rows: 1

   * - corner
     - cell_fall
     - fall_transition
     - cell_rise (return)
     - rise_transition (return)
   * - age0_298K_1v80
     - -0.85% (-0.79 ps), cell 7,0
     - +0.36% (+0.27 ps), cell 5,7
     - -0.40% (-1.44 ps), cell 4,5
     - +0.25% (+0.12 ps), cell 3,4
   * - age1e8_worst_398K_1v62
     - -0.83% (-1.59 ps), cell 3,4
     - +0.33% (+0.17 ps), cell 4,5
     - -0.40% (-3.19 ps), cell 6,8
     - +0.27% (+0.16 ps), cell 3,4

OUT and OUTB give the same figures to 0.01 ps, as the cell is symmetric and each output's read is run.
The timed path salatch_clkinv8_nand2 starts at SAE (0.15 ns, rising only, BL held at VDD - 0.1 V) and ends at nand2_1
with 30 fF. OpenSTA finds it only from a clock on SAE, propagated so that the port's slew is used. In
``.ci/run`` of commit 120a61f it is 0.3724 ns in OpenSTA against 0.3821 ns in ngspice (-2.53%) at
age0_298K_1v80, and 0.5284 against 0.5397 ns (-2.10%) at age1e8_worst_398K_1v62. The salatch stage alone
is within 0.2% and 0.3%.

Sensing delay from SAE at 50% to the falling output at 50%, at 0.05 ns and 2 fF (``make sensing``, at
1.80 V), reported and not gated:

.. list-table::
   :header-rows: 1

   * - workload
     - 298 K
     - 398 K
   * - fresh
     - 111.38 ps
     - 113.10 ps
   * - best
     - 112.90 ps, +1.37%
     - 116.39 ps, +2.91%
   * - mid
     - 
     - 119.86 ps, +5.97%
   * - worst
     - 115.56 ps, +3.76%
     - 122.17 ps, +8.02%

The paper's trends hold: the higher temperature ages more, and the best workload ages least (the
sense-amplifier ageing paper, Sections IV.C and IV.D with Figs. 8 and 9, where best and worst in the paper's technology,
nominal VDD and 298 K give 1.8% and 6.7%). The figures are ours and not the paper's. Our model is calibrated to
the decoder paper's 70 mV, and the two output inverters add a delay that ages with them.

Duty and threshold shift of every device at 1e8 s, 398 K and 1.80 V, from the one-cycle runs R0, R1 and
idle weighted by their counts:

.. list-table::
   :header-rows: 1

   * - device
     - best
     - mid
     - worst
   * - XMpass
     - 0.9952, 148.2 mV
     - 0.8799, 122.4 mV
     - 0.6108, 99.5 mV
   * - XMpassBar
     - 0.9952, 148.2 mV
     - 0.8799, 122.4 mV
     - 0.6108, 99.5 mV
   * - XMup
     - 0.0024, 33.5 mV
     - 0.0610, 57.9 mV
     - 0.1952, 72.5 mV
   * - XMupBar
     - 0.0024, 33.5 mV
     - 0.0610, 57.9 mV
     - 0.2001, 72.9 mV
   * - XMdown
     - 0.0025, 16.8 mV
     - 0.0615, 29.0 mV
     - 0.2017, 36.5 mV
   * - XMdownBar
     - 0.0025, 16.8 mV
     - 0.0615, 29.0 mV
     - 0.1968, 36.3 mV
   * - XMtop
     - 0.0048, 37.5 mV
     - 0.1200, 65.7 mV
     - 0.3888, 85.6 mV
   * - XMbottom
     - 0.0048, 18.7 mV
     - 0.1200, 32.9 mV
     - 0.3888, 42.8 mV
   * - XMenP
     - 0.9952, 148.3 mV
     - 0.8800, 122.4 mV
     - 0.6112, 99.5 mV
   * - XMenN
     - 0.0048, 18.7 mV
     - 0.1200, 32.9 mV
     - 0.3888, 42.8 mV
   * - XMs1P
     - 0.0024, 33.4 mV
     - 0.0607, 57.9 mV
     - 0.1993, 72.9 mV
   * - XMs1N
     - 0.9976, 75.2 mV
     - 0.9394, 65.6 mV
     - 0.8012, 57.0 mV
   * - XMs2P
     - 0.9976, 150.3 mV
     - 0.9393, 131.2 mV
     - 0.8007, 114.0 mV
   * - XMs2N
     - 0.0024, 16.7 mV
     - 0.0607, 29.0 mV
     - 0.1993, 36.4 mV
   * - XMb1P
     - 0.0024, 33.4 mV
     - 0.0608, 57.9 mV
     - 0.1944, 72.5 mV
   * - XMb1N
     - 0.9976, 75.2 mV
     - 0.9394, 65.6 mV
     - 0.8060, 57.2 mV
   * - XMb2P
     - 0.9976, 150.3 mV
     - 0.9392, 131.2 mV
     - 0.8056, 114.4 mV
   * - XMb2N
     - 0.0024, 16.7 mV
     - 0.0608, 29.0 mV
     - 0.1944, 36.2 mV

The pass devices, the enable inverter's PFET and the output PFETs are on through every idle cycle, so
they age most under best, whose cycles are nearly all idle. The devices of the sensing edge (the latch
pair, the head and foot, and XMs1P and XMs2N, which lower OUT) conduct only in reads and age most under
worst, so best still ages the sensing delay least. R0 and R1 alternate, so each half of the latch ages
alike; the long runs of all three workloads agree with the
weighted duties within 0.001 (``make stress-checks``).

The delay-matched pin check holds SAE within +0.72% to +1.63% (inv_1 and inv_2, both edges), and BL and
BLB at -0.29% rising and -0.25% falling under a 0.3 uA current (3.006 fF and 3.042 fF written). SAE takes
3.636 fF rising and 3.488 fF falling. Both the written bitline value and its check move the pin at a
bitline's 0.1 V/ns, because the latch node behind the pass device lags a faster edge.

Slowest workload
----------------

``make workloads`` (``justa workloads`` on the tables at 1e8 s, 398 K and 1.62 V) gives the slowest workload
of every cell and output edge. The table is its run on the tables of commit 14251ae's characteriser,
before the 2% screening margin. An entry goes to the workload with the largest delay there, and the
slowest workload of an edge is the one with the most entries. Its excess over each other workload is
``slowest / other - 1`` over the entries at which both delays are positive. The largest excess lies at the
lightest load (0.5 fF) and mostly at the slowest ramp (1.5 ns), where the delay is mainly the time that
the input takes to reach the cell's switching point.

.. list-table::
   :header-rows: 1

   * - cell
     - output edge
     - slowest
     - at entries
     - median over the other two
     - largest over the other two
   * - addrsel5
     - WL rise
     - worst
     - 495 of 495
     - best +4.2%, mid +1.5%
     - best +16.6%, mid +6.2%
   * - addrsel5
     - WL fall
     - best
     - 495 of 495
     - mid +3.6%, worst +6.9%
     - mid +8.3%, worst +16.3%
   * - salatch
     - OUT rise
     - best
     - 99 of 99
     - mid +4.0%, worst +7.6%
     - mid +5.6%, worst +10.9%
   * - salatch
     - OUT fall
     - worst
     - 99 of 99
     - best +6.5%, mid +2.5%
     - best +25.4%, mid +9.1%
   * - salatch
     - OUTB rise
     - best
     - 99 of 99
     - mid +4.0%, worst +7.6%
     - mid +5.6%, worst +10.8%
   * - salatch
     - OUTB fall
     - worst
     - 99 of 99
     - best +6.5%, mid +2.5%
     - best +25.4%, mid +9.1%
   * - a221oi_1
     - Y rise
     - best
     - 1,800 of 1,800
     - mid +6.2%, worst +11.9%
     - mid +8.8%, worst +17.8%
   * - a221oi_1
     - Y fall
     - worst
     - 1,800 of 1,800
     - best +6.0%, mid +2.5%
     - best +152.3%, mid +36.4%
   * - buf_1
     - X rise
     - worst
     - 121 of 121
     - best +8.8%, mid +3.6%
     - best +39.7%, mid +13.9%
   * - buf_1
     - X fall
     - best
     - 121 of 121
     - mid +4.3%, worst +8.3%
     - mid +9.9%, worst +20.1%
   * - clkinv_8
     - Y rise
     - best
     - 306 of 306
     - mid +4.7%, worst +9.0%
     - mid +22.5%, worst +51.0%
   * - clkinv_8
     - Y fall
     - worst
     - 306 of 306
     - best +4.1%, mid +1.7%
     - best +317.8%, mid +50.6%
   * - fa_1
     - COUT rise
     - worst
     - 756 of 756
     - best +6.6%, mid +2.7%
     - best +16.3%, mid +6.3%
   * - fa_1
     - COUT fall
     - best
     - 756 of 756
     - mid +6.1%, worst +11.6%
     - mid +7.4%, worst +14.1%
   * - fa_1
     - SUM rise
     - worst
     - 1,065 of 1,938
     - best +4.6%, mid +1.9%
     - best +15.4%, mid +5.9%
   * - fa_1
     - SUM fall
     - best
     - 1,052 of 1,938
     - mid +2.4%, worst +4.6%
     - mid +7.9%, worst +15.3%
   * - mux2i_2
     - Y rise
     - best
     - 739 of 864
     - mid +4.8%, worst +9.3%
     - mid +10.1%, worst +20.4%
   * - mux2i_2
     - Y fall
     - worst
     - 648 of 864
     - best +4.6%, mid +1.9%
     - best +40.6%, mid +13.9%
   * - nand2_1
     - Y rise
     - best
     - 442 of 442
     - mid +4.6%, worst +8.7%
     - mid +12.4%, worst +25.3%
   * - nand2_1
     - Y fall
     - worst
     - 442 of 442
     - best +4.0%, mid +1.6%
     - best +154.9%, mid +34.0%
   * - nor4b_2
     - Y rise
     - best
     - 973 of 1,176
     - mid +2.7%, worst +5.4%
     - mid +9.7%, worst +19.9%
   * - nor4b_2
     - Y fall
     - worst
     - 882 of 1,176
     - best +3.8%, mid +1.6%
     - best +44.5%, mid +15.4%

Best is the slowest workload for 11 of the 22 output edges, those driven by PFETs whose gates follow an
input, and worst for the other 11. Mid is never the slowest. A PFET whose gate is an internal node that
is high in idle cycles, as in the output stages of buf_1 and addrsel5, ages least under best, so their
rising outputs are slowest under worst. ``make grids`` probes each output edge at its slowest aged corner.

Derate SDC
----------

The committed derate SDCs are ``lib/justa_age1e8_best_398K_1v62_derate.sdc`` and
``lib/justa_age1e8_worst_398K_1v62_derate.sdc`` (generated by ``make lib``; signoff's rebuilt check
compares them with each build). The late SDC of each age,
temperature and supply, ``justa_age1e8_late_TK_V_derate.sdc``, takes each class's largest late and least
early factor over best, mid and worst; ``make lib CORNERS=all`` writes and checks it (see method notes,
Derate SDC).

The figures here come from ``make ci-sample derates PATH_CORNERS="age0_398K_1v62 age1e8_best_398K_1v62
age1e8_mid_398K_1v62 age1e8_worst_398K_1v62 age87600h_worst_398K_1v62"`` on 6 cores, on the sources
of commit 2319885, which built the derate SDC of every aged corner at 398 K and 1.62 V and the late SDC
``justa_age1e8_late_398K_1v62_derate.sdc``, and checked each. The late SDC's factors, and the workload and
entry that set each:

.. list-table::
   :header-rows: 1

   * - cell
     - input edge
     - late
     - set by
     - at
     - early
     - set by
     - at
   * - addrsel5_1
     - rise
     - 1.0980
     - worst
     - S4 to WL cell_rise, 0.282311 ns, 0.5 fF
     - 1.0008
     - best
     - S0 to WL cell_rise, 0.282311 ns, 0.5 fF
   * - addrsel5_1
     - fall
     - 1.2740
     - best
     - S0 to WL cell_fall, 0.282311 ns, 0.5 fF
     - 1.1026
     - worst
     - S0 to WL cell_fall, 0.122474 ns, 161.143 fF
   * - salatch_1
     - rise
     - 1.1484
     - worst
     - SAE to OUT cell_fall, 0.282311 ns, 0.5 fF
     - 1.0228
     - best
     - SAE to OUT cell_fall, 0.0230506 ns, 130.015 fF
   * - salatch_1
     - fall
     - 1.2731
     - best
     - SAE to OUT cell_rise, 0.01 ns, 0.5 fF
     - 1.1322
     - worst
     - SAE to OUT cell_rise, 0.282311 ns, 1.26321 fF
   * - buf_1
     - rise
     - 1.1457
     - worst
     - A to X cell_rise, 0.282311 ns, 130.015 fF
     - 1.0363
     - best
     - A to X cell_rise, 0.0531329 ns, 0.5 fF
   * - buf_1
     - fall
     - 1.3232
     - best
     - A to X cell_fall, 0.282311 ns, 0.5 fF
     - 1.0709
     - worst
     - A to X cell_fall, 0.01 ns, 130.015 fF
   * - clkinv_8
     - rise
     - 1.1360
     - worst
     - A to Y cell_fall, 0.282311 ns, 0.5 fF
     - 0.9565
     - best
     - A to Y cell_fall, 0.282311 ns, 0.5 fF
   * - clkinv_8
     - fall
     - 1.8586
     - best
     - A to Y cell_rise, 0.282311 ns, 0.5 fF
     - 1.1175
     - worst
     - A to Y cell_rise, 0.0230506 ns, 4.44459 fF
   * - nand2_1
     - rise
     - 1.1904
     - worst
     - B to Y cell_fall, 0.282311 ns, 0.5 fF
     - 1.0088
     - best
     - A to Y cell_fall, 0.282311 ns, 0.5 fF
   * - nand2_1
     - fall
     - 1.4734
     - best
     - A to Y cell_rise, 0.282311 ns, 0.5 fF
     - 1.1223
     - worst
     - A to Y cell_rise, 0.0531329 ns, 1.31655 fF

Best sets the late factor of every falling input and worst that of every rising one; mid sets none. The
largest ratios lie at the stated slew and 0.5 fF, where the delay is mostly the input ramp reaching the
switching point. clkinv_8's early factor for a rising input is below 1: under best its falling output at
0.282311 ns and 0.5 fF is 4% faster than fresh.

A factor by hand: clkinv_8 A to Y ``cell_fall`` at 0.282311 ns and 0.5 fF is 0.0500167 ns in
``lib/justa_age1e8_worst_398K_1v62.lib`` and 0.0440313 ns in ``lib/justa_age0_398K_1v62.lib``, and
0.0500167 / 0.0440313 = 1.13594. A rising A drives ``cell_fall`` of this negative-unate arc, so this is the
late ``-rise`` factor of clkinv_8 in ``lib/justa_age1e8_worst_398K_1v62_derate.sdc``, written rounded up as
1.1360. A hand figure cannot tell an edge applied the wrong way round, so the deck test "a derate by input
edge reaches the stage whose input takes that edge" times two clkinv_8 in OpenSTA with factors of 2.0 and
1.0 and checks each stage apart.

``justa derate-check`` times each path with the aged library and with the fresh library and the SDC, but
buf1_clkinv8x4_nand2_buf1, whose clkinv_8 inputs see about 0.9 ns. That is past the stated slew, which
the SDC's factors cover and its ``set_max_transition`` flags in a design, so the Makefile names the path
with ``--leave-out``. Every check held: the derated latest arrival was never earlier than the aged one, the derated earliest never
later, and no cell input passed the stated slew (the largest was the light path's start). OpenSTA read
every SDC with no warning. The pessimism, ``derated / aged - 1`` late and ``1 - derated / aged`` early, for the
SDC of each corner and for the late SDC against each workload's library:

.. list-table::
   :header-rows: 1

   * - path
     - edge
     - best
     - mid
     - worst
     - 87600h
     - late vs best
     - late vs mid
     - late vs worst
   * - addrsel5_clkinv8_clkinv8
     - rise
     - +9.7%
     - +9.1%
     - +8.9%
     - +11.0%
     - +15.5%
     - +13.9%
     - +13.0%
   * - addrsel5_clkinv8_clkinv8
     - fall
     - +17.3%
     - +14.4%
     - +11.9%
     - +14.4%
     - +18.9%
     - +21.1%
     - +23.1%
   * - salatch_clkinv8_nand2
     - rise
     - +7.8%
     - +9.6%
     - +10.7%
     - +12.9%
     - +17.1%
     - +14.4%
     - +12.8%
   * - light_clkinv8_nand2
     - rise
     - +12.5%
     - +7.6%
     - +5.3%
     - +6.5%
     - +18.6%
     - +14.2%
     - +11.3%
   * - light_clkinv8_nand2
     - fall
     - +4.0%
     - +4.7%
     - +5.3%
     - +6.3%
     - +7.2%
     - +14.0%
     - +20.9%
   * - heavy_clkinv8_nand2
     - rise
     - +9.0%
     - +8.3%
     - +9.0%
     - +11.3%
     - +14.9%
     - +14.9%
     - +15.2%
   * - heavy_clkinv8_nand2
     - fall
     - +31.9%
     - +27.4%
     - +23.0%
     - +27.7%
     - +35.6%
     - +38.9%
     - +42.0%

Early:

.. list-table::
   :header-rows: 1

   * - path
     - edge
     - best
     - mid
     - worst
     - 87600h
     - late vs best
     - late vs mid
     - late vs worst
   * - addrsel5_clkinv8_clkinv8
     - rise
     - 2.4%
     - 1.0%
     - 0.8%
     - 0.8%
     - 3.2%
     - 4.5%
     - 5.3%
   * - addrsel5_clkinv8_clkinv8
     - fall
     - 3.1%
     - 1.4%
     - 0.8%
     - 0.9%
     - 5.3%
     - 3.5%
     - 2.0%
   * - salatch_clkinv8_nand2
     - rise
     - 1.1%
     - 1.6%
     - 2.0%
     - 2.5%
     - 1.5%
     - 3.8%
     - 5.2%
   * - light_clkinv8_nand2
     - rise
     - 1.9%
     - 2.9%
     - 5.6%
     - 7.0%
     - 4.4%
     - 8.0%
     - 10.3%
   * - light_clkinv8_nand2
     - fall
     - 25.0%
     - 21.1%
     - 17.2%
     - 20.2%
     - 27.6%
     - 23.0%
     - 18.4%
   * - heavy_clkinv8_nand2
     - rise
     - 5.0%
     - 2.3%
     - 2.3%
     - 2.7%
     - 7.4%
     - 7.4%
     - 7.2%
   * - heavy_clkinv8_nand2
     - fall
     - 5.8%
     - 4.6%
     - 3.7%
     - 4.6%
     - 9.2%
     - 7.0%
     - 5.0%

The heavy path (clkinv_8 loaded with 0.15 pF into nand2_1) is the most pessimistic late, because
clkinv_8's falling-input factor is set at 0.5 fF and applied at 150 fF. The light path (clkinv_8 and
nand2_1 from the stated slew at 0.5 fF) is the most pessimistic early. ``make check`` builds and checks the
SDCs of best and worst alone (see CI time).

Job pool, cache and bench
-------------------------

``make bench`` characterises the CI sample (7,360 table entries at the two CI corners of commit b7e9c17) one cell after
another, each on the job pool, into an empty cache of its own, then once more into the same cache,
and prints ``justa profile`` of the first run. Before and after the cost work of commit b7e9c17:

.. list-table::
   :header-rows: 1

   * - figure
     - ec939fb
     - b7e9c17
   * - ngspice CPU-s
     - 2,382.8
     - 1,446.1
   * - CPU-s per table entry
     - 0.325
     - 0.198
   * - share of ngspice CPU before the first point of each deck
     - 23.2%
     - 7.7%
   * - model loading
     - 422.5
     - 40.9
   * - probes
     - 131.3
     - 70.4
   * - DC operating points
     - 15.6
     - 13.4
   * - transients
     - 1,212.6
     - 1,261.4
   * - measurement and control
     - 491.2
     - 48.2
   * - leakage and pin decks
     - 109.5
     - 11.2

The b7e9c17 column is ``make bench`` of that commit on 8 cores: 305 s wall for the first run, and 5.1 s
for the second, which simulated no deck. ec939fb's bench measured one corner and printed no profile,
so its column comes from that commit's own decks of the same sample, run again 8 at a time on the same
machine with the same ``rusage`` lines added (its justa parse time, about 8 CPU-s, is added for the
figure per entry). A second bench of the same code before its last change gave 0.179 CPU-s per entry,
and decks that did not change at all (the sense amplifier's) took 10% more CPU-s in one run than in
another, so these figures hold to about 10%. The aim of halving was not reached (39% less). What is
left is 87% transients, and the one lever found for them, a coarser time step, moved tables too far. The
Run cost section of the method notes has the profile per cell.

Every entry of both CI libraries was compared with ec939fb's by ``justa compare`` (the tables of
ec939fb's sample against ``build/bench/first`` of b7e9c17). Delay, slew, capacitance and leakage are
equal at every entry. Five of 14,720 energy entries moved past 0.5%, all from altering the sources in
place instead of resetting the circuit for every edge, and they stand as a listed miss:

.. list-table::
   :header-rows: 1

   * - cell, corner
     - group and entry
     - ec939fb (fJ)
     - b7e9c17 (fJ)
     - move
   * - a221oi_1, age0_298K_1v80
     - A1 to Y ``fall_power[2][4]``
     - 0.532939
     - 0.528799
     - -0.78%
   * - a221oi_1, age0_298K_1v80
     - B2 to Y ``fall_power[3][0]``
     - -0.550294
     - -0.553790
     - -0.64%
   * - mux2i_2, age0_298K_1v80
     - S to Y negative_unate ``fall_power[0][10]``
     - -2.74331
     - -2.75765
     - -0.52%
   * - mux2i_2, age0_298K_1v80
     - S to Y negative_unate ``fall_power[4][7]``
     - 0.127336
     - 0.127984
     - +0.51%
   * - a221oi_1, age0_298K_1v80
     - B1 to Y ``fall_power[3][2]``
     - -1.07236
     - -1.06698
     - +0.50%

A planted fault now builds one arc. Its copy compiles through ccache, which the main build has filled,
so only the sources that the patch changes are compiled, and it characterises only the named arc at the
named corner into the cell's built tables and checks that arc alone. On a copy of the build of
b7e9c17's 8-core ``.ci/run``, with the shared-transient patch applied, ``make fault-arc
CELL=justa_sc__addrsel5_1 CORNER=age1e8_worst_398K_1v62 ARC=S4:WL`` on one core (``taskset -c 7``), with
every object in ccache and an empty result cache, took 25 s, and its unseen-point check of S4 to WL 18 s,
which failed as it must (cell_fall -5.76%, -8.68 ps, grid cell 0,0).

CI time
-------

``make check`` of commit 9dcd1be, with the sample of the corner set (every cell but fa_1 at
age0_298K_1v80, and the five cells of the timed paths at age0_398K_1v62, age1e8_best, age1e8_worst and
age87600h_worst at 398 K and 1.62 V, 15,842 points), took 4,167 s on 2 cores (``.ci/run`` on a clean clone
with an empty HOME and TERM and LANG unset, ``taskset -c 0,1``, while ``make grids`` ran on the other six)
and 8,595 CPU-s on 8 cores (1,340 s, a clean clone with every recipe timed through make's SHELL). Per
step of the 8-core run:

.. list-table::
   :header-rows: 1

   * - step
     - CPU-s
   * - characterise
     - 3,294
   * - unseen-point checks
     - 2,461
   * - pin-load checks
     - 850
   * - compiling justa and its tests
     - 679
   * - long-run duty check
     - 253
   * - unit and deck tests
     - 256
   * - screening decks of ``justa plan``
     - 237
   * - signoff
     - 205
   * - stress of the aged corners
     - 165
   * - timed paths
     - 147
   * - everything else
     - 48

a221oi_1 took 1,666 CPU-s at the kit median, nor4b_2 855 and mux2i_2 703 (characterise, screening, unseen
points and pin-load), and each aged or hot corner with its five cells 659 to 760. The sample was cut to
the kit median without a221oi_1 and nor4b_2 and the one aged corner age1e8_worst_398K_1v62, which the
built fault, the deck tests of aged cells and the duty check need: 4,436 points, 2,874 at
age0_298K_1v80 and 1,562 at age1e8_worst_398K_1v62 (``make plan``). The compile was cut as well. CLI11 is
compiled once instead of in every file of subcommands, the product is built without debug information
(its tables are unchanged), and the tests are built without optimisation. The compile
took 679 CPU-s in the timed run of 9dcd1be and 461 CPU-s at commit 1716b53 (8 cores, ccache off).

``.ci/run`` of commit 1716b53 on a clean clone with an empty HOME and TERM and LANG unset took 1,578 s
(26 minutes) on 2 cores (``taskset -c 0,1``, the machine otherwise idle), with SIGNOFF PASS for both
configurations, signoff's kit median at 16.34% over clkinv_8, buf_1, nand2_1 and mux2i_2, and a faults
check of 63 s in which the fault tree took 46 of 46 objects from ccache. On 8 cores ``.ci/run`` of commit
eb13963 took 531 s, with a faults check of 72 s and the same 46 hits.

On the grids of each related pin (commit 6bf086b) the same sample is 2,986 points instead of 4,436, and
``.ci/run`` of 6bf086b on a clean clone, under the same conditions on 2 cores while the other six cores
characterised a full corner, took 1,418 s (24 minutes), with SIGNOFF PASS for both configurations, a kit
median of 14.35% and a faults check of 58 s with 46 of 46 objects from ccache. On 8 cores it took
409 s. A third fewer points saved only 160 s on 2 cores, because compiling, the unit and deck tests,
the stress and duty checks, the timed paths and signoff do not scale with the grid.

Commit 12f2d37 brought back age0_398K_1v62 and age1e8_best_398K_1v62 with the five cells of the timed
paths, for the derate SDCs of best and worst and their check: 5,142 points, 1,908 at age0_298K_1v80 and
1,078 at each corner at 398 K and 1.62 V (``make plan``). ``.ci/run`` of 12f2d37 on a clean clone, under the
same conditions on 2 cores while the other five cores ran ``make lib CORNERS=all``, took 2,040 s (34
minutes), with SIGNOFF PASS for both configurations, a kit median of 14.35% and a faults check of 79 s
with 48 of 48 objects from ccache. On 8 cores ``.ci/run`` of 8c14454, the same sources with these
documents, took 605 s on a clean clone with the machine otherwise idle, and passed. On 2 cores the two
corners added 622 s to the 1,418 s of 6bf086b, where the grids had saved 160 s, so 2 minutes are left. age1e8_mid_398K_1v62, whose late SDC over the three workloads needs it,
and age87600h_worst_398K_1v62, the corner of two planted faults, stay out: an aged corner of the five
cells took 585 CPU-s in ``make check`` of 0a29f82 on 2 cores (stress 59, screening 32, characterise 198,
unseen points 296). The aged kit cells do not return either: a221oi_1, mux2i_2, nor4b_2 and fa_1 take
2,562, 830, 467 and 1,308 points at every corner, 5,167 together, and at age0_298K_1v80 ngspice took 302,
204, 177 and 554 CPU-s to characterise them (``make full-corner`` of 6bf086b with an empty result cache).
What the sample leaves out stands in ``signoff/pending`` (``brief:ci-sample-cells``,
``brief:ci-sample-corners``) and is gated by ``make lib CORNERS=all``.

``.ci/run`` of commit 120a61f, with the timed path of buf_1 into four clkinv_8 and one unseen-point deck a
cell, took 1,864 s (31 minutes) on a clean clone on 2 cores (``taskset -c 0,1``, empty HOME, TERM and
LANG unset, the machine otherwise idle) on the machine of an earlier session, with SIGNOFF PASS for both
configurations and a faults check of 67 s. That is 675 s more than ``.ci/run`` of commit 4118994 (README,
CI time), whose sources add one OpenSTA run per path and corner and no ngspice run, so the difference is
the machine's.

The full set (``make lib CORNERS=all``, 37 corners and nine cells) was 438,228 points on the grids of one
output pin, 11,844 at every corner, by the count of its first phase. That phase, the stress, netlists
and screening decks of all 37 corners, took 24 minutes on 6 cores. On the grids of commit 6bf086b the
count is 231,065 points, 6,245 at every corner. ``make full-corner CORNER=age0_298K_1v80`` of 6bf086b, the
nine cells with their unseen-point checks and an empty result cache, took 3,377 CPU-s (933 s on 6
cores). Every unseen point passed; the worst was a221oi_1 B1 to Y cell_fall at -2.08% (-12.16 ps), and
those of nor4b_2 and fa_1 were -1.51% and -1.79%. At that cost a corner, plus the stress of the 28 aged
corners (about 300 CPU-s each for nine cells, scaled from the 165 CPU-s of five cells in the timed run of
9dcd1be), the set is an estimate of about 37 CPU-hours, or about 4.6 hours on 8 cores, against about 43
CPU-hours on the grids of one output pin. The full run has not been made to its end, so its wall time,
CPU-hours, signoff's last line for ``signoff/justa_full.toml`` and its worst unseen-point error per arc
class stand open in ``signoff/pending`` (``brief:full-run``).
