# ==========================================================================
# Makefile  RTL builds for ngspice co-simulation
# ==========================================================================

# --------------------------------------------------------------------------
# Paths
# --------------------------------------------------------------------------

RTL_DIR   := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR  := $(patsubst %/,%,$(dir $(RTL_DIR)))
BUILD_DIR := $(ROOT_DIR)/build/rtl

IVERILOG       ?= iverilog
IVERILOG_FLAGS := -g2012 -Wall
NGSPICE        ?= ngspice

SEQUENCER_VVP := $(BUILD_DIR)/sequencer.vvp
DEMO_DIR      := $(BUILD_DIR)/cosim_demo

# --------------------------------------------------------------------------
# Targets
# --------------------------------------------------------------------------

.PHONY: cosim cosim-demo clean-cosim

cosim: $(SEQUENCER_VVP)

# ivlng drives the first top-level module that it finds, so the root is
# named with -s.

$(SEQUENCER_VVP): $(RTL_DIR)/sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s sequencer -o $@ $<

# Plain ngspice run of the demo bench, standing in for signoff's $ROOT.
# The design is reached by a relative path, because ngspice lowers the case
# of sim_args and an absolute path with capitals would not be found.
cosim-demo: $(SEQUENCER_VVP)
	@mkdir -p $(DEMO_DIR)
	sed -e 's|\$$ROOT/build/rtl/|../|g' -e 's|\$$ROOT|$(ROOT_DIR)|g' \
	    $(ROOT_DIR)/benches/cosim_demo.sp > $(DEMO_DIR)/cosim_demo.sp
	cd $(DEMO_DIR) && $(NGSPICE) -b cosim_demo.sp

clean-cosim:
	rm -f $(SEQUENCER_VVP)
	rm -rf $(DEMO_DIR)
