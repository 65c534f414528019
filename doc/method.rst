Method
======

icon-drift follows the plan in the project's architecture document and the first paper, "Variation-Sensitive Monitor Circuits for Estimation of Global Process Parameter Variation". This page describes what is built and where it departs from the plan. Measured figures are in ``results.rst``.

Shift
-----

A die is described by three shifts against the kit's tt models.

========  =====================================  ===========  ==================================
Name      Meaning                                Domain       In the drift devices
========  =====================================  ===========  ==================================
dVthp     pMOS threshold magnitude, positive     ±65 mV       delvto of each pMOS minus dVthp
          is slower
dVthn     nMOS threshold, positive is slower     ±65 mV       delvto of each nMOS plus dVthn
dL        gate length, positive is longer        ±12 nm       xl of each model card plus dL
========  =====================================  ===========  ==================================

The thresholds are delvto shifts. The kit check measures how far the constant-current threshold moves for each of them (``results.rst``). Shifts are read with explicit units (mV or V, nm or um), and one function in ``icon_drift/units.py`` converts every length. Inside the project dL is held in micrometres where it meets a netlist or the surrogate file. The corner parameters of the specification are in volts and metres.

Drift devices and netlists
--------------------------

``icon_drift/devices.py`` copies the kit's ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt`` wrappers from ``libs.tech/combined/continuous/models_fet.spice`` into renamed ``_drift`` copies. It adds ``drift_dvthn`` to the nMOS delvto expression, subtracts ``drift_dvthp`` from the pMOS one and adds ``drift_dl`` to ``xl`` in all 48 model cards of each device. The wrapper's own local ``.param`` block moves onto its ``.subckt`` line unchanged, so a drift netlist holds no ``.param`` line at all and cannot hide a corner's shift behind a default. The copies go to ``build/`` and are never committed.

``icon_drift/netlists.py`` writes ``build/{corner}/{cell}.sp`` for sign-off. Each holds both drift devices and the kit's cell subcircuit with its transistors renamed to the drift devices.

Simulation engine
-----------------

``icon_drift/spice.py`` drives libngspice through ctypes. A process holds one session. Each worker of a pool is a separate process with its own run folder ``build/runs/worker-N`` and runs ngspice on one thread. The deck (``decks/characterize.sp``) includes the files of the combined library's tt section directly, which loads in under a second where a ``.lib`` statement takes about 13 s. A pool of workers serves one cell at a time, because an idle cell's devices are still evaluated in every run. When a job needs another cell the pool is replaced by a new one, since a libngspice session that loads a second deck grows slower with every load. Shift, slew, load and stimulus change through ``alterparam`` and ``reset``.

One transient gives both output edges of an arc. The input is a linear ramp whose full swing takes slew / 0.6, as the kit's driver waveform says, rising and then falling. Delay is measured at 50 % of the supply and transition between 20 % and 80 %, from crossings interpolated between time points. The output must sit within 1 % of its rail before each edge and at the end of each half. Internal energy is the supply energy over each half, less the leakage at its end and, on a rising output, the load's CV². Input charge over the swing gives the pin capacitance. A failed measure raises an error naming the cell, pin, side state, slew, load, sense and shift, and no value ever stands in for it.

Time step
~~~~~~~~~

A family is every run that enters one fit or one comparison, which here is one arc and side state at one anchor, or at one check shift or specification corner. The maximum time step of a run is the family's fraction times the point's time scale, which is 10 kΩ times the load plus 2 fF, plus a twentieth of the input ramp. The fraction starts at 1/16 and is halved until halving it once more moves every delay and transition at the four corners of the family's grid by less than a fiftieth of the bound (5 % or 2 ps, whichever is larger). A failed run reruns its whole family once at half the fraction.

The plan gave each family one maximum step in seconds. A step small enough for the 2 ps floor at the smallest slew and load, about 1 ps, gives a run at the largest load 44 to 48 times the time points of a step that is a share of its own time scale, with delays that agree to half a picosecond (Results, section Time step). A step that is a fixed share of each point's time scale keeps the same relative resolution over the grid and is still one property of the family, the same for every shift, so it cannot corrupt a difference between shifts.

Grids
-----

Each cell's grid starts from the kit's 7 by 7 index grid. At the reference die every table point and every midpoint (arithmetic, in both axes and at the centre of each cell) is simulated. Where bilinear interpolation misses a midpoint by more than half the bound, the grid gains that whole row or column, and the test repeats on the grown grid. A round in which no midpoint misses ends the refinement. After three rounds with a miss in each, ``icon-drift refine-grid`` stops with an error and writes no grid. Otherwise it writes ``models/grids/{cell}.json`` with the command that made it and every round's worst midpoint.

Arcs
----

``icon_drift/arcs.py`` derives the arcs from each cell's function in the kit's tt Liberty. For every input it finds the side-input states under which that input toggles the output, and groups them by sense. A non-unate input gets one positive-unate and one negative-unate arc. Every state is simulated and the Liberty holds the slowest state point by point, with the transition and energy of that state.

Surrogate
---------

For each table point the model is the first paper's linear sensitivity model with sensitivities rebuilt at the midpoint of the path from the anchor,

  y(s) = y(a) + k(m)·(s − a),  m = (a + s)/2,  k(m) = k(a) + H·(m − a),

