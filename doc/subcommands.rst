Subcommands
===========

``make`` runs ``build/cmake/justa`` once per step, with the paths below. CORNER is a corner of
``corners/corners.toml`` and CELL a cell of ``cells/cells.toml``. Every subcommand except verdict, gate,
merge, profile, compare, corners, workloads and derate also reads ``corners/corners.toml``, ``cells/cells.toml`` and the kit's tt Liberty
(``sky130_fd_sc_hd__tt_025C_1v80.lib``), and every one that runs ngspice loads the kit's models
(``sky130.lib.spice``, section ``tt``). The fresh netlist of a kit cell is taken from the kit's
``sky130_fd_sc_hd.spice``, and that of an own cell from ``cells/CELL.spice``. Where a subcommand needs a
cell's pins and function, an own cell's come from its Liberty skeleton ``cells/CELL.lib`` and a kit cell's
from the tt Liberty. characterise loads only the devices that the cell's netlist uses, cut from that
section into ``models/tt-DIGEST.spice`` under the result cache (or the system's temporary folder without
one), and every other subcommand loads the whole section. Work folders hold the decks and logs of each
run.

.. list-table::
   :header-rows: 1

   * - subcommand
     - reads
     - writes
   * - corners
     - ``corners/corners.toml``
     - nothing, every corner's name (with ``--aged``, every aged corner's) goes to standard output
   * - plan
     - as characterise, without ``--into``
     - the screening and probe decks that characterise runs first (into the cache), ``build/plan/CORNER/CELL.json``, and a line ``CORNER CELL: N points (screen S, sweep W)`` on standard output
   * - workloads
     - ``build/tables/CORNER/CELL.json`` at each corner of ``--corners``
     - nothing, the slowest corner of each output edge and its excess over the others go to standard output
   * - signoff-config
     - ``signoff/full.in``, ``corners/corners.toml``, the kit's tt Liberty (its nominal temperature and supply)
     - ``signoff/justa_full.toml``, a ``[[corner]]`` per corner after the template's text
   * - stress
     - ``corners/workloads.toml``, the fresh netlist, ``cells/CELL.lib`` (own cell), ``decks/stress.sp``
     - ``build/stress/CORNER/CELL.json``, work folder ``build/run/CORNER/CELL/stress``
   * - shift
     - the fresh netlist, ``build/stress/CORNER/CELL.json`` (aged corners only)
     - ``build/shift/CORNER/CELL.json``
   * - netlist
     - the fresh netlist, ``build/shift/CORNER/CELL.json``
     - ``build/netlist/CORNER/CELL.sp``
   * - characterise
     - ``build/netlist/CORNER/CELL.sp``, ``corners/grids/CELL.toml``, ``cells/CELL.lib`` (own cell), ``decks/arc.sp``, ``decks/arc_probe.sp``, ``decks/arc_point.sp``, ``decks/leakage.sp``; for a clocked cell ``decks/sense.sp``, ``decks/sense_probe.sp``, ``decks/sense_point.sp``, ``decks/data_pin.sp`` and ``decks/clocked_leakage.sp``; the result cache; with ``--arc RELATED:OUTPUT``, the cell's tables given by ``--into``
     - ``build/tables/CORNER/CELL.json`` (with ``--arc``, the tables of ``--into`` with that arc and its pin's capacitance measured again), work folder ``build/run/CORNER/CELL/char`` (one folder a worker), cache entries; its CPU figures on standard error
   * - liberty
     - ``build/tables/CORNER/CELL.json``, ``cells/CELL.lib`` (own cell)
     - ``build/lib/CORNER/cells/CELL.lib``
   * - header
     - ``corners/grids/CELL.toml`` of every cell
     - ``build/lib/CORNER/header.lib``
   * - unseen
     - ``build/lib/CORNER/cells/CELL.lib``, ``build/netlist/CORNER/CELL.sp``, ``corners/grids/CELL.toml``, ``decks/unseen.sp``, the cell's levels and legal vectors in ``cells/cells.toml``; ``--arc RELATED:OUTPUT`` checks that arc alone
     - the report given by ``--out``, which names the arc it checks (``"arc": null`` for the whole cell), ``build/verify/CORNER/CELL.unseen.json`` under make and ``build/verify/CORNER/CELL.unseen.RELATED-OUTPUT.json`` for one arc; work folder ``build/run/CORNER/CELL/unseen``
   * - pin-load
     - ``build/lib/age0_298K_1v80/cells/CELL.lib``, ``build/netlist/age0_298K_1v80/CELL.sp``, ``decks/pin_load.sp``, inv_1 and inv_2 from the kit's netlists, the cell's levels and legal vectors
     - ``build/verify/age0_298K_1v80/CELL.pin_load.json``, work folder ``build/run/age0_298K_1v80/CELL/pin_load``
   * - paths
     - ``build/lib/CORNER/justa_CORNER.lib`` (``build/full/CORNER/justa_CORNER.lib`` in the full set), ``sta/paths.toml`` (with ``--path NAME``, the paths named alone), ``sta/path.tcl``, ``decks/path.sp``, ``build/netlist/CORNER/CELL.sp`` of every cell on a path, the levels and skeletons of own cells on a path
     - ``build/verify/CORNER/paths.json`` (``build/full/CORNER/paths.json``), work folder ``build/run/CORNER/paths``
   * - stress-check
     - ``corners/workloads.toml``, the fresh netlist, ``cells/CELL.lib`` (own cell), ``decks/stress.sp``
     - ``build/verify/age1e8_worst_398K_1v62/CELL.stress.json``, work folder ``build/run/age1e8_worst_398K_1v62/CELL/stress_check``
   * - grids
     - the cell's index grid in the kit's tt Liberty (for an own cell, that of its ``grid_from`` cell), ``cells/CELL.lib`` (own cell), ``build/netlist/CORNER/CELL.sp`` at the fresh corner of ``[grids]`` in ``corners/corners.toml`` and at every aged corner, where it runs each timing group at the grid's four corner entries to pick the slowest aged corner of each output edge, ``decks/arc.sp``, ``decks/arc_probe.sp``, ``decks/arc_point.sp``, the result cache
     - ``corners/grids/CELL.toml``, one grid per output and related pin (``--centre both`` marks both axes for every centre miss, for a count of points only), work folder ``build/run/grids/CELL``, and its report, which make copies to ``build/grids_CELL.log``
   * - specify
     - ``build/lib/age0_298K_1v80/cells/CELL.lib``, ``cells/CELL.v``
     - nothing, the comparison goes to standard output and the exit status
   * - figures
     - ``cells/CELL.lib`` (own cell), ``build/shift/CORNER/CELL.json`` (aged corners), ``build/tables/CORNER/CELL.json``, ``build/verify/CORNER/CELL.unseen.json``, ``build/verify/CORNER/paths.json``, ``build/verify/age0_298K_1v80/CELL.pin_load.json``; the cells of ``--fresh-cells`` at the first corner only
     - nothing, the figures go to standard output
   * - sensing
     - ``build/netlist/CORNER/CELL.sp`` and ``build/shift/CORNER/CELL.json`` of each corner given, ``decks/sense.sp``, ``decks/sense_point.sp``
     - nothing, each device's duty and dVth and the delay at one point go to standard output; work folder ``build/run/sensing``
   * - verdict
     - an unseen-point report; with ``--arc RELATED:OUTPUT``, a report of that arc alone
     - nothing, exit status 0 where the cell (or arc) passed, 1 where it missed, and 2 where the report is missing, garbled, or of one arc when the whole cell is asked for
   * - merge
     - ``build/lib/CORNER/header.lib``, then ``build/lib/CORNER/cells/CELL.lib`` and ``build/verify/CORNER/CELL.unseen.json`` of every cell of ``--cells``
     - ``justa_CORNER.lib`` with every cell whose whole-cell report passed, and a line ``left out of CORNER: CELL (worst miss)`` for each other; a report that cannot be read fails the merge
   * - profile
     - the ngspice logs under the run folders given
     - nothing, the CPU-s of model loading, probes, DC operating points, transients, measurement and control go to standard output
   * - compare
     - ``CORNER/CELL.json`` tables under ``--before`` and ``--after``, on the same grids, or with ``--shared-points`` at the slews and loads of both
     - nothing, every entry past 0.5% (and 0.5 ps for delay and slew) and the largest move of each kind go to standard output, and the exit status
   * - derate
     - the fresh library given by ``--fresh`` and one aged library or several given by ``--aged``, merged (``build/lib/CORNER/justa_CORNER.lib``, or ``build/full/...``), ``--slew`` the stated slew in ns
     - the SDC given by ``--out`` (``build/lib/CORNER/justa_CORNER_derate.sdc``, and ``build/lib/age1e8_late_TK_V/justa_age1e8_late_TK_V_derate.sdc`` over several), and the factors with the entry that sets each, ``--report`` (``derate.json`` beside it)
   * - derate-check
     - ``--fresh``, ``--aged`` and ``--sdc``, the paths files given by ``--paths`` (``sta/paths.toml``, ``sta/derate_paths.toml``) but the paths named by ``--leave-out``, ``sta/path.tcl``, the levels and skeletons of own cells on a path
     - ``build/verify/CORNER/derate.json`` (``build/verify/age1e8_late_TK_V/derate.CORNER.json`` for a late SDC against each workload), work folder ``build/run/CORNER/derate``; each path's four arrivals and its pessimism go to standard output
   * - gate
     - ``signoff/pending``, the signoff configurations given by ``--configs`` (which name a left-out cell's key and the cells a row may name), the unseen-point reports given by ``--unseen`` and the pin-load reports given by ``--pin-load``
     - nothing, the open items go to standard output and the exit status; a pin-load row is judged only where its cell's report is read

``--jobs N`` sets the ngspice processes of characterise and grids (default one per core, and fewer under
``make -j``, whose jobserver they share), and ``--no-cache`` runs every deck and keeps nothing.
