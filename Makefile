# --------------------------------------------------------------------------
# Makefile   set-up, libraries and tests
# --------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin

JOBS   ?= 0

.PHONY: setup grid lib figures diff test

setup: $(BIN)/guardsig

$(BIN)/guardsig: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e ".[test]"
	touch $@

grid: setup
	$(BIN)/guardsig grid configs/baseline.toml --jobs $(JOBS)

CORNERS := cold_fast typical hot_slow

lib: setup
	$(BIN)/guardsig characterize configs/baseline.toml --jobs $(JOBS) --pending signoff/pending
	$(BIN)/guardsig readback $(foreach corner,$(CORNERS),build/lib/guardsig_$(corner).lib build/lvf/guardsig_$(corner).json)

figures: setup
	$(BIN)/guardsig figures configs/baseline.toml --jobs $(JOBS)
	$(BIN)/guardsig sigmacheck configs/baseline.toml --jobs $(JOBS)

# CI's single-corner case runs on two cells; doc/diff.rst holds the full report
DIFF_CELLS := sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_isobufsrc_8

diff: setup
	$(BIN)/guardsig diff configs/baseline.toml configs/diff_corner.toml --jobs $(JOBS) \
	    $(foreach cell,$(DIFF_CELLS),--cells $(cell)) --out build/diff/corner

test: setup
	$(BIN)/python -m pytest -q
