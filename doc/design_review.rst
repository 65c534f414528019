Design review
=============

The project's own table of review findings. The first group comes from the design review of the first plan, the second from a later reading of the plan and the specification, and the third from the project's own runs and from a review of the departures of the first build. The fourth comes from a review of the first landing, the fifth from the review of the plan's change to one sensitivity field per table point, the sixth from the runs of the further cells, the seventh from a review of the ring experiment's departures from the plan, and the eighth from the review of the second landing. The ninth holds the review of the table basis with the earlier review's rows T1 to T5 and the probe dies' find Z1, the tenth the review of the conditional timing groups that answer Z1, the eleventh the first runs at the ss and ff base corners, the twelfth the review of the base corners, the thirteenth the review of the domain of a base and the face level with its rows D1 to D4, and the last the review of the face level and the cut domain as built. Each row names the test or run that covers it, or says that the part is not built yet. The first build's nine anchors and reach rule are retired, so rows that they answered now name what answers them in the field.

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
     - The first build used a second-order model per point at nine anchors. It is replaced by one 21-term sensitivity field per point over the whole domain, with the sensitivities rebuilt at the three Gauss points of the path. Checks compare every table point.
     - ``tests/test_review_cases.py`` (the case at (-60, +60, -10)), ``tests/test_field.py`` (the path sum equals the sum of the terms, a single midpoint misses a cubic), the study bench at drift_a and drift_b, the probe dies.
   * - O2
     - high
     - With a 20 ps step the STD period is a whole number of steps, so ring recovery converges 29 mV away.
     - Step as a fraction of the predicted period, mean period over interpolated crossings, quantised periods rejected. The frequency is extrapolated from runs at the step and at twice it, and the step is halved until that moves the frequency by less than 2e-6 at the reference die and at the chip.
     - ``tests/test_rings.py`` (a quantised period fails, the step check), bench ``rings`` at every corner.
   * - O3, B3
     - high
     - With kP and kN swapped the ring estimate leaves the domain and ends in an error, which sign-off does not count as a catch.
     - Clamped steps, stop when the mismatch grows, always an estimate. The swap is also caught by the study.
     - Fault ``swap_kp_kn`` fails ``spec:unseen_tables`` on a value, and fault ``swap_kp_kn_rings`` fails ``spec:ring_dvthp`` on a value. ``tests/test_rings.py`` (swapped columns give an estimate that misses).
   * - L1
     - high
     - A constant-current threshold moves only 92 % of a pMOS delvto, so a 0.5 mV limit on it fails on the kit itself.
     - The kit check compares the device's own operating-point ``vth``. The constant-current ratio is reported without a limit.
     - Bench ``kit`` (row kit_delvto), ``tests/test_kitcheck.py``.
   * - L2
     - high
     - Design steps at an edge anchor and estimator steps reach outside the domain.
     - Every fit and check shift is a point of the candidate or offset lattice, both inside the domain. Each estimator step is clamped to the domain.
     - ``tests/test_design.py`` (the committed design and the offset lattice lie inside the domain), ``tests/test_rings.py`` (a chip at the domain's edge ends clamped, with a value).
   * - B1
     - high
     - CI over 60 minutes on 2 cores with rings, mismatch samples and fault replays.
     - CI retrains only its sample, inv_1 and nand3_1 at the kit's 7 by 7 index points on the committed fit shifts. The whole refined grid, the checks and further cells are built by ``make library`` and committed.
     - ``.ci/run`` prints the minutes of each stage. The recorded run is in ``results.rst``.
   * - L3
     - medium
     - With dL read 1000 times too small the length term vanishes, which the sampled arcs check rarely sees.
     - One conversion function in ``units``. Drift corners keep abs(dL) of at least 5 nm.
     - ``tests/test_units.py`` (a factor of 1000 fails). Fault ``dl_micrometre_as_nanometre`` fails ``spec:ring_dl`` on a value.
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
     - ``tests/test_rings.py`` (the period predicted from the nearest die), the domain corners in ``models/reports/rings.txt``.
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
     - The specification's drift corners move the two thresholds in opposite directions only, so dies whose thresholds move together were never measured.
     - The fit design holds all eight domain corners. The first checks are the eight outer octant points of the offset lattice and its four threshold corners at -3 nm, and three probe dies sit at threshold corners of the domain, one of them with both thresholds slow.
     - ``tests/test_design.py``, ``tests/test_probe.py``, the check and probe records in ``results.rst``.

Project runs and review of the departures
-----------------------------------------

Rows P come from the project's own runs. Rows R come from one review of the departures in ``method.rst`` (time step, model loading, full-grid fit, check list, shift bench), made by a reviewer who saw only the requirements and the plan, with short ngspice trials of its own. Rows A come from a second such review of the anchor limit and the reach rule.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - One maximum step in seconds per family: 1 ps, which the 2 ps floor needs at the smallest slew and load, multiplied the time points of a 146 fF run many times over (Results, section Time step), while a step loose enough for the large loads moved a slow-input inv_1 transition by more than the bound in a trial whose figures were not kept.
     - The step is a family fraction of each point's time scale, converged at the four corners of the family's grid.
     - ``tests/test_characterize.py``, the fractions recorded in the surrogate file.
   * - P2
     - high
     - With one anchor, inv_1 A cell_fall at slow inputs and small loads missed the bound at 20 points at each drift corner (worst 1.80 times at drift_a), and the lattice corners by 5.4 to 8.1 times.
     - Anchors at the lattice checks, up to nine, and the reach rule.
     - The study bench, the check record in ``results.rst``.
   * - P3
     - medium
     - A ``.lib`` statement on the combined library loads many times slower in ngspice 45 than the same files included directly, in a trial whose timing was not kept.
     - The engine includes the tt section's files directly (under 1 s), as sign-off's own header does.
     - ``tests/test_engine.py`` (zero-shift drift cell equals the kit cell to 1e-6).
   * - P4
     - medium
     - A shift bench that draws the drift device and the kit reference at the same length fails at every drift corner, because dL alone moves the threshold by up to 19 mV.
     - Drift devices at 0.165 um against kit devices at 0.165 um plus dL, with each kit wrapper's own length term taken out, nMOS and pMOS alike.
     - Bench ``shift``, ``tests/test_kitcheck.py``.
   * - R1
     - high
     - Four anchors cannot cover the eight corner checks, so a rule that leaves out any cell with a miss drops both cells from every library, tt included.
     - Nine anchors. A cell is left out only of the Liberty of a shift that the model does not reach, judged from the check nearest in direction (rows A1 and A2).
     - ``tests/test_anchors.py`` (reach, covered), the check record in ``results.rst``.
   * - R2
     - high
     - The check half a design step from a new anchor lies among its design shifts and always passes, and a check half way between two anchors is judged from one of them only, so a die such as (65, 65, -4), served by a corner anchor of that rule, was written unchecked. That build's ratio there was not kept.
     - The check list is the domain's 26 lattice points (corners, edge midpoints, face centres), a check that becomes an anchor is replaced by the point half way back, and a tied check is judged from every equally near anchor.
     - ``tests/test_anchors.py`` (lattice, ties), ``tests/test_shift_sets.py``.
   * - R3
     - medium
     - The step test looks at single runs, but the fit magnifies step error at a die far from its anchor, such as a domain corner 1.7 half-widths away. A trial on the design runs of a nand3_1 C family showed this but kept no record, so no figure is given.
     - The first build's nine anchors left lattice points up to 1.41 half-widths from an anchor, the farthest being (±65, +65, 0) and (±65, +65, -12). The field is fitted by least squares over 30 shifts and its noise gain over both lattices is 0.976 (``models/design.txt``), so an independent error of one run is not magnified. A step error common to many runs is still judged only on single runs.
     - ``icon-drift step-noise`` refits one family of each cell at half its step and measures the move of the prediction at the probe dies (``tests/test_stepnoise.py``, Results, section Step noise). The pending row ``method:step_noise_in_the_fit`` is replaced by that figure.
   * - R4
     - medium
     - Each further deck loaded into one libngspice session loads slower than the last, so hundreds of cell switches in one session would cost a large share of a build. The trial's timings were not kept.
     - The engine replaces its pool of workers when a job needs another cell, and the build runs cells as its outer loop.
     - ``tests/test_characterize.py`` (the pool is replaced on a change of cell and kept otherwise).
   * - R5
     - medium
     - A shift bench whose reference length followed ``drift_dl`` would hide a planted default.
     - The bench writes the reference length as a number taken from the corner's environment.
     - ``tests/test_kitcheck.py`` (a planted ``.param drift_dl=0`` reads above 0.5 mV).
   * - R6
     - low
     - The full-grid fit costs several times the plan's training budget.
     - Kept, because the sub-grid interpolation of inv_1 sensitivities near a zero delay missed the bound in a trial whose figures were not kept. The field now fits every point of the refined grid, and its cost is counted in Results, section The per-point field.
     - ``.ci/run`` stage minutes, recorded in ``results.rst``.
   * - R7
     - none
     - The direct tt includes, the shift bench's pMOS correction (0.52 mV at +7 nm) and the bin of the 0.165 um devices hold.
     - None needed.
     - Bench ``shift``, bench ``kit``.
   * - A1
     - high
     - With a reach that is one distance in every direction, no check tested the reference anchor along dL alone, so a die at (0, 0, +8 nm) was written although inv_1 A cell_fall and nand3_1 C at 1.5 ns and 0.5 fF missed the bound there, in a build whose ratios were not kept.
     - The lattice checks include the face centres. The writer scales the ratio of the check nearest in direction by the cube of the distance and leaves the cell out where that passes 1.
     - ``tests/test_anchors.py`` (direction, cube, both orders), ``tests/test_review_cases.py`` (the die at (0, 0, +8 nm) is left out or meets the bound).
   * - A2
     - medium
     - The same one-distance reach would leave out a die with one threshold moved, such as (+60, 0, 0), where both cells meet the bound.
     - The direction rule judges such a die by the face-centre check on its own axis.
     - ``tests/test_anchors.py``.
   * - A3
     - medium
     - A check half way between two anchors is exactly as near both, so list order chose its owner.
     - A tied check is judged from every equally near anchor. The prediction and the writer take the first, by one rule.
     - ``tests/test_anchors.py`` (ties).
   * - A4
     - medium
     - The check half a design step from a new anchor lies inside its design and passes by construction. With a corner anchor at (-65, +65, -12), which the earlier anchor rule placed, the design review's O1 case would lie 0.20 half-widths from it and would no longer be a hard case.
     - The half-step check is gone. The committed build has no anchor there, and the O1 case lies 1.32 half-widths from its nearest anchor (0, 0, -12), where it meets the bound (118.72 ps predicted, 118.79 ps simulated). The die at (0, 0, +8 nm) is kept as a second case beside O1, although the committed build's anchor at (0, 0, +12) took it as a design shift.
     - ``tests/test_review_cases.py``.
   * - A5
     - high
     - The drift corners of the specification lie nearer to anchors than the sparsest dies do, so the study cannot see a miss at a sparse die. The whole build, whose runs and time are given in Results, section Surrogate, never runs in CI.
     - The build's loop, ties and reach run on a cubic stand-in in the tests. Two probe dies where the committed anchors are sparsest, (+65, +65, -6) and (-65, +65, -6), 1.5 half-widths from the nearest anchor, are compared over every table point in CI and fail it past the bound.
     - ``icon-drift probe`` in ``.ci/run``, ``tests/test_probe.py``.
   * - A6
     - medium
     - Tables whose final checks still miss are named by the writer but were not listed with their measured error, and the cap of nine anchors departs from the plan's four.
     - The misses of the final checks are listed in ``signoff/pending`` with their ratios. The cap is recorded here and in ``method.rst`` with its measured reason.
     - ``signoff/pending``, the check record in ``results.rst``.

Review of the first landing
---------------------------

The landed build was cloned and its CI run with an empty HOME, and the code, tests and documents were read against the project's rules. Each row names the test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - The guard that keeps accuracy rows off ``signoff/pending`` matched a row's item against fixed patterns, so ``icon_drift:spec``, ``icon_drift:spec:*``, ``icon_drift:spec:unseen*`` and ``*:spec:kit_*`` passed it although the sign-off command reads each as holding an accuracy row.
     - Each row is expanded by the command's own key rules (NAME is the configuration's name or the file's stem, only ``*`` is special, a row without ITEM covers the whole check) and every accuracy row it covers is judged. ``arcs`` and ``reference`` are never pending.
     - ``tests/test_pending.py`` (the four rows fail, a wide 'not built:' row fails once a covered bench exists, a project-own key passes, the project's own list passes).
   * - V2
     - high
     - A probe die where the reach rule left every cell out scored 0.0 and passed, and so would a study at a corner where no cell was judged.
     - A probe die, a study cell or a study corner that judged no table point fails with a message.
     - ``tests/test_probe.py`` (every cell left out fails), ``tests/test_study.py`` (no point, no cell).
   * - V3
     - medium
     - The test of the die at (0, 0, +8 nm) returned without asserting when the reach rule left the cell out.
     - The reach rule is retired. The review dies now write a Liberty and read the cell's table from it, so a cell left out fails the test.
     - ``tests/test_review_cases.py``.
   * - V4
     - high
     - The reach rule took the best-aligned check of the nearest anchor however poorly aligned, so both cells were written at (0, -65, +6) and (0, -40, +9) with no check in that direction.
     - The anchors and the reach rule are retired. Both dies are cases of the field, at one point each in the tests and over every table point in the probe bench.
     - ``tests/test_review_cases.py``, ``icon-drift probe`` in CI, the comparison in Results, section The per-point field.
   * - V5
     - medium
     - The documents gave four figures that the stored records contradict (corner anchors, reach of nine anchors, misses of the reference anchor, runs and minutes of the build).
     - Each is corrected from the records stored in the first build's surrogate.
     - Results, section The first build, and rows R3 and A5.
   * - V6
     - low
     - Six figures named no run.
     - Four whose runs were not kept are removed, one cites the stored check record, and the time-step figure is replaced by a new run shown with its script.
     - Results, section Time step.
   * - V7
     - medium
     - The method page disagreed with the code on the unit of dL in the surrogate file, on when grid refinement stops, on which Liberty Yosys reads in the tests and on the length term of the shift bench, and a reference-only Liberty carried a false comment.
     - The surrogate file now holds fit shifts with dL in micrometres, as the plan says. The method page says what the code does. Yosys reads a Liberty written from the committed surrogate. The reference-only files are gone.
     - ``tests/test_yosys_reads.py``, ``tests/test_train.py`` (dL in micrometres in the file).
   * - V8
     - high
     - The study simulated at 25 C and 1.8 V whatever the corner's temperature and supply.
     - The testbench and the engine take the temperature and supply, the deck template takes the temperature from a placeholder, and the study reads both from the corner's environment and fails when either is missing.
     - ``tests/test_study.py``, ``tests/test_engine.py``, ``tests/test_characterize.py`` (a 125 C, 1.62 V corner reaches the deck, runs differ from the reference die's).
   * - V9
     - medium
     - ``.ci/run`` looked libngspice up with ``ldconfig``, which a plain PATH lacks, could then load Debian's 44.2 beside ngspice 45, and fell back to a fixed kit path.
     - ``.ci/run`` looks the library up as the engine does, prints the version the engine loaded and fails when it differs from ``ngspice``. It installs python3-venv where a venv cannot be made, checks for Python 3.11 or later and fails where PDK_ROOT is unset.
     - ``tests/test_engine.py`` (another version, a garbled banner, the machine's own ngspice).
   * - V10
     - medium
     - The study took the first table's grid for every arc of a cell, and three failure paths had no test.
     - Each arc is simulated on its own grid, its four tables must share it, and arcs that differ from the kit fail before any run.
     - ``tests/test_study.py``.
   * - V11
     - low
     - The interpolation tests reached the last interval only at its centre, where swapped weights give the same value.
     - A point at unequal fractions in both axes of the last interval, on the table whose corners all differ.
     - ``tests/test_liberty.py``.
   * - V12
     - low
     - The pending row of the length unit fault said the slip needs the ring recovery to catch it, though unit tests already fail on it.
     - The row says that the fault entry waits for the ring bench, whose value the specification's catch needs.
     - ``signoff/pending``.

Review of the sensitivity-field change
--------------------------------------

These rows come from the review of the plan's change to one sensitivity field per table point. The project built the fixes as the plan gives them.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - A CI sample written on the kit's 7 by 7 grid would go to sign-off, where linear interpolation on that grid misses midpoints by up to 8.3 %.
     - The 7 by 7 sample serves only the ``rebuilt`` comparison. Sign-off judges the Liberty of every released cell written from the committed surrogate on the refined grid.
     - ``signoff/icon_drift.toml``, ``.ci/run``, ``rebuilt`` at the sample's points.
   * - F2
     - high
     - A missed check replaced by the point half way to its nearest fit shift walks the checks onto fit shifts.
     - Checks and their replacements come from the fixed offset lattice, each replacement the point farthest from every fit shift. The probe dies sit at threshold corners of the domain.
     - ``tests/test_shift_sets.py`` (no held-out shift near either lattice), ``tests/test_design.py`` (the replacement pick and the check pick at a tie, both orders), ``tests/test_probe.py``.
   * - F3
     - medium
     - A dL slip in the one conversion function rescales the fit shifts and the request alike, which a polynomial fit cannot see, and a kP/kN swap in the shift order is invisible because the terms are symmetric.
     - The swap is planted in the sensitivity vector of the Gauss path sum. The length slip will be planted where a request or a corner's parameters are read, with the ring bench.
     - Fault ``swap_kp_kn`` fails ``spec:unseen_tables`` on a value. The length fault is listed in ``signoff/pending``.
   * - F4
     - medium
     - CI choosing its own additions and time steps from the sample's points would make every coefficient differ from the committed ones.
     - The surrogate file stores each family's fit shifts, additions included, and its step fraction, and CI takes both from it.
     - ``tests/test_train.py`` (the sample takes the committed fit set and fractions), ``rebuilt``.
   * - F5
     - low
     - The reference die, 30 fit shifts, 12 checks and 8 additions make 51 runs per point, above 48.
     - At most five additions, so at most 48 runs per point and side state.
     - ``tests/test_train.py`` (the count), the runs per point in Results, section The per-point field.

Further cells and multiple-input switching
------------------------------------------

Rows M come from building the multiple-input switching sweeps, and rows W from training the further cells.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - medium
     - a21oi_2 and o22ai_1 have no single controlling value, and a21oi_2 A1 with B1 and A2 low is no case of two inputs switching the output together.
     - The reference rule is read pair by pair from the function. Where either input alone switches the output the delay runs from the earlier input, where neither does from the later. Pairs where only one input reaches the output are left out.
     - ``tests/test_mis.py`` (the pairs and the rule, both orders).
   * - M2
     - medium
     - o22ai_1 A1 and B1 falling rises from 73.0 ps at zero skew to 128.5 ps at +170 ps, so a grid sized to the input ramp stops before the delay settles, and nand3_1 A and C falling bends sharply at zero.
     - Steps of 10 ps out to ±40 ps, widening to ±300 ps.
     - ``tests/test_mis.py`` (the grid), Results, section Multiple-input switching.
   * - M3
     - medium
     - A sign flip on a sweep that is nearly symmetric in skew is invisible, 0.46 of the bound on nand3_1 B and C rising.
     - The fault's catch rests on nand3_1 A and C falling, 4.71 of the bound at tt.
     - Fault ``nand3_skew_sign`` fails ``spec:mis_playback`` on a value.
   * - W1
     - high
     - A run of nor2_4, xor2_1 or mux2i_1 costs several times an inv_1 run, so a build of every further cell in one command did not finish within a working session, and a build stopped part way keeps nothing.
     - Cells are trained in parts with the same design and joined by ``icon-drift merge``, which refuses parts with another design or terms, a cell held twice, or a sample retrained without checks. The committed surrogate records its parts, and a merged file passes its own parts on, so the five builds of the seven cells each keep their command and run count.
     - ``tests/test_library.py`` (merge in both orders, its refusals, a merged file's parts).
   * - W2
     - medium
     - Two jobs started from one build folder shared the run folders ``build/runs/worker-N``, so a worker of one job could load the other's deck.
     - Each run folder is named by its job's process id.
     - Found by reasoning while starting the part builds. No test runs two jobs at once.
   * - W3
     - high
     - ABC's ``map`` could not map the path bench's design with the library of that time, inv_1, nand3_1 and mux2i_1, which has no two-input NAND or NOR, and its default mapper ``&nf`` crashed on a small library.
     - The bench waited outside the sign-off configuration, with the row timed_paths pending and the two mapping tests marked as expected failures, until nor2_4 was fitted. With nor2_4 in the library the design maps and the bench is a sign-off bench.
     - The two mapping tests in ``tests/test_paths.py``, the bench ``paths`` at every corner.
   * - W4
     - medium
     - On the design mapped with the drift_b Liberty, no vector sensitised any of OpenSTA's 12 worst paths, because the carry paths of the adder pass cells whose side inputs their own start also drives. The bench ended without a figure.
     - OpenSTA reports the 40 worst paths, and the bench simulates the first three that a vector sensitises.
     - The bench ``paths`` at drift_b.
   * - W5
     - medium
     - The accuracy study of nor2_4 at drift_a stopped with an error, since its A family still moved by 1.09 fiftieths of the bound between 1/256 and 1/512 of the time scale, the finest step that five halvings reach.
     - The step may halve six times. A family that converged within five halvings keeps its step, so no committed fit changes. The o22ai_1 build ran with six.
     - ``tests/test_characterize.py`` (a family that converges only at the sixth halving), the study of nor2_4 at both drift corners.

Ring oscillators
----------------

Rows K come from one review of the project's change to the plan's ring section: the extrapolated frequency, S from the extrapolation's coarse runs, halving a step that makes things worse, the clamping rule and the bench's truth. The reviewer saw only the requirements and the plan with the change, and ran short ngspice trials on 19-stage rings of its own, built from the kit's devices without junction areas or wiring.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - medium
     - The extrapolation (4 f(h) - f(2h)) / 3 carries the coarse run's roughness in the shift. In the review's trial rings at 800 and 400 steps per period, the extrapolated PPASS_I ln f scattered about a quadratic over dies 0.1 mV apart by 8.3e-6 rms, against 1.1e-7 for a single run at 800.
     - The extrapolation stays, since the step criterion of 2e-6 asks for it and a single run meets it only near 13,000 steps per period. The report of ``make library`` measures the roughness at the family's own steps along each axis, for single runs and for the extrapolation.
     - ``tests/test_rings.py`` (the extrapolation carries a third of the coarse run's roughness, exact quadratic, garbled input), Results, section Ring oscillators.
   * - K2
     - medium
     - Judging a step by the largest frequency mismatch rejected estimates close to drift_b, such as (-39.2, +50.5, -8.48) at a mismatch of 2.2e-2, in favour of (-58.6, +48.4, -5.83) at 6.9e-3, because PPASS_I's dL term outweighs a long way along the valley. The trial needed seven of its ten iterations.
     - A step is judged by the natural monotonicity test of damped Newton methods. The correction S^-1 d(ln f) at the new estimate, with the S of the step and in shares of the domain, must be no longer than at the estimate before it. A new estimate below the mismatch target is always taken.
     - ``tests/test_rings.py`` (a step along the valley is taken though its largest mismatch grew), bench ``rings`` at drift_b.
   * - K3
     - medium
     - det S changes sign between the reference die and drift_b (-1.1e-7 and +2.3e-7 per mV, mV and nm in the trial), so the map from shift to frequencies folds inside the domain and two dies can share three frequencies.
     - det S of every kept estimate is printed in the bench's and the library's reports. The estimator does not restart from other dies. The twin of the chip at (+20, +20, -6) is reported as a limit of these three rings on the kit.
     - ``tests/test_rings.py`` (each kept estimate carries the determinant of its matrix), Results, section Ring oscillators.
   * - K4
     - low
     - S from the coarse runs cannot move a converged estimate, but it steers an iteration that stops early.
     - No change. The report prints S from extrapolated frequencies beside S from the coarse runs.
     - Results, section Ring oscillators.
   * - K5
     - low
     - With kP and kN swapped, the trial accepted the first step at drift_a, because PPASS_I's dL term absorbed part of the wrong move, and then stopped 77.4 mV off. The plan expects the error to double at each step.
     - Results say what the fault does at each corner. spec:ring_dvthn is not a second expected failure, since each [[fault]] entry runs the bench at three corners.
     - Fault ``swap_kp_kn_rings``, ``tests/test_rings.py`` (swapped columns give an estimate that misses).
   * - K6
     - medium
     - A stop time of 4.5 reference periods holds only 2.0 PPASS_I periods of the drift_a chip.
     - Every run's stop time, the chip's too, comes from the period predicted at its own die, from the nearest die already measured and S at the reference die, which is known before the chip runs. A run short of crossings fails the bench with the ring and the die named, and is not run again.
     - ``tests/test_rings.py`` (the prediction from the nearest die, too few crossings fail).
   * - K7
     - medium
     - The bench read the truth through ``units.from_corner`` and simulated the chip apart from it, so the length fault broke the yardstick and not the recovery.
     - The chip's shift is read through ``units.from_corner``, the path a corner takes, and the truth is the corner's parameters times fixed factors in the bench.
     - ``tests/test_rings.py`` (the truth is read apart from units, the chip reaches the deck through units), fault ``dl_micrometre_as_nanometre``.
   * - K8
     - medium
     - The bench and the two ring faults each run three corners, about 2,500 s of CPU, within a CI limit of 45 minutes on 2 cores.
     - The CI time is measured on two cores and recorded. A [[fault]] entry cannot name its corners, so both ring faults run all three.
     - Results, section Continuous integration.
   * - K9
     - low
     - A step held on every axis at a vertex of the domain is zero, does not change the mismatch, and repeats until ten iterations.
     - Such a step ends the iteration with the estimate it has.
     - ``tests/test_rings.py`` (a step held on every axis ends the iteration).

Review of the second landing
----------------------------

Rows X come from the review of the landing on commit d3dd193. A clean clone ran ``.ci/run`` and the sign-off arcs check was run on Liberty written from the committed surrogate at eight dies inside the domain that the project had never simulated. Rows X1 and X2 are measurement faults that the project's own study could not see, because it compared the surrogate with the testbench that trained it.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - high
     - The testbench measured the second edge of an arc 0.99 ns after the first, when the internal nodes of a series stack still held what the first edge left. xor2_1 B to X rising with A high, tt, 87.8 ps and 1.157 fF, took 89.29 ps after B rose against 92.22 ps from the DC state, and the committed tt Liberty gave 89.3 ps where sign-off measured 92.2 ps, 0.63 of the bound at the reference die itself. nor2_4 A rising and a21oi_2 A2 rising were 2.8 % and 2.6 % off at tt.
     - Every edge is a transient of its own from the DC operating point of its input vector, as the sign-off decks run it. A run is still one table point at one shift with both edges, in two transients. The bench is compared with an independent single-edge deck (``decks/single_edge.sp``, run by the ngspice program in batch mode) at one point of every cell, within 0.1 %, by ``icon-drift second-simulation``, which ``make library`` runs.
     - ``tests/test_second.py`` (the bench against the deck at the xor2_1 point within 0.1 %, the deck's 92.2 ps there, a difference just past the limit, both orders of the worst, a failed, missing or garbled measure and a missing ngspice), ``models/reports/second_simulation.txt``.
   * - X2
     - high
     - The step test covered delay and transition only, and the trapezoidal rule rang in the supply current after a 10 ps edge into a large load. nor2_4 A rising with B low at 10 ps and 251.8 fF gave 330.4 fJ of internal energy at the family's step of 1/128 of the time scale against 33.3 fJ at 1/512 and 1/2048, and sign-off's energy check failed on such values at three of the eight dies.
     - Gear integration, and energy in the step test with the project's bound of 5 % or 1 fJ, whichever is larger, where a halving may move energy by half of that bound.
     - ``tests/test_characterize.py`` (energy just past half its bound halves again, at the 5 % part and the 1 fJ floor, both orders of the larger move), ``tests/test_engine.py`` (the nor2_4 point converges and its energy is within the bound of a run at a sixteenth of its step).
   * - X3
     - medium
     - Gear at ngspice's default truncation tolerance (trtol 7) let the delay of that nor2_4 point wander by 0.4 ps a halving between 1/256 and 1/2048 of its time scale (cell_fall 216.50, 216.90, 217.31, 217.47 ps), more than a fiftieth of the bound, so its step test never converged. A smaller reltol did not remove the wander.
     - The testbench takes the sign-off decks' tolerances (reltol 1e-3, chgtol 1e-16, trtol 0.15), under which the same point gives 217.51 ps at every step from 1/16 to 1/2048 and converges at 1/32.
     - ``tests/test_engine.py`` (the nor2_4 point), the deck template ``decks/characterize.sp``.
   * - X4
     - medium
     - The project had no energy check of its own, so energy was judged only by sign-off's factor of 1.35 at sampled points.
     - ``icon-drift energy-check`` compares every energy point of a surrogate's families at each specification corner with ngspice at a quarter of the family's step, within 5 % or 1 fJ. CI runs it on the CI sample (``make energy``).
     - ``tests/test_energycheck.py`` (a point just past the bound at the 5 % part and at the 1 fJ floor, the quarter step, both orders of each worst pick, a missing or garbled surrogate, a family without a step), the CI stage ``energy``.
   * - X5
     - medium
     - The chip at (+20, +20, -6) is recovered at (-8.67, +15.94, -1.60), 28.7 mV off in dVthp against the specification's 3 mV, because the STD frequency is not monotonic in dL and a second die gives the same three frequencies. It was found by probing and stood only in the results.
     - A test case that runs the recovery with ngspice as the ring report does, marked as a strict expected failure, and a row in ``signoff/pending`` with its measured error. It runs for minutes, so ``make misses`` runs it in CI apart from the short tests. It is not a gate of the sign-off configuration.
     - ``tests/test_rings.py`` (the recovery of the chip at (+20, +20, -6)), the CI stage ``misses``.
   * - X6
     - medium
     - nor2_4, a21oi_2, o22ai_1 and xor2_1 were judged only at the two drift corners, and the probe report covered inv_1, nand3_1 and mux2i_1.
     - ``icon-drift probe`` over every cell at the five probe dies, on the repaired bench.
     - ``models/reports/probes_tt/``, a report per cell over every cell, Results, section Probe dies.
   * - X7
     - low
     - ``mis.py``, ``probe.py`` and ``rings.py`` imported ``corners`` and ``UsageError`` from ``cli.py``, which imports them back.
     - Both live in ``icon_drift/limits.py``, below every module that uses them.
     - The test suite imports every module.
   * - X8
     - low
     - CI's stage times on two cores were last recorded before these changes.
     - The stage times of ``.ci/run`` on a fresh clone held to two cores are recorded after them.
     - Results, section Continuous integration.
   * - X9
     - low
     - The ss and ff base corners' locked specification was missing from ``signoff/``, so the lock check failed.
     - ``signoff/icon_drift_ssff.limits.toml`` is copied unchanged from the lock, as is ``icon_drift_sg13g2.limits.toml``, and CI runs ``signoff/icon_drift_ssff.toml`` whole after the tt configuration.
     - ``signoff lock``, which sign-off runs first.
   * - X10
     - high
     - The committed inv_1 and nand3_1 part, the CI sample built from its fit shifts and steps, its kit-point Liberty and the MIS surrogate all came from the two-edge bench with the trapezoidal rule. The tt sidecar's entries moved by up to 0.0369 of the bound when played back on the repaired bench (a21oi_2 A2 and B1 rising, skew -300 ps), more than a fiftieth.
     - inv_1 and nand3_1 are rebuilt and merged in place of their part (``icon-drift merge --replace``, which refuses to drop part of one build), the kit-point samples rewritten and the MIS surrogate retrained. The other five cells stay in the library until the table-basis build refits them and stand in ``signoff/pending`` as one row with their measured error at the probe dies.
     - ``tests/test_library.py`` (a rebuilt part replaces its cells, part of one build cannot), the sign-off check rebuilt, ``models/samples/mis_playback.txt``, Results, sections The per-point field, Probe dies and Multiple-input switching.

Review of the table basis
-------------------------

Rows T come from the review of the plan's change to a basis of table shapes, and rows Y from one fresh review of the requirement and the plan, which ran ngspice trials of its own on nand3_1, inv_1 and a21oi_2 with a design of its own. Rows Y1, Y2, Y4, Y5, Y6 and Y8 changed the build from the plan as written. The figures of the seven-cell build are in the results page, section Table basis.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - Relative changes run into the hundreds where a delay passes near zero (nor2_4 B cell_fall -0.40 ps at 0.651 ns and 0.955 fF), the greedy choice picks those points first, and run noise of a fiftieth of the 2 ps floor took nor2_4 B to 1.08 of the bound in the plan's trial.
     - Changes are scaled by max(abs(y0), 40 ps) for delay and slew and by the table's largest magnitude at the reference die for energy.
     - ``tests/test_basis.py`` (the scales, noise at a fiftieth of the floor near a delay through zero) and the probe dies over every delay and slew point of all seven cells.
   * - T2
     - medium
     - The checks cannot see the basis's error at points that are neither sampled nor checked (a21oi_2 B1 state 0, 0.163 at its checked points and 0.360 at 1.5 ns and 14.1 fF).
     - A validation shift, a design shift simulated over the whole grid and predicted from its sampled points, joins the basis where it misses a quarter of the bound, at most three times (row Y1).
     - ``tests/test_basis.py`` (a validation grid at 0.26 of the bound joins and one at 0.24 does not, no more than three join). Each family's validation figures are stored in the surrogate.
   * - T3
     - medium
     - The budget did not add up with checks on every kit point and two transients a point.
     - A run is one point at one shift with both edges. Checks take the sampled points and 16 of the 49 kit points.
     - The run and transient counts of the seven-cell build in the results page.
   * - T4
     - high
     - Energy in the step test at a fiftieth of a 1 fJ floor never converges at nor2_4 A into 251.8 fF.
     - A halving may move energy by half of 5 % or 1 fJ.
     - Built on main: ``tests/test_engine.py`` (the nor2_4 point).
   * - T5
     - medium
     - The ss and ff corners sit at each base's reference die, so the test that keeps fit and check shifts away from the held-out shifts fails as written.
     - Held-out shifts of a base are the corners whose shift differs from its reference die.
     - Not built yet, it belongs to the base corners.
   * - Y1
     - high
     - The left-out test fails at every corner of every family the review ran, 0.44 to 1.21 of the bound for nand3_1 A and 0.48 to 2.59 for inv_1 A at m = 8 and p = 12, because the 21 terms at the eight corners fall on eight orthogonal functions and leaving one out asks for an extrapolation. Three added lattice shifts left nand3_1 A at 1.21 and moved its probe worst from 0.297 to 0.305. The first table-basis build, which grew on the left-out test, added three basis shifts to every family of inv_1, nand3_1 and xor2_1.
     - Each corner left out in turn is kept as a recorded figure only. The basis is judged at every point by a validation shift, the design shift farthest from the reference die and the basis shifts, whose whole grid is simulated and predicted from its sampled points. A miss of a quarter of the bound makes it a basis shift and the next farthest design shift is tried, at most three times. A validation grid that passes stays a fit shift.
     - ``tests/test_basis.py`` (just past and just within a quarter of the bound, three joins at most), and the validation figures of every family of the seven-cell build.
   * - Y2
     - high
     - With all five check additions and three left-out additions the library needs 19.63 runs per point at p = 12 against 16, nand3_1 20.57 and xor2_1 21.20 against 20. p moved the nand3_1 A probe worst only from 0.284 to 0.300 between 8 and 16.
     - A run ledger over the build gives each family the allowance that keeps the library within 16 runs per table point and its cell within 20. A validation grid or an addition that could pass it, counted at its most, is not made and the surrogate records it. Twelve sampled points per family.
     - ``tests/test_basis.py`` (an addition that would pass the allowance is not made and the same family with room makes it, the ledger lends savings up to the cell's cap and nothing past the library's), and the runs per point of the seven-cell build.
   * - Y3
     - high
     - Energy rows scaled by the table's largest magnitude weigh like delay rows in the shared least squares, so energy noise of 0.3 fJ, inside the step test's own tolerance, took the nand3_1 A delay and slew worst at six dies from 0.287 to 1.31 of the bound.
     - Energy gets a basis and coefficients of its own from the same runs and sampled points, and only the delay and slew basis chooses the points and judges the checks.
     - ``tests/test_basis.py`` (energy noise of 0.3 fJ leaves the delay and slew fit within 0.05 of the bound). The first table-basis build of inv_1 and nand3_1, with the left-out test, at p = 16 (``icon-drift library --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --processes 8``, 13,214 runs) gave 0.416 of the bound at the five probe dies, against 0.473 with energy stacked (12,738 runs) and 0.404 for the per-point field.
   * - Y4
     - medium
     - A CI sample that takes its own left-out and check decisions on 7 by 7 ended a21oi_2 with 15 basis shifts against 8 and missed the rebuilt comparison by 1.69 of its tolerance. Replaying the committed decisions gave 0.03 to 0.26.
     - CI replays the committed basis shifts, additions, validation grids and step and runs no check or validation test, as ``train_cell`` does with a surrogate's meta.
     - ``tests/test_train.py`` (the replay takes the stored fit shifts, basis shifts, validation grids and step and runs no check, and a missing or garbled stored basis fails), ``tests/test_basis.py`` (a replay adds nothing), and the ``rebuilt`` check of sign-off against the committed kit-point sample built by the same command.
   * - Y5
     - medium
     - Pin capacitance and leakage are scalars with no grid to share, and a family's fit shifts differ after additions.
     - Capacitance takes the fit shifts of the family that measures it, leakage the 30 design shifts, both outside the basis.
     - ``tests/test_basis.py`` (the capacitance point stays sampled at every fit shift through an addition).
   * - Y6
     - medium
     - The farthest lattice point from the basis shifts is degenerate, the reference die itself or a tie of 24 points.
     - The reference die counts among the taken shifts, the candidates are the design shifts outside the basis, and a tie goes to the smallest shift in sorted order.
     - ``tests/test_basis.py`` (the farthest candidate in both orders).
   * - Y7
     - low
     - The singular value threshold of 1e-6 never truncates, the smallest kept ratio being 0.0056 to 0.0066 at m = 8.
     - Kept. Every basis shift's direction stays in the basis, and the validation test and the checks judge the span.
     - The basis sizes of the seven-cell build, stored per family.
   * - Y8
     - low
     - The plan does not say whether the sampled points are chosen again after an addition. Keeping them gave a probe worst of 0.124 against 0.107 re-chosen, and re-choosing brings in 4 to 7 new points.
     - The sampled points are chosen again after an addition, and the cap counts a fresh set of them at every other fit shift.
     - ``tests/test_basis.py`` (the capacitance point stays sampled through an addition).
   * - Y9
     - low
     - Close side states must be maxed after prediction. A synthetic close pair fitted as one family gave 0.57 against 0.48 as separate families.
     - Each side state is its own family. The Liberty took the slowest state at the requested die until Z1 gave each state its own timing group.
     - ``tests/test_library.py`` (each group holds its own state).
   * - Y10
     - low
     - The kP and kN swap shows at 57.45 of the bound on nand3_1 A cell_fall at drift_a in the basis form, as in the per-point form, because the path sum is linear. A writer that used the direct sum of terms would disarm the fault.
     - The spread fields go through the Gauss path sum as before.
     - ``tests/test_basis.py`` (the spread fields through the path sum) and the ``swap_kp_kn`` fault entry of sign-off on the surrogate built on the table basis.
   * - Y11
     - low
     - Tables through zero at tt, such as a21oi_2 B1 cell_fall at -2.54 ps, gave 0.32 of the bound with the 40 ps floor.
     - None beyond T1.
     - The T1 test.
   * - Z1
     - high
     - Found by the probe dies on the seven-cell build. a21oi_2 B1 fall_transition at (-65, +65, -4.5), 0.0878 ns and 27.85 fF, is 1.133 of the bound. Side states A1 A2 = 01 and 10 differ in fall delay by 0.10 ps in ngspice and by 0.014 ps in the other order in the surrogate, and the Liberty takes the transition of the state it finds slowest, 4.2 ps away from the other's. Each side state alone is within 0.294 of the bound at that die.
     - A timing group per side state with its ``when`` and ``sdf_cond``, each judged against its own state. The kit's Liberty writes no conditional timing group, only conditional leakage and internal power. Rows C1 to C10 hold the review of the change.
     - ``tests/test_probe.py`` (the three groups at that point within 0.6 of the bound) and ``models/reports/probes_tt/a21oi_2.txt``.
   * - Z2
     - medium
     - CI on two cores (``taskset -c 6,7`` on commit 30b2e9f, the other six cores busy) took 48.0 minutes, above the 45 that the table-basis issue allows. Every run of the testbench set its slew, load and levels by ``alterparam`` and ``reset``, and the reset, which reads the model library again, took 70 % of a small nand3_1 pulse.
     - The shift alone goes through ``alterparam`` and ``reset``, when it moves. The sources and the load move by ``alter``. A comparison family of nand3_1 A over its 168 points at (0, -40, +9) took 9.3 s on two cores against 20.9 s.
     - ``tests/test_engine.py`` (a run after runs at another shift, point and cell equals the first, and a bad alter fails), ``tests/test_second.py`` (the bench against an independent single-edge deck) and the two-core CI run in ``results.rst``.

Review of conditional timing groups
-----------------------------------

One fresh reviewer read the plan, ``signoff help`` and the change of Z1, and ran trials of its own with OpenSTA, Yosys, ABC's source, ngspice on the kit's netlist at tt and Icarus Verilog. Its table values come from one table point at tt, 0.0878 ns and 27.85 fF, so they show the spread between side states there and not its range over the grid. At that point a21oi_2 B1 rises in 210.2, 270.1 and 289.2 ps for A1 A2 = 00, 01 and 10, and o22ai_1 A1 falls in 203.5, 212.4 and 167.5 ps for B1 B2 = 01, 10 and 11.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The kit writes one unconditional group for these arcs, near its slowest state. Pairing each conditional group with it brings the faster states into the reference median, up to 31 % below the kit's table at the trial point.
     - Kept. Sign-off pairs each group with the kit's table under the group's name (``B1-Y@!A1&A2``). At tt the median is 10.61 % over 30,160 entries, 11.04 % over the 17,920 of conditional groups, against 9.47 % over 18,768 with the slowest state. The ss and ff corners of the next phase are judged the same way.
     - ``signoff run signoff/icon_drift.toml --only liberty,arcs,reference`` on commit db61aaf, and ``build/signoff/icon_drift/models/reference.tt.csv`` of that run.
   * - C2
     - medium
     - An unconditional default group beside the conditional ones would be judged against the slowest state and bring back the slew jump of Z1, and OpenSTA and ABC gain nothing from it.
     - No default group is written.
     - ``tests/test_arcs.py`` (one group per sensitising state, each condition true in its own state alone).
   * - C3
     - medium
     - Without case analysis OpenSTA's slew at the output is the largest over the groups, whichever gave the delay. With case analysis the delay follows the state, the slew still does not.
     - None. This is pessimistic. The paths bench sets no case analysis and counts the term in its stages.
     - The timed_paths row of sign-off. A path through a21oi_2 B1 under case analysis against ngspice is not built.
   * - C4
     - high
     - The single slowest table also served min paths, so a hold check through a21oi_2 B1 rising used 289.2 ps where A1 A2 = 00 takes 210.2 ps. With the groups a min path takes the fastest state.
     - Fixed by Z1. The paths bench judges max paths only.
     - A min-path bench is not built.
   * - C5
     - medium
     - OpenSTA writes ``sdf_cond`` into SDF as it stands and matches it on reading. Icarus refused ``COND !A1&A2`` and read ``A1 == 1'b0 && A2 == 1'b1``.
     - ``sdf_cond`` is written in the second form and names every side input in the kit's pin order.
     - ``tests/test_liberty.py`` (an OpenSTA SDF round trip with every cell arc annotated). SDF in a Verilog simulator is not tried.
   * - C6
     - low
     - The help does not say whether conditional groups alone satisfy the liberty check's rule that no arc is missing. OpenSTA warns on a ``when`` that names an unknown port.
     - None.
     - The run of C1: liberty 75 of 75 and arcs 942 of 942 items.
   * - C7
     - low
     - ABC keeps the largest of each table over the groups of a related pin and skips a group whose grid differs from the first.
     - Every group of a cell is written on the cell's grid.
     - ``tests/test_library.py`` (one grid over the groups of a21oi_2, o22ai_1 and mux2i_1).
   * - C8
     - low
     - The change named timing groups only.
     - Each state's internal_power group carries the same ``when``. The energy check judges each side state's family.
     - The arcs check's energy items in the run of C1, and ``make energy``.
   * - C9
     - low
     - Timing groups grow from 21 to 31, and the sign-off arcs check simulates each at every corner.
     - None. On two cores the arcs check took 833 s for 942 items, against 738 s for 654 before (CI runs of commits 06d60ca and da506ab), and CI stayed within 45 minutes after Z2.
     - The CI run on two cores in ``results.rst``.
   * - C10
     - low
     - The plan's text and the study's report name an arc without its state.
     - The method page gives the groups, and the study, the probe dies and their reports name a group by its ``when``.
     - ``models/reports/probes_tt/`` and ``models/reports/study.txt``.

Base corners
------------

Rows G come from the first runs at the ss and ff base corners, the grids and the kit check of ``results.rst``, section Base corners. G1, G2, G3, G4 and G6 are answered. G5 is answered in part and stays open on E1, and G7 is answered but for the ss grid of nor2_4.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - high
     - On the ff section at -40 C and in ngspice's default mode (G6) the drift pMOS (pfet_01v8_hvt, w 1 µm, l 0.15 µm) at dL = -12 nm stops BSIM4 with a negative saturation velocity, so the kit check fails at ff and ff_drift, and four of the eight basis shifts of an ff build cannot run.
     - Each base's length domain follows the plan's 25 % rule on the drift devices' saturation current, -7 to +12 nm at ff, where the pMOS carries 21.21 % less at -7 nm and 27.07 % less at -8 nm, and the kit check stays inside its base's domain. At ff and ff_drift it gives kit_delvto of 1.5e-11 mV and kit_xl of 8.4e-13 %.
     - ``models/domains.txt`` (``icon-drift check-kit --domain``), ``tests/test_domain.py``, ``tests/test_kitcheck.py`` and the kit rows of ``signoff/icon_drift_ssff.toml`` at ff and ff_drift.
   * - G2
     - high
     - At ss the pMOS shifted by xl to -12 nm carries 0.70 % more current than the kit's pMOS drawn 12 nm shorter, and at +12 nm 0.64 % less, past kit_xl's 0.5 %. At tt the figure is 0.17 %. The check drives both devices at 1.8 V at every corner, not at the ss supply of 1.6 V.
     - The check drives its devices at the corner's supply. The length terms are those of H3, and the drift wrappers now take them at the shifted length.
     - ``signoff sim signoff/icon_drift_ssff.toml kit`` and ``tests/test_kitcheck.py``.
   * - G3
     - medium
     - The kit's ss grid reaches 5 ns, where a delay at a small load passes through zero, and inv_1 and nor2_4 still missed half the bound at a midpoint after three rounds of refinement (inv_1 0.767 of the bound at 5 ns and 1.9 fF).
     - Refinement allows five rounds. Both ended in their fourth, and every tt grid still ends within three.
     - The grid files of ``models/grids/ss`` with their rounds.
   * - G4
     - medium
     - timed_paths at ss reaches 9.86 % against the limit of 10 %, on path b[1] falling to y[2] rising, where OpenSTA gives 1,186.0 ps and ngspice 1,079.6 ps. Its first stage, inv_1 rising into 11.27 fF at a 100 ps input, takes 179.1 ps in OpenSTA and 145.7 ps in ngspice, and its last, mux2i_1 A1 rising into 5 fF, 214.6 ps against 173.1 ps, while the arcs check passes those tables at the points it samples. At tt the same design gives 7.13 % and at ss_drift 4.45 %.
     - Traced, with no change to the project. inv_1's output drives nor2_4 B and xor2_1 B, 8.02 and 3.25 fF in the Liberty, and every vector that sensitises the path holds the nor2_4's A high, so its output never moves and its B pin draws 5.12 fF. With 11.27 fF lumped on the net the path deck gives the table's 179.1 ps, and with the fanout as it is 145.7 ps. The Liberty's 8.02 fF is right where that nor2_4's output switches (8.020 fF measured with A low), and a capacitance range does not help, since OpenSTA takes its upper end on a max path. Given the held pin at 5.12 fF, OpenSTA gives 149.3 ps for the stage and 6.17 % for the path. The last stage's gap is OpenSTA taking the slowest of mux2i_1 A1's groups (214.6 ps) where the vector holds A0 low (188.5 ps).
     - ``signoff sim signoff/icon_drift_ssff.toml paths --corner ss`` on the first ss build, with path decks that lump the load, tie the held input low or measure each fanout pin's charge, and ``results.rst``, section Base corners.
   * - G5
     - high
     - The ss surrogate misses at the probe die (+65, -65, -10.5) counted from ss, in cell_fall of six cells and 13 timing groups, nor2_4 A worst at 1.286 of the bound and inv_1 A at 1.110. The build's checks and validation shifts ended at 0.480 and 0.302, and none lies near that die, 1.5 nm from the basis shift (+65, -65, -12). The tt surrogate gives 0.409 there.
     - The table checks gain the face level at every base (D1), ss is rebuilt with it, and a cell that misses the bound at a probe die of its base is left out of every Liberty of that base. The face checks find the bend and add shifts there, but the field does not follow it (E1). At (+65, -65, -10.5) the ss surrogate rebuilt in the kit's ngspice mode misses the bound in nor2_4 (1.140), a21oi_2 (1.134) and mux2i_1 (1.077), all three left out of every ss Liberty and listed in ``signoff/pending``, and three more cells stand between 0.6 and the bound.
     - ``models/reports/probes_ss/``, the listed miss of inv_1 at that die against 0.6 in ``tests/test_probe.py`` (``make misses``) and the row ``phase2:ss_face_field`` of ``signoff/pending``.
   * - G6
     - high
     - Runs lacked the kit's spinit, so at ss and ff the hd pMOS took the wrong width bin. inv_1 at ff_drift, 142.5 ps and 199.1 fF, rose in 1665.3 ps against 1534.3 ps.
     - Every run starts with the kit's initialisation.
     - ``tests/test_spinit.py``
   * - G7
     - medium
     - Grids were refined at the reference die alone. At ss_drift xor2_1 B cell_fall midway in the last slew interval missed the 2 ps floor.
     - Midpoints meet half the least bound over the served dies. Every grid is refined so but ss nor2_4's, whose build on such a grid worsened its probe miss.
     - ``tests/test_between_points.py``, at ss_drift and at a tt die where xor2_1's falling delay bends across a slow input.


Review of the base corners
--------------------------

One fresh reviewer read the plan's section Base corners with the sections it rests on, both locked limits files and ``signoff help``, and ran ngspice trials of its own with drift wrappers it wrote, on the kit's tt, ss and ff sections. Its report arrived after the project's CI run on commit e4fa176. H2, H3 and H5 are built since, and H7 and H9 are measured at ss. At ss plus (+65, +65, +12) every cell still switches, inv_1 rising slowest at 7.95 ns of delay, and the step test converged within 1/128 of the time scale, so no family needed all six halvings.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - high
     - On the ff section the pMOS pfet_01v8_hvt loses its current as dL goes negative. At -40 C and 1.95 V the 1.0/0.15 µm device carries 159.8 µA at dL 0, 104.9 µA at -7.5 nm, 59.2 µA at -10 nm and 16.2 µA at -11.5 nm, and stops BSIM4 at -12 nm (G1). ff_drift at -7.5 nm already sits where the pMOS has lost 34 %, against 0.8 % at tt.
     - The plan's Domain of a base answers it, as built for G1. ff_drift moved to -5 nm in the locked file.
     - ``models/domains.txt``, ``tests/test_domain.py`` (the committed domains against the sweep, an ff request at -7 nm refused).
   * - H2
     - high
     - At ss plus (+65, +65, +12) the rising outputs of o22ai_1, mux2i_1 and xor2_1 are still up to 3.2 % from the rail at the stop of the 72 kΩ window, and o22ai_1 needs 71.5 kΩ even at the ss reference die. An ss build would stop at its first such basis run.
     - Each base sets its own settling resistance. At ss plus (+65, +65, +12), on the fastest slew and the largest load of each cell's ss grid, every arc and side state, the slowest output needs 86.8 kΩ (o22ai_1 A1 rising into 151.1 fF), mux2i_1 86.1 and xor2_1 85.8, the other cells at most 49.2. The ss base takes 108 kΩ, a quarter above it. tt keeps 72 kΩ. ff keeps it too and is not measured, but no run of the ff build failed to settle.
     - ``tests/test_bases.py`` runs the o22ai_1 point at the ss window, which settles, and at the tt window, which fails to settle.
   * - H3
     - high
     - kit_xl misses at ss because the kit scales its corner threshold offset with the drawn l, which a drawn-length change moves and xl does not. The reviewer measured 0.82 % at 1.6 V and 0.70 % at 1.8 V for the pMOS at -12 nm, 0.30 to 0.35 % at ff and 0.17 % at tt (G2).
     - The drift wrappers take every l of the kit's delvto expression as l + dL, in the kit's micrometres. xl and a drawn length now agree within 7e-13 % at tt and 1.2e-12 % at ss. At tt the pMOS moves by up to 1.45 mV at ±12 nm through the kit's own length terms, and the tt surrogate's probe-die worst over inv_1 and nand3_1 rose from 0.422 to 0.557 of the bound on the new wrappers, so the tt surrogate and the MIS sidecar are rebuilt on them. The corner shift bench no longer takes out the kit's length term, which the drift device now carries as the reference does.
     - ``signoff sim signoff/icon_drift.toml kit`` and ``signoff sim signoff/icon_drift_ssff.toml kit`` at the domain edges, ``tests/test_devices.py``.
   * - H4
     - high
     - The plan gives no run count for CI with two configurations. By the reviewer's count the two CI samples take about 12.5 minutes on two cores, 21 with every addition, and unseen_tables over every refined point adds about 7 minutes a corner, buying nothing at the reference dies of ss and ff.
     - CI prints each stage's minutes. The ssff configuration ran whole as a stage of ``.ci/run`` in a fresh clone (``results.rst``, section Continuous integration), and CI keeps it out while its timed paths at ss and ss_drift fail. No two-core run was made.
     - The CI stage times on eight cores in ``results.rst``.
   * - H5
     - medium
     - The plan does not say which committed sample the rebuilt CI sample of each base is compared with.
     - ``signoff/icon_drift_ssff.toml`` names ``models/samples/kit_points_ssff`` against ``build/sample_ssff/lib``, which ``make sample-ssff`` retrains from scratch. The ss sample is built, the ff sample is not.
     - The rebuilt check of the ssff configuration, 2 of 2 at ss outside CI.
   * - H6
     - medium
     - Leakage at ff and -40 C is mostly ngspice's gmin of 1e-12 S. inv_1 with A low reads 3.83 pW against 25.6 fW with gmin 1e-18 and 17.3 fW in the kit, and nand3_1's four lowest states read alike, so the state order is lost. At tt the same state reads 3.46 pW against 0.196 pW in the kit.
     - Leakage operating points run at gmin 1e-18 S at every base and the next run resets the deck's options, so transients stay bit-identical. inv_1 A low reads 25.67 fW at ff (17.26 fW in the kit) and 221.8 fW at tt (195.8 fW). Where 1e-18 and 1e-21 differ, they differ by under 1 %. The sign-off arcs check compares leakage at its configured gmin and at 1e-15, so no sign-off option is changed. The tt surrogate's leakage is measured again on its design (``icon-drift refit-leakage``), as is the ss build's, whose pools started before the change.
     - ``tests/test_leakage.py`` (at ff a 20 mV rise of dVthn lowers inv_1's A-low state by more than 5 %, the kit's order at zero shift and at the domain's fast corner, a transient after a leakage point unchanged, a refused gmin and a garbled state fail).
   * - H7
     - medium
     - On plain netlists the reference median is 20.8 % at ss and 13.7 % at ff (9.2 % at tt). Each cell's ss cell_fall median lies between 25.1 % and 31.1 %, and o22ai_1 at ff is 22.4 %.
     - Measured on the written Liberty, 20.40 % at ss and 11.47 % at ff, and per cell and table type by ``icon-drift reference-table`` from the sign-off reference check's own entries. At ss each cell's cell_fall lies between 25.0 and 38.3 %.
     - ``signoff run signoff/icon_drift_ssff.toml`` in a CI run, ``results.rst``, section Base corners, ``tests/test_reference.py``.
   * - H8
     - low
     - At |Vds| = 50 mV the threshold follows delvto within 0.07 mV on all three sections, at |Vds| = VDD it falls short by up to 0.90 mV.
     - The kit check measures at |Vds| of 50 mV, and its report says so.
     - ``signoff sim signoff/icon_drift_ssff.toml kit`` at ss.
   * - H9
     - low
     - Grids and budget per base are not specified. The ss grid needs more refinement than tt's, and a family costs 9 + 600/N runs per point, over 20 below 55 points.
     - Each base's grid starts from the index grid of its own kit Liberty (G3), and every base keeps the table basis's budget of 16 runs per point over the library and 20 in a cell.
     - The grid files of ``models/grids/ss`` and ``models/grids/ff``, and the ss and ff builds in ``results.rst``, 12.69 and 11.90 runs per point over the library, at most 14.18 and 12.29 in a cell.
   * - H10
     - low
     - The engine session, the zero-shift equality test and check-kit are described for tt at 25 C only.
     - The engine takes the section, temperature and supply of the base. The equality test at ss and ff is not built.
     - ``tests/test_bases.py``.


Review of the domain of a base, the face level and the second kit
------------------------------------------------------------------

Rows D1 to D4 come from the review of the plan's sections Domain of a base, Fidelity at the build's own shifts, Sign-off of the base corners and Second kit, kept here with what covers each. D1 is built and measured, and D2 is built. D3 waits on the second kit. D4 is measured on eight cores only.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The rule that judged a build at its own whole grids could not see the ss miss. On inv_1 A cell_fall the first ss surrogate is 0.034 of the bound over the whole grid of its basis shift (+65, -65, -12) and 0.98 at (+48.75, -48.75, -10.5), where no check looked.
     - The table checks gain the face level (±48.75, ±48.75, ±10.5), and the build judges its field over every whole grid it simulated. The rebuilt ss build's face checks found the bend (inv_1 0.994 of the bound at (-48.75, -48.75, -10.5) in its first fit) and added those shifts, but the 21-term field then missed half the bound at its own additions (inv_1 0.672), so the face level sees the bend and cannot make the field follow it (E1).
     - The ss rebuild, its whole-grid report ``models/reports/fidelity_ss.txt`` and its probe dies, ``tests/test_basis.py`` (a validation grid just past half the bound joins, one just under does not), ``tests/test_probe.py`` (the probe dies apart from every shift of both committed builds).
   * - D2
     - high
     - Mapping the ff domain onto -1 to +1 would move the reference die off dL = 0. The first ff domain, -6 to +12 nm, put it at +3 nm, where inv_1's tables at ff had moved by 0.27 to 0.37 of the bound.
     - Normalised coordinates stay tt's at every base. A cut domain takes tt's lattices, basis corners and probe dies with every negative dL times its floor over -12 nm, and chooses its own design on its lattice (``models/design_ff.txt``).
     - ``tests/test_shift_sets.py`` (the lattices of every base, the ff design on its own lattice and domain, the held-out shifts apart), the ff build and its probe dies.
   * - D3
     - high
     - On sg13g2 a kit check of the length against a device drawn at l + dL passes by construction.
     - The lock's length row for that kit is corner_length, run in the sign-off command's own decks.
     - Not built. The second kit is the row ``phase2:sg13g2_stdcell`` of ``signoff/pending``.
   * - D4
     - medium
     - The CI budget left out the base corners' and second kit's configurations and slew-dependent MIS.
     - CI runs the ssff configuration whole after tt and prints each stage's minutes.
     - The CI stage times on eight cores in ``results.rst``. The two-core run with both configurations was not made.

Review of the face level and the cut domain
-------------------------------------------

One fresh reviewer read the plan, the earlier review, the two issues of the ss and ff bases and a description of the change (the face level, the judgement at whole grids, the face checks on the committed tt build, the probe record and the cut-domain lattices), without the project's code. It counted the runs from the plan's rules and ran numpy trials of the loop of checks and additions on made-up bends near the face, and ngspice trials of an inverter it built from renamed copies of the kit's devices at tt, ss and ff. E5 is answered by the tt rebuild, E3 and E8 as their rows say, E2 and E4 are built in part, and E1, E6 and E7 are not built.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - The face checks see a bend near the face but the 21-term field cannot follow it. On a made-up response flat to -7 nm and rising 24 % to -12 nm the loop with twenty checks made five additions and met every check within 0.493 of the bound while (-65, -65, -8.25) missed by 1.50. The rebuilt ss build shows the same at its own additions.
     - Not built. More freedom in dL, for example u⁵, u⁶ and the thresholds times u⁴ and u⁵ (27 terms) with the eight face points as fit shifts at the sampled points, which brought the reviewer's four made-up cases to 0.30 to 0.52 of the bound at a noise gain of 1.57. It changes every base, so tt, ss and ff are rebuilt with it.
     - Not built. A case in ``tests/cases`` with its figure before and after, and the rebuilt probe reports. The row ``phase2:ss_face_field`` of ``signoff/pending``.
   * - E2
     - high
     - A validation grid that joins the basis has its sampled points chosen again, and a new point needs runs at every sampled-only fit shift and every check. The allowance counts the fit shifts but not the checks. With twelve points held while the basis grows the coefficients' noise gain rose from 5.3 at eight vectors to 32.5 at twelve in the reviewer's trial.
     - Partly built. The build simulates and counts the new points at every fit shift and check, and a basis that the sampled rows cannot determine fails. The allowance check before a join does not count the checks, and the sampled count does not grow with the basis.
     - ``tests/test_basis.py`` (a joined validation grid is not simulated again). The rest is not built.
   * - E3
     - medium
     - The eight face checks cost up to 224 runs a family, about 1.8 runs a point on a small grid such as nand3_1's, and a family with four or five additions may pass the cell's 20.
     - The run ledger already refuses an addition that could pass a cell's 20, counted at its most, and records why the family stopped. The runs per point of each family and cell are measured.
     - The run counts of the ss and ff builds in ``results.rst``.
   * - E4
     - medium
     - A cell is left out only past the whole bound, while the ss issue asks for 0.6 at the probe dies, and no probe die sits at the (-65, -65) corner on the short face.
     - Partly built. Every cell past 0.6 at a probe die is named with its error in ``results.rst`` and the pending list, and a cell past the bound is left out. The further probe dies are not added, since a new die must stay apart from every shift of the committed builds and would change every base's probe report.
     - The probe reports of each base.
   * - E5
     - medium
     - The face checks run on the committed tt build judge only its final field. A rebuild would judge them in every round and could take another addition, so ``make library`` does not reproduce the committed tt file.
     - The tt surrogate is rebuilt on the grids of its served dies with the face checks in every round and its whole grids recorded, as at ss and ff.
     - ``models/reports/fidelity_tt.txt``.
   * - E6
     - low
     - The MIS sweeps keep twelve checks and are played back only at the sign-off corners, none near the short face.
     - Not built. Play back the MIS tables at the tt probe dies in ``make library``.
     - Not built.
   * - E7
     - low
     - At ff a replacement check is chosen by its distance in tt's coordinates, so the short side, where the offset points lie nearer the fit shifts, never gets one.
     - Not built. Measure the distance with negative dL over the floor at a cut base.
     - Not built. The first ff build's three replacement checks all went to (-16.25, +16.25, +9). The ff build on the -7 nm floor made no addition, so it chose none.
   * - E8
     - low
     - The plan's wording replaces only the -12 nm level by the floor. At the first ff floor of -6 nm that left four length levels, too few for the fourth power of dL, and at -7 nm it leaves two levels 1 nm apart.
     - Every negative level is scaled, as ``method.rst`` states. The plan's text is the specification owner's to amend.
     - ``tests/test_shift_sets.py`` (the ff design separates every term on its own lattice).
