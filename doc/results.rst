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

Run: ``icon-drift refine-grid`` for each cell, recorded with its command in ``models/grids/``.

===========  ==========  ===========  ======  ===================================
Cell         Kit grid    Refined      Runs    Worst midpoint after refinement
===========  ==========  ===========  ======  ===================================
inv_1        7 by 7      16 by 19     1159    0.33 of the bound, A cell_fall
nand3_1      7 by 7      12 by 14     1899    0.40 of the bound, A cell_fall
===========  ==========  ===========  ======  ===================================

On the kit's grid the worst midpoint missed by 3.29 times the bound for inv_1 and 1.68 times for nand3_1, both A cell_fall at a slow input and a small load, where the delay passes through zero.

Surrogate
---------

Run: ``make library``, which ran ``icon-drift library --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 -o models/surrogate.npz`` in 2,114 s and 103,232 ngspice runs. The command and every count below are stored in ``models/surrogate.npz``.

Each anchor costs 3,040 runs for the inv_1 arc and 1,680 for each nand3_1 arc (ten design shifts on the full refined grid), plus 12 to 16 convergence runs per family and 80 operating points for leakage. The step fraction converged at 1/32 of the time scale in 29 families and at 1/64 in 7. No family needed a retry. The condition number of the ten-by-ten design matrix is 141.8 at the reference anchor and 132.7 to 141.8 at the others.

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

Every miss before the last anchor was inv_1 A cell_fall at a slow input and a small load. After nine anchors every check meets the bound. The worst is 0.978 at (-32.5, 0, +6), again inv_1 A cell_fall, so the build stopped at the cap of nine with checks still above half the bound. No cell is left out at the specification's corners. The check runs were 10,828 for inv_1 and about 6,100 for each nand3_1 arc.

The dies whose two thresholds move the same way, which the specification's corners do not include, are covered by the lattice checks at (±65, ±65, dL). Worst ratio to the bound over both cells, from the same build:

=====================  ==================  ==================
Check                  Reference anchor    Nine anchors
=====================  ==================  ==================
(+65, +65, +12)        7.27                0.29
(+65, +65, 0)          0.51                0.51
(+65, +65, -12)        5.44                0.57
(-65, -65, +12)        7.90                0.30
(-65, -65, 0)          1.25                0.63
(-65, -65, -12)        7.60                an anchor
=====================  ==================  ==================

The probe dies, where the anchors are sparsest (``icon-drift probe``, every point of every delay and slew table of both cells):

====================  ===================  ===============================
Die                   Worst, of the bound  Worst arc
====================  ===================  ===============================
(+65, +65, -6)        0.597                inv_1 A
(-65, +65, -6)        0.802                inv_1 A
====================  ===================  ===============================

Two single points are kept as test cases (``tests/test_review_cases.py``), simulated at 1.5 ns and 0.5 fF against the committed surrogate:

=============================  ================  ===========  ==========  ==========
Case                           Nearest anchor    Distance     Simulated   Predicted
=============================  ================  ===========  ==========  ==========
nand3_1 C at (-60, +60, -10)   (0, 0, -12)       1.32         118.79 ps   118.72 ps
nand3_1 C at (0, 0, +8)        (0, 0, +12)       0.33         20.16 ps    20.16 ps
inv_1 A at (0, 0, +8)          (0, 0, +12)       0.33         -70.98 ps   -70.99 ps
=============================  ================  ===========  ==========  ==========

Distances are in half-widths of the domain. The first is the case of design review row O1, the others that of row A1. The anchor added at (0, 0, +12) took (0, 0, +8) as one of its own design shifts, so the A1 case is no longer a hard one for this build, and the probe dies above take its place.

A one-anchor trial of the same method, before anchors were added (the CI sample of the time, with ``signoff sim signoff/icon_drift.toml study --corner drift_a``), missed at drift_a by 1.80 times the bound in inv_1 A cell_fall (20 points) and by up to 1.33 times in nand3_1 cell_fall (7 points).

Accuracy study
--------------

Run: ``signoff run signoff/icon_drift.toml``, bench ``study``, every point of every delay and slew table of both cells at each corner, 808 points per table type.

==========  ===================  ===========================================
Corner      Worst, of the bound  Worst arc
==========  ===================  ===========================================
tt          0.0001               at the reference anchor itself
drift_a     0.139                inv_1 A
drift_b     0.297                nand3_1 A
==========  ===================  ===========================================

