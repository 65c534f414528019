Results
=======

Every figure below names the run that made it. All runs use ngspice 45 with the kit's combined tt models at 25 C and 1.8 V, on the sign-off machine with 8 cores unless a row says otherwise. The design review of the first plan quotes some device currents at ngspice's default 27 C (134.1 uA for the hd pMOS at dL = 0), where the runs here give 133.7 uA at 25 C.

Kit check
---------

Run: ``signoff run signoff/icon_drift.toml``, bench ``kit`` at corner tt (the bench sets its own shifts, so every corner prints the same figures).

========================================  ===============  ========
Figure                                    Measured         Limit
========================================  ===============  ========
delvto against operating-point vth        1e-9 mV worst    0.5 mV
xl against drawn length, 0.165 um         0.170 %          0.5 %
zero shift, drift against kit device      0 relative       1e-6
========================================  ===============  ========

The threshold moves are measured at Vgs = 0 V and |Vds| = 50 mV, at ±20 mV and at the domain edges ±65 mV, on both devices. At Vgs = Vds = 1.8 V the kit's source and drain resistance shifts the inner bias, and a 20 mV delvto then reads as 19.8 mV on the nMOS and 19.7 mV on the pMOS. The xl check compares the drift device drawn at 0.165 um with dL = ±12 nm against the kit device drawn at 0.153 and 0.177 um. The nMOS agrees exactly. The pMOS differs by the kit wrapper's own delvto term, which depends on the drawn length.

The threshold by constant current (100 nA times W/L at |Vds| = 50 mV) moves by a mean of 1.011 of the requested delvto on the nMOS and 0.913 on the pMOS, so dVthp and dVthn are delvto shifts and not constant-current ones.

The saturation current of the hd-size devices against dL, from the same run:

=======  ==========  ==========
dL nm    pMOS uA     nMOS uA
=======  ==========  ==========
-12      124.25      318.75
-8       132.22      309.66
-4       134.32      302.15
0        133.73      296.15
+4       131.99      292.51
+8       129.79      289.18
+12      127.49      286.08
=======  ==========  ==========

The pMOS current peaks near dL = -3 nm and falls on both sides. The nMOS current falls steadily with dL.

Time step
---------

Run: ``taskset -c 7 python step_trial.py`` from the top folder of commit 0bc6002 in the project's virtual environment, on one core of the 8-core machine while other ngspice jobs used the rest. The script runs one nand3_1 A transient with B and C high at the largest load of its grid and zero shift through the engine's testbench:

.. code-block:: python

   import time
   from icon_drift import testbench as t, units
   b = t.Bench(["sky130_fd_sc_hd__nand3_1"], "build/step-trial").open()
   for slew in (0.01e-9, 1.5e-9):
       p = t.Point("sky130_fd_sc_hd__nand3_1", "A", (("B", 1), ("C", 1)), slew, 146.494e-15)
       for f in (1e-12 / t.time_scale(p), 1 / 32):
           s = time.perf_counter(); r = b.pulse(p, units.from_reported([0, 0, 0]), f, "negative_unate")
           print(f"{slew * 1e9:g} ns  step {f * t.time_scale(p) * 1e12:.1f} ps  {time.perf_counter() - s:.2f} s  "
                 f"{len(b.session.vector('time'))} points  fall {r['fall']['delay'] * 1e12:.3f} ps  rise {r['rise']['delay'] * 1e12:.3f} ps")

=======  ==========  ===========  =======  ============  ============
Slew     Max step    Time points  Seconds  Fall delay    Rise delay
=======  ==========  ===========  =======  ============  ============
0.01 ns  1.0 ps      22,720       1.51     1130.655 ps   1099.895 ps
0.01 ns  46.4 ps     513          0.07     1130.249 ps   1099.462 ps
1.5 ns   1.0 ps      27,686       1.80     1631.840 ps   1796.744 ps
1.5 ns   50.3 ps     571          0.11     1631.768 ps   1796.686 ps
=======  ==========  ===========  =======  ============  ============

The second row of each slew is 1/32 of the point's time scale, the fraction at which the nand3_1 families converged at the reference anchor. The seconds depend on the load of the machine, the time points do not.

Integration and the step
~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``python build/logs/step_options.py OPTIONS`` on commit fe47446, once for each of three option lines, in the project's virtual environment while other ngspice jobs shared the machine. The script is kept in this section rather than in the project. It replaces the option line of the deck template in a copy and runs nor2_4 A with B low at 10 ps and 251.8 fF, each edge from its DC state, at eight step fractions:

.. code-block:: python

   import sys
   from pathlib import Path
   from icon_drift import characterize, testbench as t, units
   options = sys.argv[1]
   folder = Path("build/step-options") / options.replace(" ", "_")
   folder.mkdir(parents=True, exist_ok=True)
   template = (t.DECKS / "characterize.sp").read_text()
   line = next(l for l in template.splitlines() if l.startswith(".option"))
   (folder / "characterize.sp").write_text(template.replace(line, ".option " + options))
   t.DECKS = folder
   cell = "sky130_fd_sc_hd__nor2_4"
   b = t.Bench([cell], folder / "run").open()
   p = t.Point(cell, "A", (("B", 0),), 0.01e-9, 251.78e-15)
   for k in range(4, 12):
       r = characterize.tables_of(b.pulse(p, units.Shift(), 1 / 2 ** k, "negative_unate"))
       print(f"{options}: 1/{2 ** k}  cell_fall {r['cell_fall'] * 1e12:.3f} ps  fall_transition "
             f"{r['fall_transition'] * 1e12:.3f} ps  rise_power {r['rise_power'] * 1e15:.3f} fJ  "
             f"fall_power {r['fall_power'] * 1e15:.3f} fJ", flush=True)

=========  ======================  ======================  =================================
Fraction   method=trap             method=gear             method=gear reltol=1e-3
                                                           chgtol=1e-16 trtol=0.15
           cell_fall, rise_power   cell_fall, fall_power   cell_fall, rise_power
=========  ======================  ======================  =================================
1/16       220.136 ps, 1438.9 fJ   219.774 ps, -0.998 fJ   217.515 ps, 32.336 fJ
1/32       217.538 ps, 1570.4 fJ   216.981 ps, -0.844 fJ   217.515 ps, 33.427 fJ
1/64       217.115 ps, -1046.0 fJ  216.613 ps, -0.766 fJ   217.516 ps, 33.518 fJ
1/128      217.042 ps, 438.2 fJ    216.503 ps, -0.726 fJ   217.514 ps, 33.536 fJ
1/256      217.067 ps, 5.5 fJ      216.500 ps, -1.065 fJ   217.512 ps, 33.538 fJ
1/512      217.332 ps, 33.6 fJ     216.898 ps, -0.934 fJ   217.508 ps, 33.537 fJ
1/1024     217.463 ps, 33.6 fJ     217.311 ps, -0.815 fJ   217.505 ps, 33.534 fJ
1/2048     217.507 ps, 33.5 fJ     217.468 ps, -0.776 fJ   217.505 ps, 33.534 fJ
=========  ======================  ======================  =================================

With the trapezoidal rule the rising edge's energy rings between -1046 and +1570 fJ until 1/512. Gear at the default tolerances holds energy within 0.34 fJ a halving, but its cell_fall drifts by 0.4 ps a halving from 1/256 on, more than a fiftieth of the 10.9 ps bound, so the step test fails after six halvings. With the sign-off decks' tolerances cell_fall stays within 0.011 ps of 217.505 ps at every fraction, and the family converges at 1/32.

Refined grids
-------------

Run: ``icon-drift refine-grid CELL --processes 2`` for each cell on commit a870f94, seven commands side by side on the eight cores, recorded with its command in ``models/grids/``. Each midpoint is judged against the least bound over the 196 tt dies, read from the surrogate built on the grids of the reference die. The worst midpoint is that of the last round, in which no midpoint missed half the bound.

===========  ==========  ===========  ======  ======  =====================================  ====================
Cell         Kit grid    Refined      Runs    Rounds  Worst midpoint after refinement        On the kit's grid
===========  ==========  ===========  ======  ======  =====================================  ====================
inv_1        7 by 7      17 by 21     1,369   3       0.495 of the bound, A cell_fall        5.07, A cell_fall
nand3_1      7 by 7      14 by 19     3,033   3       0.397 of the bound, A fall_transition  3.54, C cell_fall
nor2_4       7 by 7      18 by 23     3,198   3       0.468 of the bound, B cell_fall        5.40, B cell_fall
a21oi_2      7 by 7      17 by 24     7,835   4       0.479 of the bound, B1 rise_transition 4.05, B1 cell_fall
mux2i_1      7 by 7      14 by 21     6,742   3       0.387 of the bound, A1 fall_transition 3.18, A0 cell_fall
xor2_1       7 by 7      13 by 20     3,952   3       0.476 of the bound, B cell_fall        3.05, A cell_fall
o22ai_1      7 by 7      15 by 21     14,444  3       0.473 of the bound, B2 rise_transition 4.18, B2 cell_fall
===========  ==========  ===========  ======  ======  =====================================  ====================

