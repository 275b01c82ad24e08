Method
======

JUSTA gives every transistor of a cell its own threshold shift, places the shifts in series with the
gates, characterises the cell again in ngspice and writes the result as Liberty. The kit's device models
are loaded unchanged from ``libs.tech/combined/sky130.lib.spice``, section ``tt``.

Threshold shift
---------------

For a device with duty ``d`` at age ``t`` and temperature ``T``::

    dVth = chi * K(T) * (d t)^(1/6) / (1 + sqrt(xi (1 - d)))
    K(T) = K_ref * exp(-(E_A / 6k) (1/T - 1/T_ref))

This is Eqn. 1 of "Integral Impact of BTI and Voltage Temperature Variation on SRAM Sense Amplifier"
(the sense-amplifier ageing paper), Section II.B, applied to the total stress time ``d t``, then Eqn. 2
with ``t_o = d t`` and ``t_r = (1 - d) t``, and Eqn. 3 with the lumped prefactor ``(1 + m) q / Cox``
folded into ``K``. Temperature enters through the diffusion coefficient ``D_0 = D_H2 exp(-E_A / kT)`` of
Eqn. 1, whose sixth root gives ``E_A / 6k``.

"Reliability and Variability Analyses in SRAM Decoder" (the decoder paper) gives Eqns. 2 and 3 in the
same form in its Section II.B, except for an activity factor in Eqn. 3. We leave that factor out, because
the duty already enters through ``d t``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - xi
     - 0.5
     - both papers, Eqn. 2 (Section II.B)
   * - chi
     - 1 for PFETs (NBTI), 0.5 for NFETs (PBTI)
     - both papers, Eqn. 3 (Section II.B)
   * - K_ref
     - 3.249 mV s^(-1/6), so that a PFET under continuous stress reaches 70 mV at 1e8 s and T_ref
     - decoder paper, Section IV.A (assumption)
   * - T_ref
     - 298 K
     - assumption
   * - E_A
     - 0.49 eV
     - assumption, the value of published predictive NBTI models

The calibration, T_ref and E_A are assumptions of this project and not sky130 data; the kit ships no
wear-out data. Supply voltage enters only through the circuit, by the overdrive and by the stress
criterion below. The decoder paper's NMOS figure of 52 mV (Section IV.A) is not used. With chi = 0.5 the
model gives an NFET 35 mV under the same conditions.

Ages are written with a unit (``s``, ``h`` or ``y``, with 1 y = 8760 h) and converted to seconds in one
function.

Aged netlists
-------------

The aged netlist keeps the cell's subckt name and port order, so signoff simulates it in place of the
kit's. Every device gets its own gate node and a DC source in series with its gate: an NFET gate sits at
``V(pin) - dVth`` and a PFET gate at ``V(pin) + dVth``, which raises the magnitude of both thresholds.
The age-zero netlist is written by the same code with every source at 0 V. Kit node names such as
``a_27_47#`` are written as ``a_27_47_h``.

Stress extraction
-----------------

A device is under stress while its gate drives it on by more than VDD/2: ``V(g) - min(V(d), V(s))`` for
an NFET and ``max(V(d), V(s)) - V(g)`` for a PFET. A B-source per device gives a 0/1 stress signal in a
transient of the flattened cell, and ``meas avg`` gives its duty over each cycle of 10 ns.

One transient walks the cell through every input vector in Gray order, one cycle each, starting from
the last vector of the walk, and then holds the idle vector (every input low) for two cycles. The duty
used is ``f`` times the mean over the walk plus ``1 - f`` times the duty of the second idle cycle, with
``f`` the stress fraction of the workload (0.01, 0.25 or 0.81, the best, mid and worst cases of the
sense-amplifier ageing paper, Section III.A). A run in which an input never toggles fails. One long run
per workload, repeated until its walk closes, cross-checks the weighted figure (see Verification).

The sense amplifier's active cycles are reads instead of a walk (``[read]`` in ``corners/workloads.toml``).
In a read 0 BL sits 100 mV below VDD, in a read 1 BLB does, and SAE is high from 2.6 to 7.4 ns of the
10 ns cycle, 48% of it, as in the paper's read. An idle cycle holds both bitlines at VDD and SAE low.
Every period of a workload restarts with R0, so best and mid weigh R0 and R1 once each and worst's 81
alternating reads weigh R0 41 times and R1 40 times. The one-cycle runs are R0, R1 and idle, and the
long run of each workload is one whole period. The toggle check takes the middle of each input's own
levels, because BL never crosses VDD/2.

Workload names
~~~~~~~~~~~~~~

The names best, mid and worst are those of the sense-amplifier ageing paper and follow read activity, not
ageing. The best workload is idle in 99% of its cycles, and the idle vector holds the inputs low, so a
PFET whose gate follows an input is under stress almost all the time. At 1e8 s, 398 K and 1.62 V the
PFETs of clkinv_8 have a duty of 0.995 under best and shift 148 mV, against 0.595 and 98 mV under worst,
while its NFETs shift 19 mV under best and 43 mV under worst. clkinv_8 A to Y ``cell_rise`` at 0.1225 ns
and 26.3 fF is 90.7 ps under best and 84.4 ps under worst, and ``cell_fall`` there is 78.2 ps and 81.3
ps. The corner named worst is therefore optimistic for the output edges that those PFETs drive. Where a
PFET's gate is an internal node that is high in idle cycles, as in the output stage of buf_1 and
addrsel5, the order turns round (the output PFET of buf_1 shifts 38 mV under best and 87 mV under worst).

