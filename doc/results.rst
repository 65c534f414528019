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

Refined grids
-------------

Run: ``icon-drift refine-grid`` for each cell, recorded with its command in ``models/grids/``. The worst midpoint is that of the last round, in which no midpoint missed half the bound.

===========  ==========  ===========  ======  =====================================  ====================
Cell         Kit grid    Refined      Runs    Worst midpoint after refinement        On the kit's grid
===========  ==========  ===========  ======  =====================================  ====================
inv_1        7 by 7      16 by 19     1159    0.33 of the bound, A cell_fall         3.29, A cell_fall
nand3_1      7 by 7      12 by 14     1899    0.40 of the bound, A cell_fall         1.68, A cell_fall
nor2_4       7 by 7      16 by 22     2710    0.39 of the bound, B rise_transition   3.02, B cell_fall
a21oi_2      7 by 7      14 by 20     5357    0.48 of the bound, B1 rise_transition  2.67, B1 cell_fall
mux2i_1      7 by 7      13 by 16     4738    0.39 of the bound, A0 fall_transition  1.82, A1 cell_fall
xor2_1       7 by 7      11 by 13     2172    0.41 of the bound, B cell_fall         1.32, B cell_fall
o22ai_1      7 by 7      13 by 18     10644   0.45 of the bound, B2 rise_transition  2.21, B2 cell_fall
===========  ==========  ===========  ======  =====================================  ====================

On the kit's grid the worst midpoint of every cell misses the bound at a slow input and a small load, where the delay passes through zero.

Sensitivity field
-----------------

Run: ``icon-drift library --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --processes 6 -o models/surrogate.npz``, the first step of ``make library`` with six workers, on the design that ``icon-drift design -o models/design.txt`` chose. It took 35,406 ngspice runs and 710.5 s. The command and every count below are stored in ``models/surrogate.npz``.

The design's 30 fit shifts hold all eight domain corners. Its matrix of terms has a condition number of 25.5 and a noise gain of 0.976 over both lattices (``models/design.txt``). Every family converged at a step fraction of 1/32 in 12 runs and none needed a retry. Leakage took 62 operating points for inv_1 and 248 for nand3_1.

=============  ==============  =========  ========================================  =====================
Arc            Runs per point  Additions  Worst check, of the bound                 Condition of the fit
=============  ==============  =========  ========================================  =====================
inv_1 A        44              1          0.441 at (+48.75, +48.75, +9), cell_fall  23.7
nand3_1 A      43              0          0.475 at (-48.75, -48.75, +9), cell_fall  25.5
nand3_1 B      43              0          0.338 at (-48.75, -48.75, +9), cell_fall  25.5
nand3_1 C      43              0          0.359 at (-48.75, -48.75, +9), cell_fall  25.5
=============  ==============  =========  ========================================  =====================

The inv_1 check at (-48.75, -48.75, +9) missed half the bound by 0.583 in cell_fall and joined the fit, and (-48.75, -16.25, -3) took its place as a check. Every table meets half the bound at its final checks, so no cell is left out.

The field against the first build's nine anchors, as the worst ratio over every point of the four delay and slew tables of each arc. The field's figures at the drift corners come from the study of the sign-off run below, those at the three corner probe dies and the two review dies from ``icon-drift probe``, and those at the first build's probe dies from ``icon-drift probe --processes 3`` with one ``--die`` for each of them and for the drift corners, which gave the same figures at the drift corners as the study. The nine-anchor figures come from the first build's own code and surrogate (commit 0bc6002) with its probe bench given the same dies. The first build's checks were the 26 lattice points, and it kept their worst ratio per cell, so its nand3_1 figure is the cell's.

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

The field's worst over these dies is 0.403 at (0, -40, +9), where the nine anchors gave 0.048 with an anchor at (0, -32.5, +6) close by. The nine anchors' worst is 0.802 at (-65, +65, -6), where the field gives 0.079. At these dies the field stays within 0.41 of the bound on a third of the runs. The plan's trial gave 0.38 of the bound at eight test dies of its own, so the project's runs bear out its figure to within a few hundredths, with one die here above it.

Two single points are kept as test cases of the field at 1.5 ns and 0.5 fF (``tests/test_review_cases.py``): the design review's O1 case, nand3_1 C cell_fall at (-60, +60, -10), and inv_1 A and nand3_1 C cell_fall at the two review dies.

mux2i_1
~~~~~~~

