Ring oscillators
================

The ring experiment ports the emulated chip of the first paper, "Variation-Sensitive Monitor Circuits for Estimation of Global Process Parameter Variation" (Sections II-C, III-B to III-D and IV), to the kit. Three rings are simulated at a known shift, and the shift is recovered from their frequencies alone. The code is ``icon_drift/rings.py`` and the deck template ``decks/ring.sp``.

Rings
-----

Each ring has 19 stages, as in the paper, and uses the drift devices at the sizes that the kit's ``sky130_fd_sc_hd__inv_1`` gives its own devices, read from the kit's netlist in its own scale (``w=650000u l=150000u`` for the nMOS, ``w=1e+06u l=150000u`` for the pMOS).

=========  =============================================================================
Ring       Stage
=========  =============================================================================
STD        the hd inverter
PPASS_I    the inverter with a pMOS pass device, gate at ground, in front of the pMOS gate
NPASS_I    the inverter with an nMOS pass device, gate at the supply, in front of the nMOS gate
=========  =============================================================================

Pass devices are the inverter's own devices at its own sizes. A ring starts from an initial condition in which its nodes alternate between the rails, so that an odd ring holds one pair of equal neighbours and a single edge runs around it.

The deck sets ``reltol=1e-6`` and ``trtol=1e7``. The large ``trtol`` stops truncation control from cutting the step, so every run holds its family's maximum step from start to end. The tight ``reltol`` makes Newton converge far enough that what remains of a frequency's dependence on the step is that of the trapezoidal rule, in the square of the step.

Frequency
---------

A run ends at its stop time, 4.5 predicted periods. Every node of the ring gives its rising and its falling crossings of half the supply, interpolated linearly between time points. After one settling period each of these 38 streams gives the mean period over the next two periods, and the run's period is the mean over the streams. A node that never crosses fails the run as a ring that does not oscillate, a node with fewer crossings than the count needs fails it as too few crossings, and a waveform that is missing, short or not finite fails it too. Each failure names the ring and the shift. A period within 1e-6 steps of a whole number of steps fails as a run locked to its time grid, the failure of the design review's O2.

A ring's frequency at step h is the extrapolation (4 f(h) - f(2h)) / 3 from two runs at h and 2h. The trapezoidal error of a single run is the square of the step times a constant that changes slowly over the domain, so the extrapolation leaves an error that halving the step moves by less than 2e-6 at 800 to 3200 steps per period. A single run would need about 13,000 steps per period for the same (see Results).

A family is one recovery with its emulated chip. Each ring of the family has one maximum step, the same for the chip and for every model run in the same libngspice session. It starts at 1/800 of the ring's predicted period at the reference die and is halved, at most four times, until halving it once more moves the frequency at the reference die by less than 2e-6. The same check then runs at the chip, and a ring that fails it there has its step halved and its runs repeated. Stop times follow from the predicted period at each die, which comes from the nearest die already measured and the sensitivities at the reference die. Before the first run the prediction is the ring's stage delay at tt, kept in the code, times twice its stage count.

Each ring runs in its own process with its own libngspice session. ``--processes`` limits how many of them simulate at once. A run already made with the same ring, parameters and step is taken from the engine's record and not simulated again.

Sensitivities
-------------

The sensitivity matrix S holds d(ln f)/dX of each ring (rows) for dVthp and dVthn in mV and dL in nm (columns). It comes from forward differences of 1 mV, 1 mV and 0.25 nm, each turned inwards where it would leave the domain. Its normalised form is the paper's Table I form, k = (df/f0) / (dX/dX0), from the same runs.

The recovery builds S from single runs at twice the family's step, the coarse runs of the extrapolation, not from extrapolated frequencies. The step error of a single run changes little over 1 mV or 0.25 nm, so a forward difference of two runs at the same step cancels most of it, and the coarse run at the estimate itself is already made for its extrapolated frequency. S only steers the iteration, while every mismatch is judged on extrapolated frequencies, so an error in S can slow the recovery but cannot move where it ends. The report of ``make library`` prints both forms of S at the reference die.

The corner offsets dX0 are measured by the project. The kit's own devices at the hd sizes are loaded with the ss section and with the tt section of the combined library, and an operating point at a drain of 50 mV and a gate at 0 V gives each device's delvto, vth and effective length. dVthp0 and dVthn0 are the moves of delvto, as the project's shifts are delvto shifts, and dL0 is the move of the effective length, which the ss section changes through ``sw_polycd`` in both devices' ``lint``.

The condition number is that of k by equation (5) of the paper, the infinity norm of the matrix times that of its inverse.

Recovery
--------