``justa workloads`` finds the slowest corner of each output edge from a cell's tables. It takes
``cell_rise`` or ``cell_fall`` of every timing group to the output, gives each entry to the corner with
the largest delay there, and names the corner that takes the most entries. Equal delays and equal
counts go to the corner given first. For the other corners it reports the slowest corner's excess as
the median and the largest of ``slowest / other - 1`` over the entries at which both delays are
positive. The tables must hold the same groups on the same grids at every corner.

The table below is ``justa workloads`` on the tables of commit 14251ae's characteriser,
with the corners given as best, mid, worst. Every delay compared was positive, and mid is never the
slowest. The largest excess lies at the lightest load (0.5 fF), at the largest slew (1.5 ns) except on
fa_1 COUT fall and SUM fall (0.01 ns). At 1.5 ns and 0.5 fF the delay is mostly the time that the input
ramp takes to reach the cell's switching point, which the shifts move (clkinv_8 ``cell_fall`` there is
15.2 ps under best and 63.6 ps under worst), so the median is the better summary.

.. list-table:: Slowest workload per output edge at 1e8 s, 398 K and 1.62 V
   :header-rows: 1

   * - cell
     - edge
     - slowest
     - at entries
     - median excess
     - largest excess
   * - addrsel5_1
     - WL rise
     - worst
     - 495 of 495
     - best +4.17%, mid +1.49%
     - best +16.65%, mid +6.18%
   * - addrsel5_1
     - WL fall
     - best
     - 495 of 495
     - mid +3.65%, worst +6.86%
     - mid +8.28%, worst +16.28%
   * - salatch_1
     - OUT rise
     - best
     - 99 of 99
     - mid +4.03%, worst +7.63%
     - mid +5.56%, worst +10.85%
   * - salatch_1
     - OUT fall
     - worst
     - 99 of 99
     - best +6.53%, mid +2.53%
     - best +25.43%, mid +9.12%
   * - salatch_1
     - OUTB rise
     - best
     - 99 of 99
     - mid +4.03%, worst +7.62%
     - mid +5.56%, worst +10.84%
   * - salatch_1
     - OUTB fall
     - worst
     - 99 of 99
     - best +6.49%, mid +2.49%
     - best +25.38%, mid +9.07%
   * - a221oi_1
     - Y rise
     - best
     - 1800 of 1800
     - mid +6.17%, worst +11.89%
     - mid +8.80%, worst +17.83%
   * - a221oi_1
     - Y fall
     - worst
     - 1800 of 1800
     - best +5.97%, mid +2.52%
     - best +152.30%, mid +36.36%
   * - buf_1
     - X rise
     - worst
     - 121 of 121
     - best +8.81%, mid +3.58%
     - best +39.65%, mid +13.90%
   * - buf_1
     - X fall
     - best
     - 121 of 121
     - mid +4.34%, worst +8.30%
     - mid +9.91%, worst +20.06%
   * - clkinv_8
     - Y rise
     - best
     - 306 of 306
     - mid +4.73%, worst +8.99%
     - mid +22.47%, worst +51.02%
   * - clkinv_8
     - Y fall
     - worst
     - 306 of 306
     - best +4.06%, mid +1.66%
     - best +317.84%, mid +50.61%
   * - fa_1
     - COUT rise
     - worst
     - 756 of 756
     - best +6.55%, mid +2.72%
     - best +16.26%, mid +6.25%
   * - fa_1
     - COUT fall
     - best
     - 756 of 756
     - mid +6.07%, worst +11.59%
     - mid +7.43%, worst +14.10%
   * - fa_1
     - SUM rise
     - worst
     - 1065 of 1938
     - best +4.63%, mid +1.90%
     - best +15.39%, mid +5.92%
   * - fa_1
     - SUM fall
     - best
     - 1052 of 1938
     - mid +2.41%, worst +4.62%
     - mid +7.95%, worst +15.27%
   * - mux2i_2
     - Y rise
     - best
     - 739 of 864
     - mid +4.79%, worst +9.27%
     - mid +10.06%, worst +20.44%
   * - mux2i_2
     - Y fall
     - worst
     - 648 of 864
     - best +4.59%, mid +1.87%
     - best +40.59%, mid +13.93%
   * - nand2_1
     - Y rise
     - best
     - 442 of 442
     - mid +4.59%, worst +8.70%
     - mid +12.41%, worst +25.34%
   * - nand2_1
     - Y fall
     - worst
     - 442 of 442
     - best +3.97%, mid +1.56%
     - best +154.90%, mid +34.01%
   * - nor4b_2
     - Y rise
     - best
     - 973 of 1176
     - mid +2.74%, worst +5.36%
     - mid +9.67%, worst +19.95%
   * - nor4b_2
     - Y fall
     - worst
     - 882 of 1176
     - best +3.79%, mid +1.58%
     - best +44.52%, mid +15.35%

Where an edge is split, it splits by timing group. On fa_1 SUM the positive_unate groups are slowest
under worst for rise and under best for fall at every entry, and the negative_unate groups mostly the
other way round (868 and 804 of 969 entries). mux2i_2 S positive_unate and nor4b_2 D_N are slowest under
best for fall at every entry and under worst for rise at most entries (116 of 216 and 178 of 294). The
pick per edge leaves those groups probed at a corner that is not their own slowest (see Grids).

