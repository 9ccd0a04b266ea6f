# pll_ctrl on the stock ORFS flow for asap7

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = pll_ctrl
export PLATFORM = asap7

export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,pump_table.sv sync2.sv fb_counter.sv fb_sampler.sv \
	lock_detector.sv ctrl_sequencer.sv ctrl_registers.sv pll_ctrl.sv)
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform maps adders onto chains of its smallest half adders, too slow for the fb counter's
# increment at 340 ps. Without the map, ABC builds the increment from gates.
export ADDER_MAP_FILE =

# corners
# The platform's default corner is the fast one, so synthesis is pointed at the slow libraries.
export CORNER = WC

# Repair sees both corners, so that hold is fixed where it is tightest and setup where it is longest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair works on estimated parasitics and the final timing on extracted ones, so it aims past zero.
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20

# floorplan
export DIE_AREA = 0 0 30 30
export CORE_AREA = 2.16 2.16 27.84 27.84
export PLACE_DENSITY = 0.50

export NUM_CORES = 2