Recovery follows Section II-C of the paper on ln f. From the reference die the estimator solves S v = d(ln f), moves the model to the estimate, simulates the three rings there, rebuilds S there and repeats. Each step is clamped to the domain. A coordinate that sits on the domain's edge and that the step would take further out is held there, and the other two are solved again without it by least squares. What remains of the step is shortened along its direction to the domain's edge. A step that grows the mismatch is halved, at most six times, until the mismatch no longer grows. The iteration stops when the largest relative frequency mismatch falls below 1e-5, when the mismatch grows at all seven step lengths (the estimate before it is kept), or after ten iterations. It always ends with an estimate. A matrix that cannot be solved exactly is solved by least squares, and one that gives no finite step ends the iteration with the estimate it has.

The halving departs from the plan, whose rule stops at the first step that grows the mismatch. That rule alone leaves drift_b at the domain's edge, where a full Newton step out of the valley described under Results overshoots.

Sign-off bench
--------------

``python -m icon_drift rings`` is a command bench on ``sky130_fd_sc_hd__inv_1``. It reads the run's files, corner, temperature and supply as the kit check does, takes the models from ``SIGNOFF_HEADER`` without its shift and supply parameters, and includes ``SIGNOFF_NETLIST``, which must hold both drift wrappers itself or through its includes. The emulated chip is simulated at ``SIGNOFF_DRIFT_DVTHP``, ``SIGNOFF_DRIFT_DVTHN`` and ``SIGNOFF_DRIFT_DL`` exactly as sign-off gives them, in volts and metres. The truth that the recovered shift is judged against is read through ``units.from_corner``, where the length fault is planted. The bench prints ``dvthp_error_mv``, ``dvthn_error_mv`` and ``dl_error_nm``, the absolute errors, writes ``rings_report.txt`` with the steps, their checks and every iteration in ``$SIGNOFF_DIR``, and exits non-zero when a simulation fails.

Library report
--------------

``make rings``, which ``make library`` runs, calls ``icon-drift rings-report --report models/reports/rings.txt``. It measures dX0, the frequencies and steps at the reference die, S and k there beside the paper's Table I, the condition numbers, oscillation at the eight corners of the domain, recovery at tt, drift_a and drift_b, the +1 % frequency error of Section IV-C at both drift corners, recovery of a die at (+20, +20, -6), a chip whose rings have 17 stages recovered with the 19-stage model, and 30 mismatch samples at the reference die. The mismatch samples load the combined library's section ``tt_mm``, which sets ``MC_MM_SWITCH=1`` and so turns on the ``AGAUSS`` term of every device's threshold, with ``.option seed=N`` for sample N. The within-die sigma of each ring gives the stage count of equation (8) for an estimation sigma of 2 mV, with the random sigma falling as one over the square root of the stage count.

Faults
------

================================  =====================================================  ===========================
Patch                             Change                                                 Catch
================================  =====================================================  ===========================
``swap_kp_kn.patch``              its second hunk swaps the kP and kN columns of S        spec:ring_dvthp on a value
                                  where the estimator uses it, beside the first hunk's
                                  swap in the Gauss path sum
``dl_micrometre_as_nanometre``    ``units.from_corner`` reads the length, once in         spec:ring_dl on a value
                                  micrometres, as nanometres, so the truth's dL is
                                  1000 times too small
================================  =====================================================  ===========================

Results
-------

Run: ``icon-drift rings-report --processes 2 --report models/reports/rings.txt``, on the 8-core machine while eight other ngspice jobs kept it busy, 1,672 s wall and 2,653 s of CPU. Every figure in this section up to the sign-off bench comes from that report, where the iterations and samples behind them are listed, except the accuracy of S. The report was made before the recovery halved its steps and took S from single runs, and has not been run again since. Its recoveries below are therefore those of the plan's rule, and the bench runs further down are those of the present code.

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

A hand calculation from the tt Liberty that ``icon-drift corners`` writes gives the STD period as 19 times the sum of the inv_1 rise and fall delays at the stage's own slews (27.6 ps rising, 12.9 ps falling) and a load of one inv_1 input (2.056 fF), 1.0103 ns. A single run at 800 steps per period gives 1.0063 ns, 0.4 % shorter (``tests/test_rings.py``).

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

The recovery steers by S from single runs. Its accuracy was measured against S from extrapolated frequencies at the same difference points, at three dies. The norm in the last two columns is the share of a residual that a Newton step leaves behind through the error of S alone.

======================  =====================  =====================  ====================  ====================
Die (mV, mV, nm)        Largest entry error,   Largest entry error,   Left behind,          Left behind,
                        twice the step         the step               twice the step        the step