Characterisation
----------------

A deck holds one cell at one corner for one timing group. Its ``.control`` block sweeps side states
and grid points on one model load, with the lists written literally into ``foreach``, because vectors
made with ``let`` vanish when ``tran`` makes a new plot. The sweep of a timing group is cut into decks
of at most 50 points, in whole rows of loads and as even as the rows allow, and one deck may hold the
rows of two side states. The decks of a cell run together on the job pool. The input is the
header's straight ramp. Its 0 to 100% time is the index slew divided by ``slew_derate_from_library``
and by the share of the swing between the slew thresholds (0.6 in sky130, whose derate is 1), and every
measured slew is multiplied by the derate before it is written. Delays are measured at 50% and slews
from 20 to 80%.

Every edge is a transient of its own that starts from the DC operating point of its input state, which
is also where signoff starts a combinational edge. An edge that follows another in the same transient
sees stack nodes that have not settled. In aged addrsel5 node X was still near 0.11 V when S4 fell 10 ns
after rising, and the stack nodes of nor4b_2 still creep after a 100 ns hold.

Each timing group is first probed on both edges at the lightest and heaviest load, in a deck that
runs before its sweep. The probe's output slews set the time step of every point to a tenth of the
expected output slew, never above 10 ps, and the stop time of each edge. The probe runs in the first
side state that is swept, and every sweep deck of the group takes its six figures as ngspice printed
them, so a point steps exactly as it would after a probe of its own. Every edge measures the output at its start and end, and an edge whose output does
not reach the rail that its state calls for fails. A job fails on a non-zero exit, on any line that
starts with ``Error`` and on a missing measurement.

Each table entry's delay is that of the slowest sensitising side state, and its energy comes from
that same state. Its slew is the largest slew of any sensitising state. States can tie on delay and
still differ in slew: a221oi_1 A1 to Y falling, at 10 ps and 0.5 fF, takes 24.74 ps with B1 low and
24.81 ps with B1 high, with slews of 27.4 and 34.2 ps (age0_298K_1v80). The slowest state flips
between neighbouring loads there, so a slew taken from it jumps by 25% from entry to entry, and the
interpolated slew missed the direct run by 17% inside the first grid cell. Slews within 1% of a tie
taken together still jumped at the edge of the tie (14%). The largest slew is continuous over the
grid and never optimistic. The unseen-point check takes its reference slew by the same rule, from its
own runs of every state.

An arc with more than one state first runs every state at the grid's four corner entries. A state is
swept over the whole grid where, at one of these entries and for one output edge, its delay lies within
2% of the slowest state's delay or its slew within 2% of the largest slew. The test is written as
``slowest - delay <= 0.02 |slowest|``, so it also holds for the negative delays of slow ramps. A state
kept for one output edge runs only the related-pin edge that makes it (a221oi_1 A1 to Y sweeps the
state with B1 and B2 low for the output fall only), and the entries and the pin capacitance of that edge
are taken over the states that ran it. The margin is there because the slowest state can change inside
the grid. In a221oi_1 A1 to Y falling the state with B1 high is the slowest at the two fastest slews of
the lightest load, and the state with B1 low at every other entry (24.81 against 24.74 ps at 10 ps and
0.5 fF, 25.91 against 25.94 ps at the next load). Both states are kept by either rule. The unseen-point
check still runs every state, so a dropped state that turns out slower between the corners shows as an
unseen-point error.

``justa plan`` runs the screening decks of a cell and counts the points of every deck that
``justa characterise`` runs after them. The table gives its figures at age0_298K_1v80 on the netlists
of ``make lib``, on the grids committed before commit 0efc5ec (the code of commit 5d84adc). The figures before come from the same code with the rule
of commit 14251ae, which kept only the state of the largest delay and that of the largest slew at each
corner. The other six cells have one state an arc and plan the same points under both rules.

.. list-table:: States swept and points run, before and after the 2% margin
   :header-rows: 1

   * - cell
     - arcs with more than one state
     - states
     - kept before
     - kept after
     - points before
     - points after
   * - a221oi_1
     - 5
     - 21
     - 7
     - 21
     - 2604
     - 7644
   * - mux2i_2
     - 2
     - 4
     - 4
     - 4
     - 1312
     - 1312
   * - fa_1
     - 9
     - 18
     - 18
     - 18
     - 5460
     - 5460

Only a221oi_1 changes, and every one of its states is now swept. The falling output of C1 goes through
the C1 NFET alone, so at the heaviest load all nine states lie within 0.5% of each other (187.8 to 188.6
ps at 10 ps and 55 fF). At the slowest ramp and the lightest load their delays are negative (-46.8 to
-33.4 ps). Its characterisation ran exactly the 7644 planned points. The 153 of its 195 decks that were not in the cache
from commit 14251ae's own run took 549.5 ngspice CPU-s, against 195.3 CPU-s for that run, whose
screening decks came from the cache as well (two workers each). No entry
took its delay or slew from a state that the old rule dropped. B1, B2 and C1 are now probed in their
first state instead of the one state kept before, so their delays and slews moved with the time step, by
at most 0.50 ps and at most 0.39%. Pin capacitance is taken over more states and rose by up to 3.0% (C1 rising,
1.803 to 1.857 fF).

