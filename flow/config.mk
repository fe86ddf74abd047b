# cesint_ctrl flow configuration

CESINT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CESINT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME = cesint_ctrl
export DESIGN_NICKNAME = cesint_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(CESINT_FLOW)/../rtl/cesint_ctrl.sv)
export SDC_FILE = $(CESINT_FLOW)/cesint_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# ss at -40 C and 1.60 V is the slow corner's Liberty, and on this design it
# is slower than ss at 100 C. ff at -40 C and 1.95 V is faster than ff at
# 100 C, which is nearest the fast corner (85 C, 1.98 V), so it stands in.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CESINT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CESINT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# About 930 um2 of cells in a 60 um square core, two power straps each way
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.45

# fixed seeds
export OR_SEED = 1
