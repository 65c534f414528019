Design review
=============

The project's own table of review findings. The first group comes from the design review of the first plan, the second from a later reading of the plan and the specification, and the third from the project's own runs and from a review of the departures described in ``method.rst``. Each row names the test or run that covers it, or says that the part is not built yet.

Review of the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1, B2
     - high
     - One first-order anchor misses nand3_1 C to Y cell_fall at 1.5 ns and 0.5 fF at five of six domain corners. Cross terms between the thresholds and a pMOS current that turns over near dL = -3 nm make kL change sign.
     - Second-order model per point with sensitivities rebuilt at the path midpoint, from a ten-shift design solved per point. Checks compare every table point. Anchors are added at the worst-missed check shift.
     - ``tests/test_review_cases.py`` (the case at (-60, +60, -10)), ``tests/test_surrogate.py`` (exact for a quadratic, a linear-only model misses), the study bench at drift_a and drift_b, the check record in ``results.rst``.
   * - O2
     - high
     - Ring recovery with a 20 ps step: the STD period is a whole number of steps and the recovery converges 29 mV away.
     - Step as a fraction of the predicted period, mean period over interpolated crossings, quantised periods rejected.
     - Not built yet (rings).
   * - O3, B3
     - high
     - With kP and kN swapped the ring estimate leaves the domain and ends in an error, which sign-off does not count as a catch.
     - Clamped steps, stop when the mismatch grows, always an estimate. The swap is also caught by the study.
     - Fault ``swap_kp_kn`` fails ``spec:unseen_tables`` on a value. The ring part is not built yet.
   * - L1
     - high
     - A constant-current threshold moves only 92 % of a pMOS delvto, so a 0.5 mV limit on it fails on the kit itself.
     - The kit check compares the device's own operating-point ``vth``. The constant-current ratio is reported without a limit.
     - Bench ``kit`` (row kit_delvto), ``tests/test_kitcheck.py``.
   * - L2
     - high
     - Design steps at an edge anchor and estimator steps reach outside the domain.
     - Design steps point inwards at an edge, at one and two steps. The estimator part is not built yet.
     - ``tests/test_surrogate.py`` (no design shift leaves the domain at 125 anchors including every corner and edge).
   * - B1
     - high
     - CI over 60 minutes on 2 cores with rings, mismatch samples and fault replays.
     - CI retrains only the reference anchor of inv_1 and nand3_1. Further anchors and cells are built by ``make library`` and committed.
     - ``.ci/run`` prints the minutes of each stage. The recorded run is in ``results.rst``.
   * - L3
     - medium
     - With dL read 1000 times too small the length term vanishes, which the sampled arcs check rarely sees.
     - One conversion function in ``units``. Drift corners keep abs(dL) of at least 5 nm.
     - ``tests/test_units.py`` (a factor of 1000 fails). The fault and its ring catch are not built yet.
   * - L4
     - medium
     - A retry at a quarter step moves a ring frequency by 0.86 % and a nand3 delay by 0.34 ps, which corrupts a finite difference.
     - The step belongs to a family, set by a convergence test. A failed run reruns the whole family at half the step.
     - ``tests/test_characterize.py`` (retry of the whole family, convergence just past a fiftieth).
   * - B4
     - medium
     - Bilinear interpolation on the kit's 7 by 7 grid misses the bound at midpoints.
     - Refined grids with whole rows and columns where a midpoint misses half the bound, measured once and committed.
     - ``models/grids/``, ``tests/test_grids.py``, interpolation tests in ``tests/test_liberty.py`` and ``tests/test_surrogate.py``, the arcs check between points.
   * - B5
     - medium
     - The PPASS_I period sets the cost of every ring run and nearly doubles at +60 mV.
     - Stop time from the predicted period.
     - Not built yet (rings).
   * - C1
     - medium
     - A ``.param`` default inside the included netlist overrode the corner's parameter.
     - The drift netlists hold no ``.param`` line. Every corner defines all three parameters.
     - ``tests/test_devices.py``, bench ``shift`` at every corner (row corner_shift).
   * - L5
     - low
     - a21oi_2 B1 and every o22ai_1 input have three sensitising side states and need three times the runs.
     - Runs counted per side state.
     - ``tests/test_arcs.py`` (state counts). The cells themselves are not built yet.
   * - O4
     - low
     - A Liberty for a new die needed about 55 direct transients.
     - Every figure comes from the per-point models.
     - ``tests/test_library.py`` (no ngspice session starts).
   * - O5
     - low
     - The kit's ss and ff offsets lie outside a 60 mV domain.
     - Domain of 65 mV and 12 nm.
     - ``tests/test_units.py`` (the ss-equivalent shift is accepted).
   * - B6
     - low
     - Repeated runs are bit-identical, so repeatability is no noise floor.
     - The noise floor is the change between a step and half of it.
     - The convergence test of every family, ``tests/test_review_cases.py`` (the study's error at half the step).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - CI gated only the cells it retrained, while users get their Liberty from the committed surrogate, so a change that broke the committed file's reading would pass.
     - CI writes every released cell's Liberty from the committed surrogate and the arcs check and the study judge those files. The retrained reference anchor is compared with the committed one by ``rebuilt``.
     - ``signoff/icon_drift.toml``, ``.ci/run``.
   * - S2
     - high
     - The plan allowed a class of arcs a bound up to twice the stated one.
     - Every ratio is taken against 5 % or 2 ps, whichever is larger, for every arc. A model that misses is left out and listed.
     - ``tests/test_study.py``, ``tests/test_characterize.py`` (the bound).
   * - S3
     - medium
     - The held-out shifts move the two thresholds in opposite directions only, so dies whose thresholds move together were never measured.
     - The check list holds all eight domain corners and the points between anchors. A check that becomes an anchor is replaced by a new one nearby.
     - ``icon_drift/anchors.py``, ``tests/test_anchors.py``, the check record in ``results.rst``.
