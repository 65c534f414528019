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

A ring's frequency at step h is the extrapolation (4 f(h) - f(2h)) / 3 from two runs at h and 2h. The trapezoidal error of a single run is the square of the step times a constant that changes slowly over the domain, so the extrapolation leaves an error that halving the step moves by less than 2e-6 at 800 to 3200 steps per period. A single run would need about 13,000 steps per period for the same (``results.rst``, section Ring oscillators).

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

Recovery follows Section II-C of the paper on ln f. From the reference die the estimator solves S v = d(ln f), moves the model to the estimate, simulates the three rings there, rebuilds S there and repeats. Each step is clamped to the domain. A coordinate that sits on the domain's edge and that the step would take further out is held there, and the other two are solved again without it by least squares. What remains of the step is shortened along its direction to the domain's edge. A step held on every axis ends the iteration.

A step is judged by the natural monotonicity test of damped Newton methods. At the new estimate the correction S^-1 d(ln f) is solved again with the S of the step, and its length in shares of the domain must not exceed that of the correction at the estimate before it. A step that fails the test is halved, at most six times. An estimate whose mismatch is below the target is always taken. The iteration stops when the largest relative frequency mismatch falls below 1e-5, when all seven step lengths fail the test (the estimate before it is kept), or after ten iterations. It always ends with an estimate. A matrix that cannot be solved exactly is solved by least squares, and one that gives no finite step ends the iteration with the estimate it has. The report of each recovery prints det S at every estimate where S was built.

The test and the halving depart from the plan, whose rule stops at the first step that grows the mismatch. Near drift_b the three rings leave a narrow valley in which PPASS_I trades dVthp against dL, and PPASS_I's large dL term makes the largest mismatch grow on steps that bring the estimate much closer to the chip. With the plan's rule alone drift_b ends on the domain's edge at (-65, +47.7, -4.9). The design review's row K2 gives the case.

Sign-off bench
--------------

``python -m icon_drift rings`` is a command bench on ``sky130_fd_sc_hd__inv_1``. It reads the run's files, corner, temperature and supply as the kit check does, takes the models from ``SIGNOFF_HEADER`` without its shift and supply parameters, and includes ``SIGNOFF_NETLIST``, which must hold both drift wrappers itself or through its includes. The emulated chip is simulated at the corner's shift read through ``units.from_corner``, the path that every corner's parameters take. The truth that the recovered shift is judged against is the corner's ``SIGNOFF_DRIFT_DVTHP``, ``SIGNOFF_DRIFT_DVTHN`` and ``SIGNOFF_DRIFT_DL`` times fixed factors written in the bench, so that a slip in ``units`` moves the chip and not the yardstick. The bench prints ``dvthp_error_mv``, ``dvthn_error_mv`` and ``dl_error_nm``, the absolute errors, writes ``rings_report.txt`` with the steps, their checks and every iteration in ``$SIGNOFF_DIR``, and exits non-zero when a simulation fails. Its [[bench]] entry lists the three figures in ``as_printed``, since a recovered error can lie a thousand times below its bound, which sign-off would otherwise take for a figure without its prefix.

Library report
--------------

``make rings``, which ``make library`` runs, calls ``icon-drift rings-report --report models/reports/rings.txt``. It measures dX0, the frequencies and steps at the reference die, S and k there beside the paper's Table I, the condition numbers, the smoothness of ln f in the shift along each axis (nine dies 0.1 mV or 0.025 nm apart, for single runs at the step and at twice it and for the extrapolation, as the RMS residual from a quadratic), oscillation at the eight corners of the domain, recovery at tt, drift_a and drift_b, the +1 % frequency error of Section IV-C at both drift corners, recovery of a die at (+20, +20, -6), a chip whose rings have 17 stages recovered with the 19-stage model, and 30 mismatch samples at the reference die. The mismatch samples load the combined library's section ``tt_mm``, which sets ``MC_MM_SWITCH=1`` and so turns on the ``AGAUSS`` term of every device's threshold, with ``.option seed=N`` for sample N. The within-die sigma of each ring gives the stage count of equation (8) for an estimation sigma of 2 mV, with the random sigma falling as one over the square root of the stage count. As a second estimate of the STD sigma, an operating point of the kit's own hd-size devices in the same section at the same seeds gives the sigma of each device's delvto. Each of the ring's devices carries one nineteenth of S's sensitivity to a shift of all devices of its kind, so the two device sigmas and S predict the STD sigma as the root of the summed squares of slope times sigma, divided by the square root of 19.

Faults
------

================================  =====================================================  ===========================
Patch                             Change                                                 Catch
================================  =====================================================  ===========================
``swap_kp_kn.patch``              its second hunk swaps the kP and kN columns of S        spec:ring_dvthp on a value
                                  where the estimator uses it, beside the first hunk's
                                  swap in the Gauss path sum
``dl_micrometre_as_nanometre``    ``units.from_corner`` reads the length, once in         spec:ring_dl on a value
                                  micrometres, as nanometres, so the chip's dL is
                                  1000 times too small
================================  =====================================================  ===========================

Results
-------

The figures of the report and of the sign-off bench are in ``results.rst``, section Ring oscillators.
