PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIG := signoff/gelhold.toml
CORNER ?= tt
export PATH := $(abspath $(BIN)):$(PATH)

.PHONY: all test signoff sim designpoint reltol crossings plots clean

all: signoff

$(BIN)/.ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

test: $(BIN)/.ready
	$(BIN)/python -m pytest -q tests

designpoint: $(BIN)/.ready
	$(BIN)/python -m gelhold.sizing

signoff: $(BIN)/.ready
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

sim: $(BIN)/.ready
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

reltol: $(BIN)/.ready
	$(BIN)/python -m gelhold.accuracy | tee build/reltol.md

crossings: $(BIN)/.ready
	$(BIN)/python -m gelhold.crossings run
	$(BIN)/python -m gelhold.crossings collect

plots: $(BIN)/.ready
	$(BIN)/python -m gelhold.plots build/signoff/gelhold/spec doc/plots
