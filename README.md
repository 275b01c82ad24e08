# JUSTA

    make lib               # characterise the CI sample's corners
    make lib CORNERS=all   # characterise every cell at all 37 corners
    make check             # build, unit tests, the CI sample, own checks and signoff

JUSTA (Joint Use-Stress Timing Ageing) writes aged Liberty corners for sky130. Each transistor of a cell
gets its own threshold shift from the reaction-diffusion BTI model of "Integral Impact of BTI and Voltage
Temperature Variation on SRAM Sense Amplifier" (the sense-amplifier ageing paper), Section II.B, under a
stated workload, age, temperature and supply. The shifts are placed in series with the gates, the cell is
characterised again in ngspice, and the result is written as Liberty that OpenSTA and Yosys read.

## Tools

JUSTA needs ngspice, OpenSTA (`sta`), Yosys and `signoff` on the PATH, and `PDK_ROOT` pointing at a
folder that holds sky130A. These come from outside Debian, and `make` stops with a message when one of
them is missing. The build and the tests use Debian's cmake, g++, make, ccache, libcatch2-dev,
libtomlplusplus-dev, nlohmann-json3-dev, libcli11-dev, libfmt-dev and libxxhash-dev. Both `make lib` and
`make check` first run `make deps`, which installs whichever of them is missing with apt-get (through sudo
when not run as root). Every CMake tree compiles through ccache with paths relative to the project root,
so that a planted fault's copy of the project, which signoff makes elsewhere, compiles only the sources
that its patch changes. ccache hashes `LC_CTYPE` where it is set, and signoff, a Python program, sets it
to C.UTF-8 for a fault's build when the locale is C, as in CI, so the Makefile keeps `LC_CTYPE` out of
every recipe. Each fault build prints `fault tree: N of M compiles from ccache`, and `make check` prints
that line from signoff's build log and fails without it. `.ci/run` calls `make check`.

`signoff` is the project's sign-off. `make check` ends with `signoff run signoff/justa.toml` (the kit
median, every cell) and `signoff run signoff/justa_aged.toml` (the five corners at 398 K and 1.62 V) on
what it has just built, and fails when either fails. Two configurations are needed because signoff
judges every cell of a configuration at every one of its corners. `signoff/justa_full.toml` judges the
full set of `make lib CORNERS=all` and is made by `make full-config` from `signoff/full.in`. Only a run whose last line is `SIGNOFF PASS` is signed off.
What is not built or not met yet stands in `signoff/pending`, which `make check` prints.

## What is built

The own cell justa_sc__addrsel5_1 is the address-selection gate of Fig. 1(b) of "Reliability and
Variability Analyses in SRAM Decoder" (the decoder paper), described in its Section II.A. The own cell
justa_sc__salatch_1 is the standard latch-type sense amplifier of the sense-amplifier ageing paper
(Fig. 2, Section II.A), with an enable inverter for Mtop and two inverters on each latch node, so that OUT
and OUTB fall on a read and the output load never reaches the latch.

| cell | source | arcs | in the CI sample at |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | kit netlist | A to Y, negative unate | the kit median, and at 398 K and 1.62 V fresh, under best and under worst |
| justa_sc__addrsel5_1 | `cells/`, the decoder paper, Fig. 1(b) | S0..S4 to WL, positive unate | the kit median, and at 398 K and 1.62 V fresh, under best and under worst |
| sky130_fd_sc_hd__buf_1 | kit netlist | A to X, positive unate | the kit median, and at 398 K and 1.62 V fresh, under best and under worst |
| sky130_fd_sc_hd__nand2_1 | kit netlist | A, B to Y, negative unate | the kit median, and at 398 K and 1.62 V fresh, under best and under worst |
| justa_sc__salatch_1 | `cells/`, the sense-amplifier ageing paper, Fig. 2 | SAE to OUT and OUTB: rising_edge (fall), and combinational_rise (the return as SAE falls) | the kit median, and at 398 K and 1.62 V fresh, under best and under worst |
| sky130_fd_sc_hd__a221oi_1 | kit netlist | A1, A2, B1, B2, C1 to Y, negative unate | none (`make lib CORNERS=all` only) |
| sky130_fd_sc_hd__mux2i_2 | kit netlist | A0, A1 to Y negative unate; S to Y non-unate | the kit median |
| sky130_fd_sc_hd__fa_1 | kit netlist | A, B, CIN to COUT positive unate; to SUM non-unate | none (`make lib CORNERS=all` only) |
| sky130_fd_sc_hd__nor4b_2 | kit netlist | A, B, C to Y negative unate; D_N to Y positive unate | none (`make lib CORNERS=all` only) |

