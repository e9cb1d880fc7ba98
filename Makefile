# foycell-window: simulation and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function trip_slow trip_fast noise step supply battery startup stability
CROSSINGS := slow_hot,fast_cold,fast_low,slow_high,slow_bcs,fast_wcs,sf_cold,fs_cold,slow_hot_high,fast_cold_low,sf_hot,fs_hot
CROSSING_BENCHES := battery stability supply noise step startup trip_slow
CROSSING_JOBS ?= 4

.PHONY: sim test pending layout signoff check crossings

# every bench once at the typical corner, without mismatch (make -j sim runs them side by side)
sim: $(addprefix sim-,$(BENCHES))

sim-%: layout
	$(SIGNOFF) sim signoff/monitor.toml $* --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

# the bank's GDS, from the kit's PCells
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bank.py

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the whole sign-off of every configuration; only SIGNOFF PASS is signed off
signoff:
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: test pending layout signoff

# the shorter benches at every crossing of benches/crossings.toml, outside CI
crossings: layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) \
	    --out build/signoff/crossings.$$bench || status=1; \
	done; exit $$status