A pin whose function makes it non-unate (mux2i_2 S, fa_1 SUM from each input) is written as the kit's
tt library writes it: one ``positive_unate`` and one ``negative_unate`` timing group, each from the
states of its own sense. Both groups must be listed in the kit's library, or characterisation stops.
Such a pin has one ``internal_power`` group, which takes the larger energy of the two at every entry. Internal energy is the charge drawn from VPWR and VPB times VDD, less half the load's ``C VDD^2``,
as in the kit's tables. Leakage is measured per input vector by an operating point in a deck of its own.

Clocked cells
~~~~~~~~~~~~~

An own cell may hold an ``ff`` group, and its outputs then take ``rising_edge`` timing groups from the
clock. The side states of such an arc are the legal vectors of the other inputs (``legal`` in
``cells/cells.toml``) at their stated levels, in which the output before the edge, read from the function
with the clock low, differs from the output after it with the sampled state. The output with the clock
low must not depend on the stored state, or the arc stops.

A point of an edge arc is one transient from the DC operating point with the clock low. The clock rises,
and once the output has settled it falls again, so that the second edge starts from the state that the
first one sampled. A DC operating point with SAE high would leave the latch undecided. The first edge
gives the ``rising_edge`` group's ``cell_fall``, ``fall_transition`` and ``fall_power``, and the return
gives ``rise_power`` and, where the cell declares a ``combinational_rise`` group for the output, that
group's ``cell_rise`` and ``rise_transition``. The unseen-point check times such a group with a pulse of
its own, held high for at least 2 ns. Each edge also measures the other outputs at its end, and a
point in which the wrong output fell, or the other did not stay within a tenth of VDD of its rail,
fails instead of giving a delay. The clock's rise and fall capacitance come from the same two edges.

A data input without an arc (BL and BLB) is measured as a read moves it, with the clock low and the
other bitline at its 1: the charge up to the midpoint of its 100 mV swing on a 1 ns ramp, which is a
bitline developing a read at 0.1 V/ns, over half the swing. The rate matters, because the latch node
behind the pass device lags a fast edge: on a 0.1 ns ramp the pin took 2.3 fF against about 3 fF. Leakage of a clocked cell is taken over legal vectors only, as the
mean supply current from 15 to 20 ns of a transient in which the clock rises at the start where the
vector holds it high.

Job pool and cache
------------------

``justa characterise`` and ``justa grids`` run their decks on a pool of ``--jobs`` workers (default one
per core). Each worker owns one run folder and starts one single-threaded ngspice process at a time
(``set num_threads=1``, ``OMP_NUM_THREADS=1``). Under ``make -j`` every worker but the first holds a
token of make's jobserver while its deck runs, so a parallel make never runs more ngspice processes than
its ``-j``. Limits are counts, never seconds. A deck that fails fails its cell, after the other decks of
the cell have run.

The result cache keeps the ngspice log of every deck that passed. Its key is XXH3-128 over the deck
text with the paths of ``.include`` and ``.lib`` files blanked, the contents of every file that the deck
reaches through them (the model library and the aged netlist alike, recursively), the ngspice version
line and the format of the records. So a deck in another run folder or another checkout hits the same
entry, and one changed byte in an included netlist misses. An entry is written under a temporary name
and renamed, and its first line holds a checksum of the log. A torn or garbled entry is not used, and
the deck runs again. A log from the cache still passes the log check and the record reader before it
counts. The cache lies in ``JUSTA_CACHE``, else ``XDG_CACHE_HOME/justa``, else ``~/.cache/justa``, and
``--no-cache`` turns it off. CI runs with an empty HOME, so it simulates every deck.

Run cost
--------

Every arc deck prints its CPU time with ``rusage`` after loading, after its probe and at its end, and
the analysis and transient times of its swept points. ``justa profile`` splits the CPU of the logs under
a run folder into model loading, probe, DC operating points, transients, and measurement and control
(everything else that ngspice does between analyses), and ``make bench`` prints it for the CI sample and
for four cells at both CI corners. The profile below compares the decks of commit ec939fb, run again 8
at a time with the same ``rusage`` lines added, with ``make bench`` of commit b7e9c17, both on 8 cores
of one machine. a221oi_1 is not in ec939fb's sample at the aged corner, so its decks there were made by
ec939fb's ``justa characterise`` for this table.

