# ----------------------------------------------------------------------------
# Makefile    Build, test and sign off the Becanto front end
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff pending check calibrate convergence clock-kicks trim-basin crossings clean

all: rtl

include rtl/rtl.mk

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

# ----------------------------------------------------------------------------
# Whole-circuit calibration at typical
# ----------------------------------------------------------------------------

calibrate: all
	$(SIGNOFF) sim signoff/becanto.toml cancel --corner tt

# ----------------------------------------------------------------------------
# Design runs outside CI
# ----------------------------------------------------------------------------

convergence: all
	$(SIGNOFF) sim signoff/becanto.toml convergence --corner tt

clock-kicks: all
	$(SIGNOFF) sim signoff/becanto.toml kicks --corner tt --samples 3

trim-basin: all
	$(SIGNOFF) sim signoff/becanto.toml basin --corner ss_hot

# Each block's shortest bench at the crossings; ss_cold is slow, cold and at
# the low supply already.
CROSSING_CORNERS := ss_cold,ff_hot_low,ff_passive_high,ss_passive_low
CROSSING_BENCHES := canceller trim rx stability rank

crossings: all
	mkdir -p build/crossings
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	    | tee build/crossings/crossings.log

clean:
	rm -rf build
