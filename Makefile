# sram5t_16x16

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all macro stimulus test pytest signoff clean

all: macro

# macro bench at the typical corner
macro: stimulus
	signoff sim signoff/sram.toml macro --corner tt -j $(JOBS) --out build/sim/macro

stimulus:
	$(PYTHON) benches/stimulus.py

test: stimulus pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf build
