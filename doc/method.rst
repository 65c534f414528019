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

``icon_drift/devices.py`` copies the kit's ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt`` wrappers from ``libs.tech/combined/continuous/models_fet.spice`` into renamed ``_drift`` copies. It adds ``drift_dvthn`` to the nMOS delvto expression, subtracts ``drift_dvthp`` from the pMOS one and adds ``drift_dl`` to ``xl`` in all 48 model cards of each device. The kit's delvto expression scales the section's threshold offset and, for the pMOS, a fixed offset with the drawn length. The copies evaluate it at the shifted length l + dL, in the kit's micrometres, so that a device shifted by xl carries the same offset as a kit device drawn dL longer (design review H3). The wrapper's own local ``.param`` block moves onto its ``.subckt`` line unchanged, so a drift netlist holds no ``.param`` line at all and cannot hide a corner's shift behind a default. The copies go to ``build/`` and are never committed.

``icon_drift/netlists.py`` writes ``build/{corner}/{cell}.sp`` for sign-off. Each holds both drift devices and the kit's cell subcircuit with its transistors renamed to the drift devices.

Simulation engine
-----------------

``icon_drift/spice.py`` drives libngspice through ctypes. A process holds one session. Each session sends the commands of the kit's ngspice initialisation (``libs.tech/ngspice/spinit``) before it reads a deck, and each batch run finds them in a ``.spiceinit`` of its run folder. Their compatibility mode decides how a device's width picks its model bin, and the hd pMOS, 1 um wide, lies on the edge between two bins. Each worker of a pool is a separate process with its own run folder ``build/runs/PID-worker-N``, named by the job's process id so that two jobs never share one, and runs ngspice on one thread. The deck (``decks/characterize.sp``) includes the files of the combined library's tt section directly, which loads in under a second. A pool of workers serves one cell at a time, because an idle cell's devices are still evaluated in every run. When a job needs another cell the pool is replaced by a new one, since a libngspice session that loads a second deck grows slower with every load. The shift changes through ``alterparam`` and ``reset``, only when it moves, and the input sources and the load through ``alter`` on the instances, which needs no reset. A reset reads the model library again and took 34 ms in a nand3_1 deck, as long as two of its fastest transients. The source corners are those of the deck's own expressions. In a one-off comparison on commit 7530508, 15 pulses of nand3_1 and a21oi_2 at three shifts agreed with the same pulses through ``alterparam`` and ``reset`` within 2e-8 relative, and repeated in another order they were bit-identical.

A run gives both output edges of an arc at one table point and one shift, in two transients. Each starts from the DC operating point of its input vector, as the sign-off decks do: the pin rises in one and falls in the other, and its return edge lies past the stop time. The first build ran both edges in one transient, and the second edge then found the internal nodes of a series stack where the first had left them. At xor2_1 B to X rising with A high, tt, 87.8 ps and 1.157 fF, that gave 89.29 ps against 92.22 ps from the DC state, 0.63 of the bound at the reference die itself, which the build's own study on the same testbench could not see. The input is a linear ramp whose full swing takes slew / 0.6, as the kit's driver waveform says. Delay is measured at 50 % of the supply and transition between 20 % and 80 %, from crossings interpolated between time points. The output must sit within 1 % of its rail before the edge and at the stop time. Internal energy is the supply energy from the start of the input edge to the stop time, less the leakage at the stop time over that window and, on a rising output, the load's CV². Input charge over the swing gives the pin capacitance. A failed measure raises an error naming the cell, pin, side state, slew, load, input edge and shift, and no value ever stands in for it.

Runs use Gear integration with the truncation and charge tolerances of the sign-off decks (reltol 1e-3, chgtol 1e-16, trtol 0.15). With the trapezoidal rule the supply current rings after a 10 ps input edge into a large load, and nor2_4 A rising into 251.8 fF gave 330.4 fJ of internal energy at the step that had converged its delay, against 33.3 fJ at finer steps. Gear at its default trtol of 7 let the delay of the same point wander by 0.4 ps a halving between 1/256 and 1/2048 of its time scale, so the step test never converged there (Results, section Time step).

Time step
~~~~~~~~~

