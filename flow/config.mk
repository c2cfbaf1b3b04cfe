# lrc_calctrl: ORFS design configuration (sky130hd)
# Read by the stock flow in $(FLOW_HOME) with DESIGN_CONFIG pointing here; paths follow this file's folder.
FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = lrc_calctrl
export DESIGN_NICKNAME = lrc_calctrl
export PLATFORM        = sky130hd

# design
export VERILOG_FILES      = $(abspath $(FLOW_SRC)/../rtl/lrc_calctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc

# corners: repair and timing at both ends of the 1.62-1.98 V rail
# ss -40 C 1.60 V is slower than ss 100 C 1.60 V on this library (low-voltage temperature inversion).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan: about 60 flops and a 7 x 9 bit multiplier
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# one core: another run shares the machine
export NUM_CORES = 1