Run: ``icon-drift library --cells sky130_fd_sc_hd__mux2i_1 --processes 5 -o build/part_mux2i.npz`` in a clone of commit 9f0000a, 54,832 ngspice runs in 4,829.6 s while other builds shared the machine. ``icon-drift merge build/parts/inv_1_nand3_1.npz build/parts/mux2i_1.npz -o models/surrogate.npz`` then joined it with the inv_1 and nand3_1 part above into the committed surrogate, which records both parts.

===================  ==============  =========  ======================================  ========
Family               Runs per point  Additions  Worst final check, of the bound         Fraction
===================  ==============  =========  ======================================  ========
A0 state 0           44              1          0.396 at (+48.75, -48.75, +9)           1/32
A0 state 1           44              1          0.402 at (+48.75, +48.75, +9)           1/64
A1 state 0           44              1          0.396 at (+48.75, -48.75, +9)           1/32
A1 state 1           44              1          0.402 at (+48.75, +48.75, +9)           1/64
S negative_unate     43              0          0.348 at (-48.75, -48.75, +9)           1/32
S positive_unate     43              0          0.306 at (-48.75, -48.75, +9)           1/128
===================  ==============  =========  ======================================  ========

Each addition was the check at (-48.75, -48.75, +9), which A0 and A1 cell_fall missed by 0.52 to 0.54 of the bound. Every final check is cell_fall, or cell_rise for S positive_unate. The worst over every point of the four delay and slew tables, from ``icon-drift probe --corner drift_a --corner drift_b --processes 6 --report models/reports/study.txt`` (all three cells) and ``icon-drift probe --cells sky130_fd_sc_hd__mux2i_1 --processes 6 --report models/reports/probes_mux2i_1.txt``:

=======================  ======  ======  ==================  ==================
Die                      A0      A1      S positive_unate    S negative_unate
=======================  ======  ======  ==================  ==================
drift_a (+45, -35, +7)   0.090   0.090   0.088               0.096
drift_b (-40, +50, -8)   0.097   0.097   0.050               0.050
(+65, +65, -10.5)        0.092   0.092   0.048               0.075
(-65, +65, -4.5)         0.060   0.060   0.053               0.042
(+65, -65, -10.5)        0.312   0.311   0.187               0.214
(0, -65, +6)             0.131   0.132   0.018               0.058
(0, -40, +9)             0.294   0.294   0.254               0.292
=======================  ======  ======  ==================  ==================

The sign-off checks liberty, logic, arcs, reference and rebuilt pass with mux2i_1 in the library (``signoff run signoff/icon_drift.toml --only liberty,logic,arcs,reference,rebuilt``, 252 of 252 arcs items). The study bench of the sign-off run judges the CI sample's cells only, and ``make library`` writes the study of every cell to ``models/reports/study.txt``.

nor2_4
~~~~~~

Run: ``icon-drift library --cells sky130_fd_sc_hd__nor2_4 --processes 8 -o build/part_nor2_4.npz`` in a clone of commit b10fe2b, 31,144 ngspice runs in 2,761.7 s. ``icon-drift merge models/surrogate.npz build/parts/nor2_4.npz -o models/surrogate.npz`` added it to the committed surrogate, whose record of parts now lists the three builds.

==========  ==============  =========  ======================================  ========
Family      Runs per point  Additions  Worst final check, of the bound         Fraction
==========  ==============  =========  ======================================  ========
A           44              1          0.495 at (+48.75, +48.75, +9)           1/128
B           44              1          0.484 at (+48.75, +48.75, +9)           1/256
==========  ==============  =========  ======================================  ========

xor2_1
~~~~~~

Run: ``icon-drift library --cells sky130_fd_sc_hd__xor2_1 --processes 8 -o build/part_xor2_1.npz`` in the same clone, 24,935 ngspice runs in 1,356.6 s, merged into the committed surrogate as nor2_4 was.

==================  ==============  =========  ======================================  ========
Family              Runs per point  Additions  Worst final check, of the bound         Fraction
==================  ==============  =========  ======================================  ========
A negative_unate    43              0          0.343 at (-48.75, -48.75, +9)           1/32
A positive_unate    43              0          0.364 at (+48.75, -48.75, +9)           1/256
B negative_unate    44              1          0.384 at (+48.75, -48.75, +9)           1/32
B positive_unate    43              0          0.497 at (-48.75, -48.75, +9)           1/256
==================  ==============  =========  ======================================  ========

The addition of B negative_unate was the check at (-48.75, -48.75, +9), whose cell_fall missed by 0.52 of the bound.