.. list-table:: CPU-s per part, before (ec939fb) and after
   :header-rows: 1

   * - corner, cell
     - load
     - probe
     - DC op.
     - transients
     - meas. and control
     - leakage and pins
     - in all
   * - age0_298K_1v80 clkinv_8, ec939fb
     - 16.9
     - 6.8
     - 0.7
     - 95.9
     - 27.3
     - 9.0
     - 156.6
   * - age0_298K_1v80 clkinv_8, after
     - 1.9
     - 2.4
     - 0.6
     - 104.8
     - 1.5
     - 0.3
     - 111.5
   * - age0_298K_1v80 addrsel5_1, ec939fb
     - 30.9
     - 7.7
     - 0.9
     - 55.4
     - 28.7
     - 6.6
     - 130.1
   * - age0_298K_1v80 addrsel5_1, after
     - 3.3
     - 9.4
     - 0.8
     - 65.5
     - 2.6
     - 1.1
     - 82.7
   * - age0_298K_1v80 a221oi_1, ec939fb
     - 126.6
     - 33.2
     - 5.6
     - 299.1
     - 166.5
     - 7.5
     - 638.4
   * - age0_298K_1v80 a221oi_1, after
     - 10.4
     - 13.4
     - 3.6
     - 227.4
     - 11.4
     - 0.9
     - 267.1
   * - age0_298K_1v80 salatch_1, ec939fb
     - 13.5
     - 4.2
     - 0.3
     - 39.8
     - 7.7
     - 22.5
     - 88.0
   * - age0_298K_1v80 salatch_1, after
     - 1.5
     - 4.4
     - 0.2
     - 40.1
     - 6.3
     - 2.8
     - 55.4
   * - age1e8_worst_398K_1v62 clkinv_8, ec939fb
     - 9.1
     - 4.4
     - 0.5
     - 58.1
     - 18.6
     - 4.1
     - 94.7
   * - age1e8_worst_398K_1v62 clkinv_8, after
     - 1.7
     - 3.5
     - 0.5
     - 74.5
     - 1.3
     - 0.2
     - 81.8
   * - age1e8_worst_398K_1v62 addrsel5_1, ec939fb
     - 23.6
     - 6.8
     - 0.6
     - 37.5
     - 22.7
     - 6.0
     - 97.2
   * - age1e8_worst_398K_1v62 addrsel5_1, after
     - 3.2
     - 8.3
     - 0.7
     - 50.1
     - 2.5
     - 1.0
     - 65.8
   * - age1e8_worst_398K_1v62 a221oi_1, ec939fb
     - 160.1
     - 40.8
     - 5.7
     - 279.1
     - 184.6
     - 9.0
     - 679.2
   * - age1e8_worst_398K_1v62 a221oi_1, after
     - 10.2
     - 11.2
     - 3.1
     - 187.2
     - 11.0
     - 0.9
     - 223.6
   * - age1e8_worst_398K_1v62 salatch_1, ec939fb
     - 11.7
     - 4.0
     - 0.2
     - 26.1
     - 5.8
     - 17.8
     - 65.6
   * - age1e8_worst_398K_1v62 salatch_1, after
     - 1.4
     - 4.9
     - 0.2
     - 30.2
     - 5.6
     - 3.0
     - 45.2

The levers, in the order they were taken, and what each did:

- **Models of the cell only.** Loading the whole ``tt`` section took about 6 CPU-s an arc deck, 18% of
  the sample. Characterisation decks now load a cut holding every top-level ``.param`` and ``.option`` line
  of the section and only the subcircuits and models that the netlist names (0.2 CPU-s for clkinv_8).
  The gates' direct runs and signoff still load the whole section.
- **One probe a timing group.** The drive probe ran in every deck. It now runs once, in the group's
  screening deck or a deck of its own, and again only where screening dropped the first state, because
  the step of every point comes from a probe of the first swept state.
- **Decks of 50 points.** With loading and probing out of the sweep decks, a deck costs little more than
  its points, so sweeps are cut at a fixed 50 points rather than by the number of workers. The decks,
  and so the cache keys, are then the same on 2 cores as on 8, and ngspice's supply-charge integral,
  which moved by 0.17% between two decks holding the same point of clkinv_8 on the whole section, has
  no cause to differ between machines.
- **Only the edge a state is kept for.** A state kept for one output edge runs only the related-pin
  edge that makes it (36 of the 126 slew rows that a221oi_1 sweeps at age0_298K_1v80).
- **No reset per edge.** Each edge set its sources with ``alterparam``, which needs a ``reset``, and a
  reset expands the models again (30 ms an edge of clkinv_8, which is most of the measurement and
  control share before). Sources and the load are now altered in place. The DC operating point of
  each edge then starts from the last solution, which moved 5 of 14,720 energy entries of the sample by
  0.50% to 0.78% (at most 0.014 fJ) against ec939fb. Delay, slew, capacitance and leakage came out
  equal at every entry.

The step rule was weighed and kept. A step of a fifth of the expected output slew, instead of a tenth,
cut the sample's ngspice CPU by 19% and kept every delay and slew within 0.07 ps, but moved 1,061
entries past 0.5%, among them a221oi_1 A2 to Y ``fall_power`` at 0.01 ns and 1.09 fF from 0.615 fJ
to 0.013 fJ. The energy integral needs the finer step.

After these, transients take 87% of the sample's ngspice CPU, and a point of clkinv_8 costs two
transients of about 0.17 CPU-s each. The CPU per table entry fell from 0.325 s to 0.198 s (``make
bench`` figures in the results notes), short of half.

``make check`` of commit 1cf9309 on a clean clone on 2 cores, with every recipe timed through make's
SHELL, took 2,372 s and 4,499 CPU-s, past the 36 minutes that CI has there:

.. list-table:: CPU of each step of ``make check`` at commit 1cf9309, 2 cores
   :header-rows: 1

   * - step
     - CPU-s
   * - unseen-point checks
     - 1,360
   * - characterise
     - 1,094
   * - compiling justa and its tests
     - 469
   * - pin-load checks
     - 398
   * - deck tests
     - 287
   * - long-run duty check
     - 266
   * - timed paths
     - 171
   * - signoff, with the planted fault's build and checks
     - 166
   * - screening decks of ``justa plan``
     - 164
   * - stress of the aged corners
     - 84
   * - everything else
     - 40