A family is every run that enters one fit or one comparison, which here is one arc and side state at its fit and check shifts, or at one probe die or specification corner. The maximum time step of a run is the family's fraction times the point's time scale, which is 10 kΩ times the load plus 2 fF, plus a twentieth of the input ramp. The fraction starts at 1/16 and is halved, at most six times, until halving it once more moves every delay and transition at the four corners of the family's grid by less than a fiftieth of the bound (5 % or 2 ps, whichever is larger) and every internal energy by less than half of the project's energy bound (5 % or 1 fJ, whichever is larger). Energy gets half its bound and not a fiftieth, because Gear's own wander at nor2_4 A into 251.8 fF is 0.04 to 0.34 fJ a halving from 1/32 to 1/1024 of the time scale, about 1e-4 of the load's CV². A comparison, the ngspice side of a probe, study or accuracy check, then runs the point nearest zero of every delay and transition table in each slew row at half the fraction, and halves the whole family again until those points move by less than a fiftieth as well. At a slow input a delay can pass through zero inside the grid, where the bound sits at its 2 ps floor while the step is a share of the ramp, and mux2i_1 A0 at ss plus (+65, -65, -10.5), 5 ns and 3.29 fF, was 0.36 ps off at the 1/32 its corners chose. A failed run reruns its whole family once at half the fraction.

The plan gave each family one maximum step in seconds. A step small enough for the 2 ps floor at the smallest slew and load, about 1 ps, gives a run at the largest load 44 to 48 times the time points of a step that is a share of its own time scale, with delays that agree to half a picosecond (Results, section Time step). A step that is a fixed share of each point's time scale keeps the same relative resolution over the grid and is still one property of the family, the same for every shift, so it cannot corrupt a difference between shifts.

The step test judges single runs at the reference die, and a step error common to many runs of a family would reach the fit unseen. ``icon-drift step-noise`` therefore refits the first family of each cell on its stored shifts at half its step fraction and compares the two predictions at every point of the five probe dies, against the bound for delay and transition and against 5 % or 1 fJ for energy. ``make library`` writes ``models/reports/step_noise.txt``.

Second simulation and energy check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``icon-drift second-simulation`` compares the bench with a deck written apart from it. For every cell it takes the first arc in its first side state at the middle slew and load of the refined grid, at the step fraction that the surrogate records for that family. The deck template ``decks/single_edge.sp`` holds the same models, drift devices and integration options, a PWL source with plain numbers for the pin, DC sources for the side inputs and ngspice's own ``.meas`` statements. The ngspice program runs it in batch mode, once per input edge. Delay and transition of both output edges must agree with the bench within 0.1 %. A measure that fails, is missing or is no finite number, a missing program or a non-zero exit fails the comparison. ``make library`` runs it and writes ``models/reports/second_simulation.txt``.

``icon-drift energy-check`` holds the internal energy to the project's own bound of 5 % or 1 fJ, whichever is larger, since the sign-off command judges energy only within a factor of 1.35 at sampled points. Every energy point of every family of a surrogate is predicted at each specification corner and simulated at a quarter of the family's recorded step fraction. CI runs it on the CI sample (``make energy``) and fails past the bound.

Grids
-----

Each cell's grid starts from the kit's 7 by 7 index grid. At the reference die every table point and every midpoint (arithmetic, in both axes and at the centre of each cell) is simulated. Where bilinear interpolation misses a midpoint by more than half the bound, the grid gains that whole row or column, and the test repeats on the grown grid. The bound at a midpoint is the smaller of its own and the least bound over the 196 dies of the base's candidate and offset lattices, read from the base's committed surrogate as a timing tool reads its tables. The interpolation error at a midpoint changes little from die to die, while its bound falls to the 2 ps floor wherever a delay nears zero, and at the reference die alone a slow input's delay can be far from zero where it crosses zero at another die. ``--reference-only`` judges the reference die alone, as a base without a surrogate must. Every committed grid is judged at the served dies but the ss grid of nor2_4, which is judged at the reference die alone (row ``phase2:grids_at_served_dies`` of ``signoff/pending``). A round in which no midpoint misses ends the refinement. After five rounds with a miss in each, ``icon-drift refine-grid`` stops with an error and writes no grid. Otherwise it writes ``models/grids/{cell}.json``, or ``models/grids/{base}/{cell}.json`` at the ss and ff base corners, with the command that made it and every round's worst midpoint. Every tt grid but a21oi_2's ended within three rounds, and a21oi_2's within four. At ss, whose kit grid reaches 5 ns, inv_1 and a21oi_2 took all five, the fifth without a miss.

Arcs
----

``icon_drift/arcs.py`` derives the arcs from each cell's function in the kit's tt Liberty. For every input it finds the side-input states under which that input toggles the output, and groups them by sense. A non-unate input gets one positive-unate and one negative-unate arc. Each side state is a family of its own, fitted and checked on its own, so its runs are counted per state. An arc that one state sensitises is written as one timing group without a condition, as the kit writes it. Where several states sensitise an arc, each state gets its own timing group and internal_power group, with its ``when`` (``!A1&A2``) and, in the timing group, its ``sdf_cond`` (``A1 == 1'b0 && A2 == 1'b1``), which name every side input in the kit's pin order. No unconditional group is written beside them. A single table that held the slowest state took that state's transition, so where two states tie in delay and differ in slew the written slew jumped to the other state's whenever the prediction ordered the two the other way round (design review Z1). OpenSTA takes the largest delay and slew over the groups of a pin on a max path and the smallest on a min path (design review C3), and ABC's mapper the largest, point by point (C7).