a21oi_2
~~~~~~~

Run: ``icon-drift library --cells sky130_fd_sc_hd__a21oi_2 --processes 8 -o build/part_a21oi_2.npz`` in the same clone, 61,660 ngspice runs in 3,484.6 s, merged into the committed surrogate as nor2_4 was. B1 has three sensitising side states, A1 and A2 low, A1 low and A2 high, and A1 high and A2 low, each a family of its own.

==================  ==============  =========  ======================================  ========
Family              Runs per point  Additions  Worst final check, of the bound         Fraction
==================  ==============  =========  ======================================  ========
A1                  44              1          0.388 at (+48.75, -48.75, +9)           1/64
A2                  43              0          0.346 at (-48.75, -48.75, +9)           1/64
B1 state 0          44              1          0.471 at (+48.75, +48.75, +9)           1/128
B1 state 1          44              1          0.487 at (+48.75, +48.75, +9)           1/128
B1 state 2          44              1          0.466 at (+48.75, +48.75, +9)           1/128
==================  ==============  =========  ======================================  ========

Each addition was the check at (-48.75, -48.75, +9), whose cell_fall missed by 0.53 to 0.58 of the bound.

o22ai_1
~~~~~~~

Run: ``icon-drift library --cells sky130_fd_sc_hd__o22ai_1 --processes 6 -o build/part_o22ai_1.npz`` in the same clone, held to six cores with ``taskset -c 0-5`` and with the step allowed six halvings as in commit cb6ced2, 122,554 ngspice runs in 3,040.7 s, merged into the committed surrogate as nor2_4 was. Each input has three sensitising side states, the other input of its OR group low and the other group at 01, 10 or 11, each a family of its own. Every family converged at 1/32.

==================  ==============  =========  ======================================
Family              Runs per point  Additions  Worst final check, of the bound
==================  ==============  =========  ======================================
A1 state 0          43              0          0.364 at (-48.75, -48.75, +9)
A1 state 1          43              0          0.308 at (+48.75, -48.75, +9)
A1 state 2          43              0          0.397 at (-48.75, -48.75, +9)
A2 state 0          43              0          0.374 at (-48.75, -48.75, +9)
A2 state 1          43              0          0.372 at (-48.75, -48.75, +9)
A2 state 2          43              0          0.397 at (-48.75, -48.75, +9)
B1 state 0          44              1          0.388 at (+48.75, -48.75, +9)
B1 state 1          43              0          0.497 at (+48.75, -48.75, +9)
B1 state 2          44              1          0.414 at (+48.75, -48.75, +9)
B2 state 0          44              1          0.429 at (+48.75, +48.75, +9)
B2 state 1          44              1          0.399 at (+48.75, -48.75, +9)
B2 state 2          44              1          0.458 at (+48.75, +48.75, +9)
==================  ==============  =========  ======================================

Each addition was the check at (-48.75, -48.75, +9), whose cell_fall missed by 0.52 to 0.55 of the bound.

The committed surrogate now holds all seven cells from five builds, 330,531 ngspice runs in all. The refined grid of o22ai_1 came from ``icon-drift refine-grid sky130_fd_sc_hd__o22ai_1 --processes 8`` in the same clone.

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

Run: ``signoff run signoff/icon_drift.toml``, bench ``study``, every point of every delay and slew table of both cells at each corner, 808 points per table type, judged on the Liberty written from the committed surrogate.

==========  ===================  ===========================================
Corner      Worst, of the bound  Worst arc
==========  ===================  ===========================================
tt          0.0001               at the reference die itself
drift_a     0.122                nand3_1 A
drift_b     0.241                inv_1 A
==========  ===================  ===========================================

No table point misses at any corner. The text histograms and the PNG of each are in each corner's run folder (``build/signoff/icon_drift/spec/study/CORNER/``).

The cells fitted after the CI sample are studied by ``make library`` and, for this build, by ``icon-drift probe --cells sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__xor2_1 --corner drift_a --corner drift_b --processes 2 --report models/reports/study_nor2_4_a21oi_2_xor2_1.txt`` and the same command for o22ai_1 alone with five processes into ``models/reports/study_o22ai_1.txt``, every point of every delay and slew table at both drift corners. mux2i_1 is in ``models/reports/study.txt`` with the CI sample.

