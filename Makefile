# foycell-window: simulation and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function parks trip_slow trip_fast noise step supply battery startup stability
CROSSINGS := slow_hot,fast_cold,fast_low,slow_high,slow_bcs,fast_wcs,sf_cold,fs_cold,slow_hot_high,fast_cold_low,sf_hot,fs_hot
CROSSING_BENCHES := battery stability supply noise step startup trip_slow pins
CROSSING_JOBS ?= 4
# the large pin moves with the capacitor corner crossed against the MOS corner
CAP_CROSSINGS := slow_capbcs,fast_capwcs

.PHONY: sim test pending layout signoff check crossings plots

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

# the whole sign-off of every configuration, side by side; only SIGNOFF PASS is signed off
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  ( $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
	    echo $$? > build/$$(basename $$config .toml).signoff.status ) & \
	done; wait; status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== $$config"; cat build/$$name.signoff.log; \
	  test "$$(cat build/$$name.signoff.status)" = 0 || status=1; \
	done; exit $$status

# the unit tests run beside the sign-off, on one core of the eight it keeps busy
check: pending layout
	@mkdir -p build
	@( $(PYTHON) -m pytest -q tests > build/test.log 2>&1; echo $$? > build/test.status ) & \
	$(MAKE) --no-print-directory signoff; status=$$?; wait; \
	echo "== unit tests"; cat build/test.log; \
	test "$$(cat build/test.status)" = 0 || status=1; exit $$status

# the shorter benches at every crossing of benches/crossings.toml, outside CI
crossings: layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) \
	    --out build/signoff/crossings.$$bench || status=1; \
	done; \
	$(SIGNOFF) sim benches/crossings.toml function --corner $(CAP_CROSSINGS) --samples 0 -j 2 \
	  --out build/signoff/crossings.function || status=1; \
	exit $$status


# the datasheet's typical curves: their runs at tt, outside CI, then the PNGs in doc/plots.
# The trip runs print no figure for the 2.00 V rows, which are not built yet, and the
# start-up row is missed, so signoff sim exits non-zero there; plots.py refuses any run
# that is missing or incomplete.
PLOTS := build/plots
plots: layout
	-$(SIGNOFF) sim signoff/monitor.toml trip_slow --corner tt --samples 0 --at temp=0,27,70 --out $(PLOTS)/trip_slow_temp
	-$(SIGNOFF) sim signoff/monitor.toml trip_fast --corner tt --samples 0 --at temp=0,27,70 --out $(PLOTS)/trip_fast_temp
	-$(SIGNOFF) sim signoff/monitor.toml trip_slow --corner tt --samples 30 --out $(PLOTS)/trip_slow_mc
	-$(SIGNOFF) sim signoff/monitor.toml trip_fast --corner tt --samples 30 --out $(PLOTS)/trip_fast_mc
	$(SIGNOFF) sim signoff/monitor.toml supply --corner tt --samples 0 --at vdd=3.0,3.15,3.3,3.45,3.6 --out $(PLOTS)/supply_vdd
	-$(SIGNOFF) sim signoff/monitor.toml startup --corner tt --samples 0 --out $(PLOTS)/startup
	$(SIGNOFF) sim signoff/monitor.toml pins --corner tt,slow,fast --samples 0 --out $(PLOTS)/pins
	$(SIGNOFF) sim signoff/monitor.toml model --corner tt --samples 0 --out $(PLOTS)/model
	$(PYTHON) -m foycell_window.plots $(PLOTS) doc/plots
