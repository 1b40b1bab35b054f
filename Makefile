SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop ring pump test pytest signoff plots clean

all: loop

loop ring pump:
	$(SIGNOFF) sim signoff/pll.toml $@ --corner $(or $(CORNER),tt)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config | tee build/signoff-$$name.log || status=1; \
	  tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

plots:
	$(PYTHON) doc/plots/lock_transient.py build/signoff/pll.sim.loop/spec/loop/tt doc/plots/lock_transient.png

clean:
	rm -rf build