The seven grids hold 2,314 points, 1.37 times the 1,689 that the reference die alone gave. ``tests/test_between_points.py`` holds xor2_1's falling output at (+65, -65, +9) where the delay bends across a slow input, at 0.8631 ns and 1.538 fF, now a grid point, and at the centre of the grid cell that misses most there, 0.486 of the bound for B and 0.379 for A on the rebuilt surrogate with ngspice at a sixteenth of the time step.

On the kit's grid the worst midpoint of every cell misses the bound at a slow input and a small load, where the delay passes through zero.

Table basis
-----------

Run: ``icon-drift library --cells CELL --processes N -o build/parts/tt/CELL.npz`` for each cell as its grid was written, on commit a870f94 in the kit's ngspice mode with two to four workers a cell while the other builds and the probe dies shared the eight cores, then ``icon-drift merge`` of the seven parts into ``models/surrogate.npz``. ``make library`` builds the seven cells in one command, which gives each family the same runs as long as no allowance stops one, and none did. Every family judges its checks, the face checks among them, after each fit and records its whole grids, as at ss and ff. The command of each part and every count below are stored in ``models/surrogate.npz``.

A run is one table point at one shift with both output edges, two transients. The seconds are each family's own and say more about the load than about the cell. The runs per point count every basis, validation, fit and check run and every addition, over the table points of every family of the cell.

=======  ========  ========  =======  ==============  =========  =================================  =================================  =======
Cell     Families  Grid      Runs     Runs per point  Additions  Worst final check                  Worst whole grid                   Seconds
=======  ========  ========  =======  ==============  =========  =================================  =================================  =======
inv_1    1         17 by 21  4,780    13.39           1          0.425, A cell_fall                 0.322, A cell_fall                 326
nand3_1  3         14 by 19  10,196   12.78           0          0.481, A cell_fall                 0.209, B cell_fall                 811
nor2_4   2         18 by 23  11,330   13.68           2          0.492, B cell_fall                 0.323, A cell_fall                 5,136
a21oi_2  5         17 by 24  27,135   13.30           5          0.496, B1 state 0 cell_fall        0.321, B1 state 2 cell_fall        4,323
o22ai_1  12        15 by 21  49,081   12.98           5          0.488, B1 state 1 cell_fall        0.311, B1 state 2 cell_fall        4,236
mux2i_1  6         14 by 21  23,650   13.41           4          0.405, A1 state 1 cell_fall        0.301, A0 state 0 cell_fall        3,872
xor2_1   4         13 by 20  13,869   13.34           1          0.493, B positive_unate cell_rise  0.296, B cell_fall                 1,870
Library  33                  140,041  13.20           18         0.496                              0.323                              20,575
=======  ========  ========  =======  ==============  =========  =================================  =================================  =======

The library took 13.20 runs per table point and side state against the budget of 16, and no cell more than 13.68 (nor2_4) against 20 in any cell. The most any family spent is 15.25, a21oi_2 B1 state 1, with one validation shift joined and two additions, within the allowance of 26.08 per point that the ledger gave it. The 140,041 runs are 280,082 transients. The step tests took 508 runs more and leakage 1,550 operating points, counted apart, 142,099 in all. The per-point field spent 43 or 44 runs per table point, so the table basis takes 3.3 times fewer runs. A direct characterisation of every family at one die takes 10,607 runs, so the build cost 13.2 such dies.

The first validation shift of each family, predicted over its whole grid from its twelve sampled points on the basis of the eight corners, gave 0.066 to 0.382 of the bound. Two missed a quarter of it and joined the basis, nor2_4 B at 0.359 and a21oi_2 B1 state 1 at 0.382. Leaving each corner out in turn, as the plan first had it, gave 0.415 to 1.267 for the worst corner of every family, above a quarter of the bound in all 33, which is row Y1 of the design review measured on the build.

In the first fit 17 of the 33 families missed half the bound at a check, the worst mux2i_1 A0 state 1 at 0.602. The 18 additions all went to cell_fall at the check (-48.75, -48.75, +9) but one, a21oi_2 B1 state 1's second at (+48.75, +48.75, +9), and none to the face level. Every final check meets half the bound, and every whole grid the build simulated, 317 of them, stays within 0.323 of it (nor2_4 A at its addition, ``icon-drift fidelity --recorded``, ``models/reports/fidelity_tt.txt``), so no cell is left out by its build. The basis holds eight vectors where nothing was added, and one more for each validation shift that joined and each addition, eleven at most (a21oi_2 B1 state 1).

Twelve sampled points per family were taken from the review's trials, in which going from 8 to 16 sampled points moved the worst of nand3_1 A at its probe dies only from 0.284 to 0.300, while each sampled point costs 21 runs at the design shifts and 12 at the checks. The count was then measured on inv_1, nand3_1 and a21oi_2, nine families, rebuilt at 8 and at 16 sampled points by ``icon-drift library --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__a21oi_2 --sampled N --processes 6`` and judged by ``icon-drift probe`` over every point at the five probe dies (``models/reports/probes_sampled_8.txt`` and ``probes_sampled_16.txt``). The builds ran on commits c17a6e5 to 06d60ca, and the testbench's move to ``alter`` (commit 7530508) came during them, which changes a run by at most 2e-8 relative. The committed reports are the probe runs repeated on commit 71ae99d with the two surrogates copied under ``build/sweep``, and they print the same figures line for line as the first probe runs. The twelve are those of the seven-cell build on the earlier drift wrappers (commit 2a66dd1) and of its probe run (commit db61aaf), so the whole comparison is on the earlier wrappers.

=======  ==============  ===========  ====================================
Sampled  Runs per point  Additions    Worst at the probe dies, inv_1,
points   (three cells)                nand3_1 and a21oi_2
=======  ==============  ===========  ====================================
8        13.09           6            0.308, 0.423, 0.351
12       13.37           6            0.326, 0.422, 0.354
16       13.99           7            0.319, 0.423, 0.356
=======  ==============  ===========  ====================================

Between 8 and 16 the count moves the cost by 7 % and the worst by no more than 0.02, because the basis grids, nine or more whole grids per family, are most of the runs and the field, not the sampled rows, sets the error at the probe dies. Eight points would have saved 2 % of the runs, and the seven cells were not rebuilt for it. The comparison was made on the grids of the reference die. The basis size m is not a setting. It is eight vectors from the domain corners, one more for each validation shift that joins and each addition, as the checks decide.


Step noise
----------

Run: ``icon-drift step-noise --cells sky130_fd_sc_hd__nor2_4 --processes 3 --report models/reports/step_noise_nor2_4.txt`` and ``icon-drift step-noise --cells sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__o22ai_1 sky130_fd_sc_hd__xor2_1 --processes 5 --report models/reports/step_noise.txt`` on the surrogate of commit 1d1cd60, while the probe bench shared the machine. ``make library`` runs the bench once over every cell, and it was split here only to spread the cores. The first family of each cell is refitted on its stored shifts at half its step, and the table gives how far that moves the prediction over every point at the five probe dies. The step-noise bench of the rebuild on the drift wrappers of row H3 of the design review was stopped before it finished, to free the cores, so both reports and the table below are still those of the surrogate of commit 1d1cd60 on the earlier wrappers.

=========  ======================  =============  ======  ======================  ============================
Cell       Family                  Steps          Runs    Delay and slew move,    Energy move, of 5 % or 1 fJ
                                                          of the bound
=========  ======================  =============  ======  ======================  ============================
inv_1      A                       1/64, 1/128    3,596   0.026                   0.031
nand3_1    A                       1/32, 1/64     1,932   0.023                   0.050
nor2_4     A                       1/256, 1/512   4,124   0.019                   0.023
a21oi_2    A1                      1/64, 1/128    3,332   0.029                   0.036
o22ai_1    A1 state 0              1/32, 1/64     2,592   0.034                   0.023
mux2i_1    A0 state 0              1/64, 1/128    2,540   0.026                   0.370
xor2_1     A positive_unate        1/128, 1/256   1,682   0.014                   0.008
=========  ======================  =============  ======  ======================  ============================

A step error common to every run of a family moves the fitted prediction by at most 0.034 of the bound, o22ai_1 A1 fall_transition at (+65, -65, -10.5), close to the fiftieth that the step test allows a single run, so the fit does not magnify it. Energy moves most in mux2i_1 A0 rise_power at the smallest slew at (-65, +65, -4.5), 0.37 of its bound. These figures replace the pending row on step noise in the fit.

The per-point field
-------------------

Before the table basis every point of every table carried a field fitted from its own runs at the reference die, the 30 design shifts and the checks, 43 or 44 runs per table point and side state. inv_1 and nand3_1 were built that way on the repaired bench (``icon-drift library --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --processes 5`` on commit fe47446, 35,410 runs and 1,910.7 s while a probe bench and two test runs shared the machine), and the five other cells on the bench that ran both edges of an arc in one transient with the trapezoidal rule, 295,125 runs in five builds, one per cell. The figures below are kept as the comparison with the table basis and with the first build.

The field against the first build's nine anchors, as the worst ratio over every point of the four delay and slew tables of each arc, is from the field's build of the two cells on commit d3dd193, on the two-edge bench. The field's figures at the drift corners come from the study of the sign-off run of that commit, those at the three corner probe dies and the two review dies from ``icon-drift probe``, and those at the first build's probe dies from ``icon-drift probe --processes 3`` with one ``--die`` for each of them. The nine-anchor figures come from the first build's own code and surrogate (commit 0bc6002) with its probe bench given the same dies. The first build's checks were the 26 lattice points, and it kept their worst ratio per cell, so its nand3_1 figure is the cell's.