A non-unate pin is written as the kit writes it, with one positive_unate and one negative_unate timing
group. Every library of the CI sample maps a 5-to-32 wordline decoder and a 4-bit adder in Yosys (`make
synth`), and each mapped netlist is proved equal to its RTL. ABC maps nothing without a buffer and a
two-input gate, so buf_1 and nand2_1 are in every library of the sample. Mapping works with TERM unset or
`dumb`. Each Yosys stage is stopped after 300 s (`SYNTH_STAGE_SECONDS`) and fails with a message, so a
hang never stalls `make check`.

### Corners

`corners/corners.toml` holds 37 corners: age zero at 298, 348 and 398 K and at 1.62, 1.80 and 1.98 V (9),
1e8 s under the workloads best, mid and worst at each of those (27), and 87,600 h (3.1536e8 s) under
worst at 398 K and 1.62 V. A corner's name is made from its entries by one function (`corner_name`):
age0_298K_1v80, age1e8_mid_348K_1v98, age87600h_worst_398K_1v62. 298, 348 and 398 K are simulated as 25,
75 and 125 degC. The workloads best, mid and worst are the cases of the sense-amplifier ageing paper
(Section III.A), with stress fractions of 0.01, 0.25 and 0.81. A logic cell's active cycles walk its input
vectors in Gray order; the sense amplifier's are reads, R0 and R1 in turn, with SAE high for 48% of each
10 ns read.

The names best, mid and worst follow read activity, not ageing. The idle vector holds the inputs low, so
under best a PFET whose gate follows an input is stressed almost all the time. At 398 K and 1.62 V best
is the slowest workload for 11 of the 22 output edges and worst for the other 11 (results notes, Slowest
workload), so the corner named worst is optimistic for half of them.

| set | corners | cells | built by |
|---|---|---|---|
| CI sample | age0_298K_1v80 (the kit median) | clkinv_8, addrsel5, buf_1, nand2_1, salatch and mux2i_2 | `make lib`, `make check` |
| CI sample | age0_398K_1v62, age1e8_best_398K_1v62, age1e8_worst_398K_1v62 | the cells of the timed paths (clkinv_8, addrsel5, salatch, nand2_1, buf_1) | `make lib`, `make check` |
| full set | all 37 | all nine | `make lib CORNERS=all` |

The three corners at 398 K and 1.62 V give the derate SDCs of best and worst, read with the fresh
library of age0_398K_1v62, and their check (see Derate SDC). age1e8_best_398K_1v62 is the corner of the
planted relaxation fault, and age1e8_worst_398K_1v62 that of the planted fault that is built, of the deck
tests of aged cells and of the long-run duty check. The sample is set by its cost on 2 cores (see CI
time), so it leaves out a221oi_1, nor4b_2 and fa_1, the timed path through a221oi_1 and nor4b_2,
age1e8_mid_398K_1v62 with the late SDC over the three workloads, age87600h_worst_398K_1v62 and every other
corner, and `signoff/pending` lists them with their measured cost. Every corner and cell outside the
sample is checked in `make lib CORNERS=all` only, by the unseen-point check that runs on every cell and
corner before the merge, and by `make full-gate`, which times every path at every corner, runs the
pin-load check of every cell, applies the gate of `make check` to every corner's reports and runs signoff
on the full set. The corners named in
`SENSE_CORNERS` of the Makefile (fresh and aged at 298 K and 398 K, 1.80 V) are built for the sense
amplifier alone, for its sensing-delay figures (`make sensing`).

## Commands and outputs