=========  ================================  =========================================  ========
Cell       Function                          Arcs, with their side states               Families
=========  ================================  =========================================  ========
inv_1      Y = !A                            A negative                                 1
nand3_1    Y = !(A & B & C)                  A, B, C negative                           3
nor2_4     Y = !(A | B)                      A, B negative                              2
a21oi_2    Y = !((A1 & A2) | B1)             A1, A2 negative, B1 negative in 3 states   5
o22ai_1    Y = !((A1 | A2) & (B1 | B2))      each input negative in 3 states            12
mux2i_1    Y = !(S ? A1 : A0)                A0, A1 negative in 2 states each, S        6
                                             positive and negative
xor2_1     X = A ^ B                         A, B positive and negative                 4
=========  ================================  =========================================  ========

inv_1 is not one of the six cells of the specification. It is characterised because Yosys's mapper needs an inverter.

Surrogate
---------

Each point of each table of each arc and side state carries one sensitivity field over the whole domain, as the first paper's linear model with its sensitivities taken wherever they are needed. In the normalised shift x = (dVthp / 65 mV, dVthn / 65 mV, dL / 12 nm) the field is a sum of 21 terms, every product of the three coordinates up to third order and the fourth power of the length coordinate,

  y(x) = Σ c_j φ_j(x).

Its gradient is the paper's sensitivity vector k(x) = (kP, kN, kL). ``icon_drift/field.py`` predicts a die along the straight path from the reference die, with the sensitivity vector rebuilt at the three Gauss points of the path,

  y(x) = y(0) + Σ w_i k(t_i x)·x,  t = 0.5 ∓ 0.5 √(3/5), 0.5,  w = 5/18, 5/18, 8/18,

which equals the sum of the terms exactly, since the field is of fourth order at most. The constant term is the reference die's own run, so the field is fitted to the changes from it and reproduces it exactly. The other 20 terms are fitted by least squares over the fit shifts, with the matrix of terms factored once (QR) per family. Delay, transition and internal energy carry the field through the table basis below, pin capacitance uses it at one grid point per pin, and leakage uses it in its logarithm.

Fit design
~~~~~~~~~~

The 30 fit shifts are chosen by D-optimality for the 20 fitted terms from the candidate lattice, five levels on each axis (-65, -32.5, 0, +32.5, +65 mV and -12, -6, 0, +6, +12 nm) less the reference die. ``icon-drift design`` runs a Fedorov exchange from 40 random starts with a fixed seed and writes ``models/design.txt`` with the command, the log determinant, the condition number of the matrix of terms and its noise gain. The noise gain is the largest factor by which the fit carries an independent error of one run into a prediction at any point of the candidate and offset lattices. A design that cannot separate every term is refused with the names of the terms it confuses. A lattice with three levels on each axis cannot tell x from x³ or x² from x⁴, for example. The design holds all eight domain corners.

Table basis
~~~~~~~~~~~

Over a family's grid the changes from the reference die lie close to a few table shapes, so ``icon_drift/basis.py`` simulates the whole grid at a few shifts only and a few sampled points at the others. A run is one table point at one shift, both output edges, and takes two transients.

The whole grid is simulated at the reference die, at the eight domain corners, which are the first basis shifts, and at one validation shift. Each basis shift's changes are scaled point by point, by max(|y0|, 40 ps) for delay and transition and by the table's largest magnitude at the reference die for energy, and stacked over the family's four delay and transition tables. The left singular vectors of that matrix above 1e-6 of its largest singular value form the basis. A change relative to the delay itself would run into the hundreds where a delay passes near zero (nor2_4 B cell_fall is -0.40 ps at 0.651 ns and 0.955 fF), and 5 % of 40 ps is the bound's own 2 ps floor. Energy gets a basis of its own from the same runs, so that its noise, within its own step test, never steers the delay and transition fit.

Twelve sampled points per family are chosen greedily for the determinant of U_P' U_P, each point bringing its four rows, and a tie goes to the lowest point number. The family that measures its pin's capacitance takes that point first. At each of the 21 other design shifts only the sampled points are simulated, and the basis coefficients come from least squares on their rows. At a shift simulated over the whole grid they are the projection of its changes. Each coefficient then gets the 21-term field over the fit shifts, and the surrogate stores the fields spread back to every point, y_p(0) + q_p Σ U_pk a_k, in the form the per-point fields had. The Liberty writer and the Gauss path sum read them unchanged.