==========  ===========================  ===========================
Cell        drift_a, of the bound         drift_b, of the bound
==========  ===========================  ===========================
nor2_4      0.133, B rise_transition      0.257, B cell_fall
a21oi_2     0.110, B1 cell_fall           0.268, B1 cell_fall
xor2_1      0.158, B cell_rise            0.088, B cell_rise
o22ai_1     0.180, B1 cell_fall           0.078, B2 rise_transition
==========  ===========================  ===========================

A direct characterisation of one die takes 304 runs for inv_1 A and 168 for each nand3_1 arc. The field spent 13,388 and 7,236 runs on them, convergence included, which is 44 and 43 direct characterisations, and a new die costs none.

Timed paths
-----------

Run: ``signoff sim signoff/icon_drift.toml paths --corner CORNER`` for each corner, on the Liberty of all seven cells written from the committed surrogate by ``make corners``. Each corner maps ``synth/sum_select.v`` with its own Liberty. At drift_b the netlist holds 42 cells of all seven kinds.

=======  =========================================
Corner   Worst path error, OpenSTA against ngspice
=======  =========================================
tt       6.54 %
drift_a  6.79 %
drift_b  7.28 %
=======  =========================================

OpenSTA is slower than the transistor-level run on every path. Much of it is the input capacitance of a fanout gate whose output is held by its other input. The pin capacitance is taken while the cell's output switches, so it carries the Miller charge of the gate to drain overlap, which a gate whose output stays put does not draw. In a one-off ngspice deck at drift_b on the drift netlists of the sign-off run, which the project does not keep, an inv_1 driving a nor2_4 B input, whose A input held its output low, and an xor2_1 B input was 106.3 ps slow to rise against 131.5 ps with the 11.2 fF that the Liberty gives the two pins, and 130.6 ps with the nor2_4 output free to switch.

Sign-off
--------

Run: ``make signoff`` on commit da6e984 with ``taskset -c 0-5``, which writes the corner libraries of all seven cells from the committed surrogate, retrains the CI sample and runs ``signoff run signoff/icon_drift.toml``. It ended SIGNOFF OPEN, with only the three ring rows open, whose bench is not built.

==================  =========================================================
Check               Result
==================  =========================================================
liberty             75 of 75 items pass at tt, drift_a and drift_b
logic               21 of 21, seven cells at three corners
arcs                654 of 654 items pass, delay and slew at a grid point and
                    between points, capacitance, leakage and energy
reference           median error against the kit's tt tables 9.53 % over
                    18,768 entries (limit 25 %, plain netlists), nor2_4
                    furthest at 12.7 %
rebuilt             3 of 3, the CI sample equals the committed surrogate's
                    Liberty at the kit's index points
kit_delvto          1e-9 mV
kit_xl              0.170 %
corner_shift        4e-10 mV worst, at drift_a
unseen_tables       0.241 worst, at drift_b
mis_playback        0.030 worst, at drift_b
timed_paths         passes at all three corners (section Timed paths)
fault swap_kp_kn    caught by unseen_tables at 62.5 times the bound (drift_b)
fault               caught by mis_playback at 4.46 to 5.14 times the bound,
nand3_skew_sign     5.14 at drift_a
==================  =========================================================

A Liberty of all seven cells for a new die from the committed surrogate took 0.63 s and 0.83 s in two runs on one core each (``make benchmark CORE=5`` and ``CORE=4``, while the CI run below held cores 6 and 7), against the budget of 10 s.

Continuous integration
----------------------

Run: ``.ci/run`` in a fresh clone of commit da6e984 with ``env -i PATH=/usr/local/bin:/usr/bin:/bin`` and an empty HOME, held to two cores with ``taskset -c 6,7`` on the 8-core machine while other jobs used the other six. It ended with SIGNOFF OPEN and exit status 0.

===========  =========  =====================================================
Stage        Minutes    What it does
===========  =========  =====================================================
install      0.6        Debian packages where missing, the virtual environment
tests        0.9        ``make test``, 561 tests
sample       5.7        inv_1 and nand3_1 at the kit's index points on the
                        committed fit shifts and step fractions
corners      0.0        the corner libraries of all seven cells and the MIS
                        sidecars from the committed surrogates
probes       3.9        ``make probes``, five dies, worst 0.403 of the bound
signoff      6.6        ``signoff run signoff/icon_drift.toml``, both faults
Total        17.7       against the budget of 45 minutes
===========  =========  =====================================================

The same run took 24.4 minutes on commit 2d04c1c, with three cells and no paths bench. A machine with only two cores of its own was not tried.