=======================  ===============  ===============  ===============  ===============
Die or set               inv_1 A          nand3_1 A        nand3_1 B        nand3_1 C
                         field, anchors   field, anchors   field, anchors   field, anchors
=======================  ===============  ===============  ===============  ===============
Runs per point           44, 126          43, 127          43, 127          43, 127
Final checks             0.441, 0.978     0.475, 0.800     0.338, 0.800     0.359, 0.800
drift_a (+45, -35, +7)   0.099, 0.139     0.122, 0.094     0.046, 0.089     0.068, 0.074
drift_b (-40, +50, -8)   0.241, 0.125     0.121, 0.297     0.090, 0.076     0.100, 0.076
(+65, +65, -10.5)        0.248, 0.670     0.133, 0.476     0.074, 0.309     0.095, 0.179
(-65, +65, -4.5)         0.247, 0.314     0.079, 0.352     0.057, 0.279     0.055, 0.517
(+65, -65, -10.5)        0.365, 0.070     0.239, 0.064     0.129, 0.063     0.182, 0.166
(0, -65, +6)             0.108, 0.009     0.043, 0.007     0.061, 0.015     0.034, 0.012
(0, -40, +9)             0.307, 0.048     0.403, 0.035     0.239, 0.029     0.230, 0.028
(+65, +65, -6)           0.078, 0.597     0.061, 0.320     0.060, 0.282     0.056, 0.235
(-65, +65, -6)           0.079, 0.802     0.029, 0.505     0.031, 0.351     0.033, 0.413
=======================  ===============  ===============  ===============  ===============

The field's worst over these dies is 0.403 at (0, -40, +9), where the nine anchors gave 0.048 with an anchor at (0, -32.5, +6) close by. The nine anchors' worst is 0.802 at (-65, +65, -6), where the field gives 0.079. The plan's trial gave 0.38 of the bound at eight test dies of its own, so the project's runs bore out its figure to within a few hundredths, with one die above it.

Two single points are kept as test cases of the field at 1.5 ns and 0.5 fF (``tests/test_review_cases.py``): the design review's O1 case, nand3_1 C cell_fall at (-60, +60, -10), and inv_1 A and nand3_1 C cell_fall at the two review dies.

The first build
---------------

The first build predicted from nine local anchors, each a second-order model from ten design shifts, and wrote a cell at a shift only where a reach rule judged that its model reached. It is retired, and these figures are kept as its record. Its run was ``icon-drift library --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 -o models/surrogate.npz`` at commit 0bc6002, 103,232 ngspice runs in 2,114 s, and its records are stored in that commit's surrogate.

The reference anchor alone missed half the bound at 21 of the 26 lattice checks, the worst by 8.18 times the bound (inv_1 A cell_fall at (0, -65, +12)). The other five, the face centres (±65, 0, 0) and (0, ±65, 0) and the edge midpoint (-65, +65, 0), gave 0.226 to 0.423. Anchors were added in this order, each at the check with the worst miss at the time:

======  ===================  ==========================================
Added   Anchor (mV, mV, nm)  Worst check before it, times the bound
======  ===================  ==========================================
1       (0, -65, +12)        8.18
2       (+65, 0, +12)        7.67
3       (-65, -65, -12)      7.60
4       (-65, 0, +12)        7.58
5       (0, 0, +12)          7.47
6       (+65, -65, -12)      7.16
7       (0, 0, -12)          6.75
8       (0, -32.5, +6)       0.99
======  ===================  ==========================================

After nine anchors the worst check was 0.978 at (-32.5, 0, +6), inv_1 A cell_fall, with 11 of the 26 checks between half the bound and the bound. At the dies of the table above the reach rule left no cell out, and its own scaled estimate was below the measured worst for 15 of the 18 pairs of cell and die, so it did not bound the error.

Accuracy study
--------------

Run: bench ``study`` of ``make signoff`` on commit a870f94 with the rebuilt tt surrogate and its grids in the work tree, every point of every delay and slew table of both cells at each corner, 1,155 points per table type, judged on the Liberty written from the rebuilt surrogate.

==========  ===================  ===========================================
Corner      Worst, of the bound  Worst arc
==========  ===================  ===========================================
tt          0.00006              at the reference die itself
drift_a     0.150                nand3_1 C
drift_b     0.257                inv_1 A
==========  ===================  ===========================================

No table point misses at any corner. The text histograms and the PNG of each are in each corner's run folder (``build/signoff/icon_drift/spec/study/CORNER/``).

The drift-corner study of every cell is ``icon-drift probe --corner drift_a --corner drift_b --report models/reports/study.txt``, a step of ``make library``, run on commit a870f94 with the rebuilt surrogate in the work tree and three workers while other runs shared the machine. It simulates every point of every delay and slew table of all seven cells at both drift corners in the characterisation testbench, each side-state group against its own state.

=========  =======================================  =======================================
Cell       drift_a (+45, -35, +7)                   drift_b (-40, +50, -8)
=========  =======================================  =======================================
inv_1      0.136, A rise_transition                 0.257, A cell_fall
nand3_1    0.150, C cell_fall                       0.120, A rise_transition
nor2_4     0.419, B rise_transition                 0.272, B cell_fall
a21oi_2    0.311, B1 when A1&!A2, rise_transition   0.275, B1 when !A1&!A2, cell_fall
o22ai_1    0.188, B1 when A1&!A2&!B2, cell_fall     0.229, B2 when A1&A2&!B1, rise_transition
mux2i_1    0.173, A0 when !A1&!S, rise_transition   0.189, A0 when A1&!S, cell_fall
xor2_1     0.176, B positive_unate fall_transition  0.180, B positive_unate fall_transition
=========  =======================================  =======================================

No point of any cell misses. The worst of inv_1 and nand3_1 at each corner is the sign-off study's above, sign-off running the same comparisons with the netlists it hands over.

Probe dies
----------

Run: ``icon-drift probe --surrogate build/parts/tt/CELL.npz --record --processes N --report models/reports/probes_tt/CELL.txt`` for each cell's part as its build ended, on commit a870f94 in the kit's ngspice mode while the builds shared the machine, every point of every delay and slew table of each cell at the five probe dies, each edge from its DC state with Gear integration. Where several side states sensitise an arc, each state's timing group is judged against that state simulated. ``make library`` runs the same per cell on the merged surrogate. The table gives the worst ratio per cell and die, and the group and table where the cell's worst lies. The last column is the per-point field's worst at the same dies on the repaired bench and the earlier drift wrappers (commit fe47446), which for nor2_4, a21oi_2, o22ai_1, mux2i_1 and xor2_1 had been fitted on the two-edge bench and was judged with the slowest state per point.

=========  =================  =================  =================  ============  ============  =====================================  =================
Cell       (+65, +65, -10.5)  (-65, +65, -4.5)   (+65, -65, -10.5)  (0, -65, +6)  (0, -40, +9)  Worst group and table                  Per-point field
=========  =================  =================  =================  ============  ============  =====================================  =================
inv_1      0.274              0.278              0.327              0.117         0.310         A cell_fall                            0.363
nand3_1    0.125              0.197              0.295              0.154         0.420         A cell_fall                            0.404
nor2_4     0.291              0.266              0.394              0.396         0.402         B rise_transition                      1.099
a21oi_2    0.285              0.312              0.354              0.325         0.344         A1 cell_fall                           1.457
o22ai_1    0.227              0.231              0.409              0.185         0.413         B1 when A1&!A2&!B2, cell_fall          1.441
mux2i_1    0.217              0.263              0.327              0.175         0.331         A1 when A0&S, cell_fall                0.451
xor2_1     0.156              0.259              0.382              0.147         0.447         B positive_unate cell_rise             1.270
=========  =================  =================  =================  ============  ============  =====================================  =================

Every cell stays within 0.447 of the bound at every die, against the 0.6 that the table basis was to meet, so no cell is left out. At (-65, +65, -4.5), 0.0878 ns and 27.85 fF, a21oi_2 B1's side states A1 A2 = 01 and 10 differ in fall delay by 0.10 ps in ngspice, and a table that held the slowest state of the three took the other state's transition, 1.133 of the bound on the surrogate of commit 1d1cd60 (design review Z1). Each state has its own timing group, and ``tests/test_probe.py`` holds each of the three groups at that point within 0.6 of the bound.

Multiple-input switching
------------------------

The change to Gear integration moved the MIS runs. ``icon-drift mis-playback --corner tt --folder models/samples`` on commit fe47446, on the sidecar that the trapezoidal runs of commit d3dd193 had written, gave a worst of 0.0369 of the bound at tt (a21oi_2 A2 and B1 rising with A1 high, skew -300 ps), more than a fiftieth of it, and the MIS surrogate was retrained on that commit. The table basis left it as it was, since its runs do not depend on the table surrogate. The drift wrappers of row H3 of the design review move those runs, so it was retrained once more by ``icon-drift mis-train --cells sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__o22ai_1 -o models/mis.npz`` on commit db2a251 with eight workers while the ss build shared the machine. It took 35,190 runs and 282.0 s. No sweep needed an addition, and the worst final check is 0.113 of the bound, o22ai_1 A1 and B1 falling with A2 and B2 low.

