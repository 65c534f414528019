PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
ICON := $(BIN)/python -m icon_drift
SURROGATE := models/surrogate.npz
SAMPLE := build/sample
CORE ?= 0
CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1
LIBRARY_CELLS := $(CELLS) sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__o22ai_1 \
  sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xor2_1

.PHONY: liberty test misses sample energy corners probes signoff library design domains grids benchmark clean

liberty: $(BIN)/icon-drift
	$(ICON) liberty -o build/icon_drift_drift_a.lib

test: $(BIN)/icon-drift
	$(BIN)/python -m pytest -q -m "not listed_miss"

# the listed misses of signoff/pending, each a strict expected failure
misses: $(BIN)/icon-drift
	$(BIN)/python -m pytest -q -rx -m listed_miss

$(BIN)/icon-drift: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test,plot]'
	touch $@

sample: $(BIN)/icon-drift
	$(ICON) train --cells $(CELLS) --fit-set $(SURROGATE) --grid kit -o $(SAMPLE)/surrogate.npz
	$(ICON) corners --surrogate $(SAMPLE)/surrogate.npz -o $(SAMPLE)/lib

energy: $(BIN)/icon-drift
	$(ICON) energy-check --surrogate $(SAMPLE)/surrogate.npz

corners: $(BIN)/icon-drift
	$(ICON) corners --surrogate $(SURROGATE) -o build/lib --netlists build
	$(ICON) mis --surrogate models/mis.npz -o build/lib

probes: $(BIN)/icon-drift
	$(ICON) probe --cells $(CELLS)

signoff: corners sample
	signoff run signoff/icon_drift.toml

grids: $(BIN)/icon-drift
	$(ICON) refine-grid $(LIBRARY_CELLS)

design: $(BIN)/icon-drift
	$(ICON) design -o models/design.txt

domains: $(BIN)/icon-drift
	$(ICON) check-kit --domain -o models/domains.txt

library: $(BIN)/icon-drift
	$(ICON) library --cells $(LIBRARY_CELLS) -o $(SURROGATE)
	mkdir -p models/reports/probes_tt
	-for cell in $(LIBRARY_CELLS); do \
	  $(ICON) probe --cells $$cell --record --report models/reports/probes_tt/$${cell#sky130_fd_sc_hd__}.txt; \
	done
	$(ICON) fidelity --recorded --report models/reports/fidelity_tt.txt
	$(ICON) second-simulation --report models/reports/second_simulation.txt
	$(ICON) corners --surrogate $(SURROGATE) -o models/samples
	$(ICON) train --cells $(CELLS) --fit-set $(SURROGATE) --grid kit -o $(SAMPLE)/surrogate.npz
	$(ICON) corners --surrogate $(SAMPLE)/surrogate.npz -o models/samples/kit_points
	$(ICON) probe --corner drift_a --corner drift_b --report models/reports/study.txt
	$(ICON) step-noise --report models/reports/step_noise.txt

clean:
	rm -rf build

benchmark: $(BIN)/icon-drift
	/usr/bin/time -f "liberty from the committed surrogate: %e s wall, %U s user, %M KiB" \
	  taskset -c $(CORE) $(ICON) liberty --shift dvthp=45mV,dvthn=-35mV,dl=7nm -o build/benchmark.lib

# the timed path design mapped with the tt Liberty alone
.PHONY: mapped
mapped: corners
	mkdir -p build/synth
	TMPDIR=/tmp TERM=xterm LIBERTY=build/lib/tt.lib MAPPED=build/synth/sum_select yosys -q -c synth/map.tcl

# the MIS sweeps of the four cells, their sidecars at the locked corners and their playback, run by make library
MIS_CELLS := sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__o22ai_1
.PHONY: mis
library: mis
mis: $(BIN)/icon-drift
	$(ICON) mis-train --cells $(MIS_CELLS) -o models/mis.npz
	$(ICON) mis --surrogate models/mis.npz -o models/samples
	$(ICON) mis-playback --corner tt --corner drift_a --corner drift_b --folder models/samples \
	  --report models/samples/mis_playback.txt

# the ring experiment: frequencies, domain corners, sensitivities, recoveries, the +1 % case and mismatch samples
.PHONY: rings
library: rings
rings: $(BIN)/icon-drift
	$(ICON) rings-report --report models/reports/rings.txt

# the tt surrogate at the offsets of the kit's ss and ff sections against ngspice on those sections, and the
# shift that the rings recover from a chip on each, gated by nothing
.PHONY: section-study
section-study: $(BIN)/icon-drift
	$(ICON) section-study --report models/reports/section_study.txt

# the base corners: one build per cell, merged, then the corner libraries, the CI sample, the probe dies,
# whose misses leave a cell out of every Liberty of its base, and the field at the build's own whole grids
PARTS := build/parts
SSFF_SAMPLE := build/sample_ssff
BASES := ss ff
.PHONY: library-ss library-ff sample-ssff corners-ssff probes-ssff signoff-ssff
library-ss library-ff: library-%: $(BIN)/icon-drift
	mkdir -p $(PARTS)/$*
	for cell in $(LIBRARY_CELLS); do \
	  $(ICON) library --base $* --cells $$cell -o $(PARTS)/$*/$$cell.npz || exit 1; \
	done
	$(ICON) merge $(foreach cell,$(LIBRARY_CELLS),$(PARTS)/$*/$(cell).npz) -o models/surrogate_$*.npz
	$(ICON) fidelity --base $* --recorded --report models/reports/fidelity_$*.txt
	mkdir -p models/reports/probes_$*
	-for cell in $(LIBRARY_CELLS); do \
	  $(ICON) probe --base $* --cells $$cell --record --report models/reports/probes_$*/$${cell#sky130_fd_sc_hd__}.txt; \
	done
	$(ICON) corners --base $* -o models/samples
	$(MAKE) sample-$*
	$(ICON) corners --base $* --surrogate $(SSFF_SAMPLE)/surrogate_$*.npz -o models/samples/kit_points_ssff

# the refined grids of a base, judged at the dies of its committed surrogate
.PHONY: grids-ss grids-ff
grids-ss: $(BIN)/icon-drift
	$(ICON) refine-grid --base ss $(LIBRARY_CELLS)

grids-ff: $(BIN)/icon-drift
	$(ICON) refine-grid --base ff $(LIBRARY_CELLS)

# the CI sample of a base, retrained at the kit's index points on the committed basis shifts and steps
.PHONY: sample-ss sample-ff
sample-ss sample-ff: sample-%: $(BIN)/icon-drift
	rm -rf $(SSFF_SAMPLE)/surrogate_$*.npz $(SSFF_SAMPLE)/lib/$*.lib $(SSFF_SAMPLE)/lib/$*_drift.lib
	$(ICON) train --base $* --cells $(CELLS) --fit-set models/surrogate_$*.npz --grid kit \
	  -o $(SSFF_SAMPLE)/surrogate_$*.npz
	$(ICON) corners --base $* --surrogate $(SSFF_SAMPLE)/surrogate_$*.npz -o $(SSFF_SAMPLE)/lib

sample-ssff: $(foreach base,$(BASES),sample-$(base))

corners-ssff: $(BIN)/icon-drift
	for base in $(BASES); do $(ICON) corners --base $$base -o build/lib --netlists build || exit 1; done

probes-ssff: $(BIN)/icon-drift
	for base in $(BASES); do $(ICON) probe --base $$base --cells $(CELLS) || exit 1; done

signoff-ssff: corners-ssff sample-ssff
	signoff run signoff/icon_drift_ssff.toml
