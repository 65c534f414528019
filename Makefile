PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
ICON := $(BIN)/python -m icon_drift
SURROGATE := models/surrogate.npz
SAMPLE := build/sample
CORE ?= 0
CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1

.PHONY: liberty test sample corners probes signoff library design grids benchmark clean

liberty: $(BIN)/icon-drift
	$(ICON) liberty -o build/icon_drift_drift_a.lib

test: $(BIN)/icon-drift
	$(BIN)/python -m pytest -q

$(BIN)/icon-drift: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test,plot]'
	touch $@

sample: $(BIN)/icon-drift
	$(ICON) train --cells $(CELLS) --fit-set $(SURROGATE) --grid kit -o $(SAMPLE)/surrogate.npz
	$(ICON) corners --surrogate $(SAMPLE)/surrogate.npz -o $(SAMPLE)/lib

corners: $(BIN)/icon-drift
	$(ICON) corners --surrogate $(SURROGATE) -o build/lib --netlists build

probes: $(BIN)/icon-drift
	$(ICON) probe

signoff: corners sample
	signoff run signoff/icon_drift.toml

grids: $(BIN)/icon-drift
	$(ICON) refine-grid $(CELLS)

design: $(BIN)/icon-drift
	$(ICON) design -o models/design.txt

library: $(BIN)/icon-drift
	$(ICON) library --cells $(CELLS) -o $(SURROGATE)
	$(ICON) corners --surrogate $(SURROGATE) -o models/samples
	$(ICON) corners --surrogate $(SURROGATE) --kit-points -o models/samples/kit_points

clean:
	rm -rf build

benchmark: $(BIN)/icon-drift
	/usr/bin/time -f "liberty from the committed surrogate: %e s wall, %U s user, %M KiB" \
	  taskset -c $(CORE) $(ICON) liberty --shift dvthp=45mV,dvthn=-35mV,dl=7nm -o build/benchmark.lib
