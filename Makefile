# unaided-press: piezoelectric energy-harvester hard macro on IHP SG13G2.
#
#   make harvest                 the main bench (harvest) at the typical corner, schematic
#   make test                    the measurement scripts' tests, then `signoff run` on each configuration
#   make sim BENCH=osc CORNER=slow_cold     any bench at one corner while designing
#
# `signoff` is the project's sign-off tool (installed on the machine); only SIGNOFF PASS is signed off.

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= harvest
CORNER ?= tt

.PHONY: harvest sim test test-scripts signoff clean

harvest:
	$(SIGNOFF) sim signoff/harvester.toml harvest --corner tt --samples 0

sim:
	$(SIGNOFF) sim signoff/harvester.toml $(BENCH) --corner $(CORNER)

# The scripts' tests, then every configuration, whole; a failure in the first still lets the second run.
test:
	@mkdir -p build; rc=0; \
	$(MAKE) --no-print-directory test-scripts || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	exit $$rc

test-scripts:
	@mkdir -p build; set -o pipefail; tclsh tests/test_measure.tcl | tee build/test-scripts.log

# Every configuration, whole; the verdict is the last line of each run.
signoff:
	@mkdir -p build; rm -f build/signoff-*.log; set -o pipefail; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	done

clean:
	rm -rf build