A deck that loads the kit's whole tt section spends about 8.7 CPU-s on the load, and the unseen-point
checks loaded it once per timing group, 56 times. One deck now runs every timing group of a cell, 21
decks in all (commit f1967b0), and the product compiles at -O1 instead of -O2 (commit 120a61f). Both
leave every file that ``make`` writes the same.

Pin capacitance
---------------

rise_capacitance and fall_capacitance are the charge that the input's source delivers from the start
of its edge up to the input's 50% crossing, divided by the voltage swung to that crossing (VDD/2). They
are measured at 0.122474 ns, a slew point of every kit grid and so of every refined grid, and the
lightest load, and the larger over the pin's sensitising side states and the outputs it drives is
written. ``capacitance`` is their mean. A grid without that slew fails the characterisation. Until
commit 35f9527 the slew was the grid point nearest 0.1 ns, which refinement had moved to 0.0878 ns on
five of the nine grids.

The same charge is taken at every point that a timing group's sweep runs. Each input with an arc also
carries the largest over every slew, load and kept side state of its grids, and over the outputs it
drives, as both ends of ``rise_capacitance_range`` and ``fall_capacitance_range``. The grids' slews end
at the pin's max_transition, so the largest covers every edge the pin may be given. A slow edge draws
more charge before the crossing, because the output has begun to swing and couples back through the
gate-drain capacitance, and a heavy load holds the output back. OpenSTA loads a net with the range's top
in late analysis and with its bottom in early analysis, so both take the largest, and Yosys reads the
single values. The least charge comes only with the grid's fastest edges. A driver that gives such an
edge has a delay that hardly depends on its load, while a slow driver is timed much too fast with the
least, so early analysis takes the largest as well. The writer refuses an input with an arc but no
largest, and a single value above its largest. A data pin without an arc (BL and BLB) has no range. The
single values stay at 0.122474 ns, because the largest would miss the delay-matched check below from
inv_2.

Charge over the whole swing depends only on the end states, so it gives one figure for both edges, while
a driver sees the pin up to the 50% crossing that ends its delay. clkinv_8 A takes 18.43 fF rising and
12.99 fF falling by this definition, against 17.98 fF for both over the whole swing (``.ci/run`` at
commit ee7a3ec). signoff compares
capacitance with charge over the swing within a factor of 1.35, so the definition is declared under
``[models] differs``, which turns that comparison off for every pin.

Our own check takes its place. For every input pin of the CI sample at age0_298K_1v80, the kit's inv_1
and inv_2 drive the real pin, with 5 fF on each output of the cell, from a ramp of 0.1 ns, in every side
state in which the pin moves an output, and the slowest state is kept. The same driver then drives a
plain capacitor of the written rise_capacitance or fall_capacitance. The delay from the driver's input
to the pin must agree within 3%. The ranges are held by every timed path in both analyses, and the
deck test ``[capacitance-range]`` compares both ends of clkinv_8 A's ranges at age1e8_worst_398K_1v62
with the largest charge of a ramp deck of its own at the grid's four corner entries.

The sense amplifier needs two changes. SAE rises from the DC operating point with SAE low and the
bitlines at a legal read, but its fall is timed as the second edge of a pulse, once the latch has
decided, in the real and the plain run alike. BL and BLB swing 100 mV, which no gate drives, so a
constant 0.3 uA takes the driver's place, with SAE low and the other bitline at VDD. That current moves
a 3 fF pin at 0.1 V/ns, the rate at which the written value is measured, and the time to the midpoint
of the swing must agree within 3%. Every run of the sense amplifier also reads its outputs once
settled, and a wrong decision fails the run.

max_capacitance
---------------

Every input is written with max_transition equal to the grid's largest slew (1.5 ns). An output's
max_capacitance is the largest load whose rise and fall transition at that largest input slew stay
within it, linear in load between grid points and never past the grid's last load. Aged outputs are
slower than the fresh kit's limit assumes (in the first landing's age1e8_worst_398K_1v62 library,
clkinv_8 reached 1.60 ns at the kit's 1.38 pF), so the figure is written per corner. A deck test loads
the aged clkinv_8 with its written max_capacitance and must find the slower output edge within 5% of
max_transition.

Grids
-----

Each timing group has its own grid, set by its output pin and its related pin. The related pin decides
which slews need more points and the output which loads, and the kit gives fa_1's COUT and SUM slightly
different loads (1.3029 against 1.3017 fF at the second point), so a related pin that drives two outputs
has a grid for each. Both groups of a non-unate pin, and a clock's ``rising_edge`` group with its
``combinational_rise`` return, share one grid, so the ``internal_power`` table of that pin and output
holds the transients of every state on the same points as its timing tables. Each kit cell's groups
start from their index in the shipped tt library. justa_sc__addrsel5_1 takes the one grid of
sky130_fd_sc_hd__and4_1, whose output stage it shares, and justa_sc__salatch_1 that of
sky130_fd_sc_hd__buf_1, an inverter output stage of like drive. Every
table is written under a ``lu_table_template`` or ``power_lut_template`` of its own size, because
Yosys's ABC aborts on a table whose index differs in size from its template.

