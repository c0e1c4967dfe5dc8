PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIG := signoff/gelhold.toml
CORNER ?= tt
CROSSINGS_WORKERS ?= 2
LAYOUT := build/layout/gelhold_sampler.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VERILATOR ?= verilator
MODEL := build/model/gelhold_model
MODEL_SOURCES := model/gelhold.sv model/gelhold_tb.sv
export PATH := $(abspath $(BIN)):$(PATH)

.PHONY: all test signoff sim designpoint reltol crossings plots clean layout ringcheck wells layout-plot model modelcheck frozencheck

all: signoff

$(BIN)/.ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# The layout is built first, so that tests/test_wells.py compares benches/include/wells_drawn.sp with
# the current drawing (Magic takes about a second).
test: $(BIN)/.ready layout
	$(BIN)/python -m pytest -q tests

designpoint: $(BIN)/.ready
	$(BIN)/python -m gelhold.sizing

# every configuration, the drawn layout built first
signoff: $(BIN)/.ready layout ringcheck model
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; exit $$status
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

sim: $(BIN)/.ready
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# the sfdr record's accuracy ladder at four corners and the other dynamic benches at tt under
# tighter numerics, three simulations at once, outside CI (doc/accuracy.rst)
reltol: $(BIN)/.ready layout
	$(BIN)/python -m gelhold.accuracy >build/reltol.md; status=$$?; cat build/reltol.md; exit $$status

# The model compiles at -O2 (OPT_FAST) and the Verilator runtime at its own -Os. No -march flag
# is passed, because gcc 12.2 miscompiles code under -march=native on some hosts.
model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	mkdir -p build/model
	$(VERILATOR) --binary -Wall --timescale 1ns/1ps --top-module gelhold_tb --build-jobs 1 \
	  -MAKEFLAGS OPT_FAST=-O2 --Mdir build/model -o gelhold_model $(MODEL_SOURCES) >build/model/build.log 2>&1 \
	  || { tail -30 build/model/build.log; exit 1; }

# Magic stops at the first Tcl error and leaves no GDS, so a missing file fails the target.
layout:
	mkdir -p build/layout
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gelhold_sampler.tcl </dev/null >build/layout/magic.log 2>&1
	test -s $(LAYOUT) || { tail -20 build/layout/magic.log; exit 1; }

ringcheck: $(BIN)/.ready
	$(BIN)/python -m gelhold.ringcheck $(LAYOUT)

# the well junction capacitors of the benches, from the drawing and the kit's junction data
wells: $(BIN)/.ready layout
	$(BIN)/python -m gelhold.wells --gds $(LAYOUT) --out benches/include/wells_drawn.sp

layout-plot: $(BIN)/.ready
	$(BIN)/python layout/plot_layout.py $(LAYOUT) doc/plots/layout.png

# model against transistors at two more tone bins and the IF tone (137/64 of fs), at the slow
# corners, outside CI
CHECK_CORNERS := ss_hot ss_cold
CHECK_BINS := 7 19 137
modelcheck: $(BIN)/.ready layout model
	mkdir -p build/modelcheck
	for corner in $(CHECK_CORNERS); do \
	  GELHOLD_CHECK_BINS="$(CHECK_BINS)" signoff sim $(CONFIG) model --corner $$corner --samples 0 \
	    --out build/modelcheck/$$corner >build/modelcheck/$$corner.log 2>&1 & \
	done; wait
	grep -h "^model [a-z_]*:" build/modelcheck/*.log | tr ',' '\n' | grep -E "^model|sfdr_" | tee build/modelcheck.txt
	test $$(grep -c "sfdr_gap_db_bin" build/modelcheck.txt) -eq $$(( $(words $(CHECK_CORNERS)) * $(words $(CHECK_BINS)) ))

# model against transistors on the frozen-input record at every corner, outside CI
FROZEN_CORNERS := tt ss_cold ss_hot ff_hot
frozencheck: $(BIN)/.ready layout model
	mkdir -p build/frozencheck
	for corner in $(FROZEN_CORNERS); do \
	  GELHOLD_FROZEN_CHECK=1 signoff sim $(CONFIG) model --corner $$corner --samples 0 \
	    --out build/frozencheck/$$corner >build/frozencheck/$$corner.log 2>&1 & \
	done; wait
	grep -h "^model [a-z_]*:" build/frozencheck/*.log | tr ',' '\n' | grep -E "^model|sfdr_" | tee build/frozencheck.txt
	test $$(grep -c "sfdr_gap_db_frozen" build/frozencheck.txt) -eq $(words $(FROZEN_CORNERS))

crossings: $(BIN)/.ready
	$(BIN)/python -m gelhold.crossings run $(CROSSINGS_WORKERS)
	$(BIN)/python -m gelhold.crossings collect

plots: $(BIN)/.ready model
	$(BIN)/python -m gelhold.plots build/signoff/gelhold/spec doc/plots
