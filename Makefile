# unaided-press: piezoelectric energy-harvester hard macro on IHP SG13G2.
#
#   make harvest                 the main bench (harvest) at the typical corner, schematic
#   make test                    the measurement scripts' tests, then `signoff run` on signoff/harvester_ci.toml
#                                (what CI runs: every locked row at every corner, one run each; 68 min in
#                                the CI run of 2026-12-23)
#   make signoff                 the whole sign-off, signoff/harvester.toml: adds rin_20's mismatch samples,
#                                rin_span and the long project rows (several hours on eight cores)
#   make sim BENCH=osc CORNER=slow_cold     any bench at one corner while designing
#
# `signoff` is the project's sign-off tool (installed on the machine); only SIGNOFF PASS is signed off.

SHELL := /bin/bash
SIGNOFF ?= signoff
BENCH ?= harvest
CORNER ?= tt

.PHONY: harvest sim test test-scripts signoff signoff-ci ci-rows clean

harvest:
	$(SIGNOFF) sim signoff/harvester.toml harvest --corner tt --samples 0

sim:
	$(SIGNOFF) sim signoff/harvester.toml $(BENCH) --corner $(CORNER)

# The scripts' tests, then the CI configuration, whole; a failure in the first still lets the second run.
test:
	@mkdir -p build; rc=0; \
	$(MAKE) --no-print-directory test-scripts || rc=1; \
	$(MAKE) --no-print-directory signoff-ci || rc=1; \
	exit $$rc

# The Tcl tests of the measurement scripts, and a check that signoff/parts/ci_rows.toml is what its
# generator makes of the locked limits (so CI's copy of the locked rows can't drift or be eased).
test-scripts:
	@mkdir -p build; set -o pipefail; rc=0; tclsh tests/test_measure.tcl | tee build/test-scripts.log || rc=1; \
	if python3 scripts/ci_rows.py | diff -q - signoff/parts/ci_rows.toml >/dev/null; \
	then echo "PASS ci_rows_generated" | tee -a build/test-scripts.log; \
	else echo "FAIL ci_rows_generated (signoff/parts/ci_rows.toml differs from scripts/ci_rows.py's output)" | tee -a build/test-scripts.log; rc=1; fi; \
	exit $$rc

ci-rows:
	python3 scripts/ci_rows.py > signoff/parts/ci_rows.toml

# What CI runs; the verdict is the last line.
signoff-ci:
	@mkdir -p build; rm -f build/signoff-*.log; set -o pipefail; \
	echo "== signoff run signoff/harvester_ci.toml"; \
	$(SIGNOFF) run signoff/harvester_ci.toml | tee build/signoff-harvester_ci.log

# The whole sign-off (several hours on eight cores).
signoff:
	@mkdir -p build; set -o pipefail; \
	echo "== signoff run signoff/harvester.toml"; \
	$(SIGNOFF) run signoff/harvester.toml | tee build/signoff-harvester.log

clean:
	rm -rf build
