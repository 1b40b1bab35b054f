SHELL := /bin/bash
VENV := build/venv
PYTHON_PACKAGES := numpy pytest
SYSTEM_PYTHON := $(shell command -v python3)
# the benches that signoff starts call python3, so the environment's own comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := build/gds/chargepump.gds
ALL_CORNERS := tt,slow,fast

.PHONY: all gds loop gain loop-full cold-start loop-reference crossings crossings-blocks ring pump test pytest signoff plots clean logic-bench reset-test flow bringup venv

all: loop

loop ring pump gain: $(LAYOUTS) $(VENV)/ready
	$(SIGNOFF) sim signoff/pll.toml $@ --corner $(or $(CORNER),tt)

# Python environment for the benches, measurements and tests
venv: $(VENV)/ready

$(VENV)/ready:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# the drawn pump, from its klayout script; never committed
gds: $(LAYOUTS)

build/gds/chargepump.gds: layout/chargepump.py layout/chargepump_*.py layout/pcells.py
	$(PYTHON_EXE) layout/chargepump.py $@

# the whole 2 us loop on transistors, about 45 CPU minutes a corner; recorded, not run in CI
loop-full: $(LAYOUTS) $(VENV)/ready
	$(SIGNOFF) sim benches/long.toml full --corner $(or $(CORNER),$(ALL_CORNERS)) --out build/signoff/long.sim.full

# the model's cold starts over ratios, corner fits, ring speeds and fcal phases, about 9 CPU minutes; recorded, not run in CI
cold-start: $(VENV)/ready
	$(PYTHON) benches/cold_sweep.py $(if $(CORNER),--corners $(CORNER))

# each block's shortest bench at the crossings of the specification's ranges, without mismatch; recorded, not run in CI
CROSSINGS := slow_cold,fast_hot_low,typical_wcs,typical_bcs,slow_fast,fast_slow
CROSSING_BENCHES := pump ring clock bypass bias divider

crossings: $(LAYOUTS) $(VENV)/ready
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(or $(CORNER),$(CROSSINGS)) $(if $(JOBS),-j $(JOBS)) --samples 0 --out build/signoff/crossings

# the blocks bench at the crossings, about 12 CPU minutes each; recorded, not run in CI
crossings-blocks: $(LAYOUTS) $(VENV)/ready
	$(SIGNOFF) sim benches/crossings.toml blocks --corner $(or $(CORNER),$(CROSSINGS)) $(if $(JOBS),-j $(JOBS)) --samples 0 --out build/signoff/crossings-blocks

# the settling run against d_osc at a 5 ps step; recorded, not run in CI
loop-reference: $(LAYOUTS) $(VENV)/ready
	$(SIGNOFF) sim benches/long.toml reference --corner $(or $(CORNER),tt) --out build/signoff/long.sim.reference

# The pytest suite runs beside the signoff runs, as it takes one core for about two
# minutes, and its log is printed before theirs. Either one failing fails the target.
test: $(LAYOUTS) $(VENV)/ready
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & pytest=$$!; \
	$(MAKE) --no-print-directory signoff > build/signoff.out 2>&1; status=$$?; \
	wait $$pytest || status=1; \
	cat build/pytest.log build/signoff.out; \
	if [ $$status -ne 0 ]; then echo "make test: the pytest suite or a signoff run failed"; fi; \
	exit $$status

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# The configurations run at once, so that one's short runs fill the cores that
# the other's last long runs leave idle.
signoff: $(LAYOUTS) $(VENV)/ready
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  /usr/bin/time -f "$$name: %U s user and %S s system CPU, %e s wall" -o build/signoff-$$name.time \
	    $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1 & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff-$$name.log build/signoff-$$name.time; \
	  tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

plots: $(LAYOUTS) $(VENV)/ready
	$(VENV)/bin/pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots/lock_transient.py build/signoff/pll.sim.loop/spec/loop/tt doc/plots/lock_transient.png
	$(PYTHON_EXE) doc/plots/chargepump_layout.py build/gds/chargepump.gds doc/plots/chargepump_layout.png
	$(PYTHON) doc/plots/tuning_curves.py build/signoff/pll/spec/ring/tt build/signoff/pll/spec/ring/slow build/signoff/pll/spec/ring/fast doc/plots/tuning_curves.png
	$(PYTHON) doc/plots/phase_noise.py build/signoff/pll/spec/blocks/slow/phase_noise.txt doc/plots/phase_noise.png \
	  --title "blocks bench at slow, N = 20, extracted pump, estimate (commit $$(git rev-parse --short HEAD))"

# the blocks bench points this at the suites of its corner on its own fit
LOGIC_SUITES ?= tests/cases/logic_suites.txt

# one simulation a suite, LOGIC_JOBS at once (default: every core)
logic-bench:
	@benches/logic_bench.sh $(LOGIC_SUITES)

reset-test:
	@dir=$${SIGNOFF_DIR:-build/logic/reset}; mkdir -p $$dir; \
	if ! iverilog -g2012 -gassertions -s reset_tb -o $$dir/reset_tb.vvp benches/reset_tb.sv rtl/pll_ctrl.sv > $$dir/compile.log 2>&1; then \
	  cat $$dir/compile.log >&2; echo "reset-test: the test does not compile" >&2; exit 1; \
	fi; \
	if ! vvp -n $$dir/reset_tb.vvp > $$dir/reset.log 2>&1 || ! grep -q '^unknown_outputs = ' $$dir/reset.log; then \
	  tail -n 5 $$dir/reset.log >&2; echo "reset-test: the test stopped" >&2; exit 1; \
	fi; \
	grep '^unknown_outputs = ' $$dir/reset.log

# the logic through the stock OpenROAD flow, timed at its slow and fast Liberty corners
flow:
	@flow/run.sh $${SIGNOFF_DIR:-build/flow}

# the C bring-up code against the model in Verilator
bringup:
	@sw/run.sh $(or $(PARAMS),tests/cases/model_tt.params)

clean:
	rm -rf build
