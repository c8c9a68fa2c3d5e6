# sram5t_16x16

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup macro stimulus netlists test pytest signoff clean bist flow model model-sweep plots crossings

all: macro

# Python packages that the benches, the tests and the layout script import
setup:
	@echo "[setup] checking the Python packages"
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || \
		$(KLAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check klayout

# macro bench at the typical corner, on the drawn array
# The simulation prints nothing until it ends, so a line every 30 s shows that it is still going.
macro: setup stimulus layout
	@echo "[macro] simulating the whole macro at tt on the extracted array, about 5 minutes of one core"
	@mkdir -p build
	@signoff sim signoff/sram.toml macro --corner tt -j $(JOBS) --out build/sim/macro > build/macro.log 2>&1 & \
	pid=$$!; start=$$(date +%s); \
	while kill -0 $$pid 2>/dev/null; do sleep 30; kill -0 $$pid 2>/dev/null && echo "[macro] still simulating, $$(( $$(date +%s) - start )) s"; done; \
	wait $$pid; status=$$?; cat build/macro.log; exit $$status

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
	@echo "[layout] drawing the array"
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

# write-1 level sigma at ss from 20 mismatch samples of the model's write deck, against the
# model's one-sigma shifts, too long for CI
.PHONY: write-sigma
write-sigma: layout
	signoff sim signoff/sram.toml model --corner ss -j 1 --out build/sweep/write_sigma
	@echo "[write-sigma] searching the write-1 level of 20 samples at ss, about 5 minutes of one core"
	$(PYTHON) model/write_sigma.py build/sweep/write_sigma/spec/model/ss > build/sweep/write_sigma.log
	@cat build/sweep/write_sigma.log
	$(PYTHON) doc/records.py write_sigma build/sweep/write_sigma.log --run "make write-sigma on commit $$(git rev-parse --short HEAD)"

# macro bench at four crossings of corner, supply and temperature, too long for CI
# The four runs go side by side, one core each, because -j spreads only the runs of one call. A
# run that ngspice stops is a failed case in the record, and the record's exit status is the target's.
CROSSINGS := ss:1.14:85 ff:1.14:85 fs:1.14:85 sf:1.32:-40

crossings: setup stimulus layout
	@rm -rf build/sim/crossings
	@mkdir -p build/sim/crossings
	@echo "[crossings] simulating the whole macro at $(CROSSINGS) (corner:V:C) on the extracted array, about 10 minutes on $(words $(CROSSINGS)) cores"
	@start=$$(date +%s); pids=""; \
	for crossing in $(CROSSINGS); do \
		corner=$${crossing%%:*}; rest=$${crossing#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
		signoff sim signoff/sram.toml macro --corner $$corner --at vdd=$$vdd --at temp=$$temp -j 1 \
			--out build/sim/crossings/$$corner > build/sim/crossings/$$corner.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	while true; do \
		sleep 30; running=0; \
		for pid in $$pids; do kill -0 $$pid 2>/dev/null && running=$$((running + 1)); done; \
		[ $$running -eq 0 ] && break; \
		echo "[crossings] $$running of $(words $(CROSSINGS)) runs still simulating, $$(( $$(date +%s) - start )) s"; \
	done; \
	for pid in $$pids; do wait $$pid; done; \
	for crossing in $(CROSSINGS); do cat build/sim/crossings/$${crossing%%:*}.log; done
	$(PYTHON) doc/records.py crossings $(foreach crossing,$(CROSSINGS),build/sim/crossings/$(firstword $(subst :, ,$(crossing)))) \
		--run "make crossings on commit $$(git rev-parse --short HEAD)"

# datasheet plots from the records in doc/records
plots:
	$(PYTHON) doc/plots.py
