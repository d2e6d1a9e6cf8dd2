# ----------------------------------------------------------------------------
# Makefile    Build, test and sign off the Becanto front end
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff pending check calibrate convergence clock-kicks trim-basin crossings clean \
        layout extracted plots

all: rtl layout extracted

include rtl/rtl.mk

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------
# Magic writes each cell and its generated devices into build/layout. A run
# that stops on a Tcl error leaves no .mag, so the log is checked as well.

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
LAYOUTS    := lna_core reverser cap_dac

layout: $(LAYOUTS:%=$(LAYOUT_DIR)/%.mag)

$(LAYOUT_DIR)/%.mag: layout/%.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	cd $(LAYOUT_DIR) && timeout 600 $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@if grep -q -i "^error\|invalid command\|can't read\|wrong # args" $(LAYOUT_DIR)/$*.log; then \
	    echo "$*: Magic reported an error, see $(LAYOUT_DIR)/$*.log"; rm -f $@; exit 1; fi
	test -s $@

# The models configuration simulates each drawn cell from Magic's extraction
# with its parallel fingers and units merged (becanto/extraction.py).
EXTRACTED_DIR := build/extracted

extracted: $(LAYOUTS:%=$(EXTRACTED_DIR)/merged/%.spice)

$(EXTRACTED_DIR)/merged/%.spice: $(LAYOUT_DIR)/%.mag becanto/extraction.py
	mkdir -p $(EXTRACTED_DIR)/merged
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) -m becanto.extraction $(EXTRACTED_DIR)/$*.spice $@

# The search curves come from the cancel and model runs of the last make check.
CHECK_CANCEL := build/signoff/becanto/spec/cancel
CHECK_MODEL  := build/signoff/becanto/spec/model/tt/model_search.log
CURVES_TXT   := build/signoff/becanto.sim.curves/spec/curves/tt/curves.txt

PLOT_VENV    := build/venv-plots

plots: all
	klayout -zz -r doc/plot_layout.py -rd cells="$(LAYOUTS)"
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q -r doc/requirements.txt
	$(SIGNOFF) sim signoff/becanto.toml curves --corner tt --out build/signoff/becanto.sim.curves
	$(PLOT_VENV)/bin/python doc/plot_curves.py $(CURVES_TXT) $(CHECK_CANCEL) $(CHECK_MODEL) doc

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

# Each block's shortest bench at the crossings. ss_cold is slow, cold and at
# the low supply already. The rank rows run two mismatch samples a corner,
# the fewest that signoff takes, because a count of 0 leaves them out. The
# circle and axes benches run at ss_hot_low alone, where the Q axis is
# shortest.
CROSSING_CORNERS := ss_cold,ff_hot_low,ff_passive_high,ss_passive_low,ss_hot_low
CROSSING_BENCHES := canceller trim rx stability rank

# A command with its output kept in a log and shown after it, exiting with the
# command's status (a pipe into tee would exit with tee's).
logged = $(1) > $(2) 2>&1; status=$$?; cat $(2); exit $$status

crossings: all
	mkdir -p build/crossings
	$(call logged,$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 2,build/crossings/crossings.log)
	$(call logged,$(SIGNOFF) sim benches/crossings.toml circle axes --corner ss_hot_low,build/crossings/circle.log)

clean:
	rm -rf build
