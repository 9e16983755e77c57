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
# (1.62 V, -40 C) and ff_hot (1.98 V, 125 C) corners, and the flow repairs
# at these two. OpenSTA also times slow-hot and fast-cold (flow/sta.tcl).
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES      = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SLOW_HOT_LIB_FILES  = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_COLD_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN   = 0.1
export SETUP_SLACK_MARGIN  = 0.2

# ports and registers
# A comparator decision settles 0.65 to 0.81 ns before its rdy at the slow
# corners, and the codes must follow within 1.6 to 2.0 ns of rdy
# (flow/trim_sar.sdc), so about 2.4 ns is all there is from cmp_i to code_i.
# Port buffers would spend a fifth of it, and the kit's set flops take 1.4 ns
# from clock to output at the slow corner, so the ports are left unbuffered
# and the flops that reset to one are mapped to reset flops between inverters.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS    = sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
                           sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
                           sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.5
