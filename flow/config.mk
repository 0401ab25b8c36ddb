# ORFS design configuration of the self-test block

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/selftest.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the error counter's incrementer became a ripple of half adders
# that missed setup at the slow corner by 0.6 ns.
export SYNTH_ARGS = -noabc

# Liberty corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION = 40
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export OR_SEED = 1
