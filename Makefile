# foycell-window: simulation and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function trip_slow trip_fast noise step supply battery startup stability

.PHONY: sim test pending signoff check

# every bench once at the typical corner, without mismatch (make -j sim runs them side by side)
sim: $(addprefix sim-,$(BENCHES))

sim-%:
	$(SIGNOFF) sim signoff/monitor.toml $* --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the whole sign-off of every configuration; only SIGNOFF PASS is signed off
signoff:
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

check: test pending signoff