``make grids`` characterises each grid, probes every interval at its midpoint along slew on every load
line, along load on every slew line and at the centre of each cell of the grid, and inserts a line where
linear interpolation misses by more than half the bound (2.5% or 1 ps), for two passes at most. A miss on
a slew midpoint marks that slew interval and a miss on a load midpoint that load interval. A miss at a
centre is marked once every edge probe of the pass has been read. A slew line through the centre would
put grid points on both of its load lines, so the centre would then be interpolated halfway between the
two measured slew-midpoint probes, and a load line likewise between the two load-midpoint probes. The
centre marks the one axis whose line would bring it within half the bound, nothing more where an edge
probe has marked such an axis already, the axis leaving the smaller error where both would (slew on a
tie), and both only where neither would. Until commit 35f9527 every centre miss marked both axes,
which added a whole line in each. The grids are committed in ``corners/grids/`` and every other build
characterises on them without probing.

Each output edge is probed at two corners: the fresh corner at 1.98 V (age0_298K_1v98, ``[grids]`` in
``corners/corners.toml``), the fastest, and the aged corner that is slowest for that cell and edge.
Every one of the 28 aged corners of the set is a candidate. At each of them ``justa grids`` runs every
timing group at the four corner entries of the kit's grid, every side state, with the screening decks
that ``justa characterise`` runs first (an arc of one state runs a deck of the four entries). The
slowest corner of an output edge is then picked from these entries by the rule of ``justa workloads``
(described under Workload names): each entry goes to the corner with the largest delay, and the edge to
the corner that takes the most entries, the first in the file of equals. A probe miss counts only on an
edge that its corner probes, and an aged corner that is slowest for no edge of the cell is not run. The
report starts with the pick: the ``justa workloads`` line of each output edge, then each corner and the
edges it probes.

``make grids`` was run with this rule at commit c811be5. Seven grids came out exactly as committed. Those
of a221oi_1 (18 slews to 13, loads unchanged) and fa_1 (COUT 21 by 12 to 9 by 11, SUM 19 by 17 to 11 by
12) came out smaller, so fa_1 now plans 2,250 points at age0_298K_1v80 instead of 5,460. The earlier
grids of these two cells were made with the characteriser of commit 73e3765. On the new grids every
unseen point of both cells passed at age0_298K_1v80 (worst 2.36%, 0.70 ps, in ``make check`` of commit
0efc5ec).

``make grids`` was run again at commit bdfd906, with every aged corner of the set a candidate, and all
nine grids came out byte for byte as committed. The pick moved for 18 of the 22 output edges. Every rising
output (11 of 11) is slowest at 298 K and 1.62 V, under best or worst, and every falling output at 398 K
and 1.62 V, after 87,600 h for 7 of 11 and under best at 1e8 s for the other four (addrsel5 WL, buf_1 X,
fa_1 COUT and SUM). At 1.62 V the aged pull-ups are slower cold than hot. clkinv_8 Y rise, for example,
is slower at age1e8_best_298K_1v62 than at age1e8_best_398K_1v62 by a median of 5.4% over the four
corner entries (59.5% at the slowest slew and lightest load). The tables of the CI sample built on these
grids equal those of commit 01c6200 at all 69,300 entries (``justa compare``).

``make grids``, with the sources of commit 6bf086b, made one grid per output and related pin under the
one-axis rule for centre misses. The nine cells' grids fell from 5,379 points summed over their timing groups to 2,878,
and the CI sample from 4,436 points to 2,986 (``make plan``). At every point that the old and new grids
share, every delay, slew, power and leakage entry of the CI sample's tables equals that of commit
01c6200 (``justa compare --shared-points``, 16,458 entries). Only pin capacitance moved, by up to
+3.12%, because it is now measured at the stated slew. Every unseen point of the CI sample passed on the
new grids, and so did signoff's check between points.

Derate SDC
----------

``justa derate`` writes ``build/lib/CORNER/justa_CORNER_derate.sdc`` for an aged corner, to be read with the
fresh library of the same temperature and supply (``justa_age0_TK_V.lib``), so that a team can time with a
fresh library and a derate. It reads both merged libraries as OpenSTA does and holds one ``set_timing_derate
-cell_delay`` per class, with a late and an early factor, on the fresh library's cells.

OpenSTA applies ``-rise`` and ``-fall`` by the edge at an arc's input pin: a deck test times two clkinv_8 in
a chain with late factors of 2.0 on a rising and 1.0 on a falling input, and only the stage whose A rises
doubles. A class is therefore one cell and one input edge, and its factors are taken over every delay table
that the edge drives in the cell: the other edge of a negative_unate group, the same edge of a
positive_unate group, both of a non_unate group, and both of a clock's ``rising_edge`` group (salatch's SAE
rising; SAE falling drives its ``combinational_rise`` return). A group of another type fails.

The late factor is the largest ratio of aged to fresh delay over the class's entries whose fresh delay is
positive and whose input slew is at most the stated slew; the early factor is the least. An entry whose aged
delay is zero or negative where the fresh one is positive is counted and never divided. Where the stated
slew lies between two slew points the point above it is taken too, because OpenSTA interpolates between
them, and a ratio of two interpolations lies between the ratios at the points. A tie keeps the entry met
first. Late factors are written rounded up and early ones rounded down to 1e-4, and the SDC comments give
each factor unrounded with the entry that sets it. A class whose edge drives a table but has no entry to
divide fails, so no cell is left at OpenSTA's default of 1.

