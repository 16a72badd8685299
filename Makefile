# --------------------------------------------------------------------------
# Makefile   set-up, libraries and tests
# --------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin

JOBS   ?= 0

.PHONY: setup grid lib figures test

setup: $(BIN)/guardsig

$(BIN)/guardsig: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e ".[test]"
	touch $@

grid: setup
	$(BIN)/guardsig grid configs/baseline.toml --jobs $(JOBS)

lib: setup
	$(BIN)/guardsig characterize configs/baseline.toml --jobs $(JOBS) --pending signoff/pending

figures: setup
	$(BIN)/guardsig figures configs/baseline.toml --jobs $(JOBS)

test: setup
	$(BIN)/python -m pytest -q