======================  =====================  =====================  ====================  ====================
(0, 0, 0)               1.4e-3                 3.6e-4                 0.026                 0.0064
(+45, -35, +7)          4.7e-3                 1.2e-3                 0.015                 0.0037
(-40, +50, -8)          2.1e-3                 5.2e-4                 0.013                 0.0033
======================  =====================  =====================  ====================  ====================

Run: a one-off script on the engine of ``icon_drift/rings.py``, at one process with the kit's tt section and the drift devices, which converged a family with the drift_a chip and at each die took the runs at the step and at twice the step that the extrapolated differences had made (87 runs, 348 s of CPU). The entry error is the largest of the nine |S_single / S - 1|, and the share left behind is the infinity norm of S_single^-1 S - I. Twice the step leaves at most 2.6 % of a residual, so the coarse runs serve, at half the cost of runs at the step.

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

=============================  ===========  ===============================  ===============================  ==========================================
Chip                           Iterations   Recovered (mV, mV, nm)           Error (mV, mV, nm)               Stopped
=============================  ===========  ===============================  ===============================  ==========================================
tt (0, 0, 0)                   0            (0, 0, 0)                        (0, 0, 0)                        mismatch below target
drift_a (+45, -35, +7)         4            (+45.0000, -35.0000, +7.0000)    below 1e-4 in each               mismatch below target
drift_b (-40, +50, -8)         3            (-65.0000, +47.6699, -4.9324)    (-25.0000, -2.3301, +3.0676)     mismatch grew, the estimate before it kept
drift_a, frequencies +1 %      3            (+55.0541, -34.7039, +4.3114)    (+10.0541, +0.2961, -2.6886)     mismatch below target
drift_b, frequencies +1 %      9            (-65.0000, +46.5572, -5.0324)    (-25.0000, -3.4428, +2.9676)     mismatch grew, the estimate before it kept
(+20, +20, -6)                 3            (-8.6674, +15.9387, -1.6004)     (-28.6674, -4.0613, +4.3996)     mismatch below target
drift_a, 17-stage chip         1            (0, 0, 0)                        (-45, +35, -7)                   mismatch grew, the estimate before it kept
=============================  ===========  ===============================  ===============================  ==========================================

drift_a is recovered within the bound. drift_b misses it under the plan's rule. The first step from the reference die would take dVthp below -65 mV, so it is clamped, and at the domain's edge the iteration follows a narrow valley in which PPASS_I trades dVthp against dL and only the STD ring's small mismatch tells them apart. Its third step leaves the valley and the mismatch grows from 7.9e-3 to 9.5e-2, so the plan's rule keeps the estimate at (-65, +47.7, -4.9). With the step halved until the mismatch falls, the bench recovers drift_b (see Bench runs).

The chip at (+20, +20, -6) shows a limit of the three rings on this kit rather than of the estimator. The estimator ends at (-8.67, +15.94, -1.60) with a mismatch of 7.8e-7, a different die whose three frequencies agree with the chip's. The STD frequency is not monotonic in dL, because the hd pMOS current turns over near dL = -3 nm, and two dies on either side of the turn can give the same three frequencies. A die with negative dL can therefore not be told from its twin by these rings, however the estimator runs.

The +1 % case of Section IV-C moves the drift_a estimate by 10 mV in dVthp and 2.7 nm in dL, where the paper found its estimates close to the target. The 17-stage chip runs about 12 % faster in every ring than the 19-stage chip at the same die, close to 19/17. The first step grows the mismatch, so the estimate stays at the reference die and misses by the whole shift.

Mismatch and stage count
~~~~~~~~~~~~~~~~~~~~~~~~

========  ===================  =============  ================================
Ring      Mean of 30 samples   Sigma / mean   Estimation sigma at 19 stages
========  ===================  =============  ================================
STD       991.508 MHz          0.840 %        26.663 mV in dVthp
PPASS_I   69.120 MHz           2.288 %        5.776 mV in dVthn
NPASS_I   308.464 MHz          2.765 %        5.038 nm in dL
========  ===================  =============  ================================

The estimation sigmas follow from equation (8) with z = S^-1 at the reference die and all three ring sigmas, so each belongs to a parameter, not to the ring in its row. For an estimation sigma of 2 mV the rings need 3377 stages for dVthp and 158 for dVthn, against the paper's 171 (Section V-E). The ring sigmas lie below the within-die variation that the paper measured (1.42, 2.84 and 3.78 %, its Table III). The stage count is larger because these rings separate dVthp from dL poorly. The dVthp row of z = S^-1 weighs the STD ring by 2898 mV per unit of ln f, so the STD sigma alone gives 24 mV.

Bench runs
~~~~~~~~~~

