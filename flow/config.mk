# Kaurel logic on sky130hd, for the stock OpenROAD-flow-scripts

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kaurel_logic
export DESIGN_NICKNAME = kaurel_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The platform's adder map gives ripple chains of ha and fa cells, and the fb counter
# then misses its 3 ns at the slow corner, so we let ABC build the adders.
export ADDER_MAP_FILE :=

# corners
# The kit ships no Liberty at 1.71 V and 125 C or at 1.89 V and -40 C. We take ss at
# 1.60 V and 100 C and ff at 1.95 V and -40 C, whose supplies lie outside ours.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# per-corner slack for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# seeded, so that two runs route alike
export OR_SEED = 1