`make lib` runs stress (aged corners only), shift, netlist, plan, characterise, liberty, header and unseen
for every cell and corner of the CI sample, then merges `build/lib/CORNER/header.lib` with every cell that
passed into `build/lib/CORNER/justa_CORNER.lib` (merge). With `CORNERS=all` it does the same for every
cell at every corner into `build/full`, and ends with `make full-gate`: the gate of `make check` over the
unseen-point reports of every cell and corner, under `signoff/justa_full.toml`, and then `signoff run
signoff/justa_full.toml`. A cell left out of any corner fails the full run unless `signoff/pending` lists
it as `justa_full:liberty:CELL/CORNER/present` with its measured error. `make check` adds paths and figures at the CI corners, pin-load,
stress-check, specify, gate, the Yosys mapping and a check that `signoff/justa_full.toml` is what
`make full-config` makes, and `make derates`: the derate SDC of every aged corner of the sample whose fresh
corner is in it too, each checked by derate-check. `make lib` writes those SDCs beside the libraries, and
with `CORNERS=all` `make full-gate` writes and checks the SDC of every aged corner and the late SDC of each
temperature and supply. `make plan` prints the sample's points, and `make workloads` the slowest
workload of every cell and output edge at 398 K and 1.62 V. `make sensing` reports the sense amplifier
fresh and aged at `SENSE_CORNERS`, outside `make check`. `make grids` runs grids (`GRID_CELLS=...` for a
few cells, side by side under `make -j`), `make synth` maps the Yosys designs, `make bench` measures the
CI sample twice into a cache of its own, and `make unseen-check CELL=... CORNER=...` (with
`ARC=RELATED:OUTPUT` for one arc) runs unseen and verdict on one built cell. A one-arc report is written
beside the cell's own and is refused wherever a whole cell's report is read, so a check of one arc never
lets a cell into a merged library.

