CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all column column-wait crossings drift layout layout-png mismatch rtl test test-python test-rtl signoff loop datasheet-plots clean

all: column

# ONE COLUMN AT TYPICAL
column: rtl layout
	signoff sim signoff/bridgekey.toml column --corner tt
	@grep '^row ' build/signoff/bridgekey.sim.column/spec/column/tt/post.log

# A column that stops early and waits 128 periods in reset; about 17 minutes a corner, outside CI.
column-wait: rtl layout
	signoff sim signoff/bridgekey.toml column_wait --corner $(or $(CORNER),ss_cold)
	@grep '^row ' build/signoff/bridgekey.sim.column_wait/spec/column_wait/*/post.log

# MISMATCH RECORD, OUTSIDE CI
# About 10 CPU-hours: 120 loop samples at tt, 30 at each extreme corner, the same 30 dies at the four temperature
# and supply limits, and 300 bridge cells. A run that fails leaves the others going, and the record then names it.
MISMATCH := build/mismatch
JOBS ?= $(shell nproc)
mismatch: rtl layout
	-signoff sim signoff/bridgekey.toml offset -j $(JOBS) --schematic --corner tt --samples 120 --out $(MISMATCH)/tt
	-signoff sim signoff/bridgekey.toml offset -j $(JOBS) --schematic --corner ss_cold,ff_hot --samples 30 --out $(MISMATCH)/corners
	-signoff sim signoff/bridgekey.toml offset -j $(JOBS) --schematic --corner tt --samples 30 --at temp=0,85 --at vdd=1.08,1.32 --out $(MISMATCH)/drift
	-signoff sim signoff/bridgekey.toml bridge_cell -j $(JOBS) --schematic --corner tt --samples 300 --out $(MISMATCH)/bridge
	python3 -m tools.mismatch_record $(MISMATCH) > $(MISMATCH)/record.txt
	cat $(MISMATCH)/record.txt

# The drift part alone: 30 dies at 27 C and 1.2 V and at the four temperature and supply limits, about 10 CPU-hours
# less than the whole record.
drift: rtl layout
	-signoff sim signoff/bridgekey.toml offset -j $(JOBS) --schematic --corner tt --samples 30 --out $(MISMATCH)/tt
	-signoff sim signoff/bridgekey.toml offset -j $(JOBS) --schematic --corner tt --samples 30 --at temp=0,85 --at vdd=1.08,1.32 --out $(MISMATCH)/drift
	python3 -m tools.mismatch_record --drift $(MISMATCH) > $(MISMATCH)/drift.txt
	cat $(MISMATCH)/drift.txt

rtl:
	$(MAKE) -C rtl cosim

# DRAWN FRONT END
# build/gds/gm_fc.gds and int1.gds for signoff/frontend.toml, and their picture for the documents.
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/frontend.py

layout-png: layout
	$(PYTHON_EXE) layout/plot.py

# CROSSINGS OF THE RANGES
# Each bench once at every crossing, outside CI, three runs at a time in their own folders; about 35 minutes.
# The sub-make is told -k so that one failed run still leaves the others and the tables.
CROSSING_BENCHES := column offset powerdown frontend_loops int2_loops chopper headroom
CROSSING_CASES := ss_cold ss_hot ff_low ff_cold ss_bcs ff_wcs
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CASES:%=crossing.%.$(bench)))
case.ss_cold := --corner ss_cold
case.ss_hot := --corner ss_cold --at temp=85
case.ff_low := --corner ff_hot --at vdd=1.08
case.ff_cold := --corner ff_hot --at temp=0
case.ss_bcs := --corner ss_bcs
case.ff_wcs := --corner ff_wcs
bench.offset := --samples 0

crossings: rtl layout
	-$(MAKE) -k -j3 -Otarget $(CROSSING_RUNS)
	python3 -m tools.crossings_table build/crossings > build/crossings/tables.rst; \
	  status=$$?; cat build/crossings/tables.rst; exit $$status

# The verdict lines go to stdout alone, so they are kept beside the run folder, which signoff empties first.
crossing.%:
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(lastword $(subst ., ,$*)) --schematic -j 1 \
	  $(case.$(firstword $(subst ., ,$*))) $(bench.$(lastword $(subst ., ,$*))) --out build/crossings/$* \
	  > build/crossings/$*.log 2>&1; status=$$?; cat build/crossings/$*.log; exit $$status

# CONTROL LOGIC THROUGH THE STOCK FLOW
# flow runs the kit's OpenROAD flow afresh into build/flow on four threads, and flow-figures runs it only when a
# source has changed since, then times the layout at each corner.
.PHONY: flow flow-figures
FLOW_SOURCES := rtl/bridgekey_ctrl.sv $(filter-out flow/slack.tcl,$(wildcard flow/*))

flow:
	flow/run.sh

build/flow/done: $(FLOW_SOURCES)
	flow/run.sh

flow-figures: build/flow/done
	python3 -m tools.flow_figures build/flow

# TESTS
test: test-python test-rtl signoff

test-python:
	python3 -m pytest -q tests

test-rtl:
	$(MAKE) -C rtl test synth

# The configurations run side by side, each into its own log, which is printed once both have ended.
signoff: rtl layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

loop:
	python3 -m tools.loop_constants

# DATASHEET PLOTS
# PNG files in doc/ from a full sign-off run, or from the run folder that PLOT_RUN names.
PLOT_RUN ?= build/signoff/bridgekey

datasheet-plots:
	python3 -m tools.datasheet_plots $(PLOT_RUN)

clean:
	rm -rf build
