# pll_ctrl on sky130hd through the stock OpenROAD flow, from the project's root: flow/run.py
export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = sky130hd

export PROJECT_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/pll_ctrl.sdc

# the SDC again after the tree, under a name of its own, since SDC_FILE is unset by then
export PLL_CTRL_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# the phase window's delay cells, kept from the resizer and from buffer removal
export POST_SYNTH_TCL = $(PROJECT_ROOT)/flow/keep_window.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/tree_window.tcl

# Liberty nearest the supply's ends, 1.71 V at 125 C and 1.89 V at -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export SYNTH_ARGS = -noabc
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 1