The validation shift judges the basis at every point of the grid. It is the design shift farthest from the reference die and the basis shifts, and its whole grid is predicted from its sampled points alone. Where the worst delay or transition point misses a quarter of the bound, the validation shift joins the basis and the next farthest design shift takes its place, at most three times. A validation shift that passes stays a fit shift with its whole grid. The plan leaves each basis shift out in turn instead. With the eight corners alone that asks for an extrapolation, and it failed at every family of the review's trials (Design review, row Y1). The surrogate still records each corner's left-out figure.

Checks and additions
~~~~~~~~~~~~~~~~~~~~

After the fit the build simulates the sampled points and the kit's index points at even positions (16 of 49) at twenty check shifts of the offset lattice (levels ±16.25 and ±48.75 mV on each threshold and ±3 and ±9 nm on dL, and the face level ±10.5 nm at the four threshold corners, none of them a candidate point). They are the eight outer octant points (±48.75, ±48.75, ±9), the four threshold corners (±48.75, ±48.75, -3), where the pMOS current turns over, and the eight face points (±48.75, ±48.75, ±10.5). The face level lies halfway between the outer level and each length face. The basis corners pin the field at the face, and the first ss build bent between the face and the outer level, where nothing sampled it (section Fidelity at the build's own shifts below). The MIS sweeps keep the first twelve, since a point-by-point fit has a budget of its own. While the worst check misses half the bound at any of its points, it becomes a basis shift. Its whole grid is simulated, the basis is rebuilt, the sampled points are chosen again and simulated at every fit shift that lacks them, and the field is fitted again. The point of the offset lattice farthest from every fit shift that has not been a check yet takes its place. After five additions the build stops. A tie in either pick goes to the smallest shift in sorted order. A family whose final checks still miss the bound leaves its cell out of every written Liberty, and the writer names the table and its measured error.

A run ledger keeps the build within its budget, at most 16 runs per table point over the library and 20 in any cell, basis, fit and check runs and additions together. Families are built one after the other, and each gets as its allowance what keeps the library's count and its cell's count within those caps once its own points are counted, so a family may spend what the families before it saved. A validation grid or an addition that could take the family past its allowance is not made, and the surrogate records why the family stopped. An addition is counted at its most for this, its whole grid, a new check at the watched points and a fresh set of sampled points at every other fit shift. The 7 by 7 grid of the CI sample costs more than 16 runs a point before any addition, which the replay never makes. The step test that converges the family's step fraction at the four grid corners of the reference die is counted apart.

Every run of a family uses one step fraction, because a check that becomes a basis shift must be a run at the fit's own step. The surrogate file stores, for every family, its fit shifts with dL in micrometres, the basis shifts, the validation grids that stayed out of the basis, the sampled points, the validation and left-out figures, the additions and the checks with their worst ratio, its step fraction, the condition number of its fit and its runs per point. ``icon-drift liberty`` writes a Liberty for any shift in the domain from it without starting ngspice. One field serves the whole domain, so a cell is written at every shift unless a check of one of its families missed.

Fidelity at the build's own shifts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every basis shift, validation grid and addition has its whole grid simulated, so after each fit the build also judges the field over every point of each of them, its error at its own data. A validation grid whose field misses half the bound is handled as a missed check. It competes with the checks for the worst, and when chosen it joins the basis with no new runs, the sampled points being chosen again. A basis shift is in the basis and the fit already, so nothing can be added for it. Its figure stands in the family's record, and past the whole bound its cell is left out of every Liberty as a cell whose check missed. The record keeps the checks and whole grids of the first fit, before any addition, beside the final ones. ``icon-drift fidelity --recorded`` reports them per family. ``icon-drift fidelity`` simulates the whole grids of a committed build again at each family's own step, which repeats the build's runs to the bit, for a build made before the figures were recorded. ``icon-drift fidelity --checks`` runs the checks that an earlier build never ran on its sampled points and kit points against its committed field, and ``--keep`` adds them to its record and run count. A family whose added check missed half the bound would be rebuilt.

The first ss build fitted its own data at the basis shift next to its miss. Simulated again over the whole grid of (+65, -65, -12) at each family's step, its field is within 0.098 of the bound in every family of inv_1, nand3_1 and nor2_4 (inv_1 A 0.033, nor2_4 A 0.046), while the probe die (+65, -65, -10.5), 1.5 nm away, missed by 1.110 and 1.286 (``models/reports/fidelity_ss_first_build.txt``, on a copy of that build's surrogate). So its miss lay between shifts, where nothing sampled the field. The rebuild's face checks see it. inv_1 A's first fit misses half the bound at (-48.75, -48.75, -10.5) by 0.994 and at (+48.75, -48.75, -10.5) by 0.764, and both join the fit. The refitted field then misses half the bound at those very grids, 0.572 and 0.672, and its probe die falls only to 0.920. The 21 terms cannot follow the bend between -12 and -9 nm, and more checks or basis shifts do not change that. The field needs more freedom in dL near the faces (design review E1), which is not built.