Run: ``icon-drift mis-playback --corner tt --corner drift_a --corner drift_b --folder models/samples --report models/samples/mis_playback.txt`` on commit db2a251 with eight workers, on the sidecars that ``icon-drift mis --surrogate models/mis.npz -o models/samples`` wrote from the surrogate retrained on the new wrappers. Every one of the 782 entries at each corner is simulated.

=========  ==============  ==============  ============================================
Cell       drift_a         drift_b         Worst sweep
=========  ==============  ==============  ============================================
nand3_1    0.013           0.032           A and C falling with B high
nor2_4     0.015           0.023           A and B falling
a21oi_2    0.031           0.022           A1 and B1 rising with A2 high
o22ai_1    0.054           0.079           A1 and B1 falling with A2 and B2 low
=========  ==============  ==============  ============================================

At tt the sidecar holds the reference runs themselves and the playback gives 0.0000.

Second simulation and energy
----------------------------

Run: ``icon-drift second-simulation --report models/reports/second_simulation.txt`` on commit a870f94 with the rebuilt surrogate in the work tree, at each family's recorded step. At one point of every cell the bench's delay and transition of both edges agree with the independent single-edge deck to every digit that ngspice prints, 0.0000 % against the limit of 0.1 %.

Run: ``make energy`` on commit a870f94 with the rebuilt surrogate in the work tree, every energy point of the CI sample rebuilt on the table basis at tt, drift_a and drift_b against ngspice at a quarter of each family's step. The worst is 0.066 of the project's energy bound, nand3_1 C rise_power at 1.5 ns and 146.5 fF at tt (10.375 fJ against 10.441 fJ).

Timed paths
-----------

Run: the ``paths`` bench of ``make signoff`` on commit a870f94 with the rebuilt tt surrogate and its grids in the work tree, on the Liberty of all seven cells written from the rebuilt surrogate by ``make corners``. Each corner maps ``synth/sum_select.v`` with its own Liberty, into 45 cells of all seven kinds.

=======  =========================================
Corner   Worst path error, OpenSTA against ngspice
=======  =========================================
tt       6.50 %
drift_a  7.26 %
drift_b  4.87 %
=======  =========================================

OpenSTA is slower than the transistor-level run on every path. Much of it is the input capacitance of a fanout gate whose output is held by its other input. The pin capacitance is taken while the cell's output switches, so it carries the Miller charge of the gate to drain overlap, which a gate whose output stays put does not draw. In a one-off ngspice deck at drift_b on the drift netlists of the sign-off run, which the project does not keep, an inv_1 driving a nor2_4 B input, whose A input held its output low, and an xor2_1 B input was 106.3 ps slow to rise against 131.5 ps with the 11.2 fF that the Liberty gives the two pins, and 130.6 ps with the nor2_4 output free to switch.

Ring oscillators
----------------

Run: ``make rings`` (``icon-drift rings-report --report models/reports/rings.txt``) on commit 316728f, with ``taskset -c 0-5`` while a CI run held the other two cores. It took 1,775 s of wall time and 2,955 s of ngspice CPU by the report's own count. The same command on commit 4f1fcff, which lacked only the device thresholds, gave the same figures. Every figure in this section up to Bench runs comes from that report, which lists the iterations and samples behind them, except where a paragraph names another run. The report was not rerun on the drift wrappers of row H3 of the design review, so its figures are those of the earlier wrappers, and the ring rows of sign-off are simulated afresh by CI in any case. The experiment and its methods are described in ``rings.rst``.

Corner offsets
~~~~~~~~~~~~~~

==========  ==================  ==========================
Offset      Used as dX0         Operating-point vth moves
==========  ==================  ==========================
dVthp0      60.745 mV (delvto)  70.003 mV
dVthn0      44.929 mV (delvto)  22.500 mV
dL0         11.000 nm           the same on both devices
==========  ==================  ==========================

Frequencies at the reference die
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========  ==============  ===========  ==========  =================  ==================================
Ring      Frequency       Period       Step        Steps per period   Move when the step is halved
========  ==============  ===========  ==========  =================  ==================================
STD       993.928 MHz     1.00611 ns   1.2578 ps   800                +1.24e-6
PPASS_I   69.594 MHz      14.3690 ns   4.4899 ps   3200               +1.72e-6, after two halvings
NPASS_I   315.604 MHz     3.16853 ns   1.9803 ps   1600               +1.11e-7, after one halving
========  ==============  ===========  ==========  =================  ==================================

The plan quotes about 960, 73 and 320 MHz. Single runs show why a frequency is extrapolated. The STD frequency moves by 4.65e-4 from 400 to 800 steps per period and by 1.17e-4 from 800 to 1600, a factor of four for each halving, so a single run would reach 2e-6 only at about 13,000 steps per period. PPASS_I moves by 3.69e-3, 1.03e-3, 2.52e-4 and 6.18e-5 for each halving from 400 to 6400 steps per period, a factor of four only from 800 steps on, so its extrapolation needs 3200 steps per period. Its period is long because the pass device lets the pMOS gate down only slowly, while its fast edges need as fine a step as those of the STD ring.

A hand calculation gives the STD period as 19 times the sum of the inv_1 rise and fall delays at the stage's own slews (27.6 ps rising, 12.9 ps falling) and a load of one inv_1 input (2.056 fF), read from a tt Liberty of inv_1 written from the committed surrogate. It comes to 1.0103 ns, and a single run at 800 steps per period gives 1.0063 ns, 0.4 % shorter (``tests/test_rings.py``).

Smoothness in the shift
~~~~~~~~~~~~~~~~~~~~~~~

The recovery needs a frequency that is smooth in the shift more than one that is exact in the step, since the chip and the model share their steps. Along each axis through the reference die, nine dies 0.1 mV or 0.025 nm apart give the RMS residual of ln f from a quadratic.

=======  ===================  ==========  ==========  ==========
Axis     Frequency            STD         PPASS_I     NPASS_I
=======  ===================  ==========  ==========  ==========
dVthp    run at the step      9.1e-8      1.3e-8      3.6e-8
dVthp    run at twice it      2.4e-7      5.0e-8      1.9e-7
dVthp    extrapolated         1.4e-7      1.3e-8      4.9e-8
dVthn    run at the step      3.8e-8      9.4e-9      5.0e-8
dVthn    run at twice it      2.1e-7      3.5e-8      1.3e-6
dVthn    extrapolated         5.7e-8      1.9e-8      3.9e-7
dL       run at the step      6.3e-8      2.3e-8      4.2e-8
dL       run at twice it      4.6e-7      6.4e-8      5.1e-7
dL       extrapolated         2.1e-7      5.2e-8      1.3e-7
=======  ===================  ==========  ==========  ==========

The extrapolation carries part of the coarse run's roughness, as the design review's row K1 expects, but at the family's own steps it stays below 4e-7, 25 times under the mismatch target of 1e-5.

Sensitivities and condition number
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========  ===============================  ===============================  ========================
Ring      S per mV, per mV, per nm         k here                           k in the paper's Table I
========  ===============================  ===============================  ========================
STD       -9.028e-4, -7.109e-4, -6.869e-3  -0.0548, -0.0319, -0.0755        -0.038, -0.035, -0.026
PPASS_I   -9.918e-3, -9.860e-4, -5.209e-2  -0.5995, -0.0443, -0.5692        -0.18, -0.033, -0.063
NPASS_I   -5.882e-4, -6.382e-3, -6.488e-3  -0.0357, -0.2858, -0.0713        -0.028, -0.2, -0.034
========  ===============================  ===============================  ========================

By equation (5) the condition number of k is 72.67. The paper's Table I gives 39.9 for the same three rings by the same equation (``tests/test_rings.py`` holds this figure), and its Table II gives 26. PPASS_I is three times as sensitive to dVthp as in the paper, and nine times as sensitive to dL over the kit's length offset, which is what worsens the condition.

The recovery steers by S from the coarse runs at twice the step. At the reference die its entries depart from those of S above by at most 1.44e-3 (NPASS_I in dVthp). A one-off script on the engine of ``icon_drift/rings.py``, which the project does not keep, measured the same at the drift corners' dies, at one process with the drift_a family's steps (87 runs, 348 s of CPU). The share of a residual that a Newton step leaves behind through the error of S alone, the infinity norm of S_coarse^-1 S - I, was 0.026 at the reference die, 0.015 at drift_a and 0.013 at drift_b, with entries at most 4.7e-3 off.

Domain corners
~~~~~~~~~~~~~~

Every ring oscillates at the eight corners of the domain, at the reference die's steps.

==========  ==========  =======  ============  ============  ============
dVthp mV    dVthn mV    dL nm    STD MHz       PPASS_I MHz   NPASS_I MHz
==========  ==========  =======  ============  ============  ============
-65         -65         -12      1132.254      241.967       511.935
-65         -65         +12      1010.144      85.736        427.075
-65         +65         -12      1035.034      208.910       227.337
-65         +65         +12      919.970       75.560        187.807
+65         -65         -12      1027.073      97.950        477.124
+65         -65         +12      887.105       20.027        393.578
+65         +65         -12      940.270       84.970        209.998
+65         +65         +12      811.832       17.704        172.734
==========  ==========  =======  ============  ============  ============

Recoveries
~~~~~~~~~~

