# Trim register flow settings

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/trim_reg.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Floorplan
# The die is far larger than seven registers need, because the core must
# hold two met4 and met5 power straps of the 27 um grid.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.35

# Timing corners
# The slow corner is the 1.60 V library below the 1.62 V minimum of VCCD at
# 100 C, the hottest library the kit ships. The fast corner is 1.95 V at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