The probe dies stay unseen by the build. No fit, basis or check shift of a committed surrogate lies within 5 mV on both thresholds and 1 nm of length of a probe die, which ``tests/test_probe.py`` holds, and the face level lies 16.25 mV from each of them on both thresholds. ``icon-drift probe --record`` keeps each cell's misses at the probe dies in the surrogate file, and a Liberty written from it leaves those cells out with the group, table, die and measured error, until a later probe run finds them passing. ``make library-ss`` and ``make library-ff`` run it after each build.

Pin capacitance has no grid to share. It is fitted by the 21-term field at its one point over the fit shifts of the family that measures it, a point that every such family samples. Leakage takes the 30 design shifts at every leakage state. Both lie outside the basis. Each leakage operating point runs at a gmin of 1e-18 S, and the next run resets the deck's own options, so the transients keep the default. At the default of 1e-12 S ngspice's gmin carried most of a state's current, 3.83 pW of inv_1 A low at ff against 25.67 fW from the devices, and the order of the states was lost (design review H6). 1e-15 S still adds 15 % there, and 1e-18 and 1e-21 S agree within 0.1 % on all but one nand3_1 state, 0.9 %.

Shift sets
~~~~~~~~~~

Fit shifts, check shifts and the held-out shifts are kept apart. The held-out shifts of a base are its corners whose shift differs from its reference die, drift_a and drift_b at tt, ss_drift at ss and ff_drift at ff, and the tests assert that none lies within 5 mV on both thresholds and 1 nm on the length of any point of its base's candidate or offset lattice or basis corners, so no fit or check shift, added or replaced, can come near one. The build never simulates them.

``icon-drift probe`` simulates every point of every delay and slew table of each written cell at five dies and fails past the bound. Three sit at threshold corners of the domain between the length levels of both lattices, (+65, +65, -10.5), (-65, +65, -4.5) and (+65, -65, -10.5). The other two, (0, -65, +6) and (0, -40, +9), are the dies at which the first build's reach rule wrote cells that no check had judged. The first is a candidate point that the committed design left out. CI runs the probe on every landing.

CI sample
~~~~~~~~~

CI rebuilds inv_1 and nand3_1 from scratch at the kit's 7 by 7 index points, which every refined grid holds, with ``icon-drift train --fit-set models/surrogate.npz --grid kit``. Each family replays the committed decisions, its fit shifts, basis shifts with their additions, validation grids and step fraction, and runs no validation test and no check. The basis is built from the 7 by 7 runs and the sampled points are chosen on that grid as the build chooses them. A family whose stored basis is missing or garbled fails by name. The ``rebuilt`` check compares the sample's Liberty with ``models/samples/kit_points``, which ``make library`` builds by the same command at commit time. That comparison is the only use of the 7 by 7 files, because the kit's grid is too coarse for interpolation between its points. Sign-off judges the refined-grid Liberty written from the committed surrogate.

Liberty
-------

``icon_drift/liberty.py`` writes the header values read from the kit's ``sky130_fd_sc_hd__tt_025C_1v80`` Liberty (units, thresholds, slew derate, operating conditions, voltage map, driver waveform), each cell's area and footprint, pins with capacitance, leakage states with their ``when``, and each timing group's four tables and internal power on the refined grid. The library name carries the shift, such as ``icon_drift_tt_025C_1v80_p045_nm035_l007``. In the tests OpenSTA and Yosys each read a two-cell library that the writer makes from synthetic tables, and a Liberty written from the committed surrogate at the drift_a shift.

The Liberty sets no max_capacitance, max_transition or default_max_transition. Its tables end at the last index of each refined grid, which is the kit's, and a tool extrapolates past it without a warning.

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

The kit bench drives its drain-current devices at the corner's supply, both gate and drain. The shift bench draws the drift devices at 0.165 um and the kit reference at 0.165 um plus dL, because dL alone moves the threshold by up to 19 mV. Both then carry the kit's length-dependent delvto at the same length, so the whole threshold difference is the requested shift. At zero shift it reads the plain threshold difference.

The study writes its report, a text histogram of the relative error per table type and a PNG of each histogram into the bench's run folder. It judges the Liberty written from the committed surrogate, so every released cell passes through the gate on every landing.

Timed paths
-----------

The paths bench (``icon-drift paths``) checks that OpenSTA, reading a written Liberty, times whole paths of a mapped design as a transistor-level run of the same paths does. It runs at each sign-off corner on that corner's Liberty, drift netlists and shift.

