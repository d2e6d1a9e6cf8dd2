# ----------------------------------------------------------------------------
# Makefile    Build, test and sign off the Becanto front end
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff pending check calibrate convergence clock-kicks clean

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
	$(SIGNOFF) sim signoff/becanto.toml kicks --corner tt

clean:
	rm -rf build
