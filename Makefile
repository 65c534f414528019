PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
ICON := $(BIN)/icon-drift
SURROGATE := models/surrogate.npz
SAMPLE := build/sample
CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1

.PHONY: liberty test sample corners signoff library grids clean

liberty: $(ICON)
	$(ICON) liberty -o build/icon_drift_drift_a.lib

test: $(ICON)
	$(BIN)/python -m pytest -q

$(ICON): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test,plot]'
	touch $@

sample: $(ICON)
	$(ICON) train --cells $(CELLS) -o $(SAMPLE)/surrogate.npz
	$(ICON) corners --surrogate $(SAMPLE)/surrogate.npz -o $(SAMPLE)/lib

corners: $(ICON)
	$(ICON) corners --surrogate $(SURROGATE) -o build/lib --netlists build

signoff: corners sample
	signoff run signoff/icon_drift.toml

grids: $(ICON)
	$(ICON) refine-grid $(CELLS)

library: $(ICON)
	$(ICON) train --cells $(CELLS) -o $(SURROGATE)
	$(ICON) corners --surrogate $(SURROGATE) -o models/samples

clean:
	rm -rf build
