# ORFS design configuration of the row sequencer on sky130hd

SEQUENCER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW_DIR)/../../rtl/sequencer.sv)
export SDC_FILE = $(SEQUENCER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock CTS step repairs against constraints read before the tree existed. Skip that repair and
# run it from our own hook, which reads the SDC again with propagated clocks. SDC_FILE is erased
# from the environment by then, so the hook finds the file under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
