export DESIGN_NAME = keisrmod_ctrl
export PLATFORM    = sky130hd

# The flow runs in its own folder, so paths are made absolute from this file.
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/keisrmod_ctrl.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The core is sized for the power grid rather than for the dozen cells, so
# that it holds at least one met4 and one met5 strap.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50

# CORNERS
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns, to leave room for the 5% derate of the final timing.
export HOLD_SLACK_MARGIN = 0.1