The design in ``synth/sum_select.v`` is a 4-bit adder with carry in and carry out whose sum passes through a 2:1 multiplexer that selects the sum or the first operand. ``synth/map.tcl`` maps it in Yosys with the corner's Liberty as the only source of cells (``read_liberty -lib`` and ``abc -liberty``) and writes the netlist as Verilog for OpenSTA and as JSON for the bench. Its ABC script (``synth/abc.script``) is Yosys's default script for a Liberty with ABC's ``map`` in place of ``&nf``, because ``&nf`` ended in a segmentation fault on the kit's tt Liberty cut down to the seven cells of the plan. ABC refuses a library of fewer than three cell functions, and ``map`` needs cells that make up a two-input AND or NAND. The library could be mapped once nor2_4 joined inv_1, nand3_1 and mux2i_1, and the bench runs in the sign-off configuration since then. Each corner maps the design with its own Liberty, so the netlists of the three corners can differ. Its parsing, sensitisation and measurement are covered by the short tests in ``tests/test_paths.py``.

``sta/paths.tcl`` reads the Liberty and the netlist, drives every input through a 0.1 ns transition (20 to 80 %), loads every output with 5 fF, times them against a virtual clock and reports the 40 worst paths with the fanout, load, slew, delay and arrival of every pin. The bench reads the transition and the load back from the report.

A path is simulated only under a vector of the other primary inputs that sensitises it. The bench evaluates every such vector with the functions of the Liberty's cells, with the path's start low and high, and keeps those under which every net of the path toggles with the edge that OpenSTA gave it while every side input of a cell on the path keeps its value. Vectors whose side inputs lie outside the start's fanout cone come first, since those cannot glitch. A path that no vector sensitises, such as one whose start also drives a side input of a cell on it, is named in the report and not simulated. The first three paths that a vector sensitises are simulated. OpenSTA then times each of them once more for a rising and a falling start, with the edge of every pin fixed as the vector gives it, and the request for the worst report's own edge must arrive at the same time.

The transistor-level run holds the whole mapped netlist, every cell from the corner's drift netlist, so each net of the path carries its real fanout gates, and each output carries the 5 fF of the OpenSTA run. The start is a linear ramp whose full swing takes the transition over 0.6, rising and then falling, and the other inputs are held at the vector. Every net of the path must cross half the supply once in each half of the run and settle within 1 % of its rail. The maximum time step is 1 ps. The path delay runs from the start's 50 % point to the endpoint's. The figure ``paths.worst_error_pct`` is the largest difference between OpenSTA's arrival and the simulated delay, relative to the simulated one, over both edges of the three paths. The report in the run folder gives every path, vector and stage.

OpenSTA takes the slowest of the timing groups of a side-state arc and the largest slew over them, since the bench sets no case analysis, so where a vector holds a cell on the path in a faster state, OpenSTA's stage is slower than the simulated one. A missing tool or file, a report section that is absent, a line of the report that the bench cannot read, a warning from Yosys or OpenSTA and a failed measure each end the bench with an error and no figure.

Base corners
------------

A base corner is a process section of the kit's models at the operating conditions of one of its Liberty files: tt at 25 C and 1.80 V, ss at 100 C and 1.60 V (``sky130_fd_sc_hd__ss_100C_1v60``) and ff at -40 C and 1.95 V (``sky130_fd_sc_hd__ff_n40C_1v95``). ``icon_drift/bases.py`` names each with its section, conditions, kit Liberty, committed surrogate (``models/surrogate.npz`` for tt, ``models/surrogate_ss.npz`` and ``models/surrogate_ff.npz``) and locked limits. The three shifts keep their meaning and domain, counted from the section's own devices, since the drift devices add delvto and xl to whatever the section sets.

``refine-grid``, ``library``, ``train``, ``liberty`` and ``corners`` take ``--base`` (tt by default). The engine then loads the section's model files and runs at the base's temperature and supply with the base's settling window, the grid starts from the index grid of the kit's Liberty of that corner, which differs from tt's (ss reaches 5 ns and 0.219 pF, ff 1.5 ns and 0.195 pF), and the surrogate records its base. A build refuses an engine at other conditions, and a CI rebuild refuses a committed surrogate of another base. The Liberty takes its header, operating conditions and name stem from the kit's Liberty of the corner, such as ``icon_drift_ss_100C_1v60_p040_nm025_l007d5``, and its comment names the section, temperature and supply. ``icon-drift liberty --base ss`` writes the ss_drift die unless ``--shift`` names another. A base without its surrogate, a surrogate built at another base and an unknown base are refused with an error, and nothing is written. ``icon-drift probe --base ss`` judges the probe dies or a corner of the base with the base's surrogate and engine.

