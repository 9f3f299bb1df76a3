# unaided-press: piezoelectric energy-harvester hard macro on IHP SG13G2

SHELL := /bin/bash
SIGNOFF ?= signoff
BENCH ?= harvest
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SWEEP_BENCHES := harvest30_1v5 harvest30_3v0

.PHONY: harvest sim test test-scripts signoff sweeps clean

# Run the main bench at typical
harvest:
	$(SIGNOFF) sim signoff/harvester.toml harvest --corner tt --samples 0

# Run one bench at one corner
sim:
	$(SIGNOFF) sim signoff/harvester.toml $(BENCH) --corner $(CORNER)

# Run the scripts' tests, then every configuration of signoff/ whole
test:
	@mkdir -p build; rc=0; \
	$(MAKE) --no-print-directory test-scripts || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	exit $$rc

test-scripts:
	@mkdir -p build; set -o pipefail; tclsh tests/test_measure.tcl | tee build/test-scripts.log

# Judge each configuration; the verdict is the last line of each log
signoff:
	@mkdir -p build; rm -f build/signoff-*.log; rc=0; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c 2>&1 | tee build/signoff-$$n.log; \
	  [ $${PIPESTATUS[0]} = 0 ] || rc=1; \
	done; exit $$rc

# Run the sweeps too long for CI, every corner of a bench side by side; figures and failures go to
# build/sweeps/
sweeps:
	@mkdir -p build/sweeps; \
	for b in $(SWEEP_BENCHES); do \
	  ( $(SIGNOFF) sim sweeps/sweeps.toml $$b --samples 0 > build/sweeps/$$b.log 2>&1; echo $$? > build/sweeps/$$b.rc ) & \
	done; wait; rc=0; \
	for b in $(SWEEP_BENCHES); do \
	  echo "== $$b (exit $$(cat build/sweeps/$$b.rc))"; cat build/sweeps/$$b.log; \
	  [ "$$(cat build/sweeps/$$b.rc)" = 0 ] || rc=1; \
	done; exit $$rc

clean:
	rm -rf build
