# --------------------------------------------------------------------------
# Makefile   set-up, libraries and tests
# --------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin

JOBS   ?= 0
CONFIG ?= configs/ci.toml

.PHONY: setup grid lib figures diff release test

setup: $(BIN)/guardsig

$(BIN)/guardsig: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e ".[test]"
	touch $@

grid: setup
	$(BIN)/guardsig grid configs/baseline.toml --jobs $(JOBS)

CORNERS := cold_fast typical hot_slow

lib: setup
	$(BIN)/guardsig characterize $(CONFIG) --jobs $(JOBS) --pending signoff/pending --record-fresh
	$(BIN)/guardsig readback $(foreach corner,$(CORNERS),build/lib/guardsig_$(corner).lib build/lvf/guardsig_$(corner).json)
	$(BIN)/guardsig crosscheck $(CONFIG) --jobs $(JOBS)

figures: setup
	$(BIN)/guardsig figures $(CONFIG) --jobs $(JOBS)
	$(BIN)/guardsig sigmacheck $(CONFIG) --jobs $(JOBS)
	$(BIN)/guardsig freshdeck $(CONFIG) --jobs $(JOBS)

# CI's single-corner case runs on two cells; doc/diff.rst holds the full report
DIFF_CELLS := sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_isobufsrc_8

diff: setup
	$(BIN)/guardsig diff $(CONFIG) configs/diff_corner.toml --jobs $(JOBS) \
	    $(foreach cell,$(DIFF_CELLS),--cells $(cell)) --out build/diff/corner

# release libraries: the baseline with 200 samples on every cell
release: setup
	$(BIN)/guardsig characterize configs/baseline.toml --samples 200 --build build/release \
	    --jobs $(JOBS) --pending signoff/pending
	$(BIN)/guardsig readback $(foreach corner,$(CORNERS),build/release/lib/guardsig_$(corner).lib build/release/lvf/guardsig_$(corner).json)
	$(BIN)/guardsig crosscheck configs/baseline.toml --build build/release --jobs $(JOBS)
	mkdir -p release
	cp $(foreach corner,$(CORNERS),build/release/lib/guardsig_$(corner).lib) release/

test: setup
	$(BIN)/python -m pytest -q -n 2