A base's length domain ends where the kit's models stop describing a die. ``icon-drift check-kit --domain`` sweeps the saturation current of each drift device at the hd size, its gate and drain at the supply over whole nanometres of dL at every base's section, temperature and supply, and the domain is the widest interval inside -12 to +12 nm, holding 0, over which each device stays within 25 % of its current at dL = 0. A point where ngspice stops counts as outside. The sweep is committed in ``models/domains.txt``, each base names its domain in ``icon_drift/bases.py``, and a test holds the one to the other. tt and ss keep -12 to +12 nm and ff runs from -7 to +12 nm. The threshold domain stays ±65 mV at every base. A request outside a base's domain is refused with an error that names the base and its domain, and the kit check at a corner simulates no length outside its base's domain.

The normalised coordinates stay tt's at every base (dL / 12 nm), so the reference die stays at the origin, where the field and the Gauss path sum anchor it. A base whose domain is cut takes tt's lattices with every negative dL multiplied by its floor over -12 nm. At ff the candidate lattice has the length levels -7, -3.5, 0, +6 and +12 nm, the basis corners lie at -7 and +12 nm, the checks at -5.25, -1.75 and the face level -6.125 nm, and the probe dies at (+65, +65, -6.125), (-65, +65, -2.625) and (+65, -65, -6.125) with the two whose dL is positive unchanged. Replacing only the -12 nm level by the floor, as the plan words it, would leave the levels -7 and -6 nm 1 nm apart and the negative half of the domain without a middle level. The ff design is chosen by D-optimality on its own lattice (``icon-drift design --base ff``, ``models/design_ff.txt``), and every surrogate file keeps the domain and the design it was built on. The separation rule between shifts takes the length at tt's scale too, so a negative dL counts 7/12 nm at ff for tt's 1 nm, since the scaled die (+65, +65, -6.125) lies 0.875 nm from the basis corner (+65, +65, -7) as (+65, +65, -10.5) lies 1.5 nm from (+65, +65, -12) at tt.

A run's window ends six time constants of a settling resistance after the input ramp, and the resistance lies above the slowest output of the base's slowest die. It is 72 kΩ at tt and 108 kΩ at ss, where o22ai_1 at (+65, +65, +12) needs 86.8 kΩ (design review H2). A window too short fails the run as unsettled, never as a measurement.

``signoff/icon_drift_ssff.toml`` includes the locked ``signoff/icon_drift_ssff.limits.toml`` and gives the Liberty of the corners ss, ss_drift, ff and ff_drift, the benches behind kit_delvto, kit_xl, corner_shift, unseen_tables and timed_paths, and the rebuilt CI sample of both bases. CI runs it whole after the tt configuration. What of this is built and run is in ``results.rst``, section Base corners.

``icon-drift section-study`` writes the tt surrogate's Liberty at the offsets that the kit's ss and ff sections put on the hd-size devices, read as the ring report reads them, and compares every delay and slew point with ngspice on that section at 25 C and 1.8 V. It then simulates the rings as a chip on the section and recovers its shift with the tt model. It tells how far "tt plus a shift" stands from a kit corner and gates nothing.

Multiple-input switching
------------------------

``icon_drift/mis.py`` finds, from each cell's function in the kit's tt Liberty, every pair of inputs, edge and side state under which the two inputs switch the output together. Both inputs take the same edge, rising or falling, and the other inputs hold the side state. Where either input alone switches the output, the output follows the first arrival, a transition towards the controlling value, and the delay runs from the earlier input. Where neither alone does, the output follows the last arrival, a transition away from the controlling value, and the delay runs from the later input. The rule is read from the function pair by pair, so it also holds for a21oi_2 and o22ai_1, whose inputs have no single controlling value for the cell. A pair in which only one of the two inputs reaches the output under a side state, such as a21oi_2 A1 and B1 with A2 low, is no case of multiple-input switching and has no sweep. As for the arcs, every side state that sensitises a pair is a sweep of its own.

===========  ======  ===================================================================
Cell         Sweeps  Pairs
===========  ======  ===================================================================
nand3_1      6       A-B, A-C, B-C, the third input high, each rising and falling
nor2_4       2       A-B, rising and falling
a21oi_2      6       A1-A2 with B1 low, A1-B1 with A2 high, A2-B1 with A1 high
o22ai_1      20      A1-A2 and B1-B2 under three side states each, the four pairs across
                     the two OR groups with both other inputs low
===========  ======  ===================================================================