A step is one estimate taken, and the estimates count every one simulated, the halved ones included.

=============================  =====  =========  ===============================  ===============================  =========================================
Chip                           Steps  Estimates  Recovered (mV, mV, nm)           Error (mV, mV, nm)               Stopped
=============================  =====  =========  ===============================  ===============================  =========================================
tt (0, 0, 0)                   0      0          (0, 0, 0)                        (0, 0, 0)                        mismatch below target
drift_a (+45, -35, +7)         4      4          (+45.0000, -35.0000, +7.0000)    below 1e-4 in each               mismatch below target
drift_b (-40, +50, -8)         5      6          (-40.0056, +49.9995, -7.9993)    (-0.0056, -0.0005, +0.0007)      mismatch below target
drift_a, frequencies +1 %      3      3          (+55.0544, -34.7039, +4.3114)    (+10.0544, +0.2961, -2.6886)     mismatch below target
drift_b, frequencies +1 %      4      11         (-65.0000, +46.5573, -5.0323)    (-25.0000, -3.4427, +2.9677)     the correction grew at every length
(+20, +20, -6)                 3      3          (-8.6672, +15.9387, -1.6004)     (-28.6672, -4.0613, +4.3996)     mismatch below target
drift_a, 17-stage chip         3      20         (+27.6123, -3.5470, -3.8561)     (-17.3877, +31.4530, -10.8561)   the correction grew at every length
=============================  =====  =========  ===============================  ===============================  =========================================

At drift_b the first step from the reference die would take dVthp below -65 mV, so it is clamped. The second ends on the edge at (-65, +47.67, -4.93), in the valley where PPASS_I trades dVthp against dL, and det S changes sign between these two estimates, from -6.8e-8 to +3.2e-8. The full third step overshoots to dL = -12 nm and fails the test, and its half at (-39.36, +50.52, -8.47) is taken, although its largest mismatch of 2.3e-2 is three times that of the estimate before it. Under the plan's rule, which stops at the first step that grows the mismatch, the first ring report, made before the rule changed and committed in 853d43d, ended drift_b at (-65, +47.7, -4.9).

The +1 % case of Section IV-C moves the drift_a estimate by 10 mV in dVthp and 2.7 nm in dL, where the paper found its estimates close to the target. At drift_b the correction for the frequencies 1 % high keeps pointing past dVthp = -65 mV, and the estimate stays on that edge.

The chip at (+20, +20, -6) shows a limit of the three rings on this kit rather than of the estimator. The estimator ends at (-8.67, +15.94, -1.60) with a mismatch of 1.0e-6, a different die whose three frequencies agree with the chip's. The STD frequency is not monotonic in dL, because the hd pMOS current turns over near dL = -3 nm, and two dies on either side of the turn can give the same three frequencies. A die with negative dL can therefore not be told from its twin by these rings, however the estimator runs.

The 17-stage chip runs about 12 % faster in every ring than the 19-stage chip at the same die, close to 19/17. Its frequencies match no die of the 19-stage model, and the estimate ends 31 mV off in dVthn.

Mismatch and stage count
~~~~~~~~~~~~~~~~~~~~~~~~

========  ===================  =============  ================================
Ring      Mean of 30 samples   Sigma / mean   Estimation sigma at 19 stages
========  ===================  =============  ================================
STD       991.508 MHz          0.840 %        26.663 mV in dVthp
PPASS_I   69.120 MHz           2.288 %        5.776 mV in dVthn
NPASS_I   308.464 MHz          2.765 %        5.038 nm in dL
========  ===================  =============  ================================

An operating point of the kit's own hd-size devices at the same 30 seeds gives a delvto sigma of 12.200 mV on the pMOS and 38.517 mV on the nMOS. With each of the STD ring's devices drawing its own threshold, these and S predict an STD sigma of 0.677 %, against 0.840 % from the ring samples, a ratio of 1.24. Thirty samples leave each sigma about 13 % uncertain, and the rest is what the linear model leaves out. Were the thresholds drawn once for the whole ring, the STD sigma would be 4.4 times larger.

The estimation sigmas follow from equation (8) with z = S^-1 at the reference die and all three ring sigmas, so each belongs to a parameter, not to the ring in its row. For an estimation sigma of 2 mV the rings need 3377 stages for dVthp and 158 for dVthn, against the paper's 171 (Section V-E). The ring sigmas lie below the within-die variation that the paper measured (1.42, 2.84 and 3.78 %, its Table III). The stage count is larger because these rings separate dVthp from dL poorly. The dVthp row of z = S^-1 weighs the STD ring by 2898 mV per unit of ln f, so the STD sigma alone gives 24 mV.

Bench runs
~~~~~~~~~~

Run: ``signoff sim signoff/icon_drift.toml rings`` on commit 4f1fcff with ``taskset -c 0-5``, and the same in two copies of the tree with one fault patch applied in each, all three at once beside the report run of commit 4f1fcff.

=============================  ========  ===========================================  ======  ========
Tree                           Corner    Printed errors (mV, mV, nm)                  Runs    CPU s
=============================  ========  ===========================================  ======  ========
as committed                   tt        0, 0, 0                                      12      59.3
as committed                   drift_a   1.7e-5, 2.6e-7, 1.7e-6                       81      403.6
as committed                   drift_b   5.6e-3, 5.4e-4, 7.5e-4                       106     391.2
dl_micrometre_as_nanometre     drift_a   5.4e-4, 1.4e-4, 6.993                        66      276.5
dl_micrometre_as_nanometre     drift_b   1.6e-4, 4.8e-6, 7.992                        100     435.9
swap_kp_kn                     drift_a   45, 35, 7                                    72      310.6
swap_kp_kn                     drift_b   40, 50, 8                                    76      395.1
=============================  ========  ===========================================  ======  ========

The CPU is that of the ngspice runs, from the bench's own report. Both faults give 0, 0, 0 at tt, whose shift is nil. The length fault puts the chip at a dL of 0.007 nm at drift_a and -0.008 nm at drift_b, which the rings recover, so the recovered dL misses the corner's by nearly the whole of it. With the swap, the first step at either drift corner fails the test at every length, and the estimate stays at the reference die. PPASS_I takes most of the CPU at every corner, because its step serves both the reference die and the chip and its period is long. At drift_b the check at the chip halves the PPASS_I step to 2.245 ps, since that ring runs twice as fast there.

Base corners
------------

Both base corners are built in the kit's ngspice mode, each of all seven cells, with their Liberty samples and CI samples, ss on the whole length domain and ff on -7 to +12 nm. At ss a21oi_2 and nor2_4 miss the bound at a probe die and are left out of every ss Liberty, and the other cells stand within the bound but not all within the 0.6 the base is to meet, since the field does not follow the bend near the short face (design review E1, row ``phase2:ss_face_field`` of ``signoff/pending``). ``signoff/icon_drift_ssff.toml`` passes its arcs at all four corners and fails its timed paths at ss and ss_drift, where Yosys cannot map without those cells, so CI runs the probe dies of both bases and keeps that configuration out (row ``phase2:ssff_in_ci``).

Run: ``icon-drift refine-grid --base ff`` and for nor2_4 ``icon-drift refine-grid --base ss --reference-only``, one cell a command, on commit c37b06b in the kit's ngspice mode with the builds of both bases sharing the eight cores, and ``icon-drift refine-grid --base ss`` for the other six on commit cb86027, the commands in each grid file of ``models/grids/ss`` and ``models/grids/ff``. The grids start from the kit's index grid of each corner, 7 by 7 up to 5 ns and 0.219 pF at ss. Each midpoint is judged against the least bound over the 196 dies of the base's lattices, read from the base's surrogate then committed, which for ss was the build on the grids of the reference die.

=========  ===========  ===========  ======  ======  =====================================  ===========  ======  ======  =====================================
Cell       tt grid      ss grid      Runs    Rounds  Worst midpoint in the last round       ff grid      Runs    Rounds  Worst midpoint in the last round
=========  ===========  ===========  ======  ======  =====================================  ===========  ======  ======  =====================================
inv_1      17 by 21     32 by 34     4,237   5       0.42, A cell_fall                      21 by 22     1,783   4       0.39, A cell_fall
nand3_1    14 by 19     21 by 31     7,539   4       0.45, A cell_fall                      17 by 20     3,909   4       0.41, B cell_fall
nor2_4     18 by 23     20 by 29     4,486   4       0.49, B cell_fall                      22 by 23     3,914   4       0.43, B rise_transition
a21oi_2    17 by 24     26 by 38     19,205  5       0.44, B1 rise_transition               22 by 23     9,763   4       0.45, B1 rise_transition
mux2i_1    14 by 21     21 by 33     16,094  4       0.46, A0 fall_transition               15 by 23     7,930   3       0.46, A0 rise_transition
xor2_1     13 by 20     20 by 31     9,592   4       0.48, B cell_fall                      15 by 22     5,048   3       0.39, B cell_fall
o22ai_1    15 by 21     22 by 33     33,680  4       0.41, B2 cell_fall                     17 by 24     18,804  4       0.47, B2 cell_fall
=========  ===========  ===========  ======  ======  =====================================  ===========  ======  ======  =====================================