`make lib` writes the CI sample's libraries to `build/lib/CORNER/justa_CORNER.lib`, and copies are
committed in `lib/` (generated by `make lib`; signoff's rebuilt check compares them with each build).
`make lib CORNERS=all` first builds the netlists of every corner and counts its points with `justa plan`,
then builds the corners one after another into `build/full/CORNER/justa_CORNER.lib`, printing each
corner, each deck with its points done of those planned, and the points of the set done before each
corner. It resumes after a stop from the files that it has made and from the result cache, which lives
outside the work tree. The full set's libraries are not committed.

| file | contents |
|---|---|
| `build/lib/CORNER/justa_CORNER.lib` | the merged library of a corner of the CI sample (`build/full/...` for the full set) |
| `build/lib/CORNER/justa_CORNER_derate.sdc` | `set_timing_derate` of an aged corner, read with the fresh library of its temperature and supply |
| `lib/` | committed copies of the CI sample's libraries and SDCs |
| `build/verify/CORNER/` | the own checks' reports: unseen points, timed paths, pin load, duty and derate |
| `build/signoff/NAME/` | signoff's logs and `report.json` for each configuration |

Every subcommand's inputs and outputs are listed in `doc/subcommands.rst`. The method is described in
`doc/method.rst`, the own cells in `doc/cells.rst`, the review of the plan in `doc/design_review.rst`,
and the long tables and the figures of earlier runs in `doc/results.rst`.

## Assumptions

The sky130 kit ships no wear-out data. The prefactor of the model is calibrated so that a PFET under
continuous stress reaches 70 mV at 1e8 s and 298 K. The 70 mV at 1e8 s is the PFET figure of the decoder
paper (Section IV.A), which states neither the duty nor the temperature behind it, so continuous stress
and 298 K are our reading. The temperature dependence uses an activation energy of 0.49 eV. The calibration
and the activation energy are assumptions of this project, not sky130 data.

## Results

The figures here come from `.ci/run` of commit 5f87a91 on a clean clone with an empty HOME and TERM
unset, on 8 cores, unless a line names another run. `make figures` prints most of them.

signoff's last lines are `SIGNOFF PASS justa: 5 passed; not applicable: lock, spec, goals, faults` and
`SIGNOFF PASS justa_aged: 5 passed; not applicable: lock, reference, spec, goals`. The faults check of
the aged configuration planted `tests/faults/shared_transient.patch`, and the unseen-point check failed on
it as it must (addrsel5 S4 to WL cell_fall at -5.48%, -8.34 ps, grid cell 0,0 at age1e8_worst_398K_1v62).

### Kit cells

The median of |ours / kit - 1| over every delay and slew entry that signoff compares at age0_298K_1v80
(signoff's `models/reference.age0_298K_1v80.csv`) is 14.35% over 4,604 entries, within the 25% bound for
plain netlists. The kit's tables come from extracted netlists, and ours from the plain kit netlist.
addrsel5 and salatch have no kit table.

| cell | entries compared | median error |
|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 704 | 16.9% |
| sky130_fd_sc_hd__buf_1 | 396 | 12.9% |
| sky130_fd_sc_hd__nand2_1 | 1,392 | 6.4% |
| sky130_fd_sc_hd__mux2i_2 | 2,112 | 19.0% |

### Unseen points

Our own deck runs fixed points of each timing group's grid that the fit never saw, with every slew and
load interval and each corner cell visited and every side state run. The bound is 5% or 2 ps, whichever
is larger. The worst per table over the sample at its four corners:

| table | worst error | where |
|---|---|---|
| cell_fall | -2.29% (-0.94 ps) | nand2_1 A to Y, age1e8_best_398K_1v62, grid cell 10,0 |
| cell_rise | -2.81% (-0.70 ps) | clkinv_8 A to Y, age0_398K_1v62, grid cell 1,2 |
| fall_transition | +3.09% (+0.70 ps) | nand2_1 A to Y, age1e8_worst_398K_1v62, grid cell 1,1 |
| rise_transition | +3.15% (+0.74 ps) | nand2_1 A to Y, age0_398K_1v62, grid cell 1,1 |

### Pin capacitance

rise_capacitance and fall_capacitance are the charge up to the input's 50% crossing over VDD/2, at
0.122474 ns and the lightest load (`doc/method.rst`). clkinv_8 A takes 18.819 fF rising and 13.052 fF
falling, against 17.98 fF for both under the old charge over the whole swing and the kit's 21.6 and 18.8
fF. addrsel5's inputs take 1.150 to 1.207 fF rising and 1.245 to 1.281 fF falling.

A slow edge draws more charge before the crossing than a fast one, because the output has begun to swing
and couples back through the gate-drain capacitance. clkinv_8 A rising at age0_298K_1v80 takes 14.511 fF
at 0.01 ns and 21.483 fF at 1.5 ns, both at 0.5 fF. Every input with an arc therefore also carries
`rise_capacitance_range` and `fall_capacitance_range`, whose two ends are both the largest of the same
charge over every point of its grids, whose slews end at its max_transition of 1.5 ns. OpenSTA loads a
driver with the range's top in late analysis and with its bottom in early analysis, so both analyses take
the largest. A driver slow enough to give the long edges is the one whose delay the pin's charge sets,
while a driver of fast edges loses little by the larger figure. clkinv_8 A in the committed samples
(`make check` on the sources of commit 2319885):

| corner | rise_capacitance | rise range | fall_capacitance | fall range |
|---|---|---|---|---|
| age0_298K_1v80 | 18.819 fF | 21.483 fF | 13.052 fF | 13.318 fF |
| age0_398K_1v62 | 18.546 fF | 20.186 fF | 14.011 fF | 14.875 fF |
| age1e8_best_398K_1v62 | 17.780 fF | 20.161 fF | 12.993 fF | 13.312 fF |
| age1e8_worst_398K_1v62 | 17.878 fF | 19.687 fF | 13.250 fF | 13.767 fF |

The delay-matched check drives every input pin of the CI sample at age0_298K_1v80 from inv_1 and inv_2
into the real pin and into a plain capacitor of the written value, and BL and BLB by a 0.3 uA current
instead. All 56 cases lie within -1.79% (clkinv_8 A rising from inv_1) and +2.50% (addrsel5 S0 falling
from inv_1), against a bound of 3%.

### Timed paths

`make check` times each path in OpenSTA's late and early analysis (`delay max` and `delay min`) against
one ngspice run of the whole path, each edge from the DC operating point, and holds both to the 10%
bound. The error of the path delay over the four CI corners:

| path | edge at the start | late | early |
|---|---|---|---|
| addrsel5_clkinv8_clkinv8 (0.15 ns at S0, 30 fF) | rise | +0.97% to +3.66% | +0.95% to +3.63% |
| addrsel5_clkinv8_clkinv8 | fall | -3.10% to -1.08% | -4.06% to -1.76% |
| salatch_clkinv8_nand2 (0.15 ns at SAE, 30 fF) | rise | -2.54% to -1.35% | -2.54% to -1.35% |
| buf1_clkinv8x4_nand2_buf1 (0.1 ns at IN, 5 fF) | rise | -3.77% to -0.05% | -4.07% to -0.30% |
| buf1_clkinv8x4_nand2_buf1 | fall | -7.71% to -4.46% | -7.80% to -4.56% |

The stage figures and the paths themselves are in the results notes.

### Ageing

At age1e8_worst_398K_1v62 clkinv_8's PFETs shift by 98.4 mV (duty 0.595) and its NFETs by 43.3 mV (duty
0.405), and addrsel5's input PFETs by 98.4 mV. Under best at the same temperature and supply the PFETs
of clkinv_8, nand2_1 and addrsel5's inputs shift by 148.1 mV (duty 0.995). clkinv_8 A to Y at 0.122474
ns and 26.3 fF takes 0.0751 ns rising and 0.0639 ns falling at age0_298K_1v80, and 0.0844 and 0.0813 ns
at age1e8_worst_398K_1v62.

### Derate SDC

`make lib` writes `build/lib/CORNER/justa_CORNER_derate.sdc` beside each aged library whose fresh corner
is built too, to be read with `justa_age0_TK_V.lib` of the same temperature and supply: one
`set_timing_derate -cell_delay` with a late and an early factor per cell and input edge, and
`set_max_transition` at the stated slew, 0.282311 ns. `justa derate-check` times every path but
buf1_clkinv8x4_nand2_buf1, whose clkinv_8 inputs pass the stated slew, with the aged library and with
the fresh library and the SDC. In `make ci-sample derates` over the five corners at 398 K and 1.62 V on
the sources of commit 2319885, every check held: the derated latest arrival was never earlier than the
aged one and the derated earliest never later. The pessimism was +4.0% to +42.0% late and 0.8% to 27.6%
early. The factors and the pessimism per path are in the results notes.

### CI time

CI must end within 36 minutes on 2 cores of this machine (60 minutes on a machine 1.5 times slower per
CPU-second). `.ci/run` of commit 4118994, which times every path in late and early analysis, took 1,189 s
(20 minutes) on a clean clone on 2 cores (`taskset -c 0,1`, empty HOME, TERM unset, the machine
otherwise idle), with SIGNOFF PASS for both configurations, a kit median of 14.35% and a faults check of
31 s with 48 of 48 objects from ccache. The results notes give the earlier runs, and the method notes
(Run cost) the CPU of each step.

## Repository

| path | contents |
|---|---|
| src/ | the C++17 sources of `justa`, one folder a stage (see below) |
| cells/ | own cell netlists, Verilog models, Liberty skeletons and `cells.toml` |
| decks/ | SPICE deck templates |
| corners/ | `corners.toml`, `workloads.toml`, and the refined grids in `grids/` (generated by `make grids`) |
| sta/ | Tcl for OpenSTA and the timed paths |
| signoff/ | `justa.toml` (the fresh corner of the CI sample), `justa_aged.toml` (its aged corner), `justa_full.toml` (the full set, made from `full.in`) and `pending` |
| lib/ | committed Liberty samples |
| tests/ | unit tests, deck tests, `cases/` (own inputs), `faults/` (patches that plant a deliberate bug in signoff's copy) |
| synth/ | the Yosys mapping flow and its two designs (a 5-to-32 wordline decoder, a 4-bit adder) |
| bench/ | the summary of `make bench` |
| doc/ | method, own cells, design review, subcommands, results notes |

The stage folders of `src/` are layered, and a file includes only its own folder and those above it in
this table. The unit test `[layers]` fails on an include from a later stage. Each stage declares its own
subcommands and their options in `commands.cpp`, and `main.cpp` holds only the program's options and the
dispatch.

| folder | contents |
|---|---|
| common/ | configuration, ages, files, JSON files, the subcommand type, and the shared types: the cell (CellInfo), the grid, the table and its interpolation, the slowest-corner pick over tables, Setup with the thresholds, and every check's limit beside Bound in `limits.h` |
| spice/ | netlist reading, aged netlists with gate-series sources, deck templates, ngspice runs and their profile |
| liberty/ | Liberty reading, the kit's header and cells, Boolean functions, the writer, and the project (the corner and cell files with the kit's Liberty) that every later stage's subcommands read |
| bti/ | the reaction-diffusion model and per-device stress extraction |
| char/ | sensitising states, the arc decks and their tables, the corner entries and grid refinement |
| verify/ | the own checks: unseen points, the merge, timed paths, pin load, specify, duty, the pending gate, the figures and the table comparison |

verify/ includes nothing from char/, so that a check never shares the characteriser's deck, reader or
side-state pick.

## References

- "Integral Impact of BTI and Voltage Temperature Variation on SRAM Sense Amplifier", Innocent Agbo,
  Mottaqiallah Taouil and Said Hamdioui, Delft University of Technology. Called the sense-amplifier ageing
  paper here and in `doc/`.
- "Reliability and Variability Analyses in SRAM Decoder", Seyab Khan and Said Hamdioui, Delft University of
  Technology. Called the decoder paper here and in `doc/`.
