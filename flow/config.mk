export DESIGN_NAME = notfa_logic
export PLATFORM = sky130hd

NOTFA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(NOTFA_FLOW)/../rtl/notfa_logic.sv
export SDC_FILE = $(NOTFA_FLOW)/notfa_logic.sdc

# CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
