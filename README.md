# icon-drift

icon-drift predicts the timing of sky130_fd_sc_hd cells on a die whose pMOS threshold, nMOS threshold and gate length have moved by known amounts, and writes it as Liberty that OpenSTA and Yosys read. Each point of each delay, slew and energy table carries the linear sensitivity model of "Variation-Sensitive Monitor Circuits for Estimation of Global Process Parameter Variation" (Section II-B), taken as one sensitivity field over the whole shift domain. The fields of a table share a small basis of table shapes, so a table point costs at most 16 ngspice runs of the kit's own device models over the library. The paper's emulated chip, whose STD, PPASS_I and NPASS_I ring oscillators give back the shift of a die from their frequencies, is ported to the kit and described in `doc/rings.rst`. The method and its limits are in `doc/method.rst`, the measured figures in `doc/results.rst`.

## Use

On a fresh machine these two commands do all the set-up they need.

| Command | What it does |
|---|---|
| `make liberty` | writes `build/icon_drift_drift_a.lib`, the Liberty of the drift_a die of the specification, from the committed surrogate `models/surrogate.npz`, without simulation |
| `make test` | runs the short tests |

A Liberty for any other die in the domain comes from the same surrogate:

    .venv/bin/icon-drift liberty --shift dvthp=45mV,dvthn=-35mV,dl=7nm -o die.lib

`--base ss` or `--base ff` asks for a die counted from the kit's ss section at 100 C and 1.60 V or its ff section at -40 C and 1.95 V, with the header of the kit's Liberty of that corner and the base's own surrogate, `models/surrogate_ss.npz` or `models/surrogate_ff.npz`. Each term needs its unit (mV or V for a threshold, nm or um for the length). The domain is plus and minus 65 mV on each threshold. On the length it is plus and minus 12 nm at tt and ss and -7 to +12 nm at ff, where the kit's pMOS loses more than a quarter of its current below -7 nm (`models/domains.txt`, written by `icon-drift check-kit --domain`). A request outside a base's domain is refused. A cell is left out of the file, with a message naming the table and its measured error, where one of its check shifts or whole grids missed the bound or it missed the bound at a probe die of its base. At ss a21oi_2 and nor2_4 are left out this way, and without them the ss Liberty cannot be mapped by Yosys, so the timed paths at ss and ss_drift fail.

| Other target | What it does |
|---|---|
| `make grids` | measures the refined tt index grids, judged at the dies the tt surrogate serves, into `models/grids/`, and `make grids-ss` and `make grids-ff` those of the other base corners |
| `make design` | chooses the 30 fit shifts by D-optimality and writes `models/design.txt` (`icon-drift design --base ff` for the ff domain) |
| `make domains` | sweeps the drift devices' saturation current over dL at every base and writes each base's length domain to `models/domains.txt` |
| `make library` | fits every cell on the table basis and the design with its check shifts, judges the probe dies and keeps their misses in the surrogate, compares the bench with an independent single-edge deck at one point of every cell, writes the committed surrogate, the Liberty samples in `models/samples/` and the accuracy and step-noise reports in `models/reports/` |
| `make sample` | rebuilds the CI sample, inv_1 and nand3_1 at the kit's index points, on the committed basis shifts, fit shifts and steps into `build/sample/` |
| `make energy` | the project's own energy check: every energy point of the CI sample at each specification corner against ngspice at a quarter of the family's step, within 5 % or 1 fJ |
| `make misses` | the listed misses of `signoff/pending`, each a strict expected failure that runs minutes of ngspice |
| `make corners` | writes a Liberty per specification corner and the drift netlists that sign-off simulates |
| `make rings` | the ring oscillator experiment of `doc/rings.rst`, written to `models/reports/rings.txt` (part of `make library`) |
| `make probes` | compares the surrogate with ngspice over every table point of the CI sample's cells at five probe dies |
| `make signoff` | the corner libraries and the CI sample, then `signoff run signoff/icon_drift.toml` |
| `make benchmark` | times a Liberty written from the committed surrogate on one core |
| `make library-ss`, `make library-ff` | builds the base cell by cell, merges the parts into `models/surrogate_ss.npz` or `models/surrogate_ff.npz`, reports the field at the build's own whole grids, judges the probe dies and keeps their misses in the surrogate, and writes its Liberty samples and CI sample |
| `make sample-ssff`, `make probes-ssff` | the CI sample of both base corners, and their probe dies over the CI sample's cells |
| `make signoff-ssff` | the ss and ff corner libraries and CI samples, then `signoff run signoff/icon_drift_ssff.toml` |
| `make section-study` | how far the tt surrogate at the kit's ss and ff offsets stands from those sections, and the shift the rings recover from each, written to `models/reports/section_study.txt` |

`icon-drift merge` joins surrogates trained on different cells with the same design into one file. `icon-drift fidelity` judges a committed field at its build's own whole grids, and with `--checks` at check shifts its build never ran. `icon-drift refit-leakage` measures a committed surrogate's leakage again, its tables untouched. `icon-drift reference-table` gives the sign-off reference check's median error per cell and table type.

## Tools it needs

| Tool | Used for |
|---|---|
| Python 3.11 with NumPy | the package `icon_drift` |
| ngspice 45 and libngspice | every simulation, through ctypes |
| the sky130A kit under `$PDK_ROOT` | device models and their ngspice initialisation, cell netlists, the tt Liberty's header, grids and functions |
| OpenSTA (`sta`) and Yosys | reading the written Liberty in the tests |
| `signoff` | the project's sign-off |

`signoff run signoff/icon_drift.toml` and `signoff run signoff/icon_drift_ssff.toml` are the project's sign-off, the second for the ss and ff base corners. Each simulates the written Liberty again with ngspice and runs the benches. CI runs the first whole, and the second stays out of CI while its timed paths at ss and ss_drift fail (`signoff/pending`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which names what is not yet built and why.
