# OpenROAD-flow-scripts configuration of the trim search, run by flow/sar_flow.sh

TRIM_SAR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(TRIM_SAR_FLOW)/../rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TRIM_SAR_FLOW)/trim_sar.sdc

# corners
# The slow and fast views are the kit's nearest to the project's ss_cold
# (1.62 V, -40 C) and ff_hot (1.98 V, 125 C) corners.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.5