which is exact for a response quadratic in the shift. Offsets are normalised to the domain's half-widths. At each anchor ten design shifts are simulated. They are the anchor, plus and minus one step on each axis (20 mV, 20 mV, 4 nm), and one diagonal step in each plane of two axes. Where the anchor lies within a step of an edge both axial runs of that axis point inwards, at one and two steps. The ten-by-ten design matrix is inverted once per anchor and applied to every point. The fit uses the full refined grid. Pin capacitance and leakage use the same design, leakage in its logarithm.

Anchors and check shifts
~~~~~~~~~~~~~~~~~~~~~~~~

``icon-drift library`` trains the reference anchor (0, 0, 0), then simulates every point of every delay and slew table at each check shift and compares the prediction from the nearest anchor (in half-widths). The check list starts with the 26 points of the domain's lattice. They are its eight corners, which include the dies where both thresholds move the same way, its twelve edge midpoints and its six face centres. These are the points farthest from an anchor at the centre or at a corner. Where any check point misses half the bound, an anchor is added at the check shift with the worst miss. That check then leaves the list and the point half way back to the reference anchor joins it, so an anchor never passes its own check by construction. The build stops when every check meets half the bound, or at nine anchors.

The plan stopped at four anchors. The check record that ``make library`` stored in the committed surrogate shows inv_1 A cell_fall at four anchors still missing the bound by 5.4 to 7.2 times at four corners, each 1.73 half-widths from its nearest anchor. There a slow input gives a delay near zero that moves with the switching threshold, and a quadratic from that far does not follow it to 2 ps. Two of the nine committed anchors are corners, (-65, -65, -12) and (+65, -65, -12).

A check belongs to the anchor that predicts it, and a check as near two anchors or more belongs to each of them, judged by each one's own prediction. The surrogate file keeps, for every check and each of its anchors, the worst ratio of each cell. A Liberty for a shift holds a cell only where the model reaches that shift. The writer takes the check of the shift's anchor that lies nearest in direction from the anchor, and scales its ratio by the cube of the shift's distance over the check's, since the error of a quadratic model grows with the cube of the distance. Where the scaled ratio passes 1 the cell is left out, and the writer names it with the check that ruled it out. A surrogate trained without checks, as the CI sample is, writes every cell, and its Liberty serves only the comparison with the committed reference anchor.

No design or check shift lies within 5 mV and 1 nm of a drift corner of the specification, which the tests assert. The build never simulates those corners. They were compared during development, in the one-anchor trial of design review row P2, so they are kept apart from the build's runs but not from the design of the method.

Two probe dies, (+65, +65, -6) and (-65, +65, -6), lie 1.5 half-widths from the nearest anchor of the committed build, the farthest of any die on a 5 mV and 1 nm grid that keeps apart from the design and check shifts. ``icon-drift probe`` simulates every point of every delay and slew table of each written cell there and fails past the bound. CI runs it, because the specification's corners lie nearer to anchors and would not show a miss where anchors are sparse.

The committed surrogate ``models/surrogate.npz`` holds the grids, anchors, coefficients, run counts and the command that made it. ``icon-drift liberty`` writes a Liberty for any shift in the domain from it without starting ngspice.

Liberty
-------

``icon_drift/liberty.py`` writes the header values read from the kit's ``sky130_fd_sc_hd__tt_025C_1v80`` Liberty (units, thresholds, slew derate, operating conditions, voltage map, driver waveform), each cell's area and footprint, pins with capacitance, leakage states with their ``when``, and each arc's four timing tables and internal power on the refined grid. The library name carries the shift, such as ``icon_drift_tt_025C_1v80_p045_nm035_l007``. In the tests OpenSTA and Yosys each read a two-cell library that the writer makes from synthetic tables, and a Liberty written from the committed surrogate at the drift_a shift.

Sign-off
--------

``signoff/icon_drift.toml`` includes the locked limits and adds the Liberty of each corner, the drift netlists, the benches and the faults.

=======  ==============================  =========================================================
Bench    Figure                          What it does
=======  ==============================  =========================================================
kit      kit.delvto_error_mv,            operating-point threshold moves and xl against drawn
         kit.xl_error_pct                length on single devices, the pMOS sign and zero shift
shift    shift.error_mv                  threshold shift of the drift devices in the corner's own
                                         deck against the corner's parameters
study    study.worst_ratio               every point of every delay and slew table simulated at
                                         the corner's shift against the corner's Liberty
=======  ==============================  =========================================================

The shift bench draws the drift devices at 0.165 um and the kit reference at 0.165 um plus dL, because dL alone moves the threshold by up to 19 mV. It removes each kit wrapper's own length-dependent delvto, nMOS and pMOS alike, read from a third kit device of the same type drawn at 0.165 um. At zero shift it reads the plain threshold difference.

The study writes its report, a text histogram of the relative error per table type and a PNG of each histogram into the bench's run folder. It judges the Liberty written from the committed surrogate, so every released cell passes through the gate on every landing. CI also retrains the reference anchor from scratch and the ``rebuilt`` check compares its Liberty with the committed one written from the same anchor.
