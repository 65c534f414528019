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