The worst midpoint is given as a share of the bound. The served dies grow each grid well past the one its reference die alone gives, since the slow inputs and light loads of the ss grid hold delays that pass through zero at some die. Six ss grids hold 4,766 points in all, 2.12 times those refined at the ss reference die alone, and the ff grids 1.30 to 1.43 times the 238 to 360 points a cell of the first ff build's. nor2_4 keeps its ss grid of the reference die. Built on its grid judged at the served dies, 31 by 39, it missed (+65, -65, -10.5) in B cell_fall by 1.243 of the bound against 1.087, more than a tenth worse, so that build is left out. The tt grids are those of section Refined grids.

The kit's ngspice mode
~~~~~~~~~~~~~~~~~~~~~~

Every run starts with the kit's ngspice initialisation (``method.rst``, section Simulation engine). At ff_drift, with inv_1's A falling at 142.5 ps into 199.1 fF, the rising output's delay is 1,534.3 ps in the kit's mode and 1,665.3 ps in ngspice's default mode, at 1/64 of the time scale (``tests/test_spinit.py``). At tt the two width bins that the hd pMOS lies between agree. On commit c37b06b the earlier tt surrogate's inv_1 at the five tt probe dies and the second simulation of every cell gave the same figures in both modes to the third digit, so the MIS sidecars and the rings, run in ngspice's default mode, stand as they were. The tt surrogate itself is now built in the kit's mode.

Domain of each base
~~~~~~~~~~~~~~~~~~~

Run: ``icon-drift check-kit --domain -o models/domains.txt`` (``make domains``) on commit c37b06b, in the kit's ngspice mode, the saturation current of the hd-size drift devices with gate and drain at the supply, at every whole nanometre of dL, on each base's section, temperature and supply. The file holds every point.

=====  ======  ==================  ==================  ==================  ============
Base   Device  At dL = 0           At -12 nm           At +12 nm           Domain
=====  ======  ==================  ==================  ==================  ============
tt     nMOS    296.15 µA           +7.63 %             -3.40 %             -12 to +12 nm
tt     pMOS    133.73 µA           -7.23 %             -4.49 %
ss     nMOS    172.93 µA           +2.55 %             -2.16 %             -12 to +12 nm
ss     pMOS    84.93 µA            +9.51 %             -8.68 %
ff     nMOS    457.39 µA           +10.73 %            -6.02 %             -7 to +12 nm
ff     pMOS    164.04 µA           -64.28 %            +6.75 %
=====  ======  ==================  ==================  ==================  ============

At ff the pMOS carries 129.24 µA at -7 nm, 21.21 % less than at 0, and 119.64 µA at -8 nm, 27.07 % less, so the 25 % rule ends the ff domain at -7 nm. The pMOS at ss moves monotonically over the whole interval and does not turn over as it does at tt. The tt section of the file is the same to the last digit as in ngspice's default mode, since the two width bins that the hd pMOS lies between give it the same current at tt.

The kit check simulates no length outside its corner's base domain, and its figures at the base corners are those of the sign-off run below, where ss_drift repeats ss and ff_drift repeats ff, since the check sets its own shifts. tt's figures are in section Sign-off.

Leakage operating points
~~~~~~~~~~~~~~~~~~~~~~~~

Run: one-off libngspice sessions of ``icon_drift/testbench.py``'s leakage bench on commit e823124, in ngspice's default mode, inv_1 and nand3_1 at zero shift at every base, at ngspice's default gmin of 1e-12 S (before) and at 1e-18 S (now). The kit's values from its Liberty of each corner are given for the order of the states only. The figures are in fW.

==========================  ==================  ==================  ==================
State                       tt before, now      ss before, now      ff before, now
==========================  ==================  ==================  ==================
inv_1 !A                    3,462, 221.8        7,083, 4,523        3,828, 25.67
inv_1 A                     5,965, 2,725        3,693, 1,133        13,698, 9,896
nand3_1 !A&!B&!C            3,358, 55.86        3,156, 356.9        3,828, 24.52
nand3_1 A&!B&!C             8,448, 91.88        7,484, 637.8        9,701, 62.05
nand3_1 A&B&C               17,894, 8,174       11,078, 3,398       41,095, 29,688
==========================  ==================  ==================  ==================

At ff inv_1 now keeps the kit's order, A high over A low by 386 times against the kit's 364, where gmin had made it 3.6. nand3_1's two lowest states at ff lie 0.02 fW apart, below the operating point's resolution of 0.0135 fW at 1.95 V, and two of its middle states stand in the opposite order to the kit's, a difference of the devices, not of gmin. At ss inv_1's two states stand in the opposite order to the kit's before and after, and the kit's ss values are 100 to 2,000 times these. A 20 mV rise of dVthn lowers inv_1's A-low state at ff from 25.67 to 22.79 fW, 11 %, where it moved 0.07 % at the old gmin. With A high the state is set by the off pMOS's gate-induced leakage, 5.06 pA against 0.04 fA below threshold, so dVthp moves it by parts per million.

The committed tt surrogate's leakage was measured again on its own design (``icon-drift refit-leakage --surrogate build/surrogate_tt_checks.npz --processes 2`` on commit 4b8464d, 1,550 runs, its tables untouched). The ss and ff builds measured their leakage at 1e-18 S from the start. The sign-off arcs check compares each leakage state with ngspice at its configured gmin and at 1e-15 S, and with the tt leakage measured again it passed all 942 items at tt, drift_a and drift_b (section Sign-off).

Fidelity at the build's own shifts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``icon-drift fidelity --base ss --surrogate build/surrogate_ss_before.npz --cells inv_1 nand3_1 nor2_4 --shift dvthp=65mV,dvthn=-65mV,dl=-12nm`` on commit bcd7263 with a copy of the first ss build's surrogate (commit 29b78e9), ``models/reports/fidelity_ss_first_build.txt``. It simulates the whole grid of the basis shift next to that build's probe-die miss again at each family's own step, which repeats the build's runs to the bit.

===================  ==================================  ==============================================
Family               At its basis shift (+65, -65, -12)  At the probe die (+65, -65, -10.5), cell worst
===================  ==================================  ==============================================
inv_1 A              0.033                               1.110
nand3_1 A, B, C      0.058, 0.048, 0.098                 0.673
nor2_4 A, B          0.046, 0.056                        1.286
===================  ==================================  ==============================================