Run: ``taskset -c 0-5 .venv/bin/python -m icon_drift rings --processes 1`` from the project's root with a hand-made environment, which set every ``SIGNOFF_*`` variable that sign-off sets, with a header copied from a sign-off run of the shift bench and given the corner's own parameters, and a netlist file that includes ``build/{corner}/sky130_fd_sc_hd__inv_1.sp``. One process ran at a time, as the machine's own sign-off was still running.

=========  =========================================  ======  ========  ========  ===============================
Corner     Printed errors (mV, mV, nm)                Runs    CPU s     Wall s    CPU in runs by ring (s)
=========  =========================================  ======  ========  ========  ===============================
tt         0, 0, 0                                    12      45.6      47        STD 4.0, PPASS_I 26.1, NPASS_I 14.0
drift_a    1.7e-5, 2.6e-7, 1.7e-6                     81      346.1     347       STD 31.1, PPASS_I 242.4, NPASS_I 70.8
drift_b    2.6e-3, 2.5e-4, 3.4e-4                     160     456.0     458       STD 50.4, PPASS_I 242.9, NPASS_I 161.0
=========  =========================================  ======  ========  ========  ===============================

drift_a ends after four iterations as before. drift_b takes seven, and five of the twelve estimates it simulates are steps that grew the mismatch and were halved. The check at the chip halved the PPASS_I step of drift_b to 2.245 ps, since that ring runs twice as fast there as at the reference die.

The bench report lists every run with its CPU time. At drift_a the runs fall into three groups.

===============================  ===========================  ===========================
Runs                             S from runs at the step      S from runs at twice it
===============================  ===========================  ===========================
reference die and chip           21 runs, 113.8 s             21 runs, 119.3 s
difference points of S           36 runs, 210.7 s             36 runs, 113.5 s
estimates                        24 runs, 126.0 s             24 runs, 111.5 s
===============================  ===========================  ===========================

The first column is a run of the same command with S from single runs at the family's step, which spent 452.5 s in all. The bench of the first pass, with S from extrapolated frequencies, spent 507.8 s at two processes on a loaded machine. PPASS_I takes most of the CPU at every corner, because its step serves both the reference die and the chip and its period is long. At drift_a its chip period is 32 ns, which the reference die's step of 4.49 ps cuts into 7200 steps. Of the 119.3 s at the reference die and the chip, the runs at half the step that check it take 62 s, 38 s of them at the chip, and the coarser runs from which the halving starts at the reference die take 5.3 s.

Fault runs
~~~~~~~~~~

Run: each patch applied with ``git apply`` to a copy of the working tree in ``/tmp``, then the bench as above in that copy.

=============================  ========  ===========================================  ======  ========  ==========================
Patch                          Corner    Printed errors (mV, mV, nm)                  Runs    CPU s     Row failed on a value
=============================  ========  ===========================================  ======  ========  ==========================
dl_micrometre_as_nanometre     drift_a   1.7e-5, 2.6e-7, 6.993                        81      348.3     ring_dl
dl_micrometre_as_nanometre     drift_b   2.6e-3, 2.5e-4, 7.992                        160     507.2     ring_dl
swap_kp_kn                     drift_a   77.46, 73.89, 1.758                          87      320.8     ring_dvthp and the others
swap_kp_kn                     drift_b   40.00, 50.00, 8.000                          76      350.0     ring_dvthp and the others
=============================  ========  ===========================================  ======  ========  ==========================

The length fault leaves the simulated chip as it was and moves only the truth, whose dL becomes 0.007 nm at drift_a and -0.008 nm at drift_b, so the recovered shift misses it by nearly the whole corner length. Its runs are those of the bench without the fault, and the 11 % more CPU at drift_b than in the table above is the machine's variation between two runs of the same work. With the swap at drift_a the first estimate lands at (-32.5, +38.9, +8.8), and the next step grows the mismatch at all seven of its lengths, so that estimate is kept. At drift_b every length of the first step grows the mismatch, so the estimate stays at the reference die and misses by the whole shift.

Open points
-----------

The report of ``make library`` has not been run with the present code, so its recoveries and its +1 % cases above are those of the plan's rule. The chip at (+20, +20, -6) shows that a die with negative dL can share its three frequencies with another die, which limits any estimator in that part of the domain. Sign-off itself has not yet run the bench or the ring faults, which ran here with a hand-made environment.

A sign-off run of the bench at tt, drift_a and drift_b costs 848 s of CPU by the table above. If each of the two fault entries reruns all three corners, the ring runs of CI cost about 2,500 s of CPU, against a budget of about 25 minutes (1,500 s) of CPU for all of them. The step checks that remain cost 62 s at drift_a, of which starting the halving at a step already known at the reference die would save only the 5.3 s of coarser runs, as the runs at half the step still have to be made. Halving has no bound on cost beyond its count, so a recovery may simulate up to seventy estimates.
