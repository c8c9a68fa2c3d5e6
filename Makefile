# sram5t_16x16

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all macro stimulus netlists test pytest signoff clean bist flow model model-sweep plots

all: macro

# macro bench at the typical corner
macro: stimulus
	signoff sim signoff/sram.toml macro --corner tt -j $(JOBS) --out build/sim/macro

stimulus:
	$(PYTHON) benches/stimulus.py

test: stimulus netlists layout pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# The configurations share no files, so they run side by side, each with its output in a log
# that is printed whole, in order, once all have finished.
signoff:
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config -j $(JOBS) > build/logs/signoff_$$name.log 2>&1; \
		  echo $$? > build/logs/signoff_$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/logs/signoff_$$name.log; \
		[ "$$(cat build/logs/signoff_$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# regenerate the netlists that a script types out
netlists:
	$(PYTHON) cells/generate/control.py > cells/control.spice
	$(PYTHON) cells/generate/sense_delay.py > cells/sense_delay.spice

# drawn array and the cell states of its read bench
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout layout-picture

layout:
	$(KLAYOUT_PYTHON) layout/sram_array.py
	$(PYTHON) benches/array_state.py

layout-picture:
	$(KLAYOUT_PYTHON) layout/sram_array.py --png doc/layout.png

# March C- engine against the behavioural macro, then through the flow
bist:
	$(PYTHON) benches/bist.py

flow:
	$(PYTHON) benches/flow.py

# model at the typical corner, and against supply at every corner
# The sweep is 20 model runs of about 7 CPU-minutes each, too long for CI.
SWEEP_VDD := 1.14,1.2,1.26,1.32

model: layout
	signoff sim signoff/sram.toml model --corner tt -j 1 --out build/sim/model

model-sweep: layout
	signoff sim signoff/sram.toml model --corner tt,ss,ff,sf,fs --at vdd=$(SWEEP_VDD) -j $(JOBS) --out build/sweep/model
	$(PYTHON) doc/records.py model build/sweep/model --run "make model-sweep on commit $$(git rev-parse --short HEAD)"

# datasheet plots from the records in doc/records
plots:
	$(PYTHON) doc/plots.py
