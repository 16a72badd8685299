# --------------------------------------------------------------------------
# Makefile   set-up, libraries and tests
# --------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin

.PHONY: setup lib test

setup: $(BIN)/guardsig

$(BIN)/guardsig: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e ".[test]"
	touch $@

lib: setup
	$(BIN)/guardsig characterize configs/baseline.toml --quiet

test: setup
	$(BIN)/python -m pytest -q
