# ----------------------------------------------------------------------------
# rtl.mk    Build of the search logic for ngspice d_cosim
# ----------------------------------------------------------------------------

IVERILOG    ?= iverilog
RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/search.sv rtl/search_cosim.sv

.PHONY: rtl
rtl: $(RTL_BUILD)/search_cosim.vvp

$(RTL_BUILD)/search_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s search_cosim -o $@ $(RTL_SOURCES)
