# unaided-press: piezoelectric energy-harvester hard macro on IHP SG13G2

SHELL := /bin/bash
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
# Blocks drawn by layout/core.py, each with its configuration signoff/NAME.toml of kind analog
DRAWN := rect pstage
BENCH ?= harvest
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SWEEP_BENCHES := harvest30_1v5 harvest30_3v0
# The crossings (sweeps/crossings.toml): every block bench at the passive crossings; at the supply
# crossings only the benches that take storage from {vdd}, with wakeup (design review R11), since the
# others hold storage themselves and there give the decks of slow_cold and fast_hot
CROSSING_PASSIVE_BENCHES := osc pgood rect dpath pdpin ref_start drv_ontime drv_en drv_stress
CROSSING_PASSIVE_CORNERS := ss_cold_bcs,ff_hot_wcs
CROSSING_SUPPLY_BENCHES := dpath pdpin ref_start wakeup
CROSSING_SUPPLY_CORNERS := ss_cold_3v0,ff_hot_1v5
# Rows on these benches whose limit the specification takes at tt alone (signoff/parts/rows.toml)
CROSSING_TT_ROWS := osc_current drv_current drv_gate_charge rect_loss pgood_current bias_current

.PHONY: harvest sim test test-scripts signoff layout pictures sweeps crossings clean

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

# Draw the core from the kit's PCells into build/gds/{cell}.gds, extract each drawn block (Magic, through
# signoff) and make its netlist of whole multi-finger devices, build/extracted/{cell}_whole.spice
layout:
	@mkdir -p build/gds build/extracted
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py
	@for c in $(DRAWN); do \
	  $(SIGNOFF) extract signoff/$$c.toml $$c -D whole= --out build/signoff/$$c-extract && \
	  python3 layout/whole.py build/extracted/$$c.spice build/extracted/$${c}_whole.spice || exit 1; \
	done

# The pictures of the drawn blocks in doc/ (committed)
pictures:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py -rd png=doc

# Judge each configuration; the verdict is the last line of each log. The drawn blocks' configurations
# need the layout, built first; should it fail, they fail and the others are still judged.
signoff:
	@mkdir -p build; rm -f build/signoff-*.log; rc=0; \
	$(MAKE) --no-print-directory layout || rc=1; \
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

# Run each block's shortest bench once at the crossings of the specification's ranges, outside CI,
# two ngspice runs at a time; the rows judge the figures. Logs, tables and run folders go to
# build/crossings/ (passive/ and supply/). --corner puts the crossings in place of every row's corners,
# so the block budgets taken at tt alone are judged there too: their misses are printed as not binding.
# The target fails when another row misses, or when signoff stops without its closing line.
crossings:
	@mkdir -p build/crossings; rc=0; \
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_PASSIVE_BENCHES) --corner $(CROSSING_PASSIVE_CORNERS) \
	  --samples 0 -j 2 --out build/crossings/passive > build/crossings/passive.log 2>&1; \
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_SUPPLY_BENCHES) --corner $(CROSSING_SUPPLY_CORNERS) \
	  --samples 0 -j 2 --out build/crossings/supply > build/crossings/supply.log 2>&1; \
	for part in passive supply; do \
	  log=build/crossings/$$part.log; cat $$log; \
	  grep -q '^Not a sign-off' $$log || { echo "crossings: signoff sim did not finish ($$log)"; rc=1; }; \
	  for row in $$(sed -n 's/^row \([^,]*\), .*/\1/p' $$log); do \
	    grep -q "^row $$row, met" $$log && continue; \
	    case " $(CROSSING_TT_ROWS) " in \
	      *" $$row "*) echo "crossings: $$row missed, a block budget taken at tt alone: not binding here";; \
	      *) echo "crossings: $$row missed ($$part)"; rc=1;; \
	    esac; \
	  done; \
	done; exit $$rc

clean:
	rm -rf build