The first build fitted its own data there, so its miss lay between the basis shift and the outer check level (``method.rst``, section Fidelity at the build's own shifts).

The tt build judges the same face checks after every fit of every family. In the first fits eleven of them missed half the bound in five families, at most 0.562 (mux2i_1 A0 state 1 at (+48.75, -48.75, +10.5)), a worse check elsewhere took each addition, and after the additions every face check stays within 0.483 (a21oi_2 B1 state 0 at (+48.75, +48.75, +10.5)). Its whole grids, as recorded (``icon-drift fidelity --recorded``, ``models/reports/fidelity_tt.txt``), are in section Table basis.

The ss build
~~~~~~~~~~~~

Run: ``icon-drift library --base ss --cells CELL --processes N -o build/parts/ss/CELL.npz`` for each cell as its grid was written, on commit cb86027 in the kit's ngspice mode with two to five workers a cell, then ``icon-drift merge`` of the seven parts into ``models/surrogate_ss.npz``. nor2_4's part is its build on the grid of the reference die, from commit c37b06b, as the grids above say. ``make library-ss`` runs the same steps one cell after another. The seconds are each family's own and say more about the load than about the cell.

=======  ========  ========  =======  ==============  =========  =================================  =================================  =======
Cell     Families  Grid      Runs     Runs per point  Additions  Worst final check                  Worst whole grid                   Seconds
=======  ========  ========  =======  ==============  =========  =================================  =================================  =======
inv_1    1         32 by 34  13,968   12.84           2          0.456, A cell_fall                 0.674, A cell_fall                 463
nand3_1  3         21 by 31  26,155   13.39           4          0.409, B cell_fall                 0.810, C cell_fall                 1,092
nor2_4   2         20 by 29  16,443   14.18           4          0.407, B cell_fall                 0.740, A cell_fall                 5,779
a21oi_2  5         26 by 38  64,773   13.11           8          0.484, A1 cell_fall                0.685, B1 state 1 cell_fall        6,551
o22ai_1  12        22 by 33  108,034  12.40           13         0.487, B2 cell_fall                0.629, B2 state 2 cell_fall        4,268
mux2i_1  6         21 by 33  51,499   12.39           5          0.476, A0 cell_fall                0.603, A1 cell_fall                6,955
xor2_1   4         20 by 31  29,990   12.09           3          0.472, B cell_fall                 0.588, B cell_fall                 6,396
Library  33                  310,862  12.69           39         0.487                              0.810                              31,504
=======  ========  ========  =======  ==============  =========  =================================  =================================  =======

The ss library took 12.69 runs per table point and side state against the budget of 16, and no cell more than 14.18 (nor2_4) against 20, with 312,904 runs in all when the step tests and leakage are counted. The first validation shift of each family gave 0.073 to 0.294 of the bound, and nine validation grids joined the basis. In the first fit of each family 29 of the 33 missed half the bound at a check, the worst a21oi_2 B1 state 2 at 1.070, and 37 of the 39 additions went to the face level, the other two to nand3_1 C at -3 and +9 nm. Every final check meets half the bound. At the whole grids the build simulated, 20 of the 33 families miss half the bound at one or more of them, nand3_1 C worst at 0.810 at the basis corner (-65, -65, -12). Of those 25 grids 21 lie at a face addition at -10.5 nm, three at a basis corner at -12 nm and one at nand3_1 C's addition at +9 nm (``icon-drift fidelity --base ss --recorded``, ``models/reports/fidelity_ss.txt``). None passes the bound, so no cell is left out by its build.

The ff build
~~~~~~~~~~~~

Run: ``icon-drift library --base ff --cells CELL --processes N -o build/parts/ff/CELL.npz`` for each cell as its grid was written, on commit c37b06b in the kit's ngspice mode with two or three workers a cell while the ss build shared the machine, then ``icon-drift merge`` into ``models/surrogate_ff.npz``. The design is ``models/design_ff.txt`` on the lattice of the -7 nm floor, and the basis corners lie at -7 and +12 nm.

=======  ========  ========  =======  ==============  =========  =================================  =================================  =======
Cell     Families  Grid      Runs     Runs per point  Additions  Worst final check                  Worst whole grid                   Seconds
=======  ========  ========  =======  ==============  =========  =================================  =================================  =======
inv_1    1         21 by 22  5,392    11.67           0          0.406, A cell_fall                 0.230, A cell_fall                 167
nand3_1  3         17 by 20  12,456   12.21           0          0.411, A cell_fall                 0.276, A cell_fall                 504
nor2_4   2         22 by 23  11,604   11.47           0          0.400, A cell_fall                 0.178, A cell_fall                 5,562
a21oi_2  5         22 by 23  29,240   11.56           0          0.457, B1 state 2 cell_fall        0.321, B1 state 2 cell_fall        5,877
o22ai_1  12        17 by 24  58,224   11.89           0          0.434, B1 state 2 cell_fall        0.233, B1 state 1 cell_fall        7,030
mux2i_1  6         15 by 23  25,272   12.21           0          0.464, A0 state 1 cell_fall        0.276, A0 state 1 cell_fall        4,159
xor2_1   4         15 by 22  16,228   12.29           0          0.419, B cell_fall                 0.227, B cell_fall                 2,387
Library  33                  158,416  11.90           0          0.464                              0.321                              25,687
=======  ========  ========  =======  ==============  =========  =================================  =================================  =======

The ff library took 11.90 runs per table point and side state, and no cell more than 12.29 (xor2_1), with 160,518 runs in all when the step tests and leakage are counted. The first validation shift of each family gave 0.043 to 0.235 of the bound and none joined the basis. No first fit missed half the bound at a check, so no family made an addition, and every whole grid stays within 0.321 of the bound (``icon-drift fidelity --base ff --recorded``, ``models/reports/fidelity_ff.txt``).

The committed samples are ``models/samples/ss.lib``, ``ss_drift.lib``, ``ff.lib`` and ``ff_drift.lib`` (``icon-drift corners --base ss`` and ``--base ff``), and ``models/samples/kit_points_ssff/`` from the CI samples, inv_1 and nand3_1 retrained at the kit's index points of each base on its committed basis (``make sample-ss`` and ``make sample-ff``).

Probe dies of the base corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``icon-drift probe --base BASE --surrogate build/parts/BASE/CELL.npz --record --processes N --report models/reports/probes_BASE/CELL.txt`` for each cell's part as its build ended, in the kit's ngspice mode on commit c37b06b for ff and ss nor2_4 and on commit cb86027 for the other ss cells, every point of every delay and slew table at the five probe dies of the base, each timing group against its own side state, while the builds shared the machine. At ff the dies are tt's with every negative dL times 7/12. ``make library-ss`` and ``make library-ff`` run the same per cell on the merged surrogate. ss mux2i_1 was judged again by ``icon-drift probe --base ss --cells sky130_fd_sc_hd__mux2i_1 --record --processes 3`` on the merged surrogate, on commit f2de262 with the comparison step that settles at the points nearest zero (``method.rst``, section Time step), and its row is that run's. The other rows here and in section Probe dies were judged with the step of the grid's corners alone and are not run again. The tables give each cell's worst ratio per die.

=========  =================  =================  =================  =============  =============  ===============================
Cell       (+65, +65, -10.5)  (-65, +65, -4.5)   (+65, -65, -10.5)  (0, -65, +6)   (0, -40, +9)   Worst group and table
=========  =================  =================  =================  =============  =============  ===============================
inv_1      0.301              0.241              0.962              0.182          0.486          A, cell_fall
nand3_1    0.124              0.192              0.673              0.217          0.415          A, cell_fall
nor2_4     0.281              0.206              1.140              0.386          0.626          A, cell_fall
a21oi_2    0.286              0.172              1.182              0.275          0.399          B1 when A1&!A2, cell_fall
o22ai_1    0.167              0.196              0.993              0.252          0.620          B2 when !A1&A2&!B1, cell_fall
mux2i_1    0.178              0.161              0.930              0.235          0.386          A0 when A1&!S, cell_fall
xor2_1     0.094              0.184              0.942              0.160          0.321          A positive_unate, cell_rise
=========  =================  =================  =================  =============  =============  ===============================

=========  ==================  ==================  ==================  =============  =============  =================================
Cell       (+65, +65, -6.125)  (-65, +65, -2.625)  (+65, -65, -6.125)  (0, -65, +6)   (0, -40, +9)   Worst group and table
=========  ==================  ==================  ==================  =============  =============  =================================
inv_1      0.179               0.198               0.090               0.085          0.147          A, rise_transition
nand3_1    0.221               0.159               0.099               0.071          0.135          B, cell_fall
nor2_4     0.141               0.391               0.109               0.149          0.223          B, rise_transition
a21oi_2    0.165               0.325               0.101               0.227          0.213          B1 when A1&!A2, cell_fall
o22ai_1    0.161               0.447               0.107               0.188          0.299          B2 when !A1&A2&!B1, rise_transition
mux2i_1    0.228               0.437               0.091               0.099          0.204          A1 when A0&S, cell_fall
xor2_1     0.168               0.217               0.209               0.133          0.231          B positive_unate, cell_rise
=========  ==================  ==================  ==================  =============  =============  =================================

At ss two cells miss the bound at (+65, -65, -10.5) in cell_fall, nor2_4 in both its arcs (A 1.140, B 1.087) and a21oi_2 in A1 (1.051) and its three B1 groups (1.182, 1.054 and 1.018), so both are left out of every ss Liberty and stand in ``signoff/pending`` by name with those errors. Without a21oi_2 and nor2_4 Yosys cannot map ``synth/map.tcl`` with ``ss.lib`` or ``ss_drift.lib``, where ABC stops with "Could not match both phases of AIG node", while ``ff.lib`` and ``tt.lib`` map (``yosys -c synth/map.tcl`` on each committed sample), so the timed paths at ss and ss_drift fail. The other five stay within the bound, and inv_1, nand3_1, o22ai_1, mux2i_1 and xor2_1 stand past 0.6 at the same die, against the 0.6 the base is to meet (row ``phase2:ss_face_field``). The first ss build missed the bound at (+65, -65, -10.5) in 13 timing groups of six cells, nor2_4 A worst at 1.286 (``models/reports/probes_ss_first_build.txt``). At ff every cell stays within 0.447 of the bound at every die, o22ai_1 worst at (-65, +65, -2.625).

The path gap at ss
~~~~~~~~~~~~~~~~~~

Run: ``signoff sim signoff/icon_drift_ssff.toml paths --corner ss`` on the first ss build's Liberty (commit 29b78e9), which repeated 9.86 %, 1,186.0 ps in OpenSTA against 1,079.6 ps in ngspice, and one-off path decks written from the bench's own deck in which the first stage's load is lumped, the held input is tied low, or each fanout pin's charge is measured through a 0 V source. The first stage is inv_1 rising at a 100 ps input into 11.27 fF, which OpenSTA sums from nor2_4 B (8.02 fF) and xor2_1 B (3.25 fF).

=======================================================  ========================  ==========
Deck                                                     First stage in ngspice    Share
=======================================================  ========================  ==========
the table in OpenSTA, bilinear at 100 ps and 11.27 fF    179.1 ps
inv_1 alone into 11.27 fF in the characterisation bench  179.1 ps                  0 ps
the path deck with 11.27 fF lumped on the net            179.2 ps                  0 ps
the path deck with the nor2_4's A tied low               174.9 ps                  4.2 ps
the path deck as the bench runs it                       145.7 ps                  29.2 ps
=======================================================  ========================  ==========

Every vector that sensitises the path holds the nor2_4's A high, since the path runs through xor2_1 B with a[1] low and the nor2_4's A is a[1] inverted. Its output then never moves and its B pin draws 5.12 fF through the edge, where the Liberty gives 8.02 fF, the figure measured with A low and the output switching (8.020 fF rise and 8.019 fF fall in ngspice at 100 C and 1.6 V). The other 4.2 ps is the share of the pins' charge that arrives after the net's 50 % point. The bench, its ramp, its supply, temperature and models and OpenSTA's interpolation each account for nothing. A Liberty pin capacitance holds one figure per edge, and a capacitance range does not help, since OpenSTA takes its upper end on a max path (1,186.0 ps with the range set to 5.063 to 8.020 fF). Given the held pin at 5.12 fF in a trial copy of the library, OpenSTA gives 149.3 ps for the stage and 1,146.2 ps, 6.17 %, for the path. Nothing of the project is changed, and the bound is not. The path's last stage, mux2i_1 A1 rising into 5 fF, is 214.6 ps in OpenSTA against 173.1 ps, because OpenSTA takes the slowest of the A1 groups (when A0&S) where the vector holds A0 low, whose group gives 188.5 ps.

Sign-off of the base corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``make signoff-ssff``, which writes the corner libraries and the CI samples of both bases before ``signoff run signoff/icon_drift_ssff.toml``, on commit f2de262 with mux2i_1 judged again at the ss probe dies in the work tree, outside CI. It ended SIGNOFF FAIL on timed_paths at ss and ss_drift, where Yosys cannot map with a Liberty that lacks a21oi_2 and nor2_4, and CI therefore does not run this configuration (row ``phase2:ssff_in_ci`` of ``signoff/pending``).

==============  ======================================================================
Check           Result
==============  ======================================================================
lock            2 of 2
rebuilt         4 of 4, the CI samples of both bases equal the committed kit-point
                Liberty
liberty         88 of 92 items, OpenSTA with no warning and Yosys. The four open items
                are a21oi_2 and nor2_4 absent at ss and ss_drift, each a row of
                ``signoff/pending``
logic           24 of 24
reference       19.78 % at ss over 73,564 entries and 11.21 % at ff over 53,240
                (limit 25 %, plain netlists)
arcs            1,116 of 1,116 items at the four corners
kit_delvto      3.2e-8 mV at ss and ss_drift, 1.5e-11 mV at ff and ff_drift
kit_xl          1.2e-12 % at ss and ss_drift, 9.9e-13 % at ff and ff_drift
corner_shift    1.2e-8 mV at ss_drift, 1.5e-12 mV at ff_drift
unseen_tables   0.353 at ss_drift and 0.218 at ff_drift, the held-out shifts, and
                9.0e-5 and 7.1e-5 at ss and ff, where the reference die is compared
                with itself
timed_paths     7.42 % at ff and 6.53 % at ff_drift (limit 10 %). At ss and ss_drift
                Yosys stops, ABC reporting "Could not match both phases of AIG node",
                and the check gives no value
==============  ======================================================================

The arcs check passes at ff_drift too, where it failed 44 rising-output items of the default mode's ff build by +5.1 to +9.3 % (``tests/test_spinit.py`` holds its worst point, inv_1). The median against the kit's tables per cell and table type is ``icon-drift reference-table --configuration icon_drift_ssff --corner ss --corner ff`` on that run's entries. The overall figure equals the command's own at both corners.

==========  =========  =========  =========  =========  ======
Cell at ss  cell_rise  cell_fall  rise_tr.   fall_tr.      All
==========  =========  =========  =========  =========  ======
inv_1           20.86      37.18       9.15      13.97   18.14
nand3_1          8.03      37.33      15.13      21.74   19.23
o22ai_1          9.27      41.13      12.21      21.16   19.29
mux2i_1         13.63      35.62      12.42      19.56   19.22
xor2_1          21.06      26.33      18.30      25.24   23.47
==========  =========  =========  =========  =========  ======

==========  =========  =========  =========  =========  ======
Cell at ff  cell_rise  cell_fall  rise_tr.   fall_tr.      All
==========  =========  =========  =========  =========  ======
a21oi_2          8.97      34.14       7.48       5.03    9.31
inv_1           24.56      11.89      22.12       3.44   14.64
mux2i_1         11.31      11.86      10.41       9.49   10.59
nand3_1          9.55      20.17      11.24       8.36   11.61
nor2_4           4.29      30.76       2.52       8.81    7.17
o22ai_1          8.60      27.88      18.00       8.26   12.85
xor2_1          12.51       9.72      13.75       9.95   11.43
==========  =========  =========  =========  =========  ======
Sign-off
--------

Run: ``make signoff`` on commit a870f94 with the rebuilt tt surrogate and its grids in the work tree, which judged the corner libraries of all seven cells written from that surrogate and the CI sample rebuilt in the same run. It ended SIGNOFF PASS, and the CI run below repeats it on the commit. No row of ``signoff/pending`` is a check of this configuration.

==========================  =========================================================
Check                       Result
==========================  =========================================================
lock                        2 of 2, both locked limits unchanged
liberty                     75 of 75 items pass at tt, drift_a and drift_b
logic                       21 of 21, seven cells at three corners
arcs                        942 of 942 items pass, delay and slew at a grid point and
                            between points, capacitance, leakage and energy
reference                   median error against the kit's tt tables 10.23 % over
                            42,428 entries, nor2_4 furthest at 12.4 % (limit 25 %,
                            plain netlists, ``icon-drift reference-table
                            --configuration icon_drift --corner tt``)
rebuilt                     3 of 3, the CI sample rebuilt on the committed basis
                            equals the committed kit-point Liberty
kit_delvto                  1e-9 mV
kit_xl                      6.3e-13 %
corner_shift                4.2e-10 mV worst, at drift_a
unseen_tables               0.257 worst, at drift_b
mis_playback                0.032 worst, at drift_b
timed_paths                 7.26 % worst, at drift_a
ring_dvthp                  4.9e-3 mV worst, at drift_b (limit 3 mV)
ring_dvthn                  4.5e-4 mV worst, at drift_b (limit 3 mV)
ring_dl                     6.5e-4 nm worst, at drift_b (limit 1 nm)
fault swap_kp_kn            caught by unseen_tables at 62.6 times the bound (drift_b)
fault swap_kp_kn_rings      caught by ring_dvthp, 45 mV at drift_a
fault                       caught by ring_dl, 7.99 nm at drift_b
dl_micrometre_as_nanometre
fault nand3_skew_sign       caught by mis_playback at 4.46 to 5.14 times the bound,
                            5.14 at drift_a
==========================  =========================================================

The swap fault, planted in the Gauss path sum, fails unseen_tables on a value with the fields of the table basis as it did with the per-point fields.

The ring rows simulate on the shifted-length wrappers, whereas section Ring oscillators reports the runs on the earlier ones. A Liberty of all seven cells for a new die from the committed surrogate took 0.63 s and 0.83 s in two runs on one core each (``make benchmark CORE=5`` and ``CORE=4`` on commit da6e984, while a CI run held cores 6 and 7), against the budget of 10 s.

Continuous integration
----------------------

Run: ``HOME=$(mktemp -d) bash .ci/run`` in a fresh clone of commit 21dcb7d beside the shared folder, on eight cores with nothing else running. It ended with SIGNOFF PASS and exit status 0 in 13.7 minutes.

===========  =========  =====================================================
Stage        Minutes    What it does
===========  =========  =====================================================
install      0.5        Debian packages where missing, the virtual environment
tests        1.2        ``make test``, 1,008 tests
misses       1.5        ``make misses``, the ring twin, inv_1 at the ss probe
                        die against 0.6 and xor2_1 at ss_drift between grid
                        points as strict expected failures
sample       0.4        the tt CI sample rebuilt at the kit's index points
energy       0.2        ``make energy``
corners      0.0        the tt corner libraries and MIS sidecars
probes       0.6        ``make probes``, the tt probe dies
signoff      7.3        ``signoff run signoff/icon_drift.toml``
ssff-probes  2.0        ``make probes-ssff``, the probe dies of ss and ff over
                        inv_1 and nand3_1, worst 0.916 at ss and 0.221 at ff on commit 21dcb7d
Total        13.7       against the plan's 60 minutes on eight cores
===========  =========  =====================================================

The ssff configuration is not a stage, since its timed paths fail at ss and ss_drift (section Base corners). Run outside CI on commit 0fc6707, its checks took 188 s together, with the corner libraries and CI samples made beforehand. No run on two cores was made this time, so the plan's 100 minutes on two cores is not measured with the base corners.

The run below, on two cores, is the earlier one of the tt configuration alone.

Run: ``HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`` in a fresh clone of commit 06d60ca beside the shared folder, held to two cores of the 8-core machine while a build kept the other six busy. It ended with SIGNOFF PASS and exit status 0.

===========  =========  =====================================================
Stage        Minutes    What it does
===========  =========  =====================================================
install      0.8        Debian packages where missing, the virtual environment
tests        1.8        ``make test``, 770 tests
misses       2.9        ``make misses``, the ring twin as a strict expected
                        failure
sample       2.8        inv_1 and nand3_1 rebuilt at the kit's index points on
                        the committed basis shifts, validation grids, fit shifts
                        and steps
energy       1.5        ``make energy``, worst 0.066 of the energy bound
                        (nand3_1 C rise_power at tt)
corners      0.1        the corner libraries of all seven cells and the MIS
                        sidecars from the committed surrogates
probes       3.6        ``make probes``, five dies, worst 0.422 of the bound
signoff      29.0       ``signoff run signoff/icon_drift.toml``, of which the
                        four faults took 15.1 minutes
Total        42.5       against the budget of 45 minutes on two cores
===========  =========  =====================================================

The same CI on commit 30b2e9f, before the testbench moved its sources by ``alter``, took 48.0 minutes on the same two cores (sample 4.4, probes 6.1, sign-off 31.0), and on commit da506ab, before the conditional groups, 48.5. On eight cores with nothing else running, commit 65dbc31 took 21.3 minutes.
