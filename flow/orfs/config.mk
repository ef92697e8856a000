ORFS_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(ORFS_CONFIG_DIR)/../..)
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = sky130hd

# sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(ORFS_CONFIG_DIR)/keep_flops.tcl
export PRE_FLOORPLAN_TCL = $(ORFS_CONFIG_DIR)/keep_drivers.tcl
export SDC_FILE = $(ORFS_CONFIG_DIR)/constraint.sdc

# slow and fast corners
# The macro runs from 1.5 to 1.95 V and from -40 to 85 C. The kit has no ss view at 1.5 V, and
# near 1.4 V its cold ss views are slower than its hot ones, so ss_n40C_1v44 bounds the slow end.
# ff_n40C_1v95 is the fast end itself.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# A 30 um core leaves the stock power grid no room for its met5 straps, so 35 um is used.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40

# run
export NUM_CORES = 2
export OR_SEED = 1