The stated slew is 0.282311 ns, a kit slew point and so a point of every grid, and each SDC states it with
``set_max_transition``. It bounds the output pins as well, which a design meets by sizing its drivers. The
factors climb with the input slew at light load, where the delay is mostly the time that the input ramp takes
to reach the switching point that the shifts move: at 0.650743 ns, the next kit point, clkinv_8's falling
input would take a late factor of 2.2935 under best instead of 1.8586 (``justa derate --slew 0.650743`` on
the libraries of the run below).

For each age, temperature and supply of three workloads a late SDC, ``justa_age1e8_late_TK_V_derate.sdc``,
takes each class's late factor as the largest over the three workloads and its early factor as the least,
a tie going to the workload given first (best, mid, worst). At 398 K and 1.62 V best sets the late factor
of five of the ten classes of the five cells (every falling input) and worst the other five, and mid sets
none; the early factors fall the other way round.

``justa derate-check`` runs OpenSTA four times on each path, with the aged library and with the fresh
library and the SDC, each for the latest and the earliest arrival. The derated latest arrival must never be
earlier than the aged one and the derated earliest never later, on every timed edge, and no slew at the
start or at a cell input on the path may pass the stated slew; any OpenSTA warning fails. The paths are the
timed paths of ``sta/paths.toml`` but buf1_clkinv8x4_nand2_buf1, whose clkinv_8 inputs see about 0.9 ns,
past the stated slew, and two of ``sta/derate_paths.toml``: clkinv_8 and nand2_1 from the stated
slew at 0.5 fF (``light_clkinv8_nand2``), and clkinv_8 loaded with 0.15 pF into nand2_1
(``heavy_clkinv8_nand2``). OpenSTA derates delays and not slews, so the heavy path's NAND sees the fresh
driver's slew; its own factor covers the slower aged slew there, since the factors are the largest ratios
over the whole class.

A single factor cannot follow the ratio over a class, so the pessimism is reported, not bounded. In the run
named in the results notes it was +8% to +23% late on the timed paths, and it was largest where a factor set at
light load meets a heavy one: +42% late on the heavy path from a falling input, under the late SDC against
age1e8_worst_398K_1v62; clkinv_8's falling-input factor there is 1.8586, set by best at the stated slew and
0.5 fF. Early pessimism reached 28%, on the light path from a falling input.

Verification
------------

Every limit of our own checks is defined once in ``src/common/limits.h``, beside the table bound
(``Bound``), and each has unit tests just past it in both directions. Grid refinement uses half of that
bound. The checks live in ``src/verify/``, which includes nothing from ``src/char/``.

The unseen-point check runs the aged netlist directly, from a deck template of its own
(``decks/unseen.sp``) and on the kit's whole ``tt`` section, so that a fault of the characteriser's
deck, model cut, record reader or choice of state cannot pass its own proof. One deck runs every timing group of a cell, so that the section is loaded once a cell. Every run is one edge from the DC operating point, with a 1 ps step. The side
states are taken from the function in the written Liberty, every one is run, and the slowest is picked by
the check's own code. Points lie at 0.3 and 0.7 of an interval, so never on a grid line or a midpoint
probe of ``make grids``: a walk from the first cell of the grid to the last visits every slew and every
load interval, and each of the four corner cells holds the point nearest the grid's own corner. The
worst error of every delay and slew table must be within 5% or 2 ps, whichever is larger. ``make lib``
runs it on every corner before the merge, and a cell that misses is left out of the merged library.
Such a cell must stand in ``signoff/pending`` as ``NAME:liberty:CELL/CORNER/present`` under every signoff
configuration NAME that judges the corner, and the gate of ``make check`` (and of ``make full-gate`` for
the full set, under ``justa_full``) reads the configurations for their names. The merge reads each
report's verdict, and a report that is missing or garbled, checks one arc only, or names another cell or
corner fails the merge rather than leaving the cell out. A report says which arc it checks (``"arc":
null`` for the whole cell), and a check of one arc (``make unseen-check ARC=``) writes a file of its own.

The timed paths (addrsel5, clkinv_8, clkinv_8; salatch, clkinv_8, nand2_1; and buf_1 into four
clkinv_8, one of which goes on through nand2_1 and buf_1, at every corner; and a221oi_1, nor4b_2, mux2i_2
at age0_298K_1v80) are run in OpenSTA on the merged library and in ngspice on the same subckts, each edge
from the DC operating point. An instance whose inputs sit on nets of the path and whose outputs are open
is a fan-out load and not a stage. ``make check`` times the first three at every CI corner, and ``make
full-gate`` times all four at every corner of the full set. OpenSTA times each path in late and in
early analysis, and the whole path must agree with the one ngspice run within 10% in both. The arrival
at every net of the path is printed beside ngspice's. A path holds its side inputs in the state that the written tables
take for its arcs. With a221oi_1's B1 low instead, ngspice's falling path was 13% faster than
OpenSTA's, because that state is not the slowest one and the table is.

The long-run duty cross-check runs clkinv_8 and addrsel5 at age1e8_worst_398K_1v62, all three workloads
in one deck, and each long-run duty must agree with the weighted figure within 0.01.

The Verilog specify delays of justa_sc__addrsel5_1 are the age0_298K_1v80 table entries at 0.122474 ns
and 0.00897616 pF, and ``make check`` compares them with the built library.