No table point misses at any corner. The relative errors at drift_a and drift_b, as the study's text histograms count them (808 points per table type at each corner):

==============  ================  ================  ================  ================
Bin             cell_rise a, b    cell_fall a, b    rise_trans. a, b  fall_trans. a, b
==============  ================  ================  ================  ================
below -10 %     0, 0              0, 0              0, 0              0, 0
-10 to -5 %     0, 0              0, 0              0, 0              0, 0
-5 to -2.5 %    0, 0              1, 1              0, 0              0, 0
-2.5 to -1 %    0, 0              4, 1              0, 0              0, 1
-1 to 0 %       670, 527          294, 488          532, 569          300, 539
0 to 1 %        138, 281          509, 318          276, 239          508, 266
1 to 2.5 %      0, 0              0, 0              0, 0              0, 0
2.5 to 5 %      0, 0              0, 0              0, 0              0, 2
5 to 10 %       0, 0              0, 0              0, 0              0, 0
above 10 %      0, 0              0, 0              0, 0              0, 0
==============  ================  ================  ================  ================

At drift_b, 1,614 of the 1,616 delay points and 1,613 of the 1,616 slew points lie within 1 % of ngspice. The text histograms and the PNG of each are in each corner's run folder (``build/signoff/icon_drift/spec/study/CORNER/``).

Runs spent on each arc of the committed surrogate, from the same run's report:

============  ===============  ====================================
Arc           Surrogate runs   Direct characterisation at one die
============  ===============  ====================================
inv_1 A       38,316           304
nand3_1 A     21,328           168
nand3_1 B     21,336           168
nand3_1 C     21,352           168
============  ===============  ====================================

The surrogate's runs are its nine anchors and the checks, and the leakage operating points make up the rest of the 103,232. The 102,332 runs of these arcs equal about 127 direct characterisations of both cells, and a new die costs none.

Sign-off
--------

Run: ``signoff run signoff/icon_drift.toml``. It ended SIGNOFF OPEN with only the rows of parts not yet built open.

==================  =========================================================
Check               Result
==================  =========================================================
liberty             30 of 30 items pass at tt, drift_a and drift_b
logic               6 of 6
arcs                135 of 135 items pass, delay and slew at a grid point and
                    between points, capacitance, leakage and energy
reference           median error against the kit's tt tables 8.72 %
                    (limit 25 %, plain netlists)
rebuilt             3 of 3: the CI sample retrained from scratch equals the
                    committed reference anchor's Liberty
kit_delvto          1e-9 mV
kit_xl              0.170 %
corner_shift        4e-10 mV worst, at drift_a
unseen_tables       0.297 worst, at drift_b
fault swap_kp_kn    caught by unseen_tables at 62.0 times the bound (drift_b)
==================  =========================================================

The arcs check of the same run samples each delay and slew table at a grid point and between points. Its worst error over the bound (5 % or 2 ps, whichever is larger), beside the runs that the surrogate spent on the cell:

=========  ===========  ======  ========  ========  ===============
Cell       Delay and    tt      drift_a   drift_b   Surrogate runs
           slew items
=========  ===========  ======  ========  ========  ===============
inv_1      8 a corner   0.153   0.107     0.113     38,316
nand3_1    24 a corner  0.352   0.193     0.270     64,016
=========  ===========  ======  ========  ========  ===============

The worst at tt lies between grid points, where the error is the bilinear interpolation of the refined grid, since the prediction at the reference die is the reference anchor's own run.

A Liberty for a new die from the committed surrogate took 0.58 s and 0.68 s in two runs on one core each (``make benchmark CORE=5`` and ``CORE=6``, while CI used cores 0 and 1), against the budget of 10 s.

Continuous integration
----------------------

Run: ``.ci/run`` in a fresh clone with an empty HOME, held to two cores with ``taskset -c 4,5`` on the 8-core machine, while no other job used those cores. It ended with SIGNOFF OPEN and exit status 0.

===========  =========  =====================================================
Stage        Minutes    What it does
===========  =========  =====================================================
install      0.6        Debian packages where missing, the virtual environment
tests        0.7        ``make test``, 452 tests
sample       8.9        the reference anchor of inv_1 and nand3_1 from scratch
corners      0.0        the corner libraries from the committed surrogate
probes       2.3        ``make probes``, worst 0.802 of the bound
signoff      6.3        ``signoff run signoff/icon_drift.toml``, fault included
Total        18.8       against the budget of 45 minutes
===========  =========  =====================================================

A machine with only two cores of its own was not tried.
