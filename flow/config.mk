# Vouta output logic for ORFS

VOUTA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
VOUTA_RTL := $(VOUTA_FLOW)/../rtl
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = vouta_logic
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(VOUTA_RTL)/vouta_calibration.sv \
                       $(VOUTA_RTL)/vouta_encoder.sv \
                       $(VOUTA_RTL)/vouta_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VOUTA_FLOW)/vouta_logic.sdc

# Corners repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair margins
# The margins cover the step from global-route estimates to the extracted layout.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Repair on the propagated tree
export SKIP_CTS_REPAIR_TIMING = 1
export VOUTA_SDC = $(VOUTA_FLOW)/vouta_logic.sdc
export POST_CTS_TCL = $(VOUTA_FLOW)/post_cts.tcl