The skew is t50(second) - t50(first), the two inputs in the cell's pin order, so a positive skew means the second input arrives later and both edge orders lie on one axis. The testbench holds each input's edges back by a parameter of its own, which is zero in every table run. A table run therefore evaluates the same times as before, and a one-off comparison of 27 pulses of inv_1 and nand3_1 (three slews and loads at three shifts each) before and after the change gave bit-identical results. A switching run holds one event: both inputs ramp once, the return edges lie past the stop time, and the stop time is the skew plus the table runs' window. The output must sit within 1 % of its rail before the event and at the stop time.

Each cell is swept at the third slew and the third load of its kit index grid, which every refined grid holds, so the table holds the single-input delay at the same point. The slew is 0.0531 ns for all four cells and the loads are 3.32 fF (nand3_1), 3.98 fF (nor2_4), 3.18 fF (a21oi_2) and 2.64 fF (o22ai_1).

The skew grid is fixed for every sweep, 23 points from -300 ps to +300 ps: 0, ±10, ±20, ±30, ±40, ±60, ±80, ±100, ±130, ±170, ±230 and ±300 ps. Within about one input ramp of zero (the full swing takes 89 ps at this slew) both inputs move together, the delay changes fastest, by up to 0.70 ps per ps of skew between neighbouring points of the committed table, and it bends sharply at zero, where the reference input changes sides. There the grid steps by 10 ps. Past that it widens to 20, 30, 40, 60 and 70 ps, since a delay settles to its single-input value once the skew exceeds that delay as well as the ramp. The grid reaches 300 ps so that the slowest sweeps, o22ai_1 A1-B1 and A1-B2 falling with about 128 ps of single-input delay, end on their flat part. In the committed table no delay moves by more than 0.28 ps between ±230 and ±300 ps. The grid is symmetric, so the skew-sign fault maps each entry onto another entry of the same sweep.

Each sweep is a family fitted point by point, as the tables were before the table basis. Every skew point carries its own 21-term sensitivity field, fitted on the reference die and the 30 fit shifts of the committed design. The MIS surrogate is not refitted on a basis, because keeping it costs no run and a refit would cost a new sweep of every family. Each check runs every skew point and is judged over the delays of the sweep, and a check that misses half the bound joins the fit shifts and is replaced as the tables' checks are, so a sweep costs at most 48 runs per skew point. The step fraction is converged over every skew point of the sweep at the reference die. ``icon-drift mis-train`` writes the fields, each family's fit shifts, additions, checks, step fraction and run counts to ``models/mis.npz``, apart from the table surrogate, and CI reads that file without retraining it.

Sidecar
~~~~~~~

``icon-drift mis --surrogate models/mis.npz -o build/lib`` predicts every sweep at each locked corner and writes ``build/lib/CORNER.mis`` beside that corner's Liberty, with no simulation. With ``--shift`` it writes one sidecar for any shift in the domain. The sidecar is plain text. Its header gives the format, the command that wrote it and the one that made the MIS surrogate, the library name of the shift, the shift in mV, mV and nm, the supply and temperature, the delay and slew thresholds (50 %, 20 % and 80 % of the supply), the skew definition, both reference rules in words, the skew grid, and one line per cell with its slew in ns and load in pF. One row per entry follows with the cell, the two inputs, the side state, the inputs' edge, the output's edge, the reference input, the skew in ps and the delay in ps. The last line counts the rows.

The reader accounts for every line. A header line out of place, a rule worded otherwise, a shift outside the domain, a row that is not nine readable columns, a delay that is not a finite number, a skew given twice or missing from a sweep, a row after the end line, a missing end line or a count that differs from the rows each fail with the file and line. A family whose final checks missed the bound is left out of the sidecar and named, and the playback then fails on the missing sweep.

Playback
~~~~~~~~

The bench ``mis`` (``icon-drift mis-playback``) simulates every entry of the corner's sidecar with the netlists and models that sign-off hands over, at the corner's shift, temperature and supply, in the characterisation testbench. It fails before any simulation if the sidecar is for another shift, supply, temperature or set of thresholds, or if a cell lacks a sweep that its function gives or holds one that it does not. Each sweep is a comparison family whose step is converged at the corner. The figure ``mis.worst_ratio`` is the largest error over every entry, divided by 5 % or 2 ps, whichever is larger, and the report in the run folder lists every entry that misses by cell, pair, side state, edge and skew, with the sidecar's and ngspice's delay. CI plays back nand3_1. ``make library`` plays back all four cells at tt, drift_a and drift_b with ``--corner``, which uses the engine's own deck at the corner's shift from the locked limits.

The fault ``nand3_skew_sign`` flips the sign of nand3_1's skew column where the sidecar is written, so each entry holds the delay of the other edge order. Its build rewrites the sidecars from the committed MIS surrogate. The nMOS stack of nand3_1 (A at the output, C at ground) makes its sweeps asymmetric in skew, and the playback must fail on a value (Results, section Multiple-input switching).
