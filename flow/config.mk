export DESIGN_NAME = gim_ctrl
export DESIGN_NICKNAME = gim_ctrl
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gim_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The die is just wide enough for two met4 and met5 straps of the stock power grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# CORNERS
# Repair sees the slow and the fast Liberty at once; slack is judged later with one loaded at a time.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
